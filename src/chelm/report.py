# ----------------------------------------------------------------------------
# report.py  Discovered arcs against the kit's Liberty
# ----------------------------------------------------------------------------
from pathlib import Path

from .kit import KitLiberty
from .spice import write_atomic

FIELDS = ("timing_sense", "timing_type", "when")


def arc_differences(discovered: list[dict], kit_arcs: list[dict]) -> list[str]:
    """Every arc one side has and the other lacks, and every field that differs."""
    def key(arc):
        return (arc["pin"], arc["related_pin"], arc["timing_type"])

    ours = {key(a): a for a in discovered}
    theirs = {key(a): a for a in kit_arcs}
    lines = []
    for name in sorted(set(ours) | set(theirs)):
        label = f"{name[1]} to {name[0]} ({name[2]})"
        if name not in theirs:
            lines.append(f"{label}: discovered, not in the kit")
        elif name not in ours:
            lines.append(f"{label}: in the kit, not discovered")
        else:
            for field in FIELDS:
                mine, kit = ours[name].get(field, ""), theirs[name].get(field, "")
                if mine != kit:
                    lines.append(f"{label}: {field} is '{mine}' here and '{kit}' in the kit")
    return lines


def report_arcs(cells: list[dict], corner: str, build: Path, kit) -> str:
    liberty = KitLiberty(kit.liberty(corner))
    lines = [f"Discovered arcs against {liberty.path.name}", ""]
    for data in cells:
        differences = arc_differences(data["arcs"], liberty.arcs(data["cell"]))
        lines.append(f"{data['cell']}: {len(data['arcs'])} arcs, "
                     f"{len(differences)} differences")
        lines += [f"  {line}" for line in differences]
    text = "\n".join(lines) + "\n"
    write_atomic(Path(build) / corner / "reports" / "arcs.txt", text)
    return text
