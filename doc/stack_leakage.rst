.. ---------------------------------------------------------------------------
.. stack_leakage.rst  Two-high stack leakage ratio at each corner
.. ---------------------------------------------------------------------------

============================
chelm two-high stack leakage
============================

1. Design
=========

The leakage model of chelm solves every stack of off devices from the
subthreshold fit of each device flavour. As a plain figure of that solver,
``chelm fit`` reports how much less a two-high stack leaks than one device, and
this figure is set beside the lecture's "~10x Lower Leakage for a Stack of 2"
(MOS and Delay Models, slide 24).

The figure is computed by ``chelm.leakage.stack_ratio`` on the stack device
``sky130_fd_pr__nfet_01v8`` with W 0.42 um and L 0.15 um. The single device has
its drain at VDD and its gate, source and bulk at ground. The stack is two such
devices in series with both gates at ground, and the solver finds the middle
node where the currents of the two devices agree (slide 23). The ratio is the
channel leakage power of the single device over that of the stack. Junction
leakage is not part of it.

2. Results
==========

The following table gives the leakage power of the single device and of the
stack, the solved middle node and the ratio at each corner, next to the
lecture's figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - One device (fW)
     - Two-high stack (fW)
     - Middle node (mV)
     - Ratio
     - Lecture, slide 24
   * - tt_025C_1v80
     - 60.92
     - 5.401
     - 69.4
     - 11.3
     - about 10
   * - ff_n40C_1v95
     - 2.83
     - 0.158
     - 70.0
     - 17.8
     - about 10
   * - ss_100C_1v60
     - 165.76
     - 21.236
     - 63.8
     - 7.8
     - about 10

3. Comparison
=============

The ratio is compared only and gates nothing. The lecture's figure is read from
a plot of another process, so no tolerance is set against it. At tt_025C_1v80 the stack leaks 11.3 times less than one
device, close to the lecture's figure. The ratio is larger at ff_n40C_1v95 and
smaller at ss_100C_1v60, with the middle node near 70 mV at every corner, which
is the small Vx that slide 23 describes.

The ratio is a result of the fitted model only. No ngspice operating point of
the two-high stack itself was run for this report, so the figure is not checked
against a direct run.

4. Run
======

The figures were made on commit e0e9c42 on one core with ``CHELM_JOBS=1``. Its
device sweeps are ngspice runs of the same decks made on commit caa5804, which
the cache under ``build/cache`` served again. Discovery of the inverter gives
the device flavours to sweep, and ``chelm.sample.sample_devices`` always adds
the stack device.

::

    PYTHONPATH=src taskset -c 5 .venv/bin/python -m chelm.cli --build build \
        discover sky130_fd_sc_hd__lpflow_clkinvkapwr_2

The sweeps and fits were made by the following script, run as
``CHELM_JOBS=1 PYTHONPATH=src taskset -c 5 .venv/bin/python``.

::

    from pathlib import Path
    from chelm.cli import load_discovery
    from chelm.kit import Kit
    from chelm.model import fit_devices
    from chelm.sample import sample_devices

    build, kit = Path("build"), Kit()
    data = load_discovery(build, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    for corner in ("tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60"):
        sample_devices([data], corner, build, kit)
        fit_devices(corner, build)

The table was printed from each corner's ``build/CORNER/fit/devices.json`` by
the following command.

::

    PYTHONPATH=src taskset -c 5 .venv/bin/python -c "
    import json
    from chelm.devices import flavour_key
    from chelm.leakage import STACK_DEVICE, stack_ratio
    for corner in ('tt_025C_1v80', 'ff_n40C_1v95', 'ss_100C_1v60'):
        fits = json.load(open(f'build/{corner}/fit/devices.json'))
        ratio = stack_ratio(fits[flavour_key(*STACK_DEVICE)], *STACK_DEVICE)
        print(corner, ratio['single_w'], ratio['stack_w'], ratio['middle_v'], ratio['ratio'])
    "
