"""STA against SPICE on the extracted routed block (flow/blockspice.py). For every block (a folder
under blocks/) and every corner of tests/cases/block_spice.toml: the report exists and was measured, each path edge
meets both gates (STA with the spec's derate >= SPICE; STA without it within tolerance_rel of SPICE) or its miss is
a row of tests/unmet.toml (which must still be a miss); the judge fails just past each limit; damaged copies of the
rows with the STA figures scaled to SPICE x 1.06 and x 0.94 fail it; the vector sensitises the path (re-simulated
here with blockflow's own Liberty evaluator); the STA figures are the run's own. On synthetic rows: the worst-ofs
on unequal rows in both orders, one path edge of many (and one corner of many) just past each gate on each side
(and just inside, the control), and the step failing closed on missing or garbled STA figures, SPEF, waveforms,
rows and corners."""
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
# late derate on top), judged by the unchanged gate: the gates each factor must fail (none: a control that passes).
# The factors stand 1.2 x tolerance_rel past the limit and 0.8 x inside it (with 5 %: 1.06, 0.94; 1.04, 0.96); the
# derate gate fails where the factor x the spec's derate is below 1 (0.94 x 1.05 = 0.987).
SCALED = tuple((f, ({"tolerance"} if abs(f - 1) > TOL else set()) | ({"derate"} if f * DERATE < 1 else set()))
               for f in (1 + 1.2 * TOL, 1 - 1.2 * TOL, 1 + 0.8 * TOL, 1 - 0.8 * TOL))


def scaled_copy(rows, factor):
    out = []
    for r in copy.deepcopy(rows):
        sta = r["spice_ns"] * factor
        r.update(sta_ns=sta, sta_derated_ns=sta * DERATE)
        out.append(r)
    return out


@pytest.mark.parametrize("factor, fails", SCALED, ids=[f"x{f:.3f}" for f, _ in SCALED])
@pytest.mark.parametrize("block, corner", PAIRS, ids=IDS)
def test_scaled_sta_figures_fail(block, corner, factor, fails):
    """STA = SPICE x 1.06 fails the tolerance gate on every path edge, x 0.94 fails both (the derated figure x the
    spec's derate: 0.987 < 1); x 1.04 and x 0.96 pass: blockspice.judge_rows on a damaged copy of the report's rows."""
    assert {f: g for f, g in SCALED if g} and any(not g for _, g in SCALED), SCALED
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


# ---------------------------------------------------------------------------------------------------- worst-of
# Synthetic rows straight into the verdict (no STA, no SPICE): several outputs, both end edges, at every corner of
# the bench; the limits are the bench's tolerance_rel and the spec's late derate, the step a small one beyond.
STEP = TOL * 1e-3
OUTS = ["y0", "y1", "y2", "y3"]


def synth_rows(plain=None, derated=None):
    """One row per output and end edge; SPICE delays spread over 0.3 .. 1.2 ns, STA without the derate at the
    given ratio (default: spread inside the tolerance), the derated one at the plain one x the spec's derate unless
    given."""
    keys = [(o, e) for o in OUTS for e in ("rise", "fall")]
    n = len(keys)
    plain = plain or [1 + TOL * 0.5 * math.sin(k + 1) for k in range(n)]
    derated = derated or [None] * n
    out = []
    for k, (o, e) in enumerate(keys):
        q = 0.3 + 0.9 * k / (n - 1)
        d = derated[k] if derated[k] is not None else plain[k] * DERATE
        out.append({"start": "a", "start_edge": "rise", "end": o, "edge": e, "spice_ns": q,
                    "sta_ns": None if plain[k] == "none" else q * plain[k],
                    "sta_derated_ns": None if d == "none" else q * d})
    return out


def test_synthetic_rows_pass():
    """The control: every synthetic row on both gates (the spec's derate lifts each plain ratio above 1)."""
    rows = synth_rows()
    ok, fig = blockspice.judge_rows(rows, TOL)
    assert ok and fig["misses"] == 0 and fig["paths"] == len(OUTS) * 2, fig


@pytest.mark.parametrize("ratios, want", [
    ((1 + 0.8 * TOL, 1 - 1.5 * TOL), 1 - 1.5 * TOL),
    ((1 + 1.5 * TOL, 1 - 0.8 * TOL), 1 + 1.5 * TOL),
    ((1 + 0.2 * TOL, 1 + 0.7 * TOL), 1 + 0.7 * TOL),
    ((1 - 0.2 * TOL, 1 - 0.7 * TOL), 1 - 0.7 * TOL),
])
def test_worst_ratio_both_orders(ratios, want):
    """figure worst_ratio: STA/SPICE farthest from 1 (flow/worst.py greatest), the rows given in both orders."""
    for seq in (list(ratios), list(ratios)[::-1]):
        rows = synth_rows(plain=seq + [1.0] * (len(OUTS) * 2 - 2))
        assert math.isclose(blockspice.judge_rows(rows, TOL)[1]["worst_ratio"], want, rel_tol=1e-12), seq


@pytest.mark.parametrize("pair", [(1.02, 1.10), (0.97, 1.01), (1.3, 1.2)])
def test_min_derated_ratio_both_orders(pair):
    """figure min_derated_ratio: the least derated STA/SPICE (flow/worst.py least), both orders."""
    for seq in (list(pair), list(pair)[::-1]):
        rows = synth_rows(derated=seq + [max(pair) + 0.5] * (len(OUTS) * 2 - 2))
        assert math.isclose(blockspice.judge_rows(rows, TOL)[1]["min_derated_ratio"], min(pair), rel_tol=1e-12), seq


def test_row_without_a_figure_is_the_worst():
    """A row without SPICE (not simulated) or without an STA figure is taken first by both worst-ofs: the figures
    say None (missing), the row fails with a detail naming what it lacks."""
    for k in (0, len(OUTS) * 2 - 1):
        for lose, named in (("spice_ns", "no SPICE figure"), ("sta_ns", "no OpenSTA figure sta_ns"),
                            ("sta_derated_ns", "no OpenSTA figure sta_derated_ns")):
            rows = synth_rows()
            rows[k][lose] = None
            ok, fig = blockspice.judge_rows(rows, TOL)
            assert not ok and fig["misses"] == 1 and named in rows[k]["detail"], (k, lose, rows[k])
            if lose != "sta_derated_ns":
                assert fig["worst_ratio"] is None
            if lose != "sta_ns":
                assert fig["min_derated_ratio"] is None


def test_no_rows_no_worst():
    with pytest.raises(blockspice.BlockSpiceError, match="no values"):
        blockspice.judge_rows([], TOL)


@pytest.mark.parametrize("rc", [(100.0, 0.002, 400.0, 0.01), (400.0, 0.01, 100.0, 0.002)])
def test_max_net_rc_both_orders(rc):
    """spef_max_net_rc_ns: the largest R x C over the path's nets (flow/worst.py greatest), both orders; a net the
    SPEF lacks is left out, none found gives None (recorded, not judged)."""
    spef = {"n1": rc[:2], "n2": rc[2:]}
    assert math.isclose(blockspice.max_net_rc(spef, ["n1", "n2", "n3"]), 400.0 * 0.01 * 1e-3)
    assert blockspice.max_net_rc(spef, ["n3"]) is None


# ---------------------------------------------------------------------------------------------------- one of many
# The verdict's terms, each alone: the derate term (STA x the spec's derate / SPICE >= 1: one side only, below
# fails) and the tolerance term (|STA / SPICE - 1| <= tolerance_rel: above and below). No absolute term. One path
# edge of many is planted just past (or, as the control, just inside) one term while its other term holds.
PLANT = [
    # what, plain ratio, derated ratio, gate that fails (None: the control passes)
    ("tolerance: STA slow, just past", 1 + TOL + STEP, (1 + TOL + STEP) * DERATE, "tolerance"),
    ("tolerance: STA fast, just past", 1 - TOL - STEP, 1 + STEP, "tolerance"),
    ("tolerance: STA slow, just inside", 1 + TOL - STEP, (1 + TOL - STEP) * DERATE, None),
    ("tolerance: STA fast, just inside", 1 - TOL + STEP, 1 + STEP, None),
    ("derate: derated STA just below SPICE", 1.0, 1 - STEP, "derate"),
    ("derate: derated STA just above SPICE", 1.0, 1 + STEP, None),
]


@pytest.mark.parametrize("what, plain, derated, gate", PLANT, ids=[p[0] for p in PLANT])
@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_one_path_edge_of_many(what, plain, derated, gate, where):
    n = len(OUTS) * 2
    k = {"first": 0, "middle": n // 2, "last": n - 1}[where]
    rows = synth_rows()
    base = [r["sta_ns"] / r["spice_ns"] for r in rows]
    p, d = list(base), [None] * n
    p[k], d[k] = plain, derated
    rows = synth_rows(plain=p, derated=d)
    ok, fig = blockspice.judge_rows(rows, TOL)
    assert ok is (gate is None), (what, where, fig)
    for j, r in enumerate(rows):
        failed = {g for g in blockspice.GATES if not r[f"{g}_ok"]}
        assert failed == ({gate} if j == k and gate else set()), (what, where, j, r)
    if gate == "tolerance":
        assert math.isclose(fig["worst_ratio"], plain, rel_tol=1e-12)
    if gate == "derate":
        assert math.isclose(fig["min_derated_ratio"], derated, rel_tol=1e-12)


@pytest.mark.parametrize("what, plain, derated, gate", PLANT, ids=[p[0] for p in PLANT])
def test_one_corner_of_many(what, plain, derated, gate):
    """Reports of every block at every bench corner, all passing but one path edge of one block at one corner:
    summary fails naming that block, corner, path edge and gate alone (just past), or passes (just inside)."""
    blocks = BLOCKS + ["other"]
    pairs = [(b, c) for b in blocks for c in CORNERS]
    victim = (blocks[0], CORNERS[-1])
    reports = []
    for b, c in pairs:
        rows = synth_rows()
        if (b, c) == victim:
            p = [r["sta_ns"] / r["spice_ns"] for r in rows]
            d = [None] * len(rows)
            p[3], d[3] = plain, derated
            rows = synth_rows(plain=p, derated=d)
        reports.append({"block": b, "corner": c, "status": "measured", "rows": rows})
    ok, problems = blockspice.summary(reports, pairs, TOL)
    assert ok is (gate is None), (what, problems)
    if gate:
        r = reports[pairs.index(victim)]["rows"][3]
        assert len(problems) == 1, problems
        assert problems[0].startswith(f"block {victim[0]} at {victim[1]}: path a -> {r['end']} {r['edge']}: "
                                      f"{blockspice.GATES[gate]} fails"), problems


# ---------------------------------------------------------------------------------------------------- fail closed
@pytest.mark.parametrize("damage, named", [
    ("drop", "no report"),
    ("twice", "2 reports"),
    ("not measured", "error: could not run"),
    ("no rows", "no path edge in the report"),
    ("garbled rows", "unreadable rows"),
    ("no spice", "no SPICE figure"),
])
def test_summary_fails_closed(damage, named):
    """A corner without its report, a report twice or not measured, without rows, with rows that cannot be read or
    a path edge that could not be simulated: the gate fails naming the block and corner."""
    pairs = [(b, c) for b in BLOCKS for c in CORNERS]
    reports = [{"block": b, "corner": c, "status": "measured", "rows": synth_rows()} for b, c in pairs]
    assert blockspice.summary(reports, pairs, TOL) == (True, [])
    b, c = pairs[-1]
    k = len(reports) - 1
    if damage == "drop":
        del reports[k]
    elif damage == "twice":
        reports.append(copy.deepcopy(reports[k]))
    elif damage == "not measured":
        reports[k] = {"block": b, "corner": c, "status": "error", "detail": "could not run: x"}
    elif damage == "no rows":
        reports[k]["rows"] = []
    elif damage == "garbled rows":
        reports[k]["rows"][2]["spice_ns"] = 0.0
        del reports[k]["rows"][2]["end"]
    elif damage == "no spice":
        reports[k]["rows"][0]["spice_ns"] = None
    ok, problems = blockspice.summary(reports, pairs, TOL)
    assert not ok and any(p.startswith(f"block {b} at {c}: ") and named in p for p in problems), problems


def sta_figures(outputs):
    """OpenSTA's figures as blockspice_sta.tcl writes them."""
    paths = []
    for o in outputs:
        for e in ("rise", "fall"):
            paths.append({"output": o, "edge": e, "path": True, "arrival_derated_ns": 1.05, "arrival_ns": 1.0,
                          "arrival_sdc_as_read_derated_ns": 1.04, "report": "path1_derated.rpt",
                          "pins": [{"pin": "a", "edge": "rise", "arrival_derated_ns": 0.1, "arrival_ns": 0.1,
                                    "slew_ns": 0.05},
                                   {"pin": o, "edge": e, "arrival_derated_ns": 1.05, "arrival_ns": 1.0,
                                    "slew_ns": 0.2}]})
    return {"liberty": "x.lib", "spef": "x.spef", "sdc": "x.sdc", "driver_input_transition_ns": 0.03, "paths": paths}


@pytest.mark.parametrize("damage, named", [
    (None, None),
    ("no file", "no such file"),
    ("not json", "unreadable"),
    ("no paths", "unreadable"),
    ("no transition", "no driver_input_transition_ns"),
    ("entry lost", "no entry for [('y1', 'fall')]"),
    ("entry twice", "is repeated"),
    ("unknown output", "no output and end edge"),
    ("no path key", "no 'path'"),
    ("no arrival", "'arrival_ns' is missing"),
    ("arrival text", "'arrival_derated_ns' is missing or no number"),
    ("no pins", "no report or no pins"),
    ("pin without edge", "pin entry"),
])
def test_sta_figures_fail_closed(damage, named, tmp_path):
    """OpenSTA's figures missing, unreadable, without one output's end edge or with a figure missing or garbled:
    the step stops naming the file and what is missing; the undamaged figures read (the control)."""
    outs = ["y0", "y1"]
    fig = sta_figures(outs)
    p = tmp_path / "sta.json"
    text = None
    if damage == "not json":
        text = json.dumps(fig)[:-30]
    elif damage == "no paths":
        del fig["paths"]
    elif damage == "no transition":
        del fig["driver_input_transition_ns"]
    elif damage == "entry lost":
        del fig["paths"][3]
    elif damage == "entry twice":
        fig["paths"].append(copy.deepcopy(fig["paths"][0]))
    elif damage == "unknown output":
        fig["paths"][1]["output"] = "zz"
    elif damage == "no path key":
        del fig["paths"][2]["path"]
    elif damage == "no arrival":
        del fig["paths"][2]["arrival_ns"]
    elif damage == "arrival text":
        fig["paths"][2]["arrival_derated_ns"] = "1.05"
    elif damage == "no pins":
        fig["paths"][0]["pins"] = []
    elif damage == "pin without edge":
        del fig["paths"][0]["pins"][1]["edge"]
    p.write_text(text if text is not None else json.dumps(fig))
    if damage == "no file":
        p.unlink()
    if damage is None:
        assert blockspice.read_sta_figures(p, outs) == fig
        return
    with pytest.raises(blockspice.BlockSpiceError, match=rf"OpenSTA figures .*sta.json: .*{re.escape(named)}"):
        blockspice.read_sta_figures(p, outs)


def test_garbled_spef_stops(tmp_path):
    """A *RES line whose value is no number stops the step naming the SPEF and the net (never a partial R)."""
    good = ("*SPEF \"IEEE 1481-1998\"\n*NAME_MAP\n*1 n1\n*PORTS\n*D_NET *1 0.002\n*CONN\n*RES\n1 *1:1 *1:2 120.5\n"
            "*END\n")
    p = tmp_path / "t.spef"
    p.write_text(good)
    assert blockspice.spef_rc(p, {"n1"}) == {"n1": (120.5, 0.002)}
    p.write_text(good.replace("120.5", "12O.5"))
    with pytest.raises(blockspice.BlockSpiceError, match=r"t.spef: \*D_NET n1: unreadable"):
        blockspice.spef_rc(p, {"n1"})


def spice_case(stuck=False, drop=None):
    """A path a rise -> y fall at a bench corner and its waveform: drv0, then a, then y (falling) as linear ramps,
    sampled every 5 ps; y stuck at its starting rail if asked, one vector left out if asked."""
    c = CORNERS[0]
    vdd = SPEC["corners"][c]["vdd_v"]
    net = {"inputs": ["a"], "outputs": ["y"], "alias": {}}
    path = {"nets": [("a", "rise"), ("y", "fall")], "end": "y", "edge": "fall"}
    t1, tend = 0.2, 2.0
    t = [j * 0.005 for j in range(int(tend / 0.005) + 1)]

    def ramp(d, up):
        return [vdd * (min(max((x - t1 - d) / 0.05, 0.0), 1.0) if up else 1 - min(max((x - t1 - d) / 0.05, 0.0), 1.0))
                for x in t]

    cols = {"time": [x * 1e-9 for x in t], "v(drv0)": ramp(0.01, True), f"v({blockspice.node('a')})": ramp(0.02, True),
            f"v({blockspice.node('y')})": [vdd] * len(t) if stuck else ramp(0.3, False)}
    if drop:
        del cols[drop]
    return path, c, cols, (t1, tend), ({"a": 0, "y": 1}, {"a": 1, "y": 0}), net


@pytest.mark.parametrize("damage", [None, "output stuck", "output vector lost", "no drv0"])
def test_spice_measure_missing_stops(damage):
    """The path's output does not move, or a vector the deck writes is not in the waveform: the step stops naming
    the path and the net; the undamaged waveform gives the delay (the control)."""
    path, c, cols, times, levels, net = spice_case(stuck=damage == "output stuck",
                                                    drop={"output vector lost": f"v({blockspice.node('y')})",
                                                          "no drv0": "v(drv0)"}.get(damage))
    if damage is None:
        d, drv, n = blockspice.spice_delay(path, c, SPEC, cols, times, levels, net)
        assert math.isclose(d, 0.29, rel_tol=1e-6) and math.isclose(drv, 0.01, rel_tol=1e-6) and n == 1
        return
    err = (blockspice.BlockSpiceError, blockspice.chains.ChainError)
    named = {"output stuck": "net y is", "output vector lost": f"no vector v({blockspice.node('y')})",
             "no drv0": "no vector v(drv0)"}[damage]
    with pytest.raises(err, match=re.escape(named)):
        blockspice.spice_delay(path, c, SPEC, cols, times, levels, net)


def test_a_crash_is_no_gate_result(monkeypatch, capsys):
    """An exception the step did not expect exits 2 (could not run), never 1 (the Makefile's "judged, failed")."""
    def boom(*a, **k):
        raise TypeError("unsupported format string passed to NoneType.__format__")
    monkeypatch.setattr(blockspice, "run", boom)
    assert blockspice.main(["run", "--block", "x"]) == 2
    assert "crashed: TypeError" in capsys.readouterr().err


def test_table_and_unmet_with_a_missing_figure():
    """A row without a figure is printed as '-' in the table and as its detail in the unmet row (valid TOML), not a
    crash."""
    rows = synth_rows()
    for x in rows:
        x.update(pins=["a rise", f"u1/A rise", f"u1/Y {x['edge']}", f"{x['end']} {x['edge']}"], sta_driver_ns=0.05,
                 spice_driver_ns=0.05)
    rows[1].update(spice_ns=None, spice_driver_ns=None)
    blockspice.judge_rows(rows, TOL)
    r = {"block": "b", "cell": "b", "corner": CORNERS[0], "rows": rows, "derate_late": DERATE, "tolerance_rel": TOL}
    assert "| - |" in blockspice.table([r])
    out = blockspice.unmet_rows([r], "2026-01-01")
    assert {x["figure"] for x in out} == {"no SPICE figure (the path edge could not be simulated)"}
    assert len(out) == 2


@pytest.mark.parametrize("case", ["missing", "unknown_line"])
def test_garbled_sdc_stops_the_step(tmp_path, case):
    """The SPICE side reads the block SDC through blockflow's strict reader: a missing file or a line the generator
    never writes stops the step (BlockSpiceError, exit 2) naming the file, never a crash read as a judged fail."""
    good = sorted((ROOT / "build" / "blocks").glob("*/*.sdc"))
    assert good, "no block SDC in build/blocks: run `make block`"
    sdc = tmp_path / "b.sdc"
    if case == "unknown_line":
        sdc.write_text(good[0].read_text() + "set_false_path -from [all_inputs]\n")
    with pytest.raises(blockspice.BlockSpiceError, match="b.sdc"):
        blockspice.read_sdc(sdc)
    # control: the block's own SDC reads
    assert blockspice.read_sdc(good[0])["input_delay_ns"] is not None
