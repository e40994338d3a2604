"""Independent bench (tests/bench: its own SPICE decks, ngspice in batch mode, .meas) against the committed Liberty of
every corner the spec uses for timing, leakage or timing-hold, at the table's four corners and centre (session.SPOT_POINTS):
cell_rise, cell_fall, rise/fall_transition within resim_rel or resim_abs_ns, whichever is larger; internal power,
pin capacitance and leakage per `when` within resim_rel; timing_sense; every arc and side state. A cell with pass
inputs (cplxor2_1) is re-simulated by tests/bench/passin.py: inputs driven through the spec's driving cell, index_1
at the pin, one arc per timing group's `when`, energy through the pins, capacitance with every output at its
max_capacitance.
The build runs the bench, one make job per cell and corner (flow/bench.mk, tests/bench/resim.py), and writes
build/reports/resim/<cell>_<corner>.json; these tests read those reports and judge the committed Liberty with
checks.resim_check, never simulating again. A missing, unreadable or stale report fails, naming the file.
One command for a Liberty folder: python3 tests/bench/check.py --lib-dir DIR --cell cplxor2_1."""
import json
import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402
from conftest import unmet_rows  # noqa: E402

SPEC = session.spec()
TOL = SPEC["tolerances"]
CORNERS = session.liberty_corners()
LOGIC = session.logic_cells()
JOBS = [(short, corner) for short, _ in LOGIC for corner in CORNERS]
CASES = pathlib.Path(__file__).parent / "cases"


def lib_path(corner):
    return session.LIB_DIR / session.lib_name(corner)


def report(short, corner):
    """The job's report; a missing, unreadable or stale one fails the test with the file named."""
    try:
        return session.read_report(short, corner)
    except session.ReportError as e:
        pytest.fail(str(e))


def test_corners_from_spec():
    """The bench runs every Liberty corner: the spec's corners used for timing, leakage or timing-hold (the hold
    corner included), the corners whose Liberty gc-char wrote into build/lib and the build committed into lib/."""
    assert CORNERS and "timing-hold" in session.libcorners.LIBERTY_USES
    hold = sorted(k for k, v in SPEC["corners"].items() if "timing-hold" in v["use"])
    assert hold and set(hold) <= set(CORNERS), (hold, CORNERS)
    prefix = f"{SPEC['library']['name']}__"
    for d in (session.REGEN_DIR, session.LIB_DIR):
        written = sorted(p.name.removeprefix(prefix).removesuffix(".lib") for p in d.glob(f"{prefix}*.lib"))
        assert written == CORNERS, f"{d}: Liberty corners {written}, the rule's {CORNERS}"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_logic_cell_in_liberty(corner):
    names = {g.name() for g in L.read(lib_path(corner)).groups("cell")}
    missing = sorted(n for _, n in LOGIC if n not in names)
    assert not missing, f"logic cells not in lib/{session.lib_name(corner)}, so not re-simulated: {missing}"


@pytest.mark.parametrize("short,corner", JOBS, ids=[f"{s}-{c}" for s, c in JOBS])
def test_bench(short, corner):
    """Every entry within tolerance; a job that misses stands only as the row bench.<cell>.<corner> of
    tests/unmet.toml, and a listed job must still miss (its row goes when it passes)."""
    rep = report(short, corner)
    assert rep["results"] is not None, "; ".join(rep["fails"])
    fails = checks.resim_check(lib_path(corner), {rep["name"]: rep["results"]}, TOL["resim_rel"], TOL["resim_abs_ns"])
    # the job's own verdict is the same comparison: a report saying otherwise was not made by this check
    assert rep["pass"] == (not fails), (rep["pass"], fails[:5], rep["fails"][:5])
    uid = f"bench.{short}.{corner}"
    if uid in unmet_rows():
        assert fails, f"{uid} is listed in tests/unmet.toml but the bench passes: remove the row"
    else:
        assert not fails, "\n".join(fails[:30])


def test_no_bench_row_without_a_job():
    """Every bench.<cell>.<corner> row of tests/unmet.toml names a job of today's cells and Liberty corners."""
    seq_jobs = [(short, c) for short, _ in session.sequential_cells() for c in CORNERS]
    known = {f"bench.{s}.{c}" for s, c in JOBS + seq_jobs}
    stale = sorted(i for i in unmet_rows() if i.startswith("bench.") and i not in known)
    assert not stale, f"rows in tests/unmet.toml for no bench job: {stale}"


@pytest.mark.parametrize("short,corner", JOBS, ids=[f"{s}-{c}" for s, c in JOBS])
def test_bench_netlist(short, corner):
    """The bench simulated the extracted netlist of the corner's rc where the build has it, else the schematic."""
    rep = report(short, corner)
    ext = session.ROOT / "build" / "ext" / SPEC["corners"][corner]["rc"] / f"{rep['name']}.spice"
    assert rep["netlist"] == ("extracted" if ext.is_file() else "schematic")


@pytest.mark.parametrize("short,corner", JOBS, ids=[f"{s}-{c}" for s, c in JOBS])
def test_every_point_is_checked(short, corner, tmp_path):
    """Every entry type at every point of the fixed set is compared: an arc's cell_fall, fall_transition and
    fall_power halved at each point, each input's capacitance doubled and each leakage state's value doubled in
    one damaged copy, every one of them is named among the failures (the build's measurements, no simulation)."""
    rep = report(short, corner)
    r = rep["results"]
    lib = L.read(lib_path(corner))
    cg = L.cell(lib, rep["name"])
    key = next(iter(r["arcs"]))
    og = cg.group("pin", key[1])
    w = key[2] if len(key) > 2 else None
    want = []
    for kind, grp in (("cell_fall", L.timing(og, key[0], w)), ("fall_transition", L.timing(og, key[0], w)),
                      ("fall_power", L.internal_power(og, key[0], w))):
        rows = grp.group(kind).table()
        for i, j in session.SPOT_POINTS:
            rows[i][j] *= 0.5
            want.append(f" {kind}[{i}][{j}]:")
        grp.group(kind).set_table(rows)
    for pin in r["inputs"]:
        pg = cg.group("pin", pin)
        pg.set_attr("capacitance", L.fmt(2 * float(pg.attr("capacitance"))))
        want.append(f" pin {pin} capacitance:")
    for lg in cg.groups("leakage_power"):
        lg.set_attr("value", L.fmt(2 * float(lg.attr("value"))))
        want.append(f" leakage when {lg.attr('when')!r}:")
    p = tmp_path / lib_path(corner).name
    p.write_text(L.write(lib))
    fails = checks.resim_check(p, {rep["name"]: r}, TOL["resim_rel"], TOL["resim_abs_ns"])
    missed = [x for x in want if not any(x in f for f in fails)]
    assert not missed, f"damaged entries the check did not name: {missed}"


def test_report_round_trip():
    """The report's measurements decode to the bench's result and encode back to the same JSON."""
    for short, corner in JOBS:
        rep = report(short, corner)
        raw = json.loads(session.report_path(short, corner).read_text())["results"]
        assert json.loads(json.dumps(session.encode(rep["results"]))) == raw, (short, corner)


# ------------------------------------------------------------------------------------------------ bad reports
def good_report():
    short, corner = JOBS[0]
    report(short, corner)
    return short, corner, json.loads(session.report_path(short, corner).read_text())


@pytest.mark.parametrize("what", ["missing", "not_json", "could_not_run", "other_liberty", "point_missing",
                                  "arc_point_missing", "leak_state_missing", "cap_missing", "no_results_key"])
def test_bad_report_fails(what, tmp_path):
    """A report the tests cannot stand on stops them, naming the file: never a pass or a skip."""
    short, corner, rep = good_report()
    p = session.report_path(short, corner, tmp_path)
    res = rep["results"]
    if what == "not_json":
        p.write_text(json.dumps(rep)[:-20])
    elif what == "could_not_run":
        p.write_text(json.dumps({"step": "resim", "cell": short, "corner": corner, "pass": False,
                                 "error": "BenchError: ngspice rc 1"}))
    elif what != "missing":
        if what == "other_liberty":
            rep["liberty_sha256"] = "0" * 64
        elif what == "point_missing":
            rep["points"] = rep["points"][:-1]
        elif what == "arc_point_missing":
            res["arcs"][0]["points"] = res["arcs"][0]["points"][:-1]
        elif what == "leak_state_missing":
            res["leak"] = res["leak"][:-1]
        elif what == "cap_missing":
            res["caps"] = [c for c in res["caps"] if c["pin"] != res["inputs"][0]]
        elif what == "no_results_key":
            del rep["results"]
        p.write_text(json.dumps(rep))
    with pytest.raises(session.ReportError, match=p.name):
        session.read_report(short, corner, tmp_path)


# ------------------------------------------------------------------------------------------------ must-fail cases
def test_damage_cases_at_checked_points():
    """Every must-fail case of tests/cases/liberty_damage.toml that the bench must catch by one table entry damages
    an entry at a point the bench checks (session.SPOT_POINTS): a case elsewhere would pass the bench."""
    with open(CASES / "liberty_damage.toml", "rb") as f:
        cases = tomllib.load(f)["case"]
    listed = unmet_rows()
    off = [f"{c['id']} {c['table']}{c['point']}" for c in cases
           if "resim" in c["must_fail"] and "point" in c and tuple(c["point"]) not in session.SPOT_POINTS
           and f"damage.{c['id']}.resim" not in listed]
    assert not off, (f"must-fail cases at points the bench does not check ({list(session.SPOT_POINTS)}) and not listed "
                     f"in tests/unmet.toml: {off}")
