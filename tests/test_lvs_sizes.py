"""Netgen LVS on device sizes, for every drawn cell (found by folder: cells/*/cell.toml kind = "logic" or
"sequential"), through the sign-off steps themselves: `flow/signoff.py lvs` (against the cell's schematic) and
`flow/signoff.py lvscdl` (against its .SUBCKT in lib/guardcell.cdl, as a block's LVS reads it):
- one device's W moved just past the tolerance the kit's Netgen setup gives its device class ($PDK_ROOT/<pdk>/
  libs.tech/netgen/<pdk>_setup.tcl, read at run time by signoff.netgen_tolerances), once wider and once narrower,
  must fail; the same for its L;
- the same device moved just inside that tolerance, each way, passes (the control: the gate fails for the size,
  not for the copy).
The damaged copies are copies of the cell's schematic or of the CDL (tests/damage/damage_lvs.py size: the first
device with no parallel twin; the CDL names the kit's devices without their sky130_fd_pr__ prefix, which the kit's
setup equates, so the tolerance is looked up under the kit's name); the layout side is the build's own LVS
extraction of the cell (build/run/lvs/<cell>/), passed with --netlist, so no extraction runs per case.
"Just past" and "just inside" are a tenth of the tolerance beyond and short of it: Netgen takes the relative
difference against one of the two values, not their mean, so the edge itself is uneven (inv_1's MN0, W 0.75 in the
layout, through `signoff.py lvs`: the schematic at 0.7575 and 0.7426 passes, at 0.757575 and 0.7425 fails) and no
case sits on it.
"""
import json
import os
import subprocess
import sys

import pytest

from conftest import BUILD, DRAWN, INTENTS, ROOT

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import damage_lvs  # noqa: E402
import signoff  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
EDGE = 0.1   # the cases sit this fraction of the tolerance past it and short of it


def build_netlist(cell):
    """The build's LVS extraction of the cell, and the build's LVS reports (schematic, CDL) of it passing."""
    top = INTENTS[cell]["name"]
    net = BUILD / "run" / "lvs" / cell / f"{top}.lvs.spice"
    assert net.is_file(), f"no {net.relative_to(ROOT)}: the build's lvs step of {cell} did not run"
    for step in ("lvs", "lvscdl"):
        rep = BUILD / "reports" / step / f"{cell}.json"
        assert rep.is_file(), f"no {rep.relative_to(ROOT)}: the build's {step} step of {cell} did not run"
        r = json.loads(rep.read_text())
        assert r["pass"], f"the build's {step} of {cell} fails: {r['detail']}"
    return net


CDL = ROOT / "lib" / "guardcell.cdl"
KIT_PREFIX = "sky130_fd_pr__"


def source(step, cell):
    """The file a step compares the layout with: the schematic (lvs) or the library CDL (lvscdl)."""
    return signoff.schematic(cell) if step == "lvs" else CDL


def run_step(step, cell, text, tag, tmp_path):
    """`signoff.py lvs|lvscdl` with a copy of the schematic or CDL against the build's extraction; its report."""
    top = INTENTS[cell]["name"]
    copy = tmp_path / tag / (f"{top}.spice" if step == "lvs" else "guardcell.cdl")
    copy.parent.mkdir(parents=True)
    copy.write_text(text)
    rep = tmp_path / "reports"
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), step, cell, "--netlist", str(build_netlist(cell)),
                        "--schematic" if step == "lvs" else "--cdl", str(copy), "--tag", tag, "--reports", str(rep)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode in (0, 1), f"signoff.py {step} could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / step / f"{tag}.json").read_text())
    assert r["pass"] == (p.returncode == 0)
    return r


def kit_tolerance(model, prop):
    model = model if model.startswith(KIT_PREFIX) else KIT_PREFIX + model
    return signoff.netgen_tolerances(signoff.netgen_setup().read_text(), model)[prop]


CASES = [(prop, side, where) for prop in ("w", "l") for side in ("wider", "narrower") for where in ("past", "inside")]


@pytest.mark.parametrize("prop,side,where", CASES, ids=[f"{p}-{s}-{w}" for p, s, w in CASES])
@pytest.mark.parametrize("step", ["lvs", "lvscdl"])
@pytest.mark.parametrize("cell", DRAWN)
def test_netgen_size_edges(cell, step, prop, side, where, tmp_path):
    top = INTENTS[cell]["name"]
    text = source(step, cell).read_text()
    dev = damage_lvs.size(text, top, prop, 1.0)[2]
    tol = kit_tolerance(dev[5], prop)
    assert 0 < tol < 0.5, (dev[5], prop, tol)
    move = tol * (1 + EDGE if where == "past" else 1 - EDGE)
    new, what, _ = damage_lvs.size(text, top, prop, 1 + move if side == "wider" else 1 - move)
    assert new != text
    r = run_step(step, cell, new, f"size_{cell}_{prop}_{side}_{where}", tmp_path)
    if where == "past":
        assert not r["pass"], f"{cell}: {what} (tolerance {tol}) passed Netgen LVS: {r['detail']}"
        # Netgen still pairs every device: the gate fails on the property errors alone
        assert r["figure"] == "Circuits match uniquely. + property errors", r["figure"]
    else:
        assert r["pass"], f"{cell}: {what} (tolerance {tol}) failed Netgen LVS: {r['detail']}"


# ---------------------------------------------------------------------------- the tolerance reader, garbled input
SETUP = """set devices {}
lappend devices sky130_fd_pr__nfet_g5v0d10v5
foreach dev $devices {
    property "-circuit1 $dev" tolerance {w 0.01} {l 0.02}
    property "-circuit2 $dev" tolerance {w 0.01} {l 0.02}
}
"""


def test_tolerance_reader_reads_each_property():
    assert signoff.netgen_tolerances(SETUP, "sky130_fd_pr__nfet_g5v0d10v5") == {"w": 0.01, "l": 0.02}


@pytest.mark.parametrize("garbled", [
    SETUP.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8"),        # the device in no list
    "\n".join(l for l in SETUP.splitlines() if "tolerance" not in l),               # no tolerance line
    SETUP.replace("{w 0.01} {l 0.02}\n    property \"-circuit2", "{w 0.01} {l two}\n    property \"-circuit2"),
    SETUP.replace("{l 0.02}\n}", "{l 0.03}\n}"),                                     # the two circuits disagree
    SETUP.replace("{w 0.01} {l 0.02}\n    property \"-circuit2", "{w 0.01} l 0.02\n    property \"-circuit2"),
    "",
], ids=["no-device", "no-tolerance", "not-a-number", "circuits-differ", "unbraced", "empty"])
def test_tolerance_reader_stops_on_garbled_setup(garbled):
    with pytest.raises(signoff.StepError):
        signoff.netgen_tolerances(garbled, "sky130_fd_pr__nfet_g5v0d10v5")


def test_kit_setup_gives_the_cells_devices_a_tolerance():
    """Every device model of the drawn cells' schematics has a W and an L tolerance in the kit's Netgen setup."""
    text = signoff.netgen_setup().read_text()
    models = {l.split()[5] for c in DRAWN for l in signoff.schematic(c).read_text().splitlines() if l[:1] in "Xx"}
    assert models
    for m in sorted(models):
        t = signoff.netgen_tolerances(text, m)
        assert set(t) >= {"w", "l"} and all(v > 0 for v in t.values()), (m, t)


def test_missing_extraction_stops_lvs(tmp_path):
    """--netlist naming no file: the step cannot run (exit 2), it never passes."""
    cell = DRAWN[0]
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), "lvs", cell, "--netlist", str(tmp_path / "none.spice"),
                        "--tag", "nonetlist", "--reports", str(tmp_path / "reports")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "no extracted netlist" in p.stderr, (p.returncode, p.stdout, p.stderr)
