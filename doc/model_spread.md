# Untrimmed mismatch spread of the gain law, from the model

This record is written by `make model-spread` (model/modelspread.py). It runs `signoff run signoff/extra/model_spread.toml`,
which makes the model testbench's block runs at ff_hot and ss_cold, once without mismatch and on 40 mismatch samples of signoff's fixed draw. Each block run of a sample has its own seed, so the blocks of one sample are independent draws. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. Each sample's block runs are refitted on the nominal run's departures, and the spread of those parameters, with their covariance within each block, gives 10000 drawn channels (seed 2). Nothing is trimmed. The law of each channel is fitted by model/lawfit.py over 21 control points.

Beside it stand the channel's own figures from the mismatch record (`make spread`, the law testbench), in the rows labelled channel, pexp_core and vi_tail extracted.

signoff's verdict on the configuration's own rows: PASS.

| figure | corner | source | samples | mean | sigma | spread | worst | misses |
|---|---|---|---|---|---|---|---|---|
| gain span | ff_hot | model, drawn | 10000 | 15.357 | 0.234 | mean - 3 sigma = 14.654 | 14.452 | 0 |
| gain span | ff_hot | model, block samples | 40 | 15.311 | 0.270 | mean - 3 sigma = 14.501 | 14.647 | 0 |
| gain span | ff_hot | channel, pexp_core and vi_tail extracted | 100 | 15.408 | 0.300 | mean - 3 sigma = 14.508 | 14.767 | see the mismatch record |
| law error | ff_hot | model, drawn | 10000 | 0.296 | 0.041 | mean + 3 sigma = 0.420 | 0.482 | 0 |
| law error | ff_hot | model, block samples | 40 | 0.279 | 0.030 | mean + 3 sigma = 0.370 | 0.361 | 0 |
| law error | ff_hot | channel, pexp_core and vi_tail extracted | 100 | 0.289 | 0.036 | mean + 3 sigma = 0.397 | 0.391 | see the mismatch record |
| gain span | ss_cold | model, drawn | 10000 | 21.211 | 0.531 | mean - 3 sigma = 19.619 | 19.304 | 0 |
| gain span | ss_cold | model, block samples | 40 | 21.080 | 0.570 | mean - 3 sigma = 19.370 | 19.875 | 0 |
| gain span | ss_cold | channel, pexp_core and vi_tail extracted | 100 | 21.322 | 0.612 | mean - 3 sigma = 19.486 | 19.929 | see the mismatch record |
| law error | ss_cold | model, drawn | 10000 | 0.511 | 0.049 | mean + 3 sigma = 0.658 | 0.990 | 0 |
| law error | ss_cold | model, block samples | 40 | 0.517 | 0.042 | mean + 3 sigma = 0.642 | 0.630 | 0 |
| law error | ss_cold | channel, pexp_core and vi_tail extracted | 100 | 0.525 | 0.062 | mean + 3 sigma = 0.711 | 0.728 | see the mismatch record |

A miss is a draw or sample beyond the specification's limit (span at least 14 dB, law error at most 1.0 dB).

## Parameter spread

Sample mean and sigma of each block's refitted parameters.

| corner | block | parameter | mean | sigma |
|---|---|---|---|---|
| ff_hot | control | n_rd_ib | 1.0063 | 0.00774 |
| ff_hot | control | two_n_ut | 0.085426 | 0.00315 |
| ff_hot | control | offset | -0.002069 | 0.00336 |
| ff_hot | core | vs | 0.23088 | 0.00892 |
| ff_hot | core | zero | 0.099398 | 0.0104 |
| ff_hot | core | offset | 0.01027 | 0.00186 |
| ff_hot | tail | rt | 97210 | 607 |
| ff_hot | tail | offset | -0.0015609 | 0.00129 |
| ff_hot | tail | rtrim | 1.8829e+05 | 164 |
| ff_hot | tail | copy_scale | 1.002 | 0.00841 |
| ff_hot | cell | load_current | 1.0589e-07 | 1.01e-09 |
| ff_hot | cell | copy_slope | 148.84 | 1.2e+03 |
| ff_hot | buffer | scale | 1 | 5.23e-05 |
| ss_cold | control | n_rd_ib | 0.85927 | 0.00975 |
| ss_cold | control | two_n_ut | 0.043321 | 0.00165 |
| ss_cold | control | offset | -0.0015725 | 0.00352 |
| ss_cold | core | vs | 0.086741 | 0.00234 |
| ss_cold | core | zero | -0.017211 | 0.00546 |
| ss_cold | core | offset | -0.00045832 | 0.00096 |
| ss_cold | tail | rt | 1.1573e+05 | 772 |
| ss_cold | tail | offset | -0.00065638 | 0.00119 |
| ss_cold | tail | rtrim | 2.0261e+05 | 152 |
| ss_cold | tail | copy_scale | 1.0026 | 0.0105 |
| ss_cold | cell | load_current | 9.3523e-08 | 5.79e-10 |
| ss_cold | cell | copy_slope | -153.74 | 3.02e+03 |
| ss_cold | buffer | scale | 1 | 5.28e-05 |

![model spread](model_spread.png)
