.subckt vi_ctrl VDD VSS IBIAS VMID VCTL EN IP IX NBIAS ENP ENN BP

* ENABLE BUFFER
* The keeper holds an open or low EN at VSS while ENN is high, and lets go once EN is driven high,
* so it draws nothing from a high EN. EN starts low at power-up, because nothing lifts it.
XMENKEEP EN ENN VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMENNP ENN EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMENNN ENN EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMENPP ENP ENN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMENPN ENP ENN VSS VSS sg13_hv_nmos w=1u l=0.45u

* BIAS MASTER
* In power-down the master is cut from IBIAS and NBIAS is held at VSS, which turns off every
* NBIAS copy in the channel.
* The hold is a long, weak device. A 1u/0.45u hold beside the EN keeper made gmin and source
* stepping fail at three of the eleven operating points of the modes testbench at ss_cold.
* The cut also keeps IBIAS and NBIAS separate nets, where a 1 kOhm rppd stood before. That
* rppd stopped transients with a timestep too small at the pin whenever the cut closed.
XMCUT IBIAS ENP NBIAS VSS sg13_hv_nmos w=2u l=0.45u ; master cut from IBIAS
XMHOLD NBIAS ENN VSS VSS sg13_hv_nmos w=0.4u l=10u ; NBIAS at VSS in power-down
* The master and every NBIAS copy are the same 128 um2 stack, two 4u x 8u pairs in series.
XMBIASA NBIAS NBIAS mbias VSS sg13_hv_nmos w=4u l=8u m=2 ; master diode, 1 uA, drain half
XMBIASB mbias NBIAS VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; master diode, source half

* TAIL SINKS
XMT1A tail_ctl nib mt1 VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib, copy of the servo's tail master
XMT1B mt1 nib VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; tail sink, source half
XMT2A tail_mid nib mt2 VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib, copy of the servo's tail master
XMT2B mt2 nib VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; tail sink, source half

* CONTROL PAIR
* Wide devices keep the pair in weak inversion and the tails above 100 mV at ss_cold.
XMCTL load_ctl VCTL tail_ctl VSS sg13_hv_nmos w=20u l=2u ; VCTL side, weak inversion
XMMID load_mid VMID tail_mid VSS sg13_hv_nmos w=20u l=2u ; VMID side, weak inversion
XRD1 tail_ctl rd1 VSS rppd w=0.5u l=200u ; degeneration RD, seven unit segments of 200 um, the unit that RB shares
XRD2 rd1 rd2 VSS rppd w=0.5u l=200u ; RD segment
XRD3 rd2 rd3 VSS rppd w=0.5u l=200u ; RD segment
XRD4 rd3 rd4 VSS rppd w=0.5u l=200u ; RD segment
XRD5 rd4 rd5 VSS rppd w=0.5u l=200u ; RD segment
XRD6 rd5 rd6 VSS rppd w=0.5u l=200u ; RD segment
XRD7 rd6 tail_mid VSS rppd w=0.5u l=200u ; RD segment

* PMOS LOADS AND HALF-SCALE COPIES
* Loads are two units, copies one unit, each unit 2u x 2 x 10u, so the copies deliver half the pair currents.
XMLA1 load_ctl load_ctl la VDD sg13_hv_pmos w=2u l=10u m=2 ; diode load, drain segment
XMLA2 la load_ctl VDD VDD sg13_hv_pmos w=2u l=10u m=2 ; diode load, source segment
XMPA1 IP load_ctl pa VDD sg13_hv_pmos w=2u l=10u ; IP = (Ib + Iin)/2, drain segment
XMPA2 pa load_ctl VDD VDD sg13_hv_pmos w=2u l=10u ; IP copy, source segment
XMLB1 load_mid load_mid lb VDD sg13_hv_pmos w=2u l=10u m=2 ; diode load, drain segment
XMLB2 lb load_mid VDD VDD sg13_hv_pmos w=2u l=10u m=2 ; diode load, source segment
XMPX1 IX load_mid px VDD sg13_hv_pmos w=2u l=10u ; IX = (Ib - Iin)/2, drain segment
XMPX2 px load_mid VDD VDD sg13_hv_pmos w=2u l=10u ; IX copy, source segment

* SCALE SERVO
* The law's scale is RD·Ib. Ib is VMID across RB, an rppd of sixteen of RD's seven unit segments
* (RB/RD = 2.29), so RD·Ib = VMID·RD/RB follows neither IBIAS nor the sheet resistance. A
* single-stage OTA with an NMOS input pair holds VMID on RB through an NMOS follower, as vi_tail
* holds VEXP on RT; the PMOS diode in the follower's drain and its copy feed the tail master, which
* the control pair's two tail sinks copy. NBIAS still biases the OTA and every other copy.
XMSA sd VMID stail VSS sg13_hv_nmos w=60u l=12u ; servo input, VMID side; 720 um2 for 0.58 mV offset sigma (scale_loop, 20 samples at tt)
XMSB sgate rbt stail VSS sg13_hv_nmos w=60u l=12u ; servo input, RB side
XMSLA sd sd VDD VDD sg13_hv_pmos w=8u l=20u ; servo load diode, 160 um2 so the loads add little to the offset
XMSLB sgate sd VDD VDD sg13_hv_pmos w=8u l=20u ; servo load copy
XMSTA stail NBIAS mst VSS sg13_hv_nmos w=4u l=8u ; servo tail 0.5 uA, half a master stack
XMSTB mst NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ; servo tail, source half
XCS szero VSS cap_cmim w=40u l=40u ; about 2.4 pF on the OTA output sets the loop's crossover near 0.4 MHz
XRS sgate szero VSS rppd w=0.5u l=100u ; about 50 kOhm, a zero that takes back the load mirror's phase: 72.9 deg at worst (ff_hot) against 60.7 deg (ff_cold) with the same 2.4 pF and no resistor (scale_loop)
XMFB fdrn sgate rbt VSS sg13_hv_nmos w=4u l=1u ; follower, as vi_tail's
XMRBF rbf NBIAS VSS VSS sg13_hv_nmos w=40u l=0.5u ; RB's foot on NBIAS: no Ib without IBIAS or with EN low; 0.74 mV at tt (0.05 % of VMID)
XMPB fdrn fdrn VDD VDD sg13_hv_pmos w=4u l=8u m=2 ; Ib diode, two units of vi_tail's PSRC unit
XMPBC nib fdrn VDD VDD sg13_hv_pmos w=4u l=8u m=2 ; Ib turnaround copy, the same two units, to be drawn common-centroid with the diode
XMIBA nib nib mib VSS sg13_hv_nmos w=4u l=8u m=2 ; tail master, the sinks' 128 um2 stack, drain half
XMIBB mib nib VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; tail master, source half

* BIAS-PRESENT LINE
* A copy of Ib from the tail master into a PMOS diode. With Ib present BP sits a strong-inversion
* VSG below VDD and holds the core's series PMOS on; with no Ib the diode lets BP rise to VDD and
* the core's supply is starved, with no node that switches with a high gain.
XMBPA BP nib mbp VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib copy, the master's stack, drain half
XMBPB mbp nib mbf VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib copy, source half
XMBPF mbf NBIAS VSS VSS sg13_hv_nmos w=4u l=1u ; line foot on NBIAS: with IBIAS absent the line carries at most 8 times the master's leakage, whatever Ib the servo keeps
XMBPU BP VSS VDD VDD sg13_hv_pmos w=0.4u l=300u ; pull-up of 0.07 to 0.15 uA over the corners (0.11 uA at tt, beside 0.79 uA in the line diode; scale_loop's operating point with zero-volt sources, run once on a copy), which takes BP to VDD once the line carries less, instead of the diode's own slow decay
XMBPD BP BP VDD VDD sg13_hv_pmos w=1u l=4u ; line diode, narrow for a large overdrive on the core's series PMOS
XRB1 rbt rb1 VSS rppd w=0.5u l=200u ; RB, sixteen unit segments of RD
XRB2 rb1 rb2 VSS rppd w=0.5u l=200u ; RB segment
XRB3 rb2 rb3 VSS rppd w=0.5u l=200u ; RB segment
XRB4 rb3 rb4 VSS rppd w=0.5u l=200u ; RB segment
XRB5 rb4 rb5 VSS rppd w=0.5u l=200u ; RB segment
XRB6 rb5 rb6 VSS rppd w=0.5u l=200u ; RB segment
XRB7 rb6 rb7 VSS rppd w=0.5u l=200u ; RB segment
XRB8 rb7 rb8 VSS rppd w=0.5u l=200u ; RB segment
XRB9 rb8 rb9 VSS rppd w=0.5u l=200u ; RB segment
XRB10 rb9 rb10 VSS rppd w=0.5u l=200u ; RB segment
XRB11 rb10 rb11 VSS rppd w=0.5u l=200u ; RB segment
XRB12 rb11 rb12 VSS rppd w=0.5u l=200u ; RB segment
XRB13 rb12 rb13 VSS rppd w=0.5u l=200u ; RB segment
XRB14 rb13 rb14 VSS rppd w=0.5u l=200u ; RB segment
XRB15 rb14 rb15 VSS rppd w=0.5u l=200u ; RB segment
XRB16 rb15 rbf VSS rppd w=0.5u l=200u ; RB segment

* WEAK PULL OF VCTL
* At least 1 MOhm at res bcs, so an open VCTL gives mid gain.
XRPULL VCTL VMID VSS rppd w=0.5u l=2250u ; weak pull to VMID

* estimated wire load
Cwtail_ctl tail_ctl VSS 5f
Cwtail_mid tail_mid VSS 5f
Cwload_ctl load_ctl VSS 3f
Cwload_mid load_mid VSS 3f
Cwnbias NBIAS VSS 10f
Cwnib nib VSS 10f
Cwbp BP VSS 10f
Cwrbt rbt VSS 5f
Cwsgate sgate VSS 5f
Cwfdrn fdrn VSS 5f
Cwibias IBIAS VSS 10f
Cwen EN VSS 10f
Cwenp ENP VSS 20f
Cwenn ENN VSS 20f
.ends vi_ctrl
