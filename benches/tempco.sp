* wacbiasguard temperature sweep, -40 to 125 C, nominal trim code
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

* tight tolerances: the figures are differences of 0.01% of 10 uA
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

Vsup avdd 0 {vdd}
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
* The sweep starts hot, where the core starts most easily, and walks down.
dc temp 125 -40 -5

* box method on each output: (max - min) / (mean x 165 K)
let tc = vector(8)
let tc[0] = (vecmax(i(vs1)) - vecmin(i(vs1))) / mean(i(vs1)) / 165 * 1e6
let tc[1] = (vecmax(i(vs2)) - vecmin(i(vs2))) / mean(i(vs2)) / 165 * 1e6
let tc[2] = (vecmax(i(vs3)) - vecmin(i(vs3))) / mean(i(vs3)) / 165 * 1e6
let tc[3] = (vecmax(i(vs4)) - vecmin(i(vs4))) / mean(i(vs4)) / 165 * 1e6
let tc[4] = (vecmax(i(vs5)) - vecmin(i(vs5))) / mean(i(vs5)) / 165 * 1e6
let tc[5] = (vecmax(i(vs6)) - vecmin(i(vs6))) / mean(i(vs6)) / 165 * 1e6
let tc[6] = (vecmax(i(vs7)) - vecmin(i(vs7))) / mean(i(vs7)) / 165 * 1e6
let tc[7] = (vecmax(i(vs8)) - vecmin(i(vs8))) / mean(i(vs8)) / 165 * 1e6
let tc_ppm = vecmax(tc)
let out1_min_ua = vecmin(i(vs1)) * 1e6
let out1_max_ua = vecmax(i(vs1)) * 1e6

* Every npn13G2 is diode-connected or in the start-up's detector, so its
* collector-emitter voltage is one of these node voltages.
let vce = vector(4)
let vce[0] = vecmax(v(xdut.na))
let vce[1] = vecmax(v(xdut.xblocks.r1_bot))
let vce[2] = vecmax(v(xdut.xblocks.xstart.rep))
let vce[3] = vecmax(v(xdut.xblocks.xstart.detc))
let vce_max_v = vecmax(vce)

echo "tc_ppm = $&tc_ppm"
echo "vce_max_v = $&vce_max_v"
echo "out1_min_ua = $&out1_min_ua"
echo "out1_max_ua = $&out1_max_ua"
.endc
.end
