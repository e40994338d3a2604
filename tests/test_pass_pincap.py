"""Pin capacitance of a pass input (docs/cpl.md, contract item 4): measured with EVERY output of the cell loaded at its
own max_capacitance of that corner, so STA errs slow for every legal load. Each Liberty that holds a cell with pass
inputs states those loads in its header; here they must equal the max_capacitance the same file writes for each
output (committed lib/ and regenerated build/lib/), and a copy whose max_capacitance or header load moves by one
printed digit fails. Pass inputs are found from the schematics (an input net at a device source or drain), never
from a cell's name."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import liberty as L  # noqa: E402
import session  # noqa: E402

LIBNAME = session.spec()["library"]["name"]
FILES = sorted(session.LIB_DIR.glob(f"{LIBNAME}__*.lib")) + sorted(session.REGEN_DIR.glob(f"{LIBNAME}__*.lib"))


def pass_cells():
    """{cell name: outputs} of every logic cell with an input net at a device's drain or source in its schematic."""
    out = {}
    for name, info in session.cell_intents().items():
        if info.get("kind") != "logic":
            continue
        sch = session.ROOT / "cells" / info["short"] / f"{name}.spice"
        for line in sch.read_text().splitlines():
            w = line.split()
            if not w or w[0][0] not in "XxMm" or len(w) < 6:
                continue
            if {w[1], w[3]} & set(info["inputs"]):
                out[name] = info["outputs"]
                break
    return out


PASS = pass_cells()


def header_loads(text, corner):
    """{cell: {output: pF}} from the header's "Loads of the pass inputs' pin capacitance at <corner>" lines."""
    m = re.search(r"Loads of the pass inputs' pin capacitance at (\S+) \(each output's max_capacitance, pF\):\n"
                  r"((?:\s+\S+: [^\n]*\n)+)", text)
    if not m:
        return None
    assert m.group(1) == corner, f"header names corner {m.group(1)}, file is {corner}"
    loads = {}
    for line in m.group(2).splitlines():
        lm = re.match(r"\s+(\S+): (.*)\.$", line.rstrip(" */"))
        if not lm:
            break
        loads[lm.group(1)] = {o: float(v) for o, v in (p.split() for p in lm.group(2).split(", "))}
    return loads


def check_text(text, corner):
    fails = []
    lib = L.parse(text)
    present = {g.name() for g in lib.groups("cell")}
    cells = {n: o for n, o in PASS.items() if n in present}
    if not cells:
        return fails
    loads = header_loads(text, corner)
    if loads is None:
        return [f"{corner}: no header line with the pass inputs' pin capacitance loads"]
    for name, outs in cells.items():
        got = loads.get(name)
        if got is None:
            fails.append(f"{corner} {name}: no pin capacitance loads in the header")
            continue
        for o in outs:
            mc = L.cell(lib, name).group("pin", o).attr("max_capacitance")
            if o not in got or float(mc) != got[o]:
                fails.append(f"{corner} {name} pin {o}: pin capacitance measured at {got.get(o)} pF, "
                             f"max_capacitance {mc}")
    return fails


def corner_of(path):
    return path.stem.split("__", 1)[1]


def test_a_pass_cell_exists():
    assert "guardcell__cplxor2_1" in PASS, "the CPL cell's A and B are pass inputs by its schematic"
    assert not {"guardcell__inv_1", "guardcell__nand2_1"} & set(PASS), "gate-only cells have no pass inputs"


@pytest.mark.parametrize("path", FILES, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_pin_cap_loads_are_the_max_capacitance(path):
    assert check_text(path.read_text(), corner_of(path)) == []


@pytest.mark.parametrize("what", ["max_capacitance", "header"])
def test_one_digit_off_fails(what):
    """Just past on each side: the max_capacitance of each output (or the header's load) one printed digit up and
    one down fails."""
    path = session.LIB_DIR / session.lib_name(session.timing_corner())
    text = path.read_text()
    corner = corner_of(path)
    assert check_text(text, corner) == []
    lib = L.parse(text)
    for name, outs in PASS.items():
        for o in outs:
            mc = L.cell(lib, name).group("pin", o).attr("max_capacitance")
            digits = mc.split(".")[1]
            ulp = 10.0 ** -len(digits)
            for side in (+1, -1):
                moved = f"{float(mc) + side * ulp:.{len(digits)}f}"
                if what == "max_capacitance":
                    lib2 = L.parse(text)
                    L.cell(lib2, name).group("pin", o).set_attr("max_capacitance", moved)
                    # the writer drops comments: keep the original header
                    bad = text[:text.index("library (")] + L.write(lib2)
                else:
                    line = re.search(rf"(\s+{name}: [^\n]*)\n", text[text.index("Loads of the pass"):]).group(1)
                    bad = text.replace(line, line.replace(f"{o} {mc}", f"{o} {moved}"), 1)
                    assert bad != text
                assert check_text(bad, corner), f"{name} {o} {what} {mc} -> {moved} passed"
