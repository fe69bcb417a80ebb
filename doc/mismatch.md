# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.544 | 0.240 | 15.016 | 0 | mean - 3 sigma = 14.825 |
| law_error | ss_hot | at most 1 | 100 | 0.213 | 0.016 | 0.254 | 0 | mean + 3 sigma = 0.260 |
| gain_span | ff_cold | at least 14 | 100 | 20.981 | 0.512 | 19.677 | 0 | mean - 3 sigma = 19.445 |
| law_error | ff_cold | at most 1 | 100 | 0.553 | 0.079 | 0.761 | 0 | mean + 3 sigma = 0.790 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.627 | 0.283 | 14.902 | 0 | mean - 3 sigma = 14.778 |
| law_error_low_power | ss_hot | at most 1 | 100 | 0.225 | 0.021 | 0.277 | 0 | mean + 3 sigma = 0.288 |
| gain_span_low_power | ff_cold | at least 14 | 100 | 21.212 | 0.591 | 19.778 | 0 | mean - 3 sigma = 19.438 |
| law_error_low_power | ff_cold | at most 1 | 100 | 0.526 | 0.071 | 0.728 | 0 | mean + 3 sigma = 0.740 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ss_hot: gain_span_3sigma, met on the schematic: 14.82511 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.825 to 16.263
- law at ss_hot: law_error_3sigma, met on the schematic: 0.2602549 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.16591 to 0.26025
- law at ff_cold: gain_span_3sigma, met on the schematic: 19.44491 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.445 to 22.518
- law at ff_cold: law_error_3sigma, met on the schematic: 0.7899615 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.31539 to 0.78996
- law_low_power at ss_hot: gain_span_low_power_3sigma, met on the schematic: 14.77848 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.778 to 16.476
- law_low_power at ss_hot: law_error_low_power_3sigma, met on the schematic: 0.287591 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.16209 to 0.28759
- law_low_power at ff_cold: gain_span_low_power_3sigma, met on the schematic: 19.43838 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.438 to 22.985
- law_low_power at ff_cold: law_error_low_power_3sigma, met on the schematic: 0.7399425 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.31304 to 0.73994
