* wacbiasguard start-up: supply ramp of 10 us from zero state, 60 us run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18
.option method=gear reltol=1e-4

Vsup avdd 0 pwl(0 0 10u {vdd})
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ amp_out pgate na start_na start_pgate wacbiasguard_open
Vloop amp_out pgate 0
Vinject start_na na 0
Vpull pgate start_pgate 0

.control
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vsup) i(vinject) i(vpull)
save v(na) v(xdut.r1_bot) v(xdut.xstart.rep) v(xdut.xstart.detc)
tran 20n 60u uic

* error at 30 us against the value at 60 us, worst output
let last = length(time) - 1
let error = vector(8)
meas tran out1_30 find i(vs1) at=30u
meas tran out2_30 find i(vs2) at=30u
meas tran out3_30 find i(vs3) at=30u
meas tran out4_30 find i(vs4) at=30u
meas tran out5_30 find i(vs5) at=30u
meas tran out6_30 find i(vs6) at=30u
meas tran out7_30 find i(vs7) at=30u
meas tran out8_30 find i(vs8) at=30u
let error[0] = abs(out1_30 / i(vs1)[last] - 1) * 100
let error[1] = abs(out2_30 / i(vs2)[last] - 1) * 100
let error[2] = abs(out3_30 / i(vs3)[last] - 1) * 100
let error[3] = abs(out4_30 / i(vs4)[last] - 1) * 100
let error[4] = abs(out5_30 / i(vs5)[last] - 1) * 100
let error[5] = abs(out6_30 / i(vs6)[last] - 1) * 100
let error[6] = abs(out7_30 / i(vs7)[last] - 1) * 100
let error[7] = abs(out8_30 / i(vs8)[last] - 1) * 100
let settle_error_pct = vecmax(error)

* final currents, start-up injection and supply current at 60 us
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

* peaks over the whole run, supply current with the outputs
let peak = vector(8)
let peak[0] = vecmax(i(vs1))
let peak[1] = vecmax(i(vs2))
let peak[2] = vecmax(i(vs3))
let peak[3] = vecmax(i(vs4))
let peak[4] = vecmax(i(vs5))
let peak[5] = vecmax(i(vs6))
let peak[6] = vecmax(i(vs7))
let peak[7] = vecmax(i(vs8))
let out_peak_ua = vecmax(peak) * 1e6
let idd_peak_ua = vecmax(-i(vsup)) * 1e6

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

echo "settle_error_pct = $&settle_error_pct"
echo "final_min_ua = $&final_min_ua"
echo "final_max_ua = $&final_max_ua"
echo "injection_na = $&injection_na"
echo "idd_ua = $&idd_ua"
echo "out_peak_ua = $&out_peak_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "vce_max_v = $&vce_max_v"
echo "vce_detector_v = $&vce_detector_v"
.endc
.end
