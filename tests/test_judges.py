# ----------------------------------------------------------------------------
# test_judges.py  Judge draw, judge scores and the stop rule of the rounds
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chelm import rounds
from chelm.fit import TABLES, bound, score
from chelm.library import arc_tables
from chelm.rounds import (DEVIATION_POINTS, JUDGES, MIN_ROUNDS, ROUND_POINTS, STOP_JUDGE,
                          STOP_RATIO, candidates, draw_order, lattice, next_points, pick_judges,
                          places, plan_round, score_judges, stops, strata, worst_judge)
from chelm.points import Point, sobol_points
from chelm.records import ENERGY_TABLES, transient_count
from chelm.written import energy_tables
from energy_rows import plane
from test_rounds import LOADS, PHYSICS, SLEWS, bumped, fake_state, noise_of, rows_at, run_rounds

BOTH = {"rise": PHYSICS, "fall": PHYSICS}
SIZE = (2 * len(SLEWS) - 1, 2 * len(LOADS) - 1)


def linear(slew, load):
    """Bilinear in slew and load, so its table reads back exactly; under 40 ps, so the
    bound is the 2 ps floor."""
    return 0.005 + 0.01 * np.asarray(slew) + 0.02 * np.asarray(load)


def written(function, energy=plane):
    """The timing tables of function and the energy tables of energy on its grid."""
    rows, columns, tables = arc_tables(None, SLEWS, LOADS, [function] * len(TABLES))
    tables.update(energy_tables(rows, columns, [lambda s, c, t=t: energy(s, c, t)
                                                for t in ENERGY_TABLES]))
    return rows, columns, tables


def at_share(function, share):
    """Values off function by share of the 2 ps bound."""
    return lambda slew, load: float(function(slew, load)) + share * 0.002


def node_of(slew, load):
    return next(k for k, p in lattice(SLEWS, LOADS).items() if p == (slew, load))


def start_rows(function=bumped):
    return rows_at(sobol_points(SLEWS, LOADS), function)


# ----------------------------------------------------------------------------
# Stop rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("share, ratio, stopped", [
    (0.49, 0.24, True), (0.51, 0.24, False), (0.49, 0.26, False), (0.51, 0.26, False),
    (STOP_JUDGE, STOP_RATIO, True)])
def test_stop_rule_just_either_side_of_each_limit(share, ratio, stopped):
    assert stops(ratio, [0.1, share, 0.2]) is stopped
    assert stops(ratio, [share, 0.1, 0.2]) is stopped


def test_a_round_without_a_scored_judge_never_stops():
    assert not stops(0.01, [])
    assert not stops(0.01, [0.1, None])


@pytest.mark.parametrize("share, ratio, decision", [
    (0.49, 0.24, "stop"), (0.51, 0.24, "round"), (0.49, 0.26, "round")])
def test_judges_just_either_side_decide_the_round(monkeypatch, share, ratio, decision):
    monkeypatch.setattr(rounds, "state", fake_state(0.9, 9.9, written(linear)))
    rows = start_rows(linear)
    points, first, kept = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 0)
    assert first["decision"] == "round" and len(first["judges"]) == JUDGES
    judges = {(j["slew"], j["load"]) for j in first["judges"]}
    # the judges are scored as those of round 2, the first after which an arc may stop
    for s, c in points:
        rows += rows_at([Point(s, c, "train", 2)],
                        at_share(linear, share) if (s, c) in judges else linear)

    monkeypatch.setattr(rounds, "state", fake_state(ratio, 9.9, written(linear)))
    points, record, _ = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 2, 3, kept)
    assert record["decision"] == decision
    assert record["judge_worst"] == pytest.approx(share, rel=1e-6)
    assert [j["share"] for j in record["judged"]] == pytest.approx([share] * JUDGES, rel=1e-6)
    assert len(points) == (0 if decision == "stop" else ROUND_POINTS)


@pytest.mark.parametrize("done, decision", [(MIN_ROUNDS - 1, "round"), (MIN_ROUNDS, "stop")])
def test_no_arc_stops_before_its_least_rounds(monkeypatch, done, decision):
    monkeypatch.setattr(rounds, "state", fake_state(0.1, 9.9, written(linear)))
    rows = start_rows(linear)
    _, first, kept = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 0)
    rows += rows_at([Point(j["slew"], j["load"], "train", done) for j in first["judges"]], linear)
    _, record, _ = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, done, 3, kept)
    assert record["judge_worst"] < 0.01
    assert record["decision"] == decision


def curved(slew, load):
    """Curved along slew only: bilinear reading at slew 1.05 ns lies 0.30 ps (0.15 of the
    bound) over the model, under the 0.4 ps floor at which a row is added."""
    return 0.01 + 0.0015 * np.asarray(slew) ** 2 + 0.0 * np.asarray(load)


@pytest.mark.parametrize("side, decision", [(-1.0, "round"), (1.0, "stop")])
def test_a_judge_is_scored_against_the_table_not_the_model(monkeypatch, side, decision):
    index_1, index_2, tables = written(curved)
    assert 1.05 not in index_1
    judge = {"slew": 1.05, "load": LOADS[0], "stratum": "largest slew, least load block"}
    gap = float(curved(1.05, LOADS[0]) - tables["cell_rise"][3, 0] / 2
                - tables["cell_rise"][4, 0] / 2)
    assert -0.2 * 0.002 < gap < -0.1 * 0.002

    # the model is off by 0.45 of the bound, the table by 0.60 below it and 0.30 above
    measured = float(curved(1.05, LOADS[0])) + side * 0.45 * 0.002
    rows = start_rows(curved) + [dict(rows_at([Point(1.05, LOADS[0], "train", 2)])[0],
                                **{t: measured for t in TABLES})]
    assert score([curved(1.05, LOADS[0])], [measured])[0] == pytest.approx(0.45)
    previous = {"judges": [judge], "written": (index_1, index_2, tables), "refine_error": None,
                "judged": [[1.05, LOADS[0]]]}
    monkeypatch.setattr(rounds, "state", fake_state(0.1, 9.9, written(curved)))
    _, record, _ = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 2, 3, previous)
    expected = abs(-gap - side * 0.45 * 0.002) / 0.002
    assert record["judge_worst"] == pytest.approx(expected, rel=1e-6)
    assert record["decision"] == decision


def test_an_unscored_judge_stops_nothing_and_the_record_says_why(monkeypatch):
    judge = {"slew": 1.05, "load": LOADS[0], "stratum": "largest slew, least load block"}
    rows = start_rows(linear) + rows_at([Point(1.05, LOADS[0], "train", 1)], linear)
    previous = {"judges": [judge], "written": None, "refine_error": "grid reaches 43 by 9",
                "judged": [[1.05, LOADS[0]]]}
    monkeypatch.setattr(rounds, "state", fake_state(0.01, 0.01))
    _, record, _ = next_points(rows, BOTH, noise_of(0.01), SLEWS, LOADS, 1, 3, previous)
    assert record["decision"] == "round" and record["judge_worst"] is None
    assert record["judged"][0]["share"] is None and record["judge_error"] == "grid reaches 43 by 9"


# ----------------------------------------------------------------------------
# Worst judge and scores
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_the_worst_judge_is_the_greater_share_in_either_order(order):
    judged = [{"slew": 0.01, "load": 0.005, "share": order[0], "table": "cell_rise"},
              {"slew": 1.5, "load": 0.005, "share": order[1], "table": "fall_transition"}]
    worst = worst_judge(judged)
    assert worst["share"] == 0.7
    assert worst["table"] == ("fall_transition" if order[1] == 0.7 else "cell_rise")
    assert worst_judge([]) is None and worst_judge(judged + [dict(judged[0], share=None)]) is None


@pytest.mark.parametrize("worst, other", [("cell_fall", "rise_transition"),
                                          ("rise_transition", "cell_fall")])
def test_a_judge_takes_the_worst_of_the_four_tables_in_either_order(worst, other):
    judge = {"slew": 0.6, "load": 0.05, "stratum": "largest slew row"}
    row = dict(rows_at([Point(0.6, 0.05, "train", 1)], linear)[0])
    row[worst] += 0.8 * 0.002
    row[other] += 0.3 * 0.002
    found = score_judges([judge], [row], 1, written(linear), SLEWS, LOADS)
    assert found[0]["table"] == worst and found[0]["share"] == pytest.approx(0.8)


def test_a_judge_without_its_row_or_with_two_fails():
    judge = {"slew": 0.6, "load": 0.05, "stratum": "largest slew row"}
    row = rows_at([Point(0.6, 0.05, "train", 1)], linear)[0]
    with pytest.raises(ValueError, match="has 0 rows"):
        score_judges([judge], [dict(row, round=2)], 1, written(linear), SLEWS, LOADS)
    with pytest.raises(ValueError, match="has 2 rows"):
        score_judges([judge], [row, dict(row)], 1, written(linear), SLEWS, LOADS)
    garbled = dict(row, cell_rise=float("nan"))
    with pytest.raises(ValueError):
        score_judges([judge], [garbled], 1, written(linear), SLEWS, LOADS)


def test_a_round_after_the_first_needs_the_record_of_its_judges():
    with pytest.raises(ValueError, match="without a record of its judges"):
        next_points(start_rows(), BOTH, noise_of(0.01), SLEWS, LOADS, 1, 3, None)


# ----------------------------------------------------------------------------
# Judge draw and strata
# ----------------------------------------------------------------------------
def test_the_draw_is_a_fixed_order_of_every_node():
    order = draw_order(SIZE)
    assert sorted(order) == sorted(lattice(SLEWS, LOADS))
    assert draw_order(SIZE) == order


@pytest.mark.parametrize("number", [1, 2, 3])
def test_every_round_judges_the_four_blocks_the_last_row_and_the_last_column(number):
    found = dict(strata(SIZE, number))
    assert len(found) == JUDGES == 6
    blocks = [nodes for name, nodes in found.items() if name.endswith("block")]
    assert [len(nodes) for nodes in blocks] == [9, 9, 9, 9]
    last = SIZE[0] - 1
    assert found["largest slew row"] == {(last, j) for j in range(3, SIZE[1] - 3)}
    assert found["largest load column"] == {(i, SIZE[1] - 1) for i in range(3, SIZE[0] - 3)}
    judges, skipped = pick_judges(SLEWS, LOADS, number, [])
    assert not skipped
    names = [j["stratum"] for j in judges]
    i, j = node_of(judges[names.index("largest slew row")]["slew"],
                   judges[names.index("largest slew row")]["load"])
    assert i == last and 3 <= j < SIZE[1] - 3
    i, j = node_of(judges[names.index("largest load column")]["slew"],
                   judges[names.index("largest load column")]["load"])
    assert j == SIZE[1] - 1 and 3 <= i < SIZE[0] - 3
    for judge in judges[:4]:
        i, j = node_of(judge["slew"], judge["load"])
        assert (i < 3 or i >= SIZE[0] - 3) and (j < 3 or j >= SIZE[1] - 3)


def test_a_lattice_without_room_for_the_strata_is_refused():
    with pytest.raises(ValueError, match="too small"):
        strata((5, 13), 1)


def test_the_judges_are_the_same_for_the_same_inputs_whatever_the_values():
    rows = start_rows()
    other = rows_at(sobol_points(SLEWS, LOADS), lambda s, c: 3.0 * bumped(s, c) + 0.1)
    found = {"points": candidates(SLEWS, LOADS),
             "ratios": np.linspace(0.1, 0.9, len(candidates(SLEWS, LOADS)))}
    first = plan_round(found, rows, SLEWS, LOADS, 1, [])
    assert plan_round(found, other, SLEWS, LOADS, 1, []) == first
    assert plan_round(found, rows, SLEWS, LOADS, 1, []) == first


def test_the_judges_skip_every_excluded_node_in_draw_order():
    order = draw_order(SIZE)
    nodes = lattice(SLEWS, LOADS)
    block = dict(strata(SIZE, 1))["least slew, largest load block"]
    first, second = [k for k in order if k in block][:2]
    judges, _ = pick_judges(SLEWS, LOADS, 1, [])
    assert (judges[1]["slew"], judges[1]["load"]) == nodes[first]
    # a regression point written to six significant digits still takes its node
    near = tuple(v * (1 + 4e-7) for v in nodes[first])
    judges, _ = pick_judges(SLEWS, LOADS, 1, [near])
    assert (judges[1]["slew"], judges[1]["load"]) == nodes[second]


def test_a_stratum_without_a_free_node_is_skipped_and_the_deviation_keeps_its_points():
    nodes = lattice(SLEWS, LOADS)
    block = dict(strata(SIZE, 1))["largest slew, largest load block"]
    rows = start_rows() + rows_at([Point(*nodes[k], "train", 1) for k in sorted(block)])
    points = candidates(SLEWS, LOADS)
    found = {"points": points, "ratios": np.full(len(points), 0.5)}
    judges, points, skipped = plan_round(found, rows, SLEWS, LOADS, 2, [])
    assert skipped == ["largest slew, largest load block"]
    assert len(judges) == JUDGES - 1 and len(points) == DEVIATION_POINTS


# ----------------------------------------------------------------------------
# What the deviation may choose (review finding K8)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("role", ["regression", "held_out"])
def test_a_regression_or_held_out_node_of_largest_deviation_is_never_chosen(role):
    points = candidates(SLEWS, LOADS)
    target = (0.2, 0.05)
    ratios = np.full(len(points), 0.3)
    ratios[points.index(target)] = 0.9
    found = {"points": points, "ratios": ratios}
    rows = start_rows()
    free_judges, free_points, _ = plan_round(found, rows, SLEWS, LOADS, 1, [])
    assert free_points[0] == target

    marked = rows + [dict(rows_at([Point(*target, role)])[0])]
    judges, chosen, _ = plan_round(found, marked, SLEWS, LOADS, 1, [])
    assert target not in chosen and target not in [(j["slew"], j["load"]) for j in judges]
    assert len(judges) + len(chosen) == ROUND_POINTS


def test_neither_judges_nor_chosen_points_land_on_a_used_node():
    points = candidates(SLEWS, LOADS)
    ratios = np.linspace(0.9, 0.1, len(points))
    rows = start_rows()
    earlier = [[0.6, 0.4], [1.5, 0.2]]
    judges, chosen, _ = plan_round({"points": points, "ratios": ratios}, rows, SLEWS, LOADS, 2,
                                   earlier)
    used = places([(r["slew"], r["load"]) for r in rows] + [tuple(p) for p in earlier],
                  SLEWS, LOADS)
    new = places([(j["slew"], j["load"]) for j in judges] + chosen, SLEWS, LOADS)
    assert len(new) == ROUND_POINTS
    assert len({tuple(p) for p in new.tolist()}) == ROUND_POINTS
    for place in new:
        assert np.min(np.max(np.abs(used - place), axis=1)) > 1e-3


def test_garbled_ratios_are_refused_before_any_choice():
    points = candidates(SLEWS, LOADS)
    ratios = np.full(len(points), 0.3)
    ratios[-1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        plan_round({"points": points, "ratios": ratios}, start_rows(), SLEWS, LOADS, 1, [])
    with pytest.raises(ValueError, match="ratios"):
        plan_round({"points": points, "ratios": ratios[:-1]}, start_rows(), SLEWS, LOADS, 1, [])


# ----------------------------------------------------------------------------
# Whole rounds
# ----------------------------------------------------------------------------
def regression_rows():
    """Two regression points on lattice nodes, one the first drawn node of a block."""
    nodes = lattice(SLEWS, LOADS)
    block = dict(strata(SIZE, 1))["largest slew, least load block"]
    first = next(k for k in draw_order(SIZE) if k in block)
    return rows_at([Point(*nodes[first], "regression"), Point(0.2, 0.05, "regression")])


def test_held_out_and_regression_values_change_no_judge_choice_or_stop():
    rows = start_rows() + regression_rows()
    _, records, _ = run_rounds(rows, bumped, 0.01)
    changed = [dict(r, **{t: r[t] * 1.8 + 0.01 for t in TABLES})
               if r["role"] in ("held_out", "regression") else r for r in rows]
    _, again, _ = run_rounds(changed, bumped, 0.01)
    assert again == records
    regression = {(r["slew"], r["load"]) for r in regression_rows()}
    for record in records:
        taken = {(j["slew"], j["load"]) for j in record["judges"]}
        taken |= {tuple(p) for p in record["points"]}
        assert not taken & regression


def test_judge_values_enter_no_choice_before_they_are_judged():
    def missed(slew, load):
        return bumped(slew, load) + 3.0 * float(bound(bumped(slew, load)))

    rows, records, kept = run_rounds(start_rows(), bumped, 0.01, limit=2)
    _, again, _ = run_rounds(start_rows(), bumped, 0.01, limit=2, judge_function=missed)
    # the round's points were chosen beside its judges, before any was run
    assert again[0] == records[0]
    assert all(j["share"] > 2.0 for j in again[1]["judged"])
    assert again[1]["decision"] == "round"

    # each judge is scored against the tables of the fit without it
    fitted = [r for r in rows if r["round"] == 0]
    before = rounds.state(rounds.fit_arc(fitted, BOTH, noise_of(0.01)), SLEWS, LOADS)
    assert kept[0]["written"][0] == before["written"][0]
    rescored = score_judges(records[0]["judges"], rows, 1, before["written"], SLEWS, LOADS)
    assert [j["share"] for j in rescored] == pytest.approx(
        [j["share"] for j in records[1]["judged"]], rel=1e-12)


def block_of(name):
    """Places (grid steps) that bound a corner block: its lattice nodes are one grid
    step deep from the box corner in each axis."""
    slew_low = name.startswith("least slew")
    load_low = ", least load" in name
    last_slew, last_load = len(SLEWS) - 1, len(LOADS) - 1
    return ((0.0, 1.0) if slew_low else (last_slew - 1.0, last_slew),
            (0.0, 1.0) if load_low else (last_load - 1.0, last_load))


def test_an_arc_whose_corner_block_misses_does_not_stop_while_chosen_points_agree(monkeypatch):
    # the miss of the review's case: 8 of the 9 nodes of one corner block, 1.4 to 4
    # bounds, none at the box corner (a start point) and under 0.05 a grid step and a
    # half away, so no start training point sees it; the deviation is made blind to
    # the block and sure elsewhere, as the review found it at a hidden miss
    name = "largest slew, largest load block"
    (s0, s1), (c0, c1) = block_of(name)
    middle, corner = np.array([(s0 + s1) / 2, (c0 + c1) / 2]), np.array([s1, c1])

    def missing(slew, load):
        value = bumped(slew, load)
        place = places([(slew, load)], SLEWS, LOADS)[0]
        share = (np.exp(-np.sum((place - middle) ** 2) / 0.5)
                 * (1.0 - np.exp(-np.sum((place - corner) ** 2) / 0.1)))
        return value + 4.0 * float(bound(value)) * float(share)

    real_state = rounds.state

    def blind(result, slews, loads):
        found = real_state(result, slews, loads)
        where = places(found["points"], slews, loads)
        inside = ((where[:, 0] >= s0 - 1e-9) & (where[:, 0] <= s1 + 1e-9)
                  & (where[:, 1] >= c0 - 1e-9) & (where[:, 1] <= c1 + 1e-9))
        ratios = np.where(inside, 0.0, found["ratios"])
        return dict(found, ratios=ratios, stop_ratio=0.1)

    monkeypatch.setattr(rounds, "state", blind)
    rows, records, kept = run_rounds(rows_at(sobol_points(SLEWS, LOADS), missing), missing, 0.01)

    first = records[1]
    block_judge = next(j for j in first["judged"] if j["stratum"] == name)
    assert block_judge["share"] > STOP_JUDGE
    assert first["decision"] == "round"

    # the points the deviation chose for round 1 lie outside the block and agree
    chosen = [r for r in rows if r["round"] == 1
              and [r["slew"], r["load"]] in records[0]["points"]]
    assert len(chosen) == DEVIATION_POINTS
    agreed = score_judges([{"slew": r["slew"], "load": r["load"], "stratum": "chosen"}
                           for r in chosen], rows, 1, kept[0]["written"], SLEWS, LOADS)
    assert max(j["share"] for j in agreed) <= STOP_JUDGE

    for record in records[1:]:
        if any(j["stratum"] == name and j["share"] > STOP_JUDGE for j in record["judged"]):
            assert record["decision"] != "stop"


def test_an_arc_at_the_round_limit_runs_at_most_84_round_transients(monkeypatch):
    real_state = rounds.state
    monkeypatch.setattr(rounds, "state",
                        lambda *args: dict(real_state(*args), stop_ratio=0.9))
    rows, records, _ = run_rounds(start_rows(), bumped, 0.01)
    assert [r["decision"] for r in records] == ["round"] * 3 + ["round limit"]
    assert all(len(r["judges"]) == JUDGES - len(r["strata_skipped"])
               and len(r["points"]) == DEVIATION_POINTS for r in records[:3])
    added = sum(len(r["judges"]) + len(r["points"]) for r in records[:3])
    count = transient_count(rows)
    assert count["rounds"] == 2 * added <= 2 * 3 * ROUND_POINTS == 84
    assert count["total"] == count["start"] + count["rounds"] + count["held_out"] + count["noise"]


# ----------------------------------------------------------------------------
# Rounds in chelm sample
# ----------------------------------------------------------------------------
def test_chelm_sample_runs_judges_in_the_round_decks_and_scores_them_next_round(
        monkeypatch, tmp_path):
    from chelm import sample
    from chelm.kit import Kit, KitLiberty

    cell, arc = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", {"related_pin": "A", "pin": "Y"}
    kit = Kit()
    slews, loads = KitLiberty(kit.liberty("tt_025C_1v80")).grids(cell, "A", "Y")
    monkeypatch.setattr(sample, "device_fit", lambda *args: {})
    monkeypatch.setattr(sample, "arc_physics", lambda *args: BOTH)
    decks = []

    def plan_arcs(subset, corner, build, kit, name, points_of, steps, kind=None):
        planned = []
        for data in subset:
            for a in data["arcs"]:
                points = list(points_of(data["cell"], a, slews, loads))
                decks.append((name, [(p.slew, p.load, p.round) for p in points]))
                planned.append(((data["cell"], f"{a['related_pin']}-{a['pin']}"), points))
        return planned, {}

    def run_planned(planned, pool, vdd):
        return {key: rows_at(points) for key, points in planned}, {}

    monkeypatch.setattr(sample, "plan_arcs", plan_arcs)
    monkeypatch.setattr(sample, "run_planned", run_planned)
    rows = {(cell, "A-Y"): rows_at(sobol_points(slews, loads))}
    floor = {cell: {"A-Y": noise_of(0.01)}}
    record = sample.sample_rounds([{"cell": cell, "arcs": [arc]}], "tt_025C_1v80", tmp_path, kit,
                                  None, rows, floor, None, 2)
    entries = record[cell]["A-Y"]
    assert [e["round"] for e in entries] == list(range(len(entries)))
    assert entries[0]["decision"] == "round" and entries[-1]["decision"] != "round"
    assert len(decks) == len(entries) - 1
    for (kind, points), entry, after in zip(decks, entries, entries[1:]):
        number = entry["round"] + 1
        judges = [(j["slew"], j["load"]) for j in entry["judges"]]
        assert kind == f"round{number}" and len(points) == ROUND_POINTS
        assert [(s, c) for s, c, _ in points] == judges + [tuple(p) for p in entry["points"]]
        assert {r for *_, r in points} == {number}
        assert [(j["slew"], j["load"]) for j in after["judged"]] == judges
        assert all(j["share"] is not None for j in after["judged"])
    assert sum(r["round"] > 0 for r in rows[(cell, "A-Y")]) == ROUND_POINTS * len(decks)
