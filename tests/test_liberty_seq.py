"""The independent bench of sequential cells (tests/bench/seq.py: its own decks and bisection, the one constraint
criterion) against the committed Liberty of every Liberty corner: setup and hold (rise, fall), recovery, removal and
the minimum pulse widths within resim_rel or tests/cases/seq_bench.toml constraint_abs_ns; CLK->Q and RESET_B->Q
within resim_rel or resim_abs_ns; the internal power of Q, the CLK pin and the D pin, pin capacitance and the 12
leakage states within resim_rel. The build runs the bench (flow/bench.mk, one job per sequential cell and corner) and writes
build/reports/resim/<cell>_<corner>.json; these tests judge those reports with checks.seq_check and never simulate.
A sequential cell folder whose cell the Liberty lacks fails, naming both. The must-fail cases of
tests/cases/seq_bench.toml damage a copy of the committed Liberty; the unchanged judge must catch each."""
import copy
import itertools
import json
import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import damage as D  # noqa: E402
import liberty as L  # noqa: E402
import seq  # noqa: E402
import session  # noqa: E402
from conftest import unmet_rows  # noqa: E402

SPEC = session.spec()
CORNERS = session.liberty_corners()
SEQ = session.sequential_cells()
JOBS = [(short, corner) for short, _ in SEQ for corner in CORNERS]
IDS = [f"{s}-{c}" for s, c in JOBS]
TOL = session.seq_tolerance()
CORNER = session.timing_corner()
with open(session.SEQ_CASES, "rb") as f:
    DAMAGE = tomllib.load(f)["damage"]


def lib_path(corner):
    return session.LIB_DIR / session.lib_name(corner)


def report(short, corner):
    """The job's report; a missing, unreadable or stale one fails the test with the file named."""
    try:
        return session.read_seq_report(short, corner)
    except session.ReportError as e:
        pytest.fail(str(e))


def results(short, corner):
    rep = report(short, corner)
    assert rep["results"] is not None, "; ".join(rep["fails"])
    return rep, rep["results"]


def test_sequential_cells_by_folder_and_kind():
    """The sequential cells are the folders whose cell.toml says kind = "sequential" (never a list of names)."""
    want = []
    for t in sorted((session.ROOT / "cells").glob("*/cell.toml")):
        with open(t, "rb") as f:
            if tomllib.load(f).get("kind") == "sequential":
                want.append(t.parent.name)
    assert [s for s, _ in SEQ] == want


@pytest.mark.parametrize("corner", CORNERS)
def test_every_sequential_cell_in_liberty(corner):
    names = {g.name() for g in L.read(lib_path(corner)).groups("cell")}
    missing = [f"{n} (cells/{s})" for s, n in SEQ if n not in names]
    assert not missing, (f"sequential cells whose folder exists are not in lib/{session.lib_name(corner)}, so the "
                         f"independent bench cannot check them: {missing}")


@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
def test_seq_bench(short, corner):
    """Every entry within tolerance; a job that misses stands only as the row bench.<cell>.<corner> of
    tests/unmet.toml (as the logic cells' jobs), and a listed job must still miss (its row goes when it passes)."""
    rep, r = results(short, corner)
    fails = checks.seq_check(lib_path(corner), rep["name"], r, *TOL)
    # the job's verdict is the same comparison: a report saying otherwise was not made by this check
    assert rep["pass"] == (not fails), (rep["pass"], fails[:5], rep["fails"][:5])
    uid = f"bench.{short}.{corner}"
    if uid in unmet_rows():
        assert fails, f"{uid} is listed in tests/unmet.toml but the bench passes: remove the row"
    else:
        assert not fails, "\n".join(fails[:30])


@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
def test_seq_bench_netlist(short, corner):
    """The bench simulated the extracted netlist of the corner's rc where the build has it, else the schematic."""
    rep, r = results(short, corner)
    ext = session.ROOT / "build" / "ext" / SPEC["corners"][corner]["rc"] / f"{rep['name']}.spice"
    assert r["netlist"] == ("extracted" if ext.is_file() else "schematic")


@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
def test_seq_bench_cost(short, corner):
    """The job's cost is reported (transients, seconds) and every search kept within its fixed count."""
    rep, r = results(short, corner)
    assert r["transients"] > 0 and rep["seconds"] > 0
    for c in r["constraints"] + [s for m in r["mpw"] for s in m["states"].values()]:
        assert c["transients"] <= seq.SEARCH_MAX + len(seq.RETRY_TMAX) * seq.SEARCH_MAX, c


@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
def test_every_seq_entry_is_checked(short, corner, tmp_path):
    """Every entry type at every point the bench measured is compared: each measured constraint entry, pulse width,
    arc table entry, power entry, capacitance and leakage state is moved by twice its tolerance in one damaged
    copy, and every one of them is named among the failures (the build's measurements, no simulation)."""
    rep, r = results(short, corner)
    rel, ab, cab = TOL
    lib = L.read(lib_path(corner))
    cg = L.cell(lib, rep["name"])
    want = []

    def bump(t, at, ref, a):
        rows = t.table()
        if len(at) == 1:
            rows[0][at[0]] = ref + 2 * checks.tolerance(ref, rel, a)
        else:
            rows[at[0]][at[1]] = ref + 2 * checks.tolerance(ref, rel, a)
        t.set_table(rows)

    for c in r["constraints"]:
        g = checks._timing_by_type(cg.group("pin", c["pin"]), c["related"], c["type"])
        bump(g.group(c["table"]), c["at"], c["value"], cab)
        want.append(f"{c['pin']} {c['type']} {c['table']}[{c['at'][0]}][{c['at'][1]}]")
    for m in r["mpw"]:
        cg.group("pin", m["pin"]).set_attr(m["attr"], L.fmt(m["value"] + 2 * checks.tolerance(m["value"], rel, cab)))
        want.append(f"{m['pin']} {m['attr']}:")
    og = cg.group("pin", r["output"])
    for a in r["arcs"]:
        g = checks._timing_by_type(og, a["related"], a["type"])
        for k in checks.SEQ_ARC_TABLES[a["type"]]:
            bump(g.group(k), a["at"], a[k], ab)
            want.append(f"{a['related']}->{r['output']} {a['type']} {k}[{a['at'][0]}][{a['at'][1]}]")
        if a["type"] == "rising_edge":
            ip = L.internal_power(og, a["related"])
            for k in checks.POWER_TABLES:
                bump(ip.group(k), a["at"], a[k], 0.0)
                want.append(f"{a['related']}->{r['output']} {a['type']} {k}[{a['at'][0]}][{a['at'][1]}]")
    for p in r["pin_power"]:
        g = next(x for x in cg.group("pin", p["pin"]).groups("internal_power") if x.attr("when") == p["when"])
        for k in checks.POWER_TABLES:
            bump(g.group(k), p["at"], p[k], 0.0)
            want.append(f"internal_power when {p['when']!r} {k}{p['at']}")
    for pin in r["caps"]:
        pg = cg.group("pin", pin)
        pg.set_attr("capacitance", L.fmt(2 * float(pg.attr("capacitance"))))
        want.append(f"pin {pin} capacitance:")
    for lg in cg.groups("leakage_power"):
        lg.set_attr("value", L.fmt(2 * float(lg.attr("value"))))
        want.append(f"leakage when {lg.attr('when')!r}:")
    p = tmp_path / lib_path(corner).name
    p.write_text(L.write(lib))
    fails = checks.seq_check(p, rep["name"], r, *TOL)
    missed = [x for x in want if not any(x in f for f in fails)]
    assert not missed, f"damaged entries the check did not name: {missed[:20]}"


# ------------------------------------------------------------------------------------------------ the judge's edges
@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
@pytest.mark.parametrize("what", ["constraint_abs", "constraint_rel", "mpw", "delay_abs", "delay_rel"])
def test_seq_tolerance_edges(short, corner, what, tmp_path):
    """An entry 1 % past the tolerance on either side fails, 1 % inside passes: for a constraint entry where the
    5 ps bound dominates and one where resim_rel does (synthetic bench values at the Liberty's entry when the
    measured ones do not reach both regimes), a pulse width and a CLK->Q delay."""
    rep, r0 = results(short, corner)
    rel, ab, cab = TOL
    name = rep["name"]
    lib0 = L.read(lib_path(corner))
    cg0 = L.cell(lib0, name)
    r = copy.deepcopy(r0)
    # the judged entry: its Liberty group, position and the bound (abs) that applies
    if what.startswith("constraint"):
        c = r["constraints"][0]
        g = checks._timing_by_type(cg0.group("pin", c["pin"]), c["related"], c["type"]).group(c["table"])
        # a bench value of that regime: 1 ps (abs dominates) or 1 ns (5 % = 50 ps dominates)
        c["value"] = 0.001 if what == "constraint_abs" else 1.0
        ref, a = c["value"], cab
        kind, at = ("table", g), c["at"]
    elif what == "mpw":
        m = r["mpw"][0]
        ref, a = m["value"], cab
        kind, at = ("attr", (m["pin"], m["attr"])), None
    else:
        arc = next(x for x in r["arcs"] if x["type"] == "rising_edge")
        arc["cell_rise"] = 0.01 if what == "delay_abs" else 1.0
        ref, a = arc["cell_rise"], ab
        kind, at = ("table", L.timing(cg0.group("pin", r["output"]), arc["related"]).group("cell_rise")), arc["at"]
    tol = checks.tolerance(ref, rel, a)
    assert (a > rel * abs(ref)) == what.endswith("abs") or what == "mpw"
    for side in (+1, -1):
        for k, must_pass in ((1.01, False), (0.99, True)):
            lib = L.read(lib_path(corner))
            cg = L.cell(lib, name)
            v = ref + side * tol * k
            if kind[0] == "attr":
                cg.group("pin", kind[1][0]).set_attr(kind[1][1], L.fmt(v))
            else:
                pin = kind[1]
                # the same group in the fresh copy: found by its place in the Liberty
                path = _group_path(cg0, pin)
                t = _follow(cg, path)
                rows = t.table()
                rows[at[0]][at[1]] = v
                t.set_table(rows)
                # every other entry the bench measured at its own value, so that only this one can fail
            p = tmp_path / f"{what}_{side}_{k}.lib"
            p.write_text(L.write(lib))
            fails = [f for f in checks.seq_check(p, name, r, rel, ab, cab)
                     if (kind[0] == "attr" and kind[1][1] in f and kind[1][0] in f)
                     or (kind[0] == "table" and f"{kind[1].kind}[{at[0]}][{at[1]}]" in f and _tag(what, r) in f)]
            if must_pass:
                assert not fails, f"{what} value {v} (ref {ref}, tol {tol}, k={k}, side={side}) failed: {fails}"
            else:
                assert fails, f"{what} value {v} (ref {ref}, tol {tol}, k={k}, side={side}) passed"


def _tag(what, r):
    if what.startswith("constraint"):
        c = r["constraints"][0]
        return f"{c['pin']} {c['type']} {c['table']}"
    return "rising_edge"


def _group_path(root, target):
    """The positions of the groups from root down to target (to find the same table in another parse)."""
    def walk(g, path):
        for k, sub in enumerate(g.groups()):
            if sub is target:
                return path + [k]
            got = walk(sub, path + [k])
            if got:
                return got
        return None
    return walk(root, [])


def _follow(root, path):
    g = root
    for k in path:
        g = g.groups()[k]
    return g


# ------------------------------------------------------------------------------------------------ least / largest
def test_largest_either_order():
    """The pulse width (largest over states) and the clear arc's side state (largest delay) take the larger of
    unequal inputs in both orders, the first on a tie."""
    assert seq.largest({"D=1": 0.2, "D=0": 0.3}) == ("D=0", 0.3)
    assert seq.largest({"D=0": 0.3, "D=1": 0.2}) == ("D=0", 0.3)
    assert seq.largest({"a": 0.3, "b": 0.3}) == ("a", 0.3)


@pytest.mark.parametrize("short,corner", JOBS, ids=IDS)
def test_seq_report_took_largest(short, corner):
    """The report's pulse widths are the largest over their states and its clear arc's side state the slowest."""
    _, r = results(short, corner)
    for m in r["mpw"]:
        assert m["value"] == max(s["value"] for s in m["states"].values()), m
    trials = r["clear_side"]["trials"]
    assert trials[r["clear_side"]["chosen"]] == max(trials.values())


# ------------------------------------------------------------------------------------------------ bad reports
def synthetic_report(tmp_path):
    """(cell, corner, report dict, Liberty folder) of a complete sequential report made here (every item of the
    bench's fixed set, made-up figures) against a copy of the committed Liberty: the bad-report cases need no build
    and no sequential cell."""
    corner = CORNERS[0]
    libdir = tmp_path / "lib"
    libdir.mkdir()
    (libdir / session.lib_name(corner)).write_text(lib_path(corner).read_text())
    idx1, idx2 = SPEC["liberty"]["tables"]["input_transition_ns"], SPEC["liberty"]["tables"]["output_load_pf_drive1"]
    arcs = [dict(related=rel, type=t, at=list(p), cell_fall=0.3, fall_transition=0.1)
            for rel, t in (("CLK", "rising_edge"), ("RESET_B", "clear")) for p in seq.spots(len(idx1), len(idx2))]
    cons = [dict(pin=pin, related="CLK", type=t, table=tb, at=list(p), value=0.1, fail_bound=0.099,
                 reference_ns=0.4, transients=14) for t, pin, tb, _ in seq.CONSTRAINTS for p in seq.spots(3, 3)]
    mpw = [dict(pin=p, attr=a, value=0.3, state=st[0], states={x: {"value": 0.3} for x in st}) for p, a, st in seq.MPWS]
    leak = [{"state": dict(zip(("CLK", "D", "RESET_B"), c), IQ=q), "nW": 0.03}
            for c in itertools.product([0, 1], repeat=3) for q in ((0, 1) if c[2] else (0,))]
    r = {"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, "output": "Q",
         "inputs": ["CLK", "D", "RESET_B"], "index": [idx1, idx2], "constraint_index": [0.03, 0.4, 1.6],
         "cap_at": [0.4, 0.01], "clear_side": {"chosen": "!CLK&!D", "trials": {"!CLK&!D": 0.3}}, "transients": 538,
         "arcs": arcs, "constraints": cons, "mpw": mpw,
         "pin_power": [{"pin": "CLK", "when": "D&IQ&RESET_B", "at": [0], "index": [idx1, None], "rise_power": 0.1,
                        "fall_power": 0.1}],
         "caps": {"CLK": [0.004, 0.004], "D": [0.006, 0.006], "RESET_B": [0.005, 0.005]}, "leak": leak}
    rep = {"step": "resim", "kind": "sequential", "cell": "seqcell", "name": "guardcell__seqcell", "corner": corner,
           "pass": True, "fails": [], "liberty_sha256": session.sha256(libdir / session.lib_name(corner)),
           "results": r}
    return "seqcell", corner, rep, libdir


def test_synthetic_seq_report_reads(tmp_path):
    """The bad-report cases below start from a report that reads."""
    short, corner, rep, libdir = synthetic_report(tmp_path)
    p = session.report_path(short, corner, tmp_path)
    p.write_text(json.dumps(rep))
    assert session.read_seq_report(short, corner, tmp_path, libdir)["results"]["transients"] == 538


@pytest.mark.parametrize("what", ["missing", "not_json", "could_not_run", "other_liberty", "constraint_point_missing",
                                  "arc_point_missing", "mpw_missing", "leak_state_missing", "cap_missing",
                                  "no_results_key", "logic_report", "no_ff", "pin_power_missing"])
def test_bad_seq_report_fails(what, tmp_path):
    """A report the tests cannot stand on stops them, naming the file: never a pass or a skip."""
    short, corner, rep, libdir = synthetic_report(tmp_path)
    res = rep["results"]
    p = session.report_path(short, corner, tmp_path)
    if what == "not_json":
        p.write_text(json.dumps(rep)[:-20])
    elif what == "could_not_run":
        p.write_text(json.dumps({"step": "resim", "cell": short, "corner": corner, "pass": False,
                                 "error": "BenchError: ngspice rc 1"}))
    elif what != "missing":
        if what == "other_liberty":
            rep["liberty_sha256"] = "0" * 64
        elif what == "constraint_point_missing":
            res["constraints"] = res["constraints"][1:]
        elif what == "arc_point_missing":
            res["arcs"] = res["arcs"][1:]
        elif what == "mpw_missing":
            res["mpw"] = res["mpw"][:-1]
        elif what == "leak_state_missing":
            res["leak"] = res["leak"][:-1]
        elif what == "cap_missing":
            del res["caps"][res["inputs"][0]]
        elif what == "no_results_key":
            del rep["results"]
        elif what == "logic_report":
            rep["kind"] = "logic"
        elif what == "no_ff":
            del res["ff"]
        elif what == "pin_power_missing":
            res["pin_power"] = []
        p.write_text(json.dumps(rep))
    with pytest.raises(session.ReportError, match=p.name):
        session.read_seq_report(short, corner, tmp_path, libdir)


# ------------------------------------------------------------------------------------------------ must-fail cases
def other_corner():
    """The first Liberty corner whose process differs from the timing corner's (a wrong-corner case's source)."""
    proc = SPEC["corners"][CORNER]["process"]
    return next(c for c in CORNERS if SPEC["corners"][c]["process"] != proc)


@pytest.mark.parametrize("short", [s for s, _ in SEQ])
def test_undamaged_copy_passes(short, tmp_path):
    """The writer round-trip itself changes nothing the judge sees (the damage cases are judged on such copies)."""
    rep, r = results(short, CORNER)
    p = tmp_path / lib_path(CORNER).name
    p.write_text(L.write(L.read(lib_path(CORNER))))
    assert checks.seq_check(p, rep["name"], r, *TOL) == checks.seq_check(lib_path(CORNER), rep["name"], r, *TOL)


@pytest.mark.parametrize("case", DAMAGE, ids=[c["id"] for c in DAMAGE])
@pytest.mark.parametrize("short", [s for s, _ in SEQ])
def test_seq_damage_fails(short, case, tmp_path):
    """Each damaged copy fails the unchanged judge: a failure that the undamaged Liberty does not have names the
    damaged entry; a case listed in tests/unmet.toml (seqdamage.<id>) must still be missed (the row goes once it is
    caught)."""
    rep, r = results(short, CORNER)
    other = lib_path(other_corner()) if case["op"] == "other_corner" else None
    if other is not None and L.read(other).group("cell", rep["name"]) is None:
        pytest.fail(f"{case['id']}: {rep['name']} is not in {other.name}")
    lib = D.seq_damage(case, lib_path(CORNER), rep["name"], r, other)
    p = tmp_path / lib_path(CORNER).name
    p.write_text(L.write(lib))
    assert p.read_text() != L.write(L.read(lib_path(CORNER))), f"{case['id']}: the damage changed nothing"
    base = set(checks.seq_check(lib_path(CORNER), rep["name"], r, *TOL))
    new = [f for f in checks.seq_check(p, rep["name"], r, *TOL) if f not in base]
    caught = [f for f in new if case["names"] in f]
    if f"seqdamage.{case['id']}" in unmet_rows():
        assert not caught, f"{case['id']} is now caught: remove its row from tests/unmet.toml ({caught[:2]})"
        return
    assert caught, f"{case['id']} ({case['what']}) passed the sequential bench's judge: {new[:5]}"


# ------------------------------------------------------------------------------------------------ the search itself
class _Bench(seq.SeqBench):
    """The bench's search with a stand-in for ngspice: Q switches (delay 0.4 ns) from t >= boundary, and its delay
    grows to 0.5 ns within `slow` ns above the boundary (past the 10 % criterion there)."""

    def __init__(self, boundary, slow=0.0):
        self.n_tran, self.retries, self.name, self.corner = 0, 0, "cell", "corner"
        self.boundary, self.slow = boundary, slow

    def criterion(self, waves, t_rel, t_from, tend, mode, v, tag):
        self.n_tran += 1
        t = waves
        if t < self.boundary:
            return False, None
        return True, 0.5 if t < self.boundary + self.slow else 0.4


def _search(b):
    return b.search(lambda t: (t, 0.0, 0.0, 1.0, "switch", 1), {"bracket": seq.BRACKET_NS, "name": "D setup", "at": (1, 1)})


@pytest.mark.parametrize("boundary,slow", [(0.1234, 0.0), (-0.7771, 0.0), (0.05, 0.2)])
def test_search_bisects_to_the_passing_bound(boundary, slow):
    """The value is the passing bound, within the 1 ps resolution of the first passing t (a Q later than 1.1 x the
    ample-margin delay fails), after at most SEARCH_MAX transients."""
    b = _Bench(boundary, slow)
    rec = _search(b)
    edge = boundary + slow
    assert rec["fail_bound"] < edge <= rec["value"] + 1e-12
    assert rec["value"] - rec["fail_bound"] <= seq.RESOLUTION_NS + 1e-12
    assert rec["transients"] == b.n_tran <= seq.SEARCH_MAX


@pytest.mark.parametrize("boundary", [seq.BRACKET_NS[1] + 0.5, seq.BRACKET_NS[0] - 0.5])
def test_search_that_cannot_bracket_is_an_error(boundary):
    """Both bounds are simulated first: a passing bound that fails or a failing bound that passes is an error naming
    the cell, corner, constraint and point (no value)."""
    with pytest.raises(seq.B.BenchError, match=r"cell corner D setup at \(1, 1\): cannot bracket"):
        _search(_Bench(boundary))


@pytest.mark.parametrize("width", [0.1, 0.3, 0.6667, 1.2])
def test_pulse_width_between_50_percent_crossings(width):
    """A pulse's two 50 % crossings are `width` apart, also below the full ramp (a triangle)."""
    w = seq.Wave(0, 1.0, 0.6)
    w.pulse(5e-9, width, 0.4)
    (t0, v0), *pts = w.pts[1:]
    xs = []
    prev = (t0, v0)
    for t, v in pts:
        if (prev[1] - 0.5) * (v - 0.5) < 0 or v == 0.5:
            xs.append(prev[0] + (0.5 - prev[1]) / (v - prev[1]) * (t - prev[0]))
        prev = (t, v)
    assert len(xs) == 2 and abs((xs[1] - xs[0]) * 1e9 - width) < 1e-9
    assert abs(xs[0] - 5e-9) < 1e-18
