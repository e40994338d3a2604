"""Characterisation cost per logic cell, judged by count (build/char/<name>.json, gc-char's result, and
build/reports/char/<cell>.json, its report): the models and netlists are loaded once per process and netlist and the
session is reused, not loaded again per corner or arc.

- gc-char runs a cell's corners in one ngspice session in the order (process, corner name) and loads models and
  netlists only where a corner's process or netlists differ from the corner before (crates/gc-char/src/charz.rs):
  each corner's `loads` (the loads its set-up made, crates/gc-char/src/results.rs) must be 1 exactly at those
  changes and 0 elsewhere; the load time is reported and decides nothing.
- the models loaded are the trimmed file (models = "trimmed").
- the report carries the total and ngspice's solve time (figure "total/solve s"): reported, never a verdict.
One ngspice session per cell holds by construction: one `gc-char cell` process per cell (flow/char.mk), and
libngspice allows one session per process (crates/gc-char/src/ngspice.rs). A result made here and damaged copies of
it (one load too many or too few, a field removed or garbled) must pass and fail as planted."""
import copy
import json
import math
import re

import pytest

from conftest import BUILD, INTENTS, LOGIC, load_spec, report
import session


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def load_problems(r, processes):
    """Every problem of a cell's loads: `processes` {Liberty corner: process}."""
    out = []
    if r.get("models") != "trimmed":
        out.append(f"models {r.get('models')!r}, not the trimmed file")
    cs = r.get("corners")
    if not isinstance(cs, dict) or set(cs) != set(processes):
        return out + [f"corners {sorted(cs) if isinstance(cs, dict) else cs!r}, not the Liberty corners {sorted(processes)}"]
    order = sorted(processes, key=lambda c: (processes[c], c))
    prev, want, got = None, [], []
    for c in order:
        v = cs[c]
        key = (processes[c], v.get("netlist"), v.get("driver_netlist", ""))
        if not (isinstance(v.get("netlist"), str) and v["netlist"]):
            out.append(f"{c}: no netlist named")
        if key != prev:
            want.append(c)
        prev = key
        n = v.get("loads")
        if not (isinstance(n, int) and not isinstance(n, bool) and n >= 0):
            out.append(f"{c}: loads {n!r}, not a count")
        else:
            got += [c] * n
    if not out and got != want:
        out.append(f"{len(got)} loads (at {', '.join(got) or 'no corner'}), {len(want)} expected: one where the process or "
                   f"netlists change ({', '.join(want)})")
    return out


def report_problems(rep):
    """The report carries its figures (they are printed, not judged)."""
    t = rep.get("times")
    if rep.get("pass") is not True:
        return [f"the report does not pass: {rep.get('detail')}"]
    if not isinstance(t, dict) or not all(_num(t.get(k)) for k in ("total_s", "solve_s", "load_s")):
        return [f"times {t!r}: not the total, solve and load seconds"]
    out = []
    if rep.get("figure") != f"{t['total_s']:.1f}/{t['solve_s']:.1f} s":
        out.append(f"figure {rep.get('figure')!r} is not total/solve {t['total_s']:.1f}/{t['solve_s']:.1f} s")
    if t.get("models") != "trimmed":
        out.append(f"models {t.get('models')!r}, not the trimmed file")
    return out


def _processes():
    sp = load_spec()["corners"]
    return {c: sp[c]["process"] for c in session.liberty_corners()}


@pytest.mark.parametrize("cell", LOGIC)
def test_char_loads_once_per_process_and_netlist(cell):
    p = BUILD / "char" / f"{INTENTS[cell]['name']}.json"
    assert p.exists(), f"no {p.relative_to(BUILD.parent)}: gc-char cell {cell} did not run"
    probs = load_problems(json.loads(p.read_text()), _processes())
    assert not probs, f"{cell}: " + "\n".join(probs)


@pytest.mark.parametrize("cell", LOGIC)
def test_char_time_reported(cell):
    probs = report_problems(report("char", cell))
    assert not probs, f"{cell}: " + "\n".join(probs)


# ---- planted cases: a result made here, then damaged copies ----

PROC = {"ff_x": "ff", "ss_x": "ss", "tt_a": "tt", "tt_b": "tt"}


def made():
    c = lambda net, n, load: {"netlist": net, "loads": n, "load_seconds": load, "transient_runs": 98}  # noqa: E731
    return {"models": "trimmed", "corners": {"ff_x": c("build/ext/min/x.spice", 1, 0.09),
                                             "ss_x": c("build/ext/max/x.spice", 1, 0.06),
                                             "tt_a": c("build/ext/nom/x.spice", 1, 0.16),
                                             "tt_b": c("build/ext/nom/x.spice", 0, 0.0)}}


def made_report():
    return {"pass": True, "figure": "14.3/13.9 s",
            "times": {"total_s": 14.33, "solve_s": 13.94, "load_s": 0.31, "models": "trimmed"}}


def test_made_passes():
    assert load_problems(made(), PROC) == []
    assert report_problems(made_report()) == []
    # a corner with its own netlist loads again; a driven cell's driver netlist counts as its netlists
    r = made()
    r["corners"]["tt_b"].update(netlist="build/ext/max/x.spice", loads=1)
    assert load_problems(r, PROC) == []
    r = made()
    r["corners"]["tt_b"].update(driver_netlist="build/ext/nom/drv.spice", loads=1)
    assert load_problems(r, PROC) == []


@pytest.mark.parametrize("name,fn,want", [
    ("a load at a corner that reuses the circuit", lambda r: r["corners"]["tt_b"].update(loads=1), "4 loads"),
    ("two loads at one corner", lambda r: r["corners"]["tt_a"].update(loads=2), "4 loads"),
    ("a load missing where the netlist changes", lambda r: r["corners"]["ss_x"].update(loads=0), "2 loads"),
    ("a load missing where the driver netlist changes",
     lambda r: r["corners"]["tt_b"].update(driver_netlist="build/ext/nom/drv.spice"), "3 loads"),
    ("the whole kit's models", lambda r: r.update(models="full"), "models 'full'"),
    ("no load count", lambda r: r["corners"]["tt_a"].pop("loads"), "tt_a: loads None"),
    ("garbled load count", lambda r: r["corners"]["ff_x"].update(loads="1"), "ff_x: loads '1'"),
    ("load time for a count", lambda r: r["corners"]["ff_x"].update(loads=0.09), "ff_x: loads 0.09"),
    ("negative load count", lambda r: r["corners"]["ff_x"].update(loads=-1), "ff_x: loads -1"),
    ("a corner missing", lambda r: r["corners"].pop("ss_x"), "not the Liberty corners"),
    ("no netlist", lambda r: r["corners"]["tt_a"].pop("netlist"), "tt_a: no netlist"),
])
def test_damaged_loads_fail(name, fn, want):
    r = copy.deepcopy(made())
    fn(r)
    probs = load_problems(r, PROC)
    assert any(want in p for p in probs), f"{name}: {probs}"


@pytest.mark.parametrize("name,fn,want", [
    ("no times", lambda r: r.pop("times"), "times None"),
    ("garbled solve time", lambda r: r["times"].update(solve_s="13.9"), "not the total, solve and load"),
    ("figure of other times", lambda r: r.update(figure="14.3/12.0 s"), "is not total/solve"),
    ("full models", lambda r: r["times"].update(models="full"), "models 'full'"),
    ("failed run", lambda r: r.update(**{"pass": False, "detail": "ngspice stopped"}), "ngspice stopped"),
])
def test_damaged_report_fails(name, fn, want):
    r = made_report()
    fn(r)
    probs = report_problems(r)
    assert any(want in p for p in probs), f"{name}: {probs}"


def test_seconds_decide_nothing():
    """Any load, solve and total time passes on the same counts; a slow total/solve ratio is only printed."""
    r = made()
    for c in ("ff_x", "ss_x", "tt_a", "tt_b"):
        r["corners"][c]["load_seconds"] = 1e6
    assert load_problems(r, PROC) == []
    rep = made_report()
    rep["times"].update(total_s=1e5, solve_s=1.0)
    rep["figure"] = "100000.0/1.0 s"
    assert report_problems(rep) == []
    assert re.fullmatch(r"[0-9.]+/[0-9.]+ s", rep["figure"])
