# ----------------------------------------------------------------------------
# sample.py  Arc samples: start points, noise floor and rounds
# ----------------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

from . import fit, process, tables, written
from . import points as point_sets
from . import rounds as round_choice
from .defaults import POINTS, REGRESSION
from .devices import flavour_key, sweep_decks
from .fit import bound
from .kit import Kit, KitLiberty, corner_of
from .leakage import STACK_DEVICE
from .model import arc_physics, device_fit
from .netlist import read_subckt
from .points import (Point, grid_points, noise_points, read_regression, regression_points,
                     sobol_points, unmatched_regression)
from .records import (ENERGY_FLOOR_PJ, ENERGY_PERCENT, ENERGY_TABLES, TABLES, arc_name,
                      noise_path, rounds_path, transient_count, write_rows)
from .spice import Pool, SimulationError, remembered, write_atomic
from .spice.arc import (NOISE_STEPS, STEPS, ArcPlan, Job, Steps, arc_plan, collect, drive,
                        window_use)

# the spread of a point's two runs must stay under a tenth of the bound's 2 ps part,
# and of the bound at that point; an energy's under a tenth of its bound only
NOISE_LIMIT_NS = 0.0002
NOISE_LIMIT = 0.1
# the modules whose source decides a round's choice
ROUND_SOURCES = (fit, point_sets, process, round_choice, tables, written)


@dataclass
class Planned:
    """An arc's session with the indices of its noise points among its own points."""
    data: dict
    plan: ArcPlan
    count: int
    picked: list


def plan_arcs(cells: list[dict], corner_name: str, build: Path, kit: Kit, name: str,
              points_of, steps: Steps | None = None, noise: bool = False,
              kind: str | None = None) -> tuple[list, dict]:
    """One session an arc, named after name, at the points that points_of(cell, arc,
    slews, loads) gives it, each run as kind (name unless given) at steps. With noise,
    the arc's two noise points are run once more in the same session at NOISE_STEPS."""
    kind = kind or name
    liberty = KitLiberty(kit.liberty(corner_name))
    fits = device_fit(corner_name, build)
    planned = []
    for data in cells:
        for arc in data["arcs"]:
            slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
            points = list(points_of(data["cell"], arc, slews, loads))
            count = len(points)
            picked = noise_points(points) if noise else []
            job = Job(arc, points + [points[k] for k in picked],
                      drive(arc_physics(data, arc, fits)), data.get("latch"))
            kinds = [kind] * count + ["noise"] * len(picked)
            stepping = [steps or STEPS] * count + [NOISE_STEPS] * len(picked)
            plan = arc_plan(f"{name}-{data['cell']}-{arc_name(arc)}", data["cell"],
                            Path(data["netlist"]), job, corner_name, kit, liberty.header,
                            kinds, stepping)
            planned.append(Planned(data, plan, count, picked))
    return planned, liberty.header


def run_planned(planned: list[Planned], pool: Pool, vdd: float) -> dict:
    """Rows of every planned arc by (cell, arc name): its own points, then its noise
    runs. Every row is collected before any is returned."""
    results = pool.run([item.plan.session for item in planned])
    return {(item.data["cell"], arc_name(item.plan.job.arc)): collect(item.plan, results, vdd)
            for item in planned}, results


# ----------------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------------
def noise_floor(name: str, rows: list[dict], fine: list[dict], picked: list[int]) -> dict:
    """The spread of each noise point between its run at the arc's step and its run at
    NOISE_STEPS, per table kind, the larger of the arc's points, as a share of the bound
    at its point and in ns ("ns") or, for an energy table, in pJ ("value")."""
    if len(fine) != len(picked):
        raise SimulationError(f"{name}: the noise runs gave {len(fine)} rows for "
                              f"{len(picked)} points")
    found = {t: {"ns": 0.0, "share": 0.0} for t in TABLES}
    found.update({t: {"value": 0.0, "share": 0.0} for t in ENERGY_TABLES})
    for finer, index in zip(fine, picked):
        normal = rows[index]
        if (normal["slew"], normal["load"]) != (finer["slew"], finer["load"]):
            raise SimulationError(f"{name}: the noise runs are not at the same point")
        for t in TABLES + ENERGY_TABLES:
            unit = "ns" if t in TABLES else "value"
            allowed = (bound(finer[t]) if t in TABLES
                       else bound(finer[t], ENERGY_PERCENT, ENERGY_FLOOR_PJ))
            spread = abs(normal[t] - finer[t])
            found[t][unit] = max(found[t][unit], spread)
            found[t]["share"] = max(found[t]["share"], spread / float(allowed))
    return found


def check_noise(floor: dict):
    """The noise floor of a timing table must stay at or under NOISE_LIMIT_NS, a tenth
    of the bound's 2 ps part, and that of every table at or under NOISE_LIMIT of the
    bound at its point."""
    misses = []
    for cell, arcs in floor.items():
        for arc, tables in arcs.items():
            for table, value in tables.items():
                if table in ENERGY_TABLES:
                    if not value["share"] <= NOISE_LIMIT:
                        misses.append(f"{cell} {arc} {table} {value['value'] * 1e3:.3f} fJ, "
                                      f"{value['share']:.3f} of the bound")
                elif not (value["ns"] <= NOISE_LIMIT_NS and value["share"] <= NOISE_LIMIT):
                    misses.append(f"{cell} {arc} {table} {value['ns'] * 1e3:.3f} ps, "
                                  f"{value['share']:.3f} of the bound")
    if misses:
        raise SimulationError(f"measurement noise over {NOISE_LIMIT_NS * 1e3:.1f} ps or "
                              f"{NOISE_LIMIT:g} of the bound: " + "; ".join(misses))


# ----------------------------------------------------------------------------
# Arc samples
# ----------------------------------------------------------------------------
def sample_arcs(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                kind: str = "arc", pool: Pool | None = None, count: int = POINTS,
                regression: Path | None = REGRESSION, steps: Steps | None = None,
                noise: bool = True, rounds: int = 0) -> dict:
    """Run the start points (or the grid points) of every arc, one session an arc, and
    write one CSV an arc. Regression points join their arc's session. With noise, two
    points of each arc are run again at the finer step and their spread is written as
    the corner's noise floor. Then each arc gets up to rounds rounds of training points
    where its correction is unsure (arc samples with a noise floor only), and the
    round record is written."""
    corner = corner_of(corner_name)
    pool = pool or Pool(build, kit, corner_name)
    entries = read_regression(regression) if kind == "arc" and regression is not None else []
    stray = unmatched_regression(entries, corner_name, cells)
    if stray:
        raise ValueError(f"regression point of {stray[0]['cell']} names arc {stray[0]['arc']}, "
                         "which discovery does not list")
    if kind != "arc" and rounds:
        raise ValueError("rounds are run on arc samples only")
    if rounds and not noise:
        raise ValueError("the rounds need the noise floor")
    if kind != "arc" and noise:
        raise ValueError("the noise floor is measured on arc samples only")

    def points_of(cell, arc, slews, loads):
        if kind != "arc":
            return grid_points(slews, loads)
        return (sobol_points(slews, loads, count=count)
                + regression_points(entries, corner_name, cell, arc, slews, loads))

    planned, header = plan_arcs(cells, corner_name, build, kit,
                                "start" if kind == "arc" else kind, points_of, steps, noise)
    measured, results = run_planned(planned, pool, corner["vdd"])
    report = {"window": window_use([item.plan for item in planned], results, header)}
    rows = {}
    floor = {}
    for item in planned:
        key = (item.data["cell"], arc_name(item.plan.job.arc))
        rows[key] = measured[key][:item.count]
        if noise:
            floor.setdefault(key[0], {})[key[1]] = noise_floor(
                f"{key[0]} {key[1]}", rows[key], measured[key][item.count:], item.picked)
    if noise:
        check_noise(floor)
        write_atomic(noise_path(build, corner_name), json.dumps(floor, indent=1))
        report["noise"] = floor
    # with no rounds the record still holds the fit that decided so
    if kind == "arc" and noise:
        report["rounds"] = sample_rounds(cells, corner_name, build, kit, pool, rows, floor,
                                         steps, rounds)
        write_atomic(rounds_path(build, corner_name), json.dumps(report["rounds"], indent=1))

    written, transients = {}, {}
    folder = "samples" if kind == "arc" else "grid"
    for data in cells:
        for arc in data["arcs"]:
            arc_rows = rows[(data["cell"], arc_name(arc))]
            path = Path(build) / corner_name / folder / f"{data['cell']}.{arc_name(arc)}.csv"
            write_rows(path, arc_rows)
            written[f"{data['cell']}:{arc_name(arc)}"] = path
            transients[f"{data['cell']}:{arc_name(arc)}"] = transient_count(arc_rows, noise)
    report.update({"written": written, "transients": transients})
    return report


def choose_round(build: Path, rows: list[dict], physics: dict, floor: dict, slews, loads,
                 done: int, limit: int, previous: dict | None = None) -> tuple[list, dict, dict]:
    """rounds.next_points, kept under build/cache by its inputs and by the source of
    the modules that fit, tabulate and choose, so that a rerun on the same rows fits
    nothing."""
    inputs = {"rows": rows, "physics": physics, "noise": floor, "slews": list(slews),
              "loads": list(loads), "round": done, "limit": limit, "previous": previous}
    points, record, kept = remembered(
        build, "round", inputs, ROUND_SOURCES,
        lambda: round_choice.next_points(rows, physics, floor, slews, loads, done, limit,
                                         previous))
    return [tuple(point) for point in points], record, kept


def sample_rounds(cells: list[dict], corner_name: str, build: Path, kit: Kit, pool: Pool,
                  rows: dict, floor: dict, steps: Steps | None, limit: int) -> dict:
    """Rounds of training points where each arc's correction is unsure. Each round fits
    both layers of every arc that has not stopped on its training rows alone, scores
    the last round's judges against the tables of the fit before, runs the new judges
    and chosen points in a session of their arc, and adds their rows. rows is extended
    in place; the record of every fit that decided is returned."""
    corner = corner_of(corner_name)
    liberty = KitLiberty(kit.liberty(corner_name))
    fits = device_fit(corner_name, build)
    physics = {(data["cell"], arc_name(arc)): arc_physics(data, arc, fits)
               for data in cells for arc in data["arcs"]}
    record = {data["cell"]: {arc_name(arc): [] for arc in data["arcs"]} for data in cells}
    active = {(data["cell"], arc_name(arc)) for data in cells for arc in data["arcs"]}
    judging = {}

    for done in range(limit + 1):
        chosen = {}
        for data in cells:
            for arc in data["arcs"]:
                key = (data["cell"], arc_name(arc))
                if key not in active:
                    continue
                slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
                points, entry, judging[key] = choose_round(
                    build, rows[key], physics[key], floor[key[0]][key[1]], slews, loads, done,
                    limit, judging.get(key))
                record[key[0]][key[1]].append(entry)
                if points:
                    chosen[key] = [Point(s, c, "train", done + 1) for s, c in points]
                else:
                    active.discard(key)
        if not chosen:
            break

        subset = [dict(data, arcs=[a for a in data["arcs"] if (data["cell"], arc_name(a)) in chosen])
                  for data in cells]
        subset = [data for data in subset if data["arcs"]]
        planned, _ = plan_arcs(subset, corner_name, build, kit, f"round{done + 1}",
                               lambda cell, arc, *_: chosen[(cell, arc_name(arc))], steps,
                               kind="rounds")
        measured, _ = run_planned(planned, pool, corner["vdd"])
        for key, arc_rows in measured.items():
            rows[key] += arc_rows
    return record


# ----------------------------------------------------------------------------
# Device sweeps
# ----------------------------------------------------------------------------
def sample_devices(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                   pool: Pool | None = None) -> Path:
    """The iv and cap sweeps of every device flavour (model, W, L) of the cells'
    netlist copies, kept as ngspice gave them."""
    entries = {(d.model, d.w, d.l) for data in cells
               for d in read_subckt(Path(data["netlist"]), data["cell"]).devices}
    # The leakage fit reports the stack ratio of a fixed device, which a short cell
    # list (a planted fault's one cell) may not hold, so it is always swept.
    if flavour_key(*STACK_DEVICE) not in {flavour_key(*entry) for entry in entries}:
        entries.add(STACK_DEVICE)
    entries = sorted(entries)
    pool = pool or Pool(build, kit, corner_name)
    results = {name: {"values": result["values"], "files": result["files"]}
               for name, result in pool.run(sweep_decks(corner_name, kit, entries)).items()}
    path = Path(build) / corner_name / "samples" / "devices.json"
    write_atomic(path, json.dumps({"flavours": entries, "results": results}))
    return path
