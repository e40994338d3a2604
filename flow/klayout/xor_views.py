"""KLayout XOR of two GDS files of one cell, on every layer/datatype present in either (flattened).

    xor_views.py A.gds B.gds TOPCELL out.json

out.json: {"pass": bool, "xor_shapes": n, "layers": n, "detail": "..."}; pass = the XOR is empty on every layer.
Labels (texts) are compared too: same strings at the same places on the same layers.
"""
import json
import sys

import klayout.db as kdb


def load(path, top):
    ly = kdb.Layout()
    ly.read(path)
    cell = ly.cell(top)
    if cell is None:
        raise SystemExit(f"xor_views: no cell {top} in {path}")
    return ly, cell


def main():
    a_path, b_path, top, out = sys.argv[1:5]
    la, ca = load(a_path, top)
    lb, cb = load(b_path, top)
    if abs(la.dbu - lb.dbu) > 1e-12:
        raise SystemExit(f"xor_views: database units differ ({la.dbu} vs {lb.dbu})")
    keys = sorted({(i.layer, i.datatype) for i in la.layer_infos()} | {(i.layer, i.datatype) for i in lb.layer_infos()})
    total, diffs = 0, []
    for (l, d) in keys:
        ia, ib = la.find_layer(l, d), lb.find_layer(l, d)
        ra = kdb.Region(ca.begin_shapes_rec(ia)) if ia is not None else kdb.Region()
        rb = kdb.Region(cb.begin_shapes_rec(ib)) if ib is not None else kdb.Region()
        x = (ra ^ rb)
        n = x.count()
        ta = sorted((t.string, t.x, t.y) for t in kdb.Texts(ca.begin_shapes_rec(ia)).each()) if ia is not None else []
        tb = sorted((t.string, t.x, t.y) for t in kdb.Texts(cb.begin_shapes_rec(ib)).each()) if ib is not None else []
        nt = len(set(ta) ^ set(tb))
        if n or nt:
            area = x.area() * la.dbu * la.dbu
            diffs.append(f"{l}/{d}: {n} XOR shapes ({area:.4f} um2), {nt} label differences")
        total += n + nt
    res = {"pass": total == 0, "xor_shapes": total, "layers": len(keys),
           "detail": (f"empty on all {len(keys)} layers" if total == 0 else "; ".join(diffs))}
    with open(out, "w") as f:
        json.dump(res, f, indent=1)
    print(f"xor_views {top}: {res['detail']}")


if __name__ == "__main__":
    main()
