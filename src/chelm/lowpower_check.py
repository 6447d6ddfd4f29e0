# ----------------------------------------------------------------------------
# lowpower_check.py  Proof runs of the written low-power attributes
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .capacitance import CapacitanceError, read_pin_capacitance
from .checks import CheckError, _read_library, pending_rows
from .kit import KitLiberty, corner_of, subckt_ports
from .liberty import _text
from .library import lib_folder
from .lowpower import attributes
from .spice import Pool, Run, Session, include_path
from .spice.arc import PRESET_RELEASE_TEXT, STEPS, preset_text
from .stages import ROLE_OF_TYPE, DiscoveryError
from .toggle import ToggleError, evaluate, names_of, parse_when, same_function

DECKS = Path(__file__).parent / "decks"

# A rail is ramped over RAMP from START, and the output judged until WINDOW after the
# ramp ends. A clamp's data pin rises at START and falls after SETTLE, and the output
# is judged over the whole run. Times are in ticks of 0.1 ps, off the maximum step.
TICK   = 1e-13
START  = 500      # 50 ps
RAMP   = 1000     # 100 ps
WINDOW = 10000    # 1 ns
SETTLE = 5000     # 0.5 ns
STOP   = START + 2 * (RAMP + SETTLE)

# share of vdd that an output must leave its driven level by, or stay within
SHARE = 0.10

FLAGS = ("is_isolation_cell", "always_on")
PIN_FLAGS = ("isolation_cell_enable_pin", "isolation_cell_data_pin")


class LowPowerError(CheckError):
    pass


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------
@dataclass
class Copy:
    """One copy of the cell in the proof circuit. A rail copy drives an output to a
    level and ramps the flipped rails away from their own level, with the wells held
    or, in a follow copy, ramped along. A clamp copy asserts the enable and toggles one
    data pin or holds it at vdd/2."""
    index: str
    kind: str
    output: str
    state: dict
    level: int | None = None
    flipped: tuple = ()
    wells: tuple = ()
    sensed: tuple = ()
    toggled: str | None = None
    middle: tuple = ()
    expected: dict = field(default_factory=dict)

    def text(self) -> str:
        state = " ".join(f"{name}={level}" for name, level in self.state.items())
        if self.kind == "clamp":
            moved = (f"{self.toggled} toggled" if self.toggled else
                     f"{', '.join(self.middle)} at vdd/2")
            return f"{moved}, {state}"
        wells = (f"{', '.join(self.wells)} following" if self.kind == "follow"
                 else "wells held")
        return f"{'+'.join(self.flipped)} off, {wells}, {self.output} driven " \
               f"{'high' if self.level else 'low'} ({state})"


def _rails(data: dict, role: str) -> list[str]:
    return [name for name, kind in data["pg_pins"].items() if ROLE_OF_TYPE[kind] == role]


def _follow(data: dict, rail: str) -> str | None:
    """The well that follows a power rail: its related_bias_pin, or the cell's one
    nwell where no device reaches the rail."""
    bias = data["lowpower"]["related_bias_pin"]
    if rail in bias:
        return bias[rail]
    nwells = [name for name, kind in data["pg_pins"].items() if kind == "nwell"]
    return nwells[0] if len(nwells) == 1 else None


def proof_copies(data: dict, first: int = 0) -> list[Copy]:
    """The copies of a cell, from its discovery alone, so that the written attributes
    change only what each copy is claimed to show; their indices count from first."""
    record = data.get("lowpower")
    if not isinstance(record, dict):
        raise LowPowerError(f"{data['cell']}: discovery holds no low-power facts; run chelm "
                            "discover again")
    latch = data.get("latch")
    copies = []

    def add(**fields):
        copies.append(Copy(f"c{first + len(copies)}", **fields))

    for output, entry in record["outputs"].items():
        high, low = entry["drives"]["1"], entry["drives"]["0"]
        sets = [(rail,) for rail in _rails(data, "power")]
        if len(entry["power"]) > 1:
            sets.append(tuple(entry["power"]))
        for flipped in sets:
            add(kind="rail", output=output, state=high, level=1, flipped=flipped)
            wells = tuple(_follow(data, rail) for rail in flipped)
            if None not in wells:
                add(kind="follow", output=output, state=high, level=1, flipped=flipped,
                    wells=wells, sensed=tuple(r for r in entry["power"] if r not in flipped))
        for rail in _rails(data, "ground"):
            add(kind="rail", output=output, state=low, level=0, flipped=(rail,))

    found = record.get("isolation")
    if found:
        expected = {}
        for output, clamp in found["clamp"].items():
            if clamp == "hold" and not (latch and output == latch["state_pin"]):
                raise LowPowerError(f"{data['cell']}: {output} holds under {found['enable']} "
                                    "but is not the latch's output")
            expected[output] = clamp
        stored = (0, 1) if "hold" in expected.values() else (None,)
        for pin in found["data"]:
            for value in stored:
                state = {found["enable"]: found["level"]}
                state.update({other: 0 for other in found["data"] if other not in (pin,)})
                if value is not None:
                    state[latch["state_pin"]] = value
                levels = {output: value if clamp == "hold" else int(clamp)
                          for output, clamp in expected.items()}
                add(kind="clamp", output="", state=state, toggled=pin, expected=levels)
                add(kind="clamp", output="", state=state, middle=(pin,), expected=levels)
    return copies


# ----------------------------------------------------------------------------
# Circuit and run
# ----------------------------------------------------------------------------
def _time(ticks: int) -> str:
    return f"{ticks}e-13"


def _node(copy: Copy, output: str) -> str:
    return f"{copy.index}_{output}".lower()


def _supply(copy: Copy, port: str) -> str:
    return f"v{copy.index}_{port}".lower()


def copy_text(copy: Copy, data: dict, ports: list[str], kit, vdd: float,
              loads: dict) -> str:
    cell = data["cell"]
    power = kit.power_ports
    sources, mapping = [], []
    ramped = set(copy.flipped) | set(copy.wells)
    for port in ports:
        if port in data["pg_pins"] and copy.kind != "clamp":
            # every pg pin of a rail copy is a source of its own
            on = vdd if ROLE_OF_TYPE[data["pg_pins"][port]] in ("power", "nwell") else 0.0
            node = f"{copy.index}_{port}".lower()
            if port in ramped:
                off = vdd - on
                level = (f"pwl(0 {on:g} {_time(START)} {on:g} {_time(START + RAMP)} "
                         f"{off:g})")
            else:
                level = f"{on:g}"
            sources.append(f"{_supply(copy, port)} {node} 0 {level}")
            mapping.append(node)
        elif port in power:
            mapping.append(power[port])
        elif port in data["outputs"]:
            mapping.append(_node(copy, port))
        elif port == copy.toggled:
            node = f"in{copy.index}"
            sources.append(f"vin{copy.index} {node} 0 pwl(0 0 {_time(START)} 0 "
                           f"{_time(START + RAMP)} {vdd:g} {_time(START + RAMP + SETTLE)} "
                           f"{vdd:g} {_time(START + 2 * RAMP + SETTLE)} 0)")
            mapping.append(node)
        elif port in copy.middle:
            mapping.append("mid")
        elif port in copy.state:
            mapping.append("high" if copy.state[port] else "low")
        else:
            raise LowPowerError(f"{cell} port {port} is neither a supply, an input with a "
                                "level nor an output")
    text = Template((DECKS / "lowpower_copy.sp").read_text()).substitute(
        index=copy.index, about=copy.text(), sources="\n".join(sources),
        ports=" ".join(mapping), cell=cell,
        loads="\n".join(f"cload{_node(copy, output)} {_node(copy, output)} 0 "
                        f"{loads[output] * 1e-12:g}" for output in data["outputs"]))
    latch = data.get("latch")
    if latch and latch["state_pin"] in copy.state:
        text += preset_text(latch, copy.index, copy.state[latch["state_pin"]], vdd)
    return text


def proof_session(plans: list[tuple], corner_name: str, kit) -> Session:
    """Every copy of every cell in one circuit and one transient, so that the corner
    pays one model load. plans holds (data, copies, loads) of each cell, and copy
    indices are unique over the corner."""
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    blocks, netlists, preset = [], [], False
    for data, copies, loads in plans:
        netlist = Path(data["netlist"])
        netlists.append(netlist)
        ports = subckt_ports(netlist, data["cell"])
        blocks += [copy_text(copy, data, ports, kit, vdd, loads) for copy in copies]
        latch = data.get("latch")
        preset |= bool(latch) and any(latch["state_pin"] in copy.state for copy in copies)
    if preset:
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = Template((DECKS / "lowpower.sp").read_text()).substitute(
        title=f"low-power proofs at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"],
        netlists="\n".join(f'.include "{include_path(path)}"' for path in netlists),
        vdd=f"{vdd:g}", middle=f"{vdd / 2:g}", copies="\n".join(blocks))

    step = f"{STEPS.max_step:.4g}"
    lines = [STEPS.option(), f"tran {step} {_time(STOP)} 0 {step}"]
    measures, described = [], {}
    for data, copies, _ in plans:
        for copy in copies:
            outputs = data["outputs"] if copy.kind == "clamp" else [copy.output]
            span = (START, STOP) if copy.kind == "clamp" else (START, START + RAMP + WINDOW)
            for output in outputs:
                prefix = _node(copy, output)
                lines += Template((DECKS / "lowpower_measure.sp").read_text()).substitute(
                    prefix=prefix, node=prefix, t1=_time(span[0]),
                    t2=_time(span[1])).splitlines()
                measures += [f"{prefix}_{what}" for what in ("start", "high", "low")]
            for rail in copy.sensed:
                name = f"{copy.index}_{rail}_current".lower()
                lines.append(f"meas tran {name} find i({_supply(copy, rail)}) "
                             f"at={_time(span[1])}")
                measures.append(name)
            described[copy.index] = f"{data['cell']} copy {copy.text()}"
    name = f"lowpower-{corner_name}"
    run = Run(name, lines, f"low-power proofs at {corner_name}", "lowpower",
              measures=measures, stop=STOP * TICK, copies=described)
    return Session(name, circuit, [run], netlists=netlists)


def output_loads(data: dict, liberty: KitLiberty) -> dict[str, float]:
    """The smallest index load of each output's arcs, in pF."""
    loads = {}
    for output in data["outputs"]:
        related = [arc["related_pin"] for arc in data["arcs"] if arc["pin"] == output]
        if not related:
            raise LowPowerError(f"{data['cell']} output {output} has no arc to take a load "
                                "index from")
        loads[output] = min(min(liberty.grids(data["cell"], pin, output)[1]) for pin in related)
    return loads


# ----------------------------------------------------------------------------
# Claims and judgement
# ----------------------------------------------------------------------------
def rail_claims(expression: str, pg_pins: dict) -> callable:
    """What a written power_down_function claims of a set of flipped rails: True where
    the output is then down. It must name only power and ground pg pins, and leave the
    output up with every rail on."""
    tree = parse_when(expression)
    roles = {name: ROLE_OF_TYPE.get(kind) for name, kind in pg_pins.items()}
    unknown = sorted(name for name in names_of(tree) if roles.get(name) not in ("power",
                                                                                "ground"))
    if unknown:
        raise LowPowerError(f"'{expression}' names {', '.join(unknown)}, no power or ground "
                            "pg pin of the cell")
    on = {name: int(role == "power") for name, role in roles.items()
          if role in ("power", "ground")}
    if evaluate(tree, on):
        raise LowPowerError(f"'{expression}' is true with every rail on")

    def down(flipped) -> bool:
        return bool(evaluate(tree, {**on, **{rail: 1 - on[rail] for rail in flipped}}))
    return down


def deviation(level: float, start: float, low: float, high: float, vdd: float) -> float:
    """Largest distance in V of the output from level over its window."""
    values = {"start": start, "min": low, "max": high, "vdd": vdd}
    garbled = [f"{name} {value!r}" for name, value in values.items()
               if isinstance(value, bool) or not isinstance(value, (int, float))
               or not math.isfinite(value)]
    slack = 1e-6 * vdd if not garbled else 0.0
    if garbled or not vdd > 0 or low > high or not low - slack <= start <= high + slack:
        raise LowPowerError("proof measures cannot be judged: "
                            f"{', '.join(garbled) or values}")
    return max(high - level, level - low)


def judge_rail(down: bool, level: int, start: float, low: float, high: float,
               vdd: float) -> tuple[float, bool]:
    """Deviation from the driven level and whether the claim holds: a down output must
    leave its level by SHARE of vdd or more, an output that stays up by no more. The
    output must start at its level, or the copy's state is another."""
    driven = level * vdd
    moved = deviation(driven, start, low, high, vdd)
    if abs(start - driven) > SHARE * vdd:
        raise LowPowerError(f"the output starts at {start:.4g} V, not within {SHARE:.0%} "
                            f"of vdd of its driven {driven:g} V")
    return moved, (moved >= SHARE * vdd) if down else (moved <= SHARE * vdd)


def judge_clamp(level: int, start: float, low: float, high: float,
                vdd: float) -> tuple[float, bool]:
    """Deviation from the clamp level over the whole run, within SHARE of vdd."""
    moved = deviation(level * vdd, start, low, high, vdd)
    return moved, moved <= SHARE * vdd


# ----------------------------------------------------------------------------
# Written attributes against discovery and the measured record
# ----------------------------------------------------------------------------
def _flag(group, name: str) -> bool | None:
    value = group[name]
    if value is None:
        return None
    text = _text(value).strip().lower()
    if text not in ("true", "false"):
        raise LowPowerError(f"{name} is '{_text(value)}', not true or false")
    return text == "true"


def _number(group, name: str):
    value = group[name]
    if value is None:
        return None
    try:
        return float(_text(value))
    except ValueError:
        raise LowPowerError(f"{name} '{_text(value)}' is not a number") from None


def static_faults(data: dict, group, max_transition: float, charge: dict | None) -> list[str]:
    """The written cell's low-power attributes, max_transition and rise and fall
    capacitance against discovery, the kit header and the measured record."""
    cell = data["cell"]
    expected = attributes(data, max_transition)
    faults = []
    try:
        for name in FLAGS:
            written = bool(_flag(group, name))
            if written != bool(expected["cell"].get(name)):
                faults.append(f"{cell}: {name} is {'written' if written else 'missing'}, "
                              f"discovery gives {bool(expected['cell'].get(name))}")
        pins = {_text(pin.args[0]): pin for pin in group.get_groups("pin")}
        for name, wanted in expected["pins"].items():
            pin = pins.get(name)
            if pin is None:
                faults.append(f"{cell}: pin {name} is not written")
                continue
            for flag in PIN_FLAGS:
                written = bool(_flag(pin, flag))
                if written != bool(wanted.get(flag)):
                    faults.append(f"{cell} pin {name}: {flag} is "
                                  f"{'written' if written else 'missing'}")
            value = _number(pin, "max_transition")
            if value is None or abs(value - max_transition) > 1e-6 * max_transition:
                faults.append(f"{cell} pin {name}: max_transition {value}, the header's "
                              f"default_max_transition is {max_transition:g}")
            if "power_down_function" in wanted:
                text = pin["power_down_function"]
                if text is None:
                    faults.append(f"{cell} pin {name}: no power_down_function")
                elif not same_function(_text(text), wanted["power_down_function"]):
                    faults.append(f"{cell} pin {name}: power_down_function '{_text(text)}', "
                                  f"discovery gives '{wanted['power_down_function']}'")
            elif pin["power_down_function"] is not None:
                faults.append(f"{cell} pin {name}: a power_down_function on an input")
            if charge is not None and name in charge:
                for edge in ("rise", "fall"):
                    value = _number(pin, f"{edge}_capacitance")
                    if value is None or abs(value - charge[name][edge]) > \
                            1e-6 * charge[name][edge]:
                        faults.append(f"{cell} pin {name}: {edge}_capacitance {value}, the "
                                      f"measured record gives {charge[name][edge]:.7g}")
        pg = {_text(pin.args[0]): pin for pin in group.get_groups("pg_pin")}
        for name, wanted in expected["pg_pins"].items():
            if name not in pg:
                faults.append(f"{cell}: pg_pin {name} is not written")
                continue
            bias = pg[name]["related_bias_pin"]
            bias = None if bias is None else _text(bias)
            if bias != wanted.get("related_bias_pin"):
                faults.append(f"{cell} pg_pin {name}: related_bias_pin {bias}, discovery "
                              f"gives {wanted.get('related_bias_pin')}")
    except (LowPowerError, ToggleError, DiscoveryError) as error:
        faults.append(f"{cell}: {error}")
    return faults


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def written_expressions(cell: str, group, outputs: list[str]) -> tuple[dict, list[str]]:
    found, faults = {}, []
    pins = {_text(pin.args[0]): pin for pin in group.get_groups("pin")}
    for output in outputs:
        text = pins[output]["power_down_function"] if output in pins else None
        if text is None:
            faults.append(f"{cell} pin {output}: no power_down_function to prove")
        else:
            found[output] = _text(text)
    return found, faults


def check_lowpower(cells: list[dict], corner: str, build: Path, kit,
                   folder: Path | None = None, pending: Path = Path("signoff/pending"),
                   pool=None) -> list[str]:
    """Hold the written low-power attributes to discovery and prove each in ngspice: the
    clamp of every declared enable, and the power_down_function of every output against
    each of the cell's rails turned off."""
    rows = pending_rows(pending)
    folder = Path(folder) if folder is not None else lib_folder(build, corner)
    library_path = folder / "chelm.lib"
    if not library_path.is_file():
        raise LowPowerError(f"library {library_path} is missing; the low-power check reads "
                            "the written attributes from it")
    library = _read_library(library_path)
    liberty = KitLiberty(kit.liberty(corner))
    limit = liberty.number("default_max_transition")
    vdd = corner_of(corner)["vdd"]

    failures, plans = [], []
    for data in cells:
        cell = data["cell"]
        group = library.get(cell)
        if group is None:
            key = f"cell:{cell}/{corner}"
            if key in rows:
                print(f"{cell} is not in the library ({key} is pending)")
            else:
                failures.append(f"{cell}: not in {library_path}, and {key} is not in "
                                f"{pending}")
            continue
        try:
            charge = read_pin_capacitance(build, corner, data)
        except CapacitanceError as error:
            failures.append(f"{cell}: {error}")
            charge = None
        failures += static_faults(data, group, limit, charge)
        expressions, faults = written_expressions(cell, group, data["outputs"])
        failures += faults
        claims = {}
        for output, text in expressions.items():
            try:
                claims[output] = rail_claims(text, data["pg_pins"])
            except (LowPowerError, ToggleError) as error:
                failures.append(f"{cell} pin {output}: power_down_function cannot be "
                                f"proved: {error}")
        copies = proof_copies(data, sum(len(plan[1]) for plan in plans))
        plans.append((data, copies, claims, output_loads(data, liberty)))
    for failure in failures:
        print(f"FAIL {failure}")

    chosen = [(data, copies, loads) for data, copies, _, loads in plans if copies]
    session = proof_session(chosen, corner, kit) if chosen else None
    pool = pool or Pool(build, kit, corner)
    values = pool.run([session])[session.runs[0].name]["values"] if session else {}

    counts = []
    for data, copies, claims, _ in plans:
        cell = data["cell"]
        if not copies:
            continue
        passed = judged = 0
        for copy in copies:
            outputs = data["outputs"] if copy.kind == "clamp" else [copy.output]
            for output in outputs:
                prefix = _node(copy, output)
                try:
                    start, low, high = (values[f"{prefix}_{what}"]
                                        for what in ("start", "low", "high"))
                    line, good = _judged(copy, output, claims, start, low, high, vdd, values)
                except (KeyError, LowPowerError) as error:
                    failures.append(f"{cell} {output} {copy.text()}: {error}")
                    print(f"FAIL {failures[-1]}")
                    continue
                print(f"{cell:40s} {line}")
                if good is None:
                    continue
                judged += 1
                if good:
                    passed += 1
                else:
                    failures.append(f"{cell} {line}")
        counts.append(f"{cell}: {len(copies)} copies, {passed} of {judged} proofs pass")
    for line in counts:
        print(line)
    spent = pool.tally().get("lowpower") if session else None
    if spent:
        print(f"low-power runs: {spent['seconds'] + spent['cached_seconds']:.1f} ngspice "
              f"core-seconds ({spent['ran']} run{'' if spent['ran'] == 1 else 's'}, "
              f"{spent['cached']} from the cache)")
    return failures


def _judged(copy: Copy, output: str, claims: dict, start: float, low: float, high: float,
            vdd: float, values: dict) -> tuple[str, bool | None]:
    """The printed line of one output of one copy and its verdict, None where the copy is
    reported and not judged."""
    if copy.kind == "clamp":
        level = copy.expected[output]
        moved, good = judge_clamp(level, start, low, high, vdd)
        return (f"{output} clamp, {copy.text()}: stays within {moved:.4f} V "
                f"({moved / vdd:.1%}) of {level * vdd:g} V  {'pass' if good else 'FAIL'}"), good
    if copy.kind == "follow":
        moved = deviation(copy.level * vdd, start, low, high, vdd)
        currents = []
        for rail in copy.sensed:
            current = values[f"{copy.index}_{rail}_current".lower()]
            if isinstance(current, bool) or not isinstance(current, (int, float)) \
                    or not math.isfinite(current):
                raise LowPowerError(f"{rail} current is {current!r}")
            currents.append(f", {rail} supplies {-current * 1e3:.4g} mA")
        return (f"{output} {copy.text()}: moves {moved:.4f} V ({moved / vdd:.1%})"
                f"{''.join(currents)}  reported"), None
    if output not in claims:
        raise LowPowerError("no readable power_down_function")
    down = claims[output](copy.flipped)
    moved, good = judge_rail(down, copy.level, start, low, high, vdd)
    claim = "down" if down else "up"
    return (f"{output} {copy.text()}: claimed {claim}, moves {moved:.4f} V "
            f"({moved / vdd:.1%})  {'pass' if good else 'FAIL'}"), good
