# ----------------------------------------------------------------------------
# kit_report.py  Written tables and leakage against the kit's
# ----------------------------------------------------------------------------
import csv
import hashlib
import json
import math
import re
from itertools import product
from pathlib import Path

import numpy as np

from .checks import CheckError, _read_library, corner_row, pending_rows
from .kit import KitLiberty, corner_of
from .leakage import LeakageError, _load, _samples
from .liberty import _text, _unit
from .spice import write_atomic
from .toggle import ToggleError, evaluate, names_of, parse_when

BOUND_PERCENT = 40.0

# signoff's models/reference.CORNER.csv
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KINDS = {"cell_rise": "delay", "cell_fall": "delay",
         "rise_transition": "slew", "fall_transition": "slew",
         "rise_constraint": "constraint", "fall_constraint": "constraint"}

# Histogram bins of signed error in percent, open at both ends. The leakage bins
# are uneven, because the kit's values lie up to four decades from ours.
TABLE_EDGES   = list(range(-50, 55, 5))
SECTION_EDGES = list(range(-50, 60, 10))
LEAKAGE_EDGES = [-99.9, -99.0, -90.0, -40.0, 0.0, 40.0, 900.0, 9900.0]

ROW_FIGURES = re.compile(r"^(\d+(?:\.\d+)?)% against the kit, (\d+(?:\.\d+)?)% against "
                         r"its direct run; \S")


class KitReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def median(values, what: str) -> float:
    if len(values) == 0:
        raise KitReportError(f"no {what} to take a median of")
    return float(np.median(values))


def figure(value: float) -> str:
    """Four significant digits and never an exponent (99.97, 1234, 0.5000)."""
    if value == 0 or not math.isfinite(value):
        return f"{value:.3f}"
    return f"{value:.{max(0, 3 - math.floor(math.log10(abs(value))))}f}"


def histogram(values, edges) -> list[tuple[str, int]]:
    """(label, count) of every bin, an open bin below the first edge and above the last.
    A value on an edge counts in the bin above it."""
    values = np.asarray(values, float)
    bins = [-math.inf] + list(edges) + [math.inf]
    rows = []
    for low, high in zip(bins[:-1], bins[1:]):
        count = int(np.sum((values >= low) & (values < high)))
        if low == -math.inf:
            label = f"below {high:+g}%"
        elif high == math.inf:
            label = f"{low:+g}% and above"
        else:
            label = f"{low:+g}% to {high:+g}%"
        rows.append((label, count))
    return rows


def histogram_lines(values, edges) -> list[str]:
    rows = histogram(values, edges)
    width = max(len(label) for label, _ in rows)
    return [f"  {label:>{width}s} {count:6d} {'#' * math.ceil(60 * count / max(1, len(values)))}"
            for label, count in rows]


def summary(errors) -> dict:
    """Count, median signed error and median |error| of fractional errors, in percent."""
    errors = np.asarray(errors, float)
    return {"count": len(errors), "signed": 100 * median(errors, "errors"),
            "absolute": 100 * median(np.abs(errors), "errors")}


# ----------------------------------------------------------------------------
# Signoff's files
# ----------------------------------------------------------------------------
def signoff_folder(build: Path, corner: str) -> Path:
    """The out folder of the CI set's signoff run of a corner (signoff/tt/chelm.toml
    is named chelm-tt)."""
    return Path(build) / "signoff" / f"chelm-{corner_of(corner)['process']}"


def read_reference(path: Path) -> list[dict]:
    """Every entry of reference.CORNER.csv with its kind and signed error against the
    kit, (own - kit) / kit."""
    path = Path(path)
    if not path.is_file():
        raise KitReportError(f"{path} is missing; run signoff first")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitReportError(f"{path} cannot be read: {error}") from None
    reader = csv.reader(lines)
    header = next(reader, None) or []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise KitReportError(f"{path} has no column {', '.join(missing)}")
    entries = []
    for number, row in enumerate(reader, 2):
        if len(row) != len(header):
            raise KitReportError(f"{path}:{number}: {len(row)} fields, the header has "
                                 f"{len(header)}")
        entry = dict(zip(header, row))
        if entry["table"] not in KINDS:
            raise KitReportError(f"{path}:{number}: table '{entry['table']}' is no delay, "
                                 "slew or constraint table")
        try:
            own, kit = float(entry["own_ps"]), float(entry["kit_ps"])
        except ValueError:
            raise KitReportError(f"{path}:{number}: own_ps '{entry['own_ps']}' or kit_ps "
                                 f"'{entry['kit_ps']}' is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
            raise KitReportError(f"{path}:{number}: own_ps {own} or kit_ps {kit} is not "
                                 "finite, or the kit's value is zero")
        entries.append({"cell": entry["cell"], "arc": entry["arc"], "table": entry["table"],
                        "kind": KINDS[entry["table"]], "own_ps": own, "kit_ps": kit,
                        "error": (own - kit) / abs(kit)})
    if not any(entry["kind"] in ("delay", "slew") for entry in entries):
        raise KitReportError(f"{path} holds no delay or slew entry")
    return entries


def read_signoff_report(path: Path, corner: str) -> dict:
    """Name, verdict, inputs, the kit median figure of the corner and the arcs items
    of the corner that carry table_ps and ngspice_ps."""
    path = Path(path)
    if not path.is_file():
        raise KitReportError(f"{path} is missing; run signoff first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitReportError(f"{path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise KitReportError(f"{path} holds no report")
    for key in ("name", "verdict", "version", "figures", "checks", "inputs"):
        if key not in data:
            raise KitReportError(f"{path} has no {key}")
    for check in ("arcs", "reference"):
        if not isinstance(data["checks"].get(check), dict) or \
                not isinstance(data["checks"][check].get("items"), list):
            raise KitReportError(f"{path} has no {check} check with items")
    prefix = f"kit_median_error_{corner}_"
    medians = {name[len(prefix):-len("_pct")]: value for name, value in data["figures"].items()
               if name.startswith(prefix) and name.endswith("_pct")
               and name != f"{prefix}constraints_pct"}
    if len(medians) != 1:
        raise KitReportError(f"{path} has {len(medians)} figures {prefix}KIND_pct, not one "
                             "(plain or extracted)")
    items = []
    for item in data["checks"]["arcs"]["items"]:
        if not isinstance(item, dict) or "table_ps" not in item:
            continue
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 3 or parts[1] != corner:
            continue
        if parts[2] not in ("delay", "slew") or "ngspice_ps" not in item:
            raise KitReportError(f"{path}: arcs item {item.get('name')} is no delay or slew "
                                 "item with ngspice_ps")
        items.append({"name": item["name"], "kind": parts[2], "status": item.get("status"),
                      "table_ps": float(item["table_ps"]),
                      "ngspice_ps": [float(v) for v in item["ngspice_ps"]]})
    if not items:
        raise KitReportError(f"{path} has no arcs item of {corner} with table_ps")
    (kind, value), = medians.items()
    return {"path": path, "name": data["name"], "verdict": data["verdict"],
            "version": data["version"], "inputs": data["inputs"], "median_kind": kind,
            "median_pct": float(value), "items": items}


def ngspice_error(item: dict) -> float | None:
    """Signed error of the table against signoff's ngspice: against the nearer end of
    the span of the states it simulated, zero inside it; None where nothing crossed."""
    measured = item["ngspice_ps"]
    if not measured:
        return None
    low, high = min(measured), max(measured)
    table = item["table_ps"]
    if table < low:
        return (table - low) / abs(low)
    if table > high:
        return (table - high) / abs(high)
    return 0.0


def library_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_same_library(report: dict, library: Path):
    """The library read here must be the one signoff judged."""
    keys = [key for key in report["inputs"] if Path(key).resolve() == Path(library).resolve()]
    if not keys:
        raise KitReportError(f"{report['path']} lists no input {library}, so its run did not "
                             "judge this library")
    if report["inputs"][keys[0]] != library_digest(library):
        raise KitReportError(f"{library} has changed since the signoff run of "
                             f"{report['path']}")


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
def same_when(first: str, second: str, pins: list[str]) -> bool:
    """Whether two when expressions take the same value under every assignment of the
    cell's pins; a name that is no pin is an error."""
    try:
        trees = [parse_when(first), parse_when(second)]
    except ToggleError as error:
        raise KitReportError(f"when {error}") from None
    unknown = sorted((names_of(trees[0]) | names_of(trees[1])) - set(pins))
    if unknown:
        raise KitReportError(f"when '{first}' or '{second}' names {', '.join(unknown)}, "
                             f"which is no pin of the cell ({', '.join(pins)})")
    for levels in product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        if evaluate(trees[0], values) != evaluate(trees[1], values):
            return False
    return True


def cell_pins(group) -> list[str]:
    """Signal pins of a written cell and the state names of its latch."""
    pins = [_text(pin.args[0]) for pin in group.get_groups("pin")]
    for latch in group.get_groups("latch"):
        pins += [_text(name) for name in latch.args]
    return sorted(set(pins))


def written_leakage(group, cell: str) -> list[tuple[str, float]]:
    found = []
    for power in group.get_groups("leakage_power"):
        when, value = power["when"], power["value"]
        if when is None or value is None:
            raise KitReportError(f"{cell}: a written leakage_power group has no when or value")
        found.append((_text(when), float(value)))
    return found


def kit_match(cell: str, when: str, kit_states: list, pins: list[str]) -> tuple[str, float]:
    matches = [(text, value) for text, value in kit_states if same_when(when, text, pins)]
    if len(matches) != 1:
        raise KitReportError(f"{cell}: {len(matches)} kit leakage states take the value of "
                             f"when '{when}', not one (the kit has "
                             f"{', '.join(text for text, _ in kit_states)})")
    return matches[0]


def compare_leakage(cells: dict, kit_states: dict, direct: dict) -> list[dict]:
    """One row a written leakage state: cells maps a cell to its written Liberty group,
    kit_states a cell to the kit's (when, value), direct a cell to its direct runs."""
    rows = []
    for cell, group in cells.items():
        pins = cell_pins(group)
        measured = {entry["when"]: entry["power_nw"] for entry in direct.get(cell, [])
                    if isinstance(entry, dict)}
        for when, value in written_leakage(group, cell):
            kit_when, kit_value = kit_match(cell, when, kit_states[cell], pins)
            if kit_value <= 0:
                raise KitReportError(f"{cell}: the kit's leakage of '{kit_when}' is "
                                     f"{kit_value}, no power to compare with")
            if when not in measured or not measured[when] > 0:
                raise KitReportError(f"{cell}: no direct leakage run of '{when}'")
            error = (value - kit_value) / kit_value
            rows.append({"cell": cell, "when": when, "nw": value, "kit_when": kit_when,
                         "kit_nw": kit_value, "error": error, "percent": 100 * abs(error),
                         "outside": 100 * abs(error) > BOUND_PERCENT,
                         "direct_nw": measured[when],
                         "direct_percent": 100 * abs(value - measured[when]) / measured[when]})
    return rows


def row_key(cell: str, corner: str, when: str) -> str:
    return f"leakage:{cell}/{corner}/{when}"


def row_text(row: dict) -> str:
    return (f"{figure(row['percent'])}% against the kit, {figure(row['direct_percent'])}% "
            "against its direct run")


def _agrees(text: str, value: float) -> bool:
    """Whether a written figure is the value to the digits it is written with."""
    decimals = len(text.partition(".")[2])
    return abs(float(text) - value) <= 0.5 * 10 ** -decimals * (1 + 1e-9)


def pending_faults(rows: list[dict], corner: str, pending: dict) -> list[str]:
    """Every state outside the bound must stand in the pending list with its two errors,
    and no row of this corner and of a compared cell may name a state within the bound
    or no written state. Rows of other cells are left alone, because CI builds fewer
    cells at some corners than make all."""
    faults = []
    compared = {row["cell"] for row in rows}
    keys = {row_key(row["cell"], corner, row["when"]): row for row in rows}
    for key, row in keys.items():
        if row["outside"] and key not in pending:
            faults.append(f"{key}: {figure(row['percent'])}% off the kit and not pending; "
                          f"the row would be '{key}  {row_text(row)}; REASON'")
        elif not row["outside"] and key in pending:
            faults.append(f"{key}: within {BOUND_PERCENT:g}% of the kit "
                          f"({figure(row['percent'])}%) but still pending")
        elif row["outside"]:
            found = ROW_FIGURES.match(pending[key])
            if not found:
                faults.append(f"{key}: the pending row does not begin 'NN% against the kit, "
                              "MM% against its direct run; reason'")
            elif not (_agrees(found.group(1), row["percent"])
                      and _agrees(found.group(2), row["direct_percent"])):
                faults.append(f"{key}: the pending row gives {found.group(1)}% and "
                              f"{found.group(2)}%, measured {row_text(row)}")
    for key in pending:
        parts = key.removeprefix("leakage:").split("/")
        if key.startswith("leakage:") and len(parts) >= 2 and parts[1] == corner \
                and parts[0] in compared and key not in keys:
            faults.append(f"{key}: pending, but no written leakage state of {corner} has "
                          "this key")
    return faults


# ----------------------------------------------------------------------------
# Inputs of the leakage part
# ----------------------------------------------------------------------------
def leakage_inputs(cells: list[str], corner: str, build: Path, kit, library: Path) -> tuple:
    """The written groups, kit states and direct runs of the listed cells that the
    library holds, and the listed cells it lacks."""
    try:
        written = _read_library(library)
    except CheckError as error:
        raise KitReportError(str(error)) from None
    liberty = KitLiberty(kit.liberty(corner))
    header = re.search(r'leakage_power_unit\s*:\s*"?([^";]+)', Path(library).read_text())
    if not header or _unit(header.group(1)) != _unit(liberty.header["leakage_power_unit"]):
        raise KitReportError(f"{library} gives leakage_power_unit "
                             f"{header.group(1) if header else 'nowhere'}, the kit "
                             f"{liberty.header['leakage_power_unit']}")
    try:
        sampled = _load(_samples(build, corner), "sample")
    except LeakageError as error:
        raise KitReportError(str(error)) from None
    if not isinstance(sampled.get("states"), dict):
        raise KitReportError(f"{_samples(build, corner)} has no states")
    held = {cell: written[cell] for cell in cells if cell in written}
    return (held, {cell: liberty.leakage(cell) for cell in held},
            {cell: sampled["states"].get(cell, []) for cell in held},
            [cell for cell in cells if cell not in written], liberty.path.name)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def leakage_lines(rows: list[dict], corner: str, kit_name: str, lacking: list[str]) -> list[str]:
    lines = [f"Leakage against {kit_name} at {corner}: signed error (ours - kit) / kit, "
             f"bound {BOUND_PERCENT:g}%; direct is chelm's own operating point run", ""]
    width = max([len(row["cell"]) for row in rows] + [4])
    lines.append(f"{'cell':{width}s} {'when':16s} {'kit when':16s} {'ours nW':>11s} "
                 f"{'kit nW':>11s} {'error':>9s} {'direct nW':>11s} {'vs direct':>9s}")
    for row in rows:
        lines.append(f"{row['cell']:{width}s} {row['when']:16s} {row['kit_when']:16s} "
                     f"{row['nw']:11.5g} {row['kit_nw']:11.5g} {100 * row['error']:+8.4g}% "
                     f"{row['direct_nw']:11.5g} {row['direct_percent']:8.3g}%"
                     + ("  outside" if row["outside"] else ""))
    for cell in lacking:
        lines.append(f"{cell}: not in the written library, not compared")
    if rows:
        figures = summary([row["error"] for row in rows])
        within = sum(not row["outside"] for row in rows)
        lines += ["", f"{figures['count']} states, median signed error "
                      f"{figures['signed']:+.4g}%, median |error| {figures['absolute']:.4g}%, "
                      f"{within} within {BOUND_PERCENT:g}%", ""]
        lines += histogram_lines([100 * row["error"] for row in rows], LEAKAGE_EDGES)
    return lines


def table_lines(entries: list[dict], report: dict, corner: str, reference: Path) -> list[str]:
    lines = [f"Delays and slews against the kit's tables at {corner}: signed error "
             f"(own - kit) / kit of every entry of {reference.name}", "",
             f"{'kind':10s} {'count':>6s} {'median signed':>14s} {'median |error|':>15s}"]
    both = [e["error"] for e in entries if e["kind"] in ("delay", "slew")]
    for kind, errors in (("delay", [e["error"] for e in entries if e["kind"] == "delay"]),
                         ("slew", [e["error"] for e in entries if e["kind"] == "slew"]),
                         ("both", both),
                         ("constraint", [e["error"] for e in entries
                                         if e["kind"] == "constraint"])):
        if errors:
            figures = summary(errors)
            lines.append(f"{kind:10s} {figures['count']:6d} {figures['signed']:+13.2f}% "
                         f"{figures['absolute']:14.2f}%")
    lines.append(f"signoff's kit_median_error_{corner}_{report['median_kind']}_pct: "
                 f"{report['median_pct']:.4g}%")
    for kind in ("delay", "slew"):
        errors = [100 * e["error"] for e in entries if e["kind"] == kind]
        if errors:
            lines += ["", f"{kind} against the kit"] + histogram_lines(errors, TABLE_EDGES)
    lines += ["", f"Written tables against signoff's ngspice ({report['path'].name}, arcs "
                  "items; zero where the table lies within the span of the simulated states)"]
    for kind in ("delay", "slew"):
        errors = [error for item in report["items"] if item["kind"] == kind
                  and (error := ngspice_error(item)) is not None]
        if errors:
            figures = summary(errors)
            lines.append(f"{kind:10s} {figures['count']:6d} {figures['signed']:+13.2f}% "
                         f"{figures['absolute']:14.2f}%")
    return lines


def rst_table(caption: str, header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def rst_section(corner: str, entries: list[dict], report: dict, rows: list[dict]) -> str:
    """The section of one corner for the kit comparison document."""
    title = f"Results at {corner}"
    lines = [title, "=" * len(title), ""]
    table_rows = []
    for kind in ("delay", "slew"):
        figures = summary([e["error"] for e in entries if e["kind"] == kind])
        table_rows.append([kind.capitalize(), f"{figures['signed']:+.1f}%",
                           f"{figures['absolute']:.1f}%", str(figures["count"])])
    lines += rst_table(f"The following table gives the error of the written delay and slew "
                       f"tables against the kit's at {corner}, at the kit's grid points.",
                       ["Quantity", "Median signed error", "Median |error|", "Entries"],
                       table_rows)
    counts = {kind: histogram([100 * e["error"] for e in entries if e["kind"] == kind],
                              SECTION_EDGES) for kind in ("delay", "slew")}
    lines += rst_table("The following table gives the histogram of the signed errors.",
                       ["Signed error", "Delay entries", "Slew entries"],
                       [[label, str(delay), str(slew)] for (label, delay), (_, slew)
                        in zip(counts["delay"], counts["slew"])])
    checked = {kind: summary([error for item in report["items"] if item["kind"] == kind
                              and (error := ngspice_error(item)) is not None])
               for kind in ("delay", "slew")}
    lines += [f"At the points that signoff simulates again, the written tables lie "
              f"{checked['delay']['signed']:+.2f}% (delay, {checked['delay']['count']} items) "
              f"and {checked['slew']['signed']:+.2f}% (slew, {checked['slew']['count']} items) "
              "from its ngspice runs at the median.", ""]
    if not rows:
        return "\n".join(lines)
    figures = summary([row["error"] for row in rows])
    within = sum(not row["outside"] for row in rows)
    lines += [f"The written leakage lies {figures['signed']:+.1f}% from the kit at the median "
              f"(median |error| {figures['absolute']:.1f}%), and {within} of "
              f"{figures['count']} states lie within {BOUND_PERCENT:g}%.", ""]
    lines += rst_table("The following table gives the histogram of the signed leakage errors.",
                       ["Signed error", "States"],
                       [[label, str(count)] for label, count
                        in histogram([100 * row["error"] for row in rows], LEAKAGE_EDGES)])
    outside = [[row["cell"].removeprefix("sky130_fd_sc_hd__"), f"``{row['when']}``",
                f"{row['nw'] * 1e3:.4g}", f"{row['kit_nw'] * 1e3:.4g}",
                f"{100 * row['error']:+.1f}%", f"{row['direct_percent']:.2f}%"]
               for row in rows if row["outside"]]
    if outside:
        lines += rst_table(f"The following table lists the states outside "
                           f"{BOUND_PERCENT:g}% at {corner}.",
                           ["Cell", "When", "Written (pW)", "Kit (pW)", "Against the kit",
                            "Against its direct run"], outside)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_tables(entries: list[dict], corner: str, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, kind in zip(axes, ("delay", "slew")):
        errors = [100 * e["error"] for e in entries if e["kind"] == kind]
        axis.hist(np.clip(errors, -60, 60), bins=np.arange(-60, 62.5, 2.5), color="tab:blue")
        axis.axvline(float(np.median(errors)), color="tab:red",
                     label=f"median {np.median(errors):+.1f}% of {len(errors)}")
        axis.set_xlabel(f"{kind}: (own - kit) / kit, % (clipped at 60%)")
        axis.legend()
    axes[0].set_ylabel("table entries")
    figure_.suptitle(f"Written tables against the kit's at {corner}")
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=100)
    pyplot.close(figure_)


def plot_leakage(rows: list[dict], corner: str, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ratios = np.log10([row["nw"] / row["kit_nw"] for row in rows])
    figure_, axis = pyplot.subplots(figsize=(6, 4))
    axis.hist(ratios, bins=np.arange(math.floor(min(ratios.min(), -1)),
                                     math.ceil(max(ratios.max(), 1)) + 0.125, 0.125),
              color="tab:blue")
    for bound in (1 - BOUND_PERCENT / 100, 1 + BOUND_PERCENT / 100):
        axis.axvline(math.log10(bound), color="grey", linestyle="--")
    signed = median([row["error"] for row in rows], "leakage states")
    axis.axvline(float(np.median(ratios)), color="tab:red",
                 label=f"median {100 * signed:+.1f}% of {len(rows)}")
    axis.set_xlabel("log10(ours / kit); dashed: the 40% bound")
    axis.set_ylabel("leakage states")
    axis.set_title(f"Leakage against the kit at {corner}")
    axis.legend()
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=100)
    pyplot.close(figure_)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def reports_folder(build: Path, corner: str) -> Path:
    return Path(build) / corner / "reports"


def report_leakage(cells: list[str], corner: str, build: Path, kit, library: Path,
                   pending: Path) -> tuple[str, list[dict], list[str]]:
    """Text, rows and pending faults of the leakage comparison; writes its plot."""
    try:
        rows_pending = pending_rows(pending)
    except CheckError as error:
        raise KitReportError(str(error)) from None
    # a corner left out whole has nothing to compare; check written holds it to its row
    if not Path(library).is_file() and corner_row(corner) in rows_pending:
        return f"{library} is not written: corner {corner} is left out whole\n", [], []
    held, kit_states, direct, lacking, kit_name = leakage_inputs(cells, corner, build, kit,
                                                                  library)
    rows = compare_leakage(held, kit_states, direct)
    faults = pending_faults(rows, corner, rows_pending)
    lines = leakage_lines(rows, corner, kit_name, lacking)
    if faults:
        lines += ["", f"pending list {pending} against the states outside "
                      f"{BOUND_PERCENT:g}%:"] + [f"  {fault}" for fault in faults]
    text = "\n".join(lines) + "\n"
    folder = reports_folder(build, corner)
    write_atomic(folder / "leakage.txt", text)
    if rows:
        plot_leakage(rows, corner, folder / "kit_leakage.png")
    return text, rows, faults


def report_kit(cells: list[str], corner: str, build: Path, kit, library: Path,
               pending: Path, signoff: Path) -> tuple[str, list[str]]:
    """Text and pending faults of the whole comparison; writes the plots, the text and
    the document section under build/CORNER/reports."""
    reference = Path(signoff) / "models" / f"reference.{corner}.csv"
    entries = read_reference(reference)
    report = read_signoff_report(Path(signoff) / "report.json", corner)
    check_same_library(report, library)
    both = [abs(e["error"]) for e in entries if e["kind"] in ("delay", "slew")]
    if abs(100 * median(both, "entries") - report["median_pct"]) > 0.01:
        raise KitReportError(f"{reference} gives a median |error| of "
                             f"{100 * median(both, 'entries'):.4g}%, {report['path']} "
                             f"{report['median_pct']:.4g}%; they are not of one run")
    text, rows, faults = report_leakage(cells, corner, build, kit, library, pending)
    run = (f"signoff {report['version']} run {report['name']}, verdict {report['verdict']}, "
           f"library sha256 {library_digest(library)[:12]}")
    whole = "\n".join([run, ""] + table_lines(entries, report, corner, reference) + [""]) \
        + "\n" + text
    folder = reports_folder(build, corner)
    write_atomic(folder / "kit.txt", whole)
    write_atomic(folder / "kit_comparison.rst", rst_section(corner, entries, report, rows) + "\n")
    plot_tables(entries, corner, folder / "kit_tables.png")
    return whole, faults
