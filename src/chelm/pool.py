# ----------------------------------------------------------------------------
# pool.py  ngspice job pool and deck cache
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import queue
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kit import model_files


class SimulationError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    netlists: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    # what each copy of the deck is, by the prefix of its measure names
    copies: dict = field(default_factory=dict)

    def copy_of(self, measure: str) -> str | None:
        for prefix, text in self.copies.items():
            if measure.lower().startswith(prefix.lower() + "_"):
                return text
        return None


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\S+)", re.I | re.M)
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)", re.M)
RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(" + NUMBER + r")(?:\s|$)", re.M)


def measure_names(text: str) -> list[str]:
    return [name.lower() for name in MEAS_LINE.findall(text)]


def parse_results(log: str, expected: list[str]) -> dict[str, float]:
    """Values of every expected .meas or echo name; any missing one is an error."""
    found = {}
    for name, value in RESULT_LINE.findall(log):
        found[name.lower()] = float(value)
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing[:6])}"
                              + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return {name: found[name] for name in expected}


# ----------------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------------
_model_digest: dict[tuple, str] = {}


def models_digest(models: Path, section: str) -> str:
    key = (str(models), section)
    if key not in _model_digest:
        digest = hashlib.sha256()
        for path in model_files(models, section):
            digest.update(str(path.name).encode())
            digest.update(path.read_bytes())
        _model_digest[key] = digest.hexdigest()
    return _model_digest[key]


def cache_key(deck: Deck, models: Path, section: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    for netlist in deck.netlists:
        digest.update(Path(netlist).read_bytes())
    digest.update(models_digest(models, section).encode())
    return digest.hexdigest()


def include_path(netlist: Path) -> str:
    """The netlist copy as a run folder (build/runs/workerN) sees it, so that a copy of
    the build tree hits the same cache entries."""
    netlist = Path(netlist)
    if netlist.parent.name != "netlists":
        raise SimulationError(f"netlist {netlist} is not a copy under build/netlists")
    return f"../../netlists/{netlist.name}"


def write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
def job_count() -> int:
    value = os.environ.get("CHELM_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"CHELM_JOBS must be a whole number of 1 or more, not '{value}'")
    return int(value)


class Pool:
    def __init__(self, build: Path, models: Path, section: str, jobs: int | None = None):
        self.build = Path(build)
        self.models = Path(models)
        self.section = section
        self.jobs = jobs or job_count()
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.lock = threading.Lock()
        self.ran = 0
        self.hits = 0
        self.seconds = 0.0
        self.cached_seconds = 0.0

    def tally(self) -> dict:
        """Decks run and taken from the cache so far, with ngspice's core-seconds
        (for a cached deck, those of the run that made the entry)."""
        with self.lock:
            return {"ran": self.ran, "cached": self.hits, "seconds": self.seconds,
                    "cached_seconds": self.cached_seconds}

    def _folders(self) -> queue.Queue:
        folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.runs / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            folders.put(folder)
        return folders

    def _run_one(self, deck: Deck, folders: queue.Queue) -> dict:
        key = cache_key(deck, self.models, self.section)
        entry = self.cache / key[:2] / f"{key}.json"
        if entry.is_file():
            result = json.loads(entry.read_text())
            with self.lock:
                self.hits += 1
                self.cached_seconds += result.get("seconds", 0.0)
            return result

        folder = folders.get()
        try:
            for output in deck.outputs:
                (folder / output).unlink(missing_ok=True)
            (folder / "deck.sp").write_text(deck.text)
            with open(folder / "deck.log", "w") as handle:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                           stdout=handle, stderr=subprocess.STDOUT)
                # the child's own CPU time: one thread, so core-seconds
                _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
            seconds = usage.ru_utime + usage.ru_stime
            log = (folder / "deck.log").read_text(errors="replace")
            if code != 0:
                raise SimulationError(f"deck {deck.name}: ngspice exit {code}\n" + _tail(log))
            failed = FAILED_MEASURE.findall(log)
            if failed:
                by_copy: dict[str, list[str]] = {}
                for name in failed:
                    by_copy.setdefault(deck.copy_of(name) or "", []).append(name)
                parts = [f"measures {', '.join(names)} found no value"
                         + (f" in copy {copy}" if copy else "")
                         for copy, names in by_copy.items()]
                raise SimulationError(f"deck {deck.name}: " + "; ".join(parts[:3])
                                      + (f"; and {len(parts) - 3} more" if len(parts) > 3 else ""))
            if re.search(r"^\s*(Error|ERROR)\b|measure.*failed|fatal", log, re.M):
                raise SimulationError(f"deck {deck.name}: ngspice reported an error\n"
                                      + _tail(log))
            try:
                values = parse_results(log, measure_names(deck.text))
            except SimulationError as error:
                raise SimulationError(f"deck {deck.name}: {error}") from None
            files = {}
            for output in deck.outputs:
                path = folder / output
                if not path.is_file():
                    raise SimulationError(f"deck {deck.name}: ngspice wrote no {output}")
                files[output] = path.read_text()
        finally:
            folders.put(folder)

        result = {"deck": deck.name, "values": values, "files": files, "seconds": seconds}
        write_atomic(entry, json.dumps(result))
        with self.lock:
            self.ran += 1
            self.seconds += seconds
        return result

    def run(self, decks: list[Deck]) -> dict[str, dict]:
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise ValueError("deck names must be unique")
        folders = self._folders()
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = {deck.name: executor.submit(self._run_one, deck, folders) for deck in decks}
            return {name: future.result() for name, future in futures.items()}


def _tail(log: str, lines: int = 15) -> str:
    return "\n".join(log.splitlines()[-lines:])
