# ============================================================================
# models.py : correlation models and site geometry
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import gammaln, kve

MODELS            = ("exponential", "matern")
SMOOTHNESS_BOUNDS = (0.005, 5.0)
EFFECTIVE_LEVEL   = 0.05


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Correlation functions
# ----------------------------------------------------------------------------

def exponential(h, length_um):
    return np.exp(-np.asarray(h, dtype=float) / length_um)


def matern(h, range_um, smoothness):
    """The within-die paper's form (Section IV.B) with range theta1 and smoothness theta2."""
    h = np.asarray(h, dtype=float)
    z = 2.0 * h * math.sqrt(smoothness) / range_um
    rho = np.ones_like(z)
    positive = z > 0
    zp = z[positive]
    # kve keeps the Bessel factor finite where K underflows, so the log form holds at long range.
    with np.errstate(divide="ignore"):
        log_rho = ((1.0 - smoothness) * math.log(2.0) - gammaln(smoothness) + smoothness * np.log(zp)
                   + np.log(kve(smoothness, zp)) - zp)
    rho[positive] = np.exp(log_rho)
    return rho


def correlation(model, params, h):
    if model == "exponential":
        return exponential(h, params["length_um"])
    if model == "matern":
        return matern(h, params["range_um"], params["smoothness"])
    raise ModelError(f"unknown correlation model {model!r}, expected one of {', '.join(MODELS)}")


def effective_range(model, params):
    """Distance in um at which the correlation falls to 0.05."""
    if model == "exponential":
        return params["length_um"] * math.log(1.0 / EFFECTIVE_LEVEL)
    upper = params["range_um"]
    while correlation(model, params, upper)[()] > EFFECTIVE_LEVEL:
        upper *= 2.0
    return brentq(lambda h: correlation(model, params, h)[()] - EFFECTIVE_LEVEL, 0.0, upper, xtol=1e-9)


# ----------------------------------------------------------------------------
# Site geometry
# ----------------------------------------------------------------------------

@dataclass
class Sites:
    """Site positions in um, with each pair's distance indexed into the distinct distances."""
    x_um: np.ndarray
    y_um: np.ndarray
    distances: np.ndarray
    index: np.ndarray

    @classmethod
    def at(cls, x_um, y_um):
        x_um = np.asarray(x_um, dtype=float)
        y_um = np.asarray(y_um, dtype=float)
        h = np.hypot(x_um[:, None] - x_um[None, :], y_um[:, None] - y_um[None, :])
        # Distances equal to a nanometre share one evaluation, at the first pair's exact distance.
        _, first, index = np.unique(np.round(h, 3), return_index=True, return_inverse=True)
        return cls(x_um, y_um, h.ravel()[first], index.reshape(h.shape))

    @classmethod
    def grid(cls, columns, rows, pitch_um):
        """Sites in the within-die paper's order, column by column (entry rows (x - 1) + y)."""
        x, y = np.meshgrid(np.arange(columns), np.arange(rows), indexing="ij")
        return cls.at(x.ravel() * pitch_um, y.ravel() * pitch_um)

    @property
    def count(self):
        return len(self.x_um)

    def matrix(self, model, params):
        return correlation(model, params, self.distances)[self.index]
