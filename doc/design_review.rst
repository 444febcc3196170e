Design review
=============

This page keeps the findings of the plan's design review (Design review of
the architecture) and, for each, the test or run in this project that covers
it. The plan is Midrib architecture, cited below as "the plan" with its
section. The table follows the review's numbering. R1 to R12 come from
its review of the plan, R13 to R21 from its review of the changed plan
and the schematic probe that went with it, R22 to R24 from its review
of the layout step, R25 to R29 from its review of the hand analysis as
built, and R30 to R34 from its review of step 8.

R8, R9 and R24 are covered for the guard rings and the PNP array, and R10
for MOS devices, PNP emitters, resistor bodies and MiM plates, by tests that
run in ``make test``. Every other row names the step of the plan's Order of work
that builds its test, and the rows of ``signoff/pending`` that hold it open
until then, or says that no row holds it. A row leaves the pending list only
when its test runs and passes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 22 16 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - R1
     - The op-amp tail leaves saturation at 125 °C.
     - With one lvt W 2 L 2 unit per side the pair needs 0.38 to 0.40 V of
       VGS, and a W 1 L 1 tail keeps 13 to 29 mV against the 50 mV row.
     - high
     - Four or more lvt units per side and a tail of W/L 4 or more, which
       gives about 100 mV of margin. The plan, section Headroom.
     - ``sat`` bench in the ``sat_margin`` row at every corner and
       temperature, naming the tail.
     - The reference schematic has four lvt units a side and a tail of four
       ``nfet_01v8`` units, W/L 4 (The ZTC voltage reference, schematic).
       The ``sat`` bench comes with its own issue. Pending under
       ``ztcref:spec:sat_margin*``.
   * - R2
     - The native output was characterised as one unit but is built as a
       chain.
     - A chain sits 15 to 25 mV above a single unit at equal current per
       square, more than the 20 mV prediction budget.
     - high
     - Sweep and fit the chain as built, with a unit of W 0.7. The plan,
       sections First-order numbers and Hand analysis.
     - The prediction test on all three outputs, and the ``tc_nvt`` row.
     - Built for the hand analysis. ``analysis/ztc.py`` sweeps the native
       output as the chains that are built, and ``analysis/size.py`` fits
       the chosen chains once more. The prediction test in
       ``tests/test_size.py`` holds all three outputs to 20 mV against
       ngspice at 27 °C and tt, and the chains agree to 0.5 mV (Hand
       analysis of the ZTC outputs, section Results). ``tc_nvt`` is a
       stretch row and waits for the reference schematic, with no pending
       row.
   * - R3
     - The sizing was centred on a simulator artefact.
     - ngspice drops the temperature coefficient of ``res_xhigh_po``. Under
       the card's law the planned W/L 0.23 gives 399 ppm/°C, and the supply
       current at 125 °C, ff, res low is 10.9 µA.
     - high
     - Outputs at 0.5 µA, every sizing step under both laws, and both laws
       in the datasheet. The plan, sections The reference block and Hand
       analysis.
     - The analysis test under both laws, and the datasheet table. See also
       the second review, case 2.
     - Built for the hand analysis. ``analysis/ptat.py`` gives the core's
       current under the flat law and under a plain resistor with the
       card's law, and every later step runs under both. ``size.py``
       prints TC_eff under both laws at all nine pairings and the supply
       current at 125 °C by the budget (6.70 µA flat, 8.42 µA card), and
       ``tests/test_ptat.py`` and ``tests/test_size.py`` test both laws.
       On the reference schematic the ``card`` bench replaces each
       resistor body with a plain resistor that follows the card, and our
       own rows ``tc_svt_card`` and ``supply_current_card`` hold at tt, ss
       and ff with 194.8 ppm/°C and 8.33 µA at their worst (The ZTC voltage
       reference, schematic, sections The card bench and Results). The
       datasheet table waits for step 8, under
       ``midrib:view:datasheet``.
   * - R4
     - The planned loop compensation cannot fit the area.
     - With ``pbias`` as the dominant pole the capacitor must be 380 pF or
       more, about 0.19 mm².
     - high
     - The first-stage node is dominant, with a Miller capacitor of about
       1.5 pF and a nulling resistor of about 260 kΩ. ``pbias`` stays under
       about 0.6 pF, and each output has 0.5 pF or more. The plan, section
       Loop.
     - ``phase_margin`` and ``psr10m_*`` rows.
     - Step 6, then step 7 after extraction. Pending under
       ``ztcref:spec:phase_margin*`` and ``ztcref:spec:psr10m_*``.
   * - R5
     - The feedback polarity was stated ambiguously.
     - Read as the inverting input, the resistor side closes a positive
       loop, because the PMOS mirror inverts.
     - high
     - The resistor-side node drives the non-inverting input. The plan,
       section The reference block.
     - ``phase_margin`` and ``startup_final`` rows.
     - The schematic drives the non-inverting input from ``top``, and every
       bench fails an operating point whose offset between ``top`` and
       ``e1`` reaches 1 mV, which a positive loop cannot hold, and
       ``startup_final`` holds on the schematic. The loop bench comes with
       its own issue. Pending under ``ztcref:spec:phase_margin*``, and for
       the layout under ``ztcref:spec:startup_final``.
   * - R6
     - No gating check after extraction can see an unstable loop or a core
       that never starts.
     - The DC and AC benches pass with right-half-plane poles. The start-up
       figure was judged against the transient's own end value, which is
       0 V when the core stays off.
     - medium
     - Binding ``phase_margin``, with the loop broken at ``pbias``, and
       binding ``startup_final``, judged against the running state found
       with ``.nodeset``. The plan, sections Benches and Specification and
       sign-off.
     - Those two rows at every corner and temperature. See also the second
       review, case 1.
     - ``startup_final`` holds on the schematic, against the running state
       of fresh operating points (The ZTC voltage reference, schematic,
       section The start-up bench). Step 7 after extraction. Pending under
       ``ztcref:spec:phase_margin*`` and ``ztcref:spec:startup_final``.
   * - R7
     - The ``sat`` bench cannot probe the extracted devices.
     - Extraction renumbers the devices, so ``@m`` probes in a plain deck
       void every run.
     - medium
     - ``sat`` is a ``command`` bench that finds each device by its terminal
       nets in ``$SIGNOFF_NETLIST``. The plan, section Benches.
     - A unit test on a fixture netlist, with one case just past 50 mV and
       both orders of two margins.
     - Step 6. Pending under ``ztcref:spec:sat_margin*``.
   * - R8
     - The deep n-well ring cannot abut.
     - Two touching deep n-well rings leave 0.8 µm where nwell.7 and
       dnwell.3 ask for 4.5 µm and 6.3 µm.
     - medium
     - The ring's bounding box keeps 4.1 µm free outside its n-well band.
       The plan, section Conventions.
     - DRC of abutted pairs in x and in y, a deep n-well ring with another,
       with a mirror and with the PNP array.
     - Built for the rings. ``midrib::ring dnwell`` keeps the 4.1 µm, with
       its p-tap rail in the outer 0.41 µm of it. Sign-off runs DRC on
       ``abut_dnwell`` (three deep n-well rings abutted in x and in y) and
       on ``abut_kinds`` (a deep n-well ring abutted in y to a p-tap and an
       n-well ring), and both pass. ``test_dnwell_keeps_free_zone`` in
       ``tests/test_ring_proc.py`` checks the free zone and the deep
       n-well's 4.5 µm from the bounding box. DRC also passes on
       ``abut_dnwell_mirror``, where a pair in a deep n-well ring abuts a
       mirror in x and another in y, and on ``abut_dnwell_pnp``, where they
       abut the PNP array in x and in y.
   * - R9
     - The ring check passes an open tap ring.
     - Merged layers pass a tap gap under continuous li, which is DRC and
       LVS clean. Deleting a ring in a script also deleted its declaration.
     - medium
     - Tap and li must each be closed, and the rings are declared in
       ``tests/cases/rings.tsv`` apart from the scripts. The plan, section
       Own layout checks.
     - Tests for a tap-only gap, an li-only gap, a one-grid-step gap, a
       missing ring and a garbled file, and the ring-deleted fault.
     - Built. ``checks/ring.py`` takes tap, li, n-well and deep n-well one
       at a time, and ``make rings`` runs it on every ring that
       ``tests/cases/rings.tsv`` declares. ``tests/test_ring.py`` fails a
       5 nm gap in the tap alone, the li alone and the n-well band alone on
       each side, a 0.5 µm tap gap under continuous li, a missing ring, a
       ring that leaves a box corner outside or runs one grid step into
       the box, and a missing or garbled GDS or table. The sign-off fault
       ``ring_ptap_deleted`` deletes the ring from the script of
       ``ring_ptap`` and leaves its row, and ``make rings`` catches it. The
       sign-off fault ``pnp_ring_deleted`` builds ``pnp_array`` without its
       base and collector rings and leaves both rows, and ``make rings``
       catches it too. The reference's own entry is pending under
       ``midrib:fault:ring_deleted``.
   * - R10
     - The centroid check cannot use Magic's ``.ext``.
     - A gate's reference box does not turn with the device, so a rotated
       W 0.92 L 4 unit moves by 1.54 µm. Grouping by nets splits a series
       chain, so a correct D ABBA D series pair fails.
     - medium
     - Geometry from the layout with KLayout, devices from the nets of a
       flat extraction, series chains merged, groups in
       ``tests/cases/matched.tsv``. The plan, section Own layout checks.
     - Tests in which a series pair and a series resistor pass, a swapped
       unit fails, and a rotated unit is placed right.
     - Built. ``checks/centroid.py`` takes gates as poly
       over diffusion with KLayout and devices from KLayout's flat
       extraction, and merges units in series through nets that touch only
       them under one gate. ``make centroid`` runs it on every group of
       ``tests/cases/matched.tsv``. ``tests/test_centroid.py`` passes a
       D ABBA D pair, a series pair and a chain of three, and a unit turned
       by 90°, and fails a swapped unit, two grid steps and a missing or
       garbled input. The sign-off fault ``pair_swapped`` deals the pair
       as ABAB, and ``make centroid`` catches it. The check also reads the
       PNP emitter, the resistor body and the MiM top plate as kinds of
       their own, and merges resistor units in series as it does MOS units.
       ``tests/test_centroid.py`` passes resistor chains in series and
       fails a swapped resistor unit, a swapped MiM unit and a PNP unit in
       a corner. The groups of ``pnp_array``, ``abut_dnwell_pnp`` and
       ``cap_pair`` pass in ``make centroid``.
   * - R11
     - CI runs over its budget.
     - Slow ngspice starts, many runs, the flip-flop aggressor and a PNP
       fault that reran every row gave 50 to 65 minutes.
     - medium
     - Each fault names one row, the aggressor runs 2 µs from the DC point
       and saves only what it needs, and we plan for 45 minutes. The plan,
       section CI and budgets.
     - CI time printed by ``.ci/run``.
     - ``.ci/run`` prints its time now, but the time means little until the
       benches and faults exist, from step 6 to step 8. Pending under
       ``midrib:fault:pnp_ratio`` and ``midrib:bench:aggressor``. No row
       holds the time itself.
   * - R12
     - The cascode bias is tight at low supply.
     - At -40 °C, ss and 1.6 V, ``pbias`` is 0.37 V, so ``pcasc`` must reach
       0.15 V or lower.
     - medium
     - Stated in the headroom table. The ``sat`` bench covers the cascodes,
       and the line sweep and the crossing study cover 1.6 V. The plan,
       section Headroom.
     - ``sat_margin`` rows, ``ls_*`` rows at -40 °C, and the crossing
       study.
     - The ``line`` bench runs down to 1.6 V at -40 °C at every corner on
       the schematic and every output holds its row (The ZTC voltage
       reference, schematic). ``pcasc`` sits at 15 mV at tt and 27 °C. The
       ``sat`` bench and the crossings are pending under
       ``ztcref:spec:sat_margin*`` and ``midrib:study:crossings``, and the
       layout items of ``ls_*`` under ``ztcref:spec:ls_*``.
   * - R13
     - The standard-VT window closes at the corner crossings.
     - The ±15% resistor spread is worth about ±60 ppm/°C. At L 4 and W/L
       0.18 to 0.20 the flat law gives 273, 292 and 309 ppm/°C at ff with
       res high. On the whole schematic no size holds 250 ppm/°C under both
       laws at all nine pairings of process and resistor corner, and the
       best is 258 (L 10, W/L 0.185).
     - high
     - Aim first at both laws at all nine pairings on the real schematic.
       Otherwise size for the flat law at the locked corners and the card
       law at all nine, which gives 219 and 241 on the whole schematic at
       L 4, W/L 0.19, and list the flat law's miss with its figure. The
       plan, sections First-order numbers and Hand analysis.
     - The analysis, printing all nine pairings under both laws, the
       card-law rows and the crossing runs.
     - The analysis prints all nine pairings under both laws. No size
       holds both laws at all nine on an ideal copy of the core current,
       and the chosen L 6, W/L 0.2025 gives 228 and 226 ppm/°C under the
       fallback with 280 under the flat law at ff with res high (Hand
       analysis of the ZTC outputs). On the reference schematic the flat
       law gives 197.4, 226.7 and 154.1 ppm/°C at tt, ss and ff, 0.9 below
       the ideal copy at ss (The ZTC voltage reference, schematic). The
       card bench holds the card law at the locked corners, and ``make
       crossings`` runs both laws at the six other pairings. The card law
       holds at all nine, 226.2 ppm/°C at ss with res low at worst. The
       flat law misses at ff with res high (279.4) and tt with res high
       (252.9). Three attempts on the schematic (L 6, 8 and 10) hold both
       laws at all nine at best to 254.2 ppm/°C, so we keep the fallback
       (The ZTC voltage reference, schematic, section Corner crossings).
       The misses stay listed under ``midrib:study:crossings``, and the
       card law in mismatch under ``ztcref:spec:mismatch_tc_svt*``, which
       also covers ``mismatch_tc_svt_card``.
   * - R14
     - Pulling both gates low turns on every mirrored source.
     - With ``pbias`` and ``pcasc`` at 0 V, one W 2 L 2 unit with its
       cascode passes 9.9 µA into 1 V at tt, 20 times its current, and
       16.7 µA at ff, -40 °C and 2.0 V. The next release's stimulator
       source would do the same for as long as the start-up pulls.
     - medium
     - The start-up's sense comes out as ``bias_ok``, and the next release
       holds its sources off until it is high. The start-up bench prints
       the peak current of one mirrored unit. The plan, sections The
       reference block and Benches.
     - ``peak_source_ua`` of the ``startup`` bench.
     - The schematic brings the start-up's sense out as ``bias_ok``, high
       at 1.8 V at tt and 27 °C. The ``startup`` bench does not print
       ``peak_source_ua`` yet, which ``ztcref:spec:startup_final`` names. No
       row holds ``peak_source_ua`` itself.
   * - R15
     - The CI budget miscounts the start-up bench.
     - ``startup_final`` holds at three temperatures, so the bench runs nine
       times. A 100 ms transient at the 0.1 µs step that ``settle_us`` needs
       is about 10\ :sup:`6` points, 240 s a run. The primitives' two
       40-sample rows were not counted.
     - medium
     - Each transient has its own maximum step, 2 µs on the slow ramp, and
       the budget is redone with measured run times of 0.6 to 1.4 s a run
       and 15 to 19 s for the slow ramp. The plan, sections Benches and CI
       and budgets.
     - The CI time that each issue reports.
     - The ``startup`` bench runs the 10 µs ramp, at nine points and in 40
       samples. Its slow ramp is pending under
       ``ztcref:spec:startup_final``. The primitives' 40-sample benches
       are pending under ``midrib:bench:mirror`` and
       ``midrib:bench:pair``. No row holds the reported time itself.
   * - R16
     - The dip starts from 0 V, and ``settle_us`` mixes the supplies.
     - A dip that starts from every node at 0 V is a second power-up, so a
       start-up that fails to re-arm after a brown-out passes. On the slow
       ramp ``settle_us`` is 70 to 80 ms, against a bar of 50 µs meant for
       the fast ramp.
     - low
     - The dip starts from the running state, checked just before the dip,
       and ``settle_us`` is taken on the fast ramp only. The plan, section
       Benches.
     - ``startup_final`` and ``startup`` rows.
     - Step 6, then step 7 after extraction. Pending under
       ``ztcref:spec:startup_final``. ``startup`` is a stretch row and has
       no pending row.
   * - R17
     - A nulling resistor of 1/gm2 leaves the loop near oscillation.
     - On the whole schematic, 1/gm2 (236 kΩ) gives 28° of phase margin and
       1.7 dB of gain margin at the worst point. 1.5/gm2 gives 49°, and
       2/gm2 (472 kΩ) gives 65° and 8 dB.
     - high
     - A nulling resistor of about 2/gm2, swept by the ``loop`` bench. The
       plan, section Loop.
     - ``phase_margin`` rows.
     - The schematic's nulling resistor is 35 units, 473 kΩ, or 2.16/gm2
       at tt and 27 °C. The ``loop`` bench and its sweep come with their
       own issue. Pending under ``ztcref:spec:phase_margin*``.
   * - R18
     - The native chain is far too short at 0.5 µA.
     - Four W 0.7 L 0.9 units in series give 0.165 V at tt and 27 °C, and
       930 to 1430 ppm/°C. Chains in parallel only lower it.
     - high
     - About 8 to 24 units in series, sized by the analysis. The plan,
       section First-order numbers.
     - The prediction test and the ``tc_nvt`` row, as for R2.
     - Built for the hand analysis. The search takes chains of up to 48
       units, and two chains of 14 in series give 0.22 V. They hold
       373 ppm/°C under the flat law at the locked corners, against the
       400 of the stretch row, but no chain compensates the card law
       (Hand analysis of the ZTC outputs, section Findings). ``tc_nvt``
       waits for the reference schematic.
   * - R19
     - ngspice finds false operating points.
     - Gmin stepping converged at -65 kV on a core node, because the
       ``res_xhigh_po`` body turns negative at a few hundred volts. A second
       analysis in one run solved around a false state, reltol 1e-3 left
       40 to 60 nA missing, and a 5 µs step let the Miller node run to
       -1.1 kV.
     - medium
     - Source stepping, one analysis per run, reltol 1e-4, itl2 500, and an
       operating-point check before any figure is printed, each listed with
       the trap it guards. The plan, section Benches.
     - A test that a bench given a false state prints nothing.
     - Built with the benches of the schematic. ``benches/check.ctl``
       checks every operating point, ``benches/sweep.py`` solves each point
       in a fresh run and retries a false one, and
       ``tests/test_ztcref.py`` requires ``op`` to print nothing on a copy
       with a dead core. ``tests/test_sweep.py`` tests the retries and the
       smoothness check (The ZTC voltage reference, schematic, section
       Benches).
   * - R20
     - The current budget has no room for extra bias branches.
     - Separate NMOS and cascode bias branches of 0.5 µA each give 5.1 µA
       at tt and 27 °C, and about 10.2 µA at 125 °C, ff and res low under
       the card law.
     - medium
     - Hold the budget's 4.25 µA at tt, and add a card-law supply-current
       row. The plan, sections Current budget and Specification and
       sign-off.
     - ``supply_current_card`` row.
     - The schematic draws 4.565 µA at tt and 27 °C, 0.32 µA over the
       budget for the op-amp's bias chain, and the branch currents add up
       to it (The ZTC voltage reference, schematic, section
       Current budget). The card-law row is pending under
       ``ztcref:spec:supply_current_card*``.
   * - R21
     - A PMOS diode cannot make ``pcasc``.
     - At 0.5 µA the PMOS is in moderate inversion, and a stack of eight
       units leaves the mirror about 0.1 V of VSD.
     - medium
     - A native NMOS diode fed from the mirror, which puts ``pcasc`` at
       0.04 to 0.15 V. The plan, section Headroom.
     - ``sat_margin`` rows, and the crossing study at low supply as in R12.
     - The schematic takes ``pcasc`` from a native diode at 66 nA, 15 mV at
       tt and 27 °C. The ``sat`` bench and the crossings are pending under
       ``ztcref:spec:sat_margin*`` and ``midrib:study:crossings``.
   * - R22
     - The capacitors cannot be drawn as planned, and the block misses the
       area goal.
     - ``midrib::cap_array`` takes exactly two capacitors, and its two-row
       pattern refuses the Miller capacitor at 7 units and the outputs at
       3 units each. The nearest counts it takes, {4 4}, need 72.3 x 51.0 µm
       for 8 units, of which 73 % are dummies and gaps. The plates are
       metal3 and metal4, so they cannot lie over the mirror or the op-amp,
       which route on metal3. The parts need about 16900 µm² without
       overlap, against the goal of 14000.
     - medium
     - ``midrib::cap_array`` takes any number of capacitors at any counts,
       and a plain bank without a dummy ring for capacitors that need no
       matching. The MiM arrays lie only over the PNP array, the resistors
       and ring bands. The plan, sections Primitives and Floorplan.
     - The block's ``area`` row, and test instances of the new array forms.
     - Step 7. Pending under ``midrib:layout:ztcref``, which holds the
       block and its area row.
   * - R23
     - No layout budget for coupling from VDD into the outputs.
     - The 10 MHz PSR has 1.7 dB to spare at ff and 125 °C, so with 0.5 pF
       on an output only 3 to 5 fF of coupling from VDD is allowed. The
       built mirror already gives 1.5 to 1.7 fF from each output drain's
       wiring. An output sharing an array with the Miller capacitor adds
       about 4 fF from ``pbias``, and a metal5 VDD strap across two output
       units about 2 fF more, each enough to fail.
     - high
     - Each output filter at least 0.75 pF at cap low, in an array of its
       own with the bottom plate on VSS. No VDD above metal3 over an output
       array, no output wire along a VDD well, and the Miller capacitor's
       bottom plate on ``pbias``. The block's notes print each output's
       extracted coupling beside a hand figure. The plan, section
       Floorplan.
     - ``psr10m_*`` rows after extraction.
     - Step 7. Pending under ``ztcref:spec:psr10m_svt*``,
       ``ztcref:spec:psr10m_lvt*`` and ``ztcref:spec:psr10m_nvt*``.
   * - R24
     - The ring check accepts another ring's loop.
     - A cut across the rail that two abutted rings share, in the tap and
       li, 5 nm or 0.5 µm wide, joins their holes into one that still
       holds each box, so both rings passed (``abut_ptap``,
       ``abut_dnwell_pnp``). A ring deleted inside a deep n-well ring
       passed too, because the outer ring's loops hold the inner box.
     - medium
     - The hole that holds a ring's box must hold no box of another
       declared ring, other than boxes inside its own. The plan, section
       Own layout checks.
     - Tests for a cut across a shared rail in x and in y for each kind,
       and for a deleted or open ring inside a declared outer ring.
     - Built. ``checks/ring.py`` rejects a hole that holds the whole box
       of another declared ring of the cell, unless that box lies inside
       the ring's own. ``tests/test_ring.py`` cuts the shared rail of two
       abutted rings in the tap, the li and both, one grid step and
       0.5 µm wide, in x and in y, for p-tap against p-tap, n-well against
       n-well and p-tap against deep n-well, and cuts a band that two
       n-well rings share. It deletes or opens an inner ring inside a
       declared outer p-tap or deep n-well ring. Each case fails, and the
       same rings left whole pass. No row of ``signoff/pending`` named
       this finding.
   * - R25
     - The fit does not identify its parameters.
     - The standard-VT fit gave n 1.16, while the weak-inversion gm/ID peak
       of the same device gives 1.47. Moving the fit window's lower edge
       moved n from 1.15 to 0.415, with VT0 and ISQ trading against it.
     - medium
     - n from the weak-inversion gm/ID of each device, held above 1, and
       VT0, αVT0, ISQ and αµ fitted with n fixed.
     - A test of one n and one αVT0 against figures read from the raw
       sweep.
     - Built. ``analysis/fit.py`` takes n from a weak-inversion sweep of
       each device at 27 °C and fits the rest over the operating currents.
       ``tests/test_fit.py`` holds the standard-VT n within 5 % of the peak
       of gm/ID of its raw diode-connected sweep, and its αVT0 within 20 %
       of the slope of the gate voltage where gm/ID falls to two thirds of
       that peak. n is now 1.483 and αVT0 -0.354 mV/K against 1.477 and
       -0.345 from the raw sweep (Hand analysis of the ZTC outputs, section
       Results).
   * - R26
     - Equation (5) is given the wrong PTAT slope.
     - The solve took the least-squares slope over the range, 6.246e-3 /K
       under the card law, where dVREF/dT = 0 at 27 °C needs the slope at
       27 °C, 5.814e-3 /K. The solved standard-VT W/L was 0.283 against an
       ngspice crossing near 0.231. The native optimum under the card law
       lay beyond the searched W/L of 0.2.
     - high
     - The slope at 27 °C in the solve, with TC_PTAT of equation (6) kept
       as the reported figure, and the native search widened until its
       optimum lies inside.
     - A test of the solved W/L against the ngspice zero crossing under
       both laws.
     - Built. ``analysis/crossing.py`` finds the crossing in ngspice for
       three devices and fails ``make analysis`` when the standard-VT
       solve lies more than 10 % from it. The standard-VT solve now lies
       1.0 % (flat) and 9.0 % (card) from the crossing.
       ``tests/test_crossing.py`` repeats the comparison for all three
       devices, and the native chain under the card law, 11.9 % off, is a
       listed miss. The native search runs to W/L 0.4, and ``size.py``
       fails if the best chain under either law lies at an end of it.
   * - R27
     - CI is red on another CPU.
     - ``analysis-check`` compared the regenerated sizing file byte for
       byte, and its numbers differ from about the eleventh digit between
       hosts.
     - high
     - The decisive fields compared exactly and every other number within
       a stated relative tolerance.
     - Comparison tests just inside and past the tolerance, and ``.ci/run``
       on a clean clone.
     - Built. ``analysis/compare.py`` compares the leaf, model, unit sizes,
       counts, rule, pairings and fault width exactly and other numbers
       within 1e-6, and ``tests/test_compare.py`` holds it.
       ``make analysis-check`` passes with and without the environment of
       the review that reproduces the other host.
   * - R28
     - Misses are recorded and passed over.
     - ``size.py`` wrote ``vref_agrees: false`` and exited 0, the fit's
       convergence was not checked, and nothing limited the fit residual.
     - medium
     - ``make analysis`` fails on a VREF miss past 20 mV, an unsettled fit
       and a residual past a stated limit.
     - Tests of each failure.
     - Built. ``tests/test_fit.py`` shows ``fit.py`` exiting 1 on a fit
       that does not settle and on a residual past its 30 mV limit, and
       ``tests/test_size.py`` shows ``size.py`` exiting 1 without writing
       the sizes when ngspice's VREF misses the prediction, with its other
       inputs stood in for, and the agreement failing on a VREF 20.001 mV
       off.
   * - R29
     - Limits without a case past them, and errors in the document.
     - No case just past the PTAT core's tolerance or run limit,
       ``ztc_point``'s 0.05 V window, ``evaluate``'s 0 to 1.8 V range,
       ``solve_device`` with no bracket or two, ``worst_mv`` with misses of
       both signs in both orders, or a garbled ``outputs.txt``. The
       document said that √(1+i_f0)+1 tends to 1 in weak inversion.
     - low
     - The cases written, failing ones kept as listed misses, and the
       document corrected with a table of solved W/L against the crossing.
     - The new tests and the document's table.
     - Built. The cases are in ``tests/test_ptat.py``, ``test_ztc.py``,
       ``test_size.py``, ``test_solve.py`` and ``test_fit.py``, and all
       pass. Hand analysis of the ZTC outputs now describes the searches
       that ``size.py`` runs and gives the table (sections Steps and
       Results).
   * - R30
     - The planned worst-case distance is wrong for three kinds of row.
     - A row with no per-sample bound, a magnitude row and a row sampled
       away from its worst corner each give a misleading β.
     - high
     - β only for rows with a per-sample bound, on the signed figure, with
       the corner of its samples and its 95 % interval. The plan, section
       Design centring.
     - The centring tests.
     - Step 8. Pending under ``midrib:analysis:beta_wc``.
   * - R31
     - The centring script has no per-sample figures to read.
     - Sign-off keeps 40 values only for a row that every sample must
       hold.
     - high
     - Our own stretch rows with 40 samples for each figure that the table
       needs.
     - The centring tests and the CI print.
     - Step 8. Pending under ``midrib:analysis:beta_wc``.
   * - R32
     - The width fault fails only under the flat resistor law.
     - Twice the chosen width as one device gives 230, 250 and 201 ppm/°C
       under the card law at the locked corners, so the card-law row would
       pass it.
     - medium
     - The analysis searches for a width that fails both laws by a stated
       margin, and a second fault entry aims at the card-law row.
     - The analysis repair's test and the ``ztc_width`` fault entries.
     - The analysis is built. ``size.py`` takes the fewest whole units of
       the standard-VT leaf in parallel that miss 250 ppm/°C by more than
       100 under both laws at every locked corner, four units at 426 ppm/°C
       or more (Hand analysis of the ZTC outputs, section Fault width), and
       ``tests/test_size.py`` holds the choice just inside and past the
       margin. The fault entries wait for the reference and are pending
       under ``midrib:fault:ztc_width``.
   * - R33
     - A Verilog-A model checked at one point can have the wrong
       temperature or supply law.
     - A model with the sign of its temperature term swapped passes at
       27 °C and is 13.5 mV off at 125 °C.
     - medium
     - The model run through the temp and line decks at three corners,
       with a sign-swapped patch that must fail.
     - The views tests.
     - Step 8. Pending under ``midrib:view:veriloga``.
   * - R34
     - LEF and symbol can carry the wrong pin use, direction and order.
     - A bare ``port make`` gives no direction or use in the LEF, and a
       symbol with pins in another order netlists VDD onto an output.
     - medium
     - Class and use on every port from one port table, the symbol's pin
       order from the ``.subckt`` line, and ``ports`` in the block's cell.
     - The views tests and LVS with ``ports``.
     - Step 8. Pending under ``midrib:view:lef`` and
       ``midrib:view:symbol``.

Second review
-------------

A later reading of the plan raised two more cases.

Case 1, start-up with a slow supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up circuit pulls only ``pbias``. While no current flows, the
cascode bias branch sinks nothing, so ``pcasc`` follows VDD and the cascodes
stay off. The core may then never start. The ``startup`` bench has one fast
ramp, 0 to 1.8 V in 10 µs, and that ramp alone can kick the loop on, because
it drives 0.27 µA through the 1.5 pF Miller capacitor. So
``startup_final`` can pass while a slow supply or a brown-out leaves every
output dead.

The rule we take is that the start-up circuit pulls ``pcasc`` down as well as
``pbias`` until the core runs. The ``startup`` bench runs a 100 ms ramp from
0 to 1.8 V, and a supply dip and return, beside the 10 µs ramp, and each is
held to the 1 % limit.

Nothing was run. The reference and its ``startup`` bench do not exist yet,
so there is nothing to simulate.

Status: the reference schematic's start-up pulls ``pcasc`` as well as
``pbias``, and holds the second stage off through ``stage1`` (The ZTC
voltage reference, schematic). The ``startup`` bench runs the 10 µs ramp,
and ``startup_final`` holds on the schematic at every corner and temperature
and in the 40 samples at -40 °C. The 100 ms ramp and the dip are not built
yet and stay on the pending list under ``ztcref:spec:startup_final``.

Case 2, the resistor's temperature law
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice holds ``res_xhigh_po`` flat over temperature, because the kit writes
its body as a behavioural resistor, whose tc1 and tc2 ngspice drops. So the
``tc_svt`` row sees a PTAT current that rises as T. A chip follows the model card
(tc1 = -2.47e-3/K, tc2 = 2.7e-6/K²), and its current rises faster. The low
resistor corner raises the current by a further 1/0.85. A W/L chosen under
one law may miss 250 ppm/°C under the other, or at one resistor corner.

The rule we take is that our own temperature and mismatch runs use the
card-law resistor at all three corners as well as the flat one, are held to
250 ppm/°C, and choose the W/L. If no size fits both laws, we mix in a
resistor of opposite temperature coefficient.

We ran one small probe on single devices. A diode-connected ``nfet_01v8``
of L 4 is fed by an ideal current source of I0 (T/300.15 K), times
1/(1 + tc1 ΔT + tc2 ΔT²) for the card law, with ΔT = T - 300.15 K. I0 is
0.5 µA divided by the corner's sheet factor (1 for res tt, 1.15 for res high,
0.85 for res low), and each process corner takes the resistor corner that the
specification pairs with it. Two widths are run. W/L 0.33 is the size of
finding R3, and W/L 0.165 carries the same current per square at 0.5 µA as
W/L 0.33 did at the 1 µA that R3 was found at. Temperature runs from -40 to
125 °C in 5 °C steps, and TC_eff follows equation 10 of A 0.3-1.2V
Schottky-Based CMOS ZTC Voltage Reference, with VREF taken at 27 °C.

.. list-table:: TC_eff in ppm/°C, and VREF at 27 °C
   :header-rows: 1

   * - Corner
     - W/L
     - VREF (V)
     - Flat law
     - Card law
   * - tt, res tt
     - 0.33
     - 0.658
     - 417
     - 155
   * - tt, res tt
     - 0.165
     - 0.715
     - 148
     - 222
   * - ss, res high
     - 0.33
     - 0.669
     - 437
     - 178
   * - ss, res high
     - 0.165
     - 0.730
     - 167
     - 193
   * - ff, res low
     - 0.33
     - 0.648
     - 386
     - 126
   * - ff, res low
     - 0.165
     - 0.703
     - 116
     - 267

The figures come from ``ngspice -b card_law_svt_tt.sp`` and its ``_ss`` and
``_ff`` twins, run in ``analysis/study`` with ``PDK_ROOT`` set, at commit
fafc615. The decks use the kit's continuous models
(``libs.tech/combined/sky130.lib.spice``), which are the models that
``signoff`` simulates with. ``card_law_svt_check.sp`` runs the same circuit
at 1 µA and tt, and gives 156 ppm/°C flat and 205 ppm/°C card at W/L 0.33,
against the 149 and 212 of finding R3. That agreement cross-checks the
current sources and the TC_eff arithmetic.

At W/L 0.33 and 0.5 µA the device runs below its ZTC current density, so
VREF falls with temperature and only the card law's steeper current passes.
R3's size was found at 1 µA, and halving the output current halves the W/L
that matches it. At W/L 0.165 the flat law passes at every corner, but the
card law gives 267 ppm/°C at ff with res low, past the 250 ppm/°C limit
before any mismatch. So the case holds. The card law at ff and res low is
the corner that sizes the standard-VT device, and the sign-off rows, which
see only the flat law, cannot show it. The hand analysis makes the choice.

Status: the hand analysis now chooses the standard-VT size from card-law
runs at all nine pairings, with the card's tc1 at each sheet corner (Hand
analysis of the ZTC outputs). The reference schematic's ``card`` bench runs
the card law at tt, ss and ff under our own rows ``tc_svt_card`` and
``supply_current_card``, which hold, and ``make crossings`` runs it at the
six other pairings, where it holds as well (The ZTC voltage reference,
schematic, sections The card bench and Corner crossings). Both rows wait for
the layout under ``ztcref:spec:tc_svt_card`` and
``ztcref:spec:supply_current_card``, and the card law in mismatch under
``ztcref:spec:mismatch_tc_svt*``.

Faults drawn on the built cells
-------------------------------

Faults drawn at random on the landed cells are held against our own checks.
A fault that passed is listed here with the change that now catches it.

Leaves
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Fault
     - Missed because
     - Fix
     - Covered by
   * - In ``pfet_01v8_unit`` the metal1 under ``S`` grown by one grid step
       on every side, with the label left as it was.
     - The leaf pin check asked only that the label lie inside one metal1
       rectangle.
     - Every port's metal shape, with the contacts that carry the same
       metal, must equal its label, and a ring port's label must be the
       ring's lower side.
     - ``tests/test_leafpins.py``, the case grown on every side and the
       cases beside it, in ``make test``.

Found while building
--------------------

The kit holds two model sets, and they differ on the native device. The
older library ``libs.tech/ngspice/sky130.lib.spice`` is micro-binned, and for
``nfet_03v3_nvt`` it has nine fixed sizes, with L of 0.5, 0.6 or 0.8 µm only.
There the native unit of W 0.7 and L 0.9 stops ngspice with "could not find a
valid modelname". The continuous models in
``libs.tech/combined/sky130.lib.spice`` cover L from 0.5 to 0.908 µm, and
``signoff`` simulates with them. So the unit keeps its W 0.7 and L 0.9 µm, and every
deck of ours includes the continuous library.

The ``leaf`` bench of ``signoff/primitives.toml`` simulates the extracted
netlist of each leaf at all three corners. It runs each MOS leaf
diode-connected at 1 µA, the PNP and the resistor at 1 µA, and the MiM by its
AC current. Its rows
are measured only, so a unit with no model shows as "not measured" in the
sign-off report but does not fail it. The binding rows of the reference will
fail on such a unit once they simulate it.

The resistor unit is sized under the card law, so that four units give
φt ln 8 / 1 µA at 27 °C on a chip. ngspice holds the body at its 25 °C value,
so at 27 °C it reads each unit high, and the PTAT current that sign-off
simulates is low by the same fraction. The figures are in Leaf cells, section
The resistor's length.

Found by our own benches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Finding
     - Fix
     - Covered by
   * - At -40 °C the start-up let go at nanoamps, and the op-amp, biased
       from the core, starved, so 15 of 40 samples never started.
     - The op-amp's bias from a near-ZTC pfet chain, and the start-up
       sensed against it.
     - ``startup_final``, ``startup_final_mismatch``
   * - On Magic's extracted leaf cells the 10 MHz rejection misses -30 dB
       at ff and at tt at 125 °C, which the results did not say.
     - Results narrowed to the leaf subcircuits, with the miss.
     - ``psr10m_*`` after layout
   * - The start-up repair removed the gate capacitance that tied ``pbias``
       to VDD, costing 0.2 to 0.6 dB at 10 MHz on extracted leaf cells.
     - Four pfet units from ``pbias`` to VDD.
     - ``psr10m_*_extracted_leaves``, ``_card``
   * - At -40 °C on extracted leaf cells the start-up stayed half on at
       2.0 V, or cycled with the loop at ss, in some samples.
     - Two sense units in series, and hysteresis.
     - ``startup_final_*_extracted_card_*``

Found by rule checks outside sign-off
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Finding
     - Fix
     - Covered by
   * - The p-tap ring round the native pair in ``least_spaces`` touched
       the pair's hvi, against hvdifftap.23, which Magic's DRC does not
       check on tap.
     - The p-tap ring's least space round a thick-oxide leaf is 0.71 µm.
     - ``make thick-oxide``, sign-off fault ``native_ring_close``
