# lithe-gain characterisation

Written by `make characterise`, which runs `signoff run signoff/extra/characterisation.toml` and copies the run's results table (spec/table.md). pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The run ended with:

    SIGNOFF PASS lithe_gain_characterisation: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

Rows with no limit are recorded, not judged. For them the column Worst holds the run's first value (tt, or its first sample), and Least and Greatest span every corner and sample.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power in wide mode at maximum gain, IBIAS included, from a transient | at most 170 | 89.258 | uW | tt | 89.258 | 89.258 | met on the schematic |
| input-referred offset at mid gain, wide mode, output offset over the gain, mean of the mismatch samples | no limit | 0.043211 | mV | tt, mean of 20 samples | 0.034095 | 0.052264 | measured on the schematic (stretch) |
| sigma of the input-referred offset at mid gain, wide mode, over the mismatch samples | no limit | 1.3544 | mV | tt, sigma of 20 samples | 0.97102 | 2.0993 | measured on the schematic (stretch) |
| gain from VDD to the differential output at 10 kHz, maximum gain, wide mode, each mismatch sample; without mismatch the channel is symmetric and the figure is numerical noise | no limit | -53.89 | dB | tt sample 1 | -80.613 | -52.648 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID - 0.5 V to VMID + 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 13.937 | us | tt | 11.731 | 15.892 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID + 0.5 V to VMID - 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 27.096 | us | tt | 22.619 | 34.473 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, mid gain, wide mode | no limit | 148.12 | mVpp | tt | 49.796 | 211.37 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, maximum gain, wide mode | no limit | 135.03 | mVpp | tt | 113.28 | 165.4 | measured on the schematic (stretch) |
