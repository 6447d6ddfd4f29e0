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
| `chelm discover CELL` | the netlist copy `build/netlists/CELL.spice` | `build/discover/CELL.json` |
| `chelm sample` | discovery, the kit Liberty's index grids, the kit models | `build/CORNER/samples/` |
| `chelm fit` | samples | `build/CORNER/fit/` (device fits, arc models, held-out errors) |
| `chelm lib` | fits, discovery, kit LEF | `build/lib/CORNER/CELL.lib`, merged to `chelm.lib` by make |

`chelm check written`, `capacitance` and `leakage` are the project's own checks
on the written library, and `chelm report arcs` lists where the discovered arcs
differ from the kit's Liberty.

Each arc is sampled at 40 Sobol points (fixed seed) over its kit index box, in
decks of many copies grouped by input slew. Ten points are held out of the fit,
half of them on the box edges. An arc is written only when its held-out worst
error is within 5% or 2 ps, otherwise it is left out and listed in
`signoff/pending` with its error. Leakage power of every input state comes from
the subthreshold fit of each off device, a drain leakage table of each device
flavour and a stack solver, and is written only where every state lies within
10% of its own operating-point run. Every deck sets gmin to 1e-15, and results are
cached by the content of the deck, the netlist copy and every model file.

The first library is the lpflow cells of `cells/lpflow6.txt` at tt_025C_1v80
and ff_n40C_1v95 on the sky130_fd_sc_hd netlists with the models of
`libs.tech/combined/sky130.lib.spice`. The second column of the cell list says
which cells are built so far.

## Set-up and use

The machine needs Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, GNU make,
and `PDK_ROOT` naming the folder that holds sky130A. Both commands below create
the virtual environment `.venv` first.

Characterise the cell list at tt_025C_1v80 and ff_n40C_1v95, write
`build/lib/`, and run the project's own checks and reports:

    make all

`make lib check CORNER=tt_025C_1v80` does one corner.

Run the tests:

    make test

`CHELM_JOBS` sets the number of ngspice processes (one thread each); it
defaults to the core count. `make study` runs the grid decks of the model study
(doc/model_study.rst), which are not part of CI.

## Sign-off

The project is signed off by `signoff`, a tool this project needs and does not
contain:

    signoff run signoff/chelm.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every unmet
figure and every cell, corner, check and fault of the specification that is not
built yet. `.ci/run` installs, tests, characterises, runs `signoff run` on what
it built, and prints `signoff/pending` and the time of each step.

## Documents

| document | holds |
|---|---|
| doc/model_study.rst | the candidate delay forms judged on held-out and grid points |
| doc/design_review.rst | the review findings with their failing case, fix and covering test |
