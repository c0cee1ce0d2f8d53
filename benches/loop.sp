* wacbiasguard loop stability: Tian's probe between amp_out and pgate
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

Vsup avdd 0 {vdd}
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ amp_out pgate na na pgate wacbiasguard_open

* series voltage and shunt current of the probe, driven in turn
Vprobe amp_out pgate dc 0 ac 0
Iprobe 0 amp_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
alter @vprobe[acmag] = 1
ac dec 40 10 1g
let vx1 = v(amp_out)
let ivi1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let vx2 = v(amp_out)
let ivi2 = i(vprobe)
wrdata tian.data ac1.vx1 ac1.ivi1 vx2 ivi2
.endc
.end
