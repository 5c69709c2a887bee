# Crossings of the supply and temperature ranges

Each block's shortest bench was run once at two crossings of the specification's ranges, outside CI, with `make crossings`. Both use the process of a nominal corner with the supply and temperature moved:

| Crossing | Process and passives | Temperature | vcc | vddl |
|---|---|---|---|---|
| Slow and cold | ss, resistors, capacitors and HBTs wcs | -40 C | 2.3 V | 1.08 V |
| Fast and hot | ff, resistors, capacitors and HBTs bcs | 85 C | 2.1 V | 1.08 V |

The figures below come from those runs (`signoff sim` with `--at`, build/crossings), made on the circuit with the MOS-shunt vb2. The rf and vcc_good rows were rerun on the present vcc_good detector (two units against 48); the other benches do not hold it. The rf and dac_wake benches simulate the extracted lna_core and DAC, and the rest of the circuit is schematic throughout.

## Results

| Bench | Row or figure | Slow and cold | Fast and hot | Limit |
|---|---|---|---|---|
| comparator | wrong decisions | 0 | 0 | 0 |
| comparator | kickback | 0.100 mV | 0.118 mV | 1 mV |
| comparator | strobe to result | 0.98 ns | 1.16 ns | 5 ns |
| level | wrong levels | 0 | 0 | 0 |
| level | slowest level_up edge | 0.93 ns | 0.69 ns | 2 ns |
| level_power | level_up output with vddl absent | 0.046 V | 0.057 V | 0.2 V |
| dac_wake | DAC current within 2 % after the en edge | 45.7 ns | 45.8 ns | no row |
| bias | start-up error | -4.4e-5 % | 7.9e-5 % | +-1 % |
| bias | phase margin | 82.8 deg | 85.5 deg | 45 deg |
| rf | code | 247 | 225 | |
| rf | collector current after calibration | -0.37 % | -0.20 % | +-5 % |
| rf | S21, least in band | 15.56 dB | 15.86 dB | 12 dB |
| rf | noise figure, greatest in band | 2.08 dB | 2.46 dB | 4.0 dB |
| rf | S11, greatest in band | -12.64 dB | -11.85 dB | -7 dB |
| rf | mu, least | 1.064 | 1.077 | 1 |
| rf | S21 at 13 GHz less tone gain | -0.023 dB | -0.038 dB | +-0.3 dB |
| rf | collector-emitter voltage | 0.99 V | 1.06 V | 1.5 V |
| vcc_good | threshold, vcc rising | 1.872 V | 1.870 V | 1.75 to 2.0 V |
| vcc_good | threshold, vcc falling | 1.860 V | 1.864 V | 1.75 to 2.0 V |
| vcc_good | enable to good | 12.7 ns | 10.9 ns | 20 ns |
| vcc_good | current, enabled | 10.7 uA | 16.9 uA | 20 uA |
| vcc_good | current, disabled | 0.23 nA | 0.38 nA | 10 nA |
| vcc_good | HBT collector-emitter voltage | 1.02 V | 0.72 V | 1.5 V |

Every block worked and every row held at both crossings. The dac_compliance bench holds vcc at 2.1 V by design and was replaced by dac_wake for the DAC's crossing. The vcc_good deck uses no vddl, so its crossings set vcc and temperature only.

## Not run

The crossing of passives against transistors (ss devices with bcs resistors and capacitors, and the reverse) was not run. `signoff sim` sets only vdd, temperature and parameters that the deck itself uses, and refuses the kit's resistor and capacitor corner parameters, so it is listed in signoff/pending with a 'tool:' reason.
