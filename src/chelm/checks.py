# ----------------------------------------------------------------------------
# checks.py  The project's own checks on the written library
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .capacitance import direct_decks, direct_result
from .constraints import ConstraintError, constraints_path, read_constraints
from .fit import TABLES
from .kit import KitLiberty, corner_of
from .leakage import check_leakage
from .liberty import CONSTRAINT_TYPES, _text
from .pin_energy import PinEnergyError, input_power
from .library import (arc_tables, judge_tables, judged_points, lib_folder, limiting_point,
                      models_of)
from .records import ENERGY_TABLES
from .written import energy_models_of, energy_tables
from .kit import subckt_ports
from .model import arc_physics, device_fit, fit_path
from .points import Point
from .records import read_rows, samples_path
from .spice import Pool
from .spice.arc import STEPS, Job, arc_plan, collect, drive
from .tables import RefineError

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


def corner_row(corner: str) -> str:
    """signoff's row for a corner whose library is left out whole."""
    return f"chelm:liberty:{corner}/present"


# ----------------------------------------------------------------------------
# Written library against the fits, the left-out list and the pending list
# ----------------------------------------------------------------------------
def _read_json(path: Path, step: str):
    if not Path(path).is_file():
        raise CheckError(f"{path} is missing; run chelm {step} first")
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is garbled: {error}") from None


def _read_library(path: Path) -> dict:
    """Cell groups of the written library by name; a cell written twice is an error."""
    if not Path(path).is_file():
        raise CheckError(f"library {path} is missing")
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise CheckError(f"library {path} does not parse: {error}") from None
    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        if name in cells:
            raise CheckError(f"library {path} holds cell {name} twice")
        cells[name] = group
    return cells


def _close(written, expected, table_scale: bool = False) -> bool:
    """Whether written values are the expected ones to the seven digits they are written
    with. With table_scale the allowance is that of the table's largest value: an energy
    table crosses zero, where the index read back at seven digits moves an entry by
    more than its own seventh digit."""
    written, expected = np.asarray(written, float), np.asarray(expected, float)
    if written.shape != expected.shape:
        return False
    scale = np.max(np.abs(expected)) if table_scale and expected.size else np.abs(expected)
    return bool(np.all(np.abs(written - expected) <= 1e-6 * scale + 1e-12))


def _timing_faults(where: str, timing, arc: dict, result: dict, grids, samples) -> list[str]:
    """Attributes and tables of one written timing group against discovery and the fit."""
    faults = []
    expected = {"timing_sense": arc["timing_sense"], "timing_type": arc["timing_type"],
                "when": arc["when"], "sdf_cond": arc["sdf_cond"]}
    for name, value in expected.items():
        found = timing[name]
        found = "" if found is None else _text(found)
        if found != (value or ""):
            faults.append(f"{where}: {name} is '{found}', discovery gives '{value}'")

    try:
        rows, columns, tables = arc_tables(result, *grids)
    except RefineError as error:
        return faults + [f"{where}: written, but no refined grid follows its model ({error})"]
    read = {}
    for table in TABLES:
        groups = timing.get_groups(table)
        if len(groups) != 1:
            faults.append(f"{where}: {len(groups)} {table} groups, not one")
            continue
        group = groups[0]
        try:
            index_1, index_2 = group.get_array("index_1")[0], group.get_array("index_2")[0]
            values = group.get_array("values")
        except Exception as error:
            faults.append(f"{where}: {table} cannot be read: {error}")
            continue
        if not (_close(index_1, rows) and _close(index_2, columns)):
            faults.append(f"{where}: {table} index is not the refined grid of its model")
        elif not _close(values, tables[table]):
            faults.append(f"{where}: {table} values differ from its model on the refined grid")
        else:
            read[table] = values
    if len(read) == len(TABLES):
        judged = judge_tables(rows, columns, read, judged_points(samples))
        if judged["worst_ratio"] > 1.0:
            faults.append(f"{where}: written {judged['table']} misses by "
                          f"{judged['worst_ratio']:.3f} of the bound at {judged['role']} point "
                          f"{judged['worst_at']['slew']:g} ns, {judged['worst_at']['load']:g} pF")
    return faults


def _power_faults(where: str, power, arc: dict, result: dict, timing, pg_pin: str | None,
                  samples) -> list[str]:
    """One written internal_power group against the arc's when, the output's power pin,
    and its energy model read on the grid of the arc's timing tables."""
    faults = []
    found = {name: ("" if power[name] is None else _text(power[name]))
             for name in ("when", "related_pg_pin")}
    if found["when"] != (arc["when"] or ""):
        faults.append(f"{where}: internal_power when is '{found['when']}', discovery gives "
                      f"'{arc['when']}'")
    if found["related_pg_pin"] != (pg_pin or ""):
        faults.append(f"{where}: internal_power related_pg_pin is '{found['related_pg_pin']}', "
                      f"not '{pg_pin or ''}'")
    try:
        grid = timing.get_groups("cell_rise")[0]
        rows, columns = grid.get_array("index_1")[0], grid.get_array("index_2")[0]
        tables = energy_tables(rows, columns, energy_models_of(result))
    except (IndexError, ValueError) as error:
        return faults + [f"{where}: internal_power cannot be judged: {error}"]
    read = {}
    for table in ENERGY_TABLES:
        groups = power.get_groups(table)
        if len(groups) != 1:
            faults.append(f"{where}: {len(groups)} {table} groups, not one")
            continue
        try:
            index_1, index_2 = groups[0].get_array("index_1")[0], groups[0].get_array("index_2")[0]
            values = groups[0].get_array("values")
        except Exception as error:
            faults.append(f"{where}: {table} cannot be read: {error}")
            continue
        if not (_close(index_1, rows) and _close(index_2, columns)):
            faults.append(f"{where}: {table} index is not the grid of the arc's timing tables")
        elif not _close(values, tables[table], table_scale=True):
            faults.append(f"{where}: {table} values differ from its model on the grid")
        else:
            read[table] = values
    if len(read) == len(ENERGY_TABLES):
        judged = judge_tables(rows, columns, read, judged_points(samples), ENERGY_TABLES)
        if judged["worst_ratio"] > 1.0:
            faults.append(f"{where}: written {judged['table']} misses by "
                          f"{judged['worst_ratio']:.3f} of the energy bound at {judged['role']} "
                          f"point {judged['worst_at']['slew']:g} ns, "
                          f"{judged['worst_at']['load']:g} pF")
    return faults


def _leakage_faults(where: str, group, states: list | None) -> list[str]:
    """leakage_power groups of a written cell against the fitted states."""
    written = []
    for power in group.get_groups("leakage_power"):
        when, value = power["when"], power["value"]
        if when is None or value is None:
            return [f"{where}: a leakage_power group has no when or value"]
        written.append((_text(when), float(value)))
    if states is None:
        return [f"{where}: {len(written)} leakage_power groups written, but leakage is left out"] \
            if written else []
    faults = []
    whens = [when for when, _ in written]
    for when in sorted({w for w in whens if whens.count(w) > 1}):
        faults.append(f"{where}: leakage_power when '{when}' is written {whens.count(when)} times")
    fitted = {state["when"]: state["power_nw"] for state in states}
    for when in sorted(set(fitted) - set(whens)):
        faults.append(f"{where}: leakage state '{when}' has no leakage_power group")
    for when, value in written:
        if when not in fitted:
            faults.append(f"{where}: leakage_power when '{when}' is no fitted state")
        elif not _close(value, fitted[when]):
            faults.append(f"{where}: leakage_power '{when}' is {value:g} nW, the fit "
                          f"{fitted[when]:g} nW")
    return faults


def _input_energy_faults(cell: str, group, data: dict, build: Path, corner: str) -> list[str]:
    """Each input pin holds the internal_power group of its measured quiet state, with
    the record's when and values, and a pin with no quiet state holds none."""
    try:
        expected = input_power(build, corner, data)
    except PinEnergyError as error:
        return [f"{cell}: {error}"]
    faults = []
    pins = {_text(pin.args[0]): pin for pin in group.get_groups("pin")}
    for name in data["inputs"]:
        written = pins[name].get_groups("internal_power") if name in pins else []
        wanted = expected.get(name, [])
        if len(written) != len(wanted):
            faults.append(f"{cell} pin {name}: {len(written)} internal_power groups, the "
                          f"measured record gives {len(wanted)}")
            continue
        for power, entry in zip(written, wanted):
            when = _text(power["when"]) if "when" in power else ""
            if when != entry["when"]:
                faults.append(f"{cell} pin {name}: internal_power when '{when}', measured in "
                              f"'{entry['when']}'")
            for kind in ("rise_power", "fall_power"):
                tables = power.get_groups(kind)
                values = (np.asarray(tables[0].get_array("values"), dtype=float).ravel()
                          if len(tables) == 1 else None)
                if values is None or values.shape != (len(entry[kind]),) or not np.allclose(
                        values, entry[kind], rtol=1e-6, atol=1e-9):
                    faults.append(f"{cell} pin {name}: internal_power {kind} differs from "
                                  "the measured record")
    return faults


def _latch_faults(cell: str, group, written: dict, latch: dict | None, path: Path) -> list[str]:
    """A written latch holds its latch group and every discovered constraint group with
    the measured values; a cell without a latch holds none of them."""
    if not latch:
        return ([f"{cell}: a latch group, but discovery found no latch"]
                if group.get_groups("latch") else []) + [
            f"{cell}: {kind} group of {pin}, but discovery found no latch"
            for pin, _, kind in sorted(written)]
    faults = []
    found = group.get_groups("latch")
    if len(found) != 1:
        faults.append(f"{cell}: {len(found)} latch groups, not one")
    elif (_text(found[0]["enable"]), _text(found[0]["data_in"])) != (latch["enable"],
                                                                      latch["data_in"]):
        faults.append(f"{cell}: latch group enable {_text(found[0]['enable'])} data_in "
                      f"{_text(found[0]['data_in'])}, discovery gives {latch['enable']} "
                      f"{latch['data_in']}")
    try:
        measured = read_constraints(path, cell)
    except ConstraintError as error:
        return faults + [f"{cell}: {error}"]
    expected = {(g["pin"], g["related_pin"], g["timing_type"]): g
                for g in measured["constraints"]}
    for key in sorted(set(written) - set(expected)):
        faults.append(f"{cell}: {key[2]} group of {key[0]} was not measured")
    for key, entry in sorted(expected.items()):
        timing = written.get(key)
        if timing is None:
            faults.append(f"{cell}: {key[2]} of {key[0]} against {key[1]} is not written")
            continue
        for kind in ("rise_constraint", "fall_constraint"):
            if kind not in entry:
                continue
            tables = timing.get_groups(kind)
            if len(tables) != 1:
                faults.append(f"{cell}: {key[2]} of {key[0]} has no {kind}")
                continue
            values = np.atleast_2d(np.asarray(tables[0].get_array("values"), dtype=float))
            wanted = np.atleast_2d(np.asarray(entry[kind], dtype=float))
            if values.shape != wanted.shape or not np.allclose(values, wanted, rtol=1e-6,
                                                               atol=1e-9):
                faults.append(f"{cell}: {key[2]} {kind} of {key[0]} differs from the "
                              f"measured values in {path}")
    return faults


def check_written(cells: list[dict], corner: str, build: Path, pending: Path,
                  folder: Path | None = None, *, grids) -> list[str]:
    """Open the written library and hold every arc, leakage state and energy group to the
    fits, to omitted.json and to the pending list. grids gives an arc's kit index grid."""
    rows = pending_rows(pending)
    folder = Path(folder) if folder is not None else lib_folder(build, corner)
    omitted = _read_json(folder / "omitted.json", "lib")
    if not isinstance(omitted, list) or not all(isinstance(m, dict) and "cell" in m
                                                and "arc" in m for m in omitted):
        raise CheckError(f"{folder / 'omitted.json'} is garbled: not a list of left-out entries")
    left_out = {arc_key(corner, m["cell"], m["arc"]): m for m in omitted
                if m["arc"] != "leakage" and m.get("group") != "internal_power"}
    power_out = {arc_key(corner, m["cell"], m["arc"]): m for m in omitted
                 if m.get("group") == "internal_power"}
    leakage_out = {m["cell"] for m in omitted if m["arc"] == "leakage"}
    library_path = folder / "chelm.lib"
    library = _read_library(library_path) if library_path.is_file() else {}
    leakage_fit = _read_json(Path(build) / corner / "fit" / "leakage.json", "fit")

    failures = []
    without_energy = []
    corner_key = corner_row(corner)
    if not library_path.is_file() and corner_key not in rows:
        failures.append(f"{corner_key}: {library_path} is not written, and the corner is not "
                        f"in {pending}")
    if library_path.is_file() and corner_key in rows:
        failures.append(f"{corner_key}: {library_path} is written but the corner is still in "
                        f"{pending}")
    known = {data["cell"] for data in cells}
    for name in sorted(set(library) - known):
        failures.append(f"{library_path}: cell {name} is not a built cell of the list")
    for data in cells:
        cell = data["cell"]
        cell_key = f"cell:{cell}/{corner}"
        group = library.get(cell)
        if group is None and cell_key not in rows:
            failures.append(f"{cell_key}: not in {library_path}, and not in {pending}")
        if group is not None and cell_key in rows:
            failures.append(f"{cell_key}: the cell is written but still in {pending}")

        timings, constraints, powers = {}, {}, {}
        if group is not None:
            for pin in group.get_groups("pin"):
                for power in pin.get_groups("internal_power"):
                    # an input's own energy has no related_pin and is not held to an arc
                    if power["related_pin"] is None:
                        continue
                    pair = (_text(pin.args[0]), _text(power["related_pin"]))
                    if pair in powers:
                        failures.append(f"{cell}: two internal_power groups from {pair[1]} "
                                        f"to {pair[0]}")
                    powers[pair] = power
                for timing in pin.get_groups("timing"):
                    if _text(timing["timing_type"]) in CONSTRAINT_TYPES:
                        key = (_text(pin.args[0]), _text(timing["related_pin"]),
                               _text(timing["timing_type"]))
                        if key in constraints:
                            failures.append(f"{cell}: two {key[2]} groups of {key[0]}")
                        constraints[key] = timing
                        continue
                    pair = (_text(pin.args[0]), _text(timing["related_pin"]))
                    if pair in timings:
                        failures.append(f"{cell}: two timing groups from {pair[1]} to {pair[0]}")
                    timings[pair] = timing
                fault = _max_capacitance_fault(pin)
                if fault:
                    failures.append(f"{cell} pin {_text(pin.args[0])}: {fault}")
        discovered = {(a["pin"], a["related_pin"]) for a in data["arcs"]}
        for pin, related in sorted(set(timings) - discovered):
            failures.append(f"{cell}: timing group from {related} to {pin} is no discovered arc")
        for pin, related in sorted(set(powers) - set(timings)):
            failures.append(f"{cell}: internal_power group from {related} to {pin}, but no "
                            "written arc")

        for arc in data["arcs"]:
            name = f"{arc['related_pin']}-{arc['pin']}"
            key = arc_key(corner, cell, name)
            path = Path(build) / corner / "fit" / f"{cell}.{name}.json"
            if not path.is_file():
                failures.append(f"{key}: fit file {path} is missing")
                continue
            result = json.loads(path.read_text())
            timing = timings.get((arc["pin"], arc["related_pin"]))
            if timing is not None:
                if key in left_out:
                    failures.append(f"{key}: written, but omitted.json leaves it out")
                if key in rows:
                    failures.append(f"{key}: written but still in {pending}")
                samples = read_rows(samples_path(build, corner, cell, arc))
                failures += _timing_faults(key, timing, arc, result,
                                           grids(cell, arc["related_pin"], arc["pin"]), samples)
                power = powers.get((arc["pin"], arc["related_pin"]))
                if power is not None:
                    if key in power_out:
                        failures.append(f"{key}: internal_power written, but omitted.json "
                                        "leaves it out")
                    pg_pin = (data["pins"][arc["pin"]]["related_power_pin"]
                              if "KAPWR" in data["pg_pins"] else None)
                    failures += _power_faults(key, power, arc, result, timing, pg_pin, samples)
                    continue
                without_energy.append(f"{cell} {name}")
                if key in power_out and not power_out[key].get("worst_ratio", 0.0) > 1.0:
                    failures.append(f"{key}: internal_power left out at "
                                    f"{power_out[key].get('worst_ratio', 0.0):.3f} of the bound")
                continue
            if key not in left_out:
                failures.append(f"{key}: no timing group in {library_path}, and not left out")
                continue
            if key not in rows:
                failures.append(f"{key}: left out but not in {pending}")
            entry = left_out[key]
            if entry.get("table") != "refine" and not entry.get("worst_ratio", 0.0) > 1.0:
                failures.append(f"{key}: left out at {entry.get('worst_ratio', 0.0):.3f} of the "
                                "bound")

        if group is None:
            continue
        failures += _latch_faults(cell, group, constraints, data.get("latch"),
                                  constraints_path(build, corner, cell))
        failures += _input_energy_faults(cell, group, data, build, corner)
        states = None
        if cell not in leakage_out:
            states = leakage_fit.get("states", {}).get(cell)
            if states is None:
                failures.append(f"{cell}: the leakage fit holds no states of the cell")
                continue
        failures += _leakage_faults(cell, group, states)
        leakage_key = f"leakage:{cell}/{corner}"
        if cell in leakage_out and leakage_key not in rows:
            failures.append(f"{leakage_key}: leakage groups left out but not in {pending}")

    energy_key = f"energy:{corner}"
    if without_energy and energy_key not in rows:
        failures.append(f"{energy_key}: {', '.join(without_energy)} written without "
                        f"internal_power, and not in {pending}")
    if library and not without_energy and energy_key in rows:
        failures.append(f"{energy_key}: every written cell has internal_power, but the row "
                        f"is still in {pending}")
    for key in rows:
        if key.startswith("leakage:") and key.endswith(f"/{corner}"):
            cell = key[len("leakage:"):-len(f"/{corner}")]
            if cell not in leakage_out:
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
    return {name: {_text(pin.args[0]): pin for pin in group.get_groups("pin")}
            for name, group in _read_library(path).items()}


def _number(pin, name: str) -> float | None:
    value = pin[name] if name in [a.name for a in pin.attributes] else None
    return None if value is None else float(value)


def _max_capacitance_fault(pin) -> str | None:
    """What is wrong with a pin's max_capacitance: missing on an output with written
    arcs, written on a pin without one, or not a positive load."""
    arcs = any(_text(timing["timing_type"]) not in CONSTRAINT_TYPES
               for timing in pin.get_groups("timing"))
    try:
        value = _number(pin, "max_capacitance")
    except (TypeError, ValueError):
        return f"max_capacitance '{_text(pin['max_capacitance'])}' is not a number"
    if value is None:
        return "has written arcs but no max_capacitance" if arcs else None
    if not arcs:
        return f"max_capacitance {value:g} pF is written, but no arc"
    if not (math.isfinite(value) and value > 0):
        return f"max_capacitance {value:g} pF is not a positive load"
    return None


def _positive(value) -> bool:
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def capacitance_errors(written: float, direct: dict) -> dict[str, tuple[float, bool]]:
    """Error in percent of the written pin capacitance against each edge of the direct
    run, and whether it is over the allowance. A written value that is not a positive
    number misses."""
    if sorted(direct) != ["fall", "rise"] or not all(_positive(v) for v in direct.values()):
        raise CheckError(f"the direct pin capacitance run gave {direct!r}")
    found = {}
    for edge in ("rise", "fall"):
        if not _positive(written):
            found[edge] = (math.inf, True)
            continue
        error = abs(written - direct[edge]) / direct[edge] * 100
        found[edge] = (error, error > PIN_CAPACITANCE_PERCENT)
    return found


def transition_at_limit(limit: float, rise: float, fall: float, default_max: float,
                        largest: float) -> tuple[float, bool]:
    """The slower output transition of the direct run at max_capacitance, and whether it
    misses default_max_transition by more than the allowance. Falling short is allowed
    only at the grid's largest load, beyond which nothing is characterised."""
    values = {"max_capacitance": limit, "rise_transition": rise, "fall_transition": fall,
              "default_max_transition": default_max, "largest load": largest}
    garbled = [f"{name} {value!r}" for name, value in values.items() if not _positive(value)]
    if garbled:
        raise CheckError(f"max_capacitance cannot be judged: {', '.join(garbled)}")
    slew = max(rise, fall)
    reaches = slew > default_max * (1 + MAX_TRANSITION_PERCENT / 100)
    short = slew < default_max * (1 - MAX_TRANSITION_PERCENT / 100)
    # the written value carries seven digits
    at_box_edge = abs(limit - largest) <= 1e-6 * largest
    return slew, reaches or (short and not at_box_edge)


def check_capacitance(cells: list[dict], corner: str, build: Path, kit,
                      folder: Path | None = None,
                      pending: Path = Path("signoff/pending")) -> list[str]:
    """One input pin a cell and every output's max_capacitance, each against one direct run."""
    settings = corner_of(corner)
    liberty = KitLiberty(kit.liberty(corner))
    library = (Path(folder) if folder is not None else lib_folder(build, corner)) / "chelm.lib"
    pool = Pool(build, kit, corner)
    failures, lines = [], []

    # a corner left out whole has nothing to compare; check written holds it to its row
    if not library.is_file() and corner_row(corner) in pending_rows(pending):
        print(f"{library} is not written: corner {corner} is left out whole")
        return []
    in_library = _liberty_cells(library)
    if not in_library:
        raise CheckError(f"{library} holds no cell")
    fits = device_fit(corner, build)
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
        deck = direct_decks(data["cell"], subckt_ports(Path(data["netlist"]), data["cell"]), pin,
                            others, Path(data["netlist"]), corner, kit)
        decks.append(deck)
        jobs.append(("pin", data, pin, pins, deck))

        for output in data["outputs"]:
            if not pins[output].get_groups("timing"):
                continue
            fault = _max_capacitance_fault(pins[output])
            if fault:
                failures.append(f"{data['cell']} pin {output}: {fault}")
                continue
            limit = _number(pins[output], "max_capacitance")
            # the arc and slew whose modelled transition set the limit
            written = [a for a in data["arcs"] if a["pin"] == output
                       and any(str(t["related_pin"]).strip('"') == a["related_pin"]
                               for t in pins[output].get_groups("timing"))]
            models, every = [], []
            for candidate in written:
                result = json.loads(fit_path(build, corner, data["cell"], candidate).read_text())
                models.append((candidate["related_pin"], models_of(result)[2:]))
                every += liberty.grids(data["cell"], candidate["related_pin"], output)[0]
            related, slew = limiting_point(models, every, limit)
            arc = next(a for a in written if a["related_pin"] == related)
            job = Job(arc, [Point(slew, limit, "check")], drive(arc_physics(data, arc, fits)),
                      data.get("latch"))
            plan = arc_plan(f"maxcap-{data['cell']}-{output}", data["cell"],
                            Path(data["netlist"]), job, corner, kit, liberty.header,
                            ["checks"], [STEPS])
            decks.append(plan.session)
            jobs.append(("maxcap", data, output, limit, arc, plan))

    results = pool.run(decks)
    default_max = liberty.number("default_max_transition")
    for job in jobs:
        if job[0] == "pin":
            _, data, pin, pins, deck = job
            written = _number(pins[pin], "capacitance")
            if written is None:
                failures.append(f"{data['cell']} pin {pin} has no capacitance")
                continue
            measured = direct_result(results[deck.runs[0].name]["values"])
            for edge, (error, missed) in capacitance_errors(written, measured).items():
                lines.append(f"{data['cell']} {pin} capacitance {written:.5f} pF, direct {edge} "
                             f"{measured[edge]:.5f} pF, {error:.1f}%")
                if missed:
                    failures.append(lines[-1])
        else:
            _, data, output, limit, arc, plan = job
            row = collect(plan, results, settings["vdd"])[0]
            largest = max(liberty.grids(data["cell"], arc["related_pin"], output)[1])
            slew, missed = transition_at_limit(limit, row["rise_transition"],
                                               row["fall_transition"], default_max, largest)
            lines.append(f"{data['cell']} {output} max_capacitance {limit:.5f} pF: direct "
                         f"transition {slew:.4f} ns against {default_max} ns "
                         f"({arc['related_pin']}-{output} at slew "
                         f"{plan.job.points[0].slew:.4g} ns)")
            if missed:
                failures.append(lines[-1])
    for line in lines:
        print(line)
    spent = pool.tally().get("checks")
    if spent:
        print(f"direct runs: {spent['seconds'] + spent['cached_seconds']:.1f} ngspice "
              f"core-seconds ({spent['ran']} run{'' if spent['ran'] == 1 else 's'}, "
              f"{spent['cached']} from the cache, "
              f"{spent['sessions']} ngspice process{'' if spent['sessions'] == 1 else 'es'})")
    return failures


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def run(name: str, cells: list[dict], corner: str, build: Path, kit, pending: Path,
        folder: Path | None = None) -> bool:
    if name == "written":
        liberty = KitLiberty(kit.liberty(corner))
        failures = check_written(cells, corner, build, pending, folder, grids=liberty.grids)
    elif name == "capacitance":
        failures = check_capacitance(cells, corner, build, kit, folder, pending)
    elif name == "leakage":
        failures = check_leakage(cells, corner, build)
    else:
        raise CheckError(f"unknown check {name}")
    return report(name, failures)


def report(name: str, failures: list[str]) -> bool:
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"check {name}: {'FAIL' if failures else 'PASS'}")
    return bool(failures)
