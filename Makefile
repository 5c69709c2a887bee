# Dewbeam

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
BENCHES := rf system powerdown

.PHONY: all rtl layout extract sim test pytest logic signoff blocks crossings mismatch vcc-good-mismatch supply-order system-slow-cold slow-ramp en-drop curves schematic flow model-sweep datasheet clean

all: rtl sim

rtl:
	bash scripts/build_rtl.sh

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "== drawing $$cell"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "no build/layout/$$cell.gds"; exit 1; }; \
	done

extract: layout
	$(SIGNOFF) extract layout/extract.toml dac
	$(PYTHON) scripts/merge_units.py build/extracted/dac.spice build/extracted/dac_merged.spice

JOBS ?= 3

sim: rtl extract
	$(SIGNOFF) sim signoff/dewbeam.toml $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS)

test: rtl extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

signoff: rtl extract
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

BLOCK_BENCHES := comparator comparator_offset level level_power dac dac_wake dac_compliance dac_supply cosim bias vcc_good

blocks: rtl extract
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim signoff/dewbeam.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

CROSSING_BENCHES := comparator level level_power dac_wake dac_supply bias rf vcc_good
CROSSINGS := slow_cold,fast_hot,ss_fast_passives,ff_slow_passives

# Supply and temperature crossings, and passives against transistors (benches/crossings.toml)
# Every bench runs, and the target fails at the end if any row missed.
crossings: rtl extract
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $(CROSSINGS)"; \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  grep -E "^($$bench |row )" build/crossings/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings missed in:$$failed"; exit 1; fi

# Each supply ramped 2 us after the other, whole circuit with its logic
supply-order: rtl extract
	@for bench in supply_vcc_first supply_vddl_first; do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim benches/modes.toml $$bench --corner tt --samples 0 --out build/$$bench || exit 1; \
	done

# Whole circuit at the slow, cold crossing, both supplies ramped over 1 us with en low at first
system-slow-cold: rtl extract
	$(SIGNOFF) sim benches/crossings.toml system --corner slow_cold --samples 0 --out build/system_slow_cold

# Search on a vcc that rises slowly through the detector's threshold, at the four corners
slow-ramp: rtl extract
	$(SIGNOFF) sim benches/system_cases.toml system_slow_ramp --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/slow_ramp

# Short drop of en during the search
en-drop: rtl extract
	$(SIGNOFF) sim benches/system_cases.toml system_en_drop --corner tt --samples 0 --out build/en_drop

# 100 mismatch seeds of the calibrated current at the typical corner
mismatch: rtl extract
	$(SIGNOFF) sim signoff/dewbeam.toml cal --corner tt --samples 100 -j $(JOBS) --out build/mismatch

# 16 mismatch samples of the vcc_good detector at each corner; the first two lines of each
# log give the figures of the typical run and the spread over the samples
vcc-good-mismatch: rtl extract
	@mkdir -p build/vcc_good_mismatch
	@for corner in $(CORNERS); do \
	  echo "== vcc_good at $$corner, 16 samples"; \
	  $(SIGNOFF) sim signoff/dewbeam.toml vcc_good --corner $$corner --samples 16 \
	    --out build/vcc_good_mismatch/$$corner > build/vcc_good_mismatch/$$corner.log 2>&1 || { tail -n 12 build/vcc_good_mismatch/$$corner.log; exit 1; }; \
	  head -n 2 build/vcc_good_mismatch/$$corner.log; \
	done

# Stock OpenROAD flow of the calibration logic, timed at the slow and fast corners
flow:
	bash flow/run.sh

# Datasheet curves: rf with its noise run widened to 10 to 16 GHz at the four corners, and the
# system run at tt, plotted into doc/
curves: rtl extract
	$(SIGNOFF) sim signoff/dewbeam.toml rf --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) \
	  --at noise_from=10G --at noise_to=16G --at noise_points=61 --out build/curves/rf
	$(SIGNOFF) sim signoff/dewbeam.toml system --corner tt --samples 0 --out build/curves/system
	$(PYTHON) scripts/plot_curves.py --rf build/curves/rf/spec/rf --system build/curves/system/spec/system --out doc

# The model bench and the transistors' compression at the four corners, then the model's gain
# over 0.1 to 40 GHz against the transistors, its compression against theirs and its IIP3 against
# tone power at each; the tables go to doc/
model-sweep: rtl extract
	$(SIGNOFF) sim signoff/dewbeam.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/model_sweep
	$(SIGNOFF) sim benches/compression.toml compression --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/compression
	$(PYTHON) model/model_sweep.py build/model_sweep --transistors build/compression
	cp build/model_sweep/model_sweep.md doc/model_sweep.md
	@for corner in $(CORNERS); do \
	  cp build/model_sweep/spec/model/$$corner/dewbeam_lna_params.sp model/params/dewbeam_lna_$$corner.sp; \
	done

# Results tables of the datasheet and the README, from the values of a signoff run of the main
# configuration (a CI run) and of make schematic
CI_VALUES ?= build/signoff/dewbeam/spec/values.csv
SCHEMATIC_VALUES ?= build/schematic/spec/values.csv
SPEC_ROWS := s21 nf s11 stability vce ic_accuracy cal_time wake power vce_pd pd_bases bias_startup \
  bias_stability function_tt function model_agreement model_gain logic_bench logic_checks logic_reset \
  flow_setup flow_hold flow_violations iip3 pd_current
PROJECT_ROWS := ic_realtime wake_supply wake_settle vce_run tone_agreement small_signal_op
ROW_LABELS := --label model_agreement=model --label model_gain=model --label iip3=model \
  --label logic_bench=RTL --label logic_checks=RTL --label logic_reset=RTL \
  --label flow_setup=routed --label flow_hold=routed --label flow_violations=routed

datasheet:
	$(PYTHON) scripts/datasheet_table.py --view extracted=$(CI_VALUES) --view schematic=$(SCHEMATIC_VALUES) \
	  --limits signoff/dewbeam.limits.toml --limits signoff/dewbeam.toml $(ROW_LABELS) --into doc/datasheet.md $(SPEC_ROWS)
	$(PYTHON) scripts/datasheet_table.py --view extracted=$(CI_VALUES) \
	  --limits signoff/dewbeam.limits.toml --limits signoff/dewbeam.toml $(ROW_LABELS) --into README.md $(SPEC_ROWS) $(PROJECT_ROWS)

# The main benches with every block as its schematic, the drawn core and DAC too
schematic: rtl
	$(SIGNOFF) sim signoff/dewbeam.toml rf system powerdown --corner tt,ss_cold,ss_hot,ff_cold --samples 0 \
	  --schematic -j $(JOBS) --out build/schematic

clean:
	rm -rf build spec
