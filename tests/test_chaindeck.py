# ============================================================================
# test_chaindeck.py : reference chain decks against arc decks
# ============================================================================

import math

import pytest

from derate.cells.arcs import arcs_of
from derate.derates.chaindeck import ChainError, chain_deck, chain_values
from derate.cells.kit import corner
from derate.cells.nldm import arc_deck, arc_values, pin_cap_deck
from derate.cells.sweep import Runner

TT = corner("tt")
TRANSITION = 0.0449
WIRE = 0.01
SHORT_WIRE = 0.002
LOAD_MAX = 0.3


def nominal(device):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.w_um * 1e-6, "l": device.l_um * 1e-6}


@pytest.fixture(scope="module")
def and_arc():
    arcs = arcs_of("sg13g2_and2_1", "X", "A*B", ("A", "B"))
    return next(arc for arc in arcs if arc.pin == "A")


@pytest.fixture(scope="module")
def runs(kit, nand_arc, and_arc, tmp_path_factory):
    """Every simulation of this file in two runner calls, one deck each kind."""
    folder = tmp_path_factory.mktemp("chaindeck")
    runner = Runner(kit, cache_dir=folder / "cache", run_root=folder / "run", workers=1)

    # input capacitance of pin A
    cap_deck = pin_cap_deck(kit, TT, nand_arc, TRANSITION, WIRE, LOAD_MAX)
    charges = runner.run([cap_deck])[0][0]
    pin_pf = 0.5 * (abs(charges["charge_rise"]) + abs(charges["charge_fall"])) / TT.vdd * 1e12

    # chains and arcs
    devices = kit.subckt(nand_arc.cell).devices
    explicit = [{device.name: nominal(device) for device in devices} for _ in range(3)]
    slow = [{device.name: {"delvto": 0.02} for device in devices} for _ in range(3)]
    decks = {
        "bare": arc_deck(kit, TT, nand_arc, TRANSITION, WIRE, LOAD_MAX, [0.0], [1.0]),
        "loaded": arc_deck(kit, TT, nand_arc, TRANSITION, WIRE + pin_pf, LOAD_MAX, [0.0], [1.0]),
        "one": chain_deck(kit, TT, nand_arc, 1, TRANSITION, WIRE, pin_pf, [[{}]], "one"),
        "three": chain_deck(kit, TT, nand_arc, 3, TRANSITION, WIRE, pin_pf,
                            [explicit, slow, [{}, {}, {}]], "points"),
        "eight": chain_deck(kit, TT, nand_arc, 8, TRANSITION, SHORT_WIRE, pin_pf, [[{}] * 8], "settle"),
        "and": chain_deck(kit, TT, and_arc, 2, TRANSITION, WIRE, pin_pf, [[{}, {}]], "kept"),
        "rise": chain_deck(kit, TT, nand_arc, 3, TRANSITION, WIRE, pin_pf, [[{}, {}, {}]], "alone",
                           launches=("rise",)),
        "fall": chain_deck(kit, TT, nand_arc, 3, TRANSITION, WIRE, pin_pf, [[{}, {}, {}]], "alone",
                           launches=("fall",))}
    results = dict(zip(decks, runner.run(list(decks.values()))))

    values = {}
    for name, deck in decks.items():
        reader = arc_values if name in ("bare", "loaded") else chain_values
        values[name] = reader(deck, results[name], TT.vdd)
    return {"pin_pf": pin_pf, "decks": decks, "rows": results, "values": values}


def close(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


# ----------------------------------------------------------------------------
# One stage against the arc deck
# ----------------------------------------------------------------------------

def test_one_stage_matches_arc_deck(runs):
    chain = runs["values"]["one"][0]
    loaded, bare = runs["values"]["loaded"][0], runs["values"]["bare"][0]
    assert 0.001 < runs["pin_pf"] < 0.01

    # A rising input makes the NAND fall, so the rising launch is cell_fall.
    for launch, edge in (("rise", "fall"), ("fall", "rise")):
        delay = chain[launch]["stage_delays"][0]
        assert chain[launch]["chain_delay"] == delay
        assert close(delay, loaded[f"cell_{edge}"], 0.10)
        assert close(chain[launch]["stage_transitions"][0], loaded[f"{edge}_transition"], 0.10)

        # The load copy adds less than its full Miller charge while stage 1 switches.
        assert bare[f"cell_{edge}"] < delay < loaded[f"cell_{edge}"]


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_explicit_nominal_equals_default(runs):
    # The default point follows the shifted one, so it also shows that no value is inherited.
    explicit, _, default = runs["values"]["three"]
    for launch in ("rise", "fall"):
        for name in ("stage_delays", "stage_transitions"):
            for given, plain in zip(explicit[launch][name], default[launch][name]):
                assert abs(given - plain) <= 1e-12
        assert abs(explicit[launch]["chain_delay"] - default[launch]["chain_delay"]) <= 1e-12


def test_raised_threshold_slows_every_stage(runs):
    _, slow, default = runs["values"]["three"]
    for launch in ("rise", "fall"):
        assert all(shifted > plain for shifted, plain in
                   zip(slow[launch]["stage_delays"], default[launch]["stage_delays"]))
        assert slow[launch]["chain_delay"] > default[launch]["chain_delay"]


def test_points_print_in_order(runs):
    assert [row["k"] for row in runs["rows"]["three"]] == [0.0, 1.0, 2.0]


# ----------------------------------------------------------------------------
# Edges along the chain
# ----------------------------------------------------------------------------

def test_negative_unate_edges_alternate(runs):
    chain = runs["values"]["three"][2]
    loaded = runs["values"]["loaded"][0]

    # Stage 1 sees the driver edge itself, so its output edge is the arc deck's.
    assert close(chain["rise"]["stage_transitions"][0], loaded["fall_transition"], 0.10)
    assert close(chain["fall"]["stage_transitions"][0], loaded["rise_transition"], 0.10)

    # Stages 1 and 3 fall on the rising launch and stage 2 rises. Stage 2 falls through
    # the NMOS stack on the falling launch, which is the slower edge.
    for launch, edges in (("rise", ("fall", "rise", "fall")), ("fall", ("rise", "fall", "rise"))):
        for transition, edge in zip(chain[launch]["stage_transitions"], edges):
            assert close(transition, loaded[f"{edge}_transition"], 0.25)
    assert chain["rise"]["stage_transitions"][1] < chain["fall"]["stage_transitions"][1]


def test_positive_unate_edges_kept(runs):
    chain = runs["values"]["and"][0]
    for launch in ("rise", "fall"):
        assert all(0 < delay < 0.5 for delay in chain[launch]["stage_delays"])
        assert math.isclose(chain[launch]["chain_delay"], sum(chain[launch]["stage_delays"]), abs_tol=1e-6)


def test_eight_stages_settle(runs):
    row = runs["rows"]["eight"][0]
    chain = runs["values"]["eight"][0]
    for launch in ("rise", "fall"):
        assert len(chain[launch]["stage_delays"]) == 8
        assert math.isclose(chain[launch]["chain_delay"], sum(chain[launch]["stage_delays"]), abs_tol=1e-6)

    # Node n8 follows the launch edge because the stage count is even.
    assert abs(row["rise_settle_8"] - TT.vdd) < 0.02 * TT.vdd
    assert abs(row["fall_settle_8"]) < 0.02 * TT.vdd


# ----------------------------------------------------------------------------
# Refused inputs and rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stages, points, message", [
    (0, [[]], "one stage or more"),
    (2, [[{}]], "1 stage values"),
    (2, [], "at least one point"),
    (1, [[{"XQ9": {"delvto": 0.01}}]], "XQ9"),
    (1, [[{"XN0": {"vth0": 0.01}}]], "vth0"),
    (1, [[{"XN0": {"w": -1e-6}}]], "positive"),
    (1, [[{"XN0": {"delvto": math.nan}}]], "finite"),
    (1, [["XN0"]], "mapping"),
])
def test_garbled_input_raises(kit, nand_arc, stages, points, message):
    with pytest.raises(ChainError, match=message):
        chain_deck(kit, TT, nand_arc, stages, TRANSITION, WIRE, 0.004, points, "bad")


def test_deck_name_and_meta(kit, nand_arc):
    deck = chain_deck(kit, TT, nand_arc, 2, TRANSITION, WIRE, 0.004, [[{}, {}]], "ref")
    assert deck.name == "sg13g2_nand2_1-A-B-tt-s2-t0.0449-w0.01-e0.004-rise-fall-ref"
    assert deck.meta["launches"] == ("rise", "fall")
    assert (deck.meta["stages"], deck.meta["transition"], deck.meta["wire_load"], deck.meta["end_load"]) == \
        (2, TRANSITION, WIRE, 0.004)
    assert deck.meta["points"] == [[{}, {}]]
    assert deck.text.startswith("* chain of 2 sg13g2_nand2_1 A (B)")


def test_single_launch_runs_alone_and_matches_the_shared_transient(runs):
    # The shared transient launches the fall after the rise has settled, so each launch alone
    # must give the same delays to well inside a step.
    shared = runs["values"]["three"][2]
    for launch in ("rise", "fall"):
        (alone,) = runs["values"][launch]
        assert set(alone) == {launch}
        assert runs["decks"][launch].text.count("\n  tran ") == 1 and f"{launch}=1" in runs["decks"][launch].text
        for given, plain in zip(alone[launch]["stage_delays"], shared[launch]["stage_delays"]):
            assert abs(given - plain) <= 2e-4
        assert abs(alone[launch]["chain_delay"] - shared[launch]["chain_delay"]) <= 5e-4


def test_unknown_launch_raises(kit, nand_arc):
    with pytest.raises(ChainError, match="launches"):
        chain_deck(kit, TT, nand_arc, 2, TRANSITION, WIRE, 0.004, [[{}, {}]], "bad", launches=("up",))


@pytest.mark.parametrize("fault, message", [
    (lambda row: row.pop("fall_slew_2"), "lacks fall_slew_2"),
    (lambda row: row.update(rise_delay_3=math.inf), "rise_delay_3 not finite"),
    (lambda row: row.update(rise_settle_2=0.5 * TT.vdd), "n2 at 0.6 V"),
    (lambda row: row.update(fall_slew_1=0.0), "not positive"),
    (lambda row: row.update(k=1.0), "carries point 1"),
])
def test_faulty_row_raises(runs, fault, message):
    deck = runs["decks"]["three"]
    rows = [dict(row) for row in runs["rows"]["three"]]
    fault(rows[0])
    with pytest.raises(ChainError, match=f"deck {deck.name}.*{message}"):
        chain_values(deck, rows, TT.vdd)
