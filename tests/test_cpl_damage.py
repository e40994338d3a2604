"""The planted faults of guardcell__cplxor2_1 (the CPL XOR/XNOR), on damaged copies of its GDS made by
tests/damage/damage_lvs.py (Magic reads the GDS for extraction, as for nand2_1 in test_lvs_damage.py):
- node X cut: the gate column driven by the internal node nx (the paper's node X) loses the mcon joining its poly
  contact to nx's met1 (`opengate`): Netgen's Final result is not a match (and KLayout's deck when the library CDL
  holds the cell); the damaged extracted netlist is written to build/run/ext/damage_cpl_nxcut/ for the
  extracted-function check;
- the single contact of the restorer M4's source (n row, slot s0, VGND; cell.toml `cuts`) removed (`nocontact
  --net VGND`): LVS fails.
The undamaged GDS through the same path passes (KLayout's: the build's own run, read from its report)."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, INTENTS, ROOT

PY = os.environ.get("PYTHON_EXE", sys.executable)
CELL = "cplxor2_1"
TOP = "guardcell__cplxor2_1"
GOOD = BUILD / "cells" / CELL / f"{TOP}.gds"
DMG = BUILD / "damage"


def sh(*args):
    return subprocess.run([str(a) for a in args], cwd=ROOT, capture_output=True, text=True)


def nx_gate():
    """1-based gate column of the internal node nx, from the cell's drawing plan (terminal gate terminal ...)."""
    gates = INTENTS[CELL]["layout"]["n"].replace("|", " ").split()[1::2]
    assert "nx" in gates, gates
    return gates.index("nx") + 1


CASES = {
    "nxcut": lambda: ["opengate", "--gate", nx_gate()],
    "m4contact": lambda: ["nocontact", "--net", "VGND"],
}


def damaged(case):
    assert GOOD.exists(), f"no {GOOD.relative_to(ROOT)}: run `make cells`"
    if case == "good":
        return GOOD
    args = CASES[case]()
    out = DMG / f"lvs_cpl_{case}" / f"{TOP}.gds"
    p = sh(PY, "tests/damage/damage_lvs.py", args[0], GOOD, TOP, out, "--rules", "tech/rules.toml", *args[1:])
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def gate(step, case, *extra):
    rep = DMG / f"lvs_cpl_{case}" / "reports"
    p = sh(PY, "flow/signoff.py", step, CELL, "--tag", f"damage_cpl_{case}", "--reports", rep, *extra)
    return p, rep / step / f"damage_cpl_{case}.json"


def netgen_lvs(case):
    p, f = gate("lvs", case, "--layout", damaged(case))
    assert p.returncode in (0, 1), f"lvs could not run: {p.stdout}{p.stderr}"
    r = json.loads(f.read_text())
    final = [l for l in (BUILD / "run" / "lvs" / f"damage_cpl_{case}" / "lvs.out").read_text().splitlines()
             if l.startswith("Final result")]
    return r, final


def test_good_gds_passes_lvs():
    r, final = netgen_lvs("good")
    assert r["pass"], r["detail"]
    assert final and "Circuits match uniquely" in final[-1], final


@pytest.mark.parametrize("case", sorted(CASES))
def test_planted_fault_fails_lvs(case):
    r, final = netgen_lvs(case)
    assert not r["pass"], r["detail"]
    assert final and "Circuits match uniquely" not in final[-1], final


def library_cdl():
    for p in (ROOT / "lib" / "guardcell.cdl", BUILD / "lib" / "guardcell.cdl"):
        if p.exists() and re.search(rf"^\.subckt\s+{TOP}\s", p.read_text(), re.M | re.I):
            return p
    pytest.fail(f"no .SUBCKT {TOP} in lib/guardcell.cdl or build/lib/guardcell.cdl (gc-char writes it: make lib-update)")


@pytest.mark.parametrize("case", ["good"] + sorted(CASES))
def test_klayout_deck(case):
    cdl = library_cdl()
    if case == "good":
        # the undamaged GDS against the library CDL is the build's own lvs_kl.py run (the same default GDS): its
        # report, not a second run
        p = BUILD / "reports" / "lvs_klayout" / f"{CELL}.json"
        assert p.is_file(), f"no report {p.relative_to(ROOT)}: the build's lvs_klayout step did not run"
        r = json.loads(p.read_text())
        f = r["figure"]["cdl"][str(cdl.relative_to(ROOT))]
        assert r["pass"] and f["deck"] == "match", (r["detail"], f)
        return
    rep = DMG / f"lvs_cpl_{case}" / "reports"
    p = sh(PY, "flow/klayout/lvs_kl.py", CELL, "--gds", damaged(case), "--cdl", cdl, "--tag", f"damage_cpl_{case}",
           "--reports", rep)
    assert p.returncode in (0, 1), f"lvs_kl.py could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / "lvs_klayout" / f"damage_cpl_{case}.json").read_text())
    assert not r["pass"], r["detail"]


@pytest.fixture(scope="module")
def nxcut_netlists():
    """Magic's rc extraction of the undamaged and the node-X-cut GDS, in build/run/ext/damage_cpl_<case>/."""
    out = {}
    for case in ("good", "nxcut"):
        p, f = gate("ext", case, "--layout", damaged(case))
        assert p.returncode in (0, 1), f"ext could not run: {p.stdout}{p.stderr}"
        net = BUILD / "run" / "ext" / f"damage_cpl_{case}" / f"{TOP}.rc.spice"
        assert net.exists(), f.read_text()
        out[case] = net
    return out


def test_nxcut_netlist_written(nxcut_netlists):
    """The damaged netlist the extracted-function check reads: gate 3's devices (M5, M6) no longer share nx."""
    text = nxcut_netlists["nxcut"].read_text()
    assert re.search(rf"^\.subckt\s+{TOP}\s", text, re.M | re.I)
    assert len(re.findall(r"^X\S*\s.*sky130_fd_pr__", text, re.M)) == 10


def cards(path):
    """A netlist's cards without comments and element names, sorted: two extractions of one circuit compare equal
    whatever order and numbering Magic gave them."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    return sorted(" ".join(l.split()[1:]) if l[:1].upper() in "XCRMD" else " ".join(l.split())
                  for l in text.splitlines() if l.strip() and not l.startswith("*"))


@pytest.mark.parametrize("case", ["good", "nxcut"])
def test_nxcut_extsim(nxcut_netlists, case):
    """The extracted-function check on the same two netlists: the undamaged one passes, the cut one fails. The
    undamaged GDS extracts to the circuit the build's extsim step checked (build/ext/<rc>/): its report is read."""
    built = sorted((BUILD / "ext").glob(f"*/{TOP}.spice"))
    if case == "good" and built and all(cards(b) == cards(nxcut_netlists[case]) for b in built):
        p = BUILD / "reports" / "extsim" / f"{CELL}.json"
        assert p.is_file(), f"no report {p.relative_to(ROOT)}: the build's extsim step did not run"
        r = json.loads(p.read_text())
        assert r["pass"], r["detail"]
        return
    f = DMG / f"lvs_cpl_{case}" / "reports" / "extsim" / f"damage_cpl_{case}.json"
    f.unlink(missing_ok=True)
    p, f = gate("extsim", case, "--netlist", nxcut_netlists[case])
    if p.returncode >= 2 or not f.exists():
        pytest.fail(f"extsim cannot check {CELL}: {(p.stdout + p.stderr).strip()[-200:]}")
    r = json.loads(f.read_text())
    assert r["pass"] == (case == "good"), r["detail"]
