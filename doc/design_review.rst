Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
only from the specification and the plan. They worked concrete cases through it by hand and ran no
simulation. A second reading of the plan later added the cases S1 and S2. The table keeps each
finding with its failing case, its severity, the fix that went into the design, and the run that
covers it. Runs named ``review`` are block runs made by ``make review``, whose latest results are
in the next section. Rows named by their figure are rows of ``signoff/lithe_gain.toml``.

======  ==========================================================  ========  ==============================================================  ======================================
Case    Failing case                                                Severity  Fix                                                             Covered by
======  ==========================================================  ========  ==============================================================  ======================================
R1      Control pair loses a fifth of the control voltage to body   serious   Law written with n and the pair's VGS difference, RD·Ib near    review vi_ctrl_sweep at all corners,
        effect and its own VGS, span 11.7 to 13.8 dB                          0.76 V, IBIAS source with 500 MOhm                              law.span_db at ss_hot
R2      Core has a zero-current state left only over milliseconds   serious   Start-up device MSTART in pexp_core, sensed on the M3/M4 gate   startup.settle_us at all corners
R3      Triode pair 10 % below runaway at ff_cold, top of range     serious   Kn sized so VEXP stays near 0.60 V at ff_cold, 0.9 uA bias      review core_ff_cold at ff_cold
R4      Copy error between tail and PMOS sources missing from the   serious   Tail and sources copied at their references' drain voltages,    review cell_copy at ff_hot,
        law budget, 4.6 times amplified at ff_hot                             NTAIL copy cascoded in vi_tail                                  law.error_db at ff_hot
R5      A speed fault in the gain cell is caught by no row          serious   Fault planted in out_buf, low-power buffer current set so a     fault buffer_legs_from_inverter
                                                                              stuck buffer reads below 1.5 MHz
R6      CI time on two cores passed 30 minutes                      serious   M4 fault aimed at gain_span, law measured from a DC sweep       CI time in the README
R7      Unequal drain voltages of M3/M4 and M5/M6                   minor     M3 cascoded by M3C biased from the dummy diode M4C              review core_op at tt
R8      Core needs more current than budgeted                       minor     Core budget 9.0 uA, total 29 uA                                 power.wide_uw
R9      OTA input stage leaves saturation at 40 mV                  minor     Folded PMOS input stage with its own bias                       review tail_op at ss_cold, loop
R10     Converter swing 9 to 1 over temperature                     minor     Converter W/L set at ss_hot, checked at ff_cold                 review core_op at ss_hot
R11     No 100 mVpp at mid gain at ss_cold                          minor     thd prints the THD at the largest output it reaches             thd.thd_db at ss_cold (stretch)
R12     Large chain inputs expand the gain at ff_hot                minor     chain drives 1 mV peak                                          chain.span_db
R13     Bias lines recover slowly after a speed toggle              minor     chain waits 100 us after the toggle                             chain.span_db
R14     Miller zero three to four times above crossover at the      minor     rppd nulling resistor of about 210 kOhm                         loop.phase_margin_deg
        lowest IE
R15     Speed switches see 3.6 V across their gates                 minor     Stated in the README and the datasheet                          not simulated
R16     Open inputs leave gates floating                            minor     Pull-down on SPEED in out_buf, rppd pull of VCTL to VMID        startup.settle_us (late IBIAS)
R17     signoff draws the same 20 seeds at every corner             minor     Budget speaks of the worst of 20 samples at each corner         law.error_db
R18     Noise split wrong, total closes                             minor     Input pair sized by its weak-inversion W/L                      noise.input_uvrms
R19     M1/M2 threshold mismatch missing, W/L below the models'     minor     Series stacks of 10 um segments, mismatch in the budget         law.error_db with mismatch
        range
S1      Law held only in wide mode, where copies use four legs      serious   Law run in low-power mode too, with mismatch                    law_low_power.span_db and error_db,
                                                                                                                                              rows gain_span_low_power and
                                                                                                                                              law_error_low_power
S2      VMID loaded by the VCTL pull, so a high-impedance VMID      serious   Pull resistance and a 10 kOhm limit on the VMID and VCTL        law at tt with a 5 MOhm VMID source,
        source shrinks the span                                               sources stated in the port table                                run once by hand: span 2.9 dB
======  ==========================================================  ========  ==============================================================  ======================================

Review runs
-----------

``make review`` runs each block bench at the corner named and rewrites the table below. The bounds
are the ones the findings set. Every figure is from the schematic with estimated wire loads.

.. review runs begin

=======  =============  =======  ===============  =======  =====================  ======
finding  bench          corner   figure           value    bound                  result
=======  =============  =======  ===============  =======  =====================  ======
R1       vi_ctrl_sweep  tt       x_low            -0.4753  at most -0.40          met
R1       vi_ctrl_sweep  ss_cold  x_low            -0.4538  at most -0.40          met
R1       vi_ctrl_sweep  ss_hot   x_low            -0.4209  at most -0.40          met
R1       vi_ctrl_sweep  ff_cold  x_low            -0.5412  at most -0.40          met
R1       vi_ctrl_sweep  ff_hot   x_low            -0.5068  at most -0.40          met
R1       vi_ctrl_sweep  tt       x_high           0.4773   at least 0.40          met
R1       vi_ctrl_sweep  ss_cold  x_high           0.4495   at least 0.40          met
R1       vi_ctrl_sweep  ss_hot   x_high           0.4233   at least 0.40          met
R1       vi_ctrl_sweep  ff_cold  x_high           0.542    at least 0.40          met
R1       vi_ctrl_sweep  ff_hot   x_high           0.5112   at least 0.40          met
R1       vi_ctrl_sweep  ss_cold  vds_tail_min_mv  268.8    at least 100           met
R3       core_ff_cold   ff_cold  vexp_top         0.6019   at most 0.70           met
R3       core_ff_cold   ff_cold  vexp_monotonic   1        equal to 1             met
R3       core_ff_cold   ff_cold  m1_vds_ratio     0.6962   below 0.85             met
R4       cell_copy      ff_hot   copy_error_pct   -0.5117  within 4.6             met
R4       cell_copy      ff_hot   ratio_error_pct  -0.1047  within 1.0             met
R7       core_op        tt       vds_diff_mv      0.02034  within 1.0             met
R9       tail_op        ss_cold  input_margin_mv  547.4    above 0                met
R10      core_op        ss_hot   v_low            0.5259   between 0 and v_limit  met
R10      core_op        ff_cold  v_high           0.07814  above 0                met
=======  =============  =======  ===============  =======  =====================  ======

.. review runs end
