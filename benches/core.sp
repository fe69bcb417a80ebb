pexp_core alone, VEXP against x from -0.42 to +0.42

* SUPPLY
Vdd vdd 0 {vdd}

* INPUT CURRENTS
* IP + IX = 1 uA, split by x, which is the voltage of xnode
Vx xnode 0 0
Bip vdd vexp i = 0.5u * (1 + v(xnode))
Rip vdd vexp 500meg
Bix vdd ix i = 0.5u * (1 - v(xnode))
Rix vdd ix 500meg

* CORE
* BIAS-PRESENT LINE
* vi_ctrl's line: 1 uA into its PMOS diode, which holds the core's series PMOS on.
Ibp bp 0 1u
XMbpd bp bp vdd vdd sg13_hv_pmos w=1u l=4u
Xcore vdd 0 vexp ix 0 bp pexp_core

* VI_TAIL INPUT DEVICE
Btail tail 0 v = v(vexp) + 0.7
Vfold fold 0 0.3
Xload fold vexp tail tail sg13_hv_pmos w=16u l=4u

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vexp) v(ix)
dc Vx -0.42 0.42 0.01
let vexp_low = 1e6
let vexp_high = 1e6
let vexp_mid = 1e6
let span_db = -1e6
let points = length(v(vexp))
if points = 85
  let vexp_low = v(vexp)[0]
  let vexp_mid = v(vexp)[42]
  let vexp_high = v(vexp)[84]
  if vexp_low > 0
    let span_db = 20 * log10(vexp_high / vexp_low)
  end
end
echo "span_db = $&span_db"
echo "vexp_low = $&vexp_low"
echo "vexp_mid = $&vexp_mid"
echo "vexp_high = $&vexp_high"
.endc
.end
