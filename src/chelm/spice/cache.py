# ----------------------------------------------------------------------------
# cache.py  Cache entries a run, and results keyed by their source
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import threading
from pathlib import Path

from ..kit import model_files


def write_atomic(path: Path, text: str):
    """Write to a temporary name and rename, so that a reader finds the whole file or
    none; an interrupted write leaves nothing behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


# ----------------------------------------------------------------------------
# Run keys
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


def run_key(text: str, netlists: list, models: Path, section: str) -> str:
    """SHA-256 of the lines a run reads, the netlist copies it includes and every model
    file of its corner's section."""
    digest = hashlib.sha256()
    digest.update(text.encode())
    for netlist in netlists:
        digest.update(Path(netlist).read_bytes())
    digest.update(models_digest(models, section).encode())
    return digest.hexdigest()


class RunCache:
    """One JSON entry a run under build/cache/runs, written whole or not at all."""

    def __init__(self, build: Path):
        self.folder = Path(build) / "cache" / "runs"

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except ValueError:
            return None
        return entry if isinstance(entry, dict) and entry.get("key") == key else None

    def put(self, key: str, entry: dict):
        write_atomic(self.path(key), json.dumps(dict(entry, key=key)))


# ----------------------------------------------------------------------------
# Results keyed by their inputs and the source that computes them
# ----------------------------------------------------------------------------
def source_digest(modules) -> str:
    digest = hashlib.sha256()
    for module in modules:
        path = Path(module.__file__)
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def remembered(build: Path, what: str, inputs, modules, compute):
    """compute() once for the same inputs and the same source of the modules that
    compute it; the result must be plain JSON. A cached result is returned as JSON
    gives it back, and so is a fresh one, so both read alike."""
    text = json.dumps(inputs, sort_keys=True)
    digest = hashlib.sha256()
    digest.update(what.encode())
    digest.update(text.encode())
    digest.update(source_digest(modules).encode())
    key = digest.hexdigest()
    path = Path(build) / "cache" / "results" / what / key[:2] / f"{key}.json"
    if path.is_file():
        try:
            return json.loads(path.read_text())["result"]
        except (ValueError, KeyError, TypeError):
            pass
    result = json.loads(json.dumps({"result": compute()}))["result"]
    write_atomic(path, json.dumps({"what": what, "result": result}))
    return result
