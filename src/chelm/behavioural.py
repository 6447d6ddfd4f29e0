# ----------------------------------------------------------------------------
# behavioural.py  Device fits as ngspice behavioural subcircuits
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path
from string import Template

import numpy as np

from . import devices
from .devices import (SUBTHRESHOLD_MARGIN, SURFACE_POTENTIAL, THERMAL_VOLTAGE_300K,
                      alpha_regions, flavour_key, is_pfet, read_iv, subthreshold_masks)
from .kit import Kit
from .netlist import read_subckt
from .spice import Session, build_include

DECKS = Path(__file__).parent / "decks"

# The I-V figures of the behavioural devices must equal the fitter's own to this
# share of their value.
AGREEMENT = 0.01

# fitted region, the fitter's rms figure and its worst figure
REGIONS = (("saturation",   "rms",     "worst"),
           ("linear",       "rms_lin", "worst_lin"),
           ("subthreshold", "rms_sub", "worst_sub"))

# Newton iterations can try node voltages far outside the rails, where the
# subthreshold exponent would overflow; it is held at this many e-folds, which no
# bias between the rails reaches.
EXPONENT_LIMIT = 40

# A behavioural device has none of the voltage limiting of the kit's models, so
# Newton's method from ngspice's all-zero first guess reaches the operating point
# of a cell only through gmin stepping. Its completion is accepted; any other
# fallback still fails the session.
OPERATING_POINT_NOTES = ("Note: Starting dynamic gmin stepping",
                         "Note: Dynamic gmin stepping completed")
# Newton's first step from that guess finds a node whose devices are all off and
# reports a singular matrix, so the runs go to gmin stepping at once.
OPERATING_POINT_OPTIONS = ["option noopiter"]

FIT_PARAMETERS = ("K", "VT", "alpha", "lambda", "P", "I0", "S", "dibl", "gamma", "vdd")
# subcircuit parameter and the fit's capacitance per um of width
CAPACITANCES = {"cgate": "cgate_ff_per_um", "coverlap": "cgd_ff_per_um",
                "cdiff": "cdiff_ff_per_um"}
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class PlaybackError(Exception):
    pass


# ----------------------------------------------------------------------------
# Channel current
# ----------------------------------------------------------------------------
def _saturation(vgs: str, vds: str) -> str:
    return f"fit_K*pow(max({vgs}-fit_VT, 0), fit_alpha)*(1 + fit_lambda*{vds})"


def _vdsat(vgs: str) -> str:
    return f"(fit_P*pow(max({vgs}-fit_VT, 0), fit_alpha/2))"


def _alpha_power(vgs: str, vds: str) -> str:
    saturation, vdsat = _saturation(vgs, vds), _vdsat(vgs)
    return (f"({vds} < {vdsat} ? {saturation}*(2 - {vds}/{vdsat})*{vds}/{vdsat} "
            f": {saturation})")


def _subthreshold(vgs: str, vds: str, vsb: str) -> str:
    shift = f"fit_gamma*(sqrt(max(phi + {vsb}, 0)) - root_phi)"
    exponent = f"(min({vgs}, edge) + fit_dibl*({vds} - fit_vdd) - {shift})*decade"
    return (f"fit_I0*exp(min({exponent}, {EXPONENT_LIMIT}))"
            f"*(1 - exp(-{vds}/thermal))*drain_scale")


def _forward(vgs: str, vds: str, vsb: str) -> str:
    return f"max({_alpha_power(vgs, vds)}, {_subthreshold(vgs, vds, vsb)})"


def channel_expression(pfet: bool) -> str:
    """Drain to source current of the channel. Whichever of drain and source lies
    lower (higher for a pfet) acts as the source, so the device conducts both ways."""
    if pfet:
        return ("mult*(v(d) <= v(s) ? "
                f"-{_forward('(v(s)-v(g))', '(v(s)-v(d))', '(v(b)-v(s))')} : "
                f"{_forward('(v(d)-v(g))', '(v(d)-v(s))', '(v(b)-v(d))')})")
    return ("mult*(v(d) >= v(s) ? "
            f"{_forward('(v(g)-v(s))', '(v(d)-v(s))', '(v(s)-v(b))')} : "
            f"-{_forward('(v(g)-v(d))', '(v(s)-v(d))', '(v(d)-v(b))')})")


# ----------------------------------------------------------------------------
# Device file
# ----------------------------------------------------------------------------
def subckt_name(key: str) -> str:
    """The behavioural subcircuit of a flavour key (model:wW:lL)."""
    return "chelm_" + re.sub(r"[^A-Za-z0-9_]", "_", key.replace(".", "p"))


def _number(value, where: str) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise PlaybackError(f"{where} is {value!r}, not a finite number")
    # repr keeps every digit, so the file reads back to the same float
    return repr(float(value))


def device_text(key: str, fit: dict) -> str:
    """One flavour's subcircuit: the channel as a B source and the fitted gate,
    overlap and diffusion capacitances of its width as capacitors."""
    values = {}
    for name in FIT_PARAMETERS + ("temp", "w") + tuple(CAPACITANCES.values()):
        if name not in fit:
            raise PlaybackError(f"device fit {key} has no {name}")
        values[name] = fit[name]
    fields = {name: _number(values[name], f"{key} {name}") for name in FIT_PARAMETERS}
    thermal = THERMAL_VOLTAGE_300K * (values["temp"] + 273.15) / 300
    fields["thermal"] = _number(thermal, f"{key} thermal voltage")
    fields["phi"] = _number(SURFACE_POTENTIAL, "surface potential")
    fields["root_phi"] = _number(math.sqrt(SURFACE_POTENTIAL), "surface potential")
    fields["decade"] = _number(math.log(10) / values["S"], f"{key} S")
    fields["drain_scale"] = _number(1 / (1 - math.exp(-values["vdd"] / thermal)), f"{key} vdd")
    fields["edge"] = _number(values["VT"] - SUBTHRESHOLD_MARGIN, f"{key} VT")
    for name, per_um in CAPACITANCES.items():
        fields[name] = _number(values[per_um] * values["w"] * 1e-15, f"{key} {per_um}")
    model = key.split(":")[0]
    return Template((DECKS / "playback_device.sp").read_text()).substitute(
        fields, key=key, name=subckt_name(key), channel=channel_expression(is_pfet(model)))


def device_file(fits: dict, corner: str) -> str:
    if not fits:
        raise PlaybackError(f"no device fit at {corner}")
    head = [f"* chelm behavioural devices at {corner}",
            "* Generated by chelm check playback (chelm.behavioural) from the device fits",
            "* of chelm fit, and written again on every run.",
            "* The channel follows the alpha-power law above VT - "
            f"{SUBTHRESHOLD_MARGIN:g} V and the subthreshold",
            "* law at and below it, where the alpha-power current is zero; above that",
            "* edge the subthreshold current is held at its value on the edge and the",
            "* larger of the two is taken."]
    return "\n".join(head) + "\n" + "".join(device_text(key, fits[key])
                                            for key in sorted(fits)) + "\n"


def read_device_file(text: str) -> dict:
    """The parameters of every subcircuit of a device file, by subcircuit name."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise PlaybackError(f"device file line {number}: unexpected '{line}'")
            current = found.setdefault(words[1], {})
        elif keyword == ".ends":
            current = None
        elif keyword == ".param":
            if current is None:
                raise PlaybackError(f"device file line {number}: .param outside a subcircuit")
            for word in words[1:]:
                name, _, value = word.partition("=")
                if not NUMBER.match(value):
                    raise PlaybackError(f"device file line {number}: '{word}' is not a "
                                        "number parameter")
                current[name] = float(value)
    if current is not None:
        raise PlaybackError("device file ends inside a subcircuit")
    return found


# ----------------------------------------------------------------------------
# Netlist copy with behavioural devices
# ----------------------------------------------------------------------------
def behavioural_netlist(netlist: Path, cell: str, fits: dict) -> str:
    """The cell's subcircuit with every transistor replaced by its flavour's
    behavioural device, of the same nets. Fingers of one flavour in parallel between
    the same nets with the same gate share one instance whose mult is the sum of theirs,
    which carries the same current and capacitance, because the device is the same
    whichever way round its drain and source lie."""
    subckt = read_subckt(Path(netlist), cell)
    groups: dict[tuple, list] = {}
    for device in subckt.devices:
        key = flavour_key(device.model, device.w, device.l)
        if key not in fits:
            raise PlaybackError(f"{cell} device {device.name}: no device fit for {key}")
        groups.setdefault((key, frozenset(device.channel), device.gate, device.bulk),
                          []).append(device)
    lines = [f"* {cell} with behavioural devices",
             f"* Generated by chelm check playback (chelm.behavioural) from {Path(netlist).name}",
             f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for (key, _, _, _), fingers in groups.items():
        first = fingers[0]
        name = first.name if first.name[0].lower() == "x" else f"x{first.name}"
        names = " ".join(device.name for device in fingers)
        lines += [f"* {names}",
                  f"{name} {first.drain} {first.gate} {first.source} {first.bulk} "
                  f"{subckt_name(key)} mult={sum(device.m for device in fingers):g}"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# I-V playback
# ----------------------------------------------------------------------------
def iv_session(corner: str, kit: Kit, build: Path, path: Path, entries) -> Session:
    """The device decks' iv sweep with each flavour's behavioural device."""
    return devices.iv_deck(corner, kit, entries, library=f'.include "{build_include(path, build)}"',
                           instance=lambda flavour: subckt_name(flavour["key"]),
                           name=f"playback_iv_{corner}", netlists=[path],
                           about=f"behavioural device iv sweeps at {corner}")


def _figures(model, measured) -> dict:
    if model.size == 0:
        return {"rms": None, "worst": None, "points": 0}
    if not (np.all(np.isfinite(model)) and np.all(measured > 0)):
        raise PlaybackError("a played or measured current is not a positive finite number")
    error = model / measured - 1
    return {"rms": float(np.sqrt(np.mean(error ** 2))), "worst": float(np.max(np.abs(error))),
            "points": int(model.size)}


def iv_figures(measured: dict, played: dict, fit: dict, key: str) -> dict:
    """rms and worst relative error of the played current against the transistor's
    in each region that the fitter fitted, over the same points it took."""
    for name, sweeps in (("transistor", measured), ("behavioural", played)):
        if key not in sweeps:
            raise PlaybackError(f"{key}: the {name} sweep holds no such flavour")
    biases = sorted(measured[key])
    if sorted(played[key]) != biases:
        raise PlaybackError(f"{key}: the sweeps have body biases {sorted(played[key])} and "
                            f"{biases}")
    for bias in biases:
        for axis in (0, 1):
            if not np.array_equal(measured[key][bias][axis], played[key][bias][axis]):
                raise PlaybackError(f"{key}: the sweeps are not on one grid")
    vgs, vds, ids = measured[key][0.0]
    current = played[key][0.0][2]
    saturated, linear = alpha_regions(vgs, vds, ids, fit["vdd"])
    masks = subthreshold_masks(measured[key], fit["VT"])
    below_model = np.concatenate([played[key][bias][2][masks[bias]] for bias in biases])
    below = np.concatenate([measured[key][bias][2][masks[bias]] for bias in biases])
    return {"saturation": _figures(current[saturated], ids[saturated]),
            "linear": _figures(current[linear], ids[linear]),
            "subthreshold": _figures(below_model, below)}


def iv_faults(key: str, figures: dict, fit: dict) -> list[str]:
    """Each played figure against the fitter's own, within AGREEMENT of its value."""
    faults = []
    for region, rms, worst in REGIONS:
        for kind, name in (("rms", rms), ("worst", worst)):
            reported = fit.get(name)
            played = figures[region][kind]
            if isinstance(reported, bool) or not isinstance(reported, (int, float)) \
                    or not math.isfinite(reported):
                faults.append(f"{key}: the fit reports no {region} {kind} ({name})")
            elif played is None:
                faults.append(f"{key}: the playback has no {region} point")
            elif not abs(played - reported) <= AGREEMENT * abs(reported):
                faults.append(f"{key}: {region} {kind} error of the behavioural device "
                              f"{played:.4f} against the fitter's {reported:.4f}, not within "
                              f"{AGREEMENT:.0%}")
    return faults


def read_sweeps(text: str, corner: str, entries) -> dict:
    """An iv sweep table as {key: {bias: (vgs, vds, ids)}}."""
    try:
        return read_iv(text, corner, entries)
    except devices.FitError as error:
        raise PlaybackError(str(error)) from None
