* wacbiasguard start-up on a slow supply ramp: 200 us from zero state, 260 us run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18
.option method=gear reltol=1e-4

Vsup avdd 0 pwl(0 0 200u {vdd})
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ amp_out pgate na start_na start_pgate wacbiasguard_open
Vloop amp_out pgate 0
Vinject start_na na 0
Vpull pgate start_pgate 0

.control
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vsup) i(vinject) i(vpull)
save v(na) v(xdut.r1_bot) v(xdut.xstart.rep) v(xdut.xstart.detc)
tran 50n 260u uic

let last = length(time) - 1
* final currents, start-up injection and supply current at 260 us
let final = vector(8)
let final[0] = i(vs1)[last]
let final[1] = i(vs2)[last]
let final[2] = i(vs3)[last]
let final[3] = i(vs4)[last]
let final[4] = i(vs5)[last]
let final[5] = i(vs6)[last]
let final[6] = i(vs7)[last]
let final[7] = i(vs8)[last]
let final_min_ua = vecmin(final) * 1e6
let final_max_ua = vecmax(final) * 1e6
let injection_na = (abs(i(vinject)[last]) + abs(i(vpull)[last])) * 1e9
let idd_ua = (-i(vsup)[last] - 8 * mean(final)) * 1e6

* largest npn13G2 collector-emitter voltage over the run
* Every emitter is on avss, so each collector's node voltage is its VCE: Q1 on na,
* Q2 on r1_bot, the start-up's replica on rep and its eight detectors on detc.
let vce = vector(4)
let vce[0] = vecmax(v(na))
let vce[1] = vecmax(v(xdut.r1_bot))
let vce[2] = vecmax(v(xdut.xstart.rep))
let vce[3] = vecmax(v(xdut.xstart.detc))
let vce_max_v = vecmax(vce)
let vce_detector_v = vce[3]

echo "final_min_ua = $&final_min_ua"
echo "final_max_ua = $&final_max_ua"
echo "injection_na = $&injection_na"
echo "idd_ua = $&idd_ua"
echo "vce_max_v = $&vce_max_v"
echo "vce_detector_v = $&vce_detector_v"
.endc
.end
