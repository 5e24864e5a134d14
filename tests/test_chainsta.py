# ============================================================================
# test_chainsta.py : the reference chain in OpenSTA in both timing modes
# ============================================================================

import math
from pathlib import Path

import pytest

from derate.cells.arcs import Arc
from derate.derates.aocv import read_aocv
from derate.derates.chain import Operating
from derate.derates.chaincheck import margin_verdict
from derate.derates.chainsta import (AGAINST, ChainStaError, arrival, chain_netlist, chain_placement, chain_sdc,
                                     timing_modes)
from derate.derates.script import read_chains
from derate.field.card import read_card

CASES   = Path(__file__).parent / "cases"
LIBERTY = Path("lib/sg13g2_derate_sample_tt.lib")
FULL    = Path("lib/sg13g2_derate_sample_tt.aocv")
POCV    = Path("lib/sg13g2_derate_sample_tt_pocv.aocv")
CARD    = read_card("cards/field_default_tt.toml")
ARC     = Arc("sg13g2_nand2_1", "A", "Y", (("B", 1),), "negative_unate")


def chain_point():
    chain = read_chains(FULL)["sg13g2_nand2_1"]
    return Operating(ARC, "rise", chain.slews, chain.load_pf)


# ----------------------------------------------------------------------------
# Netlist, constraints and placements
# ----------------------------------------------------------------------------

def test_chain_netlist_is_the_committed_case(tmp_path):
    written = chain_netlist(tmp_path / "sg13g2_nand2_1_chain.v", ARC, 8)
    assert written.read_text() == (CASES / "sg13g2_nand2_1_chain.v").read_text()
    text = written.read_text()
    assert text.count("sg13g2_nand2_1 xs") == 8
    assert "xs1 (.A(a), .B(1'b1), .Y(n1));" in text and "xs8 (.A(n7), .B(1'b1), .Y(y));" in text
    with pytest.raises(ChainStaError, match="no inner net"):
        chain_netlist(tmp_path / "one.v", ARC, 1)


def test_constraints_give_the_steady_drive_and_the_next_input_at_the_end(tmp_path):
    point = Operating(ARC, "rise", {"rise": 0.0343514, "fall": 0.0452062}, 0.00574902)
    text = chain_sdc(tmp_path / "chain.sdc", point, 0.002, 8).read_text()
    assert "set_input_transition -rise 0.0343514 [get_ports a]" in text
    assert "set_input_transition -fall 0.0452062 [get_ports a]" in text
    assert text.count("set_load 0.002 [get_nets") == 8
    assert "set_load -pin_load 0.00374902 [get_ports y]" in text
    with pytest.raises(ChainStaError, match="leaves no input capacitance"):
        chain_sdc(tmp_path / "bad.sdc", Operating(ARC, "rise", point.slews, 0.002), 0.002, 8)


def test_placements_at_one_site_and_along_the_diagonal(tmp_path):
    diagonal = math.hypot(1700.0, 1000.0)
    rows = chain_placement(tmp_path / "d0.csv", CARD, 8, 0.0).read_text().splitlines()
    assert rows[0] == "instance,x_um,y_um" and set(rows[1:]) == {f"xs{stage},0,0" for stage in range(1, 9)}
    rows = chain_placement(tmp_path / "dd.csv", CARD, 8, diagonal).read_text().splitlines()
    assert rows[-1] == "xs8,1700,1000"
    x, y = (float(value) for value in rows[4].split(",")[1:])
    assert math.hypot(x, y) == pytest.approx(3 * diagonal / 7, rel=1e-9)
    with pytest.raises(ChainStaError, match="longer than the grid's diagonal"):
        chain_placement(tmp_path / "far.csv", CARD, 8, diagonal + 1.0)


def test_arrival_is_read_from_one_end_line():
    line = "y (output)                             10.000000    0.428476    9.571525 (MET)\n"
    assert arrival(line) == 0.428476
    with pytest.raises(ChainStaError, match="0 end lines"):
        arrival("no path\n")
    with pytest.raises(ChainStaError, match="2 end lines"):
        arrival(line + line)


# ----------------------------------------------------------------------------
# The bound of both modes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["full", "pocv"])
@pytest.mark.parametrize("ratio, passes", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_margin_ratio_just_inside_and_just_past_twenty_percent(kind, ratio, passes):
    failure = margin_verdict(0.05 * ratio, 0.05, "chain in OpenSTA", 0.20, AGAINST[kind])
    assert (failure is None) is passes
    if not passes:
        assert f"times {AGAINST[kind]} of 0.05000, outside 20 %" in failure


# ----------------------------------------------------------------------------
# Both modes on the committed sample library, against hand figures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    diagonal = round(math.hypot(1700.0, 1000.0), 3)
    monte_carlo = {"rows": [{"distance_um": 0.0, "launch": "fall", "mean_ns": 0.42, "sigma_ns": 0.02,
                             "margin": 0.14},
                            {"distance_um": diagonal, "launch": "rise", "mean_ns": 0.42, "sigma_ns": 0.011,
                             "margin": 0.08}]}
    return timing_modes(folder, ARC, chain_point(), CARD, 8, LIBERTY, FULL, POCV, monte_carlo, 3.0)


def test_full_script_on_the_chain_gives_the_table_margin(timed):
    late = read_aocv(FULL)["sg13g2_nand2_1"]["late"]
    for row in timed["rows"]:
        table = late.values[list(late.distances_um).index(row["distance_um"])][list(late.depths).index(8)]
        # every stage sits at the chain's point, so every stage takes the table's entry
        assert row["full_late"] == pytest.approx([table] * 8, abs=1e-5)
        assert row["full_margin"] == pytest.approx(table - 1.0, abs=2e-5)


def test_pocv_script_multiplies_the_lvf_arrival(timed):
    for row in timed["rows"]:
        # one derate on every stage multiplies the mean and the LVF sigma alike
        assert len(set(round(value, 9) for value in row["pocv_late"])) == 1
        assert row["pocv_ns"] == pytest.approx(row["pocv_late"][0] * row["lvf_ns"], abs=3e-6)
        assert row["lvf_sigma_ns"] == pytest.approx((row["lvf_ns"] - row["plain_ns"]) / 3.0)


def test_ratios_and_verdicts_follow_the_monte_carlo_margin(timed):
    for row in timed["rows"]:
        for kind in ("full", "pocv"):
            assert row[f"{kind}_ratio"] == pytest.approx(row["mc_margin"] / row[f"{kind}_margin"])
            assert (row[f"{kind}_failure"] is None) == (abs(row[f"{kind}_ratio"] - 1) <= 0.20)
    assert (timed["failure"] is None) == all(row[f"{kind}_failure"] is None for row in timed["rows"]
                                             for kind in ("full", "pocv"))
