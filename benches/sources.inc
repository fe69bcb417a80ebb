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

* trim pins through 1k
* The sweep index trim_index steps the pins in Gray order, one pin a step, from index 0
* at t = 0 to index 63 at t = -32, and an index above 63 reads as 63. Half a step is added
* so that a swept index a rounding error below its integer reads right.
Vtrim_index trim_index 0 0
.func graybit(index, bit) = floor((min(index, 63) + 0.5 + 2^bit)/2^(bit + 1)) - 2*floor(floor((min(index, 63) + 0.5 + 2^bit)/2^(bit + 1))/2)
Btrim0 trim0_source 0 v = {vdd}*graybit(v(trim_index), 0)
Btrim1 trim1_source 0 v = {vdd}*graybit(v(trim_index), 1)
Btrim2 trim2_source 0 v = {vdd}*graybit(v(trim_index), 2)
Btrim3 trim3_source 0 v = {vdd}*graybit(v(trim_index), 3)
Btrim4 trim4_source 0 v = {vdd}*graybit(v(trim_index), 4)
Btrim5 trim5_source 0 v = {vdd}*graybit(v(trim_index), 5)
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k
