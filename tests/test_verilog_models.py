"""lib/guardcell.v simulated in Icarus, for every logic cell (found by folder, cells/*/cell.toml kind = "logic"):

- power-aware build (-DUSE_POWER_PINS): with VPWR = 1 and VGND = 0 every output is its function
  (cells/<cell>/cell.toml through signoff.load_cell, read here, not from the model) on every input vector; with VPWR
  at 0, x or z, or VGND at 1, x or z, every output is x on every input vector (as the kit's models do);
- plain build: the functions on every input vector;
- both builds: every specify path delays its output edge by the (rise, fall) the model states (-gspecify); a
  state-dependent path `if (cond) (A => X)` is toggled in the state its condition names, and every sensitising
  state of a non-unate output has its own path;
- Verilator lints both builds of every module with -Wall -Wno-DECLFILENAME (one file holds every cell, so its name
  cannot match each module's), when verilator is on PATH.
"""
import itertools
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "bench"))
sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402
import session  # noqa: E402
import signoff  # noqa: E402

MODELS = ROOT / "lib" / "guardcell.v"
# the intents with one function per output ("functions"), read as the flow reads them
INTENTS = {c["short"]: dict(c, **signoff.load_cell(c["short"])) for c in session.cell_intents().values()}
LOGIC = sorted(s for s, c in INTENTS.items() if c.get("kind") == "logic")
# supply states that must give x: (name, VPWR, VGND)
BAD_SUPPLIES = [("vpwr0", "1'b0", "1'b0"), ("vpwrx", "1'bx", "1'b0"), ("vpwrz", "1'bz", "1'b0"),
                ("vgnd1", "1'b1", "1'b1"), ("vgndx", "1'b1", "1'bx"), ("vgndz", "1'b1", "1'bz")]
# the well pins at their rails in every state (only VPWR and VGND are under test)
WELL = {"VPB": "1'b1", "VNB": "1'b0"}


def need(tool):
    assert shutil.which(tool), f"tool '{tool}' not on PATH"


def module_body(name):
    m = re.search(rf"module\s+{name}\b(.*?)endmodule", MODELS.read_text(), re.S)
    assert m, f"no module {name} in {MODELS.relative_to(ROOT)}"
    return m.group(1)


def specify_arcs(name):
    """[(pin, output, rise_ns, fall_ns, condition)] of the module's specify block; condition "" for a path without
    `if (...)`."""
    arcs = re.findall(r"(?:\bif\s*\(([^)]*)\)\s*)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*"
                      r"\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)", module_body(name))
    return [(a, y, float(r), float(f), cond.strip()) for cond, a, y, r, f in arcs]


def condition_env(cond):
    """The input values a specify condition names: "!A1 && A2" -> {"A1": 0, "A2": 1}."""
    env = {}
    for term in cond.split("&&"):
        t = term.strip()
        m = re.fullmatch(r"(!?)\s*(\w+)", t)
        assert m, f"condition {cond!r}: term {t!r} is not a pin or its negation"
        env[m.group(2)] = 0 if m.group(1) else 1
    return env


def settle_ns(name):
    """A wait after which every output has settled: ten times the longest specify delay, at least 1 ns."""
    return max([1.0] + [10 * max(r, f) for _, _, r, f, _ in specify_arcs(name)])


def simulate(tb_text, tmp_path, power, models=MODELS):
    need("iverilog")
    need("vvp")
    tb = tmp_path / "tb.v"
    tb.write_text(tb_text)
    sim = tmp_path / "sim.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(sim)] + (["-DUSE_POWER_PINS"] if power else []) + \
          [str(tb), str(models)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0, f"{' '.join(cmd)}:\n{p.stdout}{p.stderr}"
    # Icarus ignores the sequential models' timing checks and says so (tests/test_verilog_seq.py); any other warning
    # fails
    said = [l for l in (p.stdout + p.stderr).splitlines() if "Timing checks are not supported" not in l]
    assert "warning" not in "\n".join(said).lower(), p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def instance(c, power):
    pins = [f".{p}({p})" for p in c["inputs"] + c["outputs"]]
    if power:
        pins += [f".{p}({p})" for p in c["power_pins"]]
    return f"    {c['name']} dut ({', '.join(pins)});\n"


def header(c, power):
    t = "`timescale 1ns / 1ps\nmodule tb;\n"
    t += "".join(f"    reg {p};\n" for p in c["inputs"])
    t += "".join(f"    wire {p};\n" for p in c["outputs"])
    if power:
        t += "".join(f"    reg {p};\n" for p in c["power_pins"])
    return t + instance(c, power)


def vectors(c):
    return list(itertools.product((0, 1), repeat=len(c["inputs"])))


def truth_tb(c, power):
    """Every input vector under each supply state; prints `<state> <vector> <outputs>`."""
    ins, outs = c["inputs"], c["outputs"]
    states = [("ok", "1'b1", "1'b0")] + (BAD_SUPPLIES if power else [])
    wait = settle_ns(c["name"])
    t = header(c, power) + "    initial begin\n"
    if power:
        t += "".join(f"        {p} = {v};\n" for p, v in WELL.items() if p in c["power_pins"])
    for state, vpwr, vgnd in states:
        if power:
            t += f"        VPWR = {vpwr}; VGND = {vgnd};\n"
        for vec in vectors(c):
            t += "".join(f"        {p} = 1'b{b};\n" for p, b in zip(ins, vec))
            fmt = " ".join(["%b"] * len(outs))
            t += (f"        #{wait:g} $display(\"{state} {''.join(map(str, vec))} {fmt}\", "
                  f"{', '.join(outs)});\n")
    return t + "        $finish;\n    end\nendmodule\n"


def check_truth(c, out_text, power):
    fns = [fullrail.compile_function(c["functions"][o], c["inputs"]) for o in c["outputs"]]
    seen = {}
    for line in out_text.splitlines():
        w = line.split()
        if len(w) == 2 + len(c["outputs"]):
            seen[(w[0], w[1])] = w[2:]
    states = ["ok"] + ([s for s, _, _ in BAD_SUPPLIES] if power else [])
    fails = []
    for state in states:
        for vec in vectors(c):
            key = (state, "".join(map(str, vec)))
            want = [str(int(fn(dict(zip(c["inputs"], vec))))) for fn in fns] if state == "ok" \
                else ["x"] * len(c["outputs"])
            got = seen.get(key)
            if got != want:
                fails.append(f"{state} {'/'.join(c['inputs'])}={key[1]}: got {got}, expected {want}")
    return fails


@pytest.mark.parametrize("cell", LOGIC)
def test_power_aware_model(cell, tmp_path):
    """-DUSE_POWER_PINS: the function under VPWR = 1, VGND = 0; x whenever VPWR is not 1 or VGND is not 0."""
    c = INTENTS[cell]
    for p in ("VPWR", "VGND"):
        assert p in c["power_pins"], f"cells/{cell}/cell.toml: power_pins has no {p}"
    fails = check_truth(c, simulate(truth_tb(c, True), tmp_path, True), True)
    assert not fails, f"{c['name']} (USE_POWER_PINS):\n" + "\n".join(fails)


@pytest.mark.parametrize("cell", LOGIC)
def test_plain_model(cell, tmp_path):
    """Without USE_POWER_PINS the model has no power pins and gives the function on every vector."""
    c = INTENTS[cell]
    fails = check_truth(c, simulate(truth_tb(c, False), tmp_path, False), False)
    assert not fails, f"{c['name']}:\n" + "\n".join(fails)


def sensitising(c, pin, out, cond=""):
    """(vector of the other inputs) for which output `out` follows `pin` and which meets the path's condition, or
    None."""
    fn = fullrail.compile_function(c["functions"][out], c["inputs"])
    want = condition_env(cond) if cond else {}
    others = [p for p in c["inputs"] if p != pin]
    for vec in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vec))
        if any(env.get(k) != v for k, v in want.items()):
            continue
        if fn(dict(env, **{pin: 0})) != fn(dict(env, **{pin: 1})):
            return env
    return None


def delay_fails(c, power, tmp_path, models=MODELS):
    """Each specify path (pin => out) = (rise, fall) of lib/guardcell.v: toggling the pin (the other inputs
    sensitising it) in `models` moves the output that much later, to 1 ps (the models' timescale precision)."""
    arcs = specify_arcs(c["name"])
    assert arcs, f"{c['name']}: no specify paths"
    wait = settle_ns(c["name"])
    t = header(c, power)
    t += "    realtime t0;\n"
    t += "".join(f"    realtime t_{o};\n    always @({o}) t_{o} = $realtime;\n" for o in c["outputs"])
    t += "    initial begin\n"
    if power:
        t += "".join(f"        {p} = {v};\n" for p, v in dict(WELL, VPWR="1'b1", VGND="1'b0").items()
                     if p in c["power_pins"])
    cases = []
    for k, (pin, out, rise, fall, cond) in enumerate(arcs):
        env = sensitising(c, pin, out, cond)
        assert env is not None, f"{c['name']}: no vector sensitises {pin} -> {out} (function {c['functions'][out]}" \
                                f"{', condition ' + cond if cond else ''})"
        for start in (0, 1):
            t += "".join(f"        {p} = 1'b{b};\n" for p, b in env.items())
            t += f"        {pin} = 1'b{start};\n        #{wait:g};\n"
            t += f"        t0 = $realtime; {pin} = 1'b{1 - start};\n        #{wait:g};\n"
            t += f"        $display(\"arc {k} {start} %b %.4f\", {out}, t_{out} - t0);\n"
            cases.append((k, pin, out, start, rise, fall, cond))
    t += "        $finish;\n    end\nendmodule\n"
    got = {}
    for line in simulate(t, tmp_path, power, models).splitlines():
        w = line.split()
        if w[:1] == ["arc"]:
            got[(int(w[1]), int(w[2]))] = (w[3], float(w[4]))
    fails = []
    for k, pin, out, start, rise, fall, cond in cases:
        val, dt = got.get((k, start), (None, None))
        path = f"{'if (' + cond + ') ' if cond else ''}({pin} => {out})"
        if val not in ("0", "1") or dt is None:
            fails.append(f"{path} from {pin}={start}: output {val}")
            continue
        want = rise if val == "1" else fall
        if abs(dt - want) > 0.001 + 1e-9:
            fails.append(f"{path} {pin} {start}->{1 - start}: {out} {'rose' if val == '1' else 'fell'} "
                         f"after {dt:.4f} ns, specify says {want} ns")
    return fails


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power"])
@pytest.mark.parametrize("cell", LOGIC)
def test_specify_delays(cell, power, tmp_path):
    c = INTENTS[cell]
    fails = delay_fails(c, power, tmp_path)
    assert not fails, f"{c['name']} ({'USE_POWER_PINS' if power else 'plain'}):\n" + "\n".join(fails)


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power"])
@pytest.mark.parametrize("cell", sorted(INTENTS))
def test_verilator_lint(cell, power):
    """Every module lints clean with `verilator --lint-only -Wall -Wno-DECLFILENAME` (the models carry their own
    lint_off for the unused well pins and the untimed specify blocks)."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator not on PATH (the machine image has it)")
    mod = INTENTS[cell]["name"]
    module_body(mod)
    cmd = ["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", "--top-module", mod] + \
          (["-DUSE_POWER_PINS"] if power else []) + [str(MODELS)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    msgs = [l for l in (p.stdout + p.stderr).splitlines() if l.startswith("%")]
    assert p.returncode == 0 and not msgs, f"{' '.join(cmd)}: exit {p.returncode}:\n" + "\n".join(msgs[:8])


def modelled_logic_cell():
    """The first logic cell (by folder) that the models hold: the must-fail cases damage it."""
    text = MODELS.read_text()
    for cell in LOGIC:
        if re.search(rf"module\s+{INTENTS[cell]['name']}\b", text):
            return INTENTS[cell]
    pytest.fail(f"no logic cell in {MODELS.relative_to(ROOT)}")


def test_power_x_check_catches_a_plain_model(tmp_path):
    """Must-fail: a model whose USE_POWER_PINS branch ignores the supply (the old form) fails the x check."""
    c = modelled_logic_cell()
    body = module_body(c["name"])
    m = re.search(r"`ifdef USE_POWER_PINS\s*\n\s*assign\s+(\w+)\s*=\s*\(VPWR[^?]*\?\s*(.*?)\s*:\s*1'bx;", body)
    assert m, f"{c['name']}: no power-aware assign in {MODELS.name}"
    damaged = tmp_path / "damaged.v"
    damaged.write_text(MODELS.read_text().replace(m.group(0), f"`ifdef USE_POWER_PINS\n    assign {m.group(1)} = {m.group(2)};"))
    fails = check_truth(c, simulate(truth_tb(c, True), tmp_path, True, damaged), True)
    assert fails and all(not f.startswith("ok ") for f in fails), fails


def test_delay_check_catches_a_moved_delay(tmp_path):
    """Must-fail: a copy of the models whose first specify rise delay is 2 ps (two timescale steps) later fails the
    delay check against the delays lib/guardcell.v states."""
    c = modelled_logic_cell()
    pin, out, rise, _, _ = specify_arcs(c["name"])[0]
    body = module_body(c["name"])
    old = re.search(rf"\(\s*{pin}\s*=>\s*{out}\s*\)\s*=\s*\(\s*([0-9.eE+-]+)\s*,", body)
    new_body = body.replace(old.group(0), old.group(0).replace(old.group(1), f"{rise + 0.002:.6f}"))
    damaged = tmp_path / "damaged.v"
    damaged.write_text(MODELS.read_text().replace(body, new_body))
    fails = delay_fails(c, False, tmp_path, damaged)
    assert any(f"({pin} => {out})" in f and "rose" in f for f in fails), fails


def test_delay_check_catches_swapped_conditions(tmp_path):
    """Must-fail: a copy of the models in which two state-dependent paths of one pin and output (a non-unate output,
    e.g. if (!B) (A => X) and if (B) (A => X)) have their delays swapped fails the delay check on both."""
    text = MODELS.read_text()
    for cell in LOGIC:
        c = INTENTS[cell]
        if not re.search(rf"module\s+{c['name']}\b", text):
            continue
        arcs = specify_arcs(c["name"])
        pairs = [(a, b) for a in arcs for b in arcs if a[4] and b[4] and a[:2] == b[:2] and a[4] < b[4]
                 and (a[2], a[3]) != (b[2], b[3])]
        if pairs:
            break
    else:
        pytest.fail("no module with state-dependent specify paths of differing delays (cplxor2_1 has them)")
    a, b = pairs[0]
    body = module_body(c["name"])

    def path(x):
        return re.compile(rf"if\s*\(\s*{re.escape(x[4])}\s*\)\s*\(\s*{x[0]}\s*=>\s*{x[1]}\s*\)\s*=\s*\([^)]*\)")
    new_body = path(a).sub(f"if ({a[4]}) ({a[0]} => {a[1]}) = ({b[2]}, {b[3]})", body, count=1)
    new_body = path(b).sub(f"if ({b[4]}) ({b[0]} => {b[1]}) = ({a[2]}, {a[3]})", new_body, count=1)
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text.replace(body, new_body))
    fails = delay_fails(c, False, tmp_path, damaged)
    for x in (a, b):
        assert any(f"if ({x[4]}) ({x[0]} => {x[1]})" in f for f in fails), (x, fails)
