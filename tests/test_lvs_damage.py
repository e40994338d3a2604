"""Gates that must fail, on damaged copies of nand2_1's GDS (tests/damage/damage_lvs.py edits a copy; Magic reads the
GDS for extraction):
- the only contact of the output's n-diffusion removed -> LVS fails;
- the inner node of the series n-stack cut -> LVS fails AND the extracted function check fails;
- A and B swapped in the layout -> LVS fails on its Final result (Netgen may print "Netlists match uniquely" first);
- the mission's planted fault: aoi21_1 with A1 and B1 swapped in the layout -> LVS fails on its Final result.
The undamaged GDS, through the same path, passes LVS and the function check (its extraction is the circuit the build
simulated, so the build's extsim report stands for that check; the damaged ones are simulated here)."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

PY = os.environ.get("PYTHON_EXE", sys.executable)
CELL = "nand2_1"
TOP = "guardcell__nand2_1"
GOOD = BUILD / "cells" / CELL / f"{TOP}.gds"
DMG = BUILD / "damage"


def sh(*args):
    return subprocess.run([str(a) for a in args], cwd=ROOT, capture_output=True, text=True)


def damaged(case):
    """The damaged copy build/damage/lvs_<case>/<TOP>.gds (rebuilt each run from the good GDS)."""
    assert GOOD.exists(), f"no {GOOD.relative_to(ROOT)}: run `make cells`"
    out = DMG / f"lvs_{case}" / f"{TOP}.gds"
    p = sh(PY, "tests/damage/damage_lvs.py", case, GOOD, TOP, out, "--rules", "tech/rules.toml")
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def gate(step, case, *extra):
    """Run one sign-off step on a damaged copy; its report goes to build/damage/lvs_<case>/reports/."""
    rep = DMG / f"lvs_{case}" / "reports"
    p = sh(PY, "flow/signoff.py", step, CELL, "--tag", f"damage_{case}", "--reports", rep, *extra)
    assert p.returncode in (0, 1), f"{step} could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / step / f"damage_{case}.json").read_text())
    assert r["pass"] == (p.returncode == 0)
    return r


def cards(path):
    """A netlist's cards without comments and element names, sorted: two extractions of one circuit compare equal
    whatever order and numbering Magic gave them."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    return sorted(" ".join(l.split()[1:]) if l[:1].upper() in "XCRMD" else " ".join(l.split())
                  for l in text.splitlines() if l.strip() and not l.startswith("*"))


def extsim_of(case, gds):
    r = gate("ext", case, "--layout", gds)
    net = BUILD / "run" / "ext" / f"damage_{case}" / f"{TOP}.rc.spice"
    assert net.exists(), r
    built = sorted((BUILD / "ext").glob(f"*/{TOP}.spice"))
    if built and all(cards(b) == cards(net) for b in built):
        # the very circuit the build's extsim step checked (build/ext/<rc>/): its report, not a second simulation
        rep = BUILD / "reports" / "extsim" / f"{CELL}.json"
        assert rep.is_file(), f"no report {rep.relative_to(ROOT)}: the build's extsim step did not run"
        return json.loads(rep.read_text())
    return gate("extsim", case, "--netlist", net)


@pytest.fixture(scope="module")
def good_copy():
    """The undamaged GDS through the damage path (copy, Magic reads GDS): the baseline that must pass."""
    assert GOOD.exists(), f"no {GOOD.relative_to(ROOT)}: run `make cells`"
    return GOOD


def test_good_gds_passes_lvs(good_copy):
    r = gate("lvs", "none", "--layout", good_copy)
    assert r["pass"], r["detail"]


def test_good_gds_passes_extsim(good_copy):
    r = extsim_of("none", good_copy)
    assert r["pass"], r["detail"]


def test_output_contact_removed_fails_lvs():
    r = gate("lvs", "nocontact", "--layout", damaged("nocontact"))
    assert not r["pass"], r["detail"]


def test_inner_stack_node_cut_fails_lvs():
    r = gate("lvs", "cutstack", "--layout", damaged("cutstack"))
    assert not r["pass"], r["detail"]


def test_inner_stack_node_cut_fails_extsim():
    r = extsim_of("cutstack", damaged("cutstack"))
    assert not r["pass"], r["detail"]


def test_inputs_swapped_fails_lvs_final_result():
    r = gate("lvs", "swapab", "--layout", damaged("swapab"))
    assert not r["pass"], r["detail"]
    assert r["figure"] != "Circuits match uniquely.", r["figure"]
    # the run's Netgen report: whatever it printed earlier, its Final result is not a unique match
    out = (BUILD / "run" / "lvs" / "damage_swapab" / "lvs.out").read_text()
    final = [l for l in out.splitlines() if l.startswith("Final result")]
    assert final and "Circuits match uniquely" not in final[-1], final


def test_wrong_width_fails_on_property_errors(tmp_path):
    """A device 0.05 um narrower in the schematic than in the layout: Netgen's Final result still says the circuits
    match uniquely, and the gate fails on its property errors."""
    sys.path.insert(0, str(ROOT / "flow"))
    import signoff
    c = signoff.load_cell(CELL)
    text = signoff.schematic(CELL).read_text()
    line = next(l for l in text.splitlines() if l.startswith("X") and "nfet" in l)
    w = float(line.split("w=")[1].split()[0])
    bad = tmp_path / f"{TOP}.spice"
    bad.write_text(text.replace(line, line.replace(f"w={line.split('w=')[1].split()[0]}", f"w={w - 0.05:g}")))
    run = tmp_path / "run"
    run.mkdir()
    # the layout side: the build's LVS extraction of the cell's .mag (signoff.py lvs), read rather than made again
    net = BUILD / "run" / "lvs" / CELL / f"{c['name']}.lvs.spice"
    assert net.is_file(), f"no {net.relative_to(ROOT)}: the build's lvs step of {CELL} did not run"
    ok, fig, detail = signoff.netgen(run, net, TOP, bad, TOP)
    assert not ok and "property errors" in fig, (fig, detail)
    assert "Circuits match uniquely" in fig


def test_aoi21_a1_b1_swapped_fails_lvs_final_result():
    """The mission's planted fault: aoi21_1's A1 (series pull-down, parallel pull-up) and B1 (the lone pull-down) swap
    labels in the layout. The undamaged cell through the same path passes."""
    cell, top = "aoi21_1", "guardcell__aoi21_1"
    good = BUILD / "cells" / cell / f"{top}.gds"
    assert good.exists(), f"no {good.relative_to(ROOT)}: run `make cells`"
    out = DMG / "lvs_swap_a1b1" / f"{top}.gds"
    p = sh(PY, "tests/damage/damage_lvs.py", "swapab", good, top, out, "--rules", "tech/rules.toml", "--pins", "A1,B1")
    assert p.returncode == 0, p.stdout + p.stderr
    rep = DMG / "lvs_swap_a1b1" / "reports"
    results = {}
    for tag, gds in (("good_a1b1", good), ("damage_a1b1", out)):
        q = sh(PY, "flow/signoff.py", "lvs", cell, "--tag", tag, "--reports", rep, "--layout", gds)
        assert q.returncode in (0, 1), q.stdout + q.stderr
        results[tag] = json.loads((rep / "lvs" / f"{tag}.json").read_text())
    assert results["good_a1b1"]["pass"], results["good_a1b1"]["detail"]
    assert not results["damage_a1b1"]["pass"], results["damage_a1b1"]["detail"]
    final = [l for l in (BUILD / "run" / "lvs" / "damage_a1b1" / "lvs.out").read_text().splitlines()
             if l.startswith("Final result")]
    assert final and "Circuits match uniquely" not in final[-1], final
