vi_tail loop gain at the lowest, middle and highest IE, at t = 0 and at both ends of the trim code

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddtail vddtail 0 {vdd}
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

* VEXP DRIVE
* The core drives VEXP from 100 to 300 kOhm, so 200 kOhm stands for it. T is taken from the
* transfer between the VEXP pin and RT, so the source resistance does not enter it.
Vexp drive 0 dc 0.15 ac 1
XRsource drive vexp 0 rppd w=1u l=770u ; core output resistance

Xtail vddtail 0 nbias vexp psrc ntail rtb vddtail 0 vi_tail

* TRIM STRING
* pins through 1k, set from the two's complement of the code on trim_code
Xtrim vddtail 0 rtb trim0 trim1 trim2 trim3 trim4 trim5 nbias trim_dac
Vtrim_code trim_code 0 0
.func codebit(code, bit) = floor((code + 64*(code < 0))/2^bit) - 2*floor((code + 64*(code < 0))/2^(bit + 1))
Btrim0 trim0_source 0 v = {vdd}*codebit(v(trim_code), 0)
Btrim1 trim1_source 0 v = {vdd}*codebit(v(trim_code), 1)
Btrim2 trim2_source 0 v = {vdd}*codebit(v(trim_code), 2)
Btrim3 trim3_source 0 v = {vdd}*codebit(v(trim_code), 3)
Btrim4 trim4_source 0 v = {vdd}*codebit(v(trim_code), 4)
Btrim5 trim5_source 0 v = {vdd}*codebit(v(trim_code), 5)
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k

* NEXT STAGE
* The gain cell in wide mode loads PSRC and NTAIL, with its buffer and 1 pF loads.
* One more PSRC unit has its drain held at PSRC, so it carries exactly IE/2.
Eprobe probe_drive 0 psrc 0 1
Vprobe probe probe_drive 0
XMprobe probe psrc vdd vdd sg13_hv_pmos w=4u l=8u
Vmid mid 0 {vdd/2}
Rinp mid inp 1k
Rinn mid inn 1k
Rspeed vdd speed 1k
Xcell vdd 0 inp inn gp gn ntail psrc nbias speed gain_cell
Xbuf vdd 0 gp gn outp outn nbias speed out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* T = H/(1 - H) with H = v(rt)/v(vexp), exact for this unity-feedback loop.
* At t = 0, VEXP of 0.025, 0.15 and 0.70 V gives the lowest, middle and highest IE; 25.6 mV is
* the lowest VEXP at ss_cold with the scale from VMID.
* t = -32 at the lowest VEXP and t = +31 at the highest give the lowest and highest
* IE of any code, so they bound the IE of every code that a trim search can find.
* A crossover or phase that is not found leaves the preset value, which prints
* a margin of -1e6.
setplot new
set resultplot = $curplot
let level = vector(5)
let code = 0*vector(5)
let level[0] = 0.025
let level[1] = 0.15
let level[2] = 0.70
let level[3] = 0.025
let level[4] = 0.70
let code[3] = -32
let code[4] = 31
let ie_ua = vector(5)
let margin = vector(5)
let index = 0
while index < 5
  alter vexp dc = level[index]

  alter vtrim_code dc = code[index]
  op
  let ie = 2e6*i(vprobe)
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
print code level ie_ua margin
let ie_low_ua = ie_ua[0]
let ie_high_ua = ie_ua[2]
let phase_margin_deg = vecmin(margin[0,2])
let trim_ie_low_ua = ie_ua[3]
let trim_ie_high_ua = ie_ua[4]
let trim_margin_deg = vecmin(margin[3,4])
echo "ie_low_ua = $&ie_low_ua"
echo "ie_high_ua = $&ie_high_ua"
echo "phase_margin_deg = $&phase_margin_deg"
echo "trim_ie_low_ua = $&trim_ie_low_ua"
echo "trim_ie_high_ua = $&trim_ie_high_ua"
echo "trim_margin_deg = $&trim_margin_deg"
.endc
.end
