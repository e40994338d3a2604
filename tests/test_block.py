"""Every routed block (each folder blocks/<block>/ with config.toml): every block gate's report passes
(build/reports/block/<block>_<check>.json, written by `make block`), and the figures behind them are re-read from
the run's own files (build/blocks/<block>/, named after the block's top module)."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import ROOT, block_run, load_spec, report, unmet_rows

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import blockflow  # noqa: E402
import session  # noqa: E402

SPEC = load_spec()
BLOCKS = blockflow.blocks()
TIMING = sorted(c for c, v in SPEC["corners"].items() if "timing" in v.get("use", []))
LIB = pathlib.Path(os.environ.get("BLOCK_LIB", ROOT / "lib"))   # the views the block was built from
LOGIC_CELLS = {n for n, c in session.cell_intents().items() if c.get("kind") == "logic"}   # cells/ by kind
# cells abc must not use: neither logic nor sequential (tap, fill: dfflibmap maps the sequential ones)
NOT_LOGIC = sorted(n for n, c in session.cell_intents().items() if c.get("kind") not in ("logic", "sequential"))
DRC_CHECKS = ["drc_magic", "drc_mr", "drc_lydrc", "drc_table"]   # the cells' checkers (flow/klayout/drc_run.py)


def rep(block, check):
    return report("block", f"{block}_{check}")


def masters(text):
    """The cell types a structural Verilog netlist instantiates."""
    return set(re.findall(r"^[ \t]*([A-Za-z_][\w$]*)[ \t]+\\?[^\s(]+[ \t]*\(", text, re.M)) - {"module"}


def missing_cells(text, block):
    """The cells a block's config requires that a netlist lacks."""
    return sorted(required(block) - masters(text))


def required(block):
    """The cells a block's config requires, full names ([block] required_cells holds folder names)."""
    return {f"{SPEC['library']['cell_prefix']}{c}" for c in blockflow.load_block(block)["block"].get("required_cells", [])}


def test_blocks_found():
    assert BLOCKS, "no blocks/<block>/config.toml"


@pytest.mark.parametrize("block", BLOCKS)
def test_synthesis_uses_guardcell_cells_only(block):
    blk, top = block_run(block)
    text = (blk / f"{top}.syn.v").read_text()
    used = masters(text)
    assert used, "no cell instance in the netlist"
    assert used <= LOGIC_CELLS, f"cells other than {sorted(LOGIC_CELLS)}: {sorted(used - LOGIC_CELLS)}"
    assert "assign" not in text, "the netlist must be cells only"


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("net", ["syn", "routed"])
def test_required_cells_in_netlist(block, net):
    """A block's config may list the cells it must hold ([block] required_cells): each is in the mapped and in the
    routed netlist. eq16 lists every logic cell of the first deliverable."""
    blk, top = block_run(block)
    assert not missing_cells((blk / f"{top}.{net}.v").read_text(), block)


ALL_CELLS = [b for b in BLOCKS if required(b) == LOGIC_CELLS]


def test_a_block_requires_every_logic_cell():
    """The first deliverable: some block (eq16) requires every logic cell there is (cells/ by kind)."""
    assert ALL_CELLS, f"no block lists every logic cell {sorted(LOGIC_CELLS)} in [block] required_cells"


@pytest.mark.parametrize("block", ALL_CELLS)
def test_missing_required_cell_fails(block):
    """Must fail: the routed netlist with every instance of one required cell type renamed, for each type."""
    blk, top = block_run(block)
    text = (blk / f"{top}.routed.v").read_text()
    for name in sorted(required(block)):
        assert missing_cells(re.sub(rf"^(\s*){name}\b", r"\1renamed_cell", text, flags=re.M), block) == [name]


@pytest.mark.parametrize("block", BLOCKS)
def test_synthesis_maps_with_abc_liberty(block):
    """abc -liberty on the Liberty of the spec's tt timing corner at the lowest temperature, dont_use on every
    cell that is not a logic cell (the line synth.tcl logs before abc)."""
    blk, _ = block_run(block)
    corner = min((v["temperature_c"], k) for k, v in SPEC["corners"].items()
                 if "timing" in v["use"] and v["process"] == "tt")[1]
    log = (blk / "synth.log").read_text()
    m = re.search(r"^synth\.tcl: abc -liberty (\S+) (.*)\(corner (\S+)\)$", log, re.M)
    assert m, "synth.tcl did not log its abc -liberty call"
    assert m.group(3) == corner
    assert pathlib.Path(m.group(1)) == (LIB / f"{SPEC['library']['name']}__{corner}.lib").resolve()
    assert sorted(re.findall(r"-dont_use (\S+)", m.group(2))) == NOT_LOGIC and NOT_LOGIC


@pytest.mark.parametrize("block", BLOCKS)
def test_xor_techmap_before_abc(block):
    """The XOR and XNOR gates went to the library's two-output XOR cell before abc (abc maps one-output cells only):
    synth.tcl logged the techmap, and every rule of it names a multi-output cell of the Liberty."""
    blk, _ = block_run(block)
    log = (blk / "synth.log").read_text()
    m = re.search(r"^synth\.tcl: techmap (\S+)$", log, re.M)
    assert m, "synth.tcl did not apply the XOR techmap"
    cells = blockflow.read_liberty(LIB / f"{SPEC['library']['name']}__{blockflow.synth_corner(SPEC)}.lib")
    rules = re.findall(r"^\s*(\S+) _TECHMAP_REPLACE_", pathlib.Path(m.group(1)).read_text(), re.M)
    assert rules and all(len(cells[c]["outputs"]) > 1 for c in rules), rules


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("which", ["equiv_syn", "equiv_routed"])
def test_netlist_equals_rtl(block, which):
    r = rep(block, which)
    assert r["pass"], r["detail"]
    assert r["mismatches"] == 0 and r["figure"] > 0, r


@pytest.mark.parametrize("block", BLOCKS)
def test_route_report(block):
    r = rep(block, "route")
    assert r["pass"], r["detail"]
    f = r["figure"]
    assert f["drt_violations"] == 0
    assert f["row_gaps"] == 0 and f["fills"] > 0
    assert f["taps"] >= 2 * f["rows"], "a tap cell at both ends of every row"
    assert f["max_tap_distance_um"] <= f["tap_max_distance_um"]


@pytest.mark.parametrize("block", BLOCKS)
def test_route_recheck(block):
    """Re-read the DEF and the detailed router's count (not the report): 0 violations, rows filled, taps."""
    blk, _ = block_run(block)
    drv = json.loads((blk / "drt.json").read_text())["drt_violations"]
    assert drv == 0
    text = (blk / "pnr.log").read_text()
    last = re.findall(r"Number of violations = (\d+)", text)
    assert last and int(last[-1]) == 0, "detailed_route's last iteration reported violations"
    rpt = blk / "drt.rpt"
    assert not rpt.exists() or "violation type" not in rpt.read_text().lower()


PLACEMENT_ROW = "block.placement.timing_driven"     # tests/unmet.toml while the library has no buffer cell


def liberty_buffers():
    """Buffer cells of the synthesis corner's Liberty: one input, one output whose function is that input."""
    cells = blockflow.read_liberty(LIB / f"{SPEC['library']['name']}__{blockflow.synth_corner(SPEC)}.lib")
    return sorted(n for n, c in cells.items() if len(c["inputs"]) == 1 and len(c["outputs"]) == 1
                  and (next(iter(c["outputs"].values())) or "").strip() == c["inputs"][0])


@pytest.mark.parametrize("block", BLOCKS)
def test_pnr_is_timing_driven(block):
    """Place and route read the Liberty of every timing corner and the SDC, and set the wire RC of the routing
    layers from the kit's tech LEF: OpenROAD warns ORD-2011 (a master without a Liberty cell) or GRT-0300 (timing not
    available, no critical nets for global routing) otherwise, and neither is in the log. Global placement is
    timing-driven when the Liberty has a buffer cell (the placer logs its timing-driven iterations); without one it
    cannot be (test_placement_needs_a_buffer), and tests/unmet.toml holds the row."""
    blk, _ = block_run(block)
    log = (blk / "pnr.log").read_text()
    for warning in ("ORD-2011", "GRT-0300"):
        assert warning not in log, f"{warning} in {blk / 'pnr.log'}"
    m = re.search(r"^pnr: timing-driven, corners (.+); wire RC of (.+)$", log, re.M)
    assert m, "pnr.tcl did not log its timing set-up"
    assert m.group(1).split() == [c for c in blockflow.timing_corners(SPEC)]
    cfg = blockflow.load_block(block)["route"]
    layers = m.group(2).split()
    assert layers[0] == cfg["bottom_layer"] and layers[-1] == cfg["top_layer"], layers
    if liberty_buffers():
        assert "pnr: placement timing-driven" in log and "Timing-driven iteration" in log
    else:
        assert "pnr: placement not timing-driven: no buffer cell" in log
        assert PLACEMENT_ROW in unmet_rows(), f"tests/unmet.toml has no row {PLACEMENT_ROW}"


def test_placement_needs_a_buffer(tmp_path):
    """The unmet row holds while the library has no buffer: OpenROAD's global_placement -timing_driven (its virtual
    repair_design) stops with RSZ-0022 on the first block's netlist; once a buffer cell exists the row must go."""
    if liberty_buffers():
        assert PLACEMENT_ROW not in unmet_rows(), f"a buffer cell exists: remove {PLACEMENT_ROW} from tests/unmet.toml"
        return
    assert PLACEMENT_ROW in unmet_rows()
    blk, top = block_run(BLOCKS[0])
    lib = LIB / f"{SPEC['library']['name']}__{blockflow.synth_corner(SPEC)}.lib"
    script = tmp_path / "gpl.tcl"
    # the block's own database (floorplan, tracks, placed pins), its Liberty and SDC, then the timing-driven placer
    script.write_text(f"read_db {blk / f'{top}.odb'}\nread_liberty {lib}\nread_sdc {blk / f'{top}.sdc'}\n"
                      "remove_fillers\nglobal_placement -timing_driven\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], capture_output=True,
                       text=True, cwd=tmp_path, env=dict(os.environ, OMP_WAIT_POLICY="PASSIVE"))
    assert "RSZ-0022" in r.stdout + r.stderr, (r.stdout + r.stderr)[-2000:]


@pytest.mark.parametrize("block", BLOCKS)
def test_rows_on_guardcell_site_with_rule_table_tracks(block):
    blk, top = block_run(block)
    rt = blockflow.row_template(blockflow.load_rules())
    d = blockflow.parse_def(blk / f"{top}.def")
    assert d["rows"] and all(r["site"] == rt["site"] for r in d["rows"])
    assert all(r["step"] == round(rt["site_width"] * d["dbu"]) for r in d["rows"])
    text = (blk / f"{top}.def").read_text()
    for layer, t in rt["tracks"].items():
        axis = "Y" if t["direction"] == "horizontal" else "X"
        m = re.search(rf"^TRACKS {axis} (-?\d+) DO \d+ STEP (\d+) LAYER {layer} ;", text, re.M)
        assert m, f"no {axis} tracks on {layer}"
        assert int(m.group(2)) == round(t["pitch"] * d["dbu"]), f"{layer} pitch"
        assert int(m.group(1)) == round(t["offset"] * d["dbu"]), f"{layer} offset"


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("corner", TIMING)
def test_sta_corner(block, corner):
    r = rep(block, f"sta_{corner}")
    assert r["pass"], r["detail"]
    f = r["figures"]
    assert f["corner"] == corner
    assert f["worst_slack_max_ns"] >= 0
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"):
        assert f[k] == 0, k
    a = f["annotation"]
    assert a["nets"] > 0 and a["annotated"] == a["nets"], f"SPEF annotation {a}"
    assert len(f["setup_endpoint_slacks_ns"]) == f["constrained_endpoints"] > 0


@pytest.mark.parametrize("block", BLOCKS)
def test_sta_gate_corners_present(block):
    assert TIMING == sorted(blockflow.timing_corners(SPEC))
    for c in TIMING:
        assert rep(block, f"sta_{c}")["pass"]


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("check", DRC_CHECKS)
def test_block_drc(block, check):
    r = rep(block, check)
    assert r["pass"], r["detail"]
    assert r["figure"] == 0


@pytest.mark.parametrize("block", BLOCKS)
def test_block_lvs(block):
    blk, _ = block_run(block)
    r = rep(block, "lvs")
    assert r["pass"], r["detail"]
    out = (blk / "lvs" / "lvs.out").read_text(errors="replace")
    finals = [l for l in out.splitlines() if l.startswith("Final result")]
    assert finals and "Circuits match uniquely" in finals[-1]
    assert "property errors" not in out.lower()
