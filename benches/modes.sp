lithe_gain modes: gain step between the modes at five control points
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
let supply = v(vdd)
set supply_text = "$&supply"

setplot new
set resultplot = $curplot
let control = vector(5)
let wide = vector(5)
let low = vector(5)
let index = 0
while index < 5
  let relative = -0.5 + 0.25*index
  alter vctl dc = $&relative

  alter vspeed dc = $supply_text
  ac lin 1 10k 10k
  let point = db(v(outp) - v(outn))
  set wide_text = "$&point"

  alter vspeed dc = 0
  ac lin 1 10k 10k
  let point = db(v(outp) - v(outn))
  set low_text = "$&point"

  setplot $resultplot
  let control[index] = relative
  let wide[index] = $wide_text
  let low[index] = $low_text
  let index = index + 1
end

setplot $resultplot
print control wide low
let step_db = vecmax(abs(wide - low))
echo "step_db = $&step_db"
.endc
.end
