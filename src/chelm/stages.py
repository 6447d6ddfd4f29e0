# ----------------------------------------------------------------------------
# stages.py  Channel-connected stages and switch-level evaluation
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from itertools import product

import networkx as nx

from chelm.netlist import Device, Subckt, merge_fingers


class DiscoveryError(Exception):
    pass


PG_TYPES = {
    "VPWR":  "primary_power",
    "KAPWR": "backup_power",
    "VGND":  "primary_ground",
    "VPB":   "nwell",
    "VNB":   "pwell",
}

ROLE_OF_TYPE = {
    "primary_power":  "power",
    "backup_power":   "power",
    "primary_ground": "ground",
    "nwell":          "nwell",
    "pwell":          "pwell",
}


# ----------------------------------------------------------------------------
# Supplies and signal ports
# ----------------------------------------------------------------------------
def supplies(subckt: Subckt) -> tuple[dict[str, str], dict[str, int]]:
    """pg_pins (net to pg_type) and rails (net to logic level)."""
    gates = {device.gate for device in subckt.devices}
    bulks = {device.bulk for device in subckt.devices}
    pg_pins: dict[str, str] = {}
    rails: dict[str, int] = {}
    for port in subckt.ports:
        if port not in PG_TYPES and (port not in bulks or port in gates):
            continue
        if port in gates:
            raise DiscoveryError(f"supply {port} drives a gate")

        on_channel = {device.kind for device in subckt.devices if port in device.channel}
        on_bulk = {device.kind for device in subckt.devices if device.bulk == port}
        if len(on_channel) > 1 or len(on_bulk) > 1:
            raise DiscoveryError(f"supply {port} reaches both nfets and pfets")
        if on_channel:
            role = "power" if on_channel == {"pfet"} else "ground"
            rails[port] = 1 if role == "power" else 0
        elif on_bulk:
            role = "nwell" if on_bulk == {"pfet"} else "pwell"
        else:
            role = None

        pg_type = PG_TYPES.get(port) or {"power": "primary_power", "ground": "primary_ground"}.get(role, role)
        if pg_type is None:
            raise DiscoveryError(f"supply {port} reaches no device")
        if role is not None and ROLE_OF_TYPE[pg_type] != role:
            raise DiscoveryError(f"supply {port} is named as {pg_type} but serves as {role}")
        pg_pins[port] = pg_type
    if 1 not in rails.values() or 0 not in rails.values():
        raise DiscoveryError(f"{subckt.name} has no power rail or no ground rail")
    return pg_pins, rails


def signal_ports(subckt: Subckt, pg_pins: dict) -> tuple[list[str], list[str]]:
    gates = {device.gate for device in subckt.devices}
    channel = {net for device in subckt.devices for net in device.channel}
    signals = [port for port in subckt.ports if port not in pg_pins]
    unused = [port for port in signals if port not in gates and port not in channel]
    if unused:
        raise DiscoveryError(f"port {', '.join(unused)} reaches no device")
    outputs = [port for port in signals if port in channel]
    inputs = [port for port in signals if port not in channel]
    return inputs, outputs


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
@dataclass
class Stage:
    index: int
    devices: list[Device]
    merged: list[Device]
    nets: list[str]
    rails: list[str]
    inputs: list[str]
    outputs: list[str]
    pull_up: nx.MultiGraph
    pull_down: nx.MultiGraph
    power: str | None
    ground: str | None


def _unique(items) -> list:
    return list(dict.fromkeys(items))


def _network(devices: list[Device]) -> nx.MultiGraph:
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.drain, device.source, key=device.name, device=device)
    return graph


def build_stages(subckt: Subckt, rails: dict[str, int]) -> list[Stage]:
    joined = nx.Graph()
    for device in subckt.devices:
        ends = [net for net in device.channel if net not in rails]
        if not ends:
            raise DiscoveryError(f"{device.name} joins two rails")
        joined.add_node(ends[0])
        if len(ends) == 2:
            joined.add_edge(*ends)

    # A channel that ends on a net no other device, gate or port reaches is a supply
    # whose name is not a pg pin (a garbled rail), and would only read as a float later.
    gates = {device.gate for device in subckt.devices}
    ends: dict[str, list[str]] = {}
    for device in subckt.devices:
        for net in device.channel:
            ends.setdefault(net, []).append(device.name)
    for net, names in ends.items():
        if len(names) == 1 and net not in rails and net not in gates and net not in subckt.ports:
            raise DiscoveryError(f"{names[0]} ends on {net}, which no other device or port "
                                 "reaches: a supply rail that is not a pg pin")

    stages = []
    for component in nx.connected_components(joined):
        devices = [d for d in subckt.devices if any(net in component for net in d.channel)]
        nets = _unique(net for d in devices for net in d.channel if net in component)
        outputs = [net for net in nets if net in subckt.ports or net in gates]
        if not outputs:
            raise DiscoveryError(f"stage of {', '.join(d.name for d in devices)} drives nothing")
        stage_rails = _unique(net for d in devices for net in d.channel if net in rails)
        merged = merge_fingers(devices)
        stages.append(Stage(
            index=-1, devices=devices, merged=merged, nets=nets, rails=stage_rails,
            inputs=_unique(d.gate for d in devices), outputs=outputs,
            pull_up=_network([d for d in merged if d.kind == "pfet"]),
            pull_down=_network([d for d in merged if d.kind == "nfet"]),
            power=next((net for net in stage_rails if rails[net] == 1), None),
            ground=next((net for net in stage_rails if rails[net] == 0), None)))

    # order from the inputs
    graph = stage_graph(stages)
    condensed = nx.condensation(graph)
    level = {}
    for node in nx.topological_sort(condensed):
        level[node] = max((level[p] + 1 for p in condensed.predecessors(node)), default=0)
    rank = {i: (level[condensed.graph["mapping"][i]], stages[i].outputs[0]) for i in graph}
    stages = [stages[i] for i in sorted(graph, key=rank.get)]
    for index, stage in enumerate(stages):
        stage.index = index
    return stages


def stage_graph(stages: list[Stage]) -> nx.DiGraph:
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(stages)))
    for a, driver in enumerate(stages):
        for b, load in enumerate(stages):
            if set(driver.outputs) & set(load.inputs):
                graph.add_edge(a, b)
    return graph


# ----------------------------------------------------------------------------
# Switch-level evaluation
# ----------------------------------------------------------------------------
def conducts(device: Device, values: dict) -> bool:
    gate = values.get(device.gate)
    if gate not in (0, 1):
        raise DiscoveryError(f"gate net {device.gate} of {device.name} is {gate if gate else 'not driven'}")
    return gate == (1 if device.kind == "nfet" else 0)


def evaluate_stage(stage: Stage, values: dict, rails: dict[str, int]) -> dict:
    """Every net of the stage as 0, 1, Z (floating) or X (driven both ways)."""
    graph = nx.Graph()
    graph.add_nodes_from(stage.nets)
    for device in stage.merged:
        if conducts(device, values):
            graph.add_edge(*device.channel)
    result = {}
    for component in nx.connected_components(graph):
        levels = {rails[net] for net in component if net in rails}
        value = levels.pop() if len(levels) == 1 else ("X" if levels else "Z")
        result.update((net, value) for net in component if net not in rails)
    return result


def conducting_paths(stage: Stage, values: dict, net: str) -> list[tuple[str, list]]:
    """(rail, [(device, near net, far net), ...]) for every on path from net to a rail."""
    graph = _network([d for d in stage.merged if conducts(d, values)])
    paths = []
    for rail in stage.rails:
        if net not in graph or rail not in graph:
            continue
        allowed = graph.subgraph([n for n in graph if n not in stage.rails or n == rail])
        for edges in nx.all_simple_edge_paths(allowed, net, rail):
            paths.append((rail, [(allowed.edges[edge]["device"], edge[0], edge[1]) for edge in edges]))
    return paths


# ----------------------------------------------------------------------------
# Cell at switch level
# ----------------------------------------------------------------------------
@dataclass
class Latch:
    enable: str
    level: int
    stage: int
    cut: str
    storage: list[str]
    state_pin: str


class Circuit:
    def __init__(self, subckt: Subckt):
        self.subckt = subckt
        self.pg_pins, self.rails = supplies(subckt)
        self.inputs, self.outputs = signal_ports(subckt, self.pg_pins)
        self.stages = build_stages(subckt, self.rails)
        self.driver = {net: stage for stage in self.stages for net in stage.nets}
        self.graph = stage_graph(self.stages)
        self.assignments = [dict(zip(self.inputs, bits))
                            for bits in product((0, 1), repeat=len(self.inputs))]
        self.latch = None
        self.sequence = list(range(len(self.stages)))

        loops = [sorted(scc) for scc in nx.strongly_connected_components(self.graph)
                 if len(scc) > 1 or self.graph.has_edge(next(iter(scc)), next(iter(scc)))]
        if len(loops) > 1:
            raise DiscoveryError("more than one storage loop: "
                                 + "; ".join(", ".join(self._loop_nets(loop)) for loop in loops))
        if loops:
            self.latch = self._find_latch(loops[0])
        self.table = [self.settle(assignment) for assignment in self.assignments]
        self._check_driven()

    def _loop_nets(self, loop: list[int]) -> list[str]:
        inside = {net for i in loop for net in self.stages[i].inputs}
        return [net for i in loop for net in self.stages[i].outputs if net in inside]

    # evaluation
    def evaluate(self, assignment: dict, stored: int | None = None) -> tuple[dict, object]:
        """Net values for one input assignment, and the value the loop drives onto its cut."""
        values = dict(self.rails)
        values.update(assignment)
        driven = None
        if self.latch:
            values[self.latch.cut] = stored
        for index in self.sequence:
            result = evaluate_stage(self.stages[index], values, self.rails)
            if self.latch and index == self.latch.stage:
                driven = result.pop(self.latch.cut)
            values.update(result)
        return values, driven

    def mode(self, assignment: dict) -> str:
        _, low = self.evaluate(assignment, 0)
        _, high = self.evaluate(assignment, 1)
        if low == high and low in (0, 1):
            return "transparent"
        if (low, high) == (0, 1):
            return "hold"
        return f"drives {low} from 0 and {high} from 1"

    def step(self, assignment: dict, stored: int | None = None) -> dict:
        """Values after the inputs take this assignment with the loop holding stored."""
        if not self.latch:
            return self.evaluate(assignment)[0]
        _, driven = self.evaluate(assignment, stored)
        return self.evaluate(assignment, driven)[0]

    def settle(self, assignment: dict) -> list[tuple[dict, bool]]:
        """Every steady state of the assignment, each with whether a stored value holds it."""
        if not self.latch:
            return [(self.evaluate(assignment)[0], False)]
        mode = self.mode(assignment)
        if mode == "hold":
            return [(self.evaluate(assignment, stored)[0], True) for stored in (0, 1)]
        if mode == "transparent":
            return [(self.step(assignment, 0), False)]
        raise DiscoveryError(f"loop on {self.latch.cut} {mode} at {assignment}")

    def _check_driven(self):
        for states in self.table:
            for values, _ in states:
                for stage in self.stages:
                    for net in stage.outputs:
                        if values[net] == "Z":
                            raise DiscoveryError(f"stage output {net} can float (dynamic storage is not read)")
                        if values[net] == "X":
                            raise DiscoveryError(f"stage output {net} is driven high and low at once")

    # storage loop
    def _find_latch(self, loop: list[int]) -> Latch:
        nets = self._loop_nets(loop)
        reasons = []
        for index in loop:
            stage = self.stages[index]
            if all(net in nets for net in stage.inputs):
                continue
            for cut in [net for net in stage.outputs if net in nets]:
                opened = self.graph.copy()
                opened.remove_edges_from([(index, other) for other in loop])
                if not nx.is_directed_acyclic_graph(opened):
                    reasons.append(f"cutting {cut} leaves a loop")
                    continue
                self.sequence = list(nx.lexicographical_topological_sort(opened))
                self.latch = Latch("", 0, index, cut, [cut] + [n for n in nets if n != cut], "")
                try:
                    return self._check_latch()
                except DiscoveryError as error:
                    reasons.append(f"cut at {cut}: {error}")
        self.latch = None
        raise DiscoveryError(f"storage loop through {', '.join(nets)} is not a latch ("
                             + "; ".join(reasons or ["no stage of it has an input from outside"]) + ")")

    def _check_latch(self) -> Latch:
        latch = self.latch
        modes = [self.mode(assignment) for assignment in self.assignments]
        for mode, assignment in zip(modes, self.assignments):
            if mode not in ("hold", "transparent"):
                raise DiscoveryError(f"the loop {mode} at {assignment}")

        # enable and its open level
        for enable, level in product(self.inputs, (1, 0)):
            if all((mode == "transparent") == (assignment[enable] == level)
                   for mode, assignment in zip(modes, self.assignments)):
                break
        else:
            raise DiscoveryError("no single input opens it at one level and holds it at the other")

        # data and feedback elements
        stage = self.stages[latch.stage]
        evaluations = [(assignment, self.evaluate(assignment, stored)[0])
                       for assignment in self.assignments for stored in (0, 1)]
        elements = set()
        for device in stage.merged:
            ons = {(assignment[enable], conducts(device, values)) for assignment, values in evaluations}
            if ons not in ({(level, True), (1 - level, False)}, {(level, False), (1 - level, True)}):
                continue
            passes_data = (level, True) in ons
            for assignment, values in evaluations:
                if (assignment[enable] == level) == passes_data and any(
                        step[0] is device
                        for _, path in conducting_paths(stage, values, latch.cut) for step in path):
                    elements.add(passes_data)
        if elements != {True, False}:
            raise DiscoveryError(f"no pair of elements on {latch.cut} conducts on opposite levels of {enable}")

        # output following the stored value
        held = [assignment for mode, assignment in zip(modes, self.assignments) if mode == "hold"]
        for output in self.outputs:
            if all(self.evaluate(a, 0)[0][output] != self.evaluate(a, 1)[0][output] for a in held):
                break
        else:
            raise DiscoveryError(f"no output follows the value stored on {latch.cut}")
        latch.enable, latch.level, latch.state_pin = enable, level, output
        return latch
