# Gain drift over temperature

This record is written by `make drift` (model/drift.py), which runs `signoff run signoff/extra/drift.toml`. At each temperature the model testbench makes its block runs, builds the model and simulates the channel at five control points. The process is typical and the supply 3.3 V. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics.

## Gain from the model, dB

| VCTL - VMID (V) | -40 C | -15 C | 10 C | 27 C | 55 C | 85 C | change over the range | mean slope (dB/K) |
|---|---|---|---|---|---|---|---|---|
| -0.50 | -2.64 | -1.97 | -1.32 | -0.90 | -0.21 | 0.48 | 3.12 | +0.0249 |
| -0.25 | 2.45 | 3.01 | 3.55 | 3.91 | 4.47 | 5.05 | 2.60 | +0.0208 |
| +0.00 | 6.84 | 7.32 | 7.78 | 8.09 | 8.57 | 9.05 | 2.21 | +0.0177 |
| +0.25 | 11.23 | 11.61 | 11.98 | 12.23 | 12.62 | 13.01 | 1.79 | +0.0143 |
| +0.50 | 16.33 | 16.55 | 16.78 | 16.93 | 17.17 | 17.40 | 1.07 | +0.0086 |

## The model against the transistors

| temperature (C) | model agreement (dB) | model span (dB) | model law error (dB) |
|---|---|---|---|
| -40 | 0.007 | 18.97 | 0.34 |
| -15 | 0.007 | 18.52 | 0.32 |
| 10 | 0.010 | 18.10 | 0.32 |
| 27 | 0.012 | 17.83 | 0.32 |
| 55 | 0.009 | 17.38 | 0.31 |
| 85 | 0.010 | 16.92 | 0.30 |

The agreement is the largest difference between the model and the channel's own gain at the five control points. The specification sets no limit on drift. The configuration holds the agreement to 0.4 dB and the model's law to the specification's span and error limits at each temperature, and signoff's verdict was PASS:

- model_agreement, pass: 0.0124 dB (at most 0.4) at tt temp=27; 6 values from 0.0068 to 0.0124
- model_span_drift, pass: 16.9213 dB (at least 14) at tt temp=85; 6 values from 16.921 to 18.966
- model_error_drift, pass: 0.3426 dB (at most 1) at tt temp=-40; 6 values from 0.3027 to 0.3426

![gain drift](drift.png)
