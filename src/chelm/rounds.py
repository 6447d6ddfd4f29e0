# ----------------------------------------------------------------------------
# rounds.py  Adaptive sample rounds: where the correction is unsure
# ----------------------------------------------------------------------------
import numpy as np

from .defaults import ROUNDS
from .fit import TABLES, TwoLayer, fit_arc, predictor
from .points import grid_points
from .tables import REFINE_FLOOR_NS, REFINE_TOLERANCE, RefineError, refine

ROUND_POINTS = 8
STOP_RATIO = 0.25
STOP_CROSS_VALIDATED = 0.5


# ----------------------------------------------------------------------------
# Candidate points
# ----------------------------------------------------------------------------
def candidates(slews, loads, rows=None, columns=None) -> list[tuple[float, float]]:
    """The kit grid, its midpoints, and the rows and columns of the refined grid."""
    every = {(float(p.slew), float(p.load)) for p in grid_points(list(slews), list(loads))}
    if rows is not None and columns is not None:
        for s in rows:
            for c in columns:
                every.add((float(s), float(c)))
    return sorted(every)


def position(value: float, axis) -> float:
    """Place of a value on an index axis in grid steps, linear within an interval."""
    axis = np.asarray(axis, float)
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    i = int(min(np.searchsorted(axis, value, side="right") - 1, axis.size - 2))
    return i + (value - axis[i]) / (axis[i + 1] - axis[i])


def choose(points, ratios, slews, loads, count: int = ROUND_POINTS) -> list[int]:
    """Indices of up to count points, largest ratio first (the earlier point on a tie),
    each at least one grid step from every point chosen before it in either axis."""
    ratios = np.asarray(ratios, float)
    if len(points) != ratios.size:
        raise ValueError(f"{len(points)} points and {ratios.size} ratios")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("a ratio of the latent deviation is not finite")
    places = [(position(s, slews), position(c, loads)) for s, c in points]
    order = sorted(range(len(points)), key=lambda k: (-ratios[k], k))
    chosen = []
    for k in order:
        if len(chosen) == count:
            break
        if all(max(abs(places[k][0] - places[j][0]), abs(places[k][1] - places[j][1])) >= 1.0
               for j in chosen):
            chosen.append(k)
    return chosen


# ----------------------------------------------------------------------------
# State of an arc after a fit
# ----------------------------------------------------------------------------
def uncertainty(result: dict, points) -> np.ndarray:
    """Largest latent deviation over the bound of the four tables at each point."""
    slew = np.array([p[0] for p in points], float)
    load = np.array([p[1] for p in points], float)
    return np.max([TwoLayer(result["tables"][t]).uncertainty(slew, load) for t in TABLES],
                  axis=0)


def state(result: dict, slews, loads) -> dict:
    """The stop ratio over the candidates, the cross-validated worst, and the candidates
    with their ratios. Where no refined grid follows the model, the kit grid and its
    midpoints stand alone."""
    models = [predictor(result["tables"][t]) for t in TABLES]
    try:
        rows, columns = refine(slews, loads, models, REFINE_TOLERANCE, floor=REFINE_FLOOR_NS)
        refined = True
    except RefineError:
        rows, columns, refined = None, None, False
    points = candidates(slews, loads, rows, columns)
    ratios = uncertainty(result, points)
    return {"points": points, "ratios": ratios, "stop_ratio": float(np.max(ratios)),
            "cross_validated_worst": float(result["cross_validated_worst"]),
            "refined": refined}


def stops(stop_ratio: float, cross_validated: float) -> bool:
    """An arc stops early only when the process is sure everywhere and its
    cross-validated worst on the training points is small."""
    return stop_ratio <= STOP_RATIO and cross_validated <= STOP_CROSS_VALIDATED


def next_points(rows: list[dict], physics: dict, noise: dict, slews, loads,
                done: int, limit: int = ROUNDS) -> tuple[list[tuple[float, float]], dict]:
    """The points of round done + 1, none when the arc stops or has had its rounds,
    and the record of the fit that decided."""
    result = fit_arc(rows, physics, noise)
    found = state(result, slews, loads)
    record = {"round": done, "fitted": sum(r["role"] == "train" for r in rows),
              "stop_ratio": found["stop_ratio"],
              "cross_validated_worst": found["cross_validated_worst"],
              "refined_candidates": found["refined"]}
    if stops(found["stop_ratio"], found["cross_validated_worst"]):
        record["decision"] = "stop"
        return [], record
    if done >= limit:
        record["decision"] = "round limit"
        return [], record
    picked = choose(found["points"], found["ratios"], slews, loads)
    points = [found["points"][k] for k in picked]
    record["decision"] = "round"
    record["points"] = [list(p) for p in points]
    return points, record
