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
  sta        judge one corner's OpenSTA run (its exit status, log and figures) -> JSON report (the slack, limit and
             SPEF annotation gates; a run that stopped or warned fails)
  hold       judge one hold corner's OpenSTA run (flow/openroad/hold.tcl) -> JSON report: the hold slack of the
             clocked paths, or "no clocked path: hold not judged" when the netlist holds no sequential cell
  lvs        Magic extraction of the merged GDS (flow/magic/ext.tcl) + Netgen (flow/netgen/lvs_block.tcl)
             against the routed netlist and lib/guardcell.cdl -> JSON report
  drc        one of the cells' DRC checkers (flow/klayout/drc_run.py) on the merged GDS -> JSON report
  stasum     one report with the worst setup slack per timing corner and the hold verdict per hold corner, every
             corner judged again from its figures (sta_summary)
  gate       the verdict over reports (a block's make target): exit 1 if one is missing, or failed without its row in
             tests/unmet.toml
  layers     the metal layers the block's own shapes use (routing range, pins, straps), bottom to top

Exit status 0 = pass, 1 = the gate failed (report written), 2 = the step could not run.

The gate functions (check_slack, check_sta, check_annotation, check_hold_slack, check_hold, check_route,
sta_summary, gate_verdict, parse_sdc) are the ones the tests call on tests/cases and planted figures.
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
# sta.tcl and hold.tcl write slacks with 6 decimals: OpenSTA's worst and the least endpoint slack agree to one unit
# of the last decimal
SLACK_ABS_NS = 1.5e-6
NAMES_SHOWN = 10          # nets or lines named in a detail before "and N more"

sys.path.insert(0, str(ROOT / "flow"))
import worst  # noqa: E402  (flow/worst.py: every worst, least or greatest value judged or reported)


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


class SdcError(ValueError):
    """A line of a block SDC that parse_sdc does not know, or a value it cannot read."""


# Every line sdc_text writes, anchored at both ends: parse_sdc reads these and nothing else.
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_CLK = r"[A-Za-z_]\w*"
SDC_LINES = {
    "units": rf"set_units -time ns -capacitance pF",
    "clock": rf"create_clock -name ({_CLK}) -period {_NUM}(?: \[get_ports ({_CLK})\])?",
    "clock_uncertainty_setup_ns": rf"set_clock_uncertainty -setup {_NUM} \[get_clocks ({_CLK})\]",
    "clock_uncertainty_hold_ns": rf"set_clock_uncertainty -hold {_NUM} \[get_clocks ({_CLK})\]",
    "input_delay_ns": rf"set_input_delay {_NUM} -clock ({_CLK}) \[all_inputs(?: -no_clocks)?\]",
    "output_delay_ns": rf"set_output_delay {_NUM} -clock ({_CLK}) \[all_outputs\]",
    "driving": rf"set_driving_cell -lib_cell (\S+) -pin (\S+) \[all_inputs(?: -no_clocks)?\]",
    "output_load_pf": rf"set_load {_NUM} \[all_outputs\]",
    "max_transition_ns": rf"set_max_transition {_NUM} \[current_design\]",
    "max_capacitance_pf": rf"set_max_capacitance {_NUM} \[current_design\]",
    "max_fanout": r"set_max_fanout (\d+) \[current_design\]",
    "derate": rf"set_timing_derate -(late|early) -(cell_delay|net_delay) {_NUM}",
}


def parse_sdc(text, src="SDC"):
    """Values of a block SDC, parsed back from the file (the tests compare them with the spec). Every line that is
    not blank or a comment must be one of the lines sdc_text writes (SDC_LINES, whole line); an unknown or garbled
    line, a value set twice, or a clock named by one line and another clock by the next raises SdcError naming the
    line."""
    out = {"derate": {}}
    clocks = set()
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):      # Tcl: a comment only where a command starts
            continue
        for kind, rx in SDC_LINES.items():
            m = re.fullmatch(rx, line)
            if m:
                break
        else:
            raise SdcError(f"{src} line {no}: not a line of the block SDC: {raw.strip()!r}")

        def put(key, value):
            if key in out:
                raise SdcError(f"{src} line {no}: {key} set twice: {raw.strip()!r}")
            out[key] = value
        if kind == "units":
            put("units", line)
        elif kind == "clock":
            put("clock_name", m.group(1))
            put("clock_period_ns", float(m.group(2)))
            if m.group(3) is not None and m.group(3) != m.group(1):
                raise SdcError(f"{src} line {no}: clock {m.group(1)} on port {m.group(3)}: {raw.strip()!r}")
            clocks.add(m.group(1))
        elif kind == "driving":
            put("driving_cell", m.group(1))
            put("driving_pin", m.group(2))
        elif kind == "derate":
            d = out["derate"].setdefault(m.group(1), {})
            if m.group(2) in d:
                raise SdcError(f"{src} line {no}: derate -{m.group(1)} -{m.group(2)} set twice")
            d[m.group(2)] = float(m.group(3))
        elif kind == "max_fanout":
            put(kind, int(m.group(1)))
        else:
            put(kind, float(m.group(1)))
            if m.lastindex and m.lastindex > 1:
                clocks.add(m.group(2))
    if len(clocks) > 1:
        raise SdcError(f"{src}: more than one clock named: {sorted(clocks)}")
    if clocks and out.get("clock_name") not in clocks:
        raise SdcError(f"{src}: clock {sorted(clocks)} used but never created")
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


def _names(xs):
    xs = list(xs)
    return ", ".join(map(str, xs[:NAMES_SHOWN])) + (f" and {len(xs) - NAMES_SHOWN} more" if len(xs) > NAMES_SHOWN
                                                    else "")


def _count(v):
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def check_annotation(ann, corner="?"):
    """The SPEF annotation gate (figures "annotation" of flow/openroad/annotation.tcl): every net with a wire of
    the netlist is annotated. (pass, detail). Fails on no count, no net counted, a net unannotated or partially
    annotated (named, with their count), a line of OpenSTA's annotation report not understood, or counts that do not
    add up."""
    if not isinstance(ann, dict):
        return False, f"{corner}: no SPEF annotation count in the figures"
    fails = []
    n, a = ann.get("nets"), ann.get("annotated")
    lists = {}
    for k in ("unannotated_nets", "partially_annotated_nets", "drivers_without_wire", "report_unread"):
        v = ann.get(k)
        if not isinstance(v, list) or not all(isinstance(x, str) for x in v):
            fails.append(f"{corner}: annotation {k} = {v!r} (not a list of names)")
        lists[k] = v if isinstance(v, list) else []
    if not _count(n) or not _count(a):
        fails.append(f"{corner}: annotation counts nets = {n!r}, annotated = {a!r} (not counts)")
    if fails:
        return False, "; ".join(fails)
    if n == 0:
        return False, f"{corner}: no net with a wire counted (nothing to annotate: the netlist was not read)"
    if lists["report_unread"]:
        fails.append(f"{corner}: OpenSTA's annotation report not understood: {_names(lists['report_unread'])}")
    un, part = lists["unannotated_nets"], lists["partially_annotated_nets"]
    if a != n or un or part:
        what = []
        if un:
            what.append(f"{len(un)} without parasitics ({_names(un)})")
        if part:
            what.append(f"{len(part)} partially annotated ({_names(part)})")
        fails.append(f"{corner}: {n - a} of {n} nets not annotated by the SPEF: " + ("; ".join(what) or "unnamed"))
    if a + len(un) + len(part) != n:
        fails.append(f"{corner}: annotation counts do not add up: {a} annotated + {len(un)} + {len(part)} != {n} nets")
    return (not fails), ("; ".join(fails) if fails else f"{corner}: {a} of {n} nets annotated by the SPEF")


def endpoint_worst(slacks, what):
    """(endpoint, slack) of the least slack of {endpoint: slack} (flow/worst.py least): the worst setup or hold
    slack. Raises worst.WorstError on no endpoint or a missing slack."""
    if not isinstance(slacks, dict):
        raise worst.WorstError(f"{what}: no endpoint slacks ({slacks!r})")
    for pin, s in slacks.items():
        if not isinstance(s, (int, float)) or isinstance(s, bool):
            raise worst.WorstError(f"{what}: slack of {pin} is {s!r}, not a number")
    return worst.least(slacks.items(), key=lambda kv: float(kv[1]), what=what)


def check_endpoint_slacks(slacks, figure, n_ends, key, corner="?"):
    """OpenSTA's worst slack (figure) against the least of the endpoint slacks (flow/worst.py), and their count
    against n_ends. (pass, detail, (endpoint, slack) or None)."""
    try:
        pin, s = endpoint_worst(slacks, f"{corner}: {key}")
    except worst.WorstError as e:
        return False, str(e), None
    if isinstance(n_ends, int) and len(slacks) != n_ends:
        return False, f"{corner}: {len(slacks)} endpoint slacks for {n_ends} endpoints", (pin, s)
    try:
        f = float(figure)
    except (TypeError, ValueError):
        return False, f"{corner}: {key} {figure!r} is not a number", (pin, s)
    if not abs(f - s) <= SLACK_ABS_NS:
        return False, (f"{corner}: {key} {f} is not the least endpoint slack {s} ({pin}): OpenSTA's worst and the "
                       f"endpoints disagree"), (pin, s)
    return True, f"{corner}: {key} {f} at {pin}", (pin, s)


def check_sta(fig):
    """Judge one corner's STA figures (dict from flow/openroad/sta.tcl): slack gate, the worst slack against the least
    endpoint slack, limit counts and the SPEF annotation count."""
    if not isinstance(fig, dict):
        return False, "no STA figures"
    corner = fig.get("corner", "?")
    ok, detail = check_slack(fig.get("worst_slack_max_ns"), corner)
    fails = [] if ok else [detail]
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
              "setup_endpoint_violations"):
        v = fig.get(k)
        if not _count(v) or v != 0:
            fails.append(f"{corner}: {k} = {v}")
    n = fig.get("constrained_endpoints")
    if not _count(n) or n <= 0:
        fails.append(f"{corner}: constrained endpoints = {n}")
    else:
        e_ok, e_detail, _ = check_endpoint_slacks(fig.get("setup_endpoint_slacks_ns"), fig.get("worst_slack_max_ns"),
                                                  n, "worst setup slack", corner)
        if not e_ok:
            fails.append(e_detail)
    a_ok, a_detail = check_annotation(fig.get("annotation"), corner)
    if not a_ok:
        fails.append(a_detail)
    return (not fails), ("; ".join(fails) if fails else f"{detail}; {a_detail}")


def read_sta_run(figures, log, exit_status, what="sta", corner=None):
    """The figures an OpenSTA run wrote and what stops them from counting: (figures or None, [reasons]). A non-zero
    exit, a line of the log starting Error or Warning (a garbled SDC or SPEF line OpenSTA skipped), a missing log, or
    missing or garbled figures, or figures of another corner is a reason; the gate fails on any (never a pass, never
    a stop)."""
    why = []
    if exit_status != 0:
        why.append(f"{what}: OpenSTA exited {exit_status}")
    lp = Path(log)
    if not lp.is_file():
        why.append(f"{what}: no OpenSTA log {lp}")
    else:
        bad = [l.strip() for l in lp.read_text(errors="replace").splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
        if bad:
            why.append(f"{what}: {len(bad)} error or warning lines in {lp.name}: {_names(bad)}")
    fp, fig = Path(figures), None
    if not fp.is_file():
        why.append(f"{what}: no figures {fp} (OpenSTA stopped before writing them)")
    else:
        try:
            fig = json.loads(fp.read_text())
        except json.JSONDecodeError as e:
            why.append(f"{what}: figures {fp} are not JSON: {e}")
        if fig is not None and not isinstance(fig, dict):
            why.append(f"{what}: figures {fp} are not a JSON object")
            fig = None
    if fig is not None and corner is not None and fig.get("corner") != corner:
        why.append(f"{what}: figures {fp} are of corner {fig.get('corner')!r}, not {corner}")
    return fig, why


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
    garbled figure, a hold slack < 0, OpenSTA's worst hold slack unequal to the least of the clocked endpoints' (taken
    by flow/worst.py), a limit violated at this corner or a net the SPEF leaves unannotated: fail."""
    corner = fig.get("corner", "?") if isinstance(fig, dict) else "?"
    if not isinstance(fig, dict):
        return False, False, f"{corner}: no hold figures"
    fails = []
    for k in ("registers", "clocked_endpoints", "max_slew_violations", "max_capacitance_violations",
              "max_fanout_violations"):
        v = fig.get(k)
        if not _count(v):
            fails.append(f"{corner}: {k} = {v!r} (not a count)")
    if not _count(seq_instances):
        fails.append(f"{corner}: sequential instances of the netlist = {seq_instances!r} (not a count)")
    if fails:
        return False, False, "; ".join(fails)
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"):
        if fig[k] != 0:
            fails.append(f"{corner}: {k} = {fig[k]}")
    a_ok, a_detail = check_annotation(fig.get("annotation"), corner)
    if not a_ok:
        fails.append(a_detail)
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
    e_ok, e_detail, least = check_endpoint_slacks(fig.get("clocked_endpoint_slacks_ns"), fig.get("worst_hold_slack_ns"),
                                                  ends, "worst hold slack", corner)
    if not e_ok:
        fails.append(e_detail)
    elif least[0] != fig.get("worst_hold_endpoint"):
        fails.append(f"{corner}: worst hold endpoint {fig.get('worst_hold_endpoint')!r} is not the least endpoint "
                     f"{least[0]!r}")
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


def largest_tap_gap(centres, what="largest tap gap"):
    """The largest distance between neighbouring tap-cell centres of one row (um, in any order), taken by flow/worst.py;
    None for fewer than two taps (no gap: the row fails on its taps, never passes on a gap of 0)."""
    xs = sorted(centres)
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    return worst.greatest(gaps, what=what) if gaps else None


def tap_gaps_ok(centres, limit):
    """(pass, largest gap): at least two taps and no neighbouring pair further apart than limit (um)."""
    g = largest_tap_gap(centres)
    return g is not None and g <= limit + 1e-9, g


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
    row_gaps_um, n_tap, n_fill, gaps = [], 0, 0, 0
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
        ok, g = tap_gaps_ok(centres, rt["tap_max_distance"])
        if g is not None:
            row_gaps_um.append(g)
        if not ok:
            fails.append(f"row {r['name']}: tap cells further apart than {rt['tap_max_distance']} um "
                         f"(centres {[round(c, 3) for c in centres]})")
    if not isinstance(drt_violations, int) or drt_violations != 0:
        fails.append(f"detailed route violations = {drt_violations}")
    max_gap_um = worst.greatest(row_gaps_um, what="largest tap gap of the block") if row_gaps_um else None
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
    """Judge one timing corner's OpenSTA run (flow/openroad/sta.tcl): its exit status and log, then its figures."""
    fig, why = read_sta_run(a.figures, a.log, a.sta_exit, "sta", a.corner)
    ok, detail = check_sta(fig) if fig is not None else (False, "")
    if why:
        ok, detail = False, "; ".join(why + ([detail] if detail else []))
    fig = fig or {}
    write_report(a.report, {"cell": a.block, "step": f"block_sta_{fig.get('corner', a.corner)}", "pass": ok,
                            "figure": fig.get("worst_slack_max_ns"), "corner": fig.get("corner", a.corner),
                            "rc": fig.get("rc"), "figures": fig, "detail": detail})
    print(f"sta {fig.get('corner', a.corner)}: {'pass' if ok else 'FAIL'} {detail}")
    return 0 if ok else 1


def cmd_hold(a):
    """Judge one hold corner's OpenSTA run (flow/openroad/hold.tcl): its exit status and log, then its figures with
    the netlist's sequential instances."""
    fig, why = read_sta_run(a.figures, a.log, a.sta_exit, "hold", a.corner)
    seq = sequential_instances(a.netlist, a.liberty)
    ok, judged, detail = check_hold(fig, seq) if fig is not None else (False, False, "")
    if why:
        ok, detail = False, "; ".join(why + ([detail] if detail else []))
    fig = fig or {}
    write_report(a.report, {"cell": a.block, "step": f"block_hold_{fig.get('corner', a.corner)}", "pass": ok,
                            "hold_judged": judged,
                            "figure": fig.get("worst_hold_slack_ns") if judged else NOT_JUDGED if ok else None,
                            "corner": fig.get("corner", a.corner), "rc": fig.get("rc"), "sequential_instances": seq,
                            "figures": fig, "detail": detail})
    print(f"hold {fig.get('corner', a.corner)}: {'pass' if ok else 'FAIL'} {detail}")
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


def sta_summary(setup, hold):
    """The multi-corner STA verdict: setup {corner: its sta report or None}, hold {corner: its hold report or None}
    (every timing and hold corner of the spec). Each corner is judged again from its figures (check_sta,
    check_hold), and a report that did not pass fails too (its OpenSTA log or exit). The worst setup slack over the
    corners and the worst hold slack over the judged hold corners are taken by flow/worst.py.
    (pass, figure, [fails])."""
    fig = {"setup": {}, "hold": {}, "worst_setup": None, "worst_hold": None}
    fails = []
    for kind, reps in (("setup", setup), ("hold", hold)):
        if not reps:
            fails.append(f"no {kind} corner")
        for c, r in reps.items():
            if not isinstance(r, dict):
                fails.append(f"{c}: no {kind} report")
                fig[kind][c] = None
                continue
            figs = r.get("figures")
            if kind == "setup":
                ok, detail = check_sta(figs)
                fig[kind][c] = figs.get("worst_slack_max_ns") if isinstance(figs, dict) else None
            else:
                ok, judged, detail = check_hold(figs, r.get("sequential_instances"))
                fig[kind][c] = (figs.get("worst_hold_slack_ns") if judged else NOT_JUDGED) \
                    if isinstance(figs, dict) else None
            if not ok:
                fails.append(detail)
            elif r.get("pass") is not True:
                fails.append(f"{c}: {kind} report did not pass: {r.get('detail')}")
    try:
        c, s = worst.least(fig["setup"].items(), key=lambda kv: kv[1], what="worst setup slack over the corners")
        fig["worst_setup"] = {"corner": c, "slack_ns": s}
    except worst.WorstError as e:
        fails.append(str(e))
    judged = {c: s for c, s in fig["hold"].items() if s != NOT_JUDGED}
    if not judged and fig["hold"]:
        fig["worst_hold"] = NOT_JUDGED
    else:
        try:
            c, s = worst.least(judged.items(), key=lambda kv: kv[1], what="worst hold slack over the hold corners")
            fig["worst_hold"] = {"corner": c, "slack_ns": s}
        except worst.WorstError as e:
            fails.append(str(e))
    return (not fails), fig, fails


def cmd_stasum(a):
    """One report with the worst setup slack of every timing corner and the hold verdict of every hold corner (the
    per-corner reports hold the rest), judged again by sta_summary: figure {"setup": {corner: slack}, "hold":
    {corner: slack or NOT_JUDGED}, "worst_setup": {corner, slack_ns}, "worst_hold": {corner, slack_ns} or
    NOT_JUDGED}."""
    spec = load_spec()
    reps = {}
    for kind, corners in (("setup", timing_corners(spec)), ("hold", hold_corners(spec))):
        reps[kind] = {}
        for c in corners:
            p = Path(a.reports_dir) / f"{a.block}_{'sta' if kind == 'setup' else 'hold'}_{c}.json"
            try:
                reps[kind][c] = json.loads(p.read_text()) if p.exists() else None
            except json.JSONDecodeError:
                reps[kind][c] = None
    ok, fig, fails = sta_summary(reps["setup"], reps["hold"])
    ws, wh = fig["worst_setup"], fig["worst_hold"]
    write_report(Path(a.reports_dir) / f"{a.block}_sta.json",
                 {"cell": a.block, "step": "block_sta", "pass": ok, "figure": fig,
                  "detail": "; ".join(fails) if fails else
                  f"worst setup slack {ws['slack_ns']} ns at {ws['corner']}, no limit violated and every net annotated "
                  f"at {', '.join(fig['setup'])}; hold: "
                  + (wh if isinstance(wh, str) else f"worst {wh['slack_ns']} ns at {wh['corner']}")})
    print(f"block sta: {'pass' if ok else 'FAIL'} worst slack per corner (ns) {fig}")
    return 0 if ok else 1


def gate_verdict(reports, unmet=None):
    """The verdict of a block's make target over its reports ({path: report dict, or None when missing or
    unreadable}): a report that passed is ok; one that failed is "unmet" when every miss of it has its row in
    tests/unmet.toml (tests/signoff_table.py listed: the rule the sign-off table shows; a block gate's row is
    block.<block>.<check>, blockspice's one per path edge and gate), else it fails; a missing or unreadable report
    fails. (pass, [(path, "ok" | "unmet" | "FAIL" | "MISSING", report)])."""
    sys.path.insert(0, str(ROOT / "tests"))
    import signoff_table
    if unmet is None:
        unmet = signoff_table.unmet_ids()
    rows = []
    for p, r in reports.items():
        p = Path(p)
        if not isinstance(r, dict) or not isinstance(r.get("pass"), bool):
            rows.append((p, "MISSING", r))
        elif r["pass"]:
            rows.append((p, "ok", r))
        elif signoff_table.listed(r, p.parent.name, p.stem, unmet):
            rows.append((p, "unmet", r))
        else:
            rows.append((p, "FAIL", r))
    return all(s in ("ok", "unmet") for _, s, _ in rows), rows


def cmd_gate(a):
    """Every report given, one line each; exit 1 when one failed that tests/unmet.toml does not list, or is missing."""
    reps = {}
    for p in a.reports:
        try:
            reps[p] = json.loads(Path(p).read_text())
        except (OSError, json.JSONDecodeError):
            reps[p] = None
    ok, rows = gate_verdict(reps)
    for p, s, r in rows:
        fig = r.get("figure") if isinstance(r, dict) else None
        print(f"{a.title} {p.parent.name}/{p.stem}: {s} figure={str(fig)[:100]}"
              + (f" ({str(r.get('detail'))[:160]})" if s == "FAIL" else ""))
    n = {s: sum(x == s for _, x, _ in rows) for s in ("ok", "unmet", "FAIL", "MISSING")}
    print(f"{a.title}: {'pass' if ok else 'FAILED'}: {n['ok']} passed, {n['unmet']} failed with their row in "
          f"tests/unmet.toml, {n['FAIL']} failed, {n['MISSING']} missing")
    return 0 if ok else 1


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
    for name in ("sta", "hold"):
        p = sub.add_parser(name)
        p.add_argument("--block", required=True); p.add_argument("--corner", required=True)
        p.add_argument("--figures", required=True)
        p.add_argument("--log", required=True, help="OpenSTA's log of the run")
        p.add_argument("--sta-exit", type=int, required=True, help="OpenSTA's exit status")
        p.add_argument("--report", required=True)
    p.add_argument("--netlist", required=True); p.add_argument("--liberty", nargs="+", required=True)
    p = sub.add_parser("lvs")
    p.add_argument("--block", required=True); p.add_argument("--top", required=True)
    p.add_argument("--gds", required=True); p.add_argument("--verilog", required=True)
    p.add_argument("--cdl", required=True); p.add_argument("--run", required=True)
    p.add_argument("--report", required=True)
    p = sub.add_parser("gate"); p.add_argument("reports", nargs="+")
    p.add_argument("--title", default="block gate", help="how each printed line starts")
    p = sub.add_parser("drc")
    p.add_argument("--block", required=True); p.add_argument("--top", required=True)
    p.add_argument("--step", required=True); p.add_argument("--gds", required=True)
    p.add_argument("--run", required=True); p.add_argument("--report", required=True)
    p = sub.add_parser("stasum"); p.add_argument("--block", required=True); p.add_argument("--reports-dir", required=True)
    p = sub.add_parser("layers"); p.add_argument("--block", required=True); p.add_argument("--tech-lef", required=True)
    a = ap.parse_args(argv)
    cmd = {"tcl": cmd_tcl, "sdc": cmd_sdc, "corners": cmd_corners, "synth": cmd_synth, "route": cmd_route,
           "sta": cmd_sta, "hold": cmd_hold, "lvs": cmd_lvs, "gate": cmd_gate, "info": cmd_info, "list": cmd_list,
           "layers": cmd_layers, "stasum": cmd_stasum, "drc": cmd_drc}[a.cmd]
    try:
        return cmd(a) or 0
    except Exception:
        # a crash is never a gate's pass nor its failure (exit 1 marks a step done): the step could not run
        import traceback
        traceback.print_exc()
        print(f"blockflow {a.cmd}: crashed (exit 2)", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
