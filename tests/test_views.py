"""The two Rust views are one layout: Magic's GDS from the Rust .mag and from the Rust GDS XOR to nothing on every
layer (labels included), and the two extract to netlists Netgen matches."""
import pytest

from conftest import CELLS, DRAWN, report


@pytest.mark.parametrize("cell", CELLS)
def test_views_equal(cell):
    r = report("views", cell)
    assert r["pass"], r["detail"]
    assert r["figure"]["xor_shapes"] == 0
    assert r["figure"]["netgen"] in ("Circuits match uniquely.", "Ports match (no devices)")


@pytest.mark.parametrize("cell", DRAWN)
def test_arrangement_views_equal(cell):
    """The same for the cell between taps and the abutment array (.mag use/transform vs GDS references)."""
    r = report("viewsarr", cell)
    assert r["pass"], r["detail"]
    for arr in ("taps", "array"):
        assert r["figure"][f"{arr}_xor_shapes"] == 0
        assert r["figure"][f"{arr}_netgen"] == "Circuits match uniquely."
