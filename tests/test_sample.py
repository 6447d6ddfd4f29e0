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
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

INVERTER_DECK = """* direct run: clkinvkapwr_2 A to Y
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 0 0.1n 0 {t1}n 1.8 5n 1.8 {t2}n 0)
x1 a vdd 0 0 vdd vdd y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cl y 0 {load}p
.tran 1p 10n 0 1p
.meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.end
"""

# SLEEP is tied low so that X follows A, and a_68_297# is the inverting first stage.
ISOLATION_DECK = """* direct run: inputiso1p_1 A to X
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 0 0.1n 0 {t1}n 1.8 5n 1.8 {t2}n 0)
x1 a 0 0 0 vdd vdd x sky130_fd_sc_hd__lpflow_inputiso1p_1
cl x 0 {load}p
.tran 1p 10n 0 1p
.meas tran cell_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran cell_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.meas tran rise_transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.meas tran fall_transition trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.meas tran n0_delay_in_rise trig v(a) val=0.9 rise=1 targ v(x1.a_68_297#) val=0.9 fall=1
.meas tran n0_delay_in_fall trig v(a) val=0.9 fall=1 targ v(x1.a_68_297#) val=0.9 rise=1
.meas tran n0_slew_rise trig v(x1.a_68_297#) val=0.36 rise=1 targ v(x1.a_68_297#) val=1.44 rise=1
.meas tran n0_slew_fall trig v(x1.a_68_297#) val=1.44 fall=1 targ v(x1.a_68_297#) val=0.36 fall=1
.end
"""


def sampled_row(tmp_path, cell, related_pin, slew, load):
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    arc = next(arc for arc in data["arcs"] if arc["related_pin"] == related_pin)
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    points = [Point(slew, load, "check")]
    decks = arc_decks(arc, points, [slew, 1.0], cell, Path(data["netlist"]),
                      corner_of("tt_025C_1v80"), kit, liberty.header)
    results = Pool(tmp_path, kit.models, "tt", jobs=1).run([d for d, _ in decks])
    return Path(data["netlist"]), arc, collect(arc, points, decks, results)[0]


def direct_run(tmp_path, deck, netlist, slew, load, names):
    """Measures of a hand-written deck in ns; the input ramps 0-100% in slew / 0.6."""
    ramp = slew / 0.6
    (tmp_path / "direct.sp").write_text(deck.format(
        models=Kit().models, netlist=netlist, t1=0.1 + ramp, t2=5 + ramp, load=load))
    log = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    found = {name.lower(): float(value) * 1e9
             for name, value in re.findall(r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", log, re.M)}
    assert set(names) <= set(found), log[-2000:]
    return {name: found[name] for name in names}


def test_arc_deck_agrees_with_a_direct_run(tmp_path):
    slew, load = 0.65, 0.001
    netlist, _, row = sampled_row(tmp_path, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A",
                                  slew, load)
    direct = direct_run(tmp_path, INVERTER_DECK, netlist, slew, load, TABLES)

    # each value is far from its swapped partner, so a swapped edge would show
    for first, second in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                          ("fall_transition", "cell_fall")]:
        assert abs(direct[first] - direct[second]) > 0.05 * direct[second], (first, second)
    assert {name: row[name] for name in TABLES} == pytest.approx(direct, rel=0.01)


def test_internal_node_agrees_with_a_direct_run(tmp_path):
    slew, load = 0.1, 0.02
    inner = ["n0_delay_in_rise", "n0_delay_in_fall", "n0_slew_rise", "n0_slew_fall"]
    netlist, arc, row = sampled_row(tmp_path, "sky130_fd_sc_hd__lpflow_inputiso1p_1", "A",
                                    slew, load)
    assert [stage["output"] for stage in arc["paths"]["rise"]] == ["a_68_297#", "X"]
    direct = direct_run(tmp_path, ISOLATION_DECK, netlist, slew, load, TABLES + inner)

    # each value is far from its swapped partner, so a swapped edge or sense would show
    for first, second in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                          ("n0_delay_in_rise", "n0_delay_in_fall"),
                          ("n0_slew_rise", "n0_slew_fall")]:
        assert abs(direct[first] - direct[second]) > 0.05 * direct[second], (first, second)
    assert {name: row[name] for name in TABLES + inner} == pytest.approx(direct, rel=0.01)
