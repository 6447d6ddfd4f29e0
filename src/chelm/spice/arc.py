# ----------------------------------------------------------------------------
# arc.py  Arc sessions: two copies of a cell, a run a point
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..kit import Kit, check_slew_derate, corner_of, subckt_ports
from ..records import arc_name
from .session import Run, Session, SimulationError, include_path

DECKS = Path(__file__).parent.parent / "decks"
# Output edges at the smallest loads last about 6 ps, whatever the input ramp, and
# a 10 ps step moved their 20% to 80% time by 13%. A step of exactly 1 ps lined up
# with PWL corners on the 0.1 ps grid and stopped ngspice with 'timestep too
# small', so the step is kept off that grid.
T1 = 0.05e-9
# A copy's window: WINDOW_MARGIN time constants of its drive, at least WINDOW_FLOOR
# ns, and every measured node within SETTLED (a share of vdd) of its rail at its end.
WINDOW_MARGIN = 8.0
WINDOW_FLOOR = 0.05
SETTLED = 0.005
# A transient stops on this grid, in seconds, and at least STOP_MARGIN past its
# window, because a measure at the plot's last time point can miss it.
STOP_GRID = 1e-11
STOP_MARGIN = 1e-12
EDGES = ("rise", "fall")


def template(name: str) -> Template:
    return Template((DECKS / name).read_text())


@dataclass(frozen=True)
class Steps:
    """Time step control of a transient: the largest step in s and ngspice's
    truncation tolerances."""
    max_step: float
    reltol: float
    trtol: float

    def option(self) -> str:
        return f"option reltol={self.reltol:g} trtol={self.trtol:g}"


STEPS = Steps(max_step=9.876543e-12, reltol=1e-7, trtol=1)
# the noise run: half the step, tolerances ten times tighter
NOISE_STEPS = Steps(max_step=STEPS.max_step / 2, reltol=STEPS.reltol / 10, trtol=STEPS.trtol)


@dataclass
class Job:
    """One arc's points, with the drive terms of their windows."""
    arc: dict
    points: list
    terms: dict


# ----------------------------------------------------------------------------
# Settle windows
# ----------------------------------------------------------------------------
def drive(physics: dict) -> dict:
    """The terms of a copy's settle window from the arc's physics (model.arc_physics),
    for each output edge: the inner stages' Elmore time and the output stage's own
    Elmore time in ns, and the output stage's R in kohm, which the load sees."""
    terms = {}
    for edge in EDGES:
        try:
            entry = physics[edge]
            inner, own, r = (float(entry[k]) for k in ("stage_tau", "output_tau", "resistance"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"arc physics of the {edge} edge lacks a drive term: {error}") \
                from None
        if not (math.isfinite(inner) and math.isfinite(own) and math.isfinite(r)
                and inner >= 0 and own > 0 and r > 0):
            raise ValueError(f"arc physics of the {edge} edge has a drive term out of range: "
                             f"inner tau {inner} ns, output tau {own} ns, R {r} kohm")
        terms[edge] = {"inner_tau": inner, "output_tau": own, "resistance": r}
    return terms


def elmore_time(terms: dict, load: float) -> float:
    """Elmore time constant in ns of the slower output edge at load pF."""
    return max(t["inner_tau"] + t["output_tau"] + t["resistance"] * load
               for t in terms.values())


def settle_window(terms: dict, load: float) -> float:
    """Time in ns from the end of an input ramp until every measured node of the copy
    lies within SETTLED of its rail: WINDOW_MARGIN Elmore time constants of the
    slower edge, and at least WINDOW_FLOOR."""
    return max(WINDOW_FLOOR, WINDOW_MARGIN * elmore_time(terms, load))


def ramp_seconds(slew: float, header: dict) -> float:
    """Seconds of a straight 0 to 100% ramp whose 20% to 80% time is slew ns."""
    check_slew_derate(header.get("slew_derate_from_library"), "kit header")
    share = (float(header["slew_upper_threshold_pct_rise"])
             - float(header["slew_lower_threshold_pct_rise"])) / 100.0
    return slew / share * 1e-9


def window_end(point, terms: dict, header: dict) -> float:
    """Seconds from 0 to the end of a point's settle window."""
    return T1 + ramp_seconds(point.slew, header) + settle_window(terms, point.load) * 1e-9


def stop_steps(point, terms: dict, header: dict) -> int:
    """A point's stop time in STOP_GRID steps: at least 1 ps past the end of its own
    window, rounded up. It depends on the point and the corner's drive terms only,
    never on the other points of a session."""
    end = round(window_end(point, terms, header) / 1e-13) * 1e-13
    return math.ceil((end + STOP_MARGIN) / STOP_GRID - 1e-9)


def _on_grid(seconds: float) -> str:
    """A PWL corner on the 0.1 ps grid, which the maximum step is kept off."""
    return f"{round(seconds / 1e-13)}e-13"


def _levels(header: dict, vdd: float) -> dict:
    return {
        "mid": vdd * float(header["input_threshold_pct_rise"]) / 100.0,
        "low": vdd * float(header["slew_lower_threshold_pct_rise"]) / 100.0,
        "high": vdd * float(header["slew_upper_threshold_pct_rise"]) / 100.0,
    }


def measured_nodes(arc: dict, edge: str) -> list[tuple[str, str, bool]]:
    """(tag, node, rises) of the copy whose input makes edge: the output and each inner
    stage output, and whether it rises."""
    positive = arc["timing_sense"] == "positive_unate"
    up = edge == "rise"
    index = edge[0]
    nodes = [("out", f"out{index}", positive == up)]
    for k, stage in enumerate(arc["paths"]["rise"][:-1]):
        follows = (stage["output_edge"] == "rise") == positive
        nodes.append((f"n{k}", f"x{index}.{stage['output']}", follows == up))
    return nodes


# ----------------------------------------------------------------------------
# Circuit and runs
# ----------------------------------------------------------------------------
def arc_circuit(cell: str, netlist: Path, arc: dict, corner_name: str, kit: Kit) -> str:
    """The two copies of a cell for one arc, one whose input rises and one whose input
    falls, with the ramp's end and the load as parameters. Each copy starts from its
    own DC operating point, so no edge depends on an edge before it."""
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise SimulationError(f"{cell} {arc_name(arc)}: {arc['timing_sense']} arcs have no "
                              "deck yet")
    corner = corner_of(corner_name)
    vdd = corner["vdd"]
    power = kit.power_ports
    state = arc["states"][0]
    copies = []
    for edge in EDGES:
        index = edge[0]
        mapping = []
        for port in subckt_ports(netlist, cell):
            if port == arc["related_pin"]:
                mapping.append(f"in{index}")
            elif port == arc["pin"]:
                mapping.append(f"out{index}")
            elif port in power:
                mapping.append(power[port])
            elif port in state:
                mapping.append("high" if state[port] else "low")
            else:
                mapping.append(f"open{index}_{port}")
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        copies.append(template("arc_copy.sp").substitute(
            index=index, edge=edge, t1=_on_grid(T1), start=f"{start:g}", end=f"{end:g}",
            ports=" ".join(mapping), cell=cell))
    return template("arc.sp").substitute(
        title=f"{cell} {arc_name(arc)} at {corner_name}", models=kit.models,
        section=kit.section(corner_name), temp=corner["temp"], netlist=include_path(netlist),
        vdd=vdd, ramp_end=_on_grid(T1 + 1e-10), load="1e-15", copies="\n".join(copies))


def point_run(name: str, about: str, arc: dict, point, terms: dict, header: dict,
              vdd: float, steps: Steps, kind: str) -> Run:
    """A point's run: every parameter, the options, its own stop and step, and the
    measures of both copies."""
    levels = _levels(header, vdd)
    ramp = ramp_seconds(point.slew, header)
    stop = stop_steps(point, terms, header)
    at = _on_grid(window_end(point, terms, header))
    step = f"{steps.max_step:.4g}"
    lines = [f"alterparam ramp_end={_on_grid(T1 + ramp)}",
             f"alterparam load={point.load * 1e-12:.6g}", "reset", steps.option(),
             f"tran {step} {stop}e-11 0 {step}"]
    measures, copies = [], {}
    for edge in EDGES:
        index = edge[0]
        for tag, node, rises in measured_nodes(arc, edge):
            prefix = f"{index}_{tag}"
            lines += template("arc_measure.sp").substitute(
                prefix=prefix, index=index, node=node, edge_in=edge,
                edge_node="rise" if rises else "fall",
                first=levels["low" if rises else "high"],
                last=levels["high" if rises else "low"], mid=levels["mid"]).splitlines()
            level = (1 - SETTLED) * vdd if rises else SETTLED * vdd
            lines += template("arc_settle.sp").substitute(
                prefix=prefix, node=node, at=at, level=f"{level:.6g}",
                edge="rise" if rises else "fall").splitlines()
            measures += [f"{prefix}_{what}" for what in ("delay", "slew", "end", "settled")]
        copies[index] = f"input {edge} copy, so an edge did not complete in its window"
    return Run(name, lines, about, kind, measures=measures, stop=stop * STOP_GRID,
               copies=copies)


@dataclass
class ArcPlan:
    """An arc's session and, for each of its runs, the point and the run's name."""
    cell: str
    job: Job
    session: Session
    names: list


def arc_plan(name: str, cell: str, netlist: Path, job: Job, corner_name: str, kit: Kit,
             header: dict, kinds: list[str], steps: list[Steps]) -> ArcPlan:
    """One session for the points of one arc; point k runs as kinds[k] at steps[k]."""
    netlist = Path(netlist)
    circuit = arc_circuit(cell, netlist, job.arc, corner_name, kit)
    vdd = corner_of(corner_name)["vdd"]
    runs, names = [], []
    for k, point in enumerate(job.points):
        run_name = f"{name}:{k}"
        about = (f"{cell} {arc_name(job.arc)} at slew {point.slew:.6g} ns, load "
                 f"{point.load:.6g} pF ({kinds[k]} point {k} of {name})")
        runs.append(point_run(run_name, about, job.arc, point, job.terms, header, vdd,
                              steps[k], kinds[k]))
        names.append(run_name)
    return ArcPlan(cell, job, Session(name, circuit, runs, netlists=[netlist]), names)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def _copy_name(plan: ArcPlan, k: int, edge: str) -> str:
    return f"{plan.session.runs[k].about}, input {edge}"


def settled(plan: ArcPlan, k: int, values: dict, vdd: float):
    """Each measured node of both copies of a point must lie within SETTLED of its
    rail at the end of the window; otherwise the window is too short."""
    for edge in EDGES:
        for tag, node, rises in measured_nodes(plan.job.arc, edge):
            name = f"{edge[0]}_{tag}_end"
            if name not in values:
                raise SimulationError(f"{_copy_name(plan, k, edge)}: no value for {name}")
            value = values[name]
            rail = vdd if rises else 0.0
            if not abs(value - rail) <= SETTLED * vdd:
                raise SimulationError(
                    f"{_copy_name(plan, k, edge)}: {node} is {value:.4g} V at the end of its "
                    f"window, not within {SETTLED:.1%} of {rail:g} V; the settle window is "
                    "too short")


def window_use(plans: list[ArcPlan], results: dict, header: dict) -> dict:
    """The copy that used most of its settle window: the time from the end of its
    input ramp until its slowest node came within SETTLED of its rail, as a share of
    the settle window and in Elmore time constants."""
    worst = None
    for plan in plans:
        for k, point in enumerate(plan.job.points):
            # a noise run repeats a point at a finer step
            if plan.session.runs[k].kind == "noise":
                continue
            values = results[plan.names[k]]["values"]
            ramp_end = T1 + ramp_seconds(point.slew, header)
            window = settle_window(plan.job.terms, point.load) * 1e-9
            for edge in EDGES:
                for tag, node, _ in measured_nodes(plan.job.arc, edge):
                    spent = values[f"{edge[0]}_{tag}_settled"] - ramp_end
                    share = spent / window
                    if worst is None or share > worst["share"]:
                        worst = {"share": share,
                                 "taus": spent * 1e9 / elmore_time(plan.job.terms, point.load),
                                 "copy": _copy_name(plan, k, edge), "node": node}
    if worst is None:
        raise SimulationError("no copy to judge the settle windows by")
    return worst


def collect(plan: ArcPlan, results: dict, vdd: float) -> list[dict]:
    """Rows in ns and pF, one a point, named by output edge as Liberty names its tables.
    Every point is checked for a settled window before any row is made."""
    arc = plan.job.arc
    for k in range(len(plan.job.points)):
        settled(plan, k, results[plan.names[k]]["values"], vdd)
    rows = []
    for k, point in enumerate(plan.job.points):
        values = results[plan.names[k]]["values"]
        row = {"slew": point.slew, "load": point.load, "role": point.role,
               "round": point.round}
        for edge in EDGES:
            for tag, _, rises in measured_nodes(arc, edge):
                delay = values[f"{edge[0]}_{tag}_delay"] * 1e9
                slew = values[f"{edge[0]}_{tag}_slew"] * 1e9
                direction = "rise" if rises else "fall"
                if tag == "out":
                    row[f"cell_{direction}"] = delay
                    row[f"{direction}_transition"] = slew
                else:
                    row[f"{tag}_delay_in_{edge}"] = delay
                    row[f"{tag}_slew_{direction}"] = slew
        # a delay may be negative (a fast stage under a slow ramp), a slew never
        for name in ("rise_transition", "fall_transition"):
            if not row[name] > 0:
                raise SimulationError(f"{plan.session.runs[k].about}: {name} is {row[name]}")
        rows.append({key: row[key] for key in columns(arc, row)})
    return rows


def columns(arc: dict, row: dict) -> list[str]:
    """Columns in the order of the sample files."""
    names = ["slew", "load", "role", "round", "cell_rise", "cell_fall", "rise_transition",
             "fall_transition"]
    for k in range(len(arc["paths"]["rise"]) - 1):
        names += [f"n{k}_{name}" for name in ("delay_in_rise", "delay_in_fall", "slew_rise",
                                              "slew_fall")]
    if set(names) != set(row):
        raise SimulationError(f"{arc_name(arc)}: measured {sorted(row)}, not {sorted(names)}")
    return names
