# ----------------------------------------------------------------------------
# pool.py  ngspice job pool: sessions, cache, progress, interrupt
# ----------------------------------------------------------------------------
import fcntl
import os
import queue
import signal
import subprocess
import sys
import threading
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .cache import RunCache, run_key
from .session import (MARK, Session, SessionFailed, SimulationError, check_deck, check_session,
                      deck_text, load_elapsed, read_session, run_elapsed, run_text, run_values,
                      segments)

TICKS = os.sysconf("SC_CLK_TCK")


def job_count() -> int:
    value = os.environ.get("CHELM_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"CHELM_JOBS must be a whole number of 1 or more, not '{value}'")
    return int(value)


class Interrupted(KeyboardInterrupt):
    """An interrupt during a pool run, with what it left undone."""

    def __init__(self, sessions: list[str], runs: int):
        super().__init__()
        self.sessions = sessions
        self.runs = runs

    def __str__(self):
        if not self.sessions:
            return "interrupted"
        names = ", ".join(self.sessions[:6]) + (
            f" and {len(self.sessions) - 6} more" if len(self.sessions) > 6 else "")
        return (f"interrupted; left undone {len(self.sessions)} "
                f"session{'' if len(self.sessions) == 1 else 's'} with {self.runs} "
                f"run{'' if self.runs == 1 else 's'} ({names}); every finished run is "
                "cached")


@dataclass
class Part:
    """The runs of a session that the cache does not hold, as one ngspice process."""
    session: Session
    todo: list
    reason: str = ""

    @property
    def runs(self):
        return [run for run, _ in self.todo]


@dataclass
class Outcome:
    code: int
    seconds: float
    stdout: str
    stderr: str
    files: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
class Progress:
    """Runs done of all, sessions running and core-seconds so far: a line rewritten in
    place every interval on a terminal, and a line a finished session otherwise."""

    def __init__(self, stream=None, interval: float = 2.0):
        self.stream = stream
        self.interval = interval
        self.shown = False

    def _out(self):
        return self.stream if self.stream is not None else sys.stdout

    def terminal(self) -> bool:
        try:
            return self._out().isatty()
        except (AttributeError, ValueError):
            return False

    def tick(self, done: int, total: int, running: int, seconds: float):
        if not self.terminal():
            return
        line = (f"{done}/{total} runs done, {running} session{'' if running == 1 else 's'} "
                f"running, {seconds:.0f} core-s")
        self._out().write("\r" + line.ljust(60))
        self._out().flush()
        self.shown = True

    def finished(self, name: str, runs: int, seconds: float, done: int, total: int,
                 running: int):
        if self.terminal():
            return
        self._out().write(f"session {name}: {runs} run{'' if runs == 1 else 's'} in "
                          f"{seconds:.1f} core-s; {done}/{total} runs done, {running} "
                          "running\n")
        self._out().flush()

    def close(self):
        if self.shown:
            self._out().write("\n")
            self._out().flush()
            self.shown = False


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
class Pool:
    def __init__(self, build: Path, kit, corner: str, jobs: int | None = None,
                 progress: Progress | None = None):
        self.build = Path(build)
        self.kit = kit
        self.models = Path(kit.models)
        self.section = kit.section(corner)
        self.jobs = jobs or job_count()
        self.progress = progress or Progress()
        self.cache = RunCache(self.build)
        self.runs = self.build / "runs"
        self.lock = threading.Lock()
        self.kinds: dict[str, dict] = {}
        self.processes: dict[int, tuple] = {}
        self.stopping = False
        self.seconds_done = 0.0

    def spiceinit(self) -> str:
        return "\n".join(["set num_threads=1"] + list(self.kit.spiceinit)) + "\n"

    # ------------------------------------------------------------------------
    # Tallies
    # ------------------------------------------------------------------------
    def _kind(self, kind: str) -> dict:
        return self.kinds.setdefault(kind, {"ran": 0, "cached": 0, "sessions": 0,
                                            "seconds": 0.0, "cached_seconds": 0.0})

    def tally(self) -> dict:
        """Per kind of run: runs made and taken from the cache, ngspice processes
        started, and core-seconds. A run's core-seconds hold its share of its session's
        model load, and a cached run counts those of the run that made the entry."""
        with self.lock:
            return {kind: dict(entry) for kind, entry in self.kinds.items()}

    # ------------------------------------------------------------------------
    # Run folders
    # ------------------------------------------------------------------------
    def _folders(self) -> tuple[queue.Queue, list]:
        """A run folder a job, each claimed by a lock on its own file, so that two
        chelm processes on one build (two corners at once) never share a folder. The
        locks go with the returned handles."""
        folders, handles = queue.Queue(), []
        index = 0
        while len(handles) < self.jobs:
            folder = self.runs / f"worker{index}"
            index += 1
            folder.mkdir(parents=True, exist_ok=True)
            handle = open(folder / "claim", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            handles.append(handle)
            (folder / ".spiceinit").write_text(self.spiceinit())
            folders.put(folder)
        return folders, handles

    def _execute(self, part: Part, folders: queue.Queue) -> Outcome | None:
        folder = folders.get()
        try:
            if self.stopping:
                return None
            for run in part.runs:
                for output in run.outputs:
                    (folder / output).unlink(missing_ok=True)
            text = deck_text(part.session, part.runs)
            check_deck(text)
            (folder / "deck.sp").write_text(text)
            with open(folder / "deck.out", "w") as out, open(folder / "deck.err", "w") as err:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                           stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                           start_new_session=True)
                with self.lock:
                    self.processes[process.pid] = (part, folder)
                    if self.stopping:
                        _kill(process.pid)
                # the child's own CPU time: one thread, so core-seconds
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
                with self.lock:
                    del self.processes[process.pid]
            if self.stopping:
                return None
            files = {}
            for run in part.runs:
                files[run.name] = {output: (folder / output).read_text()
                                   for output in run.outputs if (folder / output).is_file()}
            return Outcome(process.returncode, usage.ru_utime + usage.ru_stime,
                           (folder / "deck.out").read_text(errors="replace"),
                           (folder / "deck.err").read_text(errors="replace"), files)
        finally:
            folders.put(folder)

    def _live_seconds(self) -> tuple[float, int]:
        """Core-seconds of the processes still running, and the runs they have printed
        as done so far (ngspice buffers its output, so the count lags)."""
        seconds, done = 0.0, 0
        with self.lock:
            running = list(self.processes.items())
        for pid, (_, folder) in running:
            try:
                fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
                seconds += (int(fields[11]) + int(fields[12])) / TICKS
                text = (folder / "deck.out").read_text(errors="replace")
                done += sum(mark.group(2) == "end" for mark in MARK.finditer(text))
            except (OSError, IndexError, ValueError):
                pass
        return seconds, done

    # ------------------------------------------------------------------------
    # Judging a finished process
    # ------------------------------------------------------------------------
    def _judge(self, part: Part, outcome: Outcome, work: deque, results: dict,
               errors: list) -> int:
        """Cache the good runs of a finished process and note the failed ones; returns
        the count of runs settled either way."""
        runs = part.runs
        try:
            outputs = read_session(outcome.stdout, outcome.stderr, outcome.code, runs,
                                   part.session.accepted)
            load = load_elapsed(outcome.stdout)
        except SessionFailed as failure:
            with self.lock:
                for run in runs:
                    self._kind(run.kind)["seconds"] += outcome.seconds / len(runs)
            # a run whose own output shows the failure is named by its mark
            named = []
            try:
                for run, output in zip(runs, segments(outcome.stdout, len(runs))):
                    try:
                        run_values(output, run)
                    except SimulationError as error:
                        named.append(error)
            except SessionFailed:
                pass
            if named:
                errors += [SimulationError(f"{error}; {failure}") for error in named]
                return len(runs)
            if len(runs) > 1:
                # which run failed is unknown, so each half is run again on its own
                half = len(part.todo) // 2
                for todo in (part.todo[half:], part.todo[:half]):
                    work.appendleft(Part(part.session, todo, str(failure)))
                return 0
            errors.append(SimulationError(
                f"{runs[0].about}: {failure}"
                + (" (found by running the runs of a failed session apart)"
                   if part.reason else "")))
            return 1

        # the process's core-seconds shared out by the elapsed time of each part
        elapsed = [run_elapsed(output) for output in outputs]
        spent = load + sum(value or 0.0 for value in elapsed)
        scale = outcome.seconds / spent if spent > 0 else 0.0
        load_share = load * scale / len(runs)
        for (run, key), output, own in zip(part.todo, outputs, elapsed):
            seconds = (own or 0.0) * scale
            try:
                if own is None:
                    raise SimulationError(f"{run.about}: no elapsed time of its own")
                values = run_values(output, run)
                missing = [name for name in run.outputs if name not in outcome.files[run.name]]
                if missing:
                    raise SimulationError(f"{run.about}: ngspice wrote no {', '.join(missing)}")
            except SimulationError as error:
                errors.append(error)
                with self.lock:
                    self._kind(run.kind)["seconds"] += seconds + load_share
                continue
            entry = {"run": run.name, "about": run.about, "session": part.session.name,
                     "output": output, "files": outcome.files[run.name], "seconds": seconds,
                     "load_seconds": load_share}
            self.cache.put(key, entry)
            results[run.name] = {"values": values, "files": entry["files"],
                                 "seconds": seconds, "load_seconds": load_share,
                                 "cached": False}
            with self.lock:
                kind = self._kind(run.kind)
                kind["ran"] += 1
                kind["seconds"] += seconds + load_share
        return len(runs)

    # ------------------------------------------------------------------------
    # Run
    # ------------------------------------------------------------------------
    def run(self, sessions: list[Session]) -> dict[str, dict]:
        """Values, files and core-seconds of every run of the sessions, by run name.
        Each run is taken from the cache when its key is there; the others run in one
        ngspice process a session. A failed run is an error naming it, raised once the
        processes already started have ended."""
        names = [run.name for session in sessions for run in session.runs]
        if len(set(names)) != len(names):
            raise ValueError("run names must be unique")
        spiceinit = self.spiceinit()
        results, work = {}, deque()
        for session in sessions:
            check_session(session)
            todo = []
            for run in session.runs:
                key = run_key(run_text(session, run, spiceinit), session.netlists,
                              self.models, self.section)
                found = self._cached(key, run)
                if found is None:
                    todo.append((run, key))
                else:
                    results[run.name] = found
            if todo:
                work.append(Part(session, todo))
        total, done = len(names), len(results)
        with self.lock:
            for session in sessions:
                for run in session.runs:
                    self._kind(run.kind)
        if not work:
            return results

        folders, claims = self._folders()
        errors: list[SimulationError] = []
        running: dict = {}
        executor = ThreadPoolExecutor(max_workers=self.jobs)
        self.stopping = False
        try:
            while work or running:
                while work and len(running) < self.jobs and not errors:
                    part = work.popleft()
                    with self.lock:
                        # a process counts once, under the kind of its first run
                        self._kind(part.runs[0].kind)["sessions"] += 1
                    running[executor.submit(self._execute, part, folders)] = part
                if not running:
                    break
                finished, _ = wait(running, timeout=self.progress.interval,
                                   return_when=FIRST_COMPLETED)
                for future in finished:
                    part = running.pop(future)
                    outcome = future.result()
                    if outcome is None:
                        continue
                    done += self._judge(part, outcome, work, results, errors)
                    self.seconds_done += outcome.seconds
                    self.progress.finished(part.session.name, len(part.runs), outcome.seconds,
                                           done, total, len(running))
                live, printed = self._live_seconds()
                self.progress.tick(min(total, done + printed), total, len(running),
                                   self.seconds_done + live)
        except KeyboardInterrupt:
            undone = [part for part in running.values()] + list(work)
            self._stop(executor)
            self.progress.close()
            raise Interrupted([part.session.name for part in undone],
                              sum(len(part.todo) for part in undone)) from None
        except BaseException:
            self._stop(executor)
            self.progress.close()
            raise
        finally:
            for handle in claims:
                handle.close()
        executor.shutdown(wait=True)
        self.progress.close()
        if errors:
            more = f" (and {len(errors) - 1} more failed runs)" if len(errors) > 1 else ""
            raise SimulationError(f"{errors[0]}{more}")
        return results

    def _stop(self, executor: ThreadPoolExecutor):
        """Kill every ngspice process of this pool by its process group and discard
        what it wrote; runs already judged stay cached."""
        with self.lock:
            self.stopping = True
            pids = list(self.processes)
        for pid in pids:
            _kill(pid)
        executor.shutdown(wait=True, cancel_futures=True)

    def _cached(self, key: str, run) -> dict | None:
        entry = self.cache.get(key)
        if entry is None:
            return None
        try:
            values = run_values(entry["output"], run)
            files = entry["files"]
            seconds, load = float(entry["seconds"]), float(entry["load_seconds"])
            if any(name not in files for name in run.outputs):
                return None
        except (SimulationError, KeyError, TypeError, ValueError):
            return None
        with self.lock:
            kind = self._kind(run.kind)
            kind["cached"] += 1
            kind["cached_seconds"] += seconds + load
        return {"values": values, "files": files, "seconds": seconds, "load_seconds": load,
                "cached": True}


def _kill(pid: int):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
