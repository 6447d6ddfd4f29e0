# ----------------------------------------------------------------------------
# test_elmore.py  Elmore stack delay and stage chains
# ----------------------------------------------------------------------------
import math

import pytest

from chelm.devices import flavour_key
from chelm.elmore import (ElmoreError, device_resistance, elmore_stack, stage_chain,
                          stage_delay, stage_tau)
from chelm.model import net_capacitance
from chelm.netlist import Device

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


NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def example_devices():
    return [
        Device("MP1", "out", "in1", "VPWR", "VPWR", PFET, WP,      0.15),
        Device("MP2", "out", "in2", "VPWR", "VPWR", PFET, WP,      0.15),
        Device("MN2", "out", "in2", "n",    "VGND", NFET, WN,      0.15),
        Device("MN1", "n",   "in1", "VGND", "VGND", NFET, WN,      0.15),
        Device("MP3", "y",   "out", "VPWR", "VPWR", PFET, WP_LOAD, 0.15),
        Device("MN3", "y",   "out", "VGND", "VGND", NFET, WN_LOAD, 0.15),
    ]


def example_fits(devices):
    fits = {}
    for device in devices:
        diffusion = CDP_PER_UM if device.kind == "pfet" else CDN_PER_UM
        fits[flavour_key(device.model, device.w, device.l)] = {
            "cgate_ff_per_um": CG_PER_UM * 1e15,
            "cdiff_ff_per_um": diffusion * 1e15,
            "cgd_ff_per_um":   0.0,
        }
    return fits


def test_example_capacitances():
    devices = example_devices()
    femtofarads = {net: value * 1e3
                   for net, value in net_capacitance(devices, example_fits(devices)).items()}
    assert femtofarads["out"] == pytest.approx(51.0, abs=1e-9)

    # The slide counts the diffusion shared by the series nfets once (3 fF), while
    # net_capacitance adds MN2's source and MN1's drain apart, as ngspice does,
    # because the kit netlists give no AS or AD to show the sharing.
    assert femtofarads["n"] == pytest.approx(6.0, abs=1e-9)


def test_example_capacitances_without_device_fit_fail():
    devices = example_devices()
    fits = example_fits(devices)
    del fits[flavour_key(NFET, WN_LOAD, 0.15)]
    with pytest.raises(ValueError, match="device MN3: no device fit"):
        net_capacitance(devices, fits)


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
