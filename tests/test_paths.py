# ----------------------------------------------------------------------------
# test_paths.py  Timed paths: design, decks and the STA check
# ----------------------------------------------------------------------------
import re
import shutil
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import pytest

from chelm.kit import Kit
from chelm.path_check import (PATH_ERROR, PathCheckError, check_paths, compare, path_error,
                              passes, slowest_row, worst_row)
from chelm.path_decks import (collect, library_thresholds, path_copies, path_plan,
                              window_end)
from chelm.paths import PathError, read_design, read_spef, write_spef
from chelm.spice import SimulationError
from chelm.spice.arc import T1
from chelm.spice.session import run_values
from chelm.waveform import TIMES

CORNER = "tt_025C_1v80"
VDD = 1.8
STA = Path("sta")
PREFIX = "sky130_fd_sc_hd__lpflow_"


# ----------------------------------------------------------------------------
# Discovery of the six cells, as far as the paths read it
# ----------------------------------------------------------------------------
def _arc(related, pin, sense, states, kind="combinational"):
    return {"related_pin": related, "pin": pin, "timing_sense": sense, "timing_type": kind,
            "states": states}


def _cell(name, ports, outputs, arcs, latch=None):
    pins = {port: {"direction": "output" if port in outputs else "input"}
            for port in ports if port not in ("KAPWR", "VGND", "VNB", "VPB", "VPWR")}
    return {"cell": PREFIX + name, "ports": ports, "pins": pins, "arcs": arcs, "latch": latch}


LATCH = {"data_in": "D", "enable": "SLEEP_B", "enable_level": 1, "state_pin": "Q",
         "storage": ["a_476_47#", "a_629_21#"],
         "stored": {"1": {"a_476_47#": 0, "a_629_21#": 1},
                    "0": {"a_476_47#": 1, "a_629_21#": 0}}}
CELLS = {data["cell"]: data for data in [
    _cell("clkinvkapwr_2", ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"], ["Y"],
          [_arc("A", "Y", "negative_unate", [{}])]),
    _cell("clkbufkapwr_8", ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"], ["X"],
          [_arc("A", "X", "positive_unate", [{}])]),
    _cell("inputiso1p_1", ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], ["X"],
          [_arc("A", "X", "positive_unate", [{"SLEEP": 0}]),
           _arc("SLEEP", "X", "positive_unate", [{"A": 0}])]),
    _cell("inputiso0n_1", ["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"], ["X"],
          [_arc("A", "X", "positive_unate", [{"SLEEP_B": 1}]),
           _arc("SLEEP_B", "X", "positive_unate", [{"A": 1}])]),
    _cell("isobufsrc_4", ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], ["X"],
          [_arc("A", "X", "positive_unate", [{"SLEEP": 0}]),
           _arc("SLEEP", "X", "negative_unate", [{"A": 1}])]),
    _cell("inputisolatch_1", ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"], ["Q"],
          [_arc("D", "Q", "positive_unate", [{"SLEEP_B": 1}]),
           _arc("SLEEP_B", "Q", "non_unate", [{"D": 0, "Q": 1}, {"D": 1, "Q": 0}],
                "rising_edge")], LATCH),
]}
DIRECTIONS = {cell: {pin: entry["direction"] for pin, entry in data["pins"].items()}
              for cell, data in CELLS.items()}
HEADER = "\n".join(f"  {key} : {value};" for key, value in [
    ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
    ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
    ("slew_derate_from_library", 1)])


def build_tree(root: Path, cells=None) -> Path:
    """Discovery, stub netlists and a written library of cells under root; returns the
    library folder."""
    import json
    cells = list(CELLS) if cells is None else cells
    for folder in ("discover", "netlists"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for cell, data in CELLS.items():
        (root / "discover" / f"{cell}.json").write_text(json.dumps(data))
        (root / "netlists" / f"{cell}.spice").write_text(
            f".subckt {cell} {' '.join(data['ports'])}\n.ends\n")
    folder = root / "lib" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    groups = "\n".join(f'  cell ("{cell}") {{\n    area : 1;\n  }}' for cell in cells)
    (folder / "chelm.lib").write_text(f'library ("paths_test") {{\n{HEADER}\n{groups}\n}}\n')
    return folder


def design():
    return read_design(DIRECTIONS, STA)


# ----------------------------------------------------------------------------
# Stand-ins for ngspice and OpenSTA
# ----------------------------------------------------------------------------
LABEL = re.compile(r"copy of (\w+) input (rise|fall) at slew ([\d.e-]+) ns, load ([\d.e-]+) pF")


def spice_delay(path: str, edge: str, slew: float, load: float) -> float:
    return 0.4 + 0.05 * int(path[-1]) + slew / 10 + 3 * load + (0.02 if edge == "fall" else 0)


class FakePool:
    """Values of every measure of the path runs, each copy's delay by spice_delay."""

    def __init__(self, drop=()):
        self.drop = set(drop)

    def run(self, sessions):
        results = {}
        for run in (run for session in sessions for run in session.runs):
            values = {}
            for index, text in run.copies.items():
                path, edge, slew, load = LABEL.match(text).groups()
                output = re.search(rf"meas tran {index}_delay .* (rise|fall)=1$",
                                   "\n".join(run.lines), re.M).group(1)
                values[f"{index}_delay"] = spice_delay(path, edge, float(slew),
                                                       float(load)) * 1e-9
                values[f"{index}_slew"] = 0.05e-9
                values[f"{index}_end"] = VDD if output == "rise" else 0.0
            for name in run.measures:
                if "_held" in name:
                    values[name] = 0.0
            results[run.name] = {"values": {k: v for k, v in values.items()
                                            if k not in self.drop}}
        return results

    def tally(self):
        return {"path": {"seconds": 1.0, "cached_seconds": 0.0, "ran": 1, "cached": 0}}


def stand_in_sta(errors: dict | None = None, drop=(), extra=()):
    """time_paths as the OpenSTA side gives it, each arrival off the ngspice delay by
    errors[(path, edge)]."""
    errors = errors or {}
    calls = []

    def time_paths(design, library, spef, slew, load, work):
        assert Path(spef).is_file() and Path(library).is_file()
        calls.append((slew, load))
        written = set(re.findall(r'cell \("(\w+)"\)', Path(library).read_text()))
        found = {}
        for path in design.paths:
            if path.cells - written:
                continue
            for edge in ("rise", "fall"):
                if path.name in ("path_in3", "path_in5") and edge == "fall":
                    continue
                if (path.name, edge) in drop:
                    continue
                delay = spice_delay(path.name, edge, slew, load)
                found[(path.name, edge)] = {
                    "arrival_ns": delay * (1 + errors.get((path.name, edge), 0.0)),
                    "slew_ns": 0.05, "arcs": len(path.stages), "sdf_arrival_ns": delay}
        for key in extra:
            found[key] = {"arrival_ns": 1.0, "slew_ns": 0.05, "arcs": 4,
                          "sdf_arrival_ns": 1.0}
        return found

    time_paths.calls = calls
    return time_paths


def run_check(tmp_path, sta, pool=None, cells=None):
    folder = build_tree(tmp_path, cells)
    return check_paths(CORNER, tmp_path, Kit(), folder, pool=pool or FakePool(),
                       time_paths=sta)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error, good", [(0.099, True), (0.101, False),
                                         (-0.099, True), (-0.101, False)])
def test_a_path_just_within_ten_percent_passes_and_just_over_fails(error, good):
    assert path_error(1.0 + error, 1.0) == pytest.approx(error)
    assert passes(path_error(1.0 + error, 1.0)) is good
    assert PATH_ERROR == 0.10


@pytest.mark.parametrize("error, good", [(0.099, True), (0.101, False),
                                         (-0.099, True), (-0.101, False)])
def test_the_check_fails_a_path_just_over_ten_percent_in_either_direction(
        tmp_path, capsys, error, good):
    sta = stand_in_sta({("path_in4", "fall"): error})
    failures = run_check(tmp_path, sta)
    out = capsys.readouterr().out
    assert len(sta.calls) == 6
    if good:
        assert failures == []
    else:
        assert len(failures) == 6 and all("path_in4 input fall" in f for f in failures)
        assert f"{error:+.2%}" in failures[0]
    assert f"worst error at {CORNER}: {error:+.2%} on path_in4 input fall" in out
    assert "slowest path" in out and "ngspice core-seconds" in out


@pytest.mark.parametrize("first, second", [(0.03, -0.07), (-0.07, 0.03), (0.07, -0.03),
                                           (-0.03, 0.07)])
def test_the_worst_of_two_unequal_misses_is_picked_in_either_order(first, second):
    rows = [{"path": "path_in1", "error": first}, {"path": "path_in2", "error": second}]
    expected = "path_in1" if abs(first) > abs(second) else "path_in2"
    assert worst_row(rows)["path"] == expected
    assert worst_row(rows[::-1])["path"] == expected


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_the_slowest_of_two_paths_is_picked_in_either_order(first, second):
    rows = [{"path": "path_in1", "spice_ns": first}, {"path": "path_in2", "spice_ns": second}]
    expected = "path_in1" if first > second else "path_in2"
    assert slowest_row(rows)["path"] == expected
    assert slowest_row(rows[::-1])["path"] == expected


@pytest.mark.parametrize("timed", [{"arrival_ns": "abc", "slew_ns": 0.1},
                                   {"slew_ns": 0.1}, None])
def test_a_garbled_sta_entry_fails(timed):
    spice = {("path_in1", 0.12, 0.1, "rise"): {"delay_ns": 1.0, "slew_ns": 0.1}}
    sta = {("path_in1", "rise"): timed} if timed is not None else {}
    rows, faults = compare(sta, spice, 0.12, 0.1, ["path_in1"])
    assert rows == [] and len(faults) == 1 and "path_in1 input rise" in faults[0]


@pytest.mark.parametrize("first, second", [(0.04, -0.08), (-0.08, 0.04)])
def test_the_check_names_the_worst_path_and_edge(tmp_path, capsys, first, second):
    sta = stand_in_sta({("path_in1", "rise"): first, ("path_in2", "fall"): second})
    assert run_check(tmp_path, sta) == []
    worst = ("path_in1 input rise" if abs(first) > abs(second) else "path_in2 input fall")
    assert re.search(rf"worst error at {CORNER}: [-+][\d.]+% on {worst}",
                     capsys.readouterr().out)


@pytest.mark.parametrize("sta, spice", [(float("nan"), 1.0), (1.0, 0.0), (1.0, -0.5),
                                        ("1.0", 1.0), (None, 1.0)])
def test_a_garbled_delay_fails(sta, spice):
    with pytest.raises(PathCheckError):
        path_error(sta, spice)


def test_a_path_that_sta_leaves_out_fails(tmp_path):
    failures = run_check(tmp_path, stand_in_sta(drop={("path_in2", "rise")}))
    assert len(failures) == 6
    assert all("path_in2 input rise" in f and "STA reports no arrival" in f for f in failures)


def test_an_edge_that_sta_times_but_ngspice_does_not_run_fails(tmp_path):
    failures = run_check(tmp_path, stand_in_sta(extra=[("path_in3", "fall")]))
    assert len(failures) == 6 and all("path_in3 input fall" in f for f in failures)


def test_compare_fails_a_path_with_no_ngspice_edge():
    spice = {("path_in1", 0.12, 0.1, "rise"): {"delay_ns": 1.0, "slew_ns": 0.1}}
    sta = {("path_in1", "rise"): {"arrival_ns": 1.0, "slew_ns": 0.1}}
    rows, faults = compare(sta, spice, 0.12, 0.1, ["path_in1", "path_in2"])
    assert len(rows) == 1 and faults == ["ngspice ran no edge of path_in2"]


def test_paths_whose_cells_the_library_lacks_are_named_and_left_out(tmp_path, capsys):
    sample = [PREFIX + name for name in ("clkinvkapwr_2", "isobufsrc_4", "inputisolatch_1")]
    assert run_check(tmp_path, stand_in_sta(), cells=sample) == []
    out = capsys.readouterr().out
    for name in ("path_in1", "path_in2", "path_in3", "path_in8", "path_in9", "path_in13",
                 "path_in14", "path_in17"):
        assert f"{name} left out" in out
    timed = {line.split()[0] for line in out.splitlines() if line.startswith("path_in")
             and "left out" not in line}
    assert timed == {"path_in4", "path_in5", "path_in6", "path_in7", "path_in10", "path_in11",
                     "path_in12", "path_in15", "path_in16"}


def test_a_path_whose_cells_the_corner_builds_must_be_timed(tmp_path):
    sample = [PREFIX + name for name in ("clkinvkapwr_2", "isobufsrc_4", "inputisolatch_1")]
    folder = build_tree(tmp_path, sample[:2])
    failures = check_paths(CORNER, tmp_path, Kit(), folder, pool=FakePool(),
                           time_paths=stand_in_sta(), built=sample)
    # paths 4, 5 and 7 pass the latch, which the sample builds and the library lacks
    assert sorted(f.split()[0] for f in failures if "cannot be timed" in f) == [
        "path_in4", "path_in5", "path_in7"]
    assert all("inputisolatch_1, but" in f for f in failures if "cannot be timed" in f)
    # with the latch built elsewhere only, the same library leaves those paths out
    assert check_paths(CORNER, tmp_path, Kit(), folder, pool=FakePool(),
                       time_paths=stand_in_sta(), built=sample[:2]) == []


def test_a_library_with_no_timed_path_fails(tmp_path):
    with pytest.raises(PathCheckError, match="no timed path"):
        run_check(tmp_path, stand_in_sta(), cells=[PREFIX + "isobufsrc_4"])


def test_a_missing_library_fails(tmp_path):
    folder = build_tree(tmp_path)
    (folder / "chelm.lib").unlink()
    with pytest.raises(PathCheckError, match="chelm.lib is missing"):
        check_paths(CORNER, tmp_path, Kit(), folder, pool=FakePool(),
                    time_paths=stand_in_sta())


def test_the_command_fails_on_a_missing_library(tmp_path, capsys):
    from chelm.cli import main
    folder = build_tree(tmp_path)
    (folder / "chelm.lib").unlink()
    code = main(["--build", str(tmp_path), "check", "paths", "--corner", CORNER, "--lib",
                 str(tmp_path / "lib")])
    assert code == 2
    assert "chelm.lib is missing" in capsys.readouterr().err


def test_a_library_header_without_thresholds_fails(tmp_path):
    path = tmp_path / "chelm.lib"
    path.write_text('library ("x") {\n  input_threshold_pct_rise : 50;\n}\n')
    with pytest.raises(PathError, match="header has no"):
        library_thresholds(path)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def plan_of(tmp_path):
    folder = build_tree(tmp_path)
    paths = design()
    nets = read_spef(write_spef(paths, tmp_path / "paths.spef"))
    netlists = {cell: tmp_path / "netlists" / f"{cell}.spice" for cell in CELLS}
    return paths, nets, path_plan(paths, CELLS, netlists, nets, CORNER, Kit(),
                                  library_thresholds(folder / "chelm.lib"))


def test_each_net_of_the_deck_holds_the_spef_total_capacitance(tmp_path):
    paths, nets, plan = plan_of(tmp_path)
    assert set(nets) == set(paths.wires)
    sums = defaultdict(float)
    for session in plan.sessions:
        for copy, net, value in re.findall(r"^cw(c\d+)_(\w+)_\d+ \S+ 0 ([\d.e+-]+)f$",
                                           session.circuit, re.M):
            sums[(copy, net)] += float(value)
    for copy in circuit_copies(plan):
        inner = [stage.output_net for stage in copy.path.stages[:-1]]
        assert inner or len(copy.path.stages) == 1
        inner += [load.output_net for load in copy.path.side_loads if load.output_net in nets]
        for net in inner:
            assert sums.pop((copy.index, net)) == pytest.approx(nets[net]["total_ff"],
                                                                rel=1e-9)
            assert nets[net]["total_ff"] == pytest.approx(paths.wires[net].capacitance_ff,
                                                          rel=1e-6)
    assert not sums


def test_the_deck_takes_each_resistor_from_the_spef(tmp_path):
    paths, nets, plan = plan_of(tmp_path)
    circuit = "\n".join(session.circuit for session in plan.sessions)
    copy = plan.copies[0]
    for net in (stage.output_net for stage in copy.path.stages[:-1]):
        found = re.findall(rf"^rw{copy.index}_{net}_\d+ \S+ \S+ (\S+)$", circuit, re.M)
        assert [float(v) for v in found] == [r for _, _, r in nets[net]["resistors"]]


def test_the_latch_enable_paths_run_the_rising_edge_only_and_preset_the_latch(tmp_path):
    paths, nets, plan = plan_of(tmp_path)
    edges = defaultdict(set)
    for copy in plan.copies:
        edges[copy.path.name].add(copy.input_edge)
    assert edges == {"path_in1": {"rise", "fall"}, "path_in2": {"rise", "fall"},
                     "path_in3": {"rise"}, "path_in4": {"rise", "fall"},
                     "path_in5": {"rise"}, "path_in6": {"rise", "fall"},
                     "path_in7": {"rise", "fall"}, "path_in8": {"rise", "fall"},
                     "path_in9": {"rise", "fall"}} | {
        f"path_in{k}": {"rise", "fall"} for k in range(10, 18)}
    assert len(plan.copies) == 3 * 2 * (2 + 2 + 1 + 2 + 1 + 2 + 2 + 2 + 2 + 8 * 2)
    for session in plan.sessions:
        latch = re.search(r"path_in[35]", session.name)
        assert ("vpreset" in session.circuit) == bool(latch)
        assert not re.search(r"^\s*\.(ic|nodeset)\b", session.circuit, re.M | re.I)
    path3 = next(copy for copy in plan.copies if copy.path.name == "path_in3")
    assert [stage.output_edge for stage in path3.stages] == ["rise", "rise", "fall", "fall"]
    assert path3.stages[1].stored == 0


def test_each_copy_carries_every_side_load_of_its_path_in_its_tied_state(tmp_path):
    paths, nets, plan = plan_of(tmp_path)
    for copy in circuit_copies(plan):
        circuit = next(s.circuit for s in plan.sessions if f"x{copy.index}_" in s.circuit)
        for load in copy.path.side_loads:
            line = re.search(rf"^x{copy.index}_{load.instance} (.*) (\S+)$", circuit, re.M)
            assert line and line.group(2) == load.cell
            nodes = line.group(1).split()
            ties = {"high": 1, "low": 0}
            assert sorted(ties[n] for n in nodes if n in ties) == sorted(load.ties.values())
    # every side load pin of a net sits on the net's load node by the lumped resistor
    for copy in circuit_copies(plan):
        if copy.path.name != "path_in6":
            continue
        circuit = next(s.circuit for s in plan.sessions if f"x{copy.index}_" in s.circuit)
        joins = re.findall(rf"^rw{copy.index}_p6_n1_\d+ {copy.index}_p6_u2_sleep "
                           rf"{copy.index}_p6_f1_\d_sleep 0.001$", circuit, re.M)
        assert len(joins) == 7
        outputs = re.findall(rf"^cw{copy.index}_p6_s2_\d_0 {copy.index}_p6_s2_\d 0 10f$",
                             circuit, re.M)
        assert len(outputs) == 7


def test_the_spef_lists_every_side_load_and_each_open_end_its_driver_alone(tmp_path):
    paths = design()
    nets = read_spef(write_spef(paths, tmp_path / "paths.spef"))
    assert [pin for pin, _ in nets["p8_n1"]["pins"]] == (
        ["p8_u1:Y", "p8_u2:A"] + [f"p8_f1_{k}:A" for k in range(1, 8)])
    assert nets["p8_n1"]["resistors"] == (
        [("p8_u1:Y", "p8_u2:A", 0.001)] + [("p8_u2:A", f"p8_f1_{k}:A", 0.001)
                                           for k in range(1, 8)])
    # on a ladder the side loads sit with the next stage at its far end
    assert nets["p8_n2"]["resistors"] == (
        [("p8_u2:X", "p8_n2:1", 100.0), ("p8_n2:1", "p8_n2:2", 100.0),
         ("p8_n2:2", "p8_u3:A", 100.0)] + [("p8_u3:A", f"p8_f2_{k}:A", 0.001)
                                           for k in range(1, 8)])
    assert nets["p8_s1_7"] == {"total_ff": 10.0, "caps": [("p8_f1_7:X", 10.0)],
                               "resistors": [], "pins": [("p8_f1_7:X", "O")]}
    assert "p7_s1_1" not in nets and "p9_s3_3" not in nets


def test_a_side_load_on_the_output_port_lengthens_the_window(tmp_path):
    """Path 11 drives eight inverter inputs on its output port's net, and path 6 eight
    enables on an inner net, which leave its window as that of three stages."""
    paths, _, plan = plan_of(tmp_path)
    header = library_thresholds(build_tree(tmp_path / "again") / "chelm.lib")
    by_name = {copy.path.name: copy for copy in plan.copies
               if copy.slew == 0.015 and copy.load == 0.001 and copy.input_edge == "rise"}
    ramp = TIMES[-1] * 0.015e-9
    eleven, six = by_name["path_in11"], by_name["path_in6"]
    assert window_end(eleven, header) == pytest.approx(
        T1 + ramp + (0.3 + 40 * (0.001 + 8 * 0.01)) * 1e-9, rel=1e-12)
    assert window_end(six, header) == pytest.approx(T1 + ramp + (0.9 + 0.04) * 1e-9,
                                                    rel=1e-12)
    # one side load fewer is 0.4 ns shorter
    fewer = replace(eleven, path=replace(eleven.path, side_loads=eleven.path.side_loads[1:]))
    assert window_end(eleven, header) - window_end(fewer, header) == pytest.approx(0.4e-9)


def test_one_circuit_a_path_and_edge_runs_each_of_its_copies(tmp_path):
    _, _, plan = plan_of(tmp_path)
    assert len(plan.sessions) == len({(c.path.name, c.input_edge) for c in plan.copies})
    header = library_thresholds(build_tree(tmp_path / "again") / "chelm.lib")
    measured = []
    for session in plan.sessions:
        assert len(re.findall(r"^\* copy c\d+:", session.circuit, re.M)) == 1
        for run in session.runs:
            (index, label), = run.copies.items()
            copy = plan.copies[int(index[1:])]
            assert label == f"copy of {copy.label}"
            edge_end = float(re.search(r"^alterparam edge_end=(\S+)$", "\n".join(run.lines),
                                       re.M).group(1))
            load = float(re.search(r"^alterparam load=(\S+)$", "\n".join(run.lines),
                                   re.M).group(1))
            assert edge_end == pytest.approx(T1 + TIMES[-1] * copy.slew * 1e-9, abs=1e-13)
            assert load == pytest.approx(copy.load * 1e-12)
            assert run.lines[2] == "reset"
            assert run.stop >= window_end(copy, header)
            measured.append(index)
    # every copy runs exactly once
    assert sorted(measured) == sorted(copy.index for copy in plan.copies)


def circuit_copies(plan):
    """The copies that stand in a circuit, one a session."""
    indices = {index for session in plan.sessions
               for index in re.findall(r"^\* copy (c\d+):", session.circuit, re.M)}
    return [copy for copy in plan.copies if copy.index in indices]


def test_a_side_load_tied_against_its_arc_fails(tmp_path):
    folder = sta_copy(tmp_path)
    verilog = folder / "paths.v"
    verilog.write_text(verilog.read_text().replace(
        "p6_f1_3 (.A(1'b1)", "p6_f1_3 (.A(1'b0)"))
    with pytest.raises(PathError, match="p6_f1_3: ties"):
        path_copies(read_design(DIRECTIONS, folder), CELLS)


@pytest.mark.parametrize("line, says", [
    (f"{PREFIX}inputisolatch_1 held (.D(p4_n2), .SLEEP_B(1'b0), .Q(q9_q));",
     "held: ties"),
    (f"{PREFIX}inputisolatch_1 held (.D(1'b1), .SLEEP_B(p4_n2), .Q(q9_q));",
     "held: a side load needs a unate arc, not non_unate rising_edge"),
    (f"{PREFIX}clkinvkapwr_2 held (.A(in4), .Y(q9_q));", "held: a side load on the input port"),
])
def test_a_side_load_that_cannot_switch_with_its_net_fails(tmp_path, line, says):
    folder = sta_copy(tmp_path)
    verilog = folder / "paths.v"
    verilog.write_text(verilog.read_text().replace("endmodule", f"  {line}\nendmodule"))
    with pytest.raises(PathError, match=says):
        path_copies(read_design(DIRECTIONS, folder), CELLS)


@pytest.mark.parametrize("row, says", [
    ("q9_*     lumped  0  1.0  1", "q9_\\* matches no side load's output"),
    ("p6_n*    lumped  0  1.0  1", "p6_n\\* matches no side load's output"),
    ("p6_s2_1  lumped  0  1.0  1", "net p6_s2_1 matches both"),
    ("p7_s?_1  lumped  0  1.0  1", None),
    ("nokit_n1 lumped  0  1.0  1", "nokit_n1 matches no net between stages or side load"),
])
def test_a_wire_row_that_matches_no_net_or_a_net_twice_fails(tmp_path, row, says):
    folder = sta_copy(tmp_path)
    wires = folder / "wires.csv"
    wires.write_text(wires.read_text() + row + "\n")
    if says is None:
        found = read_design(DIRECTIONS, folder).wires
        assert sorted(net for net in found if net.startswith("p7_s")) == [
            "p7_s1_1", "p7_s2_1", "p7_s3_1"]
        return
    with pytest.raises(PathError, match=says):
        read_design(DIRECTIONS, folder)


def test_a_side_input_tied_against_the_arc_fails(tmp_path):
    shutil.copytree(STA, tmp_path / "sta")
    verilog = tmp_path / "sta" / "paths.v"
    verilog.write_text(verilog.read_text().replace(
        "p1_u2 (.A(p1_n1), .SLEEP(1'b0)", "p1_u2 (.A(p1_n1), .SLEEP(1'b1)"))
    with pytest.raises(PathError, match="p1_u2: ties"):
        path_copies(read_design(DIRECTIONS, tmp_path / "sta"), CELLS)


# ----------------------------------------------------------------------------
# Results of the runs
# ----------------------------------------------------------------------------
def values_of(plan):
    results = FakePool().run(plan.sessions)
    return {name: value for entry in results.values() for name, value in
            entry["values"].items()}


def results_of(plan, values):
    return {run.name: {"values": values} for run in plan.runs}


def test_good_values_give_each_copy_its_delay_and_slew(tmp_path):
    _, _, plan = plan_of(tmp_path)
    found = collect(plan, results_of(plan, values_of(plan)))
    assert len(found) == len(plan.copies)
    assert found[("path_in2", 0.12, 0.1, "fall")]["delay_ns"] == pytest.approx(
        spice_delay("path_in2", "fall", 0.12, 0.1))


def test_a_missing_measure_fails_naming_its_copy(tmp_path):
    _, _, plan = plan_of(tmp_path)
    values = values_of(plan)
    copy = plan.copies[7]
    del values[f"{copy.index}_delay"]
    with pytest.raises(SimulationError, match=re.escape(copy.label)):
        collect(plan, results_of(plan, values))


def test_an_output_that_never_crosses_fails_naming_its_copy(tmp_path):
    _, _, plan = plan_of(tmp_path)
    values = values_of(plan)
    copy = plan.copies[3]
    values[f"{copy.index}_end"] = 0.0 if copy.output_edge == "rise" else VDD
    with pytest.raises(SimulationError, match=re.escape(copy.label) + ".*did not complete"):
        collect(plan, results_of(plan, values))


def test_a_measure_that_ngspice_fails_is_named_by_its_copy(tmp_path):
    _, _, plan = plan_of(tmp_path)
    run = plan.runs[0]
    lines = [f"{name} = 1.000000e-10" for name in run.measures if name != "c0_delay"]
    lines.append(f"chelm_last = {run.stop:.7e}")
    with pytest.raises(SimulationError, match="c0_delay found no value in the copy of "
                       + re.escape(plan.copies[0].label)):
        run_values("\n".join(lines) + "\n", run)


def test_a_latch_whose_preset_did_not_hold_fails(tmp_path):
    _, _, plan = plan_of(tmp_path)
    values = values_of(plan)
    held = next(name for name in values if "_held" in name)
    values[held] = VDD
    with pytest.raises(SimulationError, match="preset did not hold"):
        collect(plan, results_of(plan, values))


# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------
def sta_copy(tmp_path) -> Path:
    folder = tmp_path / "sta"
    shutil.copytree(STA, folder)
    return folder


def test_the_design_reads_every_path_with_its_wires_and_side_loads():
    paths = design()
    assert [path.name for path in paths.paths] == [f"path_in{k}" for k in range(1, 18)]
    fanout = {path.name: len(path.side_loads) for path in paths.paths}
    assert fanout == {"path_in1": 0, "path_in2": 0, "path_in3": 0, "path_in4": 0,
                      "path_in5": 0, "path_in6": 14, "path_in7": 9, "path_in8": 14,
                      "path_in9": 9, "path_in10": 4, "path_in11": 8, "path_in12": 8,
                      "path_in13": 15, "path_in14": 7, "path_in15": 13, "path_in16": 29,
                      "path_in17": 29}
    # the inverter copies of path 6 and the buffer copies of path 8 carry 10 fF each,
    # and the others are open
    sided = sorted(net for net in paths.wires if "_s" in net)
    assert sided == [f"p6_s2_{k}" for k in range(1, 8)] + [f"p8_s1_{k}" for k in range(1, 8)]
    assert {paths.wires[net].capacitance_ff for net in sided} == {10}
    assert len(paths.wires) == 18 + 2 + 3 + 2 + 3 + 2 + 3 * 3 + len(sided)
    assert paths.slews == [0.015, 0.12, 1.2]
    assert paths.loads == [0.001, 0.1]


@pytest.mark.parametrize("row, says", [
    ("p1_n1    lumped  0  two  1", "are not numbers"),
    ("p1_n1    lumped  0  2.0", "expected 'net kind"),
    ("p1_n1    coil    0  2.0  1", "is not one of"),
    ("p1_n1    lumped  100  2.0  1", "a lumped wire has no R"),
])
def test_a_garbled_wire_table_fails(tmp_path, row, says):
    folder = sta_copy(tmp_path)
    wires = folder / "wires.csv"
    wires.write_text(re.sub(r"^p1_n1 .*$", row, wires.read_text(), flags=re.M))
    with pytest.raises(PathError, match=says):
        read_design(DIRECTIONS, folder)


def test_a_net_between_stages_with_no_wire_fails(tmp_path):
    folder = sta_copy(tmp_path)
    wires = folder / "wires.csv"
    wires.write_text(re.sub(r"^p3_n2 .*\n", "", wires.read_text(), flags=re.M))
    with pytest.raises(PathError, match=r"nets \['p3_n2'\] between stages have no wire"):
        read_design(DIRECTIONS, folder)


def test_an_instance_on_no_path_fails(tmp_path):
    folder = sta_copy(tmp_path)
    verilog = folder / "paths.v"
    text = verilog.read_text()
    verilog.write_text(text.replace("endmodule", (
        f"  {PREFIX}clkinvkapwr_2   ring1 (.A(q9_a), .Y(q9_b));\n"
        f"  {PREFIX}clkinvkapwr_2   ring2 (.A(q9_b), .Y(q9_a));\nendmodule")))
    with pytest.raises(PathError, match=r"instances \['ring1', 'ring2'\] lie on no path"):
        read_design(DIRECTIONS, folder)
    verilog.write_text(text.replace("endmodule", (
        f"  {PREFIX}clkinvkapwr_2   stray (.A(q9_n1), .Y(q9_n2));\nendmodule")))
    with pytest.raises(PathError, match="side load stray is on net q9_n1, which lies on no"):
        read_design(DIRECTIONS, folder)


def test_a_net_that_feeds_two_stages_fails(tmp_path):
    folder = sta_copy(tmp_path)
    verilog = folder / "paths.v"
    verilog.write_text(verilog.read_text().replace("endmodule", (
        f"  {PREFIX}clkinvkapwr_2   branch (.A(p1_n1), .Y(q9_x));\n"
        f"  {PREFIX}clkinvkapwr_2   after (.A(q9_x), .Y(q9_y));\nendmodule")))
    with pytest.raises(PathError, match="feeds both"):
        read_design(DIRECTIONS, folder)


def test_a_missing_stimulus_file_fails(tmp_path):
    folder = sta_copy(tmp_path)
    (folder / "stimulus.csv").unlink()
    with pytest.raises(PathError, match="stimulus.csv is missing"):
        read_design(DIRECTIONS, folder)


def test_an_unparsed_spef_line_fails(tmp_path):
    path = write_spef(design(), tmp_path / "paths.spef")
    path.write_text(path.read_text().replace("*CAP\n", "*CAP\nstray words here too\n", 1))
    with pytest.raises(PathError, match="unparsed line"):
        read_spef(path)


def test_a_net_missing_from_the_spef_fails(tmp_path):
    folder = build_tree(tmp_path)
    paths = design()
    nets = read_spef(write_spef(paths, tmp_path / "paths.spef"))
    del nets["p4_n3"]
    netlists = {cell: tmp_path / "netlists" / f"{cell}.spice" for cell in CELLS}
    with pytest.raises(PathError, match=r"path_in4: nets \['p4_n3'\] between stages have no"):
        path_plan(paths, CELLS, netlists, nets, CORNER, Kit(),
                  library_thresholds(folder / "chelm.lib"))


@pytest.mark.parametrize("missing, says", [("discover", "run chelm discover"),
                                           ("netlists", "run chelm discover")])
def test_a_missing_discovery_or_netlist_fails(tmp_path, missing, says):
    folder = build_tree(tmp_path)
    (tmp_path / missing / f"{PREFIX}isobufsrc_4{'.json' if missing == 'discover' else '.spice'}"
     ).unlink()
    with pytest.raises(PathCheckError, match=says):
        check_paths(CORNER, tmp_path, Kit(), folder, pool=FakePool(),
                    time_paths=stand_in_sta())


def test_a_garbled_discovery_fails(tmp_path):
    folder = build_tree(tmp_path)
    (tmp_path / "discover" / f"{PREFIX}isobufsrc_4.json").write_text("{ not json")
    with pytest.raises(PathCheckError, match="garbled"):
        check_paths(CORNER, tmp_path, Kit(), folder, pool=FakePool(),
                    time_paths=stand_in_sta())


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def latch_path(tmp_path_factory):
    """Path 5 at one slew and load, on the kit's netlists and their own discovery."""

    from chelm.discover import discover
    build = tmp_path_factory.mktemp("latch_path")
    kit = Kit()
    cells = {PREFIX + name: discover(PREFIX + name, build, kit)
             for name in ("clkinvkapwr_2", "inputisolatch_1", "isobufsrc_4")}
    directions = {cell: {pin: entry["direction"] for pin, entry in data["pins"].items()}
                  for cell, data in cells.items()}
    every = read_design({**DIRECTIONS, **directions}, STA)
    paths = replace(every, paths=[p for p in every.paths if p.name == "path_in5"],
                    slews=[0.12], loads=[0.001])
    nets = read_spef(write_spef(every, build / "paths.spef"))
    netlists = {cell: build / "netlists" / f"{cell}.spice" for cell in cells}
    folder = build_tree(tmp_path_factory.mktemp("library"))
    plan = path_plan(paths, cells, netlists, nets, CORNER, kit,
                     library_thresholds(folder / "chelm.lib"))
    return build, plan


def quiet_pool(build):
    from chelm.spice import Pool, Progress
    return Pool(build, Kit(), CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))


def test_a_latch_path_copy_holds_its_preset_and_completes_its_edge(latch_path):
    build, plan = latch_path
    assert len(plan.copies) == 1 and plan.copies[0].input_edge == "rise"
    found = collect(plan, quiet_pool(build).run(plan.sessions))
    entry = found[("path_in5", 0.12, 0.001, "rise")]
    assert entry["output_edge"] == "rise"
    assert 0.05 < entry["delay_ns"] < 2.0 and 0.005 < entry["slew_ns"] < 0.5


def test_a_copy_whose_output_never_crosses_fails_naming_it(latch_path, tmp_path):

    from chelm.spice import Session
    build, plan = latch_path
    session = plan.sessions[0]
    # the isolation gate's SLEEP tied high holds X low whatever the path does
    stuck = re.sub(r"^(xc0_p5_u4 \S+) low ", r"\1 high ", session.circuit, flags=re.M)
    assert stuck != session.circuit
    run = replace(session.runs[0], name=session.runs[0].name + "-stuck")
    (tmp_path / "netlists").symlink_to(build / "netlists")
    with pytest.raises(SimulationError) as failure:
        quiet_pool(tmp_path).run([Session(session.name + "-stuck", stuck, [run],
                                          session.netlists)])
    assert re.search(r"c0_delay.* found no value in the copy of "
                     + re.escape(plan.copies[0].label), str(failure.value)), failure.value
