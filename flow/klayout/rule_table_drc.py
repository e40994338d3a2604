#!/usr/bin/env python3
"""Rule-table DRC: a KLayout check generated from tech/rules.toml.

Every rule of the table becomes one check on the flattened layout (layers and derived layers as
the table defines them), so a rule that none of the kit checkers (Magic drc(full), the mr deck,
the FEOL copy of sky130A.lydrc) covers is still checked.

usage: rule_table_drc.py --tech tech/rules.toml --gds x.gds [--top CELL] [--json out.json]
Prints one line per rule ("<count> <rule id> (<kit name>)") and "total <n>"; exit 0 when the
check ran (the count is the result), 2 on bad input. Bad input fails closed (TableError, naming what is missing): a
table without layers or rules, a rule without its keys or with an unknown layer or check, a layout KLayout cannot
read, no top cell, an empty top cell, a layout holding none of the table's layers.
"""
import argparse
import json
import sys

try:
    import tomllib
except ImportError:  # pragma: no cover
    import tomli as tomllib

import klayout.db as db


class TableError(Exception):
    """The check could not run on this table and layout (never a count of 0)."""


def die(msg):
    raise TableError(msg)


class Checker:
    def __init__(self, tech, layout, top):
        self.tech = tech
        self.ly = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def um(self, v):
        return int(round(v / self.dbu))

    def base(self, name):
        spec = self.tech["layers"].get(name)
        if spec is None:
            raise KeyError(name)
        r = db.Region()
        if "gds" in spec:
            li = self.ly.find_layer(spec["gds"][0], spec["gds"][1])
            if li is not None:
                r = db.Region(self.top.begin_shapes_rec(li))
        r.merge()
        return r

    def layer(self, name):
        name = name.strip()
        if name in self.cache:
            return self.cache[name]
        if name in self.tech.get("derived", {}):
            r = self.expr(self.tech["derived"][name])
        elif name in self.tech["layers"]:
            r = self.base(name)
        else:
            r = self.expr(name)
        self.cache[name] = r
        return r

    def expr(self, e):
        toks = e.replace("&", " & ").replace("|", " | ").replace("-", " - ").split()
        if not toks:
            raise ValueError("empty expression")
        if len(toks) == 1:  # a name that is neither a layer nor a derived layer (never an expression of itself)
            raise KeyError(toks[0])
        acc = self.layer(toks[0]).dup()
        i = 1
        while i < len(toks):
            op, rhs = toks[i], self.layer(toks[i + 1])
            if op == "&":
                acc = acc & rhs
            elif op == "|":
                acc = (acc | rhs)
            elif op == "-":
                acc = acc - rhs
            else:
                raise ValueError("bad operator %r in %r" % (op, e))
            i += 2
        acc.merge()
        return acc

    # --- checks: each returns the number of violations ---------------------------------------
    @staticmethod
    def _count_pairs(ep):
        # drop degenerate (zero-area) marker polygons, as the kit decks do
        return ep.polygons().with_area(1, None, False).count() if ep.count() else 0

    def width(self, r):
        return self._count_pairs(self.layer(r["a"]).width_check(self.um(r["value"])))

    def space(self, r):
        return self._count_pairs(self.layer(r["a"]).space_check(self.um(r["value"])))

    def separation(self, r):
        return self._count_pairs(self.layer(r["a"]).separation_check(self.layer(r["b"]), self.um(r["value"])))

    def enclosure(self, r):
        return self._count_pairs(self.layer(r["a"]).enclosing_check(self.layer(r["b"]), self.um(r["value"])))

    def extension(self, r):
        return self._count_pairs(self.layer(r["a"]).enclosing_check(
            self.layer(r["b"]), self.um(r["value"]), False, db.Metrics.Projection))

    def enclosure2(self, r):
        """Each polygon of b (a rectangle) enclosed by a on both sides of one direction: its box inside a, and its
        box widened by the value left and right, or up and down, inside a too. The boxes of every polygon are
        tested against a at once (Region.inside on unmerged boxes), not one subtraction from all of a per polygon."""
        a, b, d = self.layer(r["a"]), self.layer(r["b"]), self.um(r["value"])
        boxes = [p.bbox() for p in b.each()]
        wide = [(db.Box(bb.left - d, bb.bottom, bb.right + d, bb.top), db.Box(bb.left, bb.bottom - d, bb.right, bb.top + d))
                for bb in boxes]
        probe = db.Region()
        probe.merged_semantics = False  # overlapping boxes of neighbouring polygons stay apart
        for bb, (lr, tb) in zip(boxes, wide):
            probe.insert(bb)
            probe.insert(lr)
            probe.insert(tb)
        covered = {p.bbox() for p in probe.inside(a).each()}
        return sum(1 for bb, (lr, tb) in zip(boxes, wide) if bb in covered and not (lr in covered or tb in covered))

    def exact(self, r):
        a = self.layer(r["a"])
        return a.edges().with_length(self.um(r["value"]), True).count()

    def area(self, r):
        lim = int(round(r["value"] / (self.dbu * self.dbu)))
        return self.layer(r["a"]).with_area(0, lim, False).count()

    def _gates(self):
        gate = self.layer("gate") if "gate" in self.tech.get("derived", {}) else self.expr("diff & poly")
        poly = self.layer("poly")
        out = []
        for p in gate.each():
            bb = p.bbox()
            cy = (bb.top + bb.bottom) // 2
            probe = db.Region(db.Box(bb.left - 2, cy - 1, bb.left - 1, cy + 1))
            poly_edge_vertical = (probe & poly).is_empty()
            if poly_edge_vertical:  # poly runs vertically: L along x
                out.append((bb.width(), bb.height()))
            else:
                out.append((bb.height(), bb.width()))
        return out

    def gate_length(self, r):
        d = self.um(r["value"])
        return sum(1 for (l, w) in self._gates() if l < d)

    def gate_width(self, r):
        d = self.um(r["value"])
        return sum(1 for (l, w) in self._gates() if w < d)

    def inside(self, r):
        return (self.layer(r["b"]) - self.layer(r["a"])).count()

    def latchup(self, r):
        reach = self.layer(r["b"]).sized(self.um(r["value"]), self.um(r["value"]), 2)
        return (self.layer(r["a"]) - reach).count()

    def space_across(self, r):
        ep = self.layer(r["a"]).space_check(self.um(r["value"]))
        return (ep.polygons() & self.layer(r["b"])).count()


def run(tech_path, gds, top_name=None):
    try:
        with open(tech_path, "rb") as f:
            tech = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        die("%s: cannot read the rule table (%s)" % (tech_path, e))
    for key in ("layers", "rules"):
        if not isinstance(tech.get(key), dict) or not tech[key]:
            die("%s: no [%s] table" % (tech_path, key))
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # klayout raises RuntimeError on a missing or garbled file
        die("%s: cannot read the layout (%s)" % (gds, str(e).splitlines()[0] if str(e) else e))
    if top_name:
        top = ly.cell(top_name)
        if top is None:
            die("%s: no cell %s" % (gds, top_name))
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            die("%s: %d top cells; give --top" % (gds, len(tops)))
        top = tops[0]
    if top.bbox().empty():
        die("%s: top cell %s is empty" % (gds, top.name))
    drawn = [n for n, spec in tech["layers"].items() if isinstance(spec, dict) and "gds" in spec
             and ly.find_layer(spec["gds"][0], spec["gds"][1]) is not None
             and not top.bbox_per_layer(ly.find_layer(spec["gds"][0], spec["gds"][1])).empty()]
    if not drawn:
        die("%s: none of the table's layers (%s) has a shape under %s" % (gds, tech_path, top.name))
    ch = Checker(tech, ly, top)
    results = {}
    for rid, r in sorted(tech["rules"].items()):
        for key in ("kind", "kit"):
            if key not in r:
                die("%s: rules.%s: no '%s'" % (tech_path, rid, key))
        fn = getattr(ch, r["kind"], None)
        if fn is None or r["kind"].startswith("_") or r["kind"] in ("um", "base", "layer", "expr"):
            die("%s: rules.%s.kind: no check for kind %r" % (tech_path, rid, r["kind"]))
        try:
            n = fn(r)
        except KeyError as e:
            what = e.args[0] if e.args else e
            if what in ("a", "b", "value"):
                die("%s: rules.%s: no '%s'" % (tech_path, rid, what))
            die("%s: rules.%s: unknown layer %s" % (tech_path, rid, what))
        if not isinstance(n, int) or n < 0:
            die("%s: rules.%s: the check gave %r, not a count" % (tech_path, rid, n))
        results[rid] = {"kit": r["kit"], "count": n}
    return results


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tech", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top")
    ap.add_argument("--json")
    a = ap.parse_args()
    try:
        res = run(a.tech, a.gds, a.top)
    except TableError as e:
        print("rule_table_drc: error: %s" % e, file=sys.stderr)
        sys.exit(2)
    total = sum(v["count"] for v in res.values())
    for rid, v in res.items():
        if v["count"]:
            print("%d %s (%s)" % (v["count"], rid, v["kit"]))
    print("rules %d total %d" % (len(res), total))
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"total": total, "rules": res}, f, indent=1, sort_keys=True)


if __name__ == "__main__":
    main()
