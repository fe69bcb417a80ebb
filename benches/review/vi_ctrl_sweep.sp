vi_ctrl DC sweep of VCTL with pexp_core as its load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vsupply_ctrl vdd vdd_ctrl 0
Vsupply_core vdd vdd_core 0
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* CONTROL INPUTS
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 10k
Vctl ctl_source mid_source 0
Rctl ctl_source vctl 10k

* BLOCKS
Xctrl vdd_ctrl 0 ibias vmid vctl en ip_out ix_out nbias enp enn bp vi_ctrl
Ven en 0 {vdd}
Vip ip_out vexp 0
Vix ix_out ix 0
Xcore vdd_core 0 vexp ix enn bp pexp_core
* gate of the vi_tail input pair
Cload vexp 0 30f

.option reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
dc Vctl -0.6 0.6 0.01
let x = (i(Vip) - i(Vix)) / (i(Vip) + i(Vix))
let tail_low = v(xctrl.tail_ctl)
let tail_mid = v(xctrl.tail_mid)
let tail_min = tail_low
let k = 0
while k < length(tail_low)
  if tail_mid[k] < tail_low[k]
    let tail_min[k] = tail_mid[k]
  end
  let k = k + 1
end
let ictrl = i(Vsupply_ctrl)
let icore = i(Vsupply_core)

* defaults stand when a measure fails
let x_low = 1e6
let x_high = -1e6
let tail_at_low = 1e6
let vexp_low = 1e6
let vexp_mid = 1e6
let vexp_high = 1e6
let ictrl_high = 1e6
let icore_high = 1e6
meas dc x_low find x at=-0.5
meas dc x_high find x at=0.5
meas dc tail_at_low find tail_min at=-0.5
meas dc vexp_low find v(vexp) at=-0.5
meas dc vexp_mid find v(vexp) at=0
meas dc vexp_high find v(vexp) at=0.5
meas dc ictrl_high find ictrl at=0.5
meas dc icore_high find icore at=0.5
let vds_tail_min_mv = -1e6
if tail_at_low < 1e5
  let vds_tail_min_mv = 1000 * tail_at_low
end
let i_ctrl_ua = 1e6
if ictrl_high < 1e5
  let i_ctrl_ua = 1e6 * ictrl_high
end
let i_core_ua = 1e6
if icore_high < 1e5
  let i_core_ua = 1e6 * icore_high
end

echo "x_low = $&x_low"
echo "x_high = $&x_high"
echo "vds_tail_min_mv = $&vds_tail_min_mv"
echo "vexp_low = $&vexp_low"
echo "vexp_mid = $&vexp_mid"
echo "vexp_high = $&vexp_high"
echo "i_ctrl_ua = $&i_ctrl_ua"
echo "i_core_ua = $&i_core_ua"
.endc
.end
