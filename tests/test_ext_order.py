"""Extracted netlists are written with their parasitic capacitors in one order (flow/signoff.py canonical_caps), so
that a characterisation from any run's extraction gives the same Liberty: the build's netlists are in that order,
and a shuffled copy comes out the same, every other line untouched."""
import random
import sys

import pytest

from conftest import BUILD, DRAWN, ROOT

sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402


@pytest.mark.parametrize("cell", DRAWN)
def test_build_netlists_are_canonical(cell):
    name = signoff.load_cell(cell)["name"]
    for rc in signoff.rc_corners(signoff.load_spec()):
        p = BUILD / "ext" / rc / f"{name}.spice"
        assert p.is_file(), f"no {p.relative_to(ROOT)}: the extraction did not run"
        text = p.read_text()
        assert signoff.canonical_caps(text) == text, f"{p.relative_to(ROOT)}: capacitors not in the canonical order"


def test_shuffled_capacitors_come_out_the_same():
    text = "* x\n.subckt c A Y\nX0 Y A 0 0 n w=1 l=0.5\nC0 A Y 1f\nC1 A 0 2f\nC2 Y 0 0.5f\nC3 0 Y 3f\n.ends\n"
    lines = text.splitlines()
    caps = [ln for ln in lines if ln.startswith("C")]
    rng = random.Random(3)
    want = signoff.canonical_caps(text)
    for _ in range(10):
        rng.shuffle(caps)
        shuffled = [ln for ln in lines if not ln.startswith("C")]
        shuffled[3:3] = [f"C{k} {' '.join(c.split()[1:])}" for k, c in enumerate(caps)]
        got = signoff.canonical_caps("\n".join(shuffled) + "\n")
        assert got == want
    assert [ln for ln in want.splitlines() if not ln.startswith("C")] == [ln for ln in lines if not ln.startswith("C")]
    assert sorted(ln.split()[1:] for ln in want.splitlines() if ln.startswith("C")) == \
        sorted(ln.split()[1:] for ln in caps)
