# ----------------------------------------------------------------------------
# test_fit.py  Bound, worst pick and held-out judgement
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from chelm.fit import (LN2, TABLES, bound, fit_arc, fit_plain, fit_table, predictor, score, summary,
                       worst)
from chelm.points import sobol_points
from energy_rows import add_energy, energy_noise

PHYSICS = {"resistance": 5.0, "self_load": 0.002, "stage_tau": 0.0}


def lecture(slew, load):
    return LN2 * 5.0 * (load + 0.002) * 0.9 + 0.3 * slew


def rows_from(function, points):
    rows = []
    for point in points:
        value = function(point.slew, point.load)
        rows.append({"slew": point.slew, "load": point.load, "role": point.role,
                     **{table: value for table in TABLES}})
    return rows


# ----------------------------------------------------------------------------
# Bound and worst
# ----------------------------------------------------------------------------
def test_bound_takes_the_larger_of_share_and_floor():
    assert bound([0.010])[0] == pytest.approx(0.002)
    assert bound([0.100])[0] == pytest.approx(0.005)
    assert bound([-0.100])[0] == pytest.approx(0.005)


def test_score_just_past_the_bound():
    assert score([1.0499], [1.0])[0] < 1.0
    assert score([1.0501], [1.0])[0] > 1.0
    assert score([0.0120], [0.010])[0] == pytest.approx(1.0)
    assert score([0.01201], [0.010])[0] > 1.0


@pytest.mark.parametrize("values, index", [([0.2, 0.9, 0.5], 1), ([0.9, 0.2, 0.5], 0),
                                           ([0.2, 0.5, 0.9], 2), ([0.5, 0.2], 0), ([0.2, 0.5], 1)])
def test_worst_picks_the_greatest_in_either_order(values, index):
    assert worst(values) == (index, values[index])


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, math.nan])


def test_summary_names_the_worst_point_in_both_orders():
    assert summary([1.0, 2.2], [1.0, 2.0])["worst_index"] == 1
    assert summary([2.2, 1.0], [2.0, 1.0])["worst_index"] == 0
    assert summary([1.0, 2.2], [1.0, 2.0])["worst_percent"] == pytest.approx(10.0)


def test_score_refuses_unequal_or_garbled_input():
    with pytest.raises(ValueError):
        score([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        score([math.inf], [1.0])


# ----------------------------------------------------------------------------
# Held-out judgement (R3)
# ----------------------------------------------------------------------------
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.4]


def test_a_good_model_is_written():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    assert result["written"]
    assert result["held_out_worst_ratio"] < 0.01


def test_a_model_bad_on_one_edge_is_left_out():
    points = sobol_points(SLEWS, LOADS)
    rows = rows_from(lecture, points)
    edge = [r for r in rows if r["role"] == "held_out" and r["slew"] == max(SLEWS)]
    assert edge, "the held-out share must reach the last slew row"
    for table in TABLES:
        edge[0][table] *= 1.10
    inside = [r for r in rows if r["role"] == "held_out"
              and min(SLEWS) < r["slew"] < max(SLEWS) and min(LOADS) < r["load"] < max(LOADS)]
    assert inside
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    assert not result["written"]
    worst_at = result["tables"]["cell_rise"]["held_out"]["worst_at"]
    assert worst_at["slew"] == max(SLEWS)


def test_fit_refuses_missing_columns_and_too_few_rows():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    for row in rows:
        del row["cell_fall"]
    with pytest.raises(ValueError, match="cell_fall"):
        fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    with pytest.raises(ValueError, match="too few"):
        fit_plain(rows[:5], "lecture", {"rise": PHYSICS, "fall": PHYSICS})


def test_predictor_reads_back_the_fitted_model_on_a_grid():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_plain(rows, "hinge", {"rise": PHYSICS, "fall": PHYSICS})
    model = predictor(result["tables"]["cell_rise"])
    slew, load = np.meshgrid([0.02, 0.3], [0.001, 0.1], indexing="ij")
    assert model(slew, load) == pytest.approx(lecture(slew, load), rel=0.02)


# ----------------------------------------------------------------------------
# Held-out and regression rows never enter the fit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("form", ["lecture", "hinge"])
def test_doubled_held_out_rows_leave_the_fit_unchanged(form):
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    doubled = [dict(r, **{t: 2 * r[t] for t in TABLES}) if r["role"] == "held_out" else r
               for r in rows]
    physics = {"rise": PHYSICS, "fall": PHYSICS}
    result = fit_plain(doubled, form, physics)

    train = [r for r in rows if r["role"] == "train"]
    for table in TABLES:
        alone = fit_table(form, train, table, PHYSICS)
        assert result["tables"][table]["model"]["coefficients"] == \
            pytest.approx(list(alone.coefficients), rel=1e-12, abs=1e-15)

    # the model follows the true values, so every held-out error equals the value itself
    for table in TABLES:
        held = result["tables"][table]["held_out"]
        assert held["worst_percent"] == pytest.approx(50.0, abs=0.5)
        at = held["worst_at"]
        assert held["worst_ps"] == pytest.approx(lecture(at["slew"], at["load"]) * 1000, rel=0.01)
    assert not result["written"]


# ----------------------------------------------------------------------------
# Staged form on a synthetic two-stage arc
# ----------------------------------------------------------------------------
GRID_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
GRID_LOADS = [0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805]
OUTPUT_R, OUTPUT_SELF = 3.0, 0.003


def log_slew(t):
    return np.log(np.asarray(t) / 0.1)


def inner_delay(t):
    return 0.03 + 0.01 * log_slew(t) + 0.0004 * log_slew(t) ** 3 + 0.25 * np.asarray(t)


def inner_slew(t):
    return 0.02 + 0.002 * log_slew(t) ** 2 + 0.3 * np.asarray(t)


def two_stage(table, t, c):
    """Output stage driven by the inner stage's slew, delays counted from the input."""
    tau = OUTPUT_R * (np.asarray(c) + OUTPUT_SELF)
    s1 = inner_slew(t)
    spread = tau * np.logaddexp(0.0, np.log(s1 / tau))
    if table.startswith("cell_"):
        return inner_delay(t) + 0.69 * tau + 0.1 * s1 + 0.2 * spread
    return 1.6 * tau + 0.05 * s1 + 0.4 * spread


def two_stage_rows(points):
    rows = []
    for point in points:
        row = {"slew": point.slew, "load": point.load, "role": point.role,
               "n0_delay_in_rise": float(inner_delay(point.slew)),
               "n0_slew_fall": float(inner_slew(point.slew))}
        row.update({t: float(two_stage(t, point.slew, point.load)) for t in TABLES})
        rows.append(row)
    return rows


STAGED = {"resistance": OUTPUT_R, "self_load": OUTPUT_SELF, "stage_tau": 0.0,
          "inner": {"delay": "n0_delay_in_rise", "slew": "n0_slew_fall"}}


def test_staged_form_follows_a_two_stage_arc(tmp_path):
    rows = two_stage_rows(sobol_points(GRID_SLEWS, GRID_LOADS))
    staged = fit_plain(rows, "staged", {"rise": STAGED, "fall": STAGED})
    hinge = fit_plain(rows, "hinge", {"rise": STAGED, "fall": STAGED})
    for table in TABLES:
        held = staged["tables"][table]["held_out"]["worst_percent"]
        assert held < 0.5
        assert hinge["tables"][table]["held_out"]["worst_percent"] > 2 * held

    # round trip through a fit file
    path = tmp_path / "arc.json"
    path.write_text(json.dumps(staged))
    read = json.loads(path.read_text())
    slew, load = np.meshgrid([0.013, 0.21, 1.4], [0.0007, 0.02, 0.15], indexing="ij")
    for table in TABLES:
        before = predictor(staged["tables"][table])(slew, load)
        after = predictor(read["tables"][table])(slew, load)
        assert np.array_equal(before, after)
        assert after == pytest.approx(two_stage(table, slew, load), rel=0.01)


# ----------------------------------------------------------------------------
# Each table on its own edge's physics
# ----------------------------------------------------------------------------
RISE = {"resistance": 5.0, "self_load": 0.002, "stage_tau": 0.0}
FALL = {"resistance": 2.0, "self_load": 0.02, "stage_tau": 0.0}


def edge_of(table):
    return RISE if table in ("cell_rise", "rise_transition") else FALL


def unequal_edges(points):
    """Lecture-form tables whose rise and fall output stages differ in R and C_self."""
    rows = []
    for point in points:
        row = {"slew": point.slew, "load": point.load, "role": point.role}
        for table in TABLES:
            tau = edge_of(table)["resistance"] * (point.load + edge_of(table)["self_load"])
            if table.startswith("cell_"):
                row[table] = 0.9 * LN2 * tau + 0.3 * point.slew
            else:
                row[table] = 1.8 * tau + 0.1 * point.slew
        rows.append(row)
    return rows


def test_each_plain_table_is_fitted_on_its_own_edge():
    rows = unequal_edges(sobol_points(SLEWS, LOADS))
    result = fit_plain(rows, "lecture", {"rise": RISE, "fall": FALL})
    for table in TABLES:
        model = result["tables"][table]["model"]
        assert model["resistance_kohm"] == edge_of(table)["resistance"], table
        assert model["self_load_pf"] == edge_of(table)["self_load"], table
        assert result["tables"][table]["held_out"]["worst_ratio"] < 0.01, table


def test_each_two_layer_table_and_its_lecture_form_take_their_own_edge():
    rows = unequal_edges(sobol_points(SLEWS, LOADS))
    result = fit_arc(add_energy(rows), {"rise": RISE, "fall": FALL},
                     {**{t: {"ns": 0.0, "share": 0.01} for t in TABLES}, **energy_noise()})
    for table in TABLES:
        entry = result["tables"][table]
        assert entry["physical"]["resistance_kohm"] == edge_of(table)["resistance"], table
        lecture_model = entry["lecture"]["model"]
        assert lecture_model["resistance_kohm"] == edge_of(table)["resistance"], table
        assert lecture_model["self_load_pf"] == edge_of(table)["self_load"], table
        # on its own edge the lecture form is exact here
        assert entry["lecture"]["held_out"]["worst_ratio"] < 0.01, table
