"""Chains of extracted cells (the pass-input Liberty proved in a path): OpenSTA on the Liberty against ngspice on the
extracted netlists, per edge, within tolerance_rel (flow/chains.py, `make chains`). Every chain of
tests/cases/chains.toml has a report at each corner; one past the limit, or not timed because a cell has no Liberty
cell or extracted netlist yet, has its row in tests/unmet.toml (never a silent pass) and no row outlives its miss; the
gate fails just past its limit on each side; OpenSTA takes an XOR's sense from the held side input."""
import json
import math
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


@pytest.mark.parametrize("factor, ok", [(1.11, False), (0.89, False), (1.09, True), (0.91, True)])
def test_scaled_sta_figures(factor, ok):
    """Must-fail on the measured reports: every edge's STA figure replaced by ngspice x 1.11 or x 0.89 fails the
    report's judging, x 1.09 or x 0.91 passes."""
    reps = measured()
    assert reps, f"no measured report under {chains.REPORTS.relative_to(ROOT)}: run `make chains`"
    assert TOL == 0.10, "the factors are set for chains.toml's tolerance_rel of 10 %"
    for r in reps:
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
