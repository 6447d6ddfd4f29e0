# ----------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance: model, direct check and measured edges
# ----------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path
from string import Template

import pytest

from chelm import devices
from chelm.capacitance import (CHARGE_SWING, CHARGE_TICK, MATCH_EDGE, CapacitanceError,
                               ChargeCopy, MatchCopy, charge_copies, charge_path,
                               charge_result, charge_session, charge_state, direct_decks,
                               direct_result, match_copies, match_result, match_session,
                               pin_capacitance, read_pin_capacitance, sample_pin_capacitance,
                               written_capacitance)
from chelm.discover import discover
from chelm.kit import Kit, KitLiberty, netlist_copy, subckt_text
from chelm.spice import Pool, Progress
from chelm.spice.arc import ramp_seconds
from hand_decks import run_deck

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


# ----------------------------------------------------------------------------
# Rise and fall capacitance: the charge of each edge until the outputs settle
# ----------------------------------------------------------------------------
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
HAND = Path(__file__).parent / "cases" / "capacitance"
VDD = 1.8
# the largest index slew of the kit grid at tt
SLOWEST = 1.5
# and every index slew of that grid
INDEX = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LATCH = {"cell": "latch", "inputs": ["D", "SLEEP_B"], "outputs": ["Q"],
         "latch": {"enable": "SLEEP_B", "enable_level": 1, "state_pin": "Q"},
         "arcs": [{"pin": "Q", "related_pin": "SLEEP_B", "states": [{"D": 0, "Q": 1},
                                                                   {"D": 1, "Q": 0}]}],
         "leakage_states": [{"inputs": {"D": 0, "SLEEP_B": 0, "Q": 0}},
                            {"inputs": {"D": 0, "SLEEP_B": 1, "Q": 0}}]}


def test_the_charge_state_is_the_first_sensitising_one():
    assert charge_state(LATCH, "SLEEP_B") == ({"D": 0, "Q": 1}, True)
    # D has no arc here: the first leakage state, which holds the latch closed
    assert charge_state(LATCH, "D") == ({"SLEEP_B": 0, "Q": 0}, False)
    opened = dict(LATCH, leakage_states=LATCH["leakage_states"][::-1])
    assert charge_state(opened, "D") == ({"SLEEP_B": 1}, False)
    with pytest.raises(CapacitanceError, match="neither an arc nor a leakage state"):
        charge_state(dict(LATCH, leakage_states=[]), "D")


def charge_values(index, first, second, high=1.8, low=0.0, ends=(0.0, 1.8), start=None):
    """Measures of a charge copy whose output starts on the other rail from where the
    first window ends, unless start is given."""
    start = (VDD if ends[0] < VDD / 2 else 0.0) if start is None else start
    return {f"{index}_first": first, f"{index}_second": second,
            f"{index}_x_high": high, f"{index}_x_low": low, f"{index}_x_start": start,
            f"{index}_x_first_end": ends[0], f"{index}_x_second_end": ends[1]}


@pytest.mark.parametrize("start, first, second", [(0, -1.8e-15, 1.62e-15),
                                                  (1, 1.62e-15, -1.8e-15)])
def test_each_edge_takes_its_own_ramp_in_either_order(start, first, second):
    # 1 fF rising and 0.9 fF falling, whichever edge the pin makes first
    copy = ChargeCopy("q0", "A", {}, True, start, 0.01, {"X": 0.0005}, 167)
    found = charge_result(copy, ["X"], charge_values("q0", first, second), VDD, "copy")
    assert found["rise"] == pytest.approx(1.0e-3) and found["fall"] == pytest.approx(0.9e-3)


@pytest.mark.parametrize("values, message", [
    (charge_values("q0", 1.8e-15, 1.62e-15), "rise ramp gave -0.001 pF"),
    (charge_values("q0", -1.8e-15, -1e-16), "fall ramp gave"),
    (charge_values("q0", -1.8e-15, float("nan")), "q0_second is nan"),
    ({"q0_first": -1.8e-15, "q0_x_high": 1.8, "q0_x_low": 0.0}, "q0_second is None"),
    (charge_values("q0", -1.8e-15, 1.62e-15, high=CHARGE_SWING * VDD - 1e-3),
     "no output swings 90%"),
    (charge_values("q0", -1.8e-15, 1.62e-15, ends=(0.0091, 1.8)), "first end of its window"),
    (charge_values("q0", -1.8e-15, 1.62e-15, ends=(0.0, 1.7909)), "second end of its window"),
    (charge_values("q0", -1.8e-15, 1.62e-15, ends=(0.9, 1.8)), "has not settled"),
    ({k: v for k, v in charge_values("q0", -1.8e-15, 1.62e-15).items()
      if k != "q0_x_second_end"}, "q0_x_second_end is None"),
    # a Miller kick swings the output past 90% while it stays low
    (charge_values("q0", -1.8e-15, 1.62e-15, high=2.29, low=-0.37, ends=(0.0, 0.0),
                   start=0.0), "does not switch it"),
    (charge_values("q0", -1.8e-15, 1.62e-15, ends=(1.8, 0.0), start=1.7), "does not switch"),
])
def test_a_garbled_or_wrong_charge_run_fails(values, message):
    copy = ChargeCopy("q0", "A", {}, True, 0, 0.01, {"X": 0.0005}, 167)
    with pytest.raises(CapacitanceError, match=message):
        charge_result(copy, ["X"], values, VDD, "copy")


@pytest.mark.parametrize("ends", [(0.0089, 1.8), (1.8, 0.0), (1.7911, 0.0089)])
def test_an_output_just_within_its_settle_band_passes(ends):
    copy = ChargeCopy("q0", "A", {}, True, 0, 0.01, {"X": 0.0005}, 167)
    values = charge_values("q0", -1.8e-15, 1.62e-15, ends=ends)
    assert charge_result(copy, ["X"], values, VDD, "copy")["rise"] == pytest.approx(1.0e-3)


def test_a_quiet_output_passes_where_no_arc_is_claimed():
    copy = ChargeCopy("q0", "A", {}, False, 0, 0.01, {"X": 0.0005}, 167)
    values = charge_values("q0", -1.8e-15, 1.62e-15, high=0.01)
    assert charge_result(copy, ["X"], values, VDD, "copy")["swing"] == {"X": 0.01}


class CannedPool:
    """Stands in for the pool with fixed values for every run."""

    def __init__(self, values):
        self.values = values

    def run(self, sessions):
        return {run.name: {"values": self.values} for s in sessions for run in s.runs}


def canned_sample(data, folder):
    """Settled charge of 1.0 and 0.9 fF on A and 1.111 and 1.0 fF on SLEEP, and
    delay-matched values that rise with slew on a rising pin and fall on a falling one."""
    kit = Kit()
    values = {**charge_values("q0", -1.8e-15, 1.62e-15), **charge_values("q1", -2e-15, 1.8e-15)}
    settled = {"A": {"rise": 1e-3, "fall": 0.9e-3}, "SLEEP": {"rise": 1.1111111e-3, "fall": 1e-3}}
    copies = charge_copies(data, KitLiberty(kit.liberty(CORNER)))
    for copy in match_copies(copies, settled, {"A": INDEX, "SLEEP": INDEX}):
        k = INDEX.index(copy.slew)
        values.update(match_values(copy, 1e-3 * (1 + 0.01 * k), 0.8e-3 * (1 - 0.01 * k)))
    sample_pin_capacitance([data], CORNER, folder, kit, pool=CannedPool(values))
    return values


def test_sample_writes_a_record_that_reads_back(tmp_path):
    data = discover(ISOLATION, tmp_path, Kit())
    canned_sample(data, tmp_path)
    record = json.loads(charge_path(tmp_path, CORNER, ISOLATION).read_text())
    entry = record["pins"]["A"]
    assert entry["state"] == {"SLEEP": 0}
    # the fastest index slew and the smallest index load of the corner
    assert entry["slew"] == 0.01 and entry["loads"] == {"X": 0.0005}
    assert entry["settled"] == {"rise": pytest.approx(1e-3), "fall": pytest.approx(0.9e-3)}
    assert [m["slew"] for m in entry["matched"]] == INDEX
    # the rise at the middle slew, the fall at the largest
    assert read_pin_capacitance(tmp_path, CORNER, data) == {
        "A": {"rise": pytest.approx(1.03e-3), "fall": pytest.approx(0.752e-3)},
        "SLEEP": {"rise": pytest.approx(1.03e-3), "fall": pytest.approx(0.752e-3)}}


@pytest.mark.parametrize("change, message", [
    (lambda path, record: path.unlink(), "missing; run chelm sample"),
    (lambda path, record: path.write_text("{"), "garbled"),
    (lambda path, record: path.write_text(json.dumps(dict(record, cell="other"))),
     "is of other"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins={}))), "holds pins"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins=dict(
        record["pins"], A=dict(record["pins"]["A"], fall=-1e-3))))), "not positive"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins=dict(
        record["pins"], A=dict(record["pins"]["A"], rise="1e-3"))))), "not a number"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins=dict(
        record["pins"], A=dict(record["pins"]["A"], rise=1.02e-3))))), "does not follow"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins=dict(
        record["pins"], A=dict(record["pins"]["A"], fall=1.0e-3))))), "does not follow"),
    (lambda path, record: path.write_text(json.dumps(dict(record, pins=dict(
        record["pins"], A={k: v for k, v in record["pins"]["A"].items()
                           if k != "matched"})))), "no delay-matched values"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, change, message):
    data = discover(ISOLATION, tmp_path, Kit())
    canned_sample(data, tmp_path)
    path = charge_path(tmp_path, CORNER, ISOLATION)
    change(path, json.loads(path.read_text()))
    with pytest.raises(CapacitanceError, match=message):
        read_pin_capacitance(tmp_path, CORNER, data)


def hand_run(folder, name, netlist, **values):
    deck = folder / f"{name}.sp"
    deck.write_text(Template((HAND / f"{name}.sp").read_text()).substitute(
        models=Kit().models, netlist=Path(netlist).resolve(), **values))
    done = run_deck(folder, deck.name, timeout=300)
    found = {key.lower(): float(value) for key, value in re.findall(
        r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert found, done.stdout[-2000:]
    return found


def test_rise_and_fall_each_against_their_own_hand_deck(tmp_path):
    kit = Kit()
    data = discover(ISOLATION, tmp_path, kit)
    liberty = KitLiberty(kit.liberty(CORNER))
    written = charge_copies(data, liberty)
    assert [(copy.pin, copy.slew, copy.loads) for copy in written] == [
        ("A", 0.01, {"X": 0.0005}), ("SLEEP", 0.01, {"X": 0.0005})]
    ramp = round(ramp_seconds(SLOWEST, liberty.header) / 1e-13)
    slowest = ChargeCopy("q2", "A", {"SLEEP": 0}, True, 0, SLOWEST, {"X": 0.0005}, ramp)
    session = charge_session(data, written + [slowest], CORNER, kit)
    pool = Pool(tmp_path, kit, CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    values = pool.run([session])[session.runs[0].name]["values"]
    found = charge_result(written[0], ["X"], values, VDD, "written copy")

    rise = hand_run(tmp_path, "inputiso1p_a_rise", data["netlist"])
    fall = hand_run(tmp_path, "inputiso1p_a_fall", data["netlist"])
    assert found["rise"] == pytest.approx(-rise["q_rise"] / VDD * 1e12, rel=0.02)
    assert found["fall"] == pytest.approx(fall["q_fall"] / VDD * 1e12, rel=0.02)
    # the charge after the ramp is a tenth or more of the whole, so a window that
    # stops at the ramp's end is far outside 2%
    assert found["rise"] > 1.1 * -rise["q_ramp"] / VDD * 1e12
    assert found["fall"] > 1.1 * fall["q_ramp"] / VDD * 1e12
    # the settled charge is that of the end states, so the largest index slew gives it
    # too, and rise and fall are one charge
    largest = charge_result(slowest, ["X"], values, VDD, "slowest copy")
    assert largest["rise"] == pytest.approx(found["rise"], rel=0.01)
    assert largest["fall"] == pytest.approx(found["fall"], rel=0.01)
    assert found["rise"] == pytest.approx(found["fall"], rel=0.01)


# ----------------------------------------------------------------------------
# Delay-matched capacitance
# ----------------------------------------------------------------------------


def match_values(copy, first, second, slews=(0.1, 0.1), ends=(0.0, 1.8), swing=(1.8, 0.0),
                 start=1.8):
    """Measures of a copy whose pin gives first and second capacitance in pF."""
    t1, _, t3, _, _ = copy.times()
    crossing = [(begin + MATCH_EDGE / 2) * CHARGE_TICK + value * 1e-12 * copy.resistance *
                math.log(2) for begin, value in ((t1, first), (t3, second))]
    return {f"{copy.index}_first": crossing[0], f"{copy.index}_second": crossing[1],
            f"{copy.index}_first_slew": slews[0] * 1e-9,
            f"{copy.index}_second_slew": slews[1] * 1e-9,
            f"{copy.index}_x_high": swing[0], f"{copy.index}_x_low": swing[1],
            f"{copy.index}_x_start": start, f"{copy.index}_x_first_end": ends[0],
            f"{copy.index}_x_second_end": ends[1]}


def one_match(start=0, slew=0.1225):
    charge = ChargeCopy("q0", "A", {"SLEEP": 0}, True, start, 0.01, {"X": 0.0005}, 167)
    return MatchCopy("m0", charge, slew, 1e-3)


def entries(rises, falls):
    return [{"slew": slew, "rise": rise, "fall": fall}
            for slew, rise, fall in zip(INDEX, rises, falls)]


def test_the_resistor_gives_the_index_slew_on_the_settled_charge():
    copy = one_match(slew=0.1225)
    assert copy.resistance * 1e-15 * math.log(4) == pytest.approx(0.1225e-9)
    # eight time constants and 2 ns after each 1 ps step
    assert copy.settle * CHARGE_TICK == pytest.approx(2e-9 + 8 * copy.tau, abs=CHARGE_TICK)


@pytest.mark.parametrize("start", [0, 1])
def test_each_edge_takes_its_own_crossing_in_either_order(start):
    copy = one_match(start)
    values = match_values(copy, 1.1e-3, 0.8e-3, slews=(0.2, 0.3))
    found = match_result(copy, ["X"], values, VDD, "copy")
    first, second = ("rise", "fall") if start == 0 else ("fall", "rise")
    assert found[first] == pytest.approx(1.1e-3) and found[second] == pytest.approx(0.8e-3)
    assert found[f"{first}_slew"] == pytest.approx(0.2)
    assert found[f"{second}_slew"] == pytest.approx(0.3)


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("m0_second"), "m0_second is None"),
    (lambda v: v.update(m0_first="1e-10"), "not a number"),
    (lambda v: v.update(m0_first=1e-11), "not after it"),
    (lambda v: v.update(m0_second_slew=-1e-12), "not after it"),
    (lambda v: v.update(m0_x_first_end=0.0091), "has not settled"),
    (lambda v: v.update(m0_x_high=1.61), "does not sensitise"),
    (lambda v: v.update(m0_x_start=0.0), "does not switch it"),
    (lambda v: v.pop("m0_x_start"), "m0_x_start is None"),
])
def test_a_garbled_or_wrong_match_run_fails(change, message):
    copy = one_match()
    values = match_values(copy, 1e-3, 1e-3)
    change(values)
    with pytest.raises(CapacitanceError, match=message):
        match_result(copy, ["X"], values, VDD, "copy")


def test_a_latch_enable_that_holds_q_on_its_closing_edge_passes():
    copy = ChargeCopy("q0", "SLEEP_B", {"D": 0, "Q": 1}, True, 0, 0.01, {"Q": 0.0005}, 167)
    values = {"q0_first": -1.8e-15, "q0_second": 1.6e-15, "q0_q_high": 1.8, "q0_q_low": 0.0,
              "q0_q_start": 1.8, "q0_q_first_end": 0.0, "q0_q_second_end": 0.0}
    charge_result(copy, ["Q"], values, VDD, "copy")


def test_a_matched_output_just_within_its_settle_band_passes():
    copy = one_match()
    match_result(copy, ["X"], match_values(copy, 1e-3, 1e-3, ends=(0.0089, 1.7911)), VDD, "c")


@pytest.mark.parametrize("order", [1, -1])
def test_rise_takes_the_middle_slew_and_fall_the_largest_in_either_order(order):
    rises = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]
    falls = [0.9, 0.8, 0.7, 0.75, 0.72, 0.71, 0.6]
    measured = entries(rises, falls)[::order]
    assert written_capacitance(measured, "rise") == 1.3
    assert written_capacitance(measured, "fall") == 0.6


@pytest.mark.parametrize("measured, message", [
    (entries([1.0, 1.1], [0.9, 0.8]), "too few"),
    (entries([1.0] * 7, [0.9] * 7)[:3] + [{"slew": 0.01, "rise": 1, "fall": 1}], "twice"),
    (entries([1.0, 1.1, 1.2, 1.3], [0.9, 0.8, 0.7, float("nan")]), "fall capacitance"),
    (entries([1.0, 1.1, -1.2, 1.3], [0.9, 0.8, 0.7, 0.6]), "rise capacitance"),
])
def test_a_short_or_garbled_slew_list_fails(measured, message):
    edge = "rise" if "rise" in message else "fall"
    with pytest.raises(CapacitanceError, match=message):
        written_capacitance(measured, edge)


def test_the_delay_matched_edges_against_their_own_hand_deck(tmp_path):
    """The product's run and a hand-written deck on A of the inverter, each edge at the
    slew it is written at: the pin's own 50% time, and a linear capacitor of the product's
    value behind the same resistor, which must cross with it."""
    kit = Kit()
    data = discover(INVERTER, tmp_path, kit)
    liberty = KitLiberty(kit.liberty(CORNER))
    charge = charge_copies(data, liberty)
    settled = {"A": {"rise": 4.495e-3, "fall": 4.495e-3}}
    copies = match_copies(charge, settled, {"A": [INDEX[3], INDEX[6]]})
    session = match_session(data, copies, CORNER, kit)
    pool = Pool(tmp_path, kit, CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    values = pool.run([session])[session.runs[0].name]["values"]
    found = [match_result(copy, data["outputs"], values, VDD, "copy") for copy in copies]
    written = {"rise": found[0]["rise"], "fall": found[1]["fall"]}

    for edge, copy in (("rise", copies[0]), ("fall", copies[1])):
        hand = hand_run(tmp_path, f"clkinvkapwr_a_match_{edge}", data["netlist"],
                        resistance=f"{copy.resistance:.6g}",
                        reference=f"{written[edge] * 1e-12:.6g}",
                        stop=f"{100e-12 + 12 * copy.tau:.4g}")
        assert written[edge] == pytest.approx(hand["c_pin"] * 1e12, rel=0.01)
        assert hand["t_ref"] == pytest.approx(hand["t_pin"], rel=0.01)
    # a falling pin loads its driver far less than its settled charge, and the two
    # edges differ by more than a third, so a swap or the settled charge is far outside 1%
    assert written["fall"] < 0.8 * settled["A"]["fall"]
    assert written["rise"] > 1.3 * written["fall"]
