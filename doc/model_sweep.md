# Model sweeps

Written by model/model_sweep.py (make model-sweep) from the model's parameter files under build/model_sweep, one model bench run at each corner; figures of the Verilog-A model, except the transistor S21 that the band error is taken against (the RF path with the drawn core, extracted).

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
