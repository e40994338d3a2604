"""Chains of extracted cells (the pass-input Liberty proved in a path): OpenSTA on the Liberty against ngspice on the
extracted netlists, per edge, within tolerance_rel (flow/chains.py, `make chains`). Every chain of
tests/cases/chains.toml has a report at each corner; one past the limit, or not timed because a cell has no Liberty
cell or extracted netlist yet, has its row in tests/unmet.toml (never a silent pass) and no row outlives its miss; the
gate fails just past its limit on each side; OpenSTA takes an XOR's sense from the held side input. On synthetic
rows: the worst row on unequal rows in both orders, one edge of many (and one corner of many) just past the limit on
each side (and just inside, the control), and the step failing closed on missing or garbled OpenSTA figures,
waveforms, edges and corners."""
import json
import math
import re
import shutil
import sys
import tomllib

import pytest

from conftest import BUILD, ROOT, unmet_rows

sys.path.insert(0, str(ROOT / "flow"))
import chains  # noqa: E402

SPEC = chains.spec()
DATA = chains.load_chains(chains.CHAINS, SPEC)
TOL, _ = chains.tolerance(SPEC, DATA)
PAIRS = [(c["name"], cn) for c in DATA["chain"] for cn in DATA["bench"]["corners"]]
CASES = ROOT / "tests" / "cases"


def chain(name):
    return next(c for c in DATA["chain"] if c["name"] == name)


def report(name, corner):
    p = chains.REPORTS / f"{name}_{corner}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: run `make chains`"
    return json.loads(p.read_text())


# ---------------------------------------------------------------------------------------------------- the data
def test_the_required_chains_are_in_the_data():
    """inv_1 -> CPL -> inv_1 (both outputs), CPL X -> CPL A, the CPL driving 0.5 fF and 50 fF on X and Y, at
    the spec's corners used for timing and post-extraction function (tt_025C_3v30 and ss_125C_3v00) and at every
    hold corner (use timing-hold), whose Liberty the blocks' hold STA reads."""
    uses = {k: set(v["use"]) for k, v in SPEC["corners"].items()}
    timing = {k for k, u in uses.items() if {"timing", "post-extraction-function"} <= u}
    hold = {k for k, u in uses.items() if "timing-hold" in u}
    assert timing and hold and timing | hold <= set(DATA["bench"]["corners"]), DATA["bench"]["corners"]

    def cells_of(c):
        return [i["cell"] for i in c["_insts"]]

    cpl = [c for c in DATA["chain"] if "cplxor2_1" in cells_of(c)]

    def driver(c, net):
        return next((i["cell"] for i in c["_insts"] if net in [i["pins"].get(o) for o in i["intent"]["outputs"]]), None)

    def readers(c, net):
        return [i["cell"] for i in c["_insts"] if net in [i["pins"][p] for p in i["intent"]["inputs"]]]

    # inv_1 -> CPL (each of A and B) -> inv_1 on X and on Y
    sandwiched = {p for c in cpl for i in c["_insts"] if i["cell"] == "cplxor2_1" for p in ("A", "B")
                  if driver(c, i["pins"][p]) == "inv_1"
                  and readers(c, i["pins"]["X"]) == ["inv_1"] and readers(c, i["pins"]["Y"]) == ["inv_1"]}
    assert sandwiched == {"A", "B"}, sandwiched
    assert any(i["cell"] == "cplxor2_1" and j["cell"] == "cplxor2_1" and i["pins"].get("X") == j["pins"]["A"]
               for c in cpl for i in c["_insts"] for j in c["_insts"]), "no CPL X -> CPL A chain"
    for load in (0.0005, 0.05):
        assert any(len(c["_insts"]) == 1 and sorted(c["loads"].values()) == [load, load] for c in cpl), load
    for c in cpl:
        # both senses of the XOR: every side net of a CPL input held at 0 and at 1
        for i in c["_insts"]:
            for p in ("A", "B"):
                if i["cell"] == "cplxor2_1" and i["pins"][p] in c["_sides"]:
                    assert {s[i["pins"][p]] for s in c["states"]} == {0, 1}, (c["name"], p)


@pytest.mark.parametrize("cut, key", [('tolerance_rel = 0.10', "tolerance_rel"), ('window_ns = 10.0', "window_ns"),
                                      ('states = [{ b = 1 }]', "states")])
def test_missing_key_named(cut, key, tmp_path):
    text = (CASES / "chains.toml").read_text()
    assert cut in text
    bad = tmp_path / "chains.toml"
    bad.write_text(text.replace(cut, "", 1))
    with pytest.raises(chains.ChainError, match=rf"{bad}: .*'{key}'"):
        chains.load_chains(bad, SPEC)


@pytest.mark.parametrize("old, new, msg", [
    ("states = [{ b = 1 }]", "states = [{ b = 0 }]", "does not toggle output 'y'"),
    ('cell = "nand2_1", pins = { A = "n1"', 'cell = "nand3_9", pins = { A = "n1"', "no cells/nand3_9/cell.toml"),
    ('{ name = "u3", cell = "inv_1", pins = { A = "n2", Y = "y" } }',
     '{ name = "u3", cell = "inv_1", pins = { A = "n2", Y = "n1" } }', "two drivers"),
    ('loads = { y = "sdc" }\nstates = [{ b = 1 }]', 'loads = { y = "big" }\nstates = [{ b = 1 }]', "a load in pF"),
])
def test_bad_chain_stops(old, new, msg, tmp_path):
    """A chain that cannot be timed as written stops with the file, the chain and what is wrong."""
    text = (CASES / "chains.toml").read_text()
    assert old in text
    bad = tmp_path / "chains.toml"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(chains.ChainError, match=rf"{bad}: chain inv_nand2_inv: .*{msg}"):
        chains.load_chains(bad, SPEC)


def test_tolerance_source():
    """From the spec when it has [tolerances] chain_sta_rel; the chains file may not disagree with it."""
    t = {"bench": {"tolerance_rel": 0.1}}
    assert chains.tolerance({"tolerances": {}}, t)[0] == 0.1
    assert chains.tolerance({"tolerances": {"chain_sta_rel": 0.1}}, t) == (0.1, "spec [tolerances] chain_sta_rel")
    with pytest.raises(chains.ChainError, match="differs"):
        chains.tolerance({"tolerances": {"chain_sta_rel": 0.05}}, t)


# ---------------------------------------------------------------------------------------------------- the gate
def edge_cases():
    with open(CASES / "chains_edges.toml", "rb") as f:
        return tomllib.load(f)["case"]


@pytest.mark.parametrize("case", edge_cases(), ids=lambda c: c["what"])
@pytest.mark.parametrize("spice_ns", [0.3, 1.2])
def test_gate_edges(case, spice_ns):
    spice = case.get("spice_ns", spice_ns)
    sta = case.get("sta")
    if sta is None:
        sta = spice * (1 + case.get("side", 1) * case.get("times", 0.0) * TOL)
    elif sta == "none":
        sta = None
    else:
        sta = float(sta)
    ok, ratio = chains.judge(sta, spice, TOL)
    assert ok == case["pass"], (case["what"], sta, spice, ratio)


def measured():
    reps = [json.loads(p.read_text()) for p in sorted(chains.REPORTS.glob("*_*.json"))]
    return [r for r in reps if r.get("status") == "measured"]


@pytest.mark.parametrize("side", [1, -1], ids=["slow", "fast"])
@pytest.mark.parametrize("times, ok", [(1.1, False), (0.9, True)], ids=["past", "inside"])
def test_scaled_sta_figures(side, times, ok):
    """Must-fail on the measured reports: every edge's STA figure replaced by ngspice x (1 +/- 1.1 x tolerance_rel)
    fails the report's judging, x (1 +/- 0.9 x tolerance_rel) passes (with 10 %: 1.11, 0.89; 1.09, 0.91)."""
    reps = measured()
    assert reps, f"no measured report under {chains.REPORTS.relative_to(ROOT)}: run `make chains`"
    factor = 1 + side * times * TOL
    for r in reps:
        assert r["tolerance_rel"] == TOL
        for row in r["rows"]:
            one = [dict(row, sta_ns=row["spice_ns"] * factor)]
            assert chains.judge_rows(one, r["tolerance_rel"])[0] is ok, (r["chain"], r["corner"], row)


# ---------------------------------------------------------------------------------------------------- the reports
@pytest.mark.parametrize("name, corner", PAIRS, ids=[f"{n}-{c}" for n, c in PAIRS])
def test_chain_timed_or_listed(name, corner):
    """Every edge within the tolerance, or the report's row in tests/unmet.toml (`python3 flow/chains.py unmet`
    prints it): with the ratio for a measured report, with figure "missing" for a chain whose cell has no Liberty
    cell or extracted netlist yet (never a silent pass). A row of a passing report is stale."""
    r = report(name, corner)
    rid = f"chains.{name}.{corner}"
    rows = unmet_rows()
    if r["status"] != "measured":
        assert r["status"] == "missing" and not r["pass"]
        assert rid in rows and rows[rid]["figure"] == "missing", (
            f"{name} at {corner} not timed ({r['detail']}) and no row '{rid}' with figure \"missing\" in "
            "tests/unmet.toml")
        return
    ch = chain(name)
    assert r["tolerance_rel"] == TOL
    assert len(r["rows"]) == len(ch["states"]) * 2 * len(ch["loads"])
    ok, worst = chains.judge_rows([dict(x) for x in r["rows"]], TOL)
    assert ok == r["pass"]
    if not r["pass"]:
        assert rid in rows and rows[rid]["figure"] != "missing", (
            f"{name} at {corner}: STA/ngspice {worst['ratio']} past {TOL} and no row '{rid}' with its ratio in "
            "tests/unmet.toml")
    else:
        assert rid not in rows, f"stale row '{rid}' in tests/unmet.toml: every edge is within {TOL}"


def test_no_unmet_row_without_a_chain():
    known = {f"chains.{n}.{c}" for n, c in PAIRS}
    stale = sorted(i for i in unmet_rows() if i.startswith("chains.") and i not in known)
    assert not stale, f"rows in tests/unmet.toml for no chain of tests/cases/chains.toml: {stale}"


@pytest.mark.parametrize("r", measured(), ids=lambda r: f"{r['chain']}-{r['corner']}")
def test_same_path_on_both_sides(r):
    """Both sides time the same thing: STA's path runs from the input port through every cell to the output and
    charges the driving cell a positive load delay, as ngspice's from the twin's crossing does; the netlists are
    the extractions of the corner's rc, the Liberty the corner's."""
    ch = chain(r["chain"])
    rc = SPEC["corners"][r["corner"]]["rc"]
    assert r["liberty"] in (f"lib/guardcell__{r['corner']}.lib", f"build/lib/guardcell__{r['corner']}.lib")
    for s, net in r["netlists"].items():
        assert net == f"build/ext/{rc}/{chains.cell(s)['name']}.spice"
    for x in r["rows"]:
        assert x["sta_pins"][0] == ch["input"] and x["sta_pins"][-1] == x["output"], x["sta_pins"]
        assert x["sta_driver_ns"] > 0 and x["spice_driver_ns"] > 0
        assert 0 < x["sta_driver_ns"] < x["sta_ns"] and 0 < x["spice_driver_ns"] < x["spice_ns"]
        assert x["spice_output_crossings"] >= 1 and math.isfinite(x["spice_ns"])


# ---------------------------------------------------------------------------------------------------- STA machinery
XOR_LIB = CASES / "chains_xor_sta.lib"
# arcs of tests/cases/chains_xor_sta.lib: (output, side level, input edge) -> (output edge, ns)
XOR_ARCS = {("x", 0, "rise"): ("rise", 0.101), ("x", 0, "fall"): ("fall", 0.102),
            ("x", 1, "rise"): ("fall", 0.112), ("x", 1, "fall"): ("rise", 0.111),
            ("y", 0, "rise"): ("fall", 0.212), ("y", 0, "fall"): ("rise", 0.201),
            ("y", 1, "rise"): ("rise", 0.201), ("y", 1, "fall"): ("fall", 0.212)}


@pytest.mark.parametrize("name", [c["name"] for c in DATA["chain"] if any(i["cell"] == "cplxor2_1"
                                                                           for i in c["cells"])])
def test_sta_takes_the_xor_sense_from_the_side_input(name, tmp_path):
    """On a synthetic Liberty (X: arcs split by `when`; Y: non_unate), every CPL chain's STA path ends on the edge
    the chain's logic gives for each held side state; for the A-input chain the arrival is the arc's own value."""
    ch = chain(name)
    drv = chains.driving_cell(SPEC)
    rows = chains.run_sta(ch, DATA["bench"]["corners"][0], XOR_LIB, tmp_path, SPEC, drv, 0.03)
    assert len(rows) == len(ch["states"]) * 2 * len(ch["loads"])
    for r in rows:
        k = ch["states"].index(r["state"])
        want = ch["_edges"][k][r["output"]]
        if r["input_edge"] == "fall":
            want = "fall" if want == "rise" else "rise"
        assert r["path"] and r["output_edge"] == want, (name, r)
        if name == "cplxor2a_0p5f":
            edge, ns = XOR_ARCS[(r["output"], r["state"]["b"], r["input_edge"])]
            assert (r["output_edge"], round(r["arrival_ns"], 6)) == (edge, ns), r


# ---------------------------------------------------------------------------------------------------- could not run
@pytest.fixture
def private_reports(monkeypatch, tmp_path):
    monkeypatch.setattr(chains, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(chains, "RUNS", tmp_path / "run")
    return tmp_path


def one_chain_file(tmp_path, name="inv_nand2_inv"):
    """The chains file with its [bench] and one chain."""
    parts = (CASES / "chains.toml").read_text().split("\n[[chain]]\n")
    body = next(b for b in parts[1:] if f'name = "{name}"' in b)
    p = tmp_path / "one.toml"
    p.write_text(parts[0] + "\n[[chain]]\n" + body)
    return p


def test_missing_liberty_cell_stops(private_reports, capsys):
    """A Liberty without one of the chain's cells: the chain is reported missing with the cell and the file named,
    and the step ends with exit status 2 (never a pass)."""
    tmp = private_reports
    lib = tmp / "lib"
    lib.mkdir()
    for cn in DATA["bench"]["corners"]:
        src = ROOT / "lib" / f"guardcell__{cn}.lib"
        text = src.read_text()
        start = text.index('cell ("guardcell__nand2_1")')
        end = text.index('cell ("', start + 10)
        (lib / src.name).write_text(text[:start] + text[end:])
    rc = chains.run(lib_dir=lib, chains_file=one_chain_file(tmp))
    assert rc == 2
    err = capsys.readouterr().err
    for cn in DATA["bench"]["corners"]:
        r = json.loads((chains.REPORTS / f"inv_nand2_inv_{cn}.json").read_text())
        assert r["status"] == "missing" and r["pass"] is False
        assert f"no cell guardcell__nand2_1 in the Liberty {lib / f'guardcell__{cn}.lib'}" in r["detail"]
        assert r["detail"] in err


def test_missing_netlist_stops(private_reports):
    tmp = private_reports
    ext = tmp / "ext"
    for rc in {SPEC["corners"][cn]["rc"] for cn in DATA["bench"]["corners"]}:
        (ext / rc).mkdir(parents=True)
        shutil.copy(BUILD / "ext" / rc / "guardcell__inv_1.spice", ext / rc)
    assert chains.run(ext_dir=ext, chains_file=one_chain_file(tmp)) == 2
    for cn in DATA["bench"]["corners"]:
        r = json.loads((chains.REPORTS / f"inv_nand2_inv_{cn}.json").read_text())
        rc = SPEC["corners"][cn]["rc"]
        assert r["status"] == "missing"
        assert f"no extracted netlist {ext / rc / 'guardcell__nand2_1.spice'}" in r["detail"]


def test_nokit(monkeypatch, private_reports):
    monkeypatch.setenv("PDK_ROOT", str(private_reports))
    with pytest.raises(chains.ChainError, match="nokit"):
        chains.run(chains_file=one_chain_file(private_reports))


def test_slower_netlist_fails_the_gate(private_reports):
    """Must-fail end to end: 20 fF more inside nand2_1's extracted netlist on Y (its stage several times slower, the
    Liberty unchanged) puts ngspice past STA by more than the tolerance; the report fails at every corner."""
    tmp = private_reports
    ext = tmp / "ext"
    for rc in {SPEC["corners"][cn]["rc"] for cn in DATA["bench"]["corners"]}:
        (ext / rc).mkdir(parents=True)
        for s in ("inv_1", "nand2_1"):
            text = (BUILD / "ext" / rc / f"guardcell__{s}.spice").read_text()
            if s == "nand2_1":
                text = text.replace("\n.ends", "\nCdamage Y VGND 20f\n.ends", 1)
                assert "Cdamage" in text
            (ext / rc / f"guardcell__{s}.spice").write_text(text)
    assert chains.run(ext_dir=ext, chains_file=one_chain_file(tmp)) == 1
    for cn in DATA["bench"]["corners"]:
        r = json.loads((chains.REPORTS / f"inv_nand2_inv_{cn}.json").read_text())
        assert r["status"] == "measured" and r["pass"] is False and r["figure"]["worst_ratio"] < 1 - TOL, r["figure"]


# ---------------------------------------------------------------------------------------------------- worst-of
# Synthetic rows straight into the verdict (no STA, no ngspice): a chain of the data with several side states and
# outputs, and one row per edge it is timed on.
MANY = "cplxor2_cplxor2"
STEP = TOL * 1e-3            # "just past" / "just inside": this far beyond or short of the limit, in ratio


def rows_of(name, ratios=None):
    """One row per (state, input edge, output) of the chain, ngspice delays spread over 0.3 .. 1.2 ns, STA at the
    given ratio per row (default: spread inside the tolerance, none on its edge)."""
    keys = chains.expected_keys(chain(name))
    n = len(keys)
    if ratios is None:
        ratios = [1 + TOL * 0.5 * math.sin(k + 1) for k in range(n)]
    out = []
    for k, (st, edge, o) in enumerate(keys):
        spice = 0.3 + 0.9 * k / max(n - 1, 1)
        out.append({"state": json.loads(st), "input_edge": edge, "output": o, "output_edge": "rise",
                    "spice_ns": spice, "sta_ns": None if ratios[k] is None else spice * ratios[k]})
    return out


def with_ratios(ratios):
    return [{"state": {}, "input_edge": "rise", "output": f"y{k}", "output_edge": "rise", "spice_ns": 0.5,
             "sta_ns": None if r is None else 0.5 * r} for k, r in enumerate(ratios)]


@pytest.mark.parametrize("ratios, want", [
    ((1 + 0.8 * TOL, 1 - 1.5 * TOL), 1 - 1.5 * TOL),     # the worst is the lower ratio here ...
    ((1 + 1.5 * TOL, 1 - 0.8 * TOL), 1 + 1.5 * TOL),     # ... and the higher one here: farthest from 1 either way
    ((1 + 0.2 * TOL, 1 + 0.7 * TOL), 1 + 0.7 * TOL),
    ((1 - 0.2 * TOL, 1 - 0.7 * TOL), 1 - 0.7 * TOL),
])
def test_worst_row_both_orders(ratios, want):
    """judge_rows' worst row (flow/worst.py greatest of |ratio - 1|) on unequal rows given in both orders: a least
    taken for a greatest, or the ratio's max or min taken for its distance from 1, fails one of these."""
    for seq in (ratios, ratios[::-1]):
        ok, w = chains.judge_rows(with_ratios(seq), TOL)
        assert math.isclose(w["ratio"], want, rel_tol=1e-12), (seq, w)


def test_worst_row_without_a_ratio_first():
    """A row without a ratio (no OpenSTA path) is the worst whatever the others; its detail names what it lacks."""
    for seq in ([None, 1 + 5 * TOL], [1 + 5 * TOL, None]):
        ok, w = chains.judge_rows(with_ratios(seq), TOL)
        assert not ok and w["ratio"] is None and w["detail"] == "no OpenSTA figure", w


def test_no_rows_no_worst():
    with pytest.raises(chains.ChainError, match="no values"):
        chains.judge_rows([], TOL)


@pytest.mark.parametrize("table", [[0.2, 0.03, 1.6], [1.6, 0.03, 0.2], [0.03, 0.2], [0.2, 0.03]])
def test_driver_transition_is_the_least_index(table):
    """"table_min": the least of the spec's input_transition_ns, whatever its order (flow/worst.py least)."""
    sp = {"liberty": {"tables": {"input_transition_ns": table}}}
    assert chains.driver_transition(sp, {"bench": {"driver_input_transition": "table_min"}}) == 0.03


def test_driver_transition_without_a_table_stops():
    for tables in ({"input_transition_ns": []}, {}):
        with pytest.raises(chains.ChainError, match="input_transition_ns"):
            chains.driver_transition({"liberty": {"tables": tables}},
                                     {"bench": {"driver_input_transition": "table_min"}})


# ---------------------------------------------------------------------------------------------------- one of many
# The verdict has one term, relative: |STA/ngspice - 1| <= tolerance_rel (no absolute floor). One row of many just
# past it on each side fails the chain and is its worst row; the same row just inside passes (the control).
PLANT = [(1 + TOL + STEP, False, "STA slow, just past"), (1 - TOL - STEP, False, "STA fast, just past"),
         (1 + TOL - STEP, True, "STA slow, just inside"), (1 - TOL + STEP, True, "STA fast, just inside")]


@pytest.mark.parametrize("ratio, ok, what", PLANT, ids=[p[2] for p in PLANT])
@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_one_edge_of_many(ratio, ok, what, where):
    base = rows_of(MANY)
    assert len(base) >= 8 and chains.judge_rows([dict(r) for r in base], TOL)[0], "the unplanted rows pass"
    k = {"first": 0, "middle": len(base) // 2, "last": len(base) - 1}[where]
    rows = rows_of(MANY)
    rows[k]["sta_ns"] = rows[k]["spice_ns"] * ratio
    got, w = chains.judge_rows(rows, TOL)
    assert got is ok, (what, where)
    assert [r["pass"] for r in rows] == [ok if j == k else True for j in range(len(rows))]
    if not ok:
        assert w is rows[k], (what, w)


@pytest.mark.parametrize("ratio, ok, what", PLANT, ids=[p[2] for p in PLANT])
def test_one_corner_of_many(ratio, ok, what):
    """Reports of every chain at every corner of the data, all passing but one edge of one chain at one corner:
    summary fails naming that chain, corner and edge alone (just past), or passes (just inside)."""
    corners = DATA["bench"]["corners"]
    victim = (MANY, corners[len(corners) // 2])
    reports = []
    for name, cn in PAIRS:
        rows = rows_of(name)
        if (name, cn) == victim:
            rows[-1]["sta_ns"] = rows[-1]["spice_ns"] * ratio
        reports.append({"chain": name, "corner": cn, "status": "measured", "rows": rows})
    got, problems = chains.summary(reports, PAIRS, TOL, KEYS)
    assert got is ok, (what, problems)
    if not ok:
        r = reports[PAIRS.index(victim)]["rows"][-1]
        assert len(problems) == 1 and problems[0].startswith(f"chain {victim[0]} at {victim[1]}: "), problems
        assert f"input {r['input_edge']} -> {r['output']}" in problems[0], problems


# ---------------------------------------------------------------------------------------------------- fail closed
def all_pass_reports():
    return [{"chain": n, "corner": c, "status": "measured", "rows": rows_of(n)} for n, c in PAIRS]


KEYS = {c["name"]: chains.expected_keys(c) for c in DATA["chain"]}


def test_summary_control():
    assert chains.summary(all_pass_reports(), PAIRS, TOL, KEYS) == (True, [])


@pytest.mark.parametrize("damage, named", [
    ("drop", "no report"),
    ("twice", "2 reports"),
    ("missing", "missing: no cell"),
    ("error", "error: could not run"),
    ("no rows", "no edge in the report"),
    ("garbled rows", "unreadable rows"),
    ("edge lost", "missing"),
    ("edge twice", "1 twice"),
    ("no spice", "no ngspice figure"),
])
def test_summary_fails_closed(damage, named):
    """A corner without its report, a report twice, not measured, without rows, with rows that cannot be read or an
    edge that could not be simulated: the gate fails naming the chain and corner."""
    reports = all_pass_reports()
    name, cn = PAIRS[-1]
    k = len(reports) - 1
    if damage == "drop":
        del reports[k]
    elif damage == "twice":
        reports.append(dict(reports[k]))
    elif damage in ("missing", "error"):
        reports[k] = {"chain": name, "corner": cn, "status": damage, "pass": False,
                      "detail": "no cell guardcell__x in the Liberty" if damage == "missing" else "could not run: x"}
    elif damage == "no rows":
        reports[k]["rows"] = []
    elif damage == "garbled rows":
        del reports[k]["rows"][0]["input_edge"]
    elif damage == "edge lost":
        del reports[k]["rows"][1]
    elif damage == "edge twice":
        reports[k]["rows"].append(dict(reports[k]["rows"][0]))
    elif damage == "no spice":
        reports[k]["rows"][0]["spice_ns"] = None
    ok, problems = chains.summary(reports, PAIRS, TOL, KEYS)
    assert not ok and any(p.startswith(f"chain {name} at {cn}: ") and named in p for p in problems), problems


def sta_rows_of(name):
    """OpenSTA's figures as chains_sta.tcl writes them, for every edge of the chain."""
    out = []
    for st, edge, o in chains.expected_keys(chain(name)):
        out.append({"state": json.loads(st), "input_edge": edge, "output": o, "path": True, "output_edge": "rise",
                    "arrival_ns": 0.5, "load_pin": "u1/A", "load_pin_arrival_ns": 0.05, "load_pin_slew_ns": 0.04,
                    "output_slew_ns": 0.2, "pins": ["a", "u1/A", "u1/Y", o]})
    return out


def spice_rows_of(name):
    return [{"state": r["state"], "input_edge": r["input_edge"], "output": r["output"], "output_edge": "rise",
             "path_ns": 0.5, "driver_ns": 0.05, "from_input_ns": 0.45, "output_slew_ns": 0.2, "output_crossings": 1}
            for r in sta_rows_of(name)]


def write_figures(tmp_path, rows, text=None):
    p = tmp_path / "sta.json"
    p.write_text(text if text is not None else json.dumps({"liberty": "x.lib", "rows": rows}))
    return p


def test_sta_figures_control(tmp_path):
    rows = chains.read_sta_figures(write_figures(tmp_path, sta_rows_of(MANY)), chain(MANY))
    merged = chains.merge(chain(MANY), "c", rows, spice_rows_of(MANY))
    assert len(merged) == len(chains.expected_keys(chain(MANY)))
    assert chains.judge_rows(merged, TOL)[0]


@pytest.mark.parametrize("damage, named", [
    ("no file", "no such file"),
    ("not json", "unreadable"),
    ("no rows key", "unreadable"),
    ("row dropped", "no row for"),
    ("row twice", "repeated"),
    ("unknown row", "no edge of the chain"),
    ("no path key", "no 'path'"),
    ("no arrival", "'arrival_ns' is missing"),
    ("arrival not a number", "'arrival_ns' is missing or not a float"),
    ("no pins", "'pins' is missing"),
])
def test_sta_figures_fail_closed(damage, named, tmp_path):
    """OpenSTA's figures missing, unreadable, without one edge's row or with a row's figure missing or garbled:
    the step stops naming the file and what is missing (never a row judged on a default)."""
    rows = sta_rows_of(MANY)
    text = None
    if damage == "not json":
        text = json.dumps({"rows": rows})[:-40]
    elif damage == "no rows key":
        text = json.dumps({"liberty": "x.lib"})
    elif damage == "row dropped":
        del rows[5]
    elif damage == "row twice":
        rows.append(dict(rows[0]))
    elif damage == "unknown row":
        rows[3]["output"] = "zz"
    elif damage == "no path key":
        del rows[2]["path"]
    elif damage == "no arrival":
        del rows[4]["arrival_ns"]
    elif damage == "arrival not a number":
        rows[4]["arrival_ns"] = "INF"
    elif damage == "no pins":
        del rows[1]["pins"]
    p = write_figures(tmp_path, rows, text)
    if damage == "no file":
        p.unlink()
    with pytest.raises(chains.ChainError, match=rf"OpenSTA figures .*sta.json of chain {MANY}: .*{re.escape(named)}"):
        chains.read_sta_figures(p, chain(MANY))


@pytest.mark.parametrize("side", ["sta path false", "sta row lost", "spice row lost"])
def test_merge_edge_missing_on_one_side_fails(side):
    """An edge OpenSTA found no path for, or one either side did not give: that row fails, its detail names the
    side, and it is the chain's worst row; the others pass."""
    ch = chain(MANY)
    sta, spice = sta_rows_of(MANY), spice_rows_of(MANY)
    k = 6
    if side == "sta path false":
        sta[k] = {key: sta[k][key] for key in ("state", "input_edge", "output")} | {"path": False}
    elif side == "sta row lost":
        del sta[k]
    else:
        del spice[k]
    rows = chains.merge(ch, "c", sta, spice)
    assert len(rows) == len(chains.expected_keys(ch))
    ok, w = chains.judge_rows(rows, TOL)
    assert not ok and w is rows[k] and w["ratio"] is None
    assert [r["pass"] for r in rows].count(False) == 1
    assert ("ngspice" if side == "spice row lost" else "OpenSTA") in w["detail"], w["detail"]


def write_wave(path, head, rows):
    path.write_text(" ".join(head) + "\n" + "\n".join(" ".join(str(x) for x in r) for r in rows) + "\n")
    return path


@pytest.mark.parametrize("damage, named", [
    ("no file", "no waveform"),
    ("empty", "empty"),
    ("garbled line", "line 3 is not 2 numbers"),
    ("short line", "line 4 is not 2 numbers"),
    ("nan", "line 2 is not 2 numbers"),
    ("short transient", "did not reach 2.0 ns"),
    ("no time", "did not reach"),
])
def test_waveform_fails_closed(damage, named, tmp_path):
    """ngspice's table missing, empty, with a line that is not one number per vector, or stopping before the end:
    the step stops naming the file (never a delay read from part of a waveform)."""
    head = ["time", "v(y)"]
    rows = [[k * 1e-10, 0.0] for k in range(21)]
    if damage == "garbled line":
        rows[1][1] = "1.2.3"
    elif damage == "short line":
        rows[2] = [rows[2][0]]
    elif damage == "nan":
        rows[0][1] = "nan"
    elif damage == "short transient":
        rows = rows[:10]
    elif damage == "no time":
        head = ["t", "v(y)"]
    p = write_wave(tmp_path / "wave.txt", head, rows)
    if damage == "no file":
        p.unlink()
    elif damage == "empty":
        p.write_text("\n")
    assert chains.read_wave(write_wave(tmp_path / "ok.txt", ["time", "v(y)"], [[k * 1e-10, 0.0] for k in range(21)]),
                            2.0)["v(y)"] == [0.0] * 21
    with pytest.raises(chains.ChainError, match=re.escape(named)):
        chains.read_wave(p, 2.0)


def synthetic_wave(ch, corner, k, times, stuck=None, drop=None):
    """A waveform table as the deck writes it for state k: every net a linear ramp between its rails after each
    input edge (drv0 first, then the chain input, then the outputs later), sampled every 5 ps; the output named by
    stuck never moves, the vector named by drop is not there."""
    vdd = SPEC["corners"][corner]["vdd_v"]
    t1, t2, tend = times
    lo, hi = ch["_levels"][k]
    nets = {"v(drv0)": (0, 1, 0.01), f"v({chains.node(ch['input'])})": (0, 1, 0.02)}
    for o in ch["loads"]:
        nets[f"v({chains.node(o)})"] = (lo[o], lo[o] if o == stuck else hi[o], 0.2)
    ramp = 0.05
    step = 0.005
    t = [j * step for j in range(int(round(tend / step)) + 1)]

    def wave(a, b, d):
        out = []
        for x in t:
            if x < t1 + d:
                f = 0.0
            elif x < t1 + d + ramp:
                f = (x - t1 - d) / ramp
            elif x < t2 + d:
                f = 1.0
            elif x < t2 + d + ramp:
                f = 1 - (x - t2 - d) / ramp
            else:
                f = 0.0
            out.append(vdd * (a + (b - a) * f))
        return out

    cols = {"time": [x * 1e-9 for x in t]}
    for name, (a, b, d) in nets.items():
        cols[name] = wave(a, b, d)
    if drop:
        del cols[drop]
    return cols


@pytest.mark.parametrize("damage", [None, "output stuck", "output vector lost", "input vector lost", "no drv0"])
def test_spice_edge_not_measured_stops(damage):
    """An output that does not move, or a vector the deck writes that is not in the waveform: the step stops naming
    the chain, the corner and the net (never an edge left out of the judging); the undamaged waveform gives every
    edge of the state (the control)."""
    ch = chain(MANY)
    cn = DATA["bench"]["corners"][0]
    w = DATA["bench"]["window_ns"]
    times = (0.2, 0.2 + w, 0.2 + 2 * w)
    out = list(ch["loads"])[-1]
    cols = synthetic_wave(ch, cn, 1, times, stuck=out if damage == "output stuck" else None,
                          drop={"output vector lost": f"v({chains.node(out)})",
                                "input vector lost": f"v({chains.node(ch['input'])})",
                                "no drv0": "v(drv0)"}.get(damage))
    if damage is None:
        rows = chains.spice_edges(ch, cn, 1, cols, times, SPEC)
        assert len(rows) == 2 * len(ch["loads"]) and all(math.isclose(r["path_ns"], 0.19, rel_tol=1e-6) for r in rows)
        return
    named = {"output stuck": f"net {out} ", "output vector lost": f"no vector v({chains.node(out)})",
             "input vector lost": f"no vector v({chains.node(ch['input'])})", "no drv0": "no vector v(drv0)"}[damage]
    with pytest.raises(chains.ChainError, match=rf"chain {MANY} at {cn}.*{re.escape(named)}"):
        chains.spice_edges(ch, cn, 1, cols, times, SPEC)


def test_a_crash_is_no_gate_result(monkeypatch, capsys):
    """An exception the step did not expect exits 2 (could not run), never 1 (the Makefile's "judged, failed")."""
    def boom(*a, **k):
        raise KeyError("arrival_ns")
    monkeypatch.setattr(chains, "run", boom)
    assert chains.main(["run"]) == 2
    assert "crashed: KeyError" in capsys.readouterr().err


def test_unmet_refuses_a_run_that_could_not_measure():
    r = {"chain": MANY, "corner": "c", "status": "error", "pass": False, "detail": "could not run: x", "what": "w"}
    with pytest.raises(chains.ChainError, match="no row for tests/unmet.toml"):
        chains.unmet_rows([r], TOL, "2026-01-01")


@pytest.mark.parametrize("cx", [[0.1, 0.4, 0.25], [(0.1, "rise"), (0.4, "fall"), (0.25, "rise")]])
def test_first_and_last_crossing_both_orders(cx):
    """Where a path starts (the twin's first crossing) and where an output has settled (its last crossing): the
    least and the greatest time (flow/worst.py), whatever the order the crossings come in; none stops the step."""
    for seq in (cx, cx[::-1]):
        first, last = chains.first_crossing(seq), chains.last_crossing(seq)
        assert (first if isinstance(first, float) else first[0]) == 0.1
        assert (last if isinstance(last, float) else last[0]) == 0.4
    with pytest.raises(ValueError, match="no values"):
        chains.last_crossing([])


def test_one_chain_not_measured_the_others_reported(private_reports, monkeypatch):
    """run() with OpenSTA and ngspice stood in by synthetic figures (no tool runs): one chain's OpenSTA figures
    garbled. That chain is reported "error" naming the file, the other is measured and passes, and the step exits 2
    (could not run), never 0 or 1."""
    tmp = private_reports
    parts = (CASES / "chains.toml").read_text().split("\n[[chain]]\n")
    keep = [b for b in parts[1:] if b.startswith(('name = "inv_nand2_inv"', 'name = "nand2_nand2"'))]
    assert len(keep) == 2
    two = tmp / "two.toml"
    two.write_text(parts[0] + "".join("\n[[chain]]\n" + b for b in keep))
    cn = DATA["bench"]["corners"][0]
    w = DATA["bench"]["window_ns"]
    times = (0.2, 0.2 + w, 0.2 + 2 * w)

    def fake_sta(ch, corner, lib, run, sp, drv, tr):
        rows = []
        for st, edge, o in chains.expected_keys(ch):
            k = ch["states"].index(json.loads(st))
            oe = ch["_edges"][k][o] if edge == "rise" else {"rise": "fall", "fall": "rise"}[ch["_edges"][k][o]]
            rows.append({"state": json.loads(st), "input_edge": edge, "output": o, "path": True, "output_edge": oe,
                         "arrival_ns": 0.19, "load_pin": "u1/A", "load_pin_arrival_ns": 0.01,
                         "load_pin_slew_ns": 0.04, "output_slew_ns": 0.04, "pins": [ch["input"], "u1/A", o]})
        text = json.dumps({"rows": rows})
        (run / "sta.json").write_text(text[:-20] if ch["name"] == "nand2_nand2" else text)
        return chains.read_sta_figures(run / "sta.json", ch)

    monkeypatch.setattr(chains, "models", lambda run, proc: tmp / "models.spice")
    monkeypatch.setattr(chains, "run_sta", fake_sta)
    monkeypatch.setattr(chains, "run_spice", lambda ch, corner, k, *a: (synthetic_wave(ch, corner, k, times), times))
    assert chains.run(corners=[cn], chains_file=two) == 2
    bad = json.loads((chains.REPORTS / f"nand2_nand2_{cn}.json").read_text())
    good = json.loads((chains.REPORTS / f"inv_nand2_inv_{cn}.json").read_text())
    assert bad["status"] == "error" and bad["pass"] is False, bad
    assert "OpenSTA figures" in bad["detail"] and "sta.json of chain nand2_nand2: unreadable" in bad["detail"]
    assert good["status"] == "measured" and good["pass"] is True, good["figure"]
