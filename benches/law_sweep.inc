* LAW SWEEP
* The gain at each control point is the incremental gain between -0.5 mV and
* +0.5 mV of differential input. DC sweeps carry each operating point to the
* next, where 21 separate AC operating points cost ten times the CPU time.
* Both sweeps start from mid control, where the operating point is found most
* easily, and drop their first step: the operating point found from scratch can
* sit apart from the one that the sweep reaches there.
dc vinp -0.25m 0.25m 0.5m vctl 0.05 -0.5 -0.05
let down = v(outp) - v(outn)
dc vinp -0.25m 0.25m 0.5m vctl -0.05 0.5 0.05
let up = v(outp) - v(outn)
let low = vector(21)
let high = vector(21)
let index = 0
while index < 11
  let low[index] = dc1.down[22 - 2*index]
  let high[index] = dc1.down[23 - 2*index]
  let index = index + 1
end
while index < 21
  let low[index] = up[2*index - 18]
  let high[index] = up[2*index - 17]
  let index = index + 1
end
let gain = db(abs(high - low)/1m)
let control = -0.5 + 0.05*vector(21)

* AC CHECK AT VMID
* The 10 kHz gain at mid control must agree with the incremental gain.
alter vctl dc = 0
ac lin 1 10k 10k
let ac_gain = db(v(outp) - v(outn))
let ac_check_db = ac_gain - dc2.gain[10]
echo "ac_check_db = $&ac_check_db"

* RESULT FILE FOR THE LINE FIT
setplot dc2
setscale control
wrdata law.txt gain
print control gain
