"""Independent bench (tests/bench: its own SPICE decks, ngspice in batch mode, .meas) against the committed tt
Liberty: every arc at every table point (cell_rise, cell_fall, rise/fall_transition within resim_rel or
resim_abs_ns, whichever is larger; internal power within resim_rel), timing_sense, pin capacitance and leakage per
`when` within resim_rel; the other Liberty corners at the tables' corner and middle points and every leakage state.
A cell with pass inputs (cplxor2_1) is re-simulated by tests/bench/passin.py: inputs driven through the spec's driving
cell, index_1 at the pin, one arc per timing group's `when`, energy through the pins, capacitance with every output
at its max_capacitance.
One command for a Liberty folder: python3 tests/bench/check.py --lib-dir DIR --cell cplxor2_1."""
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
    missing = {n for _, n in session.logic_cells()} - set(res)
    assert not missing, f"logic cells not in lib/{session.lib_name(corner)}, so not re-simulated: {sorted(missing)}"
    fails = checks.resim_check(session.LIB_DIR / session.lib_name(corner), res, TOL["resim_rel"], TOL["resim_abs_ns"])
    assert not fails, "\n".join(fails[:30])


OTHER = sorted(k for k, v in SPEC["corners"].items()
               if ({"timing", "leakage"} & set(v["use"])) and k != session.timing_corner())


@pytest.mark.parametrize("corner", OTHER)
def test_bench_other_corners(corner):
    """The other Liberty corners (other models, temperature, supply, RC): timing corners at the table's corner and
    middle points (session.SPOT_POINTS) and every leakage state; leakage-only corners their leakage states."""
    mode = "spot" if "timing" in SPEC["corners"][corner]["use"] else False
    res = session.results(corner, mode)
    fails = checks.resim_check(session.LIB_DIR / session.lib_name(corner), res, TOL["resim_rel"], TOL["resim_abs_ns"])
    assert not fails, "\n".join(fails[:30])


def test_bench_uses_extracted_netlist_when_present():
    res = session.results(session.timing_corner(), True)
    for name, r in res.items():
        ext = session.ROOT / "build" / "ext" / "nom" / f"{name}.spice"
        assert r["netlist"] == ("extracted" if ext.is_file() else "schematic")
