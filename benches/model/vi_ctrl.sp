model block run: vi_ctrl, IP and IX against VCTL

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* CONTROL THROUGH 10K, AS IN THE CHANNEL
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 10k
Vctl ctl_source mid_source 0
Rctl ctl_source vctl 10k

* CORE INPUTS
* IP ends on 0.2 V, near VEXP at mid control, and IX on VDD/2, below the core's
* 1.7 to 2.1 V there. The long PMOS copies hold x to 1e-4 between the two
* (0.45 V and 1.95 V tried once by hand at tt), and the sources read the currents.
Vip ip 0 0.2
Vix ix 0 {vdd/2}

Xctrl vdd 0 ibias vmid vctl en ip ix nbias enp enn bp vi_ctrl
Ven en 0 {vdd}

.option reltol=1e-4 klu

.control
set num_threads=1
dc Vctl -0.6 0.6 0.01
let ip_current = i(Vip)
let ix_current = i(Vix)
let nbias_voltage = v(nbias)
wrdata vi_ctrl.txt ip_current ix_current nbias_voltage
.endc
.end
