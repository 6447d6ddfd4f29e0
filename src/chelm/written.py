# ----------------------------------------------------------------------------
# written.py  The tables an arc writes, read back as OpenSTA reads them
# ----------------------------------------------------------------------------
import numpy as np

from .fit import ENERGY_BOUND, ENERGY_TABLES, TABLES, column, predictor, summary
from .tables import REFINE_FLOOR_NS, REFINE_TOLERANCE, bilinear, refine, sample


def models_of(result: dict) -> list:
    """The model of each table of a fit file; a missing or garbled entry is an error
    that names the table."""
    models = []
    for table in TABLES:
        entry = result.get("tables", {}).get(table)
        if not isinstance(entry, dict):
            raise ValueError(f"the fit has no entry for {table}")
        try:
            models.append(predictor(entry))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{table}: {error}") from None
    return models


def energy_models_of(result: dict) -> list:
    """The model of each energy table of a fit file; a missing or garbled entry, or one
    not fitted against the energy bound, is an error that names the table."""
    energy = result.get("energy")
    if not isinstance(energy, dict):
        raise ValueError("the fit has no energy tables")
    models = []
    for table in ENERGY_TABLES:
        entry = energy.get(table)
        if not isinstance(entry, dict):
            raise ValueError(f"the fit has no entry for {table}")
        if entry.get("bound") != ENERGY_BOUND:
            raise ValueError(f"{table}: its bound is {entry.get('bound')!r}, not the energy "
                             f"bound {ENERGY_BOUND}")
        try:
            models.append(predictor(entry))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{table}: {error}") from None
    return models


def energy_tables(rows, columns, models: list) -> dict:
    """The energy tables on the arc's written grid."""
    return {table: sample(rows, columns, model) for table, model in zip(ENERGY_TABLES, models)}


def arc_tables(result: dict, slews, loads, models: list | None = None) -> tuple[list, list, dict]:
    """Refined index and the four tables that the arc's model (read from the fit once
    more unless given) writes; RefineError where no grid of MAX_POINTS a side follows
    the model."""
    models = models if models is not None else models_of(result)
    rows, columns = refine(slews, loads, models, REFINE_TOLERANCE, floor=REFINE_FLOOR_NS)
    return rows, columns, {table: sample(rows, columns, model)
                           for table, model in zip(TABLES, models)}


def judge_tables(rows, columns, tables: dict, points: list[dict], names=None) -> dict:
    """Worst error of the tables (the four timing tables unless names are given),
    interpolated bilinearly as OpenSTA does, at the points, each against its own bound."""
    found = None
    for table in names or TABLES:
        predicted = [bilinear(rows, columns, tables[table], p["slew"], p["load"]) for p in points]
        judged = summary(predicted, column(points, table), table in ENERGY_TABLES)
        if found is None or judged["worst_ratio"] > found["worst_ratio"]:
            at = points[judged["worst_index"]]
            found = {"table": table, "role": at["role"], **judged,
                     "worst_at": {"slew": at["slew"], "load": at["load"]}}
    return found


# ----------------------------------------------------------------------------
# Slowest sensitising state
# ----------------------------------------------------------------------------
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"),
               "fall": ("cell_fall", "fall_transition")}


def _state_tables(by_state: list[dict]) -> list[dict]:
    if not by_state:
        raise ValueError("no sensitising state to choose from")
    shape, found = None, []
    for index, tables in enumerate(by_state):
        if not isinstance(tables, dict):
            raise ValueError(f"state {index} holds no tables")
        arrays = {}
        for table in TABLES:
            if table not in tables:
                raise ValueError(f"state {index} has no {table}")
            try:
                values = np.asarray(tables[table], dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"state {index} {table} is not a table of numbers") from None
            if values.ndim != 2 or values.size == 0:
                raise ValueError(f"state {index} {table} is not a two-axis table")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"state {index} {table} holds a value that is not finite")
            shape = shape or values.shape
            if values.shape != shape:
                raise ValueError(f"state {index} {table} is {values.shape}, not {shape} as the "
                                 "first state's tables")
            arrays[table] = values
        found.append(arrays)
    return found


def slowest_state(by_state: list[dict]) -> tuple[dict, dict]:
    """The four tables of an arc sensitised by several states, on one grid, and the
    state that gave each entry of each output edge."""
    arrays = _state_tables(by_state)
    written, chosen = {}, {}

    # Each edge and entry takes the state of the greatest delay, so cell_rise and
    # cell_fall may come from different states. The transition is taken from the same
    # state, so every written pair is one that a state produces. Among states of equal
    # delay the greater transition wins, which leaves the order of the states free.
    for edge, (delay_table, transition_table) in EDGE_TABLES.items():
        delays = np.stack([state[delay_table] for state in arrays])
        transitions = np.stack([state[transition_table] for state in arrays])
        order = np.lexsort((transitions, delays), axis=0)
        picked = order[-1]
        written[delay_table] = np.take_along_axis(delays, picked[None], axis=0)[0]
        written[transition_table] = np.take_along_axis(transitions, picked[None], axis=0)[0]
        chosen[edge] = picked
    return {table: written[table] for table in TABLES}, chosen
