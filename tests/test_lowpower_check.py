# ----------------------------------------------------------------------------
# test_lowpower_check.py  Proof runs of the written low-power attributes
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path
from string import Template

import pytest

from chelm.capacitance import charge_path
from chelm.checks import _read_library
from chelm.discover import discover
from chelm.kit import Kit, KitLiberty
from chelm.lowpower_check import (SHARE, LowPowerError, check_lowpower, judge_clamp,
                                  judge_rail, output_loads, proof_copies, proof_session,
                                  rail_claims, static_faults)
from chelm.spice import Pool, Progress
from chelm.toggle import ToggleError
from hand_decks import run_deck

CORNER = "tt_025C_1v80"
VDD = 1.8
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
HAND = Path(__file__).parent / "cases" / "lowpower"
KAPWR_PINS = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell",
              "VPB": "nwell", "VPWR": "primary_power"}


# ----------------------------------------------------------------------------
# Claims of a written power_down_function
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expression, claims", [
    ("(!KAPWR+VGND)",         {("KAPWR",): True, ("VPWR",): False, ("VGND",): True}),
    ("(!KAPWR + VGND)",       {("KAPWR",): True, ("VPWR",): False, ("VGND",): True}),
    ("(!VPWR+VGND)",          {("KAPWR",): False, ("VPWR",): True, ("VGND",): True}),
    ("(!KAPWR)",              {("KAPWR",): True, ("VPWR",): False, ("VGND",): False}),
    ("((!KAPWR&!VPWR)+VGND)", {("KAPWR",): False, ("VPWR",): False, ("VGND",): True,
                               ("KAPWR", "VPWR"): True}),
])
def test_each_rail_turned_off_is_claimed_down_or_up(expression, claims):
    down = rail_claims(expression, KAPWR_PINS)
    assert {flipped: down(flipped) for flipped in claims} == claims


@pytest.mark.parametrize("expression, error, message", [
    ("(!VDD+VGND)", LowPowerError, "names VDD"),
    ("(!VPB+VGND)", LowPowerError, "names VPB"),
    ("(VPWR+VGND)", LowPowerError, "true with every rail on"),
    ("(!VPWR+", ToggleError, "operand"),
])
def test_a_garbled_or_impossible_expression_fails(expression, error, message):
    with pytest.raises(error, match=message):
        rail_claims(expression, KAPWR_PINS)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def window(level, moved):
    """start, min and max of an output driven to level that moves by moved V."""
    start = level * VDD
    other = start - moved if level else start + moved
    return start, min(start, other), max(start, other)


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("share, down, passes", [
    (SHARE + 0.001, True, True), (SHARE - 0.001, True, False),
    (SHARE - 0.001, False, True), (SHARE + 0.001, False, False)])
def test_a_rail_claim_just_either_side_of_ten_percent(level, share, down, passes):
    moved, good = judge_rail(down, level, *window(level, share * VDD), VDD)
    assert moved == pytest.approx(share * VDD)
    assert good is passes


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("share, passes", [(SHARE - 0.001, True), (SHARE + 0.001, False)])
def test_a_clamp_just_either_side_of_ten_percent(level, share, passes):
    moved, good = judge_clamp(level, *window(level, share * VDD), VDD)
    assert moved == pytest.approx(share * VDD) and good is passes


def test_a_clamp_at_the_wrong_rail_fails():
    assert judge_clamp(1, 0.0, 0.0, 0.01, VDD)[1] is False


def test_an_output_that_did_not_start_at_its_driven_level_fails():
    with pytest.raises(LowPowerError, match="starts at 0.3 V"):
        judge_rail(True, 0, 0.3, 0.0, 1.4, VDD)


@pytest.mark.parametrize("start, low, high", [
    (float("nan"), 0.0, 1.8), (1.8, 0.0, float("inf")), (1.8, 1.0, 0.5), (1.2, 1.3, 1.8),
    (None, 0.0, 1.8), (True, 0.0, 1.8)])
def test_garbled_measures_fail(start, low, high):
    with pytest.raises(LowPowerError, match="cannot be judged"):
        judge_rail(True, 1, start, low, high, VDD)
    with pytest.raises(LowPowerError, match="cannot be judged"):
        judge_clamp(1, start, low, high, VDD)


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    declared = {"lpflow_inputisolatch_1": "SLEEP_B", "lpflow_inputiso0n_1": "SLEEP_B"}
    return build, {name: discover(name, build, Kit(), declared) for name in
                   ("lpflow_clkinvkapwr_2", "lpflow_inputisolatch_1", "lpflow_inputiso0n_1")}


def test_a_kapwr_cell_turns_off_every_rail_with_its_well_held_and_following(cells):
    copies = proof_copies(cells[1]["lpflow_clkinvkapwr_2"])
    assert [(c.kind, c.flipped, c.wells, c.level, c.sensed, c.state) for c in copies] == [
        ("rail", ("KAPWR",), (), 1, (), {"A": 0}),
        ("follow", ("KAPWR",), ("VPB",), 1, (), {"A": 0}),
        ("rail", ("VPWR",), (), 1, (), {"A": 0}),
        # no device reaches VPWR, so the cell's one nwell follows it
        ("follow", ("VPWR",), ("VPB",), 1, ("KAPWR",), {"A": 0}),
        ("rail", ("VGND",), (), 0, (), {"A": 1})]


def test_a_holding_latch_is_clamped_for_each_stored_value(cells):
    clamps = [c for c in proof_copies(cells[1]["lpflow_inputisolatch_1"]) if c.kind == "clamp"]
    assert [(c.toggled, c.middle, c.state, c.expected) for c in clamps] == [
        ("D", (), {"SLEEP_B": 0, "Q": 0}, {"Q": 0}),
        (None, ("D",), {"SLEEP_B": 0, "Q": 0}, {"Q": 0}),
        ("D", (), {"SLEEP_B": 0, "Q": 1}, {"Q": 1}),
        (None, ("D",), {"SLEEP_B": 0, "Q": 1}, {"Q": 1})]


def test_copies_number_on_from_the_cells_before(cells):
    copies = proof_copies(cells[1]["lpflow_inputiso0n_1"], 5)
    assert [c.index for c in copies] == [f"c{k}" for k in range(5, 5 + len(copies))]
    assert [c.expected for c in copies if c.kind == "clamp"] == [{"X": 0}, {"X": 0}]


# ----------------------------------------------------------------------------
# A written library of the inverter
# ----------------------------------------------------------------------------
def library_text(expression, always_on='"true"', kapwr_bias="VPB", rise=0.0039):
    pg = [("KAPWR", "backup_power", kapwr_bias), ("VGND", "primary_ground", "VNB"),
          ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", None)]
    lines = ['library ("lowpower_test") {', f'  cell ("{INVERTER}") {{']
    if always_on:
        lines.append(f"    always_on : {always_on};")
    for name, kind, bias in pg:
        lines += [f'    pg_pin ("{name}") {{', f"      pg_type : {kind};",
                  f'      voltage_name : "{name}";']
        lines += [f'      related_bias_pin : "{bias}";'] if bias else []
        lines.append("    }")
    lines += ['    pin ("A") {', "      direction : input;", f"      rise_capacitance : {rise};",
              "      fall_capacitance : 0.0037;", "      max_transition : 1.5;", "    }",
              '    pin ("Y") {', "      direction : output;", '      function : "(!A)";']
    if expression is not None:
        lines.append(f'      power_down_function : "{expression}";')
    lines += ["      max_transition : 1.5;", "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def inverter(cells):
    build, found = cells
    data = found["lpflow_clkinvkapwr_2"]
    path = charge_path(build, CORNER, INVERTER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": INVERTER, "corner": CORNER, "vdd": VDD,
                                "pins": {"A": {"rise": 0.0039, "fall": 0.0037, "matched": [
                                    {"slew": 0.01, "rise": 0.0031, "fall": 0.0034},
                                    {"slew": 0.12, "rise": 0.0039, "fall": 0.0036},
                                    {"slew": 1.5, "rise": 0.0045, "fall": 0.0037}]}}}))
    (build / "pending").write_text("")
    return build, data


def run_check(build, data, text, pool=None):
    folder = build / "lib" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chelm.lib").write_text(text)
    pool = pool or Pool(build, Kit(), CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    return check_lowpower([data], CORNER, build, Kit(), folder, build / "pending", pool)


def group_of(tmp_path, text):
    path = tmp_path / "cell.lib"
    path.write_text(text)
    return _read_library(path)[INVERTER]


def test_the_written_attributes_that_agree_pass(tmp_path, inverter):
    assert static_faults(inverter[1], group_of(tmp_path, library_text("(!KAPWR + VGND)")),
                         1.5, {"A": {"rise": 0.0039, "fall": 0.0037}}) == []


@pytest.mark.parametrize("text, message", [
    (library_text("(!VPWR+VGND)"), "power_down_function '(!VPWR+VGND)', discovery gives"),
    (library_text(None), "pin Y: no power_down_function"),
    (library_text("(!KAPWR+VGND)", always_on=None), "always_on is missing"),
    (library_text("(!KAPWR+VGND)", always_on='"maybe"'), "always_on is 'maybe'"),
    (library_text("(!KAPWR+VGND)", kapwr_bias="VNB"), "KAPWR: related_bias_pin VNB"),
    (library_text("(!KAPWR+VGND)", rise=0.0037), "rise_capacitance 0.0037"),
    (library_text("(!KAPWR+VGND)").replace("max_transition : 1.5;\n    }\n  }",
                                           "max_transition : 1.4;\n    }\n  }"),
     "pin Y: max_transition 1.4"),
    (library_text("(!KAPWR+VGND)").replace("direction : input;",
                                           'direction : input;\n      isolation_cell_data_pin : "true";'),
     "isolation_cell_data_pin is written"),
])
def test_written_attributes_that_disagree_fail(tmp_path, inverter, text, message):
    faults = static_faults(inverter[1], group_of(tmp_path, text), 1.5,
                           {"A": {"rise": 0.0039, "fall": 0.0037}})
    assert any(message in fault for fault in faults), faults


# ----------------------------------------------------------------------------
# The check through ngspice: one transient, judged against each written text
# ----------------------------------------------------------------------------
def test_the_right_power_down_function_is_proved(inverter, capsys):
    assert run_check(*inverter, library_text("(!KAPWR+VGND)")) == []
    out = capsys.readouterr().out
    assert "Y KAPWR off, wells held, Y driven high (A=0): claimed down" in out
    assert "KAPWR supplies" in out and "reported" in out
    assert f"{INVERTER}: 5 copies, 3 of 3 proofs pass" in out


def test_vpwr_named_in_a_kapwr_cell_fails_its_runs(inverter):
    failures = run_check(*inverter, library_text("(!VPWR+VGND)"))
    runs = [line for line in failures if line.endswith("FAIL")]
    assert [line.split(": ")[0].split(" Y ", 1)[1] for line in runs] == [
        "KAPWR off, wells held, Y driven high (A=0)",
        "VPWR off, wells held, Y driven high (A=0)"]
    assert "claimed up, moves 1.0" in runs[0] and "claimed down, moves 0.0000 V" in runs[1]


def test_a_missing_ground_term_fails_its_run(inverter):
    failures = run_check(*inverter, library_text("(!KAPWR)"))
    runs = [line for line in failures if line.endswith("FAIL")]
    assert len(runs) == 1
    assert "VGND off, wells held, Y driven low (A=1): claimed up, moves 1.0" in runs[0]


def test_two_rail_runs_agree_with_a_hand_deck(inverter, tmp_path):
    build, data = inverter
    kit = Kit()
    copies = proof_copies(data)
    session = proof_session([(data, copies, output_loads(data, KitLiberty(kit.liberty(CORNER))))],
                            CORNER, kit)
    pool = Pool(build, kit, CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    values = pool.run([session])[session.runs[0].name]["values"]
    assert [(copies[k].flipped, copies[k].wells) for k in (0, 3)] == [
        (("KAPWR",), ()), (("VPWR",), ("VPB",))]

    deck = tmp_path / "hand.sp"
    deck.write_text(Template((HAND / "clkinvkapwr_rails_off.sp").read_text()).substitute(
        models=kit.models, netlist=Path(data["netlist"]).resolve()))
    done = run_deck(tmp_path, deck.name, timeout=300)
    hand = {key.lower(): float(value) for key, value in re.findall(
        r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert {"y1_low", "y2_low", "ka2_current"} <= set(hand), done.stdout[-2000:]
    # Y falls to about 0.8 V and 0.7 V, and KAPWR delivers about 10 mA, so a lost sign,
    # a swapped copy or a factor of 2 is far outside these bounds
    assert values["c0_y_low"] == pytest.approx(hand["y1_low"], abs=0.01 * VDD)
    assert values["c3_y_low"] == pytest.approx(hand["y2_low"], abs=0.01 * VDD)
    assert values["c3_kapwr_current"] == pytest.approx(hand["ka2_current"], rel=0.02)
    assert hand["ka2_current"] < -1e-3


class Answers:
    """A pool whose one run gives fixed values."""

    def __init__(self, values):
        self.values = values

    def run(self, sessions):
        return {session.runs[0].name: {"values": self.values} for session in sessions}

    def tally(self):
        return {}


def test_a_missing_or_garbled_run_result_fails(inverter):
    values = {f"c{k}_y_{what}": level for k, level in enumerate((1.8, 1.8, 1.8, 1.8, 0.0))
              for what in ("start", "low", "high")}
    values["c3_kapwr_current"] = -1e-3
    assert run_check(*inverter, library_text("(!KAPWR+VGND)"), Answers(values)) == [
        f"{INVERTER} Y KAPWR off, wells held, Y driven high (A=0): claimed down, moves "
        "0.0000 V (0.0%)  FAIL",
        f"{INVERTER} Y VGND off, wells held, Y driven low (A=1): claimed down, moves "
        "0.0000 V (0.0%)  FAIL"]
    missing = dict(values)
    del missing["c2_y_high"]
    failures = run_check(*inverter, library_text("(!KAPWR+VGND)"), Answers(missing))
    assert any("VPWR off, wells held" in line and "'c2_y_high'" in line for line in failures)
    garbled = dict(values, c3_kapwr_current=float("nan"))
    failures = run_check(*inverter, library_text("(!KAPWR+VGND)"), Answers(garbled))
    assert any("KAPWR current is nan" in line for line in failures)


def test_a_missing_library_or_cell_fails(inverter, tmp_path):
    build, data = inverter
    with pytest.raises(LowPowerError, match="library .* is missing"):
        check_lowpower([data], CORNER, build, Kit(), tmp_path, build / "pending")
    other = library_text("(!KAPWR+VGND)").replace(INVERTER, "sky130_fd_sc_hd__other")
    assert run_check(build, data, other, Answers({})) == [
        f"{INVERTER}: not in {build / 'lib' / CORNER / 'chelm.lib'}, and "
        f"cell:{INVERTER}/{CORNER} is not in {build / 'pending'}"]
