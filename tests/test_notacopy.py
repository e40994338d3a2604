"""No guardcell cell equals a kit cell of the same size (KLayout XOR of diff, poly and met1)."""
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import BUILD, CELLS, ROOT, report

PY = os.environ.get("PYTHON_EXE", sys.executable)
KIT_HVL = ROOT.parent / "shared" / "kit-hvl"


def kit_gds():
    pdk = pathlib.Path(os.environ["PDK_ROOT"])
    return [str(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
            str(pdk / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds")] + \
        sorted(str(p) for p in (KIT_HVL / "gds").glob("*.gds"))


@pytest.mark.parametrize("cell", CELLS)
def test_no_cell_equals_a_kit_cell(cell):
    r = report("notacopy", cell)
    assert r["pass"], r["detail"]


def run_check(ours, tmp_path):
    return subprocess.run([PY, str(ROOT / "flow/klayout/notacopy.py"), "--ours", str(ours), "--kit", *kit_gds(),
                           "--reports", str(tmp_path / "rep")], capture_output=True, text=True)


def test_renamed_kit_cell_is_caught(tmp_path):
    """Damage: the kit's hvl inv_1 renamed into the library must be flagged as equal."""
    layout = db.Layout()
    layout.read(str(KIT_HVL / "gds" / "sky130_fd_sc_hvl__inv_1.gds"))
    layout.top_cell().name = "guardcell__inv_1"
    bad = tmp_path / "guardcell__inv_1.gds"
    layout.write(str(bad))
    p = run_check(bad, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "equals sky130_fd_sc_hvl__inv_1" in p.stdout


def test_mirrored_kit_cell_is_caught(tmp_path):
    """A kit cell mirrored left-right and renamed is still a copy."""
    layout = db.Layout()
    layout.read(str(KIT_HVL / "gds" / "sky130_fd_sc_hvl__nand2_1.gds"))
    top = layout.top_cell()
    top.name = "guardcell__nand2_1"
    w = top.bbox().width()
    top.transform(db.Trans(db.Trans.M90, w, 0))
    bad = tmp_path / "guardcell__nand2_1.gds"
    layout.write(str(bad))
    p = run_check(bad, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr


def test_missing_kit_is_nokit(tmp_path):
    p = subprocess.run([PY, str(ROOT / "flow/klayout/notacopy.py"), "--ours", str(tmp_path / "x.gds"),
                        "--kit", str(tmp_path / "empty" / "none.gds"), "--reports", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "nokit" in p.stderr
