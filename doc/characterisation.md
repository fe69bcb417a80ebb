# lithe-gain characterisation

Written by `make characterise`, which runs `signoff run signoff/extra/characterisation.toml` and copies the run's results table (spec/table.md). pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The run ended with:

    SIGNOFF PASS lithe_gain_characterisation: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

Rows with no limit are recorded, not judged. For them the column Worst holds the run's first value (tt, or its first sample), and Least and Greatest span every corner and sample.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power in wide mode at maximum gain, IBIAS included, from a transient | at most 170 | 99.607 | uW | tt | 99.607 | 99.607 | met on the schematic |
| input-referred offset at mid gain, wide mode, output offset over the gain, mean of the mismatch samples | no limit | 0.24962 | mV | tt, mean of 20 samples | 0.18434 | 0.36724 | measured on the schematic (stretch) |
| sigma of the input-referred offset at mid gain, wide mode, over the mismatch samples | no limit | 1.6187 | mV | tt, sigma of 20 samples | 1.2159 | 2.4126 | measured on the schematic (stretch) |
| gain from VDD to the differential output at 10 kHz, maximum gain, wide mode, each mismatch sample; without mismatch the channel is symmetric and the figure is numerical noise | no limit | -53.822 | dB | tt sample 1 | -98.169 | -46.688 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID - 0.5 V to VMID + 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 13.774 | us | tt | 12.895 | 14.395 | measured on the schematic (stretch) |
| time from the start of a 100 ns VCTL edge from VMID + 0.5 V to VMID - 0.5 V, through 10 kOhm, until the gain stays within 0.1 dB of its DC value, wide mode | no limit | 26.694 | us | tt | 23.412 | 32.456 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, mid gain, wide mode | no limit | 144.64 | mVpp | tt | 51.48 | 220.56 | measured on the schematic (stretch) |
| differential output at 1 % THD, 100 kHz, maximum gain, wide mode | no limit | 135.71 | mVpp | tt | 117 | 158.01 | measured on the schematic (stretch) |
