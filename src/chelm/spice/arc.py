# ----------------------------------------------------------------------------
# arc.py  Arc sessions: two copies of a cell, a run a point
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ..kit import Kit, check_slew_derate, corner_of, subckt_ports
from ..records import arc_name
from ..waveform import edge_seconds, pwl_edge
from .session import Run, Session, SimulationError, include_path

DECKS = Path(__file__).parent.parent / "decks"
# Output edges at the smallest loads last about 6 ps, whatever the input ramp, and
# a 10 ps step moved their 20% to 80% time by 13%. A step of exactly 1 ps lined up
# with PWL corners on the 0.1 ps grid and stopped ngspice with 'timestep too
# small', so the step is kept off that grid.
T1 = 0.05e-9
# A copy's window: WINDOW_MARGIN time constants of its drive, at least WINDOW_FLOOR
# ns, and every measured node within SETTLED (a share of vdd) of its rail at its end.
WINDOW_MARGIN = 8.0
WINDOW_FLOOR = 0.05
SETTLED = 0.005
# A transient stops on this grid, in seconds, and at least STOP_MARGIN past its
# window, because a measure at the plot's last time point can miss it.
STOP_GRID = 1e-11
STOP_MARGIN = 1e-12
# Supply energy of a copy is integrated from ENERGY_LEAD before T1, when every copy
# still sits at its DC point, to the end of its settle window.
ENERGY_LEAD = 1e-11
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
UNATE = ("positive_unate", "negative_unate")
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
# A stored value is preset by a conductance from each storage net to its level,
# switched off by PRESET_RELEASE seconds, long before any input moves. An .ic or
# .nodeset on those nets sent ngspice 45 to gmin stepping on every latch copy at
# ff_n40C_1v95, and a session refuses that fallback.
PRESET_SIEMENS = 1e-3
PRESET_RELEASE = (1e-12, 2e-12)
PRESET_SOURCE = (f"vpreset preset 0 pwl(0 1 {PRESET_RELEASE[0]:g} 1 "
                 f"{PRESET_RELEASE[1]:g} 0)")
PRESET_LINE = re.compile(r"^bpreset\S*\s+(.*)$", re.I | re.M)
PRESET_BODY = re.compile(r"^([^\s()]+)\s+0\s+i\s*=\s*\(\s*v\(\s*([^)\s]+)\s*\)\s*-\s*"
                         r"(\S+?)\s*\)\s*\*\s*(\S+)\s*\*\s*v\(preset\)\s*$", re.I)
FORCED = re.compile(r"^\s*\.(ic|nodeset)\b.*$", re.I | re.M)


def port_nodes(ports: list[str], nodes: dict, power: dict, levels: dict, refuse) -> list[str]:
    """The node of every port of a cell copy, in the order of its subcircuit: the copy's
    own node where nodes names one, the shared node of a supply, or high or low for an
    input held at a level. Any other port raises refuse(port)."""
    mapping = []
    for port in ports:
        if port in nodes:
            mapping.append(nodes[port])
        elif port in power:
            mapping.append(power[port])
        elif port in levels:
            mapping.append("high" if levels[port] else "low")
        else:
            raise refuse(port)
    return mapping


def preset_line(name: str, node: str, level: str) -> str:
    """The element that holds node at level (a number or a {parameter}) through the
    operating point and lets it go at PRESET_RELEASE."""
    return (f"bpreset{name} {node} 0 i = (v({node}) - {level}) * {PRESET_SIEMENS:g} "
            "* v(preset)")


def preset_text(latch: dict, tag: str, stored: int, vdd: float) -> str:
    """The preset lines of copy x<tag> of a latch that stores stored."""
    levels = latch["stored"][str(stored)]
    return template("arc_preset.sp").substitute(
        pin=latch["state_pin"], stored=stored, presets="\n".join(
            preset_line(f"{tag}_{k}", f"x{tag}.{net}", f"{levels[net] * vdd:g}")
            for k, net in enumerate(latch["storage"])))


# the control of every preset of a circuit, added once after its copies
PRESET_RELEASE_TEXT = f"* release of the presets\n{PRESET_SOURCE}\n"


def preset_levels(circuit: str, where: str) -> dict:
    """The level that each preset element of a circuit holds its node at, by node."""
    forced = FORCED.search(circuit)
    if forced:
        raise SimulationError(f"{where}: '{forced.group(0).strip()}' presets by ngspice's "
                              "initial conditions, which fall back to gmin stepping; "
                              "storage nets are preset by a released conductance")
    given = {}
    for body in PRESET_LINE.findall(circuit):
        match = PRESET_BODY.match(body.strip())
        if not match or match.group(1).lower() != match.group(2).lower():
            raise SimulationError(f"{where}: unparsed preset line '{body.strip()}'")
        node, value = match.group(1).lower(), match.group(3)
        if node in given:
            raise SimulationError(f"{where}: two presets hold v({node})")
        try:
            given[node] = float(value)
        except ValueError:
            raise SimulationError(f"{where}: preset level '{value}' of v({node}) is not a "
                                  "number") from None
    return given


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


@dataclass(frozen=True)
class Steps:
    """Time step control of a transient: the largest step in s and ngspice's
    truncation tolerances."""
    max_step: float
    reltol: float
    trtol: float

    def option(self) -> str:
        return f"option reltol={self.reltol:g} trtol={self.trtol:g}"


STEPS = Steps(max_step=9.876543e-12, reltol=1e-7, trtol=1)
# the noise run: half the step, tolerances ten times tighter
NOISE_STEPS = Steps(max_step=STEPS.max_step / 2, reltol=STEPS.reltol / 10, trtol=STEPS.trtol)


@dataclass
class Job:
    """One arc's points, with the drive terms of their windows and, for a latch, its
    storage nets and their levels (discovery's latch group)."""
    arc: dict
    points: list
    terms: dict
    latch: dict | None = None


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------
@dataclass
class Copy:
    """One copy of the cell in an arc's circuit: the edges of its related pin and of its
    output, its side input levels, its stages from the related pin to the output and,
    for a preset copy, the value its latch stores."""
    index: str
    input_edge: str
    output_edge: str
    state: dict
    path: list
    label: str
    stored: int | None = None
    own_columns: bool = False
    supplies: tuple = ()

    def nodes(self) -> list[tuple[str, str, bool]]:
        """(tag, node, rises) of the output and of each inner stage output."""
        found = [("out", f"out{self.index}", self.output_edge == "rise")]
        for k, stage in enumerate(self.path[:-1]):
            found.append((f"n{k}", f"x{self.index}.{stage['output']}",
                          stage["output_edge"] == "rise"))
        return found

    def columns(self, tag: str, rises: bool) -> tuple[str, str]:
        """Delay and slew columns of an inner stage. Copies that share their stages name
        them by input edge and node edge; a copy whose stages are its own names them by
        its output edge, so that the two copies never give one name."""
        if self.own_columns:
            return f"{self.output_edge}_{tag}_delay", f"{self.output_edge}_{tag}_slew"
        return f"{tag}_delay_in_{self.input_edge}", f"{tag}_slew_{'rise' if rises else 'fall'}"

    def source(self, port: str) -> str:
        return f"vsupply{self.index}_{port.lower()}"

    def supply_node(self, port: str) -> str:
        return f"supply{self.index}_{port.lower()}"


def supply_ports(netlist: Path, cell: str, kit: Kit) -> tuple:
    """The cell's ports that sit at vdd (supply and n-well), in port order."""
    power = kit.power_ports
    return tuple(port for port in subckt_ports(netlist, cell) if power.get(port) == "vdd")


def arc_copies(arc: dict, latch: dict | None = None, supplies: tuple = (),
               prefix: str = "") -> list[Copy]:
    """The copies of one arc, in the order of their circuit, each with a source of its
    own on every port of supplies. A unate arc has one copy for each input edge. An
    edge arc of a latch moves its output once a pulse, so it has one copy for each
    state, preset to the state's stored value, and each takes the enable's opening
    edge. prefix goes before every copy's index, so that several arcs can share one
    circuit."""
    where = arc_name(arc)
    sense = arc["timing_sense"]
    if sense in UNATE:
        positive = sense == "positive_unate"
        copies = [Copy(edge[0], edge, edge if positive else OPPOSITE[edge], arc["states"][0],
                       arc["paths"][edge if positive else OPPOSITE[edge]], f"input {edge}")
                  for edge in EDGES]
    elif sense == "non_unate" and arc.get("timing_type") in EDGE_TYPES:
        if not latch:
            raise SimulationError(f"{where}: an edge arc needs the cell's latch group")
        opening = EDGE_TYPES[arc["timing_type"]]
        if arc["related_pin"] != latch["enable"] or \
                opening != ("rise" if latch["enable_level"] else "fall"):
            raise SimulationError(f"{where}: a {arc['timing_type']} arc is not the opening "
                                  f"edge of enable {latch['enable']}, open at "
                                  f"{latch['enable_level']}")
        pin = latch["state_pin"]
        by_state = arc.get("paths_by_state") or []
        if len(by_state) != len(arc["states"]):
            raise SimulationError(f"{where}: {len(by_state)} stage paths for "
                                  f"{len(arc['states'])} states")
        copies = []
        for state, paths in zip(arc["states"], by_state):
            if state.get(pin) not in (0, 1):
                raise SimulationError(f"{where}: state {state} stores no value of {pin}")
            if len(paths) != 1:
                raise SimulationError(f"{where}: state {state} makes output edges "
                                      f"{sorted(paths)}, not one")
            (output, path), = paths.items()
            stored = state[pin]
            if arc["pin"] == pin and output != ("rise" if stored == 0 else "fall"):
                raise SimulationError(f"{where}: state {state} makes {pin} {output} from "
                                      f"{pin}={stored}")
            side = {name: level for name, level in state.items() if name != pin}
            copies.append(Copy(f"s{stored}", opening, output, side, path,
                               f"input {opening} with {pin} stored {stored}", stored))
        if len({copy.stored for copy in copies}) != len(copies):
            raise SimulationError(f"{where}: two states store one value of {pin}")
        copies.sort(key=lambda copy: EDGES.index(copy.output_edge))
    else:
        raise SimulationError(f"{where}: {sense} {arc.get('timing_type')} arcs have no deck")

    if sorted(copy.output_edge for copy in copies) != sorted(EDGES):
        raise SimulationError(f"{where}: the copies give output edges "
                              f"{[copy.output_edge for copy in copies]}, not one of each")
    shared = len({tuple(stage["output"] for stage in copy.path[:-1]) for copy in copies}) == 1
    if not shared or len({copy.input_edge for copy in copies}) == 1:
        for copy in copies:
            copy.own_columns = True
    for copy in copies:
        copy.supplies = tuple(supplies)
        copy.index = prefix + copy.index
    return copies


# ----------------------------------------------------------------------------
# Settle windows
# ----------------------------------------------------------------------------
def drive(physics: dict) -> dict:
    """The terms of a copy's settle window from the arc's physics (model.arc_physics),
    for each output edge: the inner stages' Elmore time and the output stage's own
    Elmore time in ns, and the output stage's R in kohm, which the load sees."""
    terms = {}
    for edge in EDGES:
        try:
            entry = physics[edge]
            inner, own, r = (float(entry[k]) for k in ("stage_tau", "output_tau", "resistance"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"arc physics of the {edge} edge lacks a drive term: {error}") \
                from None
        if not (math.isfinite(inner) and math.isfinite(own) and math.isfinite(r)
                and inner >= 0 and own > 0 and r > 0):
            raise ValueError(f"arc physics of the {edge} edge has a drive term out of range: "
                             f"inner tau {inner} ns, output tau {own} ns, R {r} kohm")
        terms[edge] = {"inner_tau": inner, "output_tau": own, "resistance": r}
    return terms


def elmore_time(terms: dict, load: float) -> float:
    """Elmore time constant in ns of the slower output edge at load pF."""
    return max(t["inner_tau"] + t["output_tau"] + t["resistance"] * load
               for t in terms.values())


def settle_window(terms: dict, load: float) -> float:
    """Time in ns from the end of an input ramp until every measured node of the copy
    lies within SETTLED of its rail: WINDOW_MARGIN Elmore time constants of the
    slower edge, and at least WINDOW_FLOOR."""
    return max(WINDOW_FLOOR, WINDOW_MARGIN * elmore_time(terms, load))


def ramp_seconds(slew: float, header: dict) -> float:
    """Seconds of a straight 0 to 100% ramp whose 20% to 80% time is slew ns."""
    check_slew_derate(header.get("slew_derate_from_library"), "kit header")
    share = (float(header["slew_upper_threshold_pct_rise"])
             - float(header["slew_lower_threshold_pct_rise"])) / 100.0
    return slew / share * 1e-9


def input_seconds(slew: float, header: dict, shape: str = "driver") -> float:
    """Seconds of a copy's input edge from 0 to 100%: the driver waveform of the
    written tables, or a straight ramp where shape is 'ramp'."""
    if shape == "driver":
        return edge_seconds(slew, header)
    if shape == "ramp":
        return ramp_seconds(slew, header)
    raise ValueError(f"unknown input edge shape '{shape}'")


def window_end(point, terms: dict, header: dict, shape: str = "driver") -> float:
    """Seconds from 0 to the end of a point's settle window."""
    return (T1 + input_seconds(point.slew, header, shape)
            + settle_window(terms, point.load) * 1e-9)


def energy_window(point, terms: dict, header: dict,
                  shape: str = "driver") -> tuple[float, float]:
    """Seconds from 0 to the begin and the end of a point's energy window, on the grid
    of its measures."""
    return (round((T1 - ENERGY_LEAD) / 1e-13) * 1e-13,
            round(window_end(point, terms, header, shape) / 1e-13) * 1e-13)


def stop_steps(point, terms: dict, header: dict, shape: str = "driver") -> int:
    """A point's stop time in STOP_GRID steps: at least 1 ps past the end of its own
    window, rounded up. It depends on the point and the corner's drive terms only,
    never on the other points of a session."""
    end = round(window_end(point, terms, header, shape) / 1e-13) * 1e-13
    return math.ceil((end + STOP_MARGIN) / STOP_GRID - 1e-9)


def _on_grid(seconds: float) -> str:
    """A PWL corner on the 0.1 ps grid, which the maximum step is kept off."""
    return f"{round(seconds / 1e-13)}e-13"


def _levels(header: dict, vdd: float) -> dict:
    return {
        "mid": vdd * float(header["input_threshold_pct_rise"]) / 100.0,
        "low": vdd * float(header["slew_lower_threshold_pct_rise"]) / 100.0,
        "high": vdd * float(header["slew_upper_threshold_pct_rise"]) / 100.0,
    }


# ----------------------------------------------------------------------------
# Circuit and runs
# ----------------------------------------------------------------------------
def copy_blocks(cell: str, netlist: Path, arc: dict, corner_name: str, kit: Kit,
                latch: dict | None = None, prefix: str = "", ramp_end: str = "ramp_end",
                load: str = "load", shape: str = "driver") -> list[str]:
    """The text of each copy of an arc (arc_copies with prefix), whose input edge (the
    driver waveform, or a straight ramp where shape is 'ramp') ends at the parameter
    ramp_end and whose load is the parameter load."""
    copies = arc_copies(arc, latch, supply_ports(netlist, cell, kit), prefix)
    vdd = corner_of(corner_name)["vdd"]
    power = kit.power_ports
    blocks = []
    for copy in copies:
        index = copy.index
        mapping = []
        for port in subckt_ports(netlist, cell):
            if port == arc["related_pin"]:
                mapping.append(f"in{index}")
            elif port == arc["pin"]:
                mapping.append(f"out{index}")
            elif port in copy.supplies:
                mapping.append(copy.supply_node(port))
            elif port in power:
                mapping.append(power[port])
            elif port in copy.state:
                mapping.append("high" if copy.state[port] else "low")
            else:
                mapping.append(f"open{index}_{port}")
        start, end = (0.0, vdd) if copy.input_edge == "rise" else (vdd, 0.0)
        supplies = "\n".join(f"{copy.source(port)} {copy.supply_node(port)} 0 {vdd}"
                             for port in copy.supplies)
        if shape == "driver":
            edge = pwl_edge(T1, ramp_end, start, end)
        elif shape == "ramp":
            edge = f"{_on_grid(T1)} {start:g} {{{ramp_end}}} {end:g}"
        else:
            raise ValueError(f"unknown input edge shape '{shape}'")
        text = template("arc_copy.sp").substitute(
            index=index, edge=copy.input_edge, start=f"{start:g}", pwl=edge,
            supplies=supplies, ports=" ".join(mapping), cell=cell, load=load)
        if copy.stored is not None:
            text += preset_text(latch, index, copy.stored, vdd)
        blocks.append(text)
    return blocks


def arc_circuit(cell: str, netlist: Path, arc: dict, corner_name: str, kit: Kit,
                latch: dict | None = None) -> str:
    """The two copies of a cell for one arc (arc_copies), with the ramp's end and the
    load as parameters. Each copy starts from its own DC operating point, so no edge
    depends on an edge before it; a preset copy's storage nets are held at their levels
    through that operating point and released before the input moves."""
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    blocks = copy_blocks(cell, netlist, arc, corner_name, kit, latch)
    preset = any(copy.stored is not None for copy in arc_copies(arc, latch))
    if preset:
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = template("arc.sp").substitute(
        title=f"{cell} {arc_name(arc)} at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"], netlist=include_path(netlist),
        vdd=vdd, grouping="stored value" if preset else "input edge",
        ramp_end=_on_grid(T1 + 1e-10), load="1e-15", copies="\n".join(blocks))
    check_presets(circuit, arc, latch, vdd)
    return circuit


def check_presets(circuit: str, arc: dict, latch: dict | None, vdd: float,
                  prefix: str = ""):
    """Refuse a circuit whose presets do not set each copy as the arc's states need:
    every storage net of a preset copy set to the level of its stored value, each stored
    value of the states given once, no preset on any other node, and no .ic or .nodeset."""
    where = f"{arc_name(arc)} circuit"
    given = preset_levels(circuit, where)
    copies = [copy for copy in arc_copies(arc, latch, prefix=prefix)
              if copy.stored is not None]
    if not copies:
        if given:
            raise SimulationError(f"{where}: a preset on {', '.join(sorted(given))}, but no "
                                  "copy is preset")
        return

    pin = latch["state_pin"]
    found = {}
    for copy in copies:
        levels = {}
        for net in latch["storage"]:
            node = f"x{copy.index}.{net}".lower()
            if node not in given:
                raise SimulationError(f"{where}: copy {copy.index} has no preset of v({node}), "
                                      f"so its {pin} would start wherever the operating point "
                                      "falls")
            levels[net] = given.pop(node)
        stores = [int(value) for value, table in latch["stored"].items()
                  if all(abs(levels[net] - table[net] * vdd) <= SETTLED * vdd
                         for net in latch["storage"])]
        if len(stores) != 1:
            raise SimulationError(f"{where}: the preset levels {levels} of copy {copy.index} "
                                  f"store no single value of {pin}")
        found.setdefault(stores[0], []).append(copy.index)
    twice = {value: names for value, names in found.items() if len(names) > 1}
    if twice:
        value, names = next(iter(twice.items()))
        raise SimulationError(f"{where}: copies {' and '.join(names)} are both preset to "
                              f"{pin}={value}; each stored value is given once")
    for copy in copies:
        if copy.index not in found.get(copy.stored, []):
            actual = next(value for value, names in found.items() if copy.index in names)
            raise SimulationError(f"{where}: copy {copy.index} is preset to {pin}={actual}, "
                                  f"but its state stores {pin}={copy.stored}")
    wanted = sorted(state[pin] for state in arc["states"])
    if sorted(found) != wanted:
        raise SimulationError(f"{where}: the copies store {pin}={sorted(found)}, the arc's "
                              f"states {wanted}")
    if given:
        raise SimulationError(f"{where}: a preset on {', '.join(sorted(given))}, which no "
                              "copy stores on")


def point_parameters(point, header: dict, ramp_end: str = "ramp_end",
                     load: str = "load", shape: str = "driver") -> list[str]:
    """The lines that set the end of a point's input edge and its load."""
    return [f"alterparam {ramp_end}={_on_grid(T1 + input_seconds(point.slew, header, shape))}",
            f"alterparam {load}={point.load * 1e-12:.6g}"]


def transient_line(steps: Steps, stop: int) -> str:
    """The transient of a run that stops after stop STOP_GRID steps."""
    step = f"{steps.max_step:.4g}"
    return f"tran {step} {stop}e-11 0 {step}"


def point_run(name: str, about: str, copies: list[Copy], point, terms: dict, header: dict,
              vdd: float, steps: Steps, kind: str) -> Run:
    """A point's run: every parameter, the options, its own stop and step, and the
    measures of both copies."""
    stop = stop_steps(point, terms, header)
    lines = point_parameters(point, header) + ["reset", steps.option(),
                                               transient_line(steps, stop)]
    measured, measures, described = point_measures(copies, point, terms, header, vdd)
    if len(set(measures)) != len(measures):
        raise SimulationError(f"{about}: the copies give one measure name twice")
    return Run(name, lines + measured, about, kind, measures=measures, stop=stop * STOP_GRID,
               copies=described)


def point_measures(copies: list[Copy], point, terms: dict, header: dict,
                   vdd: float, shape: str = "driver") -> tuple[list[str], list[str], dict]:
    """The measure lines of the copies at a point, the names they print and what each
    copy is, by its index."""
    levels = _levels(header, vdd)
    at = _on_grid(window_end(point, terms, header, shape))
    begin = _on_grid(T1 - ENERGY_LEAD)
    lines, measures, described = [], [], {}
    for copy in copies:
        index, edge = copy.index, copy.input_edge
        if copy.stored is not None:
            lines.append(f"meas tran {index}_out_start find v(out{index}) at={_on_grid(T1)}")
            measures.append(f"{index}_out_start")
        for tag, node, rises in copy.nodes():
            prefix = f"{index}_{tag}"
            lines += template("arc_measure.sp").substitute(
                prefix=prefix, index=index, node=node, edge_in=edge,
                edge_node="rise" if rises else "fall",
                first=levels["low" if rises else "high"],
                last=levels["high" if rises else "low"], mid=levels["mid"]).splitlines()
            level = (1 - SETTLED) * vdd if rises else SETTLED * vdd
            lines += template("arc_settle.sp").substitute(
                prefix=prefix, node=node, at=at, level=f"{level:.6g}",
                edge="rise" if rises else "fall").splitlines()
            measures += [f"{prefix}_{what}" for what in ("delay", "slew", "end", "settled")]

        # supply charge and currents, output at the window's begin
        for port in copy.supplies:
            lines += template("arc_energy.sp").substitute(
                index=index, port=port.lower(), source=copy.source(port), begin=begin,
                end=at).splitlines()
            measures += [f"{index}_{what}_{port.lower()}"
                         for what in ("charge", "leak_begin")]
        lines.append(f"meas tran {index}_out_begin find v(out{index}) at={begin}")
        measures.append(f"{index}_out_begin")
        described[index] = f"{copy.label} copy, so an edge did not complete in its window"
    return lines, measures, described


@dataclass
class ArcPlan:
    """An arc's session and, for each of its runs, the point and the run's name, with
    the cell's supply ports and each run's energy window (energy_window)."""
    cell: str
    job: Job
    session: Session
    names: list
    supplies: tuple = ()
    windows: list = field(default_factory=list)
    prefix: str = ""

    @property
    def copies(self) -> list[Copy]:
        return arc_copies(self.job.arc, self.job.latch, self.supplies, self.prefix)


def arc_plan(name: str, cell: str, netlist: Path, job: Job, corner_name: str, kit: Kit,
             header: dict, kinds: list[str], steps: list[Steps]) -> ArcPlan:
    """One session for the points of one arc; point k runs as kinds[k] at steps[k]."""
    netlist = Path(netlist)
    circuit = arc_circuit(cell, netlist, job.arc, corner_name, kit, job.latch)
    supplies = supply_ports(netlist, cell, kit)
    copies = arc_copies(job.arc, job.latch, supplies)
    vdd = corner_of(corner_name)["vdd"]
    runs, names = [], []
    for k, point in enumerate(job.points):
        run_name = f"{name}:{k}"
        about = (f"{cell} {arc_name(job.arc)} at slew {point.slew:.6g} ns, load "
                 f"{point.load:.6g} pF ({kinds[k]} point {k} of {name})")
        runs.append(point_run(run_name, about, copies, point, job.terms, header, vdd,
                              steps[k], kinds[k]))
        names.append(run_name)
    windows = [energy_window(point, job.terms, header) for point in job.points]
    return ArcPlan(cell, job, Session(name, circuit, runs, netlists=[netlist]), names,
                   supplies, windows)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def _copy_name(plan: ArcPlan, k: int, copy: Copy) -> str:
    return f"{plan.session.runs[k].about}, {copy.label}"


def _value(plan: ArcPlan, k: int, copy: Copy, values: dict, name: str) -> float:
    if name not in values:
        raise SimulationError(f"{_copy_name(plan, k, copy)}: no value for {name}")
    return values[name]


def started(plan: ArcPlan, k: int, values: dict, vdd: float):
    """The output of each preset copy must lie within SETTLED of the rail its edge
    leaves when the input ramp begins; otherwise its preset did not hold."""
    for copy in plan.copies:
        if copy.stored is None:
            continue
        value = _value(plan, k, copy, values, f"{copy.index}_out_start")
        rail = 0.0 if copy.output_edge == "rise" else vdd
        if not abs(value - rail) <= SETTLED * vdd:
            raise SimulationError(
                f"{_copy_name(plan, k, copy)}: out{copy.index} is {value:.4g} V as its input "
                f"ramp begins, not within {SETTLED:.1%} of {rail:g} V; the preset stored value "
                "did not hold")


def settled(plan: ArcPlan, k: int, values: dict, vdd: float):
    """Each measured node of both copies of a point must lie within SETTLED of its
    rail at the end of the window; otherwise the window is too short."""
    for copy in plan.copies:
        for tag, node, rises in copy.nodes():
            value = _value(plan, k, copy, values, f"{copy.index}_{tag}_end")
            rail = vdd if rises else 0.0
            if not abs(value - rail) <= SETTLED * vdd:
                raise SimulationError(
                    f"{_copy_name(plan, k, copy)}: {node} is {value:.4g} V at the end of its "
                    f"window, not within {SETTLED:.1%} of {rail:g} V; the settle window is "
                    "too short")


def window_use(plans: list[ArcPlan], results: dict, header: dict) -> dict:
    """The copy that used most of its settle window: the time from the end of its
    input ramp until its slowest node came within SETTLED of its rail, as a share of
    the settle window and in Elmore time constants."""
    worst = None
    for plan in plans:
        copies = plan.copies
        for k, point in enumerate(plan.job.points):
            # a noise run repeats a point at a finer step
            if plan.session.runs[k].kind == "noise":
                continue
            values = results[plan.names[k]]["values"]
            ramp_end = T1 + input_seconds(point.slew, header)
            window = settle_window(plan.job.terms, point.load) * 1e-9
            for copy in copies:
                for tag, node, _ in copy.nodes():
                    spent = values[f"{copy.index}_{tag}_settled"] - ramp_end
                    share = spent / window
                    if worst is None or share > worst["share"]:
                        worst = {"share": share,
                                 "taus": spent * 1e9 / elmore_time(plan.job.terms, point.load),
                                 "copy": _copy_name(plan, k, copy), "node": node}
    if worst is None:
        raise SimulationError("no copy to judge the settle windows by")
    return worst


# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------
def internal_energy(charges: dict, volts: dict, leak_begin: dict, window: float,
                    load: float, vdd: float, out_begin: float, out_end: float,
                    edge: str) -> float:
    """Internal energy in pJ of one output edge: the energy that the copy's supply
    sources deliver over its window, less the charge that the load took, drawn at vdd,
    where the output rises, less the leakage over the window. Charges (C) and leakage
    currents (A) are those each source delivers, by port, and volts each source's
    level. The window is in s, the load in pF and the output levels in V."""
    if edge not in EDGES:
        raise ValueError(f"output edge {edge!r} is neither rise nor fall")
    if not charges:
        raise ValueError("no supply source was measured")
    for name, given in (("levels", volts), ("leakage at the window's begin", leak_begin)):
        if set(given) != set(charges):
            raise ValueError(f"the {name} are given for {sorted(given)}, the charges for "
                             f"{sorted(charges)}")
    numbers = [*charges.values(), *volts.values(), *leak_begin.values(), window, load, vdd,
               out_begin, out_end]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError(f"a value of the energy is not a finite number: {numbers}")
    if not (window > 0 and load >= 0 and vdd > 0):
        raise ValueError(f"window {window:g} s, load {load:g} pF or vdd {vdd:g} V out of range")
    swing = out_end - out_begin
    if not (swing > vdd / 2 if edge == "rise" else swing < -vdd / 2):
        raise ValueError(f"the output goes from {out_begin:.4g} V to {out_end:.4g} V over the "
                         f"window, which is no {edge} edge")

    # The leakage is the DC current of the state before the edge. The current at the
    # window's end still carries the tail of the edge (150 nA at tt on the latch's
    # inner nodes, and a spread of 0.15 fJ between the two noise runs at ss), which
    # belongs to the edge; the state after the edge leaks picoamperes as well.
    supplied = sum(volts[port] * (charges[port] - leak_begin[port] * window)
                   for port in charges) * 1e12
    delivered = load * vdd * swing if edge == "rise" else 0.0
    return supplied - delivered


def copy_energy(plan: ArcPlan, k: int, copy: Copy, values: dict, vdd: float) -> float:
    """A copy's internal energy at point k from its measures. ngspice counts a source's
    current into its positive node, so a source that delivers charge reads negative."""
    measured = {}
    for what in ("charge", "leak_begin"):
        measured[what] = {port: -_value(plan, k, copy, values,
                                        f"{copy.index}_{what}_{port.lower()}")
                          for port in copy.supplies}
    if k >= len(plan.windows):
        raise SimulationError(f"{_copy_name(plan, k, copy)}: the plan holds no energy window")
    begin, end = plan.windows[k]
    try:
        return internal_energy(
            measured["charge"], {port: vdd for port in copy.supplies}, measured["leak_begin"],
            end - begin, plan.job.points[k].load, vdd,
            _value(plan, k, copy, values, f"{copy.index}_out_begin"),
            _value(plan, k, copy, values, f"{copy.index}_out_end"), copy.output_edge)
    except ValueError as error:
        raise SimulationError(f"{_copy_name(plan, k, copy)}: {error}") from None


def collect(plan: ArcPlan, results: dict, vdd: float) -> list[dict]:
    """Rows in ns, pF and pJ, one a point, named by output edge as Liberty names its
    tables. Every point is checked for a held preset and a settled window before any row
    is made."""
    copies = plan.copies
    for k in range(len(plan.job.points)):
        values = results[plan.names[k]]["values"]
        started(plan, k, values, vdd)
        settled(plan, k, values, vdd)
    rows = []
    for k, point in enumerate(plan.job.points):
        values = results[plan.names[k]]["values"]
        row = {"slew": point.slew, "load": point.load, "role": point.role,
               "round": point.round}
        for copy in copies:
            for tag, _, rises in copy.nodes():
                delay = values[f"{copy.index}_{tag}_delay"] * 1e9
                slew = values[f"{copy.index}_{tag}_slew"] * 1e9
                if tag == "out":
                    direction = "rise" if rises else "fall"
                    row[f"cell_{direction}"] = delay
                    row[f"{direction}_transition"] = slew
                else:
                    delay_name, slew_name = copy.columns(tag, rises)
                    row[delay_name] = delay
                    row[slew_name] = slew
            row[f"{copy.output_edge}_power"] = copy_energy(plan, k, copy, values, vdd)
        # a delay may be negative (a fast stage under a slow ramp), a slew never
        for name in ("rise_transition", "fall_transition"):
            if not row[name] > 0:
                raise SimulationError(f"{plan.session.runs[k].about}: {name} is {row[name]}")
        rows.append({key: row[key] for key in columns(copies, row)})
    return rows


def columns(copies: list[Copy], row: dict) -> list[str]:
    """Columns in the order of the sample files: the timing and energy tables, then for
    each inner stage its delays and its slews, the rise column of each pair first."""
    names = ["slew", "load", "role", "round", "cell_rise", "cell_fall", "rise_transition",
             "fall_transition", "rise_power", "fall_power"]
    depth = max(len(copy.path) for copy in copies) - 1
    for k in range(depth):
        pairs = [copy.columns(f"n{k}", stage["output_edge"] == "rise")
                 for copy in copies if k < len(copy.path) - 1
                 for stage in [copy.path[k]]]
        for part in (0, 1):
            names += sorted((pair[part] for pair in pairs), key=lambda name: "rise" not in name)
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise SimulationError(f"inner columns {twice} are named by two copies")
    if set(names) != set(row):
        raise SimulationError(f"measured {sorted(row)}, not {sorted(names)}")
    return names
