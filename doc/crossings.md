# Crossings of the supply, temperature and passives ranges

Each block's shortest bench was run at four crossings of the specification's ranges, outside CI, with `make crossings`. The corners are set in benches/crossings.toml, a configuration that includes the main one and adds four corners of its own, and `signoff sim` runs each bench at all four:

| Crossing | MOS | Resistors and capacitors | HBTs | Temperature | vcc | vddl |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | -40 C | 2.3 V | 1.08 V |
| fast_hot | ff | bcs | bcs | 85 C | 2.1 V | 1.08 V |
| ss_fast_passives | ss | bcs | wcs | -40 C | 2.1 V | 1.08 V |
| ff_slow_passives | ff | wcs | bcs | 85 C | 2.3 V | 1.32 V |

The first two move the supply and temperature of a nominal corner to the other end of their ranges. The last two set the passives against the transistors, with the HBTs following the MOS. The figures below come from one run of `make crossings` on the present circuit (build/crossings), with the rf bench rerun after the fault in its first single-transient search was mended (doc/failures.md). The rf and dac_wake benches simulate the extracted lna_core and DAC, and the rest of the circuit is schematic throughout.

## Results

| Bench | Row or figure | slow_cold | fast_hot | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| comparator | wrong decisions | 0 | 0 | 0 | 0 | 0 |
| comparator | kickback | 0.100 mV | 0.118 mV | 0.078 mV | 0.455 mV | 1 mV |
| comparator | strobe to result | 0.98 ns | 1.16 ns | 1.11 ns | 1.05 ns | 5 ns |
| level | wrong levels | 0 | 0 | 0 | 0 | 0 |
| level | slowest level_up edge | 0.93 ns | 0.69 ns | 0.91 ns | 0.55 ns | 2 ns |
| level_power | level_up output with vddl absent | 0.046 V | 0.057 V | 0.055 V | 0.048 V | 0.2 V |
| dac_wake | DAC current within 2 % after the en edge | 45.7 ns | 45.8 ns | 89.3 ns | 68.8 ns | no row |
| dac_wake | DAC current peak at wake-up | +27.2 % | +24.9 % | 0.0 % | +137.4 % | no row |
| bias | start-up error | -4.4e-5 % | 7.9e-5 % | -1.6e-5 % | 4.3e-5 % | +-1 % |
| bias | loop gain at DC | 49.0 dB | 42.3 dB | -106.6 dB | 41.0 dB | |
| bias | phase margin | 82.8 deg | 85.5 deg | none | 89.7 deg | 45 deg |
| rf | code | 247 | 225 | 200 | 287 | |
| rf | collector current after calibration | -0.37 % | -0.20 % | -0.03 % | +0.17 % | +-5 % |
| rf | S21, least in band | 15.56 dB | 15.86 dB | 15.37 dB | 16.11 dB | 12 dB |
| rf | noise figure, greatest in band | 2.08 dB | 2.46 dB | 2.09 dB | 2.47 dB | 4.0 dB |
| rf | S11, greatest in band | -12.64 dB | -11.85 dB | -13.82 dB | -12.92 dB | -7 dB |
| rf | mu, least | 1.064 | 1.077 | 1.078 | 1.063 | 1 |
| rf | S21 at 13 GHz less tone gain | -0.026 dB | -0.037 dB | -0.020 dB | -0.043 dB | +-0.3 dB |
| rf | collector-emitter voltage | 0.99 V | 1.06 V | 0.98 V | 1.23 V | 1.5 V |
| vcc_good | threshold, vcc rising | 1.872 V | 1.870 V | 1.886 V | 1.850 V | 1.75 to 2.0 V |
| vcc_good | threshold, vcc falling | 1.860 V | 1.864 V | 1.875 V | 1.844 V | 1.75 to 2.0 V |
| vcc_good | enable to good | 12.7 ns | 10.9 ns | 18.5 ns | 6.6 ns | 20 ns |
| vcc_good | current, enabled | 10.7 uA | 16.9 uA | 12.3 uA | 14.3 uA | 20 uA |
| vcc_good | current, disabled | 0.23 nA | 0.38 nA | 0.22 nA | 0.39 nA | 10 nA |
| vcc_good | HBT collector-emitter voltage | 1.02 V | 0.72 V | 0.87 V | 0.86 V | 1.5 V |

Every row held at every crossing but one. At ss_fast_passives the DAC reference's regulation loop has no gain: on the settled operating point, whose follower current the bench checks against the transient's, the loop gain at DC is -106.6 dB, so the bench prints no phase margin and the row bias_stability is not met there. A hand run of that deck's operating point put dg at 0 V and pbias at 0.864 V, the floor of the output follower, with sa at 0.30 V and the level-shift follower off: the loop asks for a pbias below what the follower can reach. The DAC then carries the current that the floor gives, which is why it wakes slowly and with no overshoot. The calibration still closes on the pair's own current there (rf, code 200), but the loop that should hold the DAC current against vcc and temperature after calibration is not working. It is listed in signoff/pending. At ff_slow_passives the DAC overshoots by 137 % on wake-up and settles within 2 % in 68.8 ns, which adds to the pending row on the DAC's wake-up.

The dac_compliance bench holds vcc at 2.1 V by design and was replaced by dac_wake for the DAC's crossing. The vcc_good deck uses no vddl, so vddl has no effect on its runs.
