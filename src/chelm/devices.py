# ----------------------------------------------------------------------------
# devices.py  Device sweeps and alpha-power, subthreshold, capacitance fits
# ----------------------------------------------------------------------------
import math
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import least_squares

from .kit import Kit, corner_of
from .spice import Run, Session

DECKS = Path(__file__).parent / "decks"


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flavours
# ----------------------------------------------------------------------------
LENGTH = 0.15
FLAVOURS = [
    ("sky130_fd_pr__pfet_01v8_hvt",     0.42),
    ("sky130_fd_pr__pfet_01v8_hvt",     0.55),
    ("sky130_fd_pr__pfet_01v8_hvt",     0.64),
    ("sky130_fd_pr__pfet_01v8_hvt",     1.0),
    ("sky130_fd_pr__nfet_01v8",         0.42),
    ("sky130_fd_pr__nfet_01v8",         0.65),
    ("sky130_fd_pr__special_nfet_01v8", 0.36),
]

# body bias of the iv sweeps, as fractions of vdd
BODY_BIAS = (0.0, 1 / 6, 1 / 3, 1 / 2)

# sweep points per axis, over 0 to vdd
POINTS = 60

# 2·phiF of the body effect is held here because the short VSB sweep
# cannot separate it from gamma
SURFACE_POTENTIAL = 0.8

THERMAL_VOLTAGE_300K = 0.025852

# subthreshold fit window: VGS below VT by this margin, and with body bias
# currents this many times the source junction leakage
SUBTHRESHOLD_MARGIN = 0.3
JUNCTION_MARGIN = 30

# currents under 0.1 fA come out of ngspice in steps of about 0.4 aA (seen at
# ff_n40C_1v95), so the subthreshold fit leaves them out
RESOLUTION = 1e-16

RMS_LIMIT = {"saturation": 0.15, "linear": 0.30, "subthreshold": 0.30}


def flavour_key(model: str, w: float, l: float) -> str:
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or not 0.05 <= value <= 100:
            raise FitError(f"{model}: {name}={value!r} is not a width or length in um")
    return f"{model}:w{float(round(w, 4))}:l{float(round(l, 4))}"


def is_pfet(model: str) -> bool:
    if "pfet" in model:
        return True
    if "nfet" in model:
        return False
    raise FitError(f"model {model} is neither an nfet nor a pfet")


def flavours(entries=None) -> list[dict]:
    """Flavours as (model, w, l) entries, by default the seven of the first cells."""
    if entries is None:
        entries = [(model, w, LENGTH) for model, w in FLAVOURS]
    entries = sorted({(model, float(w), float(l)) for model, w, l in entries})
    if not entries:
        raise FitError("no device flavours to sweep")
    return [{"model": model, "w": w, "l": l, "key": flavour_key(model, w, l),
             "pfet": is_pfet(model)} for model, w, l in entries]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _common(corner: str, kit: Kit) -> dict:
    settings = corner_of(corner)
    return {"corner": corner, "library": f'.lib "{kit.models}" {kit.section(corner)}',
            "temp": f"{settings['temp']:g}", "vdd": f"{settings['vdd']:g}"}


def _template(name: str) -> Template:
    return Template((DECKS / name).read_text())


def body_bias(share: float, vdd: float) -> str:
    """VSB of a sweep as the deck writes it, and as its currents are labelled: at
    ss_100C_1v60 a sixth of vdd is 0.2667 V, not 0.26666..."""
    return f"{share * vdd:.4f}"


def iv_deck(corner: str, kit: Kit, entries=None, library: str | None = None,
            instance=None, name: str | None = None, netlists=(),
            about: str | None = None) -> Session:
    """The iv sweeps of every flavour. library replaces the kit's model line and
    instance(flavour) the model and size of each device, so that another device of
    the same pins is swept over the same grid."""
    common = _common(corner, kit)
    if library is not None:
        common["library"] = library
    vdd = corner_of(corner)["vdd"]
    lines, currents = [], []
    for index, flavour in enumerate(flavours(entries)):
        size = (f"{flavour['model']} w={flavour['w']} l={flavour['l']}" if instance is None
                else instance(flavour))
        for bias_index, bias in enumerate(BODY_BIAS):
            tag = f"{index}_{bias_index}"
            vsb = body_bias(bias, vdd)
            if flavour["pfet"]:
                lines += [f"Vm{tag} top s{tag} 0",
                          f"Vb{tag} b{tag} top {vsb}",
                          f"X{tag} dp gp s{tag} b{tag} {size}"]
            else:
                lines += [f"Vm{tag} s{tag} 0 0",
                          f"Vb{tag} 0 b{tag} {vsb}",
                          f"X{tag} ds gs s{tag} b{tag} {size}"]
            currents.append(f"i(vm{tag})")
    name = name or f"iv_{corner}"
    output = f"{name}.txt"
    circuit = _template("iv.sp").substitute(common, devices="\n".join(lines))
    run = _template("iv_run.sp").substitute(
        currents=" ".join(currents), step=f"{vdd / POINTS:.10g}",
        stop=f"{vdd * (1 + 0.5 / POINTS):.10g}", output=output)
    return Session(name, circuit, [Run(name, run.splitlines(),
                                       about or f"device iv sweeps at {corner}", "devices",
                                       outputs=[output])], netlists=list(netlists))


# cap deck timing: edges at 1 ns and 6 ns, 100 ps ramps
EDGE_RISE, EDGE_FALL, RAMP, STOP = 1e-9, 6e-9, 100e-12, 11e-9


def _step(first: float, second: float) -> str:
    points = [(0, first), (EDGE_RISE, first), (EDGE_RISE + RAMP, second),
              (EDGE_FALL, second), (EDGE_FALL + RAMP, first)]
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")"


def cap_deck(corner: str, kit: Kit, entries=None) -> Session:
    common = _common(corner, kit)
    vdd = corner_of(corner)["vdd"]
    lines, measures = [], []
    for index, flavour in enumerate(flavours(entries)):
        size = f"w={flavour['w']} l={flavour['l']}"
        model = flavour["model"]

        # gate step with drain, source and bulk on the own rail, then a drain
        # step with the device held off, whose gate current is the overlap charge
        if flavour["pfet"]:
            lines += [f"Vg{index} g{index} 0 {_step(vdd, 0)}",
                      f"Xg{index} top g{index} top top {model} {size}",
                      f"Vd{index} d{index} 0 {_step(vdd, 0)}",
                      f"Vh{index} h{index} top 0",
                      f"Xd{index} d{index} h{index} top top {model} {size}"]
        else:
            lines += [f"Vg{index} g{index} 0 {_step(0, vdd)}",
                      f"Xg{index} 0 g{index} 0 0 {model} {size}",
                      f"Vd{index} d{index} 0 {_step(0, vdd)}",
                      f"Vh{index} h{index} 0 0",
                      f"Xd{index} d{index} h{index} 0 0 {model} {size}"]
        for source, prefix in (("vg", "g"), ("vd", "d"), ("vh", "m")):
            measures += [
                f"meas tran {prefix}{index}r integ i({source}{index}) "
                f"from={EDGE_RISE / 2:g} to={(EDGE_RISE + EDGE_FALL) / 2:g}",
                f"meas tran {prefix}{index}f integ i({source}{index}) "
                f"from={(EDGE_RISE + EDGE_FALL) / 2:g} to={STOP - EDGE_RISE / 2:g}"]
    circuit = _template("cap.sp").substitute(common, devices="\n".join(lines))
    name = f"cap_{corner}"
    run = Run(name, [f"tran 1p {STOP:g}"] + measures, f"device capacitance steps at {corner}",
              "devices", measures=[line.split()[2] for line in measures], stop=STOP)
    return Session(name, circuit, [run])


def sweep_decks(corner: str, kit: Kit, entries=None) -> list[Session]:
    return [iv_deck(corner, kit, entries), cap_deck(corner, kit, entries)]


# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------
def read_iv(text: str, corner: str, entries=None) -> dict:
    """Sweep table of the iv deck as {key: {bias: (vgs, vds, ids)}}, magnitudes."""
    vdd = corner_of(corner)["vdd"]
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError(f"iv sweep of {corner} is empty")
    header = [name.lower() for name in lines[0]]
    expected = ["v-sweep", "v(ds)"] + [f"i(vm{index}_{bias})" for index in range(len(flavours(entries)))
                                       for bias in range(len(BODY_BIAS))]
    if header != expected:
        raise FitError(f"iv sweep of {corner} has columns {' '.join(header[:4])} ..., "
                       f"not the {len(expected)} the deck writes")
    if any(len(line) != len(expected) for line in lines[1:]):
        raise FitError(f"iv sweep of {corner} has rows of unequal length")
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"iv sweep of {corner} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise FitError(f"iv sweep of {corner} holds a value that is not finite")
    if len(table) != (POINTS + 1) * POINTS:
        raise FitError(f"iv sweep of {corner} has {len(table)} rows, "
                       f"expected {(POINTS + 1) * POINTS}")
    vgs, vds = table[:, 0], table[:, 1]
    if vgs.max() < 0.99 * vdd or vds.max() < 0.99 * vdd:
        raise FitError(f"iv sweep of {corner} stops short of vdd {vdd}")

    data = {}
    for index, flavour in enumerate(flavours(entries)):
        data[flavour["key"]] = {
            float(body_bias(bias, vdd)): (vgs, vds,
                                          np.abs(table[:, 2 + index * len(BODY_BIAS) + bias_index]))
            for bias_index, bias in enumerate(BODY_BIAS)}
    return data


# ----------------------------------------------------------------------------
# Alpha-power law
# ----------------------------------------------------------------------------
def drain_current(params: dict, vgs, vds):
    """Alpha-power drain current (MOS and Delay Models, slides 32 and 72) with the
    parabolic linear region of the same model below VDSAT = P·(VGS-VT)^(alpha/2),
    and the CLM term of slide 6 in both regions. Voltages and the result are
    magnitudes."""
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    overdrive = np.clip(vgs - params["VT"], 0, None)
    saturation = params["K"] * overdrive ** params["alpha"] * (1 + params["lambda"] * vds)
    vdsat = params["P"] * overdrive ** (params["alpha"] / 2)
    ratio = np.divide(vds, vdsat, out=np.ones_like(overdrive), where=vdsat > 0)
    return np.where(ratio < 1, saturation * (2 - ratio) * ratio, saturation)


def _relative_rms(model, measured) -> float:
    return float(np.sqrt(np.mean((model / measured - 1) ** 2)))


def _relative_worst(model, measured) -> float:
    return float(np.max(np.abs(model / measured - 1)))


def alpha_regions(vgs, vds, ids, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """The points of the saturation and of the linear fit: VDS at or over vdd/2 and
    under it, each at 1% of the on current or more."""
    vgs, vds, ids = (np.asarray(values, float) for values in (vgs, vds, ids))
    if ids.size == 0 or not np.all(np.isfinite(ids)):
        raise FitError("alpha-power fit has no data or a value that is not finite")
    peak = ids[(vgs >= 0.99 * vdd) & (vds >= 0.99 * vdd)]
    if peak.size == 0 or peak.max() <= 0:
        raise FitError("alpha-power fit has no on current at vgs = vds = vdd")

    # points below 1% of the on current are subthreshold and left to that fit
    on = ids >= 0.01 * peak.max()
    return on & (vds >= vdd / 2), on & (vds < vdd / 2)


def fit_alpha_power(vgs, vds, ids, vdd: float) -> dict:
    """K, VT, alpha and lambda on VDS >= vdd/2 (slide 72), then P on the linear region."""
    vgs, vds, ids = (np.asarray(values, float) for values in (vgs, vds, ids))
    saturated, linear = alpha_regions(vgs, vds, ids, vdd)
    peak = ids[(vgs >= 0.99 * vdd) & (vds >= 0.99 * vdd)]
    if saturated.sum() < 8 or linear.sum() < 8:
        raise FitError(f"alpha-power fit has {saturated.sum()} saturated and "
                       f"{linear.sum()} linear points, too few")

    def saturation_residual(x):
        params = {"K": x[0], "VT": x[1], "alpha": x[2], "lambda": x[3], "P": 0.0}
        return drain_current(params, vgs[saturated], vds[saturated]) / ids[saturated] - 1

    start = [peak.max() / (0.6 * vdd) ** 1.3, 0.3 * vdd, 1.3, 0.05]
    result = least_squares(saturation_residual, start,
                           bounds=([0, -vdd, 0.5, -1], [np.inf, vdd, 3.0, 2]), x_scale="jac")
    params = dict(zip(("K", "VT", "alpha", "lambda"), (float(value) for value in result.x)))

    def linear_residual(x):
        return drain_current(dict(params, P=x[0]), vgs[linear], vds[linear]) / ids[linear] - 1

    result = least_squares(linear_residual, [0.5], bounds=([1e-3], [10 * vdd]))
    params["P"] = float(result.x[0])

    # both figures of the final model, P included, which a saturated point below
    # its VDSAT feels
    for region, mask in (("", saturated), ("_lin", linear)):
        model = drain_current(params, vgs[mask], vds[mask])
        params[f"rms{region}"] = _relative_rms(model, ids[mask])
        params[f"worst{region}"] = _relative_worst(model, ids[mask])
    return params


def r_eff(params: dict, vdd: float) -> float:
    """Average of VDS/ID over the swing from vdd to vdd/2 at VGS = vdd, in ohm
    (MOS and Delay Models, slides 51 and 52), from the fitted alpha-power model."""
    vds = np.linspace(vdd / 2, vdd, 201)
    current = drain_current(params, np.full_like(vds, vdd), vds)
    if np.any(current <= 0):
        raise FitError(f"alpha-power model carries no current at vgs = vdd = {vdd}")
    return float(np.trapezoid(vds / current, vds) / (vdd / 2))


# ----------------------------------------------------------------------------
# Subthreshold law
# ----------------------------------------------------------------------------
def subthreshold_current(params: dict, vgs, vds, vsb, temp: float):
    """ID = I0·10^((VGS + dibl·(VDS - vdd) - dVT)/S)·(1 - exp(-VDS/vt))/(1 - exp(-vdd/vt))
    (MOS and Delay Models, slides 16 to 22), with the body effect of slide 8
    in dVT. I0 is the off current at VGS = 0, VDS = vdd, VSB = 0."""
    vgs, vds, vsb = (np.asarray(values, float) for values in (vgs, vds, vsb))
    thermal = THERMAL_VOLTAGE_300K * (temp + 273.15) / 300
    shift = params["gamma"] * (np.sqrt(SURFACE_POTENTIAL + vsb) - math.sqrt(SURFACE_POTENTIAL))
    exponent = (vgs + params["dibl"] * (vds - params["vdd"]) - shift) / params["S"]
    drain = (1 - np.exp(-vds / thermal)) / (1 - math.exp(-params["vdd"] / thermal))
    return params["I0"] * 10 ** exponent * drain


def subthreshold_masks(sweeps: dict, threshold: float) -> dict:
    """The points of the subthreshold fit in each body bias's sweep."""
    # With VSB > 0 the reverse-biased source junction adds its own leakage (about
    # 10 fA) to the source current, so those points are kept only well above it
    deepest = max(sweeps)
    floor_vgs, floor_vds, floor_ids = sweeps[deepest]
    floor = floor_ids[(floor_vgs == floor_vgs.min()) & (floor_vds == floor_vds.min())].max()

    masks = {}
    for bias, (bias_vgs, _, bias_ids) in sweeps.items():
        below = (bias_vgs <= threshold - SUBTHRESHOLD_MARGIN) & (bias_ids >= RESOLUTION)
        if bias > 0:
            below &= bias_ids >= JUNCTION_MARGIN * floor
        masks[bias] = below
    return masks


def subthreshold_points(sweeps: dict, threshold: float) -> tuple:
    """VGS, VDS, VSB and ID of the points of the subthreshold fit."""
    vgs, vds, vsb, ids = [], [], [], []
    for bias, below in subthreshold_masks(sweeps, threshold).items():
        bias_vgs, bias_vds, bias_ids = sweeps[bias]
        vgs.append(bias_vgs[below])
        vds.append(bias_vds[below])
        vsb.append(np.full(below.sum(), bias))
        ids.append(bias_ids[below])
    return tuple(np.concatenate(values) for values in (vgs, vds, vsb, ids))


def fit_subthreshold(sweeps: dict, vdd: float, temp: float, threshold: float) -> dict:
    """I0, S, dibl and gamma in log current on the points well below threshold."""
    vgs, vds, vsb, ids = subthreshold_points(sweeps, threshold)
    if vgs.size < 20 or len(np.unique(vsb)) < 2:
        raise FitError(f"subthreshold fit has {vgs.size} points below "
                       f"{threshold - SUBTHRESHOLD_MARGIN:.3f} V, too few")

    def model(x):
        return subthreshold_current({"I0": 10 ** x[0], "S": x[1], "dibl": x[2], "gamma": x[3],
                                     "vdd": vdd}, vgs, vds, vsb, temp)

    start = [math.log10(np.median(ids[(vgs == vgs.min())])), 0.09, 0.05, 0.2]
    result = least_squares(lambda x: np.log(model(x) / ids), start,
                           bounds=([-30, 0.04, -0.5, -2], [0, 0.5, 1, 3]), x_scale="jac")
    return {"I0": float(10 ** result.x[0]), "S": float(result.x[1]),
            "dibl": float(result.x[2]), "gamma": float(result.x[3]),
            "rms_sub": _relative_rms(model(result.x), ids),
            "worst_sub": _relative_worst(model(result.x), ids)}


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------
def capacitance_fit(values: dict, corner: str, entries=None) -> dict:
    """Gate, gate-drain overlap and drain diffusion capacitance per um of width
    (MOS and Delay Models, slide 57), each the charge over the whole swing
    divided by vdd and averaged over both edges."""
    vdd = corner_of(corner)["vdd"]
    fits = {}
    for index, flavour in enumerate(flavours(entries)):
        entry = {}
        for prefix, name in (("g", "cgate_ff_per_um"), ("m", "cgd_ff_per_um"),
                             ("d", "cdiff_ff_per_um")):
            charges = []
            for edge in "rf":
                label = f"{prefix}{index}{edge}"
                if label not in values:
                    raise FitError(f"cap deck of {corner} has no value {label} ({flavour['key']})")
                charge = values[label]
                if not isinstance(charge, (int, float)) or not math.isfinite(charge) or charge == 0:
                    raise FitError(f"cap deck of {corner}: {label} = {charge!r} is not a charge")
                charges.append(abs(charge))
            # charge is a state function, so both edges must give the same
            if abs(charges[0] - charges[1]) > 0.05 * max(charges):
                raise FitError(f"cap deck of {corner}: {prefix}{index} rise and fall charges "
                               f"{charges[0]:.3e} and {charges[1]:.3e} differ by more than 5%")
            entry[name] = float(np.mean(charges) / vdd / flavour["w"] * 1e15)
        fits[flavour["key"]] = entry
    return fits


# ----------------------------------------------------------------------------
# Fit of one corner
# ----------------------------------------------------------------------------
def check_rms(key: str, region: str, value: float):
    if not math.isfinite(value) or value > RMS_LIMIT[region]:
        raise FitError(f"{key}: {region} fit rms error {value:.3f} exceeds "
                       f"{RMS_LIMIT[region]:.2f}")


def fit(results: dict, corner: str, entries=None) -> dict:
    """Fit of every flavour at the corner, keyed by flavour_key. Voltages and
    currents are magnitudes in SI units:

        K, VT, alpha, lambda   saturation, ID = K·(VGS-VT)^alpha·(1 + lambda·VDS)
        P                      VDSAT = P·(VGS-VT)^(alpha/2), linear region below it
        rms, rms_lin           relative rms error of the two regions
        worst, worst_lin       largest relative error of the two regions
        I0, S, dibl, gamma     subthreshold law (S in V per decade)
        rms_sub, worst_sub     relative rms and largest error of the subthreshold law
        r_eff_ohm              effective resistance at the corner's vdd
        cgate_ff_per_um        gate, drain and source on the own rail
        cgd_ff_per_um          gate-drain overlap over a full drain swing
        cdiff_ff_per_um        drain, device off
    """
    settings = corner_of(corner)
    vdd, temp = settings["vdd"], settings["temp"]
    for name in (f"iv_{corner}", f"cap_{corner}"):
        if name not in results:
            raise FitError(f"no result for deck {name}")
    files = results[f"iv_{corner}"].get("files", {})
    if f"iv_{corner}.txt" not in files:
        raise FitError(f"deck iv_{corner} wrote no iv_{corner}.txt")
    sweeps = read_iv(files[f"iv_{corner}.txt"], corner, entries)
    capacitance = capacitance_fit(results[f"cap_{corner}"].get("values", {}), corner, entries)

    fits = {}
    for flavour in flavours(entries):
        key = flavour["key"]
        vgs, vds, ids = sweeps[key][0.0]
        try:
            params = fit_alpha_power(vgs, vds, ids, vdd)
            params.update(fit_subthreshold(sweeps[key], vdd, temp, params["VT"]))
        except FitError as error:
            raise FitError(f"{key}: {error}") from None
        check_rms(key, "saturation", params["rms"])
        check_rms(key, "linear", params["rms_lin"])
        check_rms(key, "subthreshold", params["rms_sub"])
        fits[key] = {"model": flavour["model"], "w": flavour["w"], "l": flavour["l"],
                     "corner": corner, "vdd": vdd, "temp": temp, **params,
                     "r_eff_ohm": r_eff(params, vdd), **capacitance[key]}
    return fits
