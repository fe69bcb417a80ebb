lithe_gain thd: 100 kHz at 100 mVpp differential output, mid gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* INPUT FOR 100 mVpp OUT
* The input is capped at 200 mVpp, so a corner whose gain is too low prints the
* THD at the largest output it reaches.
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn))
let input_peak = 0.05/gain
if input_peak > 0.1
  let input_peak = 0.1
end
let side_peak = input_peak/2
alter @vinp[sin] = [ 0 $&side_peak 100k ]

* THREE PERIODS AFTER 10 us OF SETTLING
* As in the trim_law testbench. Against five periods after 50 us at 10 ns, the THD
* moved by at most 0.15 dB (ff_hot) and the output level by 0.05 % at the five
* corners (schematic with the extracted core), at under half the CPU time.
tran 20n 40u 10u
.include $ROOT/benches/thd_measure.inc
.endc
.end
