The ZTC voltage reference, schematic
====================================

``cells/ztcref.spice`` is the reference drawn by hand as SPICE from the leaf
subcircuits alone. It gives three voltages from one PTAT current: a
standard-VT, a low-VT and a native diode-connected NMOS, each biased near its
zero-temperature-coefficient point (A 0.3-1.2V Schottky-Based CMOS ZTC
Voltage Reference, Sections II and III). The plan is Midrib architecture,
section The reference block. This page covers the schematic. The layout
follows in step 7 of the plan.

Design
------

Two PNPs of the 3 x 3 array, one unit on ``e1`` and eight in parallel on
``e8``, carry equal currents from the PMOS mirror. Four ``res_xhigh_po``
units in series lie between ``top`` and ``e8``. A two-stage op-amp forces
``top`` equal to ``e1``, so the resistor holds ΔVEB and the current is
ΔVEB / R, 1.007 µA at tt and 27 °C. The resistor side drives the
non-inverting input, the pair gate on the output side of the load mirror
(R5). When the current rises, ``top`` rises faster than ``e1``, ``pbias``
rises and the current falls back.

The same mirror feeds three outputs at half the core current. Each output is
a diode-connected device of the sizes that the hand analysis chose (Hand
analysis of the ZTC outputs) with a filter of four MiM units to VSS,
865 fF at nominal cap.

We split the schematic into the parts that the layout will build, one
subcircuit each.

.. list-table::
   :header-rows: 1

   * - Part
     - Subcircuit
     - What it does
   * - PTAT core
     - ``ptat_core``
     - Nine PNP units (1 on ``e1``, 8 on ``e8``), base and collector on VSS,
       and four resistor units from ``top`` to ``e8``.
   * - Mirror
     - ``mirror``
     - 14 mirror units under ``pbias`` with 14 cascode units under
       ``pcasc``, in branches of 4, 4, 2, 2 and 2 units: ``e1``, ``top``
       and the three outputs.
   * - Op-amp
     - ``opamp``
     - ``nfet_01v8_lvt`` pair of four units a side, ``pfet_01v8`` load of
       one unit a side, tail of four ``nfet_01v8`` units (W/L 4), second
       stage of two ``pfet_01v8`` units into a sink of four ``nfet_01v8``
       units, and the Miller network from ``stage1`` to ``pbias``.
   * - Cascode bias
     - ``cascode_bias``
     - ``pcasc`` from a native diode, and ``nbias`` for the tail and sink
       from an ``nfet_01v8`` diode, each fed by a series stack of four
       mirror units under ``pbias`` with a cascode unit.
   * - Start-up
     - ``startup``
     - A chain of eight native units with gate and source on ``kick`` holds
       ``kick`` high while no current flows. ``kick`` then pulls ``pbias``
       and ``pcasc`` low and, through ``bias_ok``, pulls ``stage1`` high.
       The ``nbias`` current pulls ``kick`` down once the core runs.
   * - Outputs
     - ``outputs``
     - The three ZTC devices and their filters.

Why each part is sized as it is
-------------------------------

The pair works in weak inversion at 123 nA a side, and the plan asks for four
units a side and a tail of W/L 4 or more, so that the tail keeps its margin
when the PNP emitters fall to 0.49 V at 125 °C (R1). Each second-stage unit
carries 139 nA, and the two give gm2 = 4.57 µS at tt and 27 °C. The nulling
resistor is 35 ``res_xhigh_po`` units in series, 473 kΩ, which is 2.16/gm2,
and the Miller capacitor is seven MiM units, 1.51 pF (R17). The capacitor's
bottom plate sits on ``pbias``, the low-impedance side (R23).

``pcasc`` comes from a native diode, because a PMOS diode leaves the mirror
no headroom (R21). At 66 nA it sits at 15 mV at tt and 27 °C, so each mirror
unit keeps about 0.6 V across it. The same 66 nA through one ``nfet_01v8``
unit gives ``nbias``, and the tail and sink take four times that. We feed
both diodes from stacks of four mirror units in series rather than add a
branch of their own at the mirror's unit current, because the budget has no
room for one (R20).

The start-up must hold both gates low while no current flows, because with
``pbias`` low alone the cascodes stay off (second review, case 1). Our first
start-up pulled ``pbias`` and ``pcasc`` only. A temperature sweep at tt
found a state at -35 °C in which the second stage held ``pbias`` at 1.72 V
against the pull-down, with 6.7 µA of supply current and the core off. We
added the ``stage1`` pull-up, which turns the second stage off while the
start-up acts, and doubled the ``pbias`` pull-down. ``bias_ok`` is the
inverse of ``kick`` and is high once the core runs (R14).

Current budget
--------------

The branch currents come from ``tests/test_ztcref.py``, which feeds each
part through its own 0 V sources at tt and 27 °C. Their sum equals the
supply current that ``op`` prints within 0.2 %.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (µA)
   * - PTAT core, two branches
     - 2.017
   * - Three outputs
     - 1.513
   * - Op-amp, tail and second stage
     - 0.525
   * - Cascode bias, ``pcasc`` and ``nbias``
     - 0.132
   * - Start-up
     - 0.021
   * - Total, which ``op`` prints
     - 4.209

This holds the plan's budget of 4.25 µA at tt and 27 °C (R20).

Operating point at tt and 27 °C
-------------------------------

The node voltages below, the branch currents above and gm2 come from copies
of the ``op`` deck of the run under Results, at tt and 27 °C, with prints
added. The branch currents come from the deck that ``tests/test_ztcref.py``
writes. No committed script prints these figures.

.. list-table::
   :header-rows: 1

   * - Node
     - Voltage (V)
   * - ``top``, ``e1``
     - 0.6799, 0.6798
   * - ``e8``
     - 0.6254
   * - ``pbias``
     - 0.7553
   * - ``pcasc``
     - 0.0149
   * - ``nbias``
     - 0.5253
   * - ``stage1``
     - 0.7933
   * - tail of the pair
     - 0.2618
   * - ``kick``
     - 0.0063
   * - ``bias_ok``
     - 1.8000
   * - ``vref_svt``
     - 0.6895
   * - ``vref_lvt``
     - 0.5831
   * - ``vref_nvt``
     - 0.2218

The hand analysis predicted 0.6913, 0.5845 and 0.2211 V for the outputs on
an ideal copy of the core current.

Benches
-------

Every bench checks the operating point that it measures before it prints a
figure. ``benches/check.ctl`` holds the check: the voltage across the PTAT
resistor within 5 % of φt ln 8, the offset between ``top`` and ``e1`` below
1 mV, and every node of the core, mirror, op-amp and start-up within 0.3 V of
the rails. A point that fails prints no figure, so sign-off voids the run.
``tests/test_ztcref.py`` applies ``tests/faults/dead_core.patch`` to a copy,
which takes the start-up's pull-up away and solves from every node at 0 V,
and requires ``op`` to print nothing at tt (R19).

.. list-table::
   :header-rows: 1

   * - Bench
     - Form
     - Prints
   * - ``op``
     - plain deck, one operating point
     - ``idd_ua`` and the three outputs
   * - ``temp``
     - ``benches/sweep.py temp``, one ngspice run for each point from -40
       to 125 °C in 5 °C steps
     - ``tc_*_ppm`` by equation (10) with V(27 °C) between the points of 25
       and 30 °C, and ``idd125_ua``
   * - ``card``
     - ``benches/sweep.py card``, the ``temp`` sweep on a copy of the
       netlist whose resistor bodies follow the model card
     - the same figures under the card's law
   * - ``line``
     - ``benches/sweep.py line``, one run for each point from 1.6 to 2.0 V
       in 50 mV steps
     - ``ls_*_pct`` by equation (11) with those end points, as a magnitude
   * - ``psr``
     - ``benches/sweep.py psr``, an operating point, then an AC run on VDD
       from nodesets at that point
     - ``psr100_*_db`` and ``psr10m_*_db``

``sweep.py`` runs the points one by one, because the kit's resistor makes a
sweep inside one ngspice run unsafe. Its body resistance falls through zero
at some tens of volts across a unit, and a solve that strays there ends in a
false state with core nodes at tens of kilovolts, which is a solution of the
model. A ``dc temp`` sweep, a loop of ``op`` after ``reset`` in one run, and
an AC analysis that solves its own operating point all reached such states
at some points where a fresh run did not. A point that fails its check is
solved again in a fresh run, with reltol 1e-5, then by ngspice's transient
operating point. The temperature and line sweeps also fail when an output
bends by more than 1 mV between steps. The AC run reads back the core
figures of the operating point that it used, through two sensing diodes,
and fails on a false one. ``tests/test_sweep.py`` tests this code on a
stand-in for ngspice.

The card bench
~~~~~~~~~~~~~~

The kit writes the body of ``res_xhigh_po`` as a behavioural resistor, whose
value follows the voltage across it, and ngspice drops the temperature
coefficients of its model ``resbody`` for such a resistor. The heads are
plain resistors and keep theirs. So sign-off sees a body that is flat over
temperature, while the model card gives tc1 = -1.47e-3 - 5e-7 rs per K, with
rs the corner's sheet resistance, tc2 = 2.7e-6/K² and tnom = 25 °C (Midrib
architecture, section First-order numbers).

``benches/card.py`` reads the kit's ``res_xhigh_po`` subcircuits from the
files that sign-off's header includes. It writes renamed copies into the run
folder, in which the body is a plain resistor of model ``resbody`` at the
value that the kit computes at zero bias, so that ngspice applies the
card's tc1, tc2 and tnom. Every ``res_xhigh_po`` instance of the netlist
then calls the copy, found by its subcircuit name, as it is written in the
schematic and in Magic's extracted netlist alike. The copy drops the body's
voltage terms, which move a unit by 0.04 % at the bias of the core. The
bench fails on a netlist with no such instance, on a garbled or missing
netlist, and on a kit whose body line or model no longer has the expected
form. The temperature sweep, its guards and the operating-point check are
those of ``temp``.

``tests/test_card.py`` checks the copy in ngspice against the kit's unit,
within 0.1 % at 25 °C, and its body at -40, 25 and 125 °C at res low,
nominal and high against the card's formula, rs (l - 0.0592) / (w - 0.056)
times 1 + tc1 (T - 25) + tc2 (T - 25)², within 0.02 %. A tc1 taken at the
nominal sheet resistance would miss the formula by 2 % at 125 °C and res
high.

We found one more trap. With the resistor units of the core alternating in
direction, so that two units share their ``r1`` terminal, ngspice reported
a singular matrix at the shared node and the operating point at tt and
-20 °C ended at -37 kV on ``top`` in every fresh run. With every unit of the
core and of the nulling resistor in the same direction, every point of the
three corners solves. The layout's extracted netlist must keep this order,
which issue 25 of our queue has to check.

Results
-------

``signoff run signoff/ztcref.toml`` at commit d3dc08e gave the figures
below on the schematic. The worst over -40, 27 and 125 °C is given where a
row holds at each temperature. Every binding row with a bench is met, and so
are our own card-law rows. The layout items stay open in
``signoff/pending``. The card-law figures of the low-VT and native outputs
come from the same run's ``card`` logs, and no row judges them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, res and cap high
     - ff, res and cap low
   * - ``supply_current`` (µA)
     - ≤ 10
     - 5.659
     - 4.901
     - 6.686
   * - ``tc_svt`` (ppm/°C)
     - ≤ 250
     - 197.4
     - 226.7
     - 154.1
   * - ``tc_lvt`` (ppm/°C, stretch)
     - ≤ 400
     - 192.9
     - 217.5
     - 152.2
   * - ``tc_nvt`` (ppm/°C, stretch)
     - ≤ 400
     - 297.3
     - 369.9
     - 345.9
   * - ``tc_svt_card`` (ppm/°C, our own)
     - ≤ 250
     - 166.8
     - 151.7
     - 194.8
   * - ``supply_current_card`` at 125 °C (µA, our own)
     - ≤ 10
     - 7.185
     - 6.346
     - 8.329
   * - low-VT TC_eff, card law (ppm/°C)
     - none
     - 221.8
     - 208.6
     - 250.1
   * - native TC_eff, card law (ppm/°C)
     - none
     - 1267.5
     - 1038.2
     - 1670.5
   * - ``ls_svt`` (%/V)
     - ≤ 1
     - 0.0255
     - 0.0244
     - 0.0266
   * - ``ls_lvt`` (%/V)
     - ≤ 1
     - 0.0299
     - 0.0283
     - 0.0314
   * - ``ls_nvt`` (%/V)
     - ≤ 1
     - 0.1021
     - 0.0903
     - 0.1181
   * - ``psr100_svt`` (dB)
     - ≤ -40
     - -74.8
     - -75.0
     - -74.5
   * - ``psr100_lvt`` (dB)
     - ≤ -40
     - -74.9
     - -75.1
     - -74.6
   * - ``psr100_nvt`` (dB)
     - ≤ -40
     - -72.4
     - -72.5
     - -72.3
   * - ``psr10m_svt`` (dB)
     - ≤ -30
     - -37.2
     - -38.2
     - -36.7
   * - ``psr10m_lvt`` (dB)
     - ≤ -30
     - -37.1
     - -38.0
     - -36.5
   * - ``psr10m_nvt`` (dB)
     - ≤ -30
     - -37.1
     - -38.1
     - -36.6

The supply current is highest at 125 °C, and the 10 MHz rejection is
weakest at ff and 125 °C. At tt and 125 °C the card law draws 7.185 µA
against 5.659 µA under the flat law, 1.27 times as much. The card's body
at 125 °C is 0.78 of its value at 25 °C, and nearly all of the supply
current scales with the core current, so we expect about 1/0.78 = 1.28.
The native chain was sized for the flat law at
the locked corners, because no chain holds both laws (Hand analysis of the
ZTC outputs), and under the card law its TC_eff lies far past the 400 ppm/°C
of the flat-law stretch row.

Where the real core puts the standard-VT output
-----------------------------------------------

On the flat resistor law that ngspice simulates, the real core gives
197.4, 226.7 and 154.1 ppm/°C at tt, ss and ff. The hand analysis, on an
ideal copy of the core current, gave 227.6 ppm/°C at its worst locked
corner, ss with res high, so the real core sits 0.9 ppm/°C below it there.
Under the card law the hand analysis gave 226.2 ppm/°C at its worst of the
nine pairings, ss with res low, and the schematic gives the same figure
there (Corner crossings, below).

Corner crossings
----------------

The locked corners pair ss with res high and ff with res low, where the
shifts of process and resistor partly cancel. ``make crossings`` runs
``op``, ``temp`` and ``card`` through ``signoff sim`` on
``signoff/crossings.toml`` at the six other pairings, each in its own run
folder. It checks that each pairing's resistor unit sits near 0.85, 1 or
1.15 of the nominal one, as its corner names, and writes the table below.
Results, above, gives the locked corners.

.. Begin of the table that benches/crossings.py writes (make crossings).

``make crossings`` at commit 2053b14 gave the figures below. TC_eff is in ppm/°C.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Resistor, share of nominal
     - ``tc_svt`` flat
     - ``tc_svt`` card
     - ``tc_lvt`` flat
     - ``tc_lvt`` card
     - ``tc_nvt`` flat
     - ``tc_nvt`` card
     - Supply, flat, worst (µA)
     - Supply, card, 125 °C (µA)
   * - tt, res low
     - 0.850
     - 130.3
     - 209.8
     - 113.7
     - 276.4
     - 243.3
     - 1438.3
     - 6.622
     - 8.260
   * - tt, res high
     - 1.150
     - 252.9
     - 138.6
     - 259.1
     - 185.8
     - 492.3
     - 1157.7
     - 4.945
     - 6.394
   * - ss, res low
     - 0.850
     - 108.2
     - 226.2
     - 81.7
     - 305.2
     - 228.2
     - 1364.5
     - 6.574
     - 8.210
   * - ss, res nom
     - 1.000
     - 172.0
     - 181.3
     - 152.4
     - 247.1
     - 188.6
     - 1173.1
     - 5.613
     - 7.136
   * - ff, res nom
     - 1.000
     - 222.8
     - 153.6
     - 234.4
     - 198.6
     - 342.3
     - 1536.0
     - 5.718
     - 7.251
   * - ff, res high
     - 1.150
     - 279.4
     - 126.7
     - 302.2
     - 165.2
     - 526.7
     - 1455.2
     - 4.996
     - 6.456

.. End of the table that benches/crossings.py writes.

The card law holds ``tc_svt_card`` and ``supply_current_card`` at all nine
pairings, with 23.8 ppm/°C to spare at ss with res low. The flat law misses
``tc_svt`` at ff with res high and at tt with res high. The plan expected
the first of these misses (Midrib architecture, section First-order
numbers). The stretch row ``tc_nvt`` misses at the same two pairings.

We made three attempts at a size that holds both laws at all nine
pairings, each with ``python3 benches/crossings.py --svt W L`` at commit
d3dc08e. The script runs a copy of the schematic with the standard-VT unit
resized at all nine pairings. The table gives the worst figure of each law
over the locked corners and over all nine, in ppm/°C.

.. list-table::
   :header-rows: 1

   * - Size
     - L (µm)
     - W (µm)
     - W/L
     - Flat, locked
     - Card, locked
     - Flat, nine
     - Card, nine
   * - built
     - 6
     - 1.215
     - 0.2025
     - 226.7 (ss)
     - 194.8 (ff)
     - 279.4 (ff, res high)
     - 226.2 (ss, res low)
   * - attempt 1
     - 6
     - 1.155
     - 0.1925
     - 202.2 (ss)
     - 218.2 (ff)
     - 256.5 (ff, res high)
     - 253.3 (ss, res low)
   * - attempt 2
     - 10
     - 1.85
     - 0.185
     - 216.8 (ss)
     - 236.9 (ff)
     - 253.7 (ff, res high)
     - 254.2 (ss, res low)
   * - attempt 3
     - 8
     - 1.52
     - 0.19
     - 210.1 (ss)
     - 232.0 (ff)
     - 253.6 (ff, res high)
     - 256.1 (ss, res low)

No attempt holds both. The flat law at ff with res high gives a current
15 % below nominal that rises as T, and the device needs a smaller W/L to
sit near its ZTC density. The card law at ss with res low gives a current
15 % above nominal that rises 1.69 times from 27 to 125 °C, and the device
needs a larger one. A smaller W/L at L 6 (attempt 1) lowers the first
figure by 23 ppm/°C and raises the second by 27. A longer device (attempts
2 and 3) lowers their sum by a few ppm/°C, which leaves both near
254 ppm/°C. The current per output moves only the current per square, the
same lever as W/L at a given length. This agrees with the plan's search on
an ideal copy of the core current and on the whole schematic, in which no
size came within 4 ppm/°C of holding both laws at all nine pairings
(Midrib architecture, section First-order numbers).

We keep the built size, which holds the plan's fallback: the flat law at
the locked corners, where sign-off judges it, and the card law, which we
take to be the physical case, at all nine pairings. The flat law's misses
at the crossings stay on ``signoff/pending`` under
``midrib:study:crossings`` with their figures and the best of the attempts.

Open problems
-------------

A transient operating point from every node at 0 V (``optran`` over
200 µs) ends in a dead core at -40 °C at tt and at ss, with ``kick`` low.
The native pull-up then carries only a few nA, so the start-up lets go
while the core current is still far below its working value, and the core
creeps up more slowly than the 200 µs window. The ``startup`` bench of the
next issue will measure this, and ``startup_final`` stays on
``signoff/pending``.

No bench here runs mismatch, the saturation margins, the loop or the
start-up transient. Their rows stay on ``signoff/pending``.
