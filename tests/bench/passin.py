"""Independent bench for cells with pass inputs (an input net at a device's source or drain in the cell's
schematic: the CPL cell cplxor2_1's A and B). Its own decks, one ngspice process per cell and corner in pipe mode
(`ngspice -p`: the circuit and the kit's models loaded once, each transient sent as commands, so that the driver
ramp can be searched from here), measured with ngspice's own .meas. It implements the pass-input method that the
Liberty states (the contract shared with gc-char, not gc-char's code):

  - Drivers: every input pin is driven through its own copy of the spec's driving cell ([block.sdc] driving_cell,
    driving_pin), the same kind of netlist as the cell (extracted for the corner's rc, or the schematic), supplied
    from its own source VDRV (never booked to the cell); a side input is a DC level at its driver's input.
  - index_1 is the 20-80 % transition at the cell's pin: per arc and index_1 the driver's linear input ramp is
    searched (bracket, then regula falsi) until the pin transition at the middle load index is within SEARCH_REL of
    index_1 (0.1 %, as gc-char's SEARCH_TOL); that ramp serves every load of the row. Where the fastest
    ramp (RAMP_MIN_NS, 0-100 %) already gives a slower pin transition (the driver's floor) the row uses it. An
    inverter driver compresses its input edge: a 1.6 ns pin transition takes a 20-30 ns input ramp.
  - Arcs: a timing group with `when` is measured in that side state; one without `when` takes, per output edge,
    the sensitising state with the largest delay at the middle point (as bench.py does). Only the arc's output is
    loaded (index_2); every other output has no load (OTHER_OUTPUT_LOAD_PF; the contract leaves it open and the
    figures depend on it, so `other_load` can set it to a value or "same").
  - Delay: pin 50 % to output 50 %; transitions 20-80 %; internal energy of an output edge = energy from VPWR and
    VPB plus the energy into the cell through every input pin (integral of V_pin * I_pin) over the hold window W of
    bench.py, minus C_load * VDD^2 / 2; W's "full ramp" is the driver's input ramp of the row.
  - Pin capacitance of a pass input: charge from the driver into the pin over the input edge / VDD, at the middle
    index_1 row with every output loaded at its own max_capacitance (read from the Liberty: the largest load it
    lets the cell drive), the largest over the pin's arcs (rise and fall apart). A gate-only input of such a cell:
    the same at the middle load of the arc's output.
  - Leakage: as bench.py (inputs ideal DC sources, no drivers), its own batch run.
  Numerics: reltol 1e-5 (an edge's energy is a small difference of large supply and pin energies), the step
  ceiling from the row's pin transition as bench.py's, capped at 5 ps; identical transients run once.
"""
import itertools
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import bench as B
import liberty as L

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
from worst import greatest, least  # noqa: E402  (every worst-of here; tests/test_bench_worst.py: both orders)

ROOT = B.ROOT
BUILD = B.BUILD

RAMP_MIN_NS = 0.001          # the fastest driver input ramp (0-100 %), 1 ps
# the pin transition within 0.1 % of index_1: a slow row's internal energy is a few fJ left of ~50 fJ and moves by
# about 1e-4 pJ per 0.2 % of pin transition
SEARCH_REL = 0.001
SEARCH_STEPS = 16            # at most this many transients per row (both edges searched in each)
MAXCAP = "max_capacitance"   # the capacitance point's load of a pass input: every output at its max_capacitance
OTHER_OUTPUT_LOAD_PF = 0.0   # the outputs that are not the arc's own carry no load (see PassBench other_load)

_NUM = r"[-+0-9.eE]+"


def _spec():
    sp = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
    with open(sp, "rb") as f:
        return tomllib.load(f)


# ------------------------------------------------------------------------------------------------ the schematic
def subckt_devices(path, subckt):
    """[(instance, [nodes], model)] of the MOSFETs (M cards, X cards of a *fet* model) in .subckt `subckt`."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    devs, inside, found = [], False, False
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1].lower() == subckt.lower()
            found = found or inside
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0].upper() in "XM":
            words = [x for x in w[1:] if "=" not in x]
            if len(words) >= 5 and ("fet" in words[-1].lower() or w[0][0].upper() == "M"):
                devs.append((w[0], words[:-1], words[-1]))
    if not found:
        raise B.BenchError(f"{path}: no .subckt {subckt}")
    return devs


def pass_inputs(path, subckt, inputs):
    """The inputs whose net is a source or drain (node 1 or 3 of d g s b) of a device of the subcircuit."""
    sd = {n.lower() for _, nodes, _ in subckt_devices(path, subckt) for n in (nodes[0], nodes[2])}
    return [i for i in inputs if i.lower() in sd]


def cell_intent(short):
    p = ROOT / "cells" / short / "cell.toml"
    try:
        with open(p, "rb") as f:
            c = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise B.BenchError(f"{p}: {e}")
    for k in ("name", "inputs", "outputs"):
        if k not in c:
            raise B.BenchError(f"{p}: missing key '{k}'")
    return c


def cell_pass_inputs(cell_name, short):
    """Pass inputs of a cell, from its source schematic (never from its name)."""
    c = cell_intent(short)
    return pass_inputs(ROOT / "cells" / short / f"{cell_name}.spice", cell_name, c["inputs"])


# ------------------------------------------------------------------------------------------------ the driver
def driver(kind, rc):
    """The spec's driving cell: (name, netlist, input pin, output pin, inverting)."""
    sdc = _spec()["block"]["sdc"]
    name, pin = sdc["driving_cell"], sdc["driving_pin"]
    for t in sorted((ROOT / "cells").glob("*/cell.toml")):
        c = cell_intent(t.parent.name)
        if c["name"] != name:
            continue
        if len(c["inputs"]) != 1 or pin not in c["outputs"]:
            raise B.BenchError(f"{t}: driving cell {name} needs one input and output {pin}")
        f = c.get("function")
        f = f.get(pin) if isinstance(f, dict) else f
        if not isinstance(f, str):
            raise B.BenchError(f"{t}: function: no function for the driving pin {pin}")
        a = c["inputs"][0]
        if L.eval_bool(f, {a: False}) == L.eval_bool(f, {a: True}):
            raise B.BenchError(f"{t}: function {f!r} of the driving cell does not follow its input {a}")
        net = (BUILD / "ext" / rc / f"{name}.spice") if kind == "extracted" else (t.parent / f"{name}.spice")
        if not net.is_file():
            raise B.BenchError(f"no {kind} netlist of the driving cell {name} at {net}")
        return name, net, a, pin, not L.eval_bool(f, {a: True})
    raise B.BenchError(f"the spec's driving_cell {name} is no cell folder under {ROOT / 'cells'}")


# ------------------------------------------------------------------------------------------------ ngspice session
def larger_pair(a, b, what):
    """Entry by entry the larger of two (rise, fall) figures; a is None before the first one."""
    return list(b) if a is None else [greatest((x, y), what=what) for x, y in zip(a, b)]


class Pipe:
    """One ngspice process in pipe mode: the deck is loaded once, commands are sent and answered in turn. A
    transcript goes to `log`."""

    ERR = re.compile(r"error|too small|singular|aborted", re.I)

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=str(pathlib.Path(deck).parent))
        self.k = 0
        self.what = str(deck)
        self.cmd(["set num_threads=1"], [])
        if not self.circuit:
            raise B.BenchError(f"{deck}: ngspice loaded no circuit (see {log})")

    def cmd(self, lines, tags):
        """Send `lines`; returns {name: value} of the `name = value` lines; every tag must be there."""
        self.k += 1
        mark = f"@@bench{self.k}"
        self.p.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.log.write("".join(out))
                self.log.flush()
                raise B.BenchError(f"{self.what}: ngspice ended (rc {self.p.wait()}); see {self.log.name}")
            if line.strip() == mark:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        if self.k == 1:
            self.circuit = "Circuit:" in text
        vals = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^([a-z_0-9]+)\s*=\s*({_NUM})", text, re.M)}
        errs = [ln for ln in out if self.ERR.search(ln) and not ln.startswith("ngspice ")]
        fails = [ln for ln in out if "failed" in ln.lower()]
        missing = [t for t in tags if t not in vals]
        if errs or fails or missing:
            self.log.flush()
            raise B.BenchError(f"{self.what}: {[e.strip() for e in errs[:3]]} {[f.strip() for f in fails[:3]]} "
                               f"missing {missing[:5]} (see {self.log.name})")
        return vals

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        self.p.wait()
        self.log.close()


# ------------------------------------------------------------------------------------------------ the bench
class PassBench:
    def __init__(self, lib_path, cell_name, short, workdir, gmin, netlist_kind=None, other_load=None):
        """other_load: the load (pF) on the outputs that are not the arc's own, or "same" (the arc's load on every
        output); None = OTHER_OUTPUT_LOAD_PF. The contract does not fix it and the figures depend on it (cplxor2_1
        A->X with Y at the same load: delays up to +19 %, internal energy by more than a factor of 2)."""
        self.lib = L.read(lib_path)
        self.lib_path = lib_path
        self.cg = L.cell(self.lib, cell_name)
        self.name, self.short = cell_name, short
        self.th, self.vdd, self.temp, self.corner = B.lib_conditions(self.lib)
        if B.stated_window(lib_path) != (B.WINDOW_BASE_NS, B.WINDOW_NS_PER_PF):
            raise B.BenchError(f"{lib_path}: states the hold time W = full ramp + {B.stated_window(lib_path)[0]} ns + "
                               f"{B.stated_window(lib_path)[1]} ns/pF, the bench uses {B.WINDOW_BASE_NS} ns + "
                               f"{B.WINDOW_NS_PER_PF} ns/pF")
        sc = B.spec_corner(self.corner)
        self.process, self.rc = sc["process"], sc["rc"]
        self.ins, self.outs = B.cell_pins(self.cg)
        self.funcs = {o: self.cg.group("pin", o).attr("function") for o in self.outs}
        # a pass input's capacitance is measured with every output at its max_capacitance (the contract, item 4)
        self.maxcap = {o: float(self.cg.group("pin", o).attr("max_capacitance")) for o in self.outs}
        sch = ROOT / "cells" / short / f"{cell_name}.spice"
        self.pass_pins = pass_inputs(sch, cell_name, self.ins)
        ext = BUILD / "ext" / self.rc / f"{cell_name}.spice"
        if netlist_kind not in (None, "schematic", "extracted"):
            raise B.BenchError(f"netlist kind {netlist_kind!r}: expected schematic or extracted")
        self.kind = netlist_kind or ("extracted" if ext.is_file() else "schematic")
        self.net = ext if self.kind == "extracted" else sch
        if not self.net.is_file():
            raise B.BenchError(f"{cell_name}: no {self.kind} netlist at {self.net}")
        self.drv = driver(self.kind, self.rc)
        tg0 = self.cg.group("pin", self.outs[0]).groups("timing")[0]
        self.idx1, self.idx2 = L.table_index(self.lib, tg0.group("cell_rise"))
        self.mid1, self.mid2 = len(self.idx1) // 2, len(self.idx2) // 2
        self.gmin = gmin
        self.other_load = OTHER_OUTPUT_LOAD_PF if other_load is None else other_load
        if self.other_load != "same" and not isinstance(self.other_load, (int, float)):
            raise B.BenchError(f"other output load {other_load!r}: expected a number (pF) or 'same'")
        self.workdir = pathlib.Path(workdir or (BUILD / "run" / "bench" / short)).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.ramps = {}      # (pin, side when, out) -> {row: (ramp rise ns, ramp fall ns, floor rise?, floor fall?)}
        self.floors = {}     # (pin, side when, out) -> (pin rise, pin fall transition ns at the fastest ramp)
        self.seen = {}       # (pin, side when, out) -> per edge [(ramp, pin transition)] of every search transient
        self.cache = {}      # transient conditions -> its figures
        self.n_tran = 0

    # -- the deck
    def deck(self):
        dname, dnet, dpin_in, dpin_out, _ = self.drv
        cports = B.subckt_ports(self.net, self.name)
        dports = B.subckt_ports(dnet, dname)
        lines = [f"* pass-input bench {self.name} {self.process} {self.temp}C {self.vdd}V ({self.kind} netlist), "
                 f"inputs driven by {dname}",
                 f'.lib "{B.models_lib()}" {self.process}',
                 f'.include "{self.net}"']
        if dnet.resolve() != self.net.resolve():
            lines.append(f'.include "{dnet}"')
        # reltol 1e-5: an edge's internal energy is a difference of supply and pin energies ~100 times larger in
        # places; with the step ceiling cut to 0.4x, a row at the driver's floor (1 ps ramp) moved by 2e-4 pJ at
        # the default 1e-3 and at 1e-4, by 7e-6 pJ at 1e-5 (at little cost: the step ceiling sets the step count)
        lines += [f".option gmin={self.gmin}", ".option reltol=1e-5", f".temp {self.temp}",
                  f"VSUP pwr 0 {self.vdd}", f"VWELL pb 0 {self.vdd}",
                  "VRTN rtn 0 0", "VRNB rnb 0 0",
                  # the drivers' own supply: their energy is never the cell's
                  f"VDRV dpwr 0 {self.vdd}"]
        for i in self.ins:
            k = i.lower()
            conn = []
            for p in dports:
                P = p.upper()
                conn.append(f"d{k}" if P == dpin_in.upper() else f"o{k}" if P == dpin_out.upper() else
                            "dpwr" if P in ("VPWR", "VPB") else "0" if P in ("VGND", "VNB") else f"dx{k}_{p.lower()}")
            lines += [f"VD{k} d{k} 0 pwl(0 0 1n 0)",
                      f"XD{k} {' '.join(conn)} {dname}",
                      f"VP{k} o{k} n{k} 0"]   # current from the driver into the cell's pin
        conn = []
        for p in cports:
            P = p.upper()
            if P in (x.upper() for x in self.ins + self.outs):
                conn.append("n" + p.lower())
            elif P in ("VPWR", "VPB", "VGND", "VNB"):
                conn.append({"VPWR": "pwr", "VPB": "pb", "VGND": "rtn", "VNB": "rnb"}[P])
            else:
                raise B.BenchError(f"{self.net}: unknown port {p}")
        lines.append(f"XCELL {' '.join(conn)} {self.name}")
        for o in self.outs:
            lines.append(f"CLOAD{o.lower()} n{o.lower()} 0 1f")
        p = self.workdir / f"{self.short}_{self.corner}_pass.sp"
        p.write_text("\n".join(lines + [".end"]) + "\n")
        return p

    def din(self, level):
        """The driver input level that puts `level` (bool) on its output."""
        return (not level) if self.drv[4] else level

    # -- one transient: `pin` rises at t1 (window t1..t2) and falls at t2 (t2..tend), other inputs at `side`
    def tran(self, tag, pin, side, out, load, r_rise, r_fall, full, T):
        """Commands and tags of one transient; T (ns) = the row's pin transition (index_1, or the floor above it),
        which sets the step ceiling so that every transient of a row shares it."""
        vdd, th = self.vdd, self.th
        ramp = max(r_rise, r_fall) * 1e-9
        # load: the arc output's load (pF), or a tuple with one load per output (in self.outs order)
        loads = dict(zip(self.outs, load)) if isinstance(load, tuple) else None
        arc_load = loads[out] if loads else load
        win = ramp + (B.WINDOW_BASE_NS + B.WINDOW_NS_PER_PF * arc_load) * 1e-9
        t1 = 0.2e-9
        t2 = t1 + win
        tend = t2 + win
        tmax = max(1e-12, min(T * 1e-9 / 0.6 / 50, 5e-12))
        c = []
        for k in self.ins:
            src = f"vd{k.lower()}"
            if k == pin:
                lo, hi = (vdd if self.din(False) else 0), (vdd if self.din(True) else 0)
                c.append(f"alter @{src}[pwl] = [ 0 {lo} {t1} {lo} {t1 + r_rise * 1e-9} {hi} {t2} {hi} "
                         f"{t2 + r_fall * 1e-9} {lo} {tend} {lo} ]")
            else:
                lv = vdd if self.din(side[k]) else 0
                c.append(f"alter @{src}[pwl] = [ 0 {lv} {tend} {lv} ]")
        for o in self.outs:
            other = load if self.other_load == "same" else self.other_load
            c.append(f"alter cload{o.lower()} = {(loads[o] if loads else load if o == out else other) * 1e-12}")
        c.append(f"tran 1p {tend} 0 {tmax}")
        self.n_tran += 1
        a = f"v(n{pin.lower()})"
        tags = []
        for e, (ta, tb, d) in enumerate([(t1, t2, "rise"), (t2, tend, "fall")]):
            lo, hi = th[f"slew_lower_threshold_pct_{d}"] * vdd, th[f"slew_upper_threshold_pct_{d}"] * vdd
            first, second = (lo, hi) if d == "rise" else (hi, lo)
            c.append(f"meas tran {tag}_p{e} trig {a} val={first} {d}=1 td={ta} targ {a} val={second} {d}=1 td={ta}")
            tags.append(f"{tag}_p{e}")
        if full:
            f1 = L.eval_bool(self.funcs[out], {**side, pin: True})
            y = f"v(n{out.lower()})"
            c += [f"meas tran {tag}_y0 find {y} at={t1}", f"meas tran {tag}_y1 find {y} at={t2}",
                  f"meas tran {tag}_y2 find {y} at={tend - 1e-12}"]
            tags += [f"{tag}_y0", f"{tag}_y1", f"{tag}_y2"]
            for k in self.ins:
                c.append(f"let pw_{k.lower()} = v(n{k.lower()})*i(vp{k.lower()})")
            for e, (ta, tb, d) in enumerate([(t1, t2, "rise"), (t2, tend, "fall")]):
                od = ("rise" if f1 else "fall") if d == "rise" else ("fall" if f1 else "rise")
                ith = th[f"input_threshold_pct_{d}"] * vdd
                oth = th[f"output_threshold_pct_{od}"] * vdd
                lo, hi = th[f"slew_lower_threshold_pct_{od}"] * vdd, th[f"slew_upper_threshold_pct_{od}"] * vdd
                first, second = (lo, hi) if od == "rise" else (hi, lo)
                c += [f"meas tran {tag}_d{e} trig {a} val={ith} {d}=1 td={ta} targ {y} val={oth} {od}=1 td={ta}",
                      f"meas tran {tag}_s{e} trig {y} val={first} {od}=1 td={ta} targ {y} val={second} {od}=1 td={ta}",
                      f"meas tran {tag}_e{e} integ i(vsup) from={ta} to={tb}",
                      f"meas tran {tag}_w{e} integ i(vwell) from={ta} to={tb}",
                      f"meas tran {tag}_q{e} integ i(vp{pin.lower()}) from={ta} to={tb}"]
                tags += [f"{tag}_{x}{e}" for x in "dsewq"]
                for k in self.ins:
                    c.append(f"meas tran {tag}_g{e}_{k.lower()} integ pw_{k.lower()} from={ta} to={tb}")
                    tags.append(f"{tag}_g{e}_{k.lower()}")
        c.append("destroy all")
        return c, tags

    def run(self, pin, side, out, load, r_rise, r_fall, T):
        """Every figure of one transient (tags m_*); a transient already run (the search's last one at the middle
        load, a row at the floor like the one before it) is not run again."""
        key = (pin, B.when(side), out, load, r_rise, r_fall, T)
        if key not in self.cache:
            c, tags = self.tran("m", pin, side, out, load, r_rise, r_fall, True, T)
            self.cache[key] = self.pipe.cmd(c, tags)
        return self.cache[key]

    def row_T(self, key, T):
        """The pin transition a row runs at: index_1, or the driver's floor where that is slower (per edge: the
        faster of the two sets the step ceiling)."""
        f = self.floors[key]
        return least((greatest((T, f[0]), what="rise floor"), greatest((T, f[1]), what="fall floor")),
                     what="row transition")

    # -- the ramp search
    def search(self, pin, side, out, rows):
        """Driver ramps (rise, fall) per index_1 row so that the pin transition at the middle load is index_1:
        {row: (ramp for the pin's rise, ramp for its fall, rise at the floor?, fall at the floor?)} (ns, 0-100 %).
        Per edge: bracket the target between the transients seen so far for this arc (extrapolating upwards
        while none is above it), then regula falsi (Illinois); both edges share each transient."""
        key = (pin, B.when(side), out)
        got = self.ramps.setdefault(key, {})
        rows = [i for i in rows if i not in got]
        if not rows:
            return got
        load = self.idx2[self.mid2]
        rm = RAMP_MIN_NS
        seen = self.seen.setdefault(key, ([], []))   # per edge: [(ramp, pin transition)]
        if key not in self.floors:
            v = self.run(pin, side, out, load, rm, rm, 0.0)
            self.floors[key] = (v["m_p0"] * 1e9, v["m_p1"] * 1e9)
            for e in (0, 1):
                seen[e].append((rm, self.floors[key][e]))
        floor = self.floors[key]
        for i in sorted(rows):
            T = self.idx1[i]
            tol = SEARCH_REL * T
            st = []
            for e in (0, 1):
                s = {"x": None, "done": False, "floor": floor[e] > T, "lo": None, "hi": None, "kept": 0}
                if floor[e] - T >= -tol:
                    s["x"], s["done"] = rm, True
                else:
                    below = [p for p in seen[e] if p[1] < T]
                    above = [p for p in seen[e] if p[1] > T]
                    s["lo"] = max(below)
                    s["hi"] = min(above) if above else None
                st.append(s)
            for step in range(SEARCH_STEPS + 1):
                if all(s["done"] for s in st):
                    break
                if step == SEARCH_STEPS:
                    bad = [("rise", "fall")[e] for e in (0, 1) if not st[e]["done"]]
                    raise B.BenchError(f"{self.name} {self.corner}: pin {pin} ({B.when(side)}, load on {out}): "
                                       f"no driver ramp gives a {'/'.join(bad)} pin transition of {T} ns within "
                                       f"{SEARCH_REL:.1%} in {SEARCH_STEPS} steps (see {self.pipe.log.name})")
                xs = []
                for e, s in enumerate(st):
                    if s["done"]:
                        xs.append(s["x"])
                        continue
                    (xl, yl) = s["lo"]
                    if s["hi"] is None:
                        # nothing above the target yet: the secant through the two slowest points seen, at least
                        # 1.5 and at most 8 times the slowest ramp (a linear ramp's 20-80 % span from the floor)
                        pts = sorted(seen[e])[-2:]
                        if len(pts) == 2 and pts[1][1] > pts[0][1]:
                            (x0, y0), (x1, y1) = pts
                            g = x1 + (T - y1) * (x1 - x0) / (y1 - y0)
                        else:
                            g = T / 0.6
                        xs.append(min(max(g, 1.5 * xl), 8 * xl) if xl > rm else max(g, 2 * rm))
                    else:
                        (xh, yh) = s["hi"]
                        wl, wh = s.get("wl", 1.0), s.get("wh", 1.0)
                        gl, gh = (yl - T) * wl, (yh - T) * wh
                        xs.append(xl - gl * (xh - xl) / (gh - gl))
                v = self.run(pin, side, out, load, xs[0], xs[1], self.row_T(key, T))
                for e, s in enumerate(st):
                    if s["done"]:
                        continue
                    tr = v[f"m_p{e}"] * 1e9
                    seen[e].append((xs[e], tr))
                    s["x"] = xs[e]
                    if abs(tr - T) <= tol:
                        s["done"] = True
                    elif tr < T:
                        s["lo"], s["wl"] = (xs[e], tr), 1.0
                        # Illinois: the end kept twice in a row counts half
                        if s["kept"] == -1:
                            s["wh"] = s.get("wh", 1.0) / 2
                        s["kept"] = -1
                    else:
                        s["hi"], s["wh"] = (xs[e], tr), 1.0
                        if s["kept"] == 1:
                            s["wl"] = s.get("wl", 1.0) / 2
                        s["kept"] = 1
            got[i] = (st[0]["x"], st[1]["x"], st[0]["floor"], st[1]["floor"])
        return got

    # -- the arcs of the Liberty
    def states(self, pin, out):
        """Sensitising states of `pin` for `out`: [(side dict, f1)]."""
        return B.sensitising_states(self.funcs[out], self.ins, pin)

    def arcs(self, pins):
        """[(pin, out, when or None, [(side, f1) candidates])] from the Liberty's timing groups."""
        out = []
        for o in self.outs:
            for tg in self.cg.group("pin", o).groups("timing"):
                pin = tg.attr("related_pin")
                if pins is not None and pin not in pins:
                    continue
                cands = self.states(pin, o)
                w = tg.attr("when")
                if w is not None:
                    try:
                        m = [c for c in cands if L.eval_bool(w, c[0])]
                    except (KeyError, ValueError, IndexError) as e:
                        raise B.BenchError(f"{self.name} {pin}->{o}: when {w!r}: {e!r}")
                    if len(m) != 1:
                        raise B.BenchError(f"{self.name} {pin}->{o}: when {w!r} matches {len(m)} sensitising "
                                           f"states of {self.funcs[o]!r}, not one")
                    cands = m
                out.append((pin, o, w, cands))
        return out

    def edges(self, v, tag, f1, load):
        y0, y1, y2 = v[f"{tag}_y0"], v[f"{tag}_y1"], v[f"{tag}_y2"]
        vdd = self.vdd
        for yv in (y0, y1, y2):
            if B.rail_distance(yv, vdd) > 0.01 * vdd:
                raise B.BenchError(f"{self.name} {self.corner} {tag}: output not settled ({yv} V) at the end of a hold")
        sense = "negative_unate" if (y0 > vdd / 2 and y1 < vdd / 2) else (
            "positive_unate" if (y0 < vdd / 2 and y1 > vdd / 2) else "non_unate")
        esw = 0.5 * load * 1e-12 * vdd * vdd
        ed = []
        for e in (0, 1):
            pins_e = sum(v[f"{tag}_g{e}_{k.lower()}"] for k in self.ins)
            energy = -(v[f"{tag}_e{e}"] + v[f"{tag}_w{e}"]) * vdd + pins_e - esw
            ed.append(dict(delay=v[f"{tag}_d{e}"], slew=v[f"{tag}_s{e}"], energy=energy, pin=v[f"{tag}_p{e}"]))
        o_rise, o_fall = (ed[0], ed[1]) if f1 else (ed[1], ed[0])
        # charge into the pin over its rising edge, out of it over its falling edge
        q = (v[f"{tag}_q0"] / vdd * 1e12, -v[f"{tag}_q1"] / vdd * 1e12)
        return {"rise": o_rise, "fall": o_fall, "sense": sense, "q": q}

    def measure(self, pin, side, f1, out, i, j, slew_load=None):
        rows = self.search(pin, side, out, [i])
        rr, rf, _, _ = rows[i]
        if slew_load == MAXCAP:
            load = tuple(self.maxcap[o] for o in self.outs)
        else:
            load = slew_load if slew_load is not None else self.idx2[j]
        v = self.run(pin, side, out, load, rr, rf, self.row_T((pin, B.when(side), out), self.idx1[i]))
        m = self.edges(v, "m", f1, self.maxcap[out] if slew_load == MAXCAP else load)
        if slew_load is None and j == self.mid2:
            # the row's ramp was searched at this very point: the pin transitions are index_1 (or the floor)
            for e, fl in ((0, rows[i][2]), (1, rows[i][3])):
                tr, T = v[f"m_p{e}"] * 1e9, self.idx1[i]
                if (tr < T * (1 - SEARCH_REL) or tr > T * (1 + SEARCH_REL)) and not (fl and tr > T):
                    raise B.BenchError(f"{self.name} {pin}: pin transition {tr} ns at row {i} is not {T} ns")
        return m

    def resim(self, points, at=None, sides=None, pins=None, cap_point=None):
        self.pipe = Pipe(self.deck(), self.workdir / f"{self.short}_{self.corner}_pass.out")
        try:
            return self._resim(points, at, sides, pins, cap_point)
        finally:
            self.pipe.close()

    def _resim(self, points, at, sides, pins, cap_point):
        if points == "all":
            points = [(i, j) for i in range(len(self.idx1)) for j in range(len(self.idx2))]
        points = list(points)
        if at is not None:
            # conditions off the table (report): index_1 values searched like rows, at the middle load
            self.idx1 = list(self.idx1) + [s for s, _ in at]
        arc_list = self.arcs(pins)
        # the capacitance point: middle row; a pass input with every output at its max_capacitance (MAXCAP), a
        # gate-only input at the middle load
        cap_at = {}
        if at is None and (points or cap_point):
            for pin in {a[0] for a in arc_list}:
                cap_at[pin] = cap_point or (self.mid1, MAXCAP if pin in self.pass_pins else self.mid2)
        # side states of the groups without `when`: the worst per output edge at the middle point
        pick, trials = {}, {}
        for pin, o, w, cands in arc_list:
            if sides and pin in sides:
                forced = [c for c in cands if c[0] == sides[pin]]
                if not forced:
                    raise B.BenchError(f"{self.name} {pin}: forced side state {sides[pin]} does not sensitise {o}")
                pick[(pin, o, w)] = {"rise": forced[0], "fall": forced[0]}
            elif len(cands) == 1:
                pick[(pin, o, w)] = {"rise": cands[0], "fall": cands[0]}
            else:
                best = {"rise": None, "fall": None}
                dl = {}
                for side, f1 in cands:
                    m = self.measure(pin, side, f1, o, self.mid1, self.mid2)
                    trials.setdefault((pin, o, w), {})[B.when(side)] = (m["rise"]["delay"] * 1e9,
                                                                          m["fall"]["delay"] * 1e9)
                    for edge in ("rise", "fall"):
                        if best[edge] is None or m[edge]["delay"] > dl[edge]:
                            best[edge], dl[edge] = (side, f1), m[edge]["delay"]
                pick[(pin, o, w)] = best
        res = {"arcs": {}, "caps": {}, "leak": {}, "netlist": self.kind, "corner": self.corner, "vdd": self.vdd,
               "index": (self.idx1, self.idx2), "inputs": self.ins, "outputs": self.outs, "cap_at": cap_at,
               "pass_inputs": self.pass_pins, "driver": self.drv[0], "floors": {}, "ramps": {},
               "sides": {}}
        qmax = {}
        for pin, o, w, cands in arc_list:
            key = (pin, o) if w is None else (pin, o, w)
            p = pick[(pin, o, w)]
            states = {B.when(s): (s, f1) for s, f1 in (p["rise"], p["fall"])}
            if w is None:
                res["sides"][pin] = {"rise": B.when(p["rise"][0]), "fall": B.when(p["fall"][0]),
                                     "trials": trials.get((pin, o, w), {})}
            if at is not None:
                conds = {pt: (len(self.idx1) - len(at) + n, None, pt[1]) for n, pt in enumerate(at)}
            else:
                conds = {(i, j): (i, j, None) for i, j in points}
                if pin in cap_at:
                    ci, cj = cap_at[pin]
                    conds.setdefault(cap_at[pin], (ci, None, MAXCAP) if cj == MAXCAP else (ci, cj, None))
            for pt, (i, j, ld) in conds.items():
                run = {sw: self.measure(pin, s, f1, o, i, j, ld) for sw, (s, f1) in states.items()}
                o_rise, o_fall = run[B.when(p["rise"][0])]["rise"], run[B.when(p["fall"][0])]["fall"]
                senses = {r["sense"] for r in run.values()}
                if at is not None or pt in points:
                    res["arcs"].setdefault(key, {})[pt] = {
                        "cell_rise": o_rise["delay"] * 1e9, "rise_transition": o_rise["slew"] * 1e9,
                        "cell_fall": o_fall["delay"] * 1e9, "fall_transition": o_fall["slew"] * 1e9,
                        "rise_power": o_rise["energy"] * 1e12, "fall_power": o_fall["energy"] * 1e12,
                        "sense": senses.pop() if len(senses) == 1 else "non_unate",
                        "pin_rise_transition": None, "pin_fall_transition": None,
                    }
                    # the pin edges behind the output edges (index_1 or the driver's floor)
                    f1r = p["rise"][1]
                    e_r = run[B.when(p["rise"][0])]["rise"]["pin"]
                    e_f = run[B.when(p["fall"][0])]["fall"]["pin"]
                    res["arcs"][key][pt]["pin_rise_transition" if f1r else "pin_fall_transition"] = e_r * 1e9
                    res["arcs"][key][pt]["pin_fall_transition" if p["fall"][1] else "pin_rise_transition"] = e_f * 1e9
                if pin in cap_at and pt == cap_at[pin]:
                    for r in run.values():
                        qmax[pin] = larger_pair(qmax.get(pin), r["q"], f"{pin}: charge per edge")
            for sw, (s, f1) in states.items():
                k2 = (pin, sw, o)
                if k2 in self.floors:
                    res["floors"][pin] = larger_pair(res["floors"].get(pin), self.floors[k2], f"{pin}: floor")
                    res["ramps"][k2] = dict(self.ramps[k2])
        for pin, q in qmax.items():
            res["caps"][pin] = {cap_at[pin]: tuple(q)}
        res["transients"] = self.n_tran
        return res

    def leakage(self):
        """Leakage per input state with ideal DC inputs (bench.py's deck and definition), one batch run."""
        d = B.Deck(self.name, self.short, self.process, self.temp, self.vdd, self.ins, self.outs, self.gmin,
                   net=self.net, subckt=self.name, rc=self.rc)
        states = B.leak_ops(d, self.ins, self.vdd)
        vals = d.run(self.workdir, f"{self.short}_{self.corner}_leak")
        return B.leak_values(vals, self.ins, self.vdd, states)


def resim_pass_cell(lib_path, cell_name, short, points="all", workdir=None, gmin=None, at=None, sides=None, pins=None,
                    netlist_kind=None, cap_point=None, other_load=None):
    """bench.resim_cell for a cell with pass inputs (same arguments and result, see there); arcs are keyed
    (pin, out) for a timing group without `when` and (pin, out, when) for one with; caps[pin] = {cap point: (rise,
    fall)} with cap_at[pin] naming the point; floors[pin] = the pin's (rise, fall) transition at the fastest driver
    ramp, the largest over its arcs (ns). `cap_point` = (i, j) replaces the capacitance point (damage cases)."""
    b = PassBench(lib_path, cell_name, short, workdir, gmin, netlist_kind, other_load)
    res = b.resim(points, at=at, sides=sides, pins=pins, cap_point=cap_point)
    res["other_load"] = b.other_load
    if pins is None:
        res["leak"] = b.leakage()
    return res
