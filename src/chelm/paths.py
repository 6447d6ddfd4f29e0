# ----------------------------------------------------------------------------
# paths.py  Timed paths: structural Verilog, wires and SPEF
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

STA = Path("sta")
KINDS = ("lumped", "pi", "ladder")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)")
TIE = {"1'b0": 0, "1'b1": 1}


class PathError(Exception):
    pass


@dataclass
class Stage:
    """One cell of a path: the pin the path enters by, the pin it leaves by, and the
    side inputs tied to constants."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str
    ties: dict


@dataclass
class TimedPath:
    """A chain from an input port to an output port, and the side loads on its nets:
    instances on no path whose input pins load a net of the chain."""
    name: str
    input_port: str
    output_port: str
    stages: list
    side_loads: list = field(default_factory=list)

    @property
    def nets(self) -> list[str]:
        return [self.input_port] + [stage.output_net for stage in self.stages]

    @property
    def cells(self) -> set[str]:
        return {stage.cell for stage in self.stages + self.side_loads}


@dataclass
class Wire:
    """Parasitics of a net between stages, as its stimulus table gives them."""
    kind: str
    resistance_ohm: float
    capacitance_ff: float
    segments: int


@dataclass
class Design:
    module: str
    inputs: list
    outputs: list
    paths: list
    wires: dict
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def _rows(path: Path) -> list[list[str]]:
    if not path.is_file():
        raise PathError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if words:
            rows.append([f"{path}:{number}"] + words)
    return rows


def read_wires(path: Path) -> dict[str, Wire]:
    wires = {}
    for where, *words in _rows(path):
        if len(words) != 5 or words[0] == "net":
            if words and words[0] == "net":
                continue
            raise PathError(f"{where}: expected 'net kind resistance_ohm capacitance_ff "
                            "segments'")
        net, kind = words[0], words[1]
        try:
            resistance, capacitance, segments = float(words[2]), float(words[3]), int(words[4])
        except ValueError:
            raise PathError(f"{where}: {' '.join(words[2:])} are not numbers") from None
        if kind not in KINDS:
            raise PathError(f"{where}: kind {kind} is not one of {', '.join(KINDS)}")
        if capacitance <= 0 or resistance < 0 or segments < 1:
            raise PathError(f"{where}: a wire needs C above 0, R of 0 or more and a segment")
        if (kind == "lumped") != (resistance == 0) or (kind != "ladder" and segments != 1):
            raise PathError(f"{where}: a lumped wire has no R, the others have R, and only "
                            "a ladder has several segments")
        if net in wires:
            raise PathError(f"{where}: net {net} is listed twice")
        wires[net] = Wire(kind, resistance, capacitance, segments)
    return wires


def _pattern(row: str) -> re.Pattern | None:
    """A row's net as a pattern where it holds * or ?, which alone are wildcards."""
    if not set(row) & {"*", "?"}:
        return None
    return re.compile("".join(".*" if c == "*" else "." if c == "?" else re.escape(c)
                              for c in row) + "$")


def expand_wires(rows: dict[str, Wire], inner: list[str], open_ends: list[str],
                 where: Path) -> dict[str, Wire]:
    """The wire of each net that a row names. A net between stages needs a row of its
    own name, while a pattern row may give the outputs of side loads their load.
    Every row must match a net, and no net may match two rows."""
    wires, matched_by = {}, {}
    for row, wire in rows.items():
        pattern = _pattern(row)
        if pattern is None:
            found = [row] if row in inner or row in open_ends else []
        else:
            found = [net for net in open_ends if pattern.match(net)]
        if not found:
            kind = "no side load's output" if pattern else "no net between stages or side load"
            raise PathError(f"{where}: {row} matches {kind}")
        for net in found:
            if net in matched_by:
                raise PathError(f"{where}: net {net} matches both {matched_by[net]} and {row}")
            matched_by[net] = row
            wires[net] = wire
    return wires


def read_stimulus(path: Path) -> tuple[list[float], list[float]]:
    found = {}
    for where, *words in _rows(path):
        if words[0] == "kind":
            continue
        if words[0] not in ("slew_ns", "load_pf") or len(words) < 2:
            raise PathError(f"{where}: expected 'slew_ns VALUES' or 'load_pf VALUES'")
        try:
            found[words[0]] = [float(value) for value in words[1:]]
        except ValueError:
            raise PathError(f"{where}: {' '.join(words[1:])} are not numbers") from None
    if set(found) != {"slew_ns", "load_pf"}:
        raise PathError(f"{path} lacks slew_ns or load_pf")
    return found["slew_ns"], found["load_pf"]


def verilog_cells(path: Path) -> list[str]:
    """The cells that a structural Verilog file instantiates, in order of first use."""
    if not Path(path).is_file():
        raise PathError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    found = [cell for cell, _, _ in INSTANCE.findall(text)
             if cell not in ("input", "output", "wire", "module")]
    return list(dict.fromkeys(found))


def read_verilog(path: Path, directions: dict[str, dict[str, str]]) -> tuple[str, list, list, list]:
    """The module, its ports and its chains. directions gives each cell's pin
    directions ('input' or 'output'), from discovery."""
    if not path.is_file():
        raise PathError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise PathError(f"{path} holds no module")
    body = module.group(3)
    inputs = [name for line in re.findall(r"\binput\s+([^;]+);", body)
              for name in re.split(r"\s*,\s*", line.strip())]
    outputs = [name for line in re.findall(r"\boutput\s+([^;]+);", body)
               for name in re.split(r"\s*,\s*", line.strip())]

    instances, driven = [], {}
    for cell, instance, connections in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "module"):
            continue
        if cell not in directions:
            raise PathError(f"{path}: instance {instance} is of {cell}, which is no built cell")
        pins = dict(CONNECTION.findall(connections))
        ties = {pin: TIE[net] for pin, net in pins.items() if net in TIE}
        signals = {pin: net for pin, net in pins.items() if net not in TIE}
        unknown = set(pins) - set(directions[cell])
        if unknown:
            raise PathError(f"{path}: {instance} connects {sorted(unknown)}, no pins of {cell}")
        ins = [pin for pin in signals if directions[cell][pin] == "input"]
        outs = [pin for pin in signals if directions[cell][pin] == "output"]
        if len(ins) != 1 or len(outs) != 1:
            raise PathError(f"{path}: {instance} needs one signal input and one output, "
                            f"not {ins} and {outs}")
        loose = [pin for pin, kind in directions[cell].items()
                 if kind == "input" and pin not in pins]
        if loose:
            raise PathError(f"{path}: {instance} leaves {loose} unconnected")
        stage = Stage(instance, cell, ins[0], outs[0], signals[ins[0]], signals[outs[0]], ties)
        if stage.output_net in driven:
            raise PathError(f"{path}: net {stage.output_net} has two drivers")
        if stage.output_net in inputs:
            raise PathError(f"{path}: {instance} drives the input port {stage.output_net}")
        driven[stage.output_net] = stage
        instances.append(stage)

    # An instance whose output no instance reads and no port takes is a side load
    read = {stage.input_net for stage in instances}
    side_loads = [stage for stage in instances
                  if stage.output_net not in read and stage.output_net not in outputs]
    stages = [stage for stage in instances if stage not in side_loads]

    paths, by_input = [], {}
    for stage in stages:
        if stage.input_net in by_input:
            raise PathError(f"{path}: net {stage.input_net} feeds both "
                            f"{by_input[stage.input_net].instance} and {stage.instance}; a "
                            "net may feed one stage and any number of side loads")
        by_input[stage.input_net] = stage
    for port in inputs:
        chain, net = [], port
        while net in by_input and len(chain) <= len(stages):
            chain.append(by_input[net])
            net = chain[-1].output_net
        if not chain or net not in outputs:
            raise PathError(f"{path}: the chain from {port} does not end at an output port")
        paths.append(TimedPath(f"path_{port}", port, net, chain))
    used = {stage.instance for chain in paths for stage in chain.stages}
    if used != {stage.instance for stage in stages}:
        raise PathError(f"{path}: instances {sorted({s.instance for s in stages} - used)} lie "
                        "on no path")
    on_path = {net: chain for chain in paths for net in chain.nets}
    for stage in side_loads:
        if stage.input_net not in on_path:
            raise PathError(f"{path}: side load {stage.instance} is on net {stage.input_net}, "
                            "which lies on no path")
        on_path[stage.input_net].side_loads.append(stage)
    return module.group(1), inputs, outputs, paths


def read_design(directions: dict[str, dict[str, str]], folder: Path = STA) -> Design:
    """The paths, their wires and stimulus under folder. Every net between two stages
    has a wire, a side load's output may have one, and no other net has one."""
    folder = Path(folder)
    module, inputs, outputs, paths = read_verilog(folder / "paths.v", directions)
    inner = [stage.output_net for chain in paths for stage in chain.stages[:-1]]
    open_ends = [stage.output_net for chain in paths for stage in chain.side_loads]
    wires = expand_wires(read_wires(folder / "wires.csv"), inner, open_ends,
                         folder / "wires.csv")
    lacking = [net for net in inner if net not in wires]
    if lacking:
        raise PathError(f"{folder / 'wires.csv'}: nets {lacking} between stages have no wire")
    slews, loads = read_stimulus(folder / "stimulus.csv")
    return Design(module, inputs, outputs, paths, wires, slews, loads)


# ----------------------------------------------------------------------------
# Wire networks and SPEF
# ----------------------------------------------------------------------------
# A lumped wire still joins its two pins by a resistor, because OpenSTA leaves the
# load pin's capacitance out of the driver's load where the pin is on no *RES, and
# ngspice takes no zero-ohm resistor.
LUMPED_OHM = 0.001


def network(net: str, wire: Wire) -> tuple[list, list]:
    """Capacitors (node, fF) and resistors (node, node, ohm) of a wire. Node 'net:0'
    is the driver's pin and node 'net:N' the load's, N the count of R sections."""
    if wire.kind == "lumped":
        return [(f"{net}:0", wire.capacitance_ff)], [(f"{net}:0", f"{net}:1", LUMPED_OHM)]
    sections = wire.segments
    resistors = [(f"{net}:{k}", f"{net}:{k + 1}", wire.resistance_ohm / sections)
                 for k in range(sections)]
    piece = wire.capacitance_ff / sections
    capacitors = [(f"{net}:{k}", piece / 2 if k in (0, sections) else piece)
                  for k in range(sections + 1)]
    return capacitors, resistors


def load_node(net: str, wire: Wire) -> str:
    return f"{net}:{wire.segments}"


def write_spef(design: Design, path: Path) -> Path:
    """The wires of the design as SPEF (IEEE 1481) in fF, ohm and ns."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.module}"',
             '*DATE "chelm"', '*VENDOR "chelm"', '*PROGRAM "chelm paths"',
             '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    drivers = {stage.output_net: stage for chain in design.paths
               for stage in chain.stages + chain.side_loads}
    loads = {}
    for chain in design.paths:
        for stage in chain.stages + chain.side_loads:
            loads.setdefault(stage.input_net, []).append(stage)
    for net, wire in design.wires.items():
        capacitors, resistors = network(net, wire)
        readers = loads.get(net, [])
        if not readers and wire.kind == "lumped":
            resistors = []
        # the total is that of the capacitors as printed, so that a reader summing
        # *CAP finds exactly *D_NET
        capacitors = [(node, float(f"{value:.9g}")) for node, value in capacitors]
        total = float(f"{sum(value for _, value in capacitors):.12g}")
        driver = drivers[net]
        lines += [f"*D_NET {net} {total:.12g}", "*CONN",
                  f"*I {driver.instance}:{driver.output_pin} O"]
        lines += [f"*I {load.instance}:{load.input_pin} I" for load in readers]
        lines.append("*CAP")
        named = {f"{net}:0": f"{driver.instance}:{driver.output_pin}"}
        if readers:
            named[load_node(net, wire)] = f"{readers[0].instance}:{readers[0].input_pin}"
        # further loads hang on the load node by a lumped wire's resistor each
        resistors += [(load_node(net, wire), f"{load.instance}:{load.input_pin}", LUMPED_OHM)
                      for load in readers[1:]]
        lines += [f"{k + 1} {named.get(node, node)} {value:.9g}"
                  for k, (node, value) in enumerate(capacitors)]
        if resistors:
            lines.append("*RES")
            lines += [f"{k + 1} {named.get(a, a)} {named.get(b, b)} {value:.9g}"
                      for k, (a, b, value) in enumerate(resistors)]
        lines += ["*END", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_spef(path: Path) -> dict[str, dict]:
    """Each net's capacitors and resistors as written by write_spef, with pin nodes
    named instance:pin."""
    if not Path(path).is_file():
        raise PathError(f"{path} is missing")
    nets, net, section = {}, None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            net = words[1]
            nets[net] = {"total_ff": float(words[2]), "caps": [], "resistors": [], "pins": []}
            section = None
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            net, section = None, None
        elif net is not None and section == "*CONN" and words[0] == "*I" and len(words) == 3:
            nets[net]["pins"].append((words[1], words[2]))
        elif net is not None and section == "*CAP" and len(words) == 3:
            nets[net]["caps"].append((words[1], float(words[2])))
        elif net is not None and section == "*RES" and len(words) == 4:
            nets[net]["resistors"].append((words[1], words[2], float(words[3])))
        elif net is not None or not words[0].startswith("*"):
            raise PathError(f"{path}:{number}: unparsed line '{line.strip()}'")
    return nets
