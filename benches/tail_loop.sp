vi_tail loop gain at the lowest, middle and highest IE, block alone

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode stack of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

* VEXP DRIVE
* The core drives VEXP from 100 to 300 kOhm, so 200 kOhm stands for it. T is taken from the
* transfer between the VEXP pin and RT, so the source resistance does not enter it.
Vexp drive 0 dc 0.15 ac 1
XRsource drive vexp 0 rppd w=1u l=770u ; core output resistance

Xtail vdd 0 nbias vexp psrc ntail rtb vdd 0 vi_tail

* TRIM STRING AT t = 0
.include $ROOT/circuits/trim_dac.spice
Xtrim vdd 0 rtb 0 0 0 0 0 0 nbias trim_dac

* PSRC LOAD
* The eight PMOS sources of the gain cell in wide mode, drains held where GP and GN sit.
* Unit 0 reads the copied current, which is IE/2.
Vsource_drain source_drain 0 1.8
Vsense sense source_drain 0
XMsource0 sense psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource1 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource2 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource3 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource4 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource5 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource6 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u
XMsource7 source_drain psrc vdd vdd sg13_hv_pmos w=4u l=8u

* NTAIL LOAD
* The four tail legs of the gain cell in wide mode, drains held where the pair's tail sits.
Vtail_drain tail_drain 0 0.9
XMtail0 tail_drain ntail 0 0 sg13_hv_nmos w=4u l=8u
XMtail1 tail_drain ntail 0 0 sg13_hv_nmos w=4u l=8u
XMtail2 tail_drain ntail 0 0 sg13_hv_nmos w=4u l=8u
XMtail3 tail_drain ntail 0 0 sg13_hv_nmos w=4u l=8u

.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* T = H/(1 - H) with H = v(rt)/v(vexp), exact for this unity-feedback loop.
* VEXP of 0.04, 0.15 and 0.70 V gives the lowest, middle and highest IE.
* A crossover or phase that is not found leaves the preset value, which prints
* a margin of -1e6.
setplot new
set resultplot = $curplot
let level = vector(3)
let level[0] = 0.04
let level[1] = 0.15
let level[2] = 0.70
let ie_ua = vector(3)
let margin = vector(3)
let index = 0
while index < 3
  alter vexp dc = level[index]
  op
  let ie = 2e6*i(vsense)
  set ie_text = "$&ie"
  ac dec 40 10 1g
  let hloop = v(xtail.rt)/v(vexp)
  let tloop = hloop/(1 - hloop)
  let tdb = db(tloop)
  let tphase = 180/pi*cph(tloop)
  let crossover = -1
  let phase = -1000
  meas ac crossover when tdb=0 fall=1
  meas ac phase find tphase at=crossover
  let point = 180 + phase
  if crossover < 0
    let point = -1e6
  end
  if phase < -900
    let point = -1e6
  end
  set margin_text = "$&point"
  setplot $resultplot
  let ie_ua[index] = $ie_text
  let margin[index] = $margin_text
  let index = index + 1
end

setplot $resultplot
print level ie_ua margin
let ie_low_ua = ie_ua[0]
let ie_high_ua = ie_ua[2]
let phase_margin_deg = vecmin(margin)
echo "ie_low_ua = $&ie_low_ua"
echo "ie_high_ua = $&ie_high_ua"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
