#!/usr/bin/env python3
"""Simulation of a gate netlist against its RTL (combinational and sequential blocks).

Yosys reads the RTL and lists the top's ports; a generated Icarus testbench drives input vectors into
the RTL (renamed <top>__gold) and the netlist built from the cell models (lib/guardcell.v) and compares
every output bit. Up to `exhaustive_max_inputs` input bits (tests/cases/equiv.toml) every vector (2**n);
above that a fixed count of vectors from a fixed seed (the file's [random], or --seed / --vectors), written
to <run>/vectors.hex and read by the testbench: vector 0 all zeros, 1 all ones, k >= 2 from SHA-256 of
"<seed>:<k>:<j>" (equiv.toml says how), so the same seed gives the same vectors anywhere. A sample, not a
proof: flow/yosys/equiv_formal.py proves any width.
A sequential RTL (flip-flops after Yosys's proc) is always run in random mode, the vectors applied in order as one
sequence: each vector's inputs other than the clocks (the ports that reach a flip-flop's clock) first, the clocks
5 ns later, the outputs compared (4-valued, !==) after each half. Vectors 0 and 1 (all inputs 0, then all 1) take
every asynchronous reset of either sense through its active level and are not compared (both sides start
unknown); every half step from vector 2 on is. Writes a JSON report:
{"step": "equiv", "pass": bool, "figure": vectors compared, "mismatches": n, "mode": "exhaustive" |
"random", "seed", "count", "vectors_sha256" (random mode), "detail": ...}.
Exit 0 pass, 1 gate failed, 2 could not run.
"""
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parents[2] / "tests" / "cases" / "equiv.toml"
SHOWN = 20          # mismatching vectors printed in sim.out (all are counted)


def die(msg):
    """Could not run (not a gate verdict): exit status 2."""
    print(msg, file=sys.stderr)
    sys.exit(2)


def need(tool):
    if shutil.which(tool) is None:
        die(f"equiv_sim: tool '{tool}' not found on PATH")


def load_config():
    try:
        cfg = tomllib.loads(CONFIG.read_text())
        return int(cfg["exhaustive_max_inputs"]), int(cfg["random"]["seed"]), int(cfg["random"]["vectors"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        die(f"equiv_sim: cannot read exhaustive_max_inputs and [random] seed, vectors from {CONFIG}: {e}")


def random_vectors(seed, count, nbits):
    """The fixed-seed vectors (tests/cases/equiv.toml): 0 all zeros, 1 all ones, then SHA-256 draws."""
    mask = (1 << nbits) - 1
    out = []
    for k in range(count):
        if k < 2:
            out.append(mask * k)
            continue
        digests = b"".join(hashlib.sha256(f"{seed}:{k}:{j}".encode()).digest() for j in range((nbits + 255) // 256))
        out.append(int.from_bytes(digests, "big") & mask)
    return out


def ports_of(rtl, top, run):
    """(inputs, outputs, clock inputs) of the RTL's top: [(name, width)], and the input names that reach the clock
    of a flip-flop (after proc and flatten; empty for a combinational RTL)."""
    js = run / "rtl_ports.json"
    cmd = ["yosys", "-q", "-p",
           f"read_verilog -sv {' '.join(str(r) for r in rtl)}; hierarchy -top {top}; proc; flatten; write_json {js}"]
    p = subprocess.run(cmd, env={**os.environ, "TMPDIR": "/tmp"}, capture_output=True, text=True)
    if p.returncode != 0:
        die(f"equiv_sim: yosys could not read the RTL: {p.stderr.strip()}")
    mod = json.loads(js.read_text())["modules"][top]
    ins, outs = [], []
    for name, p in mod["ports"].items():
        (ins if p["direction"] == "input" else outs).append((name, len(p["bits"])))
    bits = {b: n for n, p in mod["ports"].items() if p["direction"] == "input" for b in p["bits"]}
    clocks, state = set(), []
    for c in mod["cells"].values():
        t = c["type"]
        if "dff" in t or "dlatch" in t or t.startswith("$mem") or t in ("$sr", "$ff"):
            state.append(t)
            for b in c["connections"].get("CLK", []):
                if b in bits:
                    clocks.add(bits[b])
                else:
                    die(f"equiv_sim: a flip-flop of {top} ({t}) is clocked by an internal net: not supported")
    if state and not clocks:
        die(f"equiv_sim: {top} holds state ({', '.join(sorted(set(state)))}) without a clock input: not supported")
    return ins, outs, sorted(clocks)


def _slices(ins):
    """(name, width, lowest bit) of each input in the concatenation {first, ..., last} (the last is bit 0)."""
    out, off = [], sum(w for _, w in ins)
    for n, w in ins:
        off -= w
        out.append((n, w, off))
    return out


def loops_of(netlist, models, top, run):
    """Combinational loops of the netlist built from the cell models (Yosys `check`): a zero-delay simulation of a
    loop may never settle, so the run stops before it (the gate fails; equiv_formal.py names the loop's cells)."""
    cmd = ["yosys", "-p", f"read_verilog {models}; read_verilog {netlist}; hierarchy -top {top}; proc; "
                          f"flatten; check"]
    p = subprocess.run(cmd, env={**os.environ, "TMPDIR": "/tmp"}, capture_output=True, text=True)
    (run / "loops.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        die(f"equiv_sim: yosys could not read {netlist} with {models} (see {run / 'loops.log'})")
    return len(re.findall(r"found logic loop", p.stdout))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--top", required=True)
    ap.add_argument("--rtl", nargs="+", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--run", required=True, help="run folder")
    ap.add_argument("--report", required=True)
    ap.add_argument("--seed", type=int, help="random mode's seed (default: tests/cases/equiv.toml)")
    ap.add_argument("--vectors", type=int, help="random mode's vector count (default: tests/cases/equiv.toml)")
    a = ap.parse_args()
    max_bits, seed, count = load_config()
    seed = seed if a.seed is None else a.seed
    count = count if a.vectors is None else a.vectors
    if count < 1:
        die(f"equiv_sim: --vectors {count}: at least one vector")
    for t in ("yosys", "iverilog", "vvp"):
        need(t)
    run = Path(a.run)
    run.mkdir(parents=True, exist_ok=True)
    ins, outs, clocks = ports_of(a.rtl, a.top, run)
    sequential = bool(clocks)
    if loops_of(a.netlist, a.models, a.top, run):
        rep = {"cell": a.top, "step": "equiv", "pass": False, "figure": 0, "mismatches": None,
               "detail": f"{a.netlist} has a combinational loop (see {run / 'loops.log'}): not simulated"}
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(json.dumps(rep, indent=1) + "\n")
        print(f"equiv_sim: {rep['detail']}")
        return 1
    nin = sum(w for _, w in ins)
    exhaustive = nin <= max_bits and not sequential
    total = 1 << nin if exhaustive else count
    if not exhaustive:
        vec_file = run / "vectors.hex"
        vec_file.write_text("".join(f"{v:0{(nin + 3) // 4}x}\n" for v in random_vectors(seed, count, nin)))
        vec_sha = hashlib.sha256(vec_file.read_bytes()).hexdigest()
    # Gold copy of the RTL with the module renamed.
    gold = run / "gold.v"
    text = "\n".join(Path(r).read_text() for r in a.rtl)
    text, n = re.subn(rf"\bmodule\s+{re.escape(a.top)}\b", f"module {a.top}__gold", text)
    if n != 1:
        die(f"equiv_sim: module {a.top} not found once in the RTL")
    gold.write_text(text)

    def decl(kind, name, w):
        return f"  {kind} [{w - 1}:0] {name};" if w > 1 else f"  {kind} {name};"

    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [decl("reg", n, w) for n, w in ins]
    for n, w in outs:
        lines.append(decl("wire", f"g_{n}", w))
        lines.append(decl("wire", f"d_{n}", w))
    conn_in = ", ".join(f".{n}({n})" for n, _ in ins)
    lines.append(f"  {a.top}__gold gold({conn_in}, " + ", ".join(f".{n}(g_{n})" for n, _ in outs) + ");")
    lines.append(f"  {a.top} dut({conn_in}, " + ", ".join(f".{n}(d_{n})" for n, _ in outs) + ");")
    cat = "{" + ", ".join(n for n, _ in ins) + "}"
    gout = "{" + ", ".join(f"g_{n}" for n, _ in outs) + "}"
    dout = "{" + ", ".join(f"d_{n}" for n, _ in outs) + "}"
    if exhaustive:
        apply = f"{cat} = i;"
    else:
        lines += [f"  reg [{nin - 1}:0] vec [0:{count - 1}];",
                  f"  initial $readmemh(\"{vec_file}\", vec);"]
        apply = f"{cat} = vec[i];"
    compare = (f"if ({gout} !== {dout}) begin bad = bad + 1; if (bad <= {SHOWN}) "
               f"$display(\"MISMATCH vector %0d inputs %h gold %b netlist %b\", i, {cat}, {gout}, {dout}); end")
    if sequential:
        # the clocks keep their old value in the first half step, take the vector's in the second
        keep = "{" + ", ".join(f"{n}" if n in clocks else f"v[{off}+:{w}]" for n, w, off in _slices(ins)) + "}"
        lines += [f"  reg [{nin - 1}:0] v;"]
        step = [f"      v = vec[i]; {cat} = {keep}; #5;",
                f"      if (i >= 2) {compare}",
                f"      {cat} = v; #5;",
                f"      if (i >= 2) {compare}"]
    else:
        step = [f"      {apply} #10;", f"      {compare}"]
    lines += [
        "  integer i, bad, done;",
        "  initial begin",
        "    bad = 0; done = 0; #1;",     # after $readmemh's initial block
        f"    for (i = 0; i < {total}; i = i + 1) begin",
        *step,
        "      done = done + 1;",
        "    end",
        "    $display(\"RESULT vectors %0d mismatches %0d\", done, bad);",
        "    $finish;",
        "  end",
        "endmodule",
    ]
    tb = run / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    sim = run / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(tb), str(gold), a.netlist, a.models],
                       capture_output=True, text=True)
    if p.returncode != 0:
        die(f"equiv_sim: iverilog failed on {a.netlist} with {a.models}:\n{p.stderr.strip()}")
    out = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True).stdout
    (run / "sim.out").write_text(out)
    m = re.search(r"RESULT vectors (\d+) mismatches (\d+)", out)
    if not m:
        die(f"equiv_sim: no RESULT line from the simulation (see {run / 'sim.out'})")
    vectors, bad = int(m.group(1)), int(m.group(2))
    ok = vectors == total and bad == 0
    shown = ""
    first = re.search(r"MISMATCH vector (\d+) inputs (\S+) gold (\S+) netlist (\S+)", out)
    if first:
        k, vec, g, d = first.groups()
        shown = (f"; first at vector {k}: {{{', '.join(n for n, _ in ins)}}} = {nin}'h{vec}, "
                 f"{{{', '.join(n for n, _ in outs)}}} RTL {g} netlist {d}")
    if exhaustive:
        how = f"{vectors} of {total} vectors (exhaustive)"
        mode = {"mode": "exhaustive", "seed": None, "count": total}
    elif sequential:
        how = (f"{vectors} of {total} random vectors as one sequence (seed {seed}, {nin} input bits, clocks "
               f"{', '.join(clocks)} in the second half of each; compared after each half from vector 2 on)")
        mode = {"mode": "sequence", "seed": seed, "count": count, "vectors_sha256": vec_sha, "clocks": clocks}
    else:
        how = f"{vectors} of {total} random vectors (seed {seed}, {nin} input bits)"
        mode = {"mode": "random", "seed": seed, "count": count, "vectors_sha256": vec_sha}
    rep = {"cell": a.top, "step": "equiv", "pass": ok, "figure": vectors, "mismatches": bad, **mode,
           "detail": f"{how}, {bad} mismatches{shown}; netlist {a.netlist}"}
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(json.dumps(rep, indent=1) + "\n")
    print(f"equiv_sim: {rep['detail']}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
