* wacbiasguard line sensitivity, 2.7 to 3.6 V, nominal trim code
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

* tight tolerances: the figures are differences of 0.01% of 10 uA
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

Vsup avdd 0 {vdd}
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
dc vsup 2.7 3.6 0.05

* worst output, as (max - min) / (mean x 0.9 V)
let line = vector(8)
let line[0] = (vecmax(i(vs1)) - vecmin(i(vs1))) / mean(i(vs1)) / 0.9 * 100
let line[1] = (vecmax(i(vs2)) - vecmin(i(vs2))) / mean(i(vs2)) / 0.9 * 100
let line[2] = (vecmax(i(vs3)) - vecmin(i(vs3))) / mean(i(vs3)) / 0.9 * 100
let line[3] = (vecmax(i(vs4)) - vecmin(i(vs4))) / mean(i(vs4)) / 0.9 * 100
let line[4] = (vecmax(i(vs5)) - vecmin(i(vs5))) / mean(i(vs5)) / 0.9 * 100
let line[5] = (vecmax(i(vs6)) - vecmin(i(vs6))) / mean(i(vs6)) / 0.9 * 100
let line[6] = (vecmax(i(vs7)) - vecmin(i(vs7))) / mean(i(vs7)) / 0.9 * 100
let line[7] = (vecmax(i(vs8)) - vecmin(i(vs8))) / mean(i(vs8)) / 0.9 * 100
let line_pct_per_v = vecmax(line)
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
