# ----------------------------------------------------------------------------
# test_rounds.py  Round chooser, stop rule and held-out isolation
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chelm import rounds
from chelm.fit import TABLES, TwoLayer, fit_arc
from chelm.process import Process, bound, inputs, noise_bound, restore
from chelm.rounds import DEVIATION_POINTS, ROUND_POINTS, candidates, choose, next_points, position, state
from chelm.points import Point, sobol_points
from chelm.records import transient_count
from energy_rows import add_energy, energy_noise, plane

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


def rows_at(points, function=bumped, energy=plane):
    return add_energy([{"slew": p.slew, "load": p.load, "role": p.role, "round": p.round,
                        **{t: function(p.slew, p.load) for t in TABLES}} for p in points],
                      energy)


def noise_of(share):
    return {**{t: {"ns": 0.0, "share": share} for t in TABLES}, **energy_noise(share)}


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
    assert len(chosen) == DEVIATION_POINTS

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
# Round choice over all four tables
# ----------------------------------------------------------------------------
# where the refined rows (0.2 + 0.4) / 2 ns and (0.05 + 0.125) / 2 pF cross
BUMP = (0.3, 0.0875)


def smooth(slew, load):
    return 0.69 * 5.0 * (load + 0.002) + 0.25 * slew


def hidden_bump(slew, load):
    """60% over the smooth arc at BUMP, with a spread of 0.6 in ln t and ln C."""
    spread = np.log(slew / BUMP[0]) ** 2 + np.log(load / BUMP[1]) ** 2
    return smooth(slew, load) * (1.0 + 0.6 * np.exp(-spread / (2 * 0.6 ** 2)))


def bump_rows(table):
    """A 9 by 9 lattice, even in ln t and ln C, less the points within 1 of BUMP there,
    and two held-out points; only table carries the bump."""
    lattice = [(float(s), float(c)) for s in np.geomspace(min(SLEWS), max(SLEWS), 9)
               for c in np.geomspace(min(LOADS), max(LOADS), 9)]
    kept = [p for p in lattice if np.hypot(np.log(p[0] / BUMP[0]), np.log(p[1] / BUMP[1])) > 1]
    points = ([Point(s, c, "train") for s, c in kept]
              + [Point(0.03, 0.002, "held_out"), Point(0.9, 0.1, "held_out")])
    return add_energy([{"slew": p.slew, "load": p.load, "role": p.role, "round": 0,
                        **{t: float((hidden_bump if t == table else smooth)(p.slew, p.load))
                           for t in TABLES}} for p in points], plane)


def first_round_point(table):
    _, record, _ = next_points(bump_rows(table), {"rise": PHYSICS, "fall": PHYSICS},
                               noise_of(0.01), SLEWS, LOADS, 0)
    assert record["decision"] == "round" and record["points"], record
    # the judges come first; the deviation's first choice follows them
    return tuple(record["points"][0]), record


def steps_from_bump(point):
    return max(abs(position(point[0], SLEWS) - position(BUMP[0], SLEWS)),
               abs(position(point[1], LOADS) - position(BUMP[1], LOADS)))


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_a_bump_in_one_transition_table_alone_draws_the_first_round_point(table):
    first, _ = first_round_point(table)
    assert steps_from_bump(first) <= 0.25, first


def test_the_least_sure_table_sets_the_ratio_of_each_candidate():
    result = fit_arc(bump_rows("rise_transition"), {"rise": PHYSICS, "fall": PHYSICS},
                     noise_of(0.01))
    found = state(result, SLEWS, LOADS)
    slew, load = (np.array([p[k] for p in found["points"]]) for k in (0, 1))
    bumped = TwoLayer(result["tables"]["rise_transition"]).uncertainty(slew, load)
    others = [TwoLayer(result["tables"][t]).uncertainty(slew, load)
              for t in ("cell_rise", "cell_fall", "fall_transition")]
    # the smooth tables are far surer than the bumped one at the bump
    at_bump = int(np.argmax(bumped))
    assert all(other[at_bump] < 0.2 * bumped[at_bump] for other in others)
    assert found["ratios"][at_bump] == pytest.approx(bumped[at_bump], rel=1e-12)
    assert found["stop_ratio"] == pytest.approx(bumped[at_bump], rel=1e-12)
    first, _ = first_round_point("rise_transition")
    assert steps_from_bump(first) <= 0.25, first


def test_a_bump_between_the_kit_rows_is_met_on_the_refined_grid():
    assert BUMP not in candidates(SLEWS, LOADS)
    first, record = first_round_point("rise_transition")
    assert record["refined_candidates"]
    assert first == pytest.approx(BUMP, rel=1e-12)


def test_a_log_space_deviation_counts_in_bound_units():
    rows = bump_rows("rise_transition")
    result = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01))
    entry = result["tables"]["rise_transition"]
    assert entry["space"] == "log"
    first, record = first_round_point("rise_transition")

    # one deviation of ln y, restored to the value it moves and set against the bound
    model = TwoLayer(entry)
    x = inputs([first[0]], [first[1]])
    mean, deviation = model.correction.mean(x), model.correction.latent_std(x)
    physical = model.physical.predict([first[0]], [first[1]])
    value = restore("log", mean, physical)
    moved = (restore("log", mean + deviation, physical) - value) / bound(value)
    assert record["stop_ratio"] == pytest.approx(float(moved[0]), rel=0.02)
    assert record["stop_ratio"] > rounds.STOP_RATIO


# ----------------------------------------------------------------------------
# Round limit
# ----------------------------------------------------------------------------
def fake_state(ratio, validated, written=None):
    def found(result, slews, loads):
        points = candidates(slews, loads)
        return {"points": points, "ratios": np.full(len(points), ratio),
                "stop_ratio": ratio, "cross_validated_worst": validated, "refined": True,
                "written": written, "refine_error": None}
    return found


NO_JUDGES = {"judges": [], "written": None, "refine_error": None, "judged": []}


@pytest.fixture
def start_rows():
    return rows_at(sobol_points(SLEWS, LOADS))


@pytest.mark.parametrize("done, limit, decision", [
    (2, 3, "round"), (3, 3, "round limit"), (0, 1, "round"), (1, 1, "round limit"),
    (0, 0, "round limit")])
def test_round_limit_just_reached_and_just_not(monkeypatch, start_rows, done, limit, decision):
    monkeypatch.setattr(rounds, "state", fake_state(0.9, 0.9))
    points, record, _ = next_points(start_rows, {"rise": PHYSICS, "fall": PHYSICS},
                                    noise_of(0.01), SLEWS, LOADS, done, limit,
                                    NO_JUDGES if done else None)
    assert record["decision"] == decision
    assert len(points) == (ROUND_POINTS if decision == "round" else 0)


# ----------------------------------------------------------------------------
# Whole rounds on a synthetic arc
# ----------------------------------------------------------------------------
def run_rounds(rows, function, share, limit=rounds.ROUNDS, judge_function=None):
    """The rounds as chelm sample runs them, with function standing in for ngspice
    (judge_function at the judges, where given); the rows, the records, and what each
    step kept to score its judges."""
    rows, records, kept = list(rows), [], [None]
    for done in range(limit + 1):
        points, record, step = next_points(rows, {"rise": PHYSICS, "fall": PHYSICS},
                                           noise_of(share), SLEWS, LOADS, done, limit, kept[-1])
        records.append(record)
        kept.append(step)
        if not points:
            break
        judges = {(j["slew"], j["load"]) for j in record["judges"]}
        for s, c in points:
            at = judge_function if judge_function and (s, c) in judges else function
            rows += rows_at([Point(s, c, "train", done + 1)], at)
    return rows, records, kept[1:]


def test_held_out_values_change_no_choice_of_any_round():
    start = sobol_points(SLEWS, LOADS)
    rows, records, _ = run_rounds(rows_at(start), bumped, 0.01, limit=2)
    changed = [dict(r, **{t: r[t] * 1.8 for t in TABLES}) if r["role"] == "held_out" else r
               for r in rows_at(start)]
    again_rows, again, _ = run_rounds(changed, bumped, 0.01, limit=2)
    assert again == records
    first = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01))
    second = fit_arc(again_rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.01))
    for table in TABLES:
        for key in ("space", "physical", "process"):
            assert first["tables"][table][key] == second["tables"][table][key], (table, key)
    assert first["held_out_worst_ratio"] != second["held_out_worst_ratio"]


def test_rounds_stop_on_a_noisy_table():
    # values spread over 0.26 of the bound, so the noise term's deviation is 0.26 at
    # least: the deviation scikit-learn predicts, noise included, never falls under
    # 0.25, while the latent deviation does, and every judge carries the spread
    def noisy(slew, load):
        return bumped(slew, load, noise=0.13)

    rows, records, _ = run_rounds(rows_at(sobol_points(SLEWS, LOADS), noisy), noisy, 0.26)
    assert records[-1]["decision"] == "stop", records
    assert records[-1]["round"] >= 1 and records[-1]["judge_worst"] <= rounds.STOP_JUDGE
    result = fit_arc(rows, {"rise": PHYSICS, "fall": PHYSICS}, noise_of(0.26))
    found = state(result, SLEWS, LOADS)
    assert found["stop_ratio"] <= rounds.STOP_RATIO
    for table in TABLES:
        entry = result["tables"][table]
        assert entry["process"]["noise"] >= noise_bound(entry["space"], 0.26) * (1 - 1e-9)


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


