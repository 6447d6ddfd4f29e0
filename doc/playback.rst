.. ---------------------------------------------------------------------------
.. playback.rst  Fitted models played back in ngspice
.. ---------------------------------------------------------------------------

====================
chelm model playback
====================

1. Design
=========

Two kinds of model that neither OpenSTA nor Yosys reads are played back in
ngspice by ``chelm check playback``: the device fit of each flavour (the
alpha-power K, VT and alpha, the subthreshold fit and the gate and diffusion
capacitances) and the switched-resistor network of each arc. Each is run in
ngspice as a netlist of its own and compared twice. The first comparison is with
a second computation of the same equations, and it gates. The second is with the
transistor netlist at the same points, and it is reported here and gates nothing,
because the specification gives it no bound.

The check runs in ``make check`` at every built corner, on the cells of ``--cells``.
It writes the device file and the netlist copies it runs under
``build/CORNER/playback/``, with ``results.json``, and prints every figure of
section 7. A cell and corner takes one ngspice session for its arcs, and a corner
takes one more session each for the transistor netlist at the box centres, the
leakage states, the I-V sweep and the networks.

2. Behavioural devices
======================

Each flavour (model, W and L) becomes one subcircuit with the pins drain, gate,
source and bulk and a multiplier ``mult``. Its fitted parameters are written to
every digit, so the file reads back to the fit exactly, and the file says in its
first lines that ``chelm check playback`` generated it. The elements are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Element
     - Content
   * - channel, drain to source
     - B source. Above VT − 0.3 V the alpha-power law with the parabolic linear
       region below VDSAT = P·(VGS − VT)^(alpha/2) (MOS and Delay Models, slides 32
       and 72). At and below it the subthreshold law with DIBL and body effect
       (slides 16 to 22). Above VT − 0.3 V the subthreshold current is held at its
       value there and the larger of the two is taken.
   * - gate to bulk
     - cgate_ff_per_um · W
   * - gate to drain, gate to source
     - half of cgd_ff_per_um · W each
   * - drain to bulk, source to bulk
     - cdiff_ff_per_um · W each

The lower of drain and source (the higher for a pfet) acts as the source, so a
device conducts both ways. Every net of a cell then carries the capacitance that
the arc model gives it. The file holds no drain junction leakage and no body effect
above threshold, because the fits hold none.

A cell's netlist copy is written with every transistor replaced by its flavour's
subcircuit. Fingers of one flavour in parallel between the same nets with the same
gate share one instance whose ``mult`` is their count. This carries the same
current and capacitance, because the device is the same either way round, and it
took isobufsrc_4's session at tt_025C_1v80 from 27 to 6 core-seconds.

A behavioural device has none of the voltage limiting of the kit's models. From
ngspice's all-zero first guess, a node whose devices are all off leaves Newton's
first matrix singular, so the behavioural runs set ``noopiter`` and reach their
operating point by dynamic gmin stepping. Its two notes on stderr are accepted in
these sessions only, and any other line still fails the session.

3. I-V playback
===============

The behavioural devices are swept by the device decks' own iv sweep, with the
same sources, ammeters and grid (61 VGS by 60 VDS at four body biases). Their
current is compared with the transistor's stored sweep over the points of each
fitted region, taken exactly as the fitter takes them. The rms and the worst
relative error of each region must equal the fitter's own figures to 1% of their
value, because both describe the same equations. The fitter reports the worst
error of each region beside its rms for this purpose.

4. Switched-resistor networks
=============================

The network of an arc's output edge is every stage of the path from the related
pin to the output. A stage is the chain of devices that conducts from its output
to its rail, each an effective resistance (the fit's R_eff shared by its fingers),
with the fitted capacitance of each net at each node and the load added at the
output. A node at or above the lowest switching device starts at the opposite rail
and the others at the final one (slide 68). Each switching device is an ideal
switch in series with its resistance, which closes when its stage's input crosses
the delay threshold in the direction of that input's edge. The first stage's input
is a straight ramp of the point's slew, and each later stage's input is the output
of the stage before it.

The exact solution is computed in numpy. Each chain is solved from its initial
voltages by the eigenvectors of C^−1/2·G·C^−1/2, and each crossing is bracketed on
4000 points and refined by brentq. Delay and slew are taken at the library's
thresholds. The one-stage case (10 kΩ, 10 fF) crosses 50% at ln2·RC, 69.31 ps,
and the two-high stack (5 kΩ and 5 kΩ, 3 fF inside, 10 fF load) at 82.1 ps,
against ln2 times its Elmore delay of 79.7 ps.

In ngspice each network is built of resistors, capacitors and ideal switches
(1 mΩ on, 1e15 Ω off) with its initial node voltages given by ``.ic``. It runs at
each box point with a largest step of 1/40 of the fastest delay or slew of the run,
between 1 fs and 1 ps. Every delay and slew of the ngspice run must lie within 1%
of the exact solution or 0.2 ps, whichever is larger. A factor of 2 in a
resistance or a swapped rise and fall network misses this by far, as the tests
show.

The network is not compared with the closed form ln2 times its Elmore delay,
because they are not the same equations, and the gap between them is reported.
Because the switches close at the input's threshold crossing, the network's delay
does not depend on the input ramp at all, while the fitted model's slope term
grows with it, and no network gives a negative delay such as that of
clkinvkapwr_2 at its slowest ramp. The slope term and negative delays are
therefore outside the playback.

5. Cell playback
================

Each arc is run at the four corners of its kit index box and at the box centre in
ln t and ln C, numbered as in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Point
     - Slew and load
   * - 0
     - fastest ramp, smallest load
   * - 1
     - fastest ramp, largest load
   * - 2
     - slowest ramp, smallest load
   * - 3
     - slowest ramp, largest load
   * - 4
     - centre, the geometric mean of the box's ends on each axis

The behavioural session of a cell holds the two copies of each arc, built by the
arc decks' own copy, measure and settle templates, each arc with a ramp end and a
load of its own, and one run a point. Every run holds the settle, preset and energy
checks of the arc decks. The transistor netlist's values at the four corners are
those of the arc's samples, whose start always holds the corners, and those at the
centre come from one session of every arc at the corner, on the kit's models.

The behavioural runs keep the arc decks' largest step of 9.9 ps and use a relative
tolerance of 1e-5 in place of 1e-7. At the latch's box centre at tt_025C_1v80 this
moved no delay by 0.05 ps and took 0.6 of the time. A run longer than 1000 such
steps takes the whole multiple of that step that holds it to about 1000 steps. At the latch's
largest load at ss_100C_1v60 (a 40 ns run) a step of 39.5 ps moved no delay or
slew by more than 0.2 ps.

Each leakage state of a cell is a copy of the cell with its inputs at their levels
and every supply and well pin on a source of its own. A holding latch state has its
storage nets preset to its stored value and let go at 2 ps, as in the arc decks.
Every supply current is measured 2 ns later, and a storage net that settled more
than a quarter of VDD from its level fails the check.

6. Pass rules
=============

The check passes or fails on the rules of the following table alone.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fails when
     - Example
   * - a playback cannot run
     - a session that aborts, a transient short of its stop, a measure that finds no
       value (the error names the arc, the copy and the box point), a copy not
       settled in its window
   * - a figure is missing
     - a fit without a region's rms or worst, a box corner missing from the
       samples, a leakage state without its direct run or modelled leakage
   * - the I-V figures miss the fitter's
     - any rms or worst error of any region more than 1% of its value from the
       fitter's own
   * - a network run misses its exact solution
     - any delay or slew more than 1% or 0.2 ps from the exact solution

7. Results
==========

The figures below come from commit 057fbbb on a build of bca8589 (``make lib``
of each CI set, then ``chelm fit`` of 057fbbb again for the worst figures), run as
``chelm check playback --cells lpflow6.txt --corner tt_025C_1v80`` and with
``--cells corner_sample.txt`` at ff_n40C_1v95 and ss_100C_1v60
(``CHELM_JOBS=2``, ``taskset -c 0,1``). The check passed at every corner.

7.1 Devices
-----------

The behavioural devices gave every rms and worst figure of every region within
2e-8 of its value from the fitter's own, at all three corners. The following table gives the rms
error of each flavour in the saturation, linear and subthreshold regions.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Flavour
     - tt_025C_1v80
     - ff_n40C_1v95
     - ss_100C_1v60
   * - nfet_01v8 w0.42 l0.15
     - 0.0762 / 0.1910 / 0.1826
     - 0.0872 / 0.2405 / 0.2469
     - 0.0663 / 0.1770 / 0.1273
   * - nfet_01v8 w0.65 l0.15
     - 0.0717 / 0.1914 / 0.1974
     - 0.0860 / 0.2462 / 0.2611
     - 0.0701 / 0.1605 / 0.1256
   * - pfet_01v8_hvt w0.42 l0.15
     - 0.0481 / 0.0918 / 0.0906
     - 0.0467 / 0.1086 / 0.2160
     - 0.0422 / 0.0766 / 0.0504
   * - pfet_01v8_hvt w0.55 l0.15
     - 0.0473 / 0.1026 / 0.0872
     - 0.0523 / 0.1254 / 0.1989
     - 0.0482 / 0.1034 / 0.0646
   * - pfet_01v8_hvt w0.64 l0.15
     - 0.0516 / 0.1150 / 0.0905
     - 0.0684 / 0.1553 / 0.1785
     - 0.0482 / 0.0987 / 0.0667
   * - pfet_01v8_hvt w1.0 l0.15
     - 0.0635 / 0.1400 / 0.1098
     - 0.1039 / 0.2226 / 0.1653
     - 0.0516 / 0.0997 / 0.0694
   * - special_nfet_01v8 w0.36 l0.15
     - 0.0809 / 0.2021 / 0.1902
     - 0.0872 / 0.2649 / 0.2748
     - 0.0647 / 0.1418 / 0.1240

7.2 Behavioural cells
---------------------

Each table below gives, for every arc and table kind, the error against the
transistor netlist at the box point where it is the largest share of the bound
(5% or 2 ps), in percent of the transistor's value, in ps and with the point's
number. The last column is the held-out worst of the lecture's plain form that
``chelm fit`` prints, as a share of the bound, which is the measured verdict on the
switched-resistor claim. At tt_025C_1v80 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 17 17 17 17 10

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Lecture form
   * - clkinvkapwr_2 A-Y
     - +10.6% (+17.7 ps, 2)
     - +56.9% (+5.8 ps, 2)
     - −13.0% (−15.8 ps, 2)
     - −4.5% (−5.1 ps, 2)
     - 11.95
   * - inputiso1p_1 A-X
     - +14.8% (+13.6 ps, 2)
     - −11.0% (−14.8 ps, 0)
     - −6.0% (−104.4 ps, 3)
     - +8.2% (+5.3 ps, 4)
     - 11.49
   * - inputiso1p_1 SLEEP-X
     - −10.8% (−4.6 ps, 0)
     - −13.5% (−19.8 ps, 0)
     - +6.7% (+2.5 ps, 2)
     - +8.1% (+5.3 ps, 4)
     - 11.64
   * - inputiso0n_1 A-X
     - −8.1% (−99.3 ps, 1)
     - −13.2% (−9.9 ps, 0)
     - −6.1% (−101.4 ps, 3)
     - +17.2% (+2.5 ps, 0)
     - 9.92
   * - inputiso0n_1 SLEEP_B-X
     - −8.1% (−99.6 ps, 1)
     - −17.6% (−15.5 ps, 0)
     - −6.0% (−100.6 ps, 3)
     - +16.7% (+2.5 ps, 0)
     - 10.03
   * - isobufsrc_4 A-X
     - +15.7% (+33.0 ps, 2)
     - −9.2% (−8.7 ps, 0)
     - +6.3% (+3.4 ps, 2)
     - +13.0% (+4.2 ps, 4)
     - 9.80
   * - isobufsrc_4 SLEEP-X
     - −33.2% (−14.6 ps, 0)
     - −480.7% (−35.1 ps, 2)
     - −21.8% (−33.7 ps, 2)
     - +7.8% (+2.9 ps, 4)
     - 13.22
   * - clkbufkapwr_8 A-X
     - +17.4% (+40.5 ps, 2)
     - −13.6% (−11.3 ps, 0)
     - −12.7% (−5.7 ps, 2)
     - +13.8% (+4.7 ps, 4)
     - 10.25
   * - inputisolatch_1 D-Q
     - −8.0% (−103.2 ps, 1)
     - −12.9% (−27.1 ps, 0)
     - +14.4% (+3.0 ps, 0)
     - −8.4% (−4.3 ps, 2)
     - 12.92
   * - inputisolatch_1 SLEEP_B-Q
     - +15.6% (+31.3 ps, 2)
     - +5.4% (+15.0 ps, 2)
     - +15.1% (+3.1 ps, 2)
     - +7.9% (+6.4 ps, 4)
     - 14.64

At ff_n40C_1v95 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 17 17 17 17 10

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Lecture form
   * - clkinvkapwr_2 A-Y
     - +13.5% (+21.7 ps, 2)
     - −8.2% (−82.9 ps, 1)
     - −15.0% (−20.2 ps, 2)
     - −8.5% (−10.7 ps, 2)
     - 13.63
   * - isobufsrc_4 A-X
     - +47.4% (+30.5 ps, 2)
     - −11.3% (−8.8 ps, 0)
     - +10.9% (+2.3 ps, 0)
     - −13.8% (−6.6 ps, 2)
     - 9.32
   * - isobufsrc_4 SLEEP-X
     - −26.8% (−9.1 ps, 0)
     - −25.6% (−28.0 ps, 2)
     - −28.9% (−41.0 ps, 2)
     - +6.8% (+2.4 ps, 4)
     - 15.52
   * - inputisolatch_1 D-Q
     - −9.8% (−145.4 ps, 1)
     - −12.6% (−18.4 ps, 0)
     - +20.0% (+3.1 ps, 0)
     - −12.6% (−5.4 ps, 2)
     - 11.90
   * - inputisolatch_1 SLEEP_B-Q
     - +53.0% (+24.2 ps, 2)
     - +10.3% (+11.1 ps, 2)
     - +19.8% (+3.1 ps, 0)
     - +6.7% (+4.4 ps, 4)
     - 12.82

At ss_100C_1v60 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 17 17 17 17 10

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Lecture form
   * - clkinvkapwr_2 A-Y
     - +15.9% (+50.4 ps, 2)
     - −33.4% (−6.7 ps, 0)
     - −21.7% (−77.8 ps, 2)
     - −15.4% (−51.8 ps, 2)
     - 12.43
   * - isobufsrc_4 A-X
     - +9.8% (+54.4 ps, 2)
     - −7.8% (−10.6 ps, 0)
     - +10.4% (+4.0 ps, 0)
     - −13.3% (−16.0 ps, 2)
     - 12.43
   * - isobufsrc_4 SLEEP-X
     - −37.6% (−24.9 ps, 0)
     - −288.4% (−82.5 ps, 2)
     - −25.9% (−109.0 ps, 2)
     - −10.7% (−34.7 ps, 2)
     - 16.90
   * - inputisolatch_1 D-Q
     - −7.1% (−265.4 ps, 1)
     - −11.6% (−39.6 ps, 0)
     - +16.3% (+5.7 ps, 0)
     - −9.0% (−9.8 ps, 2)
     - 13.96
   * - inputisolatch_1 SLEEP_B-Q
     - +10.5% (+63.1 ps, 2)
     - −4.9% (−105.3 ps, 1)
     - +15.8% (+5.6 ps, 2)
     - +7.7% (+11.2 ps, 4)
     - 14.14

Over the fastest-ramp corners and the centre the behavioural delays lie from −33%
to +5% of the transistor's at tt_025C_1v80, −27% to +7% at ff_n40C_1v95 and −38% to
+3% at ss_100C_1v60. The errors of several hundred percent are those of
isobufsrc_4's SLEEP to X fall at its slowest ramp, where the transistor's delay is
only a few ps.

7.3 Networks
------------

Each table below gives the exact network's error against the transistor netlist
in the same form, then the closed form's largest gap from the exact delay of each
edge over the box points, then the ngspice run's largest error against the exact
solution as a share of its allowance. At tt_025C_1v80 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 15 15 15 15 13 9

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Closed form, rise / fall
     - ngspice
   * - clkinvkapwr_2 A-Y
     - −97.5% (−163.1 ps, 2)
     - −58.8% (−53.1 ps, 4)
     - −93.1% (−113.2 ps, 2)
     - −92.2% (−103.9 ps, 2)
     - 0.0% / 0.0%
     - 0.028
   * - inputiso1p_1 A-X
     - −77.8% (−71.5 ps, 2)
     - −84.4% (−485.0 ps, 2)
     - −60.9% (−24.3 ps, 2)
     - −86.7% (−44.8 ps, 2)
     - 0.0% / +1.2%
     - 0.084
   * - inputiso1p_1 SLEEP-X
     - −82.7% (−98.1 ps, 2)
     - −82.3% (−443.9 ps, 2)
     - −57.5% (−21.2 ps, 2)
     - −84.2% (−36.7 ps, 2)
     - 0.0% / −1.0%
     - 0.084
   * - inputiso0n_1 A-X
     - −75.7% (−98.3 ps, 2)
     - −90.4% (−428.8 ps, 2)
     - −63.5% (−27.2 ps, 2)
     - −83.7% (−35.4 ps, 2)
     - +1.9% / 0.0%
     - 0.037
   * - inputiso0n_1 SLEEP_B-X
     - −74.8% (−103.4 ps, 2)
     - −91.3% (−480.2 ps, 2)
     - −60.5% (−24.0 ps, 2)
     - −83.5% (−34.8 ps, 2)
     - −1.4% / 0.0%
     - 0.038
   * - isobufsrc_4 A-X
     - −80.7% (−169.3 ps, 2)
     - −88.0% (−473.8 ps, 2)
     - −37.8% (−20.3 ps, 2)
     - −87.2% (−45.2 ps, 2)
     - +4.1% / 0.0%
     - 0.083
   * - isobufsrc_4 SLEEP-X
     - −93.1% (−268.7 ps, 2)
     - −79.0% (−43.4 ps, 4)
     - −77.4% (−119.4 ps, 2)
     - −94.3% (−110.2 ps, 2)
     - −4.6% / 0.0%
     - 0.036
   * - clkbufkapwr_8 A-X
     - −83.0% (−193.4 ps, 2)
     - −89.3% (−449.0 ps, 2)
     - −82.5% (−37.4 ps, 2)
     - −87.1% (−37.3 ps, 2)
     - 0.0% / 0.0%
     - 0.052
   * - inputisolatch_1 D-Q
     - −77.5% (−192.8 ps, 2)
     - −77.2% (−468.0 ps, 2)
     - −63.1% (−26.8 ps, 2)
     - −86.4% (−43.8 ps, 2)
     - −0.8% / −0.7%
     - 0.032
   * - inputisolatch_1 SLEEP_B-Q
     - −58.4% (−117.3 ps, 2)
     - −47.6% (−132.7 ps, 2)
     - +31.8% (+543.0 ps, 1)
     - −80.5% (−28.5 ps, 2)
     - +0.6% / +0.4%
     - 0.045

At ff_n40C_1v95 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 15 15 15 15 13 9

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Closed form, rise / fall
     - ngspice
   * - clkinvkapwr_2 A-Y
     - −97.8% (−156.9 ps, 2)
     - +103.2% (+94.7 ps, 2)
     - −94.7% (−127.7 ps, 2)
     - −95.3% (−120.0 ps, 2)
     - 0.0% / 0.0%
     - 0.016
   * - isobufsrc_4 A-X
     - −52.2% (−33.6 ps, 2)
     - −86.9% (−376.1 ps, 2)
     - +40.1% (+613.2 ps, 1)
     - −90.5% (−43.3 ps, 2)
     - +4.4% / 0.0%
     - 0.046
   * - isobufsrc_4 SLEEP-X
     - −93.7% (−253.9 ps, 2)
     - +102.1% (+111.7 ps, 2)
     - −79.2% (−112.5 ps, 2)
     - −95.8% (−103.3 ps, 2)
     - −4.5% / 0.0%
     - 0.017
   * - inputisolatch_1 D-Q
     - −53.3% (−45.7 ps, 2)
     - −78.6% (−384.3 ps, 2)
     - −63.7% (−23.4 ps, 2)
     - −88.9% (−38.2 ps, 2)
     - −0.8% / −0.6%
     - 0.063
   * - inputisolatch_1 SLEEP_B-Q
     - −33.8% (−61.2 ps, 4)
     - −39.1% (−84.3 ps, 4)
     - +28.1% (+569.0 ps, 1)
     - −82.1% (−21.8 ps, 2)
     - +0.6% / +0.4%
     - 0.057

At ss_100C_1v60 the errors are as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 15 15 15 15 13 9

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Closed form, rise / fall
     - ngspice
   * - clkinvkapwr_2 A-Y
     - −98.1% (−311.0 ps, 2)
     - −95.1% (−147.4 ps, 2)
     - −96.6% (−346.4 ps, 2)
     - −95.5% (−320.7 ps, 2)
     - 0.0% / 0.0%
     - 0.068
   * - isobufsrc_4 A-X
     - −89.3% (−494.6 ps, 2)
     - −93.5% (−1286.1 ps, 2)
     - −59.6% (−71.1 ps, 2)
     - −91.4% (−110.1 ps, 2)
     - +4.1% / 0.0%
     - 0.045
   * - isobufsrc_4 SLEEP-X
     - −95.9% (−686.7 ps, 2)
     - −79.9% (−93.2 ps, 4)
     - −88.0% (−369.8 ps, 2)
     - −96.8% (−312.8 ps, 2)
     - −4.6% / 0.0%
     - 0.067
   * - inputisolatch_1 D-Q
     - −88.5% (−746.4 ps, 2)
     - −85.7% (−1257.3 ps, 2)
     - −76.6% (−73.2 ps, 2)
     - −90.2% (−98.0 ps, 2)
     - −0.8% / −0.7%
     - 0.049
   * - inputisolatch_1 SLEEP_B-Q
     - −77.1% (−465.3 ps, 2)
     - −71.2% (−550.0 ps, 2)
     - +35.3% (+1756.1 ps, 1)
     - −80.2% (−43.1 ps, 2)
     - +0.5% / +0.4%
     - 0.050

The ngspice runs lie within 0.084 of their allowance. The closed form lies within
4.6% of the exact delay, and lies on it where every stage of the path is one device.
Against the transistor netlist the network is fast. At the fastest ramp its delays
lie 4% to 23% under the transistor's at the largest load and 18% to 74% under it at
the smallest, and at the slowest ramp the missing slope term takes the error to
−98%, or past +100% where the transistor's delay is near zero.

7.4 Leakage
-----------

The following table gives, for each cell, the range over its states of the
behavioural leakage against the direct run of the transistor netlist and against
the leakage model's stack solver on the channel law alone, which holds the same
equations as the behavioural devices.

.. list-table::
   :header-rows: 1
   :widths: 16 18 8 22 22

   * - Corner
     - Cell
     - States
     - Against the direct run
     - Against the channel solver
   * - tt_025C_1v80
     - clkinvkapwr_2
     - 2
     - −100% to −19%
     - 0.00% to 0.00%
   * - tt_025C_1v80
     - inputiso1p_1
     - 4
     - −95% to −44%
     - 0.00% to 0.00%
   * - tt_025C_1v80
     - inputiso0n_1
     - 4
     - −99% to −97%
     - 0.00% to +0.01%
   * - tt_025C_1v80
     - isobufsrc_4
     - 4
     - −99% to −58%
     - 0.00% to +0.02%
   * - tt_025C_1v80
     - clkbufkapwr_8
     - 2
     - −99% to −92%
     - 0.00% to 0.00%
   * - tt_025C_1v80
     - inputisolatch_1
     - 6
     - −98% to −92%
     - 0.00% to 0.00%
   * - ff_n40C_1v95
     - clkinvkapwr_2
     - 2
     - −100% to −89%
     - −0.43% to −0.02%
   * - ff_n40C_1v95
     - isobufsrc_4
     - 4
     - −100% to −99%
     - −0.20% to +0.10%
   * - ff_n40C_1v95
     - inputisolatch_1
     - 6
     - −100% to −100%
     - −0.02% to +0.05%
   * - ss_100C_1v60
     - clkinvkapwr_2
     - 2
     - −37% to −3%
     - 0.00% to 0.00%
   * - ss_100C_1v60
     - isobufsrc_4
     - 4
     - −22% to +3%
     - 0.00% to 0.00%
   * - ss_100C_1v60
     - inputisolatch_1
     - 6
     - −39% to −11%
     - 0.00% to 0.00%

Every state lies within 0.44% of the channel solver, so ngspice and the stack
solver agree on the same equations. The leakage model proper adds the drain
junction of each off device, which also moves the voltages of the stack nodes, and
the junction leakage that the device file leaves out is most of the direct run at
the first two corners. Against the transistor netlist the behavioural leakage is
therefore low in all but one state, by 19% to 100% at tt_025C_1v80 and 89% to 100%
at ff_n40C_1v95, and lies from 39% low to 3.5% high at ss_100C_1v60.

8. Cost
=======

The following table gives the wall time of the check on two cores with the
playback's runs absent from the cache, in two runs of a885601 with other work on
the machine, and the ngspice core-seconds of the first. Later commits changed the
report alone.

.. list-table::
   :header-rows: 1
   :widths: 22 22 28 28

   * - Corner
     - Cells
     - Wall time
     - ngspice core-seconds
   * - tt_025C_1v80
     - 6
     - 48 s and 37 s
     - 80
   * - ff_n40C_1v95
     - 3
     - 46 s and 29 s
     - 70
   * - ss_100C_1v60
     - 3
     - 35 s and 36 s
     - 56

The latch's behavioural session is the longest single session (about 26
core-seconds at tt_025C_1v80), and the transistor session at the box centres
carries one load of the kit's models.
