"""LEF check: every PIN RECT lies on drawn metal of the same net in the cell's GDS, on the row's pin layer; a copy of
the LEF with one pin moved off its shape fails."""
import json
import os
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, LOGIC, ROOT, report

sys.path.insert(0, str(ROOT / "tests" / "damage"))
import lef_damage  # noqa: E402  (the moved-pin LEF copy)

PY = os.environ.get("PYTHON_EXE", sys.executable)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_their_metal(cell):
    r = report("lefcheck", cell)
    assert r["pass"], r["detail"]
    assert r["figure"]["pin_rects"] > 0


@pytest.mark.parametrize("cell,pin", [("inv_1", "A"), ("nand2_1", "Y")])
def test_moved_pin_fails(cell, pin):
    top = f"guardcell__{cell}"
    good = BUILD / "lef" / f"{top}.lef"
    assert good.exists(), "run `make lef`"
    bad = BUILD / "damage" / f"lef_{cell}_{pin}" / f"{top}.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    # one um down: off the pin's shape (a pin is never taller than the row's signal area)
    bad.write_text(lef_damage.move_pin(good.read_text(), pin, 0.0, -1.0))
    rep = bad.parent / "reports"
    p = subprocess.run([PY, "flow/signoff.py", "lefcheck", cell, "--lef", str(bad), "--tag", f"damage_{pin}",
                        "--reports", str(rep)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    r = json.loads((rep / "lefcheck" / f"damage_{pin}.json").read_text())
    assert not r["pass"] and pin in r["detail"], r["detail"]
