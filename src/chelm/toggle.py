# ----------------------------------------------------------------------------
# toggle.py  Toggle check of every written and claimed state
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from string import Template

from .checks import CheckError, _read_json, _read_library, pending_rows
from .kit import corner_of, subckt_ports
from .liberty import CONSTRAINT_TYPES, _text
from .library import lib_folder
from .spice import Pool, Run, Session, include_path
from .spice.arc import PRESET_RELEASE_TEXT, STEPS, port_nodes, preset_text

DECKS = Path(__file__).parent / "decks"

# Judgement limits, as shares of vdd
ARC_SWING     = 0.90
NON_ARC_SWING = 0.10

# Pulse of the toggled pin and the load of every output. Times are counted in
# steps of 0.1 ps, which the maximum step of STEPS is kept off.
TICK   = 1e-13
START  = 500      # 50 ps
RAMP   = 1000     # 100 ps, 0 to 100%
SETTLE = 20000    # 2 ns after each edge
STOP   = START + 2 * (RAMP + SETTLE)
LOAD   = 5e-15


class ToggleError(CheckError):
    pass


# ----------------------------------------------------------------------------
# Liberty boolean expressions
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])(?![A-Za-z0-9_])"
                   r"|(?P<op>[!'&*|+^()]))")
ENDS = ("name", "const", ")", "'")
OPENS = ("name", "const", "(", "!")


def _tokens(text: str) -> list[tuple[str, str]]:
    """(kind, text) of every token. Two operands separated by blanks are an AND, as
    Liberty allows; touching without a blank or an operator they are refused."""
    found, at = [], 0
    while at < len(text):
        if not text[at:].strip():
            break
        match = TOKEN.match(text, at)
        if not match:
            raise ToggleError(f"'{text}': no token at '{text[at:].lstrip()[:12]}'")
        kind = "name" if match.group("name") else "const" if match.group("const") else \
            match.group("op")
        value = match.group(kind if kind in ("name", "const") else "op")
        spaced = match.start(kind if kind in ("name", "const") else "op") > at
        if found and found[-1][0] in ENDS and kind in OPENS:
            if not spaced:
                raise ToggleError(f"'{text}': '{found[-1][1]}' and '{value}' touch with no "
                                  "operator")
            found.append(("&", " "))
        found.append((kind, value))
        at = match.end()
    if not found:
        raise ToggleError(f"'{text}' is empty")
    return found


class _Parser:
    """Inversion first, then XOR, then AND, then OR, each left to right."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self) -> str | None:
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        if self.at >= len(self.tokens):
            raise ToggleError(f"'{self.text}' ends where an operand is due")
        self.at += 1
        return self.tokens[self.at - 1]

    def parse(self):
        tree = self.either()
        if self.at != len(self.tokens):
            raise ToggleError(f"'{self.text}': unexpected '{self.tokens[self.at][1]}'")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.inverted()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inverted())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", int(value))
        if kind == "(":
            tree = self.either()
            if self.peek() != ")":
                raise ToggleError(f"'{self.text}': '(' is not closed")
            self.take()
            return tree
        raise ToggleError(f"'{self.text}': '{value}' where an operand is due")


def parse_when(text: str):
    """The expression tree of a Liberty when or function; a garbled text raises."""
    return _Parser(text).parse()


def names_of(tree) -> set[str]:
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_of(part) for part in tree[1:]))


def evaluate(tree, values: dict) -> int:
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ToggleError(f"no value for {tree[1]}")
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    first, second = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def same_function(first: str, second: str) -> bool:
    """Whether two Liberty expressions are one Boolean function of their names; a
    garbled text raises."""
    trees = [parse_when(first), parse_when(second)]
    names = sorted(names_of(trees[0]) | names_of(trees[1]))
    return all(evaluate(trees[0], values) == evaluate(trees[1], values)
               for values in (dict(zip(names, bits))
                              for bits in product((0, 1), repeat=len(names))))


# ----------------------------------------------------------------------------
# States and claims
# ----------------------------------------------------------------------------
@dataclass
class Copy:
    """One copy of the cell in the toggle circuit: the pin it pulses, the level the
    pin starts from, its side inputs and, for a holding latch, the stored value."""
    index: str
    pin: str
    start: int
    side: dict
    stored: int | None = None
    state_pin: str | None = None

    def state(self) -> dict:
        found = dict(self.side)
        if self.stored is not None:
            found[self.state_pin] = self.stored
        return found

    def text(self) -> str:
        return " ".join(f"{name}={value}" for name, value in self.state().items()) or "-"


@dataclass
class Claim:
    """What the written library says of one output in one copy: arc or non-arc."""
    cell: str
    output: str
    copy: Copy
    kind: str

    @property
    def arc(self) -> str:
        return f"{self.copy.pin}-{self.output}"


@dataclass
class Plan:
    cell: str
    data: dict
    copies: list = field(default_factory=list)
    claims: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def _holds(latch: dict | None, pin: str, side: dict) -> bool:
    """A latch holds through the pulse when the pulse is its enable's, which starts
    closed, or when the enable is held closed beside it."""
    if not latch:
        return False
    if pin == latch["enable"]:
        return True
    return side[latch["enable"]] != latch["enable_level"]


def toggle_copies(data: dict) -> list[Copy]:
    """Every pin with every level of the other inputs and, where the latch holds,
    each stored value."""
    latch = data.get("latch")
    copies = []
    for pin in data["inputs"]:
        others = [name for name in data["inputs"] if name != pin]
        start = 1 - latch["enable_level"] if latch and pin == latch["enable"] else 0
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            stored = (0, 1) if _holds(latch, pin, side) else (None,)
            for value in stored:
                copies.append(Copy(f"c{len(copies)}", pin, start, side, value,
                                   latch["state_pin"] if latch else None))
    return copies


def _admits(tree, copy: Copy, known: set[str]) -> int:
    """The when's value in a copy's state. A latch's stored value is known only while
    it holds, so a when that turns on it elsewhere is refused."""
    unknown = sorted(names_of(tree) - known)
    if unknown:
        raise ToggleError(f"names {', '.join(unknown)}, no side input of the arc")
    state = copy.state()
    if copy.state_pin and copy.stored is None and copy.state_pin in names_of(tree):
        values = {evaluate(tree, {**state, copy.state_pin: level}) for level in (0, 1)}
        if len(values) > 1:
            raise ToggleError(f"turns on {copy.state_pin} in state {copy.text()}, where "
                              "the latch is open")
        return values.pop()
    return evaluate(tree, state)


def _listed(arc: dict, state: dict) -> bool:
    return any(all(state.get(name) == value for name, value in listed.items())
               for listed in arc["states"])


def written_groups(cell: str, group) -> tuple[dict, list[str]]:
    """The written when of every (output, related pin) timing group, None where none is
    written, and the faults of groups that cannot be read."""
    found, faults = {}, []
    for pin in group.get_groups("pin"):
        output = _text(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = timing["timing_type"]
            if kind is not None and _text(kind) in CONSTRAINT_TYPES:
                continue
            related = timing["related_pin"]
            if related is None:
                faults.append(f"{cell} pin {output}: a timing group has no related_pin")
                continue
            pair = (output, _text(related))
            if pair in found:
                faults.append(f"{cell}: two timing groups from {pair[1]} to {pair[0]}")
                continue
            when = timing["when"]
            found[pair] = None if when is None else _text(when)
    return found, faults


def plan_cell(data: dict, group, omitted: set[str]) -> Plan:
    """The copies of a cell and what the written library claims of each output in
    each, with the faults found before any simulation."""
    cell = data["cell"]
    plan = Plan(cell, data, toggle_copies(data))
    latch = data.get("latch")
    written, plan.faults = written_groups(cell, group)
    arcs = {(arc["pin"], arc["related_pin"]): arc for arc in data["arcs"]}
    for output, related in sorted(set(written) - set(arcs)):
        plan.faults.append(f"{cell} {related}-{output}: a timing group, but discovery lists "
                           "no such arc")

    for output in data["outputs"]:
        for pin in data["inputs"]:
            name = f"{pin}-{output}"
            copies = [copy for copy in plan.copies if copy.pin == pin]
            arc = arcs.get((output, pin))
            if arc is None:
                plan.claims += [Claim(cell, output, copy, "non-arc") for copy in copies]
                continue
            if name in omitted:
                plan.notes.append(f"{cell} {name}: left out in omitted.json, so neither an arc "
                                  "nor a non-arc, and not judged")
                continue
            if (output, pin) not in written:
                plan.faults.append(f"{cell} {name}: a discovered arc with no timing group, "
                                   "and not left out in omitted.json")
                continue

            when = written[(output, pin)]
            known = {other for other in data["inputs"] if other != pin}
            if latch:
                known.add(latch["state_pin"])
            try:
                tree = ("const", 1) if when is None else parse_when(when)
                admitted = [_admits(tree, copy, known) for copy in copies]
            except ToggleError as error:
                plan.faults.append(f"{cell} {name}: the written when '{when}' cannot be "
                                   f"judged: {error}")
                continue
            for copy, admits in zip(copies, admitted):
                plan.claims.append(Claim(cell, output, copy, "arc" if admits else "non-arc"))
                if admits and not _listed(arc, copy.state()):
                    shown = ("written with no when, the arc admits" if when is None else
                             f"the written when '{when}' admits")
                    plan.faults.append(f"{cell} {name}: {shown} {copy.text()}, a state that "
                                       "discovery does not list for the arc")
    return plan


# ----------------------------------------------------------------------------
# Circuit and run
# ----------------------------------------------------------------------------
def _time(ticks: int) -> str:
    return f"{ticks}e-13"


def _node(copy: Copy, output: str) -> str:
    return f"out{copy.index}_{output}".lower()


def toggle_session(data: dict, copies: list[Copy], corner_name: str, kit) -> Session:
    """One circuit of every copy and one transient. Each copy starts from its own DC
    operating point, a holding latch with its storage nets preset until PRESET_RELEASE."""
    cell, netlist = data["cell"], Path(data["netlist"])
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    latch = data.get("latch")
    power = kit.power_ports
    ports = subckt_ports(netlist, cell)
    blocks = []
    for copy in copies:
        nodes = {copy.pin: f"in{copy.index}",
                 **{output: _node(copy, output) for output in data["outputs"]}}
        mapping = port_nodes(ports, nodes, power, copy.side, lambda port: ToggleError(
            f"{cell} port {port} is neither a supply, an input nor an output"))
        start, end = (vdd, 0.0) if copy.start else (0.0, vdd)
        loads = [f"cload{copy.index}_{output} {_node(copy, output)} 0 {LOAD:g}"
                 for output in data["outputs"]]
        text = Template((DECKS / "toggle_copy.sp").read_text()).substitute(
            index=copy.index, pin=copy.pin, state=copy.text(), start=f"{start:g}",
            end=f"{end:g}", t1=_time(START), t2=_time(START + RAMP),
            t3=_time(START + RAMP + SETTLE), t4=_time(START + 2 * RAMP + SETTLE),
            ports=" ".join(mapping), cell=cell, loads="\n".join(loads))
        if copy.stored is not None:
            text += preset_text(latch, copy.index, copy.stored, vdd)
        blocks.append(text)
    if any(copy.stored is not None for copy in copies):
        blocks.append(PRESET_RELEASE_TEXT)
    circuit = Template((DECKS / "toggle.sp").read_text()).substitute(
        title=f"{cell} toggles at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"], netlist=include_path(netlist),
        vdd=vdd, copies="\n".join(blocks))

    step = f"{STEPS.max_step:.4g}"
    lines = [STEPS.option(), f"tran {step} {_time(STOP)} 0 {step}"]
    measures, described = [], {}
    for copy in copies:
        for output in data["outputs"]:
            prefix = f"{copy.index}_{output}".lower()
            lines += Template((DECKS / "toggle_measure.sp").read_text()).substitute(
                prefix=prefix, node=_node(copy, output), t1=_time(START)).splitlines()
            measures += [f"{prefix}_{what}" for what in ("start", "high", "low")]
            described[prefix] = f"copy of {copy.pin} pulsed with {copy.text()}"
    name = f"toggle-{cell}-{corner_name}"
    run = Run(name, lines, f"{cell} toggle run at {corner_name}", "toggle", measures=measures,
              stop=STOP * TICK, copies=described)
    return Session(name, circuit, [run], netlists=[netlist])


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def judge(kind: str, start: float, low: float, high: float, vdd: float) -> tuple[float, bool]:
    """Swing in V and whether it passes. An arc swings from its least to its greatest
    value, at least ARC_SWING of vdd. A non-arc swings away from the rail it starts
    nearest, at most NON_ARC_SWING of vdd."""
    values = {"start": start, "min": low, "max": high, "vdd": vdd}
    garbled = [f"{name} {value!r}" for name, value in values.items()
               if not isinstance(value, (int, float)) or not math.isfinite(value)]
    # FIND interpolates between time points, so it may stand a hair outside them
    slack = 1e-6 * vdd if not garbled else 0.0
    if garbled or not vdd > 0 or low > high or not low - slack <= start <= high + slack:
        raise ToggleError(f"toggle measures cannot be judged: "
                          f"{', '.join(garbled) or values}")
    if kind == "arc":
        swing = high - low
        return swing, swing >= ARC_SWING * vdd
    if kind != "non-arc":
        raise ToggleError(f"unknown claim '{kind}'")
    rail = 0.0 if start < vdd / 2 else vdd
    swing = max(high - rail, rail - low)
    return swing, swing <= NON_ARC_SWING * vdd


def preset_fault(copy: Copy, output: str, start: float, vdd: float) -> str | None:
    """A holding latch must start at its stored value, or its state is another."""
    if copy.stored is None or output != copy.state_pin:
        return None
    if abs(start - copy.stored * vdd) <= NON_ARC_SWING * vdd:
        return None
    return (f"{output} starts at {start:.4g} V in the copy of {copy.pin} pulsed with "
            f"{copy.text()}, so the preset stored value did not hold")


def _line(claim: Claim, swing: float, vdd: float, passed: bool) -> str:
    return (f"{claim.cell:40s} {claim.output:4s} {claim.copy.pin:8s} {claim.copy.text():16s} "
            f"{claim.kind:8s} swing {swing:6.3f} V {swing / vdd:7.1%}  "
            f"{'pass' if passed else 'FAIL'}")


def _miss(claim: Claim, swing: float, vdd: float) -> str:
    if claim.kind == "arc":
        return (f"{claim.cell} {claim.arc} {claim.copy.text()}: admitted by the when, but "
                f"{claim.output} swings {swing / vdd:.1%} of VDD, under {ARC_SWING:.0%}")
    return (f"{claim.cell} {claim.arc} {claim.copy.text()}: claimed no arc, but "
            f"{claim.output} leaves its rail by {swing / vdd:.1%} of VDD, over "
            f"{NON_ARC_SWING:.0%}")


def check_toggle(cells: list[dict], corner: str, build: Path, kit, folder: Path | None = None,
                 pending: Path = Path("signoff/pending"), pool=None) -> list[str]:
    """Pulse every input of every built cell in every state, and hold each output to
    what the written library claims of that state."""
    rows = pending_rows(pending)
    folder = Path(folder) if folder is not None else lib_folder(build, corner)
    library_path = folder / "chelm.lib"
    if not library_path.is_file():
        raise ToggleError(f"library {library_path} is missing; the toggle check reads the "
                          "written whens from it")
    omitted = _read_json(folder / "omitted.json", "lib")
    if not isinstance(omitted, list) or not all(isinstance(m, dict) and "cell" in m
                                                and "arc" in m for m in omitted):
        raise ToggleError(f"{folder / 'omitted.json'} is garbled: not a list of left-out "
                          "entries")
    library = _read_library(library_path)
    vdd = corner_of(corner)["vdd"]

    plans, failures = [], []
    for data in cells:
        group = library.get(data["cell"])
        if group is None:
            key = f"cell:{data['cell']}/{corner}"
            if key in rows:
                print(f"{data['cell']} is not in the library ({key} is pending)")
            else:
                failures.append(f"{data['cell']}: not in {library_path}, and {key} is not "
                                f"in {pending}")
            continue
        plan = plan_cell(data, group, {m["arc"] for m in omitted if m["cell"] == data["cell"]})
        plans.append(plan)
        failures += plan.faults
    for failure in failures:
        print(f"FAIL {failure}")
    for plan in plans:
        for note in plan.notes:
            print(note)

    sessions = {plan.cell: toggle_session(plan.data, plan.copies, corner, kit)
                for plan in plans if plan.copies}
    pool = pool or Pool(build, kit, corner)
    results = pool.run(list(sessions.values())) if sessions else {}

    counts = []
    for plan in plans:
        if not plan.copies:
            continue
        values = results[sessions[plan.cell].runs[0].name]["values"]
        passed = 0
        for claim in plan.claims:
            prefix = f"{claim.copy.index}_{claim.output}".lower()
            start, low, high = (values[f"{prefix}_{what}"] for what in ("start", "low", "high"))
            fault = preset_fault(claim.copy, claim.output, start, vdd)
            if fault:
                failures.append(f"{plan.cell}: {fault}")
            swing, good = judge(claim.kind, start, low, high, vdd)
            print(_line(claim, swing, vdd, good and not fault))
            if good and not fault:
                passed += 1
            elif not good:
                failures.append(_miss(claim, swing, vdd))
        counts.append(f"{plan.cell}: {len(plan.copies)} state"
                      f"{'' if len(plan.copies) == 1 else 's'} toggled, {passed} of "
                      f"{len(plan.claims)} claims pass")
    for line in counts:
        print(line)
    spent = pool.tally().get("toggle") if sessions else None
    if spent:
        print(f"toggle runs: {spent['seconds'] + spent['cached_seconds']:.1f} ngspice "
              f"core-seconds ({spent['ran']} run{'' if spent['ran'] == 1 else 's'}, "
              f"{spent['cached']} from the cache)")
    return failures
