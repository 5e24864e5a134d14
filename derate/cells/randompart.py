# ============================================================================
# randompart.py : random sigma from per-transistor mismatch slopes
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .heldout import last_interval_centres
from .mismatch import PARAMETERS
from .nldm import TABLES, arc_deck, arc_values, lookup, middle_point, sensitivity_axes
from .sweep import Deck, render

MONTE_CARLO_SAMPLES = 1000
MONTE_CARLO_CHUNK   = 100
MONTE_CARLO_SEED    = 4099
RATIO_LIMIT         = 0.10
GATED_TABLES        = ("cell_rise", "cell_fall")
CHECK_LIMIT_PCT     = 5.0
CHECK_LIMIT_PS      = 0.1


class RandomPartError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    device: str
    parameter: str
    nominal: float
    value: float
    sigma: float


def device_steps(subckt, laws, devices=None):
    """One step of plus one kit sigma for each parameter of each transistor (or of the named ones)."""
    steps = []
    for device in subckt.devices:
        if devices is not None and device.name not in devices:
            continue
        if device.model not in laws:
            raise RandomPartError(f"{subckt.name}: no mismatch law for {device.model} of {device.name}")
        law = laws[device.model]
        sigmas = law.sigmas(device)
        for parameter in PARAMETERS:
            nominal = law.nominal_value(device, parameter)
            steps.append(Step(device.name, parameter, nominal, nominal + sigmas[parameter], sigmas[parameter]))
    return steps


def slope_deck(kit, corner, arc, transition, load, load_max, steps, settling=None):
    return arc_deck(kit, corner, arc, transition, load, load_max, None, None, steps=steps, settling=settling)


def step_changes(deck, rows, vdd):
    """Change of every table at each step from the deck's nominal point, in ns."""
    values = arc_values(deck, rows, vdd)
    if len(values) != len(deck.meta["steps"]) + 1:
        raise RandomPartError(f"deck {deck.name}: {len(values)} points for {len(deck.meta['steps'])} steps")
    return {name: np.array([point[name] - values[0][name] for point in values[1:]]) for name in TABLES}


def random_sigma(changes):
    """Root sum of squares of slope times sigma, which is each step's change."""
    return {name: float(np.sqrt(np.sum(changes[name] ** 2))) for name in TABLES}


def silent_devices(steps, changes):
    """Transistors whose every step leaves every table exactly unchanged."""
    moved = {step.device for number, step in enumerate(steps)
             if any(changes[name][number] != 0.0 for name in TABLES)}
    return sorted({step.device for step in steps} - moved)


# ----------------------------------------------------------------------------
# Arc grids
# ----------------------------------------------------------------------------

@dataclass
class RandomGrid:
    """sigma_r of each table at each simulated point of one arc, in ns, read bilinearly between them.

    The points are the coarse grid, or every sensitivity point of an arc whose coarse check missed.
    """
    transitions: tuple
    loads: tuple
    sigma: dict
    skipped: list
    check: list = field(default_factory=list)
    every_point: bool = False

    def at(self, name, transition, load):
        return float(lookup(self.transitions, self.loads, self.sigma[name][:, :, None], transition, load)[0])


def coarse_axis(axis):
    """Every other point of an axis counted back from the last, and the first always."""
    kept = list(axis)[::-1][::2][::-1]
    if kept[0] != axis[0]:
        kept.insert(0, axis[0])
    return kept


def check_points(transitions, loads):
    """Linear centres of every coarse cell in the last transition and in the last load interval."""
    return last_interval_centres(transitions, loads)


def check_allowed_ps(simulated_ns):
    return max(CHECK_LIMIT_PS, CHECK_LIMIT_PCT / 100.0 * abs(simulated_ns) * 1e3)


def check_rows(arc_key, grid, simulated):
    """Interpolated against simulated sigma_r at each check point; simulated maps (t, c) to sigma_r by table."""
    rows = []
    for (transition, load), sigmas in simulated.items():
        for name in TABLES:
            interpolated = grid.at(name, transition, load)
            error = abs(interpolated - sigmas[name]) * 1e3
            rows.append({"arc": arc_key, "transition_ns": transition, "load_pf": load, "table": name,
                         "interpolated_ns": interpolated, "simulated_ns": sigmas[name], "error_ps": error,
                         "allowed_ps": check_allowed_ps(sigmas[name])})
    return rows


def worst_check(rows):
    """The check row nearest its bound, by error over allowed error."""
    if not rows:
        raise RandomPartError("the coarse-grid check has no rows")
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("interpolated_ns", "simulated_ns", "error_ps")):
            raise RandomPartError(f"{row['arc']}: check value at {row['transition_ns']:g} ns, "
                                  f"{row['load_pf']:g} pF is not finite")
    return max(rows, key=lambda row: row["error_ps"] / row["allowed_ps"])


def _fill(transitions, loads, decks, results, vdd, sigma=None):
    sigma = sigma or {name: np.full((len(transitions), len(loads)), np.nan) for name in TABLES}
    for deck, rows in zip(decks, results):
        for name, value in random_sigma(step_changes(deck, rows, vdd)).items():
            sigma[name][transitions.index(deck.meta["transition"]), loads.index(deck.meta["load"])] = value
    return sigma


def random_grids(kit, corner, sweeps, laws, runner):
    """sigma_r of every arc on its coarse grid, checked in its last intervals.

    The middle point of every arc runs first with every transistor, and the transistors that
    leave both edges unchanged there are left out at the other points. Where the check misses,
    every sensitivity point of the arc is simulated and the grid holds them all.
    """
    middles = []
    for item in sweeps:
        transition, load = middle_point(item.cell)
        steps = device_steps(kit.subckt(item.arc.cell), laws)
        middles.append(slope_deck(kit, corner, item.arc, transition, load, item.load_max, steps, item.settling))
    with runner.stage("mismatch slopes, middle points"):
        middle_rows = runner.run(middles)

    kept = []
    for deck, rows in zip(middles, middle_rows):
        silent = set(silent_devices(deck.meta["steps"], step_changes(deck, rows, corner.vdd)))
        kept.append([step for step in deck.meta["steps"] if step.device not in silent])

    def decks_at(number, points):
        item = sweeps[number]
        return [slope_deck(kit, corner, item.arc, t, c, item.load_max, kept[number], item.settling) for t, c in points]

    plans, batches = [], []
    for number, item in enumerate(sweeps):
        full = tuple(map(tuple, sensitivity_axes(item.cell)))
        coarse = (tuple(coarse_axis(full[0])), tuple(coarse_axis(full[1])))
        points = [(t, c) for t in coarse[0] for c in coarse[1]]
        checks = check_points(*coarse)
        plans.append((full, coarse, points, checks))
        batches.append(decks_at(number, points + checks))
    with runner.stage("mismatch slopes, coarse grid and its check"):
        results = iter(runner.run([deck for batch in batches for deck in batch]))
        results = [[next(results) for _ in batch] for batch in batches]

    grids, missed = [], []
    for number, (item, (full, coarse, points, checks), batch, rows) in enumerate(zip(sweeps, plans, batches, results)):
        skipped = sorted({step.device for step in middles[number].meta["steps"]} - {step.device for step in kept[number]})
        sigma = _fill(coarse[0], coarse[1], batch[:len(points)], rows[:len(points)], corner.vdd)
        grid = RandomGrid(coarse[0], coarse[1], sigma, skipped)
        simulated = {(deck.meta["transition"], deck.meta["load"]): random_sigma(step_changes(deck, raw, corner.vdd))
                     for deck, raw in zip(batch[len(points):], rows[len(points):])}
        grid.check = check_rows(item.arc.key, grid, simulated)
        if worst_check(grid.check)["error_ps"] > worst_check(grid.check)["allowed_ps"]:
            missed.append(number)
        grids.append(grid)

    rest = {number: [(t, c) for t in plans[number][0][0] for c in plans[number][0][1]
                     if (t, c) not in set(plans[number][2])] for number in missed}
    batches = {number: decks_at(number, points) for number, points in rest.items()}
    if batches:
        with runner.stage("mismatch slopes, every point of the arcs whose check missed"):
            results = iter(runner.run([deck for batch in batches.values() for deck in batch]))
            results = {number: [next(results) for _ in batch] for number, batch in batches.items()}
    for number in missed:
        full, coarse, points, _ = plans[number]
        grid = grids[number]
        sigma = {name: np.full((len(full[0]), len(full[1])), np.nan) for name in TABLES}
        for name in TABLES:
            for i, t in enumerate(coarse[0]):
                for j, c in enumerate(coarse[1]):
                    sigma[name][full[0].index(t), full[1].index(c)] = grid.sigma[name][i, j]
        sigma = _fill(full[0], full[1], batches[number], results[number], corner.vdd, sigma)
        grids[number] = RandomGrid(full[0], full[1], sigma, grid.skipped, grid.check, every_point=True)
    for item, grid in zip(sweeps, grids):
        if any(np.isnan(grid.sigma[name]).any() for name in TABLES):
            raise RandomPartError(f"{item.arc.key}: sigma_r grid has a point that was never simulated")
    return grids


# ----------------------------------------------------------------------------
# The kit's Monte Carlo
# ----------------------------------------------------------------------------

def monte_carlo_decks(kit, corner, arc, transition, load, load_max, samples=MONTE_CARLO_SAMPLES,
                      chunk=MONTE_CARLO_CHUNK, seed=MONTE_CARLO_SEED, settling=None):
    """The cell in the kit's mismatch section, redrawn by mc_source for each sample; one seed a chunk."""
    if samples % chunk:
        raise RandomPartError(f"{samples} samples do not split into chunks of {chunk}")
    mismatch = replace(corner, section=f"{corner.section}_mismatch")
    if mismatch.section not in kit.sections():
        raise RandomPartError(f"the kit's corner library has no section {mismatch.section}")
    base = arc_deck(kit, mismatch, arc, transition, load, load_max, [0.0], [1.0], settling=settling)
    head, _, control = base.text.partition(".control")
    head = head.removesuffix("\n")
    measures = "\n".join(line for line in control.splitlines() if line.strip().startswith(("tran ", "meas ")))
    decks = []
    for number in range(samples // chunk):
        text = render("montecarlo.sp", head=head, measures=measures, seed=seed + number, samples=chunk)
        decks.append(Deck(f"{base.name}-mc{seed + number}", text, base.expect, chunk,
                          {**base.meta, "offsets": [0.0] * chunk, "scales": [1.0] * chunk,
                           "seed": seed + number}))
    return decks


def monte_carlo_sigma(decks, results, vdd):
    values = [point for deck, rows in zip(decks, results) for point in arc_values(deck, rows, vdd)]
    return {name: float(np.std([point[name] for point in values], ddof=1)) for name in TABLES}, len(values)


def compare(sigma_r, sigma_mc):
    """Ratio of sigma_r to the Monte Carlo sigma of each table; the worst gated one decides."""
    rows = {name: {"sigma_r_ns": sigma_r[name], "sigma_mc_ns": sigma_mc[name],
                   "ratio": sigma_r[name] / sigma_mc[name] if sigma_mc[name] > 0 else math.inf}
            for name in TABLES}
    worst = max(GATED_TABLES, key=lambda name: abs(rows[name]["ratio"] - 1.0))
    failure = None
    if abs(rows[worst]["ratio"] - 1.0) > RATIO_LIMIT:
        failure = (f"random part check failed: sigma_r of {worst} is {rows[worst]['ratio']:.4f} of the kit's "
                   f"Monte Carlo sigma, outside {RATIO_LIMIT:.0%}")
    return {"tables": rows, "worst": worst, "failure": failure}
