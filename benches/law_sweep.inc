* LAW SWEEP
* The gain at each control point is the incremental gain between -0.5 mV and
* +0.5 mV of differential input. One DC sweep carries each operating point to
* the next, because an operating point found from scratch takes as many Newton
* iterations as some two hundred sweep points at ss_cold. The sweep starts one
* step below the range and drops that step, since the operating point found
* from scratch can sit apart from the one that the sweep reaches there.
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
let gain = db(abs(high - low)/1m)
let control = -0.5 + 0.05*vector(21)

* RESULT FILE FOR THE LINE FIT
setscale control
wrdata law.txt gain
print control gain
