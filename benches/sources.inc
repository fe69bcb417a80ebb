* STEADY SOURCES
* Each port is driven through the source impedance of the port table.
.include $ROOT/benches/channel.inc
Vdd vdd 0 {vdd}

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
