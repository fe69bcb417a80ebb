lithe_gain startup: VDD ramps of 10 us and 1 ms, late IBIAS and VCTL, and releases from the dead states
.include $ROOT/benches/channel.inc
* Tighter current and charge tolerances: with the defaults the 10 us and 1 ms ramps
* end with a timestep too small at the EN pin at ff_cold, while the channel starts.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 klu
.param settled=0 ramp=10u dead_core=0 dead_copy=0 dead_servo=0
.param release={10u + ramp + 50u}

* RAMPED SOURCES
* settled=1 gives the same sources at their final values, for the DC reference
* and for the releases from the dead states.
Vdd vdd 0 pwl(0 {settled*vdd} 10u {settled*vdd} {10u + ramp} {vdd})
Ibias vdd ibias pwl(0 {settled*1u} {release} {settled*1u} {release + 1u} 1u)
Rbias vdd ibias 500meg
Emid mid_source 0 vdd 0 0.5
Rmid mid_source vmid 10k
Ren vdd en 1k

* VCTL held at VSS until the release, then at VMID
Vctl ctl_source 0 pwl(0 {settled*vdd/2} {release} {settled*vdd/2} {release + 1u} {vdd/2})
Rctl ctl_source vctl 10k

Espeed speed_source 0 vdd 0 1
Rspeed speed_source speed 1k
Rinp mid_source inp 1k
Rinn mid_source inn 1k

.param hold_until=1u
.include $ROOT/benches/holds.inc

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* DC REFERENCE
alterparam settled=1
reset
op
let ie_dc = v(xdut.xtail.rt)
let ntail_dc = v(xdut.ntail)
let common_dc = (v(outp) + v(outn))/2
let dc_vgs = v(xdut.xcore.g34) - v(xdut.vexp)
let dc_follow = abs(v(xdut.xtail.rt) - v(xdut.vexp))
set dc_follow_text = "$&dc_follow"
set ie_dc_text = "$&ie_dc"
set ntail_dc_text = "$&ntail_dc"
set common_dc_text = "$&common_dc"
set dc_vgs_text = "$&dc_vgs"
set worst_text = "0"
set settle_text = "0"

* FOUR STARTS
* Each start is judged on the exponential current and the output common mode settling
* within 1 % of their final values, and on the final IE, NTAIL and output common mode
* lying within 5 % of the DC reference. A start that misses reads 1e6, which no other
* start can exceed, so the remaining starts are skipped. The dead states go first,
* since they are the shortest starts.
foreach case 3 4 1 2
  if $case = 1
    alterparam settled=0
    alterparam ramp=10u
    reset
    tran 20n 250u 0 200n
    let release = 70u
  end
  if $case = 2
    alterparam settled=0
    alterparam ramp=1m
    reset
    tran 100n 1.25m 0 500n
    let release = 1.06m
  end
  if $case = 3
    alterparam settled=1
    alterparam dead_core=1
    reset
    tran 20n 150u 0 200n
    let release = 1u
  end
  if $case = 4
    alterparam settled=1
    alterparam dead_copy=1
    reset
    tran 20n 150u 0 200n
    let release = 1u
  end
  let ie = v(xdut.xtail.rt)
  let common = (v(outp) + v(outn))/2
  let ntail = v(xdut.ntail)
  let vgs = v(xdut.xcore.g34) - v(xdut.vexp)
  let last = length(ie) - 1
  let ie_final = ie[last]
  let common_final = common[last]
  let ie_error = abs(ie/ie_final - 1)
  let common_error = abs(common/common_final - 1)
  let ie_last = vecmax(time*(ie_error gt 0.01))
  let common_last = vecmax(time*(common_error gt 0.01))
  let settle = ie_last - release
  if common_last > ie_last
    let settle = common_last - release
  end
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  let ie_off = abs(ie_final/$ie_dc_text - 1)
  let ntail_off = abs(ntail[last]/$ntail_dc_text - 1)
  let common_off = abs(common_final/$common_dc_text - 1)
  let final_vgs = vgs[last]
  if ie_off > 0.05
    let settle_us = 1e6
  end
  if ntail_off > 0.05
    let settle_us = 1e6
  end
  if common_off > 0.05
    let settle_us = 1e6
  end
  if final_vgs < 0.3
    let settle_us = 1e6
  end
  echo "start_$case = $&settle_us"
  echo "ie_off_$case = $&ie_off"
  echo "ntail_off_$case = $&ntail_off"
  echo "common_off_$case = $&common_off"
  if settle_us > $worst_text
    set worst_text = "$&settle_us"
  end
  alterparam dead_core=0
  alterparam dead_copy=0
  if settle_us >= 1e6
    break
  end
end

* DEAD REFERENCE
* A dead reference would match a dead final state, so the reference's own M4 VGS is checked,
* and so is the OTA, since a transient operating point can leave it unsettled.
let dc_loop_vgs = $dc_vgs_text
let settle_us = $worst_text
if dc_loop_vgs < 0.3
  let settle_us = 1e6
end
if $dc_follow_text > 0.005
  let settle_us = 1e6
end
let dc_follow_mv = 1000*$dc_follow_text
echo "dc_follow_mv = $&dc_follow_mv"
echo "dc_loop_vgs = $&dc_loop_vgs"
echo "settle_us = $&settle_us"
.endc
.end
