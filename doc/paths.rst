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

The following table gives the seventeen chains. Paths 4 to 7, 10 to 12, 15 and
16 hold only the cells of the corner sample, so that ff_n40C_1v95 and
ss_100C_1v60, where CI builds the sample alone, have paths to time. In paths 6 to
9 and 13 to 17 every net between two stages carries the next stage and three or
seven side loads, each a copy of the next stage's cell and pin tied to the same
state. In paths 10 to 17 the output port's net carries four or eight side loads
beside the end load, so that a driver whose load is mostly input pins ends the
path.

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
   * - path_in15
     - four clkinvkapwr_2 A-Y, each net at fanout 4 and four clkinvkapwr_2 A pins
       on the output
     - rise, fall
   * - path_in16
     - four clkinvkapwr_2 A-Y, each net at fanout 8 and eight clkinvkapwr_2 A pins
       on the output
     - rise, fall
   * - path_in17
     - clkbufkapwr_8 A-X, clkinvkapwr_2 A-Y, clkinvkapwr_2 A-Y, clkbufkapwr_8 A-X,
       each net at fanout 8 and eight clkinvkapwr_2 A pins on the output
     - rise, fall

Paths 3 and 5 pass the latch's enable arc, so only a rising input edge reaches
their output. A falling SLEEP_B closes the latch and Q holds.

The wires are given in sta/wires.csv, one row a net: a lumped C, a resistive π
(C/2, R, C/2) or an RC ladder of equal sections. Between stages R lies from 120
to 700 Ω and C from 1 to 9 fF, and the side-load outputs of paths 6 and 8 carry
10 fF each. Those of paths 10 to 17 are open, and the inner nets of paths 13 to
17 carry 1 fF. A row whose net holds * or ? gives every side-load output that it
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
operating point, with the SPEF's resistors and capacitors, the library's driver
waveform (chelm arc decks, section 1.3) whose 20% to 80% time is the slew at the
input port, the end load as a capacitor, and the library's thresholds (50% delay,
20% to 80% slew). The driver waveform is the edge that an input transition given
to OpenSTA stands for with this library, since every table was made with it. A
latch stage whose enable starts closed is preset by the released pull of the arc
decks (chelm arc decks, section 1.1).

A session loads the models once and holds one circuit, a single copy of one path
for one input edge with its side loads and their ties. The copy's input edge ends
at a parameter and its end load is a parameter, so one run a slew and load sets
both with ``alterparam``, resets the circuit to its DC operating point and runs a
transient to that copy's own window end, as the arc decks do. The earlier
arrangement, several copies a circuit and one transient a circuit, loaded the
models once for every one to six copies, and one circuit of all 48 copies of paths
1 to 5 at tt_025C_1v80 had cost 506 core-seconds on one core against 137 at six
copies a circuit. On the libraries of 222f414 at tt_025C_1v80 the runs of one
circuit a path and edge took 595.7 ngspice core-seconds against 1410.8 for that
arrangement, both on four cores of a busy machine, and moved no delay by more than
0.2 ps and no slew by more than 0.3 ps (the worst error went from −7.82% to
−7.83%).

The path decks take twice the arc decks' largest step (19.75 ps) and a relative
tolerance of 1e-5 against their 1e-7. On every path of tt_025C_1v80 this moved no
delay by more than 0.29 ps (0.074%) and no slew by more than 0.56 ps, and the runs
took 320 ngspice core-seconds against 502, all on four idle cores.

Each copy's output must lie within 0.5% of vdd of its rail at the end of its window,
which is the input edge's end plus 0.3 ns a stage and 40 ns a pF of end load. Each
side load on the output port's net adds 10 fF to the end load, more than the written
rise or fall capacitance of any input (8.6 fF at most), because the last stage
drives it together with the end load. Side loads on inner nets add nothing, so a
chain whose heavy fanout lies on an inner net and whose later stages are fast can
outrun its window, and then fails by name. With eight inverter inputs on the output
of path 11 and 0.3 ns for its one stage, the output stood at 0.013 V at the window's
end.

A path whose cells all lie in the cell list of the corner (``--cells``, the list
that ``make`` builds) must be timed, so a cell that the library lacks fails the
check there rather than taking its paths out of the gate. A path with a cell
outside the list is named and left out.

5. Results
==========

The figures below come from ``make paths`` at each corner on the libraries that
``make lib`` wrote for every cell with the sources of commit 222f414, and print
every path, slew, load and edge. The following table gives the worst error and
the slowest path of each corner. At ff_n40C_1v95 and ss_100C_1v60 CI builds the
corner sample only, so paths 1 to 3, 8, 9, 13, 14 and 17 are left out there for
want of their cells.

.. list-table::
   :header-rows: 1
   :widths: 16 34 30 20

   * - Corner
     - Worst error (path, edge, slew, load)
     - Slowest path, STA and ngspice
     - ngspice core-seconds
   * - tt_025C_1v80
     - −7.82%, path_in16 rise, 0.015 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 1.6561 ns and 1.6652 ns
     - 1410.8
   * - ff_n40C_1v95
     - +8.49%, path_in14 rise, 1.2 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 1.3684 ns and 1.3709 ns
     - 1245.2
   * - ss_100C_1v60
     - −7.99%, path_in16 rise, 0.015 ns, 0.001 pF
     - path_in9 fall at 1.2 ns and 0.1 pF, 2.3724 ns and 2.3825 ns
     - 1028.9

The core-seconds were counted on a machine whose eight cores were all busy, and
paths 15 to 17 took about a third of them at tt_025C_1v80.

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
     - 0.8319 / 1.2271
     - 0.8147 / 1.2109
     - +2.12% / +1.33%
   * - path_in1
     - fall
     - 0.001 / 0.1
     - 0.6368 / 1.3795
     - 0.6387 / 1.3815
     - −0.31% / −0.15%
   * - path_in2
     - rise
     - 0.001 / 0.1
     - 0.3674 / 0.6189
     - 0.3676 / 0.6165
     - −0.05% / +0.39%
   * - path_in2
     - fall
     - 0.001 / 0.1
     - 0.5408 / 0.8206
     - 0.5332 / 0.8167
     - +1.42% / +0.47%
   * - path_in3
     - rise
     - 0.001 / 0.1
     - 0.5225 / 0.8829
     - 0.5161 / 0.8769
     - +1.23% / +0.69%
   * - path_in4
     - rise
     - 0.001 / 0.1
     - 0.6144 / 0.7064
     - 0.6025 / 0.6922
     - +1.97% / +2.05%
   * - path_in4
     - fall
     - 0.001 / 0.1
     - 0.5446 / 0.9276
     - 0.5411 / 0.9238
     - +0.64% / +0.41%
   * - path_in5
     - rise
     - 0.001 / 0.1
     - 0.4140 / 0.7964
     - 0.4131 / 0.7956
     - +0.23% / +0.11%
   * - path_in6
     - rise
     - 0.001 / 0.1
     - 0.5280 / 0.8769
     - 0.5472 / 0.8856
     - −3.50% / −0.99%
   * - path_in6
     - fall
     - 0.001 / 0.1
     - 0.3770 / 0.6430
     - 0.3949 / 0.6581
     - −4.51% / −2.30%
   * - path_in7
     - rise
     - 0.001 / 0.1
     - 0.5786 / 0.8545
     - 0.5786 / 0.8580
     - −0.00% / −0.41%
   * - path_in7
     - fall
     - 0.001 / 0.1
     - 0.5228 / 0.8634
     - 0.5290 / 0.8545
     - −1.18% / +1.04%
   * - path_in8
     - rise
     - 0.001 / 0.1
     - 0.4246 / 0.7851
     - 0.4246 / 0.7856
     - +0.00% / −0.06%
   * - path_in8
     - fall
     - 0.001 / 0.1
     - 0.3312 / 1.0637
     - 0.3290 / 1.0617
     - +0.67% / +0.19%
   * - path_in9
     - rise
     - 0.001 / 0.1
     - 0.7253 / 1.0857
     - 0.7343 / 1.0951
     - −1.23% / −0.86%
   * - path_in9
     - fall
     - 0.001 / 0.1
     - 0.5734 / 1.3065
     - 0.5836 / 1.3170
     - −1.75% / −0.79%
   * - path_in10
     - rise
     - 0.001 / 0.1
     - 0.0948 / 0.3624
     - 0.0937 / 0.3612
     - +1.21% / +0.33%
   * - path_in10
     - fall
     - 0.001 / 0.1
     - 0.1233 / 0.3753
     - 0.1227 / 0.3777
     - +0.54% / −0.63%
   * - path_in11
     - rise
     - 0.001 / 0.1
     - 0.1379 / 0.3971
     - 0.1351 / 0.3953
     - +2.03% / +0.47%
   * - path_in11
     - fall
     - 0.001 / 0.1
     - 0.1771 / 0.4221
     - 0.1775 / 0.4284
     - −0.19% / −1.47%
   * - path_in12
     - rise
     - 0.001 / 0.1
     - 0.2107 / 0.4648
     - 0.2058 / 0.4620
     - +2.35% / +0.59%
   * - path_in12
     - fall
     - 0.001 / 0.1
     - 0.2390 / 0.4815
     - 0.2438 / 0.4927
     - −1.98% / −2.27%
   * - path_in13
     - rise
     - 0.001 / 0.1
     - 0.3581 / 0.6808
     - 0.3488 / 0.6726
     - +2.65% / +1.23%
   * - path_in13
     - fall
     - 0.001 / 0.1
     - 0.4324 / 1.1611
     - 0.4558 / 1.2057
     - −5.14% / −3.70%
   * - path_in14
     - rise
     - 0.001 / 0.1
     - 0.2853 / 0.6148
     - 0.2773 / 0.6076
     - +2.91% / +1.18%
   * - path_in14
     - fall
     - 0.001 / 0.1
     - 0.2709 / 0.9999
     - 0.2738 / 1.0183
     - −1.05% / −1.81%
   * - path_in15
     - rise
     - 0.001 / 0.1
     - 0.3734 / 0.6183
     - 0.3861 / 0.6358
     - −3.29% / −2.76%
   * - path_in15
     - fall
     - 0.001 / 0.1
     - 0.3894 / 0.6492
     - 0.3894 / 0.6483
     - −0.01% / +0.14%
   * - path_in16
     - rise
     - 0.001 / 0.1
     - 0.6380 / 0.8830
     - 0.6817 / 0.9338
     - −6.40% / −5.45%
   * - path_in16
     - fall
     - 0.001 / 0.1
     - 0.6547 / 0.9189
     - 0.6679 / 0.9277
     - −1.98% / −0.94%
   * - path_in17
     - rise
     - 0.001 / 0.1
     - 0.5632 / 0.6562
     - 0.5827 / 0.6782
     - −3.34% / −3.25%
   * - path_in17
     - fall
     - 0.001 / 0.1
     - 0.6068 / 0.6776
     - 0.6132 / 0.6845
     - −1.04% / −1.02%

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
     - −0.76% to +3.78%
     - −0.56% to +4.04%
     - −0.94% to +3.67%
   * - 6 to 9, chains with fanout nets
     - −6.08% to +1.85%
     - −3.80% to +2.96%
     - −5.63% to +2.60%
   * - 10 to 12, one stage, input rise (falling pins)
     - −0.62% to +3.57%
     - −0.22% to +3.24%
     - −1.12% to +5.32%
   * - 10 to 14, every edge
     - −6.20% to +7.31%
     - −7.93% to +8.49%
     - −3.49% to +6.56%
   * - 15 and 16, inverter chains
     - −7.82% to +1.45%
     - −4.38% to +2.97%
     - −7.99% to +3.70%
   * - 17, clock chain
     - −3.71% to −0.26%
     - −1.27% to +1.14%
     - −3.67% to −0.35%

Every table is made with the driver waveform (chelm arc decks, section 1.3). On
the libraries of commit 1d707d7, whose tables were made with straight ramps,
paths 15 and 16 failed at every corner: worst −16.19% at tt_025C_1v80,
−10.45% at ff_n40C_1v95 and −17.37% at ss_100C_1v60 (path_in16), with 9, 1 and
13 points over the bound, and path_in17 reached −10.93% at ss_100C_1v60.
rise_capacitance and fall_capacitance are delay-matched (chelm low-power
attributes, section 2.6). With the settled pin charge written instead, paths 10
to 14 failed at every corner on the libraries of ba705ff, by up to +34.98%.

path_in16 is the worst path at tt_025C_1v80 and ss_100C_1v60. Each net of
falling inverter pins takes longer from 20% to 80% than OpenSTA's slew of its
driver into the written load, because the pins' Miller charge arrives after
50%. At ss_100C_1v60 (input rise, 0.015 ns, 0.001 pF) OpenSTA gives the first
net 168.9 ps and the third 194.0 ps, where a run of the same chain, without its
1 fF wires and from a straight 15 ps input ramp, measures 221.1 ps and 238.7 ps. The stages after them
take 247.6 ps and 261.9 ps in OpenSTA against 291.5 ps and 294.6 ps in that
run. The driver waveform carries the tail of such a net, but not its longer
20% to 80% time.

The most positive errors are those of paths 13 and 14 with a rising 1.2 ns input
and the smaller end load (+8.49% at ff_n40C_1v95), whose first stage drives the
falling A pins of inputiso1p_1.
