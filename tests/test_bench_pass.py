"""The pass-input bench (tests/bench/passin.py) on its own, independent of any characterised Liberty: pass inputs
found from schematics; the arc structure of a multi-output, non-unate cell (checks.arc_structure) on the fixture
tests/cases/liberty_pass_fixture.lib (written as source, not characterised); and one bench run of cplxor2_1's
schematic at the fixture's conditions (the bench's fixed points session.SPOT_POINTS, the capacitance point and
the damage cases' points; the build's bench jobs never run the fixture or the schematic, so this test simulates
them itself): the fixture filled with the bench's own figures passes the resim gate, every cplxor2_1 case of
tests/cases/liberty_damage.toml applied to it fails that gate, and an entry just past the tolerance on either side
fails while one just inside passes. The same damage cases run against the committed Liberty in
tests/test_liberty_cases.py."""
import pathlib
import statistics
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import bench  # noqa: E402
import checks  # noqa: E402
import damage as D  # noqa: E402
import liberty as L  # noqa: E402
import passin  # noqa: E402
import session  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
FIXTURE = CASES / "liberty_pass_fixture.lib"
SPEC = session.spec()
TOL = SPEC["tolerances"]
GMIN = SPEC["characterisation"]["leakage_gmin"]
NAME, SHORT = "guardcell__cplxor2_1", "cplxor2_1"
with open(CASES / "liberty_damage.toml", "rb") as f:
    CPL_CASES = [c for c in tomllib.load(f)["case"] if c["cell"] == NAME]
RUN = session.ROOT / "build" / "run" / "bench" / "pass_fixture"


# ------------------------------------------------------------------------------------------------ pass inputs
def test_pass_inputs_of_a_case_netlist():
    """X and M cards, continuation lines: the mux's data inputs are pass inputs, its select is not."""
    assert passin.pass_inputs(CASES / "pass_tmux.spice", "pass_tmux", ["A0", "A1", "S"]) == ["A0", "A1"]


def test_pass_inputs_of_the_schematics():
    got = {short: passin.cell_pass_inputs(name, short) for short, name in session.logic_cells()}
    assert got[SHORT] == ["A", "B"]
    # the static cells (gates only at their inputs) keep the characterisation and bench they had
    for short in ("inv_1", "nand2_1", "nor2_1", "aoi21_1"):
        assert got[short] == [], short


def test_pass_inputs_unknown_subckt():
    with pytest.raises(bench.BenchError, match="no .subckt nosuch"):
        passin.pass_inputs(CASES / "pass_tmux.spice", "nosuch", ["A0"])


# ------------------------------------------------------------------------------------------------ structure
def outputs(lib):
    cg = L.cell(lib, NAME)
    return cg, [p for p in cg.groups("pin") if p.attr("direction") == "output"]


def test_fixture_arc_structure():
    cg, outs = outputs(L.read(FIXTURE))
    assert [o.name() for o in outs] == ["X", "Y"]
    for o in outs:
        assert checks.arc_structure(o, ["A", "B"], o.name()) == []
        assert len(o.groups("timing")) == 4 and len(o.groups("internal_power")) == 4


@pytest.mark.parametrize("what", ["no_when", "sense", "no_sdf_cond", "same_state_twice", "missing_pin"])
def test_arc_structure_damage(what):
    """Each way of getting a non-unate output's groups wrong fails the structure check."""
    lib = L.read(FIXTURE)
    cg, outs = outputs(lib)
    x = outs[0]
    tg = L.timing(x, "A", "!B")
    if what == "no_when":
        tg.items = [it for it in tg.items if not (it[0] == "attr" and it[1] == "when")]
    elif what == "sense":
        tg.set_attr("timing_sense", "negative_unate")
    elif what == "no_sdf_cond":
        tg.items = [it for it in tg.items if not (it[0] == "attr" and it[1] == "sdf_cond")]
    elif what == "same_state_twice":
        L.timing(x, "A", "B").set_attr("when", "!B")
    elif what == "missing_pin":
        x.items = [it for it in x.items if not (it[0] == "group" and it[1].attr("related_pin") == "B")]
    assert checks.arc_structure(x, ["A", "B"], "X")


def test_unate_cells_keep_one_group_per_pin():
    """The committed Liberty's static cells: one group without `when` per input, as before (a sequential cell, an
    `ff` group, has its own structure: tests/test_liberty_spec.py)."""
    lib = L.read(session.LIB_DIR / session.lib_name(session.timing_corner()))
    for cg in lib.groups("cell"):
        if cg.groups("ff"):
            continue
        for o in [p for p in cg.groups("pin") if p.attr("direction") == "output"]:
            ins = [p.name() for p in cg.groups("pin") if p.attr("direction") == "input"]
            assert checks.arc_structure(o, ins, f"{cg.name()}.{o.name()}") == []


# ------------------------------------------------------------------------------------------------ bench run
def case_points():
    pts = set(session.SPOT_POINTS)
    pts |= {tuple(c["point"]) for c in CPL_CASES if "point" in c}
    return sorted(pts)


def fill(lib_path, r):
    """The fixture with the bench's figures written at every simulated point, capacitance and leakage state."""
    lib = L.read(lib_path)
    cg = L.cell(lib, NAME)
    for key, pts in r["arcs"].items():
        og = cg.group("pin", key[1])
        w = key[2] if len(key) > 2 else None
        for kind, g in ([(k, L.timing(og, key[0], w)) for k in checks.TIME_TABLES]
                        + [(k, L.internal_power(og, key[0], w)) for k in checks.POWER_TABLES]):
            rows = g.group(kind).table()
            for (i, j), m in pts.items():
                rows[i][j] = m[kind]
            g.group(kind).set_table(rows)
    for pin, caps in r["caps"].items():
        (cr, cf), = caps.values()
        pg = cg.group("pin", pin)
        for k, v in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", 0.5 * (cr + cf))):
            pg.set_attr(k, L.fmt(v))
    for lg in cg.groups("leakage_power"):
        st, = [s for s in r["leak"] if L.eval_bool(lg.attr("when"), dict(zip(r["inputs"], s)))]
        lg.set_attr("value", L.fmt(r["leak"][st]))
    cg.set_attr("cell_leakage_power", L.fmt(statistics.fmean(r["leak"].values())))
    return lib


@pytest.fixture(scope="module")
def filled(tmp_path_factory):
    r = bench.resim_cell(str(FIXTURE), NAME, SHORT, case_points(), RUN, GMIN, netlist_kind="schematic")
    p = tmp_path_factory.mktemp("pass") / FIXTURE.name
    text = FIXTURE.read_text()
    # the header comment (the method the bench reads, e.g. the hold time W) kept: the writer drops comments
    p.write_text(text[:text.index("library (")] + L.write(fill(FIXTURE, r)) + "\n")
    return p, r


def test_bench_figures(filled):
    p, r = filled
    assert r["netlist"] == "schematic" and r["pass_inputs"] == ["A", "B"] and r["driver"] == "guardcell__inv_1"
    assert sorted(r["arcs"]) == sorted((a, o, w) for o in "XY" for a, w in
                                       (("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")))
    idx1, idx2 = r["index"]
    for key, pts in r["arcs"].items():
        for (i, j), m in pts.items():
            # the pin transition at the middle load is index_1, or the driver's floor above it
            if j == len(idx2) // 2:
                for e in ("rise", "fall"):
                    tr, fl = m[f"pin_{e}_transition"], r["floors"][key[0]][0 if e == "rise" else 1]
                    assert abs(tr - idx1[i]) <= passin.SEARCH_REL * idx1[i] or idx1[i] < tr <= fl * 1.001, (key, i, e)
    # measured with every output at its max_capacitance (the fixture's 0.1 pF): the pin passes that output charge
    for pin in "AB":
        assert r["cap_at"][pin] == (len(idx1) // 2, passin.MAXCAP)
        (cr, cf), = r["caps"][pin].values()
        assert min(cr, cf) > idx2[-1]
    assert len(r["leak"]) == 4


def test_filled_fixture_passes(filled):
    p, r = filled
    assert checks.resim_check(p, {NAME: r}, TOL["resim_rel"], TOL["resim_abs_ns"]) == []


@pytest.mark.parametrize("case", [c for c in CPL_CASES if "resim" in c["must_fail"]], ids=lambda c: c["id"])
def test_damage_fails_on_fixture(case, filled, tmp_path):
    p, r = filled
    lib = D.damage(case, p, GMIN, RUN, netlist_kind="schematic")
    q = tmp_path / p.name
    q.write_text(L.write(lib))
    assert checks.resim_check(q, {NAME: r}, TOL["resim_rel"], TOL["resim_abs_ns"]), case["what"]


@pytest.mark.parametrize("key,table,point,dominant", [(("B", "Y", "!A"), "cell_fall", "largest", "rel"),
                                                        (("A", "X", "!B"), "cell_rise", "smallest", "abs")])
def test_resim_edges_on_fixture(filled, tmp_path, key, table, point, dominant):
    """A table entry of a `when` arc at the bench's figure +- 1.01 tolerance fails, +- 0.99 passes, where the
    relative and where the absolute bound is the larger."""
    p, r = filled
    pts = r["arcs"][key]
    pt = (max if point == "largest" else min)(pts, key=lambda q: abs(pts[q][table]))
    ref = pts[pt][table]
    tol = checks.tolerance(ref, TOL["resim_rel"], TOL["resim_abs_ns"])
    assert (TOL["resim_rel"] * abs(ref) > TOL["resim_abs_ns"]) == (dominant == "rel"), (pt, ref)
    for side in (+1, -1):
        for k, must_pass in ((1.01, False), (0.99, True)):
            lib = L.read(p)
            t = L.timing(L.cell(lib, NAME).group("pin", key[1]), key[0], key[2]).group(table)
            rows = t.table()
            rows[pt[0]][pt[1]] = ref + side * tol * k
            t.set_table(rows)
            q = tmp_path / f"{side}_{k}.lib"
            q.write_text(L.write(lib))
            fails = checks.resim_check(q, {NAME: r}, TOL["resim_rel"], TOL["resim_abs_ns"])
            assert (not fails) == must_pass, (pt, ref, side, k, fails)


def test_cap_edges_on_fixture(filled, tmp_path):
    """A pass input's rise_capacitance at the bench's figure * (1 +- 1.01 resim_rel) fails, 0.99 passes."""
    p, r = filled
    (cr, _), = r["caps"]["B"].values()
    for side in (+1, -1):
        for k, must_pass in ((1.01, False), (0.99, True)):
            lib = L.read(p)
            L.cell(lib, NAME).group("pin", "B").set_attr("rise_capacitance", L.fmt(cr * (1 + side * TOL["resim_rel"] * k)))
            q = tmp_path / f"{side}_{k}.lib"
            q.write_text(L.write(lib))
            fails = checks.resim_check(q, {NAME: r}, TOL["resim_rel"], TOL["resim_abs_ns"])
            assert (not fails) == must_pass, (side, k, fails)


def test_window_mismatch_stops(tmp_path):
    """A Liberty stating another hold time W than the bench's stops the pass bench, naming the file."""
    q = tmp_path / FIXTURE.name
    q.write_text(FIXTURE.read_text().replace("+ 150 ns/pF", "+ 100 ns/pF"))
    with pytest.raises(bench.BenchError, match="150"):
        passin.PassBench(str(q), NAME, SHORT, tmp_path, GMIN, "schematic")
