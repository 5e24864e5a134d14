# ============================================================================
# test_direct.py : direct offset decks, gate sources and rewritten devices
# ============================================================================

import re
from types import SimpleNamespace

import pytest

from derate.cells.arcs import arcs_of
from derate.cells.direct import DirectError, device_wrappers, direct_deck, direct_values
from derate.cells.kit import corner
from derate.cells.nldm import arc_deck, arc_values
from derate.cells.sweep import DeckError

TT = corner("tt")


def _rising_crossing(points, level):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if value_a < level <= value_b:
            return time_a + (level - value_a) * (time_b - time_a) / (value_b - value_a)
    raise AssertionError(f"input never rises through {level} V")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_gate_source_delays_grow_with_offset(kit, runner):
    offsets = [-0.04, 0.0, 0.04]
    deck = direct_deck(kit, TT, "sg13g2_inv_8", "A", {}, 0.1, 0.05, 2.4, offsets, "gate_source")
    results = direct_values(deck, runner.run([deck])[0], TT.vdd)

    assert [result["offset_v"] for result in results] == offsets
    for key in ("cell_rise", "cell_fall"):
        delays = [result[key] for result in results]
        assert delays[0] < delays[1] < delays[2], (key, delays)


def test_rewritten_devices_match_the_alter_path(kit, runner):
    # The same physics by two codes with their own time steps. Each step moves a value
    # by under 0.03 ps against 0.1 ps steps, so two decks may differ by 0.06 ps.
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    offsets, scales = [-0.05, 0.05], [0.96, 0.96]
    direct = direct_deck(kit, TT, arc.cell, arc.pin, dict(arc.side), 0.229341, 0.018778, 0.3,
                         offsets, "device", 0.96)
    altered = arc_deck(kit, TT, arc, 0.229341, 0.018778, 0.3, offsets, scales)
    direct_rows, altered_rows = runner.run([direct, altered])

    for mine, theirs in zip(direct_values(direct, direct_rows, TT.vdd),
                            arc_values(altered, altered_rows, TT.vdd)):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert mine[name] == pytest.approx(theirs[name], rel=0, abs=6e-5), name


def test_pin_not_in_cell_raises(kit):
    with pytest.raises(DirectError, match="not an input pin"):
        direct_deck(kit, TT, "sg13g2_inv_8", "B", {}, 0.1, 0.05, 0.3, [0.0], "device")


def test_blocked_side_input_raises(kit, runner):
    deck = direct_deck(kit, TT, "sg13g2_nand2_1", "A", {"B": 0}, 0.1, 0.01, 0.3, [0.0], "gate_source")
    # The output never moves, so a measurement fails and the run names the deck.
    with pytest.raises((DeckError, DirectError), match="sg13g2_nand2_1-A-"):
        direct_values(deck, runner.run([deck])[0], TT.vdd)


def test_unknown_mechanism_and_gate_length_raise(kit):
    with pytest.raises(DirectError, match="unknown mechanism"):
        direct_deck(kit, TT, "sg13g2_inv_8", "A", {}, 0.1, 0.05, 0.3, [0.0], "body")
    with pytest.raises(DirectError, match="no length scale"):
        direct_deck(kit, TT, "sg13g2_inv_8", "A", {}, 0.1, 0.05, 0.3, [0.0], "gate_source", 0.96)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_driver_edge_matches_transition_index(kit):
    transition_ns = 0.0731
    deck = direct_deck(kit, TT, "sg13g2_inv_8", "A", {}, transition_ns, 0.05, 0.3, [0.0], "gate_source")

    match = re.search(r"^vin\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck.text, re.MULTILINE)
    numbers = [float(field) for field in match.group(1).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))

    low = _rising_crossing(points, 0.2 * TT.vdd)
    high = _rising_crossing(points, 0.8 * TT.vdd)
    assert (high - low) * 1e9 == pytest.approx(transition_ns, rel=1e-9)
    assert max(value for _, value in points) == pytest.approx(TT.vdd)


def test_device_deck_scales_every_length_and_uses_no_alter(kit):
    deck = direct_deck(kit, TT, "sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 1}, 0.1, 0.01, 0.3,
                       [0.03], "device", 0.96)
    lines = [line for line in deck.text.splitlines() if re.match(r"^X[NP]\d", line)]

    assert len(lines) == 6
    for line in lines:
        assert re.search(r"\bsg13_lv_[np]mos_dv l=1\.248e-07\b", line), line
    assert "alter" not in deck.text.replace("alterparam", "")


def test_wrappers_make_every_delvto_a_parameter(kit):
    text = device_wrappers(kit.models)

    assert ".subckt sg13_lv_nmos_dv" in text and ".subckt sg13_lv_pmos_dv" in text
    assert not re.search(r"delvto\s*=\s*0\b", text)
    assert len(re.findall(r"delvto=\{direct_offset\}", text)) >= 2
    assert str(kit.models / "sg13g2_moslv_parm.lib") in text


def test_wrapper_file_without_delvto_raises(tmp_path, kit):
    source = (kit.models / "sg13g2_moslv_mod.lib").read_text()
    (tmp_path / "sg13g2_moslv_mod.lib").write_text(re.sub(r"delvto\s*=\s*0", "delvto=1m", source))
    with pytest.raises(DirectError, match="no fixed delvto=0"):
        device_wrappers(tmp_path)
    with pytest.raises(DirectError, match="not found"):
        device_wrappers(tmp_path / "absent")


# ----------------------------------------------------------------------------
# Result checks
# ----------------------------------------------------------------------------

def printed(**changes):
    # an inverter-like output: high before the first edge, low after it, high again
    row = {"offset": 0.01, "level_start": 1.2, "level_first": 0.0, "level_second": 1.2,
           "delay_first": 20e-12, "slew_first": -30e-12, "delay_second": 25e-12, "slew_second": 35e-12}
    row.update(changes)
    return row


def fake_deck():
    return SimpleNamespace(name="fake", meta={"offsets": [0.01], "length_scale": 1.0})


def test_edges_follow_the_output_levels():
    values = direct_values(fake_deck(), [printed()], TT.vdd)[0]
    assert values["cell_fall"] == pytest.approx(0.020) and values["fall_transition"] == pytest.approx(0.030)
    assert values["cell_rise"] == pytest.approx(0.025) and values["rise_transition"] == pytest.approx(0.035)


@pytest.mark.parametrize("changes, message", [
    ({"level_first": 0.05}, "not settled"),
    ({"level_first": 1.2}, "does not switch"),
    ({"slew_first": 30e-12}, "slew sign"),
    ({"offset": 0.02}, "is not"),
])
def test_garbled_results_raise(changes, message):
    with pytest.raises(DirectError, match=message):
        direct_values(fake_deck(), [printed(**changes)], TT.vdd)
