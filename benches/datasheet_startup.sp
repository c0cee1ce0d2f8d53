* wacbiasguard start-up waveform: supply ramp of 10 us from zero state, 60 us run
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18
.option method=gear reltol=1e-4

Vsup avdd 0 pwl(0 0 10u {vdd})
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
set wr_singlescale
set wr_vecnames
save v(avdd) i(vsup) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8)
tran 20n 60u uic
wrdata startup.data v(avdd) i(vsup) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8)
.endc
.end
