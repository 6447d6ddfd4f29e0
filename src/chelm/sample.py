# ----------------------------------------------------------------------------
# sample.py  Sample points and slew-banded arc decks
# ----------------------------------------------------------------------------
import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy.stats import qmc

from .fit import TABLES
from .kit import Kit, KitLiberty, corner_of
from .pool import Deck, Pool, SimulationError, include_path, write_atomic

DECKS = Path(__file__).parent / "decks"
SEED = 20261219
POINTS = 40
HELD_OUT = 10
EDGE_TRAINING = 8
BANDS = 3
# Output edges at the smallest loads last about 6 ps, whatever the input ramp, and
# a 10 ps step moved their 20% to 80% time by 13%. A step of exactly 1 ps lined up
# with PWL corners on the 0.1 ps grid and stopped ngspice with 'timestep too
# small', so the step is kept off that grid.
MAX_STEP = 0.9876543e-12
SETTLE_OHMS = 10e3
SETTLE_FARADS = 5e-15
POWER_PORTS = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
REGRESSION = Path("tests/cases/regression/points.txt")


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


# ----------------------------------------------------------------------------
# Sample points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    role: str


def _scale(u: np.ndarray, low: float, high: float) -> np.ndarray:
    return np.exp(np.log(low) + u * (np.log(high) - np.log(low)))


def sobol_points(slews: list[float], loads: list[float], count: int = POINTS,
                 held_out: int = HELD_OUT, seed: int = SEED) -> list[Point]:
    """Corners and edge points for training, half the held-out share on the box edges."""
    if held_out < 2 or count < held_out + 4 + EDGE_TRAINING + 2:
        raise ValueError(f"{count} points cannot hold {held_out} held-out points")
    s0, s1, c0, c1 = min(slews), max(slews), min(loads), max(loads)
    sampler = qmc.Sobol(d=2, scramble=True, seed=seed)
    inside_count = count - held_out - 4 - EDGE_TRAINING + (held_out - held_out // 2)
    edge_count = EDGE_TRAINING + held_out // 2
    inside = sampler.random(2 ** math.ceil(math.log2(inside_count)))[:inside_count]
    along = qmc.Sobol(d=1, scramble=True, seed=seed + 1).random(
        2 ** math.ceil(math.log2(edge_count)))[:edge_count, 0]

    # edges in turn: last slew row, last load column, first slew row, first load column
    edges = []
    for k, u in enumerate(along):
        side = k % 4
        if side == 0:
            edges.append((s1, float(_scale(u, c0, c1))))
        elif side == 1:
            edges.append((float(_scale(u, s0, s1)), c1))
        elif side == 2:
            edges.append((s0, float(_scale(u, c0, c1))))
        else:
            edges.append((float(_scale(u, s0, s1)), c0))

    held_inside = held_out - held_out // 2
    points = [Point(s, c, "train") for s in (s0, s1) for c in (c0, c1)]
    points += [Point(s, c, "held_out") for s, c in edges[:held_out // 2]]
    points += [Point(s, c, "train") for s, c in edges[held_out // 2:]]
    slew_values = _scale(inside[:, 0], s0, s1)
    load_values = _scale(inside[:, 1], c0, c1)
    for k in range(inside_count):
        role = "held_out" if k < held_inside else "train"
        points.append(Point(float(slew_values[k]), float(load_values[k]), role))
    return points


# ----------------------------------------------------------------------------
# Regression points
# ----------------------------------------------------------------------------
def read_regression(path: Path) -> list[dict]:
    """Committed points where a review found a miss: corner, cell, arc, slew, load,
    the table that missed, and how it was found."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"regression points {path} are missing")
    entries, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split(None, 6)
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) < 7:
            raise ValueError(f"{where}: expected corner, cell, arc, slew_ns, load_pf, table "
                             f"and how the point was found")
        corner, cell, arc, slew, load, table, found = words
        try:
            slew, load = float(slew), float(load)
        except ValueError:
            raise ValueError(f"{where}: slew {words[3]} or load {words[4]} is not a number") \
                from None
        if not (math.isfinite(slew) and math.isfinite(load) and slew > 0 and load > 0):
            raise ValueError(f"{where}: slew and load must be positive")
        if table not in TABLES:
            raise ValueError(f"{where}: {table} is not a table of a timing arc")
        corner_of(corner)
        if "-" not in arc:
            raise ValueError(f"{where}: arc {arc} is not RELATED-PIN")
        key = (corner, cell, arc, slew, load)
        if key in seen:
            raise ValueError(f"{where}: the point is listed twice")
        seen.add(key)
        entries.append({"corner": corner, "cell": cell, "arc": arc, "slew": slew,
                        "load": load, "table": table, "found": found.strip()})
    return entries


def regression_points(entries: list[dict], corner: str, cell: str, arc: dict,
                      slews: list[float], loads: list[float]) -> list[Point]:
    points = []
    for entry in entries:
        if (entry["corner"], entry["cell"], entry["arc"]) != (corner, cell, arc_name(arc)):
            continue
        if not (min(slews) <= entry["slew"] <= max(slews)
                and min(loads) <= entry["load"] <= max(loads)):
            raise ValueError(f"regression point {entry['slew']} ns, {entry['load']} pF of "
                             f"{cell} {arc_name(arc)} lies outside its index grid")
        points.append(Point(entry["slew"], entry["load"], "regression"))
    return points


def unmatched_regression(entries: list[dict], corner: str, cells: list[dict]) -> list[dict]:
    """Points of this corner that name a cell of the list but no arc of it."""
    arcs = {(data["cell"], arc_name(arc)) for data in cells for arc in data["arcs"]}
    listed = {data["cell"] for data in cells}
    return [e for e in entries if e["corner"] == corner and e["cell"] in listed
            and (e["cell"], e["arc"]) not in arcs]


def grid_points(slews: list[float], loads: list[float]) -> list[Point]:
    """The index grid and the midpoints between its rows and columns."""
    def fill(values):
        out = []
        for a, b in zip(values[:-1], values[1:]):
            out += [a, (a + b) / 2]
        return out + [values[-1]]
    points = []
    for i, s in enumerate(fill(slews)):
        for j, c in enumerate(fill(loads)):
            role = "grid" if i % 2 == 0 and j % 2 == 0 else "between"
            points.append(Point(s, c, role))
    return points


def bands(points: list[Point], slews: list[float], count: int = BANDS) -> list[list[int]]:
    low, high = math.log(min(slews)), math.log(max(slews))
    groups = [[] for _ in range(count)]
    for index, point in enumerate(points):
        share = (math.log(point.slew) - low) / (high - low) if high > low else 0.0
        groups[min(count - 1, int(share * count))].append(index)
    return [group for group in groups if group]


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------
def ports_of(netlist: Path, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{netlist} has no subckt {cell}")


def _on_grid(seconds: float) -> str:
    """A PWL corner on the 0.1 ps grid, which the deck's maximum step is kept off."""
    return f"{round(seconds / 1e-13)}e-13"


def arc_decks(arc: dict, points: list[Point], slews: list[float], cell: str, netlist: Path,
              corner: dict, kit: Kit, header: dict, kind: str = "arc") -> list[tuple[Deck, list[int]]]:
    """One deck a slew band; each copy is driven by a pulse and gives both output edges."""
    vdd = corner["vdd"]
    ports = ports_of(netlist, cell)
    state = arc["states"][0]
    positive = arc["timing_sense"] == "positive_unate"
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise SimulationError(f"{cell} {arc['related_pin']} to {arc['pin']}: "
                              f"{arc['timing_sense']} arcs have no deck yet")
    full_swing = 1.0 / ((float(header["slew_upper_threshold_pct_rise"])
                         - float(header["slew_lower_threshold_pct_rise"])) / 100.0)
    levels = {
        "mid": vdd * float(header["input_threshold_pct_rise"]) / 100.0,
        "low": vdd * float(header["slew_lower_threshold_pct_rise"]) / 100.0,
        "high": vdd * float(header["slew_upper_threshold_pct_rise"]) / 100.0,
    }
    internal = [stage["output"] for stage in arc["paths"]["rise"][:-1]]
    copy_text, measure_text = template("arc_copy.sp"), template("arc_measure.sp")

    decks = []
    for number, members in enumerate(bands(points, slews)):
        copies, measures, stops, ramps = [], [], [], []
        for index in members:
            point = points[index]
            ramp = point.slew * full_swing * 1e-9
            settle = 2 * ramp + 4 * SETTLE_OHMS * (point.load * 1e-12 + SETTLE_FARADS)
            t1 = 0.05e-9
            t3 = t1 + ramp + settle
            stops.append(t3 + ramp + settle)
            ramps.append(ramp)
            mapping = []
            for port in ports:
                if port == arc["related_pin"]:
                    mapping.append(f"in{index}")
                elif port == arc["pin"]:
                    mapping.append(f"out{index}")
                elif port in POWER_PORTS:
                    mapping.append(POWER_PORTS[port])
                elif port in state:
                    mapping.append("high" if state[port] else "low")
                else:
                    mapping.append(f"open{index}_{port}")
            copies.append(copy_text.substitute(
                index=index, slew_ns=f"{point.slew:.6g}", load_pf=f"{point.load:.6g}",
                t1=_on_grid(t1), t2=_on_grid(t1 + ramp), t3=_on_grid(t3), t4=_on_grid(t3 + ramp),
                vdd=vdd, ports=" ".join(mapping), cell=cell))
            nodes = [("out", f"out{index}", positive)]
            for k, net in enumerate(internal):
                stage = arc["paths"]["rise"][k]
                rises = stage["output_edge"] == "rise"
                nodes.append((f"n{k}", f"x{index}.{net}", rises if positive else not rises))
            for tag, node, follows in nodes:
                measures.append(measure_text.substitute(
                    prefix=f"c{index}_{tag}", index=index, node=node,
                    edge_in_rise="rise" if follows else "fall",
                    edge_in_fall="fall" if follows else "rise", **levels))

        # stop time on a 10 ps grid
        stop = math.ceil(max(stops) / 1e-11) * 1e-11
        max_step = MAX_STEP
        title = f"{cell} {arc['related_pin']} to {arc['pin']} band {number}"
        text = template("arc.sp").substitute(
            kind=kind, title=title, models=kit.models, section=corner["process"],
            temp=corner["temp"], netlist=include_path(netlist), vdd=vdd,
            copies="\n".join(copies), step=f"{max_step:.4g}", stop=_on_grid(stop),
            max_step=f"{max_step:.4g}", measures="".join(measures))
        name = f"{kind}-{cell}-{arc['related_pin']}-{arc['pin']}-band{number}"
        decks.append((Deck(name, text, netlists=[netlist]), members))
    return decks


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def collect(arc: dict, points: list[Point], decks, results: dict) -> list[dict]:
    """Rows in ns and pF, named by output edge as Liberty names its tables."""
    positive = arc["timing_sense"] == "positive_unate"
    internal = [stage["output"] for stage in arc["paths"]["rise"][:-1]]
    rows = {}
    for deck, members in decks:
        values = results[deck.name]["values"]
        for index in members:
            point = points[index]
            get = lambda tag, name: values[f"c{index}_{tag}_{name}"] * 1e9
            row = {"slew": point.slew, "load": point.load, "role": point.role}
            rise_from = "in_rise" if positive else "in_fall"
            fall_from = "in_fall" if positive else "in_rise"
            row["cell_rise"] = get("out", f"delay_{rise_from}")
            row["cell_fall"] = get("out", f"delay_{fall_from}")
            row["rise_transition"] = get("out", "slew_rise")
            row["fall_transition"] = get("out", "slew_fall")
            for k, net in enumerate(internal):
                for name in ("delay_in_rise", "delay_in_fall", "slew_rise", "slew_fall"):
                    row[f"n{k}_{name}"] = get(f"n{k}", name)
            # a delay may be negative (a fast stage under a slow ramp), a slew never
            for name in ("rise_transition", "fall_transition"):
                if not row[name] > 0:
                    raise SimulationError(f"{deck.name} copy {index}: {name} is {row[name]}")
            rows[index] = row
    return [rows[index] for index in sorted(rows)]


def write_rows(path: Path, rows: list[dict]):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)


def read_rows(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise FileNotFoundError(f"samples {path} are missing; run chelm sample first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"samples {path} hold no rows")
    out = []
    for row in rows:
        out.append({k: (v if k == "role" else float(v)) for k, v in row.items()})
    return out


def arc_name(arc: dict) -> str:
    return f"{arc['related_pin']}-{arc['pin']}"


def samples_path(build: Path, corner: str, cell: str, arc: dict) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.{arc_name(arc)}.csv"


def sample_devices(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                   pool: Pool | None = None) -> Path:
    """The iv and cap sweeps of every device flavour (model, W, L) of the cells'
    netlist copies, kept as ngspice gave them."""
    from .devices import sweep_decks
    from .netlist import read_subckt
    entries = sorted({(d.model, d.w, d.l) for data in cells
                      for d in read_subckt(Path(data["netlist"]), data["cell"]).devices})
    corner = corner_of(corner_name)
    pool = pool or Pool(build, kit.models, corner["process"])
    results = pool.run(sweep_decks(corner_name, kit, entries))
    path = Path(build) / corner_name / "samples" / "devices.json"
    write_atomic(path, json.dumps({"flavours": entries, "results": results}))
    return path


def sample_arcs(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                kind: str = "arc", pool: Pool | None = None, count: int = POINTS,
                regression: Path | None = REGRESSION) -> dict[str, Path]:
    """Run the arc (or grid) decks of every arc of the cells and write one CSV an arc.
    Regression points join the arc decks of their slew band."""
    corner = corner_of(corner_name)
    liberty = KitLiberty(kit.liberty(corner_name))
    pool = pool or Pool(build, kit.models, corner["process"])
    entries = read_regression(regression) if kind == "arc" and regression is not None else []
    stray = unmatched_regression(entries, corner_name, cells)
    if stray:
        raise ValueError(f"regression point of {stray[0]['cell']} names arc {stray[0]['arc']}, "
                         "which discovery does not list")
    plans = []
    for data in cells:
        cell = data["cell"]
        netlist = Path(data["netlist"])
        for arc in data["arcs"]:
            slews, loads = liberty.grids(cell, arc["related_pin"], arc["pin"])
            if kind == "arc":
                points = sobol_points(slews, loads, count=count)
                points += regression_points(entries, corner_name, cell, arc, slews, loads)
            else:
                points = grid_points(slews, loads)
            decks = arc_decks(arc, points, slews, cell, netlist, corner, kit, liberty.header, kind)
            plans.append((cell, arc, points, decks))

    results = pool.run([deck for plan in plans for deck, _ in plan[3]])
    written = {}
    folder = "samples" if kind == "arc" else "grid"
    for cell, arc, points, decks in plans:
        rows = collect(arc, points, decks, results)
        path = Path(build) / corner_name / folder / f"{cell}.{arc_name(arc)}.csv"
        write_rows(path, rows)
        written[f"{cell}:{arc_name(arc)}"] = path
    return written
