.subckt out_buf VDD VSS GP GN OUTP OUTN NBIAS SPEED

* SPEED BUFFER
* two minimum inverters, so the pin sees one small gate and the legs a sharp edge
XMinvp speed_n SPEED VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn speed_n SPEED VSS VSS sg13_hv_nmos w=1u l=0.45u
XMbufp speed_on speed_n VDD VDD sg13_hv_pmos w=1u l=0.4u
XMbufn speed_on speed_n VSS VSS sg13_hv_nmos w=1u l=0.45u

* SPEED PULL-DOWN
* W/L of 1/40 on NBIAS sinks about 50 nA, also from a pin driven high
XMpull0 SPEED NBIAS pull_1 VSS sg13_hv_nmos w=0.5u l=10u
XMpull1 pull_1 NBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u

* FOLLOWER ON OUTP
XMfollower_outp VDD GP OUTP VSS sg13_hv_nmos w=8u l=1u ; near weak inversion, output near 1.2 V at ss_cold
* 3 NBIAS half-units in series copy 1/6 uA per leg, which sets the pole
XMsink_outp0_0 sink_outp0 NBIAS sink_outp0_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp0_1 sink_outp0_1 NBIAS sink_outp0_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp0_2 sink_outp0_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outp1_0 sink_outp1 NBIAS sink_outp1_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp1_1 sink_outp1_1 NBIAS sink_outp1_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp1_2 sink_outp1_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outp2_0 sink_outp2 NBIAS sink_outp2_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp2_1 sink_outp2_1 NBIAS sink_outp2_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp2_2 sink_outp2_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outp3_0 sink_outp3 NBIAS sink_outp3_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp3_1 sink_outp3_1 NBIAS sink_outp3_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outp3_2 sink_outp3_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
* minimum-length switches, leg 0 always on to match
XMsink_switch_outp0 OUTP VDD sink_outp0 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outp1 OUTP speed_on sink_outp1 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outp2 OUTP speed_on sink_outp2 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outp3 OUTP speed_on sink_outp3 VSS sg13_hv_nmos w=2u l=0.45u

* FOLLOWER ON OUTN
XMfollower_outn VDD GN OUTN VSS sg13_hv_nmos w=8u l=1u ; near weak inversion, output near 1.2 V at ss_cold
* 3 NBIAS half-units in series copy 1/6 uA per leg, which sets the pole
XMsink_outn0_0 sink_outn0 NBIAS sink_outn0_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn0_1 sink_outn0_1 NBIAS sink_outn0_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn0_2 sink_outn0_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outn1_0 sink_outn1 NBIAS sink_outn1_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn1_1 sink_outn1_1 NBIAS sink_outn1_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn1_2 sink_outn1_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outn2_0 sink_outn2 NBIAS sink_outn2_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn2_1 sink_outn2_1 NBIAS sink_outn2_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn2_2 sink_outn2_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
XMsink_outn3_0 sink_outn3 NBIAS sink_outn3_1 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn3_1 sink_outn3_1 NBIAS sink_outn3_2 VSS sg13_hv_nmos w=1u l=4u
XMsink_outn3_2 sink_outn3_2 NBIAS VSS VSS sg13_hv_nmos w=1u l=4u
* minimum-length switches, leg 0 always on to match
XMsink_switch_outn0 OUTN VDD sink_outn0 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outn1 OUTN speed_on sink_outn1 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outn2 OUTN speed_on sink_outn2 VSS sg13_hv_nmos w=2u l=0.45u
XMsink_switch_outn3 OUTN speed_on sink_outn3 VSS sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
Cw_outp OUTP VSS 5f ; estimated wire load
Cw_outn OUTN VSS 5f ; estimated wire load
Cw_speed_n speed_n VSS 2f ; estimated wire load
Cw_speed_on speed_on VSS 5f ; estimated wire load
.ends out_buf
