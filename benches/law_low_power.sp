lithe_gain law: gain against VCTL, low-power mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vspeed dc = 0
.include $ROOT/benches/law_sweep.inc
.endc
.end
