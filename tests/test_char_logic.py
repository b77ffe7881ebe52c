# Cell functions and arc groups
import pytest

from ulox.char import logic
from ulox.char.logic import LogicError


def test_verilog_and_liberty_forms_agree():
    verilog = logic.parse("~(A & B) | C ^ 1'b0")
    liberty = logic.parse("!(A*B) + (C^0)")
    for state in logic.states(["A", "B", "C"]):
        assert logic.evaluate(verilog, state) == logic.evaluate(liberty, state)


def test_liberty_text_reads_back_the_same_function():
    expr = logic.parse("(A & ~B) | (~A & B)")
    again = logic.parse(logic.liberty_text(expr))
    for state in logic.states(["A", "B"]):
        assert logic.evaluate(expr, state) == logic.evaluate(again, state) == state["A"] ^ state["B"]


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B", "A $ B", "A)"])
def test_garbled_expression_fails(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_function_argument():
    output, expr = logic.function_argument("X=A^B")
    assert output == "X" and logic.names(expr) == {"A", "B"}
    for text in ("A^B", "2X=A", "X="):
        with pytest.raises(LogicError):
            logic.function_argument(text)


def test_verilog_functions_of_the_inverter():
    found = logic.verilog_functions("cells/ulox_inv_1/ulox_inv_1.v")
    assert list(found) == ["Y"]
    assert logic.liberty_text(found["Y"]) == "(!A)"


def test_inverter_has_one_negative_group_without_condition():
    groups = logic.arc_groups("Y", logic.parse("~A"), ["A"])
    assert [(g.related_pin, g.sense, g.when, g.sdf_cond) for g in groups] == [("A", "negative_unate", None, None)]


def test_xor2_has_a_group_per_side_state():
    groups = logic.arc_groups("X", logic.parse("A ^ B"), ["A", "B"])
    found = [(g.related_pin, g.sense, g.when, g.sdf_cond) for g in groups]
    assert found == [
        ("A", "positive_unate", "!B", "B == 1'b0"),
        ("A", "negative_unate", "B", "B == 1'b1"),
        ("B", "positive_unate", "!A", "A == 1'b0"),
        ("B", "negative_unate", "A", "A == 1'b1"),
    ]


def test_aoi21_b1_group_covers_three_states():
    groups = logic.arc_groups("Y", logic.parse("~((A1 & A2) | B1)"), ["A1", "A2", "B1"])
    b1 = [g for g in groups if g.related_pin == "B1"]
    assert len(b1) == 1 and b1[0].sense == "negative_unate"
    assert b1[0].states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert b1[0].when == "(!A1&!A2) | (!A1&A2) | (A1&!A2)"
    a1 = [g for g in groups if g.related_pin == "A1"]
    assert [g.when for g in a1] == ["A2&!B1"]


def test_function_reading_a_missing_input_fails():
    with pytest.raises(LogicError):
        logic.arc_groups("Y", logic.parse("A & C"), ["A", "B"])


def test_evaluate_without_a_level_fails():
    assert logic.evaluate(logic.parse("A & B"), {"A": 1, "B": 1}) == 1
    with pytest.raises(LogicError, match="no level for B"):
        logic.evaluate(logic.parse("A & B"), {"A": 1})
