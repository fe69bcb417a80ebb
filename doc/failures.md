# Design failures

Each entry is a failure met while building the channel, with its cause and its fix. Figures are from the schematic, in the run named.

## Law testbench took 50 s a run

Cause: the first law testbench ran an AC analysis at each of 21 control points. Every AC analysis starts its operating point afresh, and direct Newton iteration does not converge on the whole channel, so each of the 21 points fell back to gmin stepping, about 2.4 s each at tt. With 20 mismatch samples at five corners the row alone needed about 85 CPU-minutes.

Fix: the law is taken from DC sweeps of VCTL with the differential input at -0.5 mV and +0.5 mV, so each operating point starts from the last one. A run now takes 10 to 20 s. Each run still makes one AC analysis at mid control and prints ac_check_db, the 10 kHz gain less the incremental gain: 7e-5 dB at tt, and at most 0.004 dB in magnitude over every corner and mismatch sample of the law testbenches (`signoff run signoff/lithe_gain.toml`, clean clone).

## Startup testbench stopped with "timestep too small" at node ibias

Cause: the IBIAS pin node of vi_ctrl had no capacitance but that of its 1 kOhm pin resistor, so the step of IBIAS 50 us after the VDD ramp ended the transient at tt, ff_cold and ff_hot.

Fix: an estimated wire load of 10 fF on the IBIAS pin, which a routed pin has anyway. This cleared tt and ff_hot.

## Core runs and cycles with IBIAS absent (open)

Cause: the converter, its replica and the start-up reference of pexp_core run straight from VDD, so the core draws 0.9 to 3.9 uA with IBIAS absent, and with IP and IX at zero its M3, M5, M6, M4 loop is neutral. The start-up device then lifts the loop, lets go, and the loop decays again. At ff_cold during the 1 ms VDD ramp the node `sense` swings between 0.1 and 0.6 V, and the transient ended with "timestep too small" (startup testbench, ff_cold).

Fix: none that holds yet. The startup testbench runs with abstol 1e-14 A and chgtol 1e-17 C, tighter than the defaults, and then passes at every corner. At ff_cold the same run also passed with a 1 pF capacitor on the bench's IBIAS source, or with an ideal resistor in place of the 1 kOhm rppd pin resistor of vi_ctrl, so the pA cycling meets the resistor model there. The core still draws current with IBIAS absent, which the plan does not allow.

Attempt 1: the converter and its replica drew from a PMOS switch driven by the loop's own M5/M6 gate, held off by a weak keeper while the loop was off, and the start-up device was replaced by a kick fed from IX. With IBIAS absent the core drew under 1 nA at every corner and nothing cycled, and the law at tt held (0.298 dB of error). But at ss_cold no DC operating point of the channel could be found on the law sweep (gmin stepping, source stepping and the transient operating point all failed, `signoff sim signoff/lithe_gain.toml law --corner ss_cold`), so the change was taken out.

The power-down switches now cut the core with EN low, but with EN high and IBIAS absent the core and the OTA still draw current. The attempts on that case are recorded in "Channel draws current with IBIAS absent".

## Speed inverter in out_buf drove nothing

Cause: the first out_buf had a local inverter whose output was loaded only by its wire, while the leg switches took the SPEED pin directly.

Fix: two inverters buffer the pin, and the leg switches take the buffered line, so the pin sees one small gate.

## NTAIL replica stack in the follower's drain

Cause: the first vi_tail stacked the cascode-bias replica in the NMOS follower's drain. At ss_cold with VEXP at 0.7 V the follower went into triode and the loop ran to the rail (vi_tail block runs at ss_cold).

Fix: the replica has its own branch at about IE/8, which leaves the follower about 1 V of drain headroom.

## OTA offset from an NMOS second stage

Cause: with an NMOS second stage the two halves of the folded stage's mirror ran at different drain voltages, for a systematic offset of -0.47 mV, 1.2 % of IE at VEXP = 40 mV (tail_op, tt).

Fix: a PMOS common-source second stage at the same current density as the mirror diode, for an offset of about -14 uV.

## Gain cell loads in moderate inversion

Cause: loads wide enough for weak inversion would leave only about 0.35 V across the PMOS current sources at ff_hot, so the loads are at W/L = 1 and sit in moderate inversion. The gain is about 6 dB above (n_p/n_n)·IT/(2·IL) at every corner (cell_ac).

Fix: none needed for the law, because the gain is still proportional to IT and the offset is a constant in dB. The mid gain is about +7.7 dB at tt (law, tt).

## Law error over 1 dB at ff_cold with mismatch

Cause: in the first full run with 20 mismatch samples at each corner, the law error reached 1.13 dB at ff_cold (wide mode, sample 16) and 1.11 dB in low-power mode, against the specification's 1.0 dB, while the nominal error there is 0.50 dB. The saturated pair M3/M4 of pexp_core was 4u x 4u, so its threshold offset had a sigma of 2.5 mV between the two devices, and the law sees that offset as a difference between the drain voltages of M1 and M2 (about 0.08 dB per mV). In block runs on the three worst ff_cold samples, quadrupling the area of M3/M4 cut their error from 1.13, 1.06 and 1.02 dB to 0.94, 0.73 and 0.61 dB, while larger tail sinks in vi_ctrl or a larger OTA input stage in vi_tail moved it by less than 0.2 dB either way.

Fix: M3 and M4 are 10u x 10u. The worst law error over 20 samples at every corner is now 0.90 dB in wide mode and 0.88 dB in low-power mode, both at ff_cold (`signoff sim signoff/lithe_gain.toml law law_low_power`, schematic). M3 and M4 later grew to 400 um2 (see "Gain span and law error with no margin for mismatch").

## Law testbench points that sat apart from the sweep

Cause: at ss_cold, mismatch sample 6, the first point of the law sweep read 7 dB below its neighbours, and the law error 5.3 dB. That first operating point is found from scratch at the bottom of the control range, where VEXP is near 45 mV, and it came out 0.7 mV away from the operating point that the sweep reaches at the same control voltage. Starting the sweep one step lower instead ended that sample with no operating point at all.

Fix: the law is taken from two DC sweeps that start at mid control, one step past VMID, and run outward, and the first step of each is dropped.

## Planted M4 fault read as an error, not a miss

Cause: with M4's diode connection drawn on M3 the law is flat, and the line fit refused every sweep whose slope was not positive. Three of the five corners then gave no value, so the row gain_span had an error in place of a miss and the fault did not count as caught.

Fix: the line fit now refuses only a sweep whose line falls by more than 1 dB over the control range, which is a flipped sweep, and reports a flat law with its span. The planted fault now reads a span between -0.86 and -0.03 dB at the five corners. The law testbench takes the magnitude of the incremental gain, as an AC analysis would.

## THD stretch row missed at ss_cold (open)

Cause: at ss_cold the gain at mid control is too low for 100 mVpp out with the testbench's 200 mVpp input cap, so the output reaches 93 mVpp, and the gain cell's loads are not at the mid-gain point where its tanh and the loads' logarithm cancel. The THD there is -32.3 dB against the stretch goal of -40 dB, while the other corners read -49 to -54 dB (`signoff run signoff/lithe_gain.toml`, clean clone). The design review expected this (R11).

Fix: none attempted yet. The row is a stretch row and gates nothing, and its miss is printed by every sign-off run.

## Gain span and law error with no margin for mismatch

Cause: with mismatch, the span at ss_hot had a sigma of about 0.6 dB against a nominal margin of 0.64 dB, and the law error at ff_cold a sigma of about 0.16 dB on a nominal 0.50 dB. We ran the law testbench with the kit's mismatch switched off (`mm_ok=0`) on every device but one block, and then one group of devices, at a time (30 samples, schematic). At ss_hot the span's sigma was 0.52 dB from vi_tail, 0.33 dB from vi_ctrl, 0.14 dB from gain_cell and 0.12 dB from pexp_core. Within vi_tail the OTA's fold sinks (0.8u x 4u at 1.8 times the input half-current) gave 0.53 dB on their own, so the OTA's input offset, which adds to VEXP of 40 to 70 mV at the bottom of the range, was the largest term. At ff_cold the law error's sigma came from the fold sinks (0.17 dB), M3/M4 and the OTA input pair (0.09 dB each), the vi_ctrl tail sinks (0.07 dB) and the OTA mirror (0.05 dB). The span also scaled with the master diode of IBIAS against the tail sinks, since RD·Ib sets x at the ends of the range.

Fix: the fold sinks are three 6u x 10u segments each, the OTA input pair 16u x 4u, its mirror 8u x 4u, M3 and M4 two 20u x 10u segments each, the copy units of IE in vi_tail and the gain cell 4u x 8u, and the IBIAS master and the two tail sinks the same 128 um2 stack. RD was set again to 1400 um for the larger Ib. On the schematic, 30 samples with seed 11 give a span at ss_hot of 15.08 to 16.18 dB with a mean less 3 sigma of 14.69 dB, and a law error at ff_cold of 0.41 to 0.85 dB with a mean plus 3 sigma of 0.86 dB (`signoff sim signoff/lithe_gain.toml law --schematic --samples 30 --seed 11`). The figures on the extracted core are in doc/mismatch.md.

## OTA phase margin lost to the larger mirror

Cause: with the OTA mirror at 12u x 6u and the second stage at 18u x 6u, the phase margin of the vi_tail loop fell to 38 degrees at ff_hot and 42 degrees at ff_cold (loop testbench, schematic, Miller capacitor of 0.5 pF). The larger input pair alone cost 9 degrees at ff_hot.

Fix: the mirror is 8u x 4u and the second stage 12u x 4u, and the Miller capacitor is 30u x 30u (about 1.4 pF), so the crossover falls to 0.2 to 0.6 MHz, below the mirror pole. The margin on the schematic of that time was 70.1 degrees at ff_hot (loop testbench, as run in the review of the signed-off channel), and 82 degrees at ff_cold.

## Span fell when the tail sinks grew

Cause: with the tail sinks of vi_ctrl at 4u x 8u against the 2u x 4u master, Ib rose by about 7 % at the same W/L, and the span at tt fell from 16.7 dB to 15.6 dB (law, schematic). The longer device carries more current at the same gate voltage in these models.

Fix: the master diode and the tail sinks are the same stack of 4u x 8u devices, and RD was set again on the law testbench.

## Planted M4 fault read as an error once the core was drawn

Cause: the channel now simulates pexp_core from its extracted layout, so the M4 slip had to be carried in the layout script as well as the schematic, and its GDS built again. With the slip in both views the faulty core's law fell with VCTL at ff_hot (-5.8 dB/V), which the line fit refuses as a flipped sweep. The law rows then had 20 runs with no value at ff_hot, and signoff counted the fault as not caught (`signoff run signoff/lithe_gain.toml`, faults).

Fix: the fault is aimed at function_corners, whose chain testbench prints a signed span of five transient gains, so a falling or flat law reads as a miss. It is caught there (`signoff run signoff/lithe_gain.toml --only faults`).

## Model agreement under mismatch compared two different samples

Cause: the first mismatch configuration of the model held every sample's model to the channel run of the same sample, and missed with 0.21 to 0.50 dB at ff_cold on three samples, against 0.013 dB without mismatch (`signoff sim signoff/extra/model_spread.toml model --corner ff_cold --samples 3`). Every ngspice run draws its own mismatch for each device it holds, so the block runs and the channel run of one sample are different draws, and the two gains were never of the same devices. Holding the NBIAS line at vi_ctrl's own level in the other block runs did not change this.

Fix: under mismatch the model testbench makes no channel run. Each sample is a channel composed of independent block samples, and its law is held to the specification's span and error limits (signoff/extra/model_spread.toml). The model is held to the transistors without mismatch at every corner, and its spread is set beside the transistors' own spread in doc/model_spread.md.

## Model spread wider than the transistors' at ff_cold

Cause: with the core's law refitted as VS·(1 + x)/(1 - x) plus an offset, the drawn channels' law error at ff_cold had a sigma of 0.127 dB and 33 misses in 10,000 draws, against 0.084 dB for the models built directly from the same 40 block samples and 0.079 dB for the transistors (doc/mismatch.md). With the other blocks held nominal, the core's refitted parameters alone gave 0.113 dB where its direct samples gave 0.059 dB. The converter and its replica shift the core's zero under mismatch, which the offset and VS cannot follow.

Fix: the core's law carries its own zero, VS·(1 + x - x0)/(1 - x + x0) plus an offset. The core's refitted parameters alone then give 0.062 dB, and all blocks together 0.082 dB against the direct 0.084 dB (ff_cold, the same 40 samples).

## CI took 35 minutes with the model

Cause: the first clean-clone run of `.ci/run` with the model testbench and its fault took 35.2 minutes on this machine's 8 cores, against the 30 minutes that CI aims at. The model testbench and its fault added about 6 CPU-minutes. The larger part was the M4 fault, which reran the chain testbench at all five corners after the rows were done, for 710 s of wall time, the faulty chain taking 572 s at ss_cold alone. The law testbenches at the cold corners ran 40 to 56 s each, against 15 to 20 s at the other corners.

Fix: the M4 fault is aimed at function_typical, the same chain span at typical alone. The faulty chain missed 14 dB at all five corners in that run (-22.4 to +9.0 dB), so the typical row still catches it, at 8.48 dB. The next clean-clone run took 21.4 minutes, with 130 s for the faults.

## Model spread took its samples at one corner

Cause: the first mismatch rows of signoff/extra/model_spread.toml named no corners, so signoff drew the 40 samples at the first corner alone (ss_hot) and model/modelspread.py found none at ff_cold (`make model-spread`).

Fix: both sample rows name ss_hot and ff_cold, with their reason.

## Dead NTAIL copy passed the start-up row

Cause: the cascode of vi_tail's NTAIL copy took its gate from a replica stack whose only sink was an NMOS on NTAIL itself. With no current in NTAIL the replica carried none, the cascode stayed off and NTAIL stayed dead. The startup testbench compared only IE and M4's VGS with the DC reference, so it printed a passing time with the gain cell's tail dead (design review of the signed-off channel, D1).

Fix: the replica's sink XMRS is mirrored from its own PMOS copy of PSRC (XMRP, XMRN), a line that the OTA loop keeps live. The startup and wake_up testbenches also start from the dead NTAIL copy, held by switches in the testbench through the operating point, and from the dead core. The old wiring is planted as the fault self_biased_cascode.

## Triode pair near runaway at ff_hot

Cause: with 0.9 uA of IBIAS, VEXP at VCTL = VMID + 0.5 V reached 0.772 V at ff_hot against the 0.70 V budget, while the row had been judged at ff_cold only (core_ff_cold, schematic).

Attempt 1: M1 and M2 at w = 1.9 um (from 1.65 um) gave 0.6999 V at ff_hot, with no margin. VEXP does not scale with 1/Kn near runaway.

Fix: M1 and M2 at w = 2.2 um gave 0.624 V, and 2.0 um gives 0.674 V with M1 at 0.73 of its VDSsat. We kept 2.0 um, because VEXP at the bottom of the range falls with the same factor (33 mV at ss_cold at 2.0 um, 30 mV at 2.2 um) and the OTA's offset weighs more there. tail_op now checks the input stage at 30 mV.

## OTA second stage drew 160 uA in power-down

Cause: the first power-down clamps pulled the OTA output to VSS. With NBIAS at VSS the folded stage has no current, its output stage1 floated low and the PMOS second stage XMP2 turned fully on against the clamp. The supply current with EN low was 160 uA at tt, and 37 uA with EN high and IBIAS absent, where the clamps were released (powerdown, schematic).

Fix: stage1 is clamped to VDD with EN low, and the second stage's source hangs from a switch XMP2S whose gate is ENN, so the second stage is off in power-down.

## Bias-present logic stopped the operating point

Cause: ENN was first buffered by two inverters from a bias sense node, an NMOS on NBIAS against a weak PMOS pull-up. The operating point of the startup testbench then failed at every corner: gmin stepping, source stepping and the transient operating point all stopped with a timestep too small.

Fix: ENN is taken from EN alone by a CMOS inverter, and the bias sense was taken out (see "Channel draws current with IBIAS absent").

## Channel draws current with IBIAS absent

Cause: with EN high and IBIAS absent, NBIAS falls to VSS and every NBIAS copy stops, but two parts keep drawing current. The core's converter and its replica are self-biased diode paths from VDD to VSS. In vi_tail the folded stage's output stage1 floats with no bias, the second stage drives the OTA's output high and the follower carries a current set only by the PSRC diode. The row bias_absent_current (at most 100 nA) stood open through attempts 1 to 3 and is met by attempt 4.

Attempt 1: the converter and its replica drew from a switch driven by the loop's own M5/M6 gate (see "Core runs and cycles with IBIAS absent").

Attempt 2: a bias sense in vi_ctrl, an NMOS on NBIAS against a weak PMOS pull-up, drove ENN, and so the core's supply switch, a switch in the OTA's second stage and vi_tail's clamps. With two inverters after the sense node, the operating point failed at every corner. With the sense node itself as ENN the row was met at every corner (1.4 to 20 nA, schematic), but each gmin-stepping solve then took far more iterations, because the sense node follows NBIAS with a high gain while Newton moves NBIAS. Law runs at ss_cold took 8 to 13 CPU-minutes in a clean-clone CI run, against about 100 s without the sense, which would have taken CI past an hour, so that run was stopped.

Attempt 3: no sense node, the converter returned to VSS through an NMOS foot whose gate is NBIAS, and the OTA's second stage switched by its own bias line pbias. The sweeps ran at full speed, but with the foot open the converter's diodes pulled IX and g1 up to VDD less a threshold, M1 and M2 conducted hard and the M3, M5, M6, M4 loop lit without IP: 5.5 to 14 uA with EN low and 21 to 41 uA with IBIAS absent. With the switch at the top and the sense only on it, the OTA's output still floated high on leakage, for 21 to 27 uA (powerdown, schematic).

A sense whose output is a low-impedance line, a PMOS diode fed by an NBIAS copy as vi_tail's pbias is, would not slow Newton. It can switch the core's supply, but the OTA's output then needs a clamp that the same line can turn on, which none of the attempts had.

Attempt 4, with the law's scale taken from VMID: the two devices of the plan's power-down section, an NMOS on NBIAS below the trim string's foot (w = 20 um, l = 1 um) and a PMOS in series with the core's supply switch, whose gate is a bias-present line BP from vi_ctrl (a copy of the servo's tail master into a PMOS diode), and an NMOS on NBIAS at the foot of RB. The first cut drew 0.19 to 8.7 uA (powerdown, extracted core, every corner). At ff_hot NBIAS still sat at 145 mV with IBIAS absent, the servo forced as much Ib as RB's foot passed there, and the series PMOS, about 200 times the line's diode, copied the line's residue into the core. At the other corners BP was still rising at the end of the 200 us transient, because the starved diode's own current charges it, so the series PMOS stayed partly on. A foot on NBIAS under the line's copy and a pull-up of about 0.1 uA on BP (a PMOS of 0.4 um by 300 um with its gate at VSS) brought the row to 7.8 to 22 nA at the five corners (powerdown, extracted core), with off_current 2.0 to 5.5 nA; the series PMOS and the switch then drop 1.3 and 0.7 mV at ff_cold at the top of the control range. With the series PMOS at 24 um in place of 20 um the drop would be 1.8 mV, but the planted fault m4_diode_on_m3 then lost its operating point at ss_hot, so it stays at 20 um.

## IBIAS pin stopped transients when the cut closed

Cause: vi_ctrl kept its 1 kOhm rppd pin resistor in series with the new cut switch. With EN rising, the wake_up testbench stopped at ff_hot with a timestep too small at the IBIAS pin. Removing the rppd alone did not help.

Fix: the cut switch now separates IBIAS and NBIAS by itself, and the testbenches' mirror source carries 1 pF on its output for its device and routing, as a real reference does.

## Wake-up reference at ff_cold from a transient operating point

Cause: with IBIAS from the PMOS mirror, Newton iteration found no operating point at ff_cold, and ngspice fell back on a transient operating point that left the OTA unsettled (VEXP 0.135 V against 0.94 V on RT). Every wake-up then read as no wake-up against that reference (wake_up, schematic).

Fix: a nodeset on the IBIAS pin, the mirror's reference node and NBIAS lets Newton converge at every corner. The testbenches also refuse a reference whose RT voltage is not within 5 mV of VEXP.

## N-well junctions left out of the netlists

Cause: the wells of the converter (on IX), of its replica (on g1) and of the OTA input pair (on its common source) float with their nets, and neither the MOS models nor the capacitance-only extraction carry their junction to the substrate (design review of the signed-off channel, D11).

Fix: none kept in the netlist. We ran the loop and start-up testbenches once with 0.2 pF from each of the three nets to VSS, at the corners where each is weakest (schematic, `signoff sim` on a copy of each testbench). The loop's phase margin moved from 69.9 to 70.3 degrees at ff_hot and from 79.0 to 79.7 degrees at ff_cold. The start-up time moved from 18.6 to 17.1 us at ff_cold and from 17.4 to 13.6 us at ss_cold, and every start still reached its DC reference. Both figures move toward more margin, so the netlists without the junctions are the conservative ones.

## Start-up testbench stopped at ff_cold with the default tolerances

Cause: once the tighter tolerances were taken out, while the core still had a bias sense, the 10 us and 1 ms ramps at ff_cold stopped with a timestep too small at EN or at its inverter's output, 13 us after IBIAS arrived, while the channel started (startup, schematic). A 5 fF wire load on that inverter's output, a shunt resistance on every node and a larger gmin did not help.

Fix: the testbench runs with abstol 1e-14 A and chgtol 1e-17 C again, and then passes at every corner.

## Fault builds failed in parallel

Cause: two planted faults rebuild a GDS each, and signoff runs them at once. The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so one KLayout run removed a file that the other was reading, and both builds stopped with a missing `/tmp/..._pre.py` (`signoff run signoff/lithe_gain.toml`, faults).

Fix: the Makefile gives each KLayout run a temporary folder of its own (TMPDIR).

## Operating points at ss_cold

Cause: in the clean-clone CI run of the channel with power-down, the law testbench at ss_cold found no operating point at some points of its sweeps, and ngspice fell back on its transient operating point, which left the channel unsettled. Three of 21 gains of one sample were wrong (for example -88.6 dB at VMID + 0.45 V), the low-power law at sample 16 read a law error of 1.78 dB, and the nominal modes testbench read a mode step of 22 dB (extracted core). A nodeset on the IBIAS pin and NBIAS in the steady sources had made this worse and was taken out first.

Two things went wrong together (`signoff sim` of the law, modes and an operating-point testbench at ss_cold, extracted core, on copies of the testbenches):

- A sweep point needed more than ngspice's default 50 Newton iterations from its neighbour. ngspice then solves that point from scratch, by gmin and source stepping, and both failed in about one operating point in ten at ss_cold (2 of 21 over supply and control). The first signed-off channel needed fewer iterations, and its law testbench at ss_cold took 56 s, against 244 s here.
- ngspice's transient operating point runs for 10 us by default. The channel needs about 20 us to start from zero, so the fallback ended before the loops had settled.

Fix: the steady sources set itl2 to 200, and every testbench of the channel runs its transient operating point for 200 us (`optran`). With both, the law testbench at ss_cold takes 97 s and solves every sweep point by continuation, and the low-power law at ss_cold on CI's 20 samples meets every row (law error at most 0.40 dB, span at least 16.44 dB, one sample with one transient operating point). A larger itl1 and a diode clamp on the IBIAS pin did not help.

The operating points from scratch still failed often. The modes testbench at ss_cold, which then solved eleven (a first one and one for each of its ten AC runs), fell back on the transient operating point at three of them and took 534 s. On copies of the cells, ten such operating points at ss_cold (five control points in both modes) took no fallback either without the EN keeper or without the NBIAS hold XMHOLD, where the design with both fell back on one of the first two. The keeper is the pin's pull-down, so the hold was taken out first: with EN low the cut master's diode alone pulled NBIAS down. The modes testbench at ss_cold then took 186 s with no fallback and read 0.116 dB, as the first channel did, and off_current (1.9 nA at ss_cold, 1.7 nA at ff_hot) and wake_up (12.3 us at ss_cold, 15.4 us at ff_cold) were still met (`signoff sim signoff/lithe_gain.toml BENCH --corner CORNER`, extracted core). Without a hold, though, NBIAS falls only as fast as the master's diode discharges it once EN falls, so the hold came back as a long, weak device (0.4u/10u in place of 1u/0.45u). Ten operating points from scratch at ss_cold (five control points in both modes, extracted core) then took no fallback and as many Newton iterations as without a hold (16,144 against 16,869 in all).

## CI past 30 minutes

Cause: the clean-clone CI run of the channel with power-down spent 2145 s on the rows of signoff/lithe_gain.toml alone and was stopped in its faults after 52 minutes, against 21.4 minutes for the whole of the first signed-off channel's CI. A later clean-clone run, with the convergence fix above, spent 2283 s on those rows and 16,500 CPU-seconds in their testbenches. An operating point of the whole channel solved from scratch took about 2,450 Newton iterations at ss_cold (1,500 in the first channel), as many as some two hundred DC sweep points. The law testbench solved three of them a run (two sweeps and an AC check), the modes testbench ten, one for each AC run. In the faults, signoff ran each fault's corners two at a time, so the start-up fault ran its four starts at every corner one pair after another, and the M4 fault's chain took 2.3 minutes at tt.

Fix: the law testbenches make one DC sweep from one step below the range, and the modes testbench one sweep in each mode and a single AC check, which moved there from the law runs. The chain's transient keeps 100 points a period (the span moved by 0.0006 dB at tt), the start-up testbench runs the dead states first and stops at the first start that misses, which cannot be exceeded, and every deck skips the direct Newton iteration from scratch. The M4 fault is caught by pexp_core's own span row, which reads -0.41 to 0.07 dB with the fault at every corner in seconds. The law figures did not move (span 17.403 dB and law error 0.3074 dB at ss_cold before and after, extracted core) and the mode step moved by under 0.001 dB against the AC runs. The next clean-clone run took 28 minutes (`make test` 1641 s): 1145 s for the rows of signoff/lithe_gain.toml (7,850 CPU-seconds), 284 s for its faults and 143 s for the review configuration. The clean-clone run of the final design took 28.6 minutes (`make test` 1680 s) with nothing else running.

## Trim search fell back on operating points from scratch

Cause: the first trim search stepped the pins through the 64 codes in Gray order in one DC sweep at 27 C. Two of its points at tt lost Newton convergence within 200 iterations, and ngspice solved them from scratch by gmin stepping, which cost about as much as the other 128 points together (7,628 Newton iterations, 28 s of analysis). Both were steps that raised the string's resistance by a quarter or more: the TRIM5 step from t = +16 to t = -16, and a TRIM4 step in the negative half. On copies of the testbench that swept parts of the index range, the same steps taken downward converged (`signoff sim signoff/lithe_gain.toml trim --corner tt`, extracted core). An itl2 of 1000 made it worse (29,347 iterations), half steps that held the changing pin at VDD/2 fell back four times, because the pin's inverter then sits in its high-gain region, and a sweep of the code in binary order, one unit of resistance a step, fell back at every carry where several pins change at once.

Fix: the search makes two sweeps, from t = 0 up through the Gray indices 0 to 31 and from t = -32 down through the indices 63 to 32, so the pins of 16 and 32 units only ever lower the resistance. Each run now solves its two first points from scratch and no other (5,110 to 5,558 iterations and 18 to 20 s of analysis at tt, and at the ss and ff process and supply at 27 C).

## Trim index read one code off

Cause: the testbench's pin sources take the Gray bits of the swept index with floor(), and an index that reached 32 a rounding error below its integer read as 31. The sweep then measured t = +16 a second time in place of t = -16, and the smallest step read -1.57 dB (trim, tt).

Fix: half a step is added to the index before the floor.

## CI past 30 minutes with the gain trim

Cause: the first clean-clone run of `.ci/run` with the trim took 34.9 minutes on this machine's 8 cores and 216 CPU-minutes (user plus system), against 30 minutes and 180 CPU-minutes. The rows of signoff/lithe_gain.toml took 1578 s and the faults 328 s. The trim's search with its 40 mismatch samples, the trimmed laws and the model's run at t = +31 added about 35 CPU-minutes, and the long transients (startup, wake_up, powerdown) took 63 CPU-minutes, their cold corners 5 to 9 minutes a run with eight runs sharing the machine.

Fix: every deck without a .noise analysis runs on ngspice's KLU solver. The decks with one keep Sparse 1.3, because .noise reads wrong with KLU. Run alone at ss_cold, the law testbench took 10 s against 25 s with Sparse 1.3, and powerdown 92 s against 298 s, with the same figures to four digits (span 17.403 dB, law error 0.3074 against 0.3073 dB, off current 2.101 against 2.098 nA; `signoff sim signoff/lithe_gain.toml law powerdown --corner ss_cold`, extracted core). The trim search found the same codes and residuals at tt. With eight runs at once at ss_cold, startup took 143 s against 483 s and wake_up 109 s against 518 s in that CI run. The THD at the found code runs three periods after 10 us at 20 ns a step, which read within 0.1 dB of the thd testbench's 100 us at 10 ns at tt, ss_cold and ff_cold. The next clean-clone run took 25.4 minutes and 150.6 CPU-minutes, with 974 s for the rows of signoff/lithe_gain.toml and 405 s for its faults.

## Held-code gain at ff_cold misses with mismatch

Cause: the code found at 27 C, held at -40 C, left the gain at mid control 1.36 dB below 8.0 dB at ff_cold (trim_held, nominal, CI), within the ±1.5 dB of the row but with only 0.14 dB to spare. On CI's 20 mismatch samples of the trim_law testbench at ff_cold the held figure had a mean of -1.33 dB and a sigma of 0.10 dB, two samples read -1.51 and -1.53 dB, and the mean less 3 sigma was -1.62 dB. At ss_cold the mean was -1.21 dB, the sigma 0.07 dB and the worst -1.31 dB (`make trim-held`, which ran signoff/extra/trim_held.toml at the cold corners, extracted core). The drift comes from VEXP following the core's VS = 2(Kp/Kn)(VDD/2 - |VTp|) while IL does not, so a trim made once cannot hold it; the string and RT, all rppd, move IE by under 1 % between 27 C and -40 C.

Fix (first attempt): the trim string now closes to VSS through an NMOS in triode with its gate at VDD (XMfoot in trim_dac, w = 1 um, l = 13 um, about 45 kOhm at tt and 27 C, 15 % of RT and the string at t = 0), and RT is shortened from 150 to 105 kOhm (six segments of 34.2 um), so the untrimmed total at 27 C is unchanged. The NMOS's resistance follows the channel's mobility: 27 % lower at -40 C and 26 % higher at 85 C (operating point of the device alone at tt, ss and ff), which raises IE in the cold and lowers it in the heat, against the gain's own drift. Nominal held gains moved from -1.17, +1.11, -1.36 and +0.89 dB to -0.66, +0.43, -0.99 and +0.67 dB at ss_cold, ss_hot, ff_cold and ff_hot, with the found codes unchanged (+11, +26, -6) and the span at the found code at ss_hot 15.31 dB against 15.32 dB (`signoff sim signoff/lithe_gain.toml trim_law --schematic`). On CI's 20 samples at the four corners away from 27 C (`make trim-held`, now at all four, extracted core) the worst sample reads -1.12 dB at ff_cold, and the mean less 3 sigma is -1.20 dB there (mean -1.03 dB, sigma 0.057 dB); the highest mean plus 3 sigma is +0.86 dB at ff_hot. The NMOS's spread over process and supply (about ±12 % of its resistance) is a constant in dB that the search absorbs. With the foot, the model's block run of trim_dac lost its operating point at ff_cold: nominal at t = +12 with 50 iterations a point, and with KLU at t = 0 even with 1000, after singular-matrix warnings at the inner nodes of bypassed segments; with Sparse and 200 iterations it then failed on mismatch sample 21 of `make model-spread`. It now runs Sparse with 200 iterations and 1 TOhm from every node to ground, which removed the warnings, held every code nominal and on that sample, and moved the resistances by under 1e-5 of themselves; `make model-spread` then passed.

## Scale servo's phase margin

Cause: the first servo in vi_ctrl, an NMOS pair of 20 um by 10 um with PMOS loads of 8 um by 20 um and 0.6 pF on its output, had a phase margin of 57.0 to 58.9 degrees over the corners (scale_loop), against 60. The loads' mirror pole lies near the crossover, at about 0.7 MHz.

Fix: 2.4 pF on the output, in series with about 50 kOhm of rppd, whose zero takes back the mirror's phase: 73.0 to 79.1 degrees. Smaller loads (4 um by 10 um) also gave 72 degrees but an offset sigma of 1.13 mV over 20 samples at tt. The pair at 60 um by 12 um gives 0.58 mV, against the 2 mV at 3 sigma that the plan allows.

## Series PMOS of the core drawn at half its width

Cause: the first layout of pexp_core's series PMOS on BP gave it a fourth field of 2 in the device table, read as two series segments of half the width, so LVS reported W = 10 um against the schematic's 20 um (`signoff run signoff/pexp_core.toml`).

Fix: one segment of 20 um; LVS and the block's faults passed.

## x near 1 in the vi_ctrl sweep at two crossed corners

Cause: the crossed-corner run on the channel with the scale from VMID (`make crossed`) read the control pair's x as -0.98 and +1.04 at ss, 3.6 V, -40 C and -0.89 and +0.96 at ff, 3.0 V, -40 C, res wcs, in the vi_ctrl sweep (vi_ctrl with pexp_core as its load), and the rows passed, since they held x only beyond ±0.40. That deck took ngspice's default operating point, and where gmin and source stepping failed it fell back on a transient of 10 us. The sweep then started from a state with RB's top at 0.73 V against VMID at 1.80 V, and signoff noted the fallback. A transient of 100 us from the same operating point (run by hand on a copy of the deck) took RB's top to VMID within 10 us, so that state is not one the servo holds. The channel's own law and start-up at those corners read normally (span 16.4 and 16.7 dB).

Fix: the sweep finds its operating point as the channel's testbenches do, through a transient of 200 us where stepping fails: x reads -0.466 and +0.471 at ss, 3.6 V, -40 C and between 0.45 and 0.55 in magnitude at every crossed and locked corner, and the figures at the locked corners did not move. The rows control_x_low and control_x_high now also bound x within ±0.70, which no working control pair reaches inside the law error's limit.
