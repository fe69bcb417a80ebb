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

A source-degenerated NMOS pair turns VCTL - VMID into Ib + Iin and Ib - Iin, with x = Iin/Ib. The core returns VEXP = VS·(1 + x)/(1 - x). A two-stage Miller OTA forces VEXP across the rppd resistor RT, so the exponential current is IE = VEXP/RT. Copies of IE form the tail of a weak-inversion NMOS pair and the PMOS current sources beside its diode-connected PMOS loads, whose own current IL comes from IBIAS. The gain is therefore a ratio of currents, IT/(2·IL) times a constant, and follows VEXP. NMOS source followers drive the outputs. The speed pin scales the tail, load and buffer currents by four together, so the gain does not move between the modes.

## Results

Every figure below is from the schematic, with estimated wire loads, from one `signoff run signoff/lithe_gain.toml` in a clean clone on this machine (the run that `.ci/run` makes). The worst corner is named. No block is drawn yet, so no figure is from an extracted layout, and the Python model is not built, so none is from the model.

| row | limit | tt | worst, where | status |
|---|---|---|---|---|
| gain_span, law.span_db | at least 14 dB | 16.67 dB | 14.64 dB, ss_hot | met |
| law_error, law.error_db, 20 mismatch samples a corner | at most 1.0 dB | 0.50 dB (nominal 0.30) | 0.90 dB, ff_cold sample 16 | met |
| gain_span_low_power, law_low_power.span_db | at least 14 dB | 16.80 dB | 14.72 dB, ss_hot | met |
| law_error_low_power, law_low_power.error_db, 20 mismatch samples a corner | at most 1.0 dB | 0.48 dB (nominal 0.29) | 0.88 dB, ff_cold sample 16 | met |
| bandwidth_wide, bandwidth.wide_mhz | at least 1.5 MHz | 2.57 MHz | 2.18 MHz, ss_hot | met |
| bandwidth_low_power, bandwidth.low_power_khz | at least 300 kHz | 749 kHz | 626 kHz, ss_hot | met |
| noise, noise.input_uvrms | at most 100 uVrms | 20.9 uVrms | 30.2 uVrms, ss_hot | met |
| power, power.wide_uw | at most 170 uW | 89.8 uW | (typical only) | met |
| ota_stability, loop.phase_margin_deg | at least 60 deg | 80.6 deg | 73.1 deg, ff_hot | met |
| startup, startup.settle_us | at most 100 us | 13.4 us | 15.6 us, ff_hot | met |
| function_typical, chain.span_db | at least 14 dB | 16.67 dB | (typical only) | met |
| function_corners, chain.span_db | at least 14 dB | 16.67 dB | 14.64 dB, ss_hot | met |
| mode_step, modes.step_db (stretch) | at most 0.5 dB | 0.16 dB | 0.25 dB, ff_cold | met |
| thd, thd.thd_db (stretch) | at most -40 dB | -53.6 dB at 99.4 mVpp | -32.3 dB, ss_cold | missed at ss_cold |
| model_agreement, model.agreement_db | at most 0.4 dB | no figure | no figure | open: the model is not built |

The mid gain is +7.7 dB at tt, and the gain at maximum control is +15.9 dB. The THD stretch row is missed at ss_cold only, where the output reaches 93 mVpp of the 100 mVpp asked (the input is capped at 200 mVpp) and the gain cell is no longer at its linear point. With the channel's planted faults, the buffer legs driven from the first speed inverter read 0.77 to 1.16 MHz in wide mode, and M4's diode connection drawn on M3 reads a span of -0.86 to -0.03 dB, both at every corner.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | |
| IBIAS | current in | 1.0 uA sunk by the IP | every bias derives from it |
| VMID | input | VDD/2 | drives gates and the VCTL pull; source resistance at most 10 kOhm |
| VCTL | input | VMID - 0.5 V to VMID + 0.5 V | gain rises with VCTL; pulled to VMID by an rppd of about 1.1 MOhm (1.0 at res bcs, 1.3 at res wcs); source resistance at most 10 kOhm |
| SPEED | input | VSS for low power, VDD for wide mode | pulled down inside by about 50 nA, so an open pin gives low-power mode |
| INP, INN | input | common mode VMID | |
| OUTP, OUTN | output | common mode about 1.2 to 2.0 V | each drives 1 pF |

The VCTL pull loads VMID. A VMID taken from a high-impedance divider moves with VCTL and shrinks the span, so the VMID source must stay at or below 10 kOhm. In the law testbench at tt with the VMID source raised from 10 kOhm to 5 MOhm, the span fell from 16.7 dB to 2.9 dB (schematic, run by hand on a copy of the testbench).

An open VCTL gives mid gain. The speed inverters and leg switches see the full supply across their gates, which is 3.6 V at the top of the supply range, above the kit's 3.3 V rating for these devices.

## Blocks

| block | file | contents |
|---|---|---|
| vi_ctrl | circuits/vi_ctrl.spice | master NMOS diode for IBIAS (NBIAS), NMOS pair with RD between the sources, tail sinks of 1 uA, PMOS copies at half scale, VCTL pull |
| pexp_core | circuits/pexp_core.spice | triode pair M1/M2, cascoded saturated pair M3/M4, PMOS mirror M5/M6, PMOS converter M7/M8 and its replica in their own wells, start-up device |
| vi_tail | circuits/vi_tail.spice | folded two-stage Miller OTA with an rppd nulling resistor, NMOS follower, RT of six rppd segments, PSRC diode, cascoded NTAIL copy |
| gain_cell | circuits/gain_cell.spice | weak-inversion NMOS pair, four switched legs of tail, PMOS sources, diode loads and IL sinks |
| out_buf | circuits/out_buf.spice | NMOS source followers with four switched sink legs, buffered speed line, SPEED pull-down |

circuits/lithe_gain.spice only connects them.

## Use

| command | what it does |
|---|---|
| `make` | the law testbench at typical: gain against VCTL, its span and its worst distance from the best line |
| `make bench BENCH=noise CORNER=ss_hot` | one testbench at one corner |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ (what CI runs) |
| `make review` | the block runs named by the design review, recorded in doc/design_review.rst |

The testbenches are plain ngspice decks in benches/. model/lawfit.py fits the gain's least-squares line in dB against VCTL and prints span_db and error_db. The law testbench measures the gain as the incremental gain of a DC sweep between -0.5 mV and +0.5 mV of differential input, because separate AC operating points took ten times the CPU time; each run prints ac_check_db, the 10 kHz AC gain at mid control less that figure.

## Sign-off

The project needs `signoff`, the machine's sign-off command, and IHP SG13G2 under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. `signoff run` ends SIGNOFF OPEN while anything in signoff/pending fails. CI (`.ci/run`) installs what it uses and runs `make test`.

signoff/pending lists what is open: the model and its row model_agreement, the drawn pexp_core and vi_tail, the layout fault and the model fault that come with them, and the datasheet.

The whole of `.ci/run` took 12.6 minutes on this machine's 8 cores, of which `make test` took 12.3 minutes (94 CPU-minutes). The 210 mismatch runs of the two law testbenches are the largest item. On a 2-core machine it would take about 45 minutes, an estimate from that CPU time that was not run.

## Documents

- doc/design_review.rst: the review of the plan, each finding's fix and the run that covers it, with the latest review runs.
- doc/failures.md: each design failure met, with its cause and fix.
