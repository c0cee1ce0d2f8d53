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

**The start-up draws about 11 uA after release, not the planned 1 uA.** The replica and the detector each take a unit copy of pgate, and the trickle and the detector cascode's follower about 0.5 uA each. The supply current row is met at 46.3 uA against 120 uA, so the plan's budget line, not a limit, is what is missed.

**The detector npn13G2 carried the supply at power-up.** Their collectors sat on det, which the trickle and the detector's unit copy pull up with avdd while the core is off, so at slow and -40 C a 10 us ramp put 2.52 V from collector to emitter on each of them, and a held pgate put avdd there for as long as it lasted. The npn_vce row reads the tempco sweep's operating points only, where det is low, and the start-up benches did not probe det. The collectors now hang below an NMOS cascode (detc) whose gate sits one PMOS threshold above rep, set by a source follower in its own n-well on a 0.5 uA bias. With rep at zero the gate is near 0.7 V, so detc stays below it, and in regulation the saturated detectors hold detc near 20 mV. The start-up benches now print every npn13G2's largest collector-emitter voltage over the run (signoff sim of the three benches at every corner, -40 and 125 C): at most 0.75 V on the detectors, in the held state at fast and -40 C, and 0.82 V overall, on the diode-connected devices at -40 C. A 100 ns and a 1 ms ramp at slow and -40 C, one-off runs of the startup deck, gave 0.85 V and 0.82 V.

**The loop bench's phase margin at slow moves with the netlist's order.** With the detector cascode the loop deck gave 85.7 deg at slow (crossover 1.58 MHz), against 76.3 deg before it. The same netlist with a 0 V source in series with each of the start-up's two pins, which changes nothing electrically, gave 76.1 deg at 1.71 MHz, and the return ratio at 10 Hz moved by 1.1 dB with those sources. The start-up's pins carry about 1e-16 A at 10 Hz in both runs. The two operating points differ only by microvolts, on run, run_n and the internal nodes of the released injector and pull-down, and KLU gives the same 85.7 deg as Sparse. We therefore take the bench's phase margin at slow to be good to about 10 deg, which leaves the 45 deg row with room either way (one-off runs of the loop deck of signoff sim at slow).

## Mirror

**pcas referred to avss put the supply across the main PMOS** (about 0.4 %/V at L = 4 um). pcas now hangs from avdd through the pbias diode and a level-shift PMOS, and the line sensitivity is 0.036 %/V at fast.

**Main PMOS margin of 0.28 V at ff, 125 C and 3.6 V** with a level shifter as wide as the cascode. Narrowed to 4/1 um, the margin is at least 0.41 V.

**Bias sink margin of 0.27 V at slow, -40 C and 2.7 V** with 4/4 um. Widened to 8/4 um, it keeps 0.33 V.

## Benches

**The line sweep started at 3.6 V landed on a wrong point at slow and -40 C,** and the default reltol of 1e-3 made the outputs jitter by 0.2% between sweep steps, which read as 24 %/V. The sweep now starts at 2.7 V, and the DC benches run at reltol 1e-6.

**The held start-up case stalled** (timestep too small in the detector's npn13G2) when it started from `.ic` values with `uic`. The bench now holds pgate at avdd through a bench switch for 5 us and lets it go, starting from a proper operating point.

**A plain operating point failed on 9 of 30 mismatch samples.** The mismatch bench now reads the outputs at the end of a 40 us start-up transient at reltol 1e-5.

**The npn13G2 collector-emitter probe named a node that does not exist.** Node A is a port of the inner top level, so its name is `xdut.na`, not `xdut.xblocks.na`.

**`make bench` ran any point it was given.** `VDD=5` gave 10.0039 uA with exit 0, `VDD=-3.3` gave -261 uA and `TEMP=300` gave 35 uA, and every point of a corner wrote into the same folder. The command line now refuses a supply outside 2.7 to 3.6 V, a temperature outside -40 to 125 C, a value that is no finite number and an unknown corner before any simulation. `OUTSIDE=1` runs such a point with a warning. Each point prints its corner, temperature, supply and netlist and gets its own folder, such as build/bench/slow_-40C_2.7V. Many systems keep a temporary folder in the environment's TEMP, so the Makefile takes the bench's temperature from the command line only.

**`make tables` without PDK_ROOT ended in a traceback.** The kit is now checked first, and a PDK_ROOT without ihp-sg13g2 or without the kit's models gives a plain error. layout/kit.py no longer falls back to a fixed path either.

**The trim pins need avdd.** Driven high at 1.2 V, the sg13g2 logic level, code 18 gives 9.393 uA at tt on the extracted core against 10.011 uA with the pins at avdd (a one-off ngspice run of the trim fixture with the bits' high level at 1.2 V). The integration notes of the datasheet must say so.

## Substrate model

**The exact panel integral cancels badly far from its panel.** Four antiderivative terms of nearly equal size gave 0.5% errors at 200 um for a 10 nm panel and a wrong sign in the far field. Pairs more than three panels apart now use 2 x 2 Gauss points on both panels, and only close pairs use the exact inner integral with an 8 x 8 outer rule.

**4000 images of the back-plane case on every pair were slow.** The deep images add a smooth function of the centre distance, which is now tabulated once and interpolated. The published four-contact case takes 0.5 s at 1024 panels.

**Even panels converge slowly** because the charge crowds to the contact's edges. Cosine spacing gets about four times closer for the same count. The published adjacent pairs then settle 5.7% below the published values at 16 panels a side, and about 6.2% below by extrapolation, so they pass only by the panel count's error. A single panel a contact, as the paper's own program used, gives the paper's 74 kOhm instead.

**Square panels left narrow contacts under-resolved.** With panels of at most 2 um on a side, a 4 um ring and a 4 um tie got two panels across, and the ring-to-ties resistance on the stand-in core (tests/cases/core_layout.py, aggressor 200 um) came out 4% above a 0.5 um solution, the body potentials 3% high. The charge crowds to both long edges, so the count across the narrow side matters far more than the length along it. Each rectangle now gets at least eight cosine panels across its narrow side and panels of at most 1.5 um along it. On the stand-in core the worst pair resistance is then within 0.6% of a solution at 0.7 um and 16 across, and the body potentials within 0.25%, for 3236 panels built in 13 s (against 14049 panels and 244 s for the reference). Six across at 2 um was 1.2% off on the weakly coupled npn-to-NMOS pair. These figures come from a one-off run of the substrate model that is not kept; `test_default_panels_are_within_one_percent_of_refined` in tests/test_substrate_layout.py repeats the comparison against 1 um and 12 across in every test run. On the drawn core (build/core.gds from layout/core.py, aggressor 200 um) the default panelling gives 7389 panels and builds in 63 s on one core. Against 1 um and 12 across (16556 panels, 21 minutes) the worst pair resistance differs by 0.66%, the resistances to the far node by 0.20% and the body potentials per volt of aggressor by 0.31%.

**Every rppd strip was a contact of its own.** The drawn core's 89 rppd units are 1 um strips at a 2 um pitch, and with eight panels across each the network took 16272 panels and nearly 8 minutes. The substrate under the field is one body, so gaps up to 2 um are now closed before panelling, and the field becomes one rectangle (the op-amp's nulling resistor is a second piece of the same group).

**The npn13G2 cell's own P+ ring was taken for a tie.** The kit's npn13G2 cell carries an uncontacted P+ ring, which the tool counted as about 108 um2 of inner ties. A tap now ties the substrate only where it holds a contact, and an uncontacted P+ ring round an npn13G2 joins the npn group. Any other uncontacted P+ area is an error.

**The back plane as an image series needed thousands of images a pair.** A grounded bottom 750 um under the epi reflects every image again, so the series in both interfaces converges slowly. The plane is instead a smooth radial correction, the Hankel transform of the difference between the spectral kernels with and without it, tabulated with the deep images. With one resistivity and 100 um to the plane it gives the published cases within 2.1e-6 of the eta = -1 image series, and a plane 100 mm down returns the two-layer result within 0.5%. A plane shallower than five panel sizes is refused, because the table assumes the correction is smooth on the panel scale. On the SG13G2 stack the 750 um plane raises the resistance between two 20 um contacts 200 um apart by 19.7% and between two 2000 um apart by 19.4 times (model).

**The network carried no capacitance.** Above the bulk's dielectric relaxation frequency (3.1 GHz) the resistors alone are wrong, and the pad tanks lie above it. Each resistor now has a capacitor beside it from the same panels solved in silicon's permittivity as a uniform half-space, or as the uniform slab down to the back plane. Our first version took the half-space as the dielectric of the eta = -1 case too, where the slab is right. Both solves share the direct term and use a Cholesky factor in place of the inverse, so the ring network still builds in 95 s although the n-well adds 572 panels.

**The process specification gives no n-well junction figure.** It lists junction capacitance only for MOS source and drain. The input pair's n-well joins the network through the zero-bias outer junction of the kit's deep n-well diode model (ddnwpsub), 70.13 aF/um2 and 471.3 aF/um, which a step junction into the 20 Ohm cm epi confirms (about 88 aF/um2). At its 2 V of reverse bias the real junction is about 1.8 times smaller, so the coupling through the well is overstated. The well is 1810 um2 with 224.6 um of perimeter on the redrawn core, 232.8 fF.

## Set-up and documents

**`make bench` stopped at pip in a clean shell.** With PATH holding only the system directories, python3 is Debian's own interpreter, which refuses `pip install` (externally managed, PEP 668), so `make bench` and `.ci/run` ended with exit 2 before any simulation. The Makefile now makes build/venv from python3, fills it from requirements.txt once, and runs every Python step, and signoff's benches through PATH, in it. A make that signoff starts in its copy of the project for a planted fault is handed the same environment and installs nothing.

**The substrate tool was silent for two minutes.** A network of the drawn core takes about 130 s and 2.3 GB with nothing printed, which looks like a hang. The tool now prints its contacts and panels and the start and end of each solve on standard error, and its standard output and networks are unchanged.

**The README's figures drifted from their run.** They were typed by hand, so the README gave 4.3 pA/rtHz of noise and a 5.6 kHz corner where the model bench of the same CI run printed 4.51 pA/rtHz and 5.37 kHz, and the transistors' mismatch as 0.34% in one place and 0.33% in another. `make datasheet` now writes the README's result blocks from the same reports as the datasheet. Each block names its run and carries a digest, so a block edited by hand stops the generator, and a test holds the committed README's tables to the committed datasheet's.

## Operating points and crossings

**ngspice's transient fallback stopped short of the settled point.** The loop, line and held start-up benches found no direct operating point, and the fallback's own transient left the outputs at 9.89 uA at slow and -40 C where the settled value is 9.10 uA. A .nodeset converged directly only when pgate was guessed within about 0.1 V, and a general guess landed the loop bench on 8.34 uA. The three benches now reach their operating point through a start-up transient of their own (optran over 60 us from zero, reltol 1e-6), and each prints the output current there.

**A start-up transient can't begin a DC sweep.** The line bench stalled in Q1 on a supply step, and ngspice's supply ramp for the operating point never stops at full supply. The line bench now solves one operating point per 0.1 V step from 2.7 to 3.6 V. This also removed a 0.03 to 0.3% jitter between sweep points, and it mended the one crossing that failed at first (ff MOS with worst-case passives at -40 C and 3.6 V, where the sweep stalled in Q1).

**The line bench stalled at fast and 3.6 V on the redrawn core.** Each of its ten supply points found its operating point through a 60 us start-up of its own from zero state, and on the extracted core with the dummy npn13G2 that start-up ended with "timestep too small" in a Q2 at the last point, while the first nine converged. It failed the same way with the dummies taken out of the netlist, with gear integration and with a supply ramp in the start-up. A shorter start-up step (50 ns) converged but 20 ns did not, so no step size was a fix. The bench now reaches the operating point once, at 2.7 V, and then steps the supply by 0.1 V every 20 us in one transient, reading each point 0.5 us before the next step. At fast it gives 0.0363 %/V in 7 s, and reading 10 us before each step gives the same figure within 6e-6 %/V, so the points are settled (one-off runs of the signoff deck of the fast corner).

**The held start-up's operating point is off by design.** With pgate held at avdd the outputs carry picoamps, and the 20 us transient does not charge the 1 pF lines at that current, so the printed figure reads low. A conducting output would still show, and the row holds it below 0.1 uA.

**The rule script's Minkowski sum was slow.** KLayout's minkowski_sum took about 3 s a call on the ring with its hole. The LU.b reach is built from edge bands and corner discs instead, in 0.1 s.

## Layout

**Which net each body lands on.** We checked Magic's substrate handling on a small test cell before drawing the core (`tests/cases/two_tap/`, built by `python3 tests/cases/two_tap/two_tap.py` and extracted by `signoff extract tests/cases/two_tap/two_tap.toml two_tap`). It holds a closed P+ ring on pin ring around an inner region with a P+ tie on pin avss, with DigiBnd (16/0) over the inner region but not over the ring, and inside it one sg13_hv_nmos, one rppd and the kit's npn13G2. Ring and avss extract as two nets. The NMOS body and the rppd body land on avss, but the npn13G2 substrate terminal lands on ring, because Magic's npn13G2 device takes it from the global substrate and ignores the isolated region it sits in. The core's schematic follows this for the npn13G2 substrate terminals only.

**Ring and avss were one net without 16/0.** On the two-tap cell with no DigiBnd marker, signoff extract reported ring and avss shorted. With 16/0 over the inner region they stay apart.

**The PMOS sources in both wells came out on nets of their own.** The strap from each source bar stopped 0.8 um short of the n-well tap metal, so in the first LVS run the avdd sources and the input pair's well did not reach their nets. The tap metal now runs the full width of the well.

**TopMetal1 was too narrow (TM1.a, 1.64 um) where the zero strip met the Miller capacitor's top plate.** The strip overlapped the plate by 0.66 um and ran below the plate's lower edge, which left a 0.66 um step. The strip is now 3.34 um tall and ends just inside the plate.

**The kit's KLayout deck saw ring and avss as one net.** A net-only run of the kit's LVS deck (`run_lvs.py --net_only` under the kit's klayout LVS folder) on the core with 16/0 alone wrote a single net `avss|ring`, because that deck splits the substrate only along 60/0 (DigiSub). With both markers drawn it keeps avss as a net of its own and puts the nine npn13G2 substrate terminals on it, while Magic still puts them on ring. Ring then joins no device in KLayout's view and is left out of its netlist. The kit's DRC deck, run on one thread on a copy with 16/0 and 60/0 removed, finds no violation either, so nothing hides behind the markers (the nearest P+ outside a well lies 2.42 um from an n-well).

**Activ.nofill erased the devices under it in Magic.** Drawn as a full box over the npn array and the rppd array, it made Magic lose the npn13G2 emitters and merge the rppd units, because Magic reads 1/23 onto its diffusion plane. Activ.nofill now stops 0.3 um short of every Activ, GatPoly, PolyRes and TRANS shape. The kit's own Activ filler keeps 0.42 um off them in any case, and its fill scripts, run in batch on a framed copy, placed no fill inside the exclusions (229 to 343 metal fill shapes a layer landed there without them).

**The op-amp's matched rows did not fit beside the Miller capacitor with dummies.** With a dummy at each end of the pair (D A B B A D) and of the load mirror (D d x x d D), the tail and the two second-stage sources no longer fitted in the pair's row. They moved into their own avdd well above the npn array, and the inner tie column stopped at 66.5 um to leave room for it. Every matched pair device is 3.0 um from its well's edge and every matched load 9.0 um from the pair's well, each carries one identical drain stub, and nothing else crosses the rows. Magic gives each tied-off dummy the whole diffusion area of its net, which changes nothing in simulation because all its terminals sit on that net.

**The kit's DRC deck passes two wide Metal1 lines that are too close.** Its M1.e, M1.f, Mn.e, Mn.f and TM2.bR checks measure the metal against its own wide part with a shielded separation, and a wide line's own edge then hides a wide neighbour. Two 0.5 um Metal1 lines 0.20 um apart over a 5 um run gave no violation (`python run_drc.py --path=pair.gds --topcell=pair --mp=1 --no_density` in the kit's KLayout DRC folder), while a 0.2 um line at the same space gave one M1.e. Our rule script had the same blind spot, and together they missed nine M1.e places in the first core: at each npn13G2 the 0.375 um collector-base strap ran 0.200 um from the device's 0.70 um emitter Metal1 over 1.555 um, where 0.22 um is needed. The strap is now 0.325 um wide and 0.25 um clear of the emitter metal. `python -m wacbiasguard.rules` checks wide beside wide without shielding and counts each place once, and it stands in for the kit's deck on these rules. On the first core it reports the nine places, on the redrawn one none.

**The npn13G2 array had no dummies.** In the first 3 x 3 array only Q1 had a neighbour on every side. The top row of Q2 sat 3.12 um below the tail's n-well, Q1 12.6 um, the bottom row 22.1 um and the right column 9.9 um from the pair's well, and the top row's emitter straps stopped 3.13 um short of the far edge of their TRANS box. A common centroid cancels a gradient, not edge effects. The array is now 5 x 5 at the same 8 um by 9.5 um pitch, with sixteen npn13G2 dummies round the 3 x 3 whose collector, base and emitter all sit on avss, and every column's emitter strap runs on over the dummy rows. On build/core.gds every active device has the same device layers out to its neighbours' far edges and the same wiring over its cell (tests/test_layout.py), each emitter strap covers 6.37 um2 of the 26.0 um2 TRANS box, and the nearest n-well lies 13.6 um away for the top row (the tail's well), 17.6 to 18.6 um for the right column (the pair's well) and up to 32.6 um for the bottom left. The tail's well moved above the array and the op-amp 16 um to the right, so the core grew from 191 by 94 um to 207 by 112 um (23184 um2). LVS drops the shorted dummies, so the schematic lists them only to keep the two alike. The fixed-seed mismatch row read 0.42% on the redrawn core against 0.33% before, with the model's own estimate at 0.42%. The dummies change the sequence of mismatch draws in the netlist, so the 30 samples are other ones, and a sigma from 30 samples scatters by about 13%.

**Neither LVS sees a missing dummy.** signoff drops shorted devices and the kit's KLayout deck leaves dummies out, so a core with the left pair dummy, the right load dummy and the first rppd dummy deleted still matched (108 devices and 12 ports). A test now counts the gates at every position of the pair and load rows, the 85 PolyRes units and the 25 npn13G2 in the GDS, and a copy with those dummies deleted fails it.

## Substrate bench

**The analog pads rang at 11 GHz through the whole clocked window.** A 1 nH, 0.1 Ohm bond wire against 0.2 pF of pad is a tank with a Q near 700, and the substrate currents kept it ringing. ngspice followed it at picosecond steps, so a 30 ns window at tt took 118 s. Raising vntol to 10 uV did not help. We put 5 Ohm in series with each pad capacitance for the loss of its ESD diodes. That brought the run to 43 s and left the peak AC transfer at 7.02 %/V (stand-in layout, schematic core).

**KLU failed the operating point** of the reference with the counter (timestep too small in an npn13G2 of Q2), so the bench stays on ngspice's default Sparse solver.

**A 0.4 us clocked window took 628 s a transient** on the schematic core, and the extracted core costs about four times as much a step. The window is now 0.15 us after the all-bits toggle. The outputs' clock-averaged response peaks 20 to 60 ns in and has faded by about 150 ns.

**With the ring the transient peak came out slightly larger than without it** (0.0174% against 0.0159% at tt, extracted core). The peak comes 0.3 to 0.5 ns after reset is released, is the same on all eight outputs and rides on a ringing of avss near 1 GHz that the ring does not reduce. Averaged over a clock period the ring cuts the response by about 2.5 times, and the AC transfer from the counter's ground by 2.7 times. This is why the no-ring row compares the AC transfer.

**The substrate transient found no operating point at the slow corner.** At ss and worst-case passives, 2.7 V and -40 C, with 1.08 V on the counter, the transient stopped with "timestep too small" at an npn13G2 of Q2 whenever the counter was present, and gmin stepping, source stepping and ngspice's own transient fallback all failed. A 60 us start-up from zero (optran, as in the loop and line benches) solves the reference alone. With the counter powered, though, its latches fail the first 100 ns step with NaN on every node, so the npn13G2 in the message is only the first device checked. Steps of 10 ns let the counter through, but then the reference stalls in the start-up detector at tt. We now hold the counter's supply at 0 V through the start-up and ramp it up from 20 to 70 ns into the quiet phase. optran ignores .ic, so the preset to 255 is made by two 200 uA current pulses on each flip-flop's slave latch from 100 to 110 ns, exactly zero afterwards, and the bench fails unless the count bits read 255 when the clock starts. At slow the reference settles to 9.104 uA, as in the AC run, and each transient takes about 4 minutes.

**The transient peak measured the pads, not the substrate.** In the first version the column loads, their 1 pF lines and the trim sources sat on board ground while avss sat behind its bond wire, and reset was released 2 ns into the clocked window from a 50 Ohm source. The peak came at that reset edge and followed the displacement current of the 11 GHz pad tank into the loads' gates, so it barely changed with the ring (0.0173% with it, 0.0159% without, at tt). The loads, line capacitance and trim sources now return to the on-chip avss, reset is released at 0.5 us, 1.5 us before the baseline, and the bench prints the clock-period mean (the shift a column integrates) and a residual from the same transient with the network left out. At tt on the redrawn, extracted core with bulk floating (`python3 -m wacbiasguard.substrate_bench --corner tt --netlist build/core_extracted.spice`), the peak is 0.0027% with the ring and 0.0057% without, against a residual of 0.0012%, and the period mean 1.41e-4% against 3.82e-4%, a benefit of 2.71 (residual 1.4e-5%).

**The AC operating point failed on the new decks.** With the loads on avss, gmin and source stepping failed at tt and ngspice's transient fallback stopped with "timestep too small" in the start-up's replica npn13G2 for the tied no-ring network, after 2 to 4 minutes a run. The AC decks now reach their operating point through the same 60 us optran start-up as the transients, and an AC run takes about 15 s.

**The ring's return was chosen by a sweep.** With the network's capacitors the transfer is swept to 30 GHz, past the pad tanks. With bulk floating the transfer peaks near 5 MHz, where the loop's closed-loop response peaks, and the ring cuts it 2.91 times whatever its return. With bulk tied through the die's other ties every transfer rises again towards 30 GHz through the network's capacitance, and there the return matters. AC runs at tt on the extracted core, made by a one-off script over the bench's own AC decks (`python3 -m wacbiasguard.substrate_bench --ac-only --ring-return NAME` runs the same decks), give the largest transfer up to 30 GHz against 1.53 %/V without the ring:

| Ring return | Inductance | Largest transfer, bulk tied | Ring benefit, tied | At 10 GHz | At 15 GHz |
|---|---|---|---|---|---|
| one 1 mm bond wire | 0.87 nH | 1.26 %/V at 30 GHz | 1.21 | 0.139 %/V | 0.062 %/V |
| two wires at 100 um pitch | 0.64 nH | 1.14 %/V at 30 GHz | 1.34 | 0.164 %/V | 0.049 %/V |
| four wires at 100 um pitch | 0.48 nH | 1.06 %/V at 30 GHz | 1.45 | 0.123 %/V | 0.042 %/V |
| down-bond to the paddle | 0.5 nH | 1.29 %/V at 30 GHz | 1.18 | 0.065 %/V | 0.100 %/V |

Two wires are not half of one, because of their mutual inductance, and each extra pad adds 0.2 pF. The down-bond's single pad forms a tank near 16 GHz. Four wires give the lowest transfer over the band and are kept, and the datasheet states them as an integration requirement.

**Far floating hides the distance.** With the bulk floating, the core's own ties and ring return all of the counter's substrate current. Tied to board ground through the die's other ties (10 Ohm and 0.5 nH), the transfer at 100 MHz falls from 0.052 to 0.011 %/V with the ring and from 0.136 to 0.022 %/V without it, and the tt transient's period mean falls to 3.8e-5% with the ring (within three times the residual) and 6.9e-5% without. The specification's rows keep the floating case, the worse one, and the tied one is printed beside it.

**Five substrate transients at three corners cost 80 minutes of CPU.** Each transient of the extracted core took 6 to 7 minutes, so the tied case's transients first ran at tt only. On the physical package below a transient takes 4 to 6 minutes, and both boundaries now run at every corner.

**The raw peak measured the package.** Every pad's 0.2 pF went to board ground, so the counter's pads put nothing into the bulk, and nothing decoupled avdd from avss, whose two bond wires rang near 5.5 GHz after every clock edge. We changed one thing at a time with the ring and the bulk floating (`make substrate-package`, tt, extracted core, ring returned by a down-bond):

| Package | Peak (%) | Period mean (%) | avss bounce (mV) |
|---|---|---|---|
| every pad's capacitance on board ground, no decoupling | 0.00237 | 1.34e-4 | 0.044 |
| as that, with 10 pF and 1 Ohm between avdd and avss | 0.00042 | 1.34e-4 | 0.043 |
| as the first, with the counter's pads on the bulk | 0.0167 | 1.36e-4 | 0.19 |
| as the first, with every pad on the bulk | 0.0212 | 1.37e-4 | 2.54 |
| every pad on the bulk and the decoupling (the bench now) | 0.00441 | 1.37e-4 | 2.52 |

The peak moves fifty times with the package while the period mean stays within 3%. The pads now sit on the network's far node, and the decoupling stays out of the IP. It serves the analog supply that the IP shares with the array and sits best at the pads, where the bond-wire loop closes, and 10 pF of cap_cmim would add about 6700 um2, 29% of the core. The datasheet states it as an integration requirement, and the bench places it.

**The residual's peak was a numerical pulse.** In the run without network the largest deviation was a pulse about 10 ps wide just after a corner of the clock source's ramp, where ngspice restarts at femtosecond steps. Peaks now skip 20 ps after every ramp corner in every run. The residual's peak fell from 0.0012% to 2.7e-5% at tt, and the ring's peak (0.0044%) is a ringing that starts 0.27 ns after an edge and is kept.

**The AC transfers below a few MHz were the solver's.** The same deck solved with KLU instead of Sparse 1.3 gave 1.28e-8 A/V at 1 kHz against 1.86e-8, and gmin of 1e-15 gave 5.06e-8. Above about 4 MHz the two solvers agree within 0.1%. At low frequency the loop holds the outputs still, and their transfer lies under the precision of the linear solve. Each sweep now runs with both solvers, and only frequencies where the worst output's transfers agree within 1% count. Before this the no-ring transfer at 1 kHz depended on the number of ring pads, which it can't.

**The ring's return was chosen at the wrong frequency.** The four bond wires were picked on the tied transfer at 30 GHz, the sweep's last point. Taken frequency by frequency inside the band, the wires ring against their pads between about 7 and 17 GHz and pass more of the counter's ground to the outputs there than no ring at all. Substrate bench AC runs at tt (worst in-band benefit, bulk floating and tied) give 0.017 and 0.048 for one wire, 0.14 and 0.15 for two, 0.036 and 0.15 for four, and 1.43 and 1.32 for a down-bond of 0.5 nH to the paddle, with the same order at slow and fast. The down-bond is also the cheapest return, so the bench uses it, and it prints every return's benefit at every corner.

**The ring's return resonates against a die without it.** The benefit compares the same package: the die without the ring keeps the ring's metal, pad and return. We also ran the no-ring die with neither (the ring's metal on avss). Against it every return passes more of the counter's ground to the outputs near 10.6 GHz than no ring at all, worst in-band ratios of 0.14 floating and 0.16 tied with the down-bond, and 0.47 and 0.48 with one wire (signoff run at every corner, within 3% of each other). The frequency points to the return's inductance resonating with the pad's 0.2 pF and the ring's capacitance. The bench prints this bare comparison beside the rows' figures, and the datasheet asks for the shortest return the package allows.

**The start-up detector stopped the transients on the physical package.** With the pads on the bulk, runs stopped with "timestep too small" in xdet_q1 at a clock corner, at random edges: the tied ring transient at 30 ns into the window, the full-cycle records at 185 and 240 ns. The eight detector npn13G2 sit in deep saturation (18 mV across each), and their current convergence test at ngspice's default abstol of 1 pA failed at any step size. itl4 of 100, chgtol, vntol of 0.1 uV, trap, maxord 2 and the eight devices as one instance all still stopped somewhere. gmin of 1e-13 or abstol of 100 pA got through, and both gave the same tied period mean (4.246e-5% and 4.250e-5%). The bench now runs with abstol 1e-10, a hundred thousandth of an output, and every run since has finished.

**Two tries did not resolve every configuration of the comparison.** Ring, ring and back plane, and separation keep period means under three times the residual (doc/substrate_comparison.md, `make substrate-compare` at tt). A lower residual was the first try: reltol 1e-6 raised the residual instead, as the next note says. The full-cycle record was the second (`make substrate-record`, tt, floating): averaged over periods 14 to 255 the settled shift is resolved, -7.1e-6% with the ring and -5.2e-6% without against -1.2e-7% without network, but the ring does not lower it (0.74), and the period means that it averages scatter by 1.1e-5% and 2.9e-5%, so that ratio is uncertain too. The four other configurations would need 1.5 hours each and were not recorded. With the old package the review found -1.7e-5% and -9.7e-5%.

**The residual is the solver's, and a tighter tolerance does not lower it.** Without the network nothing but the ideal board ground joins the counter to the reference. With the counter held still the outputs do not move at all, with the clock's edges alone (the counter held, the source into 10 fF) the peak stays and the period mean falls to a tenth, and with reltol 1e-6 instead of 1e-5 the period-mean residual rose from 1.42e-5% to 2.5e-5% (a hand run of the bench's deck without network at tt, abstol still at its default). So the residual follows the time steps that the counter's activity forces, and it is no coupling path that the bench could remove. The comparison's doc gives the runs.

**The ring's period benefit with the bulk tied stays under 2.** At tt the ring's tied period mean is 4.25e-5% against 7.03e-5% without it, a benefit of 1.65, and the ring's figure lies within three times the residual (1.42e-5%). Three trials of the ring at tt (hand runs of the bench's tied transient, with networks built from layout/core.py `--ring-width`; the extracted core as drawn):

| Trial | Tied period mean (%) | Tied period benefit | Floating period benefit | Worst in-band AC benefit, tied |
|---|---|---|---|---|
| ring 2 um, down-bond (the design) | 4.25e-5 | 1.65 | 2.61 | 1.32 |
| ring 8 um | 3.78e-5 | 1.86 | 3.30 | 1.48 |
| ring 20 um | 3.33e-5 | 2.11 | 4.36 | 1.68 |
| ring 2 um, four bond wires | 4.06e-5 | 1.73 | | 0.74 |

The signoff run gives 1.76 at tt, 2.42 at slow and 1.63 at fast for the design (the trials ran before the start-up's detector cascode, when it gave 1.65 at tt), with the ring's tied period mean within three times the residual at slow and fast. Only the 20 um ring reaches 2, and its tied period mean is under the resolution too, so the benefit is not resolved. It would grow the core from 23184 to about 36000 um2. The design keeps the 2 um ring, and substrate_period_benefit_tied stays pending with the 20 um ring's 2.11 as its best figure. The wider rings move the aggressor 6 and 18 um further from the inner devices, because the distance counts from the ring's outer edge.

**The ring's clock-period benefit comes with the counter's 2 Ohm rails.** The bench brings the counter's supply in on 2 Ohm rails with a cap_cmim 36.5 um square and 3 Ohm between them. One-off runs of the bench's floating transients at tt (extracted core, code 18, the deck of `python3 -m wacbiasguard.substrate_bench` with one change each) gave these clock-period means:

| Counter supply | Ring | No ring | No network (residual) | Counter ground, peak |
|---|---|---|---|---|
| as the bench builds it | 1.31e-4% | 3.51e-4% | 1.02e-5% | 13 mV |
| cap_cmim taken out, rails kept | 1.30e-4% | 3.50e-4% | | 34 mV |
| pads wired straight to the counter, no cap_cmim | 1.73e-5% | 3.06e-5% | 1.15e-5% | 36 mV |

The period mean follows the rails, not the decoupling, which fits the counter's average current dropping across the 2 Ohm of its ground rail and the substrate carrying that shift resistively to the core, where the ring shunts it. With the pads wired straight to the counter only the bond wire's 0.1 Ohm is left, and both means fall within three times the residual, so the bench resolves no benefit there. With the pads wired straight, the bench's gear integration stops with "timestep too small" in a dummy npn13G2 of the core (at 3.065 us with the ring, 3.145 us without), with abstol 1e-10 or 1e-9, gmin 1e-13 or 1e-11 and rshunt 1e12 alike, so every run in the table used trapezoidal integration, which gives the first row's ring and no-ring figures of the bench's own gear runs (signoff run signoff/wacbiasguard.toml) within 0.1% and its residual within 2%.

## Counter's logic and flow

**The stock power grid stopped with PDN-0185.** Its TopMetal straps need a core wider than about 54 um, and a core sized by utilisation for the 35 cells of the counter came out 46 um wide. The floorplan is now fixed: a 120 um die with the core from 20 to 100 um.

**The flow's platform carries an older copy of the sg13g2 Liberty** (revision 0.1.3 against the kit's 0.1.4, with other footprint names and sdf_cond). The flow and our own timing both read the kit's files under $PDK_ROOT.

**ABC got a target delay of zero.** The platform takes the synthesis clock from an SDC line that sets clk_period, and under any other name ABC ran with -D 0. The SDC keeps that name.

**Hold at the fast corner was 0.093 ns before repair,** against the 0.1 ns margin, because rst_n has 0.1 ns of input minimum delay against about 0.28 ns of clock latency. The repair after the clock tree puts one hold buffer on rst_n, and the routed counter holds 0.147 ns at fast with the 5% derate.

**The gate-level bench failed when started from a relative folder,** because vvp ran in the run folder with a relative path to its image. The bench now makes the folder absolute, and a test starts it from a relative one.

**Icarus ignores the specify blocks of the kit's cell models** (it warns that ifnone with an edge-sensitive path is not supported). Their delays are all zero, so nothing is lost, and the flip-flops still start unknown: the reset test sees 8 unknown bits before reset on every run.

## Planted faults

**A circuit slip in the drawn core must be planted in the schematic as well.** make extract runs signoff extract, whose LVS refuses a layout that differs from the schematic, so a layout-only patch writes no netlist. The op-amp fault therefore moves the tail gate onto amp_out in cells/opamp.spice and in layout/core.py alike.

**The tail gate on amp_out does not show in the closed reference,** because amp_out and pgate are one net at the top level: the loop bench's operating currents moved by 0.0005 uA at tt. Only the loop break sees it. The tail's own loop stays closed behind the break, so the return ratio at 10 Hz sits at -179.7 deg (-40.6 deg without the fault), and loop.py refused the data with an error, which is no catch. The loop bench now prints the return ratio's phase at its lowest frequency (low_phase_deg) and, when the opened loop regenerates, no phase margin. The own row loop_negative_feedback holds that phase within 90 deg of zero.

## Model

**One ideality factor missed delta VBE by 0.7 mV,** about 0.7% of the current at -40 C. The VBE law now has an ideality that varies with temperature and a series-resistance term, and its worst residual over the device sweep is 0.02 mV.

**ngspice's default tolerances left kinks near 1 mV in the npn13G2 current sweep.** The device runs now use reltol 1e-7.

**The mirror sweep from 0.4 V of VSG stopped with "timestep too small" at 0.435 V** and ran into its time-out. It now starts at 0.6 V with reltol 1e-6.

**The mismatch run of eight core copies fell back to dynamic gmin stepping** and took 91 s at slow. Started at the working point through .nodeset, it takes 44 s.

**A negative op-amp offset gives the leg equation a second root at a few nanoamps,** the model's own image of the reference's off state. The solver takes the highest crossing.

**A slip in the Q2 array moves the outputs but not the temperature row.** With seven emitters in place of eight the tempco reads 72.4 ppm/C at tt, within its 150 ppm/C, while the model, which keeps the design's eight emitters, misses the transistors by 3.6% at every corner. The planted fault q2_dropped is caught by model_agreement.

## Datasheet

**signoff's report.json carries no date,** so the datasheet names each run by the file's modification time. Its spec/values.csv lists some rows twice, and the datasheet's reader drops rows that repeat exactly.
