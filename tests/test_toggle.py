# ----------------------------------------------------------------------------
# test_toggle.py  Toggle check: whens, states, judgement and decks
# ----------------------------------------------------------------------------
import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from chelm.checks import CheckError, _read_library
from chelm.discover import discover
from chelm.kit import Kit
from chelm.spice import Pool, Progress
from chelm.toggle import (ARC_SWING, LOAD, NON_ARC_SWING, Copy, ToggleError, check_toggle,
                          evaluate, judge, parse_when, plan_cell, preset_fault, toggle_copies,
                          toggle_session)

CORNER = "tt_025C_1v80"
VDD = 1.8
ISOLATION = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISOLATION_ARCS = [
    {"pin": "X", "related_pin": "A", "timing_sense": "positive_unate",
     "timing_type": "combinational", "when": "!SLEEP", "states": [{"SLEEP": 0}]},
    {"pin": "X", "related_pin": "SLEEP", "timing_sense": "negative_unate",
     "timing_type": "combinational", "when": "A", "states": [{"A": 1}]},
]
ISOLATION_DATA = {"cell": ISOLATION, "inputs": ["A", "SLEEP"], "outputs": ["X"],
                  "latch": None, "arcs": ISOLATION_ARCS}
LATCH_DATA = {
    "cell": LATCH, "inputs": ["D", "SLEEP_B"], "outputs": ["Q"],
    "latch": {"data_in": "D", "enable": "SLEEP_B", "enable_level": 1, "state_pin": "Q",
              "storage": ["a_476_47#", "a_629_21#"],
              "stored": {"1": {"a_476_47#": 0, "a_629_21#": 1},
                         "0": {"a_476_47#": 1, "a_629_21#": 0}}},
    "arcs": [
        {"pin": "Q", "related_pin": "D", "timing_sense": "positive_unate",
         "timing_type": "combinational", "when": "SLEEP_B", "states": [{"SLEEP_B": 1}]},
        {"pin": "Q", "related_pin": "SLEEP_B", "timing_sense": "non_unate",
         "timing_type": "rising_edge", "when": "!D&Q|D&!Q",
         "states": [{"D": 0, "Q": 1}, {"D": 1, "Q": 0}]},
    ]}


def quiet_pool(build, jobs=2):
    return Pool(build, Kit(), CORNER, jobs=jobs, progress=Progress(open("/dev/null", "w")))


def library_text(cells: dict) -> str:
    """A written library of cells, each a list of (output, related pin, when or None)."""
    lines = ['library ("toggle_test") {']
    for cell, timings in cells.items():
        lines.append(f'  cell ("{cell}") {{')
        for output in sorted({output for output, _, _ in timings}):
            lines += [f'    pin ("{output}") {{', "      direction : output;"]
            for pin, related, when in timings:
                if pin != output:
                    continue
                lines += ["      timing () {", f'        related_pin : "{related}";',
                          "        timing_type : combinational;"]
                if when is not None:
                    lines.append(f'        when : "{when}";')
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    return "\n".join(lines + ["}"]) + "\n"


def cell_group(tmp_path, cell, timings):
    path = tmp_path / "group.lib"
    path.write_text(library_text({cell: timings}))
    return _read_library(path)[cell]


WRITTEN = [("X", "A", "!SLEEP"), ("X", "SLEEP", "A")]


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("share, passes", [(ARC_SWING + 0.001, True), (ARC_SWING - 0.001, False)])
@pytest.mark.parametrize("rising", [True, False])
def test_an_arc_passes_just_above_ninety_percent_and_fails_just_below(share, passes, rising):
    start, other = (0.0, share * VDD) if rising else (VDD, VDD - share * VDD)
    swing, good = judge("arc", start, min(start, other), max(start, other), VDD)
    assert swing == pytest.approx(share * VDD)
    assert good is passes


@pytest.mark.parametrize("share, passes", [(NON_ARC_SWING - 0.001, True),
                                           (NON_ARC_SWING + 0.001, False)])
@pytest.mark.parametrize("rail", [0.0, VDD])
def test_a_non_arc_passes_just_under_ten_percent_from_its_rail_and_fails_just_over(
        share, passes, rail):
    away = rail + share * VDD if rail == 0 else rail - share * VDD
    swing, good = judge("non-arc", rail, min(rail, away), max(rail, away), VDD)
    assert swing == pytest.approx(share * VDD)
    assert good is passes


def test_a_non_arc_that_moves_from_one_rail_to_the_other_fails():
    swing, good = judge("non-arc", 0.0, 0.0, VDD, VDD)
    assert swing == pytest.approx(VDD) and not good


@pytest.mark.parametrize("start, low, high", [
    (float("nan"), 0.0, 1.8), (0.0, 0.0, float("inf")), (0.0, 1.0, 0.5), (1.2, 0.0, 1.0),
    (None, 0.0, 1.8)])
def test_garbled_measures_fail(start, low, high):
    with pytest.raises(ToggleError, match="cannot be judged"):
        judge("arc", start, low, high, VDD)


def test_a_latch_that_did_not_start_at_its_stored_value_fails():
    held = Copy("c0", "SLEEP_B", 0, {"D": 1}, 0, "Q")
    assert preset_fault(held, "Q", 0.02, VDD) is None
    assert "did not hold" in preset_fault(held, "Q", 1.75, VDD)
    assert preset_fault(Copy("c1", "D", 0, {"SLEEP_B": 1}, None, "Q"), "Q", 1.75, VDD) is None


# ----------------------------------------------------------------------------
# When parser
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, function", [
    ("A", lambda a, b, c: a),
    ("!A", lambda a, b, c: 1 - a),
    ("A'", lambda a, b, c: 1 - a),
    ("!A'", lambda a, b, c: a),
    ("A&B", lambda a, b, c: a & b),
    ("A*B", lambda a, b, c: a & b),
    ("A B", lambda a, b, c: a & b),
    ("A  !B", lambda a, b, c: a & (1 - b)),
    ("A|B", lambda a, b, c: a | b),
    ("A+B", lambda a, b, c: a | b),
    ("A^B", lambda a, b, c: a ^ b),
    ("A|B&C", lambda a, b, c: a | (b & c)),
    ("A&B|C", lambda a, b, c: (a & b) | c),
    ("A^B&C", lambda a, b, c: (a ^ b) & c),
    ("C&A^B", lambda a, b, c: c & (a ^ b)),
    ("!A^B", lambda a, b, c: (1 - a) ^ b),
    ("(A|B)&!C", lambda a, b, c: (a | b) & (1 - c)),
    ("!(A B)", lambda a, b, c: 1 - (a & b)),
    ("(A+B)' C", lambda a, b, c: (1 - (a | b)) & c),
    (" !D&Q | D&!Q ", lambda a, b, c: 0),
    ("1", lambda a, b, c: 1),
    ("0", lambda a, b, c: 0),
    ("A|1", lambda a, b, c: 1),
])
def test_good_whens_parse_to_their_truth_table(text, function):
    tree = parse_when(text)
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                values = {"A": a, "B": b, "C": c, "D": a, "Q": a}
                assert evaluate(tree, values) == function(a, b, c), (text, a, b, c)


@pytest.mark.parametrize("text", ["", "   ", "A&", "&A", "A||B", "(A", "A)", "A(B)", "A!B",
                                  "A#B", "A & & B", "()", "!", "A B)", "10", "A-B", "A'B"])
def test_garbled_whens_fail(text):
    with pytest.raises(ToggleError):
        parse_when(text)


def test_a_name_with_no_value_fails():
    with pytest.raises(ToggleError, match="no value for B"):
        evaluate(parse_when("A&B"), {"A": 1})


# ----------------------------------------------------------------------------
# States and claims
# ----------------------------------------------------------------------------
def test_the_latch_holds_its_stored_value_only_where_its_enable_is_closed():
    copies = toggle_copies(LATCH_DATA)
    found = [(c.pin, c.start, c.text()) for c in copies]
    assert found == [("D", 0, "SLEEP_B=0 Q=0"), ("D", 0, "SLEEP_B=0 Q=1"), ("D", 0, "SLEEP_B=1"),
                     ("SLEEP_B", 0, "D=0 Q=0"), ("SLEEP_B", 0, "D=0 Q=1"),
                     ("SLEEP_B", 0, "D=1 Q=0"), ("SLEEP_B", 0, "D=1 Q=1")]


def test_a_latch_open_low_pulses_its_enable_from_high():
    data = copy.deepcopy(LATCH_DATA)
    data["latch"]["enable_level"] = 0
    copies = toggle_copies(data)
    assert {c.start for c in copies if c.pin == "SLEEP_B"} == {1}
    assert [c.text() for c in copies if c.pin == "D"] == ["SLEEP_B=0", "SLEEP_B=1 Q=0",
                                                          "SLEEP_B=1 Q=1"]


def test_the_written_whens_split_each_pin_into_arc_and_non_arc_states(tmp_path):
    group = cell_group(tmp_path, LATCH, [("Q", "D", "SLEEP_B"), ("Q", "SLEEP_B", "!D&Q|D&!Q")])
    plan = plan_cell(LATCH_DATA, group, set())
    assert plan.faults == []
    assert [(c.arc, c.copy.text(), c.kind) for c in plan.claims] == [
        ("D-Q", "SLEEP_B=0 Q=0", "non-arc"), ("D-Q", "SLEEP_B=0 Q=1", "non-arc"),
        ("D-Q", "SLEEP_B=1", "arc"),
        ("SLEEP_B-Q", "D=0 Q=0", "non-arc"), ("SLEEP_B-Q", "D=0 Q=1", "arc"),
        ("SLEEP_B-Q", "D=1 Q=0", "arc"), ("SLEEP_B-Q", "D=1 Q=1", "non-arc")]


def test_a_when_that_admits_a_state_discovery_did_not_list_fails(tmp_path):
    group = cell_group(tmp_path, ISOLATION, [("X", "A", None), ("X", "SLEEP", "A|A&!A")])
    plan = plan_cell(ISOLATION_DATA, group, set())
    assert plan.faults == [
        f"{ISOLATION} A-X: written with no when, the arc admits SLEEP=1, a state that "
        "discovery does not list for the arc"]
    assert ("A-X", "SLEEP=1", "arc") in [(c.arc, c.copy.text(), c.kind) for c in plan.claims]


@pytest.mark.parametrize("when, says", [
    ("!SLEEP&", "'!SLEEP&' cannot be judged"),
    ("!(SLEEP", "'!(SLEEP' cannot be judged"),
    ("!SLEPE", "names SLEPE, no side input of the arc"),
    ("A&!SLEEP", "names A, no side input of the arc"),
])
def test_a_garbled_when_fails_naming_cell_arc_and_text(tmp_path, when, says):
    group = cell_group(tmp_path, ISOLATION, [("X", "A", when), ("X", "SLEEP", "A")])
    plan = plan_cell(ISOLATION_DATA, group, set())
    assert len(plan.faults) == 1
    assert plan.faults[0].startswith(f"{ISOLATION} A-X: the written when '{when}'")
    assert says in plan.faults[0]
    assert {c.arc for c in plan.claims} == {"SLEEP-X"}


def test_a_when_that_turns_on_the_stored_value_of_an_open_latch_fails(tmp_path):
    group = cell_group(tmp_path, LATCH, [("Q", "D", "SLEEP_B&Q"), ("Q", "SLEEP_B", "!D&Q|D&!Q")])
    plan = plan_cell(LATCH_DATA, group, set())
    assert len(plan.faults) == 1 and "turns on Q in state SLEEP_B=1" in plan.faults[0]


def test_a_timing_group_of_no_discovered_arc_fails(tmp_path):
    data = copy.deepcopy(ISOLATION_DATA)
    data["arcs"] = data["arcs"][:1]
    plan = plan_cell(data, cell_group(tmp_path, ISOLATION, WRITTEN), set())
    assert plan.faults == [f"{ISOLATION} SLEEP-X: a timing group, but discovery lists no "
                           "such arc"]
    # with no arc discovered, every state of the pair is a claimed non-arc
    assert [(c.copy.text(), c.kind) for c in plan.claims if c.arc == "SLEEP-X"] == [
        ("A=0", "non-arc"), ("A=1", "non-arc")]


def test_an_omitted_arc_is_neither_arc_nor_non_arc(tmp_path):
    plan = plan_cell(ISOLATION_DATA, cell_group(tmp_path, ISOLATION, WRITTEN[1:]), {"A-X"})
    assert plan.faults == []
    assert {c.arc for c in plan.claims} == {"SLEEP-X"}
    assert plan.notes == [f"{ISOLATION} A-X: left out in omitted.json, so neither an arc nor "
                          "a non-arc, and not judged"]


def test_a_discovered_arc_neither_written_nor_omitted_fails(tmp_path):
    plan = plan_cell(ISOLATION_DATA, cell_group(tmp_path, ISOLATION, WRITTEN[1:]), set())
    assert plan.faults == [f"{ISOLATION} A-X: a discovered arc with no timing group, and not "
                           "left out in omitted.json"]


# ----------------------------------------------------------------------------
# Inputs of the check
# ----------------------------------------------------------------------------
def lib_tree(tmp_path, written=WRITTEN, omitted="[]"):
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (folder / "chelm.lib").write_text(library_text({ISOLATION: written}))
    if omitted is not None:
        (folder / "omitted.json").write_text(omitted)
    (tmp_path / "pending").write_text("check:paths  not built\n")
    return folder


class NoSimulation:
    def run(self, sessions):
        raise AssertionError("the check simulated")


def test_a_missing_library_fails(tmp_path):
    folder = lib_tree(tmp_path)
    (folder / "chelm.lib").unlink()
    with pytest.raises(CheckError, match="chelm.lib is missing"):
        check_toggle([ISOLATION_DATA], CORNER, tmp_path, Kit(), folder, tmp_path / "pending",
                     pool=NoSimulation())


@pytest.mark.parametrize("omitted, says", [(None, "omitted.json is missing"),
                                           ("{", "omitted.json is garbled"),
                                           ('{"cell": 1}', "omitted.json is garbled")])
def test_a_missing_or_garbled_left_out_list_fails(tmp_path, omitted, says):
    folder = lib_tree(tmp_path, omitted=omitted)
    with pytest.raises(CheckError, match=says):
        check_toggle([ISOLATION_DATA], CORNER, tmp_path, Kit(), folder, tmp_path / "pending",
                     pool=NoSimulation())


def test_a_cell_missing_from_the_library_and_not_pending_fails(tmp_path):
    folder = lib_tree(tmp_path)
    other = dict(ISOLATION_DATA, cell="sky130_fd_sc_hd__lpflow_inputiso1p_1")
    failures = check_toggle([other], CORNER, tmp_path, Kit(), folder, tmp_path / "pending",
                            pool=NoSimulation())
    assert failures == ["sky130_fd_sc_hd__lpflow_inputiso1p_1: not in "
                        f"{folder / 'chelm.lib'}, and "
                        "cell:sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80 is not in "
                        f"{tmp_path / 'pending'}"]


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def test_a_wider_when_is_printed_before_simulation_and_its_state_does_not_toggle(
        tmp_path, capsys):
    data = discover(ISOLATION, tmp_path, Kit())
    folder = lib_tree(tmp_path, written=[("X", "A", None), ("X", "SLEEP", "A")])
    pool = quiet_pool(tmp_path)
    printed = []

    class Watched:
        def run(self, sessions):
            printed.append(capsys.readouterr().out)
            return pool.run(sessions)

        def tally(self):
            return pool.tally()

    failures = check_toggle([data], CORNER, tmp_path, Kit(), folder, tmp_path / "pending",
                            pool=Watched())
    listed = (f"{ISOLATION} A-X: written with no when, the arc admits SLEEP=1, a state "
              "that discovery does not list for the arc")
    assert f"FAIL {listed}" in printed[0]
    assert failures[0] == listed
    assert len(failures) == 2
    assert failures[1].startswith(f"{ISOLATION} A-X SLEEP=1: admitted by the when, but X "
                                  "swings ")
    lines = capsys.readouterr().out.splitlines()
    assert f"{ISOLATION}: 4 states toggled, 3 of 4 claims pass" in lines


def test_the_kit_whens_of_the_isolation_cell_pass(tmp_path, capsys):
    data = discover(ISOLATION, tmp_path, Kit())
    assert [(a["related_pin"], a["when"]) for a in data["arcs"]] == [("A", "!SLEEP"),
                                                                     ("SLEEP", "A")]
    folder = lib_tree(tmp_path)
    failures = check_toggle([data], CORNER, tmp_path, Kit(), folder, tmp_path / "pending",
                            pool=quiet_pool(tmp_path))
    assert failures == []
    lines = [line.split() for line in capsys.readouterr().out.splitlines()
             if line.startswith(ISOLATION + " ")]
    assert [(w[2], w[3], w[4], w[-1]) for w in lines] == [
        ("A", "SLEEP=0", "arc", "pass"), ("A", "SLEEP=1", "non-arc", "pass"),
        ("SLEEP", "A=0", "non-arc", "pass"), ("SLEEP", "A=1", "arc", "pass")]


LATCH_DECK = """* direct run: inputisolatch_1 SLEEP_B pulsed high with D={d}, Q stored {stored}
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
vd d 0 {d_level}
vs s 0 pwl(0 0 50p 0 150p 1.8 2150p 1.8 2250p 0)
x1 d s 0 0 vdd vdd q sky130_fd_sc_hd__lpflow_inputisolatch_1
cq q 0 {load}
.ic v(x1.a_476_47#)={first} v(x1.a_629_21#)={second}
.tran 2p 4.25n
.meas tran q_start find v(q) at=50p
.meas tran q_high max v(q)
.meas tran q_low min v(q)
.end
"""


def direct_latch(tmp_path, data, d, stored):
    levels = data["latch"]["stored"][str(stored)]
    folder = tmp_path / f"direct-{d}-{stored}"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "direct.sp").write_text(LATCH_DECK.format(
        models=Kit().models, netlist=Path(data["netlist"]).resolve(), d=d, d_level=d * VDD,
        stored=stored, load=f"{LOAD:g}", first=levels["a_476_47#"] * VDD,
        second=levels["a_629_21#"] * VDD))
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True,
                          text=True)
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^(q_\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert set(found) == {"q_start", "q_high", "q_low"}, done.stdout[-2000:]
    return found


def test_a_latch_copy_agrees_with_a_direct_run_of_its_state(tmp_path):
    data = discover(LATCH, tmp_path, Kit())
    assert data["latch"]["storage"] == ["a_476_47#", "a_629_21#"]
    copies = toggle_copies(data)
    session = toggle_session(data, copies, CORNER, Kit())
    values = quiet_pool(tmp_path).run([session])[session.runs[0].name]["values"]
    index = next(c.index for c in copies if c.pin == "SLEEP_B" and c.text() == "D=1 Q=0")
    toggled = {what: values[f"{index}_q_{what}"] for what in ("start", "high", "low")}

    direct = direct_latch(tmp_path, data, 1, 0)
    swapped = direct_latch(tmp_path, data, 1, 1)
    # the swapped state starts at the other rail and never moves
    assert abs(direct["q_start"] - swapped["q_start"]) > 0.9 * VDD
    assert swapped["q_high"] - swapped["q_low"] < 0.1 * VDD
    for what in ("start", "high", "low"):
        assert toggled[what] == pytest.approx(direct[f"q_{what}"], abs=0.005), what


def test_the_command_fails_on_a_missing_library(tmp_path, capsys):
    from chelm.cli import main
    (tmp_path / "discover").mkdir()
    (tmp_path / "discover" / f"{ISOLATION}.json").write_text(json.dumps(ISOLATION_DATA))
    (tmp_path / "cells.txt").write_text(f"{ISOLATION} built\n")
    folder = lib_tree(tmp_path)
    (folder / "chelm.lib").unlink()
    code = main(["--build", str(tmp_path), "check", "toggle", "--cells",
                 str(tmp_path / "cells.txt"), "--lib", str(tmp_path / "lib"), "--pending",
                 str(tmp_path / "pending")])
    assert code == 2
    assert "chelm.lib is missing" in capsys.readouterr().err
