# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.527 | 0.246 | 14.843 | 0 | mean - 3 sigma = 14.788 |
| law_error | ss_hot | at most 1 | 100 | 0.209 | 0.020 | 0.278 | 0 | mean + 3 sigma = 0.269 |
| gain_span | ff_cold | at least 14 | 100 | 20.982 | 0.544 | 19.607 | 0 | mean - 3 sigma = 19.349 |
| law_error | ff_cold | at most 1 | 100 | 0.561 | 0.112 | 0.902 | 0 | mean + 3 sigma = 0.897 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.583 | 0.286 | 14.801 | 0 | mean - 3 sigma = 14.726 |
| law_error_low_power | ss_hot | at most 1 | 100 | 0.215 | 0.021 | 0.281 | 0 | mean + 3 sigma = 0.278 |
| gain_span_low_power | ff_cold | at least 14 | 100 | 21.145 | 0.620 | 19.828 | 0 | mean - 3 sigma = 19.285 |
| law_error_low_power | ff_cold | at most 1 | 100 | 0.546 | 0.102 | 0.879 | 0 | mean + 3 sigma = 0.851 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ss_hot: gain_span_3sigma, met on the schematic: 14.78848 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.788 to 16.265
- law at ss_hot: law_error_3sigma, met on the schematic: 0.2694602 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.14833 to 0.26946
- law at ff_cold: gain_span_3sigma, met on the schematic: 19.34878 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.349 to 22.616
- law at ff_cold: law_error_3sigma, met on the schematic: 0.8973933 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.22528 to 0.89739
- law_low_power at ss_hot: gain_span_low_power_3sigma, met on the schematic: 14.72589 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.726 to 16.44
- law_low_power at ss_hot: law_error_low_power_3sigma, met on the schematic: 0.2779874 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.15113 to 0.27799
- law_low_power at ff_cold: gain_span_low_power_3sigma, met on the schematic: 19.28479 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.285 to 23.006
- law_low_power at ff_cold: law_error_low_power_3sigma, met on the schematic: 0.8508123 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.24077 to 0.85081

The trim rows are two-sided, and signoff's verdicts on the same draw stand for them, each row at its own corners. The sampled rows search at 27 C at the process and supply of ss_cold and ff_hot, as in CI, and the rows of every code run nominal at tt:

- trim: trim_residual_mismatch, met on the schematic: -0.110528 dB (at least -0.3, at most 0.3) at ss_cold temp=27 sample 70023; 200 values from -0.11053 to 0.10691
- trim: trim_step, met on the schematic: 0.0895913 dB (at least 0) at tt
- trim: trim_step_size, met on the schematic: 0.250628 dB (at most 0.3) at tt
- trim: trim_carry_step, met on the schematic: 0.117269 dB (at least 0, at most 0.3) at ff_hot temp=27 sample 70063; 200 values from 0.11727 to 0.14439
- trim: trim_top_step, met on the schematic: 0.264716 dB (at least 0, at most 0.3) at ss_cold temp=27 sample 70089; 200 values from 0.23598 to 0.26472
- trim: trim_residual_3sigma, met on the schematic: 0.2147971 dB (at least -0.3, at most 0.3) at ss_cold temp=27, 3sigma of 100 samples; 4 values from -0.2113 to 0.2148
- trim: trim_carry_step_3sigma, met on the schematic: 0.1154017 dB (at least 0, at most 0.3) at ff_hot temp=27, 3sigma of 100 samples; 4 values from 0.1154 to 0.14504
- trim: trim_top_step_3sigma, met on the schematic: 0.2651359 dB (at least 0, at most 0.3) at ss_cold temp=27, 3sigma of 100 samples; 4 values from 0.2345 to 0.26514
