# ----------------------------------------------------------------------------
# points.py  Sample points: Sobol start, grid, regression and noise
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from .defaults import POINTS
from .kit import corner_of
from .records import TABLES, arc_name

SEED = 20261219
HELD_OUT = 10
EDGE_TRAINING = 8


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
