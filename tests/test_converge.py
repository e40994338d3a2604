"""The time-step policy is converged (tech/char.toml, flow/converge.py): every logic cell's figures at the tables'
corners and centre against the same runs at 4x finer steps, from the build's reports (build/reports/converge/); the
comparison's edges with planted numbers (each kind, each side, one item failing among many, the floors, the worst
taken the right way round); and a coarse policy (a copy of tech/char.toml with ngspice's default error control)
that must miss, simulated here on one cell at one corner."""
import copy
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, LOGIC, ROOT, SPEC_PATH, unmet_rows

sys.path.insert(0, str(ROOT / "flow"))
import converge  # noqa: E402
import libcorners  # noqa: E402  (the Liberty corners)

POLICY = ROOT / "tech" / "char.toml"
GC_CHAR = ROOT / "target" / "release" / "gc-char"


def test_policy_file_keys():
    with open(POLICY, "rb") as f:
        t = tomllib.load(f)
    for k in ("tmax_per_window", "reltol", "chgtol", "trtol", "first_step_per_ramp", "first_step_min", "first_step_max"):
        assert isinstance(t["steps"][k], (int, float)) and t["steps"][k] > 0, k
    lim, finer = converge.limits(POLICY)
    assert finer == 4 and lim == {"delay": 0.005, "transition": 0.005, "energy": 0.01}


@pytest.mark.parametrize("cell", LOGIC)
def test_converged(cell):
    """The build's convergence report: every table within its limit and the reference at least `finer` times the
    time points; a miss stands only as a row of tests/unmet.toml (and must still be a miss)."""
    p = BUILD / "reports" / "converge" / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: make converge did not run"
    r = json.loads(p.read_text())
    assert "rows" in r and r["rows"], f"{p.relative_to(ROOT)}: {r.get('detail')}"
    kinds = {row["kind"] for row in r["rows"]}
    assert kinds == {"delay", "transition", "energy"}, kinds
    for c, pts in r["points"].items():
        assert "ratio" in pts, f"{cell} {c}: no time-point ratio (the policy's own sample run is missing)"
    uid = f"converge.{cell}"
    if uid in unmet_rows():
        assert not r["pass"], f"{uid} is listed in tests/unmet.toml but the cell converges: remove the row"
    else:
        assert r["pass"], "\n".join(r["misses"][:20])


# -- planted cases on the comparison (no simulation) -------------------------------------------------------------

def _spec():
    with open(SPEC_PATH, "rb") as f:
        return tomllib.load(f)


SPEC = _spec()
CORNERS = sorted(libcorners.liberty_corners(SPEC))   # every Liberty corner, the hold corner included
LIM, FINER = converge.limits(POLICY)
SAMPLE = [[0, 0], [0, 6], [6, 0], [6, 6], [3, 3]]


def _arc(pin, val):
    t = [[val] * 7 for _ in range(7)]
    return {"pin": pin, "output": "Y", "when": "", "side_when_rise": "", "side_when_fall": "",
            **{k: copy.deepcopy(t) for k in converge.KINDS}}


def _pair():
    """A finer run and an equal coarse one: two arcs at every corner, every entry 0.2 (ns or pJ)."""
    fine = {"sample": SAMPLE, "step_scale": 1 / FINER,
            "corners": {c: {"arcs": [_arc("A", 0.2), _arc("B", 0.2)], "time_points": 400, "transient_runs": 2}
                        for c in CORNERS}}
    return copy.deepcopy(fine), fine


def _judge(coarse, fine):
    return converge.compare(coarse, fine, LIM, SPEC, 1.0)


def test_equal_runs_pass():
    coarse, fine = _pair()
    rows, misses = _judge(coarse, fine)
    assert not misses and len(rows) == len(CORNERS) * 2 * 6


@pytest.mark.parametrize("table", list(converge.KINDS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("corner", CORNERS)
def test_one_entry_just_past_its_limit(table, sign, corner):
    """One entry of one table of one arc at one corner 2 % past its limit fails, and names it; 2 % inside passes."""
    lim = LIM[converge.KINDS[table]]
    for factor, fails in ((1.02, True), (0.98, False)):
        coarse, fine = _pair()
        coarse["corners"][corner]["arcs"][1][table][0][0] = 0.2 * (1 + sign * lim * factor)
        rows, misses = _judge(coarse, fine)
        assert bool(misses) == fails, (factor, misses)
        if fails:
            assert len(misses) == 1 and corner in misses[0] and "B->Y" in misses[0] and table in misses[0]


@pytest.mark.parametrize("kind", ["time", "energy"])
def test_near_zero_entry_floor(kind):
    """An entry near zero is judged against its floor: 2 % past the floor fails, 2 % inside passes."""
    corner = CORNERS[0]
    table = "cell_fall" if kind == "time" else "fall_power"
    t_floor = SPEC["tolerances"]["liberty_regen_abs_ns"] / SPEC["tolerances"]["liberty_regen_rel"]
    vdd = SPEC["corners"][corner]["vdd_v"]
    load = SPEC["liberty"]["tables"]["output_load_pf_drive1"][0]
    floor = LIM["delay"] * t_floor if kind == "time" else LIM["energy"] * 0.5 * load * vdd * vdd
    for factor, fails in ((1.02, True), (0.98, False)):
        coarse, fine = _pair()
        fine["corners"][corner]["arcs"][0][table][0][0] = 1e-6
        coarse["corners"][corner]["arcs"][0][table][0][0] = 1e-6 + floor * factor
        rows, misses = _judge(coarse, fine)
        assert bool(misses) == fails, (factor, misses)


def test_worst_point_and_row_either_order():
    """The worst of several points and rows is the largest deviation, whichever comes first."""
    for order in (0, 1):
        coarse, fine = _pair()
        c = CORNERS[0]
        small, big = (0.2 * (1 + LIM["delay"] * 0.5), 0.2 * (1 + LIM["delay"] * 3))
        a, b = (small, big) if order == 0 else (big, small)
        coarse["corners"][c]["arcs"][0]["cell_rise"][0][0] = a
        coarse["corners"][c]["arcs"][0]["cell_rise"][6][6] = b
        rows, misses = _judge(coarse, fine)
        row = next(r for r in rows if r["corner"] == c and r["arc"] == "A->Y" and r["table"] == "cell_rise")
        assert row["worst_over_limit"] == pytest.approx(3.0) and not row["pass"]
        assert row["point"] == ([6, 6] if order == 0 else [0, 0])
        w = converge.worst_by_kind(rows if order == 0 else list(reversed(rows)))
        assert w["delay"]["worst_over_limit"] == pytest.approx(3.0)


def test_side_state_difference_fails():
    coarse, fine = _pair()
    coarse["corners"][CORNERS[-1]]["arcs"][0]["side_when_rise"] = "!B"
    fine["corners"][CORNERS[-1]]["arcs"][0]["side_when_rise"] = "B"
    rows, misses = _judge(coarse, fine)
    assert len(misses) == 1 and "side state" in misses[0]


@pytest.mark.parametrize("damage", ["no_sample", "not_finer", "no_corner", "no_arc", "no_point", "not_a_number",
                                    "zero_reference", "no_corners"])
def test_garbled_input_cannot_be_judged(damage):
    coarse, fine = _pair()
    c = CORNERS[0]
    if damage == "no_sample":
        fine["sample"] = []
    elif damage == "not_finer":
        fine["step_scale"] = 1.0
    elif damage == "no_corner":
        del coarse["corners"][c]
    elif damage == "no_arc":
        coarse["corners"][c]["arcs"].pop()
    elif damage == "no_point":
        coarse["corners"][c]["arcs"][0]["cell_rise"] = [[0.2]]
    elif damage == "not_a_number":
        coarse["corners"][c]["arcs"][0]["rise_power"][3][3] = None
    elif damage == "zero_reference":
        fine["corners"][c]["arcs"][0]["cell_rise"][3][3] = 0.0
    elif damage == "no_corners":
        fine["corners"] = {}
    with pytest.raises(converge.ConvergeError):
        _judge(coarse, fine)


def test_check_command_fails_closed(tmp_path):
    """The command exits 2 (never 0) on a missing file and on a policy without [converge]."""
    coarse, fine = _pair()
    (tmp_path / "c.json").write_text(json.dumps(coarse))
    (tmp_path / "f.json").write_text(json.dumps(fine))
    base = [sys.executable, str(ROOT / "flow" / "converge.py"), "check", "--cell", "inv_1",
            "--coarse", str(tmp_path / "c.json")]
    ok = subprocess.run(base + ["--fine", str(tmp_path / "f.json")], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    r = subprocess.run(base + ["--fine", str(tmp_path / "missing.json"), "--report", str(tmp_path / "r.json")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "missing.json" in r.stderr
    assert json.loads((tmp_path / "r.json").read_text())["pass"] is False
    (tmp_path / "p.toml").write_text(POLICY.read_text().split("[converge]")[0])
    r = subprocess.run(base + ["--fine", str(tmp_path / "f.json"), "--policy", str(tmp_path / "p.toml")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "[converge]" in r.stderr
    # the policy's own sample with fewer than `finer` times fewer points than the finer run: a miss
    smp = copy.deepcopy(fine)
    for c in smp["corners"].values():
        c["time_points"] = int(400 / FINER) + 10
    smp["step_scale"] = 1.0
    (tmp_path / "s.json").write_text(json.dumps(smp))
    r = subprocess.run(base + ["--fine", str(tmp_path / "f.json"), "--coarse-sample", str(tmp_path / "s.json")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "not 4x finer" in r.stdout


# -- a coarse policy misses (simulated) ---------------------------------------------------------------------------

def test_coarse_policy_misses(tmp_path):
    """A copy of tech/char.toml with ngspice's default error control (reltol 1e-3, chgtol 1e-14, trtol 7) and a
    largest step of W / 10: inv_1 at the timing corner against its own 4x finer run must miss."""
    assert GC_CHAR.is_file(), f"no {GC_CHAR.relative_to(ROOT)}: the build did not run"
    ext = BUILD / "ext" / "nom" / "guardcell__inv_1.spice"
    assert ext.is_file(), f"no {ext.relative_to(ROOT)}: the extraction did not run"
    text = POLICY.read_text()
    for k, v in (("tmax_per_window", "10"), ("reltol", "1e-3"), ("chgtol", "1e-14"), ("trtol", "7")):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"{k} ")]
        assert len(lines) == 1, k
        text = text.replace(lines[0], f"{k} = {v}")
    coarse_policy = tmp_path / "char.toml"
    coarse_policy.write_text(text)
    corner = min((v["temperature_c"], k) for k, v in SPEC["corners"].items()
                 if v["process"] == "tt" and "timing" in v["use"])[1]
    env = dict(os.environ)
    for name, extra in (("policy", []), ("finer", ["--step-scale", str(1 / FINER)])):
        r = subprocess.run([str(GC_CHAR), "cell", "inv_1", "--sample", "--corner", corner, "--steps", str(coarse_policy),
                            "--run", str(tmp_path / f"run_{name}"), "--out", str(tmp_path / name)] + extra,
                           capture_output=True, text=True, cwd=ROOT, env=env)
        assert r.returncode == 0, r.stderr[-2000:]
    rep = converge.check("inv_1", tmp_path / "policy" / "guardcell__inv_1.json",
                         tmp_path / "finer" / "guardcell__inv_1.json", coarse_policy, tmp_path / "r.json")
    assert not rep["pass"], f"the coarse policy converged: {rep['figure']}"


def test_worst_relative_either_order():
    """The pure relative deviation beside the figure: per table the largest over its points, per kind the largest
    over its rows, whichever comes first (converge.worst_rel_pct)."""
    for order in (0, 1):
        coarse, fine = _pair()
        c = CORNERS[0]
        a, b = 0.2 * 1.001, 0.2 * 1.004
        if order:
            a, b = b, a
        coarse["corners"][c]["arcs"][0]["cell_rise"][0][0] = a
        coarse["corners"][c]["arcs"][1]["cell_fall"][6][6] = b
        coarse["corners"][c]["arcs"][1]["cell_fall"][0][6] = 0.2 * 1.002
        rows, _ = _judge(coarse, fine)
        rows = rows if order == 0 else list(reversed(rows))
        assert converge.worst_rel_pct(rows, ["delay", "energy"]) == {"delay": pytest.approx(0.4), "energy": 0.0}
        row = next(r for r in rows if r["corner"] == c and r["arc"] == "B->Y" and r["table"] == "cell_fall")
        assert row["worst_rel"] == pytest.approx(0.004 if order == 0 else 0.002)
