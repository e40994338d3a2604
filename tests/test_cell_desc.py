"""The cell descriptions: every logic cell is drawn from cells/<cell>/cell.toml [layout] and its schematic, and a
malformed description stops the generator with an error naming the file and the entry (tests/cases/desc_*.toml:
one case per kind of mistake, each a copy of a real cell with one edit; desc_route_* and desc_cuts_* for the
routing plan and cut limits of [layout])."""
import shutil
import subprocess
import tomllib

import pytest

from conftest import INTENTS, LOGIC, ROOT

GC_CELLS = ROOT / "target" / "release" / "gc-cells"
CASES = sorted(p.name for p in (ROOT / "tests" / "cases").glob("desc_*.toml"))


def test_every_logic_cell_has_a_plan():
    for c in LOGIC:
        lay = INTENTS[c].get("layout")
        assert lay and {"n", "p"} <= set(lay) <= {"n", "p", "route", "cuts"}, \
            f"cells/{c}/cell.toml: no [layout] with n and p rows (and optionally route, cuts)"


@pytest.mark.parametrize("case", CASES)
def test_malformed_description_stops(case, tmp_path):
    c = tomllib.loads((ROOT / "tests" / "cases" / case).read_text())
    cells = tmp_path / "cells"
    # the library's tap and fill cells and the damaged copy of one cell
    for short, i in INTENTS.items():
        if i["kind"] in ("tap", "fill") or short == c["cell"]:
            shutil.copytree(ROOT / "cells" / short, cells / short)
    f = cells / c["cell"] / c["file"]
    text = f.read_text()
    assert text.count(c["find"]) == 1, f"{case}: `find` must occur once in cells/{c['cell']}/{c['file']}"
    f.write_text(text.replace(c["find"], c["replace"]))
    out = tmp_path / "out"
    p = subprocess.run([str(GC_CELLS), "--tech", str(ROOT / "tech" / "rules.toml"), "--cells-dir", str(cells),
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    where = "cell.toml" if "cell.toml" in c["expect"][0] else str(cells / c["cell"] / "cell.toml")
    assert where in p.stderr, f"the error does not name the file: {p.stderr}"
    for e in c["expect"]:
        assert e in p.stderr, f"{case}: expected {e!r} in: {p.stderr}"
    assert not out.exists(), "views written from a malformed description"


def test_unknown_cell_is_named(tmp_path):
    p = subprocess.run([str(GC_CELLS), "--tech", str(ROOT / "tech" / "rules.toml"), "--cells-dir", str(ROOT / "cells"),
                        "--out", str(tmp_path / "out"), "--cells", "nand9_1"], capture_output=True, text=True)
    assert p.returncode == 2 and "nand9_1" in p.stderr
