"""The must-fail copies of a kit cell for the not-a-copy check (tests only; written to a test's tmp_path, never
committed): the kit's GDS cell renamed to a guardcell name with a prBoundary on its LEF box, optionally padded with
empty sites, mirrored, or with one shape moved.

    renamed(kit_gds, kit_lef, name, out, pad_left_sites=0, pad_right_sites=0, site_um=0.48, mirror=False,
            move=None)
        move = (layer, datatype, dx_nm): the largest shape of that layer that lies inside the box moves by dx_nm
"""
import pathlib
import re

import klayout.db as db

PR_BOUNDARY = (235, 4)


def lef_box(kit_lef, macro):
    """(x0, y0, w, h) um of a MACRO from its LEF (box lower-left at -ORIGIN)."""
    text = pathlib.Path(kit_lef).read_text()
    body = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    ox, oy = (float(v) for v in re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body.group(1), re.M).groups())
    w, h = (float(v) for v in re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body.group(1), re.M).groups())
    return -ox, -oy, w, h


def movable(layout, cell, layer, datatype, box):
    """The largest shape of a layer lying wholly inside the box (not a rail that reaches the box's edge)."""
    li = layout.layer(layer, datatype)
    inside = [s for s in cell.shapes(li).each() if box.contains(s.bbox().p1) and box.contains(s.bbox().p2)
              and s.bbox().left > box.left and s.bbox().right < box.right]
    if not inside:
        raise ValueError(f"kit_renamed: no shape on {layer}/{datatype} inside the box of {cell.name}")
    return max(inside, key=lambda s: (s.polygon.area(), s.bbox().left, s.bbox().bottom))


def renamed(kit_gds, kit_lef, name, out, pad_left_sites=0, pad_right_sites=0, site_um=0.48, mirror=False,
            move=None):
    layout = db.Layout()
    layout.read(str(kit_gds))
    top = layout.top_cell()
    x0, y0, w, h = lef_box(kit_lef, top.name)
    dbu = layout.dbu
    box = db.Box(round(x0 / dbu), round(y0 / dbu), round((x0 + w) / dbu), round((y0 + h) / dbu))
    if move is not None:
        layer, datatype, dx = move
        s = movable(layout, top, layer, datatype, box)
        s.transform(db.Trans(round(dx * 0.001 / dbu), 0))
    if mirror:  # left-right about the box's centre
        top.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
    top.name = name
    pad = round(site_um / dbu)
    boundary = db.Box(box.left - pad_left_sites * pad, box.bottom, box.right + pad_right_sites * pad, box.top)
    # the padding sites carry the rails on, as a padded copy would (met1 and li1 across the new sites)
    for layer in ((68, 20), (67, 20)):
        li = layout.layer(*layer)
        rails = [s.bbox() for s in top.shapes(li).each() if s.bbox().left <= box.left and s.bbox().right >= box.right]
        for b in rails:
            top.shapes(li).insert(db.Box(boundary.left, b.bottom, boundary.right, b.top))
    top.shapes(layout.layer(*PR_BOUNDARY)).insert(boundary)
    layout.write(str(out))
    return pathlib.Path(out)
