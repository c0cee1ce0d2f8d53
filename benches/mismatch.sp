* wacbiasguard output-to-output mismatch, one sample a run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

* The point is the end of a start-up transient, because a plain operating point
* fails on about one sample in three.
.option method=gear reltol=1e-5
Vsup avdd 0 pwl(0 0 10u {vdd})
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
save i(vs1) i(vs2)
tran 20n 40u uic
let last = length(time) - 1
let out_dev_pct = (i(vs1)[last] - i(vs2)[last]) / (0.5 * (i(vs1)[last] + i(vs2)[last])) * 100
let out1_ua = i(vs1)[last] * 1e6
echo "out_dev_pct = $&out_dev_pct"
echo "out1_ua = $&out1_ua"
.endc
.end
