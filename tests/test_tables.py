# ----------------------------------------------------------------------------
# test_tables.py  Bilinear interpolation and grid refinement
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chelm.tables import MAX_POINTS, RefineError, bilinear, refine, sample

# Corners of every cell differ, and the axes are unevenly spaced.
SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 5.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 8.0],
          [6.0, 9.0, 15.0]]


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def test_first_cell_off_grid_in_both_axes():
    # fx = 0.25, fy = 0.25 between 1, 3 (slew) and 1, 2 (load)
    expected = 0.75 * 0.75 * 1 + 0.25 * 0.75 * 3 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 5
    assert expected == pytest.approx(1.8125)
    assert bilinear(SLEWS, LOADS, VALUES, 0.15, 1.25) == pytest.approx(1.8125)


def test_last_interval_in_both_axes():
    # fx = 0.75 between 0.3 and 0.7, fy = 0.8 between 2 and 5
    expected = 0.25 * 0.2 * 5 + 0.75 * 0.2 * 9 + 0.25 * 0.8 * 8 + 0.75 * 0.8 * 15
    assert expected == pytest.approx(12.2)
    assert bilinear(SLEWS, LOADS, VALUES, 0.6, 4.4) == pytest.approx(12.2)


def test_off_grid_in_one_axis_only():
    assert bilinear(SLEWS, LOADS, VALUES, 0.3, 3.5) == pytest.approx(6.5)
    assert bilinear(SLEWS, LOADS, VALUES, 0.5, 2.0) == pytest.approx(7.0)


def test_grid_points_and_far_corner():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


@pytest.mark.parametrize("slew, load", [(0.0999, 2.0), (0.7001, 2.0), (0.2, 0.999), (0.2, 5.001)])
def test_point_just_outside_fails(slew, load):
    with pytest.raises(ValueError, match="outside the table"):
        bilinear(SLEWS, LOADS, VALUES, slew, load)


def test_garbled_tables_fail():
    with pytest.raises(ValueError, match="values are"):
        bilinear(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]], 0.2, 1.5)
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear([0.1, 0.1, 0.7], LOADS, VALUES, 0.2, 1.5)
    with pytest.raises(ValueError, match="at least two points"):
        bilinear([0.1], LOADS, [VALUES[0]], 0.1, 1.5)


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------
def test_bilinear_model_keeps_grid():
    def model(slew, load):
        return 0.02 + 0.3 * slew + 4.0 * load + 7.0 * slew * load

    assert refine(SLEWS, LOADS, model) == (SLEWS, LOADS)


def test_bend_in_load_adds_column_only():
    def model(slew, load):
        return 1.0 + slew + load ** 2

    rows, columns = refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.05)
    assert rows == [0.0, 1.0]
    assert len(columns) > 2 and 0.5 in columns


def test_bend_in_slew_adds_row_only():
    def model(slew, load):
        return 1.0 + slew ** 2 + load

    rows, columns = refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.05)
    assert columns == [0.0, 1.0]
    assert len(rows) > 2 and 0.5 in rows


def test_tolerance_either_side_of_midpoint_error():
    # 1 + y^2 on [0, 1]: midpoint 1.25 against bilinear 1.5, a 20% miss
    def model(slew, load):
        return 1.0 + load ** 2

    assert refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.21) == ([0.0, 1.0], [0.0, 1.0])
    assert refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.19) == ([0.0, 1.0], [0.0, 0.5, 1.0])


@pytest.mark.parametrize("slew_bend, load_bend, expected", [
    (1.2, 1.0, ([0.0, 0.5, 1.0], [0.0, 1.0])),
    (1.0, 1.2, ([0.0, 1.0], [0.0, 0.5, 1.0])),
])
def test_centre_miss_splits_larger_axis(slew_bend, load_bend, expected):
    # Each axis alone misses by under 4% at the centre and on the edges, the
    # two together by 5.2%, so only the axis with the larger bend is split.
    def model(slew, load):
        return 10.0 + slew_bend * slew ** 2 + load_bend * load ** 2

    assert refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.04) == expected


def test_models_share_one_grid():
    def bends_in_slew(slew, load):
        return 1.0 + slew ** 2 + load

    def bends_in_load(slew, load):
        return 1.0 + slew + load ** 2

    rows, columns = refine([0.0, 1.0], [0.0, 1.0], [bends_in_slew, bends_in_load], tolerance=0.05)
    assert 0.5 in rows and 0.5 in columns
    for model in (bends_in_slew, bends_in_load):
        table = sample(rows, columns, model)
        for x in (rows[0] + rows[1]) / 2, (rows[-2] + rows[-1]) / 2:
            for y in (columns[0] + columns[1]) / 2, (columns[-2] + columns[-1]) / 2:
                exact = model(x, y)
                assert abs(bilinear(rows, columns, table, x, y) - exact) <= 0.05 * exact


def test_scalar_only_model():
    def model(slew, load):
        return math.exp(slew) + load

    rows, columns = refine([0.0, 2.0], [0.0, 1.0], model, tolerance=0.01)
    assert columns == [0.0, 1.0] and len(rows) > 2


def _triangle(slew, load):
    # kinks at every half-integer load, straight between them
    return 1.0 + np.abs(load - np.round(load))


def test_grid_of_exactly_the_cap_passes():
    columns = refine([0.0, 1.0], list(range((MAX_POINTS + 1) // 2)), _triangle,
                     tolerance=0.01)[1]
    assert len(columns) == MAX_POINTS


def test_grid_just_over_the_cap_fails():
    with pytest.raises(RefineError, match=f"2 by {MAX_POINTS + 2}, over {MAX_POINTS}"):
        refine([0.0, 1.0], list(range((MAX_POINTS + 3) // 2)), _triangle, tolerance=0.01)


def test_rounds_run_out():
    def model(slew, load):
        return np.exp(8.0 * load)

    with pytest.raises(RefineError, match="after 1 rounds"):
        refine([0.0, 1.0], [0.0, 1.0], model, tolerance=0.01, rounds=1)


def test_floor_accepts_small_absolute_miss():
    def model(slew, load):
        return 1e-4 * load ** 2

    assert refine([0.0, 1.0], [0.0, 1.0], model, floor=1e-4) == ([0.0, 1.0], [0.0, 1.0])
    assert refine([0.0, 1.0], [0.0, 1.0], model, floor=1e-5)[1] != [0.0, 1.0]


def test_model_giving_nan_fails():
    def model(slew, load):
        return np.where(load > 0.5, np.nan, 1.0)

    with pytest.raises(ValueError, match="not finite"):
        refine([0.1, 1.0], [0.0, 1.0], model)
