"""The committed Liberty files against the spec: units, thresholds, operating conditions, voltage maps, limits,
7 x 7 indices, areas, pg_pins, functions, arcs and one leakage state per input state."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402

SPEC = session.spec()
LIB_CORNERS = sorted(k for k, v in SPEC["corners"].items() if {"timing", "leakage"} & set(v["use"]))


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_matches_spec(corner):
    fails = checks.spec_check(session.LIB_DIR / session.lib_name(corner), SPEC, corner, session.cell_intents())
    assert not fails, "\n".join(fails)


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_cells_complete(corner):
    lib = L.read(session.LIB_DIR / session.lib_name(corner))
    names = [g.name() for g in lib.groups("cell")]
    assert sorted(names) == sorted(session.cell_intents()), names
    for name, c in session.cell_intents().items():
        cg = L.cell(lib, name)
        if c["kind"] != "logic":
            assert cg.attr("is_physical_only") == "true" and cg.attr("dont_use") == "true"
            assert not cg.groups("pin") and not cg.groups("leakage_power")
        else:
            y = cg.group("pin", c["outputs"][0])
            for t in y.groups("timing"):
                assert t.attr("timing_sense") == "negative_unate"
                for k in checks.TIME_TABLES:
                    assert t.group(k) is not None, (name, k)
            for p in y.groups("internal_power"):
                for k in checks.POWER_TABLES:
                    assert p.group(k) is not None, (name, k)
