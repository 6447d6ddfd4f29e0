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
CELL_LISTS = Path("cells")


def read_cells(path: Path, every: bool = False) -> list[str]:
    """Cells of a list file; the second column says built or pending."""
    if not Path(path).is_file():
        raise KitError(f"cell list {path} is missing")
    cells, seen = [], set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in ("built", "pending"):
            raise KitError(f"{path}:{number}: expected 'CELL built' or 'CELL pending'")
        if words[0] in seen:
            raise KitError(f"{path}:{number}: {words[0]} is listed twice")
        seen.add(words[0])
        if every or words[1] == "built":
            cells.append(words[0])
    return cells


def cell_list(text: str) -> Path:
    """A list named without a folder is one of the cell lists in cells/."""
    path = Path(text)
    return CELL_LISTS / path if len(path.parts) == 1 else path


def starting_points(text: str) -> int:
    from .sample import sobol_points
    try:
        count = int(text)
        sobol_points([0.01, 1.0], [0.001, 0.1], count=count)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"--n {text}: {error}") from None
    return count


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
    written = sample_arcs(cells, args.corner, args.build, kit, kind="grid" if args.grid else "arc",
                          count=args.n, regression=args.regression)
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
    for line in write_library(cells, args.corner, args.build, kit, args.out):
        print(line)


def command_merge(args, kit):
    from .liberty import merge
    from .pool import write_atomic
    write_atomic(Path(args.output), merge([Path(p) for p in args.files]))


def command_check(args, kit):
    from . import checks
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    failed = checks.run(args.name, cells, args.corner, args.build, kit, Path(args.pending),
                        args.lib)
    sys.exit(1 if failed else 0)


def command_report(args, kit):
    from .report import report_arcs
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    print(report_arcs(cells, args.corner, args.build, kit), end="")


def command_study(args, kit):
    from .study import study
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    print(study(cells, args.corner, args.build))


def parser() -> argparse.ArgumentParser:
    from .sample import POINTS, REGRESSION
    top = argparse.ArgumentParser(prog="chelm", description="cell characteriser")
    top.add_argument("--build", type=Path, default=Path("build"))
    top.add_argument("--kit", default="sky130_fd_sc_hd")
    sub = top.add_subparsers(dest="command", required=True)

    def listed(p):
        p.add_argument("--cells", type=cell_list, default=CELL_LISTS / "lpflow6.txt",
                       help="cell list; a bare name is looked up in cells/")
        p.add_argument("--corner", default=CORNER)

    p = sub.add_parser("discover", help="function, arcs, stacks and leakage states")
    p.add_argument("cells", nargs="+")
    p.set_defaults(run=command_discover)

    p = sub.add_parser("sample", help="device sweeps, leakage and arc decks")
    listed(p)
    p.add_argument("--n", type=starting_points, default=POINTS,
                   help=f"starting sample of each arc, held-out points included ({POINTS})")
    p.add_argument("--regression", type=Path, default=REGRESSION,
                   help="committed regression points, simulated and never fitted")
    p.add_argument("--grid", action="store_true", help="grid decks of the model study")
    p.set_defaults(run=command_sample)

    p = sub.add_parser("fit", help="device and arc models")
    listed(p)
    p.set_defaults(run=command_fit)

    p = sub.add_parser("lib", help="one Liberty file a cell")
    listed(p)
    p.add_argument("--out", type=Path, default=None,
                   help="folder that receives the Liberty files (build/lib/CORNER)")
    p.set_defaults(run=command_lib)

    p = sub.add_parser("study", help="model study on the grid decks")
    listed(p)
    p.set_defaults(run=command_study)

    p = sub.add_parser("report", help="discovered arcs against the kit's Liberty")
    p.add_argument("name", choices=["arcs"])
    listed(p)
    p.set_defaults(run=command_report)

    p = sub.add_parser("merge", help="merge cell libraries under one header")
    p.add_argument("output")
    p.add_argument("files", nargs="+")
    p.set_defaults(run=command_merge)

    p = sub.add_parser("check", help="the project's own checks")
    p.add_argument("name", choices=["capacitance", "leakage", "written"])
    listed(p)
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--lib", type=Path, default=None,
                   help="folder that chelm lib wrote (build/lib/CORNER)")
    p.set_defaults(run=command_check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit = Kit(args.kit)
        args.run(args, kit)
    except Exception as error:
        print(f"chelm: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
