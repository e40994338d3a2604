"""DRC gates that must fail: damaged copies of good layouts (tests/damage/damage_drc.py) are built
here and each named gate must report a non-zero count of its rule, while the undamaged copy made
the same way passes the same gates:

  met1 spacing 5 nm below the rule   -> Magic drc(full) and the kit mr deck
  poly spacing 5 nm below the rule   -> Magic drc(full) and the kit mr deck
  gate L = 0.495 um                  -> Magic drc(full)
  nwell 5 nm too close to HV n+diff  -> the FEOL copy of sky130A.lydrc
and every case also by the check generated from the rule table, which alone catches a row whose
taps are farther apart than the tap policy (the 6 um latch-up distance; Magic checks 15 um).
"""
import json
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

EXPECT = {
    "met1_space": {"drc_magic": "met1.2", "drc_mr": "m1.2", "drc_table": "met1_space"},
    "poly_space": {"drc_magic": "poly.2", "drc_mr": "poly.2", "drc_table": "poly_space"},
    "gate_length": {"drc_magic": "poly.13", "drc_table": "gate_length_hv"},
    "nwell_ndiff": {"drc_lydrc": "hvdifftap.18", "drc_table": "nwell_space_ndiff_hv"},
    "tap_distance": {"drc_table": "latchup_ptap"},
}


@pytest.fixture(scope="module")
def damage_reports():
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "damage" / "damage_drc.py"), "--build", str(BUILD)],
                       capture_output=True, text=True)
    assert p.returncode in (0, 1), f"damage_drc.py could not run:\n{p.stdout}\n{p.stderr}"
    out = {}
    for case in EXPECT:
        f = BUILD / "reports" / "damage" / f"{case}.json"
        assert f.exists(), f"no report for damage case {case}:\n{p.stdout}\n{p.stderr}"
        out[case] = json.loads(f.read_text())
    return out


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_damaged_copy_fails_named_gate(damage_reports, case):
    r = damage_reports[case]
    for step, rule in EXPECT[case].items():
        g = r["gates"].get(step)
        assert g is not None, f"{case}: gate {step} did not run"
        assert g["rule"] == rule
        assert g["count"] > 0, f"{case}: {step} did not report {rule} ({g})"


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_undamaged_copy_passes(damage_reports, case):
    r = damage_reports[case]
    for step in EXPECT[case]:
        assert r["undamaged"][step] == 0, f"{case}: undamaged copy fails {step}: {r['undamaged'][step]}"
    assert r["pass"] is True
