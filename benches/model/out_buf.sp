model block run: out_buf, gain and pole against its input level, and its noise

* SUPPLY
Vdd vdd 0 {vdd}

* NBIAS
* held at the level that vi_ctrl's master gives it in its own run
Vnbias nbias 0 {nbias_level}

* INPUTS
* GP and GN about a swept level. The drive is noiseless, so the noise run
* gives the buffer's own output noise.
Vlevel level 0 2.5
Vdiff diff 0 dc 0 ac 0.5
Egp gp level diff 0 1
Egn gn level diff 0 -1
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k

Xbuffer vdd 0 gp gn outp outn nbias speed out_buf
Cloadp outp 0 1p
Cloadn outn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
let fail = -1

* GAIN AGAINST THE INPUT LEVEL
dc Vdiff -0.25m 0.25m 0.5m Vlevel 1.6 3.2 0.05
let points = length(v(outp))/2
let low = vector(points)
let high = vector(points)
let input_level = vector(points)
let index = 0
while index < points
  let low[index] = v(outp)[2*index] - v(outn)[2*index]
  let high[index] = v(outp)[2*index + 1] - v(outn)[2*index + 1]
  let input_level[index] = v(level)[2*index]
  let index = index + 1
end
let gain = (high - low)/1m
setscale input_level
wrdata out_buf.txt gain

* POLE AT THREE INPUT LEVELS
foreach level 2.0 2.4 2.8
  alter Vlevel dc = $level
  ac dec 10 10k 1g
  let response = db(v(outp) - v(outn))
  let gain_10k = fail
  meas ac gain_10k find response at=10k
  let edge = gain_10k - 3
  let pole_hz = fail
  meas ac pole_hz when response = $&edge fall=1
  echo "buffer_pole $level $&gain_10k $&pole_hz"
  destroy
end

* OUTPUT NOISE AT THE LEVEL OF MAXIMUM GAIN
alter Vlevel dc = noise_level
noise v(outp, outn) Vdiff dec 20 1k 1meg
setplot noise1
let output_density = onoise_spectrum
wrdata out_buf_noise.txt output_density
ac dec 20 1k 1meg
let gain_magnitude = abs(v(outp) - v(outn))
wrdata out_buf_response.txt gain_magnitude
.endc
.end
