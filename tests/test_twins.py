"""Our logic cells beside the kit's 3.3 V twins (the sizing targets of tests/cases/twins.toml; cplxor2_1 beside the
kit's xor2_1 + xnor2_1 pair), both extracted with Magic, in flow/twins.py's bench: every target not met has its row in
tests/unmet.toml and no row outlives its target; the bench reproduces the kit's reference figures; and it catches a DUT
slower than the kit (device W halved, and W 2 % narrower: just past), in the sequence bench too (a load inside the
cell; the factor limits just past on each side). The kit side is extracted and measured once, by `twins.py run`:
the tests take its figures from the reports, and its readers refuse a missing or stale copy."""
import json
import re
import sys

import pytest

from conftest import BUILD, ROOT, unmet_rows

sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402
import twins  # noqa: E402
import worst  # noqa: E402

TWINS = twins.load_twins()
LOGIC_CELLS = list(twins.logic_cells())
FLOPS = list(twins.seq_cells())


def twin_report(cell):
    p = BUILD / "reports" / "twin" / f"{cell}.json"
    assert p.is_file(), f"no report {p.relative_to(ROOT)}: run `make twins`"
    return json.loads(p.read_text())


def unmet_ids():
    return set(unmet_rows())


def test_every_logic_cell_has_a_twin():
    missing = [c for c in LOGIC_CELLS + FLOPS if c not in (TWINS.get("twin") or {})]
    assert not missing, f"tests/cases/twins.toml: no [twin.<cell>] for {missing}"
    for cell, tw in TWINS["twin"].items():
        assert cell in LOGIC_CELLS + FLOPS, (f"tests/cases/twins.toml: [twin.{cell}] names no logic or sequential "
                                             "cell under cells/")
        for k in twins.twin_kits(tw):
            assert (twins.kit_hvl() / "gds" / f"{k}.gds").is_file(), f"[twin.{cell}]: no kit GDS for {k}"


def listing_problems(cell, r, ids):
    """Targets of cell's report not met and not listed in ids, and rows of this cell listed but not (or no longer)
    unmet."""
    not_met = {t["id"] for t in r["targets"] if not t["met"]}
    msg = []
    for i in sorted(not_met - ids):
        t = next(t for t in r["targets"] if t["id"] == i)
        msg.append(f"not met and not in tests/unmet.toml: {i} ({t['what']}: ours {t['ours']}, kit {t['kit']})")
    msg += [f"stale row in tests/unmet.toml (target met or no longer judged): {i}"
            for i in sorted(i for i in ids if i.startswith(f"twin.{cell}.") and i not in not_met)]
    return msg


@pytest.mark.parametrize("cell", LOGIC_CELLS + FLOPS)
def test_targets_met_or_listed(cell):
    """Each target not met (a missing extraction counts: nothing was measured) has a row in tests/unmet.toml with
    its id; a row of this cell whose target is now met is stale and must go."""
    r = twin_report(cell)
    assert r["status"] in ("measured", "missing"), f"{cell}: {r['status']}: {r['detail']}"
    msg = listing_problems(cell, r, unmet_ids())
    assert not msg, "\n".join(msg)


def test_listing_catches_unlisted_and_stale():
    r = {"targets": [{"id": "twin.x.delay.tt", "what": "d", "ours": 0.31, "kit": 0.30, "met": False},
                     {"id": "twin.x.sites", "what": "w", "ours": 5, "kit": 5, "met": True}]}
    assert listing_problems("x", r, {"twin.x.delay.tt"}) == []
    assert len(listing_problems("x", r, set())) == 1
    assert len(listing_problems("x", r, {"twin.x.delay.tt", "twin.x.sites"})) == 1
    assert listing_problems("x", r, {"twin.y.sites", "twin.x.delay.tt"}) == []


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_judged_on_extracted_netlists(cell, spec):
    """Both sides are Magic extractions (X cards of the HV devices with diffusion and parasitic caps); ours per rc."""
    r = twin_report(cell)
    kits = twins.report_kits(r)
    assert kits and set(kits) == set(twins.twin_kits(TWINS["twin"][cell]))
    for k in kits.values():
        assert k["netlist"].startswith("build/run/twin/kit/"), k["netlist"]
        text = (ROOT / k["netlist"]).read_text()
        assert twins.check_hv(ROOT / k["netlist"]) == k["devices"] > 0
        assert re.search(r"^C\d+ ", text, re.M), "kit extraction without parasitic capacitance"
    assert r["status"] == "measured" or "ours" not in r, "figures of ours without an extraction"
    if r["status"] == "measured":
        for cn, net in r["ours"]["netlists"].items():
            assert net == f"build/ext/{spec['corners'][cn]['rc']}/{signoff.load_cell(cell)['name']}.spice"


@pytest.mark.parametrize("kit_cell", sorted(twins.reference_cells(TWINS)))
def test_bench_reproduces_the_kit_reference_figures(kit_cell):
    """The bench's definitions give the kit's reference figures (twins.toml [reference]) within reference_rel."""
    tol = TWINS["reference"]["reference_rel"]
    reps = [twin_report(c) for c in LOGIC_CELLS]
    kit = next((twins.report_kits(r)[kit_cell] for r in reps if kit_cell in twins.report_kits(r)), None)
    assert kit, f"no logic cell has {kit_cell} as twin"
    got = twins.reproduce(kit_cell, kit, TWINS)
    assert got, f"{kit_cell}: no reference figure compared"
    misses = twins.reproduce_misses(kit_cell, got, tol)
    assert not misses, "\n".join(misses)


def test_judge_at_the_limit():
    """Equal to the kit is met; a hair worse is not (sites, delay, transition, energy)."""
    b = TWINS["bench"]
    fig = {cn: {"worst_delay_ns": 0.3, "worst_transition_ns": 0.25, "energy_pj": 0.17} for cn in b["corners"]}
    kit = {"sites": 5, "timing": fig}
    assert all(t["met"] for t in twins.judge("x", {"sites": 5, "timing": fig}, kit, list(twins.TARGETS), b))
    worse = {cn: {k: v + 1e-9 for k, v in f.items()} for cn, f in fig.items()}
    rows = twins.judge("x", {"sites": 6, "timing": worse}, kit, list(twins.TARGETS), b)
    assert not any(t["met"] for t in rows) and len(rows) == 1 + 3 * len(b["corners"])


def pair_limits(cell="cplxor2_1"):
    tw = TWINS["twin"][cell]
    return tw, {tg: twins.limit_of(tw, tg) for tg in tw["limits"]}


def scaled(kits, limits, b, side):
    """Figures of ours at each target's limit (factor x the kit figure it names) times (1 + side)."""
    def ref(tg, get):
        f, of = limits[tg]
        return f * (sum(get(k) for k in kits.values()) if of == "sum" else get(kits[of]))
    timing = {cn: {key: ref(tg, lambda k, cn=cn, key=key: k["timing"][cn][key]) * (1 + side)
                   for tg, (key, _) in twins.FIGURE.items()} for cn in b["corners"]}
    return {"sites": round(ref("sites", lambda k: k["sites"])) + (1 if side > 0 else 0), "timing": timing}


@pytest.mark.parametrize("side, met", [(-0.01, True), (0.0, True), (0.01, False)])
def test_pair_limits_each_side(side, met):
    """The pair's factor limits (twins.toml): 1 % inside every limit is met, on it is met, 1 % past it is not (delay
    0.95 x xor2_1, transition 1.25 x xor2_1, energy 1 x the pair's sum, sites 1 x xor2_1)."""
    b = TWINS["bench"]
    tw, limits = pair_limits()
    assert limits["delay"][0] == 0.95 and limits["transition"][0] == 1.25 and limits["energy"] == (1.0, "sum")
    kits = {"sky130_fd_sc_hvl__xor2_1": {"sites": 11, "timing": {cn: {"worst_delay_ns": 0.443,
                                                                      "worst_transition_ns": 0.29, "energy_pj": 0.65}
                                                                 for cn in b["corners"]}},
            "sky130_fd_sc_hvl__xnor2_1": {"sites": 11, "timing": {cn: {"worst_delay_ns": 0.40,
                                                                       "worst_transition_ns": 0.32, "energy_pj": 0.66}
                                                                  for cn in b["corners"]}}}
    rows = twins.judge("cplxor2_1", scaled(kits, limits, b, side), kits, tw["targets"], b, limits)
    assert len(rows) == 1 + 3 * len(b["corners"])
    assert all(r["met"] is met for r in rows), [(r["id"], r["ours"], r["limit"]) for r in rows]
    e = next(r for r in rows if r["id"].startswith("twin.cplxor2_1.energy."))
    assert e["kit"] == pytest.approx(0.65 + 0.66) and e["of"] == "sum"
    d = next(r for r in rows if r["id"].startswith("twin.cplxor2_1.delay."))
    assert d["kit"] == 0.443 and d["limit"] == pytest.approx(0.95 * 0.443)


def test_pair_report_on_its_kits():
    """The pair's report holds both kit cells, each measured on its own output in the sequence bench, and judges
    (or, without an extraction, lists as missing) every target named."""
    r = twin_report("cplxor2_1")
    kits = r["kits"]
    assert kits["sky130_fd_sc_hvl__xor2_1"]["outputs"] == ["X"]
    assert kits["sky130_fd_sc_hvl__xnor2_1"]["outputs"] == ["Y"]
    assert r["bench"] == {"kind": "sequence", "pass_inputs": ["A", "B"]}
    for k in kits.values():
        for cn, f in k["timing"].items():
            assert f["energy_pj"] == pytest.approx(f["energy_vpwr_pj"] + f["energy_driver_pj"])
            assert len(f["windows"]) == 12
    if r["status"] == "missing":
        assert [t["id"] for t in r["targets"]] == ["twin.cplxor2_1.extracted"]
        assert r["ours_schematic"]["netlist"] == "cells/cplxor2_1/guardcell__cplxor2_1.spice"
    else:
        ids = {t["id"] for t in r["targets"]}
        assert len(ids) == 1 + 3 * len(TWINS["bench"]["corners"])


def test_pass_inputs_from_the_schematic():
    assert twins.pass_inputs("cplxor2_1", signoff.load_cell("cplxor2_1")) == ["A", "B"]
    for cell in ("inv_1", "nand2_1", "nor2_1", "aoi21_1"):
        assert twins.pass_inputs(cell, signoff.load_cell(cell)) == []


@pytest.mark.parametrize("n", [1, 2, 3])
def test_state_walk_and_cycles(n):
    """The walk visits every ordered pair of distinct states once, from and back to all-0; each Gray cycle visits
    every state once, one input changing per step."""
    walk = twins.state_walk(n)
    pairs = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == (0,) * n
    assert len(pairs) == len(set(pairs)) == 2 ** n * (2 ** n - 1) and all(a != b for a, b in pairs)
    for cyc in twins.gray_cycles(n).values():
        assert sorted(a for a, _ in cyc) == sorted(set(walk))
        assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in cyc)
        assert cyc[-1][1] == cyc[0][0]


@pytest.fixture(scope="module")
def kit_nor2(spec):
    r = twin_report("nor2_1")
    return r["twin"], r["kit"]


def damaged(src, out, kind, pin="Y"):
    """A copy of an extracted netlist made slower: pfet W halved (the slow rise edge: about twice its delay), an
    extra 20 fF inside the cell on its output pin (the load tripled), or every W 2 % narrower (just past the limit)."""
    text = src.read_text()
    if kind == "pfet_w_half":
        text = "\n".join(re.sub(r"\bw=([\d.]+)", lambda m: f"w={float(m.group(1)) / 2:.4f}", l)
                         if l.startswith("X") and twins.HV[1] in l else l for l in text.splitlines())
    elif kind == "load_x3":
        text = re.sub(r"^\.ends", f"Cdamage {pin} VGND 20f\n.ends", text, count=1, flags=re.M)
    elif kind == "w_0.98":
        text = re.sub(r"\bw=([\d.]+)", lambda m: f"w={float(m.group(1)) * 0.98:.4f}", text)
    if kind != "none":
        assert text != src.read_text(), kind
    out.write_text(text + "\n")
    return out


@pytest.mark.parametrize("kind", ["pfet_w_half", "load_x3", "w_0.98"])
def test_slower_dut_is_caught(kind, kit_nor2, spec, tmp_path):
    """Must-fail: the kit's own extracted nor2_1, damaged, is judged slower than the kit at every corner."""
    kit_cell, kit = kit_nor2
    bad = damaged(ROOT / kit["netlist"], tmp_path / f"{kit_cell}_{kind}.spice", kind)
    dut = twins.Dut(bad, kit_cell, signoff.load_cell("nor2_1"))
    b = TWINS["bench"]
    fig = twins.measure_all({cn: dut for cn in b["corners"]}, spec, b, tmp_path / "run", kind, leakage=False)
    rows = twins.judge("nor2_1", fig, kit, ["delay"], b)
    assert rows and not any(t["met"] for t in rows), rows
    if kind != "w_0.98":
        for t in rows:
            assert t["ours"] >= 1.5 * t["kit"], t


@pytest.fixture(scope="module")
def kit_xor2():
    k = "sky130_fd_sc_hvl__xor2_1"
    return k, twin_report("cplxor2_1")["kits"][k]


def test_kit_xor2_itself_misses_the_pair_delay_limit(kit_xor2):
    """The undamaged case of the sequence bench's must-fail, from the build's figures (the twin report; the kit side
    is measured once, by `twins.py run`): the kit's own xor2_1 meets every figure at factor 1 (it is the reference)
    and its width, but misses the 0.95 x delay limit of the pair at every corner."""
    kit_cell, kit = kit_xor2
    b = TWINS["bench"]
    rows = twins.judge("cplxor2_1", kit, kit, ["delay", "transition", "energy"], b)
    assert rows and all(t["met"] for t in rows), rows
    _, limits = pair_limits()
    pair = twins.judge("cplxor2_1", kit, {kit_cell: kit}, ["sites", "delay"], b,
                       {tg: limits[tg] for tg in ("sites", "delay")})
    assert [t["met"] for t in pair] == [True] + [False] * len(b["corners"]), pair


@pytest.mark.parametrize("kind", ["load_x3", "w_0.98"])
def test_sequence_bench_catches_a_slower_dut(kind, kit_xor2, spec, tmp_path):
    """Must-fail in the sequence bench: the kit's own extracted xor2_1, damaged (20 fF more on X, or every W 2 %
    narrower: just past), misses delay at factor 1 at every corner against its figures in the twin report."""
    kit_cell, kit = kit_xor2
    net = damaged(ROOT / kit["netlist"], tmp_path / f"{kit_cell}_{kind}.spice", kind, pin="X")
    dut = twins.Dut(net, kit_cell, signoff.load_cell("cplxor2_1"), outputs=["X"])
    b = TWINS["bench"]
    fig = twins.measure_all({cn: dut for cn in b["corners"]}, spec, b, tmp_path / "run", kind, leakage=False,
                            sequence=True)
    rows = twins.judge("cplxor2_1", fig, kit, ["delay", "transition", "energy"], b)
    delay = [t for t in rows if ".delay." in t["id"]]
    assert delay and not any(t["met"] for t in delay), delay
    if kind == "load_x3":
        assert all(t["ours"] >= 1.3 * t["kit"] for t in delay), delay


@pytest.mark.parametrize("cut, key", [("ramp_ns = 0.1", "ramp_ns"), ('kit = "sky130_fd_sc_hvl__nor2_1"', "kit")])
def test_twin_map_missing_key(cut, key, tmp_path):
    """A malformed twin map stops with the file and the key named."""
    text = (ROOT / "tests" / "cases" / "twins.toml").read_text()
    assert cut in text
    bad = tmp_path / "twins.toml"
    bad.write_text(text.replace(cut, "", 1))
    with pytest.raises(twins.TwinError, match=rf"{re.escape(str(bad))}: .*'{key}'"):
        twins.load_twins(bad)


PAIR_CUTS = [
    ('outputs = { X = "sky130_fd_sc_hvl__xor2_1", Y = "sky130_fd_sc_hvl__xnor2_1" }\n', "",
     r"\[twin\.cplxor2_1\] outputs: a pair"),
    ('outputs = { X = "sky130_fd_sc_hvl__xor2_1", Y = "sky130_fd_sc_hvl__xnor2_1" }',
     'outputs = { X = "sky130_fd_sc_hvl__xor2_1", Y = "sky130_fd_sc_hvl__xor2_1" }', r"\[twin\.cplxor2_1\] outputs:"),
    ('energy = { factor = 1.0, of = "sum" }', 'energy = { factor = 1.0, of = "total" }',
     r"\[twin\.cplxor2_1\] limits\.energy\.of"),
    ('delay = { factor = 0.95, of', 'delay = { factor = -0.95, of', r"\[twin\.cplxor2_1\] limits\.delay\.factor"),
    ('transition = { factor = 1.25, of = "sky130_fd_sc_hvl__xor2_1" }\n', "",
     r"\[twin\.cplxor2_1\] limits: a pair .*'transition'"),
]


@pytest.mark.parametrize("cut, put, msg", PAIR_CUTS)
def test_twin_map_bad_pair(cut, put, msg, tmp_path):
    """A malformed pair entry stops with the file, the entry and the key named."""
    text = (ROOT / "tests" / "cases" / "twins.toml").read_text()
    assert cut in text
    bad = tmp_path / "twins.toml"
    bad.write_text(text.replace(cut, put, 1))
    with pytest.raises(twins.TwinError, match=re.escape(str(bad)) + ": " + msg):
        twins.load_twins(bad)


def test_twin_map_unknown_target(tmp_path):
    text = (ROOT / "tests" / "cases" / "twins.toml").read_text()
    bad = tmp_path / "twins.toml"
    bad.write_text(text.replace('targets = ["sites", "delay", "energy"]', 'targets = ["sites", "speed"]', 1))
    with pytest.raises(twins.TwinError, match=r"\[twin\.nor2_1\] targets: unknown \['speed'\]"):
        twins.load_twins(bad)


def test_nokit(monkeypatch, tmp_path):
    """No kit-hvl folder: the bench stops with nokit."""
    monkeypatch.setenv("GUARDCELL_KIT_HVL", str(tmp_path / "none"))
    with pytest.raises(twins.TwinError, match="nokit"):
        twins.kit_netlist("sky130_fd_sc_hvl__nor2_1")


def test_unknown_port_stops(tmp_path):
    """A netlist port that is neither a power pin nor a pin of the cell stops the bench (no silent float)."""
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A B VGND VNB VPB VPWR Y Z\n.ends\n")
    dut = twins.Dut(net, "x", signoff.load_cell("nor2_1"))
    with pytest.raises(twins.TwinError, match="port\\(s\\) Z"):
        twins.conn(dut.ports, dut.mapping({"A": "a", "B": "b", "Y": "y"}, "vp", "vb"), net)


def check_pair_report(rep, kits):
    """A measured report of cplxor2_1 judged on every target named, each row at its limit (factor x the kit figure it
    names), the energy against the pair's sum, and its doc rows judged (no schematic stand-in)."""
    b = TWINS["bench"]
    assert rep["status"] == "measured", rep["detail"]
    ids = [t["id"] for t in rep["targets"]]
    assert ids == ["twin.cplxor2_1.sites"] + [f"twin.cplxor2_1.{tg}.{cn}" for cn in b["corners"]
                                               for tg in ("delay", "transition", "energy")]
    for t in rep["targets"]:
        assert t["met"] == (t["ours"] <= t["limit"]) and t["limit"] == pytest.approx(t["factor"] * t["kit"]), t
    for cn in b["corners"]:
        e = next(t for t in rep["targets"] if t["id"] == f"twin.cplxor2_1.energy.{cn}")
        assert e["kit"] == pytest.approx(sum(k["timing"][cn]["energy_pj"] for k in kits.values()))
    rows = twins.pair_rows(rep, b)
    assert not any("(schematic" in r for r in rows) and all(r.endswith(("| yes |", "| NO |")) for r in rows), rows


def test_extracted_path_is_ready(spec, monkeypatch):
    """The pair is judged on our extraction: once the cell is drawn the build measured it (its twin report, read
    here, not measured again); until then there is no build/ext/<rc>/guardcell__cplxor2_1.spice and a stand-in (the
    schematic with diffusion terms, so it passes as an extraction) read through the same our_netlist is measured in
    the sequence bench, in this module's own run folder. Either way every target named is judged at its limit."""
    r0 = twin_report("cplxor2_1")
    kits = r0["kits"]
    if r0["status"] == "measured":
        check_pair_report(r0, kits)
        return
    c = signoff.load_cell("cplxor2_1")
    d = BUILD / "run" / "test_twins" / "standin"
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{c['name']}.spice"
    net.write_text("\n".join(l + " ad=0.2 as=0.2 pd=1.8 ps=1.8" if l.startswith("XM") else l
                             for l in signoff.schematic("cplxor2_1").read_text().splitlines()) + "\n")
    monkeypatch.setattr(twins, "our_netlist", lambda cc, rc: net)
    monkeypatch.setattr(twins, "RUNS", d / "runs")
    cache = {twins.kit_key(k, f["outputs"], True): f for k, f in kits.items()}
    check_pair_report(twins.run_cell("cplxor2_1", c, spec, TWINS, cache), kits)


# ---------------------------------------------------------------------------------------------- the kit side, once
def test_kit_side_read_from_the_twins_run():
    """Every kit figure of the reports was measured on the one extraction of its kit cell that `twins.py run` made
    (kit_extraction: current against the kit's GDS and ext.tcl), and every report states the bench it was measured
    under: the readers (xor_compare.py, `twins.py measure --kit`, `sizing`) take them from there."""
    for cell in LOGIC_CELLS:
        r = twin_report(cell)
        assert r["conditions"] == twins.bench_conditions(TWINS), cell
        for k, fig in twins.report_kits(r).items():
            net = twins.kit_extraction(k)
            assert ROOT / fig["netlist"] == net and fig["source"] == (net.parent / "source").read_text(), (cell, k)
            outs = fig.get("outputs") if r.get("kits") else None
            assert twins.reported_kit(cell, k, TWINS, outs, bool(r.get("bench"))) == fig


def test_reported_kit_refuses_a_missing_or_stale_report(tmp_path, monkeypatch):
    """A reader of the kit figures fails naming the report when it is missing, measured under other [bench]
    conditions, in the other bench, on other outputs, or on an extraction older than the kit's GDS."""
    r = twin_report("cplxor2_1")
    k = "sky130_fd_sc_hvl__xor2_1"
    monkeypatch.setattr(twins, "REPORTS", tmp_path)
    where = f"{tmp_path / 'cplxor2_1.json'}"
    with pytest.raises(twins.TwinError, match=re.escape(f"no twin report {where}")):
        twins.reported_kit("cplxor2_1", k, TWINS, ["X"], True)

    def write(rep):
        (tmp_path / "cplxor2_1.json").write_text(json.dumps(rep))
    write(dict(r, conditions=dict(r["conditions"], load_ff=r["conditions"]["load_ff"] * 2)))
    with pytest.raises(twins.TwinError, match=re.escape(where) + ": measured under other \\[bench\\] conditions"):
        twins.reported_kit("cplxor2_1", k, TWINS, ["X"], True)
    write(r)
    assert twins.reported_kit("cplxor2_1", k, TWINS, ["X"], True) == r["kits"][k]
    with pytest.raises(twins.TwinError, match=re.escape(where) + ": .* the side-pins-at-DC bench"):
        twins.reported_kit("cplxor2_1", k, TWINS, ["X"], False)
    with pytest.raises(twins.TwinError, match=re.escape(where) + ": .* wanted \\['Y'\\]"):
        twins.reported_kit("cplxor2_1", k, TWINS, ["Y"], True)
    kits = dict(r["kits"], **{k: dict(r["kits"][k], source="an older extraction\n")})
    write(dict(r, kits=kits))
    with pytest.raises(twins.TwinError, match=re.escape(where) + ": .* another extraction"):
        twins.reported_kit("cplxor2_1", k, TWINS, ["X"], True)


def test_kit_extraction_refuses_a_stale_one(tmp_path, monkeypatch):
    """The readers never extract: a kit extraction missing, or made from another GDS or ext.tcl than the current
    ones, stops them naming the file (`make twins` redoes it)."""
    k = "sky130_fd_sc_hvl__nor2_1"
    monkeypatch.setattr(twins, "RUNS", tmp_path)
    net = tmp_path / "kit" / k / f"{k}.rc.spice"
    with pytest.raises(twins.TwinError, match=re.escape(f"no kit extraction {net}")):
        twins.kit_extraction(k)
    d = tmp_path / "kit" / k
    d.mkdir(parents=True)
    (d / f"{k}.rc.spice").write_text("* stand-in\n")
    (d / "source").write_text("another GDS 0 0\n")
    with pytest.raises(twins.TwinError, match="is older than"):
        twins.kit_extraction(k)
    (d / "source").write_text(twins.kit_source_key(twins.kit_hvl() / "gds" / f"{k}.gds"))
    assert twins.kit_extraction(k) == d / f"{k}.rc.spice"


# ---------------------------------------------------------------------------------------------- the flop bench
def test_flop_cells_exist():
    assert FLOPS, "no cells/<cell>/cell.toml with kind = \"sequential\" (the flop bench has nothing to measure)"


@pytest.mark.parametrize("cell", FLOPS)
def test_flop_report(cell, spec):
    """A flop's report: measured (or, until it is drawn, missing with its schematic shown, never judged) beside its
    kit twin on Magic extractions under the current [bench] and [flop] tables; every figure at both corners; the
    targets judged ours <= kit; the edges at the spec's table value nearest clk_transition_near_ns."""
    r = twin_report(cell)
    tw = TWINS["twin"][cell]
    assert r["kind"] == "sequential" and r["twin"] == tw["kit"]
    assert r["conditions"] == twins.bench_conditions(TWINS) and r["flop"] == TWINS["flop"], "stale: `make twins`"
    fc = twins.flop_conditions(spec, TWINS)
    assert r["flop_conditions"]["transition_ns"] in spec["liberty"]["tables"]["input_transition_ns"]
    assert r["flop_conditions"] == {k: fc[k] for k in ("transition_ns", "pulse_transition_ns", "load_pf")}
    kit = r["kit"]
    assert kit["netlist"].startswith("build/run/twin/kit/") and twins.check_hv(ROOT / kit["netlist"]) == kit["devices"]
    assert kit["sites"] == twins.kit_sites(tw["kit"], spec["library"]["site_width_um"])
    ours = r.get("ours") or r["ours_schematic"]
    for side in (kit, ours):
        for cn in TWINS["bench"]["corners"]:
            f = side["timing"][cn]
            assert all(f.get(k) is not None for k, _, _ in twins.FLOP_FIGURES), (cn, f)
            assert f["setup_clk_q_rise_ns"] == pytest.approx(f["setup_rise_ns"] + f["clk_q_rise_ns"])
    if r["status"] == "missing":
        assert [t["id"] for t in r["targets"]] == [f"twin.{cell}.extracted"]
        return
    assert r["status"] == "measured", r["detail"]
    for cn, net in r["ours"]["netlists"].items():
        assert net == f"build/ext/{spec['corners'][cn]['rc']}/{signoff.load_cell(cell)['name']}.spice"
    ids = [t["id"] for t in r["targets"]]
    assert ids == [f"twin.{cell}.sites"] + [f"twin.{cell}.{k}.{cn}" for cn in TWINS["bench"]["corners"]
                                            for k in ("clk_q_rise", "clk_q_fall", "setup_clk_q_rise",
                                                      "setup_clk_q_fall")]
    for t in r["targets"]:
        assert t["met"] == (t["ours"] <= t["kit"]), t


def flop_fig(v):
    return {k: v for k, _, _ in twins.FLOP_FIGURES}


def test_flop_judge_at_the_limit():
    """Equal to the kit is met; a hair worse is not (sites, CLK->Q, setup + CLK->Q; each corner, each edge)."""
    b = TWINS["bench"]
    kit = {"sites": 32, "timing": {cn: flop_fig(0.5) for cn in b["corners"]}}
    rows = twins.judge_flop("x", kit, kit, list(twins.FLOP_TARGETS), b)
    assert len(rows) == 1 + 4 * len(b["corners"]) and all(t["met"] for t in rows)
    worse = {"sites": 33, "timing": {cn: flop_fig(0.5 + 1e-9) for cn in b["corners"]}}
    assert not any(t["met"] for t in twins.judge_flop("x", worse, kit, list(twins.FLOP_TARGETS), b))
    # one figure worse at one corner: that row alone
    one = {"sites": 32, "timing": {cn: flop_fig(0.5) for cn in b["corners"]}}
    one["timing"][b["corners"][-1]]["setup_clk_q_fall_ns"] = 0.6
    bad = [t["id"] for t in twins.judge_flop("x", one, kit, list(twins.FLOP_TARGETS), b) if not t["met"]]
    assert bad == [f"twin.x.setup_clk_q_fall.{b['corners'][-1]}"]


def searches(**v):
    base = {k: {"value_ns": 0.1, "reference_delay_ns": 0.5, "trials": 1} for k in (
        "setup_q_rise", "setup_q_fall", "hold_q_rise", "hold_q_fall", "recovery", "removal", "mpw_high_q_rise",
        "mpw_high_q_fall", "mpw_low_q_rise", "mpw_low_q_fall", "mpw_reset_low_clk_low", "mpw_reset_low_clk_high")}
    for k, x in v.items():
        base[k] = dict(base[k], **x)
    return base


@pytest.mark.parametrize("a, b", [(0.2, 0.3), (0.3, 0.2)])
def test_flop_figures_take_the_larger_pulse(a, b):
    """A pulse width is the larger of its two searches, whichever order they come in; CLK->Q and setup keep their
    edges; hold is named by D's edge (D falls after the clock when Q rises)."""
    s = searches(mpw_high_q_rise={"value_ns": a}, mpw_high_q_fall={"value_ns": b},
                 mpw_low_q_rise={"value_ns": b}, mpw_low_q_fall={"value_ns": a},
                 mpw_reset_low_clk_low={"value_ns": a}, mpw_reset_low_clk_high={"value_ns": b},
                 setup_q_rise={"value_ns": 0.05, "reference_delay_ns": 0.6},
                 setup_q_fall={"value_ns": 0.07, "reference_delay_ns": 0.7},
                 hold_q_rise={"value_ns": -0.02}, hold_q_fall={"value_ns": -0.04})
    f = twins.flop_figures(s)
    assert f["mpw_high_ns"] == f["mpw_low_ns"] == f["mpw_reset_low_ns"] == 0.3
    assert (f["clk_q_rise_ns"], f["clk_q_fall_ns"]) == (0.6, 0.7)
    assert (f["setup_rise_ns"], f["setup_fall_ns"]) == (0.05, 0.07)
    assert f["setup_clk_q_rise_ns"] == pytest.approx(0.65) and f["setup_clk_q_fall_ns"] == pytest.approx(0.77)
    assert (f["hold_rise_ns"], f["hold_fall_ns"]) == (-0.04, -0.02)


def test_flop_conditions_from_the_spec(spec):
    """The edge is the spec's input_transition_ns value nearest clk_transition_near_ns; the pulses' edges the middle
    of the spec's list; the load the middle of output_load_pf_drive1."""
    tr = spec["liberty"]["tables"]["input_transition_ns"]
    fc = twins.flop_conditions(spec, TWINS)
    near = TWINS["flop"]["clk_transition_near_ns"]
    assert fc["transition_ns"] in tr and all(abs(fc["transition_ns"] - near) <= abs(x - near) for x in tr)
    assert fc["pulse_transition_ns"] == tr[len(tr) // 2]
    loads = spec["liberty"]["tables"]["output_load_pf_drive1"]
    assert fc["load_pf"] == loads[len(loads) // 2]
    t = dict(TWINS, flop=dict(TWINS["flop"], searches=["setup", "skew"]))
    with pytest.raises(twins.TwinError, match="searches: unknown \\['skew'\\]"):
        twins.flop_conditions(spec, t)
    t = dict(TWINS, flop={k: v for k, v in TWINS["flop"].items() if k != "slower"})
    with pytest.raises(twins.TwinError, match="no 'slower'"):
        twins.flop_conditions(spec, t)


class FakeTrials:
    """flop_trial stand-in: Q switches with delay `ref` for x >= edge, 20 % later for x in [soft, edge), not at all
    below soft."""

    def __init__(self, edge, soft=None, never_fails=False):
        self.edge, self.soft, self.never, self.calls = edge, soft if soft is not None else edge, never_fails, []

    def __call__(self, dut, f, cv, fc, mp, run, name, kind, x, v=1, clk_level=0):
        self.calls.append(x)
        ok = self.never or x >= self.soft
        d = 0.5 if (self.never or x >= self.edge) else 0.6 if ok else None
        return {"x": x, "delay_ns": d, "final_v": cv["vdd_v"] if ok else 0.0, "max_dev": 0.0 if ok else None,
                "reached": ok, "pass": None}


@pytest.mark.parametrize("edge", [0.1234, -0.0421])
def test_flop_search_finds_the_passing_bound(edge, spec, monkeypatch):
    """Bisection: the reference and the failing bound simulated first, then to resolution_ps; the figure is the
    passing bound (within the resolution above the true edge, never below it); a delay 20 % over the reference
    fails (the 1.1 x rule)."""
    fc = twins.flop_conditions(spec, TWINS)
    cv = spec["corners"]["tt_025C_3v30"]
    fake = FakeTrials(edge, soft=edge - 0.05)
    monkeypatch.setattr(twins, "flop_trial", fake)
    r = twins.flop_search(None, None, cv, fc, None, None, "setup")
    assert fake.calls[:2] == [fc["margin_ns"], -fc["margin_ns"] / 2]
    assert edge <= r["value_ns"] <= edge + fc["resolution_ps"] / 1000 and r["failing_ns"] < edge
    assert r["trials"] == len(fake.calls) <= fc["max_transients"] and r["reference_delay_ns"] == 0.5


def test_flop_search_cannot_bracket(spec, monkeypatch):
    """A failing bound that passes is an error naming the search and the point; so is a search past max_transients."""
    fc = twins.flop_conditions(spec, TWINS)
    cv = spec["corners"]["ss_125C_3v00"]
    monkeypatch.setattr(twins, "flop_trial", FakeTrials(0.0, never_fails=True))
    dut = type("D", (), {"subckt": "flop_x"})()
    with pytest.raises(twins.TwinError, match=r"flop_x .*setup_q1: no failing bound: x = -0\.75 ns still passes"):
        twins.flop_search(dut, None, cv, fc, None, None, "setup")
    monkeypatch.setattr(twins, "flop_trial", FakeTrials(0.1))
    with pytest.raises(twins.TwinError, match="more than 5 transients"):
        twins.flop_search(dut, None, cv, dict(fc, max_transients=5), None, None, "setup")


@pytest.fixture(scope="module")
def kit_flop():
    cell = FLOPS[0]
    r = twin_report(cell)
    return cell, r["twin"], r["kit"]


def test_flop_bench_beside_the_kit_liberty(kit_flop):
    """The bench's figures of the kit's flop beside the kit's own Liberty (kit-hvl's tables, tt_025C_3v30): CLK->Q
    within 8 % with the same slower edge; setup, hold, recovery and removal within 0.06 ns (another criterion and
    table point: a factor of 2, a sign or a unit is far outside it)."""
    _, kc, kit = kit_flop
    lib = twins.kit_liberty_flop(kc)
    f = kit["timing"]["tt_025C_3v30"]
    for k in ("clk_q_rise_ns", "clk_q_fall_ns"):
        assert abs(f[k] / lib[k] - 1) <= 0.08, (k, f[k], lib[k])
    assert (f["clk_q_fall_ns"] > f["clk_q_rise_ns"]) == (lib["clk_q_fall_ns"] > lib["clk_q_rise_ns"])
    for k in ("setup_rise_ns", "setup_fall_ns", "hold_rise_ns", "hold_fall_ns", "recovery_ns", "removal_ns"):
        assert abs(f[k] - lib[k]) <= 0.06, (k, f[k], lib[k])


def test_flop_bench_catches_a_slower_dut(kit_flop, spec, tmp_path):
    """Must-fail: the kit's own extracted flop with 20 fF more on Q inside the cell is judged slower (CLK->Q) than
    the kit's figures in the report, both edges, at tt_025C_3v30; the undamaged copy reproduces the report."""
    cell, kc, kit = kit_flop
    c = signoff.load_cell(cell)
    f = twins.flop_roles(cell, c)
    fc = twins.flop_conditions(spec, TWINS)
    cv = spec["corners"]["tt_025C_3v30"]
    mp = twins.trimmed_models(cv["process"])
    got = {}
    for kind in ("none", "load_x3"):
        net = damaged(ROOT / kit["netlist"], tmp_path / f"{kc}_{kind}.spice", kind, pin="Q")
        dut = twins.flop_dut(net, kc, c)
        got[kind] = {e: twins.flop_trial(dut, f, cv, fc, mp, tmp_path / kind, f"q{v}", "setup", fc["margin_ns"], v)
                     ["delay_ns"] for e, v in (("rise", 1), ("fall", 0))}
    for e in ("rise", "fall"):
        assert got["none"][e] == pytest.approx(kit["timing"]["tt_025C_3v30"][f"clk_q_{e}_ns"], rel=1e-6)
    ours = {"sites": kit["sites"], "timing": {"tt_025C_3v30": dict(kit["timing"]["tt_025C_3v30"],
                                                                   clk_q_rise_ns=got["load_x3"]["rise"],
                                                                   clk_q_fall_ns=got["load_x3"]["fall"])}}
    rows = twins.judge_flop(cell, ours, kit, ["clk_q"], dict(TWINS["bench"], corners=["tt_025C_3v30"]))
    assert len(rows) == 2 and not any(t["met"] for t in rows), rows


def test_trimmed_models_match_the_library(kit_flop, spec, tmp_path):
    """The flop bench's cut model file gives the kit library's CLK->Q (one trial each, tt and ss) within 0.1 %."""
    cell, kc, kit = kit_flop
    c = signoff.load_cell(cell)
    f = twins.flop_roles(cell, c)
    fc = twins.flop_conditions(spec, TWINS)
    dut = twins.flop_dut(ROOT / kit["netlist"], kc, c)
    for cn in ("tt_025C_3v30", "ss_125C_3v00"):
        cv = spec["corners"][cn]
        full = tmp_path / f"full_{cn}.spice"
        full.write_text(f'.lib "{twins.models()}" {cv["process"]}\n')
        a = twins.flop_trial(dut, f, cv, fc, twins.trimmed_models(cv["process"]), tmp_path / cn, "cut", "setup",
                             fc["margin_ns"])
        b = twins.flop_trial(dut, f, cv, fc, full, tmp_path / cn, "full", "setup", fc["margin_ns"])
        assert a["delay_ns"] == pytest.approx(b["delay_ns"], rel=1e-3), (cn, a, b)


def role_crossings(pts, ta, tb):
    """50 % crossings [(t, +1 rising / -1 falling)] of a role's waveform (level fractions, linear between points)."""
    t, v = [p[0] for p in pts], [p[1] for p in pts]
    return twins.crossings(t, v, 0.5, ta, tb)


@pytest.mark.parametrize("x", [0.3, 0.05, -0.2])
def test_flop_scenarios_put_the_edges_where_the_search_says(x, spec):
    """Each trial's constrained edge sits at x from the related edge (50 % to 50 %) on the side and in the sense
    the name says: setup/hold by D (hold's D returns after the edge, so Q rising = D falling), recovery/removal by
    the clear's release, the pulses 50 % to 50 % wide (a pulse narrower than a ramp still crosses at both times)."""
    fc = twins.flop_conditions(spec, TWINS)
    f = None
    for v in (1, 0):
        w, t2, want, judge, _, tend = twins.flop_scenario("setup", x, f, fc, v)
        assert role_crossings(w["clock"], t2 - 0.2, t2 + 0.2) == [(pytest.approx(t2), 1)] and want == v
        assert role_crossings(w["data"], t2 - 2, tend)[-1] == (pytest.approx(t2 - x), 1 if v else -1)
        w, t2, want, judge, _, _ = twins.flop_scenario("hold", abs(x), f, fc, v)
        assert role_crossings(w["data"], t2, t2 + 1)[-1] == (pytest.approx(t2 + abs(x)), -1 if v else 1)
        w, t2, want, judge, _, _ = twins.flop_scenario("mpw_high", abs(x), f, fc, v)
        assert role_crossings(w["clock"], t2 - 0.5, t2 + 1) == [(pytest.approx(t2), 1),
                                                                (pytest.approx(t2 + abs(x)), -1)]
        w, t2, want, judge, _, _ = twins.flop_scenario("mpw_low", abs(x), f, fc, v)
        assert role_crossings(w["clock"], t2 - 1, t2 + 0.5) == [(pytest.approx(t2 - abs(x)), -1),
                                                                (pytest.approx(t2), 1)]
    for kind, at_ in (("recovery", -x), ("removal", x)):
        w, t2, want, judge, _, _ = twins.flop_scenario(kind, x, f, fc)
        assert role_crossings(w["reset"], 0.0, 100.0) == [(pytest.approx(t2 + at_), -1)]   # the clear goes false
        assert (want, judge) == ((1, "switch") if kind == "recovery" else (0, "stay"))
    for lvl in (0, 1):
        w, t2, want, judge, ref_pin, _ = twins.flop_scenario("mpw_reset_low", abs(x), f, fc, clk_level=lvl)
        assert role_crossings(w["reset"], t2 - 0.5, t2 + 1) == [(pytest.approx(t2), 1), (pytest.approx(t2 + abs(x)), -1)]
        assert ref_pin == "reset" and want == 0 and w["clock"][-1][1] == lvl


# ---------------------------------------------------------------------------------------------- worst-of, one of many
# The bench's worst figures are taken by flow/worst.py (greatest / least) in small pure functions: each is tried on
# unequal inputs in both orders, so a swap of min and max (or of first and last) fails here without a simulation.
def case_row(pin, rise, fall, energy):
    return {"pin": pin, "side": {}, "rise_ns": rise, "fall_ns": fall, "energy_pj": energy}


def test_timing_worst_both_orders():
    """The side-pins-at-DC bench: the worst delay is the largest over pins and both edges (with its pin and edge), the
    energy the largest over the cases, whichever order the cases come in."""
    rows = [case_row("A", 0.30, 0.50, 0.20), case_row("B", 0.40, 0.10, 0.70)]
    for seq in (rows, rows[::-1]):
        w = twins.timing_worst(seq)
        assert (w["worst_delay_ns"], w["worst_pin"], w["worst_edge"], w["energy_pj"]) == (0.50, "A", "fall", 0.70)


def test_timing_worst_fails_closed():
    with pytest.raises(worst.WorstError, match="worst delay"):
        twins.timing_worst([])
    with pytest.raises(worst.WorstError, match="energy"):
        twins.timing_worst([case_row("A", 0.3, 0.5, float("nan"))])


def seq_window(frm, to, delay, transition, glitch=None):
    outs = {"X": {"edge": "rise", "delay_ns": delay, "pin_delay_ns": delay - 0.05, "transition_ns": transition}}
    if glitch is not None:
        outs["Y"] = {"glitch_v": glitch}
    return {"from": frm, "to": to, "pins": "A", "outputs": outs}


def seq_cycles(fwd, rev):
    return {d: {"energy_pj": e, "vpwr_pj": e / 2, "drivers_pj": e / 2, "vpb_pj": 0.0, "bare_drivers_pj": 0.1}
            for d, e in (("fwd", fwd), ("rev", rev))}


def test_sequence_worst_both_orders():
    """The sequence bench: the worst delay and the worst transition are the largest over the windows (each with the
    window it sits in), the energy that of the cycle direction that draws more, the glitch the largest; in both
    orders of the windows and of the cycle directions."""
    wins = [seq_window("00", "10", 0.20, 0.35, glitch=0.05), seq_window("10", "11", 0.45, 0.15, glitch=0.30)]
    for w_seq in (wins, wins[::-1]):
        for cyc in (seq_cycles(0.6, 0.9), seq_cycles(0.9, 0.6)):
            f = twins.sequence_worst(w_seq, cyc)
            assert (f["worst_delay_ns"], f["worst_side"]) == (0.45, "10->11")
            assert (f["worst_transition_ns"], f["worst_transition_at"]) == (0.35, "X rise 00->10")
            assert f["energy_pj"] == 0.9 and f["energy_vpwr_pj"] == 0.45
            assert f["glitch_v"] == 0.30


def test_sequence_worst_fails_closed():
    """No switching output is no worst delay (an error naming it); no kept output is no glitch figure (None, never a
    zero)."""
    with pytest.raises(worst.WorstError, match="worst delay"):
        twins.sequence_worst([{"from": "00", "to": "11", "pins": "A B", "outputs": {"X": {"glitch_v": 0.1}}}],
                             seq_cycles(0.6, 0.9))
    assert twins.sequence_worst([seq_window("00", "10", 0.2, 0.3)], seq_cycles(0.6, 0.9))["glitch_v"] is None


@pytest.mark.parametrize("tr", [[0.05, 0.5, 1.0], [1.0, 0.5, 0.05]])
def test_flop_edge_nearest_both_orders(tr, spec):
    """The flop bench's edge is the spec's input_transition_ns value nearest clk_transition_near_ns (0.1 ns): 0.05,
    not the farthest (1.0), in either order of the list; a tie takes the smaller value."""
    sp = dict(spec, liberty=dict(spec["liberty"], tables=dict(spec["liberty"]["tables"], input_transition_ns=tr)))
    fl = dict(TWINS["flop"], clk_transition_near_ns=0.1)
    assert twins.flop_conditions(sp, dict(TWINS, flop=fl))["transition_ns"] == 0.05
    tie = dict(sp, liberty=dict(sp["liberty"], tables=dict(sp["liberty"]["tables"],
                                                           input_transition_ns=[0.75, 0.25][::1 if tr[0] < 1 else -1])))
    fl = dict(fl, clk_transition_near_ns=0.5)
    assert twins.flop_conditions(tie, dict(TWINS, flop=fl))["transition_ns"] == 0.25


def stay_trace(devs, vdd):
    """Q's waveform for a "stay" trial that should stay at 0: flat before the related edge, then one sample per
    deviation (fractions of VDD) 0.1 ns apart."""
    t = [0.0, 1.0] + [2.0 + 0.1 * k for k in range(len(devs))] + [10.0]
    return t, [0.0, 0.0] + [d * vdd for d in devs] + [0.0]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("times, ok", [(1.01, False), (0.99, True)])
def test_flop_stay_trial_one_sample_past_the_band(order, times, ok, spec):
    """A "stay" trial (removal): the largest distance of Q from its rail over the samples after the related edge,
    whichever comes first; one sample rail_frac x VDD x 1.01 away among samples well inside fails it, 0.99 passes
    (twins.toml [flop] rail_frac)."""
    fc = twins.flop_conditions(spec, TWINS)
    vdd = spec["corners"]["tt_025C_3v30"]["vdd_v"]
    devs = [0.2 * fc["rail_frac"], times * fc["rail_frac"], 0.5 * fc["rail_frac"]][::order]
    t, y = stay_trace(devs, vdd)
    r = twins.trial_result(t, y, 0.1, 2.0 + fc["transition_ns"] / 0.6, 0, "stay", vdd, fc, 10.0, "x")
    assert r["max_dev"] == pytest.approx(times * fc["rail_frac"] * vdd) and r["pass"] is ok, r


def test_flop_switch_trial_largest_deviation_after_settling(spec):
    """A "switch" trial: max_dev is the largest distance of Q from the value it reached, after it first got within
    rail_frac x VDD of it, in either order of a later bump and a smaller one."""
    fc = twins.flop_conditions(spec, TWINS)
    vdd = 3.3
    band = fc["rail_frac"] * vdd
    for bumps in ([0.3 * band, 0.8 * band], [0.8 * band, 0.3 * band]):
        t = [0.0, 4.0, 5.0, 5.5, 6.0, 6.5, 20.0]
        y = [0.0, 0.0, vdd, vdd - bumps[0], vdd, vdd - bumps[1], vdd]
        r = twins.trial_result(t, y, 0.1, 4.4, 1, "switch", vdd, fc, 20.0, "x")
        assert r["max_dev"] == pytest.approx(0.8 * band) and r["reached"] and r["delay_ns"] is not None, r


# one target past its limit at one corner, the rest just inside: that row alone is not met. The twins' verdict has
# one side (ours <= factor x the kit figure it names, tests/cases/twins.toml) and one, relative, term: no absolute
# term to try apart.
EPS = 1e-6


def synth_kits(tw, b):
    """Figures of the twin's kit cell(s), a different value per kit, corner and figure (only their ratios matter)."""
    return {k: {"sites": 9 + 2 * i, "timing": {cn: {"worst_delay_ns": 0.30 + 0.05 * i + 0.1 * j,
                                                     "worst_transition_ns": 0.25 + 0.03 * i + 0.07 * j,
                                                     "energy_pj": 0.17 + 0.4 * i + 0.02 * j}
                                                for j, cn in enumerate(b["corners"])}}
            for i, k in enumerate(twins.twin_kits(tw))}


def ours_at(tw, kits, b, past=None, side=-EPS):
    """Our figures just inside every limit of the entry (factor x the kit figure it names); the one (target, corner)
    `past` at (1 + side) x its limit; sites: the limit itself (inside) or one more (past)."""
    def lim(tg, get):
        f, of = twins.limit_of(tw, tg)
        return f * (sum(get(k) for k in kits.values()) if of == "sum" else get(kits[of]))
    sites = int(lim("sites", lambda k: k["sites"]))
    timing = {}
    for cn in b["corners"]:
        timing[cn] = {}
        for tg, (key, _) in twins.FIGURE.items():
            v = lim(tg, lambda k, cn=cn, key=key: k["timing"][cn][key])
            timing[cn][key] = v * (1 + (side if past == (tg, cn) else -EPS))
    return {"sites": sites + (1 if past == ("sites", None) and side > 0 else 0), "timing": timing}


def judged(cell, tw, kits, b, ours):
    pair = len(kits) > 1
    kit = kits if pair else next(iter(kits.values()))
    limits = {tg: twins.limit_of(tw, tg) for tg in tw.get("limits", {})}
    return twins.judge(cell, ours, kit, tw["targets"], b, limits)


JUDGED = [c for c, tw in TWINS["twin"].items() if c in LOGIC_CELLS and tw["targets"]]
PLANTS = [(c, tg, cn) for c in JUDGED for tg in TWINS["twin"][c]["targets"]
          for cn in ([None] if tg == "sites" else TWINS["bench"]["corners"])]


@pytest.mark.parametrize("cell, target, corner", PLANTS)
@pytest.mark.parametrize("side", [EPS, -EPS])
def test_judge_one_item_past_its_limit(cell, target, corner, side):
    """Each target of each judged twin entry at each corner: just past its limit (1 + 1e-6, sites one more) while
    every other row sits just inside: that row alone is not met; just inside (1 - 1e-6): every row met."""
    b = TWINS["bench"]
    tw = TWINS["twin"][cell]
    kits = synth_kits(tw, b)
    rows = judged(cell, tw, kits, b, ours_at(tw, kits, b, (target, corner), side))
    n_timing = len([t for t in tw["targets"] if t != "sites"])
    assert len(rows) == ("sites" in tw["targets"]) + n_timing * len(b["corners"])
    bad = [r["id"] for r in rows if not r["met"]]
    want = f"twin.{cell}.{target}" + ("" if corner is None else f".{corner}")
    assert bad == ([want] if side > 0 else []), [(r["id"], r["ours"], r.get("limit", r["kit"])) for r in rows]


FLOP_PLANTS = [(key, cn) for key, _, tg in twins.FLOP_FIGURES if tg for cn in TWINS["bench"]["corners"]]


@pytest.mark.parametrize("key, corner", FLOP_PLANTS + [("sites", None)])
@pytest.mark.parametrize("side", [EPS, -EPS])
def test_judge_flop_one_item_past_its_limit(key, corner, side):
    """The flop's targets (ours <= the kit's): one figure at one corner just past the kit's (1 + 1e-6; sites one
    more) while the others sit just inside: that row alone; just inside: none."""
    b = TWINS["bench"]
    kit = {"sites": 32, "timing": {cn: {k: 0.4 + 0.01 * i + 0.1 * j for i, (k, _, _) in enumerate(twins.FLOP_FIGURES)}
                                   for j, cn in enumerate(b["corners"])}}
    ours = {"sites": kit["sites"] + (1 if key == "sites" and side > 0 else 0),
            "timing": {cn: {k: v * (1 + (side if (k, cn) == (key, corner) else -EPS)) for k, v in f.items()}
                       for cn, f in kit["timing"].items()}}
    rows = twins.judge_flop("x", ours, kit, list(twins.FLOP_TARGETS), b)
    bad = [r["id"] for r in rows if not r["met"]]
    want = "twin.x.sites" if key == "sites" else f"twin.x.{key.removesuffix('_ns')}.{corner}"
    assert bad == ([want] if side > 0 else []), bad


def test_sequence_bench_stops_on_a_pin_without_crossing(spec, tmp_path, monkeypatch):
    """Fail closed: a waveform where a DUT pin that should move never crosses VDD/2 (its driver dead) stops the
    sequence bench naming the pin and the transition; it is never measured from the other pins' crossings. The
    transient is a stand-in file (no simulation): every vector flat at 0 V."""
    c = signoff.load_cell("cplxor2_1")
    net = tmp_path / "x.spice"
    net.write_text(".subckt x " + " ".join(c["inputs"] + ["VGND", "VNB", "VPB", "VPWR"] + c["outputs"]) + "\n.ends\n")
    dut = twins.Dut(net, "x", c)

    def flat(run, name, text, tags):
        line = next(l for l in text.splitlines() if l.startswith("wrdata "))
        vecs = line.split()[2:]
        tend = float(re.search(r"^tran \S+ ([\d.]+)n", text, re.M).group(1))
        rows = [f"{t * 1e-9:.6e} " + " ".join("0" for _ in vecs) for t in (0.0, tend / 2, tend)]
        (run / line.split()[1]).write_text("time " + " ".join(vecs) + "\n" + "\n".join(rows) + "\n")
        return {}
    monkeypatch.setattr(twins, "run_ngspice", flat)
    b = dict(TWINS["bench"], corners=TWINS["bench"]["corners"][:1])
    with pytest.raises(twins.TwinError, match=r"pin\(s\) [AB]+ do not cross VDD/2 in 00 -> "):
        twins.measure_sequence([dut], spec, b, tmp_path / "run", "x")


# the reproduction of the kit's reference figures (twins.toml [reference], within reference_rel either way): one
# figure of one kit cell just past on one side, every other just inside on alternating sides
REF_FIGS = {"delay_ns": "worst_delay_ns", "transition_ns": "worst_transition_ns", "energy_pj": "energy_pj"}
REF_PLANTS = [(kc, fig, cn) for kc, ref in twins.reference_cells(TWINS).items() for fig in REF_FIGS
              for cn in (ref.get(fig) or {})]


def kit_at_reference(kc, plant=None, times=1.01, side=1):
    """Figures of kit cell kc at its reference values moved by 0.99 x reference_rel, sides alternating; plant = (figure,
    corner): that one moved `times` x reference_rel on `side`. Every bench corner has every figure (the ones with no
    reference at 1.0) and the reference's slower edge."""
    tol = TWINS["reference"]["reference_rel"]
    ref = twins.reference_cells(TWINS)[kc]
    timing = {cn: {k: 1.0 for k in REF_FIGS.values()} | {"worst_edge": ref.get("slow_edge", "rise")}
              for cn in TWINS["bench"]["corners"]}
    k = 0
    for fig, key in REF_FIGS.items():
        for cn, v in (ref.get(fig) or {}).items():
            d = times * side if plant == (fig, cn) else 0.99 * (-1) ** k
            timing[cn][key] = v * (1 + d * tol)
            k += 1
    return {"timing": timing}


@pytest.mark.parametrize("kit_cell, fig, corner", REF_PLANTS)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("times", [1.01, 0.99])
def test_reproduction_one_figure_past(kit_cell, fig, corner, side, times):
    """One reference figure of one kit cell at one corner 1.01 x reference_rel off (above, and below), the rest 0.99
    x inside: that figure alone is reported; 0.99 x: none. A slower edge other than the reference's is a miss."""
    got = twins.reproduce(kit_cell, kit_at_reference(kit_cell, (fig, corner), times, side), TWINS)
    misses = twins.reproduce_misses(kit_cell, got, TWINS["reference"]["reference_rel"])
    want = f"{fig.split('_')[0]}.{corner}"
    assert [m.split(":")[0] for m in misses] == ([f"{kit_cell} {want}"] if times > 1 else []), misses
    ref = twins.reference_cells(TWINS)[kit_cell]
    if "slow_edge" in ref:
        other = kit_at_reference(kit_cell)
        other["timing"][TWINS["bench"]["corners"][-1]]["worst_edge"] = "fall" if ref["slow_edge"] == "rise" else "rise"
        misses = twins.reproduce_misses(kit_cell, twins.reproduce(kit_cell, other, TWINS), 1.0)
        assert misses == [f"{kit_cell} slow_edge.{TWINS['bench']['corners'][-1]}: bench "
                          f"{other['timing'][TWINS['bench']['corners'][-1]]['worst_edge']}, reference {ref['slow_edge']}"]


# the flop search's criterion on one trial (trial_ok), each term apart: the delay against slower x the reference's
# (relative), the final value and the stay-put distance against rail_frac x VDD (absolute), just past and just inside
@pytest.mark.parametrize("kind", ["setup", "hold", "recovery", "mpw_high", "mpw_low", "mpw_reset_low"])
@pytest.mark.parametrize("term", ["delay", "final_v", "max_dev"])
@pytest.mark.parametrize("times", [1.01, 0.99])
def test_flop_trial_criterion_each_term(kind, term, times, spec):
    fc = twins.flop_conditions(spec, TWINS)
    vdd = spec["corners"]["tt_025C_3v30"]["vdd_v"]
    band = fc["rail_frac"] * vdd
    ref = {"delay_ns": 0.5}
    r = {"delay_ns": 0.5 * fc["slower"] * 0.99, "final_v": vdd - 0.99 * band, "max_dev": 0.99 * band}
    if term == "delay":
        r["delay_ns"] = 0.5 * fc["slower"] * times
    elif term == "final_v":
        r["final_v"] = vdd - times * band
    else:
        r["max_dev"] = times * band
    keeps = kind in ("hold", "mpw_high", "mpw_low", "mpw_reset_low")
    want = times < 1 or (term == "max_dev" and not keeps)   # setup and recovery do not judge the stay-put distance
    assert twins.trial_ok(r, kind, ref, vdd, fc, vdd) is want, (kind, term, times, r)
    # Q that never switched fails whatever the rest
    assert twins.trial_ok(dict(r, delay_ns=None), kind, ref, vdd, fc, vdd) is False


@pytest.mark.parametrize("times", [1.01, 0.99])
def test_flop_trial_criterion_removal(times, spec):
    """Removal (Q must stay at 0): trial_result's verdict on the largest distance from the rail, against rail_frac."""
    fc = twins.flop_conditions(spec, TWINS)
    vdd = 3.3
    t, y = stay_trace([0.1 * fc["rail_frac"], times * fc["rail_frac"]], vdd)
    r = twins.trial_result(t, y, 0.1, 2.0 + fc["transition_ns"] / 0.6, 0, "stay", vdd, fc, 10.0, "x")
    assert twins.trial_ok(r, "removal", None, 0.0, fc, vdd) is (times < 1)


def test_doc_shows_the_reports_verdict(spec, tmp_path, monkeypatch):
    """docs/twins.md shows each target's verdict as the report's row gives it (judge, with its limit), never a verdict
    of its own: a row turned to not met reads NO although ours is below the kit's figure; a named target without its
    row stops the doc naming it."""
    import shutil
    for p in (BUILD / "reports" / "twin").glob("*.json"):
        shutil.copy(p, tmp_path / p.name)
    monkeypatch.setattr(twins, "REPORTS", tmp_path)
    r = json.loads((tmp_path / "nor2_1.json").read_text())
    cn = TWINS["bench"]["corners"][0]
    tid = f"twin.nor2_1.delay.{cn}"
    row = next(t for t in r["targets"] if t["id"] == tid)
    assert row["met"] and row["ours"] <= row["kit"], row
    row["met"] = False
    (tmp_path / "nor2_1.json").write_text(json.dumps(r))
    twins.write_doc(spec, TWINS, tmp_path / "twins.md")
    line = next(l for l in (tmp_path / "twins.md").read_text().splitlines()
                if l.startswith(f"| nor2_1 | {r['twin']} | worst delay (ns) {cn} "))
    assert line.endswith("| NO |"), line
    r["targets"] = [t for t in r["targets"] if t["id"] != tid]
    (tmp_path / "nor2_1.json").write_text(json.dumps(r))
    with pytest.raises(twins.TwinError, match=re.escape(f"no row {tid}")):
        twins.write_doc(spec, TWINS, tmp_path / "twins.md")
