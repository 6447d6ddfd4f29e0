# ----------------------------------------------------------------------------
# study.py  Model study: candidate forms on held-out and grid points
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from .fit import FORMS, TABLES, fit_arc
from .model import arc_physics, device_fit
from .pool import write_atomic
from .sample import arc_name, read_rows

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
