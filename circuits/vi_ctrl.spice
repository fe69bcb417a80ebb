.subckt vi_ctrl VDD VSS IBIAS VMID VCTL EN IP IX NBIAS ENP ENN
* RD length, 3000 squares, final value set on the law bench
.param rd_length=1400u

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
* The span scales with Ib, so the master and the tail sinks are the same 128 um2 stack,
* two 4u x 8u pairs in series, W/L of 0.5 as the first cut's single master.
XMBIASA NBIAS NBIAS mbias VSS sg13_hv_nmos w=4u l=8u m=2 ; master diode, 1 uA, drain half
XMBIASB mbias NBIAS VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; master diode, source half

* TAIL SINKS
XMT1A tail_ctl NBIAS mt1 VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib = 1 uA, copy of the master stack
XMT1B mt1 NBIAS VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; tail sink, source half
XMT2A tail_mid NBIAS mt2 VSS sg13_hv_nmos w=4u l=8u m=2 ; Ib = 1 uA, copy of the master stack
XMT2B mt2 NBIAS VSS VSS sg13_hv_nmos w=4u l=8u m=2 ; tail sink, source half

* CONTROL PAIR
* Wide devices keep the pair in weak inversion and the tails above 100 mV at ss_cold.
XMCTL load_ctl VCTL tail_ctl VSS sg13_hv_nmos w=20u l=2u ; VCTL side, weak inversion
XMMID load_mid VMID tail_mid VSS sg13_hv_nmos w=20u l=2u ; VMID side, weak inversion
XRD tail_ctl tail_mid VSS rppd w=0.5u l={rd_length} ; degeneration RD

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

* WEAK PULL OF VCTL
* At least 1 MOhm at res bcs, so an open VCTL gives mid gain.
XRPULL VCTL VMID VSS rppd w=0.5u l=2250u ; weak pull to VMID

* estimated wire load
Cwtail_ctl tail_ctl VSS 5f
Cwtail_mid tail_mid VSS 5f
Cwload_ctl load_ctl VSS 3f
Cwload_mid load_mid VSS 3f
Cwnbias NBIAS VSS 10f
Cwibias IBIAS VSS 10f
Cwen EN VSS 10f
Cwenp ENP VSS 20f
Cwenn ENN VSS 20f
.ends vi_ctrl
