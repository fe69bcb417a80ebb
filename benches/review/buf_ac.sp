buf_ac: bandwidth at maximum gain with the buffer legs never enabled

.param ie=1.4u
.option method=gear reltol=1e-4 klu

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
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k

* Only the cell goes to wide mode, so the buffer stays on its one low-power leg.
Vspeed_buffer speed_buffer_source 0 0
Rspeed_buffer speed_buffer_source speed_buffer 1k

* DEVICES UNDER TEST
Xcell vdd_cell 0 inp inn gp gn ntail psrc nbias speed gain_cell
Xbuffer vdd_buffer 0 gp gn outp outn nbias speed_buffer out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
let fail = 1e6

* MAXIMUM GAIN, BUFFER STUCK IN LOW-POWER MODE
ac dec 40 1k 100meg
let gain = db(v(outp) - v(outn))
let gain_10k_db = fail
meas ac gain_10k_db find gain at=10k
let gain_db_max = gain_10k_db
let lim = gain_db_max - 3
let corner_hz = fail
meas ac corner_hz when gain=lim fall=1
let bw_stuck_mhz = corner_hz/1e6
echo "gain_db_max = $&gain_db_max"
echo "bw_stuck_mhz = $&bw_stuck_mhz"
.endc

.end
