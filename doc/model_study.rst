.. ---------------------------------------------------------------------------
.. model_study.rst  Candidate arc delay forms on held-out and grid points
.. ---------------------------------------------------------------------------

=================
chelm model study
=================

1. Design
=========

Each arc is sampled at 40 points over its kit index box (log input slew, log
load), drawn from a scrambled Sobol sequence with a fixed seed. Thirty points
train the fit; they hold the four box corners and eight points on the box edges.
Ten points are kept out of the fit, five on the edges and five inside, and the
worst of them decides whether the arc is written. A form is adopted only if its
worst error on those ten points is 0.70 of the bound or less (3.5% where the 5%
part of the bound applies), which leaves room for table interpolation and
measurement.

The grid decks measure the same arcs on the kit's 7 by 7 index grid and on every
midpoint between its rows and columns, 169 points an arc, none of which is used
by the fit. They show how a form behaves where sign-off judges it (a grid point,
a point between, and sharp bends).

Errors are given as a share of the bound, so 1.00 lies on the bound: 5% of the
measured value, or 2 ps where that is more. The percentage in parentheses is
the relative error at the same point.

2. Candidate forms
==================

Every form is linear in its coefficients, which are fitted by weighted least
squares (scikit-learn) with each point weighted by its own bound. The stage
constant is tau = R (C + C_self), with R the sum of the effective resistances of
the output stage's conducting stack from the alpha-power fit (MOS and Delay
Models, slides 51 and 52) and C_self the diffusion and overlap capacitance on
the output net (slide 57). x = t / tau, where t is the input slew.

The candidates are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - form
     - terms
     - notes
   * - 1
     - ln2 (tau + tau_inner), t
     - The lecture's Elmore delay and slope term (slides 59, 61 and 63), one
       resistance factor and one eta per table. tau_inner is the Elmore constant of
       the inner stages, C_self is taken from the device fit.
   * - 2
     - tau x^p for p in 0, 1, 0.5, 1.5, 2, 0.25, 0.75, 2.5
     - The stage-normalised slope expansion with eight terms, C_self from the device
       fit.
   * - 2h
     - tau, t, a constant, tau h_k(ln x) for four hinges h_k, ln t, (ln t)², tau ln t
     - The same expansion with softplus hinges in ln x at four knots spread over the
       training points, so that no term grows faster than x. C_self is searched over
       24 values from 0.1 to 20 times the device fit's value.
   * - 3
     - as 2h, with x and the delay taken after the last inner stage
     - The inner stage's delay and output slew are fitted to the internal nodes that
       the arc decks measure, as functions of t alone. The output stage is fitted on
       the remaining delay with x = s_inner(t) / tau. For a one-stage arc it is 2h.

3. Results
==========

The table below was written by ``chelm study`` after ``make study`` in this
repository's build at tt_025C_1v80 on 2026-12-19. It gives each arc's worst
table.

.. code-block:: text

   =========================  ========  ======================================  =================  =================
   cell                       arc       form                                    held-out worst     grid worst
   =========================  ========  ======================================  =================  =================
   lpflow_clkinvkapwr_2       A-Y       1 lecture form                          13.54 ( 67.7%)     17.50 (344.7%)
   lpflow_clkinvkapwr_2       A-Y       2 slope expansion, powers of x           2.00 ( 25.7%)      2.34 ( 12.3%)
   lpflow_clkinvkapwr_2       A-Y       2h slope expansion, hinges in ln x       0.65 (  3.3%)      1.23 ( 12.5%)
   lpflow_clkinvkapwr_2       A-Y       3 staged, inner stage modelled           0.65 (  3.3%)      1.23 ( 12.5%)
   lpflow_inputiso1p_1        A-X       1 lecture form                          12.10 ( 60.5%)     12.10 ( 60.5%)
   lpflow_inputiso1p_1        A-X       2 slope expansion, powers of x          17.57 ( 87.8%)     33.26 (166.3%)
   lpflow_inputiso1p_1        A-X       2h slope expansion, hinges in ln x       1.61 (  8.0%)      2.07 ( 10.3%)
   lpflow_inputiso1p_1        A-X       3 staged, inner stage modelled           1.20 (  9.8%)      1.77 (  8.8%)
   lpflow_inputiso1p_1        SLEEP-X   1 lecture form                          12.32 ( 61.6%)     12.36 ( 61.8%)
   lpflow_inputiso1p_1        SLEEP-X   2 slope expansion, powers of x          17.86 ( 89.3%)     30.04 (150.2%)
   lpflow_inputiso1p_1        SLEEP-X   2h slope expansion, hinges in ln x       1.50 (  7.5%)      1.93 (  9.7%)
   lpflow_inputiso1p_1        SLEEP-X   3 staged, inner stage modelled           0.67 (  5.5%)      1.02 (  5.1%)
   =========================  ========  ======================================  =================  =================

The worst tables of candidate 3 in the same run are these:

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - arc
     - table
     - worst point
   * - clkinvkapwr_2 A-Y
     - cell_fall
     - grid 1.23 of the bound, 2.47 ps off at slew 1.5 ns, load 1.52 fF, where the
       delay is near zero
   * - inputiso1p_1 A-X
     - fall_transition
     - held-out 1.20 (2.39 ps at slew 21.5 ps, load 0.51 fF), grid 1.77 (5.84 ps at
       slew 1.5 ns, load 2.38 fF)
   * - inputiso1p_1 SLEEP-X
     - fall_transition
     - grid 1.02, 2.93 ps at slew 1.5 ns, load 2.38 fF

4. Findings
===========

The lecture's form misses by a factor of ten or more. Its delay is linear in t
at every load, while the measured delay of a one-stage arc turns from about
ln2 tau plus a small slope term at large loads to a share of t at small loads,
and goes negative for clkinvkapwr_2 at the slowest ramp and smallest load.

The plain slope expansion is worse on the two-stage arcs than the lecture form.
x spans about five decades over the box, and powers above one grow without
bound at slow ramps and small loads, so the fit trades the large-load points
against a few slow points.

Hinges in ln x keep every term between a constant and x and bring the one-stage
arc to 0.65 of the bound on held-out points. On the two-stage arcs the last
stage sees the inner node's slew, which is flat up to about 0.2 ns input slew
and then rises, so a form in the cell's input slew alone misses the falling
edge by about 8%.

Modelling the inner stage (candidate 3) brings cell_rise, cell_fall and
rise_transition of inputiso1p_1 within 0.52 of the bound on every grid point. The
falling output transition at slow ramps and small loads still misses, because
the output stage's edge there follows the shape of the inner node's waveform,
which a slew alone does not describe, and the inner node's slew itself moves
with the load through the output stage's gate-drain overlap.

The ten held-out points did not find the grid misses of clkinvkapwr_2 A-Y and
inputiso1p_1 SLEEP-X, both on the last slew row at loads under 3 fF. Each of
the two grid points is now a regression point of its arc
(``tests/cases/regression/points.txt``), simulated in every run and never
fitted, so both arcs are left out at tt_025C_1v80 and stand in the pending list
with the error at that point.

Two variations were tried in scratch builds on 2026-12-19 and are not adopted.
With 60 points a sample (12 held out, 16 edge training points) and with 80 (16
held out, 24 edge training points), set through ``chelm.sample.POINTS``, the
grid worst of candidate 3 on clkinvkapwr_2 A-Y was 1.24 and 4.00 of the bound,
and on inputiso1p_1 A-X 3.93 and 8.14. The search over C_self then picked
values at which the hinge terms extrapolate poorly between the training points
at small loads, so more points alone do not help this form. A load term in the
inner stage's fit helped inputiso1p_1 A-X and made the other two-stage arcs
worse.

5. Adoption
===========

No candidate reaches 0.70 of the bound on every arc, so no form is adopted by
the rule. The fit uses the best so far, candidate 3, and each arc is written or
left out on its own held-out and regression points. The gap stands in the pending list as
``study:adoption``.
