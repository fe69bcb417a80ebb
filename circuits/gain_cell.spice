.subckt gain_cell VDD VSS INP INN GP GN NTAIL PSRC NBIAS SPEED

* SPEED INVERTER
* minimum size, static input
XMinvp speed_n SPEED VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn speed_n SPEED VSS VSS sg13_hv_nmos w=1u l=0.45u

* INPUT PAIR
* W/L of 400 keeps 5 uA per side in weak inversion at ff_hot
XM1 GN INP tail VSS sg13_hv_nmos w=10u l=1u m=40 ; INP on GN makes GP the non-inverting output
XM2 GP INN tail VSS sg13_hv_nmos w=10u l=1u m=40

* TAIL LEGS
* one NTAIL unit per leg copies IE, 32 um2 like its reference in vi_tail
XMtail0 tail_leg0 NTAIL VSS VSS sg13_hv_nmos w=4u l=8u
XMtail1 tail_leg1 NTAIL VSS VSS sg13_hv_nmos w=4u l=8u
XMtail2 tail_leg2 NTAIL VSS VSS sg13_hv_nmos w=4u l=8u
XMtail3 tail_leg3 NTAIL VSS VSS sg13_hv_nmos w=4u l=8u
* minimum-length switches, leg 0 always on to match
XMtail_switch0 tail VDD tail_leg0 VSS sg13_hv_nmos w=2u l=0.45u
XMtail_switch1 tail SPEED tail_leg1 VSS sg13_hv_nmos w=2u l=0.45u
XMtail_switch2 tail SPEED tail_leg2 VSS sg13_hv_nmos w=2u l=0.45u
XMtail_switch3 tail SPEED tail_leg3 VSS sg13_hv_nmos w=2u l=0.45u

* SOURCES ON GP
* one PSRC unit per leg copies IE/2
XMsource_gp0 source_gp0 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gp1 source_gp1 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gp2 source_gp2 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gp3 source_gp3 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
* minimum-length switches, leg 0 always on to match
XMsource_switch_gp0 GP VSS source_gp0 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gp1 GP speed_n source_gp1 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gp2 GP speed_n source_gp2 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gp3 GP speed_n source_gp3 VDD sg13_hv_pmos w=2u l=0.4u

* LOADS ON GP
* W/L of 1 at IL/4 puts the output near 2.15 V at ss_cold
* The loads run in moderate inversion to leave 0.85 V across the sources at ss_cold.
* This lowers their gm/ID and adds about 6 dB to the ideal gain at every IE.
XMload_gp0 load_gp0 GP VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gp1 load_gp1 GP VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gp2 load_gp2 GP VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gp3 load_gp3 GP VDD VDD sg13_hv_pmos w=2u l=2u
* minimum-length switches, leg 0 always on to match
XMload_switch_gp0 GP VSS load_gp0 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gp1 GP speed_n load_gp1 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gp2 GP speed_n load_gp2 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gp3 GP speed_n load_gp3 VDD sg13_hv_pmos w=2u l=0.4u

* SINKS ON GP
* 4 NBIAS units in series copy IL/4 per leg
XMsink_gp0_0 sink_gp0 NBIAS sink_gp0_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp0_1 sink_gp0_1 NBIAS sink_gp0_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp0_2 sink_gp0_2 NBIAS sink_gp0_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp0_3 sink_gp0_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gp1_0 sink_gp1 NBIAS sink_gp1_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp1_1 sink_gp1_1 NBIAS sink_gp1_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp1_2 sink_gp1_2 NBIAS sink_gp1_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp1_3 sink_gp1_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gp2_0 sink_gp2 NBIAS sink_gp2_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp2_1 sink_gp2_1 NBIAS sink_gp2_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp2_2 sink_gp2_2 NBIAS sink_gp2_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp2_3 sink_gp2_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gp3_0 sink_gp3 NBIAS sink_gp3_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp3_1 sink_gp3_1 NBIAS sink_gp3_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp3_2 sink_gp3_2 NBIAS sink_gp3_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gp3_3 sink_gp3_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* minimum-length switches, leg 0 always on to match
XMsink_switch_gp0 GP VDD sink_gp0 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gp1 GP SPEED sink_gp1 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gp2 GP SPEED sink_gp2 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gp3 GP SPEED sink_gp3 VSS sg13_hv_nmos w=2u l=0.45u

* SOURCES ON GN
* one PSRC unit per leg copies IE/2
XMsource_gn0 source_gn0 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gn1 source_gn1 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gn2 source_gn2 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
XMsource_gn3 source_gn3 PSRC VDD VDD sg13_hv_pmos w=4u l=8u
* minimum-length switches, leg 0 always on to match
XMsource_switch_gn0 GN VSS source_gn0 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gn1 GN speed_n source_gn1 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gn2 GN speed_n source_gn2 VDD sg13_hv_pmos w=2u l=0.4u
XMsource_switch_gn3 GN speed_n source_gn3 VDD sg13_hv_pmos w=2u l=0.4u

* LOADS ON GN
* W/L of 1 at IL/4 puts the output near 2.15 V at ss_cold
XMload_gn0 load_gn0 GN VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gn1 load_gn1 GN VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gn2 load_gn2 GN VDD VDD sg13_hv_pmos w=2u l=2u
XMload_gn3 load_gn3 GN VDD VDD sg13_hv_pmos w=2u l=2u
* minimum-length switches, leg 0 always on to match
XMload_switch_gn0 GN VSS load_gn0 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gn1 GN speed_n load_gn1 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gn2 GN speed_n load_gn2 VDD sg13_hv_pmos w=2u l=0.4u
XMload_switch_gn3 GN speed_n load_gn3 VDD sg13_hv_pmos w=2u l=0.4u

* SINKS ON GN
* 4 NBIAS units in series copy IL/4 per leg
XMsink_gn0_0 sink_gn0 NBIAS sink_gn0_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn0_1 sink_gn0_1 NBIAS sink_gn0_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn0_2 sink_gn0_2 NBIAS sink_gn0_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn0_3 sink_gn0_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gn1_0 sink_gn1 NBIAS sink_gn1_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn1_1 sink_gn1_1 NBIAS sink_gn1_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn1_2 sink_gn1_2 NBIAS sink_gn1_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn1_3 sink_gn1_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gn2_0 sink_gn2 NBIAS sink_gn2_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn2_1 sink_gn2_1 NBIAS sink_gn2_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn2_2 sink_gn2_2 NBIAS sink_gn2_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn2_3 sink_gn2_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMsink_gn3_0 sink_gn3 NBIAS sink_gn3_1 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn3_1 sink_gn3_1 NBIAS sink_gn3_2 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn3_2 sink_gn3_2 NBIAS sink_gn3_3 VSS sg13_hv_nmos w=2u l=4u
XMsink_gn3_3 sink_gn3_3 NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* minimum-length switches, leg 0 always on to match
XMsink_switch_gn0 GN VDD sink_gn0 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gn1 GN SPEED sink_gn1 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gn2 GN SPEED sink_gn2 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_gn3 GN SPEED sink_gn3 VSS sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
Cw_gp GP VSS 5f ; estimated wire load
Cw_gn GN VSS 5f ; estimated wire load
Cw_tail tail VSS 5f ; estimated wire load
Cw_speed_n speed_n VSS 5f ; estimated wire load
.ends gain_cell
