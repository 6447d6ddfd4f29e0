.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and where each is covered
.. ---------------------------------------------------------------------------

=====================
chelm design findings
=====================

1. Findings of the plan review
==============================

The findings below come from the plan's design review (chelm design review,
section 1), which worked cases through the plan before design work. Each keeps
its failing case, its severity and the fix taken, and names the test or run that
covers it in this repository. A finding whose
part is not built yet says so, and its part stands in ``signoff/pending``.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - fatal
     - The latch loop of lpflow_inputisolatch_1 is two clocked inverters. Evaluating
       every gate vector sets a_27_47# and a_193_47# both low and refuses the cell.
     - Stages are evaluated only over the gate values their driving stages produce;
       a loop cut by two elements conducting on opposite enable levels is a latch.
     - ``tests/test_discover.py`` finds the latch with data_in D and enable SLEEP_B,
       and with the gates of its clocked inverters swapped finds it open low with a
       falling_edge arc and rising constraints. ``signoff run`` judges its arcs,
       constraints, pulse width and leakage in CI.
   * - R2
     - fatal
     - The lecture's form a + b·C + η·t leaves far more than 5% worst error, so every
       arc would be left out.
     - The form is settled by a model study on grid decks and adopted only at 3.5%
       held-out worst or less.
     - doc/model_study.rst (``make study``). No candidate reaches 3.5% on every arc
       yet (``study:adoption`` in the pending list).
   * - R3
     - serious
     - Held-out points inside the box, with the box corners in training, miss the
       edges that sign-off judges.
     - Half the held-out points lie on the box edges, and the worst held-out error
       decides whether an arc is written.
     - ``tests/test_fit.py`` leaves out a model that is exact inside and 10% off on
       the last slew row. The model study also found grid misses on two arcs that the
       ten held-out points did not see. Those points are now regression points
       (section 3, case 11).
   * - R4
     - serious
     - The top load of the grid was to come from the fit, and the header templates
       hold placeholder indices.
     - Index grids come from each cell's own kit tables at the corner; max_capacitance
       is chelm's own.
     - ``tests/test_kit.py`` reads the grids of one cell at tt, ss and ff.
       ``chelm check capacitance`` runs ngspice at the written max_capacitance and the
       largest slew; ``tests/test_library.py`` covers the solver.
   * - R5
     - serious
     - The long-device fault edited a netlist that later steps rewrote, and the cache
       keyed files by path and size.
     - The netlist copy is made once and read by every step; the cache key holds the
       content of the deck, the copy and every model file reached.
     - ``tests/test_pool.py`` (an edit of equal length changes the key),
       ``tests/test_discover.py`` (discovery reads an edited copy), and the
       [[fault]] entry ``tests/faults/isobufsrc_4_long_sleep.patch``, which
       ``signoff run`` catches on the SLEEP to X delay items of isobufsrc_4 at
       tt_025C_1v80 (section 3.1).
   * - R6
     - serious
     - Dropping a side input from a when changes no table value, so sign-off would
       not catch it.
     - chelm check toggle toggles the related pin in every state each when admits.
     - ``chelm check toggle`` in ``make check`` (doc/toggle_decks.rst);
       ``tests/test_toggle.py`` passes an arc at 90.1% of vdd and fails it at 89.9%,
       passes a non-arc at 9.9% and fails it at 10.1%, fails a wider when before and
       after its simulation, and compares one latch copy with a direct deck. The [[fault]]
       entry ``tests/faults/when_literal_dropped.patch`` is caught by the state
       SLEEP=1 of the isobufsrc_4 A to X arc (section 5 of doc/toggle_decks.rst).
   * - R7
     - fatal
     - Three corners overran the 60-minute CI bound on 2 cores.
     - Slew-banded decks and step times printed by CI set n, bands and step.
     - ``.ci/run`` prints each step's time. tt and ff are built; ss is left out
       (``chelm:liberty:ss_100C_1v60/present``).
   * - R8
     - serious
     - The latch search is serial and pulse width had no copies.
     - Several offsets a round, rounds spread over the pool, pulse-width copies.
     - Eight offsets a transient, each round split over the pool's workers and run
       beside the other decks of ``chelm sample`` (``SearchPool``,
       ``test_searches_ride_along_and_finish``); doc/constraint_decks.rst gives the
       core-seconds.
   * - R9
     - serious
     - The enable arc moves Q once a pulse, and a leak operating point settles Q to D.
     - Two preset copies a point; .nodeset for stored leakage states.
     - ``tests/test_enable_arc.py`` refuses a deck whose preset is missing or stores
       one value twice, and a copy that did not start at its stored value; one
       point agrees with a direct deck. The leak deck sets .nodeset on the storage nets of every holding latch state
       and refuses a copy that settled off its stored levels
       (``tests/test_leakage.py``).
   * - R10
     - serious
     - At the default gmin an off nfet draws 1.84 pA, and every state lies under the
       20 pA floor, so a model that writes zero passes.
     - gmin 1e-15 in every deck and in sign-off's options; one state a cell at 10%.
     - Every deck template sets gmin 1e-15 and ``signoff/chelm.toml`` passes it to
       sign-off. ``chelm check leakage`` holds every state to 10% or 20 pA and the
       largest state of each cell to 10% with no floor; ``tests/test_leakage.py``
       fails a factor-2 error and a state 10.1% off with no floor.
   * - R11
     - minor
     - VPWR reaches no device in the KAPWR cells.
     - Power pins follow the source net of each stage's pull-up.
     - ``tests/test_discover.py`` gives KAPWR as related_power_pin of both clock cells.

2. Cases of the second review
=============================

Two cases were found by reading the plan after the first review. The latch rule
of case 1 and the energy of case 2 are built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule taken
     - covered by
   * - 1
     - A setup or pulse-width search that judges only the stored value converges
       where the loop barely resolves and Q arrives far later than its delay table,
       so a failing path is reported as met.
     - A constraint point passes only with the stored value right and Q within 10% of
       its delay at a wide offset; hold must leave Q undisturbed.
     - ``tests/test_constraints.py``: a delay push just under and over 10%, a
       stored value wrong at the last offset, glitches either side of a tenth of
       vdd, and one written setup against direct runs at and 30% short of it.
   * - 2
     - Sign-off holds switching energy to a factor of 1.35, but no deck measures it and
       no internal_power group is written, so a clock buffer reports almost no power.
     - Each arc-deck copy gets its own supply source; energy per output edge is taken
       less the load's CV² and leakage, and a missing energy group fails.
     - ``tests/test_energy_decks.py`` (the subtraction at both edges, a swapped
       edge, a missing supply measure, and clkinvkapwr_2's rise energy against a
       hand calculation and a direct deck), ``tests/test_energy.py`` (the energy
       model, its bound and the written groups) and ``tests/test_pin_energy.py``
       (input pin energy against a direct deck). signoff compares the energy of
       every written pin at every built corner in CI.

3. Review of the first landing
==============================

A review of the first landing read the code and ran mutations against a copy of
it. Each case below was fixed at its cause and given a test that fails on the
case. No bound was eased. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - A ``split()`` that also trains on the held-out rows passed the fit tests,
       because their only case moved one held-out point by 10%.
     - None needed in the fit. ``split()`` now also returns the regression rows
       and refuses a row of unknown role.
     - ``tests/test_fit.py::test_doubled_held_out_rows_leave_the_fit_unchanged``
       doubles every held-out row, asserts coefficients equal to a fit on the
       training rows alone and a held-out error equal to the value itself.
       ``tests/test_regression.py`` does the same for regression rows.
   * - 2
     - serious
     - Making the staged form equal to the hinge form passed every test, although
       the staged form writes every arc.
     - None needed in the fit.
     - ``tests/test_fit.py::test_staged_form_follows_a_two_stage_arc``: a synthetic
       two-stage arc with known inner delay and slew, predicted within 0.5% on
       held-out points, at least twice as close as the hinge form, and equal after
       a round trip through a fit file.
   * - 3
     - serious
     - ``rise_transition`` taken from the falling slew passed the deck test, which
       compared three values of one single-stage point.
     - None needed in the deck.
     - ``tests/test_sample.py`` compares all four tables of clkinvkapwr_2 A to Y,
       and the four tables with the internal node's delays and slews of
       inputiso1p_1 A to X, with hand-written direct decks at 1%. Each compared
       pair differs from its swapped partner by more than the tolerance.
   * - 4
     - serious
     - ``check written`` read omitted.json and ``check leakage`` the fit files, so
       a writer that dropped every timing group passed ``make check``.
     - ``check written`` parses ``build/lib/CORNER/chelm.lib``. Every arc that is
       not left out must have its timing group with the discovered sense, type,
       when and sdf_cond, and four tables equal to the model on the refined grid
       that also meet the bound at every held-out and regression point when
       interpolated. Every leakage state must have its leakage_power group equal
       to the fit, once.
     - ``tests/test_checks.py``: a dropped timing group, a wrong when, sense or
       sdf_cond, a changed table value, an index off the refined grid, a table
       that misses a regression point, a missing library, and a dropped, doubled or
       changed leakage state each fail.
   * - 5
     - minor
     - The README said every leakage state lies within 10% of its operating point.
     - The README states the rule as coded: 10% or 20 pA, whichever allowance is
       larger, and the largest state of each cell at 10% with no floor.
     - ``tests/test_leakage.py`` holds the rule (a factor-2 error and a state 10.1%
       off with no floor fail).
   * - 6
     - serious
     - The long-device fault's ``fails = "arcs"`` matched any arcs item, and the
       patch also raises the written capacitance of SLEEP.
     - The [[fault]] entry names the SLEEP to X delay items of isobufsrc_4 at
       tt_025C_1v80 (``arcs:...isobufsrc_4/tt_025C_1v80/delay/SLEEP-X@A/*``).
     - ``signoff run``. The item that caught it in the run of record is given in
       section 3.1.
   * - 7
     - minor
     - Energy stood pending at tt_025C_1v80 only, while ff_n40C_1v95 was also
       built without internal_power.
     - One ``energy:CORNER`` row a built corner. ``check written`` fails while a
       written cell has no internal_power and its corner has no row, and when the
       row stands with every written cell carrying energy groups.
     - ``tests/test_checks.py::test_energy_row_stands_while_a_written_cell_has_no_internal_power``.
   * - 8
     - minor
     - The leakage check could print a state twice, because the comparison keyed
       the model by when and passed a duplicate in the samples.
     - The comparison refuses a state listed twice on either side, the samples must
       hold every discovered state once, the leak deck refuses a state twice, and a
       cell list refuses a cell listed twice.
     - ``tests/test_leakage.py`` (duplicate in either list, a missing and an
       undiscovered state, a leak deck with a state twice) and
       ``tests/test_cli.py::test_a_cell_listed_twice_fails``.
   * - 9
     - minor
     - A ``.param`` or ``.include`` inside a subckt was passed over. The kit's time,
       leakage and load units were copied without a check. max_capacitance fell
       back to the largest index load while the documents called every value
       chelm's own. ``test_example_capacitances`` asserted constants computed in
       the test.
     - The reader refuses a dot card inside a cell. The header must give 1ns, 1V,
       1nW and (1, pf). A max_capacitance at the grid's largest load is stated in a
       comment under the cell group, which merge keeps, and in the README. The
       example test runs the product's ``net_capacitance``.
     - ``tests/test_netlist.py``, ``tests/test_liberty.py`` (each unit wrong in
       turn), ``tests/test_library.py`` (the comment, and its survival through
       merge) and ``tests/test_elmore.py::test_example_capacitances``.
   * - 10
     - serious
     - A random draw at review found written arcs that miss between the points the
       fit saw: ff_n40C_1v95 inputiso0n_1 A to X fall_transition (1.44 and 1.41 of
       the bound) and ff_n40C_1v95 isobufsrc_4 SLEEP to X fall_transition (1.24).
     - The three points are regression points in
       ``tests/cases/regression/points.txt``. They join the arc decks of their
       slew band, are never fitted, and are judged with the held-out points, on
       the model and on the written tables interpolated as OpenSTA does. Both arcs
       are left out and listed.
     - ``tests/test_regression.py`` (never fitted, picked by corner, cell and arc,
       outside the grid or garbled fails, joins its band's deck, the write rule on
       interpolated tables). Run of record: section 3.1.
   * - 11
     - serious
     - The model study's grid found misses on two written arcs at tt_025C_1v80
       (clkinvkapwr_2 A to Y cell_fall 1.23, inputiso1p_1 SLEEP to X
       fall_transition 1.02) that stood as ``study:`` rows.
     - Both grid points are regression points, so both arcs are left out and
       listed as ``arc:`` rows with their errors.
     - As case 10.
   * - 12
     - minor
     - ``chelm sample --cells lpflow6.txt --n 40`` and ``chelm lib --out build/``
       stopped on unknown options.
     - ``--n`` sets the starting sample, held-out points included, a cell list named
       without a folder is read from ``cells/``, and ``--out`` names the folder that
       receives the Liberty files. The README shows the commands as typed.
     - ``tests/test_cli.py`` runs every command of the README through the argument
       parser.

3.1 Run of record
-----------------

The figures below come from ``make all`` followed by ``signoff run
signoff/chelm.toml`` on the tree of this change (2026-12-20). Each regression
point was simulated in its band's arc deck and judged against the staged model,
which it never entered. The worst table of each arc at its regression points is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 24 22 16 24

   * - corner
     - arc
     - point (slew, load)
     - table
     - error (share of the bound)
   * - ff_n40C_1v95
     - inputiso0n_1 A to X
     - 1.3573 ns, 2.16 fF
     - fall_transition
     - 2.97 ps, 7.08% (1.42)
   * - ff_n40C_1v95
     - isobufsrc_4 SLEEP to X
     - 0.1410 ns, 113.59 fF
     - fall_transition
     - 6.13 ps, 6.14% (1.23)
   * - tt_025C_1v80
     - clkinvkapwr_2 A to Y
     - 1.5 ns, 1.52 fF
     - cell_fall
     - 2.47 ps, 12.53% (1.24)
   * - tt_025C_1v80
     - inputiso1p_1 SLEEP to X
     - 1.5 ns, 2.38 fF
     - fall_transition
     - 2.93 ps, 5.09% (1.02)

All four arcs are left out and stand in ``signoff/pending``. With them out,
inputiso0n_1 is left out whole at ff_n40C_1v95, and clkinvkapwr_2 and
inputiso1p_1 at tt_025C_1v80.

In the same sign-off run the long-device fault was caught by
``arcs:sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/delay/SLEEP-X@A/rise``
(101.6 ps written against 73.45 ps in ngspice, +38.3%, at slew 87.8 ps and load
0.5 fF). The sense fault is aimed at
``liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/senses``, because
clkinvkapwr_2 is no longer written at tt_025C_1v80, and was caught there.

4. Review of the arc deck revision
==================================

The arc decks were rearranged (doc/arc_decks.rst): one deck a cell and slew
band, a copy of the cell for each input edge starting from its DC operating
point, settle windows from the cell's own drive, step control by truncation
tolerances, and a measured noise floor. One reviewer, given only the
requirements and the proposed text of the plan's section 3, worked cases
through it with small ngspice decks of its own. Its findings are listed in the
following table, in its order, with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - serious
     - The DC start is not shown to be the condition of sign-off or the kit. A stack
       node floated by an earlier edge is far from its DC value for microseconds:
       isobufsrc_4 SLEEP to X rise at 10 ps and 0.5 fF is 42.15 ps 1 ns after an
       earlier edge and 43.87 ps from DC, 0.78 of the bound.
     - doc/arc_decks.rst section 1 states the start and why: sign-off checks a
       table with one input edge of the driver waveform (``signoff help
       models``), and the transient tends to the DC value. The review's table of
       the difference is recorded there.
     - The direct-run tests of ``tests/test_sample.py`` run each edge from its DC
       point and hold the deck's values within 0.3%; sign-off's arcs check passes
       92 of 92 items on the DC-start tables in the run of record of
       doc/arc_decks.rst section 5.
   * - D2
     - serious
     - A noise gate as a share of the bound passes 7.6 ps at ss_100C_1v60
       (inputiso1p_1 SLEEP fall, 5 ns, 0.5 fF: 1524.6 ps, bound 76 ps), nearly four
       times the 2 ps part.
     - The noise floor must stay under 0.2 ps and under 0.1 of the bound at its
       point.
     - ``test_noise_over_a_tenth_of_the_two_ps_or_of_the_bound_fails``; the floors
       of the run of record (doc/arc_decks.rst section 4).
   * - D3
     - serious
     - The band-versus-alone agreement cannot fail at the noise point, because the
       floor is the spread of those very runs.
     - The agreement is tested at a second point of the slow band that the noise
       floor does not use.
     - ``test_a_point_in_its_band_deck_and_alone_agree_within_the_noise_floor``.
   * - D4
     - minor
     - One noise point understates the share elsewhere: inputiso1p_1 SLEEP fall at
       tt has a share of 0.0005 at the slow point and 0.0035 at the fast corner.
     - Two noise points an arc, the small-load corners with the slowest and the
       fastest ramp; the larger share is kept.
     - ``test_noise_points_are_the_small_load_training_corners``,
       ``test_noise_floor_is_the_spread_of_three_runs_per_table_kind``.
   * - D5
     - minor
     - A round's points change their band deck's text, so the whole band runs again
       and its earlier points take new values; the budget did not count this or
       the noise decks.
     - doc/arc_decks.rst section 1 says so; the noise decks are in the core-seconds
       that ``chelm sample`` prints. The rounds are not built yet (the model
       issue), and their budget is to count the band re-runs.
     - The core-seconds of the run of record (doc/arc_decks.rst section 5).
   * - D6
     - minor
     - The step study ran at tt only; at ss the chosen setting's rise_transition
       error at 5 ns and 0.5 fF is 0.24 ps against the reference, seven times tt's.
     - The step study is run at ss_100C_1v60 as well.
     - doc/arc_decks.rst section 3.
   * - D7
     - minor
     - "ramp" in the window was undefined; read as the 20% to 80% slew, windows at
       5 ns slew shrink by 3.3 ns and small-load copies at ss fail.
     - The window is written as slew / 0.6 plus the settle time.
     - ``test_each_copy_of_a_shared_deck_keeps_its_own_window`` checks each copy's
       window end against T1 + slew / 0.6 + its settle time.
   * - D8
     - minor
     - A DC start leaves the latch's stored value undefined; and a fallback that
       starts only once CI has passed 45 minutes comes after the failure.
     - The latch's enable-arc, pulse-width and toggle copies are preset on the
       storage nets by a pull released at 2 ps. The fallback is chosen from measured
       2-core step times before a run nears the limit.
     - The step times of the run of record (doc/arc_decks.rst section 5).

The reviewer also found these cases to hold: the DC state is well defined and
does not depend on gmin (0.4815 V against 0.4812 V on the stack node at
ff_n40C_1v95 with gmin 1e-15 and 1e-18, the delay 99.382 ps in both); the
window's margin behaves alike at all three corners (the slowest node settled
2.7 Elmore time constants of its own estimate after the ramp at tt, ss and ff);
the settle check proves that each measured edge completed; copies of a shared
deck couple only through the time step (band against alone within 0.09 ps); and
an ss slow-band deck of 40 copies ran in 11.4 s against 63.5 s under the earlier
1 ps cap, within 0.25 ps of the reference.

5. Review of the revised arc model
==================================

The plan's section on arc models was rewritten after the first landing (a
physical layer with a Gaussian-process correction, adaptive rounds, energy and
the latch pass rule) and reviewed once by reading (chelm design review, section
2). Its findings are listed in the following table with the fix built here and
the test or run that covers each. Findings on parts that are not built yet keep
their pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - serious
     - clkinvkapwr_2 at ss with a 5 ns ramp and the smallest load has a delay near
       −180 ps at a box corner, which is always trained on. A log-ratio residual is
       undefined there, and a NaN score could be picked as least.
     - The residual is (y − p) / max(5% of \|y\|, 2 ps), defined for either sign. A
       log ratio is offered only when every training value and every physical
       value is positive, and a fold on which it is undefined scores infinity.
       Table refinement works to 0.2 of the bound. A residual of 19 bounds or more
       names two values and is refused.
     - ``test_a_negative_box_corner_on_both_edges_fits_without_a_log_ratio``,
       ``test_bound_residual_restores_its_value``,
       ``test_a_residual_that_names_no_single_value_is_refused``, and
       clkinvkapwr_2 A-Y at ss_100C_1v60 in CI.
   * - M2
     - serious
     - In a setup search an offset past the capture limit leaves Q with no edge,
       so a delay measure fails and the latch is never written.
     - Q's final value and swing are taken by FIND, MAX and MIN, and the delay
       targets a guard node that steps to the far rail just before Q is read, so no
       offset leaves a measure without a crossing.
     - ``test_setup_copy`` (no edge and a late edge fail as offsets) and the
       constraint runs of every built corner in CI.
   * - M3
     - serious
     - The deviation that scikit-learn predicts includes the white-noise term, so
       the stop ratio of 0.25 cannot be reached where noise is large; one noise
       figure a corner served every arc, table and unit.
     - The stop ratio is the latent deviation, computed without the noise term.
       The noise term's lower bound is the square of the noise floor of that arc
       and table kind as a share of the bound (times 5% in the log space).
     - ``test_rounds_stop_on_a_noisy_table`` (noise term 0.26 of the bound, rounds
       stop), ``test_process_read_back_predicts_as_scikit_learn``,
       ``test_noise_bound_is_the_squared_share_in_the_residual_units``,
       ``test_noise_term_never_falls_under_its_bound``.
   * - M4
     - serious
     - The rounds need the fit inside ``chelm sample``, and the latch chain was to
       take its first bracket from the arc models.
     - ``chelm sample`` runs the rounds by calling the fit code and records them in
       ``samples/rounds.json``; ``chelm fit`` refits from the stored points. The
       latch's first round carries its own wide-offset reference copy and rides
       beside the device sweeps.
     - ``.ci/run`` runs sample, fit and lib in that order on a clean clone.
   * - M5
     - serious
     - With every arc at its round limit CI was estimated at 4422 s on 2 cores.
     - Measured 2-core step times decide; three corners are built in full while
       they fit in 45 minutes.
     - The step times of ``.ci/run`` on 2 cores (doc/model_study.rst section 6).
   * - M6
     - minor
     - Energy was missing from the deck table and the Liberty contents.
     - Each arc-deck copy has its own supply sources, the energy is fitted in two
       layers and written as internal_power, and input pins carry the energy of a
       state that switches no output.
     - ``signoff run`` energy items of every built corner in CI, and the tests of
       case 2 of the second review (section 2).
   * - M7
     - minor
     - Forms were to be adopted by held-out worst.
     - The study adopts a form on the grid decks only. Held-out points decide
       whether an arc is written and nothing else.
     - ``test_held_out_rows_change_no_fitted_term``,
       ``test_held_out_values_change_no_choice_of_any_round``.
   * - M8
     - minor
     - 24 training and 10 held-out points are not ``--n 40``.
     - ``--n`` is the starting sample, held-out points included; rounds add to it.
     - ``test_transients_count_start_rounds_and_held_out_apart``.
   * - M9
     - minor
     - A round deck that mixes slews pays the slowest ramp's stop time and runs at
       another step than its band neighbours.
     - A round's points go to decks of their cell and slew band, each run to the
       stop time of its band's starting deck at the same step. Band numbers do not
       depend on which points a deck holds.
     - ``test_a_round_point_joins_its_band_and_pays_the_band_stop``,
       ``test_a_band_keeps_its_number_when_the_bands_below_are_empty``.

Finding D5 of section 4 assumed that a round's points would be added to their
band's starting deck, so that the whole band ran again. A round's points have
decks of their own instead, one a cell and band, so earlier points keep their
values and the cache keeps their decks.

The CI run of commit 3f1f2a9 found one more fault, in the project's own
max_capacitance check. It simulated the first written arc of the output at its
largest slew, while the limit is set by whichever arc and slew give the greatest
modelled transition. At ss_100C_1v60 that is SLEEP to X of isobufsrc_4 at 5 ns
(1.50 ns modelled at 0.130 pF), but A to X was simulated (1.01 ns), and the
check failed. The check now simulates the arc and slew that set the limit
(``test_the_limiting_arc_and_slew_are_found_in_either_order``), and the direct
run there gave 1.504 ns in the CI run of commit d285e18.

6. Review of the model landing
==============================

A review of main at fcf5014 ran 27 mutations of product code in a copy against
the tests, and 15 were caught. It also found one own check that passed on
missing input and what a new user meets on the daily commands. The findings are
listed in the following table with the fix built here and the test that covers
each. Each test named fails on fcf5014, or under the mutation named, and passes
now. The mutations were applied to a scratch copy of this tree and run against
the test files of the part they touch, not against the whole suite.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - serious
     - The write rule's ``worst_ratio > 1.0`` made ``> 1.5`` passed every test.
     - Tests only. A held-out point is set to 0.99 and to 1.01 of its own bound
       against the written table, above and below the value, in the 5% part and
       in the 2 ps floor.
     - ``test_a_held_out_point_just_either_side_of_the_bound_decides_the_write``
       (catches ``> 1.5`` and ``> 0.98``).
   * - L2
     - minor
     - The round deviation restricted to the two delay tables, ``np.max`` made
       ``np.min``, the refined rows dropped from the candidates, or the log-space
       deviation left unscaled passed every test, because every synthetic arc gave
       its four tables the same values.
     - Tests only. A synthetic arc carries a bump in one transition table alone,
       in a hole of the training lattice where a refined row and column cross.
     - ``test_a_bump_in_one_transition_table_alone_draws_the_first_round_point``,
       ``test_the_least_sure_table_sets_the_ratio_of_each_candidate``,
       ``test_a_bump_between_the_kit_rows_is_met_on_the_refined_grid`` (the only
       one to catch the dropped rows), and
       ``test_a_log_space_deviation_counts_in_bound_units`` (the only one to catch
       the unscaled deviation).
   * - L3
     - serious
     - max_capacitance taken from the delay models (``models[:2]``), the limit
       search cut to 2 slews, or the shared load range made a union passed every
       test, because no test called the cell record.
     - The output pin of the cell record is built by ``library.output_pin``,
       tested on fits whose delays and transitions differ.
     - ``test_max_capacitance_of_an_output_comes_from_its_transition_tables``,
       ``test_a_transition_worst_at_an_inner_slew_sets_the_limit``,
       ``test_max_capacitance_keeps_to_the_loads_every_arc_shares``.
   * - L4
     - serious
     - ``chelm check capacitance`` passed a written output with no
       max_capacitance, and ``check written`` never read it. ``max(rise, fall)``
       made ``min``, the 10% pin allowance made 100% and the 5% transition
       allowance made 50% survived, and the only test ran on a corner left out
       whole.
     - Both checks fail an output with written arcs and a missing or non-positive
       max_capacitance, and ``check written`` fails one on a pin without arcs. The
       comparisons are functions of their own, tested just either side of each
       allowance. A real-path test runs the direct decks on inputiso1p_1 at
       tt_025C_1v80.
     - ``test_an_output_with_written_arcs_needs_its_max_capacitance``,
       ``test_pin_capacitance_just_either_side_of_ten_percent``,
       ``test_transition_at_max_capacitance_just_either_side_of_five_percent``,
       ``test_the_slower_edge_at_max_capacitance_is_judged_in_either_order``,
       ``test_capacitance_of_a_written_corner``.
   * - L5
     - serious
     - Rise and fall exchanged in the edge line of the two-layer fit or of the
       plain fit passed every test, so the lecture form could be fitted on the
       wrong edge unnoticed.
     - Tests only, on lecture-form tables with unequal edges (rise 5 kΩ and
       0.002 pF, fall 2 kΩ and 0.02 pF).
     - ``test_each_plain_table_is_fitted_on_its_own_edge``,
       ``test_each_two_layer_table_and_its_lecture_form_take_their_own_edge``.
   * - L6
     - minor
     - The input ramp ignored ``slew_derate_from_library`` (1 in this kit).
     - A derate other than 1 is refused where the kit Liberty is read, where a
       ramp is made and where a header is written. Applying it to the ramp alone
       would leave the written transitions on the other scale.
     - ``test_a_kit_with_a_slew_derate_of_one_half_is_refused``,
       ``test_the_slew_derate_just_either_side_of_one``,
       ``test_a_ramp_from_a_header_whose_derate_is_not_one_is_refused``.
   * - L7
     - minor
     - ``chelm lib --out build/`` wrote every file loose in build/, a second
       corner overwrote the first, and ``check written`` could not find them.
     - ``--out OUT`` writes into OUT/CORNER unless OUT already ends in the corner's
       name; ``--lib`` and the Makefile read by the same rule.
     - ``test_lib_out_as_typed_keeps_each_corner``,
       ``test_check_reads_the_folder_that_lib_wrote``.
   * - L8
     - minor
     - An unknown corner was reported as a missing sample file; a cell list of
       random bytes gave a bare UnicodeDecodeError; ``CELL, built`` took the comma
       into the name; class names led the messages; "1 decks run"; a broken
       column in the core-seconds table.
     - The corner is checked by the parser and the known corners are listed; the
       list file is named; a cell name with a mark is refused; messages lead with
       the text; plurals and columns are kept.
     - ``test_an_unknown_corner_lists_the_known_ones``,
       ``test_a_cell_list_of_random_bytes_names_the_file``,
       ``test_a_mark_in_the_cell_name_is_refused``,
       ``test_main_prints_the_message_without_a_class_name``,
       ``test_the_core_seconds_table_keeps_its_columns_and_plurals``.
   * - L9
     - minor
     - The README gave no run times, did not say that the plain netlists carry
       no layout parasitics, and did not explain the columns of ``chelm fit``.
     - README sections on the bias against the kit's tables per corner, the step
       times of a named run and the columns of ``chelm fit``.
     - None (prose).
   * - L10
     - minor
     - ``chelm sample`` printed nothing for 21 minutes, and Ctrl-C took about five
       minutes and printed a traceback, because ngspice in batch mode ignores
       SIGINT (C7 of the plan's review).
     - See section 7.
     - See section 7.
   * - L11
     - minor
     - ``chelm --help`` took 5 to 9 s because the parser imported scikit-learn.
     - The parser's defaults live in a module that imports no fitting library.
     - ``test_help_and_discover_load_no_fitting_library``.

7. Review of the deck and stop revision
=======================================

Sections 3, 4.2 and 9 of the plan were revised so that a deck loads the models
once and runs many transients, the round stop fires on points no model chose,
and CI builds a fixed sample of cells at ff_n40C_1v95 and ss_100C_1v60. The
plan's own review of that revision (chelm design review, section 3) found C1 to
C7. One more reviewer, given only the two issues and the plan, worked cases
through it with short ngspice runs of its own and found K1 to K15. Both sets
are listed in the following table with the fix built here and the test or run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - serious
     - In an ``alterparam`` and ``reset`` loop whose middle point fails, ngspice
       prints "tran simulation(s) aborted", exits 0, runs the next point and
       prints 0 for the failed point's measures.
     - Each run prints the last time of its plot between its own begin and end
       marks and removes its plots. Measures are control-mode ``meas``, so a
       failed one gives no value. A run counts only when every measure has one
       value, the last time is within 1e-6 of its stop and no trouble word stands
       under its marks. The error names the run, and nothing after it is
       written.
     - ``test_a_middle_run_that_aborts_is_named_and_its_session_is_not_cached``,
       ``test_a_middle_point_that_aborts_is_named_and_no_sample_is_written``.
   * - C2
     - serious
     - A point key on the circuit and the point's parameters alone answers the
       noise point at half the step with the normal point's entry.
     - The key is the SHA-256 of every line the run reads (.spiceinit, the
       session's circuit, the run's own block) and of the netlist copy and every
       model file.
     - ``test_a_noise_point_and_its_normal_point_have_different_keys``,
       ``test_cache_key_follows_the_run_the_circuit_and_the_corner``.
   * - C3
     - serious
     - The RC netlist of the playback was to reproduce the closed form, which a
       two-high stack misses by 3% and no RC network follows under a slow ramp or
       into a negative delay.
     - Each arc's network is held to the exact solution of the same network (its
       chains solved by their eigenvectors, under a step or a ramp) within 1% or
       0.2 ps. The closed form's gap from it is reported, and the slope term and
       negative delays are said to be outside the playback (chelm model
       playback, section 4).
     - ``test_a_one_stage_step_crosses_half_at_ln2_rc``,
       ``test_the_two_high_stack_crosses_half_at_82_1_ps_against_ln2_elmore_of_79_7_ps``,
       ``test_an_rc_netlist_matches_its_exact_solution``,
       ``test_an_rc_netlist_whose_rise_and_fall_resistances_are_swapped_fails``, and
       ``chelm check playback`` in ``make check`` at every built corner.
   * - C4
     - serious
     - A stop judged on points the latent deviation chose can agree everywhere
       while the grid misses (0.21 against a grid worst of 1.47).
     - The stop is judged on six judges a round from a fixed stratified draw
       (K7), scored before they join the fit against the tables that the fit
       which chose them would write (K9). The deviation's points play no part in
       the stop.
     - ``test_an_arc_whose_corner_block_misses_does_not_stop_while_chosen_points_agree``,
       ``test_judge_values_enter_no_choice_before_they_are_judged``, and the
       ``make study`` run of doc/model_study.rst.
   * - C5
     - serious
     - Three full corners in CI take 40 to 42 minutes on the busy machine, and
       each planted fault rebuilt every cell at tt.
     - CI builds every cell at tt_025C_1v80 and the cells of
       ``cells/corner_sample.txt`` at ff_n40C_1v95 and ss_100C_1v60, each set with
       its own signoff configuration. ``REBUILD`` characterises the planted
       fault's cell alone and merges the whole corner again. A one-cell rebuild
       of the device sweeps now always holds the stack device of the leakage
       report.
     - ``tests/test_ci_sets.py``,
       ``test_the_stack_device_is_swept_for_any_cell_list``, and the step times
       of ``.ci/run`` (doc/arc_decks.rst, section 7).
   * - C6
     - minor
     - OpenSTA writes SDF with three digits by default.
     - sta/paths.tcl writes SDF with six digits, and ``chelm check paths`` reads it
       back in a second OpenSTA run and requires every arrival within half the last
       digit times the arcs on the path.
     - ``tests/test_sta.py`` (the allowance at 0.99 and 1.01 of its limit in both
       directions, a read_sdf warning that fails) and ``chelm check paths`` at
       every built corner in CI.
   * - C7
     - minor
     - ngspice in batch mode ignores SIGINT, so Ctrl-C let every running deck
       finish (about five minutes) and printed a traceback.
     - Each ngspice process runs in a session of its own. On Ctrl-C or SIGTERM
       every running process group is killed at once, queued sessions are
       dropped, the sessions and runs left undone are printed and chelm exits
       with status 130. A progress line (runs done of all, sessions running,
       core-seconds) is rewritten every 2 s on a terminal, and one line is
       printed a finished session otherwise (finding L10).
     - ``test_an_interrupt_kills_ngspice_at_once_and_leaves_the_cache_whole``
       (SIGINT and SIGTERM), ``test_progress_prints_a_line_a_session_to_a_log``,
       ``test_progress_rewrites_one_line_on_a_terminal``.
   * - K1
     - serious
     - An ``alterparam`` value stays set through ``reset``, so a point that sets
       only its load runs with its predecessor's slew (89.02 ps against
       39.75 ps for the same lines after another point).
     - Every run sets every parameter and every option of its session; the
       writer refuses a run that leaves one out.
     - ``test_a_run_that_leaves_out_a_parameter_is_refused``,
       ``test_a_point_gets_one_key_and_one_value_after_any_predecessor``.
   * - K2
     - serious
     - Convergence messages go to unbuffered stderr and measures to buffered
       stdout, so a failed operating point appeared under the previous point's
       tag, and the point itself, solved by the "Transient op" fallback, looked
       whole.
     - stdout and stderr are read apart and stderr is never tied to a run. Any
       stderr line but the model cards' parameter check fails the whole session,
       which is then run again in halves until the failing run stands alone and
       is named. The transient fallback fails every kind of session.
     - ``test_a_session_whose_third_run_falls_back_is_rejected_and_the_rerun_names_it``.
   * - K3
     - serious
     - Without ``quit``, ngspice runs the deck's own analyses once more after the
       control block and prints a second measure set under the last tag.
     - The circuit holds no analysis or measure, every control block ends with
       ``quit``, and each measure must appear exactly once under its run's marks.
     - ``test_a_deck_without_quit_is_refused``,
       ``test_a_fine_run_placed_last_keeps_its_own_values``.
   * - K4
     - minor
     - A deck holding every point's copies and running one point at a time
       simulates every copy in every transient (5.19 s against 0.84 s for eight
       points in the reviewer's run).
     - A session's circuit holds one arc's two copies. The arrangement was
       chosen by measurement (doc/arc_decks.rst, section 7).
     - ``test_a_point_of_each_cell_agrees_with_a_plain_deck_of_its_own``.
   * - K5
     - serious
     - A serial search written as decks pays a model load each step.
     - Not built. The latch's constraint searches are pending; a session can run
       a search inside one control block.
     - None yet.
   * - K6
     - serious
     - The stop still needed a cross-validated worst of 0.5 or less, which was
       0.54 to 2.27 at tt, so no arc stopped early.
     - One rule: after round r, from the second round on, an arc stops when
       every judge of round r lies within 0.5 of the bound and the stop ratio
       after round r is 0.25 or less. The cross-validated worst is recorded and
       decides nothing. A stop after the first round was allowed at first, and
       ``make study`` then found clkinvkapwr_2 A-Y at 0.78 of the bound on the
       grid after its round-1 judges passed at 0.17.
     - ``test_stop_rule_just_either_side_of_each_limit``,
       ``test_judges_just_either_side_decide_the_round``,
       ``test_no_arc_stops_before_its_least_rounds``,
       ``test_rounds_stop_on_a_noisy_table``.
   * - K7
     - serious
     - Two to four judges drawn over the whole lattice leave a corner block
       unjudged with probability 0.84 to 0.91 a round, so a miss confined there
       is written.
     - Six judges a round, one in each corner block (3 by 3 nodes), one in the
       last row and one in the last column, so every stratum is judged in every
       round. The deviation adds its eight points beside them.
     - ``test_an_arc_whose_corner_block_misses_does_not_stop_while_chosen_points_agree``,
       ``test_every_round_judges_the_four_blocks_the_last_row_and_the_last_column``.
   * - K8
     - serious
     - A round could choose or judge a regression or held-out node, so its cache
       entry became a training point and the regression check passed by
       construction.
     - Judges and chosen points skip every node of a row of any role, every
       earlier judge and every point already taken in the round.
     - ``test_a_regression_or_held_out_node_of_largest_deviation_is_never_chosen``,
       ``test_held_out_and_regression_values_change_no_judge_choice_or_stop``.
   * - K9
     - minor
     - A judge compared with the model can pass at a midpoint where the bilinear
       table misses.
     - Judges are scored against the refined tables read back bilinearly, as the
       write rule reads them. The model written after a stop is the refit with
       the last round's points, which only the held-out and regression points
       judge.
     - ``test_a_judge_is_scored_against_the_table_not_the_model``.
   * - K10
     - minor
     - Judges on top of eight points would raise the transients of an arc at the
       round limit.
     - Not taken. With six of eight points a round given to judges, ``make
       study`` at tt_025C_1v80 found isobufsrc_4 SLEEP-X at 0.93 of the bound on
       grid points no fit used, over the study's 0.70. The judges come on top of
       the eight points of the deviation, so an arc at the round limit runs 168
       transients (136 before). A transient now costs a run in a session, not a
       deck, so the cost is measured per corner instead (doc/arc_decks.rst).
     - ``test_an_arc_at_the_round_limit_runs_at_most_84_round_transients``.
   * - K11
     - serious
     - The locked limits give every configuration all three corners, so a set
       configuration must give only its own corner's library and list the others
       as present rows; a fault moved out of the tt set is not caught.
     - signoff/tt, signoff/ff and signoff/ss each hold a chelm.toml named
       chelm-tt, chelm-ff or chelm-ss, each with its two missing corners in
       ``signoff/pending``. The planted faults stand in chelm-tt.
     - ``test_each_configuration_names_exactly_the_cells_ci_builds_for_it``,
       ``test_a_drift_fails``, and the signoff runs of ``.ci/run``.
   * - K12
     - minor
     - A stop taken from the slowest sample of a deck makes a point's key depend
       on the other points.
     - A point's stop is the end of its own settle window rounded up to 10 ps.
     - ``test_adding_a_point_changes_no_other_points_key``.
   * - K13
     - minor
     - The last time printed with six digits never equals a stop such as
       2.68333333 ns.
     - Seven digits, compared within a relative 1e-6.
     - ``test_the_stop_is_compared_within_one_part_in_a_million``.
   * - K14
     - minor
     - A chattering point neither aborts nor finishes and holds its session.
     - Not changed. Loops are bounded by count, not by seconds, and no cell of
       this library has a source that chatters.
     - None.
   * - K15
     - minor
     - signoff copies the build with each planted fault, so a result cache keyed
       on data alone answers a code fault from the clean entry.
     - Round choices, arc fits and device fits are keyed also on the source of
       the modules that compute them. The Liberty writer is not cached.
     - ``test_a_planted_change_in_the_round_code_reruns_the_round``.

8. Review of the low-power facts
================================

The first plan of the low-power attributes (isolation, power-down and always-on)
found the isolation enable by its place in the clamping stack and the
power_down_function from the whole cone of an output. A design review worked
that plan through short ngspice runs of the kit's hd netlists at tt and found P1
to P12. The plan was revised, and the revision is built here (doc/low_power.rst).
The findings are listed in the following table with the fix taken and the test,
run or pending row that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - fatal
     - The stack rule marks and2_1 (enable B) and or2_1 (enable A) as isolation
       cells, though and2_1 is lpflow_inputiso0n_1 device for device, and its
       hold clause makes every latch one.
     - Isolation is declared in ``cells/isolation.txt`` and confirmed: one level of
       the declared input must clamp every output (to 0, to 1, or hold), or the
       cell is refused. A cell that is not listed gets no isolation attribute.
     - ``test_an_undeclared_and_gate_is_no_isolation_cell``,
       ``test_an_undeclared_cell_gets_no_isolation_attributes`` (clkbufkapwr_8),
       ``test_a_declared_pin_that_clamps_nothing_is_refused`` (D of the latch, an
       output, a one-input cell).
   * - P2
     - fatal
     - The stack rule names A on lpflow_inputiso0p_1 and lpflow_inputiso1n_1,
       where the kit names SLEEP and SLEEP_B.
     - As P1. No stack position is read.
     - ``test_each_level_and_clamp_of_a_declared_enable`` (clamps to 1 and to 0,
       enables asserted high and low, and the latch's hold, on six cells),
       ``test_the_enable_is_found_whichever_port_comes_first``.
   * - P3
     - fatal
     - A clamp proof passes on either input of an AND or an OR, so it cannot fail
       on a wrong enable.
     - The proof shows only that the declared clamp exists, which the documents
       say. Each data pin is toggled and, in a second copy, held at vdd/2 with
       the enable asserted, and the output must stay within 10% of vdd of its
       clamp level, for each stored value of a holding latch.
     - ``test_the_declaration_decides_between_two_clamping_inputs``,
       ``test_a_clamp_just_either_side_of_ten_percent``,
       ``test_a_holding_latch_is_clamped_for_each_stored_value``, and ``chelm
       check lowpower`` in ``make check`` (largest clamp move 1.7% of vdd).
   * - P4
     - major
     - The whole cone gives isobufsrckapwr_16 a VPWR term, though its output
       stage on KAPWR keeps X valid with VPWR off.
     - The rails are those of the output's driving stage. power_down_function is
       compared with the kit's as a Boolean function.
     - ``test_power_down_function_of_each_cell``,
       ``test_an_output_stage_moved_to_kapwr_changes_its_power_down_function``;
       ``chelm report arcs`` lists no power_down_function difference on the six
       cells.
   * - P5
     - major
     - With X driven low, VPWR ramped to 0 V leaves X at -0.2 mV, so the run
       fails on a right attribute.
     - A power rail is turned off with the output in a state that drives it high,
       and ground with the output low, each state from discovery. An output that
       does not start at its driven level fails.
     - ``test_a_kapwr_cell_turns_off_every_rail_with_its_well_held_and_following``,
       ``test_an_output_that_did_not_start_at_its_driven_level_fails``.
   * - P6
     - major
     - With the wells held, a powered-down output decays by leakage (0.9 V
       crossed at 3.15 ns to 33.7 ns), so a 50% criterion fails on a right
       attribute.
     - A claimed-down output must leave its driven level by 10% of vdd within
       1 ns of the 100 ps ramp's end, and a claimed-up one stay within 10%. The
       wells are held in the gated runs, and a run with the well following its
       rail is reported.
     - ``test_a_rail_claim_just_either_side_of_ten_percent``; the least move of
       a claimed-down output in CI is 48.4% of vdd (isobufsrc_4 at ss).
   * - P7
     - major
     - Ramping ground to 0 V does nothing, so the VGND term is never proved.
     - Ground is raised from 0 V to vdd with the output low and VNB held.
     - ``test_a_missing_ground_term_fails_its_run`` (the ngspice run of
       clkinvkapwr_2 against ``(!KAPWR)``).
   * - P8
     - major
     - VPWR reaches no device in clkinvkapwr_2, so a run that turns it off
       cannot fail, and with VPB following VPWR the output falls to 0.69 V while
       KAPWR supplies 9.8 mA.
     - related_bias_pin is discovered from the bulks (KAPWR VPB in the clock
       cells, none on VPWR). VPWR off with the wells held is claimed up and must
       stay, and the VPB-following case is run and its KAPWR current reported.
     - ``test_bias_pins_follow_the_bulks``,
       ``test_vpwr_named_in_a_kapwr_cell_fails_its_runs``,
       ``test_two_rail_runs_agree_with_a_hand_deck``; the reported run gave
       9.77 mA at tt (doc/low_power.rst, section 4).
   * - P9
     - major
     - rise and fall capacitance depend on window, slew, state and load, and a
       5% test cannot catch swapped edges.
     - The charge from the start of the ramp at the smallest index slew until
       the outputs settle, in the pin's first sensitising state, at the smallest
       index load, one session a cell in ``chelm sample``. capacitance stays the
       model. Section 9 gives the change from the ramp window.
     - ``test_rise_and_fall_each_against_their_own_hand_deck`` (each edge within
       2% of its own deck and above the ramp-only charge by more than a tenth,
       the largest index slew within 1%).
   * - P10
     - minor
     - Pull-ups on two rails give ``!VPWR+!KAPWR``, which is wrong.
     - Parallel rails give ``((!P1&!P2)+G)``.
     - ``test_some_output_fingers_on_vpwr_give_the_parallel_form``,
       ``test_the_power_down_function_of_several_rails``.
   * - P11
     - minor
     - The kit writes ``(!VPWR + VGND)`` with spaces on and2_1 and others, and
       puts always_on on SLEEP and X of isobufsrckapwr_16.
     - Expressions are compared as Boolean functions. Pin-level always_on is not
       derived.
     - ``test_and2_1_against_the_kit_text_with_spaces``,
       ``test_power_down_function_matches_as_a_boolean_function``,
       ``test_a_different_power_down_function_does_not_match``; pending row
       ``lowpower:always_on-pins``.
   * - P12
     - minor
     - VPWR, KAPWR and VGND are hard-coded, while sg13g2 names VDD and VSS.
     - Not built. Rail kinds stay those of discovery's pg table until the kit
       description names them.
     - Pending rows ``lowpower:rail-kinds`` and ``phase2:sg13g2``.


9. Review of the fanout paths
=============================

The plan for nets of fanout 4 and 8 in the timed paths, and for a rise and fall
capacitance that counts the charge after the input ramp, was worked through by a
design review before it was built. The fault that led to it is given in the
following row.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - fault
     - what was seen
   * - ramp window
     - rise_capacitance and fall_capacitance over a 16.7 ps ramp left out the
       later Miller charge, and nets of fanout 4 and 8 timed 10% to 15% fast in
       OpenSTA at every corner, while the fanout-1 paths passed.

The findings are listed in the following table with the fix taken and the test,
run or note that covers each. The runs are the builds of 737c801 (doc/paths.rst,
section 5).

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - fatal
     - The settled charge gives rise and fall one value, though a falling pin
       loads its driver less than a rising one, so a fanout net of falling pins
       would time slow.
     - Kept the settled charge. Matched by delay, a falling pin loads as 0.69 to
       0.86 times it and a rising pin as 0.78 to 1.25 times, but a falling pin's
       slew needs 1.14 to 1.25 times, so no one value of an edge serves both
       (a study script, since replaced by the delay-matched runs of
       ``chelm sample``). rise_capacitance_range is not written.
     - Paths 7 and 8, whose fanout nets all make one edge: falling pins −0.49% to
       +7.76%, rising pins −5.90% to +0.87% (bound 10%).
   * - R2
     - major
     - A path mixes pin edges, so the path gate cannot see a per-edge load error.
     - Paths 7 and 8 switch every fanout net the same way for each input edge.
       Per-stage arrivals are not compared.
     - As R1.
   * - R3
     - major
     - Four- and five-stage fanout-8 chains cost about 450 ngspice core-seconds
       at tt, over the CI budget.
     - Chains of three or four stages, two copies a session (at most 36 cells).
     - ``test_circuits_hold_at_most_six_copies_and_thirty_six_cells``; path runs
       583.9, 292.3 and 201.2 core-seconds at tt, ff and ss.
   * - R4
     - major
     - The fanout nets never see the fast or slow end of the slew grid.
     - Path 8's clkbufkapwr_8 drives eight inputiso1p_1 pins (fast), path 9's
       inputiso0n_1 drives four SLEEP pins of isobufsrc_4 behind a π wire (slow).
     - Paths 8 and 9 at tt.
   * - R5
     - major
     - Pins whose capacitance changes are never loaded at fanout, the latch's
       among them at ff and ss.
     - Latch side loads on D with the enable tied open. SLEEP_B of the latch and
       of inputiso0n_1 are not loaded at fanout, because a side load on an enable
       needs a preset and one on an input port is refused.
     - Path 7 (D of inputisolatch_1 at fanout 4, every corner), path 9 (A of
       inputiso0n_1 and SLEEP of inputiso1p_1).
   * - R6
     - major
     - A fanout path whose cell the library lacks drops out of the gate silently.
     - ``check paths --cells``: a path whose cells the corner builds must be
       timed.
     - ``test_a_path_whose_cells_the_corner_builds_must_be_timed``.
   * - R7
     - major
     - Fanout never meets a π or ladder wire.
     - p7_n2 and p9_n1 are π wires and p8_n2 a three-section ladder, with every
       side load at the far end.
     - ``test_the_spef_lists_every_side_load_and_each_open_end_its_driver_alone``;
       paths 7 to 9.
   * - R8
     - minor
     - OpenSTA loads each edge with rise or fall capacitance, so capacitance is
       not used, and a scalar gives hold the same value as setup.
     - capacitance stays the device model, compared with a direct run. Ranges are
       not written.
     - ``chelm check capacitance``.
   * - R9
     - minor
     - Two slews that agree by construction test only the window, and inner nodes
       are not checked as settled.
     - The smallest slew is written and the largest is a test. Only outputs are
       checked.
     - ``test_rise_and_fall_each_against_their_own_hand_deck``; chelm low-power
       attributes, section 8.
   * - R10
     - minor
     - A side load on an input port loads an ideal ramp in both tools.
     - Refused.
     - ``test_a_side_load_that_cannot_switch_with_its_net_fails``.
   * - R11
     - minor
     - A pattern row can give a net between stages its wire, and brackets act as a
       character class.
     - A pattern (* and ? only) matches side-load outputs alone.
     - ``test_a_wire_row_that_matches_no_net_or_a_net_twice_fails``.
   * - R12
     - minor
     - Port nets carry no SPEF, so a library with default_wire_load would add a
       wire there that ngspice lacks.
     - Not built. The written libraries carry no wire load.
     - None.

10. Review of the delay-matched pin loads
=========================================

The plan to write rise_capacitance and fall_capacitance as delay-matched values,
and to time one- and two-stage paths into fanout 4 and 8, was worked through by a
design review before it was merged. The fault that led to it is given in the
following row.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - fault
     - what was seen
   * - settled charge
     - Written as the settled charge, falling pins loaded their drivers a third too
       heavily. One-stage fanout paths timed 20% to 35% slow and two-stage ones 10%
       to 16% fast at every corner.

The findings are listed in the following table with the fix taken and the test,
run or note that covers each. The runs are the builds of 3b28228 (chelm timed
paths, section 5, and chelm low-power attributes, section 4).

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - major
     - The fall rule (the largest index slew) was picked among six rules by the
       path check that judges it. On path_in6 at ss_100C_1v60 it makes a correct
       first stage 10 ps slow to recover 5 ps of a 74 ps miss in the second.
     - The rule was chosen again on six selection chains that are no timed path,
       with their own slews and loads, over all 49 pairs of index slews, by the
       largest error over the three corners. The chains picked the same pair. The
       trade-off is written in chelm low-power attributes, section 2.6.
     - ``doc/pin_load_selection.py`` on the builds of 3b28228 (worst 9.11%,
       path_sel5 at ss_100C_1v60); the path check.
   * - R2
     - major
     - signoff's factor of 1.35 on pin capacitance would fail a falling pin
       written at 0.74 of its settled charge.
     - None needed. signoff compares the model ``capacitance`` attribute, which
       did not change.
     - signoff run of chelm-tt: "capacitance is 4.495 fF; charge over swing in
       ngspice is 4.49 to 4.496 fF" for A of clkinvkapwr_2.
   * - R3
     - major
     - The window's side-load term was ambiguous (a net or a pin), 10 fF is below
       the largest delay-matched value at the top slew (10.34 fF), and a heavy
       inner net followed by a fast stage outruns the window (0.70 ns against
       0.64 ns at ss_100C_1v60).
     - 10 fF for each side load on the output port's net, above every written
       value (8.6 fF at most). Inner nets add nothing, and a window too short
       fails by name.
     - ``test_a_side_load_on_the_output_port_lengthens_the_window``; chelm timed
       paths, section 4.
   * - R4
     - minor
     - Counting 2N + 1 SDF entries triples a one-stage path's allowance, though
       the wires' INTERCONNECT entries are written as 0.
     - Half a digit an arc again, plus half the last reported digit of each of
       the two reports, with 1e-12 ns of slack for the double.
     - ``test_a_move_of_exactly_the_allowance_passes``,
       ``test_sdf_allowance_just_outside_fails``.
   * - R5
     - minor
     - The values at the top slew come from an open output: 10 fF on it moves
       isobufsrc_4 SLEEP rise at 1.5 ns from 1.25 to 1.09 of the settled charge.
     - The smallest index load is kept, as in the settled-charge run. At the
       written points 10 fF moves a value by 3.3% at most (clkinvkapwr_2 A rise
       at tt_025C_1v80, 1.063 to 1.028 of the settled charge) and a fall by 0.8%.
     - Runs at tt_025C_1v80 with 10 fF on each output; paths 6 and 8 and
       selection chains 2 and 5 load their side-load outputs with 10 fF.
   * - R6
     - minor
     - A Miller kick (2.29 V and −0.37 V on Y at vdd 1.8 V) passes the 90% swing
       check on a copy that does not switch.
     - A sensitising copy must end its first window on the other rail.
     - ``test_a_garbled_or_wrong_charge_run_fails``,
       ``test_a_garbled_or_wrong_match_run_fails``,
       ``test_a_latch_enable_that_holds_q_on_its_closing_edge_passes``.
   * - R7
     - minor
     - The hand-deck margin was not given, the low-power check compared written
       values with values the record derives, and CI times paths 13 and 14 at tt
       only.
     - The hand decks hold the product within 1%. The record's written values
       must follow from its delay-matched ones. Paths 13 and 14 run at ff and ss
       in a full build only, because CI's sample there lacks inputiso1p_1.
     - ``test_the_delay_matched_edges_against_their_own_hand_deck``,
       ``test_a_missing_or_garbled_record_fails``; the builds of 3b28228.
   * - R8
     - minor
     - path_in6 loses margin, from about −3% to −7.47%, −4.75% and −7.95%.
     - Written down with its cause, the tail of its second stage's input.
     - chelm timed paths, section 5.


11. Review of the driver waveform
=================================

The plan to make every table with a driver waveform in place of a straight ramp,
and to time chains of inverters at fanout 4 and 8, was worked through by a design
review before it was merged. The fault that led to it is given in the following
row.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - fault
     - what was seen
   * - ramp tables
     - Tables made with straight ramps timed every stage after the first too
       fast, because a real edge nears its rail slowly. Inverter chains at fanout
       4 and 8 missed by up to −17.37% (path_in16 at ss_100C_1v60).

The findings are listed in the following table with the fix taken and the test,
run or note that covers each. The runs are the full builds of the driver
waveform at each corner (chelm timed paths, section 5).

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - major
     - An emulation of the fanout-8 chain at ss_100C_1v60 gave −8.1%, leaving
       little room for table error, and the plan showed one point of one path.
     - Every path was timed at every slew, load, edge and corner on full builds
       before the merge. The nets of falling pins keep a longer 20% to 80% time
       than OpenSTA's, which is written down.
     - ``make paths`` at each corner: worst −7.82%, +8.49% and −7.99% at
       tt_025C_1v80, ff_n40C_1v95 and ss_100C_1v60; chelm low-power
       attributes, section 2.6.
   * - R2
     - major
     - The edge comes from clkinvkapwr_2, the cell of the gating chains, and a
       falling-only or rising-only edge moves the chain by 3.3 points.
     - The rule is fixed as the mean of both edges of the library's inverter
       into a capacitor, the classic predriver. The mean over every cell's two
       edges, also measured, reaches 98% 0.07 slews sooner after 50%. The
       one-edge variants were seen on an emulation of the chain before the rule
       was fixed, and the mean was not the best of them there.
     - chelm arc decks, section 1.3; ``doc/driver_waveform.py``.
   * - R3
     - major
     - With 50% at time 0 the edge has negative times, and nothing showed how
       signoff scales its waveform list.
     - The table starts at time 0. signoff's own deck for a 50 ps point of
       clkinvkapwr_2 crosses 20% and 80% 50.0 ps apart, and its arcs check
       passes every table of the library built with the edge.
     - signoff arcs (128 of 128 at tt_025C_1v80);
       ``test_each_signoff_configuration_simulates_the_same_edge``.
   * - R4
     - minor
     - Rows at each cell's grid would make the cells' headers differ.
     - Fixed rows at 0.01, 0.1, 1 and 5 ns, whose times scale with the slew.
     - ``test_the_liberty_group_holds_the_times_of_each_slew``.
   * - R5
     - minor
     - Driving the port with the edge changes every path row, and path 17 lacks
       the buf_4 that the failing case put in front of it.
     - Every row was recorded again. The kit's buf_4 is no cell of the written
       library, so OpenSTA cannot time it, and path 17 starts at the port.
     - chelm timed paths, sections 4 and 5.
   * - R6
     - minor
     - A ramp left in the constraint decks would pass silently.
     - Not built. The constraint and pin energy decks keep straight ramps, which
       chelm arc decks, section 1.3, writes down.
     - None.
   * - R7
     - minor
     - One deck took 42% more time points with the edge.
     - The full build with the edge took 1145 ngspice core-seconds at
       tt_025C_1v80 against 1524 with ramps, beside other work on the same
       cores, so no increase could be seen.
     - The build logs of both libraries; the CI run (README).
   * - R8
     - minor
     - The kit's tables are made with a ramp.
     - signoff's reference check gates every CI run as before. With the edge the
       median at tt_025C_1v80 is 10.67% (25% allowed).
     - signoff reference.
   * - R9
     - minor
     - Path 17 could be timed at no corner in CI.
     - CI's tt set builds every cell, and a path whose cells are built must be
       timed.
     - ``test_a_path_whose_cells_the_corner_builds_must_be_timed``.
