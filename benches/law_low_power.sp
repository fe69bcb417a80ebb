lithe_gain law: gain against VCTL, low-power mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
alter vspeed dc = 0
.include $ROOT/benches/law_sweep.inc
.endc
.end
