# ============================================================================
# synthesis.py : synthetic dies from a field card
# ============================================================================

import numpy as np

from .card import FIELDS
from .maps import write_map
from .models import Sites
from .repair import require_semidefinite


class SynthesisError(ValueError):
    pass


def draw(item, sites, count, seed):
    """count dies of mu + sigma L W + tau E, L L' = Omega, W then E from default_rng(seed)."""
    omega = require_semidefinite(sites.matrix(item.model, item.params),
                                 f"the {item.name} correlation matrix ({item.model}, {item.params})")
    try:
        lower = np.linalg.cholesky(omega)
    except np.linalg.LinAlgError:
        smallest = float(np.linalg.eigvalsh(omega)[0])
        raise SynthesisError(f"the {item.name} correlation matrix ({item.model}, {item.params}) is not positive "
                             f"definite (smallest eigenvalue {smallest:.3g})") from None
    rng = np.random.default_rng(seed)
    white = rng.standard_normal((count, sites.count))
    noise = rng.standard_normal((count, sites.count))
    return item.mean + item.sigma * (white @ lower.T) + item.nugget * noise


def card_sites(card):
    return Sites.grid(card.columns, card.rows, card.pitch_um)


def synthesise_maps(card, field_name, dies, seed, path, generator):
    if field_name not in FIELDS:
        raise SynthesisError(f"no field {field_name!r} in a card, expected one of {', '.join(FIELDS)}")
    item = card.fields[field_name]
    sites = card_sites(card)
    values = draw(item, sites, dies, seed)
    columns = np.rint(sites.x_um / card.pitch_um).astype(int)
    rows = np.rint(sites.y_um / card.pitch_um).astype(int)
    comments = [f"die map, synthesised by {generator} (derate.field.synthesis)",
                f"card: {card.path} ({card.kind}, run {card.run})",
                f"field: {field_name}, {item.model} {item.params}, mean {item.mean:g}, sigma {item.sigma:g}, "
                f"nugget {item.nugget:g}",
                f"seed: {seed}, dies: {dies}"]
    return write_map(path, comments, item.unit, card.pitch_um, 1.0, 1.0,
                     [(f"d{number + 1}", columns, rows, values[number]) for number in range(dies)])
