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

* FIVE PERIODS AFTER 50 us OF SETTLING
tran 10n 100u 50u
.include $ROOT/benches/thd_measure.inc
.endc
.end
