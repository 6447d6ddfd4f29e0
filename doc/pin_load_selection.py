#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_load_selection.py  Choice of the written pin loads on selection chains
# ----------------------------------------------------------------------------
# Run from the project's root after make lib at the corners given:
#   PYTHONPATH=src .venv/bin/python doc/pin_load_selection.py tt_025C_1v80:build ...
# Each argument is a corner and the build folder that holds its library and its
# pin capacitance records.
import json
import re
import sys
from pathlib import Path

from chelm.kit import Kit
from chelm.path_check import _discovery, compare
from chelm.path_decks import collect, library_thresholds, path_plan
from chelm.paths import read_design, read_spef, verilog_cells, write_spef
from chelm.spice import Pool
from chelm.sta import time_paths

CHAINS = Path("doc/pin_load_selection")
INDICES = range(7)
PIN = re.compile(r'^\s*pin \("(\w+)"\)')
CELL = re.compile(r'^\s*cell \("(\w+)"\)')
EDGE = re.compile(r'^(\s*)(rise|fall)_capacitance : [0-9.eE+-]+;')


# ----------------------------------------------------------------------------
# Libraries with the loads of one rule
# ----------------------------------------------------------------------------
def records(build: Path, corner: str) -> dict:
    found = {}
    for path in sorted((build / corner / "samples").glob("*.pin_capacitance.json")):
        record = json.loads(path.read_text())
        found[record["cell"]] = record["pins"]
    if not found:
        raise SystemExit(f"no pin capacitance record under {build / corner}; run make lib")
    return found


def rule_library(text: str, pins: dict, rise: int, fall: int, path: Path) -> Path:
    """The library with each pin's rise at index slew rise and fall at index fall."""
    lines, cell, pin = [], None, None
    for line in text.splitlines():
        cell = (CELL.match(line) or [None, cell])[1]
        pin = (PIN.match(line) or [None, pin])[1]
        match = EDGE.match(line)
        if match:
            entries = sorted(pins[cell][pin]["matched"], key=lambda entry: entry["slew"])
            index = rise if match.group(2) == "rise" else fall
            line = f"{match.group(1)}{match.group(2)}_capacitance : " \
                   f"{entries[index][match.group(2)]:.9f};"
        lines.append(line)
    path.mkdir(parents=True, exist_ok=True)
    (path / "chelm.lib").write_text("\n".join(lines) + "\n")
    return path / "chelm.lib"


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def corner_errors(corner: str, build: Path) -> dict:
    """The row of largest |error| and the mean |error| of the selection chains for each
    rule (rise, fall)."""
    kit = Kit()
    library = build / "lib" / corner / "chelm.lib"
    scratch = build / "selection"
    for name in ("discover", "netlists"):
        link = scratch / name
        link.parent.mkdir(parents=True, exist_ok=True)
        if not link.exists():
            link.symlink_to((build / name).resolve())
    cells = {cell: _discovery(build, cell) for cell in verilog_cells(CHAINS / "paths.v")}
    directions = {cell: {pin: entry["direction"] for pin, entry in data["pins"].items()}
                  for cell, data in cells.items()}
    design = read_design(directions, CHAINS)
    work = scratch / corner
    spef = write_spef(design, work / "paths.spef")
    netlists = {cell: build / "netlists" / f"{cell}.spice" for cell in cells}
    plan = path_plan(design, cells, netlists, read_spef(spef), corner, kit,
                     library_thresholds(library))
    spice = collect(plan, Pool(scratch, kit, corner).run(plan.sessions))

    text, pins = library.read_text(), records(build, corner)
    names = [path.name for path in design.paths]
    errors = {}
    for rise in INDICES:
        for fall in INDICES:
            lib = rule_library(text, pins, rise, fall, work / f"lib_{rise}_{fall}")
            rows = []
            for slew in design.slews:
                for load in design.loads:
                    sta = time_paths(design, lib, spef, slew, load,
                                     work / f"sta_{rise}_{fall}_{slew:g}_{load:g}",
                                     verilog=CHAINS / "paths.v")
                    found, faults = compare(sta, spice, slew, load, names)
                    if faults:
                        raise SystemExit(f"{corner}: {faults[0]}")
                    rows += found
            errors[(rise, fall)] = (max(rows, key=lambda row: abs(row["error"])),
                                    sum(abs(row["error"]) for row in rows) / len(rows))
    return errors


def main(arguments: list[str]) -> int:
    if not arguments:
        raise SystemExit("give CORNER:BUILD for each corner")
    table = {}
    for argument in arguments:
        corner, build = argument.split(":")
        table[corner] = corner_errors(corner, Path(build))

    # the largest |error| over the corners decides, and the mean |error| breaks ties
    print("largest and mean |error| of the selection chains by rise and fall index slew")
    ranked = sorted(((max(abs(table[c][rule][0]["error"]) for c in table),
                      sum(table[c][rule][1] for c in table) / len(table), rule)
                     for rule in next(iter(table.values()))))
    for worst, mean, (rise, fall) in ranked:
        where = "  ".join(f"{corner} {table[corner][(rise, fall)][0]['error']:+.2%} "
                          f"{table[corner][(rise, fall)][0]['path']}" for corner in table)
        print(f"  rise {rise} fall {fall}: {worst:.2%} {mean:.2%}   {where}")
    best = ranked[0][2]
    print(f"chosen: rise at index slew {best[0]}, fall at index slew {best[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
