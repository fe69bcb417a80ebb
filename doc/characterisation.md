# lithe-gain characterisation

Written by `make characterise`, which runs `signoff run signoff/extra/characterisation.toml` and copies the run's results table (spec/table.md). pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The run ended with:

    SIGNOFF PASS lithe_gain_characterisation: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

Rows with no limit are recorded, not judged. For them the column Worst holds the run's first value (tt, or its first sample), and Least and Greatest span every corner and sample.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power in wide mode at maximum gain, IBIAS included, from a transient | at most 170 | 92.444 | uW | tt | 92.444 | 92.444 | met on the schematic |
| input-referred offset at mid gain, wide mode, output offset over the gain, mean of the mismatch samples | no limit | 0.0234 | mV | tt, mean of 20 samples | -0.041997 | 0.059989 | measured on the schematic (stretch) |
| sigma of the input-referred offset at mid gain, wide mode, over the mismatch samples | no limit | 1.854 | mV | tt, sigma of 20 samples | 1.3735 | 2.7939 | measured on the schematic (stretch) |
| gain from VDD to the differential output at 10 kHz, maximum gain, wide mode, each mismatch sample; without mismatch the channel is symmetric and the figure is numerical noise | no limit | -51.033 | dB | tt sample 1 | -85.126 | -47.086 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID - 0.5 V to VMID + 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 13.937 | us | tt | 11.731 | 15.892 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID + 0.5 V to VMID - 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 27.095 | us | tt | 22.619 | 34.473 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, mid gain, wide mode | no limit | 148.12 | mVpp | tt | 49.796 | 211.36 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, maximum gain, wide mode | no limit | 135.03 | mVpp | tt | 113.28 | 165.4 | measured on the schematic (stretch) |
