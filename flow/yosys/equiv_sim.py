#!/usr/bin/env python3
"""Exhaustive simulation proof that a gate netlist equals its RTL (combinational blocks).

Yosys reads the RTL and lists the top's ports; a generated Icarus testbench drives every input
vector (2**n, n <= 16) into the RTL (renamed <top>__gold) and the netlist built from the cell models
(lib/guardcell.v) and compares every output bit. Writes a JSON report:
{"step": "equiv", "pass": bool, "figure": vectors compared, "mismatches": n, "detail": ...}.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MAX_INPUT_BITS = 16


def die(msg):
    """Could not run (not a gate verdict): exit status 2."""
    print(msg, file=sys.stderr)
    sys.exit(2)


def need(tool):
    if shutil.which(tool) is None:
        die(f"equiv_sim: tool '{tool}' not found on PATH")


def ports_of(rtl, top, run):
    js = run / "rtl_ports.json"
    cmd = ["yosys", "-q", "-p",
           f"read_verilog -sv {' '.join(str(r) for r in rtl)}; hierarchy -top {top}; write_json {js}"]
    p = subprocess.run(cmd, env={**os.environ, "TMPDIR": "/tmp"}, capture_output=True, text=True)
    if p.returncode != 0:
        die(f"equiv_sim: yosys could not read the RTL: {p.stderr.strip()}")
    mod = json.loads(js.read_text())["modules"][top]
    ins, outs = [], []
    for name, p in mod["ports"].items():
        (ins if p["direction"] == "input" else outs).append((name, len(p["bits"])))
    return ins, outs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--top", required=True)
    ap.add_argument("--rtl", nargs="+", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--run", required=True, help="run folder")
    ap.add_argument("--report", required=True)
    a = ap.parse_args()
    for t in ("yosys", "iverilog", "vvp"):
        need(t)
    run = Path(a.run)
    run.mkdir(parents=True, exist_ok=True)
    ins, outs = ports_of(a.rtl, a.top, run)
    nin = sum(w for _, w in ins)
    if nin > MAX_INPUT_BITS:
        die(f"equiv_sim: {nin} input bits, exhaustive limit is {MAX_INPUT_BITS}")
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
    lines += [
        "  integer i, bad, done;",
        "  initial begin",
        "    bad = 0; done = 0;",
        f"    for (i = 0; i < {1 << nin}; i = i + 1) begin",
        f"      {cat} = i; #10;",
        f"      if ({gout} !== {dout}) begin bad = bad + 1; $display(\"MISMATCH vector %0d gold %b netlist %b\", i, {gout}, {dout}); end",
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
    ok = vectors == (1 << nin) and bad == 0
    rep = {"cell": a.top, "step": "equiv", "pass": ok, "figure": vectors, "mismatches": bad,
           "detail": f"{vectors} of {1 << nin} vectors, {bad} mismatches; netlist {a.netlist}"}
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(json.dumps(rep, indent=1) + "\n")
    print(f"equiv_sim: {rep['detail']}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
