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

``rise_capacitance`` and ``fall_capacitance``, the loads with which OpenSTA times a
pin's driver, are delay-matched. The pin is driven from a 1 ps step through a
resistor R, and a linear capacitance C behind the same resistor would cross 50%
at R C ln 2 after the step, so the pin's own 50% time t50 gives
C = (t50 − 0.5 ps) / (R ln 2). R is chosen for each index slew s of the pin's kit
grid as s / (C_s ln 4), where C_s is the pin's settled charge (below), so that the
pin moves about as fast as behind a driver of output slew s.
``rise_capacitance`` is the value at the middle index slew (0.1225 ns at
tt_025C_1v80 and ff_n40C_1v95, 0.2236 ns at ss_100C_1v60) and
``fall_capacitance`` the value at the largest (1.5 ns and 5 ns).

A rising pin's value grows with slew, because at a slow edge the Miller charge of
its switching output arrives before the pin's 50% point, and the middle of the
grid is taken. A falling pin takes most of that charge after 50%, so its value
changes little with slew, while the charge leaves a tail on the net that slows
the next stage. The largest value of the edge, at the slowest slew, writes a
falling pin up to 4.5% heavier than at the middle slew, and one-stage drivers of
falling pins time up to 5.3% slow (chelm timed paths, section 5). No NLDM load
carries the tail itself. The tables are made with the library's driver
waveform (chelm arc decks, section 1.3), whose own tail gives the next stage
most of that slowing. The rest remains, because the net's 20% to 80% time is
longer than that of a linear load of the written value, and a chain of
inverters at fanout 8 times up to 8% fast. The pair of index slews was chosen
on the selection chains of ``doc/pin_load_selection.py``, which are not timed
paths and use their own slews and loads, by the largest error over the three
corners, when the tables were still made with straight ramps. With the driver
waveform the chains pick another pair, which fails the timed paths (section 4),
so the written pair now rests on the ramp-made choice and on the path check
that judges it.

The settled charge C_s is the charge that the pin's source delivers from the
start of a fast ramp until every output of the cell has settled, divided by vdd.
It depends on the end states alone (the model cards carry no gate current), so
rise and fall agree within 2.2%. It sets R and is kept in the record. The
conditions of both runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - settled charge
     - a straight ramp whose 20% to 80% time is the smallest index slew of the
       pin's kit grid (0.01 ns, a 16.7 ps ramp), windows from the start of each
       ramp to 2 ns after its end, first edge at 100 ps
   * - delay-matched value
     - a 1 ps step through R at each of the seven index slews, both edges in each
       copy, the second 2 ns plus 8 R C_s after the first
   * - state
     - the first sensitising state of the pin's first arc, so that the output
       switches, or for a pin with no arc the first leakage state
   * - load on every output
     - the smallest index load of its arcs (0.5 fF)
   * - run
     - two sessions a cell in ``chelm sample``, every input pin (and every index
       slew) a copy in one transient
   * - record
     - ``build/CORNER/samples/CELL.pin_capacitance.json``, with the settled
       charge, the value and pin slew at each index slew, and the two written

Every output must lie within 0.5% of vdd of a rail at the end of each window. In
a sensitising state an output must swing 90% of vdd and end each window on the
other rail, because a Miller kick alone can carry the swing past 90%. A pin that
crosses 50% before its step, a charge of the wrong sign, a missing or garbled
measure fail the run, and a record whose written values do not follow from its
delay-matched ones fails when the library is written. A latch whose state holds
a stored value is preset as in the toggle check. signoff compares the model
``capacitance`` attribute, not these two, with its own charge over swing.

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

The rise and fall capacitance of each input, from builds of commit 3b28228 with the
same commands for every cell at each corner, is given in the following table in
fF. The settled charge beside it sets the resistors of the delay-matched runs.

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 18 18 18

   * - Cell
     - Pin
     - settled tt
     - written tt
     - written ff
     - written ss
   * - lpflow_clkinvkapwr_2
     - A
     - 4.4952, 4.4950
     - 4.7776, 3.4127
     - 5.2143, 3.5415
     - 4.4359, 3.4583
   * - lpflow_inputiso1p_1
     - A
     - 1.0902, 1.0902
     - 0.9522, 0.9230
     - 1.0771, 0.9542
     - 0.8866, 0.8894
   * - lpflow_inputiso1p_1
     - SLEEP
     - 1.0770, 1.0770
     - 0.9537, 0.9298
     - 1.0375, 0.9748
     - 0.8971, 0.8966
   * - lpflow_inputiso0n_1
     - A
     - 1.0902, 1.0902
     - 0.9380, 0.9310
     - 1.0165, 0.9701
     - 0.8862, 0.8933
   * - lpflow_inputiso0n_1
     - SLEEP_B
     - 1.0720, 1.0525
     - 0.9943, 0.9292
     - 1.1131, 0.9664
     - 0.8899, 0.8920
   * - lpflow_isobufsrc_4
     - A
     - 2.0564, 2.0564
     - 1.9246, 1.6751
     - 2.0471, 1.7344
     - 1.8507, 1.6432
   * - lpflow_isobufsrc_4
     - SLEEP
     - 8.1022, 8.1023
     - 7.8094, 6.7120
     - 8.5640, 6.9119
     - 7.4270, 6.7132
   * - lpflow_clkbufkapwr_8
     - A
     - 3.4173, 3.4173
     - 3.3694, 2.6671
     - 3.5793, 2.7677
     - 3.2238, 2.6329
   * - lpflow_inputisolatch_1
     - D
     - 1.2940, 1.2746
     - 1.2897, 1.1005
     - 1.3878, 1.1368
     - 1.1730, 1.0857
   * - lpflow_inputisolatch_1
     - SLEEP_B
     - 1.2354, 1.2354
     - 1.1342, 1.0311
     - 1.2516, 1.0657
     - 1.0625, 1.0050

The settled charge of each edge agrees with the other within 2.2% and lies within
4.3% of the model ``capacitance``, which ``chelm check capacitance`` compares with
its own settled-charge run. The written values lie from 0.76 to 1.06 of the
settled charge at tt_025C_1v80, rise and fall apart by up to 40% (A of
clkinvkapwr_2).

The measurement is compared with two hand-written decks (``tests/cases/capacitance/``)
on A of lpflow_clkinvkapwr_2 at tt_025C_1v80, each behind the product's resistor
at the slew its edge is written at (19654 Ω for the rise, 240717 Ω for the fall).
They give 4.7789 fF and 3.4125 fF against 4.7773 fF and 3.4127 fF in the product's
run, and a linear capacitor of the product's value behind the same resistor crosses
50% within 0.03 ps of the pin (165.60 ps and 669.88 ps). The test
(``test_the_delay_matched_edges_against_their_own_hand_deck``) holds both within 1%,
where a swap of the edges would lie 40% away and the settled charge 32% from the
fall. The settled
charge keeps its own two hand decks on A of lpflow_inputiso1p_1
(``test_rise_and_fall_each_against_their_own_hand_deck``).

The delay-matched value at each index slew of tt_025C_1v80, over the settled
charge, is given in the following table from the same builds.

.. list-table::
   :header-rows: 1
   :widths: 26 8 9 9 9 9 9 9 9

   * - Pin
     - Edge
     - 0.01
     - 0.0231
     - 0.0531
     - 0.122
     - 0.282
     - 0.651
     - 1.5
   * - clkinvkapwr_2 A
     - rise
     - 0.768
     - 0.881
     - 0.983
     - 1.063
     - 1.113
     - 1.190
     - 1.287
   * - clkinvkapwr_2 A
     - fall
     - 0.672
     - 0.705
     - 0.727
     - 0.740
     - 0.748
     - 0.755
     - 0.759
   * - inputiso1p_1 A
     - rise
     - 0.769
     - 0.801
     - 0.830
     - 0.873
     - 0.937
     - 0.994
     - 1.105
   * - inputiso1p_1 A
     - fall
     - 0.780
     - 0.799
     - 0.818
     - 0.832
     - 0.840
     - 0.844
     - 0.847
   * - inputiso1p_1 SLEEP
     - rise
     - 0.816
     - 0.848
     - 0.866
     - 0.886
     - 0.922
     - 0.973
     - 1.065
   * - inputiso1p_1 SLEEP
     - fall
     - 0.818
     - 0.829
     - 0.839
     - 0.845
     - 0.849
     - 0.855
     - 0.863
   * - inputiso0n_1 A
     - rise
     - 0.794
     - 0.813
     - 0.832
     - 0.860
     - 0.903
     - 0.947
     - 1.045
   * - inputiso0n_1 A
     - fall
     - 0.768
     - 0.795
     - 0.819
     - 0.836
     - 0.846
     - 0.851
     - 0.854
   * - inputiso0n_1 SLEEP_B
     - rise
     - 0.828
     - 0.840
     - 0.865
     - 0.928
     - 1.002
     - 1.034
     - 1.045
   * - inputiso0n_1 SLEEP_B
     - fall
     - 0.845
     - 0.857
     - 0.865
     - 0.872
     - 0.877
     - 0.880
     - 0.883
   * - isobufsrc_4 A
     - rise
     - 0.903
     - 0.909
     - 0.919
     - 0.936
     - 0.965
     - 0.998
     - 1.045
   * - isobufsrc_4 A
     - fall
     - 0.785
     - 0.792
     - 0.799
     - 0.804
     - 0.809
     - 0.811
     - 0.815
   * - isobufsrc_4 SLEEP
     - rise
     - 0.828
     - 0.870
     - 0.911
     - 0.964
     - 1.016
     - 1.069
     - 1.252
   * - isobufsrc_4 SLEEP
     - fall
     - 0.763
     - 0.787
     - 0.800
     - 0.806
     - 0.811
     - 0.818
     - 0.828
   * - clkbufkapwr_8 A
     - rise
     - 0.948
     - 0.955
     - 0.967
     - 0.986
     - 1.013
     - 1.046
     - 1.076
   * - clkbufkapwr_8 A
     - fall
     - 0.756
     - 0.762
     - 0.766
     - 0.770
     - 0.774
     - 0.777
     - 0.780
   * - inputisolatch_1 D
     - rise
     - 0.822
     - 0.890
     - 0.937
     - 0.997
     - 1.048
     - 1.067
     - 1.088
   * - inputisolatch_1 D
     - fall
     - 0.814
     - 0.824
     - 0.829
     - 0.834
     - 0.839
     - 0.849
     - 0.863
   * - inputisolatch_1 SLEEP_B
     - rise
     - 0.842
     - 0.856
     - 0.880
     - 0.918
     - 0.968
     - 1.013
     - 1.111
   * - inputisolatch_1 SLEEP_B
     - fall
     - 0.786
     - 0.800
     - 0.813
     - 0.822
     - 0.827
     - 0.831
     - 0.835

A falling pin loads its driver as 0.67 to 0.88 of its settled charge and changes
little with slew, because most of its Miller charge arrives after it has passed
50%. A rising pin's value grows with slew, from 0.77 to 0.95 at 0.01 ns to 1.05 to
1.29 at 1.5 ns, with the output at the smallest index load. With 10 fF on the
output the top of that range falls (isobufsrc_4 SLEEP from 1.25 to 1.09), while at
the written points the value moves by 3.3% at most. The written pair of index
slews is that of section 2.6, chosen by ``doc/pin_load_selection.py`` on the
builds of 3b28228. Over its six selection chains and 49 pairs of index slews,
the middle slew for a rise and the largest for a fall gave the smallest worst
error, 9.11% (path_sel5 at ss_100C_1v60), against 9.94% for the middle slew for
both edges. The same script on the driver-waveform builds of 222f414 picks the
third index slew for a rise and the fourth for a fall (worst 4.32%, path_sel5 at
ss_100C_1v60), against 4.76% for the written pair. Written with that pair, the
libraries fail the timed paths at every corner (−11.99% on path_in16 at
tt_025C_1v80, −10.97% on path_in12 at ff_n40C_1v95 and −12.59% on path_in16 at
ss_100C_1v60), because no selection chain holds a heavy net of falling pins
with a weak stage after it. The written pair was kept, and the timed paths lie
within −7.99% and +8.49% at every corner (chelm timed paths, section 5).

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
takes about 7 s, mostly Python imports. In the build of 3b28228 at tt_025C_1v80
(six cells) the settled-charge sessions of ``chelm sample`` took 25.4 ngspice
core-seconds and the delay-matched sessions 51.2, and in builds of the corner
sample at ff_n40C_1v95 and ss_100C_1v60 11.1 and 34.0, and 12.2 and 40.3, shared
over the pool's workers.

8. Limits
=========

The clamp proof cannot tell which of two clamping inputs is the enable, because
the declaration decides it (section 2.4). Pin-level always_on is not derived.
Rail kinds come from discovery's own pg table (VPWR, KAPWR, VGND, VPB, VNB), not
from a kit description, so a kit with other supply names such as VDD and VSS
needs that description first (``lowpower:rail-kinds``, phase 2). The settle checks
of the pin capacitance runs read the outputs alone, not the inner nodes of a cell.
