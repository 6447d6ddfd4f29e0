# ----------------------------------------------------------------------------
# test_checks.py  Written arcs against held-out errors and the pending list
# ----------------------------------------------------------------------------
import json

import pytest

from chelm.checks import CheckError, arc_key, check_written, pending_rows

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CELLS = [{"cell": CELL, "arcs": [{"related_pin": "A", "pin": "X"},
                                 {"related_pin": "SLEEP", "pin": "X"}]}]


def build_tree(tmp_path, ratios: dict, omitted: list, rows: str):
    for arc, ratio in ratios.items():
        path = tmp_path / CORNER / "fit" / f"{CELL}.{arc}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"held_out_worst_ratio": ratio}))
    lib = tmp_path / "lib" / CORNER
    lib.mkdir(parents=True, exist_ok=True)
    (lib / "omitted.json").write_text(json.dumps([{"cell": CELL, "arc": a} for a in omitted]))
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return pending


def test_clean_tree_passes(tmp_path):
    pending = build_tree(tmp_path, {"A-X": 1.2, "SLEEP-X": 0.7}, ["A-X"],
                         f"{arc_key(CORNER, CELL, 'A-X')}  left out, 9.8%\n")
    assert check_written(CELLS, CORNER, tmp_path, pending) == []


def test_written_arc_just_past_the_bound_fails(tmp_path):
    pending = build_tree(tmp_path, {"A-X": 0.99, "SLEEP-X": 1.001}, [], "")
    failures = check_written(CELLS, CORNER, tmp_path, pending)
    assert len(failures) == 1 and "SLEEP-X: written with held-out worst 1.001" in failures[0]


def test_left_out_arc_without_a_pending_row_fails(tmp_path):
    pending = build_tree(tmp_path, {"A-X": 1.2, "SLEEP-X": 0.7}, ["A-X"], "")
    assert any("not in" in f for f in check_written(CELLS, CORNER, tmp_path, pending))


def test_pending_row_of_a_written_arc_fails(tmp_path):
    pending = build_tree(tmp_path, {"A-X": 0.5, "SLEEP-X": 0.7}, [],
                         f"{arc_key(CORNER, CELL, 'A-X')}  stale row\n")
    assert any("still in" in f for f in check_written(CELLS, CORNER, tmp_path, pending))


def test_missing_or_garbled_inputs_fail(tmp_path):
    pending = build_tree(tmp_path, {"A-X": 0.5}, [], "")
    assert any("fit file" in f for f in check_written(CELLS, CORNER, tmp_path, pending))
    (tmp_path / "lib" / CORNER / "omitted.json").write_text("[{")
    with pytest.raises(CheckError, match="garbled"):
        check_written(CELLS, CORNER, tmp_path, pending)
    with pytest.raises(CheckError, match="missing"):
        check_written(CELLS, CORNER, tmp_path, tmp_path / "nothing")
    pending.write_text("key_without_reason\n")
    with pytest.raises(CheckError, match="key and a reason"):
        pending_rows(pending)


def test_a_cell_with_every_arc_left_out_needs_its_own_row(tmp_path):
    rows = "".join(f"{arc_key(CORNER, CELL, a)}  left out\n" for a in ("A-X", "SLEEP-X"))
    pending = build_tree(tmp_path, {"A-X": 1.2, "SLEEP-X": 1.3}, ["A-X", "SLEEP-X"], rows)
    assert any("so the cell is" in f for f in check_written(CELLS, CORNER, tmp_path, pending))
    pending.write_text(rows + f"cell:{CELL}/{CORNER}  left out\n")
    assert check_written(CELLS, CORNER, tmp_path, pending) == []


def test_left_out_leakage_needs_its_row_and_a_written_one_none(tmp_path):
    rows = f"{arc_key(CORNER, CELL, 'A-X')}  left out\n"
    pending = build_tree(tmp_path, {"A-X": 1.2, "SLEEP-X": 0.7}, ["A-X"], rows)
    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    omitted.write_text(json.dumps([{"cell": CELL, "arc": "A-X"}, {"cell": CELL, "arc": "leakage"}]))
    assert any("leakage groups left out" in f for f in check_written(CELLS, CORNER, tmp_path, pending))
    pending.write_text(rows + f"leakage:{CELL}/{CORNER}  left out\n")
    assert check_written(CELLS, CORNER, tmp_path, pending) == []
    omitted.write_text(json.dumps([{"cell": CELL, "arc": "A-X"}]))
    assert any("still in" in f for f in check_written(CELLS, CORNER, tmp_path, pending))


def test_an_arc_left_out_by_refinement_may_have_met_its_bound(tmp_path):
    rows = f"{arc_key(CORNER, CELL, 'SLEEP-X')}  no table follows the model\n"
    pending = build_tree(tmp_path, {"A-X": 0.5, "SLEEP-X": 0.7}, [], rows)
    omitted = tmp_path / "lib" / CORNER / "omitted.json"
    omitted.write_text(json.dumps([{"cell": CELL, "arc": "SLEEP-X", "table": "refine"}]))
    assert check_written(CELLS, CORNER, tmp_path, pending) == []
    omitted.write_text(json.dumps([{"cell": CELL, "arc": "SLEEP-X", "table": "cell_rise"}]))
    assert any("left out with held-out worst 0.700" in f
               for f in check_written(CELLS, CORNER, tmp_path, pending))
