lithe_gain powerdown: supply current with EN low, and with EN high and IBIAS absent
.include $ROOT/benches/sources.inc
.include $ROOT/benches/mirror.inc
.option method=gear reltol=1e-4 klu
.param en_level=0

Ven en_source 0 {en_level*vdd}
Ren en_source en 1k

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* EN LOW, IBIAS SOURCE ON
* Idle current from a transient, the pin's current included as if its source hung from VDD.
let supply_a = 1
let pin_a = 1
tran 200n 200u
meas tran supply_a avg i(vdd) from=100u to=200u
meas tran pin_a avg i(vbias_pin) from=100u to=200u
let off_na = 1e6
if supply_a < 0.5
  let off_na = (pin_a - supply_a)*1e9
end
let pin_off_na = pin_a*1e9
let vibias = v(ibias)
let ibias_pin_v = vibias[length(vibias) - 1]
set off_text = "$&off_na"
set pin_off_text = "$&pin_off_na"
set ibias_pin_text = "$&ibias_pin_v"

* EN HIGH, IBIAS ABSENT
alterparam en_level=1
alterparam bias_on=0
reset
let supply_a = 1
let pin_a = 1
tran 200n 200u
meas tran supply_a avg i(vdd) from=100u to=200u
meas tran pin_a avg i(vbias_pin) from=100u to=200u
let absent_na = 1e6
if supply_a < 0.5
  let absent_na = (pin_a - supply_a)*1e9
end
let vnbias = v(xdut.nbias)
let nbias_absent = vnbias[length(vnbias) - 1]

echo "off_na = $off_text"
echo "ibias_pin_off_na = $pin_off_text"
echo "ibias_pin_off_v = $ibias_pin_text"
echo "absent_na = $&absent_na"
echo "nbias_absent_v = $&nbias_absent"
.endc
.end
