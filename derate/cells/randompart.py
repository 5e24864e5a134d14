# ============================================================================
# randompart.py : random sigma from per-transistor mismatch slopes
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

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
CHECK_ROUNDS        = 3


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
# Arc grids, their check at unseen points and their refinement
# ----------------------------------------------------------------------------

@dataclass
class RandomGrid:
    """sigma_r of each table at each simulated point of one arc, in ns, read bilinearly between them.

    The grid starts on the arc's sensitivity points (start) and gains points in each round of the
    check that missed; rounds holds each round's rows, worst row, misses and added points.
    """
    transitions: tuple
    loads: tuple
    sigma: dict
    skipped: list
    rounds: list = field(default_factory=list)
    start: tuple = None

    def at(self, name, transition, load):
        return float(lookup(self.transitions, self.loads, self.sigma[name][:, :, None], transition, load)[0])

    @property
    def holds(self):
        """True where the last round of the check found no miss, so the arc's LVF is written."""
        if not self.rounds:
            raise RandomPartError("the sigma_r grid has no round of its check")
        return not self.rounds[-1]["missed"]


def unseen_entries(transitions, loads, nldm_transitions, nldm_loads):
    """The LVF table entries (NLDM points) that are not points of the sigma_r grid, so the
    written LVF there is a reading."""
    grid_t, grid_c = set(transitions), set(loads)
    return [(t, c) for t in nldm_transitions for c in nldm_loads if not (t in grid_t and c in grid_c)]


def check_allowed_ps(simulated_ns):
    return max(CHECK_LIMIT_PS, CHECK_LIMIT_PCT / 100.0 * abs(simulated_ns) * 1e3)


def check_rows(arc_key, grid, simulated):
    """Bilinear reading against simulated sigma_r at each point; simulated maps (t, c) to sigma_r by table."""
    rows = []
    for (transition, load), sigmas in simulated.items():
        for name in TABLES:
            interpolated = grid.at(name, transition, load)
            error = (interpolated - sigmas[name]) * 1e3
            rows.append({"arc": arc_key, "transition_ns": transition, "load_pf": load, "table": name,
                         "interpolated_ns": interpolated, "simulated_ns": sigmas[name], "error_ps": error,
                         "allowed_ps": check_allowed_ps(sigmas[name])})
    return rows


def misses(row):
    return abs(row["error_ps"]) > row["allowed_ps"]


def worst_check(rows):
    """The check row nearest its bound, by error over allowed error."""
    if not rows:
        raise RandomPartError("the sigma_r check has no rows")
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("interpolated_ns", "simulated_ns", "error_ps")):
            raise RandomPartError(f"{row['arc']}: check value at {row['transition_ns']:g} ns, "
                                  f"{row['load_pf']:g} pF is not finite")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


def interval_points(value, axis, grid):
    """The NLDM points strictly inside the grid interval that holds an off-grid value.

    The value is itself an NLDM point, so the interval always holds one, and the rule's linear
    middle, for an interval that holds none, is never needed here.
    """
    low = max(point for point in grid if point < value)
    high = min(point for point in grid if point > value)
    return [point for point in axis if low < point < high]


def refine(transitions, loads, rows, nldm_transitions, nldm_loads):
    """Axes that gain the NLDM points of every transition or load interval that holds a missed entry.

    An entry on a grid line in one axis lies inside an interval of the other axis alone.
    Returns the new transitions and loads and the points added to each, in order.
    """
    missed = {(row["transition_ns"], row["load_pf"]) for row in rows if misses(row)}
    added_t = sorted({point for t, _ in missed if t not in transitions
                      for point in interval_points(t, nldm_transitions, transitions)})
    added_c = sorted({point for _, c in missed if c not in loads
                      for point in interval_points(c, nldm_loads, loads)})
    return (tuple(sorted({*transitions, *added_t})), tuple(sorted({*loads, *added_c})),
            tuple(added_t), tuple(added_c))


def _sigma_table(transitions, loads, known, arc_key):
    sigma = {name: np.full((len(transitions), len(loads)), np.nan) for name in TABLES}
    for i, t in enumerate(transitions):
        for j, c in enumerate(loads):
            if (t, c) not in known:
                raise RandomPartError(f"{arc_key}: sigma_r grid point {t:g} ns, {c:g} pF was never simulated")
            for name in TABLES:
                sigma[name][i, j] = known[(t, c)][name]
    return sigma


def random_grids(kit, corner, sweeps, laws, runner, rounds=CHECK_ROUNDS):
    """sigma_r of every arc on its sensitivity points, checked at every LVF entry off the grid and refined.

    The middle point of every arc runs first with every transistor, and the transistors that
    leave both edges unchanged there are left out at the other points. The first round simulates
    sigma_r at every NLDM point that is not a grid point, where the LVF written is a reading,
    and every round compares each of them with the reading of the grid as it then stands. Every
    interval that holds a miss gains its NLDM points before the next round; they were simulated
    in the first round. An arc whose last round still misses keeps its grid, and holds is False.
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

    known = [{} for _ in sweeps]

    def simulate(label, wanted):
        """sigma_r at the wanted points of each arc (number to points), each simulated once."""
        plans = {number: [point for point in dict.fromkeys(points) if point not in known[number]]
                 for number, points in wanted.items()}
        decks = {number: [slope_deck(kit, corner, sweeps[number].arc, t, c, sweeps[number].load_max, kept[number],
                                     sweeps[number].settling) for t, c in points]
                 for number, points in plans.items() if points}
        if not decks:
            return
        with runner.stage(label):
            results = iter(runner.run([deck for batch in decks.values() for deck in batch]))
            for number, batch in decks.items():
                for deck in batch:
                    known[number][(deck.meta["transition"], deck.meta["load"])] = random_sigma(
                        step_changes(deck, next(results), corner.vdd))

    starts = [tuple(tuple(axis) for axis in sensitivity_axes(item.cell)) for item in sweeps]
    axes = list(starts)
    simulate("mismatch slopes, sensitivity points",
             {number: [(t, c) for t in axis[0] for c in axis[1]] for number, axis in enumerate(axes)})
    simulate("sigma_r check, LVF entries off the sensitivity points",
             {number: unseen_entries(*axes[number], item.cell.transitions, item.cell.loads)
              for number, item in enumerate(sweeps)})
    history = [[] for _ in sweeps]
    active = set(range(len(sweeps)))
    for number_of_round in range(1, rounds + 1):
        for number in sorted(active):
            item = sweeps[number]
            entries = unseen_entries(*axes[number], item.cell.transitions, item.cell.loads)
            entry = {"round": number_of_round, "entries": len(entries), "rows": [], "missed": 0,
                     "added_transitions": (), "added_loads": ()}
            history[number].append(entry)
            if not entries:
                active.discard(number)
                continue
            grid = RandomGrid(*axes[number], _sigma_table(*axes[number], known[number], item.arc.key), [])
            rows = check_rows(item.arc.key, grid, {point: known[number][point] for point in entries})
            missed = {(row["transition_ns"], row["load_pf"]) for row in rows if misses(row)}
            entry.update(rows=rows, worst=worst_check(rows), missed=len(missed))
            if not missed:
                active.discard(number)
            elif number_of_round < rounds:
                transitions, loads, added_t, added_c = refine(*axes[number], rows, item.cell.transitions,
                                                              item.cell.loads)
                entry.update(added_transitions=added_t, added_loads=added_c)
                axes[number] = (transitions, loads)

    grids = []
    for number, item in enumerate(sweeps):
        skipped = sorted({step.device for step in middles[number].meta["steps"]} - {step.device for step in kept[number]})
        # every point that a refinement added is an NLDM point, simulated in the first round,
        # and _sigma_table refuses one that was not
        grids.append(RandomGrid(*axes[number], _sigma_table(*axes[number], known[number], item.arc.key), skipped,
                                history[number], starts[number]))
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
