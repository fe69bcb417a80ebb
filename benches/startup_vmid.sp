lithe_gain startup with VMID arriving 50 us after VDD, IBIAS present from the end of the ramp
.include $ROOT/benches/channel.inc
* The tolerances of the startup testbench, whose ramps end with a timestep too small at ff_cold
* without them.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 klu
.param settled=0 ramp=10u
.param release={10u + ramp + 50u}

* RAMPED SOURCES
* settled=1 gives the same sources at their final values, for the DC reference.
* IBIAS is there once VDD is, so the scale servo and the core wait on VMID alone.
Vdd vdd 0 pwl(0 {settled*vdd} 10u {settled*vdd} {10u + ramp} {vdd})
Ibias vdd ibias pwl(0 {settled*1u} {10u + ramp} {settled*1u} {10u + ramp + 1u} 1u)
Rbias vdd ibias 500meg
Vmid mid_source 0 pwl(0 {settled*vdd/2} {release} {settled*vdd/2} {release + 1u} {vdd/2})
Rmid mid_source vmid 10k
Ren vdd en 1k

* VCTL at VMID, as with an open pin
Rctl mid_source vctl 10k

Espeed speed_source 0 vdd 0 1
Rspeed speed_source speed 1k
Rinp mid_source inp 1k
Rinn mid_source inn 1k

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* DC REFERENCE
alterparam settled=1
reset
op
let ie_dc = v(xdut.xtail.rt)
let ntail_dc = v(xdut.ntail)
let common_dc = (v(outp) + v(outn))/2
set ie_dc_text = "$&ie_dc"
set ntail_dc_text = "$&ntail_dc"
set common_dc_text = "$&common_dc"

* START
* Judged as in the startup testbench: IE and the output common mode settle within 1 % after
* VMID arrives, and the final IE, NTAIL and output common mode lie within 5 % of the DC
* reference, or the start reads 1e6.
alterparam settled=0
reset
tran 20n 250u 0 200n
* VMID's release, 10 us + ramp + 50 us with ramp = 10u, as the .param above; the control
* section cannot read a .param, so a change of ramp must change both.
let release = 70u
let ie = v(xdut.xtail.rt)
let common = (v(outp) + v(outn))/2
let ntail = v(xdut.ntail)
let last = length(ie) - 1
let ie_error = abs(ie/ie[last] - 1)
let common_error = abs(common/common[last] - 1)
let ie_last = vecmax(time*(ie_error gt 0.01))
let common_last = vecmax(time*(common_error gt 0.01))
let settle = ie_last - release
if common_last > ie_last
  let settle = common_last - release
end
if settle < 0
  let settle = 0
end
let vmid_late_us = settle*1e6
let ie_off = abs(ie[last]/$ie_dc_text - 1)
let ntail_off = abs(ntail[last]/$ntail_dc_text - 1)
let common_off = abs(common[last]/$common_dc_text - 1)
if ie_off > 0.05
  let vmid_late_us = 1e6
end
if ntail_off > 0.05
  let vmid_late_us = 1e6
end
if common_off > 0.05
  let vmid_late_us = 1e6
end
echo "ie_off = $&ie_off"
echo "ntail_off = $&ntail_off"
echo "common_off = $&common_off"
echo "vmid_late_us = $&vmid_late_us"
.endc
.end
