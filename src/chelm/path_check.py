# ----------------------------------------------------------------------------
# path_check.py  Timed paths: OpenSTA against ngspice
# ----------------------------------------------------------------------------
import json
import math
import time
from pathlib import Path

from .checks import CheckError, _read_library
from .path_decks import collect, library_thresholds, path_plan
from .paths import STA, read_design, read_spef, verilog_cells, write_spef
from .spice import Pool

# Worst |STA - ngspice| / ngspice of a path delay
PATH_ERROR = 0.10


class PathCheckError(CheckError):
    pass


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def path_error(sta_ns, spice_ns) -> float:
    """(STA - ngspice) / ngspice of one path delay."""
    for name, value in (("STA", sta_ns), ("ngspice", spice_ns)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise PathCheckError(f"{name} delay {value!r} is not a number")
    if not spice_ns > 0:
        raise PathCheckError(f"ngspice delay {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / spice_ns


def passes(error: float) -> bool:
    return abs(error) <= PATH_ERROR


def worst_row(rows: list[dict]) -> dict:
    """The row of greatest |error|; the first of equal ones."""
    if not rows:
        raise PathCheckError("no path was compared")
    found = rows[0]
    for row in rows[1:]:
        if abs(row["error"]) > abs(found["error"]):
            found = row
    return found


def slowest_row(rows: list[dict]) -> dict:
    """The row of greatest ngspice delay; the first of equal ones."""
    if not rows:
        raise PathCheckError("no path was compared")
    found = rows[0]
    for row in rows[1:]:
        if row["spice_ns"] > found["spice_ns"]:
            found = row
    return found


def compare(sta: dict, spice: dict, slew: float, load: float, paths: list[str]) -> tuple:
    """Rows of one slew and load, and the faults of the two result sets. spice holds
    (path, slew, load, edge) keys, sta the (path, edge) keys of time_paths."""
    rows, faults = [], []
    ran = {(path, edge) for path, s, l, edge in spice if s == slew and l == load}
    for key in sorted(set(sta) - ran):
        faults.append(f"STA times {key[0]} input {key[1]} at slew {slew:g} ns, load "
                      f"{load:g} pF, which ngspice does not run")
    for path in paths:
        if not any(key[0] == path for key in ran):
            faults.append(f"ngspice ran no edge of {path}")
    for path, edge in sorted(ran):
        measured = spice[(path, slew, load, edge)]
        timed = sta.get((path, edge))
        where = f"{path} input {edge} at slew {slew:g} ns, load {load:g} pF"
        if timed is None:
            faults.append(f"{where}: STA reports no arrival")
            continue
        try:
            error = path_error(timed["arrival_ns"], measured["delay_ns"])
        except (KeyError, TypeError, PathCheckError) as problem:
            faults.append(f"{where}: {problem}")
            continue
        rows.append({"path": path, "edge": edge, "slew": slew, "load": load,
                     "sta_ns": timed["arrival_ns"], "spice_ns": measured["delay_ns"],
                     "sta_slew_ns": timed.get("slew_ns"), "spice_slew_ns": measured["slew_ns"],
                     "error": error})
    return rows, faults


def row_line(row: dict) -> str:
    sta_slew = row["sta_slew_ns"]
    shown = f"{sta_slew:8.4f}" if isinstance(sta_slew, (int, float)) else f"{'-':>8s}"
    return (f"{row['path']:10s} {row['slew']:6.3f} {row['load']:6.3f} {row['edge']:4s} "
            f"{row['sta_ns']:8.4f} {row['spice_ns']:8.4f} {row['error']:+7.2%}   "
            f"{shown} {row['spice_slew_ns']:12.4f}  {'pass' if passes(row['error']) else 'FAIL'}")


HEADING = (f"{'path':10s} {'slew':>6s} {'load':>6s} {'edge':4s} {'STA':>8s} {'ngspice':>8s} "
           f"{'error':>7s}   {'STA slew':>8s} {'ngspice slew':>12s}")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def _discovery(build: Path, cell: str) -> dict:
    path = Path(build) / "discover" / f"{cell}.json"
    if not path.is_file():
        raise PathCheckError(f"{path} is missing; run chelm discover {cell} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PathCheckError(f"{path} is garbled: {error}") from None


def _time_paths():
    try:
        from .sta import time_paths
    except ImportError as error:
        raise PathCheckError(f"the OpenSTA side cannot be loaded: {error}") from None
    return time_paths


def check_paths(corner: str, build: Path, kit, folder: Path, pool=None, time_paths=None,
                sta_folder: Path = STA, built: list[str] | None = None) -> list[str]:
    """Every path that the corner's library can time, at each slew, load and input edge:
    the STA arrival against the ngspice delay, within PATH_ERROR. A path whose cells
    all lie in built, the cells that the corner builds, must be timed."""
    build, folder = Path(build), Path(folder)
    library_path = folder / "chelm.lib"
    if not library_path.is_file():
        raise PathCheckError(f"library {library_path} is missing; the path check times "
                             "the written library")
    written = set(_read_library(library_path))
    header = library_thresholds(library_path)
    time_paths = time_paths or _time_paths()

    # Design and the paths the library can time
    used = verilog_cells(Path(sta_folder) / "paths.v")
    cells = {cell: _discovery(build, cell) for cell in used}
    directions = {cell: {pin: entry["direction"] for pin, entry in data["pins"].items()}
                  for cell, data in cells.items()}
    design = read_design(directions, sta_folder)
    timed, left, failures = [], [], []
    for path in design.paths:
        lacking = sorted(path.cells - written)
        if not lacking:
            timed.append(path)
        elif built is not None and path.cells <= set(built):
            failures.append(f"{path.name} cannot be timed: the corner builds "
                            f"{', '.join(lacking)}, but {library_path} does not hold it")
        else:
            left.append(f"{path.name} left out: {library_path} has no {', '.join(lacking)}")
    for line in left:
        print(line)
    if not timed:
        raise PathCheckError(f"{library_path} holds the cells of no timed path")

    # Wires, written once for both tools
    work = build / corner / "paths"
    spef = write_spef(design, work / "paths.spef")
    nets = read_spef(spef)
    netlists = {}
    for cell in {cell for path in timed for cell in path.cells}:
        netlists[cell] = build / "netlists" / f"{cell}.spice"
        if not netlists[cell].is_file():
            raise PathCheckError(f"{netlists[cell]} is missing; run chelm discover {cell} "
                                 "first")

    # ngspice
    plan = path_plan(design, cells, netlists, nets, corner, kit, header, timed)
    pool = pool or Pool(build, kit, corner)
    spice = collect(plan, pool.run(plan.sessions))

    # OpenSTA, a run for each slew and load
    names = [path.name for path in timed]
    rows = []
    started = time.time()
    for slew in design.slews:
        for load in design.loads:
            sta = time_paths(design, library_path, spef, slew, load,
                             work / f"sta_{slew:g}_{load:g}")
            found, faults = compare(sta, spice, slew, load, names)
            rows += found
            failures += faults
    sta_seconds = time.time() - started

    print(HEADING)
    for row in sorted(rows, key=lambda row: (names.index(row["path"]), row["slew"],
                                             row["load"], row["edge"] != "rise")):
        print(row_line(row))
        if not passes(row["error"]):
            failures.append(f"{row['path']} input {row['edge']} at slew {row['slew']:g} ns, "
                            f"load {row['load']:g} pF: STA {row['sta_ns']:.4f} ns against "
                            f"ngspice {row['spice_ns']:.4f} ns, {row['error']:+.2%}, over "
                            f"{PATH_ERROR:.0%}")
    if not rows:
        failures.append("no path was compared")
        return failures

    worst = worst_row(rows)
    slowest = slowest_row(rows)
    print(f"worst error at {corner}: {worst['error']:+.2%} on {worst['path']} input "
          f"{worst['edge']} at slew {worst['slew']:g} ns, load {worst['load']:g} pF "
          f"(bound {PATH_ERROR:.0%})")
    print(f"slowest path at {corner}: {slowest['path']} input {slowest['edge']} "
          f"at slew {slowest['slew']:g} ns, load {slowest['load']:g} pF, STA "
          f"{slowest['sta_ns']:.4f} ns, ngspice {slowest['spice_ns']:.4f} ns")
    spent = pool.tally().get("path")
    if spent:
        print(f"path runs: {spent['seconds'] + spent['cached_seconds']:.1f} ngspice "
              f"core-seconds ({spent['ran']} run{'' if spent['ran'] == 1 else 's'}, "
              f"{spent['cached']} from the cache); STA runs {sta_seconds:.1f} s")
    return failures
