# ============================================================================
# likelihood.py : profile likelihood, REML and the Nelder-Mead fit
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import solve_triangular
from scipy.optimize import minimize
from scipy.special import expit, logit

from .models import SMOOTHNESS_BOUNDS, Sites

SHARE_BOUNDS    = (1e-6, 1.0 - 1e-6)
LENGTH_FACTORS  = (0.05, 50.0)
ITERATION_LIMIT = 4000
BOUND_MARGIN    = 1e-3
START_PITCHES   = (1.0, 3.0, 10.0)
START_SHARES    = (0.05, 0.3)
START_SMOOTHNESS = (0.1, 0.5, 2.0)


class FitError(ValueError):
    pass


@dataclass
class Group:
    """Dies measured on the same sites share one correlation matrix."""
    sites: Sites
    values: np.ndarray
    names: list


@dataclass
class Fit:
    model: str
    nugget: bool
    method: str
    params: dict
    sigma: float
    tau: float
    means: dict
    loglik: float
    parameters: int
    iterations: int
    converged: bool
    on_bound: list = field(default_factory=list)

    @property
    def aic(self):
        return 2.0 * self.parameters - 2.0 * self.loglik

    @property
    def share(self):
        return self.tau ** 2 / (self.sigma ** 2 + self.tau ** 2)


# ----------------------------------------------------------------------------
# Likelihood
# ----------------------------------------------------------------------------

def _terms(group, model, params, share):
    """log det R, Q and the closed-form means of every die of a group, or None where R is not positive definite."""
    omega = group.sites.matrix(model, params)
    matrix = (1.0 - share) * omega + share * np.eye(group.sites.count)
    try:
        lower = np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        return None
    solve = lambda right: solve_triangular(lower, right, lower=True, check_finite=False)
    ones = solve(np.ones(group.sites.count))
    data = solve(group.values.T)
    weight = ones @ ones
    cross = ones @ data
    means = cross / weight
    quadratic = np.sum(data * data, axis=0) - cross ** 2 / weight
    return 2.0 * np.sum(np.log(np.diag(lower))), quadratic, means, weight


def profile_loglik(groups, model, params, share, reml=False):
    """Section V of the within-die paper with R = (1 - eta) Omega + eta I; returns (loglik, s2, means)."""
    logdet = quadratic = sites = dies = 0.0
    weights, means = 0.0, []
    for group in groups:
        terms = _terms(group, model, params, share)
        if terms is None:
            return -math.inf, math.nan, None
        det, q, mu, weight = terms
        count = len(group.values)
        logdet += count * det
        quadratic += float(np.sum(q))
        weights += count * math.log(weight)
        sites += count * group.sites.count
        dies += count
        means.append(mu)
    freedom = sites - dies if reml else sites
    if freedom <= 0 or quadratic <= 0:
        return -math.inf, math.nan, None
    s2 = quadratic / freedom
    value = -0.5 * logdet - 0.5 * freedom * math.log(s2) - 0.5 * freedom
    if reml:
        value -= 0.5 * weights
    return value, s2, np.concatenate(means)


# ----------------------------------------------------------------------------
# Search over logarithms and the logit of the nugget share
# ----------------------------------------------------------------------------

def _layout(model, nugget, scale_um):
    low, high = LENGTH_FACTORS[0] * scale_um, LENGTH_FACTORS[1] * scale_um
    names, bounds = [], []
    if model == "exponential":
        names.append("length_um")
        bounds.append((math.log(low), math.log(high)))
    else:
        names += ["range_um", "smoothness"]
        bounds += [(math.log(low), math.log(high)), tuple(math.log(b) for b in SMOOTHNESS_BOUNDS)]
    if nugget:
        names.append("share")
        bounds.append(tuple(float(logit(b)) for b in SHARE_BOUNDS))
    return names, bounds


def _decode(names, point):
    values = {name: (float(expit(x)) if name == "share" else math.exp(x)) for name, x in zip(names, point)}
    return values.pop("share", 0.0), values


def _starts(model, nugget, pitch_um):
    lengths = [math.log(p * pitch_um) for p in START_PITCHES]
    shares = [float(logit(s)) for s in START_SHARES] if nugget else [None]
    smooth = [math.log(s) for s in START_SMOOTHNESS] if model == "matern" else [None]
    for length in lengths:
        for nu in smooth:
            for share in shares:
                # a Matern range with the same decay as the exponential length at the start
                point = [length if nu is None else length + math.log(2.0 * math.sqrt(math.exp(nu)))]
                if nu is not None:
                    point.append(nu)
                if share is not None:
                    point.append(share)
                yield point


def fit(groups, model, nugget, pitch_um, reml=False):
    """Maximum-likelihood (or REML) fit of one correlation model over every die of the groups."""
    spans = [max(float(np.max(g.sites.distances)), pitch_um) for g in groups]
    names, bounds = _layout(model, nugget, max(spans))

    def cost(point):
        share, params = _decode(names, point)
        value = profile_loglik(groups, model, params, share, reml)[0]
        return -value if math.isfinite(value) else math.inf

    start = min(_starts(model, nugget, pitch_um), key=cost)
    if not math.isfinite(cost(start)):
        raise FitError(f"no start point of the {model} fit has a positive definite matrix")
    result = minimize(cost, start, method="Nelder-Mead", bounds=bounds,
                      options={"maxiter": ITERATION_LIMIT, "maxfev": 2 * ITERATION_LIMIT,
                               "xatol": 1e-6, "fatol": 1e-9, "adaptive": True})
    share, params = _decode(names, result.x)
    value, s2, means = profile_loglik(groups, model, params, share, reml)
    if not math.isfinite(value):
        raise FitError(f"the {model} fit ended where the matrix is not positive definite")
    on_bound = [name for name, x, (low, high) in zip(names, result.x, bounds)
                if x - low < BOUND_MARGIN * (high - low) or high - x < BOUND_MARGIN * (high - low)]
    order = [name for group in groups for name in group.names]
    dies = sum(len(group.values) for group in groups)
    return Fit(model, nugget, "REML" if reml else "ML", params,
               math.sqrt((1.0 - share) * s2), math.sqrt(share * s2),
               dict(zip(order, (float(m) for m in means))), value,
               dies + 1 + len(names), int(result.nit), bool(result.success), on_bound)


def groups_of(die_map, dies=None):
    """The dies of a map (or the named ones), grouped by their site sets."""
    found = {}
    for die in die_map.dies:
        if dies is not None and die.name not in dies:
            continue
        if len(die.value) < 3:
            raise FitError(f"{die_map.path}: die {die.name} has {len(die.value)} sites, a fit needs 3 or more")
        order = np.lexsort((die.row, die.column))
        key = tuple(zip(die.column[order].tolist(), die.row[order].tolist()))
        found.setdefault(key, []).append((die.name, die.value[order]))
    groups = []
    for key, members in found.items():
        columns = np.array([site[0] for site in key])
        rows = np.array([site[1] for site in key])
        groups.append(Group(Sites.at(columns * die_map.pitch_um, rows * die_map.pitch_um),
                            np.array([values for _, values in members]), [name for name, _ in members]))
    return groups
