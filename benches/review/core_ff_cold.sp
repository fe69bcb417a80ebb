pexp_core and vi_ctrl swept past the top of the control range, with the law's scale 10 % low

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* CONTROL INPUTS
* The scale is VMID·RD/RB, so VMID at 0.9 of VDD/2 takes it 10 % low, as 0.9 uA of IBIAS did
* before the scale came from VMID.
Vmid mid_source 0 {0.9*vdd/2}
Rmid mid_source vmid 10k
Vctl ctl_source mid_source 0
Rctl ctl_source vctl 10k

* BLOCKS
Xctrl vdd 0 ibias vmid vctl en vexp ix nbias enp enn bp vi_ctrl
Ven en 0 {vdd}
Xcore vdd 0 vexp ix enn bp pexp_core
* gate of the vi_tail input pair
Cload vexp 0 30f

.option reltol=1e-4 klu

.control
set num_threads=1
save v(vexp) v(xcore.d1) @n.xcore.xm1b.nsg13_hv_nmos[vdss]
dc Vctl -0.5 0.6 0.005
let vexp = v(vexp)
let ratio = v(xcore.d1) / @n.xcore.xm1b.nsg13_hv_nmos[vdss]

* defaults stand when a measure fails
let vexp_top = 1e6
let ratio_top = 1e6
meas dc vexp_top find vexp at=0.5
meas dc ratio_top find ratio at=0.5

* monotonic over the whole sweep, 1e6 when the sweep is short
let vexp_monotonic = 1e6
let n = length(vexp)
if n = 221
  let vexp_monotonic = 1
  let k = 1
  while k < n
    if vexp[k] <= vexp[k - 1]
      let vexp_monotonic = 0
    end
    let k = k + 1
  end
end
let m1_vds_ratio = ratio_top
let vexp_end = vexp[n - 1]

echo "vexp_top = $&vexp_top"
echo "vexp_monotonic = $&vexp_monotonic"
echo "m1_vds_ratio = $&m1_vds_ratio"
echo "vexp_end = $&vexp_end"
.endc
.end
