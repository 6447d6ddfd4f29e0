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

The path decks take twice the arc decks' largest step (19.75 ps) and a relative
tolerance of 1e-5 against their 1e-7. On every path of tt_025C_1v80 this moved no
delay by more than 0.29 ps (0.074%) and no slew by more than 0.56 ps, and the runs
took 320 ngspice core-seconds against 502, all on four idle cores.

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

The figures below come from ``make paths`` on commit 98edb61 at each corner (two
idle cores each), on the libraries that builds of commit 3b28228 had written with
``make lib`` for every cell, and print every path, slew, load and edge. The
following table gives the worst error and the slowest path of each corner. At
ff_n40C_1v95 and ss_100C_1v60 CI builds the corner sample only, so paths 1 to 3,
8, 9, 13 and 14 are left out there for want of their cells.

.. list-table::
   :header-rows: 1
   :widths: 16 34 30 20

   * - Corner
     - Worst error (path, edge, slew, load)
     - Slowest path, STA and ngspice
     - ngspice core-seconds
   * - tt_025C_1v80
     - −7.47%, path_in6 rise, 0.015 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 1.6404 ns and 1.6597 ns
     - 281.4
   * - ff_n40C_1v95
     - −6.97%, path_in12 fall, 1.2 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 1.3637 ns and 1.3706 ns
     - 267.8
   * - ss_100C_1v60
     - −7.95%, path_in6 rise, 0.015 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 2.3219 ns and 2.3568 ns
     - 257.3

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
     - 0.8048 / 1.2002
     - 0.8138 / 1.2101
     - −1.11% / −0.81%
   * - path_in1
     - fall
     - 0.001 / 0.1
     - 0.6169 / 1.3598
     - 0.6370 / 1.3798
     - −3.15% / −1.45%
   * - path_in2
     - rise
     - 0.001 / 0.1
     - 0.3618 / 0.6080
     - 0.3662 / 0.6151
     - −1.20% / −1.15%
   * - path_in2
     - fall
     - 0.001 / 0.1
     - 0.5187 / 0.7878
     - 0.5244 / 0.8079
     - −1.09% / −2.49%
   * - path_in3
     - rise
     - 0.001 / 0.1
     - 0.5088 / 0.8693
     - 0.5101 / 0.8709
     - −0.27% / −0.19%
   * - path_in4
     - rise
     - 0.001 / 0.1
     - 0.5926 / 0.6772
     - 0.5988 / 0.6885
     - −1.05% / −1.64%
   * - path_in4
     - fall
     - 0.001 / 0.1
     - 0.5254 / 0.9060
     - 0.5352 / 0.9179
     - −1.83% / −1.29%
   * - path_in5
     - rise
     - 0.001 / 0.1
     - 0.4011 / 0.7833
     - 0.4110 / 0.7935
     - −2.43% / −1.29%
   * - path_in6
     - rise
     - 0.001 / 0.1
     - 0.4970 / 0.8193
     - 0.5321 / 0.8705
     - −6.59% / −5.87%
   * - path_in6
     - fall
     - 0.001 / 0.1
     - 0.3552 / 0.6079
     - 0.3758 / 0.6390
     - −5.47% / −4.87%
   * - path_in7
     - rise
     - 0.001 / 0.1
     - 0.5639 / 0.8241
     - 0.5743 / 0.8537
     - −1.81% / −3.48%
   * - path_in7
     - fall
     - 0.001 / 0.1
     - 0.5074 / 0.8263
     - 0.5219 / 0.8474
     - −2.78% / −2.48%
   * - path_in8
     - rise
     - 0.001 / 0.1
     - 0.3936 / 0.7540
     - 0.4119 / 0.7728
     - −4.45% / −2.43%
   * - path_in8
     - fall
     - 0.001 / 0.1
     - 0.3031 / 1.0356
     - 0.3121 / 1.0449
     - −2.88% / −0.89%
   * - path_in9
     - rise
     - 0.001 / 0.1
     - 0.7107 / 1.0715
     - 0.7326 / 1.0934
     - −3.00% / −2.01%
   * - path_in9
     - fall
     - 0.001 / 0.1
     - 0.5481 / 1.2809
     - 0.5683 / 1.3016
     - −3.55% / −1.59%
   * - path_in10
     - rise
     - 0.001 / 0.1
     - 0.0889 / 0.3478
     - 0.0893 / 0.3464
     - −0.41% / +0.43%
   * - path_in10
     - fall
     - 0.001 / 0.1
     - 0.1115 / 0.3564
     - 0.1107 / 0.3588
     - +0.66% / −0.64%
   * - path_in11
     - rise
     - 0.001 / 0.1
     - 0.1269 / 0.3821
     - 0.1244 / 0.3805
     - +2.04% / +0.43%
   * - path_in11
     - fall
     - 0.001 / 0.1
     - 0.1605 / 0.4027
     - 0.1601 / 0.4094
     - +0.30% / −1.66%
   * - path_in12
     - rise
     - 0.001 / 0.1
     - 0.1976 / 0.4486
     - 0.1912 / 0.4471
     - +3.38% / +0.32%
   * - path_in12
     - fall
     - 0.001 / 0.1
     - 0.2215 / 0.4614
     - 0.2248 / 0.4738
     - −1.45% / −2.61%
   * - path_in13
     - rise
     - 0.001 / 0.1
     - 0.3468 / 0.6695
     - 0.3447 / 0.6684
     - +0.61% / +0.16%
   * - path_in13
     - fall
     - 0.001 / 0.1
     - 0.4229 / 1.1517
     - 0.4489 / 1.1988
     - −5.78% / −3.92%
   * - path_in14
     - rise
     - 0.001 / 0.1
     - 0.2787 / 0.6082
     - 0.2756 / 0.6059
     - +1.11% / +0.37%
   * - path_in14
     - fall
     - 0.001 / 0.1
     - 0.2658 / 0.9948
     - 0.2705 / 1.0150
     - −1.73% / −1.99%

In those runs the SDF read back moved no arrival by more than its allowance. The
ranges of each group of paths are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Paths
     - tt_025C_1v80
     - ff_n40C_1v95
     - ss_100C_1v60
   * - 1 to 5, fanout 1
     - −3.83% to +0.07%
     - −2.17% to +1.05%
     - −4.75% to −0.13%
   * - 6 to 9, chains with fanout nets
     - −7.47% to +0.13%
     - −4.75% to +0.36%
     - −7.95% to +0.99%
   * - 10 to 12, one stage, input rise (falling pins)
     - −0.74% to +3.38%
     - −0.28% to +3.64%
     - −0.06% to +5.93%
   * - 10 to 14, every edge
     - −6.88% to +3.38%
     - −6.97% to +3.64%
     - −4.57% to +5.93%

rise_capacitance and fall_capacitance are delay-matched (chelm low-power
attributes, section 2.6). With the settled pin charge written instead, the same
paths failed at every corner on the libraries of ba705ff: worst +29.54% at
tt_025C_1v80 (path_in11), +34.98% at ff_n40C_1v95 (path_in10) and +29.15% at
ss_100C_1v60 (path_in11), with 13, 17 and 9 points over the bound.

path_in6 is the worst path at tt_025C_1v80 and ss_100C_1v60. Its second stage,
isobufsrc_4 SLEEP to X, sees the eight SLEEP pins that its driver pulls down.
Their Miller charge arrives after each pin passes 50% and leaves a long tail on
the net. In a probe of that copy (ss_100C_1v60, input rise, 0.015 ns, 0.001 pF)
with the arc decks' steps, ngspice gives 246.4 ps for the first stage and 465.3 ps
for the second, with a 398 ps slew between them. OpenSTA gives 257.6 ps and 391.7
ps with a 318 ps slew, and for a straight ramp of 318 ps into the same 36.5 fF
ngspice gives the second stage 393.3 ps, so its table is within 0.4%. The
shortfall is the tail, which a load of one value per edge cannot carry.
