"""The cell descriptions: every logic cell is drawn from cells/<cell>/cell.toml [layout] and its schematic, and a
malformed description stops the generator with an error naming the file and the entry (tests/cases/desc_*.toml:
one case per kind of mistake, each a copy of a real cell with one edit; desc_route_* and desc_cuts_* for the
routing plan and cut limits of [layout])."""
import shutil
import subprocess
import tomllib

import pytest

from conftest import DRAWN, INTENTS, ROOT

GC_CELLS = ROOT / "target" / "release" / "gc-cells"
CASES = sorted(p.name for p in (ROOT / "tests" / "cases").glob("desc_*.toml"))


def test_every_drawn_cell_has_a_plan():
    assert DRAWN, "no logic or sequential cell under cells/"
    for c in DRAWN:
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


# device widths (um) given cyclically to the nfets and the pfets of a cell with a routing plan, in schematic order:
# the row's limits (docs/row.md, Device zone: n 0.42 to 0.75, p up to 1.695) and mixtures of them
SIZINGS = {
    "narrow": ([0.42], [1.0]),
    "widest": ([0.75], [1.695]),
    "mixed": ([0.42, 0.75, 0.58], [1.0, 1.695, 1.2]),
}


@pytest.mark.parametrize("sizing", sorted(SIZINGS))
@pytest.mark.parametrize("cell", [c for c in DRAWN if "route" in INTENTS[c]["layout"]])
def test_routed_plan_survives_sizing(cell, sizing, tmp_path):
    """A cell with a routing plan stands on the row template of the widest devices, so its plan still draws when
    the schematic's widths change within the row's limits."""
    import re
    wn, wp = SIZINGS[sizing]
    cells = tmp_path / "cells"
    for short, i in INTENTS.items():
        if i["kind"] in ("tap", "fill") or short == cell:
            shutil.copytree(ROOT / "cells" / short, cells / short)
    sch = cells / cell / f"{INTENTS[cell]['name']}.spice"
    count = {"n": 0, "p": 0}

    def width(m):
        kind = "n" if "nfet" in m.group(0) else "p"
        ws = wn if kind == "n" else wp
        count[kind] += 1
        return f"{m.group(1)}w={ws[(count[kind] - 1) % len(ws)]}"
    sch.write_text(re.sub(r"^(X.*_g5v0d10v5\s+)w=[\d.]+", width, sch.read_text(), flags=re.M))
    p = subprocess.run([str(GC_CELLS), "--tech", str(ROOT / "tech" / "rules.toml"), "--cells-dir", str(cells),
                        "--out", str(tmp_path / "out"), "--cells", cell], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "out" / "cells" / cell / f"{INTENTS[cell]['name']}.gds").exists()
