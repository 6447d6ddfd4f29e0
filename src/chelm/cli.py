# ----------------------------------------------------------------------------
# cli.py  The chelm command
# ----------------------------------------------------------------------------
import argparse
import json
import sys
import time
from pathlib import Path

from .kit import Kit, KitError

CORNER = "tt_025C_1v80"


def read_cells(path: Path, every: bool = False) -> list[str]:
    """Cells of a list file; the second column says built or pending."""
    if not Path(path).is_file():
        raise KitError(f"cell list {path} is missing")
    cells = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in ("built", "pending"):
            raise KitError(f"{path}:{number}: expected 'CELL built' or 'CELL pending'")
        if every or words[1] == "built":
            cells.append(words[0])
    return cells


def load_discovery(build: Path, cell: str) -> dict:
    path = build / "discover" / f"{cell}.json"
    if not path.is_file():
        raise KitError(f"{path} is missing; run chelm discover {cell} first")
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def command_discover(args, kit):
    from .discover import discover, format_report
    for cell in args.cells:
        data = discover(cell, args.build, kit)
        print(format_report(data))


def command_sample(args, kit):
    from .leakage import sample_leakage
    from .sample import sample_arcs, sample_devices
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    start = time.time()
    sample_devices(cells, args.corner, args.build, kit)
    if not args.grid:
        print(f"{'leakage':50s} {sample_leakage(cells, args.corner, args.build, kit)}")
    written = sample_arcs(cells, args.corner, args.build, kit, kind="grid" if args.grid else "arc")
    for name, path in written.items():
        print(f"{name:50s} {path}")
    print(f"sample: {time.time() - start:.0f} s")


def command_fit(args, kit):
    from .model import fit_cells
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    for line in fit_cells(cells, args.corner, args.build):
        print(line)


def command_lib(args, kit):
    from .library import write_library
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    for line in write_library(cells, args.corner, args.build, kit):
        print(line)


def command_merge(args, kit):
    from .liberty import merge
    from .pool import write_atomic
    write_atomic(Path(args.output), merge([Path(p) for p in args.files]))


def command_check(args, kit):
    from . import checks
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    failed = checks.run(args.name, cells, args.corner, args.build, kit, Path(args.pending))
    sys.exit(1 if failed else 0)


def command_report(args, kit):
    from .report import report_arcs
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    print(report_arcs(cells, args.corner, args.build, kit), end="")


def command_study(args, kit):
    from .study import study
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    print(study(cells, args.corner, args.build))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chelm", description="cell characteriser")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("discover", help="function, arcs, stacks and leakage states")
    p.add_argument("cells", nargs="+")
    p.set_defaults(run=command_discover)

    for name, run, text in (("sample", command_sample, "device sweeps and arc decks"),
                            ("fit", command_fit, "device and arc models"),
                            ("lib", command_lib, "one Liberty file a cell"),
                            ("study", command_study, "model study on the grid decks")):
        p = sub.add_parser(name, help=text)
        p.add_argument("--cells", type=Path, default=Path("cells/lpflow6.txt"))
        p.add_argument("--corner", default=CORNER)
        if name == "sample":
            p.add_argument("--grid", action="store_true", help="grid decks of the model study")
        p.set_defaults(run=run)

    p = sub.add_parser("report", help="discovered arcs against the kit's Liberty")
    p.add_argument("name", choices=["arcs"])
    p.add_argument("--cells", type=Path, default=Path("cells/lpflow6.txt"))
    p.add_argument("--corner", default=CORNER)
    p.set_defaults(run=command_report)

    p = sub.add_parser("merge", help="merge cell libraries under one header")
    p.add_argument("output")
    p.add_argument("files", nargs="+")
    p.set_defaults(run=command_merge)

    p = sub.add_parser("check", help="the project's own checks")
    p.add_argument("name", choices=["capacitance", "leakage", "written"])
    p.add_argument("--cells", type=Path, default=Path("cells/lpflow6.txt"))
    p.add_argument("--corner", default=CORNER)
    p.add_argument("--pending", default="signoff/pending")
    p.set_defaults(run=command_check)

    args = parser.parse_args(argv)
    try:
        kit = Kit(args.kit)
        args.run(args, kit)
    except Exception as error:
        print(f"chelm: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
