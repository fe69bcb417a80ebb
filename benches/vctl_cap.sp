lithe_gain vctl_cap: input capacitance of VCTL at mid control
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

* PIN ADMITTANCE AT 100 kHz
* Vctl sits between VMID's source and the 10 kOhm, so its AC volt appears at the
* pin less the drop on the 10 kOhm. The current out of its positive node is the
* current into the pin.
alter @vinp[acmag] = 0
alter @vctl[acmag] = 1
ac lin 1 100k 100k
let admittance = -i(vctl)/v(vctl)
let cap_ff = imag(admittance)/(2*pi*100k)*1e15
let pull_mohm = 1/real(admittance)/1e6
echo "pull_mohm = $&pull_mohm"

* The pull to VMID must show as a positive real part and the capacitance as a
* positive imaginary part, or the current was not read from the pin, and no
* capacitance is printed.
if real(admittance) > 0 and cap_ff > 0
  echo "cap_ff = $&cap_ff"
else
  echo "no capacitance: the pin admittance is not that of a pull and a capacitor"
end
.endc
.end
