.. ---------------------------------------------------------------------------
.. arc_decks.rst  Arc decks: windows, step control, noise and cost
.. ---------------------------------------------------------------------------

=====================
chelm arc decks
=====================

1. Design
=========

The arc decks below replace the pulse copies, the fixed stop time and the 1 ps
maximum step of the sampling section of the plan (chelm architecture, section
3). The sample points of every arc of a cell are split into three slew bands, equal
shares of the log slew range that the cell's index grids span, and all copies of
the cell that fall in one band share one ngspice deck. The points of each of the
model's rounds (doc/model_study.rst) go to decks of their own, one a cell and
band, which run to the stop time of their band's starting deck at the same step.
The band of a point depends on its slew alone, so earlier decks keep their text,
their cache entries and their values.

Each point has two copies of the cell, one whose input rises and one whose input
falls. Each copy starts from the deck's DC operating point, and every input ramp
starts at T1 = 50 ps, so the busy times of all copies coincide. The input is a
straight ramp whose 20% to 80% time is the point's slew, so its full swing takes
slew / 0.6. A copy measures the 50% delay from its input to the output and to the
output of each inner stage on the arc's path, and the 20% to 80% slew of each of
these nodes. cell_rise and rise_transition come from the copy whose output
rises, cell_fall and fall_transition from the other.

A copy that gives both edges, its input ramping back once the first edge has
settled, was used before and was dropped, because the second edge depended on
how long the copy had waited. A node inside a series stack that is left floating
by the first edge drifts back by leakage over microseconds. The following table
gives the 50% delay at 10 ps slew and 0.5 fF after an earlier edge at several
gaps and from the DC operating point. It was measured with decks of their own
in the design review of this deck arrangement (doc/design_review.rst, section
4).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - arc and corner
     - gap 1 ns
     - 10 ns
     - 100 ns
     - 1 µs
     - DC
   * - isobufsrc_4 SLEEP to X rise, tt_025C_1v80
     - 42.15 ps
     - 42.77 ps
     - 43.12 ps
     - 43.40 ps
     - 43.87 ps
   * - inputiso1p_1 SLEEP to X fall, tt_025C_1v80
     - 145.11 ps
     - 145.81 ps
     - 146.19 ps
     - 146.43 ps
     - 146.82 ps
   * - inputiso1p_1 SLEEP to X fall, ff_n40C_1v95
     - 98.46 ps
     - 98.82 ps
     - 99.06 ps
     - 99.21 ps
     - 99.38 ps

A table entry is the delay of one input edge with the library's driver
waveform, which is how sign-off describes its own check of the tables (a single
input edge from 0 to the full swing, ``signoff help models``), and the transient
approaches the DC value as the gap grows. The first row moves by 0.78 of the
bound between a 1 ns gap and DC, so the starting state is part of what a table
means. The latch's copies are not built yet; they will keep the preset stored
value (``.ic``) that their two enable copies need.

2. Settle windows
=================

The transient of a copy must last until every measured node has reached its
rail. The window of a copy is

    window = slew / 0.6 + max(50 ps, 8 tau)

    tau = tau_inner + tau_own + R_out C_load

for the slower of the two output edges. tau_inner is the Elmore time of the
inner stages on the arc's path, tau_own the Elmore time of the output stage on
its own nodes with no load, and R_out the summed effective resistance of the
output stage's conducting stack (MOS and Delay Models, slides 59 and 68), all
from the alpha-power and capacitance fits of the devices at that corner. A deck
stops at T1 plus the longest window of its copies, on a 10 ps grid.

At the end of its own window, every measured node of a copy must lie within
0.5% of vdd of its rail. A node short of it, or a measure that finds no crossing,
is an error that names the copy (arc, slew, load and input edge), raised before
any sample file is written. A node that has come that close has crossed the 20%,
50% and 80% levels, so the check proves that every measured edge completed; the
step study of section 3 covers the accuracy of the values.

`chelm sample` prints the copy that used most of its window. The following
table gives it for each corner of the run of record (section 5).

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 14

   * - corner
     - fullest copy
     - share of its window
     - tau after the ramp
   * - tt_025C_1v80
     - isobufsrc_4 SLEEP to X, 10 ps, 0.5 fF, input fall
     - 0.64
     - 5.11
   * - ff_n40C_1v95
     - isobufsrc_4 SLEEP to X, 10 ps, 0.5 fF, input fall
     - 0.59
     - 4.75
   * - ss_100C_1v60
     - isobufsrc_4 SLEEP to X, 10 ps, 0.5 fF, input fall
     - 0.65
     - 5.19

At every corner the fullest copy has the smallest load, where the stack's inner
nodes and the end of the ramp weigh most against the load's time constant.

3. Step control
===============

Arc decks run with ngspice's truncation-error control, reltol = 1e-7 and
trtol = 1, under a maximum step of 9.88 ps. Maximum steps are kept off the
0.1 ps grid of the PWL corners, because a step lattice that meets a PWL corner
stopped ngspice with 'timestep too small'. The setting was chosen by the step
study (``make study-steps``), which runs every sample point of every arc of the
five cells under each candidate and compares every measured delay and slew with
a reference run at a 0.25 ps maximum step, reltol = 1e-5 and trtol = 1. The
following table gives the worst difference over the bound of each kind of
measure at tt_025C_1v80, and the ngspice core-seconds of each candidate. The
study ran on 2026-12-20 with three to five ngspice processes on a machine
shared with other runs, so the core-seconds compare the candidates only
roughly (a second run of two candidates differed from the first by up to 18%).

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9

   * - maximum step, reltol, trtol
     - core-s
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - inner delay
     - inner slew
   * - 0.99 ps, 1e-3, 7 (the earlier setting)
     - 710
     - 0.0047
     - 0.0045
     - 0.0172
     - 0.0235
     - 0.0064
     - 0.0105
   * - 1.99 ps, 1e-3, 7
     - 506
     - 0.0205
     - 0.0252
     - 0.0739
     - 0.0709
     - 0.0162
     - 0.0456
   * - 9.88 ps, 1e-4, 7
     - 202
     - 0.1595
     - 0.3159
     - 1.0035
     - 0.8885
     - 0.3720
     - 0.7986
   * - 4.99 ps, 1e-6, 1
     - 329
     - 0.0023
     - 0.0130
     - 0.0237
     - 0.0167
     - 0.0045
     - 0.0210
   * - 9.88 ps, 1e-6, 1
     - 257
     - 0.0023
     - 0.0197
     - 0.0245
     - 0.0277
     - 0.0055
     - 0.0269
   * - 9.88 ps, 1e-7, 1 (chosen)
     - 368
     - 0.0005
     - 0.0044
     - 0.0053
     - 0.0077
     - 0.0013
     - 0.0048
   * - 19.88 ps, 1e-5, 1
     - 228
     - 0.0139
     - 0.0555
     - 0.1413
     - 0.1253
     - 0.0334
     - 0.1293
   * - 19.88 ps, 1e-6, 1
     - 322
     - 0.0024
     - 0.0171
     - 0.0259
     - 0.0378
     - 0.0058
     - 0.0176
   * - 49.88 ps, 1e-6, 1
     - 250
     - 0.0024
     - 0.0171
     - 0.0278
     - 0.0382
     - 0.0059
     - 0.0169
   * - 49.88 ps, 1e-7, 1
     - 410
     - 0.0005
     - 0.0042
     - 0.0059
     - 0.0080
     - 0.0011
     - 0.0060
   * - 99.88 ps, 1e-6, 1
     - 242
     - 0.0044
     - 0.0195
     - 0.0287
     - 0.0358
     - 0.0057
     - 0.0219

The reference itself took 2549 core-seconds. In the band decks the chosen
setting is three times closer to the reference than the earlier 1 ps cap, at
about half its cost. The worst points of every candidate lie at the smallest
load, where the output edge is fastest. A maximum step alone does not control
the error, because fast output edges occur in every slew band: the shortest
output transition of the run of record (section 5) at tt_025C_1v80 is 5.58 ps in
the fast band, 14.43 ps in the middle one and 23.92 ps in the slow one. A
9.88 ps cap at reltol 1e-4 moved rise_transition by 1.00 of the bound (table
above). The truncation tolerances place small steps where a copy's node moves.

The cap still matters where a deck holds few copies. A copy alone in its deck
is stepped only by its own edges, and a slow output edge is then sampled
sparsely and its crossings are interpolated. Under a 49.88 ps cap, scratch builds
of the working tree (``make sample``, 2026-12-20, not committed) measured a
noise floor of 0.439 ps at tt_025C_1v80 with reltol = 1e-6 and 0.475 ps at
ss_100C_1v60 with reltol = 1e-7,
both on isobufsrc_4 SLEEP to X rise_transition at the slowest ramp and 0.5 fF
(154 ps and 420 ps edges), over the 0.2 ps that section 4 allows. The 9.88 ps
cap brings the largest noise floor of any arc and corner to 0.133 ps (section
4).

The study was run again at ss_100C_1v60, whose slew index reaches 5 ns, with
four ngspice processes on the same shared machine. The following table gives
its results in the same form.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9

   * - maximum step, reltol, trtol
     - core-s
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - inner delay
     - inner slew
   * - 0.99 ps, 1e-3, 7 (the earlier setting)
     - 2066
     - 0.0047
     - 0.0093
     - 0.0135
     - 0.0106
     - 0.0047
     - 0.0072
   * - 1.99 ps, 1e-3, 7
     - 941
     - 0.0170
     - 0.0209
     - 0.0575
     - 0.0485
     - 0.0202
     - 0.0290
   * - 9.88 ps, 1e-4, 7
     - 358
     - 0.1603
     - 0.2172
     - 0.8677
     - 0.8007
     - 0.3559
     - 0.5806
   * - 4.99 ps, 1e-6, 1
     - 700
     - 0.0042
     - 0.0081
     - 0.0317
     - 0.0250
     - 0.0056
     - 0.0143
   * - 9.88 ps, 1e-6, 1
     - 366
     - 0.0061
     - 0.0116
     - 0.0479
     - 0.0437
     - 0.0057
     - 0.0250
   * - 9.88 ps, 1e-7, 1 (chosen)
     - 567
     - 0.0012
     - 0.0018
     - 0.0079
     - 0.0102
     - 0.0014
     - 0.0037
   * - 19.88 ps, 1e-5, 1
     - 291
     - 0.0241
     - 0.0433
     - 0.2124
     - 0.1634
     - 0.0340
     - 0.0969
   * - 19.88 ps, 1e-6, 1
     - 393
     - 0.0063
     - 0.0102
     - 0.0480
     - 0.0340
     - 0.0060
     - 0.0367
   * - 49.88 ps, 1e-6, 1
     - 268
     - 0.0062
     - 0.0104
     - 0.0480
     - 0.0344
     - 0.0060
     - 0.0301
   * - 49.88 ps, 1e-7, 1
     - 357
     - 0.0015
     - 0.0024
     - 0.0096
     - 0.0102
     - 0.0015
     - 0.0067
   * - 99.88 ps, 1e-6, 1
     - 231
     - 0.0057
     - 0.0101
     - 0.0480
     - 0.0345
     - 0.0066
     - 0.0399

The reference took 8698 core-seconds. At ss the chosen setting is again closer
to the reference than the earlier 1 ps cap (0.0102 against 0.0135 of the bound)
at about a quarter of its cost. Its cap costs more here than at tt, because
the slow band's edges are long: reltol = 1e-7 under a 49.88 ps cap would be as
close in the band decks at two thirds of the cost, but not in a deck of one copy,
which the noise floor uses.

4. Noise floor
==============

At each corner, two training points of each arc are run again: the box corners
at the smallest load with the slowest and with the fastest ramp. The step study
found the largest step errors at the first. Each is run once at the deck's step
control in a deck of the arc's own, and once at half the maximum step with
reltol ten times tighter. The spread of the three values of a point (band deck,
own deck, finer run) is the noise of that point, and the noise floor of an arc
and table kind is the larger of its two points, in ns and as a share of the
bound at that point. Step errors scale with the value, so the share carries over
to the arc's other points, and the correction layer of the model uses it.
`chelm sample` fails when a floor exceeds 0.2 ps (a tenth of the bound's 2 ps
part) or 0.1 of the bound at its point, and `chelm fit` fails without the floor.

The following table gives the largest floor over the arcs of each corner for
each table kind, in ps and as a share of the bound, from the run of record
(section 5). The largest of all, 0.133 ps, is 0.067 of the bound's 2 ps part.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - tt_025C_1v80
     - 0.012 ps (0.0018), inputiso0n_1 SLEEP_B to X
     - 0.019 ps (0.0093), isobufsrc_4 SLEEP to X
     - 0.133 ps (0.0173), isobufsrc_4 SLEEP to X
     - 0.050 ps (0.0090), clkinvkapwr_2 A to Y
   * - ff_n40C_1v95
     - 0.007 ps (0.0034), inputiso0n_1 SLEEP_B to X
     - 0.005 ps (0.0008), isobufsrc_4 SLEEP to X
     - 0.079 ps (0.0111), isobufsrc_4 SLEEP to X
     - 0.065 ps (0.0121), isobufsrc_4 SLEEP to X
   * - ss_100C_1v60
     - 0.014 ps (0.0007), inputiso0n_1 A to X
     - 0.045 ps (0.0223), isobufsrc_4 SLEEP to X
     - 0.067 ps (0.0112), isobufsrc_4 A to X
     - 0.063 ps (0.0039), isobufsrc_4 SLEEP to X

The largest share of any corner is 0.0223 (ss_100C_1v60, isobufsrc_4 SLEEP to
X cell_fall), a forty-fifth of the bound.

5. Cost
=======

Each arc has 40 sample points, and the regression points of
``tests/cases/regression/points.txt`` join them, so an arc runs 80 to 84
transients of the cell (two copies a point) and 8 more for its noise floor. A
direct 7 by 7 grid would be 98 transients an arc in the same arrangement, and
the grid with its midpoints 338.

The run of record is ``.ci/run`` on a clean clone of commit 5bfc97e, with HOME
empty, pinned to two cores (``taskset -c 0,1``, ``CHELM_JOBS=2``) on
2026-12-20, while other runs used the remaining cores of the machine. The
ngspice core-seconds that ``chelm sample`` printed for each corner are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - device sweeps
     - leakage
     - arcs and noise
     - total
     - sample step on 2 cores
   * - tt_025C_1v80
     - 14.4 s
     - 6.7 s
     - 482.9 s
     - 503.9 s
     - 263 s
   * - ff_n40C_1v95
     - 12.7 s
     - 7.0 s
     - 631.7 s
     - 651.4 s
     - 339 s
   * - ss_100C_1v60
     - 13.4 s
     - 6.0 s
     - 757.0 s
     - 776.5 s
     - 405 s

The step times of ``.ci/run`` before this arrangement (commit ae5a5d1, pulse
copies under a 1 ps cap, tt and ff only, the same pinning) and in the run of
record are compared in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - ae5a5d1
     - 5bfc97e
   * - install
     - 30 s
     - 33 s
   * - tests
     - 52 s
     - 130 s
   * - characterise tt_025C_1v80
     - 588 s
     - 274 s
   * - own checks tt_025C_1v80
     - 30 s
     - 27 s
   * - characterise ff_n40C_1v95
     - 685 s
     - 350 s
   * - own checks ff_n40C_1v95
     - 49 s
     - 33 s
   * - characterise ss_100C_1v60
     - not run
     - 413 s
   * - own checks ss_100C_1v60
     - not run
     - 10 s
   * - signoff run
     - 213 s
     - 204 s
   * - total
     - 1647 s
     - 1474 s

The three corners take 25 minutes on two cores, inside the 45 minutes that CI
plans for, so every cell is built at every corner and section 9's fallback (a
fixed sample of cells at ss and ff) is not needed. The tests take longer
because they now run band decks, direct runs and a noise measurement of their
own in ngspice.
