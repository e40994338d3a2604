#!/usr/bin/env python3
"""Formal proof that a gate netlist equals its RTL (combinational and sequential blocks, any number of inputs).

    equiv_formal.py --top T --rtl F... --netlist N --models lib/guardcell.v --run DIR --report R.json

Method: Yosys builds the miter, ABC proves it.
  1. gold: Yosys reads the RTL, `proc`, `flatten` (run/gold.ys).
  2. gate: Yosys reads the cell models as real modules (not `read_verilog -lib`: a blackbox has no function
     and would leave its outputs free) and the netlist, `hierarchy -check`, `flatten` (run/gate.ys). Specify
     blocks are skipped by Yosys's reader unless -specify is given, so they do not matter.
  3. miter: `miter -equiv -flatten gold gate`, `techmap; aigmap`, `write_aiger` with its map (run/miter.ys).
  4. ABC (yosys-abc, the ABC Yosys's own `abc` pass runs): `iprove` on the single-output miter (rewriting,
     fraiging and SAT with growing conflict limits); `write_cex` gives the counter-example, which Yosys
     `eval` replays on both sides (run/cex.ys).
Why ABC and not Yosys's `sat -prove` or `equiv_*`: `sat` hands the whole miter to one MiniSat call; on an
8x8 multiplier mapped to our cells (405 cells) it took 54 s, where iprove takes 0.4 s (a 16x16 one, 1721
cells: 0.8 s; the 32-input comparator: 0.1 s). `equiv_simple/equiv_induct` need matching names between gold
and gate, which `abc -liberty` does not keep. AIGER also cannot hold a combinational loop or a net with two
drivers, which in a SAT encoding would turn into constraints that shrink the input space. Why iprove and not
`&cec -m` (faster on the multipliers): this yosys-abc's &cec -m dies on an assertion (vecPtr.h:388) on a
4-input miter with one gate changed. iprove bounds its effort by counts (iterations, conflicts), never by
time; if that is not enough it says UNDECIDED and the gate fails (exit 1, figure "undecided").

Sequential blocks (flip-flops in the RTL or in the netlist built from the models; the flip-flop cells' models are
read in their YOSYS branch, a process): before the miter, every flip-flop with an asynchronous reset gets its reset
value as its initial value (the other state bits 0, `zinit -all`); `clk2fflogic` makes every flip-flop, its clock and
its asynchronous reset logic on one global step; ABC `pdr` (IC3; limits by frames and conflicts, never by time)
proves that the miter's trigger never rises. What is proven (SEQ_CLAIM, in the report's "claim"): for every sequence
of input values, one per step, clock and reset inputs included (a clock edge is a step where the clock input goes
from 0 to 1; an asynchronous reset acts in its own step), started from the state in which every flip-flop of both
sides with an asynchronous reset holds its reset value and every other one holds 0, the outputs are equal at every
step. Not proven: equality from any other initial state (a flip-flop without reset starts at 0 on both sides, not
free), and timing (setup, hold, the clock tree). A counter-example is reported with its length (the input values per
step in the run folder's cex.txt), not replayed. Latches and memories stop the run (exit 2).

Not vacuous: the run stops (exit 2) when a netlist cell has no model, a model is a blackbox, or a model
leaves an output undriven (its outputs would be free, so any function could "match"); it fails (exit 1)
when the netlist's ports differ from the RTL's, a net of the netlist is undriven or has two drivers, or it
has a combinational loop. After writing the AIGER it checks that the miter's inputs are exactly the RTL's
input bits, that it has one output (the trigger) and latches only if sequential. Netlist ports the RTL does not have are
allowed only if they are inputs or inouts that no cell uses (the routed netlist's VPWR/VGND), and cells
without outputs (tap, fill) are left out, as they can change no net; the report lists both. The models are
read without USE_POWER_PINS, so give the netlist without power connections (eq4.routed_sim.v or
eq4.routed.v, not eq4.routed_pg.v).

Report {"cell","step": "equiv_formal","pass","figure": "proved" | "counter-example ..." | "undecided" |
"ports differ" | "netlist broken","method","detail", ...}. Exit 0 proved, 1 not equal (the gate failed),
2 could not run (a missing file or tool, a file Yosys cannot read, a cell without a model).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STEP = "equiv_formal"
ABC_PROVE = "iprove"
METHOD = f"Yosys miter -equiv -flatten, aigmap, write_aiger; ABC (yosys-abc) {ABC_PROVE}"


class CannotRun(Exception):
    """Not a verdict on the netlist: exit 2."""


class NotEqual(Exception):
    """The netlist does not equal the RTL (or cannot be shown to): exit 1 with figure and detail."""

    def __init__(self, figure, detail, **extra):
        super().__init__(detail)
        self.figure, self.detail, self.extra = figure, detail, extra


def yosys(run, name, script):
    """Run one Yosys script written into the run folder; (ok, log text)."""
    ys = run / f"{name}.ys"
    ys.write_text("\n".join(script) + "\n")
    log = run / f"{name}.log"
    # Yosys caches files under TMPDIR; a private one keeps parallel runs apart.
    tmp = run / "tmp"
    tmp.mkdir(exist_ok=True)
    p = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(ys)], cwd=run,
                       env={**os.environ, "TMPDIR": str(tmp)}, capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    return p.returncode == 0, text + p.stderr


def yosys_error(text):
    m = re.findall(r"ERROR: (.*)", text)
    return m[-1].strip() if m else text.strip()[-400:]


def vlog(name):
    """A Verilog name as the reports print it (Yosys's leading backslash removed)."""
    return name[1:] if name.startswith("\\") else name


def instance_of(cell_name):
    """The netlist instance a flattened cell came from ('$flatten\\u_nand.$not$...' -> 'u_nand')."""
    m = re.match(r"\$flatten\\(.*?)\.\$", cell_name)
    return m.group(1).replace("\\", "") if m else vlog(cell_name)


def is_sequential(cell_type):
    t = cell_type.lower()
    return (t.startswith("$mem") or "dff" in t or "dlatch" in t or t in ("$sr", "$ff", "$_ff_")
            or t.startswith("$_sr_"))


# Yosys's coarse edge-triggered flip-flops (after proc): what the sequential proof takes
FLIP_FLOPS = ("$dff", "$adff", "$dffe", "$adffe", "$sdff", "$sdffe", "$sdffce")


def flops(module):
    """{cell type: count} of the flip-flops and other state of a module of Yosys's JSON."""
    out = {}
    for c in module["cells"].values():
        if is_sequential(c["type"]):
            out[c["type"]] = out.get(c["type"], 0) + 1
    return out


def ports_of(module):
    """{name: (direction, width)} of a module of Yosys's JSON."""
    return {n: (p["direction"], len(p["bits"])) for n, p in module["ports"].items()}


def bit_names(module):
    """{bit id: 'net[i]'} preferring public names (no '$'), for messages."""
    names = {}
    for n, net in sorted(module["netnames"].items(), key=lambda kv: ("$" in kv[0], kv[0])):
        for i, b in enumerate(net["bits"]):
            if isinstance(b, int) and b not in names:
                names[b] = n if len(net["bits"]) == 1 else f"{n}[{i}]"
    return names


def drive_problems(module):
    """(undriven bits used, x/z constants used, {bit: drivers} of bits with two or more drivers) of a module of
    Yosys's JSON: a bit is driven by an input port, a cell output or a constant; used by a cell input or an
    output port."""
    drivers, used = {}, set()
    for n, p in module["ports"].items():
        if p["direction"] in ("input", "inout"):
            for b in p["bits"]:
                drivers.setdefault(b, []).append(f"input {n}")
        if p["direction"] in ("output", "inout"):
            used.update(p["bits"])
    for cn, c in module["cells"].items():
        dirs = c.get("port_directions", {})
        for pin, bits in c["connections"].items():
            if dirs.get(pin) == "output":
                for b in bits:
                    if isinstance(b, int):
                        drivers.setdefault(b, []).append(f"instance {instance_of(cn)}")
            else:
                used.update(bits)
    undriven = sorted({b for b in used if isinstance(b, int) and b not in drivers})
    xz = sorted({b for b in used if b in ("x", "z")})
    multi = {b: d for b, d in drivers.items() if len(d) > 1}
    return undriven, xz, multi


def read_gold(a, run):
    ok, log = yosys(run, "gold", [
        f"read_verilog -sv {' '.join(str(Path(r).resolve()) for r in a.rtl)}",
        f"hierarchy -check -top {a.top}",
        "proc",
        "flatten -noscopeinfo",
        "opt_clean -purge",
        f"rename {a.top} gold",
        "hierarchy -top gold",
        "write_json gold.json",
        "write_rtlil gold.il",
    ])
    if not ok:
        raise CannotRun(f"yosys could not read the RTL {' '.join(a.rtl)} (top {a.top}): {yosys_error(log)}")
    gold = json.loads((run / "gold.json").read_text())["modules"]["gold"]
    seq = flops(gold)
    bad = sorted(t for t in seq if t not in FLIP_FLOPS)
    if bad:
        raise CannotRun(f"the RTL {' '.join(a.rtl)} holds {', '.join(bad)} (memories, latches): the sequential proof "
                        "takes edge-triggered flip-flops only")
    ports = ports_of(gold)
    if any(d == "inout" for d, _ in ports.values()):
        raise CannotRun(f"the RTL {' '.join(a.rtl)} has inout ports: not supported")
    return ports, seq


def read_gate(a, run):
    netlist, models = Path(a.netlist).resolve(), Path(a.models).resolve()
    ok, log = yosys(run, "gate", [
        f"read_verilog {models}",
        f"read_verilog {netlist}",
        f"hierarchy -check -top {a.top}",
        "proc",
        "write_json gate_cells.json",       # which models the netlist uses
        "write_rtlil gate_cells.il",
    ])
    if not ok:
        err = yosys_error(log)
        m = re.search(r"Module `\\?(\S+?)' referenced in module `\\?(\S+?)' in cell `\\?(\S+?)' is not part of "
                      r"the design", err)
        if m:
            raise CannotRun(f"{a.netlist}: cell type {m.group(1)} (instance {m.group(3)}) has no model in "
                            f"{a.models}")
        hint = ""
        if re.search(r"does not have a port named '?(VPWR|VGND|VPB|VNB)", err):
            hint = " (the models are read without USE_POWER_PINS: use the netlist without power connections)"
        raise CannotRun(f"yosys could not read the netlist {a.netlist} with the models {a.models}: {err}{hint}")
    design = json.loads((run / "gate_cells.json").read_text())["modules"]
    used, todo = {}, [a.top]
    while todo:
        mod = todo.pop()
        for c in design[mod]["cells"].values():
            t = c["type"]
            if not t.startswith("$") and t not in used:
                used[t] = 0
                todo.append(t)
            if t in used:
                used[t] += 1
    # A cell without outputs (tap, fill) can change no net: left out. Every other model the netlist reaches
    # must have a body that drives each of its outputs.
    no_outputs = sorted(t for t in used if t in design
                        and not any(p["direction"] in ("output", "inout") for p in design[t]["ports"].values()))
    for t in sorted(set(used) - set(no_outputs)):
        m = design.get(t)
        if m is None or m.get("attributes", {}).get("blackbox") or m.get("attributes", {}).get("whitebox"):
            raise CannotRun(f"{a.netlist}: cell type {t} is a blackbox in {a.models} (no function to prove with)")
        undriven, xz, _ = drive_problems(m)
        out_bits = {b for p in m["ports"].values() if p["direction"] == "output" for b in p["bits"]}
        names = bit_names(m)
        bad = [names.get(b, str(b)) for b in undriven if b in out_bits] + (["x/z constant"] if xz else [])
        if bad:
            raise CannotRun(f"{a.models}: the model of {t} leaves {', '.join(bad)} undriven or x: it has no "
                            "function to prove with")
    ok, log = yosys(run, "gate_flat", ["read_rtlil gate_cells.il"]
                    + [f"delete t:{t}" for t in no_outputs]
                    + ["flatten -noscopeinfo", "opt_clean -purge", f"rename {a.top} gate", "hierarchy -top gate",
                       "write_json gate.json", "write_rtlil gate.il"])
    if not ok:
        raise CannotRun(f"yosys could not flatten the netlist {a.netlist}: {yosys_error(log)}")
    gate = json.loads((run / "gate.json").read_text())["modules"]["gate"]
    left = sorted({c["type"] for c in gate["cells"].values() if not c["type"].startswith("$")})
    if left:   # flatten left an instance in place: a module without a body
        raise CannotRun(f"{a.netlist}: {', '.join(left)} not resolved to a model of {a.models}")
    bad = sorted(t for t in flops(gate) if t not in FLIP_FLOPS)
    if bad:
        raise CannotRun(f"{a.netlist} with {a.models} holds {', '.join(bad)} (memories, latches): the sequential "
                        "proof takes edge-triggered flip-flops only")
    cells = {vlog(t): n for t, n in sorted(used.items()) if t not in no_outputs}
    return gate, cells, {vlog(t): used[t] for t in no_outputs}


def compare_ports(gold_ports, gate, a):
    """Ports the proof sees must be the RTL's; returns the netlist's extra, unused ports (to drop)."""
    gate_ports = ports_of(gate)
    diffs = []
    for n, (d, w) in gold_ports.items():
        if n not in gate_ports:
            diffs.append(f"{vlog(n)} ({d} [{w}]) missing")
        elif gate_ports[n] != (d, w):
            gd, gw = gate_ports[n]
            diffs.append(f"{vlog(n)}: RTL {d} [{w}], netlist {gd} [{gw}]")
    used = {b for c in gate["cells"].values() for bits in c["connections"].values() for b in bits}
    used |= {b for n, p in gate["ports"].items() if p["direction"] == "output" for b in p["bits"]}
    extra = []
    for n in gate_ports.keys() - gold_ports.keys():
        d, w = gate_ports[n]
        if d == "output" or used & set(gate["ports"][n]["bits"]):
            diffs.append(f"{vlog(n)} ({d} [{w}]) not in the RTL and used")
        else:
            extra.append(n)
    if diffs:
        raise NotEqual("ports differ", f"{a.netlist}: ports differ from the RTL's: {'; '.join(sorted(diffs))}")
    return sorted(extra)


def check_structure(gate, run, a):
    """Undriven nets, nets with two drivers and combinational loops of the netlist fail the gate."""
    undriven, xz, multi = drive_problems(gate)
    names = bit_names(gate)
    problems = [f"net {names.get(b, b)} undriven" for b in undriven]
    problems += [f"net {names.get(b, b)} driven by {' and '.join(d)}" for b, d in sorted(multi.items())]
    if xz:
        problems.append("x/z constants used")
    ok, log = yosys(run, "loops", ["read_rtlil gate.il", "check"])
    if not ok:
        raise CannotRun(f"yosys check failed on the flattened {a.netlist}: {yosys_error(log)}")
    for loop in re.findall(r"Warning: found logic loop[^\n]*\n((?:    [^\n]*\n)+)", log):
        insts = dict.fromkeys(instance_of(c) for c in re.findall(r"^    cell (\S+)", loop, re.M))
        nets = [vlog(w) for w in re.findall(r"^    wire (\S+)", loop, re.M)]
        problems.append(f"combinational loop through {', '.join(insts)} (nets {', '.join(nets)})")
    if "found logic loop" in log and not any(p.startswith("combinational loop") for p in problems):
        problems.append(f"combinational loop (see {run / 'loops.log'})")
    problems = list(dict.fromkeys(problems))
    if problems:
        raise NotEqual("netlist broken", f"{a.netlist}: {'; '.join(problems)}")


def reset_inits(run):
    """Yosys commands that give every flip-flop with an asynchronous reset (gold.json, gate.json: $adff, $adffe)
    its reset value as its initial value: the init attribute of a wire that its Q bits drive (the other bits 0)."""
    cmds = []
    for side in ("gold", "gate"):
        mod = json.loads((run / f"{side}.json").read_text())["modules"][side]
        val = {}
        for c in mod["cells"].values():
            if c["type"] in ("$adff", "$adffe"):
                v = c["parameters"]["ARST_VALUE"]
                for i, b in enumerate(c["connections"]["Q"]):
                    val[b] = v[len(v) - 1 - i] if i < len(v) else "0"
        done = set()
        for n, net in sorted(mod["netnames"].items(), key=lambda kv: ("$" in kv[0], kv[0])):
            bits = net["bits"]
            if any(b in done for b in bits) or not any(val.get(b) == "1" for b in bits):
                continue
            done.update(b for b in bits if b in val)
            cmds.append(f"setattr -set init {len(bits)}'b{''.join(val.get(b, '0') for b in reversed(bits))} "
                        f"{side}/w:{n}")
    return cmds


def build_miter(run, extra_ports, gold_ports, a, sequential=False):
    script = ["read_rtlil gold.il", "read_rtlil gate.il"]
    if extra_ports:
        script.append("delete -port " + " ".join(f"gate/{vlog(n)}" for n in extra_ports))
    script += [
        "miter -equiv -flatten gold gate miter",
        "hierarchy -top miter",
    ]
    if sequential:
        # every flip-flop (with its clock and asynchronous reset) becomes logic on one global step: a clock edge is
        # a step where the clock input goes 0 -> 1; each side's flip-flops start at their reset values (reset_inits),
        # zinit -all starts every other state bit at 0
        script = script[:2] + reset_inits(run) + script[2:] + ["clk2fflogic", "zinit -all"]
    script += [
        "techmap",
        "aigmap",
        "opt_clean -purge",     # drops the flattened aliases of the inputs, which write_aiger takes as free
        "write_aiger -map miter.aim miter.aig",
    ]
    ok, log = yosys(run, "miter", script)
    if not ok:
        err = yosys_error(log)
        if "'x' or 'z'" in err:
            raise CannotRun(f"the RTL {' '.join(a.rtl)} or the netlist {a.netlist} has x/z values: {err}")
        raise CannotRun(f"yosys could not build the miter of {a.netlist}: {err}")
    if "undriven bit" in log:
        raise CannotRun(f"the miter of {a.netlist} has free (undriven) bits; see {run / 'miter.log'}")
    # The miter must see every input bit of the RTL and nothing else, and have one output; latches only when
    # sequential.
    head = (run / "miter.aig").read_bytes().split(b"\n", 1)[0].split()
    _, _, n_in, n_latch, n_out, n_and = head[:6]
    inputs, outputs = {}, []
    for line in (run / "miter.aim").read_text().splitlines():
        f = line.split()
        if f[0] == "input":
            inputs[int(f[1])] = (f[3], int(f[2]))
        elif f[0] == "output":
            outputs.append(f[3])
        elif f[0] == "latch" and not sequential:
            n_latch = b"1"
    want = {(f"in_{vlog(n)}", i) for n, (d, w) in gold_ports.items() if d == "input" for i in range(w)}
    if (set(inputs.values()) != want or int(n_in) != len(want) or (int(n_latch) > 0) != sequential
            or int(n_out) != 1 or outputs != ["trigger"]):
        raise CannotRun(f"the miter of {a.netlist} does not see the RTL's ports: inputs "
                        f"{sorted(set(inputs.values()) ^ want)} differ, outputs {outputs}, latches {int(n_latch)}"
                        f" ({'sequential' if sequential else 'combinational'})")
    if sequential:
        return inputs, int(n_and), int(n_latch)
    return inputs, int(n_and)


def vector_text(values, widths):
    return " ".join(f"{vlog(n)}={w}'h{values[n]:0{(w + 3) // 4}x}" for n, w in widths.items())


def replay(run, vector, gold_ports, a):
    """Both sides' outputs at the counter-example (Yosys eval); they must differ."""
    sets = " ".join(f"-set {vlog(n)} {w}'d{vector[n]}" for n, (d, w) in gold_ports.items() if d == "input")
    shows = " ".join(f"-show {vlog(n)}" for n, (d, _) in gold_ports.items() if d == "output")
    ok, log = yosys(run, "cex", ["read_rtlil gold.il", "read_rtlil gate.il",
                                 f"eval {sets} {shows} gold", f"eval {sets} {shows} gate"])
    if not ok:
        raise CannotRun(f"yosys could not replay the counter-example: {yosys_error(log)}")
    results = re.findall(r"Eval result: \\(\S+) = (\d+)'([01xz]+)\.", log)
    outs = [n for n, (d, _) in gold_ports.items() if d == "output"]
    if len(results) != 2 * len(outs):
        raise CannotRun(f"yosys eval gave {len(results)} results for {len(outs)} outputs (see {run / 'cex.log'})")

    def side(rs):
        return {n: (f"{w}'b{v}" if set(v) - set("01") else f"{w}'h{int(v, 2):0{(int(w) + 3) // 4}x}")
                for n, w, v in rs}
    return side(results[:len(outs)]), side(results[len(outs):])


def prove(a, run):
    for tool in ("yosys", "yosys-abc"):
        if shutil.which(tool) is None:
            raise CannotRun(f"tool '{tool}' not found on PATH")
    for what, files in (("RTL", a.rtl), ("netlist", [a.netlist]), ("models", [a.models])):
        for f in files:
            if not Path(f).is_file():
                raise CannotRun(f"{what} file {f} not found")
    gold_ports, gold_ff = read_gold(a, run)
    gate, cells, left_out = read_gate(a, run)
    extra = compare_ports(gold_ports, gate, a)
    check_structure(gate, run, a)
    gate_ff = flops(gate)
    if gold_ff or gate_ff:
        return prove_sequential(a, run, gold_ports, gold_ff, gate_ff, cells, left_out, extra)
    inputs, n_and = build_miter(run, extra, gold_ports, a)
    n_in = sum(w for d, w in gold_ports.values() if d == "input")
    n_out = sum(w for d, w in gold_ports.values() if d == "output")
    seen = (f"{n_in} input and {n_out} output bits, {sum(cells.values())} cells of {len(cells)} models "
            f"({', '.join(f'{t} {n}' for t, n in cells.items())}), miter {n_and} AND nodes"
            + (f"; unused netlist ports left out: {', '.join(vlog(n) for n in extra)}" if extra else "")
            + (f"; cells without outputs left out: {', '.join(f'{t} {n}' for t, n in left_out.items())}"
               if left_out else ""))
    extra_fields = {"input_bits": n_in, "output_bits": n_out, "cells": cells, "aig_ands": n_and,
                    "ports_left_out": [vlog(n) for n in extra], "cells_left_out": left_out}

    cex = run / "cex.txt"
    cex.unlink(missing_ok=True)
    p = subprocess.run(["yosys-abc", "-c", f"read miter.aig; print_stats; {ABC_PROVE}; write_cex -n cex.txt"],
                       cwd=run, capture_output=True, text=True)
    (run / "abc.log").write_text(p.stdout + p.stderr)
    if re.search(r"^UNSATISFIABLE\b", p.stdout, re.M):       # no input makes the trigger 1
        return "proved", f"proved: {seen}; netlist {a.netlist}", extra_fields
    if re.search(r"^UNDECIDED\b", p.stdout, re.M):
        raise NotEqual("undecided", f"ABC {ABC_PROVE} could not decide within its limits: {seen}; "
                       f"netlist {a.netlist}", **extra_fields)
    if not re.search(r"^SATISFIABLE\b", p.stdout, re.M) or not cex.exists():
        raise CannotRun(f"yosys-abc gave no verdict on the miter of {a.netlist} (see {run / 'abc.log'})")
    bits = {int(k): v for k, v in re.findall(r"pi(\d+)@0=([01])", cex.read_text())}
    if set(bits) != set(inputs):
        raise CannotRun(f"yosys-abc's counter-example {cex} does not give every input of the miter")
    widths = {n: w for n, (d, w) in gold_ports.items() if d == "input"}
    vector = dict.fromkeys(widths, 0)
    for k, (name, i) in inputs.items():
        if bits[k] == "1":
            vector[next(n for n in widths if f"in_{vlog(n)}" == name)] |= 1 << i
    gold_out, gate_out = replay(run, vector, gold_ports, a)
    if gold_out == gate_out:
        raise CannotRun(f"ABC's counter-example {vector_text(vector, widths)} gives the same outputs on both "
                        f"sides ({gold_out}): tool disagreement (see {run})")
    diff = ", ".join(f"{n} RTL {gold_out[n]} netlist {gate_out[n]}" for n in gold_out if gold_out[n] != gate_out[n])
    text = vector_text(vector, widths)
    raise NotEqual(f"counter-example {text}", f"not equal at {text}: {diff}; {seen}; netlist {a.netlist}",
                   counterexample={"inputs": {vlog(n): f"{w}'h{vector[n]:0{(w + 3) // 4}x}"
                                              for n, w in widths.items()},
                                   "rtl": gold_out, "netlist": gate_out}, **extra_fields)


# Sequential designs: ABC's property-directed reachability (IC3), limited by counts (frames, conflicts per SAT call).
SEQ_PROVE = "pdr -F 10000 -C 1000000"
SEQ_METHOD = (f"Yosys miter -equiv -flatten, initial values = asynchronous reset values, clk2fflogic, zinit -all, "
              f"aigmap, write_aiger; ABC (yosys-abc) {SEQ_PROVE}")
SEQ_CLAIM = ("for every sequence of input values, one per step, clock and reset inputs included (a clock edge is a "
             "step where the clock input goes from 0 to 1; an asynchronous reset acts in its own step), started from "
             "the state in which every flip-flop of both sides with an asynchronous reset holds its reset value and "
             "every other one holds 0, the outputs are equal at every step")


def prove_sequential(a, run, gold_ports, gold_ff, gate_ff, cells, left_out, extra):
    """The sequential proof: (figure, detail, extra report fields); NotEqual on a counter-example or undecided."""
    inputs, n_and, n_latch = build_miter(run, extra, gold_ports, a, sequential=True)
    n_in = sum(w for d, w in gold_ports.values() if d == "input")
    n_out = sum(w for d, w in gold_ports.values() if d == "output")

    def ff(d):
        return ", ".join(f"{t} {n}" for t, n in sorted(d.items())) or "none"
    seen = (f"{n_in} input and {n_out} output bits; RTL flip-flops {ff(gold_ff)}; netlist {sum(cells.values())} "
            f"cells of {len(cells)} models ({', '.join(f'{t} {n}' for t, n in cells.items())}), flip-flops "
            f"{ff(gate_ff)}; miter {n_and} AND nodes, {n_latch} latches"
            + (f"; unused netlist ports left out: {', '.join(vlog(n) for n in extra)}" if extra else "")
            + (f"; cells without outputs left out: {', '.join(f'{t} {n}' for t, n in left_out.items())}"
               if left_out else ""))
    fields = {"input_bits": n_in, "output_bits": n_out, "cells": cells, "aig_ands": n_and, "latches": n_latch,
              "flip_flops": {"rtl": gold_ff, "netlist": gate_ff}, "claim": SEQ_CLAIM, "method": SEQ_METHOD,
              "ports_left_out": [vlog(n) for n in extra], "cells_left_out": left_out}
    cex = run / "cex.txt"
    cex.unlink(missing_ok=True)
    p = subprocess.run(["yosys-abc", "-c", f"read miter.aig; print_stats; {SEQ_PROVE}; write_cex -n cex.txt"],
                       cwd=run, capture_output=True, text=True)
    (run / "abc.log").write_text(p.stdout + p.stderr)
    if re.search(r"^Property proved\.", p.stdout, re.M):
        return "proved", f"proved {SEQ_CLAIM}: {seen}; netlist {a.netlist}", fields
    m = re.search(r"was asserted in frame (\d+)", p.stdout)
    if m:
        n = int(m.group(1)) + 1
        raise NotEqual(f"counter-example in {n} steps",
                       f"not equal: ABC found an input sequence of {n} steps after which the outputs differ (its "
                       f"values per step in {cex}); {seen}; netlist {a.netlist}", **fields)
    if re.search(r"undecided", p.stdout, re.I):
        raise NotEqual("undecided", f"ABC {SEQ_PROVE} could not decide within its limits: {seen}; netlist {a.netlist}",
                       **fields)
    raise CannotRun(f"yosys-abc gave no verdict on the sequential miter of {a.netlist} (see {run / 'abc.log'})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--top", required=True)
    ap.add_argument("--rtl", nargs="+", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--run", required=True, help="run folder (Yosys scripts, logs, miter, ABC log)")
    ap.add_argument("--report", required=True)
    a = ap.parse_args()
    run = Path(a.run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    rep = {"cell": a.top, "step": STEP, "method": METHOD}
    try:
        figure, detail, extra = prove(a, run)
        rep.update({"pass": True, "figure": figure, "detail": detail, **extra})
        code = 0
    except NotEqual as e:
        rep.update({"pass": False, "figure": e.figure, "detail": e.detail, **e.extra})
        code = 1
    except CannotRun as e:
        print(f"equiv_formal: {e}", file=sys.stderr)
        return 2
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(json.dumps(rep, indent=1) + "\n")
    print(f"equiv_formal: {rep['detail']}")
    return code


if __name__ == "__main__":
    sys.exit(main())
