#!/usr/bin/env python3
"""Chains of extracted cells: OpenSTA on the library's Liberty against ngspice on the extracted netlists, per edge
(the pass-input Liberty proved in a path).

    chains.py run [CHAIN ...] [--corner C]... [--lib-dir D]   the chains of tests/cases/chains.toml (or those named)
                                                             at the [bench] corners -> build/reports/chains/
    chains.py table                                          the short table of every report (also table.md)
    chains.py unmet                                          rows for tests/unmet.toml, one per failed or missing report
    chains.py cells                                          the cell folders the chains use (for make)

Data: tests/cases/chains.toml (chains, corners, bench conditions). Spec: the corners, the driving cell and pin
([block.sdc]), the output load of "sdc" loads, the delay and slew thresholds, full_rail_fraction.

How each side is timed (one chain, one corner, one side state, both input edges, every output):
  STA     structural Verilog of the chain; SDC: a virtual clock, input and output delay 0, set_driving_cell
          (spec [block.sdc]: guardcell__inv_1 pin Y, as the blocks' SDC) on every input, set_load per output,
          set_case_analysis for the side ports; no derate (the Liberty is compared, not a margin). The path delay is
          the data arrival time at the output. OpenSTA starts the path at the input port at time 0 and charges the
          driving cell only its load-dependent delay: its delay at the net's load minus its delay at zero load
          (GraphDelayCalc::findInputArcDelay), with the slew at that load.
  ngspice the cells' extracted netlists (build/ext/<rc>/), the driving cell's extracted netlist twice on one ideal
          source: one drives the chain's input net, its twin drives nothing. The twin's output crosses the input
          threshold one zero-load delay of the driving cell after the source: that crossing is where STA's path
          starts, so the path delay is measured from it to the output's last crossing of the output threshold in
          the edge's window. Side nets are ideal DC sources, loads capacitors.
  driver  the driving cell's input transition is the same on both sides ([bench] driver_input_transition: OpenSTA's
          set_driving_cell -input_transition_rise/fall, ngspice's linear ramp with that time between the slew
          thresholds). The blocks' SDC gives none (OpenSTA takes 0, its tables extrapolated), but a step is no
          edge ngspice can match: nor2_0p5f's rise read 0.107 ns after a 1 ps step, 0.104 after 10 ps, 0.099 after
          the 0.03 ns transition (the step's gate-drain kick on the driver), while OpenSTA moves < 0.5 %. So both
          sides take the spec's smallest input_transition index, inside the tables.
  gate    per edge: |STA / ngspice - 1| <= tolerance_rel (spec [tolerances] chain_sta_rel if the spec has it,
          else [bench] tolerance_rel of the chains file). Also recorded, not judged: the driving cell's share
          (STA: arrival at the first load pin; ngspice: input net crossing minus twin crossing), the chain from
          its input net, and the output slews. An edge either side did not give fails with a detail naming the
          side; the worst edge is the ratio farthest from 1, one without a ratio first (judge_rows, flow/worst.py);
          the step passes when every chain has a measured report at every corner and every edge passes (summary).

Report per chain and corner: build/reports/chains/<chain>_<corner>.json {"chain", "corner", "step": "chains",
"status": "measured" | "missing" | "error", "pass", "figure": {"worst_ratio", "edges", "misses"}, "detail", "rows",
...}. A chain whose cell has no Liberty cell or no extracted netlist at a corner is reported "missing" (pass false)
with the file named; one whose OpenSTA figures or ngspice waveform are missing or unreadable, or whose output does
not move, is reported "error" with the reason; either way the run ends with exit status 2 after every other chain
ran.
Run folders: build/run/chains/<chain>_<corner>/ (netlist, SDC, STA figures, one ngspice deck and waveform per state).
Exit status: 0 = every report passed, 1 = a gate failed (reports written), 2 = could not run (message on stderr).
"""
import argparse
import datetime
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402  (Liberty function evaluator)
import signoff  # noqa: E402  (spec, kit, cell intent, subckt ports)
import worst  # noqa: E402  (the one worst-of)

CHAINS = ROOT / "tests" / "cases" / "chains.toml"
REPORTS = BUILD / "reports" / "chains"
RUNS = BUILD / "run" / "chains"
STA_TCL = ROOT / "flow" / "openroad" / "chains_sta.tcl"
GC_CHAR = ROOT / "target" / "release" / "gc-char"
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
BENCH_KEYS = ("corners", "tolerance_rel", "driver_input_transition", "window_ns", "tstep_ps", "jobs")
CHAIN_KEYS = ("name", "what", "input", "cells", "loads", "states")


class ChainError(Exception):
    """The step could not run (bad data, missing tool or kit, a tool failed): not a gate result."""


class ChainMissing(ChainError):
    """A view a chain needs does not exist yet (a cell's Liberty cell or extracted netlist)."""


# ----------------------------------------------------------------------------------------------------------------
# inputs
def spec():
    try:
        return signoff.load_spec()
    except signoff.StepError as e:
        raise ChainError(str(e)) from None


def cell(short):
    try:
        return signoff.load_cell(short)
    except signoff.StepError as e:
        raise ChainError(str(e)) from None


def load_chains(path=CHAINS, sp=None):
    """The chains file, checked: every key, every cell folder and pin, every net driven once, every state a level
    for each side net that lets the input toggle every output. Errors name the file and the key."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChainError(f"no chains file {path}")
    try:
        with open(path, "rb") as f:
            t = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ChainError(f"{path}: not valid TOML: {e}") from None
    sp = sp or spec()
    b = t.get("bench")
    if not isinstance(b, dict):
        raise ChainError(f"{path}: no [bench] table")
    for k in BENCH_KEYS:
        if k not in b:
            raise ChainError(f"{path}: [bench] has no '{k}'")
    for cn in b["corners"]:
        if cn not in sp["corners"]:
            raise ChainError(f"{path}: [bench] corners: '{cn}' is no corner of the spec {signoff.spec_path()}")
    chains = t.get("chain")
    if not isinstance(chains, list) or not chains:
        raise ChainError(f"{path}: no [[chain]]")
    seen = set()
    for i, ch in enumerate(chains):
        where = f"{path}: chain {ch.get('name', i + 1)}"
        for k in CHAIN_KEYS:
            if k not in ch:
                raise ChainError(f"{where}: no '{k}'")
        if not NAME.match(ch["name"]) or ch["name"].lower() in seen:
            raise ChainError(f"{where}: name: not a plain identifier, or used twice")
        seen.add(ch["name"].lower())
        check_chain(ch, where)
    return t


def check_chain(ch, where):
    """Structure and logic of one chain; adds ch["_insts"] (instances with their intent, in signal order),
    ch["_sides"] and ch["_edges"] (per state and output: the output's edge for a rising input)."""
    drivers, insts = {ch["input"]: "input"}, []
    names = set()
    for k, inst in enumerate(ch["cells"]):
        w = f"{where}: cells[{k}]"
        for key in ("name", "cell", "pins"):
            if key not in inst:
                raise ChainError(f"{w}: no '{key}'")
        if not NAME.match(inst["name"]) or inst["name"].lower() in names:
            raise ChainError(f"{w}: name '{inst['name']}': not a plain identifier, or used twice")
        names.add(inst["name"].lower())
        if not (ROOT / "cells" / inst["cell"] / "cell.toml").is_file():
            raise ChainError(f"{w}: cell '{inst['cell']}': no cells/{inst['cell']}/cell.toml")
        c = cell(inst["cell"])
        if c["kind"] != "logic":
            raise ChainError(f"{w}: cell '{inst['cell']}' is a {c['kind']} cell")
        pins = inst["pins"]
        for p, net in pins.items():
            if p not in c["inputs"] + c["outputs"]:
                raise ChainError(f"{w}: pins: '{p}' is no pin of {c['name']} {c['inputs'] + c['outputs']}")
            if not NAME.match(str(net)):
                raise ChainError(f"{w}: pins: {p} = '{net}' is not a plain net name")
        for p in c["inputs"]:
            if p not in pins:
                raise ChainError(f"{w}: pins: input {p} of {c['name']} is not connected")
        for p in c["outputs"]:
            if p in pins:
                net = pins[p]
                if net in drivers:
                    raise ChainError(f"{w}: pins: net '{net}' has two drivers ({drivers[net]} and {inst['name']}/{p})")
                drivers[net] = f"{inst['name']}/{p}"
        insts.append(dict(inst, intent=c))
    if not isinstance(ch["loads"], dict) or not ch["loads"]:
        raise ChainError(f"{where}: loads: no output net")
    for net, v in ch["loads"].items():
        if net not in drivers or net == ch["input"]:
            raise ChainError(f"{where}: loads: '{net}' is no cell output of the chain")
        if not (v == "sdc" or (isinstance(v, (int, float)) and v >= 0)):
            raise ChainError(f"{where}: loads: {net} = {v!r}: a load in pF or \"sdc\"")
    used = {net for i in insts for p, net in i["pins"].items() if p in i["intent"]["inputs"]}
    if ch["input"] not in used:
        raise ChainError(f"{where}: input: net '{ch['input']}' drives no cell input")
    sides = sorted(used - set(drivers))
    allnets = set(drivers) | used
    low = {}
    for n in allnets:
        if n.lower() in low and low[n.lower()] != n:
            raise ChainError(f"{where}: nets '{n}' and '{low[n.lower()]}' differ only in case (SPICE is case-blind)")
        low[n.lower()] = n
    if not isinstance(ch["states"], list) or not ch["states"]:
        raise ChainError(f"{where}: states: none (one table of side levels per state, {{}} for no side net)")
    # signal order: each instance after the drivers of its inputs (a loop stops here)
    order, done = [], {ch["input"], *sides}
    rest = list(insts)
    while rest:
        ready = [i for i in rest if all(i["pins"][p] in done for p in i["intent"]["inputs"])]
        if not ready:
            raise ChainError(f"{where}: cells {[i['name'] for i in rest]} form a loop or read an undriven net")
        for i in ready:
            order.append(i)
            rest.remove(i)
            done |= {i["pins"][p] for p in i["intent"]["outputs"] if p in i["pins"]}
    for i in order:
        i["fn"] = {o: fullrail.compile_function(f, i["intent"]["inputs"]) for o, f in i["intent"]["functions"].items()}
    edges = []
    for k, st in enumerate(ch["states"]):
        if not isinstance(st, dict) or sorted(st) != sides or any(v not in (0, 1) for v in st.values()):
            raise ChainError(f"{where}: states[{k}]: want a level 0 or 1 for each side net {sides}, got {st!r}")
        lo, hi = evaluate(order, ch["input"], st, 0), evaluate(order, ch["input"], st, 1)
        per = {}
        for net in ch["loads"]:
            if lo[net] == hi[net]:
                raise ChainError(f"{where}: states[{k}] {st}: the input does not toggle output '{net}'")
            per[net] = "rise" if hi[net] else "fall"
        edges.append(per)
    ch["_insts"], ch["_sides"], ch["_edges"] = order, sides, edges
    ch["_levels"] = [(evaluate(order, ch["input"], st, 0), evaluate(order, ch["input"], st, 1)) for st in ch["states"]]


def evaluate(order, inp, state, level):
    v = dict(state)
    v[inp] = level
    for i in order:
        env = {p: bool(v[i["pins"][p]]) for p in i["intent"]["inputs"]}
        for o, fn in i["fn"].items():
            if o in i["pins"]:
                v[i["pins"][o]] = int(bool(fn(env)))
    return v


def tolerance(sp, t, path=CHAINS):
    """tolerance_rel: the spec's [tolerances] chain_sta_rel when the spec has it, else the chains file's."""
    s = sp.get("tolerances", {}).get("chain_sta_rel")
    f = t["bench"]["tolerance_rel"]
    if s is not None and s != f:
        raise ChainError(f"{path}: [bench] tolerance_rel = {f} differs from the spec's [tolerances] "
                         f"chain_sta_rel = {s}")
    return (s, "spec [tolerances] chain_sta_rel") if s is not None else (f, f"{path.name} [bench] tolerance_rel")


def driver_transition(sp, t, path=CHAINS):
    """The driving cell's input transition in ns: [bench] driver_input_transition, a number or "table_min" (the
    spec's smallest input_transition_ns index)."""
    v = t["bench"]["driver_input_transition"]
    if v == "table_min":
        try:
            return float(worst.least(sp["liberty"]["tables"]["input_transition_ns"],
                                     what=f"{signoff.spec_path()} [liberty.tables] input_transition_ns"))
        except (KeyError, TypeError, worst.WorstError) as e:
            raise ChainError(f"{signoff.spec_path()}: no smallest [liberty.tables] input_transition_ns ({e})") from None
    if isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0:
        return float(v)
    raise ChainError(f"{path}: [bench] driver_input_transition = {v!r}: a transition in ns (> 0) or \"table_min\"")


def driving_cell(sp):
    """(short, intent, output pin, input pin, input level that makes the output high) of spec [block.sdc]."""
    sdc = sp.get("block", {}).get("sdc", {})
    for k in ("driving_cell", "driving_pin"):
        if k not in sdc:
            raise ChainError(f"{signoff.spec_path()}: [block.sdc] has no '{k}'")
    prefix = sp["library"]["cell_prefix"]
    name, pin = sdc["driving_cell"], sdc["driving_pin"]
    short = name[len(prefix):] if name.startswith(prefix) else name
    if not (ROOT / "cells" / short / "cell.toml").is_file():
        raise ChainError(f"{signoff.spec_path()}: [block.sdc] driving_cell '{name}': no cells/{short}/cell.toml")
    c = cell(short)
    if pin not in c["outputs"] or len(c["inputs"]) != 1:
        raise ChainError(f"{signoff.spec_path()}: [block.sdc] driving_cell {name} pin {pin}: the chains need a "
                         f"one-input cell and one of its outputs ({c['inputs']} -> {c['outputs']})")
    fn = fullrail.compile_function(c["functions"][pin], c["inputs"])
    lo, hi = bool(fn({c["inputs"][0]: False})), bool(fn({c["inputs"][0]: True}))
    if lo == hi:
        raise ChainError(f"{name}: {pin} = {c['functions'][pin]} does not follow its input")
    return short, c, pin, c["inputs"][0], (0 if lo else 1)


# ----------------------------------------------------------------------------------------------------------------
# views
def liberty_file(sp, corner, lib_dir=None):
    """The corner's Liberty: lib_dir if given, else build/lib when regenerated there, else lib/."""
    name = f"{sp['library']['name']}__{corner}.lib"
    if lib_dir:
        p = pathlib.Path(lib_dir).resolve() / name
    else:
        p = BUILD / "lib" / name
        if not p.is_file():
            p = ROOT / "lib" / name
    if not p.is_file():
        raise ChainMissing(f"no Liberty {rel(p)} for corner {corner}")
    return p


def liberty_cells(path):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', path.read_text(), re.M))


def netlist_file(sp, short, corner, ext_dir=None):
    name = cell(short)["name"]
    rc = sp["corners"][corner]["rc"]
    p = pathlib.Path(ext_dir or BUILD / "ext").resolve() / rc / f"{name}.spice"
    if not p.is_file():
        raise ChainMissing(f"no extracted netlist {rel(p)} of {name} (rc '{rc}' of {corner}; `make ext`)")
    ports = signoff.subckt_ports(p.read_text(), name)
    if ports is None:
        raise ChainMissing(f"no .subckt {name} in {rel(p)}")
    return p, ports


def views(ch, corner, sp, drv, lib_dir=None, ext_dir=None):
    """Liberty file and {cell: (netlist, ports)} of every cell of the chain and of the driving cell at a corner;
    ChainMissing names every view not there."""
    lib = liberty_file(sp, corner, lib_dir)
    have = liberty_cells(lib)
    shorts = sorted({i["cell"] for i in ch["_insts"]} | {drv[0]})
    missing, nets = [], {}
    for s in shorts:
        name = cell(s)["name"]
        if name not in have:
            missing.append(f"no cell {name} in the Liberty {rel(lib)}")
        try:
            nets[s] = netlist_file(sp, s, corner, ext_dir)
        except ChainMissing as e:
            missing.append(str(e))
    if missing:
        raise ChainMissing(f"chain {ch['name']} at {corner}: " + "; ".join(missing))
    return lib, nets


def rel(p):
    p = pathlib.Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def models(run, process):
    """The kit's model section of the process trimmed to the two devices by gc-char (the file characterisation
    loads)."""
    if not GC_CHAR.is_file():
        raise ChainError(f"no {rel(GC_CHAR)} (build it: `make {rel(GC_CHAR)}` or cargo build --release -p gc-char)")
    d = run / "models"
    p = subprocess.run([str(GC_CHAR), "models", "--process", process, "--out", str(d)], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    out = d / f"models_{process}.spice"
    if p.returncode != 0 or not out.is_file():
        msg = (p.stderr or p.stdout).strip()
        raise ChainError(f"gc-char models --process {process}: {msg}" if "nokit" in msg else
                         f"gc-char models --process {process} failed: {msg}")
    return out


# ----------------------------------------------------------------------------------------------------------------
# STA
def load_pf(ch, net, sp):
    v = ch["loads"][net]
    return float(sp["block"]["sdc"]["output_load_pf"]) if v == "sdc" else float(v)


def verilog(ch, prefix):
    outs = list(ch["loads"])
    ports = [ch["input"]] + ch["_sides"] + outs
    wires = sorted({n for i in ch["_insts"] for n in i["pins"].values()} - set(ports))
    lines = [f"// chain {ch['name']}: {ch['what']} (written by flow/chains.py)",
             f"module {ch['name']} ({', '.join(ports)});",
             f"  input {', '.join([ch['input']] + ch['_sides'])};", f"  output {', '.join(outs)};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for i in ch["_insts"]:
        conn = ", ".join(f".{p}({n})" for p, n in i["pins"].items())
        lines.append(f"  {prefix}{i['cell']} {i['name']} ({conn});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc(ch, sp, drv, tr):
    s = sp["block"]["sdc"]
    lines = ["# chain SDC (flow/chains.py): the blocks' driving cell, zero input/output delay, the chain's loads;",
             "# no derate: the Liberty itself is compared with ngspice",
             "set_units -time ns -capacitance pF",
             f"create_clock -name vclk -period {float(s['clock_period_ns'])!r}",
             "set_input_delay 0 -clock vclk [all_inputs]",
             "set_output_delay 0 -clock vclk [all_outputs]",
             f"set_driving_cell -lib_cell {s['driving_cell']} -pin {s['driving_pin']} "
             f"-input_transition_rise {tr!r} -input_transition_fall {tr!r} [all_inputs]"]
    for net in ch["loads"]:
        lines.append(f"set_load {load_pf(ch, net, sp)!r} [get_ports {net}]")
    return "\n".join(lines) + "\n"


def run_sta(ch, corner, lib, run, sp, drv, tr):
    if shutil.which("sta") is None:
        raise ChainError("tool 'sta' (OpenSTA) not on PATH")
    (run / f"{ch['name']}.v").write_text(verilog(ch, sp["library"]["cell_prefix"]))
    (run / f"{ch['name']}.sdc").write_text(sdc(ch, sp, drv, tr))
    fig = run / "sta.json"
    env = dict(os.environ, LIBERTY=str(lib), NETLIST=f"{ch['name']}.v", TOP=ch["name"], SDC=f"{ch['name']}.sdc",
               INPUT=ch["input"], OUTPUTS=" ".join(ch["loads"]), FIGURES=str(fig),
               STATES=";".join(" ".join(f"{k}={v}" for k, v in st.items()) or "-" for st in ch["states"]))
    if fig.exists():
        fig.unlink()
    p = subprocess.run(["sta", "-no_init", "-exit", str(STA_TCL)], cwd=run, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run / "sta.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines() if re.match(r"\s*Error", l)]
    if p.returncode != 0 or errs or not fig.is_file():
        raise ChainError(f"sta on chain {ch['name']} at {corner}: exit {p.returncode}; "
                         f"{'; '.join(errs[:3]) or 'no figures'} (log {rel(run / 'sta.log')})")
    return read_sta_figures(fig, ch)


STA_ROW_KEYS = {"output_edge": str, "arrival_ns": float, "load_pin": str, "load_pin_arrival_ns": float,
                "load_pin_slew_ns": float, "output_slew_ns": float, "pins": list}


def row_key(r):
    return json.dumps(r["state"], sort_keys=True), r["input_edge"], r["output"]


def expected_keys(ch):
    """(state, input edge, output) of every edge the chain is timed on, in the reports' order."""
    return [row_key({"state": st, "input_edge": e, "output": o})
            for st in ch["states"] for e in ("rise", "fall") for o in ch["loads"]]


def read_sta_figures(path, ch):
    """OpenSTA's figures (chains_sta.tcl's FIGURES): one row per state, input edge and output, each with "path"
    and, for a path, every figure as a finite number. A missing or unreadable file, a missing, repeated or unknown
    row, a missing key or a figure that is no number stops the step (ChainError naming the file and the row)."""
    path = pathlib.Path(path)
    where = f"OpenSTA figures {rel(path)} of chain {ch['name']}"
    if not path.is_file():
        raise ChainError(f"{where}: no such file")
    try:
        rows = json.loads(path.read_text())["rows"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise ChainError(f"{where}: unreadable ({type(e).__name__}: {e})") from None
    if not isinstance(rows, list):
        raise ChainError(f"{where}: 'rows' is no list")
    want, seen = set(expected_keys(ch)), set()
    for r in rows:
        try:
            k = row_key(r)
        except (KeyError, TypeError):
            raise ChainError(f"{where}: a row without state, input_edge and output: {r!r}") from None
        if k not in want or k in seen:
            raise ChainError(f"{where}: row {k} is {'repeated' if k in seen else 'no edge of the chain'}")
        seen.add(k)
        if not isinstance(r.get("path"), bool):
            raise ChainError(f"{where}: row {k}: no 'path' true or false")
        if not r["path"]:
            continue
        for key, typ in STA_ROW_KEYS.items():
            v = r.get(key)
            ok = (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)) if typ is float \
                else isinstance(v, typ)
            if not ok:
                raise ChainError(f"{where}: row {k}: '{key}' is missing or not a {typ.__name__} ({v!r})")
        if r["output_edge"] not in ("rise", "fall") or not r["pins"]:
            raise ChainError(f"{where}: row {k}: output_edge {r['output_edge']!r} or pins {r['pins']!r} unreadable")
    lost = [k for k in expected_keys(ch) if k not in seen]
    if lost:
        raise ChainError(f"{where}: no row for {lost}")
    return rows


# ----------------------------------------------------------------------------------------------------------------
# ngspice
def node(net):
    return f"n_{net.lower()}"


def instance(xname, name, ports, pins, where):
    conn = []
    for p in ports:
        if p in POWER:
            conn.append(POWER[p])
        elif p in pins:
            conn.append(pins[p])
        else:
            raise ChainError(f"{where}: port {p} of {name} is neither a power pin nor a pin of the chain's cell")
    return f"{xname} {' '.join(conn)} {name}"


def full_ramps(tr, th):
    """{"rise", "fall"}: the full-swing time (ns) of a linear ramp whose lower-to-upper slew threshold time is tr,
    the driving cell's input transition."""
    return {e: tr / ((th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"]) / 100)
            for e in ("rise", "fall")}


def spice_deck(ch, corner, k, nets, models_file, sp, drv, b, tr):
    """One transient: the driving cell's input ramps at t1 (the chain input rises) and back at t2 (it falls)."""
    cv = sp["corners"][corner]
    th = sp["liberty"]["thresholds"]
    vdd = cv["vdd_v"]
    st = ch["states"][k]
    short, dc, dpin, dinp, hi_in = drv
    w = b["window_ns"]
    t1 = 0.2
    t2, tend = t1 + w, t1 + 2 * w
    v0, v1 = (0.0, vdd) if hi_in else (vdd, 0.0)      # the source level for chain input low, then high
    full = full_ramps(tr, th)
    ramp1, ramp2 = (full["rise"], full["fall"]) if hi_in else (full["fall"], full["rise"])
    lines = [f"* chain {ch['name']} at {corner}, state {st}: {ch['what']}",
             "* written by flow/chains.py: driving cell and its unloaded twin on one source, the chain, its loads",
             f'.include "{models_file}"']
    lines += [f'.include "{nets[s][0]}"' for s in sorted(nets)]
    lines += [f".temp {cv['temperature_c']}", f"Vdd vdd 0 {vdd}",
              f"Vsrc src 0 PWL(0 {v0} {t1}n {v0} {t1 + ramp1:.6f}n {v1} {t2}n {v1} {t2 + ramp2:.6f}n {v0})"]
    dname = dc["name"]
    dports = nets[short][1]
    lines.append(instance("Xdrv", dname, dports, {dinp: "src", dpin: node(ch["input"])}, rel(nets[short][0])))
    lines.append(instance("Xdrv0", dname, dports, {dinp: "src", dpin: "drv0"}, rel(nets[short][0])))
    for i in ch["_insts"]:
        c = i["intent"]
        pins = {p: node(n) for p, n in i["pins"].items()}
        for o in c["outputs"]:
            pins.setdefault(o, f"nc_{i['name'].lower()}_{o.lower()}")
        lines.append(instance(f"X{i['name']}", c["name"], nets[i["cell"]][1], pins, rel(nets[i["cell"]][0])))
    for net in ch["_sides"]:
        lines.append(f"Vside_{net.lower()} {node(net)} 0 {vdd if st[net] else 0}")
    for net in ch["loads"]:
        lines.append(f"Cload_{net.lower()} {node(net)} 0 {load_pf(ch, net, sp)!r}p")
    vecs = ["v(src)", "v(drv0)", f"v({node(ch['input'])})"] + [f"v({node(n)})" for n in ch["loads"]]
    ts = b["tstep_ps"]
    lines += [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran {ts}p {tend}n 0 {ts}p", f"wrdata wave.txt {' '.join(vecs)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", (t1, t2, tend)


def run_spice(ch, corner, k, nets, models_file, run, sp, drv, b, tr):
    text, times = spice_deck(ch, corner, k, nets, models_file, sp, drv, b, tr)
    return run_deck(text, run / f"state{k}", "chain.sp", times[2]), times


def run_deck(text, d, deck, tend_ns):
    """One ngspice process (batch) on the deck text written as d/deck; the deck writes wave.txt (wrdata with
    wr_vecnames). Returns {vector name, lower case: values}; ChainError when ngspice fails or stops before tend_ns."""
    d.mkdir(parents=True, exist_ok=True)
    (d / deck).write_text(text)
    wave = d / "wave.txt"
    if wave.exists():
        wave.unlink()
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (d / "ngspice.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    # ngspice may exit 0 on errors: read its output too
    errs = [l for l in (p.stdout + p.stderr).splitlines()
            if re.search(r"error|singular|aborted|timestep too small|no convergence", l, re.I)
            and "warning" not in l.lower()]
    if p.returncode != 0 or errs or not wave.is_file():
        raise ChainError(f"ngspice on {rel(d / deck)}: exit {p.returncode}; "
                         f"{'; '.join(errs[:4]) or 'no waveform'} (log {rel(d / 'ngspice.log')})")
    return read_wave(wave, tend_ns)


def read_wave(wave, tend_ns):
    """wrdata's table (wr_vecnames, wr_singlescale): {vector name, lower case: values}. No file, no header, a line
    that is not one number per column, a missing time column or a transient that stops before tend_ns is a
    ChainError naming the file (and the line)."""
    wave = pathlib.Path(wave)
    if not wave.is_file():
        raise ChainError(f"no waveform {rel(wave)}")
    rows = [l.split() for l in wave.read_text().splitlines() if l.strip()]
    if not rows:
        raise ChainError(f"{rel(wave)}: empty (no vector names)")
    head, data = rows[0], []
    for n, r in enumerate(rows[1:], 2):
        try:
            x = [float(v) for v in r]
        except ValueError:
            x = []
        if len(x) != len(head) or not all(math.isfinite(v) for v in x):
            raise ChainError(f"{rel(wave)}: line {n} is not {len(head)} numbers: {' '.join(r)[:80]!r}")
        data.append(x)
    cols = {h.lower(): [r[j] for r in data] for j, h in enumerate(head)}
    if "time" not in cols or not data or abs(cols["time"][-1] - tend_ns * 1e-9) > 1e-3 * tend_ns * 1e-9:
        raise ChainError(f"{rel(wave)}: the transient did not reach {tend_ns} ns")
    return cols


def vector(cols, name, where):
    """One vector of a waveform table; a vector the deck should have written and did not stops the step."""
    if name not in cols:
        raise ChainError(f"{where}: no vector {name} in the waveform")
    return cols[name]


def crossings(t, y, level):
    """Every crossing of level: (time, "rise" | "fall"), linearly interpolated."""
    out = []
    for j in range(1, len(t)):
        a, c = y[j - 1] - level, y[j] - level
        if (a < 0 <= c) or (a > 0 >= c):
            if a == c:
                continue
            tc = t[j - 1] + (t[j] - t[j - 1]) * a / (a - c)
            out.append((tc, "rise" if c > a else "fall"))
    return out


def first_crossing(cx, what="first crossing"):
    """The earliest of crossings (a time, or (time, edge)): where a path starts (flow/worst.py least)."""
    return worst.least(cx, key=lambda c: c if isinstance(c, (int, float)) else c[0], what=what)


def last_crossing(cx, what="last crossing"):
    """The latest of crossings (a time, or (time, edge)): where a net has settled (flow/worst.py greatest)."""
    return worst.greatest(cx, key=lambda c: c if isinstance(c, (int, float)) else c[0], what=what)


def at(t, y, tq):
    for j in range(1, len(t)):
        if t[j] >= tq:
            return y[j - 1] + (y[j] - y[j - 1]) * (tq - t[j - 1]) / (t[j] - t[j - 1])
    return y[-1]


def spice_edges(ch, corner, k, cols, times, sp):
    """Per input edge and output: the path delay from the twin's crossing, the driving cell's share, the chain from
    its input net, the output slew; the waveform settled within full_rail_fraction before each edge and at the end."""
    th = sp["liberty"]["thresholds"]
    vdd = sp["corners"][corner]["vdd_v"]
    frac = sp["characterisation"]["full_rail_fraction"]
    where = f"chain {ch['name']} at {corner}, state {ch['states'][k]}"
    t = vector(cols, "time", where)
    t1, t2, tend = (x * 1e-9 for x in times)
    lo, hi = ch["_levels"][k]
    inp = node(ch["input"])
    sig = {"in": vector(cols, f"v({inp})", where), "drv0": vector(cols, "v(drv0)", where)}
    # settled: the chain input and every output at their rails just before each edge and at the end
    for tq, lv in ((t1, lo), (t2, hi), (tend, lo)):
        for net in [ch["input"]] + list(ch["loads"]):
            v = at(t, vector(cols, f"v({node(net)})", where), tq * (1 - 1e-6))
            ok, dev = fullrail.check(v, vdd, bool(lv[net]), frac)
            if not ok:
                raise ChainError(f"chain {ch['name']} at {corner}, state {ch['states'][k]}: net {net} is {v:.4f} V at "
                                 f"{tq * 1e9:.3f} ns, not within {frac} x VDD of its rail (window_ns too short?)")
    out = []
    for edge, ta, tb in (("rise", t1, t2), ("fall", t2, tend)):
        pct = th[f"input_threshold_pct_{edge}"] / 100 * vdd
        c0 = [c for c, e in crossings(t, sig["drv0"], pct) if ta <= c < tb and e == edge]
        ci = [c for c, e in crossings(t, sig["in"], pct) if ta <= c < tb and e == edge]
        if not c0 or not ci:
            raise ChainError(f"chain {ch['name']} at {corner}: the driving cell's output does not {edge} after "
                             f"{ta * 1e9:.3f} ns")
        t0, tin = first_crossing(c0), last_crossing(ci)
        for net in ch["loads"]:
            oe = ch["_edges"][k][net] if edge == "rise" else ("fall" if ch["_edges"][k][net] == "rise" else "rise")
            y = vector(cols, f"v({node(net)})", where)
            lvl = th[f"output_threshold_pct_{oe}"] / 100 * vdd
            cx = [(c, e) for c, e in crossings(t, y, lvl) if ta <= c < tb]
            if not cx or last_crossing(cx)[1] != oe:
                raise ChainError(f"chain {ch['name']} at {corner}, state {ch['states'][k]}: output {net} does not "
                                 f"{oe} after the input's {edge} ({rel(RUNS)})")
            tout = last_crossing(cx)[0]
            sl = th[f"slew_lower_threshold_pct_{oe}"] / 100 * vdd
            su = th[f"slew_upper_threshold_pct_{oe}"] / 100 * vdd
            first, second = (sl, su) if oe == "rise" else (su, sl)
            a = [c for c, e in crossings(t, y, first) if ta <= c <= tout and e == oe]
            z = [c for c, e in crossings(t, y, second) if tout <= c < tb and e == oe]
            slew = (first_crossing(z) - last_crossing(a)) * 1e9 if a and z else None
            out.append({"state": dict(ch["states"][k]), "input_edge": edge, "output": net, "output_edge": oe,
                        "path_ns": (tout - t0) * 1e9, "driver_ns": (tin - t0) * 1e9,
                        "from_input_ns": (tout - tin) * 1e9,
                        "output_slew_ns": slew, "output_crossings": len(cx)})
    return out


# ----------------------------------------------------------------------------------------------------------------
# the gate
def judge(sta_ns, spice_ns, tol):
    """(pass, ratio STA/SPICE): pass when |ratio - 1| <= tol; no figure, or a non-positive ngspice delay, fails."""
    try:
        sta_ns, spice_ns = float(sta_ns), float(spice_ns)
    except (TypeError, ValueError):
        return False, None
    if not (math.isfinite(sta_ns) and math.isfinite(spice_ns)) or spice_ns <= 0:
        return False, None
    r = sta_ns / spice_ns
    return abs(r - 1) <= tol, r


def deviation(row):
    """How far a judged row's ratio is from 1; a row without a ratio is farther than any (math.inf)."""
    return math.inf if row["ratio"] is None else abs(row["ratio"] - 1)


def missing_figure(row):
    """What a row without a ratio lacks, for its detail."""
    sta, spice = row.get("sta_ns"), row.get("spice_ns")

    def bad(x):
        return not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x)

    if bad(spice):
        return "no ngspice figure (the edge could not be simulated)"
    if spice <= 0:
        return f"ngspice delay {spice} ns is not positive"
    return "no OpenSTA figure" if bad(sta) else None


def judge_rows(rows, tol):
    """Judge every row in place; (pass, worst row): worst = the row whose ratio is farthest from 1, a row without a
    ratio before any (flow/worst.py greatest). No rows stops the step: there is no worst of nothing."""
    rows = list(rows)
    for r in rows:
        r["pass"], r["ratio"] = judge(r.get("sta_ns"), r.get("spice_ns"), tol)
        if r["ratio"] is None and not r.get("detail"):
            r["detail"] = missing_figure(r)
    try:
        w = worst.greatest(rows, key=deviation, what="chains: STA/ngspice per edge")
    except worst.WorstError as e:
        raise ChainError(str(e)) from None
    return all(r["pass"] for r in rows), w


def measured_rows(reports, pairs, kind, item, problems):
    """(name, corner, copies of its rows) for each (name, corner) of pairs with exactly one measured report that has
    rows (reports name it under `kind`: "chain", "block"); any other pair is a problem appended to problems, naming
    the kind, the name and the corner (no report, two reports, not measured, no `item` in the report)."""
    by = {}
    for r in reports:
        by.setdefault((r.get(kind), r.get("corner")), []).append(r)
    for name, cn in pairs:
        got = by.get((name, cn), [])
        if len(got) != 1:
            problems.append(f"{kind} {name} at {cn}: {'no report' if not got else f'{len(got)} reports'}")
            continue
        r = got[0]
        if r.get("status") != "measured":
            problems.append(f"{kind} {name} at {cn}: {r.get('status')}: {r.get('detail')}")
            continue
        rows = [dict(x) for x in r.get("rows") or []]
        if not rows:
            problems.append(f"{kind} {name} at {cn}: no {item} in the report")
            continue
        yield name, cn, rows


def summary(reports, pairs, tol, keys=None):
    """The gate over every chain and corner: (pass, problems). Each (chain, corner) of pairs needs one measured
    report whose rows, judged again here, all pass; a pair without a report, a report not measured, without rows,
    with a row that does not say its edge, a row past the limit, or (keys: {chain: expected_keys}) an edge missing or
    twice is a problem naming the chain, the corner and the edge."""
    problems = []
    for name, cn, rows in measured_rows(reports, pairs, "chain", "edge", problems):
        try:
            got = [row_key(x) for x in rows]
            want = keys.get(name) if keys else None
            if want is not None and sorted(got) != sorted(want):
                lost, odd, twice = set(want) - set(got), set(got) - set(want), len(got) - len(set(got))
                problems.append(f"chain {name} at {cn}: " + "; ".join(
                    x for x in (lost and f"edges {sorted(lost)} missing", odd and f"edges {sorted(odd)} unknown",
                                twice and f"{twice} twice") if x))
            judge_rows(rows, tol)
            for x in rows:
                if not x["pass"]:
                    problems.append(f"chain {name} at {cn}: {state_str(x['state'])} input {x['input_edge']} -> "
                                    f"{x['output']}: STA/ngspice {fmt(x['ratio'], 4)} past {tol}"
                                    + (f" ({x['detail']})" if x.get("detail") else ""))
        except (KeyError, TypeError, AttributeError) as e:
            problems.append(f"chain {name} at {cn}: unreadable rows ({type(e).__name__}: {e})")
    return not problems, problems


def merge(ch, corner, sta_rows, spice_rows):
    """One row per (state, input edge, output) the chain has, with both sides' figures; an edge one side did not
    give has None for that side's figure (the row fails) and a detail naming it."""
    sta = {row_key(r): r for r in sta_rows}
    spice = {row_key(r): r for r in spice_rows}
    rows = []
    for k in expected_keys(ch):
        s = spice.get(k)
        if s is None:
            st, edge, out = k
            rows.append({"state": json.loads(st), "input_edge": edge, "output": out, "output_edge": None,
                         "spice_ns": None, "sta_ns": None,
                         "detail": "no ngspice figure (the edge could not be simulated)"})
            continue
        a = sta.get(k)
        row = {"state": s["state"], "input_edge": s["input_edge"], "output": s["output"],
               "output_edge": s["output_edge"],
               "spice_ns": s["path_ns"], "spice_driver_ns": s["driver_ns"], "spice_from_input_ns": s["from_input_ns"],
               "spice_output_slew_ns": s["output_slew_ns"], "spice_output_crossings": s["output_crossings"]}
        if a is None or not a.get("path"):
            row.update(sta_ns=None, detail="OpenSTA found no path (no arc, or disabled by the case analysis)")
        elif a["output_edge"] != s["output_edge"]:
            row.update(sta_ns=None, detail=f"OpenSTA's path ends on a {a['output_edge']} edge, the circuit's on a "
                                           f"{s['output_edge']} edge")
        else:
            row.update(sta_ns=a["arrival_ns"], sta_driver_ns=a["load_pin_arrival_ns"],
                       sta_from_input_ns=a["arrival_ns"] - a["load_pin_arrival_ns"],
                       sta_output_slew_ns=a["output_slew_ns"], sta_input_slew_ns=a["load_pin_slew_ns"],
                       sta_pins=a["pins"])
        rows.append(row)
    return rows


def write_report(rep):
    REPORTS.mkdir(parents=True, exist_ok=True)
    p = REPORTS / f"{rep['chain']}_{rep['corner']}.json"
    p.write_text(json.dumps(rep, indent=1) + "\n")
    return p


def fmt(x, nd=4):
    return "-" if x is None else f"{x:.{nd}f}"


def state_str(st):
    return " ".join(f"{k}={v}" for k, v in st.items()) or "-"


def table(reports):
    lines = ["| chain | corner | side state | input | output | STA ns | ngspice ns | STA/ngspice | pass |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in reports:
        if r["status"] != "measured":
            lines.append(f"| {r['chain']} | {r['corner']} | {r['status']}: {r['detail']} | | | | | | FAIL |")
            continue
        for x in r["rows"]:
            lines.append(f"| {r['chain']} | {r['corner']} | {state_str(x['state'])} | {x['input_edge']} | "
                         f"{x['output']} {x['output_edge']} | {fmt(x['sta_ns'])} | {fmt(x['spice_ns'])} | "
                         f"{fmt(x['ratio'], 3)} | {'pass' if x['pass'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def all_reports():
    return [json.loads(p.read_text()) for p in sorted(REPORTS.glob("*.json"))]


def unmet_rows(reports, tol, since):
    """A row for tests/unmet.toml per failed report: the worst edge named and its ratio as figure, or "missing"
    with the missing view named. A report of a chain that could not be measured is no miss to list: it stops here."""
    out = []
    for r in reports:
        if r["pass"]:
            continue
        if r["status"] not in ("measured", "missing"):
            raise ChainError(f"chain {r['chain']} at {r['corner']}: {r['status']}: {r['detail']} (fix the run; no row "
                             f"for tests/unmet.toml)")
        row = {"id": f"chains.{r['chain']}.{r['corner']}", "kind": "figure"}
        if r["status"] != "measured":
            row.update(what=f"{r['what']} at {r['corner']}: not timed, {r['detail']}", figure="missing")
        else:
            w = r["worst"]
            row.update(what=f"{r['what']}: OpenSTA path delay / ngspice at {r['corner']}, worst edge: "
                            f"{state_str(w['state'])}, input {w['input_edge']}, {w['output']} {w['output_edge']} "
                            f"({r['figure']['misses']} of {r['figure']['edges']} edges past the limit)",
                       figure=(w.get("detail") or "no STA path") if w["ratio"] is None else round(w["ratio"], 3))
        row.update(target=f"|STA/ngspice - 1| <= {tol} per edge", gate="tests/test_chains.py (flow/chains.py)",
                   since=since)
        out.append(row)
    return out


# ----------------------------------------------------------------------------------------------------------------
def run(names=None, corners=None, lib_dir=None, ext_dir=None, chains_file=CHAINS):
    sp = spec()
    t = load_chains(chains_file, sp)
    b = t["bench"]
    tol, tol_src = tolerance(sp, t, pathlib.Path(chains_file))
    drv = driving_cell(sp)
    tr = driver_transition(sp, t, pathlib.Path(chains_file))
    chains = t["chain"]
    if names:
        unknown = sorted(set(names) - {c["name"] for c in chains})
        if unknown:
            raise ChainError(f"{chains_file}: no chain {unknown}")
        chains = [c for c in chains if c["name"] in names]
    corners = corners or b["corners"]
    for cn in corners:
        if cn not in sp["corners"]:
            raise ChainError(f"no corner {cn} in the spec {signoff.spec_path()}")
    signoff_kit()
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            raise ChainError(f"tool '{tool}' not on PATH")
    jobs, missing, reports = [], [], []
    mfiles = {}
    for ch in chains:
        for cn in corners:
            # an earlier report must not outlive a run that stops before writing this one
            (REPORTS / f"{ch['name']}_{cn}.json").unlink(missing_ok=True)
            try:
                lib, nets = views(ch, cn, sp, drv, lib_dir, ext_dir)
            except ChainMissing as e:
                print(f"chains: {e}", file=sys.stderr)
                missing.append(str(e))
                reports.append({"chain": ch["name"], "corner": cn, "step": "chains", "what": ch["what"],
                                "status": "missing", "pass": False, "figure": None, "detail": str(e)})
                write_report(reports[-1])
                continue
            proc = sp["corners"][cn]["process"]
            if proc not in mfiles:
                mfiles[proc] = models(RUNS, proc)
            r = RUNS / f"{ch['name']}_{cn}"
            if r.exists():
                shutil.rmtree(r)
            r.mkdir(parents=True)
            jobs.append((ch, cn, lib, nets, r))
    results = {}
    with ThreadPoolExecutor(max_workers=int(b["jobs"])) as ex:
        futs = {}
        for ch, cn, lib, nets, r in jobs:
            futs[(ch["name"], cn, "sta")] = ex.submit(run_sta, ch, cn, lib, r, sp, drv, tr)
            for k in range(len(ch["states"])):
                mf = mfiles[sp["corners"][cn]["process"]]
                futs[(ch["name"], cn, k)] = ex.submit(run_spice, ch, cn, k, nets, mf, r, sp, drv, b, tr)
        for key, f in futs.items():
            e = f.exception()
            results[key] = f.result() if e is None or not isinstance(e, ChainError) else e
    errors = []
    for ch, cn, lib, nets, r in jobs:
        # a chain and corner that could not be measured is reported as such; the others still are
        try:
            spice_rows = []
            for k in range(len(ch["states"])):
                got = results[(ch["name"], cn, k)]
                if isinstance(got, ChainError):
                    raise got
                cols, times = got
                spice_rows += spice_edges(ch, cn, k, cols, times, sp)
            sta_rows = results[(ch["name"], cn, "sta")]
            if isinstance(sta_rows, ChainError):
                raise sta_rows
            rows = merge(ch, cn, sta_rows, spice_rows)
            ok, wrow = judge_rows(rows, tol)
        except ChainError as e:
            print(f"chains {ch['name']} {cn}: could not run: {e}", file=sys.stderr)
            errors.append(str(e))
            reports.append({"chain": ch["name"], "corner": cn, "step": "chains", "what": ch["what"],
                            "status": "error", "pass": False, "figure": None, "detail": f"could not run: {e}",
                            "run": rel(r)})
            write_report(reports[-1])
            continue
        misses = sum(not x["pass"] for x in rows)
        rep = {"chain": ch["name"], "corner": cn, "step": "chains", "what": ch["what"], "status": "measured",
               "pass": ok, "figure": {"worst_ratio": wrow["ratio"], "edges": len(rows), "misses": misses},
               "detail": (f"{len(rows)} edges ({len(ch['states'])} side states x rise/fall x {len(ch['loads'])} "
                          f"outputs), |STA/ngspice - 1| <= {tol} ({tol_src}); "
                          + ("every edge within" if ok else f"{misses} past the limit")),
               "tolerance_rel": tol, "worst": wrow, "liberty": rel(lib),
               "netlists": {s: rel(n[0]) for s, n in sorted(nets.items())},
               "driving_cell": f"{sp['block']['sdc']['driving_cell']} pin {sp['block']['sdc']['driving_pin']}",
               "driver_input_transition_ns": tr, "run": rel(r), "rows": rows}
        write_report(rep)
        reports.append(rep)
        print(f"chains {ch['name']} {cn}: {'PASS' if ok else 'FAIL'} worst STA/ngspice "
              f"{fmt(wrow['ratio'], 3)} ({misses}/{len(rows)} edges past {tol})")
    (REPORTS / "table.md").write_text(table(all_reports()))
    ok, problems = summary(reports, [(ch["name"], cn) for ch in chains for cn in corners], tol,
                           {ch["name"]: expected_keys(ch) for ch in chains})
    for x in problems[:20]:
        print(f"chains: {x}", file=sys.stderr)
    if len(problems) > 20:
        print(f"chains: ... and {len(problems) - 20} more (the reports hold every one)", file=sys.stderr)
    if missing or errors:
        print(f"chains: {len(missing)} chain/corner pair(s) with a view missing, {len(errors)} that could not be "
              f"measured (reports say which)", file=sys.stderr)
        return 2
    return 0 if ok else 1


def signoff_kit():
    try:
        signoff.kit()
    except signoff.StepError as e:
        raise ChainError(str(e)) from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "table", "unmet", "cells"])
    ap.add_argument("chains", nargs="*")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--lib-dir", help="Liberty folder (default build/lib when regenerated there, else lib/)")
    ap.add_argument("--ext-dir", help="extracted netlists, <dir>/<rc>/ (default build/ext)")
    ap.add_argument("--file", default=str(CHAINS), help="chains file (default tests/cases/chains.toml)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            return run(a.chains, a.corner, a.lib_dir, a.ext_dir, pathlib.Path(a.file))
        if a.cmd == "table":
            text = table(all_reports())
            print(text, end="")
            return 0
        if a.cmd == "unmet":
            sp = spec()
            tol, _ = tolerance(sp, load_chains(a.file, sp), pathlib.Path(a.file))
            for row in unmet_rows(all_reports(), tol, datetime.date.today().isoformat()):
                print("[[unmet]]")
                for k, v in row.items():
                    print(f"{k} = {json.dumps(v)}")
                print()
            return 0
        if a.cmd == "cells":
            t = load_chains(a.file)
            print(" ".join(sorted({i["cell"] for c in t["chain"] for i in c["cells"]})))
            return 0
    except ChainError as e:
        print(f"chains {a.cmd}: {e}", file=sys.stderr)
        return 2
    except Exception as e:   # a crash is no gate result: never exit 1 (make takes 1 as "judged, failed")
        print(f"chains {a.cmd}: crashed: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
