# ----------------------------------------------------------------------------
# energy_rows.py  Made-up internal energy of both output edges
# ----------------------------------------------------------------------------
import numpy as np

from chelm.records import ENERGY_TABLES


def energy(slew, load, table="rise_power"):
    """Internal energy in pJ of a small cell: a plane in slew and load with their product,
    and a broad bend that the plane cannot follow. The fall edge carries no load term."""
    slew, load = np.asarray(slew, float), np.asarray(load, float)
    bend = np.exp(-((np.log(slew / 0.1)) ** 2 + (np.log(load / 0.01)) ** 2) / 4.5)
    if table == "rise_power":
        return 0.004 + 0.003 * slew + 0.02 * load + 0.01 * slew * load + 0.0015 * bend
    return 0.003 + 0.004 * slew + 0.002 * load - 0.004 * slew * load + 0.001 * bend


def add_energy(rows: list[dict], function=energy) -> list[dict]:
    """The rows with both energy columns at their own (slew, load)."""
    for row in rows:
        for table in ENERGY_TABLES:
            row[table] = float(function(row["slew"], row["load"], table))
    return rows


def energy_noise(share: float = 0.01) -> dict:
    return {table: {"value": 0.0, "share": share} for table in ENERGY_TABLES}


def plane(slew, load, table="rise_power"):
    """An energy that the physical layer follows exactly, so the correction is sure of
    it everywhere."""
    slew, load = np.asarray(slew, float), np.asarray(load, float)
    if table == "rise_power":
        return 0.004 + 0.003 * slew + 0.02 * load + 0.01 * slew * load
    return 0.003 + 0.004 * slew + 0.002 * load
