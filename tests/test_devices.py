# ----------------------------------------------------------------------------
# test_devices.py  Device sweeps, fits and effective resistance
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chelm import devices
from chelm.devices import FitError
from chelm.kit import Kit
from chelm.spice import Pool, Run, Session

CORNER = "tt_025C_1v80"
VDD = 1.8


def grid(points=37):
    vgs, vds = np.meshgrid(np.linspace(0, VDD, points), np.linspace(VDD / 36, VDD, points))
    return vgs.ravel(), vds.ravel()


# ----------------------------------------------------------------------------
# Synthetic data
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("truth", [
    {"K": 1.2e-4, "VT": 0.45, "alpha": 1.35, "lambda": 0.0, "P": 0.6},
    {"K": 4.0e-5, "VT": 0.70, "alpha": 1.90, "lambda": 0.3, "P": 0.8},
])
def test_alpha_power_fitted_back(truth):
    vgs, vds = grid()
    ids = devices.drain_current(truth, vgs, vds)
    fitted = devices.fit_alpha_power(vgs, vds, ids, VDD)
    for name in ("K", "VT", "alpha"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.01), name
    assert fitted["rms"] < 0.01 and fitted["rms_lin"] < 0.01


def test_subthreshold_fitted_back():
    truth = {"I0": 3e-14, "S": 0.085, "dibl": 0.05, "gamma": 0.35, "vdd": VDD}
    vgs, vds = grid()
    sweeps = {}
    for bias in (0.0, 0.3, 0.6, 0.9):
        sweeps[bias] = (vgs, vds, devices.subthreshold_current(truth, vgs, vds, bias, 25.0))
    fitted = devices.fit_subthreshold(sweeps, VDD, 25.0, threshold=0.7)
    for name in ("I0", "S", "dibl", "gamma"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.01), name


def test_r_eff_is_three_quarters_vdd_over_idsat_in_saturation():
    params = {"K": 1e-4, "VT": 0.4, "alpha": 1.3, "lambda": 0.0, "P": 0.01}
    idsat = devices.drain_current(params, VDD, VDD)
    assert devices.r_eff(params, VDD) == pytest.approx(0.75 * VDD / idsat, rel=1e-3)


def test_r_eff_of_device_that_never_turns_on_fails():
    params = {"K": 1e-4, "VT": 2.0, "alpha": 1.3, "lambda": 0.0, "P": 0.5}
    with pytest.raises(FitError, match="no current"):
        devices.r_eff(params, VDD)


# ----------------------------------------------------------------------------
# Garbled and missing data
# ----------------------------------------------------------------------------
def iv_text(rows=None, header=None):
    names = ["v-sweep", "v(ds)"] + [f"i(vm{index}_{bias})" for index in range(7)
                                    for bias in range(len(devices.BODY_BIAS))]
    lines = [" ".join(header or names)]
    count = rows if rows is not None else (devices.POINTS + 1) * devices.POINTS
    for row in range(count):
        lines.append(" ".join(["0.9", "0.9"] + ["1e-6"] * (len(names) - 2)))
    return "\n".join(lines)


def test_iv_sweep_garbled_or_short_fails():
    with pytest.raises(FitError, match="empty"):
        devices.read_iv("", CORNER)
    with pytest.raises(FitError, match="columns"):
        devices.read_iv(iv_text(header=["v-sweep", "v(ds)", "i(vm0_0)"]), CORNER)
    with pytest.raises(FitError, match="rows"):
        devices.read_iv(iv_text(rows=100), CORNER)
    text = iv_text().replace("1e-6", "1e-6x", 1)
    with pytest.raises(FitError, match="not a number"):
        devices.read_iv(text, CORNER)
    text = iv_text().replace("1e-6", "nan", 1)
    with pytest.raises(FitError, match="not finite"):
        devices.read_iv(text, CORNER)
    text = iv_text().replace(" 1e-6", "", 1)
    with pytest.raises(FitError, match="unequal length"):
        devices.read_iv(text, CORNER)
    with pytest.raises(FitError, match="stops short"):
        devices.read_iv(iv_text(), CORNER)


def test_sweep_without_on_or_off_current_fails():
    vgs, vds = grid()
    with pytest.raises(FitError, match="no on current"):
        devices.fit_alpha_power(vgs, vds, np.zeros_like(vgs), VDD)
    sweeps = {0.0: (vgs, vds, np.full_like(vgs, 1e-17)), 0.3: (vgs, vds, np.full_like(vgs, 1e-17))}
    with pytest.raises(FitError, match="too few"):
        devices.fit_subthreshold(sweeps, VDD, 25.0, threshold=0.7)


def test_fit_without_sweep_results_fails():
    with pytest.raises(FitError, match="iv_tt_025C_1v80"):
        devices.fit({}, CORNER)
    with pytest.raises(FitError, match="wrote no"):
        devices.fit({f"iv_{CORNER}": {"files": {}}, f"cap_{CORNER}": {"values": {}}}, CORNER)


def cap_values(fall_scale=1.0):
    values = {}
    for index in range(7):
        for prefix, charge in (("g", 2e-15), ("m", 2e-16), ("d", 5e-16)):
            values[f"{prefix}{index}r"] = -charge
            values[f"{prefix}{index}f"] = charge * fall_scale
    return values


def test_capacitance_fit_limits_and_missing_values():
    fits = devices.capacitance_fit(cap_values(fall_scale=0.951), CORNER)
    entry = fits["sky130_fd_pr__nfet_01v8:w0.42:l0.15"]
    assert entry["cgate_ff_per_um"] == pytest.approx((2 + 2 * 0.951) / 2 / VDD / 0.42)
    with pytest.raises(FitError, match="differ"):
        devices.capacitance_fit(cap_values(fall_scale=0.949), CORNER)
    with pytest.raises(FitError, match="differ"):
        devices.capacitance_fit(cap_values(fall_scale=1 / 0.949), CORNER)

    values = cap_values()
    del values["d3f"]
    with pytest.raises(FitError, match="no value d3f"):
        devices.capacitance_fit(values, CORNER)
    values = cap_values()
    values["g0r"] = math.nan
    with pytest.raises(FitError, match="not a charge"):
        devices.capacitance_fit(values, CORNER)


@pytest.mark.parametrize("region", sorted(devices.RMS_LIMIT))
def test_rms_limit(region):
    limit = devices.RMS_LIMIT[region]
    devices.check_rms("flavour", region, limit * 0.99)
    with pytest.raises(FitError, match=region):
        devices.check_rms("flavour", region, limit * 1.01)
    with pytest.raises(FitError, match=region):
        devices.check_rms("flavour", region, math.nan)


def test_flavour_key():
    assert devices.flavour_key("sky130_fd_pr__nfet_01v8", 0.42, 0.15) == \
        "sky130_fd_pr__nfet_01v8:w0.42:l0.15"
    assert devices.flavour_key("sky130_fd_pr__pfet_01v8_hvt", 3.0 / 3, 0.15) == \
        "sky130_fd_pr__pfet_01v8_hvt:w1.0:l0.15"
    with pytest.raises(FitError, match="not a width"):
        devices.flavour_key("sky130_fd_pr__nfet_01v8", 4.2e-7, 0.15)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
DISCHARGE = """* nfet discharging a capacitor from vdd
.lib "{models}" tt
.temp 25
.option gmin=1e-15
Vg g 0 pwl(0 0 100p 0 102p {vdd})
Cload d 0 {load}
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ic v(d)={vdd}
"""
LOAD = 20e-15


@pytest.fixture(scope="module")
def swept(tmp_path_factory, tt_fits):
    kit = Kit()
    build = tmp_path_factory.mktemp("build")
    measure = f"meas tran t50 trig v(g) val={VDD / 2} rise=1 targ v(d) val={VDD / 2} fall=1"
    discharge = Session("discharge", DISCHARGE.format(models=kit.models, vdd=VDD, load=LOAD),
                        [Run("discharge", ["tran 0.1p 1n", measure], "nfet discharge", "devices",
                             measures=["t50"], stop=1e-9)])
    results = Pool(build, kit, CORNER, jobs=1).run([discharge])
    return tt_fits, results["discharge"]["values"]["t50"]


def test_seven_flavours_fitted(swept):
    fits, _ = swept
    assert sorted(fits) == sorted(flavour["key"] for flavour in devices.flavours())
    for key, entry in fits.items():
        assert 1.0 < entry["alpha"] < 2.5 and 0.2 < entry["VT"] < 1.0, key
        assert 0.06 < entry["S"] < 0.12, key
        assert 0.5 < entry["cgate_ff_per_um"] < 3 and 0 < entry["cdiff_ff_per_um"] < 2, key


def test_r_eff_against_discharge_transient(swept):
    fits, t50 = swept
    entry = fits["sky130_fd_pr__nfet_01v8:w0.65:l0.15"]
    load = LOAD + entry["cdiff_ff_per_um"] * 1e-15 * entry["w"]
    predicted = math.log(2) * entry["r_eff_ohm"] * load
    assert predicted == pytest.approx(t50, rel=0.25)
