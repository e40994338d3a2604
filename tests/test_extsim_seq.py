"""Post-extraction function check of the sequential cells (kind = "sequential"): the sequence of input states that
the [ff] table of cell.toml gives (capture 0 and 1, reset while clocked and while idle, release and capture after it,
the state held with the clock stopped), inputs through the spec's driving cell, Q within full_rail_fraction of the
rail the table's state gives, at every post-extraction-function corner; its must-fail cases
(tests/damage/extsim_damage.py, `make extsim-damage`: patches that remove the slave's feedback or the reset device from
a copy of the schematic, a garbled and a missing netlist); the [ff] reader and the expected state on their own."""
import itertools
import sys

import pytest

from conftest import INTENTS, ROOT, report

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import extsim_damage  # noqa: E402  (the must-fail copies)
import fullrail  # noqa: E402
import signoff  # noqa: E402

SEQ = [c for c, i in INTENTS.items() if i.get("kind") == "sequential"]


def test_sequential_cells_exist():
    """The mission's flop is a folder with kind = "sequential" (the parametrised checks below run on it)."""
    assert SEQ, "no cells/<cell>/cell.toml with kind = \"sequential\""


@pytest.mark.parametrize("cell", SEQ)
def test_extracted_function_sequential(cell, spec):
    r = report("extsim", cell)
    assert r["pass"], r["detail"]
    c = signoff.load_cell(cell)
    f, _ = signoff.seq_intent(cell, c)
    seq = fullrail.ff_sequence(f, c["inputs"])
    corners = [n for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])]
    frac = spec["characterisation"]["full_rail_fraction"]
    fig = r["figure"]
    assert sorted(fig["per_corner"]) == sorted(corners)
    assert all(set(pc) == set(c["outputs"]) and max(pc.values()) <= frac for pc in fig["per_corner"].values()), fig
    n_dc = 2 ** (len(c["inputs"]) - 1)
    assert fig["windows"] == len(seq) and fig["hold_windows"] == sum(w["hold"] for w in seq) > 0
    assert fig["checks"] == (len(seq) + n_dc) * len(c["outputs"]) * len(corners), fig
    assert f"through {spec['block']['sdc']['driving_cell']}" in r["detail"]
    # the netlist judged is the extraction, not the schematic
    assert f"build/ext/" in r["detail"] and f"cells/{cell}/" not in r["detail"].split("netlists", 1)[1]


def test_sequence_covers_the_cases():
    """The sequence (in the [ff] roles) holds every case the check is for, each with the state the table gives."""
    f = fullrail.ff_intent({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
                           ["CLK", "D", "RESET_B"], "x")
    seq = fullrail.ff_sequence(f, ["CLK", "D", "RESET_B"])
    by = {}
    for prev, w in zip(seq, seq[1:]):
        by.setdefault(w["label"], []).append((prev, w))
    rise = lambda p, w: p["inputs"]["CLK"] == 0 and w["inputs"]["CLK"] == 1  # noqa: E731
    # capture 1 from Q = 0 and capture 0 from Q = 1 (the value changes), and captures that keep it
    assert any(rise(p, w) and not p["iq"] and w["iq"] and w["inputs"]["RESET_B"] for p, w in zip(seq, seq[1:]))
    assert any(rise(p, w) and p["iq"] and not w["iq"] and w["inputs"]["RESET_B"] for p, w in zip(seq, seq[1:]))
    # reset while clocked (CLK high) and while idle (CLK low), each from Q = 1
    for clk in (0, 1):
        assert any(p["iq"] and p["inputs"]["RESET_B"] and not w["inputs"]["RESET_B"] and w["inputs"]["CLK"] == clk
                   and not w["iq"] for p, w in zip(seq, seq[1:])), clk
    # a clock edge during reset keeps Q = 0 with D = 1
    assert any(rise(p, w) and not w["inputs"]["RESET_B"] and w["inputs"]["D"] and not w["iq"]
               for p, w in zip(seq, seq[1:]))
    # release with the clock low and high, each followed (the next rising edge) by a capture of 1
    for clk in (0, 1):
        k = next(k for k in range(1, len(seq)) if not seq[k - 1]["inputs"]["RESET_B"] and seq[k]["inputs"]["RESET_B"]
                 and seq[k]["inputs"]["CLK"] == clk)
        nxt = next(j for j in range(k + 1, len(seq)) if rise(seq[j - 1], seq[j]))
        assert seq[nxt]["iq"] == bool(seq[nxt]["inputs"]["D"]) and not seq[k]["iq"], (clk, k, nxt)
    # the state held with the clock stopped high and low, at 0 and 1, D opposite to it
    holds = {(w["inputs"]["CLK"], w["iq"], w["inputs"]["D"]) for w in seq if w["hold"]}
    assert holds >= {(1, True, 0), (0, True, 0), (1, False, 1), (0, False, 1)}, holds
    # one input changes per window
    for p, w in zip(seq, seq[1:]):
        assert sum(p["inputs"][x] != w["inputs"][x] for x in p["inputs"]) <= 1


def test_expected_state_follows_the_table():
    """The expected state comes from the [ff] table: the same roles with every pin's sense inverted (clock on its
    falling edge, data inverted, clear active high) give the inverted pin levels and the same states."""
    plain = fullrail.ff_intent({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
                                "clear": "!RESET_B"}, ["CLK", "D", "RESET_B"], "x")
    inv = fullrail.ff_intent({"state": ["S", "SN"], "clocked_on": "!CK", "next_state": "!DN", "clear": "R"},
                             ["CK", "DN", "R"], "x")
    a, b = fullrail.ff_sequence(plain, ["CLK", "D", "RESET_B"]), fullrail.ff_sequence(inv, ["CK", "DN", "R"])
    assert [w["iq"] for w in a] == [w["iq"] for w in b]
    for x, y in zip(a, b):
        assert [1 - v for v in x["inputs"].values()] == list(y["inputs"].values())
    # ff_next on its own: clear first, then the rising edge of clocked_on, else hold
    for clk0, clk1, d, r, iq in itertools.product((0, 1), (0, 1), (0, 1), (0, 1), (False, True)):
        before, after = {"CLK": clk0, "D": d, "RESET_B": r}, {"CLK": clk1, "D": d, "RESET_B": r}
        want = False if not r else bool(d) if (clk1 and not clk0) else iq
        assert fullrail.ff_next(plain, before, after, iq) == want


@pytest.mark.parametrize("ff, needle", [
    ({"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, "missing key 'state'"),
    ({"state": ["IQ", "IQN"], "next_state": "D"}, "missing key 'clocked_on'"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"}, "unsupported key"),
    ({"state": ["IQ"], "clocked_on": "CLK", "next_state": "D"}, "state"),
    ({"state": ["IQ", "D"], "clocked_on": "CLK", "next_state": "D"}, "state"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK&D", "next_state": "D"}, "one input pin"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "X"}, "next_state"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK|!CLK", "next_state": "D"}, "constant"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "CLK"}, "same pin"),
    ({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": 1}, "next_state"),
])
def test_ff_table_refused(ff, needle):
    with pytest.raises(ValueError) as e:
        fullrail.ff_intent(ff, ["CLK", "D", "RESET_B"], "cells/x/cell.toml")
    assert needle in str(e.value) and "cells/x/cell.toml" in str(e.value), str(e.value)


def test_sequence_needs_a_clear():
    f = fullrail.ff_intent({"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}, ["CLK", "D"], "x")
    with pytest.raises(ValueError, match="clear"):
        fullrail.ff_sequence(f, ["CLK", "D"])


@pytest.mark.parametrize("cell", SEQ)
def test_damage_cases_caught(cell):
    """Each patch (a deliberate test bug on a copy of the schematic) fails the check in the windows it names; the
    unpatched copy passes; a garbled and a missing netlist stop the check (exit 2, no report, nothing judged)."""
    cases = list(extsim_damage.patches(cell)) + ["schematic", "garbled", "missing"]
    assert {"no_slave_feedback", "no_reset_device"} <= set(cases)
    for case in cases:
        r = report("damage", f"extsim_{cell}_{case}")
        assert r["pass"], f"{case}: {r['want']}: exit {r['exit']}: {r['detail']}"
        assert r["exit"] == (0 if case == "schematic" else 2 if case in ("garbled", "missing") else 1), r


@pytest.mark.parametrize("cell", SEQ)
def test_patches_say_they_are_test_bugs(cell):
    for case, (p, expect) in extsim_damage.patches(cell).items():
        first = p.read_text().splitlines()[0]
        assert first.startswith("# DELIBERATE TEST BUG"), (p, first)
        assert expect, p


@pytest.mark.parametrize("cell", SEQ)
def test_missing_netlist_stops(cell, tmp_path):
    """A netlist that does not exist: the step cannot run (exit 2), it writes no report."""
    rc = signoff.main(["extsim", cell, "--netlist", str(tmp_path / "none.spice"), "--tag", "t_missing",
                       "--reports", str(tmp_path)])
    assert rc == 2 and not (tmp_path / "extsim" / "t_missing.json").exists()


def test_garble_cuts_the_netlist():
    text = ".subckt x A Y\nX1 a b c d m\nX2 a b c d m\nX3 a b c d m\nX4 a b c d m\n.ends x\n"
    g = extsim_damage.garble(text, "x")
    assert ".ends" not in g and g.count("\nX") == 2


def seq_fns():
    return {"Q": fullrail.compile_function("IQ", ["CLK", "D", "RESET_B", "IQ", "IQN"])}


@pytest.mark.parametrize("times, pass_", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("iq", [False, True])
def test_sequence_gate_edges(times, pass_, iq, spec):
    """Q `times` x full_rail_fraction of VDD from the rail the state gives: 0.99 passes, 1.01 fails, on each rail, in
    a settle, a hold and a dc check; Q on the other rail (the wrong state) fails."""
    frac = spec["characterisation"]["full_rail_fraction"]
    vdd = 3.3
    away = times * frac * vdd
    v = vdd - away if iq else away
    inp = {"CLK": 0, "D": 1, "RESET_B": 1}
    checks = [(k, "w", inp, iq, [v]) for k in ("settle", "hold", "dc")]
    res, fails = fullrail.evaluate_seq(checks, ["Q"], seq_fns(), ["IQ", "IQN"], ["CLK", "D", "RESET_B"], vdd, frac)
    assert [r["pass"] for r in res] == [pass_] * 3 and len(fails) == (0 if pass_ else 3)
    wrong = [("settle", "w", inp, iq, [0.0 if iq else vdd])]
    _, fails = fullrail.evaluate_seq(wrong, ["Q"], seq_fns(), ["IQ", "IQN"], ["CLK", "D", "RESET_B"], vdd, frac)
    assert len(fails) == 1 and ("expected VDD" if iq else "expected GND") in fails[0]


@pytest.mark.parametrize("order", [0, 1])
def test_sequence_worst_is_the_largest(order):
    """The reported worst deviation is the largest of unequal ones, whichever comes first."""
    vals = [0.002 * 3.3, 0.004 * 3.3][::1 if order else -1]
    inp = {"CLK": 1, "D": 0, "RESET_B": 1}
    checks = [("settle", f"w{k}", inp, False, [v]) for k, v in enumerate(vals)]
    res, _ = fullrail.evaluate_seq(checks, ["Q"], seq_fns(), ["IQ", "IQN"], ["CLK", "D", "RESET_B"], 3.3, 0.01)
    assert fullrail.worst_by_signal(res, ["Q"])["Q"] == pytest.approx(0.004)


@pytest.mark.parametrize("order", [0, 1])
def test_sequence_verdict_worst_both_orders(order):
    """The step's figures (signoff.extsim_verdict, as step_extsim_seq takes them): per corner the largest deviation of
    Q, and the largest over the corners, in both orders of the checks and of the corners; a swap of min and max
    fails here."""
    inp = {"CLK": 1, "D": 0, "RESET_B": 1}
    by = {}
    for cn, devs in (("c1", [0.002, 0.004]), ("c2", [0.006, 0.001])):
        checks = [("settle", f"w{k}", inp, False, [d * 3.3]) for k, d in enumerate(devs[::1 if order else -1])]
        by[cn] = fullrail.evaluate_seq(checks, ["Q"], seq_fns(), ["IQ", "IQN"], ["CLK", "D", "RESET_B"], 3.3, 0.01)
    for items in (list(by.items()), list(by.items())[::-1]):
        ok, res, pc, worst, fails = signoff.extsim_verdict(dict(items), ["Q"])
        assert ok and pc["c1"]["Q"] == pytest.approx(0.004) and pc["c2"]["Q"] == pytest.approx(0.006)
        assert worst == pytest.approx(0.006) and {r["corner"] for r in res} == {"c1", "c2"}


def test_worst_by_signal_fails_closed():
    """A signal with no result has no worst deviation (never a zero)."""
    with pytest.raises(ValueError, match="deviation of QN"):
        fullrail.worst_by_signal([{"signal": "Q", "deviation": 0.001}], ["Q", "QN"])


SEQ_SIDES = [(True, -1), (True, 1), (False, 1), (False, -1)]   # (Q at VDD, side): below/above VDD, above/below GND


def seq_checks(cell, vdd, frac, plant=None):
    """The step's checks of a sequential cell (its [ff] sequence and the dc states with the clear true), Q at the
    state's rail 0.99 x frac x VDD away on alternating sides; plant = (kind, at VDD, side, times): the last check of
    that kind whose Q should be at that rail put `times` x frac x VDD from it on that side."""
    c = signoff.load_cell(cell)
    f, fns = signoff.seq_intent(cell, c)
    ins = c["inputs"]
    others = [p for p in ins if p != f["reset"]]
    checks = [("dc", "clear true", dict(zip(others, b), **{f["reset"]: f["reset_on"]}), False)
              for b in itertools.product((0, 1), repeat=len(others))]
    checks += [("hold" if w["hold"] else "settle", w["label"] or f"window {k}", w["inputs"], w["iq"])
               for k, w in enumerate(fullrail.ff_sequence(f, ins))]
    want = [[bool(fns[o](dict(inp, **{f["state"][0]: bool(iq), f["state"][1]: not iq}))) for o in c["outputs"]]
            for _, _, inp, iq in checks]
    at = lambda w, d: (vdd if w else 0.0) + d * frac * vdd  # noqa: E731
    vals = [[at(w, 0.99 * (-1) ** (k + j) * (-1 if w else 1)) for j, w in enumerate(ws)] for k, ws in enumerate(want)]
    if plant:
        kind, high, side, times = plant
        k = max(k for k, ch in enumerate(checks) if ch[0] == kind and want[k][0] == high)
        vals[k][0] = at(high, side * times)
    return [(*ch, v) for ch, v in zip(checks, vals)], c, f, fns


def seq_plants():
    """(cell, kind, at VDD, side) for every kind of check and rail the first output is at in some check of that kind
    (the dc states hold the clear true: Q is at GND there only)."""
    out = []
    for cell in SEQ:
        base, c, f, fns = seq_checks(cell, 3.3, 0.01)
        at = {(ch[0], bool(fns[c["outputs"][0]](dict(ch[2], **{f["state"][0]: bool(ch[3]), f["state"][1]: not ch[3]}))))
              for ch in base}
        out += [(cell, kind, high, side) for kind in ("dc", "settle", "hold") for high, side in SEQ_SIDES
                if (kind, high) in at]
    return out


@pytest.mark.parametrize("cell, kind, high, side", seq_plants())
@pytest.mark.parametrize("times", [1.01, 0.99])
def test_one_check_past_the_rail_band(cell, kind, high, side, times, spec):
    """At each post-extraction-function corner of the spec, one check of the first output (a dc state, a settle or a
    hold window) `times` x full_rail_fraction x VDD from the rail its state gives, on each side of each rail it can
    be at, while every other check at every corner sits 0.99 x the fraction away: 1.01 fails the check at that corner
    alone (and is its worst), 0.99 passes."""
    frac = spec["characterisation"]["full_rail_fraction"]
    corners = {n: v for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])}
    _, c, f, fns = seq_checks(cell, 3.3, frac)
    for hit in corners:
        by = {}
        for cn, cv in corners.items():
            checks, _, _, _ = seq_checks(cell, cv["vdd_v"], frac, (kind, high, side, times) if cn == hit else None)
            by[cn] = fullrail.evaluate_seq(checks, c["outputs"], fns, f["state"], c["inputs"], cv["vdd_v"], frac)
        ok, _, pc, worst, fails = signoff.extsim_verdict(by, c["outputs"])
        if times > 1:
            assert not ok and len(fails) == 1 and fails[0].startswith(f"{hit} ") and f", {kind})" in fails[0], fails
            assert worst == pytest.approx(times * frac) == pc[hit][c["outputs"][0]]
        else:
            assert ok and not fails and worst == pytest.approx(0.99 * frac), fails
