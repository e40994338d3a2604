"""Not-a-copy check: no guardcell cell is a kit cell copied, renamed, padded, cropped or traced.

The kit's cells are the MACROs of the kit's LEF files (--kit-lef: ../shared/kit-hvl/lef, the kit's 3.3 V library
with its tech LEF, and the 1.8 V libraries' LEFs under $PDK_ROOT): each is sized by its SIZE and placed by its
ORIGIN (box lower-left at -ORIGIN), and its GDS cell of the same name (--kit-gds) is taken in that box. The LEF is
read strictly: a file that is missing or unreadable, a MACRO without exactly one well-formed ORIGIN and SIZE, a
MACRO without its END, a MACRO with no GDS cell and a kit GDS file that holds no MACRO's cell each stop the check
naming the file and the key. A cell of ours is sized by its prBoundary (none stops the check).

What each cell of ours is compared with (at least one kit cell, or it fails):
  same size      every kit cell whose LEF width and height equal our boundary's (to the nm), box on box;
  same function  its counterparts: the twin of its folder in the twin map (--twins, tests/cases/twins.toml:
                 [twin.<folder>] kit = a kit cell or a list) and the kit cell of the same name (the kit's fill_1 for
                 fill_1). Of another width, the narrower of the two is slid over the wider at every site offset
                 where it fits (the site: the kit macro's SITE in the kit's tech LEF) and at the right edge, and the
                 XOR is taken over the box the two share: our dfrtp_1 at 24 sites inside the kit's at 32 (9 offsets),
                 our cplxor2_1 at 10 sites inside the kit's xor2_1 and xnor2_1 at 11 (2 offsets each). A
                 counterpart of another row height is not overlaid (the report lists it);
  same height    every other kit cell of our row height, slid the same way where the narrower of the two holds a
                 device (poly over diff): a kit cell copied and padded with sites, under any name, lines up with its
                 own shapes at one offset. A narrower cell with no device is the row's rails and taps alone and
                 would line up with any empty site (the kit's fill_1 over a cell of ours, our tap_2 inside a kit
                 cell), so it is compared box on box only.
So tap_2, which has no counterpart in our row height (the kit's 3.3 V library here has no tap cell; the 1.8 V
tap_2 is 2.72 um tall), is compared with the kit's fill_2 (same size); fill_1 with the kit's fill_1; a cell with no
kit cell of its size, function or row fails. The 1.8 V libraries' cells (2.72 um rows) are compared where one has
our size (a renamed copy of one); none has our row height, so none is slid.

Each overlay takes the kit cell in its four mirror orientations in its own box and XORs, inside the shared box, the
layers of tech/notacopy.toml (their GDS numbers from tech/rules.toml). The figure is the XOR area summed over the
layers, over that box's area (so it may pass 1); its least over every overlay (flow/worst.py `least`) is judged:
below tech/notacopy.toml's min_xor_rel the cell is a copy and fails. One JSON report per cell of ours: the kit
cells and overlays compared, the least XOR area and fraction, and the kit cell, orientation and offset where it was
found (offset: the kit box's left edge from ours, um; negative where ours lies inside the kit cell).

Exit status: 0 every cell passes, 1 a cell failed (a copy, or compared with no kit cell), 2 the check could not run
(garbled input), 3 nokit (a kit GDS or LEF path missing or empty).

usage: $PYTHON_EXE flow/klayout/notacopy.py --ours A.gds [B.gds ...] --kit-gds DIR|FILE [...]
                                           --kit-lef DIR|FILE [...] --reports DIR [--twins TOML] [--only CELL ...]
"""
import argparse
import json
import math
import pathlib
import re
import sys
import tomllib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
from worst import least  # noqa: E402

DATA = ROOT / "tech" / "notacopy.toml"
TWINS = ROOT / "tests" / "cases" / "twins.toml"
RULES = ROOT / "tech" / "rules.toml"
PREFIX = "guardcell__"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CheckError(Exception):
    """The check could not run: a garbled or missing input, named."""


class NoKit(CheckError):
    pass


# -- data ---------------------------------------------------------------------------------------------------------

def load_data(data=DATA, rules=RULES):
    """(layers {name: (layer, datatype)}, prBoundary (layer, datatype), min_xor_rel) from the check's data."""
    try:
        d = tomllib.loads(pathlib.Path(data).read_text())
        r = tomllib.loads(pathlib.Path(rules).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CheckError(f"notacopy data: {e}") from e

    def gds(name):
        try:
            l, t = r["layers"][name]["gds"]
            return int(l), int(t)
        except (KeyError, TypeError, ValueError) as e:
            raise CheckError(f"{rules}: no [layers.{name}] gds = [layer, datatype]") from e

    names = d.get("layers")
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names) or \
            not {"diff", "poly"} <= set(names):
        raise CheckError(f"{data}: 'layers' must be a list of layer names of tech/rules.toml with diff and poly "
                         "(a device is poly over diff)")
    rel = d.get("copy", {}).get("min_xor_rel")
    if not isinstance(rel, float) or not 0.0 < rel < 1.0:
        raise CheckError(f"{data}: [copy] min_xor_rel must be a float in (0, 1), not {rel!r}")
    return {n: gds(n) for n in names}, gds("prBoundary"), rel


def load_twins(path, kit):
    """{our cell folder: [kit cell, ...]} from the twin map; every kit cell it names must be a kit MACRO."""
    try:
        d = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CheckError(f"twin map {path}: {e}") from e
    out = {}
    for folder, entry in d.get("twin", {}).items():
        k = entry.get("kit") if isinstance(entry, dict) else None
        names = [k] if isinstance(k, str) else k
        if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
            raise CheckError(f"twin map {path}: [twin.{folder}] kit must be a kit cell name or a list of them")
        for n in names:
            if n not in kit:
                raise CheckError(f"twin map {path}: [twin.{folder}] kit {n}: no such MACRO in the kit LEF files")
        out[folder] = names
    return out


def counterparts(short, twins, kit):
    """The kit cells of the same function as our cell `short`: its twins and the kit cell of the same name."""
    same_name = [m for m in kit if m.split("__", 1)[-1] == short]
    return sorted(set(twins.get(short, [])) | set(same_name))


# -- the kit's LEF ----------------------------------------------------------------------------------------------

def _strip_comments(text):
    return "\n".join(line.split("#", 1)[0] for line in text.splitlines())


def read_lef(path):
    """({macro: {w, h, ox, oy, site, lef}}, {site: (w, h)}) of one LEF file, read strictly."""
    path = pathlib.Path(path)
    try:
        text = _strip_comments(path.read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: LEF unreadable: {e}") from e
    # the property definitions name the objects they apply to (MACRO, LAYER ...), not macros
    text, n = re.subn(r"^\s*PROPERTYDEFINITIONS\s*$.*?^\s*END\s+PROPERTYDEFINITIONS\s*$", "", text,
                      flags=re.M | re.S)
    if re.search(r"^\s*PROPERTYDEFINITIONS\b", text, re.M):
        raise CheckError(f"{path}: PROPERTYDEFINITIONS without its END PROPERTYDEFINITIONS")
    sites = {}
    for m in re.finditer(r"^SITE\s+(\S+)\s*$(.*?)^END\s+(\S+)\s*$", text, re.M | re.S):
        name, body, end = m.groups()
        if end != name:
            raise CheckError(f"{path}: SITE {name}: ends with END {end}")
        sz = [ln for ln in body.splitlines() if re.match(r"\s*SIZE\b", ln)]
        mm = re.fullmatch(rf"\s*SIZE\s+({NUM})\s+BY\s+({NUM})\s*;\s*", sz[0]) if len(sz) == 1 else None
        if mm is None:
            raise CheckError(f"{path}: SITE {name}: SIZE missing, repeated or garbled")
        sites[name] = (float(mm.group(1)), float(mm.group(2)))
    heads = re.findall(r"^\s*MACRO\b(.*)$", text, re.M)
    blocks = list(re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S))
    if len(blocks) != len(heads):
        done = {b.group(1) for b in blocks}
        bad = [h.strip() or "(no name)" for h in heads if h.strip() not in done]
        raise CheckError(f"{path}: MACRO {', '.join(bad)}: no 'MACRO name' line with its 'END name'")
    macros = {}
    for b in blocks:
        name, body = b.groups()
        rec = {"lef": str(path)}
        for key, pat in (("ORIGIN", rf"\s*ORIGIN\s+({NUM})\s+({NUM})\s*;\s*"),
                         ("SIZE", rf"\s*SIZE\s+({NUM})\s+BY\s+({NUM})\s*;\s*")):
            lines = [ln for ln in body.splitlines() if re.match(rf"\s*{key}\b", ln)]
            if not lines:
                raise CheckError(f"{path}: MACRO {name}: no {key}")
            if len(lines) > 1:
                raise CheckError(f"{path}: MACRO {name}: {key} given {len(lines)} times")
            mm = re.fullmatch(pat, lines[0])
            if mm is None:
                raise CheckError(f"{path}: MACRO {name}: {key} garbled: {lines[0].strip()!r}")
            a, c = float(mm.group(1)), float(mm.group(2))
            if key == "SIZE":
                if not (a > 0 and c > 0 and math.isfinite(a) and math.isfinite(c)):
                    raise CheckError(f"{path}: MACRO {name}: SIZE {a} BY {c} is not a box")
                rec["w"], rec["h"] = a, c
            else:
                rec["ox"], rec["oy"] = a, c
        site = re.findall(r"^\s*SITE\s+(\S+)\s*;\s*$", body, re.M)
        rec["site"] = site[0] if len(site) == 1 else None
        if name in macros:
            raise CheckError(f"{path}: MACRO {name} given twice")
        macros[name] = rec
    return macros, sites


def _files(paths, exts, what):
    """The files of the given paths (a folder gives its files with one of exts); missing or none: nokit."""
    out = []
    for p in map(pathlib.Path, paths):
        if p.is_dir():
            found = sorted(f for f in p.iterdir() if f.is_file() and f.suffix in exts)
            if not found:
                raise NoKit(f"nokit: no kit {what} in {p}")
            out += found
        elif p.is_file():
            out.append(p)
        else:
            raise NoKit(f"nokit: kit {what} not found: {p}")
    return out


def load_kit(gds_paths, lef_paths):
    """{macro: rec} of every kit MACRO with its GDS (layout, cell) and its site width (None if it has no SITE)."""
    lefs = _files(lef_paths, {".lef", ".tlef"}, "LEF")
    gdss = _files(gds_paths, {".gds", ".gds2", ".gdsii"}, "GDS")
    macros, sites = {}, {}
    for f in lefs:
        m, s = read_lef(f)
        for name, rec in m.items():
            if name in macros:
                raise CheckError(f"{f}: MACRO {name} also in {macros[name]['lef']}")
            macros[name] = rec
        sites.update(s)
    if not macros:
        raise CheckError(f"no MACRO in the kit LEF files {' '.join(map(str, lefs))}")
    cells, unsized = {}, []
    for f in gdss:
        layout = db.Layout()
        try:
            layout.read(str(f))
        except RuntimeError as e:
            raise CheckError(f"{f}: kit GDS unreadable: {e}") from e
        tops = [c.name for c in layout.top_cells()]
        if not any(c.name in macros for c in layout.each_cell()):  # a cell's GDS whose LEF is missing
            raise CheckError(f"{f}: kit GDS cell {', '.join(tops)} has no MACRO in the kit LEF files")
        unsized += [f"{t} ({f.name})" for t in tops if t not in macros]
        for c in layout.each_cell():
            if c.name in macros and c.name not in cells:
                cells[c.name] = (layout, c, str(f))
    for name, rec in macros.items():
        if name not in cells:
            raise CheckError(f"{rec['lef']}: MACRO {name}: no GDS cell {name} in the kit GDS files")
        rec["layout"], rec["cell"], rec["gds"] = cells[name]
        rec["site_w"] = sites[rec["site"]][0] if rec["site"] in sites else None
    if unsized:
        print(f"notacopy: kit GDS top cells with no MACRO, not sized and not compared: {', '.join(unsized)}")
    return macros


# -- geometry (integer nm, each cell moved so that its box's lower-left is at 0, 0) ---------------------------------

def nm(um):
    return int(round(um * 1000))


def regions(layout, cell, box_um, layers):
    """{layer name: merged Region in nm} of a cell, moved to its box's lower-left corner."""
    s = layout.dbu / 0.001
    t = db.ICplxTrans(s, 0, False, -nm(box_um[0]), -nm(box_um[1]))
    out = {}
    for name, (l, d) in layers.items():
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(t).merged()
    return out


def orientations(regs, w, h):
    """A cell's layers in the four mirror orientations that keep its box (w x h nm) in place."""
    for tag, t in (("R0", db.ICplxTrans()),
                   ("MY", db.ICplxTrans(1, 180, True, w, 0)),      # x -> w - x
                   ("MX", db.ICplxTrans(1, 0, True, 0, h)),        # y -> h - y
                   ("R180", db.ICplxTrans(1, 180, False, w, h))):
        yield tag, {k: r.transformed(t) for k, r in regs.items()}


def offsets(w_narrow, w_wide, site):
    """Lower-left x (nm) of the narrower box in the wider one: every site step where it fits, and the right edge."""
    span = w_wide - w_narrow
    out = list(range(0, span + 1, site)) if site > 0 else [0]
    if out[-1] != span:
        out.append(span)
    return out


def kit_regions(k, layers):
    """A kit cell's layers in its LEF box (computed once, when first compared)."""
    if "regions" not in k:
        k["regions"] = regions(k["layout"], k["cell"], (-k["ox"], -k["oy"]), layers)
    return k["regions"]


def has_device(regs):
    """A transistor in the cell: poly over diff."""
    return not (regs["poly"] & regs["diff"]).is_empty()


def xor_in_window(mine, theirs, dx, w_mine, w_theirs, h):
    """Summed XOR area (nm^2) of our layers and the kit's moved by dx, inside the box both cover; and that box."""
    x0, x1 = max(0, dx), min(w_mine, dx + w_theirs)
    win = db.Region(db.Box(x0, 0, x1, h))
    t = db.ICplxTrans(1, 0, False, dx, 0)
    area = 0
    for name in mine:
        area += ((mine[name] & win) ^ (theirs[name].transformed(t) & win)).area()
    return area, (x1 - x0) * h


# -- the check ------------------------------------------------------------------------------------------------------

def compare(mine, w, h, kit, layers, partners=()):
    """Every overlay of one cell of ours (layers in nm, box w x h nm) with the kit cells of its size and with its
    counterparts (slid where the widths differ): (a list of dicts, the counterparts of another height)."""
    out, other_height = [], []
    mine_has_device = has_device(mine)
    for name, k in kit.items():
        kw, kh = nm(k["w"]), nm(k["h"])
        if kw == w and kh == h:
            dxs, how = [0], "same size"
        elif kh != h:
            if name in partners:
                other_height.append(name)
            continue
        elif name not in partners and not (has_device(kit_regions(k, layers)) if kw < w else mine_has_device):
            continue  # the slid cell is the row's rails and taps alone: it lines up with any empty site
        else:
            if k["site_w"] is None:
                raise CheckError(f"{k['lef']}: MACRO {name}: SITE {k['site']!r} not defined in the kit LEF files "
                                 "(its width is the step at which it is slid over a cell of ours)")
            site = nm(k["site_w"])
            dxs = offsets(kw, w, site) if kw <= w else [-d for d in offsets(w, kw, site)]
            how = "same function, slid" if name in partners else "same height, slid"
        for tag, variant in orientations(kit_regions(k, layers), kw, kh):
            for dx in dxs:
                area, win = xor_in_window(mine, variant, dx, w, kw, h)
                out.append({"kit": name, "how": how, "orientation": tag, "offset_um": dx / 1000,
                            "xor_um2": area * 1e-6, "box_um2": win * 1e-6, "xor_rel": area / win})
    return out, other_height


def ours_box(layout, cell, boundary, path):
    li = layout.find_layer(*boundary)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    if r.is_empty():
        raise CheckError(f"{path}: cell {cell.name} has no prBoundary {boundary[0]}/{boundary[1]}: it cannot be sized")
    b = r.bbox()
    d = layout.dbu
    return b.left * d, b.bottom * d, b.width() * d, b.height() * d


def judge(cell, overlays, min_rel, partners=(), other_height=()):
    """The report of one cell of ours from its overlays."""
    kits = sorted({o["kit"] for o in overlays})
    rep = {"cell": cell, "step": "notacopy", "pass": False, "kit_cells": kits, "counterparts": list(partners),
           "counterparts_not_overlaid": list(other_height),
           "figure": {"kit_cells_compared": len(kits), "overlays": len(overlays),
                      "same_size_kit_cells": len({o["kit"] for o in overlays if o["how"] == "same size"}),
                      "least_xor_um2": None, "least_xor_rel": None, "min_xor_rel": min_rel}}
    if not overlays:
        rep["detail"] = "compared with no kit cell: a check that compared nothing is not a pass"
        return rep
    lo = least(overlays, key=lambda o: o["xor_rel"], what=f"notacopy {cell}: least XOR over the kit overlays")
    rep["figure"].update(least_xor_um2=round(lo["xor_um2"], 6), least_xor_rel=round(lo["xor_rel"], 6))
    rep["least"] = {k: lo[k] for k in ("kit", "how", "orientation", "offset_um", "box_um2")}
    where = f"{lo['kit']} ({lo['how']}, {lo['orientation']}, offset {lo['offset_um']:.3f} um)"
    if lo["xor_rel"] < min_rel:
        rep["detail"] = (f"copy of {where}: XOR {lo['xor_um2']:.4f} um2 = {lo['xor_rel']:.4%} of the box, "
                         f"below {min_rel:.2%}")
    else:
        rep["pass"] = True
        rep["detail"] = (f"{len(kits)} kit cells in {len(overlays)} overlays; least XOR {lo['xor_rel']:.4%} of the "
                         f"box with {where}")
    return rep


def run(a):
    outdir = pathlib.Path(a.reports)
    ours, unreadable = [], []
    for o in a.ours:
        layout = db.Layout()
        try:
            layout.read(o)
        except RuntimeError as e:
            unreadable.append(f"{o}: {e}")
            continue
        ours += [(o, layout, c) for c in layout.top_cells() if not a.only or c.name in a.only or
                 c.name.split(PREFIX)[-1] in a.only]
    outdir.mkdir(parents=True, exist_ok=True)
    for _, _, c in ours:  # a report from an earlier run never stands for this one, whatever stops this one
        (outdir / f"{c.name.split(PREFIX)[-1]}.json").unlink(missing_ok=True)
    _files(a.kit_gds, {".gds", ".gds2", ".gdsii"}, "GDS")  # nokit before anything else is judged
    _files(a.kit_lef, {".lef", ".tlef"}, "LEF")
    if unreadable:
        raise CheckError("GDS of ours unreadable: " + "; ".join(unreadable))
    if not ours:
        raise CheckError("no cell of ours to check")
    layers, boundary, min_rel = load_data(a.data, a.rules)
    kit = load_kit(a.kit_gds, a.kit_lef)
    twins = load_twins(a.twins, kit)
    failed = 0
    for path, layout, cell in ours:
        x, y, w, h = ours_box(layout, cell, boundary, path)
        mine = regions(layout, cell, (x, y), layers)
        short = cell.name.split(PREFIX)[-1]
        partners = counterparts(short, twins, kit)
        overlays, other_height = compare(mine, nm(w), nm(h), kit, layers, partners)
        rep = judge(cell.name, overlays, min_rel, partners, other_height)
        (outdir / f"{short}.json").write_text(json.dumps(rep, indent=1) + "\n")
        f = rep["figure"]
        print(f"notacopy {cell.name}: {'pass' if rep['pass'] else 'FAIL'}: {rep['detail']} "
              f"(kit cells {f['kit_cells_compared']}, same size {f['same_size_kit_cells']})")
        failed += not rep["pass"]
    return 1 if failed else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ours", nargs="+", required=True)
    ap.add_argument("--kit-gds", nargs="+", required=True, help="kit GDS files or folders")
    ap.add_argument("--kit-lef", nargs="+", required=True, help="kit LEF files or folders (cell LEFs and tech LEF)")
    ap.add_argument("--reports", required=True)
    ap.add_argument("--only", nargs="*", help="cell names of ours to check (default: every top cell)")
    ap.add_argument("--twins", default=str(TWINS), help="the twin map: [twin.<folder>] kit = kit cell(s)")
    ap.add_argument("--data", default=str(DATA))
    ap.add_argument("--rules", default=str(RULES))
    a = ap.parse_args(argv)
    try:
        return run(a)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 3
    except CheckError as e:
        print(f"notacopy: cannot run: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
