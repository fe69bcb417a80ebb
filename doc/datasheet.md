# lithe-gain datasheet

lithe-gain is a baseband variable-gain amplifier for the receiver of a wake-up radio, on IHP SG13G2. Its gain in decibels is a straight line against one control voltage, over at least 14 dB at every corner, and the channel draws 100 uW at 3.3 V in its wide mode at maximum gain. It runs from 3.0 to 3.6 V over -40 to 85 C, takes its bias from one 1 uA reference current, and is built from sg13_hv MOS devices, rppd resistors and cap_cmim capacitors only. A six-bit gain trim, set once at test, puts the gain at mid control within 0.3 dB of 8.0 dB at 27 C at the supply used at test.

The gain law comes from a MOS pseudo-exponential function generator (W. Liu and S.-I. Liu, "CMOS exponential function generator", Electronics Letters, 2003). A degenerated NMOS pair turns VCTL - VMID into the currents Ib + Iin and Ib - Iin, with x = Iin/Ib. Two triode NMOS devices, with their drain voltages held equal and one gate driven by a PMOS square-law converter, return VEXP = VS·(1 + x)/(1 - x), which stays close to VS·exp(2x) for |x| up to about 0.5. An OTA forces VEXP across the rppd resistor RT, so the exponential current is IE = VEXP/RT. Copies of IE set the tail of a weak-inversion NMOS pair and the current sources beside its diode loads, so the pair's gain is a ratio of currents, IT/(2·IL), and follows VEXP. Source followers drive the outputs.

## Block diagram

```
 VCTL VMID IBIAS
   |    |    |          IP: (Ib+Iin)/2  +-----------+  VEXP   +----------+  NTAIL, PSRC
 +-v----v----v--+  -------------------->| pexp_core |-------->| vi_tail  |-------------+
 |   vi_ctrl    |  IX: (Ib-Iin)/2       | triode    |         | OTA + RT |             |
 | pair + bias  |  -------------------->| pair, PMOS|         +----------+             |
 +------+-------+                       | converter |                                  v
        | NBIAS                         +-----------+     INP,INN  +-----------+  GP,GN  +---------+  OUTP,OUTN
        +--------------------------------------------------------->| gain_cell |-------->| out_buf |----> 1 pF each
                                                         SPEED --->|           |  SPEED->|         |
                                                                   +-----------+         +---------+
```

The SPEED pin scales the gain cell's tail, its loads and the buffer's current by four together, so the gain stays put between the modes and only the bandwidth and the current change. The gain-trim DAC trim_dac hangs below RT in vi_tail, from the node RTB to VSS.

The law's scale is RD·Ib, where RD is the control pair's degeneration and Ib its tail current. vi_ctrl makes Ib from VMID: a servo holds VMID across RB, an rppd of sixteen of RD's seven unit segments, so RD·Ib = VMID·RD/RB, a ratio of matched resistors times the mid-rail. The span and the law error then follow neither IBIAS nor the sheet resistance, but they do follow VDD through VMID. IBIAS still sets the gain cell's load current IL, the OTA, servo and buffer currents, and so the absolute gain before trim.

## Pins

| pin | type | direction | range | source or load |
|---|---|---|---|---|
| VDD | supply | in | 3.0 to 3.6 V | |
| VSS | ground | in | 0 V | |
| IBIAS | analog current | in | 1.0 uA sunk by the IP; the law rows hold at 0.9 and 1.1 uA (law_ibias_error, law_ibias_span) | a current source from VDD, output resistance at least 500 MOhm |
| VMID | analog voltage | in | VDD/2; the law's scale is proportional to it, and the span at ff_hot falls 0.16 dB for each 1 % that VMID is high (15.16 against 15.32 dB, law testbench with VMID moved 1 %, extracted core) | source resistance at most 10 kOhm; loaded by gates only (the control pair, the servo's input) and the VCTL pull |
| VCTL | analog voltage | in | VMID - 0.5 V to VMID + 0.5 V | source resistance at most 10 kOhm; pulled to VMID inside by about 1.1 MOhm |
| SPEED | static logic | in | VSS (low power) or VDD (wide) | pulled down inside by about 50 nA |
| EN | static logic | in | VSS (power-down) or VDD (on) | held low inside by a keeper that lets go once the pin is driven high; 1 kOhm source in the testbenches |
| INP, INN | analog voltage | in | common mode VMID | 1 kOhm source each in the testbenches |
| OUTP, OUTN | analog voltage | out | common mode about 1.2 to 2.0 V | 1 pF to VSS each |
| TRIM0 to TRIM5 | static logic | in | VSS or VDD, the gain code t in two's complement, TRIM5 the sign | each held low inside by a keeper that lets go once the pin is driven high; 1 kOhm source in the testbenches |

The gain rises with VCTL. An open VCTL gives mid gain, an open SPEED gives low-power mode, an open EN gives power-down and open TRIM pins give the untrimmed gain (t = 0). The VCTL pull loads VMID, so a VMID taken from a high-impedance divider moves with VCTL and shrinks the span. With a 5 MOhm VMID source the span fell to 2.9 dB at tt (law testbench, schematic, run once by hand on a copy of the testbench), which is why both sources are limited to 10 kOhm.

## Default conditions

Every figure below is taken at these conditions unless its row says otherwise.

| condition | value |
|---|---|
| supply | 3.3 V |
| temperature | 27 C |
| process | typical MOS, resistors and capacitors (tt) |
| IBIAS | 1.0 uA, from VDD through a source with 500 MOhm in parallel |
| VMID | VDD/2 through 10 kOhm |
| VCTL | VMID + 0.5 V (maximum gain) for bandwidth, noise and power |
| SPEED | VDD through 1 kOhm (wide mode) |
| EN | VDD through 1 kOhm (on) |
| TRIM0 to TRIM5 | VSS through 1 kOhm (t = 0), except in the trim rows |
| inputs | differential about VMID, 1 kOhm each side |
| load | 1 pF from each output to VSS |

The other corners are ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with the resistors and capacitors at their worst-case corner for ss and their best-case corner for ff.

## Results

A figure is marked by where it comes from:

- **extracted**: the whole channel with pexp_core and vi_tail simulated from their extracted layouts (Magic, capacitance only) and the other three blocks from their schematics with estimated wire loads. signoff labels such a mixed run "schematic".
- **schematic**: block runs on schematics alone.
- **model**: the Python gain-law model, built from block runs at the same corner.

The runs are named as follows.

| run | command |
|---|---|
| CI | `.ci/run` on a clean clone, 2026-12-21, on the channel with the law's scale from VMID (commit 8ea009f), which runs `signoff run` on every configuration in signoff/ and passed; the figures are in its build/signoff/NAME/ |
| startup-schematic | `make startup-schematic`: `signoff run signoff/extra/schematic_startup.toml`, the start-up row and its planted fault with every block from its schematic |
| plots | `make plots`: `signoff sim signoff/lithe_gain.toml law bandwidth noise --samples 0` at the five corners, no mismatch |
| spread | `make spread`: the law testbenches at ff_hot, ss_cold, ss at 3.6 V and 85 C and ff at 3.0 V and -40 C, the trim's sampled rows and the held-code gain at ff_cold and ff_hot on 100 mismatch samples of seed 7, recorded in the mismatch record |
| model-spread | `make model-spread`: block runs on 40 mismatch samples and 10,000 drawn channels at ff_hot and ss_cold, recorded in the model's spread record |
| drift | `make drift`: `signoff run signoff/extra/drift.toml`, the model testbench at six temperatures, typical process, 3.3 V |

Rows with mismatch hold CI's fixed draw of 20 samples at every corner. The worst figure is over the five corners and, where there are samples, over the samples.

| parameter | limit | typical | worst | where | source | run |
|---|---|---|---|---|---|---|
| gain span over the control range, wide mode | at least 14 dB | 17.78 dB (mean) | 14.78 dB | ff_hot, sample 7 | extracted | CI |
| gain span, mean less 3 sigma | at least 14 dB | | 14.39 dB | ff_hot | extracted | CI |
| law error from the best line, wide mode, before trim | at most 1.0 dB | 0.34 dB (mean) | 0.75 dB | ss_cold, sample 4 | extracted | CI |
| law error, mean plus 3 sigma | at most 1.0 dB | | 0.74 dB | ss_cold | extracted | CI |
| gain span, low-power mode | at least 14 dB | 17.96 dB (mean) | 15.00 dB | ff_hot, sample 7 | extracted | CI |
| gain span, low-power mode, mean less 3 sigma | at least 14 dB | | 14.52 dB | ff_hot | extracted | CI |
| law error, low-power mode | at most 1.0 dB | 0.33 dB (mean) | 0.74 dB | ss_cold, sample 4 | extracted | CI |
| law error, low-power mode, mean plus 3 sigma | at most 1.0 dB | | 0.75 dB | ss_cold | extracted | CI |
| -3 dB bandwidth at maximum gain into 1 pF, wide mode | at least 1.5 MHz | 2.41 MHz | 2.05 MHz | ss_hot | extracted | CI |
| -3 dB bandwidth at maximum gain into 1 pF, low-power mode | at least 300 kHz | 700 kHz | 586 kHz | ss_hot | extracted | CI |
| input-referred noise, 1 kHz to 1 MHz, maximum gain, wide mode | at most 100 uVrms | 22.7 uVrms | 29.9 uVrms | ss_hot | extracted | CI |
| supply power, wide mode, maximum gain, IBIAS included | at most 170 uW | 99.6 uW | typical only | tt | extracted | CI |
| supply power, low-power mode, maximum gain | none | 78.5 uW | 113.2 uW | ff_cold | extracted | CI |
| supply power, low-power mode, mid gain | none | 52.6 uW | 74.4 uW | ff_cold | extracted | CI |
| phase margin of the vi_tail loop | at least 60 deg | 74.9 deg | 66.6 deg | ff_hot | extracted | CI |
| start-up after a 10 us or 1 ms VDD ramp, and from the dead core and the dead NTAIL copy | at most 100 us | 22.1 us | 23.4 us | ss_cold | extracted | CI |
| start-up with VMID arriving 50 us after VDD | at most 100 us | | 24.0 us | ss_cold (run at ss_cold and ff_cold) | extracted | CI |
| start-up, every block from its schematic | at most 100 us | 21.3 us | 25.1 us | ff_hot | schematic | startup-schematic |
| channel span in a 100 kHz transient, five control points | at least 14 dB | 17.66 dB | 15.32 dB | ff_hot | extracted | CI |
| supply current with EN low | at most 100 nA | 5.5 nA | 5.5 nA | tt | extracted | CI |
| supply current with EN high and IBIAS absent | at most 100 nA | 9.1 nA | 22.0 nA | ff_hot | extracted | CI |
| wake-up from EN rising and from the dead core, NTAIL copy and scale servo | at most 50 us | 21.5 us | 23.2 us | ss_cold | extracted | CI |
| gain step between the modes (stretch) | at most 0.5 dB | 0.14 dB | 0.17 dB | ff_cold | extracted | CI |
| THD at 100 mVpp differential out, 100 kHz, mid gain (stretch) | at most -40 dB | -46.5 dB | -29.5 dB, missed | ss_cold | extracted | CI |
| VDD to output common mode at 10 kHz | none | -1.45 dB | -1.32 dB | over the corners | extracted | CI |
| VCTL input capacitance at mid control | none | 152.7 fF | 153.8 fF | over the corners | extracted | CI |
| model's agreement with the channel's gain, five control points | at most 0.4 dB | 0.006 dB | 0.014 dB | ff_cold | model against extracted | CI |
| model's prediction of the channel's gain with the code moved to t = +31 and only Rtrim moved in the model | at most 0.4 dB | 0.033 dB | 0.060 dB | ss_hot | model against extracted | CI |
| gain span with IBIAS at 1.1 uA | at least 15.0 dB | | 15.35 dB | ff_hot (run at ss_hot and ff_hot) | extracted | CI |
| law error with IBIAS at 0.9 uA | at most 0.7 dB | | 0.49 dB | ss_cold (run at ss_cold and ff_cold) | extracted | CI |
| law error at ff, 3.0 V, -40 C; span at ss, 3.6 V, 85 C | at most 0.7 dB; at least 15.0 dB | | 0.43 dB; 15.24 dB | those two corners | extracted | CI |
| phase margin of the scale servo | at least 60 deg | 75.8 deg | 72.9 deg | ff_hot | extracted | CI |
| scale servo's static error, RB's top less VMID, mean plus and less 3 sigma of 20 samples | within ±2 mV | -0.02 mV (mean), sigma 0.58 mV | -1.89 mV | ss_cold | schematic (vi_ctrl alone) | CI |
| law error, mean plus 3 sigma of 10,000 drawn channels | at most 1.0 dB | | 0.66 dB | ss_cold | model | model-spread |
| gain span, mean less 3 sigma of 10,000 drawn channels | at least 14 dB | | 14.65 dB | ff_hot | model | model-spread |
| law error, mean plus 3 sigma of 100 samples of seed 7 | at most 1.0 dB | | 0.74 dB | ff, 3.0 V, -40 C | extracted | spread |
| gain span, mean less 3 sigma of 100 samples of seed 7 | at least 14 dB | | 14.47 dB | ss, 3.6 V, 85 C | extracted | spread |

The stretch row for THD is missed at ss_cold only, at t = 0. There the gain at mid control is too low to reach 100 mVpp out from the testbench's largest input, and the gain cell has left its linear point. At the code found by the trim it is met at every corner (section Gain trim). The gain at mid control is about 1.7 dB lower than in the first signed-off channel at every corner, because M1 and M2 of the core were widened to keep VEXP clear of the triode pair's runaway at ff_hot; the span is unchanged.

### Power-down

Power-down works as follows. With EN low, vi_ctrl cuts the bias master from IBIAS and holds NBIAS at VSS, which turns off every NBIAS copy. The IBIAS pin then sinks nothing and rises to VDD. ENN opens the switch of the core's converter, replica and start-up reference, turns off vi_tail's second stage and holds NTAIL and the OTA output at VSS, and ENP holds PSRC and the OTA's first-stage output at VDD. With IBIAS absent and EN high, NBIAS falls to VSS: NBIAS feet below RB, below the trim string and below the bias-present line stop the servo's Ib, IE and the line. The core's supply passes through a PMOS whose gate is that line, a copy of Ib into a PMOS diode with a weak pull-up, so the core has no supply until Ib flows and waits for the servo at every wake-up. The channel then draws 7.8 to 22.0 nA over the corners (row bias_absent_current, CI).

The integrator's figures that need mismatch samples or long transients come from `make characterise` (the characterisation record, extracted core, 20 mismatch samples where marked), made again on the channel with the scale from VMID (4 minutes, 23 CPU-minutes, SIGNOFF PASS). The offset's sigma at tt is 1.62 mV against 1.35 mV in the run before the servo; a sigma from 20 samples is uncertain by about 16 %, and no run separated the servo's own share.

| parameter | typical (tt) | range over the corners |
|---|---|---|
| input-referred offset at mid gain, wide mode, mean of 20 samples | 0.25 mV | 0.18 to 0.37 mV |
| sigma of the input-referred offset, 20 samples | 1.62 mV | 1.22 to 2.41 mV |
| VDD to differential output at 10 kHz, maximum gain, worst sample | -53.8 dB (sample 1) | -98.2 to -46.7 dB |
| settling of the gain to 0.1 dB after a full-range VCTL step up | 13.8 us | 12.9 to 14.4 us |
| settling of the gain to 0.1 dB after a full-range VCTL step down | 26.7 us | 23.4 to 32.5 us |
| differential output at 1 % THD, 100 kHz, mid gain | 145 mVpp | 51 to 221 mVpp |
| differential output at 1 % THD, 100 kHz, maximum gain | 136 mVpp | 117 to 158 mVpp |

### The model against the transistors

The model testbench makes one run of each block alone at the corner (vi_ctrl, pexp_core, vi_tail, gain_cell and out_buf), fits each block's law, builds the channel's gain from them, and simulates the whole channel at five control points. The largest difference at each corner in the CI run was:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| agreement (dB) | 0.007 | 0.010 | 0.009 | 0.009 | 0.008 |

A wiring slip at the top level, with vi_ctrl's IP and IX swapped on their way to the core, leaves every block run as it was but moves the agreement to 15.7 to 21.2 dB over the corners (planted fault, caught in the CI run).

## Gain over corners

The gain law is straight at every corner, but its absolute level at t = 0 moves. The table gives the nominal gain at the ends and the middle of the control range (`make plots`, extracted, no mismatch, on the channel with the scale from VMID). The trim-code record reads the same gain at mid control at t = 0 within 0.01 dB at every corner (6.32, 2.55, 4.14, 7.77 and 9.36 dB).

| corner | VCTL = VMID - 0.5 V | VCTL = VMID | VCTL = VMID + 0.5 V | span |
|---|---|---|---|---|
| tt | -2.61 dB | 6.32 dB | 15.05 dB | 17.7 dB |
| ss_cold | -7.93 dB | 2.55 dB | 13.20 dB | 21.1 dB |
| ss_hot | -5.47 dB | 4.14 dB | 13.62 dB | 19.1 dB |
| ff_cold | -0.58 dB | 7.77 dB | 15.85 dB | 16.4 dB |
| ff_hot | 1.53 dB | 9.36 dB | 16.85 dB | 15.3 dB |

With the scale taken from VMID the span follows VDD, not the sheet resistance: it is widest with the 3.0 V corners, where VMID and so RD·Ib are smallest, and shortest with the 3.6 V corners, the reverse of the channel whose Ib was a copy of IBIAS (17.4, 15.6, 21.0 and 18.9 dB at ss_cold, ss_hot, ff_cold and ff_hot). The gain at mid control moves by 6.8 dB over the corners, from 2.55 dB at ss_cold to 9.36 dB at ff_hot. In the first signed-off channel it moved by 7.2 dB, and the exponential current at mid control from 0.34 uA to 0.88 uA (8.4 dB), because VEXP there follows the core's VS = 2(Kp/Kn)(VDD/2 - |VTp|) and RT is 16 % lower at ff_hot, while the gain cell's loads took back about 1.2 dB (model testbench); those currents were not measured again on this channel. The gain trim below takes up this spread once, at test. Over temperature at typical process and 3.3 V the gain rises with temperature, by 2.2 dB at the bottom of the control range, 1.6 dB at mid control and 0.8 dB at the top between -40 and 85 C (`make drift` on the channel with the scale from VMID at t = 0, model, agreeing with the channel within 0.008 dB at each temperature), against 2.5, 1.6 and 0.6 dB before the scale came from VMID and 3.2, 2.3 and 1.2 dB before the trim's foot. The model's span there falls from 18.5 dB at -40 C to 17.0 dB at 85 C: the scale no longer follows rppd's temperature coefficient, and what remains is the weak-inversion share of the control pair, which follows UT.

## Gain trim

trim_dac is a string of 63 equal rppd units (1 um by 18.3 um, about 4.8 kOhm each) below RT, grouped into binary segments of 1 to 32 units, and closed to VSS through an NMOS held on by VDD (the foot, about 45 kOhm at tt and 27 C). Each segment is bypassed by an NMOS switch whose width goes as the inverse of the segment's length, so every switch is the same share of its segment (about 1 %) and the weights stay binary. RT above the string is 105 kOhm, so that RT, the foot and the string at t = 0 add up to the untrimmed RT at 27 C and every row judged at t = 0 sees the same IE there. The code t on TRIM5 to TRIM0 is two's complement. The string holds 31 - t units, so IE = VEXP/(RT + Rtrim(t)) and the gain rises with t, by about 0.09 dB a code at t = -32 and 0.25 dB at t = +31.

The foot's resistance follows the channel's mobility, 27 % lower at -40 C and 26 % higher at 85 C than at 27 C, so it raises IE in the cold and lowers it in the heat, against the gain's own drift, which a code found once cannot follow. Its spread over process and supply is a constant in dB that the search takes up.

A die is trimmed once, at 27 C, at its own process and supply: the code whose gain at mid control is nearest 8.0 dB over all 64 is found, and it is then held over temperature. The found code holds its gain only at that supply. The gain at a held code moves with VDD, since VEXP follows the core's VS = 2(Kp/Kn)(VDD/2 - |VTp|), so a die is trimmed at the supply that it runs from, and the held-code figures below do not cover a change of supply: no trim row or record moves the supply after the search, so how far the gain then moves was not run and is not given here. The trim rows hold the search, the range, the steps and the law at the found code.

| parameter | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| untrimmed gain at mid control, 27 C | | 6.32 dB | 3.42 dB | 3.42 dB | 8.74 dB | 8.74 dB |
| found code t | | +12 | +27 | +27 | -6 | -6 |
| gain at 27 C with the found code, less 8.0 dB | within ±0.3 dB | +0.07 dB | +0.01 dB | +0.01 dB | -0.01 dB | -0.01 dB |
| the same over 20 mismatch samples | within ±0.3 dB | | -0.09 to +0.11 dB | | | -0.05 to +0.05 dB |
| gain at the corner's temperature with the code held, less 8.0 dB | within ±1.5 dB | +0.07 dB | -0.54 dB | +0.45 dB | -1.02 dB | +0.64 dB |
| the same over 20 mismatch samples | within ±1.5 dB | | -0.73 to -0.41 dB | +0.37 to +0.57 dB | -1.14 to -0.93 dB | +0.58 to +0.73 dB |
| range below t = 0 (t = -32), 27 C | at most -3.0 dB | -3.44 dB | -3.44 dB | -3.44 dB | -3.42 dB | -3.42 dB |
| range above t = 0 (t = +31), 27 C | at least 3.5 dB | 5.53 dB | 5.54 dB | 5.54 dB | 5.50 dB | 5.50 dB |
| smallest and largest step between adjacent codes, 27 C | positive, at most 0.3 dB | 0.089 to 0.246 dB | 0.089 to 0.246 dB | 0.089 to 0.246 dB | 0.089 to 0.245 dB | 0.089 to 0.245 dB |
| span at the found code | at least 14 dB | 17.53 dB | 20.77 dB | 18.76 dB | 16.48 dB | 15.37 dB |
| law error at the found code | at most 1.0 dB | 0.34 dB | 0.42 dB | 0.38 dB | 0.30 dB | 0.28 dB |
| THD at 100 mVpp out, mid gain, found code (stretch) | at most -40 dB | -59.5 dB | -45.7 dB | -62.2 dB | -42.5 dB | -62.1 dB |

ss_cold and ss_hot share the process and supply at 27 C, and so do ff_cold and ff_hot, so their searches are the same. The nominal figures are extracted (pexp_core and vi_tail from their layouts, trim_dac from its schematic), from the trim_law testbench (`signoff sim signoff/lithe_gain.toml trim_law`, the run that CI makes). The first sampled row comes from the trim testbench with CI's 20 mismatch samples at 27 C (`signoff sim signoff/lithe_gain.toml trim`), the second from the trim_law testbench on the same samples at the corner's temperature (`make trim-held`). With mismatch the carry step (t = -1 to 0, where every pin changes) reads 0.125 to 0.137 dB (mean less 3 sigma 0.121 dB) and the top step (t = +30 to +31) 0.236 to 0.251 dB (mean plus 3 sigma 0.257 dB) over the samples at ss_cold and ff_hot, and the residual's mean plus and less 3 sigma stays within -0.19 and +0.22 dB (CI).

A trim made once at 27 C cannot remove all the drift over temperature. At the corners' own temperatures the held code misses 8.0 dB by up to 1.02 dB (ff_cold) nominal (CI), because VEXP follows the core's VS = 2(Kp/Kn)(VDD/2 - |VTp|) while IL does not, and the foot takes back only part of it. Over CI's 20 mismatch samples at the four corners away from 27 C the held figure stays within -1.14 and +0.73 dB, and its mean less 3 sigma at ff_cold is -1.18 dB and its mean plus 3 sigma at ff_hot +0.78 dB (`make trim-held` on the channel with the scale from VMID, extracted core); on the wider draw of the mismatch record (100 samples of seed 7 at ff_cold and ff_hot, `make spread`) the worst sample reads -1.18 dB, the mean less 3 sigma at ff_cold -1.20 dB and the mean plus 3 sigma at ff_hot +0.78 dB. Before the foot the held code missed by up to 1.36 dB, and two of the 20 samples at ff_cold fell below -1.5 dB (design failures, "Held-code gain at ff_cold misses with mismatch"). A gain that holds over temperature needs IL to follow VS/RT.

Gain at mid control against the code at tt, 27 C (`make trim-codes`, extracted core, nominal):

| t | -32 | -24 | -16 | -8 | -1 | 0 | +8 | +16 | +24 | +30 | +31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 2.88 | 3.62 | 4.43 | 5.32 | 6.19 | 6.32 | 7.44 | 8.74 | 10.26 | 11.60 | 11.85 |

The vi_tail loop keeps a phase margin of at least 67.1 deg (ff_hot) over t = -32 at the lowest VEXP and t = +31 at the highest, which bound the IE of every found code (loop testbench, CI). The whole table of the 64 codes at each corner's own temperature is in the trim-code record (`make trim-codes`).

## Curves

![gain against control](gain_law.png)

![law error](law_error.png)

![frequency response](frequency_response.png)

![input noise density](noise_density.png)

The first four curves come from the plots run. The mismatch spread below sets the model's 10,000 drawn channels and its 40 block samples beside the transistors' own 100 samples of the spread run, at the corners where the span and the law error are worst.

![mismatch spread](model_spread.png)

![gain drift](drift.png)

## Layout

pexp_core and vi_tail, with RT and the Miller capacitor, are drawn from the kit's PCells with their matched groups common-centroid or interleaved with dummies. Both have zero DRC errors and match their schematics in LVS (CI).

| block | area | wiring capacitance (Magic, C only) |
|---|---|---|
| pexp_core | 21,082 um2 | 761 fF |
| vi_tail | 17,546 um2 | 605 fF |

![pexp_core](pexp_core_layout.png) ![vi_tail](vi_tail_layout.png)

## Limits of use

- The process specification (SG13G2 Process Specification, section 1) gives the thick-oxide sg13_hv devices for a 3.3 V supply, with a drain-source breakdown of at least 5.3 V for the NMOS and 5.3 V in magnitude for the PMOS, and names no other gate limit. At the top of the supply range, 3.6 V, the speed and enable inverters, the leg switches of gain_cell and out_buf, the power-down switches and clamps, and the core's supply switch see the full supply across their gates, and the EN keeper, the SPEED pull-down and the core's start-up devices see it from drain to source. This stress was not simulated or judged.
- The law error grows toward the cold corners at 3.0 V, where the scale from VMID is smallest and x reaches about 0.56 at the ends of the control range, and the curvature of (1 + x)/(1 - x) takes most of the 1.0 dB budget: its mean plus 3 sigma is 0.74 dB at ff, 3.0 V, -40 C on the wide draw of the mismatch record.
- The absolute gain at t = 0 moves over the corners as the section on gain over corners gives, and a trim made once at 27 C leaves its drift over temperature (section Gain trim). M1 and M2 of the core were widened to keep VEXP clear of the triode pair's runaway at ff_hot, which lowered the gain at every control voltage by about 1.7 dB against the first signed-off channel, with the span unchanged.
- The trim code holds its gain only at the supply at which it was found, so a die is trimmed at the supply that it runs from (section Gain trim).
- The records of the sections Gain over corners and Gain trim (`make trim-held`, `make trim-codes`, `make drift`, `make plots`), the mismatch record (`make spread`), the model's spread, the crossed-corner run (`make crossed`) and the characterisation run were made again on the channel with the scale from VMID; the results table above is from the CI run named there. The start-up on every block's schematic (`make startup-schematic`) was last run before the trim.
