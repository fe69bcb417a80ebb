# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.531 | 0.246 | 14.821 | 0 | mean - 3 sigma = 14.792 |
| law_error | ss_hot | at most 1 | 100 | 0.208 | 0.021 | 0.280 | 0 | mean + 3 sigma = 0.270 |
| gain_span | ff_cold | at least 14 | 100 | 20.953 | 0.542 | 19.588 | 0 | mean - 3 sigma = 19.327 |
| law_error | ff_cold | at most 1 | 100 | 0.565 | 0.113 | 0.900 | 0 | mean + 3 sigma = 0.905 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.603 | 0.270 | 14.784 | 0 | mean - 3 sigma = 14.793 |
| law_error_low_power | ss_hot | at most 1 | 100 | 0.214 | 0.020 | 0.277 | 0 | mean + 3 sigma = 0.275 |
| gain_span_low_power | ff_cold | at least 14 | 100 | 21.161 | 0.578 | 19.694 | 0 | mean - 3 sigma = 19.426 |
| law_error_low_power | ff_cold | at most 1 | 100 | 0.547 | 0.102 | 0.870 | 0 | mean + 3 sigma = 0.853 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ss_hot: gain_span_3sigma, met on the schematic: 14.79177 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.792 to 16.27
- law at ss_hot: law_error_3sigma, met on the schematic: 0.2701612 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.1468 to 0.27016
- law at ff_cold: gain_span_3sigma, met on the schematic: 19.32716 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.327 to 22.579
- law at ff_cold: law_error_3sigma, met on the schematic: 0.9052427 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.22524 to 0.90524
- law_low_power at ss_hot: gain_span_low_power_3sigma, met on the schematic: 14.79343 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.793 to 16.412
- law_low_power at ss_hot: law_error_low_power_3sigma, met on the schematic: 0.2745361 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.15439 to 0.27454
- law_low_power at ff_cold: gain_span_low_power_3sigma, met on the schematic: 19.42575 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.426 to 22.897
- law_low_power at ff_cold: law_error_low_power_3sigma, met on the schematic: 0.8533619 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.24113 to 0.85336

The trim rows are two-sided, and signoff's verdicts on the same draw stand for them, each row at its own corners. The sampled rows search at 27 C at the process and supply of ss_cold and ff_hot, as in CI, and the rows of every code run nominal at tt:

- trim: trim_residual_mismatch, met on the schematic: -0.110227 dB (at least -0.3, at most 0.3) at ss_cold temp=27 sample 70088; 200 values from -0.11023 to 0.10772
- trim: trim_step, met on the schematic: 0.0896395 dB (at least 0) at tt
- trim: trim_step_size, met on the schematic: 0.250255 dB (at most 0.3) at tt
- trim: trim_carry_step, met on the schematic: 0.117597 dB (at least 0, at most 0.3) at ff_hot temp=27 sample 70063; 200 values from 0.1176 to 0.14332
- trim: trim_top_step, met on the schematic: 0.262837 dB (at least 0, at most 0.3) at ff_hot temp=27 sample 70071; 200 values from 0.23834 to 0.26284
- trim: trim_residual_3sigma, met on the schematic: 0.1783651 dB (at least -0.3, at most 0.3) at ss_cold temp=27, 3sigma of 100 samples; 4 values from -0.17271 to 0.17837
- trim: trim_carry_step_3sigma, met on the schematic: 0.1163717 dB (at least 0, at most 0.3) at ff_hot temp=27, 3sigma of 100 samples; 4 values from 0.11637 to 0.14368
- trim: trim_top_step_3sigma, met on the schematic: 0.2618967 dB (at least 0, at most 0.3) at ff_hot temp=27, 3sigma of 100 samples; 4 values from 0.23809 to 0.2619

The held-code gain is judged by the rows of signoff/extra/trim_held.toml on the same draw, at the corners where it is farthest from 8.0 dB below and above: each sample searches at 27 C and holds its code at the corner's temperature.

- trim_law at ff_cold: held_mismatch, met on the schematic: -1.16504 dB (at least -1.5, at most 1.5) at ff_cold sample 70066; 100 values from -1.165 to -0.84616
- trim_law at ff_cold: held_3sigma, met on the schematic: -1.220979 dB (at least -1.5, at most 1.5) at ff_cold, 3sigma of 100 samples; 2 values from -1.221 to -0.80736
- trim_law at ff_hot: held_mismatch, met on the schematic: 0.805154 dB (at least -1.5, at most 1.5) at ff_hot sample 70038; 100 values from 0.5671 to 0.80515
- trim_law at ff_hot: held_3sigma, met on the schematic: 0.7956399 dB (at least -1.5, at most 1.5) at ff_hot, 3sigma of 100 samples; 2 values from 0.51816 to 0.79564
