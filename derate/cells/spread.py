# ============================================================================
# spread.py : threshold and length spans from cornerMOSlv
# ============================================================================

import json
from pathlib import Path

import numpy as np

from .kit import CORNERS, KitError
from .sweep import Deck, Runner, compose_values, render

SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
NMOS_W_UM = 0.74
PMOS_W_UM = 1.12
LENGTH_UM = 0.13
LOWEST_LENGTH_UM = 0.12
VDS_LINEAR = 0.05
CURRENT_PER_SQUARE = 100e-9
ROOT_LIMIT = 0.3
ROOT_STEP = 0.0025


class SpreadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def threshold_deck(kit, corner_lib, section, condition):
    text = render(
        "spread_threshold.sp", corner_lib=corner_lib, section=section,
        temp=condition.temp, vdd=condition.vdd, vds=VDS_LINEAR,
        pmos_drain=f"{condition.vdd - VDS_LINEAR:.4f}",
        nmos_w=NMOS_W_UM, pmos_w=PMOS_W_UM, length=LENGTH_UM,
        nmos_current=f"{CURRENT_PER_SQUARE * NMOS_W_UM / LENGTH_UM:.6e}",
        pmos_current=f"{CURRENT_PER_SQUARE * PMOS_W_UM / LENGTH_UM:.6e}")
    return Deck(f"spread-threshold-{section}", text,
                ("vth_nmos", "vth_pmos", "idsat_nmos", "idsat_pmos"))


def length_deck(kit, corner_lib, shifts, condition):
    scales = np.round(np.arange(1.0, 1.0 + ROOT_LIMIT + ROOT_STEP / 2, ROOT_STEP), 6)
    text = render(
        "spread_length.sp", corner_lib=corner_lib, section="mos_tt",
        temp=condition.temp, vdd=condition.vdd, nmos_w=NMOS_W_UM, pmos_w=PMOS_W_UM,
        length=LENGTH_UM, nmos_shift=f"{shifts['nmos']:.6f}", pmos_shift=f"{shifts['pmos']:.6f}",
        scales=compose_values(scales))
    return Deck("spread-length-mos_tt", text, ("ls", "idsat_nmos", "idsat_pmos"), len(scales))


# ----------------------------------------------------------------------------
# Length root
# ----------------------------------------------------------------------------

def first_root(scales, currents, target):
    difference = np.asarray(currents) - target
    for index in range(1, len(scales)):
        if difference[index - 1] > 0 >= difference[index]:
            fraction = difference[index - 1] / (difference[index - 1] - difference[index])
            scale = scales[index - 1] + fraction * (scales[index] - scales[index - 1])
            return float(scale - 1.0)
    return None


def threshold_span(shifts):
    """Largest threshold shift from tt, either sign, over sections and device types."""
    values = [abs(value) for pair in shifts.values() for value in pair.values()]
    if not values:
        raise SpreadError("no corner shifts to take a span from")
    return max(values)


# ----------------------------------------------------------------------------
# Spread stage
# ----------------------------------------------------------------------------

def corner_spread(kit, runner=None, corner_lib=None, corner_name="tt"):
    corner_lib = kit.corner_library(corner_lib)
    available = kit.sections(corner_lib)
    missing = [section for section in SECTIONS if section not in available]
    if missing:
        raise KitError(f"{corner_lib} lacks the corner section(s) {', '.join(missing)}")
    condition = CORNERS[corner_name]
    runner = runner or Runner(kit)

    results = runner.run([threshold_deck(kit, corner_lib, s, condition) for s in SECTIONS])
    device = {section: rows[0] for section, rows in zip(SECTIONS, results)}
    typical = device["mos_tt"]

    shifts = {}
    for section in SECTIONS[1:]:
        shifts[section] = {
            "nmos": device[section]["vth_nmos"] - typical["vth_nmos"],
            "pmos": device[section]["vth_pmos"] - typical["vth_pmos"]}
    span_v = threshold_span(shifts)

    own_ss = shifts["mos_ss"]
    rows = runner.run([length_deck(kit, corner_lib, own_ss, condition)])[0]
    scales = [row["ls"] for row in rows]
    roots, currents = {}, {}
    for polarity in ("nmos", "pmos"):
        shifted = [row[f"idsat_{polarity}"] for row in rows]
        target = device["mos_ss"][f"idsat_{polarity}"]
        roots[polarity] = first_root(scales, shifted, target)
        currents[polarity] = {"tt_with_ss_shift_a": shifted[0], "ss_a": target}

    found = [root for root in roots.values() if root is not None and 0 < root <= ROOT_LIMIT]
    if not found:
        detail = "; ".join(
            f"{p.upper()} tt with its ss shift {c['tt_with_ss_shift_a'] * 1e6:.1f} uA, "
            f"ss {c['ss_a'] * 1e6:.1f} uA" for p, c in currents.items())
        raise SpreadError(f"no length root in (0, {ROOT_LIMIT}] for either device type: {detail}")
    span_l = max(found)

    low = LOWEST_LENGTH_UM / LENGTH_UM
    return {
        "kit": kit.name,
        "corner_lib": str(corner_lib),
        "conditions": {"vdd_v": condition.vdd, "temp_c": condition.temp, "vds_linear_v": VDS_LINEAR,
                       "threshold_current_a_per_square": CURRENT_PER_SQUARE},
        "threshold_v": {section: {"nmos": device[section]["vth_nmos"], "pmos": device[section]["vth_pmos"]}
                        for section in SECTIONS},
        "saturation_current_a": {section: {"nmos": device[section]["idsat_nmos"],
                                           "pmos": device[section]["idsat_pmos"]}
                                 for section in SECTIONS},
        "threshold_shift_v": shifts,
        "threshold_span_v": span_v,
        "length_root": roots,
        "length_match_current_a": currents,
        "length_span": span_l,
        "length_axis": [low, 1.0, 1.0 + span_l],
        "threshold_axis_v": [factor * span_v for factor in (-1.0, -0.5, 0.0, 0.5, 1.0)],
        "reference_length_um": LENGTH_UM,
        "lowest_length_um": LOWEST_LENGTH_UM,
    }


def write_spread(spread, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(spread, indent=2) + "\n")


def read_spread(path):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"spread file not found: {path}")
    try:
        spread = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpreadError(f"spread file {path} is not JSON: {error}") from None
    for key in ("threshold_span_v", "length_span", "length_axis", "threshold_axis_v"):
        if key not in spread:
            raise SpreadError(f"spread file {path} lacks {key}")
    return spread
