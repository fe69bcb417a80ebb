* CHANNEL UNDER TEST, 1 pF ON EACH OUTPUT
.include $ROOT/circuits/lithe_gain.spice
Xdut vdd 0 ibias vmid vctl speed en inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 lithe_gain
Cloadp outp 0 1p
Cloadn outn 0 1p
