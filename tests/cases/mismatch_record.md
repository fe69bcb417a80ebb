# Law figures on a wide mismatch draw

This record is written by `make spread` (model/spread.py), which runs `signoff sim signoff/lithe_gain.toml BENCH --corner CORNER --samples 100 --seed 7` for the law testbenches in both modes at the corner where each figure is worst. The seed differs from the fixed draw of CI. Netlist: pexp_core and vi_tail from their extracted layouts (capacitance only), the other blocks from their schematics; signoff labels such a mixed run schematic. Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.

| row | corner | limit | samples | mean | sigma | worst | misses | spread |
|---|---|---|---|---|---|---|---|---|
| gain_span | ss_hot | at least 14 | 100 | 15.544 | 0.240 | 15.016 | 0 | mean - 3 sigma = 14.825 |
| law_error | ss_hot | at most 1 | 100 | 0.213 | 0.016 | 0.254 | 0 | mean + 3 sigma = 0.260 |
| gain_span | ff_cold | at least 14 | 100 | 20.981 | 0.512 | 19.677 | 0 | mean - 3 sigma = 19.445 |
| law_error | ff_cold | at most 1 | 100 | 0.553 | 0.079 | 0.761 | 0 | mean + 3 sigma = 0.790 |
| gain_span_low_power | ss_hot | at least 14 | 100 | 15.627 | 0.283 | 14.902 | 0 | mean - 3 sigma = 14.778 |
