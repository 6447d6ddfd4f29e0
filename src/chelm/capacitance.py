# ----------------------------------------------------------------------------
# capacitance.py  Input pin capacitance, modelled and measured
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path
from string import Template

from .devices import flavour_key
from .elmore import finger_count
from .kit import POWER_PORTS, Kit, KitLiberty, corner_of, subckt_ports
from .netlist import read_subckt
from .pin_energy import pin_slews, start_level
from .spice import Pool, Run, Session, include_path, write_atomic
from .spice.arc import (PRESET_RELEASE_TEXT, SETTLED, STEPS, port_nodes, preset_text,
                        ramp_seconds)

DECKS = Path(__file__).parent / "decks"

SUPPLY_HIGH = tuple(port for port, rail in POWER_PORTS.items() if rail == "vdd")
SUPPLY_LOW = tuple(port for port, rail in POWER_PORTS.items() if rail != "vdd")

# pincap deck timing: 100 ps ramps at 1 ns and 6 ns
EDGE_RISE, EDGE_FALL, RAMP, STOP = 1e-9, 6e-9, 100e-12, 11e-9


class CapacitanceError(Exception):
    pass


def _field(device, name, default=None):
    if isinstance(device, dict):
        return device.get(name, default)
    return getattr(device, name, default)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def pin_capacitance(devices_on_pin, fit: dict) -> float:
    """Gate charge of every device on the pin over a full swing, in pF.

    Each device adds its gate capacitance with drain and source on its own rail
    and the gate-drain overlap charge of a drain that swings the other way
    (MOS and Delay Models, slide 57). A device's w is the summed width of its
    fingers, and m multiplies it.
    """
    devices = list(devices_on_pin or [])
    if not devices:
        raise CapacitanceError("no devices on the pin")
    gates = {_field(device, "gate") for device in devices}
    if len(gates) > 1:
        raise CapacitanceError(f"devices on one pin have gates {sorted(map(str, gates))}")

    total = 0.0
    for device in devices:
        name, model, w, l = (_field(device, field) for field in ("name", "model", "w", "l"))
        if model is None or w is None or l is None:
            raise CapacitanceError(f"device {name} has no model, w or l")
        fingers = finger_count({"name": name, "fingers": _field(device, "fingers", 1)})
        multiplier = _field(device, "m", 1)
        key = flavour_key(model, w / fingers, l)
        if key not in fit:
            raise CapacitanceError(f"device {name}: no capacitance fit for {key}")
        per_um = fit[key].get("cgate_ff_per_um", math.nan) + fit[key].get("cgd_ff_per_um", math.nan)
        if not math.isfinite(per_um) or per_um <= 0:
            raise CapacitanceError(f"capacitance fit of {key} is missing or not positive")
        total += per_um * w * multiplier
    return total * 1e-3


# ----------------------------------------------------------------------------
# Direct measurement
# ----------------------------------------------------------------------------
def direct_decks(cell: str, ports: list, pin: str, levels: dict, netlist,
                 corner: str, kit: Kit) -> Session:
    cell = kit.cell_name(cell)
    settings = corner_of(corner)
    vdd = settings["vdd"]
    if pin not in ports:
        raise CapacitanceError(f"{cell} has no port {pin}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CapacitanceError(f"netlist copy {netlist} is missing")
    gates = {device.gate for device in read_subckt(netlist, cell).devices}
    fixed = sorted(set(levels) & ({pin} | set(SUPPLY_HIGH) | set(SUPPLY_LOW)))
    if fixed:
        raise CapacitanceError(f"{', '.join(fixed)} cannot take a level")
    if pin not in gates:
        raise CapacitanceError(f"{cell} pin {pin} drives no gate")

    nodes, sources = [], []
    for port in ports:
        if port == pin:
            nodes.append("pin")
        elif port in SUPPLY_HIGH:
            nodes.append("vdd")
        elif port in SUPPLY_LOW:
            nodes.append("0")
        elif port in levels:
            if levels[port] not in (0, 1):
                raise CapacitanceError(f"level of {port} is {levels[port]!r}, not 0 or 1")
            nodes.append(f"in_{port}")
            sources.append(f"V{port} in_{port} 0 {levels[port] * vdd:g}")
        elif port in gates:
            raise CapacitanceError(f"{cell} input {port} has no level")
        else:
            nodes.append(f"out_{port}")
    unknown = sorted(set(levels) - set(ports))
    if unknown:
        raise CapacitanceError(f"{cell} has no port {', '.join(unknown)}")

    points = [(0, 0), (EDGE_RISE, 0), (EDGE_RISE + RAMP, vdd), (EDGE_FALL, vdd),
              (EDGE_FALL + RAMP, 0)]
    circuit = Template((DECKS / "pincap.sp").read_text()).substitute(
        cell=cell, pin=pin, corner=corner, models=str(kit.models), section=kit.section(corner),
        temp=f"{settings['temp']:g}", netlist=include_path(netlist), vdd=f"{vdd:g}",
        sources="\n".join(sources),
        ramp="pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")",
        nodes=" ".join(nodes))
    lines = Template((DECKS / "pincap_run.sp").read_text()).substitute(
        vdd=f"{vdd:g}", stop=f"{STOP:g}",
        rise_from=f"{EDGE_RISE / 2:g}", rise_to=f"{(EDGE_RISE + EDGE_FALL) / 2:g}",
        fall_from=f"{(EDGE_RISE + EDGE_FALL) / 2:g}", fall_to=f"{STOP - EDGE_RISE / 2:g}")
    name = f"pincap_{cell}_{pin}_{corner}"
    run = Run(name, lines.splitlines(), f"{cell} pin {pin} capacitance at {corner}", "checks",
              measures=["q_rise", "q_fall", "c_rise", "c_fall"], stop=STOP)
    return Session(name, circuit, [run], netlists=[netlist])


def direct_result(values: dict) -> dict:
    result = {}
    for edge in ("rise", "fall"):
        value = (values or {}).get(f"c_{edge}")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"pin capacitance run gave c_{edge} = {value!r}")
        result[edge] = value * 1e12
    return result


# ----------------------------------------------------------------------------
# Rise and fall capacitance, measured in chelm sample
# ----------------------------------------------------------------------------
# Deck timing in ticks of 0.1 ps, which the maximum step of STEPS is kept off: the
# pin's first edge, the settle after each edge, and the tail after the last
CHARGE_TICK   = 1e-13
CHARGE_START  = 1000     # 100 ps
CHARGE_SETTLE = 20000    # 2 ns
CHARGE_TAIL   = 2000     # 200 ps
# share of vdd that the output must swing in a sensitising state
CHARGE_SWING  = 0.90


def charge_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.pin_capacitance.json"


def charge_state(data: dict, pin: str) -> tuple[dict, bool]:
    """The levels of the other inputs, and of the stored value where a latch holds, in
    which a pin's charge is measured: the first sensitising state of its first arc, or
    for a pin with no arc the first leakage state. The flag says whether the output
    switches in it."""
    for arc in data["arcs"]:
        if arc["related_pin"] == pin:
            return dict(arc["states"][0]), True
    if not data.get("leakage_states"):
        raise CapacitanceError(f"{data['cell']} pin {pin} has neither an arc nor a leakage "
                               "state to be measured in")
    state = {name: level for name, level in data["leakage_states"][0]["inputs"].items()
             if name != pin}
    latch = data.get("latch")
    if latch and pin != latch["enable"] and state.get(latch["enable"]) == latch["enable_level"]:
        state.pop(latch["state_pin"], None)
    return state, False


def _smallest_load(data: dict, pin: str, output: str, liberty) -> float:
    arcs = [arc for arc in data["arcs"] if arc["pin"] == output]
    arcs.sort(key=lambda arc: arc["related_pin"] != pin)
    if not arcs:
        raise CapacitanceError(f"{data['cell']} output {output} has no arc to take a load "
                               "index from")
    return min(liberty.grids(data["cell"], arcs[0]["related_pin"], output)[1])


class ChargeCopy:
    """One input pin of a cell: its state, first level, fastest slew and output loads."""

    def __init__(self, index: str, pin: str, state: dict, switches: bool, start: int,
                 slew: float, loads: dict, ramp: int):
        self.index, self.pin, self.state, self.switches = index, pin, state, switches
        self.start, self.slew, self.loads, self.ramp = start, slew, loads, ramp

    def text(self) -> str:
        return " ".join(f"{name}={level}" for name, level in self.state.items()) or "-"

    def times(self) -> tuple[int, int, int, int, int]:
        """Ticks at which the first ramp starts and ends, the second starts and ends,
        and the second edge has settled."""
        t2 = CHARGE_START + self.ramp
        t3 = t2 + CHARGE_SETTLE
        t4 = t3 + self.ramp
        return CHARGE_START, t2, t3, t4, t4 + CHARGE_SETTLE


def charge_copies(data: dict, liberty) -> list[ChargeCopy]:
    copies = []
    for pin in data["inputs"]:
        state, switches = charge_state(data, pin)
        slew = min(pin_slews(liberty, data, pin)[0])
        loads = {output: _smallest_load(data, pin, output, liberty) for output in data["outputs"]}
        ramp = max(1, round(ramp_seconds(slew, liberty.header) / CHARGE_TICK))
        copies.append(ChargeCopy(f"q{len(copies)}", pin, state, switches,
                                 start_level(data, pin), slew, loads, ramp))
    return copies


def _ticks(count: int) -> str:
    return f"{count}e-13"


def output_measures(node: str, t1: int, t3: int, t5: int) -> tuple[list[str], list[str]]:
    """Measure lines of an output: its extremes, and its level before the first edge
    and at the end of each window."""
    lines = [f"meas tran {node}_high max v({node})", f"meas tran {node}_low min v({node})",
             f"meas tran {node}_start find v({node}) at={_ticks(t1)}",
             f"meas tran {node}_first_end find v({node}) at={_ticks(t3)}",
             f"meas tran {node}_second_end find v({node}) at={_ticks(t5)}"]
    return lines, [f"{node}_{name}" for name in ("high", "low", "start", "first_end",
                                                 "second_end")]


def copies_circuit(title: str, corner_name: str, kit: Kit, netlist: Path,
                   blocks: list[str]) -> str:
    settings = corner_of(corner_name)
    return Template((DECKS / "toggle.sp").read_text()).substitute(
        title=title, models=kit.models, section=kit.section(corner_name),
        temp=settings["temp"], netlist=include_path(netlist), vdd=settings["vdd"],
        copies="\n".join(blocks))


def transient(copies: list) -> tuple[int, list[str]]:
    """The stop in ticks, on a 10 ps grid past the last copy's end, and the lines that
    run the transient to it."""
    stop = max(copy.times()[4] for copy in copies) + CHARGE_TAIL
    stop = -(-stop // 100) * 100
    step = f"{STEPS.max_step:.4g}"
    return stop, [STEPS.option(), f"tran {step} {_ticks(stop)} 0 {step}"]


def copy_block(template: str, index: str, charge: ChargeCopy, times: tuple, data: dict,
               ports: list[str], power: dict, vdd: float, **extra) -> str:
    """The lines of one copy of the cell, its pin driven from the copy's start level to
    the other and back, with the preset of a latch that holds a stored value."""
    cell, latch = data["cell"], data.get("latch")
    nodes = {charge.pin: f"in{index}",
             **{output: f"{index}_{output}".lower() for output in data["outputs"]}}
    mapping = port_nodes(ports, nodes, power, charge.state, lambda port: CapacitanceError(
        f"{cell} port {port} is neither a supply, an input with a level nor an output"))
    t1, t2, t3, t4, _ = times
    start, end = (vdd, 0.0) if charge.start else (0.0, vdd)
    loads = [f"cload{index}_{output} {index}_{output} 0 {load * 1e-12:g}".lower()
             for output, load in charge.loads.items()]
    text = Template((DECKS / template).read_text()).substitute(
        index=index, pin=charge.pin, state=charge.text(), start=f"{start:g}", end=f"{end:g}",
        t1=_ticks(t1), t2=_ticks(t2), t3=_ticks(t3), t4=_ticks(t4), ports=" ".join(mapping),
        cell=cell, loads="\n".join(loads), **extra)
    if latch and latch["state_pin"] in charge.state:
        text += preset_text(latch, index, charge.state[latch["state_pin"]], vdd)
    return text


def charge_session(data: dict, copies: list[ChargeCopy], corner_name: str, kit: Kit) -> Session:
    """Every input pin of a cell in one circuit and one transient, each pin ramped to the
    other level and back in its own state."""
    cell, netlist = data["cell"], Path(data["netlist"])
    settings = corner_of(corner_name)
    vdd = settings["vdd"]
    latch = data.get("latch")
    power = kit.power_ports
    ports = subckt_ports(netlist, cell)
    if not copies:
        raise CapacitanceError(f"{cell}: no input pin to measure")
    blocks = [copy_block("toggle_copy.sp", copy.index, copy, copy.times(), data, ports,
                         power, vdd) for copy in copies]
    if latch and any(latch["state_pin"] in copy.state for copy in copies):
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = copies_circuit(f"{cell} pin charge at {corner_name}", corner_name, kit,
                             netlist, blocks)

    stop, lines = transient(copies)
    measures, described = [], {}
    for copy in copies:
        t1, _, t3, _, t5 = copy.times()
        lines += Template((DECKS / "pincap_charge.sp").read_text()).substitute(
            prefix=copy.index, source=f"vin{copy.index}", t1=_ticks(t1), t3=_ticks(t3),
            t5=_ticks(t5)).splitlines()
        measures += [f"{copy.index}_first", f"{copy.index}_second"]
        for output in data["outputs"]:
            found, names = output_measures(f"{copy.index}_{output}".lower(), t1, t3, t5)
            lines += found
            measures += names
        described[copy.index] = f"copy of {copy.pin} with {copy.text()}"
    name = f"pincap-{cell}-{corner_name}"
    run = Run(name, lines, f"{cell} pin charge at {corner_name}", "pin_capacitance",
              measures=measures, stop=stop * CHARGE_TICK, copies=described)
    return Session(name, circuit, [run], netlists=[netlist])


def _measured(values: dict, name: str, where: str) -> float:
    value = (values or {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CapacitanceError(f"{where}: {name} is {value!r}, not a number")
    return float(value)


def charge_result(copy: ChargeCopy, outputs: list[str], values: dict, vdd: float,
                  where: str) -> dict:
    """Rise and fall capacitance of a copy in pF: the charge its pin source delivers
    from the start of each ramp until the outputs have settled, over vdd. A rising pin
    draws charge from the source, whose current is then negative, and a falling pin
    returns it."""
    first, second = (_measured(values, f"{copy.index}_{part}", where)
                     for part in ("first", "second"))
    edges = {"rise": -first, "fall": second} if copy.start == 0 else \
        {"fall": first, "rise": -second}
    found = {edge: charge / vdd * 1e12 for edge, charge in edges.items()}
    for edge, value in found.items():
        if not value > 0:
            raise CapacitanceError(f"{where}: the {edge} ramp gave {value:.4g} pF, not a "
                                   "positive charge")
    swings = {}
    for output in outputs:
        node = f"{copy.index}_{output}".lower()
        swings[output] = (_measured(values, f"{node}_high", where)
                          - _measured(values, f"{node}_low", where))
    if copy.switches and not max(swings.values()) >= CHARGE_SWING * vdd:
        raise CapacitanceError(f"{where}: no output swings {CHARGE_SWING:.0%} of vdd "
                               f"({max(swings.values()):.4g} V), so the state does not "
                               "sensitise the pin")
    settled_ends(copy.index, outputs, values, vdd, where, copy.switches)
    return {**found, "swing": swings}


def settled_ends(index: str, outputs: list[str], values: dict, vdd: float, where: str,
                 switches: bool) -> None:
    """Every output within SETTLED of a rail at the end of both windows, and where the
    state sensitises the pin, one output on the other rail after the first edge than
    before it. A Miller kick can carry an output's swing past 90% of vdd without an
    edge, so the swing alone does not show that the output switched. A latch's
    enable switches Q on its first edge only, and its closing edge holds Q."""
    moved = False
    for output in outputs:
        node = f"{index}_{output}".lower()
        for end in ("first_end", "second_end"):
            level = _measured(values, f"{node}_{end}", where)
            # the Miller charge of an output still moving would be cut off by the window
            if not min(abs(level), abs(vdd - level)) <= SETTLED * vdd:
                raise CapacitanceError(f"{where}: {output} is at {level:.4g} V at the "
                                       f"{end.replace('_', ' ')} of its window, not within "
                                       f"{SETTLED:.1%} of a rail, so its edge has not "
                                       "settled")
        before = _measured(values, f"{node}_start", where) > vdd / 2
        moved = moved or before != (_measured(values, f"{node}_first_end", where) > vdd / 2)
    if switches and not moved:
        raise CapacitanceError(f"{where}: no output ends the first window on the other "
                               "rail, so the state does not switch it")


# ----------------------------------------------------------------------------
# Delay-matched rise and fall capacitance
# ----------------------------------------------------------------------------
# Each copy drives its pin from a step through a resistor, R = s / (ln 4 C), where C
# is the pin's settled charge and s one index slew of its kit grid, so that the pin
# moves about as fast as a driver of that output slew would move it. A linear
# capacitance C' behind the same resistor crosses 50% at R C' ln 2 after the step,
# so the pin's own 50% time gives the capacitance that loads its driver alike.
MATCH_EDGE  = 10         # ticks of the step's edge (1 ps)
MATCH_TAUS  = 8          # time constants R C before the settle of CHARGE_SETTLE


class MatchCopy:
    """One pin behind one resistor: both edges, the first from the copy's start level."""

    def __init__(self, index: str, charge: ChargeCopy, slew: float, settled: float):
        self.index, self.charge, self.slew = index, charge, slew
        self.resistance = slew * 1e-9 / (math.log(4) * settled * 1e-12)
        self.tau = self.resistance * settled * 1e-12
        self.settle = CHARGE_SETTLE + math.ceil(MATCH_TAUS * self.tau / CHARGE_TICK)

    def times(self) -> tuple[int, int, int, int, int]:
        t2 = CHARGE_START + MATCH_EDGE
        t3 = t2 + self.settle
        t4 = t3 + MATCH_EDGE
        return CHARGE_START, t2, t3, t4, t4 + self.settle


def match_copies(copies: list[ChargeCopy], settled: dict, slews: dict) -> list[MatchCopy]:
    """A copy for each pin and each index slew of its grid; settled gives each pin's
    settled charge (rise and fall) in pF."""
    found = []
    for copy in copies:
        charge = (settled[copy.pin]["rise"] + settled[copy.pin]["fall"]) / 2
        for slew in slews[copy.pin]:
            found.append(MatchCopy(f"m{len(found)}", copy, slew, charge))
    return found


def match_session(data: dict, copies: list[MatchCopy], corner_name: str, kit: Kit) -> Session:
    """Every pin of a cell behind each of its resistors, in one circuit and one
    transient."""
    cell, netlist = data["cell"], Path(data["netlist"])
    settings = corner_of(corner_name)
    vdd = settings["vdd"]
    latch = data.get("latch")
    ports = subckt_ports(netlist, cell)
    if not copies:
        raise CapacitanceError(f"{cell}: no input pin to measure")
    blocks, lines, measures, described = [], [], [], {}
    for copy in copies:
        charge = copy.charge
        t1, _, t3, _, t5 = copy.times()
        blocks.append(copy_block("pincap_match_copy.sp", copy.index, charge, copy.times(),
                                 data, ports, kit.power_ports, vdd,
                                 resistance=f"{copy.resistance:.6g}"))

        pin = f"in{copy.index}"
        first_rises = charge.start == 0
        for part, begin, rises in (("first", t1, first_rises), ("second", t3, not first_rises)):
            low, high = (0.2 * vdd, 0.8 * vdd) if rises else (0.8 * vdd, 0.2 * vdd)
            lines += [f"meas tran {copy.index}_{part} when v({pin})={vdd / 2:g} "
                      f"td={_ticks(begin)} cross=1",
                      f"meas tran {copy.index}_{part}_slew trig v({pin}) val={low:g} "
                      f"td={_ticks(begin)} cross=1 targ v({pin}) val={high:g} "
                      f"td={_ticks(begin)} cross=1"]
            measures += [f"{copy.index}_{part}", f"{copy.index}_{part}_slew"]
        for output in data["outputs"]:
            found, names = output_measures(f"{copy.index}_{output}".lower(), t1, t3, t5)
            lines += found
            measures += names
        described[copy.index] = (f"copy of {charge.pin} with {charge.text()} behind "
                                 f"{copy.resistance:.4g} ohm (slew {copy.slew:g} ns)")
    if latch and any(latch["state_pin"] in copy.charge.state for copy in copies):
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = copies_circuit(f"{cell} delay-matched pin capacitance at {corner_name}",
                             corner_name, kit, netlist, blocks)
    stop, head = transient(copies)
    name = f"pinmatch-{cell}-{corner_name}"
    run = Run(name, head + lines,
              f"{cell} delay-matched pin capacitance at {corner_name}", "pin_capacitance",
              measures=measures, stop=stop * CHARGE_TICK, copies=described)
    return Session(name, circuit, [run], netlists=[netlist])


def match_result(copy: MatchCopy, outputs: list[str], values: dict, vdd: float,
                 where: str) -> dict:
    """Rise and fall capacitance of a copy in pF, each from its pin's 50% time after its
    step, and the pin's 20% to 80% time of each edge in ns."""
    charge = copy.charge
    t1, _, t3, _, t5 = copy.times()
    order = ("rise", "fall") if charge.start == 0 else ("fall", "rise")
    found = {}
    for (part, begin), edge in zip((("first", t1), ("second", t3)), order):
        crossed = _measured(values, f"{copy.index}_{part}", where)
        slew = _measured(values, f"{copy.index}_{part}_slew", where)
        delay = crossed - (begin + MATCH_EDGE / 2) * CHARGE_TICK
        if not delay > 0 or not slew > 0:
            raise CapacitanceError(f"{where}: the {edge} edge crossed 50% {delay:.4g} s after "
                                   f"its step with a slew of {slew:.4g} s, not after it")
        found[edge] = delay / (copy.resistance * math.log(2)) * 1e12
        found[f"{edge}_slew"] = slew * 1e9
    swings = [_measured(values, f"{copy.index}_{output}_high".lower(), where)
              - _measured(values, f"{copy.index}_{output}_low".lower(), where)
              for output in outputs]
    if charge.switches and not max(swings) >= CHARGE_SWING * vdd:
        raise CapacitanceError(f"{where}: no output swings {CHARGE_SWING:.0%} of vdd "
                               f"({max(swings):.4g} V), so the state does not sensitise "
                               "the pin")
    settled_ends(copy.index, outputs, values, vdd, where, charge.switches)
    return found


def written_capacitance(matched: list[dict], edge: str) -> float:
    """The value written for an edge: a rising pin's delay-matched capacitance at the
    middle index slew, a falling pin's at the largest.

    A rising pin's value grows with slew. A falling pin's changes little, and its
    largest value leans toward the tail that its late Miller charge leaves on the
    net, which slows the pin's own stage. The pair was chosen on the selection chains
    of doc/pin_load_selection.py.
    """
    if len(matched) < 3:
        raise CapacitanceError(f"{len(matched)} index slews measured, too few to take a "
                               "middle from")
    ordered = sorted(matched, key=lambda entry: entry["slew"])
    if len({entry["slew"] for entry in ordered}) != len(ordered):
        raise CapacitanceError("an index slew is measured twice")
    chosen = ordered[len(ordered) // 2] if edge == "rise" else ordered[-1]
    value = chosen.get(edge)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"the {edge} capacitance at {chosen['slew']:g} ns is {value!r}")
    return float(value)


def sample_pin_capacitance(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                           pool=None) -> list[str]:
    """Measure the settled charge of every input pin, one session a cell, then its
    delay-matched capacitance at each index slew behind resistors that the settled
    charge sets, and write a record a cell."""
    liberty = KitLiberty(kit.liberty(corner_name))
    vdd = corner_of(corner_name)["vdd"]
    pool = pool or Pool(build, kit, corner_name)
    plans = [(data, charge_copies(data, liberty)) for data in cells]
    sessions = [charge_session(data, copies, corner_name, kit) for data, copies in plans]
    results = pool.run(sessions)
    settled = []
    for (data, copies), session in zip(plans, sessions):
        run = session.runs[0]
        values = results[run.name]["values"]
        pins = {}
        for copy in copies:
            where = f"{run.about}, {run.copies[copy.index]}"
            pins[copy.pin] = charge_result(copy, data["outputs"], values, vdd, where)
        settled.append(pins)

    matches = [match_copies(copies, pins, {copy.pin: pin_slews(liberty, data, copy.pin)[0]
                                           for copy in copies})
               for (data, copies), pins in zip(plans, settled)]
    sessions = [match_session(data, copies, corner_name, kit)
                for (data, _), copies in zip(plans, matches)]
    results = pool.run(sessions)
    lines = [f"input pin capacitance at {corner_name} in fF: the settled charge, then the "
             "delay-matched value at each index slew and the value written (rise, fall):"]
    for (data, copies), found, matched, session in zip(plans, settled, matches, sessions):
        run = session.runs[0]
        values = results[run.name]["values"]
        pins = {}
        for copy in copies:
            entries = []
            for match in (m for m in matched if m.charge is copy):
                where = f"{run.about}, {run.copies[match.index]}"
                entries.append({"slew": match.slew, "resistance": match.resistance,
                                **match_result(match, data["outputs"], values, vdd, where)})
            written = {edge: written_capacitance(entries, edge) for edge in ("rise", "fall")}
            pins[copy.pin] = {"state": copy.state, "switches": copy.switches,
                              "slew": copy.slew, "ramp": copy.ramp * CHARGE_TICK * 1e9,
                              "loads": copy.loads,
                              "settled": {edge: found[copy.pin][edge] for edge in ("rise", "fall")},
                              "matched": entries, "swing": found[copy.pin]["swing"], **written}
            lines.append(f"  {data['cell'] + ':' + copy.pin:50s} {copy.text():12s} settled "
                         f"{found[copy.pin]['rise'] * 1e3:7.4f} {found[copy.pin]['fall'] * 1e3:7.4f}"
                         f"  written {written['rise'] * 1e3:7.4f} {written['fall'] * 1e3:7.4f}")
            for entry in entries:
                lines.append(f"  {'':50s} slew {entry['slew']:<9.4g} {entry['rise'] * 1e3:7.4f} "
                             f"{entry['fall'] * 1e3:7.4f}  pin slews {entry['rise_slew']:.4g} "
                             f"{entry['fall_slew']:.4g} ns")
        record = {"cell": data["cell"], "corner": corner_name, "vdd": vdd, "pins": pins}
        write_atomic(charge_path(build, corner_name, data["cell"]), json.dumps(record, indent=1))
    return lines


def read_pin_capacitance(build: Path, corner: str, data: dict) -> dict[str, dict]:
    """The measured rise and fall capacitance of each input, in pF, checked against the
    cell's discovery."""
    cell = data["cell"]
    path = charge_path(build, corner, cell)
    if not path.is_file():
        raise CapacitanceError(f"pin capacitance record {path} is missing; run chelm sample "
                               "first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"pin capacitance record {path} is garbled: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("pins"), dict):
        raise CapacitanceError(f"pin capacitance record {path} is garbled: no table of pins")
    if record.get("cell") != cell or record.get("corner") != corner:
        raise CapacitanceError(f"pin capacitance record {path} is of {record.get('cell')} at "
                               f"{record.get('corner')}, not of {cell} at {corner}")
    if sorted(record["pins"]) != sorted(data["inputs"]):
        raise CapacitanceError(f"pin capacitance record {path} holds pins "
                               f"{sorted(record['pins'])}, not the inputs "
                               f"{sorted(data['inputs'])}")
    found = {}
    for pin, entry in record["pins"].items():
        where = f"pin capacitance record {path} pin {pin}"
        if not isinstance(entry, dict):
            raise CapacitanceError(f"{where} is garbled: {entry!r}")
        found[pin] = {edge: _measured(entry, edge, where) for edge in ("rise", "fall")}
        if not all(value > 0 for value in found[pin].values()):
            raise CapacitanceError(f"{where}: {found[pin]} is not positive")
        if not isinstance(entry.get("matched"), list):
            raise CapacitanceError(f"{where} is garbled: no delay-matched values")
        for edge, value in found[pin].items():
            try:
                rule = written_capacitance(entry["matched"], edge)
            except (KeyError, TypeError) as error:
                raise CapacitanceError(f"{where} is garbled: {error!r}") from None
            if not math.isclose(value, rule, rel_tol=1e-12):
                raise CapacitanceError(f"{where}: {edge} {value:.6g} pF does not follow from "
                                       f"its delay-matched values ({rule:.6g} pF)")
    return found
