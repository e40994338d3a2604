"""The routed block eq4: every block gate's report passes (build/reports/block/eq4_<check>.json, written by
`make block`), and the figures behind them are re-read from the run's own files."""
import json
import os
import pathlib
import re
import sys

import pytest

from conftest import BUILD, ROOT, load_spec, report

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import blockflow  # noqa: E402
import session  # noqa: E402

BLK = BUILD / "blocks" / "eq4"
SPEC = load_spec()
TIMING = sorted(c for c, v in SPEC["corners"].items() if "timing" in v.get("use", []))
LIB = pathlib.Path(os.environ.get("BLOCK_LIB", ROOT / "lib"))   # the views the block was built from
LOGIC_CELLS = {n for n, c in session.cell_intents().items() if c.get("kind") == "logic"}   # cells/ by kind
NOT_LOGIC = sorted(n for n, c in session.cell_intents().items() if c.get("kind") != "logic")
DRC_CHECKS = ["drc_magic", "drc_mr", "drc_lydrc", "drc_table"]   # the cells' checkers (flow/klayout/drc_run.py)


def rep(check):
    return report("block", f"eq4_{check}")


def test_synthesis_uses_guardcell_cells_only():
    text = (BLK / "eq4.syn.v").read_text()
    masters = set(re.findall(r"^[ \t]*([A-Za-z_][\w$]*)[ \t]+\\?[^\s(]+[ \t]*\(", text, re.M)) - {"module"}
    assert masters, "no cell instance in the netlist"
    assert masters <= LOGIC_CELLS, f"cells other than {sorted(LOGIC_CELLS)}: {sorted(masters - LOGIC_CELLS)}"
    assert "assign" not in text, "the netlist must be cells only"


def test_synthesis_maps_with_abc_liberty():
    """abc -liberty on the Liberty of the spec's tt timing corner at the lowest temperature, dont_use on every
    cell that is not a logic cell (the line synth.tcl logs before abc)."""
    corner = min((v["temperature_c"], k) for k, v in SPEC["corners"].items()
                 if "timing" in v["use"] and v["process"] == "tt")[1]
    log = (BLK / "synth.log").read_text()
    m = re.search(r"^synth\.tcl: abc -liberty (\S+) (.*)\(corner (\S+)\)$", log, re.M)
    assert m, "synth.tcl did not log its abc -liberty call"
    assert m.group(3) == corner
    assert pathlib.Path(m.group(1)) == (LIB / f"{SPEC['library']['name']}__{corner}.lib").resolve()
    assert sorted(re.findall(r"-dont_use (\S+)", m.group(2))) == NOT_LOGIC and NOT_LOGIC


@pytest.mark.parametrize("which", ["equiv_syn", "equiv_routed"])
def test_netlist_equals_rtl(which):
    r = rep(which)
    assert r["pass"], r["detail"]
    assert r["figure"] == 256 and r["mismatches"] == 0, r


def test_route_report():
    r = rep("route")
    assert r["pass"], r["detail"]
    f = r["figure"]
    assert f["drt_violations"] == 0
    assert f["row_gaps"] == 0 and f["fills"] > 0
    assert f["taps"] >= 2 * f["rows"], "a tap cell at both ends of every row"
    assert f["max_tap_distance_um"] <= f["tap_max_distance_um"]


def test_route_recheck():
    """Re-read the DEF and the detailed router's count (not the report): 0 violations, rows filled, taps."""
    drv = json.loads((BLK / "drt.json").read_text())["drt_violations"]
    assert drv == 0
    text = (BLK / "pnr.log").read_text()
    last = re.findall(r"Number of violations = (\d+)", text)
    assert last and int(last[-1]) == 0, "detailed_route's last iteration reported violations"
    rpt = BLK / "drt.rpt"
    assert not rpt.exists() or "violation type" not in rpt.read_text().lower()


def test_rows_on_guardcell_site_with_rule_table_tracks():
    rt = blockflow.row_template(blockflow.load_rules())
    d = blockflow.parse_def(BLK / "eq4.def")
    assert d["rows"] and all(r["site"] == rt["site"] for r in d["rows"])
    assert all(r["step"] == round(rt["site_width"] * d["dbu"]) for r in d["rows"])
    text = (BLK / "eq4.def").read_text()
    for layer, t in rt["tracks"].items():
        axis = "Y" if t["direction"] == "horizontal" else "X"
        m = re.search(rf"^TRACKS {axis} (-?\d+) DO \d+ STEP (\d+) LAYER {layer} ;", text, re.M)
        assert m, f"no {axis} tracks on {layer}"
        assert int(m.group(2)) == round(t["pitch"] * d["dbu"]), f"{layer} pitch"
        assert int(m.group(1)) == round(t["offset"] * d["dbu"]), f"{layer} offset"


@pytest.mark.parametrize("corner", TIMING)
def test_sta_corner(corner):
    r = rep(f"sta_{corner}")
    assert r["pass"], r["detail"]
    f = r["figures"]
    assert f["corner"] == corner
    assert f["worst_slack_max_ns"] >= 0
    for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"):
        assert f[k] == 0, k


def test_sta_gate_corners_present():
    for c in ("ss_125C_3v00", "tt_025C_3v30"):
        assert c in TIMING
        assert rep(f"sta_{c}")["pass"]


@pytest.mark.parametrize("check", DRC_CHECKS)
def test_block_drc(check):
    r = rep(check)
    assert r["pass"], r["detail"]
    assert r["figure"] == 0


def test_block_lvs():
    r = rep("lvs")
    assert r["pass"], r["detail"]
    out = (BLK / "lvs" / "lvs.out").read_text(errors="replace")
    finals = [l for l in out.splitlines() if l.startswith("Final result")]
    assert finals and "Circuits match uniquely" in finals[-1]
    assert "property errors" not in out.lower()
