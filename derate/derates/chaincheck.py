# ============================================================================
# chaincheck.py : chain Monte Carlo and chained-slew checks in ngspice
# ============================================================================

import numpy as np

from ..field.models import correlation
from ..cells.mismatch import PARAMETERS
from ..cells.nldm import arc_tables
from .chain import EDGES, Operating, chain_change
from .chaindeck import chain_deck, chain_values
from .tables import DEPTHS, check_matrix, positions

CHAIN_CELL     = "sg13g2_nand2_1"
CHAIN_STAGES   = 8
CHAIN_SAMPLES  = 200
CHAIN_SEED     = 5099
CHAIN_CHUNK    = 25
CHAIN_LIMIT    = 0.20
QUANTILE       = 0.975
QUANTILE_K     = 1.96
SLEW_CELLS     = ("sg13g2_nand2_1", "sg13g2_a221oi_1")
SLEW_LIMIT     = 0.05
FIELDS         = ("threshold", "length")


class ChainCheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def field_factor(field, stages, distance_um):
    """A factor F with F F' the field's correlation over evenly spaced stages.

    Stages on one site are fully correlated, so the factor comes from the eigenvectors
    rather than a Cholesky factor, which such a matrix does not have.
    """
    x = positions(stages, distance_um)
    matrix = correlation(field.model, field.params, np.abs(x[:, None] - x[None, :]))
    values = check_matrix(matrix, f"{field.name} field over {stages} stages at {distance_um:g} um")
    _, vectors = np.linalg.eigh(matrix)
    return vectors * np.sqrt(np.clip(values, 0.0, None))


def sample_points(subckt, laws, card, stages, distance_um, seed, samples):
    """Each sample's values of every parameter of every transistor of every stage.

    A sample draws the two fields at the stages' positions and then, stage by stage and
    transistor by transistor, the kit's mismatch of threshold, mobility factor, width and length.
    Where the card's random part is its nugget, each stage draws instead one threshold shift of
    the card's per-cell sigma on all its transistors, which is what that random part stands for.
    """
    factors = {name: field_factor(card.fields[name], stages, distance_um) for name in FIELDS}
    points = []
    for sample in range(samples):
        generator = np.random.default_rng([seed, sample])
        shift = {name: card.fields[name].mean + card.fields[name].sigma
                 * factors[name] @ generator.standard_normal(stages) for name in FIELDS}
        point = []
        for stage in range(stages):
            values = {}
            if card.random_used == "nugget":
                cell = shift["threshold"][stage] + card.nugget_cell_sigma_v * generator.standard_normal()
                for device in subckt.devices:
                    law = laws[device.model]
                    values[device.name] = {
                        "delvto": cell, "factuo": law.nominal_value(device, "factuo"),
                        "w": law.nominal_value(device, "w"),
                        "l": law.nominal_value(device, "l") * (1.0 + shift["length"][stage])}
                point.append(values)
                continue
            for device in subckt.devices:
                law = laws[device.model]
                sigmas = law.sigmas(device)
                draw = dict(zip(PARAMETERS, generator.standard_normal(len(PARAMETERS))))
                values[device.name] = {
                    "delvto": shift["threshold"][stage] + sigmas["delvto"] * draw["delvto"],
                    "factuo": law.nominal_value(device, "factuo") + sigmas["factuo"] * draw["factuo"],
                    "w": law.nominal_value(device, "w") + sigmas["w"] * draw["w"],
                    "l": law.nominal_value(device, "l") * (1.0 + shift["length"][stage])
                         + sigmas["l"] * draw["l"]}
            point.append(values)
        points.append(point)
    return points


# ----------------------------------------------------------------------------
# Chain Monte Carlo against the written table
# ----------------------------------------------------------------------------

def margin_verdict(margin, written, label, limit=CHAIN_LIMIT, against="the table's late - 1"):
    """The Monte Carlo margin k s / m within limit of a predicted margin, late - 1 of the written
    table unless against names another."""
    if not np.isfinite(margin) or not np.isfinite(written) or written <= 0:
        return f"{label}: margin {margin:.6g} or {against} {written:.6g} cannot be compared"
    ratio = margin / written
    if abs(ratio - 1.0) > limit:
        return (f"{label}: Monte Carlo margin {margin:.5f} is {ratio:.4f} times {against} "
                f"of {written:.5f}, outside {limit * 100:.0f} %")
    return None


def chain_statistics(delays, multiple):
    delays = np.asarray(delays, dtype=float)
    mean, sigma = float(np.mean(delays)), float(np.std(delays, ddof=1))
    return {"mean_ns": mean, "sigma_ns": sigma, "margin": multiple * sigma / mean,
            "quantile_margin": float(np.quantile(delays, QUANTILE)) / mean - 1.0}


def chain_monte_carlo(kit, condition, derate, laws, card, runner, multiple, samples=CHAIN_SAMPLES,
                      stages=CHAIN_STAGES, seed=CHAIN_SEED, chunk=CHAIN_CHUNK):
    """The cell's chain through field and mismatch draws at D = 0 and at the grid diagonal.

    The samples of one distance run chunk at a time in one ngspice session each, every
    parameter of every transistor set by alter before each transient.
    """
    if samples % chunk:
        raise ChainCheckError(f"{samples} samples do not split into chunks of {chunk}")
    column = DEPTHS.index(stages)
    arc, point = derate.arc, derate.chains["rise"].point
    subckt = kit.subckt(arc.cell)
    rows, failures = [], []
    for number, row_number in enumerate((0, len(derate.distances) - 1)):
        distance = derate.distances[row_number]
        launch = max(EDGES, key=lambda edge: derate.chains[edge].relative[row_number, column])
        drawn = sample_points(subckt, laws, card, stages, distance, seed + number, samples)
        decks = [chain_deck(kit, condition, arc, stages, point.slews[launch], card.wire_load_pf, point.load_pf,
                            drawn[first:first + chunk], f"mc{seed}-d{distance:g}-s{first}-{first + chunk - 1}",
                            launches=(launch,))
                 for first in range(0, samples, chunk)]
        with runner.stage(f"chain Monte Carlo of {arc.cell} at {distance:g} um"):
            results = runner.run(decks)
        delays = [point_values[launch]["chain_delay"] for deck, rows_ in zip(decks, results)
                  for point_values in chain_values(deck, rows_, condition.vdd)]
        if len(delays) != samples:
            raise ChainCheckError(f"{arc.key} at {distance:g} um: {len(delays)} chain delays for {samples} samples")
        figures = chain_statistics(delays, multiple)
        written = float(derate.derates["late"][row_number, column]) - 1.0
        raw = float(derate.derates["late_raw"][row_number, column]) - 1.0
        failure = margin_verdict(figures["margin"], written, f"{arc.key} at {distance:g} um")
        rows.append({"distance_um": distance, "launch": launch, "samples": samples, "seed": seed + number,
                     **figures, "table_margin": written, "raw_margin": raw,
                     "table_margin_at_quantile": written * QUANTILE_K / multiple,
                     "ratio": figures["margin"] / written, "failure": failure})
        if failure:
            failures.append(failure)
    return {"cell": arc.cell, "arc": arc.key, "stages": stages, "multiple": multiple, "rows": rows,
            "limit": CHAIN_LIMIT, "failure": "; ".join(failures) or None}


# ----------------------------------------------------------------------------
# Chained slew against a direct run
# ----------------------------------------------------------------------------

def slew_verdict(predicted, direct, label, limit=SLEW_LIMIT):
    if direct == 0 or not np.isfinite(predicted) or not np.isfinite(direct):
        return f"{label}: change {predicted:.6g} ns predicted and {direct:.6g} ns simulated cannot be compared"
    ratio = predicted / direct
    if abs(ratio - 1.0) > limit:
        return (f"{label}: predicted chain change {predicted * 1e3:.3f} ps is {ratio:.4f} times the "
                f"direct run's {direct * 1e3:.3f} ps, outside {limit * 100:.0f} %")
    return None


def chained_slew_check(kit, condition, cell, derate, fit, card, runner, stages=CHAIN_STAGES):
    """Chain delay change under a uniform +1 sigma threshold shift, predicted and simulated."""
    arc, point = derate.arc, derate.chains["rise"].point
    tables = arc_tables(cell, arc)
    shift = card.fields["threshold"].sigma
    subckt = kit.subckt(arc.cell)
    shifted = [{device.name: {"delvto": shift} for device in subckt.devices} for _ in range(stages)]
    rows, failures = [], []
    for launch in EDGES:
        operating = Operating(arc, launch, point.slews, point.load_pf)
        predicted = chain_change(operating, stages, cell.transitions, cell.loads, tables,
                                 lambda name, slew, load: fit.shift(name, slew, load, shift, 1.0))
        alone = chain_change(operating, stages, cell.transitions, cell.loads, tables,
                             lambda name, slew, load: fit.shift(name, slew, load, shift, 1.0)
                             if name.startswith("cell_") else 0.0)
        deck = chain_deck(kit, condition, arc, stages, point.slews[launch], card.wire_load_pf, point.load_pf,
                          [[{} for _ in range(stages)], shifted], f"slew-{launch}", launches=(launch,))
        with runner.stage(f"chained-slew check of {arc.cell}, {launch} launch"):
            (result,) = runner.run([deck])
        nominal, moved = (values[launch]["chain_delay"] for values in chain_values(deck, result, condition.vdd))
        failure = slew_verdict(predicted, moved - nominal, f"{arc.key}, {launch} launch")
        rows.append({"launch": launch, "shift_v": shift, "stages": stages, "predicted_ns": predicted,
                     "without_slew_ns": alone, "direct_ns": moved - nominal, "nominal_ns": nominal,
                     "ratio": predicted / (moved - nominal), "failure": failure})
        if failure:
            failures.append(failure)
    return {"cell": arc.cell, "arc": arc.key, "rows": rows, "limit": SLEW_LIMIT,
            "failure": "; ".join(failures) or None}
