# ----------------------------------------------------------------------------
# test_worst_state.py  Worst branch and slowest sensitising state
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from chelm.arcs import arcs
from chelm.library import several_states_an_edge
from chelm.netlist import read_subckt
from chelm.stages import Circuit
from chelm.written import slowest_state

CASES = Path(__file__).parent / "cases" / "netlists"


def cell_arcs(case: str, name: str, reverse: bool, widths: dict | None = None) -> dict:
    """Arcs of a case netlist with its devices in the given order, and the widths
    (um) of the named devices changed."""
    lines = (CASES / case).read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    for device, width in (widths or {}).items():
        devices = [" ".join(word if not (line.split()[0] == device and word.startswith("w="))
                            else f"w={width * 1e6:g}u" for word in line.split())
                   for line in devices]
    if reverse:
        devices = devices[::-1]
    header = [line for line in lines if line.startswith(".subckt")]
    text = "\n".join(header + devices + [".ends"]) + "\n"
    return {arc["related_pin"]: arc for arc in arcs(Circuit(read_subckt(text, name)))}


def fall_stack(arc: dict, state: dict) -> list:
    paths = arc["paths_by_state"][arc["states"].index(state)]
    return [(device["name"], device["position"], device["switching"])
            for device in paths["fall"][-1]["devices"]]


# ----------------------------------------------------------------------------
# Worst branch of a switching input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_switching_device_placed_lowest_is_taken(reverse):
    # with B and C high both branches conduct, of equal squares and depth
    arc = cell_arcs("two_places.spice", "two_places", reverse)["A"]
    assert fall_stack(arc, {"B": 1, "C": 1}) == [("X3", 1, False), ("X4", 2, True)]
    assert fall_stack(arc, {"B": 1, "C": 0}) == [("X1", 1, True), ("X2", 2, False)]
    assert fall_stack(arc, {"B": 0, "C": 1}) == [("X3", 1, False), ("X4", 2, True)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("narrow, stack", [
    (("X1", "X2"), [("X1", 1, True), ("X2", 2, False)]),
    (("X3", "X4"), [("X3", 1, False), ("X4", 2, True)]),
])
def test_branch_of_most_squares_is_taken(reverse, narrow, stack):
    arc = cell_arcs("two_places.spice", "two_places", reverse,
                    {name: 0.5 for name in narrow})["A"]
    assert fall_stack(arc, {"B": 1, "C": 1}) == stack


@pytest.mark.parametrize("reverse", [False, True])
def test_squares_outweigh_depth(reverse):
    # X1 alone is 0.75 squares, X2 over X3 is 0.3
    arc = cell_arcs("branches.spice", "branches", reverse,
                    {"X1": 0.2, "X2": 1.0, "X3": 1.0})["A"]
    assert fall_stack(arc, {"B": 1}) == [("X1", 1, True)]


def test_arc_of_several_states_an_edge_is_flagged():
    arc = cell_arcs("two_places.spice", "two_places", False)["A"]
    assert arc["when"] == "B|C"
    assert len(arc["states"]) == 3
    assert several_states_an_edge(arc)
    assert not several_states_an_edge(cell_arcs("two_places.spice", "two_places", False)["B"])


# ----------------------------------------------------------------------------
# Slowest state
# ----------------------------------------------------------------------------
def tables(rise, fall, rise_slew, fall_slew) -> dict:
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew,
            "fall_transition": fall_slew}


def flat(value) -> list:
    return [[value, value], [value, value]]


# A is slower on rise, B on fall, and each has its own transitions
SLOW_RISE = tables(flat(0.30), flat(0.10), flat(0.50), flat(0.20))
SLOW_FALL = tables(flat(0.20), flat(0.40), flat(0.60), flat(0.70))


@pytest.mark.parametrize("reverse", [False, True])
def test_each_edge_takes_its_slowest_state(reverse):
    states = [SLOW_RISE, SLOW_FALL][::-1 if reverse else 1]
    written, chosen = slowest_state(states)
    assert np.all(written["cell_rise"] == 0.30)
    assert np.all(written["rise_transition"] == 0.50)
    assert np.all(written["cell_fall"] == 0.40)
    assert np.all(written["fall_transition"] == 0.70)
    assert np.all(chosen["rise"] == states.index(SLOW_RISE))
    assert np.all(chosen["fall"] == states.index(SLOW_FALL))


@pytest.mark.parametrize("reverse", [False, True])
def test_state_slowest_at_some_entries_only(reverse):
    first = tables([[0.1, 0.5], [0.3, 0.2]], flat(0.1), [[1.0, 2.0], [3.0, 4.0]], flat(0.1))
    second = tables([[0.2, 0.4], [0.3, 0.6]], flat(0.1), [[5.0, 6.0], [7.0, 8.0]], flat(0.1))
    states = [first, second][::-1 if reverse else 1]
    written, _ = slowest_state(states)
    assert written["cell_rise"].tolist() == [[0.2, 0.5], [0.3, 0.6]]
    # the tie at (1, 0) takes the greater transition
    assert written["rise_transition"].tolist() == [[5.0, 2.0], [7.0, 8.0]]


def test_one_state_is_written_as_it_is():
    written, chosen = slowest_state([SLOW_FALL])
    assert all(written[name].tolist() == SLOW_FALL[name] for name in SLOW_FALL)
    assert np.all(chosen["rise"] == 0) and np.all(chosen["fall"] == 0)


@pytest.mark.parametrize("states, message", [
    ([], "no sensitising state"),
    ([SLOW_RISE, "garbled"], "state 1 holds no tables"),
    ([SLOW_RISE, {k: v for k, v in SLOW_FALL.items() if k != "fall_transition"}],
     "state 1 has no fall_transition"),
    ([SLOW_RISE, dict(SLOW_FALL, cell_fall=[[0.1, 0.2, 0.3]])], r"\(1, 3\), not \(2, 2\)"),
    ([SLOW_RISE, dict(SLOW_FALL, cell_rise=[[0.1, float("nan")], [0.1, 0.1]])],
     "not finite"),
    ([dict(SLOW_RISE, cell_rise=[0.1, 0.2])], "not a two-axis table"),
    ([dict(SLOW_RISE, cell_rise=[["a", "b"], ["c", "d"]])], "not a table of numbers"),
])
def test_missing_or_garbled_tables_fail(states, message):
    with pytest.raises(ValueError, match=message):
        slowest_state(states)
