lithe_gain offset: input-referred offset at mid gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* OUTPUT AT ZERO INPUT AND INCREMENTAL GAIN
* The sweep starts at maximum control and carries its operating point to mid
* control, where one found from scratch can sit apart from the one the channel
* reaches. One volt on vinp is two volts differential (Einn inverts it), so the
* steps of 0.25 mV are 0.5 mV of differential input.
dc vinp -0.25m 0.25m 0.25m vctl 0.5 0 -0.1
let out = v(outp) - v(outn)
let last = length(out) - 1
let gain = (out[last] - out[last - 2])/1m
let output_mv = out[last - 1]*1e3
let gain_db = db(gain)
echo "output_offset_mv = $&output_mv"
echo "gain_db = $&gain_db"

* The offset is the output's offset over the signed gain, so it is the
* differential input that nulls the output, with its sign reversed. A gain
* below 0.1 leaves no offset to report, so the figure is not printed.
if abs(gain) >= 0.1
  let offset_mv = output_mv/gain
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: the gain at mid control is below 0.1"
end
.endc
.end
