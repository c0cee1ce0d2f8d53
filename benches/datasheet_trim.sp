* wacbiasguard output current against trim code at 27 C and 3.3 V
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=0

Vsup avdd 0 3.3
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata trim.data i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8)
.endc
.end
