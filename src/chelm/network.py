# ----------------------------------------------------------------------------
# network.py  Switched-resistor network of an arc, exact and in ngspice
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import brentq

from .elmore import device_resistance, elmore_stack, stage_chain
from .kit import corner_of
from .model import net_capacitance
from .netlist import read_subckt
from .records import arc_name
from .spice import Run
from .spice.arc import T1, _levels, _on_grid, arc_copies, ramp_seconds, template

DECKS = Path(__file__).parent / "decks"

# An ngspice run of a network must give its computed delay and slew to this share of
# the value or this many ns, whichever is larger.
PERCENT  = 1.0
FLOOR_NS = 0.0002

# The ideal switch: its on resistance is a ten-millionth of the smallest device's.
SWITCH_ON  = 1e-3
SWITCH_OFF = 1e15

# A switch fires at the first time point past its threshold, so the largest step is
# kept to this share of the fastest stage's delay, within these bounds in s.
STEP_SHARE = 1 / 40
STEP_RANGE = (1e-15, 1e-12)

# a stage settles to within e^-SPAN of its rail, and every crossing is first
# bracketed on this many points of that span
SPAN = 40.0
BRACKETS = 4000

LN2 = math.log(2)


class NetworkError(Exception):
    pass


# ----------------------------------------------------------------------------
# Networks of an arc
# ----------------------------------------------------------------------------
@dataclass
class Stage:
    """One stage's switching path from its output (node 0) to its rail: resistance k
    joins node k to node k+1 and the last one to the rail. A charged node starts at the
    opposite rail and the others at the final one. A switching device conducts from the
    moment its input crosses the delay threshold."""
    output: str
    resistances: list
    capacitances: list
    charged: list
    switching: list
    rises: bool
    input_rises: bool


@dataclass
class Network:
    cell: str
    arc: str
    input_edge: str
    output_edge: str
    stages: list

    @property
    def name(self) -> str:
        return f"{self.cell} {self.arc} output {self.output_edge}"


def arc_networks(data: dict, arc: dict, fits: dict) -> list[Network]:
    """The network of each output edge of an arc: every stage from the related pin to the
    output with the effective resistance of each device on its path and the fitted
    capacitance of each net (model.arc_physics takes its Elmore times from the same)."""
    cell_devices = read_subckt(Path(data["netlist"]), data["cell"]).devices
    farads = {net: value * 1e-12 for net, value in net_capacitance(cell_devices, fits).items()}
    networks = []
    for copy in arc_copies(arc, data.get("latch")):
        stages = []
        for stage in copy.path:
            resistance = {d["name"]: device_resistance(d, fits) for d in stage["devices"]}
            resistances, capacitances, charged = stage_chain(stage, resistance, farads)
            stages.append(Stage(stage["output"], resistances, capacitances, charged,
                                [bool(d.get("switching")) for d in stage["devices"]],
                                stage["output_edge"] == "rise", stage["input_edge"] == "rise"))
        networks.append(Network(data["cell"], arc_name(arc), copy.input_edge,
                                copy.output_edge, stages))
    return networks


# ----------------------------------------------------------------------------
# Exact solution
# ----------------------------------------------------------------------------
def chain_solution(resistances, capacitances, initial, final: float):
    """The node voltages v(t) of a chain released at t = 0 from initial, the exact
    solution of C v' = -G (v - final) by the eigenvectors of C^-1/2 G C^-1/2, and the
    chain's decay rates in 1/s."""
    r = np.asarray(resistances, float)
    c = np.asarray(capacitances, float)
    start = np.asarray(initial, float)
    if r.ndim != 1 or r.size == 0 or c.shape != r.shape or start.shape != r.shape:
        raise NetworkError(f"a chain of {r.size} resistances has {c.size} capacitances and "
                           f"{start.size} initial voltages")
    for name, values in (("resistance", r), ("capacitance", c)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise NetworkError(f"a {name} of the chain is not a positive number: {values}")
    conductance = 1.0 / r
    matrix = np.zeros((r.size, r.size))
    for k, g in enumerate(conductance):
        matrix[k, k] += g
        if k + 1 < r.size:
            matrix[k + 1, k + 1] += g
            matrix[k, k + 1] -= g
            matrix[k + 1, k] -= g
    scale = 1.0 / np.sqrt(c)
    rates, vectors = np.linalg.eigh(scale[:, None] * matrix * scale[None, :])
    if not np.all(rates > 0):
        raise NetworkError(f"the chain has a decay rate of {rates.min()} 1/s")
    weights = vectors.T @ ((start - final) / scale)
    shapes = scale[:, None] * vectors

    def voltages(t):
        t = np.atleast_1d(np.asarray(t, float))
        return final + shapes @ (np.exp(-np.outer(rates, t)) * weights[:, None])
    return voltages, rates


def first_crossing(voltage, level: float, rises: bool, span: float) -> float:
    """The first time in (0, span] at which voltage(t) reaches level on its way to the
    rail of its edge."""
    sign = 1.0 if rises else -1.0
    times = np.linspace(0.0, span, BRACKETS + 1)
    values = sign * (voltage(times) - level)
    past = np.nonzero(values >= 0)[0]
    if past.size == 0:
        raise NetworkError(f"the node never reaches {level:.4g} V within {span:.3g} s")
    k = int(past[0])
    if k == 0:
        return 0.0
    return brentq(lambda t: sign * (float(voltage(t)[0]) - level), times[k - 1], times[k],
                  xtol=1e-18, rtol=1e-14)


def stage_loads(network: Network, load: float) -> list[list[float]]:
    """Node capacitances of each stage in F, the load (F) added to the output node."""
    found = [list(stage.capacitances) for stage in network.stages]
    found[-1][0] += load
    return found


def closed_form(network: Network, load: float) -> float:
    """ln2 times the Elmore delay of every stage, in s (MOS and Delay Models, slides 59
    and 68), with load in F."""
    return LN2 * sum(elmore_stack(stage.resistances, capacitances, stage.charged)
                     for stage, capacitances in zip(network.stages, stage_loads(network, load)))


def response(network: Network, slew: float, load: float, header: dict, vdd: float) -> dict:
    """Exact delay and output slew in ns of the network under the straight input ramp
    of slew ns (0 for a step) into load pF, at the library's thresholds, with the
    closed form beside them and the time in s at which the output passes its last
    slew threshold."""
    levels = _levels(header, vdd)
    ramp = ramp_seconds(slew, header) if slew > 0 else 0.0
    share = levels["mid"] / vdd
    start = T1 + ramp * (share if network.input_edge == "rise" else 1 - share)
    time = start
    capacitances = stage_loads(network, load * 1e-12)
    for k, (stage, farads) in enumerate(zip(network.stages, capacitances)):
        final = vdd if stage.rises else 0.0
        initial = [vdd - final if charged else final for charged in stage.charged]
        voltages, rates = chain_solution(stage.resistances, farads, initial, final)
        span = SPAN / float(rates.min())

        def output(t, voltages=voltages):
            return voltages(t)[0]
        if k < len(network.stages) - 1:
            time += first_crossing(output, levels["mid"], stage.rises, span)
            continue
        middle = first_crossing(output, levels["mid"], stage.rises, span)
        first, last = ("low", "high") if stage.rises else ("high", "low")
        begin = first_crossing(output, levels[first], stage.rises, span)
        end = first_crossing(output, levels[last], stage.rises, span)
    return {"delay": (time + middle - start) * 1e9, "slew": (end - begin) * 1e9,
            "closed_form": closed_form(network, load * 1e-12) * 1e9, "end": time + end}


# ----------------------------------------------------------------------------
# RC netlist
# ----------------------------------------------------------------------------
def network_text(network: Network, index: str, ramp_end: str, load: str, vdd: float) -> str:
    """The network as resistors, capacitors and ideal switches, its input a straight ramp
    of its own that ends at the parameter ramp_end, its output out<index> loaded by the
    parameter load."""
    start, end = (0.0, vdd) if network.input_edge == "rise" else (vdd, 0.0)
    blocks = [f"* network {index}: {network.name}",
              f"vin{index} in{index} 0 pwl(0 {start:g} {_on_grid(T1)} {start:g} {{{ramp_end}}} "
              f"{end:g})"]
    control = f"in{index}"
    for k, stage in enumerate(network.stages):
        count = len(stage.resistances)
        nodes = [f"n{index}_{k}_{j}" for j in range(count)]
        if k == len(network.stages) - 1:
            nodes[0] = f"out{index}"
        rail = "top" if stage.rises else "0"
        final = vdd if stage.rises else 0.0
        levels = {node: (vdd - final if charged else final)
                  for node, charged in zip(nodes, stage.charged)}
        sense = f"{control} half" if stage.input_rises else f"half {control}"
        elements = []
        for j, resistance in enumerate(stage.resistances):
            upper, lower = nodes[j], nodes[j + 1] if j + 1 < count else rail
            if stage.switching[j]:
                inner = f"x{index}_{k}_{j}"
                levels[inner] = levels[upper]
                elements += [f"r{index}_{k}_{j} {upper} {inner} {resistance!r}",
                             f"s{index}_{k}_{j} {inner} {lower} {sense} chelm_switch"]
            else:
                elements.append(f"r{index}_{k}_{j} {upper} {lower} {resistance!r}")
        for j, capacitance in enumerate(stage.capacitances):
            value = (f"{{{capacitance!r} + {load}}}" if nodes[j].startswith("out")
                     else repr(capacitance))
            elements.append(f"c{index}_{k}_{j} {nodes[j]} 0 {value}")
        blocks.append(Template((DECKS / "playback_stage.sp").read_text()).substitute(
            network=index, stage=k, output=stage.output, edge="rises" if stage.rises else "falls",
            control=control, input_edge="rise" if stage.input_rises else "fall",
            elements="\n".join(elements),
            initial=" ".join(f"v({node})={level:g}" for node, level in levels.items())))
        control = nodes[0]
    return "\n".join(blocks)


def network_circuit(networks: list, corner: str, header: dict, title: str) -> str:
    """networks holds (index, network, ramp parameter, load parameter)."""
    vdd = corner_of(corner)["vdd"]
    parameters = sorted({f"{ramp}={_on_grid(T1 + 1e-10)}" for _, _, ramp, _ in networks}
                        | {f"{load}=1e-15" for _, _, _, load in networks})
    return Template((DECKS / "playback_network.sp").read_text()).substitute(
        title=title, vdd=vdd, mid=f"{_levels(header, vdd)['mid']:g}", ron=f"{SWITCH_ON:g}",
        roff=f"{SWITCH_OFF:g}", parameters=".param " + " ".join(parameters),
        networks="\n".join(network_text(network, index, ramp, load, vdd)
                           for index, network, ramp, load in networks))


def network_run(name: str, about: str, networks: list, points: dict, exact: dict,
                header: dict, vdd: float, kind: str) -> Run:
    """One run of every network at its own point; points and exact are keyed by each
    network's index, exact holding its response."""
    levels = _levels(header, vdd)
    shortest = min(min(entry["delay"], entry["slew"]) for entry in exact.values()) * 1e-9
    step = min(max(shortest * STEP_SHARE, STEP_RANGE[0]), STEP_RANGE[1])
    stop = math.ceil(max(entry["end"] for entry in exact.values()) * 1.2 / 1e-11) + 1
    lines, given = [], {}
    for index, _, ramp, load in networks:
        if given.setdefault((ramp, load), points[index]) != points[index]:
            raise NetworkError(f"{about}: networks of one ramp and load at two points")
    for (ramp, load), point in given.items():
        lines += [f"alterparam {ramp}={_on_grid(T1 + ramp_seconds(point.slew, header))}",
                  f"alterparam {load}={point.load * 1e-12:.6g}"]
    lines += ["reset", "option reltol=1e-06", f"tran {step:.4g} {stop}e-11 0 {step:.4g} uic"]
    measures, described = [], {}
    for index, network, _, _ in networks:
        rises = network.output_edge == "rise"
        lines += template("arc_measure.sp").substitute(
            prefix=f"{index}_out", index=index, node=f"out{index}",
            edge_in=network.input_edge, edge_node=network.output_edge,
            first=levels["low" if rises else "high"], last=levels["high" if rises else "low"],
            mid=levels["mid"]).splitlines()
        measures += [f"{index}_out_delay", f"{index}_out_slew"]
        point = points[index]
        described[index] = (f"network of {network.name} at slew {point.slew:.6g} ns, load "
                            f"{point.load:.6g} pF")
    return Run(name, lines, about, kind, measures=measures, stop=stop * 1e-11,
               copies=described)


def network_faults(network: Network, where: str, exact: dict, measured: dict) -> list[str]:
    """The ngspice delay and slew of a network against its exact solution."""
    faults = []
    for kind in ("delay", "slew"):
        allowed = max(PERCENT / 100 * abs(exact[kind]), FLOOR_NS)
        if not abs(measured[kind] - exact[kind]) <= allowed:
            faults.append(f"{network.name} at {where}: ngspice {kind} {measured[kind] * 1e3:.3f} "
                          f"ps against the exact {exact[kind] * 1e3:.3f} ps, not within "
                          f"{PERCENT:g}% or {FLOOR_NS * 1e3:g} ps")
    return faults
