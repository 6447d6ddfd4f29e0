# ----------------------------------------------------------------------------
# lowpower.py  Rails, power-down, always-on, bias and isolation facts
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from .stages import ROLE_OF_TYPE, Circuit, DiscoveryError

WELLS = ("nwell", "pwell")


class DeclarationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Declared isolation enables
# ----------------------------------------------------------------------------
def read_isolation(path: Path) -> dict[str, str]:
    """The declared enable pin of each isolation cell, by cell name."""
    path = Path(path)
    if not path.is_file():
        raise DeclarationError(f"isolation list {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise DeclarationError(f"isolation list {path} is not text: byte {error.start} "
                               "cannot be read") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or not all(re.fullmatch(r"[A-Za-z0-9_]+", word) for word in words):
            raise DeclarationError(f"{path}:{number}: expected 'CELL ENABLE_PIN'")
        if words[0] in found:
            raise DeclarationError(f"{path}:{number}: {words[0]} is declared twice")
        found[words[0]] = words[1]
    return found


# ----------------------------------------------------------------------------
# Rails of an output's driving stage
# ----------------------------------------------------------------------------
def _in_port_order(circuit: Circuit, nets) -> list[str]:
    return [port for port in circuit.subckt.ports if port in set(nets)]


def output_rails(circuit: Circuit, output: str) -> dict[str, list[str]]:
    """The power rails that the pull-up graph of the stage holding the output ends on,
    and the ground rails of its pull-down graph, in port order."""
    stage = circuit.driver[output]
    found = {"power": [], "ground": []}
    for network, role in ((stage.pull_up, "power"), (stage.pull_down, "ground")):
        for net in network.nodes:
            if net not in circuit.rails:
                continue
            kind = circuit.pg_pins.get(net)
            if kind is None:
                raise DiscoveryError(f"the stage driving {output} ends on {net}, which is "
                                     "not a pg pin")
            if ROLE_OF_TYPE[kind] != role:
                raise DiscoveryError(f"the {'pull-up' if role == 'power' else 'pull-down'} "
                                     f"of {output} ends on {net}, a {kind} pin")
            found[role].append(net)
    for role in found:
        if not found[role]:
            raise DiscoveryError(f"the stage driving {output} reaches no {role} rail")
        found[role] = _in_port_order(circuit, found[role])
    return found


def power_down_function(rails: dict[str, list[str]]) -> str:
    """The output is down when every power rail of its pull-up is off, or when its
    ground is not at ground."""
    power = [f"!{net}" for net in rails["power"]]
    ground = list(rails["ground"])
    off = power[0] if len(power) == 1 else "(" + "&".join(power) + ")"
    lifted = ground[0] if len(ground) == 1 else "(" + "&".join(ground) + ")"
    return f"({off}+{lifted})"


def bias_pins(circuit: Circuit) -> dict[str, str]:
    """The well pin of each power and ground pg pin: the one net that holds the bulks of
    every device whose channel reaches that rail. A rail no device reaches has none."""
    found = {}
    for net, kind in circuit.pg_pins.items():
        if ROLE_OF_TYPE[kind] not in ("power", "ground"):
            continue
        bulks = sorted({device.bulk for device in circuit.subckt.devices
                        if net in device.channel})
        if len(bulks) > 1:
            raise DiscoveryError(f"the devices on {net} have their bulks on "
                                 f"{', '.join(bulks)}")
        if bulks and circuit.pg_pins.get(bulks[0]) in WELLS:
            found[net] = bulks[0]
    return found


# ----------------------------------------------------------------------------
# Clamps
# ----------------------------------------------------------------------------
def _clamp_of(circuit: Circuit, enable: str, level: int, output: str) -> str | None:
    """"0" or "1" where the enable at level fixes the output, "hold" where the output
    keeps the stored value whatever the other inputs do, None otherwise."""
    rows = [states for assignment, states in zip(circuit.assignments, circuit.table)
            if assignment[enable] == level]
    values = {values[output] for states in rows for values, _ in states}
    if len(values) == 1:
        return str(values.pop())
    pairs = {tuple(values[output] for values, _ in states) for states in rows}
    held = all(len(states) == 2 and all(h for _, h in states) for states in rows)
    if held and len(pairs) == 1 and pairs.pop() in ((0, 1), (1, 0)):
        return "hold"
    return None


def isolation(circuit: Circuit, enable: str) -> dict:
    """The level of a declared enable at which every output is clamped, and the clamp of
    each output; refused where the pin is no input or no single level clamps."""
    if enable not in circuit.inputs:
        raise DiscoveryError(f"the declared isolation enable {enable} is not an input")
    data = [pin for pin in circuit.inputs if pin != enable]
    if not data:
        raise DiscoveryError(f"the declared isolation enable {enable} is the only input, "
                             "so there is no data pin to isolate")
    found = {}
    for level in (1, 0):
        clamps = {output: _clamp_of(circuit, enable, level, output)
                  for output in circuit.outputs}
        if all(clamps.values()):
            found[level] = clamps
    if not found:
        raise DiscoveryError(f"no level of the declared isolation enable {enable} makes "
                             f"{', '.join(circuit.outputs)} independent of "
                             f"{', '.join(data)}")
    if len(found) == 2:
        raise DiscoveryError(f"both levels of the declared isolation enable {enable} fix "
                             f"{', '.join(circuit.outputs)}, which then depend on no other "
                             "input")
    level, clamps = found.popitem()
    return {"enable": enable, "level": level, "data": data, "clamp": clamps}


# ----------------------------------------------------------------------------
# Drive states
# ----------------------------------------------------------------------------
def drive_states(circuit: Circuit, output: str) -> dict[str, dict]:
    """A state of the inputs in which the output is driven to each level, one that
    needs no stored value where there is one; a held state names the stored value
    by the latch's state pin."""
    found = {}
    latch = circuit.latch
    for wanted_held in (False, True):
        for assignment, states in zip(circuit.assignments, circuit.table):
            for values, held in states:
                if held != wanted_held:
                    continue
                state = dict(assignment)
                if held:
                    state[latch.state_pin] = values[latch.state_pin]
                found.setdefault(str(values[output]), state)
    if set(found) != {"0", "1"}:
        raise DiscoveryError(f"{output} is never driven {'high' if '1' not in found else 'low'}")
    return {level: found[level] for level in ("1", "0")}


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def lowpower_record(circuit: Circuit, enable: str | None) -> dict:
    outputs = {}
    for output in circuit.outputs:
        rails = output_rails(circuit, output)
        outputs[output] = {**rails, "power_down_function": power_down_function(rails),
                           "drives": drive_states(circuit, output)}
    backup = all(circuit.pg_pins[net] == "backup_power"
                 for entry in outputs.values() for net in entry["power"])
    return {"outputs": outputs, "always_on": backup, "related_bias_pin": bias_pins(circuit),
            "isolation": isolation(circuit, enable) if enable else None}


def format_lowpower(record: dict) -> list[str]:
    lines = ["power and isolation"]
    rows = [["output", "power rails", "ground rails", "power_down_function"]]
    rows += [[output, " ".join(entry["power"]), " ".join(entry["ground"]),
              entry["power_down_function"]] for output, entry in record["outputs"].items()]
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines += ["  " + "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(f"  always_on: {'yes' if record['always_on'] else 'no'}")
    lines.append("  related_bias_pin: " + (", ".join(
        f"{net} {well}" for net, well in record["related_bias_pin"].items()) or "none"))
    found = record["isolation"]
    if found:
        clamps = ", ".join(f"holds {output}" if clamp == "hold" else f"clamps {output} to {clamp}"
                           for output, clamp in found["clamp"].items())
        lines.append(f"  isolation: enable {found['enable']} asserted at {found['level']} "
                     f"{clamps}, data {', '.join(found['data'])}")
    else:
        lines.append("  isolation: none (not declared)")
    return lines


# ----------------------------------------------------------------------------
# Written attributes
# ----------------------------------------------------------------------------
def attributes(data: dict, max_transition: float) -> dict:
    """The low-power attributes and max_transition that chelm writes for a discovered
    cell, as cell, pin and pg_pin entries."""
    record = data.get("lowpower")
    if not isinstance(record, dict) or not {"outputs", "always_on", "related_bias_pin",
                                            "isolation"} <= set(record):
        raise DiscoveryError(f"discovery record of {data.get('cell')} holds no low-power "
                             "facts; run chelm discover again")
    cell = {}
    found = record["isolation"]
    if found:
        cell["is_isolation_cell"] = True
    if record["always_on"]:
        cell["always_on"] = True
    pins = {}
    for pin in data["inputs"]:
        pins[pin] = {"max_transition": max_transition}
        if found:
            key = ("isolation_cell_enable_pin" if pin == found["enable"]
                   else "isolation_cell_data_pin")
            pins[pin][key] = True
    for pin in data["outputs"]:
        pins[pin] = {"max_transition": max_transition,
                     "power_down_function": record["outputs"][pin]["power_down_function"]}
    pg_pins = {name: {"pg_type": kind} for name, kind in data["pg_pins"].items()}
    for name, well in record["related_bias_pin"].items():
        pg_pins[name]["related_bias_pin"] = well
    return {"cell": cell, "pins": pins, "pg_pins": pg_pins}
