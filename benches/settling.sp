lithe_gain settling: gain settling to 0.1 dB after full-range VCTL steps, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* The gain is read as the differential output over a steady 10 mV differential
* input, which the pair compresses by about 0.06 dB at every control point, so
* the ratio to the DC output at the same input follows the gain. The sine's
* offset sets vinp in the transient, its DC value in the sweep.
alter vinp dc = 5m
alter @vinp[sin] = [ 5m 0 100k ]

* DC REFERENCES
* One sweep from the bottom to the top of the control range gives the settled
* output at both ends.
dc vctl -0.5 0.5 0.1
let out_dc = v(outp) - v(outn)
let low_dc = out_dc[0]
let high_dc = out_dc[length(out_dc) - 1]
set low_dc_text = "$&low_dc"
set high_dc_text = "$&high_dc"

* STEPS
* 100 ns edges through the 10 kOhm source: up at 10 us, down at 110 us. The DC
* value is set as well, because the transient's operating point takes it.
alter vctl dc = -0.5
alter @vctl[pwl] = [ 0 -0.5 10u -0.5 10.1u 0.5 110u 0.5 110.1u -0.5 ]
tran 20n 210u 0 200n
let out = v(outp) - v(outn)
let up_error = abs(db(out/$high_dc_text))
let down_error = abs(db(out/$low_dc_text))

* SETTLING TIMES
* Each runs from the start of its edge to the last time that the gain is 0.1 dB
* from its DC value. A failed measure keeps the value set before it.
let up_last = -1
let down_last = -1
let up_end = 1
let down_end = 1
meas tran up_last when up_error = 0.1 cross=last from=10u to=110u
meas tran down_last when down_error = 0.1 cross=last from=110u to=210u
meas tran up_end find up_error at=109.9u
meas tran down_end find down_error at=209.9u
let up_us = (up_last - 10u)*1e6
let down_us = (down_last - 110u)*1e6
echo "up_end_db = $&up_end"
echo "down_end_db = $&down_end"

* A step that never crossed, or ended more than 0.1 dB away, prints no figure.
if up_last > 10u and up_end < 0.1
  echo "up_us = $&up_us"
else
  echo "no up settling: the gain did not settle within 0.1 dB by 110 us"
end
if down_last > 110u and down_end < 0.1
  echo "down_us = $&down_us"
else
  echo "no down settling: the gain did not settle within 0.1 dB by 210 us"
end
.endc
.end
