# ----------------------------------------------------------------------------
# pin_energy.py  Input pin energy in states that switch no output
# ----------------------------------------------------------------------------
import json
import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path
from string import Template

from .kit import Kit, KitError, KitLiberty, _balanced, _cell_block, corner_of, subckt_ports
from .records import ENERGY_FLOOR_PJ
from .spice import Pool, Run, Session, include_path, write_atomic
from .spice.arc import PRESET_RELEASE_TEXT, STEPS, port_nodes, preset_text, ramp_seconds

DECKS = Path(__file__).parent / "decks"

# Deck timing, in ticks of 0.1 ps, which the maximum step of STEPS is kept off
TICK   = 1e-13
START  = 1000     # 100 ps, the first edge
SETTLE = 20000    # 2 ns from the end of each ramp to the next edge or the stop
AHEAD  = 50       # 5 ps, leakage is read this long before the first edge
TAIL   = 2000     # 200 ps, the last part of each window
GRID   = 100      # 10 ps, the stop grid
LOAD   = 5e-15

# Limits: the share of vdd that an output may leave its rail by, the energy less
# leakage that the tail of a window may draw, and the difference under which two quiet
# states count as equal, both a tenth of the energy bound's floor
OUTPUT_SWING = 0.10
TAIL_PJ      = ENERGY_FLOOR_PJ / 10
TIE_PJ       = ENERGY_FLOOR_PJ / 10

EDGES = ("rise", "fall")


class PinEnergyError(Exception):
    pass


def record_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.pin_energy.json"


# ----------------------------------------------------------------------------
# Quiet states
# ----------------------------------------------------------------------------
def _holds(latch: dict | None, pin: str, side: dict) -> bool:
    """A latch holds through the toggle when the toggled pin is its enable, which starts
    closed, or when its enable is held closed."""
    if not latch:
        return False
    if pin == latch["enable"]:
        return True
    return side[latch["enable"]] != latch["enable_level"]


def _sensitised(data: dict, pin: str, state: dict) -> list[str]:
    """Outputs that discovery says switch when pin toggles in state."""
    return sorted({arc["pin"] for arc in data["arcs"] if arc["related_pin"] == pin
                   and any(all(state.get(name) == level for name, level in listed.items())
                           for listed in arc["states"])})


def when_of(state: dict) -> str | None:
    """A state in Liberty syntax, in the order of its names; None for no names."""
    if not state:
        return None
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def start_level(data: dict, pin: str) -> int:
    """A latch's enable starts closed, every other pin low."""
    latch = data.get("latch")
    if latch and pin == latch["enable"]:
        return 1 - latch["enable_level"]
    return 0


def quiet_states(data: dict) -> dict[str, list[dict]]:
    """For each input pin, the levels of the other inputs, and the stored value where a
    latch holds, in which toggling the pin switches no output. The state pin of a latch
    comes last, as in the leakage whens."""
    latch = data.get("latch")
    for name in ("cell", "inputs", "outputs", "arcs"):
        if name not in data:
            raise PinEnergyError(f"discovery record of {data.get('cell', '?')} has no {name}")
    found = {}
    for pin in data["inputs"]:
        others = [name for name in data["inputs"] if name != pin]
        states = []
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            holding = _holds(latch, pin, side)
            for stored in ((0, 1) if holding else (None,)):
                state = dict(side)
                if stored is not None:
                    state[latch["state_pin"]] = stored
                if not _sensitised(data, pin, state):
                    states.append(state)
        found[pin] = states
    return found


def choose(candidates: list[dict], middle: int) -> dict:
    """The candidate of largest rise plus fall energy at the middle slew. Candidates
    within TIE_PJ of the largest count as equal, and the first of them in discovery's
    order is taken, so that measurement noise cannot pick the state."""
    if not candidates:
        raise PinEnergyError("no candidate state to choose from")
    totals = [entry["rise_power"][middle] + entry["fall_power"][middle]
              for entry in candidates]
    largest = max(totals)
    return next(entry for entry, total in zip(candidates, totals)
                if total >= largest - TIE_PJ)


# ----------------------------------------------------------------------------
# Slews
# ----------------------------------------------------------------------------
def pin_slews(liberty: KitLiberty, data: dict, pin: str) -> tuple[list[float], str]:
    """index_1 of the kit's power_inputs tables of the pin where it has them, or else of
    the delay tables of an arc from the pin, with where it came from."""
    cell = data["cell"]
    block = _cell_block(liberty.text, cell)
    match = re.search(r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', block)
    if match:
        body = _balanced(block, match.end() - 1)
        found = {}
        for table in re.finditer(r'\b(rise|fall)_power\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            if liberty.template_variables(table.group(2), "power_lut_template") != [
                    "input_transition_time"]:
                continue
            index = re.search(r'index_1\s*\(\s*"([^"]+)"', _balanced(body, table.end() - 1))
            if not index:
                raise KitError(f"{cell} pin {pin}: {table.group(1)}_power has no index_1")
            found.setdefault(table.group(1), []).append(
                [float(v) for v in index.group(1).replace(",", " ").split()])
        indices = [index for group in found.values() for index in group]
        if indices:
            if any(index != indices[0] for index in indices):
                raise KitError(f"{cell} pin {pin}: the kit's input power tables have "
                               "different indices")
            return indices[0], "kit power_inputs tables"
    for arc in data["arcs"]:
        if arc["related_pin"] == pin:
            slews, _ = liberty.grids(cell, pin, arc["pin"])
            return slews, f"kit delay grid of {pin}-{arc['pin']}"
    raise PinEnergyError(f"{cell} pin {pin}: the kit has neither input power tables nor an "
                         "arc from it, so there are no slews to ramp it with")


# ----------------------------------------------------------------------------
# Circuit and runs
# ----------------------------------------------------------------------------
@dataclass
class Copy:
    """One copy of the cell: the pin it toggles and its slews, the level the pin starts
    from, and the state of the other inputs and, where the latch holds, the stored
    value."""
    index: str
    pin: str
    state: dict
    start: int
    slews: list
    stored: int | None = None

    @property
    def when(self) -> str | None:
        return when_of(self.state)

    def text(self) -> str:
        return " ".join(f"{name}={level}" for name, level in self.state.items()) or "-"

    def edges(self) -> tuple[str, str]:
        return EDGES if self.start == 0 else EDGES[::-1]


@dataclass
class Timing:
    """Ticks of one copy in one run: the edges begin at t1 and t3 and end their ramps at
    t2 and t4, and the second window ends at t5."""
    t1: int
    t2: int
    t3: int
    t4: int
    t5: int

    @classmethod
    def of(cls, slew: float, header: dict) -> "Timing":
        ramp = max(1, round(ramp_seconds(slew, header) / TICK))
        t2 = START + ramp
        t3 = t2 + SETTLE
        t4 = t3 + ramp
        return cls(START, t2, t3, t4, t4 + SETTLE)


def _time(ticks: int) -> str:
    return f"{ticks}e-13"


def energy_copies(data: dict, states: dict, slews: dict) -> list[Copy]:
    latch = data.get("latch")
    copies = []
    for pin in data["inputs"]:
        for state in states[pin]:
            stored = state.get(latch["state_pin"]) if latch else None
            copies.append(Copy(f"p{len(copies)}", pin, state, start_level(data, pin),
                               list(slews[pin]), stored))
    return copies


def supply_ports(ports: list[str], kit: Kit) -> list[str]:
    """Ports that a copy draws energy from: each supply and well at vdd."""
    power = kit.power_ports
    return [port for port in ports if power.get(port) == "vdd"]


def energy_session(data: dict, copies: list[Copy], corner_name: str, kit: Kit,
                   header: dict) -> Session:
    """Every copy of a cell in one circuit, each on its own supply sources, and one run
    an index slew, in which every copy's pin makes one edge and then the other."""
    cell, netlist = data["cell"], Path(data["netlist"])
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    latch = data.get("latch")
    power = kit.power_ports
    ports = subckt_ports(netlist, cell)
    supplies = supply_ports(ports, kit)
    if not copies:
        raise PinEnergyError(f"{cell}: no copy to run")
    count = len(copies[0].slews)
    if any(len(copy.slews) != count for copy in copies):
        raise PinEnergyError(f"{cell}: the pins have index grids of different lengths")

    timings = [[Timing.of(slew, header) for slew in copy.slews] for copy in copies]
    blocks, params = [], []
    for copy, timing in zip(copies, timings):
        start, end = (vdd, 0.0) if copy.start else (0.0, vdd)
        levels = {**{name: level for name, level in copy.state.items()
                     if name in data["inputs"]}, copy.pin: 1 - copy.start}

        def ports_of(tag: str, pin_node: str | None) -> list[str]:
            nodes = {port: f"{tag}_{port}".lower() for port in ports
                     if port in data["outputs"] or port in supplies}
            if pin_node:
                nodes[copy.pin] = pin_node
            return port_nodes(ports, nodes, power, levels, lambda port: PinEnergyError(
                f"{cell} port {port} is neither a supply, an input nor an output"))

        first = timing[0]
        params += [f"{copy.index}_first_end={_time(first.t2)}",
                   f"{copy.index}_second_start={_time(first.t3)}",
                   f"{copy.index}_second_end={_time(first.t4)}"]
        twin = f"h{copy.index}"
        text = Template((DECKS / "pin_energy_copy.sp").read_text()).substitute(
            index=copy.index, pin=copy.pin, state=copy.text(), start=f"{start:g}",
            end=f"{end:g}", t1=_time(START), cell=cell,
            ports=" ".join(ports_of(copy.index, f"in{copy.index}")),
            twin_ports=" ".join(ports_of(twin, None)),
            supplies="\n".join(f"v{copy.index}_{port} {copy.index}_{port} 0 {vdd:g}".lower()
                               for port in supplies),
            twin_supplies="\n".join(f"v{twin}_{port} {twin}_{port} 0 {vdd:g}".lower()
                                    for port in supplies),
            loads="\n".join(f"cload{copy.index}_{output} {copy.index}_{output} 0 {LOAD:g}"
                            .lower() for output in data["outputs"]))
        # the twin holds where its enable is closed, and then stores the copy's value
        presets = []
        if copy.stored is not None:
            presets.append(copy.index)
            if levels[latch["enable"]] != latch["enable_level"]:
                presets.append(twin)
        for tag in presets:
            text += preset_text(latch, tag, copy.stored, vdd)
        blocks.append(text)
    if any(copy.stored is not None for copy in copies):
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = Template((DECKS / "pin_energy.sp").read_text()).substitute(
        title=f"{cell} input pins at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"], netlist=include_path(netlist),
        vdd=f"{vdd:g}", params=" ".join(params), copies="\n".join(blocks))

    name = f"pin_energy-{cell}-{corner_name}"
    step = f"{STEPS.max_step:.4g}"
    runs = []
    for k in range(count):
        stop = max(timing[k].t5 for timing in timings)
        stop = -(-(stop + AHEAD) // GRID) * GRID
        lines = []
        for copy, timing in zip(copies, timings):
            at = timing[k]
            lines += [f"alterparam {copy.index}_first_end={_time(at.t2)}",
                      f"alterparam {copy.index}_second_start={_time(at.t3)}",
                      f"alterparam {copy.index}_second_end={_time(at.t4)}"]
        lines += ["reset", STEPS.option(), f"tran {step} {_time(stop)} 0 {step}"]
        measures, described = [], {}
        for copy, timing in zip(copies, timings):
            at = timing[k]
            for port in supplies:
                prefix = f"{copy.index}_{port}".lower()
                lines += Template((DECKS / "pin_energy_supply.sp").read_text()).substitute(
                    prefix=prefix, source=f"v{prefix}", twin=f"vh{prefix}", t1=_time(at.t1),
                    t3=_time(at.t3), t5=_time(at.t5), tail1=_time(at.t3 - TAIL),
                    tail2=_time(at.t5 - TAIL), leak=_time(at.t1 - AHEAD)).splitlines()
                measures += [f"{prefix}_{what}" for what in SUPPLY_MEASURES]
            for output in data["outputs"]:
                prefix = f"{copy.index}_{output}".lower()
                lines += Template((DECKS / "pin_energy_output.sp").read_text()).substitute(
                    prefix=prefix, node=prefix, t1=_time(at.t1),
                    t5=_time(at.t5)).splitlines()
                measures += [f"{prefix}_{what}" for what in OUTPUT_MEASURES]
            described[copy.index] = f"copy of {copy.pin} toggled with {copy.text()}"
        about = (f"{cell} input pins at {corner_name}, slew index {k} "
                 f"({', '.join(f'{copy.pin} {copy.slews[k]:.6g} ns' for copy in copies)})")
        runs.append(Run(f"{name}:{k}", lines, about, "pin_energy", measures=measures,
                        stop=stop * TICK, copies=described))
    return Session(name, circuit, runs, netlists=[netlist])


SUPPLY_MEASURES = ("first", "second", "first_tail", "second_tail", "before", "held")
OUTPUT_MEASURES = ("start", "high", "low")


# ----------------------------------------------------------------------------
# Energies
# ----------------------------------------------------------------------------
def _number(values: dict, name: str, where: str) -> float:
    if name not in values:
        raise PinEnergyError(f"{where}: no value for {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PinEnergyError(f"{where}: {name} is {value!r}, not a number")
    return float(value)


def quiet_outputs(copy: Copy, outputs: list[str], values: dict, vdd: float, where: str):
    """Every output must start within OUTPUT_SWING of vdd of a rail and stay there, and a
    latch's output must start at its stored value; otherwise the state switched it."""
    for output in outputs:
        prefix = f"{copy.index}_{output}".lower()
        start, high, low = (_number(values, f"{prefix}_{what}", where)
                            for what in OUTPUT_MEASURES)
        rail = 0.0 if start < vdd / 2 else vdd
        if copy.stored is not None and output in copy.state:
            rail = copy.stored * vdd
        swing = max(high - rail, rail - low, abs(start - rail))
        if not swing <= OUTPUT_SWING * vdd:
            raise PinEnergyError(
                f"{where}: {output} leaves {rail:g} V by {swing:.4g} V ({swing / vdd:.1%} of "
                f"VDD, over {OUTPUT_SWING:.0%}), so toggling {copy.pin} in "
                f"{copy.text()} switches an output")


def copy_energy(copy: Copy, supplies: list[str], values: dict, timing: Timing, vdd: float,
                where: str) -> dict:
    """Internal energy of each edge of a copy in pJ: the energy drawn from each of its
    supply sources over the edge's window, less the leakage over that window. No output
    switches, so no load is charged. The leakage of the state before an edge counts up
    to the middle of its ramp and that of the state after it from there on."""
    if not supplies:
        raise PinEnergyError(f"{where}: the copy has no supply source")
    # a source's current is negative while it delivers
    drawn = {what: 0.0 for what in SUPPLY_MEASURES}
    for port in supplies:
        prefix = f"{copy.index}_{port}".lower()
        for what in SUPPLY_MEASURES:
            drawn[what] -= vdd * _number(values, f"{prefix}_{what}", where)

    # Leakage is read at operating points, the start state's from the copy before its
    # first edge and the other state's from the twin, because the supply current of a
    # transient rings by tens of nA from one time point to the next.
    seconds = lambda ticks: ticks * TICK
    started, other = drawn["before"], drawn["held"]
    middle_first = (timing.t1 + timing.t2) / 2
    middle_second = (timing.t3 + timing.t4) / 2
    leak_first = (started * seconds(middle_first - timing.t1)
                  + other * seconds(timing.t3 - middle_first))
    leak_second = (other * seconds(middle_second - timing.t3)
                   + started * seconds(timing.t5 - middle_second))
    tails = {"first": drawn["first_tail"] - other * seconds(TAIL),
             "second": drawn["second_tail"] - started * seconds(TAIL)}
    for part, energy in tails.items():
        if not abs(energy) * 1e12 <= TAIL_PJ:
            raise PinEnergyError(f"{where}: {energy * 1e12:.3g} pJ less leakage is drawn in "
                                 f"the last {TAIL * TICK * 1e12:.0f} ps of the {part} edge's "
                                 f"window, over {TAIL_PJ:g} pJ; the window is too short")
    first, second = copy.edges()
    return {first: (drawn["first"] - leak_first) * 1e12,
            second: (drawn["second"] - leak_second) * 1e12}


# ----------------------------------------------------------------------------
# Sample step
# ----------------------------------------------------------------------------
@dataclass
class Planned:
    data: dict
    copies: list
    session: Session
    supplies: list
    sources: dict
    header: dict


def plan_cell(data: dict, corner_name: str, kit: Kit, liberty: KitLiberty) -> Planned | None:
    states = quiet_states(data)
    slews, sources = {}, {}
    for pin in data["inputs"]:
        if states[pin]:
            slews[pin], sources[pin] = pin_slews(liberty, data, pin)
    copies = energy_copies(data, states, slews)
    if not copies:
        return Planned(data, [], None, [], sources, liberty.header)
    session = energy_session(data, copies, corner_name, kit, liberty.header)
    supplies = supply_ports(subckt_ports(Path(data["netlist"]), data["cell"]), kit)
    return Planned(data, copies, session, supplies, sources, liberty.header)


def measure(planned: Planned, results: dict, vdd: float) -> dict:
    """The record of a cell: for each input pin the candidate states with their energies
    at every index slew, the chosen one, or the reason none is."""
    data = planned.data
    pins = {}
    for pin in data["inputs"]:
        copies = [copy for copy in planned.copies if copy.pin == pin]
        if not copies:
            switched = sorted({arc["pin"] for arc in data["arcs"] if arc["related_pin"] == pin})
            pins[pin] = {"state": None, "when": None,
                         "reason": f"every state of the other inputs switches "
                                   f"{', '.join(switched)}"}
            continue
        candidates = []
        for copy in copies:
            energies = {edge: [] for edge in EDGES}
            for k, slew in enumerate(copy.slews):
                run = planned.session.runs[k]
                values = results[run.name]["values"]
                where = f"{run.about}, {run.copies[copy.index]}"
                quiet_outputs(copy, data["outputs"], values, vdd, where)
                found = copy_energy(copy, planned.supplies, values,
                                    Timing.of(slew, planned.header), vdd, where)
                for edge in EDGES:
                    energies[edge].append(found[edge])
            candidates.append({"state": copy.state, "when": copy.when,
                               "rise_power": energies["rise"], "fall_power": energies["fall"]})
        middle = len(copies[0].slews) // 2
        chosen = choose(candidates, middle)
        pins[pin] = {"state": chosen["state"], "when": chosen["when"],
                     "slews": copies[0].slews, "slews_from": planned.sources[pin],
                     "rise_power": chosen["rise_power"], "fall_power": chosen["fall_power"],
                     "rule": f"largest rise plus fall energy at the middle slew, the first "
                             f"in order within {TIE_PJ:g} pJ",
                     "candidates": candidates}
    return pins


def sample_pin_energy(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                      pool: Pool | None = None) -> list[str]:
    """Run the pin energy session of every cell, write a record a cell and return the
    lines that report it."""
    corner = corner_of(corner_name)
    liberty = KitLiberty(kit.liberty(corner_name))
    pool = pool or Pool(build, kit, corner_name)
    plans = [plan_cell(data, corner_name, kit, liberty) for data in cells]
    results = pool.run([plan.session for plan in plans if plan.session])
    lines = [f"input pin energy at {corner_name} in pJ at the middle index slew "
             "(rise, fall), in the state chosen of the quiet states:"]
    for plan in plans:
        cell = plan.data["cell"]
        pins = measure(plan, results, corner["vdd"])
        record = {"cell": cell, "corner": corner_name, "vdd": corner["vdd"], "pins": pins}
        path = record_path(build, corner_name, cell)
        write_atomic(path, json.dumps(record, indent=1))
        for pin, entry in pins.items():
            if entry["state"] is None:
                lines.append(f"  {cell + ':' + pin:50s} none, {entry['reason']}")
                continue
            middle = len(entry["slews"]) // 2
            lines.append(f"  {cell + ':' + pin:50s} {entry['when'] or '-':14s} slew "
                         f"{entry['slews'][middle]:.4g} ns  {entry['rise_power'][middle]:9.6f} "
                         f"{entry['fall_power'][middle]:9.6f}  of "
                         f"{len(entry['candidates'])} quiet state"
                         f"{'' if len(entry['candidates']) == 1 else 's'}")
    return lines


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def _numbers(value, where: str) -> list[float]:
    if not isinstance(value, list) or not value:
        raise PinEnergyError(f"{where} is {value!r}, not a list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or \
                not math.isfinite(item):
            raise PinEnergyError(f"{where} holds {item!r}, not a number")
    return [float(item) for item in value]


def read_pin_energy(build: Path, corner: str, data: dict) -> dict:
    """The pin energy record of a cell, checked against its discovery: every input pin
    once, each with a state and its tables or the reason it has none."""
    cell = data["cell"]
    path = record_path(build, corner, cell)
    if not path.is_file():
        raise PinEnergyError(f"pin energy record {path} is missing; run chelm sample first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PinEnergyError(f"pin energy record {path} is garbled: {error}") from None
    where = f"pin energy record {path}"
    if not isinstance(record, dict) or not isinstance(record.get("pins"), dict):
        raise PinEnergyError(f"{where} is garbled: it holds no table of pins")
    if record.get("cell") != cell or record.get("corner") != corner:
        raise PinEnergyError(f"{where} is of {record.get('cell')} at {record.get('corner')}, "
                             f"not of {cell} at {corner}")
    pins = record["pins"]
    if sorted(pins) != sorted(data["inputs"]):
        raise PinEnergyError(f"{where} holds pins {sorted(pins)}, not the inputs "
                             f"{sorted(data['inputs'])}")
    for pin, entry in pins.items():
        at = f"{where} pin {pin}"
        if not isinstance(entry, dict) or "state" not in entry:
            raise PinEnergyError(f"{at} is garbled: {entry!r}")
        if entry["state"] is None:
            if not isinstance(entry.get("reason"), str) or not entry["reason"]:
                raise PinEnergyError(f"{at} has no state and gives no reason")
            continue
        state = entry["state"]
        if not isinstance(state, dict) or not all(level in (0, 1) for level in state.values()):
            raise PinEnergyError(f"{at}: state {state!r} is not a level of each name")
        if entry.get("when") != when_of(state):
            raise PinEnergyError(f"{at}: when {entry.get('when')!r} is not that of state "
                                 f"{state}")
        slews = _numbers(entry.get("slews"), f"{at} slews")
        if any(later <= earlier for earlier, later in zip(slews, slews[1:])) or slews[0] <= 0:
            raise PinEnergyError(f"{at}: slews {slews} do not rise from above zero")
        for table in EDGES:
            values = _numbers(entry.get(f"{table}_power"), f"{at} {table}_power")
            if len(values) != len(slews):
                raise PinEnergyError(f"{at}: {table}_power has {len(values)} values for "
                                     f"{len(slews)} slews")
    return record


def input_power(build: Path, corner: str, data: dict) -> dict[str, list[dict]]:
    """The internal_power groups of each input pin, an empty list where the pin has no
    quiet state. related_pg_pin is given only in a cell with KAPWR."""
    record = read_pin_energy(build, corner, data)
    backup = "KAPWR" in data.get("pg_pins", {})
    groups = {}
    for pin in data["inputs"]:
        entry = record["pins"][pin]
        if entry["state"] is None:
            groups[pin] = []
            continue
        group = {"when": entry["when"]}
        if backup:
            related = data.get("pins", {}).get(pin, {}).get("related_power_pin")
            if not related:
                raise PinEnergyError(f"{data['cell']} pin {pin} has no related_power_pin")
            group["related_pg_pin"] = related
        group.update({"index_1": entry["slews"], "rise_power": entry["rise_power"],
                      "fall_power": entry["fall_power"]})
        groups[pin] = [group]
    return groups
