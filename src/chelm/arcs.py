# ----------------------------------------------------------------------------
# arcs.py  Functions, sensitising states, stacks and leakage states
# ----------------------------------------------------------------------------
from itertools import combinations, product

from chelm.stages import Circuit, DiscoveryError, conducting_paths

EDGE = {0: "fall", 1: "rise"}


# ----------------------------------------------------------------------------
# Two-level minimisation
# ----------------------------------------------------------------------------
def minimal_sop(count: int, ones, cares=None) -> list[tuple]:
    """Fewest products covering ones; a product is a tuple of 0, 1 or None per variable."""
    ones = set(ones)
    every = set(product((0, 1), repeat=count))
    cares = every if cares is None else set(cares)
    if not ones:
        return []
    current = ones | (every - cares)
    primes = set()
    for _ in range(count + 1):
        merged, larger = set(), set()
        for a, b in combinations(sorted(current, key=str), 2):
            differ = [i for i in range(count) if a[i] != b[i]]
            if len(differ) == 1 and None not in (a[differ[0]], b[differ[0]]):
                larger.add(a[:differ[0]] + (None,) + a[differ[0] + 1:])
                merged |= {a, b}
        primes |= current - merged
        if not larger:
            break
        current = larger

    def covers(term, minterm):
        return all(bit is None or bit == value for bit, value in zip(term, minterm))

    def literals(terms):
        return sum(bit is not None for term in terms for bit in term)

    primes = sorted(primes, key=lambda term: (literals([term]), str(term)))
    for size in range(1, len(primes) + 1):
        covering = [terms for terms in combinations(primes, size)
                    if all(any(covers(term, minterm) for term in terms) for minterm in ones)]
        if covering:
            best = min(covering, key=literals)
            return sorted(best, key=lambda term: [2 if bit is None else bit for bit in term])
    raise DiscoveryError("no cover found")


def liberty_expression(names: list[str], terms: list[tuple]) -> str:
    if not terms:
        return "0"
    products = ["&".join(("" if bit else "!") + name for name, bit in zip(names, term) if bit is not None)
                for term in terms]
    return "|".join(products) if all(products) else "1"


def sdf_condition(names: list[str], terms: list[tuple]) -> str:
    products = [" && ".join(f"{name} == 1'b{bit}" for name, bit in zip(names, term) if bit is not None)
                for term in terms]
    if len(products) == 1:
        return products[0]
    return " || ".join(f"({text})" for text in products)


def _when(names: list[str], states: list[dict]) -> tuple[str, str]:
    names = [name for name in names if any(name in state for state in states)]
    ones = {bits for state in states
            for bits in product(*[(state[name],) if name in state else (0, 1) for name in names])}
    terms = minimal_sop(len(names), ones)
    if terms == [(None,) * len(names)]:
        return "", ""
    return liberty_expression(names, terms), sdf_condition(names, terms)


# ----------------------------------------------------------------------------
# Functions and latch
# ----------------------------------------------------------------------------
def _state_rows(circuit: Circuit):
    """(assignment, values, held) for every steady state of the cell."""
    for assignment, states in zip(circuit.assignments, circuit.table):
        for values, held in states:
            yield assignment, values, held


def functions(circuit: Circuit) -> dict[str, str]:
    names = list(circuit.inputs)
    latch = circuit.latch
    if latch:
        names.append("IQ")
    result = {}
    for output in circuit.outputs:
        ones, cares = set(), set()
        for assignment, values, _ in _state_rows(circuit):
            bits = tuple(assignment[name] for name in circuit.inputs)
            if latch:
                bits += (values[latch.state_pin],)
            cares.add(bits)
            if values[output] == 1:
                ones.add(bits)
        expression = liberty_expression(names, minimal_sop(len(names), ones, cares))
        # the bare state name, as the kit writes it: Yosys dfflibmap takes a latch
        # output only where its function is exactly IQ
        result[output] = expression if expression == "IQ" else f"({expression})"
    return result


def latch_group(circuit: Circuit) -> dict | None:
    latch = circuit.latch
    if not latch:
        return None
    names = [name for name in circuit.inputs if name != latch.enable]
    ones = {tuple(assignment[name] for name in names)
            for assignment, values, _ in _state_rows(circuit)
            if assignment[latch.enable] == latch.level and values[latch.state_pin] == 1}
    return {"data_in": liberty_expression(names, minimal_sop(len(names), ones)),
            "enable": latch.enable, "enable_level": latch.level, "storage": latch.storage,
            "state_pin": latch.state_pin, "stored": stored_levels(circuit),
            "constraints": latch_constraints(circuit)}


def stored_levels(circuit: Circuit) -> dict:
    """The level of every storage net while the latch holds each value of its output,
    keyed "0" and "1" by the output's value. Every holding input state must agree."""
    latch = circuit.latch
    found: dict[str, dict] = {}
    for assignment in circuit.assignments:
        if circuit.mode(assignment) != "hold":
            continue
        for stored in (0, 1):
            values = circuit.evaluate(assignment, stored)[0]
            key = str(values[latch.state_pin])
            levels = {net: values[net] for net in latch.storage}
            if found.setdefault(key, levels) != levels:
                raise DiscoveryError(f"storage nets of {latch.cut} hold {levels} and "
                                     f"{found[key]} for the same {latch.state_pin}")
    if set(found) != {"0", "1"}:
        raise DiscoveryError(f"the latch on {latch.cut} does not hold both values of "
                             f"{latch.state_pin}")
    return found


def latch_constraints(circuit: Circuit) -> list[dict]:
    """Setup and hold of every data input against the closing edge of the enable, and
    the least width of the enable's open pulse."""
    latch = circuit.latch
    closing = "falling" if latch.level == 1 else "rising"
    data = [name for name in circuit.inputs if name != latch.enable]
    found = [{"pin": name, "related_pin": latch.enable, "timing_type": f"{kind}_{closing}"}
             for kind in ("setup", "hold") for name in data]
    found.append({"pin": latch.enable, "related_pin": latch.enable,
                  "timing_type": "min_pulse_width",
                  "pulse": "high" if latch.level == 1 else "low",
                  "related_output_pin": latch.state_pin})
    return found


# ----------------------------------------------------------------------------
# Power pins
# ----------------------------------------------------------------------------
def related_pins(circuit: Circuit) -> dict[str, dict]:
    pins = {}
    for pin in circuit.inputs + circuit.outputs:
        if pin in circuit.inputs:
            stage = next(stage for stage in circuit.stages if pin in stage.inputs)
        else:
            stage = circuit.driver[pin]
        if not stage.power or not stage.ground:
            raise DiscoveryError(f"stage {stage.index} on pin {pin} lacks a power or ground rail")
        pins[pin] = {"direction": "input" if pin in circuit.inputs else "output",
                     "related_power_pin": stage.power, "related_ground_pin": stage.ground}
    return pins


# ----------------------------------------------------------------------------
# Switching stacks
# ----------------------------------------------------------------------------
def branch_weight(path: list, gate: str) -> tuple:
    """Order of the worst among the conducting branches that a switching input turns
    on: the most squares (L/W summed along the branch), then the most devices, then
    the switching device placed lowest. Device names settle a full tie, so the netlist's
    order never decides."""
    # Discovery holds no device fit, so squares stand in for R. A branch is of one
    # polarity, and a mix of threshold flavours along it is not weighed.
    squares = sum(device.l / device.w for device, _, _ in path)
    lowest = max(position for position, (device, _, _) in enumerate(path, start=1)
                 if device.gate == gate)
    return round(squares, 9), len(path), lowest, tuple(device.name for device, _, _ in path)


class _Toggle:
    """One toggle of a pin: which stage inputs moved and which stacks conduct afterwards."""

    def __init__(self, circuit: Circuit, pin: str, before: dict, after: dict):
        self.circuit, self.pin, self.before, self.after = circuit, pin, before, after
        self.moved = {net for net, value in after.items() if before.get(net) != value}
        self.arrivals = {pin: 0}

    def paths(self, net: str) -> list:
        stage = self.circuit.driver[net]
        return [(rail, path) for rail, path in conducting_paths(stage, self.after, net)
                if self.circuit.rails[rail] == self.after[net]]

    def causes(self, net: str) -> set[str]:
        return {device.gate for _, path in self.paths(net) for device, _, _ in path
                if device.gate in self.moved}

    def arrival(self, net: str, visiting=()) -> int:
        if net not in self.arrivals:
            if net in visiting:
                raise DiscoveryError(f"toggle of {self.pin} loops through {net}")
            causes = self.causes(net)
            if not causes:
                raise DiscoveryError(f"{net} moves with no input of its stage moving")
            self.arrivals[net] = 1 + max(self.arrival(cause, visiting + (net,)) for cause in causes)
        return self.arrivals[net]

    def chain(self, output: str) -> list[dict]:
        stages, net = [], output
        for _ in range(len(self.circuit.stages)):
            if net == self.pin:
                break
            self.arrival(net)
            gate = max(self.causes(net), key=lambda cause: (self.arrivals[cause], cause))
            stages.append(self.stage_record(net, gate))
            net = gate
        if net != self.pin:
            raise DiscoveryError(f"no stage path from {self.pin} to {output}")
        return stages[::-1]

    def stage_record(self, net: str, gate: str) -> dict:
        branches = [(rail, path) for rail, path in self.paths(net)
                    if any(device.gate == gate for device, _, _ in path)]
        rail, path = max(branches, key=lambda branch: branch_weight(branch[1], gate))
        stage = self.circuit.driver[net]
        devices = [{"name": device.name, "fingers": list(device.fingers), "model": device.model,
                    "w": device.w, "l": device.l, "gate": device.gate, "nets": [near, far],
                    "depth": len(path), "position": position, "switching": device.gate == gate}
                   for position, (device, near, far) in enumerate(path, start=1)]
        return {"stage": stage.index, "input": gate, "output": net,
                "input_edge": EDGE[self.after[gate]], "output_edge": EDGE[self.after[net]],
                "network": "pull_up" if self.circuit.rails[rail] else "pull_down",
                "rail": rail, "devices": devices}


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------
def arcs(circuit: Circuit) -> list[dict]:
    latch = circuit.latch
    result = []
    for output, pin in product(circuit.outputs, circuit.inputs):
        others = [name for name in circuit.inputs if name != pin]
        states: dict[tuple, dict] = {}
        for bits, start in product(product((0, 1), repeat=len(others)), (0, 1)):
            side = dict(zip(others, bits))
            for before, held in circuit.settle({**side, pin: start}):
                stored = before[latch.cut] if latch else None
                after = circuit.step({**side, pin: 1 - start}, stored)
                if before[output] == after[output]:
                    continue
                state = dict(side)
                if held:
                    state[latch.state_pin] = before[latch.state_pin]
                toggle = _Toggle(circuit, pin, before, after)
                entry = states.setdefault(tuple(sorted(state.items())),
                                          {"state": state, "paths": {}, "senses": set()})
                entry["paths"][EDGE[after[output]]] = toggle.chain(output)
                entry["senses"].add((EDGE[1 - start], EDGE[after[output]]))
        if not states:
            continue

        entries = list(states.values())
        for entry in entries:
            entry["paths"] = {edge: entry["paths"][edge] for edge in ("rise", "fall") if edge in entry["paths"]}
        senses = set().union(*(entry["senses"] for entry in entries))
        same = {pin_edge == output_edge for pin_edge, output_edge in senses}
        sense = ("positive_unate" if same == {True} else
                 "negative_unate" if same == {False} else "non_unate")
        pin_edges = {pin_edge for pin_edge, _ in senses}
        timing_type = ("combinational" if len(pin_edges) == 2 else
                       "rising_edge" if pin_edges == {"rise"} else "falling_edge")
        names = others + ([latch.state_pin] if latch else [])
        when, sdf_cond = _when(names, [entry["state"] for entry in entries])

        # An edge-triggered arc gives one output edge per state, so each edge
        # takes its stacks from the first state that makes it.
        paths = {}
        for edge in ("rise", "fall"):
            makers = [entry["paths"][edge] for entry in entries if edge in entry["paths"]]
            if makers:
                paths[edge] = makers[0]
        arc = {"pin": output, "related_pin": pin, "timing_sense": sense, "timing_type": timing_type,
               "when": when, "sdf_cond": sdf_cond, "states": [entry["state"] for entry in entries],
               "paths": paths}
        if len(entries) > 1:
            arc["paths_by_state"] = [entry["paths"] for entry in entries]
        result.append(arc)
    return result


# ----------------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------------
def leakage_states(circuit: Circuit) -> list[dict]:
    latch = circuit.latch
    names = circuit.inputs + ([latch.state_pin] if latch else [])
    rows = []
    for assignment, values, _ in _state_rows(circuit):
        inputs = dict(assignment)
        if latch:
            inputs[latch.state_pin] = values[latch.state_pin]
        rows.append(inputs)
    rows.sort(key=lambda inputs: [inputs[name] for name in names])
    return [{"when": liberty_expression(names, [tuple(inputs[name] for name in names)]), "inputs": inputs}
            for inputs in rows]
