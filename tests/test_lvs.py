"""LVS gate: Magic extraction of each Rust cell vs the schematic in cells/<cell>/ (written as source), judged by Netgen's
Final result (match uniquely), the absence of property errors and the port order of both .subckt lines (the cell's,
signoff.port_order); and the judge itself on Netgen outputs. Must-fail cases: tests/test_lvs_damage.py (layout),
tests/test_lvs_sizes.py and test_lvs_sizes_kl.py (W and L), tests/test_lvs_ports.py (port order)."""
import pathlib
import sys

import pytest

from conftest import CELLS, DRAWN, ROOT, report

sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches(cell):
    r = report("lvs", cell)
    assert r["pass"], r["detail"]
    if signoff.devices(signoff.schematic(cell).read_text()):
        assert r["figure"] == "Circuits match uniquely.", r["figure"]
    else:
        # Netgen does not compare a cell without devices ("no elements ... Not checked"): the gate compares the
        # ports (each its own net, none missing) and finds no device and no conductor off the port nets
        assert r["figure"] == "Ports match (no devices)", r["figure"]
    assert "Property errors" not in r["detail"]
    assert "port order " + " ".join(signoff.port_order(signoff.load_cell(cell))) in r["detail"], r["detail"]


@pytest.mark.parametrize("case,ok", [("netgen_match.out", True),
                                     ("netgen_property_errors.out", False),
                                     ("netgen_swapped_pins.out", False),
                                     ("netgen_nomatch.out", False)])
def test_netgen_judge(case, ok):
    """The judge reads the Final result, not the earlier 'Netlists match uniquely', and fails on property errors."""
    got, fig, _ = signoff.judge_netgen((CASES / case).read_text())
    assert got == ok, fig


def test_schematic_pin_order():
    """Schematic pins: inputs in alphabetical order, then VGND VNB VPB VPWR (those the cell has), then outputs."""
    for cell in CELLS:
        c = signoff.load_cell(cell)
        text = signoff.schematic(cell).read_text()
        ports = signoff.subckt_ports(text, c["name"])
        power = [p for p in ("VGND", "VNB", "VPB", "VPWR") if p in c["power_pins"]]
        assert ports == sorted(c["inputs"]) + power + c["outputs"], (cell, ports)
        # the order the LVS steps hold (signoff.port_order) is this one
        assert ports == signoff.port_order(c), (cell, ports)


def test_schematic_devices(spec):
    """Devices are the spec's thick-oxide subcircuits at L >= the spec's minimum."""
    import re
    lib = spec["library"]
    for cell in CELLS:
        for line in signoff.schematic(cell).read_text().splitlines():
            if line[:1].upper() == "X":
                dev = [t for t in line.split() if t.startswith("sky130_fd_pr__")]
                assert dev and dev[0] in (lib["nfet"], lib["pfet"]), line
                l_um = float(re.search(r"\bl=([\d.]+)", line).group(1))
                assert l_um >= lib["min_gate_length_um"], line


def test_nokit_stops_signoff(tmp_path):
    """With PDK_ROOT at an empty folder, a sign-off step stops with a message containing 'nokit' (exit 2)."""
    import os
    import subprocess
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    lef = ROOT / "build" / "lef" / "guardcell__inv_1.lef"
    before = lef.read_bytes() if lef.exists() else None
    for step in ("lvs", "ext", "extsim", "lef", "lefcheck", "views"):
        p = subprocess.run([sys.executable, "flow/signoff.py", step, "inv_1", "--tag", "nokit_probe",
                            "--reports", str(tmp_path / "reports")], cwd=ROOT, env=env, capture_output=True, text=True)
        assert p.returncode == 2 and "nokit" in p.stderr, (step, p.returncode, p.stderr)
    # a step stopped for want of the kit touches no output
    assert (lef.read_bytes() if lef.exists() else None) == before


@pytest.mark.parametrize("cell", DRAWN)
def test_lvs_cell_between_taps(cell):
    """The cell between two tap cells (build/arrays/<cell>/taps.mag) against the arrangement's schematic: the taps
    tie the cell's VPB to VPWR and its VNB to VGND."""
    r = report("lvstaps", cell)
    assert r["pass"], r["detail"]
    assert r["figure"] == "Circuits match uniquely.", r["figure"]
