"""Independent bench for sequential cells (cells/<cell>/cell.toml kind = "sequential" with an [ff] table): its own
decks, one ngspice process per cell and corner in pipe mode (the kit's models loaded once, every transient sent as
commands, so that its own bisection can choose the next one), measured with ngspice's own .meas. It re-finds what
the Liberty holds for a flip-flop with asynchronous clear (the Liberty format and the one constraint criterion are
the shared definitions for sequential cells; nothing here is the characteriser's code):

  - Constraints (setup and hold of the data pin, rise and fall; recovery and removal of the clear pin's release) at
    the constraint tables' corners and centre (spots(3, 3); index_1 = related pin transition, index_2 =
    constrained pin transition, both the first, middle and last of the spec's input_transition_ns), Q loaded with the
    middle of output_load_pf_drive1. The one criterion: Q reaches the value it reaches with ample margin, its 50 %
    crossing no more than CRIT_DELAY (10 %) of the ample-margin delay later, and stays within CRIT_RAIL (10 % of VDD)
    of it to the window's end; where Q does not switch with ample margin (removal) Q never leaves its rail by more
    than CRIT_RAIL. Ample margin = the passing bound of the bracket (BRACKET_NS, MPW_BRACKET_NS), simulated first
    with the failing bound; then bisection to RESOLUTION_NS; the value is the passing bound. A bracket whose passing
    bound fails or whose failing bound passes is an error naming cell, corner, constraint and point.
  - Minimum pulse widths (both pulse edges at the middle constraint index, width between the 50 % crossings): CLK
    high (the pulse's rising edge captures a new D), CLK low (the low phase loads the master before the rising edge),
    RESET_B low (Q = 0 afterwards and stays). Each is searched for every state that the definition leaves open (the
    new D = 0 and 1; CLK low and high during the clear pulse) and the value is the largest: a pulse that width works
    in every state.
  - CLK->Q (cell_rise, cell_fall, rise/fall_transition, internal energy of the Q edge) and RESET_B->Q (cell_fall,
    fall_transition) at the NLDM tables' corners and centre (session.SPOT_POINTS; spec indices). The clear arc takes
    the side state (CLK, D) with the largest delay at the middle point, every state simulated there (the Liberty's
    side-input rule). Internal energy as the Liberty header defines it (bench.py): energy from VPWR and VPB over the
    hold time W from the start of the CLK edge, minus C_load*VDD^2/2 where Q switches; the CLK pin's own
    internal_power groups (Q steady, each `when` of the Liberty) and the data pin's (its edges with the clock low, D
    rising with IQ = 0 and falling with IQ = 1) the same without a Q edge, at their 1-D tables' ends and middle.
  - Pin capacitance: input charge over an edge / VDD at (0.4 ns, 0.01 pF), the largest over the pin's edges in the
    runs there: CLK's Q-switching captures and its Q-steady pulses, D's edges with the clock low, RESET_B's assert and
    release in each of the clear arc's side states.
  - Leakage per state: the 12 states (CLK, D, RESET_B) x IQ (IQ = 0 only while RESET_B = 0). A latch's state is not
    a DC solution that an operating point can be told to pick, so each state is set by a transient (clock edge or
    clear) and held LEAK_HOLD_S with every input at its DC level; the figure is the currents at the end, by
    Kirchhoff's current law from the 0 V returns as bench.py (-sum(V*I) over VPWR, VPB and the inputs).
Every transient is counted (results["transients"]): 538 per cell and corner plus ngspice's retries (36 searches of 14:
30 constraint entries and 6 pulse-width states; CLK->Q at 5 points, the clear arc's 4 side states at the centre and 4
more points, the CLK power in 2 states and the D pin's at 3 transitions each, 12 leakage states), 80-90 s on one
core (`python3 tests/bench/resim.py run <cell> <corner>` prints the count and seconds)."""
import itertools
import math
import pathlib
import re
import time

import bench as B
import liberty as L
import passin
from worst import greatest  # noqa: E402  (on the path passin sets; tests/test_bench_worst.py)

ROOT = B.ROOT
BUILD = B.BUILD

# the one constraint criterion (shared definition)
CRIT_DELAY = 0.10            # Q's 50 % crossing at most this fraction of the ample-margin delay later
CRIT_RAIL = 0.10             # Q within this fraction of VDD of its value (to the window's end)
RESOLUTION_NS = 0.001        # the search stops at 1 ps
# brackets (failing bound, passing bound) in ns; the passing bound is the ample margin. Setup and recovery: the
# constrained edge t before the clock; hold and removal: t after. A flop whose constraint lies outside is an error.
BRACKET_NS = (-1.5, 2.0)
MPW_BRACKET_NS = (0.0, 3.0)
SEARCH_MAX = 2 + math.ceil(math.log2((BRACKET_NS[1] - BRACKET_NS[0]) / RESOLUTION_NS))
# the window after the latest edge in which Q must reach and keep its value
SETTLE_NS = 2.0
# time of the first clock edge that sets the state, and the start of the quiet time after it
T_INIT_NS = 0.2
T_QUIET_NS = 2.6
INIT_HIGH_NS = 1.8           # the setting pulse's high time (its clock falls at T_INIT + this)
# a leakage state is held this long at DC before its currents are read: at ff_n40C_3v60 the latches' inner nodes
# settle over milliseconds (leakage of ~1e-13 A on fF nodes); held 1 ms, the CLK = 1 states with RESET_B = 0 were
# 10-14 % off `op`; held 1 s (and 100 s) every such state matched `op` to the printed 1e-5 nW
LEAK_HOLD_S = 1.0
# the step ceiling of the bench's transients (ngspice's truncation-error control sets the step below it): at 10 ps
# fifteen searches at tt_025C_3v30 (schematic) came within 0.6 ps of a 2.5 ps ceiling's, at 25 ps up to 3 ps off
TMAX_S = 10e-12
RETRY_TMAX = (0.97, 0.93)    # the step ceiling's factors of the retries of a transient that ngspice aborted

CONSTRAINTS = (  # (timing_type, constrained pin, table, the constrained edge's direction)
    ("setup_rising", "D", "rise_constraint", "rise"),
    ("setup_rising", "D", "fall_constraint", "fall"),
    ("hold_rising", "D", "rise_constraint", "rise"),
    ("hold_rising", "D", "fall_constraint", "fall"),
    ("recovery_rising", "RESET_B", "rise_constraint", "rise"),
    ("removal_rising", "RESET_B", "rise_constraint", "rise"),
)
MPWS = (  # (pin, attribute, states searched: the value is the largest)
    ("CLK", "min_pulse_width_high", ("D=1", "D=0")),
    ("CLK", "min_pulse_width_low", ("D=1", "D=0")),
    ("RESET_B", "min_pulse_width_low", ("CLK=0", "CLK=1")),
)


def spots(n, m):
    """The corners and centre of an n x m table (positions), in a fixed order."""
    pts = [(0, 0), (0, m - 1), (n // 2, m // 2), (n - 1, 0), (n - 1, m - 1)]
    return [p for k, p in enumerate(pts) if p not in pts[:k]]


def spots1(n):
    """The ends and middle of a 1-D table."""
    return sorted({0, n // 2, n - 1})


def largest(values):
    """(key, value) of the largest value of a {key: value} dict; the first in order on a tie."""
    return greatest(values.items(), key=lambda kv: kv[1], what="largest")


def sequential_intent(short):
    """cells/<short>/cell.toml of a sequential cell, its [ff] checked (BenchError naming the file and key)."""
    c = passin.cell_intent(short)
    p = ROOT / "cells" / short / "cell.toml"
    if c.get("kind") != "sequential":
        raise B.BenchError(f"{p}: kind {c.get('kind')!r}, not sequential")
    ff = c.get("ff")
    if not isinstance(ff, dict):
        raise B.BenchError(f"{p}: no [ff] table")
    for k in ("state", "clocked_on", "next_state", "clear"):
        if k not in ff:
            raise B.BenchError(f"{p}: [ff] has no '{k}'")
    if ff["clocked_on"] not in c["inputs"] or ff["next_state"] not in c["inputs"]:
        raise B.BenchError(f"{p}: [ff] clocked_on / next_state are not inputs {c['inputs']}")
    m = re.fullmatch(r"!\s*(\w+)", ff["clear"].strip())
    if not m or m.group(1) not in c["inputs"]:
        raise B.BenchError(f"{p}: [ff] clear {ff['clear']!r}: the bench knows an active-low clear '!<input>'")
    if c.get("function") != ff["state"][0] or len(c["outputs"]) != 1:
        raise B.BenchError(f"{p}: function {c.get('function')!r}: the bench knows one output Q = {ff['state'][0]}")
    return c


class Wave:
    """A piecewise-linear input: linear edges given by their 50 % time and 20-80 % transition."""

    def __init__(self, level, vdd, span):
        self.pts = [(0.0, level)]
        self.level, self.vdd, self.span = level, vdd, span

    def full(self, slew_ns):
        return slew_ns / self.span * 1e-9

    def edge(self, t50, slew_ns):
        f = self.full(slew_ns)
        a = t50 - f / 2
        if a <= self.pts[-1][0]:
            raise B.BenchError(f"bench deck: edges out of order at {t50:.4g} s")
        to = 1 - self.level
        self.pts += [(a, self.level), (a + f, to)]
        self.level = to

    def pulse(self, t50, width_ns, slew_ns):
        """Two edges whose 50 % crossings are width_ns apart; below the full ramp the pulse is a triangle that
        peaks above 50 % (the crossings keep their distance)."""
        f, w = self.full(slew_ns), width_ns * 1e-9
        a = t50 - f / 2
        if a <= self.pts[-1][0]:
            raise B.BenchError(f"bench deck: pulse out of order at {t50:.4g} s")
        lv, to = self.level, 1 - self.level
        if w >= f:
            self.pts += [(a, lv), (a + f, to), (a + w, to), (a + w + f, lv)]
        else:
            peak = (f + w) / (2 * f)
            self.pts += [(a, lv), (a + (f + w) / 2, lv + (to - lv) * peak), (a + w + f, lv)]

    def pwl(self, tend):
        pts = self.pts + [(max(tend, self.pts[-1][0] + 1e-12), self.level)]
        return " ".join(f"{t:.6e} {v * self.vdd:g}" for t, v in pts)


class SeqPipe(passin.Pipe):
    """passin's pipe with measurements that may fail (no crossing): those tags are absent, not an error."""

    def cmd(self, lines, tags, optional=()):
        self.k += 1
        mark = f"@@seq{self.k}"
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
        vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
        opt = tuple(optional)

        def allowed(ln):
            return any(re.search(rf"\b{t}\b", ln) for t in opt)
        # a failed optional measurement prints an "out of interval" error line then a "failed" line
        errs = [ln for ln in out if self.ERR.search(ln) and not ln.startswith("ngspice ")
                and not ("measure" in ln and allowed(ln))]
        fails = [ln for ln in out if "failed" in ln.lower() and not allowed(ln)]
        missing = [t for t in tags if t not in vals]
        if errs or fails or missing:
            self.log.flush()
            raise B.BenchError(f"{self.what}: {[e.strip() for e in errs[:3]]} {[f.strip() for f in fails[:3]]} "
                               f"missing {missing[:5]} (see {self.log.name})")
        return vals


class SeqBench:
    def __init__(self, lib_path, cell_name, short, workdir, gmin, netlist_kind=None, spec=None):
        self.lib = L.read(lib_path)
        self.lib_path = lib_path
        self.name, self.short = cell_name, short
        self.intent = sequential_intent(short)
        self.th, self.vdd, self.temp, self.corner = B.lib_conditions(self.lib)
        for k in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
            if abs(self.th[k] - 0.5) > 1e-9:
                raise B.BenchError(f"{lib_path}: {k} {self.th[k] * 100:g}: the bench's pulses assume 50 %")
        if B.stated_window(lib_path) != (B.WINDOW_BASE_NS, B.WINDOW_NS_PER_PF):
            raise B.BenchError(f"{lib_path}: states the hold time W = full ramp + {B.stated_window(lib_path)[0]} ns "
                               f"+ {B.stated_window(lib_path)[1]} ns/pF, the bench uses {B.WINDOW_BASE_NS} ns + "
                               f"{B.WINDOW_NS_PER_PF} ns/pF")
        self.span_r = self.th["slew_upper_threshold_pct_rise"] - self.th["slew_lower_threshold_pct_rise"]
        self.span_f = self.th["slew_upper_threshold_pct_fall"] - self.th["slew_lower_threshold_pct_fall"]
        if abs(self.span_r - self.span_f) > 1e-9:
            raise B.BenchError(f"{lib_path}: rise and fall slew thresholds differ: the bench's ramps assume one span")
        sc = B.spec_corner(self.corner)
        self.process, self.rc = sc["process"], sc["rc"]
        ff = self.intent["ff"]
        self.clk, self.d = ff["clocked_on"], ff["next_state"]
        self.rst = re.fullmatch(r"!\s*(\w+)", ff["clear"].strip()).group(1)
        self.iq = ff["state"][0]
        self.q = self.intent["outputs"][0]
        self.ins = list(self.intent["inputs"])
        tb = spec["liberty"]["tables"]
        self.idx1, self.idx2 = list(tb["input_transition_ns"]), list(tb["output_load_pf_drive1"])
        it = self.idx1
        self.cidx = [it[0], it[len(it) // 2], it[-1]]      # the constraint template: first, middle, last
        self.cload = self.idx2[len(self.idx2) // 2]         # Q's load for the constraints
        self.mpw_slew = self.cidx[1]
        sch = ROOT / "cells" / short / f"{cell_name}.spice"
        ext = BUILD / "ext" / self.rc / f"{cell_name}.spice"
        if netlist_kind not in (None, "schematic", "extracted"):
            raise B.BenchError(f"netlist kind {netlist_kind!r}: expected schematic or extracted")
        self.kind = netlist_kind or ("extracted" if ext.is_file() else "schematic")
        self.net = ext if self.kind == "extracted" else sch
        if not self.net.is_file():
            raise B.BenchError(f"{cell_name}: no {self.kind} netlist at {self.net}")
        self.gmin = gmin
        self.workdir = pathlib.Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.n_tran = 0
        self.retries = 0
        self.pipe = None

    # ------------------------------------------------------------------------------------------ the deck
    def deck(self):
        ports = B.subckt_ports(self.net, self.name)
        lines = [f"* sequential bench {self.name} {self.process} {self.temp}C {self.vdd}V ({self.kind} netlist)",
                 f'.lib "{B.models_lib()}" {self.process}',
                 f'.include "{self.net}"',
                 f".option gmin={self.gmin}", f".temp {self.temp}",
                 f"VSUP pwr 0 {self.vdd}", f"VWELL pb 0 {self.vdd}", "VRTN rtn 0 0", "VRNB rnb 0 0"]
        for i in self.ins:
            lines.append(f"VIN{i.lower()} n{i.lower()} 0 pwl(0 0 1n 0)")
        conn = []
        for p in ports:
            P = p.upper()
            if P in (x.upper() for x in self.ins + [self.q]):
                conn.append("n" + p.lower())
            elif P in ("VPWR", "VPB", "VGND", "VNB"):
                conn.append({"VPWR": "pwr", "VPB": "pb", "VGND": "rtn", "VNB": "rnb"}[P])
            else:
                raise B.BenchError(f"{self.net}: unknown port {p}")
        lines += [f"XCELL {' '.join(conn)} {self.name}", f"CLOAD nq 0 1f"]
        p = self.workdir / f"{self.short}_{self.corner}_seq.sp"
        p.write_text("\n".join(lines + [".end"]) + "\n")
        return p

    def start(self):
        self.pipe = SeqPipe(self.deck(), self.workdir / f"{self.short}_{self.corner}_seq.out")

    def close(self):
        if self.pipe:
            self.pipe.close()
            self.pipe = None

    def wave(self, level):
        return Wave(level, self.vdd, self.span_r)

    def full(self, slew_ns):
        return slew_ns / self.span_r * 1e-9

    def window(self, slew_ns, load_pf):
        """The hold time W of the Liberty header (s)."""
        return self.full(slew_ns) + (B.WINDOW_BASE_NS + B.WINDOW_NS_PER_PF * load_pf) * 1e-9

    def tran(self, waves, load_pf, tend, meas, optional=()):
        """One transient: waves {pin: Wave}, Q loaded with load_pf; meas: ngspice meas lines; returns the values."""
        c = [f"alter @vin{p.lower()}[pwl] = [ {w.pwl(tend)} ]" for p, w in waves.items()]
        c.append(f"alter cload = {load_pf * 1e-12}")
        # a little past tend: measurements at tend stay inside
        return self.run_tran(c, tend + 10e-12, TMAX_S, meas, optional)

    def run_tran(self, setup, tstop, tmax, meas, optional=()):
        """Send one transient; ngspice's "timestep too small" (a breakpoint a hair from a time point of the step
        ceiling's grid) is retried with the ceiling moved by RETRY_TMAX (counted as transients)."""
        tags = [m.split()[2] for m in meas]
        for k, f in enumerate((1.0,) + RETRY_TMAX):
            self.n_tran += 1
            try:
                return self.pipe.cmd(setup + [f"tran 1p {tstop} 0 {tmax * f}"] + meas,
                                     [t for t in tags if t not in optional], optional)
            except B.BenchError as e:
                if "Timestep too small" not in str(e) or k == len(RETRY_TMAX):
                    raise
                self.retries += 1

    def settled(self, load_pf):
        """When an arc's first measured edge may start: the setting edge's Q settled (its hold time W at this load,
        the Liberty's W) and 1 ns after D's change at T_QUIET."""
        return max(T_QUIET_NS * 1e-9 + 1e-9, T_INIT_NS * 1e-9 + self.window(self.idx1[0], load_pf))

    def init_waves(self, q, d_after=None, clk_stays_high=False):
        """CLK, D, RESET_B waves whose first clock edge (fast, at T_INIT) sets Q = q; D then goes to d_after at
        T_QUIET (when given); the clock falls again unless clk_stays_high."""
        fast = self.idx1[0]
        clk, d, r = self.wave(0), self.wave(q), self.wave(1)
        clk.edge(T_INIT_NS * 1e-9, fast)
        if not clk_stays_high:
            clk.edge((T_INIT_NS + INIT_HIGH_NS) * 1e-9, fast)
        if d_after is not None and d_after != q:
            d.edge(T_QUIET_NS * 1e-9, fast)
        return {self.clk: clk, self.d: d, self.rst: r}

    # ------------------------------------------------------------------------------------------ one criterion
    def criterion(self, waves, t_rel, t_from, tend, mode, v, tag):
        """Simulate and judge by the one rule: ("switch", v) Q goes from !v to v, 50 % crossing after t_rel (the
        related edge's 50 % time) = the delay, then stays within CRIT_RAIL of v to tend; ("stay", v) Q never
        leaves v's rail by more than CRIT_RAIL from t_from to tend. Returns (ok, delay ns or None)."""
        V = self.vdd
        y = "v(nq)"
        q0 = f"{tag}_q0"
        if mode == "stay":
            vals = self.tran(waves, self.cload, tend, [
                f"meas tran {q0} find {y} at={t_from}",
                f"meas tran {tag}_ex {'max' if v == 0 else 'min'} {y} from={t_from} to={tend}"])
            if abs(vals[q0] - v * V) > CRIT_RAIL * V:
                raise B.BenchError(f"{self.name} {self.corner} {tag}: Q {vals[q0]:.3g} V before the edges, not "
                                   f"{v * V:g} V (the bench's setting edges did not set it)")
            return abs(vals[f"{tag}_ex"] - v * V) <= CRIT_RAIL * V, None
        d = "rise" if v else "fall"
        near = (1 - CRIT_RAIL) * V if v else CRIT_RAIL * V
        vals = self.tran(waves, self.cload, tend, [
            f"meas tran {q0} find {y} at={t_from}",
            f"meas tran {tag}_tq when {y}={V / 2} {d}=1 td={t_from}",
            f"meas tran {tag}_tn when {y}={near} {d}=1 td={t_from}"], optional=(f"{tag}_tq", f"{tag}_tn"))
        if abs(vals[q0] - (1 - v) * V) > CRIT_RAIL * V:
            raise B.BenchError(f"{self.name} {self.corner} {tag}: Q {vals[q0]:.3g} V before the edges, not "
                               f"{(1 - v) * V:g} V (the bench's setting edges did not set it)")
        if f"{tag}_tq" not in vals or f"{tag}_tn" not in vals:
            return False, None
        # after Q first comes within CRIT_RAIL of v, it must stay there to the window's end
        ex = self.pipe.cmd([f"meas tran {tag}_ex {'min' if v else 'max'} {y} from={vals[f'{tag}_tn']} to={tend}"],
                           [f"{tag}_ex"])[f"{tag}_ex"]
        delay = (vals[f"{tag}_tq"] - t_rel) * 1e9
        return abs(ex - v * V) <= CRIT_RAIL * V, delay

    def constraint_case(self, ttype, edge, t_ns, rel_slew, con_slew):
        """The waves, related 50 % time, judged window and expectation of one constraint transient at t_ns. The
        window ends SETTLE_NS after the latest edge the bracket allows that can still act on Q (a data edge after
        the clock edge with the clock high cannot), the same for every t of a search."""
        lo, hi = BRACKET_NS[0] * 1e-9, BRACKET_NS[1] * 1e-9
        fr, fc = self.full(rel_slew), self.full(con_slew)
        q0 = T_QUIET_NS * 1e-9
        gap = 0.1e-9
        settle = SETTLE_NS * 1e-9
        t = t_ns * 1e-9
        if ttype in ("setup_rising", "hold_rising"):
            # setup: D goes to v t before the edge; hold: D is v through the edge and goes to !v t after it
            v = (1 if edge == "rise" else 0) if ttype == "setup_rising" else (0 if edge == "rise" else 1)
            w = self.init_waves(1 - v)
            clk, d = w[self.clk], w[self.d]
            if ttype == "setup_rising":
                T = q0 + hi + fc / 2 + fr / 2 + gap
                d.edge(T - t, con_slew)
                tend = T + fr / 2 + settle
            else:
                d.edge(q0 + fc / 2, con_slew)
                T = q0 + fc + gap - lo + fc / 2
                d.edge(T + t, con_slew)
                tend = T + max(hi + fc / 2, fr / 2) + settle
            clk.edge(T, rel_slew)
            return w, T, T - fr / 2, tend, "switch", v
        # recovery / removal: Q = 0 in reset, D = 1, the clear released t before (recovery) / after (removal)
        clk, d, r = self.wave(0), self.wave(1), self.wave(0)
        w = {self.clk: clk, self.d: d, self.rst: r}
        if ttype == "recovery_rising":
            T = q0 + hi + fc / 2 + fr / 2 + gap
            r.edge(T - t, con_slew)
            clk.edge(T, rel_slew)
            return w, T, T - fr / 2, T + fr / 2 + settle, "switch", 1
        T = q0 - lo + fc / 2 + fr / 2 + gap
        clk.edge(T, rel_slew)
        r.edge(T + t, con_slew)
        return w, T, q0, T + max(hi + fc / 2, fr / 2) + settle, "stay", 0

    def mpw_case(self, pin, attr, state, w_ns):
        """The waves, related 50 % time, window and expectation of one pulse-width transient (width w_ns)."""
        hi = MPW_BRACKET_NS[1] * 1e-9
        s = self.mpw_slew
        f = self.full(s)
        q0 = T_QUIET_NS * 1e-9
        tail = hi + f + SETTLE_NS * 1e-9
        _, val = state.split("=")
        val = int(val)
        if pin == self.clk:
            v = val
            if attr == "min_pulse_width_high":
                # D = v from q0 (fast edge), ample setup before the pulse's rising edge
                w = self.init_waves(1 - v, d_after=v)
                T = q0 + 1e-9 + f / 2
                w[self.clk].pulse(T, w_ns, s)
                t_rel = T
            else:
                # CLK high since the setting edge; D = v from q0; the low pulse, then the capturing rising edge
                w = self.init_waves(1 - v, d_after=v, clk_stays_high=True)
                T = q0 + 0.5e-9 + f / 2
                w[self.clk].pulse(T, w_ns, s)
                t_rel = T + w_ns * 1e-9
            return w, t_rel, t_rel - f / 2, T + tail, "switch", v
        # the clear's low pulse, Q = 1 before it, CLK held at the state's level
        w = self.init_waves(1, clk_stays_high=bool(val))
        T = q0 + f / 2 + 0.1e-9
        w[self.rst].pulse(T, w_ns, s)
        return w, T, T - f / 2, T + tail, "switch", 0

    def search(self, make, what):
        """Bisection on t between MPW/BRACKET bounds: make(t_ns) -> case; returns a record."""
        lo, hi = what["bracket"]
        n0 = self.n_tran

        def judge(t, tag, ref):
            w, t_rel, t_from, tend, mode, v = make(t)
            ok, delay = self.criterion(w, t_rel, t_from, tend, mode, v, tag)
            if ok and mode == "switch":
                ok = delay <= (1 + CRIT_DELAY) * ref
            return ok, delay

        w, t_rel, t_from, tend, mode, v = make(hi)
        ok_hi, ref = self.criterion(w, t_rel, t_from, tend, mode, v, "ref")
        where = f"{self.name} {self.corner} {what['name']} at {what['at']}"
        if not ok_hi:
            raise B.BenchError(f"{where}: cannot bracket: the passing bound {hi} ns (ample margin) fails")
        ok_lo, _ = judge(lo, "lo", ref if ref is not None else 0.0)
        if ok_lo:
            raise B.BenchError(f"{where}: cannot bracket: the failing bound {lo} ns passes")
        steps = 2
        while hi - lo > RESOLUTION_NS + 1e-12:
            steps += 1
            if steps > SEARCH_MAX:
                raise B.BenchError(f"{where}: no result within {SEARCH_MAX} transients")
            mid = round((lo + hi) / 2, 7)
            ok, _ = judge(mid, "mid", ref if ref is not None else 0.0)
            lo, hi = (lo, mid) if ok else (mid, hi)
        return {"value": hi, "fail_bound": lo, "reference_ns": ref, "transients": self.n_tran - n0}

    # ------------------------------------------------------------------------------------------ arcs
    def energy_meas(self, tag, a, b):
        return [f"meas tran {tag}_es integ i(vsup) from={a} to={b}", f"meas tran {tag}_ew integ i(vwell) from={a} to={b}"]

    def energy(self, vals, tag):
        return -(vals[f"{tag}_es"] + vals[f"{tag}_ew"]) * self.vdd

    def edge_meas(self, tag, pin, d_in, t_from, d_out):
        V, th = self.vdd, self.th
        a, y = f"v(n{pin.lower()})", "v(nq)"
        lo, hi = th[f"slew_lower_threshold_pct_{d_out}"] * V, th[f"slew_upper_threshold_pct_{d_out}"] * V
        first, second = (lo, hi) if d_out == "rise" else (hi, lo)
        return [f"meas tran {tag}_d trig {a} val={th[f'input_threshold_pct_{d_in}'] * V} {d_in}=1 td={t_from} "
                f"targ {y} val={th[f'output_threshold_pct_{d_out}'] * V} {d_out}=1 td={t_from}",
                f"meas tran {tag}_s trig {y} val={first} {d_out}=1 td={t_from} targ {y} val={second} {d_out}=1 "
                f"td={t_from}"]

    def charge_meas(self, tag, pin, a, b):
        return [f"meas tran {tag}_c integ i(vin{pin.lower()}) from={a} to={b}"]

    def clk_q(self, slew, load):
        """CLK->Q at (slew, load): a capture of 1 then of 0; delays, transitions, Q-edge energies, CLK charges."""
        V = self.vdd
        f = self.full(slew)
        W = self.window(slew, load)
        w = self.init_waves(0, d_after=1)
        clk, d = w[self.clk], w[self.d]
        t1s = self.settled(load)                           # the first capture edge starts
        clk.edge(t1s + f / 2, slew)
        f1s = t1s + W                                     # CLK held high W, then falls
        clk.edge(f1s + f / 2, slew)
        d.edge(f1s + W + 0.5e-9, self.idx1[0])            # D = 0 after the fall's window
        t2s = f1s + W + 1.5e-9
        clk.edge(t2s + f / 2, slew)
        f2s = t2s + W
        clk.edge(f2s + f / 2, slew)
        tend = f2s + W
        m = (self.edge_meas("r", self.clk, "rise", t1s, "rise") + self.edge_meas("f", self.clk, "rise", t2s, "fall")
             + self.energy_meas("er", t1s, t1s + W) + self.energy_meas("ef", t2s, t2s + W)
             + self.charge_meas("cr1", self.clk, t1s, t1s + W) + self.charge_meas("cf1", self.clk, f1s, f1s + W)
             + self.charge_meas("cr2", self.clk, t2s, t2s + W) + self.charge_meas("cf2", self.clk, f2s, f2s + W)
             + [f"meas tran y0 find v(nq) at={t1s}", f"meas tran y1 find v(nq) at={t2s}",
                f"meas tran y2 find v(nq) at={tend}"])
        v = self.tran(w, load, tend, m)
        self.check_levels(v, (0, 1, 0), f"CLK->Q at ({slew}, {load})")
        esw = 0.5 * load * 1e-12 * V * V
        return {"cell_rise": v["r_d"] * 1e9, "rise_transition": v["r_s"] * 1e9,
                "cell_fall": v["f_d"] * 1e9, "fall_transition": v["f_s"] * 1e9,
                "rise_power": (self.energy(v, "er") - esw) * 1e12, "fall_power": (self.energy(v, "ef") - esw) * 1e12,
                "q_clk_rise": (-v["cr1_c"] / V * 1e12, -v["cr2_c"] / V * 1e12),
                "q_clk_fall": (v["cf1_c"] / V * 1e12, v["cf2_c"] / V * 1e12)}

    def check_levels(self, v, want, what):
        for k, x in enumerate(want):
            if abs(v[f"y{k}"] - x * self.vdd) > 0.01 * self.vdd:
                raise B.BenchError(f"{self.name} {self.corner} {what}: Q {v[f'y{k}']:.4g} V at check {k}, not "
                                   f"{x * self.vdd:g} V (not settled or the state not set)")

    def clear(self, state, slew, load):
        """RESET_B->Q at (slew, load) in side state {CLK, D}: Q = 1, RESET_B falls, held W, rises (release)."""
        V = self.vdd
        f = self.full(slew)
        W = self.window(slew, load)
        w = self.init_waves(1, d_after=state[self.d], clk_stays_high=bool(state[self.clk]))
        r = w[self.rst]
        ts = self.settled(load)
        r.edge(ts + f / 2, slew)
        rs = ts + W
        r.edge(rs + f / 2, slew)
        tend = rs + W
        m = (self.edge_meas("f", self.rst, "fall", ts, "fall") + self.charge_meas("qf", self.rst, ts, ts + W)
             + self.charge_meas("qr", self.rst, rs, rs + W)
             + [f"meas tran y0 find v(nq) at={ts}", f"meas tran y1 find v(nq) at={rs}", f"meas tran y2 find v(nq) at={tend}"])
        v = self.tran(w, load, tend, m)
        self.check_levels(v, (1, 0, 0), f"RESET_B->Q state {state} at ({slew}, {load})")
        return {"cell_fall": v["f_d"] * 1e9, "fall_transition": v["f_s"] * 1e9,
                "q_fall": v["qf_c"] / V * 1e12, "q_rise": -v["qr_c"] / V * 1e12}

    def clk_steady(self, state, slew, load):
        """The CLK pin's energy per edge with Q steady in `state` {D, IQ, RESET_B}: rise then fall, each held W."""
        f = self.full(slew)
        W = self.window(slew, load)
        iq, dv, rv = state[self.iq], state[self.d], state[self.rst]
        if rv and dv != iq:
            raise B.BenchError(f"{self.name}: CLK internal_power state {state}: D differs from {self.iq}, Q would "
                               f"switch (the Q-steady states have D equal to {self.iq})")
        if not rv and iq:
            raise B.BenchError(f"{self.name}: CLK internal_power state {state}: {self.iq} = 1 while the clear acts")
        if rv:
            w = self.init_waves(iq, d_after=dv)
        else:
            w = {self.clk: self.wave(0), self.d: self.wave(dv), self.rst: self.wave(0)}
        clk = w[self.clk]
        ts = self.settled(load)
        clk.edge(ts + f / 2, slew)
        fs = ts + W
        clk.edge(fs + f / 2, slew)
        tend = fs + W
        m = (self.energy_meas("er", ts, ts + W) + self.energy_meas("ef", fs, fs + W)
             + self.charge_meas("qr", self.clk, ts, ts + W) + self.charge_meas("qf", self.clk, fs, fs + W)
             + [f"meas tran y0 find v(nq) at={ts}", f"meas tran y1 find v(nq) at={fs}", f"meas tran y2 find v(nq) at={tend}",
                f"meas tran ymax max v(nq) from={ts} to={tend}", f"meas tran ymin min v(nq) from={ts} to={tend}"])
        v = self.tran(w, load, tend, m)
        self.check_levels(v, (iq, iq, iq), f"CLK steady state {state}")
        if v["ymax"] - v["ymin"] > CRIT_RAIL * self.vdd:
            raise B.BenchError(f"{self.name} {self.corner}: Q moved by {v['ymax'] - v['ymin']:.3g} V in the Q-steady "
                               f"state {state}")
        return {"rise_power": self.energy(v, "er") * 1e12, "fall_power": self.energy(v, "ef") * 1e12,
                "q_rise": -v["qr_c"] / self.vdd * 1e12, "q_fall": v["qf_c"] / self.vdd * 1e12}

    def data_edges(self, slew, load):
        """The data pin's edges with the clock low (the master transparent, Q steady, RESET_B = 1): D rises with
        IQ = 0, a clock pulse captures it, D falls with IQ = 1; each D edge's energy over its hold W (no Q edge) and
        its charge / VDD."""
        V = self.vdd
        W = self.window(slew, load)
        f = self.full(slew)
        w = self.init_waves(0)
        clk, d = w[self.clk], w[self.d]
        ts = self.settled(load)
        d.edge(ts + f / 2, slew)
        clk.edge(ts + W + f / 2, slew)
        clk.edge(ts + 2 * W + f / 2, slew)
        fs = ts + 3 * W
        d.edge(fs + f / 2, slew)
        tend = fs + W
        m = (self.energy_meas("er", ts, ts + W) + self.energy_meas("ef", fs, tend)
             + self.charge_meas("qr", self.d, ts, ts + W) + self.charge_meas("qf", self.d, fs, tend)
             + [f"meas tran y0 find v(nq) at={ts + W}", f"meas tran y1 find v(nq) at={fs}",
                f"meas tran y2 find v(nq) at={tend}"])
        v = self.tran(w, load, tend, m)
        self.check_levels(v, (0, 1, 1), f"D edges at ({slew}, {load})")
        return {"rise_power": self.energy(v, "er") * 1e12, "fall_power": self.energy(v, "ef") * 1e12,
                "q_rise": -v["qr_c"] / V * 1e12, "q_fall": v["qf_c"] / V * 1e12}

    # ------------------------------------------------------------------------------------------ leakage
    def leak_states(self):
        """The 12 states: every (inputs) with IQ 0 and 1 while the clear is off, IQ = 0 while it acts."""
        out = []
        for combo in itertools.product([0, 1], repeat=len(self.ins)):
            st = dict(zip(self.ins, combo))
            for iq in ((0, 1) if st[self.rst] else (0,)):
                out.append(dict(st, **{self.iq: iq}))
        return out

    def leakage(self, st):
        """nW of one state: set by a transient, held LEAK_HOLD_S at DC, currents at the end (KCL, bench.py)."""
        iq = st[self.iq]
        if st[self.rst]:
            # with CLK high D changes after the capturing edge: the master is closed, Q keeps iq
            w = self.init_waves(iq, d_after=st[self.d], clk_stays_high=bool(st[self.clk]))
        else:
            clk = self.wave(0)
            if st[self.clk]:
                clk.edge(T_INIT_NS * 1e-9, self.idx1[0])
            w = {self.clk: clk, self.d: self.wave(st[self.d]), self.rst: self.wave(0)}
        tend = LEAK_HOLD_S
        srcs = ["vrtn", "vrnb"] + [f"vin{k.lower()}" for k in self.ins]
        m = [f"meas tran lk_{s} find i({s}) at={tend}" for s in srcs] + [f"meas tran y0 find v(nq) at={tend}"]
        c = [f"alter @vin{p.lower()}[pwl] = [ {x.pwl(tend)} ]" for p, x in w.items()]
        c.append("alter cload = 1e-15")
        # Gear integration for this run: the trapezoidal rule's capacitor currents ring at the long steps of a DC
        # hold (read at the end they were off by 1e4 nW); with Gear the RESET_B = 0 states (a DC solution that
        # an operating point finds) matched `op` within 0.2 % at tt_025C_3v30
        self.pipe.cmd(["option method=gear"], [])
        try:
            v = self.run_tran(c, tend * 1.001, tend / 200, m)
        finally:
            self.pipe.cmd(["option method=trap"], [])
        if abs(v["y0"] - iq * self.vdd) > 0.01 * self.vdd:
            raise B.BenchError(f"{self.name} {self.corner} leakage state {st}: Q {v['y0']:.4g} V, not {iq * self.vdd:g}")
        p = self.vdd * (v["lk_vrtn"] + v["lk_vrnb"])
        for k in self.ins:
            p += (self.vdd - (self.vdd if st[k] else 0)) * v[f"lk_vin{k.lower()}"]
        return p * 1e9

    # ------------------------------------------------------------------------------------------ the whole cell
    def pin_power_groups(self):
        """(pin, when, index_1, index_2 or None) of the Liberty's internal_power groups of the clock pin (each `when`:
        a Q-steady state) and of the data pin (no `when`: its edges with the clock low); where the Liberty has no such
        group (a Liberty without the cell), the two Q-steady clock states with the clear off and the data pin, at the
        spec's index_1. Groups of other kinds are left to the judge (a group the bench did not simulate)."""
        cg = self.lib.group("cell", self.name)
        out = []
        for pin in (self.clk, self.d):
            pg = cg.group("pin", pin) if cg is not None else None
            for g in (pg.groups("internal_power") if pg is not None else []):
                t = g.group("rise_power") or g.group("fall_power")
                if t is None or (g.attr("when") is None) != (pin == self.d):
                    continue
                i1, i2 = L.table_index(self.lib, t)
                tmpl = next((x for x in self.lib.groups("power_lut_template") if x.name() == t.name()), None)
                if tmpl is not None and "capacitance" in str(tmpl.attr("variable_1")):
                    raise B.BenchError(f"{self.lib_path}: {pin} internal_power template {t.name()}: variable_1 is the "
                                       f"load, the bench reads index_1 as the pin's transition")
                out.append((pin, g.attr("when"), i1, i2 if i2 else None))
        if cg is None or not cg.group("pin", self.clk):
            for v in (0, 1):
                w = "&".join([(self.d if v else "!" + self.d), (self.iq if v else "!" + self.iq), self.rst])
                out.append((self.clk, w, self.idx1, None))
            out.append((self.d, None, self.idx1, None))
        return out

    def run(self):
        t0 = time.time()
        self.start()
        try:
            return self._run(t0)
        finally:
            self.close()

    def _run(self, t0):
        res = {"netlist": self.kind, "corner": self.corner, "vdd": self.vdd, "inputs": self.ins, "output": self.q,
               "ff": dict(self.intent["ff"]),
               "index": [self.idx1, self.idx2], "constraint_index": self.cidx, "constraint_load_pf": self.cload,
               "mpw_transition_ns": self.mpw_slew, "criterion": {"delay": CRIT_DELAY, "rail": CRIT_RAIL,
                                                                  "resolution_ns": RESOLUTION_NS}}
        npts = spots(len(self.idx1), len(self.idx2))
        mid = (len(self.idx1) // 2, len(self.idx2) // 2)
        # CLK->Q
        arcs = []
        caps_clk = None
        for (i, j) in npts:
            m = self.clk_q(self.idx1[i], self.idx2[j])
            arcs.append(dict(related=self.clk, type="rising_edge", at=[i, j], **m))
            if (i, j) == mid:
                caps_clk = (greatest(m["q_clk_rise"], what="CLK charge, rise"),
                            greatest(m["q_clk_fall"], what="CLK charge, fall"))
        # RESET_B->Q: every side state at the middle point, the largest delay chosen
        trials = {}
        for c, d in itertools.product([0, 1], [0, 1]):
            st = {self.clk: c, self.d: d}
            trials[f"{'' if c else '!'}{self.clk}&{'' if d else '!'}{self.d}"] = (st, self.clear(st, self.idx1[mid[0]],
                                                                                          self.idx2[mid[1]]))
        pick, _ = largest({k: v[1]["cell_fall"] for k, v in trials.items()})
        side = trials[pick][0]
        for (i, j) in npts:
            m = trials[pick][1] if (i, j) == mid else self.clear(side, self.idx1[i], self.idx2[j])
            arcs.append(dict(related=self.rst, type="clear", at=[i, j], cell_fall=m["cell_fall"],
                             fall_transition=m["fall_transition"]))
        res["arcs"] = arcs
        res["clear_side"] = {"chosen": pick, "trials": {k: v[1]["cell_fall"] for k, v in trials.items()}}
        # the clock pin's internal power with Q steady (per state) and the data pin's with the clock low
        power = []
        cap_at = (self.idx1[mid[0]], self.idx2[mid[1]])
        runs = {}

        def pin_run(pin, st, slew, load):
            key = (pin, tuple(sorted(st.items())) if st else None, slew, load)
            if key not in runs:
                runs[key] = self.clk_steady(st, slew, load) if pin == self.clk else self.data_edges(slew, load)
            return runs[key]
        for pin, when, i1, i2 in self.pin_power_groups():
            st = self.when_state(when) if pin == self.clk else None
            for i in spots1(len(i1)):
                for j in (spots1(len(i2)) if i2 else [None]):
                    e = pin_run(pin, st, i1[i], i2[j] if i2 else cap_at[1])
                    power.append({"pin": pin, "when": when, "at": [i] if j is None else [i, j], "index": [i1, i2],
                                  "rise_power": e["rise_power"], "fall_power": e["fall_power"]})
        res["pin_power"] = power
        # capacitance: the largest charge per edge / VDD over the pin's edges in the runs at the capacitance point
        # (the clock's Q-switching and Q-steady edges, the clear's side states, the data pin's edges)
        for st in [self.when_state(w) for p, w, _, _ in self.pin_power_groups() if p == self.clk]:
            e = pin_run(self.clk, st, *cap_at)
            caps_clk = tuple(passin.larger_pair(caps_clk, (e["q_rise"], e["q_fall"]), "CLK charge"))
        dc = pin_run(self.d, None, *cap_at)
        caps_rst = (greatest((v[1]["q_rise"] for v in trials.values()), what="clear charge, rise"),
                    greatest((v[1]["q_fall"] for v in trials.values()), what="clear charge, fall"))
        res["caps"] = {self.clk: list(caps_clk), self.d: [dc["q_rise"], dc["q_fall"]], self.rst: list(caps_rst)}
        res["cap_at"] = list(cap_at)
        # constraints
        cons = []
        cpts = spots(3, 3)
        for ttype, pin, table, edge in CONSTRAINTS:
            for (i, j) in cpts:
                rs, cs = self.cidx[i], self.cidx[j]
                rec = self.search(lambda t, a=(ttype, edge, rs, cs): self.constraint_case(a[0], a[1], t, a[2], a[3]),
                                  {"bracket": BRACKET_NS, "name": f"{pin} {ttype} {table}", "at": (i, j)})
                cons.append(dict(pin=pin, related=self.clk, type=ttype, table=table, at=[i, j], **rec))
        res["constraints"] = cons
        # minimum pulse widths
        mpw = []
        for pin, attr, states in MPWS:
            recs = {}
            for st in states:
                recs[st] = self.search(lambda t, a=(pin, attr, st): self.mpw_case(a[0], a[1], a[2], t),
                                       {"bracket": MPW_BRACKET_NS, "name": f"{pin} {attr} {st}", "at": "-"})
            k, v = largest({s: r["value"] for s, r in recs.items()})
            mpw.append({"pin": pin, "attr": attr, "value": v, "state": k, "states": recs})
        res["mpw"] = mpw
        # leakage
        res["leak"] = [{"state": st, "nW": self.leakage(st)} for st in self.leak_states()]
        res["transients"] = self.n_tran
        res["retries"] = self.retries
        res["seconds"] = round(time.time() - t0, 2)
        return res

    def when_state(self, when):
        """The one state {D, IQ, RESET_B} a CLK internal_power `when` names (BenchError otherwise)."""
        names = [self.d, self.iq, self.rst]
        hits = [dict(zip(names, c)) for c in itertools.product([0, 1], repeat=3)
                if L.eval_bool(when, dict(zip(names, c)))]
        if len(hits) != 1:
            raise B.BenchError(f"{self.lib_path}: CLK internal_power when {when!r} names {len(hits)} states of "
                               f"{names}, not one")
        return hits[0]


def resim_seq_cell(lib_path, cell_name, short, workdir, gmin, spec, netlist_kind=None):
    return SeqBench(lib_path, cell_name, short, workdir, gmin, netlist_kind, spec).run()


class Incomplete(Exception):
    """A sequential bench result without an item of the fixed set."""


def complete(r):
    """Incomplete unless r holds every item of the bench's fixed set: both output arcs at the NLDM tables' corners
    and centre, every constraint table at the constraint tables' corners and centre, each pulse width, Q-steady CLK
    power, each input's capacitance and the 12 leakage states."""
    for k in ("ff", "output", "inputs", "index", "constraint_index", "cap_at", "clear_side", "transients"):
        if k not in r:
            raise Incomplete(f"no '{k}'")
    n1, n2 = len(r["index"][0]), len(r["index"][1])
    for ttype in ("rising_edge", "clear"):
        got = sorted(tuple(a["at"]) for a in r["arcs"] if a["type"] == ttype)
        if got != sorted(spots(n1, n2)):
            raise Incomplete(f"arc {ttype} at {got}, not at {sorted(spots(n1, n2))}")
    for ttype, pin, table, _ in CONSTRAINTS:
        got = sorted(tuple(c["at"]) for c in r["constraints"] if (c["type"], c["pin"], c["table"]) == (ttype, pin, table))
        if got != sorted(spots(3, 3)):
            raise Incomplete(f"{pin} {ttype} {table} at {got}, not at {sorted(spots(3, 3))}")
        for c in r["constraints"]:
            float(c["value"])
    if sorted((m["pin"], m["attr"]) for m in r["mpw"]) != sorted((p, a) for p, a, _ in MPWS):
        raise Incomplete(f"pulse widths {[(m['pin'], m['attr']) for m in r['mpw']]}")
    if not r["pin_power"]:
        raise Incomplete("no pin internal power")
    if sorted(r["caps"]) != sorted(r["inputs"]):
        raise Incomplete(f"capacitance of {sorted(r['caps'])}, inputs {r['inputs']}")
    if len(r["leak"]) != 12 or len({tuple(sorted(x["state"].items())) for x in r["leak"]}) != 12:
        raise Incomplete(f"{len(r['leak'])} leakage states, not the 12 distinct ones")
