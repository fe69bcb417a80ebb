# Gain drift over temperature

This record is written by `make drift` (model/drift.py), which runs `signoff sim signoff/lithe_gain.toml model --corner tt --at temp=-40,-15,10,27,55,85 --out build/drift -j 6`. At each temperature the model testbench makes its block runs, builds the model and simulates the channel at five control points. The process is typical and the supply 3.3 V. pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics.

## Gain from the model, dB

| VCTL - VMID (V) | -40 C | -15 C | 10 C | 27 C | 55 C | 85 C | change over the range | mean slope (dB/K) |
|---|---|---|---|---|---|---|---|---|
| -0.50 | -2.64 | -1.97 | -1.32 | -0.90 | -0.21 | 0.48 | 3.12 | +0.0249 |
| -0.25 | 2.45 | 3.01 | 3.55 | 3.91 | 4.47 | 5.05 | 2.60 | +0.0208 |
| +0.00 | 6.84 | 7.32 | 7.78 | 8.09 | 8.57 | 9.05 | 2.21 | +0.0177 |
| +0.25 | 11.23 | 11.61 | 11.98 | 12.23 | 12.62 | 13.01 | 1.79 | +0.0143 |
| +0.50 | 16.33 | 16.55 | 16.78 | 16.93 | 17.17 | 17.40 | 1.07 | +0.0086 |

## The model against the transistors

| temperature (C) | model agreement (dB) | model span (dB) | model law error (dB) | span miss | error miss |
|---|---|---|---|---|---|
| -40 | 0.007 | 18.97 | 0.34 | no | no |
| -15 | 0.007 | 18.52 | 0.32 | no | no |
| 10 | 0.010 | 18.10 | 0.32 | no | no |
| 27 | 0.012 | 17.83 | 0.32 | no | no |
| 55 | 0.009 | 17.38 | 0.31 | no | no |
| 85 | 0.010 | 16.92 | 0.30 | no | no |

The specification sets no limit on drift. A miss is a span below 14 dB or a law error above 1.0 dB at that temperature. The agreement is the largest difference between the model and the channel's own gain at the five control points.

![gain drift](drift.png)
