# Gain drift over temperature

This record is written by `make drift` (model/drift.py), which runs `signoff run signoff/extra/drift.toml --out build/signoff/lithe_gain_drift`. At each temperature the model testbench makes its block runs, builds the model and simulates the channel at five control points. The process is typical and the supply 3.3 V. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics, in the block runs and the channel alike.

## Gain from the model, dB

| VCTL - VMID (V) | -40 C | -15 C | 10 C | 27 C | 55 C | 85 C | change over the range | mean slope (dB/K) |
|---|---|---|---|---|---|---|---|---|
| -0.50 | -4.04 | -3.49 | -2.96 | -2.63 | -2.10 | -1.57 | 2.47 | +0.0198 |
| -0.25 | 1.05 | 1.50 | 1.92 | 2.19 | 2.61 | 3.02 | 1.96 | +0.0157 |
| +0.00 | 5.46 | 5.83 | 6.17 | 6.39 | 6.73 | 7.06 | 1.59 | +0.0127 |
| +0.25 | 9.85 | 10.13 | 10.39 | 10.56 | 10.81 | 11.05 | 1.20 | +0.0096 |
| +0.50 | 14.92 | 15.05 | 15.19 | 15.27 | 15.39 | 15.49 | 0.57 | +0.0046 |

## The model against the channel

| temperature (C) | model agreement (dB) | model span (dB) | model law error (dB) |
|---|---|---|---|
| -40 | 0.009 | 18.95 | 0.33 |
| -15 | 0.008 | 18.54 | 0.33 |
| 10 | 0.007 | 18.15 | 0.32 |
| 27 | 0.007 | 17.89 | 0.31 |
| 55 | 0.007 | 17.48 | 0.30 |
| 85 | 0.006 | 17.06 | 0.29 |

The agreement is the largest difference between the model and the channel's own gain at the five control points. The specification sets no limit on drift. The configuration holds the agreement to 0.4 dB and the model's law to the specification's span and error limits at each temperature, and signoff's verdict was PASS:

- model_agreement, pass: 0.0088 dB (at most 0.4) at tt temp=-40; 6 values from 0.0061 to 0.0088
- model_span_drift, pass: 17.0589 dB (at least 14) at tt temp=85; 6 values from 17.059 to 18.954
- model_error_drift, pass: 0.331 dB (at most 1) at tt temp=-40; 6 values from 0.2912 to 0.331

![gain drift](drift.png)
