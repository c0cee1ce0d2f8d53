* wacbiasguard line sensitivity, 2.7 to 3.6 V, nominal trim code
.include cells/wacbiasguard.spice
.include benches/fixture.spice
.param code=18

* tight tolerances: the figures are differences of 0.01% of 10 uA
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* supply in 0.1 V steps, each held 20 us
Vsup avdd 0 PWL(0 2.7 20u 2.7 21u 2.8 40u 2.8 41u 2.9 60u 2.9 61u 3.0 80u 3.0 81u 3.1 100u 3.1 101u 3.2 120u 3.2 121u 3.3 140u 3.3 141u 3.4 160u 3.4 161u 3.5 180u 3.5 181u 3.6 200u 3.6)
Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

.control
* One 60 us start-up from zero state reaches the operating point at 2.7 V, where gmin
* and source stepping fail. The supply then steps up in a transient, and each point is
* read 0.5 us before the next step. A start-up of its own for every supply point
* stalled at the fast corner and 3.6 V.
optran 0 0 0 100n 60u 0
tran 0.1u 200u
linearize

let points = 10
let current1 = vector(points)
let current2 = vector(points)
let current3 = vector(points)
let current4 = vector(points)
let current5 = vector(points)
let current6 = vector(points)
let current7 = vector(points)
let current8 = vector(points)
let step = 0
while step < points
  let index = (step + 1) * 200 - 5
  let current1[step] = i(vs1)[index]
  let current2[step] = i(vs2)[index]
  let current3[step] = i(vs3)[index]
  let current4[step] = i(vs4)[index]
  let current5[step] = i(vs5)[index]
  let current6[step] = i(vs6)[index]
  let current7[step] = i(vs7)[index]
  let current8[step] = i(vs8)[index]
  let step = step + 1
end

* worst output, as (max - min) / (mean x 0.9 V)
let line = vector(8)
let line[0] = (vecmax(current1) - vecmin(current1)) / mean(current1) / 0.9 * 100
let line[1] = (vecmax(current2) - vecmin(current2)) / mean(current2) / 0.9 * 100
let line[2] = (vecmax(current3) - vecmin(current3)) / mean(current3) / 0.9 * 100
let line[3] = (vecmax(current4) - vecmin(current4)) / mean(current4) / 0.9 * 100
let line[4] = (vecmax(current5) - vecmin(current5)) / mean(current5) / 0.9 * 100
let line[5] = (vecmax(current6) - vecmin(current6)) / mean(current6) / 0.9 * 100
let line[6] = (vecmax(current7) - vecmin(current7)) / mean(current7) / 0.9 * 100
let line[7] = (vecmax(current8) - vecmin(current8)) / mean(current8) / 0.9 * 100
let line_pct_per_v = vecmax(line)
echo "line_pct_per_v = $&line_pct_per_v"

* output currents over the sweep
let low = vector(8)
let high = vector(8)
let low[0] = vecmin(current1)
let low[1] = vecmin(current2)
let low[2] = vecmin(current3)
let low[3] = vecmin(current4)
let low[4] = vecmin(current5)
let low[5] = vecmin(current6)
let low[6] = vecmin(current7)
let low[7] = vecmin(current8)
let high[0] = vecmax(current1)
let high[1] = vecmax(current2)
let high[2] = vecmax(current3)
let high[3] = vecmax(current4)
let high[4] = vecmax(current5)
let high[5] = vecmax(current6)
let high[6] = vecmax(current7)
let high[7] = vecmax(current8)
let op_out_min_ua = vecmin(low) * 1e6
let op_out_max_ua = vecmax(high) * 1e6
echo "op_out_min_ua = $&op_out_min_ua"
echo "op_out_max_ua = $&op_out_max_ua"
.endc
.end
