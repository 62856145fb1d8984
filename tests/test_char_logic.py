import pytest

from rift.char import logic


def test_inverter_has_one_negative_arc():
    arcs = logic.arcs({"Y": "!A"}, ["A"])
    assert len(arcs) == 1
    assert (arcs[0].related, arcs[0].output, arcs[0].sense, arcs[0].sides) == ("A", "Y", "negative_unate", [{}])


def test_nor_switches_only_with_the_other_input_low():
    arcs = {arc.related: arc for arc in logic.arcs({"Y": "!(A | B)"}, ["A", "B"])}
    assert arcs["A"].sides == [{"B": 0}]
    assert arcs["B"].sides == [{"A": 0}]
    assert arcs["A"].sense == "negative_unate"


def test_xor_is_non_unate_with_two_side_states():
    arcs = logic.arcs({"X": "A ^ B"}, ["A", "B"])
    assert {arc.sense for arc in arcs} == {"non_unate"}
    assert arcs[0].sides == [{"B": 0}, {"B": 1}]


def test_exclusive_or_binds_tighter_than_and():
    tree = logic.parse("A & B ^ C")
    assert logic.value(tree, {"A": 0, "B": 0, "C": 1}) == 0
    assert logic.value(tree, {"A": 1, "B": 0, "C": 1}) == 1


def test_and_binds_tighter_than_or_and_constants_hold():
    tree = logic.parse("A | B & !C & 1")
    assert logic.value(tree, {"A": 0, "B": 1, "C": 1}) == 0
    assert logic.value(tree, {"A": 0, "B": 1, "C": 0}) == 1
    assert logic.names(tree) == {"A", "B", "C"}


def test_when_names_each_input():
    assert logic.when({"A": 0, "B": 1}) == "!A&B"


@pytest.mark.parametrize("text", ["", "A +", "(A", "A B", "A & ", "!(A))", "A * B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError, match="function"):
        logic.parse(text)


def test_function_of_an_unknown_input_fails():
    with pytest.raises(logic.FunctionError, match="names B"):
        logic.arcs({"Y": "!B"}, ["A"])


def test_split_gives_the_xor_one_arc_for_each_side_state():
    arcs = [(arc.related, arc.sense, arc.sides, arc.when) for arc in logic.arcs({"X": "A ^ B"}, ["A", "B"], split=True)]
    assert arcs == [("A", "positive_unate", [{"B": 0}], "!B"), ("A", "negative_unate", [{"B": 1}], "B"),
                    ("B", "positive_unate", [{"A": 0}], "!A"), ("B", "negative_unate", [{"A": 1}], "A")]


def test_split_keeps_a_unate_arc_whole():
    arcs = logic.arcs({"Y": "!(A & (B | C))"}, ["A", "B", "C"], split=True)
    first = arcs[0]
    assert (first.related, first.sense, first.when) == ("A", "negative_unate", None)
    assert first.sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


def test_split_of_three_inputs_names_every_side_input():
    arcs = [arc for arc in logic.arcs({"X": "A ^ (B & C)"}, ["A", "B", "C"], split=True) if arc.related == "A"]
    assert [(arc.sense, arc.when) for arc in arcs] == [("positive_unate", "!B&!C"), ("positive_unate", "!B&C"),
                                                      ("positive_unate", "B&!C"), ("negative_unate", "B&C")]
