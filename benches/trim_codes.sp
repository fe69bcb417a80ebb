lithe_gain trim_codes: gain at mid control at every code, at the corner's own temperature
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
set search_temp = $temp
.include $ROOT/benches/trim_search.inc
wrdata trim_codes.txt trim_gain
.endc
.end
