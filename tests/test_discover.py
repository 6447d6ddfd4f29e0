# ----------------------------------------------------------------------------
# test_discover.py  Function, arcs, stacks and latch of the lpflow cells
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from chelm.arcs import arcs, latch_group
from chelm.discover import discover, format_report
from chelm.kit import Kit, subckt_text
from chelm.netlist import read_subckt
from chelm.stages import Circuit, DiscoveryError

CASES = Path(__file__).parent / "cases" / "netlists"

CELLS = ["lpflow_clkinvkapwr_2", "lpflow_inputiso1p_1", "lpflow_inputiso0n_1",
         "lpflow_isobufsrc_4", "lpflow_clkbufkapwr_8", "lpflow_inputisolatch_1"]


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit = Kit()
    return {cell: discover(cell, build, kit) for cell in CELLS}


def arc(data, related_pin):
    matches = [arc for arc in data["arcs"] if arc["related_pin"] == related_pin]
    assert len(matches) == 1
    return matches[0]


def stack(stage):
    return [(device["name"], device["position"], device["depth"], device["switching"])
            for device in stage["devices"]]


# ----------------------------------------------------------------------------
# Function and arcs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, output, function", [
    ("lpflow_clkinvkapwr_2",  "Y", "(!A)"),
    ("lpflow_inputiso1p_1",   "X", "(A|SLEEP)"),
    ("lpflow_inputiso0n_1",   "X", "(A&SLEEP_B)"),
    ("lpflow_isobufsrc_4",    "X", "(A&!SLEEP)"),
    ("lpflow_clkbufkapwr_8",  "X", "(A)"),
    ("lpflow_inputisolatch_1", "Q", "IQ"),
])
def test_function(found, cell, output, function):
    data = found[cell]
    assert data["outputs"] == [output]
    assert data["pins"][output]["function"] == function


@pytest.mark.parametrize("cell, related_pin, sense, when, sdf_cond", [
    ("lpflow_clkinvkapwr_2",  "A",       "negative_unate", "",        ""),
    ("lpflow_inputiso1p_1",   "A",       "positive_unate", "!SLEEP",  "SLEEP == 1'b0"),
    ("lpflow_inputiso1p_1",   "SLEEP",   "positive_unate", "!A",      "A == 1'b0"),
    ("lpflow_inputiso0n_1",   "A",       "positive_unate", "SLEEP_B", "SLEEP_B == 1'b1"),
    ("lpflow_inputiso0n_1",   "SLEEP_B", "positive_unate", "A",       "A == 1'b1"),
    ("lpflow_isobufsrc_4",    "A",       "positive_unate", "!SLEEP",  "SLEEP == 1'b0"),
    ("lpflow_isobufsrc_4",    "SLEEP",   "negative_unate", "A",       "A == 1'b1"),
    ("lpflow_clkbufkapwr_8",  "A",       "positive_unate", "",        ""),
])
def test_combinational_arcs(found, cell, related_pin, sense, when, sdf_cond):
    data = found[cell]
    assert len(data["arcs"]) == len(data["inputs"])
    record = arc(data, related_pin)
    assert record["timing_sense"] == sense
    assert record["timing_type"] == "combinational"
    assert (record["when"], record["sdf_cond"]) == (when, sdf_cond)
    assert len(record["states"]) == 1
    assert set(record["paths"]) == {"rise", "fall"}
    assert "paths_by_state" not in record


# ----------------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------------
def test_inputiso1p_stacks(found):
    paths = arc(found["lpflow_inputiso1p_1"], "A")["paths"]
    first, second = paths["rise"]
    assert (first["stage"], first["output"], first["output_edge"], first["network"]) == \
        (0, "a_68_297#", "fall", "pull_down")
    assert (first["input"], first["input_edge"], first["rail"]) == ("A", "rise", "VGND")
    assert stack(first) == [("X2", 1, 1, True)]
    assert (second["stage"], second["output"], second["output_edge"]) == (1, "X", "rise")
    assert stack(second) == [("X5", 1, 1, True)]

    first, second = paths["fall"]
    assert (first["output"], first["output_edge"], first["network"], first["rail"]) == \
        ("a_68_297#", "rise", "pull_up", "VPWR")
    assert stack(first) == [("X4", 1, 2, True), ("X0", 2, 2, False)]
    assert first["devices"][0]["nets"] == ["a_68_297#", "a_150_297#"]
    assert first["devices"][1]["nets"] == ["a_150_297#", "VPWR"]
    assert first["devices"][1]["gate"] == "SLEEP"
    assert stack(second) == [("X1", 1, 1, True)]


def test_inputiso0n_nfet_stack(found):
    paths = arc(found["lpflow_inputiso0n_1"], "SLEEP_B")["paths"]
    assert stack(paths["rise"][0]) == [("X2", 1, 2, False), ("X4", 2, 2, True)]
    assert stack(paths["fall"][0]) == [("X3", 1, 1, True)]


def test_isobufsrc_fingers_in_stack(found):
    paths = arc(found["lpflow_isobufsrc_4"], "SLEEP")["paths"]
    assert len(paths["rise"]) == 1
    rise = paths["rise"][0]
    assert stack(rise) == [("X0", 1, 2, False), ("X2", 2, 2, True)]
    assert rise["devices"][1]["fingers"] == ["X2", "X3", "X6", "X7"]
    assert rise["devices"][1]["w"] == pytest.approx(4.0)
    assert rise["devices"][1]["l"] == pytest.approx(0.15)
    assert rise["devices"][1]["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    fall = paths["fall"][0]
    assert stack(fall) == [("X1", 1, 1, True)]
    assert fall["devices"][0]["fingers"] == ["X1", "X5", "X8", "X11"]


def test_clock_inverter_fingers(found):
    rise = arc(found["lpflow_clkinvkapwr_2"], "A")["paths"]["rise"]
    assert len(rise) == 1
    assert rise[0]["rail"] == "KAPWR"
    assert rise[0]["devices"][0]["fingers"] == ["X0", "X1", "X2"]
    assert rise[0]["devices"][0]["w"] == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# Power pins
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, power", [
    ("lpflow_clkinvkapwr_2", "KAPWR"), ("lpflow_clkbufkapwr_8", "KAPWR"),
    ("lpflow_inputiso1p_1", "VPWR"), ("lpflow_isobufsrc_4", "VPWR"),
    ("lpflow_inputisolatch_1", "VPWR"),
])
def test_related_power_pins(found, cell, power):
    data = found[cell]
    for pin in data["inputs"] + data["outputs"]:
        assert data["pins"][pin]["related_power_pin"] == power
        assert data["pins"][pin]["related_ground_pin"] == "VGND"


def test_pg_pins(found):
    assert found["lpflow_clkbufkapwr_8"]["pg_pins"] == {
        "KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell",
        "VPB": "nwell", "VPWR": "primary_power"}
    assert "KAPWR" not in found["lpflow_inputiso1p_1"]["pg_pins"]


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
def test_latch_structure(found):
    data = found["lpflow_inputisolatch_1"]
    assert data["latch"]["data_in"] == "D"
    assert data["latch"]["enable"] == "SLEEP_B"
    assert data["latch"]["enable_level"] == 1
    assert set(data["latch"]["storage"]) == {"a_476_47#", "a_629_21#"}


def test_latch_stored_levels_and_constraints(found):
    latch = found["lpflow_inputisolatch_1"]["latch"]
    assert latch["state_pin"] == "Q"
    assert latch["stored"] == {"0": {"a_476_47#": 1, "a_629_21#": 0},
                               "1": {"a_476_47#": 0, "a_629_21#": 1}}
    assert [(c["pin"], c["related_pin"], c["timing_type"]) for c in latch["constraints"]] == [
        ("D", "SLEEP_B", "setup_falling"), ("D", "SLEEP_B", "hold_falling"),
        ("SLEEP_B", "SLEEP_B", "min_pulse_width")]
    assert latch["constraints"][2]["pulse"] == "high"


def test_latch_arcs(found):
    data = found["lpflow_inputisolatch_1"]
    data_arc = arc(data, "D")
    assert (data_arc["timing_sense"], data_arc["when"]) == ("positive_unate", "SLEEP_B")
    assert stack(data_arc["paths"]["rise"][0]) == [("X5", 1, 2, False), ("X13", 2, 2, True)]

    enable_arc = arc(data, "SLEEP_B")
    assert (enable_arc["timing_sense"], enable_arc["timing_type"]) == ("non_unate", "rising_edge")
    assert enable_arc["states"] == [{"D": 0, "Q": 1}, {"D": 1, "Q": 0}]
    assert [list(paths) for paths in enable_arc["paths_by_state"]] == [["fall"], ["rise"]]
    rise = enable_arc["paths"]["rise"]
    assert [stage["output"] for stage in rise] == ["a_27_47#", "a_193_47#", "a_476_47#", "Q"]
    assert stack(rise[2]) == [("X5", 1, 2, True), ("X13", 2, 2, False)]
    fall = enable_arc["paths"]["fall"]
    assert [stage["output"] for stage in fall] == ["a_27_47#", "a_476_47#", "Q"]
    assert stack(fall[1]) == [("X15", 1, 2, True), ("X7", 2, 2, False)]


def test_latch_leakage_states(found):
    states = [state["when"] for state in found["lpflow_inputisolatch_1"]["leakage_states"]]
    assert states == ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q",
                      "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q"]


def test_latch_with_its_enable_flipped_gives_the_opposite_edges():
    circuit = Circuit(read_subckt(CASES / "latch_open_low.spice",
                                  "sky130_fd_sc_hd__lpflow_inputisolatch_1"))
    found = {arc["related_pin"]: arc for arc in arcs(circuit)}
    assert (circuit.latch.enable, circuit.latch.level) == ("SLEEP_B", 0)
    assert found["SLEEP_B"]["timing_type"] == "falling_edge"
    assert found["D"]["when"] == "!SLEEP_B"
    kinds = [c["timing_type"] for c in latch_group(circuit)["constraints"]]
    assert kinds == ["setup_rising", "hold_rising", "min_pulse_width"]
    assert latch_group(circuit)["constraints"][2]["pulse"] == "low"


def test_sr_latch_is_refused():
    with pytest.raises(DiscoveryError, match=r"storage loop through Q, QB is not a latch"):
        Circuit(read_subckt(CASES / "sr_latch.spice", "srlatch"))


def test_floating_output_is_refused():
    with pytest.raises(DiscoveryError, match=r"stage output Q can float"):
        Circuit(read_subckt(CASES / "dynamic.spice", "dynlatch"))


# ----------------------------------------------------------------------------
# Record, copy and report
# ----------------------------------------------------------------------------
def test_leakage_states_of_combinational_cell(found):
    states = found["lpflow_inputiso1p_1"]["leakage_states"]
    assert [state["when"] for state in states] == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    assert states[1]["inputs"] == {"A": 0, "SLEEP": 1}


def test_record_written(tmp_path):
    data = discover("lpflow_inputiso1p_1", tmp_path, Kit())
    path = tmp_path / "discover" / "sky130_fd_sc_hd__lpflow_inputiso1p_1.json"
    assert json.loads(path.read_text()) == data
    assert list(data) == ["cell", "netlist", "ports", "inputs", "outputs", "pg_pins", "pins",
                          "stages", "latch", "arcs", "leakage_states", "lowpower"]
    assert data["stages"][0] == {"index": 0, "inputs": ["SLEEP", "A"], "outputs": ["a_68_297#"],
                                 "devices": ["X0", "X2", "X3", "X4"]}


def test_discovery_reads_the_copy(tmp_path):
    kit = Kit()
    name = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    copy = tmp_path / "netlists" / f"{name}.spice"
    copy.parent.mkdir()
    text = subckt_text(kit.spice.read_text(), name)
    copy.write_text(text.replace("X0 a_150_297# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u",
                                 "X0 a_150_297# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=300000u"))
    data = discover("lpflow_inputiso1p_1", tmp_path, kit)
    side = arc(data, "A")["paths"]["fall"][0]["devices"][1]
    assert (side["name"], side["l"]) == ("X0", pytest.approx(0.3))


def test_report(found):
    text = format_report(found["lpflow_inputiso1p_1"])
    assert "X = (A|SLEEP)" in text
    assert any(line.split()[:5] == ["X", "A", "positive_unate", "combinational", "!SLEEP"]
               for line in text.splitlines())
    assert "!A&SLEEP" in text.split("leakage states")[1]
    assert "latch: data_in D, enable SLEEP_B" in format_report(found["lpflow_inputisolatch_1"])


# ----------------------------------------------------------------------------
# Parallel branches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_longest_branch_of_switching_input(reverse):
    lines = (CASES / "branches.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    if reverse:
        devices = devices[::-1]
    header = [line for line in lines if line.startswith(".subckt")]
    text = "\n".join(header + devices + [".ends"]) + "\n"
    records = arcs(Circuit(read_subckt(text, "branches")))
    assert [(record["related_pin"], record["when"]) for record in records] == [("A", "")]
    first, second = records[0]["paths_by_state"]
    assert records[0]["states"] == [{"B": 0}, {"B": 1}]
    assert stack(first["fall"][0]) == [("X1", 1, 1, True)]
    assert stack(second["fall"][0]) == [("X2", 1, 2, True), ("X3", 2, 2, False)]
