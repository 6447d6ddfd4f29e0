# ----------------------------------------------------------------------------
# netlist.py  SPICE subcircuit reader
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field, replace
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: float = 1.0
    fingers: tuple = field(default=())

    @property
    def kind(self) -> str:
        return "pfet" if "pfet" in self.model.lower() else "nfet"

    @property
    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def micrometres(value: float) -> float:
    # The kit netlists run with scale=1e-6, so w=650000u is 0.65 and means
    # 0.65 um. Values below 1e-3 can only be metres (w=1.5u) and are converted.
    return value * 1e6 if abs(value) < 1e-3 else value


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def _source(path_or_text) -> tuple[str, str]:
    if isinstance(path_or_text, Path) or "\n" not in str(path_or_text):
        path = Path(path_or_text)
        if not path.is_file():
            raise NetlistError(f"netlist {path} is missing")
        return str(path), path.read_text(errors="replace")
    return "<text>", str(path_or_text)


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with continuations joined and comments removed, each with its first line number."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it: {raw}")
            first, text_so_far = lines[-1]
            lines[-1] = (first, text_so_far + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def _device(words: list[str], fail) -> Device:
    nodes: list[str] = []
    params: dict[str, str] = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        elif params:
            fail("node or model after a parameter")
        else:
            nodes.append(word)
    if len(nodes) != 5:
        fail(f"a MOSFET needs drain, gate, source, bulk and model, found {len(nodes)} fields")
    model = nodes[4]
    if not re.search(r"[np]fet", model, re.I):
        fail(f"unknown model kind '{model}' (expected an nfet or pfet model)")

    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            fail(f"no {key.upper()}")
        try:
            sizes[key] = micrometres(spice_number(params[key]))
        except ValueError:
            fail(f"{key.upper()}={params[key]} is not a number")
        if sizes[key] <= 0:
            fail(f"{key.upper()} must be positive")
    multiplier = params.get("m", params.get("mult", "1"))
    try:
        m = spice_number(multiplier)
    except ValueError:
        fail(f"multiplier {multiplier} is not a number")
    if m <= 0:
        fail("multiplier must be positive")
    return Device(words[0], *nodes[:4], model, sizes["w"], sizes["l"], m)


def read_subckt(path_or_text, cell: str) -> Subckt:
    source, text = _source(path_or_text)
    lines = _logical_lines(re.sub(r"[ \t]*=[ \t]*", "=", text))

    start = None
    for index, (_, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"{source}: cell {cell} is not in the netlist")

    header = lines[start][1].split()
    ports = [word for word in header[2:] if "=" not in word]
    devices: list[Device] = []
    for number, line in lines[start + 1:]:
        words = line.split()
        key = words[0].lower()

        def fail(reason, number=number, line=line):
            raise NetlistError(f"{source}:{number}: {reason}: {line}")

        if key == ".ends":
            if len({device.name for device in devices}) != len(devices):
                raise NetlistError(f"{source}: cell {cell} has two devices of one name")
            return Subckt(header[1], ports, devices)
        if key == ".subckt":
            fail(f".subckt inside {cell}")
        if key.startswith("."):
            fail(f"{words[0]} card inside {cell}")
        if key[0] not in "xm":
            fail("only MOSFETs (M or X lines) are read")
        devices.append(_device(words, fail))
    raise NetlistError(f"{source}:{lines[start][0]}: cell {cell} has no .ends")


# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------
def merge_fingers(devices: list[Device]) -> list[Device]:
    """One device of summed width per set of parallel fingers, named after the first."""
    groups: dict[tuple, list[Device]] = {}
    for device in devices:
        key = (frozenset(device.channel), device.gate, device.bulk, device.model, device.l)
        groups.setdefault(key, []).append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        width = sum(device.w * device.m for device in fingers)
        merged.append(replace(first, w=round(width, 9), m=1.0,
                              fingers=tuple(device.name for device in fingers)))
    return merged
