lithe_gain modes: gain step between the modes at five control points
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* GAIN IN EACH MODE
* The law testbenches' sweep in each mode, since each AC run would solve its
* operating point from scratch. The steady sources start in wide mode.
.include $ROOT/benches/law_sweep.inc
alter vspeed dc = 0
.include $ROOT/benches/law_sweep.inc
let wide = vector(5)
let low = vector(5)
let index = 0
while index < 5
  let wide[index] = dc1.gain[5*index]
  let low[index] = dc2.gain[5*index]
  let index = index + 1
end
let control = -0.5 + 0.25*vector(5)
setscale control
print control wide low
let step_db = vecmax(abs(wide - low))
echo "step_db = $&step_db"
let wide_mid = wide[2]
set wide_mid_text = "$&wide_mid"
let supply = v(vdd)[0]
set supply_text = "$&supply"

* AC CHECK AT VMID
* The law testbenches measure the gain as this incremental gain, and the 10 kHz
* gain at mid control in wide mode must agree with it.
alter vspeed dc = $supply_text
alter vctl dc = 0
ac lin 1 10k 10k
let ac_check_db = db(v(outp) - v(outn)) - $wide_mid_text
echo "ac_check_db = $&ac_check_db"
.endc
.end
