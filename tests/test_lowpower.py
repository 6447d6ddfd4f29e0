# ----------------------------------------------------------------------------
# test_lowpower.py  Rails, clamps, power-down, bias and their attributes
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from chelm.discover import discover
from chelm.kit import Kit, KitLiberty, subckt_text
from chelm.lowpower import (DeclarationError, attributes, power_down_function,
                            read_isolation)
from chelm.report import ATTRIBUTES, attribute_differences
from chelm.stages import DiscoveryError
from chelm.toggle import ToggleError, same_function

CORNER = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"
DECLARED = {"lpflow_inputiso1p_1": "SLEEP", "lpflow_inputiso0n_1": "SLEEP_B",
            "lpflow_isobufsrc_4": "SLEEP", "lpflow_inputisolatch_1": "SLEEP_B",
            "lpflow_inputiso1n_1": "SLEEP_B", "lpflow_inputiso0p_1": "SLEEP"}


def found(tmp_path, cell, isolation=DECLARED, edit=None):
    """Discovery of a kit cell, or of its netlist copy after edit(text)."""
    kit = Kit()
    if edit:
        copy = tmp_path / "netlists" / f"{PREFIX}{cell}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(edit(subckt_text(kit.spice.read_text(), PREFIX + cell)))
    return discover(cell, tmp_path, kit, isolation)


def swap(old, new, count=1):
    def edit(text):
        assert text.count(old) >= count, old
        return text.replace(old, new, count)
    return edit


# ----------------------------------------------------------------------------
# Clamps of declared enables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, enable, level, clamp", [
    ("lpflow_inputiso1p_1",    "SLEEP",   1, "1"),
    ("lpflow_inputiso0n_1",    "SLEEP_B", 0, "0"),
    ("lpflow_isobufsrc_4",     "SLEEP",   1, "0"),
    ("lpflow_inputiso1n_1",    "SLEEP_B", 0, "1"),
    ("lpflow_inputiso0p_1",    "SLEEP",   1, "0"),
    ("lpflow_inputisolatch_1", "SLEEP_B", 0, "hold"),
])
def test_each_level_and_clamp_of_a_declared_enable(tmp_path, cell, enable, level, clamp):
    record = found(tmp_path, cell)["lowpower"]["isolation"]
    output = "Q" if "latch" in cell else "X"
    assert (record["enable"], record["level"], record["clamp"]) == (enable, level,
                                                                    {output: clamp})
    assert enable not in record["data"] and len(record["data"]) == 1


@pytest.mark.parametrize("order", ["A SLEEP", "SLEEP A"])
def test_the_enable_is_found_whichever_port_comes_first(tmp_path, order):
    data = found(tmp_path, "lpflow_inputiso1p_1",
                 edit=swap("lpflow_inputiso1p_1 A SLEEP", f"lpflow_inputiso1p_1 {order}"))
    assert data["inputs"] == order.split()
    assert data["lowpower"]["isolation"]["level"] == 1
    assert data["lowpower"]["isolation"]["data"] == ["A"]


def test_the_declaration_decides_between_two_clamping_inputs(tmp_path):
    # A at 1 clamps X of an OR as SLEEP does, so the netlist cannot name the enable
    record = found(tmp_path, "lpflow_inputiso1p_1",
                   {"lpflow_inputiso1p_1": "A"})["lowpower"]["isolation"]
    assert (record["enable"], record["level"], record["clamp"]) == ("A", 1, {"X": "1"})


def test_an_undeclared_cell_gets_no_isolation_attributes(tmp_path):
    data = found(tmp_path, "lpflow_clkbufkapwr_8")
    assert data["lowpower"]["isolation"] is None
    written = attributes(data, 1.5)
    assert "is_isolation_cell" not in written["cell"]
    assert not any(key.startswith("isolation") for pin in written["pins"].values()
                   for key in pin)


def test_an_undeclared_and_gate_is_no_isolation_cell(tmp_path):
    data = found(tmp_path, "and2_1")
    assert data["lowpower"]["isolation"] is None
    assert attributes(data, 1.5)["cell"] == {}


@pytest.mark.parametrize("cell, enable, message", [
    ("lpflow_inputisolatch_1", "D", "no level of the declared isolation enable D"),
    ("lpflow_inputiso1p_1", "X", "enable X is not an input"),
    ("lpflow_clkinvkapwr_2", "A", "only input"),
])
def test_a_declared_pin_that_clamps_nothing_is_refused(tmp_path, cell, enable, message):
    with pytest.raises(DiscoveryError, match=f"{PREFIX}{cell}: .*{message}"):
        found(tmp_path, cell, {cell: enable})


# ----------------------------------------------------------------------------
# Rails, power-down and bias
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, output, expression, always_on", [
    ("lpflow_inputiso1p_1",    "X", "(!VPWR+VGND)",  False),
    ("lpflow_clkinvkapwr_2",   "Y", "(!KAPWR+VGND)", True),
    ("lpflow_clkbufkapwr_8",   "X", "(!KAPWR+VGND)", True),
    ("lpflow_inputisolatch_1", "Q", "(!VPWR+VGND)",  False),
])
def test_power_down_function_of_each_cell(tmp_path, cell, output, expression, always_on):
    record = found(tmp_path, cell)["lowpower"]
    assert record["outputs"][output]["power_down_function"] == expression
    assert record["always_on"] is always_on


def test_an_output_stage_moved_to_kapwr_changes_its_power_down_function(tmp_path):
    moved = swap("X5 VPWR a_68_297# X VPB", "X5 KAPWR a_68_297# X VPB")
    ports = swap("lpflow_inputiso1p_1 A SLEEP VGND", "lpflow_inputiso1p_1 A SLEEP KAPWR VGND")
    data = found(tmp_path, "lpflow_inputiso1p_1", edit=lambda text: moved(ports(text)))
    record = data["lowpower"]
    assert record["outputs"]["X"]["power"] == ["KAPWR"]
    assert record["outputs"]["X"]["power_down_function"] == "(!KAPWR+VGND)"
    assert record["always_on"] is True
    # the first stage stays on VPWR, and so does its bias
    assert record["related_bias_pin"] == {"KAPWR": "VPB", "VGND": "VNB", "VPWR": "VPB"}


def test_some_output_fingers_on_vpwr_give_the_parallel_form(tmp_path):
    fingers = swap("X7 X a_110_47# KAPWR VPB", "X7 X a_110_47# VPWR VPB")
    data = found(tmp_path, "lpflow_clkbufkapwr_8",
                 edit=lambda text: swap("X8 KAPWR a_110_47# X VPB",
                                        "X8 VPWR a_110_47# X VPB")(fingers(text)))
    record = data["lowpower"]["outputs"]["X"]
    assert record["power"] == ["KAPWR", "VPWR"]
    assert record["power_down_function"] == "((!KAPWR&!VPWR)+VGND)"
    assert same_function(record["power_down_function"], "(!VPWR&!KAPWR)+VGND")
    assert data["lowpower"]["always_on"] is False


def test_the_power_down_function_of_several_rails():
    assert power_down_function({"power": ["VPWR"], "ground": ["VGND"]}) == "(!VPWR+VGND)"
    assert power_down_function({"power": ["KAPWR", "VPWR"], "ground": ["VGND"]}) == \
        "((!KAPWR&!VPWR)+VGND)"
    assert power_down_function({"power": ["VPWR"], "ground": ["VGND", "VSS"]}) == \
        "(!VPWR+(VGND&VSS))"


@pytest.mark.parametrize("edit, net", [
    (swap("X5 VPWR a_68_297# X VPB", "X5 VPWRX a_68_297# X VPB"), "VPWRX"),
    (swap("X1 VGND a_68_297# X VNB", "X1 VGNDD a_68_297# X VNB"), "VGNDD"),
])
def test_a_garbled_rail_fails_discovery_with_the_cell_named(tmp_path, edit, net):
    with pytest.raises(DiscoveryError, match=f"{PREFIX}lpflow_inputiso1p_1: .*{net}.*not a pg "
                                             "pin"):
        found(tmp_path, "lpflow_inputiso1p_1", edit=edit)


def test_a_missing_rail_fails_discovery_with_the_cell_named(tmp_path):
    edit = swap("lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X",
                "lpflow_inputiso1p_1 A SLEEP VGND VNB VPB X")
    with pytest.raises(DiscoveryError, match=f"{PREFIX}lpflow_inputiso1p_1: .*no power rail"):
        found(tmp_path, "lpflow_inputiso1p_1", edit=edit)


def test_bias_pins_follow_the_bulks(tmp_path):
    assert found(tmp_path, "lpflow_clkinvkapwr_2")["lowpower"]["related_bias_pin"] == \
        {"KAPWR": "VPB", "VGND": "VNB"}
    # a second nwell under one pfet of VPWR
    well = swap("X0 a_150_297# SLEEP VPWR VPB", "X0 a_150_297# SLEEP VPWR VPB2")
    ports = swap("VPB VPWR X", "VPB VPB2 VPWR X")
    with pytest.raises(DiscoveryError, match="devices on VPWR have their bulks on VPB, VPB2"):
        found(tmp_path / "mixed", "lpflow_inputiso1p_1", edit=lambda text: ports(well(text)))


def test_discovery_prints_the_low_power_facts(tmp_path):
    from chelm.discover import format_report
    text = format_report(found(tmp_path, "lpflow_inputiso0n_1"))
    assert "  X       VPWR         VGND          (!VPWR+VGND)" in text
    assert "isolation: enable SLEEP_B asserted at 0 clamps X to 0, data A" in text
    text = format_report(found(tmp_path, "lpflow_clkbufkapwr_8"))
    assert "always_on: yes" in text and "isolation: none (not declared)" in text


# ----------------------------------------------------------------------------
# Declarations
# ----------------------------------------------------------------------------
def test_the_isolation_list_reads(tmp_path):
    assert read_isolation(Path("cells/isolation.txt")) == {
        f"{PREFIX}lpflow_inputiso1p_1": "SLEEP", f"{PREFIX}lpflow_inputiso0n_1": "SLEEP_B",
        f"{PREFIX}lpflow_isobufsrc_4": "SLEEP", f"{PREFIX}lpflow_inputisolatch_1": "SLEEP_B"}


@pytest.mark.parametrize("text, message", [
    ("lpflow_inputiso1p_1\n", "expected 'CELL ENABLE_PIN'"),
    ("lpflow_inputiso1p_1 SLEEP, A\n", "expected 'CELL ENABLE_PIN'"),
    ("lpflow_inputiso1p_1 SLEEP\nlpflow_inputiso1p_1 A\n", "declared twice"),
    (None, "missing"),
])
def test_a_garbled_or_missing_isolation_list_fails(tmp_path, text, message):
    path = tmp_path / "isolation.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DeclarationError, match=message):
        read_isolation(path)


# ----------------------------------------------------------------------------
# Attributes against the kit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit_text", ["(!VPWR + VGND)", "(!VPWR+VGND)", "VGND+!VPWR"])
def test_power_down_function_matches_as_a_boolean_function(kit_text):
    assert same_function("(!VPWR+VGND)", kit_text)


@pytest.mark.parametrize("other", ["(!KAPWR+VGND)", "(!VPWR)", "(!VPWR&VGND)",
                                   "((!VPWR&!KAPWR)+VGND)"])
def test_a_different_power_down_function_does_not_match(other):
    assert not same_function("(!VPWR+VGND)", other)


def test_a_garbled_expression_raises():
    with pytest.raises(ToggleError):
        same_function("(!VPWR+VGND", "(!VPWR+VGND)")


def test_and2_1_against_the_kit_text_with_spaces(tmp_path):
    data = found(tmp_path, "and2_1")
    liberty = KitLiberty(Kit().liberty(CORNER))
    kit = liberty.attributes(data["cell"], ATTRIBUTES)
    assert kit["pins"]["X"]["power_down_function"] == "(!VPWR + VGND)"
    assert attribute_differences(attributes(data, 1.5), kit) == [
        "pin X max_transition: '1.5' here, '1.5104930000' in the kit"]
    kit["pins"]["X"]["power_down_function"] = "(!KAPWR + VGND)"
    assert "pin X power_down_function: '(!VPWR+VGND)' here, '(!KAPWR + VGND)' in the kit" in \
        attribute_differences(attributes(data, 1.5), kit)


def test_attribute_differences_of_a_kapwr_cell(tmp_path):
    data = found(tmp_path, "lpflow_clkinvkapwr_2")
    kit = KitLiberty(Kit().liberty(CORNER)).attributes(data["cell"], ATTRIBUTES)
    assert attribute_differences(attributes(data, 1.5), kit) == [
        "pin Y max_transition: '1.5' here, '1.4985760000' in the kit",
        "pg_pin KAPWR related_bias_pin: 'VPB' here, none in the kit",
        "pg_pin VPWR related_bias_pin: none here, 'VPB' in the kit"]
    kit["cell"]["always_on"] = "false"
    assert "cell always_on: 'true' here, none in the kit" in \
        attribute_differences(attributes(data, 1.5), kit)


def test_isolation_attributes_of_a_declared_cell(tmp_path):
    data = found(tmp_path, "lpflow_isobufsrc_4")
    written = attributes(data, 1.5)
    assert written["cell"] == {"is_isolation_cell": True}
    assert written["pins"]["SLEEP"] == {"max_transition": 1.5, "isolation_cell_enable_pin": True}
    assert written["pins"]["A"] == {"max_transition": 1.5, "isolation_cell_data_pin": True}
    assert written["pins"]["X"] == {"max_transition": 1.5,
                                    "power_down_function": "(!VPWR+VGND)"}
    kit = KitLiberty(Kit().liberty(CORNER)).attributes(data["cell"], ATTRIBUTES)
    assert attribute_differences(written, kit) == [
        "pin X max_transition: '1.5' here, '1.4979180000' in the kit"]


def test_a_record_without_low_power_facts_is_refused(tmp_path):
    data = found(tmp_path, "lpflow_clkinvkapwr_2")
    data.pop("lowpower")
    with pytest.raises(DiscoveryError, match="run chelm discover again"):
        attributes(data, 1.5)
