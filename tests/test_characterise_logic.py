import pytest

from goguard.cells.catalogue import ROW_CELLS, Pin, RowCell
from goguard.characterise import logic


def cell(functions, inputs):
    pins = tuple(Pin(name, "INPUT") for name in inputs) + tuple(Pin(name, "OUTPUT") for name in functions)
    return RowCell("TEST", 1, pins + (Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")), functions)


@pytest.mark.parametrize("text, levels, wanted", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("(A|B)&!C", {"A": 0, "B": 1, "C": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A*B)+C", {"A": 1, "B": 1, "C": 0}, 0),
    ("1", {}, 1),
])
def test_evaluate(text, levels, wanted):
    assert logic.evaluate(logic.parse(text), levels) == wanted


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A % B", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_inverter_has_one_negative_arc():
    arcs = logic.arcs(ROW_CELLS["GR_INV_X1"])
    assert [(arc.pin, arc.output, arc.sense, arc.sides) for arc in arcs] == [("A", "Y", "negative_unate", ((),))]


def test_tie_and_tap_have_no_arcs():
    assert logic.arcs(ROW_CELLS["GR_TIEHL"]) == []
    assert logic.arcs(ROW_CELLS["GR_TAP"]) == []
    assert logic.constant("1") == 1 and logic.constant("0") == 0 and logic.constant("!A") is None


def test_side_states_open_the_path():
    arcs = {arc.pin: arc for arc in logic.arcs(cell({"Y": "!(A&B)"}, ["A", "B"]))}
    assert arcs["A"].sides == ((("B", 1),),)
    assert arcs["B"].sides == ((("A", 1),),)
    assert arcs["A"].sense == "negative_unate"

    both = {arc.pin: arc for arc in logic.arcs(cell({"Y": "A|B&C"}, ["A", "B", "C"]))}
    assert both["A"].sides == ((("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0)))
    assert both["A"].sense == "positive_unate"


def test_non_unate_arc_fails():
    with pytest.raises(logic.LogicError, match="non-unate"):
        logic.arcs(cell({"Y": "A^B"}, ["A", "B"]))


def test_input_that_moves_nothing_fails():
    with pytest.raises(logic.LogicError, match="no output follows B"):
        logic.arcs(cell({"Y": "!A"}, ["A", "B"]))


def test_function_of_unknown_pin_fails():
    with pytest.raises(logic.LogicError, match="names C"):
        logic.arcs(cell({"Y": "!C"}, ["A"]))


def test_states_and_when():
    states = logic.states(cell({"Y": "!(A&B)"}, ["A", "B"]))
    assert [logic.when(state) for state in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert logic.states(ROW_CELLS["GR_TIEHL"]) == [()]
