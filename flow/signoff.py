#!/usr/bin/env python3
"""guardcell per-cell sign-off steps: LVS, extraction, extracted-function check, LEF, LEF check, view equivalence.

Each step runs one cell in its own run folder build/run/<step>/<cell>/ (kit files a tool needs are copied there at
run time) and writes build/reports/<step>/<cell>.json = {"cell","step","pass","figure","detail"}.

    signoff.py lvs     <cell> [--layout X.gds|X.mag] [--tag T]   Magic extraction + Netgen against cells/<cell>/,
                       [--netlist N] [--schematic S]             and the .subckt port order against the cell's; N: an
                                                                  extraction already made, S: a schematic copy
    signoff.py lvstaps <cell> [--layout X]                       the cell between two taps vs the arrangement's schematic
    signoff.py lvscdl  <cell> [--cdl X.cdl] [--tag T]             Magic extraction + Netgen against lib/guardcell.cdl,
                       [--netlist N]                             and the .SUBCKT port order against the cell's
    signoff.py ext     <cell> [--layout X] [--tag T]              Magic extraction with parasitic capacitance
    signoff.py extsim  <cell> [--netlist X.spice] [--tag T]      ngspice: every input state and transition, inputs
                                                                  through the driving cell; outputs and rail_nodes full rail
    signoff.py lef     <cell>                                     Magic `lef write` -> build/lef/<name>.lef
    signoff.py lefcat                                              lib/guardcell.lef + lib/guardcell_site.lef (build/lef/)
    signoff.py lefcheck <cell> [--lef X.lef] [--tag T]            every PIN RECT on metal of its net, on the pin layer
    signoff.py views   <cell>                                     .mag and .gds -> Magic GDS: XOR empty, netlists match
    signoff.py viewsarr <cell>                                    the same for a logic cell's taps and array layouts
    signoff.py gate    <step> <cell>...                          summary of the reports; exit 1 if any failed

--tag T writes the report as build/reports/<step>/<T>.json and runs in build/run/<step>/<T>/ (the damaged copies).
Exit status 0 = the gate passed, 1 = it failed (report written), 2 = the step could not run (message on stderr).
"""
import argparse
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PREFIX = "guardcell__"
sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402  (the full-rail checker, shared with the tests)


class StepError(Exception):
    """The step could not run (missing tool, kit, input): not a gate result."""


# kinds drawn from a [layout] plan by crates/gc-cells (the layout steps run on them)
DRAWN_KINDS = ("logic", "sequential")


# ----------------------------------------------------------------------------------------------------------------
# inputs: spec, kit, rule table, cell intent
def spec_path():
    p = os.environ.get("GUARDCELL_SPEC")
    return pathlib.Path(p) if p else ROOT.parent / "shared" / "spec" / "signoff.toml"


def load_spec():
    p = spec_path()
    if not p.exists():
        raise StepError(f"no sign-off spec {p} (set GUARDCELL_SPEC)")
    with open(p, "rb") as f:
        return tomllib.load(f)


def kit():
    pdk = os.environ.get("PDK", "sky130A")
    root = os.environ.get("PDK_ROOT", "")
    k = pathlib.Path(root) / pdk
    if not root or not (k / "libs.tech" / "magic" / f"{pdk}.magicrc").is_file():
        raise StepError(f"nokit: no {pdk} kit under PDK_ROOT='{root}' (need $PDK_ROOT/{pdk}/libs.tech/magic/{pdk}.magicrc)")
    return k, pdk


def load_rules():
    p = ROOT / "tech" / "rules.toml"
    if not p.exists():
        return {}
    with open(p, "rb") as f:
        return tomllib.load(f)


def load_cell(cell):
    p = ROOT / "cells" / cell / "cell.toml"
    if not p.exists():
        raise StepError(f"no cell intent {p.relative_to(ROOT)}")
    with open(p, "rb") as f:
        c = tomllib.load(f)
    for key in ("name", "kind", "inputs", "outputs", "power_pins"):
        if key not in c:
            raise StepError(f"{p.relative_to(ROOT)}: missing key '{key}'")
    if c["kind"] == "logic":
        c["functions"] = output_functions(c, p.relative_to(ROOT))
        c["rail_nodes"] = rail_nodes(c, p.relative_to(ROOT))
    return c


def rail_nodes(c, where):
    """`rail_nodes = { nx = "!B" }`: internal nets of the schematic -> the Liberty function of their settled value.
    The extracted-function check holds them to full rail beside the outputs. Optional ({} when absent)."""
    r = c.get("rail_nodes", {})
    if not isinstance(r, dict):
        raise StepError(f"{where}: rail_nodes: expected a table {{ net = \"function\" }}, got {r!r}")
    for net, expr in r.items():
        if net in c["inputs"] + c["outputs"] + c["power_pins"]:
            raise StepError(f"{where}: rail_nodes.{net}: a pin, not an internal node")
        if not isinstance(expr, str):
            raise StepError(f"{where}: rail_nodes.{net}: expected a Liberty function string, got {expr!r}")
        try:
            fullrail.compile_function(expr, c["inputs"])
        except ValueError as e:
            raise StepError(f"{where}: rail_nodes.{net}: {e}") from None
    return dict(r)


def output_functions(c, where):
    """Output pin -> Liberty function. `function` is a string for a one-output cell, or a table with one entry
    per output (cplxor2_1: { X = "A^B", Y = "!(A^B)" }); each must parse and name only inputs. gc-char's reader
    (crates/gc-char/src/spec.rs) refuses the same (tests/test_cell_function.py)."""
    f = c.get("function")
    outs = c["outputs"]
    if f is None:
        raise StepError(f"{where}: function: missing (a logic cell needs one function per output {outs})")
    if isinstance(f, str):
        if len(outs) != 1:
            raise StepError(f"{where}: function: a string, but the cell has outputs {outs}: give one function per "
                            "output (function = { X = \"...\", ... })")
        f = {outs[0]: f}
    if not isinstance(f, dict) or sorted(f) != sorted(outs) or not all(isinstance(v, str) for v in f.values()):
        raise StepError(f"{where}: function: expected one Liberty string per output {outs}, got {f!r}")
    for o in outs:
        try:
            fullrail.compile_function(f[o], c["inputs"])
        except ValueError as e:
            raise StepError(f"{where}: function: output {o}: {e}") from None
        except IndexError:  # the parser ran off the end: an unclosed parenthesis or a dangling operator
            raise StepError(f"{where}: function: output {o}: '{f[o]}' ends early (unbalanced parentheses?)") from None
    return {o: f[o] for o in outs}


def schematic(cell):
    c = load_cell(cell)
    p = ROOT / "cells" / cell / f"{c['name']}.spice"
    if not p.exists():
        raise StepError(f"no schematic {p.relative_to(ROOT)}")
    return p


def layout(cell, ext):
    p = BUILD / "cells" / cell / f"{PREFIX}{cell}.{ext}"
    if not p.exists():
        raise StepError(f"no layout {p.relative_to(ROOT)} (run `make cells`)")
    return p


def need_tool(name):
    if shutil.which(name) is None:
        raise StepError(f"tool '{name}' not on PATH")


def run_dir(step, name):
    d = BUILD / "run" / step / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


REPORTS = BUILD / "reports"


def write_report(step, name, cell, ok, figure, detail):
    d = REPORTS / step
    d.mkdir(parents=True, exist_ok=True)
    rep = {"cell": cell, "step": step, "pass": bool(ok), "figure": figure, "detail": detail}
    (d / f"{name}.json").write_text(json.dumps(rep, indent=1) + "\n")
    print(f"{step} {name}: {'PASS' if ok else 'FAIL'} figure={figure} ({detail if isinstance(detail, str) else ''})")
    return 0 if ok else 1


# ----------------------------------------------------------------------------------------------------------------
# tools
def magic(run, script, env_extra, log):
    """One Magic process in batch mode, in the run folder, with a run-time copy of the kit's magicrc."""
    need_tool("magic")
    k, pdk = kit()
    rc = run / f"{pdk}.magicrc"
    if not rc.exists():
        shutil.copy(k / "libs.tech" / "magic" / f"{pdk}.magicrc", rc)
    env = dict(os.environ, **{k_: str(v) for k_, v in env_extra.items()})
    with open(run / log, "w") as f:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "flow" / "magic" / script)],
                           cwd=run, env=env, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    text = (run / log).read_text(errors="replace")
    # Magic exits 0 after a Tcl error in its script: such a run failed, whatever it wrote
    if p.returncode == 0 and any(ln.startswith("Error parsing") for ln in text.splitlines()):
        return 1, text
    return p.returncode, text


def extract(run, src, top, mode, out, log):
    code, text = magic(run, "ext.tcl", {"GC_SRC": src, "GC_TOP": top, "GC_MODE": mode, "GC_OUT": out}, log)
    if code != 0 or not pathlib.Path(out).exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise StepError(f"Magic extraction ({mode}) of {top} from {src} failed (exit {code}); log {run / log}:\n{tail}")
    return pathlib.Path(out)


def netgen(run, a, a_cell, b, b_cell, out_name="lvs.out"):
    """Netgen LVS with a run-time copy of the kit's setup. Returns (pass, figure, detail)."""
    need_tool("netgen")
    k, pdk = kit()
    setup = run / f"{pdk}_setup.tcl"
    shutil.copy(k / "libs.tech" / "netgen" / f"{pdk}_setup.tcl", setup)
    out = run / out_name
    with open(run / (out_name + ".log"), "w") as f:
        p = subprocess.run(["netgen", "-batch", "lvs", f"{a} {a_cell}", f"{b} {b_cell}", str(setup), str(out)],
                           cwd=run, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    if not out.exists():
        raise StepError(f"netgen wrote no report {out} (exit {p.returncode})")
    return judge_netgen(out.read_text(errors="replace") + (run / (out_name + ".log")).read_text(errors="replace"))


def netgen_setup():
    """The kit's Netgen setup (the file each LVS run copies), for readers of its tolerances."""
    k, pdk = kit()
    p = k / "libs.tech" / "netgen" / f"{pdk}_setup.tcl"
    if not p.is_file():
        raise StepError(f"nokit: no Netgen setup {p}")
    return p


def netgen_tolerances(text, model):
    """{property: relative tolerance} that a Netgen setup gives the device class `model` (`property ... tolerance
    {w 0.01} {l 0.01}` in the foreach over the `set devices {}` list that appends it). Every tolerance line of that
    block must read the same; a model in no block, a block without tolerance or an unreadable one stops (StepError)."""
    found = []
    # each list, up to the close of the foreach that sets its properties (the first '}' in column 1)
    for block in re.split(r"^set\s+devices\s+\{\}\s*$", text, flags=re.M)[1:]:
        block = re.split(r"^\}", block, maxsplit=1, flags=re.M)[0]
        if not re.search(rf"^\s*lappend\s+devices\s+{re.escape(model)}\s*$", block, re.M):
            continue
        for line in re.findall(r"^\s*property\s.*\btolerance\b(.*)$", block, re.M):
            pairs = re.findall(r"\{\s*(\w+)\s+(\S+?)\s*\}", line)
            if not pairs or re.sub(r"\{[^}]*\}", "", line).strip():
                raise StepError(f"Netgen setup: unreadable tolerance line for {model}: '{line.strip()}'")
            try:
                found.append({k.lower(): float(v) for k, v in pairs})
            except ValueError:
                raise StepError(f"Netgen setup: unreadable tolerance line for {model}: '{line.strip()}'")
    if not found:
        raise StepError(f"Netgen setup: no tolerance for device class {model}")
    if any(f != found[0] for f in found):
        raise StepError(f"Netgen setup: the tolerances of {model} differ between its lines: {found}")
    return found[0]


def judge_netgen(text):
    """Pass = the Final result says the circuits match uniquely AND no 'Property errors' anywhere. Output without a
    Final result line (Netgen stopped, or compared nothing) fails."""
    finals = []
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("Final result"):
            rest = line.partition(":")[2].strip()
            if not rest and i + 1 < len(lines):
                rest = lines[i + 1].strip()
            finals.append(rest)
    prop = re.search(r"property errors", text, re.IGNORECASE) is not None
    if not finals:
        return False, "no Final result", "netgen printed no Final result line"
    final = finals[-1]
    ok = all(f.startswith("Circuits match uniquely") for f in finals) and not prop
    detail = f"Final result: {final}" + ("; Property errors were found" if prop else "")
    return ok, final + (" + property errors" if prop else ""), detail


# ----------------------------------------------------------------------------------------------------------------
# step: lvs
def step_lvs(cell, layout_path=None, tag=None, netlist=None, sch_path=None):
    """Netgen: the layout's extraction against the schematic, and the schematic's .subckt port order against the
    cell's reference order (port_order). With `netlist` an extraction already made (the build's, of the same layout)
    is compared instead of extracting again; with `sch_path` a copy of the schematic stands for cells/<cell>/."""
    kit()
    c = load_cell(cell)
    name = tag or cell
    run = run_dir("lvs", name)
    src = pathlib.Path(layout_path).resolve() if layout_path else layout(cell, "mag")
    if not src.exists():
        raise StepError(f"no layout {src}")
    top = c["name"]
    net = given_netlist(netlist) if netlist else extract(run, src, top, "lvs", run / f"{top}.lvs.spice",
                                                         "magic_ext.log")
    sch = pathlib.Path(sch_path).resolve() if sch_path else schematic(cell)
    if not sch.is_file():
        raise StepError(f"no schematic {sch}")
    label = sch.relative_to(ROOT) if ROOT in sch.parents else sch
    ok, fig, detail = netgen(run, net, top, sch, top)
    if not devices(sch.read_text()):
        ok, fig, detail = deviceless_lvs(run, src, top, net, sch, detail)
    ok, fig, detail = held_port_order(ok, fig, detail, sch.read_text(), c, f"the .subckt line of {label}",
                                      net.read_text(), f"the layout's extraction {net.name}")
    lay = net.name if netlist else src.name
    return write_report("lvs", name, cell, ok, fig, detail + f" (layout {lay} vs {label})")


def given_netlist(netlist):
    """An extraction already made (the build's, of the same layout), for the LVS steps' --netlist."""
    net = pathlib.Path(netlist).resolve()
    if not net.is_file():
        raise StepError(f"no extracted netlist {net}")
    return net


def port_order(c):
    """The reference port order of a cell's .subckt (schematic, CDL, Magic's extraction): its inputs as its intent
    lists them, then the power pins it has in the kit's order (VGND VNB VPB VPWR), then its outputs as its intent
    lists them; the layout generator numbers its ports so, and Magic writes them in that order from the .mag and from
    the GDS. A positional instance, a CDL netlist or a model bound by position relies on it; Netgen and KLayout pair
    pins by name and would not notice two ports swapped."""
    power = [p for p in ("VGND", "VNB", "VPB", "VPWR") if p in c["power_pins"]]
    extra = sorted(set(c["power_pins"]) - set(power))
    return list(c["inputs"]) + power + extra + list(c["outputs"])


def port_order_problems(got, want, where):
    """[] when `got` (a .subckt port list) is `want` in its order; else messages naming the ports out of place."""
    if got is None:
        return [f"no .subckt line in {where}"]
    if got == want:
        return []
    if sorted(got) != sorted(want):
        missing, extra = sorted(set(want) - set(got)), sorted(set(got) - set(want))
        dup = sorted({p for p in got if got.count(p) > 1})
        return [f"ports on {where} differ from the cell's: missing {missing}, extra {extra}, repeated {dup}"]
    moved = [k for k, (a, b) in enumerate(zip(got, want)) if a != b]
    if len(moved) == 2 and got[moved[0]] == want[moved[1]] and got[moved[1]] == want[moved[0]]:
        a, b = want[moved[0]], want[moved[1]]
        return [f"ports {a} and {b} swapped on {where} (positions {moved[0] + 1} and {moved[1] + 1}: "
                f"{' '.join(got)}; the cell's order: {' '.join(want)})"]
    return [f"port order on {where} is {' '.join(got)}; the cell's order: {' '.join(want)} "
            f"(out of place: {', '.join(got[k] for k in moved)})"]


def held_port_order(ok, fig, detail, text, c, where, layout_text=None, layout_where=None):
    """The LVS verdict (ok, figure, detail) with the .subckt port order of `text` (and of the layout's extraction,
    when given) held to port_order(c)."""
    problems = port_order_problems(subckt_ports(text, c["name"]), port_order(c), where)
    if layout_text is not None:
        problems += port_order_problems(subckt_ports(layout_text, c["name"]), port_order(c), layout_where)
    if not problems:
        return ok, fig, detail + "; port order " + " ".join(port_order(c))
    return False, "Port order differs" if ok else f"{fig} + port order differs", detail + "; " + "; ".join(problems)


def devices(text):
    return [l for l in text.splitlines() if l[:1].upper() in ("X", "M", "R", "C", "D", "Q")]


def deviceless_lvs(run, src, top, net, sch, netgen_detail):
    """Cells without devices (tap, fill): Netgen prints "has no elements and/or nodes. Not checked." for them (and
    calls the pin lists equivalent even with a pin missing), so the gate checks what such a cell is: no devices in
    the layout, exactly the schematic's ports each on its own net (a short merges two ports into one), and no
    conductor on a net that is not a port (an untied well or substrate region shows up as an internal net in the
    parasitic extraction)."""
    problems = []
    lay = net.read_text()
    if devices(lay):
        problems.append(f"layout has devices: {devices(lay)[:3]}")
    lp, sp = subckt_ports(lay, top) or [], subckt_ports(sch.read_text(), top) or []
    if sorted(lp) != sorted(sp):
        problems.append(f"layout ports {sorted(lp)} != schematic ports {sorted(sp)}")
    rc = extract(run, src, top, "rc", run / f"{top}.rc.spice", "magic_ext_rc.log").read_text()
    internal = set()
    for line in rc.splitlines():
        if line[:1] == "C":
            internal |= {t for t in line.split()[1:3] if t not in lp}
    if internal:
        problems.append(f"conductors on nets that are no port: {sorted(internal)}")
    ok = not problems
    fig = "Ports match (no devices)" if ok else "Ports differ"
    detail = ("no devices; ports " + " ".join(sp) + " each on its own net, no other net" if ok else "; ".join(problems))
    return ok, fig, detail + f"; Netgen: {netgen_detail}"


# ----------------------------------------------------------------------------------------------------------------
# step: lvstaps (the cell between two tap cells: the taps tie the cell's N-well to VPWR and its p-well to VGND)
def taps_schematic(cell, run):
    """Schematic of the `taps` arrangement, written from its definition (tap_2, the cell, tap_2) and the cells'
    source schematics: the cell's VPB is VPWR and its VNB is VGND (the tap cells tie them); its signal pins are
    unconnected nets. The tap cells have no devices, so they add nothing else."""
    c = load_cell(cell)
    top = c["name"]
    ports = subckt_ports(schematic(cell).read_text(), top)
    conn = {"VPB": "VPWR", "VNB": "VGND", "VPWR": "VPWR", "VGND": "VGND"}
    args = " ".join(conn.get(p, f"n_{p}") for p in ports)
    text = (f"* {top}_taps: tap_2 | {top} | tap_2 (from the arrangement's definition, not from the layout)\n"
            f".include {schematic(cell)}\n"
            f".subckt {top}_taps\nX1 {args} {top}\n.ends\n")
    out = run / f"{top}_taps.schematic.spice"
    out.write_text(text)
    return out


def step_lvstaps(cell, layout_path=None, tag=None):
    kit()
    c = load_cell(cell)
    if c["kind"] not in DRAWN_KINDS:
        raise StepError(f"lvstaps: {cell} is a {c['kind']} cell (the arrangement check is for logic and sequential cells)")
    name = tag or cell
    run = run_dir("lvstaps", name)
    top = c["name"] + "_taps"
    src = pathlib.Path(layout_path).resolve() if layout_path else BUILD / "arrays" / cell / "taps.mag"
    if not src.exists():
        raise StepError(f"no layout {src} (run `make cells`)")
    net = extract(run, src, top, "lvs", run / f"{top}.lvs.spice", "magic_ext.log")
    ok, fig, detail = netgen(run, net, top, taps_schematic(cell, run), top)
    return write_report("lvstaps", name, cell, ok, fig, detail + f" ({src.name}: tap_2 | {c['name']} | tap_2)")


# ----------------------------------------------------------------------------------------------------------------
# step: lvscdl (the cell against its .SUBCKT in the library CDL, read as a block's LVS reads it)
def netgen_cdl(run, net, top, cdl, verilog=""):
    """Netgen through flow/netgen/lvs_block.tcl: the extracted layout (after flow/netgen/kit_fets.spice) against
    the CDL (and a Verilog netlist when given). Returns (pass, figure, detail)."""
    need_tool("netgen")
    k, pdk = kit()
    setup = run / f"{pdk}_setup.tcl"
    shutil.copy(k / "libs.tech" / "netgen" / f"{pdk}_setup.tcl", setup)
    out = run / "lvs.out"
    env = dict(os.environ, LVS_LAYOUT=str(net), LVS_VERILOG=str(verilog), LVS_CDL=str(cdl), LVS_TOP=top,
               LVS_SETUP=str(setup), LVS_OUT=str(out))
    with open(run / "netgen.log", "w") as f:
        p = subprocess.run(["netgen", "-batch", "source", str(ROOT / "flow" / "netgen" / "lvs_block.tcl")],
                           cwd=run, env=env, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    if not out.exists():
        raise StepError(f"netgen wrote no report {out} (exit {p.returncode}); log {run / 'netgen.log'}")
    return judge_netgen(out.read_text(errors="replace") + (run / "netgen.log").read_text(errors="replace"))


def step_lvscdl(cell, cdl=None, tag=None, netlist=None):
    """Netgen: the layout's extraction against the cell's .SUBCKT in the CDL, and that .SUBCKT's port order against
    port_order. With `netlist` an extraction already made (the build's, of the same layout) is compared."""
    kit()
    c = load_cell(cell)
    name = tag or cell
    run = run_dir("lvscdl", name)
    top = c["name"]
    cdl = pathlib.Path(cdl).resolve() if cdl else ROOT / "lib" / "guardcell.cdl"
    if not cdl.exists():
        raise StepError(f"no CDL {cdl}")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\s", cdl.read_text(), re.M | re.I):
        return write_report("lvscdl", name, cell, False, "no subckt", f"no .SUBCKT {top} in {cdl}")
    if netlist:
        src = net = given_netlist(netlist)
    else:
        src = layout(cell, "mag")
        net = extract(run, src, top, "lvs", run / f"{top}.lvs.spice", "magic_ext.log")
    ok, fig, detail = netgen_cdl(run, net, top, cdl)
    label = cdl.relative_to(ROOT) if ROOT in cdl.parents else cdl
    ok, fig, detail = held_port_order(ok, fig, detail, cdl.read_text(), c, f"the .SUBCKT line of {label}",
                                      net.read_text(), f"the layout's extraction {net.name}")
    return write_report("lvscdl", name, cell, ok, fig, detail + f" (layout {src.name} vs {label})")


# ----------------------------------------------------------------------------------------------------------------
# step: ext (parasitic extraction for characterisation)
def rc_corners(spec):
    """The extraction corners the characterised process corners name. One Magic extraction serves them all:
    Magic's sky130A tech has a single (nominal) capacitance table, so every rc name gets the same netlist."""
    return sorted({v["rc"] for v in spec["corners"].values() if "rc" in v})


def step_ext(cell, layout_path=None, tag=None):
    """Parasitic extraction of the Rust .mag into build/ext/<rc>/<name>.spice; with --layout (a damaged copy) the
    netlist stays in the run folder build/run/ext/<tag>/ and build/ext is not touched."""
    kit()
    spec = load_spec()
    c = load_cell(cell)
    top = c["name"]
    name = tag or cell
    run = run_dir("ext", name)
    src = pathlib.Path(layout_path).resolve() if layout_path else layout(cell, "mag")
    if not src.exists():
        raise StepError(f"no layout {src}")
    net = extract(run, src, top, "rc", run / f"{top}.rc.spice", "magic_ext.log")
    text = canonical_caps(net.read_text())
    problems = check_ext_netlist(text, c)
    ncap = len(re.findall(r"^C\d+\s", text, re.M))
    ndev = len(re.findall(r"^X\S*\s.*sky130_fd_pr__", text, re.M))
    written = []
    if not layout_path:
        for rc in rc_corners(spec):
            d = BUILD / "ext" / rc
            d.mkdir(parents=True, exist_ok=True)
            header = (f"* {top}: Magic-extracted netlist with parasitic capacitance (cthresh 0), extraction corner "
                      f"'{rc}'.\n* Magic's sky130A tech holds one capacitance table: the same extraction serves "
                      f"every rc corner.\n")
            (d / f"{top}.spice").write_text(header + text)
            written.append(str((d / f"{top}.spice").relative_to(ROOT)))
    else:
        written.append(str(net))
    fig = {"devices": ndev, "caps": ncap}
    detail = ("; ".join(problems) if problems else "ok") + "; wrote " + ", ".join(written)
    return write_report("ext", name, cell, not problems, fig, detail)


def canonical_caps(text):
    """The parasitic capacitors of an extracted netlist in one order: Magic writes the same capacitors (nodes and
    values) in an order that changes from run to run, and the characteriser's error-controlled time steps follow
    the matrix order to the last digits, so the Liberty would not regenerate to the same text. Sorted by their two
    nodes and value and numbered C0, C1, ... where the first of them stood; every other line as it was."""
    lines = text.splitlines()
    idx = [k for k, ln in enumerate(lines) if re.match(r"^C\d+\s+\S+\s+\S+\s+\S+\s*$", ln)]
    if not idx:
        return text
    caps = sorted(lines[k].split()[1:] for k in idx)
    block = [f"C{n} {a} {b} {v}" for n, (a, b, v) in enumerate(caps)]
    rest = [ln for k, ln in enumerate(lines) if k not in set(idx)]
    out = rest[:idx[0]] + block + rest[idx[0]:]
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def subckt_ports(text, top):
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        return None
    return m.group(1).replace("\n+", " ").split()


def check_ext_netlist(text, c):
    """Problems of a parasitic extraction of cell c: its .subckt with every pin of the intent, closed by .ends; kit
    HV devices as X cards with w and l; for a drawn cell (logic, sequential) at least one device and one parasitic
    capacitor (a netlist without them is an extraction that lost the layout, or no rc extraction)."""
    problems = []
    ports = subckt_ports(text, c["name"])
    if ports is None:
        return [f"no .subckt {c['name']} in the extracted netlist"]
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        problems.append(f"no .ends after .subckt {c['name']} (netlist cut short?)")
    if c.get("kind") in DRAWN_KINDS:
        if not re.search(r"^[Xx]\S*\s.*\bsky130_fd_pr__", text, re.M):
            problems.append("no device in the extracted netlist")
        if not re.search(r"^C\d+\s", text, re.M):
            problems.append("no parasitic capacitor in the extracted netlist")
    for p in c["power_pins"] + c["inputs"] + c["outputs"]:
        if p not in ports:
            problems.append(f"port {p} missing from .subckt line ({' '.join(ports)})")
    for line in text.splitlines():
        if line[:1] in ("X", "x") and "sky130_fd_pr__" in line:
            dev = next(t for t in line.split() if t.startswith("sky130_fd_pr__"))
            if dev not in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
                problems.append(f"unexpected device {dev}")
            if not re.search(r"\bw=[\d.]+\b", line) or not re.search(r"\bl=[\d.]+\b", line):
                problems.append(f"device without w/l in um: {line.strip()}")
        elif line[:1] in ("M", "m"):
            problems.append(f"device as M card, expected X subcircuit: {line.strip()}")
    return problems


# ----------------------------------------------------------------------------------------------------------------
# step: extsim (post-extraction function check)
EXTSIM_SETTLE_NS = 50.0  # one input state's window; every signal is sampled 10 ps before its end
EXTSIM_EDGE_NS = 0.05    # edge time at the driving cell's input


def driving_cell(spec):
    """The spec's driving cell ([block.sdc] driving_cell, driving_pin), which drives every input of the checked cell
    as it does in a block (a CPL cell's pass inputs draw output charge through it): (folder, intent, its input,
    {wanted level at driving_pin: level at its input})."""
    where = f"{spec_path()}: [block.sdc]"
    sdc = (spec.get("block") or {}).get("sdc") or {}
    name, pin = sdc.get("driving_cell"), sdc.get("driving_pin")
    if not name or not pin:
        raise StepError(f"{where}: needs driving_cell and driving_pin")
    folder = name[len(PREFIX):] if name.startswith(PREFIX) else None
    if not folder or not (ROOT / "cells" / folder / "cell.toml").exists():
        raise StepError(f"{where}: driving_cell '{name}' is not a cell of this library (no cells/<cell>/cell.toml)")
    d = load_cell(folder)
    if d["kind"] != "logic" or len(d["inputs"]) != 1 or pin not in d.get("functions", {}):
        raise StepError(f"{where}: driving_cell '{name}', driving_pin '{pin}': need a one-input logic cell with "
                        f"output {pin}")
    f = fullrail.compile_function(d["functions"][pin], d["inputs"])
    level = {}
    for u in (0, 1):
        level.setdefault(int(f({d["inputs"][0]: u})), u)
    if len(level) != 2:
        raise StepError(f"{where}: driving_cell '{name}': {pin} = {d['functions'][pin]} is constant")
    return folder, d, d["inputs"][0], level


def extsim_deck(top, netlist, ports, c, corner, cv, lib, drv, states, seq, probes, settle_ns, load_pf):
    """One ngspice deck: every input through its own driving cell; the DC operating point of every input state,
    then a transient through `seq` (every ordered transition between two states) that samples every probe (the
    outputs and the declared nodes) at the end of each state's window."""
    vdd = cv["vdd_v"]
    ins, outs = c["inputs"], c["outputs"]
    conn = " ".join(("vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else
                     ("in_" + p if p in ins else "out_" + p if p in outs else "nc_" + p)) for p in ports)
    t = settle_ns
    lines = [f"* extracted function check: {top} at {corner}, every input through {drv['cell']} ({drv['pin']})",
             "* generated by flow/signoff.py (one deck per cell and corner)",
             f".lib {lib} {cv['process']}",
             f".include {netlist}",
             f".include {drv['netlist']}",
             f".temp {cv['temperature_c']}",
             f".option temp={cv['temperature_c']} tnom=27",
             f"Vdd vdd 0 {vdd}"]
    src = lambda bit: vdd if drv["level"][bit] else 0.0  # noqa: E731  (driver input level for a wanted input bit)
    for i, p in enumerate(ins):
        pts = []
        for k, s in enumerate(seq):
            v = src(states[s][i])
            t0 = k * t
            pts.append(f"{t0 + (EXTSIM_EDGE_NS if k else 0)}n {v}")
            pts.append(f"{t0 + t}n {v}")
        lines.append(f"Vsrc_{p} src_{p} 0 DC {src(states[seq[0]][i])} PWL({' '.join(pts)})")
        dconn = " ".join("vdd" if q in ("VPWR", "VPB") else "0" if q in ("VGND", "VNB") else
                         f"src_{p}" if q == drv["input"] else f"in_{p}" if q == drv["pin"] else f"nc_drv_{p}_{q}"
                         for q in drv["ports"])
        lines.append(f"Xdrv_{p} {dconn} {drv['subckt']}")
    lines.append(f"Xdut {conn} {top}")
    for o in outs:
        lines.append(f"Cl_{o} out_{o} 0 {load_pf}p")
    lines += [".control", "set num_threads=1", "set noaskquit"]
    vecs = " ".join(expr for _, expr in probes)
    for k, st in enumerate(states):
        for i, p in enumerate(ins):
            lines.append(f"alter Vsrc_{p} dc = {src(st[i])}")
        lines.append("op")
        lines.append(f"print {vecs} > dc_{k}.txt")
        lines.append("destroy all")
    lines.append(f"tran 0.01n {len(seq) * t}n")
    for k in range(len(seq)):
        for j, (_, expr) in enumerate(probes):
            lines.append(f"meas tran w{k}_{j} find {expr} at={(k + 1) * t - 0.01}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_prints(path, n):
    """The n values of one `print a b ... > file` after an operating point, in order: one line `<name> = <number>`
    each. Any other line, a value that is not a finite number, or another count of lines is a StepError."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise StepError(f"no ngspice print output {path}")
    txt = p.read_text(errors="replace")
    vals = []
    for k, line in enumerate(txt.splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            v = float(m.group(2)) if m else None
        except ValueError:
            v = None
        if v is None or not math.isfinite(v):
            raise StepError(f"{path} line {k}: not `<name> = <number>`: {line.strip()[:120]}")
        vals.append(v)
    if len(vals) != n:
        raise StepError(f"expected {n} values in {path}, got {len(vals)}: {txt.strip()[:200]}")
    return vals


def extsim_netlist(path, top):
    net = pathlib.Path(path).resolve()
    if not net.exists():
        raise StepError(f"no netlist {net} (run `make ext`)")
    ports = subckt_ports(net.read_text(), top)
    if ports is None:
        raise StepError(f"no .subckt {top} in {net}")
    return net, ports


def extsim_driver(spec, cv, d):
    """The spec's driving cell for one corner's run folder d: its extraction copied as driver.spice under its own
    name (the checked cell may be the driving cell itself), with the levels that give each wanted input bit."""
    _, dcell, dinput, dlevel = driving_cell(spec)
    dnet, _ = extsim_netlist(BUILD / "ext" / cv["rc"] / f"{dcell['name']}.spice", dcell["name"])
    dsub = f"{dcell['name']}__driver"
    dtext = re.sub(rf"^(\.subckt\s+){re.escape(dcell['name'])}\b", rf"\g<1>{dsub}", dnet.read_text(),
                   flags=re.M | re.I)
    (d / "driver.spice").write_text(dtext)
    return {"cell": dcell["name"], "pin": spec["block"]["sdc"]["driving_pin"], "input": dinput, "level": dlevel,
            "subckt": dsub, "ports": subckt_ports(dtext, dsub), "netlist": d / "driver.spice"}


def extsim_verdict(by_corner, signals, missing=None):
    """The extracted-function check's verdict over its corners. by_corner: {corner: (results, failures)} of
    fullrail.evaluate / evaluate_seq; signals: every signal probed (outputs, then declared nodes); missing: {corner:
    {signal: why}} for a node not found in that corner's netlist (a failure, and no figure). Returns (pass, results
    tagged with their corner, {corner: {signal: its largest deviation, None when missing}}, the largest deviation
    over every corner and signal, failures). A signal with no result at a corner where it is not missing has no
    worst (StepError): nothing measured is never a zero."""
    from worst import WorstError, greatest  # the one worst-of (tests/test_extsim.py: both orders)
    if not by_corner:
        raise StepError(f"extsim: no corner checked (no corner of {spec_path()} has use post-extraction-function)")
    missing = missing or {}
    results, fails, per_corner = [], [], {}
    try:
        for corner, (res, bad) in by_corner.items():
            gone = missing.get(corner, {})
            fails += [f"{corner} node {n} not in the netlist: {why}" for n, why in gone.items()]
            for r in res:
                r["corner"] = corner
            per_corner[corner] = {s: None if s in gone else
                                  greatest((r["deviation"] for r in res if r["signal"] == s),
                                           what=f"extsim {corner}: deviation of {s}") for s in signals}
            results += res
            fails += [f"{corner} {b}" for b in bad]
        worst = greatest((v for pc in per_corner.values() for v in pc.values() if v is not None),
                         what="extsim: worst deviation")
    except WorstError as e:
        raise StepError(str(e)) from None
    return not fails, results, per_corner, worst, fails


def extsim_load_pf(spec):
    """The load on every output of the extracted-function check: the largest of the spec's output_load_pf_drive1."""
    from worst import WorstError, greatest
    try:
        return greatest(spec["liberty"]["tables"]["output_load_pf_drive1"],
                        what=f"{spec_path()}: [liberty.tables] output_load_pf_drive1")
    except WorstError as e:
        raise StepError(str(e)) from None


def step_extsim(cell, netlist=None, tag=None):
    """Every input state (DC) and the end of every ordered transition between two states (transient), each input
    through the spec's driving cell: every output of c["functions"] and every node of c["rail_nodes"] within
    full_rail_fraction x VDD of its rail, at every post-extraction-function corner. --netlist checks that netlist
    (a damaged extraction, the schematic) instead of build/ext/<rc>/<name>.spice."""
    spec = load_spec()
    k, pdk = kit()
    need_tool("ngspice")
    c = load_cell(cell)
    top = c["name"]
    name = tag or cell
    if c["kind"] == "sequential":
        return step_extsim_seq(cell, c, spec, k, netlist, name)
    if c["kind"] != "logic":
        raise StepError(f"{cell} is a {c['kind']} cell: no function to check")
    lib = k / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.exists():
        raise StepError(f"nokit: no {lib}")
    frac = spec["characterisation"]["full_rail_fraction"]
    ins = c["inputs"]
    states = [tuple((n >> (len(ins) - 1 - i)) & 1 for i in range(len(ins))) for n in range(2 ** len(ins))]
    seq = fullrail.transition_sequence(len(states))
    fns = {o: fullrail.compile_function(f, ins) for o, f in c["functions"].items()}
    nodes = c.get("rail_nodes", {})
    nfns = {n: fullrail.compile_function(f, ins) for n, f in nodes.items()}
    sch_text = schematic(cell).read_text()
    sch_dev, sch_ports = fullrail.devices(sch_text, top), fullrail.ports(sch_text, top)
    for n in nodes:
        if n not in fullrail.nets(sch_text, top):
            raise StepError(f"cells/{cell}/cell.toml: rail_nodes.{n}: no net {n} in {schematic(cell).name}")
    _, dcell, dinput, dlevel = driving_cell(spec)
    load_pf = extsim_load_pf(spec)
    run = run_dir("extsim", name)
    nets_used, found, by_corner, missing = set(), {}, {}, {}
    corners = [n for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])]
    label = lambda p: str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)  # noqa: E731
    for corner in corners:
        cv = spec["corners"][corner]
        d = run / corner
        d.mkdir()
        net, ports = extsim_netlist(netlist or BUILD / "ext" / cv["rc"] / f"{top}.spice", top)
        nets_used.add(label(net))
        drv = extsim_driver(spec, cv, d)
        # the probes: every output, and every declared node found in this netlist
        probes = [(o, f"v(out_{o})", "output", fns[o]) for o in c["outputs"]]
        text = net.read_text()
        for n in nodes:
            try:
                got, how = fullrail.find_net(text, top, n, sch_dev, sch_ports)
            except ValueError as e:
                raise StepError(f"{net}: {e}")
            found[n] = f"{n} = {got} in the netlist ({how})" if got else f"{n}: {how}"
            if got is None:
                missing.setdefault(corner, {})[n] = how
                continue
            probes.append((n, f"v(xdut.{got})", "node", nfns[n]))
        deck = extsim_deck(top, net, ports, c, corner, cv, lib, drv, states, seq,
                           [(p[0], p[1]) for p in probes], EXTSIM_SETTLE_NS, load_pf)
        (d / "func.spice").write_text(deck)
        with open(d / "ngspice.log", "w") as f:
            p = subprocess.run(["ngspice", "-b", "func.spice"], cwd=d, stdin=subprocess.DEVNULL,
                               stdout=f, stderr=subprocess.STDOUT)
        log = (d / "ngspice.log").read_text(errors="replace")
        errs = [l for l in log.splitlines() if re.search(r"error|no convergence|singular matrix|failed", l, re.I)
                and "warning" not in l.lower()]
        if p.returncode != 0 or errs:
            raise StepError(f"ngspice failed: cell {cell}, corner {corner}, deck {d / 'func.spice'}: "
                            + "; ".join(errs[:5] or [f"exit {p.returncode}"]))
        vdd = cv["vdd_v"]
        samples = []  # (kind, state, from-state, value per probe)
        for ks, st in enumerate(states):
            dc_file = d / f"dc_{ks}.txt"
            if not dc_file.exists():
                raise StepError(f"ngspice failed: cell {cell}, corner {corner}, state {st}: no operating point")
            samples.append(("dc", st, None, parse_prints(dc_file, len(probes))))
        for kw, s in enumerate(seq):
            vals = []
            for j in range(len(probes)):
                m = re.search(rf"^w{kw}_{j}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
                if not m:
                    raise StepError(f"ngspice failed: cell {cell}, corner {corner}: measure w{kw}_{j} "
                                    f"({probes[j][0]}, window {kw}) did not trigger")
                vals.append(float(m.group(1)))
            samples.append(("settle", states[s], states[seq[kw - 1]] if kw else None, vals))
        by_corner[corner] = fullrail.evaluate(samples, [(p[0], p[2], p[3]) for p in probes], ins, vdd, frac)
    signals = c["outputs"] + list(nodes)
    ok, results, per_corner, worst, fails = extsim_verdict(by_corner, signals, missing)
    (run / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    worst_txt = "; ".join(f"{corner}: " + ", ".join(f"{s} {'missing' if v is None else f'{v:.3g}'}"
                                                    for s, v in pc.items()) for corner, pc in per_corner.items())
    detail = (f"{len(results)} checks ({len(states)} states dc + {len(seq) - 1} transitions and the initial state "
              f"settled, x {len(signals)} signal{'s' if len(signals) > 1 else ''} {'/'.join(signals)} x "
              f"{len(corners)} corners: {', '.join(corners)}), every input through {dcell['name']} ({drv['pin']}); "
              f"limit {frac} of VDD; worst per corner: {worst_txt}"
              f"{'; nodes: ' + '; '.join(found.values()) if found else ''}; netlists {', '.join(sorted(nets_used))}")
    if fails:
        detail += f"; FAIL ({len(fails)}): " + "; ".join(fails[:6])
    figure = {"worst_deviation_frac": float(f"{worst:.3g}"),
              "per_corner": {corner: {s: (None if v is None else float(f"{v:.3g}")) for s, v in pc.items()}
                             for corner, pc in per_corner.items()}}
    return write_report("extsim", name, cell, ok, figure, detail)


# the extracted-function check of a sequential cell ([ff] of cell.toml): a sequence of input states
EXTSIM_HOLD_NS = 1000000.0 # a hold window (the clock stopped): long enough for a node kept by no feedback to drift
EXTSIM_SEQ_TMAX_NS = 500.0  # the transient's largest step (the hold windows are long; every edge is a breakpoint)


def seq_intent(cell, c):
    """The [ff] table of a sequential cell's intent (fullrail.ff_intent) and the function of each output of the
    inputs and the state (function = "IQ"); StepError naming the file and key."""
    where = f"cells/{cell}/cell.toml"
    try:
        f = fullrail.ff_intent(c.get("ff"), c["inputs"], where)
    except ValueError as e:
        raise StepError(str(e)) from None
    fn = c.get("function")
    outs = c["outputs"]
    if isinstance(fn, str) and len(outs) == 1:
        fn = {outs[0]: fn}
    if not isinstance(fn, dict) or sorted(fn) != sorted(outs):
        raise StepError(f"{where}: function: one Liberty string per output {outs} (of the inputs and the state "
                        f"{f['state']}), got {c.get('function')!r}")
    fns = {}
    for o in outs:
        try:
            fns[o] = fullrail.compile_function(fn[o], c["inputs"] + f["state"])
        except (ValueError, IndexError) as e:
            raise StepError(f"{where}: function: output {o}: {e}") from None
    return f, fns


def extsim_seq_deck(top, netlist, ports, c, corner, cv, lib, drv, windows, dc_states, probes, load_pf):
    """One ngspice deck: every input through its own driving cell; the operating point of every dc state (the
    clear true: the state is defined), then one transient through `windows` [(input levels, length ns)] that
    samples every probe 10 ps before the end of each window."""
    vdd = cv["vdd_v"]
    ins, outs = c["inputs"], c["outputs"]
    conn = " ".join(("vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else
                     ("in_" + p if p in ins else "out_" + p if p in outs else "nc_" + p)) for p in ports)
    src = lambda bit: vdd if drv["level"][bit] else 0.0  # noqa: E731  (driver input level for a wanted input bit)
    lines = [f"* extracted function check (sequence): {top} at {corner}, every input through {drv['cell']} "
             f"({drv['pin']})", "* generated by flow/signoff.py (one deck per cell and corner)",
             f".lib {lib} {cv['process']}", f".include {netlist}", f".include {drv['netlist']}",
             f".temp {cv['temperature_c']}", f".option temp={cv['temperature_c']} tnom=27", f"Vdd vdd 0 {vdd}"]
    ends, t = [], 0.0
    for _, length in windows:
        t += length
        ends.append(t)
    for p in ins:
        pts = [f"0n {src(windows[0][0][p])}"]
        for k in range(1, len(windows)):
            t0 = ends[k - 1]
            if windows[k][0][p] != windows[k - 1][0][p]:
                pts += [f"{t0}n {src(windows[k - 1][0][p])}", f"{t0 + EXTSIM_EDGE_NS}n {src(windows[k][0][p])}"]
        pts.append(f"{ends[-1]}n {src(windows[-1][0][p])}")
        lines.append(f"Vsrc_{p} src_{p} 0 DC {src(windows[0][0][p])} PWL({' '.join(pts)})")
        dconn = " ".join("vdd" if q in ("VPWR", "VPB") else "0" if q in ("VGND", "VNB") else
                         f"src_{p}" if q == drv["input"] else f"in_{p}" if q == drv["pin"] else f"nc_drv_{p}_{q}"
                         for q in drv["ports"])
        lines.append(f"Xdrv_{p} {dconn} {drv['subckt']}")
    lines.append(f"Xdut {conn} {top}")
    for o in outs:
        lines.append(f"Cl_{o} out_{o} 0 {load_pf}p")
    lines += [".control", "set num_threads=1", "set noaskquit"]
    vecs = " ".join(expr for _, expr in probes)
    for k, st in enumerate(dc_states):
        for p in ins:
            lines.append(f"alter Vsrc_{p} dc = {src(st[p])}")
        lines.append("op")
        lines.append(f"print {vecs} > dc_{k}.txt")
        lines.append("destroy all")
    for p in ins:  # the transient starts from the first window's levels
        lines.append(f"alter Vsrc_{p} dc = {src(windows[0][0][p])}")
    lines.append(f"tran 0.01n {ends[-1]}n 0 {EXTSIM_SEQ_TMAX_NS}n")
    for k, e in enumerate(ends):
        for j, (_, expr) in enumerate(probes):
            lines.append(f"meas tran w{k}_{j} find {expr} at={e - 0.01}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_extsim_seq(cell, c, spec, k, netlist, name):
    """A sequential cell: the input sequence of fullrail.ff_sequence (capture 0 and 1, reset while clocked and while
    idle, reset release and capture after it, a clock edge during reset, the state held with the clock stopped
    high and low for EXTSIM_HOLD_NS), each input through the spec's driving cell; at the end of every window every
    output within full_rail_fraction x VDD of the rail that the [ff] table's state gives; and the operating point
    of every input state with the clear true (the state is defined there). At every post-extraction-function
    corner; --netlist checks that netlist instead of build/ext/<rc>/<name>.spice."""
    top = c["name"]
    f, fns = seq_intent(cell, c)
    lib = k / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.exists():
        raise StepError(f"nokit: no {lib}")
    ins = c["inputs"]
    frac = spec["characterisation"]["full_rail_fraction"]
    try:
        seq = fullrail.ff_sequence(f, ins)
    except ValueError as e:
        raise StepError(f"cells/{cell}/cell.toml: [ff]: {e}") from None
    windows = [(w["inputs"], EXTSIM_HOLD_NS if w["hold"] else EXTSIM_SETTLE_NS) for w in seq]
    others = [p for p in ins if p != f["reset"]]
    dc_states = [dict(zip(others, bits), **{f["reset"]: f["reset_on"]})
                 for bits in itertools.product((0, 1), repeat=len(others))]
    load_pf = extsim_load_pf(spec)
    corners = [n for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])]
    run = run_dir("extsim", name)
    nets_used, by_corner = set(), {}
    label = lambda p: str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)  # noqa: E731
    bits = lambda inp: "".join(str(inp[p]) for p in ins)  # noqa: E731
    for corner in corners:
        cv = spec["corners"][corner]
        vdd = cv["vdd_v"]
        d = run / corner
        d.mkdir()
        net, ports = extsim_netlist(netlist or BUILD / "ext" / cv["rc"] / f"{top}.spice", top)
        nets_used.add(label(net))
        drv = extsim_driver(spec, cv, d)
        probes = [(o, f"v(out_{o})") for o in c["outputs"]]
        deck = extsim_seq_deck(top, net, ports, c, corner, cv, lib, drv, windows, dc_states, probes, load_pf)
        (d / "func.spice").write_text(deck)
        with open(d / "ngspice.log", "w") as fh:
            p = subprocess.run(["ngspice", "-b", "func.spice"], cwd=d, stdin=subprocess.DEVNULL,
                               stdout=fh, stderr=subprocess.STDOUT)
        log = (d / "ngspice.log").read_text(errors="replace")
        errs = [l for l in log.splitlines() if re.search(r"error|no convergence|singular matrix|failed", l, re.I)
                and "warning" not in l.lower()]
        if p.returncode != 0 or errs:
            raise StepError(f"ngspice failed: cell {cell}, corner {corner}, deck {d / 'func.spice'}: "
                            + "; ".join(errs[:5] or [f"exit {p.returncode}"]))
        checks = []   # (kind, label, inputs, state, [value per probe])
        for ks, st in enumerate(dc_states):
            dc_file = d / f"dc_{ks}.txt"
            if not dc_file.exists():
                raise StepError(f"ngspice failed: cell {cell}, corner {corner}, state {bits(st)}: no operating point")
            checks.append(("dc", "clear true", st, False, parse_prints(dc_file, len(probes))))
        for kw, w in enumerate(seq):
            vals = []
            for j in range(len(probes)):
                m = re.search(rf"^w{kw}_{j}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
                if not m:
                    raise StepError(f"ngspice failed: cell {cell}, corner {corner}: measure w{kw}_{j} "
                                    f"({probes[j][0]}, window {kw}) did not trigger")
                vals.append(float(m.group(1)))
            checks.append(("hold" if w["hold"] else "settle", w["label"] or f"window {kw}", w["inputs"], w["iq"], vals))
        by_corner[corner] = fullrail.evaluate_seq(checks, [p[0] for p in probes], fns, f["state"], ins, vdd, frac)
    ok, results, per_corner, worst, fails = extsim_verdict(by_corner, c["outputs"])
    (run / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    n_hold = sum(w["hold"] for w in seq)
    worst_txt = "; ".join(f"{cn}: " + ", ".join(f"{s} {v:.3g}" for s, v in pc.items())
                          for cn, pc in per_corner.items())
    detail = (f"sequence of {len(seq)} windows ({len(seq) - n_hold} of {EXTSIM_SETTLE_NS:g} ns, {n_hold} hold "
              f"windows of {EXTSIM_HOLD_NS:g} ns) + {len(dc_states)} states dc with the clear true, x "
              f"{len(c['outputs'])} output(s) {'/'.join(c['outputs'])} x {len(corners)} corners: {', '.join(corners)}; "
              f"expected state from the [ff] table (clocked_on {f['clock']}, next_state {f['data']}, clear "
              f"{f['reset']}); every input through {drv['cell']} ({drv['pin']}); {len(results)} checks; limit {frac} "
              f"of VDD; worst per corner: {worst_txt}; netlists {', '.join(sorted(nets_used))}")
    if fails:
        detail += f"; FAIL ({len(fails)}): " + "; ".join(fails[:6])
    figure = {"worst_deviation_frac": float(f"{worst:.3g}"),
              "per_corner": {cn: {s: float(f"{v:.3g}") for s, v in pc.items()} for cn, pc in per_corner.items()},
              "windows": len(seq), "hold_windows": n_hold, "checks": len(results)}
    return write_report("extsim", name, cell, ok, figure, detail)


# ----------------------------------------------------------------------------------------------------------------
# step: lef, lefcat
# the library header keeps Magic's VERSION, DIVIDERCHAR and BUSBITCHARS (NOWIREEXTENSIONATPIN is obsolete in LEF 5.6+
# and readers warn about it)
LEF_HEADER_RE = re.compile(r"^(VERSION|DIVIDERCHAR|BUSBITCHARS)\b")


def step_lef(cell):
    c = load_cell(cell)
    top = c["name"]
    kit()
    src = layout(cell, "mag")
    run = run_dir("lef", cell)
    tmp = run / f"{top}.lef"
    code, text = magic(run, "lef.tcl", {"GC_SRC": src, "GC_TOP": top, "GC_OUT": tmp}, "magic_lef.log")
    said = [ln for ln in text.splitlines() if ln.startswith(("lef.tcl:", "Error parsing"))]
    if code != 0 or not tmp.exists():
        raise StepError(f"Magic lef write of {top} failed (exit {code}{': ' + said[-1] if said else ''}); "
                        f"log {run / 'magic_lef.log'}")
    out = BUILD / "lef" / f"{top}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(tmp, out)
    problems = check_lef_macro(out.read_text(), c)
    return write_report("lef", cell, cell, not problems, {"pins": len(lef_pins(out.read_text()))},
                        "; ".join(problems) if problems else f"wrote {out.relative_to(ROOT)}")


def lef_pins(text):
    return re.findall(r"^\s*PIN\s+(\S+)", text, re.M)


def check_lef_macro(text, c):
    """Problems of one cell's LEF against its intent c: the MACRO of c["name"], its CLASS, SITE and SYMMETRY, exactly
    the intent's pins, each with the DIRECTION and USE the intent gives it. A LEF without that MACRO is one problem."""
    if not re.search(rf"^\s*MACRO\s+{re.escape(c['name'])}\s*$", text, re.M):
        return [f"no MACRO {c['name']}"]
    problems = []
    want_class = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "logic": "CORE", "sequential": "CORE"}[c["kind"]]
    m = re.search(r"^\s*CLASS\s+([^;]+);", text, re.M)
    if not m or m.group(1).strip() != want_class:
        problems.append(f"CLASS {m.group(1).strip() if m else None}, expected {want_class}")
    if not re.search(r"^\s*SITE\s+guardcell_site\s*;", text, re.M):
        problems.append("no SITE guardcell_site")
    m = re.search(r"^\s*SYMMETRY\s+([^;]+);", text, re.M)
    if not m or m.group(1).split() != ["X", "Y"]:
        problems.append(f"SYMMETRY {m.group(1).strip() if m else None}, expected X Y")
    pins = set(lef_pins(text))
    want = c["inputs"] + c["outputs"] + c["power_pins"]
    for p in want:
        if p not in pins:
            problems.append(f"pin {p} missing")
    for p in sorted(pins - set(want)):
        problems.append(f"pin {p} is not a pin of the cell ({' '.join(want)})")
    for blk in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        pin, body = blk.group(1), blk.group(2)
        if "DIRECTION" not in body:
            problems.append(f"pin {pin} without DIRECTION")
        if "USE" not in body:
            problems.append(f"pin {pin} without USE")
        want_dir = "INPUT" if pin in c["inputs"] else "OUTPUT" if pin in c["outputs"] else "INOUT"
        m = re.search(r"DIRECTION\s+(\S+)", body)
        if m and m.group(1) != want_dir:
            problems.append(f"pin {pin} DIRECTION {m.group(1)}, expected {want_dir}")
        want_use = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}.get(pin, "SIGNAL")
        m = re.search(r"USE\s+(\S+)", body)
        if m and m.group(1) != want_use:
            problems.append(f"pin {pin} USE {m.group(1)}, expected {want_use}")
    return problems


def lef_macro_block(text):
    """The MACRO ... END <name> block of one Magic-written LEF, without the per-file header and END LIBRARY."""
    m = re.search(r"^MACRO\s+(\S+).*?^END\s+\1\s*$", text, re.M | re.S)
    if not m:
        raise StepError("no MACRO block in a Magic-written LEF")
    return m.group(0)


def lef_header(text):
    return "".join(l.strip() + "\n" for l in text.splitlines() if LEF_HEADER_RE.match(l.strip()))


def site_lef():
    """SITE from tech/rules.toml [row.site] (name, width, height, class, symmetry), cross-checked with the spec."""
    spec = load_spec()
    rules = load_rules()
    lib = spec["library"]
    site = ((rules.get("row") or {}).get("site") or {}) if rules else {}
    for key in ("name", "width", "height", "class", "symmetry"):
        if key not in site:
            raise StepError(f"tech/rules.toml: [row.site] has no '{key}'")
    for a, b, what in ((site["width"], lib["site_width_um"], "width"), (site["height"], lib["row_height_um"], "height")):
        if abs(float(a) - b) > 1e-9:
            raise StepError(f"tech/rules.toml [row.site] {what} {a} differs from the spec's {b}")
    if site["name"] != lib["site"]:
        raise StepError(f"tech/rules.toml [row.site] name {site['name']} differs from the spec's {lib['site']}")
    name = site["name"]
    return (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {name}\n  CLASS {site['class']} ;\n  SYMMETRY {site['symmetry']} ;\n"
            f"  SIZE {float(site['width']):.3f} BY {float(site['height']):.3f} ;\nEND {name}\n\nEND LIBRARY\n")


def lefcat(cells, out_dir):
    """lib/guardcell.lef: one header, the cells' MACRO blocks in the order of `cells`, END LIBRARY."""
    blocks, header = [], None
    for cell in cells:
        top = load_cell(cell)["name"]
        p = BUILD / "lef" / f"{top}.lef"
        if not p.exists():
            raise StepError(f"no {p.relative_to(ROOT)} (run `make lef`)")
        text = p.read_text()
        header = header or lef_header(text)
        blocks.append(lef_macro_block(text))
    body = header + "\n" + "\n\n".join(blocks) + "\n\nEND LIBRARY\n"
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "guardcell.lef").write_text(body)
    (out_dir / "guardcell_site.lef").write_text(site_lef())
    print(f"lefcat: wrote {out_dir / 'guardcell.lef'} ({len(cells)} macros) and {out_dir / 'guardcell_site.lef'}")
    return 0


# ----------------------------------------------------------------------------------------------------------------
# step: lefcheck
def step_lefcheck(cell, lef=None, gds=None, tag=None):
    kit()
    c = load_cell(cell)
    top = c["name"]
    name = tag or cell
    lef = pathlib.Path(lef).resolve() if lef else BUILD / "lef" / f"{top}.lef"
    gds = pathlib.Path(gds).resolve() if gds else layout(cell, "gds")
    if not lef.exists():
        raise StepError(f"no LEF {lef}")
    run = run_dir("lefcheck", name)
    py = os.environ.get("PYTHON_EXE", sys.executable)
    out = run / "lefcheck.json"
    # every pin of the cell's intent must be in the LEF, beside every LEF pin being on its metal
    pins = c["inputs"] + c["outputs"] + c["power_pins"]
    p = subprocess.run([py, str(ROOT / "flow" / "klayout" / "lef_check.py"), "--lef", str(lef), "--gds", str(gds),
                        "--cell", top, "--rules", str(ROOT / "tech" / "rules.toml"), "--out", str(out),
                        "--pins", ",".join(pins)],
                       cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if not out.exists() or p.returncode not in (0, 1):
        raise StepError(f"lef_check.py failed (exit {p.returncode}): {p.stderr.strip()[-800:]}")
    r = lef_check_result(out)
    return write_report("lefcheck", name, cell, r["pass"], {"pin_rects": r["rects"], "bad": len(r["problems"])},
                        "; ".join(r["problems"][:8]) or f"{r['rects']} pin rects on metal of their net")


def lef_check_result(path):
    """flow/klayout/lef_check.py's result: {"pass": bool, "rects": n, "problems": [...]}, or StepError. A pass that
    checked no pin rectangle, or that lists problems, is no pass."""
    try:
        r = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise StepError(f"lef_check.py result {path} unreadable: {e}") from None
    if not isinstance(r, dict) or not isinstance(r.get("pass"), bool) or not isinstance(r.get("rects"), int) \
            or not isinstance(r.get("problems"), list):
        raise StepError(f"lef_check.py result {path}: expected pass, rects and problems, got {str(r)[:200]}")
    if r["pass"] and (r["problems"] or r["rects"] < 1):
        raise StepError(f"lef_check.py result {path}: pass with {r['rects']} pin rects and problems {r['problems'][:3]}")
    return r


# ----------------------------------------------------------------------------------------------------------------
# step: views
def views_pair(run, mag, gds, top):
    """Magic writes GDS from the .mag and, in another process, from the GDS; KLayout XORs the two on every layer;
    both views extract to netlists that Netgen matches (cells without devices: equal port lists)."""
    out_m, out_g = run / "from_mag.gds", run / "from_gds.gds"
    for src, out, log in ((mag, out_m, "magic_gds_mag.log"), (gds, out_g, "magic_gds_gds.log")):
        sub = run / log.replace(".log", "")
        sub.mkdir()
        code, text = magic(sub, "gds_write.tcl", {"GC_SRC": src, "GC_TOP": top, "GC_OUT": out}, log)
        said = [ln for ln in text.splitlines() if ln.startswith(("gds_write.tcl:", "Error parsing"))]
        if code != 0 or not out.exists():
            raise StepError(f"Magic GDS write of {top} from {src.name} failed (exit {code}"
                            f"{': ' + said[-1] if said else ''}); log {sub / log}")
    py = os.environ.get("PYTHON_EXE", sys.executable)
    xo = run / "xor.json"
    p = subprocess.run([py, str(ROOT / "flow" / "klayout" / "xor_views.py"), str(out_m), str(out_g), top, str(xo)],
                       cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if not xo.exists() or p.returncode != 0:
        raise StepError(f"xor_views.py failed (exit {p.returncode}): {p.stderr.strip()[-800:]}")
    xr = views_xor_result(xo)
    nets = []
    for src, tagname in ((mag, "mag"), (gds, "gds")):
        sub = run / f"ext_{tagname}"
        sub.mkdir()
        nets.append(extract(sub, src, top, "lvs", sub / f"{top}.{tagname}.spice", "magic_ext.log"))
    t0, t1 = nets[0].read_text(), nets[1].read_text()
    if not devices(t0) and not devices(t1):
        # Netgen does not compare netlists without devices: compare their ports (each port its own net)
        p0, p1 = sorted(subckt_ports(t0, top) or []), sorted(subckt_ports(t1, top) or [])
        ok_n = p0 == p1 and bool(p0)
        fig_n = "Ports match (no devices)" if ok_n else "Ports differ"
        det_n = f"no devices; ports {' '.join(p0)} (.mag) vs {' '.join(p1)} (.gds)"
    else:
        ok_n, fig_n, det_n = netgen(run, nets[0], top, nets[1], top)
    ok = xr["pass"] and ok_n
    fig = {"xor_shapes": xr["xor_shapes"], "netgen": fig_n, "layers": xr["layers"]}
    detail = f"XOR of Magic's GDS from the .mag and from the GDS: {xr['detail']}; mag vs gds extraction: {det_n}"
    return ok, fig, detail


def views_xor_result(path):
    """flow/klayout/xor_views.py's result, or StepError: a file without its keys is no result; a pass that compared
    no layer or no shape on a side is no pass."""
    try:
        xr = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise StepError(f"xor_views.py result {path} unreadable: {e}") from None
    keys = {"pass": bool, "xor_shapes": int, "layers": int, "shapes": list, "detail": str}
    bad = [k for k, t in keys.items() if not isinstance(xr, dict) or not isinstance(xr.get(k), t)]
    if bad:
        raise StepError(f"xor_views.py result {path}: no {', '.join(bad)} in {str(xr)[:200]}")
    if xr["pass"] and (xr["xor_shapes"] or xr["layers"] < 1 or not all(isinstance(n, int) and n > 0 for n in xr["shapes"])
                       or len(xr["shapes"]) != 2):
        raise StepError(f"xor_views.py result {path}: pass, but {xr['xor_shapes']} XOR shapes, {xr['layers']} layers, "
                        f"shapes {xr['shapes']}")
    return xr


def step_views(cell, mag=None, gds=None, tag=None):
    kit()
    c = load_cell(cell)
    top = c["name"]
    name = tag or cell
    run = run_dir("views", name)
    mag = pathlib.Path(mag).resolve() if mag else layout(cell, "mag")
    gds = pathlib.Path(gds).resolve() if gds else layout(cell, "gds")
    ok, fig, detail = views_pair(run, mag, gds, top)
    return write_report("views", name, cell, ok, fig, detail)


def step_viewsarr(cell):
    """The same check on a logic cell's two arrangements (between taps; abutment array): the .mag instances
    (use/transform) and the GDS references place the same cells the same way."""
    kit()
    c = load_cell(cell)
    if c["kind"] not in DRAWN_KINDS:
        raise StepError(f"viewsarr: {cell} is a {c['kind']} cell (the arrangements are checked for logic and sequential cells)")
    run = run_dir("viewsarr", cell)
    oks, figs, details = [], {}, []
    for arr in ("taps", "array"):
        mag, gds = BUILD / "arrays" / cell / f"{arr}.mag", BUILD / "arrays" / cell / f"{arr}.gds"
        for p in (mag, gds):
            if not p.exists():
                raise StepError(f"no layout {p} (run `make cells`)")
        sub = run / arr
        sub.mkdir()
        ok, fig, detail = views_pair(sub, mag, gds, f"{c['name']}_{arr}")
        oks.append(ok)
        figs[f"{arr}_xor_shapes"] = fig["xor_shapes"]
        figs[f"{arr}_netgen"] = fig["netgen"]
        details.append(f"{arr}: {detail}")
    return write_report("viewsarr", cell, cell, all(oks), figs, "; ".join(details))


# ----------------------------------------------------------------------------------------------------------------
def gate(step, names):
    """Summarise the reports of one step; exit 1 when any cell failed or has no report, a report is unreadable or
    has no pass verdict, or no cell was named (a gate over nothing)."""
    if not names:
        print(f"{step}: no cells named: nothing judged")
        return 1
    bad = 0
    for n in names:
        p = REPORTS / step / f"{n}.json"
        if not p.exists():
            print(f"{step} {n}: NO REPORT")
            bad += 1
            continue
        try:
            r = json.loads(p.read_text())
            ok = r["pass"]
        except (ValueError, KeyError, TypeError) as e:
            print(f"{step} {n}: UNREADABLE REPORT {p} ({type(e).__name__}: {e})")
            bad += 1
            continue
        print(f"{step} {n}: {'PASS' if ok is True else 'FAIL'} figure={r.get('figure')}")
        bad += ok is not True
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=["lvs", "lvstaps", "lvscdl", "ext", "extsim", "lef", "lefcat", "lefcheck", "views", "viewsarr", "gate"])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--layout")
    ap.add_argument("--netlist")
    ap.add_argument("--cdl")
    ap.add_argument("--schematic", help="lvs: a copy of the schematic in place of cells/<cell>/ (damaged copies)")
    ap.add_argument("--lef")
    ap.add_argument("--gds")
    ap.add_argument("--mag")
    ap.add_argument("--tag")
    ap.add_argument("--out-dir", default=str(ROOT / "lib"))
    ap.add_argument("--reports", help="report folder (default build/reports; the damaged copies write elsewhere)")
    a = ap.parse_args(argv)
    global REPORTS
    if a.reports:
        REPORTS = pathlib.Path(a.reports).resolve()
    try:
        if a.step == "lefcat":
            return lefcat(a.cells, a.out_dir)
        if a.step == "gate":
            return gate(a.cells[0], a.cells[1:])
        if len(a.cells) != 1:
            ap.error(f"{a.step} takes one cell")
        cell = a.cells[0]
        if a.step == "lvs":
            return step_lvs(cell, a.layout, a.tag, a.netlist, a.schematic)
        if a.step == "lvstaps":
            return step_lvstaps(cell, a.layout, a.tag)
        if a.step == "lvscdl":
            return step_lvscdl(cell, a.cdl, a.tag, a.netlist)
        if a.step == "ext":
            return step_ext(cell, a.layout, a.tag)
        if a.step == "extsim":
            return step_extsim(cell, a.netlist, a.tag)
        if a.step == "lef":
            return step_lef(cell)
        if a.step == "lefcheck":
            return step_lefcheck(cell, a.lef, a.gds, a.tag)
        if a.step == "views":
            return step_views(cell, a.mag, a.gds, a.tag)
        if a.step == "viewsarr":
            return step_viewsarr(cell)
    except StepError as e:
        print(f"signoff {a.step} {' '.join(a.cells)}: {e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
