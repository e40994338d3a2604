"""LEF: Magic writes each cell's LEF from the Rust .mag; lib/guardcell.lef is their concatenation and
lib/guardcell_site.lef the SITE; the committed files equal the regenerated ones byte for byte."""
import re

import pytest

from conftest import BUILD, CELLS, ROOT, report

import sys
sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402
import view_regen  # noqa: E402  (the regeneration compare of the text views)

CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "logic": "CORE", "sequential": "CORE"}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lef_written(cell):
    r = report("lef", cell)
    assert r["pass"], r["detail"]


@pytest.mark.parametrize("name", ["guardcell.lef", "guardcell_site.lef"])
def test_committed_lef_equals_regenerated(name, spec):
    """Byte for byte, and both files whole: one MACRO per cell (the site LEF: the spec's SITE), END LIBRARY
    (tests/view_regen.py; its removed and garbled inputs fail in tests/test_fail_closed.py)."""
    committed, regen = ROOT / "lib" / name, BUILD / "lef" / name
    if name == "guardcell_site.lef":
        kind, names = "site", [spec["library"]["site"]]
    else:
        kind, names = "lef", [signoff.load_cell(c)["name"] for c in CELLS]
    problems = view_regen.view_problems(committed, regen, kind, names)
    assert not problems, "\n".join(problems) + "\n(run `make lef`, then `make lef-update`)"


def macros(text):
    return {m.group(1): m.group(0) for m in re.finditer(r"^MACRO\s+(\S+).*?^END\s+\1\s*$", text, re.M | re.S)}


def test_library_lef_macros(spec):
    text = (ROOT / "lib" / "guardcell.lef").read_text()
    ms = macros(text)
    assert list(ms) == [signoff.load_cell(c)["name"] for c in CELLS], "cells missing or out of order"
    assert text.rstrip().endswith("END LIBRARY")
    site = spec["library"]["site"]
    for cell in CELLS:
        c = signoff.load_cell(cell)
        m = ms[c["name"]]
        assert signoff.check_lef_macro(m, c) == [], cell
        assert re.search(rf"^\s*SITE\s+{site}\s*;", m, re.M)
        assert re.search(rf"^\s*CLASS\s+{CLASS[c['kind']]}\s*;", m, re.M), cell
        w, h = (float(x) for x in re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m).groups())
        assert abs(h - spec["library"]["row_height_um"]) < 1e-6, (cell, h)
        ratio = w / spec["library"]["site_width_um"]
        assert abs(ratio - round(ratio)) < 1e-6, (cell, w)
        if "width_sites" in c:
            assert round(ratio) == c["width_sites"], (cell, w, c["width_sites"])


def test_site_lef(spec):
    text = (ROOT / "lib" / "guardcell_site.lef").read_text()
    lib = spec["library"]
    m = re.search(rf"^SITE\s+{lib['site']}\s*$(.*?)^END\s+{lib['site']}", text, re.M | re.S)
    assert m, "no SITE"
    body = m.group(1)
    assert re.search(r"CLASS\s+CORE\s*;", body)
    assert re.search(r"SYMMETRY\s+Y\s*;", body)
    w, h = (float(x) for x in re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups())
    assert abs(w - lib["site_width_um"]) < 1e-9 and abs(h - lib["row_height_um"]) < 1e-9
