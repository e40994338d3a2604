"""Sequential cells' characterisation, judged from gc-char's results (build/char/<name>.json, written by `gc-char cell`;
crates/gc-char/src/seqchar.rs), no simulation here: at every Liberty corner the rising_edge and clear arcs with full
tables, the four constraint groups with their 3x3 tables, the minimum pulse widths (each the largest of its
candidates), the clock and data pins' power, the pin capacitances, the 12 leakage states, and the cost by count
(count_problems): every constraint group and pulse width within the transients its searches may take (gc-char's fixed
per-search limit, crates/gc-char/src/search.rs LIMIT), and every transient of the corner accounted for, so the total
is within the sum of those limits. The wall and CPU seconds are reported (tests/stage_table.py, flow/ci_budget.py) and
decide nothing. A small result made here, and damaged copies of it (each past one limit), must pass and fail as
planted."""

import copy
import json
import math
import re

import pytest

from conftest import BUILD, INTENTS, ROOT
import session

SEQ = [c for c, i in INTENTS.items() if i.get("kind") == "sequential"]

BOUND_NS = 10.0  # no constraint or pulse width of a standard cell comes near this


def search_limit():
    """gc-char's most transients per search (its ample-margin run included), from its one definition."""
    src = ROOT / "crates" / "gc-char" / "src" / "search.rs"
    m = re.search(r"^pub const LIMIT: usize = (\d+);", src.read_text(), re.M)
    assert m, f"{src.relative_to(ROOT)}: no `pub const LIMIT: usize = N;`"
    return int(m.group(1))


SEARCH_LIMIT = search_limit()


def _finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _table(t, n1, n2):
    return isinstance(t, list) and len(t) == n1 and all(isinstance(r, list) and len(r) == n2 and all(_finite(x) for x in r) for r in t)


def pulse_problems(p):
    """A minimum pulse width is the largest of its candidates (either order) and positive."""
    vals = [t["value_ns"] for t in p.get("trials", [])]
    if not vals:
        return [f"min_pulse_width_{p.get('level')} of {p.get('pin')}: no candidates"]
    out = []
    if p["value_ns"] != max(vals):
        out.append(f"min_pulse_width_{p['level']} of {p['pin']}: {p['value_ns']} ns is not the largest of {vals}")
    if not (0 < p["value_ns"] < BOUND_NS):
        out.append(f"min_pulse_width_{p['level']} of {p['pin']}: {p['value_ns']} ns out of (0, {BOUND_NS})")
    return out


def judge(r, corners, slews, loads):
    """Every problem of one sequential cell's results at the Liberty `corners` (an empty list: it passes)."""
    out = []
    ff = r.get("ff") or {}
    if r.get("kind") != "sequential" or not all(k in ff for k in ("state", "clocked_on", "next_state", "clear")):
        return [f"{r.get('name')}: not a sequential result with its ff table"]
    clk, d, iq = ff["clocked_on"], ff["next_state"], ff["state"][0]
    clr_low = ff["clear"].startswith("!")
    clr = ff["clear"].lstrip("!")
    n1, n2 = len(slews), len(loads)
    for cn in corners:
        c = r.get("corners", {}).get(cn)
        if c is None:
            out.append(f"{cn}: no results")
            continue
        w = f"{cn}:"
        # the cost figures are reported (the stage table); only the counts decide (count_problems)
        for k in ("transient_runs", "time_points", "cpu_seconds", "seconds"):
            if not (_finite(c.get(k)) and c[k] > 0):
                out.append(f"{w} {k} = {c.get(k)!r}, not a positive number")
        edge = [a for a in c.get("arcs", []) if a.get("timing_type") == "rising_edge"]
        clear = [a for a in c.get("arcs", []) if a.get("timing_type") == "clear"]
        if len(edge) != 1 or edge[0]["pin"] != clk or edge[0]["sense"] != "non_unate":
            out.append(f"{w} not one non_unate rising_edge arc from {clk}")
        else:
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                t = edge[0].get(k)
                if not _table(t, n1, n2) or min(min(x) for x in t) <= 0:
                    out.append(f"{w} {clk}->Q {k}: not a {n1}x{n2} table of positive numbers")
        want_sense = "positive_unate" if clr_low else "negative_unate"
        if len(clear) != 1 or clear[0]["pin"] != clr or clear[0]["sense"] != want_sense:
            out.append(f"{w} not one {want_sense} clear arc from {clr}")
        else:
            for k in ("cell_fall", "fall_transition"):
                t = clear[0].get(k)
                if not _table(t, n1, n2) or min(min(x) for x in t) <= 0:
                    out.append(f"{w} {clr}->Q {k}: not a {n1}x{n2} table of positive numbers")
        for p in inputs_of(r):
            pc = [x for x in c.get("pins", []) if x.get("pin") == p]
            if len(pc) != 1 or not all(_finite(pc[0].get(k)) and pc[0][k] > 0 for k in ("rise_capacitance", "fall_capacitance")):
                out.append(f"{w} pin {p}: no positive capacitance")
        leak = c.get("leakage", [])
        whens = [x.get("when") for x in leak]
        if len(leak) != 12 or len(set(whens)) != 12:
            out.append(f"{w} {len(leak)} leakage states ({len(set(whens))} distinct), 12 expected")
        for x in leak:
            parts = x.get("when", "").split("&")
            asserted = (f"!{clr}" in parts) if clr_low else (clr in parts)
            if asserted and iq in parts:
                out.append(f"{w} leakage state {x['when']}: the state is 1 while the clear is asserted")
            if not (_finite(x.get("value_nw")) and x["value_nw"] > 0):
                out.append(f"{w} leakage state {x.get('when')}: {x.get('value_nw')!r} nW")
        s = c.get("seq")
        if not s:
            out.append(f"{w} no sequential results (seq)")
            continue
        ci = s.get("constraint_index", [])
        groups = {(g.get("pin"), g.get("timing_type")): g for g in s.get("constraints", [])}
        for pin, tt, edges in ((d, "setup_rising", ("rise", "fall")), (d, "hold_rising", ("rise", "fall")),
                               (clr, "recovery_rising", ("rise",) if clr_low else ("fall",)),
                               (clr, "removal_rising", ("rise",) if clr_low else ("fall",))):
            g = groups.get((pin, tt))
            if g is None:
                out.append(f"{w} no {tt} group of {pin}")
                continue
            for e in ("rise", "fall"):
                t = g.get(f"{e}_constraint")
                if e in edges and not (_table(t, len(ci), len(ci)) and all(abs(x) < BOUND_NS for row in t for x in row)):
                    out.append(f"{w} {tt} {e}_constraint of {pin}: not a {len(ci)}x{len(ci)} table within +-{BOUND_NS} ns")
                if e not in edges and t is not None:
                    out.append(f"{w} {tt} of {pin} has a {e}_constraint")
        if len(groups) != 4:
            out.append(f"{w} {len(groups)} constraint groups, 4 expected")
        pulses = {(p.get("pin"), p.get("level")): p for p in s.get("pulse_widths", [])}
        for key in ((clk, "high"), (clk, "low"), (clr, "low" if clr_low else "high")):
            if key not in pulses:
                out.append(f"{w} no min_pulse_width_{key[1]} of {key[0]}")
            else:
                out.extend(f"{w} {m}" for m in pulse_problems(pulses[key]))
        rb = clr if clr_low else f"!{clr}"
        cp = {p.get("when"): p for p in s.get("clock_power", []) if p.get("pin") == clk}
        for wh in (f"!{d}&!{iq}&{rb}", f"{d}&{iq}&{rb}"):
            p = cp.get(wh)
            if p is None or not all(len(p[k]) == n1 and all(_finite(x) for x in p[k]) for k in ("rise_power", "fall_power")):
                out.append(f"{w} clock pin power when {wh}: missing or not {n1} numbers")
    return out


def _count(x):
    return isinstance(x, int) and not isinstance(x, bool) and x >= 0


def _runs_within(out, what, r, lo, hi, why):
    """The transients r of one search group if within [lo, hi] (a count), else 0 with the problem added to out."""
    if _count(r) and 0 < lo <= r <= hi:
        return r
    out.append(f"{what}: {r!r} transients, not within [{lo}, {hi}] ({why})")
    return 0


def count_problems(c, n1, n2):
    """The cost of one corner by count, against gc-char's fixed limits (seqchar.rs, search.rs):
    - a constraint table: one ample-margin reference per row (n), then one search per point (n x n), each at least 1
      and at most SEARCH_LIMIT transients; a group holds one or two tables;
    - a pulse width: per candidate one reference and one search (at least 1, at most SEARCH_LIMIT);
    - the corner's other transients: one per CLK->Q / clear table point (n1 x n2), the middle point's run being one
      of the clear's side-state runs (one per side state at that point, side_trials of the clear arc), and one
      leakage sequence: transient_runs = those + search_runs, so the total is within those + the sum of the limits."""
    s = c.get("seq") or {}
    out = []
    if s.get("search_limit") != SEARCH_LIMIT:
        out.append(f"search_limit {s.get('search_limit')!r} is not gc-char's fixed limit {SEARCH_LIMIT} per search")
    n = len(s.get("constraint_index", []))
    lim = SEARCH_LIMIT
    total_max, runs = 0, 0
    for g in s.get("constraints", []):
        what = f"{g.get('timing_type')} of {g.get('pin')}"
        tables = sum(1 for e in ("rise", "fall") if g.get(f"{e}_constraint") is not None)
        runs += _runs_within(out, what, g.get("runs"), tables * (n + n * n), tables * (n + n * n * lim),
                             f"{tables} tables of {n} references and {n * n} searches of at most {lim}")
        total_max += tables * (n + n * n * lim)
    for p in s.get("pulse_widths", []):
        what = f"min_pulse_width_{p.get('level')} of {p.get('pin')}"
        k = len(p.get("trials", []))
        runs += _runs_within(out, what, p.get("runs"), 2 * k, k * (1 + lim),
                             f"{k} candidates: a reference and a search of at most {lim} each")
        total_max += k * (1 + lim)
    sr = s.get("search_runs")
    if not _count(sr) or sr != runs:
        out.append(f"search_runs {sr!r} is not the sum of the groups' and pulses' transients {runs}")
    clear = [a for a in c.get("arcs", []) if a.get("timing_type") == "clear"]
    sides = len(clear[0].get("side_trials", [])) if len(clear) == 1 else 0
    if sides < 1:
        out.append("the clear arc has no side-state runs (side_trials)")
    fixed = n1 * n2 - 1 + sides + 1
    tr = c.get("transient_runs")
    if not _count(tr) or not _count(sr) or tr != fixed + sr:
        out.append(f"transient_runs {tr!r} is not the table points' and side states' {fixed} + search_runs {sr!r}")
    if _count(tr) and tr > fixed + total_max:
        out.append(f"transient_runs {tr} past the sum of the limits {fixed + total_max}")
    return out


def inputs_of(r):
    return r.get("inputs", [])


def _spec_tables():
    t = session.spec()["liberty"]["tables"]
    return t["input_transition_ns"], t["output_load_pf_drive1"]


def char_result(cell):
    p = BUILD / "char" / f"{INTENTS[cell]['name']}.json"
    assert p.exists(), f"no {p.relative_to(BUILD.parent)}: gc-char cell {cell} did not run"
    return json.loads(p.read_text())


def test_the_library_has_a_sequential_cell():
    assert SEQ, "no cells/<cell>/cell.toml of kind sequential"


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_results_complete(cell):
    slews, loads = _spec_tables()
    probs = judge(char_result(cell), session.liberty_corners(), slews, loads)
    assert not probs, "\n".join(probs)


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_cost_within_count_limits(cell):
    """The cost of the characterisation at every Liberty corner, by count (count_problems), never by seconds."""
    slews, loads = _spec_tables()
    r = char_result(cell)
    probs = []
    for cn in session.liberty_corners():
        c = r.get("corners", {}).get(cn)
        probs += [f"{cn}: no results"] if c is None else [f"{cn}: {m}" for m in count_problems(c, len(slews), len(loads))]
    assert not probs, "\n".join(probs)


# ---- planted cases: a small result made here, then damaged copies ----

SLEWS, LOADS = [0.03, 0.4, 1.6], [0.001, 0.01]
CORNERS = ["tt_x", "ss_x"]


def made():
    t = lambda v: [[v] * len(LOADS) for _ in SLEWS]  # noqa: E731
    t3 = lambda v: [[v] * 3 for _ in range(3)]  # noqa: E731
    arc = lambda pin, tt, sense: {"pin": pin, "output": "Q", "sense": sense, "timing_type": tt, "cell_rise": t(0.4),  # noqa: E731
                                  "cell_fall": t(0.4), "rise_transition": t(0.2), "fall_transition": t(0.2)}
    leak = []
    for clk in (0, 1):
        for d in (0, 1):
            for rb in (0, 1):
                for iq in ((0,) if rb == 0 else (0, 1)):
                    parts = [n if v else f"!{n}" for n, v in (("CLK", clk), ("D", d), ("RESET_B", rb), ("IQ", iq))]
                    leak.append({"when": "&".join(parts), "value_nw": 0.03})
    g = lambda pin, tt, fall: {"pin": pin, "related_pin": "CLK", "timing_type": tt, "rise_constraint": t3(0.1),  # noqa: E731
                               **({"fall_constraint": t3(0.2)} if fall else {}), "runs": 30}
    p = lambda pin, lvl, a, b: {"pin": pin, "level": lvl, "value_ns": max(a, b), "runs": 10,  # noqa: E731
                                "trials": [{"when": "x", "value_ns": a}, {"when": "y", "value_ns": b}]}
    corner = {
        # 3 x 2 table points + 4 side states - 1 (the middle point is one of them) + 1 leakage sequence + the searches
        "transient_runs": 3 * 2 + 4 - 1 + 1 + 4 * 30 + 3 * 10, "time_points": 900000, "cpu_seconds": 200.0, "seconds": 201.0,
        "arcs": [arc("CLK", "rising_edge", "non_unate"),
                 dict(arc("RESET_B", "clear", "positive_unate"),
                      side_trials=[{"when": w, "cell_rise": 0.0, "cell_fall": 0.5} for w in ("CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D")])],
        "pins": [{"pin": x, "rise_capacitance": 0.004, "fall_capacitance": 0.004} for x in ("CLK", "D", "RESET_B")],
        "leakage": leak,
        "seq": {
            "constraint_index": [0.03, 0.4, 1.6], "search_limit": SEARCH_LIMIT,
            "constraints": [g("D", "setup_rising", True), g("D", "hold_rising", True), g("RESET_B", "recovery_rising", False),
                            g("RESET_B", "removal_rising", False)],
            "pulse_widths": [p("CLK", "high", 0.25, 0.29), p("CLK", "low", 0.34, 0.31), p("RESET_B", "low", 0.43, 0.38)],
            "clock_power": [{"pin": "CLK", "when": w, "rise_power": [0.07] * 3, "fall_power": [0.1] * 3}
                            for w in ("!D&!IQ&RESET_B", "D&IQ&RESET_B")],
            "search_runs": 4 * 30 + 3 * 10,
        },
    }
    return {"name": "x__dfrtp_1", "kind": "sequential", "inputs": ["CLK", "D", "RESET_B"], "outputs": ["Q"],
            "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
            "corners": {c: copy.deepcopy(corner) for c in CORNERS}}


def _damaged(fn, corner="ss_x"):
    r = made()
    fn(r["corners"][corner], r)
    return judge(r, CORNERS, SLEWS, LOADS)


def test_made_result_passes():
    assert judge(made(), CORNERS, SLEWS, LOADS) == []


def _pw(c, i):
    return c["seq"]["pulse_widths"][i]


@pytest.mark.parametrize("name,fn,want", [
    ("missing corner", lambda c, r: r["corners"].pop("ss_x"), "ss_x: no results"),
    ("no cpu figure", lambda c, r: c.pop("cpu_seconds"), "cpu_seconds"),
    ("zero transients", lambda c, r: c.update(transient_runs=0), "transient_runs"),
    ("no clear arc", lambda c, r: c["arcs"].pop(1), "clear arc"),
    ("clear arc with the wrong sense", lambda c, r: c["arcs"][1].update(sense="negative_unate"), "clear arc"),
    ("rising_edge arc unate", lambda c, r: c["arcs"][0].update(sense="positive_unate"), "rising_edge"),
    ("short table", lambda c, r: c["arcs"][0]["cell_rise"].pop(), "cell_rise"),
    ("negative delay", lambda c, r: c["arcs"][0]["cell_fall"][1].__setitem__(1, -0.01), "cell_fall"),
    ("NaN transition", lambda c, r: c["arcs"][1]["fall_transition"][0].__setitem__(0, float("nan")), "fall_transition"),
    ("no pin capacitance", lambda c, r: c["pins"].pop(2), "pin RESET_B"),
    ("zero capacitance", lambda c, r: c["pins"][0].update(fall_capacitance=0.0), "pin CLK"),
    ("11 leakage states", lambda c, r: c["leakage"].pop(), "11 leakage states"),
    ("IQ 1 while cleared", lambda c, r: c["leakage"][0].update(when="!CLK&!D&!RESET_B&IQ"), "while the clear is asserted"),
    ("zero leakage", lambda c, r: c["leakage"][3].update(value_nw=0.0), "nW"),
    ("no seq", lambda c, r: c.pop("seq"), "no sequential results"),
    ("no hold group", lambda c, r: c["seq"]["constraints"].pop(1), "no hold_rising group"),
    ("recovery with a fall table", lambda c, r: c["seq"]["constraints"][2].update(fall_constraint=[[0.1] * 3] * 3), "has a fall_constraint"),
    ("setup without fall table", lambda c, r: c["seq"]["constraints"][0].pop("fall_constraint"), "setup_rising fall_constraint"),
    ("2x3 constraint", lambda c, r: c["seq"]["constraints"][3]["rise_constraint"].pop(), "removal_rising rise_constraint"),
    ("absurd constraint", lambda c, r: c["seq"]["constraints"][1]["rise_constraint"][0].__setitem__(0, 10.5), "hold_rising rise"),
    ("no clock low pulse", lambda c, r: c["seq"]["pulse_widths"].pop(1), "no min_pulse_width_low of CLK"),
    ("pulse width is the smaller (high)", lambda c, r: _pw(c, 0).update(value_ns=0.25), "not the largest"),
    ("pulse width is the smaller (low)", lambda c, r: _pw(c, 1).update(value_ns=0.31), "not the largest"),
    ("zero pulse width", lambda c, r: [_pw(c, 2).update(value_ns=0.0), [t.update(value_ns=0.0) for t in _pw(c, 2)["trials"]]],
     "out of (0"),
    ("no clock power of a state", lambda c, r: c["seq"]["clock_power"].pop(0), "clock pin power when !D&!IQ&RESET_B"),
    ("clock power short", lambda c, r: c["seq"]["clock_power"][1]["rise_power"].pop(), "clock pin power when D&IQ&RESET_B"),
    ("no ff table", lambda c, r: r.pop("ff"), "ff table"),
])
def test_damaged_result_fails(name, fn, want):
    probs = _damaged(fn)
    assert any(want in p for p in probs), f"{name}: {probs}"
    # the other corner still passes: the problem is named at its corner
    assert all(not p.startswith("tt_x") for p in probs) or name == "no ff table", probs


@pytest.mark.parametrize("trials", [(0.25, 0.29), (0.29, 0.25), (0.31, 0.34), (0.34, 0.31)])
def test_pulse_width_is_the_largest_trial_in_either_order(trials):
    a, b = trials
    p = {"pin": "CLK", "level": "high", "trials": [{"when": "x", "value_ns": a}, {"when": "y", "value_ns": b}]}
    assert pulse_problems(dict(p, value_ns=max(a, b))) == []
    assert pulse_problems(dict(p, value_ns=min(a, b))), "min for max passes"


# ---- the cost by count: a made corner, then each count just past its limit ----

def _counts(fn):
    c = made()["corners"]["ss_x"]
    fn(c)
    return count_problems(c, len(SLEWS), len(LOADS))


def _more(c, n):
    """n more search transients in the totals (search_runs, transient_runs): only the group or pulse is off."""
    c["seq"]["search_runs"] += n
    c["transient_runs"] += n


def _set_group(c, k, runs):
    _more(c, runs - c["seq"]["constraints"][k]["runs"])
    c["seq"]["constraints"][k]["runs"] = runs


def _set_pulse(c, k, runs):
    _more(c, runs - c["seq"]["pulse_widths"][k]["runs"])
    c["seq"]["pulse_widths"][k]["runs"] = runs


N, LIM = 3, SEARCH_LIMIT


def test_made_counts_pass():
    assert count_problems(made()["corners"]["ss_x"], len(SLEWS), len(LOADS)) == []
    # at each limit exactly: still within
    for k, tables in ((0, 2), (2, 1)):
        assert _counts(lambda c: _set_group(c, k, tables * (N + N * N * LIM))) == []
        assert _counts(lambda c: _set_group(c, k, tables * (N + N * N))) == []
    assert _counts(lambda c: _set_pulse(c, 0, 2 * (1 + LIM))) == []
    assert _counts(lambda c: _set_pulse(c, 0, 2 * 2)) == []


def test_search_limit_is_gc_chars():
    """The limit read from gc-char's source is the one the Liberty header and the README state: raising it loosens
    every count above, a change this test must see."""
    assert SEARCH_LIMIT == 28


@pytest.mark.parametrize("name,fn,want", [
    ("two-table group one past its limit", lambda c: _set_group(c, 0, 2 * (N + N * N * LIM) + 1), "setup_rising of D"),
    ("one-table group one past its limit", lambda c: _set_group(c, 2, N + N * N * LIM + 1), "recovery_rising of RESET_B"),
    ("group one short of a run per search", lambda c: _set_group(c, 1, 2 * (N + N * N) - 1), "hold_rising of D"),
    ("pulse one past its limit", lambda c: _set_pulse(c, 1, 2 * (1 + LIM) + 1), "min_pulse_width_low of CLK"),
    ("pulse one short", lambda c: _set_pulse(c, 2, 2 * 2 - 1), "min_pulse_width_low of RESET_B"),
    ("a transient not accounted for", lambda c: c.update(transient_runs=c["transient_runs"] + 1), "transient_runs"),
    ("a transient missing", lambda c: c.update(transient_runs=c["transient_runs"] - 1), "transient_runs"),
    ("the total past the sum of the limits", lambda c: c.update(transient_runs=10 + 2 * 2 * (N + N * N * LIM)
                                                                 + 2 * (N + N * N * LIM) + 3 * 2 * (1 + LIM) + 1),
     "past the sum of the limits"),
    ("search_runs off the sum", lambda c: c["seq"].update(search_runs=c["seq"]["search_runs"] - 1), "search_runs"),
    ("a looser limit claimed", lambda c: c["seq"].update(search_limit=SEARCH_LIMIT + 1), "search_limit"),
    ("no limit", lambda c: c["seq"].pop("search_limit"), "search_limit"),
    ("no group runs", lambda c: c["seq"]["constraints"][3].pop("runs"), "removal_rising of RESET_B: None"),
    ("garbled pulse runs", lambda c: c["seq"]["pulse_widths"][0].update(runs="10"), "min_pulse_width_high of CLK: '10'"),
    ("fractional transients", lambda c: c.update(transient_runs=c["transient_runs"] + 0.5), "transient_runs"),
    ("no transient count", lambda c: c.pop("transient_runs"), "transient_runs None"),
    ("no side states", lambda c: c["arcs"][1].pop("side_trials"), "side_trials"),
    ("no seq", lambda c: c.pop("seq"), "search_limit"),
])
def test_count_past_limit_fails(name, fn, want):
    probs = _counts(fn)
    assert any(want in p for p in probs), f"{name}: {probs}"


def test_seconds_decide_nothing():
    """A corner that took a day of CPU passes on its counts; the same counts one past a limit fail at any speed."""
    fast = _counts(lambda c: c.update(cpu_seconds=0.01, seconds=0.01))
    slow = _counts(lambda c: c.update(cpu_seconds=86400.0, seconds=86400.0))
    assert fast == slow == []
    assert _counts(lambda c: [c.update(cpu_seconds=0.01), _set_pulse(c, 1, 2 * (1 + LIM) + 1)])
