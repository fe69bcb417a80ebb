lithe_gain supply: supply to differential and common-mode output at 10 kHz, maximum gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vctl dc = 0.5

* AC ON VDD ALONE
* VMID, VCTL and the inputs keep their own sources, so only the channel sees the
* supply move. IBIAS hangs from VDD through its 500 MOhm, as in the pin table.
alter @vinp[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10k 10k
let differential_db = db(v(outp) - v(outn))
let common_db = db((v(outp) + v(outn))/2)
echo "differential_db = $&differential_db"
echo "common_db = $&common_db"
.endc
.end
