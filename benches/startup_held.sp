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
tran 20n 65u

let last = length(time) - 1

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

echo "final_min_ua = $&final_min_ua"
echo "final_max_ua = $&final_max_ua"
echo "injection_na = $&injection_na"
echo "idd_ua = $&idd_ua"
.endc
.end
