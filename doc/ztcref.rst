The ZTC voltage reference, schematic
====================================

``cells/ztcref.spice`` is the reference written as SPICE from the leaf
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
865 fF at nominal cap. The outputs are unbuffered and drive gates only. An
output's resistance is about 1/gm of its ZTC device, so a DC load of a few
nA moves it by about a millivolt, and a DC load needs a buffer.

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
   * - Bias
     - ``bias``
     - ``pcasc`` from a native diode fed by a series stack of four mirror
       units under ``pbias`` with a PMOS diode. ``nbias`` for the op-amp's
       tail and sink from a chain of 40 ``pfet_01v8`` units with their
       gates on VSS into eight ``nfet_01v8`` diodes. Four ``pfet_01v8``
       units with their gates on ``pbias`` and the rest on VDD tie
       ``pbias`` to VDD.
   * - Start-up
     - ``startup``
     - One mirror unit under ``pbias`` sources into ``ok`` against two
       ``nfet_01v8`` units in series on ``nbias``. While the core runs
       below its release share, ``ok`` falls, ``kick`` pulls ``pbias`` and
       ``pcasc`` low, and ``bias_ok``, the inverse of ``kick``, pulls
       ``stage1`` high. Once ``kick`` falls, a second mirror unit joins the
       first through a pfet switch.
   * - Outputs
     - ``outputs``
     - The three ZTC devices and their filters.

Why each part is sized as it is
-------------------------------

The pair works in weak inversion at 110 nA a side, and the plan asks for four
units a side and a tail of W/L 4 or more, so that the tail keeps its margin
when the PNP emitters fall to 0.49 V at 125 °C (R1). Each second-stage unit
carries 124 nA, and the two give gm2 = 4.10 µS at tt and 27 °C. The nulling
resistor is 35 ``res_xhigh_po`` units in series, 473 kΩ, which is 1.94/gm2,
and the Miller capacitor is seven MiM units, 1.51 pF (R17). The capacitor's
bottom plate sits on ``pbias``, the low-impedance side (R23).

``pcasc`` comes from a native diode, because a PMOS diode leaves the mirror
no headroom (R21). At 66 nA it sits at 15 mV at tt and 27 °C, so each mirror
unit keeps about 0.6 V across it. We feed the diode from a stack of four
mirror units in series rather than add a branch at the mirror's unit
current, because the budget has no room for one (R20).

The op-amp's tail and sink take ``nbias`` from a chain of 40 ``pfet_01v8``
units in series with their gates on VSS, into eight ``nfet_01v8`` diodes.
At a source-gate voltage of 1.8 V each unit works near its
zero-temperature-coefficient point, so the chain's current moves little over
corners and temperature (table below), and it flows whether or not the core
runs. It grows with the supply, from 0.27 µA at 1.6 V to 0.72 µA at 2.0 V at
tt and 27 °C. Each tail and sink unit then carries about an eighth of it. An op-amp
biased from the core starves with the core: once a start-up lets go early,
the second stage holds ``pbias`` up, and at -40 °C the core takes
milliseconds to recover. A bias of its own keeps the op-amp working at any
core current, and the op-amp then drives the core to its working point from
any current at which the PNPs conduct.

At 10 MHz the outputs follow VDD through ``pbias``. The better ``pbias``
follows VDD, the less the mirror's source-gate voltage moves, so four
``pfet_01v8`` units with their gates on ``pbias`` and drain, source and body
on VDD serve as a capacitor from ``pbias`` to VDD. They carry no current. In
a copy of the ``op`` deck of the run under Results, at tt and 27 °C, ngspice
gives each 22.6 fF of gate capacitance, against 17.7 fF for a mirror unit in
saturation, and all the gates on ``pbias`` 0.46 pF, under the 0.6 pF that
the loop's plan allows (R4). Four is the fewest of the counts that we tried
(one, two and four) that holds the 10 MHz rejection on the extracted leaf
cells at ff and -40 °C under both resistor laws.

The start-up holds both gates low while the core is off, because with
``pbias`` low alone the cascodes stay off (second review, case 1), and pulls
``stage1`` high, which turns the second stage off while it acts. Its sense
compares one mirror unit under ``pbias``, a quarter of a core branch, with
two ``nfet_01v8`` units in series on ``nbias``. It lets go once the core
passes a share of its working current, the release share, which is the
sense's current over the mirror unit's at the working point (table below).
Once ``kick`` falls, a pfet switch on ``kick`` adds a second mirror unit to
the first, so the start-up acts again only when the core falls below half
the release share. The hysteresis keeps the start-up out of the loop once
it has let go. ``bias_ok`` is the inverse of ``kick`` and is high once the
core runs (R14).

The sense's current follows the chain's, which grows with the supply while
the core's current does not, so the release share is highest at 2.0 V and
-40 °C and lowest at 1.6 V and 125 °C. A single sense unit would let go only
near two thirds of the working current at ss, 2.0 V and -40 °C, and mismatch
takes some chips past all of it. A start-up that stays half on closes a
second path around the core, which the loop cannot hold, and without
hysteresis it can join a cycle of the loop. Two units in series take the
share to about half.

On the 10 µs ramp the op-amp starts the core even with the start-up's pulls
removed (``tests/faults/no_startup_pulls.patch``). The pulls guard the dead
state that ngspice's transient operating point from every node at 0 V
reaches without them at tt, at -40 and 27 °C.

.. list-table:: The bias chain and the start-up's release point, from copies
   of the op deck at commit 1a17428 that print the drain currents of the
   chain's last unit, the ``e1`` branch's cascodes and the start-up's upper
   sense unit, at 1.8 V where no supply is named
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Chain (µA)
     - ``e1`` branch (µA)
     - Sense (nA)
     - Release share at 1.6 V
     - at 1.8 V
     - at 2.0 V
   * - tt
     - -40, 27, 125
     - 0.466, 0.469, 0.492
     - 0.784, 1.009, 1.343
     - 32.9, 32.9, 34.6
     - 0.085, 0.074, 0.066
     - 0.168, 0.130, 0.103
     - 0.277, 0.201, 0.147
   * - ss
     - -40, 27, 125
     - 0.438, 0.444, 0.467
     - 0.682, 0.878, 1.168
     - 30.8, 31.0, 32.7
     - 0.090, 0.079, 0.071
     - 0.181, 0.141, 0.112
     - 0.301, 0.219, 0.161
   * - ff
     - -40, 27, 125
     - 0.494, 0.496, 0.518
     - 0.921, 1.186, 1.579
     - 35.0, 34.8, 36.5
     - 0.078, 0.067, 0.059
     - 0.152, 0.118, 0.093
     - 0.249, 0.180, 0.132

The start-up bench prints the same share at the end of its transient, and
the section On the extracted leaf cells gives its largest value in the
mismatch samples.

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
     - 0.467
   * - Bias, ``pcasc`` and the ``nbias`` chain
     - 0.535
   * - Start-up
     - 0.033
   * - Total, which ``op`` prints
     - 4.565

The bias chain puts the total 0.32 µA over the plan's budget of 4.25 µA at
tt and 27 °C (R20). The budget is the plan's, not a row of the
specification, and the supply rows hold at every corner (Results).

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
     - 0.5201
   * - ``stage1``
     - 0.8005
   * - tail of the pair
     - 0.2656
   * - ``kick``
     - 0.0000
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
   * - ``psr_extracted``
     - ``benches/sweep.py psr_extracted``, the ``psr`` bench with Magic's
       extracted leaf cells in place of the leaf subcircuits
     - the same figures
   * - ``psr_extracted_card``
     - ``benches/sweep.py psr_extracted_card``, the same under the model
       card's resistor law
     - the same figures
   * - ``startup``
     - ``benches/sweep.py startup``, the running state, then a transient
       from every node at 0 V, VDD ramped from 0 to 1.8 V in 10 µs and
       held 200 µs
     - ``final_err_pct``, the largest output error against the running
       state over the last 100 µs, ``settle_us``, the last time any output
       stood more than 1 % away, from the start of the ramp, and
       ``release_share`` at the end (below)
   * - ``startup_extracted_card``
     - ``benches/sweep.py startup_extracted_card``, the ``startup`` bench
       on the extracted leaf cells under the model card's resistor law
     - the same figures
   * - ``startup_offset_extracted_card``
     - ``benches/sweep.py startup_offset_extracted_card``, the same with a
       source of ``sense_offset`` volts, a parameter of the row, in series
       with the gates of the start-up's sense
     - the same figures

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

The ``psr_extracted`` benches run the ``psr`` bench on a copy of the
netlist in which ``benches/leaves.py`` has put, for each leaf subcircuit,
the netlist that ``signoff extract signoff/primitives.toml`` writes for its
leaf cell (``make extracted-leaves``). The copy fails on a leaf that is
missing from either side or whose ports differ. ``tests/test_leaves.py``
tests it, and ``tests/test_ztcref.py`` compares the figures of
``psr_extracted`` at tt and 27 °C with a transient of a 10 mV, 10 MHz sine on
VDD from the same operating point, fitted over its last five periods,
within 0.05 dB.

Every operating point starts from nodesets near the running state at tt and
27 °C, and each sweep point from the node voltages of the point before. On
the present bias, source stepping without them reached the resistor's false
state at ss and 125 °C in ``op``, and the typical nodesets alone did not keep
it off at ff and -15 °C in ``temp``. Even with them, source stepping reached
it at ff and 27 °C in ``op`` on the present start-up, so ``op`` solves once
more at reltol 1e-5 when its first point fails the check.

The start-up bench
~~~~~~~~~~~~~~~~~~

The bench first solves the running state as the sweeps solve a point, with
the check's limits widened to 50 % on the core and 20 mV on the offset,
because mismatch moves the op-amp offset by several millivolts. A dead core
or a false state still fails it. A mismatch sample's running state starts
from the node voltages of the same point without mismatch, because from
source stepping alone some samples at -40 °C ended in a dead core or a false
state. The transient then starts from every node at 0 V under ``uic``. It
holds no nodeset, because ngspice starts a ``uic`` transient from
``.nodeset`` values. It integrates by Gear's method at reltol 1e-5, because
under the trapezoidal rule some transients jumped into the resistor's false
state as the start-up let go, and at sign-off's 1e-4 one sample did during
the ramp. The bench fails a run whose transient takes a node
0.3 V above VDD or 1 V below VSS, or drives 1 µA back into VDD. In a normal
start ``pcasc`` dips some 0.4 V below VSS for a moment at -40 °C, through
the cascode gates. The error is the largest over the last 100 µs, so that an
output that still swings at the end fails.

For ``release_share`` the bench runs the transient on a copy of the netlist
with a 0 V source in the drain of the start-up's sense and one in the
mirror's ``e1`` branch. The share is the sense's current over a quarter of
the branch's, one mirror unit's, at the end of the run.

Our own rows hold ``final_err_pct`` at -40 °C in more cases than the locked
row's. ``startup_final_mismatch`` takes the 40 sign-off samples at tt and
1.8 V. ``startup_final_mismatch_extracted_card_ss`` and ``_tt`` take them on
the extracted leaf cells under the card law, at ss with 1.8 and 2.0 V and at
tt with 2.0 V, where the release share is highest.
``startup_final_offset_extracted_card_ss`` and ``_tt`` run without mismatch
but with 20 mV on the sense's gates at ss and 1.8 V and 15 mV at tt and
2.0 V. An offset raises the sense's current as a bad sample does, and it
draws no random numbers, so these cases do not move when the netlist's
device order changes which samples the seeds draw.

``tests/test_ztcref.py`` compares the three figures at tt and 27 °C with
ngspice's own measures of the same transient, the share with the drain
currents of the sense's upper unit and of one mirror unit, and requires a
start with the bias chain cut and the start-up's pulls removed
(``tests/faults/dead_core.patch``) to end between 99 and 101 % away, after
the whole window.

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

``signoff run signoff/ztcref.toml`` on the tree of commit 1a17428 gave the
figures below on the schematic. The worst over -40, 27 and 125 °C is given
where a row holds at each temperature. On the leaf subcircuits every binding
row with a bench is met, and so are our own card-law rows and
``startup_final_mismatch``, whose worst sample ends 0.0018 % from its running
state (sample 37). The layout items stay open in ``signoff/pending``. The
card-law figures of the low-VT and native outputs come from the same run's
``card`` logs, and no row judges them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, res and cap high
     - ff, res and cap low
   * - ``supply_current`` (µA)
     - ≤ 10
     - 5.808
     - 5.131
     - 6.707
   * - ``tc_svt`` (ppm/°C)
     - ≤ 250
     - 197.6
     - 226.9
     - 154.3
   * - ``tc_lvt`` (ppm/°C, stretch)
     - ≤ 400
     - 193.1
     - 217.7
     - 152.3
   * - ``tc_nvt`` (ppm/°C, stretch)
     - ≤ 400
     - 297.5
     - 370.1
     - 345.5
   * - ``tc_svt_card`` (ppm/°C, our own)
     - ≤ 250
     - 166.6
     - 151.4
     - 194.5
   * - ``supply_current_card`` at 125 °C (µA, our own)
     - ≤ 10
     - 7.140
     - 6.393
     - 8.140
   * - low-VT TC_eff, card law (ppm/°C)
     - none
     - 221.5
     - 208.2
     - 249.8
   * - native TC_eff, card law (ppm/°C)
     - none
     - 1266.2
     - 1037.1
     - 1669.1
   * - ``ls_svt`` (%/V)
     - ≤ 1
     - 0.0313
     - 0.0302
     - 0.0328
   * - ``ls_lvt`` (%/V)
     - ≤ 1
     - 0.0367
     - 0.0352
     - 0.0387
   * - ``ls_nvt`` (%/V)
     - ≤ 1
     - 0.1252
     - 0.1178
     - 0.1457
   * - ``psr100_svt`` (dB)
     - ≤ -40
     - -73.0
     - -73.1
     - -72.8
   * - ``psr100_lvt`` (dB)
     - ≤ -40
     - -73.1
     - -73.1
     - -72.9
   * - ``psr100_nvt`` (dB)
     - ≤ -40
     - -70.6
     - -70.0
     - -70.6
   * - ``psr10m_svt`` (dB)
     - ≤ -30
     - -39.5
     - -40.5
     - -38.6
   * - ``psr10m_lvt`` (dB)
     - ≤ -30
     - -39.3
     - -40.3
     - -38.5
   * - ``psr10m_nvt`` (dB)
     - ≤ -30
     - -39.4
     - -40.4
     - -38.5
   * - ``startup_final`` (%)
     - ≤ 1
     - 0.0019
     - 0.0016
     - 0.0022
   * - ``startup`` (µs, stretch)
     - ≤ 50
     - 11.72
     - 12.57
     - 10.74

The supply current is highest at 125 °C, and the 10 MHz rejection is
weakest at ff and 125 °C.

At tt and 125 °C the card law draws 7.140 µA against 5.808 µA under the
flat law. The card's body at 125 °C is 0.78 of its value at 25 °C, so the
core and everything mirrored from it draw 1/0.78 = 1.28 times as much. The
bias chain, the op-amp's tail and sink and the start-up's sense, about
1.02 µA, do not follow the core, so we expect (5.808 - 1.02) × 1.28 + 1.02 =
7.15 µA. The native chain was sized for the flat law at the locked corners, because no chain holds both laws (Hand analysis of the
ZTC outputs), and under the card law its TC_eff lies far past the 400 ppm/°C
of the flat-law stretch row.

On the extracted leaf cells
---------------------------

The ``psr10m`` figures above hold on the leaf subcircuits, which carry no
parasitics. Our rows ``psr10m_*_extracted_leaves`` and ``_card`` judge the
same figures with Magic's extracted leaf cells in their place, under the
flat law and under the card law. The same run gave the figures below, in dB,
for the worst output, which is the low-VT one at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Law
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - flat
     - -32.56
     - -31.79
     - -31.24
   * - tt
     - card
     - -33.59
     - -31.76
     - -29.83
   * - ss
     - flat
     - -34.53
     - -33.90
     - -32.95
   * - ss
     - card
     - -35.74
     - -33.87
     - -31.39
   * - ff
     - flat
     - -30.36
     - -29.80
     - -29.49
   * - ff
     - card
     - -31.21
     - -29.78
     - -28.17

The rejection misses -30 dB at ff at 27 and 125 °C under both laws, and at
tt at 125 °C under the card law. Extraction adds
capacitance to ground on ``pbias`` and in the Miller network, and the
block's own wiring will add more, so the block's layout must win this margin
back. The rows wait for the layout on ``signoff/pending``.

The same run gave the figures of our start-up rows at -40 °C on the
extracted leaf cells under the card law, below. Every sample and both
offset cases settle within 1 % and stay there over the last 100 µs.

.. list-table::
   :header-rows: 1

   * - Case
     - Worst error (%)
     - Longest settling (µs)
     - Largest release share
   * - ss, 1.8 V, 40 samples
     - 0.0012
     - 15.68
     - 0.276
   * - ss, 2.0 V, 40 samples
     - 0.0012
     - 13.09
     - 0.457
   * - tt, 2.0 V, 40 samples
     - 0.0011
     - 12.26
     - 0.418
   * - ss, 1.8 V, 20 mV on the sense's gates
     - 0.0000001
     - 13.35
     - 0.350
   * - tt, 2.0 V, 15 mV on the sense's gates
     - 0.0000004
     - 11.21
     - 0.463

So the start-up lets go before the core reaches half its working current in
each case, and it would act again only below half of that.

Outside CI, ``signoff sim signoff/ztcref.toml startup_extracted_card`` at
tt, ss and ff, at -40, 27 and 125 °C and at 1.6, 1.8 and 2.0 V, and
``startup`` on the leaf subcircuits at 1.6 and 2.0 V, on the tree of commit
1a17428, settled within 0.003 % in every case. So did the 40 samples of
``startup_extracted_card`` at ss, -40 °C and 1.6 V and at ff, 125 °C and
1.6 V, within 0.009 %. At ff, 125 °C and 1.6 V the release share is lowest,
0.040 in the worst sample, and the op-amp still takes the core on to its
working point.

Where the real core puts the standard-VT output
-----------------------------------------------

On the flat resistor law that ngspice simulates, the real core gives its
worst locked figure at ss with res high (Results). The hand analysis, on an
ideal copy of the core current, gave 227.6 ppm/°C there, so the real core
sits 0.7 ppm/°C below it. Under the card law the hand analysis gave
226.2 ppm/°C at its worst of the nine pairings, ss with res low, and the
schematic gives 225.8 ppm/°C there (Corner crossings, below).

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

``make crossings`` at commit 1a17428 gave the figures below. TC_eff is in ppm/°C.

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
     - 130.5
     - 209.5
     - 113.9
     - 276.0
     - 242.9
     - 1436.8
     - 6.649
     - 8.082
   * - tt, res high
     - 1.150
     - 253.1
     - 138.4
     - 259.4
     - 185.6
     - 492.5
     - 1156.5
     - 5.186
     - 6.448
   * - ss, res low
     - 0.850
     - 108.3
     - 225.8
     - 81.7
     - 304.7
     - 227.7
     - 1363.0
     - 6.594
     - 8.027
   * - ss, res nom
     - 1.000
     - 172.2
     - 181.0
     - 152.5
     - 246.7
     - 188.8
     - 1171.8
     - 5.753
     - 7.085
   * - ff, res nom
     - 1.000
     - 223.1
     - 153.3
     - 234.7
     - 198.3
     - 342.5
     - 1534.7
     - 5.866
     - 7.198
   * - ff, res high
     - 1.150
     - 279.6
     - 126.5
     - 302.4
     - 165.0
     - 526.9
     - 1454.0
     - 5.244
     - 6.506

.. End of the table that benches/crossings.py writes.

The card law holds ``tc_svt_card`` and ``supply_current_card`` at all nine
pairings, with 24.2 ppm/°C to spare at ss with res low. The flat law misses
``tc_svt`` at ff with res high and at tt with res high. The plan expected
the first of these misses (Midrib architecture, section First-order
numbers). The stretch row ``tc_nvt`` misses at the same two pairings.

We made three attempts at a size that holds both laws at all nine
pairings, each with ``python3 benches/crossings.py --svt W L`` on the tree
of commit 642a9ba. The script runs a copy of the schematic with the standard-VT unit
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
     - 226.9 (ss)
     - 194.5 (ff)
     - 279.6 (ff, res high)
     - 225.8 (ss, res low)
   * - attempt 1
     - 6
     - 1.155
     - 0.1925
     - 202.4 (ss)
     - 217.9 (ff)
     - 256.6 (ff, res high)
     - 252.9 (ss, res low)
   * - attempt 2
     - 10
     - 1.85
     - 0.185
     - 217.0 (ss)
     - 236.6 (ff)
     - 253.9 (ff, res high)
     - 253.8 (ss, res low)
   * - attempt 3
     - 8
     - 1.52
     - 0.19
     - 210.3 (ss)
     - 231.7 (ff)
     - 253.8 (ff, res high)
     - 255.7 (ss, res low)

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

The start-up bench runs the 10 µs ramp only. The 100 ms ramp, the supply dip
and ``peak_source_ua`` wait on ``signoff/pending``. On the 10 µs ramp the
op-amp starts the core without the start-up's pulls, so this bench cannot see
a fault in them, and ``tests/test_ztcref.py`` lists that case as an expected
miss.

The start-up benches find the sense and the ``e1`` branch by the schematic's
subcircuits, so like the extracted-leaf benches they must be redrawn for the
layout's netlist.

No bench here runs the mismatch of the DC figures, the saturation margins or
the loop. Their rows stay on ``signoff/pending``. The loop's margins are
thin at 2.0 V and -40 °C, where the chain's current and with it the
op-amp's transconductance are highest, and the row ``phase_margin`` on
``signoff/pending`` gives our figures there.
