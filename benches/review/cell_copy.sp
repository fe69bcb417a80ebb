cell_copy: diode-load current against IL at the top of the tail range

.param ie=2.5u
.option method=gear reltol=1e-4 klu

* SUPPLIES
Vdd_fixture vdd 0 {vdd}

* NBIAS FIXTURE
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode stack of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

* PSRC FIXTURE
Ipsrc psrc 0 {ie}
XMpsrc psrc psrc vdd vdd sg13_hv_pmos w=4u l=8u m=2

* NTAIL FIXTURE
* The reference diode of vi_tail, fed with IE as its cascoded copy feeds it, so it sits at its own drain voltage.
Intail vdd ntail {ie}
XMntail ntail ntail 0 0 sg13_hv_nmos w=4u l=8u

* INPUTS
Vinp inp_source 0 dc {vdd/2} ac 0.5
Vinn inn_source 0 dc {vdd/2} ac 0.5 180
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k

* DEVICE UNDER TEST
Xcell vdd 0 inp inn gp gn ntail psrc nbias speed gain_cell
Xbuffer vdd 0 gp gn outp outn nbias speed out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

* LOAD PROBE
* Copies of the cell with only the diode loads on, and with the loads and IL sinks on,
* held at the DUT's output voltages, give the diode current and IL on GP.
Xprobe_load vdd 0 0 0 probe_load_gp probe_load_gn 0 vdd 0 speed gain_cell
Eprobe_load probe_load_hold 0 gp 0 1
Vprobe_load probe_load_hold probe_load_gp 0
Eprobe_load_gn probe_load_gn 0 gn 0 1
Xprobe_sink vdd 0 0 0 probe_sink_gp probe_sink_gn 0 vdd nbias speed gain_cell
Eprobe_sink probe_sink_hold 0 gp 0 1
Vprobe_sink probe_sink_hold probe_sink_gp 0
Eprobe_sink_gn probe_sink_gn 0 gn 0 1

.control
set num_threads=1
let fail = 1e6

* IE SWEEP
let ie_list = vector(6)
let ie_list[0] = 0.25e-6
let ie_list[1] = 0.5e-6
let ie_list[2] = 1.0e-6
let ie_list[3] = 1.5e-6
let ie_list[4] = 2.0e-6
let ie_list[5] = 2.5e-6
let errors = vector(6)
let diodes = vector(6)
let sinks = vector(6)
let gp_levels = vector(6)
let tail_levels = vector(6)
let gains = vector(6)
let k = 0
while k < 6
  alter @Ipsrc[dc] = ie_list[k]
  alter @Intail[dc] = ie_list[k]
  op
  let diodes[k] = -i(Vprobe_load)
  let sinks[k] = i(Vprobe_sink) - i(Vprobe_load)
  let gp_levels[k] = v(gp)
  let tail_levels[k] = v(xcell.tail)
  destroy
  ac lin 1 10k 10k
  let gains[k] = db(v(gp) - v(gn))
  destroy
  let errors[k] = 100*(diodes[k] - sinks[k])/sinks[k]
  let ie_now = ie_list[k]
  let diode_now = diodes[k]
  let sink_now = sinks[k]
  let error_now = errors[k]
  let gp_now = gp_levels[k]
  let tail_now = tail_levels[k]
  let gain_now = gains[k]
  echo "ie $&ie_now diode $&diode_now il $&sink_now error_pct $&error_now gp $&gp_now tail $&tail_now gain_db $&gain_now"
  let k = k + 1
end
let diode_ua = diodes[5]*1e6
let il_ua = sinks[5]*1e6
let copy_error_pct = errors[5]
let ratio = 2*ie_list[5]/sinks[5]
let ratio_error_pct = copy_error_pct/ratio
echo "diode_ua = $&diode_ua"
echo "il_ua = $&il_ua"
echo "copy_error_pct = $&copy_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"

* GAIN AND POLARITY AT THE TOP
* GP is the non-inverting output when the 10 kHz gain is in phase (polarity 1).
ac dec 20 1k 100meg
let gain = db(v(gp) - v(gn))
let in_phase = real(v(gp) - v(gn))
let gain_10k_db = fail
let in_phase_10k = 0
meas ac gain_10k_db find gain at=10k
let gain_db = gain_10k_db
meas ac in_phase_10k find in_phase at=10k
let gp_polarity = fail
if in_phase_10k > 0
  let gp_polarity = 1
end
if in_phase_10k < 0
  let gp_polarity = -1
end
echo "gain_db = $&gain_db"
echo "gp_polarity = $&gp_polarity"
.endc

.end
