# ----------------------------------------------------------------------------
# test_sample.py  Sample points, bands and one arc against a direct run
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from chelm.discover import discover
from chelm.kit import Kit, KitLiberty, corner_of
from chelm.pool import Pool
from chelm.sample import (Point, arc_decks, bands, collect, grid_points, sobol_points)

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805]


def test_sobol_points_hold_corners_and_edge_held_out_share():
    points = sobol_points(SLEWS, LOADS)
    assert len(points) == 40
    held = [p for p in points if p.role == "held_out"]
    assert len(held) == 10
    on_edge = [p for p in held if p.slew in (min(SLEWS), max(SLEWS))
               or p.load in (min(LOADS), max(LOADS))]
    assert len(on_edge) == 5
    assert any(p.slew == max(SLEWS) for p in held) and any(p.load == max(LOADS) for p in held)
    corners = {(s, c) for s in (min(SLEWS), max(SLEWS)) for c in (min(LOADS), max(LOADS))}
    assert corners <= {(p.slew, p.load) for p in points if p.role == "train"}
    assert all(min(SLEWS) <= p.slew <= max(SLEWS) and min(LOADS) <= p.load <= max(LOADS)
               for p in points)


def test_sobol_points_repeat_with_the_seed():
    assert sobol_points(SLEWS, LOADS) == sobol_points(SLEWS, LOADS)
    assert sobol_points(SLEWS, LOADS, seed=7) != sobol_points(SLEWS, LOADS)


def test_sobol_points_refuse_too_small_a_count():
    with pytest.raises(ValueError):
        sobol_points(SLEWS, LOADS, count=12)


def test_grid_points_and_bands():
    points = grid_points(SLEWS, LOADS)
    assert len(points) == 13 * 13
    assert sum(p.role == "grid" for p in points) == 49
    groups = bands(points, SLEWS)
    assert sorted(i for g in groups for i in g) == list(range(len(points)))
    assert max(points[i].slew for i in groups[0]) < min(points[i].slew for i in groups[-1])


# ----------------------------------------------------------------------------
# One point of an arc deck against a second, hand-written deck
# ----------------------------------------------------------------------------
DIRECT = """* direct run: clkinvkapwr_2 A to Y
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 0 0.1n 0 {t1}n 1.8 5n 1.8 {t2}n 0)
x1 a vdd 0 0 vdd vdd y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cl y 0 {load}p
.tran 1p 10n 0 1p
.meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran fslew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.end
"""


def test_arc_deck_agrees_with_a_direct_run(tmp_path):
    kit = Kit()
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    data = discover(cell, tmp_path, kit)
    arc = data["arcs"][0]
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    slew, load = 0.65, 0.001
    points = [Point(slew, load, "check")]
    decks = arc_decks(arc, points, [slew, 1.0], cell, Path(data["netlist"]),
                      corner_of("tt_025C_1v80"), kit, liberty.header)
    results = Pool(tmp_path, kit.models, "tt", jobs=1).run([d for d, _ in decks])
    row = collect(arc, points, decks, results)[0]

    ramp = slew / 0.6
    (tmp_path / "direct.sp").write_text(DIRECT.format(
        models=kit.models, netlist=data["netlist"], t1=0.1 + ramp, t2=5 + ramp, load=load))
    log = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    direct = {name: float(value) * 1e9 for name, value in
              re.findall(r"^(rise|fall|fslew)\s*=\s*(\S+)", log, re.M)}
    assert set(direct) == {"rise", "fall", "fslew"}, log[-2000:]

    # the two edges differ by far more than the tolerance, so a swap would show
    assert abs(direct["rise"] - direct["fall"]) > 0.05 * direct["fall"]
    assert abs(direct["fslew"] - direct["fall"]) > 0.05 * direct["fall"]
    assert row["cell_fall"] == pytest.approx(direct["fall"], rel=0.01)
    assert row["cell_rise"] == pytest.approx(direct["rise"], rel=0.01)
    assert row["fall_transition"] == pytest.approx(direct["fslew"], rel=0.01)
