vi_tail loop gain at the lowest, middle and highest IE

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddtail vddtail 0 {vdd}
Ibias vdd nbias 1u
XMbias nbias nbias 0 0 sg13_hv_nmos w=2u l=4u ; master diode of vi_ctrl

* VEXP DRIVE
* The core drives VEXP from 100 to 300 kOhm, so 200 kOhm stands for it. T is taken from the
* transfer between the VEXP pin and RT, so the source resistance does not enter it.
Vexp drive 0 dc 0.15 ac 1
XRsource drive vexp 0 rppd w=1u l=770u ; core output resistance

Xtail vddtail 0 nbias vexp psrc ntail vi_tail

* NEXT STAGE
* The gain cell in wide mode loads PSRC and NTAIL, with its buffer and 1 pF loads.
* One more PSRC unit has its drain held at PSRC, so it carries exactly IE/2.
Eprobe probe_drive 0 psrc 0 1
Vprobe probe probe_drive 0
XMprobe probe psrc vdd vdd sg13_hv_pmos w=2u l=4u
Vmid mid 0 {vdd/2}
Rinp mid inp 1k
Rinn mid inn 1k
Rspeed vdd speed 1k
Xcell vdd 0 inp inn gp gn ntail psrc nbias speed gain_cell
Xbuf vdd 0 gp gn outp outn nbias speed out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1

* T = H/(1 - H) with H = v(rt)/v(vexp), exact for this unity-feedback loop
* low: VEXP = 0.04 V
alter vexp dc = 0.04
op
let ie_low = 2e6*i(vprobe)
echo "ie_low_ua = $&ie_low"
ac dec 40 10 1g
let hloop = v(xtail.rt)/v(vexp)
let tloop = hloop/(1 - hloop)
let tdb = db(tloop)
let tphase = 180/pi*cph(tloop)
let fc_low_hz = -1
let phase_low_deg = -1000
meas ac fc_low_hz when tdb=0 fall=1
meas ac phase_low_deg find tphase at=fc_low_hz
let pm_low = 180 + phase_low_deg
if fc_low_hz < 0
  let pm_low = -1e6
end
if phase_low_deg < -900
  let pm_low = -1e6
end
echo "pm_low = $&pm_low"
set pm_low = "$&pm_low"

* mid: VEXP = 0.15 V
alter vexp dc = 0.15
op
let ie_mid = 2e6*i(vprobe)
echo "ie_mid_ua = $&ie_mid"
ac dec 40 10 1g
let hloop = v(xtail.rt)/v(vexp)
let tloop = hloop/(1 - hloop)
let tdb = db(tloop)
let tphase = 180/pi*cph(tloop)
let fc_mid_hz = -1
let phase_mid_deg = -1000
meas ac fc_mid_hz when tdb=0 fall=1
meas ac phase_mid_deg find tphase at=fc_mid_hz
let pm_mid = 180 + phase_mid_deg
if fc_mid_hz < 0
  let pm_mid = -1e6
end
if phase_mid_deg < -900
  let pm_mid = -1e6
end
echo "pm_mid = $&pm_mid"
set pm_mid = "$&pm_mid"

* high: VEXP = 0.70 V
alter vexp dc = 0.70
op
let ie_high = 2e6*i(vprobe)
echo "ie_high_ua = $&ie_high"
ac dec 40 10 1g
let hloop = v(xtail.rt)/v(vexp)
let tloop = hloop/(1 - hloop)
let tdb = db(tloop)
let tphase = 180/pi*cph(tloop)
let fc_high_hz = -1
let phase_high_deg = -1000
meas ac fc_high_hz when tdb=0 fall=1
meas ac phase_high_deg find tphase at=fc_high_hz
let pm_high = 180 + phase_high_deg
if fc_high_hz < 0
  let pm_high = -1e6
end
if phase_high_deg < -900
  let pm_high = -1e6
end
echo "pm_high = $&pm_high"
set pm_high = "$&pm_high"

* WORST OF THE THREE
let worst = $pm_low
if $pm_mid < worst
  let worst = $pm_mid
end
if $pm_high < worst
  let worst = $pm_high
end
echo "phase_margin_deg = $&worst"
.endc
.end
