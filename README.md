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

Every figure below comes from `signoff run signoff/wacbiasguard.toml` on this tree, with every block as a schematic (transistors with estimated wire loads, no layout yet). Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, worst-case resistors, capacitors and bipolars) and fast (ff, 3.6 V, 125 C, best-case). Rows that ask for the extracted core stand open in `signoff/pending` until it is drawn.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| output_typical | at most 5% | 0.10% (code 18) | tt | schematic |
| output_corners | at most 5% | 0.93% (code 26) | slow | schematic |
| output_after_trim | at most 5%, extracted | 0.93% worst of 27 points | slow, -40 C, 2.7 V | schematic; the extracted row is pending |
| tempco | at most 150 ppm/C | 31.8 ppm/C | tt | schematic |
| tempco_stretch | 80 ppm/C | 31.8 ppm/C | tt | schematic |
| line_sensitivity | at most 0.5 %/V | 0.036 %/V | fast | schematic |
| mismatch | sigma at most 0.7% | 0.46% (30 seeds) | tt | schematic |
| settling | at most 1% | below 0.0001% | all corners, -40 and 125 C | schematic |
| startup_off | at most 10 nA | 0.016 nA | fast, 125 C | schematic |
| supply_current | at most 120 uA | 45.8 uA | tt | schematic |
| phase_margin | at least 45 deg | 76.4 deg | slow | schematic |
| npn_vce | at most 1 V | 0.77 V | slow | schematic |
| substrate, substrate_stretch | 1%, 0.3% | not measured | | pending: layout and substrate bench |
| model_agreement | 1% | not measured | | pending: model |
| counter rows | | not measured | | pending: counter |

The project's own rows, in the same run: the outputs 60 us after the ramp lie between 9.10 and 11.04 uA untrimmed at every corner and both temperature ends, and no lower than 8.61 uA over 10 mismatch seeds at the slow and fast corners. Released from a pgate held at avdd, or after a 200 us supply ramp, the core starts at every corner with no output below 9.10 uA. The trim search picks code 18 at tt, 26 at slow and 8 at fast.

signoff notes that the line, loop and held start-up benches reach their first operating point only through ngspice's transient fallback. Their figures agree with the transient start-up runs, but the note stands.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make bench` | the whole reference at the typical corner: trim search at 27 C and 3.3 V, then the eight output currents and the code |
| `make test` | what CI runs: the device tables, pytest, then `signoff run` on every configuration in `signoff/`, and the pending list |

`make bench CORNER=slow TEMP=-40 VDD=2.7` runs another point (corners tt, slow and fast). `make tables` writes sg13_hv gm/ID, intrinsic gain and transit frequency against current density at four lengths and the three corners into `build/tables`. `python -m wacbiasguard.substrate GDS --aggressor-um 200 [--no-ring] [-o FILE]` writes the substrate network of a drawn core. `make layout`, `make substrate`, `make model` and `make datasheet` stop with a message until their parts are built.

The tools needed are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with the kit's OSDI models, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the build machine. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, `signoff run` ends SIGNOFF OPEN. `.ci/run` installs the Python packages, checks the tools and calls `make test`. It took 83 s on 8 cores in a clean clone.

## Substrate model

`wacbiasguard.substrate` reads the core's GDS and finds the P+ substrate taps (Activ and pSD outside NWell). The closed tap loop that encloses the rest is the guard ring, the taps inside it are the inner ties, and the npn13G2 array (TRANS), the NMOS (Activ under GatPoly outside NWell) and the rppd field (PolyRes) become contacts that carry no current of their own. The counter's 30 um tap square is placed at the requested distance from the core's edge. Each contact is cut into panels, finer towards its edges, and the potential of a unit current on the surface of the two-layer substrate is

    phi(r) = rho1 / (2 pi) [ 1/r + 2 sum eta^n / sqrt(r^2 + (2 n h)^2) ],   eta = (sigma1 - sigma2) / (sigma1 + sigma2)

integrated over each pair of panels. The inverse of this capacitance-coefficient matrix, summed over each contact's panels and scaled by rho times epsilon, gives the conductances, and the tool writes them as a SPICE subcircuit of resistors between the groups and a far node. The SG13G2 values are a 3.75 um epitaxial layer of 20 Ohm cm over a 50 Ohm cm bulk (SG13G2 Process Specification, section 1.1 and section 2.13), so eta is 0.43.

The tests check the published cases of "Modeling and Simulation of Substrate Noise in Mixed-Signal Circuits Applied to a Special VCO" (Iranian Journal of Electrical & Electronic Engineering, section 3.4, Tables 1 and 2), a uniform 10 Ohm cm substrate 100 um thick on a back plane, with nothing fitted. In the pytest run (`tests/test_substrate_published.py`, 16 panels a side) the one-contact case gives 331.7 Ohm against 342.8 (-3.2%), R1,1 2.14 kOhm against 2.10, and the adjacent pairs 66.1 and 66.3 kOhm against 70.07 and 70.35 (-5.7%). R1,3, R2,4 and R1,4 come out 8%, 8% and 41% above the published values and are listed misses.

## Layout of the tree

| Path | Holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level |
| `benches/` | ngspice testbenches and their shared fixture |
| `wacbiasguard/` | the substrate model, the trim search, the loop measurement and the device tables |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with test inputs in `tests/cases/` |
| `doc/` | design review and design notes |
