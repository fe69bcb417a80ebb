model block run: trim_dac, the string's resistance at every code

* SUPPLY
Vdd vdd 0 {vdd}

* CODE PINS THROUGH 1K, AS IN THE CHANNEL
* The swept index is the code plus 32, whose binary digits are the code's two's
* complement with the sign bit inverted. Half a step is added so that a swept index a
* rounding error below its integer reads right.
Vindex index 0 0
.func digit(index, bit) = floor((index + 0.5)/2^bit) - 2*floor(floor((index + 0.5)/2^bit)/2)
Btrim0 trim0_source 0 v = {vdd}*digit(v(index), 0)
Btrim1 trim1_source 0 v = {vdd}*digit(v(index), 1)
Btrim2 trim2_source 0 v = {vdd}*digit(v(index), 2)
Btrim3 trim3_source 0 v = {vdd}*digit(v(index), 3)
Btrim4 trim4_source 0 v = {vdd}*digit(v(index), 4)
Btrim5 trim5_source 0 v = {vdd}*(1 - digit(v(index), 5))
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k

* STRING CURRENT
* IE at mid control from vi_tail's own run, fed into RTB as RT feeds it in the channel
Istring 0 feed {string_current}
Vsense feed rtb 0

* NBIAS from a master diode, as vi_ctrl makes it, for the bias cut below the foot
Ibias vdd nbias 1u
XMbiasa nbias nbias mbias 0 sg13_hv_nmos w=4u l=8u m=2 ; master diode stack of vi_ctrl
XMbiasb mbias nbias 0 0 sg13_hv_nmos w=4u l=8u m=2

Xtrim vdd 0 rtb trim0 trim1 trim2 trim3 trim4 trim5 nbias trim_dac

* Sparse 1.3, 200 iterations a point as in the channel's decks, and 1 TOhm from every node to
* ground. With the string's foot, the bypassed segments' inner nodes gave singular-matrix
* warnings and the sweep lost its operating point at ff_cold, nominal at t = +12 (three pins
* change at once) and on a mismatch sample, with KLU even at t = 0. The shunts carry under 1 pA
* against the string's 0.5 uA; the resistances moved by under 1e-5 of themselves.
.option reltol=1e-4 itl2=200 rshunt=1e12

.control
set num_threads=1
dc Vindex 0 63 1

* CODE FROM THE DRIVEN PINS
let bits = v(trim0_source) + 2*v(trim1_source) + 4*v(trim2_source) + 8*v(trim3_source) + 16*v(trim4_source)
let code = (bits - 32*v(trim5_source))/v(vdd)
let resistance = v(rtb)/i(Vsense)
setscale code
wrdata trim_dac.txt resistance
.endc
.end
