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

Every figure below is from the schematic, with estimated wire loads, simulated by `signoff run signoff/lithe_gain.toml` on this machine. The worst corner is named. No block is drawn yet, so no figure is from an extracted layout, and the Python model is not built, so none is from the model.

RESULTS_TABLE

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

CI_TIME

## Documents

- doc/design_review.rst: the review of the plan, each finding's fix and the run that covers it, with the latest review runs.
- doc/failures.md: each design failure met, with its cause and fix.
