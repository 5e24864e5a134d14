# ============================================================================
# randompart.py : random sigma from per-transistor mismatch slopes
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from .mismatch import PARAMETERS
from .nldm import TABLES, arc_deck, arc_values, lookup, middle_point, sensitivity_axes
from .sweep import Deck, render

MONTE_CARLO_SAMPLES = 1000
MONTE_CARLO_CHUNK   = 100
MONTE_CARLO_SEED    = 4099
RATIO_LIMIT         = 0.10
GATED_TABLES        = ("cell_rise", "cell_fall")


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


def slope_deck(kit, corner, arc, transition, load, load_max, steps):
    return arc_deck(kit, corner, arc, transition, load, load_max, None, None, steps=steps)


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
    """sigma_r of each table at each sensitivity point of one arc, in ns."""
    transitions: tuple
    loads: tuple
    sigma: dict
    skipped: list

    def at(self, name, transition, load):
        return float(lookup(self.transitions, self.loads, self.sigma[name][:, :, None], transition, load)[0])


def random_grids(kit, corner, sweeps, laws, runner):
    """Middle points of every arc first with every transistor, then the other points without the silent ones."""
    middles = []
    for item in sweeps:
        transition, load = middle_point(item.cell)
        steps = device_steps(kit.subckt(item.arc.cell), laws)
        middles.append(slope_deck(kit, corner, item.arc, transition, load, item.load_max, steps))
    with runner.stage("mismatch slopes, middle points"):
        middle_rows = runner.run(middles)

    kept, middle_changes = [], []
    for deck, rows in zip(middles, middle_rows):
        changes = step_changes(deck, rows, corner.vdd)
        middle_changes.append(changes)
        silent = set(silent_devices(deck.meta["steps"], changes))
        kept.append([step for step in deck.meta["steps"] if step.device not in silent])

    others, owners = [], []
    for number, item in enumerate(sweeps):
        transitions, loads = sensitivity_axes(item.cell)
        middle = middle_point(item.cell)
        for transition in transitions:
            for load in loads:
                if (transition, load) != middle:
                    others.append(slope_deck(kit, corner, item.arc, transition, load, item.load_max, kept[number]))
                    owners.append(number)
    with runner.stage("mismatch slopes, other points"):
        other_rows = runner.run(others)

    grids = []
    for number, item in enumerate(sweeps):
        transitions, loads = map(tuple, sensitivity_axes(item.cell))
        sigma = {name: np.zeros((len(transitions), len(loads))) for name in TABLES}
        middle = middle_point(item.cell)
        for name, value in random_sigma(middle_changes[number]).items():
            sigma[name][transitions.index(middle[0]), loads.index(middle[1])] = value
        for deck, rows, owner in zip(others, other_rows, owners):
            if owner != number:
                continue
            for name, value in random_sigma(step_changes(deck, rows, corner.vdd)).items():
                sigma[name][transitions.index(deck.meta["transition"]), loads.index(deck.meta["load"])] = value
        skipped = sorted({step.device for step in middles[number].meta["steps"]}
                         - {step.device for step in kept[number]})
        grids.append(RandomGrid(transitions, loads, sigma, skipped))
    return grids


# ----------------------------------------------------------------------------
# The kit's Monte Carlo
# ----------------------------------------------------------------------------

def monte_carlo_decks(kit, corner, arc, transition, load, load_max, samples=MONTE_CARLO_SAMPLES,
                      chunk=MONTE_CARLO_CHUNK, seed=MONTE_CARLO_SEED):
    """The cell in the kit's mismatch section, redrawn by mc_source for each sample; one seed a chunk."""
    if samples % chunk:
        raise RandomPartError(f"{samples} samples do not split into chunks of {chunk}")
    mismatch = replace(corner, section=f"{corner.section}_mismatch")
    if mismatch.section not in kit.sections():
        raise RandomPartError(f"the kit's corner library has no section {mismatch.section}")
    base = arc_deck(kit, mismatch, arc, transition, load, load_max, [0.0], [1.0])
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
