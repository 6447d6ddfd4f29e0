# ----------------------------------------------------------------------------
# test_library.py  max_capacitance from the transition models
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from chelm.fit import TABLES, fit_energy, fit_plain
from chelm.liberty import (LibertyError, cell_comments, cell_group, library_group, merge,
                           table_shapes, write_cell)
from chelm.library import (limiting_point, max_capacitance, output_limit, output_pin,
                           several_states_an_edge)
from chelm.model import fit_path
from chelm.points import sobol_points
from chelm.records import ENERGY_TABLES, read_rows, samples_path, write_rows

from energy_rows import add_energy, plane
from test_fit import PHYSICS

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


def test_a_transition_worst_at_an_inner_slew_sets_the_limit():
    # the fourth of eight slews spaced evenly in ln t over the box
    inner = 0.01 * 150.0 ** (3 / 7)

    def humped(slew, load):
        return 0.01 + 10.0 * np.asarray(load) + 0.6 * np.exp(-np.log(np.asarray(slew) / inner) ** 2)

    # 0.61 + 10 C = 1.5 at the hump; at the box's two slews the hump is under 6 ps
    assert max_capacitance([humped], SLEWS, LOADS, 1.5) == pytest.approx(0.089, rel=1e-4)
    assert limiting_point([("A", [humped])], SLEWS, 0.05) == ("A", pytest.approx(inner))


def outside_its_box(slew, load):
    """A transition model fitted on loads 0.001 to 0.1 pF, wild beyond them."""
    load = np.asarray(load, float)
    inside = 0.01 + 5.0 * load + 0.1 * np.asarray(slew)
    return np.where((load >= 0.001) & (load <= 0.1), inside, 3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_keeps_to_the_loads_every_arc_shares(order):
    boxes = [(SLEWS, LOADS), (SLEWS, [0.001, 0.01, 0.1])][::order]
    value, note = output_limit("X", [ramp(5.0), outside_its_box][::order], boxes, 1.5)
    assert value == 0.1
    assert note.startswith("max_capacitance of X is the largest load of its index grid")

    # 0.01 + 20 C + 0.15 = 1.5 at C = 0.067 pF, inside both boxes
    value, note = output_limit("X", [ramp(20.0), outside_its_box][::order], boxes, 1.5)
    assert value == pytest.approx(0.067, rel=1e-4) and note is None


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


# ----------------------------------------------------------------------------
# An output pin from its fit files
# ----------------------------------------------------------------------------
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CORNER = "tt_025C_1v80"
FIT_SLEWS = [0.01, 0.05, 0.2, 1.5]
FIT_LOADS = [0.0005, 0.005, 0.05, 0.4]
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
OUTPUT = {"function": "(A) | (SLEEP)", "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


class Grids:
    def grids(self, cell, related_pin, pin):
        return FIT_SLEWS, FIT_LOADS


def arc_to_x(related_pin):
    return {"related_pin": related_pin, "pin": "X", "timing_sense": "positive_unate",
            "timing_type": "combinational", "when": "", "sdf_cond": "", "states": [{}]}


def write_fit(build, arc, transition_per_pf):
    """Samples and a lecture-form fit of an arc whose delays grow by 3 ns a pF and whose
    transitions by transition_per_pf, both exactly in the lecture's form."""
    rows = []
    for point in sobol_points(FIT_SLEWS, FIT_LOADS):
        load = point.load + PHYSICS["self_load"]
        rows.append({"slew": point.slew, "load": point.load, "role": point.role,
                     **{t: (3.0 * load + 0.3 * point.slew if t.startswith("cell_")
                            else transition_per_pf * load + 0.1 * point.slew) for t in TABLES}})
    add_energy(rows, plane)
    write_rows(samples_path(build, CORNER, CELL, arc), rows)
    result = fit_plain(rows, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    result.update({"cell": CELL, "arc": f"{arc['related_pin']}-X", "corner": CORNER})
    train = [r for r in rows if r["role"] == "train"]
    result["energy"] = {t: fit_energy(train, t, 0.01) for t in ENERGY_TABLES}
    path = fit_path(build, CORNER, CELL, arc)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_of_an_output_comes_from_its_transition_tables(tmp_path, order):
    arcs = [arc_to_x("A"), arc_to_x("SLEEP")]
    for arc, per_pf in zip(arcs, (12.0, 15.0)):
        write_fit(tmp_path, arc, per_pf)
    data = {"cell": CELL, "pins": {"X": OUTPUT}, "arcs": arcs[::order], "pg_pins": PG_PINS}
    pin, omitted, note = output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)
    assert omitted == [] and note is None
    assert [t["related_pin"] for t in pin["timing"]] == ["A", "SLEEP"][::order]
    assert [g["related_pin"] for g in pin["internal_power"]] == ["A", "SLEEP"][::order]
    assert all("related_pg_pin" not in g for g in pin["internal_power"])
    # SLEEP's transition, 15 (C + 0.002) + 0.1 t, reaches 1.5 ns first at the slowest
    # ramp; the delays, 3 (C + 0.002) + 0.3 t, would not until 0.348 pF
    assert pin["max_capacitance"] == pytest.approx((1.5 - 0.15) / 15.0 - 0.002, rel=1e-4)


def test_an_edge_made_by_two_states_is_refused_and_the_enable_arc_is_not():
    rise, fall = {"rise": []}, {"fall": []}
    both = {"rise": [], "fall": []}
    enable = {"states": [{"D": 0, "Q": 1}, {"D": 1, "Q": 0}], "paths": both,
              "paths_by_state": [fall, rise]}
    assert not several_states_an_edge(enable)
    assert not several_states_an_edge({"states": [{"S": 0}], "paths": both})
    assert several_states_an_edge(dict(enable, paths_by_state=[both, rise]))
    assert several_states_an_edge(dict(enable, paths_by_state=[rise, both]))


def test_an_arc_of_several_states_an_edge_is_not_written(tmp_path):
    arc = dict(arc_to_x("A"), when="SLEEP|B", states=[{"SLEEP": 1, "B": 0}, {"SLEEP": 0, "B": 1}],
               paths_by_state=[{"rise": [], "fall": []}, {"rise": [], "fall": []}])
    write_fit(tmp_path, arc, 5.0)
    data = {"cell": CELL, "pins": {"X": OUTPUT}, "arcs": [arc], "pg_pins": PG_PINS}
    with pytest.raises(ValueError, match="each state needs its own samples"):
        output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)


# ----------------------------------------------------------------------------
# internal_power
# ----------------------------------------------------------------------------
def test_an_output_of_a_cell_with_kapwr_names_its_power_pin(tmp_path):
    arc = arc_to_x("A")
    write_fit(tmp_path, arc, 12.0)
    output = dict(OUTPUT, related_power_pin="KAPWR")
    data = {"cell": CELL, "pins": {"X": output}, "arcs": [arc],
            "pg_pins": dict(PG_PINS, KAPWR="backup_power")}
    pin, omitted, _ = output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)
    assert omitted == []
    group = pin["internal_power"][0]
    assert group["related_pg_pin"] == "KAPWR" and group["when"] == arc["when"]
    assert (group["index_1"], group["index_2"]) == (pin["timing"][0]["index_1"],
                                                    pin["timing"][0]["index_2"])


def test_an_energy_group_over_its_bound_is_left_out_and_the_arc_kept(tmp_path):
    arc = arc_to_x("A")
    write_fit(tmp_path, arc, 12.0)
    path = samples_path(tmp_path, CORNER, CELL, arc)
    rows = read_rows(path)
    held = next(r for r in rows if r["role"] == "held_out")
    held["rise_power"] *= 1.5
    write_rows(path, rows)
    data = {"cell": CELL, "pins": {"X": OUTPUT}, "arcs": [arc], "pg_pins": PG_PINS}
    pin, omitted, _ = output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)
    assert len(pin["timing"]) == 1 and pin["internal_power"] == []
    assert omitted[0]["group"] == "internal_power" and omitted[0]["table"] == "rise_power"
    assert omitted[0]["worst_ratio"] > 1.0


def test_a_fit_file_without_energy_fails_the_lib(tmp_path):
    arc = arc_to_x("A")
    write_fit(tmp_path, arc, 12.0)
    path = fit_path(tmp_path, CORNER, CELL, arc)
    result = json.loads(path.read_text())
    result["energy"]["fall_power"]["physical"]["terms"] = ["1", "t"]
    path.write_text(json.dumps(result))
    data = {"cell": CELL, "pins": {"X": OUTPUT}, "arcs": [arc], "pg_pins": PG_PINS}
    with pytest.raises(ValueError, match="garbled: fall_power: energy layer terms"):
        output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)
    del result["energy"]
    path.write_text(json.dumps(result))
    with pytest.raises(ValueError, match="garbled: the fit has no energy tables"):
        output_pin(data, "X", CORNER, tmp_path, Grids(), 1.5)
