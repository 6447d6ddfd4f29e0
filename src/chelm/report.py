# ----------------------------------------------------------------------------
# report.py  Discovered arcs against the kit's Liberty
# ----------------------------------------------------------------------------
from pathlib import Path

from .kit import KitLiberty
from .lowpower import attributes
from .spice import write_atomic
from .stages import DiscoveryError
from .toggle import ToggleError, same_function

FIELDS = ("timing_sense", "timing_type", "when")
LATCH_NAMES = ("IQ", "IQ_N")

# attributes compared with the kit's, by level
ATTRIBUTES = {
    "cell":    ("is_isolation_cell", "always_on"),
    "pins":    ("isolation_cell_enable_pin", "isolation_cell_data_pin",
                "power_down_function", "max_transition"),
    "pg_pins": ("pg_type", "related_bias_pin"),
}
LEVELS = {"cell": "cell", "pins": "pin", "pg_pins": "pg_pin"}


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


def _shown(value) -> str:
    if value is True:
        return "true"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def _same(name: str, mine, kit) -> bool:
    if name == "power_down_function":
        try:
            return same_function(str(mine), str(kit))
        except (ToggleError, DiscoveryError):
            return False
    if name == "max_transition":
        try:
            return abs(float(mine) - float(kit)) <= 1e-9 * abs(float(kit))
        except ValueError:
            return False
    return _shown(mine) == _shown(kit)


def attribute_differences(ours: dict, kit: dict) -> list[str]:
    """Every compared attribute that one side writes and the other lacks or writes
    otherwise, cell by cell, pin by pin. A flag written false counts as absent, and
    power_down_function is compared as a Boolean function of the pg pins."""
    lines = []
    for level, names in ATTRIBUTES.items():
        if level == "cell":
            pairs = [("", ours["cell"], kit["cell"])]
        else:
            pairs = [(f" {key}", ours[level].get(key), kit[level].get(key))
                     for key in sorted(set(ours[level]) | set(kit[level]))]
        for key, mine, theirs in pairs:
            label = f"{LEVELS[level]}{key}"
            if mine is None or theirs is None:
                lines.append(f"{label}: {'written here' if theirs is None else 'in the kit'}"
                             f", not {'in the kit' if theirs is None else 'written here'}")
                continue
            theirs = {k: v for k, v in theirs.items() if str(v).lower() != "false"}
            for name in names:
                if name not in mine and name not in theirs:
                    continue
                if name not in theirs:
                    lines.append(f"{label} {name}: '{_shown(mine[name])}' here, none in the kit")
                elif name not in mine:
                    lines.append(f"{label} {name}: none here, '{theirs[name]}' in the kit")
                elif not _same(name, mine[name], theirs[name]):
                    lines.append(f"{label} {name}: '{_shown(mine[name])}' here, "
                                 f"'{theirs[name]}' in the kit")
    return lines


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
    limit = liberty.number("default_max_transition")
    lines = [f"Discovered arcs and attributes against {liberty.path.name}", ""]
    for data in cells:
        groups = discovered_groups(data)
        differences = (latch_differences(data.get("latch"), liberty.latch(data["cell"]))
                       + arc_differences(groups, liberty.arcs(data["cell"])))
        written = attribute_differences(attributes(data, limit),
                                        liberty.attributes(data["cell"], ATTRIBUTES))
        constraints = len(groups) - len(data["arcs"])
        lines.append(f"{data['cell']}: {len(data['arcs'])} arcs"
                     + (f", {constraints} constraints" if constraints else "")
                     + f", {len(differences)} differences, {len(written)} attribute "
                     f"difference{'' if len(written) == 1 else 's'}")
        lines += [f"  {line}" for line in differences + written]
    text = "\n".join(lines) + "\n"
    write_atomic(Path(build) / corner / "reports" / "arcs.txt", text)
    return text
