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
R6    CI time on two cores passed 30 minutes                        serious   M4 fault aimed at function_typical, law from a DC sweep         no row, CI time recorded in the project
                                                                                                                                              overview (Sign-off)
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
R16   Open inputs leave gates floating                              minor     Pull-down on SPEED in out_buf, rppd pull of VCTL to VMID        startup (late IBIAS)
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
