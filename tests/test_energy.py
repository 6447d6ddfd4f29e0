# ----------------------------------------------------------------------------
# test_energy.py  Energy model, its bound, tables and read-back
# ----------------------------------------------------------------------------
import copy
import json
import math

import numpy as np
import pytest

from chelm import fit, process
from chelm.fit import (ENERGY_BOUND, EnergyModel, TwoLayer, energy_share, energy_worst, fit_arc,
                       predictor)
from chelm.library import arc_power
from chelm.points import Point, sobol_points
from chelm.process import ProcessError, bound, residual, restore
from chelm.records import ENERGY_FLOOR_PJ, ENERGY_PERCENT, ENERGY_TABLES, TABLES, read_noise
from chelm.rounds import next_points
from chelm.written import energy_models_of, energy_tables, judge_tables

from energy_rows import add_energy, energy, energy_noise, plane
from test_rounds import LOADS, PHYSICS, SLEWS, noise_of, rows_at

BOTH = {"rise": PHYSICS, "fall": PHYSICS}


def linear(slew, load):
    return 0.005 + 0.01 * np.asarray(slew) + 0.02 * np.asarray(load)


@pytest.fixture(scope="module")
def energy_fit():
    rows = rows_at(sobol_points(SLEWS, LOADS), linear, energy)
    return rows, fit_arc(rows, BOTH, noise_of(0.01))


# ----------------------------------------------------------------------------
# Bound and residual at the energy floor
# ----------------------------------------------------------------------------
def test_the_energy_bound_is_ten_percent_or_a_femtojoule():
    assert (ENERGY_PERCENT, ENERGY_FLOOR_PJ) == (10.0, 0.001)
    assert ENERGY_BOUND == {"percent": 10.0, "floor": 0.001}
    # the knee lies at 0.01 pJ
    assert bound([0.0099], 10.0, 0.001)[0] == pytest.approx(0.001)
    assert bound([0.0101], 10.0, 0.001)[0] == pytest.approx(0.00101)
    assert bound([-0.0101], 10.0, 0.001)[0] == pytest.approx(0.00101)


@pytest.mark.parametrize("measured, physical, expected", [
    # under the knee the floor governs, over it 10% of the measured value
    (0.0099, 0.0089, 1.0), (0.0101, 0.0091, 0.0010 / 0.00101),
    (0.0089, 0.0099, -1.0), (0.0091, 0.0101, -1.0)])
def test_energy_residual_just_either_side_of_the_floor(measured, physical, expected):
    r = residual("bound", [measured], [physical], **ENERGY_BOUND)
    assert r[0] == pytest.approx(expected, rel=1e-9)
    assert restore("bound", r, [physical], **ENERGY_BOUND)[0] == pytest.approx(measured,
                                                                                rel=1e-12)


def test_delay_keeps_its_own_bound_by_default():
    # 0.05 off at 0.5 is two bounds of 5% and one of 10%
    assert residual("bound", [0.5], [0.45])[0] == pytest.approx(2.0)
    assert residual("bound", [0.5], [0.45], **ENERGY_BOUND)[0] == pytest.approx(1.0)
    assert process.residual_limit() == pytest.approx(process.RESIDUAL_LIMIT) == 19.0
    assert process.residual_limit(ENERGY_PERCENT) == pytest.approx(9.5)
    # a physical layer 9.6 energy bounds off names no single value
    with pytest.raises(ProcessError, match="bounds off"):
        residual("bound", [0.1], [0.1 - 9.6 * 0.01], **ENERGY_BOUND)
    assert abs(residual("bound", [0.1], [0.1 - 9.4 * 0.01], **ENERGY_BOUND)[0]) < 9.5


def test_the_energy_noise_bound_is_the_squared_share():
    assert process.noise_bound("bound", 0.05, ENERGY_PERCENT) == pytest.approx(0.0025)
    assert process.noise_bound("log", 0.05, ENERGY_PERCENT) == pytest.approx(0.005 ** 2)


# ----------------------------------------------------------------------------
# Two layers on made-up energy
# ----------------------------------------------------------------------------
def test_the_energy_fit_recovers_a_known_surface(energy_fit):
    rows, result = energy_fit
    slew, load = np.meshgrid(np.geomspace(0.01, 1.5, 9), np.geomspace(0.0005, 0.4, 9))
    for table in ENERGY_TABLES:
        entry = result["energy"][table]
        assert entry["bound"] == ENERGY_BOUND and entry["space"] == "bound"
        assert entry["physical"]["form"] == "bilinear"
        assert entry["held_out"]["worst_ratio"] < 0.5
        assert entry["process"]["noise_lower"] == pytest.approx(
            process.noise_bound("bound", 0.01, ENERGY_PERCENT))
        exact = energy(slew, load, table)
        error = np.abs(predictor(entry)(slew, load) - exact) / bound(exact, 10.0, 0.001)
        assert np.max(error) < 1.0, table
    assert set(energy_worst(result)) == set(ENERGY_TABLES)
    # the timing tables are untouched by the energy
    assert set(result["tables"]) == set(TABLES)


def test_a_wrong_physical_layer_still_passes_after_the_correction(monkeypatch):
    right = EnergyModel.fit

    def wrong(self, slew, load, measured):
        right(self, slew, load, measured)
        # a quarter too low everywhere: two and a half bounds off over the knee
        self.coefficients = self.coefficients * 0.75
        return self

    monkeypatch.setattr(EnergyModel, "fit", wrong)
    rows = rows_at(sobol_points(SLEWS, LOADS), linear, energy)
    result = fit_arc(rows, BOTH, noise_of(0.01))
    held = [r for r in rows if r["role"] == "held_out"]
    for table in ENERGY_TABLES:
        entry = result["energy"][table]
        physical = EnergyModel.from_dict(entry["physical"])
        alone = fit.score(physical.predict(fit.column(held, "slew"), fit.column(held, "load")),
                          fit.column(held, table), ENERGY_PERCENT, ENERGY_FLOOR_PJ)
        assert np.max(alone) > 1.0, table
        assert entry["held_out"]["worst_ratio"] < 1.0, table


def test_held_out_energy_changes_no_fitted_term(energy_fit):
    rows, result = energy_fit
    changed = [dict(r, **{t: r[t] * 1.7 for t in ENERGY_TABLES}) if r["role"] == "held_out"
               else r for r in rows]
    again = fit_arc(changed, BOTH, noise_of(0.01))
    for table in ENERGY_TABLES:
        for key in ("physical", "process", "cross_validated"):
            assert again["energy"][table][key] == result["energy"][table][key]


@pytest.mark.parametrize("noise, message", [
    ({t: {"ns": 0.0, "share": 0.01} for t in TABLES}, "no entry for rise_power"),
    (dict(noise_of(0.01), fall_power={"pj": 0.0}), "fall_power is garbled"),
    (dict(noise_of(0.01), rise_power={"share": -0.1}), "rise_power is garbled"),
    (dict(noise_of(0.01), rise_power={"share": "small"}), "rise_power is garbled"),
    (dict(noise_of(0.01), fall_power={"share": math.nan}), "fall_power is garbled"),
])
def test_a_missing_or_garbled_energy_noise_floor_fails(noise, message):
    rows = rows_at(sobol_points(SLEWS, LOADS), linear)
    with pytest.raises(ValueError, match=message):
        fit_arc(rows, BOTH, noise)


def test_rows_without_energy_fail():
    rows = rows_at(sobol_points(SLEWS, LOADS), linear)
    for row in rows:
        del row["fall_power"]
    with pytest.raises(ValueError, match="no column fall_power"):
        fit_arc(rows, BOTH, noise_of(0.01))


def test_the_noise_record_takes_energy_entries_beside_timing(tmp_path):
    path = tmp_path / "noise.json"
    timing = {t: {"ns": 0.0001, "share": 0.01} for t in TABLES}
    path.write_text(json.dumps({"cell": {"A-Y": dict(timing, **energy_noise(0.02))}}))
    assert read_noise(path)["cell"]["A-Y"]["rise_power"]["share"] == 0.02
    path.write_text(json.dumps({"cell": {"A-Y": dict(timing, rise_power={"value": 0.0})}}))
    with pytest.raises(ValueError, match="garbled"):
        read_noise(path)
    path.write_text(json.dumps({"cell": {"A-Y": dict(timing, hold_power={"share": 0.0})}}))
    with pytest.raises(ValueError, match="garbled"):
        read_noise(path)


# ----------------------------------------------------------------------------
# Fit file entries
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("energy"), "no energy tables"),
    (lambda r: r["energy"].pop("fall_power"), "no entry for fall_power"),
    (lambda r: r["energy"]["rise_power"].pop("bound"), "rise_power: its bound is None"),
    (lambda r: r["energy"]["rise_power"].update(bound={"percent": 5.0, "floor": 0.002}),
     "rise_power: its bound"),
    (lambda r: r["energy"]["fall_power"].pop("process"), "fall_power: .*has no process"),
    (lambda r: r["energy"]["fall_power"]["physical"].update(coefficients=[1.0, 2.0]),
     "fall_power: energy layer terms"),
    (lambda r: r["energy"]["rise_power"]["physical"].update(coefficients=[1.0, "x", 0, 0]),
     "rise_power: energy layer has no list"),
    (lambda r: r["energy"]["rise_power"]["process"].update(alpha=[0.0]), "rise_power: .*garbled"),
])
def test_a_garbled_or_missing_energy_entry_fails_with_its_table(energy_fit, change, message):
    result = copy.deepcopy(energy_fit[1])
    change(result)
    with pytest.raises(ValueError, match=message):
        energy_models_of(result)


def test_an_energy_entry_reads_back_from_its_file(energy_fit):
    result = json.loads(json.dumps(energy_fit[1]))
    models = energy_models_of(result)
    slew, load = np.array([0.033, 1.2]), np.array([0.3, 0.0011])
    for table, model in zip(ENERGY_TABLES, models):
        assert model(slew, load) == pytest.approx(
            TwoLayer(energy_fit[1]["energy"][table]).predict(slew, load), rel=1e-12)


# ----------------------------------------------------------------------------
# Write rule
# ----------------------------------------------------------------------------
ARC = {"related_pin": "A", "pin": "Y", "when": "", "timing_sense": "negative_unate"}


def written_group(result, rows, pg_pin=None):
    timing = {"index_1": SLEWS, "index_2": LOADS}
    return arc_power(ARC, dict(result, cell="cell", arc="A-Y"), timing, rows,
                     energy_models_of(result), pg_pin)


def test_an_energy_group_within_its_bound_is_written_on_the_timing_grid():
    rows = rows_at(sobol_points(SLEWS, LOADS), linear, plane)
    result = fit_arc(rows, BOTH, noise_of(0.01))
    group, missed = written_group(result, rows, "KAPWR")
    assert missed is None
    assert (group["index_1"], group["index_2"]) == (SLEWS, LOADS)
    assert group["related_pin"] == "A" and group["related_pg_pin"] == "KAPWR"
    assert np.array(group["rise_power"]) == pytest.approx(plane(*np.meshgrid(
        SLEWS, LOADS, indexing="ij")), rel=1e-3)
    assert "related_pg_pin" not in written_group(result, rows)[0]


@pytest.mark.parametrize("share, written", [(0.95, True), (1.05, False)])
def test_an_energy_group_just_either_side_of_its_bound(share, written):
    """A held-out point moved off the plane by share of its energy bound; the model never
    sees it, so the written table misses it by that share."""
    rows = rows_at(sobol_points(SLEWS, LOADS), linear, plane)
    result = fit_arc(rows, BOTH, noise_of(0.01))
    index = next(k for k, r in enumerate(rows) if r["role"] == "held_out")
    moved = [dict(r) for r in rows]
    # the fall energy stays under the 0.01 pJ knee, so the bound is the floor
    assert moved[index]["fall_power"] < 0.01
    moved[index]["fall_power"] -= share * ENERGY_FLOOR_PJ
    group, missed = written_group(result, moved)
    if written:
        assert missed is None and group["judged"]["worst_ratio"] < 1.0
    else:
        assert group is None
        assert missed["group"] == "internal_power" and missed["table"] == "fall_power"
        assert missed["worst_ratio"] > 1.0 and missed["worst_fj"] > 0


@pytest.mark.parametrize("worse, other", [("rise_power", "fall_power"),
                                          ("fall_power", "rise_power")])
def test_the_written_energy_worst_is_the_greater_table_in_either_order(worse, other):
    rows = rows_at(sobol_points(SLEWS, LOADS), linear, plane)
    tables = energy_tables(SLEWS, LOADS, [lambda s, c, t=t: plane(s, c, t)
                                          for t in ENERGY_TABLES])
    # a held-out point under the knee of both tables, where the bound is the floor
    held = [dict(r) for r in rows if r["role"] == "held_out"
            and max(r[t] for t in ENERGY_TABLES) < 0.009][:1]
    assert held
    held[0][worse] += 0.8 * 0.001
    held[0][other] += 0.3 * 0.001
    found = judge_tables(SLEWS, LOADS, tables, held, ENERGY_TABLES)
    assert found["table"] == worse
    assert found["worst_ratio"] == pytest.approx(0.8, rel=1e-6)


# ----------------------------------------------------------------------------
# Rounds
# ----------------------------------------------------------------------------
def energy_bump(slew, load, table="rise_power"):
    """A plane with a 40% hump at (0.3 ns, 0.0875 pF) in the rise energy alone."""
    base = plane(slew, load, table)
    if table != "rise_power":
        return base
    spread = np.log(np.asarray(slew) / 0.3) ** 2 + np.log(np.asarray(load) / 0.0875) ** 2
    return base * (1.0 + 0.4 * np.exp(-spread / (2 * 0.6 ** 2)))


def test_an_energy_bump_alone_draws_the_first_round_point():
    from test_rounds import bump_rows, steps_from_bump
    rows = add_energy(bump_rows("none"), energy_bump)
    _, record, _ = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 0)
    assert record["decision"] == "round"
    assert steps_from_bump(tuple(record["points"][0])) <= 0.25, record["points"][0]


def test_a_judge_off_in_energy_alone_is_scored_on_the_energy_bound():
    from chelm.rounds import score_judges
    from test_judges import written
    judge = {"slew": 0.6, "load": 0.05, "stratum": "largest slew row"}
    row = dict(rows_at([Point(0.6, 0.05, "train", 1)], linear)[0])
    row["rise_power"] += 0.7 * float(bound([row["rise_power"]], 10.0, 0.001)[0])
    found = score_judges([judge], [row], 1, written(linear), SLEWS, LOADS)
    assert found[0]["table"] == "rise_power"
    assert found[0]["share"] == pytest.approx(0.7, rel=0.1)


def test_energy_share_reads_the_share_alone():
    assert energy_share({"rise_power": {"pj": 0.0001, "share": 0.03}}, "rise_power") == 0.03
    assert energy_share({"rise_power": {"value": 1.0, "share": 0}}, "rise_power") == 0.0
