# ----------------------------------------------------------------------------
# playback.py  Fitted devices and arc networks played back in ngspice
# ----------------------------------------------------------------------------
import functools
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .behavioural import (OPERATING_POINT_NOTES, OPERATING_POINT_OPTIONS, REGIONS,
                          PlaybackError, behavioural_netlist, device_file, iv_faults,
                          iv_figures, iv_session, read_sweeps)
from .kit import POWER_PORTS, Kit, KitLiberty, corner_of, subckt_ports
from .leakage import STORAGE_MARGIN, solve_state, state_levels, stored_levels
from .model import arc_physics, device_fit, fit_path
from .netlist import read_subckt
from .network import FLOOR_NS as NETWORK_FLOOR_NS
from .network import PERCENT as NETWORK_PERCENT
from .network import arc_networks, network_circuit, network_faults, network_run, response
from .points import Point
from .process import FLOOR_NS, PERCENT
from .records import TABLES, arc_name, read_rows, samples_path
from .spice import Pool, Run, Session, build_include, include_path, write_atomic
from .spice.arc import (PRESET_RELEASE_TEXT, STEPS, STOP_GRID, T1, ArcPlan, Job, Steps,
                        _on_grid, arc_copies, collect, copy_blocks, drive, energy_window,
                        point_measures, point_parameters, port_nodes, preset_text, stop_steps,
                        supply_ports, transient_line)

DECKS = Path(__file__).parent / "decks"

# the four corners of an arc's index box and its centre in ln t and ln C
BOX_POINTS = ("fastest ramp, smallest load", "fastest ramp, largest load",
              "slowest ramp, smallest load", "slowest ramp, largest load", "centre")
CENTRE = 4

# The behavioural runs take a looser relative tolerance than the arc decks (1e-7): at
# the latch's box centre at tt_025C_1v80, 1e-5 moved no delay by 0.05 ps and took 0.6
# of the time.
PLAYBACK_STEPS = Steps(max_step=STEPS.max_step, reltol=1e-5, trtol=STEPS.trtol)
# A behavioural run's largest step grows in whole multiples of the arc decks' own, so
# that it stays off the 0.1 ps grid, until the run holds about this many steps. The
# latch at ss_100C_1v60 and its largest load runs 40 ns, where a step of 39.5 ps moved
# no delay or slew by more than 0.2 ps from those at the arc decks' 9.9 ps.
PLAYBACK_STEP_COUNT = 1000

# A leakage copy is measured this many STOP_GRID steps after its storage nets were let
# go, long after every node has settled.
LEAK_STOP = 200


def box_points(slews, loads) -> list[Point]:
    low_slew, high_slew, low_load, high_load = min(slews), max(slews), min(loads), max(loads)
    points = [Point(slew, load, "playback") for slew in (low_slew, high_slew)
              for load in (low_load, high_load)]
    return points + [Point(math.sqrt(low_slew * high_slew), math.sqrt(low_load * high_load),
                           "playback")]


def point_text(point: Point) -> str:
    return f"slew {point.slew:.6g} ns, load {point.load:.6g} pF"


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------
@dataclass
class Setup:
    """What a playback circuit is built from: the netlist whose cell each copy holds
    (netlist_of(data)), the model line, the includes, the files its cache key reads,
    the stderr lines and options of its runs, and their step control. With step_count,
    a run's largest step grows until the run holds about that many steps."""
    netlist_of: object
    library: str
    includes: list
    netlists: list
    accepted: tuple = ()
    options: list = field(default_factory=list)
    steps: Steps = STEPS
    step_count: int | None = None

    def steps_for(self, stop: int) -> Steps:
        if not self.step_count:
            return self.steps
        multiple = max(1, math.floor(stop * STOP_GRID / (self.step_count * self.steps.max_step)))
        return Steps(self.steps.max_step * multiple, self.steps.reltol, self.steps.trtol)


def _circuit(title: str, corner: str, setup: Setup, parameters: list[str],
             blocks: list[str]) -> str:
    settings = corner_of(corner)
    return Template((DECKS / "playback_cell.sp").read_text()).substitute(
        title=f"{title} at {corner}", library=setup.library, temp=settings["temp"],
        includes="\n".join(setup.includes), vdd=settings["vdd"],
        parameters=f".param {' '.join(parameters)}" if parameters else "",
        copies="\n".join(blocks))


@dataclass
class CellPlan:
    """One session for the arcs of one or more cells at some of their box points, with
    an ArcPlan of each arc to collect its rows."""
    session: Session
    plans: list
    indices: list


def cell_plan(cells: list[dict], corner: str, kit: Kit, header: dict, grids, fits: dict,
              name: str, setup: Setup, indices: list[int], kind: str) -> CellPlan:
    """The arcs of the cells, each with its two copies, a ramp end and a load of its own,
    in one circuit whose run k sets every arc to its box point indices[k]."""
    vdd = corner_of(corner)["vdd"]
    blocks, parameters, arcs = [], [], []
    for index, data in enumerate(cells):
        cell, latch, netlist = data["cell"], data.get("latch"), Path(setup.netlist_of(data))
        for number, arc in enumerate(data["arcs"]):
            prefix = f"c{index}a{number}"
            ramp, load = f"ramp_end_{prefix}", f"load_{prefix}"
            blocks.append(f"* {cell} {arc_name(arc)}")
            # straight ramps, because the networks are solved for ramp inputs
            blocks += copy_blocks(cell, netlist, arc, corner, kit, latch, prefix, ramp, load,
                                  shape="ramp")
            parameters += [f"{ramp}={_on_grid(T1 + 1e-10)}", f"{load}=1e-15"]
            supplies = supply_ports(netlist, cell, kit)
            arcs.append({"data": data, "arc": arc, "prefix": prefix, "supplies": supplies,
                         "copies": arc_copies(arc, latch, supplies, prefix),
                         "points": box_points(*grids(cell, arc["related_pin"], arc["pin"])),
                         "terms": drive(arc_physics(data, arc, fits))})
    if not arcs:
        raise PlaybackError(f"{name}: no arc to play back")
    if any(copy.stored is not None for entry in arcs for copy in entry["copies"]):
        blocks.append(PRESET_RELEASE_TEXT)

    runs = []
    for k in indices:
        stop = max(stop_steps(entry["points"][k], entry["terms"], header, "ramp")
                   for entry in arcs)
        lines = []
        for entry in arcs:
            lines += point_parameters(entry["points"][k], header, f"ramp_end_{entry['prefix']}",
                                      f"load_{entry['prefix']}", shape="ramp")
        steps = setup.steps_for(stop)
        lines += ["reset", steps.option(), *setup.options, transient_line(steps, stop)]

        # every copy's measures, each copy named by arc and point
        measures, described = [], {}
        for entry in arcs:
            point = entry["points"][k]
            measured, names, _ = point_measures(entry["copies"], point, entry["terms"], header,
                                                vdd, shape="ramp")
            lines += measured
            measures += names
            described.update({copy.index: f"{entry['data']['cell']} {arc_name(entry['arc'])} "
                                           f"{copy.label} copy at {point_text(point)}, so an "
                                           "edge did not complete in its window"
                              for copy in entry["copies"]})
        if len(set(measures)) != len(measures):
            raise PlaybackError(f"{name}: two copies give one measure name")
        runs.append(Run(f"{name}:{k}", lines, f"{name} at box point {k} ({BOX_POINTS[k]}) "
                        f"at {corner}", kind, measures=measures, stop=stop * STOP_GRID,
                        copies=described))
    session = Session(name, _circuit(name, corner, setup, parameters, blocks), runs,
                      netlists=[Path(path) for path in setup.netlists],
                      accepted=setup.accepted)

    plans = []
    for entry in arcs:
        chosen = [entry["points"][k] for k in indices]
        plans.append(ArcPlan(entry["data"]["cell"],
                             Job(entry["arc"], chosen, entry["terms"], entry["data"].get("latch")),
                             session, [run.name for run in runs], entry["supplies"],
                             [energy_window(point, entry["terms"], header, "ramp")
                              for point in chosen],
                             entry["prefix"]))
    return CellPlan(session, plans, list(indices))


# ----------------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------------
@dataclass
class LeakCopy:
    """A cell copy held in one leakage state: the source and level of each supply and
    well pin, and for a holding latch the level (0 or 1) of each storage net."""
    cell: str
    when: str
    tag: str
    sources: dict
    storage: dict = field(default_factory=dict)


def _leak_copy(data: dict, tag: str, state: dict, netlist: Path, kit: Kit,
               vdd: float) -> tuple[str, LeakCopy]:
    cell, latch = data["cell"], data.get("latch")
    power = kit.power_ports
    ports = subckt_ports(netlist, cell)
    nodes = {port: f"{tag}_{port.lower()}" for port in ports
             if port in power or port in data["outputs"]}
    mapping = port_nodes(ports, nodes, {}, state["inputs"], lambda port: PlaybackError(
        f"{cell} port {port} is neither a supply, an input of state {state['when']} nor an "
        "output"))
    supplies, sources = [], {}
    for port in ports:
        if port in power:
            level = vdd if power[port] == "vdd" else 0.0
            supplies.append(f"v{nodes[port]} {nodes[port]} 0 {level:g}")
            sources[port] = (f"v{nodes[port]}", level)
    text = Template((DECKS / "playback_leak_copy.sp").read_text()).substitute(
        when=state["when"], supplies="\n".join(supplies), tag=tag, ports=" ".join(mapping),
        cell=cell)

    # a holding latch is preset to its stored value and let go, as the arc decks do
    levels, holds = stored_levels(data, state)
    storage = {}
    if holds:
        text += preset_text(latch, tag, state["inputs"][latch["state_pin"]], vdd)
        storage = {net: levels[net] for net in latch["storage"]}
    return text, LeakCopy(cell, state["when"], tag, sources, storage)


def leak_session(cells: list[dict], corner: str, kit: Kit, name: str,
                 setup: Setup) -> tuple[Session, list[LeakCopy]]:
    """A copy of each cell in each of its leakage states and one transient, which
    measures every supply current and every held storage net at its end."""
    vdd = corner_of(corner)["vdd"]
    blocks, copies = [], []
    for index, data in enumerate(cells):
        for number, state in enumerate(data["leakage_states"]):
            text, copy = _leak_copy(data, f"c{index}l{number}", state,
                                    Path(setup.netlist_of(data)), kit, vdd)
            blocks.append(text)
            copies.append(copy)
    if not copies:
        raise PlaybackError(f"{name}: no leakage state to play back")
    if any(copy.storage for copy in copies):
        blocks.append(PRESET_RELEASE_TEXT)

    at = f"{LEAK_STOP - 1}e-11"
    steps = setup.steps_for(LEAK_STOP)
    lines = [steps.option(), *setup.options, transient_line(steps, LEAK_STOP)]
    measures, described = [], {}
    for copy in copies:
        for port, (source, _) in copy.sources.items():
            lines.append(f"meas tran {copy.tag}_{port.lower()} find i({source}) at={at}")
            measures.append(f"{copy.tag}_{port.lower()}")
        for k, net in enumerate(copy.storage):
            lines.append(f"meas tran {copy.tag}_storage{k} find v(x{copy.tag}.{net}) at={at}")
            measures.append(f"{copy.tag}_storage{k}")
        described[copy.tag] = f"{copy.cell} leakage state {copy.when} copy"
    run = Run(name, lines, f"{name} at {corner}", "playback", measures=measures,
              stop=LEAK_STOP * STOP_GRID, copies=described)
    return Session(name, _circuit(name, corner, setup, [], blocks), [run],
                   netlists=[Path(path) for path in setup.netlists],
                   accepted=setup.accepted), copies


def leak_values(copies: list[LeakCopy], values: dict, vdd: float) -> dict:
    """Leakage power in nW of every leakage copy, by cell and state. A holding copy
    whose storage nets settled away from its stored value fails."""
    found = {}
    for copy in copies:
        for k, (net, level) in enumerate(copy.storage.items()):
            volts = values[f"{copy.tag}_storage{k}"]
            if abs(volts - level * vdd) > STORAGE_MARGIN * vdd:
                raise PlaybackError(f"{copy.cell} leakage state {copy.when}: storage net {net} "
                                    f"settled at {volts:.3f} V against {level * vdd:g} V")
        # a source's current is negative while it delivers
        power = sum(-level * values[f"{copy.tag}_{port.lower()}"]
                    for port, (_, level) in copy.sources.items())
        found.setdefault(copy.cell, {})[copy.when] = power * 1e9
    return found


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
def table_error(played: float, reference: float) -> dict:
    """The error of a played value against the transistor's, in ps, in percent of the
    transistor's value and as a share of the bound (5% or 2 ps)."""
    error = played - reference
    return {"ps": error * 1e3, "percent": error / abs(reference) * 100 if reference else math.inf,
            "ratio": abs(error) / max(PERCENT / 100 * abs(reference), FLOOR_NS)}


def worst_error(played: list, reference: list) -> dict:
    """The largest error over the box points, by its share of the bound, with the
    point's index."""
    if not played or len(played) != len(reference):
        raise PlaybackError(f"{len(played)} played values against {len(reference)}")
    errors = [dict(table_error(a, b), point=k, played=a, reference=b)
              for k, (a, b) in enumerate(zip(played, reference))]
    return max(errors, key=lambda entry: entry["ratio"])


def largest_gap(responses: list) -> float:
    """The closed form's largest gap from the exact delay over the box points, in
    percent of the exact delay, with its sign."""
    gaps = [(entry["closed_form"] - entry["delay"]) / entry["delay"] * 100
            for entry in responses]
    return max(gaps, key=abs)


def sampled_rows(build: Path, corner: str, data: dict, arc: dict, points: list) -> list:
    """The sample rows of the transistor netlist at each of points, None where the
    samples hold no row at exactly that slew and load."""
    rows = read_rows(samples_path(build, corner, data["cell"], arc))
    found = []
    for point in points:
        match = [row for row in rows if row["slew"] == point.slew and row["load"] == point.load]
        found.append(match[0] if match else None)
    return found


def lecture_verdict(build: Path, corner: str, data: dict, arc: dict) -> float | None:
    """The held-out worst of the lecture's plain form that chelm fit wrote, as a share of
    the bound."""
    path = fit_path(build, corner, data["cell"], arc)
    if not path.is_file():
        return None
    value = json.loads(path.read_text()).get("lecture_held_out_worst_ratio")
    return value if isinstance(value, (int, float)) and math.isfinite(value) else None


def channel_leakage(data: dict, fits: dict, vdd: float) -> dict:
    """The leakage model's stack solver on the channel law alone, in nW, by state: the
    same equations as the behavioural devices. The model proper adds each off device's
    drain junction, which also moves the voltages of the stack nodes."""
    netlist = Path(data["netlist"])
    devices = read_subckt(netlist, data["cell"]).devices
    rails = {port: vdd if POWER_PORTS[port] == "vdd" else 0.0
             for port in subckt_ports(netlist, data["cell"]) if port in POWER_PORTS}
    return {state["when"]: solve_state(devices, state_levels(data, state, rails, vdd), fits,
                                       None, vdd)["power_w"] * 1e9
            for state in data["leakage_states"]}


def _states(path: Path, step: str) -> dict:
    """Leakage entries by cell and when."""
    if not path.is_file():
        raise PlaybackError(f"{path} is missing; run chelm {step} first")
    try:
        states = json.loads(path.read_text())["states"]
        return {cell: {entry["when"]: entry for entry in entries}
                for cell, entries in states.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise PlaybackError(f"{path} is garbled: {error}") from None


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def _includes(build: Path, paths: list) -> list[str]:
    return [f'.include "{build_include(path, build)}"' for path in paths]


def _measured_sweeps(build: Path, corner: str) -> tuple[list, str]:
    """The flavours of the device decks and the text of their iv sweep."""
    path = build / corner / "samples" / "devices.json"
    if not path.is_file():
        raise PlaybackError(f"{path} is missing; run chelm sample first")
    try:
        sweeps = json.loads(path.read_text())
        return ([tuple(entry) for entry in sweeps["flavours"]],
                sweeps["results"][f"iv_{corner}"]["files"][f"iv_{corner}.txt"])
    except (ValueError, KeyError, TypeError):
        raise PlaybackError(f"{path} holds no iv sweep of {corner}") from None


def _network_sessions(cells: list[dict], corner: str, header: dict, grids, fits: dict,
                      vdd: float) -> tuple[Session, list, list]:
    """One session of every arc's networks, a run a box point, with each network's exact
    response there. Each entry of the list names an arc and its networks as (index,
    network, ramp parameter, load parameter)."""
    arcs, every = [], []
    for index, data in enumerate(cells):
        for number, arc in enumerate(data["arcs"]):
            prefix = f"c{index}a{number}"
            points = box_points(*grids(data["cell"], arc["related_pin"], arc["pin"]))
            own = [(f"{prefix}{network.output_edge[0]}", network, f"ramp_end_{prefix}",
                    f"load_{prefix}") for network in arc_networks(data, arc, fits)]
            arcs.append((data, arc, points, own))
            every += [(entry, points) for entry in own]
    name = f"playback-networks-{corner}"
    exact, runs = [], []
    for k, label in enumerate(BOX_POINTS):
        at = {entry[0]: points[k] for entry, points in every}
        exact.append({index: response(network, at[index].slew, at[index].load, header, vdd)
                      for (index, network, _, _), _ in every})
        runs.append(network_run(f"{name}:{k}", f"arc networks at box point {k} ({label}) at "
                                f"{corner}", [entry for entry, _ in every], at, exact[k],
                                header, vdd, "playback"))
    circuit = network_circuit([entry for entry, _ in every], corner, header,
                              f"networks of every arc at {corner}")
    return Session(name, circuit, runs), arcs, exact


def check_playback(cells: list[dict], corner: str, build: Path, kit: Kit,
                   pool: Pool | None = None) -> tuple[list[str], dict]:
    """Play back the device fits and every arc's network of the cells at the corner.
    Fails on an I-V figure off the fitter's own, a network run off its exact solution,
    a playback that cannot run or a figure that is missing; the errors against the
    transistor netlist are reported and gate nothing."""
    started = time.time()
    build = Path(build)
    vdd = corner_of(corner)["vdd"]
    liberty = KitLiberty(kit.liberty(corner))
    # each lookup reads the kit Liberty afresh, so one a (cell, pin, related pin)
    grids = functools.lru_cache(maxsize=None)(liberty.grids)
    fits = device_fit(corner, build)
    pool = pool or Pool(build, kit, corner)
    entries, measured_text = _measured_sweeps(build, corner)

    # behavioural devices and netlists
    folder = build / corner / "playback"
    devices_path = folder / "devices.spice"
    write_atomic(devices_path, device_file(fits, corner))
    behavioural = {}
    for data in cells:
        behavioural[data["cell"]] = folder / f"{data['cell']}.spice"
        write_atomic(behavioural[data["cell"]],
                     behavioural_netlist(Path(data["netlist"]), data["cell"], fits))

    def played_setup(paths: list) -> Setup:
        return Setup(lambda data: behavioural[data["cell"]], "* behavioural devices",
                     _includes(build, paths), paths, OPERATING_POINT_NOTES,
                     OPERATING_POINT_OPTIONS, PLAYBACK_STEPS, PLAYBACK_STEP_COUNT)

    # the transistor netlist at every arc's centre, the behavioural cells at every box
    # point, the leakage states and the networks
    reference = cell_plan(
        cells, corner, kit, liberty.header, grids, fits, f"playback-reference-{corner}",
        Setup(lambda data: data["netlist"], f'.lib "{kit.models}" {kit.section(corner)}',
              [f'.include "{include_path(Path(data["netlist"]))}"' for data in cells],
              [data["netlist"] for data in cells]), [CENTRE], "playback")
    played = [cell_plan([data], corner, kit, liberty.header, grids, fits,
                        f"playback-{data['cell']}-{corner}",
                        played_setup([devices_path, behavioural[data["cell"]]]),
                        list(range(len(BOX_POINTS))), "playback") for data in cells]
    leak, leak_copies = leak_session(
        cells, corner, kit, f"playback-leakage-{corner}",
        played_setup([devices_path] + [behavioural[data["cell"]] for data in cells]))
    iv = iv_session(corner, kit, build, devices_path, entries)
    networks, arcs, exact = _network_sessions(cells, corner, liberty.header, grids, fits, vdd)

    # the largest first, so that two cores finish together
    sessions = sorted([plan.session for plan in played], key=lambda s: -len(s.circuit))
    results = pool.run([reference.session, iv] + sessions + [leak, networks])

    report = {"corner": corner, "iv": {}, "arcs": {}, "leakage": {}}
    failures = _iv_part(report, fits, entries, corner, measured_text,
                        results[iv.runs[0].name]["files"][f"{iv.name}.txt"])
    failures += _arc_part(report, build, corner, arcs, exact, reference, played, networks,
                          results, vdd)
    failures += _leakage_part(report, build, corner, cells, fits,
                              leak_values(leak_copies, results[leak.runs[0].name]["values"],
                                          vdd))
    report["seconds"] = time.time() - started
    report["core_seconds"] = {kind: entry["seconds"] + entry["cached_seconds"]
                              for kind, entry in pool.tally().items()}
    write_atomic(folder / "results.json", json.dumps(report, indent=1))
    return failures, report


def _iv_part(report: dict, fits: dict, entries: list, corner: str, measured_text: str,
             played_text: str) -> list[str]:
    failures = []
    measured = read_sweeps(measured_text, corner, entries)
    played = read_sweeps(played_text, corner, entries)
    for key in sorted(fits):
        figures = iv_figures(measured, played, fits[key], key)
        failures += iv_faults(key, figures, fits[key])
        report["iv"][key] = {region: dict(figures[region], fit_rms=fits[key].get(rms),
                                          fit_worst=fits[key].get(worst))
                             for region, rms, worst in REGIONS}
    return failures


def _arc_part(report: dict, build: Path, corner: str, arcs: list, exact: list,
              reference: CellPlan, played: list, networks: Session, results: dict,
              vdd: float) -> list[str]:
    """Each arc's behavioural cell and exact network against the transistor netlist, and
    each network's ngspice run against its exact solution."""
    failures = []
    centre = {(item.cell, arc_name(item.job.arc)): collect(item, results, vdd)[0]
              for item in reference.plans}
    rows = {(item.cell, arc_name(item.job.arc)): collect(item, results, vdd)
            for plan in played for item in plan.plans}
    for data, arc, points, own in arcs:
        key = (data["cell"], arc_name(arc))
        transistor = sampled_rows(build, corner, data, arc, points[:CENTRE]) + [centre[key]]
        missing = [k for k, row in enumerate(transistor) if row is None]
        if missing:
            failures += [f"{key[0]} {key[1]}: the samples hold no transistor row at box point "
                         f"{k} ({BOX_POINTS[k]})" for k in missing]
            continue
        entry = {"lecture": lecture_verdict(build, corner, data, arc), "cell": {},
                 "network": {}, "exact": 0.0, "gap": {},
                 "percent": {"cell": {}, "network": {}}}
        if entry["lecture"] is None:
            failures.append(f"{key[0]} {key[1]}: the fit file holds no held-out worst of the "
                            "lecture's plain form")
        for table in TABLES:
            played = [row[table] for row in rows[key]]
            entry["cell"][table] = worst_error(played, [row[table] for row in transistor])
            entry["percent"]["cell"][table] = [table_error(value, row[table])["percent"]
                                               for value, row in zip(played, transistor)]

        for index, network, _, _ in own:
            edge = network.output_edge
            for k, label in enumerate(BOX_POINTS):
                values = results[networks.runs[k].name]["values"]
                ran = {"delay": values[f"{index}_out_delay"] * 1e9,
                       "slew": values[f"{index}_out_slew"] * 1e9}
                failures += network_faults(network, f"box point {k} ({label})",
                                           exact[k][index], ran)
                for kind, value in ran.items():
                    allowed = max(NETWORK_PERCENT / 100 * abs(exact[k][index][kind]),
                                  NETWORK_FLOOR_NS)
                    entry["exact"] = max(entry["exact"],
                                         abs(value - exact[k][index][kind]) / allowed)
            for kind, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                played = [exact[k][index][kind] for k in range(len(BOX_POINTS))]
                entry["network"][table] = worst_error(played, [row[table] for row in transistor])
                entry["percent"]["network"][table] = [
                    table_error(value, row[table])["percent"]
                    for value, row in zip(played, transistor)]
            entry["gap"][f"cell_{edge}"] = largest_gap([exact[k][index]
                                                        for k in range(len(BOX_POINTS))])
        report["arcs"][f"{key[0]} {key[1]}"] = entry
    return failures


def _leakage_part(report: dict, build: Path, corner: str, cells: list[dict], fits: dict,
                  played: dict) -> list[str]:
    """Each state's behavioural leakage against the direct run of the transistor netlist
    and against the leakage model's stack solver on the channel law alone."""
    failures = []
    direct = _states(build / corner / "samples" / "leakage.json", "sample")
    model = _states(build / corner / "fit" / "leakage.json", "fit")
    vdd = corner_of(corner)["vdd"]
    for data in cells:
        channel = channel_leakage(data, fits, vdd)
        for state in data["leakage_states"]:
            when = state["when"]
            direct_nw = direct.get(data["cell"], {}).get(when, {}).get("power_nw")
            model_nw = model.get(data["cell"], {}).get(when, {}).get("power_nw")
            if not all(isinstance(value, (int, float)) and value > 0
                       for value in (direct_nw, model_nw, channel[when])):
                failures.append(f"{data['cell']} {when}: no direct leakage ({direct_nw!r}), "
                                f"model ({model_nw!r}) or channel leakage ({channel[when]!r})")
                continue
            value = played[data["cell"]][when]
            report["leakage"].setdefault(data["cell"], {})[when] = {
                "playback_nw": value, "direct_nw": direct_nw, "model_nw": model_nw,
                "channel_nw": channel[when],
                "direct_percent": (value - direct_nw) / direct_nw * 100,
                "channel_percent": (value - channel[when]) / channel[when] * 100}
    return failures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _figure(value) -> str:
    return "     -" if value is None else f"{value:6.4f}"


def _error(entry: dict) -> str:
    return f"{entry['percent']:+8.1f}% {entry['ps']:+8.1f} ps @{entry['point']}"


def report_lines(report: dict) -> list[str]:
    corner = report["corner"]
    lines = [f"I-V playback at {corner}: relative error of each behavioural device against "
             "the transistor over the points of each fitted region, rms and worst, each "
             "beside the fitter's own figure"]
    for key, regions in report["iv"].items():
        for region, entry in regions.items():
            lines.append(f"  {key:45s} {region:12s} {entry['points']:5d} points  rms "
                         f"{_figure(entry['rms'])} ({_figure(entry['fit_rms'])})  worst "
                         f"{_figure(entry['worst'])} ({_figure(entry['fit_worst'])})")

    lines.append(f"cell playback at {corner}: behavioural cell against the transistor netlist "
                 "at the box points (@0 to @4: " + ", ".join(BOX_POINTS) + "), the error of "
                 "largest share of the bound in each table, in percent of the transistor's "
                 "value and in ps, and the lecture form's held-out worst (share of the bound)")
    for name, entry in report["arcs"].items():
        lecture = "-" if entry["lecture"] is None else f"{entry['lecture']:.2f}"
        lines.append(f"  {name:50s} " + "  ".join(f"{table} {_error(entry['cell'][table])}"
                                                  for table in TABLES)
                     + f"  lecture {lecture}")

    lines.append(f"network playback at {corner}: the exact solution of each arc's switched-"
                 "resistor network against the transistor netlist, as above; its ngspice run "
                 "against it, the largest share of the allowance of "
                 f"{NETWORK_PERCENT:g}% or {NETWORK_FLOOR_NS * 1e3:g} ps; and ln2 times the "
                 "Elmore delay against it, the largest gap in percent")
    for name, entry in report["arcs"].items():
        lines.append(f"  {name:50s} " + "  ".join(f"{table} {_error(value)}"
                                                  for table, value in entry["network"].items())
                     + f"  ngspice {entry['exact']:.3f}  closed form "
                     + " ".join(f"{table} {gap:+.1f}%" for table, gap in entry["gap"].items()))

    lines.append(f"leakage playback at {corner}: behavioural cell in each state (nW) against "
                 "the direct run of the transistor netlist and against the leakage model's "
                 "stack solver on the channel law alone, the behavioural devices' equations")
    for cell, states in report["leakage"].items():
        for when, entry in states.items():
            lines.append(f"  {cell:45s} {when:16s} {entry['playback_nw']:10.6f}  direct "
                         f"{entry['direct_nw']:10.6f} {entry['direct_percent']:+7.1f}%  "
                         f"channel {entry['channel_nw']:10.6f} "
                         f"{entry['channel_percent']:+7.1f}%")
    spent = sum(report["core_seconds"].values())
    lines.append(f"playback at {corner}: {report['seconds']:.1f} s, {spent:.1f} ngspice "
                 "core-seconds")
    return lines
