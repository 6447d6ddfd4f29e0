# ----------------------------------------------------------------------------
# test_pin_energy.py  Input pin energy: states, energies, record and decks
# ----------------------------------------------------------------------------
import copy
import json
import re
from pathlib import Path
from string import Template

import pytest

from chelm.discover import discover
from chelm.kit import Kit, KitLiberty
from chelm.pin_energy import (OUTPUT_SWING, TAIL, TAIL_PJ, TICK, TIE_PJ, Copy, PinEnergyError,
                              Planned, Timing, choose, copy_energy, energy_session,
                              input_power, measure, pin_slews, quiet_outputs, quiet_states,
                              read_pin_energy, record_path, sample_pin_energy, when_of)
from chelm.spice import Pool, Progress
from hand_decks import run_deck

CORNER = "tt_025C_1v80"
VDD = 1.8
CASES = Path(__file__).parent / "cases" / "energy"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ISOLATION_DATA = {
    "cell": ISOLATION, "inputs": ["A", "SLEEP"], "outputs": ["X"], "latch": None,
    "pg_pins": {"VGND": "primary_ground", "VPWR": "primary_power"},
    "pins": {"A": {"related_power_pin": "VPWR"}, "SLEEP": {"related_power_pin": "VPWR"}},
    "arcs": [{"pin": "X", "related_pin": "A", "states": [{"SLEEP": 0}]},
             {"pin": "X", "related_pin": "SLEEP", "states": [{"A": 0}]}]}
INVERTER_DATA = {
    "cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "inputs": ["A"], "outputs": ["Y"],
    "latch": None, "pg_pins": {"KAPWR": "backup_power", "VPWR": "primary_power"},
    "pins": {"A": {"related_power_pin": "KAPWR"}},
    "arcs": [{"pin": "Y", "related_pin": "A", "states": [{}]}]}
LATCH_DATA = {
    "cell": "sky130_fd_sc_hd__lpflow_inputisolatch_1", "inputs": ["D", "SLEEP_B"],
    "outputs": ["Q"],
    "latch": {"data_in": "D", "enable": "SLEEP_B", "enable_level": 1, "state_pin": "Q",
              "storage": ["a_476_47#", "a_629_21#"],
              "stored": {"1": {"a_476_47#": 0, "a_629_21#": 1},
                         "0": {"a_476_47#": 1, "a_629_21#": 0}}},
    "arcs": [{"pin": "Q", "related_pin": "D", "states": [{"SLEEP_B": 1}]},
             {"pin": "Q", "related_pin": "SLEEP_B", "states": [{"D": 0, "Q": 1},
                                                               {"D": 1, "Q": 0}]}]}


def quiet_pool(build):
    return Pool(build, Kit(), CORNER, jobs=2, progress=Progress(open("/dev/null", "w")))


# ----------------------------------------------------------------------------
# Quiet states and the choice among them
# ----------------------------------------------------------------------------
def test_the_isolation_cell_has_one_quiet_state_a_pin():
    assert quiet_states(ISOLATION_DATA) == {"A": [{"SLEEP": 1}], "SLEEP": [{"A": 1}]}


def test_an_inverter_input_has_no_quiet_state():
    assert quiet_states(INVERTER_DATA) == {"A": []}


def test_the_latch_pins_are_quiet_only_where_they_cannot_move_q():
    assert quiet_states(LATCH_DATA) == {
        "D": [{"SLEEP_B": 0, "Q": 0}, {"SLEEP_B": 0, "Q": 1}],
        "SLEEP_B": [{"D": 0, "Q": 0}, {"D": 1, "Q": 1}]}


def test_a_pin_with_no_arc_is_quiet_in_every_state():
    data = dict(ISOLATION_DATA, arcs=ISOLATION_DATA["arcs"][:1])
    assert quiet_states(data)["SLEEP"] == [{"A": 0}, {"A": 1}]


def test_whens_name_each_level_and_the_stored_value_last():
    assert when_of({"SLEEP_B": 0, "Q": 1}) == "!SLEEP_B&Q"
    assert when_of({"SLEEP": 1}) == "SLEEP"
    assert when_of({}) is None


def candidate(name, rise, fall):
    return {"when": name, "rise_power": [0.0, rise, 0.0], "fall_power": [0.0, fall, 0.0]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_rise_plus_fall_energy_is_chosen_in_either_order(order):
    pair = [candidate("small", 0.004, 0.007), candidate("large", 0.004, 0.0072)]
    assert choose([pair[k] for k in order], 1)["when"] == "large"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_just_over_the_tie_band_wins_and_one_just_inside_it_does_not(order):
    over = [candidate("first", 0.001, 0.001), candidate("over", 0.001, 0.001 + 1.01 * TIE_PJ)]
    assert choose([over[k] for k in order], 1)["when"] == "over"
    inside = [candidate("first", 0.001, 0.001), candidate("inside", 0.001, 0.001 + 0.99 * TIE_PJ)]
    assert choose([inside[k] for k in order], 1)["when"] == inside[order[0]]["when"]


def test_no_candidate_fails():
    with pytest.raises(PinEnergyError, match="no candidate state"):
        choose([], 1)


# ----------------------------------------------------------------------------
# Energies of one copy
# ----------------------------------------------------------------------------
TIMING = Timing(1000, 3000, 23000, 25000, 45000)


def supply_values(index, ports, first, second, before=1e-11, held=2e-11, tails=(0.0, 0.0)):
    """Measures of a copy whose supplies deliver first and second J over the two windows,
    shared equally among its ports, with leakage before and held in W."""
    values = {}
    share = len(ports)
    for port in ports:
        prefix = f"{index}_{port}".lower()
        values.update({
            f"{prefix}_first": -first / VDD / share,
            f"{prefix}_second": -second / VDD / share,
            f"{prefix}_first_tail": -(held * TAIL * TICK + tails[0]) / VDD / share,
            f"{prefix}_second_tail": -(before * TAIL * TICK + tails[1]) / VDD / share,
            f"{prefix}_before": -before / VDD / share,
            f"{prefix}_held": -held / VDD / share})
    return values


def test_each_edge_is_its_supply_energy_less_leakage_on_both_sides_of_its_ramp():
    rising = Copy("p0", "A", {"SLEEP": 1}, 0, [0.1])
    before, held = 1e-9, 3e-9
    values = supply_values("p0", ["VPWR", "VPB"], 2e-15, 5e-15, before, held)
    found = copy_energy(rising, ["VPWR", "VPB"], values, TIMING, VDD, "copy")
    # the ramps end at 200 ps and 2.4 ns, the windows at 2.2 ns and 4.4 ns
    rise_leak = before * 100e-12 + held * 2100e-12
    fall_leak = held * 100e-12 + before * 2100e-12
    assert found["rise"] == pytest.approx((2e-15 - rise_leak) * 1e12, rel=1e-12)
    assert found["fall"] == pytest.approx((5e-15 - fall_leak) * 1e12, rel=1e-12)


def test_a_pin_that_starts_high_gives_its_fall_first():
    falling = Copy("p0", "SLEEP_B", {"D": 0, "Q": 0}, 1, [0.1])
    values = supply_values("p0", ["VPWR"], 2e-15, 5e-15, 0.0, 0.0)
    found = copy_energy(falling, ["VPWR"], values, TIMING, VDD, "copy")
    assert found == pytest.approx({"fall": 2e-3, "rise": 5e-3})


def test_a_copy_whose_supply_current_is_missing_fails_naming_it():
    values = supply_values("p0", ["VPWR"], 2e-15, 5e-15)
    with pytest.raises(PinEnergyError, match="copy of A: no value for p0_vpb_first"):
        copy_energy(Copy("p0", "A", {}, 0, [0.1]), ["VPWR", "VPB"], values, TIMING, VDD,
                    "copy of A")


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("part", [0, 1])
def test_a_window_tail_just_under_its_limit_passes_and_just_over_fails(share, passes, part):
    tails = [0.0, 0.0]
    tails[part] = share * TAIL_PJ * 1e-12
    values = supply_values("p0", ["VPWR"], 2e-15, 5e-15, tails=tuple(tails))
    rising = Copy("p0", "A", {}, 0, [0.1])
    if passes:
        copy_energy(rising, ["VPWR"], values, TIMING, VDD, "copy")
    else:
        with pytest.raises(PinEnergyError, match="the window is too short"):
            copy_energy(rising, ["VPWR"], values, TIMING, VDD, "copy")


def output_values(start, high, low):
    return {"p0_x_start": start, "p0_x_high": high, "p0_x_low": low}


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("rail", [0.0, VDD])
def test_an_output_just_under_ten_percent_from_its_rail_passes_and_just_over_fails(
        share, passes, rail):
    assert OUTPUT_SWING == 0.10
    away = share * OUTPUT_SWING * VDD
    moved = away if rail == 0.0 else rail - away
    values = output_values(rail, max(rail, moved), min(rail, moved))
    pin = Copy("p0", "A", {"SLEEP": 1}, 0, [0.1])
    if passes:
        quiet_outputs(pin, ["X"], values, VDD, "copy")
    else:
        with pytest.raises(PinEnergyError, match="switches an output"):
            quiet_outputs(pin, ["X"], values, VDD, "copy")


def test_a_latch_output_that_starts_at_the_other_stored_value_fails():
    values = {"p0_q_start": VDD, "p0_q_high": VDD, "p0_q_low": VDD}
    latch = Copy("p0", "D", {"SLEEP_B": 0, "Q": 0}, 0, [0.1], stored=0)
    with pytest.raises(PinEnergyError, match="leaves 0 V"):
        quiet_outputs(latch, ["Q"], values, VDD, "copy")


@pytest.mark.parametrize("value", [float("nan"), None, "0.1"])
def test_a_garbled_output_measure_fails(value):
    values = output_values(0.0, value, 0.0)
    with pytest.raises(PinEnergyError, match="not a number"):
        quiet_outputs(Copy("p0", "A", {}, 0, [0.1]), ["X"], values, VDD, "copy")


# ----------------------------------------------------------------------------
# Record and Liberty groups
# ----------------------------------------------------------------------------
def good_record(data):
    pins = {}
    for pin in data["inputs"]:
        pins[pin] = {"state": {"SLEEP": 1} if pin == "A" else {"A": 1},
                     "when": "SLEEP" if pin == "A" else "A", "slews": [0.01, 0.1, 1.5],
                     "rise_power": [-0.0005, -0.0005, -0.0004],
                     "fall_power": [0.0005, 0.0005, 0.0006]}
    return {"cell": data["cell"], "corner": CORNER, "vdd": VDD, "pins": pins}


def write_record(build, data, record):
    path = record_path(build, CORNER, data["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record if isinstance(record, str) else json.dumps(record))


def test_the_groups_carry_the_when_index_and_both_tables(tmp_path):
    write_record(tmp_path, ISOLATION_DATA, good_record(ISOLATION_DATA))
    groups = input_power(tmp_path, CORNER, ISOLATION_DATA)
    assert groups["A"] == [{"when": "SLEEP", "index_1": [0.01, 0.1, 1.5],
                            "rise_power": [-0.0005, -0.0005, -0.0004],
                            "fall_power": [0.0005, 0.0005, 0.0006]}]
    assert groups["SLEEP"][0]["when"] == "A"


def test_a_cell_with_kapwr_names_the_pin_own_supply_and_a_pin_with_no_state_has_none(
        tmp_path):
    data = dict(ISOLATION_DATA, pg_pins={"KAPWR": "backup_power", "VPWR": "primary_power"},
                pins={"A": {"related_power_pin": "KAPWR"},
                      "SLEEP": {"related_power_pin": "VPWR"}})
    record = good_record(data)
    record["pins"]["SLEEP"] = {"state": None, "when": None, "reason": "every state switches X"}
    write_record(tmp_path, data, record)
    groups = input_power(tmp_path, CORNER, data)
    assert groups["A"][0]["related_pg_pin"] == "KAPWR"
    assert list(groups["A"][0]) == ["when", "related_pg_pin", "index_1", "rise_power",
                                    "fall_power"]
    assert groups["SLEEP"] == []


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(PinEnergyError, match="is missing; run chelm sample first"):
        read_pin_energy(tmp_path, CORNER, ISOLATION_DATA)


def garble(record, change):
    record = copy.deepcopy(record)
    change(record)
    return record


GARBLED = [
    ("{not json", "is garbled"),
    ([], "holds no table of pins"),
    (lambda r: r.update(cell="sky130_fd_sc_hd__lpflow_inputiso0n_1"),
     "not of sky130_fd_sc_hd__lpflow_inputiso1p_1"),
    (lambda r: r["pins"].pop("SLEEP"), "not the inputs"),
    (lambda r: r["pins"]["A"].update(when="!SLEEP"), "is not that of state"),
    (lambda r: r["pins"]["A"].update(state={"SLEEP": 2}), "is not a level"),
    (lambda r: r["pins"]["A"]["rise_power"].pop(), "2 values for 3 slews"),
    (lambda r: r["pins"]["A"]["fall_power"].__setitem__(1, "0.1"), "not a number"),
    (lambda r: r["pins"]["A"]["fall_power"].__setitem__(1, float("nan")), "not a number"),
    (lambda r: r["pins"]["A"].update(slews=[0.1, 0.01, 1.5]), "do not rise"),
    (lambda r: r["pins"]["A"].pop("slews"), "slews is None"),
    (lambda r: r["pins"]["A"].update(state=None), "gives no reason"),
]


@pytest.mark.parametrize("change, says", GARBLED)
def test_a_garbled_record_fails(tmp_path, change, says):
    if isinstance(change, str):
        record = change
    elif callable(change):
        record = garble(good_record(ISOLATION_DATA), change)
    else:
        record = change
    write_record(tmp_path, ISOLATION_DATA, record)
    with pytest.raises(PinEnergyError, match=re.escape(says)):
        input_power(tmp_path, CORNER, ISOLATION_DATA)


# ----------------------------------------------------------------------------
# Kit slews
# ----------------------------------------------------------------------------
def test_slews_come_from_the_kit_power_tables_or_else_from_an_arc_delay_grid():
    liberty = KitLiberty(Kit().liberty(CORNER))
    slews, source = pin_slews(liberty, ISOLATION_DATA, "A")
    assert source == "kit power_inputs tables"
    assert len(slews) == 7 and slews[0] == 0.01 and slews[-1] == 1.5
    slews, source = pin_slews(liberty, INVERTER_DATA, "A")
    assert source == "kit delay grid of A-Y"
    assert slews == liberty.grids(INVERTER_DATA["cell"], "A", "Y")[0]


def test_a_pin_with_neither_power_tables_nor_an_arc_has_no_slews():
    liberty = KitLiberty(Kit().liberty(CORNER))
    with pytest.raises(PinEnergyError, match="no slews to ramp it with"):
        pin_slews(liberty, dict(INVERTER_DATA, arcs=[]), "A")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def direct_run(tmp_path, data):
    folder = tmp_path / "direct"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "direct.sp").write_text(Template(
        (CASES / "inputiso1p_a_sleep_high.sp").read_text()).substitute(
        models=Kit().models, netlist=Path(data["netlist"]).resolve()))
    done = run_deck(folder, "direct.sp", timeout=300)
    found = {name.lower(): float(value) for name, value in re.findall(
        r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert {"qpwr_rise", "qpb_rise", "qpwr_fall", "qpb_fall", "ipwr_low", "ipb_low"} <= \
        set(found), done.stdout[-2000:]
    return found


def test_a_of_inputiso1p_with_sleep_high_agrees_with_a_direct_deck(tmp_path, capsys):
    data = discover(ISOLATION, tmp_path, Kit())
    lines = sample_pin_energy([data], CORNER, tmp_path, Kit(), pool=quiet_pool(tmp_path))
    groups = input_power(tmp_path, CORNER, data)
    (group,) = groups["A"]
    assert group["when"] == "SLEEP"
    assert "related_pg_pin" not in group
    middle = group["index_1"].index(0.122474)
    assert any(line.split()[0].endswith(":A") and "SLEEP" in line for line in lines)

    # Leakage of the low state, 4e-12 W or so, is taken over both windows of the
    # direct deck; the high state's differs by under 1e-7 pJ over 3.2 ns.
    direct = direct_run(tmp_path, data)
    leak = -VDD * (direct["ipwr_low"] + direct["ipb_low"]) * 3204.1e-12
    rise = (-VDD * (direct["qpwr_rise"] + direct["qpb_rise"]) - leak) * 1e12
    fall = (-VDD * (direct["qpwr_fall"] + direct["qpb_fall"]) - leak) * 1e12
    assert direct["x_high"] - direct["x_low"] < 0.1 * VDD
    # the two edges differ in sign, so a swap or a factor of 2 is far outside 2%
    assert rise < 0 < fall
    assert group["rise_power"][middle] == pytest.approx(rise, rel=0.02)
    assert group["fall_power"][middle] == pytest.approx(fall, rel=0.02)


def test_a_copy_in_a_state_that_switches_its_output_fails(tmp_path):
    data = discover(ISOLATION, tmp_path, Kit())
    liberty = KitLiberty(Kit().liberty(CORNER))
    wrong = Copy("p0", "A", {"SLEEP": 0}, 0, [0.122474])
    session = energy_session(data, [wrong], CORNER, Kit(), liberty.header)
    results = quiet_pool(tmp_path).run([session])
    planned = Planned(data, [wrong], session, ["VPB", "VPWR"], {"A": "test"}, liberty.header)
    with pytest.raises(PinEnergyError, match=r"copy of A toggled with SLEEP=0: X leaves 0 V by "
                                             r"1\.\d+ V .* switches an output"):
        measure(planned, results, VDD)
