# ============================================================================
# heldout.py : held-out, slope, gate-source and length checks
# ============================================================================

import math

from .direct import device_subckt, direct_deck, direct_values, timing
from .nldm import (TABLES, arc_deck, arc_values, kit_transitions, middle_index, middle_point, sensitivity_axes,
                   sensitivity_axis)

HELDOUT_FACTORS   = (-0.75, 0.75)
HELDOUT_LENGTH    = 0.96
LIMIT_PCT         = 5.0
LIMIT_PS          = 2.0
SLOPE_STEP        = 0.1
SLOPE_LIMIT_PCT   = 2.0
SLOPE_MAX_STEP_PS = 0.5
CROSSCHECK_STEP   = 0.5
LENGTH_LIMIT_PCT  = 0.1
FRAME_PLACE       = "frame or quadrant centre"
CENTRE_PLACE      = "last-interval cell centre"


class HeldoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Held-out points
# ----------------------------------------------------------------------------

def heldout_grid(transitions, loads):
    """Low, middle and high of each NLDM axis, and the geometric centres of the four quadrants."""
    frame_t, frame_c = frame(transitions), frame(loads)
    points = [(t, c) for t in frame_t for c in frame_c]
    for i in range(2):
        for j in range(2):
            centre_t = math.sqrt(frame_t[i] * frame_t[i + 1])
            centre_c = math.sqrt(frame_c[j] * frame_c[j + 1])
            points.append((_rounded(centre_t), _rounded(centre_c)))
    return points


def last_interval_centres(transitions, loads):
    """Linear centre of every sensitivity cell in the last transition and in the last load interval."""
    last_t, last_c = len(transitions) - 2, len(loads) - 2
    cells = [(last_t, j) for j in range(len(loads) - 1)]
    cells += [(i, last_c) for i in range(len(transitions) - 1) if i != last_t]
    return [(_rounded(0.5 * (transitions[i] + transitions[i + 1])), _rounded(0.5 * (loads[j] + loads[j + 1])))
            for i, j in cells]


def heldout_places(cell):
    """Held-out places of a characterised cell, each with the kind of place it is."""
    places = [(FRAME_PLACE, t, c) for t, c in heldout_grid(kit_transitions(cell), cell.loads)]
    taken = {(t, c) for _, t, c in places}
    for t, c in last_interval_centres(*sensitivity_axes(cell)):
        if (t, c) not in taken:
            places.append((CENTRE_PLACE, t, c))
            taken.add((t, c))
    return places


def _rounded(value):
    return float(f"{value:.6g}")


def heldout_shifts(spread):
    offsets = [factor * spread["threshold_span_v"] for factor in HELDOUT_FACTORS]
    lengths = [HELDOUT_LENGTH, 1.0 + 0.5 * spread["length_span"]]
    return offsets, lengths


def heldout_decks(kit, condition, arc, cell, spread, corner_lib=None, settling=None):
    """For each point, a nominal deck and one deck for each held-out length."""
    offsets, lengths = heldout_shifts(spread)
    decks = []
    for place, t, c in heldout_places(cell):
        group = [direct_deck(kit, condition, arc.cell, arc.pin, dict(arc.side), t, c,
                             cell.loads[-1], [0.0], "device", 1.0, corner_lib, settling)]
        group += [direct_deck(kit, condition, arc.cell, arc.pin, dict(arc.side), t, c,
                              cell.loads[-1], offsets, "device", length, corner_lib, settling)
                  for length in lengths]
        for deck in group:
            deck.meta["place"] = place
        decks += group
    return decks


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def allowed_ps(direct_ns):
    return max(LIMIT_PCT / 100.0 * abs(direct_ns) * 1e3, LIMIT_PS)


def heldout_rows(arc, kind, fit, decks, results, vdd, reference_length_um):
    """Fitted shift from the direct nominal against every direct held-out run of one arc.

    The nominal comes from the direct run at the same point, so the error is the
    sensitivity model's alone and the NLDM interpolation, judged by signoff, adds nothing.
    """
    nominal, rows = {}, []
    for deck, raw in zip(decks, results):
        t, c = deck.meta["transition"], deck.meta["load"]
        for values in direct_values(deck, raw, vdd):
            offset, length = values["offset_v"], values["length_scale"]
            if offset == 0.0 and length == 1.0:
                nominal[(t, c)] = values
                continue
            if (t, c) not in nominal:
                raise HeldoutError(f"{arc.key}: no nominal direct run before {deck.name}")
            for name in TABLES:
                predicted = nominal[(t, c)][name] + fit.shift(name, t, c, offset, length)
                direct = values[name]
                error = abs(predicted - direct) * 1e3
                rows.append({
                    "arc": arc.key, "kind": kind, "place": deck.meta["place"], "table": name,
                    "transition_ns": t, "load_pf": c,
                    "offset_mv": offset * 1e3, "length_scale": length,
                    "extrapolated": int(reference_length_um * length < reference_length_um - 1e-9),
                    "direct_ns": direct, "predicted_ns": predicted, "error_ps": error,
                    "error_pct": 100.0 * error / abs(direct * 1e3) if direct else math.inf,
                    "allowed_ps": allowed_ps(direct)})
    return rows


def worst(rows):
    """The row nearest its bound, by error over allowed error."""
    if not rows:
        raise HeldoutError("no held-out rows to judge")
    for row in rows:
        if not all(math.isfinite(row[key]) for key in ("direct_ns", "predicted_ns", "error_ps")):
            raise HeldoutError(f"held-out row of {row['arc']} {row['table']} is not finite")
    return max(rows, key=lambda row: row["error_ps"] / row["allowed_ps"])


def summary(rows):
    """Worst row for each arc kind and table, and the misses."""
    groups = {}
    for row in rows:
        groups.setdefault((row["kind"], row["table"]), []).append(row)
    worst_rows = [worst(group) for _, group in sorted(groups.items())]
    places = {}
    for row in rows:
        places.setdefault(row["place"], []).append(row)
    by_place = [dict(worst(group), points=len(group)) for _, group in sorted(places.items())]
    misses = [row for row in rows if row["error_ps"] > row["allowed_ps"]]
    return {"points": len(rows), "extrapolated": sum(row["extrapolated"] for row in rows),
            "worst": worst_rows, "worst_by_place": by_place, "misses": misses}


def failure_line(result):
    if not result["misses"]:
        return None
    row = worst(result["misses"])
    return (f"held-out check failed: {len(result['misses'])} of {result['points']} points miss "
            f"{LIMIT_PCT:g} % or {LIMIT_PS:g} ps; worst {row['arc']} {row['table']} at "
            f"{row['transition_ns']:g} ns, {row['load_pf']:g} pF, {row['offset_mv']:+.2f} mV, "
            f"length {row['length_scale']:.4f}: {row['error_ps']:.2f} ps ({row['error_pct']:.2f} %)")


# ----------------------------------------------------------------------------
# Slope at v = 0
# ----------------------------------------------------------------------------

def slope_decks(kit, condition, arc, cell, spread, corner_lib=None, settling=None):
    """Direct runs at +/-SLOPE_STEP of the span at the cell's middle sensitivity point."""
    step = SLOPE_STEP * spread["threshold_span_v"]
    t, c = middle_point(cell)

    # The step rule's largest step is too coarse to judge a central difference within
    # SLOPE_LIMIT_PCT, so these decks take SLOPE_MAX_STEP_PS where the rule gives more.
    rule = timing(t, c, cell.loads[-1], settling.ps(t, c) if settling else None)
    step_ps = min(SLOPE_MAX_STEP_PS, rule.step_ns * 1000.0)
    return [direct_deck(kit, condition, arc.cell, arc.pin, dict(arc.side), t, c, cell.loads[-1],
                        [-step, step], "device", 1.0, corner_lib, settling, step_ps)]


def slope_rows(arc, fit, decks, results, vdd):
    """The model's slope at v = 0, and PCHIP's own node slope, against a central difference."""
    rows = []
    for deck, raw in zip(decks, results):
        t, c = deck.meta["transition"], deck.meta["load"]
        low, high = direct_values(deck, raw, vdd)
        step = high["offset_v"] - low["offset_v"]
        if step <= 0:
            raise HeldoutError(f"{deck.name}: offsets {low['offset_v']:g} and {high['offset_v']:g} V "
                               f"give no central difference")
        for name in TABLES:
            direct = (high[name] - low[name]) / step
            rows.append({"arc": arc.key, "table": name, "transition_ns": t, "load_pf": c,
                         "step_mv": 0.5 * step * 1e3, "direct_ns_per_v": direct,
                         "model_ns_per_v": fit.slope(name, t, c, "threshold"),
                         "pchip_ns_per_v": fit.pchip_slope(name, t, c)})
    for row in rows:
        row["error_pct"] = slope_error_pct(row["model_ns_per_v"], row["direct_ns_per_v"])
        row["pchip_error_pct"] = slope_error_pct(row["pchip_ns_per_v"], row["direct_ns_per_v"])
    return rows


def slope_error_pct(model, direct):
    if not (math.isfinite(model) and math.isfinite(direct)):
        raise HeldoutError(f"slope {model!r} ns/V against {direct!r} ns/V cannot be compared")
    if direct == 0.0:
        return 0.0 if model == 0.0 else math.inf
    return 100.0 * (model - direct) / abs(direct)


def slope_summary(rows):
    """Worst difference, the misses of the bound, and a failure line where any."""
    if not rows:
        raise HeldoutError("no slope check rows to judge")
    worst_row = max(rows, key=lambda row: abs(row["error_pct"]))
    misses = [row for row in rows if abs(row["error_pct"]) > SLOPE_LIMIT_PCT]
    failure = None
    if misses:
        failure = (f"slope check failed: {len(misses)} of {len(rows)} slopes at v = 0 differ from the central "
                   f"difference by more than {SLOPE_LIMIT_PCT:g} %; worst {worst_row['arc']} {worst_row['table']} "
                   f"at {worst_row['transition_ns']:g} ns, {worst_row['load_pf']:g} pF: "
                   f"{worst_row['model_ns_per_v'] * 1e3:.2f} ps/V against {worst_row['direct_ns_per_v'] * 1e3:.2f} "
                   f"ps/V ({worst_row['error_pct']:+.3f} %)")
    return {"points": len(rows), "worst": worst_row, "misses": misses, "failure": failure, "rows": rows}


# ----------------------------------------------------------------------------
# Gate-source cross-check
# ----------------------------------------------------------------------------

def frame(axis):
    return [axis[0], axis[middle_index(axis)], axis[-1]]


def crosscheck_decks(kit, condition, arc, cell, fit, spread, corner_lib=None, settling=None):
    """Gate-source runs at the low, middle and high sensitivity points of each axis."""
    step = CROSSCHECK_STEP * spread["threshold_span_v"]
    return [direct_deck(kit, condition, arc.cell, arc.pin, dict(arc.side), t, c, cell.loads[-1],
                        [-step, step], "gate_source", 1.0, corner_lib, settling)
            for t in frame(sensitivity_axis(kit_transitions(cell))) for c in frame(fit.loads)]


def sweep_pair(rows, transition, load, step_mv):
    picked = {}
    for row in rows:
        if (row["transition_ns"] == transition and row["load_pf"] == load
                and abs(row["length_scale"] - 1.0) < 1e-9):
            picked[round(row["offset_mv"], 6)] = row
    low, high = picked.get(round(-step_mv, 6)), picked.get(round(step_mv, 6))
    if low is None or high is None:
        raise HeldoutError(f"sweep has no points at +/-{step_mv:.3f} mV for {transition} ns, {load} pF")
    return low, high


def crosscheck_rows(arc, sweep, decks, results, vdd):
    """delvto sweep against series gate sources, slope and value, at each sensitivity point."""
    rows = []
    for deck, raw in zip(decks, results):
        t, c = deck.meta["transition"], deck.meta["load"]
        direct = direct_values(deck, raw, vdd)
        span_v = direct[1]["offset_v"] - direct[0]["offset_v"]
        low, high = sweep_pair(sweep, t, c, direct[1]["offset_v"] * 1e3)
        for name in TABLES:
            sweep_slope = (high[f"{name}_ns"] - low[f"{name}_ns"]) / span_v
            gate_slope = (direct[1][name] - direct[0][name]) / span_v
            values = [100.0 * (swept[f"{name}_ns"] - gate[name]) / gate[name]
                      for swept, gate in ((low, direct[0]), (high, direct[1]))]
            rows.append({"arc": arc.key, "table": name, "transition_ns": t, "load_pf": c,
                         "offset_mv": direct[1]["offset_v"] * 1e3,
                         "sweep_ns_per_v": sweep_slope, "gate_source_ns_per_v": gate_slope,
                         "slope_difference_pct": 100.0 * (sweep_slope - gate_slope) / gate_slope,
                         "value_difference_pct": max(values, key=abs)})
    return rows


# ----------------------------------------------------------------------------
# Length check
# ----------------------------------------------------------------------------

def length_decks(kit, condition, arc, fit, spread, load_max_pf, corner_lib=None, middle=None, settling=None):
    """The middle sensitivity point at the lowest length of the axis, from a netlist with every L rewritten.

    The deck is the sweep's own nominal deck, so stimulus, step and measurements are the
    sweep's, with the kit's cell include replaced by a copy of the cell whose L values are
    scaled in the text. No alter statement stands in it, so the length comes from the
    netlist alone and any difference from the sweep row is the alter path's.
    """
    scale = spread["length_axis"][0]
    t, c = middle or (fit.transitions[middle_index(fit.transitions)], fit.loads[middle_index(fit.loads)])
    netlist = device_subckt(kit.subckt(arc.cell), arc.cell, scale, suffix="")
    deck = arc_deck(kit, condition, arc, t, c, load_max_pf, [0.0], [1.0], corner_lib, netlist=netlist,
                    settling=settling)
    deck.name += f"-l{scale:.6g}-rewritten"
    deck.meta["length_scale"] = scale
    return [deck]


def sweep_row(rows, transition, load, length_scale):
    """The sweep row at zero offset and the given length scale, at one sensitivity point."""
    for row in rows:
        if (row["transition_ns"] == transition and row["load_pf"] == load
                and abs(row["offset_mv"]) < 1e-9 and abs(row["length_scale"] - length_scale) < 1e-9):
            return row
    raise HeldoutError(f"sweep has no row at zero offset and length scale {length_scale:.6g} "
                       f"for {transition} ns, {load} pF")


def length_rows(arc, sweep, decks, results, vdd):
    """Sweep rows (alter of l) against runs of the rewritten netlist, per table."""
    rows = []
    for deck, raw in zip(decks, results):
        t, c, scale = deck.meta["transition"], deck.meta["load"], deck.meta["length_scale"]
        (rewritten,) = arc_values(deck, raw, vdd)
        swept = sweep_row(sweep, t, c, scale)
        for name in TABLES:
            value = rewritten[name]
            difference = (100.0 * (swept[f"{name}_ns"] - value) / abs(value)) if value else math.inf
            rows.append({"arc": arc.key, "table": name, "transition_ns": t, "load_pf": c,
                         "length_scale": scale, "sweep_ns": swept[f"{name}_ns"], "rewritten_ns": value,
                         "difference_pct": difference})
    return rows


def length_summary(rows):
    """Worst difference, the misses of the bound, and a failure line where any."""
    if not rows:
        raise HeldoutError("no length check rows to judge")
    for row in rows:
        if math.isnan(row["difference_pct"]):
            raise HeldoutError(f"length check row of {row['arc']} {row['table']} is not a number")
    worst_row = max(rows, key=lambda row: abs(row["difference_pct"]))
    misses = [row for row in rows if abs(row["difference_pct"]) > LENGTH_LIMIT_PCT]
    failure = None
    if misses:
        failure = (f"length check failed: {len(misses)} of {len(rows)} values differ from the "
                   f"rewritten netlist by more than {LENGTH_LIMIT_PCT:g} %; worst {worst_row['arc']} "
                   f"{worst_row['table']} at {worst_row['transition_ns']:g} ns, {worst_row['load_pf']:g} pF, "
                   f"length {worst_row['length_scale']:.4f}: {worst_row['difference_pct']:+.4f} %")
    return {"points": len(rows), "worst": worst_row, "misses": misses, "failure": failure, "rows": rows}
