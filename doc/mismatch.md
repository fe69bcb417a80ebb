# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.573 | 0.281 | 14.891 | 0 | mean - 3 sigma = 14.730 |
| law_error | ss_hot | at most 1 | 100 | 0.209 | 0.019 | 0.277 | 0 | mean + 3 sigma = 0.267 |
| gain_span | ff_cold | at least 14 | 100 | 21.032 | 0.581 | 19.673 | 0 | mean - 3 sigma = 19.289 |
| law_error | ff_cold | at most 1 | 100 | 0.561 | 0.105 | 0.849 | 0 | mean + 3 sigma = 0.877 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.673 | 0.292 | 15.160 | 0 | mean - 3 sigma = 14.797 |
| law_error_low_power | ss_hot | at most 1 | 100 | 0.216 | 0.021 | 0.275 | 0 | mean + 3 sigma = 0.280 |
| gain_span_low_power | ff_cold | at least 14 | 100 | 21.277 | 0.595 | 20.092 | 0 | mean - 3 sigma = 19.490 |
| law_error_low_power | ff_cold | at most 1 | 100 | 0.546 | 0.094 | 0.827 | 0 | mean + 3 sigma = 0.828 |

signoff's own verdicts on the 3-sigma rows over the same draw:

- law at ss_hot: gain_span_3sigma, met on the schematic: 14.73 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.73 to 16.416
- law at ss_hot: law_error_3sigma, met on the schematic: 0.2665799 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.15233 to 0.26658
- law at ff_cold: gain_span_3sigma, met on the schematic: 19.28896 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.289 to 22.775
- law at ff_cold: law_error_3sigma, met on the schematic: 0.8774511 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.24484 to 0.87745
- law_low_power at ss_hot: gain_span_low_power_3sigma, met on the schematic: 14.79749 dB (at least 14) at ss_hot, 3sigma of 100 samples; 2 values from 14.797 to 16.548
- law_low_power at ss_hot: law_error_low_power_3sigma, met on the schematic: 0.2800039 dB (at most 1) at ss_hot, 3sigma of 100 samples; 2 values from 0.15235 to 0.28
- law_low_power at ff_cold: gain_span_low_power_3sigma, met on the schematic: 19.49009 dB (at least 14) at ff_cold, 3sigma of 100 samples; 2 values from 19.49 to 23.063
- law_low_power at ff_cold: law_error_low_power_3sigma, met on the schematic: 0.8283968 dB (at most 1) at ff_cold, 3sigma of 100 samples; 2 values from 0.26409 to 0.8284
