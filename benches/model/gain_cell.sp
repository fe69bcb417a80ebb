model block run: gain_cell, gain and pole against its tail current, and its noise

* SUPPLY
Vdd vdd 0 {vdd}

* NBIAS
* held at the level that vi_ctrl's master gives it in its own run
Vnbias nbias 0 {nbias_level}

* LINE FIXTURES
* The PSRC and NTAIL diodes of vi_tail, carrying IE and its tail copy IT. The
* swept level sets IE from 50 nA to 8 uA on a logarithmic scale. The top is well
* above the largest IE at trim code +31, 4.4 uA at ff_hot (model testbench).
Vlevel level 0 0
Bpsrc psrc_sink 0 I = 50n*exp(log(160)*v(level))
Vsense psrc psrc_sink 0
XMpsrc psrc psrc vdd vdd sg13_hv_pmos w=4u l=8u m=2 mm_ok=0
Fntail vdd ntail Vsense 1
XMntail ntail ntail 0 0 sg13_hv_nmos w=4u l=8u mm_ok=0

* INPUTS
* differential drive about VDD/2 through 1k each side, as in the channel
Vmid mid_source 0 {vdd/2}
Vinp inp_source mid_source dc 0 ac 0.5
Einn inn_source mid_source inp_source mid_source -1
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k

Xcell vdd 0 inp inn gp gn ntail psrc nbias speed gain_cell
* gates of the buffer's followers
Cgp gp 0 20f
Cgn gn 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
let fail = -1

* GAIN AND OUTPUT LEVEL AGAINST IT
* The gain is the incremental one between -0.5 mV and +0.5 mV of differential input.
dc Vinp -0.25m 0.25m 0.5m Vlevel 0 1 0.02
let points = length(v(gp))/2
let low = vector(points)
let high = vector(points)
let level_gp = vector(points)
let tail_current = vector(points)
let index = 0
while index < points
  let low[index] = v(gp)[2*index] - v(gn)[2*index]
  let high[index] = v(gp)[2*index + 1] - v(gn)[2*index + 1]
  let level_gp[index] = (v(gp)[2*index] + v(gp)[2*index + 1])/2
  let tail_current[index] = i(Vsense)[2*index]
  let index = index + 1
end
let gain = (high - low)/1m
setscale tail_current
wrdata gain_cell.txt gain level_gp

* POLE AT SIX TAIL CURRENTS
* The currents are set apart from the sweep's ends, so that the lowest pole is read at
* the same currents when the sweep is widened.
foreach current 50n 150n 450n 1.35u 4u 8u
  let level = log($current/50n)/log(160)
  alter Vlevel dc = level
  ac dec 10 10k 1g
  let response = db(v(gp) - v(gn))
  let gain_10k = fail
  meas ac gain_10k find response at=10k
  let edge = gain_10k - 3
  let pole_hz = fail
  meas ac pole_hz when response = $&edge fall=1
  let tail_current = $current
  echo "cell_pole $&tail_current $&gain_10k $&pole_hz"
  destroy
end

* NOISE AT THE TAIL CURRENT OF MAXIMUM GAIN
* vinp drives both inputs in antiphase, so the differential input noise is twice inoise.
let noise_level = log(noise_current/50n)/log(160)
alter Vlevel dc = noise_level
noise v(gp, gn) Vinp dec 20 1k 1meg
setplot noise1
let input_density = 2*inoise_spectrum
wrdata gain_cell_noise.txt input_density
ac dec 20 1k 1meg
let gain_magnitude = abs(v(gp) - v(gn))
wrdata gain_cell_response.txt gain_magnitude
.endc
.end
