# ----------------------------------------------------------------------------
# test_enable_arc.py  Latch enable arc: preset copies, columns, direct run
# ----------------------------------------------------------------------------
import copy as copying
import re
from pathlib import Path

import pytest

from chelm.discover import discover
from chelm.elmore import device_resistance, stage_tau
from chelm.kit import Kit, KitLiberty
from chelm.model import arc_physics, net_capacitance
from chelm.netlist import read_subckt
from chelm.points import Point
from chelm.spice import Pool, Progress, SimulationError
from chelm.spice.arc import (NOISE_STEPS, SETTLED, STEPS, ArcPlan, Job, arc_circuit,
                             arc_copies, arc_plan, check_presets, collect, columns, drive,
                             point_run, ramp_seconds, started, supply_ports)
from chelm.spice import arc as arc_module
from chelm.spice.session import Run, Session
from hand_decks import driver_edge, run_deck

CORNER = "tt_025C_1v80"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
UNATE_CELLS = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
               "sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
               "sky130_fd_sc_hd__lpflow_clkbufkapwr_8", LATCH]
CASES = Path(__file__).parent / "cases" / "decks"


def edge(inner, own, resistance):
    return {"stage_tau": inner, "output_tau": own, "resistance": resistance,
            "self_load": 0.001}


def latch_data(tmp_path):
    data = discover(LATCH, tmp_path, Kit())
    enable = next(arc for arc in data["arcs"] if arc["related_pin"] == "SLEEP_B")
    return data, enable


def enable_circuit(tmp_path):
    data, enable = latch_data(tmp_path)
    circuit = arc_circuit(LATCH, Path(data["netlist"]), enable, CORNER, Kit(), data["latch"])
    return data, enable, circuit


# ----------------------------------------------------------------------------
# Unate arcs keep their decks
# ----------------------------------------------------------------------------
def unate_text(build: Path) -> str:
    """The circuit and run lines of every unate arc of the six cells at two points, one
    of them at the noise step, with the model path left out."""
    kit = Kit()
    header = KitLiberty(kit.liberty(CORNER)).header
    terms = drive({"rise": edge(0.02, 0.01, 3.0), "fall": edge(0.01, 0.02, 2.0)})
    points = [Point(0.05, 0.002, "train"), Point(1.5, 0.1, "train")]
    lines = []
    for cell in UNATE_CELLS:
        data = discover(cell, build, kit)
        for arc in data["arcs"]:
            if arc["timing_sense"] == "non_unate":
                continue
            plan = arc_plan("start", cell, Path(data["netlist"]), Job(arc, points, terms),
                            CORNER, kit, header, ["start", "noise"], [STEPS, NOISE_STEPS])
            lines.append(plan.session.circuit.replace(str(kit.models), "MODELS").rstrip("\n"))
            for run in plan.session.runs:
                lines += [f"* run {run.name} stop {run.stop!r} measures "
                          f"{' '.join(run.measures)}"] + run.lines
    return "\n".join(lines) + "\n"


SUPPLY_NODE = re.compile(r"\bsupply[rf]_\w+")
ENERGY_LINE = re.compile(r"^(vsupply\S+ .*|meas tran \w+_(charge|leak_begin)_\w+ .*"
                         r"|meas tran \w+_out_begin .*)$")
ENERGY_MEASURE = re.compile(r" \w+_(charge|leak_begin)_[a-z]+| \w+_out_begin")


def timing_lines(text: str) -> str:
    """A deck's text less its supply sources and energy measures, with every supply node
    read as the shared node vdd of the decks before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("vpower ") or ENERGY_LINE.match(line):
            continue
        if line.startswith("* Supplies and side levels") or line.startswith("* Side levels"):
            line = "* side levels"
        if line.startswith("* run "):
            line = ENERGY_MEASURE.sub("", line)
        lines.append(SUPPLY_NODE.sub("vdd", line))
    return "\n".join(lines) + "\n"


# lines that the length of the input edge sets
EDGE_LINE = re.compile(r"^(vin[rf] |alterparam ramp_end=|\* run |tran |meas tran \w+_end find )")


def test_a_unate_arcs_timing_lines_are_unchanged(tmp_path, monkeypatch):
    """unate_tt.sp.txt was written by the arc decks before preset copies (8f9ca9a),
    before each copy had supply sources of its own and before the driver waveform.
    With the input edge made a straight ramp again, and less those sources and the
    energy measures, every line of the circuit and of each run is the same, so the
    copies, steps, stops and timing measures are those of the decks before. With the
    driver waveform only the lines that the edge's length sets differ."""
    now = unate_text(tmp_path / "driver")
    assert "vsupplyr_vpwr supplyr_vpwr 0 1.8" in now and "vpower" not in now
    before = timing_lines((CASES / "unate_tt.sp.txt").read_text()).splitlines()
    driven = timing_lines(now).splitlines()
    assert len(driven) == len(before)
    moved = [(old, new) for old, new in zip(before, driven) if old != new]
    assert moved and all(EDGE_LINE.match(old) and EDGE_LINE.match(new) for old, new in moved)

    monkeypatch.setattr(arc_module, "input_seconds",
                        lambda slew, header, shape="driver": ramp_seconds(slew, header))
    monkeypatch.setattr(arc_module, "pwl_edge",
                        lambda begin, end, start, stop: f"{round(begin / 1e-13)}e-13 {start:g} "
                                                        f"{{{end}}} {stop:g}")
    ramped = timing_lines(unate_text(tmp_path / "ramp")).splitlines()
    assert ramped == before


def test_unate_copies_keep_their_input_edge_names(tmp_path):
    data = discover("sky130_fd_sc_hd__lpflow_inputiso1p_1", tmp_path, Kit())
    copies = arc_copies(data["arcs"][0])
    assert [(c.index, c.input_edge, c.output_edge, c.stored) for c in copies] == [
        ("r", "rise", "rise", None), ("f", "fall", "fall", None)]
    assert [c.columns("n0", c.path[0]["output_edge"] == "rise") for c in copies] == [
        ("n0_delay_in_rise", "n0_slew_fall"), ("n0_delay_in_fall", "n0_slew_rise")]


# ----------------------------------------------------------------------------
# Preset copies
# ----------------------------------------------------------------------------
def test_the_enable_arc_has_two_copies_preset_to_opposite_values(tmp_path):
    data, enable, circuit = enable_circuit(tmp_path)
    copies = arc_copies(enable, data["latch"])
    assert [(c.index, c.input_edge, c.output_edge, c.stored, c.state) for c in copies] == [
        ("s0", "rise", "rise", 0, {"D": 1}), ("s1", "rise", "fall", 1, {"D": 0})]
    assert [[stage["output"] for stage in c.path] for c in copies] == [
        ["a_27_47#", "a_193_47#", "a_476_47#", "Q"], ["a_27_47#", "a_476_47#", "Q"]]
    presets = re.findall(r"^bpreset.*$", circuit, re.M)
    assert presets == [
        "bpresets0_0 xs0.a_476_47# 0 i = (v(xs0.a_476_47#) - 1.8) * 0.001 * v(preset)",
        "bpresets0_1 xs0.a_629_21# 0 i = (v(xs0.a_629_21#) - 0) * 0.001 * v(preset)",
        "bpresets1_0 xs1.a_476_47# 0 i = (v(xs1.a_476_47#) - 0) * 0.001 * v(preset)",
        "bpresets1_1 xs1.a_629_21# 0 i = (v(xs1.a_629_21#) - 1.8) * 0.001 * v(preset)"]
    assert re.findall(r"^vpreset .*$", circuit, re.M) == ["vpreset preset 0 pwl(0 1 1e-12 1 2e-12 0)"]
    # D high in the copy that stores 0, low in the one that stores 1
    assert re.search(r"^xs0 high ins0 ", circuit, re.M)
    assert re.search(r"^xs1 low ins1 ", circuit, re.M)


def without(circuit: str, pattern: str) -> str:
    changed = re.sub(pattern, "", circuit, flags=re.M)
    assert changed != circuit
    return changed


@pytest.mark.parametrize("pattern, message", [
    (r"^bpresets0_.*$", "copy s0 has no preset of v\\(xs0.a_476_47#\\)"),
    (r"^bpresets1_0 .*$", "copy s1 has no preset of v\\(xs1.a_476_47#\\)"),
    (r"^bpresets1_1 .*$", "copy s1 has no preset of v\\(xs1.a_629_21#\\)"),
    (r"^bpreset.*$", "copy s0 has no preset"),
])
def test_a_deck_whose_preset_is_missing_fails(tmp_path, pattern, message):
    data, enable, circuit = enable_circuit(tmp_path)
    check_presets(circuit, enable, data["latch"], 1.8)
    with pytest.raises(SimulationError, match=message):
        check_presets(without(circuit, pattern), enable, data["latch"], 1.8)


def _levels(circuit, copy, first, second):
    """The circuit with copy's two storage nets preset to first and second volts."""
    for k, level in enumerate((first, second)):
        circuit = re.sub(rf"(?<=^bpreset{copy}_{k} )(\S+) 0 i = \(v\(\S+\) - \S+\)",
                         lambda m: f"{m.group(1)} 0 i = (v({m.group(1)}) - {level})",
                         circuit, flags=re.M)
    return circuit


@pytest.mark.parametrize("first, second, message", [
    ((1.8, 0), (1.8, 0), "copies s0 and s1 are both preset to Q=0"),
    ((0, 1.8), (0, 1.8), "copies s0 and s1 are both preset to Q=1"),
    ((0, 1.8), (1.8, 0), "copy s0 is preset to Q=1, but its state stores Q=0"),
])
def test_a_deck_that_gives_one_stored_value_twice_fails(tmp_path, first, second, message):
    data, enable, circuit = enable_circuit(tmp_path)
    changed = _levels(_levels(circuit, "s0", *first), "s1", *second)
    assert changed != circuit
    with pytest.raises(SimulationError, match=message):
        check_presets(changed, enable, data["latch"], 1.8)


@pytest.mark.parametrize("level, fails", [(1.8 * (1 - SETTLED * 0.99), False),
                                          (1.8 * (1 - SETTLED * 1.01), True)])
def test_a_preset_level_just_past_the_settled_share_fails(tmp_path, level, fails):
    data, enable, circuit = enable_circuit(tmp_path)
    changed = _levels(circuit, "s0", f"{level:.6g}", 0)
    if not fails:
        check_presets(changed, enable, data["latch"], 1.8)
        return
    with pytest.raises(SimulationError, match="copy s0 store no single value of Q"):
        check_presets(changed, enable, data["latch"], 1.8)


PRESET = "bpresetx {node} 0 i = (v({node}) - {level}) * 0.001 * v(preset)\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text + PRESET.format(node="xs0.a_193_47#", level=0), "which no copy stores on"),
    (lambda text: text + PRESET.format(node="xs0.a_476_47#", level=0), "two presets hold"),
    (lambda text: text + PRESET.format(node="xs0.a_193_47#", level="low"), "is not a number"),
    (lambda text: text + "bpresetx xs0.a_193_47# 0 v = 0\n", "unparsed preset line"),
    (lambda text: text + ".ic v(xs0.a_193_47#)=0\n", "fall back to gmin stepping"),
    (lambda text: text + ".nodeset v(xs0.a_476_47#)=0\n", "fall back to gmin stepping"),
])
def test_a_stray_or_garbled_preset_fails(tmp_path, change, message):
    data, enable, circuit = enable_circuit(tmp_path)
    with pytest.raises(SimulationError, match=message):
        check_presets(change(circuit), enable, data["latch"], 1.8)


def test_a_preset_in_a_unate_arcs_deck_fails(tmp_path):
    data = discover("sky130_fd_sc_hd__lpflow_inputiso1p_1", tmp_path, Kit())
    circuit = arc_circuit(data["cell"], Path(data["netlist"]), data["arcs"][0], CORNER, Kit())
    with pytest.raises(SimulationError, match="but no copy is preset"):
        check_presets(circuit + PRESET.format(node="xr.a_68_297#", level=0),
                      data["arcs"][0], None, 1.8)


def test_states_that_store_one_value_twice_or_no_latch_fail(tmp_path):
    data, enable = latch_data(tmp_path)
    same = copying.deepcopy(enable)
    same["states"] = [{"D": 1, "Q": 0}, {"D": 1, "Q": 0}]
    same["paths_by_state"] = [{"rise": enable["paths"]["rise"]}] * 2
    with pytest.raises(SimulationError, match="two states store one value of Q"):
        arc_copies(same, data["latch"])
    swapped = dict(enable, states=list(reversed(enable["states"])))
    with pytest.raises(SimulationError, match="makes Q fall from Q=0"):
        arc_copies(swapped, data["latch"])
    both = copying.deepcopy(enable)
    both["paths_by_state"][0]["rise"] = enable["paths"]["rise"]
    with pytest.raises(SimulationError, match="makes output edges \\['fall', 'rise'\\]"):
        arc_copies(both, data["latch"])
    with pytest.raises(SimulationError, match="1 stage paths for 2 states"):
        arc_copies(dict(enable, paths_by_state=enable["paths_by_state"][:1]), data["latch"])
    with pytest.raises(SimulationError, match="needs the cell's latch group"):
        arc_copies(enable, None)
    unknown = copying.deepcopy(enable)
    unknown["states"] = [{"D": 1}, {"D": 0, "Q": 1}]
    with pytest.raises(SimulationError, match="stores no value of Q"):
        arc_copies(unknown, data["latch"])
    falling = dict(enable, timing_type="falling_edge")
    with pytest.raises(SimulationError, match="not the opening edge of enable SLEEP_B"):
        arc_copies(falling, data["latch"])


# ----------------------------------------------------------------------------
# Measures and columns
# ----------------------------------------------------------------------------
def enable_run(tmp_path):
    data, enable = latch_data(tmp_path)
    header = KitLiberty(Kit().liberty(CORNER)).header
    copies = arc_copies(enable, data["latch"], supply_ports(Path(data["netlist"]), LATCH,
                                                           Kit()))
    terms = drive({"rise": edge(0.1, 0.02, 5.0), "fall": edge(0.1, 0.02, 5.0)})
    return data, enable, copies, point_run("p", "p", copies, Point(0.1, 0.01, "train"),
                                           terms, header, 1.8, STEPS, "start")


def test_the_enable_arcs_measures_and_columns_are_unique(tmp_path):
    _, _, copies, run = enable_run(tmp_path)
    # each copy: its preset check, four measures a node, two a supply (VPB and VPWR)
    # and the output at the energy window's begin
    assert [copy.supplies for copy in copies] == [("VPB", "VPWR")] * 2
    assert len(run.measures) == len(set(run.measures)) == 2 + 4 * (4 + 3) + 2 * (2 * 2 + 1)
    assert {"s0_out_start", "s1_out_start", "s0_n2_delay", "s1_n1_delay", "s0_charge_vpwr",
            "s1_leak_begin_vpb", "s1_out_begin"} <= set(run.measures)
    row = {name: 0.1 for name in ["slew", "load", "role", "round", "cell_rise", "cell_fall",
                                  "rise_transition", "fall_transition", "rise_power",
                                  "fall_power"]}
    inner = {}
    for copy in copies:
        for tag, _, rises in copy.nodes()[1:]:
            inner.update(dict.fromkeys(copy.columns(tag, rises), 0.1))
    names = columns(copies, dict(row, **inner))
    assert len(names) == len(set(names)) == 10 + 2 * (3 + 2)
    assert names[10:] == ["rise_n0_delay", "fall_n0_delay", "rise_n0_slew", "fall_n0_slew",
                         "rise_n1_delay", "fall_n1_delay", "rise_n1_slew", "fall_n1_slew",
                         "rise_n2_delay", "rise_n2_slew"]
    # named by input edge, as unate copies are, both copies would give n0_delay_in_rise
    for copy in copies:
        copy.own_columns = False
    with pytest.raises(SimulationError, match="named by two copies"):
        columns(copies, dict(row, **inner))


def test_a_missing_or_extra_column_fails(tmp_path):
    _, _, copies, _ = enable_run(tmp_path)
    row = dict.fromkeys(["slew", "load", "role", "round", "cell_rise", "cell_fall",
                         "rise_transition", "fall_transition"], 0.1)
    with pytest.raises(SimulationError, match="measured"):
        columns(copies, row)


def test_physics_takes_each_edges_own_path_and_the_opening_edge(tmp_path, tt_fits):
    data, enable = latch_data(tmp_path)
    physics = arc_physics(data, enable, tt_fits)
    assert physics["rise"]["inner"] == {"delay": "rise_n2_delay", "slew": "rise_n2_slew"}
    assert physics["fall"]["inner"] == {"delay": "fall_n1_delay", "slew": "fall_n1_slew"}
    devices = read_subckt(Path(data["netlist"]), LATCH).devices
    farads = {net: value * 1e-12 for net, value in net_capacitance(devices, tt_fits).items()}
    for name, stages in enable["paths"].items():
        resistance = {d["name"]: device_resistance(d, tt_fits) for s in stages
                      for d in s["devices"]}
        inner = sum(stage_tau(s, resistance, farads) for s in stages[:-1]) * 1e9
        assert physics[name]["stage_tau"] == pytest.approx(inner)
    # three inner stages on the rise path against two on the fall path
    assert len(enable["paths"]["rise"]) == 4 and len(enable["paths"]["fall"]) == 3
    unate = next(arc for arc in data["arcs"] if arc["related_pin"] == "D")
    assert arc_physics(data, unate, tt_fits)["rise"]["inner"] == {
        "delay": "n0_delay_in_rise", "slew": "n0_slew_fall"}


# ----------------------------------------------------------------------------
# Preset held at the start
# ----------------------------------------------------------------------------
def bare_plan(tmp_path):
    data, enable = latch_data(tmp_path)
    runs = [Run("deck:0", [], "point 0 (SLEEP_B-Q at slew 0.1 ns, load 0.01 pF)", "start")]
    terms = drive({"rise": edge(0.0, 0.01, 1.0), "fall": edge(0.0, 0.01, 1.0)})
    return ArcPlan(LATCH, Job(enable, [Point(0.1, 0.01, "train")], terms, data["latch"]),
                   Session("deck", "* x\n", runs), ["deck:0"])


@pytest.mark.parametrize("rise_start, fall_start, fails", [
    (0.0, 1.8, None),
    (SETTLED * 1.8 * 0.99, 1.8 - SETTLED * 1.8 * 0.99, None),
    (SETTLED * 1.8 * 1.01, 1.8, "input rise with Q stored 0: outs0 is"),
    (-SETTLED * 1.8 * 1.01, 1.8, "input rise with Q stored 0: outs0 is"),
    (0.0, 1.8 - SETTLED * 1.8 * 1.01, "input rise with Q stored 1: outs1 is"),
    (1.8, 0.0, "input rise with Q stored 0: outs0 is"),
])
def test_a_preset_copy_that_did_not_start_at_its_value_fails(tmp_path, rise_start, fall_start,
                                                             fails):
    plan = bare_plan(tmp_path)
    values = {"s0_out_start": rise_start, "s1_out_start": fall_start}
    if fails is None:
        started(plan, 0, values, 1.8)
        return
    with pytest.raises(SimulationError, match=r"point 0 \(SLEEP_B-Q at slew 0.1 ns, load 0.01 "
                                              r"pF\), " + fails + r" .* the preset stored value "
                                              r"did not hold"):
        started(plan, 0, values, 1.8)


def test_a_missing_start_value_fails(tmp_path):
    with pytest.raises(SimulationError, match="no value for s1_out_start"):
        started(bare_plan(tmp_path), 0, {"s0_out_start": 0.0}, 1.8)


# ----------------------------------------------------------------------------
# One point against a direct run
# ----------------------------------------------------------------------------
# The copy that stores 0 with D high: SLEEP_B opens the latch and Q rises.
LATCH_DECK = """* direct run: inputisolatch_1 SLEEP_B to Q, Q stored 0, D high
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 1.8
vd d 0 1.8
vs sleep_b 0 pwl(0 0 {edge})
x1 d sleep_b 0 0 vdd vdd q sky130_fd_sc_hd__lpflow_inputisolatch_1
cl q 0 {load}p
.ic v(x1.a_476_47#)=1.8 v(x1.a_629_21#)=0
.tran 0.1p 6n 0 0.1p
.meas tran q_start find v(q) at=0.1n
.meas tran cell_rise trig v(sleep_b) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.meas tran rise_transition trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
.end
"""


def test_one_point_of_the_enable_arc_agrees_with_a_direct_run(tmp_path, tt_fits):
    """The point runs second in its session, after a slower one, so the presets hold
    through reset as well as on a first run."""
    kit = Kit()
    slew, load = 0.1, 0.01
    data, enable = latch_data(tmp_path)
    header = KitLiberty(kit.liberty(CORNER)).header
    job = Job(enable, [Point(1.5, 0.16, "train"), Point(slew, load, "check")],
              drive(arc_physics(data, enable, tt_fits)), data["latch"])
    plan = arc_plan("check", LATCH, Path(data["netlist"]), job, CORNER, kit, header,
                    ["checks"] * 2, [STEPS] * 2)
    pool = Pool(tmp_path, kit, CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    rows = collect(plan, pool.run([plan.session]), 1.8)
    row = rows[1]

    (tmp_path / "direct.sp").write_text(LATCH_DECK.format(
        models=kit.models, netlist=Path(data["netlist"]).resolve(),
        edge=driver_edge(0.1, slew, 0.0, 1.8), load=load))
    done = run_deck(tmp_path, "direct.sp")
    direct = {name.lower(): float(value) for name, value in re.findall(
        r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert {"q_start", "cell_rise", "rise_transition"} <= set(direct), done.stdout[-2000:]
    assert abs(direct["q_start"]) <= SETTLED * 1.8
    direct = {name: direct[name] * 1e9 for name in ("cell_rise", "rise_transition")}

    # the other copy's edge is far from this one, so a swap of copies or edges would show
    for name, other in [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]:
        assert abs(direct[name] - row[other]) > 0.1 * direct[name], (name, other)
    assert {name: row[name] for name in direct} == pytest.approx(direct, rel=0.003)
