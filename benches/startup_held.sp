* wacbiasguard start-up from a held pgate: supply on, pgate held at avdd for 5 us, 65 us run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18
.option method=gear reltol=1e-4

Vsup avdd 0 {vdd}

* After a slow supply rise leakage can leave pgate at the supply, where the op-amp's
* own tail and load are off. A bench switch holds pgate there until 5 us.
Vhold hold 0 pwl(0 1 5u 1 5.01u 0)
Shold avdd pgate hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ amp_out pgate na start_na start_pgate wacbiasguard_open
Vloop amp_out pgate 0
Vinject start_na na 0
Vpull pgate start_pgate 0

.control
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vsup) i(vinject) i(vpull)
save v(na) v(xdut.r1_bot) v(xdut.xstart.rep) v(xdut.xstart.detc)
* The held operating point is a 20 us transient from zero state with the switch
* closed, because gmin and source stepping fail here.
optran 0 0 0 100n 20u 0
tran 20n 65u

let last = length(time) - 1

* outputs at the held operating point, which must be the off state
* Leakage of picoamperes has not charged the 1 pF lines after 20 us, so this reads
* low there, but a conducting output settles within a microsecond and shows.
let held = vector(8)
let held[0] = abs(i(vs1)[0])
let held[1] = abs(i(vs2)[0])
let held[2] = abs(i(vs3)[0])
let held[3] = abs(i(vs4)[0])
let held[4] = abs(i(vs5)[0])
let held[5] = abs(i(vs6)[0])
let held[6] = abs(i(vs7)[0])
let held[7] = abs(i(vs8)[0])
let op_out_max_ua = vecmax(held) * 1e6

* final currents, start-up injection and supply current at 65 us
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

echo "op_out_max_ua = $&op_out_max_ua"
echo "final_min_ua = $&final_min_ua"
echo "final_max_ua = $&final_max_ua"
echo "injection_na = $&injection_na"
echo "idd_ua = $&idd_ua"
echo "vce_max_v = $&vce_max_v"
echo "vce_detector_v = $&vce_detector_v"
.endc
.end
