# ----------------------------------------------------------------------------
# library.py  Cell records from fits, and the lib command
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .capacitance import pin_capacitance, read_pin_capacitance
from .constraints import constraints_path, read_constraints
from .kit import Kit, KitLiberty, corner_of, lef_area
from .liberty import cell_group, library_group, table_shapes, write_cell
from .leakage import leakage_record
from .lowpower import attributes
from .model import device_fit, fit_path
from .netlist import read_subckt
from .pin_energy import input_power
from .spice import write_atomic
from .records import ENERGY_TABLES, read_rows, samples_path
from .tables import RefineError
from .written import arc_tables, energy_models_of, energy_tables, judge_tables, models_of

GMIN = 1e-15
MAX_CAPACITANCE_STEPS = 60


# ----------------------------------------------------------------------------
# max_capacitance
# ----------------------------------------------------------------------------
def slew_grid(slews) -> np.ndarray:
    """The input slews at which the output transition's worst is sought."""
    return np.geomspace(min(slews), max(slews), 8)


def limiting_point(models: list[tuple], slews, load: float) -> tuple:
    """(key, slew) of the greatest modelled output transition at the load, over the
    keyed transition models (an arc's rise and fall) and the slew grid."""
    grid = slew_grid(slews)
    found = None
    for key, transitions in models:
        for model in transitions:
            values = np.asarray(model(grid, np.full_like(grid, load)), float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"the transition model of {key} is not finite at {load} pF")
            index = int(np.argmax(values))
            if found is None or values[index] > found[0]:
                found = (float(values[index]), key, float(grid[index]))
    if found is None:
        raise ValueError("no transition model to find the limiting point of")
    return found[1], found[2]


def max_capacitance(transitions, slews, loads, limit: float) -> float:
    """Load at which the worst modelled output transition reaches the limit,
    over the slew box; the box's largest load where it never does."""
    low, high = min(loads), max(loads)
    grid = slew_grid(slews)

    def excess(load):
        return max(float(np.max(model(grid, np.full_like(grid, load)))) for model in transitions) - limit

    if excess(high) <= 0:
        return high
    if excess(low) >= 0:
        raise ValueError(f"output transition is over {limit} ns at the smallest load {low} pF")
    return brentq(excess, low, high, maxiter=MAX_CAPACITANCE_STEPS, xtol=1e-7)


def output_limit(pin: str, transitions, boxes, limit: float) -> tuple[float, str | None]:
    """max_capacitance over the load range that every arc of the pin shares, and the
    Liberty comment that says so where the transition never reaches the limit."""
    slews = [s for box in boxes for s in box[0]]
    shared = [max(min(box[1]) for box in boxes), min(max(box[1]) for box in boxes)]
    value = max_capacitance(transitions, slews, shared, limit)
    if value < shared[1]:
        return value, None
    return value, (f"max_capacitance of {pin} is the largest load of its index grid: the "
                   f"modelled output transition stays under default_max_transition "
                   f"({limit:g} ns) up to that load, and no larger load is characterised")


# ----------------------------------------------------------------------------
# Write rule
# ----------------------------------------------------------------------------
def judged_points(samples: list[dict]) -> list[dict]:
    """Held-out and regression rows: the points that decide whether an arc is written."""
    points = [row for row in samples if row["role"] in ("held_out", "regression")]
    if not any(row["role"] == "held_out" for row in points):
        raise ValueError("samples hold no held-out row")
    return points


def arc_timing(arc: dict, result: dict, slews, loads, samples: list[dict],
               models: list | None = None) -> tuple[dict | None, dict | None]:
    """The timing group of a written arc, or the entry that says why it is left out."""
    cell, name = result["cell"], result["arc"]
    try:
        rows, columns, tables = arc_tables(result, slews, loads, models)
    except RefineError as error:
        return None, {"cell": cell, "arc": name, "table": "refine", "reason": str(error)}

    judged = judge_tables(rows, columns, tables, judged_points(samples))
    if judged["worst_ratio"] > 1.0:
        return None, {"cell": cell, "arc": name, "table": judged["table"],
                      "judged": f"written table, {judged['role']}",
                      **{k: judged[k] for k in ("worst_ratio", "worst_percent", "worst_ps",
                                                "worst_at")}}
    timing = {"related_pin": arc["related_pin"], "timing_sense": arc["timing_sense"],
              "timing_type": arc["timing_type"], "when": arc["when"],
              "sdf_cond": arc["sdf_cond"], "index_1": rows, "index_2": columns}
    timing.update({table: values.tolist() for table, values in tables.items()})
    timing["judged"] = {"table": judged["table"], "role": judged["role"],
                        **{k: judged[k] for k in ("worst_ratio", "worst_percent", "worst_ps",
                                                  "worst_at", "points")},
                        "lecture_held_out_worst_ratio": result.get(
                            "lecture_held_out_worst_ratio"),
                        "transients": result.get("transients")}
    return timing, None


def arc_power(arc: dict, result: dict, timing: dict, samples: list[dict], models: list,
              pg_pin: str | None) -> tuple[dict | None, dict | None]:
    """The internal_power group of a written arc on its timing grid, or the entry that
    says why it is left out: its energy tables, read back bilinearly, must lie within
    the energy bound at every held-out and regression point."""
    rows, columns = timing["index_1"], timing["index_2"]
    tables = energy_tables(rows, columns, models)
    judged = judge_tables(rows, columns, tables, judged_points(samples), ENERGY_TABLES)
    found = {k: judged[k] for k in ("worst_ratio", "worst_percent", "worst_fj", "worst_at")}
    if judged["worst_ratio"] > 1.0:
        return None, {"cell": result["cell"], "arc": result["arc"], "group": "internal_power",
                      "table": judged["table"], "judged": f"written table, {judged['role']}",
                      **found}
    group = {"related_pin": arc["related_pin"], "when": arc["when"], "index_1": rows,
             "index_2": columns}
    if pg_pin is not None:
        group["related_pg_pin"] = pg_pin
    group.update({table: values.tolist() for table, values in tables.items()})
    group["judged"] = {"table": judged["table"], "role": judged["role"], **found,
                       "points": judged["points"]}
    return group, None


# ----------------------------------------------------------------------------
# Cell record
# ----------------------------------------------------------------------------
def output_pin(data: dict, name: str, corner: str, build: Path, liberty: KitLiberty,
               limit: float) -> tuple[dict, list[dict], str | None]:
    """Pin group of one output with a timing group for every written arc, its
    internal_power group where the energy meets its bound, and max_capacitance from
    their transition models; the arcs and energy groups left out; and the
    max_capacitance comment where there is one. The energy group names the output's
    power pin where the cell has KAPWR, so that the backup supply is told apart."""
    cell = data["cell"]
    pin = {"direction": "output", "function": data["pins"][name]["function"],
           "related_power_pin": data["pins"][name]["related_power_pin"],
           "related_ground_pin": data["pins"][name]["related_ground_pin"],
           "internal_power": [], "timing": []}
    pg_pin = pin["related_power_pin"] if "KAPWR" in data["pg_pins"] else None
    omitted, transitions, boxes = [], [], []
    for arc in [a for a in data["arcs"] if a["pin"] == name]:
        path = fit_path(build, corner, cell, arc)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run chelm fit first")
        try:
            result = json.loads(path.read_text())
            models = models_of(result)
            energy = energy_models_of(result)
        except ValueError as error:
            raise ValueError(f"fit file {path} is garbled: {error}; run chelm fit "
                             "again") from None
        # The slowest of several states (written.slowest_state) needs the tables of
        # each state, and the arc decks sample the first state only.
        if several_states_an_edge(arc):
            raise ValueError(f"{cell} {arc['related_pin']} to {name}: arcs with several "
                             "sensitising states an output edge are not written yet, "
                             "because each state needs its own samples")
        slews, loads = liberty.grids(cell, arc["related_pin"], name)
        samples = read_rows(samples_path(build, corner, cell, arc))
        timing, missed = arc_timing(arc, result, slews, loads, samples, models)
        if missed:
            omitted.append(missed)
            continue
        pin["timing"].append(timing)
        power, missed = arc_power(arc, result, timing, samples, energy, pg_pin)
        if missed:
            omitted.append(missed)
        else:
            pin["internal_power"].append(power)
        transitions += models[2:]
        boxes.append((slews, loads))

    note = None
    if transitions:
        pin["max_capacitance"], note = output_limit(name, transitions, boxes, limit)
    return pin, omitted, note


def several_states_an_edge(arc: dict) -> bool:
    """Whether more than one sensitising state makes one output edge. A latch's enable
    arc has two states, but each makes its own edge, so one timing group holds both."""
    if len(arc["states"]) < 2:
        return False
    by_state = arc.get("paths_by_state") or [arc["paths"]] * len(arc["states"])
    edges = [edge for paths in by_state for edge in paths]
    return len(edges) != len(set(edges))


def constraint_group(group: dict) -> dict:
    """The Liberty fields of one measured constraint group."""
    keys = ["related_pin", "timing_type", "index_1", "index_2", "rise_constraint",
            "fall_constraint", "related_output_pin"]
    return {key: group[key] for key in keys if key in group}


def constraint_comment(measured: dict) -> str:
    """The cell comment that gives how the constraints were measured."""
    widest = max(group["resolution"] for group in measured["constraints"])
    return (f"setup, hold and min_pulse_width measured in ngspice by an offset search of "
            f"{measured['rounds']} rounds of {measured['offsets']} offsets, resolution "
            f"{widest * 1e3:.2f} ps or finer, least passing offset written; a pass needs Q "
            f"within {measured['swing']:.0%} of vdd of its level and, for setup and pulse "
            f"width, its delay within {measured['degrade']:.0%} of a wide offset's")


def cell_record(data: dict, corner: str, build: Path, kit: Kit, liberty: KitLiberty,
                fits: dict) -> tuple[dict, list[dict]]:
    cell = data["cell"]
    devices = read_subckt(Path(data["netlist"]), cell).devices
    limit = liberty.number("default_max_transition")
    pins, omitted, comments = {}, [], []

    # capacitance from the model, rise and fall from their own charge runs, and an
    # input's own energy, measured in a state that switches no output
    energy = input_power(build, corner, data)
    charge = read_pin_capacitance(build, corner, data)
    for name in data["inputs"]:
        on_pin = [{"name": d.name, "gate": d.gate, "model": d.model, "w": d.w, "l": d.l,
                   "m": d.m, "fingers": 1} for d in devices if d.gate == name]
        pins[name] = {"direction": "input", "capacitance": pin_capacitance(on_pin, fits),
                      "rise_capacitance": charge[name]["rise"],
                      "fall_capacitance": charge[name]["fall"],
                      "related_power_pin": data["pins"][name]["related_power_pin"],
                      "related_ground_pin": data["pins"][name]["related_ground_pin"]}
        if energy[name]:
            pins[name]["internal_power"] = energy[name]

    for name in data["outputs"]:
        pins[name], missed, note = output_pin(data, name, corner, build, liberty, limit)
        omitted += missed
        if note:
            comments.append(note)

    written = attributes(data, limit)
    for name, extra in written["pins"].items():
        pins[name].update(extra)
    record = {"cell": cell, "area": lef_area(kit.lef, cell), "pg_pins": data["pg_pins"],
              "related_bias_pin": {name: entry["related_bias_pin"]
                                   for name, entry in written["pg_pins"].items()
                                   if "related_bias_pin" in entry},
              "pins": pins, **written["cell"]}
    if data.get("latch"):
        latch = data["latch"]
        record["latch"] = {"data_in": latch["data_in"], "enable": latch["enable"]}
        pins[latch["enable"]]["clock"] = True
        measured = read_constraints(constraints_path(build, corner, cell), cell)
        for group in measured["constraints"]:
            pins[group["pin"]].setdefault("constraints", []).append(constraint_group(group))
        comments.append(constraint_comment(measured))
    if comments:
        record["comments"] = comments

    # leakage only where every state meets the check
    leakage, missed = leakage_record(cell, corner, build,
                                     [state["when"] for state in data["leakage_states"]])
    record.update(leakage)
    if missed:
        omitted.append(missed)
    return record, omitted


# ----------------------------------------------------------------------------
# lib command
# ----------------------------------------------------------------------------
def lib_folder(build: Path, corner: str, out: Path | None = None) -> Path:
    """The folder of a corner's library: build/lib/CORNER, or for a folder OUT given on
    the command line, OUT/CORNER unless OUT already ends in the corner's name."""
    if out is None:
        return Path(build) / "lib" / corner
    out = Path(out)
    return out if out.name == corner else out / corner


def write_library(cells: list[dict], corner: str, build: Path, kit: Kit,
                  out: Path | None = None) -> list[str]:
    liberty = KitLiberty(kit.liberty(corner))
    fits = device_fit(corner, build)
    records, omitted = [], []
    for data in cells:
        record, missed = cell_record(data, corner, build, kit, liberty, fits)
        records.append(record)
        omitted += missed

    header = library_group(f"chelm_{corner}", liberty.header, liberty.voltage_map,
                           corner_of(corner), GMIN, table_shapes(records))
    folder = Path(out) if out is not None else lib_folder(build, corner)
    lines, written = [], []
    for record in records:
        path = folder / f"{record['cell']}.lib"
        arcs = sum(len(p.get("timing", [])) for p in record["pins"].values())
        if arcs == 0:
            # a cell without one written arc is left out whole
            path.unlink(missing_ok=True)
            lines.append(f"{record['cell']:45s} left out: no arc met its bound")
            continue
        write_cell(path, header, cell_group(record))
        written.append(str(path))
        lines.append(f"{record['cell']:45s} {arcs} arc{'' if arcs == 1 else 's'} written  "
                     f"{path}")
    judged = []
    for record in records:
        for name, pin in record["pins"].items():
            for timing in pin.get("timing", []):
                arc = f"{timing['related_pin']}-{name}"
                judged.append({"cell": record["cell"], "arc": arc, **timing["judged"]})
                found = timing["judged"]
                lines.append(f"{record['cell']:45s} {arc:10s} written: worst {found['table']} "
                             f"at a {found['role']} point {found['worst_ratio']:.2f} of the "
                             f"bound ({found['worst_percent']:.2f}%, {found['worst_ps']:.2f} ps)")
            for power in pin.get("internal_power", []):
                if "related_pin" not in power:
                    continue
                arc = f"{power['related_pin']}-{name}"
                found = power["judged"]
                judged.append({"cell": record["cell"], "arc": arc, "group": "internal_power",
                               **found})
                lines.append(f"{record['cell']:45s} {arc:10s} internal_power written: worst "
                             f"{found['table']} at a {found['role']} point "
                             f"{found['worst_ratio']:.2f} of the bound "
                             f"({found['worst_percent']:.2f}%, {found['worst_fj']:.2f} fJ)")
    write_atomic(folder / "judged.json", json.dumps(judged, indent=1))
    write_atomic(folder / "omitted.json", json.dumps(omitted, indent=1))
    write_atomic(folder / "written.txt", "".join(f"{path}\n" for path in written))
    for miss in omitted:
        if miss.get("group") == "internal_power":
            lines.append(f"{miss['cell']:45s} {miss['arc']:10s} internal_power left out: "
                         f"{miss['table']} {miss['judged']} worst {miss['worst_percent']:.2f}% "
                         f"({miss['worst_fj']:.2f} fJ, {miss['worst_ratio']:.2f} of the bound)")
            continue
        if miss["table"] == "refine":
            lines.append(f"{miss['cell']:45s} {miss['arc']:10s} left out: {miss['reason']}")
            continue
        if miss["arc"] == "leakage":
            lines.append(f"{miss['cell']:45s} leakage    left out: worst state "
                         f"{miss['worst_percent']:.2f}% from its operating point")
            continue
        lines.append(f"{miss['cell']:45s} {miss['arc']:10s} left out: {miss['table']} "
                     f"{miss['judged']} worst {miss['worst_percent']:.2f}% "
                     f"({miss['worst_ps']:.2f} ps, {miss['worst_ratio']:.2f} of the bound)")
    return lines
