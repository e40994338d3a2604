"""LEF check: every PIN RECT of a cell's LEF lies on drawn metal of the same net in the layout (GDS), and every pin
is on the row's pin layer (well pins VPB/VNB on their well, if the LEF gives them a port).

    lef_check.py --lef X.lef --gds X.gds --cell NAME [--rules tech/rules.toml] --out result.json
    lef_check.py --move-pin PIN DX DY --lef good.lef --damaged out.lef     (the damaged copy for the must-fail gate)

"On metal of the same net": the RECT is covered by the layer's drawn shapes, and the merged shape under it carries a
label (text on the layer's drawing, label or pin datatype) whose string is the pin name, and no label of another pin.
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
WELL_PIN = {"VPB": "nwell", "VNB": "pwell"}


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
                rects.append((layer, tuple(float(x) for x in nums[:4])))
            elif t == "POLYGON":
                rects.append((layer, "polygon"))
        pins[name] = rects
    return pins


def check(lef, gds, cell, rules):
    lmap, pin_layer = layer_map(rules)
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(f"lef_check: no cell {cell} in {gds}")
    dbu = ly.dbu
    pins = parse_lef(pathlib.Path(lef).read_text(), cell)
    problems, n = [], 0
    cache = {}

    def shapes(layer):
        if layer not in cache:
            ent = lmap.get(layer)
            if not ent or "drawing" not in ent:
                cache[layer] = None
            else:
                def reg(pairv):
                    i = ly.find_layer(*pairv) if pairv else None
                    return kdb.Region(top.begin_shapes_rec(i)) if i is not None else kdb.Region()

                def txt(pairv):
                    i = ly.find_layer(*pairv) if pairv else None
                    return list(kdb.Texts(top.begin_shapes_rec(i)).each()) if i is not None else []

                metal = (reg(ent.get("drawing")) + reg(ent.get("pin"))).merged()
                if layer == "pwell" and reg(ent.get("drawing")).is_empty():
                    # Magic does not write the p-well to GDS: it is the cell's area outside the N-well
                    metal = (kdb.Region(top.bbox()) - reg(lmap["nwell"]["drawing"])).merged()
                labels = txt(ent.get("drawing")) + txt(ent.get("pin")) + txt(ent.get("label"))
                cache[layer] = (metal, labels)
        return cache[layer]

    for pin, rects in sorted(pins.items()):
        if not rects:
            problems.append(f"pin {pin} has no PORT geometry")
        for layer, r in rects:
            n += 1
            allowed = {pin_layer}
            if pin in WELL_PIN:
                allowed.add(WELL_PIN[pin])
            if layer not in allowed:
                problems.append(f"pin {pin} on layer {layer}, the row's pin layer is {pin_layer}")
                continue
            if r == "polygon":
                problems.append(f"pin {pin}: POLYGON ports are not checked")
                continue
            sh = shapes(layer)
            if sh is None:
                problems.append(f"pin {pin}: no GDS layer for {layer}")
                continue
            metal, labels = sh
            box = kdb.Box(round(r[0] / dbu), round(r[1] / dbu), round(r[2] / dbu), round(r[3] / dbu))
            rr = kdb.Region(box)
            off = rr - metal
            if not off.is_empty():
                problems.append(f"pin {pin} RECT {' '.join(f'{v:.3f}' for v in r)} on {layer}: "
                                f"{off.area() * dbu * dbu:.4f} um2 not on drawn {layer}")
                continue
            under = metal.interacting(rr)
            names = {t.string for t in labels
                     if not under.interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).is_empty()}
            other = sorted(x for x in names & set(pins) if x != pin)
            if pin not in names:
                problems.append(f"pin {pin} RECT {' '.join(f'{v:.3f}' for v in r)} on {layer}: the {layer} under it "
                                f"carries no label {pin} (labels: {sorted(names) or 'none'})")
            elif other:
                problems.append(f"pin {pin} RECT on {layer} shorts to labels {other}")
    return {"pass": not problems, "rects": n, "problems": problems, "pin_layer": pin_layer}


def move_pin(text, pin, dx, dy):
    """Copy of a LEF with every RECT of one PIN moved by (dx, dy) um."""
    def fix(blk):
        def mv(m):
            x1, y1, x2, y2 = (float(v) for v in m.group(1).split())
            return f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"
        return re.sub(r"RECT\s+([-\d.\s]+?)\s*;", mv, blk.group(0))
    out, k = re.subn(rf"^\s*PIN\s+{re.escape(pin)}\b.*?^\s*END\s+{re.escape(pin)}\b", fix, text, flags=re.M | re.S)
    if k != 1:
        raise SystemExit(f"lef_check: pin {pin} not found once in the LEF")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--rules")
    ap.add_argument("--out")
    ap.add_argument("--move-pin", nargs=3, metavar=("PIN", "DX", "DY"))
    ap.add_argument("--damaged")
    a = ap.parse_args()
    if a.move_pin:
        pin, dx, dy = a.move_pin[0], float(a.move_pin[1]), float(a.move_pin[2])
        pathlib.Path(a.damaged).write_text(move_pin(pathlib.Path(a.lef).read_text(), pin, dx, dy))
        return 0
    res = check(a.lef, a.gds, a.cell, a.rules)
    pathlib.Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    print(f"lef_check {a.cell}: {'PASS' if res['pass'] else 'FAIL'} ({res['rects']} pin rects)")
    for p in res["problems"]:
        print("  " + p)
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
