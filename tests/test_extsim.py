"""Post-extraction function check: ngspice on Magic's extracted netlist (with parasitic capacitance) drives every
input vector and checks every output against cell.toml's function within full_rail_fraction of the rail, at the
spec's post-extraction-function corners; and the full-rail gate on synthetic values just past / inside the limit."""
import sys
import tomllib

import pytest

from conftest import LOGIC, ROOT, report

sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402
import signoff  # noqa: E402


@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_function(cell, spec):
    r = report("extsim", cell)
    assert r["pass"], r["detail"]
    frac = spec["characterisation"]["full_rail_fraction"]
    assert r["figure"]["worst_deviation_frac"] <= frac
    for corner, cv in spec["corners"].items():
        if "post-extraction-function" in cv.get("use", []):
            assert corner in r["detail"], f"corner {corner} not checked"


@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_netlist_for_characterisation(cell, spec):
    """build/ext/<rc>/<name>.spice: a .subckt with the cell's name, its ports, X devices with w/l in um."""
    r = report("ext", cell)
    assert r["pass"], r["detail"]
    c = signoff.load_cell(cell)
    for rc in signoff.rc_corners(spec):
        p = ROOT / "build" / "ext" / rc / f"{c['name']}.spice"
        assert p.exists(), p
        text = p.read_text()
        assert signoff.check_ext_netlist(text, c) == []
        assert r["figure"]["caps"] > 0, "no parasitic capacitance extracted"


def load_cases():
    with open(ROOT / "tests" / "cases" / "fullrail_edges.toml", "rb") as f:
        return tomllib.load(f)["case"]


@pytest.mark.parametrize("case", load_cases(), ids=lambda c: c["name"])
def test_full_rail_gate_edges(case, spec):
    """An output `times` x full_rail_fraction of VDD away from its rail: 1.01 fails, 0.99 passes, on each rail."""
    frac = spec["characterisation"]["full_rail_fraction"]
    for corner, cv in spec["corners"].items():
        if "post-extraction-function" not in cv.get("use", []):
            continue
        vdd = cv["vdd_v"]
        away = case["times"] * frac * vdd
        v = vdd - away if case["rail"] == "VDD" else away
        ok, dev = fullrail.check(v, vdd, case["rail"] == "VDD", frac)
        assert ok == case["pass"], (corner, v, dev)


def test_function_parser():
    f = fullrail.compile_function("!(A&B)", ["A", "B"])
    assert [f({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [True, True, True, False]
    g = fullrail.compile_function("!A", ["A"])
    assert [g({"A": a}) for a in (0, 1)] == [True, False]
    with pytest.raises(ValueError):
        fullrail.compile_function("!(A&C)", ["A", "B"])
