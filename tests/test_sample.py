# ----------------------------------------------------------------------------
# test_sample.py  Sample points, bands and one arc against a direct run
# ----------------------------------------------------------------------------
import itertools
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chelm.discover import discover
from chelm.fit import bound, fit_arc
from chelm.library import arc_tables
from chelm.kit import Kit, KitError, KitLiberty, corner_of
from chelm.model import arc_physics
from chelm.netlist import read_subckt
from chelm.pool import Deck, Pool, SimulationError
from chelm.leakage import STACK_DEVICE
from chelm.sample import (NOISE_LIMIT, NOISE_STEPS, SETTLED, T1, WINDOW_FLOOR, WINDOW_MARGIN,
                          Copy, Job, Point, _ramp, band_plans, bands, cell_decks, check_noise,
                          collect, copy_index, drive, elmore_time, grid_points, measured_nodes,
                          noise_floor, noise_points, read_noise, sample_devices, settle_window,
                          settled, sobol_points, window_use)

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
    assert [number for number, _ in groups] == [0, 1, 2]
    assert sorted(i for _, g in groups for i in g) == list(range(len(points)))
    assert (max(points[i].slew for i in groups[0][1])
            < min(points[i].slew for i in groups[-1][1]))


def test_a_band_keeps_its_number_when_the_bands_below_are_empty():
    slow = [p for p in grid_points(SLEWS, LOADS) if p.slew == max(SLEWS)]
    assert [number for number, _ in bands(slow, SLEWS)] == [2]


# ----------------------------------------------------------------------------
# Input ramp and the slew derate
# ----------------------------------------------------------------------------
def test_the_ramp_spans_the_index_slew_over_the_20_to_80_share():
    header = KitLiberty(Kit().liberty("tt_025C_1v80")).header
    assert _ramp(0.6, header) == pytest.approx(1e-9)


@pytest.mark.parametrize("value, message", [
    ("0.5000000000", "slew_derate_from_library is 0.5000000000"),
    ("1.001", "slew_derate_from_library is 1.001"),
    (None, "slew_derate_from_library 'None' is not a number"),
])
def test_a_ramp_from_a_header_whose_derate_is_not_one_is_refused(value, message):
    header = dict(KitLiberty(Kit().liberty("tt_025C_1v80")).header)
    if value is None:
        del header["slew_derate_from_library"]
    else:
        header["slew_derate_from_library"] = value
    with pytest.raises(KitError, match=message):
        _ramp(0.6, header)
    # the arc decks and the direct run of check capacitance plan their ramps here
    job = Job({"related_pin": "A", "pin": "X"}, [Point(0.6, 0.01, "train")],
              {edge: {"inner_tau": 0.0, "output_tau": 0.01, "resistance": 1.0}
               for edge in ("rise", "fall")})
    with pytest.raises(KitError, match=message):
        band_plans([job], SLEWS, header)


# ----------------------------------------------------------------------------
# One point of an arc deck against a second, hand-written deck
# ----------------------------------------------------------------------------
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# Each direct deck is run twice, once for each input edge, each from its DC point.
INVERTER_DECK = """* direct run: clkinvkapwr_2 A to Y, input {edge}
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 {start} 0.1n {start} {t1}n {end})
x1 a vdd 0 0 vdd vdd y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cl y 0 {load}p
.tran 0.1p 6n 0 0.1p
{measures}
.end
"""
INVERTER_MEASURES = {
    "rise": """.meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1""",
    "fall": """.meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1""",
}

# SLEEP is tied low so that X follows A, and a_68_297# is the inverting first stage.
ISOLATION_DECK = """* direct run: inputiso1p_1 A to X, input {edge}
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 {start} 0.1n {start} {t1}n {end})
x1 a 0 0 0 vdd vdd x sky130_fd_sc_hd__lpflow_inputiso1p_1
cl x 0 {load}p
.tran 0.1p 6n 0 0.1p
{measures}
.end
"""
ISOLATION_MEASURES = {
    "rise": """.meas tran cell_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran rise_transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.meas tran n0_delay_in_rise trig v(a) val=0.9 rise=1 targ v(x1.a_68_297#) val=0.9 fall=1
.meas tran n0_slew_fall trig v(x1.a_68_297#) val=1.44 fall=1 targ v(x1.a_68_297#) val=0.36 fall=1""",
    "fall": """.meas tran cell_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.meas tran fall_transition trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.meas tran n0_delay_in_fall trig v(a) val=0.9 fall=1 targ v(x1.a_68_297#) val=0.9 rise=1
.meas tran n0_slew_rise trig v(x1.a_68_297#) val=0.36 rise=1 targ v(x1.a_68_297#) val=1.44 rise=1""",
}


def sampled_row(tmp_path, fits, cell, related_pin, slew, load):
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    arc = next(arc for arc in data["arcs"] if arc["related_pin"] == related_pin)
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    corner = corner_of("tt_025C_1v80")
    jobs = [Job(arc, [Point(slew, load, "check")], drive(arc_physics(data, arc, fits)))]
    decks = cell_decks(cell, Path(data["netlist"]), jobs, [slew, 1.0], corner, kit,
                       liberty.header)
    results = Pool(tmp_path, kit.models, "tt", jobs=1).run([d for d, _ in decks])
    return Path(data["netlist"]), arc, collect(jobs, decks, results, corner["vdd"])[0][0]


def direct_run(tmp_path, deck, measures, netlist, slew, load, names):
    """Measures of a hand-written deck in ns, one run an input edge, each from its DC
    point; the input ramps 0-100% in slew / 0.6."""
    found = {}
    for edge, (start, end) in (("rise", (0, 1.8)), ("fall", (1.8, 0))):
        (tmp_path / "direct.sp").write_text(deck.format(
            models=Kit().models, netlist=netlist, edge=edge, start=start, end=end,
            t1=0.1 + slew / 0.6, load=load, measures=measures[edge]))
        log = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path,
                             capture_output=True, text=True).stdout
        found.update({name.lower(): float(value) * 1e9 for name, value in
                      re.findall(r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", log, re.M)})
    assert set(names) <= set(found), log[-2000:]
    return {name: found[name] for name in names}


def test_arc_deck_agrees_with_a_direct_run(tmp_path, tt_fits):
    slew, load = 0.65, 0.001
    netlist, _, row = sampled_row(tmp_path, tt_fits, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
                                  "A", slew, load)
    direct = direct_run(tmp_path, INVERTER_DECK, INVERTER_MEASURES, netlist, slew, load,
                        TABLES)

    # each value is far from its swapped partner, so a swapped edge would show
    for first, second in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                          ("fall_transition", "cell_fall")]:
        assert abs(direct[first] - direct[second]) > 0.05 * direct[second], (first, second)
    # both runs start each edge from its DC point and agree within 0.2% here
    assert {name: row[name] for name in TABLES} == pytest.approx(direct, rel=0.003)


def test_internal_node_agrees_with_a_direct_run(tmp_path, tt_fits):
    slew, load = 0.1, 0.02
    inner = ["n0_delay_in_rise", "n0_delay_in_fall", "n0_slew_rise", "n0_slew_fall"]
    netlist, arc, row = sampled_row(tmp_path, tt_fits, "sky130_fd_sc_hd__lpflow_inputiso1p_1",
                                    "A", slew, load)
    assert [stage["output"] for stage in arc["paths"]["rise"]] == ["a_68_297#", "X"]
    direct = direct_run(tmp_path, ISOLATION_DECK, ISOLATION_MEASURES, netlist, slew, load,
                        TABLES + inner)

    # each value is far from its swapped partner, so a swapped edge or sense would show
    for first, second in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                          ("n0_delay_in_rise", "n0_delay_in_fall"),
                          ("n0_slew_rise", "n0_slew_fall")]:
        assert abs(direct[first] - direct[second]) > 0.05 * direct[second], (first, second)
    assert {name: row[name] for name in TABLES + inner} == pytest.approx(direct, rel=0.003)


# ----------------------------------------------------------------------------
# Settle windows from the cell's drive
# ----------------------------------------------------------------------------
STRONG = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
WEAK = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def edge(inner, own, resistance):
    return {"stage_tau": inner, "output_tau": own, "resistance": resistance,
            "self_load": 0.001}


def test_drive_keeps_each_edge_and_the_window_takes_the_slower(tmp_path):
    slow_rise = {"rise": edge(0.1, 0.02, 10.0), "fall": edge(0.05, 0.01, 2.0)}
    slow_fall = {"rise": slow_rise["fall"], "fall": slow_rise["rise"]}
    for physics in (slow_rise, slow_fall):
        terms = drive(physics)
        # 0.1 + 0.02 + 10 kohm * 0.05 pF = 0.62 ns, against 0.05 + 0.01 + 0.1 = 0.16 ns
        assert elmore_time(terms, 0.05) == pytest.approx(0.62)
        assert settle_window(terms, 0.05) == pytest.approx(WINDOW_MARGIN * 0.62)
    # a small load still gets the floor
    tiny = drive({"rise": edge(0.0, 1e-4, 0.1), "fall": edge(0.0, 1e-4, 0.1)})
    assert settle_window(tiny, 1e-4) == WINDOW_FLOOR


@pytest.mark.parametrize("broken, message", [
    ({"rise": edge(0.1, 0.02, 10.0)}, "fall edge lacks"),
    ({"rise": edge(0.1, 0.02, 10.0), "fall": {"stage_tau": 0.1}}, "fall edge lacks"),
    ({"rise": edge(0.1, 0.02, 0.0), "fall": edge(0.1, 0.02, 1.0)}, "out of range"),
    ({"rise": edge(-0.1, 0.02, 1.0), "fall": edge(0.1, 0.02, 1.0)}, "out of range"),
    ({"rise": edge(0.1, float("nan"), 1.0), "fall": edge(0.1, 0.02, 1.0)}, "out of range"),
    ({"rise": edge(0.1, "fast", 1.0), "fall": edge(0.1, 0.02, 1.0)}, "lacks"),
])
def test_missing_or_garbled_drive_fails(broken, message):
    with pytest.raises(ValueError, match=message):
        drive(broken)


def cell_jobs(tmp_path, fits, cell, points):
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    return data, [Job(arc, list(points), drive(arc_physics(data, arc, fits)))
                  for arc in data["arcs"]]


def test_a_strong_cell_gets_a_shorter_window_than_a_weak_one(tmp_path, tt_fits):
    load = 0.05
    windows = {}
    for cell in (STRONG, WEAK):
        _, jobs = cell_jobs(tmp_path, tt_fits, cell, [])
        windows[cell] = max(settle_window(job.terms, load) for job in jobs)
    # clkbufkapwr_8 drives its load through about 1.2 kohm, inputiso1p_1 through about 10
    assert windows[STRONG] < windows[WEAK] / 3
    assert sorted(windows, key=windows.get) == [STRONG, WEAK]
    assert sorted(reversed(list(windows)), key=windows.get) == [STRONG, WEAK]


def window_ends(deck_text):
    """Window end of the input-rise copy of each point, from its settle measure, in s."""
    return {int(number): float(at) for number, at in
            re.findall(r"^\.meas tran c(\d+)r_out_end find \S+ at=(\S+)$", deck_text, re.M)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_copy_of_a_shared_deck_keeps_its_own_window(tmp_path, tt_fits, order):
    kit = Kit()
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    points = [Point(0.05, 0.002, "train"), Point(0.05, 0.1, "train")]
    data = discover(WEAK, tmp_path, kit)
    fast = {"rise": edge(0.0, 0.01, 1.0), "fall": edge(0.0, 0.01, 1.0)}
    slow = {"rise": edge(0.0, 0.01, 8.0), "fall": edge(0.0, 0.01, 8.0)}
    terms = [drive(fast), drive(slow)]
    jobs = [Job(data["arcs"][k], points, terms[k]) for k in order]
    decks = cell_decks(WEAK, Path(data["netlist"]), jobs, [0.01, 1.5],
                       corner_of("tt_025C_1v80"), kit, liberty.header)
    assert len(decks) == 1
    deck, members = decks[0]
    ends = window_ends(deck.text)
    ramp = 0.05 / 0.6 * 1e-9
    for copy in members:
        job, point = jobs[copy.job], points[copy.point]
        expected = T1 + ramp + settle_window(job.terms, point.load) * 1e-9
        assert ends[copy.number] == pytest.approx(expected, abs=1e-13)
    # the transient ends with the slowest copy's window: 8 kohm on 0.1 pF, on a 10 ps grid
    assert max(ends.values()) == pytest.approx(T1 + ramp + WINDOW_MARGIN * 0.81e-9, abs=1e-13)
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck.text, re.M).group(1))
    assert max(ends.values()) <= stop < max(ends.values()) + 1e-11


def test_the_slowest_copy_of_each_band_settles_in_its_window(tmp_path, tt_fits):
    """inputiso1p_1 has an inner stage; its slowest copies are the largest load at the
    largest slew of each band. collect checks every node of every copy."""
    liberty = KitLiberty(Kit().liberty("tt_025C_1v80"))
    slews, loads = liberty.grids(WEAK, "A", "X")
    edges = np.exp(np.linspace(np.log(min(slews)), np.log(max(slews)), 4))
    points = [Point(float(edges[k + 1]) * 0.999, max(loads), "train") for k in range(3)]
    data, jobs = cell_jobs(tmp_path, tt_fits, WEAK, points)
    corner = corner_of("tt_025C_1v80")
    decks = cell_decks(WEAK, Path(data["netlist"]), jobs, slews, corner, Kit(), liberty.header)
    assert len(decks) == 3
    results = Pool(tmp_path, Kit().models, "tt", jobs=2).run([d for d, _ in decks])
    rows = collect(jobs, decks, results, corner["vdd"])
    assert [len(r) for r in rows] == [3, 3]
    for deck, members in decks:
        values = results[deck.name]["values"]
        for copy in members:
            for edge in ("rise", "fall"):
                index = copy_index(copy.number, edge)
                for tag, _, rises in measured_nodes(jobs[copy.job].arc, index, edge):
                    end = values[f"c{index}_{tag}_end"]
                    assert abs(end - (corner["vdd"] if rises else 0.0)) <= SETTLED * corner["vdd"]


def test_a_copy_whose_window_is_too_short_fails_before_anything_is_written(
        tmp_path, tt_fits, monkeypatch):
    import chelm.sample as sample
    kit = Kit()
    data = discover(WEAK, tmp_path, kit)
    fits = tmp_path / "tt_025C_1v80" / "fit" / "devices.json"
    fits.parent.mkdir(parents=True)
    fits.write_text(json.dumps(tt_fits))
    # drive terms a hundred times too strong: every window ends before its edge
    short = {"rise": edge(0.0, 1e-5, 0.01), "fall": edge(0.0, 1e-5, 0.01)}
    monkeypatch.setattr("chelm.model.arc_physics", lambda *args: short)
    # the first failure names the copy: a measure with no crossing, or a node short of its rail
    with pytest.raises(SimulationError, match=r"copy \d+ \((A|SLEEP)-X at slew .* ns, load .* "
                                              r"pF, input (rise|fall)\).*(did not complete in "
                                              r"the copy's window|the settle window is too short)"):
        sample.sample_arcs([data], "tt_025C_1v80", tmp_path, kit, count=24, regression=None,
                           noise=False)
    assert not (tmp_path / "tt_025C_1v80" / "samples").exists()


# ----------------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------------
def row(slew, load, **values):
    base = {"slew": slew, "load": load, "role": "train", "cell_rise": 0.1, "cell_fall": 0.1,
            "rise_transition": 0.05, "fall_transition": 0.05}
    base.update(values)
    return base


def test_noise_points_are_the_small_load_training_corners():
    points = sobol_points(SLEWS, LOADS)
    picked = [points[k] for k in noise_points(points)]
    assert [(p.slew, p.load, p.role) for p in picked] == [
        (max(SLEWS), min(LOADS), "train"), (min(SLEWS), min(LOADS), "train")]
    # in either order of the sample
    reversed_points = list(reversed(points))
    assert [reversed_points[k] for k in noise_points(reversed_points)] == picked
    # a held-out point at a corner is never picked
    for corner in [(max(SLEWS), min(LOADS)), (min(SLEWS), min(LOADS))]:
        others = [p for p in points if (p.slew, p.load) != corner]
        with pytest.raises(ValueError, match="no training point"):
            noise_points(others + [Point(*corner, "held_out")])


def test_noise_floor_is_the_spread_of_three_runs_per_table_kind():
    arc = {"related_pin": "A", "pin": "X"}
    jobs = [Job(arc, [], {})]
    band = row(0.01, 0.001, cell_rise=0.1004, fall_transition=0.0297)
    fine = row(0.01, 0.001, cell_rise=0.1001, fall_transition=0.0299)
    alone = row(0.01, 0.001, cell_rise=0.1002, fall_transition=0.0301)
    quiet = row(1.5, 0.001)
    floor = noise_floor(jobs, [[quiet, band]], [[quiet, fine]], [[quiet, alone]],
                        [[0, 1]])["A-X"]
    # 0.3 ps against 5% of 100.1 ps; 0.4 ps against the 2 ps floor of the bound
    assert floor["cell_rise"]["ns"] == pytest.approx(0.0003)
    assert floor["cell_rise"]["share"] == pytest.approx(0.0003 / (0.05 * 0.1001))
    assert floor["fall_transition"]["ns"] == pytest.approx(0.0004)
    assert floor["fall_transition"]["share"] == pytest.approx(0.2)
    assert floor["cell_fall"] == {"ns": 0, "share": 0}
    # the same spread whichever run is which, and whichever point comes first
    for a, b, c in itertools.permutations([band, fine, alone]):
        other = noise_floor(jobs, [[quiet, a]], [[b, quiet]], [[c, quiet]], [[1, 0]])["A-X"]
        assert {t: v["ns"] for t, v in other.items()} == pytest.approx(
            {t: v["ns"] for t, v in floor.items()})


def test_a_missing_or_moved_noise_row_fails():
    arc = {"related_pin": "A", "pin": "X"}
    jobs = [Job(arc, [], {})]
    rows = [[row(0.01, 0.001)]]
    with pytest.raises(SimulationError, match="gave 0 and 1 rows for 1 points"):
        noise_floor(jobs, rows, [[]], [[row(0.01, 0.001)]], [[0]])
    with pytest.raises(SimulationError, match="gave 1 and 0 rows"):
        noise_floor(jobs, rows, [[row(0.01, 0.001)]], [[]], [[0]])
    with pytest.raises(SimulationError, match="not at the same point"):
        noise_floor(jobs, rows, [[row(0.01, 0.002)]], [[row(0.01, 0.001)]], [[0]])
    with pytest.raises(SimulationError, match="not at the same point"):
        noise_floor(jobs, rows, [[row(0.01, 0.001)]], [[row(0.02, 0.001)]], [[0]])


def test_a_missing_or_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.json"
    with pytest.raises(FileNotFoundError, match="run chelm sample"):
        read_noise(path)
    entry = {"ns": 0.0001, "share": 0.05}
    good = {"cell": {"A-X": {t: entry for t in TABLES}}}
    path.write_text(json.dumps(good))
    assert read_noise(path) == good
    tables = good["cell"]["A-X"]
    for text in ["{", json.dumps({"cell": {"A-X": {"cell_rise": entry}}}),
                 json.dumps({"cell": {"A-X": dict(tables, cell_fall={"ns": -1e-4, "share": 0})}}),
                 json.dumps({"cell": {"A-X": dict(tables, cell_fall={"ns": 1e-4})}}),
                 json.dumps({"cell": {"A-X": dict(tables, cell_fall={"ns": "small",
                                                                     "share": 0})}}),
                 json.dumps({"cell": {"A-X": dict(tables, cell_fall=1e-4)}}),
                 json.dumps({"cell": ["A-X"]}), json.dumps([1, 2])]:
        path.write_text(text)
        with pytest.raises(ValueError, match="garbled"):
            read_noise(path)


def test_noise_over_a_tenth_of_the_two_ps_or_of_the_bound_fails():
    tables = {t: {"ns": 0.0, "share": 0.0} for t in TABLES}
    check_noise({"cell": {"A-X": dict(tables, cell_fall={"ns": 0.000199, "share": 0.0995})}})
    check_noise({"cell": {"A-X": dict(tables, cell_fall={"ns": 0.0002, "share": 0.1})}})
    with pytest.raises(SimulationError, match="cell A-X cell_fall 0.201 ps, 0.010 of the bound"):
        check_noise({"cell": {"A-X": dict(tables, cell_fall={"ns": 0.000201, "share": 0.01})}})
    with pytest.raises(SimulationError, match="cell A-X cell_fall 0.100 ps, 0.101 of the bound"):
        check_noise({"cell": {"A-X": dict(tables, cell_fall={"ns": 0.0001, "share": 0.101})}})
    with pytest.raises(SimulationError, match="B-X rise_transition"):
        check_noise({"cell": {"A-X": tables, "B-X": dict(
            tables, rise_transition={"ns": 0.0, "share": float("nan")})}})


def test_a_point_in_its_band_deck_and_alone_agree_within_the_noise_floor(tmp_path, tt_fits):
    """A to X of inputiso1p_1: the noise floor is measured at its noise corner as chelm
    sample measures it, and a second point of the slow band, run in the shared deck of
    both arcs and alone in a deck of its own, must agree within the arc's floor."""
    kit = Kit()
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    corner = corner_of("tt_025C_1v80")
    slews, loads = liberty.grids(WEAK, "A", "X")
    corner_point = Point(max(slews), min(loads), "train")
    other = Point(0.8, 0.02, "train")
    shared_points = [corner_point, other, Point(0.5, 0.1, "train"),
                     Point(1.2, max(loads), "train")]
    data, jobs = cell_jobs(tmp_path, tt_fits, WEAK, shared_points)
    first = next(j for j, job in enumerate(jobs) if job.arc["related_pin"] == "A")
    netlist = Path(data["netlist"])

    def alone(point, kind, steps=None):
        job = [Job(jobs[first].arc, [point], jobs[first].terms)]
        return job, cell_decks(WEAK, netlist, job, slews, corner, kit, liberty.header, kind,
                               steps)

    shared_decks = cell_decks(WEAK, netlist, jobs, slews, corner, kit, liberty.header)
    runs = [alone(corner_point, "noise", NOISE_STEPS), alone(corner_point, "alone"),
            alone(other, "other")]
    assert len(shared_decks) == 1 and len(shared_decks[0][1]) == 8
    decks = shared_decks + [d for _, planned in runs for d in planned]
    results = Pool(tmp_path, kit.models, "tt", jobs=2).run([d for d, _ in decks])
    shared = collect(jobs, shared_decks, results, corner["vdd"])[first]
    fine, single, elsewhere = (collect(job, planned, results, corner["vdd"])
                               for job, planned in runs)
    floor = noise_floor([jobs[first]], [shared], fine, single, [[0]])["A-X"]
    assert max(v["share"] for v in floor.values()) <= NOISE_LIMIT
    # step errors scale with the value, so the two runs are compared as shares of the
    # bound; the floor of one table kind at one point is one draw, so the arc's largest
    largest = max(v["share"] for v in floor.values())
    for table in TABLES:
        difference = abs(shared[1][table] - elsewhere[0][0][table])
        assert difference / float(bound(shared[1][table])) <= largest, table


INVERTER = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
            "paths": {"rise": [{"output": "Y", "output_edge": "rise"}]}}


@pytest.mark.parametrize("after_rise, after_fall, fails", [
    (0.0, 1.8, None),
    (SETTLED * 1.8 * 0.99, 1.8 - SETTLED * 1.8 * 0.99, None),
    (SETTLED * 1.8 * 1.01, 1.8, "input rise"),
    (0.0, 1.8 - SETTLED * 1.8 * 1.01, "input fall"),
    (-SETTLED * 1.8 * 1.01, 1.8, "input rise"),
    (1.8, 0.0, "input rise"),
])
def test_a_node_short_of_its_rail_at_the_window_end_fails(after_rise, after_fall, fails):
    # the inverter's output falls when its input rises
    job = Job(INVERTER, [Point(0.1, 0.01, "train")], {})
    copy = Copy(3, 0, 0)
    values = {"c3r_out_end": after_rise, "c3f_out_end": after_fall}
    if fails is None:
        settled(Deck("deck", ""), copy, job, values, 1.8)
    else:
        with pytest.raises(SimulationError, match=r"deck copy 3 \(A-Y at slew 0.1 ns, load "
                                                  r"0.01 pF, " + fails + r"\): out3. is .* not "
                                                  r"within"):
            settled(Deck("deck", ""), copy, job, values, 1.8)


def test_a_missing_window_end_fails():
    job = Job(INVERTER, [Point(0.1, 0.01, "train")], {})
    with pytest.raises(SimulationError, match="no value for c3f_out_end"):
        settled(Deck("deck", ""), Copy(3, 0, 0), job, {"c3r_out_end": 0.0}, 1.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_use_picks_the_fullest_window_in_either_order(order):
    terms = drive({"rise": edge(0.0, 0.01, 1.0), "fall": edge(0.0, 0.01, 1.0)})
    points = [Point(0.06, 0.01, "train"), Point(0.06, 0.04, "train")]
    job = Job(INVERTER, points, terms)
    ramp_end = T1 + 0.1e-9
    # windows: 8 x (0.01 + 0.01) = 0.16 ns and 8 x (0.01 + 0.04) = 0.40 ns
    spent = {0: (0.08e-9, 0.02e-9), 1: (0.1e-9, 0.3e-9)}
    values = {}
    for number, (rise, fall) in spent.items():
        values[f"c{number}r_out_settled"] = ramp_end + rise
        values[f"c{number}f_out_settled"] = ramp_end + fall
    copies = [Copy(k, 0, k) for k in order]
    use = window_use([job], [(Deck("deck", ""), copies)], {"deck": {"values": values}},
                     {"slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_rise": 20,
                      "slew_derate_from_library": 1})
    assert use["share"] == pytest.approx(0.3 / 0.4)
    assert use["taus"] == pytest.approx(0.3 / 0.05)
    assert "copy 1 " in use["copy"] and "input fall" in use["copy"] and use["node"] == "out1f"


# ----------------------------------------------------------------------------
# A written table entry against a direct run
# ----------------------------------------------------------------------------
def test_a_written_table_entry_agrees_with_a_direct_run(tmp_path, tt_fits):
    """Both layers fitted to the 30 training points of inputiso1p_1 A to X, the tables
    written on the refined grid, and the entry at the kit grid's middle point against
    the hand-written deck. The inverter's rise and fall transitions are alike there, so
    the two-stage cell is used, whose edges differ."""
    cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    arc = next(arc for arc in data["arcs"] if arc["related_pin"] == "A")
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    corner = corner_of("tt_025C_1v80")
    slews, loads = liberty.grids(cell, arc["related_pin"], arc["pin"])
    physics = arc_physics(data, arc, tt_fits)
    jobs = [Job(arc, sobol_points(slews, loads), drive(physics))]
    decks = cell_decks(cell, Path(data["netlist"]), jobs, slews, corner, kit, liberty.header)
    results = Pool(tmp_path, kit.models, "tt", jobs=2).run([d for d, _ in decks])
    rows = collect(jobs, decks, results, corner["vdd"])[0]
    result = fit_arc(rows, physics, {t: {"ns": 0.0001, "share": 0.01} for t in TABLES})
    index_1, index_2, tables = arc_tables(result, slews, loads)

    slew, load = slews[3], loads[3]
    written = {t: tables[t][index_1.index(slew)][index_2.index(load)] for t in TABLES}
    direct = direct_run(tmp_path, ISOLATION_DECK, ISOLATION_MEASURES, Path(data["netlist"]),
                        slew, load, TABLES)
    # each swapped partner lies outside the other's bound, so a swap would show
    for first, second in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]:
        gap = abs(direct[first] - direct[second])
        assert gap > float(bound(direct[first])) and gap > float(bound(direct[second]))
    for table in TABLES:
        assert abs(written[table] - direct[table]) <= float(bound(direct[table])), \
            (table, written[table], direct[table])


# ----------------------------------------------------------------------------
# Device sweeps of a short cell list
# ----------------------------------------------------------------------------
class SweepPool:
    def __init__(self):
        self.decks = []

    def run(self, decks):
        self.decks += decks
        return {deck.name: {} for deck in decks}


@pytest.mark.parametrize("cell, added", [("sky130_fd_sc_hd__lpflow_isobufsrc_4", True),
                                         ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", False)])
def test_the_stack_device_is_swept_for_any_cell_list(tmp_path, cell, added):
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    own = {(d.model, d.w, d.l) for d in read_subckt(Path(data["netlist"]), cell).devices}
    path = sample_devices([data], "tt_025C_1v80", tmp_path, kit, pool=SweepPool())
    swept = [tuple(entry) for entry in json.loads(Path(path).read_text())["flavours"]]
    assert (STACK_DEVICE in own) is not added
    assert sorted(swept) == sorted(own | {STACK_DEVICE})
