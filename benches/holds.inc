* DEAD-STATE HOLDS
* Each switch holds one loop in its zero-current state through the operating point and lets go
* at hold_until: the core with its M5, M6 gate at VDD, and the NTAIL copy with its cascode gate
* at VDD and NTAIL at VSS, and vi_ctrl's scale servo with its follower's gate at VSS, so Ib, both
* tails and the bias-present line are off. dead_core, dead_copy and dead_servo select them; a deck
* that sets no dead_servo holds the servo in no test.
Vhold_core hold_core 0 pwl(0 {dead_core} {hold_until} {dead_core} {hold_until + 10n} 0)
Shold_core vdd xdut.xcore.g56 hold_core 0 hold
Vhold_copy hold_copy 0 pwl(0 {dead_copy} {hold_until} {dead_copy} {hold_until + 10n} 0)
Shold_copy vdd xdut.xtail.cascode hold_copy 0 hold
Shold_tail xdut.ntail 0 hold_copy 0 hold
Vhold_servo hold_servo 0 pwl(0 {dead_servo} {hold_until} {dead_servo} {hold_until + 10n} 0)
Shold_servo xdut.xctrl.sgate 0 hold_servo 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
