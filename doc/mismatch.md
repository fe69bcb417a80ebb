# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.516 | 0.251 | 14.901 | 0 | mean - 3 sigma = 14.762 |
| law_error | ss_hot | at most 1 | 100 | 0.208 | 0.020 | 0.279 | 0 | mean + 3 sigma = 0.269 |
| gain_span | ff_cold | at least 14 | 100 | 20.958 | 0.563 | 19.475 | 0 | mean - 3 sigma = 19.269 |
| law_error | ff_cold | at most 1 | 100 | 0.562 | 0.112 | 0.890 | 0 | mean + 3 sigma = 0.898 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.590 | 0.301 | 14.950 | 0 | mean - 3 sigma = 14.687 |
| law_error_low_power | ss_hot | at most 1 | 100 | 0.214 | 0.021 | 0.276 | 0 | mean + 3 sigma = 0.278 |
| gain_span_low_power | ff_cold | at least 14 | 100 | 21.155 | 0.646 | 19.569 | 0 | mean - 3 sigma = 19.218 |
| law_error_low_power | ff_cold | at most 1 | 100 | 0.545 | 0.101 | 0.862 | 0 | mean + 3 sigma = 0.848 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ss_hot: gain_span_3sigma, met on the schematic: 14.76224 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.762 to 16.269
- law at ss_hot: law_error_3sigma, met on the schematic: 0.2686302 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.14755 to 0.26863
- law at ff_cold: gain_span_3sigma, met on the schematic: 19.26883 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.269 to 22.646
- law at ff_cold: law_error_3sigma, met on the schematic: 0.8981799 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.22488 to 0.89818
- law_low_power at ss_hot: gain_span_low_power_3sigma, met on the schematic: 14.68697 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.687 to 16.494
- law_low_power at ss_hot: law_error_low_power_3sigma, met on the schematic: 0.2777825 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.15084 to 0.27778
- law_low_power at ff_cold: gain_span_low_power_3sigma, met on the schematic: 19.21794 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.218 to 23.091
- law_low_power at ff_cold: law_error_low_power_3sigma, met on the schematic: 0.8480473 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.24251 to 0.84805
