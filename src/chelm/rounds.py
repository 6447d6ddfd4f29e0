# ----------------------------------------------------------------------------
# rounds.py  Adaptive sample rounds: where the correction is unsure
# ----------------------------------------------------------------------------
import numpy as np
from scipy.stats import qmc

from .defaults import ROUNDS
from .fit import ENERGY_TABLES, TABLES, TwoLayer, fit_arc
from .points import grid_points
from .tables import RefineError
from .written import arc_tables, energy_models_of, energy_tables, judge_tables, models_of

DEVIATION_POINTS = 8
# one judge a stratum: four corner blocks, the last row and the last column
JUDGES = 6
ROUND_POINTS = DEVIATION_POINTS + JUDGES
STOP_RATIO = 0.25
STOP_JUDGE = 0.5
# One round's judges passed on clkinvkapwr_2 at tt while a grid point missed by 0.78
MIN_ROUNDS = 2
JUDGE_SEED = 20261221
JUDGE_DRAW = 1024
BLOCK = 3
# Regression coordinates carry six significant digits, so a node is matched within
# a ten-thousandth of a grid step rather than exactly.
SAME_NODE = 1e-4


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


def places(points, slews, loads) -> np.ndarray:
    """(slew, load) places of the points in grid steps, one row a point."""
    return np.array([(position(s, slews), position(c, loads)) for s, c in points],
                    float).reshape(-1, 2)


def taken(points, others, slews, loads) -> np.ndarray:
    """For each point, whether it is the node of one of the others."""
    mine, theirs = places(points, slews, loads), places(others, slews, loads)
    if not theirs.size or not mine.size:
        return np.zeros(len(mine), bool)
    apart = np.max(np.abs(mine[:, None, :] - theirs[None, :, :]), axis=2)
    return np.any(apart <= SAME_NODE, axis=1)


def choose(points, ratios, slews, loads, count: int = DEVIATION_POINTS) -> list[int]:
    """Indices of up to count points, largest ratio first (the earlier point on a tie),
    each at least one grid step from every point chosen before it in either axis."""
    ratios = np.asarray(ratios, float)
    if len(points) != ratios.size:
        raise ValueError(f"{len(points)} points and {ratios.size} ratios")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("a ratio of the latent deviation is not finite")
    where = [(position(s, slews), position(c, loads)) for s, c in points]
    order = sorted(range(len(points)), key=lambda k: (-ratios[k], k))
    chosen = []
    for k in order:
        if len(chosen) == count:
            break
        if all(max(abs(where[k][0] - where[j][0]), abs(where[k][1] - where[j][1])) >= 1.0
               for j in chosen):
            chosen.append(k)
    return chosen


# ----------------------------------------------------------------------------
# Judge points
# ----------------------------------------------------------------------------
def lattice(slews, loads) -> dict:
    """The kit grid and its midpoints by (slew, load) lattice index."""
    columns = 2 * len(loads) - 1
    return {(k // columns, k % columns): (float(p.slew), float(p.load))
            for k, p in enumerate(grid_points(list(slews), list(loads)))}


def draw_order(size: tuple[int, int]) -> list[tuple[int, int]]:
    """Lattice nodes in the order a fixed scrambled Sobol draw over the lattice first
    meets them, nodes it never meets last in index order."""
    draw = qmc.Sobol(d=2, scramble=True, seed=JUDGE_SEED).random(JUDGE_DRAW)
    order, seen = [], set()
    for u, v in draw:
        node = (min(int(u * size[0]), size[0] - 1), min(int(v * size[1]), size[1] - 1))
        if node not in seen:
            seen.add(node)
            order.append(node)
    order += [(i, j) for i in range(size[0]) for j in range(size[1]) if (i, j) not in seen]
    return order


def strata(size: tuple[int, int], number: int) -> list[tuple[str, set]]:
    """(name, lattice nodes) of the strata judged in round number: the four corner
    blocks, and the largest-slew row and the largest-load column outside the blocks.
    Every round judges every stratum, so a stop after any round has seen them all."""
    rows, columns = size
    if min(rows, columns) < 2 * BLOCK + 1:
        raise ValueError(f"a {rows} by {columns} lattice is too small for corner blocks of "
                         f"{BLOCK} by {BLOCK} and a row or column between them")
    low_rows, high_rows = range(BLOCK), range(rows - BLOCK, rows)
    low_columns, high_columns = range(BLOCK), range(columns - BLOCK, columns)
    found = []
    for slew, slew_range in (("least", low_rows), ("largest", high_rows)):
        for load, load_range in (("least", low_columns), ("largest", high_columns)):
            found.append((f"{slew} slew, {load} load block",
                          {(i, j) for i in slew_range for j in load_range}))
    found.append(("largest slew row", {(rows - 1, j) for j in range(BLOCK, columns - BLOCK)}))
    found.append(("largest load column", {(i, columns - 1) for i in range(BLOCK, rows - BLOCK)}))
    return found


def pick_judges(slews, loads, number: int, excluded) -> tuple[list[dict], list[str]]:
    """The judges of round number, one a stratum in draw order past every excluded
    node, and the names of the strata left without one."""
    nodes = lattice(slews, loads)
    size = (2 * len(slews) - 1, 2 * len(loads) - 1)
    order = draw_order(size)
    keys = list(nodes)
    blocked = {k for k, hit in zip(keys, taken([nodes[k] for k in keys], list(excluded),
                                                slews, loads)) if hit}
    judges, skipped = [], []
    for name, members in strata(size, number):
        node = next((k for k in order if k in members and k not in blocked), None)
        if node is None:
            skipped.append(name)
            continue
        blocked.add(node)
        slew, load = nodes[node]
        judges.append({"slew": slew, "load": load, "stratum": name})
    return judges, skipped


def plan_round(found: dict, rows: list[dict], slews, loads, number: int,
               judged) -> tuple[list[dict], list[tuple[float, float]], list[str]]:
    """Judges, deviation-chosen points and skipped strata of round number. The judges
    are drawn first and the deviation adds DEVIATION_POINTS. Neither lands
    on the node of a row of any role, of an earlier judge or of a point of this round."""
    ratios = np.asarray(found["ratios"], float)
    if len(found["points"]) != ratios.size:
        raise ValueError(f"{len(found['points'])} points and {ratios.size} ratios")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("a ratio of the latent deviation is not finite")
    excluded = [(r["slew"], r["load"]) for r in rows] + [tuple(p) for p in judged]
    judges, skipped = pick_judges(slews, loads, number, excluded)
    excluded += [(j["slew"], j["load"]) for j in judges]
    free = np.flatnonzero(~taken(found["points"], excluded, slews, loads))
    picked = choose([found["points"][k] for k in free], ratios[free], slews, loads,
                    DEVIATION_POINTS)
    return judges, [found["points"][free[k]] for k in picked], skipped


# ----------------------------------------------------------------------------
# Judgement and stop rule
# ----------------------------------------------------------------------------
def score_judges(judges: list[dict], rows: list[dict], number: int, written, slews,
                 loads) -> list[dict]:
    """Each judge of round number at its measured row, against the written tables
    (index_1, index_2, tables) of the fit that chose the round, read bilinearly: the
    worst table and its error over the bound. Where that fit wrote no table, share
    and table are None."""
    measured = [r for r in rows if r["round"] == number]
    found = []
    for judge in judges:
        hits = taken([(r["slew"], r["load"]) for r in measured],
                     [(judge["slew"], judge["load"])], slews, loads)
        if np.count_nonzero(hits) != 1:
            raise ValueError(f"judge of round {number} at slew {judge['slew']:.6g} ns, load "
                             f"{judge['load']:.6g} pF has {np.count_nonzero(hits)} rows, not 1")
        entry = dict(judge, share=None, table=None)
        if written is not None:
            index_1, index_2, tables = written
            worst = judge_tables(index_1, index_2, tables, [measured[int(np.argmax(hits))]],
                                 TABLES + ENERGY_TABLES)
            entry.update(share=worst["worst_ratio"], table=worst["table"])
        found.append(entry)
    return found


def worst_judge(judged: list[dict]) -> dict | None:
    """The judge of greatest share (the earlier on a tie); None where there is no
    judge or one went unscored."""
    if not judged or any(j["share"] is None for j in judged):
        return None
    return max(judged, key=lambda j: j["share"])


def stops(stop_ratio: float, shares: list) -> bool:
    """After round MIN_ROUNDS or later, an arc stops when every judge of the round was scored within
    STOP_JUDGE of the bound and the process is sure on every candidate. A round
    without a scored judge never stops the arc."""
    if not shares or any(s is None for s in shares):
        return False
    return max(shares) <= STOP_JUDGE and stop_ratio <= STOP_RATIO


# ----------------------------------------------------------------------------
# State of an arc after a fit
# ----------------------------------------------------------------------------
def uncertainty(result: dict, points) -> np.ndarray:
    """Largest latent deviation over its own bound of the four timing tables and the two
    energy tables at each point."""
    slew = np.array([p[0] for p in points], float)
    load = np.array([p[1] for p in points], float)
    entries = [result["tables"][t] for t in TABLES] + [result["energy"][t] for t in ENERGY_TABLES]
    return np.max([TwoLayer(entry).uncertainty(slew, load) for entry in entries], axis=0)


def state(result: dict, slews, loads) -> dict:
    """The stop ratio over the candidates, the cross-validated worst, the candidates
    with their ratios, and the tables the fit would write (timing and energy, on the
    grid that chelm lib refines for the timing tables).
    Where no refined grid follows the model, the kit grid and its midpoints stand
    alone and no table is written."""
    try:
        rows, columns, tables = arc_tables(result, slews, loads, models_of(result))
        tables.update(energy_tables(rows, columns, energy_models_of(result)))
        written, error = (rows, columns, tables), None
    except RefineError as refused:
        rows, columns, written, error = None, None, None, str(refused)
    points = candidates(slews, loads, rows, columns)
    ratios = uncertainty(result, points)
    return {"points": points, "ratios": ratios, "stop_ratio": float(np.max(ratios)),
            "cross_validated_worst": float(result["cross_validated_worst"]),
            "refined": written is not None, "written": written, "refine_error": error}


# ----------------------------------------------------------------------------
# One step of the rounds
# ----------------------------------------------------------------------------
def next_points(rows: list[dict], physics: dict, noise: dict, slews, loads, done: int,
                limit: int = ROUNDS,
                previous: dict | None = None) -> tuple[list[tuple[float, float]], dict, dict]:
    """The points of round done + 1, judges first, or none when the arc stops or has
    had its rounds; the record of the fit that decided; and what the next step needs
    to score the new judges (previous on that call): the judges, the tables of this
    fit and every judge so far."""
    result = fit_arc(rows, physics, noise)
    found = state(result, slews, loads)
    record = {"round": done, "fitted": sum(r["role"] == "train" for r in rows),
              "stop_ratio": found["stop_ratio"],
              "cross_validated_worst": found["cross_validated_worst"],
              "refined_candidates": found["refined"], "judged": [], "judge_worst": None,
              "judge_table": None, "judges": [], "points": [], "strata_skipped": []}
    if done >= 1:
        if previous is None:
            raise ValueError(f"round {done} was run without a record of its judges")
        record["judged"] = score_judges(previous["judges"], rows, done, previous["written"],
                                        slews, loads)
        if previous["written"] is None:
            record["judge_error"] = previous["refine_error"]
        worst = worst_judge(record["judged"])
        if worst is not None:
            record["judge_worst"], record["judge_table"] = worst["share"], worst["table"]
        shares = [j["share"] for j in record["judged"]]
        if done >= MIN_ROUNDS and stops(found["stop_ratio"], shares):
            record["decision"] = "stop"
            return [], record, {}
    if done >= limit:
        record["decision"] = "round limit"
        return [], record, {}

    earlier = list((previous or {}).get("judged", []))
    judges, points, skipped = plan_round(found, rows, slews, loads, done + 1, earlier)
    record.update({"decision": "round", "judges": judges, "points": [list(p) for p in points],
                   "strata_skipped": skipped})
    written = found["written"]
    if written is not None:
        # plain lists, so that the record and its cached copy read alike
        index_1, index_2, tables = written
        written = [[float(v) for v in index_1], [float(v) for v in index_2],
                   {t: np.asarray(v, float).tolist() for t, v in tables.items()}]
    kept = {"judges": judges, "written": written, "refine_error": found["refine_error"],
            "judged": earlier + [[j["slew"], j["load"]] for j in judges]}
    return [(j["slew"], j["load"]) for j in judges] + points, record, kept
