lithe_gain trim_law: code found at 27 C, then held at the corner's temperature
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* SEARCH AT 27 C
* A die is trimmed once, at 27 C, at its process and supply.
set search_temp = 27
.include $ROOT/benches/trim_search.inc

* LAW WITH THE CODE HELD
alter vtrim_index dc = found_index
option temp=$corner_temp
.include $ROOT/benches/law_sweep.inc
let held_gain = gain[10]
let held_db = held_gain - 8.0
echo "held_db = $&held_db"

* THD AT MID CONTROL
* The input is set from the incremental gain at mid control, in place of an AC run
* that would solve the operating point again, and capped at 200 mVpp as in the thd
* testbench. The output then reached 97 to 100 mVpp at the five corners (CI).
alter vctl dc = 0
let input_peak = 0.05/10^(held_gain/20)
if input_peak > 0.1
  let input_peak = 0.1
end
let side_peak = input_peak/2
alter @vinp[sin] = [ 0 $&side_peak 100k ]

* THREE PERIODS AFTER 10 us OF SETTLING
* A fifth of the thd testbench's time points. At the found code this read within 0.1 dB
* of the thd testbench's 100 us at 10 ns at tt, ss_cold and ff_cold.
tran 20n 40u 10u
.include $ROOT/benches/thd_measure.inc
.endc
.end
