lithe_gain power: supply power in wide mode at maximum gain
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vctl dc = 0.5

* DC REFERENCE
op
let ie_dc = v(xdut.xtail.rt)
set ie_dc_text = "$&ie_dc"

* Idle current from a transient, IBIAS included: its source hangs from vdd.
tran 50n 60u
meas tran supply_a avg i(vdd) from=20u to=60u
meas tran supply_v avg v(vdd) from=20u to=60u
meas tran ie_v avg v(xdut.xtail.rt) from=20u to=60u
let wide_uw = -supply_a*supply_v*1e6
let supply_ua = -supply_a*1e6

* LIVE CHECK
* A dead channel draws less, so its power would pass. The exponential current in
* the transient must stay within 5 % of the operating point's, and the operating
* point must carry at least 10 mV across RT (about 33 nA), because a dead
* operating point would match a dead transient.
let ie_error = abs(ie_v/$ie_dc_text - 1)
if ie_error > 0.05
  let wide_uw = 1e6
end
if $ie_dc_text < 0.01
  let wide_uw = 1e6
end

* RT taken at its nominal 300 kOhm
let ie_ua = ie_v/300k*1e6
let ie_dc_ua = $ie_dc_text/300k*1e6
echo "wide_uw = $&wide_uw"
echo "supply_ua = $&supply_ua"
echo "ie_ua = $&ie_ua"
echo "ie_dc_ua = $&ie_dc_ua"
echo "ie_error = $&ie_error"
.endc
.end
