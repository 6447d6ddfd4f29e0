.. ---------------------------------------------------------------------------
.. paths.rst  Timed paths: OpenSTA against ngspice
.. ---------------------------------------------------------------------------

=================
chelm timed paths
=================

1. Design
=========

``chelm check paths`` times whole chains of written cells in OpenSTA and runs the
same chains at transistor level in ngspice. The worst difference of path delay,
(STA − ngspice) / ngspice, must be 10% or less at every built corner. This is an
accuracy gate of the specification, so it fails CI when missed and never stands
in signoff/pending.

The chains are structural Verilog in sta/paths.v. Each runs from one input port
to one output port, and every side input is tied to the level that the written
when of the timed arc gives. An instance whose output no instance reads and no
port takes is a side load of the net on its input. It lies on no path, but loads
its net as a pin of the library does, so that a net can carry a fanout of four or
eight pins that switch with it. A side load needs a unate arc from that input,
ties that give a state of the arc's when, and a latch's enable tied open. One on
an input port, which only the ideal ramp would drive, is refused, as is a side
load on a latch enable, which would need a preset.

Every net between two stages carries a fixed stimulus wire from sta/wires.csv,
and the output of a side load may carry one. chelm writes these wires once as
SPEF (IEEE 1481, fF, ohm and ns) into build/CORNER/paths/paths.spef, and both
OpenSTA (read_spef) and the ngspice decks take their R and C from that file. The
next stage sits at the far end of its wire, and each side load of the net is
joined to that node by a 1 mΩ resistor. A lumped wire joins its two pins by the
same resistor, because OpenSTA leaves a load pin's capacitance out of the
driver's load where the pin is on no resistor.

Every path is timed at each input slew and end load of sta/stimulus.csv, for each
input edge that it passes. The slews are 0.015, 0.12 and 1.2 ns (20% to 80%, near
the small, middle and large end of the kit's index grids) and the loads 0.001 and
0.1 pF.

2. Paths
========

The following table gives the fourteen chains. Paths 4 to 7 and 10 to 12 hold
only the cells of the corner sample, so that ff_n40C_1v95 and ss_100C_1v60, where
CI builds the sample alone, have paths to time. In paths 6 to 9, 13 and 14 every
net between two stages carries the next stage and three or seven side loads, each
a copy of the next stage's cell and pin tied to the same state. In paths 10 to 14
the output port's net carries four or eight side loads beside the end load, so
that a driver whose load is mostly input pins ends the path.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Path
     - Stages (arc, tied side inputs)
     - Edges
   * - path_in1
     - clkinvkapwr_2 A-Y, inputiso1p_1 A-X (SLEEP 0), inputiso0n_1 A-X
       (SLEEP_B 1), isobufsrc_4 A-X (SLEEP 0), clkbufkapwr_8 A-X,
       inputisolatch_1 D-Q (SLEEP_B 1)
     - rise, fall
   * - path_in2
     - inputiso1p_1 SLEEP-X (A 0), inputiso0n_1 SLEEP_B-X (A 1), isobufsrc_4
       SLEEP-X (A 1), clkinvkapwr_2 A-Y
     - rise, fall
   * - path_in3
     - clkbufkapwr_8 A-X, inputisolatch_1 SLEEP_B-Q (D 1, Q stored 0),
       clkinvkapwr_2 A-Y, inputiso1p_1 A-X (SLEEP 0)
     - rise
   * - path_in4
     - clkinvkapwr_2 A-Y, isobufsrc_4 A-X (SLEEP 0), inputisolatch_1 D-Q
       (SLEEP_B 1), clkinvkapwr_2 A-Y, isobufsrc_4 SLEEP-X (A 1)
     - rise, fall
   * - path_in5
     - clkinvkapwr_2 A-Y, clkinvkapwr_2 A-Y, inputisolatch_1 SLEEP_B-Q (D 1, Q
       stored 0), isobufsrc_4 A-X (SLEEP 0)
     - rise
   * - path_in6
     - clkinvkapwr_2 A-Y, isobufsrc_4 SLEEP-X (A 1), clkinvkapwr_2 A-Y, each net
       at fanout 8, the inverter copies driving 10 fF each
     - rise, fall
   * - path_in7
     - clkinvkapwr_2 A-Y, isobufsrc_4 A-X (SLEEP 0), inputisolatch_1 D-Q
       (SLEEP_B 1), clkinvkapwr_2 A-Y, each net at fanout 4
     - rise, fall
   * - path_in8
     - clkinvkapwr_2 A-Y, clkbufkapwr_8 A-X, inputiso1p_1 A-X (SLEEP 0), each net
       at fanout 8, the buffer copies driving 10 fF each
     - rise, fall
   * - path_in9
     - inputiso0n_1 SLEEP_B-X (A 1), isobufsrc_4 SLEEP-X (A 1), inputiso0n_1 A-X
       (SLEEP_B 1), inputiso1p_1 SLEEP-X (A 0), each net at fanout 4
     - rise, fall
   * - path_in10
     - clkinvkapwr_2 A-Y, four clkinvkapwr_2 A pins on the output
     - rise, fall
   * - path_in11
     - clkinvkapwr_2 A-Y, eight clkinvkapwr_2 A pins on the output
     - rise, fall
   * - path_in12
     - clkinvkapwr_2 A-Y, eight isobufsrc_4 SLEEP pins (A 1) on the output
     - rise, fall
   * - path_in13
     - clkinvkapwr_2 A-Y, inputiso1p_1 A-X (SLEEP 0), the inner net at fanout 8
       and eight clkinvkapwr_2 A pins on the output
     - rise, fall
   * - path_in14
     - clkinvkapwr_2 A-Y, inputiso1p_1 A-X (SLEEP 0), the inner net at fanout 4
       and four clkinvkapwr_2 A pins on the output
     - rise, fall

Paths 3 and 5 pass the latch's enable arc, so only a rising input edge reaches
their output. A falling SLEEP_B closes the latch and Q holds.

The wires are given in sta/wires.csv, one row a net: a lumped C, a resistive π
(C/2, R, C/2) or an RC ladder of equal sections. Between stages R lies from 120
to 700 Ω and C from 1 to 9 fF, and the side-load outputs of paths 6 and 8 carry
10 fF each. Those of paths 10 to 14 are open. A row whose net holds * or ? gives every side-load output that it
matches the same wire and matches no net between stages. A side load's output
with no row is left open. The buffer of path 8 drives eight A pins of
inputiso1p_1, a fast edge, and the weak inputiso0n_1 at the start of path 9
drives four SLEEP pins of isobufsrc_4 behind a π wire, a slow one.

3. OpenSTA
==========

sta/paths.tcl reads the written library of the corner, the Verilog and the
SPEF, sets the input transition and the output load, and reports the arrival and
slew at each path end for each input edge, with eight digits. It then writes SDF
with six digits, reads it back in a second run on the same netlist, and reports
the same paths again. The two arrivals must agree within half the last written
digit times the arcs on the path, plus half the last reported digit for each of
the two reports. The wires' INTERCONNECT entries are written as 0 and round
nothing. Any line with a warning or an error, a missing
endpoint, an unparsed report line, a non-zero exit or a time-out fails the check.

OpenSTA 3.1.0 carries no slew across a latch's D to Q arc, so with SLEEP_B tied
high every stage after Q would see a zero slew. In OpenSTA alone the tie on the
enable of such a latch is replaced by a clock that opens it before the data
arrives, and the data passes the open latch by time borrowing. Q's slew then
comes from the enable arc's tables. The ngspice deck keeps the tie.

4. ngspice
==========

The same chains are run from the plain netlists, each copy from its own DC
operating point, with the SPEF's resistors and capacitors, a straight input ramp
whose 20% to 80% time is the slew, the end load as a capacitor, and the
library's thresholds (50% delay, 20% to 80% slew). A latch stage whose enable
starts closed is preset by the released pull of the arc decks
(doc/arc_decks.rst). A session holds the copies of one path, at most six and at
most 36 cells, because one circuit of all 48 copies of paths 1 to 5 at
tt_025C_1v80 took 506 core-seconds on one core against 137 core-seconds split
this way, with the same delays to about 2 fs. The side loads of a copy run in its
circuit with their ties, so each fanout path holds two copies a session.

Each copy's output must lie within 0.5% of vdd of its rail at the end of its
window, which is the ramp's end plus 0.3 ns a stage and 40 ns a pF of end load.
Each side load on the output port's net adds 10 fF to the end load, more than the
written rise or fall capacitance of any input (8.6 fF at most), because the last
stage drives it together with the end load. Side loads on inner nets add nothing,
so a chain whose heavy fanout lies on an inner net and whose later stages are
fast can outrun its window, and then fails by name. With eight inverter inputs on
the output of path 11 and 0.3 ns for its one stage, the output stood at 0.013 V
at the window's end.

A path whose cells all lie in the cell list of the corner (``--cells``, the list
that ``make`` builds) must be timed, so a cell that the library lacks fails the
check there rather than taking its paths out of the gate. A path with a cell
outside the list is named and left out.

5. Results
==========

The figures below come from builds of commit 737c801 with ``make lib`` and ``make
check report`` at each corner (tt_025C_1v80 on four cores, ff_n40C_1v95 and
ss_100C_1v60 on two), whose ``chelm check paths`` printed every path, slew, load
and edge. The following table gives the worst error and the slowest path of each
corner. At ff_n40C_1v95 and ss_100C_1v60 CI builds the corner sample only, so
paths 1 to 3, 8 and 9 are left out there for want of their cells. The
core-seconds count every path session, those of paths 1 to 5 taken from the
cache of an earlier run of the same decks on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 16 34 30 20

   * - Corner
     - Worst error (path, edge, slew, load)
     - Slowest path, STA and ngspice
     - ngspice core-seconds
   * - tt_025C_1v80
     - +7.76%, path_in8 rise, 1.2 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 1.6764 ns and 1.6596 ns
     - 583.9
   * - ff_n40C_1v95
     - +6.57%, path_in7 rise, 1.2 ns, 0.001 pF
     - path_in6 fall at 1.2 ns and 0.1 pF, 0.9115 ns and 0.9295 ns
     - 292.3
   * - ss_100C_1v60
     - +5.22%, path_in7 rise, 1.2 ns, 0.001 pF
     - path_in6 rise at 1.2 ns and 0.1 pF, 1.8396 ns and 1.8555 ns
     - 201.2

The following table gives every path at tt_025C_1v80 at the middle slew
(0.12 ns), delays in ns.

.. list-table::
   :header-rows: 1

   * - Path
     - Edge
     - Load (pF)
     - STA
     - ngspice
     - Error
   * - path_in1
     - rise
     - 0.001 / 0.1
     - 0.8112 / 1.2066
     - 0.8138 / 1.2100
     - −0.32% / −0.28%
   * - path_in1
     - fall
     - 0.001 / 0.1
     - 0.6213 / 1.3642
     - 0.6369 / 1.3797
     - −2.45% / −1.12%
   * - path_in2
     - rise
     - 0.001 / 0.1
     - 0.3679 / 0.6143
     - 0.3661 / 0.6150
     - +0.47% / −0.12%
   * - path_in2
     - fall
     - 0.001 / 0.1
     - 0.5253 / 0.7940
     - 0.5244 / 0.8079
     - +0.17% / −1.72%
   * - path_in3
     - rise
     - 0.001 / 0.1
     - 0.5069 / 0.8674
     - 0.5101 / 0.8709
     - −0.63% / −0.40%
   * - path_in4
     - rise
     - 0.001 / 0.1
     - 0.6034 / 0.6884
     - 0.5988 / 0.6885
     - +0.77% / −0.02%
   * - path_in4
     - fall
     - 0.001 / 0.1
     - 0.5292 / 0.9098
     - 0.5352 / 0.9178
     - −1.12% / −0.88%
   * - path_in5
     - rise
     - 0.001 / 0.1
     - 0.4087 / 0.7909
     - 0.4109 / 0.7934
     - −0.54% / −0.32%
   * - path_in6
     - rise
     - 0.001 / 0.1
     - 0.5315 / 0.8500
     - 0.5324 / 0.8706
     - −0.16% / −2.37%
   * - path_in6
     - fall
     - 0.001 / 0.1
     - 0.3770 / 0.6320
     - 0.3760 / 0.6392
     - +0.26% / −1.12%
   * - path_in7
     - rise
     - 0.001 / 0.1
     - 0.5948 / 0.8597
     - 0.5743 / 0.8537
     - +3.57% / +0.69%
   * - path_in7
     - fall
     - 0.001 / 0.1
     - 0.5009 / 0.8153
     - 0.5219 / 0.8473
     - −4.02% / −3.78%
   * - path_in8
     - rise
     - 0.001 / 0.1
     - 0.4203 / 0.7808
     - 0.4119 / 0.7728
     - +2.04% / +1.03%
   * - path_in8
     - fall
     - 0.001 / 0.1
     - 0.3065 / 1.0390
     - 0.3121 / 1.0449
     - −1.80% / −0.57%
   * - path_in9
     - rise
     - 0.001 / 0.1
     - 0.7268 / 1.0876
     - 0.7327 / 1.0935
     - −0.80% / −0.53%
   * - path_in9
     - fall
     - 0.001 / 0.1
     - 0.5839 / 1.3168
     - 0.5683 / 1.3016
     - +2.76% / +1.17%

In that run the SDF read back moved no arrival by more than its allowance. The
fanout-1 paths lie within −3.15% and +2.90% at tt_025C_1v80, −0.87% and +2.94% at
ff_n40C_1v95 and −2.30% and +2.32% at ss_100C_1v60. rise_capacitance and
fall_capacitance are the settled pin charge (chelm low-power attributes,
section 2.6). On paths 7 and 8, where every fanout net makes the same edge, the
input rise (falling pins) comes out slow by up to +7.76% and the input fall
(rising pins) fast by up to −5.90%, so a falling pin loads its driver less than
its settled charge and a rising pin more.

With every cell built at ff_n40C_1v95 and ss_100C_1v60 (``make lib check report``
with cells/lpflow6.txt on commit 01c4a1b), all nine paths are timed there too, and
the worst errors are +8.21% and +5.80%, both on path_in8 input rise at 1.2 ns and
0.001 pF.
