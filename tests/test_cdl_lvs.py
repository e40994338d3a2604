"""lib/guardcell.cdl read by both LVS tools, for every drawn cell (found by folder: cells/*/cell.toml kind = "logic"
or "sequential"; a drawn cell without a layout, a report or a .SUBCKT in the CDL fails here):
- KLayout with OpenROAD-flow-scripts' sky130hd deck ($FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs, unchanged)
  matches the cell's GDS against lib/guardcell.cdl and the regenerated build/lib/guardcell.cdl (report
  build/reports/lvs_klayout/<cell>.json, flow/klayout/lvs_kl.py, `make lvs-klayout`);
- Netgen matches the cell's Magic extraction against lib/guardcell.cdl as the block LVS reads it
  (flow/netgen/lvs_block.tcl; report build/reports/lvscdl/<cell>.json, `signoff.py lvscdl`, `make lvs`).

Must-fail, per drawn cell, on damaged copies of lib/guardcell.cdl run through the same scripts (the undamaged CDL
through them is the build's own run: its reports are read):
- one device's W just past the tool's limit, for Netgen: the kit's relative W tolerance (read from its
  sky130A_setup.tcl), the first grid step past it (KLayout's W and L edges, both ways: tests/test_lvs_sizes_kl.py);
- two pins swapped on the cell's devices: its first two inputs, or its input and output when it has one input
  (KLayout's gate pairs every pin with its namesake: the deck alone takes the inputs of *NAND2_1 and *NOR2_1 as
  interchangeable and an inverter's A and Y as a renaming).
The Netgen runs compare the build's extraction of the cell (build/run/lvs/<cell>/, --netlist): no extraction per case.
Two ports swapped on the .SUBCKT line: tests/test_lvs_ports.py.
"""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import lvs_kl_copy

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import session  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
INTENTS = {c["short"]: c for c in session.cell_intents().values()}
DRAWN = sorted(s for s, c in INTENTS.items() if c.get("kind") in ("logic", "sequential"))
CDL = ROOT / "lib" / "guardcell.cdl"
GRID_UM = 0.005


def gds(cell):
    p = BUILD / "cells" / cell / f"guardcell__{cell}.gds"
    assert p.is_file(), f"{INTENTS[cell]['kind']} cell {cell} has no layout {p.relative_to(ROOT)} (run `make cells`)"
    return p


@pytest.mark.parametrize("cell", DRAWN)
def test_klayout_lvs_matches(cell):
    gds(cell)
    p = BUILD / "reports" / "lvs_klayout" / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: run `make lvs-klayout`"
    r = json.loads(p.read_text())
    assert r["pass"], r["detail"]
    figs = r["figure"]["cdl"]
    assert set(figs) == {"lib/guardcell.cdl", "build/lib/guardcell.cdl"}, figs
    c = INTENTS[cell]
    sch = (ROOT / "cells" / cell / f"{c['name']}.spice").read_text()
    ndev = sum(1 for l in sch.splitlines() if l[:1] in "Xx")
    nport = len(re.search(rf"^\.subckt\s+{c['name']}\s+(.*)$", sch, re.M | re.I).group(1).split())
    for label, f in figs.items():
        assert f["deck"] == "match", (label, f)
        assert f["devices"] == ndev, (label, f, ndev)
        assert f["pins"] == nport, (label, f, nport)


def subckt_span(text, name):
    m = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS\s*$", text, re.M | re.S | re.I)
    assert m, f"no .SUBCKT {name} in {CDL.relative_to(ROOT)}"
    return m.group(0)


def wider(body, rel_tol=0.0):
    """The first device's w the fewest grid steps wider that are past rel_tol x w."""
    lines = body.splitlines()
    k = next(i for i, l in enumerate(lines) if l[:1] in "Mm")
    m = re.search(r"\bw=([0-9.]+)", lines[k], re.I)
    w = float(m.group(1))
    new = round(w + (math.floor(rel_tol * w / GRID_UM + 1e-9) + 1) * GRID_UM, 6)
    lines[k] = lines[k][:m.start(1)] + f"{new:g}" + lines[k][m.end(1):]
    return "\n".join(lines), f"{lines[k].split()[0]} w {m.group(1)} -> {new:g}"


def swapped(body, c):
    """Two pins exchanged on the devices (the .SUBCKT line and PININFO stay)."""
    a, b = (c["inputs"][:2] if len(c["inputs"]) >= 2 else [c["inputs"][0], c["outputs"][0]])
    out = []
    for l in body.splitlines():
        w = l.split()
        if w and w[0][:1] in "Mm":
            w = [w[0]] + [{a: b, b: a}.get(t, t) for t in w[1:5]] + w[5:]
            l = " ".join(w)
        out.append(l)
    return "\n".join(out), f"{a} <-> {b}"


def run_damaged(cell, case, text, tmp_path):
    return lvs_kl_copy(cell, text, f"damage_{cell}_{case}", tmp_path)


@pytest.mark.parametrize("case", ["swapped"])
@pytest.mark.parametrize("cell", DRAWN)
def test_klayout_lvs_catches_damaged_cdl(cell, case, tmp_path):
    gds(cell)
    c = INTENTS[cell]
    text = CDL.read_text()
    body = subckt_span(text, c["name"])
    new, what = swapped(body, c)
    assert new != body
    r = run_damaged(cell, case, text.replace(body, new), tmp_path)
    assert not r["pass"], f"{cell}: CDL with {what} passed KLayout LVS: {r['detail']}"


def build_report(step, cell):
    p = BUILD / "reports" / step / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: the build's {step} step did not run (`make library`)"
    return json.loads(p.read_text())


@pytest.mark.parametrize("cell", DRAWN)
def test_klayout_lvs_passes_undamaged_copy(cell):
    """The same path with the undamaged CDL passes (the must-fail cases fail for their damage): the build's own run
    of lvs_kl.py on lib/guardcell.cdl, read from its report (an unchanged copy is the same run)."""
    gds(cell)
    r = build_report("lvs_klayout", cell)
    f = r["figure"]["cdl"]["lib/guardcell.cdl"]
    assert r["pass"] and f["deck"] == "match", (r["detail"], f)


# ---------------------------------------------------------------------------------------------------- Netgen
def kit_w_tolerance(body):
    """The relative W tolerance the kit's Netgen setup gives the first device of a .SUBCKT body (its class as Magic
    extracts it: the kit's sky130_fd_pr__ name), read by signoff.netgen_tolerances."""
    sys.path.insert(0, str(ROOT / "flow"))
    import signoff
    model = next(l.split()[5] for l in body.splitlines() if l[:1] in "Mm")
    return signoff.netgen_tolerances(signoff.netgen_setup().read_text(), "sky130_fd_pr__" + model)["w"]


@pytest.mark.parametrize("cell", DRAWN)
def test_netgen_reads_cdl(cell):
    gds(cell)
    p = BUILD / "reports" / "lvscdl" / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: run `make lvs`"
    r = json.loads(p.read_text())
    assert r["pass"], r["detail"]
    assert r["figure"] == "Circuits match uniquely.", r["figure"]


def run_netgen_damaged(cell, case, text, tmp_path):
    cdl = tmp_path / f"{case}.cdl"
    cdl.write_text(text)
    rep = tmp_path / "reports"
    tag = f"damage_{cell}_{case}"
    net = BUILD / "run" / "lvs" / cell / f"{INTENTS[cell]['name']}.lvs.spice"
    assert net.is_file(), f"no {net.relative_to(ROOT)}: the build's lvs step of {cell} did not run"
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), "lvscdl", cell, "--cdl", str(cdl), "--tag", tag,
                        "--reports", str(rep), "--netlist", str(net)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode in (0, 1), f"signoff.py lvscdl could not run: {p.stdout}{p.stderr}"
    return json.loads((rep / "lvscdl" / f"{tag}.json").read_text())


@pytest.mark.parametrize("case", ["wider", "swapped", "none"])
@pytest.mark.parametrize("cell", DRAWN)
def test_netgen_cdl_catches_damage(cell, case, tmp_path):
    gds(cell)
    c = INTENTS[cell]
    text = CDL.read_text()
    body = subckt_span(text, c["name"])
    if case == "none":
        # the undamaged CDL through the same script is the build's lvscdl run: its report, not a second run
        r = build_report("lvscdl", cell)
        assert r["pass"] and r["figure"] == "Circuits match uniquely.", r["detail"]
        return
    new, what = wider(body, kit_w_tolerance(body)) if case == "wider" else swapped(body, c)
    r = run_netgen_damaged(cell, case, text.replace(body, new), tmp_path)
    assert not r["pass"], f"{cell}: CDL with {what} passed Netgen: {r['detail']}"
