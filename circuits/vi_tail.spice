.subckt vi_tail VDD VSS NBIAS VEXP PSRC NTAIL RTB ENP ENN

* BIAS
XMB pbias NBIAS VSS VSS sg13_hv_nmos w=0.4u l=4u ; 0.2 uA from NBIAS
XMBP pbias pbias VDD VDD sg13_hv_pmos w=2u l=4u ; PMOS reference for the tail and the cascode bias
XMBC cbias pbias VDD VDD sg13_hv_pmos w=1u l=4u ; 0.1 uA into the cascode bias diode
XMBD cbias cbias VSS VSS sg13_hv_nmos w=0.5u l=10u ; low W/L puts the fold nodes near 0.24 V

* FOLDED INPUT STAGE
* The pair sits in its own n-well (body on the common source), so the common source stays near
* VEXP + 0.7 V. At VEXP = 30 mV, below the lowest VEXP of the channel, the pair keeps 220 mV of
* drain-source margin at ff_hot and 528 mV at ss_cold (tail_op, schematic).
XMT tail pbias VDD VDD sg13_hv_pmos w=4u l=4u ; about 0.45 uA tail
XM1 fold_p VEXP tail tail sg13_hv_pmos w=16u l=4u ; weak inversion, 64 um2 for 0.56 mV of threshold sigma a device
XM2 fold_n rt tail tail sg13_hv_pmos w=16u l=4u ; separate instance for its own mismatch draw
* The sinks carry 1.8 times the input half-current from the NBIAS gate voltage, so their
* current offset is the OTA's largest input offset term. Three 6u x 10u segments each give 180 um2.
XMS1A fold_p NBIAS sink_p1 VSS sg13_hv_nmos w=6u l=10u ; 0.4 uA fold sink, drain segment
XMS1B sink_p1 NBIAS sink_p2 VSS sg13_hv_nmos w=6u l=10u ; fold sink, middle segment
XMS1C sink_p2 NBIAS VSS VSS sg13_hv_nmos w=6u l=10u ; fold sink, source segment
XMS2A fold_n NBIAS sink_n1 VSS sg13_hv_nmos w=6u l=10u ; 0.4 uA fold sink, drain segment
XMS2B sink_n1 NBIAS sink_n2 VSS sg13_hv_nmos w=6u l=10u ; fold sink, middle segment
XMS2C sink_n2 NBIAS VSS VSS sg13_hv_nmos w=6u l=10u ; fold sink, source segment
XMK1 stage1 cbias fold_p VSS sg13_hv_nmos w=10u l=1u ; wide cascode, low VGS
XMK2 mirror cbias fold_n VSS sg13_hv_nmos w=10u l=1u ; wide cascode, low VGS
XML1 mirror mirror VDD VDD sg13_hv_pmos w=8u l=4u ; mirror load, diode on the feedback side, 32 um2
XML2 stage1 mirror VDD VDD sg13_hv_pmos w=8u l=4u ; mirror load output

* SECOND STAGE AND COMPENSATION
* The PMOS common source runs at the density of the mirror diode, so stage1 sits at the
* mirror diode voltage and the mirror halves see equal drain voltages (no systematic offset).
XMP2 gate stage1 stage2_source VDD sg13_hv_pmos w=12u l=4u ; 0.3 uA common source
XMP2S stage2_source ENN VDD VDD sg13_hv_pmos w=4u l=0.4u ; second stage off in power-down, when stage1 floats
XMN2 gate NBIAS VSS VSS sg13_hv_nmos w=0.6u l=4u ; 0.3 uA load
* The nulling resistor is well above 1/gm of the second stage, which puts the Miller zero
* in the left half plane, above the crossover at every corner and IE.
XRZ1 gate zero1 VSS rppd w=0.5u l=100u ; about 210 kOhm in four equal segments
XRZ2 zero1 zero2 VSS rppd w=0.5u l=100u ; nulling resistor segment
XRZ3 zero2 zero3 VSS rppd w=0.5u l=100u ; nulling resistor segment
XRZ4 zero3 null VSS rppd w=0.5u l=100u ; nulling resistor segment
XCC null stage1 cap_cmim w=30u l=30u ; about 1.4 pF Miller capacitor, margin with the larger OTA devices

* FOLLOWER AND RT
XMF PSRC gate rt VSS sg13_hv_nmos w=4u l=1u ; follower, drain on the PSRC diode
* The trim string below RTB adds 31 units and its foot about 45 kOhm at t = 0, so RT is 105 kOhm
* of the untrimmed 299 kOhm.
XRT1 rt rt1 VSS rppd w=0.5u l=34.2u ; RT segment 1 of 6, 105 kOhm in all
XRT2 rt1 rt2 VSS rppd w=0.5u l=34.2u ; RT segment
XRT3 rt2 rt3 VSS rppd w=0.5u l=34.2u ; RT segment
XRT4 rt3 rt4 VSS rppd w=0.5u l=34.2u ; RT segment
XRT5 rt4 rt5 VSS rppd w=0.5u l=34.2u ; RT segment
XRT6 rt5 RTB VSS rppd w=0.5u l=34.2u ; RT segment, lower end to the trim string

* IE DIODE
XMPS PSRC PSRC VDD VDD sg13_hv_pmos w=4u l=8u m=2 ; PSRC reference, two units of the gain cell's source

* CASCODED COPY INTO NTAIL
XMPC copy PSRC VDD VDD sg13_hv_pmos w=4u l=8u m=2 ; copy of IE, same size as the reference
XMPK NTAIL cascode copy VDD sg13_hv_pmos w=8u l=1u ; holds the copy drain at the PSRC voltage
* The NTAIL diode keeps its drain on its gate (0.5 to 1.0 V over corners and IE). The tail
* legs sit at VDD/2 less the pair's VGS, which this block cannot track without VMID, and a
* level shift would cost a branch and miss by more at ss_cold.
XMN NTAIL NTAIL VSS VSS sg13_hv_nmos w=4u l=8u ; NTAIL reference, one tail-leg unit
* The cascode gate comes from a replica stack at one eighth of the density-matched current,
* so the follower keeps its whole drain headroom down to the PSRC diode. The replica's sink
* is mirrored from its own copy of PSRC, a line that the OTA loop keeps live. Fed from NTAIL,
* as it first was, the copy had a state with no current that nothing left.
XMRP nrep PSRC VDD VDD sg13_hv_pmos w=1u l=8u ; IE/8 from PSRC
XMRN nrep nrep VSS VSS sg13_hv_nmos w=0.5u l=8u ; replica sink diode
XMRD replica replica VDD VDD sg13_hv_pmos w=1u l=8u ; PSRC replica at IE/8
XMRK cascode cascode replica VDD sg13_hv_pmos w=1u l=1u ; one eighth of the cascode
XMRS cascode nrep VSS VSS sg13_hv_nmos w=0.5u l=8u ; sinks IE/8

* POWER-DOWN CLAMPS
XMOFFP PSRC ENP VDD VDD sg13_hv_pmos w=1u l=0.4u ; PSRC at VDD, sources off
XMOFFS stage1 ENP VDD VDD sg13_hv_pmos w=1u l=0.4u ; stage1 at VDD in power-down
XMOFFT NTAIL ENN VSS VSS sg13_hv_nmos w=1u l=0.45u ; NTAIL at VSS, tail off
XMOFFG gate ENN VSS VSS sg13_hv_nmos w=1u l=0.45u ; OTA output at VSS, follower off
.ends vi_tail
