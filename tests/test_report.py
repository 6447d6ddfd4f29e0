# ----------------------------------------------------------------------------
# test_report.py  Discovered arcs against the kit's Liberty
# ----------------------------------------------------------------------------
import pytest

from chelm.kit import Kit, KitError, KitLiberty
from chelm.report import arc_differences, discovered_groups, latch_differences

A_X = {"pin": "X", "related_pin": "A", "timing_sense": "positive_unate",
       "timing_type": "combinational", "when": "!SLEEP"}
SLEEP_X = {"pin": "X", "related_pin": "SLEEP", "timing_sense": "positive_unate",
           "timing_type": "combinational", "when": "!A"}


def test_equal_arcs_but_for_when():
    kit = [dict(A_X, when=""), dict(SLEEP_X, when="")]
    lines = arc_differences([A_X, SLEEP_X], kit)
    assert lines == ["A to X (combinational): when is '!SLEEP' here and '' in the kit",
                     "SLEEP to X (combinational): when is '!A' here and '' in the kit"]


def test_missing_arcs_in_either_direction():
    assert arc_differences([A_X], [A_X, SLEEP_X]) == [
        "SLEEP to X (combinational): in the kit, not discovered"]
    assert arc_differences([A_X, SLEEP_X], [A_X]) == [
        "SLEEP to X (combinational): discovered, not in the kit"]


def test_flipped_sense_is_listed():
    flipped = dict(SLEEP_X, timing_sense="negative_unate")
    assert arc_differences([A_X, flipped], [A_X, SLEEP_X]) == [
        "SLEEP to X (combinational): timing_sense is 'negative_unate' here and "
        "'positive_unate' in the kit"]


def test_kit_arcs_of_a_cell_and_a_missing_cell():
    kit = Kit()
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    arcs = liberty.arcs(kit.cell_name("lpflow_isobufsrc_4"))
    senses = {a["related_pin"]: a["timing_sense"] for a in arcs}
    assert senses == {"A": "positive_unate", "SLEEP": "negative_unate"}
    with pytest.raises(KitError, match="not in the kit Liberty"):
        liberty.arcs("sky130_fd_sc_hd__nocell_1")


# ----------------------------------------------------------------------------
# Latch group and constraints
# ----------------------------------------------------------------------------
LATCH = {"data_in": "D", "enable": "SLEEP_B", "enable_level": 1,
         "constraints": [{"pin": "D", "related_pin": "SLEEP_B", "timing_type": "setup_falling"},
                         {"pin": "D", "related_pin": "SLEEP_B", "timing_type": "hold_falling"}]}
KIT_LATCH = {"names": ["IQ", "IQ_N"], "data_in": "D", "enable": "SLEEP_B"}


def test_latch_group_alike_and_unlike():
    assert latch_differences(LATCH, KIT_LATCH) == []
    assert latch_differences(dict(LATCH, enable="D"), KIT_LATCH) == [
        "latch group: enable is 'D' here and 'SLEEP_B' in the kit"]
    assert latch_differences(LATCH, None) == ["latch group: discovered, not in the kit"]
    assert latch_differences(None, KIT_LATCH) == ["latch group: in the kit, not discovered"]
    assert latch_differences(None, None) == []


def test_a_missing_constraint_is_listed():
    data = {"arcs": [A_X], "latch": LATCH}
    kit = [A_X, {"pin": "D", "related_pin": "SLEEP_B", "timing_sense": "",
                 "timing_type": "setup_falling", "when": ""}]
    assert arc_differences(discovered_groups(data), kit) == [
        "SLEEP_B to D (hold_falling): discovered, not in the kit"]


def test_kit_latch_group():
    kit = Kit()
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    assert liberty.latch(kit.cell_name("lpflow_inputisolatch_1")) == KIT_LATCH
    assert liberty.latch(kit.cell_name("lpflow_isobufsrc_4")) is None


def test_a_kit_latch_without_enable_fails():
    text = ('library (x) {\n cell ("c") {\n  latch ("IQ","IQ_N") {\n   data_in : "D";\n  }\n'
            ' }\n}\n')
    # the reader of a whole file needs a header, so the cell text is set directly
    liberty = object.__new__(KitLiberty)
    liberty.text = text
    with pytest.raises(KitError, match="lacks data_in or enable"):
        liberty.latch("c")
