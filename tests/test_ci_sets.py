# ----------------------------------------------------------------------------
# test_ci_sets.py  Signoff configurations against the cells CI builds
# ----------------------------------------------------------------------------
import re
import shlex
import shutil
import tomllib
from pathlib import Path

import pytest

from chelm.checks import pending_rows
from chelm.cli import read_cells

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/chelm.limits.toml"
WHOLE = "signoff/chelm.toml"
FAULT_CORNER = "tt_025C_1v80"
COPIED = [".ci/run", "Makefile", "cells", "signoff", "tests/faults"]


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def ci_sets(root: Path) -> list[tuple[str, str, str]]:
    """(corner, cell list, configuration) of each set in .ci/run's sets table."""
    text = (root / ".ci/run").read_text()
    found = re.search(r"^sets=\(\n(.*?)^\)", text, re.M | re.S)
    if not found:
        raise ValueError(".ci/run has no sets table")
    sets = []
    for line in found.group(1).splitlines():
        words = shlex.split(line)
        if len(words) != 1 or len(words[0].split()) != 3:
            raise ValueError(f".ci/run sets line {line.strip()!r} is not 'CORNER LIST CONFIG'")
        sets.append(tuple(words[0].split()))
    if not sets:
        raise ValueError(".ci/run's sets table is empty")
    return sets


def make_default(root: Path, name: str) -> str:
    found = re.search(rf"^{name}\s*\?=\s*(.+)$", (root / "Makefile").read_text(), re.M)
    if not found:
        raise ValueError(f"the Makefile gives no default of {name}")
    return found.group(1).strip()


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open("rb") as stream:
        return tomllib.load(stream)


def make_variables(command: str, target: str = "lib") -> dict:
    """Variables of a 'make TARGET VAR=value ...' fault build or command."""
    words = shlex.split(command)
    if words[:2] != ["make", target] or not all("=" in w for w in words[2:]):
        raise ValueError(f"fault {command!r} is not 'make {target} VAR=value ...'")
    return dict(word.split("=", 1) for word in words[2:])


def fault_aim(root: Path, fault: dict) -> tuple[str | None, str] | None:
    """Cell and corner of a planted fault: those of the item it fails or, for a fault
    caught by an own check, of the one cell and the corner that the check's command
    takes. The path check times paths through every cell of its set, so a fault that
    it catches names the corner alone (cell None). None where they cannot be read."""
    if "command" in fault:
        if shlex.split(fault["command"])[1:2] == ["paths"]:
            variables = make_variables(fault["command"], "paths")
            if "CORNER" not in variables or "CELLS" in variables or not fault.get("says"):
                return None
            return None, variables["CORNER"]
        variables = make_variables(fault["command"], "toggle")
        listed = variables.get("CELLS")
        cells = read_cells(root / listed) if listed else []
        if len(cells) != 1 or "CORNER" not in variables or not fault.get("says"):
            return None
        return cells[0], variables["CORNER"]
    _, _, item = fault.get("fails", "").partition(":")
    parts = item.split("/")
    return (parts[0], parts[1]) if len(parts) >= 2 else None


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def corner_faults(root: Path, config: dict, where: str, corners: list[str]) -> list[str]:
    """Every corner of the limits either has exactly its own library or stands in the
    pending list as NAME:liberty:CORNER/present."""
    faults = []
    name = config.get("name", "chelm")
    rows = pending_rows(root / "signoff/pending")
    given = {c["name"]: c.get("lib") for c in config.get("corner", [])}
    for corner in sorted(set(given) - set(corners)):
        faults.append(f"{where}: corner {corner} is no corner of {LIMITS}")
    for corner in corners:
        key = f"{name}:liberty:{corner}/present"
        lib = given.get(corner)
        if lib is not None and lib != [f"build/lib/{corner}/chelm.lib"]:
            faults.append(f"{where}: {corner} reads {lib}, not build/lib/{corner}/chelm.lib")
        if lib is None and key not in rows:
            faults.append(f"{where}: {corner} has no library and {key} is not pending")
        if lib is not None and key in rows:
            faults.append(f"{where}: {corner} has its library but {key} is still pending")
    return faults


def cell_faults(config: dict, where: str, cells: list[str], listed: str) -> list[str]:
    named = config.get("library", {}).get("cells", [])
    faults = [f"{where}: {cell} is named twice" for cell in sorted(set(named))
              if named.count(cell) > 1]
    for cell in sorted(set(cells) - set(named)):
        faults.append(f"{where}: {cell} is built from {listed} but not named")
    for cell in sorted(set(named) - set(cells)):
        faults.append(f"{where}: {cell} is named but not built from {listed}")
    return faults


def fault_faults(root: Path, config: dict, where: str, corner: str, cells: list[str]) -> list[str]:
    """A planted fault stands in the tt set and rebuilds only its patched cell there,
    merged with the rest of the set's cell list. Where the path check catches it, it
    rebuilds every cell of the set or some of them, merged with the rest."""
    faults = []
    if config.get("fault") and corner != FAULT_CORNER:
        faults.append(f"{where}: holds planted faults; they stand in the {FAULT_CORNER} set only")
    for fault in config.get("fault", []):
        aim = fault_aim(root, fault)
        if aim is None:
            faults.append(f"{where}: fault {fault.get('patch')} fails "
                          f"{fault.get('fails', fault.get('command'))!r}, which names no cell "
                          "and corner")
            continue
        cell, at = aim
        variables = make_variables(fault.get("build", ""))
        rebuilt = read_cells(root / variables["REBUILD"]) if "REBUILD" in variables else None
        if at != corner:
            faults.append(f"{where}: fault {fault['patch']} is aimed at {at}, the set is {corner}")
        if variables.get("CORNER") != corner:
            faults.append(f"{where}: fault {fault['patch']} rebuilds at "
                          f"{variables.get('CORNER')}, not {corner}")
        if cell is None:
            if rebuilt is not None and not set(rebuilt) <= set(cells):
                faults.append(f"{where}: fault {fault['patch']} rebuilds {rebuilt}, not cells "
                              "of the set that its paths pass")
        elif rebuilt != [cell]:
            faults.append(f"{where}: fault {fault['patch']} rebuilds {rebuilt or 'every cell'}, "
                          f"not only {cell}")
        if cell is not None and cell not in cells:
            faults.append(f"{where}: fault {fault['patch']} is aimed at {cell}, which the set "
                          "does not build")
        if "CELLS" in variables:
            faults.append(f"{where}: fault {fault['patch']} sets CELLS, so its merge would not "
                          "hold the set's list")
    return faults


def drift(root: Path) -> list[str]:
    """Where the signoff configurations and the cells CI or make all builds disagree."""
    faults = []
    corners = [c["name"] for c in read_toml(root / LIMITS)["corner"]]
    configs, names = {}, []

    for corner, listed, path in ci_sets(root):
        config = configs[path] = read_toml(root / path)
        where = path
        names.append(config.get("name"))
        # signoff's lock holds a configuration to the locked chelm.limits.toml only
        # when its file is chelm.toml and its name chelm-VARIANT
        if Path(path).name != "chelm.toml" or not config.get("name", "").startswith("chelm-"):
            faults.append(f"{where}: not a file chelm.toml named chelm-VARIANT")
        if config.get("include") != LIMITS:
            faults.append(f"{where}: includes {config.get('include')}, not {LIMITS}")
        libs = [c["name"] for c in config.get("corner", []) if "lib" in c]
        if libs != [corner]:
            faults.append(f"{where}: gives the libraries of {libs}, CI builds {corner}")
        cells = read_cells(root / listed)
        faults += corner_faults(root, config, where, corners)
        faults += cell_faults(config, where, cells, listed)
        faults += fault_faults(root, config, where, corner, cells)

    for name in sorted({n for n in names if names.count(n) > 1}):
        faults.append(f"two sets are named {name}")

    whole = configs[WHOLE] = read_toml(root / WHOLE)
    built = make_default(root, "CORNERS").split()
    libs = [c["name"] for c in whole.get("corner", []) if "lib" in c]
    if sorted(set(libs) - set(built)):
        faults.append(f"{WHOLE}: gives libraries of {sorted(set(libs) - set(built))}, which "
                      "make all does not build")
    faults += corner_faults(root, whole, WHOLE, corners)
    listed = make_default(root, "CELLS")
    faults += cell_faults(whole, WHOLE, read_cells(root / listed), listed)
    if whole.get("fault"):
        faults.append(f"{WHOLE}: holds planted faults; they stand in the {FAULT_CORNER} set only")

    # each patch planted once
    planted = [f.get("patch") for config in configs.values() for f in config.get("fault", [])]
    for patch in sorted(set(planted)):
        if not (root / str(patch)).is_file():
            faults.append(f"planted patch {patch} is missing")
    patches = (root / "tests/faults").glob("*.patch")
    for patch in sorted(path.relative_to(root).as_posix() for path in patches):
        if planted.count(patch) != 1:
            faults.append(f"{patch} is planted {planted.count(patch)} times")

    # the loops of .ci/run take the list and configuration of each set
    for line in (root / ".ci/run").read_text().splitlines():
        if re.match(r"\s*make (lib|check)\b", line) and "CELLS=$cells" not in line:
            faults.append(f".ci/run: {line.strip()!r} does not take the set's cell list")
        if re.match(r"\s*signoff run\b", line) and '"$config"' not in line:
            faults.append(f".ci/run: {line.strip()!r} does not run the set's configuration")
    return faults


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
@pytest.fixture
def copy(tmp_path):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, tmp_path / name)
    return tmp_path


def edit(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_each_configuration_names_exactly_the_cells_ci_builds_for_it():
    assert drift(ROOT) == []


def test_ci_builds_every_cell_at_tt_and_the_sample_at_ff_and_ss():
    sets = {corner: (read_cells(ROOT / listed), path) for corner, listed, path in ci_sets(ROOT)}
    assert sorted(sets) == sorted(["tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60"])
    assert sets["tt_025C_1v80"][0] == read_cells(ROOT / "cells/lpflow6.txt")
    sample = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
              "sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert sets["ff_n40C_1v95"][0] == sets["ss_100C_1v60"][0] == sample
    assert len({path for _, path in sets.values()}) == 3


@pytest.mark.parametrize("path, old, new, says", [
    ("signoff/ss/chelm.toml", '    "sky130_fd_sc_hd__lpflow_inputisolatch_1",\n', "",
     "inputisolatch_1 is built from cells/corner_sample.txt but not named"),
    ("signoff/ff/chelm.toml", '    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",\n', "",
     "clkinvkapwr_2 is built from cells/corner_sample.txt but not named"),
    ("signoff/ss/chelm.toml", "[library]",
     '[[corner]]\nname = "tt_025C_1v80"\nlib  = ["build/lib/tt_025C_1v80/chelm.lib"]\n\n'
     "[library]", "gives the libraries of ['ss_100C_1v60', 'tt_025C_1v80']"),
    ("signoff/pending", "chelm-ff:liberty:ss_100C_1v60/present", "chelm-ff:liberty:ss_100C_1v60",
     "ss_100C_1v60 has no library and chelm-ff:liberty:ss_100C_1v60/present is not pending"),
    (".ci/run", "ss_100C_1v60  cells/corner_sample.txt", "ss_100C_1v60  cells/lpflow6.txt",
     "inputiso1p_1 is built from cells/lpflow6.txt but not named"),
    (".ci/run", 'make check report CORNER=$corner CELLS=$cells', "make check report CORNER=$corner",
     "does not take the set's cell list"),
    ("Makefile", "CELLS   ?= cells/lpflow6.txt", "CELLS   ?= cells/corner_sample.txt",
     "inputiso1p_1 is named but not built from cells/corner_sample.txt"),
    ("signoff/tt/chelm.toml", " REBUILD=cells/isobufsrc_4.txt", "",
     "rebuilds every cell, not only sky130_fd_sc_hd__lpflow_isobufsrc_4"),
    ("signoff/tt/chelm.toml", "CORNER=tt_025C_1v80 REBUILD", "CORNER=ff_n40C_1v95 REBUILD",
     "rebuilds at ff_n40C_1v95, not tt_025C_1v80"),
    ("signoff/tt/chelm.toml", "command = \"make toggle CORNER=tt_025C_1v80 CELLS=",
     "command = \"make toggle CORNER=ff_n40C_1v95 CELLS=",
     "when_literal_dropped.patch is aimed at ff_n40C_1v95, the set is tt_025C_1v80"),
    ("signoff/tt/chelm.toml", " CELLS=cells/isobufsrc_4.txt\"", " CELLS=cells/lpflow6.txt\"",
     "when_literal_dropped.patch fails 'make toggle CORNER=tt_025C_1v80 "
     "CELLS=cells/lpflow6.txt', which names no cell and corner"),
    ("signoff/tt/chelm.toml", 'command = "make paths CORNER=tt_025C_1v80"',
     'command = "make paths CORNER=ff_n40C_1v95"',
     "pin_load_edges_swapped.patch is aimed at ff_n40C_1v95, the set is tt_025C_1v80"),
    ("signoff/tt/chelm.toml", 'command = "make paths CORNER=tt_025C_1v80"',
     'command = "make paths CORNER=tt_025C_1v80 CELLS=cells/isobufsrc_4.txt"',
     "pin_load_edges_swapped.patch fails 'make paths CORNER=tt_025C_1v80 "
     "CELLS=cells/isobufsrc_4.txt', which names no cell and corner"),
    ("signoff/tt/chelm.toml", 'name    = "chelm-tt"', 'name    = "chelm_tt"',
     "not a file chelm.toml named chelm-VARIANT"),
    ("signoff/ss/chelm.toml", 'name    = "chelm-ss"', 'name    = "chelm-ff"',
     "two sets are named chelm-ff"),
    ("signoff/tt/chelm.toml", 'patch = "tests/faults/sense_flipped.patch"',
     'patch = "tests/faults/sense_flip.patch"',
     "planted patch tests/faults/sense_flip.patch is missing"),
    ("signoff/tt/chelm.toml", 'include = "signoff/chelm.limits.toml"\n',
     'include = "signoff/chelm.limits.toml"\n'
     '\n[[fault]]\npatch = "tests/faults/sense_flipped.patch"\n', "planted 2 times"),
])
def test_a_drift_fails(copy, path, old, new, says):
    assert drift(copy) == []
    edit(copy / path, old, new)
    faults = drift(copy)
    assert any(says in fault for fault in faults), faults


def test_a_path_fault_may_rebuild_cells_of_its_set_but_no_other(copy):
    toml = copy / "signoff/tt/chelm.toml"
    edit(toml, 'build   = "make lib CORNER=tt_025C_1v80"\n',
         'build   = "make lib CORNER=tt_025C_1v80 REBUILD=cells/isobufsrc_4.txt"\n')
    assert drift(copy) == []
    (copy / "cells/outside.txt").write_text("sky130_fd_sc_hd__lpflow_isobufsrc_4  built\n"
                                            "sky130_fd_sc_hd__inv_1  built\n")
    edit(toml, "REBUILD=cells/isobufsrc_4.txt\"\ncommand = \"make paths",
         "REBUILD=cells/outside.txt\"\ncommand = \"make paths")
    assert any("pin_load_edges_swapped.patch rebuilds ['sky130_fd_sc_hd__lpflow_isobufsrc_4', "
               "'sky130_fd_sc_hd__inv_1'], not cells of the set" in fault
               for fault in drift(copy)), drift(copy)


@pytest.mark.parametrize("retarget, says", [
    (False, "is aimed at tt_025C_1v80, the set is ff_n40C_1v95"),
    (True, "holds planted faults; they stand in the tt_025C_1v80 set only"),
])
def test_a_fault_moved_to_the_ff_set_fails(copy, retarget, says):
    tt, ff = copy / "signoff/tt/chelm.toml", copy / "signoff/ff/chelm.toml"
    text = tt.read_text()
    start = text.index("# Planted faults")
    faults = text[start:]
    tt.write_text(text[:start])
    ff.write_text(ff.read_text() + "\n" + (faults.replace("tt_025C_1v80", "ff_n40C_1v95")
                                           if retarget else faults))
    found = drift(copy)
    assert any(f.startswith("signoff/ff/chelm.toml: ") and says in f for f in found), found


@pytest.mark.parametrize("path, old, new", [
    (".ci/run", "sets=(", "corners=("),
    (".ci/run", '    "ss_100C_1v60  cells/corner_sample.txt  signoff/ss/chelm.toml"',
     '    "ss_100C_1v60  cells/corner_sample.txt"'),
    ("Makefile", "CORNERS ?=", "CORNERS :="),
    ("signoff/ff/chelm.toml", "[library]", "[library"),
    ("signoff/tt/chelm.toml", 'build = "make lib CORNER', 'build = "make all CORNER'),
])
def test_a_garbled_input_fails(copy, path, old, new):
    edit(copy / path, old, new)
    with pytest.raises((ValueError, tomllib.TOMLDecodeError)):
        drift(copy)


@pytest.mark.parametrize("path", ["signoff/ss/chelm.toml", "cells/corner_sample.txt",
                                  "signoff/pending", LIMITS])
def test_a_missing_input_fails(copy, path):
    (copy / path).unlink()
    with pytest.raises(Exception) as raised:
        drift(copy)
    assert path.split("/")[-1] in str(raised.value)
