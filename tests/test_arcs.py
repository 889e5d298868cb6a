# ------------------------------------------------------------------------------
# test_arcs.py  Liberty expressions, arc states and leakage vectors
# ------------------------------------------------------------------------------
import itertools

import pytest

from isowave.arcs import FALL, RISE, Expression, arc_states, leakage_vectors, slowest
from isowave.kit import ArcSpec, CellSpec, InputError


def cell(name, inputs, outputs, arcs=(), whens=()):
    return CellSpec(name=name, inputs=list(inputs), outputs=dict(outputs), arcs=list(arcs),
                    leakage_whens=list(whens), slews=[1e-11, 1e-10], loads=[1e-15, 1e-14])


def arc(output, related_pin, sense, when=None):
    return ArcSpec(output=output, related_pin=related_pin, when=when, sdf_cond=None,
                   timing_sense=sense, timing_type="combinational")


def table(text, pins):
    expression = Expression(text)
    return [expression(dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def edges(states):
    return sorted((state.input_edge, state.output_edge, state.side) for state in states)


INVERTER = cell("inv", ["A"], {"Y": "!(A)"}, [arc("Y", "A", "negative_unate")], ["A&!Y", "!A&Y"])
BUFFER = cell("buf", ["A"], {"X": "A"}, [arc("X", "A", "positive_unate")])
XNOR = cell("xnor", ["A", "B"], {"Y": "!(A^B)"})


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, truth", [
    ("A",         [0, 1, 0, 1, 0, 1, 0, 1]),
    ("!A",        [1, 0, 1, 0, 1, 0, 1, 0]),
    ("A'",        [1, 0, 1, 0, 1, 0, 1, 0]),
    ("A''",       [0, 1, 0, 1, 0, 1, 0, 1]),
    ("A&B",       [0, 0, 0, 1, 0, 0, 0, 1]),
    ("A*B",       [0, 0, 0, 1, 0, 0, 0, 1]),
    ("A B",       [0, 0, 0, 1, 0, 0, 0, 1]),
    ("A|B",       [0, 1, 1, 1, 0, 1, 1, 1]),
    ("A+B",       [0, 1, 1, 1, 0, 1, 1, 1]),
    ("A^B",       [0, 1, 1, 0, 0, 1, 1, 0]),
    ("!(A^B)",    [1, 0, 0, 1, 1, 0, 0, 1]),
    ("(A+B)'",    [1, 0, 0, 0, 1, 0, 0, 0]),
    ("A !B",      [0, 1, 0, 0, 0, 1, 0, 0]),
    ("A (B+C)",   [0, 0, 0, 1, 0, 1, 0, 1]),
    ("A&B|C",     [0, 0, 0, 1, 1, 1, 1, 1]),
    ("C|A&B",     [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A B ^ C",   [0, 0, 0, 1, 0, 1, 0, 0]),
    ("1",         [1, 1, 1, 1, 1, 1, 1, 1]),
    ("0",         [0, 0, 0, 0, 0, 0, 0, 0]),
    ("A&1",       [0, 1, 0, 1, 0, 1, 0, 1]),
    ("A|0",       [0, 1, 0, 1, 0, 1, 0, 1]),
    ("  A  &  B ", [0, 0, 0, 1, 0, 0, 0, 1]),
])
def test_expression_truth_table(text, truth):
    # Rows are C, B, A with A changing fastest.
    expression = Expression(text)
    found = [expression({"A": a, "B": b, "C": c}) for c, b, a in itertools.product((0, 1), repeat=3)]
    assert found == truth


def test_xor_binds_tighter_than_and():
    assert table("A B ^ C", ["A", "B", "C"]) == table("A&(B^C)", ["A", "B", "C"])
    assert table("A B ^ C", ["A", "B", "C"]) != table("(A&B)^C", ["A", "B", "C"])


def test_and_binds_tighter_than_or():
    assert table("A|B&C", ["A", "B", "C"]) == table("A|(B&C)", ["A", "B", "C"])
    assert table("A|B&C", ["A", "B", "C"]) != table("(A|B)&C", ["A", "B", "C"])


def test_expression_pins_in_order():
    assert Expression("!(B&A)|C&B").pins() == ["B", "A", "C"]
    assert Expression("1").pins() == []


def test_expression_needs_every_pin():
    with pytest.raises(InputError):
        Expression("A&B")({"A": 1})


@pytest.mark.parametrize("text", [
    "A &", "(A", "A)", "((A)", "", "   ", "!", "A |", "A ^", "A && B", "()", "A $ B", "&A", "A + + B",
])
def test_garbled_expression_raises(text):
    with pytest.raises(InputError):
        Expression(text)


# ------------------------------------------------------------------------------
# Arc states
# ------------------------------------------------------------------------------

def test_inverter_states():
    states = arc_states(INVERTER, INVERTER.arcs[0])
    assert edges(states) == [(FALL, RISE, ()), (RISE, FALL, ())]
    for state in states:
        assert state.output == "Y" and state.related_pin == "A"


def test_buffer_states():
    states = arc_states(BUFFER, BUFFER.arcs[0])
    assert edges(states) == [(FALL, FALL, ()), (RISE, RISE, ())]


def test_xnor_states_without_when():
    states = arc_states(XNOR, arc("Y", "A", "non_unate"))
    assert edges(states) == [
        (FALL, FALL, (("B", 1),)),
        (FALL, RISE, (("B", 0),)),
        (RISE, FALL, (("B", 0),)),
        (RISE, RISE, (("B", 1),)),
    ]


@pytest.mark.parametrize("when, side, senses", [
    ("B",  (("B", 1),), [(FALL, FALL), (RISE, RISE)]),
    ("!B", (("B", 0),), [(FALL, RISE), (RISE, FALL)]),
])
def test_xnor_states_with_when(when, side, senses):
    states = arc_states(XNOR, arc("Y", "A", "non_unate", when))
    assert edges(states) == [(input_edge, output_edge, side) for input_edge, output_edge in senses]


def test_xnor_states_on_second_input():
    states = arc_states(XNOR, arc("Y", "B", "non_unate", "A"))
    assert edges(states) == [(FALL, FALL, (("A", 1),)), (RISE, RISE, (("A", 1),))]


def test_unate_sense_filters_edges():
    positive = arc_states(XNOR, arc("Y", "A", "positive_unate"))
    negative = arc_states(XNOR, arc("Y", "A", "negative_unate"))
    assert edges(positive) == [(FALL, FALL, (("B", 1),)), (RISE, RISE, (("B", 1),))]
    assert edges(negative) == [(FALL, RISE, (("B", 0),)), (RISE, FALL, (("B", 0),))]


def test_start_and_end_levels():
    state = [s for s in arc_states(XNOR, arc("Y", "A", "non_unate", "B")) if s.input_edge == RISE][0]
    assert state.start_levels() == {"B": 1, "A": 0}
    assert state.end_levels() == {"B": 1, "A": 1}
    assert state.label() == "A:rise>Y:rise:B1"
    falling = [s for s in arc_states(INVERTER, INVERTER.arcs[0]) if s.input_edge == FALL][0]
    assert falling.start_levels() == {"A": 1}
    assert falling.end_levels() == {"A": 0}
    assert falling.label() == "A:fall>Y:rise:-"


def test_related_pin_not_an_input_raises():
    with pytest.raises(InputError):
        arc_states(INVERTER, arc("Y", "Y", "negative_unate"))


def test_sense_against_function_raises():
    with pytest.raises(InputError):
        arc_states(BUFFER, arc("X", "A", "negative_unate"))


def test_unreachable_when_raises():
    with pytest.raises(InputError):
        arc_states(XNOR, arc("Y", "A", "non_unate", "B&!B"))


def test_pin_without_effect_raises():
    and_only_a = cell("anda", ["A", "B"], {"Y": "A"})
    with pytest.raises(InputError):
        arc_states(and_only_a, arc("Y", "B", "positive_unate"))


def test_garbled_when_raises():
    with pytest.raises(InputError):
        arc_states(XNOR, arc("Y", "A", "non_unate", "(B"))


# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

def test_slowest_picks_larger_in_both_orders():
    assert slowest([(1.0e-11, "low"), (2.0e-11, "high")]) == (2.0e-11, "high")
    assert slowest([(2.0e-11, "high"), (1.0e-11, "low")]) == (2.0e-11, "high")


def test_slowest_picks_larger_when_values_barely_differ():
    assert slowest([(1.0e-11, "low"), (1.0e-11 * (1 + 1e-12), "high")])[1] == "high"
    assert slowest([(1.0e-11 * (1 + 1e-12), "high"), (1.0e-11, "low")])[1] == "high"


def test_slowest_of_three_from_a_generator():
    values = [(3.0, "a"), (5.0, "b"), (4.0, "c")]
    assert slowest(candidate for candidate in values)[1] == "b"
    assert slowest(reversed(values))[1] == "b"


def test_slowest_of_one():
    assert slowest([(1.0, "only")]) == (1.0, "only")


def test_slowest_of_nothing_raises():
    with pytest.raises(ValueError):
        slowest([])


# ------------------------------------------------------------------------------
# Leakage vectors
# ------------------------------------------------------------------------------

def test_inverter_leakage_vectors():
    assert leakage_vectors(INVERTER, "A&!Y") == [{"A": 1}]
    assert leakage_vectors(INVERTER, "!A&Y") == [{"A": 0}]


def test_xnor_leakage_vectors():
    assert leakage_vectors(XNOR, "Y") == [{"A": 0, "B": 0}, {"A": 1, "B": 1}]
    assert leakage_vectors(XNOR, "A&!B") == [{"A": 1, "B": 0}]


def test_unreachable_leakage_when_raises():
    with pytest.raises(InputError):
        leakage_vectors(INVERTER, "A&Y")


def test_garbled_leakage_when_raises():
    with pytest.raises(InputError):
        leakage_vectors(INVERTER, "A&")


def test_leakage_when_on_unknown_pin_raises():
    with pytest.raises(InputError):
        leakage_vectors(INVERTER, "Z")
