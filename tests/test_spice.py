# ----------------------------------------------------------------------------
# test_spice.py  Sessions, their reader, cache keys, pool and interrupt
# ----------------------------------------------------------------------------
import io
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from chelm.kit import Kit, netlist_copy
from chelm.spice import (Pool, Progress, Run, Session, SimulationError, include_path,
                         job_count, run_key, write_atomic)
from chelm.spice.cache import RunCache
from chelm.spice.session import (SessionFailed, check_deck, check_session, deck_text,
                                 read_session, run_text, run_values)

CORNER = "tt_025C_1v80"

# A circuit without the kit's model cards loads in milliseconds. The B source is
# singular when k = 1: the operating point then fails every stepping method and is
# found by ngspice's transient fallback, which leaves y at 1e12 V, reaches the stop
# time and prints every measure. Under a step of 1e-22 s the level 1 transistor stops
# the transient with 'timestep too small', and ngspice goes on to the next run.
RC = """* chelm test circuit: r c, a b source and a transistor
.param r=1k k=0
v1 a 0 pwl(0 0 1n 1)
r1 a b {r}
c1 b 0 1p
b1 y 0 V={k}*V(y)+1
r2 y 0 1k
vd dd 0 1.8
r3 dd d 10k
m1 d a 0 0 nch w=1u l=0.15u
.model nch nmos level=1 vto=0.4 kp=200u cgso=1e-10 cgdo=1e-10 cbd=1f cbs=1f
"""
MEASURE = "meas tran t50 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1"


def rc_run(name, r="1k", k=0, stop="5n", step="10p", reltol="1e-6", extra=(), kind="start"):
    lines = [f"alterparam r={r}", f"alterparam k={k}", "reset", f"option reltol={reltol}",
             f"tran {step} {stop}", MEASURE, *extra]
    return Run(name, lines, f"point {name} (r {r}, k {k})", kind, measures=["t50"],
               stop=float(stop.replace("n", "e-9")))


def pool(build, jobs=2, stream=None):
    return Pool(build, Kit(), CORNER, jobs=jobs, progress=Progress(stream or io.StringIO()))


def key(session, run):
    kit = Kit()
    text = run_text(session, run, Pool(Path("unused"), kit, CORNER, jobs=1).spiceinit())
    return run_key(text, session.netlists, kit.models, kit.section(CORNER))


# ----------------------------------------------------------------------------
# Writer rules (review findings K1 and K3)
# ----------------------------------------------------------------------------
def test_a_run_that_leaves_out_a_parameter_is_refused():
    good = rc_run("a")
    check_session(Session("s", RC, [good]))
    without = Run("b", [line for line in good.lines if not line.startswith("alterparam k")],
                  "b", "start", measures=["t50"], stop=5e-9)
    with pytest.raises(SimulationError, match="run b leaves k out"):
        check_session(Session("s", RC, [good, without]))
    no_reset = Run("c", [line for line in good.lines if line != "reset"], "c", "start")
    with pytest.raises(SimulationError, match="leaves the reset out"):
        check_session(Session("s", RC, [no_reset]))
    late = Run("d", good.lines + ["alterparam r=2k"], "d", "start")
    with pytest.raises(SimulationError, match="alterparam r after reset"):
        check_session(Session("s", RC, [late]))
    stray = Run("e", ["alterparam q=1"] + good.lines, "e", "start")
    with pytest.raises(SimulationError, match="alters q, which the circuit does not declare"):
        check_session(Session("s", RC, [stray]))


def test_a_run_that_leaves_out_an_option_of_another_run_is_refused():
    first, second = rc_run("a"), rc_run("b")
    second.lines = [line for line in second.lines if not line.startswith("option")]
    with pytest.raises(SimulationError, match="run b sets options"):
        check_session(Session("s", RC, [first, second]))
    with pytest.raises(SimulationError, match="run a sets options"):
        check_session(Session("s", RC, [second, first]))


def test_a_circuit_with_its_own_analysis_is_refused():
    for line in (".tran 10p 5n", ".meas tran x find v(a) at=1n", ".control"):
        with pytest.raises(SimulationError, match="analyses and measures belong to the runs"):
            check_session(Session("s", RC + line + "\n", [rc_run("a")]))


def test_a_deck_without_quit_is_refused():
    text = deck_text(Session("s", RC, [rc_run("a")]), [rc_run("a")])
    check_deck(text)
    with pytest.raises(SimulationError, match="does not end with quit"):
        check_deck(text.replace("quit\n", ""))
    with pytest.raises(SimulationError, match="no control block"):
        check_deck(RC + ".end\n")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def marked(*bodies):
    return "Total elapsed time (seconds) = 5.1\n" + "".join(
        f"chelm run {tag} begin\n{body}\nelapsed time since last call (seconds) = 0.1\n"
        f"chelm run {tag} end\n" for tag, body in enumerate(bodies))


def test_values_are_read_under_their_own_mark():
    runs = [rc_run("a"), rc_run("b")]
    stdout = marked("t50 = 1.5e-10 targ= 1 trig= 0\nchelm_last = 5.000000e-09",
                    "t50 = 2.5e-10 targ= 1 trig= 0\nchelm_last = 5.000000e-09")
    outputs = read_session(stdout, "", 0, runs)
    assert [run_values(output, run) for output, run in zip(outputs, runs)] == [
        {"t50": 1.5e-10}, {"t50": 2.5e-10}]


@pytest.mark.parametrize("body, message", [
    ("chelm_last = 5e-09", r"measures t50 found no value"),
    ("t50 = 1e-10\nchelm_last = 4.9e-09", r"ended at 4\.9e-09 s, not at its stop 5e-09 s"),
    ("t50 = 1e-10", "made no plot"),
    ("t50 = 1e-10\nt50 = 2e-10\nchelm_last = 5e-09", "t50 printed more than once"),
    (" meas tran t50 trig v(a) val=0.5 rise=1 failed!\nchelm_last = 5e-09", "failed!"),
    ("t50 = failed\nchelm_last = 5e-09", "found no value"),
])
def test_a_run_missing_a_value_or_short_of_its_stop_fails(body, message):
    run = rc_run("a")
    with pytest.raises(SimulationError, match=r"point a \(r 1k, k 0\): .*" + message):
        run_values(read_session(marked(body), "", 0, [run])[0], run)


def test_the_stop_is_compared_within_one_part_in_a_million():
    """ngspice prints seven digits: a stop of 2.68333333 ns is printed 2.683333e-09."""
    run = Run("a", ["tran 1p 2.68333333n"], "a", "start", stop=2.68333333e-9)
    assert run_values("chelm_last = 2.683333e-09", run) == {}
    with pytest.raises(SimulationError, match="not at its stop"):
        run_values("chelm_last = 2.683330e-09", run)


CHECK = ("\nChecking parameters for BSIM 4.5 model x0_3:nshort_model.48\n"
         "Warning: Eta0 = -0.0286127 is negative.\n")


@pytest.mark.parametrize("stdout, stderr, code, message", [
    (marked("chelm_last = 5e-9"), "", 1, "ngspice exit 1"),
    (marked("chelm_last = 5e-9"), CHECK + CHECK, 0, None),
    (marked("chelm_last = 5e-9"), "Warning: Eta0 = -0.0286127 is negative.\n", 0, "Eta0"),
    (marked("chelm_last = 5e-9"), CHECK + "Fatal: Lpe0 is less than -Leff.\n", 0, "Fatal"),
    (marked("chelm_last = 5e-9"), CHECK + "\nWarning: singular matrix\n", 0, "singular"),
    (marked("chelm_last = 5e-9"), CHECK + "Note: Transient op started\n", 0, "Transient op"),
    (marked("chelm_last = 5e-9"), "Note: Transient op started\n", 0, "Transient op"),
    (marked("chelm_last = 5e-9"), "\n  \n", 0, None),
    (marked("chelm_last = 5e-9").replace("chelm run 0 end\n", ""), "", 0, "marks"),
    (marked("chelm_last = 5e-9", "chelm_last = 5e-9"), "", 0, "marks"),
    ("tran simulation(s) aborted\n" + marked("chelm_last = 5e-9"), "", 0, "outside every run"),
])
def test_a_failure_that_names_no_run_fails_the_session(stdout, stderr, code, message):
    if message is None:
        assert len(read_session(stdout, stderr, code, [rc_run("a")])) == 1
        return
    with pytest.raises(SessionFailed, match=message):
        read_session(stdout, stderr, code, [rc_run("a")])


# ----------------------------------------------------------------------------
# Cache keys
# ----------------------------------------------------------------------------
def test_cache_key_changes_when_an_edit_keeps_the_size(tmp_path):
    kit = Kit()
    netlist = netlist_copy("lpflow_isobufsrc_4", tmp_path, kit)
    session = Session("s", RC, [rc_run("a")], netlists=[netlist])
    before = key(session, session.runs[0])
    text = netlist.read_text()
    edited = text.replace("l=150000u", "l=300000u", 1)
    assert len(edited) == len(text) and edited != text
    netlist.write_text(edited)
    assert key(session, session.runs[0]) != before


def test_cache_key_follows_the_run_the_circuit_and_the_corner():
    kit = Kit()
    session = Session("s", RC, [rc_run("a")])
    first = key(session, session.runs[0])
    assert key(session, rc_run("b", r="2k")) != first
    assert key(session, rc_run("c", step="5p")) != first
    assert key(session, rc_run("d", reltol="1e-7")) != first
    assert key(Session("s", RC.replace("c1 b 0 1p", "c1 b 0 2p"), []), session.runs[0]) != first
    spiceinit = Pool(Path("unused"), kit, CORNER, jobs=1).spiceinit()
    text = run_text(session, session.runs[0], spiceinit)
    assert run_key(text, [], kit.models, "ss") != first
    assert run_key(text.replace("num_threads=1", "num_threads=2"), [], kit.models, "tt") != first
    # the run's name, kind and place in its session are not part of what it reads
    assert key(Session("other", RC, []), rc_run("z", kind="noise")) == first


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def test_a_point_gets_one_key_and_one_value_after_any_predecessor(tmp_path):
    """alterparam values stay set through reset until they are altered again, so every
    run sets every parameter (review finding K1)."""
    first = Session("first", RC, [rc_run("a1", r="5k"), rc_run("b1", r="2k")])
    second = Session("second", RC, [rc_run("a2", r="1k", k=0), rc_run("b2", r="2k")])
    assert key(first, first.runs[1]) == key(second, second.runs[1])
    results = pool(tmp_path / "one").run([first])
    again = pool(tmp_path / "two").run([second])
    assert results["b1"]["values"] == again["b2"]["values"]
    assert results["a1"]["values"] != results["b1"]["values"]


def test_a_session_whose_third_run_falls_back_is_rejected_and_the_rerun_names_it(tmp_path):
    """The fallback's lines go to stderr, which ngspice does not tie to a run, and the
    third run's own output looks whole (review finding K2)."""
    runs = [rc_run("p1", r="1k"), rc_run("p2", r="2k"), rc_run("p3", r="3k", k=1),
            rc_run("p4", r="4k")]
    # One job, so that the halves finish in a fixed order: with two, whether p4 starts
    # before p3 has failed depends on the load of the machine.
    first = pool(tmp_path, jobs=1)
    with pytest.raises(SimulationError, match=r"^point p3 \(r 3k, k 1\): ngspice wrote to "
                                              r"stderr: .*Transient op"):
        first.run([Session("s", RC, runs)])
    tally = first.tally()["start"]
    # the session, its two halves and p3 alone; nothing starts after a failure
    assert tally["sessions"] == 4 and tally["ran"] == 2
    again = pool(tmp_path, jobs=1)
    with pytest.raises(SimulationError, match="point p3"):
        again.run([Session("s", RC, runs)])
    assert again.tally()["start"]["cached"] == 2 and again.tally()["start"]["ran"] == 0


def test_a_middle_run_that_aborts_is_named_and_its_session_is_not_cached(tmp_path):
    """ngspice reports the abort on stderr, goes on with the next run and exits 0. The
    aborted run's own output shows it (no plot reached the stop), so it is named at
    once, and no run of the failed session is trusted."""
    runs = [rc_run("p1"), rc_run("p2", r="2k", step="1e-22"), rc_run("p3", r="3k")]
    first = pool(tmp_path)
    with pytest.raises(SimulationError, match=r"^point p2 \(r 2k, k 0\): measures t50 found "
                                              r"no value; .*its transient ended at "
                                              r"\S+ s, not at its stop 5e-09 s.*"
                                              r"tran simulation\(s\) aborted") as failure:
        first.run([Session("s", RC, runs)])
    assert "exit" not in str(failure.value)
    assert first.tally()["start"]["ran"] == 0
    again = pool(tmp_path)
    results = again.run([Session("s", RC, [runs[0], runs[2]])])
    assert not any(result["cached"] for result in results.values())


def test_a_failed_measure_names_its_copy(tmp_path):
    run = rc_run("p1")
    run.lines += ["meas tran r_out_delay trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1"]
    run.measures = ["t50", "r_out_delay"]
    run.copies = {"r": "input rise copy"}
    with pytest.raises(SimulationError, match=r"point p1 \(r 1k, k 0\): measures r_out_delay "
                                              r"found no value in the input rise copy"):
        pool(tmp_path).run([Session("failing", RC, [run])])


def test_a_fine_run_placed_last_keeps_its_own_values(tmp_path):
    """Without quit, ngspice would run the circuit again after the control block and a
    second set of results would follow the last mark (review finding K3)."""
    normal, fine = rc_run("normal", reltol="1e-3", step="100p"), rc_run("fine", step="1p")
    results = pool(tmp_path).run([Session("s", RC, [normal, fine])])
    alone = pool(tmp_path / "alone").run([Session("s", RC, [fine])])
    assert results["fine"]["values"] == alone["fine"]["values"]
    assert results["fine"]["values"] != results["normal"]["values"]


def test_a_round_with_one_changed_point_runs_exactly_one(tmp_path):
    """A round's session: seven points the cache holds and one new one."""
    points = [f"{k}00" for k in range(1, 9)]
    before = pool(tmp_path)
    before.run([Session("round1", RC, [rc_run(f"a{k}", r=r) for k, r in enumerate(points)])])
    assert before.tally()["start"]["ran"] == 8
    points[5] = "650"
    after = pool(tmp_path)
    results = after.run([Session("round2", RC, [rc_run(f"b{k}", r=r)
                                                for k, r in enumerate(points)])])
    assert after.tally()["start"] == pytest.approx(
        {"ran": 1, "cached": 7, "sessions": 1, "seconds": after.tally()["start"]["seconds"],
         "cached_seconds": after.tally()["start"]["cached_seconds"]})
    assert [name for name, result in results.items() if not result["cached"]] == ["b5"]


def test_tally_counts_core_seconds_of_runs_and_of_cached_runs(tmp_path):
    session = Session("busy", RC, [rc_run("a", step="1p", stop="50n"), rc_run("b", r="2k")])
    first = pool(tmp_path)
    results = first.run([session])
    tally = first.tally()["start"]
    assert (tally["ran"], tally["cached"], tally["sessions"]) == (2, 0, 1)
    own = sum(result["seconds"] + result["load_seconds"] for result in results.values())
    assert tally["seconds"] == pytest.approx(own) and own > 0
    # the longer transient carries the larger share
    assert results["a"]["seconds"] > results["b"]["seconds"]
    again = pool(tmp_path)
    again.run([session])
    second = again.tally()["start"]
    assert (second["ran"], second["cached"], second["sessions"]) == (0, 2, 0)
    assert second["cached_seconds"] == pytest.approx(tally["seconds"])


def test_an_entry_is_whole_or_absent(tmp_path, monkeypatch):
    path = tmp_path / "cache" / "runs" / "ab" / "entry.json"

    def stopped(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", stopped)
    with pytest.raises(KeyboardInterrupt):
        write_atomic(path, "{}")
    assert list(path.parent.iterdir()) == []
    monkeypatch.undo()
    RunCache(tmp_path).put("ab" + "0" * 62, {"output": ""})
    assert RunCache(tmp_path).get("ab" + "0" * 62)["output"] == ""
    (tmp_path / "cache" / "runs" / "ab" / ("ab" + "1" * 62 + ".json")).write_text("{")
    assert RunCache(tmp_path).get("ab" + "1" * 62) is None


def test_job_count_refuses_a_garbled_setting(monkeypatch):
    monkeypatch.setenv("CHELM_JOBS", "3")
    assert job_count() == 3
    for value in ("0", "two", "-1"):
        monkeypatch.setenv("CHELM_JOBS", value)
        with pytest.raises(ValueError):
            job_count()


def test_include_path_needs_a_netlist_copy(tmp_path):
    assert include_path(tmp_path / "netlists" / "a.spice") == "../../netlists/a.spice"
    with pytest.raises(SimulationError):
        include_path(tmp_path / "a.spice")


# ----------------------------------------------------------------------------
# Progress and interrupt
# ----------------------------------------------------------------------------
class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_prints_a_line_a_session_to_a_log(tmp_path):
    log = io.StringIO()
    pool(tmp_path, stream=log).run([Session("first", RC, [rc_run("a"), rc_run("b", r="2k")]),
                                    Session("second", RC, [rc_run("c", r="3k")])])
    lines = log.getvalue().splitlines()
    assert len(lines) == 2 and "\r" not in log.getvalue()
    assert {line.split(":")[0] for line in lines} == {"session first", "session second"}
    assert lines[-1].endswith("3/3 runs done, 0 running")
    assert "2 runs in " in log.getvalue() and "1 run in " in log.getvalue()


def test_progress_rewrites_one_line_on_a_terminal(tmp_path):
    screen = Terminal()
    slow = rc_run("slow", step="0.1p", stop="20n")
    Pool(tmp_path, Kit(), CORNER, jobs=1, progress=Progress(screen, interval=0.05)).run(
        [Session("slow", RC, [slow])])
    text = screen.getvalue()
    assert text.count("\r") >= 2 and text.endswith("\n") and text.count("\n") == 1
    assert "0/1 runs done, 1 session running" in text
    assert "session slow:" not in text


SAMPLE = """
import sys
from chelm.cli import main
sys.exit(main(sys.argv[1:]))
"""


def children(pid: int) -> list[int]:
    """ngspice processes started by pid (each leads a session of its own)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if int(fields[1]) == pid and name == "ngspice":
            found.append(int(entry.name))
    return found


def gone(pid: int) -> bool:
    """The process has ended: no entry, or a dead one that its new parent has yet to
    reap."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return True
    return state == "Z"


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_an_interrupt_kills_ngspice_at_once_and_leaves_the_cache_whole(tmp_path, number):
    """ngspice in batch mode ignores SIGINT, so the pool kills its process groups."""
    build = tmp_path / "build"
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__lpflow_clkinvkapwr_2 built\n")
    environment = dict(os.environ, PYTHONPATH=str(Path(__file__).parent.parent / "src"),
                       CHELM_JOBS="2")
    command = [sys.executable, "-c", SAMPLE, "--build", str(build)]
    subprocess.run(command + ["discover", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"],
                   env=environment, check=True, capture_output=True)
    process = subprocess.Popen(command + ["sample", "--cells", str(cells)], env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    deadline, running = time.time() + 60, []
    while time.time() < deadline and not running:
        running = children(process.pid)
        time.sleep(0.1)
    assert running, "no ngspice process started"
    time.sleep(0.5)
    sent = time.time()
    process.send_signal(number)
    out, err = process.communicate(timeout=30)
    assert time.time() - sent < 5
    assert process.returncode == 130, err
    assert "Traceback" not in err
    assert "interrupted; left undone 2 sessions with 2 runs (iv_tt_025C_1v80" in err
    assert "every finished run is cached" in err
    time.sleep(0.2)
    assert all(gone(pid) for pid in running)
    assert not children(process.pid)
    cache = build / "cache"
    entries = list(cache.rglob("*")) if cache.exists() else []
    assert not [path for path in entries if path.name.endswith(".tmp")]
    for path in entries:
        if path.is_file():
            json.loads(path.read_text())
    assert not (build / CORNER / "samples").exists()


# ----------------------------------------------------------------------------
# Results keyed by their source (review finding K15)
# ----------------------------------------------------------------------------
CHOICE = """
import sys
from chelm.sample import ROUND_SOURCES
from chelm.spice import remembered
ran = []
remembered(sys.argv[1], "round", {"rows": [1.5, 2.5]}, ROUND_SOURCES,
           lambda: ran.append(1) or [[0.1, 0.01]])
print("fitted" if ran else "cached")
"""


def test_a_planted_change_in_the_round_code_reruns_the_round(tmp_path):
    """signoff plants a fault in a copy of the tree and its build: a cached choice must
    not answer for the changed code."""
    import shutil
    source = Path(__file__).parent.parent / "src"
    planted = tmp_path / "planted" / "src"
    shutil.copytree(source, planted, ignore=shutil.ignore_patterns("__pycache__"))
    with open(planted / "chelm" / "rounds.py", "a") as handle:
        handle.write("\nSTOP_RATIO = 0.5\n")
    build = tmp_path / "build"

    def choose(tree):
        environment = dict(os.environ, PYTHONPATH=str(tree))
        return subprocess.run([sys.executable, "-c", CHOICE, str(build)], env=environment,
                              capture_output=True, text=True, check=True).stdout.strip()

    assert choose(source) == "fitted"
    assert choose(source) == "cached"
    assert choose(planted) == "fitted"
    assert choose(planted) == "cached"
    assert len(list(build.rglob("*.json"))) == 2


def test_two_pools_on_one_build_claim_their_own_run_folders(tmp_path):
    first, second = pool(tmp_path), pool(tmp_path)
    folders, claims = first._folders()
    taken = {folders.get() for _ in range(2)}
    others, more = second._folders()
    assert taken.isdisjoint({others.get() for _ in range(2)})

    for handle in claims + more:
        handle.close()
    again, last = first._folders()
    assert {again.get() for _ in range(2)} == taken
    for handle in last:
        handle.close()
