.. ---------------------------------------------------------------------------
.. pin_energy_decks.rst  Input pin energy decks
.. ---------------------------------------------------------------------------

========================
chelm input pin energy
========================

1. Design
=========

The input pin energy of a pin is the internal energy of one of its own edges in a
state where no output switches. It is measured directly at every slew of the
pin's index and written as measured, a 1-D table for each edge, not modelled.
``chelm sample`` runs the decks beside the leakage deck and prints the energy of
every pin at the middle slew.

A cell and corner is one session (``src/chelm/pin_energy.py``), cached like every
deck. Its circuit holds one copy of the cell for each input pin and quiet state.
Each copy has a source of its own on every supply and well pin at VDD (VPWR,
KAPWR, VPB), and its toggled pin has a source of its own. The ground and p-well
pins are tied to node 0, because they carry no energy. Each copy has a twin with
the toggled pin held at the level it reaches after its first edge, on sources of
its own too, which gives the leakage of that state. A copy that holds a latch
value has its storage nets preset by the released pull of the arc decks
(doc/arc_decks.rst), and so does its twin where the latch still holds.

Each run of the session is one index slew. In it the pin of every copy makes one
edge and then the other, each a straight ramp whose 20% to 80% time is the slew.
The timing of a run is given in the following table, in which the ramp is the
slew over 0.6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - first edge begins (t1)
     - 100 ps
   * - second edge begins (t3)
     - t1 plus one ramp plus 2 ns
   * - second window ends (t5)
     - t3 plus one ramp plus 2 ns
   * - stop
     - t5 plus 5 ps, rounded up to 10 ps
   * - load on every output
     - 5 fF
   * - maximum step and tolerances
     - those of the arc decks (doc/arc_decks.rst)

The pin starts low, except the enable of a latch, which starts closed, so every
pin of the six cells rises first.

2. Index slews
==============

The slews are the index_1 of the kit's ``power_inputs`` tables of the pin at the
corner, where the kit Liberty has them. Otherwise they are the index_1 of the
kit's delay tables of an arc from the pin. Only indices are read. Every input pin
of the six cells that has a quiet state has power_inputs tables in the kit, at
seven slews at each of the three corners.

3. Quiet states
===============

A state of a pin is a level of each other input and, where a latch holds through
the toggle, a stored value. A latch holds when the toggled pin is its enable or
when its enable is held closed. A state is quiet when no arc from the pin lists
it among its sensitising states in discovery. The when of a state names the other
inputs in the cell's order and the stored value last as Q, as the leakage whens
do (for example ``!SLEEP_B&Q``).

Where a pin has several quiet states, each is measured, and the state of largest
rise plus fall energy at the middle slew is written. States within 0.0001 pJ of
the largest (a tenth of the energy bound's floor) count as equal, and the first
of them in discovery's order is taken, so that measurement noise does not pick
the state. A pin with no quiet state gets no input energy, and the record and the
printout give the outputs that every state switches.

4. Energy of an edge
====================

The internal energy of an edge is the energy drawn from every supply source of
the copy over the edge's window, less the leakage over that window. The first
window runs from t1 to t3 and the second from t3 to t5. No output switches, so
no load term is taken. The leakage of the state before an edge counts up to the
middle of its ramp and that of the state after it from there on. The start
state's leakage is read from the copy 5 ps before its first edge, and the other
state's from the twin at the same time. Both are operating points, because the
supply current of a transient rings by tens of nA from one time point to the
next, which over a 2 ns window is 0.0001 pJ.

The checks of a copy are listed in the following table. A failed check is an
error that names the cell, slew, pin and state, and no record of the cell is
written.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - every output starts near a rail and stays there over both windows
     - 10% of VDD
   * - a latch output starts at the stored value of its state
     - 10% of VDD
   * - energy less leakage in the last 200 ps of each window
     - 0.0001 pJ
   * - every measure present and a finite number
     - none missing

5. Record and Liberty groups
============================

Each cell has a record ``build/CORNER/samples/CELL.pin_energy.json`` holding every
input pin once. The fields of a pin are given in the following table.

.. list-table::
   :header-rows: 1

   * - Field
     - Holds
   * - state, when
     - the chosen quiet state and its when, or null
   * - reason
     - why a pin has no state (only where state is null)
   * - slews, slews_from
     - the index slews in ns and the kit tables they came from
   * - rise_power, fall_power
     - energy of the pin's rise and fall edge in pJ at each slew
   * - rule, candidates
     - the choice rule and every quiet state with its energies

``pin_energy.input_power`` reads the record, fails on a missing or garbled one,
and returns for each input pin a list of internal_power groups, empty where the
pin has no quiet state. A group holds when, related_pg_pin (the pin's
related_power_pin, given only in a cell with KAPWR), index_1, rise_power and
fall_power. The Liberty writer adds these groups to each input pin.

6. Run at tt_025C_1v80
======================

The following table gives the energies at the middle slew (0.122474 ns) of the
run ``chelm sample --cells lpflow6.txt --corner tt_025C_1v80`` on commit
413f4ca. The 28 runs of
the four sessions took 31.4 ngspice core-seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - When
     - Quiet states
     - Rise (pJ)
     - Fall (pJ)
   * - clkinvkapwr_2
     - A
     - none (every state switches Y)
     - 0
     -
     -
   * - clkbufkapwr_8
     - A
     - none (every state switches X)
     - 0
     -
     -
   * - inputiso1p_1
     - A
     - SLEEP
     - 1
     - -0.000517
     - 0.000517
   * - inputiso1p_1
     - SLEEP
     - A
     - 1
     - -0.001328
     - 0.001332
   * - inputiso0n_1
     - A
     - !SLEEP_B
     - 1
     - -0.001369
     - 0.001728
   * - inputiso0n_1
     - SLEEP_B
     - !A
     - 1
     - -0.001387
     - 0.001386
   * - isobufsrc_4
     - A
     - SLEEP
     - 1
     - 0.005422
     - 0.016520
   * - isobufsrc_4
     - SLEEP
     - !A
     - 1
     - -0.012740
     - 0.012782
   * - inputisolatch_1
     - D
     - !SLEEP_B&!Q
     - 2
     - -0.002063
     - 0.002065
   * - inputisolatch_1
     - SLEEP_B
     - !D&!Q
     - 2
     - 0.004013
     - 0.007706

A rising input returns charge to the supplies through the gate and junction
capacitance of its devices, and the falling edge draws it again, so where no
inner stage switches the two edges are nearly equal and opposite. The rise plus
fall energy is under 0.00005 pJ for A and SLEEP of inputiso1p_1, SLEEP_B of
inputiso0n_1, D of the latch and SLEEP of isobufsrc_4 (A of inputiso1p_1, all of
it drawn from the n-well VPB, sums to 1e-8 pJ). A comparison of such a sum within
a factor holds two numbers near zero. Only A of inputiso0n_1 (0.00036 pJ),
SLEEP_B of the latch (0.0117 pJ) and A of isobufsrc_4 (0.0219 pJ) switch an
inner stage.

In both states of the latch's D the sums differ by under 0.00001 pJ, and the
first state in order is written. In the two states of SLEEP_B they differ by
0.00009 pJ, inside the band too, and the first state is written.

The sessions of ff_n40C_1v95 and ss_100C_1v60 (28 runs each) passed every check
of section 4 when ``sample_pin_energy`` was called on its own. Their records are
not quoted here.

7. Tests
========

The tests of ``tests/test_pin_energy.py`` are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Holds
   * - quiet states of made-up records
     - isolation cell, inverter (none), latch, a pin with no arc
   * - choice of state
     - unequal energies in both orders, just inside and just over the tie band, none
   * - energy of a synthetic copy
     - leakage on both sides of each ramp, a pin that starts high, a missing supply
   * - limits
     - window tail and output swing just under and just over, a latch at the other value
   * - record
     - the groups, related_pg_pin with KAPWR only, a missing and eleven garbled records
   * - direct deck
     - A of inputiso1p_1 with SLEEP high at tt_025C_1v80 within 2% of
       ``tests/cases/energy/inputiso1p_a_sleep_high.sp`` (1 ps step, 3 ns settle)
   * - switched output
     - A of inputiso1p_1 with SLEEP low fails on X
