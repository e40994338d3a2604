#!/usr/bin/env python3
"""DRC gates that must fail: damaged copies of good layouts, each checked by the gate named (tests only: the
checkers in flow/klayout/drc_run.py run unchanged on the copies).

usage: tests/damage/damage_drc.py [--build build] [--tech tech/rules.toml] [--case NAME ...]   (`make drc-damage`)

Each case copies build/arrays/<cell>/taps.gds (the cell between two tap cells), edits the leaf
cell with KLayout, writes build/damage/<case>/<case>.gds and runs the named checkers on it in
build/damage/<case>/run/. The same copy written without the edit ("undamaged") is checked by
the same checkers and must pass. Distances come from tech/rules.toml (rule value - 5 nm).

  met1_space   met1 spacing 5 nm below met1.2         -> Magic drc(full), kit mr deck
  poly_space   poly spacing 5 nm below poly.2         -> Magic drc(full), kit mr deck
  gate_length  gate L = 0.495 um (< 0.5, poly.13)     -> Magic drc(full)
  nwell_ndiff  nwell 5 nm too close to HV n+diff      -> FEOL copy of sky130A.lydrc (hvdifftap.18)
  tap_distance the cell repeated past the tap pitch    -> rule-table check (6 um latch-up, LU.2)
The rule-table check (drc_table) must catch every case as well.

Writes build/reports/damage/<case>.json {"case","cell","pass","gates":{step:{"rule","count","caught"}},
"undamaged":{step: errors}}; exit 0 when every gate caught its case and every undamaged copy passed,
1 otherwise, 2 when a checker could not run (nokit, missing tool, missing layout).
"""
import argparse
import json
import os
import sys

try:
    import tomllib
except ImportError:  # pragma: no cover
    import tomli as tomllib

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(REPO, "flow", "klayout"))
import drc_run  # noqa: E402  (the DRC gate: check(step, layout, top, run_dir))

PREFIX = "guardcell__"
SHRINK_NM = 5


def layer(ly, tech, name):
    g = tech["layers"][name]["gds"]
    return ly.layer(g[0], g[1])


def boxes(cell, li):
    return [s for s in cell.shapes(li).each() if s.is_box()]


def dmg_met1_space(ly, cell, tech):
    """Widen one signal pin pad towards its neighbour on the same track."""
    li = layer(ly, tech, "met1")
    target = int(round(tech["rules"]["met1_space"]["value"] * 1000)) - SHRINK_NM
    pads = sorted((s for s in boxes(cell, li) if s.box.width() < 1000), key=lambda s: s.box.left)
    for a, b in zip(pads, pads[1:]):
        if a.box.bottom == b.box.bottom and b.box.left > a.box.right:
            gap = b.box.left - a.box.right
            nb = db.Box(a.box.left, a.box.bottom, a.box.right + (gap - target), a.box.top)
            a.box = nb
            return "met1 pad widened: spacing %d nm" % target
    raise SystemExit("damage met1_space: no two pads on one track in %s" % cell.name)


def dmg_poly_space(ly, cell, tech):
    """Add a poly tab on the left gate, in the field between the devices, towards the right gate."""
    li = layer(ly, tech, "poly")
    target = int(round(tech["rules"]["poly_space"]["value"] * 1000)) - SHRINK_NM
    cols = sorted(boxes(cell, li), key=lambda s: s.box.left)
    if len(cols) < 2:
        raise SystemExit("damage poly_space: %s has fewer than two gates" % cell.name)
    a, b = cols[0].box, cols[1].box
    diff = layer(ly, tech, "diff")
    dboxes = sorted((s.box for s in boxes(cell, diff)), key=lambda x: x.bottom)
    nd_top, pd_bot = dboxes[0].top, dboxes[-1].bottom
    ymid = (nd_top + pd_bot) // 2
    tab = db.Box(a.right, ymid - 100, b.left - target, ymid + 100)
    cell.shapes(li).insert(tab)
    return "poly tab: spacing %d nm to the next gate" % target


def dmg_gate_length(ly, cell, tech):
    li = layer(ly, tech, "poly")
    L = int(round(tech["rules"]["gate_length_hv"]["value"] * 1000))
    for s in boxes(cell, li):
        if s.box.width() == L:
            s.box = db.Box(s.box.left, s.box.bottom, s.box.right - SHRINK_NM, s.box.top)
            return "gate L %d nm" % (L - SHRINK_NM)
    raise SystemExit("damage gate_length: no gate of L=%d in %s" % (L, cell.name))


def dmg_nwell_ndiff(ly, cell, tech):
    nw = layer(ly, tech, "nwell")
    diff = layer(ly, tech, "diff")
    target = int(round(tech["rules"]["nwell_space_ndiff_hv"]["value"] * 1000)) - SHRINK_NM
    w = boxes(cell, nw)[0].box
    nd_top = min(s.box.top for s in boxes(cell, diff))
    cell.shapes(nw).insert(db.Box(w.left, nd_top + target, w.right, w.bottom))
    return "nwell edge %d nm from n+diff" % target


def dmg_tap_distance(ly, cell, tech):
    """Not an edit of the leaf: a row with the cell repeated between two taps so that its middle
    is farther than the 6 um latch-up distance from any tap contact (but within Magic's 15 um)."""
    top = ly.top_cells()[0]
    insts = sorted(((i.trans.disp.x, i.cell_index) for i in top.each_inst()))
    tap_ci = insts[0][1]
    x_cell, x_tap2 = insts[1][0], insts[2][0]
    w_cell = x_tap2 - x_cell
    pitch = int(round(tech["tap"]["max_pitch_um"] * 1000))
    n = pitch // w_cell + 2  # more than the tap policy allows
    top.clear_insts()
    top.insert(db.CellInstArray(tap_ci, db.Trans(db.Vector(insts[0][0], 0))))
    for k in range(n):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x_cell + k * w_cell, 0))))
    top.insert(db.CellInstArray(tap_ci, db.Trans(db.Vector(x_cell + n * w_cell, 0))))
    return "%d cells (%.2f um) between two taps" % (n, n * w_cell / 1000.0)


# case: (cell, edit, {step: rule}); the rule-table check (drc_table) is run on every case too.
# INFO: checkers also run on the damaged copy and recorded without a verdict (they miss the case).
INFO = {
    "gate_length": ["drc_mr", "drc_lydrc"],
    "nwell_ndiff": ["drc_magic", "drc_mr"],
    "tap_distance": ["drc_magic"],
}
CASES = {
    "met1_space": ("inv_1", dmg_met1_space, {"drc_magic": "met1.2", "drc_mr": "m1.2", "drc_table": "met1_space"}),
    "poly_space": ("nand2_1", dmg_poly_space, {"drc_magic": "poly.2", "drc_mr": "poly.2", "drc_table": "poly_space"}),
    "gate_length": ("inv_1", dmg_gate_length, {"drc_magic": "poly.13", "drc_table": "gate_length_hv"}),
    "nwell_ndiff": ("inv_1", dmg_nwell_ndiff, {"drc_lydrc": "hvdifftap.18", "drc_table": "nwell_space_ndiff_hv"}),
    "tap_distance": ("inv_1", dmg_tap_distance, {"drc_table": "latchup_ptap"}),
}


def rule_count(step, rules, name):
    n = 0
    for k, v in rules.items():
        if step == "drc_magic":
            if "(%s)" % name in k:
                n += v
        elif step == "drc_table":
            if k.startswith(name + " ("):
                n += v
        elif k == name:
            n += v
    return n


def make_copy(src, dst, top, leaf, fn, tech):
    ly = db.Layout()
    ly.read(src)
    note = "undamaged copy"
    if fn is not None:
        cell = ly.cell(leaf)
        if cell is None:
            raise SystemExit("damage: %s has no cell %s" % (src, leaf))
        note = fn(ly, cell, tech)
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    ly.write(dst)
    return note


def run_case(name, build, tech_path, tech):
    cell, fn, gates = CASES[name]
    src = os.path.join(build, "arrays", cell, "taps.gds")
    if not os.path.isfile(src):
        raise drc_run.CannotRun("%s missing (run `make cells`)" % src)
    top = "%s%s_taps" % (PREFIX, cell)
    leaf = PREFIX + cell
    d = os.path.join(build, "damage", name)
    bad_gds = os.path.join(d, name + ".gds")
    good_gds = os.path.join(d, name + "_undamaged.gds")
    note = make_copy(src, bad_gds, top, leaf, fn, tech)
    make_copy(src, good_gds, top, leaf, None, tech)
    rep = {"case": name, "cell": cell, "edit": note, "gates": {}, "undamaged": {}}
    ok = True
    for step, rule in gates.items():
        total, rules = drc_run.check(step, bad_gds, top, os.path.join(d, "run", step), tech_path)
        n = rule_count(step, rules, rule)
        rep["gates"][step] = {"rule": rule, "count": n, "caught": n > 0, "total": total}
        ok &= n > 0
        gtotal, grules = drc_run.check(step, good_gds, top, os.path.join(d, "run_undamaged", step), tech_path)
        rep["undamaged"][step] = gtotal
        ok &= gtotal == 0
    rep["missed_by"] = {}
    for step in INFO.get(name, []):
        total, rules = drc_run.check(step, bad_gds, top, os.path.join(d, "run", step), tech_path)
        rep["missed_by"][step] = total
    rep["pass"] = ok
    out = os.path.join(build, "reports", "damage", name + ".json")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        json.dump(rep, f, indent=1, sort_keys=True)
    print("damage %-12s %s: %s%s" % (name, "caught" if ok else "NOT CAUGHT", ", ".join(
        "%s %s=%d" % (s, g["rule"], g["count"]) for s, g in rep["gates"].items()),
        "".join("; %s total=%d" % kv for kv in rep["missed_by"].items())))
    return ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--tech", default=os.path.join(REPO, "tech", "rules.toml"))
    ap.add_argument("--case", action="append", choices=sorted(CASES))
    a = ap.parse_args()
    with open(a.tech, "rb") as f:
        tech = tomllib.load(f)
    ok = True
    try:
        for name in a.case or sorted(CASES):
            ok &= run_case(name, os.path.abspath(a.build), a.tech, tech)
    except drc_run.CannotRun as e:
        print("damage_drc: %s" % e, file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
