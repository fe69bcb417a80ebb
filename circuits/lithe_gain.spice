* lithe-gain channel, blocks connected

.subckt lithe_gain VDD VSS IBIAS VMID VCTL SPEED EN INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
Xctrl VDD VSS IBIAS VMID VCTL EN vexp ix nbias enp enn bp vi_ctrl
Xcore VDD VSS vexp ix enn bp pexp_core
Xtail VDD VSS nbias vexp psrc ntail rtb enp enn vi_tail
Xtrim VDD VSS rtb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 nbias trim_dac
Xcell VDD VSS INP INN gp gn ntail psrc nbias SPEED gain_cell
Xbuf VDD VSS gp gn OUTP OUTN nbias SPEED out_buf
.ends lithe_gain
