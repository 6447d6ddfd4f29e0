# ----------------------------------------------------------------------------
# test_sample.py  Sample points, arc sessions and one arc against a direct run
# ----------------------------------------------------------------------------
import itertools
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chelm import rounds, sample
from chelm.discover import discover
from chelm.fit import bound, fit_arc
from chelm.library import arc_tables
from chelm.kit import Kit, KitError, KitLiberty, corner_of
from chelm.leakage import STACK_DEVICE
from chelm.model import arc_physics, fit_cells, fit_devices
from chelm.netlist import read_subckt
from chelm.points import Point, grid_points, noise_points, sobol_points
from chelm.records import ENERGY_TABLES, read_noise, samples_path
from chelm.rounds import ROUND_POINTS
from chelm.sample import NOISE_LIMIT, check_noise, noise_floor, sample_arcs, sample_devices
from chelm.spice import Pool, Progress, SimulationError, run_key
from chelm.spice.arc import (NOISE_STEPS, SETTLED, STEPS, T1, WINDOW_FLOOR, WINDOW_MARGIN,
                             ArcPlan, Job, arc_copies, arc_plan, collect, drive, elmore_time,
                             point_run, ramp_seconds, settle_window, settled, window_use)
from chelm.spice.session import Run, Session, run_text
from chelm.waveform import TIMES
from hand_decks import driver_edge, run_deck

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805]
CORNER = "tt_025C_1v80"


def quiet_pool(build, jobs=2):
    return Pool(build, Kit(), CORNER, jobs=jobs, progress=Progress(open("/dev/null", "w")))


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


def test_grid_points_are_the_kit_grid_and_its_midpoints():
    points = grid_points(SLEWS, LOADS)
    assert len(points) == 13 * 13
    assert sum(p.role == "grid" for p in points) == 49
    assert {(p.slew, p.load) for p in points if p.role == "grid"} == {
        (s, c) for s in SLEWS for c in LOADS}


# ----------------------------------------------------------------------------
# Input ramp and the slew derate
# ----------------------------------------------------------------------------
def test_the_ramp_spans_the_index_slew_over_the_20_to_80_share():
    header = KitLiberty(Kit().liberty("tt_025C_1v80")).header
    assert ramp_seconds(0.6, header) == pytest.approx(1e-9)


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
        ramp_seconds(0.6, header)
    # the arc sessions and the direct run of check capacitance plan their ramps here
    terms = {edge: {"inner_tau": 0.0, "output_tau": 0.01, "resistance": 1.0}
             for edge in ("rise", "fall")}
    with pytest.raises(KitError, match=message):
        point_run("p", "p", arc_copies(INVERTER), Point(0.6, 0.01, "train"), terms, header,
                  1.8, STEPS, "start")


# ----------------------------------------------------------------------------
# One point of an arc session against a second, hand-written deck
# ----------------------------------------------------------------------------
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# Each direct deck is run twice, once for each input edge, each from its DC point.
INVERTER_DECK = """* direct run: clkinvkapwr_2 A to Y, input {edge}
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 {start} {edge_pairs})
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
va a 0 pwl(0 {start} {edge_pairs})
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
    liberty = KitLiberty(kit.liberty(CORNER))
    job = Job(arc, [Point(slew, load, "check")], drive(arc_physics(data, arc, fits)))
    plan = arc_plan("check", cell, Path(data["netlist"]), job, CORNER, kit, liberty.header,
                    ["checks"], [STEPS])
    results = quiet_pool(tmp_path, jobs=1).run([plan.session])
    return Path(data["netlist"]), arc, collect(plan, results, 1.8)[0]


def direct_run(tmp_path, deck, measures, netlist, slew, load, names):
    """Measures of a hand-written deck in ns, one run an input edge, each from its DC
    point; the input is the driver waveform from 0.1 ns."""
    found = {}
    for edge, (start, end) in (("rise", (0, 1.8)), ("fall", (1.8, 0))):
        (tmp_path / "direct.sp").write_text(deck.format(
            models=Kit().models, netlist=netlist, edge=edge, start=start,
            edge_pairs=driver_edge(0.1, slew, start, end), load=load,
            measures=measures[edge]))
        log = run_deck(tmp_path, "direct.sp").stdout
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


def stop_of(run):
    return float(re.search(r"^tran \S+ (\S+)", "\n".join(run.lines), re.M).group(1))


def window_end_of(run):
    """Window end of the input-rise copy, from its settle measure, in s."""
    return float(re.search(r"^meas tran r_out_end find \S+ at=(\S+)$", "\n".join(run.lines),
                           re.M).group(1))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_run_keeps_its_own_window_and_stop(tmp_path, order):
    """A point's window and stop depend on the point and its arc's drive only, so a
    fast point keeps its short transient beside a slow one (review finding K12)."""
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    points = [Point(0.05, 0.002, "train"), Point(0.05, 0.1, "train")]
    points = [points[k] for k in order]
    data = discover(WEAK, tmp_path, kit)
    slow = {"rise": edge(0.0, 0.01, 8.0), "fall": edge(0.0, 0.01, 8.0)}
    job = Job(data["arcs"][0], points, drive(slow))
    plan = arc_plan("start", WEAK, Path(data["netlist"]), job, CORNER, kit, liberty.header,
                    ["start"] * 2, [STEPS] * 2)
    # the driver waveform of a 0.05 ns slew, 0 to 100%
    ramp = TIMES[-1] * 0.05e-9
    for run, point in zip(plan.session.runs, points):
        expected = T1 + ramp + settle_window(job.terms, point.load) * 1e-9
        assert window_end_of(run) == pytest.approx(expected, abs=1e-13)
        # the transient ends with its own window, on a 10 ps grid and at least 1 ps later
        assert window_end_of(run) + 1e-12 <= stop_of(run) < window_end_of(run) + 1.1e-11
        assert run.stop == pytest.approx(stop_of(run), rel=1e-12)
    # 8 kohm on 0.1 pF against 8 kohm on 2 fF
    stops = {point.load: stop_of(run) for run, point in zip(plan.session.runs, points)}
    assert stops[0.1] == pytest.approx(T1 + ramp + WINDOW_MARGIN * 0.81e-9, abs=1.1e-11)
    assert stops[0.002] < stops[0.1] / 5


def test_adding_a_point_changes_no_other_points_key(tmp_path):
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    data = discover(WEAK, tmp_path, kit)
    terms = drive({"rise": edge(0.0, 0.01, 8.0), "fall": edge(0.0, 0.01, 8.0)})
    points = sobol_points(*liberty.grids(WEAK, "A", "X"))[:6]

    def keys(chosen):
        plan = arc_plan("start", WEAK, Path(data["netlist"]), Job(data["arcs"][0], chosen, terms),
                        CORNER, kit, liberty.header, ["start"] * len(chosen),
                        [STEPS] * len(chosen))
        spiceinit = quiet_pool(tmp_path).spiceinit()
        return [run_key(run_text(plan.session, run, spiceinit), plan.session.netlists,
                        kit.models, kit.section(CORNER)) for run in plan.session.runs]

    alone = keys(points)
    # a slower point at the largest load and slew, first and last
    slowest = Point(1.5, 0.16, "train", 1)
    assert keys(points + [slowest])[:6] == alone
    assert keys([slowest] + points)[1:] == alone


def test_a_noise_point_and_its_normal_point_have_different_keys(tmp_path):
    """The noise run reads a finer step and tighter tolerances (review finding C2)."""
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    data = discover(WEAK, tmp_path, kit)
    terms = drive({"rise": edge(0.0, 0.01, 8.0), "fall": edge(0.0, 0.01, 8.0)})
    point = Point(1.5, 0.0005, "train")
    plan = arc_plan("start", WEAK, Path(data["netlist"]), Job(data["arcs"][0], [point] * 2,
                                                             terms),
                    CORNER, kit, liberty.header, ["start", "noise"], [STEPS, NOISE_STEPS])
    spiceinit = quiet_pool(tmp_path).spiceinit()
    normal, fine = (run_key(run_text(plan.session, run, spiceinit), plan.session.netlists,
                            kit.models, kit.section(CORNER)) for run in plan.session.runs)
    assert normal != fine
    lines = [set(run.lines) for run in plan.session.runs]
    assert {line.split()[0] for line in lines[0] ^ lines[1]} == {"option", "tran"}


def test_the_slowest_point_of_each_slew_third_settles_in_its_window(tmp_path, tt_fits):
    """inputiso1p_1 has an inner stage; its slowest points are the largest load at the
    largest slews. collect checks every node of both copies of every point."""
    liberty = KitLiberty(Kit().liberty(CORNER))
    slews, loads = liberty.grids(WEAK, "A", "X")
    edges = np.exp(np.linspace(np.log(min(slews)), np.log(max(slews)), 4))
    points = [Point(float(edges[k + 1]) * 0.999, max(loads), "train") for k in range(3)]
    data, jobs = cell_jobs(tmp_path, tt_fits, WEAK, points)
    plans = [arc_plan(f"start-{k}", WEAK, Path(data["netlist"]), job, CORNER, Kit(),
                      liberty.header, ["start"] * 3, [STEPS] * 3) for k, job in enumerate(jobs)]
    results = quiet_pool(tmp_path).run([plan.session for plan in plans])
    for plan in plans:
        assert len(collect(plan, results, 1.8)) == 3
        for name in plan.names:
            values = results[name]["values"]
            for copy in plan.copies:
                for tag, _, rises in copy.nodes():
                    end = values[f"{copy.index}_{tag}_end"]
                    assert abs(end - (1.8 if rises else 0.0)) <= SETTLED * 1.8


def test_a_copy_whose_window_is_too_short_fails_before_anything_is_written(
        tmp_path, tt_fits, monkeypatch):
    kit = Kit()
    data = discover(WEAK, tmp_path, kit)
    fits = tmp_path / CORNER / "fit" / "devices.json"
    fits.parent.mkdir(parents=True)
    fits.write_text(json.dumps(tt_fits))
    # drive terms a hundred times too strong: every window ends before its edge
    short = {"rise": edge(0.0, 1e-5, 0.01), "fall": edge(0.0, 1e-5, 0.01)}
    monkeypatch.setattr(sample, "arc_physics", lambda *args: short)
    # the first failure names the copy: a measure with no crossing, or a node short of its rail
    with pytest.raises(SimulationError, match=r"(A|SLEEP)-X at slew .* ns, load .* pF "
                                              r"\((start|noise) point \d+ of start-.*\).*"
                                              r"(input (rise|fall) copy, so an edge did not "
                                              r"complete in its window|the settle window is "
                                              r"too short)"):
        sample_arcs([data], CORNER, tmp_path, kit, count=24, regression=None, noise=False,
                    pool=quiet_pool(tmp_path))
    assert not (tmp_path / CORNER / "samples").exists()


def test_a_middle_point_that_aborts_is_named_and_no_sample_is_written(
        tmp_path, tt_fits, monkeypatch):
    """The fifth point's transient is made to abort (a maximum step of 1e-22 s, which
    ngspice meets with 'timestep too small'); ngspice goes on with the next point and
    exits 0."""
    from chelm.spice import arc
    kit = Kit()
    data = discover(INVERTER_CELL, tmp_path, kit)
    fits = tmp_path / CORNER / "fit" / "devices.json"
    fits.parent.mkdir(parents=True)
    fits.write_text(json.dumps(tt_fits))
    made = arc.point_run
    aborting = arc.Steps(max_step=1e-22, reltol=STEPS.reltol, trtol=STEPS.trtol)

    def point_run(name, about, copies, point, terms, header, vdd, steps, kind):
        if name.endswith(":4"):
            steps = aborting
        return made(name, about, copies, point, terms, header, vdd, steps, kind)

    monkeypatch.setattr(arc, "point_run", point_run)
    with pytest.raises(SimulationError, match=r"^sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A-Y at "
                                              r"slew \S+ ns, load \S+ pF \(start point 4 of "
                                              r"start-sky130_fd_sc_hd__lpflow_clkinvkapwr_2-A-Y\)"
                                              r": .*its transient ended at .*aborted") as failure:
        sample_arcs([data], CORNER, tmp_path, kit, count=24, regression=None, noise=False,
                    pool=quiet_pool(tmp_path))
    # ngspice went on after the abort and exited 0
    assert "exit" not in str(failure.value)
    assert not (tmp_path / CORNER / "samples").exists()


# ----------------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------------
def row(slew, load, **values):
    base = {"slew": slew, "load": load, "role": "train", "cell_rise": 0.1, "cell_fall": 0.1,
            "rise_transition": 0.05, "fall_transition": 0.05, "rise_power": 0.02,
            "fall_power": 0.01}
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


def test_noise_floor_is_the_spread_of_two_runs_per_table_kind():
    normal = row(0.01, 0.001, cell_rise=0.1004, fall_transition=0.0297)
    fine = row(0.01, 0.001, cell_rise=0.1001, fall_transition=0.0301)
    quiet = row(1.5, 0.001)
    floor = noise_floor("A-X", [quiet, normal], [quiet, fine], [0, 1])
    # 0.3 ps against 5% of 100.1 ps; 0.4 ps against the 2 ps floor of the bound
    assert floor["cell_rise"]["ns"] == pytest.approx(0.0003)
    assert floor["cell_rise"]["share"] == pytest.approx(0.0003 / (0.05 * 0.1001))
    assert floor["fall_transition"]["ns"] == pytest.approx(0.0004)
    assert floor["fall_transition"]["share"] == pytest.approx(0.2)
    assert floor["cell_fall"] == {"ns": 0, "share": 0}
    # the same spread whichever run is which, and whichever point comes first
    for a, b in itertools.permutations([normal, fine]):
        other = noise_floor("A-X", [a, quiet], [quiet, b], [1, 0])
        assert {t: other[t]["ns"] for t in TABLES} == pytest.approx(
            {t: floor[t]["ns"] for t in TABLES})


def test_a_missing_or_moved_noise_row_fails():
    rows = [row(0.01, 0.001)]
    with pytest.raises(SimulationError, match="gave 0 rows for 1 points"):
        noise_floor("A-X", rows, [], [0])
    with pytest.raises(SimulationError, match="not at the same point"):
        noise_floor("A-X", rows, [row(0.01, 0.002)], [0])
    with pytest.raises(SimulationError, match="not at the same point"):
        noise_floor("A-X", rows, [row(0.02, 0.001)], [0])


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


def test_a_point_after_others_and_alone_gives_one_value(tmp_path, tt_fits):
    """A to X of inputiso1p_1: a point run after three others in the arc's session, and
    alone in a session of its own in another build, reads the same lines, so both runs
    give the same values; the noise floor measured at the arc's noise corner in the
    same session stays within the gate."""
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    slews, loads = liberty.grids(WEAK, "A", "X")
    corner_point = Point(max(slews), min(loads), "train")
    other = Point(0.8, 0.02, "train")
    points = [corner_point, Point(0.5, 0.1, "train"), Point(1.2, max(loads), "train"), other,
              corner_point]
    data, jobs = cell_jobs(tmp_path, tt_fits, WEAK, points)
    job = next(job for job in jobs if job.arc["related_pin"] == "A")
    plan = arc_plan("start", WEAK, Path(data["netlist"]), job, CORNER, kit, liberty.header,
                    ["start"] * 4 + ["noise"], [STEPS] * 4 + [NOISE_STEPS])
    rows = collect(plan, quiet_pool(tmp_path).run([plan.session]), 1.8)
    floor = noise_floor("A-X", rows[:4], rows[4:], [0])
    assert max(v["share"] for v in floor.values()) <= NOISE_LIMIT
    alone = arc_plan("alone", WEAK, Path(data["netlist"]), Job(job.arc, [other], job.terms),
                     CORNER, kit, liberty.header, ["start"], [STEPS])
    elsewhere = tmp_path / "elsewhere"
    (elsewhere / "netlists").mkdir(parents=True)
    copy = elsewhere / "netlists" / Path(data["netlist"]).name
    copy.write_text(Path(data["netlist"]).read_text())
    alone.session.netlists = [copy]
    second = quiet_pool(elsewhere).run([alone.session])
    assert not second[alone.names[0]]["cached"]
    assert collect(alone, second, 1.8)[0] == rows[3]


INVERTER_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
INVERTER = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "states": [{}],
            "paths": {"rise": [{"output": "Y", "output_edge": "rise"}],
                      "fall": [{"output": "Y", "output_edge": "fall"}]}}


def bare_plan(points):
    runs = [Run(f"deck:{k}", [], f"point {k} (A-Y at slew {p.slew:g} ns, load {p.load:g} pF)",
                "start") for k, p in enumerate(points)]
    terms = drive({"rise": edge(0.0, 0.01, 1.0), "fall": edge(0.0, 0.01, 1.0)})
    return ArcPlan("cell", Job(INVERTER, points, terms), Session("deck", "* x\n", runs),
                   [run.name for run in runs])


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
    plan = bare_plan([Point(0.1, 0.01, "train")])
    values = {"r_out_end": after_rise, "f_out_end": after_fall}
    if fails is None:
        settled(plan, 0, values, 1.8)
    else:
        with pytest.raises(SimulationError, match=r"point 0 \(A-Y at slew 0.1 ns, load 0.01 "
                                                  r"pF\), " + fails + r": out. is .* not within"):
            settled(plan, 0, values, 1.8)


def test_a_missing_window_end_fails():
    with pytest.raises(SimulationError, match="no value for f_out_end"):
        settled(bare_plan([Point(0.1, 0.01, "train")]), 0, {"r_out_end": 0.0}, 1.8)


THRESHOLDS = {"slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_rise": 20,
              "slew_upper_threshold_pct_fall": 80, "slew_lower_threshold_pct_fall": 20,
              "slew_derate_from_library": 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_use_picks_the_fullest_window_in_either_order(order):
    points = [Point(0.06, 0.01, "train"), Point(0.06, 0.04, "train")]
    points = [points[k] for k in order]
    plan = bare_plan(points)
    ramp_end = T1 + TIMES[-1] * 0.06e-9
    # windows: 8 x (0.01 + 0.01) = 0.16 ns and 8 x (0.01 + 0.04) = 0.40 ns
    spent = {0.01: (0.08e-9, 0.02e-9), 0.04: (0.1e-9, 0.3e-9)}
    results = {}
    for name, point in zip(plan.names, points):
        rise, fall = spent[point.load]
        results[name] = {"values": {"r_out_settled": ramp_end + rise,
                                    "f_out_settled": ramp_end + fall}}
    use = window_use([plan], results,
                     THRESHOLDS)
    assert use["share"] == pytest.approx(0.3 / 0.4)
    assert use["taus"] == pytest.approx(0.3 / 0.05)
    assert "load 0.04 pF" in use["copy"] and "input fall" in use["copy"] and use["node"] == "outf"
    # the same point run again for the noise floor is not judged twice
    noise = bare_plan(points)
    noise.session.runs[[p.load for p in points].index(0.04)].kind = "noise"
    assert "load 0.01 pF" in window_use([noise], results, THRESHOLDS)["copy"]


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
    points = sobol_points(slews, loads)
    plan = arc_plan("start", cell, Path(data["netlist"]), Job(arc, points, drive(physics)),
                    CORNER, kit, liberty.header, ["start"] * len(points), [STEPS] * len(points))
    rows = collect(plan, quiet_pool(tmp_path).run([plan.session]), corner["vdd"])
    noise = {t: {"ns": 0.0001, "share": 0.01} for t in TABLES}
    result = fit_arc(rows, physics, dict(noise, **{t: {"share": 0.01} for t in ENERGY_TABLES}))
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
        return {deck.name: {"values": {}, "files": {}} for deck in decks}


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


# ----------------------------------------------------------------------------
# A point of each cell: session against a plain deck of its own
# ----------------------------------------------------------------------------
BUILT = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
         "sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
         "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"]


def plain_deck(plan: ArcPlan, k: int) -> str:
    """The arrangement before sessions: the point's two copies with their values in
    place, a .tran line and .meas lines, and no control block."""
    run = plan.session.runs[k]
    ramp_end = next(line.split("=")[1] for line in run.lines if "ramp_end=" in line)
    load = next(line.split("=")[1] for line in run.lines if "load=" in line)
    circuit = re.sub(r"^\.param .*$", f".param ramp_end={ramp_end} load={load}",
                     plan.session.circuit, flags=re.M)
    option = next(line for line in run.lines if line.startswith("option "))
    tran = next(line for line in run.lines if line.startswith("tran "))
    measures = [line for line in run.lines if line.startswith("meas ")]
    return "\n".join([circuit.rstrip(), "." + option, "." + tran]
                     + ["." + line for line in measures] + [".end"]) + "\n"


def test_a_point_of_each_cell_agrees_with_a_plain_deck_of_its_own(tmp_path, tt_fits):
    """One point of one arc of each cell: in a session, after another point, and in a
    deck of its own with .tran and .meas lines. The same point at NOISE_STEPS in the
    session gives its noise floor, and the two arrangements agree within it."""
    from concurrent.futures import ThreadPoolExecutor
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    plans = []
    for cell in BUILT:
        data = discover(cell, tmp_path, kit)
        arc = data["arcs"][0]
        slews, loads = liberty.grids(cell, arc["related_pin"], arc["pin"])
        point = Point(slews[3], loads[2], "train")
        job = Job(arc, [Point(slews[5], loads[5], "train"), point, point],
                  drive(arc_physics(data, arc, tt_fits)))
        plans.append(arc_plan(f"each-{cell}", cell, Path(data["netlist"]), job, CORNER, kit,
                              liberty.header, ["start"] * 3, [STEPS, STEPS, NOISE_STEPS]))
    pool = quiet_pool(tmp_path)
    results = pool.run([plan.session for plan in plans])
    spiceinit = pool.spiceinit()

    def plain(plan):
        folder = tmp_path / "runs" / f"plain-{plan.cell}"
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "deck.sp").write_text(plain_deck(plan, 1))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, start_new_session=True)
        assert done.returncode == 0 and not done.stderr.strip(), done.stderr
        return {name.lower(): float(value) for name, value in re.findall(
            r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}

    with ThreadPoolExecutor(max_workers=2) as executor:
        decks = list(executor.map(plain, plans))
    for plan, values in zip(plans, decks):
        rows = collect(plan, results, 1.8)
        names = plan.session.runs[1].measures
        assert set(names) <= set(values), plan.cell
        deck_row = collect(plan, {name: {"values": values} for name in plan.names}, 1.8)[1]
        for table in TABLES:
            floor = abs(rows[1][table] - rows[2][table])
            difference = abs(rows[1][table] - deck_row[table])
            assert difference <= floor, (plan.cell, table, difference, floor)


# ----------------------------------------------------------------------------
# Cached reruns
# ----------------------------------------------------------------------------
def test_a_rerun_with_every_run_cached_starts_no_ngspice_and_fits_nothing(
        tmp_path, tt_sweeps, tt_fits, monkeypatch):
    import chelm.model
    from chelm import devices, fit
    kit = Kit()
    data = discover(INVERTER_CELL, tmp_path, kit)
    samples = tmp_path / CORNER / "samples"
    samples.mkdir(parents=True)
    flavours = [(f["model"], f["w"], f["l"]) for f in devices.flavours()]
    (samples / "devices.json").write_text(json.dumps({"flavours": flavours, "results": {
        name: {"values": result["values"], "files": result["files"]}
        for name, result in tt_sweeps.items()}}))
    assert fit_devices(CORNER, tmp_path) == json.loads(json.dumps(tt_fits))
    calls = {"choice": 0, "fit": 0}
    choose, fit_arc_once = rounds.next_points, fit.fit_arc

    def counted_choice(*args):
        calls["choice"] += 1
        return choose(*args)

    def counted_fit(*args, **kwargs):
        calls["fit"] += 1
        return fit_arc_once(*args, **kwargs)

    monkeypatch.setattr(rounds, "next_points", counted_choice)
    monkeypatch.setattr(fit, "fit_arc", counted_fit)
    monkeypatch.setattr(chelm.model, "fit_leakage", lambda *args: [])

    def once():
        pool = quiet_pool(tmp_path)
        report = sample_arcs([data], CORNER, tmp_path, kit, count=24, regression=None,
                             rounds=1, pool=pool)
        lines = fit_cells([data], CORNER, tmp_path, kit)
        return pool.tally(), report, lines, samples_path(tmp_path, CORNER, INVERTER_CELL,
                                                         data["arcs"][0]).read_text()

    first, report, lines, rows = once()
    assert calls == {"choice": 2, "fit": 1}
    assert {kind: entry["ran"] for kind, entry in first.items()} == {
        "start": 24, "noise": 2, "rounds": ROUND_POINTS}
    again, second_report, second_lines, second_rows = once()
    assert calls == {"choice": 2, "fit": 1}
    assert all(entry["ran"] == 0 and entry["sessions"] == 0 for entry in again.values())
    assert {kind: entry["cached"] for kind, entry in again.items()} == {
        "start": 24, "noise": 2, "rounds": ROUND_POINTS}
    assert (second_report["rounds"], second_lines, second_rows) == (report["rounds"], lines,
                                                                   rows)
