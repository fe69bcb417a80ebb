* CHANNEL UNDER TEST, 1 pF ON EACH OUTPUT
.include $ROOT/circuits/lithe_gain.spice
Xdut vdd 0 ibias vmid vctl speed en inp inn outp outn lithe_gain
Cloadp outp 0 1p
Cloadn outn 0 1p
