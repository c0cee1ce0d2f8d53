Design review
=============

The plan was reviewed before any circuit existed, against the specification
alone, by working concrete cases through it. A second reading added more
cases, and the plan for the drawn core and the substrate run was reviewed the
same way. Rows 21 to 32 come from a review of the landed tree (the drawn core,
its extraction, the substrate bench and the README), which ran variants of
the benches' own decks. Rows 36 to 39 and 43 come from a later review of the
landed tree, which measured the drawn core in its GDS and tried the project
from a clean shell. Rows 40 to 42 and 45 to 49 come from the same review's
reruns of the substrate bench with one change at a time, and row 50 from a
power-up of the whole reference. Each line below is a case that broke the plan, what was changed, and the
run or test that now covers it. No limit was eased. "Pending" means the part
that carries the check is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - A start-up that let go once a pgate copy carried a few hundred nA left
       the core below the point where the npn13G2 pair conducts. Both core
       nodes are then plain resistors, and with an unlucky op-amp offset the
       loop rests near 1.5 uA a leg or cycles.
     - serious
     - The start-up injects into node A, which drives pgate down whatever
       the offset's sign, and lets go only when a replica of node A (unit
       copy into an npn13G2 beside a matched rppd) shows the npn carrying
       a clear share of the current.
     - Rows ``startup_final_low`` and ``startup_final_high`` (7.5 to 12.5 uA
       at 60 us, untrimmed, every corner at -40 and 125 C), and
       ``startup_seeds_low`` and ``startup_seeds_settling`` over 10 mismatch
       seeds at the slow and fast corners at both temperature ends.
   * - 2
     - Extraction ties every body in the core to avss, so a counter could only
       reach the outputs through avss pad bounce, and the ring would look
       useless or perfect whatever it does.
     - serious
     - The npn13G2 array, the op-amp NMOS and the rppd field are contact
       groups of the substrate network, and the substrate bench moves their
       bulk terminals onto those nodes after extraction.
     - The substrate tool finds the three groups (pytest
       ``test_groups_found``), and bench ``substrate`` moves the bodies
       (pytest ``test_extracted_bodies_move_by_model``).
   * - 3
     - R2/R1 = 10.7 came from a VBE slope of -1.9 mV/K. The npn13G2 gives
       about -1.36 mV/K, and that ratio lands near +280 ppm/C.
     - serious
     - The ratio is set by a temperature sweep of the kit's devices. The
       sweep put it at 7.6 (R1 28.9 kOhm, R2 220 kOhm at code 18), below the
       8.6 of the first estimate, which still gave 166 ppm/C.
     - Row ``tempco`` at tt.
   * - 4
     - 60 dB of loop gain with the Miller pole near 100 kHz crosses over near
       100 MHz, beyond the pole of the 3 pF on pgate.
     - serious
     - Crossover 1 to 2 MHz with 2.5 pF of cap_cmim and an 18.7 kOhm rppd
       nulling resistor, second stage near 140 uS.
     - Row ``phase_margin`` at every corner (loop bench).
   * - 5
     - With the op-amp tail gate tied to its own output, a break at pgate
       leaves a positive loop inside the opened one, so the printed margin
       describes nothing.
     - serious
     - The tail gate is a port. amp_out meets pgate only in the top level,
       and the loop bench breaks the loop there, ahead of every branch.
     - Loop bench, row ``loop_negative_feedback`` at every corner: with the
       tail on amp_out the opened loop regenerates (-179.7 deg at 10 Hz) and
       the bench prints no margin. The planted fault opamp_tail_on_output
       must fail that row.
   * - 6
     - A four-contact test passed by fitting eta to the published values, and
       would have passed an eta of the wrong sign.
     - serious
     - The tests run the product's own series at the published physical
       values with nothing fitted, beside known answers (disc on a half
       space, eta = 0, near and far fields of two layers in both orders, a
       back plane against its Bessel mode series).
     - ``tests/test_substrate_green.py`` and
       ``tests/test_substrate_published.py``. Three far pairs are listed
       misses.
   * - 7
     - npn13G2 self-heating stalls ngspice at zero current and when cold.
     - moderate
     - ``selft=0`` on every npn13G2.
     - The start-up bench at slow and -40 C, run first from zero state.
   * - 8
     - Without a way to tell the ring from the inner ties, ``--no-ring``
       would drop every contact and the figure without the ring would come
       out best.
     - moderate
     - The ring is the closed tap loop that encloses the other taps. A
       missing layer, ring or inner tie, or a degenerate shape, is an error,
       and only ``--no-ring`` leaves the ring out.
     - ``tests/test_substrate_layout.py``.
   * - 9
     - About 1 pF of R1 trim switches at node B puts a right-half-plane zero
       near 6 MHz into the loop.
     - moderate
     - The R1 section sits at the npn end of R1.
     - The loop bench includes the trim ladder.
   * - 10
     - Output 1 against the mean of eight reads 0.94 of one output's sigma,
       not the output-to-output sigma.
     - lesser
     - The sampled figure is (out1 - out2) over their mean.
     - Row ``mismatch``, 30 seeds.
   * - 11
     - A substrate run that left reset after 50 ns counted start-up drift as
       deviation, and reltol 1e-4 resolves only 1 nA of 10 uA.
     - lesser
     - A 3 us quiet phase with the clock still, the baseline taken over its
       last microsecond, and a clocked window of 0.15 us after the all-bits
       toggle at reltol 1e-5. Reset is now released early in the quiet phase
       (row 21).
     - Bench ``substrate``: the residual of a run without network printed
       beside each peak (row 21).
   * - 12
     - With code 16 nominal, the fast corner keeps under 5% of trim range.
     - lesser
     - The fixed resistors put tt at code 18. The search picks 26 at slow
       and 8 at fast.
     - Rows ``trim_reach_low`` and ``trim_reach_high`` at every corner.
   * - 13
     - At the fast corner the R2 trim switches see 3.6 V from gate to source.
     - lesser
     - None. 3.6 V is the specification's supply, within the thick-oxide
       devices' 3.3 V and 10%.
     - Stated in the datasheet's output current section.
   * - 14
     - The CI budget left out the reruns without the ring, the core
       configuration, the model and the faults.
     - lesser
     - The CI time is measured and written in the README.
     - ``.ci/run`` prints its time.
   * - 15
     - After a slow supply rise leakage can leave pgate at avdd with every
       node settled. The op-amp's tail and its second-stage load hang from
       pgate, so both are off, and injecting into node A alone cannot pull
       pgate down. A fast ramp hides this because the Miller capacitor lifts
       the second-stage gate.
     - serious
     - The start-up also pulls pgate down through a long NMOS until the same
       release.
     - Bench ``startup_held`` (pgate held at avdd for 5 us, then let go):
       rows ``startup_held_low`` and ``startup_held_off`` at every corner at
       -40 and 125 C. Bench ``startup_slow`` (200 us ramp): row
       ``startup_slow_low``.
   * - 16
     - If the counter's clock runs during reset, its buffer and the
       flip-flops' clock inverters disturb the outputs while the baseline is
       taken, so a steady shift hides in the baseline and the reported
       deviation is too small.
     - serious
     - The substrate bench holds the clock still until the baseline has been
       taken, then starts the clock, releases reset and measures the peak
       from that quiet baseline.
     - Bench ``substrate``: the baseline comes from the last microsecond of
       a quiet phase with the clock held low (``wacbiasguard/substrate_bench.py``,
       tested in ``tests/test_substrate_bench.py``). Reset is now released
       1.5 us before that microsecond (row 21).
   * - 17
     - Magic's SG13G2 technology takes an isolated substrate region from
       DigiBnd (16/0), not from DigiSub (60/0). Drawn with 60/0, ring and
       avss come out as one net and LVS of the core fails on shorted ports.
       Under 16/0 the NMOS and rppd bodies land on avss, but the npn13G2
       substrate terminals land on ring. Tying the ring to avss instead would
       send the aggressor's whole substrate current through the avss pad.
     - serious
     - The core carries 16/0 over its inner region. The separation was
       tried on a two-tap test cell through ``signoff extract`` first
       (without 16/0 it reports ring and avss shorted). The core's schematic
       puts the npn13G2 substrate terminals on ring, and the ring keeps its
       own pin.
     - LVS of ``signoff/core.toml``; the two-tap cell in
       ``tests/cases/two_tap``; the ``tool:`` row ``npn_substrate_ring`` in
       ``signoff/pending``.
   * - 18
     - A transistor-level counter costs about 1 s of CPU per simulated
       nanosecond, so a clocked run of several microseconds takes hours, far
       past a bench's 30 minutes and the CI budget.
     - serious
     - A cheap quiet phase with the clock still, the flip-flops preset to
       255 just before the all-bits toggle, and a clocked window of 0.15 us.
       ngspice's optran ignores ``.ic``, so the preset is made by short
       current pulses on each flip-flop's slave latch, and the bench fails
       unless the count reads 255 when the clock starts. Each transient is
       timed (about 4 minutes) and must stay under 10 minutes.
     - Bench ``substrate``; the run time is given in the README.
   * - 19
     - The expected deviation is near 0.001%, at the simulator's resolution,
       so a comparison of two transient peaks with and without the ring
       compares noise and can flip between corners.
     - serious
     - The bench prints a resolution beside the peak and marks a peak within
       three times it as below resolution; since row 21 that is the residual
       of a run without network, not the quiet phase's spread. The no-ring
       row compares the AC transfer from the aggressor node to the outputs,
       which is well resolved.
     - Bench ``substrate``; own row ``substrate_no_ring``.
   * - 20
     - 2 pF of decap between two 1 nH bond wires with 0.2 Ohm of loss rings
       at 2.4 GHz with a Q near 150, so the ringing outlasts a clock period
       and the aggressor's size is set by an arbitrary 0.1 Ohm.
     - moderate
     - The decap gets a realistic series loss and the counter's rails a few
       ohms, so the ringing decays within one clock period. Each pad's
       0.2 pF also gets 5 Ohm in series for its ESD diodes, because the bare
       pad rang at 11 GHz and set the run time.
     - Bench ``substrate``: own row ``substrate_supply_ringing`` holds the
       counter ground's swing one clock period after the all-bits toggle
       below 10% of its swing in the first nanosecond.
   * - 21
     - The substrate rows read 0.0173% with the ring and 0.0159% without. The
       peak sat at the reset edge, 2.3 to 2.5 ns into the window and before
       any clock edge, and rang at 10.4 to 11 GHz: the column loads and their
       1 pF lines sat on board ground while avss sat behind its bond wire, so
       the output current followed the displacement current into the loads'
       gates. The clock-period mean (1.24e-4% with the ring, 3.12e-4%
       without) did not move with any pad change.
     - serious
     - The loads, their line capacitance and the trim sources return to the
       on-chip avss. Reset is released 0.5 us into the run, 1.5 us before the
       baseline, so the window holds only the clock and the all-bits toggle.
       The bench prints the worst output's clock-period mean with and without
       the ring, and the residual of a run without network replaces the quiet
       spread as the resolution.
     - Bench ``substrate``; own row ``substrate_period_benefit`` (at least 2);
       deck tests in ``tests/test_substrate_bench.py``.
   * - 22
     - The AC sweep stopped at 10 GHz, below the pad tank. Swept to 30 GHz,
       the old bench's transfer peaked at 4.90 %/V with the ring and 4.57 %/V
       without, so the no-ring row held only because the band was cut.
     - serious
     - The sweep runs to 30 GHz on a network with capacitors. The ring's
       return was chosen by a sweep of one, two and four bond wires (with
       their mutual inductance) and a down-bond; four wires were kept, and
       the datasheet states them as an integration requirement.
     - Own row ``substrate_no_ring`` over the whole band; the sweep in
       ``doc/design_notes.md``.
   * - 23
     - With only 16/0 (DigiBnd) drawn, the kit's KLayout LVS deck, which
       reads 60/0, extracted the core with one net ``avss|ring``. An
       integrator on that deck would see the ring shorted.
     - serious
     - Both markers are drawn over the inner region. The kit's deck then
       keeps avss apart from ring, and Magic still matches. The two decks
       still differ on the npn13G2 substrate terminals (KLayout avss, Magic
       ring); Magic and Netgen through signoff stay the LVS of record.
     - LVS of ``signoff/core.toml``; the net-only KLayout runs recorded in
       ``doc/design_notes.md``; the row ``npn_substrate_ring`` in
       ``signoff/pending``.
   * - 24
     - The op-amp's input pair was A B B A with the A devices 2.0 and 2.18 um
       from the n-well edge and the B devices 18 um. Neither the pair nor
       the load mirror had dummies, and routes crossed one device of each
       group. The kit's HV PSP model has its well-proximity terms at zero, so
       no simulation shows it, yet 1 mV of offset is about 0.7% of every
       output.
     - serious
     - Dummies at both ends of both rows (D A B B A D and D d x x d D), every
       matched device 3.0 um (pair) or 9.0 um (load) from the well edge, and
       one identical drain stub on each matched device with nothing else
       crossing the rows.
     - ``tests/test_layout.py`` measures the distances and the wiring over
       each matched device on the built GDS; LVS of ``signoff/core.toml``.
   * - 25
     - The core had no fill exclusion, so chip-level metal fill would land on
       the rppd array, the pair and the mirror.
     - moderate
     - The kit's nofill layers and NoMetFiller cover the npn array, the rppd
       array and both matched rows. Activ.nofill stops 0.3 um short of every
       device, because Magic reads it onto its diffusion plane.
     - DRC of ``signoff/core.toml``; the kit's filler scripts placed no fill
       inside the exclusions (``doc/design_notes.md``).
   * - 26
     - The input pair's n-well (about 0.17 pF on the tail node) had no
       capacitance in the extraction and was no contact of the network,
       though it is the largest capacitive path from the substrate into the
       loop.
     - moderate
     - The largest n-well inside the ring becomes the network contact
       ``nwell``, joined to its net src by its junction capacitance from its
       area and perimeter. The SG13G2 Process Specification gives no figure
       for a well, so the zero-bias figures of the kit's deep n-well diode
       model are taken (70.13 aF/um^2 and 471.3 aF/um), which overstate the
       junction at its 2 V of reverse bias about 1.8 times.
     - Tests of ``wacbiasguard.substrate``; bench ``substrate``.
   * - 27
     - ``make bench VDD=5`` printed 10.0039 uA with exit 0, ``VDD=-3.3``
       -261 uA and ``TEMP=300`` 35 uA.
     - moderate
     - Points outside 2.7 to 3.6 V and -40 to 125 C are refused before any
       simulation unless ``OUTSIDE=1`` is given, and then flagged. Each
       point prints its corner, temperature, supply and netlist and gets its
       own folder.
     - ``tests/test_bench_arguments.py``.
   * - 28
     - With the trim pins driven high at 1.2 V (the sg13g2 logic level)
       instead of avdd, code 18 is off by about 6% at tt, and nothing said
       that the pins need avdd.
     - moderate
     - The datasheet's integration notes must give the trim pins' level.
       They come with the assembled IP. A run at tt on the extracted core
       gives 9.393 uA at code 18 with the pins high at 1.2 V, against
       10.011 uA with them at avdd (6.2% low).
     - The run in ``doc/design_notes.md``; the integration note is pending
       as ``trim_pin_level`` in ``signoff/pending``.
   * - 29
     - The model's line term misses the trim switches' gate drive from avdd
       (0.0038 %/V at tt against 0.022 %/V on the transistors), and the line
       bench never looks at code 31, where fast reaches 0.096 %/V.
     - lesser
     - The switch resistance is to be fitted against gate drive, and the
       line bench is to run codes 0 and 31. This comes with the drawn trim.
     - Pending: ``model_supply_term`` in ``signoff/pending``.
   * - 30
     - The substrate tool solved for 90 s and then failed with a traceback on
       an unwritable output, and with a traceback on ``--aggressor-um nan``.
     - lesser
     - Arguments and the output path are checked before the solve, with a
       plain error and exit 2.
     - Tests of the substrate tool's arguments.
   * - 31
     - With the far node floating, the core's own ties and ring are the only
       return of the aggressor's current and the bulk rides at 20 to 30% of
       the bounce. Separation to 2000 um then barely helps, and a back plane
       at any depth would measure only the grounding of the bulk.
     - serious
     - Every configuration of the comparison ties far to board ground
       through the die's other ties (10 Ohm and 0.5 nH), with the back plane
       added through the paddle, and the depth is shown apart (750 um against
       7500 um). The specification's rows keep the far-floating case, the
       worse one, and the bench prints the tied case beside it.
     - Bench ``substrate``; ``doc/substrate_comparison.md``.
   * - 32
     - A resistor network has no physics above the dielectric relaxation
       frequencies (3.1 GHz in the bulk, 7.7 GHz in the epi), yet the pad
       tanks lie above them.
     - serious
     - Every resistor of the network has a capacitor beside it from the same
       panels solved as a uniform half-space of silicon, and the ring's
       return keeps the wires' mutual inductance.
     - Tests of ``wacbiasguard.substrate`` (R times C equals rho times
       epsilon for a uniform substrate); own row ``substrate_no_ring`` to
       30 GHz.
   * - 36
     - Nine M1.e errors in the drawn core: at each npn13G2 the 0.375 um
       collector-base strap ran 0.200 um from the 0.70 um emitter Metal1
       over 1.555 um, where 0.22 um is needed. The kit's DRC deck and our
       rule script both measured metal against its own wide part with a
       shielded separation, which never sees two wide lines side by side.
     - serious
     - The strap is 0.325 um wide and 0.25 um clear of the emitter. The rule
       script checks wide beside wide without shielding and counts each place
       once. The design notes record that the kit's deck passes two 0.5 um
       Metal1 lines 0.20 um apart, so the script stands in for it there.
     - ``make rules`` in CI; ``tests/test_rules.py`` (pairs 0.01 um inside
       and at the M1.e, M1.f, Mn.e, Mn.f and TM2.bR limits, the wider line on
       either side); ``tests/test_layout.py`` plants the old strap on every
       npn13G2.
   * - 37
     - Deleted dummies went unseen: with the left pair dummy, the right load
       dummy and the first rppd dummy gone the core still matched, because
       LVS drops shorted devices and the kit's KLayout deck leaves dummies
       out.
     - moderate
     - A count in the GDS of the gates at every position of the pair and
       load rows, the 85 PolyRes units and the 25 npn13G2.
     - ``tests/test_layout.py``, with a copy that has those dummies deleted.
   * - 38
     - In the 3 x 3 npn13G2 array only Q1 had a neighbour on every side, the
       top row sat 3.12 um from the tail's n-well and the right column 9.9 um
       from the pair's, and the top row's emitter straps covered less of
       their devices. A common centroid cancels a gradient, not edge effects.
     - moderate
     - Sixteen tied-off npn13G2 dummies ring the array at the same pitch, and
       the emitter straps run on over the dummy rows. Every active device now
       has the same layers out to its neighbours and the same wiring over it,
       and the nearest n-well is 13.6 um or more away. The core grew to
       207 by 112 um.
     - ``tests/test_layout.py`` (surroundings, strap coverage, well
       distance, a deleted dummy seen); DRC, LVS, the rule script and every
       row of both configurations on the redrawn core.
   * - 39
     - In a shell whose PATH holds only the system directories, python3 is
       Debian's externally managed interpreter, and ``make bench`` and
       ``.ci/run`` stopped at pip with exit 2. Nothing said which Python to
       use.
     - moderate
     - The Makefile makes its own virtual environment in build/venv from
       python3, fills it from requirements.txt once and runs every Python
       step and signoff's benches in it. ``.ci/run`` installs python3-venv
       where it is missing, and the README says so.
     - ``tests/test_setup.py``; CI on a clean clone from a shell with only
       the system directories on PATH and an empty HOME.
   * - 43
     - The README's figures drifted from the run they cited: 4.3 pA/rtHz and
       a 5.6 kHz corner against 4.51 pA/rtHz and 5.37 kHz in the same
       commit's model bench, and 0.34% mismatch in one place and 0.33% in
       another.
     - lesser
     - ``make datasheet`` writes the README's result blocks from the same
       signoff reports as the datasheet, each naming its run. A block edited
       by hand stops the generator.
     - ``tests/test_datasheet.py`` (the committed README's tables against
       the committed datasheet, and a copy with one figure changed).
   * - 40
     - The comparison ranked period means that lay under three times its
       own residual (ring 2.7, ring and back plane 2.2 and separation 1.7
       times it), and its chart drew the residual itself. The residual was
       unexplained.
     - moderate
     - The table marks every peak and period mean under three times the
       residual as below resolution, and the chart draws the 3x line and
       hatches the bars under it. Runs without network with the counter held
       and with the clock's edges alone name the residual's source. A tighter
       reltol and the full-cycle record were tried to resolve the
       configurations, and the design notes keep both tries.
     - ``tests/test_substrate_compare.py``; ``make substrate-compare`` and
       ``make substrate-record``, doc/substrate_comparison.md.
   * - 41
     - Several AC maxima were the sweep's last point with the curve still
       rising, beyond the band where a quasi-static network holds for a
       2000 um path or a back plane, and the ring's benefit divided maxima
       that sat at different frequencies.
     - moderate
     - Each maximum is read inside its network's band (k L up to 0.45) and
       over frequencies that both of ngspice's direct solvers give alike
       within 1%, and one on the band's last point is flagged. The ring's
       benefit is the worst ratio over that band, beside the ratio of
       maxima. The README states the network's own error against a
       complex-conductivity solution.
     - ``tests/test_substrate_bench.py`` (band, flag, solver agreement,
       worst ratio in both orders); substrate bench at every corner.
   * - 42
     - The far node returned through 10 Ohm and the back plane through
       0.1 Ohm, so part of the comparison measured the returns.
     - moderate
     - Every configuration's AC also runs with the bulk returned through the
       paddle alone, and the comparison gives both.
     - ``tests/test_substrate_compare.py``; doc/substrate_comparison.md.
   * - 45
     - The raw peak was set by the bench's package: every pad's capacitance
       went to board ground and nothing decoupled avdd from avss, whose bond
       wires rang near 5.5 GHz after every clock edge.
     - moderate
     - Every pad's capacitance sits on the die's bulk. 10 pF with 1 Ohm
       between avdd and avss is an integration requirement of the datasheet
       and sits in the bench. The design notes keep the package variants one
       change at a time, and the datasheet leads with the period mean.
     - ``tests/test_substrate_bench.py``; ``make substrate-package``;
       datasheet.
   * - 46
     - The residual's peak was a numerical pulse about 10 ps wide at a clock
       corner, so the below-resolution mark on well-sampled ringing peaks was
       wrong.
     - lesser
     - Every peak, the residual's included, skips 20 ps after each corner of
       the clock source's ramps.
     - ``tests/test_substrate_bench.py`` (a 10 ps pulse at an edge skipped
       and a ringing kept, in both orders of size; the same pulse 25 ps
       later counted).
   * - 47
     - The ring's benefit rows read only the floating bulk, the boundary
       that favours the ring. Tied, the period benefit at tt was under 2.
     - serious
     - Own rows on the tied bulk at every corner, the transients included.
       The tied period benefit misses at tt; three trials of the ring (8 and
       20 um wide, four bond wires) are recorded, and the row stays pending
       with its best figure.
     - substrate bench at every corner; ``signoff/pending``; design notes.
   * - 48
     - After the first lobe the outputs hold a shift of the other sign while
       the counter runs, which the bench's window never sees, and its
       comment said the response had faded.
     - lesser
     - A record outside CI over one whole counter cycle gives the lobe and
       the settled shift with and without the ring and without network, and
       the comment is corrected.
     - ``make substrate-record``, doc/substrate_record.md;
       ``tests/test_substrate_record.py``.
   * - 49
     - The ring's return (four wires and pads) was chosen at the sweep's
       last point, where every tied maximum sat, a heavy cost for a bias
       block.
     - moderate
     - The return is chosen on the worst in-band benefit on both boundaries,
       the cheapest within 10% of the best: a down-bond to the paddle. The
       bench prints every return's benefit and the datasheet gives them.
     - substrate bench at every corner; datasheet.
   * - 50
     - The detector npn13G2 collectors rose with avdd while the core was off,
       up to 2.5 V across them.
     - serious
     - An NMOS cascode, its gate one PMOS threshold above rep.
     - Rows ``startup_vce``, ``startup_held_vce`` and ``startup_slow_vce``.
