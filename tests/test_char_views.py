"""lib/guardcell.cdl holds every cell's hand schematic (cells/<cell>/<name>.spice): same ports in the same order,
the same devices, *.PININFO directions from cell.toml. lib/guardcell.v has one module per cell with its pins."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import session  # noqa: E402


def cells():
    return [(c["short"], c) for c in session.cell_intents().values()]


def subckts(text):
    text = re.sub(r"\n\+", " ", text)
    out = {}
    cur = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            out[cur] = {"ports": w[2:], "devices": [], "pininfo": None}
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0].upper() == "*.PININFO":
            out[cur]["pininfo"] = dict(x.split(":") for x in w[1:])
        elif cur and not w[0].startswith("*"):
            out[cur]["devices"].append(" ".join(w))
    return out


def test_cdl_equals_schematics():
    cdl = subckts((ROOT / "lib" / "guardcell.cdl").read_text())
    assert sorted(cdl) == sorted(c["name"] for _, c in cells())
    for short, c in cells():
        sch = subckts((ROOT / "cells" / short / f"{c['name']}.spice").read_text())[c["name"]]
        got = cdl[c["name"]]
        assert got["ports"] == sch["ports"], c["name"]
        assert got["devices"] == sch["devices"], c["name"]
        want = {p: ("I" if p in c["inputs"] else "O" if p in c["outputs"] else "B") for p in sch["ports"]}
        assert got["pininfo"] == want, c["name"]


def test_verilog_modules_and_pins():
    v = (ROOT / "lib" / "guardcell.v").read_text()
    for _, c in cells():
        m = re.search(rf"module\s+{c['name']}\s*\((.*?)\);(.*?)endmodule", v, re.S)
        assert m, c["name"]
        body = m.group(2)
        for p in c["inputs"]:
            assert re.search(rf"\binput\s+{p}\s*;", body), (c["name"], p)
        for p in c["outputs"]:
            assert re.search(rf"\boutput\s+{p}\s*;", body), (c["name"], p)
        for p in c["power_pins"]:
            assert re.search(rf"\binout\s+{p}\s*;", body), (c["name"], p)
        assert ("specify" in body) == (c["kind"] == "logic"), c["name"]
