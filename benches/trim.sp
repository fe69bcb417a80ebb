lithe_gain trim: code search at 27 C, range and steps
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* SEARCH AT 27 C
* A die is trimmed once, at 27 C, at its process and supply.
set search_temp = 27
.include $ROOT/benches/trim_search.inc
.endc
.end
