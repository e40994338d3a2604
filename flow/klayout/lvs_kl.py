#!/usr/bin/env python3
"""KLayout LVS of one cell with the sky130hd deck that OpenROAD-flow-scripts ships
($FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs), against the library CDL.

usage: lvs_kl.py <cell> [--gds X.gds] [--cdl X.cdl ...] [--tag T] [--reports DIR]
  default layout build/cells/<cell>/guardcell__<cell>.gds; default CDLs lib/guardcell.cdl (committed) and
  build/lib/guardcell.cdl (regenerated). Each CDL is one KLayout run in build/run/lvs_klayout/<name>/<n>/ with a
  run-time copy of the deck (unchanged) and of the GDS: the deck writes its lvs_report.lvsdb beside the layout.
Writes build/reports/lvs_klayout/<name>.json (name = T or the cell): pass when, for every CDL,
  - the deck prints "Congratulations! Netlists match." (it exits 0 either way), and
  - its cross-reference (lvs_report.lvsdb) matches the cell's circuit, every device and every pin, each layout
    pin paired with the schematic pin of the same name: the deck declares the inputs of *NAND2_1, *NOR2_1, ...
    interchangeable, so a swap of A and B would pass on its verdict alone;
  - the schematic circuit the deck read has its pins in the cell's order (signoff.port_order): KLayout pairs pins by
    name, so two ports swapped on the CDL's .SUBCKT line would pass the compare.
The deck's own tolerances (deck_tolerances) are what its compare allows on a device's W and L.
Exit 0: pass; 1: gate failed (report written); 2: could not run (no deck -> "nokit", no layout, no tool).
"""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
from signoff import StepError, load_cell, port_order, port_order_problems  # noqa: E402  (cell.toml, its port order)
BUILD = ROOT / "build"
PREFIX = "guardcell__"
STEP = "lvs_klayout"
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"


class CannotRun(Exception):
    pass


def deck_path():
    home = os.environ.get("FLOW_HOME", "")
    p = pathlib.Path(home) / "platforms" / "sky130hd" / "lvs" / "sky130hd.lylvs"
    if not home or not p.is_file():
        raise CannotRun(f"nokit: no KLayout sky130hd LVS deck {p} (set FLOW_HOME to OpenROAD-flow-scripts' flow/)")
    return p


UNITS_UM = {"nm": 1e-3, "um": 1.0, "": 1.0}


def deck_tolerances(text, device_class):
    """{"W": (absolute um, relative), "L": ...} that an LVS deck's `tolerance(class, param, :absolute => a,
    :relative => r)` lines give `device_class`; a parameter without a line is (0.0, 0.0): the deck sets none and
    KLayout's own compare of that parameter applies. A tolerance line that does not read stops (CannotRun)."""
    import html
    out = {"W": (0.0, 0.0), "L": (0.0, 0.0)}
    num = r"([0-9.eE+-]+?)(?:\.(nm|um))?"
    for line in html.unescape(text).splitlines():
        t = line.strip()
        if not t.startswith("tolerance("):
            continue
        m = re.fullmatch(r'tolerance\(\s*"([^"]+)"\s*,\s*"([^"]+)"((?:\s*,\s*:(?:absolute|relative)\s*=>\s*'
                         r'[0-9.eE+-]+(?:\.(?:nm|um))?)*)\s*\)', t)
        if not m:
            raise CannotRun(f"LVS deck: unreadable tolerance line '{t}'")
        if m.group(1) != device_class:
            continue
        vals = {"absolute": 0.0, "relative": 0.0}
        for k, v, u in re.findall(rf":(absolute|relative)\s*=>\s*{num}(?=\s*(?:,|$))", m.group(3)):
            vals[k] = float(v) * (UNITS_UM[u or ""] if k == "absolute" else 1.0)
        out[m.group(2).upper()] = (vals["absolute"], vals["relative"])
    return out


def schematic_pins(lvsdb, top):
    """The pins of circuit `top` in the schematic netlist the deck read (lvs_report.lvsdb), in their order."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ref = lvs.reference
    for c in ref.each_circuit():
        if c.name.lower() == top.lower():
            return [p.name() for p in sorted(c.each_pin(), key=lambda p: p.id())]
    return None


def xref(lvsdb, top):
    """(circuit status, [(layout device, schematic device, status)], [(layout pin, schematic pin, status)]) of the
    top circuit in the deck's lvs_report.lvsdb."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or a.name.lower() != top.lower():
            continue
        devs = [(d.first().expanded_name() if d.first() else None, d.second().expanded_name() if d.second() else None,
                 str(d.status())) for d in x.each_device_pair(cp)] if b else []
        pins = [(p.first().name() if p.first() else None, p.second().name() if p.second() else None, str(p.status()))
                for p in x.each_pin_pair(cp)] if b else []
        return str(cp.status()), devs, pins
    return "no circuit", [], []


def run_one(deck, gds, top, cdl, run, order):
    """One KLayout run of the deck; returns (ok, figure, problems). `order`: the cell's port order."""
    if shutil.which("klayout") is None:
        raise CannotRun("tool 'klayout' not on PATH")
    # a CDL without the cell is a failed gate (as signoff.py lvscdl judges it), not a run that could not start
    if not re.search(rf"^\.SUBCKT\s+{re.escape(top)}\s", cdl.read_text(errors="replace"), re.M | re.I):
        return False, {"result": "FAIL", "deck": "no subckt", "devices": 0, "pins": 0}, [f"no .SUBCKT {top} in {cdl}"]
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    d = run / deck.name
    shutil.copy(deck, d)
    lay = run / f"{top}.gds"
    shutil.copy(gds, lay)
    log = run / "klayout.log"
    with open(log, "w") as f:
        p = subprocess.run(["klayout", "-b", "-r", str(d), "-rd", f"in_gds={lay}", "-rd", f"cdl_file={cdl}",
                            "-rd", f"target_netlist={run / (top + '.extracted.cir')}"],
                           cwd=run, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    lvsdb = run / "lvs_report.lvsdb"
    if p.returncode != 0 or not lvsdb.exists():
        tail = "\n".join(text.splitlines()[-10:])
        raise CannotRun(f"klayout LVS of {top} against {cdl} failed (exit {p.returncode}, no {lvsdb.name}); "
                        f"log {log}:\n{tail}")
    problems = []
    verdict = "match" if MATCH_LINE in text and MISMATCH_LINE not in text else "no match"
    if verdict != "match":
        problems.append("the deck says: Netlists don't match")
    status, devs, pins = xref(lvsdb, top)
    if status != "Match":
        problems.append(f"circuit {top}: {status}")
    bad_dev = [f"{a}/{b}: {s}" for a, b, s in devs if s != "Match" or a is None or b is None]
    if bad_dev:
        problems.append("devices " + ", ".join(bad_dev))
    bad_pin = [f"{a}->{b}" for a, b, s in pins if s != "Match" or a is None or b is None or a != b]
    if bad_pin:
        problems.append("pins not paired with their namesakes: " + ", ".join(bad_pin))
    got = schematic_pins(lvsdb, top)
    problems += port_order_problems([p.upper() for p in got] if got is not None else None,
                                    [p.upper() for p in order], f"the .SUBCKT line of {cdl.name} as KLayout read it")
    fig = {"result": verdict if not problems else "FAIL", "deck": verdict, "devices": len(devs), "pins": len(pins)}
    return not problems, fig, problems


def check(cell, gds=None, cdls=None, tag=None, reports=None):
    deck = deck_path()
    c = load_cell(cell)
    top = c["name"]
    gds = pathlib.Path(gds).resolve() if gds else BUILD / "cells" / cell / f"{PREFIX}{cell}.gds"
    if not gds.is_file():
        raise CannotRun(f"no layout {gds} (run `make cells`)")
    cdls = [pathlib.Path(x).resolve() for x in cdls] if cdls else [ROOT / "lib" / "guardcell.cdl",
                                                                 BUILD / "lib" / "guardcell.cdl"]
    for x in cdls:
        if not x.is_file():
            raise CannotRun(f"no CDL {x}" + (" (run `make char`)" if BUILD in x.parents else ""))
    name = tag or cell
    oks, figs, details = [], {}, []
    for k, cdl in enumerate(cdls):
        ok, fig, problems = run_one(deck, gds, top, cdl, BUILD / "run" / STEP / name / str(k), port_order(c))
        label = str(cdl.relative_to(ROOT)) if ROOT in cdl.parents else str(cdl)
        oks.append(ok)
        figs[label] = fig
        details.append(f"{label}: " + ("; ".join(problems) if problems else
                                       f"match ({fig['devices']} devices, {fig['pins']} pins by name, "
                                       f"port order {' '.join(port_order(c))})"))
    ok = all(oks)
    first = next(iter(figs.values()))
    figure = {"result": "match" if ok else "FAIL", "devices": first["devices"], "cdl": figs}
    rep = {"cell": cell, "step": STEP, "pass": ok, "figure": figure,
           "detail": f"{gds.name} with {deck.name} ($FLOW_HOME, unchanged): " + " | ".join(details)}
    out = pathlib.Path(reports).resolve() if reports else BUILD / "reports"
    (out / STEP).mkdir(parents=True, exist_ok=True)
    (out / STEP / f"{name}.json").write_text(json.dumps(rep, indent=1) + "\n")
    print(f"{STEP} {name}: {'PASS' if ok else 'FAIL'} ({rep['detail']})")
    return 0 if ok else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--cdl", action="append")
    ap.add_argument("--tag")
    ap.add_argument("--reports", help="report folder (default build/reports; the damaged copies write elsewhere)")
    a = ap.parse_args(argv)
    try:
        return check(a.cell, a.gds, a.cdl, a.tag, a.reports)
    except (CannotRun, StepError) as e:
        print(f"lvs_kl {a.cell}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
