#!/usr/bin/env python3
"""Cell DRC sign-off: run one checker on the test arrangements of one cell and write its report.

usage: drc_run.py <step> <cell> [--build build] [--tech tech/rules.toml]
  step: drc_magic  Magic drc(full) on build/arrays/<cell>/{taps,array,stagger}.mag (flow/magic/drc.tcl)
        drc_mr     kit deck sky130A_mr.drc with -rd feol=1 -rd beol=1 -rd offgrid=1 on the .gds
        drc_lydrc  run-time copy of sky130A.lydrc with FEOL = true on the .gds
        drc_table  the rule-table check (flow/klayout/rule_table_drc.py) on the .gds
Each run happens in build/run/<step>/<cell>/ (kit files copied there at run time) and writes
build/reports/<step>/<cell>.json: {"cell", "step", "pass", "figure": error count, "detail"}.
Exit 0: pass; 1: errors found (report written); 2: could not run (no kit -> "nokit", no tool, no layout or top cell,
an empty top cell, a checker's report that is unreadable, cut short or has a line it cannot parse, a crash).

check(step, layout, top, run_dir) -> (total, {rule: n}) runs one checker on any layout: the must-fail cases
(tests/damage/damage_drc.py) run it unchanged on their damaged copies.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
STEPS = ("drc_magic", "drc_mr", "drc_lydrc", "drc_table")
PREFIX = "guardcell__"
LAYOUTS = ("taps", "array", "stagger")


class CannotRun(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    p = os.path.join(root, pdk, "libs.tech", *parts)
    if not root or not os.path.isfile(p):
        raise CannotRun("nokit: %s not found (PDK_ROOT=%r, PDK=%r)" % (p, root, pdk))
    return p


def tool(name):
    p = shutil.which(name)
    if not p:
        raise CannotRun("tool `%s` not found on PATH" % name)
    return p


def lyrdb_counts(path, top=None):
    """({category: items}, number of categories) of a KLayout report database. Fails closed (CannotRun): a file
    KLayout cannot read, a report of another top cell, items that the categories (and their sub-categories) do not
    account for."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(path)
    except Exception as e:  # klayout raises RuntimeError on a garbled file
        raise CannotRun("%s: cannot read the report database (%s)" % (path, str(e).splitlines()[0] if str(e) else e))
    if top is not None and db.top_cell_name != top:
        raise CannotRun("%s: report of top cell %r, not %r" % (path, db.top_cell_name, top))
    counts, ncat = {}, 0

    def walk(cat, name):
        nonlocal ncat
        ncat += 1
        subs = list(cat.each_sub_category())
        n = cat.num_items()
        if subs:
            # a category with sub-categories: its items are theirs
            for s in subs:
                walk(s, name + "." + s.name())
        elif n:
            counts[name] = counts.get(name, 0) + n

    for cat in db.each_category():
        walk(cat, cat.name())
    if sum(counts.values()) != db.num_items():
        raise CannotRun("%s: %d items, but its categories hold %d" % (path, db.num_items(), sum(counts.values())))
    return counts, ncat


def gds_top_check(layout, top):
    """A GDS input must hold its top cell with shapes under it: a checker given a layout without them would look at
    nothing and count no error."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(layout)
    except Exception as e:
        raise CannotRun("%s: cannot read the layout (%s)" % (layout, str(e).splitlines()[0] if str(e) else e))
    cell = ly.cell(top)
    if cell is None:
        raise CannotRun("%s: no cell %s" % (layout, top))
    if cell.bbox().empty():
        raise CannotRun("%s: top cell %s is empty" % (layout, top))


def parse_magic_report(text, where):
    """(figure, {rule: boxes}) of a flow/magic/drc.tcl report. Fails closed (CannotRun): a line that is none of
    "total <n>", "<n>\t<rule>", "count <m>", "end"; no total, count or end line (a report cut short); rule counts
    that do not add up to the total; a count that is zero while the total is not, or the other way round."""
    rules, total, count, end = {}, None, None, False
    for k, line in enumerate(text.splitlines(), 1):
        bad = "%s line %d: cannot parse %r" % (where, k, line)
        if end:
            raise CannotRun("%s line %d: text after the end line: %r" % (where, k, line))
        if line == "end":
            end = True
        elif line.startswith("total ") or line.startswith("count "):
            key, _, v = line.partition(" ")
            if not v.isdigit():
                raise CannotRun(bad)
            if (total if key == "total" else count) is not None:
                raise CannotRun("%s line %d: a second %s line" % (where, k, key))
            if key == "total":
                total = int(v)
            else:
                count = int(v)
        elif "\t" in line and total is not None and count is None:
            n, rule = line.split("\t", 1)
            if not n.isdigit() or int(n) == 0 or not rule.strip():
                raise CannotRun(bad)
            rules[rule] = rules.get(rule, 0) + int(n)
        else:
            raise CannotRun(bad)
    for what, v in (("total", total), ("count", count), ("end", end or None)):
        if v is None:
            raise CannotRun("%s: no %s line (report cut short?)" % (where, what))
    if sum(rules.values()) != total:
        raise CannotRun("%s: rule lines add up to %d, the total line says %d" % (where, sum(rules.values()), total))
    if (count == 0) != (total == 0):
        raise CannotRun("%s: Magic's error count %d and the rules' %d error boxes disagree" % (where, count, total))
    return max(total, count), rules


def run_magic(layout, top, run_dir):
    rc = os.path.join(run_dir, "sky130A.magicrc")
    shutil.copy(kit_file("magic", "sky130A.magicrc"), rc)
    rep = os.path.join(run_dir, os.path.basename(layout) + ".drc.txt")
    if os.path.exists(rep):
        os.remove(rep)
    env = dict(os.environ, GC_INPUT=os.path.abspath(layout), GC_TOP=top, GC_REPORT=rep)
    log = os.path.join(run_dir, os.path.basename(layout) + ".magic.log")
    with open(log, "w") as f:
        p = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", rc,
                            os.path.join(REPO, "flow", "magic", "drc.tcl")],
                           cwd=run_dir, env=env, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log, errors="replace").read()
    said = [l for l in text.splitlines() if l.startswith(("drc.tcl: ", "Error parsing"))]
    # a Tcl error in the script leaves Magic reading its (empty) input and exiting 0: the log is read too
    if p.returncode != 0 or 'DRC style is now "drc(full)"' not in text or not os.path.exists(rep) \
            or any(l.startswith("Error parsing") for l in said):
        raise CannotRun("magic DRC did not run on %s (exit %d%s; see %s)"
                        % (layout, p.returncode, (": " + said[-1]) if said else "", log))
    return parse_magic_report(open(rep, errors="replace").read(), rep)


def run_klayout_deck(deck, layout, top, run_dir, extra):
    rep = os.path.join(run_dir, os.path.basename(layout) + "." + os.path.basename(deck) + ".lyrdb")
    if os.path.exists(rep):
        os.remove(rep)
    log = rep + ".log"
    cmd = [tool("klayout"), "-b", "-r", deck, "-rd", "input=" + os.path.abspath(layout), "-rd", "report=" + rep]
    cmd += [a for kv in extra for a in ("-rd", kv)]
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not os.path.exists(rep):
        raise CannotRun("klayout %s failed on %s (see %s)" % (os.path.basename(deck), layout, log))
    counts, ncat = lyrdb_counts(rep, top)
    if ncat < 50:
        raise CannotRun("klayout %s checked almost nothing (%d rule categories) on %s" % (deck, ncat, layout))
    return sum(counts.values()), counts


def feol_lydrc(run_dir):
    src = kit_file("klayout", "drc", "sky130A.lydrc")
    text = open(src).read()
    old = "FEOL    = false"
    if text.count(old) != 1:
        raise CannotRun("%s: expected one `%s` line to switch on" % (src, old))
    text = text.replace(old, "FEOL    = true")
    # one thread: the machine is shared (does not change what is checked)
    text = text.replace("threads(4)", "threads(1)")
    dst = os.path.join(run_dir, "sky130A_feol.lydrc")
    with open(dst, "w") as f:
        f.write(text)
    return dst


def check(step, layout, top, run_dir, tech=None):
    """Run one checker on one layout (.mag for drc_magic unless a .gds is given)."""
    os.makedirs(run_dir, exist_ok=True)
    if not os.path.isfile(layout):
        raise CannotRun("%s missing" % layout)
    if layout.endswith(".gds"):
        gds_top_check(layout, top)
    if step == "drc_magic":
        return run_magic(layout, top, run_dir)
    if step == "drc_mr":
        deck = os.path.join(run_dir, "sky130A_mr.drc")
        shutil.copy(kit_file("klayout", "drc", "sky130A_mr.drc"), deck)
        return run_klayout_deck(deck, layout, top, run_dir,
                                ["feol=1", "beol=1", "offgrid=1", "thr=1", "top_cell=" + top])
    if step == "drc_lydrc":
        deck = feol_lydrc(run_dir)
        return run_klayout_deck(deck, layout, top, run_dir, [])
    if step == "drc_table":
        kit_file("magic", "sky130A.magicrc")  # same kit check as the other steps
        sys.path.insert(0, HERE)
        import rule_table_drc
        try:
            res = rule_table_drc.run(tech or os.path.join(REPO, "tech", "rules.toml"), layout, top)
        except rule_table_drc.TableError as e:
            raise CannotRun("rule table check: %s" % e)
        with open(os.path.join(run_dir, os.path.basename(layout) + ".table.json"), "w") as f:
            json.dump(res, f, indent=1, sort_keys=True)
        counts = {"%s (%s)" % (k, v["kit"]): v["count"] for k, v in res.items() if v["count"]}
        return sum(counts.values()), counts
    raise CannotRun("unknown step %s (one of %s)" % (step, ", ".join(STEPS)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("step", choices=STEPS)
    ap.add_argument("cell")
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--tech", default=os.path.join(REPO, "tech", "rules.toml"))
    a = ap.parse_args()
    build = os.path.abspath(a.build)
    run_dir = os.path.join(build, "run", a.step, a.cell)
    detail, figure = {}, 0
    try:
        for lay in LAYOUTS:
            ext = ".mag" if a.step == "drc_magic" else ".gds"
            path = os.path.join(build, "arrays", a.cell, lay + ext)
            if not os.path.isfile(path):
                raise CannotRun("%s missing (run `make cells`)" % path)
            top = "%s%s_%s" % (PREFIX, a.cell, lay)
            n, rules = check(a.step, path, top, run_dir, a.tech)
            detail[lay] = {"layout": os.path.relpath(path, build), "top": top, "errors": n, "rules": rules}
            figure += n
    except CannotRun as e:
        print("drc_run %s %s: %s" % (a.step, a.cell, e), file=sys.stderr)
        sys.exit(2)
    except Exception as e:  # a crash is a run that could not be judged, never a result
        print("drc_run %s %s: crashed: %s: %s" % (a.step, a.cell, type(e).__name__, e), file=sys.stderr)
        sys.exit(2)
    rep = {"cell": a.cell, "step": a.step, "pass": figure == 0, "figure": figure, "detail": detail}
    out = os.path.join(build, "reports", a.step, a.cell + ".json")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        json.dump(rep, f, indent=1, sort_keys=True)
    print("%s %s: %s, %d errors" % (a.step, a.cell, "pass" if rep["pass"] else "FAIL", figure))
    sys.exit(0 if rep["pass"] else 1)


if __name__ == "__main__":
    main()
