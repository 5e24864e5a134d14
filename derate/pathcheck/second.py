# ============================================================================
# second.py : a path again as arc decks, slews handed on
# ============================================================================

from ..cells.nldm import arc_deck, arc_values

SECOND_LIMIT = 0.02


def handed_on(kit, library, path, states, runner):
    """Each stage alone in the characterisation's arc deck, loaded by its whole net and driven
    by the driver waveform at the transition that the stage before it gave."""
    slew, rows = path.start_slew_ns, []
    for stage, arc in zip(path.stages, states):
        deck = arc_deck(kit, library.corner, arc, slew, stage.load_pf, library.load_max(stage.cell), [0.0], [1.0])
        value = arc_values(deck, runner.run([deck])[0], library.corner.vdd)[0]
        delay, slew = value[f"cell_{stage.output_edge}"], value[f"{stage.output_edge}_transition"]
        rows.append({"delay_ns": delay, "slew_ns": slew})
    return {"stages": rows, "path_ns": sum(row["delay_ns"] for row in rows)}


def second_failure(path_ns, handed_ns, endpoint, limit=SECOND_LIMIT):
    difference = (handed_ns - path_ns) / path_ns
    if abs(difference) > limit:
        return (f"second simulation failed on the path to {endpoint}: the arc decks give {handed_ns * 1e3:.2f} ps "
                f"against {path_ns * 1e3:.2f} ps from the path deck ({difference * 100:+.2f} %, bound "
                f"{limit * 100:g} %)")
    return None
