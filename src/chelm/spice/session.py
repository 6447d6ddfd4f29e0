# ----------------------------------------------------------------------------
# session.py  Session decks: one model load, many runs
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path


class SimulationError(Exception):
    pass


@dataclass
class Run:
    """One analysis of a session: the lines it reads after the circuit, what it prints
    and writes, and the stop time that its transient must reach."""
    name: str
    lines: list
    about: str
    kind: str
    measures: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    stop: float | None = None
    # what each copy is, by the prefix of its measure names
    copies: dict = field(default_factory=dict)

    def copy_of(self, measure: str) -> str | None:
        for prefix, text in self.copies.items():
            if measure.lower().startswith(prefix.lower() + "_"):
                return text
        return None


@dataclass
class Session:
    """A circuit loaded once and the runs made on it, one after another. accepted holds
    the lines of stderr that do not fail it."""
    name: str
    circuit: str
    runs: list
    netlists: list = field(default_factory=list)
    accepted: tuple = ()


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(" + NUMBER + r")(?:\s|$)", re.M)
RUN_ELAPSED = re.compile(r"^elapsed time since last call \(seconds\) = (" + NUMBER + ")", re.M)
LOAD_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (" + NUMBER + ")", re.M)
MARK = re.compile(r"^chelm run (\d+) (begin|end)\s*$", re.M)
LAST = "chelm_last"
# Relative tolerance of the printed last time against the stop: print shows seven
# significant digits.
STOP_TOLERANCE = 1e-6
# ngspice reports an abort, a failed operating point, a fallback or a failed measure
# in words like these, on stderr or, for a measure, on stdout under the run's mark.
TROUBLE = re.compile(r"error|abort|fail|fatal|singular|stepping|transient op|too small|"
                     r"warning|not available", re.I)
# circuit lines that would start an analysis or a control block of their own
ANALYSIS = re.compile(r"^\s*\.(tran|dc|op|ac|noise|meas\w*|control|endc|end|print|plot|"
                      r"probe|save)\b", re.I | re.M)
# ngspice's parameter check of the kit's BSIM cards: a header and its warnings (Eta0
# of one nfet bin is negative at ff and ss), the same for every run of a corner
MODEL_CHECK = re.compile(r"^Checking parameters for BSIM [\d.]+ model \S+$")
OPTION = re.compile(r"^\s*option\s+(.*)$", re.I)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I | re.M)
ALTER = re.compile(r"^\s*alterparam\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


def include_path(netlist: Path) -> str:
    """The netlist copy as a run folder (build/runs/workerN) sees it, so that a copy of
    the build tree hits the same cache entries."""
    netlist = Path(netlist)
    if netlist.parent.name != "netlists":
        raise SimulationError(f"netlist {netlist} is not a copy under build/netlists")
    return f"../../netlists/{netlist.name}"


def build_include(path: Path, build: Path) -> str:
    """A file under the build folder as a run folder (build/runs/workerN) sees it."""
    try:
        inside = Path(path).resolve().relative_to(Path(build).resolve())
    except ValueError:
        raise SimulationError(f"{path} is not under the build folder {build}") from None
    return f"../../{inside.as_posix()}"


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def parameters(circuit: str) -> list[str]:
    names = []
    for body in PARAM.findall(circuit):
        names += [name.strip().lower() for name in re.findall(r"(\w+)\s*=", body)]
    return names


def option_names(run: Run) -> set[str]:
    names = set()
    for line in run.lines:
        match = OPTION.match(line)
        if match:
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", match.group(1))}
    return names


def check_session(session: Session):
    """Refuse a session whose runs could depend on their order: the circuit must hold no
    analysis or control line, every run must set every parameter before its reset, and
    every run must set the options that any run of the session sets."""
    if not session.runs:
        raise SimulationError(f"session {session.name} has no run")
    if not session.circuit.startswith("*"):
        raise SimulationError(f"session {session.name}: the circuit must begin with a "
                              "title line")
    found = ANALYSIS.search(session.circuit)
    if found:
        raise SimulationError(f"session {session.name}: the circuit holds "
                              f"'{found.group(0).strip()}'; analyses and measures belong "
                              "to the runs")
    names = set(parameters(session.circuit))
    options = option_names(session.runs[0])
    for run in session.runs:
        altered, reset = set(), False
        for line in run.lines:
            match = ALTER.match(line)
            if match:
                if reset:
                    raise SimulationError(f"session {session.name} run {run.name}: "
                                          f"alterparam {match.group(1)} after reset")
                altered.add(match.group(1).lower())
            elif line.strip().lower() == "reset":
                reset = True
        if altered - names:
            raise SimulationError(f"session {session.name} run {run.name} alters "
                                  f"{', '.join(sorted(altered - names))}, which the "
                                  "circuit does not declare")
        if names and (altered != names or not reset):
            missing = sorted(names - altered)
            raise SimulationError(f"session {session.name} run {run.name} leaves "
                                  f"{', '.join(missing) or 'the reset'} out; every run "
                                  "sets every parameter and then resets the circuit")
        if option_names(run) != options:
            raise SimulationError(f"session {session.name}: run {run.name} sets options "
                                  f"{sorted(option_names(run))}, another run "
                                  f"{sorted(options)}")
        if run.stop is not None and not run.stop > 0:
            raise SimulationError(f"session {session.name} run {run.name}: stop "
                                  f"{run.stop} is not positive")


def block(run: Run, tag: str) -> list[str]:
    """The control lines of one run under its mark. Every run ends by removing its
    plots, so that a run that makes no plot of its own cannot be read from another."""
    lines = [f"echo chelm run {tag} begin"] + list(run.lines)
    if run.stop is not None:
        lines += [f"let {LAST} = time[length(time)-1]", f"print {LAST}"]
    return lines + ["rusage cputime", f"echo chelm run {tag} end", "destroy all"]


def run_text(session: Session, run: Run, spiceinit: str) -> str:
    """Every line that a run reads, for its cache key: the circuit, its own block and
    the run folder's .spiceinit."""
    return "\n".join([spiceinit, session.circuit.rstrip("\n"), ".control"]
                     + block(run, "*")) + "\n"


def deck_text(session: Session, runs: list[Run]) -> str:
    lines = [session.circuit.rstrip("\n"), "", ".control", "rusage totalcputime",
             "rusage cputime"]
    for tag, run in enumerate(runs):
        lines += block(run, str(tag))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_deck(text: str):
    """A deck must end its control block with quit: without it, ngspice in batch mode
    runs the circuit's own analyses once more after the block, and a second set of
    results would follow the last run's mark."""
    lines = [line.strip().lower() for line in text.splitlines() if line.strip()]
    if ".control" not in lines or ".endc" not in lines:
        raise SimulationError("the deck has no control block")
    end = lines.index(".endc")
    if lines[end - 1] != "quit":
        raise SimulationError("the deck's control block does not end with quit")
    if lines.count(".control") != 1 or lines[-1] != ".end":
        raise SimulationError("the deck must hold one control block and end with .end")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
class SessionFailed(Exception):
    """A failure that names no run: a non-zero exit, a line on stderr, or marks out of
    order. Its runs are run again in smaller sessions to find the one that failed."""


def segments(stdout: str, count: int) -> list[str]:
    """The output of each run between its marks; the marks of every run must appear
    exactly once each and in order."""
    marks = [(int(m.group(1)), m.group(2), m.start(), m.end()) for m in MARK.finditer(stdout)]
    expected = [(tag, side) for tag in range(count) for side in ("begin", "end")]
    if [(tag, side) for tag, side, *_ in marks] != expected:
        seen = ", ".join(f"{tag} {side}" for tag, side, *_ in marks[:8])
        raise SessionFailed(f"run marks are not each run's begin and end once in order "
                            f"(found {seen or 'none'})")
    return [stdout[marks[2 * k][3]:marks[2 * k + 1][2]] for k in range(count)]


def outside(stdout: str) -> str:
    """stdout less the runs' own output."""
    kept, inside = [], False
    for line in stdout.splitlines():
        match = MARK.match(line)
        if match:
            inside = match.group(2) == "begin"
            continue
        if not inside:
            kept.append(line)
    return "\n".join(kept)


def trouble(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def said_lines(stderr: str) -> list[str]:
    """The lines of stderr less the model cards' parameter check: a warning counts as
    the check's only directly under its header or another of its warnings."""
    kept, checking = [], False
    for line in (raw.strip() for raw in stderr.splitlines()):
        if not line:
            checking = False
        elif MODEL_CHECK.match(line):
            checking = True
        elif not (checking and line.startswith("Warning: ")):
            checking = False
            kept.append(line)
    return kept


def read_session(stdout: str, stderr: str, code: int, runs: list[Run],
                 accepted: tuple = ()) -> list[str]:
    """Each run's own output. A failure that ngspice does not tie to one run (exit code,
    stderr other than the accepted lines, marks, or trouble outside every run's marks)
    raises SessionFailed."""
    if code != 0:
        raise SessionFailed(f"ngspice exit {code}")
    said = [line for line in dict.fromkeys(said_lines(stderr)) if line not in accepted]
    if said:
        shown = said if len(said) <= 5 else said[:2] + ["..."] + said[-3:]
        raise SessionFailed("ngspice wrote to stderr: " + " | ".join(shown))
    parts = segments(stdout, len(runs))
    stray = trouble(outside(stdout))
    if stray:
        raise SessionFailed("ngspice reported outside every run: " + " | ".join(stray[:4]))
    return parts


def load_elapsed(stdout: str) -> float:
    head = stdout[:MARK.search(stdout).start()] if MARK.search(stdout) else stdout
    match = LOAD_ELAPSED.search(head)
    if not match:
        raise SessionFailed("no elapsed time of the model load")
    return float(match.group(1))


def run_values(output: str, run: Run) -> dict:
    """Values of a run from its own output; raises SimulationError naming the run and,
    for a measure, its copy. A run counts as made only when its transient reached its
    stop and ngspice reported no trouble under its mark."""
    found: dict[str, list[float]] = {}
    for name, value in RESULT_LINE.findall(output):
        found.setdefault(name.lower(), []).append(float(value))
    expected = [name.lower() for name in run.measures] + ([LAST] if run.stop is not None else [])
    twice = [name for name in expected if len(found.get(name, [])) > 1]
    if twice:
        raise SimulationError(f"{run.about}: {', '.join(twice)} printed more than once")
    by_copy: dict[str, list[str]] = {}
    for name in expected:
        if name not in found and name != LAST:
            by_copy.setdefault(run.copy_of(name) or "", []).append(name)
    parts = [f"measures {', '.join(names)} found no value"
             + (f" in the {copy}" if copy else "") for copy, names in by_copy.items()]
    if run.stop is not None:
        if LAST not in found:
            parts.append("its transient made no plot")
        elif not abs(found[LAST][0] - run.stop) <= STOP_TOLERANCE * run.stop:
            parts.append(f"its transient ended at {found[LAST][0]:.7g} s, not at its stop "
                         f"{run.stop:.7g} s")
    problems = trouble(output)
    if problems:
        parts.append("ngspice said: " + " | ".join(problems[:4]))
    if parts:
        raise SimulationError(f"{run.about}: " + "; ".join(parts))
    return {name: found[name][0] for name in expected if name != LAST}


def run_elapsed(output: str) -> float | None:
    """Seconds from the end of the run before (or of the model load) to this run's end,
    as ngspice's clock gives them; None when the run printed no such line once."""
    found = RUN_ELAPSED.findall(output)
    return float(found[0]) if len(found) == 1 else None
