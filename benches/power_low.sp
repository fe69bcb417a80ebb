lithe_gain power_low: supply power in low-power mode at maximum and mid gain
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vspeed dc = 0

* DC REFERENCES
* One sweep carries the operating point from maximum to mid control, where an
* operating point from scratch can settle apart from the one the channel reaches.
dc vctl 0.5 0 -0.1
let rt_dc = v(xdut.xtail.rt)
let max_dc = rt_dc[0]
let mid_dc = rt_dc[length(rt_dc) - 1]
set max_dc_text = "$&max_dc"
set mid_dc_text = "$&mid_dc"

* IDLE CURRENT, MAXIMUM THEN MID CONTROL
* IBIAS is included as in the power testbench. The step to mid control at 60 us
* leaves 40 us for the control path to settle before the average. ngspice takes
* the operating point of a transient from the source's DC value, not from its
* waveform at time zero, so both are set.
alter vctl dc = 0.5
alter @vctl[pwl] = [ 0 0.5 60u 0.5 60.1u 0 ]
tran 50n 140u 0 200n
meas tran max_supply_a avg i(vdd) from=20u to=60u
meas tran max_rt_v avg v(xdut.xtail.rt) from=20u to=60u
meas tran mid_supply_a avg i(vdd) from=100u to=140u
meas tran mid_rt_v avg v(xdut.xtail.rt) from=100u to=140u
meas tran supply_v avg v(vdd) from=20u to=140u
let max_uw = -max_supply_a*supply_v*1e6
let mid_uw = -mid_supply_a*supply_v*1e6

* LIVE CHECK
* IE in the transient must lie within 5 % of its DC reference, and the reference
* must carry at least 10 mV across RT (about 33 nA), because a dead operating
* point would match a dead transient. The specification sets no limit here, so
* a channel that is not live prints no power, which its row reports as not
* measured.
let max_error = abs(max_rt_v/$max_dc_text - 1)
let mid_error = abs(mid_rt_v/$mid_dc_text - 1)

* RT taken at its nominal 300 kOhm
let max_ie_ua = max_rt_v/300k*1e6
let mid_ie_ua = mid_rt_v/300k*1e6
echo "max_ie_ua = $&max_ie_ua"
echo "mid_ie_ua = $&mid_ie_ua"
echo "max_ie_error = $&max_error"
echo "mid_ie_error = $&mid_error"

if max_error <= 0.05 and $max_dc_text >= 0.01
  echo "max_gain_uw = $&max_uw"
else
  echo "no power at maximum gain: the channel is not live"
end
if mid_error <= 0.05 and $mid_dc_text >= 0.01
  echo "mid_gain_uw = $&mid_uw"
else
  echo "no power at mid gain: the channel is not live"
end
.endc
.end
