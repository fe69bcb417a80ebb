lithe_gain bandwidth: -3 dB at maximum gain into 1 pF, both modes
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vctl dc = 0.5

* WIDE MODE
ac dec 40 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac reference_wide find gain at=10k
let edge_wide = reference_wide - 3
meas ac corner_wide when gain = $&edge_wide fall=1
let wide_mhz = corner_wide/1e6
echo "wide_mhz = $&wide_mhz"
echo "gain_wide_db = $&reference_wide"
wrdata response_wide.txt gain

* LOW-POWER MODE
alter vspeed dc = 0
ac dec 40 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac reference_low find gain at=10k
let edge_low = reference_low - 3
meas ac corner_low when gain = $&edge_low fall=1
let low_power_khz = corner_low/1e3
echo "low_power_khz = $&low_power_khz"
echo "gain_low_power_db = $&reference_low"
wrdata response_low_power.txt gain
.endc
.end
