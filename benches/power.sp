lithe_gain power: supply power in wide mode at maximum gain
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
alter vctl dc = 0.5

* Idle current from a transient, IBIAS included: its source hangs from vdd.
tran 50n 60u
meas tran supply_a avg i(vdd) from=20u to=60u
meas tran supply_v avg v(vdd) from=20u to=60u
let wide_uw = -supply_a*supply_v*1e6
let supply_ua = -supply_a*1e6
echo "wide_uw = $&wide_uw"
echo "supply_ua = $&supply_ua"
.endc
.end
