#!/usr/bin/env python3
"""Twin bench (issue 5 sizing targets): our logic cells beside the kit's 3.3 V twins, both extracted with Magic,
in a bench of its own (not gc-char's code): decks written here, run with the ngspice CLI, measured by .meas.

    twins.py run [cell ...]     every logic cell of cells/*/cell.toml (or those named): build/reports/twin/<cell>.json,
                                then docs/twins.md from every report
    twins.py measure NETLIST SUBCKT CELL [--kit KITCELL] [--tag T]
                                one netlist with CELL's pins and function under the bench (a sizing variant, a damaged
                                copy); with --kit, judged against that kit cell; prints JSON
    twins.py sizing             the sizing hint: schematic variants of the pfet W vs the kit's twin (extracted and
                                schematic) -> build/run/twin/sizing/sizing.{json,md}

The twin map, the bench's conditions and the issue's kit figures are data: tests/cases/twins.toml.
Definitions (docs/twins.md repeats them; they reproduce the issue's kit figures, see reproduce()):
  driver    an inverter of the kit's g5v0d10v5 devices (W from twins.toml, L 0.5) on its own supply, in front of the
            pin under test; its input is a linear ramp 0 -> VDD -> 0 whose 20-80 % time is ramp_ns
  side pins ideal DC at a level that lets the pin under test toggle the output; every such state is simulated
  delay     from the driver's INPUT 50 % crossing to the DUT output's 50 % crossing (the DUT pin's own crossing is
            recorded as pin_*); worst path delay = the largest over pins, side states and both output edges
  energy    the charge drawn from the DUT's VPWR over one full input cycle (both edges, settled), times VDD;
            the figure is the largest over pins and side states
  leakage   the DUT alone, inputs ideal DC, .option gmin from the spec, -sum(V*I) over VPWR, VPB and the input
            sources, every input state, at the leakage corners of twins.toml (tt models)
Run folders: build/run/twin/ (one per cell, netlist and corner); the kit's extraction: build/run/twin/kit/<cell>/.
Exit status: 0 = reports written (targets are judged by tests/test_twins.py against tests/unmet.toml), 2 = could
not run (message on stderr).
"""
import argparse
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

TWINS = ROOT / "tests" / "cases" / "twins.toml"
REPORTS = BUILD / "reports" / "twin"
RUNS = BUILD / "run" / "twin"
DOC = ROOT / "docs" / "twins.md"
HV = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
TARGETS = ("sites", "delay", "energy")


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
        bad = set(tw["targets"]) - set(TARGETS)
        if bad:
            raise TwinError(f"{path}: [twin.{cell}] targets: unknown {sorted(bad)} (known: {', '.join(TARGETS)})")
        if not isinstance(tw.get("pins", {}), dict):
            raise TwinError(f"{path}: [twin.{cell}] pins must be a table (our pin = kit pin)")
    return t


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
    key = f"{gds} {gds.stat().st_mtime_ns} {(ROOT / 'flow' / 'magic' / 'ext.tcl').stat().st_mtime_ns}\n"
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

    def __init__(self, net, subckt, c, pins=None):
        self.net = pathlib.Path(net).resolve()
        if not self.net.is_file():
            raise TwinError(f"no netlist {self.net}")
        self.subckt = subckt
        self.inputs, self.outputs, self.function = c["inputs"], c["outputs"], c["function"]
        if len(self.outputs) != 1:
            raise TwinError(f"cells/{c['name']}: the twin bench measures one output, the cell has {self.outputs}")
        self.pins = {p: (pins or {}).get(p, p) for p in self.inputs + self.outputs}
        self.ports = ports_of(self.net, subckt)

    def mapping(self, nodes, vp, vb):
        m = {"VGND": "0", "VNB": "0", "VPWR": vp, "VPB": vb}
        m.update({self.pins[p]: n for p, n in nodes.items()})
        return m


def timing_deck(dut, cv, b, title):
    """Every case of one netlist at one corner in one transient: one DUT copy per (pin, side state), each with its
    own driver, supplies and load (the copies share only ideal sources, so they do not disturb each other)."""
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
        d, r, e = max(((r[f"{e}_ns"], r, e) for r in rows for e in ("rise", "fall")), key=lambda x: x[0])
        out[cname] = {"worst_delay_ns": d, "worst_edge": e, "worst_pin": r["pin"], "worst_side": r["side"],
                      "energy_pj": max(r["energy_pj"] for r in rows), "cases": rows}
    return out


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
            nodes[dut.outputs[0]] = f"y{s}"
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


def measure_all(dut_by_corner, spec, b, run, title, leakage=True):
    """Timing and energy at the bench's corners (each with its own netlist: ours differ by rc), leakage at the
    leakage corners."""
    timing = {}
    for cname in b["corners"]:
        sub = dict(b, corners=[cname])
        timing.update(measure_timing(dut_by_corner[cname], spec, sub, run, title))
    leak = {}
    if leakage:
        gmin = spec["characterisation"]["leakage_gmin"]
        for cname in b["leakage_corners"]:
            sub = dict(b, leakage_corners=[cname])
            leak.update(measure_leakage(dut_by_corner[cname], spec, sub, gmin, run))
    return {"timing": timing, "leakage_nw": leak}


# ----------------------------------------------------------------------------------------------------------------
# judging
def judge(cell, ours, kit, targets, b):
    """One row per target figure: {"id", "what", "ours", "kit", "met"}; met = ours no worse (<=) than the kit's."""
    rows = []
    if "sites" in targets:
        rows.append({"id": f"twin.{cell}.sites", "what": "width in sites", "ours": ours["sites"],
                     "kit": kit["sites"], "met": ours["sites"] <= kit["sites"]})
    for cname in b["corners"]:
        o, k = ours["timing"][cname], kit["timing"][cname]
        if "delay" in targets:
            rows.append({"id": f"twin.{cell}.delay.{cname}", "what": f"worst path delay at {cname} (ns)",
                         "ours": o["worst_delay_ns"], "kit": k["worst_delay_ns"],
                         "met": o["worst_delay_ns"] <= k["worst_delay_ns"]})
        if "energy" in targets:
            rows.append({"id": f"twin.{cell}.energy.{cname}", "what": f"energy from VPWR per input cycle at {cname} (pJ)",
                         "ours": o["energy_pj"], "kit": k["energy_pj"], "met": o["energy_pj"] <= k["energy_pj"]})
    return rows


def reproduce(kit_cell, kit_fig, t):
    """The kit's figures against the issue's (twins.toml [reference.<kit cell>]): {figure: (measured, issue, rel)}."""
    ref = reference_cells(t).get(kit_cell)
    if not ref:
        return {}
    out = {}
    for cname, v in (ref.get("delay_ns") or {}).items():
        m = kit_fig["timing"][cname]["worst_delay_ns"]
        out[f"delay.{cname}"] = (m, v, m / v - 1)
    for cname, v in (ref.get("energy_pj") or {}).items():
        m = kit_fig["timing"][cname]["energy_pj"]
        out[f"energy.{cname}"] = (m, v, m / v - 1)
    if "slow_edge" in ref:
        for cname in t["bench"]["corners"]:
            out[f"slow_edge.{cname}"] = (kit_fig["timing"][cname]["worst_edge"], ref["slow_edge"], None)
    return out


def reference_cells(t):
    """{kit cell: the issue's figures} from twins.toml [reference.<kit cell>]."""
    return {k: v for k, v in (t.get("reference") or {}).items() if isinstance(v, dict)}


# ----------------------------------------------------------------------------------------------------------------
# run: every logic cell
def kit_figures(kit_cell, c, pins, spec, t, cache):
    """The kit twin's figures (measured once per kit cell and run)."""
    if kit_cell not in cache:
        b = t["bench"]
        net = kit_netlist(kit_cell)
        dut = Dut(net, kit_cell, c, pins)
        corners = set(b["corners"]) | set(b["leakage_corners"])
        fig = measure_all({cn: dut for cn in corners}, spec, b, RUNS / "kit" / kit_cell, kit_cell)
        fig["sites"] = kit_sites(kit_cell, spec["library"]["site_width_um"])
        fig["netlist"] = str(net.relative_to(ROOT)) if net.is_relative_to(ROOT) else str(net)
        fig["devices"] = check_hv(net)
        cache[kit_cell] = fig
    return cache[kit_cell]


def run_cell(cell, c, spec, t, cache):
    b = t["bench"]
    tw = (t.get("twin") or {}).get(cell)
    rep = {"cell": cell, "step": "twin", "name": c["name"]}
    if tw is None:
        rep.update({"status": "no twin", "pass": False, "figure": "no twin",
                    "detail": f"no [twin.{cell}] in {TWINS.relative_to(ROOT)}", "targets": []})
        return rep
    kit = kit_figures(tw["kit"], c, tw.get("pins", {}), spec, t, cache)
    rep.update({"twin": tw["kit"], "kit": kit, "targets_named": tw["targets"]})
    corners = set(b["corners"]) | set(b["leakage_corners"])
    nets = {cn: our_netlist(c, corner(spec, cn)["rc"]) for cn in corners}
    missing = sorted({str((BUILD / "ext" / corner(spec, cn)["rc"] / f"{c['name']}.spice").relative_to(ROOT))
                      for cn, n in nets.items() if n is None})
    if missing:
        rep.update({"status": "missing", "pass": False, "figure": "missing",
                    "detail": "no extracted netlist " + ", ".join(missing) + " (the cell is not drawn or not "
                              "extracted: `make library`)",
                    "targets": [{"id": f"twin.{cell}.extracted", "what": "extracted netlist", "ours": None,
                                 "kit": kit["netlist"], "met": False}] if tw["targets"] else []})
        return rep
    duts = {cn: Dut(n, c["name"], c) for cn, n in nets.items()}
    ours = measure_all(duts, spec, b, RUNS / cell, c["name"])
    ours["sites"], ours["sites_from"] = our_sites(c, spec["library"]["site_width_um"])
    ours["netlists"] = {cn: str(n.relative_to(ROOT)) for cn, n in nets.items()}
    for n in set(nets.values()):
        check_hv(n)
    rows = judge(cell, ours, kit, tw["targets"], b)
    ok = all(r["met"] for r in rows)
    rep.update({"status": "measured", "pass": ok, "ours": ours, "targets": rows,
                "figure": {r["id"].split(".", 2)[2]: r["met"] for r in rows} or "compared only",
                "detail": ("every target met" if ok else "not met: " + ", ".join(r["id"] for r in rows if not r["met"]))
                          if rows else "compared only (no targets named)"})
    return rep


def run(cells_named, spec, t):
    cells = logic_cells()
    unknown = [x for x in cells_named if x not in cells]
    if unknown:
        raise TwinError(f"not a logic cell under cells/: {', '.join(unknown)}")
    todo = cells_named or list(cells)
    REPORTS.mkdir(parents=True, exist_ok=True)
    cache = {}
    # the kit twins first (shared by cells), then our cells, two ngspice at a time (one thread each)
    with ThreadPoolExecutor(max_workers=int(t["bench"]["jobs"])) as ex:
        futs = []
        for cell in todo:
            tw = (t.get("twin") or {}).get(cell)
            if tw and tw["kit"] not in cache:
                cache[tw["kit"]] = None
                futs.append(ex.submit(lambda k=tw["kit"], c=cells[cell], p=tw.get("pins", {}): (k, kit_figures(
                    k, c, p, spec, t, {}))))
        for f in futs:
            k, fig = f.result()
            cache[k] = fig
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
         "bench with the ngspice CLI. Targets (issue 5) in tests/cases/twins.toml; a target not met has a row in",
         "tests/unmet.toml (tests/test_twins.py checks both ways).",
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
    # the bench against the kit figures
    refs = reference_cells(t)
    kit_figs = {r["twin"]: r["kit"] for r in reps if r.get("kit")}
    if refs:
        L += ["## The kit's figures: this bench vs the issue", "", "| kit cell | figure | this bench | issue | diff |",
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
        if r.get("status") != "measured":
            L.append(f"| {r['cell']} | {r.get('twin', '-')} | {r.get('status')} | "
                     f"{r.get('detail', '')} | | {'no' if r.get('targets') else '-'} |")
            continue
        o, k = r["ours"], r["kit"]
        named = set(r["targets_named"])
        L.append(f"| {r['cell']} | {r['twin']} | width (sites) | {o['sites']} | {k['sites']} | "
                 f"{('yes' if o['sites'] <= k['sites'] else 'NO') if 'sites' in named else '(not a target)'} |")
        for cn in b["corners"]:
            ot, kt = o["timing"][cn], k["timing"][cn]
            for key, what, nd in (("worst_delay_ns", "worst delay (ns)", 3), ("energy_pj", "energy (pJ)", 3)):
                tgt = "delay" if key.startswith("worst") else "energy"
                extra = (f" {ot['worst_pin']} {ot['worst_edge']} / {kt['worst_pin']} {kt['worst_edge']}"
                         if tgt == "delay" else "")
                met = ("yes" if ot[key] <= kt[key] else "NO") if tgt in named else "(not a target)"
                L.append(f"| {r['cell']} | {r['twin']} | {what} {cn}{extra} | {fnum(ot[key], nd)} | "
                         f"{fnum(kt[key], nd)} | {met} |")
    L.append("")
    L += ["## Leakage per input state (nW)", ""]
    for r in reps:
        if r.get("status") != "measured":
            continue
        c = signoff.load_cell(r["cell"])
        L += [f"{r['cell']} vs {r['twin']} (state = {' '.join(c['inputs'])}):", "",
              "| state | " + " | ".join(f"ours {cn} | kit {cn}" for cn in b["leakage_corners"]) + " |",
              "|---|" + "---|---|" * len(b["leakage_corners"])]
        for st in r["ours"]["leakage_nw"][b["leakage_corners"][0]]:
            L.append(f"| {st} | " + " | ".join(f"{r['ours']['leakage_nw'][cn][st]:.3g} | "
                                              f"{r['kit']['leakage_nw'][cn][st]:.3g}"
                                              for cn in b["leakage_corners"]) + " |")
        L.append("")
    pathlib.Path(path).write_text("\n".join(L).rstrip() + "\n")
    print(f"twins: wrote {pathlib.Path(path).relative_to(ROOT) if pathlib.Path(path).is_relative_to(ROOT) else path}")


# ----------------------------------------------------------------------------------------------------------------
# measure (one netlist) and sizing (schematic variants)
def measure_one(net, subckt, cell, spec, t, kit_cell=None, tag=None):
    """One netlist with cell's pins and function under the bench (timing only); judged against kit_cell if given."""
    c = signoff.load_cell(cell)
    b = t["bench"]
    dut = Dut(net, subckt, c)
    tag = tag or subckt
    fig = measure_all({cn: dut for cn in b["corners"]}, spec, b, RUNS / "measure" / tag, tag, leakage=False)
    out = {"netlist": str(dut.net), "subckt": subckt, "cell": cell, "timing": fig["timing"]}
    if kit_cell:
        tw = next((v for v in (t.get("twin") or {}).values() if v["kit"] == kit_cell), {})
        kit = kit_figures(kit_cell, c, tw.get("pins", {}), spec, t, {})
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
        kit = kit_figures(tw["kit"], c, tw.get("pins", {}), spec, t, {})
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
