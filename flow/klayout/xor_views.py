"""KLayout XOR of two GDS files of one cell, on every layer/datatype present in either (flattened).

    xor_views.py A.gds B.gds TOPCELL out.json

out.json: {"pass": bool, "xor_shapes": n, "layers": n, "shapes": [n_a, n_b], "detail": "..."}; pass = the XOR is
empty on every layer and something was compared: two layouts with no layer, or with no shape on either side, fail
(an empty XOR of nothing is no equivalence). Labels (texts) are compared too: same strings at the same places on the
same layers. A file KLayout cannot read, or without the top cell, stops the run (exit 1, no out.json).
"""
import json
import sys

import klayout.db as kdb


def load(path, top):
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on a missing or garbled file
        raise SystemExit(f"xor_views: cannot read {path}: {str(e).splitlines()[0] if str(e) else e}")
    cell = ly.cell(top)
    if cell is None:
        raise SystemExit(f"xor_views: no cell {top} in {path}")
    return ly, cell


def compare(la, ca, lb, cb):
    """The XOR of two loaded layouts (top cells ca, cb) on every layer of either: a result dict as out.json."""
    if abs(la.dbu - lb.dbu) > 1e-12:
        raise SystemExit(f"xor_views: database units differ ({la.dbu} vs {lb.dbu})")
    keys = sorted({(i.layer, i.datatype) for i in la.layer_infos()} | {(i.layer, i.datatype) for i in lb.layer_infos()})
    total, diffs, seen = 0, [], [0, 0]
    for (l, d) in keys:
        ia, ib = la.find_layer(l, d), lb.find_layer(l, d)
        ra = kdb.Region(ca.begin_shapes_rec(ia)) if ia is not None else kdb.Region()
        rb = kdb.Region(cb.begin_shapes_rec(ib)) if ib is not None else kdb.Region()
        x = (ra ^ rb)
        n = x.count()
        ta = sorted((t.string, t.x, t.y) for t in kdb.Texts(ca.begin_shapes_rec(ia)).each()) if ia is not None else []
        tb = sorted((t.string, t.x, t.y) for t in kdb.Texts(cb.begin_shapes_rec(ib)).each()) if ib is not None else []
        seen[0] += ra.count() + len(ta)
        seen[1] += rb.count() + len(tb)
        nt = len(set(ta) ^ set(tb))
        if n or nt:
            area = x.area() * la.dbu * la.dbu
            diffs.append(f"{l}/{d}: {n} XOR shapes ({area:.4f} um2), {nt} label differences")
        total += n + nt
    empty = [side for side, k in zip(("first", "second"), seen) if k == 0]
    if not keys:
        detail = "nothing compared: neither layout has a layer"
    elif empty:
        detail = f"nothing compared: no shape or label in the {' and the '.join(empty)} layout ({len(keys)} layers)"
    elif total == 0:
        detail = f"empty on all {len(keys)} layers"
    else:
        detail = "; ".join(diffs)
    return {"pass": total == 0 and bool(keys) and not empty, "xor_shapes": total, "layers": len(keys),
            "shapes": seen, "detail": detail}


def main():
    a_path, b_path, top, out = sys.argv[1:5]
    la, ca = load(a_path, top)
    lb, cb = load(b_path, top)
    res = compare(la, ca, lb, cb)
    with open(out, "w") as f:
        json.dump(res, f, indent=1)
    print(f"xor_views {top}: {res['detail']}")


if __name__ == "__main__":
    main()
