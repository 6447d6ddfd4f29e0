# ----------------------------------------------------------------------------
# test_regression.py  Regression points and the write rule
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from chelm import library
from chelm.defaults import REGRESSION
from chelm.discover import discover
from chelm.fit import TABLES, fit_plain, score, worst_table
from chelm.kit import Kit, KitLiberty, corner_of
from chelm.library import arc_tables, arc_timing, judge_tables
from chelm.points import (Point, read_regression, regression_points, sobol_points,
                          unmatched_regression)
from chelm.spice.arc import STEPS, Job, arc_plan
from chelm.tables import bilinear

from test_fit import LOADS, PHYSICS, SLEWS, lecture, rows_from

COMMITTED = Path(__file__).parent / "cases" / "regression" / "points.txt"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0n_1"


def coefficients(result):
    return {table: entry["model"]["coefficients"] for table, entry in result["tables"].items()}


# ----------------------------------------------------------------------------
# Fit: judged, never fitted
# ----------------------------------------------------------------------------
def test_regression_rows_are_judged_and_never_fitted():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    clean = fit_plain(rows, "hinge", {"rise": PHYSICS, "fall": PHYSICS})
    assert clean["regression_worst_ratio"] is None and clean["written"]

    extra = [{"slew": 1.3, "load": 0.003, "role": "regression",
              **{t: 1.2 * lecture(1.3, 0.003) for t in TABLES}}]
    result = fit_plain(rows + extra, "hinge", {"rise": PHYSICS, "fall": PHYSICS})
    assert coefficients(result) == coefficients(clean)
    assert result["held_out_worst_ratio"] == clean["held_out_worst_ratio"]
    assert result["regression_worst_ratio"] > 1.0 and not result["written"]
    assert worst_table(result)[1] == "regression"

    extra[0].update({t: 1.001 * lecture(1.3, 0.003) for t in TABLES})
    assert fit_plain(rows + extra, "hinge", {"rise": PHYSICS, "fall": PHYSICS})["written"]


def test_rows_of_an_unknown_role_fail():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    rows[3]["role"] = "heldout"
    with pytest.raises(ValueError, match="unknown role heldout"):
        fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})


# ----------------------------------------------------------------------------
# Committed points
# ----------------------------------------------------------------------------
def test_committed_points_lie_on_arcs_of_the_kit_grids():
    entries = read_regression(COMMITTED)
    assert len(entries) == 5
    kit = Kit()
    for entry in entries:
        related, pin = entry["arc"].split("-")
        slews, loads = KitLiberty(kit.liberty(entry["corner"])).grids(entry["cell"], related, pin)
        arc = {"related_pin": related, "pin": pin}
        assert regression_points([entry], entry["corner"], entry["cell"], arc, slews, loads) == \
            [Point(entry["slew"], entry["load"], "regression")]


def test_the_default_list_is_the_committed_one():
    assert (Path(__file__).parent.parent / REGRESSION).resolve() == COMMITTED.resolve()


def test_points_are_picked_by_corner_cell_and_arc():
    entries = read_regression(COMMITTED)
    arc = {"related_pin": "A", "pin": "X"}
    found = regression_points(entries, "ff_n40C_1v95", CELL, arc, [0.01, 1.5], [0.0005, 0.2])
    assert [p.slew for p in found] == [1.3573, 1.3332]
    assert regression_points(entries, "tt_025C_1v80", CELL, arc, [0.01, 1.5], [0.0005, 0.2]) == []


@pytest.mark.parametrize("slews, loads", [([0.01, 1.35], [0.0005, 0.2]),
                                          ([0.01, 1.5], [0.0022, 0.2])])
def test_a_point_outside_its_grid_fails(slews, loads):
    entries = read_regression(COMMITTED)
    with pytest.raises(ValueError, match="outside its index grid"):
        regression_points(entries, "ff_n40C_1v95", CELL, {"related_pin": "A", "pin": "X"},
                          slews, loads)


def test_a_point_on_an_arc_discovery_lacks_fails():
    entries = read_regression(COMMITTED)
    cells = [{"cell": CELL, "arcs": [{"related_pin": "SLEEP_B", "pin": "X"}]}]
    stray = unmatched_regression(entries, "ff_n40C_1v95", cells)
    assert [e["arc"] for e in stray] == ["A-X", "A-X"]
    assert unmatched_regression(entries, "tt_025C_1v80", cells) == []


GOOD = "tt_025C_1v80  cellname  A-X  0.5  0.002  cell_fall  found at review\n"


@pytest.mark.parametrize("text, message", [
    ("tt_025C_1v80  cellname  A-X  0.5  0.002  cell_fall\n", "expected corner"),
    ("tt_025C_1v80  cellname  A-X  0.5ns  0.002  cell_fall  found\n", "not a number"),
    ("tt_025C_1v80  cellname  A-X  -0.5  0.002  cell_fall  found\n", "positive"),
    ("tt_025C_1v80  cellname  A-X  0.5  0.002  cell_delay  found\n", "not a table"),
    ("nocorner  cellname  A-X  0.5  0.002  cell_fall  found\n", "unknown corner"),
    ("tt_025C_1v80  cellname  AX  0.5  0.002  cell_fall  found\n", "RELATED-PIN"),
    (GOOD + GOOD, "listed twice"),
])
def test_garbled_points_fail(tmp_path, text, message):
    path = tmp_path / "points.txt"
    path.write_text("# corner cell arc slew load table found\n" + text)
    with pytest.raises(Exception, match=message):
        read_regression(path)


def test_missing_points_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="regression points"):
        read_regression(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Sessions: a regression point joins its arc's session
# ----------------------------------------------------------------------------
def test_a_regression_point_runs_in_its_arcs_session_at_its_own_stop(tmp_path):
    """Each arc has one start session, and the regression points of A to X run in it
    beside the Sobol points at the same step, each to the stop of its own window
    (review finding M9 and K12)."""
    kit = Kit()
    data = discover(CELL, tmp_path, kit)
    corner = "ff_n40C_1v95"
    liberty = KitLiberty(kit.liberty(corner))
    terms = {"inner_tau": 0.01, "output_tau": 0.01, "resistance": 5.0}
    plans = []
    for arc in data["arcs"]:
        slews, loads = liberty.grids(CELL, arc["related_pin"], "X")
        points = sobol_points(slews, loads)
        points += regression_points(read_regression(COMMITTED), corner, CELL, arc, slews,
                                    loads)
        job = Job(arc, points, {"rise": terms, "fall": terms})
        plans.append(arc_plan(f"start-{arc['related_pin']}", CELL, Path(data["netlist"]), job,
                              corner, kit, liberty.header, ["start"] * len(points),
                              [STEPS] * len(points)))
    first = next(plan for plan in plans if plan.job.arc["related_pin"] == "A")
    regression = [k for k, p in enumerate(first.job.points) if p.role == "regression"]
    assert len(regression) == 2
    assert all(len(plan.session.runs) == len(plan.job.points) for plan in plans)
    assert "A-X at ff_n40C_1v95" in first.session.circuit
    steps = {next(line for line in run.lines if line.startswith("tran")).split()[1]
             for plan in plans for run in plan.session.runs}
    assert steps == {f"{STEPS.max_step:.4g}"}
    for k in regression:
        point, run = first.job.points[k], first.session.runs[k]
        assert f"at slew {point.slew:.6g} ns, load {point.load:.6g} pF" in run.about
        alone = arc_plan("alone", CELL, Path(data["netlist"]), Job(first.job.arc, [point],
                                                                  first.job.terms),
                         corner, kit, liberty.header, ["start"], [STEPS])
        assert alone.session.runs[0].lines == run.lines
        assert alone.session.circuit == first.session.circuit


# ----------------------------------------------------------------------------
# Write rule on the written tables
# ----------------------------------------------------------------------------
ROWS, COLUMNS = [0.1, 1.0], [0.01, 0.1]
# corners all differ; at (0.55, 0.055) bilinear gives the mean, 0.25
CORNERS = {"cell_rise": [[0.1, 0.2], [0.3, 0.4]], "cell_fall": [[0.1, 0.2], [0.3, 0.4]],
           "rise_transition": [[0.1, 0.2], [0.3, 0.4]], "fall_transition": [[0.1, 0.2], [0.3, 0.4]]}


def point(role="held_out", **values):
    row = {"slew": 0.55, "load": 0.055, "role": role}
    row.update({t: values.get(t, 0.25) for t in TABLES})
    return row


def test_judge_tables_against_a_hand_calculation():
    judged = judge_tables(ROWS, COLUMNS, CORNERS, [point(cell_fall=0.26)])
    # 0.01 off against 5% of 0.26
    assert judged["table"] == "cell_fall"
    assert judged["worst_ratio"] == pytest.approx(0.01 / 0.013)
    assert judged["worst_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_tables_picks_the_worst_point_and_table_in_either_order(order):
    points = [point(fall_transition=0.27), point("regression", cell_rise=0.29)][::order]
    judged = judge_tables(ROWS, COLUMNS, CORNERS, points)
    assert judged["table"] == "cell_rise" and judged["role"] == "regression"
    assert judged["worst_ratio"] == pytest.approx(0.04 / (0.05 * 0.29))


def test_an_arc_whose_written_table_misses_is_left_out(monkeypatch):
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    result.update({"cell": CELL, "arc": "A-X"})
    arc = {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
           "timing_type": "combinational", "when": "SLEEP_B", "sdf_cond": "SLEEP_B == 1'b1"}
    timing, missed = arc_timing(arc, result, SLEWS, LOADS, rows)
    assert missed is None and timing["related_pin"] == "A"

    # a table of the box corners alone, whose interpolation misses inside the box
    def coarse(result, slews, loads, models=None):
        corners = [min(slews), max(slews)], [min(loads), max(loads)]
        grid = np.meshgrid(*corners, indexing="ij")
        return corners[0], corners[1], {t: lecture(*grid) * np.where(grid[0] > 1, 1.2, 1.0)
                                        for t in TABLES}
    monkeypatch.setattr(library, "arc_tables", coarse)
    timing, missed = arc_timing(arc, result, SLEWS, LOADS, rows)
    assert timing is None
    assert missed["judged"].startswith("written table") and missed["worst_ratio"] > 1.0


def test_a_table_that_misses_a_regression_point_is_left_out_with_its_worst_table():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    rows.append({"slew": 1.3, "load": 0.003, "role": "regression",
                 **{t: lecture(1.3, 0.003) * (1.3 if t == "rise_transition" else 1.0)
                    for t in TABLES}})
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    result.update({"cell": CELL, "arc": "A-X"})
    timing, missed = arc_timing({}, result, SLEWS, LOADS, rows)
    assert timing is None
    assert missed["table"] == "rise_transition"
    assert missed["judged"] == "written table, regression" and missed["worst_ratio"] > 1.0


# ----------------------------------------------------------------------------
# Write rule just either side of the bound
# ----------------------------------------------------------------------------
ARC = {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
       "timing_type": "combinational", "when": "SLEEP_B", "sdf_cond": "SLEEP_B == 1'b1"}


def measured_at(predicted, ratio, side):
    """The measured value whose error against predicted is ratio of its own bound, above
    predicted (side 1) or below it (side -1)."""
    share = predicted / (1 - side * ratio * 0.05)
    if share >= 0.04:
        return share
    return predicted + side * ratio * 0.002


@pytest.mark.parametrize("ratio, written", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("slew, load, side", [
    (1.2, 0.3, 1), (1.2, 0.3, -1), (0.012, 0.0006, 1), (0.012, 0.0006, -1)])
def test_a_held_out_point_just_either_side_of_the_bound_decides_the_write(
        slew, load, side, ratio, written):
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    result.update({"cell": CELL, "arc": "A-X"})

    # held-out rows enter no fit, so one is moved to the point under test
    held = next(r for r in rows if r["role"] == "held_out")
    held.update({"slew": slew, "load": load, **{t: lecture(slew, load) for t in TABLES}})
    index_1, index_2, tables = arc_tables(result, SLEWS, LOADS)
    predicted = bilinear(index_1, index_2, tables["cell_fall"], slew, load)
    held["cell_fall"] = measured_at(predicted, ratio, side)
    assert score([predicted], [held["cell_fall"]])[0] == pytest.approx(ratio, rel=1e-9)

    timing, missed = arc_timing(ARC, result, SLEWS, LOADS, rows)
    if written:
        assert missed is None
        assert timing["judged"]["table"] == "cell_fall"
        assert timing["judged"]["worst_ratio"] == pytest.approx(ratio, rel=1e-6)
    else:
        assert timing is None
        assert missed["table"] == "cell_fall" and missed["judged"] == "written table, held_out"
        assert missed["worst_ratio"] == pytest.approx(ratio, rel=1e-6)
