Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
only from the specification and the plan. They worked concrete cases through it by hand and ran no
simulation. A second reading of the plan later added the cases S1 and S2. The table keeps each
finding with its failing case, its severity, the fix that went into the design, and the signoff
rows that cover it. Block rows are those of ``signoff/lithe_gain_review.toml`` and channel rows
those of ``signoff/lithe_gain.toml``.

====  ============================================================  ========  ==============================================================  ==========================================
Case  Failing case                                                  Severity  Fix                                                             Covered by
====  ============================================================  ========  ==============================================================  ==========================================
R1    Control pair loses a fifth of the control voltage to body     serious   Law written with n and the pair's VGS difference, RD·Ib near    control_x_low, control_x_high,
      effect and its own VGS, span 11.7 to 13.8 dB                            0.76 V, IBIAS source with 500 MOhm                              control_tail_headroom, gain_span
R2    Core has a zero-current state left only over milliseconds     serious   Start-up device MSTART in pexp_core, sensed on the M3/M4 gate   startup
R3    Triode pair 10 % below runaway at ff_cold, top of range       serious   Kn sized so VEXP stays near 0.60 V at ff_cold, 0.9 uA bias      core_vexp_top, core_vexp_monotonic,
                                                                                                                                              core_triode_ratio
R4    Copy error between tail and PMOS sources missing from the     serious   Tail and sources copied at their references' drain voltages,    cell_copy_error, cell_ratio_error,
      law budget, 4.6 times amplified at ff_hot                               NTAIL copy cascoded in vi_tail                                  law_error
R5    A speed fault in the gain cell is caught by no row            serious   Fault planted in out_buf, low-power buffer current set so a     bandwidth_wide, with the fault
                                                                              stuck buffer reads below 1.5 MHz                                buffer_legs_from_inverter
R6    CI time on two cores passed 30 minutes                        serious   M4 fault caught by pexp_core's core_span, law from one DC       no row. CI was never run on two cores, so
                                                                              sweep a run                                                     this stays open
R7    Unequal drain voltages of M3/M4 and M5/M6                     minor     M3 cascoded by M3C biased from the dummy diode M4C              core_drain_match, law_error
R8    Core needs more current than budgeted                         minor     Core budget 9.0 uA, total 29 uA                                 power
R9    OTA input stage leaves saturation at 40 mV                    minor     Folded PMOS input stage with its own bias                       tail_input_margin, ota_stability
R10   Converter swing 9 to 1 over temperature                       minor     Converter W/L set at ss_hot, checked at ff_cold                 converter_low, converter_low_margin,
                                                                                                                                              converter_high
R11   No 100 mVpp at mid gain at ss_cold                            minor     thd prints the THD at the largest output it reaches             thd (stretch)
R12   Large chain inputs expand the gain at ff_hot                  minor     chain drives 1 mV peak                                          function_typical, function_corners
R13   Bias lines recover slowly after a speed toggle                minor     chain waits 100 us after the toggle                             function_typical, function_corners
R14   Miller zero three to four times above crossover at the        minor     rppd nulling resistor of about 210 kOhm                         ota_stability
      lowest IE
R15   Speed switches see 3.6 V across their gates                   minor     Stated in the project overview (Ports) and the datasheet        no row, not simulated
R16   Open inputs leave gates floating                              minor     Pull-down on SPEED in out_buf, rppd pull of VCTL to VMID,       no row. Every testbench drives SPEED, VCTL
                                                                              keeper on EN                                                    and EN, so no pin is simulated open
R17   signoff draws the same 20 seeds at every corner               minor     Budget speaks of the worst of 20 samples at each corner         law_error
R18   Noise split wrong, total closes                               minor     Input pair sized by its weak-inversion W/L                      noise
R19   M1/M2 threshold mismatch missing, W/L below the models'       minor     Series stacks of 10 um segments, mismatch in the budget         law_error, with mismatch
      range
S1    Law held only in wide mode, where copies use four legs        serious   Law run in low-power mode too, with mismatch                    gain_span_low_power, law_error_low_power
S2    VMID loaded by the VCTL pull, so a high-impedance VMID        serious   Pull resistance and a 10 kOhm limit on the VMID and VCTL        no row, law at tt with a 5 MOhm VMID
      source shrinks the span                                                 sources stated in the port table                                source run once by hand: span 2.9 dB
====  ============================================================  ========  ==============================================================  ==========================================

``make review`` runs ``signoff run signoff/lithe_gain_review.toml``, which holds each block bench
to its rows at the corners that the findings name, and CI runs the same configuration with the
others on every landing. signoff judges every figure, so we copy none here.

Review of the first cut
-----------------------

A later review of the first cut, then a schematic with estimated wire loads, found the cases
below.

====  ============================================================  ========  ==============================================================  ==========================================
Case  Failing case                                                  Severity  Fix                                                             Covered by
====  ============================================================  ========  ==============================================================  ==========================================
C1    Gain span under mismatch at ss_hot. With 20 mismatch samples  serious   Block runs with mismatch in one group at a time showed the      gain_span, gain_span_3sigma,
      the span at ss_hot ran 13.13 to 16.30 dB, 5 of 20 below 14              OTA's input offset as the largest term. The fold sinks, input   gain_span_low_power,
      dB, and the mean less 3 sigma was 12.3 dB.                              pair and mirror of vi_tail, the copy units of IE, M3/M4 and     gain_span_low_power_3sigma, and
                                                                              the IBIAS master with the tail sinks were enlarged, and RD set  the wide draw of ``make spread``
                                                                              again (failure notes, "Gain span and law error with no
                                                                              margin for mismatch").
C2    Law error at ff_cold has no margin. The 20 fixed samples      serious   The same resizing. The nominal error at ff_cold is the          law_error, law_error_3sigma,
      pass (worst 0.90 dB), but 80 samples on another seed reached            curvature of (1 + x)/(1 - x) at x near 0.55, so the margin      law_error_low_power,
      1.44 dB, and the mean plus 3 sigma was 1.21 dB.                         comes from a smaller mismatch sigma.                            law_error_low_power_3sigma, and the
                                                                                                                                              wide draw of ``make spread``
C3    The review runs were judged by a script of the project's own  serious   Each bound is a row of signoff/lithe_gain_review.toml, judged   the block rows in the table above
      (review/record.py), which held each figure to a bound of its            by signoff in CI, and the script is removed.
      own.
C4    pexp_core had two ports for one net (IP and VEXP), which the  minor     One port, VEXP, which IP feeds, in the pexp_core schematic.     LVS of the drawn pexp_core
      drawn core cannot match in LVS.
C5    The startup row's DC reference was an operating point found   serious   The bench reads the VGS of M4 in the DC reference and at the    startup
      from scratch. Had it landed in the core's dead state, a dead            end of both ramps. It is about 0.8 V with the loop live and
      final state would have matched it and the row would have                below 0.15 V with it dead, and settle_us reads 1e6 when any of
      passed.                                                                 the three is below 0.3 V.
C6    Absolute gain moves by about 7 dB over corners at one         minor     None in the channel. The datasheet states it, and the           no row
      control voltage. At mid control it is about +3.5 dB at                  gain-trim DAC of the later work takes it out. It is also why
      ss_cold and +11 dB at ff_hot (chain bench).                             the THD stretch row misses at ss_cold.
====  ============================================================  ========  ==============================================================  ==========================================

The wide draw of C1 and C2 is recorded in the mismatch record, with the seed and run that made it.

Review of the signed-off channel
--------------------------------

Once every row was met, what landed was reviewed again, by reading and by runs that the design
work never used (a mismatch draw on another seed, supply and gain-step runs). A review of the
power-down and trim plan followed (P1 to P6). P1 to P3 and P5 are met by the gain trim, P4 by the
bias-present line of the law's scale.

====  ============================================================  ========  ==============================================================  ==========================================
Case  Failing case                                                  Severity  Fix                                                             Covered by
====  ============================================================  ========  ==============================================================  ==========================================
D1    The cascode of vi_tail's NTAIL copy was biased by a replica   serious   The replica's sink is mirrored from its own PMOS copy of PSRC,  startup and wake_up, each from the dead
      fed from NTAIL, a loop with a zero-current state. At tt and             which the OTA loop keeps live. The startup testbench compares   core and the dead NTAIL copy as well, and
      ss_cold the start-up testbench ended with NTAIL at 0.07 to              NTAIL and the output common mode with the DC reference, and     the fault self_biased_cascode, extracted
      0.19 V and printed a passing time, and the extracted vi_tail            starts from both dead states held by switches in the            in CI and on the schematic by
      started only through its wiring capacitance.                            testbench.                                                      make startup-schematic
D2    The triode-runaway rows ran at ff_cold, but ff_hot is nearer  serious   M1 and M2 widened from 1.65 um to 2 um, so VS falls by about    core_vexp_top, core_vexp_monotonic,
      runaway: VEXP 0.772 V at the top with 0.9 uA of IBIAS,                  12 % and VEXP at the top with 0.9 uA of IBIAS is 0.674 V at     core_triode_ratio, all at every corner
      against 0.70 V.                                                         ff_hot. The bottom of the range falls to 33 mV at ss_cold.
D3    tail_input_margin ran at its easiest corner (538 mV at        serious   The row runs at every corner, at VEXP = 30 mV, below the new    tail_input_margin at every corner
      ss_cold against 230 mV at ff_hot).                                      lowest VEXP, and the sizing comment gives the ff_hot figure.
D4    The copy-error fixture held NTAIL's reference drain with a    serious   The fixture feeds IE into the real NTAIL reference diode at     cell_copy_error and cell_ratio_error at
      gain-100 controlled source.                                             its own drain voltage, with no controlled source.               every corner
D5    vi_tail's VDD well and the input pair's well (on its common   serious   Wells on different nets at least 3.2 um apart in both           well_spacing in the pexp_core and vi_tail
      source) were 1.60 um apart against 1.80 um (NW.b1), and the             layouts, measured by layout/well_spacing.py. The deck's blind   configurations, and a 'tool:' row in the
      kit's DRC deck joins the two wells through the PMOS between             spot is shown by tests/cases/nw_b1_blind_spot.py (one NW.b1     pending list
      them.                                                                   error with the wells alone, none once a PMOS joins them).
D6    The model's agreement is a replay, because each block law     serious   The model takes Rtrim(t) from a trim_dac block run into IE =    trim_model_agreement, at t = +31 at every
      keeps its measured residual.                                            VEXP/(RT + Rtrim), and the channel at t = +31 is predicted by   corner
                                                                              moving Rtrim alone.
D7    The model's block decks of one mismatch sample shared one     minor     Each block deck of a sample gets its own seed, drawn from the   model_spread record (make model-spread),
      seed, so their draws were correlated (0.997).                           sample's seed and the block's name.                             model tests
D8    The power testbench would report a dead channel's current.    minor     power reads wide_uw = 1e6 unless IE in the transient lies       power
                                                                              within 5 % of its DC reference.
D9    No low-power supply power, offset, supply rejection, gain-    minor     Testbenches for each, judged by a row where the specification   the integrator goals of the channel
      step settling, output swing or pin capacitance.                         gives a limit and recorded by a goal where it does not.         configuration and make characterise
D10   Rows and comments claimed more than was run (R6, R16, a       minor     R6 and R16 above say what was run. The failure note gives the   converter_low, with its sentinel
      72-degree note, a sentinel of converter_low that passed its             review's 70.1 degrees. converter_low's sentinel is -1e6.
      own row).
D11   N-well capacitance to the substrate is modelled nowhere.      minor     0.2 pF added once on IX, g1 and the OTA's common source at the  no row, run recorded in the failure notes
                                                                              corners where the loop and start-up are weakest.
D12   No dummy beside vi_tail's NTAIL reference, an inner label     minor     Dummy added, inner label removed, shared layout code in         LVS of both blocks, model tests
      (rt) in the top cell, 162 fF on resistor bodies, two layout             layout/pcells.py. The 162 fF is Magic's floating resistor
      scripts repeating 50 lines, model plots labelled                        bodies, with no wire over them. Plots say model, schematic or
      "transistors", 11 of 17 law mutants surviving the tests.                extracted, and the model tests kill 83 of 83 hand mutants.
P1    A trim of IL cannot reach its range, since the gain goes as   serious   trim_dac, a binary string of 63 equal rppd units below RT,      trim_range_low, trim_range_high,
      IL^-0.65.                                                               each segment bypassed by a switch scaled with it, so IE =       trim_step, trim_step_size and their
                                                                              VEXP/(RT + Rtrim(t)) and the gain goes as IT.                   every-corner rows, trim_stability, the
                                                                                                                                              fault trim_bits_swapped, make trim-codes
P2    The trim rows did not fit in CI.                              serious   One DC sweep a half of the code, in Gray order, for the whole   trim_residual_mismatch, trim_carry_step
                                                                              64-code search; samples at ss_cold and ff_hot only; the laws    and trim_top_step on 20 samples, a timed
                                                                              at the found code nominal; the 64 codes at each corner's own    clean-clone CI run
                                                                              temperature outside CI.
P3    A search at every corner hides temperature drift.             serious   Search at 27 C at the corner's process and supply, code held    trim_residual, trim_held, make trim-held
                                                                              at the corner's temperature. The string closes through an       (20 samples at the four corners away
                                                                              NMOS foot whose resistance follows mobility, which takes 0.4    from 27 C)
                                                                              to 0.7 dB of the held code's drift at the cold and hot
                                                                              corners.
P4    Every wake-up passed through the core's neutral state.        minor     The core's supply switch is in series with a PMOS on vi_ctrl's  wake_up, bias_absent_current
                                                                              bias-present line, a copy of the servo's Ib, so the core
                                                                              closes on EN and on bias present.
P5    A current-output trim DAC would triple the gate area on       minor     None needed once the trim is resistive.                         wake_up
      NBIAS.
P6    The ideal IBIAS source drives a cut pin far above VDD.        minor     Every testbench with EN low at any time takes IBIAS from a      off_current, bias_absent_current, wake_up
                                                                              PMOS mirror output.
====  ============================================================  ========  ==============================================================  ==========================================

Review of the law's scale
-------------------------

The review of the channel with power-down (F1 to F5) and the plan for the law's scale (G1 to G10)
led to Ib made from VMID. F2 and F5 stand as recorded in the plan: the law's margins and the
low-power saving are later steps. F3 is the next step's fixture repair.

====  ============================================================  ========  ==============================================================  ==========================================
Case  Failing case                                                  Severity  Fix                                                             Covered by
====  ============================================================  ========  ==============================================================  ==========================================
F1    The law had no room for a bias current that is not exactly 1  serious   Ib made in vi_ctrl from VMID across RB, sixteen of RD's seven   law_ibias_span, law_ibias_error, the fault
      uA: the span goes as 1/(RD·Ib) and Ib was a copy of IBIAS.              unit segments, by a single-stage servo; the control pair's      tail_sinks_on_nbias
                                                                              tail sinks copy its master.
F4    The channel drew 16 to 62 uA with EN high and IBIAS absent.   serious   NBIAS feet below RB, the trim string and the bias-present       bias_absent_current, off_current
                                                                              line, and a PMOS on that line, with a weak pull-up, in series
                                                                              with the core's supply switch (see G1, G3).
G1    With IBIAS absent the servo would run the control pair and    serious   An NMOS on NBIAS at the foot of RB.                             bias_absent_current, off_current
      the core's inputs.
G2    The law's worst cases move to corners that CI does not run:   serious   A configuration of those two corners, run in CI.                law_crossed_error, law_crossed_span
      ff at 3.0 V and -40 C for the law error, ss at 3.6 V and 85
      C for the span.
G3    The core would wait for NBIAS while IP and IX wait for VMID   serious   The core's series PMOS takes its gate from a copy of the        startup, startup_vmid_late, wake_up
      and the servo.                                                          servo's tail master, so the core has no supply until Ib flows.
G4    The change was missing from the CPU budget.                   serious   The IBIAS rows at the corners where each is worst, the late-    a timed clean-clone CI run
                                                                              VMID start at ss_cold and ff_cold only, the new fault on a row
                                                                              of two corners; the THD testbench runs three periods after 10
                                                                              us, and two faults run on rows at tt alone.
G5    The scale's error budget watched the offset, the smaller      minor     The servo's input pair at 60 um by 12 um (0.58 mV offset sigma  scale_offset_3sigma (at most 2 mV at 3
      term.                                                                   over 20 samples at tt) and the turnaround copy two units of     sigma, every corner); drawing in the
                                                                              vi_tail's PSRC unit, to be drawn common-centroid with its       next step
                                                                              diode.
G6    The lowest VEXP and IE fall below the checked values.         minor     tail_op checks the OTA input at 20 mV, and the loop runs at     tail_input_margin, ota_stability
                                                                              VEXP = 25 mV.
G7    The drawing table matched the tails to the IBIAS master.      minor     The servo's master feeds the tail sinks; the drawing follows    none yet
                                                                              in the next step.
G8    Stale figures of the AGC slopes and vi_ctrl's current.        minor     The datasheet states the supply power with the servo.           power
G9    About twice RD would miss the span by 14 %.                   minor     RB/RD = 16/7 = 2.29 in whole unit segments.                     law rows
G10   The triode rows lost their stress once IBIAS no longer moves  minor     The triode rows run with VMID at 0.9 of VDD/2, the scale 10 %   core_vexp_top, core_triode_ratio
      x.                                                                      low.
====  ============================================================  ========  ==============================================================  ==========================================
