"""The rule-table DRC's enclosure2 check (flow/klayout/rule_table_drc.py tests every polygon's boxes against the layer
at once) against its definition applied one polygon at a time, on fixed-seed random layouts with violations."""
import random
import sys

import klayout.db as db

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow" / "klayout"))
import rule_table_drc  # noqa: E402


def by_definition(a, b, d):
    """A polygon of b counts when its box is inside a but neither widened box (left-right, up-down by d) is."""
    def covered(box):
        return (db.Region(box) - a).is_empty()
    bad = 0
    for p in b.each():
        bb = p.bbox()
        lr = covered(db.Box(bb.left - d, bb.bottom, bb.right + d, bb.top))
        tb = covered(db.Box(bb.left, bb.bottom - d, bb.right, bb.top + d))
        bad += covered(bb) and not (lr or tb)
    return bad


def test_enclosure2_matches_its_definition():
    rng = random.Random(7)
    seen = 0
    for _ in range(400):
        a, b = db.Region(), db.Region()
        for _ in range(rng.randint(1, 4)):
            x, y, w, h = rng.randint(0, 60), rng.randint(0, 60), rng.randint(17, 40), rng.randint(17, 40)
            a.insert(db.Box(x, y, x + w, y + h))
            for _ in range(rng.randint(1, 3)):
                cx, cy = rng.randint(x - 2, x + w - 15), rng.randint(y - 2, y + h - 15)
                b.insert(db.Box(cx, cy, cx + 17, cy + 17))
        a.merge()
        b.merge()
        d = rng.choice([2, 4, 6])
        ch = rule_table_drc.Checker({"layers": {}}, db.Layout(), None)
        ch.layer = lambda n, a=a, b=b: a if n == "a" else b
        ch.um = int
        want = by_definition(a, b, d)
        assert ch.enclosure2({"a": "a", "b": "b", "value": d}) == want
        seen += want
    assert seen > 50  # the layouts hold violations, so the comparison means something
