"""KLayout LVS on device sizes, for every drawn cell (found by folder: cells/*/cell.toml kind = "logic" or
"sequential"), through flow/klayout/lvs_kl.py with OpenROAD-flow-scripts' sky130hd deck (unchanged) against a copy
of lib/guardcell.cdl:
- one device's W moved just past the tolerance the deck gives its device class (its `tolerance(...)` lines, read at
  run time by lvs_kl.deck_tolerances), once wider and once narrower, must fail; the same for its L;
- the same device moved just inside that tolerance passes (the control). The deck gives the cells' classes
  (nfet_g5v0d10v5, pfet_g5v0d10v5) no tolerance: KLayout then passes only an equal value, the must-fail move is one
  step of the layout grid (tech/rules.toml grid_um, the least a drawn device can differ by) and the control is the
  unmoved CDL, the build's own run (its report is read).
The device is the first of the cell's .SUBCKT with no parallel twin (tests/damage/damage_lvs.py size). The deck
extracts the cell's GDS on each run (it takes no netlist made before): four runs per cell.
"""
import json
import os
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, DRAWN, INTENTS, ROOT, lvs_kl_copy

sys.path.insert(0, str(ROOT / "flow" / "klayout"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import damage_lvs  # noqa: E402
import lvs_kl  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
CDL = ROOT / "lib" / "guardcell.cdl"
EDGE = 0.1   # with a deck tolerance, the cases sit this fraction of it past it and short of it


def grid_um():
    with open(ROOT / "tech" / "rules.toml", "rb") as f:
        g = tomllib.load(f)["meta"]["grid_um"]
    assert 0 < g < 0.1, g
    return g


def moves(value, model, prop):
    """(past, inside) absolute moves of `value` for the deck's tolerance of `model`'s `prop`; inside None when the
    deck sets none (only the unmoved value is inside)."""
    a, r = lvs_kl.deck_tolerances(lvs_kl.deck_path().read_text(), model)[prop.upper()]
    limit = a + r * value
    if limit == 0:
        return grid_um(), None
    return limit * (1 + EDGE), limit * (1 - EDGE)


def run_kl(cell, text, tag, tmp_path):
    return lvs_kl_copy(cell, text, tag, tmp_path)


CASES = [(prop, side, where) for prop in ("w", "l") for side in ("wider", "narrower") for where in ("past", "inside")]


@pytest.mark.parametrize("prop,side,where", CASES, ids=[f"{p}-{s}-{w}" for p, s, w in CASES])
@pytest.mark.parametrize("cell", DRAWN)
def test_klayout_size_edges(cell, prop, side, where, tmp_path):
    top = INTENTS[cell]["name"]
    gds = BUILD / "cells" / cell / f"{top}.gds"
    assert gds.is_file(), f"no {gds.relative_to(ROOT)} (run `make cells`)"
    text = CDL.read_text()
    dev = damage_lvs.size(text, top, prop, 1.0)[2]
    value = float(dev[6][prop])
    past, inside = moves(value, dev[5], prop)
    if where == "inside" and inside is None:
        # no move is inside a tolerance of zero: the control is the unmoved CDL, the build's own run
        p = BUILD / "reports" / "lvs_klayout" / f"{cell}.json"
        assert p.is_file(), f"no report {p.relative_to(ROOT)}: run `make lvs-klayout`"
        r = json.loads(p.read_text())
        assert r["pass"] and r["figure"]["cdl"]["lib/guardcell.cdl"]["deck"] == "match", r["detail"]
        return
    move = past if where == "past" else inside
    new, what, _ = damage_lvs.size(text, top, prop, (value + move if side == "wider" else value - move) / value)
    assert new != text
    r = run_kl(cell, new, f"size_{cell}_{prop}_{side}_{where}", tmp_path)
    if where == "past":
        assert not r["pass"], f"{cell}: CDL with {what} passed KLayout LVS: {r['detail']}"
        # failed on the device: KLayout pairs it, with a warning on its parameters
        assert "devices " in r["detail"], r["detail"]
    else:
        assert r["pass"], f"{cell}: CDL with {what} failed KLayout LVS: {r['detail']}"


# ------------------------------------------------------------------------------- the deck's tolerance, garbled
def test_deck_tolerance_reader():
    text = ('# tolerance(device_class_name, parameter_name)\n'
            'tolerance("nfet_g5v0d10v5", "W", :absolute =&gt; 1.nm, :relative =&gt; 0.002)\n'
            'tolerance("nfet_g5v0d10v5", "L", :relative => 0.01)\n'
            'tolerance("pfet_01v8", "W", :absolute => 5.nm)\n')
    t = lvs_kl.deck_tolerances(text, "nfet_g5v0d10v5")
    assert t["W"] == pytest.approx((0.001, 0.002)) and t["L"] == (0.0, 0.01), t
    assert lvs_kl.deck_tolerances(text, "pfet_g5v0d10v5") == {"W": (0.0, 0.0), "L": (0.0, 0.0)}


@pytest.mark.parametrize("line", ['tolerance("nfet_g5v0d10v5", "W", :absolute => one.nm)',
                                  'tolerance("nfet_g5v0d10v5" "W")',
                                  'tolerance("nfet_g5v0d10v5", "W", :fraction => 0.01)',
                                  'tolerance(nfet_g5v0d10v5, "W")'])
def test_deck_tolerance_reader_stops_on_garbled_line(line):
    with pytest.raises(lvs_kl.CannotRun):
        lvs_kl.deck_tolerances(line + "\n", "nfet_g5v0d10v5")


def test_missing_deck_stops_klayout_lvs(tmp_path):
    """FLOW_HOME at an empty folder: lvs_kl.py cannot run (exit 2, 'nokit'), never passes."""
    env = dict(os.environ, FLOW_HOME=str(tmp_path))
    p = subprocess.run([PY, str(ROOT / "flow" / "klayout" / "lvs_kl.py"), DRAWN[0], "--tag", "nodeck",
                        "--reports", str(tmp_path / "reports")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 2 and "nokit" in p.stderr, (p.returncode, p.stderr)
