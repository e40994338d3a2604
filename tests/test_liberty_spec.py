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
