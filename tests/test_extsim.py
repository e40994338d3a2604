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


# ---------------------------------------------------------------------------------------------- worst-of, one of many
def result(signal, dev):
    return {"signal": signal, "deviation": dev}


def test_extsim_worst_both_orders():
    """The check's figures (signoff.extsim_verdict): per corner and signal the largest deviation, and the largest
    over every corner and signal, whichever order the results and the corners come in."""
    a = [result("Y", 0.002), result("Y", 0.007), result("nx", 0.001)]
    b = [result("Y", 0.004), result("nx", 0.006), result("nx", 0.0005)]
    for ra, rb in ((a, b), (a[::-1], b[::-1])):
        for by in ({"c1": (ra, []), "c2": (rb, [])}, {"c2": (rb, []), "c1": (ra, [])}):
            ok, res, pc, worst, fails = signoff.extsim_verdict({k: (list(map(dict, r)), f) for k, (r, f) in by.items()},
                                                                ["Y", "nx"])
            assert ok and not fails and len(res) == 6
            assert pc["c1"] == {"Y": 0.007, "nx": 0.001} and pc["c2"] == {"Y": 0.004, "nx": 0.006}
            assert worst == 0.007


def test_extsim_load_is_the_largest(spec):
    """The load on every output: the largest of the spec's output_load_pf_drive1, in either order of the list."""
    loads = spec["liberty"]["tables"]["output_load_pf_drive1"]
    for seq in (sorted(loads), sorted(loads, reverse=True)):
        sp = dict(spec, liberty=dict(spec["liberty"], tables=dict(spec["liberty"]["tables"],
                                                                  output_load_pf_drive1=seq)))
        assert signoff.extsim_load_pf(sp) == max(loads) > min(loads)
    with pytest.raises(signoff.StepError, match="output_load_pf_drive1"):
        signoff.extsim_load_pf(dict(spec, liberty=dict(spec["liberty"], tables={"output_load_pf_drive1": []})))


def test_extsim_verdict_fails_closed():
    """A signal with no result (not missing) has no worst: the check stops naming it; no corner at all stops it; a
    node missing from a corner's netlist fails the check there with no figure (None), and the worst is over the
    rest."""
    with pytest.raises(signoff.StepError, match="deviation of nx"):
        signoff.extsim_verdict({"c1": ([result("Y", 0.002)], [])}, ["Y", "nx"])
    with pytest.raises(signoff.StepError, match="no corner checked"):
        signoff.extsim_verdict({}, ["Y"])
    ok, _, pc, worst, fails = signoff.extsim_verdict({"c1": ([result("Y", 0.002), result("nx", 0.001)], []),
                                                      "c2": ([result("Y", 0.003)], [])},
                                                     ["Y", "nx"], {"c2": {"nx": "no such net"}})
    assert not ok and pc == {"c1": {"Y": 0.002, "nx": 0.001}, "c2": {"Y": 0.003, "nx": None}} and worst == 0.003
    assert fails == ["c2 node nx not in the netlist: no such net"]


def post_ext_corners(spec):
    return {n: v for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])}


# (rail, side): the band around each rail has two sides, VDD from below and above (overshoot), GND from above and
# below (undershoot)
SIDES = [("VDD", -1), ("VDD", 1), ("GND", 1), ("GND", -1)]
PLANTS = [(cell, sig, kind) for cell in LOGIC
          for sig in list(signoff.load_cell(cell)["outputs"]) + list(signoff.load_cell(cell).get("rail_nodes", {}))
          for kind in ("dc", "settle")]


def logic_samples(c, vdd, frac, plant=None):
    """Samples of the step's shape for every input state (dc) and every ordered transition (settle), every signal
    0.99 x frac x VDD from its rail on alternating sides; plant = (signal, kind, rail, side, times): the last sample
    of that kind where the signal should be at that rail put `times` x frac x VDD from it on that side."""
    ins = c["inputs"]
    states = [tuple((n >> (len(ins) - 1 - i)) & 1 for i in range(len(ins))) for n in range(2 ** len(ins))]
    seq = fullrail.transition_sequence(len(states))
    fns = {o: fullrail.compile_function(f, ins) for o, f in c["functions"].items()}
    fns.update({n: fullrail.compile_function(f, ins) for n, f in c.get("rail_nodes", {}).items()})
    sigs = list(fns)
    rows = [("dc", st, None) for st in states] + [("settle", states[s], states[seq[k - 1]] if k else None)
                                                    for k, s in enumerate(seq)]
    at = lambda want, d: (vdd if want else 0.0) + d * frac * vdd  # noqa: E731
    samples, where = [], None
    for k, (kind, st, prev) in enumerate(rows):
        env = dict(zip(ins, st))
        samples.append([kind, st, prev, [at(fns[s](env), 0.99 * (-1) ** (k + j) * (-1 if fns[s](env) else 1))
                                         for j, s in enumerate(sigs)]])
    if plant:
        sig, kind, rail, side, times = plant
        j = sigs.index(sig)
        k = max(k for k, r in enumerate(rows) if r[0] == kind and bool(fns[sig](dict(zip(ins, r[1])))) == (rail == "VDD"))
        samples[k][3][j] = at(rail == "VDD", side * times)
        where = rows[k]
    probes = [(s, "output" if s in c["outputs"] else "node", fns[s]) for s in sigs]
    return [tuple(x) for x in samples], probes, sigs, where


@pytest.mark.parametrize("cell, signal, kind", PLANTS)
@pytest.mark.parametrize("rail, side", SIDES)
@pytest.mark.parametrize("times", [1.01, 0.99])
def test_one_signal_past_the_rail_band(cell, signal, kind, rail, side, times, spec):
    """At each post-extraction-function corner of the spec, one sample of one signal (an output or a declared node)
    `times` x full_rail_fraction x VDD from its rail, on each side of each rail, while every other sample of every
    signal at every corner sits 0.99 x the fraction away: 1.01 fails the check at that corner and signal alone (and
    is its worst), 0.99 passes. One term (a fraction of VDD): no absolute term to try apart."""
    frac = spec["characterisation"]["full_rail_fraction"]
    c = signoff.load_cell(cell)
    corners = post_ext_corners(spec)
    for hit in corners:
        by, sigs = {}, None
        for cn, cv in corners.items():
            plant = (signal, kind, rail, side, times) if cn == hit else None
            samples, probes, sigs, _ = logic_samples(c, cv["vdd_v"], frac, plant)
            by[cn] = fullrail.evaluate(samples, probes, c["inputs"], cv["vdd_v"], frac)
        ok, _, pc, worst, fails = signoff.extsim_verdict(by, sigs)
        if times > 1:
            assert not ok and len(fails) == 1 and fails[0].startswith(f"{hit} ") and f" {signal} {kind}" in fails[0]
            assert worst == pytest.approx(times * frac) == pc[hit][signal]
            assert all(v <= frac for cn, p in pc.items() for s, v in p.items() if (cn, s) != (hit, signal)), pc
        else:
            assert ok and not fails and worst == pytest.approx(0.99 * frac), (fails, pc)
