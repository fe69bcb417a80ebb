vi_ctrl scale servo loop gain, at mid control

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Ren vdd en 1k

* VMID carries the test signal. The servo is a unity-feedback loop from VMID to RB's top, so
* T = H/(1 - H) with H = v(rbt)/v(vmid) is exact; VMID's other loads are gates outside the loop.
Vmid vmid 0 dc {vdd/2} ac 1
Rctl vmid vctl 10k

* The core's inputs stand as the diodes of its converter would, at their level in the channel.
Vip ip 0 1.0
Vix ix 0 1.0

Xctrl vdd 0 ibias vmid vctl en ip ix nbias enp enn bp vi_ctrl

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
op
let offset_mv = 1e3*(v(xctrl.rbt) - v(vmid))
let foot_mv = 1e3*v(xctrl.rbf)
set offset_text = "$&offset_mv"
set foot_text = "$&foot_mv"
ac dec 40 10 1g
let hloop = v(xctrl.rbt)/v(vmid)
let tloop = hloop/(1 - hloop)
let tdb = db(tloop)
let tphase = 180/pi*cph(tloop)
let crossover = -1
let phase = -1000
meas ac dc_gain_db find tdb at=10
meas ac crossover when tdb=0 fall=1
meas ac phase find tphase at=crossover
let scale_margin_deg = 180 + phase
if crossover < 0
  let scale_margin_deg = -1e6
end
if phase < -900
  let scale_margin_deg = -1e6
end
let crossover_khz = crossover/1e3
echo "offset_mv = $offset_text"
echo "foot_mv = $foot_text"
echo "scale_margin_deg = $&scale_margin_deg"
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
