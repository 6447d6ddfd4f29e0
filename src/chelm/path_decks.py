# ----------------------------------------------------------------------------
# path_decks.py  Timed paths at transistor level in ngspice
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .kit import check_slew_derate, corner_of, subckt_ports
from .liberty import THRESHOLDS
from .paths import Design, PathError, TimedPath
from .spice import Run, Session, SimulationError, include_path
from .spice.arc import (EDGE_TYPES, OPPOSITE, PRESET_RELEASE_TEXT, SETTLED, STEPS, STOP_GRID,
                        STOP_MARGIN, T1, Steps, port_nodes, preset_levels, preset_line)
from .waveform import edge_seconds, pwl_edge

DECKS = Path(__file__).parent / "decks"
EDGES = ("rise", "fall")

# Settle time of a copy after its input edge ends: STAGE_SETTLE ns a stage and
# LOAD_SETTLE ns a pF of end load (eight time constants of a 5 kohm driver), where
# each side load on the output port's net adds SIDE_LOAD pF, more than the written
# rise or fall capacitance of any input. Side loads on inner nets add nothing. Every
# copy's output must then lie within SETTLED of its rail, so a short window fails by
# name rather than passing on a half-made edge.
STAGE_SETTLE = 0.3
LOAD_SETTLE  = 40.0
SIDE_LOAD    = 0.01
# Longest transient a run may ask for, in s
STOP_BOUND   = 20e-9
# The path decks take twice the arc decks' largest step and reltol 1e-5 (theirs 1e-7).
# At tt_025C_1v80 every path delay moved by 0.29 ps or 0.074% at most and every slew
# by 0.56 ps, for 320 ngspice core-seconds against 502.
PATH_STEPS = Steps(max_step=2 * STEPS.max_step, reltol=1e-5, trtol=STEPS.trtol)


# ----------------------------------------------------------------------------
# Library thresholds
# ----------------------------------------------------------------------------
def library_thresholds(path: Path) -> dict:
    """Measurement thresholds and slew derate from the header of a written library."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"library {path} is missing")
    text = path.read_text()
    head = text[:text.find("cell (")] if "cell (" in text else text
    header = {}
    for key in list(THRESHOLDS) + ["slew_derate_from_library"]:
        match = re.search(r"\b" + key + r'\s*:\s*"?([^";]+)"?\s*;', head)
        if not match:
            raise PathError(f"{path} header has no {key}")
        try:
            header[key] = float(match.group(1))
        except ValueError:
            raise PathError(f"{path} header {key} '{match.group(1)}' is not a number") from None
    check_slew_derate(header["slew_derate_from_library"], path)
    # one edge shape serves both input edges
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if header[f"{name}_rise"] != header[f"{name}_fall"]:
            raise PathError(f"{path}: {name}_rise and _fall differ; the path decks drive "
                            "both input edges with one edge shape")
    return header


# ----------------------------------------------------------------------------
# Stage edges
# ----------------------------------------------------------------------------
@dataclass
class StageEdge:
    """A stage as one input edge passes it: the edge it makes and, for a latch entered
    at its closed enable, the value it stores before the edge."""
    stage: object
    output_edge: str
    stored: int | None = None


def _arc(data: dict, stage) -> dict:
    for arc in data["arcs"]:
        if arc["related_pin"] == stage.input_pin and arc["pin"] == stage.output_pin:
            return arc
    raise PathError(f"{stage.instance}: {stage.cell} has no arc from {stage.input_pin} to "
                    f"{stage.output_pin}")


def _state(arc: dict, stage, skip: str | None = None) -> dict:
    """The arc's state that the stage's ties give; a side input left to float or tied
    against every state is refused."""
    for state in arc["states"]:
        wanted = {pin: level for pin, level in state.items() if pin != skip}
        if all(stage.ties.get(pin) == level for pin, level in wanted.items()):
            return state
    raise PathError(f"{stage.instance}: ties {stage.ties} give none of the states "
                    f"{arc['states']} of {stage.cell} {arc['related_pin']} to {arc['pin']}")


def check_side_loads(path: TimedPath, cells: dict) -> None:
    """Every side load has a unate arc whose state its ties give, so that it switches
    with its net as the stage beside it does. A latch side load takes its data input
    with the enable tied open; one on the enable would need a preset."""
    for load in path.side_loads:
        data = cells.get(load.cell)
        if data is None:
            raise PathError(f"{load.instance}: no discovery of {load.cell}")
        if load.input_net == path.input_port:
            raise PathError(f"{load.instance}: a side load on the input port {load.input_net} "
                            "loads the ideal source alone, in both tools")
        arc = _arc(data, load)
        if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
            raise PathError(f"{load.instance}: a side load needs a unate arc, not "
                            f"{arc['timing_sense']} {arc.get('timing_type')}")
        _state(arc, load)
        latch = data.get("latch")
        if latch and load.ties.get(latch["enable"]) != latch["enable_level"]:
            raise PathError(f"{load.instance}: the enable {latch['enable']} of a latch side "
                            "load must be tied open")


def stage_edges(path: TimedPath, cells: dict, edge: str) -> list[StageEdge] | None:
    """Each stage's output edge for an input edge at the path's input, or None where a
    latch enable does not pass that edge (its closing edge holds the output)."""
    check_side_loads(path, cells)
    found = []
    for stage in path.stages:
        data = cells.get(stage.cell)
        if data is None:
            raise PathError(f"{stage.instance}: no discovery of {stage.cell}")
        arc = _arc(data, stage)
        sense = arc["timing_sense"]
        latch = data.get("latch")
        if sense in ("positive_unate", "negative_unate"):
            _state(arc, stage)
            if latch and stage.input_pin != latch["enable"] and \
                    stage.ties.get(latch["enable"]) != latch["enable_level"]:
                raise PathError(f"{stage.instance}: the enable {latch['enable']} is not "
                                "tied open, so the latch holds")
            edge = edge if sense == "positive_unate" else OPPOSITE[edge]
            found.append(StageEdge(stage, edge))
        elif sense == "non_unate" and arc.get("timing_type") in EDGE_TYPES:
            if not latch or stage.input_pin != latch["enable"]:
                raise PathError(f"{stage.instance}: a {arc['timing_type']} arc that is no "
                                "latch enable")
            if edge != EDGE_TYPES[arc["timing_type"]]:
                return None
            stored = _state(arc, stage, skip=latch["state_pin"])[latch["state_pin"]]
            edge = "rise" if stored == 0 else "fall"
            found.append(StageEdge(stage, edge, stored))
        else:
            raise PathError(f"{stage.instance}: {sense} {arc.get('timing_type')} arcs have "
                            "no path deck")
    return found


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------
@dataclass
class PathCopy:
    index: str
    path: TimedPath
    slew: float
    load: float
    input_edge: str
    stages: list

    @property
    def output_edge(self) -> str:
        return self.stages[-1].output_edge

    @property
    def label(self) -> str:
        return (f"{self.path.name} input {self.input_edge} at slew {self.slew:g} ns, load "
                f"{self.load:g} pF")


def path_copies(design: Design, cells: dict, paths: list[TimedPath] | None = None) -> list:
    """A copy of each path for each slew, load and input edge that the path passes."""
    copies = []
    for path in design.paths if paths is None else paths:
        for edge in EDGES:
            stages = stage_edges(path, cells, edge)
            if stages is None:
                continue
            for slew in design.slews:
                for load in design.loads:
                    copies.append(PathCopy(f"c{len(copies)}", path, slew, load, edge, stages))
    if not copies:
        raise PathError("no path copy to run")
    return copies


def _node(copy: PathCopy, name: str) -> str:
    return f"{copy.index}_{name.replace(':', '_')}".lower()


class Wiring:
    """The SPEF nodes of one copy as circuit nodes. A net without resistors is one node;
    on any other every pin must lie on its resistor network."""

    def __init__(self, copy: PathCopy, nets: dict):
        self.copy = copy
        self.nets = nets

    def lumped(self, net: str) -> bool:
        return not self.nets[net]["resistors"]

    def node(self, net: str, spef_node: str) -> str:
        return _node(self.copy, net if self.lumped(net) else spef_node)

    def pin(self, net: str, instance: str, pin: str) -> str:
        if net not in self.nets:
            return _node(self.copy, net)
        name = f"{instance}:{pin}"
        spef = self.nets[net]
        if name not in (pin_name for pin_name, _ in spef["pins"]):
            raise PathError(f"SPEF net {net} does not connect {name}")
        if not self.lumped(net):
            on_network = {node for a, b, _ in spef["resistors"] for node in (a, b)}
            if name not in on_network:
                raise PathError(f"SPEF net {net} has resistors but none reaches {name}")
        return self.node(net, name)

    def elements(self, net: str) -> list[str]:
        spef = self.nets[net]
        index = self.copy.index
        lines = [f"cw{index}_{net}_{k} {self.node(net, node)} 0 {value:.9g}f"
                 for k, (node, value) in enumerate(spef["caps"])]
        lines += [f"rw{index}_{net}_{k} {self.node(net, a)} {self.node(net, b)} {value:.9g}"
                  for k, (a, b, value) in enumerate(spef["resistors"])]
        return lines


def _on_grid(seconds: float) -> str:
    return f"{round(seconds / 1e-13)}e-13"


def window_end(copy: PathCopy, header: dict) -> float:
    """Seconds from 0 to the end of a copy's window."""
    beside = sum(load.input_net == copy.path.output_port for load in copy.path.side_loads)
    settle = STAGE_SETTLE * len(copy.path.stages) + LOAD_SETTLE * (copy.load + SIDE_LOAD * beside)
    return T1 + edge_seconds(copy.slew, header) + settle * 1e-9


def copy_text(copy: PathCopy, cells: dict, netlists: dict, nets: dict, kit, vdd: float,
              header: dict, edge_end: str = "edge_end", load: str = "load") -> str:
    """A copy whose input edge ends at the parameter edge_end and whose end load is the
    parameter load, so that one circuit serves every slew and load of its path and
    input edge."""
    missing = [stage.output_net for stage in copy.path.stages[:-1]
               if stage.output_net not in nets]
    if missing:
        raise PathError(f"{copy.path.name}: nets {missing} between stages have no SPEF wire")
    wiring = Wiring(copy, nets)
    power = kit.power_ports
    lines, presets = [], []
    # side loads have no edge of their own to follow
    instances = [(stage_edge, stage_edge.stage) for stage_edge in copy.stages]
    instances += [(None, load) for load in copy.path.side_loads]
    for position, (stage_edge, stage) in enumerate(instances):
        nodes = {stage.input_pin: wiring.pin(stage.input_net, stage.instance, stage.input_pin),
                 stage.output_pin: wiring.pin(stage.output_net, stage.instance,
                                              stage.output_pin)}
        mapping = port_nodes(subckt_ports(netlists[stage.cell], stage.cell), nodes, power,
                             stage.ties, lambda port: PathError(
                                 f"{stage.instance}: port {port} of {stage.cell} is neither "
                                 "on the path, tied nor a supply"))
        lines.append(f"x{copy.index}_{stage.instance} {' '.join(mapping)} {stage.cell}")
        if stage_edge is not None and stage_edge.stored is not None:
            latch = cells[stage.cell]["latch"]
            levels = latch["stored"][str(stage_edge.stored)]
            presets += [preset_line(f"{copy.index}_{position}_{k}",
                                    f"x{copy.index}_{stage.instance}.{net}",
                                    f"{levels[net] * vdd:g}")
                        for k, net in enumerate(latch["storage"])]
    if presets:
        lines.append(f"* {len(presets)} storage nets held until the presets are released")
        lines += presets
    wired = [stage.output_net for stage in copy.path.stages[:-1]]
    wired += [load.output_net for load in copy.path.side_loads if load.output_net in nets]
    wires = [line for net in wired for line in wiring.elements(net)]

    start, end = (0.0, vdd) if copy.input_edge == "rise" else (vdd, 0.0)
    return Template((DECKS / "path_copy.sp").read_text()).substitute(
        index=copy.index, label=copy.label, input=_node(copy, copy.path.input_port),
        start=f"{start:g}", pwl=pwl_edge(T1, edge_end, start, end),
        stages="\n".join(lines),
        wires="\n".join(wires), output=_node(copy, copy.path.output_port),
        load=f"{{{load}}}")


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
@dataclass
class PathPlan:
    """The sessions of a corner, each with the copies of its circuit."""
    sessions: list
    copies: list
    vdd: float

    @property
    def runs(self) -> list[Run]:
        return [run for session in self.sessions for run in session.runs]


def group_copies(copies: list[PathCopy]) -> list[list[PathCopy]]:
    """Copies by path and input edge, every slew and load of them in one group."""
    groups = {}
    for copy in copies:
        groups.setdefault((copy.path.name, copy.input_edge), []).append(copy)
    return list(groups.values())


def path_session(name: str, design: Design, copies: list[PathCopy], cells: dict,
                 netlists: dict, nets: dict, corner_name: str, kit, header: dict) -> Session:
    """One circuit of the first copy of a path and input edge, and one run for each of
    its copies: alterparam sets the copy's slew and load, reset brings the circuit back
    to its DC operating point, and the transient runs to the copy's own window end."""
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    used = sorted({cell for copy in copies for cell in copy.path.cells})
    for cell in used:
        if cell not in netlists:
            raise PathError(f"no netlist of {cell}")
    first = copies[0]
    if any((copy.path.name, copy.input_edge) != (first.path.name, first.input_edge)
           for copy in copies):
        raise PathError(f"{name}: a session holds the copies of one path and input edge")
    blocks = [f".param edge_end={_on_grid(T1 + 1e-10)} load=1e-15",
              copy_text(first, cells, netlists, nets, kit, vdd, header)]
    if any(stage.stored is not None for stage in first.stages):
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = Template((DECKS / "path.sp").read_text()).substitute(
        title=f"{design.module} {name} at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"],
        includes="\n".join(f'.include "{include_path(netlists[cell])}"' for cell in used),
        vdd=vdd, copies="\n".join(blocks))
    preset_levels(circuit, f"{design.module} {name} circuit")

    session = f"paths-{name}-{corner_name}"
    step = f"{PATH_STEPS.max_step:.4g}"
    measure = Template((DECKS / "path_measure.sp").read_text())
    runs = []
    for copy in copies:
        end = window_end(copy, header)
        stop = math.ceil((round(end / 1e-13) * 1e-13 + STOP_MARGIN) / STOP_GRID - 1e-9)
        if stop * STOP_GRID > STOP_BOUND:
            raise PathError(f"{copy.label}: the copy asks for a {stop * STOP_GRID * 1e9:.3g} "
                            f"ns transient, over the bound of {STOP_BOUND * 1e9:g} ns")
        lines = [f"alterparam edge_end={_on_grid(T1 + edge_seconds(copy.slew, header))}",
                 f"alterparam load={copy.load * 1e-12:.6g}", "reset", PATH_STEPS.option(),
                 f"tran {step} {stop}e-11 0 {step}"]
        measures = []
        rises = copy.output_edge == "rise"
        lines += measure.substitute(
            index=copy.index, input=_node(first, first.path.input_port),
            output=_node(first, first.path.output_port), input_edge=copy.input_edge,
            output_edge=copy.output_edge,
            input_mid=f"{vdd * header[f'input_threshold_pct_{copy.input_edge}'] / 100:.6g}",
            output_mid=f"{vdd * header[f'output_threshold_pct_{copy.output_edge}'] / 100:.6g}",
            first=f"{vdd * _slew_level(header, copy.output_edge, rises):.6g}",
            last=f"{vdd * _slew_level(header, copy.output_edge, not rises):.6g}",
            at=_on_grid(end)).splitlines()
        measures += [f"{copy.index}_{what}" for what in ("delay", "slew", "end")]
        for position, stage_edge in enumerate(copy.stages):
            if stage_edge.stored is None:
                continue
            stage = stage_edge.stage
            node = Wiring(first, nets).pin(stage.output_net, stage.instance, stage.output_pin)
            held = f"{copy.index}_held{position}"
            lines.append(f"meas tran {held} find v({node}) at={_on_grid(T1)}")
            measures.append(held)
        runs.append(Run(f"{session}:{copy.index}", lines,
                        f"{design.module} {copy.label} at {corner_name}", "path",
                        measures=measures, stop=stop * STOP_GRID,
                        copies={copy.index: f"copy of {copy.label}"}))
    return Session(session, circuit, runs, netlists=[netlists[cell] for cell in used])


def path_plan(design: Design, cells: dict, netlists: dict, nets: dict, corner_name: str, kit,
              header: dict, paths: list[TimedPath] | None = None) -> PathPlan:
    """The sessions of a corner's copies, a path's copies to a session."""
    copies = path_copies(design, cells, paths)
    sessions = []
    for group in group_copies(copies):
        name = f"{group[0].path.name}-{group[0].input_edge}"
        sessions.append(path_session(name, design, group, cells, netlists, nets, corner_name,
                                     kit, header))
    return PathPlan(sessions, copies, corner_of(corner_name)["vdd"])


def _slew_level(header: dict, edge: str, lower: bool) -> float:
    side = "lower" if lower else "upper"
    return header[f"slew_{side}_threshold_pct_{edge}"] / 100.0


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def collect(plan: PathPlan, results: dict) -> dict:
    """Delay and output slew in ns of every copy, by (path, slew, load, input edge).
    A copy with a missing measure, a preset that did not hold or an output short of
    its rail at the end of its window is an error naming the copy."""
    vdd = plan.vdd
    values = {}
    for run in plan.runs:
        if run.name not in results:
            raise SimulationError(f"{run.about}: no result")
        values.update(results[run.name]["values"])
    found = {}
    for copy in plan.copies:
        def value(name):
            key = f"{copy.index}_{name}"
            if key not in values or not isinstance(values[key], (int, float)) \
                    or not math.isfinite(values[key]):
                raise SimulationError(f"{copy.label}: no value for {key}, so the copy did "
                                      "not complete its edge")
            return values[key]

        for position, stage_edge in enumerate(copy.stages):
            if stage_edge.stored is None:
                continue
            held = value(f"held{position}")
            if not abs(held - stage_edge.stored * vdd) <= SETTLED * vdd:
                raise SimulationError(
                    f"{copy.label}: {stage_edge.stage.instance} output is {held:.4g} V as "
                    f"the input ramp begins, not its stored {stage_edge.stored}; the preset "
                    "did not hold")
        end = value("end")
        rail = vdd if copy.output_edge == "rise" else 0.0
        if not abs(end - rail) <= SETTLED * vdd:
            raise SimulationError(f"{copy.label}: the output is {end:.4g} V at the end of "
                                  f"its window, not within {SETTLED:.1%} of {rail:g} V, so "
                                  "the copy did not complete its edge")
        delay, slew = value("delay") * 1e9, value("slew") * 1e9
        if not slew > 0 or not delay > 0:
            raise SimulationError(f"{copy.label}: delay {delay:.4g} ns and slew {slew:.4g} "
                                  "ns must both be positive")
        found[(copy.path.name, copy.slew, copy.load, copy.input_edge)] = {
            "delay_ns": delay, "slew_ns": slew, "output_edge": copy.output_edge}
    return found
