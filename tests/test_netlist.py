# ============================================================================
# test_netlist.py : netlist, placement and timing-graph pass
# ============================================================================

from collections import Counter
from pathlib import Path

import pytest

from derate.derates.netlist import (NetlistError, PlacementError, enumerate_paths, read_netlist, read_placement,
                                    timing_graph)

CASES   = Path(__file__).parent / "cases"
LIBERTY = Path(__file__).parent.parent / "lib" / "sg13g2_derate_tt.lib"
DIE_UM  = (50.0, 60.0)


def netlist_of(name, top=None):
    return read_netlist(CASES / name, LIBERTY, top)


def counted(paths):
    return Counter(name for path in paths for name in path)


@pytest.fixture(scope="module")
def diamond():
    return netlist_of("derates_diamond.v")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_netlist_holds_ports_cells_and_pins(diamond):
    assert diamond.top == "derates_diamond"
    assert diamond.inputs == {"a": "a", "b": "b"}
    assert diamond.outputs == {"y": "y", "z": "z"}
    assert len(diamond.instances) == 7

    u4 = diamond.instances["u4"]
    assert u4.cell == "sg13g2_a21oi_1"
    assert {pin: (p.net, p.direction) for pin, p in u4.pins.items()} == {
        "A1": ("n2", "input"), "A2": ("n3", "input"), "B1": ("b", "input"), "Y": ("z", "output")}


def test_constant_inputs_start_no_path():
    netlist = netlist_of("derates_constant.v")
    assert netlist.instances["u1"].pins["S"].net == "1'b0"
    assert netlist.instances["u2"].pins["B"].net == "1'b1"

    # a and b into the mux only, so two paths through each cell
    graph = timing_graph(netlist)
    assert graph.starts == {"u1"}
    assert graph.sources["u2"] == ()
    assert graph.paths == {"u1": 2, "u2": 2}


def test_top_can_be_named():
    assert netlist_of("derates_diamond.v", top="derates_diamond").top == "derates_diamond"


# ----------------------------------------------------------------------------
# Depth and path count
# ----------------------------------------------------------------------------

def test_shared_cell_takes_the_short_path_depth():
    graph = timing_graph(netlist_of("derates_short_first.v"))

    # b-s1_inv-x-y is 2 stages, a-l1..l4-x-y is 5, both through x
    assert graph.depth["x"] == 2
    assert graph.paths["x"] == 2
    assert graph.depth["s1_inv"] == 2
    assert graph.depth["l1_inv"] == graph.depth["l4_inv"] == 5
    assert graph.paths["l2_inv"] == 1


def test_depth_does_not_depend_on_netlist_order():
    first = timing_graph(netlist_of("derates_short_first.v"))
    last = timing_graph(netlist_of("derates_short_last.v"))
    assert first.depth == last.depth
    assert last.depth["x"] == 2
    assert first.paths == last.paths


def test_reconvergent_counts_match_a_hand_count(diamond):
    graph = timing_graph(diamond)
    assert graph.starts == {"u1", "u4"}
    assert graph.ends == {"u4", "u7"}
    assert graph.fanout["u1"] == ("u2", "u3")
    assert graph.fanin["u7"] == ("u5", "u6")

    # From inputs: u1 1 (a), u2 u3 1, u4 1+1+1 (b) = 3, u5 u6 3, u7 6.
    # To outputs: u7 1 (y), u5 u6 1, u4 1 (z)+1+1 = 3, u2 u3 3, u1 6.
    assert graph.paths == {"u1": 6, "u2": 3, "u3": 3, "u4": 9, "u5": 3, "u6": 3, "u7": 6}

    # b-u4-z is one stage, every other cell sits on a 3-stage path at best
    assert graph.depth == {"u1": 3, "u2": 3, "u3": 3, "u4": 1, "u5": 3, "u6": 3, "u7": 3}


def test_enumeration_lists_every_path_of_the_diamond(diamond):
    graph = timing_graph(diamond)
    paths, complete = enumerate_paths(graph, 100)

    # 3 paths end at z (u4 by u2, by u3, from b) and 6 end at y
    assert complete
    assert len(paths) == 9
    assert paths[:3] == [["u1", "u2", "u4"], ["u1", "u2", "u4", "u5", "u7"], ["u1", "u2", "u4", "u6", "u7"]]
    assert paths[-1] == ["u4", "u6", "u7"]
    assert counted(paths) == graph.paths


def test_enumeration_stops_at_the_limit(diamond):
    paths, complete = enumerate_paths(timing_graph(diamond), 4)
    assert not complete
    assert len(paths) == 4

    assert enumerate_paths(timing_graph(diamond), 9)[1]


def test_counts_of_a_long_reconvergent_chain_are_exact(tmp_path):
    stages = 70
    lines = ["// derates_chain.v : diamonds in series", "module derates_chain (a, y);",
             "  input a;", "  output y;"]
    for k in range(stages):
        source = "a" if k == 0 else f"j{k - 1}"
        target = "y" if k == stages - 1 else f"j{k}"
        lines += [f"  wire m{k}, p{k}, q{k}, j{k};" if k < stages - 1 else f"  wire m{k}, p{k}, q{k};",
                  f"  sg13g2_inv_8 d{k} (.A({source}), .Y(m{k}));",
                  f"  sg13g2_inv_8 p{k}_inv (.A(m{k}), .Y(p{k}));",
                  f"  sg13g2_inv_8 q{k}_inv (.A(m{k}), .Y(q{k}));",
                  f"  sg13g2_nand2_1 j{k}_nand (.A(p{k}), .B(q{k}), .Y({target}));"]
    lines.append("endmodule")
    verilog = tmp_path / "derates_chain.v"
    verilog.write_text("\n".join(lines) + "\n")

    # every diamond doubles the count, and a path takes 3 cells per diamond
    graph = timing_graph(read_netlist(verilog, LIBERTY))
    assert graph.paths["d0"] == graph.paths[f"j{stages - 1}_nand"] == 2 ** stages
    assert graph.paths["p5_inv"] == 2 ** (stages - 1)
    assert set(graph.depth.values()) == {3 * stages}

    paths, complete = enumerate_paths(graph, 5)
    assert not complete
    assert len(paths) == 5


# ----------------------------------------------------------------------------
# Netlist faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("derates_absent.v",       ["derates_absent.v", "no such"]),
    ("derates_nocell.v",       ["derates_nocell.v", "u2", "sg13g2_nocell_1"]),
    ("derates_loop.v",         ["derates_loop.v", "loop", "u1", "u2"]),
    ("derates_undriven.v",     ["derates_undriven.v", "floating", "u1"]),
    ("derates_driven_twice.v", ["derates_driven_twice.v", "n1", "u1", "u2"]),
])
def test_netlist_faults_raise(name, words):
    with pytest.raises(NetlistError) as caught:
        netlist_of(name)
    for word in words:
        assert word in str(caught.value)


def test_dangling_cell_raises():
    netlist = netlist_of("derates_dangling.v")
    with pytest.raises(NetlistError, match="u2"):
        timing_graph(netlist)


def test_yosys_error_is_passed_on():
    with pytest.raises(NetlistError, match="derates_diamond.v.*nowhere"):
        netlist_of("derates_diamond.v", top="nowhere")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_placement_reads_every_instance(diamond):
    positions = read_placement(CASES / "derates_diamond.csv", diamond, DIE_UM)
    assert len(positions) == 7
    assert positions["u2"] == (12.5, 3.78)

    # corners of the die are on it
    assert positions["u1"] == (0.0, 0.0)
    assert positions["u7"] == DIE_UM


@pytest.mark.parametrize("name, words", [
    ("derates_missing_row.csv", ["derates_missing_row.csv", "u5"]),
    ("derates_off_right.csv",   ["derates_off_right.csv:5", "u4", "off the die"]),
    ("derates_off_bottom.csv",  ["derates_off_bottom.csv:4", "u3", "off the die"]),
    ("derates_unknown.csv",     ["derates_unknown.csv:8", "u8"]),
    ("derates_short_row.csv",   ["derates_short_row.csv:4", "columns"]),
    ("derates_not_finite.csv",  ["derates_not_finite.csv:6", "u5"]),
    ("derates_repeated.csv",    ["derates_repeated.csv:8", "u2", "line 3"]),
    ("derates_absent.csv",      ["derates_absent.csv"]),
])
def test_placement_faults_raise(diamond, name, words):
    with pytest.raises(PlacementError) as caught:
        read_placement(CASES / name, diamond, DIE_UM)
    for word in words:
        assert word in str(caught.value)
