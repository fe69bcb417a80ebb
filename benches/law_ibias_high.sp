lithe_gain law with IBIAS 10 % above its 1 uA, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
* The reference current moves; the law's scale, VMID over RB, should not follow it.
alter ibias = 1.1u
optran 0 1 1 100n 200u 0
.include $ROOT/benches/law_sweep.inc
.endc
.end
