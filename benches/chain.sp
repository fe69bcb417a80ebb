lithe_gain chain: whole channel in a transient at five control points
.include $ROOT/benches/channel.inc
.option method=gear reltol=1e-4 klu

* SOURCES
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 500meg
.nodeset v(ibias)=0.8 v(xdut.nbias)=0.8
Ren vdd en 1k
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 10k

* Low power until 100 us, then wide with a 10 ns edge and 100 us to recover.
Vspeed speed_source 0 pwl(0 0 100u 0 100.01u {vdd})
Rspeed speed_source speed 1k

* Control steps every 100 us from VMID - 0.5 V to VMID + 0.5 V, 1 us edges.
Vctl ctl_source mid_source pwl(0 0 200u 0 201u -0.5 300u -0.5 301u -0.25 400u -0.25 401u 0
+ 500u 0 501u 0.25 600u 0.25 601u 0.5)
Rctl ctl_source vctl 10k

* 100 kHz at 1 mV differential peak, through 1k each
Vinp inp_source mid_source sin(0 0.5m 100k 0 0 0)
Vinn inn_source mid_source sin(0 0.5m 100k 0 0 180)
Rinp inp_source inp 1k
Rinn inn_source inn 1k

.control
set num_threads=1
optran 0 1 1 100n 200u 0
* 100 points a period of the input, which read the span within 0.001 dB of 200 points at tt
tran 20n 700u 0 100n
let out = v(outp) - v(outn)
linearize out

* FUNDAMENTAL OVER THE LAST 50 us OF EACH STEP
let control = vector(5)
let gain = vector(5)
let phase = 2*pi*1e5*time
let index = 0
while index < 5
  let first = (250u + 100u*index)/20n
  let last = first + 50u/20n - 1
  let in_phase = mean(out[first,last]*cos(phase[first,last]))
  let quadrature = mean(out[first,last]*sin(phase[first,last]))
  let control[index] = -0.5 + 0.25*index
  let gain[index] = db(2*sqrt(in_phase^2 + quadrature^2)/1m)
  let index = index + 1
end

print control gain
let span_db = gain[4] - gain[0]
echo "span_db = $&span_db"
.endc
.end
