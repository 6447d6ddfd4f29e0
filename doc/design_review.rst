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
     - ``tests/test_discover.py`` finds the latch with data_in D and enable SLEEP_B.
       The latch group, its arcs and constraints are not built yet
       (``cell:...inputisolatch_1`` in the pending list).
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
       the last slew row. The model study also found grid misses on two written arcs
       that the ten held-out points did not see (``study:`` rows in the pending list).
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
       ``signoff run`` catches on SLEEP to X of isobufsrc_4 (+63% at 1.18 ns,
       7.6 fF in the run of 2026-12-19).
   * - R6
     - serious
     - Dropping a side input from a when changes no table value, so sign-off would
       not catch it.
     - chelm check toggle toggles the related pin in every state each when admits.
     - Not built (``check:toggle`` and ``fault:when_literal_dropped``).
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
     - Not built (``cell:...inputisolatch_1``).
   * - R9
     - serious
     - The enable arc moves Q once a pulse, and a leak operating point settles Q to D.
     - Two preset copies a point; .nodeset for stored leakage states.
     - Not built for the latch (``cell:...inputisolatch_1``). The combinational cells'
       leakage states are measured by operating points in the leak decks.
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

Two cases were found by reading the plan after the first review. Neither part is
built yet, so each rule is kept in the pending row of that part.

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
     - Not built (``cell:...inputisolatch_1``).
   * - 2
     - Sign-off holds switching energy to a factor of 1.35, but no deck measures it and
       no internal_power group is written, so a clock buffer reports almost no power.
     - Each arc-deck copy gets its own supply source; energy per output edge is taken
       less the load's CV² and leakage, and a missing energy group fails.
     - Not built (``energy:tt_025C_1v80``).
