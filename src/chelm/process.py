# ----------------------------------------------------------------------------
# process.py  Gaussian-process correction of the physical layer
# ----------------------------------------------------------------------------
import math
import warnings

import numpy as np
from scipy.linalg import cho_solve, cholesky, solve_triangular
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

SEED = 20261220
RESTARTS = 3
NU = 2.5
JITTER = 1e-10
AMPLITUDE_BOUNDS = (1e-4, 1e4)
# Sample points lie half a kit grid step apart at the closest (0.42 in ln t, 0.55 in
# ln C), so a shorter length scale is not resolved by the points and only makes
# ripples between them; 0.10 was found on clkinvkapwr_2 fall_transition at tt in a
# scratch build of 2026-12-20.
LENGTH_BOUNDS = (0.3, 100.0)
NOISE_UPPER = 1.0
# a noise floor of zero still needs a positive bound for the optimiser's log space
NOISE_LEAST = 1e-10
# the bound's share of the value (5%) and its floor (2 ps)
PERCENT = 5.0
FLOOR_NS = 0.002
SPACES = ("bound", "log")
# past 1 / share of the value a bound-space residual no longer names one value
LIMIT_SHARE = 0.95
RESIDUAL_LIMIT = LIMIT_SHARE * 100.0 / PERCENT


class ProcessError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Residual spaces
# ----------------------------------------------------------------------------
def bound(measured, percent: float = PERCENT, floor_ns: float = FLOOR_NS):
    """The allowed error at each point: a share of the value, or the floor where that is more."""
    return np.maximum(np.abs(np.asarray(measured, float)) * percent / 100.0, floor_ns)


def residual_limit(percent: float = PERCENT) -> float:
    return LIMIT_SHARE * 100.0 / percent


def residual(space: str, measured, physical, percent: float = PERCENT,
             floor: float = FLOOR_NS) -> np.ndarray:
    """The measured value against the physical layer: in units of the bound at the
    measured value, (y - p) / max(percent of |y|, floor), or as ln(y / p). Delay's bound
    (5%, 2 ps) is the default."""
    y, p = np.asarray(measured, float), np.asarray(physical, float)
    if space == "bound":
        r = (y - p) / bound(y, percent, floor)
        limit = residual_limit(percent)
        if np.any(np.abs(r) >= limit):
            raise ProcessError(f"the physical layer is {np.max(np.abs(r)):.1f} bounds off; "
                               f"a residual of {limit:g} or more cannot be restored")
        return r
    if space == "log":
        if np.any(y <= 0) or np.any(p <= 0):
            raise ProcessError("a log ratio needs positive measured and physical values")
        return np.log(y / p)
    raise ProcessError(f"unknown residual space {space!r}")


def restore(space: str, value, physical, percent: float = PERCENT,
            floor: float = FLOOR_NS) -> np.ndarray:
    """The value y whose residual against p is r; the inverse of residual()."""
    r, p = np.broadcast_arrays(np.asarray(value, float), np.asarray(physical, float))
    if space == "log":
        return p * np.exp(r)
    if space != "bound":
        raise ProcessError(f"unknown residual space {space!r}")

    # y - r max(k |y|, f) = p is monotone in y while |r| k < 1, so exactly one of the
    # three pieces holds: |y| under f / k, y above it, or y below its negative
    k, f = percent / 100.0, floor
    limit = residual_limit(percent)
    r = np.clip(r, -limit, limit)
    knee = f / k
    inside = p + r * f
    above = p / (1 - r * k)
    below = p / (1 + r * k)
    return np.where(np.abs(inside) <= knee, inside, np.where(above > knee, above, below))


def spaces_allowed(measured, physical) -> list[str]:
    """The bound space always; the log ratio only where every value is positive."""
    y, p = np.asarray(measured, float), np.asarray(physical, float)
    if np.all(y > 0) and np.all(p > 0):
        return list(SPACES)
    return ["bound"]


def noise_bound(space: str, share: float, percent: float = PERCENT) -> float:
    """Lower bound of the white-noise variance in the residual's units, from the
    measured noise as a share of the bound. In the log space the share is taken at the
    bound's percent part, the least that noise can be in ln y, so the bound never
    exceeds it."""
    if not (isinstance(share, (int, float)) and math.isfinite(share) and share >= 0):
        raise ProcessError(f"noise share {share!r} is not a finite, non-negative number")
    level = share if space == "bound" else share * percent / 100.0
    return max(level ** 2, NOISE_LEAST)


def inputs(slew, load) -> np.ndarray:
    slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
    if np.any(slew <= 0) or np.any(load <= 0):
        raise ProcessError("slew and load must be positive")
    return np.column_stack([np.log(slew.ravel()), np.log(load.ravel())])


# ----------------------------------------------------------------------------
# Process on (ln t, ln C)
# ----------------------------------------------------------------------------
def matern(a: np.ndarray, b: np.ndarray, scales) -> np.ndarray:
    d = np.sqrt(np.sum(((a[:, None, :] - b[None, :, :]) / np.asarray(scales, float)) ** 2,
                       axis=-1))
    s = math.sqrt(5.0) * d
    return (1.0 + s + s * s / 3.0) * np.exp(-s)


class Process:
    """Matern 5/2 process with one length scale an axis and a white-noise term, held as
    its hyperparameters, training inputs, residuals and dual coefficients."""

    def __init__(self, amplitude, scales, noise, noise_lower, x, y, alpha=None,
                 restarts=RESTARTS, seed=SEED, likelihood=None):
        self.amplitude = float(amplitude)
        self.scales = [float(s) for s in scales]
        self.noise = float(noise)
        self.noise_lower = float(noise_lower)
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.restarts = int(restarts)
        self.seed = int(seed)
        self.likelihood = None if likelihood is None else float(likelihood)
        self._factor = cholesky(self._covariance(), lower=True)
        self.alpha = (cho_solve((self._factor, True), self.y) if alpha is None
                      else np.asarray(alpha, float))

    def _covariance(self) -> np.ndarray:
        n = len(self.x)
        return (self.amplitude * matern(self.x, self.x, self.scales)
                + (self.noise + JITTER) * np.eye(n))

    @classmethod
    def fit(cls, x, y, noise_lower: float, restarts: int = RESTARTS,
            seed: int = SEED) -> "Process":
        x, y = np.asarray(x, float), np.asarray(y, float)
        if len(x) != len(y) or len(y) < 3:
            raise ProcessError(f"{len(y)} residuals are too few for a process")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ProcessError("a process input or residual is not finite")
        start = min(max(noise_lower * 4, 1e-6), NOISE_UPPER / 2)
        if noise_lower >= NOISE_UPPER:
            raise ProcessError(f"noise bound {noise_lower:g} is not under {NOISE_UPPER:g}")
        kernel = (ConstantKernel(1.0, AMPLITUDE_BOUNDS)
                  * Matern(length_scale=[1.0, 1.0], length_scale_bounds=LENGTH_BOUNDS, nu=NU)
                  + WhiteKernel(noise_level=max(start, noise_lower),
                                noise_level_bounds=(noise_lower, NOISE_UPPER)))
        regressor = GaussianProcessRegressor(kernel, alpha=JITTER, normalize_y=False,
                                             n_restarts_optimizer=restarts, random_state=seed)
        # a hyperparameter at its bound is a result, not a fault
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            regressor.fit(x, y)
        fitted = regressor.kernel_
        # the optimiser works in ln of each value, so a bound comes back a rounding off
        return cls(fitted.k1.k1.constant_value, np.atleast_1d(fitted.k1.k2.length_scale),
                   max(fitted.k2.noise_level, noise_lower), noise_lower, x, y, None, restarts,
                   seed, regressor.log_marginal_likelihood_value_)

    def mean(self, x) -> np.ndarray:
        x = np.atleast_2d(np.asarray(x, float))
        return self.amplitude * matern(x, self.x, self.scales) @ self.alpha

    def latent_std(self, x) -> np.ndarray:
        """Deviation of the process without its white-noise term."""
        x = np.atleast_2d(np.asarray(x, float))
        k = self.amplitude * matern(x, self.x, self.scales)
        v = solve_triangular(self._factor, k.T, lower=True)
        return np.sqrt(np.maximum(self.amplitude - np.sum(v * v, axis=0), 0.0))

    def to_dict(self) -> dict:
        return {"kernel": "constant * matern(nu=2.5) + white", "amplitude": self.amplitude,
                "length_scales": self.scales, "noise": self.noise,
                "noise_lower": self.noise_lower, "jitter": JITTER, "restarts": self.restarts,
                "seed": self.seed, "log_marginal_likelihood": self.likelihood,
                "inputs": self.x.tolist(), "residuals": self.y.tolist(),
                "alpha": self.alpha.tolist()}

    @classmethod
    def from_dict(cls, data) -> "Process":
        """A process read back from a fit file; any missing or garbled entry is an error."""
        try:
            if not isinstance(data, dict):
                raise ProcessError(f"it is {type(data).__name__}, not a table")
            keys = ("amplitude", "length_scales", "noise", "noise_lower", "inputs",
                    "residuals", "alpha")
            missing = [k for k in keys if k not in data]
            if missing:
                raise ProcessError(f"it has no {', '.join(missing)}")
            x = np.asarray(data["inputs"], float)
            y = np.asarray(data["residuals"], float)
            alpha = np.asarray(data["alpha"], float)
            scales = np.asarray(data["length_scales"], float)
            numbers = [float(data[k]) for k in ("amplitude", "noise", "noise_lower")]
            if x.ndim != 2 or x.shape[1] != 2 or len(x) < 3:
                raise ProcessError(f"its inputs are of shape {x.shape}, not (n, 2)")
            if y.shape != (len(x),) or alpha.shape != (len(x),) or scales.shape != (2,):
                raise ProcessError("its residuals, alpha or length scales do not match "
                                   "its inputs")
            values = np.concatenate([x.ravel(), y, alpha, scales, numbers])
            if not np.all(np.isfinite(values)):
                raise ProcessError("it holds a value that is not finite")
            if min(numbers[0], numbers[1], *scales) <= 0 or numbers[1] < numbers[2]:
                raise ProcessError("its amplitude, noise or length scales are out of range")
            process = cls(numbers[0], scales, numbers[1], numbers[2], x, y, alpha,
                          data.get("restarts", RESTARTS), data.get("seed", SEED),
                          data.get("log_marginal_likelihood"))
        except (TypeError, ValueError, np.linalg.LinAlgError) as error:
            raise ProcessError(f"process entry is garbled: {error}") from None
        # the stored coefficients must be those of the stored residuals
        again = cho_solve((process._factor, True), process.y)
        if not np.allclose(again, process.alpha, rtol=1e-4, atol=1e-6 * np.max(np.abs(again))):
            raise ProcessError("process entry is garbled: its alpha does not solve its "
                               "residuals")
        return process
