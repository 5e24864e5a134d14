# ============================================================================
# check.py : synthesis check on 2,000 draws of the card's grid
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.special import gamma as gamma_function, kv

from .card import FIELDS, read_card
from .synthesis import card_sites, draw

DRAWS       = 2000
SEED        = 20061
MEAN_LIMIT  = 0.05
SITE_LIMIT  = 0.20
PITCH_LIMIT = 0.05
UNITS_UM    = {"nm": 1e-3, "um": 1.0, "mm": 1e3}


class CheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Expected figures, read from the card's text on their own
# ----------------------------------------------------------------------------

def _raw_length(table, stem, where):
    keys = [key for key in table if key.rpartition("_")[0] == stem and key.rpartition("_")[2] in UNITS_UM]
    if len(keys) != 1:
        raise CheckError(f"{where}: expected one of {', '.join(f'{stem}_{unit}' for unit in UNITS_UM)}")
    value = table[keys[0]]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise CheckError(f"{where}: {keys[0]} = {value!r} is not a positive number")
    return float(value) * UNITS_UM[keys[0].rpartition("_")[2]]


def _raw_rho(table, h, where):
    if table.get("model") == "exponential":
        return math.exp(-h / _raw_length(table, "correlation_length", where))
    if table.get("model") == "matern":
        nu = float(table["smoothness"])
        z = 2.0 * h * math.sqrt(nu) / _raw_length(table, "range", where)
        return 1.0 if z == 0 else z ** nu * kv(nu, z) / (2.0 ** (nu - 1.0) * gamma_function(nu))
    raise CheckError(f"{where}: model {table.get('model')!r} is not one the check knows")


def expected(path):
    """Total site variance and the variogram at one pitch of every field, from the card's text."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"field card not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
        grid = data["grid"]
        pitch = _raw_length(grid, "pitch", f"{path} [grid]")
        layout = (int(grid["columns"]), int(grid["rows"]), pitch)
        figures = {}
        for name in FIELDS:
            table = data[name]
            sigma, tau = float(table["sigma"]), float(table["nugget"])
            rho = _raw_rho(table, pitch, f"{path} [{name}]")
            figures[name] = {"total": sigma ** 2 + tau ** 2, "pitch": sigma ** 2 * (1.0 - rho) + tau ** 2}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        if isinstance(error, CheckError):
            raise
        raise CheckError(f"{path}: the check cannot read the card ({type(error).__name__}: {error})") from None
    return layout, figures


# ----------------------------------------------------------------------------
# Figures of the draws
# ----------------------------------------------------------------------------

def draw_figures(values, x_um, y_um, pitch_um):
    site = np.var(values, axis=0, ddof=1)
    h = np.hypot(x_um[:, None] - x_um[None, :], y_um[:, None] - y_um[None, :])
    first, second = np.nonzero(np.triu(np.isclose(h, pitch_um, rtol=1e-9, atol=0.0), k=1))
    if first.size == 0:
        raise CheckError("no pair of sites lies one pitch apart")
    pitch = float(np.mean((values[:, first] - values[:, second]) ** 2) / 2.0)
    return {"site": site, "mean": float(np.mean(site)), "pitch": pitch}


def judge(figures, want, x_um, y_um):
    """Each failure as a line; the worst site is the one whose ratio lies furthest from 1."""
    failures = []
    mean_ratio = figures["mean"] / want["total"]
    if abs(mean_ratio - 1.0) > MEAN_LIMIT:
        failures.append(f"mean site variance {mean_ratio:.4f} of the card's sigma^2 + tau^2, "
                        f"limit {MEAN_LIMIT:.0%}")
    ratios = figures["site"] / want["total"]
    worst = int(np.argmax(np.abs(ratios - 1.0)))
    if abs(ratios[worst] - 1.0) > SITE_LIMIT:
        failures.append(f"site variance at ({x_um[worst]:g}, {y_um[worst]:g}) um {ratios[worst]:.4f} of the "
                        f"card's, limit {SITE_LIMIT:.0%}")
    pitch_ratio = figures["pitch"] / want["pitch"]
    if abs(pitch_ratio - 1.0) > PITCH_LIMIT:
        failures.append(f"variogram at one pitch {pitch_ratio:.4f} of sigma^2 (1 - rho(pitch)) + tau^2, "
                        f"limit {PITCH_LIMIT:.0%}")
    return {"mean_ratio": mean_ratio, "site_low": float(np.min(ratios)), "site_high": float(np.max(ratios)),
            "worst_site": (float(x_um[worst]), float(y_um[worst]), float(ratios[worst])),
            "pitch_ratio": pitch_ratio, "failures": failures}


def check_card(path, draws=DRAWS, seed=SEED):
    (columns, rows, pitch), want = expected(path)
    card = read_card(path)
    sites = card_sites(card)
    x_um, y_um = np.meshgrid(np.arange(columns) * pitch, np.arange(rows) * pitch, indexing="ij")
    x_um, y_um = x_um.ravel(), y_um.ravel()
    if sites.count != x_um.size or not (np.allclose(sites.x_um, x_um) and np.allclose(sites.y_um, y_um)):
        raise CheckError(f"{path}: the synthesised sites are not the card's {columns} x {rows} grid at {pitch:g} um")
    results = {}
    for number, name in enumerate(FIELDS):
        values = draw(card.fields[name], sites, draws, seed + number)
        results[name] = {"seed": seed + number, "draws": draws,
                         **judge(draw_figures(values, x_um, y_um, pitch), want[name], x_um, y_um)}
    return results
