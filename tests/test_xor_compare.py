"""The XOR/XNOR comparison report (docs/xor_compare.md, flow/xor_compare.py): the committed docs/xor_compare.md is the
one the last run's figures give; the paper's Table I is quoted as printed; the hd Liberty reader agrees with the
figures read from that Liberty elsewhere (../shared/kit-hvl/hd_xor.csv); our XOR/XNOR cells are found by function; bad
conditions stop with the file and key named. A comparison, never a pass mark: no figure here is judged."""
import csv
import json
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import xor_compare  # noqa: E402

CONF = xor_compare.load_conf()


def results():
    """The last run's figures (build/run/twin/compare/xor_compare.json); missing: the test fails naming it."""
    assert xor_compare.JSON.is_file(), f"no {xor_compare.JSON.relative_to(ROOT)}: run `make xor-compare`"
    return json.loads(xor_compare.JSON.read_text())


def test_committed_doc_is_current(tmp_path):
    """docs/xor_compare.md equals the doc written from the last run's figures (`make xor-compare`)."""
    res = results()
    out = tmp_path / "xor_compare.md"
    xor_compare.write_doc(res, CONF, out)
    assert out.read_text() == (ROOT / "docs" / "xor_compare.md").read_text(), \
        "docs/xor_compare.md is stale: run `make xor-compare` and commit it"


def test_run_covers_every_row():
    """The run measured ours (schematic, and extracted where it exists), each kit cell extracted and from its CDL,
    the pair on one driver set, and each hd cell, at every corner of its bench."""
    res = results()
    figs = res["figures"]
    for cell, m in res["ours"].items():
        assert f"{cell}:schematic" in figs and (f"{cell}:extracted" in figs) == m["extracted"]
        assert f"{cell}:kitpair_shared" in figs
        for k in m["kits"]:
            assert f"{k}:extracted" in figs and f"{k}:schematic" in figs
    for k in res["hd"]:
        f = figs[f"{k}:hd"]
        assert set(f["timing"]) == set(CONF["hd"]["corners"])
        assert set(CONF["hd"]["leakage_corners"]) <= set(f["leakage_nw"])


def test_extracted_rows_are_the_twin_reports():
    """One kit-side run serves both: the extracted rows of ours and of each kit cell are the figures of the twin
    report (flow/twins.py measured them in the same sequence bench), the kit netlists its one extraction."""
    res = results()
    t = xor_compare.twins.load_twins()

    def slim(fig):                    # as the run writes it: the windows stay in the run folders
        return {k: v for k, v in xor_compare.slim(fig).items() if k != "windows"}
    for cell, m in res["ours"].items():
        rep = xor_compare.twins.twin_report(cell, t)
        assert rep.get("bench"), f"{cell}: its twin report is not of the sequence bench"
        if m["extracted"]:
            assert res["figures"][f"{cell}:extracted"] == slim(rep["ours"]), cell
        for k, outs in m["kits"].items():
            fig = xor_compare.twins.reported_kit(cell, k, t, outs, sequence=True)
            assert res["figures"][f"{k}:extracted"] == slim(fig), k
            assert ROOT / res["kit"][k]["netlist"] == xor_compare.twins.kit_extraction(k), k


def paper_table():
    """Table I rows as printed in the paper ([paper] title, section III): circuit -> the five numbers after its name."""
    text = xor_compare.paper_path(CONF).read_text()
    start = text.index("TABLE I.")
    rows = {}
    for line in text[start:start + 2000].splitlines():
        m = re.match(r"^([A-Za-z][A-Za-z0-9 ]+?)\t(\d+)\t([\d.]+)\t([\d.]+)\t([\d.]+)\t([\d.]+)\s*$", line)
        if m:
            rows[m.group(1).strip()] = [float(x) for x in m.groups()[1:]]
    return rows


def test_paper_table_quoted_as_printed():
    printed = paper_table()
    assert len(printed) == len(CONF["paper"]["row"]) == 4
    for r in CONF["paper"]["row"]:
        assert printed[r["circuit"]] == [r["transistors"], r["delay_xor_ps"], r["delay_xnor_ps"], r["power_nw"],
                                         r["pdp_aj"]], r["circuit"]
        # its PDP is its power times the larger delay, cut to the two decimals it prints (3.42 x 65.93 = 0.2255)
        pdp = r["power_nw"] * max(r["delay_xor_ps"], r["delay_xnor_ps"]) * 1e-3
        assert int(pdp * 100 + 1e-9) / 100 == r["pdp_aj"], (r["circuit"], pdp)


def test_ranks():
    assert xor_compare.rank([3.0, 1.0, None, 2.0, 1.0]) == [4, 1, None, 3, 1]


def test_liberty_reader_against_the_csv():
    """Leakage per state and area of the hd cells read from the hd Liberty equal the figures in hd_xor.csv, read
    from the same Liberty by other code."""
    rows = {}
    with open(xor_compare.twins.kit_hvl() / "hd_xor.csv", newline="") as f:
        for r in csv.DictReader(f):
            rows[(r["cell"], r["corner"])] = r
    for cn in CONF["hd"]["liberty_corners"]:
        for k in CONF["hd"]["cells"].values():
            lib = xor_compare.liberty_figures(xor_compare.liberty_file(CONF, cn), k, 0.1, 0.01)
            r = rows[(k, cn)]
            assert lib["area_um2"] == pytest.approx(float(r["area_um2"]))
            want = {}
            for kv in r["leak_states_nW"].split(";"):
                cond, v = kv.split("=")
                want["".join("0" if t.startswith("!") else "1" for t in cond.split("&"))] = float(v)
            assert lib["leakage_nw"] == pytest.approx(want), (k, cn)
            # the worst arc at 0.1 ns / 0.01 pF is no better than the csv's arc there (printed to 5 digits)
            assert lib["worst_delay_ns"] >= max(float(r["cell_rise_interp"]), float(r["cell_fall_interp"])) - 5e-6


def test_table_at_grid_and_between():
    tab = {"complex": {"index_1": ["0.1, 0.2"], "index_2": ["0.01, 0.03"], "values": ["1.0, 3.0", "2.0, 6.0"]}}
    assert xor_compare.table_at(tab, 0.1, 0.01) == pytest.approx(1.0)
    assert xor_compare.table_at(tab, 0.2, 0.03) == pytest.approx(6.0)
    assert xor_compare.table_at(tab, 0.15, 0.02) == pytest.approx((2.0 + 4.0) / 2)


def test_xor_cells_by_function():
    cells = xor_compare.xor_cells()
    assert "cplxor2_1" in cells and cells["cplxor2_1"][1] == {"xor": "X", "xnor": "Y"}
    assert not {"inv_1", "nand2_1", "nor2_1", "aoi21_1"} & set(cells)


@pytest.mark.parametrize("cut, msg", [("library = \"sky130_fd_sc_hd\"\n", r"\[hd\] has no 'library'"),
                                      ("vdd_v = 1.8\n", r"\[hd\.corner\.tt_025C_1v80\] needs"),
                                      ("pdp_aj = 0.22\n", r"paper\.row\[0\] \(PTL cross coupled\) has no 'pdp_aj'")])
def test_bad_conditions_named(cut, msg, tmp_path):
    text = (ROOT / "tests" / "cases" / "xor_compare.toml").read_text()
    assert cut in text
    bad = tmp_path / "xor_compare.toml"
    bad.write_text(text.replace(cut, "", 1))
    with pytest.raises(xor_compare.CompareError, match=re.escape(str(bad)) + ": " + msg):
        xor_compare.load_conf(bad)


def test_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises((xor_compare.CompareError, xor_compare.signoff.StepError), match="nokit"):
        xor_compare.hd_netlist(CONF)


def test_extracted_rows_when_drawn(tmp_path):
    """With our extraction measured, its rows replace "not drawn yet" and the ranking uses the extracted level."""
    res = results()
    for cell, m in res["ours"].items():
        m["extracted"] = True
        res["figures"][f"{cell}:extracted"] = res["figures"][f"{cell}:schematic"]
    out = tmp_path / "x.md"
    xor_compare.write_doc(res, CONF, out)
    text = out.read_text()
    assert "not drawn yet" not in text and "Ours is not drawn yet" not in text
    assert "(extracted level; the kit pair at the same level)" in text


# ---------------------------------------------------------------------------------------------- worst-of, both orders
def arc(delay, transition, pin_delay):
    return {"edge": "rise", "delay_ns": delay, "transition_ns": transition, "pin_delay_ns": pin_delay}


def test_per_output_both_orders():
    """Worst delay, transition and pin delay per output: the largest over the windows, in either order (a kept
    output's glitch window is no arc)."""
    wins = [{"outputs": {"X": arc(0.3, 0.5, 0.2), "Y": {"glitch_v": 0.1}}},
            {"outputs": {"X": arc(0.4, 0.2, 0.1), "Y": arc(0.1, 0.1, 0.05)}}]
    for w in (wins, wins[::-1]):
        o = xor_compare.per_output({"timing": {"tt": {"windows": w}}})["tt"]
        assert o["X"] == {"delay_ns": 0.4, "transition_ns": 0.5, "pin_delay_ns": 0.2} and o["Y"]["delay_ns"] == 0.1


def cyc_fig(delay, transition, fwd, rev):
    return {"worst_delay_ns": delay, "worst_transition_ns": transition, "energy_pj": fwd + rev,
            "energy_bare_drivers_pj": 0.1,
            "cycles": {"fwd": {"vpwr_pj": fwd, "drivers_pj": 0.2}, "rev": {"vpwr_pj": rev, "drivers_pj": 0.3}}}


def test_pair_figures_both_orders():
    """A pair on one driver set (shared_figures) and a pair as one row (combine): the worst delay and transition are
    the larger of its cells', the shared energy that of the cycle direction that draws more; in both orders."""
    a, b = cyc_fig(0.30, 0.50, 0.6, 0.1), cyc_fig(0.45, 0.20, 0.2, 0.1)
    for figs in ([a, b], [b, a]):
        f = xor_compare.shared_figures(figs)
        assert (f["worst_delay_ns"], f["worst_transition_ns"]) == (0.45, 0.50)
        assert f["energy_pj"] == pytest.approx(0.8 + 0.2)          # fwd: 0.6 + 0.2 + drivers once 0.2
        bench = {"corners": ["tt"], "leakage_corners": []}
        c = xor_compare.combine([{"timing": {"tt": x}, "outputs": {"tt": {}}, "leakage_nw": {}} for x in figs], bench)
        assert (c["timing"]["tt"]["worst_delay_ns"], c["timing"]["tt"]["worst_transition_ns"]) == (0.45, 0.50)


def test_arc_worst_both_orders():
    """The hd Liberty read at the bench's point: the largest delay, transition and internal energy over the arcs,
    each with its arc, in either order; a cell with no table of a kind stops the comparison."""
    arcs = [("cell_rise", 0.12, "A->X cell_rise"), ("cell_fall", 0.20, "A->X cell_fall"),
            ("rise_transition", 0.09, "A->X rise_transition"), ("fall_transition", 0.05, "A->X fall_transition"),
            ("rise_power", 0.004, "A->X rise_power"), ("fall_power", 0.007, "A->X fall_power")]
    for seq in (arcs, arcs[::-1]):
        w = xor_compare.arc_worst(seq, "x")
        assert w == {"delay": (0.20, "A->X cell_fall"), "transition": (0.09, "A->X rise_transition"),
                     "power": (0.007, "A->X fall_power")}
    with pytest.raises(ValueError, match="power tables"):
        xor_compare.arc_worst(arcs[:4], "x")


def test_doc_worst_ofs_both_orders():
    """The doc's own: the hd pin transition (largest over the windows), its pin delay (largest over its outputs), the
    leakage ratio span (least, greatest) and the paper's worst delay (the larger of XOR and XNOR), in both orders."""
    win = [{"pin_transition_ns": 0.08}, {"pin_transition_ns": None}, {"pin_transition_ns": 0.11}]
    for w in (win, win[::-1]):
        assert xor_compare.largest_pin_transition(w, "x") == 0.11
    for v in ([0.5, 2.0, 1.1], [1.1, 2.0, 0.5]):
        assert xor_compare.ratio_span(v, "x") == (0.5, 2.0)
    outs = {"X": {"pin_delay_ns": 0.2}, "Y": {"pin_delay_ns": 0.3}}
    assert xor_compare.largest_pin_delay(outs, "x") == xor_compare.largest_pin_delay(dict(reversed(outs.items())),
                                                                                     "x") == 0.3
    assert xor_compare.paper_worst_delay({"delay_xor_ps": 30, "delay_xnor_ps": 40}) == 40
    assert xor_compare.paper_worst_delay({"delay_xor_ps": 40, "delay_xnor_ps": 30}) == 40
    with pytest.raises(ValueError):
        xor_compare.largest_pin_transition([{"pin_transition_ns": None}], "x")
