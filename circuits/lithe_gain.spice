* lithe-gain channel, blocks connected

.subckt lithe_gain VDD VSS IBIAS VMID VCTL SPEED INP INN OUTP OUTN
Xctrl VDD VSS IBIAS VMID VCTL vexp ix nbias vi_ctrl
Xcore VDD VSS vexp ix pexp_core
Xtail VDD VSS nbias vexp psrc ntail vi_tail
Xcell VDD VSS INP INN gp gn ntail psrc nbias SPEED gain_cell
Xbuf VDD VSS gp gn OUTP OUTN nbias SPEED out_buf
.ends lithe_gain
