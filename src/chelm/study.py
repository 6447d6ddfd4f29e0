# ----------------------------------------------------------------------------
# study.py  Model study: candidate forms on held-out and grid points
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

from .defaults import POINTS
from .fit import TABLES, bound, column, fit_arc, fit_plain, summary
from .kit import KitLiberty, corner_of
from .model import arc_physics, device_fit
from .points import sobol_points
from .records import arc_name, noise_path, read_noise, read_rows, transient_count
from .spice import Pool, write_atomic
from .spice.arc import STEPS, Job, Steps, arc_plan, collect, drive
from .tables import bilinear

CANDIDATE_LABELS = {
    "lecture": "lecture form",
    "staged": "staged form",
    "two_layer_start": "two layers, no rounds",
    "two_layer": "two layers, rounds",
    "direct": "direct 7x7 grid",
}
ADOPTION = 0.70


def study(cells: list[dict], corner: str, build: Path) -> str:
    """Each candidate fitted on the training points of each arc and judged on the grid
    decks (the kit grid and its midpoints) less any point that its fit used. The direct
    grid is the kit grid simulated and interpolated bilinearly, judged at the midpoints.
    Held-out points enter no fit and no choice here."""
    fits = device_fit(corner, build)
    noise = read_noise(noise_path(build, corner))
    results = []
    for data in cells:
        for arc in data["arcs"]:
            name = f"{data['cell']}.{arc_name(arc)}"
            rows = read_rows(Path(build) / corner / "samples" / f"{name}.csv")
            grid = read_rows(Path(build) / corner / "grid" / f"{name}.csv")
            physics = arc_physics(data, arc, fits)
            floor = noise[data["cell"]][arc_name(arc)]
            start = [r for r in rows if r["round"] == 0]
            chosen = {(r["slew"], r["load"]) for r in rows if r["round"] > 0}
            unused = [r for r in grid if (r["slew"], r["load"]) not in chosen]
            count = transient_count(rows)
            entry = {"cell": data["cell"], "arc": arc_name(arc), "grid_points": len(grid),
                     "unused_grid_points": len(unused), "candidates": {}}
            for form in ("lecture", "staged"):
                fitted = fit_plain(start, form, physics, extra={"grid": grid})
                entry["candidates"][form] = judged(fitted, "grid", count["start"])
            fitted = fit_arc(start, physics, floor, extra={"grid": grid})
            entry["candidates"]["two_layer_start"] = judged(fitted, "grid", count["start"])
            fitted = fit_arc(rows, physics, floor, extra={"grid": unused})
            entry["candidates"]["two_layer"] = judged(fitted, "grid",
                                                      count["start"] + count["rounds"])
            entry["candidates"]["direct"] = direct_grid(grid)
            results.append(entry)
    write_atomic(Path(build) / corner / "study" / "study.json", json.dumps(results, indent=1))
    return table(results, corner)


def judged(result: dict, name: str, transients: int) -> dict:
    """Worst table of one judged set, over the bound and in percent, and where."""
    worst_table = max(TABLES, key=lambda t: result["tables"][t][name]["worst_ratio"])
    found = result["tables"][worst_table][name]
    return {"worst_ratio": found["worst_ratio"], "worst_percent": found["worst_percent"],
            "table": worst_table, "worst_at": found["worst_at"], "transients": transients}


def direct_grid(grid: list[dict]) -> dict:
    """The kit grid's own points, interpolated bilinearly, at the midpoints between them."""
    nodes = [r for r in grid if r["role"] == "grid"]
    between = [r for r in grid if r["role"] == "between"]
    rows = sorted({r["slew"] for r in nodes})
    columns = sorted({r["load"] for r in nodes})
    if len(nodes) != len(rows) * len(columns) or not between:
        raise ValueError(f"the grid deck holds {len(nodes)} grid points, not "
                         f"{len(rows)} by {len(columns)}, and {len(between)} midpoints")
    found = None
    for t in TABLES:
        values = np.empty((len(rows), len(columns)))
        for r in nodes:
            values[rows.index(r["slew"]), columns.index(r["load"])] = r[t]
        predicted = [bilinear(rows, columns, values, r["slew"], r["load"]) for r in between]
        judged_set = summary(predicted, column(between, t))
        if found is None or judged_set["worst_ratio"] > found["worst_ratio"]:
            at = between[judged_set["worst_index"]]
            found = {"worst_ratio": judged_set["worst_ratio"],
                     "worst_percent": judged_set["worst_percent"], "table": t,
                     "worst_at": {"slew": at["slew"], "load": at["load"]}}
    found["transients"] = 2 * len(nodes)
    return found


def adopted(results: list[dict], form: str = "two_layer") -> bool:
    return all(entry["candidates"][form]["worst_ratio"] <= ADOPTION for entry in results)


def table(results: list[dict], corner: str) -> str:
    """reStructuredText table of the worst grid error over the bound (1.00 is on the
    bound) and the transients each candidate used."""
    forms = list(CANDIDATE_LABELS)
    rule = "  ".join(["=" * 25, "=" * 8] + ["=" * 22] * len(forms))
    lines = [rule, "  ".join([f"{'cell':25s}", f"{'arc':8s}"]
                             + [f"{CANDIDATE_LABELS[f]:22s}" for f in forms]), rule]
    for entry in results:
        cells = []
        for form in forms:
            found = entry["candidates"][form]
            cells.append(f"{found['worst_ratio']:5.2f} ({found['transients']:3d} tr.)"
                         .ljust(22))
        lines.append("  ".join([f"{entry['cell'].split('__')[-1]:25s}", f"{entry['arc']:8s}"]
                               + cells))
    lines.append(rule)
    verdict = ("adopted: every arc is within" if adopted(results)
               else "not adopted: an arc is over")
    lines.append(f"\ntwo layers with rounds at {corner}, {verdict} {ADOPTION:.2f} of the bound "
                 "on the grid points its fit did not use")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Step study: time step control of the arc decks against a fine reference
# ----------------------------------------------------------------------------
# Maximum steps are kept off the 0.1 ps grid of the PWL corners (see sample.py).
REFERENCE = Steps(max_step=0.2487654e-12, reltol=1e-5, trtol=1)
CANDIDATES = [
    Steps(max_step=0.9876543e-12, reltol=1e-3, trtol=7),
    Steps(max_step=1.9876543e-12, reltol=1e-3, trtol=7),
    Steps(max_step=9.876543e-12, reltol=1e-4, trtol=7),
    Steps(max_step=4.9876543e-12, reltol=1e-6, trtol=1),
    Steps(max_step=9.876543e-12, reltol=1e-6, trtol=1),
    STEPS,
    Steps(max_step=19.876543e-12, reltol=1e-5, trtol=1),
    Steps(max_step=19.876543e-12, reltol=1e-6, trtol=1),
    Steps(max_step=49.876543e-12, reltol=1e-6, trtol=1),
    Steps(max_step=49.876543e-12, reltol=1e-7, trtol=1),
    Steps(max_step=99.876543e-12, reltol=1e-6, trtol=1),
]


def label(steps: Steps) -> str:
    return (f"{steps.max_step * 1e12:6.2f} ps  reltol {steps.reltol:.0e}  "
            f"trtol {steps.trtol:g}")


def step_study(cells: list[dict], corner: str, build: Path, kit) -> str:
    """Every sample point of every arc under each candidate step control, against the
    reference; worst difference over the bound per kind of measure, and core-seconds.
    Each arc's runs of every candidate share one session."""
    pool = Pool(build, kit, corner)
    vdd = corner_of(corner)["vdd"]
    liberty = KitLiberty(kit.liberty(corner))
    fits = device_fit(corner, build)
    every = [REFERENCE] + CANDIDATES
    plans = []
    for data in cells:
        for arc in data["arcs"]:
            slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
            points = sobol_points(slews, loads, POINTS)
            job = Job(arc, points * len(every), drive(arc_physics(data, arc, fits)),
                      data.get("latch"))
            kinds = [f"steps{k}" for k in range(len(every)) for _ in points]
            stepping = [steps for steps in every for _ in points]
            plans.append((data, len(points), arc_plan(
                f"steps-{data['cell']}-{arc_name(arc)}", data["cell"], Path(data["netlist"]),
                job, corner, kit, liberty.header, kinds, stepping)))
    results = pool.run([plan.session for *_, plan in plans])
    spent = pool.tally()
    measured = [(data, count, plan, collect(plan, results, vdd)) for data, count, plan in plans]

    lines = [f"step study at {corner}: {len(plans)} arcs, {POINTS} points an arc, each "
             f"against {label(REFERENCE)}",
             f"{'maximum step and tolerances':36s} {'core-s':>7s}  "
             + "  ".join(f"{kind:>15s}" for kind in KINDS) + "  worst at"]
    for k, steps in enumerate(every):
        worst = {kind: (0.0, "") for kind in KINDS}
        for data, count, plan, rows in measured:
            for row, ref in zip(rows[k * count:(k + 1) * count], rows[:count]):
                for name, value in ref.items():
                    if name in ("slew", "load", "role", "round"):
                        continue
                    kind = (name if name in TABLES
                            else "inner delay" if "delay" in name else "inner slew")
                    share = abs(row[name] - value) / float(bound(value))
                    if share > worst[kind][0]:
                        worst[kind] = (share, f"{data['cell'].split('__')[-1]} "
                                              f"{arc_name(plan.job.arc)} {name} at "
                                              f"{row['slew']:.4g} ns, {row['load']:.4g} pF")
        top = max(worst.values())
        seconds = spent[f"steps{k}"]["seconds"] + spent[f"steps{k}"]["cached_seconds"]
        lines.append(f"{label(steps):36s} {seconds:7.0f}  "
                     + "  ".join(f"{worst[kind][0]:15.4f}" for kind in KINDS)
                     + f"  {top[1]}")
    return "\n".join(lines)


KINDS = list(TABLES) + ["inner delay", "inner slew"]
