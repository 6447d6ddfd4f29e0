# ----------------------------------------------------------------------------
# test_cli.py  The chelm command: parser, messages and library folders
# ----------------------------------------------------------------------------
import json
import os
import random
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from chelm import cli
from chelm.checks import CheckError
from chelm.cli import main, parser, read_cells
from chelm.devices import FitError
from chelm.kit import CORNERS, KitError, corner_of
from chelm.spice import SimulationError
from chelm.defaults import POINTS

README = Path(__file__).parent.parent / "README.md"


def readme_commands() -> list[list[str]]:
    """Every indented line of the README that starts with chelm."""
    lines = re.findall(r"^ {4}chelm (.+)$", README.read_text(), re.M)
    return [shlex.split(line) for line in lines]


def test_the_readme_shows_the_four_flow_commands():
    commands = [words[0] for words in readme_commands()]
    for name in ("discover", "sample", "fit", "lib"):
        assert name in commands


def test_each_readme_command_parses():
    commands = readme_commands()
    assert commands, "the README shows no chelm command"
    for words in commands:
        args = parser().parse_args(words)
        if isinstance(getattr(args, "cells", None), Path):
            assert (README.parent / args.cells).is_file(), " ".join(words)


def test_sample_with_n_and_a_bare_list_name():
    args = parser().parse_args(["sample", "--cells", "lpflow6.txt", "--corner",
                                "tt_025C_1v80", "--n", "40"])
    assert args.n == 40 and args.cells == Path("cells/lpflow6.txt")
    assert parser().parse_args(["sample"]).n == POINTS
    assert parser().parse_args(["sample", "--n", "56"]).n == 56


def test_a_list_with_a_folder_is_taken_as_it_is():
    args = parser().parse_args(["fit", "--cells", "other/list.txt"])
    assert args.cells == Path("other/list.txt")


def test_lib_out_names_the_folder():
    args = parser().parse_args(["lib", "--out", "build/"])
    assert args.out == Path("build")
    assert parser().parse_args(["lib"]).out is None


@pytest.mark.parametrize("value", ["12", "forty", "-3"])
def test_a_starting_sample_too_small_or_garbled_fails(value, capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["sample", "--n", value])
    assert "--n" in capsys.readouterr().err


def test_a_cell_listed_twice_fails(tmp_path):
    path = tmp_path / "list.txt"
    path.write_text("lpflow_clkinvkapwr_2  built\nlpflow_inputiso1p_1  pending\n"
                    "lpflow_clkinvkapwr_2  built\n")
    with pytest.raises(KitError, match="listed twice"):
        read_cells(path)
    path.write_text("lpflow_clkinvkapwr_2  built\nlpflow_inputiso1p_1  pending\n")
    assert read_cells(path) == ["lpflow_clkinvkapwr_2"]


# ----------------------------------------------------------------------------
# Messages a user reads
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("command", ["sample", "fit", "lib", "report arcs", "check written"])
def test_an_unknown_corner_lists_the_known_ones(command, capsys):
    with pytest.raises(SystemExit):
        main(command.split() + ["--corner", "nokit_025C_1v80"])
    err = capsys.readouterr().err
    assert "unknown corner 'nokit_025C_1v80'" in err
    assert all(name in err for name in CORNERS)
    assert "run chelm" not in err
    with pytest.raises(KitError, match="chelm knows tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95"):
        corner_of("nokit_025C_1v80")


def test_a_cell_list_of_random_bytes_names_the_file(tmp_path, capsys):
    path = tmp_path / "bytes.txt"
    path.write_bytes(b"\xff" + random.Random(16).randbytes(255))
    with pytest.raises(KitError, match=f"cell list {re.escape(str(path))} is not text"):
        read_cells(path)
    assert main(["fit", "--cells", str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"chelm: cell list {path} is not text")


@pytest.mark.parametrize("line", ["lpflow_clkinvkapwr_2, built", "lpflow_clkinvkapwr_2; built",
                                  '"lpflow_clkinvkapwr_2" built'])
def test_a_mark_in_the_cell_name_is_refused(tmp_path, line):
    path = tmp_path / "list.txt"
    path.write_text(f"lpflow_inputiso1p_1 built\n{line}\n")
    with pytest.raises(KitError, match=f"{re.escape(str(path))}:2: .* is not a cell name"):
        read_cells(path)


@pytest.mark.parametrize("error", [
    KitError("cells/none.txt is missing"), CheckError("library build/x.lib is missing"),
    FitError("iv sweep of tt_025C_1v80 is empty"), SimulationError("deck a: ngspice failed"),
    ValueError("the fit has no entry for cell_rise"), FileNotFoundError("fit file f is missing"),
])
def test_main_prints_the_message_without_a_class_name(error, monkeypatch, capsys):
    def fail(args, kit):
        raise error
    monkeypatch.setattr(cli, "command_fit", fail)
    assert main(["fit"]) == 2
    assert capsys.readouterr().err == f"chelm: {error}\n"


def test_an_unexpected_error_still_says_its_kind(monkeypatch, capsys):
    def fail(args, kit):
        raise KeyError("cell_rise")
    monkeypatch.setattr(cli, "command_fit", fail)
    assert main(["fit"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("chelm: 'cell_rise'") and "unexpected KeyError" in err


def test_a_missing_discovery_says_what_to_run(tmp_path, capsys):
    path = tmp_path / "list.txt"
    path.write_text("sky130_fd_sc_hd__lpflow_inputiso1p_1 built\n")
    assert main(["--build", str(tmp_path), "fit", "--cells", str(path)]) == 2
    found = tmp_path / "discover" / "sky130_fd_sc_hd__lpflow_inputiso1p_1.json"
    assert capsys.readouterr().err == (f"chelm: {found} is missing; run chelm discover "
                                       "sky130_fd_sc_hd__lpflow_inputiso1p_1 first\n")


class CountingPool:
    """Stands in for the pool: runs, processes and seconds of each kind of run."""
    KINDS = {"devices": (2, 0, 2, 12.0, 0.0), "leakage": (1, 0, 1, 4.5, 0.0),
             "start": (0, 41, 0, 0.0, 600.25), "noise": (1, 15, 0, 0.2, 3.0),
             "rounds": (48, 0, 8, 96.9, 0.0)}

    jobs = 2

    def __init__(self, *args):
        pass

    def tally(self):
        return {kind: dict(zip(("ran", "cached", "sessions", "seconds", "cached_seconds"),
                               entry)) for kind, entry in self.KINDS.items()}


def stub_sample(tmp_path, monkeypatch) -> Path:
    """chelm sample with the pool counted and every step but the arcs stubbed; the
    cell list it reads."""
    import chelm.capacitance
    import chelm.leakage
    import chelm.model
    import chelm.pin_energy
    import chelm.sample
    import chelm.spice
    path = tmp_path / "list.txt"
    path.write_text("lpflow_inputiso1p_1 built\n")
    monkeypatch.setattr(cli, "load_discovery", lambda build, cell: {"cell": cell, "arcs": []})
    monkeypatch.setattr(chelm.spice, "Pool", CountingPool)
    monkeypatch.setattr(chelm.sample, "sample_devices", lambda *args, **kwargs: None)
    monkeypatch.setattr(chelm.model, "fit_devices", lambda *args: None)
    monkeypatch.setattr(chelm.leakage, "sample_leakage", lambda *args, **kwargs: "leakage.json")
    monkeypatch.setattr(chelm.pin_energy, "sample_pin_energy", lambda *args, **kwargs: [])
    monkeypatch.setattr(chelm.capacitance, "sample_pin_capacitance",
                        lambda *args, **kwargs: [])
    return path


def test_the_core_seconds_table_keeps_its_columns_and_plurals(tmp_path, monkeypatch, capsys):
    import chelm.sample
    path = stub_sample(tmp_path, monkeypatch)
    monkeypatch.setattr(chelm.sample, "sample_arcs", lambda *args, **kwargs: {
        "written": {}, "transients": {},
        "window": {"copy": "copy 1", "node": "outr", "share": 0.5, "taus": 4.0}})
    assert main(["--build", str(tmp_path), "sample", "--cells", str(path)]) == 0
    out = capsys.readouterr().out
    table = out[out.index("ngspice core-seconds"):].splitlines()[1:7]
    assert [line.split()[0] for line in table] == [
        "devices", "leakage", "start", "noise", "rounds", "total"]
    # the seconds figures end in one column
    assert len({re.search(r"\d s\b", line).end() for line in table}) == 1, "\n".join(table)
    assert "(2 runs in 2 ngspice processes, 0 from the cache)" in table[0]
    assert "(1 run in 1 ngspice process, 0 from the cache)" in table[1]
    assert "(0 runs in 0 ngspice processes, 41 from the cache)" in table[2]
    assert table[2].split()[1] == "600.2" and table[3].split()[1] == "3.2"
    assert table[5].split() == ["total", "716.9", "s"]


def round_entry(number, judge_worst, decision, judged=True):
    return {"round": number, "fitted": 30 + 8 * number, "stop_ratio": 0.31,
            "cross_validated_worst": 1.27, "decision": decision, "judge_worst": judge_worst,
            "judged": [{"share": judge_worst}] if judged and number else []}


def test_chelm_sample_prints_the_rounds_used_and_the_judge_worst_of_each(
        tmp_path, monkeypatch, capsys):
    import chelm.sample
    path = stub_sample(tmp_path, monkeypatch)
    rounds = {"cell_a": {"A-X": [round_entry(0, None, "round"), round_entry(1, 0.73, "round"),
                                 round_entry(2, 0.41, "stop")],
                         "B-X": [round_entry(0, None, "round"), round_entry(1, None, "round"),
                                 round_entry(2, 0.2, "round"),
                                 round_entry(3, 0.1, "round limit")]}}
    monkeypatch.setattr(chelm.sample, "sample_arcs", lambda *args, **kwargs: {
        "written": {}, "transients": {}, "rounds": rounds,
        "window": {"copy": "copy 1", "node": "out1r", "share": 0.5, "taus": 4.0}})
    assert main(["--build", str(tmp_path), "sample", "--cells", str(path)]) == 0
    out = capsys.readouterr().out
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith("  cell_a:")}
    assert lines["cell_a:A-X"].split(None, 1)[1] == (
        "2 used: 30 - 0.31 1.27 round; 38 0.73 0.31 1.27 round; 46 0.41 0.31 1.27 stop")
    assert lines["cell_a:B-X"].split(None, 1)[1] == (
        "3 used: 30 - 0.31 1.27 round; 38 unscored 0.31 1.27 round; 46 0.20 0.31 1.27 round; "
        "54 0.10 0.31 1.27 round limit")


# ----------------------------------------------------------------------------
# chelm lib --out and chelm check --lib
# ----------------------------------------------------------------------------
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ARC = {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
       "timing_type": "combinational", "when": "!SLEEP", "sdf_cond": "SLEEP == 1'b0"}


def one_arc_record(arcs: int):
    """A cell record whose output X has the given count of written timing groups."""
    from chelm.fit import fit_plain
    from chelm.library import arc_timing
    from chelm.points import sobol_points
    from test_fit import LOADS, PHYSICS, SLEWS, lecture, rows_from
    samples = rows_from(lecture, sobol_points(SLEWS, LOADS))
    result = fit_plain(samples, "lecture", {"rise": PHYSICS, "fall": PHYSICS})
    result.update({"cell": CELL, "arc": "A-X", "corner": "tt_025C_1v80"})
    timing = []
    for related in ["A", "SLEEP"][:arcs]:
        group, missed = arc_timing(dict(ARC, related_pin=related), result, SLEWS, LOADS,
                                   samples)
        assert missed is None
        timing.append(group)
    pins = {pin: {"direction": "input", "capacitance": 0.0017, "related_power_pin": "VPWR",
                  "related_ground_pin": "VGND"} for pin in ("A", "SLEEP")}
    pins["X"] = {"direction": "output", "function": "(A) | (SLEEP)",
                 "related_power_pin": "VPWR", "related_ground_pin": "VGND", "timing": timing}
    return {"cell": CELL, "area": 6.256, "pins": pins,
            "pg_pins": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
                        "VPWR": "primary_power"}}


@pytest.fixture
def lib_run(tmp_path, monkeypatch):
    """chelm lib through main() in tmp_path, with discovery, device fits and the cell
    record stood in for; gives the command's words up to --corner."""
    import chelm.library
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lists").mkdir()
    (tmp_path / "lists" / "one.txt").write_text(f"{CELL} built\n")
    (tmp_path / "discover").mkdir()
    (tmp_path / "discover" / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "arcs": [ARC]}))
    for corner in CORNERS:
        (tmp_path / corner / "fit").mkdir(parents=True)
        (tmp_path / corner / "fit" / "devices.json").write_text("{}")
    records = {"count": 1}
    monkeypatch.setattr(chelm.library, "cell_record",
                        lambda *args: (one_arc_record(records["count"]), []))
    return records, ["--build", ".", "lib", "--cells", "lists/one.txt"]


def test_lib_out_as_typed_keeps_each_corner(lib_run, tmp_path, capsys):
    _, words = lib_run
    for corner in ("tt_025C_1v80", "ff_n40C_1v95"):
        assert main(words + ["--corner", corner, "--out", "build/"]) == 0
    loose = sorted(p.name for p in (tmp_path / "build").iterdir())
    assert loose == ["ff_n40C_1v95", "tt_025C_1v80"]
    for corner in ("tt_025C_1v80", "ff_n40C_1v95"):
        folder = tmp_path / "build" / corner
        assert sorted(p.name for p in folder.iterdir()) == sorted(
            [f"{CELL}.lib", "judged.json", "omitted.json", "written.txt"])
        assert (folder / "written.txt").read_text() == f"build/{corner}/{CELL}.lib\n"
        assert f'default_operating_conditions : "{corner}"' in (folder / f"{CELL}.lib").read_text()


@pytest.mark.parametrize("out, folder", [
    ("build/lib/tt_025C_1v80", "build/lib/tt_025C_1v80"),
    ("build/lib/tt_025C_1v80/", "build/lib/tt_025C_1v80"),
    ("build/ff_n40C_1v95", "build/ff_n40C_1v95/tt_025C_1v80"),
    ("libs", "libs/tt_025C_1v80"),
])
def test_an_out_that_ends_in_the_corner_is_taken_as_it_is(lib_run, tmp_path, out, folder):
    _, words = lib_run
    assert main(words + ["--corner", "tt_025C_1v80", "--out", out]) == 0
    assert (tmp_path / folder / "written.txt").is_file()


def test_lib_without_out_writes_build_lib_corner(lib_run, tmp_path):
    _, words = lib_run
    assert main(words + ["--corner", "ss_100C_1v60"]) == 0
    assert (tmp_path / "lib" / "ss_100C_1v60" / "omitted.json").is_file()


@pytest.mark.parametrize("name", ["written", "capacitance"])
@pytest.mark.parametrize("given, folder", [
    (["--lib", "build/"], "build/ff_n40C_1v95"),
    (["--lib", "build/ff_n40C_1v95"], "build/ff_n40C_1v95"),
    ([], "out/lib/ff_n40C_1v95"),
])
def test_check_reads_the_folder_that_lib_wrote(name, given, folder, monkeypatch):
    import chelm.checks
    seen = {}

    def run(check, cells, corner, build, kit, pending, lib):
        seen.update(check=check, lib=lib)
        return False
    monkeypatch.setattr(cli, "load_discovery", lambda build, cell: {"cell": cell})
    monkeypatch.setattr(chelm.checks, "run", run)
    with pytest.raises(SystemExit) as stop:
        main(["--build", "out", "check", name, "--corner", "ff_n40C_1v95"] + given)
    assert stop.value.code == 0
    assert seen == {"check": name, "lib": Path(folder)}


def test_check_written_passes_on_a_library_written_under_out(tmp_path):
    from chelm.checks import check_written
    from chelm.library import lib_folder
    from test_checks import CELLS, CORNER as TYPICAL, build_tree, grids
    pending = build_tree(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "lib" / TYPICAL).rename(tmp_path / "build" / TYPICAL)
    folder = lib_folder(tmp_path, TYPICAL, Path(f"{tmp_path}/build/"))
    assert folder == tmp_path / "build" / TYPICAL
    assert check_written(CELLS, TYPICAL, tmp_path, pending, folder, grids=grids) == []


# ----------------------------------------------------------------------------
# Plurals of chelm lib
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count, words", [(1, "1 arc written"), (2, "2 arcs written")])
def test_lib_counts_its_arcs_in_words(lib_run, capsys, count, words):
    records, command = lib_run
    records["count"] = count
    assert main(command + ["--corner", "tt_025C_1v80"]) == 0
    line = next(l for l in capsys.readouterr().out.splitlines() if "written  " in l)
    assert f" {words}  " in line


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def test_help_and_discover_load_no_fitting_library():
    source = Path(cli.__file__).parent.parent
    script = ("import sys\n"
              "from chelm.cli import main, parser\n"
              "parser().parse_args(['discover', 'lpflow_inputiso1p_1'])\n"
              "import chelm.discover\n"
              "try:\n"
              "    main(['--help'])\n"
              "except SystemExit:\n"
              "    pass\n"
              "heavy = sorted({m.split('.')[0] for m in sys.modules} & {'sklearn', 'scipy'})\n"
              "print('loaded', heavy)\n")
    environment = dict(os.environ, PYTHONPATH=str(source))
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "usage: chelm" in done.stdout
    assert done.stdout.splitlines()[-1] == "loaded []"


def imports_of(path: Path, package: Path) -> set[str]:
    """The chelm modules that a module imports, at its top or inside a function."""
    import ast
    name = ".".join(path.relative_to(package.parent).with_suffix("").parts)
    parts = name.split(".")
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = parts[:len(parts) - node.level + (path.name == "__init__.py")]
            if node.module:
                found.add(".".join(base + node.module.split(".")))
            else:
                found |= {".".join(base + [alias.name]) for alias in node.names}
    return {module.removesuffix(".__init__") for module in found}


def test_no_module_of_chelm_imports_itself_back():
    """sample imports model and rounds, model imports leakage: none of them may import
    sample, directly or through another module, and no import inside a function may
    close a circle either."""
    package = Path(cli.__file__).parent
    graph = {}
    for path in package.rglob("*.py"):
        name = ".".join(path.relative_to(package.parent).with_suffix("").parts)
        graph[name.removesuffix(".__init__")] = imports_of(path, package)
    assert graph["chelm.sample"] >= {"chelm.model", "chelm.rounds", "chelm.spice"}

    def reaches(start, goal, seen=()):
        return any(module == goal or (module not in seen
                                      and reaches(module, goal, seen + (module,)))
                   for module in graph.get(start, ()))

    assert [name for name in graph if reaches(name, name)] == []
