"""The blocks' gates must fail: the slack >= 0 gate on tests/cases/block_slack.toml, the route, equivalence, LVS and
DRC checks on damaged copies of every real block run (build/blocks/<block>/), and a broken block folder (its
config.toml, top module and RTL files disagreeing) stops blockflow.py and make, naming the file and key."""
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, block_run

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402

BLOCKS = blockflow.blocks()
LIB = pathlib.Path(os.environ.get("BLOCK_LIB", ROOT / "lib"))   # the views the block was built from
CASES = tomllib.loads((ROOT / "tests" / "cases" / "block_slack.toml").read_text())


@pytest.mark.parametrize("case", CASES["case"], ids=lambda c: c["what"])
def test_slack_gate(case):
    ok, detail = blockflow.check_slack(case["slack_ns"], "case")
    assert ok is case["pass"], f"{case['what']}: slack {case['slack_ns']} -> {ok} ({detail})"


@pytest.mark.parametrize("case", CASES["figures_case"], ids=lambda c: c["what"])
def test_sta_figures_gate(case):
    fig = dict(CASES["base_figures"])
    assert blockflow.check_sta(fig)[0], "the base figures must pass"
    fig.update(case["set"])
    ok, detail = blockflow.check_sta(fig)
    assert ok is case["pass"], f"{case['what']}: {fig} -> {ok} ({detail})"


def _route_inputs(block):
    blk, top = block_run(block)
    d = blk / f"{top}.def"
    assert d.exists(), f"no routed DEF {d}: run `make block`"
    rt = blockflow.row_template(blockflow.load_rules())
    fill = blockflow.fill_cell()
    return d, [LIB / "guardcell.lef"], rt, fill


def _damaged_def(tmp_path, block, pattern):
    d, lef, rt, fill = _route_inputs(block)
    text = d.read_text()
    lines = text.splitlines(keepends=True)
    idx = next(i for i, l in enumerate(lines) if re.search(pattern, l))
    # a component entry ends with ';' (may span lines)
    j = idx
    while not lines[j].rstrip().endswith(";"):
        j += 1
    del lines[idx:j + 1]
    out = "".join(lines)
    out = re.sub(r"^COMPONENTS (\d+) ;", lambda m: f"COMPONENTS {int(m.group(1)) - 1} ;", out, flags=re.M)
    p = tmp_path / "damaged.def"
    p.write_text(out)
    return p, lef, rt, fill


@pytest.mark.parametrize("block", BLOCKS)
def test_route_check_passes_real_def(block):
    d, lef, rt, fill = _route_inputs(block)
    ok, fig, fails = blockflow.check_route(d, lef, rt, fill, 0)
    assert ok, fails


@pytest.mark.parametrize("block", BLOCKS)
def test_route_check_catches_missing_fill(tmp_path, block):
    fill = _route_inputs(block)[3]
    p, lef, rt, fill = _damaged_def(tmp_path, block, rf"^\s*-\s+\S+\s+{fill}\b")
    ok, fig, fails = blockflow.check_route(p, lef, rt, fill, 0)
    assert not ok and any("gap" in f or "not filled" in f for f in fails), fails


@pytest.mark.parametrize("block", BLOCKS)
def test_route_check_catches_missing_row_end_tap(tmp_path, block):
    d, lef, rt, fill = _route_inputs(block)
    # the tap cell at the start of the first row
    rows = blockflow.parse_def(d)["rows"]
    r = rows[0]
    tap = rt["tap_cell"]
    name = next(c["name"] for c in blockflow.parse_def(d)["comps"]
                if c["master"] == tap and c["x"] == r["x"] and c["y"] == r["y"])
    p, lef, rt, fill = _damaged_def(tmp_path, block, rf"^\s*-\s+{re.escape(name)}\s")
    ok, fig, fails = blockflow.check_route(p, lef, rt, fill, 0)
    assert not ok and any("row end" in f for f in fails), fails


@pytest.mark.parametrize("block", BLOCKS)
def test_route_check_catches_violations(block):
    d, lef, rt, fill = _route_inputs(block)
    ok, fig, fails = blockflow.check_route(d, lef, rt, fill, 1)
    assert not ok and any("violations" in f for f in fails)
    ok, fig, fails = blockflow.check_route(d, lef, rt, fill, None)
    assert not ok


@pytest.mark.parametrize("block", BLOCKS)
def test_equiv_catches_damaged_netlist(tmp_path, block):
    blk, top = block_run(block)
    net = blk / f"{top}.routed_sim.v"
    assert net.exists(), "no routed netlist: run `make block`"
    text = net.read_text()
    # move one cell input from its primary input onto another one: the block no longer computes a == b (a cell
    # output instead could close a combinational loop, which a zero-delay simulation never leaves)
    m = re.search(r"\.(\w+)\((\w+)\[(\d+)\]\)", text)
    assert m, f"no cell input on a primary input bit in {net}"
    width = int(re.search(rf"^\s*input \[(\d+):0\] {re.escape(m.group(2))};", text, re.M).group(1)) + 1
    bad = text[:m.start()] + f".{m.group(1)}({m.group(2)}[{(int(m.group(3)) + 1) % width}])" + text[m.end():]
    p = tmp_path / "damaged.v"
    p.write_text(bad)
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "yosys" / "equiv_sim.py"), "--top", top,
                        "--rtl", *map(str, blockflow.block_info(block)["rtl"]), "--netlist", str(p),
                        "--models", str(LIB / "guardcell.v"), "--run", str(tmp_path / "run"),
                        "--report", str(tmp_path / "rep.json")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert re.search(r"[1-9]\d* mismatches", r.stdout), r.stdout


@pytest.mark.parametrize("block", BLOCKS)
def test_lvs_catches_open_via(tmp_path, block):
    """The block LVS on a damaged copy of the merged GDS (one signal via of the top cell removed) fails."""
    import klayout.db as db
    blk, top = block_run(block)
    gds = blk / f"{top}.gds"
    assert gds.exists(), "no merged GDS: run `make block`"
    ly = db.Layout()
    ly.read(str(gds))
    vias = [i for i in ly.top_cell().each_inst() if ly.cell(i.cell_index).name.startswith("VIA_M1M2")]
    assert vias, "no signal via in the top cell"
    vias[0].delete()
    bad = tmp_path / f"{top}.gds"
    ly.write(str(bad))
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "lvs", "--block", block,
                        "--top", top, "--gds", str(bad), "--verilog", str(blk / f"{top}.routed_pg.v"),
                        "--cdl", str(LIB / "guardcell.cdl"), "--run", str(tmp_path / "lvs"),
                        "--report", str(tmp_path / "lvs.json")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    rep = json.loads((tmp_path / "lvs.json").read_text())
    assert rep["pass"] is False and not rep["figure"].startswith("Circuits match uniquely"), rep


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("step", ["drc_magic", "drc_mr"])
def test_block_drc_catches_narrow_met1(tmp_path, block, step):
    """The block DRC is not vacuous: a met1 wire 5 nm below the minimum width (met1.1), drawn in the top cell
    of a copy of the merged GDS, is found by Magic and by the kit mr deck."""
    import klayout.db as db
    rules = blockflow.load_rules()
    w = next(r["value"] for r in rules["rules"].values() if r.get("kind") == "width" and r.get("a") == "met1")
    layer, dt = rules["layers"]["met1"]["gds"]
    blk, name = block_run(block)
    gds = blk / f"{name}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    bb = top.dbbox()
    # below the die's lower edge, clear of everything
    x0, y0 = bb.left + 1.0, bb.bottom - 2.0
    top.shapes(ly.layer(layer, dt)).insert(db.DBox(x0, y0, x0 + 2.0, y0 + w - 0.005))
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "drc", "--block", block,
                        "--top", name, "--step", step, "--gds", str(bad), "--run", str(tmp_path / step),
                        "--report", str(tmp_path / "drc.json")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert json.loads((tmp_path / "drc.json").read_text())["figure"] > 0


def test_block_flow_stops_without_kit(tmp_path):
    """With PDK_ROOT pointing at an empty folder the block flow stops with a message containing "nokit"."""
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "corners"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2 and "nokit" in r.stderr, r.stdout + r.stderr
    r = subprocess.run(["make", "-s", "block"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "nokit" in (r.stdout + r.stderr), r.stdout + r.stderr


# ----------------------------------------------------------------------------------------------- block folders
EQ4_RTL = "module eq4 (input [3:0] a, input [3:0] b, output eq);\n  assign eq = (a == b);\nendmodule\n"
TB = "module eq4_tb;\n  reg [3:0] a, b;\n  wire eq;\n  eq4 dut(.a(a), .b(b), .eq(eq));\nendmodule\n"


def block_folder(root, name, config, files):
    d = root / name
    d.mkdir(parents=True)
    (d / "config.toml").write_text(config)
    for f, text in files.items():
        (d / f).write_text(text)
    return d


def info(root, block):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "info", "--block", block],
                          capture_output=True, text=True, env=dict(os.environ, GUARDCELL_BLOCKS=str(root)))


def test_block_folder_top_and_rtl_honoured(tmp_path):
    """The folder's name need not be the module's, and only the files config.toml lists are read (a testbench
    beside the RTL is left alone)."""
    block_folder(tmp_path, "cmp", '[block]\ntop = "eq4"\nrtl = ["eq4.v"]\n', {"eq4.v": EQ4_RTL, "eq4_tb.v": TB})
    r = info(tmp_path, "cmp")
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["eq4", str((tmp_path / "cmp" / "eq4.v").resolve())]


BROKEN = {
    "rtl file missing": ('[block]\ntop = "eq4"\nrtl = ["eq4.v", "gone.v"]\n', {"eq4.v": EQ4_RTL},
                         ["block.rtl", "gone.v"]),
    "top in no rtl file": ('[block]\ntop = "cmp4"\nrtl = ["eq4.v"]\n', {"eq4.v": EQ4_RTL}, ["block.top", "cmp4", "eq4"]),
    "top in two rtl files": ('[block]\ntop = "eq4"\nrtl = ["eq4.v", "copy.v"]\n', {"eq4.v": EQ4_RTL, "copy.v": EQ4_RTL},
                             ["block.top", "eq4.v", "copy.v"]),
    "no top key": ('[block]\nrtl = ["eq4.v"]\n', {"eq4.v": EQ4_RTL}, ["block.top"]),
    "no rtl key": ('[block]\ntop = "eq4"\n', {"eq4.v": EQ4_RTL}, ["block.rtl"]),
    "rtl not a list": ('[block]\ntop = "eq4"\nrtl = "eq4.v"\n', {"eq4.v": EQ4_RTL}, ["block.rtl"]),
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_block_folder_stops(tmp_path, kind):
    """blockflow.py stops (exit 2) naming the config file, the key and the files at fault."""
    config, files, said = BROKEN[kind]
    block_folder(tmp_path, "bad", config, files)
    r = info(tmp_path, "bad")
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert str(tmp_path / "bad" / "config.toml") in r.stderr, r.stderr
    for word in said:
        assert word in r.stderr, (word, r.stderr)


@pytest.mark.parametrize("kind", ["rtl file missing", "top in no rtl file"])
def test_broken_block_folder_stops_make(tmp_path, kind):
    """make reads every block folder first: a broken one stops it before anything runs, with blockflow's message."""
    config, files, said = BROKEN[kind]
    block_folder(tmp_path, "bad", config, files)
    r = subprocess.run(["make", "-n", "block", f"BLOCKS_DIR={tmp_path}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0, r.stdout[-2000:]
    assert str(tmp_path / "bad" / "config.toml") in r.stderr and all(w in r.stderr for w in said), r.stderr
