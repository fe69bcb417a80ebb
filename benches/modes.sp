lithe_gain modes: gain step between the modes at five control points
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* GAIN IN EACH MODE
* Incremental gain between -0.5 mV and +0.5 mV of differential input, from one
* DC sweep a mode, since each AC run would solve its operating point from
* scratch. Each sweep drops its first step, as the law testbench does. The
* steady sources start in wide mode.
dc vinp -0.25m 0.25m 0.5m vctl -0.55 0.5 0.05
let out = v(outp) - v(outn)
let wide = vector(5)
let index = 0
while index < 5
  let wide[index] = db(abs(out[10*index + 3] - out[10*index + 2])/1m)
  let index = index + 1
end

alter vspeed dc = 0
dc vinp -0.25m 0.25m 0.5m vctl -0.55 0.5 0.05
let out = v(outp) - v(outn)
let low = vector(5)
let index = 0
while index < 5
  let low[index] = db(abs(out[10*index + 3] - out[10*index + 2])/1m)
  let index = index + 1
end
let wide = dc1.wide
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
