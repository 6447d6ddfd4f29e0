# ----------------------------------------------------------------------------
# sta.py  OpenSTA over the timed paths, with an SDF round trip
# ----------------------------------------------------------------------------
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .paths import STA, Design

SCRIPT = STA / "paths.tcl"
TIMEOUT_S = 300
SDF_DIGITS = 6
REPORT_DIGITS = 8
FLOAT_SLACK = 1e-12
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
MARK = {"rise": "^", "fall": "v"}
OPENING = {"rising_edge": "rise", "falling_edge": "fall"}

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*(?:{NUMBER}\s+)*{NUMBER}(?:\s+[v^])?(?:\s+\S.*)?$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): .+$")
FIXED = {"Slew Delay Time Description", "(Path is unconstrained)", "No paths found."}
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
RULE = re.compile(r"^-+$")


class StaError(Exception):
    pass


class Timing(dict):
    """{(path, input edge): figures}, with the paths that the library could not time."""
    left_out: list

    def __init__(self, *args, left_out=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.left_out = list(left_out)


@dataclass
class Query:
    path: str
    input_port: str
    edge: str
    output_port: str
    output_edge: str
    arcs: int
    latched: bool


# ----------------------------------------------------------------------------
# Library arcs
# ----------------------------------------------------------------------------
def _text(value) -> str:
    return "" if value is None else str(value).strip().strip('"')


def read_arcs(library: Path) -> dict:
    """Per cell its timing groups {(input, output): [(sense, type)]} and its latch
    as (enable, data_in), from the written Liberty file."""
    library = Path(library)
    if not library.is_file():
        raise StaError(f"{library} is missing")
    try:
        group = parse_liberty(library.read_text())
    except Exception as error:
        raise StaError(f"{library} does not parse: {error}") from None
    cells = {}
    for cell in group.get_groups("cell"):
        arcs = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (_text(timing["related_pin"]), _text(pin.args[0]))
                arcs.setdefault(key, []).append((_text(timing["timing_sense"]),
                                                 _text(timing["timing_type"]) or "combinational"))
        latches = [(_text(latch["enable"]), _text(latch["data_in"]))
                   for latch in cell.get_groups("latch")]
        cells[_text(cell.args[0])] = {"arcs": arcs, "latch": latches[0] if latches else None}
    return cells


def _stage_edge(stage, cell: dict, edge: str) -> str | None:
    """The output edge of a stage for an input edge, or None where that edge does
    not pass the stage."""
    groups = cell["arcs"].get((stage.input_pin, stage.output_pin))
    if not groups:
        raise StaError(f"{stage.instance}: {stage.cell} has no arc {stage.input_pin} to "
                       f"{stage.output_pin}")
    sense, kind = groups[0]
    if kind in OPENING:
        if edge != OPENING[kind]:
            return None
        latch = cell["latch"]
        if latch is None or latch[1] not in stage.ties:
            raise StaError(f"{stage.instance}: the edge arc of {stage.cell} needs its data "
                           "input tied")
        return "rise" if stage.ties[latch[1]] else "fall"
    if kind != "combinational" or sense not in ("positive_unate", "negative_unate"):
        raise StaError(f"{stage.instance}: arc {stage.input_pin} to {stage.output_pin} is "
                       f"{sense} {kind}, which a path cannot pass")
    return edge if sense == "positive_unate" else FLIP[edge]


def _open_enable(stage, cell: dict) -> str | None:
    """The enable pin of a latch that a path passes from D to Q, which must be tied
    open."""
    latch = cell["latch"]
    if latch is None or stage.input_pin != latch[1]:
        return None
    enable = latch[0].lstrip("!")
    level = 0 if latch[0].startswith("!") else 1
    if stage.ties.get(enable) != level:
        raise StaError(f"{stage.instance}: the path passes D to Q with {enable} not tied "
                       f"to {level}")
    return f"{stage.instance}/{enable}"


def queries(design: Design, cells: dict) -> tuple[list[Query], list[str], list[str], list[str]]:
    """The reports to ask for, the transparent latch enables, the ports that drive a
    latch enable, and the paths left out for want of a cell."""
    found, open_latches, enable_ports, left_out = [], [], [], []
    for path in design.paths:
        if any(cell not in cells for cell in path.cells):
            left_out.append(path.name)
            continue
        latched = False
        for stage in path.stages:
            cell = cells[stage.cell]
            pin = _open_enable(stage, cell)
            if pin:
                open_latches.append(pin)
                latched = True
            if any(kind in OPENING for _, kind in
                   cell["arcs"].get((stage.input_pin, stage.output_pin), [])):
                enable_ports.append(path.input_port)
                latched = True
        arcs = len(path.stages) + sum(stage.output_net in design.wires
                                      for stage in path.stages)
        for edge in EDGES:
            current = edge
            for stage in path.stages:
                current = _stage_edge(stage, cells[stage.cell], current)
                if current is None:
                    break
            if current is not None:
                found.append(Query(path.name, path.input_port, edge, path.output_port,
                                   current, arcs, latched))
    return found, sorted(set(open_latches)), sorted(set(enable_ports)), left_out


# ----------------------------------------------------------------------------
# Netlist and SPEF of the paths kept
# ----------------------------------------------------------------------------
def write_verilog(design: Design, kept: list[str], path: Path) -> Path:
    """The chains of the kept paths and their side loads alone, so that no instance of
    a cell the library lacks becomes a black box."""
    chains = [chain for chain in design.paths if chain.name in kept]
    inputs = [chain.input_port for chain in chains]
    outputs = [chain.output_port for chain in chains]
    wires = [stage.output_net for chain in chains for stage in chain.stages[:-1]]
    wires += [load.output_net for chain in chains for load in chain.side_loads]
    lines = [f"module {design.module} ({', '.join(inputs + outputs)});",
             f"  input  {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    if wires:
        lines.append(f"  wire   {', '.join(wires)};")
    for chain in chains:
        for stage in chain.stages + chain.side_loads:
            pins = {stage.input_pin: stage.input_net, stage.output_pin: stage.output_net}
            pins.update({pin: f"1'b{level}" for pin, level in stage.ties.items()})
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {stage.cell} {stage.instance} ({connections});")
    lines.append("endmodule")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def filter_spef(spef: Path, nets: set[str], path: Path) -> Path:
    """The SPEF with the nets of the kept paths alone."""
    kept, keep = [], True
    for line in Path(spef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["*D_NET"] and len(words) > 1:
            keep = words[1] in nets
        if keep:
            kept.append(line)
        if words[:1] == ["*END"]:
            keep = True
    path = Path(path)
    path.write_text("\n".join(kept) + "\n")
    return path


# ----------------------------------------------------------------------------
# OpenSTA runs
# ----------------------------------------------------------------------------
def _tcl_list(items) -> str:
    return "{" + " ".join(items) + "}"


def write_script(path: Path, design: Design, library: Path, verilog: Path, spef: Path | None,
                 sdf_in: Path | None, sdf_out: Path | None, slew: float, load: float,
                 found: list[Query], open_latches: list[str], enable_ports: list[str]) -> Path:
    values = {
        "liberty": Path(library).resolve(),
        "verilog": Path(verilog).resolve(),
        "module": design.module,
        "spef": Path(spef).resolve() if spef else "",
        "sdf_in": Path(sdf_in).resolve() if sdf_in else "",
        "sdf_out": Path(sdf_out).resolve() if sdf_out else "",
        "slew": repr(float(slew)),
        "load": repr(float(load)),
    }
    lines = [f'set {name} "{value}"' for name, value in values.items()]
    lines.append(f"set open_latches {_tcl_list(open_latches)}")
    lines.append(f"set enable_ports {_tcl_list(enable_ports)}")
    lines.append("set queries {" + " ".join(
        _tcl_list([query.path, query.input_port, query.edge, query.output_port,
                   query.output_edge]) for query in found) + "}")
    lines.append(f"source {SCRIPT.resolve()}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_sta(script: Path, timeout: float = TIMEOUT_S) -> str:
    """The whole output of one OpenSTA run. A warning or an error anywhere, a non-zero
    exit or a time-out fails."""
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{script}: sta ran past {timeout} s") from None
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    if bad:
        raise StaError(f"{script}: sta reported\n" + "\n".join(bad[:20]))
    if result.returncode != 0:
        raise StaError(f"{script}: sta exited with {result.returncode}\n{text[-2000:]}")
    return text


def parse_report(text: str, found: list[Query]) -> dict:
    """Arrival and slew at each path end, from the report blocks of paths.tcl. Every
    line must parse and every query must find its end."""
    wanted = {(query.path, query.edge): query for query in found}
    results, block, lines = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if block is None:
            if words[:2] == ["chelm", "path"] and len(words) == 4:
                block, lines = (words[2], words[3]), []
            elif line.strip():
                raise StaError(f"line {number}: unparsed report line '{line.strip()}'")
            continue
        if words == ["chelm", "end"]:
            if block not in wanted:
                raise StaError(f"report of {block} was not asked for")
            results[block] = _read_block(lines, wanted[block])
            block = None
        else:
            lines.append((number, line))
    if block is not None:
        raise StaError(f"the report of {block} has no end")
    missing = sorted(set(wanted) - set(results))
    if missing:
        raise StaError(f"no report for {missing}")
    return results


def _read_block(lines: list, query: Query) -> dict:
    arrival, end, latch_start = None, None, False
    target = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([v^])\s+"
                        rf"{re.escape(query.output_port)} \(out\)$")
    for number, line in lines:
        text = " ".join(line.split())
        if text == "No paths found.":
            raise StaError(f"{query.path} {query.edge}: no path ends at {query.output_port}")
        if not text or RULE.match(text) or text in FIXED or SLACK.match(line):
            continue
        header = HEADER.match(text)
        if header:
            if header.group(1) == "Endpoint" and not text.startswith(
                    f"Endpoint: {query.output_port} (output port"):
                raise StaError(f"line {number}: {query.path} ends at '{text}', not "
                               f"{query.output_port}")
            if header.group(1) == "Startpoint":
                latch_start = "latch" in text
                if not latch_start and not text.startswith(
                        f"Startpoint: {query.input_port} (input port"):
                    raise StaError(f"line {number}: {query.path} starts at '{text}'")
            continue
        match = target.match(line)
        if match:
            if end is not None:
                raise StaError(f"line {number}: {query.output_port} ends the path twice")
            end = (float(match.group(1)), float(match.group(3)), match.group(4))
            continue
        match = ARRIVAL.match(line)
        if match:
            if arrival is None:
                arrival = float(match.group(1))
            continue
        if ROW.match(line):
            continue
        raise StaError(f"line {number}: unparsed report line '{line.strip()}'")
    if end is None or arrival is None:
        raise StaError(f"{query.path} {query.edge}: the report has no arrival at "
                       f"{query.output_port}")
    if latch_start != query.latched:
        raise StaError(f"{query.path} {query.edge}: the path "
                       f"{'starts' if latch_start else 'does not start'} at a latch")
    if end[2] != MARK[query.output_edge]:
        raise StaError(f"{query.path} {query.edge}: {query.output_port} "
                       f"{'rises' if end[2] == '^' else 'falls'}, not the "
                       f"{query.output_edge} its arcs give")
    if abs(end[1] - arrival) > 1.5e-6:
        raise StaError(f"{query.path} {query.edge}: arrival {arrival} differs from the time "
                       f"{end[1]} at {query.output_port}")
    return {"arrival_ns": arrival, "slew_ns": end[0]}


def allowance(arcs: int, digits: int = SDF_DIGITS) -> float:
    """How far an SDF round trip may move an arrival: half the last written digit for
    each arc, and half the last reported digit for each of the two reports. The
    interconnect entries of the paths' wires are written as 0 and round nothing."""
    return 0.5 * 10.0 ** -digits * arcs + 10.0 ** -REPORT_DIGITS


def check_round_trip(timing: dict) -> None:
    for (path, edge), figures in timing.items():
        moved = abs(figures["sdf_arrival_ns"] - figures["arrival_ns"])
        # a move of exactly the allowance differs from it in the last bits of a double
        if moved > allowance(figures["arcs"]) + FLOAT_SLACK:
            raise StaError(f"{path} {edge}: the SDF moves the arrival by {moved:.3g} ns, "
                           f"more than {allowance(figures['arcs']):.3g} ns for "
                           f"{figures['arcs']} arcs")


def time_paths(design: Design, library: Path, spef: Path, slew: float, load: float,
               work: Path, verilog: Path = STA / "paths.v") -> Timing:
    """Arrival and slew at each path end for each input edge that passes, from the
    SPEF, and the arrival again from the SDF written with it."""
    cells = read_arcs(library)
    found, open_latches, enable_ports, left_out = queries(design, cells)
    if not found:
        raise StaError(f"{library} holds the cells of no path")
    if not Path(spef).is_file():
        raise StaError(f"{spef} is missing")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sdf = work / "paths.sdf"
    if left_out:
        kept = [chain.name for chain in design.paths if chain.name not in left_out]
        nets = {stage.output_net for chain in design.paths if chain.name in kept
                for stage in chain.stages + chain.side_loads}
        verilog = write_verilog(design, kept, work / "paths.v")
        spef = filter_spef(spef, nets, work / "paths.spef")
    common = dict(design=design, library=library, verilog=verilog, slew=slew, load=load,
                  found=found, open_latches=open_latches, enable_ports=enable_ports)

    first = write_script(work / "spef.tcl", spef=spef, sdf_in=None, sdf_out=sdf, **common)
    timed = parse_report(run_sta(first), found)
    if not sdf.is_file():
        raise StaError(f"{sdf} was not written")
    second = write_script(work / "sdf.tcl", spef=None, sdf_in=sdf, sdf_out=None, **common)
    again = parse_report(run_sta(second), found)

    timing = Timing(left_out=left_out)
    for query in found:
        key = (query.path, query.edge)
        timing[key] = {"arrival_ns": timed[key]["arrival_ns"],
                       "slew_ns": timed[key]["slew_ns"], "arcs": query.arcs,
                       "sdf_arrival_ns": again[key]["arrival_ns"]}
    check_round_trip(timing)
    return timing
