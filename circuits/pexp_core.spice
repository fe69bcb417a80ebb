.subckt pexp_core VDD VSS VEXP IX ENN BP
* The IP current of vi_ctrl enters at VEXP, the drain of M2.
* IX is the converter node G2.

* SUPPLY SWITCH
* The converter, its replica and the start-up reference share one switch, so they see the same drop.
XMBP vcs BP VDD VDD sg13_hv_pmos w=20u l=0.4u ; bias present: on while vi_ctrl's Ib flows, starved without it; with the switch it dropped up to 2.0 mV (1.3 + 0.7 mV at ff_cold, top of the control range) in one schematic run on a copy of the law testbench, which no row holds
XMSW vsw ENN vcs VDD sg13_hv_pmos w=8u l=0.4u ; under 1 mV at the largest converter current

* CONVERTER
* M7 and M8 are four 10 um segments each, in their own wells, so W/L = 1.5/40.
* The W/L is set by v at ss_hot, low end of the control range, below 0.7 (VDD/2 - |VTp|).
XM7A IX IX m7a VDD sg13_hv_pmos w=1.5u l=10u ; converter pull-up, drain segment
XM7B m7a IX m7b VDD sg13_hv_pmos w=1.5u l=10u ; converter pull-up
XM7C m7b IX m7c VDD sg13_hv_pmos w=1.5u l=10u ; converter pull-up
XM7D m7c IX vsw VDD sg13_hv_pmos w=1.5u l=10u ; converter pull-up, source segment
XM8A VSS VSS m8a IX sg13_hv_pmos w=1.5u l=10u ; converter pull-down, drain segment, well on IX
XM8B m8a VSS m8b IX sg13_hv_pmos w=1.5u l=10u ; converter pull-down
XM8C m8b VSS m8c IX sg13_hv_pmos w=1.5u l=10u ; converter pull-down
XM8D m8c VSS IX IX sg13_hv_pmos w=1.5u l=10u ; converter pull-down, source segment

* REPLICA, CONVERTER ZERO FOR M1
XM7RA g1 g1 m7ra VDD sg13_hv_pmos w=1.5u l=10u ; copy of M7
XM7RB m7ra g1 m7rb VDD sg13_hv_pmos w=1.5u l=10u ; copy of M7
XM7RC m7rb g1 m7rc VDD sg13_hv_pmos w=1.5u l=10u ; copy of M7
XM7RD m7rc g1 vsw VDD sg13_hv_pmos w=1.5u l=10u ; copy of M7
XM8RA VSS VSS m8ra g1 sg13_hv_pmos w=1.5u l=10u ; copy of M8, well on g1
XM8RB m8ra VSS m8rb g1 sg13_hv_pmos w=1.5u l=10u ; copy of M8
XM8RC m8rb VSS m8rc g1 sg13_hv_pmos w=1.5u l=10u ; copy of M8
XM8RD m8rc VSS g1 g1 sg13_hv_pmos w=1.5u l=10u ; copy of M8

* TRIODE PAIR
* W/L = 2/20 holds VEXP at the top of the range to 0.674 V at ff_hot with 0.9 uA of IBIAS, clear of
* the 0.70 V limit, and M1 at 0.73 of its VDSsat (core_ff_cold, schematic). VEXP is then 0.14 V at mid
* control at tt and 33 mV at the bottom at ss_cold (vi_ctrl_sweep), which the OTA input takes.
XM1A d1 g1 m1 VSS sg13_hv_nmos w=2u l=10u ; reference triode, drain segment
XM1B m1 g1 VSS VSS sg13_hv_nmos w=2u l=10u ; reference triode, source segment
XM2A VEXP IX m2 VSS sg13_hv_nmos w=2u l=10u ; output triode, drain segment
XM2B m2 IX VSS VSS sg13_hv_nmos w=2u l=10u ; output triode, source segment

* SATURATED PAIR AND CASCODES
* M4C stacks a diode on M4 whose voltage is the gate of the cascode M3C, so M3 sees the drain voltage of M4.
XM3A d3 g34 m3 VSS sg13_hv_nmos w=20u l=10u ; matched to M4; 400 um2 holds the pair's VT offset to 0.5 mV, which the law sees as VDS1 - VDS2
XM3B m3 g34 d1 VSS sg13_hv_nmos w=20u l=10u ; M3 source segment
XM3C g56 cas d3 VSS sg13_hv_nmos w=4u l=4u ; holds M3 drain at g34
XM4A g34 g34 m4 VSS sg13_hv_nmos w=20u l=10u ; diode, sets VDS2 = VDS1, same size as M3
XM4B m4 g34 VEXP VSS sg13_hv_nmos w=20u l=10u ; M4 source segment
XM4C cas cas g34 VSS sg13_hv_nmos w=4u l=4u ; dummy diode, copy of M3C

* PMOS MIRROR
* Long segments keep the copy error of M6 small, since M6 still sees up to 1 V more or less drain voltage than M5.
XM5A m5 g56 VDD VDD sg13_hv_pmos w=16u l=10u ; mirror diode, source segment
XM5B g56 g56 m5 VDD sg13_hv_pmos w=16u l=10u ; mirror diode, drain segment
XM6A m6 g56 VDD VDD sg13_hv_pmos w=16u l=10u ; mirror output, source segment
XM6B cas g56 m6 VDD sg13_hv_pmos w=16u l=10u ; mirror output, drain segment

* START-UP
* With no loop current g34 falls to VEXP, MSENSE lets go of sense and MSTART pulls g56 down.
* MSENSE takes over the reference once M4 carries a few percent of its lowest working current.
XMREFA sense g1 mref1 VDD sg13_hv_pmos w=0.4u l=10u ; reference, copy of M7R at 0.27
XMREFB mref1 g1 mref2 VDD sg13_hv_pmos w=0.4u l=10u ; reference
XMREFC mref2 g1 mref3 VDD sg13_hv_pmos w=0.4u l=10u ; reference
XMREFD mref3 g1 vsw VDD sg13_hv_pmos w=0.4u l=10u ; reference
XMSENSE sense g34 VSS VSS sg13_hv_nmos w=4u l=4u ; loop-current sense, copy of M4 without body effect
XMSTART g56 sense VSS VSS sg13_hv_nmos w=0.5u l=10u ; start-up pull, off at VGS near 0
.ends pexp_core
