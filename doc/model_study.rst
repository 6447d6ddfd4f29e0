.. ---------------------------------------------------------------------------
.. model_study.rst  Two-layer arc model, its rounds, and the model study
.. ---------------------------------------------------------------------------

=================
chelm model study
=================

1. Design
=========

Each table of an arc (cell_rise, cell_fall, rise_transition, fall_transition)
is modelled in two layers. The physical layer is the staged Elmore form: the
inner stage's delay and output slew are fitted to the internal node that the
arc decks measure, as functions of the input slew t, and the output stage is
fitted on the remaining delay with a slope expansion in x = s_inner / tau, where
tau = R (C + C_self) is the output stage's Elmore constant (MOS and Delay
Models, slides 51, 52, 57 and 63). Its coefficients are fitted by weighted least
squares, each point weighted by its own bound, and C_self is searched over 24
values from 0.1 to 20 times the device fit's value.

The correction layer is a Gaussian process (scikit-learn) on the physical
layer's residual over (ln t, ln C). The kernel is a constant times a Matern
kernel (nu = 2.5, one length scale an axis, 0.3 to 100) plus a white-noise
term. The residual is taken in one of two spaces, chosen per table by 5-fold
cross-validation on the training points alone:

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - space
     - residual
     - offered when
   * - bound
     - (y − p) / max(5% of \|y\|, 2 ps)
     - always; it is defined for either sign, and a residual of 19 bounds or more
       is refused because it no longer names one value
   * - log
     - ln(y / p)
     - every training value and every physical value is positive

The white-noise term is a variance, so its lower bound is the square of the
noise floor that ``chelm sample`` measured for that arc and table kind, as a
share of the bound (times 5% in the log space). The optimiser starts 4 times
from a fixed seed. Each fold of the cross-validation refits the physical
layer's coefficients and the process's residuals on the other folds and keeps
C_self, the knots and the process's hyperparameters of the fit on all training
points, so a fold costs two linear solves. Every term of both layers, the
process's training inputs, residuals and dual coefficients are written to the
fit file, and ``chelm lib`` reads the model back from it alone. A missing or
garbled process entry fails ``chelm lib`` with the file and table named.

Errors are given as a share of the bound, so 1.00 lies on the bound: 5% of the
measured value, or 2 ps where that is more.

2. Rounds
=========

An arc starts with 40 points (``--n``): 30 training points, with the four box
corners and eight points on the box edges, and 10 held-out points, half of them
on the box edges. Each round fits both layers on the training points and adds
fourteen training points: six judges drawn as below, and eight taken in order of
the process's latent deviation over the bound, the deviation without the
white-noise term, at every candidate point (the kit grid, the midpoints between
its rows and columns, and the rows and columns of the refined table), each at
least one kit grid step from every point taken before it in either axis. The
points run in their arc's session, each at its own stop time and the corner's
step (doc/arc_decks.rst), and join the training points.

The judges sample the lattice of the kit grid and its midpoints (13 by 13 nodes
on a 7 by 7 grid) in six strata, one judge each in every round, so a stop after
any round has seen every stratum. The strata are listed below.

.. list-table::
   :header-rows: 1

   * - stratum
     - nodes
   * - four corner blocks
     - the 3 by 3 nodes at each corner of the box
   * - largest slew row
     - the last row (largest slew) outside the corner blocks
   * - largest load column
     - the last column (largest load) outside the corner blocks

Within a stratum the nodes are taken in the order in which a scrambled Sobol
draw over the lattice (seed 20261221) first meets them. A node is passed over
when a training, held-out or regression point lies on it, when an earlier round
judged it, or when this round has already taken it. A stratum with no node left
is skipped and the round record names it. The deviation's points are taken from the same
candidates less the judges, so a held-out or regression node never becomes a
training point.

A judge is scored before it joins the fit. Its measured value is compared, in
all four tables and as a share of the bound, with the tables that the fit which
chose its round would write: refined as ``chelm lib`` refines them and read
back bilinearly. After round r (r of 2 or more) an arc stops when every judge of
round r lies within 0.5 of the bound and the stop ratio (the largest latent
deviation over the bound at the candidates) of the fit after round r is 0.25 or
less. No arc stops after its first round, because the judges of one round passed
on clkinvkapwr_2 A-Y at tt_025C_1v80 (worst 0.17) while ``make study`` found a
grid point at 0.78 of the bound. Otherwise it stops after 3 rounds, at 72 training points and 168
transients. The cross-validated worst is recorded and printed, and decides
nothing. ``chelm sample`` records for every round the fitted points, each judge
with its share and worst table, the stop ratio, the cross-validated worst, the
decision, the next round's judges and points and any skipped stratum in
``samples/rounds.json``, and ``chelm fit`` refits from the stored points. The
held-out and regression points enter no fit, no choice of space, point or stop.
Tests change every held-out and regression value and find every choice, judge
and decision unchanged.

A table is written on the kit grid with a row or column added wherever bilinear
interpolation of the model is off by more than 0.2 of the bound, up to 41 a
side. An arc is written only when its written tables, read back and
interpolated bilinearly as OpenSTA does, lie within the bound at every
held-out and regression point.

3. Model study
==============

``make study`` runs the grid decks of all eight combinational arcs at
tt_025C_1v80: the kit's 7 by 7 grid and every midpoint between its rows and
columns, 169 points an arc. Each candidate is fitted on its training points and
judged on the grid points that its fit did not use. The direct grid is the
kit's 49 grid points simulated and interpolated bilinearly, judged at the 120
midpoints, as a characteriser that runs every grid point writes it. Transients
count two copies a point, one for each input edge; the 20 transients of the
held-out points, which every candidate but the direct grid needs for the write
rule, are left out.

The table below was written by ``chelm study`` after ``make study`` in this
repository's build at commit 3f1f2a9 (2026-12-20), under the first stop rule,
with which every arc ran three rounds of eight points. Each entry is the worst
table's error over the bound, with the transients its fit used. Section 7 gives
the same study under the judged stop.

.. code-block:: text

   ====================  ========  ============  ============  ==============  ==============  ============
   cell                  arc       lecture form  staged form   two layers, no  two layers,     direct 7x7
                                                               rounds          rounds          grid
   ====================  ========  ============  ============  ==============  ==============  ============
   lpflow_clkinvkapwr_2  A-Y       17.50 (60)    1.24 (60)     1.20 (60)       0.48 (108)      1.71 (98)
   lpflow_inputiso1p_1   A-X       12.10 (60)    1.77 (60)     1.57 (60)       0.36 (108)      1.04 (98)
   lpflow_inputiso1p_1   SLEEP-X   12.37 (60)    0.98 (60)     0.84 (60)       0.13 (108)      0.93 (98)
   lpflow_inputiso0n_1   A-X        9.19 (60)    1.99 (60)     1.93 (60)       0.22 (108)      0.84 (98)
   lpflow_inputiso0n_1   SLEEP_B-X  9.18 (60)    1.46 (60)     1.37 (60)       0.46 (108)      0.84 (98)
   lpflow_isobufsrc_4    A-X       11.20 (60)    1.18 (60)     0.95 (60)       0.36 (108)      0.67 (98)
   lpflow_isobufsrc_4    SLEEP-X   25.02 (60)    1.19 (60)     1.06 (60)       0.40 (108)      2.01 (98)
   lpflow_clkbufkapwr_8  A-X       11.39 (60)    2.10 (60)     2.10 (60)       0.22 (108)      0.74 (98)
   ====================  ========  ============  ============  ==============  ==============  ============

The two layers with rounds miss worst on fall_transition on every arc, from 0.13
of the bound (inputiso1p_1 SLEEP-X at 282 ps and 9.1 fF) to 0.48 (clkinvkapwr_2
A-Y at 651 ps and 42.8 fF, 2.4%). The direct grid misses on cell_rise or
cell_fall at the 1.08 ns midpoint of the last slew interval on every arc, by up
to 2.01 of the bound (isobufsrc_4 SLEEP-X), because the delay bends there as
the ramp outlasts the output edge. A full 13 by 13 direct grid would take 338
transients an arc.

4. Findings
===========

The lecture's plain form (ln2 R C plus eta t, one resistance factor and one
eta a table) misses by 9 to 25 times the bound. Its delay is linear in t at
every load, while the measured delay of a one-stage arc turns from about
ln2 tau plus a small slope term at large loads to a share of t at small loads,
and goes negative for clkinvkapwr_2 at the slowest ramp and smallest load. It is
fitted beside the two layers on the same training points at every corner as the
measured verdict on the switched-resistor claim (section 5) and gates nothing.

The staged form alone misses on fall_transition of the two-stage arcs at slow
ramps and small loads, where the output edge follows the shape of the inner
node's waveform. A process on its residual fitted to the 30 starting points
helps little (1.20 to 2.10 of the bound on five arcs). Three rounds of eight
points placed by the latent deviation bring every arc to 0.48 or less.

The length scale's lower bound of 0.3 was set after a scratch build of the
study code at tt_025C_1v80 (2026-12-20, before commit 3f1f2a9, lower bound
0.05) found 0.10 in ln C on clkinvkapwr_2 fall_transition, with ripples between
the points that needed 27 table columns and missed 0.88 of the bound on the
grid. Sample points lie half a kit grid step apart at the closest (0.42 in
ln t, 0.55 in ln C), so a shorter scale is not resolved by them. The study's
grid decks informed that bound; the held-out points did not.

The cross-validated worst rarely reaches 0.5 of the bound, because each fold
keeps the hyperparameters of the full fit and a fold that drops a box corner
extrapolates. Under the first stop rule every arc therefore ran its three
rounds. The judged stop of section 2 replaced it, and section 7 gives the rounds
it takes.

5. Adoption and the lecture's verdict
=====================================

This section and the next hold the CI run of record of commit d285e18, before
sessions (doc/arc_decks.rst) and the judged stop.

The two layers with rounds are within 0.70 of the bound on the grid points of
every combinational arc at tt_025C_1v80 (0.48 at most), so the form is adopted
by the rule of the plan.

The table below gives, for each corner and arc of the CI run of record
(``.ci/run`` on a clean clone of commit d285e18, pinned to 2 cores), the
worst error of the written tables at the held-out and regression points, the
held-out worst of the lecture's form fitted on the same training points, and
the transients used (start, rounds, held-out, regression and noise).

.. code-block:: text

   ==============  ====================  =========  ====================  =======  ===================  =====
   corner          cell                  arc        written tables        lecture  transients: start,   total
                                                    (worst table)         form     rounds, held-out,
                                                                                   regression, noise
   ==============  ====================  =========  ====================  =======  ===================  =====
   tt_025C_1v80    lpflow_clkinvkapwr_2  A-Y        0.41 cell_fall         12.75    60  48  20   2   8  138
   tt_025C_1v80    lpflow_inputiso1p_1   A-X        0.38 fall_transition   11.65    60  48  20   0   8  136
   tt_025C_1v80    lpflow_inputiso1p_1   SLEEP-X    0.14 fall_transition   12.34    60  48  20   2   8  138
   tt_025C_1v80    lpflow_inputiso0n_1   A-X        0.15 fall_transition    9.74    60  48  20   0   8  136
   tt_025C_1v80    lpflow_inputiso0n_1   SLEEP_B-X  0.18 fall_transition   10.39    60  48  20   0   8  136
   tt_025C_1v80    lpflow_isobufsrc_4    A-X        0.26 fall_transition   10.34    60  48  20   0   8  136
   tt_025C_1v80    lpflow_isobufsrc_4    SLEEP-X    0.37 rise_transition   13.27    60  48  20   0   8  136
   tt_025C_1v80    lpflow_clkbufkapwr_8  A-X        0.16 fall_transition   10.95    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_clkinvkapwr_2  A-Y        0.37 fall_transition   15.40    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_inputiso1p_1   A-X        0.24 fall_transition   12.92    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_inputiso1p_1   SLEEP-X    0.14 fall_transition   12.93    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_inputiso0n_1   A-X        0.20 fall_transition   10.09    60  48  20   4   8  140
   ff_n40C_1v95    lpflow_inputiso0n_1   SLEEP_B-X  0.26 fall_transition    9.60    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_isobufsrc_4    A-X        0.47 fall_transition   10.48    60  48  20   0   8  136
   ff_n40C_1v95    lpflow_isobufsrc_4    SLEEP-X    0.32 rise_transition   13.81    60  48  20   2   8  138
   ff_n40C_1v95    lpflow_clkbufkapwr_8  A-X        0.29 cell_rise         10.14    60  48  20   0   8  136
   ss_100C_1v60    lpflow_clkinvkapwr_2  A-Y        0.72 cell_fall         12.77    60  48  20   0   8  136
   ss_100C_1v60    lpflow_inputiso1p_1   A-X        0.24 fall_transition   13.83    60  48  20   0   8  136
   ss_100C_1v60    lpflow_inputiso1p_1   SLEEP-X    0.21 fall_transition   14.01    60  48  20   0   8  136
   ss_100C_1v60    lpflow_inputiso0n_1   A-X        0.27 fall_transition   12.31    60  48  20   0   8  136
   ss_100C_1v60    lpflow_inputiso0n_1   SLEEP_B-X  0.59 fall_transition   12.40    60  48  20   0   8  136
   ss_100C_1v60    lpflow_isobufsrc_4    A-X        0.23 fall_transition   12.83    60  48  20   0   8  136
   ss_100C_1v60    lpflow_isobufsrc_4    SLEEP-X    0.50 fall_transition   17.02    60  48  20   0   8  136
   ss_100C_1v60    lpflow_clkbufkapwr_8  A-X        0.92 rise_transition   12.17    60  48  20   0   8  136
   ==============  ====================  =========  ====================  =======  ===================  =====

Every arc is written at every corner. The largest error of a written table is
0.92 of the bound, on rise_transition of clkbufkapwr_8 A-X at ss_100C_1v60, and
sign-off's own simulation passed every arc item of the three corners. The
lecture's plain form misses by 9.6 to 17.0 times the bound at every corner, so
the switched-resistor claim in that form does not hold to the bound for these
cells; the staged form keeps its R and C_self and adds the inner stage and the
slope expansion, and the process corrects what remains.

6. Cost
=======

Each arc takes 60 starting transients, 48 in its rounds, 20 for its held-out
points, 2 a regression point and 8 for the noise floor, 136 to 140 in all,
against 98 for the kit's 7 by 7 grid run directly and 338 for that grid with its
midpoints. The rounds run in decks of their own, 3 rounds of up to 15 decks a
corner, and each deck pays the models' load time.

The ngspice core-seconds of each corner in the CI run of record are listed in
the following table beside those of the arc decks' run of record
(doc/arc_decks.rst section 5), which had no rounds.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - arcs, noise and rounds
     - all decks
     - all decks, no rounds
   * - tt_025C_1v80
     - 704.7 s
     - 723.1 s
     - 503.9 s
   * - ff_n40C_1v95
     - 889.1 s
     - 903.0 s
     - 651.4 s
   * - ss_100C_1v60
     - 846.6 s
     - 866.3 s
     - 776.5 s

The step times of the same run on 2 cores (``taskset -c 0,1``, ``CHELM_JOBS=2``,
HOME empty) are given in the following table, beside those of commit 541d7aa,
the last without rounds. The whole run took 35 minutes against the
specification's 60 and the plan's 45.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step
     - 541d7aa
     - d285e18
   * - install
     - 34 s
     - 34 s
   * - tests
     - 122 s
     - 149 s
   * - characterise tt_025C_1v80
     - 311 s
     - 438 s
   * - own checks tt_025C_1v80
     - 35 s
     - 38 s
   * - characterise ff_n40C_1v95
     - 341 s
     - 544 s
   * - own checks ff_n40C_1v95
     - 41 s
     - 47 s
   * - characterise ss_100C_1v60
     - 426 s
     - 515 s
   * - own checks ss_100C_1v60
     - 11 s
     - 38 s
   * - signoff run
     - 215 s
     - 324 s
   * - total
     - 1536 s
     - 2127 s

Sign-off's fault runs rebuild tt_025C_1v80 for each planted fault, rounds
included, so the signoff step grew with the rounds as well. Its last line in
the run of record was ``SIGNOFF PASS``, with every arc item of the three
corners passed.

7. Judged stop
==============

The judged stop of section 2 was first built with six of each round's eight
points given to judges and a stop allowed after the first round. ``make study``
at tt_025C_1v80 then found isobufsrc_4 SLEEP-X at 0.93 and clkinvkapwr_2 A-Y at
0.70 of the bound on the grid points no fit used, so the form was not adopted
under it. The deviation now keeps its eight points, the judges come beside
them, and no arc stops before its second round. The table below was written by
``chelm study`` after ``make study`` at tt_025C_1v80 under that rule, in a clone
of commit e17b974 with the second-round rule of commit 177a81d applied, on 6
cores. Every arc is within 0.70, so the two layers with rounds stay adopted.

.. code-block:: text

   ====================  ========  ============  ============  ==============  ==============  ============
   cell                  arc       lecture form  staged form   two layers, no  two layers,     direct 7x7
                                                               rounds          rounds          grid
   ====================  ========  ============  ============  ==============  ==============  ============
   lpflow_clkinvkapwr_2  A-Y       17.50 (60)    1.24 (60)     1.21 (60)       0.64 (116)      1.71 (98)
   lpflow_inputiso1p_1   A-X       12.10 (60)    1.76 (60)     1.56 (60)       0.37 (116)      1.04 (98)
   lpflow_inputiso1p_1   SLEEP-X   12.37 (60)    0.98 (60)     0.85 (60)       0.17 (116)      0.93 (98)
   lpflow_inputiso0n_1   A-X        9.19 (60)    1.99 (60)     1.93 (60)       0.25 (116)      0.84 (98)
   lpflow_inputiso0n_1   SLEEP_B-X  9.18 (60)    1.47 (60)     1.38 (60)       0.31 (116)      0.84 (98)
   lpflow_isobufsrc_4    A-X       11.20 (60)    1.18 (60)     0.95 (60)       0.30 (116)      0.67 (98)
   lpflow_isobufsrc_4    SLEEP-X   25.02 (60)    1.19 (60)     1.06 (60)       0.36 (144)      2.01 (98)
   lpflow_clkbufkapwr_8  A-X       11.39 (60)    2.10 (60)     2.10 (60)       0.38 (144)      0.74 (98)
   ====================  ========  ============  ============  ==============  ==============  ============

The table below gives, for each corner and arc, the rounds the arc ran, its
transients, and the worst error of its written tables at the held-out and
regression points, beside that of fcf5014 (``make lib`` of each corner of the
whole cell list in the same clone, and of a clone of fcf5014 on cores 6 and 7).
Every arc is written at every corner. The largest error of a corner is 0.36 at
tt_025C_1v80, 0.42 at ff_n40C_1v95 and 0.68 at ss_100C_1v60, against 0.41, 0.47
and 0.92 on fcf5014. Eleven arcs have a larger worst than on fcf5014, most
isobufsrc_4 A-X at ss_100C_1v60 (0.62 against 0.23), because other points were
chosen and the noise floor changed (doc/arc_decks.rst). An arc runs 140 to 168
transients against 136 on fcf5014, since the judges come beside the deviation's
points, and both stand in ``signoff/pending``.

.. code-block:: text

   ==============  ====================  =========  ======  ===========  ====================  ====================
   corner          cell                  arc        rounds  transients   written tables        fcf5014
   ==============  ====================  =========  ======  ===========  ====================  ====================
   tt_025C_1v80    lpflow_clkinvkapwr_2  A-Y             2          142  0.24 cell_fall         0.41 cell_fall
   tt_025C_1v80    lpflow_inputiso1p_1   A-X             2          140  0.36 fall_transition   0.38 fall_transition
   tt_025C_1v80    lpflow_inputiso1p_1   SLEEP-X         2          142  0.16 fall_transition   0.14 fall_transition
   tt_025C_1v80    lpflow_inputiso0n_1   A-X             2          140  0.34 fall_transition   0.15 fall_transition
   tt_025C_1v80    lpflow_inputiso0n_1   SLEEP_B-X       2          140  0.23 fall_transition   0.18 fall_transition
   tt_025C_1v80    lpflow_isobufsrc_4    A-X             2          140  0.19 fall_transition   0.26 fall_transition
   tt_025C_1v80    lpflow_isobufsrc_4    SLEEP-X         3          168  0.21 rise_transition   0.37 rise_transition
   tt_025C_1v80    lpflow_clkbufkapwr_8  A-X             3          168  0.30 rise_transition   0.16 fall_transition
   ff_n40C_1v95    lpflow_clkinvkapwr_2  A-Y             3          168  0.19 rise_transition   0.37 fall_transition
   ff_n40C_1v95    lpflow_inputiso1p_1   A-X             2          140  0.28 fall_transition   0.24 fall_transition
   ff_n40C_1v95    lpflow_inputiso1p_1   SLEEP-X         2          140  0.20 fall_transition   0.14 fall_transition
   ff_n40C_1v95    lpflow_inputiso0n_1   A-X             2          144  0.17 fall_transition   0.20 fall_transition
   ff_n40C_1v95    lpflow_inputiso0n_1   SLEEP_B-X       2          140  0.27 fall_transition   0.26 fall_transition
   ff_n40C_1v95    lpflow_isobufsrc_4    A-X             2          140  0.42 fall_transition   0.47 fall_transition
   ff_n40C_1v95    lpflow_isobufsrc_4    SLEEP-X         2          142  0.39 rise_transition   0.32 rise_transition
   ff_n40C_1v95    lpflow_clkbufkapwr_8  A-X             2          140  0.32 fall_transition   0.29 cell_rise
   ss_100C_1v60    lpflow_clkinvkapwr_2  A-Y             3          168  0.38 cell_rise         0.72 cell_fall
   ss_100C_1v60    lpflow_inputiso1p_1   A-X             2          140  0.22 fall_transition   0.24 fall_transition
   ss_100C_1v60    lpflow_inputiso1p_1   SLEEP-X         2          140  0.18 cell_rise         0.21 fall_transition
   ss_100C_1v60    lpflow_inputiso0n_1   A-X             2          140  0.21 fall_transition   0.27 fall_transition
   ss_100C_1v60    lpflow_inputiso0n_1   SLEEP_B-X       2          140  0.60 fall_transition   0.59 fall_transition
   ss_100C_1v60    lpflow_isobufsrc_4    A-X             2          140  0.62 fall_transition   0.23 fall_transition
   ss_100C_1v60    lpflow_isobufsrc_4    SLEEP-X         3          168  0.47 fall_transition   0.50 fall_transition
   ss_100C_1v60    lpflow_clkbufkapwr_8  A-X             3          168  0.68 fall_transition   0.92 rise_transition
   ==============  ====================  =========  ======  ===========  ====================  ====================

The ngspice core-seconds of the same builds are listed in the following table.
A run taken from the cache counts the core-seconds of the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - judged stop
     - fcf5014
     - share
   * - tt_025C_1v80
     - 395.4 s
     - 837.8 s
     - 0.47
   * - ff_n40C_1v95
     - 356.5 s
     - 997.7 s
     - 0.36
   * - ss_100C_1v60
     - 447.0 s
     - 973.9 s
     - 0.46

8. Energy
=========

The internal energy of each output edge (rise_power and fall_power, in pJ, as
the arc decks measure it) is modelled in the same two layers over the same
training points, and the rounds of section 2 serve both. The bound of an energy
is 10% of its value or 0.001 pJ, whichever is larger.

The staged Elmore form describes a delay, not an energy, so the physical layer
of an energy is the plane

    E = a + b t + c C + d t C

fitted by weighted least squares, each point weighted by its own energy bound.
The load's own charge is taken out of the measured energy, so what is left is
drawn by the cell itself. The constant term holds the charge of the internal
nodes and of the output's own diffusion, which every edge moves once. The short
circuit current flows while the input ramp crosses the window in which both
networks conduct, so its charge grows with t. How long that window stays open
depends on how fast the output moves away, which the load sets, so the product
term carries the share of the short circuit that a slow output prolongs, and the
c C term carries what little of the load's charge the window misses. A plane in
t and C with their product is exactly what a bilinear table holds, so where
the energy follows the physical layer the written table reads back without
interpolation error, and the tables are written on the grid that the timing
tables of the arc refine (section 2) with no rows or columns of their own.

The correction is the Gaussian process of section 1 on the plane's residual in
units of the energy bound, (y − p) / max(10% of \|y\|, 0.001 pJ). The log space
is not offered, because a fall energy can lie near zero or below it. A residual
of 9.5 bounds or more is refused, for the reason given in section 1. The lower
bound of the white-noise term is the square of the energy noise floor that
``chelm sample`` wrote for the arc and table, as a share of the energy bound,
and a noise record without an energy entry, or with a garbled one, fails the fit
with the table named. The five-fold cross-validation is that of section 1, with
the plane refitted on the other folds.

Each fit file holds both energy tables beside the four timing tables, each with
its bound, every term of both layers and its judgement on the held-out and
regression points. ``chelm fit`` prints the held-out worst of rise_power and
fall_power as a share of the energy bound beside the timing worst. In the rounds
the latent deviation of each energy table, over its own bound, joins that of the
timing tables at every candidate, so the stop ratio and the choice of points
take the least sure of the six tables. A judge is scored in all six tables, each
against its own bound. The round counts, the limits and the stop rule are those
of section 2.

An arc's internal_power group is written only when its timing group is written
and its energy tables, read back bilinearly, lie within the energy bound at every
held-out and regression point. Otherwise the group is left out, its error is
recorded in omitted.json, and the output has no internal_power from that pin,
which ``chelm check written`` accepts only while the corner's energy row stands
in signoff/pending.

Tests fit made-up energy surfaces: a plane with a broad bend is recovered within
its bound on a grid of 81 points, and with the plane's coefficients forced a
quarter low, which puts the physical layer alone more than a bound off at the
held-out points, the correction still brings both tables within the bound. No
figure from the project's own ngspice runs is given here yet, because the arc
decks of this commit do not measure energy.
