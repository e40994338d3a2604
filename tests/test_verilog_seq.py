"""The Verilog model of every sequential cell (cells/*/cell.toml kind = "sequential", its module in lib/guardcell.v)
and the test fixture's model (tests/fixtures/guardcell_seq_model.v, written by the same writer, gc-char views.rs, from
the fixture Liberty and intent; the Rust test sequential_fixture_model keeps it equal to what the writer writes),
simulated in Icarus with -gspecify, plain and with USE_POWER_PINS. The pins come from the intent's [ff] table
(clocked_on, next_state, clear), never from a cell name.

- capture: the rising clock edge loads D (both values), a falling edge and a data change while the clock is steady
  do not; each edge of Q comes the specify block's CLK -> Q (rise, fall) after the clock edge, to 1 ps;
- reset: the clear pin at its active level drives Q to 0 the stated clear delay after its edge and holds it through
  a clock edge with D = 1; after the release the next clock edge captures again;
- setup violation: D changes half the setup limit (the model's $setuphold for that D edge) before the clock edge; the
  notifier's change drives Q to x; a clean capture afterwards gives a value again, and a change twice the limit
  before the edge (no violation) captures normally. Icarus Verilog runs no timing check (it warns "Timing checks
  are not supported" and ignores $setuphold, $recrem and $width), so the bench stands in for the simulator: it times
  the D edges against the model's setup limits and changes the model's notifier as IEEE 1364 says a violated check
  does (x -> 0, then 0 <-> 1). The test requires Icarus's warning, so a simulator that runs the checks itself fails
  here until the stand-in goes;
- power (USE_POWER_PINS): VPWR or VGND off its rail makes Q x and loses the state (x after the supply returns) until
  a capture;
- values: every specify delay and timing-check limit is the Liberty's (tests/bench/liberty.py, not gc-char's reader)
  at the point the model names, a negative limit written as 0;
- Verilator lints the module clean (-Wall -Wno-DECLFILENAME), plain, with USE_POWER_PINS and with YOSYS (the process
  that Yosys reads instead of the UDP);
- the two bodies: the UDP and the process under YOSYS give the same Q over a fixed-seed sequence of pin changes;
- must-fail: a copy with the clear's sense inverted (tests/cases/seq_clear_inverted.patch), a copy with the CLK -> Q
  rise and fall swapped, copies with one limit or delay 1 ps off the Liberty, a copy without its module, a copy
  whose UDP captures 0 for 1.
"""
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import liberty  # noqa: E402
import session  # noqa: E402

FIX = ROOT / "tests" / "fixtures"
FIX_INTENT = FIX / "dfrtp_1.cell.toml"      # the fixture flip-flop's intent (a copy, see its header)
CLEAR_INVERTED = ROOT / "tests" / "cases" / "seq_clear_inverted.patch"
ICARUS_NO_CHECKS = "Timing checks are not supported"


def load_spec():
    return session.spec()


def verilog_corner():
    """The Liberty corner of the Verilog delays: the tt process at the lowest temperature (read here)."""
    corners = load_spec()["corners"]
    return min((v["temperature_c"], k) for k, v in corners.items()
               if v["process"] == "tt" and {"timing", "leakage"} & set(v["use"]))[1]


def models():
    """(id, model file, intent, Liberty) of the fixture and of every sequential cell."""
    with open(FIX_INTENT, "rb") as f:
        fix = tomllib.load(f)
    # the fixture's id starts with its intent's folder name (the fixture file's stem), so that the CI stages put it
    # with that cell
    fid = f"{FIX_INTENT.name.split('.')[0]}_fixture"
    out = [pytest.param(FIX / "guardcell_seq_model.v", fix, FIX / "guardcell__tt_025C_3v30_ff.lib", id=fid)]
    lib = ROOT / "lib" / f"{load_spec()['library']['name']}__{verilog_corner()}.lib"
    for c in session.cell_intents().values():
        if c.get("kind") == "sequential":
            out.append(pytest.param(ROOT / "lib" / "guardcell.v", c, lib, id=c["short"]))
    return out


MODELS = models()


def need(tool):
    assert shutil.which(tool), f"tool '{tool}' not on PATH"


def body_of(path, name):
    m = re.search(rf"^module\s+{re.escape(name)}\b(.*?)^endmodule", path.read_text(), re.S | re.M)
    assert m, f"no module {name} in {path}"
    return m.group(1)


NUM = r"([0-9.eE+-]+)"


def specify(path, name):
    """The specify block's paths and checks as numbers."""
    b = body_of(path, name)
    paths = {(e, p, o): (float(r), float(f)) for e, p, o, r, f in
             re.findall(rf"\((posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*[-+]:[^)]*\)\)\s*=\s*\(\s*{NUM}\s*,\s*{NUM}\s*\)", b)}
    sh = {(de, d): (float(s), float(h)) for _, de, d, s, h in
          re.findall(rf"\$setuphold\(\s*(posedge|negedge)\s+\w+[^,]*,\s*(posedge|negedge)\s+(\w+)\s*,\s*{NUM}\s*,\s*{NUM}\s*,", b)}
    rr = re.findall(rf"\$recrem\(\s*(posedge|negedge)\s+(\w+)\s*,[^,]*,\s*{NUM}\s*,\s*{NUM}\s*,", b)
    width = {(e, p): float(w) for e, p, w in re.findall(rf"\$width\(\s*(posedge|negedge)\s+(\w+)[^,]*,\s*{NUM}\s*,", b)}
    point = re.search(r"specify transition ([0-9.]+) ns and the load ([0-9.]+) pF", b + path.read_text())
    return {"paths": paths, "setuphold": sh, "recrem": {(e, p): (float(a), float(c)) for e, p, a, c in rr},
            "width": width, "point": (float(point.group(1)), float(point.group(2))) if point else None}


def pins(intent):
    """(clock, data, clear pin, clear active level) from the intent's [ff] table."""
    ff = intent["ff"]
    clk = ff["clocked_on"]
    assert re.fullmatch(r"\w+", clk), f"ff.clocked_on {clk!r}: this bench drives a rising-edge clock pin"
    d = ff["next_state"]
    assert re.fullmatch(r"\w+", d), f"ff.next_state {d!r}: this bench drives one data pin"
    m = re.fullmatch(r"(!?)(\w+)", ff["clear"])
    assert m, f"ff.clear {ff['clear']!r}: a pin or its negation"
    return clk, d, m.group(2), 0 if m.group(1) else 1


def bench(intent, sp, power):
    """The bench: a timeline of clock, data and clear edges with checks `CHK <name> <Q> <delay ns>` (the delay from
    the last stimulus edge to Q's last change)."""
    clk, d, clr, act = pins(intent)
    out = intent["outputs"][0]
    rise, fall = sp["paths"][("posedge", clk, out)]
    su_r, _ = sp["setuphold"][("posedge", d)]
    su_f, _ = sp["setuphold"][("negedge", d)]
    ina = 1 - act
    t = ["`timescale 1ns / 1ps", "module tb;",
         f"    reg {clk}, {d}, {clr};", f"    wire {out};",
         "    realtime t_edge, t_q;", f"    always @({out}) t_q = $realtime;"]
    conn = [f".{p}({p})" for p in (clk, d, clr, out)]
    if power:
        t.append("    reg VPWR, VGND, VPB, VNB;")
        conn += [f".{p}({p})" for p in intent["power_pins"]]
    t.append(f"    {intent['name']} dut ({', '.join(conn)});")
    # the stand-in for the simulator's $setuphold: the last D edge against the clock edge and the model's setup
    # limit of that D edge; a violation changes the notifier as a timing check does
    t += [f"    realtime t_d; reg d_rose; integer violations;",
          f"    initial begin t_d = -1000.0; violations = 0; end",
          f"    always @({d}) begin t_d = $realtime; d_rose = ({d} === 1'b1); end",
          f"    always @(posedge {clk}) if ({clr} === 1'b{ina} && $realtime - t_d < (d_rose ? {su_r} : {su_f})) begin",
          "        violations = violations + 1;",
          "        dut.notifier = (dut.notifier === 1'b0) ? 1'b1 : 1'b0;",
          "    end"]
    steps = []     # (time ns, statement)

    def at(time, stmt):
        steps.append((time, stmt))

    def chk(time, name):
        at(time, f'$display("CHK {name} %b %.4f", {out}, t_q - t_edge);')

    def edge(time, stmt):
        at(time, f"t_edge = $realtime; {stmt}")

    if power:
        at(0, "VPWR = 1'b1; VGND = 1'b0; VPB = 1'b1; VNB = 1'b0;")
    at(0, f"{clk} = 1'b0; {d} = 1'b0;")
    edge(0, f"{clr} = 1'b{act};")
    chk(4, "reset_from_x")                       # Q 0
    edge(5, f"{clr} = 1'b{ina};")
    at(10, f"{d} = 1'b1;")
    edge(20, f"{clk} = 1'b1;")
    chk(24, "capture_1")                         # Q 1 after rise
    at(25, f"{clk} = 1'b0;")
    at(30, f"{d} = 1'b0;")
    chk(34, "hold_clock_low")                    # Q 1
    edge(40, f"{clk} = 1'b1;")
    chk(44, "capture_0")                         # Q 0 after fall
    at(45, f"{clk} = 1'b0;")
    at(50, f"{d} = 1'b1;")
    edge(55, f"{clk} = 1'b1;")
    chk(57, "capture_1_again")
    at(58, f"{d} = 1'b0;")
    chk(59, "hold_clock_high")                   # Q 1
    at(60, f"{clk} = 1'b0;")
    chk(62, "falling_edge_no_capture")           # Q 1
    at(65, f"{d} = 1'b1;")
    edge(70, f"{clr} = 1'b{act};")
    chk(74, "clear")                             # Q 0 after the clear delay
    at(75, f"{clk} = 1'b1;")
    chk(78, "clear_holds")                       # Q 0
    at(80, f"{clk} = 1'b0;")
    at(85, f"{clr} = 1'b{ina};")
    edge(90, f"{clk} = 1'b1;")
    chk(94, "capture_after_release")             # Q 1
    at(95, f"{clk} = 1'b0;")
    # setup violation: D moves to dv half the setup limit of that D edge before the clock edge (the edge with the
    # larger limit; both written as 0 leave no setup window to violate)
    dv, su = (0, su_f) if su_f >= su_r else (1, su_r)
    assert su > 0, f"{intent['name']}: both setup limits are 0: no setup window to violate"
    at(96, f"{d} = 1'b{1 - dv};")
    at(100 - su / 2, f"{d} = 1'b{dv};")
    at(100, f"{clk} = 1'b1;")
    chk(103, "setup_violation")                  # Q x
    at(105, f"{clk} = 1'b0;")
    edge(120, f"{clk} = 1'b1;")
    chk(123, "capture_after_violation")          # Q dv
    at(125, f"{clk} = 1'b0;")
    at(130 - 2 * max(su_r, su_f, 0.5), f"{d} = 1'b{1 - dv};")
    edge(130, f"{clk} = 1'b1;")
    chk(133, "setup_met")                        # Q !dv
    at(135, f"{clk} = 1'b0;")
    want = {"reset_from_x": ("0", None), "capture_1": ("1", rise), "hold_clock_low": ("1", None),
            "capture_0": ("0", fall), "capture_1_again": ("1", rise), "hold_clock_high": ("1", None),
            "falling_edge_no_capture": ("1", None), "clear": ("0", sp["clear"]), "clear_holds": ("0", None),
            "capture_after_release": ("1", rise), "setup_violation": ("x", None),
            "capture_after_violation": (str(dv), None), "setup_met": (str(1 - dv), fall if dv else rise)}
    if power:
        at(140, "VPWR = 1'b0;")
        chk(142, "vpwr_off")                     # x
        at(145, "VPWR = 1'b1;")
        chk(147, "state_lost")                   # x: the state is gone
        at(150, f"{clk} = 1'b1;")
        chk(153, "capture_after_power")          # Q !dv (D = !dv)
        at(155, f"{clk} = 1'b0;")
        at(160, "VGND = 1'bz;")
        chk(162, "vgnd_floating")                # x
        want.update({"vpwr_off": ("x", None), "state_lost": ("x", None), "capture_after_power": (str(1 - dv), None),
                     "vgnd_floating": ("x", None)})
    at(170, '$display("VIOLATIONS %0d", violations); $finish;')
    t.append("    initial begin")
    now = 0.0
    for time, stmt in sorted(steps, key=lambda s: s[0]):
        if time > now:
            t.append(f"        #{time - now:.4f};")
            now = time
        t.append(f"        {stmt}")
    t += ["    end", "endmodule", ""]
    return "\n".join(t), want


def simulate(tb_text, model, tmp_path, power):
    need("iverilog")
    need("vvp")
    tb = tmp_path / "tb.v"
    tb.write_text(tb_text)
    sim = tmp_path / "sim.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(sim)] + (["-DUSE_POWER_PINS"] if power else []) + \
          [str(tb), str(model)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    said = p.stdout + p.stderr
    assert p.returncode == 0, f"{' '.join(cmd)}:\n{said}"
    other = [l for l in said.splitlines() if l.strip() and ICARUS_NO_CHECKS not in l]
    assert not other, f"{' '.join(cmd)}:\n" + "\n".join(other)
    assert ICARUS_NO_CHECKS in said, ("Icarus no longer says it ignores timing checks: the bench's stand-in for "
                                      "$setuphold would now double the simulator's own check; drop the stand-in")
    p = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def run_checks(model, intent, power, tmp_path):
    """Failures of the bench on `model` (the delays are the model's own specify values)."""
    sp = specify(model, intent["name"])
    clk, _, clr, act = pins(intent)
    out = intent["outputs"][0]
    sp["clear"] = sp["paths"].get(("negedge" if act == 0 else "posedge", clr, out), (None, None))[1]
    assert sp["clear"] is not None, f"{model}: no specify path from {clr}'s asserting edge to {out}"
    text, want = bench(intent, sp, power)
    got = {}
    out_text = simulate(text, model, tmp_path, power)
    for line in out_text.splitlines():
        w = line.split()
        if w[:1] == ["CHK"]:
            got[w[1]] = (w[2], float(w[3]))
    fails = []
    for name, (val, delay) in want.items():
        g = got.get(name)
        if g is None:
            fails.append(f"{name}: no output")
        elif g[0] != val:
            fails.append(f"{name}: Q = {g[0]}, expected {val}")
        elif delay is not None and abs(g[1] - delay) > 0.001 + 1e-9:
            fails.append(f"{name}: Q changed {g[1]:.4f} ns after the edge, the model states {delay} ns")
    m = re.search(r"VIOLATIONS (\d+)", out_text)
    if not m or int(m.group(1)) != 1:
        fails.append(f"the stand-in timing check saw {m.group(1) if m else 'no'} violations, expected 1")
    return fails


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power"])
@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_capture_reset_and_violation(model, intent, lib, power, tmp_path):
    fails = run_checks(model, intent, power, tmp_path)
    assert not fails, f"{intent['name']} in {model.relative_to(ROOT)} ({'USE_POWER_PINS' if power else 'plain'}):\n" \
                      + "\n".join(fails)


def test_every_sequential_cell_is_modelled():
    """lib/guardcell.v holds a module for every sequential cell folder (none is left out of the tests above)."""
    text = (ROOT / "lib" / "guardcell.v").read_text()
    for c in session.cell_intents().values():
        if c.get("kind") == "sequential":
            assert re.search(rf"^module\s+{c['name']}\b", text, re.M), f"no module {c['name']} in lib/guardcell.v"
    assert any(p.id.endswith("_fixture") for p in MODELS)


def liberty_fails(model, intent, lib_path):
    """Differences between the model's specify values and the Liberty at the point the model names."""
    sp = specify(model, intent["name"])
    assert sp["point"], f"{model}: the model names no specify point"
    s, load = sp["point"]
    clk, d, clr, act = pins(intent)
    out = intent["outputs"][0]
    lib = liberty.read(lib_path)
    cell = liberty.cell(lib, intent["name"])
    pin = {g.name(): g for g in cell.groups("pin")}

    def tg(p, related, ttype):
        for t in pin[p].groups("timing"):
            if t.attr("related_pin") == related and t.attr("timing_type") == ttype:
                return t
        raise AssertionError(f"{lib_path}: {intent['name']} pin {p}: no {ttype} timing group of {related}")

    def index(g):
        """(index_1, index_2) of a table: its own, else its template's (read here: the library also holds
        one-dimensional templates)."""
        own = g.complex("index_1"), g.complex("index_2")
        if all(own):
            return liberty.floats(own[0]), liberty.floats(own[1])
        for kind in ("lu_table_template", "power_lut_template"):
            for tg in lib.groups(kind):
                if tg.name() == g.name() and tg.complex("index_1") and tg.complex("index_2"):
                    return liberty.floats(tg.complex("index_1")), liberty.floats(tg.complex("index_2"))
        raise AssertionError(f"{lib_path}: table {g.kind} ({g.name()}): no two-dimensional index")

    def near(t, table, x1, x2):
        g = t.group(table)
        i1, i2 = index(g)
        a = min(range(len(i1)), key=lambda k: abs(i1[k] - x1))
        b = min(range(len(i2)), key=lambda k: abs(i2[k] - x2))
        return g.table()[a][b]

    want = {}
    ck = tg(out, clk, "rising_edge")
    want[f"({clk} => {out}) rise"] = (sp["paths"][("posedge", clk, out)][0], near(ck, "cell_rise", s, load))
    want[f"({clk} => {out}) fall"] = (sp["paths"][("posedge", clk, out)][1], near(ck, "cell_fall", s, load))
    ce = "negedge" if act == 0 else "posedge"
    cf = near(tg(out, clr, "clear"), "cell_fall", s, load)
    want[f"({clr} => {out}) fall"] = (sp["paths"][(ce, clr, out)][1], cf)
    # the clear moves Q one way only: the model repeats that delay in the other entry
    want[f"({clr} => {out}) other entry"] = (sp["paths"][(ce, clr, out)][0], cf)
    for de, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        su, h = sp["setuphold"][(de, d)]
        want[f"setup {de} {d}"] = (su, max(0.0, near(tg(d, clk, "setup_rising"), table, s, s)))
        want[f"hold {de} {d}"] = (h, max(0.0, near(tg(d, clk, "hold_rising"), table, s, s)))
    release = "posedge" if act == 0 else "negedge"
    rec, rem = sp["recrem"][(release, clr)]
    rtab = "rise_constraint" if act == 0 else "fall_constraint"
    want["recovery"] = (rec, max(0.0, near(tg(clr, clk, "recovery_rising"), rtab, s, s)))
    want["removal"] = (rem, max(0.0, near(tg(clr, clk, "removal_rising"), rtab, s, s)))
    want["width CLK high"] = (sp["width"][("posedge", clk)], float(pin[clk].attr("min_pulse_width_high")))
    want["width CLK low"] = (sp["width"][("negedge", clk)], float(pin[clk].attr("min_pulse_width_low")))
    lvl = "low" if act == 0 else "high"
    want[f"width {clr} {lvl}"] = (sp["width"][(ce, clr)], float(pin[clr].attr(f"min_pulse_width_{lvl}")))
    return [f"{k}: model {m}, Liberty {v:.6g}" for k, (m, v) in want.items() if abs(m - v) > 1e-6 * max(1, abs(v))]


@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_values_are_the_liberty(model, intent, lib):
    fails = liberty_fails(model, intent, lib)
    assert not fails, f"{intent['name']} in {model.relative_to(ROOT)} against {lib.relative_to(ROOT)}:\n" + "\n".join(fails)


@pytest.mark.parametrize("define", [None, "USE_POWER_PINS", "YOSYS"])
@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_verilator_lint(model, intent, lib, define):
    need("verilator")
    cmd = ["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", "--top-module", intent["name"]] + \
          ([f"-D{define}"] if define else []) + [str(model)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    msgs = [l for l in (p.stdout + p.stderr).splitlines() if l.startswith("%")]
    assert p.returncode == 0 and not msgs, f"{' '.join(cmd)}: exit {p.returncode}:\n" + "\n".join(msgs[:8])


def test_yosys_reads_the_state_as_a_flip_flop(tmp_path):
    """Under YOSYS (its read_verilog defines it) the module is one asynchronously cleared flip-flop, not a UDP."""
    need("yosys")
    model, intent, _ = MODELS[0].values
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}; hierarchy -top {intent['name']}; proc; opt; "
                        "select -assert-count 1 t:$adff; select -assert-none t:$dff t:$dlatch"],
                       capture_output=True, text=True, env={"PATH": shutil.os.environ["PATH"], "TMPDIR": str(tmp_path)})
    assert p.returncode == 0, p.stdout + p.stderr


# ----------------------------------------------------------------------------------------------- must fail
def patched(model, patch, tmp_path):
    need("patch")
    dst = tmp_path / "damaged.v"
    p = subprocess.run(["patch", "-s", "--no-backup-if-mismatch", "-o", str(dst), str(model), str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply to {model}: {p.stdout}{p.stderr}"
    return dst


@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_clear_sense_inverted_fails(model, intent, lib, tmp_path):
    """Must-fail: the model with its clear's sense inverted (a deliberate bug, tests/cases/seq_clear_inverted.patch)
    fails the capture and reset checks."""
    bad = patched(model, CLEAR_INVERTED, tmp_path)
    assert bad.read_text() != model.read_text()
    fails = run_checks(bad, intent, False, tmp_path)
    assert any(f.startswith("capture_1:") for f in fails) and any(f.startswith("clear:") for f in fails), fails


@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_swapped_clock_delays_fail(model, intent, lib, tmp_path):
    """Must-fail: a copy whose CLK -> Q rise and fall are swapped fails the Liberty comparison (both entries)."""
    clk, _, _, _ = pins(intent)
    out = intent["outputs"][0]
    text = model.read_text()
    pat = re.compile(rf"(\(posedge {clk} => \({out} \+: [^)]*\)\) = \()([^,]+), ([^)]+)\)")
    assert pat.search(text), f"{model}: no CLK -> Q path"
    bad = tmp_path / "swapped.v"
    bad.write_text(pat.sub(lambda m: f"{m.group(1)}{m.group(3)}, {m.group(2)})", text, count=1))
    fails = liberty_fails(bad, intent, lib)
    assert any("rise" in f for f in fails) and any(f.startswith(f"({clk} => {out}) fall") for f in fails), fails


@pytest.mark.parametrize("model, intent, lib", MODELS[:1])
def test_model_without_module_fails(model, intent, lib, tmp_path):
    """Must-fail: a copy without the cell's module cannot be checked (the test fails, never passes)."""
    bad = tmp_path / "gone.v"
    bad.write_text(re.sub(rf"^module\s+{intent['name']}\b.*?^endmodule", "", model.read_text(), flags=re.S | re.M))
    with pytest.raises(AssertionError, match="no module"):
        run_checks(bad, intent, False, tmp_path)


def test_unmet_row_while_no_simulator_runs_the_checks(tmp_path):
    """While Icarus ignores the timing checks (the stand-in above), tests/unmet.toml lists it."""
    from conftest import unmet_rows
    need("iverilog")
    model = MODELS[0].values[0]
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"), str(model)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    if ICARUS_NO_CHECKS in p.stdout + p.stderr:
        assert "verilog.seq.timing_checks" in unmet_rows()


@pytest.mark.parametrize("rise, fall", [(0.4, 0.17), (0.17, 0.4)], ids=["rise_larger", "fall_larger"])
def test_violation_on_either_setup_edge(tmp_path, rise, fall):
    """The bench violates the D edge with the larger setup limit, whichever that is (copies of the fixture model
    with the two limits in both orders); with both limits 0 it fails, never passes without a violation."""
    model, intent, _ = MODELS[0].values
    text = model.read_text()
    pat = r"(\$setuphold\([^,]*, {edge} \w+, )[0-9.]+(,)"
    text = re.sub(pat.format(edge="posedge"), rf"\g<1>{rise}\g<2>", text, count=1)
    text = re.sub(pat.format(edge="negedge"), rf"\g<1>{fall}\g<2>", text, count=1)
    copy = tmp_path / "limits.v"
    copy.write_text(text)
    sp = specify(copy, intent["name"])
    assert [v[0] for _, v in sorted(sp["setuphold"].items())] == [fall, rise]
    assert not run_checks(copy, intent, False, tmp_path)
    copy.write_text(re.sub(pat.format(edge="(?:pos|neg)edge"), r"\g<1>0\g<2>", text))
    with pytest.raises(AssertionError, match="no setup window"):
        run_checks(copy, intent, False, tmp_path)


# ----------------------------------------------------------------------------------------------- the two bodies
def bodies_tb(model, intent, tmp_path, steps=2000, seed=1):
    """A bench that drives the UDP body and the YOSYS body (the process that synthesis and the proofs read) of one
    model with the same fixed-seed sequence of 0/1 changes of the clock, data and clear pins, one pin per step
    (no two edges at once), and counts the steps after which their Q differ (4-valued)."""
    import random
    clk, d, clr, act = pins(intent)
    out = intent["outputs"][0]
    text = model.read_text()
    # a copy of the cell's module alone (the file may hold every cell), renamed, its YOSYS branches taken
    proc = re.search(rf"^module\s+{re.escape(intent['name'])}\b.*?^endmodule", text, re.S | re.M)
    assert proc, f"no module {intent['name']} in {model}"
    proc = re.sub(r"`(ifdef|ifndef|elsif) YOSYS\b", r"`\1 GC_PROC", proc.group(0))
    proc = re.sub(rf"\bmodule\s+{intent['name']}\b", f"module {intent['name']}__proc", proc)
    both = tmp_path / "both.v"
    both.write_text(text + "\n`define GC_PROC\n" + proc + "\n`undef GC_PROC\n")
    rnd = random.Random(seed)
    lines = ["`timescale 1ns / 1ps", "module tb;", f"    reg {clk}, {d}, {clr};", "    wire q_udp, q_proc;",
             f"    {intent['name']} a (.{out}(q_udp), .{clk}({clk}), .{d}({d}), .{clr}({clr}));",
             f"    {intent['name']}__proc b (.{out}(q_proc), .{clk}({clk}), .{d}({d}), .{clr}({clr}));",
             "    integer bad; initial begin bad = 0;",
             f"        {clk} = 1'b0; {d} = 1'b0; {clr} = 1'b{act}; #1;",
             f"        {clr} = 1'b{1 - act}; #1;"]
    for _ in range(steps):
        pin = rnd.choice([clk, clk, d, clr])
        lines.append(f"        {pin} = ~{pin}; #1; if (q_udp !== q_proc) bad = bad + 1;")
    lines += ['        $display("BODIES %0d", bad); $finish;', "    end", "endmodule", ""]
    tb = tmp_path / "tb_bodies.v"
    tb.write_text("\n".join(lines))
    sim = tmp_path / "bodies.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(tb), str(both)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    m = re.search(r"BODIES (\d+)", p.stdout)
    assert m, p.stdout + p.stderr
    return int(m.group(1))


@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_udp_and_process_agree(model, intent, lib, tmp_path):
    """The UDP (simulators) and the process under YOSYS (synthesis, the proofs) give the same Q over a fixed-seed
    sequence of 2000 single-pin changes after a clear."""
    need("iverilog")
    assert bodies_tb(model, intent, tmp_path) == 0


def test_udp_and_process_disagree_on_a_damaged_udp(tmp_path):
    """Must-fail: a copy whose UDP captures 0 where it should capture 1 differs from its process."""
    model, intent, _ = MODELS[0].values
    text = model.read_text()
    row = re.search(r"^(\s*1\s+r\s+0\s+\?\s+1\s+:\s+\?\s+:\s+)1;", text, re.M)
    assert row, "no capture-1 row in the UDP"
    bad = tmp_path / "udp_bad.v"
    bad.write_text(text[:row.start()] + row.group(1) + "0;" + text[row.end():])
    assert bodies_tb(bad, intent, tmp_path) > 0


@pytest.mark.parametrize("what, pattern", [
    ("setup", r"(\$setuphold\([^,]*, posedge \w+, )([0-9.]+)"),
    ("removal", r"(\$recrem\([^,]*,[^,]*, [0-9.]+, )([0-9.]+)"),
    ("width_clk_low", r"(\$width\(negedge [^,]*, )([0-9.]+)"),
    ("clear_other", r"(\((?:neg|pos)edge \w+ => \(\w+ [-+]: \w+\)\) = \()([0-9.]+)"),
    ("clear_fall", r"(\((?:neg|pos)edge \w+ => \(\w+ [-+]: \w+\)\) = \([0-9.]+, )([0-9.]+)"),
    ("clk_rise", r"(\(posedge \w+ => \(\w+ \+: [^)]*\)\) = \()([0-9.]+)"),
])
@pytest.mark.parametrize("model, intent, lib", MODELS)
def test_value_one_ps_off_fails(model, intent, lib, tmp_path, what, pattern):
    """Must-fail, just past the comparison's limit: a copy with one check limit or path delay 1 ps larger."""
    clk, d, clr, _ = pins(intent)
    out = intent["outputs"][0]
    name = {"setup": f"setup posedge {d}", "removal": "removal", "width_clk_low": f"width {clk} low",
            "clear_other": f"({clr} => {out}) other entry", "clear_fall": f"({clr} => {out}) fall",
            "clk_rise": f"({clk} => {out}) rise"}[what]
    text = model.read_text()
    body = body_of(model, intent["name"])
    m = re.search(pattern, body) if what != "clear_other" and what != "clear_fall" else \
        [x for x in re.finditer(pattern, body) if f" {clr} =>" in x.group(0)][0]
    assert m, f"{what}: not in the model"
    new_body = body[:m.start(2)] + f"{float(m.group(2)) + 0.001:.6g}" + body[m.end(2):]
    bad = tmp_path / "off.v"
    bad.write_text(text.replace(body, new_body, 1))
    fails = liberty_fails(bad, intent, lib)
    assert any(f.startswith(name + ":") for f in fails), fails
