"""Netlist = RTL beyond exhaustive vectors: the formal proof (flow/yosys/equiv_formal.py) and the simulation's
fixed-seed random mode (flow/yosys/equiv_sim.py, defaults in tests/cases/equiv.toml).

Cases: tests/cases/equiv_small.v with its gate netlist written as a case (every logic cell once, 4 inputs, 2 outputs),
tests/cases/equiv_eq16.v with a Yosys-mapped netlist (32 inputs), and every block's mapped and routed
netlists in build/blocks/<block>/ (`make block`; blocks found by folder; the build proves those itself, and its
reports build/reports/block/<block>_equiv_formal_{syn,routed}.json are read, not proved again). Each must-fail
case damages a copy of a correct netlist; the proof must then fail (exit 1) with a counter-example on which the two
sides differ."""
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, ROOT

CASES = ROOT / "tests" / "cases"
FORMAL = ROOT / "flow" / "yosys" / "equiv_formal.py"
SIM = ROOT / "flow" / "yosys" / "equiv_sim.py"
MODELS = ROOT / "lib" / "guardcell.v"
BLOCK_LIB = pathlib.Path(os.environ.get("BLOCK_LIB", ROOT / "lib"))   # the views the block was built from
CONFIG = tomllib.loads((CASES / "equiv.toml").read_text())
sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402

# name: (top, RTL, netlist, models, first output)
NETLISTS = {
    "small": ("equiv_small", CASES / "equiv_small.v", CASES / "equiv_small_gate.v", MODELS, "y"),
    "eq16": ("eq16", CASES / "equiv_eq16.v", CASES / "equiv_eq16_gate.v", MODELS, "eq"),
}
# a block's netlist: the build proved it (flow/block.mk, the same script and inputs): its report
BUILD_PROOF = {}
for _b in blockflow.blocks():
    _info = blockflow.block_info(_b)
    for _kind, _file, _step in (("mapped", "syn", "syn"), ("routed", "routed_sim", "routed")):
        # a block's RTL may be several files: the first names the case, run() passes them all
        NETLISTS[f"{_b}_{_kind}"] = (_info["top"], _info["rtl"], _info["dir"] / f"{_info['top']}.{_file}.v",
                                     BLOCK_LIB / "guardcell.v", None)
        BUILD_PROOF[f"{_b}_{_kind}"] = BUILD / "reports" / "block" / f"{_b}_equiv_formal_{_step}.json"


def case(name):
    top, rtl, net, models, out = NETLISTS[name]
    assert net.exists(), f"no netlist {net}: run `make block`" if BUILD in net.parents else f"missing {net}"
    if out is None:   # a block: its first one-bit output
        out = re.search(r"^\s*output\s+(\w+)\s*;", net.read_text(), re.M).group(1)
    return top, rtl, net, models, out


def run(script, tmp_path, top, rtl, net, models, *extra, tag="run"):
    rep = tmp_path / f"{tag}.json"
    rtl = [str(f) for f in rtl] if isinstance(rtl, list) else [str(rtl)]
    r = subprocess.run([sys.executable, str(script), "--top", top, "--rtl", *rtl, "--netlist", str(net),
                        "--models", str(models), "--run", str(tmp_path / tag), "--report", str(rep), *extra],
                       capture_output=True, text=True)
    return r, (json.loads(rep.read_text()) if rep.exists() else None)


# ------------------------------------------------------------------------------------------- damage to a netlist
def change_gate(text):
    """One nand2_1 instance becomes a nor2_1 (or one nor2_1 a nand2_1 when the netlist has no nand2_1)."""
    for old, new in (("guardcell__nand2_1", "guardcell__nor2_1"), ("guardcell__nor2_1", "guardcell__nand2_1")):
        if old in text:
            return text.replace(old, new, 1)
    raise AssertionError("no nand2_1 or nor2_1 instance to change")


def swap_aoi21_inputs(text):
    """A1 and B1 of the first aoi21_1 swapped: !((A1&A2)|B1) is not symmetric in them."""
    m = re.search(r"guardcell__aoi21_1\s+\S+\s*\((.*?)\);", text, re.S)
    assert m, "no aoi21_1 instance"
    pins = m.group(1)
    a1 = re.search(r"\.A1\(([^)]*)\)", pins).group(1)
    b1 = re.search(r"\.B1\(([^)]*)\)", pins).group(1)
    assert a1.strip() != b1.strip()
    pins = pins.replace(f".A1({a1})", ".A1(@B1@)").replace(f".B1({b1})", f".B1({a1})").replace("@B1@", b1)
    return text[:m.start(1)] + pins + text[m.end(1):]


def invert_output(text, out):
    """The output `out` inverted: its driver now drives damage_n, and an inv_1 drives `out` from it."""
    text, n = re.subn(rf"\.([XY])\(\s*{re.escape(out)}\s*\)", r".\1(damage_n)", text)
    assert n == 1, f"output {out}: {n} driving pins found"
    head = re.search(r"module\s+\w+\s*\(.*?\);", text, re.S)
    text = text[:head.end()] + "\n  wire damage_n;" + text[head.end():]
    i = text.rindex("endmodule")
    return text[:i] + f"  guardcell__inv_1 damage_inv (.A(damage_n), .Y({out}));\n" + text[i:]


DAMAGE = {
    "gate_changed": lambda text, out: change_gate(text),
    "inputs_swapped": lambda text, out: swap_aoi21_inputs(text),
    "output_inverted": invert_output,
}
# Every case gets a changed gate and an inverted output; the input swap needs an aoi21_1 (a netlist of symmetric
# cells only, eq4's today, has nothing to swap).
def has_aoi21(name):
    net = NETLISTS[name][2]
    return net.exists() and "guardcell__aoi21_1" in net.read_text()


MUST_FAIL = [(n, d) for n in NETLISTS for d in DAMAGE if d != "inputs_swapped" or has_aoi21(n)]


# ------------------------------------------------------------------------------------------- the formal proof
@pytest.mark.parametrize("name", NETLISTS)
def test_formal_proves_correct_netlist(tmp_path, name):
    top, rtl, net, models, _ = case(name)
    if name in BUILD_PROOF:
        p = BUILD_PROOF[name]
        assert p.is_file(), f"no report {p.relative_to(ROOT)}: the build's proof of {net.name} did not run"
        rep = json.loads(p.read_text())
    else:
        r, rep = run(FORMAL, tmp_path, top, rtl, net, models)
        assert r.returncode == 0, r.stdout + r.stderr
    assert rep["pass"] is True and rep["figure"] == "proved" and rep["step"] == "equiv_formal", rep
    assert rep["cells"] and rep["aig_ands"] > 0, rep


@pytest.mark.parametrize("name,damage", MUST_FAIL, ids=[f"{n}-{d}" for n, d in MUST_FAIL])
def test_formal_fails_damaged_netlist(tmp_path, name, damage):
    top, rtl, net, models, out = case(name)
    bad = tmp_path / "damaged.v"
    bad.write_text(DAMAGE[damage](net.read_text(), out))
    r, rep = run(FORMAL, tmp_path, top, rtl, bad, models)
    assert r.returncode == 1, r.stdout + r.stderr
    assert rep["pass"] is False and rep["figure"].startswith("counter-example"), rep
    cex = rep["counterexample"]
    assert cex["rtl"] != cex["netlist"], cex           # replayed on both sides: they differ there
    # a whole input vector: every input bit of the RTL has a value
    assert sum(int(v.split("'")[0]) for v in cex["inputs"].values()) == rep["input_bits"], cex


def test_formal_counterexample_simulates(tmp_path):
    """The counter-example of a damaged eq16 applied in Icarus to the RTL and the damaged netlist: outputs differ."""
    top, rtl, net, models, out = case("eq16")
    bad = tmp_path / "damaged.v"
    bad.write_text(change_gate(net.read_text()))
    r, rep = run(FORMAL, tmp_path, top, rtl, bad, models)
    assert r.returncode == 1, r.stdout + r.stderr
    a, b = (int(rep["counterexample"]["inputs"][p].split("'h")[1], 16) for p in ("a", "b"))
    tb = tmp_path / "tb.v"
    gold = tmp_path / "gold.v"
    gold.write_text(rtl.read_text().replace("module eq16", "module eq16__gold"))
    tb.write_text(f"module tb; reg [15:0] a = 16'h{a:x}, b = 16'h{b:x}; wire g, d;\n"
                  "  eq16__gold gold(.a(a), .b(b), .eq(g)); eq16 dut(.a(a), .b(b), .eq(d));\n"
                  "  initial begin #1 $display(\"OUT %b %b\", g, d); $finish; end\nendmodule\n")
    sim = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(sim), str(tb), str(gold), str(bad), str(models)], check=True)
    g, d = re.search(r"OUT (\S) (\S)", subprocess.run(["vvp", "-n", str(sim)], capture_output=True,
                                                      text=True).stdout).groups()
    assert g != d and g == rep["counterexample"]["rtl"]["eq"][-1], (g, d, rep["counterexample"])


BROKEN = {
    # what a SAT miter would turn into constraints (a vacuous proof); here the gate fails
    "undriven_net": (lambda t: t.replace(".Y(p));", ".Y(p_open));"), "net p undriven"),
    "two_drivers": (lambda t: t.replace(".Y(n_ab));", ".Y(p));"), "net p driven by instance u_nand and instance u_nor"),
    "loop": (lambda t: t.replace(".A(a), .B(b), .Y(n_ab)", ".A(a), .B(z), .Y(n_ab)"), "combinational loop through"),
}


@pytest.mark.parametrize("what", BROKEN)
def test_formal_fails_broken_netlist(tmp_path, what):
    top, rtl, net, models, _ = case("small")
    damage, message = BROKEN[what]
    bad = tmp_path / "broken.v"
    bad.write_text(damage(net.read_text()))
    assert bad.read_text() != net.read_text()
    r, rep = run(FORMAL, tmp_path, top, rtl, bad, models)
    assert r.returncode == 1, r.stdout + r.stderr
    assert rep["figure"] == "netlist broken" and message in rep["detail"], rep


def test_formal_ports_must_match(tmp_path):
    """An output of the RTL missing from the netlist fails; an unused extra inout (a power pin) is left out."""
    top, rtl, net, models, _ = case("small")
    text = net.read_text()
    missing = tmp_path / "missing.v"
    missing.write_text(text.replace("(a, b, c, d, y, z);", "(a, b, c, d, y);").replace("  output z;", "  wire z;"))
    r, rep = run(FORMAL, tmp_path, top, rtl, missing, models, tag="missing")
    assert r.returncode == 1 and rep["figure"] == "ports differ" and "z (output [1]) missing" in rep["detail"], rep
    power = tmp_path / "power.v"
    power.write_text(text.replace("(a, b, c, d, y, z);", "(a, b, c, d, y, z, VPWR);\n  inout VPWR;"))
    r, rep = run(FORMAL, tmp_path, top, rtl, power, models, tag="power")
    assert r.returncode == 0 and rep["ports_left_out"] == ["VPWR"], r.stdout + r.stderr


def test_formal_leaves_out_cells_without_outputs(tmp_path):
    """Tap and fill instances (no outputs: they change no net) are left out and listed, as in eq4.routed.v."""
    top, rtl, net, models, _ = case("small")
    taps = tmp_path / "taps.v"
    taps.write_text(net.read_text().replace("endmodule", "  guardcell__tap_2 t0 ();\n  guardcell__fill_1 f0 ();\n"
                                            "  guardcell__fill_1 f1 ();\nendmodule"))
    r, rep = run(FORMAL, tmp_path, top, rtl, taps, models)
    assert r.returncode == 0, r.stdout + r.stderr
    assert rep["cells_left_out"] == {"guardcell__fill_1": 2, "guardcell__tap_2": 1}, rep


def test_formal_missing_netlist(tmp_path):
    top, rtl, _, models, _ = case("small")
    r, rep = run(FORMAL, tmp_path, top, rtl, tmp_path / "nowhere.v", models)
    assert r.returncode == 2 and rep is None, r.stdout + r.stderr
    assert f"netlist file {tmp_path / 'nowhere.v'} not found" in r.stderr, r.stderr


def test_formal_cell_without_model(tmp_path):
    top, rtl, net, models, _ = case("small")
    bad = tmp_path / "nomodel.v"
    bad.write_text(net.read_text().replace("guardcell__inv_1 u_inv", "guardcell__buf_1 u_inv"))
    r, rep = run(FORMAL, tmp_path, top, rtl, bad, models)
    assert r.returncode == 2 and rep is None, r.stdout + r.stderr
    assert f"{bad}: cell type guardcell__buf_1 (instance u_inv) has no model in {models}" in r.stderr, r.stderr


@pytest.mark.parametrize("how", ["blackbox", "output_undriven"])
def test_formal_refuses_model_without_function(tmp_path, how):
    """A model with no function would leave its outputs free in the miter: the run stops (exit 2)."""
    top, rtl, net, models, _ = case("small")
    text = models.read_text()
    if how == "blackbox":
        text = text.replace("module guardcell__nor2_1", "(* blackbox *)\nmodule guardcell__nor2_1", 1)
        want = "cell type guardcell__nor2_1 is a blackbox"
    else:
        text = re.sub(r"(module guardcell__cplxor2_1\b.*?)\n\s*assign Y = ~\(\(A \^ B\)\);", r"\1", text, count=1,
                      flags=re.S)
        want = "the model of guardcell__cplxor2_1 leaves Y undriven"
    assert text != models.read_text()
    bad = tmp_path / "models.v"
    bad.write_text(text)
    r, rep = run(FORMAL, tmp_path, top, rtl, net, bad)
    assert r.returncode == 2 and rep is None, r.stdout + r.stderr
    assert want in r.stderr and str(bad) in r.stderr, r.stderr


# ------------------------------------------------------------------------------------------- random vectors
def expected_vector(seed, k, nbits):
    """The recipe of tests/cases/equiv.toml, written out again here."""
    if k < 2:
        return (1 << nbits) - 1 if k else 0
    blob = b"".join(hashlib.sha256(f"{seed}:{k}:{j}".encode()).digest() for j in range(-(-nbits // 256)))
    return int.from_bytes(blob, "big") % (1 << nbits)


def test_random_mode_fixed_seed_and_count(tmp_path):
    """32 input bits: the fixed count of vectors from the fixed seed, the same vectors on every run."""
    top, rtl, net, models, _ = case("eq16")
    seed, count = CONFIG["random"]["seed"], CONFIG["random"]["vectors"]
    reps, hexes = [], []
    for tag in ("first", "second"):
        r, rep = run(SIM, tmp_path, top, rtl, net, models, tag=tag)
        assert r.returncode == 0, r.stdout + r.stderr
        reps.append(rep)
        hexes.append((tmp_path / tag / "vectors.hex").read_text())
    for rep in reps:
        assert (rep["pass"], rep["mode"], rep["seed"], rep["count"], rep["figure"], rep["mismatches"]) == \
            (True, "random", seed, count, count, 0), rep
    assert hexes[0] == hexes[1] and reps[0]["vectors_sha256"] == reps[1]["vectors_sha256"]
    lines = hexes[0].split()
    assert len(lines) == count
    for k in (0, 1, 2, 3, count - 1):
        assert int(lines[k], 16) == expected_vector(seed, k, 32), k


def test_random_mode_catches_changed_gate(tmp_path):
    """The gate driving eq16's output changed (nor2_1 -> nand2_1): the random vectors find it."""
    top, rtl, net, models, out = case("eq16")
    text = net.read_text()
    m = re.search(r"guardcell__(\w+)(\s+\S+\s*\([^;]*?\.Y\(\s*eq\s*\)[^;]*\);)", text, re.S)
    assert m and m.group(1) in ("nor2_1", "nand2_1"), "eq16's output is not driven by a nor2_1 or nand2_1"
    other = {"nor2_1": "nand2_1", "nand2_1": "nor2_1"}[m.group(1)]
    bad = tmp_path / "damaged.v"
    bad.write_text(text[:m.start()] + f"guardcell__{other}" + m.group(2) + text[m.end():])
    r, rep = run(SIM, tmp_path, top, rtl, bad, models)
    assert r.returncode == 1, r.stdout + r.stderr
    assert rep["mode"] == "random" and rep["mismatches"] > 0 and "first at vector" in rep["detail"], rep


def test_random_mode_seed_from_command_line(tmp_path):
    """--seed and --vectors override tests/cases/equiv.toml; another seed gives other vectors."""
    top, rtl, net, models, _ = case("eq16")
    r, rep = run(SIM, tmp_path, top, rtl, net, models, "--seed", "7", "--vectors", "1000")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (rep["seed"], rep["count"], rep["figure"]) == (7, 1000, 1000), rep
    lines = (tmp_path / "run" / "vectors.hex").read_text().split()
    assert int(lines[500], 16) == expected_vector(7, 500, 32) != expected_vector(CONFIG["random"]["seed"], 500, 32)


def test_exhaustive_mode_kept(tmp_path):
    """Up to exhaustive_max_inputs input bits every vector is simulated (the small case: 4 bits, 16 vectors)."""
    top, rtl, net, models, _ = case("small")
    r, rep = run(SIM, tmp_path, top, rtl, net, models)
    assert r.returncode == 0, r.stdout + r.stderr
    assert (rep["mode"], rep["count"], rep["figure"], rep["seed"]) == ("exhaustive", 16, 16, None), rep
    bad = tmp_path / "damaged.v"
    bad.write_text(swap_aoi21_inputs(net.read_text()))
    r, rep = run(SIM, tmp_path, top, rtl, bad, models, tag="damaged")
    assert r.returncode == 1 and rep["mismatches"] > 0, r.stdout + r.stderr


def test_simulation_stops_on_a_loop(tmp_path):
    """A combinational loop may never settle in a zero-delay simulation: equiv_sim.py fails it (exit 1) before
    simulating, in well under a second, instead of running forever."""
    top, rtl, net, models, _ = case("small")
    bad = tmp_path / "loop.v"
    bad.write_text(BROKEN["loop"][0](net.read_text()))
    r, rep = run(SIM, tmp_path, top, rtl, bad, models)
    assert r.returncode == 1, r.stdout + r.stderr
    assert not rep["pass"] and "combinational loop" in rep["detail"], rep
