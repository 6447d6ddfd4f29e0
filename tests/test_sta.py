# ----------------------------------------------------------------------------
# test_sta.py  OpenSTA over the timed paths and the SDF round trip
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from chelm import paths, sta
from chelm.cli import read_cells
from chelm.discover import discover
from chelm.kit import Kit
from chelm.tables import bilinear

# a written library of every cell at tt, kept as a test input so that the tests
# need no build
LIBRARY = Path("tests/cases/liberty/chelm_tt_025C_1v80.lib")
CASES = Path("tests/cases/sta")
MIDDLE_SLEW = 0.12


def directions(folder: Path) -> dict:
    kit = Kit()
    found = {}
    for cell in read_cells(Path("cells/lpflow6.txt")):
        record = discover(cell, folder, kit)
        found[record["cell"]] = {pin: value["direction"]
                                 for pin, value in record["pins"].items()}
    return found


@pytest.fixture(scope="module")
def pins(tmp_path_factory):
    return directions(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def design(pins):
    return paths.read_design(pins)


@pytest.fixture(scope="module")
def spef(design, tmp_path_factory):
    return paths.write_spef(design, tmp_path_factory.mktemp("spef") / "paths.spef")


# ----------------------------------------------------------------------------
# Every path at tt
# ----------------------------------------------------------------------------
def test_every_path_and_edge_is_timed(design, spef, tmp_path):
    for load in design.loads:
        timing = sta.time_paths(design, LIBRARY, spef, MIDDLE_SLEW, load, tmp_path / str(load))
        assert timing.left_out == []
        assert set(timing) == {("path_in1", "rise"), ("path_in1", "fall"),
                               ("path_in2", "rise"), ("path_in2", "fall"),
                               ("path_in3", "rise"),
                               ("path_in4", "rise"), ("path_in4", "fall"),
                               ("path_in5", "rise")} | {
            (f"path_in{k}", edge) for k in range(6, 18) for edge in ("rise", "fall")}
        for key, figures in timing.items():
            assert 0 < figures["arrival_ns"] < 10, key
            assert 0 < figures["slew_ns"] < 5, key
            moved = abs(figures["sdf_arrival_ns"] - figures["arrival_ns"])
            assert moved <= sta.allowance(figures["arcs"]) + sta.FLOAT_SLACK, key


def test_paths_without_a_cell_are_left_out(design, spef, tmp_path):
    text = LIBRARY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__lpflow_inputiso0n_1")')
    end = text.index('cell ("', start + 10)
    library = tmp_path / "without.lib"
    library.write_text(text[:start] + text[end:])
    timing = sta.time_paths(design, library, spef, MIDDLE_SLEW, design.loads[0], tmp_path)
    assert timing.left_out == ["path_in1", "path_in2", "path_in9"]
    assert {path for path, _ in timing} == {"path_in3", "path_in4", "path_in5", "path_in6",
                                            "path_in7", "path_in8"} | {
        f"path_in{k}" for k in range(10, 18)}


@pytest.mark.parametrize("net, fanout, cell, pin", [("p6_n2", 8, "clkinvkapwr_2", "A"),
                                                    ("p7_n2", 4, "inputisolatch_1", "D"),
                                                    ("p8_n1", 8, "clkbufkapwr_8", "A")])
def test_opensta_loads_a_net_with_every_side_load_from_the_spef(design, spef, tmp_path, net,
                                                                 fanout, cell, pin):
    script = tmp_path / "net.tcl"
    script.write_text(f"read_liberty {LIBRARY}\nread_verilog {paths.STA / 'paths.v'}\n"
                      f"link_design {design.module}\nread_spef {spef}\n"
                      f"report_net -digits 6 {net}\n")
    text = sta.run_sta(script)
    loads = int(re.search(r"Number of loads: (\d+)", text).group(1))
    low, high = (float(v) for v in re.search(r"Pin capacitance: ([\d.]+)-([\d.]+)",
                                              text).groups())
    wire = float(re.search(r"Wire capacitance: ([\d.]+)", text).group(1))
    # the side loads copy the next stage, so the pins are fanout copies of one pin
    library = parse_liberty(LIBRARY.read_text())
    fall, rise = (_pin_capacitance(library, f"sky130_fd_sc_hd__lpflow_{cell}", pin,
                                   f"{edge}_capacitance") for edge in ("fall", "rise"))
    assert loads == fanout
    assert low == pytest.approx(fanout * min(fall, rise), abs=2e-6)
    assert high == pytest.approx(fanout * max(fall, rise), abs=2e-6)
    assert wire == pytest.approx(design.wires[net].capacitance_ff * 1e-3, abs=2e-6)


# ----------------------------------------------------------------------------
# Warnings and errors of the tool
# ----------------------------------------------------------------------------
def test_spef_with_an_unknown_net_fails(design, spef, tmp_path):
    bad = tmp_path / "unknown.spef"
    bad.write_text(spef.read_text() + "\n*D_NET nokit_net 1\n*CONN\n*I nokit_u1:A I\n"
                   "*CAP\n1 nokit_u1:A 1\n*END\n")
    with pytest.raises(sta.StaError, match="Warning"):
        sta.time_paths(design, LIBRARY, bad, MIDDLE_SLEW, design.loads[0], tmp_path)


def test_spef_with_a_bad_unit_fails(design, spef, tmp_path):
    bad = tmp_path / "unit.spef"
    bad.write_text(spef.read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"))
    with pytest.raises(sta.StaError, match="Warning|Error"):
        sta.time_paths(design, LIBRARY, bad, MIDDLE_SLEW, design.loads[0], tmp_path)


def test_sdf_warning_fails(design, spef, tmp_path):
    sta.time_paths(design, LIBRARY, spef, MIDDLE_SLEW, design.loads[0], tmp_path)
    sdf = tmp_path / "paths.sdf"
    sdf.write_text(sdf.read_text().replace("p2_u3", "nokit_u3"))
    with pytest.raises(sta.StaError, match="Warning"):
        sta.run_sta(tmp_path / "sdf.tcl")


def test_missing_tool_fails(design, spef, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.time_paths(design, LIBRARY, spef, MIDDLE_SLEW, design.loads[0], tmp_path)


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
QUERY = sta.Query("path_in2", "in2", "rise", "out2", "rise", 7, False)
REPORT = """chelm path path_in2 rise
Startpoint: in2 (input port clocked by launch)
Endpoint: out2 (output port clocked by launch)
Path Group: launch
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
   0.000000    0.000000    0.000000   clock launch (rise edge)
               0.000000    0.000000   clock network delay (ideal)
               0.000000    0.000000 ^ input external delay
   0.120000    0.000000    0.000000 ^ in2 (in)
   0.040000    0.200000    0.200000 ^ p2_u1/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)
   0.350000    0.379353    0.579353 ^ out2 (out)
                           0.579353   data arrival time

   0.000000  100.000000  100.000000   clock launch (rise edge)
                         100.000000   data required time
----------------------------------------------------------------------------
                          99.420647   slack (MET)

chelm end
"""


def test_report_parses():
    figures = sta.parse_report(REPORT, [QUERY])
    assert figures[("path_in2", "rise")] == {"arrival_ns": 0.579353, "slew_ns": 0.35}


def test_missing_endpoint_fails():
    text = "chelm path path_in2 rise\nNo paths found.\nchelm end\n"
    with pytest.raises(sta.StaError, match="no path ends at out2"):
        sta.parse_report(text, [QUERY])


def test_missing_report_fails():
    with pytest.raises(sta.StaError, match="no report"):
        sta.parse_report("", [QUERY])


def test_unparsed_report_line_fails():
    text = REPORT.replace("   0.120000    0.000000    0.000000 ^ in2 (in)\n",
                          "   0.120000    0.000000    0.000000 ^ in2 (in)\nborrowed nokit\n")
    with pytest.raises(sta.StaError, match="unparsed report line 'borrowed nokit'"):
        sta.parse_report(text, [QUERY])


def test_wrong_output_edge_fails():
    text = REPORT.replace("^ out2 (out)", "v out2 (out)")
    with pytest.raises(sta.StaError, match="falls, not the rise"):
        sta.parse_report(text, [QUERY])


# ----------------------------------------------------------------------------
# SDF allowance
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_sdf_allowance_just_inside_passes(sign):
    moved = sign * sta.allowance(7) * 0.99
    sta.check_round_trip({("p", "rise"): {"arrival_ns": 1.0, "sdf_arrival_ns": 1.0 + moved,
                                          "arcs": 7}})


@pytest.mark.parametrize("sign", [1, -1])
def test_sdf_allowance_just_outside_fails(sign):
    moved = sign * sta.allowance(7) * 1.01
    with pytest.raises(sta.StaError, match="SDF moves"):
        sta.check_round_trip({("p", "rise"): {"arrival_ns": 1.0,
                                              "sdf_arrival_ns": 1.0 + moved, "arcs": 7}})


def test_allowance_is_half_a_digit_an_arc_and_of_each_report():
    assert sta.allowance(4) == pytest.approx(2e-6 + 1e-8)
    assert sta.allowance(1) == pytest.approx(0.51e-6)


def test_a_move_of_exactly_the_allowance_passes():
    # one arc rounded by half a digit and both reports by half of theirs
    arrival = 0.11115627
    sta.check_round_trip({("p", "rise"): {"arrival_ns": arrival,
                                          "sdf_arrival_ns": arrival + 5e-7 + 1e-8, "arcs": 1}})


# ----------------------------------------------------------------------------
# Two stages against the written tables
# ----------------------------------------------------------------------------
def _numbers(text) -> list[float]:
    return [float(value) for value in str(text).strip('"').split(",")]


def _table(library, cell: str, related: str, name: str) -> tuple:
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == related:
                    table = timing.get_groups(name)[0]
                    return (_numbers(table["index_1"][0]), _numbers(table["index_2"][0]),
                            table.get_array("values"))
    raise AssertionError(f"{cell} has no {name} from {related}")


def _pin_capacitance(library, cell: str, pin_name: str, kind: str) -> float:
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            for pin in group.get_groups("pin"):
                if str(pin.args[0]).strip('"') == pin_name:
                    return float(pin[kind])
    raise AssertionError(f"{cell} has no pin {pin_name}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_two_stages_sum_their_table_values(edge, pins, tmp_path):
    two = paths.read_design(pins, CASES)
    spef = paths.write_spef(two, tmp_path / "two.spef")
    slew, load = two.slews[0], two.loads[0]
    timing = sta.time_paths(two, LIBRARY, spef, slew, load, tmp_path,
                            verilog=CASES / "paths.v")

    library = parse_liberty(LIBRARY.read_text())
    inverter, buffer = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
    middle = "fall" if edge == "rise" else "rise"
    first_load = (_pin_capacitance(library, buffer, "A", f"{middle}_capacitance")
                  + two.wires["n1"].capacitance_ff / 1000)
    first = bilinear(*_table(library, inverter, "A", f"cell_{middle}"), slew, first_load)
    first_slew = bilinear(*_table(library, inverter, "A", f"{middle}_transition"),
                          slew, first_load)
    second = bilinear(*_table(library, buffer, "A", f"cell_{middle}"), first_slew, load)
    expected = first + second

    measured = timing[("path_in1", edge)]["arrival_ns"]
    assert measured == pytest.approx(expected, abs=2e-6)
    assert timing[("path_in1", edge)]["slew_ns"] == pytest.approx(
        bilinear(*_table(library, buffer, "A", f"{middle}_transition"), first_slew, load),
        abs=2e-6)
