# ============================================================================
# test_gatesource.py : checks of the gate source offset path
# ============================================================================

import re

import pytest

from derate.gatesource import GateSourceError, gate_source_delays, write_deck
from derate.kit import Kit, corner


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _rising_crossing(points, level):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if value_a < level <= value_b:
            return time_a + (level - value_a) * (time_b - time_a) / (value_b - value_a)
    raise AssertionError(f"input never rises through {level} V")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_delays_grow_with_offset(kit, tmp_path):
    offsets = [-0.04, 0.0, 0.04]
    results = gate_source_delays(kit, "sg13g2_inv_8", "A", {}, "tt", 0.1, 0.05, offsets, tmp_path)

    assert [result["offset_v"] for result in results] == offsets
    for key in ("cell_rise", "cell_fall"):
        delays = [result[key] for result in results]
        assert delays[0] < delays[1] < delays[2], (key, delays)


def test_pin_not_in_cell_raises(kit, tmp_path):
    with pytest.raises(GateSourceError, match="deck.sp"):
        gate_source_delays(kit, "sg13g2_inv_8", "B", {}, "tt", 0.1, 0.05, [0.0], tmp_path)


def test_blocked_side_input_raises(kit, tmp_path):
    with pytest.raises(GateSourceError, match="deck.sp"):
        gate_source_delays(kit, "sg13g2_nand2_1", "A", {"B": 0}, "tt", 0.1, 0.01, [0.0], tmp_path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_ramp_matches_transition_index(kit, tmp_path):
    transition_ns = 0.0731
    vdd = corner("tt").vdd
    deck = write_deck(kit, "sg13g2_inv_8", "A", {}, "tt", transition_ns, 0.05, [0.0], tmp_path)

    match = re.search(r"^VIN\s+\S+\s+\S+\s+PWL\(([^)]*)\)", deck.read_text(), re.MULTILINE)
    numbers = [float(field) for field in match.group(1).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))

    low = _rising_crossing(points, 0.2 * vdd)
    high = _rising_crossing(points, 0.8 * vdd)
    assert (high - low) * 1e9 == pytest.approx(transition_ns, rel=1e-9)
    assert max(value for _, value in points) == pytest.approx(vdd)
