# ----------------------------------------------------------------------------
# constraints.py  Latch setup, hold and pulse width by offset search
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .kit import Kit, KitLiberty, corner_of, subckt_ports
from .spice import Pool, Run, Session, include_path, write_atomic
from .spice.arc import (PRESET_SOURCE, STOP_GRID, STOP_MARGIN, T1, Steps, preset_line,
                        ramp_seconds)

DECKS = Path(__file__).parent / "decks"

OFFSETS     = 8        # offset copies a run
ROUNDS      = 4
MOVES       = 2        # outward moves of a bracket that found no limit
DEGRADE     = 0.10     # delay push allowed against the reference copy
SWING       = 0.10     # share of vdd that Q may stray from its level
MARGIN      = 1.0      # ns added to the larger ramp on each side of the first bracket
WINDOW      = 1.5      # ns from the last input edge to the reading of Q
JUMP_LEAD   = 0.02     # ns from the guard step to the reading of Q
JUMP_RAMP   = 0.001    # ns
# ns, the narrowest pulse tried, under the search's resolution; at zero width the
# two 50% points meet at the peak and the delay measure finds no trigger
WIDTH_FLOOR = 0.001
FLAT        = 1e-13    # s, flat top of a pulse too short to reach its level
KIND        = "constraint"

# Q is read WINDOW after the last input edge; a reference copy that has not settled
# by then stops the search with an error, so a late Q is never taken for a limit.
# Every Q node also drives a guard node that steps to Q's new rail JUMP_LEAD before
# the reading, so its crossing always exists and one at the step means no edge.

# reltol 1e-5 against the arc decks' 1e-7 at the middle grid point at tt: the same
# brackets but one (hold, data falling, 0.7 ps lower), at 78% of the core-seconds.
# The step is kept off the 0.1 ps grid of the PWL corners.
STEPS = Steps(max_step=9.876543e-12, reltol=1e-5, trtol=1)

TYPES = {"setup": "setup", "hold": "hold", "min_pulse_width": "pulse"}
EDGES = ("rise", "fall")


class ConstraintError(Exception):
    pass


def constraints_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.constraints.json"


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


def on_grid(seconds: float) -> str:
    return f"{round(seconds / 1e-13)}e-13"


def param_text(number) -> str:
    return number if isinstance(number, str) else f"{number:.6g}"


# ----------------------------------------------------------------------------
# Bracket of one search
# ----------------------------------------------------------------------------
class Bracket:
    """Offsets tried and the interval that holds the limit: the greatest failing offset
    and the least passing offset above it. Larger offsets pass."""

    def __init__(self, ends, floor: float | None = None):
        low, high = sorted(float(end) for end in ends)
        if not high > low:
            raise ConstraintError(f"bracket {ends} is empty")
        self.floor = floor
        self.low, self.high = (max(low, floor), high) if floor is not None else (low, high)
        self.tried: dict[float, bool] = {}
        self.moves = 0
        self.history = [[self.low, self.high]]

    def offsets(self, count: int) -> list[float]:
        """count offsets spread over the bracket, leaving out an end already judged."""
        low_known = self.tried.get(self.low) is False
        high_known = self.tried.get(self.high) is True
        if low_known and high_known:
            shares = [(k + 1) / (count + 1) for k in range(count)]
        elif low_known:
            shares = [(k + 1) / count for k in range(count)]
        elif high_known:
            shares = [k / count for k in range(count)]
        else:
            shares = [k / (count - 1) for k in range(count)]
        width = self.high - self.low
        return [self.high if share == 1 else self.low + share * width for share in shares]

    def limits(self) -> tuple[float | None, float | None]:
        failing = [offset for offset, passed in self.tried.items() if not passed]
        fail = max(failing, default=None)
        passing = [offset for offset, passed in self.tried.items()
                   if passed and (fail is None or offset > fail)]
        return fail, min(passing, default=None)

    def take(self, passed: dict):
        self.tried.update({float(offset): bool(value) for offset, value in passed.items()})
        fail, least = self.limits()
        width = self.high - self.low
        if fail is not None and least is not None:
            self.low, self.high = fail, least
        elif fail is None and self.floor is not None and least <= self.floor:
            # the floor passes, and nothing narrower is tried
            self.low = self.high = self.floor
        else:
            # no limit yet, so the bracket moves outward by its own width
            self.moves += 1
            if self.moves > MOVES:
                found = "every offset passed" if fail is None else "no offset passed"
                raise ConstraintError(f"{found} after {MOVES} outward moves, down to "
                                      f"{min(self.tried):.6g} and up to {max(self.tried):.6g}")
            if least is None:
                self.low, self.high = fail, fail + width
            else:
                low = least - width if self.floor is None else max(self.floor, least - width)
                self.low, self.high = low, least
        self.history.append([self.low, self.high])

    def value(self) -> tuple[float, float]:
        """The written offset and the resolution (width of the last bracket)."""
        fail, least = self.limits()
        if fail is None and least is not None and least == self.floor:
            return least, 0.0
        if fail is None or least is None:
            raise ConstraintError("the search ended without both a failing and a passing "
                                  "offset")
        return least, least - fail

    def strays(self) -> int:
        """Passing offsets below the limit, where the pass region was not one interval."""
        fail, _ = self.limits()
        return sum(1 for offset, passed in self.tried.items() if passed and offset < fail) \
            if fail is not None else 0


# ----------------------------------------------------------------------------
# Judgement of one copy
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Expect:
    """What a copy must show: kind, Q's old and new levels in V, vdd, and the guard step
    in s, where a crossing counts as late."""
    kind: str
    old: float
    new: float
    vdd: float
    late: float


def measured(values: dict, prefix: str, where: str) -> dict:
    found = {}
    for name in ("end", "max", "min", "at", "delay"):
        value = values.get(f"{prefix}_{name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ConstraintError(f"{where}: measure {prefix}_{name} is "
                                  f"{'missing' if value is None else repr(value)}")
        found[name] = float(value)
    return found


def judge(expect: Expect, values: dict, prefix: str, reference: float | None,
          where: str) -> bool:
    """Pass or fail of one copy. Setup and pulse width pass when Q ends at its new level
    and its delay lies within DEGRADE of the reference; hold passes when Q never leaves
    its old level by more than SWING of vdd."""
    value = measured(values, prefix, where)
    band = SWING * expect.vdd
    if expect.kind == "hold":
        return (value["max"] <= expect.old + band and value["min"] >= expect.old - band
                and abs(value["end"] - expect.old) <= band)
    if reference is None or not math.isfinite(reference) or reference == 0:
        raise ConstraintError(f"{where}: no reference delay to judge by ({reference!r})")
    stored = abs(value["end"] - expect.new) <= band
    on_time = value["at"] < expect.late
    return stored and on_time and abs(value["delay"] - reference) <= DEGRADE * abs(reference)


def worst_width(widths: dict) -> tuple[str, float]:
    """The wider passing pulse of the two data levels, which is written."""
    if len(widths) != 2:
        raise ConstraintError(f"pulse width needs both data levels, found {sorted(widths)}")
    level = max(widths, key=lambda key: widths[key])
    return level, widths[level]


# ----------------------------------------------------------------------------
# Searches of a cell
# ----------------------------------------------------------------------------
@dataclass
class Search:
    """One table entry and edge: the constraint, the slews in ns, and its bracket. For a
    pulse width the edge names the data level (rise for 1)."""
    constraint: dict
    kind: str
    edge: str
    row: int
    column: int | None
    related: float
    constrained: float | None
    bracket: Bracket
    reference: float | None = None

    @property
    def tag(self) -> str:
        at = f"{self.row}" if self.column is None else f"{self.row}_{self.column}"
        return f"{self.kind}_{self.edge}_{at}"

    def about(self) -> str:
        slews = f"{self.related:g} ns enable slew" + (
            "" if self.constrained is None else f", {self.constrained:g} ns data slew")
        what = (f"data {'1' if self.edge == 'rise' else '0'}" if self.kind == "pulse"
                else f"data {self.edge}")
        return f"{self.constraint['timing_type']} {what} at {slews}"


def constraint_kind(constraint: dict) -> str:
    timing_type = constraint.get("timing_type", "")
    for prefix, kind in TYPES.items():
        if timing_type.startswith(prefix):
            return kind
    raise ConstraintError(f"constraint {timing_type!r} has no deck")


class ConstraintSearch:
    """The offset search of every constraint of a latch at one corner, a round at a time:
    sessions() gives the round's sessions (none once done), take() reads their results
    and result() gives the record."""

    def __init__(self, data: dict, corner_name: str, kit: Kit, jobs: int = 1,
                 liberty: KitLiberty | None = None, offsets: int = OFFSETS,
                 rounds: int = ROUNDS, only=None):
        self.cell = data["cell"]
        self.latch = data.get("latch")
        if not self.latch:
            raise ConstraintError(f"{self.cell} has no latch entry; run chelm discover")
        self.netlist = Path(data["netlist"])
        self.corner = corner_of(corner_name)
        self.kit = kit
        self.liberty = liberty or KitLiberty(kit.liberty(corner_name))
        self.header = self.liberty.header
        self.vdd = self.corner["vdd"]
        self.jobs = max(1, int(jobs))
        self.count = offsets
        self.rounds = rounds
        self.round = 0
        self.plan: list | None = None
        self.reads: dict = {}
        self.partial = only is not None
        self.invert = self._inverting(data)
        self.load = self._load()
        self.searches = self._searches(only)

    # ------------------------------------------------------------------------
    # Set-up
    # ------------------------------------------------------------------------
    def _inverting(self, data: dict) -> bool:
        for arc in data.get("arcs", []):
            if arc["related_pin"] == self.latch["data_in"] and arc["pin"] == self.latch["state_pin"]:
                if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
                    break
                return arc["timing_sense"] == "negative_unate"
        raise ConstraintError(f"{self.cell}: no unate arc from {self.latch['data_in']} to "
                              f"{self.latch['state_pin']} gives the stored polarity")

    def _load(self) -> float:
        """The smallest load of the kit's delay grid of the state pin, in pF."""
        _, loads = self.liberty.grids(self.cell, self.latch["data_in"], self.latch["state_pin"])
        return min(loads)

    def _searches(self, only) -> list[Search]:
        latch = self.latch
        closing = "falling" if latch["enable_level"] == 1 else "rising"
        searches = []
        for constraint in latch["constraints"]:
            kind = constraint_kind(constraint)
            if kind == "pulse":
                pins = (latch["enable"], latch["enable"])
                pulse = "high" if latch["enable_level"] == 1 else "low"
                if constraint.get("pulse", pulse) != pulse:
                    raise ConstraintError(f"{self.cell}: a {constraint.get('pulse')} pulse "
                                          f"does not open a latch enabled at "
                                          f"{latch['enable_level']}")
            else:
                pins = (latch["data_in"], latch["enable"])
                if not constraint["timing_type"].endswith(closing):
                    raise ConstraintError(f"{self.cell}: {constraint['timing_type']} is not "
                                          f"taken on the closing edge ({closing})")
            if (constraint["pin"], constraint["related_pin"]) != pins:
                raise ConstraintError(f"{self.cell}: {constraint['timing_type']} of "
                                      f"{constraint['pin']} against {constraint['related_pin']}"
                                      " does not fit the latch's data and enable pins")
            index_1, index_2 = self.liberty.constraint_grid(
                self.cell, constraint["pin"], constraint["related_pin"],
                constraint["timing_type"])
            if (index_2 is None) != (kind == "pulse"):
                raise ConstraintError(f"{self.cell}: {constraint['timing_type']} table has "
                                      f"{'no' if index_2 is None else 'a'} second index")
            for row, related in enumerate(index_1):
                for column, constrained in (enumerate(index_2) if index_2 else [(None, None)]):
                    if only is not None and (kind, row, column) not in only:
                        continue
                    for edge in EDGES:
                        searches.append(Search(constraint, kind, edge, row, column, related,
                                               constrained, self._first(kind, related,
                                                                        constrained)))
        if not searches:
            raise ConstraintError(f"{self.cell}: no constraint point to search")
        return searches

    def _first(self, kind: str, related: float, constrained: float | None) -> Bracket:
        """The first bracket in ns: the larger ramp plus MARGIN either side of zero; a
        pulse width spans as much from its floor."""
        ramps = [ramp_seconds(slew, self.header) * 1e9 for slew in (related, constrained)
                 if slew is not None]
        reach = max(ramps) + MARGIN
        if kind == "pulse":
            return Bracket((WIDTH_FLOOR, WIDTH_FLOOR + 2 * reach), floor=WIDTH_FLOOR)
        return Bracket((-reach, reach))

    # ------------------------------------------------------------------------
    # Levels and stimulus
    # ------------------------------------------------------------------------
    def _share(self, rising: bool, output: bool = False) -> float:
        """Share of a 0 to 100% ramp before its threshold crossing."""
        side = "output" if output else "input"
        pct = float(self.header[f"{side}_threshold_pct_{'rise' if rising else 'fall'}"]) / 100
        return pct if rising else 1 - pct

    def _level(self, rising: bool, output: bool = False) -> float:
        side = "output" if output else "input"
        return self.vdd * float(
            self.header[f"{side}_threshold_pct_{'rise' if rising else 'fall'}"]) / 100

    def _states(self, search: Search) -> tuple[int, int, int]:
        """Data level after the edge, and Q's old and new values."""
        data = 1 if search.edge == "rise" else 0
        new = data ^ self.invert
        return data, 1 - new, new

    def _timing(self, search: Search, offsets: list[float]) -> dict:
        """Corners in s of every copy's data and enable sources, the time Q is read and
        the guard step. Offsets are in ns; the first input edge of the run starts at T1."""
        header = self.header
        open_level = self.latch["enable_level"] == 1
        enable = ramp_seconds(search.related, header)
        copies = []
        if search.kind == "pulse":
            opening = T1 + enable * self._share(open_level)
            last = 0.0
            for width in offsets:
                start = opening - enable * self._share(open_level)
                closing = opening + width * 1e-9
                end = closing + enable * (1 - self._share(not open_level))
                top, fall = start + enable, end - enable
                if top < fall:
                    level = 1.0
                else:
                    top = fall = (start + end) / 2
                    level = (top - start) / enable
                    fall = top + FLAT
                copies.append({"d_a": T1, "d_b": T1 + enable, "e_a": start, "e_b": top,
                               "e_c": fall, "e_d": end, "e_m": level})
                last = max(last, end)
        else:
            data = ramp_seconds(search.constrained, header)
            # a setup offset leads the closing edge, a hold offset trails it
            leads = [offset * 1e-9 if search.kind == "setup" else -offset * 1e-9
                     for offset in offsets]
            before_data = data * self._share(search.edge == "rise")
            before_enable = enable * self._share(not open_level)
            closing = T1 + max(before_enable, max(leads) + before_data)
            start = closing - before_enable
            last = start + enable
            for lead in leads:
                begin = closing - lead - before_data
                copies.append({"d_a": begin, "d_b": begin + data, "e_a": start,
                               "e_b": start + enable, "e_c": start + enable + FLAT,
                               "e_d": start + enable + 2 * FLAT, "e_m": 0.0})
                last = max(last, begin + data)
        read = last + WINDOW * 1e-9
        jump = read - JUMP_LEAD * 1e-9
        stop = math.ceil((read + STOP_MARGIN) / STOP_GRID - 1e-9)
        return {"copies": copies, "read": read, "jump": jump, "stop": stop}

    # ------------------------------------------------------------------------
    # Circuit and runs
    # ------------------------------------------------------------------------
    def _indices(self) -> list[str]:
        return [str(k) for k in range(self.count)] + (["r"] if self.round == 0 else [])

    def _ports(self, index: str) -> str:
        latch, power = self.latch, self.kit.power_ports
        roles = {latch["data_in"]: f"d{index}", latch["enable"]: f"e{index}",
                 latch["state_pin"]: f"q{index}"}
        mapping = []
        for port in subckt_ports(self.netlist, self.cell):
            if port in roles:
                mapping.append(roles[port])
            elif port in power:
                mapping.append(power[port])
            else:
                raise ConstraintError(f"{self.cell}: port {port} has no place in a "
                                      "constraint deck")
        return " ".join(mapping)

    def _names(self) -> dict:
        """Every parameter of the circuit with the value it loads with; PWL corners must
        increase even there."""
        names = {"d_start": 0, "d_end": 0, "e_start": 0, "e_end": 0, "far": 0, "load": 0,
                 "jump_start": 1e-12, "jump_end": 2e-12}
        names.update({f"store_{k}": 0 for k in range(len(self.latch["storage"]))})
        for index in self._indices():
            names.update({f"d{index}_a": 1e-12, f"d{index}_b": 2e-12, f"e{index}_a": 1e-12,
                          f"e{index}_b": 2e-12, f"e{index}_c": 3e-12, f"e{index}_d": 4e-12,
                          f"e{index}_m": 0})
        return names

    def circuit(self, preset: bool = True) -> str:
        """The copies of a session. Setup and hold copies start with the latch open, so
        their operating point is unique and they carry no preset: at ff_n40C_1v95 even
        a preset that agrees with the open latch sent ngspice to gmin stepping."""
        copies = []
        for index in self._indices():
            presets = [preset_line(f"{index}_{k}", f"x{index}.{net}", f"{{store_{k}}}")
                       for k, net in enumerate(self.latch["storage"])] if preset else []
            copies.append(template("constraint_copy.sp").substitute(
                index=index, ports=self._ports(index), cell=self.cell,
                presets="\n".join(presets)))
        names = [f"{name}={param_text(default)}" for name, default in self._names().items()]
        params = [".param " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
        return template("constraint.sp").substitute(
            title=f"{self.cell} at {self.corner['name']}", models=self.kit.models,
            section=self.kit.section(self.corner["name"]), temp=self.corner["temp"],
            netlist=include_path(self.netlist), vdd=self.vdd, params="\n".join(params),
            preset_source=PRESET_SOURCE if preset else "", copies="\n".join(copies))

    def run(self, search: Search) -> tuple[Run, dict]:
        """A search's run of this round: its offsets as copies and, in the first round,
        the reference copy at a wide offset."""
        vdd = self.vdd
        offsets = search.bracket.offsets(self.count)
        if self.round == 0:
            offsets = offsets + [search.bracket.high + MARGIN]
        timing = self._timing(search, offsets)
        data, old, new = self._states(search)
        open_level = self.latch["enable_level"]
        opened, closed = open_level * vdd, (1 - open_level) * vdd
        pulse = search.kind == "pulse"
        stored = self.latch["stored"][str(old)]
        values = {
            "d_start": data * vdd if pulse else (1 - data) * vdd, "d_end": data * vdd,
            "e_start": closed if pulse else opened, "e_end": closed,
            "far": new * vdd, "load": self.load * 1e-12,
            "jump_start": on_grid(timing["jump"]),
            "jump_end": on_grid(timing["jump"] + JUMP_RAMP * 1e-9)}
        for k, net in enumerate(self.latch["storage"]):
            values[f"store_{k}"] = stored[net] * vdd
        for index, copy in zip(self._indices(), timing["copies"]):
            for corner in ("d_a", "d_b", "e_a", "e_b", "e_c", "e_d"):
                kind, which = corner.split("_")
                values[f"{kind}{index}_{which}"] = on_grid(copy[corner])
            values[f"e{index}_m"] = closed + (opened - closed) * copy["e_m"] if pulse else closed
        step = f"{STEPS.max_step:.4g}"
        lines = [f"alterparam {name}={param_text(values[name])}" for name in self._names()]
        lines += ["reset", STEPS.option(), f"tran {step} {timing['stop']}e-11 0 {step}"]
        rises = new == 1
        trigger_rises = bool(open_level) if pulse else data == 1
        measures, copies = [], {}
        for index, offset in zip(self._indices(), offsets):
            prefix = f"c{index}"
            lines += template("constraint_measure.sp").substitute(
                prefix=prefix, index=index, at=f"{timing['read']:.6g}",
                target_level=f"{self._level(rises, output=True):.6g}",
                target="rise" if rises else "fall", trigger="e" if pulse else "d",
                trigger_level=f"{self._level(trigger_rises):.6g}",
                source="rise" if trigger_rises else "fall").splitlines()
            measures += [f"{prefix}_{name}" for name in ("end", "max", "min", "at", "delay")]
            copies[prefix] = (f"{'reference ' if index == 'r' else ''}copy at "
                              f"{offset:.6g} ns")
        name = f"{KIND}:{self.cell}:{self.corner['name']}:{search.tag}:r{self.round}"
        about = f"{self.cell} {search.about()} at {self.corner['name']}, round {self.round}"
        run = Run(name, lines, about, KIND, measures=measures, stop=timing["stop"] * STOP_GRID,
                  copies=copies)
        expect = Expect(search.kind, old * vdd, new * vdd, vdd, timing["jump"])
        return run, {"search": search, "offsets": offsets, "expect": expect}

    # ------------------------------------------------------------------------
    # Steps
    # ------------------------------------------------------------------------
    @property
    def done(self) -> bool:
        return self.round >= self.rounds

    def sessions(self) -> list[Session]:
        if self.done:
            return []
        if self.plan is None:
            built = [self.run(search) for search in self.searches]
            self.reads = {run.name: read for run, read in built}
            # pulse copies start closed and are preset; the others start open
            groups = {True: [], False: []}
            for run, read in built:
                groups[read["search"].kind == "pulse"].append(run)
            groups = {preset: runs for preset, runs in groups.items() if runs}
            count = max(len(groups), min(self.jobs, len(built)))
            self.plan = []
            for preset, runs in groups.items():
                share = max(1, round(count * len(runs) / len(built)))
                circuit = self.circuit(preset)
                for k in range(min(share, len(runs))):
                    name = (f"{KIND}_{self.cell}_{self.corner['name']}_r{self.round}_"
                            f"{'pulse' if preset else 'edge'}{k}")
                    self.plan.append(Session(name, circuit, runs[k::share],
                                             netlists=[self.netlist]))
        return list(self.plan)

    def take(self, results: dict):
        if self.plan is None:
            raise ConstraintError("take() before sessions() of the round")
        for session in self.plan:
            for run in session.runs:
                if run.name not in results:
                    raise ConstraintError(f"{run.about}: no result")
                self._read(run, results[run.name]["values"], self.reads[run.name])
        self.round += 1
        self.plan = None

    def _read(self, run: Run, values: dict, read: dict):
        search, offsets, expect = read["search"], read["offsets"], read["expect"]
        if self.round == 0:
            where = f"{run.about}, {run.copies['cr']}"
            reference = measured(values, "cr", where)
            search.reference = None if search.kind == "hold" else reference["delay"]
            if not judge(expect, values, "cr", search.reference, where):
                raise ConstraintError(f"{where}: the reference copy fails its own check "
                                      f"(Q ends at {reference['end']:.4g} V, crosses at "
                                      f"{reference['at'] * 1e9:.4g} ns); the window is "
                                      "too short or the reference too close")
        passed = {}
        for index, offset in zip(self._indices(), offsets):
            if index == "r":
                continue
            prefix = f"c{index}"
            passed[offset] = judge(expect, values, prefix, search.reference,
                                   f"{run.about}, {run.copies[prefix]}")
        try:
            search.bracket.take(passed)
        except ConstraintError as error:
            raise ConstraintError(f"{run.about}: {error}") from None

    # ------------------------------------------------------------------------
    # Record
    # ------------------------------------------------------------------------
    def result(self) -> dict:
        if not self.done:
            raise ConstraintError(f"{self.cell}: the search has run {self.round} of "
                                  f"{self.rounds} rounds")
        groups = []
        for constraint in self.latch["constraints"]:
            own = [s for s in self.searches if s.constraint is constraint]
            if not own:
                continue
            kind = own[0].kind
            index_1, index_2 = self.liberty.constraint_grid(
                self.cell, constraint["pin"], constraint["related_pin"],
                constraint["timing_type"])
            entries = []
            for search in own:
                value, resolution = search.bracket.value()
                entries.append({"edge": search.edge, "row": search.row,
                                "column": search.column, "related_slew": search.related,
                                "constrained_slew": search.constrained, "value": value,
                                "resolution": resolution,
                                "reference_delay": (None if search.reference is None
                                                    else search.reference * 1e9),
                                "brackets": search.bracket.history,
                                "strays": search.bracket.strays()})
            group = {key: constraint[key] for key in constraint}
            group["index_1"] = index_1
            if kind == "pulse":
                table = [None] * len(index_1)
                for row in range(len(index_1)):
                    widths = {e["edge"]: e["value"] for e in entries if e["row"] == row}
                    if widths:
                        table[row] = worst_width(widths)[1]
                group["rise_constraint"] = table
            else:
                group["index_2"] = index_2
                for edge in EDGES:
                    table = [[None] * len(index_2) for _ in index_1]
                    for e in entries:
                        if e["edge"] == edge:
                            table[e["row"]][e["column"]] = e["value"]
                    group[f"{edge}_constraint"] = table
            group["resolution"] = max(e["resolution"] for e in entries)
            group["points"] = entries
            groups.append(group)
        return {"cell": self.cell, "corner": self.corner["name"], "vdd": self.vdd,
                "load": self.load, "partial": self.partial, "offsets": self.count, "rounds": self.rounds,
                "degrade": DEGRADE, "swing": SWING, "unit": "ns", "constraints": groups}


# ----------------------------------------------------------------------------
# Whole search on a pool
# ----------------------------------------------------------------------------
def search_constraints(data: dict, corner_name: str, build: Path, kit: Kit,
                       pool: Pool | None = None, **options) -> Path:
    pool = pool or Pool(build, kit, corner_name)
    search = ConstraintSearch(data, corner_name, kit, jobs=pool.jobs, **options)
    before = pool.tally().get(KIND, {})
    while not search.done:
        search.take(pool.run(search.sessions()))
    after = pool.tally()[KIND]
    record = search.result()
    record["core_seconds"] = after["seconds"] - before.get("seconds", 0.0)
    record["cached_core_seconds"] = after["cached_seconds"] - before.get("cached_seconds", 0.0)
    path = constraints_path(build, corner_name, data["cell"])
    write_atomic(path, json.dumps(record, indent=1))
    return path


class SearchPool:
    """A pool that runs the next round of each constraint search beside whatever
    sessions it is given, so that the serial rounds of the searches start with the
    first simulations of a sample and overlap the arc decks."""

    def __init__(self, pool: Pool, searches: list[ConstraintSearch]):
        self.pool = pool
        self.searches = list(searches)
        self.jobs = pool.jobs

    def tally(self) -> dict:
        return self.pool.tally()

    def run(self, sessions: list[Session]) -> dict:
        riding = [search for search in self.searches if not search.done]
        extra = [session for search in riding for session in search.sessions()]
        results = self.pool.run(list(sessions) + extra)
        for search in riding:
            search.take(results)
        own = {run.name for session in sessions for run in session.runs}
        return {name: value for name, value in results.items() if name in own}

    def finish(self, build: Path) -> list[Path]:
        """Run the rounds that are left, then write every search's record."""
        while any(not search.done for search in self.searches):
            self.run([])
        paths = []
        for search in self.searches:
            record = search.result()
            path = constraints_path(build, search.corner["name"], search.cell)
            write_atomic(path, json.dumps(record, indent=1))
            paths.append(path)
        return paths


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConstraintError(f"{where} is {value!r}, not a number")
    return float(value)


def _axis(group: dict, key: str, where: str) -> list[float]:
    axis = group.get(key)
    if not isinstance(axis, list) or not axis:
        raise ConstraintError(f"{where} has no {key}")
    return [_number(value, f"{where} {key}") for value in axis]


def read_constraints(path: Path, cell: str | None = None, complete: bool = True) -> dict:
    """A constraint record, refused when missing, garbled or of another cell. A record of
    some points only has empty table entries and is read only where complete is False."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"constraint record {path} is missing; run chelm sample first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ConstraintError(f"constraint record {path} is garbled: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("constraints"), list) \
            or not record["constraints"]:
        raise ConstraintError(f"constraint record {path} holds no constraints")
    if cell is not None and record.get("cell") != cell:
        raise ConstraintError(f"constraint record {path} is of {record.get('cell')!r}, "
                              f"not {cell}")
    if not isinstance(record.get("partial"), bool):
        raise ConstraintError(f"constraint record {path} does not say whether it is partial")
    if complete and record["partial"]:
        raise ConstraintError(f"constraint record {path} holds some points only")
    empty = {None} if record["partial"] else set()
    for number, group in enumerate(record["constraints"]):
        where = f"{path} constraint {number}"
        if not isinstance(group, dict) or not all(isinstance(group.get(key), str) for key in
                                                  ("pin", "related_pin", "timing_type")):
            raise ConstraintError(f"{where} lacks its pin, related_pin or timing_type")
        where = f"{path} {group['timing_type']} of {group['pin']}"
        rows = _axis(group, "index_1", where)
        _number(group.get("resolution"), f"{where} resolution")
        if not isinstance(group.get("points"), list) or not group["points"]:
            raise ConstraintError(f"{where} has no points")
        if constraint_kind(group) == "pulse":
            table = group.get("rise_constraint")
            if not isinstance(table, list) or len(table) != len(rows):
                raise ConstraintError(f"{where} rise_constraint does not match index_1")
            for k, value in enumerate(table):
                if value not in empty:
                    _number(value, f"{where} rise_constraint[{k}]")
            continue
        columns = _axis(group, "index_2", where)
        for edge in EDGES:
            table = group.get(f"{edge}_constraint")
            if not isinstance(table, list) or len(table) != len(rows) or any(
                    not isinstance(row, list) or len(row) != len(columns) for row in table):
                raise ConstraintError(f"{where} {edge}_constraint does not match its indices")
            for i, row in enumerate(table):
                for j, value in enumerate(row):
                    if value not in empty:
                        _number(value, f"{where} {edge}_constraint[{i}][{j}]")
    return record
