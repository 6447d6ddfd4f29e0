# ----------------------------------------------------------------------------
# study.py  Model study: candidate forms on held-out and grid points
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from .fit import FORMS, TABLES, bound, fit_arc
from .kit import corner_of
from .model import arc_physics, device_fit
from .pool import Pool, write_atomic
from .sample import POINTS, STEPS, Steps, arc_name, plan_arcs, read_rows, run_plans, sobol_points

LABELS = {
    "lecture": "1 lecture form",
    "slope": "2 slope expansion, powers of x",
    "hinge": "2h slope expansion, hinges in ln x",
    "staged": "3 staged, inner stage modelled",
}


def study(cells: list[dict], corner: str, build: Path) -> str:
    """Fit every form on the training points of each arc; judge on held-out and grid points."""
    fits = device_fit(corner, build)
    results = []
    for data in cells:
        for arc in data["arcs"]:
            name = f"{data['cell']}.{arc_name(arc)}"
            rows = read_rows(Path(build) / corner / "samples" / f"{name}.csv")
            grid = read_rows(Path(build) / corner / "grid" / f"{name}.csv")
            physics = arc_physics(data, arc, fits)
            for form in FORMS:
                result = fit_arc(rows, form, physics, extra={"grid": grid})
                results.append({"cell": data["cell"], "arc": arc_name(arc), "form": form,
                                "tables": {t: {k: result["tables"][t][k]
                                               for k in ("training", "held_out", "grid")}
                                           for t in TABLES}})
    write_atomic(Path(build) / corner / "study" / "study.json", json.dumps(results, indent=1))
    return table(results)


def table(results: list[dict]) -> str:
    """reStructuredText table of the worst error over the bound (1.00 is on the bound)."""
    lines = ["=========================  ========  ======================================  "
             "=================  =================",
             "cell                       arc       form                                    "
             "held-out worst     grid worst",
             "=========================  ========  ======================================  "
             "=================  ================="]
    for entry in results:
        held = max(entry["tables"].values(), key=lambda t: t["held_out"]["worst_ratio"])
        grid = max(entry["tables"].values(), key=lambda t: t["grid"]["worst_ratio"])
        lines.append(f"{entry['cell'].split('__')[-1]:25s}  {entry['arc']:8s}  "
                     f"{LABELS[entry['form']]:38s}  "
                     f"{held['held_out']['worst_ratio']:5.2f} ({held['held_out']['worst_percent']:5.1f}%)   "
                     f"  {grid['grid']['worst_ratio']:5.2f} ({grid['grid']['worst_percent']:5.1f}%)")
    lines.append(lines[0])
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
    reference; worst difference over the bound per kind of measure, and core-seconds."""
    pool = Pool(build, kit.models, corner_of(corner)["process"])
    vdd = corner_of(corner)["vdd"]
    points = {}

    def points_of(cell, arc, slews, loads):
        return points.setdefault((cell, arc_name(arc)), sobol_points(slews, loads, POINTS))

    measured = {}
    for k, steps in enumerate([REFERENCE] + CANDIDATES):
        before = pool.tally()
        plans = plan_arcs(cells, corner, build, kit, f"steps{k}", points_of, steps)
        measured[k] = run_plans(plans, pool, vdd)
        after = pool.tally()
        measured[k] = (measured[k], after["seconds"] + after["cached_seconds"]
                       - before["seconds"] - before["cached_seconds"])

    reference = measured[0][0]
    lines = [f"step study at {corner}: {len(points)} arcs, {POINTS} points an arc, each "
             f"against {label(REFERENCE)}",
             f"{'maximum step and tolerances':36s} {'core-s':>7s}  "
             + "  ".join(f"{kind:>15s}" for kind in KINDS) + "  worst at"]
    for k, steps in enumerate([REFERENCE] + CANDIDATES):
        worst = {kind: (0.0, "") for kind in KINDS}
        for (data, jobs, _, rows_of, _), (_, _, _, reference_rows, _) in zip(
                measured[k][0], reference):
            for job, rows, truth in zip(jobs, rows_of, reference_rows):
                for row, ref in zip(rows, truth):
                    for name, value in ref.items():
                        if name in ("slew", "load", "role"):
                            continue
                        kind = (name if name in TABLES
                                else "inner delay" if "delay" in name else "inner slew")
                        share = abs(row[name] - value) / float(bound(value))
                        if share > worst[kind][0]:
                            worst[kind] = (share, f"{data['cell'].split('__')[-1]} "
                                                  f"{arc_name(job.arc)} {name} at "
                                                  f"{row['slew']:.4g} ns, {row['load']:.4g} pF")
        top = max(worst.values())
        lines.append(f"{label(steps):36s} {measured[k][1]:7.0f}  "
                     + "  ".join(f"{worst[kind][0]:15.4f}" for kind in KINDS)
                     + f"  {top[1]}")
    return "\n".join(lines)


KINDS = list(TABLES) + ["inner delay", "inner slew"]
