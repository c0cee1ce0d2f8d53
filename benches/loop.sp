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

* tight tolerances: the operating point is the end of a transient
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames

* Gmin and source stepping fail on this circuit, and ngspice's own transient
* fallback stops after 10 us, short of the settled point. So every operating
* point is a 60 us start-up from zero state, which the op and both ac runs repeat.
optran 0 0 0 100n 60u 0
op

* output currents at the operating point
let outputs = vector(8)
let outputs[0] = i(vs1)
let outputs[1] = i(vs2)
let outputs[2] = i(vs3)
let outputs[3] = i(vs4)
let outputs[4] = i(vs5)
let outputs[5] = i(vs6)
let outputs[6] = i(vs7)
let outputs[7] = i(vs8)
let op_out_min_ua = vecmin(outputs) * 1e6
let op_out_max_ua = vecmax(outputs) * 1e6
echo "op_out_min_ua = $&op_out_min_ua"
echo "op_out_max_ua = $&op_out_max_ua"

* loop gain by Tian's two runs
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
