# ----------------------------------------------------------------------------
# fit.py  Arc delay and slew models, held-out judgement
# ----------------------------------------------------------------------------
import math

import numpy as np
from sklearn.linear_model import LinearRegression

from . import process
from .process import bound
from .records import ENERGY_FLOOR_PJ, ENERGY_PERCENT, ENERGY_TABLES, TABLES

FORMS = ["lecture", "slope", "hinge", "staged"]
LN2 = math.log(2.0)

SLOPE_POWERS = [0.0, 1.0, 0.5, 1.5, 2.0, 0.25, 0.75, 2.5]
KNOTS = 4
SHARPNESS = 2.0
STAGE_DEGREE = 3
SELF_LOAD_STEPS = 24
SELF_LOAD_SPAN = (0.1, 20.0)


# ----------------------------------------------------------------------------
# Error against the bound
# ----------------------------------------------------------------------------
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


def summary(predicted, measured, energy: bool = False) -> dict:
    """Worst error over the bound, and where it lies; an energy is judged against the
    energy bound and its error given in fJ, a time in ps."""
    predicted = np.asarray(predicted, float)
    measured = np.asarray(measured, float)
    limits = (ENERGY_PERCENT, ENERGY_FLOOR_PJ) if energy else (5.0, 0.002)
    index, value = worst(score(predicted, measured, *limits))
    error = predicted - measured
    percent = np.abs(error) / np.maximum(np.abs(measured), 1e-12) * 100.0
    return {
        "worst_ratio": value,
        "worst_index": index,
        "worst_percent": float(percent[index]),
        ("worst_fj" if energy else "worst_ps"): float(abs(error[index]) * 1000.0),
        "points": int(measured.size),
    }


# ----------------------------------------------------------------------------
# Model forms
# ----------------------------------------------------------------------------
def softplus(z):
    return np.logaddexp(0.0, z)


class TableModel:
    """One table of one arc: terms in input slew t (ns) and load C (pF).

    tau = R (C + C_self) is the output stage's Elmore constant (R in kohm, so
    tau is in ns). The forms are the study's candidates.
    """

    def __init__(self, form: str, resistance: float, self_load: float, stage_tau: float = 0.0,
                 knots=None, stage=None, coefficients=None, delay: bool = True):
        if form not in FORMS:
            raise ValueError(f"unknown model form {form}")
        self.form = form
        self.resistance = float(resistance)
        self.self_load = float(self_load)
        self.stage_tau = float(stage_tau)
        self.knots = None if knots is None else [float(k) for k in knots]
        self.stage = stage
        self.delay = delay
        self.coefficients = None if coefficients is None else np.asarray(coefficients, float)

    def tau(self, load):
        return self.resistance * (np.asarray(load, float) + self.self_load)

    def effective_slew(self, slew):
        """The last stage's input slew: the cell's for one stage, else the modelled inner one."""
        if self.form != "staged" or self.stage is None:
            return slew
        return stage_design(slew) @ np.asarray(self.stage["slew"], float)

    def offset(self, slew):
        if self.form != "staged" or self.stage is None or not self.delay:
            return np.zeros_like(slew)
        return stage_design(slew) @ np.asarray(self.stage["delay"], float)

    def log_ratio(self, slew, load):
        return np.log(self.effective_slew(slew) / self.tau(load))

    def design(self, slew, load):
        slew = np.atleast_1d(np.asarray(slew, float))
        load = np.atleast_1d(np.asarray(load, float))
        tau = self.tau(load)
        if self.form == "lecture":
            return np.column_stack([LN2 * (tau + self.stage_tau), slew])
        if self.form == "slope":
            x = slew / tau
            return np.column_stack([tau * x ** p for p in SLOPE_POWERS])
        if self.knots is None:
            raise ValueError(f"form {self.form} has no knots")
        effective = self.effective_slew(slew)
        u = np.log(effective / tau)
        logt = np.log(slew / 0.1)
        columns = [tau, effective, np.full_like(slew, 0.1)]
        columns += [tau * softplus(SHARPNESS * (u - k)) / SHARPNESS for k in self.knots]
        columns += [0.1 * logt, 0.1 * logt ** 2, tau * logt]
        return np.column_stack(columns)

    def fit(self, slew, load, measured):
        measured = np.asarray(measured, float)
        target = measured - self.offset(np.asarray(slew, float))
        design = self.design(slew, load)
        weights = 1.0 / bound(measured) ** 2
        # columns scaled to equal weight; tau times ln x and ln t are close to collinear
        scale = np.sqrt(np.average(design ** 2, axis=0, weights=weights))
        scale[scale == 0] = 1.0
        regression = LinearRegression(fit_intercept=False)
        regression.fit(design / scale, target, sample_weight=weights)
        self.coefficients = regression.coef_ / scale
        return self

    def predict(self, slew, load):
        if self.coefficients is None:
            raise ValueError("model is not fitted")
        slew = np.atleast_1d(np.asarray(slew, float))
        return self.design(slew, load) @ self.coefficients + self.offset(slew)

    def to_dict(self) -> dict:
        return {"form": self.form, "resistance_kohm": self.resistance,
                "self_load_pf": self.self_load, "stage_tau_ns": self.stage_tau,
                "knots": self.knots, "stage": self.stage, "delay": self.delay,
                "coefficients": [float(c) for c in self.coefficients]}

    @classmethod
    def from_dict(cls, data: dict) -> "TableModel":
        return cls(data["form"], data["resistance_kohm"], data["self_load_pf"],
                   data.get("stage_tau_ns", 0.0), data.get("knots"), data.get("stage"),
                   data["coefficients"], data.get("delay", True))


def stage_design(slew):
    """Terms of an inner stage's delay or slew, a function of the input slew alone."""
    slew = np.atleast_1d(np.asarray(slew, float))
    logt = np.log(slew / 0.1)
    return np.column_stack([0.1 * logt ** k for k in range(STAGE_DEGREE + 1)] + [slew])


def fit_stage(slew, measured) -> list[float]:
    measured = np.asarray(measured, float)
    regression = LinearRegression(fit_intercept=False)
    regression.fit(stage_design(slew), measured, sample_weight=1.0 / bound(measured) ** 2)
    return [float(c) for c in regression.coef_]


# ----------------------------------------------------------------------------
# Arc fit and judgement
# ----------------------------------------------------------------------------
ROLES = ("train", "held_out", "regression")


def split(rows: list[dict]):
    """Training, held-out and regression rows; only the first set is ever fitted."""
    unknown = sorted({str(r.get("role")) for r in rows} - set(ROLES))
    if unknown:
        raise ValueError(f"samples hold rows of unknown role {', '.join(unknown)}")
    train = [r for r in rows if r["role"] == "train"]
    held = [r for r in rows if r["role"] == "held_out"]
    regression = [r for r in rows if r["role"] == "regression"]
    if len(train) < 12 or len(held) < 2:
        raise ValueError(f"{len(train)} training and {len(held)} held-out rows are too few")
    return train, held, regression


def column(rows: list[dict], name: str) -> np.ndarray:
    try:
        values = np.array([float(r[name]) for r in rows])
    except KeyError:
        raise ValueError(f"samples have no column {name}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"samples column {name} holds a value that is not finite")
    return values


def fit_table(form: str, rows: list[dict], table: str, physics: dict) -> TableModel:
    """Fit one table on the given rows. C_self is searched over a fixed count of values
    and kept where the weighted sum of squares, the fit's own objective, is least."""
    slew, load, measured = column(rows, "slew"), column(rows, "load"), column(rows, table)
    delay = table.startswith("cell_")
    stage = None
    if form == "staged" and physics.get("inner"):
        inner = physics["inner"]
        stage = {"delay": fit_stage(slew, column(rows, inner["delay"])),
                 "slew": fit_stage(slew, column(rows, inner["slew"]))}
    if form in ("lecture", "slope"):
        return TableModel(form, physics["resistance"], physics["self_load"],
                          physics.get("stage_tau", 0.0), delay=delay).fit(slew, load, measured)

    best = None
    low, high = SELF_LOAD_SPAN
    for self_load in np.geomspace(physics["self_load"] * low, physics["self_load"] * high,
                                  SELF_LOAD_STEPS):
        model = TableModel(form, physics["resistance"], self_load, stage=stage, delay=delay)
        u = model.log_ratio(slew, load)
        model.knots = list(np.linspace(u.min(), u.max(), KNOTS + 2)[1:-1])
        model.fit(slew, load, measured)
        ratio = float(np.sum(score(model.predict(slew, load), measured) ** 2))
        if best is None or ratio < best[0]:
            best = (ratio, model)
    return best[1]


def judge(model, sets: list, table: str) -> dict:
    """The model's summary on each named set of rows, with the worst point."""
    found = {}
    for name, subset in sets:
        judged = summary(model.predict(column(subset, "slew"), column(subset, "load")),
                         column(subset, table), table in ENERGY_TABLES)
        judged["worst_at"] = {k: subset[judged["worst_index"]][k] for k in ("slew", "load")}
        found[name] = judged
    return found


def add_table(result: dict, table: str, entry: dict):
    """Enter a table's fit and raise the arc's held-out and regression worst to it."""
    result["tables"][table] = entry
    result["held_out_worst_ratio"] = max(result["held_out_worst_ratio"],
                                         entry["held_out"]["worst_ratio"])
    if "regression" in entry:
        result["regression_worst_ratio"] = max(result["regression_worst_ratio"],
                                               entry["regression"]["worst_ratio"])


def fit_plain(rows: list[dict], form: str, physics: dict, extra: dict | None = None) -> dict:
    """Fit one plain form to each table on training rows and judge it on held-out and
    regression rows (and on extra sets, which are reported and decide nothing)."""
    train, held, regression = split(rows)
    judged_sets = [("training", train), ("held_out", held)]
    if regression:
        judged_sets.append(("regression", regression))
    result = {"form": form, "tables": {}, "held_out_worst_ratio": 0.0,
              "regression_worst_ratio": 0.0 if regression else None}
    for table in TABLES:
        edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
        model = fit_table(form, train, table, physics[edge])
        entry = {"model": model.to_dict()}
        entry.update(judge(model, judged_sets + list((extra or {}).items()), table))
        add_table(result, table, entry)
    result["written"] = (result["held_out_worst_ratio"] <= 1.0
                         and (result["regression_worst_ratio"] or 0.0) <= 1.0)
    return result


def worst_table(result: dict) -> tuple[str, str, dict]:
    """Table, judged set and judgement of the largest held-out or regression error."""
    found = []
    for table, entry in result["tables"].items():
        for name in ("held_out", "regression"):
            if name in entry:
                found.append((entry[name]["worst_ratio"], table, name))
    if not found:
        raise ValueError("fit result judges no held-out or regression point")
    _, table, name = max(found)
    return table, name, result["tables"][table][name]


# ----------------------------------------------------------------------------
# Two layers: the staged form and a process on its residual
# ----------------------------------------------------------------------------
FOLDS = 5
FOLD_SEED = 20261220


def folds(count: int, number: int = FOLDS) -> list[np.ndarray]:
    """Fixed k-fold split of count training rows."""
    if count < 2 * number:
        raise ValueError(f"{count} training rows are too few for {number} folds")
    order = np.random.default_rng(FOLD_SEED).permutation(count)
    return [np.sort(order[k::number]) for k in range(number)]


def _inputs(rows: list[dict]) -> np.ndarray:
    return process.inputs(column(rows, "slew"), column(rows, "load"))


def refit(model: TableModel, rows: list[dict], table: str, physics: dict) -> TableModel:
    """The same form, C_self and knots, with coefficients (and inner stage terms) fitted
    on the given rows."""
    slew = column(rows, "slew")
    stage = None
    if model.stage is not None:
        inner = physics["inner"]
        stage = {"delay": fit_stage(slew, column(rows, inner["delay"])),
                 "slew": fit_stage(slew, column(rows, inner["slew"]))}
    again = TableModel(model.form, model.resistance, model.self_load, model.stage_tau,
                       model.knots, stage, delay=model.delay)
    return again.fit(slew, column(rows, "load"), column(rows, table))


def fit_process(rows: list[dict], table: str, physical: TableModel, space: str,
                share: float) -> process.Process:
    predicted = physical.predict(column(rows, "slew"), column(rows, "load"))
    return process.Process.fit(_inputs(rows), process.residual(space, column(rows, table),
                                                               predicted),
                               process.noise_bound(space, share))


def cross_validate(rows: list[dict], table: str, physics: dict, physical: TableModel,
                   space: str, correction: process.Process) -> float:
    """Worst error over the bound of both layers at each training row, with each fold's
    coefficients and residuals fitted on the other folds. C_self, the knots and the
    process's hyperparameters are those of the fit on every training row, so a fold
    costs two linear solves. A fold on which the space is not defined scores infinity."""
    return fold_worst(rows, table, lambda kept: refit(physical, kept, table, physics), space,
                      correction, DELAY_BOUND)


def fold_worst(rows: list[dict], table: str, refitted, space: str,
               correction: process.Process, limits: dict) -> float:
    """The k-fold worst of two layers whose physical layer refitted(kept rows) gives,
    with the correction's hyperparameters held, over the bound that limits names."""
    measured = column(rows, table)
    predicted = np.empty(len(rows))
    for fold in folds(len(rows)):
        inside = set(fold.tolist())
        kept = [r for k, r in enumerate(rows) if k not in inside]
        out = [rows[k] for k in fold]
        base_kept = refitted(kept)
        values = base_kept.predict(column(kept, "slew"), column(kept, "load"))
        if space not in process.spaces_allowed(column(kept, table), values):
            return math.inf
        try:
            residuals = process.residual(space, column(kept, table), values, **limits)
        except process.ProcessError:
            return math.inf
        local = process.Process(correction.amplitude, correction.scales, correction.noise,
                                correction.noise_lower, _inputs(kept), residuals)
        base = base_kept.predict(column(out, "slew"), column(out, "load"))
        predicted[fold] = process.restore(space, local.mean(_inputs(out)), base, **limits)
    if not np.all(np.isfinite(predicted)):
        return math.inf
    return worst(score(predicted, measured, limits["percent"], limits["floor"]))[1]


def fit_two_layer(rows: list[dict], table: str, physics: dict, share: float) -> dict:
    """The staged form on the training rows and a process on its residual, in the
    residual space whose k-fold cross-validated worst is least (the bound space on a
    tie)."""
    physical = fit_table("staged", rows, table, physics)
    allowed = process.spaces_allowed(column(rows, table),
                                     physical.predict(column(rows, "slew"), column(rows, "load")))
    fitted = {space: fit_process(rows, table, physical, space, share) for space in allowed}
    validated = {space: cross_validate(rows, table, physics, physical, space, fitted[space])
                 for space in allowed}
    space = min(allowed, key=lambda name: (validated[name], process.SPACES.index(name)))
    return {"form": "two_layer", "physical": physical.to_dict(), "space": space,
            "process": fitted[space].to_dict(), "noise_share": share,
            "cross_validated": {"folds": FOLDS, "seed": FOLD_SEED,
                                "worst_ratio": {k: (None if math.isinf(v) else v)
                                                for k, v in validated.items()}},
            "cross_validated_worst": validated[space]}


class TwoLayer:
    """Both layers of one table, read back from its fit entry. An entry without a bound
    is a delay or slew (5%, 2 ps); an energy entry carries the energy bound."""

    def __init__(self, entry: dict):
        missing = [k for k in ("physical", "space", "process") if k not in entry]
        if missing:
            raise process.ProcessError(f"two-layer entry has no {', '.join(missing)}")
        if entry["space"] not in process.SPACES:
            raise process.ProcessError(f"residual space {entry['space']!r} is unknown")
        self.limits = read_limits(entry.get("bound", DELAY_BOUND))
        self.physical = physical_from_dict(entry["physical"])
        self.space = entry["space"]
        self.correction = process.Process.from_dict(entry["process"])

    def predict(self, slew, load):
        slew = np.atleast_1d(np.asarray(slew, float))
        load = np.atleast_1d(np.asarray(load, float))
        base = self.physical.predict(slew, load)
        return process.restore(self.space, self.correction.mean(process.inputs(slew, load)),
                               base, **self.limits)

    def uncertainty(self, slew, load):
        """Latent deviation of the correction over the bound at the predicted value."""
        slew = np.atleast_1d(np.asarray(slew, float))
        load = np.atleast_1d(np.asarray(load, float))
        deviation = self.correction.latent_std(process.inputs(slew, load))
        if self.space == "bound":
            return deviation
        value = self.predict(slew, load)
        return deviation * np.abs(value) / bound(value, self.limits["percent"],
                                                 self.limits["floor"])


def read_limits(data) -> dict:
    """Percent and floor of a stored bound."""
    try:
        limits = {"percent": float(data["percent"]), "floor": float(data["floor"])}
    except (KeyError, TypeError, ValueError):
        raise process.ProcessError(f"bound {data!r} is garbled") from None
    if not all(math.isfinite(v) and v > 0 for v in limits.values()):
        raise process.ProcessError(f"bound {data!r} is garbled")
    return limits


def physical_from_dict(data):
    if not isinstance(data, dict):
        raise process.ProcessError(f"physical layer is {type(data).__name__}, not a table")
    if data.get("form") == EnergyModel.form:
        return EnergyModel.from_dict(data)
    return TableModel.from_dict(data)


# ----------------------------------------------------------------------------
# Energy: a bilinear plane and the same correction
# ----------------------------------------------------------------------------
DELAY_BOUND = {"percent": process.PERCENT, "floor": process.FLOOR_NS}
ENERGY_BOUND = {"percent": ENERGY_PERCENT, "floor": ENERGY_FLOOR_PJ}


class EnergyModel:
    """Internal energy of one output edge as a + b t + c C + d t C (pJ, t in ns, C in
    pF), fitted by weighted least squares with the energy bound as each row's scale."""

    form = "bilinear"
    terms = ["1", "t", "C", "t*C"]

    def __init__(self, coefficients=None):
        self.coefficients = None if coefficients is None else np.asarray(coefficients, float)

    @staticmethod
    def design(slew, load):
        slew = np.atleast_1d(np.asarray(slew, float))
        load = np.atleast_1d(np.asarray(load, float))
        return np.column_stack([np.ones_like(slew), slew, load, slew * load])

    def fit(self, slew, load, measured):
        measured = np.asarray(measured, float)
        design = self.design(slew, load)
        weights = 1.0 / bound(measured, ENERGY_PERCENT, ENERGY_FLOOR_PJ) ** 2
        scale = np.sqrt(np.average(design ** 2, axis=0, weights=weights))
        scale[scale == 0] = 1.0
        regression = LinearRegression(fit_intercept=False)
        regression.fit(design / scale, measured, sample_weight=weights)
        self.coefficients = regression.coef_ / scale
        return self

    def predict(self, slew, load):
        if self.coefficients is None:
            raise ValueError("energy model is not fitted")
        return self.design(slew, load) @ self.coefficients

    def to_dict(self) -> dict:
        return {"form": self.form, "terms": list(self.terms),
                "coefficients": [float(c) for c in self.coefficients]}

    @classmethod
    def from_dict(cls, data: dict) -> "EnergyModel":
        try:
            values = np.asarray(data["coefficients"], float)
        except (KeyError, TypeError, ValueError):
            raise process.ProcessError("energy layer has no list of coefficients") from None
        if data.get("terms") != cls.terms or values.shape != (len(cls.terms),):
            raise process.ProcessError(f"energy layer terms are {data.get('terms')!r} with "
                                       f"{values.size} coefficients, not {cls.terms}")
        if not np.all(np.isfinite(values)):
            raise process.ProcessError("energy layer holds a coefficient that is not finite")
        return cls(values)


def energy_share(noise: dict, table: str) -> float:
    """The noise floor of an energy table as a share of its bound."""
    entry = noise.get(table) if isinstance(noise, dict) else None
    share = entry.get("share") if isinstance(entry, dict) else None
    if entry is None:
        raise ValueError(f"the noise floor has no entry for {table}; run chelm sample again")
    if not (isinstance(share, (int, float)) and not isinstance(share, bool)
            and math.isfinite(share) and share >= 0):
        raise ValueError(f"the noise floor of {table} is garbled: {entry!r}")
    return float(share)


def fit_energy(rows: list[dict], table: str, share: float) -> dict:
    """The plane on the training rows and a process on its residual in units of the
    energy bound."""
    slew, load, measured = column(rows, "slew"), column(rows, "load"), column(rows, table)
    physical = EnergyModel().fit(slew, load, measured)
    residuals = process.residual("bound", measured, physical.predict(slew, load),
                                 **ENERGY_BOUND)
    correction = process.Process.fit(_inputs(rows), residuals,
                                     process.noise_bound("bound", share, ENERGY_PERCENT))
    validated = fold_worst(rows, table, lambda kept: EnergyModel().fit(
        column(kept, "slew"), column(kept, "load"), column(kept, table)), "bound", correction,
        ENERGY_BOUND)
    return {"form": "two_layer", "physical": physical.to_dict(), "space": "bound",
            "bound": dict(ENERGY_BOUND), "process": correction.to_dict(), "noise_share": share,
            "cross_validated": {"folds": FOLDS, "seed": FOLD_SEED,
                                "worst_ratio": {"bound": None if math.isinf(validated)
                                                else validated}},
            "cross_validated_worst": validated}


def energy_worst(result: dict) -> dict:
    """Each energy table's largest error over the bound at the held-out and regression
    points."""
    energy = result.get("energy")
    if not isinstance(energy, dict):
        raise ValueError("fit result holds no energy tables")
    found = {}
    for table in ENERGY_TABLES:
        entry = energy.get(table)
        if not isinstance(entry, dict) or "held_out" not in entry:
            raise ValueError(f"fit result judges no held-out point of {table}")
        found[table] = max(entry[name]["worst_ratio"] for name in ("held_out", "regression")
                           if name in entry)
    return found


def fit_arc(rows: list[dict], physics: dict, noise: dict, extra: dict | None = None) -> dict:
    """Both layers of each table on the training rows, judged on held-out and regression
    rows (and on extra sets, which decide nothing), with the lecture's plain form fitted
    beside them on the same rows as the verdict on the switched-resistor claim."""
    train, held, regression = split(rows)
    judged_sets = [("training", train), ("held_out", held)]
    if regression:
        judged_sets.append(("regression", regression))
    result = {"form": "two_layer", "tables": {}, "held_out_worst_ratio": 0.0,
              "regression_worst_ratio": 0.0 if regression else None,
              "cross_validated_worst": 0.0, "lecture_held_out_worst_ratio": 0.0}
    for table in TABLES:
        edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
        try:
            share = float(noise[table]["share"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"the noise floor has no share for {table}") from None
        entry = fit_two_layer(train, table, physics[edge], share)
        model = TwoLayer(entry)
        lecture = fit_table("lecture", train, table, physics[edge])
        entry.update(judge(model, judged_sets + list((extra or {}).items()), table))
        entry["lecture"] = {"model": lecture.to_dict(),
                            "held_out": summary(lecture.predict(column(held, "slew"),
                                                                column(held, "load")),
                                                column(held, table))}
        add_table(result, table, entry)
        result["cross_validated_worst"] = max(result["cross_validated_worst"],
                                              entry["cross_validated_worst"])
        result["lecture_held_out_worst_ratio"] = max(result["lecture_held_out_worst_ratio"],
                                                     entry["lecture"]["held_out"]["worst_ratio"])

    # energy of each output edge
    energy = {"tables": {}, "held_out_worst_ratio": 0.0,
              "regression_worst_ratio": 0.0 if regression else None}
    result["energy_cross_validated_worst"] = 0.0
    for table in ENERGY_TABLES:
        entry = fit_energy(train, table, energy_share(noise, table))
        entry.update(judge(TwoLayer(entry), judged_sets + list((extra or {}).items()), table))
        add_table(energy, table, entry)
        result["energy_cross_validated_worst"] = max(result["energy_cross_validated_worst"],
                                                     entry["cross_validated_worst"])
    result["energy"] = energy["tables"]
    result["energy_held_out_worst_ratio"] = energy["held_out_worst_ratio"]
    result["energy_regression_worst_ratio"] = energy["regression_worst_ratio"]
    return result


def predictor(table_result: dict):
    """The model of one table entry of a fit file as a function of (slew, load)."""
    if table_result.get("form") == "two_layer" or "process" in table_result:
        model = TwoLayer(table_result)
    else:
        model = TableModel.from_dict(table_result["model"])

    def evaluate(slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        return model.predict(slew.ravel(), load.ravel()).reshape(slew.shape)
    return evaluate
