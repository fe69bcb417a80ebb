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
* IP and IX end on sources at the core's node voltages near mid control, and the
* sources read the currents.
Vip ip 0 0.2
Vix ix 0 {vdd/2}

Xctrl vdd 0 ibias vmid vctl ip ix nbias vi_ctrl

.option reltol=1e-4

.control
set num_threads=1
dc Vctl -0.6 0.6 0.01
let ip_current = i(Vip)
let ix_current = i(Vix)
let nbias_voltage = v(nbias)
wrdata vi_ctrl.txt ip_current ix_current nbias_voltage
.endc
.end
