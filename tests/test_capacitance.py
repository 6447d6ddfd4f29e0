# ----------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance, model sum against direct charge
# ----------------------------------------------------------------------------
import math

import pytest

from chelm import devices
from chelm.capacitance import CapacitanceError, direct_decks, direct_result, pin_capacitance
from chelm.kit import Kit, netlist_copy, subckt_text
from chelm.spice import Pool

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
NFET_KEY = "sky130_fd_pr__nfet_01v8:w0.42:l0.15"


def micrometres(text):
    value = text.split("=", 1)[1]
    return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)


def cell_ports_and_devices(path, cell):
    """Ports and devices of a kit cell copy, whose lines are one device each."""
    lines = subckt_text(path.read_text(), cell).splitlines()
    ports = lines[0].split()[2:]
    found = []
    for line in lines[1:-1]:
        words = line.split()
        found.append({"name": words[0], "gate": words[2], "model": words[5],
                      "w": micrometres(words[6]), "l": micrometres(words[7])})
    return ports, found


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit = Kit()
    build = tmp_path_factory.mktemp("build")
    netlist = netlist_copy(CELL, build, kit)
    ports, cell_devices = cell_ports_and_devices(netlist, CELL)
    direct = direct_decks(CELL, ports, "A", {}, netlist, CORNER, kit)
    cap = devices.cap_deck(CORNER, kit)
    results = Pool(build, kit, CORNER, jobs=2).run([direct, cap])
    fit = devices.capacitance_fit(results[cap.name]["values"], CORNER)
    on_pin = [device for device in cell_devices if device["gate"] == "A"]
    return pin_capacitance(on_pin, fit), direct_result(results[direct.name]["values"]), fit


def test_model_sum_against_direct_run(measured):
    model, direct, _ = measured
    assert direct["rise"] == pytest.approx(direct["fall"], rel=0.05)
    for edge in ("rise", "fall"):
        assert model == pytest.approx(direct[edge], rel=0.25)


def test_pin_capacitance_sums_widths(measured):
    _, _, fit = measured
    finger = {"name": "X3", "gate": "A", "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}
    merged = dict(finger, w=0.84, fingers=["X3", "X4"])
    assert pin_capacitance([merged], fit) == pytest.approx(2 * pin_capacitance([finger], fit))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
FIT = {NFET_KEY: {"cgate_ff_per_um": 1.25, "cgd_ff_per_um": 0.25}}
DEVICE = {"name": "X3", "gate": "A", "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}


def test_pin_capacitance_bad_input_fails():
    assert pin_capacitance([DEVICE], FIT) == pytest.approx(1.5 * 0.42e-3)
    with pytest.raises(CapacitanceError, match="no devices"):
        pin_capacitance([], FIT)
    with pytest.raises(CapacitanceError, match="no capacitance fit"):
        pin_capacitance([dict(DEVICE, w=0.5)], FIT)
    with pytest.raises(CapacitanceError, match="missing or not positive"):
        pin_capacitance([DEVICE], {NFET_KEY: {"cgate_ff_per_um": 1.25}})
    with pytest.raises(CapacitanceError, match="gates"):
        pin_capacitance([DEVICE, dict(DEVICE, gate="B")], FIT)


def test_direct_result_bad_values_fail():
    assert direct_result({"c_rise": 4.5e-15, "c_fall": 4.4e-15}) == \
        pytest.approx({"rise": 4.5e-3, "fall": 4.4e-3})
    with pytest.raises(CapacitanceError, match="c_fall"):
        direct_result({"c_rise": 4.5e-15})
    with pytest.raises(CapacitanceError, match="c_rise"):
        direct_result({"c_rise": math.nan, "c_fall": 4.4e-15})
    with pytest.raises(CapacitanceError, match="c_rise"):
        direct_result({"c_rise": -1e-15, "c_fall": 4.4e-15})


def test_direct_deck_bad_levels_fail(tmp_path):
    kit = Kit()
    cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    netlist = netlist_copy(cell, tmp_path, kit)
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    deck = direct_decks(cell, ports, "A", {"SLEEP": 0}, netlist, CORNER, kit)
    assert "Xcell pin in_SLEEP 0 0 vdd vdd out_X" in deck.circuit
    with pytest.raises(CapacitanceError, match="input SLEEP has no level"):
        direct_decks(cell, ports, "A", {}, netlist, CORNER, kit)
    with pytest.raises(CapacitanceError, match="not 0 or 1"):
        direct_decks(cell, ports, "A", {"SLEEP": 2}, netlist, CORNER, kit)
    with pytest.raises(CapacitanceError, match="VPWR cannot take a level"):
        direct_decks(cell, ports, "A", {"SLEEP": 0, "VPWR": 1}, netlist, CORNER, kit)
    with pytest.raises(CapacitanceError, match="no port B"):
        direct_decks(cell, ports, "B", {"SLEEP": 0}, netlist, CORNER, kit)
    with pytest.raises(CapacitanceError, match="drives no gate"):
        direct_decks(cell, ports, "X", {"SLEEP": 0, "A": 0}, netlist, CORNER, kit)
    with pytest.raises(CapacitanceError, match="missing"):
        direct_decks(cell, ports, "A", {"SLEEP": 0}, tmp_path / "none.spice", CORNER, kit)
