# ----------------------------------------------------------------------------
# test_process.py  Residual spaces, the correction process and two layers
# ----------------------------------------------------------------------------
import copy
import json
import math

import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from chelm import process
from chelm.fit import TABLES, fit_arc, folds, predictor, split
from chelm.library import models_of
from chelm.process import Process, ProcessError, residual, restore, spaces_allowed
from chelm.points import sobol_points
from energy_rows import add_energy, energy_noise

SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.2, 0.4]
PHYSICS = {"resistance": 5.0, "self_load": 0.002, "stage_tau": 0.0}
NOISE = {**{t: {"ns": 0.0001, "share": 0.01} for t in TABLES}, **energy_noise(0.01)}


def bent(slew, load):
    """A table the staged form cannot follow: the lecture's form with a smooth 6 ps bump
    inside the box."""
    tau = 5.0 * (load + 0.002)
    bump = np.exp(-((np.log(slew / 0.1)) ** 2 + (np.log(load / 0.01)) ** 2) / 2)
    return 0.69 * tau + 0.25 * slew + 0.006 * bump


def rows_from(function, points, tables=None):
    rows = []
    for point in points:
        values = {t: float(function(point.slew, point.load)) for t in TABLES}
        values.update({t: float(f(point.slew, point.load)) for t, f in (tables or {}).items()})
        rows.append({"slew": point.slew, "load": point.load, "role": point.role,
                     "round": point.round, **values})
    return add_energy(rows)


# ----------------------------------------------------------------------------
# Residual spaces
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("measured, physical", [
    (0.5, 0.45), (0.45, 0.5), (0.01, 0.012), (0.012, 0.01), (-0.18, -0.15), (-0.15, -0.18),
    (0.039, 0.05), (0.05, 0.039), (-0.05, -0.01), (0.01, -0.02), (2.0, 1.5), (-0.041, -0.03)])
def test_bound_residual_restores_its_value(measured, physical):
    r = residual("bound", [measured], [physical])
    assert restore("bound", r, [physical])[0] == pytest.approx(measured, rel=1e-12, abs=1e-15)


def test_bound_residual_is_in_units_of_the_bound():
    # 0.5 ns against 0.45: 0.05 ns over the bound at 0.5 ns, 0.025 ns
    assert residual("bound", [0.5], [0.45])[0] == pytest.approx(2.0)
    # 10 ps against 12 ps: 2 ps over the 2 ps floor, either sign
    assert residual("bound", [0.010], [0.012])[0] == pytest.approx(-1.0)
    assert residual("bound", [-0.180], [-0.171])[0] == pytest.approx(-1.0)


def test_a_residual_that_names_no_single_value_is_refused():
    # 60 ps under a 2.5 ps bound: y - r max(5% |y|, 2 ps) is no longer monotone
    assert abs(residual("bound", [-0.05], [-0.005])[0]) < process.RESIDUAL_LIMIT
    with pytest.raises(ProcessError, match="bounds off"):
        residual("bound", [-0.05], [0.01])


def test_log_residual_needs_positive_values():
    assert residual("log", [0.2], [0.1])[0] == pytest.approx(math.log(2))
    assert restore("log", [math.log(2)], [0.1])[0] == pytest.approx(0.2)
    with pytest.raises(ProcessError):
        residual("log", [-0.01], [0.1])
    with pytest.raises(ProcessError):
        residual("log", [0.01], [-0.1])
    assert spaces_allowed([0.1, 0.2], [0.1, 0.2]) == ["bound", "log"]
    assert spaces_allowed([0.1, -0.2], [0.1, 0.2]) == ["bound"]
    assert spaces_allowed([0.1, 0.2], [0.1, -0.2]) == ["bound"]
    with pytest.raises(ProcessError):
        residual("ns", [0.1], [0.1])


def test_noise_bound_is_the_squared_share_in_the_residual_units():
    assert process.noise_bound("bound", 0.02) == pytest.approx(4e-4)
    # ln y moves by the share times 5% where the bound's 5% part governs
    assert process.noise_bound("log", 0.02) == pytest.approx((0.02 * 0.05) ** 2)
    assert process.noise_bound("bound", 0.0) == process.NOISE_LEAST
    for garbled in (-0.1, math.nan):
        with pytest.raises(ProcessError):
            process.noise_bound("bound", garbled)


# ----------------------------------------------------------------------------
# The process against scikit-learn
# ----------------------------------------------------------------------------
def sample_process(noise_lower=1e-4):
    rng = np.random.default_rng(3)
    x = rng.uniform(-3, 1, size=(25, 2))
    y = np.sin(x[:, 0]) + 0.5 * np.cos(2 * x[:, 1])
    return x, y, Process.fit(x, y, noise_lower)


def test_process_read_back_predicts_as_scikit_learn():
    x, y, fitted = sample_process()
    kernel = (ConstantKernel(fitted.amplitude, "fixed")
              * Matern(fitted.scales, "fixed", nu=2.5)
              + WhiteKernel(fitted.noise, "fixed"))
    reference = GaussianProcessRegressor(kernel, alpha=process.JITTER, optimizer=None).fit(x, y)
    probe = np.array([[-2.5, 0.3], [0.7, -1.1], [-1.0, -2.9]])
    mean, std = reference.predict(probe, return_std=True)
    again = Process.from_dict(json.loads(json.dumps(fitted.to_dict())))
    assert again.mean(probe) == pytest.approx(mean, rel=1e-8, abs=1e-10)
    # the latent deviation leaves the white-noise term out
    assert again.latent_std(probe) ** 2 == pytest.approx(std ** 2 - fitted.noise, rel=1e-6,
                                                         abs=1e-10)


def test_noise_term_never_falls_under_its_bound():
    x, y, _ = sample_process()
    fitted = Process.fit(x, y, 0.09)
    assert fitted.noise >= 0.09


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("alpha"), "no alpha"),
    (lambda d: d.pop("length_scales"), "no length_scales"),
    (lambda d: d.update(alpha=d["alpha"][:-1]), "do not match"),
    (lambda d: d.update(amplitude="big"), "garbled"),
    (lambda d: d.update(noise=-1.0), "out of range"),
    (lambda d: d.update(inputs=[[0.0, math.nan]] * len(d["inputs"])), "not finite"),
    (lambda d: d.update(alpha=[a * 1.5 for a in d["alpha"]]), "does not solve"),
])
def test_a_garbled_process_entry_is_refused(change, message):
    data = sample_process()[2].to_dict()
    change(data)
    with pytest.raises(ProcessError, match=message):
        Process.from_dict(data)


# ----------------------------------------------------------------------------
# Two layers on an arc
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bent_fit():
    rows = rows_from(bent, sobol_points(SLEWS, LOADS))
    return rows, fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, NOISE)


def test_two_layers_follow_a_table_the_staged_form_cannot(bent_fit):
    rows, result = bent_fit
    for table in TABLES:
        entry = result["tables"][table]
        assert entry["held_out"]["worst_ratio"] < 0.5
        assert entry["space"] in ("bound", "log")
        assert entry["process"]["noise"] >= process.noise_bound(entry["space"], 0.01)


def test_a_fit_file_entry_reads_back_to_the_same_tables(bent_fit):
    rows, result = bent_fit
    again = json.loads(json.dumps(result))
    slew, load = np.array([0.033, 1.2]), np.array([0.3, 0.0011])
    for table in TABLES:
        model = predictor(again["tables"][table])
        assert model(slew, load) == pytest.approx(bent(slew, load), abs=0.002)


@pytest.mark.parametrize("change, message", [
    (lambda e: e.pop("process"), "has no process"),
    (lambda e: e["process"].update(alpha="garbled"), "garbled"),
    (lambda e: e.update(space="ns"), "unknown"),
])
def test_a_garbled_or_missing_process_entry_fails_the_lib_with_its_table(bent_fit, change,
                                                                         message):
    result = copy.deepcopy(bent_fit[1])
    change(result["tables"]["fall_transition"])
    with pytest.raises(ValueError, match=f"fall_transition: .*{message}"):
        models_of(result)


def test_a_negative_box_corner_on_both_edges_fits_without_a_log_ratio():
    # clkinvkapwr_2 at ss: a delay near -180 ps at the slowest ramp and smallest load
    def delay(slew, load):
        return 0.69 * 5.0 * (load + 0.002) + 0.1 * slew - 0.2 * slew ** 1.5

    rows = rows_from(bent, sobol_points(SLEWS, LOADS),
                     {"cell_rise": delay, "cell_fall": delay})
    corner = next(r for r in rows if r["slew"] == max(SLEWS) and r["load"] == min(LOADS))
    assert corner["cell_rise"] < 0 and corner["cell_fall"] < 0 and corner["role"] == "train"
    result = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, NOISE)
    for table in ("cell_rise", "cell_fall"):
        entry = result["tables"][table]
        assert entry["space"] == "bound"
        assert entry["cross_validated"]["worst_ratio"] == {
            "bound": pytest.approx(entry["cross_validated_worst"])}
        grid = predictor(entry)(*np.meshgrid(SLEWS, LOADS))
        assert np.all(np.isfinite(grid))
        assert math.isfinite(entry["held_out"]["worst_ratio"])


def test_the_space_with_the_smaller_cross_validated_worst_is_chosen(monkeypatch):
    rows = rows_from(bent, sobol_points(SLEWS, LOADS))
    for order in (("bound", "log"), ("log", "bound")):
        scores = {order[0]: 0.3, order[1]: 0.6}
        monkeypatch.setattr("chelm.fit.cross_validate",
                            lambda rows, table, physics, physical, space, correction:
                            scores[space])
        result = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, NOISE)
        assert {e["space"] for e in result["tables"].values()} == {order[0]}


def test_folds_are_fixed_and_cover_every_row_once():
    first, second = folds(33), folds(33)
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert sorted(np.concatenate(first).tolist()) == list(range(33))
    with pytest.raises(ValueError):
        folds(9)


def test_held_out_rows_change_no_fitted_term(bent_fit):
    rows, result = bent_fit
    changed = [dict(r, **{t: r[t] * 1.7 for t in TABLES}) if r["role"] == "held_out" else r
               for r in rows]
    again = fit_arc(changed, {"rise": PHYSICS, "fall": PHYSICS}, NOISE)
    for table in TABLES:
        for key in ("space", "physical", "process", "cross_validated"):
            assert again["tables"][table][key] == result["tables"][table][key], (table, key)
        assert (again["tables"][table]["lecture"]["model"]
                == result["tables"][table]["lecture"]["model"])
    assert len(split(rows)[1]) == 10
