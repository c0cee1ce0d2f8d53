* wacbiasguard output-to-output mismatch, one sample a run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

* tight tolerances: the figures are differences of 0.01% of 10 uA
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

Vsup avdd 0 {vdd}
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
op
let out_dev_pct = (i(vs1) - i(vs2)) / (0.5 * (i(vs1) + i(vs2))) * 100
let out1_ua = i(vs1) * 1e6
echo "out_dev_pct = $&out_dev_pct"
echo "out1_ua = $&out1_ua"
.endc
.end
