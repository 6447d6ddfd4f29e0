# ----------------------------------------------------------------------------
# model.py  Arc physics from the netlist, and the fit command
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from . import devices, fit, process
from .elmore import device_resistance, stage_tau
from .fit import energy_worst, worst_table
from .kit import KitLiberty
from .leakage import fit_leakage
from .netlist import read_subckt
from .rounds import state
from .records import (arc_name, noise_path, read_noise, read_rows, rounds_path, samples_path,
                      transient_count)
from .spice import remembered, write_atomic
from .spice.arc import arc_copies


# ----------------------------------------------------------------------------
# Device fit
# ----------------------------------------------------------------------------
def device_fit(corner: str, build: Path) -> dict:
    path = Path(build) / corner / "fit" / "devices.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run chelm fit first")
    return json.loads(path.read_text())


def fit_devices(corner: str, build: Path) -> dict:
    path = Path(build) / corner / "samples" / "devices.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run chelm sample first")
    sweeps = json.loads(path.read_text())
    if not isinstance(sweeps, dict) or "flavours" not in sweeps or "results" not in sweeps:
        raise ValueError(f"{path} is garbled; run chelm sample again")
    flavours = [tuple(f) for f in sweeps["flavours"]]
    fits = remembered(build, "devices", {"corner": corner, "sweeps": sweeps}, [devices],
                      lambda: devices.fit(sweeps["results"], corner, flavours))
    write_atomic(Path(build) / corner / "fit" / "devices.json", json.dumps(fits, indent=1))
    return fits


# ----------------------------------------------------------------------------
# Net capacitance and stage resistance
# ----------------------------------------------------------------------------
def net_capacitance(cell_devices, fits: dict) -> dict:
    """Diffusion of every channel end and gate of every device on a net, in pF."""
    total: dict[str, float] = {}
    for device in cell_devices:
        key = devices.flavour_key(device.model, device.w, device.l)
        if key not in fits:
            raise ValueError(f"device {device.name}: no device fit for {key}")
        fit = fits[key]
        diffusion = fit["cdiff_ff_per_um"] * device.w * device.m * 1e-3
        overlap = fit["cgd_ff_per_um"] * device.w * device.m * 1e-3
        gate = fit["cgate_ff_per_um"] * device.w * device.m * 1e-3
        for net in (device.drain, device.source):
            total[net] = total.get(net, 0.0) + diffusion + overlap / 2
        total[device.gate] = total.get(device.gate, 0.0) + gate + overlap
    return total


def arc_physics(data: dict, arc: dict, fits: dict) -> dict:
    """R and C_self of the output stage, tau of the inner stages, inner columns. Each
    output edge takes the stages and the input edge of the copy that makes it."""
    cell_devices = read_subckt(Path(data["netlist"]), data["cell"]).devices
    capacitance = net_capacitance(cell_devices, fits)
    copies = {copy.output_edge: copy for copy in arc_copies(arc, data.get("latch"))}
    physics = {}
    for edge in ("rise", "fall"):
        copy = copies[edge]
        stages = copy.path
        last = stages[-1]
        resistance = {d["name"]: device_resistance(d, fits) for s in stages for d in s["devices"]}
        farads = {net: value * 1e-12 for net, value in capacitance.items()}
        inner_tau = sum(stage_tau(s, resistance, farads) for s in stages[:-1]) * 1e9
        entry = {
            "resistance": sum(resistance[d["name"]] for d in last["devices"]) / 1e3,
            "self_load": capacitance.get(last["output"], 0.0),
            "stage_tau": inner_tau,
            # Elmore time of the output stage on its own nodes, with no load
            "output_tau": stage_tau(last, resistance, farads) * 1e9,
        }
        if entry["self_load"] <= 0:
            raise ValueError(f"{data['cell']}: output {last['output']} has no self load")
        if len(stages) > 1:
            k = len(stages) - 2
            delay, slew = copy.columns(f"n{k}", stages[k]["output_edge"] == "rise")
            entry["inner"] = {"delay": delay, "slew": slew}
        physics[edge] = entry
    return physics


# ----------------------------------------------------------------------------
# Fit command
# ----------------------------------------------------------------------------
def fit_path(build: Path, corner: str, cell: str, arc: dict) -> Path:
    return Path(build) / corner / "fit" / f"{cell}.{arc_name(arc)}.json"


def read_rounds(build: Path, corner: str) -> dict:
    path = rounds_path(build, corner)
    if not path.is_file():
        raise FileNotFoundError(f"round record {path} is missing; run chelm sample first")
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict) or not all(isinstance(v, dict) for v in data.values()):
            raise ValueError("it is not a table of cells")
    except ValueError as error:
        raise ValueError(f"round record {path} is garbled: {error}") from None
    return data


def fit_cells(cells: list[dict], corner: str, build: Path, kit) -> list[str]:
    """Both layers of every arc from its stored points, and the lecture's plain form
    beside them; each fit file holds every term, the noise floor and the rounds."""
    fits = fit_devices(corner, build)
    noise = read_noise(noise_path(build, corner))
    rounds = read_rounds(build, corner)
    liberty = KitLiberty(kit.liberty(corner))
    lines = [f"{'cell':45s} {'arc':10s} {'two layers, held-out worst':34s} "
             f"{'rise_power':10s} {'fall_power':10s} {'lecture form':12s} {'cv':5s} {'stop':5s} "
             "transients (start + rounds + held-out + regression + noise)"]
    for data in cells:
        for arc in data["arcs"]:
            name = arc_name(arc)
            floor = noise.get(data["cell"], {}).get(name)
            if floor is None:
                raise ValueError(f"the noise floor has no entry for {data['cell']} "
                                 f"{name}; run chelm sample again")
            record = rounds.get(data["cell"], {}).get(name)
            if not record:
                raise ValueError(f"the round record has no entry for {data['cell']} {name}; "
                                 "run chelm sample again")
            physics = arc_physics(data, arc, fits)
            rows = read_rows(samples_path(build, corner, data["cell"], arc))
            result = remembered(build, "arc", {"rows": rows, "physics": physics,
                                               "noise": floor}, [fit, process],
                                lambda: fit.fit_arc(rows, physics, floor))
            slews, loads = liberty.grids(data["cell"], arc["related_pin"], arc["pin"])
            final = state(result, slews, loads)
            count = transient_count(rows)
            result.update({"cell": data["cell"], "arc": name, "corner": corner,
                           "physics": physics, "noise_floor": floor, "rounds": record,
                           "stop_ratio": final["stop_ratio"], "transients": count})
            write_atomic(fit_path(build, corner, data["cell"], arc), json.dumps(result, indent=1))
            table, role, worst = worst_table(result)
            energy = energy_worst(result)
            lines.append(
                f"{data['cell']:45s} {name:10s} {worst['worst_ratio']:5.2f} {role:10s} "
                f"{table:16s} {energy['rise_power']:10.2f} {energy['fall_power']:10.2f} "
                f"{result['lecture_held_out_worst_ratio']:12.2f} "
                f"{result['cross_validated_worst']:5.2f} {final['stop_ratio']:5.2f} "
                f"{count['total']:4d} ({count['start']} + {count['rounds']} + "
                f"{count['held_out']} + {count['regression']} + {count['noise']})")
    lines.append("worst errors are shares of the bound (5% or 2 ps for timing, 10% or "
                 "0.001 pJ for energy); the write rule judges the written tables (chelm lib)")
    return lines + fit_leakage(cells, corner, build, fits)
