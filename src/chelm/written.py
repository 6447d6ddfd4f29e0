# ----------------------------------------------------------------------------
# written.py  The tables an arc writes, read back as OpenSTA reads them
# ----------------------------------------------------------------------------
from .fit import TABLES, column, predictor, summary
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


def arc_tables(result: dict, slews, loads, models: list | None = None) -> tuple[list, list, dict]:
    """Refined index and the four tables that the arc's model (read from the fit once
    more unless given) writes; RefineError where no grid of MAX_POINTS a side follows
    the model."""
    models = models if models is not None else models_of(result)
    rows, columns = refine(slews, loads, models, REFINE_TOLERANCE, floor=REFINE_FLOOR_NS)
    return rows, columns, {table: sample(rows, columns, model)
                           for table, model in zip(TABLES, models)}


def judge_tables(rows, columns, tables: dict, points: list[dict]) -> dict:
    """Worst error of the tables, interpolated bilinearly as OpenSTA does, at the points."""
    found = None
    for table in TABLES:
        predicted = [bilinear(rows, columns, tables[table], p["slew"], p["load"]) for p in points]
        judged = summary(predicted, column(points, table))
        if found is None or judged["worst_ratio"] > found["worst_ratio"]:
            at = points[judged["worst_index"]]
            found = {"table": table, "role": at["role"], **judged,
                     "worst_at": {"slew": at["slew"], "load": at["load"]}}
    return found
