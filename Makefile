# Dewbeam

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
BENCHES := rf system powerdown

.PHONY: all rtl layout extract sim test pytest logic signoff blocks crossings mismatch vcc-good-mismatch supply-order clean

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

sim: rtl
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim signoff/dewbeam.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

test: rtl extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

BLOCK_BENCHES := comparator comparator_offset level level_power dac dac_wake dac_compliance cosim bias vcc_good

blocks: rtl
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim signoff/dewbeam.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

CROSSING_BENCHES := comparator level level_power dac_wake bias rf

# Slow and cold at the top of vcc, and fast and hot at the bottom, each with vddl low
crossings: rtl
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench, slow and cold, vcc 2.3 V, vddl 1.08 V"; \
	  $(SIGNOFF) sim signoff/dewbeam.toml $$bench --corner ss_cold --at vdd=2.3 --at vddl=1.08 --samples 0 \
	    --out build/crossings/$$bench.slow_cold > build/crossings/$$bench.slow_cold.log 2>&1; \
	  tail -n 12 build/crossings/$$bench.slow_cold.log; \
	  echo "== $$bench, fast and hot, vcc 2.1 V, vddl 1.08 V"; \
	  $(SIGNOFF) sim signoff/dewbeam.toml $$bench --corner ff_cold --at temp=85 --at vdd=2.1 --at vddl=1.08 --samples 0 \
	    --out build/crossings/$$bench.fast_hot > build/crossings/$$bench.fast_hot.log 2>&1; \
	  tail -n 12 build/crossings/$$bench.fast_hot.log; \
	done
	@echo "== vcc_good, slow and cold, vcc 2.3 V (no vddl in its deck)"
	@$(SIGNOFF) sim signoff/dewbeam.toml vcc_good --corner ss_cold --at vdd=2.3 --samples 0 \
	  --out build/crossings/vcc_good.slow_cold > build/crossings/vcc_good.slow_cold.log 2>&1; \
	  tail -n 12 build/crossings/vcc_good.slow_cold.log
	@echo "== vcc_good, fast and hot, vcc 2.1 V (no vddl in its deck)"
	@$(SIGNOFF) sim signoff/dewbeam.toml vcc_good --corner ff_cold --at temp=85 --at vdd=2.1 --samples 0 \
	  --out build/crossings/vcc_good.fast_hot > build/crossings/vcc_good.fast_hot.log 2>&1; \
	  tail -n 12 build/crossings/vcc_good.fast_hot.log

# Each supply ramped 2 us after the other, whole circuit with its logic
supply-order: rtl
	@for bench in supply_vcc_first supply_vddl_first; do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim benches/modes.toml $$bench --corner tt --samples 0 --out build/$$bench || exit 1; \
	done

# 100 mismatch seeds of the calibrated current at the typical corner
mismatch: rtl
	$(SIGNOFF) sim signoff/dewbeam.toml rf --corner tt --samples 100 --out build/mismatch

# 16 mismatch samples of the vcc_good detector at each corner; the first two lines of each
# log give the figures of the typical run and the spread over the samples
vcc-good-mismatch:
	@mkdir -p build/vcc_good_mismatch
	@for corner in $(CORNERS); do \
	  echo "== vcc_good at $$corner, 16 samples"; \
	  $(SIGNOFF) sim signoff/dewbeam.toml vcc_good --corner $$corner --samples 16 \
	    --out build/vcc_good_mismatch/$$corner > build/vcc_good_mismatch/$$corner.log 2>&1 || { tail -n 12 build/vcc_good_mismatch/$$corner.log; exit 1; }; \
	  head -n 2 build/vcc_good_mismatch/$$corner.log; \
	done

clean:
	rm -rf build spec
