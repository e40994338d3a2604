"""Every port the LEF gives a cell is backed in the cell's GDS: for each PIN and each LAYER of its PORT (Magic's LEF
lists the wells a tap ties, too), a pin shape on that layer's pin datatype and a text of the pin's name on its label
datatype, the text inside a pin shape; and every text of every cell's GDS sits on the manufacturing grid (Magic
rescales the whole layout on `gds read` otherwise)."""
import re

import pytest

from conftest import BUILD, CELLS, INTENTS, ROOT, load_rules

RULES = load_rules()
GRID = round(RULES["meta"]["grid_um"] / RULES["meta"]["dbu_um"])


def lef_ports(text, name):
    """{pin: set(LEF layers of its PORT)} of one macro."""
    m = re.search(r"^MACRO %s\b(.*?)^END %s\b" % (re.escape(name), re.escape(name)), text, re.S | re.M)
    assert m, f"no MACRO {name}"
    out = {}
    for pin, body in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", m.group(1), re.S | re.M):
        port = body[body.index("PORT"):]
        out[pin] = set(re.findall(r"LAYER (\S+) ;", port))
    return out


def gds_of(cell):
    import klayout.db as db
    name = INTENTS[cell]["name"]
    ly = db.Layout()
    p = BUILD / "cells" / cell / f"{name}.gds"
    assert p.exists(), f"{p} missing (run `make cells`)"
    ly.read(str(p))
    return ly, ly.cell(name)


@pytest.mark.parametrize("cell", CELLS)
def test_every_lef_port_has_pin_shape_and_label(cell):
    import klayout.db as db
    name = INTENTS[cell]["name"]
    lef = BUILD / "lef" / f"{name}.lef"
    assert lef.exists(), f"{lef} missing (run `make lef`)"
    ports = lef_ports(lef.read_text(), name)
    assert ports, f"{name}: no pins in its LEF"
    ly, top = gds_of(cell)
    for pin, lef_layers in ports.items():
        for lay in lef_layers:
            spec = RULES["layers"].get(lay)
            assert spec and "pin" in spec and "label" in spec, f"{name} {pin}: LEF layer {lay} has no pin/label datatype"
            shapes = db.Region(top.shapes(ly.layer(*spec["pin"])))
            texts = [s.text for s in top.shapes(ly.layer(*spec["label"])).each() if s.is_text() and s.text.string == pin]
            assert texts, f"{name}: LEF port {pin} on {lay} has no label {pin} on {tuple(spec['label'])}"
            assert any(not shapes.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).is_empty()
                       for t in texts), f"{name}: label {pin} on {lay} is on no pin shape {tuple(spec['pin'])}"


@pytest.mark.parametrize("cell", CELLS)
def test_labels_on_grid(cell):
    ly, top = gds_of(cell)
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                assert s.text.x % GRID == 0 and s.text.y % GRID == 0, \
                    f"{cell}: label {s.text.string} at ({s.text.x}, {s.text.y}) nm is off the {GRID} nm grid"
