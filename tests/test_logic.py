import itertools

import numpy as np

import pytest

from ciwave import logic


def table(function, width):
    return {v: int(function(*v)) for v in itertools.product((0, 1), repeat=width)}


def test_functions_of_the_six_cells():
    assert logic.minimise(["A"], table(lambda a: not a, 1)) == "(!A)"
    assert logic.minimise(["A", "B", "C"], table(lambda a, b, c: not (a and b and c), 3)) == "(!A) | (!B) | (!C)"
    assert logic.minimise(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 and a2) or b1), 3)) \
        == "(!A1&!B1) | (!A2&!B1)"
    assert logic.minimise(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 or a2) and b1), 3)) \
        == "(!A1&!A2) | (!B1)"
    assert logic.minimise(["A0", "A1", "S"], table(lambda a0, a1, s: a1 if s else a0, 3)) == "(A0&!S) | (A1&S)"
    assert logic.minimise(["A"], table(lambda a: a, 1)) == "(A)"


def test_senses_and_side_states():
    arcs = logic.arcs(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 and a2) or b1), 3))
    assert arcs["A1"] == ("negative_unate", [(("A2", 1), ("B1", 0))])
    assert arcs["B1"][0] == "negative_unate" and len(arcs["B1"][1]) == 3

    mux = logic.arcs(["A0", "A1", "S"], table(lambda a0, a1, s: a1 if s else a0, 3))
    assert mux["S"] == ("non_unate", [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))])
    assert mux["A0"][0] == "positive_unate"

    assert logic.arcs(["A", "B"], table(lambda a, b: a, 2)) == {"A": ("positive_unate", [(("B", 0),), (("B", 1),)])}


class Result:
    def __init__(self, levels):
        self.arrays = {"truth.raw": {"out": levels}}


def test_output_between_the_rails_fails():
    with pytest.raises(logic.LogicError, match="not within 10% of a rail"):
        logic.read_truth_table(Result(np.array([1.8, 0.9])), ["A"], 1.8, "inv")
    with pytest.raises(logic.LogicError, match="operating points"):
        logic.read_truth_table(Result(np.array([1.8])), ["A"], 1.8, "inv")
    assert logic.read_truth_table(Result(np.array([1.75, 0.05])), ["A"], 1.8, "inv") == {(0,): 1, (1,): 0}
