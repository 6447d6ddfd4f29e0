# ----------------------------------------------------------------------------
# test_constraints.py  Offset search, copy judgement and one setup search
# ----------------------------------------------------------------------------
import json
import re

import pytest

from chelm.constraints import (Bracket, ConstraintError, ConstraintSearch, Expect,
                               SearchPool, judge, read_constraints, search_constraints,
                               worst_width)
from chelm.discover import discover
from chelm.kit import Kit, KitError, KitLiberty
from chelm.spice import Pool, Progress
from hand_decks import run_deck

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
REFERENCE = 2e-10


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return discover(LATCH, tmp_path_factory.mktemp("latch"), Kit())


# ----------------------------------------------------------------------------
# Bracket on a synthetic pass function
# ----------------------------------------------------------------------------
def search(bracket: Bracket, limit: float, rounds: int, count: int = 8) -> Bracket:
    for _ in range(rounds):
        bracket.take({offset: offset >= limit for offset in bracket.offsets(count)})
    return bracket


@pytest.mark.parametrize("ends", [(-1.0, 1.0), (1.0, -1.0)])
def test_the_search_closes_on_the_limit_from_either_order_of_its_bracket(ends):
    bracket = search(Bracket(ends), 0.123, rounds=4)
    value, resolution = bracket.value()
    assert value >= 0.123 and value - resolution < 0.123
    # the first round spans the ends, then each round splits its bracket in nine
    assert resolution == pytest.approx(2 / 7 / 9 ** 3)
    assert bracket.history[0] == [-1.0, 1.0] and len(bracket.history) == 5


@pytest.mark.parametrize("limit, first", [(-1.7, [-3.0, -1.0]), (1.7, [1.0, 3.0])])
def test_a_bracket_that_all_passes_or_all_fails_moves_outward(limit, first):
    bracket = search(Bracket((-1.0, 1.0)), limit, rounds=1)
    assert bracket.history[1] == pytest.approx(first) and bracket.moves == 1
    value, resolution = search(bracket, limit, rounds=3).value()
    assert value >= limit and value - resolution < limit


def test_a_bracket_moves_outward_a_bounded_number_of_times():
    bracket = Bracket((-1.0, 1.0))
    with pytest.raises(ConstraintError, match="no offset passed after 2 outward moves"):
        search(bracket, 100.0, rounds=3)



@pytest.mark.parametrize("limit, value, resolution", [(-1.0, 0.0, 0.0), (0.0, 0.0, 0.0)])
def test_a_width_that_passes_at_its_floor_is_the_floor(limit, value, resolution):
    # a pulse narrower than the floor does not exist, so the floor is written
    found = search(Bracket((0.0, 2.0), floor=0.0), limit, rounds=4)
    assert found.value() == (value, resolution) and found.moves == 0


def test_a_width_just_over_its_floor_is_searched():
    found = search(Bracket((0.0, 2.0), floor=0.0), 0.001, rounds=4)
    value, resolution = found.value()
    assert value >= 0.001 and value - resolution < 0.001 and resolution > 0


def test_a_search_with_no_limit_has_no_value():
    bracket = search(Bracket((-1.0, 1.0)), -1.5, rounds=1)
    with pytest.raises(ConstraintError, match="without both a failing and a passing"):
        bracket.value()


def test_a_failing_last_offset_moves_the_bracket_up():
    bracket = Bracket((-1.0, 1.0))
    offsets = bracket.offsets(8)
    bracket.take({offset: offset < 0.9 and offset > 0 for offset in offsets})
    assert bracket.history[-1] == [1.0, 3.0]


# ----------------------------------------------------------------------------
# Judgement of one copy
# ----------------------------------------------------------------------------
def copy_values(end, delay=REFERENCE, at=1e-9, high=None, low=None):
    return {"c0_end": end, "c0_max": max(end, 0.0) if high is None else high,
            "c0_min": min(end, 0.0) if low is None else low, "c0_at": at, "c0_delay": delay}


SETUP = Expect("setup", old=0.0, new=VDD, vdd=VDD, late=5e-9)
HOLD = Expect("hold", old=0.0, new=VDD, vdd=VDD, late=5e-9)


@pytest.mark.parametrize("values, passed", [
    (copy_values(VDD), True),
    # no Q edge: the guard step gives the crossing and Q stays at its old level
    (copy_values(0.0, delay=4.9e-9, at=5.0005e-9), False),
    # resolves after the stop: Q is on its way at the reading
    (copy_values(0.7, delay=4.9e-9, at=5.0005e-9), False),
    (copy_values(VDD, delay=REFERENCE * 1.0999), True),
    (copy_values(VDD, delay=REFERENCE * 1.1001), False),
    (copy_values(VDD, delay=REFERENCE * 0.9001), True),
    (copy_values(VDD, delay=REFERENCE * 0.8999), False),
    # the delay is right but the stored value is not
    (copy_values(VDD * 0.89), False),
    (copy_values(VDD * 0.91), True),
    (copy_values(VDD, at=5.0e-9), False),
])
def test_setup_copy(values, passed):
    assert judge(SETUP, values, "c0", REFERENCE, "copy") is passed


@pytest.mark.parametrize("old, high, low, end, passed", [
    (0.0, 0.1801, 0.0, 0.0, False),
    (0.0, 0.1799, 0.0, 0.0, True),
    (0.0, 0.0, -0.1801, 0.0, False),
    (VDD, VDD, VDD - 0.1801, VDD, False),
    (VDD, VDD, VDD - 0.1799, VDD, True),
    (0.0, 0.1, 0.0, 0.1801, False),
])
def test_hold_copy_glitch_just_either_side_of_a_tenth(old, high, low, end, passed):
    expect = Expect("hold", old=old, new=VDD - old, vdd=VDD, late=5e-9)
    values = copy_values(end, high=high, low=low)
    assert judge(expect, values, "c0", None, "copy") is passed


@pytest.mark.parametrize("change", [
    {"c0_end": None}, {"c0_delay": float("nan")}, {"c0_at": "late"}, {"c0_max": True},
])
def test_missing_or_garbled_measures_fail(change):
    values = copy_values(VDD)
    values.update(change)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ConstraintError, match="copy: measure c0_"):
        judge(SETUP, values, "c0", REFERENCE, "copy")


@pytest.mark.parametrize("reference", [None, 0.0, float("nan")])
def test_a_missing_reference_delay_fails(reference):
    with pytest.raises(ConstraintError, match="no reference delay"):
        judge(SETUP, copy_values(VDD), "c0", reference, "copy")


@pytest.mark.parametrize("widths", [{"rise": 0.12, "fall": 0.17}, {"fall": 0.17, "rise": 0.12},
                                    {"rise": 0.17, "fall": 0.12}])
def test_the_wider_pulse_of_the_two_data_levels_is_written(widths):
    assert worst_width(widths)[1] == 0.17
    with pytest.raises(ConstraintError, match="both data levels"):
        worst_width({"rise": 0.12})


# ----------------------------------------------------------------------------
# Rounds of a cell on made-up results
# ----------------------------------------------------------------------------
def made_up(search_state: ConstraintSearch, limits: dict) -> dict:
    """Results of a round whose copies pass at or above the limit of their search."""
    results = {}
    for session in search_state.sessions():
        for run in session.runs:
            read = search_state.reads[run.name]
            expect, limit = read["expect"], limits[(read["search"].kind, read["search"].edge)]
            values = {}
            for index, offset in zip(search_state._indices(), read["offsets"]):
                good = index == "r" or offset >= limit
                if expect.kind == "hold":
                    end = expect.old if good else expect.new
                else:
                    end = expect.new if good else expect.old
                values.update({f"c{index}_end": end, f"c{index}_max": max(end, expect.old),
                               f"c{index}_min": min(end, expect.old),
                               f"c{index}_at": 1e-9 if good else expect.late + 1e-12,
                               f"c{index}_delay": REFERENCE if good else 4e-9})
            results[run.name] = {"values": values}
    return results


LIMITS = {("setup", "rise"): -0.06, ("setup", "fall"): 0.23, ("hold", "rise"): 0.08,
          ("hold", "fall"): -0.19, ("pulse", "rise"): 0.12, ("pulse", "fall"): 0.16}


def test_rounds_end_at_their_limit_and_the_record_reads_back(latch, tmp_path):
    only = {("setup", 1, 1), ("hold", 1, 1), ("pulse", 1, None)}
    state = ConstraintSearch(latch, CORNER, Kit(), jobs=2, only=only, rounds=3)
    assert len(state.sessions()) == 2
    # the pulse copies start closed and are preset; setup and hold copies start open
    for session in state.sessions():
        pulse = all(run.about.split(" ")[1] == "min_pulse_width" for run in session.runs)
        assert all(run.about.split(" ")[1] in ("setup_falling", "hold_falling") or pulse
                   for run in session.runs)
        assert ("bpreset" in session.circuit) == pulse, session.name
    with pytest.raises(ConstraintError, match="has run 0 of 3 rounds"):
        state.result()
    for _ in range(3):
        state.take(made_up(state, LIMITS))
    assert state.done and state.sessions() == []

    record = state.result()
    groups = {group["timing_type"]: group for group in record["constraints"]}
    setup = groups["setup_falling"]
    assert setup["index_1"] == [0.01, 0.5, 1.5] and setup["index_2"] == [0.01, 0.5, 1.5]
    assert setup["rise_constraint"][1][1] == pytest.approx(-0.06, abs=setup["resolution"])
    assert setup["fall_constraint"][1][1] == pytest.approx(0.23, abs=setup["resolution"])
    assert setup["rise_constraint"][0][0] is None
    pulse = groups["min_pulse_width"]
    assert pulse["rise_constraint"][1] == pytest.approx(0.16, abs=pulse["resolution"])
    assert all(point["reference_delay"] == REFERENCE * 1e9 for point in pulse["points"])


def test_a_failing_reference_copy_is_an_error_naming_it(latch):
    state = ConstraintSearch(latch, CORNER, Kit(), only={("setup", 1, 1)}, rounds=1)
    results = made_up(state, LIMITS)
    for result in results.values():
        result["values"]["cr_end"] = 0.0
    with pytest.raises(ConstraintError, match="data rise.*reference copy at .* fails its own"):
        state.take(results)


def full_record(latch):
    state = ConstraintSearch(latch, CORNER, Kit(), rounds=2)
    while not state.done:
        state.take(made_up(state, LIMITS))
    return state.result()


@pytest.mark.parametrize("damage, message", [
    (None, "is missing"),
    ("{not json", "is garbled"),
    ({"constraints": []}, "holds no constraints"),
    (lambda r: r["constraints"][0].pop("index_2"), "has no index_2"),
    (lambda r: r["constraints"][0]["rise_constraint"][2].pop(), "does not match its indices"),
    (lambda r: r["constraints"][1]["fall_constraint"][0].__setitem__(0, "x"), r"\[0\]\[0\] is"),
    (lambda r: r["constraints"][2]["rise_constraint"].pop(), "does not match index_1"),
    (lambda r: r["constraints"][2]["rise_constraint"].__setitem__(1, None), r"\[1\] is None"),
    (lambda r: r.pop("partial"), "whether it is partial"),
])
def test_a_missing_or_garbled_record_fails(latch, tmp_path, damage, message):
    path = tmp_path / "record.json"
    record = full_record(latch)
    if isinstance(damage, str):
        path.write_text(damage)
    elif isinstance(damage, dict):
        path.write_text(json.dumps(damage))
    elif damage is not None:
        damage(record)
        path.write_text(json.dumps(record))
    with pytest.raises(ConstraintError, match=message):
        read_constraints(path)


def test_the_kit_grid_of_each_constraint():
    liberty = KitLiberty(Kit().liberty("ss_100C_1v60"))
    assert liberty.constraint_grid(LATCH, "D", "SLEEP_B", "hold_falling") == \
        ([0.01, 2.5, 5.0], [0.01, 2.5, 5.0])
    assert liberty.constraint_grid(LATCH, "SLEEP_B", "SLEEP_B", "min_pulse_width") == \
        ([0.01, 2.5, 5.0], None)
    with pytest.raises(KitError, match="no setup_rising table"):
        liberty.constraint_grid(LATCH, "D", "SLEEP_B", "setup_rising")


# ----------------------------------------------------------------------------
# One setup search against direct runs
# ----------------------------------------------------------------------------
DIRECT = """* direct setup check
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option gmin=1e-15 reltol=1e-5
vpower vdd 0 1.8
vd d 0 pwl(0 {d0} {d_a} {d0} {d_b} {d1})
ve e 0 pwl(0 1.8 {e_a} 1.8 {e_b} 0)
x1 d e 0 0 vdd vdd q {cell}
cq q 0 {load}p
.tran 9.876543e-12 {stop} 0 9.876543e-12
.meas tran final find v(q) at={read}
.meas tran delay trig v(d) val=0.9 {edge}=1 targ v(q) val=0.9 {edge}=1
.end
"""


def direct_setup(tmp_path, netlist, edge, lead, enable, data, load):
    """Final Q and delay in ns of one copy whose data edge leads the closing enable
    edge by lead ns; None for a delay that ngspice could not measure."""
    enable_ramp, data_ramp = enable / 0.6, data / 0.6
    closing = 0.1 + max(enable_ramp / 2, lead + data_ramp / 2)
    start = closing - lead - data_ramp / 2
    read = closing + max(enable_ramp / 2, data_ramp / 2 - lead) + 1.5
    d0, d1 = (0, 1.8) if edge == "rise" else (1.8, 0)
    (tmp_path / "direct.sp").write_text(DIRECT.format(
        models=Kit().models, netlist=netlist, d0=d0, d1=d1, d_a=f"{start}n",
        d_b=f"{start + data_ramp}n", e_a=f"{closing - enable_ramp / 2}n",
        e_b=f"{closing + enable_ramp / 2}n", cell=LATCH, load=load, stop=f"{read + 0.05}n",
        read=f"{read}n", edge=edge))
    log = run_deck(tmp_path, "direct.sp").stdout
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", log, re.M)}
    assert "final" in found, log[-2000:]
    return found["final"], found["delay"] * 1e9 if "delay" in found else None


def test_a_setup_search_agrees_with_direct_runs_at_and_short_of_its_offset(latch, tmp_path):
    kit = Kit()
    netlist = latch["netlist"]
    build = tmp_path / "build"
    (build / "netlists").mkdir(parents=True)
    copy = build / "netlists" / f"{LATCH}.spice"
    copy.write_text(open(netlist).read())
    data = dict(latch, netlist=str(copy))
    pool = Pool(build, kit, CORNER, jobs=2, progress=Progress(open("/dev/null", "w")))
    path = search_constraints(data, CORNER, build, kit, pool, only={("setup", 1, 1)})
    with pytest.raises(ConstraintError, match="holds some points only"):
        read_constraints(path, LATCH)
    record = read_constraints(path, LATCH, complete=False)
    setup = record["constraints"][0]
    assert setup["timing_type"] == "setup_falling" and setup["resolution"] < 0.002

    for point in setup["points"]:
        value, reference = point["value"], point["reference_delay"]
        enable, data_slew = point["related_slew"], point["constrained_slew"]
        new = VDD if point["edge"] == "rise" else 0.0
        final, delay = direct_setup(tmp_path, copy, point["edge"], value, enable, data_slew,
                                    record["load"])
        assert abs(final - new) <= 0.1 * VDD and abs(delay - reference) <= 0.1 * reference, \
            (point["edge"], value, final, delay, reference)
        short = value - 0.3 * abs(value)
        final, delay = direct_setup(tmp_path, copy, point["edge"], short, enable, data_slew,
                                    record["load"])
        assert abs(final - new) > 0.1 * VDD or delay is None or \
            abs(delay - reference) > 0.1 * reference, (point["edge"], short, final, delay)


# ----------------------------------------------------------------------------
# Searches riding on the sample's pool
# ----------------------------------------------------------------------------
class _Session:
    def __init__(self, name, runs):
        self.name = name
        self.runs = [type("R", (), {"name": run})() for run in runs]


class _Search:
    """Two rounds of one run each; records what each round read."""
    def __init__(self, cell):
        self.cell, self.corner, self.round, self.read = cell, {"name": "tt_025C_1v80"}, 0, []
        self.rounds = 2

    @property
    def done(self):
        return self.round >= self.rounds

    def sessions(self):
        return [_Session(f"{self.cell}_r{self.round}", [f"{self.cell}:r{self.round}"])]

    def take(self, results):
        self.read.append(results[f"{self.cell}:r{self.round}"])
        self.round += 1

    def result(self):
        return {"cell": self.cell, "read": self.read}


class _Pool:
    jobs = 2

    def __init__(self):
        self.calls = []

    def tally(self):
        return {}

    def run(self, sessions):
        self.calls.append([session.name for session in sessions])
        return {run.name: run.name for session in sessions for run in session.runs}


def test_searches_ride_along_and_finish(tmp_path):
    pool = _Pool()
    searches = [_Search("latch_a"), _Search("latch_b")]
    riding = SearchPool(pool, searches)
    own = riding.run([_Session("arcs", ["arc:0", "arc:1"])])
    assert own == {"arc:0": "arc:0", "arc:1": "arc:1"}
    assert pool.calls == [["arcs", "latch_a_r0", "latch_b_r0"]]
    paths = riding.finish(tmp_path)
    assert pool.calls[1:] == [["latch_a_r1", "latch_b_r1"]]
    assert [json.loads(p.read_text())["read"] for p in paths] == [
        ["latch_a:r0", "latch_a:r1"], ["latch_b:r0", "latch_b:r1"]]
    riding.run([_Session("more", ["x:0"])])
    assert pool.calls[-1] == ["more"]
