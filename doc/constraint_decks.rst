.. ---------------------------------------------------------------------------
.. constraint_decks.rst  Latch setup, hold and pulse width by offset search
.. ---------------------------------------------------------------------------

======================
chelm constraint decks
======================

1. Design
=========

Setup, hold and minimum pulse width of a latch are measured directly in ngspice
and written as measured, not modelled. Each table entry and data edge is one
search over an offset. A round of a search is one transient holding eight
copies of the cell, one for each offset tried, and the first round carries a
ninth reference copy at a wide offset. The slews and offsets of every copy are
parameters of the session's circuit, so a round of every search of the cell runs
in as many sessions as the pool has workers, each with one model load.

The grid is the kit's constraint grid of the corner (index_1 the enable slew,
index_2 the data slew), indices only. Every ramp is a straight line whose 20% to
80% time is the index slew, and offsets, widths and delays are taken between
50% points. Q drives the smallest load of the kit's delay grid of Q. Each copy
starts from its DC operating point. A pulse-width copy starts closed, so its
storage nets are preset to the discovered levels of Q's old value by a pull that
is released at 2 ps (doc/arc_decks.rst). Setup and hold copies start open, so
their operating point is unique and they carry no preset, because at
ff_n40C_1v95 even a preset that agrees with the open latch sent ngspice to gmin
stepping. A pulse width is searched down to 1 ps, and where 1 ps already passes
(ff_n40C_1v95 at the slowest enable ramp, whose 50% points meet near the peak
of the pulse) 1 ps is written with no finer resolution.

2. Copies
=========

A larger offset passes in every search, and the following table gives the
stimulus and the pass rule of each kind.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Stimulus
     - Pass
   * - setup
     - data moves to the new value, its 50% point the offset before the closing
       edge of the enable
     - Q ends within 10% of vdd of the new value, and the delay from data to Q
       lies within 10% of the reference copy's
   * - hold
     - data moves to the new value the offset after the closing edge
     - Q never leaves its old value by more than 10% of vdd and ends there
   * - pulse width
     - enable closed, the latch preset to the value opposite data, then an
       enable pulse of the offset's width
     - Q ends at data, and the delay from the opening edge to Q lies within
       10% of the reference copy's

rise_constraint is data rising and fall_constraint data falling. Pulse width is
searched for both data levels and the wider width is written as rise_constraint.

Q's final value, its maximum and its minimum are measured with FIND, MAX and
MIN, which never fail. The delay targets a guard node that follows Q and steps
to Q's new rail 20 ps before Q is read, so a crossing always exists and one at
the step marks a copy with no edge or a late one. Such an offset fails and the
run does not. A non-zero exit, a missing measure or a reference copy that fails
its own rule is an error naming the copy.

3. Search
=========

The first bracket spans the larger 0 to 100% ramp plus 1 ns either side of zero
(a pulse width spans as much from 5 ps). Each round tries eight offsets spread
over the bracket, leaving out an end already judged, and the next bracket runs
from the greatest failing offset to the least passing offset above it. A round
in which no offset passes, or none fails, moves the bracket outward by its own
width, at most twice. Four rounds are run, and the least passing offset is
written with the last bracket's width as its resolution.

4. Results at tt_025C_1v80
==========================

The whole search of sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_025C_1v80 ran
168 transients in 8 sessions on two workers, 231 core-seconds and 121 s of wall
time (ConstraintSearch through search_constraints on a fresh build folder, on
commit 6126bcd, before the presets became released pulls and the width floor
1 ps). The
resolution is 1.4 ps at the widest bracket and 0.7 ps at the middle grid point,
whose values are given in the following table.

.. list-table::
   :header-rows: 1

   * - Constraint (enable and data slew 0.5 ns)
     - Data rising (ns)
     - Data falling (ns)
   * - setup_falling
     - -0.0629
     - 0.2303
   * - hold_falling
     - 0.0794
     - -0.1929
   * - min_pulse_width (high, data 1 and data 0)
     - 0.1171
     - 0.1652

Pulse width is taken between the 50% points of the enable, so a pulse narrower
than its ramp never reaches the rail. At 0.5 ns slew the written width of
0.165 ns is such a pulse.
