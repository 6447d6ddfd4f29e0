# chelm

chelm characterises standard cells from their transistor netlists. It reads a
cell's subcircuit, finds its function, timing arcs, sensitising states, stacks
and leakage states, and writes Liberty that OpenSTA and Yosys read. Delays and
slews come from a switched-resistor Elmore model with a slope term, fitted to a
small number of ngspice 45 transients per arc and then predicted on whatever
grid the tables need.

The flow is four commands that pass files forward through `build/`:

| command | reads | writes |
|---|---|---|
| `chelm discover CELL ...` | the netlist copy `build/netlists/CELL.spice` | `build/discover/CELL.json` |
| `chelm sample` | discovery, the kit Liberty's index grids, the kit models, the regression points | `build/CORNER/samples/` (points of every round, noise floor, round record) |
| `chelm fit` | samples | `build/CORNER/fit/` (device fits, both layers of each arc, held-out and regression errors) |
| `chelm lib` | fits, samples, discovery, kit LEF | one Liberty file a cell in `build/lib/CORNER/`, or in `OUT/CORNER/` with `--out OUT` |

`make` merges the cells of a corner into `build/lib/CORNER/chelm.lib`.
`chelm check written`, `capacitance`, `leakage`, `toggle`, `lowpower`, `paths` and
`synth` are the project's own checks on the written library, `chelm check playback` is
the one on the fitted models, and `make check` runs them all. `chelm report arcs`
lists where the discovered arcs and the written attributes differ from the kit's
Liberty. `chelm check lowpower` proves each isolation clamp and each
power_down_function in ngspice, with the isolation enables declared in
`cells/isolation.txt` (doc/low_power.rst). `make synth` maps the design of `synth/`
with the corner's library in Yosys, proves it equal to its RTL and times it in
OpenSTA (doc/synthesis.rst). `chelm report leakage` compares every written
leakage state with the kit's state of the same value of `when`, and fails unless
`signoff/pending` lists exactly the states more than 40% from the kit. `chelm
report kit` adds the delays and slews of signoff's last run against the kit's
tables, as histograms in text and as plots under `build/CORNER/reports/`.

Each arc is sampled at 40 Sobol points (fixed seed, `--n` to change) over its
kit index box, ten of them held out of the fit, half of those on the box edges.
Each point is one transient of two copies of the cell, one for each input
edge, each starting from its DC operating point. Every port of a copy that sits
at vdd is on a source of that copy's own, and the energy these sources deliver
over the copy's window, less the charge the load took and the leakage, is the
internal energy of its output edge (rise_power and fall_power of the sample
rows, in pJ). The points of an arc run one
after another in one ngspice process, a session, which loads the kit's models
once, and every point sets all of its own parameters, options, step and stop.
A point's transient lasts as long as its own drive needs, and a node that has
not reached its rail by then fails the run. A point whose transient aborts or
stops short, or a session that writes an error to stderr, is an error that
names the point, and nothing is written after it. `chelm sample` runs two
points of each arc again at half the step and writes the spread as the noise
floor of the corner, which must stay under 0.2 ps and under a tenth of the
bound, and for the two energy tables under a tenth of their bound
(doc/arc_decks.rst).

Each table of an arc is modelled in two layers (doc/model_study.rst). The
physical layer is the staged Elmore form with a slope term. The correction is a
Gaussian process over (ln t, ln C) on the physical layer's residual, whose
white-noise term is bounded below by that arc's noise floor. `chelm sample`
then runs up to three rounds, each of eight training points where the process
is least sure and six judges from a fixed draw. From the second round on it
stops an arc after a round whose judges, scored against the tables written
before they joined, all lie within half the bound while the process is sure
everywhere. `chelm fit` refits both
layers from the stored points and prints the held-out worst of the two layers
and of the lecture's plain form, which gates nothing. The regression points of
`tests/cases/regression/points.txt`, each a point where a review found a miss,
run in their arc's session, are never fitted, and are judged like the held-out
points. An arc is written only when its written tables, read back and
interpolated bilinearly as OpenSTA does, lie within 5% or 2 ps of ngspice at
every held-out and regression point. Otherwise it is left out and listed in
`signoff/pending` with its error. `chelm check written` opens the merged
library and fails unless every arc that is not left out has its timing group,
with the discovered sense, when and sdf_cond and four tables equal to the model
on the refined grid, and every leakage state its leakage_power group equal to
the fit.

The internal energy of each output edge (rise_power and fall_power) is fitted
over (t, C) in the same two layers, with a plane a + b t + c C + d t C as the
physical layer and the same correction in units of the energy bound, 10% of the
energy or 0.001 pJ, whichever is larger (doc/model_study.rst, section 8). Its
latent deviation and its judges take part in the rounds. A written arc gets an
internal_power group with its related_pin and when, and related_pg_pin where the
cell has KAPWR, on the grid of its timing tables, only when the energy tables,
read back bilinearly, lie within the energy bound at every held-out and
regression point. Otherwise the group is left out and listed in omitted.json
with its error. `chelm check written` holds every written group to its model and
its arc, and fails on a written arc without its group unless the corner's
energy row stands in `signoff/pending`.

An input pin's own energy is measured in a state of the other inputs (and of a
latch's stored value) in which toggling the pin switches no output, for example
A of inputiso1p_1 with SLEEP high, at every slew of the pin's index grid, and
written as measured in an internal_power group with the when of that state
(doc/pin_energy_decks.rst). Where several states qualify, the one of largest
energy is taken. A pin with no such state, such as A of an inverter, has none.

Leakage power of every input state comes from the subthreshold fit of each off
device, a drain leakage table of each device flavour and a stack solver. It is
compared with its own operating-point run, and a cell's leakage_power groups
are written only where every state lies within 10% or 20 pA of that run,
whichever allowance is larger, and the state of largest leakage in each cell
within 10% with no floor. The states of a latch also give the stored value
(Q). The leak deck sets a .nodeset of the storage nets of each holding copy to
the levels that discovery gives for its Q, leaves Q itself open, and refuses a
copy whose storage nets settled more than a quarter of VDD from those levels,
open copies included. The stack solver takes the same levels as known nets.
Every deck sets gmin to 1e-15. Each point is cached
under `build/cache` by every line it reads, the netlist copy and every model
file, and each round's fit and choice, each arc fit and the device fit by their
inputs and the source of the code that computes them, so a rerun on an
unchanged build starts no ngspice process and fits nothing.

The latch lpflow_inputisolatch_1 is discovered from its loop of two clocked
inverters (data_in D, enable SLEEP_B, open high). Its D to Q arc is sampled with
SLEEP_B tied high like a combinational arc. Its SLEEP_B to Q arc moves Q once a
pulse, so each point holds two copies whose storage nets are preset to
opposite stored values, one giving Q rise and the other Q fall, and a copy that
did not start at its value fails the run. Setup, hold and minimum pulse width
are measured directly, not modelled, on the kit's constraint index grid of the
corner (doc/constraint_decks.rst). Each entry is a search of 4 rounds of 8
offsets, each round one transient, that keeps the least passing offset. A setup
or pulse width passes only where Q ends at the new value and its delay lies
within 10% of the delay at a wide offset, and a hold only where Q never leaves
its old level by more than 10% of VDD. The resolution of every written entry is
1.4 ps or finer at tt_025C_1v80 (the final bracket of the search), and the
Liberty file states it in a comment of the cell group. The rounds of the search
run beside the device, leakage and arc decks of `chelm sample`.

`chelm check toggle` pulses every input of each cell in every state of its other
inputs, and of the stored value where a latch holds, in one transient a cell and
corner (doc/toggle_decks.rst). Each output must swing 90% of VDD or more in every
state that the written when of its arc admits, and stay within 10% of VDD of a
rail in every other state, those of input and output pairs with no arc included.
The whens are parsed from the written library, so a when that has lost a literal
fails on the state it wrongly admits, as the planted fault
`tests/faults/when_literal_dropped.patch` shows.

`chelm check paths` times the chains of sta/paths.v in OpenSTA and at transistor
level in ngspice, at each slew and load of sta/stimulus.csv and each input edge
that the path passes. In nine of the chains every net between stages also drives
three or seven side loads, copies of the next stage's pin in its switching state,
and in eight paths the output port's net carries four or eight pins as well, so
that nets of fanout 4 and 8 are timed at every corner. Both
tools take the wires from one SPEF file, which chelm writes to
`build/CORNER/paths/paths.spef`. Each ngspice copy of a path starts from its own DC
operating point, is driven by the library's driver waveform whose 20% to 80% time
is the input slew, and is measured at the written library's thresholds. The error
(STA - ngspice) / ngspice of every path delay must lie within 10%. A path whose
cells the corner builds (`--cells`) must be timed; one with a cell outside that list
is named and left out. The latch enable paths (in3, in5) run the rising input edge
only. rise_capacitance and fall_capacitance, with which OpenSTA loads a driver, are
delay-matched: the linear capacitance that a resistor-driven step would charge to
50% in the same time as the pin, a rising pin's at the middle index slew and a
falling pin's at the largest (chelm low-power attributes, section 2.6). With the two
edges' rules swapped, path_in11 fails, as the planted fault
`tests/faults/pin_load_edges_swapped.patch` shows. A record whose written values do
not follow from its delay-matched ones fails when the library is written.

Every delay, transition and internal energy table is made with one input edge, the
driver waveform: the mean of the two output edges of clkinvkapwr_2 into a
capacitor, in units of their 20% to 80% times (chelm arc decks, section 1.3).
`doc/driver_waveform.py` writes it to `src/chelm/driver_waveform.csv`, the written
library declares it as its `normalized_driver_waveform`, and each signoff
configuration gives it as `[models] waveform`. A CMOS edge nears its rail slowly,
and tables made with straight ramps time the inverter chains path_in15 and
path_in16 up to 17% fast, as the planted fault `tests/faults/driver_ramp.patch`
shows.

`chelm check playback` writes each device fit as an ngspice behavioural subcircuit and
each arc's switched-resistor network as an RC netlist, and runs them at the four corners and
the centre of each arc's box (chelm model playback). It fails when the behavioural devices miss
the fitter's own I-V figures by more than 1% of their value, or an RC netlist misses the
exact solution of its network by more than 1% or 0.2 ps. Their errors against the
transistor netlist are reported and gate nothing.

max_capacitance of an output is the load at which the modelled output
transition reaches the kit header's default_max_transition (1.5 ns), compared
with one direct run by `chelm check capacitance`. Where the transition stays
under that limit over the whole index grid, the largest load of the grid is
written instead, because no larger load is characterised. The Liberty file of
such a cell says so in a comment under its cell group. In the build of this
commit that is Y of clkinvkapwr_2, X of isobufsrc_4 and X of clkbufkapwr_8 at
tt_025C_1v80 and X of clkbufkapwr_8 at ff_n40C_1v95 (`make all`). The direct run
is made at the arc and input slew whose modelled transition sets the limit.

The first library is the lpflow cells of `cells/lpflow6.txt` at tt_025C_1v80,
ff_n40C_1v95 and ss_100C_1v60 on the sky130_fd_sc_hd netlists with the models of
`libs.tech/combined/sky130.lib.spice`. The second column of the cell list says
which cells are built so far.

The kit's netlists carry no layout parasitics, so the written delays and slews
are faster than the kit's tables. signoff compares every delay and slew entry
of the written tables with the kit's entry of the same corner and holds the
median error to 25% for plain netlists. The bias in the CI run of record on
fcf5014, read from signoff's `models/reference.CORNER.csv`, is given in the
following table (a negative signed median means the written value is the
smaller).

| corner | median error | signed median | table entries |
|---|---|---|---|
| tt_025C_1v80 | 11.4% | -10.9% | 7316 |
| ff_n40C_1v95 | 8.9% | -4.0% | 10184 |
| ss_100C_1v60 | 19.9% | -19.9% | 10412 |

## Set-up and use

The machine needs Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, GNU make,
and `PDK_ROOT` naming the folder that holds sky130A. Both commands below create
the virtual environment `.venv` first.

Characterise the cell list at tt_025C_1v80, ff_n40C_1v95 and ss_100C_1v60,
write `build/lib/`, and run the project's own checks and reports:

    make all

`make lib check CORNER=tt_025C_1v80` does one corner. The following table gives
the step times of `.ci/run` on a clean clone of commit 511bfc3 (`taskset -c 0,1`,
`CHELM_JOBS=2`, HOME empty), the last run with the tests and the sets one after
another, beside those of 29ef915, before the low-power, synthesis and playback
checks and the pin charge decks, and of the CI run of record of fcf5014, which
built every cell at every corner on band decks. A characterise step is `make lib`
of its corner and an own-checks step `make check report`. In all but fcf5014, ff and
ss build the corner sample. On the machine of the run on 511bfc3 the same path
decks took 2.2 times the ngspice core-seconds that they took in the run on
29ef915, and that run took 3808 s, over the hour that CI may take. `.ci/run`
therefore runs the tests and the three sets side by side.

| step | fcf5014 | 29ef915 | 511bfc3 |
|---|---|---|---|
| install | 32 s | 37 s | 53 s |
| tests | 158 s | 450 s | 670 s |
| characterise tt_025C_1v80 (every cell) | 569 s | 439 s | 803 s |
| own checks tt_025C_1v80 | 44 s | 123 s | 293 s |
| characterise ff_n40C_1v95 | 491 s | 331 s | 559 s |
| own checks ff_n40C_1v95 | 47 s | 80 s | 199 s |
| characterise ss_100C_1v60 | 568 s | 394 s | 708 s |
| own checks ss_100C_1v60 | 43 s | 79 s | 203 s |
| signoff run (fcf5014: one configuration; then tt, ff and ss) | 341 s | 171 + 7 + 6 s | 270 + 12 + 12 s |
| kit report (tt, ff and ss) | | | 9 + 9 + 8 s |
| total | 2293 s | 2117 s | 3808 s |

`make lib` of every cell at one corner takes 57 s to 68 s on six cores with
the decks of an earlier build in the cache, and 395, 357 and 447 ngspice
core-seconds at tt_025C_1v80, ff_n40C_1v95 and ss_100C_1v60, 0.36 to 0.47 of
those of fcf5014 (doc/model_study.rst, section 7).

CI does not build the whole library at every corner. A review of the plan
recomputed three full corners at 40 to 42 minutes on a busy 2-core machine,
against a CI budget of 30 minutes, so `.ci/run` builds every cell at
tt_025C_1v80 and only the cells of `cells/corner_sample.txt` at ff_n40C_1v95 and
ss_100C_1v60. The sample holds one cell of each kind (the inverter, the isolation
gate with a stacked enable, and the latch), and the list
gives the reason for each. `make all` still builds every cell at every corner,
and its figures are the run of record. One sample corner is built and checked
with

    make lib check report CORNER=ff_n40C_1v95 CELLS=cells/corner_sample.txt

`REBUILD` names the cells of `CELLS` that are characterised again. The other
cells keep the Liberty files of their last build and are merged again, so the
corner's `chelm.lib` still holds every cell. Each planted fault of sign-off
aimed at one cell rebuilds it this way:

    make lib CORNER=tt_025C_1v80 REBUILD=cells/isobufsrc_4.txt

The pin load fault rebuilds every cell at tt_025C_1v80, because the path check
that catches it (`make paths`) times paths through all of them. The driver
waveform fault rebuilds clkinvkapwr_2 alone (`REBUILD=cells/clkinvkapwr_2.txt`),
the only cell of path_in16, on which the path check catches it.

After such a build, judged.json, omitted.json and the leakage fit hold the
rebuilt cells only, so `make check` of the whole list fails until the whole
list is built again.

Run the tests:

    make test

The steps of one corner can also be run one at a time from the repository
root, after `make venv` and `. .venv/bin/activate`. A cell list named without a
folder is read from `cells/`.

    chelm discover lpflow_clkinvkapwr_2 lpflow_inputiso1p_1 lpflow_inputiso0n_1 lpflow_isobufsrc_4 lpflow_clkbufkapwr_8
    chelm sample --cells lpflow6.txt --corner tt_025C_1v80 --n 40 --rounds 3
    chelm fit --cells lpflow6.txt --corner tt_025C_1v80
    chelm lib --cells lpflow6.txt --corner tt_025C_1v80 --out build/lib
    chelm merge build/lib/tt_025C_1v80/chelm.lib $(cat build/lib/tt_025C_1v80/written.txt)
    chelm check written --cells lpflow6.txt --corner tt_025C_1v80 --lib build/lib

`chelm lib --out OUT` writes a corner into `OUT/CORNER`, or into `OUT` itself
where its last part is the corner's name, so each corner keeps its own folder.
`chelm check --lib OUT` reads by the same rule, and `make lib check OUT=...`
passes `OUT` to both.

`chelm fit` prints a line for each arc with the columns below. Every timing error
is a share of the bound (5% or 2 ps, whichever is larger), and the worst of the
four tables is given.

| column | holds |
|---|---|
| two layers, held-out worst | the worst error of both layers at the held-out and regression points, the set it came from, and its table |
| rise_power, fall_power | the worst error of each energy table at the held-out and regression points, as a share of the energy bound (10% or 0.001 pJ) |
| lecture form | the held-out worst of the lecture's plain form fitted on the same training points, which gates nothing |
| cv | the worst five-fold cross-validated error at the training points; each fold keeps C_self, the knots and the process's hyperparameters of the full fit |
| stop | the largest latent deviation of the correction over the bound at the kit grid, its midpoints and the refined grid |
| transients | the arc's transients in all, then by start, rounds, held-out, regression and noise |

From the second round on, an arc stops after a round whose judges all lie
within 0.5 of the bound when stop is also at most 0.25. The cv column decides nothing (doc/model_study.rst).
These columns judge the model; the write rule of `chelm lib` judges the written
tables.

`CHELM_JOBS` sets the number of ngspice processes (one thread each); it
defaults to the core count. `chelm sample` prints the points done, the sessions
running and the core-seconds so far, in place on a terminal and a line a
finished session in a log. Ctrl-C or SIGTERM kills the running ngspice processes
at once, prints what was left undone and exits with status 130, and every
finished point stays cached. `make study` runs the grid decks of the model study
(doc/model_study.rst) and `make study-steps` the step study of the arc decks
(doc/arc_decks.rst); neither is part of CI.

## Sign-off

The project is signed off by `signoff`, a tool this project needs and does not
contain. Each set that CI builds has a configuration of its own, which CI runs
whole, and the configuration of the whole library is run after `make all` at
each release. The configurations are listed in the following table.

| configuration | name | corner with a library | cells | planted faults |
|---|---|---|---|---|
| signoff/tt/chelm.toml | chelm-tt | tt_025C_1v80 | cells/lpflow6.txt | all five, three rebuilding isobufsrc_4, one clkinvkapwr_2 and one every cell at tt_025C_1v80 |
| signoff/ff/chelm.toml | chelm-ff | ff_n40C_1v95 | cells/corner_sample.txt | none |
| signoff/ss/chelm.toml | chelm-ss | ss_100C_1v60 | cells/corner_sample.txt | none |
| signoff/chelm.toml | chelm | all three | cells/lpflow6.txt | none |

A configuration is run from the repository root:

    signoff run signoff/tt/chelm.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every unmet
figure and every cell, corner, check and fault of the specification that is not
built yet. The locked limits file gives every configuration all three corners,
and a corner without a library must stand in `signoff/pending` as
`NAME:liberty:CORNER/present`. Each set therefore has two such rows and ends
`SIGNOFF OPEN`, which CI takes as a pass. A set's file is named chelm.toml, in
a folder of its own, with the name chelm-SET. signoff's lock check takes such a
file as a variant of chelm and holds it to the locked `chelm.limits.toml`,
which it does not do for a file named, for example, chelm_ff.toml. The planted
faults stand in chelm-tt only, because each is aimed at tt_025C_1v80: three at
isobufsrc_4, the pin load fault at the paths through every cell and the driver
waveform fault at the paths through clkinvkapwr_2.
`tests/test_ci_sets.py` fails when a configuration no longer names exactly the
cells and corner that CI builds for it.

`.ci/run` installs, then runs the tests and the characterisation and own checks
of each set as four jobs side by side (on two cores each alone leaves a core idle
for much of its time), prints their logs once all have ended, and fails when one
of them failed. It then runs each set's configuration, fails when one of them
neither passes nor stands open, runs `make kit-report` on each set's signoff run,
and prints `signoff/pending`, the time of each step and the time of each job.

## Documents

| document | holds |
|---|---|
| doc/arc_decks.rst | the arc sessions, their cache, windows, step control, noise floor and cost |
| doc/model_study.rst | the two-layer arc model, its rounds, and the candidate forms judged on the grid decks |
| doc/constraint_decks.rst | the latch's setup, hold and pulse-width decks, their search and cost |
| doc/pin_energy_decks.rst | the input pins' own energy, the state it is measured in, and its decks |
| doc/paths.rst | the timed paths, their wires, the OpenSTA and ngspice sides and the results per corner |
| doc/toggle_decks.rst | the toggle check's decks, states, pass rules and the run at tt |
| doc/low_power.rst | the low-power attributes, their rules, the proof runs per cell and corner, and the differences from the kit |
| doc/pin_load_selection.py | the choice of the index slews of rise_capacitance and fall_capacitance on selection chains that are no timed path |
| doc/driver_waveform.py | the driver waveform of every table, from two ngspice runs of clkinvkapwr_2 |
| doc/design_review.rst | the review findings with their failing case, fix and covering test |
| doc/stack_leakage.rst | the two-high stack leakage ratio at each corner beside the lecture's figure |
| doc/synthesis.rst | the design that Yosys maps with each written library, its proof, timing and results |
| doc/kit_comparison.rst | the written tables and leakage against the kit's per corner, and what the plain netlists leave out |
| doc/playback.rst | the device fits and arc networks played back in ngspice, and their errors against the transistor netlist |
