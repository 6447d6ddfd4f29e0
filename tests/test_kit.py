# ----------------------------------------------------------------------------
# test_kit.py  Kit Liberty header, grids, tables and leakage, LEF area
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from chelm.kit import Kit, KitError, KitLiberty, lef_area, model_files

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
DERATE_HALF = Path(__file__).parent / "cases" / "liberty" / "derate_half.lib"


def test_grids_of_one_cell_differ_by_corner():
    kit = Kit()
    typical = KitLiberty(kit.liberty("tt_025C_1v80")).grids(CELL, "A", "X")
    slow = KitLiberty(kit.liberty("ss_100C_1v60")).grids(CELL, "A", "X")
    fast = KitLiberty(kit.liberty("ff_n40C_1v95")).grids(CELL, "A", "X")
    for slews, loads in (typical, slow, fast):
        assert slews == sorted(slews) and loads == sorted(loads) and len(slews) >= 7
    assert max(slow[0]) > max(typical[0])
    assert typical != fast


def test_header_thresholds_and_a_missing_corner_or_arc():
    kit = Kit()
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    assert liberty.number("input_threshold_pct_rise") == 50
    assert liberty.number("slew_upper_threshold_pct_fall") == 80
    assert liberty.voltage_map["KAPWR"] == pytest.approx(1.8)
    with pytest.raises(KitError, match="no Liberty"):
        kit.liberty("tt_nocorner")
    with pytest.raises(KitError, match="no delay table"):
        liberty.grids(CELL, "X", "A")


def test_lef_area_and_model_files():
    kit = Kit()
    assert lef_area(kit.lef, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2") == pytest.approx(5.0048)
    with pytest.raises(KitError):
        lef_area(kit.lef, "sky130_fd_sc_hd__nocell_1")
    files = model_files(kit.models, "tt")
    assert any(path.name == "tt.spice" for path in files)
    with pytest.raises(KitError, match="no section"):
        model_files(kit.models, "nosection")


def test_a_kit_with_a_slew_derate_of_one_half_is_refused():
    with pytest.raises(KitError, match=re.escape(f"{DERATE_HALF}: slew_derate_from_library "
                                                 "is 0.5000000000")):
        KitLiberty(DERATE_HALF)


@pytest.mark.parametrize("value, refused", [
    ("1.0000000000", None), ("1", None),
    ("0.999", "slew_derate_from_library is 0.999;"),
    ("1.001", "slew_derate_from_library is 1.001;"),
    ("half", "slew_derate_from_library 'half' is not a number"),
])
def test_the_slew_derate_just_either_side_of_one(tmp_path, value, refused):
    path = tmp_path / "derate.lib"
    path.write_text(DERATE_HALF.read_text().replace(
        "slew_derate_from_library : 0.5000000000", f"slew_derate_from_library : {value}"))
    if refused is None:
        assert KitLiberty(path).number("slew_derate_from_library") == 1.0
        return
    with pytest.raises(KitError, match=re.escape(f"{path}: {refused}")):
        KitLiberty(path)


def test_the_kit_corners_have_a_slew_derate_of_one():
    kit = Kit()
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        assert KitLiberty(kit.liberty(corner)).number("slew_derate_from_library") == 1.0


# ----------------------------------------------------------------------------
# Table values and leakage states
# ----------------------------------------------------------------------------
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def one_cell_copy(tmp_path: Path, change) -> KitLiberty:
    """The tt header and the inverter alone, its text passed through change."""
    text = Path(Kit().liberty("tt_025C_1v80")).read_text()
    start = text.index(f'cell ("{INVERTER}")')
    depth, end = 0, None
    for i in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            end = i + 1
            break
    path = tmp_path / "one_cell.lib"
    path.write_text(text[:text.index("cell (")] + change(text[start:end]) + "\n}\n")
    return KitLiberty(path)


def test_table_values_of_the_inverter():
    liberty = KitLiberty(Kit().liberty("tt_025C_1v80"))
    slews, loads, rows = liberty.table(INVERTER, "A", "Y", "cell_fall")
    assert (slews[0], loads[0]) == (0.01, 0.0005)
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
    assert rows[0][0] == 0.019838
    assert liberty.table(INVERTER, "A", "Y", "cell_rise")[2][0][0] == pytest.approx(0.0169584)
    with pytest.raises(KitError, match="no rise_power table"):
        liberty.table(INVERTER, "A", "Y", "rise_power")


def test_a_short_row_of_values_or_a_garbled_leakage_value_fails(tmp_path):
    short = one_cell_copy(tmp_path, lambda text: text.replace(
        '"0.0169584000, ', '"', 1))
    with pytest.raises(KitError, match="values are not 7 rows of 7"):
        short.table(INVERTER, "A", "Y", "cell_rise")
    assert short.grids(INVERTER, "A", "Y")[0][0] == 0.01
    garbled = one_cell_copy(tmp_path, lambda text: text.replace("8.442984100", "high"))
    assert garbled.leakage(INVERTER)[0] == ("A", 0.0071803)
    garbled = one_cell_copy(tmp_path, lambda text: text.replace("0.0071803000", "high"))
    with pytest.raises(KitError, match="value 'high' is not a number"):
        garbled.leakage(INVERTER)
