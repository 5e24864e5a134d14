# ============================================================================
# checkedgrid.py : sigma_r grids with a record of their check for tests
# ============================================================================

from derate.cells.nldm import TABLES
from derate.cells.randompart import FOUR, REDUCED, RandomGrid


def checked_grid(transitions, loads, sigma, skipped=(), fell_back=False):
    """A grid of reduced steps with four parameters at its corners, whose check found 0.1 of its bound.

    sigma maps each table to its (transition, load) array.
    """
    corners = {(t, c) for t in (transitions[0], transitions[-1]) for c in (loads[0], loads[-1])}
    methods = {(t, c): FOUR if fell_back or (t, c) in corners else REDUCED for t in transitions for c in loads}
    rows = [{"arc": "arc", "transition_ns": transitions[0], "load_pf": loads[0], "table": name,
             "reduced_ns": float(sigma[name][0, 0]) + 1e-5, "four_ns": float(sigma[name][0, 0]),
             "error_ps": 0.01, "allowed_ps": 0.1} for name in TABLES]
    directions = [{"device": "XN0", "singular_ns": [2e-3, 5e-4, 1e-5, 0.0],
                   "vectors": [[0.8, 0.0, 0.0, 0.6], [0.0, 1.0, 0.0, 0.0]]},
                  {"device": "XP0", "singular_ns": [1e-3, 5e-5, 0.0, 0.0], "vectors": [[0.6, 0.0, 0.0, -0.8]]}]
    return RandomGrid(tuple(transitions), tuple(loads), sigma, list(skipped), methods,
                      (transitions[0], loads[0]), 1e-4, directions, rows, fell_back, {FOUR: 13, REDUCED: 7})
