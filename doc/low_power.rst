.. ---------------------------------------------------------------------------
.. low_power.rst  Low-power attributes and their proof runs
.. ---------------------------------------------------------------------------

==========================
chelm low-power attributes
==========================

1. Design
=========

A power-aware flow finds isolation cells, always-on cells and the supply that
keeps each output alive by Liberty attributes, not by cell names. chelm derives
these attributes from the transistor netlist, with one exception. Isolation
intent cannot be seen in a netlist, because lpflow_inputiso0n_1 and and2_1 are
the same circuit device for device, so it is declared and then confirmed.

Discovery records the facts in the ``lowpower`` entry of each cell's record and
``chelm discover`` prints them after the arcs. ``chelm lib`` writes them, and
``chelm check lowpower`` holds the written attributes to discovery and proves each
one in ngspice. ``chelm report arcs`` lists every attribute that differs from the
kit's Liberty, cell by cell.

The written attributes and their sources are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 40

   * - Attribute
     - Level
     - Source
   * - ``power_down_function``
     - output pin
     - the rails of the stage that drives the pin (section 2.1)
   * - ``always_on``
     - cell
     - every output's driving stage hangs on backup_power rails only
   * - ``related_bias_pin``
     - power and ground pg_pin
     - the one well that holds the bulks of the devices on that rail
   * - ``is_isolation_cell``
     - cell
     - a declared enable that discovery confirms as a clamp
   * - ``isolation_cell_enable_pin``, ``isolation_cell_data_pin``
     - input pin
     - the declared enable, and every other input of that cell
   * - ``max_transition``
     - every pin
     - the kit header's default_max_transition of the corner
   * - ``rise_capacitance``, ``fall_capacitance``
     - input pin
     - the charge of each input edge, measured in ``chelm sample``

``capacitance`` is still the device model sum of the plan (section 4.4), which
``chelm check capacitance`` compares with a direct run.

2. Rules
========

2.1 Rails and power_down_function
---------------------------------

The rails of an output are those of its driving stage, the stage whose nets hold
the port. They are the pg pins where the stage's pull-up graph ends (kind
primary_power or backup_power) and where its pull-down graph ends (kind
primary_ground). The kinds are those of discovery's pg table. A stage that ends on
a net which is no pg pin, a pull-up that ends on a ground pin, and a cell whose
port list lacks a rail are refused, and the error names the cell and the net.

The output is powered down when every power rail of its pull-up is off or when
its ground is not at ground. One power rail P gives ``(!P+G)``, and parallel
pull-ups on several rails give ``((!P1&!P2)+G)``, with the rails in port order. The
first stage of a cell does not count, so the output stage of
lpflow_clkbufkapwr_8 on KAPWR gives ``(!KAPWR+VGND)`` although the kit's
isobufsrckapwr_16 shows that a first stage on VPWR may sit in front of it.

2.2 always_on
-------------

A cell is ``always_on`` when the driving stage of every output hangs only on
backup_power rails. Only the cell-level attribute is written. The kit also marks
SLEEP and X of lpflow_isobufsrckapwr_16 as always_on pins, which is not derived
(``lowpower:always_on-pins`` in the pending list).

2.3 Bias pins
-------------

Each power and ground pg_pin gets the well pin that holds the bulks of every
device whose channel reaches that rail. Bulks on more than one net are refused. A
rail that no device reaches gets none, which is VPWR in the two KAPWR cells, and
their KAPWR gets VPB because its pfets sit on VPB.

2.4 Declared isolation
----------------------

``cells/isolation.txt`` lists each isolation cell with its enable pin. For a
listed cell, discovery looks for the level of that pin at which every output no
longer depends on any other input. The output is then either constant (a clamp
to 0 or 1) or, for a latch, keeps its stored value (a hold). The cell is refused
when the pin is not an input, when it is the only input, when no level clamps
every output, or when both levels do. A cell that is not listed gets no
isolation attribute, however it clamps. The declared enables are given in the
following table with what discovery found.

.. list-table::
   :header-rows: 1

   * - Cell
     - Enable
     - Asserted at
     - Clamp
     - Data pin
   * - lpflow_inputiso1p_1
     - SLEEP
     - 1
     - X to 1
     - A
   * - lpflow_inputiso0n_1
     - SLEEP_B
     - 0
     - X to 0
     - A
   * - lpflow_isobufsrc_4
     - SLEEP
     - 1
     - X to 0
     - A
   * - lpflow_inputisolatch_1
     - SLEEP_B
     - 0
     - Q held
     - D

The netlist alone cannot name the enable of an AND or an OR, because each input
clamps the output. A declared A of lpflow_inputiso1p_1 is confirmed too (A at 1
clamps X to 1). The declaration decides, and the proof below shows only that the
clamp exists.

2.5 max_transition
------------------

Every pin carries ``max_transition`` equal to the header's default_max_transition
of the corner (1.5 ns at all three corners). The kit writes the same on its input
pins and values from 1.4942 ns to 1.5109 ns on its output pins, which the report
lists. max_capacitance is already the load at which the modelled output
transition reaches default_max_transition (README), so the two agree.

2.6 Rise and fall capacitance
-----------------------------

``rise_capacitance`` and ``fall_capacitance`` are the charge that the pin's
source delivers during its input ramp, divided by vdd. The charge after the ramp
ends is not counted. The conditions are fixed as the following table gives them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - input ramp
     - a straight line whose 20% to 80% time is the smallest index slew of the pin's
       kit grid (0.01 ns at all three corners, a 16.7 ps ramp)
   * - state
     - the first sensitising state of the pin's first arc, so that the output
       switches, or for a pin with no arc the first leakage state
   * - load on every output
     - the smallest index load of its arcs (0.5 fF)
   * - sequence
     - first edge at 100 ps, second edge 2 ns after the first ramp ends
   * - run
     - one session a cell in ``chelm sample``, every input pin a copy in one transient
   * - record
     - ``build/CORNER/samples/CELL.pin_capacitance.json``

The output of each copy must swing 90% of vdd in a sensitising state, and a
charge of the wrong sign, a missing or garbled measure fail the run. A latch
whose state holds a stored value is preset as in the toggle check.

3. Proof runs
=============

``chelm check lowpower --cells LIST --corner C --lib OUT`` first compares the
written attributes with discovery, the kit header and the capacitance record.
Then it runs every built cell of the corner as copies in one circuit and one
transient, so the corner pays one model load. The copies depend on discovery
alone, and the written power_down_function sets only what each copy is claimed to
show. A rail copy gives every pg pin a source of its own.

The copies of each cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 35 30

   * - Copy
     - Stimulus
     - Judged
   * - power rail off, wells held
     - each power pg pin ramped from vdd to 0 V, output driven high by a state
       from discovery, wells at their own sources
     - down or up by the written expression
   * - power rail off, well following
     - the same, with the rail's related_bias_pin (or the cell's one nwell) ramped
       along, and the current of the output's other power rails read at the end
     - reported only
   * - ground off
     - each ground pg pin raised from 0 V to vdd, output driven low, VNB held
     - down or up by the written expression
   * - parallel rails off
     - every power rail of a stage with several, together
     - down or up by the written expression
   * - clamp, data toggled
     - enable asserted, each data pin pulsed, other data pins low
     - within 10% of vdd of the clamp level
   * - clamp, data at vdd/2
     - enable asserted, each data pin held at vdd/2
     - within 10% of vdd of the clamp level

A held clamp runs each copy once for each stored value. The written expression
is evaluated with every rail on, which must give 0, and then with the copy's
rails turned off. A copy claimed down passes when its output leaves its driven
level by 10% of vdd or more within 1 ns of the ramp's end, and one claimed up
passes when it stays within 10% of vdd. An output that does not start within 10%
of vdd of its driven level fails, because the state is then another.

The timing of every copy is given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - rail ramp
     - 100 ps from 50 ps
   * - rail window
     - from 50 ps to 1 ns after the ramp ends (1.15 ns)
   * - data pulse
     - 100 ps edges at 50 ps and 650 ps
   * - clamp window
     - from 50 ps to the stop (1.25 ns)
   * - load on every output
     - the smallest index load of its arcs
   * - maximum step and tolerances
     - those of the arc decks (doc/arc_decks.rst)

Note that the wells are held in the gated runs. With the wells held, a powered
down output decays through subthreshold leakage and needs far longer than 1 ns
to cross 50% at 5 fF and more, so the judgement is a departure, not a level.
With the well following a power rail, the junctions of the devices on the other
rail become forward biased. The clamp runs show that the clamp exists, and cannot
show which of two clamping inputs a designer meant.

4. Results
==========

The proof runs were made on commit 944a490 with
``make lib check report CORNER=tt_025C_1v80`` for every cell of
``cells/lpflow6.txt``, and with
``make lib check report CORNER=ff_n40C_1v95 CELLS=cells/corner_sample.txt`` and the
same at ss_100C_1v60 for the cells of ``cells/corner_sample.txt``. Every proof
passed at every corner. The move of each output from its driven level in the
gated runs is given in the following table, in V and as a share of vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 20 20 20

   * - Cell
     - Copy
     - Claim
     - tt_025C_1v80
     - ff_n40C_1v95
     - ss_100C_1v60
   * - lpflow_clkinvkapwr_2
     - KAPWR off
     - down
     - 1.0095 (56.1%)
     - 1.1147 (57.2%)
     - 0.8837 (55.2%)
   * - lpflow_clkinvkapwr_2
     - VPWR off
     - up
     - 0.0000 (0.0%)
     - 0.0000 (0.0%)
     - 0.0000 (0.0%)
   * - lpflow_clkinvkapwr_2
     - VGND off
     - down
     - 1.0950 (60.8%)
     - 1.2481 (64.0%)
     - 0.8936 (55.9%)
   * - lpflow_inputiso1p_1
     - VPWR off
     - down
     - 0.9831 (54.6%)
     -
     -
   * - lpflow_inputiso1p_1
     - VGND off
     - down
     - 1.1333 (63.0%)
     -
     -
   * - lpflow_inputiso0n_1
     - VPWR off
     - down
     - 0.9835 (54.6%)
     -
     -
   * - lpflow_inputiso0n_1
     - VGND off
     - down
     - 1.1246 (62.5%)
     -
     -
   * - lpflow_isobufsrc_4
     - VPWR off
     - down
     - 0.9038 (50.2%)
     - 0.9988 (51.2%)
     - 0.7748 (48.4%)
   * - lpflow_isobufsrc_4
     - VGND off
     - down
     - 1.1327 (62.9%)
     - 1.2726 (65.3%)
     - 0.9598 (60.0%)
   * - lpflow_clkbufkapwr_8
     - KAPWR off
     - down
     - 1.0140 (56.3%)
     -
     -
   * - lpflow_clkbufkapwr_8
     - VPWR off
     - up
     - 0.0000 (0.0%)
     -
     -
   * - lpflow_clkbufkapwr_8
     - VGND off
     - down
     - 1.1128 (61.8%)
     -
     -
   * - lpflow_inputisolatch_1
     - VPWR off
     - down
     - 0.9866 (54.8%)
     - 1.0942 (56.1%)
     - 0.8686 (54.3%)
   * - lpflow_inputisolatch_1
     - VGND off
     - down
     - 1.3155 (73.1%)
     - 1.4887 (76.3%)
     - 1.1020 (68.9%)

The largest move of a clamped output was 1.7% of vdd (lpflow_isobufsrc_4, A
toggled, at ss_100C_1v60). With the data pin at vdd/2 no clamped output moved by
more than 0.1 mV. The latch held Q within 0.1 mV of either stored value while D
toggled.

The runs with the well following its rail are reported in the following table
with the current that KAPWR then supplies to the forward-biased junctions.

.. list-table::
   :header-rows: 1
   :widths: 22 22 20 20 20

   * - Cell
     - Copy
     - tt_025C_1v80
     - ff_n40C_1v95
     - ss_100C_1v60
   * - lpflow_clkinvkapwr_2
     - VPWR off, VPB following
     - Y moves 1.1089 V, KAPWR 9.77 mA
     - Y moves 1.4389 V, KAPWR 13.17 mA
     - Y moves 0.7218 V, KAPWR 5.709 mA
   * - lpflow_clkbufkapwr_8
     - VPWR off, VPB following
     - X moves 1.1089 V, KAPWR 32.56 mA
     -
     -

Two of these runs are compared with a hand-written deck of lpflow_clkinvkapwr_2 at
tt_025C_1v80 (``tests/cases/lowpower/``). With KAPWR off and the wells held, Y falls
to 0.7905 V in the check and 0.7903 V in the hand deck, and with VPWR off and VPB
following, to 0.6911 V in both while KAPWR supplies 9.770 mA in both
(``test_two_rail_runs_agree_with_a_hand_deck``).

A KAPWR cell therefore keeps its output only while its nwell stays at KAPWR's
level. The kit's related_bias_pin puts VPB with VPWR, and a flow that reads it so
would switch the well of an always-on cell off.

The measured rise and fall capacitance of each input is given in the following
table in fF, with the model ``capacitance`` beside it.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 16 16 16

   * - Cell
     - Pin
     - capacitance tt
     - rise, fall tt
     - rise, fall ff
     - rise, fall ss
   * - lpflow_clkinvkapwr_2
     - A
     - 4.4952
     - 3.9360, 3.6753
     - 4.1442, 3.8525
     - 3.6516, 3.4921
   * - lpflow_inputiso1p_1
     - A
     - 1.0901
     - 0.9074, 0.8270
     -
     -
   * - lpflow_inputiso1p_1
     - SLEEP
     - 1.0901
     - 0.9075, 0.8864
     -
     -
   * - lpflow_inputiso0n_1
     - A
     - 1.0901
     - 0.8355, 0.8807
     -
     -
   * - lpflow_inputiso0n_1
     - SLEEP_B
     - 1.0901
     - 0.9558, 0.8871
     -
     -
   * - lpflow_isobufsrc_4
     - A
     - 2.0564
     - 1.7444, 1.6834
     - 1.7847, 1.7364
     - 1.6998, 1.6348
   * - lpflow_isobufsrc_4
     - SLEEP
     - 8.2255
     - 7.0602, 6.6314
     - 7.3823, 6.8344
     - 6.7460, 6.3977
   * - lpflow_clkbufkapwr_8
     - A
     - 3.4173
     - 2.9489, 2.7956
     -
     -
   * - lpflow_inputisolatch_1
     - D
     - 1.3311
     - 1.1849, 1.0863
     - 1.2279, 1.1226
     - 1.1057, 1.0428
   * - lpflow_inputisolatch_1
     - SLEEP_B
     - 1.2353
     - 1.0447, 1.0038
     - 1.0920, 1.0378
     - 0.9953, 0.9652

Rise and fall differ by 2.4% to 9.7% at the written point, so a swap there would
move a value by less than 10%. The measurement is therefore compared with two
hand-written decks (``tests/cases/capacitance/``) on A of lpflow_inputiso1p_1 at the
index slew 0.0531329 ns, where rise is 1.0365 fF and fall 0.8465 fF in the
product's run and 1.0364 fF and 0.8467 fF in the hand decks
(``test_rise_and_fall_each_against_their_own_hand_deck``, bound 2%).

The written values at tt_025C_1v80 are 11% to 24% under the model capacitance,
which agrees with the settled charge of ``chelm check capacitance`` within 4.3% on
the first input of each cell. The charge that the Miller coupling of the switching output adds
after a 16.7 ps ramp is not counted. OpenSTA loads a driver with these values, and
the worst error of the timed paths (doc/paths.rst, bound 10%) moved from -3.14% in
the build of 27fcff3 to -4.83% at tt_025C_1v80, from +2.94% to -3.77% at
ff_n40C_1v95 and from +2.32% to -5.65% at ss_100C_1v60. The row
``lowpower:capacitance-window`` of the pending list keeps this open.

5. Attributes per cell
======================

The attributes written at every corner are given in the following table.
Each output's max_transition and every input's are 1.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 18 14 14 14 20

   * - Cell
     - power_down_function
     - always_on
     - is_isolation_cell
     - enable, data
     - related_bias_pin
   * - lpflow_clkinvkapwr_2
     - Y ``(!KAPWR+VGND)``
     - true
     - no
     - none
     - KAPWR VPB, VGND VNB
   * - lpflow_inputiso1p_1
     - X ``(!VPWR+VGND)``
     - no
     - true
     - SLEEP, A
     - VPWR VPB, VGND VNB
   * - lpflow_inputiso0n_1
     - X ``(!VPWR+VGND)``
     - no
     - true
     - SLEEP_B, A
     - VPWR VPB, VGND VNB
   * - lpflow_isobufsrc_4
     - X ``(!VPWR+VGND)``
     - no
     - true
     - SLEEP, A
     - VPWR VPB, VGND VNB
   * - lpflow_clkbufkapwr_8
     - X ``(!KAPWR+VGND)``
     - true
     - no
     - none
     - KAPWR VPB, VGND VNB
   * - lpflow_inputisolatch_1
     - Q ``(!VPWR+VGND)``
     - no
     - true
     - SLEEP_B, D
     - VPWR VPB, VGND VNB

OpenSTA and Yosys read the written library of every built corner with no
warning, and so does the committed test library
(``test_the_committed_library_carries_its_low_power_attributes``).

6. Differences from the kit
===========================

``chelm report arcs`` of the runs of section 4 lists the attribute differences
given in the following table. Every power_down_function, always_on and isolation
attribute of the six cells agrees with the kit's, compared as Boolean functions
where the text can differ.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Cells
     - Attribute
     - chelm, kit
     - Reason
   * - every cell
     - max_transition of the output pin
     - 1.5 ns, 1.4942 ns to 1.5109 ns
     - chelm writes the header's default_max_transition on every pin, which is
       the transition that sets max_capacitance. The kit's output values come
       from its own characterisation and are not derived here.
   * - lpflow_clkinvkapwr_2, lpflow_clkbufkapwr_8
     - related_bias_pin of KAPWR
     - VPB, none
     - The pfets on KAPWR sit on VPB, and the well-following run shows that the
       output is kept only while VPB stays with KAPWR.
   * - lpflow_clkinvkapwr_2, lpflow_clkbufkapwr_8
     - related_bias_pin of VPWR
     - none, VPB
     - No device reaches VPWR in these cells, so no bulk ties it to a well.

These are the only attribute differences on the five combinational cells. The
latch differs in max_transition of Q alone. The same report lists the arc
differences, which are the whens that chelm writes and the kit leaves out.

7. Cost
=======

The check runs one ngspice session a corner. On a build with an empty cache at
commit 944a490, ``chelm check lowpower`` took 26.6 s at tt_025C_1v80 (six cells,
20.0 ngspice core-seconds), 17.4 s at ff_n40C_1v95 and 18.7 s at ss_100C_1v60
(three cells, 11.6 and 13.7 core-seconds), run with ``taskset -c 2,3`` and
``CHELM_JOBS=2`` while other work used the other cores. A rerun from the cache
takes about 7 s, mostly Python imports. The capacitance sessions of ``chelm
sample`` add 50.8 ngspice core-seconds at tt_025C_1v80 and 25.0 and 24.3 at
ff_n40C_1v95 and ss_100C_1v60, shared over the pool's workers.

8. Limits
=========

The clamp proof cannot tell which of two clamping inputs is the enable, because
the declaration decides it (section 2.4). Pin-level always_on is not derived.
Rail kinds come from discovery's own pg table (VPWR, KAPWR, VGND, VPB, VNB), not
from a kit description, so a kit with other supply names such as VDD and VSS
needs that description first (``lowpower:rail-kinds``, phase 2). The written rise
and fall capacitance leave out the charge after the input ramp (section 4).
