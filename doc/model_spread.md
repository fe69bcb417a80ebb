# Untrimmed mismatch spread of the gain law, from the model

This record is written by `make model-spread` (model/modelspread.py). It runs `signoff run signoff/extra/model_spread.toml`,
which makes the model testbench's block runs at ss_hot and ff_cold, once without mismatch and on 40 mismatch samples of signoff's fixed draw. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. Each sample's block runs are refitted on the nominal run's departures, and the spread of those parameters, with their covariance within each block, gives 10000 drawn channels (seed 2). Nothing is trimmed. The law of each channel is fitted by model/lawfit.py over 21 control points.

Beside it stand the transistors' own figures from the mismatch record (`make spread`, the law testbench on 100 samples of seed 7, the whole channel with the same extracted blocks).

signoff's verdict on the configuration's own rows: PASS.

| figure | corner | source | samples | mean | sigma | spread | worst | misses |
|---|---|---|---|---|---|---|---|---|
| gain span | ss_hot | model, drawn | 10000 | 15.547 | 0.207 | mean - 3 sigma = 14.926 | 14.803 | 0 |
| gain span | ss_hot | model, block samples | 40 | 15.560 | 0.215 | mean - 3 sigma = 14.914 | 15.102 | 0 |
| gain span | ss_hot | transistors | 100 | 15.544 | 0.240 | mean - 3 sigma = 14.824 | 15.016 | see the mismatch record |
| law error | ss_hot | model, drawn | 10000 | 0.222 | 0.026 | mean + 3 sigma = 0.299 | 0.366 | 0 |
| law error | ss_hot | model, block samples | 40 | 0.210 | 0.016 | mean + 3 sigma = 0.258 | 0.245 | 0 |
| law error | ss_hot | transistors | 100 | 0.213 | 0.016 | mean + 3 sigma = 0.261 | 0.254 | see the mismatch record |
| gain span | ff_cold | model, drawn | 10000 | 21.054 | 0.482 | mean - 3 sigma = 19.609 | 19.437 | 0 |
| gain span | ff_cold | model, block samples | 40 | 21.052 | 0.439 | mean - 3 sigma = 19.735 | 20.128 | 0 |
| gain span | ff_cold | transistors | 100 | 20.981 | 0.512 | mean - 3 sigma = 19.445 | 19.677 | see the mismatch record |
| law error | ff_cold | model, drawn | 10000 | 0.593 | 0.087 | mean + 3 sigma = 0.854 | 1.009 | 1 |
| law error | ff_cold | model, block samples | 40 | 0.577 | 0.084 | mean + 3 sigma = 0.828 | 0.743 | 0 |
| law error | ff_cold | transistors | 100 | 0.553 | 0.079 | mean + 3 sigma = 0.790 | 0.761 | see the mismatch record |

A miss is a draw or sample beyond the specification's limit (span at least 14 dB, law error at most 1.0 dB).

## Parameter spread

Sample mean and sigma of each block's refitted parameters.

| corner | block | parameter | mean | sigma |
|---|---|---|---|---|
| ss_hot | control | n_rd_ib | 1.047 | 0.0115 |
| ss_hot | control | two_n_ut | 0.074237 | 0.00814 |
| ss_hot | control | offset | -0.001724 | 0.00422 |
| ss_hot | core | vs | 0.23852 | 0.00913 |
| ss_hot | core | zero | 0.19508 | 0.0144 |
| ss_hot | core | offset | 0.010914 | 0.00119 |
| ss_hot | tail | rt | 3.3304e+05 | 651 |
| ss_hot | tail | offset | 3.0634e-05 | 0.00136 |
| ss_hot | tail | copy_scale | 0.99821 | 0.0105 |
| ss_hot | cell | load_current | 1.0099e-07 | 4.23e-10 |
| ss_hot | cell | copy_slope | -542.65 | 3.01e+03 |
| ss_hot | buffer | scale | 0.99999 | 9e-05 |
| ff_cold | control | n_rd_ib | 0.81174 | 0.00757 |
| ff_cold | control | two_n_ut | 0.051673 | 0.0023 |
| ff_cold | control | offset | -0.00091631 | 0.00412 |
| ff_cold | core | vs | 0.16 | 0.00404 |
| ff_cold | core | zero | 0.015649 | 0.011 |
| ff_cold | core | offset | 0.0038156 | 0.00225 |
| ff_cold | tail | rt | 2.6727e+05 | 595 |
| ff_cold | tail | offset | -0.00035991 | 0.00124 |
| ff_cold | tail | copy_scale | 0.99785 | 0.0127 |
| ff_cold | cell | load_current | 9.1244e-08 | 4.69e-10 |
| ff_cold | cell | copy_slope | -1273.5 | 3.86e+03 |
| ff_cold | buffer | scale | 0.99999 | 7.88e-05 |

![model spread](model_spread.png)
