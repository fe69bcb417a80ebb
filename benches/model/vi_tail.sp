model block run: vi_tail, its output lines against VEXP, and the diodes that read them

* SUPPLY
Vdd vdd 0 {vdd}

* NBIAS
* held at the level that vi_ctrl's master gives it in its own run
Vnbias nbias 0 {nbias_level}

* VEXP FROM THE CORE
Vexp vexp_source 0 0.2
Rexp vexp_source vexp 10k

Xtail vdd 0 nbias vexp psrc ntail rtb vdd 0 vi_tail
Xtrim vdd 0 rtb 0 0 0 0 0 0 nbias trim_dac ; t = 0
* gates of the gain cell's sources and tail legs
Cpsrc psrc 0 200f
Cntail ntail 0 100f

* LINE READERS
* Copies of the PSRC and NTAIL diodes of vi_tail, which the gain cell's fixtures
* repeat, turn each line voltage back into the current that it carries.
Iread_p read_p 0 1u
XMread_p read_p read_p vdd vdd sg13_hv_pmos w=4u l=8u m=2 mm_ok=0
Iread_n vdd read_n 1u
XMread_n read_n read_n 0 0 sg13_hv_nmos w=4u l=8u mm_ok=0

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
dc Vexp 0.02 0.9 0.01
let psrc_voltage = v(psrc)
let ntail_voltage = v(ntail)
wrdata vi_tail.txt psrc_voltage ntail_voltage
dc Iread_p 10n 5u 10n
let psrc_reader = v(read_p)
wrdata psrc_reader.txt psrc_reader
dc Iread_n 10n 5u 10n
let ntail_reader = v(read_n)
wrdata ntail_reader.txt ntail_reader
.endc
.end
