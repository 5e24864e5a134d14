# ============================================================================
# linearfit.py : sensitivity fits with given slopes for tests
# ============================================================================

import numpy as np

from derate.cells.fit import SensitivityFit
from derate.cells.nldm import TABLES

SPAN    = 0.0755
OFFSETS = (-SPAN, -SPAN / 2, 0.0, SPAN / 2, SPAN)
LENGTHS = (0.923077 - 1.0, 0.0, 0.0268)


def linear_fit(transitions, loads, d0, a1, b1):
    """Swept values d0 + a1 v + b1 l, which the model follows exactly; each term a number or a
    (transition, load) array."""
    shape = (len(transitions), len(loads))
    d0, a1, b1 = (np.broadcast_to(np.asarray(term, dtype=float), shape) for term in (d0, a1, b1))
    values = (d0[..., None, None] + a1[..., None, None] * np.array(OFFSETS)[:, None]
              + b1[..., None, None] * np.array(LENGTHS)[None, :])
    return SensitivityFit(tuple(transitions), tuple(loads), OFFSETS, LENGTHS, {name: values for name in TABLES})
