# ============================================================================
# test_arcs.py : Liberty functions, arcs and timing sense
# ============================================================================

import itertools

import pytest

from derate.cells.arcs import Arc, Function, FunctionError, arcs_of, timing_sense


def truth_table(function):
    return {levels: function(**dict(zip(function.pins, levels)))
            for levels in itertools.product((0, 1), repeat=len(function.pins))}


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, pins, expected", [
    ("!(A*B)",          ["A", "B"],        lambda a, b: 1 - (a & b)),
    ("(A^B)",           ["A", "B"],        lambda a, b: a ^ b),
    ("(!S*A0)+(S*A1)",  ["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
    ("A'",              ["A"],             lambda a: 1 - a),
    ("A B",             ["A", "B"],        lambda a, b: a & b),
])
def test_function_truth_table(text, pins, expected):
    function = Function(text)

    assert function.pins == pins
    assert truth_table(function) == {levels: expected(*levels)
                                      for levels in itertools.product((0, 1), repeat=len(pins))}


@pytest.mark.parametrize("text", ["A*", "(A", "A#B", ""])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        Function(text)


# ----------------------------------------------------------------------------
# Arcs and sense
# ----------------------------------------------------------------------------

def test_mux_select_has_both_senses():
    arcs = arcs_of("sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", ("A0", "A1", "S"))
    select = {dict(arc.side)["A0"]: arc.sense for arc in arcs if arc.pin == "S"}

    assert select == {0: "positive_unate", 1: "negative_unate"}
    assert {arc.sense for arc in arcs if arc.pin != "S"} == {"positive_unate"}


def test_timing_sense_either_order():
    rising = Arc("sg13g2_xor2_1", "A", "X", (("B", 0),), "positive_unate")
    falling = Arc("sg13g2_xor2_1", "A", "X", (("B", 1),), "negative_unate")

    assert timing_sense([rising, falling]) == "non_unate"
    assert timing_sense([falling, rising]) == "non_unate"
    assert timing_sense([falling]) == "negative_unate"
    assert timing_sense([rising, rising]) == "positive_unate"


@pytest.mark.parametrize("cell, output, function, inputs, counts", [
    ("sg13g2_a21oi_1",  "Y", "!((A1*A2)+B1)",         ("A1", "A2", "B1"),             {"A1": 1, "A2": 1, "B1": 3}),
    ("sg13g2_xor2_1",   "X", "(A^B)",                 ("A", "B"),                     {"A": 2, "B": 2}),
    ("sg13g2_mux2_1",   "X", "(!S*A0)+(S*A1)",        ("A0", "A1", "S"),              {"A0": 2, "A1": 2, "S": 2}),
    ("sg13g2_a221oi_1", "Y", "!((A1*A2)+(B1*B2)+C1)", ("A1", "A2", "B1", "B2", "C1"), {"A1": 3, "A2": 3, "B1": 3,
                                                                                        "B2": 3, "C1": 9}),
])
def test_every_sensitising_side_state_is_an_arc(cell, output, function, inputs, counts):
    arcs = arcs_of(cell, output, function, inputs)
    reference = Function(function)

    assert {pin: sum(arc.pin == pin for arc in arcs) for pin in inputs} == counts
    for arc in arcs:
        side = dict(arc.side)
        low, high = reference(**side, **{arc.pin: 0}), reference(**side, **{arc.pin: 1})
        assert low != high
        assert arc.sense == ("positive_unate" if high else "negative_unate")
