# ----------------------------------------------------------------------------
# capacitance.py  Input pin capacitance, modelled and measured
# ----------------------------------------------------------------------------
import math
from pathlib import Path
from string import Template

from .devices import flavour_key
from .elmore import finger_count
from .kit import POWER_PORTS, Kit, corner_of
from .netlist import read_subckt
from .spice import Run, Session, include_path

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
