# ----------------------------------------------------------------------------
# tables.py  Table interpolation and grid refinement
# ----------------------------------------------------------------------------
import numpy as np

from .process import FLOOR_NS, PERCENT

# Two layers on a 7-point kit axis needed up to 27 columns at 0.2 of the bound
# (clkinvkapwr_2 A-Y at tt, scratch build of 2026-12-20)
MAX_POINTS = 41
# A table row or column is added where bilinear interpolation is off by more than
# REFINE_SHARE of the bound (5% of the value or 2 ps)
REFINE_SHARE = 0.2
REFINE_TOLERANCE = REFINE_SHARE * PERCENT / 100.0
REFINE_FLOOR_NS = REFINE_SHARE * FLOOR_NS


class RefineError(Exception):
    pass


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def _axis(index, name: str) -> np.ndarray:
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} must hold at least two points, not {axis.tolist()}")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must be finite and strictly increasing: {axis.tolist()}")
    return axis


def _interval(axis: np.ndarray, value: float, name: str) -> int:
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{name} {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    return int(min(np.searchsorted(axis, value, side="right") - 1, axis.size - 2))


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Value at input slew x and load y, as OpenSTA interpolates a 2-D table."""
    rows, columns = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (rows.size, columns.size):
        raise ValueError(f"values are {table.shape}, index_1 and index_2 need "
                         f"({rows.size}, {columns.size})")

    i = _interval(rows, x, "slew")
    j = _interval(columns, y, "load")
    fx = (x - rows[i]) / (rows[i + 1] - rows[i])
    fy = (y - columns[j]) / (columns[j + 1] - columns[j])
    return float((1 - fx) * (1 - fy) * table[i, j] + fx * (1 - fy) * table[i + 1, j]
                 + (1 - fx) * fy * table[i, j + 1] + fx * fy * table[i + 1, j + 1])


# ----------------------------------------------------------------------------
# Model evaluation
# ----------------------------------------------------------------------------
def sample(index_1, index_2, model) -> np.ndarray:
    """Model values on the grid, rows along index_1."""
    return _evaluate(model, np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float))


def _evaluate(model, xs: np.ndarray, ys: np.ndarray) -> np.ndarray:
    slew, load = np.meshgrid(xs, ys, indexing="ij")

    # Scalar-only models fail on arrays with TypeError or ValueError, so they
    # are called point by point instead.
    try:
        result = np.broadcast_to(np.asarray(model(slew, load), dtype=float), slew.shape)
    except (TypeError, ValueError):
        result = np.array([[float(model(float(x), float(y))) for y in ys] for x in xs])
        result = result.reshape(slew.shape)

    if not np.all(np.isfinite(result)):
        raise ValueError("model gives a value that is not finite on the grid")
    return result


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------
def _misses(rows, columns, model, tolerance, floor):
    row_mids = (rows[:-1] + rows[1:]) / 2
    column_mids = (columns[:-1] + columns[1:]) / 2

    grid = _evaluate(model, rows, columns)
    across_rows = _evaluate(model, row_mids, columns)
    across_columns = _evaluate(model, rows, column_mids)
    centres = _evaluate(model, row_mids, column_mids)

    def limit(exact):
        return np.maximum(tolerance * np.abs(exact), floor)

    # edge midpoints
    row_error = np.abs((grid[:-1, :] + grid[1:, :]) / 2 - across_rows)
    column_error = np.abs((grid[:, :-1] + grid[:, 1:]) / 2 - across_columns)
    need_rows = np.any(row_error > limit(across_rows), axis=1)
    need_columns = np.any(column_error > limit(across_columns), axis=0)

    # cell centres
    centre_error = np.abs((grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:]) / 4
                          - centres)
    centre_limit = limit(centres)
    failed = centre_error > centre_limit

    # A failing centre needs a row where interpolating along index_1 alone
    # still misses, and a column likewise. When neither alone misses, the
    # axis with the larger error is split.
    along_rows = np.abs((across_columns[:-1, :] + across_columns[1:, :]) / 2 - centres)
    along_columns = np.abs((across_rows[:, :-1] + across_rows[:, 1:]) / 2 - centres)
    neither = (along_rows <= centre_limit) & (along_columns <= centre_limit)
    split_rows = failed & ((along_rows > centre_limit) | (neither & (along_rows >= along_columns)))
    split_columns = failed & ((along_columns > centre_limit)
                              | (neither & (along_columns >= along_rows)))
    need_rows |= np.any(split_rows, axis=1)
    need_columns |= np.any(split_columns, axis=0)

    worst = max(float(np.max(row_error / np.maximum(np.abs(across_rows), 1e-300))),
                float(np.max(column_error / np.maximum(np.abs(across_columns), 1e-300))),
                float(np.max(centre_error / np.maximum(np.abs(centres), 1e-300))))
    return set(row_mids[need_rows].tolist()), set(column_mids[need_columns].tolist()), worst


def refine(index_1, index_2, model, tolerance: float = 0.01, rounds: int = 4,
           floor: float = 0.0) -> tuple[list[float], list[float]]:
    """Grid on which bilinear interpolation of every model stays within tolerance.

    model is one function of (slew, load) or a list of them that share the grid.
    A miss smaller than floor (absolute, model units) is accepted.
    """
    models = list(model) if isinstance(model, (list, tuple)) else [model]
    if not models:
        raise ValueError("refine needs at least one model")
    if tolerance <= 0 or rounds < 0 or floor < 0:
        raise ValueError("tolerance must be positive, rounds and floor not negative")
    rows, columns = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    if rows.size > MAX_POINTS or columns.size > MAX_POINTS:
        raise RefineError(f"starting grid is {rows.size} by {columns.size}, "
                          f"over {MAX_POINTS} a side")

    for round_number in range(rounds + 1):
        add_rows, add_columns, worst = set(), set(), 0.0
        for function in models:
            more_rows, more_columns, error = _misses(rows, columns, function, tolerance, floor)
            add_rows |= more_rows
            add_columns |= more_columns
            worst = max(worst, error)
        if not add_rows and not add_columns:
            return rows.tolist(), columns.tolist()
        if round_number == rounds:
            raise RefineError(f"bilinear error {worst:.2%} still over {tolerance:.2%} "
                              f"after {rounds} rounds")

        rows = np.array(sorted(set(rows.tolist()) | add_rows))
        columns = np.array(sorted(set(columns.tolist()) | add_columns))
        if rows.size > MAX_POINTS or columns.size > MAX_POINTS:
            raise RefineError(f"grid reaches {rows.size} by {columns.size}, over {MAX_POINTS} "
                              f"a side, with bilinear error {worst:.2%} over {tolerance:.2%}")
