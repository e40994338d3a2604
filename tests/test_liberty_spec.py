"""The committed Liberty files against the spec: units, thresholds, operating conditions, voltage maps, limits,
7 x 7 indices, areas, pg_pins, functions, arcs and one leakage state per input state."""
import itertools
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "flow"))
import fullrail  # noqa: E402
import signoff  # noqa: E402
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402

SPEC = session.spec()
LIB_CORNERS = session.liberty_corners()   # used for timing, leakage or timing-hold (flow/libcorners.py)


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_matches_spec(corner):
    fails = checks.spec_check(session.LIB_DIR / session.lib_name(corner), SPEC, corner, session.cell_intents())
    assert not fails, "\n".join(fails)


def arc_sense(function, inputs, pin, when):
    """The timing_sense of `pin` -> the output in the input states where `when` holds (every state when None)."""
    f = fullrail.compile_function(function, inputs)
    w = fullrail.compile_function(when, inputs) if when else (lambda e: True)
    up = down = False
    for vec in itertools.product((0, 1), repeat=len(inputs)):
        e = dict(zip(inputs, vec))
        if e[pin] or not w(e):
            continue
        f0, f1 = f(e), f(dict(e, **{pin: 1}))
        up, down = up or (f1 and not f0), down or (f0 and not f1)
    return {(True, False): "positive_unate", (False, True): "negative_unate"}.get((up, down), "non_unate")


def sequential_problems(cg, c):
    """What a sequential cell's Liberty group lacks (crates/gc-char/src/liberty.rs): the ff group of its [ff] table,
    the clock pin with clock : true and both minimum pulse widths, setup_rising and hold_rising on the data pin (rise
    and fall), recovery_rising and removal_rising on the clear pin with the clear's minimum pulse width, the output with
    the intent's function, its rising_edge (non_unate) and clear arcs and its internal power related to the clock, and
    12 leakage states."""
    ff = c["ff"]
    clk, d, clr = ff["clocked_on"], ff["next_state"], ff["clear"].lstrip("!")
    low = ff["clear"].startswith("!")
    out = []
    g = cg.groups("ff")
    if len(g) != 1 or g[0].args != ff["state"] or [g[0].attr(k) for k in ("clocked_on", "next_state", "clear")] != \
            [ff["clocked_on"], ff["next_state"], ff["clear"]]:
        out.append("ff group")
    pc, pd, pr = (cg.group("pin", p) for p in (clk, d, clr))
    if pc is None or pc.attr("clock") != "true" or pc.attr("min_pulse_width_high") is None or pc.attr("min_pulse_width_low") is None:
        out.append(f"pin {clk}: clock, min_pulse_width_high/low")

    def types(pg, related):
        return {t.attr("timing_type"): t for t in (pg.groups("timing") if pg else []) if t.attr("related_pin") == related}

    td = types(pd, clk)
    for tt in ("setup_rising", "hold_rising"):
        if tt not in td or td[tt].group("rise_constraint") is None or td[tt].group("fall_constraint") is None:
            out.append(f"pin {d}: {tt} rise and fall_constraint")
    tr = types(pr, clk)
    edge = "rise_constraint" if low else "fall_constraint"
    for tt in ("recovery_rising", "removal_rising"):
        if tt not in tr or tr[tt].group(edge) is None:
            out.append(f"pin {clr}: {tt} {edge}")
    if pr is None or pr.attr(f"min_pulse_width_{'low' if low else 'high'}") is None:
        out.append(f"pin {clr}: min_pulse_width")
    for o in c["outputs"]:
        q = cg.group("pin", o)
        tq = {t.attr("timing_type"): t for t in (q.groups("timing") if q else [])}
        if q is None or q.attr("function") != c["function"] or set(tq) != {"rising_edge", "clear"}:
            out.append(f"pin {o}: function, rising_edge and clear arcs")
            continue
        if tq["rising_edge"].attr("related_pin") != clk or tq["rising_edge"].attr("timing_sense") != "non_unate":
            out.append(f"pin {o}: rising_edge from {clk}, non_unate")
        if tq["clear"].attr("related_pin") != clr or tq["clear"].attr("timing_sense") != ("positive_unate" if low else "negative_unate"):
            out.append(f"pin {o}: clear from {clr}")
        if not any(p.attr("related_pin") == clk for p in q.groups("internal_power")):
            out.append(f"pin {o}: internal_power related to {clk}")
    if len(cg.groups("leakage_power")) != 12:
        out.append(f"{len(cg.groups('leakage_power'))} leakage states, 12 expected")
    return out


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_cells_complete(corner):
    """Every cell; every output with its timing groups (one per input, or, for a non-unate output, one per input and
    sensitising state with its when and sdf_cond) whose timing_sense follows the function in that state, and an
    internal_power group per timing group."""
    lib = L.read(session.LIB_DIR / session.lib_name(corner))
    names = [g.name() for g in lib.groups("cell")]
    assert sorted(names) == sorted(session.cell_intents()), names
    for name, c in session.cell_intents().items():
        cg = L.cell(lib, name)
        if c["kind"] == "sequential":
            assert not sequential_problems(cg, c), (name, sequential_problems(cg, c))
            continue
        if c["kind"] != "logic":
            assert cg.attr("is_physical_only") == "true" and cg.attr("dont_use") == "true"
            assert not cg.groups("pin") and not cg.groups("leakage_power")
            continue
        fns = signoff.output_functions(c, f"cells/{c['short']}/cell.toml")
        for out, fn in fns.items():
            y = cg.group("pin", out)
            assert y is not None, (name, out)
            arcs = [(t.attr("related_pin"), t.attr("when")) for t in y.groups("timing")]
            for pin in c["inputs"]:
                if arc_sense(fn, c["inputs"], pin, None) == "non_unate":
                    # one arc per sensitising state, each unate
                    whens = sorted(w for p, w in arcs if p == pin)
                    assert whens and None not in whens, (name, out, pin, whens)
                else:
                    assert [w for p, w in arcs if p == pin] == [None], (name, out, pin, arcs)
            for t in y.groups("timing"):
                pin, when = t.attr("related_pin"), t.attr("when")
                assert t.attr("timing_sense") == arc_sense(fn, c["inputs"], pin, when), (name, out, pin, when)
                assert (when is None) == (t.attr("sdf_cond") is None), (name, out, pin)
                for k in checks.TIME_TABLES:
                    assert t.group(k) is not None, (name, k)
            powers = [(p.attr("related_pin"), p.attr("when")) for p in y.groups("internal_power")]
            assert sorted(powers, key=str) == sorted(arcs, key=str), (name, out, powers, arcs)
            for p in y.groups("internal_power"):
                for k in checks.POWER_TABLES:
                    assert p.group(k) is not None, (name, k)


SEQ_CELLS = {n: c for n, c in session.cell_intents().items() if c.get("kind") == "sequential"}


def _seq_text():
    """The committed timing corner's Liberty text and a sequential cell's (name, intent)."""
    assert SEQ_CELLS, "no sequential cell folder"
    name, c = next(iter(SEQ_CELLS.items()))
    return (session.LIB_DIR / session.lib_name(session.timing_corner())).read_text(), name, c


def _seq_group(text, name):
    return L.cell(L.parse(text), name)


def test_sequential_group_passes_as_written():
    text, name, c = _seq_text()
    assert sequential_problems(_seq_group(text, name), c) == []


@pytest.mark.parametrize("damage,want", [
    (lambda t: t.replace('clocked_on : "CLK";', 'clocked_on : "D";', 1), "ff group"),
    (lambda t: t.replace("clock : true;", "", 1), "clock"),
    (lambda t: t.replace("min_pulse_width_high", "min_pulse_width_hi", 1), "min_pulse_width_high/low"),
    (lambda t: t.replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";', 1), "hold_rising"),
    (lambda t: t.replace('timing_type : "removal_rising";', 'timing_type : "removal_falling";', 1), "removal_rising"),
    (lambda t: t.replace('timing_sense : "non_unate";', 'timing_sense : "positive_unate";', 1), "rising_edge from"),
    (lambda t: t.replace('timing_type : "clear";\n                cell_fall', 'timing_type : "preset";\n                cell_fall', 1),
     "rising_edge and clear arcs"),
    (lambda t: t.replace("leakage_power () {", "leakage_powr () {", 1), "11 leakage states"),
])
def test_damaged_sequential_group_fails(damage, want):
    text, name, c = _seq_text()
    k = text.index(f'cell ("{name}")')
    bad = text[:k] + damage(text[k:])
    assert bad != text, "the damage did not apply"
    probs = sequential_problems(_seq_group(bad, name), c)
    assert any(want in p for p in probs), probs
