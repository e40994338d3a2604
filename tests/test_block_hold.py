"""The blocks' hold STA at the spec's hold corners (use "timing-hold"): flow/openroad/hold.tcl and blockflow.py hold.

- the gate (check_hold_slack, check_hold) on tests/cases/block_hold.toml: just past the limit fails, on it and just
  inside pass; registers without a clocked path, a register count unequal to the netlist's and a missing or garbled
  figure fail;
- a planted case run through the product's own hold.tcl and blockflow.py: tests/cases/hold_pipe.v, two registers of
  the fixture Liberty tests/cases/hold_fixture.lib (registers are found by their ff group, never by name) with the
  spec's SDC of a sequential block and the hold corner's Liberty of lib/ (the driving cell). Its hold slack equals
  the one computed here from the fixture's scalar tables, the spec's -early derate and hold uncertainty; moved 1 ps
  past the limit it fails, 1 ps inside it passes (on the fall and on the rise side, the netlist in both orders);
- the planted pipe with its SPEF missing or one net dropped from it: the hold gate fails naming the file or the net
  (the SPEF annotation count is judged at the hold corner as at the timing corners);
- every real block's hold report: today's blocks hold no sequential cell, so the report says
  "no clocked path: hold not judged", and that agrees with the netlist read here.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, block_run, load_spec

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402

SPEC = load_spec()
BLOCKS = blockflow.blocks()
HOLD = blockflow.hold_corners(SPEC)
LIB = pathlib.Path(os.environ.get("BLOCK_LIB", ROOT / "lib"))
CASES_DIR = ROOT / "tests" / "cases"
CASES = tomllib.loads((CASES_DIR / "block_hold.toml").read_text())
HOLD_TCL = ROOT / "flow" / "openroad" / "hold.tcl"
BLOCKFLOW = ROOT / "flow" / "openroad" / "blockflow.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
STEP_NS = 0.001      # the planted case's distance from the limit: 1 ps
# OpenSTA holds times in single precision: its slack of a sub-ns path agrees with the sum to well within this
STA_ABS_NS = 1e-5


def _null(v):
    return None if v == "null" else v


# ------------------------------------------------------------------------------------------------- the gate
@pytest.mark.parametrize("case", CASES["case"], ids=lambda c: c["what"])
def test_hold_slack_gate(case):
    ok, detail = blockflow.check_hold_slack(case["slack_ns"], "case")
    assert ok is case["pass"], f"{case['what']}: slack {case['slack_ns']} -> {ok} ({detail})"


def _base():
    fig = dict(CASES["base_figures"])
    seq = fig.pop("seq")
    return fig, seq


def test_hold_base_figures_pass():
    fig, seq = _base()
    ok, judged, detail = blockflow.check_hold(fig, seq)
    assert ok and judged, detail


@pytest.mark.parametrize("case", CASES["figures_case"], ids=lambda c: c["what"])
def test_hold_figures_gate(case):
    fig, seq = _base()
    for k, v in case.get("set", {}).items():
        if k == "seq":
            seq = v
        else:
            fig[k] = _null(v)
    for k in case.get("unset", []):
        del fig[k]
    ok, judged, detail = blockflow.check_hold(fig, seq)
    assert (ok, judged) == (case["pass"], case["judged"]), f"{case['what']}: {fig}, seq {seq} -> {ok}, {judged} ({detail})"
    if not case["judged"] and case["pass"]:
        assert blockflow.NOT_JUDGED in detail, detail


def test_no_hold_figures_fail():
    ok, judged, _ = blockflow.check_hold(None, 0)
    assert not ok and not judged


# ------------------------------------------------------------------------------------------------- the planted case
def _lib_scalar(text, cell, pin, kind, key):
    """A scalar value of the fixture Liberty: cell / pin / the timing group of timing_type `kind` (or the group
    without one) / key, e.g. cell_fall or fall_constraint."""
    c = text[text.index(f"cell ({cell})"):]
    p = c[c.index(f"pin ({pin})"):]
    p = p[:p.index("\n    pin (") if "\n    pin (" in p else len(p)]
    for g in p.split("timing ()")[1:]:
        m = re.search(r"timing_type\s*:\s*(\w+)", g)
        if (m.group(1) if m else None) == kind:
            return float(re.search(rf"{key}\s*\(scalar\)\s*{{\s*values\s*\(\s*\"([^\"]+)\"", g).group(1))
    raise AssertionError(f"no {cell}/{pin} {kind} {key} in the fixture")


def _set_constraint(text, key, value):
    """The fixture Liberty with the hold_rising group's `key` (rise_constraint / fall_constraint) set to value."""
    i = text.index("timing_type : hold_rising;")
    j = text.index(f"{key} (scalar)", i)
    k = text.index(")", text.index("values (", j)) + 1
    return text[:j] + f'{key} (scalar) {{ values ("{value!r}")' + text[k:]


FIX_LIB = (CASES_DIR / "hold_fixture.lib").read_text()
REG, GATE = "hx_q17", "hx_gate"


def expected_hold(lib_text, spec=SPEC):
    """{edge at r2/D: hold slack} of the planted pipe from the fixture's tables and the spec alone: the launch
    register's CK->Q and the gate's delay, both times the -early derate, less the capture register's hold
    constraint and the hold uncertainty (ideal clock, no wire delay of note)."""
    early = spec["block"]["derate"]["early"]
    unc = spec["block"]["sdc"]["clock_uncertainty_hold_ns"]
    out = {}
    for edge in ("rise", "fall"):
        arrival = early * (_lib_scalar(lib_text, REG, "Q", "rising_edge", f"cell_{edge}")
                           + _lib_scalar(lib_text, GATE, "Y", None, f"cell_{edge}"))
        out[edge] = arrival - _lib_scalar(lib_text, REG, "D", "hold_rising", f"{edge}_constraint") - unc
    return out


def pipe_spef(netlist_text, lib_path):
    """A SPEF for the planted netlist (extraction output is never committed, so it is written here): every net
    annotated, 0.2 fF on each node and 1 mOhm from its driver to each load, so the wires add no delay of note and
    the fixture's scalar tables set the slack. Pin directions from the fixture Liberty."""
    cells = blockflow.read_liberty(lib_path)
    ports = {m.group(2): ("I" if m.group(1) == "input" else "O")
             for m in re.finditer(r"^\s*(input|output)\s+(\w+)\s*;", netlist_text, re.M)}
    drv, loads = {}, {}
    for n, d in ports.items():
        if d == "I":
            drv[n] = n
        else:
            loads.setdefault(n, []).append(n)
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);", netlist_text, re.M):
        if m.group(1) == "module":
            continue
        cell, inst = cells[m.group(1)], m.group(2)
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", m.group(3)):
            if pin in cell["outputs"]:
                drv[net] = f"{inst}:{pin}"
            else:
                loads.setdefault(net, []).append(f"{inst}:{pin}")
    out = ["*SPEF \"IEEE 1481-1998\"", "*DESIGN \"hold_pipe\"", "*DATE \"test\"", "*VENDOR \"guardcell tests\"",
           "*PROGRAM \"tests/test_block_hold.py\"", "*VERSION \"1\"", "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"",
           "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
           "*L_UNIT 1 HENRY", "", "*PORTS"] + [f"{n} {d}" for n, d in ports.items()] + [""]
    for net in sorted(drv):
        nodes = [drv[net]] + loads.get(net, [])
        conn = lambda x, io: f"*I {x} {io}" if ":" in x else f"*P {x} {io}"
        out += [f"*D_NET {net} {0.0002 * len(nodes):.4f}", "*CONN", conn(drv[net], "O" if ":" in drv[net] else "I")]
        out += [conn(x, "I" if ":" in x else "O") for x in loads.get(net, [])]
        out += ["*CAP"] + [f"{k + 1} {x} 0.0002" for k, x in enumerate(nodes)]
        out += ["*RES"] + [f"{k + 1} {drv[net]} {x} 0.001" for k, x in enumerate(loads.get(net, []))]
        out += ["*END", ""]
    return "\n".join(out)


def run_planted(tmp_path, lib_text, netlist_text=None, sdc_text=None, tag="run", spef_text=None, judged_ok=True):
    """hold.tcl and `blockflow.py hold` on the planted pipe: (figures, report, exit status of the judge). spef_text
    replaces the planted SPEF (a damaged copy; False: no SPEF file); judged_ok=False lets the run itself stop or
    warn."""
    run = tmp_path / tag
    run.mkdir()
    (run / "fixture.lib").write_text(lib_text)
    net = netlist_text or (CASES_DIR / "hold_pipe.v").read_text()
    (run / "hold_pipe.v").write_text(net)
    if spef_text is not False:
        (run / "hold_pipe.spef").write_text(spef_text if spef_text is not None else pipe_spef(net, run / "fixture.lib"))
    cfg = {"block": {"combinational": False, "clock_port": "clk"}}
    (run / "hold_pipe.sdc").write_text(sdc_text or blockflow.sdc_text(SPEC, cfg))
    corner = next(iter(HOLD))
    libs = [LIB / f"{SPEC['library']['name']}__{corner}.lib", run / "fixture.lib"]
    assert libs[0].is_file(), f"no {libs[0]}: run `make lib-update`"
    assert shutil.which("sta"), "no OpenSTA (sta) on PATH"
    env = dict(os.environ, LIBERTY=" ".join(map(str, libs)), NETLIST="hold_pipe.v", TOP="hold_pipe",
               SPEF="hold_pipe.spef", SDC="hold_pipe.sdc", CORNER=corner, RC=HOLD[corner], FIGURES="hold.json",
               REPORT="hold.rpt")
    p = subprocess.run(["sta", "-no_init", "-exit", str(HOLD_TCL)], cwd=run, env=env, capture_output=True,
                       text=True, timeout=120)
    (run / "hold.log").write_text(p.stdout + p.stderr)
    if judged_ok:
        assert p.returncode == 0 and (run / "hold.json").is_file(), (p.stdout + p.stderr)[-2000:]
        assert "Error" not in p.stdout + p.stderr, (p.stdout + p.stderr)[-2000:]
    rep = run / "report.json"
    j = subprocess.run([PYTHON, str(BLOCKFLOW), "hold", "--block", "hold_pipe", "--corner", corner,
                        "--figures", str(run / "hold.json"), "--log", str(run / "hold.log"),
                        "--sta-exit", str(p.returncode),
                        "--netlist", str(run / "hold_pipe.v"), "--liberty", *map(str, libs), "--report", str(rep)],
                       capture_output=True, text=True, timeout=120)
    assert j.returncode in (0, 1), j.stderr
    fig = json.loads((run / "hold.json").read_text()) if (run / "hold.json").is_file() else None
    return fig, json.loads(rep.read_text()), j.returncode, run


def test_planted_hold_equals_hand_sum(tmp_path):
    """The fixture as written: two registers found (by their ff group), three clocked endpoints (r1/D from the input,
    r2/D from r1, q from r2), and the worst hold slack, at r2/D, equal to the sum from the fixture and the spec."""
    fig, rep, rc, run = run_planted(tmp_path, FIX_LIB)
    ann = (run / "hold.rpt.annotation").read_text()
    assert "Found 0 unannotated drivers." in ann and "Found 0 partially unannotated drivers." in ann, ann
    assert fig["annotation"]["nets"] > 0 and fig["annotation"]["annotated"] == fig["annotation"]["nets"], fig
    want = expected_hold(FIX_LIB)
    assert fig["registers"] == 2 and fig["register_cells"] == [REG] and fig["clocked_endpoints"] == 3, fig
    assert fig["worst_hold_endpoint"] == "r2/D", fig
    assert fig["worst_hold_slack_ns"] == pytest.approx(min(want.values()), abs=STA_ABS_NS), (fig, want)
    assert rc == 0 and rep["pass"] and rep["hold_judged"] and rep["sequential_instances"] == 2, rep
    text = (run / "hold.rpt").read_text()
    assert "hold: worst hold slack on a clocked path" in text and blockflow.NOT_JUDGED not in text


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("side,fails", [("past", True), ("inside", False)])
@pytest.mark.parametrize("order", ["r1 first", "r2 first"])
def test_planted_hold_just_past_and_inside(tmp_path, edge, side, fails, order):
    """The capture register's hold constraint on one edge set so that edge's slack is 1 ps past the limit (must fail)
    or 1 ps inside it (must pass); the other edge and the other endpoints keep a larger slack, so the worst (least)
    one is judged, whichever endpoint the netlist names first."""
    base = expected_hold(FIX_LIB)
    h = _lib_scalar(FIX_LIB, REG, "D", "hold_rising", f"{edge}_constraint")
    target = -STEP_NS if fails else STEP_NS
    lib = _set_constraint(FIX_LIB, f"{edge}_constraint", round(h + base[edge] - target, 6))
    want = expected_hold(lib)
    assert want[edge] == pytest.approx(target, abs=1e-9)
    other = "rise" if edge == "fall" else "fall"
    assert want[other] > STEP_NS, "the other edge must keep a larger slack"
    net = (CASES_DIR / "hold_pipe.v").read_text()
    if order == "r2 first":
        lines = net.splitlines(keepends=True)
        i1 = next(k for k, l in enumerate(lines) if re.match(r"\s*hx_q17 r1 ", l))
        i2 = next(k for k, l in enumerate(lines) if re.match(r"\s*hx_q17 r2 ", l))
        lines[i1], lines[i2] = lines[i2], lines[i1]
        net = "".join(lines)
    fig, rep, rc, _ = run_planted(tmp_path, lib, net)
    assert fig["worst_hold_slack_ns"] == pytest.approx(target, abs=STA_ABS_NS), fig
    assert fig["worst_hold_endpoint"] == "r2/D"
    assert rep["hold_judged"] is True
    assert (rep["pass"], rc) == ((False, 1) if fails else (True, 0)), rep


def test_planted_hold_uses_uncertainty_and_early_derate(tmp_path):
    """The same pipe with an SDC from a spec whose hold uncertainty and -early derate are changed: the slack follows
    the sum with the changed values, so hold.tcl's figure comes from the SDC's hold uncertainty and early derate
    (not the late one, not the setup uncertainty)."""
    import copy
    spec = copy.deepcopy(SPEC)
    spec["block"]["sdc"]["clock_uncertainty_hold_ns"] += 0.05
    spec["block"]["derate"]["early"] -= 0.1
    sdc = blockflow.sdc_text(spec, {"block": {"combinational": False, "clock_port": "clk"}})
    fig, _, _, _ = run_planted(tmp_path, FIX_LIB, sdc_text=sdc)
    want = min(expected_hold(FIX_LIB, spec).values())
    assert fig["worst_hold_slack_ns"] == pytest.approx(want, abs=STA_ABS_NS), (fig, want)
    assert abs(want - min(expected_hold(FIX_LIB).values())) > 0.05


def test_planted_unclocked_registers_fail(tmp_path):
    """The SDC without its create_clock: the registers are there but no clocked path; the gate fails."""
    cfg = {"block": {"combinational": False, "clock_port": "clk"}}
    sdc = blockflow.sdc_text(SPEC, cfg)
    sdc = "\n".join(l for l in sdc.splitlines() if not re.search(r"create_clock|get_clocks|-clock ", l)) + "\n"
    fig, rep, rc, _ = run_planted(tmp_path, FIX_LIB, sdc_text=sdc)
    assert fig["registers"] == 2 and fig["clocked_endpoints"] == 0, fig
    assert rc == 1 and not rep["pass"] and "no clocked path" in rep["detail"], rep


def test_planted_register_renamed_still_found(tmp_path):
    """The register cell renamed (Liberty and netlist) to a name of a one-input cell's kind: still found by its ff
    group, on both sides (OpenSTA and blockflow's count)."""
    lib = FIX_LIB.replace(REG, "hx_buf_4")
    net = (CASES_DIR / "hold_pipe.v").read_text().replace(REG, "hx_buf_4")
    fig, rep, rc, _ = run_planted(tmp_path, lib, net)
    assert fig["registers"] == 2 and fig["register_cells"] == ["hx_buf_4"] and rep["sequential_instances"] == 2
    assert rc == 0 and rep["hold_judged"]


def test_hold_judge_without_figures_fails(tmp_path):
    """No figures file, or a garbled one: blockflow.py hold fails the gate (exit 1, a report that did not pass,
    naming the file), never a pass."""
    log = tmp_path / "hold.log"
    log.write_text("hold x: 2 registers\n")
    for name, text in (("missing.json", None), ("garbled.json", "{\"corner\": \"x\", \"registers\": ")):
        f = tmp_path / name
        if text is not None:
            f.write_text(text)
        rep = tmp_path / f"r_{name}"
        p = subprocess.run([PYTHON, str(BLOCKFLOW), "hold", "--block", "x", "--corner", "x", "--figures", str(f),
                            "--log", str(log), "--sta-exit", "0", "--netlist", str(CASES_DIR / "hold_pipe.v"),
                            "--liberty", str(CASES_DIR / "hold_fixture.lib"), "--report", str(rep)],
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 1, p.stdout + p.stderr
        r = json.loads(rep.read_text())
        assert r["pass"] is False and str(f) in r["detail"], r


def test_planted_partial_spef_fails(tmp_path):
    """The planted pipe with one net dropped from its SPEF: the hold gate fails naming the net, though its hold slack
    is met (the SPEF annotation count is judged at the hold corner too)."""
    net = (CASES_DIR / "hold_pipe.v").read_text()
    (tmp_path / "fixture.lib").write_text(FIX_LIB)
    spef = pipe_spef(net, tmp_path / "fixture.lib")
    m = re.search(r"^\*D_NET (\S+) .*?^\*END\n", spef, re.M | re.S)
    fig, rep, rc, _ = run_planted(tmp_path, FIX_LIB, spef_text=spef[:m.start()] + spef[m.end():])
    assert fig["worst_hold_slack_ns"] >= 0, fig
    assert rc == 1 and not rep["pass"], rep
    assert m.group(1) in rep["detail"] and "not annotated by the SPEF" in rep["detail"], rep["detail"]


def test_planted_missing_spef_fails(tmp_path):
    """The planted pipe without its SPEF file: OpenSTA stops; the hold gate fails naming the file."""
    fig, rep, rc, run = run_planted(tmp_path, FIX_LIB, spef_text=False, judged_ok=False)
    assert fig is None and rc == 1 and not rep["pass"], rep
    assert "hold_pipe.spef" in rep["detail"] and "OpenSTA exited" in rep["detail"], rep["detail"]


def test_planted_garbled_sdc_fails(tmp_path):
    """The planted pipe's SDC with an unknown command: OpenSTA stops at it; the hold gate fails naming it."""
    sdc = "set_frobnicate 1\n" + blockflow.sdc_text(SPEC, {"block": {"combinational": False, "clock_port": "clk"}})
    fig, rep, rc, _ = run_planted(tmp_path, FIX_LIB, sdc_text=sdc, judged_ok=False)
    assert rc == 1 and not rep["pass"], rep
    assert "set_frobnicate" in rep["detail"], rep["detail"]


def test_sequential_count_reads_the_liberty():
    """blockflow's count of sequential instances: two in the planted pipe with the fixture, none without it (the
    netlist's cells are then unknown, not sequential)."""
    net = CASES_DIR / "hold_pipe.v"
    assert blockflow.sequential_instances(net, [CASES_DIR / "hold_fixture.lib"]) == 2
    corner = next(iter(HOLD))
    assert blockflow.sequential_instances(net, [LIB / f"{SPEC['library']['name']}__{corner}.lib"]) == 0


# ------------------------------------------------------------------------------------------------- the real blocks
def block_hold_report(block, corner):
    p = ROOT / "build" / "reports" / "block" / f"{block}_hold_{corner}.json"
    assert p.is_file(), f"no {p.relative_to(ROOT)}: run `make block`"
    return json.loads(p.read_text())


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("corner", sorted(HOLD))
def test_block_hold_report(block, corner):
    """Each block's hold report at each hold corner: passed, and judged exactly when its routed netlist holds an
    instance of a sequential cell of that corner's Liberty (counted here); without one it says
    "no clocked path: hold not judged", in the report and in OpenSTA's text report."""
    r = block_hold_report(block, corner)
    blk, top = block_run(block)
    seq = blockflow.sequential_instances(blk / f"{top}.routed.v", [LIB / f"{SPEC['library']['name']}__{corner}.lib"])
    assert r["sequential_instances"] == seq and r["figures"]["registers"] == seq, (r, seq)
    assert r["pass"], r["detail"]
    rpt = (blk / f"hold_{corner}.rpt").read_text()
    if seq == 0:
        assert r["hold_judged"] is False and r["figure"] == blockflow.NOT_JUDGED, r
        assert blockflow.NOT_JUDGED in r["detail"]
        assert f"hold: {blockflow.NOT_JUDGED}" in rpt
    else:
        assert r["hold_judged"] is True and r["figures"]["clocked_endpoints"] > 0, r
        assert r["figure"] >= 0


@pytest.mark.parametrize("block", BLOCKS)
def test_block_sta_summary_holds_hold(block):
    """The block's STA summary names every timing corner's setup slack and every hold corner's verdict."""
    p = ROOT / "build" / "reports" / "block" / f"{block}_sta.json"
    assert p.is_file(), f"no {p.relative_to(ROOT)}: run `make block`"
    r = json.loads(p.read_text())
    assert r["pass"], r["detail"]
    assert set(r["figure"]["setup"]) == set(blockflow.timing_corners(SPEC))
    assert set(r["figure"]["hold"]) == set(HOLD)
    for c in HOLD:
        assert r["figure"]["hold"][c] == block_hold_report(block, c)["figure"]
    setup = r["figure"]["setup"]
    assert r["figure"]["worst_setup"]["slack_ns"] == min(setup.values())
    judged = [s for s in r["figure"]["hold"].values() if s != blockflow.NOT_JUDGED]
    if not judged:
        assert r["figure"]["worst_hold"] == blockflow.NOT_JUDGED
    else:
        assert r["figure"]["worst_hold"]["slack_ns"] == min(judged)
