# ----------------------------------------------------------------------------
# test_library.py  max_capacitance from the transition models
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chelm.liberty import (LibertyError, cell_comments, cell_group, library_group, merge,
                           table_shapes, write_cell)
from chelm.library import limiting_point, max_capacitance, output_limit

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.2]


def ramp(per_pf, slew_share=0.1):
    return lambda slew, load: 0.01 + per_pf * np.asarray(load) + slew_share * np.asarray(slew)


def test_load_where_the_transition_reaches_the_limit():
    # 0.01 + 10 C + 0.15 = 1.5 at C = 0.134 pF, worst over slews at 1.5 ns
    assert max_capacitance([ramp(10.0)], SLEWS, LOADS, 1.5) == pytest.approx(0.134, rel=1e-4)


def test_the_worst_transition_model_sets_it_in_either_order():
    slow, fast = ramp(12.0), ramp(10.0)
    expected = (1.5 - 0.01 - 0.15) / 12.0
    assert max_capacitance([slow, fast], SLEWS, LOADS, 1.5) == pytest.approx(expected, rel=1e-4)
    assert max_capacitance([fast, slow], SLEWS, LOADS, 1.5) == pytest.approx(expected, rel=1e-4)


def test_limit_past_the_box_gives_the_largest_load():
    assert max_capacitance([ramp(5.0)], SLEWS, LOADS, 1.5) == max(LOADS)
    # just past the box edge: 0.01 + 6.7 * 0.2 + 0.15 = 1.5 at 0.2 pF exactly
    assert max_capacitance([ramp(6.69)], SLEWS, LOADS, 1.5) == max(LOADS)
    assert max_capacitance([ramp(6.71)], SLEWS, LOADS, 1.5) < max(LOADS)


def test_a_transition_over_the_limit_at_the_smallest_load_fails():
    with pytest.raises(ValueError, match="smallest load"):
        max_capacitance([ramp(10.0, slew_share=1.0)], SLEWS, LOADS, 1.5)


def test_a_limit_at_the_grid_edge_is_said_in_a_comment():
    boxes = [(SLEWS, LOADS)]
    value, note = output_limit("X", [ramp(5.0)], boxes, 1.5)
    assert value == max(LOADS)
    assert note.startswith("max_capacitance of X is the largest load of its index grid")
    value, note = output_limit("X", [ramp(10.0)], boxes, 1.5)
    assert value == pytest.approx(0.134, rel=1e-4) and note is None


def test_the_comment_survives_writing_and_merge(tmp_path):
    from test_liberty import HEADER, INVERTER, VOLTAGES
    record = dict(INVERTER, comments=["max_capacitance of Y is the largest load of its grid"])
    header = library_group("chelm_test", HEADER, VOLTAGES, "tt_025C_1v80", 1e-15,
                           table_shapes([record]))
    single = write_cell(tmp_path / "inv.lib", header, cell_group(record))
    merged = merge([single])
    assert cell_comments(merged) == {"chelm_test__inv_1": [record["comments"][0]]}
    with pytest.raises(LibertyError, match="comment cannot be written"):
        cell_group(dict(INVERTER, comments=["ends */ early"]))


# ----------------------------------------------------------------------------
# The point that sets max_capacitance, which check capacitance simulates
# ----------------------------------------------------------------------------
def slow_ramp(per_pf):
    """A transition that grows with the input slew as well as the load."""
    return lambda slew, load: per_pf * np.asarray(load) + 0.2 * np.asarray(slew)


@pytest.mark.parametrize("order", [0, 1])
def test_the_limiting_arc_and_slew_are_found_in_either_order(order):
    steep = ("SLEEP", [ramp(4.0), slow_ramp(6.0)])
    flat = ("A", [ramp(5.0), ramp(3.0)])
    models = [steep, flat] if order == 0 else [flat, steep]
    # at 0.1 pF: SLEEP fall reaches 0.6 + 0.2 * 1.5 = 0.9 ns at the slowest ramp,
    # A rise 0.01 + 0.5 + 0.1 * slew stays at 0.66 or under
    assert limiting_point(models, SLEWS, 0.1) == ("SLEEP", pytest.approx(max(SLEWS)))


def test_the_limiting_point_refuses_no_model_or_a_garbled_one():
    with pytest.raises(ValueError):
        limiting_point([], SLEWS, 0.1)
    with pytest.raises(ValueError, match="not finite"):
        limiting_point([("A", [lambda s, c: np.full_like(s, np.nan)])], SLEWS, 0.1)
