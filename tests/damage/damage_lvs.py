"""Damaged copies of a cell's GDS for the must-fail LVS / extracted-simulation gates (KLayout Python; tests only:
the unchanged gates check the copy, `flow/signoff.py lvs|ext --layout <copy>`, `flow/klayout/lvs_kl.py --gds <copy>`).

    tests/damage/damage_lvs.py CASE good.gds CELL damaged.gds [--rules tech/rules.toml] [--pins A,B] [--net Y]
                               [--gate K]

CASE
  nocontact  remove the contact(s) (licon) of a net's n-diffusion: the li1 of net Y, or of --net (found from its
             label through met1 -> mcon -> li1), loses its licon(s) on diff outside the N-well. With --net VGND on
             cplxor2_1 this is the restorer M4's single source contact.
  opengate   open the join of gate K (--gate, 1 = leftmost gate column) to the rest of its net: every mcon on the
             li1 that carries the gate's poly contact is removed (cplxor2_1, gate 3: node nx cut from its gate).
  cutstack   cut the inner node of the series n-stack: the piece of n-diffusion between two gates that carries no
             contact gets a gap across its full width (diff removed in its middle third).
  swapab     swap two input labels, A and B or those --pins names (texts on every layer): the pins now name
             each other's gate (aoi21_1: --pins A1,B1, the mission's planted fault).
Prints one line with what it changed; exits 1 when the geometry it looks for is not there.

Damaged copies of a netlist (a cell's schematic or the library CDL; the geometry is not touched, so no extraction
runs again and no layout grid applies):

    tests/damage/damage_lvs.py size  good.spice CELL damaged.spice --prop w|l --factor F [--device NAME]
    tests/damage/damage_lvs.py ports good.spice CELL damaged.spice --pins A,B

  size   one device of CELL's .subckt (--device, else the first with no parallel twin: Netgen adds the W of
         parallel devices, so a twin would hide part of the move) gets its w or l times F.
  ports  two ports of CELL swap places on its .subckt line only (the devices keep their nets).
"""
import argparse
import pathlib
import re
import sys
import tomllib

import klayout.db as kdb

KIT = {  # SKY130 GDS layer/datatype (kit numbers), used when tech/rules.toml does not give them
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20), "li1_label": (67, 5),
    "li1_pin": (67, 16), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
}


def layers(rules_path):
    m = dict(KIT)
    p = pathlib.Path(rules_path) if rules_path else None
    if p and p.exists():
        with open(p, "rb") as f:
            r = tomllib.load(f)
        for name, spec in (r.get("layers") or {}).items():
            if not isinstance(spec, dict):
                continue
            for k, suffix in (("drawing", ""), ("gds", ""), ("label", "_label"), ("pin", "_pin")):
                v = spec.get(k)
                if isinstance(v, list) and len(v) == 2 and (name + suffix) in m:
                    m[name + suffix] = tuple(v)
    return m


class Cell:
    def __init__(self, path, top, lm):
        self.ly = kdb.Layout()
        self.ly.read(path)
        self.top = self.ly.cell(top)
        if self.top is None:
            raise SystemExit(f"damage_lvs: no cell {top} in {path}")
        self.top.flatten(True)
        self.lm = lm

    def idx(self, name):
        return self.ly.layer(*self.lm[name])

    def region(self, name):
        return kdb.Region(self.top.shapes(self.idx(name)))

    def texts(self, names):
        out = []
        for n in names:
            for sh in self.top.shapes(self.idx(n)).each():
                if sh.is_text():
                    out.append((n, sh))
        return out

    def replace(self, name, region):
        sh = self.top.shapes(self.idx(name))
        sh.clear()
        sh.insert(region)

    def net_li1(self, label):
        """li1 polygons of the net that carries `label` (label on met1 or li1)."""
        li1, met1, mcon = self.region("li1"), self.region("met1"), self.region("mcon")
        pts = [(n, sh.text) for n, sh in self.texts(["met1_label", "met1_pin", "met1", "li1_label", "li1_pin", "li1"])
               if sh.text.string == label]
        if not pts:
            raise SystemExit(f"damage_lvs: no label {label}")
        found = kdb.Region()
        for n, t in pts:
            probe = kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
            if n.startswith("met1"):
                m = met1.merged().interacting(probe)
                found += li1.merged().interacting(mcon.interacting(m))
            else:
                found += li1.merged().interacting(probe)
        return found.merged()


def nocontact(c, net="Y"):
    li1_y = c.net_li1(net)
    licon, diff, nwell = c.region("licon1"), c.region("diff"), c.region("nwell")
    ndiff = diff - nwell
    hit = licon.interacting(li1_y) & ndiff
    victims = licon.interacting(li1_y).interacting(ndiff)
    if victims.is_empty():
        raise SystemExit(f"damage_lvs nocontact: no licon on n-diffusion under net {net}")
    c.replace("licon1", licon - victims)
    return f"removed {victims.count()} licon(s) of {net}'s n-diffusion ({hit.area() * c.ly.dbu ** 2:.4f} um2)"


def opengate(c, k):
    """Remove every mcon on the li1 that holds the poly contact of the k-th gate column from the left."""
    poly, diff, licon = c.region("poly").merged(), c.region("diff"), c.region("licon1")
    li1, mcon = c.region("li1").merged(), c.region("mcon")
    cols = sorted(poly.interacting(diff).each(), key=lambda p: p.bbox().left)
    if not 1 <= k <= len(cols):
        raise SystemExit(f"damage_lvs opengate: gate {k} of {len(cols)}")
    pc = licon.inside(kdb.Region(cols[k - 1]))
    if pc.is_empty():
        raise SystemExit(f"damage_lvs opengate: gate {k} has no poly contact")
    victims = mcon.interacting(li1.interacting(pc))
    if victims.is_empty():
        raise SystemExit(f"damage_lvs opengate: no mcon on the li1 of gate {k}'s poly contact")
    c.replace("mcon", mcon - victims)
    return f"removed {victims.count()} mcon(s) joining gate {k}'s poly contact to its net"


def cutstack(c):
    diff, poly, licon, nwell = c.region("diff"), c.region("poly"), c.region("licon1"), c.region("nwell")
    ndiff = (diff - nwell).merged()
    gates = (ndiff & poly).merged()
    sd = (ndiff - poly).merged()
    inner = [p for p in sd.each()
             if kdb.Region(p).interacting(licon).is_empty() and gates.interacting(kdb.Region(p)).count() >= 2]
    if not inner:
        raise SystemExit("damage_lvs cutstack: no contact-free n-diffusion between two gates")
    cut = kdb.Region()
    for p in inner:
        b = p.bbox()
        # the gates sit left and right (vertical poly) or below and above (horizontal poly) of the inner node
        g = gates.interacting(kdb.Region(p))
        gb = g.bbox()
        if gb.width() - b.width() >= gb.height() - b.height():   # gates to the left and right: cut across y
            w = b.width() // 3
            cut += kdb.Region(kdb.Box(b.left + w, b.bottom - 10, b.right - w, b.top + 10))
        else:
            h = b.height() // 3
            cut += kdb.Region(kdb.Box(b.left - 10, b.bottom + h, b.right + 10, b.top - h))
    c.replace("diff", diff - cut)
    return f"cut {len(inner)} inner stack node(s): diff removed over {cut.area() * c.ly.dbu ** 2:.4f} um2"


def swapab(c, pins=("A", "B")):
    a, b = pins
    seen = set()
    n = 0
    for lname in ("met1_label", "met1_pin", "met1", "li1_label", "li1_pin", "li1"):
        for sh in c.top.shapes(c.idx(lname)).each():
            if sh.is_text() and sh.text.string in (a, b):
                t = sh.text
                seen.add(t.string)
                t.string = b if t.string == a else a
                sh.text = t
                n += 1
    if seen != {a, b}:
        raise SystemExit(f"damage_lvs swapab: labels {a} and {b} not found (found {sorted(seen)})")
    return f"swapped {n} {a}/{b} labels"


# ---------------------------------------------------------------------------------------------- netlist copies
def subckt_span(lines, cell):
    """(index of the .subckt line, index of its .ends) of CELL in a netlist's lines (no continuation lines)."""
    start = next((k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)), None)
    if start is None:
        raise SystemExit(f"damage_lvs: no .subckt {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise SystemExit(f"damage_lvs: .subckt {cell} has no .ends")
    if any(l.startswith("+") for l in lines[start:end]):
        raise SystemExit(f"damage_lvs: .subckt {cell} has continuation lines (not read here)")
    return start, end


def mosfets(lines, start, end):
    """{line index: (name, drain, gate, source, bulk, model, {prop: value text})} of the MOSFETs (X or M cards)."""
    out = {}
    for k in range(start + 1, end):
        w = lines[k].split()
        if not w or w[0][:1].upper() not in "XM":
            continue
        props = dict(t.split("=", 1) for t in w[6:] if "=" in t)
        out[k] = (w[0], *w[1:6], {p.lower(): v for p, v in props.items()})
    return out


def parallel(a, b):
    """Netgen's parallel merge: same gate, bulk, model and L, drain and source the same pair in either order."""
    return (a[2] == b[2] and a[4] == b[4] and a[5] == b[5] and a[6].get("l") == b[6].get("l")
            and {a[1], a[3]} == {b[1], b[3]})


def size(text, cell, prop, factor, device=None):
    lines = text.splitlines()
    start, end = subckt_span(lines, cell)
    devs = mosfets(lines, start, end)
    if device:
        pick = [k for k, d in devs.items() if d[0] == device]
        if not pick:
            raise SystemExit(f"damage_lvs size: no device {device} in {cell}")
        if any(parallel(devs[pick[0]], d) for k, d in devs.items() if k != pick[0]):
            raise SystemExit(f"damage_lvs size: {device} has a parallel twin (Netgen adds their W)")
    else:
        pick = [k for k, d in devs.items() if not any(parallel(d, e) for j, e in devs.items() if j != k)]
        if not pick:
            raise SystemExit(f"damage_lvs size: every device of {cell} has a parallel twin")
    k = pick[0]
    m = re.search(rf"(?<=\s){prop}=([0-9.eE+-]+)(?=\s|$)", lines[k], re.I)
    if not m:
        raise SystemExit(f"damage_lvs size: {devs[k][0]} has no numeric {prop}=")
    old = float(m.group(1))
    new = old * factor
    lines[k] = lines[k][:m.start(1)] + f"{new:.9g}" + lines[k][m.end(1):]
    msg = f"{devs[k][0]} {prop} {m.group(1)} -> {new:.9g} (x {factor:.9g})"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), msg, devs[k]


def swap_ports(text, cell, a, b):
    lines = text.splitlines()
    start, _ = subckt_span(lines, cell)
    w = lines[start].split()
    if a not in w[2:] or b not in w[2:] or a == b:
        raise SystemExit(f"damage_lvs ports: {a} and {b} are not two ports of {cell} ({' '.join(w[2:])})")
    lines[start] = " ".join(w[:2] + [{a: b, b: a}.get(t, t) for t in w[2:]])
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), f"{a} <-> {b} on the .subckt line of {cell}"


def netlist_main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("case", choices=["size", "ports"])
    ap.add_argument("good")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--prop", choices=["w", "l"])
    ap.add_argument("--factor", type=float)
    ap.add_argument("--device")
    ap.add_argument("--pins")
    a = ap.parse_args(argv)
    text = pathlib.Path(a.good).read_text()
    if a.case == "size":
        if a.prop is None or a.factor is None:
            ap.error("size needs --prop and --factor")
        new, msg, _ = size(text, a.cell, a.prop, a.factor, a.device)
    else:
        if not a.pins or len(a.pins.split(",")) != 2:
            ap.error("ports needs --pins A,B")
        new, msg = swap_ports(text, a.cell, *a.pins.split(","))
    pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.out).write_text(new)
    print(f"damage_lvs {a.case} {a.cell}: {msg} -> {a.out}")
    return 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] in ("size", "ports"):
        return netlist_main(sys.argv[1:])
    ap = argparse.ArgumentParser()
    ap.add_argument("case", choices=["nocontact", "cutstack", "swapab", "opengate"])
    ap.add_argument("good")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--rules")
    ap.add_argument("--pins", default="A,B", help="the two labels swapab swaps")
    ap.add_argument("--net", default="Y", help="the net nocontact takes the n-diffusion contacts of")
    ap.add_argument("--gate", type=int, default=1, help="the gate column opengate opens (1 = leftmost)")
    a = ap.parse_args()
    c = Cell(a.good, a.cell, layers(a.rules))
    if a.case == "swapab":
        msg = swapab(c, tuple(a.pins.split(",")))
    elif a.case == "nocontact":
        msg = nocontact(c, a.net)
    elif a.case == "opengate":
        msg = opengate(c, a.gate)
    else:
        msg = cutstack(c)
    pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(c.top.cell_index())
    c.ly.write(a.out, opt)
    print(f"damage_lvs {a.case} {a.cell}: {msg} -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
