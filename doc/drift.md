# Gain drift over temperature

This record is written by `make drift` (model/drift.py), which runs `signoff run signoff/extra/drift.toml --out build/signoff/lithe_gain_drift -j 2`. At each temperature the model testbench makes its block runs, builds the model and simulates the channel at five control points. The process is typical and the supply 3.3 V. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics, in the block runs and the channel alike.

## Gain from the model, dB

| VCTL - VMID (V) | -40 C | -15 C | 10 C | 27 C | 55 C | 85 C | change over the range | mean slope (dB/K) |
|---|---|---|---|---|---|---|---|---|
| -0.50 | -3.90 | -3.40 | -2.92 | -2.61 | -2.14 | -1.67 | 2.23 | +0.0179 |
| -0.25 | 1.07 | 1.50 | 1.90 | 2.16 | 2.55 | 2.93 | 1.86 | +0.0149 |
| +0.00 | 5.39 | 5.75 | 6.10 | 6.32 | 6.65 | 6.97 | 1.58 | +0.0126 |
| +0.25 | 9.68 | 9.97 | 10.25 | 10.43 | 10.70 | 10.96 | 1.28 | +0.0102 |
| +0.50 | 14.59 | 14.77 | 14.94 | 15.05 | 15.22 | 15.38 | 0.79 | +0.0063 |

## The model against the channel

| temperature (C) | model agreement (dB) | model span (dB) | model law error (dB) |
|---|---|---|---|
| -40 | 0.008 | 18.49 | 0.33 |
| -15 | 0.007 | 18.16 | 0.33 |
| 10 | 0.007 | 17.86 | 0.32 |
| 27 | 0.006 | 17.66 | 0.32 |
| 55 | 0.006 | 17.36 | 0.31 |
| 85 | 0.006 | 17.05 | 0.31 |

The agreement is the largest difference between the model and the channel's own gain at the five control points. The specification sets no limit on drift. The configuration holds the agreement to 0.4 dB and the model's law to the specification's span and error limits at each temperature, and signoff's verdict was PASS:

- model_agreement, pass: 0.0081 dB (at most 0.4) at tt temp=-40; 6 values from 0.0058 to 0.0081
- model_span_drift, pass: 17.0478 dB (at least 14) at tt temp=85; 6 values from 17.048 to 18.495
- model_error_drift, pass: 0.3259 dB (at most 1) at tt temp=-40; 6 values from 0.3062 to 0.3259

![gain drift](drift.png)
