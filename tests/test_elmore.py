# ----------------------------------------------------------------------------
# test_elmore.py  Elmore stack delay and stage chains
# ----------------------------------------------------------------------------
import math

import pytest

from chelm.elmore import (ElmoreError, device_resistance, elmore_stack, stage_chain,
                          stage_delay, stage_tau)

# Example 2.1 (MOS and Delay Models, slides 64, 67 and 68): NAND2 driving an inverter
RN_PER_UM, RP_PER_UM = 3e3, 7.5e3
CG_PER_UM, CDN_PER_UM, CDP_PER_UM = 2e-15, 1.5e-15, 2e-15
WN, WP = 2.0, 3.0
WN_LOAD, WP_LOAD = 6.0, 12.0

RN = RN_PER_UM / WN
RP = RP_PER_UM / WP
C_INVERTER = CG_PER_UM * (WN_LOAD + WP_LOAD)
C_SELF = 2 * CDP_PER_UM * WP + CDN_PER_UM * WN
C_LOAD = C_INVERTER + C_SELF
C_N = CDN_PER_UM * WN


def nand_pull_down(switching):
    """In2 next to the output, In1 next to VGND; switching names the input that moves."""
    return {"output": "out", "network": "pull_down", "rail": "VGND", "devices": [
        {"name": "MN2", "fingers": ["MN2"], "model": "nfet", "w": WN, "l": 0.15, "gate": "in2",
         "nets": ["out", "n"], "depth": 2, "position": 1, "switching": switching == "in2"},
        {"name": "MN1", "fingers": ["MN1"], "model": "nfet", "w": WN, "l": 0.15, "gate": "in1",
         "nets": ["n", "VGND"], "depth": 2, "position": 2, "switching": switching == "in1"}]}


RESISTANCE = {"MN1": RN, "MN2": RN}
CAPACITANCE = {"out": C_LOAD, "n": C_N}


def test_example_capacitances():
    assert C_LOAD == pytest.approx(51e-15)
    assert C_N == pytest.approx(3e-15)


def test_example_pull_up():
    assert elmore_stack([RP], [C_LOAD], [True]) == pytest.approx(127.5e-12)


def test_example_pull_down_in2_switching():
    chain = stage_chain(nand_pull_down("in2"), RESISTANCE, CAPACITANCE)
    assert chain == ([RN, RN], [C_LOAD, C_N], [True, False])
    assert stage_tau(nand_pull_down("in2"), RESISTANCE, CAPACITANCE) == pytest.approx(153e-12)


def test_example_pull_down_in1_switching():
    chain = stage_chain(nand_pull_down("in1"), RESISTANCE, CAPACITANCE)
    assert chain[2] == [True, True]
    assert stage_tau(nand_pull_down("in1"), RESISTANCE, CAPACITANCE) == pytest.approx(157.5e-12)


def test_lowest_switching_device_sets_charged_nodes():
    stage = nand_pull_down("in2")
    stage["devices"][1]["switching"] = True
    assert stage_chain(stage, RESISTANCE, CAPACITANCE)[2] == [True, True]
    stage["devices"][0]["switching"] = False
    assert stage_chain(stage, RESISTANCE, CAPACITANCE)[2] == [True, True]


def test_stage_delay_is_ln2_tau():
    assert stage_delay(100e-12) == pytest.approx(math.log(2) * 100e-12)
    with pytest.raises(ElmoreError, match="not a finite"):
        stage_delay(-1e-12)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_garbled_stack_fails():
    with pytest.raises(ElmoreError, match="at least one"):
        elmore_stack([], [], [])
    with pytest.raises(ElmoreError, match="2 capacitances"):
        elmore_stack([1e3], [1e-15, 1e-15], [True])
    with pytest.raises(ElmoreError, match=r"resistances\[0\]"):
        elmore_stack([-1e3], [1e-15], [True])
    with pytest.raises(ElmoreError, match=r"capacitances\[0\]"):
        elmore_stack([1e3], [math.nan], [True])
    with pytest.raises(ElmoreError, match="true or false"):
        elmore_stack([1e3], [1e-15], [1])


def test_garbled_stage_fails():
    stage = nand_pull_down("in1")
    stage["devices"][1]["switching"] = False
    with pytest.raises(ElmoreError, match="no switching"):
        stage_chain(stage, RESISTANCE, CAPACITANCE)

    stage = nand_pull_down("in1")
    stage["devices"][1]["nets"] = ["m", "VGND"]
    with pytest.raises(ElmoreError, match="do not share"):
        stage_chain(stage, RESISTANCE, CAPACITANCE)

    stage = nand_pull_down("in1")
    stage["rail"] = "VPWR"
    with pytest.raises(ElmoreError, match="not at its rail"):
        stage_chain(stage, RESISTANCE, CAPACITANCE)

    with pytest.raises(ElmoreError, match="no resistance for device MN1"):
        stage_chain(nand_pull_down("in1"), {"MN2": RN}, CAPACITANCE)
    with pytest.raises(ElmoreError, match="no capacitance for net n"):
        stage_chain(nand_pull_down("in1"), RESISTANCE, {"out": C_LOAD})


def test_device_resistance_of_merged_fingers():
    fits = {"sky130_fd_pr__pfet_01v8_hvt:w1.0:l0.15": {"r_eff_ohm": 9000.0}}
    device = {"name": "X0", "fingers": ["X0", "X1", "X2"],
              "model": "sky130_fd_pr__pfet_01v8_hvt", "w": 3.0, "l": 0.15}
    assert device_resistance(device, fits) == pytest.approx(3000.0)
    with pytest.raises(ElmoreError, match="no device fit"):
        device_resistance(dict(device, w=2.0), fits)
    with pytest.raises(ElmoreError, match="has no w"):
        device_resistance({"name": "X0", "model": "sky130_fd_pr__pfet_01v8_hvt", "l": 0.15}, fits)
