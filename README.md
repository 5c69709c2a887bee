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

Every figure below comes from the schematic, at the typical corner (tt, 2.2 V, 27 C), from the whole `signoff run signoff/dewbeam.toml` on the benches named. Results at the other corners and over mismatch come from `signoff run` and are listed with their status in `signoff/pending` where they miss.

| Figure | Limit | tt, schematic | Bench |
|---|---|---|---|
| S21, least over 12 to 14 GHz | at least 12 dB | 17.72 dB | rf |
| Noise figure, greatest over 12 to 14 GHz | at most 4.0 dB | 2.89 dB | rf (.noise) |
| S11, greatest over 12 to 14 GHz | at most -7 dB | -13.03 dB | rf |
| mu, least over 0.1 to 40 GHz | at least 1 | 1.070 | rf |
| Collector-emitter voltage, enabled | at most 1.5 V | 1.07 V | rf |
| Collector current after calibration (code 251) | within 5 % | -0.21 % | rf |
| Collector current after the clocked search | within 5 % | -0.21 % | system |
| Calibration time, reset release to done | at most 2 us | 1.605 us | system |
| Gain of a 13 GHz tone | at least 12 dB | 19.01 dB | system |
| Wake-up error 100 ns after enable | within 5 % | -0.64 % | system |
| Wake-up error with vcc moved from 2.2 to 2.3 V | within 5 % | +0.39 % | system |
| Total power, enabled and calibrated | at most 24 mW | 13.29 mW | system |
| Collector-emitter voltage in power-down | at most 1.5 V | 0.32 V | powerdown |
| Input and cascode bases in power-down | at most 0.05 V | 0.24 mV | powerdown |
| Power-down current at 85 C (stretch) | at most 1 uA | 0.11 uA | powerdown |
| Calibration logic bench | no failure | 0 of 25,287 checks | logic (Icarus) |

The power figure counts the transistor circuit and the kit buffers that stand for the logic's output drivers. The calibration logic itself runs in Icarus through d_cosim and draws no current in the simulation.

One rf run takes 132 s of CPU time and one system run 217 s at tt (8-core machine, one thread a run). The whole `signoff run` took 32 to 38 minutes on 8 cores, over the 30 minutes that CI aims at.

The small-signal figures of the rf bench move by up to 0.3 dB between runs on the same collector current, depending on the time step of ngspice's transient operating point that precedes them (doc/failures.md, Simulation). With the HBT self-heating switched off, every step size and a plain Newton operating point give the same S21, so the spread is taken as a simulation artifact and not as a property of the design.

The same run gives these figures at the other corners (schematic, rf and system at the nominal corner):

| Figure | ss_cold | ss_hot | ff_cold |
|---|---|---|---|
| S21, least (dB) | 17.41 | 15.16 | 19.85 |
| Noise figure, greatest (dB) | 2.70 | 3.91 | 2.05 |
| S11, greatest (dB) | -10.20 | -7.71 | -7.03 |
| Final code | 249 | 317 | 179 |
| Gain of a 13 GHz tone, system (dB) | 19.02 | 16.84 | 20.42 |
| Calibration time (us) | 1.605 | 1.605 | 1.605 |
| Collector current after the clocked search (%) | -0.08 | +0.18 | -0.33 |
| Wake-up error (%) | +0.02 | +0.22 | -0.97 |
| Wake-up error with vcc moved to the other end of its range (%) | +2.17 | +0.90 | -3.39 |
| Largest collector-emitter voltage over the system run, a transient at wake-up (V) | 1.89 | 1.61 | 1.83 |

The margins are thin on S11 at ff_cold and on the noise figure at ss_hot. The last row is a peak of a few nanoseconds at each wake-up, while the cascode's base is still low, and is not the DC collector-emitter voltage that the specification limits (1.07 V at tt, rf).

The 16 mismatch seeds at tt put the collector current within -0.65 and +0.44 % of target (mean -0.08 %, standard deviation 0.25 %) on codes 221 to 301. Over all four corners 62 of 64 seeds lie within -1.35 and +0.73 %, and two seeds at ss_hot give no figure because ngspice does not find their operating point (signoff/pending).

## Sign-off

`signoff` is a tool that this project needs: it is installed on the machine and is not part of the project. It runs every bench at the corners and over the mismatch samples of the locked specification, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed rows, each of which is listed with its reason in `signoff/pending`.

## Using the project

You need ngspice 45 with the XSPICE code models and Icarus's `ivlng` library, Icarus Verilog, Verilator, Python 3.11 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`.

| Command | What it does |
|---|---|
| `make` | Builds the logic's simulation image and runs the rf, system and powerdown benches at tt, printing their figures |
| `make layout` | Draws lna_core and dac with Magic from `layout/*.tcl` into build/layout |
| `make extract` | Extracts the DAC with Magic and merges its parallel units (`scripts/merge_units.py`) into the netlist that signoff simulates |
| `make test` | Builds the logic image, draws and extracts the layouts, runs the Python tests and `signoff run` on every configuration in `signoff/` |
| `make blocks` | Runs every block bench and the bias bench at the four corners with `signoff sim` |
| `make crossings` | Runs each block's shortest bench at slow and cold with vcc 2.3 V and at fast and hot with vcc 2.1 V, vddl 1.08 V (results in doc/crossings.md) |
| `make supply-order` | Runs the whole circuit with each supply ramped 2 us after the other |
| `make mismatch` | Runs the rf bench over 100 mismatch seeds at tt |
| `make logic` | Runs the calibration-logic bench in Icarus |

`make CORNER=ss_hot` runs the benches at another corner.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin, rfout | input, output | RF | 50 ohm, DC-blocked inside |
| vcc, vddl, gnd | supply | | 2.1 to 2.3 V, 1.08 to 1.32 V, common ground |
| iref | input | vcc | Reference current, 50 uA drawn out of the pin by the bench while enabled |
| clk | input | vddl | 50 MHz clock |
| rst_n | input | vddl | Reset, active low. Must stay low until vcc and vddl are within range |
| en | input | vddl | Enable. Low powers the analog part down and keeps the code |
| cal | input | vddl | A rising edge while enabled and idle starts a new search |
| done | output | vddl | High once a search has ended on a code strictly inside 1 to 510 |
| err | output | vddl | High when a search ended at 0 or 511 |
| code[8:0] | output | vddl | The DAC code in use |

The analog part is the subcircuit `dewbeam` in `cells/dewbeam.sp`, whose logic-side ports (en_a, strobe, code0 to code8, cmp, en_ack) connect to `cal_logic` in `rtl/cal_logic.sv`.

## Calibration sequence

After reset the first high level on en starts a search. The logic applies code 256 and raises en_a together, waits for en_ack (en_a returned through level_up and level_down), then 8 clocks. For each bit from the top it sets the bit, waits 5 clocks, strobes the comparator for one clock and reads it on the next, and keeps the bit while vsense lies above vref. Two clocks after the last read it raises done, or err at either end of the range. en low during a search aborts it. Once done is high, en drives en_a through gates alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top level `dewbeam.sp` |
| `layout/` | Magic Tcl scripts of the drawn core, lna_core and dac |
| `rtl/` | Calibration logic and its d_cosim wrapper |
| `benches/` | The rf, system, powerdown, bias and iref_absent decks that `signoff` runs, block benches under `blocks/`, and the supply-order decks with their configuration |
| `scripts/` | Logic build, layout plot and the DAC netlist merge |
| `tests/` | Python tests, the logic bench under `logic/` and the planted faults under `faults/` |
| `signoff/` | The configurations, the locked limits and the pending list |
| `doc/` | Design review table, design failures, crossings and layout plots |

## Drawn core

lna_core places the ten pair units, ten cascode units and four replica units in one row with a dummy at each end, the replica units spread among the pair's. The pair's base and emitter buses run on TopMetal1 and TopMetal2 (0.43 and 0.16 ohm estimated from the drawn widths, 0.5 and 0.2 ohm carried in the top level). The DAC is a 15 by 35 common-centroid array of unit sources in a ring of dummies, with the switches beside it. Both are clean in the kit's DRC and match their schematics in LVS (signoff run). Every bench simulates the extracted core: lna_core as Magic extracts it, and the DAC from Magic's netlist with each bit's parallel units merged into one m= device and the shorted dummies dropped, with all of its capacitance kept, because the 1261 separate devices made each rf run six times slower.

![lna_core](doc/lna_core_layout.png)

![dac](doc/dac_layout.png)

The plots are made by `scripts/plot_layout.py` from build/layout.

## Not built yet

The Verilog-A model, the OpenROAD flow of the logic, the planted logic fault and the circuit fault that moves a model figure, and the datasheet are not built yet. `signoff/pending` lists them, with every row and run that is still open and its reason.
