# wacbiasguard

wacbiasguard is a 10 uA current reference with eight cascoded outputs for the column bias of a CMOS image sensor front end, built at transistor level in IHP SG13G2 on sg13_hv MOS devices, npn13G2 bipolars and rppd resistors. It runs from one supply of 2.7 to 3.6 V over -40 to 125 C, and after a 5-bit trim at 27 C and 3.3 V it holds each output within 5% of 10 uA. A P+ guard ring around the core is sized against a method-of-images model of the SG13G2 substrate, so that a neighbouring counter's switching does not move every column's bias at once.

```
 avdd ─┬──────────────────────────────────────────────────────────────┐
       │                                                              │
  ┌────┴─────────────────────────────┐   out1 … out8, 10 uA each ──► column loads near 1 V
  │ mirror: 2 leg copies, 8 outputs, │
  │ cascodes, bias leg (pcas, pbias) │
  └──▲──────────┬──────────┬─────────┘
     │ pgate    │ na       │ nb
┌────┴────┐  ┌──▼──────────▼───────────────┐      ┌───────────────────┐
│ opamp   │◄─┤ generator: Q1, Q2 (8),      │◄────►│ trim: 3 sections, │◄── trim0 … trim4
│ 2-stage │  │ R1, R2a, R2b on rppd        │      │ 5 bits            │
└────▲────┘  └─────────────────────────────┘      └───────────────────┘
     │ pgate
┌────┴────┐
│ startup │   core = generator + op-amp + P+ guard ring (the drawn block, pin ring)
└─────────┘
```

The generator is a current-mode bandgap. The op-amp forces node A (Q1 beside R2a) equal to node B (R1 in series with eight Q2 instances, beside R2b), so each leg carries VT ln(8)/R1 + VBE/R2. R2/R1 = 7.6 cancels the VBE slope together with the rppd temperature coefficient. The trim ladder scales R1, R2a and R2b by the same factor, so a code moves the current and leaves the temperature coefficient alone. The start-up injects into node A and pulls pgate down until a replica of node A shows the npn13G2 carrying its share, then turns off. The design is explained in `doc/`, where `doc/design_review.rst` lists the cases that broke the plan and `doc/design_notes.md` the failures met while designing.

## Ports

| Pin | Direction | Function |
|---|---|---|
| avdd | supply | 2.7 to 3.6 V |
| avss | supply | ground, with the core's own substrate ties |
| ring | supply | P+ guard ring, to its own pad |
| trim0 … trim4 | input | trim code, trim0 the LSB; a bit at avdd raises the current by about 1% of its weight |
| out1 … out8 | output | 10 uA each, sourced into a load near 1 V |

## Tools

The figures below were made with these tools on the build machine. `.ci/run` installs make and Icarus Verilog from the distribution's packages if they are missing and checks for the others.

| Tool | Version | Used for |
|---|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | as installed | models, PCells, DRC and LVS decks, standard cells |
| ngspice, with the kit's OSDI models | 45 | every bench |
| Magic | 8.3.629 | extraction, through `signoff extract` |
| Netgen | 1.5.321 | LVS, through signoff |
| KLayout (and its Python module) | 0.30.8 (0.30.12) | the kit's DRC, reading GDS in the substrate tool |
| gdstk | 1.0.3 | drawing the core |
| Yosys | 0.69 | mapping the counter |
| Icarus Verilog | 13.0 | the counter's testbenches |
| OpenROAD-flow-scripts under `$FLOW_HOME`, OpenROAD | 26Q2 | the counter's flow |
| Python, numpy, scipy, matplotlib, in build/venv | 3.11, 2.4, 1.17, 3.11 (from the system's Python 3.13 in a clean shell: 2.5, 1.18, 3.11) | model, substrate tool, benches' measures, plots |
| signoff | 1.6c | the project's sign-off |

`signoff` is the sign-off command installed on the build machine; the project needs it and does not carry it. Only a run whose last line reads SIGNOFF PASS is signed off.

## Results

Only the core (generator, op-amp and ring) is drawn. The benches simulate it from its extracted layout, Magic's through `make extract`, which puts the schematic's selft=0 back on the npn13G2 (see the `tool:` rows in `signoff/pending`), and simulate the start-up, mirror and trim as schematics with estimated wire loads. Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, worst-case resistors, capacitors and bipolars) and fast (ff, 3.6 V, 125 C, best-case). `make signoff` runs both configurations, and `make datasheet` then writes the marked blocks of this file from their reports and bench folders. Each block names the run it comes from and that run's verdict.

<!-- results: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
The rows of the specification come from `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN). A figure is the worst over the points of its row, and its source is what the bench simulated: the Python model, the schematic, or the extracted layout of the core with the other blocks as schematics. The counter's rows have no netlist of the IP, because their benches run the counter alone. A stretch row gates nothing.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| output_after_trim | at most 5 % | 0.9229 % | slow, -40 C, 2.7 V | extracted core, other blocks schematic | met |
| output_typical | at most 5 % | 0.106 % | tt | extracted core, other blocks schematic | met |
| output_corners | at most 5 % | 0.9229 % | slow | extracted core, other blocks schematic | met |
| tempco | at most 150 ppm/C | 31.83 ppm/C | tt | extracted core, other blocks schematic | met |
| tempco_stretch | at most 80 ppm/C | 31.83 ppm/C | tt | extracted core, other blocks schematic | met, stretch |
| line_sensitivity | at most 0.5 %/V | 0.03631 %/V | fast | extracted core, other blocks schematic | met |
| mismatch | at most 0.7 % | 0.4081 % | tt, sigma of 30 samples | extracted core, other blocks schematic | met |
| settling | at most 1 % | 3.57e-05 % | fast, 125 C | extracted core, other blocks schematic | met |
| startup_off | at most 10 nA | 0.01635 nA | fast, 125 C | extracted core, other blocks schematic | met |
| supply_current | at most 120 uA | 46.27 uA | tt | extracted core, other blocks schematic | met |
| phase_margin | at least 45 deg | 76.55 deg | tt | extracted core, other blocks schematic | met |
| npn_vce | at most 1 V | 0.8202 V | slow, -40 C (startup bench) | extracted core, other blocks schematic | met |
| substrate | at most 1 % | 9.03e-03 % | fast | extracted core, other blocks schematic | met |
| substrate_stretch | at most 0.3 % | 9.03e-03 % | fast | extracted core, other blocks schematic | met, stretch |
| model_agreement | at most 1 % | 0.01207 % | slow | Python model against transistors | met |
| counter_bench | at most 0 | 0 | tt | no netlist of the IP | met |
| counter_reset | at most 0 | 0 | tt | no netlist of the IP | met |
| counter_setup_slack | at least 0 ns | 6.843 ns | tt | no netlist of the IP | met |
| counter_hold_slack | at least 0 ns | 0.1468 ns | tt | no netlist of the IP | met |
| counter_route | at most 0 | 0 | tt | no netlist of the IP | met |

The npn_vce figure is the largest of the tempco bench's operating points and of the rows startup_vce, startup_held_vce and startup_slow_vce, which read every npn13G2 over the start-up transients.

`signoff run signoff/core.toml` (signoff 1.6c, report.json of 2026-12-26 08:02 UTC, verdict PASS) judges the drawn core alone. The kit's DRC deck finds no violation, LVS reports 124 devices and 12 ports match, and the core is 23184 um2 (core.area_um2).
<!-- end of results, digest 20ab91126f76 -->

`make rules` measures two of the kit's rules on the drawn core with our own script: LU.b, which asks for a substrate tie within 20 um of every N+ area outside a well, and the spacing beside wide metal.

Our own rows stand beside the locked ones. They hold the start-up from every state (from a pgate held at avdd, after a 200 us supply ramp, and over mismatch seeds at the slow and fast corners) and every npn13G2's collector-emitter voltage over those start-up transients, the trimmed outputs over mismatch at the process ends, the trim's reach and the ratios of the substrate bench.

<!-- own-rows: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
Our own rows come from the same run, `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN):

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| startup_final_low | at least 7.5 uA | 9.104 uA | slow, -40 C | extracted core, other blocks schematic | met |
| startup_final_high | at most 12.5 uA | 11.04 uA | fast, 125 C | extracted core, other blocks schematic | met |
| startup_seeds_low | at least 7.5 uA | 8.632 uA | slow, 125 C, sample 7 | extracted core, other blocks schematic | met |
| startup_seeds_settling | at most 1 % | 4.56e-05 % | fast, 125 C, sample 6 | extracted core, other blocks schematic | met |
| startup_held_low | at least 7.5 uA | 9.104 uA | slow, -40 C | extracted core, other blocks schematic | met |
| startup_held_off | at most 10 nA | 0.01642 nA | fast, 125 C | extracted core, other blocks schematic | met |
| startup_slow_low | at least 7.5 uA | 9.104 uA | slow, -40 C | extracted core, other blocks schematic | met |
| startup_held_high | at most 12.5 uA | 11.04 uA | fast, 125 C | extracted core, other blocks schematic | met |
| startup_held_from_off | at most 0.1 uA | 5.29e-05 uA | fast, 125 C | extracted core, other blocks schematic | met |
| startup_vce | at most 1 V | 0.8202 V | slow, -40 C | extracted core, other blocks schematic | met |
| startup_held_vce | at most 1 V | 0.815 V | fast, -40 C | extracted core, other blocks schematic | met |
| startup_slow_vce | at most 1 V | 0.8185 V | slow, -40 C | extracted core, other blocks schematic | met |
| loop_op_low | at least 7.5 uA | 9.104 uA | slow | extracted core, other blocks schematic | met |
| loop_op_high | at most 12.5 uA | 11.04 uA | fast | extracted core, other blocks schematic | met |
| loop_negative_feedback | at least -90 deg and at most 90 deg | -43.33 deg | slow | extracted core, other blocks schematic | met |
| line_op_low | at least 7.5 uA | 9.104 uA | slow | extracted core, other blocks schematic | met |
| line_op_high | at most 12.5 uA | 11.04 uA | fast | extracted core, other blocks schematic | met |
| output_after_trim_seeds | at most 5 % | 1.926 % | slow, 125 C, 2.7 V, sample 5 | extracted core, other blocks schematic | met |
| trim_reach_low | at least 2 | 8 | fast | extracted core, other blocks schematic | met |
| trim_reach_high | at most 29 | 26 | slow | extracted core, other blocks schematic | met |
| substrate_no_ring | at least 1 | 1.432 | slow | extracted core, other blocks schematic | met |
| substrate_no_ring_tied | at least 1 | 1.313 | fast | extracted core, other blocks schematic | met |
| substrate_period_benefit | at least 2 | 2.624 | fast | extracted core, other blocks schematic | met |
| substrate_period_benefit_tied | at least 2 | 1.63 | fast | extracted core, other blocks schematic | pending (missed after three recorded trials of the ring: 1.76 at tt, 2.42 at slow and 1.63 at fast with the 2 um ring, the ring's tied period mean within three times the residual at slow and fast; the trials ran at tt before the start-up's detector cascode, when the 2 um ring gave 1.65, and a ring 8 um wide gave 1.86, four bond wires 1.73, and 20 um 2.11, its period mean under the resolution too and the core about 55% larger (design notes, section Substrate bench)) |
| substrate_supply_ringing | at most 10 % | 0.2161 % | slow | extracted core, other blocks schematic | met |

The trim search picks code 18 at tt, code 26 at slow and code 8 at fast.
<!-- end of own-rows, digest d3044ff138cf -->

The loop bench reaches its operating point through a 60 us start-up transient of its own and prints the output current there, which the rows loop_op_low and loop_op_high hold to the working state. The line bench starts the same way at 2.7 V, then steps the supply by 0.1 V every 20 us up to 3.6 V in one transient and reads each point at the end of its step, and the rows line_op_low and line_op_high hold the lowest and highest output over the steps. The held start-up bench starts from pgate held at avdd, so its operating point is the off state by design, and its row startup_held_from_off holds that current below 0.1 uA. signoff still notes that these operating points came from a transient, because the transient is ours. The loop bench also prints the return ratio's phase at 10 Hz, which the row loop_negative_feedback holds within 90 deg of zero.

The startup bench ramps the supply from zero in 10 us.

<!-- startup: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
During the ramp the start-up drives the outputs above their final value. The peaks below come from the startup bench of `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN), on the extracted core with the other blocks as schematics, and no limit applies to them:

| Corner | Temperature | Peak output current | Peak supply current, outputs included |
|---|---|---|---|
| tt | -40 C | 35.0 uA | 392 uA |
| tt | 27 C | 26.4 uA | 301 uA |
| tt | 125 C | 14.5 uA | 169 uA |
| slow | -40 C | 35.6 uA | 400 uA |
| slow | 125 C | 13.1 uA | 151 uA |
| fast | -40 C | 34.1 uA | 382 uA |
| fast | 125 C | 15.0 uA | 178 uA |
<!-- end of startup, digest 732d3340f42f -->

The substrate bench runs the whole reference with the extracted core, its device bodies and the input pair's n-well moved onto the nodes of the substrate networks of `make substrate`, beside the transistor-level counter at 100 MHz 200 um away. The column loads, their 1 pF lines and the trim sources return to the on-chip avss, behind the avss pad. Every pad (1 nH of bond wire, 0.2 pF with 5 Ohm of ESD loss) puts its capacitance on the die's bulk, the network's far node, so the counter's pads feed their edges into the substrate as they do on a die. Between avdd and avss sits 10 pF with 1 Ohm in series, the decoupling that the datasheet asks of the integrator. The counter's supply comes in on its own two pads through 2 Ohm rails, and a cap_cmim 36.5 um square with 3 Ohm in series decouples the rails on the die. The counter is preset to 255, reset is released 0.5 us into the quiet phase with the clock still, and the baseline is taken over the last microsecond before the clock starts. Every transient and AC figure reads the current into each load device, behind the line's 1 pF, which is the current that sets a column's bias. Over the 0.15 us after the all-bits toggle the bench takes each output's largest clock-period mean, the bias shift that a column integrates, and its peak deviation. The peak skips the first 20 ps after every corner of the clock source's ramps, in every run alike, because ngspice restarts there at femtosecond steps and leaves a numerical pulse about 10 ps wide. The residual of the same transient with the network left out (bodies on avss, pads on board ground) is the resolution, and a figure within three times it is reported as below resolution. The AC run drives the counter's ground and sweeps to 30 GHz, past the pad tanks, once with each of ngspice's two direct solvers. Only frequencies where the two agree within 1% count, which drops the lowest decades, where the loop holds the outputs so still that their transfer lies under the solve's precision. The networks are quasi-static, so each transfer's maximum is read inside its network's band of validity, up to k L = 0.45 with L the aggressor's distance or the back plane's depth (31 GHz for 200 um, 3.1 GHz for 2000 um, 8.3 GHz over the plane), and a maximum on the band's last point is flagged. Against a complex-conductivity solution of the layered silicon the network's G + jwC is within about 5% and 1.5 degrees up to 30 GHz, worst near 5 GHz, and the quasi-static model ends at that band. The ring's AC benefit is the worst ratio, frequency by frequency inside the band, of the transfer without the ring to the transfer with it, printed beside the ratio of the two maxima. The bench is the command `python3 -m wacbiasguard.substrate_bench`, which also runs by hand with `--corner` and `--netlist build/core_extracted.spice`.

<!-- substrate: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
The figures below come from the substrate bench of `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN), on the extracted core with the other blocks as schematics and the core's device bodies on the substrate network. The bulk is floating, the worse case, and the tied case follows further down:

| Figure | tt, ring | tt, no ring | slow, ring | slow, no ring | fast, ring | fast, no ring |
|---|---|---|---|---|---|---|
| clock-period mean (period_mean_pct) | 1.31e-04 % | 3.51e-04 % | 1.11e-04 % | 3.30e-04 % | 1.44e-04 % | 3.78e-04 % |
| residual period mean, no network | 1.01e-05 % |  | 1.00e-05 % |  | 1.74e-05 % |  |
| peak deviation (peak_dev_pct) | 4.40e-03 % | 4.82e-03 % | 2.42e-03 % | 3.70e-03 % | 9.03e-03 % | 0.01192 % |
| residual peak, no network | 1.30e-05 % |  | 1.26e-05 % |  | 2.11e-05 % |  |
| largest AC transfer in the band | 3.248 %/V | 9.181 %/V | 3.691 %/V | 10.65 %/V | 2.996 %/V | 8.398 %/V |
| AC transfer at 100 MHz | 0.04329 %/V | 0.1077 %/V | 0.05318 %/V | 0.1322 %/V | 0.03029 %/V | 0.07529 %/V |
| counter ground bounce | 13.05 mV | 13 mV | 6.917 mV | 6.999 mV | 23.78 mV | 22.89 mV |
| peak ring current | 3.308 uA |  | 1.886 uA |  | 8.077 uA |  |
| peak tie current | 0.9742 uA | 0.5887 uA | 0.4373 uA | 0.2776 uA | 2.047 uA | 1.269 uA |
| peak avss bounce | 2.523 mV | 2.488 mV | 2.174 mV | 2.147 mV | 2.888 mV | 2.857 mV |

A column integrates its bias, so the figure that matters is the clock-period mean of an output's deviation. Its largest value in the bench's 0.15 us window is 1.31e-04% with the ring and 3.51e-04% without it at tt, and the ring cuts it by 2.62 to 2.97 times over the corners. That benefit is for the counter's supply decoupled on the die as the bench builds it, by a cap_cmim 36.5 um square with 3 Ohm in series behind 2 Ohm rails. With the cap_cmim alone taken out the benefit stays, but with the counter's pads wired straight to it and no cap_cmim the period means with and without the ring both fall within 3 times the residual, so no benefit is resolved there (one-off runs at tt in the design notes). With the bulk floating, the transfer without the ring is at least 1.43 times that with it at every frequency inside the band, the worst point lying at 9.447 GHz at slow, and the ratio of the two maxima is 2.80 to 2.89. With the ring the largest transfer in the band lies at 5.17 MHz at tt, 5.803 MHz at slow and 4.103 MHz at fast. The contacts move 0.01831 (npn13G2 array), 0.01307 (op-amp NMOS), 0.02274 (rppd field) and 0.03156 (input pair's n-well) V per volt of counter ground at 100 MHz with the ring at tt, against 0.04703, 0.03187, 0.06803 and 0.08271 without it. One clock period after the toggle the counter's ground ringing has decayed to 0.2161% of its first swing or less (at slow). A record of one whole counter cycle at tt, made by make substrate-record (python -m wacbiasguard.substrate_record) and written 2026-12-25 19:21 UTC, puts the worst output's settled shift after the first lobe at -7.08e-06% with the ring and -5.22e-06% without, against -1.17e-07% without network. Its lobe is 1.37e-04% with the ring and 3.54e-04% without.
<!-- end of substrate, digest 9cdc490f4eee -->

The die's other ties (seal ring and pad ring) give the bulk a second return to board ground, which the bench models as 10 Ohm in series with 0.5 nH from the network's far node.

<!-- substrate-tied: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
With the bulk tied that way, the substrate bench of `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN), on the extracted core with the other blocks as schematics, gives a transient peak of 4.32e-03% with the ring and 4.42e-03% without at tt, 2.31e-03% with the ring and 3.25e-03% without at slow and 9.12e-03% with the ring and 0.01129% without at fast. The tied transients run at every corner, where the clock-period mean is 3.67e-05% with the ring and 6.47e-05% without at tt, 1.78e-05% (below resolution) with the ring and 4.29e-05% without at slow and 4.59e-05% (below resolution) with the ring and 7.48e-05% without at fast, so the ring cuts it by 1.63 to 2.42 times. The largest AC transfer in the band is 0.7058 and 1.46 %/V at tt, 0.6073 and 1.679 %/V at slow and 0.6488 and 1.339 %/V at fast, with and without the ring. With the bulk tied, the transfer without the ring is at least 1.31 times that with it at every frequency inside the band, the worst point lying at 6.68 GHz at fast, and the ratio of the two maxima is 2.06 to 2.76.

Integration requirement: the ring must return to board ground through a down-bond of 0.5 nH from one ring pad to the package paddle, as the substrate bench models it. The bench sweeps every return at every corner on both boundaries and uses the cheapest in pads and wires (down-bond, 1 bond wire, 2 bond wires and 4 bond wires, in that order) whose worst in-band benefit stays within 10% of the best return's on both boundaries. This run's figures keep that choice at every corner. The wire returns ring against their pad above about 7 GHz, which takes the worst in-band benefit of 1 bond wire, 2 bond wires and 4 bond wires below 1. The worst in-band benefit of each return is:

| Ring return | tt, floating | tt, tied | slow, floating | slow, tied | fast, floating | fast, tied |
|---|---|---|---|---|---|---|
| a down-bond of 0.5 nH from one ring pad to the package paddle (in use) | 1.43 | 1.31 | 1.43 | 1.32 | 1.43 | 1.31 |
| one 1 mm bond wire and pad | 0.01 | 0.05 | 0.04 | 0.02 | 0.02 | 0.06 |
| two 1 mm bond wires and pads at 100 um pitch | 0.14 | 0.15 | 0.14 | 0.15 | 0.14 | 0.15 |
| four 1 mm bond wires and pads at 100 um pitch | 0.04 | 0.15 | 0.04 | 0.15 | 0.03 | 0.14 |
<!-- end of substrate-tied, digest 5bf347bb4a73 -->

Both boundaries run at every corner, transients and AC. The ring returns to board ground through a down-bond of 0.5 nH from one ring pad to the package paddle. It was chosen on the worst in-band benefit: one, two or four 1 mm bond wires ring against their pads between about 7 and 17 GHz and there pass more of the counter's ground to the outputs than no ring at all, while the down-bond keeps a benefit above 1 over the whole band. The ring's benefit compares the same package, the ring's pad and return kept on the die without the ring. The bench prints the benefit of every return on both boundaries, and also the benefit against a die with neither the ring nor its pad, which falls under 1 near 10.6 GHz for every return, so the ring's return must be as short as the package allows. The datasheet gives them all. With the bulk tied the ring's clock-period benefit is under the own row's 2 at tt and fast (`signoff/pending`), and at fast the ring's clock-period mean lies within three times the residual. A ring 8 or 20 um wide instead of 2 um, and four wires as its return, were tried against it, and the design notes keep their figures.

The bench runs five transients and 20 AC runs at each corner, about five at a time, inside the 90 minutes that its configuration gives it.

`make substrate-package` runs the ring's transient at tt with the package changed one step at a time from the first bench's (pads on board ground, no decoupling), and the design notes keep its table. `make substrate-record` runs one full counter cycle (2.56 us) at tt with and without the ring and without network, about 1.5 hours a run, and writes the lobe and the settled shift that the outputs hold after it to doc/substrate_record.md.

The comparison of "Modeling and Simulation of Substrate Noise in Mixed-Signal Circuits Applied to a Special VCO" (section 6) runs on the drawn core with `make substrate-compare` (tt, transients included, outside CI), and doc/substrate_comparison.md keeps its figures in a table with a bar chart of the period means. Every configuration there ties the bulk through the die's other ties, and a back plane 750 um under the epi also returns through the package paddle (0.1 Ohm and 0.5 nH). A second table runs every network with the bulk returned through the paddle alone, so that the returns are equal. At 100 MHz the transfer to an output falls from no measure to the deep back plane, the back plane, the ring, ring and back plane, and the counter 2000 um away, in that order, with either return. A plane ten times deeper helps almost nothing, so the plane helps because it lies only 750 um down. In the transients the ring, ring and back plane, and separation leave period means within three times the residual, and the table marks them as below resolution. The residual itself comes from the solver's time steps, not from a coupling path: without the network the outputs do not move at all with the counter held still. As that paper recommends, the ring together with the back plane gives the lowest transfer that leaves the counter where it is. The AC transfers and contact potentials of all these networks run in the substrate bench at every corner, and the full-cycle record's settled shift is in the comparison too.

The crossings of the specification's ranges (slow and cold, fast and hot at 2.7 V, and slow MOS against best-case passives and the reverse) are run outside CI by `make crossings`, and doc/crossings.md gives their figures.

## Model

`wacbiasguard.model` solves the generator from its own equations, I_leg = (VBE(Q1) - VBE(Q2) + offset) / R1 + VBE(Q1) / R2, with the design's counts (eight emitters, 5 and 38 rppd units, the trim weights) as constants and every device law taken from block runs at the corner: the npn13G2 VBE against current and temperature, the rppd unit and the trim sections against temperature, the mirror's ratio, output conductance and line term, and the op-amp's offset and gain measured on the extracted core with its inputs forced. The model bench (`python3 -m wacbiasguard.model_bench`, which `make model` runs by hand) makes those runs, fits the model, runs the whole reference over -40 to 125 C at code 18 and prints the worst distance between the two. The same bench runs .noise on the whole reference and checks that the rppd resistors make noise there, a small-signal estimate because ngspice has no periodic noise analysis. The model also gives each contributor's mismatch as a sigma.

<!-- model: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
In `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN) the model agrees with the transistors within 6.02e-03% at tt, 0.01207% at slow and 0.01102% at fast (model_agreement). The .noise run at tt (the model bench of that run, on the extracted core with the other blocks as schematics) gives one output 4.261 pA/rtHz of white noise and a 1/f corner near 5658 Hz. The model puts the mismatch between outputs at a sigma of 0.4181% at tt, against 0.4081% in the mismatch row (tt, sigma of 30 samples), on the extracted core with the other blocks as schematics.
<!-- end of model, digest da9047731cb2 -->

## Counter

The aggressor counter has a self-checking testbench (`tb/counter_tb.sv`) around a reference model, run in Icarus on the RTL and on the Yosys netlist with the kit's cell models through reset, free counting, two wraps from 255 to 0 and resets in mid-count, and a reset test (`tb/counter_reset_tb.sv`) that fails on any unknown output after reset. One short script (`flow/counter/`, run by `python3 -m wacbiasguard.counter_flow`) takes the counter through the stock OpenROAD flow on the ihp-sg13g2 platform at 100 MHz, repairing at the slow and fast libraries, and then times the routed design at each with a 5% derate.

<!-- counter: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
In `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN) the routed counter has a setup slack of 6.843 ns at slow and 7.399 ns at fast and a hold slack of 0.4247 ns at slow and 0.1468 ns at fast, with the derate. The flow leaves 0 routing and 0 antenna violations in 6024 um2 of core area. In Icarus the self-checking bench finds 0 failures on the RTL and 0 on the gate netlist, and the reset test leaves 0 unknown output bits on the RTL and 0 on the gate netlist after reset.
<!-- end of counter, digest 359269491b21 -->

## Planted faults

Each configuration carries slips a designer could make, as patches in `tests/cases/faults/` that signoff's faults check applies to a copy of the project. Each slip must turn a passing check into a failing one.

<!-- faults: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->
The faults check planted each slip in a copy of the project, in `signoff run signoff/wacbiasguard.toml` (signoff 1.6c, report.json of 2026-12-26 08:27 UTC, verdict OPEN) and `signoff run signoff/core.toml` (signoff 1.6c, report.json of 2026-12-26 08:02 UTC, verdict PASS):

| Fault | Slip | Configuration | Result |
|---|---|---|---|
| `counter_stops_at_255` | the counter holds at 255 instead of wrapping | wacbiasguard | caught by spec:counter_bench: 120 (at most 0) at tt |
| `opamp_tail_on_output` | the op-amp's tail gate on amp_out, in schematic and layout | wacbiasguard | caught by spec:loop_negative_feedback: -179.77 deg (at least -90, at most 90) at fast; 3 values from -179.77 to -179.63, 3 outside |
| `q2_dropped` | seven Q2 emitters in place of eight, in schematic and layout | wacbiasguard | caught by spec:model_agreement: 3.588 % (at most 1) at fast; 3 values from 3.5367 to 3.588, 3 outside |
| `r2b_unit_in_r2a` | one unit of R2b wired into R2a in the layout | core | caught by lvs:core: rppd: 6 in the layout, 4 in the schematic (parallel ones as one); 18 nets in the layout, 16 in the schematic; in the layout, port r2a_bot also has 1 rppd end; in the layout, port r2b_bot also has 1 rppd end; unmatched nets of the layout: net@(174,29.33) (1 rppd end), net@(176,29.33) (1 rppd end) |
<!-- end of faults, digest 2d9f652254a3 -->

`make datasheet` writes the datasheet, doc/datasheet.md, with its plots, and the marked blocks of this file from the same runs.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make bench` | the whole reference at the typical corner: trim search at 27 C and 3.3 V, then the eight output currents and the code |
| `make test` | what CI runs: the device tables, pytest, then `signoff run` on every configuration in `signoff/`, and the pending list |

`make bench CORNER=slow TEMP=-40 VDD=2.7` runs another point (corners tt, slow and fast). It prints the corner, temperature, supply and netlist it ran before the outputs, and each point gets its own folder (build/bench/slow_-40C_2.7V). A supply outside 2.7 to 3.6 V or a temperature outside -40 to 125 C is refused with an error unless `OUTSIDE=1` is given, and such a run says that it lies outside the specification's range. `NETLIST=build/core_extracted.spice` runs the extracted core in place of its schematic.

Both commands first make the project's own Python environment in build/venv from `python3` (or the interpreter given as `PYTHON=`) and install the packages of `requirements.txt` into it (numpy, scipy, matplotlib, klayout, gdstk, pytest), again only when requirements.txt changes. Every target runs its Python, and signoff its benches, in that environment, so the shell's `python3` needs nothing but its venv module (on Debian, the python3-venv package), and a system interpreter that refuses pip (externally managed) works as it is. `make venv` makes the environment alone. To make it from another interpreter, remove build/venv and build/.requirements. The other targets are:

| Target | Does |
|---|---|
| `make layout` | build/core.gds from layout/core.py, and with `python3 layout/core.py build/core.gds --png doc/core_layout.png` the picture in doc/ |
| `make rules` | LU.b and the space beside wide metal (wide beside wide included) on build/core.gds, by `python -m wacbiasguard.rules` |
| `make extract` | Magic's extraction of the core through `signoff extract`, with selft=0 put back on the npn13G2, into build/core_extracted.spice |
| `make counter` | the 8-bit counter of rtl/counter.sv mapped by Yosys to sg13g2 cells, as a SPICE netlist in build/counter.spice |
| `make substrate` | the six substrate networks of the drawn core that the substrate bench reads, in build/substrate: ring and no ring at 200 um, no ring at 2000 um, back plane with and without the ring, and a back plane ten times deeper |
| `make substrate-compare` | the back-plane comparison at tt with its transients, outside CI, into doc/substrate_comparison.md and doc/plots/substrate_comparison.png; it reads doc/substrate_record.json, and `--reltol` runs it at another tolerance |
| `make substrate-record` | one full counter cycle at tt with and without the ring and without network, outside CI (three runs of about 1.5 hours), into doc/substrate_record.md and doc/substrate_record.json |
| `make substrate-package` | the ring's transient at tt for each package variant of the substrate bench, outside CI (five runs of about 5 minutes), as a table on standard output |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, written to doc/crossings.md |
| `make tables` | sg13_hv gm/ID, intrinsic gain and transit frequency against current density at four lengths and the three corners, in build/tables |
| `make model` | the model bench at tt (`CORNER=slow` for another corner): block runs, the fit, the whole reference over temperature and the .noise run, into build/model/tt (parameters.json, curves.csv, noise.csv) |
| `make datasheet` | doc/datasheet.md, doc/plots/ and the marked result blocks of this README, from the last `signoff run` of both configurations in build/signoff and three short runs of its own at tt |
| `make counter-bench` | the counter's self-checking bench and reset test in Icarus, on the RTL and on the Yosys netlist with the kit's cell models |
| `make counter-flow` | the counter through the stock OpenROAD flow into build/counter_flow, then its timing at the slow and fast libraries with a 5% derate |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. A run whose only failures stand in `signoff/pending` ends SIGNOFF OPEN. The pending list now holds `tool:` rows, the listed misses of the published substrate cases, two items of later work, and the ring's clock-period benefit with the bulk tied (substrate_period_benefit_tied), which misses its 2 at tt and fast after three recorded trials of the ring. Only that row fails a check, and signoff ends SIGNOFF OPEN on it. `.ci/run` installs make, Icarus Verilog and python3-venv from the distribution's packages if they are missing, checks the other tools and calls `make test`, which makes build/venv itself. Most of the time of `make signoff` on this tree (the six substrate networks, then both configurations) goes to the substrate bench's transients.

## Layout

![The drawn core](doc/core_layout.png)

The core is drawn by layout/core.py from the kit's devices. The npn13G2 array sits at the left, Q1 in the middle of a 3 x 3 with the eight Q2 around it, ringed by sixteen dummies at the same pitch whose terminals all sit on avss, so that every active device has the same neighbours and the same wiring over it. The emitter straps run on over the dummy rows, and the nearest n-well lies 13.6 um or more from any active npn13G2. Above the array the op-amp's tail and second-stage current sources share an n-well on avdd. Below runs one rppd array of 85 units at a 2 um pitch, with two dummies at each end. R2a and R2b alternate and mirror about the centre, and R1's five units are spread so that the three centroids coincide. The op-amp's input pair sits in its own n-well on src as D A B B A D, and its load mirror below it as D d x x d D, with a full-size dummy at each end of both rows. Every matched pair device is 3.0 um from the edge of its well and every matched load 9.0 um from the pair's well, each matched device carries one identical drain stub, and no other route crosses either row. The second stage, the nulling rppd and the 41 um Miller cap_cmim sit at the right. Inner P+ ties on avss lie within 20 um of every N+ area, and a 2 um P+ ring on its own pin ring closes round the whole, 207 by 112 um. Every collector-base strap keeps 0.25 um from its npn13G2's 0.70 um emitter Metal1, where M1.e asks 0.22 um. The kit's DRC deck can't see a wide line beside a wide line, so `make rules` checks that case in our own script.

Both substrate markers cover the inner region: DigiBnd (16/0), which Magic reads, and DigiSub (60/0), which the kit's KLayout LVS deck reads. With both, each deck keeps ring apart from avss. The decks still differ on the npn13G2 substrate terminals, which Magic puts on ring and KLayout on avss (KLayout also drops the shorted dummies); Magic with Netgen, through signoff, is the LVS of record (`npn_substrate_ring` in `signoff/pending`). The kit's DRC deck is also clean with both markers removed. The kit's nofill layers and NoMetFiller (160/0) cover the npn array, the rppd array and the op-amp's matched rows, so that chip-level fill stays off them. A planted slip (tests/cases/faults, one unit of R2b wired into R2a) must make LVS fail, and signoff's faults check applies it to a copy. LVS drops shorted dummies, so the layout tests count every dummy of the op-amp's rows, the rppd array and the npn13G2 array in the GDS.

## Substrate model

`wacbiasguard.substrate` reads the core's GDS and finds the contacted P+ substrate taps (Activ and pSD outside NWell, with Cont). The closed tap loop that encloses the rest is the guard ring, the taps inside it are the inner ties, and the npn13G2 array (TRANS, with the uncontacted P+ ring of each npn13G2 cell), the NMOS (Activ under GatPoly outside NWell) and the rppd field (PolyRes, with gaps up to 2 um closed) become contacts that carry no current of their own. The counter's 30 um tap square is placed at the requested distance from the core's edge. Each contact is cut into cosine-spaced panels, finer towards its edges, at most 1.5 um long and at least eight across its narrow side, and the potential of a unit current on the surface of the two-layer substrate is

    phi(r) = rho1 / (2 pi) [ 1/r + 2 sum eta^n / sqrt(r^2 + (2 n h)^2) ],   eta = (sigma1 - sigma2) / (sigma1 + sigma2)

integrated over each pair of panels. The inverse of this capacitance-coefficient matrix, summed over each contact's panels and scaled by rho times epsilon, gives the conductances, and the tool writes them as a SPICE subcircuit of resistors between the groups and a far node. The SG13G2 values are a 3.75 um epitaxial layer of 20 Ohm cm over a 50 Ohm cm bulk (SG13G2 Process Specification, section 1.1 and section 2.13), so eta is 0.43.

Every resistor has a capacitor beside it. Both layers share silicon's permittivity, so the capacitances come from the same panels solved as a uniform half-space of silicon, and a branch's R times C is then near rho times epsilon (52 ps in the bulk, a dielectric relaxation frequency of 3.1 GHz). The input pair's n-well is a contact of its own, `nwell`, joined to its net through its junction capacitance: 232.8 fF for its 1810 um2 and 224.6 um of perimeter, at the zero-bias figures of the kit's deep n-well diode model (70.13 aF/um2 and 471.3 aF/um), because the process specification gives none for a well.

With `--back-plane` the bulk ends on a grounded plane `--plane-depth-um` below the epi (750 um by default, the wafer's thickness, SG13G2 Process Specification, section 1.1), and the far node becomes the node `plane`. The plane enters as a smooth radial correction to the image series, the Hankel transform of the difference between the layered kernels with and without it. A plane at 750 um raises the resistance between two 20 um contacts 200 um apart by 19.7%, and between two 2000 um apart by 19.4 times. Arguments and the output path are checked before the solve. The ring network of the drawn core has 9387 panels and built in 132 s on one thread (`python -m wacbiasguard.substrate build/core.gds --aggressor-um 200`, redrawn core, about 2.3 GB). While it builds, the tool prints the contacts and panels and the start and end of each solve on standard error.

The tests check the published cases of "Modeling and Simulation of Substrate Noise in Mixed-Signal Circuits Applied to a Special VCO" (Iranian Journal of Electrical & Electronic Engineering, section 3.4, Tables 1 and 2), a uniform 10 Ohm cm substrate 100 um thick on a back plane, with nothing fitted. In the pytest run (`tests/test_substrate_published.py`, 16 panels a side) the one-contact case gives 331.7 Ohm against 342.8 (-3.2%), R1,1 2.14 kOhm against 2.10, and the adjacent pairs 66.1 and 66.3 kOhm against 70.07 and 70.35 (-5.7%). R1,3, R2,4 and R1,4 come out 8%, 8% and 41% above the published values and are listed misses. The same cases through the back-plane kernel (one resistivity, the plane 100 um down) agree with the image series within 2.1e-6, and a plane 100 mm down returns the two-layer result within 0.5%.

## Layout of the tree

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level |
| `benches/` | ngspice testbenches and their shared fixture |
| `layout/` | the gdstk script that draws the core from the kit's devices, and the kit helpers |
| `rtl/` | the counter that stands beside the reference as the substrate aggressor |
| `tb/` | the counter's SystemVerilog testbenches |
| `flow/` | the counter's configuration for the stock OpenROAD flow, its constraints and timing script |
| `wacbiasguard/` | the model and its bench, the substrate model, bench and comparison, the trim search, the loop measurement, the rule script, the counter's netlist writer, bench and flow script, the datasheet, the crossings run and the device tables |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with test inputs and the planted faults in `tests/cases/` |
| `doc/` | the datasheet and its plots, design review, design notes, the crossings, the substrate comparison and a picture of the layout |
