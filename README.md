# Dewbeam

Dewbeam is a 12 to 14 GHz low-noise amplifier on IHP SG13G2 for one element of a duty-cycled phased-array receiver. The amplifier is an npn13G2 cascode with inductive emitter degeneration. Its bias comes from a 9-bit sg13_hv current DAC through a replica-HBT mirror and an rsil resistor choke. At start-up a successive-approximation search trims the DAC until the pair's own collector current, sensed across 40 ohm in its supply feed, equals 100 times the bench reference current. The code is kept through power-down, so the amplifier returns to its calibrated current within 100 ns of enable without searching again.

```
 vcc ---+--------------+-------------------+----------------------+
        |              |                   |                      |
      [Rs 40]        [Rr 4k]          [dac_bias]           [cascode_bias]--> vb2
        | vsense       | vref              | pbias
        +--[comparator]+--< iref           |
        |       | cmp                   [dac, 9 bit] <--[level_up x9]<-- code[8:0]
    [header]    v                          |                                  ^
        |   [level_down] --> [cal_logic] --+----------------------------------+
    vcc_core    ^  clk rst_n en cal -> done err code    en_a, strobe
        |       +-- en_ack                 vbm (replica Qm, Rm, bypass)
      (Lc)                                 |
        |                             [choke, rsil 2.5k]
        |                                  |
 rfin --|Cin|------------------------------+--(Lb)-- b1 [lna_core] c2 --|Cout|-- rfout
                                                        e1 --(Le)-- gnd
```

Lb, Le and Lc are lumped coils with a Q of 10 at 13 GHz and stay outside the drawn core.

## Results

The datasheet (doc/datasheet.md) is the user guide: ports, registers, the calibration and power-down sequences, every row at each corner on the schematic and the extracted core, curves, the Verilog-A model and the open items.

Every figure in the table below comes from the clean-clone CI run of 525a5ca (`signoff run signoff/dewbeam.toml`), with lna_core and the DAC simulated as extracted from their layouts and every other block as its schematic. The model rows are figures of the Verilog-A model, whose parameters the model bench takes from that circuit at each corner. The table is written by `make datasheet`, which writes the datasheet's table from the same values. The corners are those of the locked specification, and ic_accuracy gives the spread over 16 mismatch samples a corner.

<!-- table written by scripts/datasheet_table.py -->
| Row | Figure | Limit | Unit | View | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| s21 | S21, least across 12 to 14 GHz, after calibration | at least 12 | dB | extracted | 15.63 | 15.51 | 13.6 | 17.49 |
| nf | Noise figure from .noise, greatest across 12 to 14 GHz | at most 4 | dB | extracted | 2.337 | 2.08 | 3.168 | 1.65 |
| s11 | S11, greatest across 12 to 14 GHz | at most -7 | dB | extracted | -14.65 | -12.43 | -9.728 | -9.672 |
| stability | Least mu factor from 0.1 to 40 GHz (above 1 is unconditionally stable) | at least 1 |  | extracted | 1.07 | 1.064 | 1.063 | 1.078 |
| vce | Greatest DC collector-emitter voltage of any HBT, enabled and calibrated | at most 1.5 | V | extracted | 1.019 | 0.9493 | 0.935 | 1.253 |
| ic_accuracy | Input-pair collector current after calibration, against its target, with mismatch | at least -5, at most 5 | % | extracted | -1.089 to 0.7661 | -0.9562 to 0.5967 | -0.7145 to 0.8889 | -1.274 to 0.5361 |
| cal_time | Calibration time from reset release to done, 50 MHz clock, whole circuit | at most 2 | us | extracted | 1.625 | 1.625 | 1.625 | 1.625 |
| wake | Collector current 100 ns after enable on the retained code, against its calibrated value | at least -5, at most 5 | % | extracted | 0.1354 | -0.4601 | -0.1732 | 0.03923 |
| power | Total power from both supplies, enabled and calibrated | at most 24 | mW | extracted | 13.83 |  |  |  |
| vce_pd | Greatest DC collector-emitter voltage of any HBT in power-down | at most 1.5 | V | extracted | 0.2511 | 0.3075 | 0.2189 | 0.282 |
| pd_bases | Greatest voltage on the input and cascode bases in power-down (pulled to ground, not floating) | at most 0.05 | V | extracted | 0.0005048 | 0.0003469 | 0.004764 | 0.0001933 |
| bias_startup | DAC output current after vcc ramps slowly from zero with en high, against its value after an en edge (the reference leaves its zero-current state) | at least -1, at most 1 | % | extracted | 7.917e-05 | 2.228e-05 | -6.385e-05 | 0 |
| bias_stability | Phase margin of the DAC reference's regulation loop, loaded by the whole DAC gate line | at least 45 | deg | extracted | 86.92 | 100 | 96.11 | 73 |
| function_tt | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | extracted | 16.62 |  |  |  |
| function | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | extracted | 16.62 | 16.64 | 14.78 | 18.17 |
| model_agreement | Model S21 at 13 GHz minus the transistor S21 at the same corner | at least -0.5, at most 0.5 | dB | model | -0.0407 | -0.0128 | -0.0159 | -0.0634 |
| model_gain | Model S21 at 13 GHz, held to the gain limit as every view of the amplifier is | at least 12 | dB | model | 16.63 | 16.68 | 14.82 | 18.15 |
| logic_bench | Failed checks in the self-checking calibration-logic bench | at most 0 |  | RTL | 0 |  |  |  |
| logic_checks | Checks made by the calibration-logic bench | at least 1 |  | RTL | 35040 |  |  |  |
| logic_reset | Outputs unknown after reset, in Icarus | at most 0 |  | RTL | 0 |  |  |  |
| flow_setup | Worst setup slack of the routed logic, slow and fast corners | at least 0 | ns | routed | 4.361 |  |  |  |
| flow_hold | Worst hold slack of the routed logic, slow and fast corners | at least 0 | ns | routed | 0.106 |  |  |  |
| flow_violations | Routing DRC and antenna violations of the routed logic | at most 0 |  | routed | 0 |  |  |  |
| iip3 | IIP3 from a two-tone test at 13 GHz, on the model | at least -12 (stretch) | dBm | model | -6.65 | -7.624 | -6.388 | -7.04 |
| pd_current | Current from both supplies in power-down, at 85 C | at most 1 (stretch) | uA | extracted | 0.3866 | 0.184 | 0.184 | 1.66 |
| ic_realtime | Input-pair collector current after the clocked search of the whole circuit, against 100 times iref | at least -5, at most 5 | % | extracted | -0.3089 | -0.01844 | 0.1408 | -0.7822 |
| wake_supply | Collector current 100 ns after enable with vcc moved to the other end of its range since calibration | at least -5, at most 5 | % | extracted | 0.6996 | 1.451 | 1.386 | -1.273 |
| wake_settle | Latest time from an en edge until the pair current stays within 5 % of its calibrated value, over three wake-ups | at most 60 | ns | extracted | 50.18 | 55.29 | 59.36 | 42.78 |
| vce_run | Largest collector-emitter voltage of any HBT over the whole system run, wake-ups and power-downs included, against the kit model's vce_max | at most 1.6 | V | extracted | 1.31 | 1.334 | 1.418 | 1.488 |
| tone_agreement | Gain of a short 13 GHz transient tone less S21 at 13 GHz, on the calibrated circuit | at least -0.3, at most 0.3 | dB | extracted | -0.04349 | -0.02618 | -0.008566 | -0.03872 |
| small_signal_op | Largest shift of the operating points that .sp and .noise found for themselves from the search's own, across Rs and at the pair's base | at most 0.5 | mV | extracted | 0.003546 | 0.0009774 | 0.0002191 | 0.005877 |
<!-- end of table -->

Lb's series loss is the largest noise contributor: 36.6 % of the band's output noise at tt and 29.3 % at ss_hot (rf, `noise_lb_pct`, the same CI run). In that run the cal bench gives a figure in all 64 mismatch samples at the four corners and puts the collector current within -1.27 and +0.89 % of target. Over 100 mismatch seeds at tt (`make mismatch` at 46103e3, cal bench, schematic with the extracted core and DAC, before the DAC reference's low-supply sink and the comparator's longer pair) the calibrated collector current lies within -1.28 and +0.77 % of target, with a mean of -0.09 % and a standard deviation of 0.41 %, and every seed gives a figure. With iref open, err rises and done stays low at every corner.

The start-up cases outside CI were run on the circuit of 793db16 (schematic with the extracted core and DAC), and every row of `benches/system_cases.toml` and of the system bench was met. With vcc rising slowly through the detector's threshold (`make slow-ramp`), the searches ended with vcc at 1.89 to 1.92 V on codes 257, 252, 321 and 186 at tt, ss_cold, ss_hot and ff_cold, and the pair current on the corner's supply was +1.47, +1.15, +0.92 and +2.07 % from target. An 8 ns drop of en after the bit-7 strobe (`make en-drop`) aborted the search, which started again and ended on code 254 with the pair current -0.31 % from target. At the slow, cold crossing (`make system-slow-cold`) the pair current settled within 5 % 58.3 ns after enable.

The cal bench runs the search alone: the whole circuit with kit buffers driving the logic-side ports, one transient that stops after each strobe, sets the next trial code and goes on, then 400 ns on the final code. The rf bench runs the same search (`benches/search.inc`) and then takes its small-signal figures on the final code. In an earlier version, in which the rf bench ran every mismatch sample, S21 at 13 GHz lay within 0.05 dB of the transient tone in each of 100 seeds at tt (`make mismatch` at 1e7963a).

Over 16 mismatch samples at each corner (`make vcc-good-mismatch`, schematic of the detector alone) the vcc_good threshold with vcc rising lies within 1.808 and 1.951 V, with a sigma of 27 mV at ff_cold and ss_cold, 31 mV at tt and 36 mV at ss_hot. Three sigmas about the typical run reach 1.780 V at ff_cold and 1.994 V at ss_hot, 106 mV below the least supply of 2.1 V. In every sample good comes within 17.0 ns of ena and stays below 0.2 mV with vcc at 1.75 V. The first detector spread from 1.787 to 2.048 V over the same count of samples (doc/failures.md).

The small-signal figures are taken on an operating point that the bench checks. ngspice hands .sp and .noise the state of its transient operating point's last time steps, which can put S21 tenths of a dB to several dB low, so the rf bench first measures the gain of a 13 GHz transient tone, then runs .sp under up to twelve transient-op settings until S21 at 13 GHz lies within 0.05 dB of that gain, and runs .noise under the setting that agreed. It also reads the operating points that .sp and .noise used against the search's own. The failure notes in doc/failures.md give the measurements.

## Sign-off

`signoff` is a tool that this project needs: it is installed on the machine and is not part of the project. It runs every bench at the corners and over the mismatch samples of the locked specification, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed rows, each of which is listed with its reason in `signoff/pending`.

## Using the project

You need ngspice 45 with the XSPICE code models and Icarus's `ivlng` library, Icarus Verilog, Verilator, Magic, netgen, Yosys with its built-in `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), OpenVAF, Python 3.11 with pytest, numpy, matplotlib and the klayout module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make` | Builds the logic's simulation image, draws and extracts the layouts, and runs the rf, system and powerdown benches at tt, printing their figures (6 min 17 s and 9.8 CPU-minutes on 8 cores shared with another run, fresh clone of d2d5236 with an empty HOME) |
| `make layout` | Draws lna_core and dac with Magic from `layout/*.tcl` into build/layout |
| `make extract` | Extracts the DAC with Magic and merges its parallel units (`scripts/merge_units.py`) into the netlist that signoff simulates |
| `make test` | Builds the logic image, draws and extracts the layouts, runs the Python tests and `signoff run` on every configuration in `signoff/` (`.ci/run` on a clean clone of 525a5ca with an empty HOME: 17 min 30 s and 108.2 CPU-minutes on 8 cores) |
| `make blocks` | Runs every block bench and the bias bench at the four corners with `signoff sim` |
| `make crossings` | Runs each block's shortest bench at four crossings of supply, temperature and passives against transistors, set in `benches/crossings.toml` (results in doc/crossings.md) |
| `make supply-order` | Runs the whole circuit with each supply ramped 2 us after the other |
| `make system-slow-cold` | Runs the system bench at the slow, cold crossing (ss, -40 C, vcc 2.3 V, vddl 1.08 V) |
| `make slow-ramp` | Runs the whole circuit at the four corners with en high from the start and vcc rising at 22 mV/us from 1.84 V until it steps to the corner's supply (`benches/system_cases.toml`) |
| `make en-drop` | Runs the whole circuit at tt with en low for 8 ns between the bit-7 strobe and its read |
| `make mismatch` | Runs the cal bench over 100 mismatch seeds at tt |
| `make vcc-good-mismatch` | Runs the vcc_good bench over 16 mismatch samples at each of the four corners |
| `make logic` | Runs the calibration-logic bench in Icarus |
| `make flow` | Takes cal_logic through the kit's stock OpenROAD flow and times it at the slow and fast corners (`flow/run.sh`) |
| `make model-sweep` | Runs the model bench and the transistors' compression bench at the four corners, then the model's gain over 0.1 to 40 GHz, compression and IIP3 against tone power (doc/model_sweep.md and the parameter cards in `model/params/`) |
| `make curves` | Runs rf at the four corners with its noise analysis over 10 to 16 GHz and system at tt, and plots the datasheet's curves into doc/ |
| `make schematic` | Runs rf, system and powerdown at the four corners with every block as its schematic, into build/schematic |
| `make datasheet` | Writes the datasheet's results table from the values of a CI run and of `make schematic` |

`make CORNER=ss_hot` runs the benches at another corner, and `JOBS=N` sets how many runs go at once (3 by default).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin, rfout | input, output | RF | 50 ohm, DC-blocked inside |
| vcc, vddl, gnd | supply | | 2.1 to 2.3 V, 1.08 to 1.32 V, common ground |
| iref | input | vcc | Reference current, 50 uA drawn out of the pin by the bench while enabled |
| clk | input | vddl | 50 MHz clock |
| rst_n | input | vddl | Reset, active low. Must stay low until vddl is within range |
| en | input | vddl | Enable. Low powers the analog part down and keeps the code |
| cal | input | vddl | A rising edge while enabled and idle starts a new search, counted from the third clock after en rises |
| done | output | vddl | High once a search has ended on a code strictly inside 1 to 510 |
| err | output | vddl | High when a search ended at 0 or 511 |
| code[8:0] | output | vddl | The DAC code in use |

The analog part is the subcircuit `dewbeam` in `cells/dewbeam.sp`, whose logic-side ports (en_a, strobe, code0 to code8, cmp, en_ack) connect to `cal_logic` in `rtl/cal_logic.sv`.

## Calibration sequence

After reset the first high level on en starts a search. The logic applies code 256 and raises en_a together, waits for en_ack, then 8 clocks. en_ack is en_a returned through level_up, a vcc detector and level_down, so it stays low until vcc has passed about 1.88 V (`cells/vcc_good.sp`, a bandgap comparator of two npn13G2 units against 48). For each bit from the top it sets the bit, waits 5 clocks, strobes the comparator for one clock and reads it on the next, and keeps the bit while vsense lies above vref. Two clocks after the last read it raises done, or err at either end of the range. Once done is high, en drives en_a through gates alone.

The detector's threshold spreads down to about 1.81 V over mismatch, so a search that starts while vcc is still ramping slowly can run below the supply range. The DAC and its reference hold the current of a code within 2 % from 1.75 to 2.3 V (dac_supply bench), so a code found there still gives the calibrated current once vcc has reached 2.1 to 2.3 V.

A search is aborted, and started again, in two cases:

- en falls during the search, for however short a time. A flop that en clears holds a drop shorter than a clock until the next edge. The new search starts on the next enable.
- en_ack falls after the search has passed its wait for en_ack, which happens when vcc falls below the detector's threshold. The new search starts once en_ack has fallen and risen again.

A rising edge of cal counts only from the third clock after en rises.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top level `dewbeam.sp` |
| `layout/` | Magic Tcl scripts of the drawn core, lna_core and dac |
| `rtl/` | Calibration logic and its d_cosim wrapper |
| `benches/` | The rf, cal, system, powerdown, bias and iref_absent decks that `signoff` runs, the calibration search that cal and rf share (`search.inc`), block benches under `blocks/`, and the supply-order and crossing configurations with their decks |
| `model/` | The Verilog-A model, its bench, fits and sweeps, and the parameter cards of the four corners |
| `flow/` | The OpenROAD flow script of cal_logic, its constraints and the report reader |
| `scripts/` | Logic build and synthesis, layout and datasheet plots, the datasheet table, the batch ngspice runner and the DAC netlist merge |
| `tests/` | Python tests, the logic bench under `logic/` and the planted faults under `faults/` |
| `signoff/` | The configurations, the locked limits and the pending list. The block list and simulator options that all three configurations use are in `cells/library.toml`, and each drawn cell's entry is in `layout/` |
| `doc/` | The datasheet, design review table, design failures, crossings, model sweeps and plots |

## Drawn core

lna_core places the ten pair units, ten cascode units and four replica units in one row with a dummy at each end, the replica units spread among the pair's. The pair's base and emitter buses run on TopMetal1 and TopMetal2 (0.43 and 0.16 ohm estimated from the drawn widths, 0.5 and 0.2 ohm carried in the top level). The DAC is a 15 by 35 common-centroid array of unit sources in a ring of dummies, with the switches beside it. Both are clean in the kit's DRC and match their schematics in LVS (signoff run). Every bench simulates the extracted core: lna_core as Magic extracts it, and the DAC from Magic's netlist with each bit's parallel units merged into one m= device and the shorted dummies dropped, with all of its capacitance kept, because the 1261 separate devices made each rf run six times slower.

![lna_core](doc/lna_core_layout.png)

![dac](doc/dac_layout.png)

The plots are made by `scripts/plot_layout.py` from build/layout.

## Open items

`signoff/pending` lists every row and part that is not met yet, with its reason and best figure, and CI prints it. The datasheet's Limitations section gives the same items in a user's terms.
