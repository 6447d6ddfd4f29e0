# ----------------------------------------------------------------------------
# model.py  Arc physics from the netlist, and the fit command
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from . import devices
from .elmore import device_resistance, stage_tau
from .fit import fit_arc, worst_table
from .leakage import fit_leakage
from .netlist import read_subckt
from .pool import write_atomic
from .sample import arc_name, noise_path, read_noise, read_rows, samples_path

# the form the model study adopted so far
FORM = "staged"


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
    fits = devices.fit(sweeps["results"], corner, [tuple(f) for f in sweeps["flavours"]])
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
    """R and C_self of the output stage, tau of the inner stages, inner columns."""
    cell_devices = read_subckt(Path(data["netlist"]), data["cell"]).devices
    capacitance = net_capacitance(cell_devices, fits)
    physics = {}
    positive = arc["timing_sense"] == "positive_unate"
    for edge in ("rise", "fall"):
        stages = arc["paths"][edge]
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
            input_edge = edge if positive else ("fall" if edge == "rise" else "rise")
            entry["inner"] = {"delay": f"n{k}_delay_in_{input_edge}",
                              "slew": f"n{k}_slew_{stages[k]['output_edge']}"}
        physics[edge] = entry
    return physics


# ----------------------------------------------------------------------------
# Fit command
# ----------------------------------------------------------------------------
def fit_path(build: Path, corner: str, cell: str, arc: dict) -> Path:
    return Path(build) / corner / "fit" / f"{cell}.{arc_name(arc)}.json"


def fit_cells(cells: list[dict], corner: str, build: Path, form: str = FORM) -> list[str]:
    fits = fit_devices(corner, build)
    noise = read_noise(noise_path(build, corner))
    lines = []
    for data in cells:
        for arc in data["arcs"]:
            floor = noise.get(data["cell"], {}).get(arc_name(arc))
            if floor is None:
                raise ValueError(f"the noise floor has no entry for {data['cell']} "
                                 f"{arc_name(arc)}; run chelm sample again")
            physics = arc_physics(data, arc, fits)
            result = fit_arc(read_rows(samples_path(build, corner, data["cell"], arc)), form,
                             physics)
            result.update({"cell": data["cell"], "arc": arc_name(arc), "corner": corner,
                           "physics": physics, "noise_floor": floor})
            write_atomic(fit_path(build, corner, data["cell"], arc), json.dumps(result, indent=1))
            table, role, worst = worst_table(result)
            lines.append(f"{data['cell']:45s} {arc_name(arc):10s} {form:8s} worst {role:10s} "
                         f"{table:15s} {worst['worst_percent']:5.2f}% {worst['worst_ps']:6.2f} ps "
                         f"{worst['worst_ratio']:5.2f} of the bound  "
                         f"{'fits' if result['written'] else 'misses'}")
    return lines + fit_leakage(cells, corner, build, fits)
