"""The blocks' gates must fail: the slack >= 0 gate and the STA figures gate (limits, the worst slack against the
least endpoint slack, the SPEF annotation count) on tests/cases/block_slack.toml, the route, equivalence, LVS and
DRC checks on damaged copies of every real block run (build/blocks/<block>/), and a broken block folder (its
config.toml, top module and RTL files disagreeing) stops blockflow.py and make, naming the file and key.
Also: the multi-corner STA summary on planted per-corner figures (one corner just past a limit, or inside it, for
each term); the block targets' verdict (a gate failure fails `make block-<block>` and `make block`, a miss that
tests/unmet.toml lists does not); and OpenSTA itself on copies of the first block's files with the SPEF missing or
partial and the SDC garbled."""
import copy
import json
import os
import pathlib
import re
import shutil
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


def make(args, env=None):
    """make in the repo as a user runs it: never the calling make's jobserver or level (CI runs the tests under
    `make test`, where MAKELEVEL would make a nested make print its directory lines)."""
    e = {k: v for k, v in (env or os.environ).items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True, env=e)


@pytest.mark.parametrize("case", CASES["case"], ids=lambda c: c["what"])
def test_slack_gate(case):
    ok, detail = blockflow.check_slack(case["slack_ns"], "case")
    assert ok is case["pass"], f"{case['what']}: slack {case['slack_ns']} -> {ok} ({detail})"


@pytest.mark.parametrize("case", CASES["figures_case"], ids=lambda c: c["what"])
def test_sta_figures_gate(case):
    fig = copy.deepcopy(CASES["base_figures"])
    assert blockflow.check_sta(fig)[0], "the base figures must pass"
    fig.update(copy.deepcopy(case["set"]))
    ok, detail = blockflow.check_sta(fig)
    assert ok is case["pass"], f"{case['what']}: {fig} -> {ok} ({detail})"
    for word in case.get("says", []):
        assert word in detail, (word, detail)


@pytest.mark.parametrize("key", ["annotation", "setup_endpoint_slacks_ns", "worst_slack_max_ns",
                                 "max_capacitance_violations", "constrained_endpoints"])
def test_sta_figure_removed_fails(key):
    """A figure the gate judges, removed from a passing set: the gate fails (no figure is a pass or a zero)."""
    fig = copy.deepcopy(CASES["base_figures"])
    del fig[key]
    ok, detail = blockflow.check_sta(fig)
    assert not ok, (key, detail)
    assert not blockflow.check_sta(None)[0]


@pytest.mark.parametrize("lo,hi", [(0.5, 2.0), (-0.002, -0.001), (0.0, 1e-5)])
def test_endpoint_worst_both_orders(lo, hi):
    """The worst (least) endpoint slack is taken by flow/worst.py least: the same endpoint in either order."""
    for slacks in ({"a": lo, "b": hi}, {"b": hi, "a": lo}):
        assert blockflow.endpoint_worst(slacks, "t") == ("a", lo)
        assert blockflow.check_endpoint_slacks(slacks, lo, 2, "worst", "c")[0]
        assert not blockflow.check_endpoint_slacks(slacks, hi, 2, "worst", "c")[0]


def test_endpoint_cross_check_limit():
    """OpenSTA's worst slack and the least endpoint slack agree to SLACK_ABS_NS (one unit of the 6th decimal the
    figures are written with): just inside passes, just past fails, on either side."""
    lim = blockflow.SLACK_ABS_NS
    for sign in (1, -1):
        assert blockflow.check_endpoint_slacks({"a": 0.5}, 0.5 + sign * lim * 0.9, 1, "worst", "c")[0]
        assert not blockflow.check_endpoint_slacks({"a": 0.5}, 0.5 + sign * lim * 1.1, 1, "worst", "c")[0]


@pytest.mark.parametrize("bad", [{}, {"a": None}, {"a": "0.1"}, None, {"a": 1.0, "b": float("nan")}])
def test_endpoint_worst_fails_closed(bad):
    assert not blockflow.check_endpoint_slacks(bad, 1.0, None, "worst", "c")[0]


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


def test_largest_tap_gap_both_orders():
    """The largest tap gap (flow/worst.py greatest) is the same whichever end of the row holds it; one pair of taps
    just past the policy distance fails the row while the other pairs pass, on either side of the row."""
    lim = 20.0
    for centres in ([0.0, 1.0, 5.0], [0.0, 4.0, 5.0]):
        assert blockflow.largest_tap_gap(centres) == 4.0
    assert blockflow.largest_tap_gap([3.0]) is None and not blockflow.tap_gaps_ok([3.0], lim)[0]
    for first, second in ((lim - 5.0, lim + 0.01), (lim + 0.01, lim - 5.0)):
        ok, g = blockflow.tap_gaps_ok([0.0, first, first + second], lim)
        assert not ok and g == pytest.approx(lim + 0.01)
    for first, second in ((lim - 5.0, lim), (lim, lim - 5.0)):
        assert blockflow.tap_gaps_ok([0.0, first, first + second], lim)[0]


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
    r = make(["-s", "block"], env=env)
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
    r = make(["-n", "block", f"BLOCKS_DIR={tmp_path}"])
    assert r.returncode != 0, r.stdout[-2000:]
    assert str(tmp_path / "bad" / "config.toml") in r.stderr and all(w in r.stderr for w in said), r.stderr


# ----------------------------------------------------------------------------------------------- the STA summary
# The multi-corner verdict (blockflow.sta_summary) on planted per-corner figures, no STA run: every spec timing corner
# and a clocked design's hold figures at every spec hold corner pass with unequal slacks; one corner at a time is
# moved just past a limit (must fail, naming that corner) or onto / just inside it (must pass), for each term.
SPEC = blockflow.load_spec()
SETUP_CORNERS = list(blockflow.timing_corners(SPEC))
HOLD_CORNERS = list(blockflow.hold_corners(SPEC))
NETS = 3


def _ann(unannotated=(), partial=()):
    return {"nets": NETS, "annotated": NETS - len(unannotated) - len(partial), "unannotated_nets": list(unannotated),
            "partially_annotated_nets": list(partial), "drivers_without_wire": [], "report_unread": []}


def setup_fig(corner, slack):
    fig = copy.deepcopy(CASES["base_figures"])
    fig.update(corner=corner, worst_slack_max_ns=slack, setup_endpoint_slacks_ns={"eq": slack, "ne": slack + 1.5},
               annotation=_ann())
    return fig


def hold_fig(corner, slack):
    return {"corner": corner, "rc": "min", "check": "hold", "registers": 2, "register_cells": ["ff"],
            "clocked_endpoints": 2, "worst_hold_slack_ns": slack, "worst_hold_endpoint": "r2/D",
            "clocked_endpoint_slacks_ns": {"r1/D": slack + 0.2, "r2/D": slack}, "max_slew_violations": 0,
            "max_capacitance_violations": 0, "max_fanout_violations": 0, "annotation": _ann()}


def planted():
    """Passing per-corner reports with unequal slacks: setup 1.0, 1.1, ... ns; hold 0.3, 0.4, ... ns."""
    setup = {c: {"pass": True, "figures": setup_fig(c, 1.0 + 0.1 * k)} for k, c in enumerate(SETUP_CORNERS)}
    hold = {c: {"pass": True, "figures": hold_fig(c, 0.3 + 0.1 * k), "sequential_instances": 2}
            for k, c in enumerate(HOLD_CORNERS)}
    return setup, hold


def _slack(fig, key, ends, v):
    fig[key] = v
    last = list(fig[ends])[-1]
    fig[ends][last] = v
    if key == "worst_hold_slack_ns":
        fig["worst_hold_endpoint"] = last


# term: (side, {past: how to move one corner's figures just past the limit, inside: just inside or onto it})
SETUP_TERMS = {
    "setup slack": lambda f, past: (_slack(f, "worst_slack_max_ns", "setup_endpoint_slacks_ns", -1e-6 if past else 0.0),
                                    f.update(setup_endpoint_violations=1 if past else 0)),
    "max slew count": lambda f, past: f.update(max_slew_violations=1 if past else 0),
    "max capacitance count": lambda f, past: f.update(max_capacitance_violations=1 if past else 0),
    "max fanout count": lambda f, past: f.update(max_fanout_violations=1 if past else 0),
    "setup endpoint violations": lambda f, past: f.update(setup_endpoint_violations=1 if past else 0),
    "constrained endpoints": lambda f, past: f.update(constrained_endpoints=0) if past else
    f.update(constrained_endpoints=1, setup_endpoint_slacks_ns={"eq": f["worst_slack_max_ns"]}),
    "annotation, a net without parasitics": lambda f, past: f.update(annotation=_ann(["_00_"] if past else [])),
    "annotation, a net partially annotated": lambda f, past: f.update(annotation=_ann((), ["_00_"] if past else [])),
    "worst slack against the endpoints": lambda f, past: f.update(
        worst_slack_max_ns=f["worst_slack_max_ns"] + (1.1 if past else 0.9) * blockflow.SLACK_ABS_NS),
}
HOLD_TERMS = {
    "hold slack": lambda f, past: _slack(f, "worst_hold_slack_ns", "clocked_endpoint_slacks_ns", -1e-6 if past else 0.0),
    "max slew count": lambda f, past: f.update(max_slew_violations=1 if past else 0),
    "max capacitance count": lambda f, past: f.update(max_capacitance_violations=1 if past else 0),
    "max fanout count": lambda f, past: f.update(max_fanout_violations=1 if past else 0),
    "annotation, a net without parasitics": lambda f, past: f.update(annotation=_ann(["_00_"] if past else [])),
    "annotation, a net partially annotated": lambda f, past: f.update(annotation=_ann((), ["_00_"] if past else [])),
    "register count": lambda f, past: f.update(registers=3 if past else 2),
}


def test_summary_base_passes():
    setup, hold = planted()
    ok, fig, fails = blockflow.sta_summary(setup, hold)
    assert ok, fails
    assert fig["worst_setup"] == {"corner": SETUP_CORNERS[0], "slack_ns": 1.0}
    assert fig["worst_hold"] == {"corner": HOLD_CORNERS[0], "slack_ns": 0.3}


@pytest.mark.parametrize("past", [True, False], ids=["just past", "inside"])
@pytest.mark.parametrize("term", SETUP_TERMS)
@pytest.mark.parametrize("corner", SETUP_CORNERS)
def test_summary_one_setup_corner(corner, term, past):
    setup, hold = planted()
    SETUP_TERMS[term](setup[corner]["figures"], past)
    ok, fig, fails = blockflow.sta_summary(setup, hold)
    assert ok is not past, (corner, term, fails)
    if past:
        assert fails and all(corner in f for f in fails), fails


@pytest.mark.parametrize("past", [True, False], ids=["just past", "inside"])
@pytest.mark.parametrize("term", HOLD_TERMS)
@pytest.mark.parametrize("corner", HOLD_CORNERS)
def test_summary_one_hold_corner(corner, term, past):
    setup, hold = planted()
    HOLD_TERMS[term](hold[corner]["figures"], past)
    ok, fig, fails = blockflow.sta_summary(setup, hold)
    assert ok is not past, (corner, term, fails)
    if past:
        assert fails and all(corner in f for f in fails), fails
    elif term == "hold slack":
        assert fig["worst_hold"] == {"corner": corner, "slack_ns": 0.0}


@pytest.mark.parametrize("corner", SETUP_CORNERS + HOLD_CORNERS)
def test_summary_report_missing_or_not_passed(corner):
    """One corner's report missing, or passed figures in a report that did not pass (its OpenSTA log had an error):
    the summary fails naming the corner (it never takes a corner's pass on trust, nor skips one)."""
    for damage in ("missing", "not passed"):
        setup, hold = planted()
        reps = setup if corner in setup else hold
        if damage == "missing":
            reps[corner] = None
        else:
            reps[corner]["pass"] = False
            reps[corner]["detail"] = f"{corner}: Error: garbled.sdc line 1"
        ok, fig, fails = blockflow.sta_summary(setup, hold)
        assert not ok and any(corner in f for f in fails), (damage, fails)


def test_summary_judges_figures_not_the_report_flag():
    """A report that says pass over figures past a limit fails the summary (re-judged from its figures)."""
    setup, hold = planted()
    c = SETUP_CORNERS[-1]
    setup[c]["figures"]["max_capacitance_violations"] = 11
    assert setup[c]["pass"] is True
    ok, _, fails = blockflow.sta_summary(setup, hold)
    assert not ok and any("max_capacitance_violations = 11" in f for f in fails), fails


def test_summary_worst_both_orders():
    """The worst setup slack over the corners and the worst hold slack over two hold corners are the least ones
    (flow/worst.py), whichever order the corners come in."""
    setup, hold = planted()
    hold2 = {"h1": {"pass": True, "figures": hold_fig("h1", 0.25), "sequential_instances": 2},
             "h2": {"pass": True, "figures": hold_fig("h2", 0.75), "sequential_instances": 2}}
    least = SETUP_CORNERS[-1]
    _slack(setup[least]["figures"], "worst_slack_max_ns", "setup_endpoint_slacks_ns", 0.5)
    for s, h in ((setup, hold2), (dict(reversed(setup.items())), dict(reversed(hold2.items())))):
        ok, fig, fails = blockflow.sta_summary(s, h)
        assert ok, fails
        assert fig["worst_setup"] == {"corner": least, "slack_ns": 0.5}
        assert fig["worst_hold"] == {"corner": "h1", "slack_ns": 0.25}


def test_summary_no_hold_path():
    """A combinational block: every hold corner not judged, the summary passes and says so."""
    setup, _ = planted()
    nohold = {c: {"pass": True, "sequential_instances": 0,
                  "figures": dict(hold_fig(c, 0.0), registers=0, clocked_endpoints=0, worst_hold_slack_ns=None,
                                  worst_hold_endpoint=None, clocked_endpoint_slacks_ns={})} for c in HOLD_CORNERS}
    ok, fig, fails = blockflow.sta_summary(setup, nohold)
    assert ok, fails
    assert fig["worst_hold"] == blockflow.NOT_JUDGED
    assert not blockflow.sta_summary(setup, {})[0], "no hold corner at all is not a pass"
    assert not blockflow.sta_summary({}, nohold)[0], "no setup corner at all is not a pass"


# ----------------------------------------------------------------------------------------------- the make target's verdict
def _bs_report(block, corner, misses):
    """A blockspice report whose rows miss the tolerance gate on the given end edges."""
    rows = [{"end": "eq", "edge": e, "derate_ok": True, "tolerance_ok": e not in misses} for e in ("rise", "fall")]
    return {"cell": block, "block": block, "step": "blockspice", "corner": corner, "pass": not misses,
            "figure": {"misses": len(misses)}, "rows": rows}


def _verdict_reports(tmp_path):
    blk, bs = tmp_path / "block", tmp_path / "blockspice"
    return {blk / "b1_sta_c1.json": {"cell": "b1", "pass": True, "figure": 1.0},
            blk / "b1_lvs.json": {"cell": "b1", "pass": True, "figure": "Circuits match uniquely."},
            bs / "b1_c1.json": _bs_report("b1", "c1", ["rise"])}


def test_gate_verdict_listed_miss_keeps_the_target_green(tmp_path):
    """A blockspice report failed on a path edge whose row tests/unmet.toml holds: "unmet", the target passes."""
    reps = _verdict_reports(tmp_path)
    ok, rows = blockflow.gate_verdict(reps, unmet={"blockspice.b1.c1.eq.rise.tolerance"})
    assert ok, rows
    assert [s for _, s, _ in rows] == ["ok", "ok", "unmet"]


def test_gate_verdict_listed_block_gate(tmp_path):
    """A block gate's failed report whose row block.<block>.<check> tests/unmet.toml holds is "unmet" (the sign-off
    table's rule, tests/signoff_table.py listed); the same failure without the row, or a row of another check, fails."""
    reps = _verdict_reports(tmp_path)
    sta = tmp_path / "block" / "b1_sta_c1.json"
    reps[sta] = {"cell": "b1", "pass": False, "figure": 1.0, "detail": "c1: max_capacitance_violations = 11"}
    listed = {"blockspice.b1.c1.eq.rise.tolerance"}
    assert blockflow.gate_verdict(reps, unmet=listed | {"block.b1.sta_c1"})[0]
    assert not blockflow.gate_verdict(reps, unmet=listed)[0]
    assert not blockflow.gate_verdict(reps, unmet=listed | {"block.b1.sta_c2", "block.b2.sta_c1"})[0]


@pytest.mark.parametrize("damage", ["a gate report failed (11 max capacitance violations)",
                                    "a blockspice miss without its row", "a report missing", "a report garbled"])
def test_gate_verdict_fails(tmp_path, damage):
    reps = _verdict_reports(tmp_path)
    unmet = {"blockspice.b1.c1.eq.rise.tolerance"}
    sta = tmp_path / "block" / "b1_sta_c1.json"
    if damage.startswith("a gate"):
        reps[sta] = {"cell": "b1", "pass": False, "figure": 1.0, "detail": "c1: max_capacitance_violations = 11"}
    elif damage.startswith("a blockspice"):
        reps[tmp_path / "blockspice" / "b1_c1.json"] = _bs_report("b1", "c1", ["rise", "fall"])
    elif damage.endswith("missing"):
        reps[sta] = None
    else:
        reps[sta] = {"cell": "b1", "pass": "yes"}
    ok, rows = blockflow.gate_verdict(reps, unmet=unmet)
    assert not ok, rows
    bad = [p for p, s, _ in rows if s in ("FAIL", "MISSING")]
    assert bad == [tmp_path / "blockspice" / "b1_c1.json" if "blockspice" in damage else sta], rows


def _up_to_date(args):
    """make -n of the target with these variables: only the verdict would run (the block's build is up to date)."""
    r = make(["-n", *args])
    lines = [l for l in r.stdout.splitlines() if l.strip()]
    assert r.returncode == 0 and lines and all("blockflow.py gate" in l for l in lines), \
        f"`make {' '.join(args)}` would run more than the verdict (run `make block` first): {lines[:5]}"


def _report_copies(tmp_path):
    """Copies of every block's gate and blockspice reports, and the make variables that point the verdict at them."""
    rep, bs = tmp_path / "block", tmp_path / "blockspice"
    shutil.copytree(ROOT / "build" / "reports" / "block", rep)
    shutil.copytree(ROOT / "build" / "reports" / "blockspice", bs)
    return rep, [f"BLK_REP={rep}", f"BLK_BS_REP={bs}", f"GC_TIME_DIR={tmp_path / 'time'}"]


def test_make_block_target_fails_on_a_failed_gate(tmp_path):
    """`make block-<block>` and `make block` on copies of the real reports: as built they pass (blockspice's listed
    misses shown as unmet); with one corner's STA report of the first block failed on 11 max-capacitance violations,
    both targets exit non-zero, name the report, never print "done", and `make block` still reports every other
    block's gates."""
    block = BLOCKS[0]
    rep, args = _report_copies(tmp_path)
    _up_to_date([f"block-{block}", *args])
    r = make(["-s", f"block-{block}", *args])
    assert r.returncode == 0 and f"block {block}: done" in r.stdout, r.stdout[-3000:] + r.stderr[-2000:]
    corner = next(iter(blockflow.timing_corners(blockflow.load_spec())))
    p = rep / f"{block}_sta_{corner}.json"
    d = json.loads(p.read_text())
    d["figures"]["max_capacitance_violations"] = 11
    d["pass"], d["detail"] = blockflow.check_sta(d["figures"])
    assert d["pass"] is False
    p.write_text(json.dumps(d))
    for target in (f"block-{block}", "block"):
        r = make(["-s", target, *args])
        out = r.stdout + r.stderr
        assert r.returncode != 0, out[-3000:]
        assert f"{block}_sta_{corner}: FAIL" in out and "max_capacitance_violations = 11" in out, out[-3000:]
        assert "done" not in r.stdout, r.stdout[-3000:]
        if target == "block":
            for other in BLOCKS[1:]:
                assert f"{other}_lvs: ok" in out, out[-3000:]


# ----------------------------------------------------------------------------------------------- STA on damaged inputs
# flow/openroad/sta.tcl and `blockflow.py sta` as flow/block.mk runs them, on copies of the first block's routed
# netlist, SPEF and SDC at the first timing corner (one OpenSTA run of a second each): the copy as built passes; a
# missing or partial SPEF and a garbled SDC fail the gate, naming what was wrong.
STA_TCL = ROOT / "flow" / "openroad" / "sta.tcl"
STA_BLOCK = BLOCKS[0]


def _spef_without(text, what):
    """The SPEF with its first *D_NET removed ("net") or that net's load connection removed ("load"); the net's
    name (through the name map) is returned too."""
    m = re.search(r"^\*D_NET (\S+) .*?^\*END\n", text, re.M | re.S)
    assert m, "no *D_NET in the SPEF"
    key = m.group(1)
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    net = names.get(key, key)
    if what == "net":
        return text[:m.start()] + text[m.end():], net
    block = m.group(0)
    load = re.search(r"^\*[IP] (\S+) I\b", block, re.M)
    assert load, f"no load on net {net}"
    kept = [l for l in block.splitlines() if load.group(1) not in l or l.startswith("*D_NET")]
    return text.replace(block, "\n".join(kept) + "\n"), net


def run_sta_copy(tmp_path, spef=True, sdc=None):
    """(exit status of the judge, its report). spef: True = the block's, a string = that text, None = no file."""
    blk, top = block_run(STA_BLOCK)
    spec = blockflow.load_spec()
    corner, rc = next(iter(blockflow.timing_corners(spec).items()))
    lib = LIB / f"{spec['library']['name']}__{corner}.lib"
    for f in (blk / f"{top}.routed.v", blk / f"{top}.{rc}.spef", blk / f"{top}.sdc", lib):
        assert f.is_file(), f"no {f}: run `make block`"
    shutil.copy(blk / f"{top}.routed.v", tmp_path / "net.v")
    if spef is True:
        shutil.copy(blk / f"{top}.{rc}.spef", tmp_path / "rc.spef")
    elif spef is not None:
        (tmp_path / "rc.spef").write_text(spef)
    (tmp_path / "blk.sdc").write_text(sdc if sdc is not None else (blk / f"{top}.sdc").read_text())
    env = dict(os.environ, LIBERTY=str(lib), NETLIST="net.v", TOP=top, SPEF="rc.spef", SDC="blk.sdc", CORNER=corner,
               RC=rc, FIGURES="fig.json", REPORT="sta.rpt")
    with open(tmp_path / "sta.log", "w") as log:
        st = subprocess.run(["sta", "-no_init", "-exit", str(STA_TCL)], cwd=tmp_path, env=env, stdout=log,
                            stderr=subprocess.STDOUT, timeout=300).returncode
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "sta", "--block", STA_BLOCK,
                        "--corner", corner, "--figures", str(tmp_path / "fig.json"), "--log", str(tmp_path / "sta.log"),
                        "--sta-exit", str(st), "--report", str(tmp_path / "rep.json")], capture_output=True, text=True)
    assert r.returncode in (0, 1), r.stdout + r.stderr
    return r.returncode, json.loads((tmp_path / "rep.json").read_text())


def test_sta_copy_as_built_passes(tmp_path):
    """The control: the block's own files, copied, pass; every net with a wire is annotated and counted."""
    rc, rep = run_sta_copy(tmp_path)
    assert rc == 0 and rep["pass"], rep["detail"]
    a = rep["figures"]["annotation"]
    assert a["nets"] > 0 and a["annotated"] == a["nets"], a


def test_sta_missing_spef_fails(tmp_path):
    rc, rep = run_sta_copy(tmp_path, spef=None)
    assert rc == 1 and not rep["pass"], rep
    assert "rc.spef" in rep["detail"] and "OpenSTA exited" in rep["detail"], rep["detail"]


@pytest.mark.parametrize("what", ["net", "load"])
def test_sta_partial_spef_fails(tmp_path, what):
    """A SPEF without one net, or without one load pin of a net: the gate fails naming the net."""
    blk, top = block_run(STA_BLOCK)
    rc_name = next(iter(blockflow.timing_corners(blockflow.load_spec()).values()))
    text, net = _spef_without((blk / f"{top}.{rc_name}.spef").read_text(), what)
    rc, rep = run_sta_copy(tmp_path, spef=text)
    assert rc == 1 and not rep["pass"], rep
    assert net in rep["detail"] and "not annotated by the SPEF" in rep["detail"], rep["detail"]
    a = rep["figures"]["annotation"]
    assert a["annotated"] == a["nets"] - 1, a


GARBLED_SDC = {
    "an unknown command": (lambda t: "set_frobnicate 1\n" + t, "invalid command name"),
    "a garbled value": (lambda t: t.replace("set_load ", "set_load abc ", 1), "set_load"),
    "an object that is not there": (lambda t: re.sub(r"^(set_load \S+) \[all_outputs\]$",
                                                     r"\1 [get_ports no_such_port]", t, count=1, flags=re.M),
                                    "no_such_port"),
}


@pytest.mark.parametrize("kind", GARBLED_SDC)
def test_sta_garbled_sdc_fails(tmp_path, kind):
    """The block SDC garbled: an OpenSTA error (it stops) or warning (it skips the line) fails the gate, naming the
    line; blockflow's own reader of the SDC refuses the same file."""
    blk, top = block_run(STA_BLOCK)
    garble, said = GARBLED_SDC[kind]
    good = (blk / f"{top}.sdc").read_text()
    text = garble(good)
    assert text != good
    rc, rep = run_sta_copy(tmp_path, sdc=text)
    assert rc == 1 and not rep["pass"], rep
    assert said in rep["detail"], rep["detail"]
    with pytest.raises(blockflow.SdcError):
        blockflow.parse_sdc(text)
