* STEADY SOURCES
* Each port is driven through the source impedance of the port table.
.include $ROOT/benches/channel.inc
Vdd vdd 0 {vdd}

* CONVERGENCE
* A sweep point may take more than the default 50 Newton iterations from its
* neighbour, and ngspice then solves that point from scratch, which fails at
* ss_cold about one time in ten. Every deck's optran command skips the direct
* Newton iteration from scratch, which failed at every operating point examined,
* and runs the transient operating point that ngspice falls back on for 200 us,
* four times the wake-up limit, since the default 10 us ends before the channel
* has started.
.option itl2=200

* mid-rail and control through 10k
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 10k
Vctl ctl_source mid_source 0
Rctl ctl_source vctl 10k

* speed pin through 1k, wide mode
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k

* differential input, 1 V AC across INP and INN, common mode at VMID, 1k each side
Vinp inp_source mid_source dc 0 ac 0.5 sin(0 0 100k)
Einn inn_source mid_source inp_source mid_source -1
Rinp inp_source inp 1k
Rinn inn_source inn 1k
