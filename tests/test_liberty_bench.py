"""Independent bench (tests/bench: its own SPICE decks, ngspice in batch mode, .meas) against the committed tt
Liberty: every arc at every table point (cell_rise, cell_fall, rise/fall_transition within resim_rel or
resim_abs_ns, whichever is larger; internal power within resim_rel), timing_sense, pin capacitance and leakage per
`when` within resim_rel; leakage per state also at the other leakage corners."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import session  # noqa: E402

SPEC = session.spec()
TOL = SPEC["tolerances"]


def test_bench_timing_corner():
    corner = session.timing_corner()
    res = session.results(corner, True)
    assert set(res) == {n for _, n in session.logic_cells()}
    fails = checks.resim_check(session.LIB_DIR / session.lib_name(corner), res, TOL["resim_rel"], TOL["resim_abs_ns"])
    assert not fails, "\n".join(fails[:30])


@pytest.mark.parametrize("corner", [c for c in session.leakage_corners() if c != session.timing_corner()])
def test_bench_leakage_corner(corner):
    res = session.results(corner, False)
    fails = checks.resim_check(session.LIB_DIR / session.lib_name(corner), res, TOL["resim_rel"], TOL["resim_abs_ns"])
    assert not fails, "\n".join(fails[:30])


def test_bench_uses_extracted_netlist_when_present():
    res = session.results(session.timing_corner(), True)
    for name, r in res.items():
        ext = session.ROOT / "build" / "ext" / "nom" / f"{name}.spice"
        assert r["netlist"] == ("extracted" if ext.is_file() else "schematic")
