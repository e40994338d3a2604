#!/usr/bin/env python3
"""Twin bench (the sizing targets of tests/cases/twins.toml): our logic cells beside the kit's 3.3 V twins, both
extracted with Magic, in a bench of its own (not gc-char's code): decks written here, run with the ngspice CLI,
measured by .meas.

    twins.py run [cell ...]     every logic cell of cells/*/cell.toml (or those named): build/reports/twin/<cell>.json,
                                then docs/twins.md from every report
    twins.py measure NETLIST SUBCKT CELL [--kit KITCELL] [--tag T]
                                one netlist with CELL's pins and function under the bench (a sizing variant, a damaged
                                copy); with --kit, judged against that kit cell; prints JSON
    twins.py sizing             the sizing hint: schematic variants of the pfet W vs the kit's twin (extracted and
                                schematic) -> build/run/twin/sizing/sizing.{json,md}

The twin map, the bench's conditions and the kit's reference figures are data: tests/cases/twins.toml.
Definitions (docs/twins.md repeats them; they reproduce the kit's reference figures, see reproduce()):
  driver    an inverter of the kit's g5v0d10v5 devices (W from twins.toml, L 0.5) on its own supply, in front of the
            pin under test; its input is a linear ramp 0 -> VDD -> 0 whose 20-80 % time is ramp_ns
  side pins ideal DC at a level that lets the pin under test toggle the output; every such state is simulated
  delay     from the driver's INPUT 50 % crossing to the DUT output's 50 % crossing (the DUT pin's own crossing is
            recorded as pin_*); worst path delay = the largest over pins, side states and both output edges
  energy    the charge drawn from the DUT's VPWR over one full input cycle (both edges, settled), times VDD;
            the figure is the largest over pins and side states
  leakage   the DUT alone, inputs ideal DC, .option gmin from the spec, -sum(V*I) over VPWR, VPB and the input
            sources, every input state, at the leakage corners of twins.toml (tt models)
A cell with pass inputs (an input net at a device source or drain in its schematic: its inputs supply output
charge) and its twins are measured in the sequence bench instead (sequence_deck): every input has its own driver
(a steady input sits at DC behind its driver), the inputs step through every ordered pair of distinct input states
once (twelve transitions for two inputs; single and double changes), one copy per netlist:
  delay     driver input 50 % to output 50 % (the last crossing in the window), every output that switches; a
            double change that switches no output gives no delay (its glitch is recorded)
  transition 20-80 % at the output (the last crossings)
  energy    over one cycle of input states (the Gray cycle, both directions, the larger), from the DUT's VPWR and
            the drivers' supplies together; VPB and a bare driver set (the drivers' own share) are reported beside
A twin may be a pair of kit cells (kit = [..], outputs = {our output = kit cell}); each target may name a factor
and the kit figure it applies to (limits: of = a kit cell or "sum" of the pair).
Run folders: build/run/twin/ (one per cell, netlist and corner); the kit's extraction: build/run/twin/kit/<cell>/.
The kit side runs here only, in `run` (each kit cell extracted once, measured once per bench and outputs): its
extraction and its figures in the twin reports are what xor_compare.py, `measure --kit` and `sizing` read
(kit_extraction, reported_kit), each refusing them once stale.
Exit status: 0 = reports written (targets are judged by tests/test_twins.py against tests/unmet.toml), 2 = could
not run (message on stderr).
"""
import argparse
import bisect
import itertools
import json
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
import signoff  # noqa: E402  (spec, kit, cell intent, Magic extraction: the same code path as our cells)
from worst import greatest, least  # noqa: E402  (every worst-of below: fails on no values, None or NaN)

TWINS = ROOT / "tests" / "cases" / "twins.toml"
REPORTS = BUILD / "reports" / "twin"
RUNS = BUILD / "run" / "twin"
DOC = ROOT / "docs" / "twins.md"
HV = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
TARGETS = ("sites", "delay", "transition", "energy")


class TwinError(Exception):
    """The bench could not run (missing kit, netlist, bad data): not a target result."""


# ----------------------------------------------------------------------------------------------------------------
# inputs
def kit_hvl():
    k = pathlib.Path(os.environ.get("GUARDCELL_KIT_HVL", ROOT.parent / "shared" / "kit-hvl"))
    if not (k / "gds").is_dir():
        raise TwinError(f"nokit: no kit-hvl GDS folder {k / 'gds'} (set GUARDCELL_KIT_HVL)")
    return k


def load_twins(path=TWINS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TwinError(f"no twin map {path}")
    with open(path, "rb") as f:
        t = tomllib.load(f)
    b = t.get("bench")
    if not isinstance(b, dict):
        raise TwinError(f"{path}: no [bench] table")
    for key in ("corners", "leakage_corners", "driver_wn_um", "driver_wp_um", "driver_l_um", "ramp_ns",
                "ramp_lo_pct", "ramp_hi_pct", "load_ff", "window_ns", "tstep_ps", "jobs"):
        if key not in b:
            raise TwinError(f"{path}: [bench] has no '{key}'")
    for cell, tw in (t.get("twin") or {}).items():
        for key in ("kit", "targets"):
            if key not in tw:
                raise TwinError(f"{path}: [twin.{cell}] has no '{key}'")
        bad = set(tw["targets"]) - set(TARGETS) - set(FLOP_TARGETS)
        if bad:
            raise TwinError(f"{path}: [twin.{cell}] targets: unknown {sorted(bad)} (known: "
                            f"{', '.join(TARGETS + FLOP_TARGETS[1:])})")
        if not isinstance(tw.get("pins", {}), dict):
            raise TwinError(f"{path}: [twin.{cell}] pins must be a table (our pin = kit pin)")
        kits = twin_kits(tw)
        if not kits or not all(isinstance(k, str) and k for k in kits) or len(set(kits)) != len(kits):
            raise TwinError(f"{path}: [twin.{cell}] kit: a kit cell name or a list of distinct names, "
                            f"got {tw['kit']!r}")
        outs = tw.get("outputs")
        if len(kits) > 1 and not isinstance(outs, dict):
            raise TwinError(f"{path}: [twin.{cell}] outputs: a pair of kit cells needs a table our output = kit cell")
        if outs is not None and (not isinstance(outs, dict) or set(outs.values()) != set(kits)):
            raise TwinError(f"{path}: [twin.{cell}] outputs: every value one of kit {kits}, each kit cell used, "
                            f"got {outs!r}")
        lim = tw.get("limits", {})
        if not isinstance(lim, dict):
            raise TwinError(f"{path}: [twin.{cell}] limits must be a table (target = {{ factor, of }})")
        for tg, l in lim.items():
            if tg not in tw["targets"]:
                raise TwinError(f"{path}: [twin.{cell}] limits.{tg}: not one of its targets {tw['targets']}")
            if not isinstance(l, dict) or set(l) - {"factor", "of"}:
                raise TwinError(f"{path}: [twin.{cell}] limits.{tg}: a table {{ factor = .., of = .. }}, got {l!r}")
            f = l.get("factor", 1.0)
            if isinstance(f, bool) or not isinstance(f, (int, float)) or not f > 0:
                raise TwinError(f"{path}: [twin.{cell}] limits.{tg}.factor: a positive number, got {f!r}")
            if l.get("of", kits[0]) not in kits + ["sum"]:
                raise TwinError(f"{path}: [twin.{cell}] limits.{tg}.of: one of {kits + ['sum']}, got {l['of']!r}")
        if len(kits) > 1:
            missing = [tg for tg in tw["targets"] if tg not in lim]
            if missing:
                raise TwinError(f"{path}: [twin.{cell}] limits: a pair of kit cells needs {{ factor, of }} for "
                                f"{missing}")
    return t


def twin_kits(tw):
    """The kit cells of a twin entry: kit = "cell" or kit = ["cell", ...] (a pair: one kit cell per output)."""
    k = tw["kit"]
    return [k] if isinstance(k, str) else list(k) if isinstance(k, list) else []


def limit_of(tw, target):
    """(factor, of) of a target: ours <= factor x the figure of `of` (a kit cell, or "sum" over the kit cells)."""
    l = (tw.get("limits") or {}).get(target, {})
    return float(l.get("factor", 1.0)), l.get("of", twin_kits(tw)[0])


def kit_outputs(tw, c, cell):
    """Kit cell -> our outputs it is measured on (a single kit twin: every output)."""
    outs = tw.get("outputs")
    if not outs:
        return {twin_kits(tw)[0]: list(c["outputs"])}
    if sorted(outs) != sorted(c["outputs"]):
        raise TwinError(f"{TWINS.relative_to(ROOT)}: [twin.{cell}] outputs: one kit cell per output {c['outputs']}, "
                        f"got {sorted(outs)}")
    return {k: [o for o in c["outputs"] if outs[o] == k] for k in twin_kits(tw)}


def pass_inputs(cell, c, schematic=None):
    """Inputs whose net is a source or drain of a device in the cell's schematic (they supply output charge, so
    the bench drives every input through its own driver)."""
    sch = pathlib.Path(schematic) if schematic else signoff.schematic(cell)
    text = re.sub(r"\n\+", " ", sch.read_text())
    sd = set()
    for l in text.splitlines():
        w = l.split()
        if w and w[0][:1] in "XxMm" and len(w) > 5:
            sd.update((w[1], w[3]))
    return [i for i in c["inputs"] if i in sd]


def logic_cells():
    """Folder name -> intent of every logic cell (cells/*/cell.toml with kind = logic)."""
    out = {}
    for d in sorted((ROOT / "cells").iterdir()):
        if (d / "cell.toml").is_file():
            c = signoff.load_cell(d.name)
            if c["kind"] == "logic":
                out[d.name] = c
    return out


def sites_from_lef(path, name, site_w):
    """Width in sites of MACRO name in a LEF (its SIZE over the spec's site width)."""
    text = pathlib.Path(path).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(name)}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise TwinError(f"{path}: no SIZE in MACRO {name}")
    n = float(m.group(1)) / site_w
    if abs(n - round(n)) > 1e-6:
        raise TwinError(f"{path}: {name} is {m.group(1)} um wide, not a whole number of {site_w} um sites")
    return int(round(n))


def our_sites(c, site_w):
    """From the Magic-written LEF of the drawn cell when it exists, else the intent (cell.toml width_sites)."""
    lef = BUILD / "lef" / f"{c['name']}.lef"
    if lef.is_file():
        return sites_from_lef(lef, c["name"], site_w), str(lef.relative_to(ROOT))
    return int(c["width_sites"]), "cell.toml width_sites (no drawn LEF)"


def kit_sites(kit_cell, site_w):
    lef = kit_hvl() / "lef" / f"{kit_cell}.lef"
    if not lef.is_file():
        raise TwinError(f"nokit: no kit LEF {lef}")
    return sites_from_lef(lef, kit_cell, site_w)


# ----------------------------------------------------------------------------------------------------------------
# netlists
def kit_netlist(kit_cell):
    """The kit cell's GDS extracted with Magic exactly as our cells are (signoff.extract: flow/magic/ext.tcl,
    GC_MODE rc, run-time magicrc copy) into build/run/twin/kit/<cell>/. Magic's sky130A tech has one capacitance
    table, so one extraction serves every rc name, as for ours. The GDS is flat (one cell): a plain `gds read`."""
    gds = kit_hvl() / "gds" / f"{kit_cell}.gds"
    if not gds.is_file():
        raise TwinError(f"nokit: no kit GDS {gds}")
    run = RUNS / "kit" / kit_cell
    out = run / f"{kit_cell}.rc.spice"
    stamp = run / "source"
    key = kit_source_key(gds)
    if out.is_file() and stamp.is_file() and stamp.read_text() == key:
        return out
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    try:
        signoff.extract(run, gds, kit_cell, "rc", out, "magic_ext.log")
    except signoff.StepError as e:
        raise TwinError(str(e))
    check_hv(out)
    stamp.write_text(key)
    return out


def kit_source_key(gds):
    """What a kit extraction was made from: the GDS and flow/magic/ext.tcl (their modification times)."""
    return f"{gds} {gds.stat().st_mtime_ns} {(ROOT / 'flow' / 'magic' / 'ext.tcl').stat().st_mtime_ns}\n"


def kit_extraction(kit_cell):
    """The kit cell's extraction as `twins.py run` left it (kit_netlist is its one writer): the netlist, or
    TwinError naming the file when it is missing or older than the kit's GDS or flow/magic/ext.tcl."""
    gds = kit_hvl() / "gds" / f"{kit_cell}.gds"
    if not gds.is_file():
        raise TwinError(f"nokit: no kit GDS {gds}")
    run = RUNS / "kit" / kit_cell
    out, stamp = run / f"{kit_cell}.rc.spice", run / "source"
    if not out.is_file() or not stamp.is_file():
        raise TwinError(f"no kit extraction {rel(out)}: run `make twins` first")
    if stamp.read_text() != kit_source_key(gds):
        raise TwinError(f"{rel(out)} is older than {gds} or flow/magic/ext.tcl: run `make twins` first")
    return out


def rel(p):
    p = pathlib.Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def check_hv(net):
    """Magic must have seen the thick-oxide devices (mvnfet/mvpfet -> *_g5v0d10v5), with w, l and diffusion."""
    text = pathlib.Path(net).read_text()
    devs = [l for l in text.splitlines() if l[:1] in "Xx" and "sky130_fd_pr__" in l]
    kinds = {next(t for t in l.split() if t.startswith("sky130_fd_pr__")) for l in devs}
    if not devs or not kinds <= set(HV):
        raise TwinError(f"{net}: expected only {' / '.join(HV)}, found {sorted(kinds) or 'no devices'}")
    if not all(re.search(r"\bw=", l) and re.search(r"\bad=", l) for l in devs):
        raise TwinError(f"{net}: a device without w= or ad= (not a parasitic extraction)")
    return len(devs)


def our_netlist(c, rc):
    p = BUILD / "ext" / rc / f"{c['name']}.spice"
    return p if p.is_file() else None


def ports_of(net, subckt):
    ports = signoff.subckt_ports(pathlib.Path(net).read_text(), subckt)
    if ports is None:
        raise TwinError(f"{net}: no .subckt {subckt}")
    return ports


def cdl_to_spice(cdl, out):
    """The kit's CDL (M cards, bare model names) as X cards of the kit's device subcircuits with w/l only: the
    kit's cell at schematic level, for the sizing hint (the same level as our schematic variants)."""
    text = re.sub(r"\n\+", " ", pathlib.Path(cdl).read_text())
    lines = []
    for l in text.splitlines():
        w = l.split()
        if not w or l.startswith("*"):
            continue
        if w[0][:1] in "Mm":
            model = w[5] if w[5].startswith("sky130_fd_pr__") else f"sky130_fd_pr__{w[5]}"
            kv = dict(t.split("=", 1) for t in w[6:] if "=" in t)
            lines.append(f"X{w[0]} {' '.join(w[1:5])} {model} w={kv['w']} l={kv['l']}")
        elif w[0].lower() in (".subckt", ".ends"):
            lines.append(" ".join(w))
    pathlib.Path(out).write_text("* from the kit's CDL, M cards as X cards (w, l only)\n" + "\n".join(lines) + "\n")
    return pathlib.Path(out)


# ----------------------------------------------------------------------------------------------------------------
# bench
def corner(spec, name):
    cv = spec["corners"].get(name)
    if cv is None:
        raise TwinError(f"{signoff.spec_path()}: no [corners.{name}] (named in {TWINS.relative_to(ROOT)})")
    return cv


def models():
    k, _ = signoff.kit()
    lib = k / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise TwinError(f"nokit: no SPICE models {lib}")
    return lib


def cases(function, inputs):
    """(pin, side state, output level with the pin high) for every pin and every state of the other pins under
    which the pin toggles the output."""
    fn = fullrail.compile_function(function, inputs)
    out = []
    for pin in inputs:
        others = [i for i in inputs if i != pin]
        for combo in itertools.product([0, 1], repeat=len(others)):
            side = dict(zip(others, combo))
            hi, lo = fn({**side, pin: True}), fn({**side, pin: False})
            if hi != lo:
                out.append((pin, side, bool(hi)))
    return out


def conn(ports, mapping, where):
    """Connect the subckt's ports by name; a port that is neither a power pin nor a pin of the cell stops the run."""
    missing = [p for p in ports if p not in mapping]
    if missing:
        raise TwinError(f"{where}: port(s) {' '.join(missing)} neither a power pin nor a (mapped) pin of the cell")
    return " ".join(mapping[p] for p in ports)


def run_ngspice(run, name, text, tags):
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{name}.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run / f"{name}.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    # ngspice may exit 0 on errors: read its output too
    errs = [l for l in (p.stdout + p.stderr).splitlines()
            if re.search(r"error|singular|aborted|timestep too small|no convergence", l, re.I)
            and "warning" not in l.lower()]
    fails = [l for l in p.stdout.splitlines() if "failed" in l.lower()]
    missing = [t for t in tags if t not in vals]
    if p.returncode != 0 or errs or fails or missing:
        raise TwinError(f"ngspice on {deck}: exit {p.returncode}; {'; '.join((errs + fails)[:4])}"
                        f"{'; missing ' + ' '.join(missing[:6]) if missing else ''} (log {run / (name + '.log')})")
    return vals


class Dut:
    """One netlist under the bench: its subckt, our pin names mapped to its ports, the cell's function."""

    def __init__(self, net, subckt, c, pins=None, outputs=None):
        self.net = pathlib.Path(net).resolve()
        if not self.net.is_file():
            raise TwinError(f"no netlist {self.net}")
        self.subckt = subckt
        self.name = c.get("name", subckt)
        # the outputs this netlist has (a kit cell of a pair gives some of ours), each with its function
        self.functions = {o: c["functions"][o] for o in (outputs or c["outputs"])}
        self.inputs, self.outputs = c["inputs"], list(self.functions)
        self.function = self.functions[self.outputs[0]]
        self.pins = {p: (pins or {}).get(p, p) for p in self.inputs + self.outputs}
        self.ports = ports_of(self.net, subckt)

    def mapping(self, nodes, vp, vb):
        m = {"VGND": "0", "VNB": "0", "VPWR": vp, "VPB": vb}
        m.update({self.pins[p]: n for p, n in nodes.items()})
        return m


def timing_deck(dut, cv, b, title):
    """Every case of one netlist at one corner in one transient: one DUT copy per (pin, side state), each with its
    own driver, supplies and load (the copies share only ideal sources, so they do not disturb each other)."""
    if len(dut.outputs) != 1:
        raise TwinError(f"{dut.name}: the side-pins-at-DC bench measures one output, the cell has {dut.outputs} "
                        "(a cell with pass inputs uses the sequence bench)")
    vdd, h = cv["vdd_v"], cv["vdd_v"] / 2
    full = b["ramp_ns"] * 100.0 / (b["ramp_hi_pct"] - b["ramp_lo_pct"])   # 0-100 % time of the driver's input edge
    w = b["window_ns"]
    t1, t2 = 0.2, 0.2 + w
    tend = t2 + w
    y = dut.outputs[0]
    lines = [f"* twin bench {title}: {dut.subckt} at {cv['process']} {cv['temperature_c']} C {vdd} V",
             "* written by flow/twins.py: driver inverter, DUT, load; one copy per (pin, side state)",
             f'.lib "{models()}" {cv["process"]}', f'.include "{dut.net}"', f".temp {cv['temperature_c']}",
             f"VHI hi 0 {vdd}"]
    meas, info = [], []
    for k, (pin, side, y_hi) in enumerate(cases(dut.function, dut.inputs)):
        nodes = {i: (f"d{k}" if i == pin else ("hi" if side[i] else "0")) for i in dut.inputs}
        nodes[y] = f"y{k}"
        lines += [f"VA{k} a{k} 0 PWL(0 0 {t1}n 0 {t1 + full:.6f}n {vdd} {t2}n {vdd} {t2 + full:.6f}n 0)",
                  f"VD{k} vd{k} 0 {vdd}",
                  f"XDN{k} d{k} a{k} 0 0 {HV[0]} w={b['driver_wn_um']} l={b['driver_l_um']}",
                  f"XDP{k} d{k} a{k} vd{k} vd{k} {HV[1]} w={b['driver_wp_um']} l={b['driver_l_um']}",
                  f"VP{k} vp{k} 0 {vdd}", f"VB{k} vb{k} 0 {vdd}",
                  f"XDUT{k} {conn(dut.ports, dut.mapping(nodes, f'vp{k}', f'vb{k}'), dut.net)} {dut.subckt}",
                  f"CL{k} y{k} 0 {b['load_ff']}f"]
        # the driver's input rises first, so the DUT pin falls first and the output's first edge follows
        e1 = "fall" if y_hi else "rise"
        e2 = "rise" if e1 == "fall" else "fall"
        meas += [f"meas tran t{k}a trig v(a{k}) val={h} rise=1 targ v(y{k}) val={h} {e1}=1",
                 f"meas tran t{k}b trig v(a{k}) val={h} fall=1 targ v(y{k}) val={h} {e2}=1",
                 f"meas tran p{k}a trig v(d{k}) val={h} fall=1 targ v(y{k}) val={h} {e1}=1",
                 f"meas tran p{k}b trig v(d{k}) val={h} rise=1 targ v(y{k}) val={h} {e2}=1",
                 f"meas tran q{k}p integ i(vp{k}) from=0 to={tend}n",
                 f"meas tran q{k}b integ i(vb{k}) from=0 to={tend}n",
                 f"meas tran q{k}d integ i(vd{k}) from=0 to={tend}n",
                 f"meas tran v{k}m find v(y{k}) at={t2 - 0.01}n",
                 f"meas tran v{k}e find v(y{k}) at={tend - 0.01}n"]
        info.append({"k": k, "pin": pin, "side": side, "edges": (e1, e2)})
    lines += [".control", "set num_threads=1", "set noaskquit",
              f"tran {b['tstep_ps']}p {tend}n 0 {b['tstep_ps']}p"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", info, [m.split()[2].lower() for m in meas]


def measure_timing(dut, spec, b, run, title):
    """{corner: {"cases": [...], "worst_delay_ns", "worst_edge", "worst_pin", "worst_side", "energy_pj"}}."""
    out = {}
    for cname in b["corners"]:
        cv = corner(spec, cname)
        text, info, tags = timing_deck(dut, cv, b, title)
        vals = run_ngspice(run / cname, "timing", text, tags)
        vdd = cv["vdd_v"]
        rows = []
        for c in info:
            k = c["k"]
            e1, e2 = c["edges"]
            # the output must reach its rail before the next edge: a half-swing case is no measurement
            for lvl, edge in ((vals[f"v{k}m"], e1), (vals[f"v{k}e"], e2)):
                if fullrail.deviation(lvl, vdd, edge == "rise") > 0.05:
                    raise TwinError(f"{title} {cname}: pin {c['pin']} side {c['side']}: output at {lvl:.3f} V after "
                                    f"its {edge} edge, not at the rail (window_ns too short?)")
            rows.append({"pin": c["pin"], "side": c["side"],
                         f"{e1}_ns": vals[f"t{k}a"] * 1e9, f"{e2}_ns": vals[f"t{k}b"] * 1e9,
                         f"pin_{e1}_ns": vals[f"p{k}a"] * 1e9, f"pin_{e2}_ns": vals[f"p{k}b"] * 1e9,
                         "energy_pj": -vals[f"q{k}p"] * vdd * 1e12,
                         "energy_vpb_pj": -vals[f"q{k}b"] * vdd * 1e12,
                         "energy_driver_pj": -vals[f"q{k}d"] * vdd * 1e12})
        out[cname] = dict(timing_worst(rows), cases=rows)
    return out


def timing_worst(rows):
    """The side-pins-at-DC bench's figures from its cases: the worst path delay (the largest over pins, side states
    and both output edges, with where it sits) and the energy (the largest over pins and side states)."""
    d, r, e = greatest(((r[f"{e}_ns"], r, e) for r in rows for e in ("rise", "fall")), key=lambda x: x[0],
                       what="twin bench: worst delay")
    return {"worst_delay_ns": d, "worst_edge": e, "worst_pin": r["pin"], "worst_side": r["side"],
            "energy_pj": greatest((r["energy_pj"] for r in rows), what="twin bench: energy")}


def measure_leakage(dut, spec, b, gmin, run):
    """{corner: {state: nW}} with state = the inputs' levels in cell.toml order: one DUT copy per state, one
    operating point per corner."""
    states = list(itertools.product([0, 1], repeat=len(dut.inputs)))
    out = {}
    for cname in b["leakage_corners"]:
        cv = corner(spec, cname)
        vdd = cv["vdd_v"]
        lines = [f"* twin leakage {dut.subckt} at {cname}", f'.lib "{models()}" {cv["process"]}',
                 f'.include "{dut.net}"', f".temp {cv['temperature_c']}", f".option gmin={gmin}"]
        lets = []
        for s, st in enumerate(states):
            srcs = [(f"VP{s}", f"vp{s}", vdd), (f"VB{s}", f"vb{s}", vdd)]
            nodes = {}
            for i, v in zip(dut.inputs, st):
                nodes[i] = f"i{s}_{i.lower()}"
                srcs.append((f"VI{s}_{i.lower()}", nodes[i], vdd if v else 0))
            nodes.update({o: f"y{s}" if j == 0 else f"y{s}_{o.lower()}" for j, o in enumerate(dut.outputs)})
            lines += [f"{n} {node} 0 {v}" for n, node, v in srcs]
            lines.append(f"XDUT{s} {conn(dut.ports, dut.mapping(nodes, f'vp{s}', f'vb{s}'), dut.net)} {dut.subckt}")
            # a source's branch current flows into its + node: the power it delivers is -V*I
            lets.append(f"let lk{s} = -(" + " + ".join(f"v({node})*{n.lower()}#branch" for n, node, _ in srcs) + ")")
        ctl = [".control", "set num_threads=1", "set noaskquit", "op"] + lets + \
              [f"print lk{s}" for s in range(len(states))] + ["quit", ".endc", ".end"]
        vals = run_ngspice(run / f"leak_{cname}", "leak", "\n".join(lines + ctl) + "\n",
                           [f"lk{s}" for s in range(len(states))])
        out[cname] = {"".join(map(str, st)): vals[f"lk{s}"] * 1e9 for s, st in enumerate(states)}
    return out


# ----------------------------------------------------------------------------------------------------------------
# the sequence bench (cells with pass inputs and their twins)
def state_str(st):
    return "".join(map(str, st))


def state_walk(n):
    """Input states (tuples in cell.toml input order) from all-0 through every ordered pair of distinct states
    exactly once and back to all-0: an Euler circuit of the complete directed graph on the 2^n states (Hierholzer,
    neighbours in counting order, so the walk is fixed)."""
    states = list(itertools.product([0, 1], repeat=n))
    left = {s: [t for t in states if t != s] for s in states}
    stack, walk = [states[0]], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def gray_cycles(n):
    """The two directions of the Gray cycle over n inputs: every state once, one input changing per step, each input
    rising and falling; as lists of (from, to) state pairs."""
    g = [tuple((k ^ (k >> 1)) >> (n - 1 - i) & 1 for i in range(n)) for k in range(2 ** n)]
    fwd = list(zip(g, g[1:] + g[:1]))
    rev = [(b, a) for a, b in reversed(fwd)]
    return {"fwd": fwd, "rev": rev}


def driver_lines(tag, node_out, node_in, supply, b):
    """The bench's driver inverter: two devices from the bench table, or a library cell (driver_cell = {net,
    subckt, input, output}: the 1.8 V rows of the comparison drive through the hd library's own inverter)."""
    cell = b.get("driver_cell")
    if cell:
        m = {"VGND": "0", "VNB": "0", "VPWR": supply, "VPB": supply, cell["input"]: node_in, cell["output"]: node_out}
        return [f"X{tag} {conn(ports_of(cell['net'], cell['subckt']), m, cell['net'])} {cell['subckt']}"]
    n = b.get("driver_nfet", HV[0])
    pf = b.get("driver_pfet", HV[1])
    return [f"XN{tag} {node_out} {node_in} 0 0 {n} w={b['driver_wn_um']} l={b['driver_l_um']}",
            f"XP{tag} {node_out} {node_in} {supply} {supply} {pf} w={b['driver_wp_um']} l={b['driver_l_um']}"]


def sequence_deck(duts, cv, b, title, data):
    """One transient of the walk: one driver per input (its input a PWL that is the complement of the pin's state,
    its own supply), shared by the DUTs of `duts` (each with its own VPWR, VPB and load on every output), and a bare
    driver set (same inputs, no load) whose energy is the drivers' own share."""
    vdd = cv["vdd_v"]
    full = b["ramp_ns"] * 100.0 / (b["ramp_hi_pct"] - b["ramp_lo_pct"])   # 0-100 % time of the driver's input edge
    w, t0 = b["window_ns"], 0.2
    inputs = duts[0].inputs
    walk = state_walk(len(inputs))
    tend = t0 + (len(walk) - 1) * w
    lines = [f"* twin sequence bench {title} at {cv['process']} {cv['temperature_c']} C {vdd} V",
             "* written by flow/twins.py: every input through its own driver; the walk " +
             " ".join(state_str(st) for st in walk),
             f'.lib "{models()}" {cv["process"]}']
    nets = [str(d.net) for d in duts] + ([str(b["driver_cell"]["net"])] if b.get("driver_cell") else [])
    lines += [f'.include "{n}"' for n in dict.fromkeys(nets)]
    lines.append(f".temp {cv['temperature_c']}")
    vecs = []
    for i, pin in enumerate(inputs):
        p = pin.lower()
        lvl = lambda st: 0.0 if st[i] else vdd        # the driver inverts: its input is the complement
        pts = [(0.0, lvl(walk[0]))]
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                te = t0 + (k - 1) * w
                pts += [(te, lvl(walk[k - 1])), (te + full, lvl(walk[k]))]
        lines.append(f"VA_{p} a_{p} 0 PWL(" + " ".join(f"{t:.6f}n {v}" for t, v in pts) + ")")
        lines += [f"VD_{p} vd_{p} 0 {vdd}", *driver_lines(f"D_{p}", f"d_{p}", f"a_{p}", f"vd_{p}", b),
                  f"VS_{p} vs_{p} 0 {vdd}", *driver_lines(f"S_{p}", f"s_{p}", f"a_{p}", f"vs_{p}", b)]
        vecs += [f"v(d_{p})", f"vd_{p}#branch", f"vs_{p}#branch"]
    for j, dut in enumerate(duts):
        nodes = {i: f"d_{i.lower()}" for i in inputs}
        nodes.update({o: f"o{j}_{o.lower()}" for o in dut.outputs})
        lines += [f"VP{j} vp{j} 0 {vdd}", f"VB{j} vb{j} 0 {vdd}",
                  f"XDUT{j} {conn(dut.ports, dut.mapping(nodes, f'vp{j}', f'vb{j}'), dut.net)} {dut.subckt}"]
        lines += [f"CL{j}_{o.lower()} o{j}_{o.lower()} 0 {b['load_ff']}f" for o in dut.outputs]
        vecs += [f"vp{j}#branch", f"vb{j}#branch"] + [f"v(o{j}_{o.lower()})" for o in dut.outputs]
    lines += [".control", "set num_threads=1", "set noaskquit", "option numdgt=8",
              f"tran {b['tstep_ps']}p {tend:.6f}n 0 {b['tstep_ps']}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", walk, t0, full, vecs


def read_wrdata(path, vecs):
    rows = pathlib.Path(path).read_text().split("\n")
    head = rows[0].split()
    if [h.lower() for h in head[1:]] != [v.lower() for v in vecs]:
        raise TwinError(f"{path}: columns {head[1:]}, expected {vecs}")
    cols = [[] for _ in head]
    for r in rows[1:]:
        w = r.split()
        if len(w) == len(head):
            for c, x in zip(cols, w):
                c.append(float(x))
    return cols[0], dict(zip(vecs, cols[1:]))


def at(t, v, x):
    i = max(1, min(bisect.bisect_left(t, x), len(t) - 1))
    t1, t2 = t[i - 1], t[i]
    return v[i] if t2 == t1 else v[i - 1] + (v[i] - v[i - 1]) * (x - t1) / (t2 - t1)


def crossings(t, v, lvl, ta, tb):
    """Crossings of level lvl in (ta, tb): [(time, +1 rising / -1 falling)], linear between samples."""
    out = []
    i0, i1 = bisect.bisect_left(t, ta), bisect.bisect_right(t, tb)
    for i in range(max(i0, 1), min(i1, len(t))):
        a, c = v[i - 1] - lvl, v[i] - lvl
        if (a < 0) != (c < 0) and a != c:
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - c), 1 if c > a else -1))
    return out


def integral(t, v, ta, tb):
    """Trapezoid integral of v over [ta, tb] on the solver's points (interpolated at both ends)."""
    i0, i1 = bisect.bisect_right(t, ta), bisect.bisect_left(t, tb)
    xs = [ta] + t[i0:i1] + [tb]
    ys = [at(t, v, ta)] + v[i0:i1] + [at(t, v, tb)]
    return sum((xs[k] - xs[k - 1]) * (ys[k] + ys[k - 1]) / 2 for k in range(1, len(xs)))


def measure_sequence(duts, spec, b, run, title):
    """{corner: {...}} for each DUT of `duts` (measured in one transient, sharing the drivers): per window (one input
    transition) and output the delay, transition or glitch; energy per window from VPWR, VPB, the drivers and the
    bare drivers; the worst figures and the energy of one input cycle. Returns a list, one entry per DUT."""
    outs = [dict() for _ in duts]
    lo, hi = b["ramp_lo_pct"] / 100.0, b["ramp_hi_pct"] / 100.0
    for cname in b["corners"]:
        cv = corner(spec, cname)
        vdd = cv["vdd_v"]
        d = run / cname
        d.mkdir(parents=True, exist_ok=True)
        text, walk, t0, full, vecs = sequence_deck(duts, cv, b, title, "seq.txt")
        (d / "seq.txt").unlink(missing_ok=True)
        run_ngspice(d, "sequence", text, [])
        if not (d / "seq.txt").is_file():
            raise TwinError(f"ngspice on {d / 'sequence.sp'}: no waveform seq.txt (log {d / 'sequence.log'})")
        t, V = read_wrdata(d / "seq.txt", vecs)
        t = [x * 1e9 for x in t]                          # ns
        w = b["window_ns"]
        pins = [i.lower() for i in duts[0].inputs]
        for j, dut in enumerate(duts):
            fns = {o: fullrail.compile_function(f, dut.inputs) for o, f in dut.functions.items()}
            wins = []
            for k in range(1, len(walk)):
                s0, s1 = walk[k - 1], walk[k]
                ta, tb = t0 + (k - 1) * w, t0 + k * w
                t_in = ta + full / 2                      # the switching drivers' input 50 % (linear ramp)
                moved = [p for p, x, y in zip(pins, s0, s1) if x != y]
                last = {p: crossings(t, V[f"v(d_{p})"], vdd / 2, ta, tb)[-1:] for p in moved}
                if not all(last.values()):
                    raise TwinError(f"{title} {cname}: pin(s) {' '.join(p.upper() for p, c in last.items() if not c)} "
                                    f"do not cross VDD/2 in {state_str(s0)} -> {state_str(s1)}")
                # the DUT pins' own 50 % crossing: the later of the pins that move
                t_pin = greatest((c[0][0] for c in last.values()), what="twin bench: DUT pin crossing")
                q = {"vpwr": -integral(t, V[f"vp{j}#branch"], ta, tb), "vpb": -integral(t, V[f"vb{j}#branch"], ta, tb),
                     "drivers": -sum(integral(t, V[f"vd_{p}#branch"], ta, tb) for p in pins),
                     "bare_drivers": -sum(integral(t, V[f"vs_{p}#branch"], ta, tb) for p in pins)}
                pin_tr = []
                for p in moved:                           # the DUT pin's own edge (the driver's output), 20-80 %
                    v = V[f"v(d_{p})"]
                    up = s1[pins.index(p)] > s0[pins.index(p)]
                    c_late = crossings(t, v, vdd * (hi if up else lo), ta, tb)
                    c_early = crossings(t, v, vdd * (lo if up else hi), ta, c_late[-1][0]) if c_late else []
                    if c_early:
                        pin_tr.append(c_late[-1][0] - c_early[-1][0])
                win = {"from": state_str(s0), "to": state_str(s1), "pins": " ".join(p.upper() for p in moved),
                       "pin_transition_ns": greatest(pin_tr, what="twin bench: pin transition") if pin_tr else None,
                       "energy_pj": {k2: v * vdd * 1e3 for k2, v in q.items()}, "outputs": {}}   # A*ns*V = 1e3 pJ
                for o in dut.outputs:
                    y = V[f"v(o{j}_{o.lower()})"]
                    was, now = bool(fns[o](dict(zip(dut.inputs, s0)))), bool(fns[o](dict(zip(dut.inputs, s1))))
                    end = at(t, y, tb - 0.01)
                    if fullrail.deviation(end, vdd, now) > 0.05:
                        raise TwinError(f"{title} {cname}: output {o} at {end:.3f} V at the end of {state_str(s0)} -> "
                                        f"{state_str(s1)}, not at its rail (window_ns too short?)")
                    if was == now:
                        peak = greatest((abs(x - (vdd if now else 0.0))
                                         for x in y[bisect.bisect_left(t, ta):bisect.bisect_left(t, tb)]),
                                        what=f"twin bench: glitch of {o} in {state_str(s0)} -> {state_str(s1)}")
                        win["outputs"][o] = {"glitch_v": peak}
                        continue
                    edge, sgn = ("rise", 1) if now else ("fall", -1)
                    c50 = [c for c, s_ in crossings(t, y, vdd / 2, ta, tb) if s_ == sgn]
                    late = hi if now else lo                 # the level the edge reaches last
                    early = lo if now else hi
                    c_late = [c for c, s_ in crossings(t, y, vdd * late, ta, tb) if s_ == sgn]
                    if not c50 or not c_late:
                        raise TwinError(f"{title} {cname}: output {o} does not {edge} in {state_str(s0)} -> "
                                        f"{state_str(s1)}")
                    c_early = [c for c, s_ in crossings(t, y, vdd * early, ta, c_late[-1]) if s_ == sgn]
                    win["outputs"][o] = {"edge": edge, "delay_ns": c50[-1] - t_in, "pin_delay_ns": c50[-1] - t_pin,
                                         "transition_ns": c_late[-1] - c_early[-1]}
                wins.append(win)
            by = {(r["from"], r["to"]): r for r in wins}
            cyc = {}
            for dname, cycle in gray_cycles(len(dut.inputs)).items():
                e = {k2: sum(by[(state_str(a), state_str(c))]["energy_pj"][k2] for a, c in cycle)
                     for k2 in ("vpwr", "vpb", "drivers", "bare_drivers")}
                cyc[dname] = {"states": " ".join(state_str(a) for a, _ in cycle) + " " + state_str(cycle[0][0]),
                              **{f"{k2}_pj": v for k2, v in e.items()}, "energy_pj": e["vpwr"] + e["drivers"]}
            outs[j][cname] = sequence_worst(wins, cyc)
    return outs


def sequence_worst(wins, cyc):
    """The sequence bench's figures of one DUT at one corner from its windows and Gray cycles: the worst delay and
    the worst transition (the largest over every output that switches, with where each sits), the energy of the
    cycle direction that draws more, and the largest glitch (None when no window keeps an output)."""
    arcs = [(r["outputs"][o], r, o) for r in wins for o in r["outputs"] if "delay_ns" in r["outputs"][o]]
    dw, rw, ow = greatest(arcs, key=lambda a: a[0]["delay_ns"], what="sequence bench: worst delay")
    tw_, rt, ot = greatest(arcs, key=lambda a: a[0]["transition_ns"], what="sequence bench: worst transition")
    worst_cyc = greatest(cyc.values(), key=lambda x: x["energy_pj"], what="sequence bench: cycle energy")
    glitches = [r["outputs"][o]["glitch_v"] for r in wins for o in r["outputs"] if "glitch_v" in r["outputs"][o]]
    return {
        "worst_delay_ns": dw["delay_ns"], "worst_edge": dw["edge"], "worst_pin": rw["pins"],
        "worst_side": f"{rw['from']}->{rw['to']}", "worst_output": ow,
        "worst_transition_ns": tw_["transition_ns"], "worst_transition_at": f"{ot} {tw_['edge']} "
                                                                          f"{rt['from']}->{rt['to']}",
        "energy_pj": worst_cyc["energy_pj"], "energy_counts": "VPWR + input drivers, one Gray cycle",
        "energy_vpwr_pj": worst_cyc["vpwr_pj"], "energy_driver_pj": worst_cyc["drivers_pj"],
        "energy_vpb_pj": worst_cyc["vpb_pj"], "energy_bare_drivers_pj": worst_cyc["bare_drivers_pj"],
        "cycles": cyc, "glitch_v": greatest(glitches, what="sequence bench: glitch") if glitches else None,
        "windows": wins}


def measure_all(dut_by_corner, spec, b, run, title, leakage=True, sequence=False):
    """Timing and energy at the bench's corners (each with its own netlist: ours differ by rc), leakage at the
    leakage corners. sequence: the sequence bench (every input through its driver) instead of side pins at DC."""
    timing = {}
    for cname in b["corners"]:
        sub = dict(b, corners=[cname])
        if sequence:
            timing.update(measure_sequence([dut_by_corner[cname]], spec, sub, run, title)[0])
        else:
            timing.update(measure_timing(dut_by_corner[cname], spec, sub, run, title))
    leak = {}
    if leakage:
        gmin = spec["characterisation"]["leakage_gmin"]
        for cname in b["leakage_corners"]:
            sub = dict(b, leakage_corners=[cname])
            leak.update(measure_leakage(dut_by_corner[cname], spec, sub, gmin, run))
    return {"timing": timing, "leakage_nw": leak}


# ----------------------------------------------------------------------------------------------------------------
# the flop bench (sequential cells, kind = "sequential", and their kit twins): CLK->Q and the constraints by the one
# criterion of the shared definitions (docs/twins.md states it), with decks and searches of its own (not gc-char's)
FLOP_TARGETS = ("sites", "clk_q", "setup_clk_q")
FLOP_SEARCHES = ("setup", "hold", "recovery", "removal", "mpw_high", "mpw_low", "mpw_reset_low")


def trimmed_models(process):
    """The corner's section (.lib <process>) of the kit's combined model library cut to what the bench's devices
    need: the section's .param lines, its parameter files and models_global included, and the two thick-oxide FET
    subcircuits copied from continuous/models_fet.spice (the other model files of the section define other devices
    only). Loads in a fraction of the full library's time; written to build/run/twin/models/<process>.spice."""
    lib = models()
    text = lib.read_text().splitlines()
    try:
        a = next(i for i, l in enumerate(text) if l.split()[:2] == [".lib", process])
        b = next(i for i in range(a + 1, len(text)) if text[i].split()[:1] == [".endl"])
    except StopIteration:
        raise TwinError(f"nokit: no section .lib {process} in {lib}") from None
    out = [f"* section .lib {process} of {lib}, cut by flow/twins.py to the thick-oxide FETs (run-time copy)"]
    fets = None
    for l in text[a + 1:b]:
        w = l.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() in (".param", ".option"):
            out.append(l)
        elif w[0].lower() == ".include":
            inc = (lib.parent / w[1].strip('"')).resolve()
            if inc.name.startswith("parameters_") or inc.name == "models_global.spice":
                out.append(f'.include "{inc}"')
            elif inc.name == "models_fet.spice":
                fets = inc
    if fets is None or not fets.is_file():
        raise TwinError(f"nokit: section .lib {process} of {lib} includes no continuous/models_fet.spice")
    src = fets.read_text().splitlines()
    for dev in HV:
        try:
            s = next(i for i, l in enumerate(src) if l.split()[:2] == [".subckt", dev])
            e = next(i for i in range(s + 1, len(src)) if src[i].split()[:1] == [".ends"])
        except StopIteration:
            raise TwinError(f"nokit: no .subckt {dev} in {fets}") from None
        out += src[s:e + 1]
    d = RUNS / "models"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{process}.spice"
    body = "\n".join(out) + "\n"
    if not p.is_file() or p.read_text() != body:
        tmp = p.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(body)
        tmp.replace(p)
    return p


def seq_cells():
    """Folder name -> intent of every sequential cell (cells/*/cell.toml with kind = sequential)."""
    out = {}
    for d in sorted((ROOT / "cells").iterdir()):
        if (d / "cell.toml").is_file():
            c = signoff.load_cell(d.name)
            if c["kind"] == "sequential":
                out[d.name] = c
    return out


def flop_roles(cell, c):
    """The [ff] table's pins and levels (fullrail.ff_intent): the bench needs a clock, a data pin and a clear."""
    try:
        f = fullrail.ff_intent(c.get("ff"), c["inputs"], f"cells/{cell}/cell.toml")
    except ValueError as e:
        raise TwinError(str(e)) from None
    if not f["reset"] or len(c["outputs"]) != 1:
        raise TwinError(f"cells/{cell}/cell.toml: the flop bench needs a clear in [ff] and one output")
    return f


def flop_conditions(spec, t):
    """The flop bench's edges and load from twins.toml [flop] and the spec: the CLK (and D, RESET_B) 20-80 %
    transition = the spec's input_transition_ns value nearest clk_transition_near_ns; the pulses of the pulse-width
    searches at the middle of the constraint template (the first, middle and last input_transition_ns: the middle
    one); the load = the middle of output_load_pf_drive1."""
    fl = t.get("flop")
    if not isinstance(fl, dict):
        raise TwinError(f"{rel(TWINS)}: no [flop] table")
    for key in ("clk_transition_near_ns", "margin_ns", "high_ns", "window_ns", "tstep_ps", "slower", "rail_frac",
                "resolution_ps", "max_transients", "searches"):
        if key not in fl:
            raise TwinError(f"{rel(TWINS)}: [flop] has no '{key}'")
    bad = set(fl["searches"]) - set(FLOP_SEARCHES)
    if bad:
        raise TwinError(f"{rel(TWINS)}: [flop] searches: unknown {sorted(bad)} (known: {', '.join(FLOP_SEARCHES)})")
    tr = spec["liberty"]["tables"]["input_transition_ns"]
    loads = spec["liberty"]["tables"]["output_load_pf_drive1"]
    near = least(tr, key=lambda x: (abs(x - fl["clk_transition_near_ns"]), x),
                 what=f"{signoff.spec_path()}: [liberty.tables] input_transition_ns")
    return dict(fl, transition_ns=near, pulse_transition_ns=tr[len(tr) // 2], load_pf=loads[len(loads) // 2])


def pwl(points, vdd):
    """PWL text of [(t ns, level 0/1)] points (times must not decrease)."""
    return "PWL(" + " ".join(f"{t:.6f}n {vdd if v else 0.0}" for t, v in points) + ")"


def edges(start, events, tr):
    """A pin's waveform: [(50 % time, new level)] events after `start` level, each a linear ramp whose 20-80 % time
    is tr (0-100 % = tr / 0.6) centred on its 50 % time; a pulse narrower than a full ramp is a triangle that still
    crosses 50 % at both of its times. Returns [(t, level fraction)]."""
    full = tr / 0.6
    pts, lvl = [(0.0, start)], start
    ev = list(events)
    if any(b[0] < a[0] for a, b in zip(ev, ev[1:])):
        raise TwinError(f"flop bench: events out of order {ev}")
    k = 0
    while k < len(ev):
        t, v = ev[k]
        if v == lvl:
            k += 1
            continue
        a, b = t - full / 2, t + full / 2
        if k + 1 < len(ev) and ev[k + 1][1] == lvl and ev[k + 1][0] - t < full:
            # a pulse narrower than a full ramp: a triangle through both 50 % times
            t2 = ev[k + 1][0]
            top = (t2 - t + full) / (2 * full)
            pts += [(a, lvl), ((a + t2 + full / 2) / 2, lvl + (v - lvl) * top), (t2 + full / 2, lvl)]
            k += 2
            continue
        pts += [(a, lvl), (b, v)]
        lvl = v
        k += 1
    return pts


def flop_scenario(kind, x, f, fc, v=1, clk_level=0):
    """Input waveforms of one trial: {pin: [(t, level fraction)]}, the related edge's 50 % time, the expected final
    value of Q, and how Q is judged ("switch": reaches the final value after the related edge; "stay": never leaves
    it). x is the searched separation (ns; positive = constrained edge before the related edge for setup and
    recovery, after it for hold and removal; the pulse width for the pulse searches). v: the captured value (1 =
    Q rises). Level fractions are of the pin's own sense: the [ff] roles' on-levels map them to pin levels."""
    m, hi, tr = fc["margin_ns"], fc["high_ns"], fc["transition_ns"]
    t1 = 1.0 + m             # first clock edge: captures !v (Q starts at !v)
    t2 = t1 + hi + m + m     # the related edge
    clk = [(t1, 1), (t1 + hi, 0), (t2, 1), (t2 + hi, 0)]
    data = [(t1 + hi + m / 2, v)]
    reset = [(0.5, 0)]       # clear true from the start, released before the first edge
    d0, clk0, r0 = 1 - v, 0, 1
    judge, ref_pin, ptr = "switch", "clock", tr
    if kind in ("clk_q", "setup"):
        data = [(t2 - x, v)]
    elif kind == "hold":
        data = [(t1 + hi + m / 2, v), (t2 + x, 1 - v)]
    elif kind in ("recovery", "removal"):
        # Q = 0 under the clear, D = 1; the clear released x before (recovery) / after (removal) the edge
        d0, data, clk = 1, [], [(t2, 1), (t2 + hi, 0)]
        reset = [(t2 - x if kind == "recovery" else t2 + x, 0)]
        r0 = 1
        v = 1 if kind == "recovery" else 0
        judge = "switch" if kind == "recovery" else "stay"
    elif kind == "mpw_high":
        ptr = fc["pulse_transition_ns"]
        clk = [(t1, 1), (t1 + hi, 0), (t2, 1), (t2 + x, 0)]
    elif kind == "mpw_low":
        # the clock high from the first edge; D = v while it is high; the low pulse x before the related edge
        ptr = fc["pulse_transition_ns"]
        clk = [(t1, 1), (t2 - x, 0), (t2, 1), (t2 + hi, 0)]
        data = [(t1 + hi / 2, v)]
    elif kind == "mpw_reset_low":
        # Q = 1 (captured at the first edge), the clock at clk_level, D = 1; a clear pulse of width x at t2
        ptr = fc["pulse_transition_ns"]
        d0, data, v = 1, [], 0
        clk = [(t1, 1), (t1 + hi, 0)] + ([(t2 - m, 1)] if clk_level else [])
        reset = [(0.5, 0), (t2, 1), (t2 + x, 0)]
        ref_pin = "reset"
    else:
        raise TwinError(f"flop bench: unknown trial {kind}")
    waves = {"clock": edges(clk0, clk, ptr if kind in ("mpw_high", "mpw_low") else tr),
             "data": edges(d0, data, tr),
             "reset": edges(r0, reset, ptr if kind == "mpw_reset_low" else tr)}
    t_ref = t2
    return waves, t_ref, v, judge, ref_pin, t2 + hi + fc["window_ns"]


def flop_deck(dut, f, cv, fc, models_path, waves, tend, load_pf, data):
    """One transient of one DUT copy: ideal linear ramps on CLK, D and RESET_B (levels through the [ff] roles),
    the load on Q, v(q) written to `data`."""
    vdd = cv["vdd_v"]
    pins = {"clock": f["clock"], "data": f["data"], "reset": f["reset"]}
    on = {"clock": f["clock_on"], "data": f["data_on"], "reset": f["reset_on"]}
    lines = [f"* flop bench: {dut.subckt} at {cv['process']} {cv['temperature_c']} C {vdd} V (flow/twins.py)",
             f'.include "{models_path}"', f'.include "{dut.net}"', f".temp {cv['temperature_c']}",
             f"VP vp 0 {vdd}", f"VB vb 0 {vdd}"]
    nodes = {}
    for role, pts in waves.items():
        # a role's level fraction 1 = the level that makes its [ff] expression true
        lv = [(t, y if on[role] else 1 - y) for t, y in pts]
        node = f"i_{pins[role].lower()}"
        nodes[pins[role]] = node
        lines.append(f"V_{pins[role]} {node} 0 PWL(" + " ".join(f"{t:.6f}n {y * vdd:.6f}" for t, y in lv) + ")")
    q = dut.outputs[0]
    nodes[q] = "q"
    lines += [f"XDUT {conn(dut.ports, dut.mapping(nodes, 'vp', 'vb'), dut.net)} {dut.subckt}",
              f"CL q 0 {load_pf}p", ".control", "set num_threads=1", "set noaskquit", "option numdgt=8",
              f"tran {fc['tstep_ps']}p {tend:.6f}n 0 {fc['tstep_ps']}p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} v(q)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_trial(dut, f, cv, fc, models_path, run, name, kind, x, v=1, clk_level=0):
    """One trial: {"x", "delay_ns" (related 50 % to Q's last 50 % crossing toward the final value, None when Q does
    not get there), "final_v", "max_dev" (largest distance of Q from the expected value after it first reached
    it within rail_frac, or, for "stay", from the start of the related edge), "reached"}."""
    waves, t_ref, want, judge, _, tend = flop_scenario(kind, x, f, fc, v, clk_level)
    vdd = cv["vdd_v"]
    run.mkdir(parents=True, exist_ok=True)
    data = f"{name}.txt"
    (run / data).unlink(missing_ok=True)
    run_ngspice(run, name, flop_deck(dut, f, cv, fc, models_path, waves, tend, fc["load_pf"], data), [])
    if not (run / data).is_file():
        raise TwinError(f"ngspice on {run / (name + '.sp')}: no waveform {data}")
    t, V = read_wrdata(run / data, ["v(q)"])
    return trial_result([s * 1e9 for s in t], V["v(q)"], x, t_ref, want, judge, vdd, fc, tend, name)


def trial_result(t, y, x, t_ref, want, judge, vdd, fc, tend, name):
    """flop_trial's figures from Q's waveform (t in ns, y in V): the delay, the final value and the largest distance
    of Q from the expected value (for "stay" from the start of the related edge, judged against rail_frac x VDD
    here; for "switch" after Q first got within rail_frac x VDD of it, judged by the search)."""
    target = vdd if want else 0.0
    band = fc["rail_frac"] * vdd
    final = at(t, y, tend - 0.01)
    res = {"x": x, "final_v": final, "delay_ns": None, "max_dev": None}
    t_from = t_ref - fc["transition_ns"] / 0.6    # the related edge starts
    if judge == "stay":
        i0 = bisect.bisect_left(t, t_from)
        res["max_dev"] = greatest((abs(s - target) for s in y[i0:]), what=f"{name}: Q after the related edge")
        res["pass"] = res["max_dev"] <= band
        return res
    sgn = 1 if want else -1
    c50 = [c for c, s in crossings(t, y, vdd / 2, t_from, tend) if s == sgn]
    inside = [k for k in range(bisect.bisect_left(t, t_from), len(t)) if abs(y[k] - target) <= band]
    if c50 and inside:
        res["delay_ns"] = c50[-1] - t_ref
        res["max_dev"] = greatest((abs(s - target) for s in y[inside[0]:]), what=f"{name}: Q after it settled")
    res["reached"] = bool(inside)
    res["pass"] = None   # judged against the reference by the search
    return res


def flop_search(dut, f, cv, fc, models_path, run, kind, v=1, clk_level=0):
    """SEQ.md's criterion with this bench: the reference trial at ample margin (x = margin_ns; for the pulses a
    pulse of margin_ns), then the closest x at which Q still does what it does at ample margin: reaches the same
    value, its 50 % crossing no more than `slower` x the reference delay after the related edge (for hold and the
    pulses also staying within rail_frac x VDD of it to the window's end), or never leaves its rail by more than
    rail_frac x VDD (removal). Bisection between the reference (pass) and a failing bound (both simulated first;
    a bound that does not fail is an error naming the cell, corner, search and point), at most max_transients
    trials, to resolution_ps; the figure is the passing bound. Returns {"value_ns", "reference_delay_ns",
    "trials"}."""
    tag = f"{kind}{'' if kind in ('recovery', 'removal') else ('_q1' if v else '_q0')}" + \
          (f"_clk{clk_level}" if kind == "mpw_reset_low" else "")
    m = fc["margin_ns"]
    fail_x = {"setup": -m / 2, "hold": -m / 2, "recovery": -m / 2, "removal": -m / 2,
              "mpw_high": 0.0, "mpw_low": 0.0, "mpw_reset_low": 0.0}[kind]
    trials = []

    def trial(x):
        if len(trials) >= fc["max_transients"]:
            raise TwinError(f"{dut.subckt} {cv['process']} {cv['temperature_c']} C: {tag}: more than "
                            f"{fc['max_transients']} transients")
        r = flop_trial(dut, f, cv, fc, models_path, run, f"{tag}_{len(trials)}", kind, x, v, clk_level)
        trials.append(r)
        return r

    ref = trial(m)
    stay = kind == "removal"
    if not stay and ref["delay_ns"] is None:
        raise TwinError(f"{dut.subckt} {cv['process']}: {tag}: Q does not switch at ample margin (x = {m} ns)")
    if stay and ref["max_dev"] > fc["rail_frac"] * cv["vdd_v"]:
        raise TwinError(f"{dut.subckt} {cv['process']}: {tag}: Q leaves its rail at ample margin (x = {m} ns)")
    want = cv["vdd_v"] if flop_scenario(kind, m, f, fc, v, clk_level)[2] else 0.0

    def ok(r):
        return trial_ok(r, kind, ref, want, fc, cv["vdd_v"])

    if not ok(ref):
        raise TwinError(f"{dut.subckt} {cv['process']}: {tag}: the reference trial does not pass its own rule")
    lo = trial(fail_x)
    if ok(lo):
        raise TwinError(f"{dut.subckt} at {cv['process']} {cv['temperature_c']} C: {tag}: no failing bound: "
                        f"x = {fail_x} ns still passes (cannot bracket)")
    good, bad = m, fail_x
    while abs(good - bad) > fc["resolution_ps"] / 1000.0:
        mid = (good + bad) / 2
        if ok(trial(mid)):
            good = mid
        else:
            bad = mid
    return {"value_ns": good, "failing_ns": bad, "reference_delay_ns": None if stay else ref["delay_ns"],
            "trials": len(trials)}


def trial_ok(r, kind, ref, want, fc, vdd):
    """Whether a trial does what the reference trial (ample margin) does, the search's criterion: removal: Q never
    left its rail by more than rail_frac x VDD (trial_result's verdict); else Q switched, its delay no more than
    `slower` x the reference's (a relative term), its final value within rail_frac x VDD of `want` (an absolute
    term), and for hold and the pulses Q stayed within rail_frac x VDD once it got there (absolute)."""
    if kind == "removal":
        return r["pass"]
    band = fc["rail_frac"] * vdd
    if r["delay_ns"] is None or r["delay_ns"] > ref["delay_ns"] * fc["slower"] or abs(r["final_v"] - want) > band:
        return False
    return kind not in ("hold", "mpw_high", "mpw_low", "mpw_reset_low") or r["max_dev"] <= band


def flop_figures(s):
    """The figures of one corner from its searches (flop_search results by name): CLK->Q = the setup reference
    (Q rising when D rose before the edge); setup and hold named by the constrained pin's edge (hold: D returns
    after the edge, so D falls when Q rises); a pulse width = the larger of its two searches."""
    o = {"clk_q_rise_ns": s["setup_q_rise"]["reference_delay_ns"],
         "clk_q_fall_ns": s["setup_q_fall"]["reference_delay_ns"],
         "setup_rise_ns": s["setup_q_rise"]["value_ns"], "setup_fall_ns": s["setup_q_fall"]["value_ns"]}
    o["setup_clk_q_rise_ns"] = o["setup_rise_ns"] + o["clk_q_rise_ns"]
    o["setup_clk_q_fall_ns"] = o["setup_fall_ns"] + o["clk_q_fall_ns"]
    if "hold_q_rise" in s:
        o["hold_rise_ns"], o["hold_fall_ns"] = s["hold_q_fall"]["value_ns"], s["hold_q_rise"]["value_ns"]
    for k in ("recovery", "removal"):
        if k in s:
            o[f"{k}_ns"] = s[k]["value_ns"]
    for k, parts in (("mpw_high", ("mpw_high_q_rise", "mpw_high_q_fall")),
                     ("mpw_low", ("mpw_low_q_rise", "mpw_low_q_fall")),
                     ("mpw_reset_low", ("mpw_reset_low_clk_low", "mpw_reset_low_clk_high"))):
        if all(p in s for p in parts):
            o[f"{k}_ns"] = greatest((s[p]["value_ns"] for p in parts), what=f"flop bench: {k}")
    o["transients"] = sum(r["trials"] for r in s.values())
    return o


def measure_flop(dut, f, spec, t, run, title):
    """{corner: {"clk_q_rise_ns", "clk_q_fall_ns", searches...}} at the bench's corners: CLK->Q = the setup
    reference (D settled margin_ns before the edge) for Q rising and falling; each search of [flop] searches."""
    fc = flop_conditions(spec, t)
    out = {}
    jobs = []
    for cname in t["bench"]["corners"]:
        cv = corner(spec, cname)
        mp = trimmed_models(cv["process"])
        d = run / cname
        for kind in fc["searches"] + ["setup"] * ("setup" not in fc["searches"]):
            variants = [{}] if kind in ("recovery", "removal") else \
                [{"clk_level": 0}, {"clk_level": 1}] if kind == "mpw_reset_low" else [{"v": 1}, {"v": 0}]
            for var in variants:
                jobs.append((cname, kind, var, cv, mp, d))
    with ThreadPoolExecutor(max_workers=int(t["bench"]["jobs"])) as ex:
        res = list(ex.map(lambda j: (j, flop_search(dut, f, j[3], fc, j[4], j[5], j[1], **j[2])), jobs))
    for (cname, kind, var, _, _, _), r in res:
        o = out.setdefault(cname, {"searches": {}})
        key = kind + ("" if not var else ("_q_rise" if var["v"] else "_q_fall") if "v" in var else
                      ("_clk_high" if var["clk_level"] else "_clk_low"))
        o["searches"][key] = r
    for cname, o in out.items():
        o.update(flop_figures(o["searches"]))
    return {"timing": out, "conditions": {k: fc[k] for k in ("transition_ns", "pulse_transition_ns", "load_pf")}}


FLOP_FIGURES = [  # (key in a corner's figures, what, target it belongs to or None)
    ("clk_q_rise_ns", "CLK->Q, Q rising (ns)", "clk_q"), ("clk_q_fall_ns", "CLK->Q, Q falling (ns)", "clk_q"),
    ("setup_rise_ns", "setup, D rising (ns)", None), ("setup_fall_ns", "setup, D falling (ns)", None),
    ("setup_clk_q_rise_ns", "setup + CLK->Q, D / Q rising (ns)", "setup_clk_q"),
    ("setup_clk_q_fall_ns", "setup + CLK->Q, D / Q falling (ns)", "setup_clk_q"),
    ("hold_rise_ns", "hold, D rising (ns)", None), ("hold_fall_ns", "hold, D falling (ns)", None),
    ("recovery_ns", "recovery, RESET_B rising (ns)", None), ("removal_ns", "removal, RESET_B rising (ns)", None),
    ("mpw_high_ns", "min pulse width CLK high (ns)", None), ("mpw_low_ns", "min pulse width CLK low (ns)", None),
    ("mpw_reset_low_ns", "min pulse width RESET_B low (ns)", None)]


def judge_flop(cell, ours, kit, targets, b):
    """One row per target figure of a flop: sites; per corner CLK->Q (Q rising, falling) and setup + CLK->Q (rising,
    falling): met = ours <= the kit's in the same bench."""
    rows = []
    if "sites" in targets:
        rows.append({"id": f"twin.{cell}.sites", "what": "width in sites", "ours": ours["sites"],
                     "kit": kit["sites"], "met": ours["sites"] <= kit["sites"]})
    for cname in b["corners"]:
        for key, what, tg in FLOP_FIGURES:
            if tg not in targets:
                continue
            o, k = ours["timing"][cname].get(key), kit["timing"][cname].get(key)
            if o is None or k is None:
                raise TwinError(f"{cell}: target {tg}: {key} not measured at {cname}")
            rows.append({"id": f"twin.{cell}.{key.removesuffix('_ns')}.{cname}", "what": f"{what} at {cname}",
                         "ours": o, "kit": k, "met": o <= k})
    return rows


def flop_dut(net, subckt, c):
    return Dut(net, subckt, {"name": subckt, "inputs": c["inputs"], "outputs": c["outputs"],
                             "functions": {o: c["function"] if isinstance(c["function"], str) else c["function"][o]
                                           for o in c["outputs"]}})


def run_flop_cell(cell, c, spec, t):
    """A sequential cell beside its kit twin in the flop bench: build/reports/twin/<cell>.json."""
    b = t["bench"]
    tw = (t.get("twin") or {}).get(cell)
    fc = flop_conditions(spec, t)
    rep = {"cell": cell, "step": "twin", "name": c["name"], "kind": "sequential", "conditions": bench_conditions(t),
           "flop": t["flop"], "flop_conditions": {k: fc[k] for k in ("transition_ns", "pulse_transition_ns",
                                                                       "load_pf")}}
    if tw is None:
        rep.update({"status": "no twin", "pass": False, "figure": "no twin",
                    "detail": f"no [twin.{cell}] in {TWINS.relative_to(ROOT)}", "targets": []})
        return rep
    if len(twin_kits(tw)) != 1:
        raise TwinError(f"{rel(TWINS)}: [twin.{cell}] a flop's twin is one kit cell")
    bad = set(tw["targets"]) - set(FLOP_TARGETS)
    if bad:
        raise TwinError(f"{rel(TWINS)}: [twin.{cell}] targets: {sorted(bad)} are not flop targets ({FLOP_TARGETS})")
    f = flop_roles(cell, c)
    kc = tw["kit"]
    knet = kit_netlist(kc)
    kit = measure_flop(flop_dut(knet, kc, c), f, spec, t, RUNS / "kit" / kc / "flop", kc)
    kit.update({"sites": kit_sites(kc, spec["library"]["site_width_um"]), "devices": check_hv(knet),
                "netlist": rel(knet), "source": (knet.parent / "source").read_text()})
    rep.update({"twin": kc, "kit": kit, "targets_named": tw["targets"]})
    nets = {cn: our_netlist(c, corner(spec, cn)["rc"]) for cn in b["corners"]}
    missing = sorted({rel(BUILD / "ext" / corner(spec, cn)["rc"] / f"{c['name']}.spice")
                      for cn, n in nets.items() if n is None})
    if missing:
        sch = signoff.schematic(cell)
        fig = measure_flop(flop_dut(sch, c["name"], c), f, spec, t, RUNS / cell / "schematic", c["name"])
        fig["sites"], fig["sites_from"] = our_sites(c, spec["library"]["site_width_um"])
        fig["devices"], fig["netlist"] = len(fullrail.devices(sch.read_text(), c["name"])), rel(sch)
        rep.update({"status": "missing", "pass": False, "figure": "missing", "ours_schematic": fig,
                    "detail": "no extracted netlist " + ", ".join(missing) + " (the cell is not drawn or not "
                              "extracted: `make library`)",
                    "targets": [{"id": f"twin.{cell}.extracted", "what": "extracted netlist", "ours": None,
                                 "kit": kit["netlist"], "met": False}] if tw["targets"] else []})
        return rep
    timing = {}
    for cn, n in nets.items():
        check_hv(n)
        timing.update(measure_flop(flop_dut(n, c["name"], c), f, spec, dict(t, bench=dict(b, corners=[cn])),
                                   RUNS / cell, c["name"])["timing"])
    ours = {"timing": timing, "netlists": {cn: rel(n) for cn, n in nets.items()},
            "devices": check_hv(nets[b["corners"][0]])}
    ours["sites"], ours["sites_from"] = our_sites(c, spec["library"]["site_width_um"])
    rows = judge_flop(cell, ours, kit, tw["targets"], b)
    ok = all(r["met"] for r in rows)
    rep.update({"status": "measured", "pass": ok, "ours": ours, "targets": rows,
                "figure": {r["id"].split(".", 2)[2]: r["met"] for r in rows} or "compared only",
                "detail": ("every target met" if ok else "not met: " + ", ".join(r["id"] for r in rows if not r["met"]))
                          if rows else "compared only (no targets named)"})
    return rep


def kit_liberty_flop(kit_cell):
    """The kit's own Liberty figures of a flop as kit-hvl's tables give them (hvl_tt.csv: CLK->Q at its table point
    nearest 0.1 ns / 0.01 pF; hvl_flop_constraints.csv: the constraints), for docs/twins.md; {} when not listed."""
    import csv
    k = kit_hvl()
    name = short(kit_cell)
    out = {}
    p = k / "hvl_tt.csv"
    if p.is_file():
        for r in csv.DictReader(p.open()):
            if r["hvl_cell"] == name and r["corner"] == "tt_025C_3v30":
                out.update({"clk_q_rise_ns": float(r["cell_rise"]), "clk_q_fall_ns": float(r["cell_fall"]),
                            "at": f"{r['idx_tran_ns']} ns, {r['idx_load_pF']} pF"})
    p = k / "hvl_flop_constraints.csv"
    if p.is_file():
        for r in csv.DictReader(p.open()):
            if r["cell"] != name or r["corner"] != "tt_025C_3v30":
                continue
            rc = float(r["rise_constraint_ns"]) if r["rise_constraint_ns"] else None
            fc = float(r["fall_constraint_ns"]) if r["fall_constraint_ns"] else None
            tt = r["timing_type"]
            if tt == "setup_rising":
                out.update({"setup_rise_ns": rc, "setup_fall_ns": fc})
            elif tt == "hold_rising":
                out.update({"hold_rise_ns": rc, "hold_fall_ns": fc})
            elif tt == "recovery_rising":
                out["recovery_ns"] = rc
            elif tt == "removal_rising":
                out["removal_ns"] = rc
            elif tt.startswith("min_pulse_width"):
                out.update({"mpw_high_ns": rc, "mpw_low_ns": fc})
    return out


def flop_doc(reps, spec, t):
    """docs/twins.md: the flip-flops beside their kit twins."""
    b = t["bench"]
    fc = flop_conditions(spec, t)
    L = ["## Flip-flops", "",
         f"Flop bench (sequential cells and their kit twins, both extracted): ideal linear ramps on CLK, D and "
         f"RESET_B, {fc['transition_ns']} ns 20-80 % (the spec's input_transition_ns value nearest "
         f"{fc['clk_transition_near_ns']} ns), {fc['load_pf']} pF on Q (the middle of output_load_pf_drive1), "
         f"{fc['tstep_ps']:g} ps step. CLK->Q: CLK 50 % to Q 50 %, D settled {fc['margin_ns']} ns before the edge. "
         f"Constraints by the one criterion of the shared definitions: the closest the constrained edge may come "
         f"to the related one (50 % to 50 %; positive = before the clock for setup and recovery, after it for hold "
         f"and removal) while Q still reaches what it reaches at {fc['margin_ns']} ns margin, its 50 % crossing no "
         f"more than {fc['slower']} x the ample-margin delay after the related edge (hold and the pulse widths: and "
         f"staying within {fc['rail_frac']:g} x VDD of it to the trial's end; removal: Q never more than "
         f"{fc['rail_frac']:g} x VDD from 0). Rise/fall = the constrained pin (D, RESET_B) rising/falling. Pulse "
         f"widths: both edges {fc['pulse_transition_ns']} ns (the middle of the constraint template), 50 % to 50 %; "
         f"the larger over Q rising and falling (CLK), over CLK low and high (RESET_B). Bisection between the "
         f"reference and a failing bound (both simulated), to {fc['resolution_ps']:g} ps; the figure is the "
         f"passing bound. Models: each corner's section of the kit's library cut to the two thick-oxide FETs.",
         ""]
    for r in reps:
        if r.get("status") not in ("measured", "missing"):
            L += [f"{r['cell']}: {r.get('status')}: {r.get('detail', '')}", ""]
            continue
        k = r["kit"]
        ours = r.get("ours") or r.get("ours_schematic")
        sch = not r.get("ours")
        met = {x["id"]: x for x in r.get("targets", [])}
        named = set(r.get("targets_named", []))
        head = "ours" + (" (schematic: not judged)" if sch else "")
        L += [f"{r['cell']} vs {r['twin']}" + (f" ({r['detail']})" if sch else "") + ":", "",
              f"| figure | {head} | kit | target | met |", "|---|---|---|---|---|"]

        def row(what, o, kv, tid, tg, nd=3):
            if tg in named and tid in met:
                m = "yes" if met[tid]["met"] else "NO"
            elif tg in named:
                m = "(schematic: not judged)"
            else:
                m = ""
            L.append(f"| {what} | {fnum(o, nd)} | {fnum(kv, nd)} | {'<= kit' if tg in named else ''} | {m} |")

        row("width (sites)", ours["sites"], k["sites"], f"twin.{r['cell']}.sites", "sites", 0)
        row("devices", ours["devices"], k["devices"], None, None, 0)
        for cn in b["corners"]:
            for key, what, tg in FLOP_FIGURES:
                row(f"{what} {cn}", ours["timing"][cn].get(key), k["timing"][cn].get(key),
                    f"twin.{r['cell']}.{key.removesuffix('_ns')}.{cn}", tg)
        L += ["", f"Transients per corner: " + ", ".join(
            f"{cn} ours {ours['timing'][cn]['transients']}, kit {k['timing'][cn]['transients']}" for cn in b["corners"]),
              ""]
        lib = kit_liberty_flop(r["twin"])
        if lib:
            L += [f"The kit's own Liberty (tt_025C_3v30; CLK->Q at {lib.get('at', '?')}, constraints at its table "
                  f"point 0.072 / 0.072 ns; its criterion is its own) beside this bench's figures of the kit:", "",
                  "| figure | this bench | kit Liberty |", "|---|---|---|"]
            for key, what, _ in FLOP_FIGURES:
                if key in lib:
                    L.append(f"| {what} | {fnum(k['timing']['tt_025C_3v30'].get(key))} | {fnum(lib[key])} |")
            L.append("")
    return L


# ----------------------------------------------------------------------------------------------------------------
# judging
FIGURE = {"delay": ("worst_delay_ns", "worst path delay at {} (ns)"),
          "transition": ("worst_transition_ns", "worst output transition 20-80 % at {} (ns)"),
          "energy": ("energy_pj", "energy per input cycle at {} (pJ; from VPWR, and from the drivers too for a cell "
                                  "with pass inputs)")}


def judge(cell, ours, kit, targets, b, limits=None):
    """One row per target figure: {"id", "what", "ours", "kit", "met"}; met = ours no worse (<=) than the kit's
    figure times the target's factor. kit: the twin's figures; for a pair of kit cells {kit cell: figures} with
    limits {target: (factor, of)}, of = a kit cell or "sum" (the rows then also carry factor, of and limit)."""
    limits = limits or {}
    kits = {"": kit} if "timing" in kit else kit

    def ref(target, get):
        factor, of = limits.get(target, (1.0, next(iter(kits))))
        v = sum(get(f) for f in kits.values()) if of == "sum" else get(kits[of])
        extra = {"factor": factor, "of": of, "limit": factor * v} if target in limits else {}
        return v, factor * v, extra

    def row(rid, what, target, o, get):
        k, lim, extra = ref(target, get)
        if target in limits:
            what += f", limit {limits[target][0]:g} x {limits[target][1]}"
        return {"id": rid, "what": what, "ours": o, "kit": k, **extra, "met": o <= lim}

    rows = []
    if "sites" in targets:
        rows.append(row(f"twin.{cell}.sites", "width in sites", "sites", ours["sites"], lambda f: f["sites"]))
    for cname in b["corners"]:
        o = ours["timing"][cname]
        for target in ("delay", "transition", "energy"):
            if target not in targets:
                continue
            key, what = FIGURE[target]
            if key not in o:
                raise TwinError(f"{cell}: target {target}: the bench did not measure {key} (the side-pins-at-DC "
                                "bench has no transition)")
            rows.append(row(f"twin.{cell}.{target}.{cname}", what.format(cname), target, o[key],
                            lambda f, cname=cname, key=key: f["timing"][cname][key]))
    return rows


def reproduce(kit_cell, kit_fig, t):
    """The kit's figures against its reference figures (twins.toml [reference.<kit cell>]):
    {figure: (measured, reference, rel)}."""
    ref = reference_cells(t).get(kit_cell)
    if not ref:
        return {}
    out = {}
    for cname, v in (ref.get("delay_ns") or {}).items():
        m = kit_fig["timing"][cname]["worst_delay_ns"]
        out[f"delay.{cname}"] = (m, v, m / v - 1)
    for cname, v in (ref.get("transition_ns") or {}).items():
        m = kit_fig["timing"][cname]["worst_transition_ns"]
        out[f"transition.{cname}"] = (m, v, m / v - 1)
    for cname, v in (ref.get("energy_pj") or {}).items():
        m = kit_fig["timing"][cname]["energy_pj"]
        out[f"energy.{cname}"] = (m, v, m / v - 1)
    if "slow_edge" in ref:
        for cname in t["bench"]["corners"]:
            out[f"slow_edge.{cname}"] = (kit_fig["timing"][cname]["worst_edge"], ref["slow_edge"], None)
    return out


def reproduce_misses(kit_cell, got, tol):
    """The figures of reproduce() (kit_cell's) off their reference by more than tol (reference_rel) either way, and
    a slower edge that is not the reference's: one line each; [] when the bench reproduces every one."""
    out = []
    for fig, (m, v, rel) in got.items():
        if rel is None and m != v:
            out.append(f"{kit_cell} {fig}: bench {m}, reference {v}")
        elif rel is not None and abs(rel) > tol:
            out.append(f"{kit_cell} {fig}: bench {m:.4f}, reference {v} ({rel * 100:+.1f} %)")
    return out


def reference_cells(t):
    """{kit cell: its reference figures} from twins.toml [reference.<kit cell>]."""
    return {k: v for k, v in (t.get("reference") or {}).items() if isinstance(v, dict)}


# ----------------------------------------------------------------------------------------------------------------
# run: every logic cell
def kit_key(kit_cell, outputs, sequence):
    return (kit_cell, tuple(outputs or ()), bool(sequence))


def kit_figures(kit_cell, c, pins, spec, t, cache, outputs=None, sequence=False):
    """The kit twin's figures (measured once per kit cell, outputs and bench, and run). outputs: ours that this kit
    cell gives (a pair); sequence: the sequence bench (our cell has pass inputs)."""
    key = kit_key(kit_cell, outputs, sequence)
    if cache.get(key) is None:
        b = t["bench"]
        net = kit_netlist(kit_cell)
        dut = Dut(net, kit_cell, c, pins, outputs)
        corners = set(b["corners"]) | set(b["leakage_corners"])
        fig = measure_all({cn: dut for cn in corners}, spec, b, RUNS / "kit" / kit_cell / ("seq" if sequence else ""),
                          kit_cell, sequence=sequence)
        fig["sites"] = kit_sites(kit_cell, spec["library"]["site_width_um"])
        fig["netlist"] = str(net.relative_to(ROOT)) if net.is_relative_to(ROOT) else str(net)
        fig["devices"] = check_hv(net)
        # the extraction measured (its GDS and ext.tcl): a reader takes these figures only while it is current
        fig["source"] = (net.parent / "source").read_text()
        if sequence:
            fig["outputs"] = dut.outputs
        cache[key] = fig
    return cache[key]


def bench_conditions(t):
    """The [bench] table a report was measured under (jobs, the run's parallelism, left out)."""
    return {k: v for k, v in t["bench"].items() if k != "jobs"}


def twin_report(cell, t):
    """build/reports/twin/<cell>.json as `twins.py run` wrote it; TwinError naming the file when it is missing or
    was measured under other [bench] conditions than tests/cases/twins.toml's."""
    p = REPORTS / f"{cell}.json"
    if not p.is_file():
        raise TwinError(f"no twin report {rel(p)}: run `make twins` first")
    r = json.loads(p.read_text())
    if r.get("conditions") != bench_conditions(t):
        raise TwinError(f"{rel(p)}: measured under other [bench] conditions than {rel(TWINS)}: run `make twins` first")
    return r


def reported_kit(cell, kit_cell, t, outputs=None, sequence=False):
    """A kit cell's figures from the twin report of `cell` (the kit side is measured once, by `twins.py run`;
    xor_compare.py, `measure --kit` and `sizing` read it). TwinError naming the file when the report holds no
    figures of kit_cell in that bench (sequence or not) for those outputs, or when they were measured on an
    extraction that is no longer current."""
    r = twin_report(cell, t)
    where = rel(REPORTS / f"{cell}.json")
    fig = report_kits(r).get(kit_cell)
    if fig is None:
        raise TwinError(f"{where}: no figures of {kit_cell}")
    if bool(r.get("bench")) != bool(sequence):
        raise TwinError(f"{where}: {kit_cell} measured in the {'sequence' if r.get('bench') else 'side-pins-at-DC'} "
                        f"bench, wanted the {'sequence' if sequence else 'side-pins-at-DC'} bench")
    if outputs is not None and fig.get("outputs") != list(outputs):
        raise TwinError(f"{where}: {kit_cell} measured on outputs {fig.get('outputs')}, wanted {list(outputs)}")
    net = kit_extraction(kit_cell)
    if ROOT / fig["netlist"] != net or fig.get("source") != (net.parent / "source").read_text():
        raise TwinError(f"{where}: {kit_cell} measured on another extraction than {rel(net)}: run `make twins` "
                        f"first")
    return fig


def twin_jobs(cell, c, tw):
    """(kit cell, our outputs it gives, sequence bench) of a twin entry, one per kit cell."""
    seq = bool(pass_inputs(cell, c))
    single = len(twin_kits(tw)) == 1
    return [(k, None if single else o, seq) for k, o in kit_outputs(tw, c, cell).items()]


def run_cell(cell, c, spec, t, cache):
    b = t["bench"]
    tw = (t.get("twin") or {}).get(cell)
    rep = {"cell": cell, "step": "twin", "name": c["name"], "conditions": bench_conditions(t)}
    if tw is None:
        rep.update({"status": "no twin", "pass": False, "figure": "no twin",
                    "detail": f"no [twin.{cell}] in {TWINS.relative_to(ROOT)}", "targets": []})
        return rep
    jobs = twin_jobs(cell, c, tw)
    seq = jobs[0][2]
    kits = {k: kit_figures(k, c, tw.get("pins", {}), spec, t, cache, o, sq) for k, o, sq in jobs}
    limits = {tg: limit_of(tw, tg) for tg in (tw.get("limits") or {})}
    if len(kits) == 1:
        kit = next(iter(kits.values()))
        rep.update({"twin": tw["kit"], "kit": kit, "targets_named": tw["targets"]})
    else:
        kit = kits
        rep.update({"twin": twin_kits(tw), "kits": kits, "outputs_of": tw["outputs"], "targets_named": tw["targets"]})
    if limits:
        rep["limits"] = {tg: {"factor": f, "of": of} for tg, (f, of) in limits.items()}
    if seq:
        rep["bench"] = {"kind": "sequence", "pass_inputs": pass_inputs(cell, c)}
    corners = set(b["corners"]) | set(b["leakage_corners"])
    nets = {cn: our_netlist(c, corner(spec, cn)["rc"]) for cn in corners}
    missing = sorted({str((BUILD / "ext" / corner(spec, cn)["rc"] / f"{c['name']}.spice").relative_to(ROOT))
                      for cn, n in nets.items() if n is None})
    if missing:
        rep.update({"status": "missing", "pass": False, "figure": "missing",
                    "detail": "no extracted netlist " + ", ".join(missing) + " (the cell is not drawn or not "
                              "extracted: `make library`)",
                    "targets": [{"id": f"twin.{cell}.extracted", "what": "extracted netlist", "ours": None,
                                 "kit": kit["netlist"] if len(kits) == 1 else [f["netlist"] for f in kits.values()],
                                 "met": False}] if tw["targets"] else []})
        if seq:
            # until the cell is drawn: its schematic in the same bench, for information only (never judged)
            sch = signoff.schematic(cell)
            fig = measure_all({cn: Dut(sch, c["name"], c) for cn in corners}, spec, b, RUNS / cell / "schematic",
                              c["name"], sequence=True)
            fig["sites"], fig["sites_from"] = our_sites(c, spec["library"]["site_width_um"])
            fig["netlist"] = str(sch.relative_to(ROOT))
            rep["ours_schematic"] = fig
        return rep
    duts = {cn: Dut(n, c["name"], c) for cn, n in nets.items()}
    ours = measure_all(duts, spec, b, RUNS / cell, c["name"], sequence=seq)
    ours["sites"], ours["sites_from"] = our_sites(c, spec["library"]["site_width_um"])
    ours["netlists"] = {cn: str(n.relative_to(ROOT)) for cn, n in nets.items()}
    for n in set(nets.values()):
        check_hv(n)
    rows = judge(cell, ours, kit, tw["targets"], b, limits)
    ok = all(r["met"] for r in rows)
    rep.update({"status": "measured", "pass": ok, "ours": ours, "targets": rows,
                "figure": {r["id"].split(".", 2)[2]: r["met"] for r in rows} or "compared only",
                "detail": ("every target met" if ok else "not met: " + ", ".join(r["id"] for r in rows if not r["met"]))
                          if rows else "compared only (no targets named)"})
    return rep


def run(cells_named, spec, t):
    cells, flops = logic_cells(), seq_cells()
    unknown = [x for x in cells_named if x not in cells and x not in flops]
    if unknown:
        raise TwinError(f"not a logic or sequential cell under cells/: {', '.join(unknown)}")
    todo = [x for x in cells_named if x in cells] if cells_named else list(cells)
    REPORTS.mkdir(parents=True, exist_ok=True)
    # the flip-flops in the flop bench (its searches run `jobs` at a time)
    for cell in ([x for x in cells_named if x in flops] if cells_named else list(flops)):
        rep = run_flop_cell(cell, flops[cell], spec, t)
        (REPORTS / f"{cell}.json").write_text(json.dumps(rep, indent=1) + "\n")
        print(f"twin {cell}: {rep['status']}, {'PASS' if rep['pass'] else 'FAIL'} ({rep['detail']})")
    cache = {}
    # the kit twins first (shared by cells), then our cells, two ngspice at a time (one thread each)
    with ThreadPoolExecutor(max_workers=int(t["bench"]["jobs"])) as ex:
        futs = []
        for cell in todo:
            tw = (t.get("twin") or {}).get(cell)
            for k, o, sq in (twin_jobs(cell, cells[cell], tw) if tw else []):
                if kit_key(k, o, sq) not in cache:
                    cache[kit_key(k, o, sq)] = None
                    futs.append(ex.submit(lambda k=k, o=o, sq=sq, c=cells[cell], p=tw.get("pins", {}): (
                        kit_key(k, o, sq), kit_figures(k, c, p, spec, t, {}, o, sq))))
        for f in futs:
            key, fig = f.result()
            cache[key] = fig
        reps = list(ex.map(lambda cell: run_cell(cell, cells[cell], spec, t, cache), todo))
    for rep in reps:
        (REPORTS / f"{rep['cell']}.json").write_text(json.dumps(rep, indent=1) + "\n")
        print(f"twin {rep['cell']}: {rep['status']}, {'PASS' if rep['pass'] else 'FAIL'} ({rep['detail']})")
    write_doc(spec, t)
    return 0


# ----------------------------------------------------------------------------------------------------------------
# docs/twins.md
def fnum(x, nd=3):
    return "-" if x is None else (f"{x:.{nd}f}" if isinstance(x, float) else str(x))


def report_kits(r):
    """{kit cell: figures} of a twin report (a single twin or a pair)."""
    if r.get("kits"):
        return r["kits"]
    return {r["twin"]: r["kit"]} if r.get("kit") else {}


def short(kit_cell):
    return kit_cell.removeprefix("sky130_fd_sc_hvl__")


def write_doc(spec, t, path=DOC):
    b = t["bench"]
    reps = []
    for cell in logic_cells():
        p = REPORTS / f"{cell}.json"
        reps.append(json.loads(p.read_text()) if p.is_file() else {"cell": cell, "status": "no report", "pass": False})
    L = ["# Our cells beside the kit's 3.3 V twins",
         "",
         "Written by `flow/twins.py` (`make twins`); do not edit. Both sides are Magic extractions with parasitic",
         "capacitance (ours: build/ext/<rc>/, the kit's GDS through the same `flow/magic/ext.tcl`), simulated in one",
         "bench with the ngspice CLI. Targets in tests/cases/twins.toml ([twin.<cell>] targets and limits); a target",
         "not met has a row in tests/unmet.toml (tests/test_twins.py checks both ways).",
         "",
         "Bench: an inverter of the kit's devices (N %s / P %s, L %s um) drives the pin under test; its input is a"
         % (b["driver_wn_um"], b["driver_wp_um"], b["driver_l_um"]),
         "linear ramp of %s ns %g-%g %%; the other pins are ideal DC at every state that lets the pin toggle the"
         % (b["ramp_ns"], b["ramp_lo_pct"], b["ramp_hi_pct"]),
         "output; %s fF on the output. Delay: driver input 50 %% to DUT output 50 %%; worst path = largest over pins,"
         % b["load_ff"],
         "side states and both edges. Energy: charge from the DUT's VPWR over one input cycle (both edges) times",
         "VDD, largest over pins and states. Leakage: DUT alone, inputs ideal DC, gmin %g, -sum(V*I) over VPWR, VPB"
         % spec["characterisation"]["leakage_gmin"],
         "and the inputs, tt models.",
         ""]
    seq = [r for r in reps if r.get("bench")]
    if seq:
        L += ["Sequence bench, for a cell with pass inputs (an input net at a device source or drain: %s) and its kit"
              % "; ".join(f"{r['cell']} {' '.join(r['bench']['pass_inputs'])}" for r in seq),
              "twins alike: every input has its own driver (the same inverter on its own supply; a steady input sits",
              "at DC behind its driver); the inputs walk through every ordered pair of distinct input states once",
              "(%s), %s ns each, %s fF on every output. Delay: the switching"
              % ("; ".join(f"{r['cell']}: " + " ".join(state_str(st) for st in state_walk(
                  len(signoff.load_cell(r["cell"])["inputs"]))) for r in seq), b["window_ns"], b["load_ff"]),
              "driver's input 50 % to the output's last 50 % crossing, every output that switches; a double change",
              "that switches no output gives no delay. Transition: the output's last 20-80 % crossings. Energy: one",
              "cycle of input states (Gray cycle, the larger of its two directions) from the DUT's VPWR and the",
              "drivers' supplies together; the n-well (VPB) and a bare driver set (the drivers' own share) are",
              "reported beside it.",
              ""]
    # the bench against the kit's reference figures (twins.toml [reference])
    refs = reference_cells(t)
    kit_figs = {k: f for r in reps for k, f in report_kits(r).items()}
    if refs:
        L += ["## The kit's figures: this bench vs its reference figures (tests/cases/twins.toml [reference])", "",
              "| kit cell | figure | this bench | reference | diff |",
              "|---|---|---|---|---|"]
        for kc in refs:
            if kc not in kit_figs:
                L.append(f"| {kc} | (not measured: no logic cell names it as twin) | | | |")
                continue
            for fig, (m, v, rel) in reproduce(kc, kit_figs[kc], t).items():
                L.append(f"| {kc} | {fig} | {fnum(m)} | {fnum(v) if not isinstance(v, str) else v} | "
                         f"{'' if rel is None else f'{rel * 100:+.1f} %'} |")
        L.append("")
    L += ["## Targets", "", "| cell | twin | figure | ours | kit | met |", "|---|---|---|---|---|---|"]
    for r in reps:
        if r.get("kits") or r.get("bench"):
            L += pair_rows(r, b)
            continue
        if r.get("status") != "measured":
            L.append(f"| {r['cell']} | {r.get('twin', '-')} | {r.get('status')} | "
                     f"{r.get('detail', '')} | | {'no' if r.get('targets') else '-'} |")
            continue
        o, k = r["ours"], r["kit"]
        named = set(r["targets_named"])
        # the report's own verdict rows (judge), never judged again here
        verdict = {t["id"]: t["met"] for t in r["targets"]}

        def met_of(tid, tgt):
            if tgt not in named:
                return "(not a target)"
            if tid not in verdict:
                raise TwinError(f"{REPORTS / (r['cell'] + '.json')}: target {tgt} named but no row {tid}")
            return "yes" if verdict[tid] else "NO"
        L.append(f"| {r['cell']} | {r['twin']} | width (sites) | {o['sites']} | {k['sites']} | "
                 f"{met_of('twin.' + r['cell'] + '.sites', 'sites')} |")
        for cn in b["corners"]:
            ot, kt = o["timing"][cn], k["timing"][cn]
            for key, what, nd in (("worst_delay_ns", "worst delay (ns)", 3), ("energy_pj", "energy (pJ)", 3)):
                tgt = "delay" if key.startswith("worst") else "energy"
                extra = (f" {ot['worst_pin']} {ot['worst_edge']} / {kt['worst_pin']} {kt['worst_edge']}"
                         if tgt == "delay" else "")
                met = met_of(f"twin.{r['cell']}.{tgt}.{cn}", tgt)
                L.append(f"| {r['cell']} | {r['twin']} | {what} {cn}{extra} | {fnum(ot[key], nd)} | "
                         f"{fnum(kt[key], nd)} | {met} |")
    L.append("")
    for r in reps:
        if r.get("kits") or r.get("bench"):
            L += pair_detail(r, b)
    freps = [json.loads((REPORTS / f"{cell}.json").read_text()) if (REPORTS / f"{cell}.json").is_file() else
             {"cell": cell, "status": "no report", "pass": False} for cell in seq_cells()]
    if freps:
        L += flop_doc(freps, spec, t)
    L += ["## Leakage per input state (nW)", ""]
    for r in reps:
        ours = r.get("ours") or r.get("ours_schematic")
        if not ours:
            continue
        c = signoff.load_cell(r["cell"])
        kits = report_kits(r)
        cols = [("ours" + ("" if r.get("ours") else " (schematic)"), ours)] + [(f"kit {short(k)}", f)
                                                                               for k, f in kits.items()]
        if len(kits) > 1:
            cols.append(("kit sum", {"leakage_nw": {cn: {st: sum(f["leakage_nw"][cn][st] for f in kits.values())
                                                         for st in ours["leakage_nw"][cn]}
                                                    for cn in b["leakage_corners"]}}))
        if len(cols) == 2:       # a single twin: the table as it always was
            L += [f"{r['cell']} vs {r['twin']} (state = {' '.join(c['inputs'])}):", "",
                  "| state | " + " | ".join(f"ours {cn} | kit {cn}" for cn in b["leakage_corners"]) + " |",
                  "|---|" + "---|---|" * len(b["leakage_corners"])]
        else:
            L += [f"{r['cell']} vs {' + '.join(kits)} (state = {' '.join(c['inputs'])}):", "",
                  "| state | " + " | ".join(f"{n} {cn}" for cn in b["leakage_corners"] for n, _ in cols) + " |",
                  "|---|" + "---|" * (len(cols) * len(b["leakage_corners"]))]
        for st in ours["leakage_nw"][b["leakage_corners"][0]]:
            L.append(f"| {st} | " + " | ".join(f"{f['leakage_nw'][cn][st]:.3g}"
                                              for cn in b["leakage_corners"] for _, f in cols) + " |")
        L.append("")
    pathlib.Path(path).write_text("\n".join(L).rstrip() + "\n")
    print(f"twins: wrote {pathlib.Path(path).relative_to(ROOT) if pathlib.Path(path).is_relative_to(ROOT) else path}")


def where(f):
    """Where a sequence-bench worst delay sits: output, edge, the switching input(s) and the states."""
    return f"{f.get('worst_output', '')} {f['worst_edge']} {f['worst_pin']} {f['worst_side']}".strip()


def pair_rows(r, b):
    """Target rows of a cell in the sequence bench or with a pair of kit cells (ours: extracted; while the cell has
    no extraction its schematic figures are shown, never judged)."""
    kits = report_kits(r)
    twin = " + ".join(short(k) for k in kits)
    ours = r.get("ours")
    sch = None if ours else r.get("ours_schematic")
    o = ours or sch
    lim = {tg: (v["factor"], v["of"]) for tg, v in (r.get("limits") or {}).items()}
    named = set(r.get("targets_named", []))
    met = {t["id"]: t for t in r.get("targets", [])}
    out = []
    if r.get("status") != "measured":
        out.append(f"| {r['cell']} | {twin} | {r.get('status')}: {r.get('detail', '')} | | | "
                   f"{'NO' if r.get('targets') else '-'} |")

    def ref(tg, get):
        factor, of = lim.get(tg, (1.0, next(iter(kits))))
        v = sum(get(f) for f in kits.values()) if of == "sum" else get(kits[of])
        return v, factor, of

    def cell_row(tid, tg, what, ov, get, nd=3):
        v, factor, of = ref(tg, get)
        rule = f" (<= {factor:g} x {'the pair' if of == 'sum' else short(of)} = {fnum(factor * v, nd)})"
        if tg not in named:
            m = "(not a target)"
        elif tid in met:
            m = "yes" if met[tid]["met"] else "NO"
        else:
            m = "(schematic: not judged)"
        shown = "-" if ov is None else (f"{fnum(ov, nd)} (schematic)" if sch else fnum(ov, nd))
        out.append(f"| {r['cell']} | {twin} | {what}{rule if tg in named else ''} | {shown} | {fnum(v, nd)} | {m} |")

    cell_row(f"twin.{r['cell']}.sites", "sites", "width (sites)", o["sites"] if o else None, lambda f: f["sites"], 0)
    for cn in b["corners"]:
        for tg, key, what in (("delay", "worst_delay_ns", "worst delay (ns)"),
                              ("transition", "worst_transition_ns", "worst transition 20-80 % (ns)"),
                              ("energy", "energy_pj", "energy per input cycle, VPWR + drivers (pJ)")):
            ot = o["timing"][cn] if o else None
            ref_kit = kits[lim.get(tg, (1, next(iter(kits))))[1]] if lim.get(tg, (1, ""))[1] in kits else None
            extra = ""
            if tg == "delay" and ot:
                extra = f" {where(ot)}" + (f" / {where(ref_kit['timing'][cn])}" if ref_kit else "")
            if tg == "transition" and ot:
                extra = f" {ot['worst_transition_at']}" + (
                    f" / {ref_kit['timing'][cn]['worst_transition_at']}" if ref_kit else "")
            cell_row(f"twin.{r['cell']}.{tg}.{cn}", tg, f"{what} {cn}{extra}", ot[key] if ot else None,
                     lambda f, cn=cn, key=key: f["timing"][cn][key])
    return out


def pair_detail(r, b):
    """The sequence bench's figures of one cell beside each kit cell: delay, transition, the energy's parts."""
    kits = report_kits(r)
    o = r.get("ours") or r.get("ours_schematic")
    name = "ours" + ("" if r.get("ours") else " (schematic)")
    cols = ([(name, o)] if o else []) + [(f"kit {short(k)}", f) for k, f in kits.items()]
    L = [f"### {r['cell']} in the sequence bench, per netlist", "",
         "| netlist | corner | worst delay (ns) | at | worst transition (ns) | energy VPWR + drivers (pJ) | of it "
         "VPWR | drivers | bare drivers | VPB (pJ) | largest glitch (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, f in cols:
        for cn in b["corners"]:
            x = f["timing"][cn]
            L.append(f"| {n} | {cn} | {fnum(x['worst_delay_ns'])} | {where(x)} | {fnum(x['worst_transition_ns'])} | "
                     f"{fnum(x['energy_pj'])} | {fnum(x['energy_vpwr_pj'])} | {fnum(x['energy_driver_pj'])} | "
                     f"{fnum(x['energy_bare_drivers_pj'])} | {x['energy_vpb_pj']:.2g} | {fnum(x['glitch_v'], 2)} |")
    if len(kits) > 1:
        L += ["", "The pair's energy is the sum of its cells, each measured with its own drivers: it counts the "
                  "drivers' own share (bare drivers) once per kit cell, ours once."]
    return L + [""]


# ----------------------------------------------------------------------------------------------------------------
# measure (one netlist) and sizing (schematic variants)
def measure_one(net, subckt, cell, spec, t, kit_cell=None, tag=None):
    """One netlist with cell's pins and function under the bench (timing only; the sequence bench for a cell with
    pass inputs); judged against kit_cell if given: delay and energy at factor 1 for a single twin; for a kit cell
    of a pair, the cell's targets whose limit names that kit cell, at their factor."""
    c = signoff.load_cell(cell)
    b = t["bench"]
    seq = bool(pass_inputs(cell, c))
    dut = Dut(net, subckt, c)
    tag = tag or subckt
    fig = measure_all({cn: dut for cn in b["corners"]}, spec, b, RUNS / "measure" / tag, tag, leakage=False,
                      sequence=seq)
    out = {"netlist": str(dut.net), "subckt": subckt, "cell": cell, "timing": fig["timing"]}
    if kit_cell:
        twins_ = t.get("twin") or {}
        owner = cell if kit_cell in twin_kits(twins_.get(cell) or {"kit": []}) else \
            next((k for k, v in twins_.items() if kit_cell in twin_kits(v)), None)
        tw = twins_.get(owner, {})
        pair = tw and len(twin_kits(tw)) > 1
        outs = kit_outputs(tw, c, cell)[kit_cell] if pair else None
        if owner is None:
            # no twin names it, so the build has not measured it: measured here
            kit = kit_figures(kit_cell, c, {}, spec, t, {}, outs, seq)
        else:
            oc = signoff.load_cell(owner)
            if (oc["inputs"], oc["functions"]) != (c["inputs"], c["functions"]):
                raise TwinError(f"{kit_cell} is measured as the twin of {owner}, whose pins and functions are not "
                                f"{cell}'s")
            kit = reported_kit(owner, kit_cell, t, outs, seq)
        if pair:
            limits = {tg: limit_of(tw, tg) for tg in tw["limits"] if limit_of(tw, tg)[1] == kit_cell
                      and tg in ("delay", "transition", "energy")}
            rows = judge(cell, fig, {kit_cell: kit}, list(limits), b, limits)
        else:
            rows = judge(cell, fig, kit, ["delay", "energy"], b)
        out.update({"kit": kit_cell, "targets": rows, "pass": all(r["met"] for r in rows)})
    return out


def scale_w(text, kind, w_um):
    """The schematic with every device of one kind (nfet/pfet) at W = w_um."""
    dev = HV[0] if kind == "nfet" else HV[1]
    return "\n".join(re.sub(r"\bw=[\d.]+", f"w={w_um}", l) if l[:1] in "Xx" and dev in l else l
                     for l in text.splitlines()) + "\n"


def widen_extracted(text, w_um):
    """An extracted netlist with every pfet at W = w_um, its drain/source area scaled with W and perimeter grown by
    2 x dW: a layout-aware estimate of a wider pfet (the schematic has no diffusion capacitance)."""
    def dev(line):
        if not (line[:1] in "Xx" and HV[1] in line):
            return line
        w0 = float(re.search(r"\bw=([\d.]+)", line).group(1))
        line = re.sub(r"\b(ad|as)=([\d.]+)", lambda m: f"{m.group(1)}={float(m.group(2)) * w_um / w0:.5g}", line)
        line = re.sub(r"\b(pd|ps)=([\d.]+)", lambda m: f"{m.group(1)}={float(m.group(2)) + 2 * (w_um - w0):.5g}", line)
        return re.sub(r"\bw=[\d.]+", f"w={w_um}", line)
    return "\n".join(dev(l) for l in text.splitlines()) + "\n"


def sizing(spec, t):
    s = t.get("sizing")
    if not s:
        raise TwinError(f"{TWINS.relative_to(ROOT)}: no [sizing] table")
    b = t["bench"]
    res = []
    for cell in s["cells"]:
        c = signoff.load_cell(cell)
        tw = (t.get("twin") or {}).get(cell)
        if not tw:
            raise TwinError(f"{TWINS.relative_to(ROOT)}: [sizing] names {cell}, which has no [twin.{cell}]")
        # the kit's extracted figures as `twins.py run` measured them (side pins at DC, as the variants below)
        kit = reported_kit(cell, tw["kit"], t)
        d = RUNS / "sizing" / cell
        d.mkdir(parents=True, exist_ok=True)
        kit_sch = cdl_to_spice(kit_hvl() / "cdl" / f"{tw['kit']}.cdl", d / f"{tw['kit']}.sch.spice")
        ks = measure_all({cn: Dut(kit_sch, tw["kit"], c, tw.get("pins", {})) for cn in b["corners"]}, spec, b,
                         d / "kit_schematic", tw["kit"], leakage=False)
        res.append({"cell": cell, "variant": f"kit {tw['kit']} extracted", "timing": kit["timing"]})
        res.append({"cell": cell, "variant": f"kit {tw['kit']} schematic (CDL)", "timing": ks["timing"]})
        for w in s["pfet_w_um"]:
            v = d / f"{tw['kit']}_p{w}.rc.spice"
            v.write_text(widen_extracted((ROOT / kit["netlist"]).read_text(), w))
            fig = measure_all({cn: Dut(v, tw["kit"], c, tw.get("pins", {})) for cn in b["corners"]}, spec, b,
                              d / f"kit_p{w}", f"{tw['kit']}_p{w}", leakage=False)
            res.append({"cell": cell, "variant": f"kit extracted, pfet W {w} (diffusion scaled)",
                        "timing": fig["timing"]})
        sch = signoff.schematic(cell)
        for w in s["pfet_w_um"]:
            v = d / f"{c['name']}_p{w}.spice"
            v.write_text(f"* {sch.relative_to(ROOT)} with every pfet at w={w} (sizing hint, not committed)\n"
                         + scale_w(sch.read_text(), "pfet", w))
            fig = measure_all({cn: Dut(v, c["name"], c) for cn in b["corners"]}, spec, b, d / f"p{w}",
                              f"{cell}_p{w}", leakage=False)
            res.append({"cell": cell, "variant": f"ours schematic, pfet W {w}", "timing": fig["timing"]})
    # not a gate: beside its run folders, not in build/reports (the sign-off table reads every report there)
    out = RUNS / "sizing"
    (out / "sizing.json").write_text(json.dumps(res, indent=1) + "\n")
    L = ["| cell | variant | " + " | ".join(f"delay {cn} (ns) | energy {cn} (pJ)" for cn in b["corners"]) + " |",
         "|---|---|" + "---|---|" * len(b["corners"])]
    for r in res:
        L.append(f"| {r['cell']} | {r['variant']} | " + " | ".join(
            f"{r['timing'][cn]['worst_delay_ns']:.3f} {r['timing'][cn]['worst_pin']} {r['timing'][cn]['worst_edge']} | "
            f"{r['timing'][cn]['energy_pj']:.3f}" for cn in b["corners"]) + " |")
    (out / "sizing.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "measure", "sizing", "doc"])
    ap.add_argument("args", nargs="*")
    ap.add_argument("--kit", help="measure: judge against this kit cell (its GDS extracted)")
    ap.add_argument("--tag", help="measure: run folder build/run/twin/measure/<tag>")
    a = ap.parse_args(argv)
    try:
        spec = signoff.load_spec()
        t = load_twins()
        if a.cmd == "run":
            return run(a.args, spec, t)
        if a.cmd == "doc":
            write_doc(spec, t)
            return 0
        if a.cmd == "sizing":
            return sizing(spec, t)
        if len(a.args) != 3:
            ap.error("measure takes NETLIST SUBCKT CELL")
        print(json.dumps(measure_one(*a.args, spec, t, a.kit, a.tag), indent=1))
        return 0
    except (TwinError, signoff.StepError, ValueError) as e:
        print(f"twins {a.cmd}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
