# ----------------------------------------------------------------------------
# test_synth.py  Yosys mapping, proof and timing of the small design
# ----------------------------------------------------------------------------
import json
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from chelm import synth
from chelm.checks import CheckError
from chelm.cli import main
from chelm.tables import bilinear

LIBRARY = Path("tests/cases/liberty/chelm_tt_025C_1v80.lib")
CASES = Path("tests/cases/synth")
MAPPED = CASES / "mapped_tt.v"
SAMPLE = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
          "sky130_fd_sc_hd__lpflow_inputisolatch_1"]


def edited(text: str, old: str, new: str) -> str:
    assert old in text, f"{old!r} is not in the text"
    return text.replace(old, new, 1)


def netlist_copy(tmp_path: Path, old: str, new: str) -> Path:
    path = tmp_path / "edited.v"
    path.write_text(edited(MAPPED.read_text(), old, new))
    return path


def library_subset(path: Path, keep: list[str]) -> Path:
    """A copy of the committed library with only the cells named."""
    lines, depth, skipping = [], 0, False
    for line in LIBRARY.read_text().splitlines(keepends=True):
        found = re.match(r'  cell \("(\w+)"\)', line)
        if found and not skipping:
            skipping = found.group(1) not in keep
            depth = 0
        if skipping:
            depth += line.count("{") - line.count("}")
            skipping = depth > 0
            continue
        lines.append(line)
    path.write_text("".join(lines))
    return path


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    work = tmp_path_factory.mktemp("synth_tt")
    return synth.synthesize(LIBRARY, work), work


# ----------------------------------------------------------------------------
# Whole check on the committed library
# ----------------------------------------------------------------------------
def test_the_committed_library_maps_proves_and_times(tt):
    result, work = tt
    assert result["mapper"] == "abc -liberty"
    assert result["count"] == sum(result["cells"].values()) > 0
    assert result["proven"] == 8
    assert result["end"] in ("low_clamp[0]", "low_clamp[1]", "high_clamp[0]",
                             "high_clamp[1]", "any", "parity", "awake")
    assert result["arrival_ns"] > 0
    for name in ("mapped.v", "map.log", "prove.log", "stat.json", "timing.txt", "synth.json"):
        assert (work / name).is_file(), name
    assert json.loads((work / "synth.json").read_text())["area"] == result["area"]


def test_the_mapped_netlist_uses_library_cells_only(tt):
    result, work = tt
    cells = set(synth._read_library(LIBRARY))
    used = synth.instances((work / "mapped.v").read_text())
    assert set(used) <= cells
    assert dict(used) == result["cells"]


def test_the_area_is_the_sum_of_the_liberty_areas(tt):
    result, _ = tt
    library = parse_liberty(LIBRARY.read_text())
    areas = {str(cell.args[0]).strip('"'): float(cell["area"])
             for cell in library.get_groups("cell")}
    assert result["area"] == pytest.approx(
        sum(count * areas[cell] for cell, count in result["cells"].items()), abs=1e-6)


def test_the_command_passes_and_prints_its_figures(tmp_path, capsys):
    folder = tmp_path / "lib" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "chelm.lib").write_text(LIBRARY.read_text())
    assert main(["--build", str(tmp_path), "check", "synth", "--corner", "tt_025C_1v80",
                 "--lib", str(tmp_path / "lib")]) == 0
    out = capsys.readouterr().out
    assert "worst arrival at tt_025C_1v80" in out and "check synth: PASS" in out
    assert (tmp_path / "tt_025C_1v80" / "synth" / "mapped.v").is_file()


def test_a_missing_library_fails_with_exit_2(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "check", "synth", "--corner", "tt_025C_1v80",
                 "--lib", str(tmp_path / "lib")]) == 2
    assert "chelm.lib is missing" in capsys.readouterr().err


def test_a_garbled_library_fails(tmp_path):
    with pytest.raises(CheckError, match="does not parse"):
        synth.synthesize(Path("tests/cases/liberty/garbled.lib"), tmp_path)


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="yosys is not on PATH"):
        synth.synthesize(LIBRARY, tmp_path)


def test_a_missing_opensta_fails(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("yosys", "yosys-abc"):
        (folder / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(synth.SynthError, match="sta is not on PATH"):
        synth.synthesize(LIBRARY, tmp_path / "work")


# ----------------------------------------------------------------------------
# Corner sample: ABC refuses two combinational cell classes
# ----------------------------------------------------------------------------
def test_the_corner_sample_maps_through_a_genlib(tmp_path):
    library = library_subset(tmp_path / "sample.lib", SAMPLE)
    result = synth.synthesize(library, tmp_path / "work")
    assert result["mapper"] == "abc -genlib"
    assert set(result["cells"]) == set(SAMPLE)
    assert result["proven"] == 8


@pytest.mark.parametrize("functions, genlib", [
    (["(!A)", "(A&!SLEEP)"], True),
    (["(!A)", "(A&!SLEEP)", "( !A )"], True),
    (["(!A)", "(A&!SLEEP)", "(A|SLEEP)"], False),
])
def test_fewer_than_three_cell_classes_take_the_genlib(functions, genlib):
    cells = {f"cell{i}": {"area": 1.0, "output": "Y", "function": function}
             for i, function in enumerate(functions)}
    assert (synth.cell_classes(cells) < synth.LIBERTY_CLASSES) is genlib


def test_the_genlib_holds_every_combinational_cell(tmp_path):
    cells = synth.combinational_cells(synth._read_library(LIBRARY))
    assert "sky130_fd_sc_hd__lpflow_inputisolatch_1" not in cells
    assert len(cells) == 5
    text = synth.write_genlib(cells, LIBRARY, tmp_path / "cells.genlib").read_text()
    assert "GATE sky130_fd_sc_hd__lpflow_isobufsrc_4 13.7632 X=(A&!SLEEP);" in text


# ----------------------------------------------------------------------------
# Mapped netlists that must fail
# ----------------------------------------------------------------------------
def test_the_committed_netlist_passes(tmp_path):
    result = synth.judge(LIBRARY, MAPPED, tmp_path)
    assert result["proven"] == 8


def test_a_cell_not_in_the_library_fails(tmp_path):
    netlist = netlist_copy(tmp_path, "sky130_fd_sc_hd__lpflow_inputiso0n_1 _13_ (\n"
                           "    .A(awake),\n    .SLEEP_B(data[0]),",
                           "sky130_fd_sc_hd__and2_1 _13_ (\n    .A(awake),\n    .B(data[0]),")
    with pytest.raises(synth.SynthError, match="uses sky130_fd_sc_hd__and2_1, which"):
        synth.judge(LIBRARY, netlist, tmp_path)


def test_a_generic_cell_left_unmapped_fails(tmp_path):
    netlist = netlist_copy(tmp_path, "sky130_fd_sc_hd__lpflow_inputiso0n_1 _13_ (\n"
                           "    .A(awake),\n    .SLEEP_B(data[0]),\n    .X(low_clamp[0])",
                           "\\$_AND_ _13_ (\n    .A(awake),\n    .B(data[0]),\n"
                           "    .Y(low_clamp[0])")
    with pytest.raises(synth.SynthError, match=r"generic cells unmapped: \\\$_AND_"):
        synth.judge(LIBRARY, netlist, tmp_path)


def test_an_assign_statement_fails(tmp_path):
    netlist = netlist_copy(tmp_path, "endmodule", "  assign awake = sleep;\nendmodule")
    with pytest.raises(synth.SynthError, match="assign statement"):
        synth.judge(LIBRARY, netlist, tmp_path)


def test_two_swapped_nets_fail_the_proof(tmp_path):
    netlist = netlist_copy(tmp_path, ".A(_02_),\n    .SLEEP(_03_),",
                           ".A(_03_),\n    .SLEEP(_02_),")
    with pytest.raises(synth.SynthError, match="equiv_status"):
        synth.judge(LIBRARY, netlist, tmp_path)


def test_a_library_with_one_function_changed_fails_the_proof(tmp_path):
    library = tmp_path / "changed.lib"
    library.write_text(edited(LIBRARY.read_text(), 'function : "(A&!SLEEP)"',
                              'function : "(!A&SLEEP)"'))
    with pytest.raises(synth.SynthError, match="equiv_status"):
        synth.judge(library, MAPPED, tmp_path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="missing"):
        synth.judge(LIBRARY, tmp_path / "none.v", tmp_path)


def test_an_opensta_warning_fails(tmp_path):
    # the pin of an unused cell's power group is renamed, which only OpenSTA reads
    text = LIBRARY.read_text()
    head, cell, tail = text.partition('cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8")')
    library = tmp_path / "warning.lib"
    library.write_text(head + cell + edited(tail, 'related_pin : "A";', 'related_pin : "B";'))
    with pytest.raises(synth.SynthError, match="OpenSTA.*\n.*Warning"):
        synth.synthesize(library, tmp_path / "work")
    assert (tmp_path / "work" / "prove.log").is_file()


# ----------------------------------------------------------------------------
# Yosys output
# ----------------------------------------------------------------------------
def test_a_yosys_warning_fails(tmp_path):
    source = tmp_path / "implicit.v"
    source.write_text("module implicit (input a, output y);\n  assign w = a;\n"
                      "  assign y = w;\nendmodule\n")
    script = tmp_path / "implicit.tcl"
    script.write_text(f"yosys read_verilog {source}\n")
    with pytest.raises(synth.SynthError, match="yosys warned"):
        synth.run_yosys(script, {}, tmp_path / "implicit.log")


def test_a_yosys_error_fails(tmp_path):
    script = tmp_path / "error.tcl"
    script.write_text(f"yosys read_verilog {tmp_path / 'none.v'}\n")
    with pytest.raises(synth.SynthError, match="exited with"):
        synth.run_yosys(script, {}, tmp_path / "error.log")


@pytest.mark.parametrize("line, flagged", [
    ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").', False),
    ("Build succeeded: 0 errors, 0 warnings", False),
    ("Warning: Wire iso_wrapper.\\any is used but has no driver.", True),
    ("ABC: Warning: Some other note.", True),
    ("iso_wrapper.sv:3:5: warning: unused net", True),
    ("Warnings: 2 unique messages, 2 total", True),
    ("1. Executing Liberty frontend: build/lib/warning.lib", False),
])
def test_only_the_abc_notes_pass(line, flagged):
    found = bool(synth.WARNING.search(line)) and line.strip() not in synth.ABC_NOTES
    assert found is flagged


PROOF = """13. Executing EQUIV_STATUS pass.
Found 7 $equiv cells in equiv:
  Of those cells 7 are proven and 0 are unproven.
  Equivalence successfully proven!
"""


def test_a_whole_proof_reads():
    assert synth.read_proof(PROOF) == 7


@pytest.mark.parametrize("text", [
    PROOF.replace("7 are proven and 0", "6 are proven and 1"),
    PROOF.replace("  Of those cells 7 are proven and 0 are unproven.\n", ""),
    PROOF.replace("  Equivalence successfully proven!\n", ""),
    PROOF.replace("7 are proven", "0 are proven"),
    "",
])
def test_an_unproven_or_missing_proof_fails(text):
    with pytest.raises(synth.SynthError):
        synth.read_proof(text)


def test_the_timing_report_reads(tt):
    _, work = tt
    found = synth.read_timing((work / "timing.txt").read_text())
    assert found["start"] and found["end"] and found["arrival_ns"] > 0


@pytest.mark.parametrize("old, new", [
    ("data arrival time", "data arrival"),
    ("slack (MET)", "slack"),
    ("Endpoint:", "End point:"),
])
def test_a_timing_report_missing_a_section_fails(tt, old, new):
    _, work = tt
    text = (work / "timing.txt").read_text().replace(old, new)
    with pytest.raises(synth.SynthError, match="no whole max path"):
        synth.read_timing(text)


def test_no_paths_fails():
    with pytest.raises(synth.SynthError, match="no path"):
        synth.read_timing("No paths found.\n")


# ----------------------------------------------------------------------------
# Stat against the netlist and the Liberty areas
# ----------------------------------------------------------------------------
AREAS = {"inv": 5.0048, "iso": 13.7632}


def stat(cells: dict, area: float) -> dict:
    return {"cells": cells, "count": sum(cells.values()), "area": area}


def test_stat_equal_to_the_netlist_passes():
    area = 2 * 5.0048 + 13.7632
    assert synth.stat_faults(stat({"inv": 2, "iso": 1}, area),
                             Counter({"inv": 2, "iso": 1}), AREAS) == []


@pytest.mark.parametrize("counts, used", [
    ({"inv": 2, "iso": 1}, {"inv": 1, "iso": 2}),
    ({"inv": 1, "iso": 2}, {"inv": 2, "iso": 1}),
    ({"inv": 2}, {"inv": 2, "iso": 1}),
])
def test_stat_counts_unlike_the_netlist_fail(counts, used):
    area = sum(count * AREAS[cell] for cell, count in counts.items())
    faults = synth.stat_faults(stat(counts, area), Counter(used), AREAS)
    assert len(faults) == 1 and "stat counts" in faults[0]


@pytest.mark.parametrize("offset, fails", [
    (0.99 * synth.AREA_TOLERANCE, False),
    (-0.99 * synth.AREA_TOLERANCE, False),
    (1.01 * synth.AREA_TOLERANCE, True),
    (-1.01 * synth.AREA_TOLERANCE, True),
])
def test_the_area_tolerance(offset, fails):
    area = 2 * 5.0048 + 13.7632 + offset
    faults = synth.stat_faults(stat({"inv": 2, "iso": 1}, area),
                               Counter({"inv": 2, "iso": 1}), AREAS)
    assert bool(faults) is fails


def test_a_cell_without_area_fails():
    faults = synth.stat_faults(stat({"inv": 1}, 5.0048), Counter({"inv": 1}), {"inv": None})
    assert faults == ["inv has no area"]


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}',
                                  '{"modules": {"\\\\iso_wrapper": {"num_cells": 1}}}'])
def test_a_garbled_stat_fails(tmp_path, text):
    path = tmp_path / "stat.json"
    path.write_text(text)
    with pytest.raises(synth.SynthError, match="garbled"):
        synth.read_stat(path)


def test_a_missing_stat_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="missing"):
        synth.read_stat(tmp_path / "stat.json")


# ----------------------------------------------------------------------------
# Worst arrival against the written tables
# ----------------------------------------------------------------------------
def _numbers(text) -> list[float]:
    return [float(value) for value in str(text).strip('"').split(",")]


def _tables(library, cell: str, related: str, output: str) -> dict:
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            if str(pin.args[0]).strip('"') != output:
                continue
            timings = [timing for timing in pin.get_groups("timing")
                       if str(timing["related_pin"]).strip('"') == related]
            assert len(timings) == 1
            return {name: (_numbers(table["index_1"][0]), _numbers(table["index_2"][0]),
                           table.get_array("values"))
                    for name in ("cell_rise", "cell_fall", "rise_transition",
                                 "fall_transition")
                    for table in timings[0].get_groups(name)}
    raise AssertionError(f"{cell} has no arc {related} to {output}")


ROW = re.compile(r"^\s*(?:(\d+\.\d+)\s+)?(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+([v^])\s+"
                 r"(\S+)/(\w+) \((\w+)\)$")


def test_the_worst_arrival_is_the_sum_of_its_table_delays(tt):
    """Each stage of the reported worst path again from the written tables, at the
    slew of its input pin and the load on its output, for the edge its output makes.
    The report's six digits of load move a stage by up to a few fs. OpenSTA carries
    the largest slew of all arcs into a pin, so a pin's slew is at least that of the
    path's own arc."""
    _, work = tt
    text = (work / "timing.txt").read_text()
    library = parse_liberty(LIBRARY.read_text())
    arrival = synth.read_timing(text)["arrival_ns"]
    rows = [ROW.match(line).groups() for line in text.splitlines() if ROW.match(line)]
    assert len(rows) >= 4 and len(rows) % 2 == 0
    total, slew = 0.0, None
    for pin_row, output_row in zip(rows[::2], rows[1::2]):
        assert pin_row[0] is None and output_row[0] is not None
        assert pin_row[5] == output_row[5]
        if slew is not None:
            assert float(pin_row[1]) >= slew - 1e-5
        edge = "rise" if output_row[4] == "^" else "fall"
        tables = _tables(library, output_row[7], pin_row[6], output_row[6])
        load = float(output_row[0])
        delay = bilinear(*tables[f"cell_{edge}"], float(pin_row[1]), load)
        slew = bilinear(*tables[f"{edge}_transition"], float(pin_row[1]), load)
        assert float(output_row[2]) == pytest.approx(delay, abs=1e-5)
        total += delay
    assert arrival == pytest.approx(total, abs=5e-5)


def test_a_latch_fed_from_the_wrong_bit_fails_the_proof(tmp_path):
    netlist = netlist_copy(tmp_path, ".D(data[0]),", ".D(data[1]),")
    with pytest.raises(synth.SynthError, match="equiv_status"):
        synth.judge(LIBRARY, netlist, tmp_path)
