* BIAS REFERENCE AS A PMOS MIRROR
* With EN low the IP cuts its IBIAS pin, and an ideal current source would drive the pin
* hundreds of volts above VDD. A mirror output saturates at VDD, as a real reference does.
* Its reference branch hangs from its own supply, and Vbias_pin reads what the pin sinks,
* so the supply current is i(vdd) + i(vbias_pin). bias_on=0 takes IBIAS away.
.param bias_on=1
Vdd_reference vdd_reference 0 {vdd}
Ireference reference 0 {bias_on*1u}
XMreference reference reference vdd_reference vdd_reference sg13_hv_pmos w=4u l=8u m=2
XMoutput bias_out reference vdd_reference vdd_reference sg13_hv_pmos w=4u l=8u m=2
Vbias_pin bias_out ibias 0
Cbias_out bias_out 0 1p ; output device and routing of the reference

* Newton finds the live operating point at ff_cold only from a start near the bias levels.
.nodeset v(ibias)=0.8 v(reference)={vdd - 0.9} v(xdut.nbias)=0.8
