#!/usr/bin/env python3
"""STA against SPICE on the extracted routed block, per path, edge and corner (tests/cases/block_spice.toml).

    blockspice.py run --block B [--corner C]... [--lib-dir D] [--ext-dir D]   one block -> build/reports/blockspice/
    blockspice.py unmet                                   rows for tests/unmet.toml, one per missed gate of a report
    blockspice.py table                                   the short table of every report
    blockspice.py corners                                 the bench's corners and their rc, "corner rc" a line (make)
    blockspice.py driver                                  the driving cell's folder under cells/ (make: its extraction)

Data: tests/cases/block_spice.toml [bench] (which corners: the spec's corners whose use lists every entry of
corner_use, i.e. tt_025C_3v30 and ss_125C_3v00; the tolerance; the bench conditions; the search limit). Spec: the
corners, [block.sdc] (driving cell and pin, output load, input delay), [block.derate] late, the thresholds,
full_rail_fraction. Block: flow/openroad/blockflow.py block_info (top module, build/blocks/<block>/): <top>.routed.v,
<top>.<rc>.spef, <top>.sdc, <top>.gds. Liberty: lib/ (the block flow's; --lib-dir), the driving cell's extracted
netlist build/ext/<rc>/ (--ext-dir).

Per corner, for every output port and end edge (rise, fall):
  STA     OpenSTA (flow/openroad/blockspice_sta.tcl) on the routed netlist, the corner's Liberty, the SPEF of the
          corner's rc and the block SDC as it is; then set_driving_cell again with the driver input transition (the
          SDC gives none, so OpenSTA takes 0; see "driver"). The worst max path to the output with that end edge
          (report_checks -rise_to/-fall_to), its pins and edges, its data arrival with the SDC's derates, then
          after unset_timing_derate the arrival of the same path (-rise/fall_from, -through every pin with its
          edge). The path delay is the arrival minus the spec's input delay: from the input port, the driving cell's
          load-dependent delay included (OpenSTA charges the driving cell its delay at the net's load minus its
          delay at zero load, GraphDelayCalc::findInputArcDelay). The arrival under the SDC as read (input
          transition 0) is recorded too, not judged.
  vector  the side inputs' levels, found on the routed netlist with the cells' Liberty functions: with the side
          inputs steady, toggling the start input moves every net of the path with the edge STA gives it. A
          depth-first justification over the side inputs (ordered by the fan-in cones of the path's side pins,
          0 before 1, three-valued simulation prunes a partial assignment as soon as a path net is known wrong),
          at most [bench] search_limit partial assignments: deterministic, no seed. None found: exit 2.
  SPICE   Magic's flat extraction with capacitance (flow/magic/ext.tcl mode rcflat: the merged GDS flattened, only
          the top's labels kept; `extract do capacitance/coupling`, ext2spice cthresh 0) of build/blocks/<b>/<top>.gds.
          Magic's sky130A tech holds one capacitance table, so one extraction serves every rc corner (as build/ext
          for the cells, signoff.py step_ext); it is written once per rc name under the block's extraction folder.
          No resistance: the SPEF's largest R x C of a path net is recorded per path (under 1 ps on eq4 and eq16,
          against path delays of 0.6 ns and more), and Magic's extresist counts coupling capacitance twice. The
          deck: every block input through its own copy of the driving cell's extracted netlist (build/ext/<rc>/),
          side inputs at their vector level, the path's start input ramped from the driving cell's input, the
          driving cell's unloaded twin on the same source (its output crossing the input threshold is where STA's
          path starts, as in flow/chains.py), every output loaded with the SDC's output load, VPWR/VGND at the
          corner's vdd, the corner's models (gc-char models: the kit's section trimmed to the two devices) and
          temperature; one transient per path, the start input's one edge, window_ns long. The delay is from the
          twin's crossing to the output's last crossing of the output threshold; the start input and every output
          must sit within full_rail_fraction of their rails before the edge and at the window's end.
  driver  the driving cell's input transition is the same defined ramp on both sides ([bench]
          driver_input_transition, "table_min" = the spec's smallest input_transition index), for the reason
          flow/chains.py gives: a step is no edge ngspice can match.
  gate    per path, edge and corner (judge): STA with the spec's derate >= SPICE, and |STA without it / SPICE - 1|
          <= [bench] tolerance_rel. A row without a figure fails both, with a detail naming it. The report's
          worst_ratio is the STA/SPICE farthest from 1, min_derated_ratio the least derated one (flow/worst.py; a row
          without a figure first: None). The step passes when every bench corner has a measured report whose every
          row passes (summary). OpenSTA figures with an output, edge or number missing, a waveform missing or
          unreadable, or a crash stop the step (exit 2), never a pass. Its must-fail cases are in
          tests/test_block_spice.py: copies of a report's rows with damaged STA figures, and synthetic rows with one
          path edge just past a gate, judged by this unchanged judge.

Report: build/reports/blockspice/<block>_<corner>.json {"cell": block, "step": "blockspice", "corner", "status":
"measured", "pass", "figure": {"worst_ratio", "min_derated_ratio", "paths", "misses"}, "rows": per path and end edge:
start and end pin, edges, pins, vector, STA derated / not derated (ns), SPICE (ns), ratios, gates}. Run folders:
build/run/blockspice/<block>_<corner>/ (STA, one ngspice folder per path), <block>_extract/ (Magic),
<block>_models/ (trimmed models).
Exit status: 0 = every gate passed, 1 = a gate failed (reports written), 2 = could not run (message on stderr).
"""
import argparse
import datetime
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402  (blocks, block_info, Liberty reader, SDC parser)
import chains  # noqa: E402  (driving cell, models, ngspice runner, crossings)
import fullrail  # noqa: E402  (Liberty function compiler, full-rail check)
import signoff  # noqa: E402  (spec, kit, Magic extraction)
import worst  # noqa: E402  (the one worst-of)

BENCH = ROOT / "tests" / "cases" / "block_spice.toml"
REPORTS = BUILD / "reports" / "blockspice"
RUNS = BUILD / "run" / "blockspice"
STA_TCL = ROOT / "flow" / "openroad" / "blockspice_sta.tcl"
BENCH_KEYS = ("corner_use", "tolerance_rel", "driver_input_transition", "window_ns", "tstep_ps", "jobs",
              "search_limit")
GATES = {"derate": "STA with the spec's derate >= SPICE", "tolerance": "|STA without the derate / SPICE - 1| <= tol"}


class BlockSpiceError(Exception):
    """The step could not run (bad data, missing view or tool, no sensitising vector): not a gate result."""


def rel(p):
    return chains.rel(p)


# ----------------------------------------------------------------------------------------------------------------
# inputs
def spec():
    try:
        return signoff.load_spec()
    except signoff.StepError as e:
        raise BlockSpiceError(str(e)) from None


def load_bench(path=BENCH, sp=None):
    """The bench file, checked (every [bench] key; every corner it selects is in the spec)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockSpiceError(f"no bench file {path}")
    try:
        with open(path, "rb") as f:
            t = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise BlockSpiceError(f"{path}: not valid TOML: {e}") from None
    b = t.get("bench")
    if not isinstance(b, dict):
        raise BlockSpiceError(f"{path}: no [bench] table")
    for k in BENCH_KEYS:
        if k not in b:
            raise BlockSpiceError(f"{path}: [bench] has no '{k}'")
    tol = b["tolerance_rel"]
    if isinstance(tol, bool) or not isinstance(tol, (int, float)) or not 0 < tol < 1:
        raise BlockSpiceError(f"{path}: [bench] tolerance_rel = {tol!r}: a fraction between 0 and 1")
    if not corners(sp or spec(), t):
        raise BlockSpiceError(f"{path}: [bench] corner_use {b['corner_use']}: no spec corner has every one of these "
                              f"uses ({signoff.spec_path()})")
    return t


def corners(sp, bench):
    """The spec's corners whose use lists every entry of [bench] corner_use, in the spec's order."""
    want = bench["bench"]["corner_use"]
    return [n for n, c in sp["corners"].items() if all(u in c.get("use", []) for u in want)]


def late_derate(sp):
    d = sp.get("block", {}).get("derate", {})
    if "late" not in d:
        raise BlockSpiceError(f"{signoff.spec_path()}: [block.derate] has no 'late'")
    return float(d["late"])


def block_files(block, corner, sp, lib_dir=None):
    """{"info", "netlist", "spef", "sdc", "gds", "liberty"} of a block at a corner; BlockSpiceError names every
    missing file."""
    try:
        info = blockflow.block_info(block)
    except SystemExit:
        raise BlockSpiceError(f"block {block}: blocks/{block}/config.toml unreadable (message above)") from None
    d, top = pathlib.Path(info["dir"]), info["top"]
    rc = sp["corners"][corner]["rc"]
    f = {"info": info, "netlist": d / f"{top}.routed.v", "spef": d / f"{top}.{rc}.spef", "sdc": d / f"{top}.sdc",
         "gds": d / f"{top}.gds",
         "liberty": pathlib.Path(lib_dir or ROOT / "lib").resolve() / f"{sp['library']['name']}__{corner}.lib"}
    missing = [rel(p) for k, p in f.items() if k != "info" and not p.is_file()]
    if missing:
        raise BlockSpiceError(f"block {block} at {corner}: missing {', '.join(missing)} (`make block`, BLOCK={block})")
    return f


# ----------------------------------------------------------------------------------------------------------------
# the routed netlist and its logic
_ID = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"


def _name(tok):
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


def _bits(decl_range, name):
    if not decl_range:
        return [name]
    hi, lo = (int(x) for x in re.match(r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]", decl_range).groups())
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def read_netlist(path, top):
    """A structural Verilog module (OpenROAD's write_verilog): {"inputs", "outputs", "inouts": [bit names],
    "insts": [{"name", "cell", "pins": {pin: net}}]}; `assign a = b;` makes a an alias of b. Anything else (a
    concatenation on a pin, an expression) stops with the file named."""
    text = pathlib.Path(path).read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(rf"\bmodule\s+\\?{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise BlockSpiceError(f"{rel(path)}: no module {top}")
    body = m.group(1)
    stmts = [s.strip() for s in body.split(";")]
    out = {"inputs": [], "outputs": [], "inouts": [], "insts": []}
    alias = {}
    for s in stmts[1:]:
        if not s:
            continue
        d = re.match(r"^(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.*)$", s, re.S)
        if d:
            for n in d.group(3).split(","):
                if n.strip() and d.group(1) != "wire":
                    out[d.group(1) + "s"] += _bits(d.group(2), _name(n))
            continue
        a = re.match(r"^assign\s+(\S+)\s*=\s*(\S+)$", s)
        if a:
            alias[_name(a.group(1))] = _name(a.group(2))
            continue
        i = re.match(rf"^({_ID})\s*({_ID})\s*\((.*)\)$", s, re.S)
        if not i:
            raise BlockSpiceError(f"{rel(path)}: cannot read the statement {s[:60]!r}")
        pins = {}
        for pm in re.finditer(r"\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)", i.group(3)):
            net = pm.group(2)
            if not net:
                continue
            if re.search(r"[{}+&|~^]", net):
                raise BlockSpiceError(f"{rel(path)}: instance {_name(i.group(2))} pin {pm.group(1)}: {net!r} is no "
                                      f"single net")
            pins[pm.group(1)] = _name(net + " ")
        out["insts"].append({"name": _name(i.group(2) + " "), "cell": _name(i.group(1) + " "), "pins": pins})

    def res(n):
        seen = set()
        while n in alias and n not in seen:
            seen.add(n)
            n = alias[n]
        return n

    for inst in out["insts"]:
        inst["pins"] = {p: res(n) for p, n in inst["pins"].items()}
    out["alias"] = {k: res(k) for k in alias}
    return out


def logic(netlist, lib_path):
    """The logic of the routed netlist: instances of cells with a Liberty function (tap and fill have none) in
    signal order, each {"name", "cell", "ins": [(pin, net)], "outs": [(pin, net, evaluator)]}."""
    try:
        lib = blockflow.read_liberty(lib_path)
    except SystemExit:
        raise BlockSpiceError(f"cannot read the Liberty {rel(lib_path)} (message above)") from None
    insts = []
    for i in netlist["insts"]:
        if not i["pins"]:
            continue   # tap and fill cells: no signal pin in the routed netlist
        c = lib.get(i["cell"])
        if c is None:
            raise BlockSpiceError(f"cell {i['cell']} of instance {i['name']} is not in {rel(lib_path)}")
        outs = [(p, i["pins"][p], fullrail.compile_function(f, c["inputs"]))
                for p, f in c["outputs"].items() if f and p in i["pins"]]
        if not outs:
            continue
        for p in c["inputs"]:
            if p not in i["pins"]:
                raise BlockSpiceError(f"instance {i['name']} ({i['cell']}): input {p} is not connected")
        insts.append({"name": i["name"], "cell": i["cell"], "ins": [(p, i["pins"][p]) for p in c["inputs"]],
                      "outs": outs})
    known, order, rest = set(netlist["inputs"]) | {"1'b0", "1'b1"}, [], list(insts)
    while rest:
        ready = [i for i in rest if all(n in known for _, n in i["ins"])]
        if not ready:
            raise BlockSpiceError(f"instances {[i['name'] for i in rest][:6]} form a loop or read an undriven net")
        for i in ready:
            order.append(i)
            rest.remove(i)
            known |= {n for _, n, _ in i["outs"]}
    return order


def simulate(order, values):
    """Net values for input values (0, 1 or None = unknown): a cell output is known when every completion of its
    unknown inputs gives the same value."""
    v = dict(values)
    v["1'b0"], v["1'b1"] = 0, 1
    for i in order:
        ins = [(p, v.get(n)) for p, n in i["ins"]]
        unknown = [p for p, x in ins if x is None]
        base = {p: bool(x) for p, x in ins if x is not None}
        for p, n, fn in i["outs"]:
            seen = set()
            for combo in itertools.product((False, True), repeat=len(unknown)):
                seen.add(bool(fn({**base, **dict(zip(unknown, combo))})))
                if len(seen) == 2:
                    break
            v[n] = int(seen.pop()) if len(seen) == 1 else None
    return v


# ----------------------------------------------------------------------------------------------------------------
# the path and its sensitising vector
def path_nets(path_pins, netlist):
    """[(net, edge)] of a path: the start port, then every cell output pin's net, from OpenSTA's pins
    ({"pin", "edge"} start to end); each cell input pin must sit on the net before it (checked)."""
    insts = {i["name"]: i for i in netlist["insts"]}
    start, out = path_pins[0], []
    if start["pin"] not in netlist["inputs"]:
        raise BlockSpiceError(f"path start {start['pin']} is no input port of the routed netlist")
    out.append((start["pin"], start["edge"]))
    for k, p in enumerate(path_pins[1:-1], 1):
        inst, _, pin = p["pin"].rpartition("/")
        if inst not in insts or pin not in insts[inst]["pins"]:
            raise BlockSpiceError(f"path pin {p['pin']}: no such instance pin in the routed netlist")
        net = insts[inst]["pins"][pin]
        if k % 2:   # a cell input: on the net of the pin before it
            if net != out[-1][0]:
                raise BlockSpiceError(f"path pin {p['pin']} is on net {net}, not on {out[-1][0]} before it")
        else:
            out.append((net, p["edge"]))
    end = path_pins[-1]
    if end["pin"] not in netlist["outputs"] or (netlist["alias"].get(end["pin"], end["pin"]) != out[-1][0]):
        raise BlockSpiceError(f"path end {end['pin']} is no output port on net {out[-1][0]}")
    return out


def side_order(order, netlist, nets, start):
    """The side inputs in the order the search assigns them: the fan-in cones of the side pins of the path's cells,
    start to end, depth first in pin order (an equality comparator's bit pairs come together), then the rest."""
    driver = {n: i for i in order for _, n, _ in i["outs"]}
    on_path = {n for n, _ in nets}
    cells = [driver[n] for n, _ in nets[1:]]
    seen, out = set(), []

    def cone(net):
        if net in seen:
            return
        seen.add(net)
        if net in driver:
            for _, n in driver[net]["ins"]:
                cone(n)
        elif net in netlist["inputs"] and net != start:
            out.append(net)

    for c in cells:
        for _, n in c["ins"]:
            if n not in on_path:
                cone(n)
    return out + [n for n in netlist["inputs"] if n != start and n not in out]


def find_vector(order, netlist, nets, limit):
    """Side-input levels that sensitise the path: with them steady, the start input's edge moves every path net with
    its edge. (vector {input: 0|1}, partial assignments tried); vector None when none exists or the limit ran out
    (tried > limit)."""
    start, sedge = nets[0]
    before = 0 if sedge == "rise" else 1
    want = [(n, 0 if e == "rise" else 1, 1 if e == "rise" else 0) for n, e in nets]
    sides = side_order(order, netlist, nets, start)
    assign, tried = {}, 0

    def ok():
        for s, idx in ((before, 1), (1 - before, 2)):
            v = simulate(order, {**{n: assign.get(n) for n in netlist["inputs"]}, start: s})
            if any(v.get(w[0]) is not None and v[w[0]] != w[idx] for w in want):
                return False
        return True

    def dfs(k):
        nonlocal tried
        tried += 1
        if tried > limit or not ok():
            return False
        if k == len(sides):
            return True
        for level in (0, 1):
            assign[sides[k]] = level
            if dfs(k + 1):
                return True
            if tried > limit:
                return False
        del assign[sides[k]]
        return False

    found = dfs(0)
    return (dict(sorted(assign.items())) if found else None), tried


def sensitises(order, netlist, nets, vector):
    """(True, []) when the vector, side inputs steady, moves every path net with its edge as the start input moves;
    else (False, [the nets that do not])."""
    start, sedge = nets[0]
    before = 0 if sedge == "rise" else 1
    v0 = simulate(order, {**vector, start: before})
    v1 = simulate(order, {**vector, start: 1 - before})
    bad = [n for n, e in nets if (v0.get(n), v1.get(n)) != ((0, 1) if e == "rise" else (1, 0))]
    return not bad, bad


def moving_side_pins(order, netlist, nets, vector):
    """The path cells' input pins off the path whose net moves too (reconvergent fan-out of the start input)."""
    start, sedge = nets[0]
    before = 0 if sedge == "rise" else 1
    v0 = simulate(order, {**vector, start: before})
    v1 = simulate(order, {**vector, start: 1 - before})
    driver = {n: i for i in order for _, n, _ in i["outs"]}
    on_path = [n for n, _ in nets]
    out = []
    for k, (n, _) in enumerate(nets[1:], 1):
        c = driver[n]
        for p, m in c["ins"]:
            if m != on_path[k - 1] and v0.get(m) != v1.get(m):
                out.append(f"{c['name']}/{p}")
    return out


# ----------------------------------------------------------------------------------------------------------------
# STA
def run_sta(files, run, sp, tr, outputs):
    if shutil.which("sta") is None:
        raise BlockSpiceError("tool 'sta' (OpenSTA) not on PATH")
    fig = run / "sta.json"
    fig.unlink(missing_ok=True)
    s = sp["block"]["sdc"]
    env = dict(os.environ, LIBERTY=str(files["liberty"]), NETLIST=str(files["netlist"]), TOP=files["info"]["top"],
               SPEF=str(files["spef"]), SDC=str(files["sdc"]), DRIVING_CELL=s["driving_cell"],
               DRIVING_PIN=s["driving_pin"], DRIVER_TRANSITION=repr(tr), OUTPUTS=" ".join(outputs),
               FIGURES=str(fig), REPORTS=str(run))
    p = subprocess.run(["sta", "-no_init", "-exit", str(STA_TCL)], cwd=run, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run / "sta.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines() if re.match(r"\s*Error", l)]
    if p.returncode != 0 or errs or not fig.is_file():
        raise BlockSpiceError(f"sta on {files['info']['block']}: exit {p.returncode}; "
                              f"{'; '.join(errs[:3]) or 'no figures'} (log {rel(run / 'sta.log')})")
    return read_sta_figures(fig, outputs)


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_sta_figures(path, outputs):
    """OpenSTA's figures (blockspice_sta.tcl's FIGURES), checked: the driver input transition, and one entry per
    output and end edge with "path"; a path has its arrivals (derated, plain, under the SDC as read), its report
    and its pins, each with pin, edge and arrivals. A missing or unreadable file, a missing or repeated entry, a
    missing key or a figure that is no number stops the step (BlockSpiceError naming the file and the entry)."""
    path = pathlib.Path(path)
    where = f"OpenSTA figures {rel(path)}"
    if not path.is_file():
        raise BlockSpiceError(f"{where}: no such file")
    try:
        fig = json.loads(path.read_text())
        paths = fig["paths"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise BlockSpiceError(f"{where}: unreadable ({type(e).__name__}: {e})") from None
    if not _number(fig.get("driver_input_transition_ns")) or not isinstance(paths, list):
        raise BlockSpiceError(f"{where}: no driver_input_transition_ns or no list of paths")
    want = [(o, e) for o in outputs for e in ("rise", "fall")]
    seen = set()
    for p in paths:
        k = (p.get("output"), p.get("edge")) if isinstance(p, dict) else None
        if k not in want or k in seen:
            raise BlockSpiceError(f"{where}: entry {k} is {'repeated' if k in seen else 'no output and end edge'}")
        seen.add(k)
        if not isinstance(p.get("path"), bool):
            raise BlockSpiceError(f"{where}: {k[0]} {k[1]}: no 'path' true or false")
        if not p["path"]:
            continue
        for key in ("arrival_derated_ns", "arrival_ns", "arrival_sdc_as_read_derated_ns"):
            if not _number(p.get(key)):
                raise BlockSpiceError(f"{where}: {k[0]} {k[1]}: '{key}' is missing or no number ({p.get(key)!r})")
        if not isinstance(p.get("report"), str) or not isinstance(p.get("pins"), list) or len(p["pins"]) < 2:
            raise BlockSpiceError(f"{where}: {k[0]} {k[1]}: no report or no pins")
        for q in p["pins"]:
            if not (isinstance(q, dict) and isinstance(q.get("pin"), str) and q.get("edge") in ("rise", "fall")
                    and _number(q.get("arrival_ns")) and _number(q.get("arrival_derated_ns"))):
                raise BlockSpiceError(f"{where}: {k[0]} {k[1]}: pin entry {q!r} without pin, edge and arrivals")
    lost = [k for k in want if k not in seen]
    if lost:
        raise BlockSpiceError(f"{where}: no entry for {lost}")
    return fig


def spef_rc(spef_path, nets):
    """{net: (total R ohm, total C pF)} of the SPEF's *D_NET sections for the named nets (R x C bounds the wire's
    own delay). A *RES line or a total capacitance that is no number stops the step."""
    text = pathlib.Path(spef_path).read_text()
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    out = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)(.*?)^\*END", text, re.M | re.S):
        key = m.group(1)
        net = names.get(key[1:], key) if key.startswith("*") else key
        net = net.replace("\\", "")
        if net not in nets:
            continue
        res = m.group(3).split("*RES")[1] if "*RES" in m.group(3) else ""
        try:
            r = sum(float(l.split()[3]) for l in res.strip().splitlines() if len(l.split()) >= 4)
            out[net] = (r, float(m.group(2)))
        except ValueError as e:
            raise BlockSpiceError(f"{rel(spef_path)}: *D_NET {net}: unreadable ({e})") from None
    return out


def max_net_rc(spef, nets):
    """The largest R x C (ns) over a path's nets of spef_rc's table (ohm x pF = ps); None when no path net is in the
    SPEF (recorded, not judged)."""
    rcs = [spef[n][0] * spef[n][1] * 1e-3 for n in nets if n in spef]
    return worst.greatest(rcs, what="largest net R x C of a path") if rcs else None


# ----------------------------------------------------------------------------------------------------------------
# SPICE
def extract(info, sp):
    """Magic's flat rc extraction of the block's merged GDS, written once per rc name the spec's corners use:
    {rc: (netlist, subckt name, ports)}."""
    top = info["top"]
    run = RUNS / f"{info['block']}_extract"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    gds = pathlib.Path(info["dir"]) / f"{top}.gds"
    try:
        net = signoff.extract(run, gds.resolve(), top, "rcflat", run / f"{top}.flat.spice", "magic_ext.log")
    except signoff.StepError as e:
        raise BlockSpiceError(str(e)) from None
    sub = f"{top}_flat"
    text = net.read_text()
    ports = signoff.subckt_ports(text, sub)
    if ports is None:
        raise BlockSpiceError(f"no .subckt {sub} in {rel(net)}")
    out = {}
    for rc in signoff.rc_corners(sp):
        d = run / rc
        d.mkdir()
        p = d / f"{top}.spice"
        p.write_text(f"* {top}: Magic's flat extraction of {rel(gds)} with parasitic capacitance (cthresh 0), "
                     f"extraction corner '{rc}'.\n* Magic's sky130A tech holds one capacitance table: the same "
                     f"extraction serves every rc corner.\n" + text)
        out[rc] = (p, sub, ports)
    return out


def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def spice_deck(path, corner, sp, b, tr, drv, dnet, bnet, netlist, models_file):
    """One transient: the start input moves with its path edge at t1, every other input held; the window ends at
    t1 + window_ns (the other end edge is another path, with its own transient)."""
    cv = sp["corners"][corner]
    th = sp["liberty"]["thresholds"]
    vdd = cv["vdd_v"]
    short, dc, dpin, dinp, hi_in = drv
    (dfile, dports), (bfile, bsub, bports) = dnet, bnet
    start, sedge = path["nets"][0]
    t1 = 0.2
    tend = t1 + b["window_ns"]
    full = chains.full_ramps(tr, th)

    def src_level(v):      # the driving cell's input level for port level v
        return vdd if (v == 1) == bool(hi_in) else 0.0

    p0 = 0 if sedge == "rise" else 1
    s0, s1 = src_level(p0), src_level(1 - p0)
    ramp = full["rise"] if s1 > s0 else full["fall"]
    nodes = {n: node(n) for n in netlist["inputs"] + netlist["outputs"]}
    if len(set(nodes.values())) != len(nodes):
        raise BlockSpiceError("two port names map to one SPICE node name")
    lines = [f"* block path {path['start']} {sedge} -> {path['end']} {path['edge']} at {corner} (flow/blockspice.py)",
             "* every input through the driving cell, the start input's driver with its unloaded twin on one source",
             f'.include "{models_file}"', f'.include "{dfile}"', f'.include "{bfile}"',
             f".temp {cv['temperature_c']}", f"Vdd vdd 0 {vdd}",
             f"Vsrc src 0 PWL(0 {s0} {t1}n {s0} {t1 + ramp:.6f}n {s1})"]
    where = rel(dfile)
    for k, n in enumerate(netlist["inputs"]):
        if n == start:
            lines.append(chains.instance(f"Xdrv{k}", dc["name"], dports, {dinp: "src", dpin: nodes[n]}, where))
            lines.append(chains.instance("Xtwin", dc["name"], dports, {dinp: "src", dpin: "drv0"}, where))
        else:
            lines.append(f"Vside{k} side{k} 0 {src_level(path['vector'][n])}")
            lines.append(chains.instance(f"Xdrv{k}", dc["name"], dports, {dinp: f"side{k}", dpin: nodes[n]}, where))
    conn = []
    for p in bports:
        if p in chains.POWER:
            conn.append(chains.POWER[p])
        elif p in nodes:
            conn.append(nodes[p])
        else:
            raise BlockSpiceError(f"{rel(bfile)}: port {p} of {bsub} is neither a power pin nor a port of the block")
    missing = [n for n in nodes if n not in bports]
    if missing:
        raise BlockSpiceError(f"{rel(bfile)}: the extraction has no port {missing} (a pin label lost?)")
    lines.append(f"Xblock {' '.join(conn)} {bsub}")
    load = float(sp["block"]["sdc"]["output_load_pf"])
    for k, n in enumerate(netlist["outputs"]):
        lines.append(f"Cload{k} {nodes[n]} 0 {load!r}p")
    vecs = ["v(src)", "v(drv0)", f"v({nodes[start]})"] + [f"v({nodes[n]})" for n in netlist["outputs"]]
    ts = b["tstep_ps"]
    lines += [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran {ts}p {tend}n 0 {ts}p", f"wrdata wave.txt {' '.join(vecs)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", (t1, tend)


def timed_deck(text, d, tend_ns):
    """chains.run_deck, and its wall time in seconds."""
    t0 = time.monotonic()
    cols = chains.run_deck(text, d, "block.sp", tend_ns)
    return cols, time.monotonic() - t0


def spice_delay(path, corner, sp, cols, times, levels, netlist):
    """(path delay ns, driver share ns, output crossings in the window) of the path's edge; the start input and
    every output settled at their levels before the edge and at the end of the window."""
    th = sp["liberty"]["thresholds"]
    vdd = sp["corners"][corner]["vdd_v"]
    frac = sp["characterisation"]["full_rail_fraction"]
    start, sedge = path["nets"][0]
    where = f"path {start} {sedge} -> {path['end']} {path['edge']} at {corner}"
    t = chains.vector(cols, "time", where)
    t1, tend = (x * 1e-9 for x in times)
    v0, v1 = levels
    for tq, lv in ((t1, v0), (tend, v1)):
        for n in [start] + netlist["outputs"]:
            v = chains.at(t, chains.vector(cols, f"v({node(n)})", where), tq * (1 - 1e-6))
            good, _ = fullrail.check(v, vdd, bool(lv[n]), frac)
            if not good:
                raise BlockSpiceError(f"path to {path['end']} {path['edge']} at {corner}: net {n} is {v:.4f} V at "
                                      f"{tq * 1e9:.3f} ns, not within {frac} x VDD of its rail (window_ns too short?)")
    pct = th[f"input_threshold_pct_{sedge}"] / 100 * vdd
    c0 = [c for c, e in chains.crossings(t, chains.vector(cols, "v(drv0)", where), pct) if t1 <= c and e == sedge]
    ci = [c for c, e in chains.crossings(t, chains.vector(cols, f"v({node(start)})", where), pct)
          if t1 <= c and e == sedge]
    if not c0 or not ci:
        raise BlockSpiceError(f"path to {path['end']} at {corner}: the driving cell's output does not {sedge}")
    oe = path["edge"]
    lvl = th[f"output_threshold_pct_{oe}"] / 100 * vdd
    cx = [(c, e) for c, e in chains.crossings(t, chains.vector(cols, f"v({node(path['end'])})", where), lvl)
          if t1 <= c]
    if not cx or chains.last_crossing(cx)[1] != oe:
        raise BlockSpiceError(f"path to {path['end']} at {corner}: the output does not {oe} after the start input's "
                              f"{sedge}")
    t0 = chains.first_crossing(c0)
    return ((chains.last_crossing(cx)[0] - t0) * 1e9, (chains.last_crossing(ci) - t0) * 1e9, len(cx))


# ----------------------------------------------------------------------------------------------------------------
# the gate
def judge(sta_derated_ns, sta_ns, spice_ns, tol):
    """Both gates of one path edge: {"pass", "derate_ok", "tolerance_ok", "derated_ratio", "ratio"}. derate: STA
    with the spec's derate >= SPICE; tolerance: |STA without it / SPICE - 1| <= tol. A missing figure or a
    non-positive SPICE delay fails both (ratio None)."""
    def num(x):
        try:
            x = float(x)
        except (TypeError, ValueError):
            return None
        return x if math.isfinite(x) else None

    d, s, q = num(sta_derated_ns), num(sta_ns), num(spice_ns)
    if q is None or q <= 0:
        d = s = None
    rd = None if d is None else d / q
    r = None if s is None else s / q
    # 1e-12: float noise only (1.05 / 1.0 - 1 is 0.05000000000000004), far below any printed digit
    derate_ok = rd is not None and rd >= 1 - 1e-12
    tol_ok = r is not None and abs(r - 1) <= tol + 1e-12
    return {"pass": derate_ok and tol_ok, "derate_ok": derate_ok, "tolerance_ok": tol_ok, "derated_ratio": rd,
            "ratio": r}


def missing_figure(row):
    """What a row without both ratios lacks, for its detail (None when it has both)."""
    def bad(x):
        return not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x)

    q = row.get("spice_ns")
    if bad(q):
        return "no SPICE figure (the path edge could not be simulated)"
    if q <= 0:
        return f"SPICE delay {q} ns is not positive"
    lost = [k for k in ("sta_derated_ns", "sta_ns") if bad(row.get(k))]
    return f"no OpenSTA figure {', '.join(lost)}" if lost else None


def deviation(row):
    """How far a judged row's STA/SPICE is from 1; a row without it is farther than any (math.inf)."""
    return math.inf if row["ratio"] is None else abs(row["ratio"] - 1)


def derated_or_least(row):
    """A judged row's derated ratio; a row without it is below any (-math.inf)."""
    return -math.inf if row["derated_ratio"] is None else row["derated_ratio"]


def judge_rows(rows, tol):
    """Judge every row in place; (pass, figure): worst_ratio = STA/SPICE of the row farthest from 1 and
    min_derated_ratio = the least derated STA/SPICE (flow/worst.py greatest and least), None when the row it comes
    from has no figure (a row without one is taken first: it fails). No rows stops the step."""
    rows = list(rows)
    for r in rows:
        r.update(judge(r.get("sta_derated_ns"), r.get("sta_ns"), r.get("spice_ns"), tol))
        if (r["ratio"] is None or r["derated_ratio"] is None) and not r.get("detail"):
            r["detail"] = missing_figure(r)
    try:
        far = worst.greatest(rows, key=deviation, what="blockspice: STA/SPICE per path edge")
        low = worst.least(rows, key=derated_or_least, what="blockspice: derated STA/SPICE per path edge")
    except worst.WorstError as e:
        raise BlockSpiceError(str(e)) from None
    ok = all(r["pass"] for r in rows)
    return ok, {"worst_ratio": far["ratio"], "min_derated_ratio": low["derated_ratio"], "paths": len(rows),
                "misses": sum(not r["pass"] for r in rows)}


def summary(reports, pairs, tol):
    """The gate over every block and corner: (pass, problems). Each (block, corner) of pairs needs one measured
    report whose rows, judged again here, all pass both gates; a pair without a report, a report not measured or
    without rows, or a row past a gate is a problem naming the block, the corner, the path edge and the gate."""
    problems = []
    for b, c, rows in chains.measured_rows(reports, pairs, "block", "path edge", problems):
        try:
            judge_rows(rows, tol)
            for x in rows:
                for g in GATES:
                    if not x[f"{g}_ok"]:
                        problems.append(f"block {b} at {c}: path {x['start']} -> {x['end']} {x['edge']}: {GATES[g]} "
                                        f"fails (STA/SPICE {chains.fmt(x['ratio'], 4)}, derated "
                                        f"{chains.fmt(x['derated_ratio'], 4)})"
                                        + (f" ({x['detail']})" if x.get("detail") else ""))
        except (KeyError, TypeError, AttributeError) as e:
            problems.append(f"block {b} at {c}: unreadable rows ({type(e).__name__}: {e})")
    return not problems, problems


# ----------------------------------------------------------------------------------------------------------------
def write_json(p, rep):
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rep, indent=1) + "\n")
    return p


def report_path(block, corner):
    return REPORTS / f"{block}_{corner}.json"


def read_sdc(path):
    """The block SDC as blockflow's strict reader gives it; a missing or garbled file stops the step (exit 2)."""
    try:
        return blockflow.parse_sdc(pathlib.Path(path).read_text())
    except (OSError, blockflow.SdcError) as e:
        raise BlockSpiceError(f"{rel(path)}: {e}") from None


def run(block, corner_names=None, lib_dir=None, ext_dir=None, bench_file=BENCH):
    sp = spec()
    t = load_bench(bench_file, sp)
    b = t["bench"]
    tol = float(b["tolerance_rel"])
    derate = late_derate(sp)
    drv = chains.driving_cell(sp)
    tr = chains.driver_transition(sp, t, pathlib.Path(bench_file))
    cs = corners(sp, t)
    if corner_names:
        bad = [c for c in corner_names if c not in cs]
        if bad:
            raise BlockSpiceError(f"corner {bad}: not one of the bench's corners {cs} ({rel(bench_file)} corner_use)")
        cs = [c for c in cs if c in corner_names]
    if block not in blockflow.blocks():
        raise BlockSpiceError(f"no block {block} (a folder under blocks/ with config.toml): {blockflow.blocks()}")
    try:
        signoff.kit()
    except signoff.StepError as e:
        raise BlockSpiceError(str(e)) from None
    for tool in ("sta", "ngspice", "magic"):
        if shutil.which(tool) is None:
            raise BlockSpiceError(f"tool '{tool}' not on PATH")
    for c in cs:
        report_path(block, c).unlink(missing_ok=True)
    files = {c: block_files(block, c, sp, lib_dir) for c in cs}
    info = files[cs[0]]["info"]
    clock = {}
    t0 = time.monotonic()
    ext = extract(info, sp)
    clock["extract_s"] = time.monotonic() - t0
    mdir = RUNS / f"{block}_models"
    mfiles = {}
    try:
        for c in cs:
            proc = sp["corners"][c]["process"]
            if proc not in mfiles:
                mfiles[proc] = chains.models(mdir, proc)
    except chains.ChainError as e:
        raise BlockSpiceError(str(e)) from None
    netlist = read_netlist(files[cs[0]]["netlist"], info["top"])
    if not netlist["outputs"]:
        raise BlockSpiceError(f"{rel(files[cs[0]]['netlist'])}: no output port")
    # the SDC the STA side reads must say what the SPICE side takes from the spec
    sdc = read_sdc(files[cs[0]]["sdc"])
    in_delay = float(sp["block"]["sdc"]["input_delay_ns"])
    for key in ("input_delay_ns", "output_load_pf", "driving_cell", "driving_pin"):
        if sdc.get(key) != sp["block"]["sdc"][key]:
            raise BlockSpiceError(f"{rel(files[cs[0]]['sdc'])}: {key} {sdc.get(key)!r} is not the spec's "
                                  f"{sp['block']['sdc'][key]!r} (regenerate the SDC)")
    if sdc["derate"].get("late", {}) != {"cell_delay": derate, "net_delay": derate}:
        raise BlockSpiceError(f"{rel(files[cs[0]]['sdc'])}: late derate {sdc['derate'].get('late')} is not the "
                              f"spec's {derate} on cells and nets")
    per = {}
    for c in cs:
        r = RUNS / f"{block}_{c}"
        if r.exists():
            shutil.rmtree(r)
        r.mkdir(parents=True)
        f = files[c]
        t0 = time.monotonic()
        sta = run_sta(f, r, sp, tr, netlist["outputs"])
        t_sta = time.monotonic() - t0
        order = logic(netlist, f["liberty"])
        rc = sp["corners"][c]["rc"]
        try:
            dnet = chains.netlist_file(sp, drv[0], c, ext_dir)
        except chains.ChainError as e:
            raise BlockSpiceError(str(e)) from None
        t0 = time.monotonic()
        paths = []
        for k, p in enumerate(sta["paths"]):
            if not p["path"]:
                raise BlockSpiceError(f"block {block} at {c}: OpenSTA found no path to {p['output']} {p['edge']} "
                                      f"(log {rel(r / 'sta.log')})")
            nets = path_nets(p["pins"], netlist)
            vec, tried = find_vector(order, netlist, nets, int(b["search_limit"]))
            if vec is None:
                why = (f"the search limit {b['search_limit']} ran out" if tried > int(b["search_limit"])
                       else "none exists")
                raise BlockSpiceError(f"block {block} at {c}: no vector sensitises the path {p['pins'][0]['pin']} "
                                      f"{p['pins'][0]['edge']} -> {p['output']} {p['edge']} ({why}; {tried} partial "
                                      f"assignments)")
            start, sedge = nets[0]
            p0 = 0 if sedge == "rise" else 1
            levels = (simulate(order, {**vec, start: p0}), simulate(order, {**vec, start: 1 - p0}))
            paths.append({"k": k + 1, "start": start, "end": p["output"], "edge": p["edge"], "nets": nets,
                          "vector": vec, "tried": tried, "levels": levels, "sta": p,
                          "moving_side_pins": moving_side_pins(order, netlist, nets, vec)})
        t_vec = time.monotonic() - t0
        per[c] = {"run": r, "sta": sta, "paths": paths, "dnet": dnet, "bnet": ext[rc], "clock":
                  {"sta_s": t_sta, "vector_s": t_vec}}
    # every path's transient, jobs at a time (one ngspice thread each, one folder each)
    jobs = {}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=int(b["jobs"])) as ex:
        for c, d in per.items():
            mf = mfiles[sp["corners"][c]["process"]]
            for p in d["paths"]:
                text, times = spice_deck(p, c, sp, b, tr, drv, d["dnet"], d["bnet"], netlist, mf)
                jobs[(c, p["k"])] = (ex.submit(timed_deck, text, d["run"] / f"path{p['k']}", times[1]), times)
        results = {k: (*f.result(), times) for k, (f, times) in jobs.items()}
    t_spice = time.monotonic() - t0
    reports = []
    for c, d in per.items():
        rows = []
        spef = spef_rc(files[c]["spef"], {n for p in d["paths"] for n, _ in p["nets"]})
        for p in d["paths"]:
            cols, secs, times = results[(c, p["k"])]
            spice_ns, spice_drv, ncross = spice_delay(p, c, sp, cols, times, p["levels"], netlist)
            s = p["sta"]
            first = s["pins"][0]
            rows.append({
                "start": p["start"], "start_edge": p["nets"][0][1], "end": p["end"], "edge": p["edge"],
                "pins": [f"{x['pin']} {x['edge']}" for x in s["pins"]],
                "vector": p["vector"], "search_tried": p["tried"], "moving_side_pins": p["moving_side_pins"],
                "sta_derated_ns": s["arrival_derated_ns"] - in_delay, "sta_ns": s["arrival_ns"] - in_delay,
                "sta_sdc_as_read_derated_ns": s["arrival_sdc_as_read_derated_ns"] - in_delay,
                "sta_driver_ns": first["arrival_ns"] - in_delay,
                "spice_ns": spice_ns, "spice_driver_ns": spice_drv, "spice_output_crossings": ncross,
                "spef_max_net_rc_ns": max_net_rc(spef, [n for n, _ in p["nets"]]),
                "sta_report": rel(d["run"] / s["report"]), "spice_run": rel(d["run"] / f"path{p['k']}")})
        ok, fig = judge_rows(rows, tol)
        clock_c = dict(clock, **d["clock"], spice_runs_s=[results[(c, p["k"])][1] for p in d["paths"]],
                       spice_wall_all_corners_s=t_spice)
        rep = {"cell": block, "block": block, "step": "blockspice", "corner": c, "status": "measured", "pass": ok,
               "figure": fig, "tolerance_rel": tol, "derate_late": derate,
               "detail": (f"{len(rows)} path edges (worst max path to each output per end edge), STA with the derate "
                          f"{derate} >= SPICE and |STA without / SPICE - 1| <= {tol} ({rel(bench_file)}); "
                          + ("every path edge on target" if ok else f"{fig['misses']} past a gate")),
               "liberty": rel(files[c]["liberty"]), "spef": rel(files[c]["spef"]), "sdc": rel(files[c]["sdc"]),
               "netlist": rel(files[c]["netlist"]), "gds": rel(files[c]["gds"]),
               "extraction": rel(d["bnet"][0]), "driver_netlist": rel(d["dnet"][0]),
               "driving_cell": f"{sp['block']['sdc']['driving_cell']} pin {sp['block']['sdc']['driving_pin']}",
               "driver_input_transition_ns": tr, "input_delay_ns": in_delay,
               "output_load_pf": float(sp["block"]["sdc"]["output_load_pf"]),
               "run": rel(d["run"]), "sta_figures": rel(d["run"] / "sta.json"), "seconds": clock_c,
               "rows": rows}
        write_json(report_path(block, c), rep)
        reports.append(rep)
        print(f"blockspice {block} {c}: {'PASS' if ok else 'FAIL'}; " + "; ".join(
            f"{x['start']} {x['start_edge']} -> {x['end']} {x['edge']}: STA/SPICE {chains.fmt(x['ratio'], 3)}, "
            f"derated {chains.fmt(x['derated_ratio'], 3)}" for x in rows))
    ok, problems = summary(reports, [(block, c) for c in cs], tol)
    for x in problems[:20]:
        print(f"blockspice: {x}", file=sys.stderr)
    if len(problems) > 20:
        print(f"blockspice: ... and {len(problems) - 20} more (the reports hold every one)", file=sys.stderr)
    return 0 if ok else 1


# ----------------------------------------------------------------------------------------------------------------
def all_reports():
    return [json.loads(p.read_text()) for p in sorted(REPORTS.glob("*.json"))]


def unmet_id(block, corner, row, gate):
    return f"blockspice.{block}.{corner}.{row['end']}.{row['edge']}.{gate}"


def unmet_rows(reports, since):
    """A row for tests/unmet.toml per report, path edge and gate missed, with the measured ratio."""
    out = []
    for r in reports:
        for x in r["rows"]:
            for gate, key, target in (("derate", "derated_ratio", f"STA x {r['derate_late']} (spec [block.derate] "
                                                                 f"late) / SPICE >= 1"),
                                      ("tolerance", "ratio", f"|STA / SPICE - 1| <= {r['tolerance_rel']}")):
                if x[f"{gate}_ok"]:
                    continue
                out.append({"id": unmet_id(r["block"], r["corner"], x, gate), "kind": "figure",
                            "what": f"block {r['block']} at {r['corner']}: worst path to {x['end']} {x['edge']} "
                                    f"({x['start']} {x['start_edge']}, {(len(x['pins']) - 2) // 2} cells): "
                                    f"OpenSTA {'with' if gate == 'derate' else 'without'} the derate / ngspice on "
                                    f"Magic's flat C extraction of the routed GDS (the driving cell's share: STA "
                                    f"{chains.fmt(x.get('sta_driver_ns'), 3)} ns, ngspice "
                                    f"{chains.fmt(x.get('spice_driver_ns'), 3)} ns)",
                            "figure": (x.get("detail") or "missing") if x[key] is None else round(x[key], 3),
                            "target": target, "gate": "tests/test_block_spice.py (flow/blockspice.py)",
                            "since": since})
    return out


def table(reports):
    lines = ["| block | corner | path | STA derated ns | STA ns | SPICE ns | derated/SPICE | STA/SPICE | pass |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in reports:
        for x in r["rows"]:
            lines.append(f"| {r['block']} | {r['corner']} | {x['start']} {x['start_edge']} -> {x['end']} {x['edge']} | "
                         f"{chains.fmt(x['sta_derated_ns'])} | {chains.fmt(x['sta_ns'])} | "
                         f"{chains.fmt(x['spice_ns'])} | "
                         f"{chains.fmt(x['derated_ratio'], 3)} | {chains.fmt(x['ratio'], 3)} | "
                         f"{'pass' if x['pass'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "unmet", "table", "corners", "driver"])
    ap.add_argument("--block")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--lib-dir", help="Liberty folder (default lib/, the block flow's)")
    ap.add_argument("--ext-dir", help="the driving cell's extracted netlist, <dir>/<rc>/ (default build/ext)")
    ap.add_argument("--file", default=str(BENCH), help="bench file (default tests/cases/block_spice.toml)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            if not a.block:
                raise BlockSpiceError("run needs --block")
            return run(a.block, a.corner, a.lib_dir, a.ext_dir, pathlib.Path(a.file))
        if a.cmd == "unmet":
            for row in unmet_rows([r for r in all_reports() if not r["pass"]], datetime.date.today().isoformat()):
                print("[[unmet]]")
                for k, v in row.items():
                    print(f"{k} = {json.dumps(v)}")
                print()
            return 0
        if a.cmd == "table":
            print(table(all_reports()), end="")
            return 0
        if a.cmd == "corners":
            sp = spec()
            for c in corners(sp, load_bench(a.file, sp)):
                print(c, sp["corners"][c]["rc"])
            return 0
        if a.cmd == "driver":
            print(chains.driving_cell(spec())[0])
            return 0
    except (BlockSpiceError, chains.ChainError) as e:
        print(f"blockspice {a.cmd}: {e}", file=sys.stderr)
        return 2
    except Exception as e:   # a crash is no gate result: never exit 1 (make takes 1 as "judged, failed")
        print(f"blockspice {a.cmd}: crashed: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
