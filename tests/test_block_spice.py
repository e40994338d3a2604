"""STA against SPICE on the extracted routed block (flow/blockspice.py). For every block (a folder
under blocks/) and every corner of tests/cases/block_spice.toml: the report exists and was measured, each path edge
meets both gates (STA with the spec's derate >= SPICE; STA without it within tolerance_rel of SPICE) or its miss is
a row of tests/unmet.toml (which must still be a miss); the judge fails just past each limit; damaged copies of the
rows with the STA figures scaled to SPICE x 1.06 and x 0.94 fail it; the vector sensitises the path (re-simulated here with blockflow's own Liberty
evaluator); the STA figures are the run's own."""
import copy
import json
import math
import re
import sys
import tomllib

import pytest

from conftest import ROOT, unmet_rows

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402
import blockspice  # noqa: E402

SPEC = blockspice.spec()
BENCH = blockspice.load_bench(blockspice.BENCH, SPEC)
TOL = BENCH["bench"]["tolerance_rel"]
DERATE = SPEC["block"]["derate"]["late"]
CORNERS = blockspice.corners(SPEC, BENCH)
BLOCKS = blockflow.blocks()
PAIRS = [(b, c) for b in BLOCKS for c in CORNERS]
IDS = [f"{b}-{c}" for b, c in PAIRS]


def report(block, corner):
    p = blockspice.report_path(block, corner)
    assert p.is_file(), (f"no report {p.relative_to(ROOT)}: run `python3 flow/blockspice.py run --block {block}` "
                         f"(make rule of {block})")
    return json.loads(p.read_text())


# ---------------------------------------------------------------------------------------------------- the data
def test_the_bench_corners_and_limits():
    """The corners (tt_025C_3v30, ss_125C_3v00) come from the spec's uses; 5 % is block_spice.toml's tolerance_rel;
    the derate is the spec's."""
    assert CORNERS == ["tt_025C_3v30", "ss_125C_3v00"]
    assert TOL == 0.05
    assert BLOCKS, "no block under blocks/"


@pytest.mark.parametrize("key", blockspice.BENCH_KEYS)
def test_missing_bench_key_named(key, tmp_path):
    text = blockspice.BENCH.read_text()
    bad = tmp_path / "bench.toml"
    bad.write_text(re.sub(rf"^{key} = .*$", "", text, count=1, flags=re.M))
    with pytest.raises(blockspice.BlockSpiceError, match=rf"{bad}: \[bench\] has no '{key}'"):
        blockspice.load_bench(bad, SPEC)


# ---------------------------------------------------------------------------------------------------- the gate
def gate_cases():
    with open(blockspice.BENCH, "rb") as f:
        return tomllib.load(f)["case"]


def fig(x, spice):
    return None if x == "none" or spice is None else float(x) * spice


@pytest.mark.parametrize("case", gate_cases(), ids=lambda c: c["what"])
@pytest.mark.parametrize("spice_ns", [0.3, 1.2])
def test_gate_cases(case, spice_ns):
    spice = case.get("spice_ns", spice_ns)
    spice = None if spice == "none" else spice
    base = spice if spice else spice_ns          # a case without SPICE still has STA figures
    j = blockspice.judge(fig(case["derated"], base), fig(case["plain"], base), spice, TOL)
    assert j["pass"] == case["pass"], (case, j)
    assert j["pass"] == (j["derate_ok"] and j["tolerance_ok"])


def measured():
    out = []
    for b, c in PAIRS:
        p = blockspice.report_path(b, c)
        if p.is_file():
            out.append(json.loads(p.read_text()))
    return out


# must-fail: a copy of the measured rows with every STA figure set to SPICE x factor (the derated one x the spec's
# late derate on top), judged by the unchanged gate: the gates each factor must fail (none: a control that passes)
SCALED = ((1.06, {"tolerance"}), (0.94, {"derate", "tolerance"}), (1.04, set()), (0.96, set()))


def scaled_copy(rows, factor):
    out = []
    for r in copy.deepcopy(rows):
        sta = r["spice_ns"] * factor
        r.update(sta_ns=sta, sta_derated_ns=sta * DERATE)
        out.append(r)
    return out


@pytest.mark.parametrize("factor, fails", SCALED, ids=[f"x{f}" for f, _ in SCALED])
@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_scaled_sta_figures_fail(block, corner, factor, fails):
    """STA = SPICE x 1.06 fails the tolerance gate on every path edge, x 0.94 fails both (the derated figure x the
    spec's derate: 0.987 < 1); x 1.04 and x 0.96 pass: blockspice.judge_rows on a damaged copy of the report's rows."""
    assert TOL == 0.05, "the factors stand just past and just inside the bench's 5 %"
    rows = scaled_copy(report(block, corner)["rows"], factor)
    ok, fig = blockspice.judge_rows(rows, TOL)
    assert rows and ok == (not fails), (factor, fig)
    for r in rows:
        assert {g for g in ("derate", "tolerance") if not r[f"{g}_ok"]} == fails, (r["end"], r["edge"], factor)


# ---------------------------------------------------------------------------------------------------- the reports
@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_block_timed_or_listed(block, corner):
    """Every path edge meets both gates, or the gate's row is in tests/unmet.toml (`python3 flow/blockspice.py unmet`
    prints it, with the measured ratio); a row of a gate that now holds is stale."""
    r = report(block, corner)
    assert r["status"] == "measured" and r["step"] == "blockspice" and r["corner"] == corner
    outs = blockspice.read_netlist(ROOT / r["netlist"], blockflow.block_info(block)["top"])["outputs"]
    assert sorted((x["end"], x["edge"]) for x in r["rows"]) == sorted((o, e) for o in outs for e in ("rise", "fall"))
    assert r["tolerance_rel"] == TOL and r["derate_late"] == DERATE
    rows = [dict(x) for x in r["rows"]]
    ok, _ = blockspice.judge_rows(rows, TOL)
    assert ok == r["pass"]
    unmet = unmet_rows()
    missing, stale = [], []
    for x, y in zip(rows, r["rows"]):
        assert x["pass"] == y["pass"]
        for gate in ("derate", "tolerance"):
            rid = blockspice.unmet_id(block, corner, x, gate)
            if not x[f"{gate}_ok"] and rid not in unmet:
                key = "derated_ratio" if gate == "derate" else "ratio"
                missing.append(f"{rid} (measured {x[key]})")
            if x[f"{gate}_ok"] and rid in unmet:
                stale.append(rid)
    assert not missing, f"misses without their row in tests/unmet.toml: {missing}"
    assert not stale, f"stale rows in tests/unmet.toml (the gate holds now): {stale}"


def test_no_unmet_row_without_a_path():
    known = set()
    for r in measured():
        for x in r["rows"]:
            known |= {blockspice.unmet_id(r["block"], r["corner"], x, g) for g in ("derate", "tolerance")}
    stale = sorted(i for i in unmet_rows() if i.startswith("blockspice.") and i not in known)
    assert not stale, f"rows in tests/unmet.toml for no measured path edge: {stale}"


# ---------------------------------------------------------------------------------------------------- the path
def evaluate(netlist, lib, values):
    """Net values of the routed netlist for input values, by blockflow's Liberty evaluator (not blockspice's),
    to a fixed point."""
    v = dict(values)
    for _ in range(len(netlist["insts"]) + 1):
        changed = False
        for i in netlist["insts"]:
            c = lib.get(i["cell"])
            if not i["pins"] or c is None:
                continue
            if not all(i["pins"].get(p) in v for p in c["inputs"]):
                continue
            pv = {p: v[i["pins"][p]] for p in c["inputs"]}
            for o, fn in c["outputs"].items():
                if fn and o in i["pins"]:
                    x = blockflow.eval_function(fn, pv, i["cell"])
                    if v.get(i["pins"][o]) != x:
                        v[i["pins"][o]] = x
                        changed = True
        if not changed:
            return v
    raise AssertionError("the netlist does not settle")


@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_vector_sensitises_the_path(block, corner):
    """Side inputs steady at the vector: the start input's edge moves every net of the path with STA's edge there."""
    r = report(block, corner)
    top = blockflow.block_info(block)["top"]
    net = blockspice.read_netlist(ROOT / r["netlist"], top)
    lib = blockflow.read_liberty(ROOT / r["liberty"])
    insts = {i["name"]: i for i in net["insts"]}
    for x in r["rows"]:
        start, sedge = x["start"], x["start_edge"]
        assert sorted(x["vector"]) == sorted(n for n in net["inputs"] if n != start), "every side input held"
        before = 0 if sedge == "rise" else 1
        v0 = evaluate(net, lib, {**x["vector"], start: before})
        v1 = evaluate(net, lib, {**x["vector"], start: 1 - before})
        pins = [p.rsplit(" ", 1) for p in x["pins"]]
        assert pins[0] == [start, sedge] and pins[-1] == [x["end"], x["edge"]]
        for pin, edge in pins:
            inst, _, name = pin.rpartition("/")
            n = insts[inst]["pins"][name] if inst else pin
            assert (v0[n], v1[n]) == ((0, 1) if edge == "rise" else (1, 0)), (x["end"], x["edge"], pin, edge)


def test_search_reports_an_unsensitisable_path(tmp_path):
    """y = nor(a, !a) is 0 whatever a does: no vector; and a limit that runs out says so."""
    p = SPEC["library"]["cell_prefix"]
    v = tmp_path / "t.v"
    v.write_text(f"module t (a, s, y, n);\n input a;\n input s;\n output y;\n output n;\n"
                 f" {p}inv_1 u1 (.A(a), .Y(n));\n {p}nor2_1 u2 (.A(a), .B(n), .Y(y));\nendmodule\n")
    net = blockspice.read_netlist(v, "t")
    order = blockspice.logic(net, ROOT / "lib" / f"{SPEC['library']['name']}__{CORNERS[0]}.lib")
    nets = blockspice.path_nets([{"pin": "a", "edge": "rise"}, {"pin": "u2/A", "edge": "rise"},
                                 {"pin": "u2/Y", "edge": "fall"}, {"pin": "y", "edge": "fall"}], net)
    vec, tried = blockspice.find_vector(order, net, nets, 100)
    assert vec is None and tried <= 100
    ok_nets = blockspice.path_nets([{"pin": "a", "edge": "rise"}, {"pin": "u1/A", "edge": "rise"},
                                    {"pin": "u1/Y", "edge": "fall"}, {"pin": "n", "edge": "fall"}], net)
    assert blockspice.find_vector(order, net, ok_nets, 100)[0] == {"s": 0}
    assert blockspice.find_vector(order, net, ok_nets, 0)[0] is None, "limit 0 must run out"


def test_search_justifies_a_wide_comparator(tmp_path):
    """A 16-bit comparator of a with !b (inverter, XNOR per bit, nand/nor tree): the path from a[0] needs every
    other bit pair unequal and b[0] = 1; the search finds it within a few partial assignments per side input
    (0 is tried first, so each pair backtracks once; a random vector hits it once in 2^16)."""
    p = SPEC["library"]["cell_prefix"]
    lines = ["module cmp (a, b, eq);", " input [15:0] a;", " input [15:0] b;", " output eq;"]
    level = []
    for k in range(16):
        lines.append(f" {p}inv_1 u{k} (.A(b[{k}]), .Y(nb{k}));")
        lines.append(f" {p}cplxor2_1 x{k} (.A(a[{k}]), .B(nb{k}), .Y(e{k}));")
        level.append(f"e{k}")
    inv, n = False, 0
    while len(level) > 1:
        nxt = []
        for k in range(0, len(level), 2):
            n += 1
            cell = "nor2_1" if inv else "nand2_1"
            out = "eq" if len(level) == 2 else f"t{n}"
            lines.append(f" {p}{cell} g{n} (.A({level[k]}), .B({level[k + 1]}), .Y({out}));")
            nxt.append(out)
        level, inv = nxt, not inv
    lines.append("endmodule")
    v = tmp_path / "cmp.v"
    v.write_text("\n".join(lines) + "\n")
    net = blockspice.read_netlist(v, "cmp")
    order = blockspice.logic(net, ROOT / "lib" / f"{SPEC['library']['name']}__{CORNERS[0]}.lib")
    # a[0] rise -> x0/Y -> the tree to eq, edges from the logic (every stage inverts)
    pins, netname, edge = [{"pin": "a[0]", "edge": "rise"}], "a[0]", "rise"
    cur = "x0"
    while True:
        i = next(j for j in net["insts"] if j["name"] == cur)
        pin = next(pp for pp, nn in i["pins"].items() if nn == netname and pp != "Y")
        pins.append({"pin": f"{cur}/{pin}", "edge": edge})
        edge = "fall" if edge == "rise" else "rise"    # a[0] rise with !b[0] = 0: XNOR falls; nand/nor invert
        pins.append({"pin": f"{cur}/Y", "edge": edge})
        netname = i["pins"]["Y"]
        if netname == "eq":
            break
        cur = next(j["name"] for j in net["insts"] if netname in [nn for pp, nn in j["pins"].items() if pp != "Y"])
    pins.append({"pin": "eq", "edge": edge})
    nets = blockspice.path_nets(pins, net)
    vec, tried = blockspice.find_vector(order, net, nets, int(BENCH["bench"]["search_limit"]))
    assert vec is not None and tried < 4 * 32, tried
    assert all(vec[f"a[{k}]"] != vec[f"b[{k}]"] for k in range(1, 16)) and vec["b[0]"] == 1
    assert blockspice.sensitises(order, net, nets, vec)[0]


# ---------------------------------------------------------------------------------------------------- the figures
@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_sta_figures_are_the_runs(block, corner):
    """The report's STA figures re-read from the run's STA output (sta.json and the text report of each path): the
    arrival minus the spec's input delay; the derated path is the plain one x the late derate; the views are the
    corner's (Liberty, SPEF of its rc, the block SDC, the driving cell's extraction of its rc)."""
    r = report(block, corner)
    info = blockflow.block_info(block)
    top, rc = info["top"], SPEC["corners"][corner]["rc"]
    d = f"build/blocks/{block}"
    assert r["liberty"].endswith(f"/{SPEC['library']['name']}__{corner}.lib")
    assert (r["spef"], r["sdc"], r["netlist"], r["gds"]) == (f"{d}/{top}.{rc}.spef", f"{d}/{top}.sdc",
                                                               f"{d}/{top}.routed.v", f"{d}/{top}.gds")
    assert r["driver_netlist"] == f"build/ext/{rc}/{SPEC['block']['sdc']['driving_cell']}.spice"
    assert r["input_delay_ns"] == SPEC["block"]["sdc"]["input_delay_ns"]
    assert r["output_load_pf"] == SPEC["block"]["sdc"]["output_load_pf"]
    assert r["driver_input_transition_ns"] == min(SPEC["liberty"]["tables"]["input_transition_ns"])
    sta = json.loads((ROOT / r["sta_figures"]).read_text())
    assert sta["driver_input_transition_ns"] == r["driver_input_transition_ns"]
    by_end = {(p["output"], p["edge"]): p for p in sta["paths"]}
    for x in r["rows"]:
        p = by_end[(x["end"], x["edge"])]
        assert [f"{q['pin']} {q['edge']}" for q in p["pins"]] == x["pins"]
        assert math.isclose(x["sta_derated_ns"], p["arrival_derated_ns"] - r["input_delay_ns"], abs_tol=1e-9)
        assert math.isclose(x["sta_ns"], p["arrival_ns"] - r["input_delay_ns"], abs_tol=1e-9)
        text = (ROOT / x["sta_report"]).read_text()
        m = re.search(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)
        assert m and math.isclose(float(m.group(1)), p["arrival_derated_ns"], abs_tol=2e-6), x["sta_report"]
        # both derates are the spec's 1.05 on cells and nets: the whole path delay scales with it
        assert math.isclose(x["sta_derated_ns"] / x["sta_ns"], DERATE, rel_tol=1e-4), x
        assert 0 < x["sta_driver_ns"] < x["sta_ns"] and 0 < x["spice_driver_ns"] < x["spice_ns"]
        assert x["spice_output_crossings"] >= 1


@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_spice_deck_is_the_block(block, corner):
    """The ngspice deck of each path: the block's flat extraction, every input through the driving cell, the
    start input's driver and its unloaded twin on the one ramped source, the SDC's load on every output, the
    corner's temperature and supply."""
    r = report(block, corner)
    cv = SPEC["corners"][corner]
    top = blockflow.block_info(block)["top"]
    net = blockspice.read_netlist(ROOT / r["netlist"], top)
    drvc = SPEC["block"]["sdc"]["driving_cell"]
    dports = blockspice.signoff.subckt_ports((ROOT / r["driver_netlist"]).read_text(), drvc)
    for x in r["rows"]:
        deck = (ROOT / x["spice_run"] / "block.sp").read_text()
        assert f".temp {cv['temperature_c']}" in deck and f"Vdd vdd 0 {cv['vdd_v']}" in deck
        assert f'.include "{ROOT / r["extraction"]}"' in deck
        assert f'.include "{ROOT / r["driver_netlist"]}"' in deck
        # (driver input, driver output) of every copy of the driving cell
        drivers = []
        for line in deck.splitlines():
            t = line.split()
            if t and t[0].startswith("X") and t[-1] == drvc:
                conn = dict(zip(dports, t[1:-1]))
                drivers.append((conn["A"], conn[SPEC["block"]["sdc"]["driving_pin"]]))
        outs = {o for _, o in drivers}
        assert {blockspice.node(n) for n in net["inputs"]} | {"drv0"} == outs
        assert [i for i, o in drivers if o in (blockspice.node(x["start"]), "drv0")] == ["src", "src"]
        assert len(re.findall(r"^Vside", deck, re.M)) == len(net["inputs"]) - 1
        loads = re.findall(r"^Cload\d+ (\S+) 0 (\S+)p$", deck, re.M)
        assert sorted(loads) == sorted((blockspice.node(o), repr(SPEC["block"]["sdc"]["output_load_pf"]))
                                       for o in net["outputs"])
        assert "set num_threads=1" in deck
