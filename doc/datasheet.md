# Dewbeam LNA datasheet

Dewbeam is a 12 to 14 GHz low-noise amplifier for one element of a duty-cycled phased-array receiver on IHP SG13G2. It is an npn13G2 cascode with inductive emitter degeneration, matched to 50 ohm at both ports and DC-blocked inside. The pair's bias comes from a replica-HBT mirror fed by a 9-bit sg13_hv current DAC through a 2.5 kohm rsil choke. At start-up the calibration logic trims the DAC until the pair's own collector current equals 100 times the reference current that you draw from the iref pin (5.0 mA for 50 uA). The code is kept while the amplifier is powered down, so it returns to its calibrated current within 100 ns of enable without searching again.

You supply 2.1 to 2.3 V on vcc, 1.08 to 1.32 V on vddl and a 50 MHz clock, and you connect the logic in `rtl/cal_logic.sv` to the analog part `dewbeam` in `cells/dewbeam.sp`. The three coils (Lb, Le and Lc) are lumped models with a Q of 10 at 13 GHz and are placed outside the drawn core.

## Ports

### Analog part (`dewbeam`)

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, DC-blocked inside |
| rfout | output | RF | 50 ohm output, DC-blocked inside |
| iref | input | vcc | Reference current, 50 uA drawn out of the pin while enabled. It sets the pair current to 100 times its value |
| en_a | input | vddl | Analog enable from the logic. Low opens the core's supply header and pulls both bases to ground |
| strobe | input | vddl | Comparator strobe, one clock wide |
| code0 to code8 | input | vddl | DAC code, code8 the most significant bit |
| cmp | output | vddl | Comparator result, high while the pair current is below 100 iref |
| en_ack | output | vddl | en_a returned once vcc has passed the detector's threshold (about 1.88 V) |
| vcc | supply | | 2.1 to 2.3 V |
| vddl | supply | | 1.08 to 1.32 V |
| gnd | supply | | Common ground |

### Calibration logic (`cal_logic`)

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock from the bench |
| rst_n | input | Reset, active low, asserted at once and released on the second clock edge. Hold it low until vddl is within its range |
| en | input | Enable. Low powers the analog part down and keeps the code |
| cal | input | A rising edge while enabled and idle starts a new search, counted from the third clock after en rises |
| cmp, en_ack | input | From the analog part |
| done | output | High once a search has ended on a code strictly inside 1 to 510 |
| err | output | High once a search has ended on 0 or 511 |
| code[8:0] | output | The DAC code in use |
| en_a, strobe | output | To the analog part |

| Parameter | Default | Function |
|---|---|---|
| W | 8 | Clocks waited after en_ack before the first decision |
| K | 5 | Clocks each trial code settles before its strobe |

### Registers

The logic holds its state in flip-flops behind the kit's clock gate (sg13g2_lgcp_1). The clock stops while en is low and the logic is idle, and starts again on a rising en without a clock edge.

| Register | Width | Reset | Function |
|---|---|---|---|
| code | 9 | 0 | Trial code during a search, then the kept code |
| done | 1 | 0 | Search ended inside the range |
| err | 1 | 0 | Search ended at an end of the range |
| state | 3 | IDLE | IDLE, ACK, HOLD, SETTLE, STROBE, READ, CONFIRM |
| pending | 1 | 1 | A search is due on the next enable (after reset, an abort or an err) |

## Calibration and wake-up

Bring both supplies up in either order with rst_n low, then release rst_n. The first high level on en starts a search:

1. The logic applies code 256 and raises en_a together, so the amplifier is never enabled on code 0.
2. It waits for en_ack, which stays low until vcc has passed about 1.88 V, and then for W clocks.
3. For each bit from the top it sets the bit, waits K clocks, strobes the comparator for one clock and reads it on the next. It keeps the bit while the pair current is below 100 iref.
4. Two clocks after the last read it raises done, or err at either end of the range. An err drops en_a, so the amplifier is never left on code 0 or 511.

The search takes 1.625 us from the release of rst_n at every corner (system bench). Once done is high, en drives en_a through gates alone. A low level on en powers the analog part down within a few nanoseconds and keeps the code, and the next rising en brings the pair current back within 5 % of its calibrated value in at most 60 ns.

A search is aborted and started again when en falls during it, however briefly, and when en_ack falls during it because vcc has dropped below the detector's threshold. A rising edge of cal while enabled and idle starts a fresh search. Note that the kept code is not corrected for temperature or supply drift, so pulse cal after the die temperature has moved since the last search. How far the temperature can move before the current leaves 5 % has not been measured yet.

The detector's threshold spreads down to about 1.81 V over mismatch, so a search that starts while vcc is still ramping slowly can run below the supply range. The DAC and its reference hold the current of a code within 2 % from 1.75 to 2.3 V, so a code found there still gives the calibrated current once vcc has reached its range.

## Power-down

With en low the core's supply header opens, both bases are pulled to ground and the logic's clock gate shuts once the logic is idle. The supply current of the whole circuit at 85 C with the clock held low is 0.39 uA at tt and 0.18 uA at the ss corners, but 1.66 uA at ff_cold's process and supplies, where the logic's 194 kit cells leak 1.45 uA (pd_current row below). This misses the specification's 1 uA stretch target at ff. You should also stop the clock at its source in power-down. While the bench clock runs, the clock gate's input still switches, and the logic alone draws 0.56 to 2.18 uA at 85 C over the corners, 0.84 uA at tt (powerdown bench, clean-clone CI run of 525a5ca).

## Performance

Every row of the specification is listed below with its figure at each corner, in two views:

- extracted: the clean-clone CI run of 525a5ca (`signoff run signoff/dewbeam.toml`), with lna_core and the DAC as extracted from their layouts and every other block as its schematic. The model rows (model_agreement, model_gain and iip3) are figures of the Verilog-A model with parameters taken from that circuit, and the logic and flow rows have no corner.
- schematic: `make schematic` at 5dcebd9 (the circuit and benches are the same in 525a5ca), the rf, system and powerdown benches with every block as its schematic, the core and the DAC too. The other benches were not run on the schematic.

The corners are tt (2.2 V, 27 C), ss_cold (2.1 V, -40 C), ss_hot (2.1 V, 85 C) and ff_cold (2.3 V, -40 C), with vddl at 1.2, 1.08, 1.08 and 1.32 V. pd_current is taken at 85 C at each corner's process and supply. ic_accuracy gives the spread over 16 mismatch samples a corner. Rows marked stretch gate nothing.

<!-- table written by scripts/datasheet_table.py -->
| Row | Figure | Limit | Unit | View | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| s21 | S21, least across 12 to 14 GHz, after calibration | at least 12 | dB | extracted | 15.63 | 15.51 | 13.6 | 17.49 |
| s21 | S21, least across 12 to 14 GHz, after calibration | at least 12 | dB | schematic | 17.66 | 17.97 | 16.08 | 18.35 |
| nf | Noise figure from .noise, greatest across 12 to 14 GHz | at most 4 | dB | extracted | 2.337 | 2.08 | 3.168 | 1.65 |
| nf | Noise figure from .noise, greatest across 12 to 14 GHz | at most 4 | dB | schematic | 2.581 | 2.364 | 3.433 | 1.848 |
| s11 | S11, greatest across 12 to 14 GHz | at most -7 | dB | extracted | -14.65 | -12.43 | -9.728 | -9.672 |
| s11 | S11, greatest across 12 to 14 GHz | at most -7 | dB | schematic | -5.778 | -6.378 | -8.745 | -4.098 |
| stability | Least mu factor from 0.1 to 40 GHz (above 1 is unconditionally stable) | at least 1 |  | extracted | 1.07 | 1.064 | 1.063 | 1.078 |
| stability | Least mu factor from 0.1 to 40 GHz (above 1 is unconditionally stable) | at least 1 |  | schematic | 1.07 | 1.064 | 1.063 | 1.078 |
| vce | Greatest DC collector-emitter voltage of any HBT, enabled and calibrated | at most 1.5 | V | extracted | 1.019 | 0.9493 | 0.935 | 1.253 |
| vce | Greatest DC collector-emitter voltage of any HBT, enabled and calibrated | at most 1.5 | V | schematic | 1.019 | 0.9493 | 0.935 | 1.253 |
| ic_accuracy | Input-pair collector current after calibration, against its target, with mismatch | at least -5, at most 5 | % | extracted | -1.089 to 0.7661 | -0.9562 to 0.5967 | -0.7145 to 0.8889 | -1.274 to 0.5361 |
| cal_time | Calibration time from reset release to done, 50 MHz clock, whole circuit | at most 2 | us | extracted | 1.625 | 1.625 | 1.625 | 1.625 |
| cal_time | Calibration time from reset release to done, 50 MHz clock, whole circuit | at most 2 | us | schematic | 1.625 | 1.625 | 1.625 | 1.625 |
| wake | Collector current 100 ns after enable on the retained code, against its calibrated value | at least -5, at most 5 | % | extracted | 0.1354 | -0.4601 | -0.1732 | 0.03923 |
| wake | Collector current 100 ns after enable on the retained code, against its calibrated value | at least -5, at most 5 | % | schematic | 0.1448 | -0.4842 | -0.2124 | 0.04503 |
| power | Total power from both supplies, enabled and calibrated | at most 24 | mW | extracted | 13.83 |  |  |  |
| power | Total power from both supplies, enabled and calibrated | at most 24 | mW | schematic | 13.83 | 12.43 | 13.01 | 14.89 |
| vce_pd | Greatest DC collector-emitter voltage of any HBT in power-down | at most 1.5 | V | extracted | 0.2511 | 0.3075 | 0.2189 | 0.282 |
| vce_pd | Greatest DC collector-emitter voltage of any HBT in power-down | at most 1.5 | V | schematic | 0.3641 | 0.4579 | 0.2527 | 0.4601 |
| pd_bases | Greatest voltage on the input and cascode bases in power-down (pulled to ground, not floating) | at most 0.05 | V | extracted | 0.0005048 | 0.0003469 | 0.004764 | 0.0001933 |
| pd_bases | Greatest voltage on the input and cascode bases in power-down (pulled to ground, not floating) | at most 0.05 | V | schematic | 0.0002688 | 0.0001144 | 0.004182 | 0.000115 |
| bias_startup | DAC output current after vcc ramps slowly from zero with en high, against its value after an en edge (the reference leaves its zero-current state) | at least -1, at most 1 | % | extracted | 7.917e-05 | 2.228e-05 | -6.385e-05 | 0 |
| bias_stability | Phase margin of the DAC reference's regulation loop, loaded by the whole DAC gate line | at least 45 | deg | extracted | 86.92 | 100 | 96.11 | 73 |
| function_tt | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | extracted | 16.62 |  |  |  |
| function_tt | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | schematic | 17.95 | 18.48 | 16.79 | 18.63 |
| function | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | extracted | 16.62 | 16.64 | 14.78 | 18.17 |
| function | Whole circuit calibrates with its logic, then amplifies a 13 GHz tone | at least 12 | dB | schematic | 17.95 | 18.48 | 16.79 | 18.63 |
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
| pd_current | Current from both supplies in power-down, at 85 C | at most 1 (stretch) | uA | schematic | 0.3437 | 0.1377 | 0.1377 | 1.609 |
<!-- end of table -->

The input network is tuned to the extracted core, whose base bus adds capacitance that the schematic lacks, so S11 on the schematic misses its limit at three corners while the extracted core meets it. The binding figures are the extracted ones. The project's own rows (the clocked search, wake-up with vcc moved, settling, and the largest collector-emitter voltage over a whole run) are in the README's results table.

## Curves

The curves below come from `make curves` at 5dcebd9 (`scripts/plot_curves.py`), with the core and the DAC extracted. The rf bench ran at the four corners with its noise analysis widened to 10 to 16 GHz, and the system bench at tt. The shaded band is 12 to 14 GHz and the dashed lines are the limits.

![S21, S11 and noise figure](rf_curves.png)

The calibration trace shows the code and the pair current through the first search at tt, from 100 ns before en rises. The red line marks done. The pair current briefly reaches about 9 mA when the code steps from 256 to 128 at the first decision. The cause of this spike has not been traced, and the largest collector-emitter voltage over the whole run stays within its row (vce_run, 1.6 V).

![Calibration trace](calibration_trace.png)

The wake-up plot shows the pair current after en rises on the kept code at tt. The dashed line is the 100 ns wake-up budget.

![Wake-up current](wake_current.png)

## Layout

The drawn core holds the ten pair units, the ten cascode units and the four replica units in one row with a dummy at each end, and the DAC is a 15 by 35 common-centroid array of unit sources in a ring of dummies. Both pass the kit's DRC and netgen LVS in `signoff run` of the dac and lna_core configurations. Every other block is still a schematic. The plots are made by `scripts/plot_layout.py`.

![lna_core](lna_core_layout.png)

![dac](dac_layout.png)

## Verilog-A model

`model/dewbeam_lna.va` is a Verilog-A model of the amplifier for system simulation, with ports rfin, rfout, vcc and gnd. It holds the small-signal cascode as a circuit: the input DC-block and bias choke, Lb with its loss and the base bus, the pair with its base resistance, input capacitance and feedback capacitance, Le with its loss and the emitter bus, the cascode with its base held at AC ground, the output tank (Lc, its loss and the damping resistor), the supply feed with its bypass, and the output DC-block and shunt. The pair's collector current is an exponential of its junction voltage with slope gm at the calibrated current ic0, which gives the second- and third-order terms for compression and intermodulation. A bare cubic, tried first, gained up to 4 dB at tt as the drive rose, where the transistors compress, so the junction is an exponential, and the model bench holds its second- and third-order terms within 20 % of a cubic fit to a DC sweep of the pair.

Compile the model with OpenVAF and load it in ngspice with a parameter card of one corner:

```
openvaf model/dewbeam_lna.va -o dewbeam_lna.osdi
```

```
.include model/params/dewbeam_lna_tt.sp
vcc vcc 0 dc 2.2
n1 rfin rfout vcc 0 dewbeam_lna_model
.control
pre_osdi dewbeam_lna.osdi
...
.endc
```

The four cards in `model/params/` are written by the model bench (`make model-sweep` at d2d5236). The bench runs the calibration search on the whole circuit, sets the RF path on the search's bias with the core extracted, and takes the parameters from its S-parameters, the core's admittance, a DC sweep of the pair and the passives' impedances at 13 GHz. The model's S21 at 13 GHz lies within 0.064 dB of the transistors at every corner (model_agreement row above).

Model sweeps, from `make model-sweep` at d2d5236 (written by `model/model_sweep.py`):

| Corner | S21 at 13 GHz (dB) | Least S21, 12 to 14 GHz (dB) | Model less transistors, band (dB) | Input P1dB (dBm) | Least gain, -40 to 6 dBm (dB) | IIP3 at -40 dBm tones (dBm) |
|---|---|---|---|---|---|---|
| ff_cold | 18.15 | 17.47 | 0.068 | not reached | 17.22 | -7.04 |
| ss_cold | 16.68 | 15.53 | 0.028 | -15.81 | 14.16 | -7.62 |
| ss_hot | 14.82 | 13.60 | 0.035 | -14.94 | 11.41 | -6.39 |
| tt | 16.63 | 15.64 | 0.048 | -13.64 | 15.07 | -6.65 |

Gain at 13 GHz against the available input power, on transistors (the compression bench, benches/compression.toml, run into build/compression) and on the model, in dB.

| Corner | Input P1dB, transistors (dBm) | Input P1dB, model (dBm) | -40 dBm | -25 dBm | -20 dBm | -17 dBm | -14 dBm | -11 dBm | -8 dBm |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | -16.66 | not reached | 18.20 / 18.14 | 18.08 / 18.01 | 17.77 / 17.79 | 17.26 / 17.59 | 16.71 / 17.38 | 15.91 / 17.25 | 13.53 / 17.23 |
| ss_cold | -17.62 | -15.81 | 16.68 / 16.67 | 16.55 / 16.52 | 16.20 / 16.21 | 15.55 / 15.85 | 14.63 / 15.36 | 13.24 / 14.87 | 11.11 / 14.50 |
| ss_hot | -17.05 | -14.94 | 14.83 / 14.81 | 14.71 / 14.70 | 14.37 / 14.45 | 13.82 / 14.14 | 12.81 / 13.64 | 11.73 / 13.01 | 10.32 / 12.42 |
| tt | -17.19 | -13.64 | 16.66 / 16.62 | 16.53 / 16.50 | 16.19 / 16.27 | 15.63 / 16.00 | 14.84 / 15.66 | 14.03 / 15.34 | 12.18 / 15.14 |

The model's gain follows the transistors' within 0.08 dB up to -20 dBm of input at every corner, but above that it compresses too little. Its collector swing has no limit, and its input P1dB lies 1.8 to 3.6 dB above the transistors' at three corners and is not reached up to 6 dBm at ff_cold, while the transistors reach it at -17.6 to -16.7 dBm (compression bench). Use the transistor figures for compression. The model also carries no noise and does not model the calibration, power-down or the supply current. Its DC operating point stands for the replica bias through a fixed voltage at the choke.

## Limitations

The following items are open, and `signoff/pending` lists them with their figures and reasons:

- The DAC's own current settles within 2 % in 36.6 ns at tt but takes up to 68.4 ns at the other corners and 71.0 ns at a crossing of fast transistors with slow passives, against an aim of 40 ns. The pair current still settles within 5 % by 60 ns at every corner (wake_settle).
- The power-down current at 85 C is 1.66 uA at ff against the 1 uA stretch target, because of the logic's leakage, and up to 2.39 uA at ff with the bench clock left running (see Power-down).
- The model's compression is too soft (see Verilog-A model).

`signoff/pending` also lists a reading of the comparator's kickback bench and the rows of the lna_core and dac configurations, which signoff does not measure while undrawn blocks sit in their decks (the main configuration judges the same figures on the drawn blocks).

Note also the following limits of the design and its views:

- The kept code is not corrected for temperature. How far the die temperature can move after a search before the current leaves 5 % has not been measured, so pulse cal after the temperature has moved.
- The noise figure comes from a .noise analysis on the calibrated operating point. ngspice has no periodic noise analysis, so the noise that the running clock and the comparator add is not included, and the figure is an estimate for the clocked circuit.
- Only lna_core and the DAC are drawn. The coils are lumped models with a Q of 10 and stay outside the drawn core, and every other block is simulated as its schematic with estimated wire loads.
