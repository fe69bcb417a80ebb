lithe_gain thd: 100 kHz at 100 mVpp differential output, mid gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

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
let out = v(outp) - v(outn)
linearize out
let phase = 2*pi*1e5*time
let h1 = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
let h2 = 2*sqrt(mean(out*cos(2*phase))^2 + mean(out*sin(2*phase))^2)
let h3 = 2*sqrt(mean(out*cos(3*phase))^2 + mean(out*sin(3*phase))^2)
let h4 = 2*sqrt(mean(out*cos(4*phase))^2 + mean(out*sin(4*phase))^2)
let h5 = 2*sqrt(mean(out*cos(5*phase))^2 + mean(out*sin(5*phase))^2)
let thd_db = db(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
let out_mvpp = 2*h1*1e3
echo "thd_db = $&thd_db"
echo "out_mvpp = $&out_mvpp"
.endc
.end
