# Design notes

Failures met while designing the blocks and benches, each with its cause and the fix that was kept. Figures are from schematic runs at tt unless a corner is named.

## Generator and trim

**R2/R1 of 8.6 gave 166 ppm/C.** Q1's current rises with temperature, which flattens its VBE slope to about -1.26 mV/K, and the measured delta VBE (55.1 mV) rises about 7% faster than VT ln(8). A temperature sweep with an ideal amplifier put the optimum at 7.6, which the fixed parts now count as units: R1 is 5 and R2a and R2b are 38 each of one 5.04 kOhm rppd unit. The schematic gives 31.8 ppm/C at code 18.

**Code scans at slow and -40 C came out non-monotonic.** With operating points started from tt node sets, ngspice fell back to transient operating points that had not settled, up to 5% off. The trim search now sweeps the code as a node voltage (`dc vcode 0 31 1`), so each code starts from the last one, and it reaches the point's temperature by a temperature sweep from 27 C.

**`option temp` was lost after `reset`.** In a control loop the temperature must be set after `reset`, not before. The search no longer resets at all.

## Op-amp and start-up

**A second stable state near 70 uA an output at 125 C.** With a weak mirror load (W/L = 0.2) a low pgate let the tail carry tens of microamps, the load diode rose to 2.4 V and one input device went into triode, which held the loop there. The load is now 20/10 um (W/L = 2).

**Input pair body effect cost 0.5 V of tail headroom.** With its bulk on avdd the pair's threshold rose from 0.68 to 1.18 V. The pair now sits in its own n-well tied to its sources.

**50 degrees of margin at ff and -40 C** with 2.0 pF and 14 kOhm of compensation. Raised to 2.5 pF and 18.7 kOhm, the loop bench gives 76 degrees at all three corners.

**The start-up draws about 10.5 uA after release, not the planned 1 uA.** The replica and the detector each take a unit copy of pgate. The supply current row is met at 45.8 uA against 120 uA, so the plan's budget line, not a limit, is what is missed.

## Mirror

**pcas referred to avss put the supply across the main PMOS** (about 0.4 %/V at L = 4 um). pcas now hangs from avdd through the pbias diode and a level-shift PMOS, and the line sensitivity is 0.036 %/V at fast.

**Main PMOS margin of 0.28 V at ff, 125 C and 3.6 V** with a level shifter as wide as the cascode. Narrowed to 4/1 um, the margin is at least 0.41 V.

**Bias sink margin of 0.27 V at slow, -40 C and 2.7 V** with 4/4 um. Widened to 8/4 um, it keeps 0.33 V.

## Benches

**The line sweep started at 3.6 V landed on a wrong point at slow and -40 C,** and the default reltol of 1e-3 made the outputs jitter by 0.2% between sweep steps, which read as 24 %/V. The sweep now starts at 2.7 V, and the DC benches run at reltol 1e-6.

**The held start-up case stalled** (timestep too small in the detector's npn13G2) when it started from `.ic` values with `uic`. The bench now holds pgate at avdd through a bench switch for 5 us and lets it go, starting from a proper operating point.

**A plain operating point failed on 9 of 30 mismatch samples.** The mismatch bench now reads the outputs at the end of a 40 us start-up transient at reltol 1e-5.

**The npn13G2 collector-emitter probe named a node that does not exist.** Node A is a port of the inner top level, so its name is `xdut.na`, not `xdut.xblocks.na`.

## Substrate model

**The exact panel integral cancels badly far from its panel.** Four antiderivative terms of nearly equal size gave 0.5% errors at 200 um for a 10 nm panel and a wrong sign in the far field. Pairs more than three panels apart now use 2 x 2 Gauss points on both panels, and only close pairs use the exact inner integral with an 8 x 8 outer rule.

**4000 images of the back-plane case on every pair were slow.** The deep images add a smooth function of the centre distance, which is now tabulated once and interpolated. The published four-contact case takes 0.5 s at 1024 panels.

**Even panels converge slowly** because the charge crowds to the contact's edges. Cosine spacing gets about four times closer for the same count. The published adjacent pairs then settle 5.7% below the published values at 16 panels a side, and about 6.2% below by extrapolation, so they pass only by the panel count's error. A single panel a contact, as the paper's own program used, gives the paper's 74 kOhm instead.
