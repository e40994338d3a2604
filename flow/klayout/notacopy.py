"""Not-a-copy check: no guardcell cell equals a kit cell of the same size.

For every cell of ours and every kit cell whose boundary has the same width and height, XOR the diff, poly and
met1 shapes (both moved to their boundary's lower-left corner, the kit cell in all four mirror orientations).
A cell equals a kit cell when all three XORs are empty. Writes one JSON report per cell of ours.

usage: $PYTHON_EXE flow/klayout/notacopy.py --ours A.gds [B.gds ...] --kit K.gds [...] --reports DIR
"""
import argparse
import json
import pathlib
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = (235, 4)
SIZE_TOL_UM = 0.005


def boundary_box(layout, cell):
    li = layout.find_layer(*BOUNDARY)
    if li is not None:
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox()
    return cell.bbox()


def shapes(layout, cell, box):
    """Layer regions of a cell in um-free integer nm, moved to the boundary origin."""
    out = {}
    scale = layout.dbu / 0.001  # to nanometres
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r = r.transformed(db.ICplxTrans(scale, 0, False, -box.left * scale, -box.bottom * scale))
        out[name] = r.merged()
    return out


def cells_of(path):
    layout = db.Layout()
    layout.read(str(path))
    for cell in layout.each_cell():
        if cell.is_empty() and cell.child_cells() == 0:
            continue
        box = boundary_box(layout, cell)
        if box.empty():
            continue
        w, h = box.width() * layout.dbu, box.height() * layout.dbu
        yield cell.name, w, h, layout, cell, box


def orientations(regs, w_nm, h_nm):
    """The kit cell's layers in the four mirror orientations that keep the boundary in place."""
    trans = [db.ICplxTrans(),
             db.ICplxTrans(1, 180, True, w_nm, 0),    # mirror about the vertical axis (x -> w - x)
             db.ICplxTrans(1, 0, True, 0, h_nm),      # mirror about the horizontal axis (y -> h - y)
             db.ICplxTrans(1, 180, False, w_nm, h_nm)]
    for t in trans:
        yield {k: r.transformed(t) for k, r in regs.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ours", nargs="+", required=True)
    ap.add_argument("--kit", nargs="+", required=True)
    ap.add_argument("--reports", required=True)
    ap.add_argument("--only", nargs="*", help="cell names of ours to check (default: every top cell)")
    a = ap.parse_args(argv)

    missing = [k for k in a.kit if not pathlib.Path(k).exists()]
    if missing:
        print(f"nokit: kit GDS not found: {' '.join(missing)}", file=sys.stderr)
        return 3

    kit = []
    for k in a.kit:
        for name, w, h, layout, cell, box in cells_of(k):
            kit.append((name, w, h, layout, cell, box, k))

    outdir = pathlib.Path(a.reports)
    outdir.mkdir(parents=True, exist_ok=True)
    failed = 0
    for o in a.ours:
        layout = db.Layout()
        layout.read(o)
        tops = [c for c in layout.top_cells()]
        for cell in tops:
            if a.only and cell.name not in a.only:
                continue
            box = boundary_box(layout, cell)
            w, h = box.width() * layout.dbu, box.height() * layout.dbu
            mine = shapes(layout, cell, box)
            same = [k for k in kit if abs(k[1] - w) <= SIZE_TOL_UM and abs(k[2] - h) <= SIZE_TOL_UM]
            equal, min_xor = [], None
            for (kname, kw, kh, kl, kc, kbox, kfile) in same:
                theirs = shapes(kl, kc, kbox)
                for variant in orientations(theirs, round(kw * 1000), round(kh * 1000)):
                    area = sum((mine[n] ^ variant[n]).area() for n in LAYERS) * 1e-6  # um^2
                    min_xor = area if min_xor is None else min(min_xor, area)
                    if area == 0:
                        equal.append(kname)
                        break
            rep = {"cell": cell.name, "step": "notacopy", "pass": not equal,
                   "figure": {"same_size_kit_cells": len(same),
                              "min_xor_um2": None if min_xor is None else round(min_xor, 4)},
                   "detail": ("equals " + ", ".join(equal)) if equal else
                             f"{len(same)} kit cells of size {w:.3f} x {h:.3f} um, none equal on diff, poly, met1"}
            short = cell.name.split("guardcell__")[-1]
            (outdir / f"{short}.json").write_text(json.dumps(rep, indent=1) + "\n")
            print(f"notacopy {cell.name}: {'FAIL ' + rep['detail'] if equal else 'pass'} "
                  f"(same size: {len(same)}, min XOR {rep['figure']['min_xor_um2']} um2)")
            failed += bool(equal)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
