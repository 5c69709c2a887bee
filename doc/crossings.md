# Crossings of the supply, temperature and passives ranges

Each block's shortest bench was run at four crossings of the specification's ranges, outside CI, with `make crossings`. The corners are set in benches/crossings.toml, a configuration that includes the main one and adds four corners of its own, and `signoff sim` runs each bench at all four:

| Crossing | MOS | Resistors and capacitors | HBTs | Temperature | vcc | vddl |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | -40 C | 2.3 V | 1.08 V |
| fast_hot | ff | bcs | bcs | 85 C | 2.1 V | 1.08 V |
| ss_fast_passives | ss | bcs | wcs | -40 C | 2.1 V | 1.08 V |
| ff_slow_passives | ff | wcs | bcs | 85 C | 2.3 V | 1.32 V |

The first two move the supply and temperature of a nominal corner to the other end of their ranges. The last two set the passives against the transistors, with the HBTs following the MOS. The figures below come from one run of `make crossings` on the circuit with the DAC reference's low-supply sink and the comparator's longer first pair (build/crossings). The rf and dac_wake benches simulate the extracted lna_core and DAC, and the rest of the circuit is schematic throughout.

## Results

| Bench | Row or figure | slow_cold | fast_hot | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| comparator | wrong decisions | 0 | 0 | 0 | 0 | 0 |
| comparator | kickback | 0.063 mV | 0.100 mV | 0.051 mV | 0.385 mV | 1 mV |
| comparator | strobe to result | 1.02 ns | 1.20 ns | 1.15 ns | 1.09 ns | 5 ns |
| level | wrong levels | 0 | 0 | 0 | 0 | 0 |
| level | slowest level_up edge | 1.40 ns | 1.09 ns | 1.35 ns | 0.95 ns | 2 ns |
| level_power | level_up output with vddl absent | 0.041 V | 0.028 V | 0.050 V | 0.023 V | 0.2 V |
| level_power | largest excursion in the supply ramps | 0.242 V | 0.118 V | 0.243 V | 0.122 V | 0.3 V |
| dac_wake | DAC current within 2 % after the en edge | 47.4 ns | 37.6 ns | 51.5 ns | 71.0 ns | no row |
| dac_wake | DAC current peak at wake-up | +29.8 % | +22.4 % | 0.0 % | +130.5 % | no row |
| dac_supply | spread of the current at code 256, 1.75 to 2.3 V | 1.70 % | 1.88 % | 1.66 % | 1.66 % | 2 % |
| bias | start-up error | -4.4e-5 % | 7.9e-5 % | -1.6e-5 % | 4.3e-5 % | +-1 % |
| bias | loop gain at DC | 48.9 dB | 42.3 dB | 51.3 dB | 41.0 dB | |
| bias | phase margin | 83.7 deg | 84.8 deg | 71.4 deg | 89.1 deg | 45 deg |
| rf | code | 247 | 225 | 195 | 286 | |
| rf | collector current after calibration | -0.37 % | -0.20 % | -0.06 % | -0.36 % | +-5 % |
| rf | S21, least in band | 15.57 dB | 15.86 dB | 15.36 dB | 16.11 dB | 12 dB |
| rf | noise figure, greatest in band | 2.08 dB | 2.46 dB | 2.09 dB | 2.47 dB | 4.0 dB |
| rf | S11, greatest in band | -12.62 dB | -11.85 dB | -13.83 dB | -12.87 dB | -7 dB |
| rf | mu, least | 1.064 | 1.077 | 1.078 | 1.063 | 1 |
| rf | S21 at 13 GHz less tone gain | -0.009 dB | -0.035 dB | -0.031 dB | -0.030 dB | +-0.3 dB |
| rf | collector-emitter voltage | 0.99 V | 1.06 V | 0.98 V | 1.24 V | 1.5 V |
| vcc_good | threshold, vcc rising | 1.872 V | 1.870 V | 1.885 V | 1.850 V | 1.75 to 2.0 V |
| vcc_good | threshold, vcc falling | 1.860 V | 1.864 V | 1.875 V | 1.844 V | 1.75 to 2.0 V |
| vcc_good | enable to good | 12.7 ns | 10.9 ns | 18.5 ns | 6.6 ns | 20 ns |
| vcc_good | current, enabled | 10.7 uA | 16.9 uA | 12.3 uA | 14.3 uA | 20 uA |
| vcc_good | current, disabled | 0.23 nA | 0.38 nA | 0.22 nA | 0.39 nA | 10 nA |
| vcc_good | HBT collector-emitter voltage | 1.02 V | 0.72 V | 0.87 V | 0.86 V | 1.5 V |

Every row holds at every crossing. At ss_fast_passives the DAC reference's follower sits at its floor, and the low-supply sink beside it holds pbias, so the loop keeps 51.3 dB at DC and a 71.4 deg margin. The first run of this target, before the sink, found no loop gain there (-106.6 dB at DC). At ff_slow_passives the DAC overshoots by 131 % on wake-up and settles within 2 % in 71.0 ns, which adds to the pending row on the DAC's wake-up.

The dac_compliance bench holds vcc at 2.1 V by design and was replaced by dac_wake for the DAC's crossing. The vcc_good deck uses no vddl, so vddl has no effect on its runs.
