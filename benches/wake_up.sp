lithe_gain wake_up: EN rising, and releases from the dead states, to the DC reference
.include $ROOT/benches/sources.inc
.include $ROOT/benches/mirror.inc
.option method=gear reltol=1e-4 klu
.param settled=0 dead_core=0 dead_copy=0 dead_servo=0 hold_until=10u
.include $ROOT/benches/holds.inc

* EN rises at 10 us with a 10 ns edge; settled=1 holds it high throughout
Ven en_source 0 pwl(0 {settled*vdd} 10u {settled*vdd} 10.01u {vdd})
Ren en_source en 1k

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
let rb_dc = v(xdut.xctrl.rbt)
set rb_dc_text = "$&rb_dc"
set ie_dc_text = "$&ie_dc"
set ntail_dc_text = "$&ntail_dc"
set common_dc_text = "$&common_dc"
set dc_vgs_text = "$&dc_vgs"
set worst_text = "0"

* FOUR WAKE-UPS
* From power-down, from the core's dead state, from the NTAIL copy's dead state and
* from the scale servo's dead state (its follower's gate at VSS, so Ib is off), each
* timed from 10 us until IE, NTAIL and the output common mode stay within 1 % of the
* DC reference. One still outside at the end reads 1e6.
foreach case 1 2 3 4
  if $case = 1
    alterparam settled=0
  end
  if $case = 2
    alterparam settled=1
    alterparam dead_core=1
  end
  if $case = 3
    alterparam settled=1
    alterparam dead_copy=1
  end
  if $case = 4
    alterparam settled=1
    alterparam dead_servo=1
  end
  reset
  tran 20n 110u 0 100n
  let ie_error = abs(v(xdut.xtail.rt)/$ie_dc_text - 1)
  let ntail_error = abs(v(xdut.ntail)/$ntail_dc_text - 1)
  let common_error = abs((v(outp) + v(outn))/2/$common_dc_text - 1)
  let outside = (ie_error gt 0.01) or (ntail_error gt 0.01) or (common_error gt 0.01)
  let wake_us = vecmax(time*outside)*1e6 - 10
  if wake_us < 0
    let wake_us = 0
  end
  if outside[length(outside) - 1] > 0
    let wake_us = 1e6
  end

  * HELD STATE
  * A hold that missed its node would leave its loop live, so each dead start must begin with
  * its loop off at 5 us, or it reads 1e6: IE for the core, NTAIL for the copy and RB's top for
  * the servo, each below half its DC value. With EN low no hold acts.
  let held_ratio = 0
  meas tran held_ie find v(xdut.xtail.rt) at=5u
  meas tran held_ntail find v(xdut.ntail) at=5u
  meas tran held_rb find v(xdut.xctrl.rbt) at=5u
  if $case = 2
    let held_ratio = held_ie/$ie_dc_text
  end
  if $case = 3
    let held_ratio = held_ntail/$ntail_dc_text
  end
  if $case = 4
    let held_ratio = held_rb/$rb_dc_text
  end
  if held_ratio > 0.5
    let wake_us = 1e6
  end
  echo "held_$case = $&held_ratio"
  echo "wake_$case = $&wake_us"
  if wake_us > $worst_text
    set worst_text = "$&wake_us"
  end
  alterparam dead_core=0
  alterparam dead_copy=0
  alterparam dead_servo=0
end

* DEAD REFERENCE
let dc_loop_vgs = $dc_vgs_text
let wake_us = $worst_text
if dc_loop_vgs < 0.3
  let wake_us = 1e6
end
if $dc_follow_text > 0.005
  let wake_us = 1e6
end
let dc_follow_mv = 1000*$dc_follow_text
echo "dc_follow_mv = $&dc_follow_mv"
echo "dc_loop_vgs = $&dc_loop_vgs"
echo "wake_us = $&wake_us"
.endc
.end
