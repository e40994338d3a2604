"""Gates that must fail: damaged copies of the committed tt Liberty (tests/cases/liberty_damage.toml) against the
regeneration check, the independent bench and the spec check; and the numeric-gate edges
(tests/cases/liberty_edges.toml): just past the limit on either side fails, just inside passes. Every case calls
the same comparison functions as the real gates (tests/bench/checks.py)."""
import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import damage as D  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402
from conftest import unmet_rows  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SPEC = session.spec()
TOL = SPEC["tolerances"]
CORNER = session.timing_corner()
LIBFILE = session.lib_name(CORNER)
with open(CASES / "liberty_damage.toml", "rb") as f:
    DAMAGE = tomllib.load(f)["case"]
with open(CASES / "liberty_edges.toml", "rb") as f:
    EDGES = tomllib.load(f)["edge"]


def damage(case, workdir):
    if case["cell"] not in session.cell_intents():
        raise KeyError(f"{case['id']}: no cell folder for {case['cell']}")
    if L.read(session.LIB_DIR / LIBFILE).group("cell", case["cell"]) is None:
        pytest.fail(f"{case['id']}: {case['cell']} is not in lib/{LIBFILE} (not characterised yet)")
    # the bench runs of a damage made by simulation: this test's own folder, not the build's build/run/bench/
    return D.damage(case, session.LIB_DIR / LIBFILE, SPEC["characterisation"]["leakage_gmin"], workdir)


def run_gate(gate, path, cell=None):
    if gate == "regen":
        regen = session.REGEN_DIR / LIBFILE
        assert regen.is_file(), f"no regenerated build/lib/{LIBFILE}: run `make char` first"
        if cell is not None:
            # the cell's own group: a CI stage regenerates its own cells only (flow/stages.py)
            return checks.regen_check(L.cell(L.read(path), cell), L.cell(L.read(regen), cell),
                                      TOL["liberty_regen_rel"], TOL["liberty_regen_abs_ns"])
        return checks.regen_check(path, regen, TOL["liberty_regen_rel"], TOL["liberty_regen_abs_ns"])
    if gate == "resim":
        return checks.resim_check(path, session.results(CORNER, True), TOL["resim_rel"], TOL["resim_abs_ns"])
    if gate == "spec":
        return checks.spec_check(path, SPEC, CORNER, session.cell_intents())
    raise ValueError(gate)


def test_undamaged_copy_passes(tmp_path):
    """The writer round-trip itself changes nothing the gates see."""
    p = tmp_path / LIBFILE
    p.write_text(L.write(L.read(session.LIB_DIR / LIBFILE)))
    for gate in ("regen", "resim", "spec"):
        assert run_gate(gate, p) == [], gate


@pytest.mark.parametrize("case", DAMAGE, ids=[c["id"] for c in DAMAGE])
def test_damaged_liberty_fails(case, tmp_path):
    """Each gate of must_fail catches the damage; a gate listed in tests/unmet.toml as missing this case
    (damage.<id>.<gate>) must still miss it (the row goes once it is caught)."""
    p = tmp_path / LIBFILE
    p.write_text(L.write(damage(case, tmp_path / "bench")))
    listed = unmet_rows()
    for gate in case["must_fail"]:
        fails = run_gate(gate, p)
        if f"damage.{case['id']}.{gate}" in listed:
            assert not fails, f"{case['id']} is now caught by the {gate} gate: remove its row from tests/unmet.toml"
        else:
            assert fails, f"{case['id']} ({case['what']}) passed the {gate} gate"


def edge_ids():
    return [f"{e['gate']}-{e['cell']}-{e['related']}-{e['table']}-{e['point']}" for e in EDGES]


@pytest.mark.parametrize("edge", EDGES, ids=edge_ids())
def test_numeric_gate_edges(edge, tmp_path):
    lib0 = L.read(session.LIB_DIR / LIBFILE)
    t0 = L.timing(L.cell(lib0, edge["cell"]).group("pin", "Y"), edge["related"]).group(edge["table"])
    rows = t0.table()
    pts = [(i, j) for i in range(len(rows)) for j in range(len(rows[0]))]
    # reference at each point
    if edge["gate"] == "regen":
        rel, abs_ = TOL["liberty_regen_rel"], TOL["liberty_regen_abs_ns"]
        regen = L.read(session.REGEN_DIR / LIBFILE)
        ref_rows = L.timing(L.cell(regen, edge["cell"]).group("pin", "Y"), edge["related"]).group(edge["table"]).table()
        ref = {p: ref_rows[p[0]][p[1]] for p in pts}
    else:
        rel, abs_ = TOL["resim_rel"], TOL["resim_abs_ns"]
        res = session.results(CORNER, True)[edge["cell"]]
        ref = {p: m[edge["table"]] for p, m in res["arcs"][(edge["related"], "Y")].items()}
    pick = max if edge["point"] == "largest" else min
    pt = pick(ref, key=lambda p: abs(ref[p]))  # among the points the gate checks
    r = ref[pt]
    tol = checks.tolerance(r, rel, abs_)
    dominant = "rel" if rel * abs(r) > abs_ else "abs"
    assert dominant == edge["dominant"], f"point {pt} value {r}: the {dominant} bound dominates, not {edge['dominant']}"
    for side in (+1, -1):
        for k, must_pass in ((1.01, False), (0.99, True)):
            lib = L.read(session.LIB_DIR / LIBFILE)
            t = L.timing(L.cell(lib, edge["cell"]).group("pin", "Y"), edge["related"]).group(edge["table"])
            rr = t.table()
            rr[pt[0]][pt[1]] = r + side * tol * k
            t.set_table(rr)
            p = tmp_path / f"{side}_{k}.lib"
            p.write_text(L.write(lib))
            fails = run_gate(edge["gate"], p, edge["cell"])
            if must_pass:
                assert not fails, f"{edge['gate']} {pt} ref {r} value {rr[pt[0]][pt[1]]} (k={k}, side={side}) failed: {fails}"
            else:
                assert any(f"[{pt[0]}][{pt[1]}]" in f or f"values[{pt[0] * len(rr[0]) + pt[1]}]" in f for f in fails), \
                    f"{edge['gate']} {pt} ref {r} value {rr[pt[0]][pt[1]]} (k={k}, side={side}) passed: {fails}"
