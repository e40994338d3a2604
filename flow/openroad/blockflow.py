#!/usr/bin/env python3
"""Glue of the block flow (Yosys -> OpenROAD -> OpenRCX -> OpenSTA -> DRC/LVS) for blocks/<block>.

Reads three sources and never retypes their numbers:
  - the spec (../shared/spec/signoff.toml, env GUARDCELL_SPEC): corners, corner-RC pairs, rc rule files,
    [block.sdc], [block.derate];
  - the rule table (tech/rules.toml, env GUARDCELL_RULES): site, row height, tracks per layer, tap policy;
  - the block config (blocks/<block>/config.toml): top module and RTL files, floorplan choices, pin/route layers,
    router seed.

Subcommands (all write files; see flow/block.mk):
  tcl        OpenROAD variables (cfg.tcl) for flow/openroad/*.tcl
  sdc        the block SDC from [block.sdc] and [block.derate]
  list       every block (folder under blocks/ with a config.toml; env GUARDCELL_BLOCKS points elsewhere)
  info       one block's top module and RTL files, checked against each other (make reads it per block)
  corners    the timing corners (--hold: the hold corners), their rc corner and its OpenRCX rule file, one
             "corner rc file" a line
  synth      Yosys variables (synth_cfg.tcl) for flow/yosys/synth.tcl: the synthesis corner's Liberty, dont_use
             cells, logic and sequential cells (by cells/*/cell.toml kind); stops if abc would see < 3 logic classes; and the
             techmap (--map) of $_XOR_/$_XNOR_ onto the Liberty's multi-output XOR cell
  route      check the routed DEF (rows filled, taps, violations) -> JSON report
  sta        judge one corner's STA figures -> JSON report (the slack and limit gates)
  hold       judge one hold corner's STA figures (flow/openroad/hold.tcl) -> JSON report: the hold slack of the
             clocked paths, or "no clocked path: hold not judged" when the netlist holds no sequential cell
  lvs        Magic extraction of the merged GDS (flow/magic/ext.tcl) + Netgen (flow/netgen/lvs_block.tcl)
             against the routed netlist and lib/guardcell.cdl -> JSON report
  drc        one of the cells' DRC checkers (flow/klayout/drc_run.py) on the merged GDS -> JSON report
  stasum     one report with the worst setup slack per timing corner and the hold verdict per hold corner
  gate       summary of the block's reports; exit 1 if any failed or is missing
  layers     the metal layers the block's own shapes use (routing range, pins, straps), bottom to top

Exit status 0 = pass, 1 = the gate failed (report written), 2 = the step could not run.

The gate functions (check_slack, check_sta, check_hold_slack, check_hold, check_route) are the ones the tests call
on tests/cases.
"""
import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
INF_SLACK = 1e20          # OpenSTA reports +-1e30 when nothing is constrained


# ----------------------------------------------------------------------------------------------- inputs
def die(msg):
    """The step could not run (bad or missing input): message on stderr, exit status 2."""
    print(msg, file=sys.stderr)
    sys.exit(2)


def _load(path, what):
    p = Path(path)
    if not p.is_file():
        die(f"blockflow: {what} not found: {p}")
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        die(f"blockflow: {what} {p} is not valid TOML: {e}")


def spec_path():
    return Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))


def rules_path():
    return Path(os.environ.get("GUARDCELL_RULES", ROOT / "tech" / "rules.toml"))


def load_spec(path=None):
    return _load(path or spec_path(), "spec")


def load_rules(path=None):
    return _load(path or rules_path(), "rule table")


def blocks_dir():
    """Where the blocks live: blocks/ (env GUARDCELL_BLOCKS points elsewhere, for the tests' broken folders)."""
    return Path(os.environ.get("GUARDCELL_BLOCKS", ROOT / "blocks"))


def blocks(where=None):
    """Every block: a folder under blocks/ with a config.toml (found by folder, never by name)."""
    return sorted(p.parent.name for p in Path(where or blocks_dir()).glob("*/config.toml"))


def load_block(block, where=None):
    return _load(Path(where or blocks_dir()) / block / "config.toml", f"block config of {block}")


_MODULE = re.compile(r"^\s*module\s+\\?([A-Za-z_][\w$]*)", re.M)


def block_info(block, where=None):
    """A block's name (its folder), top module and RTL files, checked against each other:
    {"block", "top", "rtl": [absolute paths], "dir": build folder}. Stops (exit 2) naming the file and key when
    config.toml lacks [block] top or rtl, an rtl file is missing, no rtl file defines the top module, or two
    files define it. Sources beside the RTL that config.toml does not list (a testbench) are not read."""
    where = Path(where or blocks_dir())
    cfg = load_block(block, where)
    src = str(where / block / "config.toml")
    top = get(cfg, "block.top", src, str)
    rtl = get(cfg, "block.rtl", src, list)
    if not rtl or not all(isinstance(f, str) for f in rtl):
        die(f"blockflow: {src}: key 'block.rtl' must list the RTL files (strings), got {rtl!r}")
    files, defined = [], {}
    for f in rtl:
        p = (where / block / f).resolve()
        if not p.is_file():
            die(f"blockflow: {src}: block.rtl names {f}, which is not a file ({p})")
        files.append(p)
        for m in _MODULE.findall(p.read_text(errors="replace")):
            defined.setdefault(m, []).append(p.name)
    if top not in defined:
        die(f"blockflow: {src}: block.top '{top}' is not a module of block.rtl {rtl} "
            f"(modules there: {sorted(defined) or 'none'})")
    if len(defined[top]) > 1:
        die(f"blockflow: {src}: block.top '{top}' is defined in more than one file of block.rtl: {defined[top]}")
    return {"block": block, "top": top, "rtl": files, "dir": ROOT / "build" / "blocks" / block}


def get(d, dotted, src, typ=None):
    """d[a][b][c] for dotted 'a.b.c'; a missing key or a wrong type stops with file and key named."""
    cur = d
    for k in dotted.split("."):
        if not isinstance(cur, dict) or k not in cur:
            die(f"blockflow: {src}: missing key '{dotted}'")
        cur = cur[k]
    if typ is not None and not isinstance(cur, typ):
        die(f"blockflow: {src}: key '{dotted}' has type {type(cur).__name__}, want {typ}")
    return cur


NUM = (int, float)


def row_template(rules, src="tech/rules.toml", prefix=None):
    """Site, row height, tracks, rails and tap policy from the rule table, in one normalised dict.

    [row.site] name/width/height, [row.tracks.<layer>] direction/pitch/offset, [row.rails] layer/width,
    [tap] cell (short name; the library prefix comes from the spec), max_pitch_um (largest distance between
    the centres of neighbouring tap cells in a row), row_ends."""
    if prefix is None:
        prefix = get(load_spec(), "library.cell_prefix", "spec", str)
    site = get(rules, "row.site", src, dict)
    tracks = {}
    for layer, t in get(rules, "row.tracks", src, dict).items():
        where = f"{src} [row.tracks.{layer}]"
        d = get(t, "direction", where, str)
        if d not in ("horizontal", "vertical"):
            die(f"blockflow: {where}: direction '{d}' is not horizontal or vertical")
        tracks[layer] = {"direction": d, "pitch": float(get(t, "pitch", where, NUM)),
                         "offset": float(get(t, "offset", where, NUM))}
    tap = get(rules, "tap", src, dict)
    cell = get(tap, "cell", f"{src} [tap]", str)
    return {
        "site": get(site, "name", f"{src} [row.site]", str),
        "site_width": float(get(site, "width", f"{src} [row.site]", NUM)),
        "row_height": float(get(site, "height", f"{src} [row.site]", NUM)),
        "tracks": tracks,
        "rail_layer": get(rules, "row.rails.layer", src, str),
        "rail_width": float(get(rules, "row.rails.width", src, NUM)),
        "tap_cell": cell if cell.startswith(prefix) else prefix + cell,
        "tap_max_distance": float(get(tap, "max_pitch_um", f"{src} [tap]", NUM)),
        "tap_at_row_ends": bool(get(tap, "row_ends", f"{src} [tap]", bool)),
    }


def timing_corners(spec):
    """{corner: rc} for every spec corner whose use lists "timing" (setup)."""
    out = {}
    for name, c in get(spec, "corners", "spec", dict).items():
        if "timing" in c.get("use", []):
            out[name] = get(c, "rc", f"spec [corners.{name}]", str)
    if not out:
        die("blockflow: spec: no corner with use 'timing'")
    return out


def hold_corners(spec):
    """{corner: rc} for every spec corner whose use lists "timing-hold" (the hold STA: its Liberty, the SPEF of its
    rc, the SDC's hold uncertainty and -early derate)."""
    out = {}
    for name, c in get(spec, "corners", "spec", dict).items():
        if "timing-hold" in c.get("use", []):
            out[name] = get(c, "rc", f"spec [corners.{name}]", str)
    if not out:
        die("blockflow: spec: no corner with use 'timing-hold'")
    return out


def rc_rule_file(spec, rc, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    name = get(spec, f"rc.{rc}", "spec", str)
    p = Path(pdk_root) / pdk / "libs.tech" / "openlane" / name
    if not p.is_file():
        die(f"nokit: OpenRCX rule file {p} (spec [rc].{rc}) not found")
    return p


# ----------------------------------------------------------------------------------------------- synthesis
ABC_MIN_CLASSES = 3       # Yosys's abc -liberty: "Library with only 2 cell classes cannot be used"


def fill_cell(cells_dir=None):
    """The library's fill cell: the one cell whose cell.toml says kind = "fill" (found by folder, never by name)."""
    fills = sorted(n for n, k in cell_kinds(cells_dir).items() if k == "fill")
    if len(fills) != 1:
        raise SystemExit(f"blockflow: expected one fill cell (kind = \"fill\") under cells/, found {fills}")
    return fills[0]


def cell_kinds(cells_dir=None):
    """{cell name: kind} of every cell (cells/<cell>/cell.toml keys name and kind)."""
    cells_dir = Path(cells_dir or ROOT / "cells")
    out = {}
    for t in sorted(cells_dir.glob("*/cell.toml")):
        c = _load(t, "cell intent")
        out[get(c, "name", str(t), str)] = get(c, "kind", str(t), str)
    if not out:
        die(f"blockflow: no cells/<cell>/cell.toml under {cells_dir}")
    return out


def synth_corner(spec):
    """The corner whose Liberty abc maps to: the timing corner of the tt process at the lowest temperature
    (the corner of the Verilog delays and of the bench, crates/gc-char views.rs)."""
    tt = []
    for name in timing_corners(spec):
        c = get(spec, f"corners.{name}", "spec", dict)
        if get(c, "process", f"spec [corners.{name}]", str) == "tt":
            tt.append((float(get(c, "temperature_c", f"spec [corners.{name}]", NUM)), name))
    if not tt:
        die("blockflow: spec: no timing corner of process 'tt' for synthesis")
    return min(tt)[1]


_LIB_TOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))', re.S)


def _lib_tokens(text, src):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    out, pos = [], 0
    while pos < len(text):
        m = _LIB_TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                die(f"blockflow: {src}: cannot read the Liberty at {text[pos:pos + 40]!r}")
            break
        pos = m.end()
        if m.group(1) is not None:
            out.append(("str", m.group(1)[1:-1]))
        elif m.group(2) is not None:
            out.append((m.group(2), m.group(2)))
        else:
            out.append(("word", m.group(3)))
    return out


def read_liberty(path):
    """The parts of a Liberty file abc's classes depend on: {cell: {"dont_use", "sequential",
    "inputs": [pin], "outputs": {pin: function or None}}}, pins in file order."""
    src = str(path)
    if not Path(path).is_file():
        die(f"blockflow: Liberty {path} not found")
    toks = _lib_tokens(Path(path).read_text(errors="replace"), src)
    k = 0

    def group():
        """After 'name (args) {': attributes {name: value} and subgroups [(kind, args, attrs, groups)]."""
        nonlocal k
        attrs, groups = {}, []
        while k < len(toks) and toks[k][0] != "}":
            name = toks[k][1]
            k += 1
            if k < len(toks) and toks[k][0] == ":":
                k += 1
                val = []
                while k < len(toks) and toks[k][0] != ";":
                    val.append(toks[k][1])
                    k += 1
                attrs[name] = " ".join(val)
                k += 1
            elif k < len(toks) and toks[k][0] == "(":
                k += 1
                args = []
                while k < len(toks) and toks[k][0] != ")":
                    if toks[k][0] != ",":
                        args.append(toks[k][1])
                    k += 1
                k += 1
                if k < len(toks) and toks[k][0] == "{":
                    k += 1
                    a, g = group()
                    groups.append((name, args, a, g))
                    k += 1
                elif k < len(toks) and toks[k][0] == ";":
                    k += 1
            else:
                die(f"blockflow: {src}: unexpected Liberty token {name!r}")
        return attrs, groups

    _, top = group()
    libs = [g for g in top if g[0] == "library"]
    if len(libs) != 1:
        die(f"blockflow: {src}: no library group")
    cells = {}
    for kind, args, attrs, groups in libs[0][3]:
        if kind != "cell" or not args:
            continue
        ins, outs = [], {}
        for gk, ga, gattrs, _ in groups:
            if gk != "pin" or not ga:
                continue
            d = gattrs.get("direction")
            if d == "input":
                ins.append(ga[0])
            elif d == "output":
                outs[ga[0]] = gattrs.get("function")
        cells[args[0]] = {"dont_use": attrs.get("dont_use", "false").lower() == "true",
                          "area": float(attrs.get("area", "0") or 0),
                          "sequential": any(g[0] in ("ff", "latch", "ff_bank", "latch_bank", "statetable")
                                            for g in groups),
                          "inputs": ins, "outputs": outs}
    return cells


def eval_function(expr, values, src):
    """Value (0/1) of a Liberty boolean function (! ' ^ & * | + and juxtaposition as AND) for pin values."""
    toks = re.findall(r"[A-Za-z_][\w\[\]\.]*|[01]|[!'^&*|+()]|\S", expr)
    k = 0

    def fail(what):
        die(f"blockflow: {src}: function \"{expr}\": {what}")

    def primary():
        nonlocal k
        if k >= len(toks):
            fail("ends early")
        t = toks[k]
        k += 1
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if k >= len(toks) or toks[k] != ")":
                fail("missing )")
            k += 1
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = values[t]
        else:
            fail(f"unknown pin or token {t!r}")
        while k < len(toks) and toks[k] == "'":
            k += 1
            v = 1 - v
        return v

    def xorx():
        nonlocal k
        v = primary()
        while k < len(toks) and toks[k] == "^":
            k += 1
            v ^= primary()
        return v

    def andx():
        nonlocal k
        v = xorx()
        while k < len(toks) and toks[k] not in ("|", "+", ")"):
            if toks[k] in ("&", "*"):
                k += 1
            v &= xorx()
        return v

    def orx():
        nonlocal k
        v = andx()
        while k < len(toks) and toks[k] in ("|", "+"):
            k += 1
            v |= andx()
        return v

    v = orx()
    if k != len(toks):
        fail(f"unexpected {toks[k]!r}")
    return v


def logic_classes(lib_path, dont_use):
    """abc's cell classes of a Liberty: the combinational one-output cells not marked dont_use (in the file or
    by the flow), grouped by truth table over their input pins in file order. {class key: [cell]}."""
    classes = {}
    for name, c in read_liberty(lib_path).items():
        if name in dont_use or c["dont_use"] or c["sequential"] or len(c["outputs"]) != 1:
            continue
        (pin, fn), = c["outputs"].items()
        if not fn:
            continue
        ins, where = c["inputs"], f"{lib_path} cell {name} pin {pin}"
        classes.setdefault((len(ins), truth_table(fn, ins, where)), []).append(name)
    return classes


def truth_table(fn, ins, where):
    return tuple(eval_function(fn, {p: (i >> b) & 1 for b, p in enumerate(ins)}, where) for i in range(1 << len(ins)))


# Yosys's two-input gates that abc cannot map to a cell with two outputs: {gate: truth table over (A, B)}
XOR_GATES = {"$_XOR_": (0, 1, 1, 0), "$_XNOR_": (1, 0, 0, 1)}


def xor_techmap(lib_path, dont_use):
    """Yosys techmap rules for $_XOR_ and $_XNOR_ onto the library's multi-output XOR cells (the CPL XOR/XNOR), which
    abc -liberty never uses: abc maps one-output cells only. Any usable (not dont_use, combinational) cell with two
    inputs and more than one output, one of whose outputs has the gate's truth table, qualifies; the smallest area
    wins, then the name. Returns (Verilog text, {gate: "cell.pin"}); no rule for a gate no cell offers."""
    best = {}
    for name, c in sorted(read_liberty(lib_path).items()):
        if name in dont_use or c["dont_use"] or c["sequential"] or len(c["outputs"]) < 2 or len(c["inputs"]) != 2:
            continue
        for pin, fn in c["outputs"].items():
            if not fn:
                continue
            tt = truth_table(fn, c["inputs"], f"{lib_path} cell {name} pin {pin}")
            for gate, want in XOR_GATES.items():
                if tt == want and (gate not in best or c["area"] < best[gate][0]):
                    best[gate] = (c["area"], name, c["inputs"], pin)
    lines = ["// Generated by flow/openroad/blockflow.py synth from the Liberty's multi-output XOR cells. Do not edit."]
    for gate, (_, name, (a, b), pin) in sorted(best.items()):
        lines += [f"module \\{gate} (input A, input B, output Y);",
                  f"  {name} _TECHMAP_REPLACE_ (.{a}(A), .{b}(B), .{pin}(Y));",
                  "endmodule"]
    return "\n".join(lines) + "\n", {g: f"{v[1]}.{v[3]}" for g, v in best.items()}


def synth_config(spec, lib_dir, cells_dir=None):
    """What synth.tcl needs: the synthesis corner's Liberty, the cells abc and dfflibmap must not use (every cell
    whose cell.toml kind is neither "logic" nor "sequential": tap, fill), the logic cells and the sequential cells
    the mapped netlist may hold. Stops when the Liberty offers abc fewer than ABC_MIN_CLASSES logic classes (Yosys's
    own message names no file)."""
    kinds = cell_kinds(cells_dir)
    corner = synth_corner(spec)
    lib = Path(lib_dir).resolve() / f"{get(spec, 'library.name', 'spec', str)}__{corner}.lib"
    dont_use = sorted(n for n, k in kinds.items() if k not in ("logic", "sequential"))
    logic = sorted(n for n, k in kinds.items() if k == "logic")
    seq = sorted(n for n, k in kinds.items() if k == "sequential")
    classes = logic_classes(lib, set(dont_use))
    if len(classes) < ABC_MIN_CLASSES:
        cells = sorted(n for ns in classes.values() for n in ns)
        die(f"blockflow: Liberty {lib} (synthesis corner {corner}) offers abc -liberty {len(classes)} logic cell "
            f"class(es) {cells}, dont_use {dont_use} apart; Yosys's abc needs at least {ABC_MIN_CLASSES}")
    techmap, xor_cells = xor_techmap(lib, set(dont_use))
    return {"corner": corner, "liberty": str(lib), "dont_use": dont_use, "logic_cells": logic, "seq_cells": seq,
            "classes": len(classes), "techmap": techmap, "xor_cells": xor_cells}


# ----------------------------------------------------------------------------------------------- SDC
def sdc_text(spec, block_cfg):
    s = get(spec, "block.sdc", "spec", dict)
    d = get(spec, "block.derate", "spec", dict)
    f = lambda k: repr(float(get(s, k, "spec [block.sdc]", NUM)))
    blk = block_cfg.get("block", {})
    comb = blk.get("combinational", True)
    lines = [
        "# Generated by flow/openroad/blockflow.py from the spec's [block.sdc] and [block.derate]. Do not edit.",
        "set_units -time ns -capacitance pF",
    ]
    if comb:
        # a combinational block: the virtual clock times its input-to-output paths
        clk, inputs = "vclk", "[all_inputs]"
        lines.append(f"create_clock -name {clk} -period {f('clock_period_ns')}")
    else:
        # a sequential block: the real clock on the port that [block] clock_port names; the other inputs are data
        clk = blk.get("clock_port")
        if not isinstance(clk, str) or not re.fullmatch(r"[A-Za-z_]\w*", clk):
            die(f"blockflow: block config: [block] combinational = false needs clock_port = \"<input port>\" "
                f"(got {clk!r})")
        inputs = "[all_inputs -no_clocks]"
        lines.append(f"create_clock -name {clk} -period {f('clock_period_ns')} [get_ports {clk}]")
    lines += [
        f"set_clock_uncertainty -setup {f('clock_uncertainty_setup_ns')} [get_clocks {clk}]",
        f"set_clock_uncertainty -hold {f('clock_uncertainty_hold_ns')} [get_clocks {clk}]",
        f"set_input_delay {f('input_delay_ns')} -clock {clk} {inputs}",
        f"set_output_delay {f('output_delay_ns')} -clock {clk} [all_outputs]",
        f"set_driving_cell -lib_cell {get(s, 'driving_cell', 'spec [block.sdc]', str)}"
        f" -pin {get(s, 'driving_pin', 'spec [block.sdc]', str)} {inputs}",
        f"set_load {f('output_load_pf')} [all_outputs]",
        f"set_max_transition {f('max_transition_ns')} [current_design]",
        f"set_max_capacitance {f('max_capacitance_pf')} [current_design]",
        f"set_max_fanout {int(get(s, 'max_fanout', 'spec [block.sdc]', int))} [current_design]",
    ]
    for kind in ("late", "early"):
        v = repr(float(get(d, kind, "spec [block.derate]", NUM)))
        for obj in ("-cell_delay", "-net_delay"):
            lines.append(f"set_timing_derate -{kind} {obj} {v}")
    return "\n".join(lines) + "\n"


def parse_sdc(text):
    """Values of a block SDC, parsed back from the file (the test compares them with the spec)."""
    out = {"derate": {}}
    pat = {
        "clock_period_ns": r"create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)",
        "clock_uncertainty_setup_ns": r"set_clock_uncertainty\s+-setup\s+(\S+)",
        "clock_uncertainty_hold_ns": r"set_clock_uncertainty\s+-hold\s+(\S+)",
        "input_delay_ns": r"set_input_delay\s+(\S+)\s+-clock",
        "output_delay_ns": r"set_output_delay\s+(\S+)\s+-clock",
        "output_load_pf": r"set_load\s+(\S+)",
        "max_transition_ns": r"set_max_transition\s+(\S+)",
        "max_capacitance_pf": r"set_max_capacitance\s+(\S+)",
        "max_fanout": r"set_max_fanout\s+(\S+)",
    }
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        for key, rx in pat.items():
            m = re.match(rx, line)
            if m:
                if key == "clock_period_ns":
                    out["clock_name"] = m.group(1)
                    out[key] = float(m.group(2))
                elif key == "max_fanout":
                    out[key] = int(float(m.group(1)))
                else:
                    out[key] = float(m.group(1))
        m = re.match(r"set_driving_cell\s+-lib_cell\s+(\S+)\s+-pin\s+(\S+)", line)
        if m:
            out["driving_cell"], out["driving_pin"] = m.group(1), m.group(2)
        m = re.match(r"set_timing_derate\s+-(late|early)\s+-(cell_delay|net_delay)\s+(\S+)\s*$", line)
        if m:
            out["derate"].setdefault(m.group(1), {})[m.group(2)] = float(m.group(3))
    return out


# ----------------------------------------------------------------------------------------------- gates
def check_slack(slack_ns, corner="?"):
    """The setup-slack gate: pass iff the worst slack is a finite number >= 0.

    Returns (pass, detail). A missing figure, NaN, or the +-1e30 OpenSTA gives for an unconstrained design
    fails: no silent pass.
    """
    if slack_ns is None:
        return False, f"{corner}: no worst slack reported"
    try:
        s = float(slack_ns)
    except (TypeError, ValueError):
        return False, f"{corner}: worst slack '{slack_ns}' is not a number"
    if math.isnan(s) or abs(s) >= INF_SLACK:
        return False, f"{corner}: worst slack {s} (nothing constrained or no path)"
    if s < 0:
        return False, f"{corner}: setup slack {s:.6f} ns < 0"
    return True, f"{corner}: setup slack {s:.6f} ns >= 0"


def check_sta(fig):
    """Judge one corner's STA figures (dict from flow/openroad/sta.tcl): slack gate plus limit counts."""
    corner = fig.get("corner", "?")
    ok, detail = check_slack(fig.get("worst_slack_max_ns"), corner)
    fails = [] if ok else [detail]
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
              "setup_endpoint_violations"):
        v = fig.get(k)
        if not isinstance(v, int) or v != 0:
            fails.append(f"{corner}: {k} = {v}")
    n = fig.get("constrained_endpoints")
    if not isinstance(n, int) or n <= 0:
        fails.append(f"{corner}: constrained endpoints = {n}")
    return (not fails), ("; ".join(fails) if fails else detail)


def check_hold_slack(slack_ns, corner="?"):
    """The hold-slack gate on the clocked paths: pass iff the worst hold slack is a finite number >= 0 (a missing
    figure, NaN or OpenSTA's +-1e30 fails)."""
    if slack_ns is None:
        return False, f"{corner}: no worst hold slack reported"
    try:
        s = float(slack_ns)
    except (TypeError, ValueError):
        return False, f"{corner}: worst hold slack '{slack_ns}' is not a number"
    if math.isnan(s) or abs(s) >= INF_SLACK:
        return False, f"{corner}: worst hold slack {s} (nothing constrained or no path)"
    if s < 0:
        return False, f"{corner}: hold slack {s:.6f} ns < 0"
    return True, f"{corner}: hold slack {s:.6f} ns >= 0"


NOT_JUDGED = "no clocked path: hold not judged"


def check_hold(fig, seq_instances):
    """Judge one hold corner's figures (dict from flow/openroad/hold.tcl) against the netlist's count of sequential
    instances (cells with an ff or latch group in the Liberty, counted here apart from OpenSTA).

    (pass, judged, detail). No register and no clocked path: pass, not judged (NOT_JUDGED in the detail). Registers
    with no clocked path (an unclocked register), OpenSTA's register count unequal to the netlist's, a missing or
    garbled figure, a hold slack < 0 or a limit violated at this corner: fail."""
    corner = fig.get("corner", "?") if isinstance(fig, dict) else "?"
    if not isinstance(fig, dict):
        return False, False, f"{corner}: no hold figures"
    fails = []
    for k in ("registers", "clocked_endpoints", "max_slew_violations", "max_capacitance_violations",
              "max_fanout_violations"):
        v = fig.get(k)
        if not isinstance(v, int) or isinstance(v, bool) or v < 0:
            fails.append(f"{corner}: {k} = {v!r} (not a count)")
    if not isinstance(seq_instances, int) or seq_instances < 0:
        fails.append(f"{corner}: sequential instances of the netlist = {seq_instances!r} (not a count)")
    if fails:
        return False, False, "; ".join(fails)
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"):
        if fig[k] != 0:
            fails.append(f"{corner}: {k} = {fig[k]}")
    regs, ends = fig["registers"], fig["clocked_endpoints"]
    if regs != seq_instances:
        fails.append(f"{corner}: OpenSTA found {regs} registers, the netlist holds {seq_instances} instances of "
                     f"sequential Liberty cells")
    if regs == 0 and ends == 0:
        return (not fails), False, "; ".join(fails) if fails else f"{corner}: {NOT_JUDGED}"
    if ends == 0:
        fails.append(f"{corner}: {regs} registers but no clocked path (a register without a clock)")
        return False, False, "; ".join(fails)
    ok, detail = check_hold_slack(fig.get("worst_hold_slack_ns"), corner)
    if not ok:
        fails.append(detail)
    return (not fails), True, ("; ".join(fails) if fails else f"{detail} over {ends} clocked endpoints "
                                                               f"({fig.get('worst_hold_endpoint')})")


_INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$\[\]]*)\s*\(", re.M)
_NOT_CELLS = {"module", "input", "output", "inout", "wire", "assign", "reg", "endmodule", "supply0", "supply1"}


def sequential_instances(netlist, liberties):
    """How many instances of the structural Verilog netlist are of a sequential Liberty cell (read_liberty's
    "sequential": an ff, latch or statetable group), over every Liberty file given; never by name."""
    seq = set()
    for lib in liberties:
        seq |= {c for c, v in read_liberty(lib).items() if v["sequential"]}
    p = Path(netlist)
    if not p.is_file():
        die(f"blockflow: netlist {p} not found")
    text = re.sub(r"//.*", "", re.sub(r"/\*.*?\*/", " ", p.read_text(errors="replace"), flags=re.S))
    return sum(1 for m in _INSTANCE.finditer(text) if m.group(1) not in _NOT_CELLS and m.group(1) in seq)


# ----------------------------------------------------------------------------------------------- DEF
def parse_lef_sizes(lef_paths):
    sizes, name = {}, None
    for p in lef_paths:
        for line in Path(p).read_text().splitlines():
            t = line.split()
            if len(t) >= 2 and t[0] == "MACRO":
                name = t[1]
            elif name and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
                sizes[name] = (float(t[1]), float(t[3].rstrip(";")))
            elif name and len(t) >= 2 and t[0] == "END" and t[1] == name:
                name = None
    return sizes


def parse_def(path):
    txt = Path(path).read_text()
    dbu = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", txt).group(1))
    rows = []
    for m in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)",
                         txt, re.M):
        rows.append({"name": m.group(1), "site": m.group(2), "x": int(m.group(3)), "y": int(m.group(4)),
                     "orient": m.group(5), "nx": int(m.group(6)), "ny": int(m.group(7)), "step": int(m.group(8))})
    comps = []
    sec = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", txt, re.M | re.S)
    if sec:
        for m in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", sec.group(1), re.S):
            pm = re.search(r"\+\s+(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", m.group(3))
            comps.append({"name": m.group(1), "master": m.group(2), "placed": bool(pm),
                          "x": int(pm.group(2)) if pm else None, "y": int(pm.group(3)) if pm else None,
                          "orient": pm.group(4) if pm else None})
    return {"dbu": dbu, "rows": rows, "comps": comps}


def _worst():
    """flow/worst.py, the one way a worst, least or greatest value is taken."""
    flow = str(Path(__file__).resolve().parents[1])
    if flow not in sys.path:
        sys.path.insert(0, flow)
    import worst
    return worst


def largest_tap_gap(centres, what="tap gap"):
    """The largest distance between neighbouring tap-cell centres of one row (um, in any order), taken by flow/worst.py;
    None for fewer than two taps (no gap: the row fails on its taps, never passes on a gap of 0)."""
    xs = sorted(centres)
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    return _worst().greatest(gaps, what=what) if gaps else None


def check_route(def_path, lef_paths, rt, fill_cell, drt_violations):
    """Rows completely filled (no gap, no overlap), taps at both row ends and no further apart than the
    policy distance, every instance placed, zero detailed-route violations. Returns (pass, figure, fails)."""
    d = parse_def(def_path)
    sizes = parse_lef_sizes(lef_paths)
    dbu = d["dbu"]
    fails = []
    tap = rt["tap_cell"]
    if not d["rows"]:
        fails.append("no ROW in the DEF")
    for c in d["comps"]:
        if not c["placed"]:
            fails.append(f"instance {c['name']} not placed")
        if c["master"] not in sizes:
            fails.append(f"instance {c['name']}: master {c['master']} not in the LEF")
    row_gaps, n_tap, n_fill, gaps = [], 0, 0, 0
    for r in d["rows"]:
        if r["site"] != rt["site"]:
            fails.append(f"row {r['name']} on site {r['site']}, want {rt['site']}")
        x0, x1 = r["x"], r["x"] + r["nx"] * r["step"]
        inrow = sorted((c for c in d["comps"] if c["placed"] and c["y"] == r["y"] and x0 <= c["x"] < x1),
                       key=lambda c: c["x"])
        pos = x0
        for c in inrow:
            w = round(sizes.get(c["master"], (0, 0))[0] * dbu)
            if c["x"] != pos:
                gaps += 1
                fails.append(f"row {r['name']}: {'gap' if c['x'] > pos else 'overlap'} at x={pos / dbu:.3f} um "
                             f"before {c['name']}")
            pos = c["x"] + w
        if pos != x1:
            gaps += 1
            fails.append(f"row {r['name']}: row not filled to its end ({pos / dbu:.3f} of {x1 / dbu:.3f} um)")
        n_fill += sum(c["master"] == fill_cell for c in inrow)
        taps = [c for c in inrow if c["master"] == tap]
        n_tap += len(taps)
        if rt["tap_at_row_ends"] and (not inrow or inrow[0]["master"] != tap or inrow[-1]["master"] != tap):
            fails.append(f"row {r['name']}: no tap cell at a row end")
        centres = [(c["x"] + sizes[tap][0] * dbu / 2) / dbu for c in taps]
        gap = largest_tap_gap(centres, f"row {r['name']}: tap gap")
        if gap is not None:
            row_gaps.append(gap)
        if gap is None or gap > rt["tap_max_distance"] + 1e-9:
            fails.append(f"row {r['name']}: tap cells further apart than {rt['tap_max_distance']} um "
                         f"(centres {[round(c, 3) for c in centres]})")
    if not isinstance(drt_violations, int) or drt_violations != 0:
        fails.append(f"detailed route violations = {drt_violations}")
    # the largest over the rows' largest gaps (None when no row has two taps: that row has failed above)
    max_gap_um = _worst().greatest(row_gaps, what="largest tap gap over the rows") if row_gaps else None
    fig = {"drt_violations": drt_violations, "rows": len(d["rows"]), "instances": len(d["comps"]),
           "taps": n_tap, "fills": n_fill, "row_gaps": gaps,
           "max_tap_distance_um": None if max_gap_um is None else round(max_gap_um, 4),
           "tap_max_distance_um": rt["tap_max_distance"]}
    return (not fails), fig, fails


# ----------------------------------------------------------------------------------------------- commands
def tcl_quote(v):
    if isinstance(v, (list, tuple)):
        return "[list " + " ".join(tcl_quote(x) for x in v) + "]"
    if isinstance(v, bool):
        return "1" if v else "0"
    if isinstance(v, float):
        return repr(v)
    s = str(v)
    return "{" + s + "}" if re.search(r"[\s$\[\]\"]", s) or not s else s


def cmd_tcl(a):
    spec, rules, blk = load_spec(), load_rules(), load_block(a.block)
    rt = row_template(rules, str(rules_path()))
    src = f"blocks/{a.block}/config.toml"
    v = {
        "top": get(blk, "block.top", src, str),
        "site": rt["site"], "site_width": rt["site_width"], "row_height": rt["row_height"],
        "rail_layer": rt["rail_layer"], "rail_width": rt["rail_width"],
        "tap_cell": rt["tap_cell"], "tap_max_distance": rt["tap_max_distance"],
        "tap_at_row_ends": rt["tap_at_row_ends"],
        "fill_cell": fill_cell(),
        "utilisation": float(get(blk, "floorplan.core_utilisation_pct", src, NUM)),
        "aspect_ratio": float(get(blk, "floorplan.aspect_ratio", src, NUM)),
        "core_margin": float(get(blk, "floorplan.core_margin_um", src, NUM)),
        "pin_hor_layer": get(blk, "pins.hor_layer", src, str),
        "pin_ver_layer": get(blk, "pins.ver_layer", src, str),
        "route_bottom": get(blk, "route.bottom_layer", src, str),
        "route_top": get(blk, "route.top_layer", src, str),
        "route_seed": int(get(blk, "route.seed", src, int)),
        "strap_layer": get(blk, "pdn.strap_layer", src, str),
        "strap_width": float(get(blk, "pdn.strap_width_um", src, NUM)),
        "density": float(get(blk, "placement.density", src, NUM)),
    }
    lines = ["# Generated by flow/openroad/blockflow.py (rule table, spec, block config). Do not edit."]
    lines += [f"set cfg({k}) {tcl_quote(x)}" for k, x in v.items()]
    lines.append("set cfg(track_layers) " + tcl_quote(list(rt["tracks"])))
    for layer, t in rt["tracks"].items():
        lines.append(f"set cfg(track,{layer}) [list {t['direction']} {t['pitch']!r} {t['offset']!r}]")
    Path(a.out).write_text("\n".join(lines) + "\n")


def cmd_sdc(a):
    Path(a.out).write_text(sdc_text(load_spec(), load_block(a.block)))


def cmd_synth(a):
    c = synth_config(load_spec(), a.lib_dir)
    Path(a.map).write_text(c["techmap"])
    lines = ["# Generated by flow/openroad/blockflow.py (spec, cells/*/cell.toml, the Liberty). Do not edit.",
             f"# {c['classes']} logic cell classes in the Liberty of corner {c['corner']}",
             f"# XOR gates onto multi-output cells: {c['xor_cells'] or 'none'}"]
    lines += [f"set syn({k}) {tcl_quote(c[k])}" for k in ("corner", "liberty", "dont_use", "logic_cells", "seq_cells")]
    lines.append(f"set syn(techmap) {tcl_quote(str(Path(a.map).resolve()) if c['xor_cells'] else '')}")
    Path(a.out).write_text("\n".join(lines) + "\n")


def cmd_info(a):
    """One line for make: the block's top module and its RTL files (checked, see block_info)."""
    b = block_info(a.block)
    print(" ".join([b["top"]] + [str(p) for p in b["rtl"]]))


def cmd_list(a):
    print(" ".join(blocks()))


def cmd_corners(a):
    spec = load_spec()
    for c, rc in (hold_corners(spec) if a.hold else timing_corners(spec)).items():
        print(f"{c} {rc} {rc_rule_file(spec, rc)}")


def write_report(path, rep):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(rep, indent=1) + "\n")


def cmd_route(a):
    rt = row_template(load_rules(), str(rules_path()))
    spec = load_spec()
    fill = fill_cell()
    drv = json.loads(Path(a.drt).read_text()).get("drt_violations")
    ok, fig, fails = check_route(a.def_, a.lef, rt, fill, drv)
    write_report(a.report, {"cell": a.block, "step": "block_route", "pass": ok, "figure": fig,
                            "detail": "; ".join(fails) if fails else "rows filled, taps at ends and within policy, 0 DRT violations"})
    print(f"route check: {'pass' if ok else 'FAIL'} {fig}")
    for f in fails:
        print("  " + f)
    return 0 if ok else 1


def cmd_sta(a):
    fig = json.loads(Path(a.figures).read_text())
    ok, detail = check_sta(fig)
    write_report(a.report, {"cell": a.block, "step": f"block_sta_{fig.get('corner')}", "pass": ok,
                            "figure": fig.get("worst_slack_max_ns"), "corner": fig.get("corner"),
                            "rc": fig.get("rc"), "figures": fig, "detail": detail})
    print(f"sta {fig.get('corner')}: {'pass' if ok else 'FAIL'} {detail}")
    return 0 if ok else 1


def cmd_hold(a):
    """Judge one hold corner's STA figures (flow/openroad/hold.tcl) with the netlist's sequential instances."""
    p = Path(a.figures)
    if not p.is_file():
        die(f"blockflow hold: no figures {p}: hold.tcl did not write them")
    try:
        fig = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        die(f"blockflow hold: {p} is not JSON: {e}")
    seq = sequential_instances(a.netlist, a.liberty)
    ok, judged, detail = check_hold(fig, seq)
    write_report(a.report, {"cell": a.block, "step": f"block_hold_{fig.get('corner')}", "pass": ok,
                            "hold_judged": judged,
                            "figure": fig.get("worst_hold_slack_ns") if judged else NOT_JUDGED,
                            "corner": fig.get("corner"), "rc": fig.get("rc"), "sequential_instances": seq,
                            "figures": fig, "detail": detail})
    print(f"hold {fig.get('corner')}: {'pass' if ok else 'FAIL'} {detail}")
    return 0 if ok else 1


def routing_layers(tech_lef):
    """Names of the ROUTING layers of a tech LEF, bottom to top."""
    out, name = [], None
    for line in Path(tech_lef).read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "LAYER" and t[-1] != ";":
            name = t[1]
        elif name and len(t) >= 2 and t[0] == "TYPE" and t[1].rstrip(";") == "ROUTING":
            out.append(name)
        elif name and len(t) >= 2 and t[0] == "END" and t[1] == name:
            name = None
    return out


def block_metal_layers(blk, tech_lef, src):
    """Every metal layer the block's own shapes use: routing range, pin layers, rails and straps."""
    order = routing_layers(tech_lef)
    lo, hi = get(blk, "route.bottom_layer", src, str), get(blk, "route.top_layer", src, str)
    for x in (lo, hi):
        if x not in order:
            die(f"blockflow: {src}: routing layer {x} not a ROUTING layer of {tech_lef}")
    want = set(order[order.index(lo):order.index(hi) + 1])
    want |= {get(blk, "pins.hor_layer", src, str), get(blk, "pins.ver_layer", src, str),
             get(blk, "pdn.strap_layer", src, str)}
    return [l for l in order if l in want]


def cmd_layers(a):
    print(" ".join(block_metal_layers(load_block(a.block), a.tech_lef, f"blocks/{a.block}/config.toml")))


def cmd_lvs(a):
    import shutil
    sys.path.insert(0, str(ROOT / "flow"))
    import signoff  # flow/signoff.py: Magic extraction and the Netgen verdict, shared with the cells' LVS
    run = Path(a.run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    try:
        signoff.kit()
        net = signoff.extract(run, Path(a.gds).resolve(), a.top, "lvs", run / f"{a.top}.ext.spice", "magic_ext.log")
        # Netgen through flow/netgen/lvs_block.tcl (shared with the cells' check against the CDL, signoff.py lvscdl)
        ok, fig, detail = signoff.netgen_cdl(run, net, a.top, Path(a.cdl).resolve(), Path(a.verilog).resolve())
    except signoff.StepError as e:
        print(f"blockflow lvs: {e}", file=sys.stderr)
        return 2
    write_report(a.report, {"cell": a.block, "step": "block_lvs", "pass": ok, "figure": fig,
                            "detail": detail + f" (extracted {Path(a.gds).name} vs {Path(a.verilog).name} + "
                                               f"{Path(a.cdl).name})"})
    print(f"block lvs: {'pass' if ok else 'FAIL'} {detail}")
    return 0 if ok else 1


def cmd_drc(a):
    """One DRC checker of the cells' sign-off (flow/klayout/drc_run.py: drc_magic, drc_mr, drc_lydrc,
    drc_table) on the merged block GDS."""
    sys.path.insert(0, str(ROOT / "flow" / "klayout"))
    import drc_run
    run = Path(a.run)
    run.mkdir(parents=True, exist_ok=True)
    try:
        n, rules = drc_run.check(a.step, str(Path(a.gds).resolve()), a.top, str(run), str(rules_path()))
    except drc_run.CannotRun as e:
        print(f"blockflow drc {a.step}: {e}", file=sys.stderr)
        return 2
    ok = n == 0
    write_report(a.report, {"cell": a.block, "step": f"block_{a.step}", "pass": ok, "figure": n,
                            "detail": {"layout": Path(a.gds).name, "top": a.top, "errors": n, "rules": rules}})
    print(f"block {a.step}: {'pass' if ok else 'FAIL'}, {n} errors {rules if rules else ''}")
    return 0 if ok else 1


def cmd_stasum(a):
    """One report with the worst setup slack of every timing corner and the hold verdict of every hold corner (the
    per-corner reports hold the rest): figure {"setup": {corner: slack}, "hold": {corner: slack or NOT_JUDGED}}."""
    spec = load_spec()
    setup, hold = timing_corners(spec), hold_corners(spec)
    fig, fails = {"setup": {}, "hold": {}}, []
    for kind, corners in (("setup", setup), ("hold", hold)):
        for c in corners:
            p = Path(a.reports_dir) / f"{a.block}_{'sta' if kind == 'setup' else 'hold'}_{c}.json"
            if not p.exists():
                fails.append(f"{c}: no {kind} report")
                continue
            r = json.loads(p.read_text())
            fig[kind][c] = r.get("figure")
            if not r.get("pass"):
                fails.append(r.get("detail", c))
    ok = not fails
    write_report(Path(a.reports_dir) / f"{a.block}_sta.json",
                 {"cell": a.block, "step": "block_sta", "pass": ok, "figure": fig,
                  "detail": "; ".join(fails) if fails else
                  "worst setup slack >= 0 and no limit violated at " + ", ".join(setup) + "; hold at "
                  + ", ".join(f"{c}: {fig['hold'][c] if isinstance(fig['hold'][c], str) else 'slack >= 0'}"
                              for c in hold)})
    print(f"block sta: {'pass' if ok else 'FAIL'} worst slack per corner (ns) {fig}")
    return 0 if ok else 1


def cmd_gate(a):
    bad = 0
    for p in a.reports:
        p = Path(p)
        if not p.exists():
            print(f"block gate: NO REPORT {p}")
            bad += 1
            continue
        r = json.loads(p.read_text())
        print(f"block gate {p.stem}: {'PASS' if r.get('pass') else 'FAIL'} figure={r.get('figure')}")
        bad += not r.get("pass")
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("tcl"); p.add_argument("--block", required=True); p.add_argument("--out", required=True)
    p = sub.add_parser("sdc"); p.add_argument("--block", required=True); p.add_argument("--out", required=True)
    p = sub.add_parser("corners")
    p.add_argument("--hold", action="store_true", help="the hold corners (use timing-hold) instead of the timing ones")
    p = sub.add_parser("synth"); p.add_argument("--lib-dir", required=True); p.add_argument("--out", required=True)
    p.add_argument("--map", required=True, help="the XOR techmap (Verilog) to write")
    p = sub.add_parser("info"); p.add_argument("--block", required=True)
    sub.add_parser("list")
    p = sub.add_parser("route")
    p.add_argument("--block", required=True); p.add_argument("--def", dest="def_", required=True)
    p.add_argument("--lef", nargs="+", required=True); p.add_argument("--drt", required=True)
    p.add_argument("--report", required=True)
    p = sub.add_parser("sta")
    p.add_argument("--block", required=True); p.add_argument("--figures", required=True)
    p.add_argument("--report", required=True)
    p = sub.add_parser("hold")
    p.add_argument("--block", required=True); p.add_argument("--figures", required=True)
    p.add_argument("--netlist", required=True); p.add_argument("--liberty", nargs="+", required=True)
    p.add_argument("--report", required=True)
    p = sub.add_parser("lvs")
    p.add_argument("--block", required=True); p.add_argument("--top", required=True)
    p.add_argument("--gds", required=True); p.add_argument("--verilog", required=True)
    p.add_argument("--cdl", required=True); p.add_argument("--run", required=True)
    p.add_argument("--report", required=True)
    p = sub.add_parser("gate"); p.add_argument("reports", nargs="+")
    p = sub.add_parser("drc")
    p.add_argument("--block", required=True); p.add_argument("--top", required=True)
    p.add_argument("--step", required=True); p.add_argument("--gds", required=True)
    p.add_argument("--run", required=True); p.add_argument("--report", required=True)
    p = sub.add_parser("stasum"); p.add_argument("--block", required=True); p.add_argument("--reports-dir", required=True)
    p = sub.add_parser("layers"); p.add_argument("--block", required=True); p.add_argument("--tech-lef", required=True)
    a = ap.parse_args(argv)
    return {"tcl": cmd_tcl, "sdc": cmd_sdc, "corners": cmd_corners, "synth": cmd_synth, "route": cmd_route,
            "sta": cmd_sta, "hold": cmd_hold,
            "lvs": cmd_lvs, "gate": cmd_gate, "info": cmd_info, "list": cmd_list, "layers": cmd_layers, "stasum": cmd_stasum, "drc": cmd_drc}[a.cmd](a) or 0


if __name__ == "__main__":
    sys.exit(main())
