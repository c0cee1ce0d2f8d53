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

## Results

The figures below come from `signoff run signoff/wacbiasguard.toml` on this tree, which ends SIGNOFF PASS, with the core (generator, op-amp and ring) simulated from its extracted layout and the start-up, mirror and trim as schematics. The core's extraction is Magic's, through `make extract`, which puts the schematic's selft=0 back on the npn13G2 (see the `tool:` rows in `signoff/pending`). Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, worst-case resistors, capacitors and bipolars) and fast (ff, 3.6 V, 125 C, best-case).

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| output_typical | at most 5% | 0.11% (code 18) | tt | extracted core |
| output_corners | at most 5% | 0.92% (code 26) | slow | extracted core |
| output_after_trim | at most 5% | 0.92% worst of 27 points | slow, -40 C, 2.7 V | extracted core |
| tempco | at most 150 ppm/C | 31.8 ppm/C | tt | extracted core |
| tempco_stretch | 80 ppm/C | 31.8 ppm/C | tt | extracted core |
| line_sensitivity | at most 0.5 %/V | 0.037 %/V | fast | extracted core |
| mismatch | sigma at most 0.7% | 0.34% (30 seeds) | tt | extracted core |
| settling | at most 1% | below 0.0001% | all corners, -40 and 125 C | extracted core |
| startup_off | at most 10 nA | 0.016 nA | fast, 125 C | extracted core |
| supply_current | at most 120 uA | 45.8 uA | tt | extracted core |
| phase_margin | at least 45 deg | 76.5 deg | fast | extracted core |
| npn_vce | at most 1 V | 0.77 V | slow | extracted core |
| substrate | at most 1% | 0.017% | tt | extracted core with the substrate network |
| substrate_stretch | 0.3% | 0.017% | tt | extracted core with the substrate network |
| model_agreement | at most 1% | 0.012% | slow | model against the extracted core |
| counter_bench | no failures | 0 failures over 613 cycles, RTL and gates | | Icarus |
| counter_reset | no unknown output | 0 unknown bits after reset | | Icarus, gates |
| counter_setup_slack | at least 0 ns | 6.84 ns | slow library, 5% derate | routed counter |
| counter_hold_slack | at least 0 ns | 0.147 ns | fast library, 5% derate | routed counter |
| counter_route | no violation | 0 | | routed counter |

`signoff run signoff/core.toml` judges the drawn core alone: the kit's DRC deck finds no error, LVS matches, and output_after_trim on the extracted core is 0.92% at slow (code 26), 0.10% at tt and 0.11% at fast. The core is 17954 um2 (core.area_um2), about 191 um by 95 um with its ring. `make rules` measures two of the kit's rules with our own script: every N+ area outside a well lies within 13.5 um of a substrate tie (LU.b asks for 20 um), and no space beside a wide line is below the wide-metal rules.

The project's own rows, in the same run: the outputs 60 us after the ramp lie between 9.10 and 11.04 uA untrimmed at every corner and both temperature ends, and no lower than 8.68 uA over 10 mismatch seeds at the slow and fast corners. Released from a pgate held at avdd, or after a 200 us supply ramp, the core starts at every corner with no output below 9.10 uA. Over 5 mismatch seeds at the slow and fast corners, at -40 and 125 C and 2.7 V, the trimmed outputs stay within 2.46% of 10 uA (output_after_trim_seeds, worst at fast, 125 C). The trim search picks code 18 at tt, 26 at slow and 8 at fast, and with mismatch up to 29 at slow.

The loop and line benches reach their operating point through a 60 us start-up transient of their own, and print the output current there: 9.10 uA at slow to 11.04 uA at fast, the working state (rows loop_op and line_op, 7.5 to 12.5 uA). The held start-up bench starts from pgate held at avdd, so its operating point is the off state by design, and its row holds that current below 0.1 uA. signoff still notes that these operating points came from a transient, because the transient is ours.

During the 10 us supply ramp the start-up overshoots. The peaks below come from the startup bench in the same run, with no limit on them:

| Corner, temperature | Peak output current | Peak supply current |
|---|---|---|
| tt, 27 C | 26.5 uA | 303 uA |
| tt, -40 C | 35.1 uA | 393 uA |
| slow, -40 C | 35.8 uA | 401 uA |
| slow, 125 C | 13.2 uA | 151 uA |
| fast, -40 C | 34.3 uA | 384 uA |
| fast, 125 C | 14.6 uA | 172 uA |

The substrate bench runs the whole reference with the extracted core, its device bodies moved onto the nodes of the substrate network of `make substrate`, beside the transistor-level counter at 100 MHz 200 um away. The counter is preset to 255 in a quiet phase with the clock still, and the peak deviation is taken over 0.15 us after its all-bits toggle. The figures below come from the substrate bench in the same `signoff run` (the command `python3 -m wacbiasguard.substrate_bench`, which also runs by hand with `--corner` and `--netlist build/core_extracted.spice`):

| Figure | tt, ring | tt, no ring | slow, ring | slow, no ring | fast, ring | fast, no ring |
|---|---|---|---|---|---|---|
| peak deviation (peak_dev_pct) | 0.0173% | 0.0159% | 0.0151% | 0.0126% | 0.0154% | 0.0146% |
| noise floor of the quiet phase | 1e-8 % | below 1e-8 % | 1e-9 % | 2e-9 % | 9e-9 % | below 1e-8 % |
| AC transfer, counter ground to an output | 2.87 %/V | 7.75 %/V | 3.13 %/V | 8.47 %/V | 2.76 %/V | 7.45 %/V |
| counter ground bounce | 12.9 mV | 12.9 mV | 6.8 mV | 6.9 mV | 25.8 mV | 25.8 mV |
| peak ring current | 1.39 uA | | 0.71 uA | | 2.68 uA | |
| peak tie current | 0.39 uA | 1.13 uA | 0.19 uA | 0.58 uA | 0.70 uA | 1.91 uA |
| peak avss bounce | 0.16 mV | 0.15 mV | 0.12 mV | 0.12 mV | 0.16 mV | 0.17 mV |
| transient run time | 220 s | 263 s | 221 s | 224 s | 250 s | 271 s |

The ring cuts the AC transfer by 2.70 times at every corner (own row substrate_no_ring, at least 1), and the body nodes of the npn13G2 array, the op-amp's NMOS and the rppd field move 0.020, 0.029 and 0.031 V per volt of counter ground with the ring, against 0.056, 0.079 and 0.100 V without it. The transient peak is slightly larger with the ring. It comes 0.3 to 0.5 ns after reset is released, is the same on every output and rides on a near-1 GHz ringing of avss that the ring does not reduce. Averaged over a clock period the ring cuts the response by about 2.5 times. The counter's supply ringing has decayed to 0.22% or less of its first swing one clock period after the toggle (own row substrate_supply_ringing, at most 10%). Each transient takes about 4 minutes of CPU on one thread, and a corner's bench about 6 minutes of wall time (11 minutes of CPU) with its two networks and AC runs, so no run comes near the 10 minutes allowed.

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

`make bench CORNER=slow TEMP=-40 VDD=2.7` runs another point (corners tt, slow and fast). Both commands first install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, klayout, gdstk, pytest) into the Python that runs them. The other targets are:

| Target | Does |
|---|---|
| `make layout` | build/core.gds from layout/core.py, and with `python3 layout/core.py build/core.gds --png doc/core_layout.png` the picture in doc/ |
| `make rules` | LU.b and the wide-metal spacing on build/core.gds, by `python -m wacbiasguard.rules` |
| `make extract` | Magic's extraction of the core through `signoff extract`, with selft=0 put back on the npn13G2, into build/core_extracted.spice |
| `make counter` | the 8-bit counter of rtl/counter.sv mapped by Yosys to sg13g2 cells, as a SPICE netlist in build/counter.spice |
| `make substrate` | the substrate networks of the drawn core for the counter 200 um away, with and without the ring |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, written to doc/crossings.md |
| `make tables` | sg13_hv gm/ID, intrinsic gain and transit frequency against current density at four lengths and the three corners, in build/tables |
| `make model` | the model bench at tt (`CORNER=slow` for another corner): block runs, the fit, the whole reference over temperature and the .noise run, into build/model/tt (parameters.json, curves.csv, noise.csv) |
| `make datasheet` | doc/datasheet.md and doc/plots/, from the last `signoff run` of both configurations in build/signoff and three short runs of its own at tt |
| `make counter-bench` | the counter's self-checking bench and reset test in Icarus, on the RTL and on the Yosys netlist with the kit's cell models |
| `make counter-flow` | the counter through the stock OpenROAD flow into build/counter_flow, then its timing at the slow and fast libraries with a 5% derate |

The tools needed are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with the kit's OSDI models, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Python 3 with pip, and `signoff`, the sign-off command installed on the build machine. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, `signoff run` ends SIGNOFF OPEN. `.ci/run` installs make and Icarus Verilog from the distribution's packages if they are missing, checks the other tools and calls `make test`, which installs the Python packages itself. It took 943 s on 8 cores in a clean clone, most of it the substrate bench and the planted faults' reruns.

## Layout

![The drawn core](doc/core_layout.png)

The core is drawn by layout/core.py from the kit's devices. The npn13G2 array sits at the left, Q1 in the middle of a 3 x 3 with the eight Q2 around it. Below runs one rppd array of 85 units at a 2 um pitch, with two dummies at each end. R2a and R2b alternate and mirror about the centre, and R1's five units are spread so that the three centroids coincide. The op-amp's load mirror (dummy, two devices, dummy) and its input pair (A B B A) sit above, with the second stage, the nulling rppd and the 41 um Miller cap_cmim at the right. Inner P+ ties on avss lie within 20 um of every N+ area, DigiBnd (16/0) covers the inner region, and a 2 um P+ ring on its own pin ring closes round the whole. A planted slip (tests/cases/faults, one unit of R2b wired into R2a) must make LVS fail, and signoff's faults check applies it to a copy.

## Substrate model

`wacbiasguard.substrate` reads the core's GDS and finds the contacted P+ substrate taps (Activ and pSD outside NWell, with Cont). The closed tap loop that encloses the rest is the guard ring, the taps inside it are the inner ties, and the npn13G2 array (TRANS, with the uncontacted P+ ring of each npn13G2 cell), the NMOS (Activ under GatPoly outside NWell) and the rppd field (PolyRes, with gaps up to 2 um closed) become contacts that carry no current of their own. The counter's 30 um tap square is placed at the requested distance from the core's edge. Each contact is cut into cosine-spaced panels, finer towards its edges, at most 1.5 um long and at least eight across its narrow side, and the potential of a unit current on the surface of the two-layer substrate is

    phi(r) = rho1 / (2 pi) [ 1/r + 2 sum eta^n / sqrt(r^2 + (2 n h)^2) ],   eta = (sigma1 - sigma2) / (sigma1 + sigma2)

integrated over each pair of panels. The inverse of this capacitance-coefficient matrix, summed over each contact's panels and scaled by rho times epsilon, gives the conductances, and the tool writes them as a SPICE subcircuit of resistors between the groups and a far node. The SG13G2 values are a 3.75 um epitaxial layer of 20 Ohm cm over a 50 Ohm cm bulk (SG13G2 Process Specification, section 1.1 and section 2.13), so eta is 0.43.

The tests check the published cases of "Modeling and Simulation of Substrate Noise in Mixed-Signal Circuits Applied to a Special VCO" (Iranian Journal of Electrical & Electronic Engineering, section 3.4, Tables 1 and 2), a uniform 10 Ohm cm substrate 100 um thick on a back plane, with nothing fitted. In the pytest run (`tests/test_substrate_published.py`, 16 panels a side) the one-contact case gives 331.7 Ohm against 342.8 (-3.2%), R1,1 2.14 kOhm against 2.10, and the adjacent pairs 66.1 and 66.3 kOhm against 70.07 and 70.35 (-5.7%). R1,3, R2,4 and R1,4 come out 8%, 8% and 41% above the published values and are listed misses.

## Layout of the tree

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level |
| `benches/` | ngspice testbenches and their shared fixture |
| `layout/` | the gdstk script that draws the core from the kit's devices |
| `rtl/` | the counter that stands beside the reference as the substrate aggressor |
| `tb/` | the counter's SystemVerilog testbenches |
| `flow/` | the counter's configuration for the stock OpenROAD flow, its constraints and timing script |
| `wacbiasguard/` | the model and its bench, the substrate model and bench, the trim search, the loop measurement, the rule script, the counter's netlist writer, bench and flow script, the datasheet, the crossings run and the device tables |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with test inputs and the planted faults in `tests/cases/` |
| `doc/` | the datasheet and its plots, design review, design notes, the crossings and a picture of the layout |
