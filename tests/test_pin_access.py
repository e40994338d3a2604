"""Signal pins a router can reach (docs/row.md, Pins), on every drawn cell (cells/*/cell.toml kind = "logic" or
"sequential"), read from the cell's GDS: each input and output has one pin shape (met1, pin datatype) holding its
label, centred on a met2 track x (a site centre) and on a signal met1 track (row.pins.tracks), large enough for a
via1 with its met1 enclosures (via.1a + 2 x via.5a across the long side, via.1a + 2 x via.4a across the short one),
inside the met1 of its net; no two pins share a met2 track. Must-fail: a copy with one pin moved one grid step in x,
one in y, shrunk by a grid step at both ends in x or in y, or moved onto another pin's site fails."""

import pytest

from conftest import BUILD, DRAWN, INTENTS, load_rules

RULES = load_rules()
DBU = RULES["meta"]["dbu_um"]
GRID = round(RULES["meta"]["grid_um"] / DBU)


def nm(um):
    return round(um / DBU)


def layer(name, kind):
    return tuple(RULES["layers"][name][kind])


def pins_of(gds, name, cell):
    """{pin: (the pin shapes holding its label, met1 region of its net)} of a cell's signal pins."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    assert top is not None, f"{gds}: no cell {name}"
    pl = RULES["row"]["pins"]["layer"]
    pin_li, lab_li, drw_li = (ly.find_layer(*layer(pl, k)) for k in ("pin", "label", "gds"))
    assert None not in (pin_li, lab_li, drw_li), f"{gds}: no {pl} pin, label or drawing layer"
    shapes = [s.box for s in top.shapes(pin_li).each() if s.is_box()]
    labels = {s.text.string: (s.text.x, s.text.y) for s in top.shapes(lab_li).each() if s.is_text()}
    metal = db.Region(top.shapes(drw_li)).merged()
    out = {}
    for p in INTENTS[cell]["inputs"] + INTENTS[cell]["outputs"]:
        assert p in labels, f"{name}: no {pl} label {p}"
        x, y = labels[p]
        hits = [b for b in shapes if b.contains(db.Point(x, y))]
        out[p] = (hits, metal.interacting(db.Region(hits[0])) if hits else db.Region())
    return out


def check(pins):
    """The problems with a cell's signal pins (empty: a router reaches every pin with a via1 from its own met2 track)."""
    import klayout.db as db
    bad = []
    t1, t2 = (RULES["row"]["tracks"][k] for k in ("met1", "met2"))
    k0, k1 = RULES["row"]["pins"]["tracks"]
    ys = {nm(t1["offset"] + k * t1["pitch"]) for k in range(k0, k1 + 1)}
    r = {k: nm(RULES["rules"][k]["value"]) for k in ("via1_size", "met1_encl_via1", "met1_encl_via1_2")}
    long_, short = r["via1_size"] + 2 * r["met1_encl_via1_2"], r["via1_size"] + 2 * r["met1_encl_via1"]
    sites = {}
    for p, (hits, net) in pins.items():
        if len(hits) != 1:
            bad.append(f"{p}: {len(hits)} pin shapes hold its label")
            continue
        b = hits[0]
        cx2, cy2 = b.left + b.right, b.bottom + b.top
        k = (cx2 / 2 - nm(t2["offset"])) / nm(t2["pitch"])
        if cx2 % 2 or abs(k - round(k)) > 1e-9:
            bad.append(f"{p}: centre x {cx2 / 2 * DBU:.4f} um is no met2 track (site centre)")
        else:
            sites.setdefault(round(k), []).append(p)
        if cy2 % 2 or cy2 // 2 not in ys:
            bad.append(f"{p}: centre y {cy2 / 2 * DBU:.4f} um is no signal met1 track t{k0}..t{k1}")
        w, h = sorted((b.width(), b.height()), reverse=True)
        if w < long_ or h < short:
            bad.append(f"{p}: {b.width() * DBU:.3f} x {b.height() * DBU:.3f} um holds no via1 with its met1 "
                       f"enclosures ({long_ * DBU:.3f} x {short * DBU:.3f} um)")
        if not (db.Region(b) - net).is_empty():
            bad.append(f"{p}: the pin shape is not inside its net's met1")
    bad += [f"pins {', '.join(v)} share met2 track {k}" for k, v in sites.items() if len(v) > 1]
    return bad


def gds(cell):
    p = BUILD / "cells" / cell / f"{INTENTS[cell]['name']}.gds"
    assert p.is_file(), f"no {p}: run `make cells`"
    return p


@pytest.mark.parametrize("cell", DRAWN)
def test_signal_pins_reachable(cell):
    pins = pins_of(gds(cell), INTENTS[cell]["name"], cell)
    assert pins, f"{cell}: no signal pins"
    assert check(pins) == []


def moved(cell, how, tmp_path):
    """A copy of the cell's GDS with its first input's pin shape, label and met1 under it changed."""
    import klayout.db as db
    name = INTENTS[cell]["name"]
    ly = db.Layout()
    ly.read(str(gds(cell)))
    top = ly.cell(name)
    pl = RULES["row"]["pins"]["layer"]
    p = INTENTS[cell]["inputs"][0]
    pins = pins_of(gds(cell), name, cell)
    b = pins[p][0][0]
    if how == "x":
        t = db.Trans(GRID, 0)
    elif how == "y":
        t = db.Trans(0, GRID)
    elif how == "other_site":
        o = next(v[0][0] for q, v in pins.items() if q != p)
        t = db.Trans((o.left + o.right) // 2 - (b.left + b.right) // 2, 0)
    for kind in ("pin", "gds", "label"):
        sh = top.shapes(ly.find_layer(*layer(pl, kind)))
        for s in list(sh.each()):
            if s.is_text() and s.text.string == p:
                if not how.startswith("shrink"):
                    s.transform(t)
            elif s.is_box() and s.box == b:
                if how.startswith("shrink"):
                    s.box = b.enlarged(-GRID, 0) if how == "shrink_x" else b.enlarged(0, -GRID)
                else:
                    s.box = b.transformed(t)
    # keep the moved pin on metal of its net (the metal moves with it): only the place is wrong
    if not how.startswith("shrink"):
        top.shapes(ly.find_layer(*layer(pl, "gds"))).insert(b.transformed(t))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return pins_of(out, name, cell)


@pytest.mark.parametrize("how", ["x", "y", "shrink_x", "shrink_y", "other_site"])
@pytest.mark.parametrize("cell", DRAWN)
def test_damaged_pin_fails(cell, how, tmp_path):
    if how == "other_site" and len(INTENTS[cell]["inputs"]) + len(INTENTS[cell]["outputs"]) < 2:
        pytest.fail(f"{cell}: one signal pin, no other site to move it onto")
    bad = check(moved(cell, how, tmp_path))
    assert bad, f"{cell}: first input's pin {how} passed"
