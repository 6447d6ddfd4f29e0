.. ---------------------------------------------------------------------------
.. synthesis.rst  Yosys maps a small design with the written library
.. ---------------------------------------------------------------------------

===============
chelm synthesis
===============

1. Design
=========

``make synth`` (``chelm check synth``) maps a small RTL design with the written
library of one corner in Yosys, proves the mapped netlist equal to the RTL with
every cell taken from its Liberty function, and times it in OpenSTA with the same
library. The design and its scripts are kept under synth/, and every output goes
to ``build/CORNER/synth/``. ``make check`` runs it at every corner.

The design is an isolation wrapper in SystemVerilog (synth/iso_wrapper.sv),
read by Yosys with read_slang. It uses only logic that the corner sample can
build from an inverter and an isolation gate A&!SLEEP. The following table gives
its ports.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - sleep
     - input
     - isolation request, active high
   * - capture
     - input
     - latch enable, transparent high
   * - data[3:0]
     - input
     - data to be isolated
   * - mask[1:0]
     - input
     - selects the data bits that ``any`` looks at
   * - low_clamp[1:0]
     - output
     - data[1:0] & !sleep, clamped low in sleep
   * - high_clamp[1:0]
     - output
     - data[3:2] | sleep, clamped high in sleep
   * - any
     - output
     - !sleep & (data[0] & mask[0] | data[1] & mask[1])
   * - parity
     - output
     - !sleep & (data[0] ^ data[1] ^ data[2] ^ data[3])
   * - awake
     - output
     - !sleep
   * - held
     - output
     - data[0] while capture is high, held while it is low

The latch is mapped by ``dfflibmap -liberty`` onto inputisolatch_1, whose Q
function is the bare state name ``IQ`` that dfflibmap needs.

2. Mapping
==========

synth/map.tcl reads the library as black boxes and the RTL, runs Yosys's
generic ``synth``, maps the latch with ``dfflibmap`` and the logic with ABC, checks the netlist (``check
-assert``), prints ``stat -liberty`` and writes ``mapped.v`` without expressions,
so that a generic cell left unmapped appears as an instance.

ABC's Liberty reader refuses a library of fewer than three combinational cell
classes, and the corner sample that CI builds at ff_n40C_1v95 and ss_100C_1v60
has two (the inverter and isobufsrc_4). Such a library is mapped with ``abc
-genlib`` on a genlib that chelm writes from the library's own functions and
areas, with unit delays, and with ABC's ``map``, because ``&nf`` failed on the
genlib of the corner sample. A library of three classes or more is mapped with ``abc -liberty``. This
stands in signoff/pending as ``synth:genlib``.

A Yosys run fails on a non-zero exit or on any warning. Only the following ABC
notes pass, because they say nothing about the mapped logic, which the proof
judges:

- "The network is combinational", from the sequential steps of ABC's script,
- "genlib library reader cannot detect the buffer gate",
- "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate".

3. Checks of the mapped netlist
===============================

The check fails when the mapped netlist instantiates a cell that the library
does not hold, a generic Yosys cell (``$_AND_`` and the like) or an assign
statement. The cell counts that Yosys's ``stat -json -liberty`` gives must equal
the instances of the netlist, and its area must equal the sum of the cells'
Liberty areas within 1e-4 µm².

synth/prove.tcl builds the reference from the RTL and the mapped side from the
netlist, with every cell read by ``read_liberty`` from its function, not as a
black box. Both are flattened, ``async2sync`` turns the latches of both into
synchronous cells whose states ``equiv_make`` pairs by name, and ``equiv_simple``,
``equiv_induct`` and ``equiv_status -assert`` must prove every matched signal. A
netlist with two nets swapped, a latch fed from the wrong bit, or a library copy in
which one function is changed, fails here.

synth/timing.tcl reads the library and the netlist in OpenSTA, clocks the latch
from capture and times every other port against a virtual clock of 10 ns, with an input transition of 0.05 ns on
every input and a load of 0.005 pF on every output. It runs ``check_setup
-verbose``, which fails on an unclocked latch, and reports the slowest path of
the virtual clock with six digits. Any warning or error of
OpenSTA, a non-zero exit, a time-out or a report without its start, end, arrival
and slack fails. The worst arrival is the arrival of that path.

4. Results
==========

The following table gives the mapped design at each corner. At ff_n40C_1v95 and
ss_100C_1v60 the library holds the corner sample, so the genlib gives the same
mapping at both.

.. list-table::
   :header-rows: 1
   :widths: 16 14 36 10 10 14

   * - Corner
     - Mapper
     - Cells
     - Area (µm²)
     - Proven ($equiv)
     - Worst arrival
   * - tt_025C_1v80
     - abc -liberty
     - 1 clkinvkapwr_2, 7 inputiso0n_1, 6 inputiso1p_1, 4 isobufsrc_4, 1 inputisolatch_1 (19)
     - 155.149
     - 8 of 8
     - 0.672708 ns, data[0] to parity
   * - ff_n40C_1v95
     - abc -genlib
     - 10 clkinvkapwr_2, 17 isobufsrc_4, 1 inputisolatch_1 (28)
     - 297.786
     - 8 of 8
     - 0.414458 ns, data[3] to parity
   * - ss_100C_1v60
     - abc -genlib
     - 10 clkinvkapwr_2, 17 isobufsrc_4, 1 inputisolatch_1 (28)
     - 297.786
     - 8 of 8
     - 0.791421 ns, data[3] to parity

With the whole cell list, ABC at tt_025C_1v80 builds AND and OR from
inputiso0n_1 (A&SLEEP_B) and inputiso1p_1 (A|SLEEP) and needs half the area that
the inverter and isobufsrc_4 alone take. The slowest path at every
corner is a parity path through five or six cells.

The worst arrival at tt_025C_1v80 was computed again in tests/test_synth.py from
the written tables of the committed tt library. Each stage's delay, read
bilinearly at the slew of its input pin and the load of its output for the edge
that OpenSTA reports, lies within 10 fs of OpenSTA's, and their sum lies
within 50 fs of the arrival.

5. Run
======

The figures come from builds of commit 222f414, whose ``make check`` ran ``chelm
check synth`` on the library that ``make lib`` had just written, with every cell at
tt_025C_1v80 and the corner sample at ff_n40C_1v95 and ss_100C_1v60, as CI builds
them, with Yosys 0.69 and OpenSTA 3.1.0.
