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
| Python, numpy, scipy, matplotlib | 3.11, 2.4, 1.17, 3.11 | model, substrate tool, benches' measures, plots |
| signoff | 1.6c | the project's sign-off |

`signoff` is the sign-off command installed on the build machine; the project needs it and does not carry it. Only a run whose last line reads SIGNOFF PASS is signed off.

## Results

The figures below come from `signoff run signoff/wacbiasguard.toml` on this tree (through `make signoff`), which ends SIGNOFF PASS. Only the core (generator, op-amp and ring) is drawn. Every row simulates it from its extracted layout, Magic's through `make extract`, which puts the schematic's selft=0 back on the npn13G2 (see the `tool:` rows in `signoff/pending`), and simulates the start-up, mirror and trim as schematics with estimated wire loads. Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, worst-case resistors, capacitors and bipolars) and fast (ff, 3.6 V, 125 C, best-case).

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| output_typical | at most 5% | 0.106% (code 18) | tt | core extracted; start-up, mirror, trim schematic |
| output_corners | at most 5% | 0.92% (code 26) | slow | core extracted; start-up, mirror, trim schematic |
| output_after_trim | at most 5% | 0.92% worst of 27 points | slow, -40 C, 2.7 V | core extracted; start-up, mirror, trim schematic |
| tempco | at most 150 ppm/C | 31.8 ppm/C | tt | core extracted; start-up, mirror, trim schematic |
| tempco_stretch | 80 ppm/C | 31.8 ppm/C | tt | core extracted; start-up, mirror, trim schematic |
| line_sensitivity | at most 0.5 %/V | 0.034 %/V | fast | core extracted; start-up, mirror, trim schematic |
| mismatch | sigma at most 0.7% | 0.33% (30 seeds) | tt | core extracted; the schematic mirror sets the figure |
| settling | at most 1% | below 0.0001% | all corners, -40 and 125 C | core extracted; start-up, mirror, trim schematic |
| startup_off | at most 10 nA | 0.016 nA | fast, 125 C | core extracted; start-up schematic |
| supply_current | at most 120 uA | 45.8 uA | tt | core extracted; start-up, mirror, trim schematic |
| phase_margin | at least 45 deg | 76.5 deg | slow | core extracted; start-up, mirror, trim schematic |
| npn_vce | at most 1 V | 0.77 V | slow | core extracted |
| substrate | at most 1% | 0.0049% | fast | core extracted on the substrate network, bulk floating; rest schematic |
| substrate_stretch | 0.3% | 0.0049% | fast | core extracted on the substrate network, bulk floating; rest schematic |
| model_agreement | at most 1% | 0.012% | slow | model against the extracted core, rest schematic |
| counter_bench | no failures | 0 failures over 613 cycles, RTL and gates | | Icarus |
| counter_reset | no unknown output | 0 unknown bits after reset | | Icarus, gates |
| counter_setup_slack | at least 0 ns | 6.84 ns | slow library, 5% derate | routed counter |
| counter_hold_slack | at least 0 ns | 0.147 ns | fast library, 5% derate | routed counter |
| counter_route | no violation | 0 | | routed counter |

`signoff run signoff/core.toml` judges the drawn core alone: the kit's DRC deck finds no error, LVS matches 108 devices and 12 ports, and output_after_trim on the extracted core is 0.92% at slow (code 26), 0.106% at tt and 0.098% at fast. The core is 17954 um2 (core.area_um2), 191 um by 94 um with its ring. `make rules` measures two of the kit's rules with our own script: every N+ area outside a well lies within 13.5 um of a substrate tie (LU.b asks for 20 um), and no space beside a wide line is below the wide-metal rules.

The project's own rows, in the same run: the outputs 60 us after the ramp lie between 9.10 and 11.04 uA untrimmed at every corner and both temperature ends, and no lower than 8.60 uA over 10 mismatch seeds at the slow and fast corners. Released from a pgate held at avdd, or after a 200 us supply ramp, the core starts at every corner with no output below 9.10 uA. Over 5 mismatch seeds at the slow and fast corners, at -40 and 125 C and 2.7 V, the trimmed outputs stay within 2.06% of 10 uA (output_after_trim_seeds, worst at slow, 125 C). The trim search picks code 18 at tt, 26 at slow and 8 at fast, and with mismatch up to 29 at slow.

The loop and line benches reach their operating point through a 60 us start-up transient of their own, and print the output current there: 9.10 uA at slow to 11.04 uA at fast, the working state (rows loop_op and line_op, 7.5 to 12.5 uA). The held start-up bench starts from pgate held at avdd, so its operating point is the off state by design, and its row holds that current below 0.1 uA. signoff still notes that these operating points came from a transient, because the transient is ours.

During the 10 us supply ramp the start-up overshoots. The peaks below come from the startup bench in the same run, with no limit on them:

| Corner, temperature | Peak output current | Peak supply current |
|---|---|---|
| tt, 27 C | 26.4 uA | 301 uA |
| tt, -40 C | 35.0 uA | 391 uA |
| slow, -40 C | 35.6 uA | 399 uA |
| slow, 125 C | 13.0 uA | 150 uA |
| fast, -40 C | 34.1 uA | 382 uA |
| fast, 125 C | 14.5 uA | 170 uA |

The substrate bench runs the whole reference with the extracted core, its device bodies and the input pair's n-well moved onto the nodes of the substrate networks of `make substrate`, beside the transistor-level counter at 100 MHz 200 um away. The column loads, their 1 pF lines and the trim sources return to the on-chip avss, behind the avss pad. The counter is preset to 255, reset is released 0.5 us into the quiet phase with the clock still, and the baseline is taken over the last microsecond before the clock starts. Over the 0.15 us after the all-bits toggle the bench takes each output's peak deviation and its largest clock-period mean, the bias shift that a column integrates. The residual of the same transient with the network left out (bodies on avss) is the resolution, and a figure within three times it is reported as below resolution. The AC run drives the counter's ground and sweeps to 30 GHz, past the pad tanks. The figures below come from the substrate bench in the same `signoff run` (the command `python3 -m wacbiasguard.substrate_bench`, which also runs by hand with `--corner` and `--netlist build/core_extracted.spice`), with the bulk floating as the specification's rows read it:

| Figure | tt, ring | tt, no ring | slow, ring | slow, no ring | fast, ring | fast, no ring |
|---|---|---|---|---|---|---|
| peak deviation (peak_dev_pct) | 0.0027% | 0.0057% | 0.0015% | 0.0034% | 0.0049% | 0.0106% |
| residual peak, no network | 0.0012% | | 0.0010% | | 0.0011% | |
| clock-period mean (period_mean_pct) | 1.41e-4% | 3.82e-4% | 1.23e-4% | 3.65e-4% | 1.56e-4% | 4.08e-4% |
| residual period mean, no network | 1.4e-5% | | 7.9e-6% | | 2.6e-5% | |
| largest AC transfer to 30 GHz | 3.43 %/V | 9.99 %/V | 3.90 %/V | 11.44 %/V | 3.17 %/V | 9.15 %/V |
| AC transfer at 100 MHz | 0.052 %/V | 0.136 %/V | 0.064 %/V | 0.168 %/V | 0.036 %/V | 0.095 %/V |
| counter ground bounce | 12.9 mV | 12.9 mV | 6.9 mV | 6.9 mV | 25.8 mV | 25.8 mV |
| peak ring current | 1.63 uA | | 1.28 uA | | 3.50 uA | |
| peak tie current | 0.48 uA | 1.16 uA | 0.39 uA | 0.84 uA | 0.89 uA | 2.27 uA |
| peak avss bounce | 0.085 mV | 0.159 mV | 0.044 mV | 0.088 mV | 0.166 mV | 0.311 mV |

The ring cuts the clock-period mean by 2.71, 2.97 and 2.62 times at tt, slow and fast (own row substrate_period_benefit, at least 2) and the largest AC transfer by 2.91, 2.93 and 2.89 times (own row substrate_no_ring, at least 1, over the band to 30 GHz). With the bulk floating the transfer peaks near 5 MHz, where the loop's closed-loop response peaks. The ring's transient peak at tt and slow lies within three times the residual, so it is below resolution; without the ring the peaks are resolved. The contacts move 0.021 (npn13G2 array), 0.016 (op-amp NMOS), 0.028 (rppd field) and 0.035 (input pair's n-well) V per volt of counter ground at 100 MHz with the ring at tt, against 0.054, 0.041, 0.085 and 0.107 V without it. The counter's supply ringing has decayed to 0.22% or less of its first swing one clock period after the toggle (own row substrate_supply_ringing, at most 10%).

The die's other ties (seal ring and pad ring) give the bulk a second return to board ground, which the bench models as 10 Ohm in series with 0.5 nH from the network's far node. With the bulk tied that way, the tt transient gives a peak of 0.0014% with the ring and 0.0019% without (both below resolution) and a period mean of 3.8e-5% (below resolution) against 6.9e-5%. The largest AC transfer is 1.06 and 1.53 %/V at tt, 1.21 and 1.75 at slow and 0.95 and 1.40 at fast, with and without the ring. The tied case's transients run at tt only, to keep CI's CPU time in bounds, and its AC runs at every corner. The ring returns to board ground through four 1 mm bond wires in parallel (0.48 nH with their mutual inductance), the choice of a sweep kept in doc/design_notes.md, and the datasheet states it as an integration requirement.

Each transient takes about 6.5 minutes of CPU on one thread. The bench runs five transients at tt and three at slow and fast, and its AC runs, about five at a time; under the load of the whole signoff run on 8 cores each transient took 13 to 15 minutes of wall time, inside the 90 minutes the bench is given.

The comparison of "Modeling and Simulation of Substrate Noise in Mixed-Signal Circuits Applied to a Special VCO" (section 6) runs on the drawn core with `make substrate-compare` (tt, transients included, outside CI), and doc/substrate_comparison.md keeps its table with a bar chart of the period means. Every configuration there ties the bulk through the die's other ties, and a back plane 750 um under the epi also returns through the package paddle (0.1 Ohm and 0.5 nH). At 100 MHz the transfer to an output falls from 0.022 %/V with no measure to 0.016 with the back plane, 0.011 with the ring, 0.0078 with ring and back plane and 0.0039 with the counter 2000 um away. A plane ten times deeper gives 0.021 %/V, almost nothing, so the plane helps because it lies only 750 um down. Grounding the bulk as such is already in the tied boundary. In the transients the worst clock-period mean falls from 6.9e-5% with no measure to 5.4e-5% with the back plane, 3.8e-5% with the ring, 3.2e-5% with ring and back plane and 2.4e-5% with the separation, against a residual of 1.4e-5%, and every peak lies within three times the residual peak. As that paper recommends, the ring together with the back plane is the best measure that leaves the counter where it is. The AC transfers and contact potentials of all these networks run in the substrate bench at every corner.

The crossings of the specification's ranges (slow and cold, fast and hot at 2.7 V, and slow MOS against best-case passives and the reverse) are run outside CI by `make crossings`, and doc/crossings.md gives their figures. Every row was met at all eight.

The loop bench also prints the return ratio's phase at 10 Hz (own row loop_negative_feedback, within 90 deg of zero): -40.6, -43.3 and -29.8 deg at tt, slow and fast.

## Model

`wacbiasguard.model` solves the generator from its own equations, I_leg = (VBE(Q1) - VBE(Q2) + offset) / R1 + VBE(Q1) / R2, with the design's counts (eight emitters, 5 and 38 rppd units, the trim weights) as constants and every device law taken from block runs at the corner: the npn13G2 VBE against current and temperature, the rppd unit and the trim sections against temperature, the mirror's ratio, output conductance and line term, and the op-amp's offset and gain measured on the extracted core with its inputs forced. The model bench (`python3 -m wacbiasguard.model_bench`, which `make model` runs by hand) makes those runs, fits the model, runs the whole reference over -40 to 125 C at code 18 and prints the worst distance between the two. In the signoff run above it reads 0.006%, 0.012% and 0.011% at tt, slow and fast against the 1% limit. The same bench runs .noise on the whole reference and checks that the rppd resistors make noise there: one output carries 4.3 pA/rtHz of white noise at tt with a 1/f corner near 5.6 kHz, a small-signal estimate because ngspice has no periodic noise analysis. The model also gives each contributor's mismatch as a sigma: 0.42% output to output at tt, against the 0.34% of the 30-seed mismatch run on the transistors.

## Counter

The aggressor counter has a self-checking testbench (`tb/counter_tb.sv`) around a reference model, run in Icarus on the RTL and on the Yosys netlist with the kit's cell models through reset, free counting, two wraps from 255 to 0 and resets in mid-count, and a reset test (`tb/counter_reset_tb.sv`) that fails on any unknown output after reset. One short script (`flow/counter/`, run by `python3 -m wacbiasguard.counter_flow`) takes the counter through the stock OpenROAD flow on the ihp-sg13g2 platform at 100 MHz, repairing at the slow and fast libraries, and then times the routed design at each with a 5% derate: setup slack 6.84 ns at slow and 7.40 ns at fast, hold slack 0.425 ns at slow and 0.147 ns at fast, no routing or antenna violation, 6024 um2 of core area. The flow takes under a minute.

## Planted faults

Each configuration carries slips a designer could make, as patches that signoff applies to a copy of the project. Every one was caught in the runs above, with the figures that signoff's faults check printed:

| Fault | Patch | Caught by |
|---|---|---|
| one unit of R2b wired into R2a in the layout | `r2b_unit_in_r2a.patch` | LVS of the core |
| seven Q2 emitters in place of eight, in schematic and layout | `q2_dropped.patch` | model_agreement (3.54 to 3.59% at the three corners) |
| the op-amp's tail gate on amp_out, in schematic and layout | `opamp_tail_on_output.patch` | loop_negative_feedback (-179.6 to -179.8 deg at the three corners) |
| the counter holds at 255 instead of wrapping | `counter_stops_at_255.patch` | counter_bench (120 failures) |

The datasheet, doc/datasheet.md, gathers the figures of these runs with its plots, from `make datasheet`.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make bench` | the whole reference at the typical corner: trim search at 27 C and 3.3 V, then the eight output currents and the code |
| `make test` | what CI runs: the device tables, pytest, then `signoff run` on every configuration in `signoff/`, and the pending list |

`make bench CORNER=slow TEMP=-40 VDD=2.7` runs another point (corners tt, slow and fast). It prints the corner, temperature, supply and netlist it ran before the outputs, and each point gets its own folder (build/bench/slow_-40C_2.7V). A supply outside 2.7 to 3.6 V or a temperature outside -40 to 125 C is refused with an error unless `OUTSIDE=1` is given, and such a run says that it lies outside the specification's range. `NETLIST=build/core_extracted.spice` runs the extracted core in place of its schematic. Both commands first install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, klayout, gdstk, pytest) into the Python that runs them. The other targets are:

| Target | Does |
|---|---|
| `make layout` | build/core.gds from layout/core.py, and with `python3 layout/core.py build/core.gds --png doc/core_layout.png` the picture in doc/ |
| `make rules` | LU.b and the wide-metal spacing on build/core.gds, by `python -m wacbiasguard.rules` |
| `make extract` | Magic's extraction of the core through `signoff extract`, with selft=0 put back on the npn13G2, into build/core_extracted.spice |
| `make counter` | the 8-bit counter of rtl/counter.sv mapped by Yosys to sg13g2 cells, as a SPICE netlist in build/counter.spice |
| `make substrate` | the six substrate networks of the drawn core that the substrate bench reads, in build/substrate: ring and no ring at 200 um, no ring at 2000 um, back plane with and without the ring, and a back plane ten times deeper |
| `make substrate-compare` | the back-plane comparison at tt with its transients, outside CI (about 15 minutes on 4 cores), into doc/substrate_comparison.md and doc/plots/substrate_comparison.png |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, written to doc/crossings.md |
| `make tables` | sg13_hv gm/ID, intrinsic gain and transit frequency against current density at four lengths and the three corners, in build/tables |
| `make model` | the model bench at tt (`CORNER=slow` for another corner): block runs, the fit, the whole reference over temperature and the .noise run, into build/model/tt (parameters.json, curves.csv, noise.csv) |
| `make datasheet` | doc/datasheet.md and doc/plots/, from the last `signoff run` of both configurations in build/signoff and three short runs of its own at tt |
| `make counter-bench` | the counter's self-checking bench and reset test in Icarus, on the RTL and on the Yosys netlist with the kit's cell models |
| `make counter-flow` | the counter through the stock OpenROAD flow into build/counter_flow, then its timing at the slow and fast libraries with a 5% derate |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. A run whose only failures stand in `signoff/pending` ends SIGNOFF OPEN. The pending list now holds only `tool:` rows, the listed misses of the published substrate cases and two items of later work, and none of them fails a check, so the runs above end SIGNOFF PASS. `.ci/run` installs make and Icarus Verilog from the distribution's packages if they are missing, checks the other tools and calls `make test`, which installs the Python packages itself. On 8 cores `make signoff` on this tree (the six substrate networks, then both configurations) took 22 minutes of wall time and 130 minutes of CPU, most of it the substrate bench's transients; pytest adds about 5 minutes of one core.

## Layout

![The drawn core](doc/core_layout.png)

The core is drawn by layout/core.py from the kit's devices. The npn13G2 array sits at the left, Q1 in the middle of a 3 x 3 with the eight Q2 around it, and above it the op-amp's tail and second-stage current sources share an n-well on avdd. Below runs one rppd array of 85 units at a 2 um pitch, with two dummies at each end. R2a and R2b alternate and mirror about the centre, and R1's five units are spread so that the three centroids coincide. The op-amp's input pair sits in its own n-well on src as D A B B A D, and its load mirror below it as D d x x d D, with a full-size dummy at each end of both rows. Every matched pair device is 3.0 um from the edge of its well and every matched load 9.0 um from the pair's well, each matched device carries one identical drain stub, and no other route crosses either row. The second stage, the nulling rppd and the 41 um Miller cap_cmim sit at the right. Inner P+ ties on avss lie within 20 um of every N+ area, and a 2 um P+ ring on its own pin ring closes round the whole.

Both substrate markers cover the inner region: DigiBnd (16/0), which Magic reads, and DigiSub (60/0), which the kit's KLayout LVS deck reads. With both, each deck keeps ring apart from avss. The decks still differ on the nine npn13G2 substrate terminals, which Magic puts on ring and KLayout on avss; Magic with Netgen, through signoff, is the LVS of record (`npn_substrate_ring` in `signoff/pending`). The kit's DRC deck is also clean with both markers removed. The kit's nofill layers and NoMetFiller (160/0) cover the npn array, the rppd array and the op-amp's matched rows, so that chip-level fill stays off them. A planted slip (tests/cases/faults, one unit of R2b wired into R2a) must make LVS fail, and signoff's faults check applies it to a copy.

## Substrate model

`wacbiasguard.substrate` reads the core's GDS and finds the contacted P+ substrate taps (Activ and pSD outside NWell, with Cont). The closed tap loop that encloses the rest is the guard ring, the taps inside it are the inner ties, and the npn13G2 array (TRANS, with the uncontacted P+ ring of each npn13G2 cell), the NMOS (Activ under GatPoly outside NWell) and the rppd field (PolyRes, with gaps up to 2 um closed) become contacts that carry no current of their own. The counter's 30 um tap square is placed at the requested distance from the core's edge. Each contact is cut into cosine-spaced panels, finer towards its edges, at most 1.5 um long and at least eight across its narrow side, and the potential of a unit current on the surface of the two-layer substrate is

    phi(r) = rho1 / (2 pi) [ 1/r + 2 sum eta^n / sqrt(r^2 + (2 n h)^2) ],   eta = (sigma1 - sigma2) / (sigma1 + sigma2)

integrated over each pair of panels. The inverse of this capacitance-coefficient matrix, summed over each contact's panels and scaled by rho times epsilon, gives the conductances, and the tool writes them as a SPICE subcircuit of resistors between the groups and a far node. The SG13G2 values are a 3.75 um epitaxial layer of 20 Ohm cm over a 50 Ohm cm bulk (SG13G2 Process Specification, section 1.1 and section 2.13), so eta is 0.43.

Every resistor has a capacitor beside it. Both layers share silicon's permittivity, so the capacitances come from the same panels solved as a uniform half-space of silicon, and a branch's R times C is then near rho times epsilon (52 ps in the bulk, a dielectric relaxation frequency of 3.1 GHz). The input pair's n-well is a contact of its own, `nwell`, joined to its net through its junction capacitance: 232.8 fF for its 1810 um2 and 224.6 um of perimeter, at the zero-bias figures of the kit's deep n-well diode model (70.13 aF/um2 and 471.3 aF/um), because the process specification gives none for a well.

With `--back-plane` the bulk ends on a grounded plane `--plane-depth-um` below the epi (750 um by default, the wafer's thickness, SG13G2 Process Specification, section 1.1), and the far node becomes the node `plane`. The plane enters as a smooth radial correction to the image series, the Hankel transform of the difference between the layered kernels with and without it. A plane at 750 um raises the resistance between two 20 um contacts 200 um apart by 19.7%, and between two 2000 um apart by 19.4 times. Arguments and the output path are checked before the solve. The ring network of the drawn core has 8275 panels and builds in about 100 s on one thread.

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
