# ----------------------------------------------------------------------------
# report.py  Discovered arcs against the kit's Liberty
# ----------------------------------------------------------------------------
from pathlib import Path

from .kit import KitLiberty
from .spice import write_atomic

FIELDS = ("timing_sense", "timing_type", "when")
LATCH_NAMES = ("IQ", "IQ_N")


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


def latch_differences(discovered: dict | None, kit_latch: dict | None) -> list[str]:
    """The latch group where one side has it and the other lacks it, and each of its
    fields that differs. The state names are chelm's own (IQ, IQ_N) and compared too."""
    if not discovered and not kit_latch:
        return []
    if not kit_latch:
        return ["latch group: discovered, not in the kit"]
    if not discovered:
        return ["latch group: in the kit, not discovered"]
    ours = {"names": list(LATCH_NAMES), "data_in": discovered["data_in"],
            "enable": discovered["enable"]}
    return [f"latch group: {field} is '{ours[field]}' here and '{kit_latch[field]}' in the kit"
            for field in ("names", "data_in", "enable") if ours[field] != kit_latch[field]]


def discovered_groups(data: dict) -> list[dict]:
    """The arcs of a cell and, for a latch, its constraint groups, in the fields that
    the kit's timing groups carry."""
    groups = list(data["arcs"])
    for constraint in (data.get("latch") or {}).get("constraints", []):
        groups.append({"pin": constraint["pin"], "related_pin": constraint["related_pin"],
                       "timing_sense": "", "timing_type": constraint["timing_type"],
                       "when": ""})
    return groups


def report_arcs(cells: list[dict], corner: str, build: Path, kit) -> str:
    liberty = KitLiberty(kit.liberty(corner))
    lines = [f"Discovered arcs against {liberty.path.name}", ""]
    for data in cells:
        groups = discovered_groups(data)
        differences = (latch_differences(data.get("latch"), liberty.latch(data["cell"]))
                       + arc_differences(groups, liberty.arcs(data["cell"])))
        constraints = len(groups) - len(data["arcs"])
        lines.append(f"{data['cell']}: {len(data['arcs'])} arcs"
                     + (f", {constraints} constraints" if constraints else "")
                     + f", {len(differences)} differences")
        lines += [f"  {line}" for line in differences]
    text = "\n".join(lines) + "\n"
    write_atomic(Path(build) / corner / "reports" / "arcs.txt", text)
    return text
