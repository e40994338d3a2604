"""flow/worst.py on unequal inputs in both orders: a swap of min and max, or of first and last, fails here."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import worst  # noqa: E402

PAIRS = [(1.0, 2.0), (-0.3, -0.1), (0.0, 1e-12)]


@pytest.mark.parametrize("lo,hi", PAIRS)
def test_both_orders(lo, hi):
    for seq in ([lo, hi], [hi, lo]):
        assert worst.greatest(seq) == hi
        assert worst.least(seq) == lo
        assert worst.worst(seq, sense="max") == hi
        assert worst.worst(seq, sense="min") == lo


def test_key_and_item_returned():
    rows = [{"n": "a", "v": 3}, {"n": "b", "v": 7}]
    for seq in (rows, rows[::-1]):
        assert worst.greatest(seq, key=lambda r: r["v"])["n"] == "b"
        assert worst.least(seq, key=lambda r: r["v"])["n"] == "a"


def test_ties_keep_the_first():
    seq = [("x", 1), ("y", 1)]
    assert worst.greatest(seq, key=lambda r: r[1])[0] == "x"
    assert worst.least(seq, key=lambda r: r[1])[0] == "x"


@pytest.mark.parametrize("bad", [[], [1.0, None], [math.nan, 1.0], [1.0, math.nan]])
def test_fails_closed(bad):
    for f in (worst.greatest, worst.least):
        with pytest.raises(worst.WorstError, match="slack"):
            f(bad, what="slack")


def test_unknown_sense():
    with pytest.raises(worst.WorstError):
        worst.worst([1, 2], sense="mx")
