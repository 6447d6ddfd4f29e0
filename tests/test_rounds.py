# ----------------------------------------------------------------------------
# test_rounds.py  Round chooser, stop rule and held-out isolation
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chelm import rounds
from chelm.fit import TABLES, fit_arc
from chelm.process import Process, inputs
from chelm.rounds import (ROUND_POINTS, candidates, choose, next_points, position, state,
                          stops)
from chelm.points import Point, sobol_points
from chelm.records import transient_count

SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.2, 0.4]
PHYSICS = {"resistance": 5.0, "self_load": 0.002, "stage_tau": 0.0}


def bumped(slew, load, noise=0.0, seed=0):
    """The lecture's form with a broad 3 ps bump that the physical layer cannot follow."""
    tau = 5.0 * (load + 0.002)
    bump = np.exp(-((np.log(slew / 0.1)) ** 2 + (np.log(load / 0.01)) ** 2) / 4.5)
    value = 0.69 * tau + 0.25 * slew + 0.003 * bump
    if noise:
        rng = np.random.default_rng(seed + int(1e6 * slew) + int(1e9 * load))
        value = value + noise * max(0.05 * abs(value), 0.002) * rng.uniform(-1.0, 1.0)
    return float(value)


def rows_at(points, function=bumped):
    return [{"slew": p.slew, "load": p.load, "role": p.role, "round": p.round,
             **{t: function(p.slew, p.load) for t in TABLES}} for p in points]


def noise_of(share):
    return {t: {"ns": 0.0, "share": share} for t in TABLES}


# ----------------------------------------------------------------------------
# Candidates and the chooser
# ----------------------------------------------------------------------------
def test_candidates_are_the_grid_its_midpoints_and_the_refined_rows():
    plain = candidates(SLEWS, LOADS)
    assert len(plain) == 9 * 9
    refined = candidates(SLEWS, LOADS, SLEWS + [1.0], LOADS)
    assert len(refined) == len(plain) + len(LOADS)
    assert (1.0, 0.4) in refined and (1.0, 0.4) not in plain


def test_position_counts_grid_steps_and_refuses_points_outside():
    assert position(0.01, SLEWS) == 0.0
    assert position(0.03, SLEWS) == pytest.approx(0.5)
    assert position(1.5, SLEWS) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        position(1.6, SLEWS)


def holes_process(big, small):
    """A process trained on the 9 by 9 candidates less two holes: a large one around
    big and a small one around small, both given as (slew index, load index)."""
    points = candidates(SLEWS, LOADS)
    places = [(position(s, SLEWS), position(c, LOADS)) for s, c in points]
    kept = [p for p, (i, j) in zip(points, places)
            if max(abs(i - big[0]), abs(j - big[1])) > 1.0
            and max(abs(i - small[0]), abs(j - small[1])) > 0.5]
    x = inputs([p[0] for p in kept], [p[1] for p in kept])
    process = Process(1.0, [0.7, 0.7], 1e-6, 1e-6, x, np.zeros(len(kept)))
    ratios = process.latent_std(inputs([p[0] for p in points], [p[1] for p in points]))
    return points, places, ratios


@pytest.mark.parametrize("big, small", [((1, 1), (3, 3)), ((3, 3), (1, 1))])
def test_the_larger_hole_is_chosen_first_and_the_smaller_one_too(big, small):
    points, places, ratios = holes_process(big, small)
    chosen = choose(points, ratios, SLEWS, LOADS)
    assert len(chosen) == ROUND_POINTS

    def near(k, centre, reach):
        return max(abs(places[k][0] - centre[0]), abs(places[k][1] - centre[1])) <= reach

    assert near(chosen[0], big, 1.0)
    assert any(near(k, small, 0.5) for k in chosen)
    for a in chosen:
        for b in chosen:
            if a != b:
                assert max(abs(places[a][0] - places[b][0]),
                           abs(places[a][1] - places[b][1])) >= 1.0


@pytest.mark.parametrize("order", [(0.9, 0.5), (0.5, 0.9)])
def test_the_greater_ratio_of_two_close_points_wins_in_either_order(order):
    points = [(0.01, 0.0005), (0.03, 0.0005)]
    chosen = choose(points, list(order), SLEWS, LOADS)
    assert chosen == [int(np.argmax(order))]


def test_the_chooser_refuses_garbled_ratios():
    with pytest.raises(ValueError):
        choose([(0.01, 0.0005)], [np.nan], SLEWS, LOADS)
    with pytest.raises(ValueError):
        choose([(0.01, 0.0005)], [0.1, 0.2], SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Stop rule and round limit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, validated, stopped", [
    (0.2499, 0.3, True), (0.2501, 0.3, False), (0.25, 0.5, True),
    (0.1, 0.4999, True), (0.1, 0.5001, False), (0.2501, 0.5001, False)])
def test_stop_ratio_and_cross_validated_worst_just_either_side(ratio, validated, stopped):
    assert stops(ratio, validated) is stopped


def fake_state(ratio, validated):
    def found(result, slews, loads):
        points = candidates(slews, loads)
        return {"points": points, "ratios": np.full(len(points), ratio),
                "stop_ratio": ratio, "cross_validated_worst": validated, "refined": True}
    return found


@pytest.fixture
def start_rows():
    return rows_at(sobol_points(SLEWS, LOADS))


@pytest.mark.parametrize("done, limit, decision", [
    (2, 3, "round"), (3, 3, "round limit"), (0, 1, "round"), (1, 1, "round limit"),
    (0, 0, "round limit")])
def test_round_limit_just_reached_and_just_not(monkeypatch, start_rows, done, limit, decision):
    monkeypatch.setattr(rounds, "state", fake_state(0.9, 0.9))
    points, record = next_points(start_rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01),
                                 SLEWS, LOADS, done, limit)
    assert record["decision"] == decision
    assert len(points) == (ROUND_POINTS if decision == "round" else 0)


@pytest.mark.parametrize("ratio, decision", [(0.2499, "stop"), (0.2501, "round")])
def test_stop_ratio_just_either_side_decides_the_round(monkeypatch, start_rows, ratio,
                                                        decision):
    monkeypatch.setattr(rounds, "state", fake_state(ratio, 0.3))
    points, record = next_points(start_rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01),
                                 SLEWS, LOADS, 0)
    assert record["decision"] == decision and record["stop_ratio"] == ratio


# ----------------------------------------------------------------------------
# Whole rounds on a synthetic arc
# ----------------------------------------------------------------------------
def run_rounds(rows, function, share, limit=rounds.ROUNDS):
    """The rounds as chelm sample runs them, with function standing in for ngspice."""
    rows, records = list(rows), []
    for done in range(limit + 1):
        points, record = next_points(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(share),
                                     SLEWS, LOADS, done, limit)
        records.append(record)
        if not points:
            break
        rows += rows_at([Point(s, c, "train", done + 1) for s, c in points], function)
    return rows, records


def test_held_out_values_change_no_choice_of_any_round():
    start = sobol_points(SLEWS, LOADS)
    rows, records = run_rounds(rows_at(start), bumped, 0.01, limit=2)
    changed = [dict(r, **{t: r[t] * 1.8 for t in TABLES}) if r["role"] == "held_out" else r
               for r in rows_at(start)]
    again_rows, again = run_rounds(changed, bumped, 0.01, limit=2)
    assert [r.get("points") for r in again] == [r.get("points") for r in records]
    assert [r["decision"] for r in again] == [r["decision"] for r in records]
    first = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01))
    second = fit_arc(again_rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01))
    for table in TABLES:
        for key in ("space", "physical", "process"):
            assert first["tables"][table][key] == second["tables"][table][key], (table, key)
    assert first["held_out_worst_ratio"] != second["held_out_worst_ratio"]


def test_rounds_stop_on_a_noisy_table():
    # values spread over 0.26 of the bound, so the noise term's deviation is 0.26 at
    # least: the deviation scikit-learn predicts, noise included, never falls under
    # 0.25, while the latent deviation does
    def noisy(slew, load):
        return bumped(slew, load, noise=0.13)

    rows, records = run_rounds(rows_at(sobol_points(SLEWS, LOADS), noisy), noisy, 0.26)
    assert records[-1]["decision"] == "stop", records
    result = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.26))
    found = state(result, SLEWS, LOADS)
    assert found["stop_ratio"] <= rounds.STOP_RATIO
    bound_space = [t for t in TABLES if result["tables"][t]["space"] == "bound"]
    assert bound_space
    for table in bound_space:
        noise = result["tables"][table]["process"]["noise"]
        assert np.sqrt(noise) >= 0.26 * (1 - 1e-9)


def test_transients_count_start_rounds_and_held_out_apart():
    points = sobol_points(SLEWS, LOADS, count=40)
    rows = rows_at(points) + rows_at([Point(0.3, 0.1, "train", 1), Point(0.4, 0.2, "train", 2)])
    rows.append(dict(rows[0], role="regression"))
    count = transient_count(rows)
    # --n 40 is the starting sample with its ten held-out points; rounds add to it
    # the noise floor runs two points once more at the finer step, two copies each
    assert count == {"start": 60, "rounds": 4, "held_out": 20, "regression": 2, "noise": 4,
                     "total": 90}


# ----------------------------------------------------------------------------
# Round sessions (review findings M9 and K12)
# ----------------------------------------------------------------------------
def test_a_round_point_runs_at_its_own_stop_and_the_start_step(tmp_path):
    """A round point reads the lines it would read among the start points, so it runs
    at the start step and to the stop of its own window, not to that of slower
    points."""
    from pathlib import Path

    from chelm.discover import discover
    from chelm.kit import Kit, KitLiberty
    from chelm.spice.arc import STEPS, Job, arc_plan

    cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    liberty = KitLiberty(kit.liberty("tt_025C_1v80"))
    terms = {"inner_tau": 0.01, "output_tau": 0.01, "resistance": 5.0}
    arc = data["arcs"][0]
    slews, loads = liberty.grids(cell, arc["related_pin"], "X")
    middle = Point(slews[3], loads[0], "train", 1)
    start_points = sobol_points(slews, loads) + [Point(slews[3], loads[0], "train")]

    def plan(name, points, kind):
        job = Job(arc, points, {"rise": terms, "fall": terms})
        return arc_plan(name, cell, Path(data["netlist"]), job, "tt_025C_1v80", kit,
                        liberty.header, [kind] * len(points), [STEPS] * len(points))

    round_run = plan("round1", [middle], "rounds").session.runs[0]
    start = plan("start", start_points, "start").session
    assert round_run.lines == start.runs[-1].lines and round_run.stop == start.runs[-1].stop
    assert round_run.stop < max(run.stop for run in start.runs) / 3
    assert round_run.kind == "rounds" and "(rounds point 0 of round1)" in round_run.about


def test_a_failed_run_in_a_round_names_the_round_and_its_arc(tmp_path, tt_fits):
    import json

    from chelm.discover import discover
    from chelm.kit import Kit
    from chelm.sample import plan_arcs

    cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
    kit = Kit()
    data = discover(cell, tmp_path, kit)
    fits = tmp_path / "tt_025C_1v80" / "fit" / "devices.json"
    fits.parent.mkdir(parents=True)
    fits.write_text(json.dumps(tt_fits))
    planned, _ = plan_arcs([data], "tt_025C_1v80", tmp_path, kit, "round2",
                           lambda *_: [Point(0.1, 0.01, "train", 2)], kind="rounds")
    abouts = sorted(item.plan.session.runs[0].about for item in planned)
    assert abouts == [
        f"{cell} A-X at slew 0.1 ns, load 0.01 pF (rounds point 0 of round2-{cell}-A-X)",
        f"{cell} SLEEP_B-X at slew 0.1 ns, load 0.01 pF (rounds point 0 of "
        f"round2-{cell}-SLEEP_B-X)"]
    assert {item.plan.session.runs[0].kind for item in planned} == {"rounds"}


