# ============================================================================
# checkedgrid.py : sigma_r grids with a record of their check for tests
# ============================================================================

from derate.cells.randompart import RandomGrid


def checked_grid(transitions, loads, sigma, start=None, rounds=None, skipped=()):
    """A grid whose one round found no entry off its reading, unless rounds are given.

    sigma maps each table to its (transition, load) array; start defaults to the grid's own axes.
    """
    grid = RandomGrid(tuple(transitions), tuple(loads), sigma, list(skipped),
                      start=start or (tuple(transitions), tuple(loads)))
    grid.rounds = rounds or [{"round": 1, "entries": 4, "rows": [], "missed": 0, "added_transitions": (),
                              "added_loads": (), "worst": {"error_ps": 0.01, "allowed_ps": 0.1}}]
    return grid
