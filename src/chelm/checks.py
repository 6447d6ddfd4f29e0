# ----------------------------------------------------------------------------
# checks.py  The project's own checks on the written library
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from liberty.parser import parse_liberty

from .capacitance import direct_decks, direct_result
from .kit import KitLiberty, corner_of
from .leakage import check_leakage
from .pool import Pool
from .sample import Point, arc_decks, collect, ports_of

PIN_CAPACITANCE_PERCENT = 10.0
MAX_TRANSITION_PERCENT = 5.0


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------
def pending_rows(path: Path) -> dict[str, str]:
    """Key and reason of every row; a row without a reason is garbled."""
    if not Path(path).is_file():
        raise CheckError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise CheckError(f"{path}:{number}: a row needs a key and a reason")
        if parts[0] in rows:
            raise CheckError(f"{path}:{number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def arc_key(corner: str, cell: str, arc: str) -> str:
    return f"arc:{cell}/{corner}/{arc}"


# ----------------------------------------------------------------------------
# Written arcs against held-out errors and the pending list
# ----------------------------------------------------------------------------
def check_written(cells: list[dict], corner: str, build: Path, pending: Path) -> list[str]:
    rows = pending_rows(pending)
    omitted_path = Path(build) / "lib" / corner / "omitted.json"
    if not omitted_path.is_file():
        raise CheckError(f"{omitted_path} is missing; run chelm lib first")
    try:
        omitted = json.loads(omitted_path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{omitted_path} is garbled: {error}") from None
    left_out = {arc_key(corner, m["cell"], m["arc"]): m for m in omitted if m["arc"] != "leakage"}
    leakage_out = {f"leakage:{m['cell']}/{corner}" for m in omitted if m["arc"] == "leakage"}

    failures = []
    for data in cells:
        cell_key = f"cell:{data['cell']}/{corner}"
        names = {f"{a['related_pin']}-{a['pin']}" for a in data["arcs"]}
        whole = all(arc_key(corner, data["cell"], n) in left_out for n in names)
        if whole and cell_key not in rows:
            failures.append(f"{cell_key}: every arc is left out, so the cell is, but it is "
                            f"not in {pending}")
        if not whole and cell_key in rows:
            failures.append(f"{cell_key}: the cell is written but still in {pending}")
        for arc in data["arcs"]:
            name = f"{arc['related_pin']}-{arc['pin']}"
            key = arc_key(corner, data["cell"], name)
            path = Path(build) / corner / "fit" / f"{data['cell']}.{name}.json"
            if not path.is_file():
                failures.append(f"{key}: fit file {path} is missing")
                continue
            result = json.loads(path.read_text())
            worst = result["held_out_worst_ratio"]
            if key in left_out:
                if worst <= 1.0 and left_out[key].get("table") != "refine":
                    failures.append(f"{key}: left out with held-out worst {worst:.3f} of the bound")
                if key not in rows:
                    failures.append(f"{key}: left out but not in {pending}")
            else:
                if worst > 1.0:
                    failures.append(f"{key}: written with held-out worst {worst:.3f} of the bound")
                if key in rows:
                    failures.append(f"{key}: written but still in {pending}")
    for key in leakage_out - set(rows):
        failures.append(f"{key}: leakage groups left out but not in {pending}")
    for key in rows:
        if key.startswith("leakage:") and key.endswith(f"/{corner}") and key not in leakage_out:
            failures.append(f"{key}: leakage groups are written but still in {pending}")
        if key.startswith("arc:") and f"/{corner}/" in key and key not in left_out:
            if not any(key == arc_key(corner, d["cell"], f"{a['related_pin']}-{a['pin']}")
                       for d in cells for a in d["arcs"]):
                failures.append(f"{key}: pending row names no arc of the built cells")
    return failures


# ----------------------------------------------------------------------------
# Pin capacitance and max_capacitance against direct runs
# ----------------------------------------------------------------------------
def _liberty_cells(path: Path) -> dict:
    if not Path(path).is_file():
        raise CheckError(f"library {path} is missing")
    library = parse_liberty(Path(path).read_text())
    return {str(group.args[0]).strip('"'): {str(pin.args[0]).strip('"'): pin
                                            for pin in group.get_groups("pin")}
            for group in library.get_groups("cell")}


def _number(pin, name: str) -> float | None:
    value = pin[name] if name in [a.name for a in pin.attributes] else None
    return None if value is None else float(value)


def check_capacitance(cells: list[dict], corner: str, build: Path, kit) -> list[str]:
    """One input pin a cell and every output's max_capacitance, each against one direct run."""
    settings = corner_of(corner)
    liberty = KitLiberty(kit.liberty(corner))
    library = Path(build) / "lib" / corner / "chelm.lib"
    pool = Pool(build, kit.models, settings["process"])
    failures, lines = [], []

    in_library = _liberty_cells(library)
    if not in_library:
        raise CheckError(f"{library} holds no cell")
    decks, jobs = [], []
    for data in cells:
        if data["cell"] not in in_library:
            # left out whole; check written holds it to its pending row
            lines.append(f"{data['cell']} is not in the library")
            continue
        pins = in_library[data["cell"]]
        pin = data["inputs"][0]
        others = {p: 0 for p in data["inputs"] if p != pin}
        state = next((a["states"][0] for a in data["arcs"] if a["related_pin"] == pin), {})
        others.update({k: v for k, v in state.items() if k in others})
        deck = direct_decks(data["cell"], ports_of(Path(data["netlist"]), data["cell"]), pin,
                            others, Path(data["netlist"]), corner, kit)
        decks.append(deck)
        jobs.append(("pin", data, pin, pins, deck))

        for output in data["outputs"]:
            limit = _number(pins[output], "max_capacitance")
            if limit is None:
                continue
            arc = next(a for a in data["arcs"] if a["pin"] == output
                       and any(str(t["related_pin"]).strip('"') == a["related_pin"]
                               for t in pins[output].get_groups("timing")))
            slews, _ = liberty.grids(data["cell"], arc["related_pin"], output)
            point = [Point(max(slews), limit, "check")]
            planned = arc_decks(arc, point, slews, data["cell"], Path(data["netlist"]), settings,
                                kit, liberty.header, kind="maxcap")
            decks += [deck for deck, _ in planned]
            jobs.append(("maxcap", data, output, limit, arc, point, planned))

    results = pool.run(decks)
    default_max = liberty.number("default_max_transition")
    for job in jobs:
        if job[0] == "pin":
            _, data, pin, pins, deck = job
            written = _number(pins[pin], "capacitance")
            if written is None:
                failures.append(f"{data['cell']} pin {pin} has no capacitance")
                continue
            measured = direct_result(results[deck.name]["values"])
            for edge, value in measured.items():
                error = abs(written - value) / value * 100
                lines.append(f"{data['cell']} {pin} capacitance {written:.5f} pF, direct {edge} "
                             f"{value:.5f} pF, {error:.1f}%")
                if error > PIN_CAPACITANCE_PERCENT:
                    failures.append(lines[-1])
        else:
            _, data, output, limit, arc, point, planned = job
            row = collect(arc, point, planned, results)[0]
            slew = max(row["rise_transition"], row["fall_transition"])
            lines.append(f"{data['cell']} {output} max_capacitance {limit:.5f} pF: direct "
                         f"transition {slew:.4f} ns against {default_max} ns")
            reaches = slew > default_max * (1 + MAX_TRANSITION_PERCENT / 100)
            short = slew < default_max * (1 - MAX_TRANSITION_PERCENT / 100)
            # the written value carries seven digits
            largest = max(liberty.grids(data["cell"], arc["related_pin"], output)[1])
            at_box_edge = abs(limit - largest) <= 1e-6 * largest
            if reaches or (short and not at_box_edge):
                failures.append(lines[-1])
    for line in lines:
        print(line)
    return failures


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def run(name: str, cells: list[dict], corner: str, build: Path, kit, pending: Path) -> bool:
    if name == "written":
        failures = check_written(cells, corner, build, pending)
    elif name == "capacitance":
        failures = check_capacitance(cells, corner, build, kit)
    elif name == "leakage":
        failures = check_leakage(cells, corner, build)
    else:
        raise CheckError(f"unknown check {name}")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"check {name}: {'FAIL' if failures else 'PASS'}")
    return bool(failures)
