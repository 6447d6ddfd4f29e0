# ----------------------------------------------------------------------------
# test_energy_decks.py  Energy of the arc-deck copies: supplies, subtraction, noise
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import numpy as np
import pytest

from chelm.discover import discover
from chelm.kit import Kit, KitLiberty
from chelm.model import arc_physics
from chelm.points import Point
from chelm.records import ENERGY_TABLES, TABLES, read_noise
from chelm.sample import NOISE_LIMIT, check_noise, noise_floor
from chelm.spice import Pool, Progress, SimulationError
from chelm.spice.arc import (STEPS, ArcPlan, Job, arc_plan, collect, copy_energy, drive,
                             internal_energy)
from chelm.spice.session import Run, Session, run_values
from hand_decks import driver_edge, run_deck

CORNER = "tt_025C_1v80"
VDD = 1.8
INVERTER_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
INVERTER = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "states": [{}],
            "paths": {"rise": [{"output": "Y", "output_edge": "rise"}],
                      "fall": [{"output": "Y", "output_edge": "fall"}]}}
SUPPLIES = ("KAPWR", "VPB", "VPWR")


# ----------------------------------------------------------------------------
# Subtraction on a synthetic waveform
# ----------------------------------------------------------------------------
LOAD_FARADS = 0.1e-12
SHORT_CIRCUIT = 20e-15
LEAK_BEFORE, LEAK_AFTER = 1e-9, 3e-9


def synthetic(edge: str) -> dict:
    """Measures of one copy whose output switches smoothly around 0.5 ns: the supply
    delivers the load's charge where the output rises, a short-circuit pulse of
    SHORT_CIRCUIT coulombs at either edge, and a leakage that steps at the edge."""
    t = np.linspace(0.0, 2e-9, 20001)
    shape = (t - 0.5e-9) / 0.05e-9
    rise = 0.5 * (1 + np.tanh(shape))
    out = VDD * (rise if edge == "rise" else 1 - rise)
    slope = VDD * 0.5 / np.cosh(shape) ** 2 / 0.05e-9
    pulse = np.clip(1 - np.abs(t - 0.5e-9) / 0.05e-9, 0.0, None)
    pulse *= SHORT_CIRCUIT / np.trapezoid(pulse, t)
    current = pulse + np.where(t >= 0.5e-9, LEAK_AFTER, LEAK_BEFORE)
    if edge == "rise":
        current = current + LOAD_FARADS * slope
    return {"charges": {"VPWR": float(np.trapezoid(current, t))}, "volts": {"VPWR": VDD},
            "leak_begin": {"VPWR": LEAK_BEFORE},
            "window": 2e-9, "load": LOAD_FARADS * 1e12, "vdd": VDD,
            "out_begin": float(out[0]), "out_end": float(out[-1])}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_load_and_leakage_leave_the_short_circuit_energy_at_either_edge(edge):
    measures = synthetic(edge)
    energy = internal_energy(edge=edge, **measures)
    # the leakage is taken at its level before the edge; after the edge it leaks
    # LEAK_AFTER for 1.5 ns, 5.4e-6 pJ that stays in the energy
    assert energy == pytest.approx(VDD * SHORT_CIRCUIT * 1e12
                                   + VDD * (LEAK_AFTER - LEAK_BEFORE) * 1.5e-9 * 1e12, abs=1e-7)
    supplied = VDD * measures["charges"]["VPWR"] * 1e12
    if edge == "rise":
        # the load's C VDD^2 (0.324 pJ) lies in the rise edge's supply energy only
        assert supplied - energy == pytest.approx(0.324, rel=1e-3)
    else:
        assert supplied - energy == pytest.approx(VDD * LEAK_BEFORE * 2e-9 * 1e12)


@pytest.mark.parametrize("measured, named", [("rise", "fall"), ("fall", "rise")])
def test_a_copy_given_the_other_edge_fails(measured, named):
    with pytest.raises(ValueError, match=f"which is no {named} edge"):
        internal_energy(edge=named, **synthetic(measured))


def test_the_load_term_is_the_charge_the_load_took_at_vdd():
    """The output ends 0.5% short of its rail, so the load term is C VDD times the swing,
    not C VDD^2."""
    given = {"charges": {"KAPWR": 1.0e-12, "VPB": 0.0}, "volts": {"KAPWR": 1.8, "VPB": 1.8},
             "leak_begin": {"KAPWR": 0.0, "VPB": 0.0},
             "window": 1e-9, "load": 0.3, "vdd": 1.8, "out_begin": 0.0, "out_end": 1.791}
    assert internal_energy(edge="rise", **given) == pytest.approx(1.8 - 0.3 * 1.8 * 1.791)
    fall = dict(given, out_begin=1.8, out_end=0.009)
    assert internal_energy(edge="fall", **fall) == pytest.approx(1.8)


@pytest.mark.parametrize("change, message", [
    ({"charges": {}}, "no supply source"),
    ({"leak_begin": {"KAPWR": 0.0}}, "leakage at the window's begin are given for"),
    ({"volts": {"KAPWR": 1.8, "VPWR": 1.8}}, "levels are given for"),
    ({"charges": {"KAPWR": float("nan"), "VPB": 0.0}}, "not a finite number"),
    ({"out_end": None}, "not a finite number"),
    ({"window": 0.0}, "out of range"),
    ({"load": -0.1}, "out of range"),
    ({"edge": "both"}, "neither rise nor fall"),
])
def test_missing_or_garbled_energy_measures_fail(change, message):
    given = {"charges": {"KAPWR": 1e-13, "VPB": 0.0}, "volts": {"KAPWR": 1.8, "VPB": 1.8},
             "leak_begin": {"KAPWR": 0.0, "VPB": 0.0},
             "window": 1e-9, "load": 0.01, "vdd": 1.8, "out_begin": 0.0, "out_end": 1.8,
             "edge": "rise"}
    with pytest.raises(ValueError, match=message):
        internal_energy(**dict(given, **change))


# ----------------------------------------------------------------------------
# A copy's measures
# ----------------------------------------------------------------------------
def bare_plan(supplies=SUPPLIES, windows=((4e-11, 3e-10),)):
    runs = [Run("deck:0", [], "point 0 (A-Y at slew 0.1 ns, load 0.01 pF)", "start")]
    terms = drive({edge: {"stage_tau": 0.0, "output_tau": 0.01, "resistance": 1.0,
                          "self_load": 0.001} for edge in ("rise", "fall")})
    return ArcPlan("cell", Job(INVERTER, [Point(0.1, 0.01, "train")], terms),
                   Session("deck", "* x\n", runs), ["deck:0"], supplies, list(windows))


def copy_values(index="f", out=(0.0, 1.8)):
    values = {f"{index}_out_begin": out[0], f"{index}_out_end": out[1]}
    for port in SUPPLIES:
        values.update({f"{index}_charge_{port.lower()}": -1e-14 if port == "KAPWR" else 0.0,
                       f"{index}_leak_begin_{port.lower()}": 0.0})
    return values


def test_a_copys_energy_reads_its_sources_with_ngspices_sign():
    plan = bare_plan()
    rising = plan.copies[1]
    assert (rising.index, rising.output_edge) == ("f", "rise")
    # 10 fC delivered by KAPWR at 1.8 V, less 0.01 pF charged to 1.8 V
    assert copy_energy(plan, 0, rising, copy_values(), VDD) == pytest.approx(
        0.018 - 0.01 * 1.8 * 1.8)


@pytest.mark.parametrize("missing", ["f_charge_kapwr", "f_leak_begin_vpb", "f_leak_begin_vpwr",
                                     "f_out_begin"])
def test_a_copy_whose_supply_measure_is_missing_fails_naming_the_copy(missing):
    plan = bare_plan()
    values = copy_values()
    del values[missing]
    with pytest.raises(SimulationError, match=r"point 0 \(A-Y at slew 0.1 ns, load 0.01 pF\), "
                                              rf"input fall: no value for {missing}"):
        copy_energy(plan, 0, plan.copies[1], values, VDD)


def test_a_copy_with_no_source_or_window_fails_naming_the_copy():
    plan = bare_plan(supplies=())
    with pytest.raises(SimulationError, match="input fall: no supply source was measured"):
        copy_energy(plan, 0, plan.copies[1], copy_values(), VDD)
    plan = bare_plan(windows=())
    with pytest.raises(SimulationError, match="input fall: the plan holds no energy window"):
        copy_energy(plan, 0, plan.copies[1], copy_values(), VDD)
    plan = bare_plan()
    with pytest.raises(SimulationError, match="input rise: the output goes from 0 V to 1.8 V"):
        copy_energy(plan, 0, plan.copies[0], copy_values("r"), VDD)


def test_a_supply_measure_that_found_no_value_names_its_copy():
    run = Run("p", [], "point p", "start", measures=["r_out_delay", "r_charge_kapwr"],
              copies={"r": "input rise copy"})
    with pytest.raises(SimulationError, match="measures r_charge_kapwr found no value in the "
                                              "input rise copy"):
        run_values("r_out_delay = 1.0e-10\n", run)


# ----------------------------------------------------------------------------
# Noise floor of the energy tables
# ----------------------------------------------------------------------------
def row(slew, load, **values):
    base = {"slew": slew, "load": load, "role": "train", "cell_rise": 0.1, "cell_fall": 0.1,
            "rise_transition": 0.05, "fall_transition": 0.05, "rise_power": 0.02,
            "fall_power": 0.005}
    base.update(values)
    return base


def test_the_energy_noise_is_a_share_of_the_energy_bound():
    normal = row(0.01, 0.001, rise_power=0.0201, fall_power=0.0052)
    fine = row(0.01, 0.001, rise_power=0.0200, fall_power=0.0050)
    floor = noise_floor("A-Y", [normal], [fine], [0])
    # 0.1 fJ against 10% of 20 fJ; 0.2 fJ against the 1 fJ floor of the bound
    assert floor["rise_power"]["value"] == pytest.approx(0.0001)
    assert floor["rise_power"]["share"] == pytest.approx(0.05)
    assert floor["fall_power"]["value"] == pytest.approx(0.0002)
    assert floor["fall_power"]["share"] == pytest.approx(0.2)
    assert set(floor) == set(TABLES + ENERGY_TABLES)
    assert all(set(floor[t]) == {"ns", "share"} for t in TABLES)
    # the larger of two points, in either order
    quiet = row(1.5, 0.001)
    for rows, fines, picked in [([quiet, normal], [quiet, fine], [0, 1]),
                                ([normal, quiet], [quiet, fine], [1, 0])]:
        assert noise_floor("A-Y", rows, fines, picked)["fall_power"]["share"] == \
            pytest.approx(0.2)


def test_energy_noise_over_a_tenth_of_its_bound_fails():
    tables = {t: {"ns": 0.0, "share": 0.0} for t in TABLES}
    tables.update({t: {"value": 0.0, "share": 0.0} for t in ENERGY_TABLES})
    check_noise({"cell": {"A-Y": dict(tables, rise_power={"value": 0.0005,
                                                          "share": NOISE_LIMIT})}})
    # a pJ figure is never held to the 0.2 ps limit of a time
    check_noise({"cell": {"A-Y": dict(tables, rise_power={"value": 1.0, "share": 0.05})}})
    with pytest.raises(SimulationError, match="cell A-Y fall_power 0.101 fJ, 0.101 of the bound"):
        check_noise({"cell": {"A-Y": dict(tables, fall_power={"value": 0.000101,
                                                              "share": 0.101})}})
    with pytest.raises(SimulationError, match="B-Y rise_power"):
        check_noise({"cell": {"A-Y": tables, "B-Y": dict(
            tables, rise_power={"value": 0.0, "share": float("nan")})}})


def test_a_noise_file_with_or_without_energy_reads_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "noise.json"
    timing = {t: {"ns": 0.0001, "share": 0.05} for t in TABLES}
    energy = {t: {"value": 0.0001, "share": 0.05} for t in ENERGY_TABLES}
    for tables in (timing, dict(timing, **energy)):
        path.write_text(json.dumps({"cell": {"A-Y": tables}}))
        assert read_noise(path) == {"cell": {"A-Y": tables}}
    for tables in [dict(timing, rise_power=energy["rise_power"]),
                   dict(timing, rise_power=energy["rise_power"],
                        fall_power={"ns": 0.0001, "share": 0.05}),
                   dict(timing, rise_power=energy["rise_power"],
                        fall_power={"value": -0.0001, "share": 0.05}),
                   dict(timing, rise_power=energy["rise_power"], fall_power={"value": 0.0001}),
                   dict(energy, **dict(timing, cell_rise={"value": 0.0001, "share": 0.05}))]:
        path.write_text(json.dumps({"cell": {"A-Y": tables}}))
        with pytest.raises(ValueError, match="garbled"):
            read_noise(path)


# ----------------------------------------------------------------------------
# One inverter copy against a hand calculation and a direct run
# ----------------------------------------------------------------------------
# The copy whose input falls and whose output rises, each supply on a source of its own.
ENERGY_DECK = """* direct run: clkinvkapwr_2 A to Y, input fall, supply charge
.lib "{models}" tt
.temp 25
.option gmin=1e-15
.include "{netlist}"
vkapwr kapwr 0 1.8
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 pwl(0 1.8 {edge})
x1 a kapwr 0 0 vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cl y 0 {load}p
.tran 0.2p {end}n 0 0.2p
.meas tran q_kapwr integ i(vkapwr) from=0.09n to={stop}n
.meas tran q_vpb integ i(vvpb) from=0.09n to={stop}n
.meas tran q_vpwr integ i(vvpwr) from=0.09n to={stop}n
.meas tran y_begin find v(y) at=0.09n
.meas tran y_end find v(y) at={stop}n
.end
"""


def test_an_inverters_rise_energy_agrees_with_a_hand_calculation_and_a_direct_run(
        tmp_path, tt_fits):
    """clkinvkapwr_2 at the largest load of its index: C VDD^2 (1.281 pJ) dominates, so
    the supply energy of the rising output lies just above it."""
    kit = Kit()
    data = discover(INVERTER_CELL, tmp_path, kit)
    arc = data["arcs"][0]
    liberty = KitLiberty(kit.liberty(CORNER))
    slews, loads = liberty.grids(INVERTER_CELL, "A", "Y")
    slew, load = slews[3], max(loads)
    job = Job(arc, [Point(slew, load, "check")], drive(arc_physics(data, arc, tt_fits)))
    plan = arc_plan("check", INVERTER_CELL, Path(data["netlist"]), job, CORNER, kit,
                    liberty.header, ["checks"], [STEPS])
    assert plan.supplies == SUPPLIES
    pool = Pool(tmp_path, kit, CORNER, jobs=1, progress=Progress(open("/dev/null", "w")))
    results = pool.run([plan.session])
    row = collect(plan, results, VDD)[0]
    values = results[plan.names[0]]["values"]

    # hand calculation from the copy's own measures
    cv2 = load * VDD ** 2
    supplied = -VDD * sum(values[f"f_charge_{port.lower()}"] for port in SUPPLIES) * 1e12
    assert cv2 < supplied < 1.03 * cv2, (supplied, cv2)
    swing = values["f_out_end"] - values["f_out_begin"]
    assert swing == pytest.approx(VDD, rel=0.005)
    assert row["rise_power"] == pytest.approx(supplied - load * VDD * swing, abs=1e-5)
    # the falling output's copy draws a small share of that
    assert abs(row["fall_power"]) < 0.02 * cv2

    # a direct run integrating to well past the copy's window, where the output is on its rail
    stop = 2 * plan.windows[0][1] * 1e9
    (tmp_path / "direct.sp").write_text(ENERGY_DECK.format(
        models=kit.models, netlist=Path(data["netlist"]).resolve(),
        edge=driver_edge(0.1, slew, 1.8, 0.0), load=load, stop=f"{stop:.3f}",
        end=f"{stop + 0.01:.3f}"))
    done = run_deck(tmp_path, "direct.sp")
    direct = {name.lower(): float(value) for name, value in re.findall(
        r"^(\w+)\s*=\s*([-+]?[\d.]+e[-+]\d+)", done.stdout, re.M)}
    assert {"q_kapwr", "q_vpb", "q_vpwr", "y_begin", "y_end"} <= set(direct), \
        done.stdout[-2000:]
    hand = (-VDD * (direct["q_kapwr"] + direct["q_vpb"] + direct["q_vpwr"]) * 1e12
            - load * VDD * (direct["y_end"] - direct["y_begin"]))
    # a factor of 2 or the fall copy's energy would miss by far more than the allowance
    assert abs(row["fall_power"] - hand) > 0.5 * hand
    assert row["rise_power"] == pytest.approx(hand, rel=0.005)
