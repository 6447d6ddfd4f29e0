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

from .defaults import POINTS, REGRESSION
from .fit import TABLES, bound
from .kit import Kit, KitLiberty, check_slew_derate, corner_of
from .pool import Deck, Pool, SimulationError, include_path, write_atomic

DECKS = Path(__file__).parent / "decks"
SEED = 20261219
HELD_OUT = 10
EDGE_TRAINING = 8
BANDS = 3
# Output edges at the smallest loads last about 6 ps, whatever the input ramp, and
# a 10 ps step moved their 20% to 80% time by 13%. A step of exactly 1 ps lined up
# with PWL corners on the 0.1 ps grid and stopped ngspice with 'timestep too
# small', so the step is kept off that grid.
T1 = 0.05e-9
# A copy's window: WINDOW_MARGIN time constants of its drive, at least WINDOW_FLOOR
# ns, and every measured node within SETTLED (a share of vdd) of its rail at its end.
WINDOW_MARGIN = 8.0
WINDOW_FLOOR = 0.05
SETTLED = 0.005
POWER_PORTS = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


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
    round: int = 0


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


def bands(points: list[Point], slews: list[float], count: int = BANDS) -> list[tuple[int, list[int]]]:
    """(band number, indices of its points) of every band that holds a point; the
    bands split the slew range evenly in ln t, so a point's band does not depend on
    the other points."""
    low, high = math.log(min(slews)), math.log(max(slews))
    groups = [[] for _ in range(count)]
    for index, point in enumerate(points):
        share = (math.log(point.slew) - low) / (high - low) if high > low else 0.0
        groups[min(count - 1, max(0, int(share * count)))].append(index)
    return [(number, group) for number, group in enumerate(groups) if group]


# ----------------------------------------------------------------------------
# Settle windows
# ----------------------------------------------------------------------------
def drive(physics: dict) -> dict:
    """The terms of a copy's settle window from the arc's physics (model.arc_physics),
    for each output edge: the inner stages' Elmore time and the output stage's own
    Elmore time in ns, and the output stage's R in kohm, which the load sees."""
    terms = {}
    for edge in ("rise", "fall"):
        try:
            entry = physics[edge]
            inner, own, r = (float(entry[k]) for k in ("stage_tau", "output_tau", "resistance"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"arc physics of the {edge} edge lacks a drive term: {error}") \
                from None
        if not (math.isfinite(inner) and math.isfinite(own) and math.isfinite(r)
                and inner >= 0 and own > 0 and r > 0):
            raise ValueError(f"arc physics of the {edge} edge has a drive term out of range: "
                             f"inner tau {inner} ns, output tau {own} ns, R {r} kohm")
        terms[edge] = {"inner_tau": inner, "output_tau": own, "resistance": r}
    return terms


def elmore_time(terms: dict, load: float) -> float:
    """Elmore time constant in ns of the slower output edge at load pF."""
    return max(t["inner_tau"] + t["output_tau"] + t["resistance"] * load
               for t in terms.values())


def settle_window(terms: dict, load: float) -> float:
    """Time in ns from the end of an input ramp until every measured node of the copy
    lies within SETTLED of its rail: WINDOW_MARGIN Elmore time constants of the
    slower edge, and at least WINDOW_FLOOR."""
    return max(WINDOW_FLOOR, WINDOW_MARGIN * elmore_time(terms, load))


# ----------------------------------------------------------------------------
# Arc decks: one deck a cell and slew band
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Steps:
    """Time step control of a transient: the largest step in s and ngspice's
    truncation tolerances."""
    max_step: float
    reltol: float
    trtol: float

    def options(self) -> str:
        return f".option reltol={self.reltol:g} trtol={self.trtol:g}"


STEPS = Steps(max_step=9.876543e-12, reltol=1e-7, trtol=1)
# the noise run: half the step, tolerances ten times tighter; the spread of a point's
# runs must stay under a tenth of the bound's 2 ps part, and of the bound at that point
NOISE_LIMIT_NS = 0.0002
NOISE_LIMIT = 0.1
NOISE_STEPS = Steps(max_step=STEPS.max_step / 2, reltol=STEPS.reltol / 10, trtol=STEPS.trtol)


@dataclass
class Job:
    """One arc's points in a cell's decks, with the drive terms of its windows."""
    arc: dict
    points: list
    terms: dict


@dataclass(frozen=True)
class Copy:
    number: int
    job: int
    point: int


def ports_of(netlist: Path, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{netlist} has no subckt {cell}")


def _on_grid(seconds: float) -> str:
    """A PWL corner on the 0.1 ps grid, which the deck's maximum step is kept off."""
    return f"{round(seconds / 1e-13)}e-13"


def _levels(header: dict, vdd: float) -> dict:
    return {
        "mid": vdd * float(header["input_threshold_pct_rise"]) / 100.0,
        "low": vdd * float(header["slew_lower_threshold_pct_rise"]) / 100.0,
        "high": vdd * float(header["slew_upper_threshold_pct_rise"]) / 100.0,
    }


def _ramp(slew: float, header: dict) -> float:
    """Seconds of a straight 0 to 100% ramp whose 20% to 80% time is slew ns."""
    check_slew_derate(header.get("slew_derate_from_library"), "kit header")
    share = (float(header["slew_upper_threshold_pct_rise"])
             - float(header["slew_lower_threshold_pct_rise"])) / 100.0
    return slew / share * 1e-9


EDGES = ("rise", "fall")


def copy_index(number: int, edge: str) -> str:
    """Name of the copy of point number whose input makes the given edge."""
    return f"{number}{edge[0]}"


def measured_nodes(arc: dict, index: str, edge: str) -> list[tuple[str, str, bool]]:
    """(tag, node, rises) of a copy whose input makes edge: the output and each inner
    stage output, and whether it rises."""
    positive = arc["timing_sense"] == "positive_unate"
    up = edge == "rise"
    nodes = [("out", f"out{index}", positive == up)]
    for k, stage in enumerate(arc["paths"]["rise"][:-1]):
        follows = (stage["output_edge"] == "rise") == positive
        nodes.append((f"n{k}", f"x{index}.{stage['output']}", follows == up))
    return nodes


def band_slews(slews_of: list[list[float]]) -> list[float]:
    """The slew range that a cell's arcs' index grids span together."""
    return [min(min(s) for s in slews_of), max(max(s) for s in slews_of)]


def band_plans(jobs: list[Job], slews: list[float], header: dict) -> dict:
    """Band number: (copies with point, ramp and window in s, stop time in s) of the
    points of a cell's jobs."""
    every = [(j, i) for j, job in enumerate(jobs) for i in range(len(job.points))]
    flat = [jobs[j].points[i] for j, i in every]
    found = {}
    for number, members in bands(flat, slews):
        plan = []
        for k in members:
            j, i = every[k]
            point = jobs[j].points[i]
            ramp = _ramp(point.slew, header)
            window = ramp + settle_window(jobs[j].terms, point.load) * 1e-9
            plan.append((Copy(k, j, i), point, ramp, window))
        stop = math.ceil((T1 + max(window for *_, window in plan)) / 1e-11) * 1e-11
        found[number] = (plan, stop)
    return found


def cell_decks(cell: str, netlist: Path, jobs: list[Job], slews: list[float], corner: dict,
               kit: Kit, header: dict, kind: str = "arc", steps: Steps | None = None,
               least_stop: dict | None = None) -> list[tuple[Deck, list[Copy]]]:
    """One deck a slew band for all arcs of a cell. Each point has two copies, one for
    each input edge, and each starts from its own DC operating point, so no edge
    depends on how long the one before it had to settle. Every input ramp starts at
    T1, so the copies' busy times coincide. A band's deck runs at least to its
    least_stop (s), so that a round's points pay the stop time of their band."""
    steps = steps or STEPS
    vdd = corner["vdd"]
    ports = ports_of(netlist, cell)
    levels = _levels(header, vdd)
    copy_text, measure_text = template("arc_copy.sp"), template("arc_measure.sp")
    settle_text = template("arc_settle.sp")
    for job in jobs:
        arc = job.arc
        if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
            raise SimulationError(f"{cell} {arc['related_pin']} to {arc['pin']}: "
                                  f"{arc['timing_sense']} arcs have no deck yet")

    decks = []
    for number, (plan, stop) in band_plans(jobs, slews, header).items():
        stop = max(stop, (least_stop or {}).get(number, 0.0))

        copies, measures, described = [], [], {}
        for copy, point, ramp, window in plan:
            arc = jobs[copy.job].arc
            state = arc["states"][0]
            for edge in EDGES:
                index = copy_index(copy.number, edge)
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
                start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                copies.append(copy_text.substitute(
                    index=index, arc=arc_name(arc), edge=edge, slew_ns=f"{point.slew:.6g}",
                    load_pf=f"{point.load:.6g}", t1=_on_grid(T1), t2=_on_grid(T1 + ramp),
                    start=f"{start:g}", end=f"{end:g}", ports=" ".join(mapping), cell=cell))
                for tag, node, rises in measured_nodes(arc, index, edge):
                    measures.append(measure_text.substitute(
                        prefix=f"c{index}_{tag}", index=index, node=node, edge_in=edge,
                        edge_node="rise" if rises else "fall",
                        first=levels["low" if rises else "high"],
                        last=levels["high" if rises else "low"], mid=levels["mid"]))
                    level = (1 - SETTLED) * vdd if rises else SETTLED * vdd
                    measures.append(settle_text.substitute(
                        prefix=f"c{index}_{tag}", node=node, at=_on_grid(T1 + window),
                        level=f"{level:.6g}", edge="rise" if rises else "fall"))
                described[f"c{index}"] = (
                    f"{copy.number} ({arc_name(arc)} at slew {point.slew:.6g} ns, load "
                    f"{point.load:.6g} pF, input {edge}), so an edge did not complete in the "
                    "copy's window")

        title = f"{cell} band {number}"
        text = template("arc.sp").substitute(
            kind=kind, title=title, models=kit.models, section=corner["process"],
            temp=corner["temp"], netlist=include_path(netlist), vdd=vdd,
            copies="\n".join(copies), step=f"{steps.max_step:.4g}", stop=_on_grid(stop),
            max_step=f"{steps.max_step:.4g}", options=steps.options(),
            measures="".join(measures))
        name = f"{kind}-{cell}-band{number}"
        decks.append((Deck(name, text, netlists=[netlist], copies=described),
                      [c for c, *_ in plan]))
    return decks


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def _copy_name(deck: Deck, copy: Copy, job: Job, edge: str) -> str:
    point = job.points[copy.point]
    return (f"{deck.name} copy {copy.number} ({arc_name(job.arc)} at slew {point.slew:.6g} ns, "
            f"load {point.load:.6g} pF, input {edge})")


def settled(deck: Deck, copy: Copy, job: Job, values: dict, vdd: float):
    """Each measured node of both copies of a point must lie within SETTLED of its
    rail at the end of the window; otherwise the window is too short."""
    for edge in EDGES:
        index = copy_index(copy.number, edge)
        for tag, node, rises in measured_nodes(job.arc, index, edge):
            name = f"c{index}_{tag}_end"
            if name not in values:
                raise SimulationError(f"{_copy_name(deck, copy, job, edge)}: no value for {name}")
            value = values[name]
            rail = vdd if rises else 0.0
            if not abs(value - rail) <= SETTLED * vdd:
                raise SimulationError(
                    f"{_copy_name(deck, copy, job, edge)}: {node} is {value:.4g} V at the end "
                    f"of its window, not within {SETTLED:.1%} of {rail:g} V; the settle window "
                    "is too short")


def window_use(jobs: list[Job], decks, results: dict, header: dict) -> dict:
    """The copy that used most of its settle window: the time from the end of its
    input ramp until its slowest node came within SETTLED of its rail, as a share of
    the settle window and in Elmore time constants."""
    worst = None
    for deck, members in decks:
        values = results[deck.name]["values"]
        for copy in members:
            job = jobs[copy.job]
            point = job.points[copy.point]
            ramp_end = T1 + _ramp(point.slew, header)
            window = settle_window(job.terms, point.load) * 1e-9
            for edge in EDGES:
                index = copy_index(copy.number, edge)
                for tag, node, _ in measured_nodes(job.arc, index, edge):
                    spent = values[f"c{index}_{tag}_settled"] - ramp_end
                    share = spent / window
                    if worst is None or share > worst["share"]:
                        worst = {"share": share, "taus": spent * 1e9 / elmore_time(
                                     job.terms, point.load),
                                 "copy": _copy_name(deck, copy, job, edge), "node": node}
    if worst is None:
        raise SimulationError("no copy to judge the settle windows by")
    return worst


def collect(jobs: list[Job], decks, results: dict, vdd: float) -> list[list[dict]]:
    """Rows in ns and pF a job, named by output edge as Liberty names its tables.
    Every copy is checked for a settled window before any row is made."""
    for deck, members in decks:
        values = results[deck.name]["values"]
        for copy in members:
            settled(deck, copy, jobs[copy.job], values, vdd)

    rows = [dict() for _ in jobs]
    for deck, members in decks:
        values = results[deck.name]["values"]
        for copy in members:
            job = jobs[copy.job]
            point = job.points[copy.point]
            row = {"slew": point.slew, "load": point.load, "role": point.role,
                   "round": point.round}
            for edge in EDGES:
                index = copy_index(copy.number, edge)
                for tag, _, rises in measured_nodes(job.arc, index, edge):
                    delay = values[f"c{index}_{tag}_delay"] * 1e9
                    slew = values[f"c{index}_{tag}_slew"] * 1e9
                    direction = "rise" if rises else "fall"
                    if tag == "out":
                        row[f"cell_{direction}"] = delay
                        row[f"{direction}_transition"] = slew
                    else:
                        row[f"{tag}_delay_in_{edge}"] = delay
                        row[f"{tag}_slew_{direction}"] = slew
            # a delay may be negative (a fast stage under a slow ramp), a slew never
            for name in ("rise_transition", "fall_transition"):
                if not row[name] > 0:
                    raise SimulationError(f"{deck.name} copy {copy.number}: {name} is {row[name]}")
            rows[copy.job][copy.point] = {key: row[key] for key in _columns(job.arc, row)}
    out = []
    for j, job in enumerate(jobs):
        missing = [i for i in range(len(job.points)) if i not in rows[j]]
        if missing:
            raise SimulationError(f"{arc_name(job.arc)}: points {missing} are in no deck")
        out.append([rows[j][i] for i in range(len(job.points))])
    return out


def _columns(arc: dict, row: dict) -> list[str]:
    """Columns in the order of the sample files."""
    names = ["slew", "load", "role", "round", "cell_rise", "cell_fall", "rise_transition",
             "fall_transition"]
    for k in range(len(arc["paths"]["rise"]) - 1):
        names += [f"n{k}_{name}" for name in ("delay_in_rise", "delay_in_fall", "slew_rise",
                                              "slew_fall")]
    if set(names) != set(row):
        raise SimulationError(f"{arc_name(arc)}: measured {sorted(row)}, not {sorted(names)}")
    return names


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
        entry = {k: (v if k == "role" else float(v)) for k, v in row.items()}
        entry["round"] = int(entry.get("round", 0))
        out.append(entry)
    return out


def arc_name(arc: dict) -> str:
    return f"{arc['related_pin']}-{arc['pin']}"


def samples_path(build: Path, corner: str, cell: str, arc: dict) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.{arc_name(arc)}.csv"


def sample_devices(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                   pool: Pool | None = None) -> Path:
    """The iv and cap sweeps of every device flavour (model, W, L) of the cells'
    netlist copies, kept as ngspice gave them."""
    from .devices import flavour_key, sweep_decks
    from .leakage import STACK_DEVICE
    from .netlist import read_subckt
    entries = {(d.model, d.w, d.l) for data in cells
               for d in read_subckt(Path(data["netlist"]), data["cell"]).devices}
    # The leakage fit reports the stack ratio of a fixed device, which a short cell
    # list (a planted fault's one cell) may not hold, so it is always swept.
    if flavour_key(*STACK_DEVICE) not in {flavour_key(*entry) for entry in entries}:
        entries.add(STACK_DEVICE)
    entries = sorted(entries)
    corner = corner_of(corner_name)
    pool = pool or Pool(build, kit.models, corner["process"])
    results = pool.run(sweep_decks(corner_name, kit, entries))
    path = Path(build) / corner_name / "samples" / "devices.json"
    write_atomic(path, json.dumps({"flavours": entries, "results": results}))
    return path


def noise_points(points: list[Point]) -> list[int]:
    """The sample points run again for the noise floor: the training corners of the box
    at the smallest load with the slowest and with the fastest ramp. The step study
    found the largest step errors at the first (a fast output edge late in a slow ramp)."""
    picked = []
    for ramp in (max, min):
        slew = ramp(p.slew for p in points)
        corner = (slew, min(p.load for p in points if p.slew == slew))
        index = next((k for k, p in enumerate(points)
                      if (p.slew, p.load) == corner and p.role == "train"), None)
        if index is None:
            raise ValueError(f"the sample has no training point at slew {slew} ns and its "
                             "smallest load")
        picked.append(index)
    return picked


def noise_floor(jobs: list[Job], rows: list[list[dict]], fine: list[list[dict]],
                alone: list[list[dict]], picked: list[list[int]]) -> dict:
    """The spread of each noise point measured three ways (in its band deck, at the
    same step in a deck of its own, and at NOISE_STEPS) per arc and table kind, the
    larger of the two points, in ns and as a share of the bound at its point."""
    floor = {}
    for job, arc_rows, finer, single, indices in zip(jobs, rows, fine, alone, picked):
        if len(finer) != len(indices) or len(single) != len(indices):
            raise SimulationError(f"{arc_name(job.arc)}: the noise runs gave {len(finer)} "
                                  f"and {len(single)} rows for {len(indices)} points")
        tables = {t: {"ns": 0.0, "share": 0.0} for t in TABLES}
        for k, index in enumerate(indices):
            runs = [arc_rows[index], finer[k], single[k]]
            if len({(r["slew"], r["load"]) for r in runs}) != 1:
                raise SimulationError(f"{arc_name(job.arc)}: the noise runs are not at the "
                                      "same point")
            for t in TABLES:
                spread = max(r[t] for r in runs) - min(r[t] for r in runs)
                tables[t]["ns"] = max(tables[t]["ns"], spread)
                tables[t]["share"] = max(tables[t]["share"], spread / float(bound(finer[k][t])))
        floor[arc_name(job.arc)] = tables
    return floor


def check_noise(floor: dict):
    """The noise floor must stay at or under NOISE_LIMIT_NS, a tenth of the bound's 2 ps
    part, and at or under NOISE_LIMIT of the bound at its point."""
    misses = [f"{cell} {arc} {table} {value['ns'] * 1e3:.3f} ps, {value['share']:.3f} of the "
              "bound" for cell, arcs in floor.items() for arc, tables in arcs.items()
              for table, value in tables.items()
              if not (value["ns"] <= NOISE_LIMIT_NS and value["share"] <= NOISE_LIMIT)]
    if misses:
        raise SimulationError(f"measurement noise over {NOISE_LIMIT_NS * 1e3:.1f} ps or "
                              f"{NOISE_LIMIT:g} of the bound: " + "; ".join(misses))


def read_noise(path: Path) -> dict:
    """The noise floor that chelm sample wrote, per cell, arc and table kind, in ns and
    as a share of the bound."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"noise floor {path} is missing; run chelm sample first")
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict):
            raise ValueError("it is not a table of cells")
        for cell, arcs in data.items():
            for arc, tables in arcs.items():
                if not isinstance(tables, dict) or set(tables) != set(TABLES):
                    raise ValueError(f"{cell} {arc} has tables {sorted(tables)}")
                for table, entry in tables.items():
                    if not isinstance(entry, dict) or set(entry) != {"ns", "share"}:
                        raise ValueError(f"{cell} {arc} {table} is {entry!r}")
                    for value in entry.values():
                        if not (isinstance(value, (int, float)) and math.isfinite(value)
                                and value >= 0):
                            raise ValueError(f"{cell} {arc} {table} is {entry!r}")
    except (ValueError, AttributeError) as error:
        raise ValueError(f"noise floor {path} is garbled: {error}") from None
    return data


def noise_path(build: Path, corner: str) -> Path:
    return Path(build) / corner / "samples" / "noise.json"


def plan_arcs(cells: list[dict], corner_name: str, build: Path, kit: Kit, kind: str,
              points_of, steps: Steps | None = None, least_stop: dict | None = None) -> list[tuple]:
    """One deck a cell and slew band at the points that points_of(cell, arc, slews,
    loads) gives each arc; (cell data, jobs, band slews, decks, header) a cell.
    least_stop gives a cell's bands their least stop times."""
    from .model import arc_physics, device_fit
    corner = corner_of(corner_name)
    liberty = KitLiberty(kit.liberty(corner_name))
    fits = device_fit(corner_name, build)
    plans = []
    for data in cells:
        jobs, grids = [], []
        for arc in data["arcs"]:
            slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
            points = points_of(data["cell"], arc, slews, loads)
            jobs.append(Job(arc, points, drive(arc_physics(data, arc, fits))))
            grids.append(slews)
        slews = band_slews(grids)
        decks = cell_decks(data["cell"], Path(data["netlist"]), jobs, slews, corner, kit,
                           liberty.header, kind, steps, (least_stop or {}).get(data["cell"]))
        plans.append((data, jobs, slews, decks, liberty.header))
    return plans


def run_plans(plans: list[tuple], pool: Pool, vdd: float) -> list[tuple]:
    """(cell data, jobs, band slews, rows a job, window use) a cell, every deck in one
    pool run."""
    results = pool.run([deck for plan in plans for deck, _ in plan[3]])
    return [(data, jobs, slews, collect(jobs, decks, results, vdd),
             window_use(jobs, decks, results, header))
            for data, jobs, slews, decks, header in plans]


def rounds_path(build: Path, corner: str) -> Path:
    return Path(build) / corner / "samples" / "rounds.json"


def sample_arcs(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                kind: str = "arc", pool: Pool | None = None, count: int = POINTS,
                regression: Path | None = REGRESSION, steps: Steps | None = None,
                noise: bool = True, rounds: int = 0) -> dict:
    """Run the arc (or grid) decks of every arc of the cells, one deck a cell and
    slew band, and write one CSV an arc. Regression points join the decks of their
    band. With noise, two points of each arc are run again and their spread is written
    as the corner's noise floor. Then each arc gets up to rounds rounds of training
    points where its correction is unsure (arc decks with a noise floor only), and
    the round record is written."""
    corner = corner_of(corner_name)
    pool = pool or Pool(build, kit.models, corner["process"])
    entries = read_regression(regression) if kind == "arc" and regression is not None else []
    stray = unmatched_regression(entries, corner_name, cells)
    if stray:
        raise ValueError(f"regression point of {stray[0]['cell']} names arc {stray[0]['arc']}, "
                         "which discovery does not list")
    if kind != "arc" and rounds:
        raise ValueError("rounds are run on arc decks only")
    if rounds and not noise:
        raise ValueError("the rounds need the noise floor")

    def points_of(cell, arc, slews, loads):
        if kind != "arc":
            return grid_points(slews, loads)
        return (sobol_points(slews, loads, count=count)
                + regression_points(entries, corner_name, cell, arc, slews, loads))

    start = plan_arcs(cells, corner_name, build, kit, kind, points_of, steps)
    measured = run_plans(start, pool, corner["vdd"])
    rows = {(data["cell"], arc_name(job.arc)): list(arc_rows)
            for data, jobs, _, rows_of, _ in measured for job, arc_rows in zip(jobs, rows_of)}
    report = {"window": max((use for *_, use in measured), key=lambda use: use["share"])}
    if noise:
        floor = sample_noise(measured, corner_name, build, kit, pool, steps)
        report["noise"] = floor
    # with no rounds the record still holds the fit that decided so
    if kind == "arc" and noise:
        stops = {data["cell"]: {number: stop for number, (_, stop)
                                in band_plans(jobs, slews, header).items()}
                 for data, jobs, slews, _, header in start}
        report["rounds"] = sample_rounds(cells, corner_name, build, kit, pool, rows, floor,
                                         steps, stops, rounds)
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


def transient_count(rows: list[dict], noise: bool = True) -> dict:
    """Transients of an arc by purpose: two a point (one for each input edge), and the
    eight of the noise floor (two points run twice more, two copies each)."""
    count = {"start": 2 * sum(r["role"] == "train" and r["round"] == 0 for r in rows),
             "rounds": 2 * sum(r["round"] > 0 for r in rows),
             "held_out": 2 * sum(r["role"] == "held_out" for r in rows),
             "regression": 2 * sum(r["role"] == "regression" for r in rows),
             "noise": 8 if noise else 0}
    count["total"] = sum(count.values())
    return count


def sample_noise(measured: list[tuple], corner_name: str, build: Path, kit: Kit, pool: Pool,
                 steps: Steps | None) -> dict:
    """The noise floor: two points of each arc again, at the same step in a deck of the
    arc's own, and in a deck of the cell's at half the step with tighter tolerances."""
    corner = corner_of(corner_name)
    plans, picked = [], {}
    for data, jobs, *_ in measured:
        picked[data["cell"]] = [noise_points(job.points) for job in jobs]
        chosen = {arc_name(job.arc): [job.points[i] for i in indices]
                  for job, indices in zip(jobs, picked[data["cell"]])}
        plans += plan_arcs([data], corner_name, build, kit, "noise",
                           lambda cell, arc, *_, chosen=chosen: chosen[arc_name(arc)],
                           NOISE_STEPS)
        for job in jobs:
            plans += plan_arcs([dict(data, arcs=[job.arc])], corner_name, build, kit,
                               f"alone-{arc_name(job.arc)}",
                               lambda cell, arc, *_, chosen=chosen: chosen[arc_name(arc)], steps)
    again = iter(run_plans(plans, pool, corner["vdd"]))
    floor = {}
    for data, jobs, _, rows_of, _ in measured:
        fine = next(again)[3]
        alone = [next(again)[3][0] for _ in jobs]
        floor[data["cell"]] = noise_floor(jobs, rows_of, fine, alone, picked[data["cell"]])
    check_noise(floor)
    write_atomic(noise_path(build, corner_name), json.dumps(floor, indent=1))
    return floor


def run_round(plans: list[tuple], pool: Pool, vdd: float, number: int) -> list[tuple]:
    """run_plans for one round; a failed run is an error that names the round and the
    arcs of the failed deck's cell, and no row of the round is kept."""
    try:
        return run_plans(plans, pool, vdd)
    except SimulationError as error:
        names = ", ".join(f"{data['cell']} {arc_name(job.arc)}"
                          for data, jobs, *_ in plans for job in jobs
                          if data["cell"] in str(error))
        raise SimulationError(f"round {number} of {names or 'the arcs'}: {error}") from None


def sample_rounds(cells: list[dict], corner_name: str, build: Path, kit: Kit, pool: Pool,
                  rows: dict, floor: dict, steps: Steps | None, stops: dict,
                  limit: int) -> dict:
    """Rounds of training points where each arc's correction is unsure. Each round fits
    both layers of every arc that has not stopped on its training rows alone, scores
    the last round's judges against the tables of the fit before, runs the new judges
    and chosen points in decks of their cell and slew band, and adds their rows. rows
    is extended in place; the record of every fit that decided is returned."""
    from .model import arc_physics, device_fit
    from .rounds import next_points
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
                points, entry, judging[key] = next_points(
                    rows[key], physics[key], floor[key[0]][key[1]], slews, loads, done, limit,
                    judging.get(key))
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
        plans = plan_arcs(subset, corner_name, build, kit, f"round{done + 1}",
                          lambda cell, arc, *_: chosen[(cell, arc_name(arc))], steps, stops)
        measured = run_round(plans, pool, corner["vdd"], done + 1)
        for data, jobs, _, rows_of, _ in measured:
            for job, arc_rows in zip(jobs, rows_of):
                rows[(data["cell"], arc_name(job.arc))] += arc_rows
    return record
