# ----------------------------------------------------------------------------
# test_netlist.py  Netlist reader, unit suffixes and finger merging
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from chelm.kit import Kit, KitError
from chelm.netlist import NetlistError, merge_fingers, micrometres, read_subckt, spice_number

CASES = Path(__file__).parent / "cases" / "netlists"

KIT_CELLS = ["lpflow_clkinvkapwr_2", "lpflow_inputiso1p_1", "lpflow_inputiso0n_1",
             "lpflow_isobufsrc_4", "lpflow_clkbufkapwr_8", "lpflow_inputisolatch_1"]


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("1e+06u", 1.0), ("420000u", 0.42), ("0.42", 0.42), ("1.5u", 1.5e-6), ("650n", 6.5e-7),
    ("2meg", 2e6), ("3k", 3e3), ("5f", 5e-15), ("7p", 7e-12), ("1g", 1e9), ("1t", 1e12),
    ("4m", 4e-3), ("1.5um", 1.5e-6), ("-2.5e-3", -2.5e-3),
])
def test_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_metres_and_scaled_micrometres():
    assert micrometres(0.00099) == pytest.approx(990.0)
    assert micrometres(0.00101) == pytest.approx(0.00101)
    assert micrometres(1.5e-6) == pytest.approx(1.5)
    assert micrometres(0.65) == pytest.approx(0.65)


def test_garbled_number():
    with pytest.raises(ValueError, match="'1.2.3u' is not a number"):
        spice_number("1.2.3u")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_continuations_comments_and_units():
    subckt = read_subckt(CASES / "continuation.spice", "nand2")
    assert subckt.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    by_name = {device.name: device for device in subckt.devices}
    assert list(by_name) == ["MP0", "X1", "x2", "X3"]

    assert (by_name["MP0"].w, by_name["MP0"].l) == pytest.approx((1.5, 0.15))
    assert (by_name["X1"].drain, by_name["X1"].gate, by_name["X1"].source, by_name["X1"].bulk) == \
        ("VPWR", "B", "Y", "VPB")
    assert (by_name["X1"].w, by_name["X1"].l) == pytest.approx((1.0, 0.15))
    assert by_name["X1"].kind == "pfet"
    assert (by_name["x2"].w, by_name["x2"].m) == pytest.approx((0.65, 2))
    assert (by_name["X3"].w, by_name["X3"].l, by_name["X3"].m) == pytest.approx((0.65, 0.15, 3))
    assert by_name["X3"].kind == "nfet"


def test_text_input_and_case_of_keywords():
    text = (".SUBCKT Inv A Y VGND VPWR\nM1 Y A VGND VGND nfet_test W=1u L=0.15u\n"
            "M2 Y A VPWR VPWR pfet_test W=2u L=0.15u\n.ENDS\n")
    subckt = read_subckt(text, "inv")
    assert [device.w for device in subckt.devices] == pytest.approx([1.0, 2.0])


def test_too_few_nodes():
    with pytest.raises(NetlistError, match=r"short_line.spice:6: .*found 4 fields.*X1 Y A VGND"):
        read_subckt(CASES / "short_line.spice", "inv")


def test_width_not_a_number():
    with pytest.raises(NetlistError, match=r"bad_width.spice:6: W=wide is not a number: X1 "):
        read_subckt(CASES / "bad_width.spice", "inv")


def test_unknown_model_kind():
    with pytest.raises(NetlistError, match=r"bad_model.spice:6: unknown model kind 'sky130_fd_pr__res_generic_po'"):
        read_subckt(CASES / "bad_model.spice", "inv")


def test_missing_cell():
    with pytest.raises(NetlistError, match=r"continuation.spice: cell nor3 is not in the netlist"):
        read_subckt(CASES / "continuation.spice", "nor3")


def test_missing_ends():
    with pytest.raises(NetlistError, match=r"no_ends.spice:4: cell inv has no .ends"):
        read_subckt(CASES / "no_ends.spice", "inv")


@pytest.mark.parametrize("case, line, card", [
    ("param_inside",   6, ".param wn=420000u"),
    ("include_inside", 5, '.include "inv_sizes.spice"'),
])
def test_dot_card_inside_cell(case, line, card):
    message = f"{case}.spice:{line}: {card.split()[0]} card inside inv: {card}"
    with pytest.raises(NetlistError, match=re.escape(message) + "$"):
        read_subckt(CASES / f"{case}.spice", "inv")


def test_dot_cards_outside_cell():
    subckt = read_subckt(CASES / "cards_outside.spice", "inv")
    assert [device.name for device in subckt.devices] == ["X0", "X1"]


def test_kit_lpflow_cells_hold_no_dot_cards():
    kit = Kit()
    for cell in KIT_CELLS:
        assert read_subckt(kit.spice, kit.cell_name(cell)).devices


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        read_subckt(tmp_path / "absent.spice", "inv")


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------
def test_fingers_merge_in_either_order_and_not_across_length():
    subckt = read_subckt(CASES / "fingers.spice", "inv4")
    assert len(subckt.devices) == 5
    merged = {device.name: device for device in merge_fingers(subckt.devices)}
    assert list(merged) == ["X0", "X2", "X3"]
    assert merged["X0"].fingers == ("X0", "X1")
    assert merged["X0"].w == pytest.approx(2.0)
    assert merged["X2"].fingers == ("X2",)
    assert merged["X2"].l == pytest.approx(0.3)
    assert merged["X3"].fingers == ("X3", "X4")
    assert merged["X3"].w == pytest.approx(0.42 + 2 * 0.42)
    assert merged["X3"].m == 1.0


def test_kit_fingers_of_isobufsrc_4():
    kit = Kit()
    subckt = read_subckt(kit.spice, "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    merged = {device.name: device for device in merge_fingers(subckt.devices)}
    assert merged["X2"].fingers == ("X2", "X3", "X6", "X7")
    assert merged["X2"].w == pytest.approx(4.0)
    assert merged["X9"].fingers == ("X9", "X12", "X16", "X17")
    assert len(merged) == 6
