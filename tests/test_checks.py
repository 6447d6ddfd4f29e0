# ----------------------------------------------------------------------------
# test_checks.py  The written library against fits, left-out and pending lists
# ----------------------------------------------------------------------------
import copy
import json
import math

import pytest

from chelm import library
from chelm.checks import (CheckError, _latch_faults, arc_key, capacitance_errors,
                          check_capacitance, check_written, pending_rows, transition_at_limit)
from chelm.discover import discover
from chelm.fit import TABLES, fit_plain
from chelm.kit import Kit, KitLiberty, corner_of
from chelm.liberty import cell_group, library_group, merge, table_shapes, write_cell
from chelm.library import arc_timing, cell_record, models_of, output_limit
from chelm.model import fit_path
from chelm.points import sobol_points
from chelm.fit import fit_energy
from chelm.records import ENERGY_TABLES, samples_path, write_rows
from chelm.written import energy_models_of

from energy_rows import add_energy, plane
from test_fit import LOADS, PHYSICS, SLEWS, lecture, rows_from

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ARCS = [
    {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
     "timing_type": "combinational", "when": "!SLEEP", "sdf_cond": "SLEEP == 1'b0"},
    {"related_pin": "SLEEP", "pin": "X", "timing_sense": "positive_unate",
     "timing_type": "combinational", "when": "!A", "sdf_cond": "A == 1'b0"},
]
STATES = [{"when": "!A&!SLEEP", "power_nw": 0.0123}, {"when": "!A&SLEEP", "power_nw": 0.0045},
          {"when": "A&!SLEEP", "power_nw": 0.0031}, {"when": "A&SLEEP", "power_nw": 0.0052}]
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
CELLS = [{"cell": CELL, "arcs": ARCS, "pg_pins": PG_PINS, "inputs": ["A", "SLEEP"],
          "pins": {"X": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}}}]


def grids(cell, related_pin, pin):
    return SLEWS, LOADS


def slower(slew, load):
    return 1.3 * lecture(slew, load)


def build_tree(tmp_path, left_out=(), rows="", leakage_out=False, record_hook=None,
               energy=False):
    """Samples, fit files, leakage fit, a written library, omitted.json and a pending list.
    With energy, each arc's energy is fitted and its internal_power group written, and
    the energy row is not pending."""
    timing, omitted, transitions, powers = [], [], [], []
    for arc, function in zip(ARCS, (lecture, slower)):
        name = f"{arc['related_pin']}-{arc['pin']}"
        samples = add_energy(rows_from(function, sobol_points(SLEWS, LOADS)), plane)
        write_rows(tmp_path / CORNER / "samples" / f"{CELL}.{name}.csv", samples)
        result = fit_plain(samples, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
        result.update({"cell": CELL, "arc": name, "corner": CORNER})
        if energy:
            train = [r for r in samples if r["role"] == "train"]
            result["energy"] = {t: fit_energy(train, t, 0.01) for t in ENERGY_TABLES}
        path = tmp_path / CORNER / "fit" / f"{CELL}.{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
        if name in left_out:
            omitted.append({"cell": CELL, "arc": name, "table": "cell_rise",
                            "worst_ratio": 1.2, "worst_percent": 6.0, "worst_ps": 2.5})
            continue
        group, missed = arc_timing(arc, result, SLEWS, LOADS, samples)
        assert missed is None
        timing.append(group)
        if energy:
            power, missed = library.arc_power(arc, result, group, samples,
                                              energy_models_of(result), None)
            assert missed is None
            powers.append(power)
        transitions += models_of(result)[2:]
    (tmp_path / CORNER / "fit" / "leakage.json").write_text(
        json.dumps({"corner": CORNER, "states": {CELL: STATES}}))
    # neither input has a state that switches no output, so neither has input energy
    (tmp_path / CORNER / "samples").mkdir(parents=True, exist_ok=True)
    (tmp_path / CORNER / "samples" / f"{CELL}.pin_energy.json").write_text(json.dumps(
        {"cell": CELL, "corner": CORNER,
         "pins": {pin: {"state": None, "reason": "made up"} for pin in ("A", "SLEEP")}}))

    record = {"cell": CELL, "area": 6.256, "pg_pins": PG_PINS, "pins": {
        pin: {"direction": "input", "capacitance": 0.0017, "related_power_pin": "VPWR",
              "related_ground_pin": "VGND"} for pin in ("A", "SLEEP")}}
    record["pins"]["X"] = {"direction": "output", "function": "(A) | (SLEEP)",
                           "related_power_pin": "VPWR", "related_ground_pin": "VGND",
                           "internal_power": powers, "timing": timing}
    if timing:
        record["pins"]["X"]["max_capacitance"], _ = output_limit(
            "X", transitions, [(SLEWS, LOADS)] * len(timing), 1.5)
    if leakage_out:
        omitted.append({"cell": CELL, "arc": "leakage", "table": "leakage_power",
                        "worst_ratio": 1.5, "worst_percent": 15.0})
    else:
        record["leakage_power"] = [{"when": s["when"], "value": s["power_nw"]} for s in STATES]
    if record_hook:
        record_hook(record)

    folder = tmp_path / "lib" / CORNER
    if timing:
        liberty = KitLiberty(Kit().liberty(CORNER))
        header = library_group(f"chelm_{CORNER}", liberty.header, liberty.voltage_map,
                               corner_of(CORNER), 1e-15, table_shapes([record]))
        single = write_cell(folder / f"{CELL}.lib", header, cell_group(record))
        (folder / "chelm.lib").write_text(merge([single]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "omitted.json").write_text(json.dumps(omitted))
    pending = tmp_path / "pending"
    pending.write_text(("" if energy else f"energy:{CORNER}  no internal_power yet\n") + rows)
    return pending


def check(tmp_path, pending):
    return check_written(CELLS, CORNER, tmp_path, pending, grids=grids)


def edit_library(tmp_path, old, new, count=1):
    path = tmp_path / "lib" / CORNER / "chelm.lib"
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


# ----------------------------------------------------------------------------
# Clean tree
# ----------------------------------------------------------------------------
def test_clean_tree_passes(tmp_path):
    assert check(tmp_path, build_tree(tmp_path)) == []


def test_tree_with_a_left_out_arc_passes(tmp_path):
    pending = build_tree(tmp_path, left_out=["A-X"],
                         rows=f"{arc_key(CORNER, CELL, 'A-X')}  left out, 6%\n")
    assert check(tmp_path, pending) == []


# ----------------------------------------------------------------------------
# Timing groups
# ----------------------------------------------------------------------------
def test_a_dropped_timing_group_fails(tmp_path):
    pending = build_tree(tmp_path, record_hook=lambda r: r["pins"]["X"]["timing"].pop(1))
    failures = check(tmp_path, pending)
    assert failures == [f"{arc_key(CORNER, CELL, 'SLEEP-X')}: no timing group in "
                        f"{tmp_path / 'lib' / CORNER / 'chelm.lib'}, and not left out"]


def test_a_missing_library_fails_every_written_arc(tmp_path):
    pending = build_tree(tmp_path)
    (tmp_path / "lib" / CORNER / "chelm.lib").unlink()
    failures = check(tmp_path, pending)
    assert sum("no timing group" in f for f in failures) == 2
    assert any(f"cell:{CELL}/{CORNER}: not in" in f for f in failures)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A"', 'when : "!A&!SLEEP"', "when is '!A&!SLEEP'"),
    ('timing_sense : positive_unate', 'timing_sense : negative_unate', "timing_sense is"),
    ('sdf_cond : "A == 1\'b0"', 'sdf_cond : "A == 1\'b1"', "sdf_cond is"),
])
def test_a_wrong_attribute_fails(tmp_path, old, new, message):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, old, new)
    failures = check(tmp_path, pending)
    assert len(failures) == 1 and message in failures[0]


def test_a_changed_table_value_fails(tmp_path):
    pending = build_tree(tmp_path)
    path = tmp_path / "lib" / CORNER / "chelm.lib"
    text = path.read_text()
    start = text.index("rise_transition", text.index('related_pin : "SLEEP"'))
    values = text.index("values", start)
    number_at = text.index('"', values) + 1
    end = text.index(",", number_at)
    value = float(text[number_at:end])
    path.write_text(text[:number_at] + f"{value * 1.00001:.7g}" + text[end:])
    failures = check(tmp_path, pending)
    assert failures == [f"{arc_key(CORNER, CELL, 'SLEEP-X')}: rise_transition values differ "
                        "from its model on the refined grid"]


def test_a_table_off_the_refined_grid_fails(tmp_path):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, "0.0005, ", "0.0006, ")
    assert any("index is not the refined grid" in f for f in check(tmp_path, pending))


def test_a_written_arc_whose_tables_miss_a_regression_point_fails(tmp_path):
    pending = build_tree(tmp_path)
    path = tmp_path / CORNER / "samples" / f"{CELL}.A-X.csv"
    text = path.read_text().splitlines()
    slew, load = 1.2, 0.3
    text.append(",".join([f"{slew}", f"{load}", "regression"]
                         + [f"{1.08 * lecture(slew, load)}"] * 4
                         + [f"{plane(slew, load, t)}" for t in ENERGY_TABLES]))
    path.write_text("\n".join(text) + "\n")
    failures = check(tmp_path, pending)
    assert any("misses by" in f and "regression point" in f for f in failures)


def test_a_written_arc_that_is_left_out_or_pending_fails(tmp_path):
    key = arc_key(CORNER, CELL, "A-X")
    pending = build_tree(tmp_path, rows=f"{key}  left out\n")
    assert check(tmp_path, pending) == [f"{key}: written but still in {pending}"]
    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    omitted.write_text(json.dumps([{"cell": CELL, "arc": "A-X", "worst_ratio": 1.2}]))
    assert f"{key}: written, but omitted.json leaves it out" in check(tmp_path, pending)


def test_a_left_out_arc_needs_its_row_and_a_real_miss(tmp_path):
    key = arc_key(CORNER, CELL, "A-X")
    pending = build_tree(tmp_path, left_out=["A-X"])
    assert check(tmp_path, pending) == [f"{key}: left out but not in {pending}"]
    pending.write_text(pending.read_text() + f"{key}  left out\n")
    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    entry = json.loads(omitted.read_text())
    entry[0]["worst_ratio"] = 0.98
    omitted.write_text(json.dumps(entry))
    assert check(tmp_path, pending) == [f"{key}: left out at 0.980 of the bound"]
    entry[0].update({"table": "refine", "worst_ratio": 0.0})
    omitted.write_text(json.dumps(entry))
    assert check(tmp_path, pending) == []


def test_a_cell_left_out_whole_needs_its_own_row(tmp_path):
    """The only cell is left out, so the corner has no library and needs its row too."""
    rows = "".join(f"{arc_key(CORNER, CELL, a)}  left out\n" for a in ("A-X", "SLEEP-X"))
    pending = build_tree(tmp_path, left_out=["A-X", "SLEEP-X"], rows=rows)
    library = tmp_path / "lib" / CORNER / "chelm.lib"
    assert check(tmp_path, pending) == [
        f"chelm:liberty:{CORNER}/present: {library} is not written, and the corner is not "
        f"in {pending}",
        f"cell:{CELL}/{CORNER}: not in {library}, and not in {pending}"]
    pending.write_text(pending.read_text() + f"cell:{CELL}/{CORNER}  left out\n"
                       f"chelm:liberty:{CORNER}/present  left out\n")
    assert check(tmp_path, pending) == []


def test_a_written_corner_must_not_stand_as_left_out(tmp_path):
    pending = build_tree(tmp_path, rows=f"chelm:liberty:{CORNER}/present  left out\n")
    library = tmp_path / "lib" / CORNER / "chelm.lib"
    assert check(tmp_path, pending) == [f"chelm:liberty:{CORNER}/present: {library} is "
                                        f"written but the corner is still in {pending}"]


def test_capacitance_of_a_corner_left_out_whole(tmp_path):
    rows = "".join(f"{arc_key(CORNER, CELL, a)}  left out\n" for a in ("A-X", "SLEEP-X"))
    pending = build_tree(tmp_path, left_out=["A-X", "SLEEP-X"], rows=rows)
    with pytest.raises(CheckError, match="chelm.lib is missing"):
        check_capacitance(CELLS, CORNER, tmp_path, Kit(), pending=pending)
    pending.write_text(pending.read_text() + f"chelm:liberty:{CORNER}/present  left out\n")
    assert check_capacitance(CELLS, CORNER, tmp_path, Kit(), pending=pending) == []


# ----------------------------------------------------------------------------
# max_capacitance in check written
# ----------------------------------------------------------------------------
def test_an_output_with_written_arcs_needs_its_max_capacitance(tmp_path):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, "      max_capacitance : 0.2236523;\n", "")
    assert check(tmp_path, pending) == [f"{CELL} pin X: has written arcs but no "
                                        "max_capacitance"]


@pytest.mark.parametrize("value, message", [
    ("abc", "max_capacitance 'abc' is not a number"),
    ("-0.2236523", "max_capacitance -0.223652 pF is not a positive load"),
    ("0", "max_capacitance 0 pF is not a positive load"),
])
def test_a_garbled_max_capacitance_fails(tmp_path, value, message):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, "max_capacitance : 0.2236523;", f"max_capacitance : {value};")
    assert check(tmp_path, pending) == [f"{CELL} pin X: {message}"]


def test_max_capacitance_on_a_pin_without_arcs_fails(tmp_path):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, "direction : input;", "direction : input;\n      max_capacitance : 0.1;")
    assert check(tmp_path, pending) == [f"{CELL} pin A: max_capacitance 0.1 pF is written, "
                                        "but no arc"]


# ----------------------------------------------------------------------------
# check capacitance: each comparison just either side of its limit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("written, missed, other", [
    (0.0020 * 1.0999, False, 0.0021), (0.0020 * 1.1001, True, 0.0021),
    (0.0020 * 0.9001, False, 0.0019), (0.0020 * 0.8999, True, 0.0019)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_just_either_side_of_ten_percent(edge, written, missed, other):
    # the other edge's direct value lies within 6% of the written one
    direct = {"rise": 0.0020, "fall": other} if edge == "rise" else \
        {"rise": other, "fall": 0.0020}
    found = capacitance_errors(written, direct)
    assert found[edge][1] is missed
    other = "fall" if edge == "rise" else "rise"
    assert found[other][1] is False


@pytest.mark.parametrize("written", [math.nan, 0.0, -0.002, math.inf])
def test_a_garbled_written_pin_capacitance_misses(written):
    found = capacitance_errors(written, {"rise": 0.002, "fall": 0.002})
    assert found["rise"][1] and found["fall"][1]


@pytest.mark.parametrize("direct", [{"rise": 0.002}, {"rise": 0.002, "fall": math.nan},
                                    {"rise": 0.0, "fall": 0.002}])
def test_a_garbled_direct_pin_capacitance_fails(direct):
    with pytest.raises(CheckError, match="direct pin capacitance"):
        capacitance_errors(0.002, direct)


LARGEST = 0.4


@pytest.mark.parametrize("share, missed", [
    (1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True), (1.0, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_transition_at_max_capacitance_just_either_side_of_five_percent(share, missed, order):
    # the other edge is 1.2 ns, 20% short: the slower edge alone is judged
    rise, fall = (1.5 * share, 1.2)[::order]
    slew, found = transition_at_limit(0.2, rise, fall, 1.5, LARGEST)
    assert slew == pytest.approx(1.5 * share) and found is missed


@pytest.mark.parametrize("slower, faster, missed", [
    (1.5, 1.3, False),   # the faster edge alone would be short
    (1.6, 1.5, True),    # the faster edge alone would pass
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_slower_edge_at_max_capacitance_is_judged_in_either_order(slower, faster, missed,
                                                                     order):
    rise, fall = (slower, faster)[::order]
    assert transition_at_limit(0.2, rise, fall, 1.5, LARGEST) == (slower, missed)


@pytest.mark.parametrize("limit, share, missed", [
    (LARGEST, 0.9499, False), (LARGEST * (1 - 0.9e-6), 0.9499, False),
    (LARGEST * (1 - 1.1e-6), 0.9499, True), (LARGEST, 1.0501, True), (LARGEST, 0.5, False)])
def test_a_short_transition_passes_only_at_the_largest_load(limit, share, missed):
    assert transition_at_limit(limit, 1.5 * share, 1.0, 1.5, LARGEST)[1] is missed


@pytest.mark.parametrize("values", [
    (0.2, math.nan, 1.0), (0.2, 1.0, 0.0), (-0.2, 1.0, 1.0), (math.inf, 1.0, 1.0)])
def test_a_garbled_transition_or_limit_fails(values):
    with pytest.raises(CheckError, match="cannot be judged"):
        transition_at_limit(*values, 1.5, LARGEST)


# ----------------------------------------------------------------------------
# check capacitance on a written corner, through ngspice
# ----------------------------------------------------------------------------
@pytest.fixture
def written_corner(tmp_path, tt_fits, monkeypatch):
    """inputiso1p_1 written at tt from lecture-form fits whose transitions stay under
    default_max_transition over the kit grid, so max_capacitance is its largest load.
    SLEEP to X has the greater delays and A to X the greater transitions."""
    kit = Kit()
    data = discover(CELL, tmp_path, kit)
    liberty = KitLiberty(kit.liberty(CORNER))
    folder = tmp_path / CORNER / "fit"
    folder.mkdir(parents=True)
    (folder / "devices.json").write_text(json.dumps(tt_fits))
    for arc in data["arcs"]:
        slews, loads = liberty.grids(CELL, arc["related_pin"], arc["pin"])
        samples = add_energy(rows_from(lecture, sobol_points(slews, loads)), plane)
        if arc["related_pin"] == "SLEEP":
            for row in samples:
                row.update({t: row[t] * (1.3 if t.startswith("cell_") else 0.8)
                            for t in TABLES})
        write_rows(samples_path(tmp_path, CORNER, CELL, arc), samples)
        result = fit_plain(samples, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
        result.update({"cell": CELL, "arc": f"{arc['related_pin']}-{arc['pin']}"})
        train = [r for r in samples if r["role"] == "train"]
        result["energy"] = {t: fit_energy(train, t, 0.01) for t in ENERGY_TABLES}
        fit_path(tmp_path, CORNER, CELL, arc).write_text(json.dumps(result))

    # leakage, input energy and rise and fall capacitance have checks of their own
    monkeypatch.setattr(library, "leakage_record", lambda *args: ({}, None))
    monkeypatch.setattr(library, "input_power", lambda *args: {"A": [], "SLEEP": []})
    monkeypatch.setattr(library, "read_pin_capacitance", lambda *args: {
        "A": {"rise": 0.0009, "fall": 0.0008}, "SLEEP": {"rise": 0.0009, "fall": 0.0009}})
    record, omitted = cell_record(data, CORNER, tmp_path, kit, liberty, tt_fits)
    assert omitted == []
    assert record["pins"]["X"]["max_capacitance"] == max(liberty.grids(CELL, "A", "X")[1])
    header = library_group(f"chelm_{CORNER}", liberty.header, liberty.voltage_map,
                           corner_of(CORNER), 1e-15, table_shapes([record]))
    lib = tmp_path / "lib" / CORNER
    single = write_cell(lib / f"{CELL}.lib", header, cell_group(record))
    (lib / "chelm.lib").write_text(merge([single]))
    pending = tmp_path / "pending"
    pending.write_text(f"energy:{CORNER}  no internal_power yet\n")
    return data, pending


def test_capacitance_of_a_written_corner(tmp_path, written_corner):
    data, pending = written_corner

    # At a 1.5 ns ramp the direct A to X transition crosses 1.5 ns near 0.142 pF: scratch
    # runs of these decks gave 1.371 ns at 0.130 pF, 1.581 ns at 0.150 pF and 1.736 ns at
    # the grid's largest load, where the lecture-form fits put max_capacitance.
    failures = check_capacitance([data], CORNER, tmp_path, Kit(), pending=pending)
    assert len(failures) == 1
    assert failures[0].startswith(f"{CELL} X max_capacitance 0.16481 pF: direct transition "
                                  "1.7")
    # the run is on the arc and slew of the greatest modelled transition
    assert failures[0].endswith("(A-X at slew 1.5 ns)")
    edit_library(tmp_path, "max_capacitance : 0.164805;", "max_capacitance : 0.142;")
    assert check_capacitance([data], CORNER, tmp_path, Kit(), pending=pending) == []

    edit_library(tmp_path, "      max_capacitance : 0.142;\n", "")
    assert check_capacitance([data], CORNER, tmp_path, Kit(), pending=pending) == [
        f"{CELL} pin X: has written arcs but no max_capacitance"]


# ----------------------------------------------------------------------------
# Leakage and energy groups
# ----------------------------------------------------------------------------
def drop_state(record):
    record["leakage_power"].pop(2)


def double_state(record):
    record["leakage_power"].append(dict(record["leakage_power"][1]))


def change_state(record):
    record["leakage_power"][0]["value"] *= 1.01


@pytest.mark.parametrize("hook, message", [
    (drop_state, "leakage state 'A&!SLEEP' has no leakage_power group"),
    (double_state, "leakage_power when '!A&SLEEP' is written 2 times"),
    (change_state, "leakage_power '!A&!SLEEP' is 0.0124"),
])
def test_leakage_groups_must_equal_the_fit(tmp_path, hook, message):
    pending = build_tree(tmp_path, record_hook=hook)
    failures = check(tmp_path, pending)
    assert len(failures) == 1 and message in failures[0]


def test_left_out_leakage_needs_its_row_and_no_groups(tmp_path):
    pending = build_tree(tmp_path, leakage_out=True)
    assert check(tmp_path, pending) == [f"leakage:{CELL}/{CORNER}: leakage groups left out "
                                        f"but not in {pending}"]
    pending.write_text(pending.read_text() + f"leakage:{CELL}/{CORNER}  left out\n")
    assert check(tmp_path, pending) == []

    pending = build_tree(tmp_path, rows=f"leakage:{CELL}/{CORNER}  stale\n")
    assert any("leakage groups are written but still in" in f for f in check(tmp_path, pending))


def test_energy_row_stands_while_a_written_cell_has_no_internal_power(tmp_path):
    pending = build_tree(tmp_path)
    pending.write_text("")
    assert check(tmp_path, pending) == [f"energy:{CORNER}: {CELL} A-X, {CELL} SLEEP-X written "
                                        f"without internal_power, and not in {pending}"]


# ----------------------------------------------------------------------------
# internal_power groups
# ----------------------------------------------------------------------------
def test_a_tree_with_every_energy_group_passes(tmp_path):
    assert check(tmp_path, build_tree(tmp_path, energy=True)) == []


def test_the_energy_row_leaves_pending_once_every_group_is_written(tmp_path):
    pending = build_tree(tmp_path, energy=True, rows=f"energy:{CORNER}  stale\n")
    assert check(tmp_path, pending) == [f"energy:{CORNER}: every written cell has "
                                        f"internal_power, but the row is still in {pending}"]


def test_an_output_without_its_energy_group_fails(tmp_path):
    pending = build_tree(tmp_path, energy=True,
                         record_hook=lambda r: r["pins"]["X"]["internal_power"].pop(1))
    assert check(tmp_path, pending) == [f"energy:{CORNER}: {CELL} SLEEP-X written without "
                                        f"internal_power, and not in {pending}"]
    pending.write_text(f"energy:{CORNER}  SLEEP-X is left out\n")
    assert check(tmp_path, pending) == []


def test_an_energy_table_off_its_model_fails(tmp_path):
    def change(record):
        record["pins"]["X"]["internal_power"][0]["fall_power"][2][3] *= 1.001

    failures = check(tmp_path, build_tree(tmp_path, energy=True, record_hook=change))
    assert failures == [f"{arc_key(CORNER, CELL, 'A-X')}: fall_power values differ from its "
                        "model on the grid"]


def test_an_energy_group_off_the_timing_grid_fails(tmp_path):
    def change(record):
        group = record["pins"]["X"]["internal_power"][1]
        group["index_2"] = [c * 1.01 for c in group["index_2"]]

    failures = check(tmp_path, build_tree(tmp_path, energy=True, record_hook=change))
    assert f"{arc_key(CORNER, CELL, 'SLEEP-X')}: rise_power index is not the grid of the " \
           "arc's timing tables" in failures


@pytest.mark.parametrize("key, value, message", [
    ("when", "SLEEP", "internal_power when is 'SLEEP', discovery gives '!SLEEP'"),
    ("related_pg_pin", "VPWR", "internal_power related_pg_pin is 'VPWR', not ''"),
])
def test_an_energy_group_with_a_wrong_attribute_fails(tmp_path, key, value, message):
    def change(record):
        record["pins"]["X"]["internal_power"][0][key] = value

    failures = check(tmp_path, build_tree(tmp_path, energy=True, record_hook=change))
    assert failures == [f"{arc_key(CORNER, CELL, 'A-X')}: {message}"]


def test_an_energy_group_on_a_pin_without_its_arc_fails(tmp_path):
    def keep(record):
        power = copy.deepcopy(record["pins"]["X"]["internal_power"][0])
        record["pins"]["X"]["internal_power"].append(dict(power, related_pin="SLEEP"))

    pending = build_tree(tmp_path, energy=True, left_out=["SLEEP-X"], record_hook=keep,
                         rows=f"{arc_key(CORNER, CELL, 'SLEEP-X')}  left out, 6%\n")
    assert check(tmp_path, pending) == [f"{CELL}: internal_power group from SLEEP to X, but "
                                        "no written arc"]


def test_a_left_out_energy_group_needs_a_real_miss(tmp_path):
    pending = build_tree(tmp_path, energy=True,
                         record_hook=lambda r: r["pins"]["X"]["internal_power"].pop(0),
                         rows=f"energy:{CORNER}  A-X is left out\n")
    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    entry = {"cell": CELL, "arc": "A-X", "group": "internal_power", "table": "rise_power",
             "worst_ratio": 1.01}
    omitted.write_text(json.dumps([entry]))
    assert check(tmp_path, pending) == []
    omitted.write_text(json.dumps([dict(entry, worst_ratio=0.99)]))
    assert check(tmp_path, pending) == [f"{arc_key(CORNER, CELL, 'A-X')}: internal_power left "
                                        "out at 0.990 of the bound"]


def test_a_written_energy_group_that_is_left_out_fails(tmp_path):
    pending = build_tree(tmp_path, energy=True)
    (tmp_path / "lib" / CORNER / "omitted.json").write_text(json.dumps([
        {"cell": CELL, "arc": "SLEEP-X", "group": "internal_power", "table": "fall_power",
         "worst_ratio": 1.3}]))
    assert check(tmp_path, pending) == [f"{arc_key(CORNER, CELL, 'SLEEP-X')}: internal_power "
                                        "written, but omitted.json leaves it out"]


def test_an_energy_group_without_its_fit_entry_fails(tmp_path):
    pending = build_tree(tmp_path, energy=True)
    path = tmp_path / CORNER / "fit" / f"{CELL}.A-X.json"
    result = json.loads(path.read_text())
    result["energy"]["rise_power"].pop("process")
    path.write_text(json.dumps(result))
    failures = check(tmp_path, pending)
    assert len(failures) == 1 and "internal_power cannot be judged: rise_power:" in failures[0]


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_or_garbled_inputs_fail(tmp_path):
    pending = build_tree(tmp_path)
    (tmp_path / CORNER / "fit" / f"{CELL}.A-X.json").unlink()
    assert any("fit file" in f for f in check(tmp_path, pending))

    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    omitted.write_text("[{")
    with pytest.raises(CheckError, match="garbled"):
        check(tmp_path, pending)
    omitted.write_text('{"cell": 1}')
    with pytest.raises(CheckError, match="garbled"):
        check(tmp_path, pending)
    omitted.unlink()
    with pytest.raises(CheckError, match="missing"):
        check(tmp_path, pending)
    with pytest.raises(CheckError, match="missing"):
        check(tmp_path, tmp_path / "nothing")
    pending.write_text("key_without_reason\n")
    with pytest.raises(CheckError, match="key and a reason"):
        pending_rows(pending)


def test_a_garbled_library_fails(tmp_path):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, "timing () {", "timing () {{")
    with pytest.raises(CheckError, match="does not parse"):
        check(tmp_path, pending)


def test_a_library_cell_outside_the_list_fails(tmp_path):
    pending = build_tree(tmp_path)
    edit_library(tmp_path, f'cell ("{CELL}")', 'cell ("chelm_test__other_1")')
    failures = check(tmp_path, pending)
    assert any("chelm_test__other_1 is not a built cell" in f for f in failures)


# ----------------------------------------------------------------------------
# Latch group and constraint groups of a written cell
# ----------------------------------------------------------------------------
def _written_latch(tmp_path, change=None):
    """The made-up latch of test_liberty written and read back, its constraint groups
    by key, and a measured record that agrees with it."""
    from chelm.checks import _read_library
    from chelm.liberty import CONSTRAINT_TYPES, _text
    from test_liberty import _latch, _library
    record = _latch()
    measured = {"cell": record["cell"], "partial": False, "rounds": 4, "offsets": 8, "swing": 0.1,
                "degrade": 0.1, "constraints": []}
    for pin in ("D", "G"):
        for group in record["pins"][pin]["constraints"]:
            entry = dict(copy.deepcopy(group), pin=pin, resolution=0.0007,
                         points=[{"value": 0.1}])
            measured["constraints"].append(entry)
    if change:
        change(record)
    path = write_cell(tmp_path / "latch.lib", _library([record]), cell_group(record))
    group = _read_library(path)[record["cell"]]
    written = {(_text(pin.args[0]), _text(t["related_pin"]), _text(t["timing_type"])): t
               for pin in group.get_groups("pin") for t in pin.get_groups("timing")
               if _text(t["timing_type"]) in CONSTRAINT_TYPES}
    record_path = tmp_path / "latch.constraints.json"
    record_path.write_text(json.dumps(measured))
    return group, written, record_path


LATCH = {"enable": "G", "data_in": "D"}


def test_a_written_latch_that_agrees_passes(tmp_path):
    group, written, path = _written_latch(tmp_path)
    assert _latch_faults("chelm_test__latch_1", group, written, LATCH, path) == []


@pytest.mark.parametrize("change, message", [
    (lambda r: r["pins"]["D"]["constraints"].pop(1), "hold_falling of D against G is not written"),
    (lambda r: r["pins"]["G"].pop("constraints"), "min_pulse_width of G against G is not"),
    (lambda r: r["pins"]["D"]["constraints"][0]["fall_constraint"][2].__setitem__(1, 0.5),
     "setup_falling fall_constraint of D differs"),
    (lambda r: r["pins"]["D"]["constraints"][1].pop("rise_constraint"),
     "hold_falling of D has no rise_constraint"),
    (lambda r: r.pop("latch"), "0 latch groups"),
    (lambda r: r["latch"].update(data_in="G", enable="D"), "latch group enable D"),
])
def test_a_written_latch_that_disagrees_fails(tmp_path, change, message):
    group, written, path = _written_latch(tmp_path, change)
    faults = _latch_faults("chelm_test__latch_1", group, written, LATCH, path)
    assert any(message in fault for fault in faults), faults


def test_a_missing_or_garbled_constraint_record_fails(tmp_path):
    group, written, path = _written_latch(tmp_path)
    path.write_text("{garbled")
    assert "is garbled" in _latch_faults("chelm_test__latch_1", group, written, LATCH, path)[0]
    path.unlink()
    assert "is missing" in _latch_faults("chelm_test__latch_1", group, written, LATCH, path)[0]


def test_latch_groups_where_discovery_found_no_latch_fail(tmp_path):
    group, written, path = _written_latch(tmp_path)
    faults = _latch_faults("chelm_test__latch_1", group, written, None, path)
    assert faults[0] == "chelm_test__latch_1: a latch group, but discovery found no latch"
    assert len(faults) == 4


def test_constraint_groups_ask_no_max_capacitance_of_an_input(tmp_path):
    from chelm.checks import _max_capacitance_fault
    group, _, _ = _written_latch(tmp_path)
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    assert [_max_capacitance_fault(pins[name]) for name in ("D", "G", "Q")] == [None] * 3
    group, _, _ = _written_latch(tmp_path, lambda r: r["pins"]["G"].update(max_capacitance=0.1))
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    assert _max_capacitance_fault(pins["G"]) == "max_capacitance 0.1 pF is written, but no arc"


# ----------------------------------------------------------------------------
# Input pin energy of a written cell
# ----------------------------------------------------------------------------
def _input_energy(tmp_path, monkeypatch, change=None, record_change=None):
    """The made-up inverter with SLEEP's input energy written and read back, and the
    faults against a measured record that agrees unless changed."""
    from chelm import checks
    from chelm.checks import _input_energy_faults, _read_library
    from test_liberty import _library, _powered
    record = _powered()
    expected = {"A": [], "SLEEP": copy.deepcopy(record["pins"]["SLEEP"]["internal_power"])}
    if change:
        change(record)
    if record_change:
        record_change(expected)
    path = write_cell(tmp_path / "inv.lib", _library([record]), cell_group(record))
    group = _read_library(path)[record["cell"]]
    monkeypatch.setattr(checks, "input_power", lambda build, corner, data: expected)
    data = {"inputs": ["A", "SLEEP"]}
    return _input_energy_faults(record["cell"], group, data, tmp_path, CORNER)


def test_input_energy_that_agrees_passes(tmp_path, monkeypatch):
    assert _input_energy(tmp_path, monkeypatch) == []


@pytest.mark.parametrize("change, record_change, message", [
    (lambda r: r["pins"]["SLEEP"].pop("internal_power"), None,
     "pin SLEEP: 0 internal_power groups, the measured record gives 1"),
    (lambda r: r["pins"]["A"].update(internal_power=copy.deepcopy(
        r["pins"]["SLEEP"]["internal_power"])), None,
     "pin A: 1 internal_power groups, the measured record gives 0"),
    (lambda r: r["pins"]["SLEEP"]["internal_power"][0]["fall_power"].__setitem__(2, 0.002),
     None, "pin SLEEP: internal_power fall_power differs"),
    (None, lambda e: e["SLEEP"][0].update(when="!A"), "internal_power when 'A', measured in '!A'"),
])
def test_input_energy_that_disagrees_fails(tmp_path, monkeypatch, change, record_change,
                                          message):
    faults = _input_energy(tmp_path, monkeypatch, change, record_change)
    assert any(message in fault for fault in faults), faults


def test_a_missing_input_energy_record_fails(tmp_path, monkeypatch):
    from chelm import checks
    from chelm.checks import _input_energy_faults
    from chelm.pin_energy import PinEnergyError

    def missing(build, corner, data):
        raise PinEnergyError("pin energy record x.pin_energy.json is missing")
    monkeypatch.setattr(checks, "input_power", missing)
    assert _input_energy_faults("c", None, {"inputs": []}, tmp_path, CORNER) == [
        "c: pin energy record x.pin_energy.json is missing"]


@pytest.mark.parametrize("off, close", [(0.5e-6, True), (2e-6, False)])
def test_an_energy_table_is_read_back_to_seven_digits_of_its_largest_value(off, close):
    from chelm.checks import _close
    expected = [[-0.0017, 3.28e-5], [0.0021, -0.0009]]
    written = [[-0.0017, 3.28e-5 + off * 0.0021], [0.0021, -0.0009]]
    assert _close(written, expected, table_scale=True) == close
    # entry by entry, the entry near zero would fail at either
    assert not _close(written, expected)
