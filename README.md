# lithe-gain

lithe-gain is a baseband variable-gain amplifier for the receiver of a wake-up radio, on IHP SG13G2. Its gain in decibels is a straight line against one control voltage, over more than 14 dB, and the whole channel draws under 170 uW from 3.0 to 3.6 V over -40 to 85 C. It uses sg13_hv MOS devices, rppd resistors and cap_cmim capacitors only.

The gain law comes from a MOS pseudo-exponential function generator (W. Liu and S.-I. Liu, "CMOS exponential function generator", Electronics Letters, 2003, equations (1) to (9) and Fig. 2). Two triode NMOS devices have their drain voltages held equal by a saturated pair, and a PMOS square-law converter drives the gate of one of them, so the core's output voltage follows (1 + x)/(1 - x), which stays close to exp(2x) for |x| up to about 0.5.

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

A source-degenerated NMOS pair turns VCTL - VMID into Ib + Iin and Ib - Iin, with x = Iin/Ib. Ib is VMID across RB, an rppd of sixteen of the degeneration RD's seven unit segments, held there by a servo in vi_ctrl, so the law's scale RD·Ib = VMID·RD/RB follows neither IBIAS nor the sheet resistance. The core returns VEXP = VS·(1 + x)/(1 - x). A two-stage Miller OTA forces VEXP across the rppd resistor RT, so the exponential current is IE = VEXP/RT. Copies of IE form the tail of a weak-inversion NMOS pair and the PMOS current sources beside its diode-connected PMOS loads, whose own current IL comes from IBIAS. The gain is therefore a ratio of currents, IT/(2·IL) times a constant, and follows VEXP. NMOS source followers drive the outputs. The speed pin scales the tail, load and buffer currents by four together, so the gain does not move between the modes.

## Results

The figures below are from one clean-clone run of `.ci/run` on this machine (2026-12-21) on the channel with the law's scale taken from VMID (commit 8ea009f), which ran `make` and then `signoff run` on every configuration in signoff/ and passed in 9.7 minutes and 56.4 CPU-minutes, user plus system (55.4 + 1.0), with nothing else running. pexp_core and vi_tail are simulated from their extracted layouts (Magic, capacitance only) and the other four blocks from their schematics with estimated wire loads; signoff labels such a mixed run "schematic". Rows with mismatch hold CI's fixed draw of 20 samples at every corner. The specification's rows run at t = 0. Every configuration ended SIGNOFF PASS.

| row | limit | worst, where | status in that run |
|---|---|---|---|
| gain_span, 20 samples a corner | at least 14 dB | 14.78 dB wide, 15.00 dB low-power, ff_hot sample 7 | met |
| gain_span, mean less 3 sigma | at least 14 dB | 14.39 dB wide, 14.52 dB low-power, ff_hot | met |
| law_error, 20 samples a corner | at most 1.0 dB | 0.75 dB wide, 0.74 dB low-power, ss_cold sample 4 | met |
| law_error, mean plus 3 sigma | at most 1.0 dB | 0.74 dB wide, 0.75 dB low-power, ss_cold | met |
| bandwidth_wide | at least 1.5 MHz | 2.05 MHz, ss_hot | met |
| bandwidth_low_power | at least 300 kHz | 586 kHz, ss_hot | met |
| noise | at most 100 uVrms | 29.9 uVrms, ss_hot | met |
| power (tt only) | at most 170 uW | 99.6 uW | met |
| ota_stability | at least 60 deg | 66.6 deg, ff_hot | met |
| startup, also from the dead core and the dead NTAIL copy | at most 100 us | 23.4 us, ss_cold | met |
| function_typical, function_corners | at least 14 dB | 17.7 dB at tt, 15.32 dB at ff_hot | met |
| model_agreement | at most 0.4 dB | 0.014 dB, ff_cold | met |
| trim_model_agreement, code moved to t = +31 in the channel and only Rtrim in the model | at most 0.4 dB | 0.060 dB, ss_hot | met |
| off_current, EN low | at most 100 nA | 5.5 nA, tt | met |
| bias_absent_current, EN high, IBIAS absent | at most 100 nA | 22.0 nA, ff_hot | met |
| wake_up, from power-down and from the dead core, the dead NTAIL copy and the dead scale servo | at most 50 us | 23.2 us, ss_cold (from the dead servo 18.8 to 23.1 us) | met |
| trim_residual, 27 C at the corner's supply, nominal | within ±0.3 dB | +0.07 dB, tt | met |
| trim_residual_mismatch and its 3 sigma, 27 C, 20 samples at the ss_cold and ff_hot process and supply | within ±0.3 dB | -0.09 to +0.11 dB, 3 sigma -0.19 to +0.22 dB | met |
| trim_held, the code held at the corner's temperature and at the supply of its search, nominal | within ±1.5 dB | -1.02 dB, ff_cold | met; -1.14 to +0.73 dB over CI's 20 samples at the four corners away from 27 C (`make trim-held`) |
| trim_range_low, trim_range_high, 27 C | -3.0 dB, +3.5 dB | -3.42 dB and +5.50 dB, ff process at 3.6 V | met |
| trim_step, trim_step_size, every code at tt, and at every corner's process and supply | positive, at most 0.3 dB | 0.089 to 0.246 dB | met |
| trim_carry_step, trim_top_step and their 3 sigma, 20 samples | positive, at most 0.3 dB | 0.125 to 0.137 dB and 0.236 to 0.251 dB, 3 sigma 0.121 and 0.257 dB | met |
| trim_stability, t = -32 at the lowest IE and t = +31 at the highest | at least 60 deg | 67.1 deg, ff_hot | met |
| trim_span, trim_law_error at the found code | at least 14 dB, at most 1.0 dB | 15.37 dB at ff_hot, 0.42 dB at ss_cold | met |
| trim_thd at the found code (stretch) | at most -40 dB | -42.5 dB, ff_cold | met |
| mode_step (stretch) | at most 0.5 dB | 0.17 dB, ff_cold | met |
| thd (stretch) | at most -40 dB | -29.5 dB, ss_cold | missed |
| supply power, low-power mode, maximum gain (no limit) | | 78.5 uW at tt, 54.9 to 113.2 uW over the corners | recorded |
| supply power, low-power mode, mid gain (no limit) | | 52.6 uW at tt, 37.8 to 74.4 uW | recorded |
| VDD to output common mode at 10 kHz (no limit) | | -1.45 dB at tt, -1.61 to -1.32 dB | recorded |
| VCTL input capacitance (no limit) | | 152.7 fF at tt, 151.7 to 153.8 fF | recorded |
| law_ibias_span, IBIAS at 1.1 uA, ss_hot and ff_hot, nominal | at least 15.0 dB | 15.35 dB, ff_hot | met |
| law_ibias_error, IBIAS at 0.9 uA, ss_cold and ff_cold, nominal | at most 0.7 dB | 0.49 dB, ss_cold | met |
| law_crossed_error, ff at 3.0 V and -40 C; law_crossed_span, ss at 3.6 V and 85 C (signoff/lithe_gain_law_crossed.toml) | at most 0.7 dB, at least 15.0 dB | 0.43 dB, 15.24 dB | met |
| scale_stability, the scale servo's loop | at least 60 deg | 72.9 deg, ff_hot | met |
| scale_offset_3sigma, the servo's static error, RB's top less VMID, 20 samples a corner (vi_ctrl alone, schematic) | within ±2 mV at 3 sigma | -1.89 mV, ss_cold (sigma 0.57 to 0.58 mV) | met |
| startup_vmid_late, VMID 50 us after VDD, ss_cold and ff_cold | at most 100 us | 24.0 us, ss_cold | met |

The trim found t = +12 at tt, +27 at the ss process at 3.0 V and -6 at the ff process at 3.6 V, where the gain at t = 0 is 6.32, 3.42 and 8.74 dB at 27 C. A found code holds its gain only at the supply at which it was found, so a die is trimmed at the supply that it runs from (datasheet, section Gain trim). The gain at mid control is about 1.7 dB lower at t = 0 than in the first signed-off channel at every corner, because M1 and M2 were widened to keep VEXP clear of the triode pair's runaway at ff_hot. The span is unchanged. The 13 rows of the design review's block runs (signoff/lithe_gain_review.toml, schematic) were met at all five corners in the same run.

The planted faults were all caught in that run, and the start-up fault also on the schematic:

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| buffer_legs_from_inverter | out_buf's leg switches driven from the first speed inverter, so wide mode runs at low-power current | bandwidth_wide_typical, the same figure at tt beside bandwidth_wide | 0.85 MHz at tt (0.72 to 1.08 MHz over the corners when it ran on bandwidth_wide) |
| self_biased_cascode | vi_tail's NTAIL copy cascode fed from NTAIL again | startup | no start (1e6) at every corner, extracted in CI and on the schematic (`make startup-schematic`, run before the trim, SIGNOFF PASS) |
| converter_switch_missing | pexp_core's converter tied to VDD | off_current | 3.3 to 12.6 uA |
| trim_bits_swapped | TRIM0 and TRIM1 swapped where the channel connects trim_dac | trim_step, every code at tt | -0.24 dB |
| ip_ix_swapped | IP and IX swapped between vi_ctrl and the core | model_agreement_typical, the same figure at tt beside model_agreement | 17.8 dB at tt (15.4 to 21.2 dB over the corners when it ran on model_agreement) |
| tail_sinks_on_nbias | the control pair's tail sinks on NBIAS again, so Ib follows IBIAS | law_ibias_span | 14.04 dB at ss_hot |
| m4_diode_on_m3 | M4's diode drawn on M3 in pexp_core | core_span of pexp_core alone | -0.41 to 0.07 dB at every corner |
| gate_straps | crossed gate straps in the M1/M2 array of the pexp_core layout | LVS of pexp_core | mismatch |

### Crossed corners

The locked corners tie slow devices to the low supply and the high-resistance passives, and fast devices to the high supply and the low-resistance passives. `make crossed` runs each block's shortest testbench, the law and the start-up at six crossings inside the specification's ranges: ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and ss or ff devices with the opposite resistor and capacitor corner at either temperature. Every row held, without mismatch, with pexp_core and vi_tail extracted (`signoff run signoff/extra/crossed.toml` on the channel with the scale from VMID, SIGNOFF PASS, 4.2 minutes and 16 CPU-minutes). signoff noted that the start-up testbench's operating point converged at some of these corners only by its transient of 200 us. In that run the vi_ctrl sweep, which then took ngspice's default operating point, read x near ±1 at two crossings from a state where the servo had not settled; its figures below are from `signoff sim signoff/extra/crossed.toml vi_ctrl_sweep` after the deck was given the same transient (design failures, "x near 1 in the vi_ctrl sweep at two crossed corners"). The two crossings where the scale from VMID puts the span and the law error at their worst, ss at 3.6 V and 85 C and ff at 3.0 V and -40 C, are held in CI by signoff/lithe_gain_law_crossed.toml. The worst figures of the six crossings were:

| figure | limit | worst | where |
|---|---|---|---|
| law.span_db | at least 14 dB | 15.60 dB | ff, 3.6 V, 85 C, res wcs |
| law.error_db | at most 1.0 dB | 0.46 dB | ss, 3.0 V, -40 C, res bcs |
| core.span_db (pexp_core alone) | at least 14 dB | 14.60 dB | ff, 3.6 V, 85 C, res wcs |
| tail_loop.phase_margin_deg (vi_tail alone) | at least 60 deg | 66.5 deg | ss, 3.0 V, 85 C, res bcs |
| vi_ctrl_sweep.x_low, x_high | beyond -0.40 and 0.40 | -0.455, 0.461 | ff, 3.6 V, 85 C, res wcs |
| vi_ctrl_sweep tail sinks' least drain-source voltage | at least 100 mV | 273 mV | ss, 3.0 V, -40 C, res bcs |
| cell_ac.bw_wide_mhz, bw_low_power_khz | 1.5 MHz, 300 kHz | 2.04 MHz, 584 kHz | ss, 3.0 V, 85 C, res bcs |
| cell_copy.ratio_error_pct | within 1 % | +0.42 % | ff, 3.6 V, 85 C, res wcs |
| startup.settle_us | at most 100 us | 27.4 us | ff, 3.6 V, 85 C, res wcs |

## Gain-law model

model/gainlaw.py builds the channel's gain from the blocks' own runs. x comes from vi_ctrl's law, n·RD·Ib·x + 2·n·UT·artanh(x) = VCTL - VMID - offset. pexp_core gives VEXP = VS·(1 + x - x0)/(1 - x + x0) + offset, where x0 is the core's own zero. vi_tail gives IE = (VEXP - offset)/(RT + Rtrim(t)) and the tail copy IT, where trim_dac's own run gives Rtrim at every code and vi_tail's run, made at t = 0, gives RT + Rtrim(0). The gain cell's gain is IT/(2·IL) against IE, and the followers' gain is taken against their input level. Each law keeps its measured departure from its equation, so inside the swept ranges the model follows the block runs' own curves. The input noise is composed from the gain cell's input density and the buffer's output density.

The model testbench (model/modelbench.py, the bench `model`) runs each block alone through signoff's header and netlist at the corner, builds the model, simulates the whole channel at five control points and prints agreement_db. It then moves the code to t = +31 in the channel and only Rtrim in the model, and prints trim_agreement_db, so that the model predicts a run that it was not built from. The blocks meet at the same line voltages as in the channel. The gain cell's fixtures repeat vi_tail's PSRC and NTAIL diodes, vi_tail's lines are read through copies of the same diodes, and NBIAS is held at vi_ctrl's own level. Under mismatch each ngspice run draws its own devices, so a block run and a channel run are never the same sample, and the model is held to the transistors without mismatch.

The records below were made again on the channel with the scale from VMID, at t = 0, with pexp_core and vi_tail extracted: `make spread` (27.0 minutes and 177 CPU-minutes on 8 cores, with other runs beside it), `make model-spread`, `make trim-held`, `make trim-codes`, `make drift`, `make plots` and `make crossed`. The mismatch record holds the law testbench on 100 samples of seed 7 at ff_hot and ss_cold, where the span and the law error are worst among the channel's corners, and, through signoff/extra/law_crossed_spread.toml, at ss, 3.6 V, 85 C and ff, 3.0 V, -40 C, where they are worst over the specification's ranges. The span's mean less 3 sigma is 14.47 dB at ss, 3.6 V, 85 C (worst sample 14.71 dB) and 14.51 dB at ff_hot (worst 14.77 dB); the law error's mean plus 3 sigma is 0.74 dB at ff, 3.0 V, -40 C (worst 0.78 dB) and 0.71 dB at ss_cold (worst 0.73 dB). In low-power mode they are 14.55 dB at ff_hot and 0.73 dB at ss_cold. No sample misses a limit. The model's spread record builds 10,000 channels from 40 block samples at ff_hot and ss_cold. Its drawn spread is narrower than the channel's own 100 samples: the span's sigma at ff_hot is 0.234 dB against 0.300 dB (mean less 3 sigma 14.65 against 14.51 dB), and the law error's sigma at ss_cold 0.049 dB against 0.062 dB (mean plus 3 sigma 0.66 against 0.71 dB), so the channel's own draw, not the model's, is the one that sets the margins. No drawn channel misses a limit; the worst reads 14.45 dB and 0.99 dB. The trim's sampled rows hold on the same draw at the ss and ff process and supply at 27 C: the residual within -0.12 and +0.11 dB, with its mean plus and less 3 sigma within ±0.21 dB, the carry step at least 0.116 dB and the top step at most 0.256 dB. The held code, searched at 27 C and held at the corner's temperature at the same supply, stays within -1.18 dB (ff_cold) and +0.76 dB (ff_hot) on the same draw, with its mean less 3 sigma -1.20 dB at ff_cold and its mean plus 3 sigma +0.78 dB at ff_hot. On CI's 20 samples (`make trim-held`) it stays within -0.73 and -0.41 dB at ss_cold, +0.37 and +0.57 dB at ss_hot, -1.14 and -0.93 dB at ff_cold (mean less 3 sigma -1.18 dB) and +0.58 and +0.73 dB at ff_hot (mean plus 3 sigma +0.78 dB).

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | |
| IBIAS | current in | 1.0 uA sunk by the IP | every bias derives from it |
| VMID | input | VDD/2 | drives gates and the VCTL pull; source resistance at most 10 kOhm |
| VCTL | input | VMID - 0.5 V to VMID + 0.5 V | gain rises with VCTL; pulled to VMID by an rppd of about 1.1 MOhm (1.0 at res bcs, 1.3 at res wcs); source resistance at most 10 kOhm |
| SPEED | input | VSS for low power, VDD for wide mode | pulled down inside by about 50 nA, so an open pin gives low-power mode |
| EN | input | VSS for power-down, VDD for on | held low inside by a keeper that lets go once the pin is driven high, so an open pin gives power-down |
| INP, INN | input | common mode VMID | |
| OUTP, OUTN | output | common mode about 1.2 to 2.0 V | each drives 1 pF |
| TRIM0 to TRIM5 | input | VSS or VDD, static | the gain code t in two's complement, TRIM5 the sign; each held low inside by a keeper that lets go once the pin is driven high, so open pins give t = 0 |

The VCTL pull loads VMID. A VMID taken from a high-impedance divider moves with VCTL and shrinks the span, so the VMID source must stay at or below 10 kOhm. In the law testbench at tt with the VMID source raised from 10 kOhm to 5 MOhm, the span fell from 16.7 dB to 2.9 dB (schematic, run by hand on a copy of the testbench).

An open VCTL gives mid gain. The speed, enable and trim inverters, the trim switches' drivers, the leg switches and the power-down switches see the full supply across their gates, which is 3.6 V at the top of the supply range. The process specification gives the thick-oxide devices for a 3.3 V supply and a drain-source breakdown of at least 5.3 V, and names no other gate limit.

### Power-down

With EN low every current is off. vi_ctrl buffers EN into ENP and ENN, cuts the bias master from IBIAS and holds NBIAS at VSS through a long, weak switch, which turns off every NBIAS copy in the channel (a short hold stopped operating points at ss_cold, doc/failures.md, "Operating points at ss_cold"). The IBIAS pin then sinks nothing and rises to VDD, as a real reference output saturates there. ENN opens the one switch that feeds pexp_core's converter, replica and start-up reference, turns off vi_tail's second stage, and holds NTAIL and the OTA output at VSS. ENP holds PSRC and the OTA's first-stage output at VDD.

With EN high and IBIAS absent, NBIAS falls to VSS, and NBIAS feet below RB, below the trim string and below the bias-present line stop the servo's Ib, IE and the line; the core's supply passes through a PMOS on that line, which a weak pull-up turns off. The channel then draws 7.8 to 22.0 nA (bias_absent_current, CI). The attempts before this one are in the design failures ("Channel draws current with IBIAS absent").

The testbenches that take EN low (powerdown, wake_up) take IBIAS from a PMOS mirror output (benches/mirror.inc), because an ideal current source would drive the cut pin hundreds of volts above VDD.

## Blocks

| block | file | contents |
|---|---|---|
| vi_ctrl | circuits/vi_ctrl.spice | EN buffer and keeper, master NMOS diode stack for IBIAS (NBIAS) with its cut and hold switches, scale servo (NMOS-input OTA and follower holding VMID across RB, sixteen of RD's seven unit segments, with a foot on NBIAS) whose PMOS diode and copy feed the tail master, NMOS pair with RD between the sources, tail sinks copying the servo's master, PMOS copies at half scale, bias-present line BP (a copy of Ib into a PMOS diode with a weak pull-up, on a foot on NBIAS), VCTL pull |
| pexp_core | circuits/pexp_core.spice, layout/pexp_core.py | triode pair M1/M2, cascoded saturated pair M3/M4, PMOS mirror M5/M6, PMOS converter M7/M8 and its replica in their own wells, start-up device, supply switch of the converter, replica and start-up reference in series with a PMOS on vi_ctrl's bias-present line BP; drawn |
| vi_tail | circuits/vi_tail.spice, layout/vi_tail.py | folded two-stage Miller OTA with an rppd nulling resistor and a 1.4 pF cap_cmim, NMOS follower, RT of six rppd segments (105 kOhm) with its lower end RTB brought out to the trim, PSRC diode, cascoded NTAIL copy whose cascode bias is mirrored from PSRC, power-down clamps; drawn |
| trim_dac | circuits/trim_dac.spice | string of 63 equal rppd units below RTB in binary segments of 1 to 32 units, each bypassed by an NMOS switch whose width goes as the inverse of its segment, closed to VSS through an NMOS foot held on by VDD whose resistance follows mobility against the gain's drift and an NMOS on NBIAS that cuts IE with IBIAS absent, pin inverters and keepers, switch drivers |
| gain_cell | circuits/gain_cell.spice | weak-inversion NMOS pair, four switched legs of tail, PMOS sources, diode loads and IL sinks |
| out_buf | circuits/out_buf.spice | NMOS source followers with four switched sink legs, buffered speed line, SPEED pull-down |

circuits/lithe_gain.spice only connects them. pexp_core has one port for VEXP, which is also the node that the IP current of vi_ctrl feeds.

## Layout

pexp_core and vi_tail, with RT and the Miller capacitor, are drawn by one KLayout script each from the kit's SG13_dev PCells (`make layout` writes build/gds/), with the code they share in layout/pcells.py. The matched groups are common-centroid or interleaved rows with a dummy at each end: M1/M2, M3/M4 (each 20 um segment as two 10 um halves, point-symmetric over two rows), M5/M6, the converter with its replica, the OTA input pair, its mirror and fold sinks, the PSRC diode with its copy, and the NTAIL reference. RT is one row of six rppd segments with a dummy at each end. Each device group has its own guard ring, and only the ports are labelled, on Metal3, in the top cell. Wiring is drawn by the scripts, with no router.

N-wells on different nets are kept at least 3.2 um apart. The kit's KLayout DRC deck joins two wells through the source and drain of a PMOS between their nets and then does not report NW.b1 (1.8 um), which tests/cases/nw_b1_blind_spot.py shows: its two wells 1.6 um apart give one NW.b1 error alone and none once a PMOS joins them. layout/well_spacing.py measures the least distance between wells on different nets, tracing each well to its net through its own taps, and the row well_spacing of each block's configuration holds it. The deck's blind spot stands as a 'tool:' row in signoff/pending.

| block | area | wiring capacitance (Magic, C only) | least well spacing | sign-off alone |
|---|---|---|---|---|
| pexp_core | 21,082 um2 | 761 fF | 3.36 um | core_span, well_spacing, DRC, LVS |
| vi_tail | 17,546 um2 | 605 fF | 3.40 um | tail_stability, well_spacing, DRC, LVS |

vi_tail's RT is six rppd segments of 34.2 um (105 kOhm), the untrimmed RT less the trim string and its foot at t = 0, with its lower end labelled RTB for the trim string. The wiring capacitance is the sum of the capacitors in signoff's extraction of the layout. Before the trim, 162 fF of vi_tail's 661 fF was Magic's count of the rppd bodies of RT and the nulling resistor, each extracted as a floating net, with no wiring over them. trim_dac is not drawn yet and is simulated from its schematic with estimated wire loads.

![pexp_core](doc/pexp_core_layout.png) ![vi_tail](doc/vi_tail_layout.png)

The pictures are written by the layout scripts when given `-rd png=doc/NAME_layout.png`.

## Use

| command | what it does |
|---|---|
| `make` | the law testbench at typical: gain against VCTL, its span and its worst distance from the best line; it builds the drawn blocks' GDS first, and CI runs it on its fresh clone |
| `make bench BENCH=noise CORNER=ss_hot` | one testbench at one corner |
| `make layout` | the GDS of pexp_core and vi_tail, in build/gds/ |
| `make test` | pytest, the layouts, then `signoff run` on every configuration in signoff/ (what CI runs) |
| `make review` | `signoff run` on the design review's block rows alone |
| `make spread` | the law testbenches on 100 mismatch samples of seed 7 at their worst corners, the channel's and the crossed ones of signoff/extra/law_crossed_spread.toml, and the trim's sampled rows and the held-code gain at ff_cold and ff_hot on the same draw, recorded in doc/mismatch.md (27 minutes and 177 CPU-minutes on 8 cores, with other runs beside it) |
| `make contributors CORNER=ff_cold` | the law's mismatch spread split by block and device group, on the schematic (a design aid; nothing is judged) |
| `make crossed` | each block's shortest testbench at crossed corners, outside CI |
| `make plots` | the datasheet's curves at the five corners, nominal, into doc/ (about 2 minutes) |
| `make model-spread` | the model's untrimmed law spread from 40 block mismatch samples and 10,000 drawn channels at ff_hot and ss_cold, recorded in doc/model_spread.md (about 5 minutes) |
| `make drift` | `signoff run signoff/extra/drift.toml`, the model testbench at six temperatures from -40 to 85 C, recorded in doc/drift.md (about 1 minute) |
| `make startup-schematic` | `signoff run signoff/extra/schematic_startup.toml`, the start-up row and the planted self-biased cascode on the schematic of every block |
| `make trim-codes` | `signoff run signoff/extra/trim_codes.toml`, the gain at mid control at all 64 trim codes at each corner's own temperature, recorded with the run's rows, misses too, in doc/trim_codes.md |
| `make trim-held` | `signoff run signoff/extra/trim_held.toml`, the held-code gain on CI's 20 mismatch samples at ss_cold, ss_hot, ff_cold and ff_hot |
| `make characterise` | `signoff run signoff/extra/characterisation.toml`, the integrator's figures that do not fit in CI (offset and supply rejection on 20 mismatch samples, gain-step settling, output swing at 1 % THD), recorded in doc/characterisation.md (4 minutes and 23 CPU-minutes on 8 cores in its last run) |

The testbenches are plain ngspice decks in benches/, and the model testbench's block runs are decks in benches/model/. The Python scripts use numpy, scipy and matplotlib, and their tests pytest. model/lawfit.py fits the gain's least-squares line in dB against VCTL and prints span_db and error_db. The law and modes testbenches measure the gain as the incremental gain of one DC sweep between -0.5 mV and +0.5 mV of differential input, because every AC run or new sweep solves its operating point from scratch, which costs as much as some two hundred sweep points at ss_cold. Every deck without a .noise analysis sets ngspice's KLU solver, which runs the channel's decks two to three times faster than Sparse 1.3 with the same figures to four digits (doc/failures.md, "CI past 30 minutes with the gain trim"). The decks with a .noise analysis keep Sparse 1.3, because .noise reads wrong with KLU. The trim testbenches step the TRIM pins through the 64 codes in Gray order in two DC sweeps, one for each half of the code, so that each code starts from the last code's operating point. The modes testbench prints ac_check_db at every corner, the 10 kHz AC gain at mid control less that figure, and the row incremental_gain_check holds it within ±0.05 dB (0.0001 to 0.0006 dB in magnitude over the corners in the CI run).

## Sign-off

The project needs `signoff`, the machine's sign-off command, IHP SG13G2 under `$PDK_ROOT`, KLayout, Magic and Netgen. Only a last line of SIGNOFF PASS is signed off. `signoff run` ends SIGNOFF OPEN while anything in signoff/pending fails. CI (`.ci/run`) installs what it uses and runs `make test`.

| configuration | kind | what it holds |
|---|---|---|
| signoff/lithe_gain.toml | models | every row of the specification on the whole channel, with pexp_core and vi_tail extracted, the 3-sigma law rows, the power-down rows, the trim rows, the model testbench, the scale servo's rows, the integrator's figures of signoff/parts/integrator.toml and six planted faults |
| signoff/pexp_core.toml | analog | pexp_core alone: DRC, LVS, extraction, core_span, well_spacing, the crossed gate-strap fault and the M4 diode fault |
| signoff/vi_tail.toml | analog | vi_tail alone: DRC, LVS, extraction, tail_stability, well_spacing |
| signoff/lithe_gain_review.toml | models | the block rows that cover the design review's findings |
| signoff/lithe_gain_law_crossed.toml | models | the law error with fast devices at 3.0 V and -40 C and the span with slow devices at 3.6 V and 85 C, where the scale from VMID puts each at its worst |
| signoff/extra/crossed.toml | models | crossed corners, run by `make crossed` and not by CI |
| signoff/extra/drift.toml | models | the model testbench at typical from -40 to 85 C, run by `make drift` and not by CI |
| signoff/extra/model_spread.toml | models | the model testbench at ff_hot and ss_cold, nominal and on 40 mismatch samples, run by `make model-spread` and not by CI |
| signoff/extra/law_crossed_spread.toml | models | the law rows with mismatch at ss, 3.6 V, 85 C and ff, 3.0 V, -40 C, run by `make spread` on its wide draw and not by CI |
| signoff/extra/schematic_startup.toml | models | the start-up row and its planted fault on the schematic of every block, run by `make startup-schematic` and not by CI |
| signoff/extra/trim_codes.toml | models | the gain at every trim code at the five corners, with the steps and the range at each corner's temperature, run by `make trim-codes` and not by CI |
| signoff/extra/trim_held.toml | models | the held-code gain with mismatch at the four corners away from 27 C, run by `make trim-held` and not by CI |
| signoff/extra/characterisation.toml | models | the integrator's figures with mismatch samples or long transients, run by `make characterise` and not by CI |

The integrator's figures have no limit in the specification. Each is a stretch row with no bound and a goal on that row, so that a run that prints no figure fails, and the figure is recorded in the run's table.

signoff/pending lists what is open. Its 'tool:' row says that the kit's DRC deck does not report NW.b1 between two wells that a PMOS joins, and that the row well_spacing stands in (section Layout). The THD stretch row is still missed at ss_cold (design failures).

That run spent 371 s on the rows of signoff/lithe_gain.toml, 144 s on its faults, which signoff runs two at a time after the rows, 9 s on the review configuration's rows, 6 s on the crossed law rows and under a minute on each drawn block. An earlier run, on the same circuit before the THD testbench was shortened and two faults moved to rows at tt, took 28.8 minutes and 172.6 CPU-minutes on commit f057b8a, also with nothing else running. Those two changes were estimated from single runs at about 7 CPU-minutes, so most of the difference is taken to be the machine's speed between the two runs, which was not measured apart; on this machine the same start-up testbench at ss_cold took 92 s of CPU in one run beside seven others and 57 s in another alone. The first clean-clone run with the trim, before the decks moved to KLU, took 34.9 minutes and 216 CPU-minutes (doc/failures.md, "CI past 30 minutes with the gain trim"). An operating point of the whole channel solved from scratch is the largest single cost, so the law, modes and trim testbenches carry each operating point through DC sweeps (doc/failures.md, "CI past 30 minutes"). CI was not run on a 2-core machine.

## Documents

- doc/design_review.rst: the reviews of the plan, of the first cut, of the signed-off channel and of the power-down and trim plan, each finding's fix and the row that covers it.
- doc/datasheet.md: the datasheet, with its curves (`make plots`).
- doc/mismatch.md: the law, trim and held-code figures on a wide mismatch draw, written by `make spread`.
- doc/model_spread.md: the model's untrimmed law spread beside the transistors', written by `make model-spread`.
- doc/drift.md: the gain's drift over temperature, written by `make drift`.
- doc/characterisation.md: the integrator's figures outside CI, written by `make characterise` on the channel with the scale from VMID.
- doc/trim_codes.md: the gain at every trim code at the five corners, written by `make trim-codes`.
- doc/failures.md: each design failure met, with its cause and fix.
