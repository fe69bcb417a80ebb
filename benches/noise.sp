lithe_gain noise: input-referred, 1 kHz to 1 MHz, maximum gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
optran 0 1 1 100n 200u 0
alter vctl dc = 0.5

* Vinp drives INP and, through Einn, INN in antiphase, so one volt on vinp is two
* volts differential and the noise referred to vinp is half the differential figure.
* The AC drive of 0.5 V on vinp is 1 V differential, so gain is the differential gain.
ac lin 1 10k 10k
let gain = db(v(outp) - v(outn))
noise v(outp, outn) vinp dec 20 1k 1meg 1
setplot noise2
let input_uvrms = 2*inoise_total*1e6
let output_uvrms = onoise_total*1e6
echo "input_uvrms = $&input_uvrms"
echo "output_uvrms = $&output_uvrms"
echo "gain_db = $&ac1.gain"

* DENSITY CURVE
setplot noise1
let density = 2*inoise_spectrum
wrdata noise_density.txt density
.endc
.end
