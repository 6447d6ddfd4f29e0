# ----------------------------------------------------------------------------
# test_fit.py  Bound, worst pick and held-out judgement
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chelm.fit import LN2, TABLES, bound, fit_arc, predictor, score, summary, worst
from chelm.sample import sobol_points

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
    result = fit_arc(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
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
    result = fit_arc(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    assert not result["written"]
    worst_at = result["tables"]["cell_rise"]["held_out"]["worst_at"]
    assert worst_at["slew"] == max(SLEWS)


def test_fit_refuses_missing_columns_and_too_few_rows():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    for row in rows:
        del row["cell_fall"]
    with pytest.raises(ValueError, match="cell_fall"):
        fit_arc(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    with pytest.raises(ValueError, match="too few"):
        fit_arc(rows[:5], "lecture", {"rise": PHYSICS, "fall": PHYSICS})


def test_predictor_reads_back_the_fitted_model_on_a_grid():
    rows = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_arc(rows, "hinge", {"rise": PHYSICS, "fall": PHYSICS})
    model = predictor(result["tables"]["cell_rise"])
    slew, load = np.meshgrid([0.02, 0.3], [0.001, 0.1], indexing="ij")
    assert model(slew, load) == pytest.approx(lecture(slew, load), rel=0.02)
