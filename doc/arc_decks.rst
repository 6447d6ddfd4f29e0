.. ---------------------------------------------------------------------------
.. arc_decks.rst  Arc sessions: windows, step control, noise and cost
.. ---------------------------------------------------------------------------

=====================
chelm arc decks
=====================

1. Design
=========

Each sample point of an arc is one ngspice transient of two copies of the cell,
one whose input rises and one whose input falls. The points of one arc run one
after another in a session, one ngspice process that loads the kit's models
once. A session's circuit holds only the arc's two copies, whose input ramp
end and load are parameters, and its control block sets each point in turn,
resets the circuit and runs the point's own transient. Loading
libs.tech/combined/sky130.lib.spice costs 5 s to 6 s of one core, and a point
of these cells about 0.1 s to 0.4 s, so an arc's 40 start points, its
regression points and its two noise runs cost one load. A round's points run in
a session of their arc.

Each copy starts from its own DC operating point, and every input edge starts
at T1 = 50 ps. The input is the library's driver waveform (section 1.3) scaled so
that its 20% to 80% time is the point's slew, so its full swing takes 2.85 slews.
A copy measures the 50% delay from its
input to the output and to the output of each inner stage on the arc's path,
and the 20% to 80% slew of each of these nodes. cell_rise and rise_transition
come from the copy whose output rises, cell_fall and fall_transition from the
other. A point's transient stops at the end of its own settle window (section
4), so a fast point does not pay the stop time of a slow one.

The band decks that came before sessions put every point of a slew band of a
cell into one transient. Each transient then simulated every copy of its band
to the stop of the slowest, and every round, noise and check deck paid a model
load of its own. Section 7 gives the measurement that decided the change.

A copy that gives both edges, its input swinging back once the first edge has
settled, was used before and was dropped, because the second edge depended on
how long the copy had waited. A node inside a series stack that is left floating
by the first edge drifts back by leakage over microseconds. The following table
gives the 50% delay at 10 ps slew and 0.5 fF after an earlier edge at several
gaps and from the DC operating point. It was measured with decks of their own
in the design review of the band deck arrangement (doc/design_review.rst,
section 4).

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
means. The latch's enable copies start from a preset stored value instead
(section 1.1).

1.1 Preset copies of the latch
------------------------------

The D to Q arc of lpflow_inputisolatch_1 is sampled with SLEEP_B tied high, so
the latch is transparent and the arc runs as any positive unate arc. The enable
arc SLEEP_B to Q (non_unate, rising_edge) moves Q once for each opening edge of
SLEEP_B, so a copy gives one output edge only. Each point of the enable arc
therefore holds two copies whose SLEEP_B both rise and whose latches are preset
to opposite stored values. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 30 10 34

   * - copy
     - D
     - Q stored
     - storage nets preset
     - Q edge
     - stages from SLEEP_B to Q
   * - s0
     - high
     - 0
     - a_476_47# at vdd, a_629_21# at 0
     - rise
     - a_27_47#, a_193_47#, a_476_47#, Q
   * - s1
     - low
     - 1
     - a_476_47# at 0, a_629_21# at vdd
     - fall
     - a_27_47#, a_476_47#, Q

The side inputs of a copy come from the arc's state, and the preset levels are
discovery's storage levels for the copy's stored Q, times vdd. Each storage net
of a preset copy has a behavioural source that pulls it to its level through
1 mS while a control source is 1 and lets it go between 1 ps and 2 ps, before
any input moves. The pull holds the net through the DC operating point, so each
copy starts closed on its preset value for every point of a session. An ``.ic``
or ``.nodeset`` on those nets was tried first: at ff_n40C_1v95 even one of them
sent ngspice 45 to dynamic gmin stepping, a fallback that a session refuses,
while the released pull converges directly. The deck writer reads the preset
lines of the circuit back and compares them with the arc's states. It refuses a
circuit in which a storage net of a preset copy has no preset, a level lies more
than 0.5% of vdd from the stored level, two copies store the same value, a copy
stores another value than its state, a preset names any other node, or any
``.ic`` or ``.nodeset`` line is present. Each preset copy also measures its output at T1,
and a point whose output then lies more than 0.5% of vdd from the rail its edge
leaves is an error that names the copy.

The copies of a unate arc pass through the same stage outputs, so their inner
columns keep the names ``nK_delay_in_EDGE`` (input edge) and ``nK_slew_EDGE``
(node edge). The two enable copies pass through different stages and share
their input edge, so their columns carry the copy's output edge instead
(``rise_n2_delay``, ``fall_n1_slew``). The physics of each output edge takes
that copy's own stages and the opening edge. Less the supply sources and energy
measures of section 1.2, a unate arc's circuit and run lines are the same as
before the preset copies (tests/cases/decks/unate_tt.sp.txt).

The following table gives both latch arcs at tt_025C_1v80, from ``chelm sample``
with the cells file build/latch.txt (the latch as built) on two cores
(CHELM_JOBS=2), followed by ``chelm fit`` on the same file. Each arc stopped
after its second round. ``chelm fit`` wrote both arc fits and then stopped in
the leakage fit, which finds the latch's storage nets undriven in its held
states, so the fit figures were printed by model.fit_cells with the leakage fit
left out.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - arc
     - two layers, held-out worst
     - written tables, held-out worst
     - lecture form, held-out worst
     - transients
   * - D to Q
     - 0.18 (rise_transition)
     - 0.17 (rise_transition)
     - 12.92
     - 140
   * - SLEEP_B to Q
     - 0.05 (cell_rise)
     - 0.13 (cell_rise)
     - 13.11
     - 140

Errors are shares of the bound (5% or 2 ps). The written-table figures come from
the write rule of ``chelm lib`` applied to each arc's tables (library.arc_timing)
in the same build, because ``chelm lib`` itself does not yet write an arc with
two sensitising states. The sample run took 109.9 ngspice core-seconds (15.9
devices, 7.5 leakage, 44.0 start, 2.5 noise, 40.0 rounds) and 116 s of wall
time. At slew 0.1 ns and 10 fF, the s0 copy's Q rise delay (244.43 ps) and
transition (116.43 ps) agree with a hand-written deck of the same copy within
0.01% (tests/test_enable_arc.py).

1.2 Supply sources and internal energy
--------------------------------------

Every port of a copy that the kit puts at vdd (VPWR, KAPWR and the n-well VPB)
is connected to a node and a voltage source of that copy's own
(``vsupplyr_kapwr`` on ``supplyr_kapwr``), so the charge of each copy and each
port is measured apart. The side levels ``high`` and ``low`` stay shared. The
energy window of a copy runs from 10 ps before T1, when every copy still sits at
its DC operating point, to the end of its settle window (section 4). It holds
the whole edge and no other, because each copy makes one output edge from its
own operating point. The following table lists the measures that each copy adds
to a point's run.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - measure
     - value
   * - ``INDEX_charge_PORT``
     - ``integ`` of the source's current over the window
   * - ``INDEX_leak_begin_PORT``
     - the source's current at the window's begin, the DC leakage of the state
       before the edge
   * - ``INDEX_out_begin``
     - the output at the window's begin (``INDEX_out_end`` at its end is the
       settle measure)

ngspice counts a source's current into its positive node, so a source that
delivers charge reads negative, and the measures are negated. The internal
energy of the copy's output edge, in pJ, is

    E = sum over the copy's sources of vdd (Q - T I_begin) - E_load

where Q is the charge that the source delivers over the window of length T, and
I_begin is its current at the window's begin. E_load is
C_load vdd (v_out(end) - v_out(begin)) where the output rises, the charge the
load took drawn at vdd, and zero where it falls, because the load then
discharges to ground. The load term is not C_load vdd^2, because the output
ends up to 0.5% of vdd short of its rail, which is several fJ at the largest
load. E is written as the row's rise_power or fall_power after the copy's output
edge, in every row that ``collect`` makes (start, held-out, regression, round,
noise, grid and check runs). A copy with a missing measure, or whose output does
not move by more than half of vdd in the direction of its edge, is an error that
names the copy.

The current at the window's begin is the DC current of the state before the
edge, and it is taken as the leakage over the whole window. At the window's end
the inner nodes are still settling, and the current there reaches 152 nA on
clkinvkapwr_2 at the smallest load, against under 5 pA at the begin. That tail
belongs to the edge. The first arrangement took the mean of the currents at
both ends, and at ss_100C_1v60 the tail then moved the latch's enable-arc energy
by 0.155 fJ (0.117 of the bound) between the two noise runs, over the noise
limit (CI on 1de96e1). The state after the edge leaks picoamperes too, a few
attojoules over a window, which stay in the energy.

The following table gives the internal energy at the corners of each arc's
index box at tt_025C_1v80, from ``chelm sample --cells build/energy_cells.txt``
(clkinvkapwr_2 and the latch) on commit 2e35be0, pinned to two cores
(``taskset -c 2,3``, ``CHELM_JOBS=2``) on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - arc, edge
     - 10 ps, 0.5 fF
     - 10 ps, largest load
     - 1.5 ns, 0.5 fF
     - 1.5 ns, largest load
   * - clkinvkapwr_2 A to Y, rise
     - 11.77 fJ
     - 13.10 fJ
     - 17.35 fJ
     - 12.79 fJ
   * - clkinvkapwr_2 A to Y, fall
     - -5.76 fJ
     - -3.90 fJ
     - -1.30 fJ
     - -4.65 fJ
   * - inputisolatch_1 D to Q, rise
     - 11.51 fJ
     - 12.50 fJ
     - 11.94 fJ
     - 12.58 fJ
   * - inputisolatch_1 D to Q, fall
     - 15.49 fJ
     - 16.32 fJ
     - 16.01 fJ
     - 16.41 fJ
   * - inputisolatch_1 SLEEP_B to Q, rise
     - 16.91 fJ
     - 17.87 fJ
     - 17.78 fJ
     - 18.74 fJ
   * - inputisolatch_1 SLEEP_B to Q, fall
     - 16.08 fJ
     - 16.86 fJ
     - 16.49 fJ
     - 17.25 fJ

The largest loads are 0.3955 pF for clkinvkapwr_2 and 0.1621 pF for the latch.
The inverter's falling output has a negative energy, because over that window
KAPWR takes back more charge than it delivers. The sum of the two edges is
positive at every point of the arc. The latch's preset pull is released at
2 ps, before its window begins.

On clkinvkapwr_2 at 0.1225 ns and 0.3955 pF, the copy whose output rises draws
1.2945 pJ from its supplies against C_load vdd^2 = 1.2815 pJ, and its
rise_power of 13.01 fJ agrees with a hand-written deck of the same copy,
integrating its three supply currents to twice the window's end, within 0.02%
(tests/test_energy.py).

The supply sources change every arc circuit and with it every cache key. The
timing measures are the same lines as before (tests/test_enable_arc.py), but
ngspice solves a larger system, and against the same run before the change the
values of the 205 points moved by up to 0.0038 of the bound (0.0076 ps, SLEEP_B
to Q fall_transition at 1.5 ns and 0.5 fF) and by up to 0.014 ps (the
fall_transition of both latch arcs at larger values). 694 of the 1772 delays and
slews were identical, and every round chose the same points. Three of the twelve
arc and table kinds moved by more than their own noise floor (D to Q cell_fall
0.0033 ps against 0.0020 ps, SLEEP_B to Q rise_transition 0.0090 ps against
0.0089 ps and fall_transition 0.0141 ps against 0.0071 ps), and every move lies
under a twenty-fifth of the 0.1 share that a floor may reach (section 6). The
arc runs of that sample cost 95.9 ngspice core-seconds against 93.1 before the
change (3% more), both runs started together with the arc runs removed from a
copy of the build's cache and one ngspice process each (``taskset -c 2`` and
``taskset -c 3``, ``CHELM_JOBS=1``).

1.3 Driver waveform
-------------------

Every table is made with one input edge, the driver waveform, rather than a
straight ramp. It is the mean, at each share of the swing, of the rising and
falling output edges of clkinvkapwr_2 driving 30 fF from a 50 ps ramp at
tt_025C_1v80, each taken in units of its own 20% to 80% time. ``doc/driver_waveform.py``
runs the two transients and writes src/chelm/driver_waveform.csv, and the same
edge serves every corner. The following table gives the edge at some of its
shares, in 20% to 80% times from its start, against a straight ramp.

.. list-table::
   :header-rows: 1

   * - Share of swing
     - Driver waveform
     - Straight ramp
   * - 0.02
     - 0.055
     - 0.033
   * - 0.2
     - 0.343
     - 0.333
   * - 0.5
     - 0.792
     - 0.833
   * - 0.8
     - 1.343
     - 1.333
   * - 0.95
     - 1.946
     - 1.583
   * - 0.98
     - 2.310
     - 1.633
   * - 1
     - 2.850
     - 1.667

A CMOS output nears its rail slowly, and a stage whose input has that tail is
slower than behind a ramp of the same 20% to 80% time. In a chain of four
clkinvkapwr_2 at fanout 8 at ss_100C_1v60, the second stage takes 291.5 ps in
place, 291.5 ps again when its recorded input is replayed as an ideal source,
and 241.6 ps behind a straight ramp of that input's 20% to 80% time. The shape of
the edge, not the load that the stage puts on its driver, makes the difference,
and a ramp-made table times every stage after the first too fast. The edge of
clkinvkapwr_2 into 30 fF and 100 fF from 15 ps and 100 ps inputs reaches 98% of
its swing between 1.40 and 1.63 of its 20% to 80% time after 50%, where a ramp
reaches it after 0.80, so the mean edge stands for the outputs of the library's
cells into any load.

The written library declares the edge as its default
``normalized_driver_waveform`` (template ``driver_waveform_template``, rows at
0.01, 0.1, 1 and 5 ns, whose times scale with the slew), and each signoff
configuration gives the same points as ``[models] waveform``, so that signoff's
arcs check simulates the edge the tables were made with. A test compares each
configuration with the table.

The arc decks take the edge at every point (training, rounds, noise and
held-out points), so cell delays, transitions and internal energies all come
from it. The settled pin charge (a fast ramp), the delay-matched pin load (a
1 ps step through a resistor), the constraint and pin energy decks, the toggle
and low-power proof runs and the playback keep straight ramps. The playback
does so because its RC networks are solved for ramp inputs. The setup, hold and
pulse width tables and the input pins' energies therefore still come from ramp
runs, although the library declares the driver waveform for them as well.

2. Sessions
===========

A session deck is the circuit, a title line first, followed by one control
block. The circuit holds no analysis, measure or control line of its own, and
the control block ends with ``quit``, because without it ngspice in batch mode
would run the circuit's analyses once more after the block. The following table
lists the lines of one point's block in order.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - line
     - purpose
   * - ``echo chelm run N begin``
     - the point's begin mark
   * - ``alterparam ramp_end=...``, ``alterparam load=...``
     - every parameter of the circuit, whatever the points before it set
   * - ``reset``
     - loads the circuit again with those values
   * - ``option reltol=... trtol=...``
     - the point's tolerances
   * - ``tran STEP STOP 0 STEP``
     - the point's own step and stop
   * - ``meas tran ...``
     - the delay, slew, window end and settle time of each measured node of both
       copies, and each copy's supply charge, currents and output level (section 1.2)
   * - ``let chelm_last = time[length(time)-1]``, ``print chelm_last``
     - the last time point of the plot
   * - ``rusage cputime``
     - the point's elapsed time, by which the process's core-seconds are shared out
   * - ``echo chelm run N end``
     - the point's end mark
   * - ``destroy all``
     - removes the point's plots, so that no later line can read them

An ``alterparam`` value stays set through ``reset`` until it is altered again,
so every point sets every parameter and the options that any point of the
session sets. The deck writer refuses a point that leaves one out. A point's
result therefore does not depend on its place in the session, and a point run
after other points and alone in a session of its own gives the same digits
(tests/test_sample.py). The iv, cap, leak and pin capacitance decks are
sessions of one run each, whose block holds their ``dc``, ``op`` or ``tran``
analysis and ``wrdata`` or ``meas`` lines.

stdout and stderr are written to separate files. ngspice buffers stdout, so its
lines keep their order and a measure or last time is read only between its
point's marks. stderr is not buffered and its lines cannot be tied to a point.
A point counts as run only when every measure has exactly one value under its
marks, its last time lies within a relative 1e-6 of its stop (print gives seven
digits), and no line under its marks reports trouble (a failed measure, an
error, an abort or a warning). A session fails as a whole on a non-zero exit
status, on marks that are missing, repeated or out of order, on trouble outside
every point's marks, and on any line of stderr. The only stderr output accepted
is ngspice's parameter check of the kit's BSIM cards (a ``Checking parameters``
header and the warnings under it, such as a negative Eta0 in one nfet bin at
ff_n40C_1v95 and ss_100C_1v60), which is the same for every run of a corner.
Nothing of a failed session is cached.

When a point of a failed session shows the failure under its own marks, the
error names that point at once. Otherwise the session's points are run again in
two halves, and each half that fails in halves again, until the failing point
runs in a session of its own and is named. An operating point found by
ngspice's transient fallback (gmin and source stepping failed, "Transient op
finished successfully" on stderr) reaches its stop with plausible values, and
is caught by this rule only. A failed point is an error that names the cell,
arc, slew, load and, for a measure, the copy, and nothing after it is written.
In the tests, a point whose transient aborted ("Timestep too small", ngspice
went on with the next point and exited 0) is named by its short last time and
its failed measures.

A point whose transient neither aborts nor reaches its stop, such as one with a
source that chatters, holds its session and its worker. chelm sets no time-out
on a session, because every loop of the project is bounded by a count. No cell
of this library has such a source.

A serial search, such as the latch's constraint bisection that comes later,
can run its steps inside one session's control block, one transient a step,
because the block may hold any control lines between a point's marks. No such
search is built yet.

2.1 Progress and interrupt
--------------------------

The pool prints the points done of all, the sessions running and the
core-seconds so far. On a terminal the line is rewritten in place every 2 s,
and otherwise one line is printed for each finished session. Each ngspice
process is started in a session of its own, because ngspice in batch mode
ignores SIGINT. On Ctrl-C or SIGTERM, chelm kills every running ngspice process
group at once, discards its output, prints the sessions and points left undone
and exits with status 130.

3. Cache
========

Every point is cached on its own under build/cache/runs by the SHA-256 of the
inputs in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input
     - why
   * - the run folder's .spiceinit
     - one thread, and the kit's compatibility mode
   * - the session's circuit
     - title, model library and section, temperature, gmin, netlist include, supplies and copies
   * - the point's own block
     - every parameter value, the options, step, stop and measures
   * - the content of the netlist copy
     - an edit of equal length changes the key
   * - the content of every model file that the corner's section reaches
     - a changed model card changes the key

The session's name, the point's place in it and the other points are not in
the key, so a round with one new point runs one point, and a noise run at half
the step never shares an entry with its normal run. An entry holds ngspice's
own output between the point's marks, which is read again on every use, and
the point's core-seconds with its share of its session's model load. It is
written to a temporary name and renamed when whole.

Each round's fit and choice, each arc fit of ``chelm fit`` and the device fit
are cached under build/cache/results by the SHA-256 of their inputs (rows,
physics, noise floor, grids, round number and limit) and of the source files of
the modules that compute them, so a code change planted in a copy of the tree
is fitted again. A rerun of ``chelm sample`` and ``chelm fit`` on an unchanged
build starts no ngspice process and fits nothing.

4. Settle windows
=================

The transient of a point must last until every measured node of both copies
has reached its rail. The window of a copy is

    window = slew / 0.6 + max(50 ps, 8 tau)

    tau = tau_inner + tau_own + R_out C_load

for the slower of the two output edges. tau_inner is the Elmore time of the
inner stages on the arc's path, tau_own the Elmore time of the output stage on
its own nodes with no load, and R_out the summed effective resistance of the
output stage's conducting stack (MOS and Delay Models, slides 59 and 68), all
from the alpha-power and capacitance fits of the devices at that corner. A
point's transient stops at least 1 ps after T1 plus its window, rounded up to
10 ps, because a measure at the plot's last time point can miss it. The stop
and the step depend on the point and the corner's fits only, never on the other
points of its session.

At the end of its own window, every measured node of a copy must lie within
0.5% of vdd of its rail. A node short of it, or a measure that finds no
crossing, is an error that names the copy (arc, slew, load and input edge),
raised before any sample file is written. A node that has come that close has
crossed the 20%, 50% and 80% levels, so the check proves that every measured
edge completed. The step study of section 5 covers the accuracy of the values.

``chelm sample`` prints the copy that used most of its window. The following
table gives it for each corner of the run of record (section 7).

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

5. Step control
===============

Arc runs use ngspice's truncation-error control, reltol = 1e-7 and
trtol = 1, under a maximum step of 9.88 ps. Maximum steps are kept off the
0.1 ps grid of the PWL corners, because a step lattice that meets a PWL corner
stopped ngspice with 'timestep too small'. The setting was chosen by the step
study (``make study-steps``), which runs every sample point of every arc of the
five cells under each candidate and compares every measured delay and slew with
a reference run at a 0.25 ps maximum step, reltol = 1e-5 and trtol = 1. The
study was run on the band decks that came before sessions (every point of a
slew band in one transient, commit 5bfc97e), and it has not been run again on
sessions. The following table gives the worst difference over the bound of each
kind of measure at tt_025C_1v80, and the ngspice core-seconds of each candidate.
The study ran on 2026-12-20 with three to five ngspice processes on a machine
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
output transition of the band decks' run of record at tt_025C_1v80 is 5.58 ps in
the fast band, 14.43 ps in the middle one and 23.92 ps in the slow one. A
9.88 ps cap at reltol 1e-4 moved rise_transition by 1.00 of the bound (table
above). The truncation tolerances place small steps where a copy's node moves.

The cap matters most where a transient holds few copies, which is now every
transient. A point's two copies are stepped only by their own edges, and a slow
output edge is then sampled sparsely and its crossings are interpolated. Under a 49.88 ps cap, scratch builds
of the working tree (``make sample``, 2026-12-20, not committed) measured a
noise floor of 0.439 ps at tt_025C_1v80 with reltol = 1e-6 and 0.475 ps at
ss_100C_1v60 with reltol = 1e-7,
both on isobufsrc_4 SLEEP to X rise_transition at the slowest ramp and 0.5 fF
(154 ps and 420 ps edges), over the 0.2 ps that section 6 allows. Under the
9.88 ps cap the largest noise floor of any arc and corner is 0.108 ps in
sessions (section 6).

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
close in the band decks at two thirds of the cost, but not in a transient of one
point's copies, which sessions run.

6. Noise floor
==============

At each corner, two training points of each arc are run once more in the arc's
start session: the box corners at the smallest load with the slowest and with
the fastest ramp. The step study found the largest step errors at the first.
The second run is at half the maximum step with reltol ten times tighter. The
spread of the two values of a point is its noise, and the noise floor of an arc
and table kind is the larger of its two points, in ns and as a share of the
bound at that point. Step errors scale with the value, so the share carries
over to the arc's other points, and the correction layer of the model uses it
as the lower bound of its white-noise term. ``chelm sample`` fails when a floor
exceeds 0.2 ps (a tenth of the bound's 2 ps part) or 0.1 of the bound at its
point, and ``chelm fit`` fails without the floor.

The floor also covers the energy tables rise_power and fall_power (section 1.2).
Their spread is recorded in noise.json under the key ``value`` in pJ, where a
timing table has ``ns``, beside its share of the energy bound (10% of the
energy or 0.001 pJ, whichever is more). ``chelm sample`` fails when that share
exceeds 0.1. The 0.2 ps limit is a time and does not apply. A noise file written
before the energy tables holds the timing tables only and still reads. The
following table gives the energy floors of the run of section 1.2 in fJ, with
their shares of the bound.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - arc at tt_025C_1v80
     - rise_power
     - fall_power
   * - clkinvkapwr_2 A to Y
     - 0.002 fJ (0.0013)
     - 0.010 fJ (0.0105)
   * - inputisolatch_1 D to Q
     - 0.012 fJ (0.0103)
     - 0.024 fJ (0.0150)
   * - inputisolatch_1 SLEEP_B to Q
     - 0.023 fJ (0.0134)
     - 0.021 fJ (0.0125)

The spread covers the time-step error of the point's own transient only. The
band decks' floor was the spread of three runs (the band deck, a deck of the
point's own and the finer run), and its third part measured how much a point
depended on the copies beside it. In sessions a point reads the same lines
wherever it runs, so a run in another session is answered by the same cache
entry, and a session and a plain deck of the point's own gave the same digits
for one point of each cell (tests/test_sample.py). That part is therefore no
longer measured and is taken as nil.

The following table gives the largest floor over the arcs of each corner for
each table kind, in ps and as a share of the bound, from the run of record
(section 7). The largest of all, 0.108 ps, is 0.054 of the bound's 2 ps part.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - tt_025C_1v80
     - 0.010 ps (0.0015), inputiso0n_1 SLEEP_B to X
     - 0.017 ps (0.0085), isobufsrc_4 SLEEP to X
     - 0.108 ps (0.0139), isobufsrc_4 SLEEP to X
     - 0.050 ps (0.0090), clkinvkapwr_2 A to Y
   * - ff_n40C_1v95
     - 0.005 ps (0.0026), inputiso0n_1 SLEEP_B to X
     - 0.005 ps (0.0009), isobufsrc_4 SLEEP to X
     - 0.066 ps (0.0092), isobufsrc_4 SLEEP to X
     - 0.057 ps (0.0106), isobufsrc_4 SLEEP to X
   * - ss_100C_1v60
     - 0.013 ps (0.0007), inputiso1p_1 A to X
     - 0.041 ps (0.0206), isobufsrc_4 SLEEP to X
     - 0.065 ps (0.0109), isobufsrc_4 A to X
     - 0.053 ps (0.0032), clkinvkapwr_2 A to Y

Of the 96 floors (eight arcs, four tables, three corners), 59 are smaller than
the band decks' floor of the same arc and table at fcf5014, 30 equal within 0.001 ps
and 7 larger. The correction layer is sensitive to the floor. On inputiso1p_1 A to X at
ss_100C_1v60 the two layers fitted to one set of rows have a held-out worst of
0.15 of the bound with the band decks' floor and 0.48 with the sessions' floor
(cell_rise, share 0.0009 against 0.0007), whichever of the two builds' rows is
used. The run of record's written tables of that arc stay within 0.50 of the
bound (section 7).

7. Cost
=======

7.1 One cell at tt_025C_1v80
----------------------------

The arrangement was decided by ``chelm sample --rounds 0`` for isobufsrc_4 at
tt_025C_1v80 on an empty build folder, once on the band decks (a copy of commit
936939b) and once on sessions (commit 0228770), both pinned to two cores
(``taskset -c 2,3``, ``CHELM_JOBS=2``) on 2026-12-20 with other work on the
machine. Both ran the same 40 points of each of the two arcs and the same two
noise points of each. The following table gives the ngspice core-seconds of the
arc runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - runs
     - band decks
     - sessions
   * - start, held-out and regression points
     - 253.3 s (3 decks)
     - 32.2 s (2 processes)
   * - noise floor
     - 42.0 s (6 decks)
     - 1.9 s (in the same processes)
   * - in all
     - 295.3 s
     - 34.1 s
   * - sample step, wall time
     - 199 s
     - 34 s

Every delay and slew of every start point agreed between the two within 0.0173
of the bound (0.133 ps, SLEEP to X rise_transition at 1.5 ns and 0.5 fF, the
band decks' noise point). The other three tables agreed within 0.0095 of the
bound. The 84 session points took 22.2 core-seconds of their own and 11.9 of
model loading, 0.26 core-seconds a point beside its load, against 3.0 a point,
loads included, in the band decks.

7.2 Three corners
-----------------

The run of record is ``make lib`` of each corner on an empty build folder of
commit 1af81d2, pinned to four cores (``taskset -c 0,1,2,3``,
``CHELM_JOBS=4``) on 2026-12-20. The baseline is the same command on commit
fcf5014, pinned to two cores (``taskset -c 6,7``, ``CHELM_JOBS=2``) on the same
day. Core-seconds hardly depend on the process count, and the wall times are
not comparable. The following table gives the ngspice core-seconds that
``chelm sample`` printed (a point carries its share of its session's model
load).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - devices
     - leakage
     - start
     - noise
     - rounds
     - total (fcf5014)
   * - tt_025C_1v80
     - 15.2 s
     - 7.0 s
     - 104.8 s
     - 6.2 s
     - 201.5 s
     - 334.7 s (837.8 s)
   * - ff_n40C_1v95
     - 14.9 s
     - 7.5 s
     - 128.8 s
     - 7.2 s
     - 224.8 s
     - 383.2 s (997.7 s)
   * - ss_100C_1v60
     - 13.5 s
     - 8.3 s
     - 137.7 s
     - 8.2 s
     - 218.4 s
     - 386.1 s (973.9 s)

The totals are 0.40, 0.38 and 0.40 of fcf5014's, against the limits of 0.65,
0.70 and 0.78. Each corner started 8 start sessions and 24 round sessions (three
rounds of eight arcs), and the rounds' model loads are now their largest cost.
An arc runs 132 to 136 transients, counted as copies of the cell: 60 start, 48
in rounds, 20 held out, 0 to 4 regression and 4 for the noise floor (8 at
fcf5014, whose floor ran each noise point twice more).

Every arc of the five cells was written at every corner in both builds. The
following table gives the worst error of each arc's written tables over its
held-out and regression points (judged.json of ``chelm lib``), as a share of the
bound, in this build and at fcf5014.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - arc
     - tt
     - tt fcf5014
     - ff
     - ff fcf5014
     - ss
     - ss fcf5014
   * - clkinvkapwr_2 A to Y
     - 0.412
     - 0.412
     - 0.374
     - 0.374
     - 0.716
     - 0.716
   * - inputiso1p_1 A to X
     - 0.383
     - 0.384
     - 0.240
     - 0.240
     - 0.500
     - 0.242
   * - inputiso1p_1 SLEEP to X
     - 0.142
     - 0.142
     - 0.141
     - 0.141
     - 0.210
     - 0.212
   * - inputiso0n_1 A to X
     - 0.149
     - 0.148
     - 0.198
     - 0.199
     - 0.623
     - 0.269
   * - inputiso0n_1 SLEEP_B to X
     - 0.176
     - 0.181
     - 0.261
     - 0.262
     - 0.588
     - 0.587
   * - isobufsrc_4 A to X
     - 0.256
     - 0.256
     - 0.469
     - 0.467
     - 0.801
     - 0.229
   * - isobufsrc_4 SLEEP to X
     - 0.369
     - 0.370
     - 0.315
     - 0.316
     - 0.483
     - 0.499
   * - clkbufkapwr_8 A to X
     - 0.161
     - 0.162
     - 0.289
     - 0.289
     - 0.646
     - 0.920

At tt and ff every arc moved by 0.005 of the bound or less, and both builds
chose the same round points but two on one arc. At ss three arcs are worse and
one better. The start points' values differ by 0.022 of the bound at most, yet
the fits that chose the rounds' points differed, and isobufsrc_4 A to X,
inputiso0n_1 A to X and clkbufkapwr_8 A to X shared only 17, 21 and 11 of their
24 round points with fcf5014. Both layers refitted to isobufsrc_4 A to X on
fcf5014's rows have a held-out worst of 0.24 of the bound with either build's
floor, and on this build's rows 0.78 with either, and inputiso0n_1 A to X gives
0.28 and 0.48 the same way, so their change comes from the points chosen. That
of inputiso1p_1 A to X comes from the floor (section 6).
