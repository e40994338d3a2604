"""lib/guardcell.cdl holds every cell's source schematic (cells/<cell>/<name>.spice): same ports in the same order,
the same devices (as CDL M-cards with the bare model names: XMN0 .. sky130_fd_pr__nfet_g5v0d10v5 is
MMN0 .. nfet_g5v0d10v5), *.PININFO directions from cell.toml. lib/guardcell.v has one module per cell with its pins
(power pins are inputs under USE_POWER_PINS)."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import pytest  # noqa: E402
import session  # noqa: E402


def cells():
    return [(c["short"], c) for c in session.cell_intents().values()]


INTENTS = dict(cells())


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


KIT_PREFIX = "sky130_fd_pr__"


def as_cdl(device):
    """A schematic device line (X instance of a kit MOSFET) as the CDL writes it: M-card, bare model name."""
    w = device.split()
    k = next(i for i, t in enumerate(w) if "=" in t)
    assert w[0][0] in "Xx" and w[k - 1].startswith(KIT_PREFIX), device
    return " ".join(["M" + w[0][1:]] + w[1:k - 1] + [w[k - 1][len(KIT_PREFIX):]] + w[k:])


def test_cdl_has_every_cell():
    cdl = subckts((ROOT / "lib" / "guardcell.cdl").read_text())
    assert sorted(cdl) == sorted(c["name"] for _, c in cells())


@pytest.mark.parametrize("short", sorted(INTENTS))
def test_cdl_equals_schematic(short):
    c = INTENTS[short]
    cdl = subckts((ROOT / "lib" / "guardcell.cdl").read_text())
    assert c["name"] in cdl, f"no .SUBCKT {c['name']} in lib/guardcell.cdl"
    sch = subckts((ROOT / "cells" / short / f"{c['name']}.spice").read_text())[c["name"]]
    got = cdl[c["name"]]
    assert got["ports"] == sch["ports"], c["name"]
    assert got["devices"] == [as_cdl(d) for d in sch["devices"]], c["name"]
    want = {p: ("I" if p in c["inputs"] else "O" if p in c["outputs"] else "B") for p in sch["ports"]}
    assert got["pininfo"] == want, c["name"]


@pytest.mark.parametrize("short", sorted(INTENTS))
def test_verilog_module_and_pins(short):
    c = INTENTS[short]
    v = (ROOT / "lib" / "guardcell.v").read_text()
    m = re.search(rf"module\s+{c['name']}\s*\((.*?)\);(.*?)endmodule", v, re.S)
    assert m, c["name"]
    body = m.group(2)
    for p in c["inputs"]:
        assert re.search(rf"\binput\s+{p}\s*;", body), (c["name"], p)
    for p in c["outputs"]:
        assert re.search(rf"\boutput\s+{p}\s*;", body), (c["name"], p)
    power = re.search(r"`ifdef USE_POWER_PINS(.*?)`endif", body, re.S)
    assert power, f"{c['name']}: no USE_POWER_PINS declarations"
    for p in c["power_pins"]:
        assert re.search(rf"\binput\s+{p}\s*;", power.group(1)), (c["name"], p)
    assert ("specify" in body) == (c["kind"] in ("logic", "sequential")), c["name"]


def test_cdl_models_are_the_klayout_decks():
    """Every CDL device is an M-card whose model is a MOS class that KLayout's sky130hd LVS deck extracts
    (extract_devices(mos4("<name>"), ...) in $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs)."""
    import os
    deck = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "lvs" / "sky130hd.lylvs"
    assert deck.is_file(), f"no KLayout sky130hd LVS deck {deck} (set FLOW_HOME)"
    classes = set(re.findall(r'mos4\("([^"]+)"\)', deck.read_text()))
    assert classes, f"{deck}: no mos4 classes"
    cdl = subckts((ROOT / "lib" / "guardcell.cdl").read_text())
    for name, sub in cdl.items():
        for d in sub["devices"]:
            w = d.split()
            assert w[0][0] == "M", f"{name}: {d} is not an M-card"
            assert w[5] in classes, f"{name}: model {w[5]} is not one the deck extracts ({sorted(classes)})"
