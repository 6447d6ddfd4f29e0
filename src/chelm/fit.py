# ----------------------------------------------------------------------------
# fit.py  Arc delay and slew models, held-out judgement
# ----------------------------------------------------------------------------
import math

import numpy as np
from sklearn.linear_model import LinearRegression

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
LN2 = math.log(2.0)


# ----------------------------------------------------------------------------
# Error against the bound
# ----------------------------------------------------------------------------
def bound(measured, percent: float = 5.0, floor_ns: float = 0.002):
    """The allowed error at each point: a share of the value, or the floor where that is more."""
    return np.maximum(np.abs(np.asarray(measured, float)) * percent / 100.0, floor_ns)


def score(predicted, measured, percent: float = 5.0, floor_ns: float = 0.002) -> np.ndarray:
    """Error over the allowed error; 1 is exactly on the bound."""
    predicted = np.asarray(predicted, float)
    measured = np.asarray(measured, float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ValueError("predicted and measured must be equal, non-empty arrays")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise ValueError("a predicted or measured value is not finite")
    return np.abs(predicted - measured) / bound(measured, percent, floor_ns)


def worst(scores) -> tuple[int, float]:
    """Index and value of the greatest score."""
    scores = np.asarray(scores, float)
    if scores.size == 0:
        raise ValueError("no scores to pick the worst of")
    if not np.all(np.isfinite(scores)):
        raise ValueError("a score is not finite")
    index = int(np.argmax(scores))
    return index, float(scores[index])


def summary(predicted, measured) -> dict:
    predicted = np.asarray(predicted, float)
    measured = np.asarray(measured, float)
    ratios = score(predicted, measured)
    index, value = worst(ratios)
    error = predicted - measured
    percent = np.abs(error) / np.maximum(np.abs(measured), 1e-12) * 100.0
    return {
        "worst_ratio": value,
        "worst_index": index,
        "worst_percent": float(percent[index]),
        "worst_ps": float(abs(error[index]) * 1000.0),
        "max_percent": float(percent.max()),
        "max_ps": float(np.abs(error).max() * 1000.0),
        "points": int(measured.size),
    }


# ----------------------------------------------------------------------------
# Model forms
# ----------------------------------------------------------------------------
def basis_lecture(slew, tau):
    """MOS and Delay Models, slides 59, 61 and 63: ln2 R C plus eta t."""
    return np.column_stack([LN2 * tau, slew])


# Powers p of x = t/tau in the terms tau * x**p, with the first two the
# lecture's ln2 R C and eta t
POWERS = {
    "slope8": [0.0, 1.0, 0.5, 1.5, 2.0, 0.25, 0.75, 2.5],
    "slope12": [0.0, 1.0, 0.5, 1.5, 2.0, 0.25, 0.75, 2.5, 1.25, 1.75, 3.0, 0.125],
}


def basis_slope(slew, tau, powers):
    x = slew / tau
    return np.column_stack([tau * x ** p for p in powers])


class ArcModel:
    """One table's model: a linear combination of terms in (t, tau)."""

    def __init__(self, form: str, resistance: float, self_load: float, coefficients=None,
                 stage_tau: float = 0.0):
        self.form = form
        self.resistance = resistance
        self.self_load = self_load
        self.stage_tau = stage_tau
        self.coefficients = None if coefficients is None else np.asarray(coefficients, float)

    def tau(self, load):
        return self.resistance * (np.asarray(load, float) + self.self_load)

    def design(self, slew, load):
        slew = np.asarray(slew, float)
        tau = self.tau(load)
        if self.form == "lecture":
            return basis_lecture(slew, tau)
        if self.form in POWERS:
            columns = basis_slope(slew, tau, POWERS[self.form])
        elif self.form.startswith("staged"):
            columns = basis_slope(slew, tau, POWERS["slope" + self.form[6:]])
        else:
            raise ValueError(f"unknown model form {self.form}")
        if self.form.startswith("staged"):
            if self.stage_tau <= 0:
                raise ValueError("a staged form needs the first stage's tau")
            stage = np.full_like(slew, self.stage_tau)
            columns = np.column_stack([columns, basis_slope(slew, stage, [0.0, 1.0, 0.5, 2.0])])
        return columns

    def fit(self, slew, load, measured):
        measured = np.asarray(measured, float)
        weights = 1.0 / bound(measured) ** 2
        regression = LinearRegression(fit_intercept=False)
        regression.fit(self.design(slew, load), measured, sample_weight=weights)
        self.coefficients = regression.coef_
        return self

    def predict(self, slew, load):
        if self.coefficients is None:
            raise ValueError("model is not fitted")
        return self.design(slew, load) @ self.coefficients

    def to_dict(self) -> dict:
        return {"form": self.form, "resistance_kohm_ns_per_pf": self.resistance,
                "self_load_pf": self.self_load, "stage_tau_ns": self.stage_tau,
                "coefficients": [float(c) for c in self.coefficients]}

    @classmethod
    def from_dict(cls, data: dict) -> "ArcModel":
        return cls(data["form"], data["resistance_kohm_ns_per_pf"], data["self_load_pf"],
                   data["coefficients"], data.get("stage_tau_ns", 0.0))


# ----------------------------------------------------------------------------
# Arc fit and judgement
# ----------------------------------------------------------------------------
def split(rows: list[dict]):
    train = [r for r in rows if r["role"] == "train"]
    held = [r for r in rows if r["role"] == "held_out"]
    if len(train) < 8 or len(held) < 2:
        raise ValueError(f"{len(train)} training and {len(held)} held-out rows are too few")
    return train, held


def columns(rows: list[dict], name: str) -> np.ndarray:
    try:
        return np.array([float(r[name]) for r in rows])
    except KeyError:
        raise ValueError(f"samples have no column {name}") from None


def fit_arc(rows: list[dict], form: str, parameters: dict) -> dict:
    """Fit each table on training rows and judge it on held-out rows."""
    train, held = split(rows)
    result = {"form": form, "tables": {}, "held_out_worst_ratio": 0.0}
    for table in TABLES:
        edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
        model = ArcModel(form, parameters[edge]["resistance"], parameters[edge]["self_load"],
                         stage_tau=parameters[edge].get("stage_tau", 0.0))
        model.fit(columns(train, "slew"), columns(train, "load"), columns(train, table))
        fitted = summary(model.predict(columns(train, "slew"), columns(train, "load")),
                         columns(train, table))
        judged = summary(model.predict(columns(held, "slew"), columns(held, "load")),
                         columns(held, table))
        judged["worst_at"] = {k: held[judged["worst_index"]][k] for k in ("slew", "load")}
        result["tables"][table] = {"model": model.to_dict(), "training": fitted,
                                   "held_out": judged}
        result["held_out_worst_ratio"] = max(result["held_out_worst_ratio"], judged["worst_ratio"])
    result["written"] = result["held_out_worst_ratio"] <= 1.0
    return result


def predictor(table_result: dict):
    model = ArcModel.from_dict(table_result["model"])
    return lambda slew, load: model.predict(np.atleast_1d(slew), np.atleast_1d(load))
