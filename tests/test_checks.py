# ----------------------------------------------------------------------------
# test_checks.py  The written library against fits, left-out and pending lists
# ----------------------------------------------------------------------------
import json

import pytest

from chelm.checks import CheckError, arc_key, check_capacitance, check_written, pending_rows
from chelm.fit import fit_plain
from chelm.kit import Kit, KitLiberty, corner_of
from chelm.liberty import cell_group, library_group, merge, table_shapes, write_cell
from chelm.library import arc_timing
from chelm.points import sobol_points
from chelm.records import write_rows

from test_fit import LOADS, PHYSICS, SLEWS, lecture, rows_from

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ARCS = [
    {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
     "timing_type": "combinational", "when": "!SLEEP", "sdf_cond": "SLEEP == 1'b0"},
    {"related_pin": "SLEEP", "pin": "X", "timing_sense": "positive_unate",
     "timing_type": "combinational", "when": "!A", "sdf_cond": "A == 1'b0"},
]
CELLS = [{"cell": CELL, "arcs": ARCS}]
STATES = [{"when": "!A&!SLEEP", "power_nw": 0.0123}, {"when": "!A&SLEEP", "power_nw": 0.0045},
          {"when": "A&!SLEEP", "power_nw": 0.0031}, {"when": "A&SLEEP", "power_nw": 0.0052}]
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def grids(cell, related_pin, pin):
    return SLEWS, LOADS


def slower(slew, load):
    return 1.3 * lecture(slew, load)


def build_tree(tmp_path, left_out=(), rows="", leakage_out=False, record_hook=None):
    """Samples, fit files, leakage fit, a written library, omitted.json and a pending list."""
    timing, omitted = [], []
    for arc, function in zip(ARCS, (lecture, slower)):
        name = f"{arc['related_pin']}-{arc['pin']}"
        samples = rows_from(function, sobol_points(SLEWS, LOADS))
        write_rows(tmp_path / CORNER / "samples" / f"{CELL}.{name}.csv", samples)
        result = fit_plain(samples, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
        result.update({"cell": CELL, "arc": name, "corner": CORNER})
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
    (tmp_path / CORNER / "fit" / "leakage.json").write_text(
        json.dumps({"corner": CORNER, "states": {CELL: STATES}}))

    record = {"cell": CELL, "area": 6.256, "pg_pins": PG_PINS, "pins": {
        pin: {"direction": "input", "capacitance": 0.0017, "related_power_pin": "VPWR",
              "related_ground_pin": "VGND"} for pin in ("A", "SLEEP")}}
    record["pins"]["X"] = {"direction": "output", "function": "(A) | (SLEEP)",
                           "related_power_pin": "VPWR", "related_ground_pin": "VGND",
                           "timing": timing}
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
    pending.write_text(f"energy:{CORNER}  no internal_power yet\n" + rows)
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
                         + [f"{1.08 * lecture(slew, load)}"] * 4))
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
    assert check(tmp_path, pending) == [f"energy:{CORNER}: {CELL} written without "
                                        f"internal_power, and not in {pending}"]

    pending.write_text(f"energy:{CORNER}  no internal_power yet\n")
    edit_library(tmp_path, 'direction : output;',
                 'direction : output;\n      internal_power () {\n        related_pin : "A";\n'
                 '      }')
    assert check(tmp_path, pending) == [f"energy:{CORNER}: every written cell has "
                                        f"internal_power, but the row is still in {pending}"]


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
