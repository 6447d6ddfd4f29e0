# ----------------------------------------------------------------------------
# leakage.py  Leakage decks, stack model and leakage check
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import brentq

from .devices import flavour_key, is_pfet, subthreshold_current
from .kit import POWER_PORTS, Kit, corner_of, subckt_ports
from .netlist import Device, read_subckt
from .spice import Pool, Run, Session, include_path, write_atomic

DECKS = Path(__file__).parent / "decks"

PERCENT             = 10.0
FLOOR_AMPS          = 20e-12
SWEEP_STEPS         = 12
ROUNDS              = 40
BRENT_STEPS         = 100
SETTLED             = 1e-7
LECTURE_STACK_RATIO = 10.0
# share of vdd that a storage net may sit from its stored level
STORAGE_MARGIN      = 0.25


class LeakageError(Exception):
    pass


def _samples(build: Path, corner: str) -> Path:
    return Path(build) / corner / "samples" / "leakage.json"


def _fit(build: Path, corner: str) -> Path:
    return Path(build) / corner / "fit" / "leakage.json"


def _load(path: Path, step: str) -> dict:
    if not path.is_file():
        raise LeakageError(f"{path} is missing; run chelm {step} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LeakageError(f"{path} is garbled: {error}") from None


# ----------------------------------------------------------------------------
# Leak deck
# ----------------------------------------------------------------------------
def _entries(cells: list[dict]) -> list[tuple]:
    return sorted({(d.model, d.w, d.l) for data in cells
                   for d in read_subckt(Path(data["netlist"]), data["cell"]).devices})


def _level(port: str, vdd: float) -> float:
    return vdd if POWER_PORTS[port] == "vdd" else 0.0


def stored_levels(data: dict, state: dict) -> tuple[dict, bool]:
    """Level (0 or 1) of each storage net of a latch in a leakage state, and whether
    the latch holds there; no nets for a cell without a latch."""
    latch = data.get("latch")
    if not latch:
        return {}, False
    cell, when, inputs = data["cell"], state["when"], state["inputs"]
    for pin in (latch["state_pin"], latch["enable"], latch["data_in"]):
        if pin not in inputs:
            raise LeakageError(f"{cell} state {when} gives no level of {pin}")
    value = inputs[latch["state_pin"]]
    holds = inputs[latch["enable"]] != latch["enable_level"]
    if not holds and value != inputs[latch["data_in"]]:
        raise LeakageError(f"{cell} state {when}: the latch is open, so "
                           f"{latch['state_pin']} must equal {latch['data_in']}")
    stored = latch["stored"].get(str(value))
    if not isinstance(stored, dict) or set(stored) != set(latch["storage"]):
        raise LeakageError(f"{cell}: the latch gives no level of every storage net for "
                           f"{latch['state_pin']}={value}")
    return dict(stored), holds


def leak_deck(cells: list[dict], corner_name: str, kit: Kit) -> tuple[Session, dict]:
    """One deck holding a copy of each cell per leakage state and the
    drain-leakage sweep of every device flavour, with the plan to read it."""
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    copies, supplies, includes, plan = [], [], [], {"copies": [], "flavours": []}
    for cell_index, data in enumerate(cells):
        cell, netlist = data["cell"], Path(data["netlist"])
        includes.append(f'.include "{include_path(netlist)}"')
        ports = subckt_ports(netlist, cell)
        for state_index, state in enumerate(data["leakage_states"]):
            tag = f"c{cell_index}s{state_index}"
            nodes, measured = [], {}
            for port in ports:
                node = f"{tag}_{port.lower()}"
                nodes.append(node)
                # The state pin of a latch is a state input and an output. It is left
                # open, because a source on it would carry the output stage's leakage.
                if port in POWER_PORTS:
                    copies.append(f"V{node} {node} 0 {_level(port, vdd):g}")
                    measured[port] = f"i(v{node})"
                elif port in data["outputs"]:
                    continue
                elif port in state["inputs"]:
                    copies.append(f"V{node} {node} 0 {vdd if state['inputs'][port] else 0:g}")
                else:
                    raise LeakageError(f"{cell} port {port} is neither a supply, an input "
                                       f"of state {state['when']} nor an output")
            copies.append(f"X{tag} {' '.join(nodes)} {cell}")

            # A held value is only a guess to the operating point, so the reader
            # checks the storage nets of every latch copy afterwards.
            levels, holds = stored_levels(data, state)
            storage = {net: {"vector": f"v(x{tag}.{net})".lower(), "level": level}
                       for net, level in levels.items()}
            if holds:
                copies.append(".nodeset " + " ".join(
                    f"{entry['vector']}={entry['level'] * vdd:g}" for entry in storage.values()))
            supplies += list(measured.values()) + [entry["vector"] for entry in storage.values()]
            plan["copies"].append({"cell": cell, "when": state["when"], "copy": tag,
                                   "inputs": state["inputs"], "currents": measured,
                                   "storage": storage, "holds": holds})

    # drain swept from 0 to vdd against the own rail
    junctions = []
    for index, (model, w, l) in enumerate(_entries(cells)):
        size = f"w={w} l={l}"
        if is_pfet(model):
            junctions += [f"Vj{index} jtop jb{index} 0",
                          f"Xj{index} jdrain jtop jtop jb{index} {model} {size}"]
        else:
            junctions += [f"Vj{index} jb{index} 0 0",
                          f"Xj{index} jsweep 0 0 jb{index} {model} {size}"]
        plan["flavours"].append({"model": model, "w": w, "l": l, "current": f"i(vj{index})"})

    circuit = Template((DECKS / "leak.sp").read_text()).substitute(
        corner=corner_name, models=kit.models, section=kit.section(corner_name),
        temp=f"{corner['temp']:g}", includes="\n".join(includes), copies="\n".join(copies),
        vdd=f"{vdd:g}", junctions="\n".join(junctions))
    outputs = [f"leak_{corner_name}.txt", f"junction_{corner_name}.txt"]
    lines = Template((DECKS / "leak_run.sp").read_text()).substitute(
        states=outputs[0], supplies=" ".join(supplies), sweep=outputs[1],
        bulks=" ".join(f["current"] for f in plan["flavours"]),
        stop=f"{vdd * (1 + 0.5 / SWEEP_STEPS):.10g}", step=f"{vdd / SWEEP_STEPS:.10g}")
    name = f"leak_{corner_name}"
    deck = Session(name, circuit, [Run(name, lines.splitlines(),
                                       f"leakage operating points at {corner_name}", "leakage",
                                       outputs=outputs)],
                   netlists=[Path(d["netlist"]) for d in cells])
    return deck, plan


def read_table(text: str, names: list[str], what: str) -> tuple[np.ndarray, dict]:
    """Scale column and named columns of a wrdata file; every name must be there."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise LeakageError(f"{what} holds no values")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in names]:
        raise LeakageError(f"{what} has columns {' '.join(header[1:4])} ..., not the "
                           f"{len(names)} the deck writes")
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise LeakageError(f"{what} holds a value that is not a number: {error}") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise LeakageError(f"{what} has a short row or a value that is not finite")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def leak_results(result: dict, plan: dict, corner_name: str) -> dict:
    vdd = corner_of(corner_name)["vdd"]
    files = result.get("files", {})
    for name in (f"leak_{corner_name}.txt", f"junction_{corner_name}.txt"):
        if name not in files:
            raise LeakageError(f"leak deck of {corner_name} wrote no {name}")

    columns = []
    for copy in plan["copies"]:
        columns += list(copy["currents"].values())
        columns += [entry["vector"] for entry in copy.get("storage", {}).values()]
    text = files[f"leak_{corner_name}.txt"]
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = [name.lower() for name in lines[0][1:]] if lines else []
    for copy in plan["copies"]:
        for net, entry in copy.get("storage", {}).items():
            if entry["vector"] not in header:
                raise LeakageError(f"leak deck of {corner_name} wrote no voltage of storage "
                                   f"net {net} of copy {copy['copy']} ({copy['cell']} "
                                   f"{copy['when']})")
    _, values = read_table(text, columns, "leak operating point")
    states: dict[str, list] = {}
    for copy in plan["copies"]:
        if any(state["when"] == copy["when"] for state in states.get(copy["cell"], [])):
            raise LeakageError(f"leak deck of {corner_name} holds state {copy['when']} of "
                               f"{copy['cell']} twice")
        # a supply source's current is negative while it delivers
        drawn = {port: -float(values[name][0]) for port, name in copy["currents"].items()}
        power = sum(_level(port, vdd) * amps for port, amps in drawn.items())
        entry = {"when": copy["when"], "inputs": copy["inputs"], "supply_amps": drawn,
                 "power_nw": power * 1e9}
        if copy.get("storage"):
            entry["storage_v"] = storage_volts(copy, values, vdd, corner_name)
        states.setdefault(copy["cell"], []).append(entry)

    volts, bulks = read_table(files[f"junction_{corner_name}.txt"],
                              [f["current"] for f in plan["flavours"]], "drain leakage sweep")
    junction = {}
    for flavour in plan["flavours"]:
        key = flavour_key(flavour["model"], flavour["w"], flavour["l"])
        junction[key] = {"volts": volts.tolist(), "amps": np.abs(bulks[flavour["current"]]).tolist()}
    return {"corner": corner_name, "vdd": vdd, "states": states, "junction": junction}


def storage_volts(copy: dict, values: dict, vdd: float, corner_name: str) -> dict:
    """Storage net voltages of a latch copy, each of which must sit near the level
    of the copy's stored value."""
    volts = {}
    for net, entry in copy["storage"].items():
        value = float(values[entry["vector"]][0])
        target = entry["level"] * vdd
        if abs(value - target) > STORAGE_MARGIN * vdd:
            found = ("the other stored value" if abs(value - (vdd - target)) < abs(value - target)
                     else "neither stored value")
            raise LeakageError(f"leak deck of {corner_name}: copy {copy['copy']} of "
                               f"{copy['cell']} in state {copy['when']} settled on {found}, "
                               f"with storage net {net} at {value:.3f} V against "
                               f"{target:g} V")
        volts[net] = value
    return volts


def sample_leakage(cells: list[dict], corner_name: str, build: Path, kit: Kit,
                   pool: Pool | None = None) -> Path:
    pool = pool or Pool(build, kit, corner_name)
    deck, plan = leak_deck(cells, corner_name, kit)
    result = pool.run([deck])[deck.name]
    path = _samples(build, corner_name)
    write_atomic(path, json.dumps(leak_results(result, plan, corner_name), indent=1))
    return path


# ----------------------------------------------------------------------------
# Device currents
# ----------------------------------------------------------------------------
def channel_current(fit: dict, pfet: bool, drain, gate, source, bulk) -> float:
    """Subthreshold current from drain to source, signed."""
    sign = 1.0
    if pfet:
        drain, gate, source, bulk, sign = -drain, -gate, -source, -bulk, -1.0
    high, low = max(drain, source), min(drain, source)
    if high == low:
        return 0.0
    current = float(subthreshold_current(fit, gate - low, high - low, low - bulk, fit["temp"]))
    return sign * (current if drain > source else -current)


def junction_current(table: dict, pfet: bool, diffusion: float, bulk: float) -> float:
    """Drain-to-bulk leakage of an off device's diffusion, from diffusion to bulk."""
    bias = (bulk - diffusion) if pfet else (diffusion - bulk)
    if bias <= 0:
        return 0.0
    current = float(np.interp(bias, table["volts"], table["amps"]))
    return -current if pfet else current


def _conducts(device: Device, gate: float, vdd: float) -> bool:
    return gate == (0.0 if device.kind == "pfet" else vdd)


# ----------------------------------------------------------------------------
# Operating point of the off networks
# ----------------------------------------------------------------------------
def node_voltages(devices: list[Device], levels: dict, vdd: float) -> dict:
    """Nets that an on device ties to a rail or input; the rest float."""
    # An nfet passes only a low and a pfet only a high. A net reached the weak
    # way (a pfet passing a low) stops a threshold short of the rail, so it is
    # left to the stack solver and not tied.
    known = dict(levels)
    for _ in range(len(devices) + 1):
        changed = False
        for device in devices:
            if device.gate not in known or not _conducts(device, known[device.gate], vdd):
                continue
            strong = vdd if device.kind == "pfet" else 0.0
            for near, far in (device.channel, device.channel[::-1]):
                if known.get(near) != strong:
                    continue
                if far not in known:
                    known[far] = strong
                    changed = True
                elif known[far] != strong:
                    raise LeakageError(f"device {device.name} is on between {near} and {far}, "
                                       f"which are held at {known[near]} and {known[far]} V")
        if not changed:
            break
    gates = {device.gate for device in devices} - set(known)
    if gates:
        raise LeakageError(f"gates {sorted(gates)} are not driven in this state")
    return known


def solve_state(devices: list[Device], levels: dict, fits: dict, junctions: dict | None,
                vdd: float) -> dict:
    """Node voltages and dissipation of every leaking channel and drain junction.
    A floating node is solved by brentq for zero current out of it, node by node
    over a bounded number of rounds (MOS and Delay Models, slides 23 to 25)."""
    volts = node_voltages(devices, levels, vdd)
    off = [d for d in devices if not _conducts(d, volts[d.gate], vdd)]
    floating = sorted({net for d in devices for net in d.channel if net not in volts})

    # an on device that passes its weak level runs in subthreshold as well
    weak = [d for d in devices if d not in off and not set(d.channel) <= set(volts)]
    leaking = off + weak
    for device in leaking:
        key = flavour_key(device.model, device.w, device.l)
        if key not in fits:
            raise LeakageError(f"device {device.name}: no device fit for {key}")
        if junctions is not None and key not in junctions:
            raise LeakageError(f"device {device.name}: no drain leakage sweep for {key}")

    def elements(voltage):
        for device in leaking:
            key = flavour_key(device.model, device.w, device.l)
            pfet = device.kind == "pfet"
            drain, source = voltage[device.drain], voltage[device.source]
            gate, bulk = voltage[device.gate], voltage[device.bulk]
            current = channel_current(fits[key], pfet, drain, gate, source, bulk) * device.m
            yield "channel", device.drain, device.source, current
            if junctions is not None and device in off:
                for net, value in ((device.drain, drain), (device.source, source)):
                    amps = junction_current(junctions[key], pfet, value, bulk) * device.m
                    yield "junction", net, device.bulk, amps

    def leaving(value, net, voltage):
        trial = dict(voltage, **{net: value})
        total = 0.0
        for _, start, end, current in elements(trial):
            total += current * ((start == net) - (end == net))
        return total

    for net in floating:
        volts[net] = 0.0
    for _ in range(ROUNDS):
        moved = 0.0
        for net in floating:
            low, high = leaving(0.0, net, volts), leaving(vdd, net, volts)
            if low * high > 0:
                raise LeakageError(f"node {net} has no balance point between 0 and {vdd} V")
            value = brentq(leaving, 0.0, vdd, args=(net, volts), xtol=1e-9, maxiter=BRENT_STEPS)
            moved = max(moved, abs(value - volts[net]))
            volts[net] = value
        if moved < SETTLED:
            break
    else:
        raise LeakageError(f"stack nodes {floating} did not settle in {ROUNDS} rounds")

    power = {"channel": 0.0, "junction": 0.0}
    for kind, start, end, current in elements(volts):
        power[kind] += current * (volts[start] - volts[end])
    return {"volts": volts, "floating": floating, "channel_w": power["channel"],
            "junction_w": power["junction"], "power_w": power["channel"] + power["junction"]}


# device of the two-high stack whose leakage ratio is reported
STACK_DEVICE = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)


def stack_ratio(fit: dict, model: str, w: float, l: float) -> dict:
    """Off current of one device over that of a two-high stack of the same."""
    vdd = fit["vdd"]
    pfet = is_pfet(model)
    rail = "top" if pfet else "bottom"
    off_gate = "top" if pfet else "bottom"
    single = [Device("M1", "top", off_gate, "bottom", rail, model, w, l)]
    stack = [Device("M1", "top", off_gate, "middle", rail, model, w, l),
             Device("M2", "middle", off_gate, "bottom", rail, model, w, l)]
    levels = {"top": vdd, "bottom": 0.0}
    fits = {flavour_key(model, w, l): fit}
    one = solve_state(single, levels, fits, None, vdd)
    two = solve_state(stack, levels, fits, None, vdd)
    return {"flavour": flavour_key(model, w, l), "single_w": one["power_w"],
            "stack_w": two["power_w"], "middle_v": two["volts"]["middle"],
            "ratio": one["power_w"] / two["power_w"], "lecture": LECTURE_STACK_RATIO}


# ----------------------------------------------------------------------------
# Fit step
# ----------------------------------------------------------------------------
def state_levels(data: dict, state: dict, rails: dict, vdd: float) -> dict:
    """Known voltages of a state: rails, inputs and, in a latch, the storage nets.
    The state pin is an output and is left to the solver."""
    levels = dict(rails)
    levels.update({pin: vdd if value else 0.0 for pin, value in state["inputs"].items()
                   if pin not in data["outputs"]})
    stored, _ = stored_levels(data, state)
    levels.update({net: level * vdd for net, level in stored.items()})
    return levels


def fit_leakage(cells: list[dict], corner: str, build: Path, fits: dict) -> list[str]:
    sampled = _load(_samples(build, corner), "sample")
    for key in ("vdd", "junction"):
        if key not in sampled:
            raise LeakageError(f"{_samples(build, corner)} has no {key}")
    vdd = sampled["vdd"]
    states = {}
    for data in cells:
        cell = data["cell"]
        devices = read_subckt(Path(data["netlist"]), cell).devices
        ports = subckt_ports(Path(data["netlist"]), cell)
        rails = {port: _level(port, vdd) for port in ports if port in POWER_PORTS}
        states[cell] = []
        for state in data["leakage_states"]:
            solved = solve_state(devices, state_levels(data, state, rails, vdd), fits,
                                 sampled["junction"], vdd)
            states[cell].append({"when": state["when"], "power_nw": solved["power_w"] * 1e9,
                                 "channel_nw": solved["channel_w"] * 1e9,
                                 "junction_nw": solved["junction_w"] * 1e9})

    model, w, l = STACK_DEVICE
    key = flavour_key(model, w, l)
    if key not in fits:
        raise LeakageError(f"no device fit for {key}, the stack of the ratio")
    ratio = stack_ratio(fits[key], model, w, l)
    write_atomic(_fit(build, corner), json.dumps(
        {"corner": corner, "vdd": vdd, "states": states, "junction": sampled["junction"],
         "stack": ratio}, indent=1))
    return [f"leakage: {sum(map(len, states.values()))} states modelled; two-high stack of "
            f"{key} leaks {ratio['ratio']:.1f} times less than one device "
            f"(about {LECTURE_STACK_RATIO:g} in MOS and Delay Models, slide 24)"]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def _power(entry: dict, where: str) -> float:
    value = entry.get("power_nw") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise LeakageError(f"{where}: leakage {value!r} is not a power")
    return float(value)


def largest(rows: list[dict]) -> dict:
    return max(rows, key=lambda row: row["direct_nw"])


def compare(cell: str, model: list, direct: list, vdd: float) -> list[dict]:
    """One row a state; the state of largest direct leakage has no floor."""
    floor = FLOOR_AMPS * vdd * 1e9
    modelled = {entry.get("when"): entry for entry in model if isinstance(entry, dict)}
    if not direct:
        raise LeakageError(f"{cell}: no direct leakage state")
    extra = set(modelled) - {entry.get("when") for entry in direct if isinstance(entry, dict)}
    if extra:
        raise LeakageError(f"{cell}: no direct leakage for {sorted(map(str, extra))}")
    for name, entries in (("direct", direct), ("modelled", model)):
        whens = [entry.get("when") if isinstance(entry, dict) else None for entry in entries]
        twice = sorted({str(w) for w in whens if whens.count(w) > 1})
        if twice:
            raise LeakageError(f"{cell}: {name} leakage lists state {', '.join(twice)} twice")
    rows = []
    for entry in direct:
        when = entry.get("when") if isinstance(entry, dict) else None
        if when not in modelled:
            raise LeakageError(f"{cell} {when}: no modelled leakage")
        measured = _power(entry, f"{cell} {when} direct")
        value = _power(modelled[when], f"{cell} {when} model")
        if measured <= 0:
            raise LeakageError(f"{cell} {when}: direct leakage is zero")
        error = abs(value - measured)
        rows.append({"cell": cell, "when": when, "model_nw": value, "direct_nw": measured,
                     "percent": error / measured * 100,
                     "ratio": min(error / (PERCENT / 100 * measured), error / floor),
                     "floor": True})
    strict = largest(rows)
    strict["floor"] = False
    strict["ratio"] = strict["percent"] / PERCENT
    for row in rows:
        row["pass"] = row["ratio"] <= 1.0
    return rows


def cell_rows(cell: str, corner: str, build: Path, whens: list[str] | None = None) -> list[dict]:
    """Modelled against direct leakage of every state; whens, where given, are the
    discovered states, and the samples must hold each of them once."""
    fitted, sampled = _load(_fit(build, corner), "fit"), _load(_samples(build, corner), "sample")
    for name, data in (("fit", fitted), ("samples", sampled)):
        if not isinstance(data.get("states"), dict) or cell not in data["states"]:
            raise LeakageError(f"leakage {name} of {corner} hold no states of {cell}")
    rows = compare(cell, fitted["states"][cell], sampled["states"][cell], sampled["vdd"])
    if whens is not None:
        missing = sorted(set(whens) - {row["when"] for row in rows})
        extra = sorted({row["when"] for row in rows} - set(whens))
        if missing or extra:
            raise LeakageError(f"{cell}: leakage samples of {corner} lack discovered states "
                               f"{missing} and hold undiscovered states {extra}")
    return rows


def leakage_record(cell: str, corner: str, build: Path,
                   whens: list[str] | None = None) -> tuple[dict, dict | None]:
    """leakage_power groups and cell_leakage_power, or the omitted entry."""
    rows = cell_rows(cell, corner, build, whens)
    if all(row["pass"] for row in rows):
        groups = [{"when": row["when"], "value": row["model_nw"]} for row in rows]
        return {"leakage_power": groups,
                "cell_leakage_power": float(np.mean([row["model_nw"] for row in rows]))}, None
    worst = max(rows, key=lambda row: row["ratio"])
    return {}, {"cell": cell, "arc": "leakage", "table": "leakage_power",
                "worst_ratio": worst["ratio"], "worst_percent": worst["percent"],
                "worst_ps": 0, "worst_at": {"slew": 0, "load": 0}}


def check_leakage(cells: list[dict], corner: str, build: Path) -> list[str]:
    failures = []
    print(f"{'cell':45s} {'when':14s} {'model nW':>11s} {'direct nW':>11s} {'error':>8s}")
    for data in cells:
        for row in cell_rows(data["cell"], corner, build,
                             [state["when"] for state in data["leakage_states"]]):
            line = (f"{row['cell']:45s} {row['when']:14s} {row['model_nw']:11.5f} "
                    f"{row['direct_nw']:11.5f} {row['percent']:7.2f}%"
                    + ("" if row["floor"] else "  largest, no floor"))
            print(line)
            if not row["pass"]:
                failures.append(line)
    return failures
