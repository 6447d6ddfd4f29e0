# ----------------------------------------------------------------------------
# records.py  Sample, noise and round files under build/CORNER
# ----------------------------------------------------------------------------
import csv
import json
import math
from pathlib import Path

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
# internal energy of the output's rise and fall edge in pJ (V^2 pF), as Liberty's
# rise_power and fall_power name them; the bound of an energy is ENERGY_PERCENT of
# its value or ENERGY_FLOOR_PJ, whichever is more
ENERGY_TABLES = ["rise_power", "fall_power"]
ENERGY_PERCENT = 10.0
ENERGY_FLOOR_PJ = 0.001


def arc_name(arc: dict) -> str:
    return f"{arc['related_pin']}-{arc['pin']}"


def samples_path(build: Path, corner: str, cell: str, arc: dict) -> Path:
    return Path(build) / corner / "samples" / f"{cell}.{arc_name(arc)}.csv"


def noise_path(build: Path, corner: str) -> Path:
    return Path(build) / corner / "samples" / "noise.json"


def rounds_path(build: Path, corner: str) -> Path:
    return Path(build) / corner / "samples" / "rounds.json"


# ----------------------------------------------------------------------------
# Sample rows
# ----------------------------------------------------------------------------
def write_rows(path: Path, rows: list[dict]):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)


def read_rows(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise FileNotFoundError(f"samples {path} are missing; run chelm sample first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"samples {path} hold no rows")
    out = []
    for row in rows:
        entry = {k: (v if k == "role" else float(v)) for k, v in row.items()}
        entry["round"] = int(entry.get("round", 0))
        out.append(entry)
    return out


# Transients a point: one copy of the cell for each input edge. The noise floor runs
# two points of an arc once more at the finer step.
NOISE_TRANSIENTS = 4


def transient_count(rows: list[dict], noise: bool = True) -> dict:
    """Transients of an arc by purpose, counted as copies of the cell: two a point
    (one for each input edge), and the four of the noise floor."""
    count = {"start": 2 * sum(r["role"] == "train" and r["round"] == 0 for r in rows),
             "rounds": 2 * sum(r["round"] > 0 for r in rows),
             "held_out": 2 * sum(r["role"] == "held_out" for r in rows),
             "regression": 2 * sum(r["role"] == "regression" for r in rows),
             "noise": NOISE_TRANSIENTS if noise else 0}
    count["total"] = sum(count.values())
    return count


# ----------------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------------
def read_noise(path: Path) -> dict:
    """The noise floor that chelm sample wrote, per cell, arc and table kind, as a share
    of the bound and in ns or, for an energy table, in pJ under "value". A floor written
    before the energy tables holds the timing tables only."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"noise floor {path} is missing; run chelm sample first")
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict):
            raise ValueError("it is not a table of cells")
        for cell, arcs in data.items():
            for arc, tables in arcs.items():
                if not isinstance(tables, dict) or set(tables) not in (
                        set(TABLES), set(TABLES + ENERGY_TABLES)):
                    raise ValueError(f"{cell} {arc} has tables {sorted(tables)}")
                for table, entry in tables.items():
                    unit = "value" if table in ENERGY_TABLES else "ns"
                    if not isinstance(entry, dict) or set(entry) != {unit, "share"}:
                        raise ValueError(f"{cell} {arc} {table} is {entry!r}")
                    for value in entry.values():
                        if not (isinstance(value, (int, float)) and math.isfinite(value)
                                and value >= 0):
                            raise ValueError(f"{cell} {arc} {table} is {entry!r}")
    except (ValueError, AttributeError) as error:
        raise ValueError(f"noise floor {path} is garbled: {error}") from None
    return data
