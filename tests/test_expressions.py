import pytest

from idle_leakage_lib.expressions import Expression, ExpressionError, true_vectors


@pytest.mark.parametrize("text, ones", [
    ("!A&B&C", ["011"]),
    ("A B C", ["111"]),
    ("A*B'*C", ["101"]),
    ("!(A&B&C)", ["000", "001", "010", "011", "100", "101", "110"]),
    ("(A&B) | C", ["001", "011", "101", "110", "111"]),
    ("A+B C", ["011", "100", "101", "110", "111"]),
    ("A^B^C", ["001", "010", "100", "111"]),
    ("!A | !B&C", ["000", "001", "010", "011", "101"]),
    ("(A) (B)", ["110", "111"]),
    ("1", ["000", "001", "010", "011", "100", "101", "110", "111"]),
])
def test_liberty_expressions(text, ones):
    found = ["".join(str(v[p]) for p in "ABC") for v in true_vectors(text, ["A", "B", "C"])]
    assert found == ones


def test_and_binds_tighter_than_xor_and_xor_than_or():
    expression = Expression("A | B ^ C & D")
    assert expression({"A": 0, "B": 1, "C": 1, "D": 0})
    assert not expression({"A": 0, "B": 1, "C": 1, "D": 1})
    assert expression({"A": 1, "B": 1, "C": 1, "D": 1})


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | | B", "A % B", "A)"])
def test_garbled_expressions_fail(text):
    with pytest.raises(ExpressionError):
        Expression(text)


def test_a_name_that_is_no_input_fails():
    with pytest.raises(ExpressionError, match="names D"):
        true_vectors("A&D", ["A", "B"])
