"""The LVS steps hold the port order, for every drawn cell (found by folder: cells/*/cell.toml kind = "logic" or
"sequential"). Netgen and KLayout pair pins by name, so two ports swapped on a .subckt line match; the order is what a
positional instance, a CDL netlist or a model bound by position relies on. The reference is signoff.port_order (the
intent's inputs, the power pins in the kit's order VGND VNB VPB VPWR, the intent's outputs). Must fail, with a
message naming the two ports:
- the cell's schematic with two ports swapped on its .subckt line (`signoff.py lvs --schematic`, against the build's
  extraction), and a copy of the build's extraction with them swapped (`signoff.py lvs --netlist`: Magic writes the
  ports in the order the layout numbers them, from the .mag and from the GDS alike);
- lib/guardcell.cdl with the same two ports swapped on the cell's .SUBCKT line, through Netgen (`signoff.py lvscdl
  --cdl`, against the build's extraction) and through KLayout's deck (`flow/klayout/lvs_kl.py --cdl`).
The two ports are the cell's first two inputs, or its input and output when it has one input. The undamaged files
through the same paths are the build's runs: their reports pass and name the order they held."""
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
CDL = ROOT / "lib" / "guardcell.cdl"


def pair(cell):
    c = INTENTS[cell]
    return tuple(c["inputs"][:2]) if len(c["inputs"]) >= 2 else (c["inputs"][0], c["outputs"][0])


def build_report(step, cell):
    p = BUILD / "reports" / step / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: the build's {step} step did not run"
    return json.loads(p.read_text())


def build_netlist(cell):
    net = BUILD / "run" / "lvs" / cell / f"{INTENTS[cell]['name']}.lvs.spice"
    assert net.is_file(), f"no {net.relative_to(ROOT)}: the build's lvs step of {cell} did not run"
    return net


def run(args, step, tag, tmp_path):
    rep = tmp_path / "reports"
    p = subprocess.run([PY, *map(str, args), "--tag", tag, "--reports", str(rep)], cwd=ROOT, capture_output=True,
                       text=True)
    assert p.returncode in (0, 1), f"{args[0]} could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / step / f"{tag}.json").read_text())
    assert r["pass"] == (p.returncode == 0)
    return r


def named(detail, a, b):
    return f"ports {a} and {b} swapped" in detail or f"ports {b} and {a} swapped" in detail


@pytest.mark.parametrize("cell", DRAWN)
def test_real_cells_hold_the_port_order(cell):
    """The build's runs on the undamaged schematic and CDL pass and say which order they held."""
    order = " ".join(signoff.port_order(signoff.load_cell(cell)))
    for step in ("lvs", "lvscdl"):
        r = build_report(step, cell)
        assert r["pass"] and f"port order {order}" in r["detail"], (step, r["detail"])
    r = build_report("lvs_klayout", cell)
    assert r["pass"] and r["detail"].count(f"port order {order}") == len(r["figure"]["cdl"]), r["detail"]


@pytest.mark.parametrize("side", ["schematic", "extraction"])
@pytest.mark.parametrize("cell", DRAWN)
def test_ports_swapped_fail_lvs(cell, side, tmp_path):
    """On the schematic's .subckt line, or on the .subckt line of (a copy of) the layout's extraction: Magic writes
    the ports in the order the layout numbers them, so a layout with two port numbers exchanged reads so."""
    top = INTENTS[cell]["name"]
    a, b = pair(cell)
    good = signoff.schematic(cell) if side == "schematic" else build_netlist(cell)
    new, what = damage_lvs.swap_ports(good.read_text(), top, a, b)
    copy = tmp_path / f"{top}.spice"
    copy.write_text(new)
    args = ["--netlist", build_netlist(cell), "--schematic", copy] if side == "schematic" else ["--netlist", copy]
    r = run([ROOT / "flow" / "signoff.py", "lvs", cell, *args], "lvs", f"ports_{cell}_{side}", tmp_path)
    assert not r["pass"], f"{cell}: {side} with {what} passed LVS: {r['detail']}"
    # Netgen alone matched (pins by name); the port order failed it
    assert r["figure"] == "Port order differs", r["figure"]
    assert named(r["detail"], a, b), r["detail"]


def swapped_cdl(cell, tmp_path):
    a, b = pair(cell)
    new, what = damage_lvs.swap_ports(CDL.read_text(), INTENTS[cell]["name"], a, b)
    p = tmp_path / "ports.cdl"
    p.write_text(new)
    return p, a, b, what


@pytest.mark.parametrize("cell", DRAWN)
def test_cdl_ports_swapped_fail_netgen(cell, tmp_path):
    cdl, a, b, what = swapped_cdl(cell, tmp_path)
    r = run([ROOT / "flow" / "signoff.py", "lvscdl", cell, "--netlist", build_netlist(cell), "--cdl", cdl],
            "lvscdl", f"ports_{cell}", tmp_path)
    assert not r["pass"], f"{cell}: CDL with {what} passed Netgen: {r['detail']}"
    assert r["figure"] == "Port order differs", r["figure"]
    assert named(r["detail"], a, b), r["detail"]


@pytest.mark.parametrize("cell", DRAWN)
def test_cdl_ports_swapped_fail_klayout(cell, tmp_path):
    cdl, a, b, what = swapped_cdl(cell, tmp_path)
    r = run([ROOT / "flow" / "klayout" / "lvs_kl.py", cell, "--cdl", cdl], "lvs_klayout", f"ports_{cell}", tmp_path)
    assert not r["pass"], f"{cell}: CDL with {what} passed KLayout LVS: {r['detail']}"
    # the deck's own verdict is a match: the order it read failed it
    assert [f["deck"] for f in r["figure"]["cdl"].values()] == ["match"], r["figure"]
    assert named(r["detail"], a, b), r["detail"]


# ------------------------------------------------------------------------------------ the order check on its own
WANT = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("got,words", [
    (["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["ports A and B swapped", "positions 1 and 2"]),
    (["A", "B", "VPWR", "VNB", "VPB", "VGND", "Y"], ["ports VGND and VPWR swapped"]),
    (["Y", "B", "VGND", "VNB", "VPB", "VPWR", "A"], ["ports A and Y swapped"]),
    (["B", "Y", "VGND", "VNB", "VPB", "VPWR", "A"], ["out of place: B, Y, A"]),
    (["A", "B", "VGND", "VNB", "VPB", "VPWR"], ["missing ['Y']"]),
    (["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"], ["extra ['Z']"]),
    (["A", "A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["missing ['B']", "repeated ['A']"]),
    (None, ["no .subckt line"]),
])
def test_port_order_problems_name_the_ports(got, words):
    msgs = signoff.port_order_problems(got, WANT, "x.spice")
    assert len(msgs) == 1 and all(w in msgs[0] for w in words), msgs


def test_port_order_problems_pass_the_order():
    assert signoff.port_order_problems(list(WANT), WANT, "x.spice") == []


def test_port_order_from_intent():
    c = {"inputs": ["CLK", "D"], "outputs": ["Q", "Q_N"], "power_pins": ["VPWR", "VGND", "VPB", "VNB"]}
    assert signoff.port_order(c) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
    assert signoff.port_order({"inputs": [], "outputs": [], "power_pins": ["VPWR", "VGND"]}) == ["VGND", "VPWR"]


def test_schematic_without_subckt_line_fails_lvs(tmp_path):
    """A schematic copy whose .subckt line names another cell: the step never passes (Netgen finds no such cell and
    writes no report: the step cannot run, exit 2; were it to judge, the order check finds no .subckt line)."""
    cell = DRAWN[0]
    top = INTENTS[cell]["name"]
    sch = tmp_path / f"{top}.spice"
    sch.write_text(signoff.schematic(cell).read_text().replace(f".subckt {top} ", f".subckt {top}_x "))
    rep = tmp_path / "reports"
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), "lvs", cell, "--netlist", str(build_netlist(cell)),
                        "--schematic", str(sch), "--tag", "nosubckt", "--reports", str(rep)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0, p.stdout
    if p.returncode == 1:
        r = json.loads((rep / "lvs" / "nosubckt.json").read_text())
        assert not r["pass"] and "no .subckt line" in r["detail"], r["detail"]
