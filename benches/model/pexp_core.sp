model block run: pexp_core, VEXP against x

* SUPPLY
Vdd vdd 0 {vdd}

* IP AND IX FROM ONE SWEPT x
* The sources stand for the long PMOS copies of vi_ctrl. Their sum is the one that
* vi_ctrl delivers at mid control, scaled by the second sweep.
Vx x_set 0 0
Vscale scale_set 0 1
Bip vdd vexp I = {core_sum}*v(scale_set)*(1 + v(x_set))/2
Bix vdd ix I = {core_sum}*v(scale_set)*(1 - v(x_set))/2

* BIAS-PRESENT LINE
* vi_ctrl's line: 1 uA into its PMOS diode, which holds the core's series PMOS on.
Ibp bp 0 1u
XMbpd bp bp vdd vdd sg13_hv_pmos w=1u l=4u
Xcore vdd 0 vexp ix 0 bp pexp_core
* gate of the vi_tail input pair
Cload vexp 0 30f

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
dc Vx -0.7 0.7 0.02 Vscale 0.9 1.1 0.1
let vexp_voltage = v(vexp)
let ix_voltage = v(ix)
wrdata pexp_core.txt vexp_voltage ix_voltage
.endc
.end
