# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corners where each figure is worst among the channel's corners, and the same for the wide-mode law with signoff/extra/law_crossed_spread.toml at the crossed corners ss_hot_3v6 (slow devices, 3.6 V, 85 C) and ff_cold_3v0 (fast devices, 3.0 V, -40 C), where the law's scale from VMID puts the span and the law error at their worst over the specification's ranges. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ff_hot | at least 14 | 100 | 15.408 | 0.300 | 14.767 | 0 | mean - 3 sigma = 14.508 |
| law_error | ff_hot | at most 1 | 100 | 0.289 | 0.036 | 0.391 | 0 | mean + 3 sigma = 0.398 |
| gain_span | ss_cold | at least 14 | 100 | 21.322 | 0.612 | 19.929 | 0 | mean - 3 sigma = 19.486 |
| law_error | ss_cold | at most 1 | 100 | 0.525 | 0.062 | 0.728 | 0 | mean + 3 sigma = 0.710 |
| gain_span | ss_hot_3v6 | at least 14 | 100 | 15.328 | 0.288 | 14.708 | 0 | mean - 3 sigma = 14.465 |
| law_error | ff_cold_3v0 | at most 1 | 100 | 0.515 | 0.074 | 0.784 | 0 | mean + 3 sigma = 0.737 |
| gain_span_low_power | ff_hot | at least 14 | 100 | 15.511 | 0.320 | 14.768 | 0 | mean - 3 sigma = 14.552 |
| law_error_low_power | ff_hot | at most 1 | 100 | 0.277 | 0.036 | 0.378 | 0 | mean + 3 sigma = 0.385 |
| gain_span_low_power | ss_cold | at least 14 | 100 | 21.431 | 0.621 | 19.927 | 0 | mean - 3 sigma = 19.569 |
| law_error_low_power | ss_cold | at most 1 | 100 | 0.544 | 0.062 | 0.712 | 0 | mean + 3 sigma = 0.731 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ff_hot: gain_span_3sigma, met on the schematic: 14.50839 dB (at least 14) at ff_hot, 3sigma of 100 samples; 2 values from 14.508 to 16.308
- law at ff_hot: law_error_3sigma, met on the schematic: 0.3981427 dB (at most 1) at ff_hot, 3sigma of 100 samples; 2 values from 0.18024 to 0.39814
- law at ss_cold: gain_span_3sigma, met on the schematic: 19.48628 dB (at least 14) at ss_cold, 3sigma of 100 samples; 2 values from 19.486 to 23.157
- law at ss_cold: law_error_3sigma, met on the schematic: 0.7102591 dB (at most 1) at ss_cold, 3sigma of 100 samples; 2 values from 0.33914 to 0.71026
- law at ss_hot_3v6: gain_span_3sigma, met on the schematic: 14.46534 dB (at least 14) at ss_hot_3v6, 3sigma of 100 samples; 2 values from 14.465 to 16.191
- law at ss_hot_3v6: law_error_3sigma, met on the schematic: 0.3700654 dB (at most 1) at ss_hot_3v6, 3sigma of 100 samples; 2 values from 0.15796 to 0.37007
- law at ff_cold_3v0: gain_span_3sigma, met on the schematic: 19.3923 dB (at least 14) at ff_cold_3v0, 3sigma of 100 samples; 2 values from 19.392 to 23.102
- law at ff_cold_3v0: law_error_3sigma, met on the schematic: 0.7370528 dB (at most 1) at ff_cold_3v0, 3sigma of 100 samples; 2 values from 0.29351 to 0.73705
- law_low_power at ff_hot: gain_span_low_power_3sigma, met on the schematic: 14.55177 dB (at least 14) at ff_hot, 3sigma of 100 samples; 2 values from 14.552 to 16.469
- law_low_power at ff_hot: law_error_low_power_3sigma, met on the schematic: 0.3849022 dB (at most 1) at ff_hot, 3sigma of 100 samples; 2 values from 0.1682 to 0.3849
- law_low_power at ss_cold: gain_span_low_power_3sigma, met on the schematic: 19.56934 dB (at least 14) at ss_cold, 3sigma of 100 samples; 2 values from 19.569 to 23.293
- law_low_power at ss_cold: law_error_low_power_3sigma, met on the schematic: 0.7307414 dB (at most 1) at ss_cold, 3sigma of 100 samples; 2 values from 0.35786 to 0.73074

The trim rows are two-sided, and signoff's verdicts on the same draw stand for them, each row at its own corners. The sampled rows search at 27 C at the process and supply of ss_cold and ff_hot, as in CI, and the rows of every code run nominal at tt:

- trim: trim_residual_mismatch, met on the schematic: -0.117313 dB (at least -0.3, at most 0.3) at ss_cold temp=27 sample 70095; 200 values from -0.11731 to 0.11373
- trim: trim_step, met on the schematic: 0.089113 dB (at least 0) at tt
- trim: trim_step_size, met on the schematic: 0.246068 dB (at most 0.3) at tt
- trim: trim_carry_step, met on the schematic: 0.115815 dB (at least 0, at most 0.3) at ff_hot temp=27 sample 70004; 200 values from 0.11582 to 0.14535
- trim: trim_top_step, met on the schematic: 0.255771 dB (at least 0, at most 0.3) at ss_cold temp=27 sample 70018; 200 values from 0.23559 to 0.25577
- trim: trim_residual_3sigma, met on the schematic: -0.2044874 dB (at least -0.3, at most 0.3) at ss_cold temp=27, 3sigma of 100 samples; 4 values from -0.20449 to 0.20376
- trim: trim_carry_step_3sigma, met on the schematic: 0.1153512 dB (at least 0, at most 0.3) at ff_hot temp=27, 3sigma of 100 samples; 4 values from 0.11535 to 0.14519
- trim: trim_top_step_3sigma, met on the schematic: 0.2581821 dB (at least 0, at most 0.3) at ff_hot temp=27, 3sigma of 100 samples; 4 values from 0.23309 to 0.25818

The held-code gain is judged by the rows of signoff/extra/trim_held.toml on the same draw, at the corners where it is farthest from 8.0 dB below and above: each sample searches at 27 C and holds its code at the corner's temperature.

- trim_law at ff_cold: held_mismatch, met on the schematic: -1.17714 dB (at least -1.5, at most 1.5) at ff_cold sample 70053; 100 values from -1.1771 to -0.90543
- trim_law at ff_cold: held_3sigma, met on the schematic: -1.200866 dB (at least -1.5, at most 1.5) at ff_cold, 3sigma of 100 samples; 2 values from -1.2009 to -0.84629
- trim_law at ff_hot: held_mismatch, met on the schematic: 0.764092 dB (at least -1.5, at most 1.5) at ff_hot sample 70031; 100 values from 0.57294 to 0.76409
- trim_law at ff_hot: held_3sigma, met on the schematic: 0.779382 dB (at least -1.5, at most 1.5) at ff_hot, 3sigma of 100 samples; 2 values from 0.51788 to 0.77938
