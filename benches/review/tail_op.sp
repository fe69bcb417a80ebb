vi_tail operating point at the lowest VEXP

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddtail vddtail 0 {vdd}
Vmid mid 0 {vdd/2}
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

Vexp vexp 0 0.02
Xtail vddtail 0 nbias vexp psrc ntail rtb vddtail 0 vi_tail
Xtrim vddtail 0 rtb 0 0 0 0 0 0 nbias trim_dac ; t = 0

* IE AND COPY PROBES
* Each probe unit has its drain held at its reference's drain, so it carries exactly
* IE/2 (PSRC) or the NTAIL diode current.
Epsrc psrc_drive 0 psrc 0 1
Vpsrc psrc_probe psrc_drive 0
XMpsrc psrc_probe psrc vdd vdd sg13_hv_pmos w=4u l=8u
Entail ntail_drive 0 ntail 0 1
Vntail ntail_drive ntail_probe 0
XMntail ntail_probe ntail 0 0 sg13_hv_nmos w=4u l=8u

* TAIL LEG STAND-IN
* One NTAIL unit under a weak-inversion NMOS with its gate at VDD/2 and its body on VSS, at
* the density of a w=20u l=1u pair device carrying 2*IE. It stands in for a gain cell tail leg
* until the gain cell is connected.
Vleg vdd leg_top 0
XMpair leg_top mid leg 0 sg13_hv_nmos w=10u l=1u
XMleg leg ntail 0 0 sg13_hv_nmos w=4u l=8u

* INPUT PAIR REPLICAS
* A replica of each input device sees the same gate and source voltages, and its drain
* is swept. The saturation edge is where its current is 5 % below the operating value.
Egate1 gate1 0 vexp 0 1
Egate2 gate2 0 xtail.rt 0 1
Esource source_rep 0 xtail.tail 0 1
Vsd1 source_rep drain1 0
Vsd2 source_rep drain2 0
Vid1 drain1 sink1 0
Vid2 drain2 sink2 0
XMrep1 sink1 gate1 source_rep source_rep sg13_hv_pmos w=4u l=2u
XMrep2 sink2 gate2 source_rep source_rep sg13_hv_pmos w=4u l=2u

.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* OPERATING POINT
op
let ie = 2*i(vpsrc)
let ie_ua = 1e6*ie
let copy_error_pct = 100*(i(vntail)/ie - 1)
let ntail_ratio_pct = 100*(i(vleg)/ie - 1)
let supply_ua = -1e6*i(vddtail)
let vsd1 = v(xtail.tail) - v(xtail.fold_p)
let vsd2 = v(xtail.tail) - v(xtail.fold_n)
let ntail_v = v(ntail)
let leg_v = v(leg)
echo "ie_ua = $&ie_ua"
echo "copy_error_pct = $&copy_error_pct"
echo "ntail_ratio_pct = $&ntail_ratio_pct"
echo "supply_ua = $&supply_ua"
echo "ntail_v = $&ntail_v"
echo "leg_drain_v = $&leg_v"
set vsd1 = "$&vsd1"
set vsd2 = "$&vsd2"

* INPUT PAIR DRAIN-SOURCE MARGIN
dc vsd1 0 2.4 2m
let irep = -i(vid1)
let iop1 = -1
let knee1 = -1
meas dc iop1 find irep at=$vsd1
let target = 0.95*iop1
meas dc knee1 when irep=target rise=1
let margin1 = 1000*($vsd1 - knee1)
if iop1 <= 0
  let margin1 = -1e6
end
if knee1 <= 0
  let margin1 = -1e6
end
set margin1 = "$&margin1"

dc vsd2 0 2.4 2m
let irep = -i(vid2)
let iop2 = -1
let knee2 = -1
meas dc iop2 find irep at=$vsd2
let target = 0.95*iop2
meas dc knee2 when irep=target rise=1
let margin2 = 1000*($vsd2 - knee2)
if iop2 <= 0
  let margin2 = -1e6
end
if knee2 <= 0
  let margin2 = -1e6
end

let margin = $margin1
if margin2 < margin
  let margin = margin2
end
echo "input_margin_mv = $&margin"
.endc
.end
