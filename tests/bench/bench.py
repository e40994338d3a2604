"""Independent SPICE bench: its own decks (not gc-char's code path), run with the ngspice binary in batch
mode, measured with ngspice's own .meas. It re-simulates a cell's arcs at the table points of a Liberty
and its leakage states, and reads the conditions (thresholds, indices, function, corner) from that
Liberty and the spec only.

Definitions it shares with the Liberty header (they are the Liberty's conventions, not gc-char's code):
  delay at the input/output thresholds, transition between the slew thresholds, input ramp linear with
  its slew-threshold time equal to index_1; internal energy of an output edge = energy drawn from the
  supplies VPWR and VPB between the input edge and the next one, minus C_load*VDD^2/2; pin capacitance
  = input charge over an input edge / VDD with the arc sensitised; leakage = -sum(V*I) over the sources.
"""
import os
import pathlib
import re
import shutil
import subprocess
import itertools

import liberty as L

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


class BenchError(Exception):
    pass


def models_lib():
    """The kit's whole combined library, on purpose: the bench is the independent check, so it does not share
    gc-char's trimmed model file (crates/gc-char/src/models.rs) or its assumption that the two g5v0d10v5
    subcircuits, the parameter files and models_global are all a cell needs; tests/test_models_trim.py compares
    the two. The cost is one full load (about 4-5 s) per bench run, one run per cell and corner."""
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    p = pathlib.Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not p.is_file():
        raise BenchError(f"nokit: no SPICE models at {p} (PDK_ROOT='{root}')")
    return p


def netlist(cell_name, short, rc="nom"):
    """The extracted netlist of the corner's RC (build/ext/<rc>) if present, else the hand schematic."""
    ext = BUILD / "ext" / rc / f"{cell_name}.spice"
    if ext.is_file():
        return ext, "extracted"
    return ROOT / "cells" / short / f"{cell_name}.spice", "schematic"


def subckt_ports(path, name):
    text = pathlib.Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            return [p for p in w[2:] if "=" not in p]
    raise BenchError(f"{path}: no .subckt {name}")


def lib_conditions(lib):
    """Thresholds (fractions), VDD, temperature and the process from a Liberty."""
    th = {k: float(lib.attr(k)) / 100.0 for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    oc = lib.groups("operating_conditions")[0]
    return th, float(oc.attr("voltage")), float(oc.attr("temperature")), oc.name()


def cell_pins(cg):
    ins, outs = [], []
    for p in cg.groups("pin"):
        (ins if p.attr("direction") == "input" else outs).append(p.name())
    return ins, outs


class Deck:
    """One ngspice batch run: the circuit plus a .control script; results from `print` lines."""

    def __init__(self, cell_name, short, process, temp, vdd, inputs, outputs, gmin, net=None, subckt=None, rc="nom"):
        self.net, self.kind = (net, "given") if net else netlist(cell_name, short, rc)
        subckt = subckt or cell_name
        ports = subckt_ports(self.net, subckt)
        conn = []
        for p in ports:
            P = p.upper()
            if P in (i.upper() for i in inputs):
                conn.append("n" + p.lower())
            elif P in (o.upper() for o in outputs):
                conn.append("n" + p.lower())
            elif P in ("VPWR",):
                conn.append("pwr")
            elif P in ("VPB",):
                conn.append("pb")
            elif P in ("VGND", "VNB"):
                conn.append("0")
            else:
                raise BenchError(f"{self.net}: unknown port {p}")
        self.vdd = vdd
        self.inputs = inputs
        self.outputs = outputs
        self.lines = [
            f"* bench {cell_name} {process} {temp}C {vdd}V ({self.kind} netlist)",
            f'.lib "{models_lib()}" {process}',
            f'.include "{self.net}"',
            f".option gmin={gmin}",
            f".temp {temp}",
            f"VSUP pwr 0 {vdd}",
            f"VWELL pb 0 {vdd}",
        ]
        for i in inputs:
            self.lines.append(f"VIN{i.lower()} n{i.lower()} 0 pwl(0 0 1n 0)")
        self.lines.append(f"XCELL {' '.join(conn)} {subckt}")
        for o in outputs:
            self.lines.append(f"CLOAD{o.lower()} n{o.lower()} 0 1f")
        self.ctl = ["set num_threads=1"]
        self.tags = []

    def run(self, workdir, name):
        workdir.mkdir(parents=True, exist_ok=True)
        deck = workdir / f"{name}.sp"
        deck.write_text("\n".join(self.lines + [".control"] + self.ctl + [".endc", ".end"]) + "\n")
        p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=workdir)
        (workdir / f"{name}.out").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
        vals = {}
        for m in re.finditer(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
            vals[m.group(1)] = float(m.group(2))
        errs = [l for l in p.stderr.splitlines() if re.search(r"error|too small|singular|aborted", l, re.I)]
        fails = [l for l in p.stdout.splitlines() if "failed" in l.lower() and "meas" in l.lower()]
        missing = [t for t in self.tags if t not in vals]
        if p.returncode != 0 or errs or fails or missing:
            raise BenchError(f"bench {name}: ngspice rc {p.returncode}; {errs[:3]} {fails[:3]} "
                             f"missing {missing[:5]} (see {workdir / (name + '.out')})")
        return vals


def sensitising(function, inputs, pin):
    """First state of the other inputs under which `pin` toggles the output, and the sense seen there."""
    others = [i for i in inputs if i != pin]
    for combo in itertools.product([False, True], repeat=len(others)):
        v = dict(zip(others, combo))
        f0 = L.eval_bool(function, {**v, pin: False})
        f1 = L.eval_bool(function, {**v, pin: True})
        if f0 != f1:
            return v, f1
    raise BenchError(f"{pin} never controls {function}")


def spec_corner(corner):
    import tomllib
    sp = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
    with open(sp, "rb") as f:
        return tomllib.load(f)["corners"][corner]


def resim_cell(lib_path, cell_name, short, points="all", workdir=None, gmin=None, net=None, subckt=None, at=None):
    """Re-simulate every arc of a cell at the given table points ("all" or a list of (i, j)) and its
    pin capacitances and leakage states. With `at` = [(slew_ns, load_pf), ...] it simulates those
    conditions instead (keys are the tuples); `net`/`subckt` simulate another netlist under the
    Liberty's conditions (the kit's cell, for the report). Returns a dict of measured figures:
      arcs[(pin, out)][(i, j)] = {cell_rise, cell_fall, rise_transition, fall_transition, rise_power,
                                  fall_power, sense}
      caps[pin] = (rise, fall); leak[state-tuple] = nW; states listed in `inputs` order."""
    lib = L.read(lib_path)
    cg = L.cell(lib, cell_name)
    th, vdd, temp, corner = lib_conditions(lib)
    process, rc = spec_corner(corner)["process"], spec_corner(corner)["rc"]
    ins, outs = cell_pins(cg)
    out = outs[0]
    function = cg.group("pin", out).attr("function")
    tg0 = cg.group("pin", out).groups("timing")[0]
    idx1, idx2 = L.table_index(lib, tg0.group("cell_rise"))
    if points == "all":
        points = [(i, j) for i in range(len(idx1)) for j in range(len(idx2))]
    cond = {p: (idx1[p[0]], idx2[p[1]]) for p in points}
    if at is not None:
        cond = {p: p for p in at}
    workdir = workdir or (BUILD / "run" / "bench" / short)
    d = Deck(cell_name, short, process, temp, vdd, ins, outs, gmin, net, subckt, rc)
    lo_r, hi_r = th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]
    lo_f, hi_f = th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]
    plan = []
    n = 0
    for pin in ins:
        side, f1 = sensitising(function, ins, pin)
        for (i, j), (slew, load) in cond.items():
            fr, ff = slew / (hi_r - lo_r) * 1e-9, slew / (hi_f - lo_f) * 1e-9
            win = max(fr, ff) + 5e-9 + load * 100e-9
            t1, t2 = 0.2e-9, 0.2e-9 + win
            tend = t2 + win
            tmax = max(1e-12, min(max(fr, ff) / 50, 5e-12))
            tag = f"p{n}"
            n += 1
            for k in ins:
                src = f"vin{k.lower()}"
                if k == pin:
                    d.ctl.append(f"alter @{src}[pwl] = [ 0 0 {t1} 0 {t1 + fr} {vdd} {t2} {vdd} {t2 + ff} 0 {tend} 0 ]")
                else:
                    lv = vdd if side[k] else 0
                    d.ctl.append(f"alter @{src}[pwl] = [ 0 {lv} {tend} {lv} ]")
            d.ctl.append(f"alter cload{out.lower()} = {load * 1e-12}")
            d.ctl.append(f"tran 1p {tend} 0 {tmax}")
            a, y = f"v(n{pin.lower()})", f"v(n{out.lower()})"
            # output level before each input edge and at the end: the sense as simulated
            m = [f"meas tran {tag}_y0 find {y} at={t1}",
                 f"meas tran {tag}_y1 find {y} at={t2}",
                 f"meas tran {tag}_y2 find {y} at={tend - 1e-12}"]
            # input rise edge (window t1..t2) then input fall edge (t2..tend)
            for e, (ta, tb, in_dir) in enumerate([(t1, t2, "rise"), (t2, tend, "fall")]):
                od = ("rise" if f1 else "fall") if in_dir == "rise" else ("fall" if f1 else "rise")
                ith = th[f"input_threshold_pct_{in_dir}"] * vdd
                oth = th[f"output_threshold_pct_{od}"] * vdd
                lo, hi = th[f"slew_lower_threshold_pct_{od}"] * vdd, th[f"slew_upper_threshold_pct_{od}"] * vdd
                first, second = (lo, hi) if od == "rise" else (hi, lo)
                m += [
                    f"meas tran {tag}_d{e} trig {a} val={ith} {in_dir}=1 td={ta} targ {y} val={oth} {od}=1 td={ta}",
                    f"meas tran {tag}_s{e} trig {y} val={first} {od}=1 td={ta} targ {y} val={second} {od}=1 td={ta}",
                    f"meas tran {tag}_e{e} integ i(vsup) from={ta} to={tb}",
                    f"meas tran {tag}_w{e} integ i(vwell) from={ta} to={tb}",
                    f"meas tran {tag}_q{e} integ i(vin{pin.lower()}) from={ta} to={tb}",
                ]
                d.tags += [f"{tag}_d{e}", f"{tag}_s{e}", f"{tag}_e{e}", f"{tag}_w{e}", f"{tag}_q{e}"]
            d.tags += [f"{tag}_y0", f"{tag}_y1", f"{tag}_y2"]
            d.ctl += m
            d.ctl.append("destroy all")
            plan.append((tag, pin, (i, j), load, f1))
    # leakage: every input state, DC operating point
    states = list(itertools.product([False, True], repeat=len(ins)))
    for s, st in enumerate(states):
        for k, v in zip(ins, st):
            lv = vdd if v else 0
            d.ctl.append(f"alter @vin{k.lower()}[pwl] = [ 0 {lv} 1e-9 {lv} ]")
        d.ctl.append("op")
        srcs = ["vsup", "vwell"] + [f"vin{k.lower()}" for k in ins]
        for src in srcs:
            d.ctl.append(f"let lk{s}_{src} = {src}#branch")
            d.ctl.append(f"print lk{s}_{src}")
            d.tags.append(f"lk{s}_{src}")
        d.ctl.append("destroy all")
    vals = d.run(workdir, f"{short}_{corner}")
    res = {"arcs": {}, "caps": {}, "leak": {}, "netlist": d.kind, "corner": corner, "vdd": vdd,
           "index": (idx1, idx2), "inputs": ins, "output": out}
    tol = 0.01 * vdd
    for tag, pin, (i, j), load, f1 in plan:
        y0, y1, y2 = vals[f"{tag}_y0"], vals[f"{tag}_y1"], vals[f"{tag}_y2"]
        # settled at the rails before each edge?
        for yv in (y0, y1, y2):
            if min(abs(yv), abs(yv - vdd)) > tol:
                raise BenchError(f"bench {cell_name} {pin}->{out} point {(i, j)}: output not settled ({yv} V)")
        sense = "negative_unate" if (y0 > vdd / 2 and y1 < vdd / 2) else (
            "positive_unate" if (y0 < vdd / 2 and y1 > vdd / 2) else "non_unate")
        esw = 0.5 * load * 1e-12 * vdd * vdd
        e_in_rise = -(vals[f"{tag}_e0"] + vals[f"{tag}_w0"]) * vdd - esw
        e_in_fall = -(vals[f"{tag}_e1"] + vals[f"{tag}_w1"]) * vdd - esw
        r_in = dict(delay=vals[f"{tag}_d0"], slew=vals[f"{tag}_s0"], energy=e_in_rise)
        f_in = dict(delay=vals[f"{tag}_d1"], slew=vals[f"{tag}_s1"], energy=e_in_fall)
        o_rise, o_fall = (r_in, f_in) if f1 else (f_in, r_in)
        res["arcs"].setdefault((pin, out), {})[(i, j)] = {
            "cell_rise": o_rise["delay"] * 1e9, "rise_transition": o_rise["slew"] * 1e9,
            "cell_fall": o_fall["delay"] * 1e9, "fall_transition": o_fall["slew"] * 1e9,
            "rise_power": o_rise["energy"] * 1e12, "fall_power": o_fall["energy"] * 1e12,
            "sense": sense,
        }
        res["caps"].setdefault(pin, {})[(i, j)] = (-vals[f"{tag}_q0"] / vdd * 1e12, vals[f"{tag}_q1"] / vdd * 1e12)
    for s, st in enumerate(states):
        p = -vdd * (vals[f"lk{s}_vsup"] + vals[f"lk{s}_vwell"])
        for k, v in zip(ins, st):
            p += -(vdd if v else 0) * vals[f"lk{s}_vin{k.lower()}"]
        res["leak"][st] = p * 1e9
    return res
