# Untrimmed mismatch spread of the gain law, from the model

This record is written by `make model-spread` (model/modelspread.py). It runs `signoff run signoff/extra/model_spread.toml`,
which makes the model testbench's block runs at ss_hot and ff_cold, once without mismatch and on 40 mismatch samples of signoff's fixed draw. Each block run of a sample has its own seed, so the blocks of one sample are independent draws. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. Each sample's block runs are refitted on the nominal run's departures, and the spread of those parameters, with their covariance within each block, gives 10000 drawn channels (seed 2). Nothing is trimmed. The law of each channel is fitted by model/lawfit.py over 21 control points.

Beside it stand the channel's own figures from the mismatch record (`make spread`, the law testbench), in the rows labelled channel, pexp_core and vi_tail extracted.

signoff's verdict on the configuration's own rows: PASS.

| figure | corner | source | samples | mean | sigma | spread | worst | misses |
|---|---|---|---|---|---|---|---|---|
| gain span | ss_hot | model, drawn | 10000 | 15.542 | 0.226 | mean - 3 sigma = 14.862 | 14.633 | 0 |
| gain span | ss_hot | model, block samples | 40 | 15.494 | 0.244 | mean - 3 sigma = 14.763 | 14.976 | 0 |
| gain span | ss_hot | channel, pexp_core and vi_tail extracted | 100 | 15.527 | 0.246 | mean - 3 sigma = 14.789 | 14.843 | see the mismatch record |
| law error | ss_hot | model, drawn | 10000 | 0.214 | 0.022 | mean + 3 sigma = 0.281 | 0.339 | 0 |
| law error | ss_hot | model, block samples | 40 | 0.207 | 0.015 | mean + 3 sigma = 0.253 | 0.234 | 0 |
| law error | ss_hot | channel, pexp_core and vi_tail extracted | 100 | 0.209 | 0.020 | mean + 3 sigma = 0.269 | 0.278 | see the mismatch record |
| gain span | ff_cold | model, drawn | 10000 | 20.977 | 0.565 | mean - 3 sigma = 19.281 | 19.030 | 0 |
| gain span | ff_cold | model, block samples | 40 | 20.889 | 0.609 | mean - 3 sigma = 19.062 | 19.613 | 0 |
| gain span | ff_cold | channel, pexp_core and vi_tail extracted | 100 | 20.982 | 0.544 | mean - 3 sigma = 19.350 | 19.607 | see the mismatch record |
| law error | ff_cold | model, drawn | 10000 | 0.545 | 0.100 | mean + 3 sigma = 0.846 | 1.013 | 1 |
| law error | ff_cold | model, block samples | 40 | 0.527 | 0.100 | mean + 3 sigma = 0.828 | 0.812 | 0 |
| law error | ff_cold | channel, pexp_core and vi_tail extracted | 100 | 0.561 | 0.112 | mean + 3 sigma = 0.897 | 0.902 | see the mismatch record |

A miss is a draw or sample beyond the specification's limit (span at least 14 dB, law error at most 1.0 dB).

## Parameter spread

Sample mean and sigma of each block's refitted parameters.

| corner | block | parameter | mean | sigma |
|---|---|---|---|---|
| ss_hot | control | n_rd_ib | 1.0483 | 0.00994 |
| ss_hot | control | two_n_ut | 0.072381 | 0.00701 |
| ss_hot | control | offset | -0.0028811 | 0.00369 |
| ss_hot | core | vs | 0.16447 | 0.00483 |
| ss_hot | core | zero | 0.10587 | 0.00889 |
| ss_hot | core | offset | 0.0051862 | 0.000945 |
| ss_hot | tail | rt | 1.6711e+05 | 668 |
| ss_hot | tail | offset | -0.00015523 | 0.00128 |
| ss_hot | tail | rtrim | 1.6645e+05 | 148 |
| ss_hot | tail | copy_scale | 1.0021 | 0.00854 |
| ss_hot | cell | load_current | 1.0429e-07 | 7.06e-10 |
| ss_hot | cell | copy_slope | 98.884 | 1.95e+03 |
| ss_hot | buffer | scale | 1 | 5.69e-05 |
| ff_cold | control | n_rd_ib | 0.81124 | 0.00647 |
| ff_cold | control | two_n_ut | 0.051515 | 0.00214 |
| ff_cold | control | offset | -0.0021246 | 0.00357 |
| ff_cold | core | vs | 0.13163 | 0.00266 |
| ff_cold | core | zero | 0.023691 | 0.0148 |
| ff_cold | core | offset | 0.0042033 | 0.00233 |
| ff_cold | tail | rt | 1.3435e+05 | 612 |
| ff_cold | tail | offset | -0.00047229 | 0.00118 |
| ff_cold | tail | rtrim | 1.3349e+05 | 119 |
| ff_cold | tail | copy_scale | 1.0026 | 0.0103 |
| ff_cold | cell | load_current | 9.4919e-08 | 6.36e-10 |
| ff_cold | cell | copy_slope | -173.21 | 2.92e+03 |
| ff_cold | buffer | scale | 1 | 4.86e-05 |

![model spread](model_spread.png)
