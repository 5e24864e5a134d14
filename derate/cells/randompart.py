# ============================================================================
# randompart.py : random sigma from per-transistor mismatch slopes
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .mismatch import PARAMETERS
from .nldm import TABLES, arc_deck, arc_values, lookup, middle_index, middle_point
from .sweep import Deck, render

MONTE_CARLO_SAMPLES = 1000
MONTE_CARLO_CHUNK   = 100
MONTE_CARLO_SEED    = 4099
RATIO_LIMIT         = 0.10
GATED_TABLES        = ("cell_rise", "cell_fall")
CHECK_LIMIT_PCT     = 5.0
CHECK_LIMIT_PS      = 0.1
DIRECTIONS          = 2
FOUR                = "four"
REDUCED             = "reduced"
METHODS             = (FOUR, REDUCED)
BETWEEN_CELLS       = 3
OWN_ROUNDS          = 3


class RandomPartError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    """Plus one kit sigma of one parameter of one transistor."""
    device: str
    parameter: str
    nominal: float
    value: float
    sigma: float

    @property
    def moves(self):
        return ((self.parameter, self.nominal, self.value),)


@dataclass(frozen=True)
class DirectionStep:
    """One kit sigma along a direction of one transistor's four parameters, given in kit sigmas."""
    device: str
    number: int
    weights: tuple
    moves: tuple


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
    """Root sum of squares of every step's change: slope times sigma, or the change along a direction."""
    return {name: float(np.sqrt(np.sum(changes[name] ** 2))) for name in TABLES}


def silent_devices(steps, changes):
    """Transistors whose every step leaves every table exactly unchanged."""
    moved = {step.device for number, step in enumerate(steps)
             if any(changes[name][number] != 0.0 for name in TABLES)}
    return sorted({step.device for step in steps} - moved)


# ----------------------------------------------------------------------------
# Reduced steps
# ----------------------------------------------------------------------------

def check_allowed_ps(sigma_ns):
    return max(CHECK_LIMIT_PS, CHECK_LIMIT_PCT / 100.0 * abs(sigma_ns) * 1e3)


def slope_matrix(steps, changes, device):
    """The changes of the four tables at a transistor's four one-sigma steps, tables by parameters, in ns.

    Each column is a slope times its kit sigma, so the matrix is in units of the kit sigmas.
    """
    columns = {step.parameter: number for number, step in enumerate(steps) if step.device == device}
    if sorted(columns) != sorted(PARAMETERS):
        raise RandomPartError(f"{device}: steps of {sorted(columns)}, not of {', '.join(PARAMETERS)}")
    return np.array([[changes[name][columns[parameter]] for parameter in PARAMETERS] for name in TABLES])


def second_direction_bound_ns(middle_sigma):
    """The singular value that a second direction must reach to be kept: max(5 %, 0.1 ps) of the smallest
    sigma_r of the middle point's four tables."""
    return check_allowed_ps(min(middle_sigma[name] for name in TABLES)) * 1e-3


def directions(matrix, bound_ns):
    """Singular values of a slope matrix and its leading right singular vectors: the first always, the
    second where its singular value is at least bound_ns. Each vector's largest weight is positive."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (len(TABLES), len(PARAMETERS)) or not np.all(np.isfinite(matrix)):
        raise RandomPartError(f"a slope matrix must be {len(TABLES)} by {len(PARAMETERS)} finite changes")
    _, values, vectors = np.linalg.svd(matrix)
    kept = []
    for number in range(DIRECTIONS):
        if number and values[number] < bound_ns:
            break
        vector = vectors[number]
        kept.append(vector if vector[np.argmax(np.abs(vector))] > 0 else -vector)
    return values, kept


def direction_steps(steps, device, vectors):
    """One step of one kit sigma along each direction: every parameter moves by its weight times its sigma."""
    own = {step.parameter: step for step in steps if step.device == device}
    return [DirectionStep(device, number, tuple(float(weight) for weight in vector),
                          tuple((parameter, own[parameter].nominal,
                                 own[parameter].nominal + weight * own[parameter].sigma)
                                for parameter, weight in zip(PARAMETERS, vector)))
            for number, vector in enumerate(vectors, start=1)]


def check_points(cell):
    """The nine points of the first, middle and last index of each NLDM axis."""
    def three(axis):
        return list(dict.fromkeys((axis[0], axis[middle_index(axis)], axis[-1])))
    return [(t, c) for t in three(cell.transitions) for c in three(cell.loads)]


def check_rows(arc_key, four, reduced):
    """Reduced steps against four parameters at each check point; both map (t, c) to sigma_r by table."""
    rows = []
    for point in four:
        for name in TABLES:
            error = (reduced[point][name] - four[point][name]) * 1e3
            rows.append({"arc": arc_key, "transition_ns": point[0], "load_pf": point[1], "table": name,
                         "reduced_ns": reduced[point][name], "four_ns": four[point][name], "error_ps": error,
                         "allowed_ps": check_allowed_ps(four[point][name])})
    return rows


def misses(row):
    return abs(row["error_ps"]) > row["allowed_ps"]


def worst_check(rows):
    """The check row nearest its bound, by error over allowed error."""
    if not rows:
        raise RandomPartError("the reduced-step check has no rows")
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("reduced_ns", "four_ns", "error_ps")):
            raise RandomPartError(f"{row['arc']}: check value at {row['transition_ns']:g} ns, "
                                  f"{row['load_pf']:g} pF is not finite")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


# ----------------------------------------------------------------------------
# The reading between entries
# ----------------------------------------------------------------------------

def _node_curvature(axis, values):
    """Second divided differences along the first axis at each inner node; nan at the two ends."""
    axis, values = np.asarray(axis, dtype=float), np.asarray(values, dtype=float)
    curvature = np.full(values.shape, np.nan)
    for i in range(1, len(axis) - 1):
        before, after = axis[i] - axis[i - 1], axis[i + 1] - axis[i]
        curvature[i] = 2.0 * ((values[i + 1] - values[i]) / after - (values[i] - values[i - 1]) / before) \
            / (before + after)
    return curvature


def _cell_largest(curvature, i, j):
    values = [abs(value) for value in (curvature[i, j], curvature[i + 1, j], curvature[i, j + 1],
                                       curvature[i + 1, j + 1]) if np.isfinite(value)]
    return max(values) if values else 0.0


def predicted_errors(transitions, loads, table):
    """The bilinear error at the linear centre of each NLDM cell, predicted from the written entries.

    Along each axis the largest magnitude of the second divided differences at the cell's four
    corners (those that have them, at inner nodes) is taken, so that both cells beside a bend
    show it, and the reading's error at the centre is an eighth of that times the cell's width
    squared. The two axes are added. Same unit as the table.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (len(transitions), len(loads)) or not np.all(np.isfinite(table)):
        raise RandomPartError(f"a table of {len(transitions)} by {len(loads)} finite entries is needed, "
                              f"not {table.shape}")
    along_t = _node_curvature(transitions, table)
    along_c = _node_curvature(loads, table.T).T
    errors = np.zeros((len(transitions) - 1, len(loads) - 1))
    for i in range(len(transitions) - 1):
        for j in range(len(loads) - 1):
            errors[i, j] = (_cell_largest(along_t, i, j) * (transitions[i + 1] - transitions[i]) ** 2
                            + _cell_largest(along_c, i, j) * (loads[j + 1] - loads[j]) ** 2) / 8.0
    return errors


def centre(transitions, loads, cell):
    """The linear centre of an NLDM cell, given by the lower indices of its two intervals."""
    i, j = cell
    return (float(f"{0.5 * (transitions[i] + transitions[i + 1]):.10g}"),
            float(f"{0.5 * (loads[j] + loads[j + 1]):.10g}"))


def between_cells(transitions, loads, table, count=BETWEEN_CELLS):
    """The cells whose reading is checked in one table: the count cells whose predicted error is largest
    in units of its bound (max(5 %, 0.1 ps) of the reading at the centre), and the cell in the last
    interval of both axes. A tie keeps the lower cell."""
    errors = predicted_errors(transitions, loads, table)
    last = (len(transitions) - 2, len(loads) - 2)
    ranked = []
    for i in range(errors.shape[0]):
        for j in range(errors.shape[1]):
            if (i, j) == last:
                continue
            reading = float(lookup(transitions, loads, table, *centre(transitions, loads, (i, j))))
            ranked.append((-errors[i, j] * 1e3 / check_allowed_ps(reading), i, j))
    return [(i, j) for _, i, j in sorted(ranked)[:count]] + [last]


def between_rows(arc_key, grid_sigma, transitions, loads, simulated, cells):
    """The written tables read bilinearly at each chosen cell's centre against four parameters there.

    cells maps each table to its chosen cells, simulated maps each centre to sigma_r by table, in ns.
    """
    rows = []
    for name in TABLES:
        predicted = predicted_errors(transitions, loads, grid_sigma[name])
        for cell in cells[name]:
            point = centre(transitions, loads, cell)
            if point not in simulated:
                raise RandomPartError(f"{arc_key}: sigma_r at the centre {point[0]:g} ns, {point[1]:g} pF "
                                      "was never simulated")
            reading = float(lookup(transitions, loads, grid_sigma[name], *point))
            truth = simulated[point][name]
            rows.append({"arc": arc_key, "table": name, "cell": list(cell), "transition_ns": point[0],
                         "load_pf": point[1], "predicted_ps": float(predicted[cell]) * 1e3,
                         "reading_ns": reading, "four_ns": truth, "error_ps": (reading - truth) * 1e3,
                         "allowed_ps": check_allowed_ps(truth)})
    return rows


def worst_between(rows):
    """The row of the check between entries nearest its bound, by error over allowed error."""
    if not rows:
        raise RandomPartError("the check between entries has no rows")
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("reading_ns", "four_ns", "error_ps")):
            raise RandomPartError(f"{row['arc']}: reading at {row['transition_ns']:g} ns, "
                                  f"{row['load_pf']:g} pF is not finite")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


@dataclass
class RandomGrid:
    """sigma_r of each table at every NLDM point of one arc, in ns, with the method that gave each point.

    directions holds each kept transistor's singular values and kept directions at the middle point,
    rows the check of the reduced steps against four parameters at the check points, and transients
    the transients run with each method.
    """
    transitions: tuple
    loads: tuple
    sigma: dict
    skipped: list
    methods: dict = field(default_factory=dict)
    middle: tuple = None
    bound_ns: float = None
    directions: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    fell_back: bool = False
    transients: dict = field(default_factory=dict)
    between: list = field(default_factory=list)
    rounds: list = field(default_factory=list)
    fell_back_between: bool = False
    own_points: bool = False
    lvf: bool = True

    def at(self, name, transition, load):
        return float(lookup(self.transitions, self.loads, self.sigma[name][:, :, None], transition, load)[0])

    @property
    def worst(self):
        return worst_check(self.rows) if self.rows else None

    @property
    def worst_between(self):
        return worst_between(self.between) if self.between else None


def _sigma_table(transitions, loads, known, arc_key):
    sigma = {name: np.full((len(transitions), len(loads)), np.nan) for name in TABLES}
    for i, t in enumerate(transitions):
        for j, c in enumerate(loads):
            if (t, c) not in known:
                raise RandomPartError(f"{arc_key}: sigma_r at {t:g} ns, {c:g} pF was never simulated")
            for name in TABLES:
                sigma[name][i, j] = known[(t, c)][name]
    return sigma


def random_grids(kit, corner, sweeps, laws, runner):
    """sigma_r of every arc at every NLDM point: four parameters at the middle and check points, reduced
    steps elsewhere, and four parameters everywhere on an arc whose reduced steps miss a check point.

    Then the reading between entries: four parameters at the centres of each arc's chosen cells
    (between_cells) against the bilinear reading of its tables. An arc that misses is simulated with
    four parameters at every point and checked again at the centres that its new tables choose. An
    arc that still misses, or that had four parameters everywhere already, gains sigma points of its
    own at the transitions and loads of its missed centres, and is checked again on them, for at
    most OWN_ROUNDS rounds; one that misses after the last keeps no LVF (lvf False).

    The middle point of every arc runs first with every transistor. A transistor that leaves both
    edges unchanged there is left out at the arc's other points, and each other one gives its
    directions from its slope matrix there.
    """
    middles = []
    for item in sweeps:
        transition, load = middle_point(item.cell)
        steps = device_steps(kit.subckt(item.arc.cell), laws)
        middles.append(slope_deck(kit, corner, item.arc, transition, load, item.load_max, steps, item.settling))
    with runner.stage("mismatch slopes, middle points"):
        middle_rows = runner.run(middles)

    plans = []
    for item, deck, rows in zip(sweeps, middles, middle_rows):
        changes = step_changes(deck, rows, corner.vdd)
        steps = deck.meta["steps"]
        silent = set(silent_devices(steps, changes))
        kept = [step for step in steps if step.device not in silent]
        middle_sigma = random_sigma(changes)
        bound = second_direction_bound_ns(middle_sigma)
        found, reduced = [], []
        for device in dict.fromkeys(step.device for step in kept):
            values, vectors = directions(slope_matrix(steps, changes, device), bound)
            found.append({"device": device, "singular_ns": [float(value) for value in values],
                          "vectors": [[float(weight) for weight in vector] for vector in vectors]})
            reduced += direction_steps(steps, device, vectors)
        middle = (deck.meta["transition"], deck.meta["load"])
        plans.append({"kept": kept, "reduced": reduced, "directions": found, "bound": bound, "middle": middle,
                      "skipped": sorted(silent), "four": {middle: middle_sigma}, "by_reduced": {},
                      "transients": {FOUR: deck.points, REDUCED: 0}})

    def simulate(label, method, wanted):
        """sigma_r by one method at the wanted points of each arc (number to points)."""
        decks = []
        for number, points in wanted.items():
            item, plan = sweeps[number], plans[number]
            steps = plan["kept"] if method == FOUR else plan["reduced"]
            decks += [(number, slope_deck(kit, corner, item.arc, t, c, item.load_max, steps, item.settling))
                      for t, c in points]
        if not decks:
            return
        with runner.stage(label):
            results = runner.run([deck for _, deck in decks])
        for (number, deck), rows in zip(decks, results):
            plan = plans[number]
            store = plan["four"] if method == FOUR else plan["by_reduced"]
            store[(deck.meta["transition"], deck.meta["load"])] = random_sigma(step_changes(deck, rows, corner.vdd))
            plan["transients"][method] += deck.points

    every = [[(t, c) for t in item.cell.transitions for c in item.cell.loads] for item in sweeps]
    simulate("sigma_r, four parameters at the check points", FOUR,
             {number: [point for point in check_points(item.cell) if point != plans[number]["middle"]]
              for number, item in enumerate(sweeps)})
    simulate("sigma_r, reduced steps", REDUCED, dict(enumerate(every)))

    for number, item in enumerate(sweeps):
        plan = plans[number]
        points = check_points(item.cell)
        plan["rows"] = check_rows(item.arc.key, {point: plan["four"][point] for point in points},
                                  plan["by_reduced"])
        plan["fell_back"] = any(misses(row) for row in plan["rows"])
    simulate("sigma_r, four parameters at every point of an arc whose reduced steps missed", FOUR,
             {number: [point for point in every[number] if point not in plans[number]["four"]]
              for number, plan in enumerate(plans) if plan["fell_back"]})

    def build(number):
        item, plan = sweeps[number], plans[number]
        transitions, loads = plan.get("axes", (item.cell.transitions, item.cell.loads))
        known, methods = {}, {}
        for point in every[number]:
            four = point in plan["four"]
            known[point] = plan["four"][point] if four else plan["by_reduced"][point]
            methods[point] = FOUR if four else REDUCED
        return RandomGrid(tuple(transitions), tuple(loads), _sigma_table(transitions, loads, known, item.arc.key),
                          plan["skipped"], methods, plan["middle"], plan["bound"], plan["directions"],
                          plan["rows"], plan["fell_back"], dict(plan["transients"]))

    grids = [build(number) for number in range(len(sweeps))]

    def check_between(label, numbers):
        """The reading of each named arc's written tables at its chosen centres, against four parameters."""
        chosen = {number: {name: between_cells(grids[number].transitions, grids[number].loads,
                                               grids[number].sigma[name]) for name in TABLES}
                  for number in numbers}
        simulate(label, FOUR, {number: [point for point in dict.fromkeys(
            centre(grids[number].transitions, grids[number].loads, cell)
            for cells in chosen[number].values() for cell in cells) if point not in plans[number]["four"]]
            for number in numbers})
        for number in numbers:
            grid, item = grids[number], sweeps[number]
            rows = between_rows(item.arc.key, grid.sigma, grid.transitions, grid.loads, plans[number]["four"],
                                chosen[number])
            method = ("four, own points" if "axes" in plans[number] else "four") if plan_four(number) else "reduced"
            plans[number].setdefault("rounds", []).append(
                {"round": len(plans[number].get("rounds", [])) + 1, "method": method, "rows": len(rows),
                 "missed": sum(1 for row in rows if misses(row)), "worst": worst_between(rows),
                 "points": len(grids[number].transitions) * len(grids[number].loads)})
            plans[number]["between"] = rows

    def plan_four(number):
        return all(method == FOUR for method in grids[number].methods.values())

    numbers = list(range(len(sweeps)))
    check_between("sigma_r, four parameters at the centres between entries", numbers)
    again = [number for number in numbers if plans[number]["rounds"][-1]["missed"] and not plan_four(number)]
    simulate("sigma_r, four parameters at every point of an arc whose reading between entries missed", FOUR,
             {number: [point for point in every[number] if point not in plans[number]["four"]] for number in again})
    for number in again:
        plans[number]["fell_back"] = True
        grids[number] = build(number)
    check_between("sigma_r, four parameters at the centres between entries, second round", again)

    # An arc that still misses with four parameters at every entry gains sigma points of its own: the
    # transition and the load of each missed centre join its axes, every new point is simulated with
    # four parameters, and the reading is checked once more on the finer grid.
    own = set()
    for number_of_round in range(1, OWN_ROUNDS + 1):
        missing = [number for number in numbers if plans[number]["rounds"][-1]["missed"]]
        if not missing:
            break
        own.update(missing)
        for number in missing:
            grid = grids[number]
            missed = [row for row in plans[number]["between"] if misses(row)]
            transitions = sorted(set(grid.transitions) | {row["transition_ns"] for row in missed})
            loads = sorted(set(grid.loads) | {row["load_pf"] for row in missed})
            plans[number]["axes"] = (transitions, loads)
            every[number] = [(t, c) for t in transitions for c in loads]
        simulate(f"sigma_r, four parameters at points of its own, round {number_of_round}, of an arc whose reading "
                 f"still missed", FOUR,
                 {number: [point for point in every[number] if point not in plans[number]["four"]]
                  for number in missing})
        for number in missing:
            plans[number]["fell_back"] = True
            grids[number] = build(number)
        check_between(f"sigma_r, four parameters at the centres between its own points, round {number_of_round}",
                      missing)

    for number in numbers:
        plan, grid = plans[number], grids[number]
        grid.between = plan["between"]
        grid.rounds = plan["rounds"]
        grid.fell_back_between = number in again or number in own
        grid.own_points = number in own
        grid.lvf = not plan["rounds"][-1]["missed"]
        grid.transients = dict(plan["transients"])
    return grids


def method_steps(kit, arc, laws, grid, method):
    """The steps of one method for the transistors that a grid kept, as random_grids made them."""
    kept = [entry["device"] for entry in grid.directions]
    steps = device_steps(kit.subckt(arc.cell), laws, devices=set(kept))
    if method == FOUR:
        return steps
    if method != REDUCED:
        raise RandomPartError(f"unknown method {method!r}: known are {', '.join(METHODS)}")
    return [step for entry in grid.directions
            for step in direction_steps(steps, entry["device"], [np.array(vector) for vector in entry["vectors"]])]


def every_entry(kit, corner, item, laws, grid, runner):
    """sigma_r of one arc by both methods at every NLDM point, for a probe of the reduced steps.

    Four parameters at the middle point come from its deck with every transistor, as in random_grids;
    the other decks are random_grids' own where it ran them, so they come from the cache.
    """
    points = [(t, c) for t in item.cell.transitions for c in item.cell.loads]
    result = {}
    for method in METHODS:
        steps = method_steps(kit, item.arc, laws, grid, method)
        wanted = [point for point in points if not (method == FOUR and point == grid.middle)]
        decks = [slope_deck(kit, corner, item.arc, t, c, item.load_max, steps, item.settling) for t, c in wanted]
        with runner.stage(f"{item.arc.key}, {'four parameters' if method == FOUR else 'reduced steps'} "
                          f"at every point"):
            rows = runner.run(decks)
        result[method] = {point: random_sigma(step_changes(deck, raw, corner.vdd))
                          for point, deck, raw in zip(wanted, decks, rows)}
        result[f"{method}_transients"] = sum(deck.points for deck in decks)
    middle = [slope_deck(kit, corner, item.arc, *grid.middle, item.load_max,
                         device_steps(kit.subckt(item.arc.cell), laws), item.settling)]
    with runner.stage(f"{item.arc.key}, middle point"):
        (raw,) = runner.run(middle)
    result[FOUR][grid.middle] = random_sigma(step_changes(middle[0], raw, corner.vdd))
    result[f"{FOUR}_transients"] += middle[0].points
    return result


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
