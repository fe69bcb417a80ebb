lithe_gain law: gain against VCTL, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
.include $ROOT/benches/law_sweep.inc
.endc
.end
