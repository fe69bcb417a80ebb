model channel run at code +31: gain at five control points, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* TOP CODE
* Index 21 of the pins' Gray order is t = +31, where the string is all switches.
alter vtrim_index dc = 21

* GAIN AT FIVE CONTROL POINTS
* The sweeps are those of the channel run at t = 0, and the AC check is left to that run.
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
wrdata channel_trim.txt gain_db

* CODE READ BACK FROM THE PINS
let high = v(vdd)[0]/2
let bits = (v(trim0)[0] gt high) + 2*(v(trim1)[0] gt high) + 4*(v(trim2)[0] gt high) + 8*(v(trim3)[0] gt high)
let code = bits + 16*(v(trim4)[0] gt high) - 32*(v(trim5)[0] gt high)
echo "channel_trim_code $&code"
.endc
.end
