pexp_core operating point, drain voltages of M1 and M2 and converter swing

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* CONTROL INPUTS
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 10k
Vctl ctl_source mid_source 0
Rctl ctl_source vctl 10k

* BLOCKS
Xctrl vdd 0 ibias vmid vctl en vexp ix nbias enp enn bp vi_ctrl
Ven en 0 {vdd}
Xcore vdd 0 vexp ix enn bp pexp_core
* gate of the vi_tail input pair
Cload vexp 0 30f

* PMOS THRESHOLD PROBE
* W/L = 0.1 at |VDS| = 50 mV, threshold by extrapolation at the peak of gm
Xprobe probe_drain probe_gate 0 0 sg13_hv_pmos w=1u l=10u
Vprobe_drain probe_drain 0 -0.05
Vprobe_gate probe_gate 0 0

.option reltol=1e-4 klu

.control
set num_threads=1
dc Vctl -0.5 0.5 0.5
let d1 = v(xcore.d1)
let d2 = v(vexp)
let conv = v(ix) - v(xcore.g1)
let vds1_mv = 1e6
let vds2_mv = 1e6
let vds_diff_mv = 1e6
let vds_diff_low_mv = 1e6
let vds_diff_high_mv = 1e6
let v_low = -1e6
let v_high = -1e6
if length(d1) = 3
  let vds1_mv = 1000 * d1[1]
  let vds2_mv = 1000 * d2[1]
  let vds_diff_mv = 1000 * (d1[1] - d2[1])
  let vds_diff_low_mv = 1000 * (d1[0] - d2[0])
  let vds_diff_high_mv = 1000 * (d1[2] - d2[2])
  let v_low = conv[0]
  let v_high = conv[2]
end
let supply = v(vdd)[0]
set vds1_text = "$&vds1_mv"
set vds2_text = "$&vds2_mv"
set diff_text = "$&vds_diff_mv"
set diff_low_text = "$&vds_diff_low_mv"
set diff_high_text = "$&vds_diff_high_mv"
set v_low_text = "$&v_low"
set v_high_text = "$&v_high"
set supply_text = "$&supply"

dc Vprobe_gate 0 -2 -0.005
let id = abs(i(Vprobe_drain))
let gm = abs(deriv(id))
let gm_peak = vecmax(gm)
let best = -1
let k = 0
while k < length(gm)
  if gm[k] >= gm_peak
    let best = k
  end
  let k = k + 1
end
let v_limit = 1e6
if best > 0
  let vtp = -v(probe_gate)[best] - id[best] / gm[best] - 0.025
  let v_limit = 0.7 * ($supply_text / 2 - vtp)
end

* SWING MARGIN
* A failed sweep or threshold probe leaves the margin at -1e6.
let v_margin = -1e6
if v_limit < 1e5
  if $v_low_text > -1e5
    let v_margin = v_limit - $v_low_text
  end
end

echo "vds1_mv = $vds1_text"
echo "vds2_mv = $vds2_text"
echo "vds_diff_mv = $diff_text"
echo "vds_diff_low_mv = $diff_low_text"
echo "vds_diff_high_mv = $diff_high_text"
echo "v_low = $v_low_text"
echo "v_high = $v_high_text"
echo "v_limit = $&v_limit"
echo "v_margin = $&v_margin"
.endc
.end
