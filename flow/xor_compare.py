#!/usr/bin/env python3
"""The XOR/XNOR comparison report (docs/xor_compare.md): our XOR/XNOR cells beside the kit's 3.3 V xor2_1 + xnor2_1
(extracted, and their CDL at schematic level), sky130_fd_sc_hd xor2_1 + xnor2_1 at 1.8 V (its netlists and models
under $PDK_ROOT, its own inv_1 as driver; its Liberty figures beside) and Table I of the paper that
tests/cases/xor_compare.toml [paper] names by title (Performance Analysis of XOR and XNOR Gates Using Different Logic
Styles, section III) with its ranking beside ours. A comparison, never a pass mark (the targets are judged by
flow/twins.py and tests/test_twins.py).

    xor_compare.py run     simulate every row -> build/run/twin/compare/xor_compare.json, then docs/xor_compare.md
    xor_compare.py doc     docs/xor_compare.md from that JSON

Every row runs in flow/twins.py's sequence bench (a driver on every input, the twelve transitions between the four
input states, 10 fF on every output; energy over one Gray cycle of input states from VPWR and the drivers), and
its leakage per input state (DUT alone, inputs at DC). The kit cells' extractions are twins.py's (build/run/twin/
kit/<cell>/, never extracted here); where its twin report measured a cell and its kit pair in this same bench (a
cell with pass inputs), the extracted rows of ours and of each kit cell are read from that report
(build/reports/twin/<cell>.json), not simulated again. Conditions and quoted figures: tests/cases/xor_compare.toml;
the bench: tests/cases/twins.toml [bench]. Exit 0 = written, 2 = could not run (message on stderr).
"""
import argparse
import json
import os
import pathlib
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402
import signoff  # noqa: E402
import twins  # noqa: E402
from worst import greatest, least  # noqa: E402  (every worst-of here; tests/test_xor_compare.py: both orders)

CONF = ROOT / "tests" / "cases" / "xor_compare.toml"
RUN = twins.RUNS / "compare"
JSON = RUN / "xor_compare.json"
DOC = ROOT / "docs" / "xor_compare.md"
XOR = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}


class CompareError(Exception):
    pass


REFS = pathlib.Path(os.environ.get("GUARDCELL_REFS", ROOT.parent / "shared" / "refs"))


def paper_path(conf):
    """The reference document [paper] title names: the one copy under ../shared/refs whose first non-blank line is
    that title (the documents are cited by title, never by file name)."""
    title = conf["paper"].get("title")
    if not title:
        raise CompareError(f"{CONF}: [paper] has no title")
    hits = []
    for p in sorted(REFS.glob("*.txt")):
        first = next((ln for ln in p.read_text(errors="replace").splitlines() if ln.strip()), "")
        if first.strip().lstrip("#").strip() == title:
            hits.append(p)
    if len(hits) != 1:
        raise CompareError(f"{CONF}: [paper] title {title!r}: {len(hits)} documents under {REFS} carry it as their title")
    return hits[0]


def load_conf(path=CONF):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no comparison conditions {path}")
    with open(path, "rb") as f:
        c = tomllib.load(f)
    hd = c.get("hd")
    if not isinstance(hd, dict):
        raise CompareError(f"{path}: no [hd] table")
    for key in ("library", "cells", "driver", "corners", "leakage_corners", "liberty_corners", "corner"):
        if key not in hd:
            raise CompareError(f"{path}: [hd] has no '{key}'")
    for cn in hd["corners"] + hd["leakage_corners"] + hd["liberty_corners"]:
        cv = hd["corner"].get(cn)
        if not isinstance(cv, dict) or {"process", "temperature_c", "vdd_v"} - set(cv):
            raise CompareError(f"{path}: [hd.corner.{cn}] needs process, temperature_c, vdd_v")
    for key in ("cell", "input", "output"):
        if key not in hd["driver"]:
            raise CompareError(f"{path}: [hd] driver has no '{key}'")
    rows = (c.get("paper") or {}).get("row")
    if not rows:
        raise CompareError(f"{path}: no [[paper.row]]")
    for i, r in enumerate(rows):
        for key in ("circuit", "transistors", "delay_xor_ps", "delay_xnor_ps", "power_nw", "pdp_aj"):
            if key not in r:
                raise CompareError(f"{path}: paper.row[{i}] ({r.get('circuit', '?')}) has no '{key}'")
    return c


def xor_cells():
    """Folder -> (intent, {"xor": output, "xnor": output}) of every logic cell whose outputs give A^B and !(A^B) of
    its two inputs (by truth table, whatever the function's spelling)."""
    out = {}
    for cell, c in twins.logic_cells().items():
        if len(c["inputs"]) != 2:
            continue
        kinds = {}
        for o, f in c["functions"].items():
            fn = fullrail.compile_function(f, c["inputs"])
            tt = {k: int(bool(fn(dict(zip(c["inputs"], k))))) for k in XOR}
            if tt == XOR:
                kinds["xor"] = o
            elif tt == {k: 1 - v for k, v in XOR.items()}:
                kinds["xnor"] = o
        if {"xor", "xnor"} <= set(kinds):
            out[cell] = (c, kinds)
    return out


# ----------------------------------------------------------------------------------------------------------------
# netlists
def hd_netlist(conf):
    """The hd cells of the comparison and its driver, cut from the kit's library netlist into a run-time file."""
    hd = conf["hd"]
    k, _ = signoff.kit()
    src = k / "libs.ref" / hd["library"] / "spice" / f"{hd['library']}.spice"
    if not src.is_file():
        raise CompareError(f"nokit: no {src}")
    text = src.read_text()
    want = list(hd["cells"].values()) + [hd["driver"]["cell"]]
    parts = []
    for name in want:
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not m:
            raise CompareError(f"{src}: no .subckt {name}")
        parts.append(m.group(0))
    d = RUN / "hd"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{hd['library']}_subset.spice"
    out.write_text(f"* run-time copy of {', '.join(want)} from {src}\n" + "\n\n".join(parts) + "\n")
    return out


def devices(net, subckt):
    """Transistors of one subckt of a netlist."""
    text = re.sub(r"\n\+", " ", pathlib.Path(net).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.M | re.S | re.I)
    return sum(1 for l in m.group(0).splitlines() if l[:1] in "XxMm" and re.search(r"[np]fet", l))


# ----------------------------------------------------------------------------------------------------------------
# measuring
def per_output(fig):
    """Worst delay and transition per output at each corner, from the sequence bench's windows."""
    out = {}
    for cn, f in fig["timing"].items():
        arcs = {}
        for w in f["windows"]:
            for name, x in w["outputs"].items():
                if "delay_ns" in x:
                    arcs.setdefault(name, []).append(x)
        out[cn] = {name: {k: greatest((x[k] for x in xs), what=f"{cn} {name}: {k}")
                          for k in ("delay_ns", "transition_ns", "pin_delay_ns")} for name, xs in arcs.items()}
    return out


def slim(fig):
    """The figures the report needs (the windows' details stay in the run folders; their pin transitions are kept
    until the hd Liberty is read at them)."""
    keep = ("worst_delay_ns", "worst_edge", "worst_pin", "worst_side", "worst_output", "worst_transition_ns",
            "worst_transition_at", "energy_pj", "energy_vpwr_pj", "energy_driver_pj", "energy_vpb_pj",
            "energy_bare_drivers_pj", "glitch_v", "cycles")
    return {"timing": {cn: {k: f[k] for k in keep} for cn, f in fig["timing"].items()},
            "outputs": per_output(fig), "leakage_nw": fig["leakage_nw"],
            "windows": {cn: [{"pin_transition_ns": w["pin_transition_ns"]} for w in f["windows"]]
                        for cn, f in fig["timing"].items()}}


def measure(dut, spec, b, run, title):
    return slim(twins.measure_all({cn: dut for cn in set(b["corners"]) | set(b["leakage_corners"])}, spec, b, run,
                                  title, sequence=True))


def shared(duts, spec, b, run, title):
    """A pair on one driver set (the way a block would drive both): total energy per Gray cycle direction, the
    larger; each cell's VPWR plus the drivers once."""
    out = {}
    for cn in b["corners"]:
        figs = twins.measure_sequence(duts, spec, dict(b, corners=[cn]), run, title)
        out[cn] = shared_figures([f[cn] for f in figs])
    return out


def shared_figures(figs):
    """A pair's figures at one corner from its cells measured on one driver set: the energy of the Gray cycle
    direction that draws more (each cell's VPWR, the drivers once), the worst delay and transition over its cells."""
    dirs = figs[0]["cycles"]
    tot = {d: sum(f["cycles"][d]["vpwr_pj"] for f in figs) + dirs[d]["drivers_pj"] for d in dirs}
    return {"energy_pj": greatest(tot.values(), what="shared drivers: cycle energy"),
            "worst_delay_ns": greatest((f["worst_delay_ns"] for f in figs), what="shared drivers: worst delay"),
            "worst_transition_ns": greatest((f["worst_transition_ns"] for f in figs),
                                            what="shared drivers: worst transition")}


def combine(figs, b):
    """A pair as one row: worst delay and transition over its cells, energy and leakage summed."""
    out = {"timing": {}, "leakage_nw": {}, "outputs": {}}
    for cn in b["corners"]:
        ts = [f["timing"][cn] for f in figs]
        out["timing"][cn] = {"worst_delay_ns": greatest((t["worst_delay_ns"] for t in ts), what="pair: worst delay"),
                             "worst_transition_ns": greatest((t["worst_transition_ns"] for t in ts),
                                                             what="pair: worst transition"),
                             "energy_pj": sum(t["energy_pj"] for t in ts),
                             "energy_bare_drivers_pj": sum(t["energy_bare_drivers_pj"] for t in ts)}
        out["outputs"][cn] = {o: v for f in figs for o, v in f["outputs"][cn].items()}
    for cn in b["leakage_corners"]:
        out["leakage_nw"][cn] = {st: sum(f["leakage_nw"][cn][st] for f in figs) for st in figs[0]["leakage_nw"][cn]}
    return out


_LTOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))', re.S)


def liberty_cell(path, name):
    """The group of cell `name` in a Liberty file, as nested dicts: {"attrs": {}, "complex": {}, "groups": [(kind,
    args, group)]}. Only that cell's text is parsed (the hd Liberty is 13 MB)."""
    text = pathlib.Path(path).read_text()
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text)
    if not m:
        raise CompareError(f"{path}: no cell {name}")
    depth, i = 1, m.end()
    while depth:
        j = text.find("}", i)
        k = text.find("{", i)
        if j < 0:
            raise CompareError(f"{path}: cell {name}: unbalanced braces")
        if 0 <= k < j:
            depth, i = depth + 1, k + 1
        else:
            depth, i = depth - 1, j + 1
    body = re.sub(r"/\*.*?\*/|\\\n", " ", text[m.end():i - 1], flags=re.S)
    toks = [t for t in _LTOK.findall(body)]
    toks = [(q or p_ or w) for q, p_, w in toks]
    pos = 0

    def group():
        nonlocal pos
        g = {"attrs": {}, "complex": {}, "groups": []}
        while pos < len(toks) and toks[pos] != "}":
            name_ = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g["attrs"][name_] = toks[pos + 1].strip('"')
                pos += 2
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                args = []
                pos += 1
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = group()
                    pos += 1                                   # "}"
                    g["groups"].append((name_, args, sub))
                else:
                    g["complex"][name_] = args
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
            else:
                raise CompareError(f"{path}: cell {name}: unexpected '{toks[pos]}' after '{name_}'")
        return g

    return group()


def table_at(tab, x, y):
    """Bilinear value of an NLDM table (index_1 = input transition, index_2 = load) at (x, y), linear beyond."""
    i1 = [float(v) for v in tab["complex"]["index_1"][0].split(",")]
    i2 = [float(v) for v in tab["complex"]["index_2"][0].split(",")]
    vals = [[float(v) for v in row.split(",")] for row in tab["complex"]["values"]]

    def seg(ix, v):
        k = max(0, min(len(ix) - 2, next((n - 1 for n, a in enumerate(ix) if a >= v), len(ix) - 1)))
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b_, fb = seg(i2, y)
    row = lambda r: vals[r][b_] + (vals[r][b_ + 1] - vals[r][b_]) * fb
    return row(a) + (row(a + 1) - row(a)) * fa


def liberty_figures(path, name, pin_tr_ns, load_pf):
    """One cell of a Liberty: leakage per state (state = the inputs' levels in alphabetical pin order), area, and
    over every timing arc at (pin_tr_ns, load_pf): the worst delay and transition, the largest internal energy."""
    g = liberty_cell(path, name)
    leak = {}
    for kind, _, sub in g["groups"]:
        if kind == "leakage_power" and "when" in sub["attrs"]:
            terms = sub["attrs"]["when"].split("&")
            st = "".join("0" if t.startswith("!") else "1" for t in sorted(terms, key=lambda t: t.lstrip("!")))
            leak[st] = float(sub["attrs"]["value"])
    arcs = []
    for kind, args, pin in g["groups"]:
        if kind != "pin" or pin["attrs"].get("direction") != "output":
            continue
        for k2, _, sub in pin["groups"]:
            rel = sub["attrs"].get("related_pin", "")
            for k3, _, tab in sub["groups"]:
                at_ = f"{rel}->{args[0]} {k3}" + (f" when {sub['attrs']['when']}" if "when" in sub["attrs"] else "")
                if k3 in LIB_KEYS:
                    arcs.append((k3, table_at(tab, pin_tr_ns, load_pf), at_))
    worst = arc_worst(arcs, f"{path}: cell {name}")
    return {"area_um2": float(g["attrs"]["area"]), "leakage_nw": leak,
            "worst_delay_ns": worst["delay"][0], "worst_delay_at": worst["delay"][1],
            "transition_ns": worst["transition"][0], "transition_at": worst["transition"][1],
            "internal_pj": worst["power"][0], "internal_at": worst["power"][1],
            "at": {"pin_transition_ns": pin_tr_ns, "load_pf": load_pf}}


LIB_KEYS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
            "fall_transition": "transition", "rise_power": "power", "fall_power": "power"}


def arc_worst(arcs, where):
    """{figure: (value, where)}: the largest delay, transition and internal energy over a cell's arcs [(table kind,
    value, where)]; a figure with no arc stops the comparison (no zero stands in)."""
    return {key: greatest(((v, at_) for k3, v, at_ in arcs if LIB_KEYS[k3] == key), key=lambda x: x[0],
                          what=f"{where}: {key} tables") for key in ("delay", "transition", "power")}


def liberty_file(conf, corner):
    k, _ = signoff.kit()
    p = k / "libs.ref" / conf["hd"]["library"] / "lib" / f"{conf['hd']['library']}__{corner}.lib"
    if not p.is_file():
        raise CompareError(f"nokit: no Liberty {p}")
    return p


def run(conf):
    spec = signoff.load_spec()
    t = twins.load_twins()
    b = t["bench"]
    site = spec["library"]["site_width_um"] * spec["library"]["row_height_um"]
    cells = xor_cells()
    if not cells:
        raise CompareError("no logic cell under cells/ gives A^B and !(A^B)")
    jobs = {}                                       # name -> callable giving its figures
    meta = {}
    seq = {}                                        # cell -> its twin report is of the sequence bench
    for cell, (c, kinds) in cells.items():
        tw = (t.get("twin") or {}).get(cell)
        if not tw or len(twins.twin_kits(tw)) < 2:
            raise CompareError(f"{twins.TWINS.relative_to(ROOT)}: no [twin.{cell}] pair of kit cells")
        sch = signoff.schematic(cell)
        jobs[f"{cell}:schematic"] = lambda c=c, sch=sch, cell=cell: measure(
            twins.Dut(sch, c["name"], c), spec, b, RUN / cell / "schematic", c["name"])
        nets = {cn: twins.our_netlist(c, spec["corners"][cn]["rc"])
                for cn in set(b["corners"]) | set(b["leakage_corners"])}
        extracted = all(nets.values())
        # twins.py measured this cell and its kit pair already: in the sequence bench (a cell with pass inputs) its
        # report holds the very figures this comparison needs, and they are read, not simulated again
        rep = twins.twin_report(cell, t)
        seq[cell] = bool(rep.get("bench"))
        if extracted and seq[cell]:
            want = {cn: str(n.relative_to(ROOT)) for cn, n in nets.items()}
            if rep.get("status") != "measured" or rep["ours"].get("netlists") != want:
                raise CompareError(f"{twins.rel(twins.REPORTS / f'{cell}.json')}: {cell} not measured on its "
                                   f"extraction {sorted(set(want.values()))}: run `make twins` first")
            jobs[f"{cell}:extracted"] = lambda f=slim(rep["ours"]): f
        elif extracted:
            jobs[f"{cell}:extracted"] = lambda c=c, nets=nets, cell=cell: slim(twins.measure_all(
                {cn: twins.Dut(n, c["name"], c) for cn, n in nets.items()}, spec, b, RUN / cell / "extracted",
                c["name"], sequence=True))
        sites, sites_from = twins.our_sites(c, spec["library"]["site_width_um"])
        meta[cell] = {"name": c["name"], "inputs": c["inputs"], "kinds": kinds, "extracted": extracted,
                      "sites": sites, "sites_from": sites_from, "area_um2": sites * site,
                      "transistors": devices(sch, c["name"]), "schematic": str(sch.relative_to(ROOT)),
                      "netlists": {cn: str(n.relative_to(ROOT)) for cn, n in nets.items() if n},
                      "kits": twins.kit_outputs(tw, c, cell), "pins": tw.get("pins", {})}
    kit, kit_net = {}, {}
    for cell, m in meta.items():
        c = cells[cell][0]
        for k, outs in m["kits"].items():
            if k in kit:
                continue
            if seq[cell]:
                fig = twins.reported_kit(cell, k, t, outs, sequence=True)
                net = ROOT / fig["netlist"]
                jobs[f"{k}:extracted"] = lambda f=slim(fig): f
            else:
                net = twins.kit_extraction(k)
                jobs[f"{k}:extracted"] = lambda k=k, net=net, c=c, outs=outs, p=m["pins"]: measure(
                    twins.Dut(net, k, c, p, outs), spec, b, RUN / "kit" / k / "extracted", k)
            kit_net[k] = net
            (RUN / "kit").mkdir(parents=True, exist_ok=True)
            cdl = twins.cdl_to_spice(twins.kit_hvl() / "cdl" / f"{k}.cdl", RUN / "kit" / f"{k}.sch.spice")
            kit[k] = {"sites": twins.kit_sites(k, spec["library"]["site_width_um"]),
                      "transistors": devices(cdl, k), "netlist": str(net.relative_to(ROOT)),
                      "cdl": str(cdl.relative_to(ROOT)), "outputs": outs}
            kit[k]["area_um2"] = kit[k]["sites"] * site
            jobs[f"{k}:schematic"] = lambda k=k, cdl=cdl, c=c, outs=outs, p=m["pins"]: measure(
                twins.Dut(cdl, k, c, p, outs), spec, b, RUN / "kit" / k / "schematic", k)
        ks = list(m["kits"])
        jobs[f"{cell}:kitpair_shared"] = lambda ks=ks, m=m, c=c: shared(
            [twins.Dut(kit_net[k], k, c, m["pins"], m["kits"][k]) for k in ks], spec, b,
            RUN / "kit" / "shared", "+".join(ks))
    # hd at 1.8 V: its corners, its driver, its netlists
    hd = conf["hd"]
    hnet = hd_netlist(conf)
    hspec = dict(spec, corners=hd["corner"])
    hb = dict(b, corners=hd["corners"],
              leakage_corners=list(dict.fromkeys(hd["leakage_corners"] + hd["liberty_corners"])),
              driver_cell={"net": hnet, "subckt": hd["driver"]["cell"], "input": hd["driver"]["input"],
                           "output": hd["driver"]["output"]})
    any_cell = next(iter(cells.values()))[0]
    for o, k in hd["cells"].items():
        if o not in any_cell["outputs"]:
            raise CompareError(f"{CONF.relative_to(ROOT)}: [hd] cells: {o} is not an output of {any_cell['name']}")
        jobs[f"{k}:hd"] = lambda k=k, o=o: measure(twins.Dut(hnet, k, any_cell, None, [o]), hspec, hb,
                                                   RUN / "hd" / k, k)
    with ThreadPoolExecutor(max_workers=int(b["jobs"])) as ex:
        futs = {name: ex.submit(f) for name, f in jobs.items()}
        figs = {name: f.result() for name, f in futs.items()}
    hd_meta = {}
    for o, k in hd["cells"].items():
        # its Liberty at the bench's own pin transition (the hd inv_1's edge, largest over the windows) and load
        win = [w for cn in hd["corners"] for w in figs[f"{k}:hd"]["windows"][cn]]
        tr = largest_pin_transition(win, f"{k} in the hd bench")
        hd_meta[k] = {"transistors": devices(hnet, k), "outputs": [o],
                      "liberty": {cn: liberty_figures(liberty_file(conf, cn), k, tr, b["load_ff"] * 1e-3)
                                  for cn in hd["liberty_corners"]}}
    for f in figs.values():
        f.pop("windows", None)
    res = {"bench": {k: b[k] for k in ("driver_wn_um", "driver_wp_um", "driver_l_um", "ramp_ns", "ramp_lo_pct",
                                       "ramp_hi_pct", "load_ff", "window_ns", "corners", "leakage_corners")},
           "hd_bench": {"corners": hd["corners"], "leakage_corners": hd["leakage_corners"],
                        "corner": hd["corner"], "driver": hd["driver"]["cell"]},
           "ours": meta, "kit": kit, "hd": hd_meta, "figures": figs,
           "site_area_um2": site}
    RUN.mkdir(parents=True, exist_ok=True)
    JSON.write_text(json.dumps(res, indent=1) + "\n")
    print(f"xor_compare: wrote {JSON.relative_to(ROOT)}")
    return res


# ----------------------------------------------------------------------------------------------------------------
# docs/xor_compare.md
def f3(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


def g3(x):
    return "-" if x is None else f"{x:.3g}"


def largest_pin_transition(windows, where):
    """The bench's own pin transition at which the hd Liberty is read: the largest over the windows that have one."""
    return greatest((w["pin_transition_ns"] for w in windows if w["pin_transition_ns"] is not None),
                    what=f"{where}: pin transition")


def largest_pin_delay(outputs, where):
    """The bench's pin delay of a cell: the largest over its outputs (per_output's figures)."""
    return greatest((v["pin_delay_ns"] for v in outputs.values()), what=f"{where}: pin delay")


def ratio_span(values, where):
    """(least, greatest) of a list of ratios."""
    return least(values, what=where), greatest(values, what=where)


def paper_worst_delay(row):
    """A row of the paper's Table I: the larger of its XOR and XNOR delays (its PDP uses the larger)."""
    return greatest((row["delay_xor_ps"], row["delay_xnor_ps"]), what=f"{row.get('circuit', '?')}: delays")


def rank(values):
    """1-based rank of each value (smaller is better; ties share a rank); None stays None."""
    got = sorted(v for v in values if v is not None)
    return [None if v is None else 1 + got.index(v) for v in values]


def rows_of(res):
    """The report's rows: (label, level, figures, area, transistors, supply note), in table order."""
    figs, out = res["figures"], []
    for cell, m in res["ours"].items():
        x, y = m["kinds"]["xor"], m["kinds"]["xnor"]
        out.append({"label": f"ours {cell}", "level": "schematic", "key": f"{cell}:schematic",
                    "fig": figs[f"{cell}:schematic"], "area": m["area_um2"], "sites": m["sites"],
                    "sites_from": None if m["sites_from"].endswith(".lef") else "cell.toml, not drawn",
                    "transistors": m["transistors"], "vdd": "3.3 V", "xor": x, "xnor": y, "cell": cell})
        out.append({"label": f"ours {cell}", "level": "extracted", "key": f"{cell}:extracted",
                    "fig": figs.get(f"{cell}:extracted"), "area": m["area_um2"], "sites": m["sites"],
                    "sites_from": None if m["sites_from"].endswith(".lef") else "cell.toml, not drawn",
                    "transistors": m["transistors"], "vdd": "3.3 V", "xor": x, "xnor": y, "cell": cell})
        ks = list(m["kits"])
        for level in ("extracted", "schematic"):
            parts = []
            for k in ks:
                kk = res["kit"][k]
                o = kk["outputs"][0]
                parts.append(figs[f"{k}:{level}"])
                out.append({"label": f"kit {k}", "level": level, "key": f"{k}:{level}", "fig": figs[f"{k}:{level}"],
                            "area": kk["area_um2"], "sites": kk["sites"], "transistors": kk["transistors"],
                            "vdd": "3.3 V", "xor": o if o == x else None, "xnor": o if o == y else None})
            out.append({"label": "kit pair " + " + ".join(twins.short(k) for k in ks), "level": level,
                        "key": f"{cell}:kitpair:{level}", "fig": combine(parts, res["bench"]),
                        "area": sum(res["kit"][k]["area_um2"] for k in ks),
                        "sites": sum(res["kit"][k]["sites"] for k in ks),
                        "transistors": sum(res["kit"][k]["transistors"] for k in ks), "vdd": "3.3 V",
                        "xor": x, "xnor": y, "pair": True, "cell": cell})
    hd = res["hd"]
    hb = {"corners": res["hd_bench"]["corners"], "leakage_corners": res["hd_bench"]["leakage_corners"]}
    parts = []
    for k, h in hd.items():
        lib = next(iter(h["liberty"].values()))
        parts.append(figs[f"{k}:hd"])
        out.append({"label": f"hd {k}", "level": "kit netlist", "key": f"{k}:hd", "fig": figs[f"{k}:hd"],
                    "area": lib["area_um2"] if lib else None, "transistors": h["transistors"], "vdd": "1.8 V",
                    "xor": h["outputs"][0] if h["outputs"][0] == "X" else None,
                    "xnor": h["outputs"][0] if h["outputs"][0] == "Y" else None, "hd": True})
    out.append({"label": "hd pair " + " + ".join(k.removeprefix("sky130_fd_sc_hd__") for k in hd),
                "level": "kit netlist",
                "key": "hd:pair", "fig": combine(parts, hb), "hd": True, "pair": True, "vdd": "1.8 V",
                "area": sum(next(iter(h["liberty"].values()))["area_um2"] for h in hd.values()),
                "transistors": sum(h["transistors"] for h in hd.values()), "xor": "X", "xnor": "Y"})
    return out


def sites(r):
    """Width in 0.48 um sites (3.3 V rows); ours from its drawn LEF, else its intent."""
    if r.get("sites") is None:
        return "-"
    return f"{r['sites']}" + (f" ({r['sites_from']})" if r.get("sites_from") else "")


def write_doc(res, conf, path=DOC):
    b, hb = res["bench"], res["hd_bench"]
    rows = rows_of(res)
    c3 = b["corners"]
    chd = hb["corners"]
    L = ["# The CPL XOR/XNOR beside the kit's cells and the seed paper",
         "",
         "Written by `flow/xor_compare.py` (`make xor-compare`); do not edit. A comparison, never a pass mark: the",
         "sizing targets are judged in docs/twins.md (tests/cases/twins.toml, tests/test_twins.py).",
         "",
         "One bench for every row: flow/twins.py's sequence bench. Every input has its own driver (3.3 V rows: an",
         "inverter of the kit's g5v0d10v5 devices, N %s / P %s, L %s um; 1.8 V rows: the hd library's own %s),"
         % (b["driver_wn_um"], b["driver_wp_um"], b["driver_l_um"], hb["driver"]),
         "its input a linear ramp of %s ns %g-%g %%; the inputs walk through the twelve transitions between the four"
         % (b["ramp_ns"], b["ramp_lo_pct"], b["ramp_hi_pct"]),
         "input states (single and double changes); %s fF on every output. Delay: driver input 50 %% to output 50 %%,"
         % b["load_ff"],
         "worst over the transitions and outputs (a double change switches no output). Transition: 20-80 % at the",
         "output. Energy: one cycle of input states (00 01 11 10 00 or its reverse, the larger), counted from the",
         "cell's VPWR and the drivers' supplies together (the drivers' charge into the pass inputs included; VPB, the",
         "n-well, is not). A pair of kit cells is two DUTs each with its own drivers, its energy their sum (two",
         "driver sets; the row \"on one driver set\" drives both from one). Leakage: the DUT alone, inputs at DC,",
         "gmin 1e-18, -sum(V*I) over VPWR, VPB and the inputs. 3.3 V rows: the kit's 3.3 V cells from",
         "../shared/kit-hvl (GDS extracted with Magic as ours; CDL at schematic level); 1.8 V rows: sky130_fd_sc_hd",
         "netlists and models under $PDK_ROOT, corner %s." % ", ".join(chd),
         ""]
    ours_ex = [r for r in rows if r["key"].endswith(":extracted") and r.get("cell") and not r.get("pair")
               and r["label"].startswith("ours")]
    if any(r["fig"] is None for r in ours_ex):
        L += ["Ours is not drawn yet on this branch: its rows are its schematic (cells/<cell>/<name>.spice); the",
              "extracted rows appear when build/ext/<rc>/ holds its extraction (`make xor-compare` after the layout).",
              ""]
    # ---- timing and energy
    L += ["## Delay, transition, energy, area", "",
          "| row | level | VDD | transistors | sites | area (um2) | " +
          " | ".join(f"worst delay {cn} (ns) | XOR / XNOR output (ns) | worst transition {cn} (ns) | energy {cn} (pJ)"
                     for cn in c3) + " |",
          "|---|---|---|---|---|---|" + "---|---|---|---|" * len(c3)]
    for r in rows:
        if r["fig"] is None:
            L.append(f"| {r['label']} | {r['level']} | {r['vdd']} | {r['transistors']} | {sites(r)} | "
                     f"{f3(r['area'], 2)} | " + " | ".join("not drawn yet | | |" for _ in c3) + " |")
            continue
        cells = []
        for i, cn in enumerate(c3):
            hcn = chd[i] if r.get("hd") and i < len(chd) else None
            use = hcn if r.get("hd") else cn
            t = r["fig"]["timing"].get(use) if use else None
            if not t:
                cells.append("- | | |")
                continue
            po = r["fig"]["outputs"][use]
            xo = f3(po[r["xor"]]["delay_ns"]) if r.get("xor") in po else "-"
            yo = f3(po[r["xnor"]]["delay_ns"]) if r.get("xnor") in po else "-"
            tag = f" ({use})" if r.get("hd") else ""
            cells.append(f"{f3(t['worst_delay_ns'])}{tag} | {xo} / {yo} | {f3(t['worst_transition_ns'])} | "
                         f"{f3(t['energy_pj'])}")
        L.append(f"| {r['label']} | {r['level']} | {r['vdd']} | {r['transistors']} | {sites(r)} | "
                 f"{f3(r['area'], 2)} | " + " | ".join(cells) + " |")
    for cell, m in res["ours"].items():
        sh = res["figures"][f"{cell}:kitpair_shared"]
        L.append(f"| kit pair {' + '.join(twins.short(k) for k in m['kits'])} on one driver set | extracted | 3.3 V |"
                 f" | | | " + " | ".join(f"{f3(sh[cn]['worst_delay_ns'])} | | {f3(sh[cn]['worst_transition_ns'])} | "
                                       f"{f3(sh[cn]['energy_pj'])}" for cn in c3) + " |")
    L += ["", "The 1.8 V rows have one corner (%s): it stands in the first corner's columns." % ", ".join(chd), ""]
    # ---- leakage
    lc = b["leakage_corners"]
    L += ["## Leakage per input state (nW)", "",
          "State = A B. 3.3 V rows at %s; 1.8 V rows at %s (bench) and from the hd Liberty (%s: no 125 C table)."
          % (" and ".join(lc), " and ".join(hb["leakage_corners"]), " and ".join(conf["hd"]["liberty_corners"])), "",
          "| row | level | " + " | ".join(f"{st} {t}" for t in ("25 C", "125 C") for st in ("00", "01", "10", "11"))
          + " |", "|---|---|" + "---|" * 8]
    for r in rows:
        if r["fig"] is None:
            continue
        cns = hb["leakage_corners"] if r.get("hd") else lc
        lk = r["fig"]["leakage_nw"]
        L.append(f"| {r['label']} | {r['level']} | " + " | ".join(g3(lk[cn][st]) for cn in cns
                                                                   for st in ("00", "01", "10", "11")) + " |")
    for k, h in res["hd"].items():
        libs = [h["liberty"][cn] for cn in conf["hd"]["liberty_corners"]]
        L.append(f"| hd {k} | its Liberty ({', '.join(conf['hd']['liberty_corners'])}) | " + " | ".join(
            g3(l["leakage_nw"].get(st)) for l in libs for st in ("00", "01", "10", "11")) + " |")
    L.append("")
    # ---- hd beside its Liberty
    lc0 = conf["hd"]["liberty_corners"][0]
    h0 = next(iter(res["hd"].values()))["liberty"][lc0]["at"]
    L += ["## sky130_fd_sc_hd beside its Liberty (%s)" % lc0, "",
          "The bench's delay starts at the driver's input, its pin delay at the cell's pin (where the Liberty's",
          "starts). The Liberty is read on every arc at the bench's own pin transition (the hd inv_1's edge, %s ns"
          % f3(h0["pin_transition_ns"]),
          "20-80 %%, the largest over the windows) and %g pF: its worst cell_rise / cell_fall, its worst transition and"
          % h0["load_pf"],
          "its largest internal energy per edge (rise_power / fall_power: without the load's CV^2, which the bench's",
          "energy includes).", "",
          "| cell | bench delay (ns) | bench pin delay (ns) | Liberty worst delay (ns) | its arc | "
          "bench transition (ns) "
          "| Liberty transition (ns) | bench energy per cycle (pJ) | Liberty internal energy per edge (pJ) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k, h in res["hd"].items():
        f = res["figures"][f"{k}:hd"]
        t = f["timing"][chd[0]]
        pin = largest_pin_delay(f["outputs"][chd[0]], k)
        lib = h["liberty"][lc0]
        L.append(f"| {k} | {f3(t['worst_delay_ns'])} | {f3(pin)} | {f3(lib['worst_delay_ns'])} | "
                 f"{lib['worst_delay_at']} | {f3(t['worst_transition_ns'])} | {f3(lib['transition_ns'])} | "
                 f"{f3(t['energy_pj'])} | {lib['internal_pj']:.4f} |")
    ratios = {}
    for k, h in res["hd"].items():
        for lcn in conf["hd"]["liberty_corners"]:
            bl = res["figures"][f"{k}:hd"]["leakage_nw"][lcn]
            ratios.setdefault(lcn, []).extend(h["liberty"][lcn]["leakage_nw"][st] / bl[st] for st in bl if bl[st] > 0)
    L += ["", "Leakage: per state, the Liberty's is %s the bench's at the same corner (the bench with"
          % " and ".join("%.2gx-%.2gx at %s" % (*ratio_span(v, f"{cn} leakage ratios"), cn)
                         for cn, v in ratios.items()),
          "the models under $PDK_ROOT; the Liberty from the kit's own characterisation). The tables above compare",
          "bench with bench: the same method for every row.", ""]
    # ---- the paper
    pap = conf["paper"]
    prow = pap["row"]
    worst = [paper_worst_delay(r) for r in prow]
    rk_d, rk_p, rk_pdp = rank(worst), rank([r["power_nw"] for r in prow]), rank([r["pdp_aj"] for r in prow])
    L += ["## The seed paper's Table I and its ranking beside ours", "",
          f"{pap['title']}, {pap['section']} ({pap['conditions']}), as printed; rank 1 = best of its four.",
          "Its PDP is its power times the larger of the two delays (cut to two decimals). Never a pass mark: other",
          "process, supply, devices, load and definitions.", "",
          "| circuit | figure | transistors | delay XOR (ps) | delay XNOR (ps) | power (nW) | PDP (aJ) | rank: worst "
          "delay | power | PDP |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r, a, b_, c in zip(prow, rk_d, rk_p, rk_pdp):
        L.append(f"| {r['circuit']} | {r.get('figure', '')} | {r['transistors']} | {r['delay_xor_ps']} | "
                 f"{r['delay_xnor_ps']} | {r['power_nw']} | {r['pdp_aj']} | {a} | {b_} | {c} |")
    # ours: the same circuits where the library has them, the kit's static pair, the rows that come with the release
    ours = {r["cell"]: r for r in rows if r.get("cell") and not r.get("pair") and r["label"].startswith("ours")
            and r["fig"] is not None and (r["level"] == "extracted" or
                                          not any(x["fig"] for x in rows if x.get("cell") == r["cell"]
                                                  and x["level"] == "extracted" and x["label"].startswith("ours")))}
    level = {r["level"] for r in ours.values()}
    lvl = "extracted" if level == {"extracted"} else "schematic"
    kitpair = next(r for r in rows if r.get("pair") and not r.get("hd") and r["level"] == lvl)
    cn = c3[0]
    ent = []
    for r in prow:
        got = ours.get(r.get("cell")) if r.get("cell") else None
        ent.append((r["circuit"], f"{r['cell']}" if got else ("comes with the release" if r.get("release") else
                                                              "not in the library"), got))
    for r in (pap.get("pending") or []):
        ent.append((f"{r['circuit']} ({r.get('figure', '')})", "comes with the release", None))
    ent.append(("static CMOS pair (kit)", kitpair["label"].removeprefix("kit pair "), kitpair))
    figs = [(e[2]["fig"]["timing"][cn]["worst_delay_ns"], e[2]["fig"]["timing"][cn]["energy_pj"]) if e[2] else None
            for e in ent]
    rd = rank([f[0] if f else None for f in figs])
    re_ = rank([f[1] if f else None for f in figs])
    rp = rank([f[0] * f[1] if f else None for f in figs])
    paper_rank = {r["circuit"]: (a, b_, c) for r, a, b_, c in zip(prow, rk_d, rk_p, rk_pdp)}
    L += ["", f"Ours at {cn} ({lvl} level; the kit pair at the same level), ranked among the rows measured here:",
          "energy per input cycle stands for the paper's power (its power is energy times rate at one rate), energy x",
          "worst delay for its PDP.", "",
          "| circuit | our cell | worst delay (ns) | energy per cycle (pJ) | energy x delay (pJ ns) | our rank: delay"
          " | energy | E x D | the paper's rank: delay | power | PDP |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, what, got), f, a, b_, c in zip(ent, figs, rd, re_, rp):
        pr = paper_rank.get(name, ("-", "-", "-"))
        L.append(f"| {name} | {what} | {f3(f[0]) if f else '-'} | {f3(f[1]) if f else '-'} | "
                 f"{f3(f[0] * f[1]) if f else '-'} | {a or '-'} | {b_ or '-'} | {c or '-'} | {pr[0]} | {pr[1]} | "
                 f"{pr[2]} |")
    L.append("")
    pathlib.Path(path).write_text("\n".join(L).rstrip() + "\n")
    path = pathlib.Path(path)
    print(f"xor_compare: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "doc"])
    a = ap.parse_args(argv)
    try:
        conf = load_conf()
        if a.cmd == "run":
            res = run(conf)
        else:
            if not JSON.is_file():
                raise CompareError(f"no {JSON.relative_to(ROOT)}: run `xor_compare.py run` first")
            res = json.loads(JSON.read_text())
        write_doc(res, conf)
        return 0
    except (CompareError, twins.TwinError, signoff.StepError, ValueError, KeyError) as e:
        print(f"xor_compare {a.cmd}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
