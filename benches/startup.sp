lithe_gain startup: VDD ramps of 10 us and 1 ms, late IBIAS and VCTL
.include $ROOT/benches/channel.inc
* Tighter current and charge tolerances: while IBIAS is still absent the core's
* start-up device cycles at pA levels, and with the default tolerances the run
* ends with a timestep too small at the IBIAS pin (ff_cold).
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.param settled=0 ramp=10u
.param release={10u + ramp + 50u}

* RAMPED SOURCES
* settled=1 gives the same sources at their final values, for the DC reference.
Vdd vdd 0 pwl(0 {settled*vdd} 10u {settled*vdd} {10u + ramp} {vdd})
Ibias vdd ibias pwl(0 {settled*1u} {release} {settled*1u} {release + 1u} 1u)
Rbias vdd ibias 500meg
Emid mid_source 0 vdd 0 0.5
Rmid mid_source vmid 10k

* VCTL held at VSS until the release, then at VMID
Vctl ctl_source 0 pwl(0 {settled*vdd/2} {release} {settled*vdd/2} {release + 1u} {vdd/2})
Rctl ctl_source vctl 10k

Espeed speed_source 0 vdd 0 1
Rspeed speed_source speed 1k
Rinp mid_source inp 1k
Rinn mid_source inn 1k

.control
set num_threads=1

* DC REFERENCE
alterparam settled=1
reset
op
let ie_dc = v(xdut.xtail.rt)
let dc_vgs = v(xdut.xcore.g34) - v(xdut.vexp)
set ie_dc_text = "$&ie_dc"
set dc_vgs_text = "$&dc_vgs"

* 10 us RAMP
alterparam settled=0
alterparam ramp=10u
reset
tran 20n 500u 0 200n
let release = 70u
let ie = v(xdut.xtail.rt)
let common = (v(outp) + v(outn))/2
let ie_final = ie[length(ie) - 1]
let common_final = common[length(common) - 1]
let ie_error = abs(ie/ie_final - 1)
let common_error = abs(common/common_final - 1)
meas tran ie_last_fast when ie_error = 0.01 cross=last
meas tran common_last_fast when common_error = 0.01 cross=last
let fast_settle = ie_last_fast - release
if common_last_fast > ie_last_fast
  let fast_settle = common_last_fast - release
end
let fast_final = abs(ie_final/$ie_dc_text - 1)
let vgs = v(xdut.xcore.g34) - v(xdut.vexp)
let fast_vgs = vgs[length(vgs) - 1]
set fast_text = "$&fast_settle"
set fast_final_text = "$&fast_final"
set fast_vgs_text = "$&fast_vgs"

* 1 ms RAMP
alterparam ramp=1m
reset
tran 100n 1.5m 0 500n
let release = 1.06m
let ie = v(xdut.xtail.rt)
let common = (v(outp) + v(outn))/2
let ie_final = ie[length(ie) - 1]
let common_final = common[length(common) - 1]
let ie_error = abs(ie/ie_final - 1)
let common_error = abs(common/common_final - 1)
meas tran ie_last_slow when ie_error = 0.01 cross=last
meas tran common_last_slow when common_error = 0.01 cross=last
let slow_settle = ie_last_slow - release
if common_last_slow > ie_last_slow
  let slow_settle = common_last_slow - release
end
let slow_final = abs(ie_final/$ie_dc_text - 1)
let vgs = v(xdut.xcore.g34) - v(xdut.vexp)
let slow_vgs = vgs[length(vgs) - 1]

* WORST CASE, NO START COUNTED AS 1e6
let fast_us = $fast_text*1e6
let slow_us = slow_settle*1e6
let settle_us = fast_us
if slow_us > fast_us
  let settle_us = slow_us
end
if $fast_final_text > 0.05
  let settle_us = 1e6
end
if slow_final > 0.05
  let settle_us = 1e6
end

* DEAD CORE COUNTED AS 1e6
* With no current in the M3, M5, M6, M4 loop, the diode M4 has its gate at VEXP. A dead
* reference would match a dead final state, so the reference is checked as well.
let dc_loop_vgs = $dc_vgs_text
let fast_loop_vgs = $fast_vgs_text
let slow_loop_vgs = slow_vgs
if dc_loop_vgs < 0.3
  let settle_us = 1e6
end
if fast_loop_vgs < 0.3
  let settle_us = 1e6
end
if slow_loop_vgs < 0.3
  let settle_us = 1e6
end

echo "fast_ramp_us = $&fast_us"
echo "slow_ramp_us = $&slow_us"
echo "final_error_fast = $fast_final_text"
echo "final_error_slow = $&slow_final"
echo "dc_loop_vgs = $&dc_loop_vgs"
echo "fast_loop_vgs = $&fast_loop_vgs"
echo "slow_loop_vgs = $&slow_loop_vgs"
echo "settle_us = $&settle_us"
.endc
.end
