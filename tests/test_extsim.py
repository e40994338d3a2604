"""Post-extraction function check: ngspice on Magic's extracted netlist (with parasitic capacitance), every input
through the spec's driving cell, in every input state and after every ordered transition between states, checks every
output against cell.toml's function (and every node of its `rail_nodes`) within full_rail_fraction of the rail, at
the spec's post-extraction-function corners; and the full-rail gate on synthetic values just past / inside the limit,
for an output and for a node."""
import sys
import tomllib

import pytest

from conftest import LOGIC, ROOT, report

sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402
import signoff  # noqa: E402


@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_function(cell, spec):
    r = report("extsim", cell)
    assert r["pass"], r["detail"]
    frac = spec["characterisation"]["full_rail_fraction"]
    assert r["figure"]["worst_deviation_frac"] <= frac
    c = signoff.load_cell(cell)
    for corner, cv in spec["corners"].items():
        if "post-extraction-function" in cv.get("use", []):
            assert corner in r["detail"], f"corner {corner} not checked"
            # the worst deviation per corner of every output and declared node
            sig = r["figure"]["per_corner"][corner]
            assert set(sig) == set(c["outputs"]) | set(c["rail_nodes"]), (corner, sig)
            assert all(v is not None and v <= frac for v in sig.values()), (corner, sig)
    n = len(c["inputs"])
    assert f"{2 ** n} states dc + {2 ** n * (2 ** n - 1)} transitions" in r["detail"], r["detail"]
    assert f"through {spec['block']['sdc']['driving_cell']}" in r["detail"], r["detail"]


@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_netlist_for_characterisation(cell, spec):
    """build/ext/<rc>/<name>.spice: a .subckt with the cell's name, its ports, X devices with w/l in um."""
    r = report("ext", cell)
    assert r["pass"], r["detail"]
    c = signoff.load_cell(cell)
    for rc in signoff.rc_corners(spec):
        p = ROOT / "build" / "ext" / rc / f"{c['name']}.spice"
        assert p.exists(), p
        text = p.read_text()
        assert signoff.check_ext_netlist(text, c) == []
        assert r["figure"]["caps"] > 0, "no parasitic capacitance extracted"


def load_cases():
    with open(ROOT / "tests" / "cases" / "fullrail_edges.toml", "rb") as f:
        return tomllib.load(f)["case"]


@pytest.mark.parametrize("role", ["output", "node"])
@pytest.mark.parametrize("case", load_cases(), ids=lambda c: c["name"])
def test_full_rail_gate_edges(case, role, spec):
    """A signal `times` x full_rail_fraction of VDD away from its rail: 1.01 fails, 0.99 passes, on each rail; an
    output or a declared node, in an input state (dc) and at the end of a transition (settle), through the gate the
    step applies (fullrail.evaluate)."""
    frac = spec["characterisation"]["full_rail_fraction"]
    for corner, cv in spec["corners"].items():
        if "post-extraction-function" not in cv.get("use", []):
            continue
        vdd = cv["vdd_v"]
        away = case["times"] * frac * vdd
        v = vdd - away if case["rail"] == "VDD" else away
        ok, dev = fullrail.check(v, vdd, case["rail"] == "VDD", frac)
        assert ok == case["pass"], (corner, v, dev)
        want = case["rail"] == "VDD"
        samples = [("dc", (0, 1), None, [v]), ("settle", (0, 1), (1, 1), [v])]
        res, fails = fullrail.evaluate(samples, [("S", role, lambda e, w=want: w)], ["A", "B"], vdd, frac)
        assert [r["pass"] for r in res] == [case["pass"]] * 2 and bool(fails) != case["pass"], (corner, res)


def test_function_parser():
    f = fullrail.compile_function("!(A&B)", ["A", "B"])
    assert [f({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [True, True, True, False]
    g = fullrail.compile_function("!A", ["A"])
    assert [g({"A": a}) for a in (0, 1)] == [True, False]
    with pytest.raises(ValueError):
        fullrail.compile_function("!(A&C)", ["A", "B"])


@pytest.mark.parametrize("cell", LOGIC)
def test_checked_function_is_the_models(cell, spec):
    """The function of each output the extracted check uses (cell.toml) has the truth table of the Verilog model's
    assign (lib/guardcell.v) and of every committed Liberty's function of that pin (lib/guardcell__<corner>.lib)."""
    import itertools
    import re
    c = signoff.load_cell(cell)
    ins, top = c["inputs"], c["name"]
    table = lambda f: [f(dict(zip(ins, v))) for v in itertools.product((0, 1), repeat=len(ins))]  # noqa: E731
    v = (ROOT / "lib" / "guardcell.v").read_text()
    mod = re.search(rf"module\s+{top}\b(.*?)endmodule", v, re.S)
    assert mod, f"no module {top} in lib/guardcell.v"
    # the plain model's assigns (the USE_POWER_PINS branch wraps the same functions in the supply check)
    plain = re.sub(r"`ifdef USE_POWER_PINS.*?`(?:else|endif)", "", mod.group(1), flags=re.S)
    libs = sorted((ROOT / "lib").glob("guardcell__*.lib"))
    assert libs, "no committed Liberty"
    for out, expr in c["functions"].items():
        want = table(fullrail.compile_function(expr, ins))
        m = re.search(rf"assign\s+{out}\s*=\s*(.*?);", plain)
        assert m, f"no assign {out} in module {top}"
        assert table(fullrail.compile_function(m.group(1).replace("~", "!"), ins)) == want, m.group(1)
        for lib in libs:
            text = lib.read_text()
            cellblk = re.search(rf"cell\s*\(\s*\"?{top}\"?\s*\)(.*?)\n    \}}", text, re.S)
            assert cellblk, f"no cell {top} in {lib.name}"
            pinblk = re.search(rf"pin\s*\(\s*\"?{out}\"?\s*\)\s*\{{(.*?)\n        \}}", cellblk.group(1), re.S)
            assert pinblk, f"no pin {out} in {top} of {lib.name}"
            fm = re.search(r'function\s*:\s*"([^"]+)"', pinblk.group(1))
            assert fm, f"no function for {top}.{out} in {lib.name}"
            assert table(fullrail.compile_function(fm.group(1), ins)) == want, (lib.name, out, fm.group(1))


@pytest.mark.parametrize("case,needle", [("ext_missing_port.spice", "port VNB missing"),
                                         ("ext_wrong_device.spice", "unexpected device"),
                                         ("ext_wrong_device.spice", "M card")])
def test_extracted_netlist_check_rejects(case, needle):
    text = (ROOT / "tests" / "cases" / case).read_text()
    problems = signoff.check_ext_netlist(text, signoff.load_cell("inv_1"))
    assert any(needle in p for p in problems), problems
