* LAW SWEEP
* The gain at each control point is the incremental gain between -0.5 mV and
* +0.5 mV of differential input. A DC sweep carries each operating point to the
* next, where 21 separate AC operating points cost ten times the CPU time.
* The sweep starts one step below the range and drops that step: the operating
* point found from scratch there can sit apart from the one reached by the sweep.
dc vinp -0.25m 0.25m 0.5m vctl -0.55 0.5 0.05
let out = v(outp) - v(outn)
let low = vector(21)
let high = vector(21)
let index = 0
while index < 21
  let low[index] = out[2*index + 2]
  let high[index] = out[2*index + 3]
  let index = index + 1
end
let gain = db((high - low)/1m)
let control = -0.5 + 0.05*vector(21)

* AC CHECK AT VMID
* The 10 kHz gain at mid control must agree with the incremental gain.
alter vctl dc = 0
ac lin 1 10k 10k
let ac_gain = db(v(outp) - v(outn))
let ac_check_db = ac_gain - dc1.gain[10]
echo "ac_check_db = $&ac_check_db"

* RESULT FILE FOR THE LINE FIT
setplot dc1
setscale control
wrdata law.txt gain
print control gain
