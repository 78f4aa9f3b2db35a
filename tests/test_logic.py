import dataclasses
import itertools

import pytest

from andorcheck import logic
from andorcheck.logic import Arc, LogicError

AOI = "!((A1&A2)|B1)"
INPUTS = ["A1", "A2", "B1"]

# A1 A2 B1 -> Y
AOI_TRUTH = {
    (0, 0, 0): 1,
    (0, 0, 1): 0,
    (0, 1, 0): 1,
    (0, 1, 1): 0,
    (1, 0, 0): 1,
    (1, 0, 1): 0,
    (1, 1, 0): 0,
    (1, 1, 1): 0,
}


def test_inverter():
    assert logic.FUNCTIONS["hv_inv"] == {"Y": "!A"}
    tree = logic.parse("!A")
    assert tree == ("not", ("pin", "A"))
    assert logic.evaluate(tree, {"A": 0}) == 1
    assert logic.evaluate(tree, {"A": 1}) == 0
    assert logic.verilog(tree) == "~A"
    assert logic.arcs(("Y", "!A"), ["A"]) == [Arc("Y", "A", "negative_unate", ((),))]


def test_tap_has_no_logic():
    assert logic.FUNCTIONS["hv_tap"] == {}


def test_and_or_invert_truth():
    tree = logic.parse(AOI)
    for values, expected in AOI_TRUTH.items():
        assert logic.evaluate(tree, dict(zip(INPUTS, values))) == expected, values


def test_and_or_invert_arcs():
    found = logic.arcs(("Y", AOI), INPUTS)
    assert found == [
        Arc("Y", "A1", "negative_unate", ((("A2", 1), ("B1", 0)),)),
        Arc("Y", "A2", "negative_unate", ((("A1", 1), ("B1", 0)),)),
        Arc("Y", "B1", "negative_unate", ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                          (("A1", 1), ("A2", 0)))),
    ]


def test_and_or_invert_side_states_from_truth():
    found = {arc.pin: arc for arc in logic.arcs(("Y", AOI), INPUTS)}
    for position, pin in enumerate(INPUTS):
        others = [name for name in INPUTS if name != pin]
        expected = []
        for values in itertools.product((0, 1), repeat=2):
            low = AOI_TRUTH[values[:position] + (0,) + values[position:]]
            high = AOI_TRUTH[values[:position] + (1,) + values[position:]]
            if low != high:
                assert high < low
                expected.append(tuple(zip(others, values)))
        assert found[pin].side_states == tuple(expected)


def test_positive_unate():
    assert logic.arcs(("Y", "A & B"), ["A", "B"]) == [
        Arc("Y", "A", "positive_unate", ((("B", 1),),)),
        Arc("Y", "B", "positive_unate", ((("A", 1),),)),
    ]


def test_unused_input_has_no_arc():
    assert logic.arcs(("Y", "!A"), ["A", "B"]) == [
        Arc("Y", "A", "negative_unate", ((("B", 0),), (("B", 1),))),
    ]


def test_precedence():
    assert logic.parse("A | B ^ C & D") == (
        "or", ("pin", "A"), ("xor", ("pin", "B"), ("and", ("pin", "C"), ("pin", "D"))))
    assert logic.parse("A & B ^ C | D") == (
        "or", ("xor", ("and", ("pin", "A"), ("pin", "B")), ("pin", "C")), ("pin", "D"))
    assert logic.parse("!A & B") == ("and", ("not", ("pin", "A")), ("pin", "B"))
    assert logic.parse("A ^ B ^ C") == (
        "xor", ("xor", ("pin", "A"), ("pin", "B")), ("pin", "C"))


def test_precedence_by_value():
    # | looser than ^: 1 | (1 ^ 1) is 1, (1 | 1) ^ 1 is 0
    assert logic.evaluate(logic.parse("A | B ^ C"), {"A": 1, "B": 1, "C": 1}) == 1
    # ^ looser than &: 1 ^ (1 & 0) is 1, (1 ^ 1) & 0 is 0
    assert logic.evaluate(logic.parse("A ^ B & C"), {"A": 1, "B": 1, "C": 0}) == 1
    assert logic.evaluate(logic.parse("(A | B) ^ C"), {"A": 1, "B": 1, "C": 1}) == 0


def test_constants():
    assert logic.parse("0") == ("const", 0)
    assert logic.parse("1") == ("const", 1)
    assert logic.evaluate(logic.parse("A & 1"), {"A": 1}) == 1
    assert logic.evaluate(logic.parse("A | 0"), {"A": 0}) == 0
    assert logic.evaluate(logic.parse("!0"), {}) == 1
    assert logic.pins(logic.parse("A & 1")) == {"A"}
    assert logic.verilog(logic.parse("A | 1")) == "(A | 1'b1)"
    assert logic.arcs(("Y", "1"), []) == []


def test_verilog():
    assert logic.verilog(logic.parse(AOI)) == "~((A1 & A2) | B1)"
    assert logic.verilog(logic.parse("A ^ !B")) == "(A ^ ~B)"
    assert logic.verilog(logic.parse("!!A")) == "~~A"


def test_whitespace():
    assert logic.parse("  ! ( A1 & A2 )  ") == logic.parse("!(A1&A2)")


@pytest.mark.parametrize("text", ["", "   "])
def test_empty(text):
    with pytest.raises(LogicError):
        logic.parse(text)


@pytest.mark.parametrize("text", ["A &", "& A", "(A", "A)", "()", "!", "A B", "A + B", "A & 2",
                                  "A && B", "A;"])
def test_garbled(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_pin_not_an_input():
    with pytest.raises(LogicError):
        logic.arcs(("Y", "!(A & B)"), ["A"])


def test_not_unate():
    with pytest.raises(LogicError):
        logic.arcs(("Y", "A ^ B"), ["A", "B"])


def test_garbled_function_in_arcs():
    with pytest.raises(LogicError):
        logic.arcs(("Y", "!(A"), ["A"])


def test_no_value_for_pin():
    with pytest.raises(LogicError):
        logic.evaluate(logic.parse("A & B"), {"A": 1})


# arcs and stages as fixed values

def test_arcs_cannot_change():
    found = logic.arcs(("Y", AOI), INPUTS)
    assert len(set(found + found)) == 3
    with pytest.raises(dataclasses.FrozenInstanceError):
        found[0].sense = "positive_unate"


def test_stages_cannot_change():
    stage = logic.CLOCKED["ierl_hv_buf"]
    assert {stage: 1}[logic.Stage("PC", "PCN", ("A", "A_N"), ("X", "X_N"))] == 1
    with pytest.raises(dataclasses.FrozenInstanceError):
        stage.clock = "PCN"
