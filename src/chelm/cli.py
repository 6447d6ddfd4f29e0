# ----------------------------------------------------------------------------
# cli.py  The chelm command
# ----------------------------------------------------------------------------
import argparse
import json
import re
import signal
import sys
import time
from pathlib import Path

from .defaults import POINTS, REGRESSION, ROUNDS
from .kit import CORNERS, Kit, KitError, corner_of

CORNER = "tt_025C_1v80"
CELL_LISTS = Path("cells")


def read_cells(path: Path, every: bool = False) -> list[str]:
    """Cells of a list file; the second column says built or pending."""
    if not Path(path).is_file():
        raise KitError(f"cell list {path} is missing")
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise KitError(f"cell list {path} is not text: byte {error.start} cannot be read "
                       f"as {error.encoding}") from None
    cells, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in ("built", "pending"):
            raise KitError(f"{path}:{number}: expected 'CELL built' or 'CELL pending'")
        # a comma or other mark is refused rather than stripped, so that a list in
        # another format fails on its first line instead of being half read
        if not re.fullmatch(r"[A-Za-z0-9_]+", words[0]):
            raise KitError(f"{path}:{number}: '{words[0]}' is not a cell name; the columns "
                           "are separated by blanks, as in 'CELL built'")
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


def corner_name(text: str) -> str:
    try:
        corner_of(text)
    except KitError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def starting_points(text: str) -> int:
    from .points import sobol_points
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
    from .lowpower import read_isolation
    isolation = read_isolation(args.isolation)
    for cell in args.cells:
        data = discover(cell, args.build, kit, isolation)
        print(format_report(data))


def judge_text(entry: dict) -> str:
    """The worst judge of a round record: none before the first round, unscored where
    the fit before it wrote no table."""
    if not entry.get("judged"):
        return "-"
    if entry["judge_worst"] is None:
        return "unscored"
    return f"{entry['judge_worst']:.2f}"


def command_sample(args, kit):
    from . import spice
    from .capacitance import sample_pin_capacitance
    from .leakage import sample_leakage
    from .model import fit_devices
    from .pin_energy import sample_pin_energy
    from .sample import sample_arcs, sample_devices
    from .constraints import ConstraintSearch, SearchPool
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    pool = spice.Pool(args.build, kit, args.corner)
    start = time.time()
    # the latches' constraint searches ride along from the first simulations on
    if not args.grid:
        pool = SearchPool(pool, [ConstraintSearch(data, args.corner, kit, jobs=pool.jobs)
                                 for data in cells if data.get("latch")])

    sample_devices(cells, args.corner, args.build, kit, pool=pool)
    fit_devices(args.corner, args.build)
    if not args.grid:
        print(f"{'leakage':50s} {sample_leakage(cells, args.corner, args.build, kit, pool=pool)}")
        for line in sample_pin_energy(cells, args.corner, args.build, kit, pool=pool):
            print(line)
        for line in sample_pin_capacitance(cells, args.corner, args.build, kit, pool=pool):
            print(line)
    report = sample_arcs(cells, args.corner, args.build, kit,
                         kind="grid" if args.grid else "arc", pool=pool, count=args.n,
                         regression=args.regression, noise=not args.grid,
                         rounds=0 if args.grid else args.rounds)
    for name, path in report["written"].items():
        print(f"{name:50s} {path}")
    if not args.grid:
        for path in pool.finish(args.build):
            print(f"{'constraints':50s} {path}")
    print(f"transients an arc at {args.corner} (a copy of the cell for each edge of each point):")
    for name, count in report["transients"].items():
        print(f"  {name:50s} {count['total']:3d} = {count['start']} start + {count['rounds']} "
              f"rounds + {count['held_out']} held-out + {count['regression']} regression + "
              f"{count['noise']} noise")
    if "rounds" in report:
        print(f"rounds at {args.corner}: rounds used, then after each fit the fitted points, "
              "the worst judge of the round against the tables before it (share of the bound), "
              "the stop ratio, the cross-validated worst (recorded only) and the decision")
        for cell, arcs in report["rounds"].items():
            for arc, entries in arcs.items():
                print(f"  {cell + ':' + arc:50s} {entries[-1]['round']} used: " + "; ".join(
                    f"{e['fitted']} {judge_text(e)} {e['stop_ratio']:.2f} "
                    f"{e['cross_validated_worst']:.2f} {e['decision']}" for e in entries))
    use = report["window"]
    print(f"settle windows at {args.corner}: the fullest is {use['copy']}, whose {use['node']} "
          f"settled after {use['share']:.2f} of its window ({use['taus']:.2f} Elmore time "
          "constants after its ramp)")
    if "noise" in report:
        print(f"noise floor at {args.corner}, the spread of two points of each arc run at the "
              "arc's step and at half the step, in ps or, for energy, fJ (share of the bound "
              "at that point):")
        for cell, arcs in report["noise"].items():
            for arc, tables in arcs.items():
                worst = max(v["ns"] for v in tables.values() if "ns" in v) * 1e3
                print(f"  {cell + ':' + arc:50s} "
                      + " ".join(f"{t} {v.get('ns', v.get('value')) * 1e3:.3f} "
                                 f"({v['share']:.4f})" for t, v in tables.items())
                      + f"  largest {worst:.3f} ps, {worst / 2:.3f} of 2 ps")
    for line in core_seconds(pool.tally(), args.corner):
        print(line)
    print(f"sample: {time.time() - start:.0f} s")


def core_seconds(tally: dict, corner: str) -> list[str]:
    """The table of ngspice core-seconds by kind of run."""
    lines = [f"ngspice core-seconds at {corner} by kind of run (each run carries its share "
             "of its session's model load; a cached run counts the run that made it):"]
    width = max([len(kind) for kind in tally] + [len("total")])
    total = 0.0
    for kind, entry in tally.items():
        seconds = entry["seconds"] + entry["cached_seconds"]
        total += seconds
        lines.append(f"  {kind:{width}s} {seconds:8.1f} s ({entry['ran']} "
                     f"run{'' if entry['ran'] == 1 else 's'} in {entry['sessions']} "
                     f"ngspice process{'' if entry['sessions'] == 1 else 'es'}, "
                     f"{entry['cached']} from the cache)")
    lines.append(f"  {'total':{width}s} {total:8.1f} s")
    return lines


def command_fit(args, kit):
    from .model import fit_cells
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    for line in fit_cells(cells, args.corner, args.build, kit):
        print(line)


def command_lib(args, kit):
    from .library import lib_folder, write_library
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    folder = lib_folder(args.build, args.corner, args.out)
    for line in write_library(cells, args.corner, args.build, kit, folder):
        print(line)


def command_merge(args, kit):
    from .liberty import merge
    from .spice import write_atomic
    write_atomic(Path(args.output), merge([Path(p) for p in args.files]))


def command_check(args, kit):
    from . import checks
    from .library import lib_folder
    folder = lib_folder(args.build, args.corner, args.lib)
    if args.name == "paths":
        # --cells names the cells built at the corner, whose paths must all be timed
        from .path_check import check_paths
        built = [kit.cell_name(cell) for cell in read_cells(args.cells)]
        sys.exit(1 if checks.report(args.name, check_paths(args.corner, args.build, kit,
                                                            folder, built=built)) else 0)
    if args.name == "synth":
        # the cells are those of the written library; any fault raises
        from .synth import check_synth
        check_synth(args.corner, args.build, folder)
        return
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    if args.name == "toggle":
        from .toggle import check_toggle
        failures = check_toggle(cells, args.corner, args.build, kit, folder, Path(args.pending))
        failed = checks.report(args.name, failures)
    elif args.name == "playback":
        from .playback import check_playback, report_lines
        failures, report = check_playback(cells, args.corner, args.build, kit)
        for line in report_lines(report):
            print(line)
        failed = checks.report(args.name, failures)
    elif args.name == "lowpower":
        from .lowpower_check import check_lowpower
        failures = check_lowpower(cells, args.corner, args.build, kit, folder,
                                  Path(args.pending))
        failed = checks.report(args.name, failures)
    else:
        failed = checks.run(args.name, cells, args.corner, args.build, kit, Path(args.pending),
                            folder)
    sys.exit(1 if failed else 0)


def command_report(args, kit):
    if args.name == "arcs":
        from .report import report_arcs
        cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
        print(report_arcs(cells, args.corner, args.build, kit), end="")
        return
    from .kit_report import report_kit, report_leakage, signoff_folder
    from .library import lib_folder
    cells = [kit.cell_name(c) for c in read_cells(args.cells)]
    library = lib_folder(args.build, args.corner, args.lib) / "chelm.lib"
    if args.name == "leakage":
        text, _, faults = report_leakage(cells, args.corner, args.build, kit, library,
                                         Path(args.pending))
    else:
        text, faults = report_kit(cells, args.corner, args.build, kit, library,
                                  Path(args.pending),
                                  args.signoff or signoff_folder(args.build, args.corner))
    print(text, end="")
    sys.exit(1 if faults else 0)


def command_study(args, kit):
    from .study import step_study, study
    cells = [load_discovery(args.build, kit.cell_name(c)) for c in read_cells(args.cells)]
    if args.steps:
        print(step_study(cells, args.corner, args.build, kit))
    else:
        print(study(cells, args.corner, args.build))


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="chelm", description="cell characteriser")
    top.add_argument("--build", type=Path, default=Path("build"))
    top.add_argument("--kit", default="sky130_fd_sc_hd")
    sub = top.add_subparsers(dest="command", required=True)

    def listed(p):
        p.add_argument("--cells", type=cell_list, default=CELL_LISTS / "lpflow6.txt",
                       help="cell list; a bare name is looked up in cells/")
        p.add_argument("--corner", type=corner_name, default=CORNER,
                       help=f"one of {', '.join(CORNERS)} ({CORNER})")

    p = sub.add_parser("discover", help="function, arcs, stacks, leakage states and "
                                        "low-power facts")
    p.add_argument("cells", nargs="+")
    p.add_argument("--isolation", type=cell_list, default=CELL_LISTS / "isolation.txt",
                   help="declared isolation enables, 'CELL PIN' a line; a bare name is "
                        "looked up in cells/")
    p.set_defaults(run=command_discover)

    p = sub.add_parser("sample", help="device sweeps, leakage and arc decks")
    listed(p)
    p.add_argument("--n", type=starting_points, default=POINTS,
                   help=f"starting sample of each arc, held-out points included ({POINTS})")
    p.add_argument("--regression", type=Path, default=REGRESSION,
                   help="committed regression points, simulated and never fitted")
    p.add_argument("--grid", action="store_true", help="grid decks of the model study")
    p.add_argument("--rounds", type=int, choices=range(0, ROUNDS + 1), default=ROUNDS,
                   help=f"most rounds of training points where the model is unsure ({ROUNDS})")
    p.set_defaults(run=command_sample)

    p = sub.add_parser("fit", help="device and arc models")
    listed(p)
    p.set_defaults(run=command_fit)

    p = sub.add_parser("lib", help="one Liberty file a cell")
    listed(p)
    p.add_argument("--out", type=Path, default=None,
                   help="folder of the libraries; each corner is written to OUT/CORNER "
                        "unless OUT ends in the corner's name (build/lib/CORNER)")
    p.set_defaults(run=command_lib)

    p = sub.add_parser("study", help="model study on the grid decks")
    listed(p)
    p.add_argument("--steps", action="store_true",
                   help="time step control of the arc decks against a fine reference")
    p.set_defaults(run=command_study)

    p = sub.add_parser("report", help="discovered arcs, or the written library, against the "
                                      "kit's Liberty")
    p.add_argument("name", choices=["arcs", "kit", "leakage"],
                   help="arcs: discovered arcs; leakage: written leakage states; kit: "
                        "delays and slews from signoff's last run, and leakage")
    listed(p)
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--lib", type=Path, default=None,
                   help="the --out given to chelm lib, read by the same rule "
                        "(build/lib/CORNER)")
    p.add_argument("--signoff", type=Path, default=None,
                   help="out folder of the signoff run that judged the library "
                        "(build/signoff/chelm-PROCESS)")
    p.set_defaults(run=command_report)

    p = sub.add_parser("merge", help="merge cell libraries under one header")
    p.add_argument("output")
    p.add_argument("files", nargs="+")
    p.set_defaults(run=command_merge)

    p = sub.add_parser("check", help="the project's own checks")
    p.add_argument("name", choices=["capacitance", "leakage", "lowpower", "paths", "playback",
                                    "synth", "toggle", "written"])
    listed(p)
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--lib", type=Path, default=None,
                   help="the --out given to chelm lib, read by the same rule "
                        "(build/lib/CORNER)")
    p.set_defaults(run=command_check)
    return top


def message(error: Exception) -> str:
    """What the user reads of an error. chelm's own errors, and those of files and
    values, carry their own words; any other is a fault of chelm and says its kind."""
    text = str(error)
    if isinstance(error, (ValueError, OSError)) or type(error).__module__.startswith("chelm."):
        return text or type(error).__name__
    return f"{text} (unexpected {type(error).__name__} in chelm)"


def interrupt(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    args = parser().parse_args(argv)
    # SIGTERM ends a run as Ctrl-C does, so that its ngspice processes are killed. A
    # job started in the background inherits SIGINT ignored, and Python then gives it
    # no handler, so SIGINT is taken explicitly too.
    previous = {}
    for number in (signal.SIGINT, signal.SIGTERM):
        try:
            previous[number] = signal.signal(number, interrupt)
        except ValueError:
            pass
    try:
        kit = Kit(args.kit)
        args.run(args, kit)
    except KeyboardInterrupt as stopped:
        print(f"chelm: {str(stopped) or 'interrupted'}", file=sys.stderr)
        return 130
    except Exception as error:
        print(f"chelm: {message(error)}", file=sys.stderr)
        return 2
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    return 0


if __name__ == "__main__":
    sys.exit(main())
