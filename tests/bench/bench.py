"""Independent SPICE bench: its own decks (not gc-char's code path), run with the ngspice binary in batch
mode, measured with ngspice's own .meas. It re-simulates a cell's arcs at the table points of a Liberty
and its leakage states, and reads the conditions (thresholds, indices, function, corner) from that
Liberty and the spec only.

Definitions it shares with the Liberty header (they are the Liberty's conventions, not gc-char's code):
  delay at the input/output thresholds, transition between the slew thresholds, input ramp linear with
  its slew-threshold time equal to index_1; internal energy of an output edge = energy drawn from the
  supplies VPWR and VPB between the input edge and the next one, minus C_load*VDD^2/2; pin capacitance
  = input charge over an input edge / VDD with the arc sensitised; leakage = -sum(V*I) over the sources.
  - Hold time: each input state is held W = full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * C_load (below),
    the same W as the Liberty header states (checked: a Liberty stating another W stops the bench). The
    inner node of a series stack (nor2_1's x, aoi21_1's n1) drifts on below threshold for microseconds
    after the output has settled, drawing charge from VPB, so an edge's energy depends on W (nor2_1 A->Y
    fall: +1e-16 J from a 2.2 ns to a 5.2 ns hold, 7 % of that entry): W is part of the definition.
  - Side inputs: for a pin with several sensitising states of the other inputs, the bench simulates every
    state at the middle table point and takes, per output edge, the state with the largest delay (the
    first on a tie); that edge's tables and the capacitance of the input edge that causes it come from it.
  - Leakage: evaluated by Kirchhoff's current law from the currents at 0 V, P = VDD * I(VGND + VNB) +
    sum((VDD - V_in) * I_in): ngspice gives a 3.3 V source's branch current with an absolute error near
    1e-16 A (the sum over VPWR and VPB of a stacked state moved by 14 % between solvers and source
    topologies), while the return current at 0 V agrees to 0.6 %.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import itertools

import liberty as L

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "flow"))
from worst import least  # noqa: E402  (tests/test_bench_worst.py: both orders)

# The hold time of each input state, W = full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load: the
# internal-energy window of the Liberty header (its definition, see the docstring), long enough for the
# output to settle within 1 % of its rail at every table point of every corner.
WINDOW_BASE_NS = 2.0
WINDOW_NS_PER_PF = 150.0
_WINDOW_RE = re.compile(r"W = full ramp \+ ([0-9.eE+-]+) ns \+ ([0-9.eE+-]+) ns/pF")


class BenchError(Exception):
    pass


def rail_distance(v, vdd):
    """Distance of v from the nearer rail (V): an output settled at a rail is within 1 % of VDD of it."""
    return least((abs(v), abs(v - vdd)), what="distance from the rails")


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
    """The extracted netlist of the corner's RC (build/ext/<rc>) if present, else the schematic
    (cells/<cell>/<name>.spice, written as source)."""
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
            elif P == "VGND":
                conn.append("rtn")
            elif P == "VNB":
                conn.append("rnb")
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
            # ground and substrate return through 0 V sources: leakage is read from them (docstring)
            "VRTN rtn 0 0",  # ("gnd" would be ngspice's ground itself)
            "VRNB rnb 0 0",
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


def sensitising_states(function, inputs, pin):
    """Every state of the other inputs under which `pin` toggles the output, with the output for `pin`
    high there: [(state dict, f1), ...]."""
    others = [i for i in inputs if i != pin]
    out = []
    for combo in itertools.product([False, True], repeat=len(others)):
        v = dict(zip(others, combo))
        f0 = L.eval_bool(function, {**v, pin: False})
        f1 = L.eval_bool(function, {**v, pin: True})
        if f0 != f1:
            out.append((v, f1))
    if not out:
        raise BenchError(f"{pin} never controls {function}")
    return out


def when(state):
    """A state dict as a Liberty expression ("!A1&A2")."""
    return "&".join(k if v else f"!{k}" for k, v in state.items())


def stated_window(lib_path):
    """(base ns, ns per pF) of the hold time W that the Liberty's header states."""
    m = _WINDOW_RE.search(pathlib.Path(lib_path).read_text())
    if not m:
        raise BenchError(f"{lib_path}: the header does not state the hold time 'W = full ramp + ... ns + ... ns/pF'")
    return float(m.group(1)), float(m.group(2))


def spec_corner(corner):
    import tomllib
    sp = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
    with open(sp, "rb") as f:
        return tomllib.load(f)["corners"][corner]


def _transient(d, tag, ins, pin, side, f1, th, vdd, slew, load, out):
    """Append one transient to deck `d`: `pin` rises at t1 and falls at t2 = t1 + W, the other inputs at
    `side`; measures tagged `tag`. Returns nothing (results are read by _edges)."""
    lo_r, hi_r = th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]
    lo_f, hi_f = th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]
    fr, ff = slew / (hi_r - lo_r) * 1e-9, slew / (hi_f - lo_f) * 1e-9
    win = max(fr, ff) + (WINDOW_BASE_NS + WINDOW_NS_PER_PF * load) * 1e-9
    t1, t2 = 0.2e-9, 0.2e-9 + win
    tend = t2 + win
    tmax = max(1e-12, min(max(fr, ff) / 50, 5e-12))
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


def _edges(vals, tag, f1, load, vdd, what):
    """The output edges of one transient: {"rise": {...}, "fall": {...}, "sense", "q": (rise, fall)}."""
    y0, y1, y2 = vals[f"{tag}_y0"], vals[f"{tag}_y1"], vals[f"{tag}_y2"]
    tol = 0.01 * vdd
    # settled at the rails before each edge?
    for yv in (y0, y1, y2):
        if rail_distance(yv, vdd) > tol:
            raise BenchError(f"bench {what}: output not settled ({yv} V) at the end of a hold")
    sense = "negative_unate" if (y0 > vdd / 2 and y1 < vdd / 2) else (
        "positive_unate" if (y0 < vdd / 2 and y1 > vdd / 2) else "non_unate")
    esw = 0.5 * load * 1e-12 * vdd * vdd
    e_in_rise = -(vals[f"{tag}_e0"] + vals[f"{tag}_w0"]) * vdd - esw
    e_in_fall = -(vals[f"{tag}_e1"] + vals[f"{tag}_w1"]) * vdd - esw
    r_in = dict(delay=vals[f"{tag}_d0"], slew=vals[f"{tag}_s0"], energy=e_in_rise)
    f_in = dict(delay=vals[f"{tag}_d1"], slew=vals[f"{tag}_s1"], energy=e_in_fall)
    o_rise, o_fall = (r_in, f_in) if f1 else (f_in, r_in)
    q = (-vals[f"{tag}_q0"] / vdd * 1e12, vals[f"{tag}_q1"] / vdd * 1e12)
    return {"rise": o_rise, "fall": o_fall, "sense": sense, "q": q}


def resim_cell(lib_path, cell_name, short, points="all", workdir=None, gmin=None, net=None, subckt=None, at=None,
               sides=None, pins=None, netlist_kind=None, other_load=None):
    """Re-simulate every arc of a cell at the given table points ("all" or a list of (i, j)) and its
    pin capacitances and leakage states. With `at` = [(slew_ns, load_pf), ...] it simulates those
    conditions instead (keys are the tuples); `net`/`subckt` simulate another netlist under the
    Liberty's conditions (the kit's cell, for the report). `sides` = {pin: {other input: bool}} forces
    a pin's side state (both edges) instead of the worst one; `pins` limits the arcs to those pins
    (leakage is then skipped). Returns a dict of measured figures:
      arcs[(pin, out)][(i, j)] = {cell_rise, cell_fall, rise_transition, fall_transition, rise_power,
                                  fall_power, sense}
      caps[pin] = (rise, fall); leak[state-tuple] = nW; states listed in `inputs` order;
      sides[pin] = {"rise": when, "fall": when, "trials": {when: (cell_rise, cell_fall) at the middle point}}.
    netlist_kind "schematic" simulates the source schematic even where an extracted netlist exists (None: as
    netlist()). other_load: a pass-input cell's load on the outputs other than the arc's (passin.PassBench).
    A cell with pass inputs (an input net at a device's source or drain in its schematic) goes to
    passin.resim_pass_cell (its pins driven through the spec's driving cell, tables keyed by the pin transition)."""
    if net is None:
        import passin
        if passin.cell_pass_inputs(cell_name, short):
            return passin.resim_pass_cell(lib_path, cell_name, short, points, workdir, gmin, at=at, sides=sides,
                                          pins=pins, netlist_kind=netlist_kind, other_load=other_load)
        if netlist_kind == "schematic":
            net, subckt = ROOT / "cells" / short / f"{cell_name}.spice", cell_name
    lib = L.read(lib_path)
    cg = L.cell(lib, cell_name)
    th, vdd, temp, corner = lib_conditions(lib)
    if stated_window(lib_path) != (WINDOW_BASE_NS, WINDOW_NS_PER_PF):
        raise BenchError(f"{lib_path}: states the hold time W = full ramp + {stated_window(lib_path)[0]} ns + "
                         f"{stated_window(lib_path)[1]} ns/pF, the bench uses {WINDOW_BASE_NS} ns + {WINDOW_NS_PER_PF} ns/pF")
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
    arc_pins = [p for p in ins if pins is None or p in pins]

    # side states: every sensitising state of a pin at the middle table point, the worst per output edge
    pick = {}
    sel = Deck(cell_name, short, process, temp, vdd, ins, outs, gmin, net, subckt, rc)
    mid = (idx1[len(idx1) // 2], idx2[len(idx2) // 2])
    trial_plan = []
    for pin in arc_pins:
        cands = sensitising_states(function, ins, pin)
        if sides and pin in sides:
            forced = [c for c in cands if c[0] == sides[pin]]
            if not forced:
                raise BenchError(f"{cell_name} {pin}: forced side state {sides[pin]} does not sensitise {function}")
            pick[pin] = {"rise": forced[0], "fall": forced[0], "trials": {}}
        elif len(cands) == 1:
            pick[pin] = {"rise": cands[0], "fall": cands[0], "trials": {}}
        else:
            for k, (side, f1) in enumerate(cands):
                tag = f"s{len(trial_plan)}"
                _transient(sel, tag, ins, pin, side, f1, th, vdd, mid[0], mid[1], out)
                trial_plan.append((tag, pin, side, f1))
    if trial_plan:
        sv = sel.run(workdir, f"{short}_{corner}_sides")
        for tag, pin, side, f1 in trial_plan:
            m = _edges(sv, tag, f1, mid[1], vdd, f"{cell_name} {pin}->{out} side state {when(side)}")
            p = pick.setdefault(pin, {"rise": None, "fall": None, "trials": {}, "_d": {}})
            p["trials"][when(side)] = (m["rise"]["delay"] * 1e9, m["fall"]["delay"] * 1e9)
            for edge in ("rise", "fall"):
                # strictly larger: the first state in order wins a tie
                if p[edge] is None or m[edge]["delay"] > p["_d"][edge]:
                    p[edge], p["_d"][edge] = (side, f1), m[edge]["delay"]
        for p in pick.values():
            p.pop("_d", None)

    d = Deck(cell_name, short, process, temp, vdd, ins, outs, gmin, net, subckt, rc)
    plan = []
    n = 0
    for pin in arc_pins:
        states = {when(s): (s, f1) for s, f1 in (pick[pin]["rise"], pick[pin]["fall"])}
        for (i, j), (slew, load) in cond.items():
            tags = {}
            for w, (side, f1) in states.items():
                tag = f"p{n}"
                n += 1
                _transient(d, tag, ins, pin, side, f1, th, vdd, slew, load, out)
                tags[w] = (tag, f1)
            plan.append((tags, pin, (i, j), load))
    # leakage: every input state, DC operating point
    states = leak_ops(d, ins, vdd) if pins is None else []
    vals = d.run(workdir, f"{short}_{corner}")
    res = {"arcs": {}, "caps": {}, "leak": {}, "netlist": d.kind, "corner": corner, "vdd": vdd,
           "index": (idx1, idx2), "inputs": ins, "output": out,
           "sides": {p: {"rise": when(v["rise"][0]), "fall": when(v["fall"][0]), "trials": v["trials"]}
                     for p, v in pick.items()}}
    for tags, pin, (i, j), load in plan:
        w_r, w_f = when(pick[pin]["rise"][0]), when(pick[pin]["fall"][0])
        what = f"{cell_name} {pin}->{out} point {(i, j)}"
        run = {w: _edges(vals, tag, f1, load, vdd, what) for w, (tag, f1) in tags.items()}
        o_rise, o_fall = run[w_r]["rise"], run[w_f]["fall"]
        senses = {r["sense"] for r in run.values()}
        res["arcs"].setdefault((pin, out), {})[(i, j)] = {
            "cell_rise": o_rise["delay"] * 1e9, "rise_transition": o_rise["slew"] * 1e9,
            "cell_fall": o_fall["delay"] * 1e9, "fall_transition": o_fall["slew"] * 1e9,
            "rise_power": o_rise["energy"] * 1e12, "fall_power": o_fall["energy"] * 1e12,
            "sense": senses.pop() if len(senses) == 1 else "non_unate",
        }
        # each input edge from the run whose output edge it causes (a rising input gives the output
        # rise where f1 is true)
        f1_r = pick[pin]["rise"][1]
        q_in_rise = run[w_r]["q"][0] if f1_r else run[w_f]["q"][0]
        q_in_fall = run[w_f]["q"][1] if f1_r else run[w_r]["q"][1]
        res["caps"].setdefault(pin, {})[(i, j)] = (q_in_rise, q_in_fall)
    res["leak"] = leak_values(vals, ins, vdd, states)
    return res


def leak_ops(d, ins, vdd):
    """Append to deck `d` one DC operating point per input state (inputs ideal DC sources); returns the states."""
    states = list(itertools.product([False, True], repeat=len(ins)))
    for s, st in enumerate(states):
        for k, v in zip(ins, st):
            lv = vdd if v else 0
            d.ctl.append(f"alter @vin{k.lower()}[pwl] = [ 0 {lv} 1e-9 {lv} ]")
        d.ctl.append("op")
        srcs = ["vrtn", "vrnb"] + [f"vin{k.lower()}" for k in ins]
        for src in srcs:
            d.ctl.append(f"let lk{s}_{src} = {src}#branch")
            d.ctl.append(f"print lk{s}_{src}")
            d.tags.append(f"lk{s}_{src}")
        d.ctl.append("destroy all")
    return states


def leak_values(vals, ins, vdd, states):
    """nW per input state: -sum(V*I) over VPWR, VPB and the inputs, by KCL from the currents at 0 V (docstring)."""
    out = {}
    for s, st in enumerate(states):
        p = vdd * (vals[f"lk{s}_vrtn"] + vals[f"lk{s}_vrnb"])
        for k, v in zip(ins, st):
            p += (vdd - (vdd if v else 0)) * vals[f"lk{s}_vin{k.lower()}"]
        out[st] = p * 1e9
    return out
