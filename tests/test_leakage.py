# ----------------------------------------------------------------------------
# test_leakage.py  Stack solver, leakage check and leak deck
# ----------------------------------------------------------------------------
import json
from pathlib import Path
from string import Template

import pytest

from chelm.kit import POWER_PORTS, Kit, netlist_copy
from chelm.leakage import (LeakageError, cell_rows, channel_current, compare, largest, leak_deck,
                           leak_results, leakage_record, read_table, solve_state, stack_ratio,
                           state_levels, stored_levels)
from chelm.liberty import cell_group
from chelm.netlist import Device, read_subckt
from chelm.spice import Pool, Run, Session, include_path

CASES = Path(__file__).parent / "cases" / "leakage"
CORNER = "tt_025C_1v80"
VDD = 1.8
NFET = "sky130_fd_pr__nfet_01v8"
KEY = f"{NFET}:w0.42:l0.15"
FIT = {"I0": 1e-12, "S": 0.09, "dibl": 0.06, "gamma": 0.4, "vdd": VDD, "temp": 25.0}
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"

# 20 pA at 1.8 V
FLOOR_NW = 0.036


# ----------------------------------------------------------------------------
# Stack solver
# ----------------------------------------------------------------------------
def test_stack_node_carries_equal_currents():
    stack = [Device("M1", "out", "a", "x", "gnd", NFET, 0.42, 0.15),
             Device("M2", "x", "b", "gnd", "gnd", NFET, 0.42, 0.15)]
    solved = solve_state(stack, {"out": VDD, "a": 0.0, "b": 0.0, "gnd": 0.0}, {KEY: FIT},
                         None, VDD)
    x = solved["volts"]["x"]
    assert solved["floating"] == ["x"] and 0 < x < 0.3
    top = channel_current(FIT, False, VDD, 0.0, x, 0.0)
    bottom = channel_current(FIT, False, x, 0.0, 0.0, 0.0)
    assert top == pytest.approx(bottom, rel=1e-5)
    assert solved["power_w"] == pytest.approx(VDD * top, rel=1e-5)


def test_stack_leaks_less_than_one_device():
    ratio = stack_ratio(FIT, NFET, 0.42, 0.15)
    assert ratio["ratio"] > 1 and ratio["single_w"] > ratio["stack_w"] > 0


def test_pfet_passing_a_low_is_left_to_the_solver():
    pfet = "sky130_fd_pr__pfet_01v8_hvt"
    fits = {f"{pfet}:w0.42:l0.15": dict(FIT, I0=3e-15),
            KEY: FIT}
    devices = [Device("P1", "x", "off", "vdd", "vdd", pfet, 0.42, 0.15),
               Device("P2", "y", "on", "x", "vdd", pfet, 0.42, 0.15),
               Device("N1", "y", "vdd", "gnd", "gnd", NFET, 0.42, 0.15)]
    levels = {"vdd": VDD, "gnd": 0.0, "off": VDD, "on": 0.0}
    solved = solve_state(devices, levels, fits, None, VDD)
    assert solved["floating"] == ["x"] and 0.1 < solved["volts"]["x"] < VDD


def test_rails_shorted_by_on_devices_fail():
    devices = [Device("M1", "vdd", "on", "gnd", "gnd", NFET, 0.42, 0.15)]
    with pytest.raises(LeakageError, match="is on between"):
        solve_state(devices, {"vdd": VDD, "gnd": 0.0, "on": VDD}, {KEY: FIT}, None, VDD)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def states(*powers):
    return [{"when": f"S{k}", "power_nw": value} for k, value in enumerate(powers)]


def test_factor_two_fails():
    rows = compare("cell", states(2.0, 0.5), states(1.0, 0.5), VDD)
    assert [row["pass"] for row in rows] == [False, True]


def test_largest_state_just_past_ten_percent_fails_without_floor():
    # 1.1% of 0.02 nW is far under the floor, so only the 10% rule can fail it
    assert 0.02 * 0.11 < FLOOR_NW
    inside = compare("cell", states(0.0219, 0.001), states(0.02, 0.001), VDD)
    past = compare("cell", states(0.02202, 0.001), states(0.02, 0.001), VDD)
    assert inside[0]["pass"] and not inside[0]["floor"]
    assert not past[0]["pass"] and past[0]["ratio"] == pytest.approx(1.01)


def test_smaller_state_passes_under_the_floor():
    rows = compare("cell", states(0.04, 0.006), states(0.04, 0.003), VDD)
    assert rows[1]["floor"] and rows[1]["pass"]
    rows = compare("cell", states(0.5, 0.05), states(0.5, 0.01), VDD)
    assert not rows[1]["pass"]


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_largest_direct_state_in_both_orders(order):
    rows = compare("cell", states(*order), states(*order), VDD)
    assert largest(rows)["direct_nw"] == 0.7
    assert [row["floor"] for row in rows] == [value != 0.7 for value in order]


@pytest.mark.parametrize("model, direct, message", [
    (states(1.0), states(1.0) + [{"when": "S9", "power_nw": 1.0}], "no modelled leakage"),
    (states(float("nan")), states(1.0), "is not a power"),
    (states(1.0), [{"when": "S0", "power_nw": "1.0"}], "is not a power"),
    (states(1.0), [{"when": "S0"}], "is not a power"),
    (states(1.0), states(0.0), "is zero"),
    (states(1.0), [], "no direct leakage"),
    (states(1.0, 2.0), states(1.0), "no direct leakage for"),
])
def test_missing_or_garbled_values_fail(model, direct, message):
    with pytest.raises(LeakageError, match=message):
        compare("cell", model, direct, VDD)


def test_missing_or_garbled_deck_output_fails():
    good = " v-sweep  i(va)  i(vb)\n 1.8  -1e-12  2e-12\n"
    scale, values = read_table(good, ["i(va)", "i(vb)"], "leak")
    assert values["i(vb)"][0] == 2e-12
    with pytest.raises(LeakageError, match="not the 3"):
        read_table(good, ["i(va)", "i(vb)", "i(vc)"], "leak")
    with pytest.raises(LeakageError, match="not a number"):
        read_table(good.replace("2e-12", "nan%"), ["i(va)", "i(vb)"], "leak")
    with pytest.raises(LeakageError, match="no values"):
        read_table(" v-sweep  i(va)\n", ["i(va)"], "leak")
    with pytest.raises(LeakageError, match="wrote no"):
        leak_results({"files": {}}, {"copies": [], "flavours": []}, CORNER)


# ----------------------------------------------------------------------------
# Liberty groups
# ----------------------------------------------------------------------------
def write_leakage(build, model, direct):
    for folder, powers in (("fit", model), ("samples", direct)):
        path = build / CORNER / folder / "leakage.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"vdd": VDD, "states": {"inv": states(*powers)}}))


def test_groups_written_only_when_every_state_passes(tmp_path):
    write_leakage(tmp_path, (0.1, 0.3), (0.1, 0.3))
    written, omitted = leakage_record("inv", CORNER, tmp_path)
    assert omitted is None and written["cell_leakage_power"] == pytest.approx(0.2)
    record = {"cell": "inv", "area": 1.0, "pins": {},
              "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground"}, **written}
    text = str(cell_group(record))
    assert text.count("leakage_power ()") == 2 and 'when : "S1"' in text

    write_leakage(tmp_path, (0.1, 0.4), (0.1, 0.3))
    written, omitted = leakage_record("inv", CORNER, tmp_path)
    assert written == {} and omitted["arc"] == "leakage"
    assert omitted["worst_percent"] == pytest.approx(100 / 3)


def test_missing_or_garbled_leakage_files_fail(tmp_path):
    with pytest.raises(LeakageError, match="missing"):
        leakage_record("inv", CORNER, tmp_path)
    write_leakage(tmp_path, (0.1,), (0.1,))
    (tmp_path / CORNER / "fit" / "leakage.json").write_text("{")
    with pytest.raises(LeakageError, match="garbled"):
        leakage_record("inv", CORNER, tmp_path)


# ----------------------------------------------------------------------------
# ngspice: leak deck against a second operating-point deck
# ----------------------------------------------------------------------------
def test_leak_deck_against_one_supply_deck(tmp_path):
    kit = Kit()
    netlist = netlist_copy(CELL, tmp_path, kit)
    data = {"cell": CELL, "netlist": str(netlist), "outputs": ["Y"],
            "leakage_states": [{"when": "A", "inputs": {"A": 1}}]}
    deck, plan = leak_deck([data], CORNER, kit)
    text = Template((CASES / "inverter_op.sp").read_text()).substitute(
        models=kit.models, netlist=include_path(netlist))
    lines = ["set wr_singlescale", "set wr_vecnames", "op", "let power = -1.8 * i(vsupply)",
             "wrdata inverter_op.txt power"]
    second = Session("inverter_op", text, [Run("inverter_op", lines, "inverter at A high",
                                               "leakage", outputs=["inverter_op.txt"])],
                     netlists=[netlist])

    results = Pool(tmp_path, kit, CORNER, jobs=2).run([deck, second])
    direct = leak_results(results[deck.name], plan, CORNER)["states"][CELL][0]["power_nw"]
    _, values = read_table(results["inverter_op"]["files"]["inverter_op.txt"], ["power"], "op")
    assert direct > 0.001
    assert direct == pytest.approx(values["power"][0] * 1e9, rel=0.01)


def test_the_leakage_fit_reads_the_samples_of_a_discovered_cell(tmp_path, tt_fits):
    """sample_leakage and fit_leakage on clkinvkapwr_2, whose pull-up sits on KAPWR:
    every discovered state is modelled from the netlist copy's ports and devices."""
    from chelm.discover import discover
    from chelm.leakage import fit_leakage, sample_leakage
    kit = Kit()
    data = discover(CELL, tmp_path, kit)
    sample_leakage([data], CORNER, tmp_path, kit, pool=Pool(tmp_path, kit, CORNER, jobs=1))
    lines = fit_leakage([data], CORNER, tmp_path, tt_fits)
    assert lines[0].startswith(f"leakage: {len(data['leakage_states'])} states modelled")
    fitted = json.loads((tmp_path / CORNER / "fit" / "leakage.json").read_text())
    measured = json.loads((tmp_path / CORNER / "samples" / "leakage.json").read_text())
    assert [s["when"] for s in fitted["states"][CELL]] == [
        s["when"] for s in measured["states"][CELL]]
    assert all(s["power_nw"] > 0 for s in fitted["states"][CELL])


# ----------------------------------------------------------------------------
# Duplicate and missing states
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, direct, message", [
    (states(1.0, 2.0), states(1.0, 2.0) + states(1.0), "direct leakage lists state S0 twice"),
    (states(1.0, 2.0) + states(1.0), states(1.0, 2.0), "modelled leakage lists state S0 twice"),
])
def test_a_state_listed_twice_fails(model, direct, message):
    with pytest.raises(LeakageError, match=message):
        compare("cell", model, direct, VDD)


def test_samples_must_hold_every_discovered_state_once(tmp_path):
    write_leakage(tmp_path, (0.1, 0.3), (0.1, 0.3))
    assert len(cell_rows("inv", CORNER, tmp_path, ["S0", "S1"])) == 2
    with pytest.raises(LeakageError, match=r"lack discovered states \['S2'\]"):
        cell_rows("inv", CORNER, tmp_path, ["S0", "S1", "S2"])
    with pytest.raises(LeakageError, match=r"undiscovered states \['S1'\]"):
        leakage_record("inv", CORNER, tmp_path, ["S0"])


def test_a_leak_deck_with_a_state_twice_fails():
    plan = {"copies": [{"cell": "inv", "when": "A", "inputs": {"A": 1},
                        "currents": {"VPWR": "i(va)"}}] * 2, "flavours": []}
    files = {f"leak_{CORNER}.txt": " x i(va) i(va)\n 0 -1e-12 -1e-12\n",
             f"junction_{CORNER}.txt": " x\n 0\n"}
    with pytest.raises(LeakageError, match="holds state A of inv twice"):
        leak_results({"files": files}, plan, CORNER)


# ----------------------------------------------------------------------------
# Latch: stored value in the deck, its reader and the model
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    from chelm.discover import discover
    return discover(LATCH, tmp_path_factory.mktemp("latch"), Kit())


def by_when(data, *whens):
    return dict(data, leakage_states=[s for s in data["leakage_states"] if s["when"] in whens])


def test_a_latch_deck_sets_the_storage_nets_of_holding_states_only(latch):
    deck, plan = leak_deck([latch], CORNER, Kit())
    lines = deck.circuit.splitlines()
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    held = [copy for copy in plan["copies"] if copy["holds"]]
    written = next(line for line in deck.runs[0].lines if line.startswith("wrdata leak_"))
    assert [copy["when"] for copy in held] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q"]
    assert len(nodesets) == len(held)
    for copy in held:
        stored = latch["latch"]["stored"][str(copy["inputs"]["Q"])]
        expected = " ".join(f"v(x{copy['copy']}.{net})={level * VDD:g}"
                            for net, level in stored.items())
        assert f".nodeset {expected}" in nodesets

    # open states carry their storage nets to the reader but no nodeset
    for copy in plan["copies"]:
        assert set(copy["storage"]) == {"a_476_47#", "a_629_21#"}
        assert (f"v(x{copy['copy']}.a_476_47#)" in " ".join(nodesets)) == copy["holds"]
        assert all(entry["vector"] in written for entry in copy["storage"].values())
        assert not any(line.startswith(f"V{copy['copy']}_q ") for line in lines)


def test_an_open_latch_state_must_store_its_data(latch):
    state = {"when": "D&SLEEP_B&!Q", "inputs": {"D": 1, "SLEEP_B": 1, "Q": 0}}
    with pytest.raises(LeakageError, match="the latch is open, so Q must equal D"):
        stored_levels(latch, state)
    with pytest.raises(LeakageError, match="gives no level of Q"):
        stored_levels(latch, {"when": "D&SLEEP_B", "inputs": {"D": 1, "SLEEP_B": 1}})
    garbled = dict(latch, latch=dict(latch["latch"], stored={"0": {"a_476_47#": 1}}))
    with pytest.raises(LeakageError, match="no level of every storage net for Q=0"):
        stored_levels(garbled, {"when": "!D&!SLEEP_B&!Q", "inputs": {"D": 0, "SLEEP_B": 0, "Q": 0}})


HELD = {"cell": "latch", "when": "!D&!SLEEP_B&Q", "copy": "c0s1",
        "inputs": {"D": 0, "SLEEP_B": 0, "Q": 1}, "currents": {"VPWR": "i(va)"},
        "storage": {"n": {"vector": "v(xc0s1.n)", "level": 0},
                    "p": {"vector": "v(xc0s1.p)", "level": 1}}, "holds": True}


def held_result(low, high, header=" x i(va) v(xc0s1.n) v(xc0s1.p)"):
    text = f"{header}\n 0 -1e-12 {low} {high}\n"
    return {"files": {f"leak_{CORNER}.txt": text, f"junction_{CORNER}.txt": " x\n 0\n"}}


@pytest.mark.parametrize("low, high, message", [
    (VDD, 1e-9, "copy c0s1 of latch in state !D&!SLEEP_B&Q settled on the other stored value"),
    (0.451, VDD, "settled on neither stored value, with storage net n at 0.451 V against 0 V"),
    (0.0, VDD - 0.451, "settled on neither stored value, with storage net p at 1.349 V"),
])
def test_a_copy_off_its_stored_value_fails(low, high, message):
    with pytest.raises(LeakageError, match=message):
        leak_results(held_result(low, high), {"copies": [HELD], "flavours": []}, CORNER)


def test_a_copy_inside_the_margin_keeps_its_storage_voltages():
    states = leak_results(held_result(0.449, VDD - 0.449), {"copies": [HELD], "flavours": []},
                          CORNER)["states"]["latch"]
    assert states[0]["storage_v"] == {"n": 0.449, "p": pytest.approx(VDD - 0.449)}


@pytest.mark.parametrize("header, message", [
    (" x i(va) v(xc0s1.n)", "wrote no voltage of storage net p of copy c0s1"),
    (" x i(va) v(xc0s1.p) v(xc0s1.n)", "not the 3 the deck writes"),
    ("", "wrote no voltage of storage net n"),
])
def test_a_missing_storage_voltage_fails(header, message):
    with pytest.raises(LeakageError, match=message):
        leak_results(held_result(0.0, VDD, header), {"copies": [HELD], "flavours": []}, CORNER)


def latch_model(data, fits, whens):
    devices = read_subckt(Path(data["netlist"]), data["cell"]).devices
    rails = {port: VDD if POWER_PORTS[port] == "vdd" else 0.0
             for port in data["ports"] if port in POWER_PORTS}
    states = {s["when"]: s for s in data["leakage_states"]}
    return [(when, solve_state(devices, state_levels(data, states[when], rails, VDD), fits,
                               None, VDD)) for when in whens]


def test_the_model_solves_every_latch_state_with_its_loop_at_the_stored_levels(latch, tt_fits):
    whens = [s["when"] for s in latch["leakage_states"]]
    for when, solved in latch_model(latch, tt_fits, whens):
        stored = latch["latch"]["stored"]["1" if when.endswith("&Q") else "0"]
        assert {net: solved["volts"][net] for net in stored} == {
            net: level * VDD for net, level in stored.items()}
        assert solved["volts"]["Q"] == (VDD if when.endswith("&Q") else 0.0)
        assert solved["power_w"] > 0


@pytest.mark.parametrize("whens", [("!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"),
                                   ("!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q")])
def test_both_stored_values_of_one_input_state_in_both_orders(latch, tt_fits, whens):
    solved = dict(latch_model(latch, tt_fits, whens))
    low, high = (solved[w]["power_w"] * 1e9 for w in ("!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"))
    assert low != pytest.approx(high, rel=0.01)
    rows = [{"when": when, "power_nw": solved[when]["power_w"] * 1e9} for when in whens]
    checked = compare(LATCH, rows, rows, VDD)
    assert largest(checked)["when"] == ("!D&!SLEEP_B&!Q" if low > high else "!D&!SLEEP_B&Q")
    assert [row["floor"] for row in checked] == [row["when"] != largest(checked)["when"]
                                                 for row in checked]


# ----------------------------------------------------------------------------
# ngspice: latch copies against their operating points
# ----------------------------------------------------------------------------
def test_a_held_latch_state_against_its_operating_point(tmp_path, tt_fits):
    """One held state alone, so that the strict 10% rule judges it without a floor."""
    from chelm.discover import discover
    from chelm.leakage import fit_leakage, sample_leakage
    kit = Kit()
    data = by_when(discover(LATCH, tmp_path, kit), "!D&!SLEEP_B&Q")
    sample_leakage([data], CORNER, tmp_path, kit, pool=Pool(tmp_path, kit, CORNER, jobs=1))
    fit_leakage([data], CORNER, tmp_path, tt_fits)
    measured = json.loads((tmp_path / CORNER / "samples" / "leakage.json").read_text())
    volts = measured["states"][LATCH][0]["storage_v"]
    assert volts["a_476_47#"] < 0.01 and volts["a_629_21#"] > VDD - 0.01
    [row] = cell_rows(LATCH, CORNER, tmp_path, ["!D&!SLEEP_B&Q"])
    assert not row["floor"] and row["pass"] and row["direct_nw"] > 0.001


def test_held_copies_without_a_nodeset_are_refused(tmp_path):
    """Both stored values of one input state, with the nodesets taken out of the deck:
    the two copies are then the same circuit and settle alike, so one of them is on
    the wrong value and the reader must refuse it."""
    from chelm.discover import discover
    kit = Kit()
    data = by_when(discover(LATCH, tmp_path, kit), "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q")
    deck, plan = leak_deck([data], CORNER, kit)
    bare = Session(deck.name, "\n".join(line for line in deck.circuit.splitlines()
                                        if not line.startswith(".nodeset")),
                   deck.runs, netlists=deck.netlists)
    result = Pool(tmp_path, kit, CORNER, jobs=1).run([bare])[deck.name]
    with pytest.raises(LeakageError, match=r"of \S+ in state D&!SLEEP_B&!?Q settled on "
                                           r"(the other|neither) stored value"):
        leak_results(result, plan, CORNER)
