import pytest

from vtt import logic
from vtt.logic import LogicError


def truth(node, names):
    return [node.evaluate(state) for state in logic.states(names)]


def test_the_mux_select():
    node = logic.parse("S ? A1 : A0")
    expected = [state["A1"] if state["S"] else state["A0"] for state in logic.states(["A0", "A1", "S"])]
    assert truth(node, ["A0", "A1", "S"]) == expected


@pytest.mark.parametrize("text, expected", [("!A", [True, False]), ("A", [False, True]), ("!!A", [False, True])])
def test_one_input(text, expected):
    assert truth(logic.parse(text), ["A"]) == expected


def test_precedence_of_and_over_xor_over_or():
    node = logic.parse("A | B ^ C & D")
    for state in logic.states(["A", "B", "C", "D"]):
        assert node.evaluate(state) == (state["A"] or (state["B"] != (state["C"] and state["D"])))


def test_liberty_and_verilog_forms_of_the_mux():
    node = logic.parse("S ? A1 : A0")
    assert node.liberty() == "(S&A1)|(!S&A0)"
    assert node.verilog() == "S ? A1 : A0"
    assert logic.parse("!(A & B)").liberty() == "!(A&B)"
    assert logic.parse("!(A & B)").verilog() == "~(A & B)"


def test_a_function_splits_at_its_output():
    output, node = logic.parse_function("X = S ? A1 : A0", ["A0", "A1", "S"], ["X"])
    assert output == "X" and node.names() == {"A0", "A1", "S"}


@pytest.mark.parametrize("text", ["", "A &", "S ? A1", "(A", "A B", "A + B", "& A"])
def test_garbled_expressions_fail(text):
    with pytest.raises(LogicError):
        logic.parse(text)


@pytest.mark.parametrize("text, match", [("Y = !B", "B is not an input"), ("Z = !A", "expected one of Y"),
                                         ("!A", "expected one of Y")])
def test_a_function_of_the_wrong_pins_fails(text, match):
    with pytest.raises(LogicError, match=match):
        logic.parse_function(text, ["A"], ["Y"])


def test_conditions_name_each_input():
    assert logic.condition({"A0": True, "A1": False}) == "A0&!A1"
    node = logic.parse(logic.condition({"A0": False, "A1": True}))
    assert truth(node, ["A0", "A1"]) == [False, True, False, False]
