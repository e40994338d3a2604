"""Gates that must fail, on every sequential cell (found by folder: cells/*/cell.toml kind = "sequential"), on damaged
copies of its GDS (tests/damage/damage_lvs.py edits a copy; Magic reads the GDS for extraction) and of its schematic:
- the contacts of its output's n-diffusion removed (`nocontact --net <output>`) -> LVS fails;
- every inner node of its series n-stacks cut (`cutstack`) -> LVS fails;
- its first two inputs' labels swapped in the layout (`swapab --pins`) -> LVS fails on its Final result;
- one device's W in the schematic one grid step past the relative W tolerance of the kit's Netgen setup -> LVS fails
  on its property errors (Netgen's Final result still says the circuits match);
- its first two ports swapped on the schematic's devices (the .subckt line stays) -> LVS fails;
- its first input's pin moved 1 um down in its Magic-written LEF (off the pin's metal) -> the LEF check fails.
The undamaged GDS through the same path passes (the undamaged LEF: the build's lefcheck report). The extracted-function (sequence) check of sequential cells is not
run here."""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, INTENTS, ROOT

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import lef_damage  # noqa: E402  (the moved-pin LEF copy)
import signoff  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
SEQ = sorted(c for c, i in INTENTS.items() if i.get("kind") == "sequential")
DMG = BUILD / "damage"
GRID_UM = 0.005


def test_a_sequential_cell_exists():
    assert SEQ, "no cells/*/cell.toml with kind = \"sequential\""


def sh(*args):
    return subprocess.run([str(a) for a in args], cwd=ROOT, capture_output=True, text=True)


def good_gds(cell):
    p = BUILD / "cells" / cell / f"{INTENTS[cell]['name']}.gds"
    assert p.exists(), f"no {p.relative_to(ROOT)}: run `make cells`"
    return p


def damage_args(cell, case):
    i = INTENTS[cell]
    return {"nocontact": ["--net", i["outputs"][0]],
            "cutstack": [],
            "swapab": ["--pins", ",".join(i["inputs"][:2])]}[case]


def lvs(cell, case, gds):
    """signoff.py lvs on a layout copy; its report goes to build/damage/seq_<cell>_<case>/reports/."""
    tag = f"damage_seq_{cell}_{case}"
    rep = DMG / f"seq_{cell}_{case}" / "reports"
    p = sh(PY, "flow/signoff.py", "lvs", cell, "--tag", tag, "--reports", rep, "--layout", gds)
    assert p.returncode in (0, 1), f"lvs could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / "lvs" / f"{tag}.json").read_text())
    assert r["pass"] == (p.returncode == 0)
    final = [l for l in (BUILD / "run" / "lvs" / tag / "lvs.out").read_text().splitlines() if l.startswith("Final result")]
    return r, final


@pytest.mark.parametrize("cell", SEQ)
def test_good_gds_passes_lvs(cell):
    r, final = lvs(cell, "none", good_gds(cell))
    assert r["pass"], r["detail"]
    assert final and "Circuits match uniquely" in final[-1], final


@pytest.mark.parametrize("case", ["nocontact", "cutstack", "swapab"])
@pytest.mark.parametrize("cell", SEQ)
def test_damaged_layout_fails_lvs(cell, case):
    top = INTENTS[cell]["name"]
    out = DMG / f"seq_{cell}_{case}" / f"{top}.gds"
    p = sh(PY, "tests/damage/damage_lvs.py", case, good_gds(cell), top, out, "--rules", "tech/rules.toml",
           *damage_args(cell, case))
    assert p.returncode == 0, p.stdout + p.stderr
    r, final = lvs(cell, case, out)
    assert not r["pass"], f"{cell} {case} ({p.stdout.strip()}) passed LVS: {r['detail']}"
    assert final and "Circuits match uniquely" not in final[-1], final


def kit_w_tolerance(model):
    """The relative W tolerance the kit's Netgen setup gives the device class `model` (read by the LVS step's own
    reader, signoff.netgen_tolerances)."""
    return signoff.netgen_tolerances(signoff.netgen_setup().read_text(), model)["w"]


def damaged_schematic(cell, case, tmp_path):
    i = INTENTS[cell]
    text = signoff.schematic(cell).read_text()
    lines = text.splitlines()
    k = next(n for n, l in enumerate(lines) if l[:1] in "Xx")
    if case == "wider":
        w = float(re.search(r"\bw=([0-9.]+)", lines[k]).group(1))
        new = round(w + (math.floor(kit_w_tolerance(lines[k].split()[5]) * w / GRID_UM + 1e-9) + 1) * GRID_UM, 6)
        lines[k] = re.sub(r"\bw=[0-9.]+", f"w={new:g}", lines[k])
        what = f"{lines[k].split()[0]} w={w:g} -> {new:g}"
    else:
        a, b = i["inputs"][:2]
        for n, l in enumerate(lines):
            if l[:1] in "Xx":
                w = l.split()
                lines[n] = " ".join([w[0]] + [{a: b, b: a}.get(t, t) for t in w[1:5]] + w[5:])
        what = f"{a} <-> {b} on every device"
    bad = tmp_path / f"{i['name']}.spice"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != text
    return bad, what


@pytest.mark.parametrize("case", ["wider", "swapped"])
@pytest.mark.parametrize("cell", SEQ)
def test_damaged_schematic_fails_lvs(cell, case, tmp_path):
    top = INTENTS[cell]["name"]
    # the layout side: the build's LVS extraction of the cell's .mag (signoff.py lvs), read rather than made again
    net = BUILD / "run" / "lvs" / cell / f"{top}.lvs.spice"
    assert net.is_file(), f"no {net.relative_to(ROOT)}: the build's lvs step of {cell} did not run"
    bad, what = damaged_schematic(cell, case, tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    ok, fig, detail = signoff.netgen(run, net, top, bad, top)
    assert not ok, f"{cell}: schematic with {what} passed: {fig}"
    if case == "wider":
        assert "property errors" in fig and "Circuits match uniquely" in fig, (what, fig, detail)


@pytest.mark.parametrize("cell", SEQ)
def test_moved_lef_pin_fails(cell):
    top = INTENTS[cell]["name"]
    pin = INTENTS[cell]["inputs"][0]
    good = BUILD / "lef" / f"{top}.lef"
    assert good.exists(), "run `make lef`"
    r = json.loads((BUILD / "reports" / "lefcheck" / f"{cell}.json").read_text())
    assert r["pass"], r["detail"]
    bad = DMG / f"seq_lef_{cell}_{pin}" / f"{top}.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(lef_damage.move_pin(good.read_text(), pin, 0.0, -1.0))
    rep = bad.parent / "reports"
    p = sh(PY, "flow/signoff.py", "lefcheck", cell, "--lef", bad, "--tag", f"damage_seq_{pin}", "--reports", rep)
    assert p.returncode == 1, p.stdout + p.stderr
    r = json.loads((rep / "lefcheck" / f"damage_seq_{pin}.json").read_text())
    assert not r["pass"] and pin in r["detail"], r["detail"]
