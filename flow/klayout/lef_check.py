"""LEF check: every PIN RECT of a cell's LEF lies on drawn metal of the same net in the layout (GDS), and every pin
is on the row's pin layer (a supply pin may also name the well it biases: VPB/VNB, a tap cell's VPWR/VGND).

    lef_check.py --lef X.lef --gds X.gds --cell NAME [--rules tech/rules.toml] --out result.json

"On metal of the same net": the RECT is covered by the layer's drawn shapes, and the net of those shapes (KLayout
connectivity through the kit's contact stack) carries a label whose string is the pin name, and no other pin's label.
Fails closed (exit 1, message on stderr, no result): no MACRO of the cell, a MACRO without PIN, a RECT it cannot read,
no cell in the GDS. --pins A,B,... (the cell's pins from its intent) adds a problem for each one the LEF lacks.
"""
import argparse
import json
import pathlib
import re
import sys
import tomllib

import klayout.db as kdb

# Kit GDS layer numbers (SKY130): drawing, pin, label. Used when tech/rules.toml does not give them.
KIT_LAYERS = {
    "li1": {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "met1": {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "met2": {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "nwell": {"drawing": (64, 20), "pin": (64, 16), "label": (64, 5)},
    "pwell": {"drawing": (64, 44), "pin": (122, 16), "label": (64, 59)},
}


def pair(v):
    if isinstance(v, (list, tuple)) and len(v) == 2 and all(isinstance(x, int) for x in v):
        return tuple(v)
    return None


def layer_map(rules_path):
    """Layer name -> {drawing, pin, label} GDS pairs, from the rule table when it has them, else the kit's numbers."""
    m = {k: dict(v) for k, v in KIT_LAYERS.items()}
    pin_layer = "met1"
    p = pathlib.Path(rules_path) if rules_path else None
    if p and p.exists():
        with open(p, "rb") as f:
            rules = tomllib.load(f)
        for name, spec in (rules.get("layers") or {}).items():
            if not isinstance(spec, dict):
                continue
            ent = m.setdefault(name, {})
            for k in ("drawing", "pin", "label"):
                for key in (k, f"gds_{k}", k + "_gds"):
                    if pair(spec.get(key)):
                        ent[k] = pair(spec[key])
            if pair(spec.get("gds")):
                ent["drawing"] = pair(spec["gds"])
        row = rules.get("row") or {}
        for key in ("pin_layer", "pins_layer"):
            if isinstance(row.get(key), str):
                pin_layer = row[key]
        if isinstance(row.get("pins"), dict) and isinstance(row["pins"].get("layer"), str):
            pin_layer = row["pins"]["layer"]
    return m, pin_layer


def parse_lef(text, cell):
    """{pin: [(layer, (x1, y1, x2, y2)), ...]} of MACRO cell."""
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\b(.*?)^END\s+{re.escape(cell)}\b", text, re.M | re.S)
    if not m:
        raise SystemExit(f"lef_check: no MACRO {cell} in the LEF")
    pins = {}
    for blk in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", m.group(1), re.M | re.S):
        name, body = blk.group(1), blk.group(2)
        rects, layer = [], None
        tok = body.replace(";", " ; ").split()
        for i, t in enumerate(tok):
            if t == "LAYER":
                layer = tok[i + 1]
            elif t == "RECT":
                nums = [x for x in tok[i + 1:i + 7] if x != ";"]
                if nums and nums[0] == "MASK":
                    nums = nums[2:]
                try:
                    rect = tuple(float(x) for x in nums[:4])
                except ValueError:
                    rect = ()
                if len(rect) != 4 or layer is None:
                    raise SystemExit(f"lef_check: MACRO {cell} PIN {name}: cannot read RECT {' '.join(tok[i + 1:i + 6])}"
                                     + ("" if layer else " (no LAYER before it)"))
                rects.append((layer, rect))
            elif t == "POLYGON":
                rects.append((layer, "polygon"))
        pins[name] = rects
    if not pins:
        raise SystemExit(f"lef_check: MACRO {cell} has no PIN")
    return pins


def connectivity(ly, top, lmap):
    """KLayout netlist of the cell's conductors (no devices: source/drain diffusion is diff outside the gates), nets
    named by the labels on met1, li1, nwell and the p-well (as Magic connects them: well - tap - licon - li1 - mcon
    - met1, poly - licon - li1). The p-well is the cell's area outside the N-well (Magic writes no p-well layer)."""
    # the p-well as a real layer of the layout (before the netlist extractor takes its shapes)
    ent = lmap.get("nwell") or {}
    i_nw = ly.find_layer(*ent["drawing"]) if ent.get("drawing") else None
    nw_flat = kdb.Region(top.begin_shapes_rec(i_nw)) if i_nw is not None else kdb.Region()
    i_pw = ly.layer()
    top.shapes(i_pw).insert(kdb.Region(top.bbox()) - nw_flat)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    def poly_layer(name):
        ent = lmap.get(name) or {}
        pv = ent.get("drawing")
        i = ly.find_layer(*pv) if pv else None
        return l2n.make_polygon_layer(i) if i is not None else l2n.make_polygon_layer(ly.layer())

    def text_layer(name, kind):
        ent = lmap.get(name) or {}
        pv = ent.get(kind)
        i = ly.find_layer(*pv) if pv else None
        return l2n.make_text_layer(i) if i is not None else None

    nwell, diff, tap, poly = (poly_layer(n) for n in ("nwell", "diff", "tap", "poly"))
    licon, li1, mcon, met1 = (poly_layer(n) for n in ("licon1", "li1", "mcon", "met1"))
    pwell = l2n.make_polygon_layer(i_pw)
    sd = diff - poly
    ntap, ptap = tap & nwell, tap - nwell
    for a, b in ((nwell, ntap), (pwell, ptap), (ntap, licon), (ptap, licon), (sd, licon), (poly, licon),
                 (licon, li1), (li1, mcon), (mcon, met1)):
        l2n.connect(a, b)
    for c in (nwell, pwell, sd, poly, li1, met1, licon, mcon, ntap, ptap):
        l2n.connect(c)
    for cond, name in ((met1, "met1"), (li1, "li1"), (nwell, "nwell"), (pwell, "pwell"), (poly, "poly")):
        for kind in ("label", "pin", "drawing"):
            t = text_layer(name, kind)
            if t is not None:
                l2n.connect(cond, t)
    l2n.extract_netlist()
    return l2n, {"met1": met1, "li1": li1, "nwell": nwell, "pwell": pwell, "poly": poly}


def check(lef, gds, cell, rules, want_pins=None):
    lmap, pin_layer = layer_map(rules)
    lmap.setdefault("licon1", {"drawing": (66, 44)})
    lmap.setdefault("mcon", {"drawing": (67, 44)})
    lmap.setdefault("diff", {"drawing": (65, 20)})
    lmap.setdefault("tap", {"drawing": (65, 44)})
    lmap.setdefault("poly", {"drawing": (66, 20)})
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(f"lef_check: no cell {cell} in {gds}")
    dbu = ly.dbu
    text = pathlib.Path(lef).read_text()
    pins = parse_lef(text, cell)
    l2n, cond = connectivity(ly, top, lmap)
    problems, n = [], 0
    for p in want_pins or []:
        if p not in pins:
            problems.append(f"pin {p} of the cell is not in the LEF (its pins: {' '.join(sorted(pins))})")
    for pin, rects in sorted(pins.items()):
        if not rects:
            problems.append(f"pin {pin} has no PORT geometry")
        use = re.search(rf"^\s*PIN\s+{re.escape(pin)}\b.*?USE\s+(\S+)", text, re.M | re.S)
        use = use.group(1) if use else "SIGNAL"
        for layer, r in rects:
            n += 1
            # signal and rail pins on the row's pin layer; a supply pin may also name the well it biases
            # (the body pins VPB/VNB, and a tap cell's VPWR/VGND, as the kit's LEFs do)
            allowed = {pin_layer}
            if use == "POWER":
                allowed.add("nwell")
            if use == "GROUND":
                allowed.add("pwell")
            if layer not in allowed:
                problems.append(f"pin {pin} on layer {layer}, the row's pin layer is {pin_layer}")
                continue
            if r == "polygon":
                problems.append(f"pin {pin}: POLYGON ports are not checked")
                continue
            reg = cond.get(layer)
            if reg is None:
                problems.append(f"pin {pin}: no GDS layer for {layer}")
                continue
            metal = reg.merged()
            box = kdb.Box(round(r[0] / dbu), round(r[1] / dbu), round(r[2] / dbu), round(r[3] / dbu))
            rr = kdb.Region(box)
            where = f"pin {pin} RECT {' '.join(f'{v:.3f}' for v in r)} on {layer}"
            off = rr - metal
            if not off.is_empty():
                problems.append(f"{where}: {off.area() * dbu * dbu:.4f} um2 not on drawn {layer}")
                continue
            names = set()
            for poly in metal.interacting(rr).each():
                probe = poly.inside(box.center()) and box.center() or next(poly.each_point_hull())
                net = l2n.probe_net(reg, kdb.DPoint(probe.x * dbu, probe.y * dbu))
                if net is None:
                    continue
                names |= set(filter(None, (net.name or "").split(",")))
            other = sorted(x for x in names & set(pins) if x != pin)
            if pin not in names:
                problems.append(f"{where}: its net carries no label {pin} (labels: {sorted(names) or 'none'})")
            elif other:
                problems.append(f"{where}: its net also carries the labels {other}")
    return {"pass": not problems, "rects": n, "problems": problems, "pin_layer": pin_layer}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--rules")
    ap.add_argument("--out")
    ap.add_argument("--pins", help="comma-separated pins the LEF must hold (the cell's intent)")
    a = ap.parse_args()
    res = check(a.lef, a.gds, a.cell, a.rules, [p for p in (a.pins or "").split(",") if p])
    pathlib.Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    print(f"lef_check {a.cell}: {'PASS' if res['pass'] else 'FAIL'} ({res['rects']} pin rects)")
    for p in res["problems"]:
        print("  " + p)
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
