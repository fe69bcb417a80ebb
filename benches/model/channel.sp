model channel run: gain at five control points, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* GAIN AT FIVE CONTROL POINTS
* As in the law testbench, the gain is the incremental one between -0.5 mV and
* +0.5 mV of differential input, and both sweeps start from mid control.
dc vinp -0.25m 0.25m 0.5m vctl 0 -0.5 -0.25
let down = v(outp) - v(outn)
dc vinp -0.25m 0.25m 0.5m vctl 0 0.5 0.25
let up = v(outp) - v(outn)
let gain_db = vector(5)
let gain_db[0] = db(abs(dc1.down[5] - dc1.down[4])/1m)
let gain_db[1] = db(abs(dc1.down[3] - dc1.down[2])/1m)
let gain_db[2] = db(abs(up[1] - up[0])/1m)
let gain_db[3] = db(abs(up[3] - up[2])/1m)
let gain_db[4] = db(abs(up[5] - up[4])/1m)
let control = -0.5 + 0.25*vector(5)
setscale control
wrdata channel.txt gain_db

* AC CHECK AT MID CONTROL
alter vctl dc = 0
ac lin 1 10k 10k
let ac_gain = db(v(outp) - v(outn))
let ac_check_db = ac_gain - dc2.gain_db[2]
echo "channel_ac_check $&ac_check_db"
.endc
.end
