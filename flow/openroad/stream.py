#!/usr/bin/env python3
"""Stream-out helpers around the flow's def2stream.py ($FLOW_HOME/util/def2stream.py).

  lyt   write a run-time KLayout technology (.lyt): a copy of the flow's sky130hd.lyt whose LEF list is the
        absolute paths given (tech LEF, SITE LEF, cell LEF). def2stream.py drops every via when the LEF
        paths are relative, so they are made absolute here. The copy lives in the run folder only.
  pins  in the merged GDS, copy the top cell's pin shapes (the DEF's I/O and power pins, <layer>.pin) of the
        named routing layers onto their drawing purpose (<layer>.drawing): OpenROAD's pin shapes are real
        metal, and the DRC decks check drawing only. Layer numbers come from the .lyt's LEF/DEF layer map.
"""
import argparse
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path


def cmd_lyt(a):
    src = Path(a.template)
    if not src.is_file():
        print(f"nokit: flow technology file {src} not found (FLOW_HOME={os.environ.get('FLOW_HOME', '')})", file=sys.stderr)
        sys.exit(2)
    tree = ET.parse(src)
    lefdef = tree.getroot().find("./reader-options/lefdef")
    if lefdef is None:
        sys.exit(f"stream.py: no reader-options/lefdef in {src}")
    for e in lefdef.findall("lef-files"):
        lefdef.remove(e)
    for lef in a.lef:
        p = Path(lef).resolve()
        if not p.is_file():
            sys.exit(f"stream.py: LEF {p} not found")
        e = ET.SubElement(lefdef, "lef-files")
        e.text = str(p)
    # Only the listed LEFs: not every LEF that happens to sit beside the DEF.
    rl = lefdef.find("read-lef-with-def")
    if rl is not None:
        rl.text = "false"
    tree.write(a.out, xml_declaration=True, encoding="utf-8")
    print(f"stream.py: {a.out} with LEF {', '.join(str(Path(l).resolve()) for l in a.lef)}")


def lyt_layer_map(lyt):
    """{'met2.pin': (69, 16), ...} from the lefdef layer-map of a .lyt."""
    import re
    lefdef = ET.parse(lyt).getroot().find("./reader-options/lefdef")
    txt = lefdef.findtext("layer-map") or ""
    return {m.group(1): (int(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"'([\w.]+)\s*:\s*(\d+)/(\d+)'", txt)}


def cmd_pins(a):
    try:
        import klayout.db as db
    except ImportError:
        import pya as db
    lm = lyt_layer_map(a.lyt)
    ly = db.Layout()
    ly.read(a.gds)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"stream.py: {a.gds} has {len(tops)} top cells")
    top = tops[0]
    n = 0
    for name in a.layers:
        for purpose in ("pin", "drawing"):
            if f"{name}.{purpose}" not in lm:
                sys.exit(f"stream.py: layer {name}.{purpose} not in the layer map of {a.lyt}")
        src = ly.find_layer(*lm[f"{name}.pin"])
        if src is None:
            continue
        dst = ly.layer(*lm[f"{name}.drawing"])
        for s in top.shapes(src).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                top.shapes(dst).insert(s)
                n += 1
    ly.write(a.out)
    print(f"stream.py: {n} pin shapes of {top.name} copied from .pin to .drawing on {' '.join(a.layers)} -> {a.out}")


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lyt")
    p.add_argument("--template", required=True)
    p.add_argument("--lef", nargs="+", required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("pins")
    p.add_argument("--gds", required=True)
    p.add_argument("--out", required=True)
    p.add_argument("--lyt", required=True, help="the run-time .lyt (its layer map names the datatypes)")
    p.add_argument("--layers", nargs="+", required=True, help="kit layer names, e.g. met1 met2 met3")
    a = ap.parse_args()
    {"lyt": cmd_lyt, "pins": cmd_pins}[a.cmd](a)


if __name__ == "__main__":
    main()
