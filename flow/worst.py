"""The one way flow/ and tests/ take a worst, least or greatest value that is judged, reported or written.

    greatest(items, key=None, what="...")  the item whose key is greatest (the first of equal ones)
    least(items, key=None, what="...")     the item whose key is least (the first of equal ones)
    worst(items, key, sense, what="...")   greatest for sense "max" (a delay, a deviation), least for "min" (a slack)

Fails closed: no items, a key that is None or NaN, or an unknown sense raises WorstError naming `what`; there is
no worst of nothing, and a value that could not be measured is never taken as the best or the worst.
Each is tested on unequal inputs in both orders (tests/test_worst.py).
"""
import math


class WorstError(ValueError):
    pass


def _keyed(items, key, what):
    items = list(items)
    if not items:
        raise WorstError(f"{what}: no values to take the worst of")
    out = []
    for i in items:
        k = i if key is None else key(i)
        if k is None or (isinstance(k, float) and math.isnan(k)):
            raise WorstError(f"{what}: a value is missing or NaN ({i!r})")
        out.append((k, i))
    return out


def greatest(items, key=None, what="greatest"):
    best = None
    for k, i in _keyed(items, key, what):
        if best is None or k > best[0]:
            best = (k, i)
    return best[1]


def least(items, key=None, what="least"):
    best = None
    for k, i in _keyed(items, key, what):
        if best is None or k < best[0]:
            best = (k, i)
    return best[1]


def worst(items, key=None, sense="max", what="worst"):
    if sense == "max":
        return greatest(items, key, what)
    if sense == "min":
        return least(items, key, what)
    raise WorstError(f"{what}: sense must be 'max' or 'min', not {sense!r}")
