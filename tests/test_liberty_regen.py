"""Regeneration gate: every figure of the committed lib/*.lib within liberty_regen_rel (or liberty_regen_abs_ns for
times, whichever is larger) of the regenerated build/lib/*.lib; the committed Verilog and CDL equal the
regenerated ones; Verilog specify delays equal the Liberty values they come from."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import session  # noqa: E402
import view_regen  # noqa: E402  (the regeneration compare of the text views)

SPEC = session.spec()
LIB_CORNERS = session.liberty_corners()   # used for timing, leakage or timing-hold (flow/libcorners.py)
LIBNAME = SPEC["library"]["name"]


def regenerated(name):
    p = session.REGEN_DIR / name
    assert p.is_file(), f"no regenerated {p.relative_to(session.ROOT)}: run `make char` first"
    return p


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_regenerates(corner):
    tol = SPEC["tolerances"]
    name = session.lib_name(corner)
    committed = session.LIB_DIR / name
    assert committed.is_file(), f"lib/{name} is not committed"
    fails = checks.regen_check(committed, regenerated(name), tol["liberty_regen_rel"], tol["liberty_regen_abs_ns"])
    assert not fails, f"lib/{name} differs from build/lib/{name} (run `make lib-update`):\n" + "\n".join(fails[:20])


@pytest.mark.parametrize("view", [f"{LIBNAME}.v", f"{LIBNAME}.cdl"])
def test_views_regenerate(view):
    """Byte for byte, and both files whole with one unit per cell (tests/view_regen.py)."""
    names = [c["name"] for c in session.cell_intents().values()]
    problems = view_regen.view_problems(session.LIB_DIR / view, session.REGEN_DIR / view, view.rsplit(".", 1)[1], names)
    assert not problems, "\n".join(problems) + "\n(run `make char`, then `make lib-update`)"


def test_verilog_delays_equal_liberty():
    corner = session.timing_corner()
    fails = checks.verilog_check(session.LIB_DIR / f"{LIBNAME}.v", session.LIB_DIR / session.lib_name(corner))
    assert not fails, "\n".join(fails)


def test_verilog_point_follows_spec():
    """The specify point's load is the index nearest [block.sdc] output_load_pf."""
    import re
    text = (session.LIB_DIR / f"{LIBNAME}.v").read_text()
    m = re.search(r"index_2\[(\d+)\] = ([0-9.]+) pF", text)
    assert m
    loads = SPEC["liberty"]["tables"]["output_load_pf_drive1"]
    want = min(range(len(loads)), key=lambda k: abs(loads[k] - SPEC["block"]["sdc"]["output_load_pf"]))
    assert int(m.group(1)) == want
