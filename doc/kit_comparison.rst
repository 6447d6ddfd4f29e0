.. ---------------------------------------------------------------------------
.. kit_comparison.rst  Written library against the kit's tables per corner
.. ---------------------------------------------------------------------------

====================
chelm kit comparison
====================

1. Design
=========

chelm compares each written library with the kit's Liberty of the same corner
in two reports. ``chelm report kit`` reads the output of signoff's last run of
the corner and neither simulates nor judges again. From the reference file it
takes every delay and slew entry that signoff compared with the kit's table at
the kit's grid points, and gives the signed error (own - kit) / kit of each as a
histogram with its count and median. Its median |error| of delays and slews
together must equal signoff's figure ``kit_median_error_CORNER_plain_pct``
within 0.01 percentage points, and the library's sha256 must equal the one that signoff judged,
so that every figure is known to come from one run. The arcs items of signoff's
report carry the written table's value and signoff's own ngspice values at one
point of each delay and slew table, and give the error of the written tables
against ngspice beside their error against the kit.

``chelm report leakage``, which ``make report`` runs at each corner, compares
every written leakage_power state with the kit's. The kit writes its ``when`` in
another order (``!SLEEP_B&A`` where chelm writes ``A&!SLEEP_B``), so a state is
matched by the value of its ``when`` under every assignment of the cell's pins,
the latch's stored value Q included, and exactly one kit state must match. The
error is |written - kit| / kit, and the bound is 40%. Every state outside the
bound stands in signoff/pending under ``leakage:CELL/CORNER/WHEN`` with its
error against the kit, its error against its own direct run (the operating
point that ``chelm check leakage`` also reads) and the measured reason. The
report fails when a state outside the bound has no row, when a row names a
state within the bound or no written state of a compared cell, and when a row's
two figures differ from the measured ones at the digits written. ``chelm report
kit`` includes the leakage report and holds it to the same rule.

The following table gives the inputs and outputs of the two reports.

.. list-table::
   :header-rows: 1

   * - File
     - Read or written by
     - Holds
   * - build/signoff/chelm-PROCESS/models/reference.CORNER.csv
     - read by kit
     - own_ps and kit_ps of every compared table entry
   * - build/signoff/chelm-PROCESS/report.json
     - read by kit
     - the kit median figure, the arcs items, the judged library's sha256
   * - build/lib/CORNER/chelm.lib
     - read by both
     - the written leakage_power groups
   * - build/CORNER/samples/leakage.json
     - read by both
     - the direct operating point of every state
   * - build/CORNER/reports/kit.txt, leakage.txt
     - written
     - the text that the command prints
   * - build/CORNER/reports/kit_tables.png, kit_leakage.png
     - written
     - the histograms as plots
   * - build/CORNER/reports/kit_comparison.rst
     - written by kit
     - the corner's section of this document

A missing or garbled file, a missing column, check or figure, and a written
state with no kit state or no direct run end either report with exit status 2.
A pending list that does not match exits with status 1. CI runs ``make
kit-report`` for each set after the three signoff runs. The sections of the
three corners below are those that ``chelm report kit`` wrote, numbered here.

2. Results at tt_025C_1v80
==========================

The following table gives the error of the written delay and slew tables against the kit's at tt_025C_1v80, at the kit's grid points.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Median signed error
     - Median |error|
     - Entries
   * - Delay
     - -8.8%
     - 10.0%
     - 3802
   * - Slew
     - -10.2%
     - 11.4%
     - 3802

The following table gives the histogram of the signed errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - Delay entries
     - Slew entries
   * - below -50%
     - 21
     - 0
   * - -50% to -40%
     - 27
     - 5
   * - -40% to -30%
     - 130
     - 129
   * - -30% to -20%
     - 471
     - 496
   * - -20% to -10%
     - 1071
     - 1314
   * - -10% to +0%
     - 1328
     - 1103
   * - +0% to +10%
     - 578
     - 507
   * - +10% to +20%
     - 176
     - 248
   * - +20% to +30%
     - 0
     - 0
   * - +30% to +40%
     - 0
     - 0
   * - +40% to +50%
     - 0
     - 0
   * - +50% and above
     - 0
     - 0

At the points that signoff simulates again, the written tables lie -0.15% (delay, 40 items) and -0.35% (slew, 40 items) from its ngspice runs at the median.

The written leakage lies -7.1% from the kit at the median (median |error| 66.8%), and 9 of 22 states lie within 40%.

The following table gives the histogram of the signed leakage errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - States
   * - below -99.9%
     - 0
   * - -99.9% to -99%
     - 0
   * - -99% to -90%
     - 0
   * - -90% to -40%
     - 4
   * - -40% to +0%
     - 8
   * - +0% to +40%
     - 1
   * - +40% to +900%
     - 7
   * - +900% to +9900%
     - 2
   * - +9900% and above
     - 0

The following table lists the states outside 40% at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - Cell
     - When
     - Written (pW)
     - Kit (pW)
     - Against the kit
     - Against its direct run
   * - lpflow_clkinvkapwr_2
     - ``!A``
     - 0.1644
     - 0.64
     - -74.3%
     - 8.64%
   * - lpflow_inputiso1p_1
     - ``!A&!SLEEP``
     - 2.893
     - 5.249
     - -44.9%
     - 0.50%
   * - lpflow_inputiso1p_1
     - ``A&!SLEEP``
     - 4.329
     - 1.145
     - +278.0%
     - 0.72%
   * - lpflow_inputiso1p_1
     - ``A&SLEEP``
     - 4.328
     - 0.3472
     - +1146.4%
     - 0.70%
   * - lpflow_inputiso0n_1
     - ``A&SLEEP_B``
     - 8.403
     - 1.474
     - +470.0%
     - 0.38%
   * - lpflow_isobufsrc_4
     - ``!A&!SLEEP``
     - 11.17
     - 4.105
     - +172.2%
     - 0.33%
   * - lpflow_isobufsrc_4
     - ``!A&SLEEP``
     - 11.15
     - 0.4812
     - +2217.8%
     - 0.22%
   * - lpflow_isobufsrc_4
     - ``A&!SLEEP``
     - 4.774
     - 12.88
     - -62.9%
     - 5.45%
   * - lpflow_isobufsrc_4
     - ``A&SLEEP``
     - 3.398
     - 11.56
     - -70.6%
     - 1.30%
   * - lpflow_clkbufkapwr_8
     - ``!A``
     - 22
     - 6.866
     - +220.4%
     - 0.11%
   * - lpflow_inputisolatch_1
     - ``!D&!SLEEP_B&Q``
     - 7.435
     - 3.479
     - +113.7%
     - 0.82%
   * - lpflow_inputisolatch_1
     - ``D&!SLEEP_B&Q``
     - 7.434
     - 3.234
     - +129.9%
     - 0.80%
   * - lpflow_inputisolatch_1
     - ``D&SLEEP_B&Q``
     - 7.388
     - 4.077
     - +81.2%
     - 0.70%

3. Results at ff_n40C_1v95
==========================

The following table gives the error of the written delay and slew tables against the kit's at ff_n40C_1v95, at the kit's grid points.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Median signed error
     - Median |error|
     - Entries
   * - Delay
     - +1.9%
     - 8.5%
     - 2780
   * - Slew
     - -3.3%
     - 7.7%
     - 2780

The following table gives the histogram of the signed errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - Delay entries
     - Slew entries
   * - below -50%
     - 36
     - 0
   * - -50% to -40%
     - 17
     - 0
   * - -40% to -30%
     - 42
     - 3
   * - -30% to -20%
     - 84
     - 86
   * - -20% to -10%
     - 323
     - 525
   * - -10% to +0%
     - 695
     - 1077
   * - +0% to +10%
     - 833
     - 639
   * - +10% to +20%
     - 312
     - 152
   * - +20% to +30%
     - 221
     - 199
   * - +30% to +40%
     - 31
     - 99
   * - +40% to +50%
     - 20
     - 0
   * - +50% and above
     - 166
     - 0

At the points that signoff simulates again, the written tables lie -0.18% (delay, 20 items) and -0.25% (slew, 20 items) from its ngspice runs at the median.

The written leakage lies +50.6% from the kit at the median (median |error| 52.7%), and 4 of 12 states lie within 40%.

The following table gives the histogram of the signed leakage errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - States
   * - below -99.9%
     - 0
   * - -99.9% to -99%
     - 0
   * - -99% to -90%
     - 0
   * - -90% to -40%
     - 1
   * - -40% to +0%
     - 0
   * - +0% to +40%
     - 4
   * - +40% to +900%
     - 7
   * - +900% to +9900%
     - 0
   * - +9900% and above
     - 0

The following table lists the states outside 40% at ff_n40C_1v95.

.. list-table::
   :header-rows: 1

   * - Cell
     - When
     - Written (pW)
     - Kit (pW)
     - Against the kit
     - Against its direct run
   * - lpflow_clkinvkapwr_2
     - ``!A``
     - 0.05226
     - 0.1724
     - -69.7%
     - 0.89%
   * - lpflow_clkinvkapwr_2
     - ``A``
     - 28.4
     - 18.62
     - +52.6%
     - 0.00%
   * - lpflow_isobufsrc_4
     - ``!A&!SLEEP``
     - 37.9
     - 24.81
     - +52.8%
     - 0.00%
   * - lpflow_isobufsrc_4
     - ``!A&SLEEP``
     - 37.9
     - 24.8
     - +52.8%
     - 0.00%
   * - lpflow_isobufsrc_4
     - ``A&!SLEEP``
     - 9.709
     - 6.535
     - +48.6%
     - 0.07%
   * - lpflow_inputisolatch_1
     - ``!D&!SLEEP_B&Q``
     - 16.43
     - 7.282
     - +125.6%
     - 0.16%
   * - lpflow_inputisolatch_1
     - ``D&!SLEEP_B&Q``
     - 16.43
     - 7.278
     - +125.7%
     - 0.16%
   * - lpflow_inputisolatch_1
     - ``D&SLEEP_B&Q``
     - 16.38
     - 7.769
     - +110.9%
     - 0.14%

4. Results at ss_100C_1v60
==========================

The following table gives the error of the written delay and slew tables against the kit's at ss_100C_1v60, at the kit's grid points.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Median signed error
     - Median |error|
     - Entries
   * - Delay
     - -17.8%
     - 18.2%
     - 2826
   * - Slew
     - -16.4%
     - 16.4%
     - 2826

The following table gives the histogram of the signed errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - Delay entries
     - Slew entries
   * - below -50%
     - 78
     - 1
   * - -50% to -40%
     - 196
     - 78
   * - -40% to -30%
     - 359
     - 275
   * - -30% to -20%
     - 606
     - 731
   * - -20% to -10%
     - 756
     - 782
   * - -10% to +0%
     - 494
     - 780
   * - +0% to +10%
     - 221
     - 179
   * - +10% to +20%
     - 101
     - 0
   * - +20% to +30%
     - 15
     - 0
   * - +30% to +40%
     - 0
     - 0
   * - +40% to +50%
     - 0
     - 0
   * - +50% and above
     - 0
     - 0

At the points that signoff simulates again, the written tables lie -0.19% (delay, 20 items) and -0.21% (slew, 20 items) from its ngspice runs at the median.

The written leakage lies -99.9% from the kit at the median (median |error| 99.9%), and 0 of 12 states lie within 40%.

The following table gives the histogram of the signed leakage errors.

.. list-table::
   :header-rows: 1

   * - Signed error
     - States
   * - below -99.9%
     - 6
   * - -99.9% to -99%
     - 6
   * - -99% to -90%
     - 0
   * - -90% to -40%
     - 0
   * - -40% to +0%
     - 0
   * - +0% to +40%
     - 0
   * - +40% to +900%
     - 0
   * - +900% to +9900%
     - 0
   * - +9900% and above
     - 0

The following table lists the states outside 40% at ss_100C_1v60.

.. list-table::
   :header-rows: 1

   * - Cell
     - When
     - Written (pW)
     - Kit (pW)
     - Against the kit
     - Against its direct run
   * - lpflow_clkinvkapwr_2
     - ``!A``
     - 0.3686
     - 1051
     - -100.0%
     - 8.03%
   * - lpflow_clkinvkapwr_2
     - ``A``
     - 3.344
     - 8443
     - -100.0%
     - 0.68%
   * - lpflow_isobufsrc_4
     - ``!A&!SLEEP``
     - 9.218
     - 6264
     - -99.9%
     - 2.94%
   * - lpflow_isobufsrc_4
     - ``!A&SLEEP``
     - 7.102
     - 827.4
     - -99.1%
     - 2.60%
   * - lpflow_isobufsrc_4
     - ``A&!SLEEP``
     - 39.19
     - 1.397e+04
     - -99.7%
     - 5.02%
   * - lpflow_isobufsrc_4
     - ``A&SLEEP``
     - 3.526
     - 1.07e+04
     - -100.0%
     - 6.54%
   * - lpflow_inputisolatch_1
     - ``!D&!SLEEP_B&!Q``
     - 4.027
     - 1.311e+04
     - -100.0%
     - 1.30%
   * - lpflow_inputisolatch_1
     - ``!D&!SLEEP_B&Q``
     - 12.11
     - 9868
     - -99.9%
     - 3.87%
   * - lpflow_inputisolatch_1
     - ``!D&SLEEP_B&!Q``
     - 3.832
     - 1.313e+04
     - -100.0%
     - 0.52%
   * - lpflow_inputisolatch_1
     - ``D&!SLEEP_B&!Q``
     - 4.497
     - 1.375e+04
     - -100.0%
     - 1.07%
   * - lpflow_inputisolatch_1
     - ``D&!SLEEP_B&Q``
     - 12.07
     - 8286
     - -99.9%
     - 3.86%
   * - lpflow_inputisolatch_1
     - ``D&SLEEP_B&Q``
     - 12.4
     - 8902
     - -99.9%
     - 3.42%

5. What the plain netlists leave out
====================================

Both chelm and signoff simulate the kit's plain netlists, which carry no drain
or source areas and perimeters and no wiring. The written tables lie 0.15% to
0.35% from signoff's ngspice at the median at every corner, so the bias of
sections 2 to 4 lies between the plain netlists and the kit's tables, not in
the characterisation. The script parasitics.py under doc/ measures two things
that the plain netlists leave out, and one that the model cards could add. It
gives every device of a netlist copy the contacted diffusion of an unshared
source and drain of the hd cells, 0.265 um beyond the gate, so that AD = AS =
W x 0.265 um and PD = PS = 2 (W + 0.265 um). A Magic extraction of the
inverter's layout gives these figures for three of its four unshared
diffusions, 0.26 um for the fourth and 0.14 um for the shared ones, so the
junctions here are an upper estimate. It
also runs the leak decks with GIDL removed from the model cards (agidl = agisl =
0) and with gate tunnelling switched on (igcmod = igbmod = 1). Every run uses
chelm's own arc or leak deck on a copy of the netlists or of the model section.

5.1 Delay and slew
------------------

The following table gives the A to Y delays and slews of clkinvkapwr_2 at the
kit's first grid point (10 ps input slew, 0.5 fF load), on the plain netlist and
with junction areas, beside the kit's tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - Table
     - Plain (ps)
     - Junction areas (ps)
     - Kit (ps)
   * - tt_025C_1v80
     - cell_rise
     - 12.25
     - 15.31
     - 16.96
   * - tt_025C_1v80
     - cell_fall
     - 12.90
     - 16.74
     - 19.84
   * - tt_025C_1v80
     - fall_transition
     - 5.585
     - 9.226
     - 10.53
   * - ff_n40C_1v95
     - cell_rise
     - 10.60
     - 12.89
     - 13.07
   * - ff_n40C_1v95
     - cell_fall
     - 9.376
     - 11.61
     - 13.50
   * - ss_100C_1v60
     - cell_rise
     - 16.08
     - 20.94
     - 25.81
   * - ss_100C_1v60
     - cell_fall
     - 19.99
     - 27.21
     - 35.88

At this point the junction areas raise the delays by 22% to 36% and the slews
by 52% to 72%, and close most of the gap to the kit at tt_025C_1v80 and
ff_n40C_1v95. At the middle of the kit's grid (122 ps and 14 fF at tt), where
the load dominates, they add 2.2% to 4.7%. There the kit's cell_fall stays 7%
slower than the run with junction areas at tt_025C_1v80 and 14% slower at
ss_100C_1v60 (227.8 ps against 199.9 ps). The junction capacitance therefore
accounts for the bias at small loads, and the rest of the bias at
ss_100C_1v60 is not explained by it.

5.2 Leakage
-----------

The following table gives the leakage of clkinvkapwr_2 at ss_100C_1v60 in pW.

.. list-table::
   :header-rows: 1

   * - State
     - Plain
     - Junction areas
     - No GIDL
     - Kit
   * - ``A``
     - 3.322
     - 11.43
     - 2.137
     - 8443
   * - ``!A``
     - 0.3412
     - 3.380
     - 0.3412
     - 1051

The plain figures are those of the direct runs of ``chelm sample`` (3.3216 pW
and 0.34124 pW). The model cards switch gate tunnelling off (igcmod = 0, igbmod
= 0). With both switched on, ngspice's BSIM4 parameter check refuses the cards,
because nigc, nigbacc and nigbinv are 0, so these cards hold no gate leakage
that a netlist could add.

The following table gives, for every state of the cells built at each corner,
the kit's value over the plain netlist's direct run, and the factors by which
junction areas and the removal of GIDL change that run.

.. list-table::
   :header-rows: 1

   * - Models and temperature
     - States
     - Kit over plain, median
     - Kit over plain, range
     - Junction areas
     - No GIDL
   * - tt_025C_1v80
     - 22
     - 1.07
     - 0.043 to 4.23
     - 0.774 to 0.994
     - 0.011 to 2.81
   * - ff_n40C_1v95
     - 12
     - 0.665
     - 0.442 to 3.33
     - 0.250 to 0.998
     - 0.0025 to 3.32
   * - tt models at 100 C, kit tt_100C_1v80
     - 22
     - 27.8
     - 2.23 to 75.1
     - 1.16 to 1.85
     - 0.662 to 1.24
   * - ss_100C_1v60
     - 12
     - 1690
     - 120 to 3410
     - 1.51 to 10.3
     - 0.643 to 1.69

At 25 C and at -40 C the kit and the plain netlists agree at the median, and the
states outside 40% lie on both sides. There the leakage of the plain netlists
is mostly gate-induced drain leakage (GIDL) of the off devices. Without it the
direct runs of the combinational cells fall to 5% of their value at the median
at tt_025C_1v80 and to 1.5% at ff_n40C_1v95. In every combinational state
where the written value exceeds the kit's, GIDL is more than 90% of the run.
The latch's direct runs rise without GIDL, which was not traced further.

At 100 C the kit is 2.2 to 75 times the plain netlists at tt and 120 to 3400
times at ss. From 25 C to 100 C the kit's values at tt rise 327 times at the
median (39 to 603 times), and ngspice's 6.3 times (2.9 to 73 times). At 100 C
the kit's ss values are 4.5 times its tt values at the median, while the ss
model cards leak 0.11 times as much as the tt cards. Junction areas raise the
100 C runs by at most 1.85 times at tt and 10.3 times at ss, and the cards hold
no gate leakage. Neither accounts for the kit's leakage at 100 C, which follows
a trend in temperature and process that these model cards do not have. The
extracted netlists of phase 2 carry the junction areas and can be expected to
stay 39 to 739 times below the kit at ss_100C_1v60, the range of the kit over
the runs with junction areas. Each state outside 40% stands in signoff/pending
with its own figures from these runs.

6. Runs
=======

Sections 2 to 4 are the sections that ``make kit-report`` wrote on builds of
commit 222f414, as CI builds them: every cell at tt_025C_1v80 and the corner
sample at ff_n40C_1v95 and ss_100C_1v60, each built with ``make lib`` and
judged by signoff 1.6c (arcs, liberty and reference at tt_025C_1v80, the whole
configuration at the other two, each ending with only the corner-presence rows
open). The tables of that commit are made with the driver waveform (chelm arc
decks, section 1.3), while the kit declares a straight ramp for its own. Section 5 comes from
``PYTHONPATH=src .venv/bin/python doc/parasitics.py --corner CORNER --cells
LIST`` on commit cb58390, on libraries built on six cores between commits
bca8589 and 1de49f3, with ``--temp 100 --kit-corner tt_100C_1v80`` at tt
for 100 C and ``--delay lpflow_clkinvkapwr_2`` for the delays, one ngspice
thread a run. The Magic extraction of clkinvkapwr_2 ran ``extract all`` and
``ext2spice`` on the kit's mag view with the sky130A magicrc. The rows of signoff/pending for
inputiso1p_1, inputiso0n_1 and clkbufkapwr_8 at ff_n40C_1v95 and ss_100C_1v60
come from ``chelm report leakage`` and the same script on commit 01c4a1b, on
libraries that ``make lib check report`` built with every cell at those corners.
