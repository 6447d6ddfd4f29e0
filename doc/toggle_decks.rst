.. ---------------------------------------------------------------------------
.. toggle_decks.rst  Toggle check of the written whens
.. ---------------------------------------------------------------------------

==================
chelm toggle decks
==================

1. Design
=========

``chelm check toggle`` holds every written when to the cell's own response. Each
input of a cell is pulsed in every state of the other inputs, and each output must
swing where the written library claims an arc and stay at its rail where it claims
none. A table value never shows a when that is too wide, so sign-off alone would
not catch one that has lost a literal.

A cell and corner is one session holding one transient. The transient holds one
copy of the cell for each pulsed pin and state. Every copy starts from its own DC
operating point, and a latch that holds its value through the pulse has its
storage nets preset to the levels that discovery gives for the stored value by
a pull released at 2 ps (doc/arc_decks.rst). The stimulus and load are fixed, and the stop time is counted from them, so
no copy depends on the others or on the fitted drive. They are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - pulse start
     - 50 ps
   * - ramp, 0 to 100%, each edge
     - 100 ps
   * - settle after each edge
     - 2 ns
   * - stop
     - 4.25 ns (start plus two ramps and two settles)
   * - load on every output
     - 5 fF
   * - maximum step and tolerances
     - those of the arc decks (doc/arc_decks.rst)

Each output of each copy is measured with FIND at the pulse start, MAX and MIN
over the whole run. None of them needs a crossing, so a measure cannot fail for
want of an edge, and a missing value is an error of the run.

2. States and claims
====================

The whens are read from the written library, the merged ``chelm.lib`` of the
corner or the folder given by ``--lib``, not from discovery. Each timing group
that is not a constraint gives the when of its pair, and a group with no when
admits every state. The parser takes the Liberty operators in the order of the
following table, from the most binding, each group left to right.

.. list-table::
   :header-rows: 1

   * - Operator
     - Meaning
   * - ``!A``, ``A'``
     - not
   * - ``A^B``
     - exclusive or
   * - ``A&B``, ``A*B``, ``A B``
     - and (a blank between two operands)
   * - ``A|B``, ``A+B``
     - or

Parentheses, ``1`` and ``0`` are taken too. Two operands that touch without a
blank or an operator, an unknown character, an unclosed parenthesis and an empty
text are garbled.

The states of a pulsed pin are every assignment of the other inputs. A latch
holds through the pulse when the pulsed pin is its enable, which starts closed
and opens for the pulse, or when the enable is held closed beside it. A holding
state is taken once for each stored value, which the when reads as the latch's
state pin (Q). Where the latch is open, a when whose value turns on Q is refused.
The pulsed pin starts low, except the enable of a latch, which starts at its
closed level.

Each output in each state is judged by the rule of its claim, as the following
table gives. The swing of a non-arc is its largest distance from the rail that
its start is nearer.

.. list-table::
   :header-rows: 1

   * - Claim
     - States
     - Pass
   * - arc
     - states that the written when of the pair admits
     - MAX less MIN at least 90% of vdd
   * - non-arc
     - states that the written when excludes, and every state of an input and
       output pair with no discovered arc
     - MAX and MIN within 10% of vdd of one rail
   * - none
     - every state of an arc left out in ``omitted.json``
     - not judged, and the output says so

A holding latch must also start within 10% of vdd of its stored value, or the
preset did not hold and the copy's state is another one. A swing can exceed vdd,
because the output overshoots its rails through the gate-drain coupling of the
output stage under a 100 ps edge at 5 fF.

3. Failures
===========

Any of the following fails the check, with a line that names the cell and arc:

* a missing library, a missing or garbled ``omitted.json``, or a cell of the list
  that is neither in the library nor pending as ``cell:CELL/CORNER``,
* a when that cannot be parsed or names a pin that is no side input of its arc,
* a timing group of a pair that discovery does not list, or two of one pair,
* a discovered arc with no timing group that ``omitted.json`` does not leave out,
* a when that admits a state that discovery does not list for the arc,
* a state whose output misses the rule of its claim.

The faults found in the library are printed before the transient is started. The
states that the library can still be read for are simulated afterwards, so a
when that is too wide is also shown by the state that does not toggle.

4. Run at tt_025C_1v80
======================

The check was run on commit eeb1cb2 on the build of ``cells/lpflow6.txt`` at
tt_025C_1v80 with

    make toggle CORNER=tt_025C_1v80

and every claim passed. The states and claims of each cell are given in the
following table. The six transients took 25.2 ngspice core-seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - States toggled
     - Arc claims
     - Non-arc claims
     - Least arc swing
     - Largest non-arc swing
   * - lpflow_clkinvkapwr_2
     - 1
     - 1
     - 0
     - 108.2%
     - n/a
   * - lpflow_inputiso1p_1
     - 4
     - 2
     - 2
     - 106.9%
     - 0.0%
   * - lpflow_inputiso0n_1
     - 4
     - 2
     - 2
     - 107.5%
     - 0.1%
   * - lpflow_isobufsrc_4
     - 4
     - 2
     - 2
     - 110.6%
     - 1.5%
   * - lpflow_clkbufkapwr_8
     - 1
     - 1
     - 0
     - 110.2%
     - n/a
   * - lpflow_inputisolatch_1
     - 7
     - 3
     - 4
     - 102.3%
     - 0.4%

The latch gives the expected pattern. D pulsed with SLEEP_B low moves no Q for
either stored value, and SLEEP_B pulsed high moves Q only where D differs from
the stored value.

The check was also run at ss_100C_1v60 on the cells of
``cells/corner_sample.txt`` (``make check``) and at ff_n40C_1v95 on
lpflow_clkinvkapwr_2 and lpflow_isobufsrc_4, the only cells built at ff for that
run, and every claim passed. The least arc swing was 102.2% of vdd (the latch at
ss) and the largest non-arc swing 1.6% (isobufsrc_4 A with SLEEP=1 at ss).

5. Planted fault
================

``tests/faults/when_literal_dropped.patch`` drops the first literal of every
product in discovery's when writer, so both arcs of lpflow_isobufsrc_4 are
written with no when. Its [[fault]] entry in ``signoff/tt/chelm.toml`` rebuilds
that cell at tt_025C_1v80 and runs the toggle check on it. In a copy of the
project with the patch applied and the cell rebuilt, ``make toggle
CORNER=tt_025C_1v80 CELLS=cells/isobufsrc_4.txt`` ends with the lines below,
and it passes on the clean tree.

.. code-block:: text

   FAIL sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X SLEEP=1: admitted by the when, but X swings 2.2% of VDD, under 90%
   FAIL sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP-X A=0: admitted by the when, but X swings 1.1% of VDD, under 90%
   check toggle: FAIL

The entry's ``says`` is the fixed part of the first of these lines.
``signoff run signoff/tt/chelm.toml --only faults`` on the tt_025C_1v80 build of
every cell passed all three planted faults in 98 s, this one with the command's
exit status 2 and that line printed.
