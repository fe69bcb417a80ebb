cell_ac: gain cell and output buffer, gain, bandwidth, noise and current

.param ie=1.4u
.param speed_level={vdd}
.option method=gear reltol=1e-4

* SUPPLIES
Vdd_fixture vdd 0 {vdd}
Vdd_cell vdd_cell 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}

* NBIAS FIXTURE
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode stack of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

* PSRC FIXTURE
Ipsrc psrc 0 {ie}
XMpsrc psrc psrc vdd vdd sg13_hv_pmos w=4u l=8u m=2

* NTAIL FIXTURE
* The servo holds the reference drain at VDD/2 - 0.5 V, as the cascode in vi_tail will.
Intail vdd ntail_drain {ie}
XMntail ntail_drain ntail 0 0 sg13_hv_nmos w=4u l=8u
Vntail_base ntail_base 0 0.9
Vntail_target ntail_target 0 {vdd/2-0.5}
Entail ntail ntail_base ntail_drain ntail_target 100

* INPUTS
Vinp inp_source 0 dc {vdd/2} ac 0.5
Vinn inn_source 0 dc {vdd/2} ac 0.5 180
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Vspeed speed_source 0 {speed_level}
Rspeed speed_source speed 1k

* DEVICES UNDER TEST
Xcell vdd_cell 0 inp inn gp gn ntail psrc nbias speed gain_cell
Xbuffer vdd_buffer 0 gp gn outp outn nbias speed out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
let fail = 1e6

* WIDE MODE, THREE GAINS
let ie_list = vector(3)
let ie_list[0] = 0.14e-6
let ie_list[1] = 0.5e-6
let ie_list[2] = 1.4e-6
let gains = vector(3)
let bws = vector(3)
let k = 0
while k < 3
  alter @Ipsrc[dc] = ie_list[k]
  alter @Intail[dc] = ie_list[k]
  ac dec 20 1k 100meg
  let gain = db(v(outp) - v(outn))
  let gain_10k_db = fail
  meas ac gain_10k_db find gain at=10k
  let gains[k] = gain_10k_db
  let lim = gain_10k_db - 3
  let corner_hz = fail
  meas ac corner_hz when gain=lim fall=1
  let bws[k] = corner_hz
  destroy
  let k = k + 1
end
let gain_db_min = gains[0]
let gain_db_mid = gains[1]
let gain_db_max = gains[2]
let bw_wide_mhz = bws[2]/1e6
echo "gain_db_min = $&gain_db_min"
echo "gain_db_mid = $&gain_db_mid"
echo "gain_db_max = $&gain_db_max"
echo "bw_wide_mhz = $&bw_wide_mhz"

* SUPPLY CURRENT, WIDE, MAXIMUM GAIN
op
let cell_ua = -i(Vdd_cell)*1e6
let buffer_ua = -i(Vdd_buffer)*1e6
let gp_v = v(gp)
let outp_v = v(outp)
let tail_v = v(xcell.tail)
let pulldown_na = -i(Vspeed)*1e9
echo "cell_supply_ua = $&cell_ua"
echo "buffer_supply_ua = $&buffer_ua"
echo "gp_dc_v = $&gp_v"
echo "outp_dc_v = $&outp_v"
echo "tail_dc_v = $&tail_v"
echo "speed_pulldown_na = $&pulldown_na"
destroy

* NOISE, WIDE, MAXIMUM GAIN
* Both inputs carry the AC drive, so inoise is referred to the differential input.
noise v(outp,outn) Vinp dec 20 1k 1meg
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
setplot const

* LOW-POWER MODE
alter @Vspeed[dc] = 0
let k = 0
while k < 3
  alter @Ipsrc[dc] = ie_list[k]
  alter @Intail[dc] = ie_list[k]
  ac dec 20 1k 100meg
  let gain = db(v(outp) - v(outn))
  let gain_10k_db = fail
  meas ac gain_10k_db find gain at=10k
  let gains[k] = gain_10k_db
  let lim = gain_10k_db - 3
  let corner_hz = fail
  meas ac corner_hz when gain=lim fall=1
  let bws[k] = corner_hz
  destroy
  let k = k + 1
end
let bw_low_power_khz = bws[2]/1e3
let low_gain_db_min = gains[0]
let low_gain_db_mid = gains[1]
let low_gain_db_max = gains[2]
echo "low_gain_db_min = $&low_gain_db_min"
echo "low_gain_db_mid = $&low_gain_db_mid"
echo "low_gain_db_max = $&low_gain_db_max"
echo "bw_low_power_khz = $&bw_low_power_khz"
.endc

.end
