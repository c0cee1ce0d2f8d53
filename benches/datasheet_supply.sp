* wacbiasguard output current against supply, 2.7 to 3.6 V at the nominal code
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

Vsup avdd 0 {vdd}
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
* Each point is an operating point reached by a 60 us start-up from zero state,
* as in the line bench, because gmin and source stepping fail on this circuit.
optran 0 0 0 100n 60u 0

let step = 0
while step < 10
  let supply = 2.7 + 0.1 * step
  alter vsup dc = $&supply
  op
  let current1 = i(vs1)
  let current2 = i(vs2)
  let current3 = i(vs3)
  let current4 = i(vs4)
  let current5 = i(vs5)
  let current6 = i(vs6)
  let current7 = i(vs7)
  let current8 = i(vs8)
  print supply current1 current2 current3 current4 current5 current6 current7 current8
  let step = step + 1
end
.endc
.end
