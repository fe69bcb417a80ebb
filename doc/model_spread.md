# Untrimmed mismatch spread of the gain law, from the model

This record is written by `make model-spread` (model/modelspread.py). It runs `signoff run signoff/extra/model_spread.toml`,
which makes the model testbench's block runs at ss_hot and ff_cold, once without mismatch and on 40 mismatch samples of signoff's fixed draw. Each block run of a sample has its own seed, so the blocks of one sample are independent draws. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. Each sample's block runs are refitted on the nominal run's departures, and the spread of those parameters, with their covariance within each block, gives 10000 drawn channels (seed 2). Nothing is trimmed. The law of each channel is fitted by model/lawfit.py over 21 control points.

Beside it stand the channel's own figures from the mismatch record (`make spread`, the law testbench), in the rows labelled channel, pexp_core and vi_tail extracted.

signoff's verdict on the configuration's own rows: PASS.

| figure | corner | source | samples | mean | sigma | spread | worst | misses |
|---|---|---|---|---|---|---|---|---|
| gain span | ss_hot | model, drawn | 10000 | 15.539 | 0.225 | mean - 3 sigma = 14.864 | 14.651 | 0 |
| gain span | ss_hot | model, block samples | 40 | 15.490 | 0.243 | mean - 3 sigma = 14.760 | 14.973 | 0 |
| gain span | ss_hot | channel, pexp_core and vi_tail extracted | 100 | 15.531 | 0.246 | mean - 3 sigma = 14.793 | 14.821 | see the mismatch record |
| law error | ss_hot | model, drawn | 10000 | 0.213 | 0.022 | mean + 3 sigma = 0.280 | 0.339 | 0 |
| law error | ss_hot | model, block samples | 40 | 0.207 | 0.015 | mean + 3 sigma = 0.252 | 0.234 | 0 |
| law error | ss_hot | channel, pexp_core and vi_tail extracted | 100 | 0.208 | 0.021 | mean + 3 sigma = 0.271 | 0.280 | see the mismatch record |
| gain span | ff_cold | model, drawn | 10000 | 20.932 | 0.563 | mean - 3 sigma = 19.241 | 18.998 | 0 |
| gain span | ff_cold | model, block samples | 40 | 20.844 | 0.608 | mean - 3 sigma = 19.019 | 19.568 | 0 |
| gain span | ff_cold | channel, pexp_core and vi_tail extracted | 100 | 20.953 | 0.542 | mean - 3 sigma = 19.327 | 19.588 | see the mismatch record |
| law error | ff_cold | model, drawn | 10000 | 0.549 | 0.101 | mean + 3 sigma = 0.852 | 1.021 | 2 |
| law error | ff_cold | model, block samples | 40 | 0.531 | 0.102 | mean + 3 sigma = 0.836 | 0.815 | 0 |
| law error | ff_cold | channel, pexp_core and vi_tail extracted | 100 | 0.565 | 0.113 | mean + 3 sigma = 0.904 | 0.900 | see the mismatch record |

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
| ss_hot | tail | rt | 1.1935e+05 | 812 |
| ss_hot | tail | offset | -0.0014958 | 0.0013 |
| ss_hot | tail | rtrim | 2.329e+05 | 268 |
| ss_hot | tail | copy_scale | 1.0021 | 0.00869 |
| ss_hot | cell | load_current | 1.0429e-07 | 7.06e-10 |
| ss_hot | cell | copy_slope | 98.884 | 1.95e+03 |
| ss_hot | buffer | scale | 1 | 5.69e-05 |
| ff_cold | control | n_rd_ib | 0.81124 | 0.00647 |
| ff_cold | control | two_n_ut | 0.051515 | 0.00214 |
| ff_cold | control | offset | -0.0021246 | 0.00357 |
| ff_cold | core | vs | 0.13163 | 0.00266 |
| ff_cold | core | zero | 0.023691 | 0.0148 |
| ff_cold | core | offset | 0.0042033 | 0.00233 |
| ff_cold | tail | rt | 94403 | 598 |
| ff_cold | tail | offset | -0.00070382 | 0.00118 |
| ff_cold | tail | rtrim | 1.6096e+05 | 154 |
| ff_cold | tail | copy_scale | 1.0025 | 0.0102 |
| ff_cold | cell | load_current | 9.4919e-08 | 6.36e-10 |
| ff_cold | cell | copy_slope | -173.21 | 2.92e+03 |
| ff_cold | buffer | scale | 1 | 4.86e-05 |

![model spread](model_spread.png)
