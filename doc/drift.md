# Gain drift over temperature

This record is written by `make drift` (model/drift.py), which runs `signoff run signoff/extra/drift.toml --out build/signoff/lithe_gain_drift`. At each temperature the model testbench makes its block runs, builds the model and simulates the channel at five control points. The process is typical and the supply 3.3 V. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics, in the block runs and the channel alike.

## Gain from the model, dB

| VCTL - VMID (V) | -40 C | -15 C | 10 C | 27 C | 55 C | 85 C | change over the range | mean slope (dB/K) |
|---|---|---|---|---|---|---|---|---|
| -0.50 | -4.40 | -3.73 | -3.07 | -2.64 | -1.95 | -1.25 | 3.15 | +0.0252 |
| -0.25 | 0.69 | 1.26 | 1.82 | 2.18 | 2.75 | 3.33 | 2.64 | +0.0211 |
| +0.00 | 5.11 | 5.60 | 6.07 | 6.38 | 6.88 | 7.37 | 2.26 | +0.0181 |
| +0.25 | 9.50 | 9.90 | 10.29 | 10.55 | 10.96 | 11.37 | 1.86 | +0.0150 |
| +0.50 | 14.58 | 14.84 | 15.10 | 15.27 | 15.54 | 15.81 | 1.23 | +0.0098 |

## The model against the channel

| temperature (C) | model agreement (dB) | model span (dB) | model law error (dB) |
|---|---|---|---|
| -40 | 0.009 | 18.98 | 0.33 |
| -15 | 0.008 | 18.56 | 0.32 |
| 10 | 0.007 | 18.17 | 0.32 |
| 27 | 0.007 | 17.91 | 0.31 |
| 55 | 0.006 | 17.49 | 0.30 |
| 85 | 0.006 | 17.06 | 0.29 |

The agreement is the largest difference between the model and the channel's own gain at the five control points. The specification sets no limit on drift. The configuration holds the agreement to 0.4 dB and the model's law to the specification's span and error limits at each temperature, and signoff's verdict was PASS:

- model_agreement, pass: 0.0095 dB (at most 0.4) at tt temp=-40; 6 values from 0.0059 to 0.0095
- model_span_drift, pass: 17.0595 dB (at least 14) at tt temp=85; 6 values from 17.059 to 18.984
- model_error_drift, pass: 0.3303 dB (at most 1) at tt temp=-40; 6 values from 0.2905 to 0.3303

![gain drift](drift.png)
