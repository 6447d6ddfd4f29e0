#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# parasitics.py  Plain netlists with and without junctions, GIDL and gate leakage
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from chelm.cli import cell_list, load_discovery, read_cells
from chelm.kit import Kit, KitError, KitLiberty, corner_of
from chelm.kit_report import same_when
from chelm.leakage import leak_deck, leak_results
from chelm.model import arc_physics, device_fit
from chelm.netlist import read_subckt
from chelm.points import Point
from chelm.records import arc_name
from chelm.spice import Pool, SimulationError
from chelm.spice.arc import STEPS, Job, arc_plan, collect, drive

# Contacted diffusion beyond the gate of an unshared source or drain in the hd cells,
# in um. Every terminal is given it, although a shared diffusion is about half as
# long, so the junction figures are an upper estimate.
DIFFUSION = 0.265

# Model card changes of each variant
SWITCHES = {
    "gidl_off": [(r"\b(agidl|agisl)\s*=\s*[-+0-9.eE]+", r"\1 = 0")],
    "gate_on":  [(r"\b(igcmod|igbmod)\s*=\s*0\b", r"\1 = 1")],
}
VARIANTS = ["plain", "junctions", "gidl_off", "gate_on"]


def junction_netlist(source: Path, cell: str, target: Path) -> Path:
    """A copy of the cell's netlist whose devices carry ad, as, pd and ps from their
    widths, written in the kit's scale of 1 um."""
    widths = {device.name: device.w for device in read_subckt(source, cell).devices}
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0] in widths:
            w = widths.pop(words[0])
            area, perimeter = w * DIFFUSION, 2 * (w + DIFFUSION)
            line += f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
        lines.append(line)
    if widths:
        raise KitError(f"{source}: devices {sorted(widths)} were not found on a line")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def section_copy(kit: Kit, corner: str, variant: str, folder: Path) -> Path:
    """The corner's model section as one file of includes, each file that holds a
    switched parameter replaced by a changed copy."""
    folder = folder.resolve()
    section = kit.section(corner)
    text = kit.models.read_text()
    found = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text, re.M | re.S)
    if not found:
        raise KitError(f"{kit.models} has no section {section}")
    lines, changed = [], 0
    for line in found.group(1).splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".inc"):
            path = (kit.models.parent / words[1].strip("'\"")).resolve()
            content = path.read_text(errors="replace")
            edited = content
            for pattern, replacement in SWITCHES[variant]:
                edited = re.sub(pattern, replacement, edited, flags=re.I)
            if edited != content:
                path = folder / path.name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(edited)
                changed += 1
            line = f'.include "{path}"'
        lines.append(line)
    if not changed:
        raise KitError(f"no model file of section {section} holds the parameters of {variant}")
    target = folder / f"section_{section}.spice"
    target.write_text("\n".join(lines) + "\n")
    return target


def netlist_copies(cells: list[dict], variant: str, folder: Path) -> list[dict]:
    """Discovery data whose netlists are the variant's copies under folder/netlists."""
    copies = []
    for data in cells:
        source = Path(data["netlist"])
        target = folder / "netlists" / source.name
        if variant == "junctions":
            junction_netlist(source, data["cell"], target)
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(source.read_text())
        copies.append(dict(data, netlist=str(target)))
    return copies


def variant_delays(data: dict, corner: str, kit: Kit, variant: str, build: Path,
                   fits: dict) -> list[dict]:
    """Delay and slew of each combinational arc at the kit's first grid point and at
    the middle of its grid, with the kit's values there."""
    folder = build / variant
    data, = netlist_copies([data], variant, folder)
    liberty = KitLiberty(kit.liberty(corner))
    plans = []
    for arc in data["arcs"]:
        if arc["timing_type"] != "combinational":
            continue
        slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
        picked = [(0, 0), (len(slews) // 2, len(loads) // 2)]
        job = Job(arc, [Point(slews[i], loads[j], "study") for i, j in picked],
                  drive(arc_physics(data, arc, fits)), data.get("latch"))
        plans.append((arc, picked, arc_plan(f"parasitics-{data['cell']}-{arc_name(arc)}",
                                            data["cell"], Path(data["netlist"]), job, corner,
                                            kit, liberty.header, ["study"] * len(picked),
                                            [STEPS] * len(picked))))
    results = Pool(folder, kit, corner, jobs=1).run([plan.session for _, _, plan in plans])
    found = []
    for arc, picked, plan in plans:
        for (i, j), row in zip(picked, collect(plan, results, corner_of(corner)["vdd"])):
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                kit_rows = liberty.table(data["cell"], arc["related_pin"], arc["pin"], table)[2]
                found.append({"arc": arc_name(arc), "table": table, "slew": row["slew"],
                              "load": row["load"], "ns": row[table], "kit_ns": kit_rows[i][j]})
    return found


def variant_leakage(cells: list[dict], corner: str, kit: Kit, variant: str, build: Path,
                    temp: float | None) -> dict:
    """Power in nW of every state of every cell, by cell and when."""
    folder = build / variant
    deck, plan = leak_deck(netlist_copies(cells, variant, folder), corner, kit)
    if variant in SWITCHES:
        library = f'.lib "{kit.models}" {kit.section(corner)}'
        if library not in deck.circuit:
            raise KitError(f"the leak deck does not load its models by '{library}'")
        deck.circuit = deck.circuit.replace(
            library, f'.include "{section_copy(kit, corner, variant, folder / "models")}"')
    if temp is not None:
        deck.circuit = re.sub(r"^\.temp .*$", f".temp {temp:g}", deck.circuit, flags=re.M)
    result = Pool(folder, kit, corner, jobs=1).run([deck])[deck.name]
    states = leak_results(result, plan, corner)["states"]
    return {cell: {entry["when"]: entry["power_nw"] for entry in entries}
            for cell, entries in states.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="leakage of the plain netlists with "
                                                 "junction areas, without GIDL and with "
                                                 "gate leakage, or the delays of one cell "
                                                 "with junction areas")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", type=cell_list, default=cell_list("corner_sample.txt"))
    parser.add_argument("--build", type=Path, default=Path("build"),
                        help="build folder of chelm discover")
    parser.add_argument("--out", type=Path, default=Path("build/parasitics"))
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature instead of the corner's")
    parser.add_argument("--kit-corner", default=None,
                        help="kit Liberty whose values are shown (the corner's)")
    parser.add_argument("--delay", default=None, metavar="CELL",
                        help="delays and slews of this cell's combinational arcs instead")
    args = parser.parse_args(argv)
    kit = Kit()
    corner_of(args.corner)
    out = args.out / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C")

    if args.delay:
        data = load_discovery(args.build, kit.cell_name(args.delay))
        fits = device_fit(args.corner, args.build)
        rows = {variant: variant_delays(data, args.corner, kit, variant, out / "delay", fits)
                for variant in ("plain", "junctions")}
        print(f"{data['cell']} at {args.corner}: ps, and the change that junction areas from "
              "the widths make")
        print(f"{'arc':8s} {'table':16s} {'slew ns':>9s} {'load pF':>9s} {'plain':>9s} "
              f"{'junctions':>9s} {'change':>8s} {'kit':>9s} {'kit/plain':>9s}")
        for plain, junctions in zip(rows["plain"], rows["junctions"]):
            print(f"{plain['arc']:8s} {plain['table']:16s} {plain['slew']:9.4g} "
                  f"{plain['load']:9.4g} {plain['ns'] * 1e3:9.4g} {junctions['ns'] * 1e3:9.4g} "
                  f"{100 * (junctions['ns'] / plain['ns'] - 1):+7.1f}% "
                  f"{plain['kit_ns'] * 1e3:9.4g} {plain['kit_ns'] / plain['ns']:9.4g}")
        return 0

    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    found, refused = {}, {}
    for variant in VARIANTS:
        try:
            found[variant] = variant_leakage(cells, args.corner, kit, variant, out, args.temp)
        except SimulationError as error:
            refused[variant] = str(error).splitlines()[0]
    if "plain" not in found:
        print(f"the plain netlists did not run: {refused['plain']}", file=sys.stderr)
        return 1

    liberty = KitLiberty(kit.liberty(args.kit_corner or args.corner))
    shown = [variant for variant in VARIANTS if variant in found]
    temp = args.temp if args.temp is not None else corner_of(args.corner)["temp"]
    print(f"leakage in pW at {args.corner} models, {temp:g} C, against {liberty.path.name}")
    print(f"{'cell':38s} {'when':16s} " + " ".join(f"{v:>10s}" for v in shown)
          + f" {'kit':>10s} {'kit/plain':>10s}")
    for data in cells:
        cell = data["cell"]
        kit_states = dict(liberty.leakage(cell))
        for when, plain in found["plain"][cell].items():
            pins = data["inputs"] + data["outputs"]
            kit_value = next((value for text, value in kit_states.items()
                              if same_when(text, when, pins)), None)
            row = " ".join(f"{found[v][cell][when] * 1e3:10.4g}" for v in shown)
            ratio = f"{kit_value / plain:10.4g}" if kit_value else f"{'-':>10s}"
            kit_text = f"{kit_value * 1e3:10.4g}" if kit_value else f"{'-':>10s}"
            print(f"{cell.removeprefix(kit.name + '__'):38s} {when:16s} {row} {kit_text} {ratio}")
    for variant, reason in refused.items():
        print(f"{variant}: ngspice refused the run: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
