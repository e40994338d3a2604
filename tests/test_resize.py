"""Widths refined on the extracted netlist (flow/resize.py; every cell of tests/cases/resize.toml):
- the committed record (docs/cpl_resize.md for cplxor2_1) started from the refined widths of the cell's schematic
  sizing report (`gc-char size`), and the schematic holds its best widths;
- its figures for the best trial are the ones the twin bench measures on the committed cell's extraction (the twin
  report build/reports/twin/<cell>.json, `make twins`), to the printed digit;
- both comparisons fail one grid step / one printed digit off, either way.
"""
import json
import re
import sys
import tomllib

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "flow"))
import resize  # noqa: E402

with open(resize.CONF, "rb") as f:
    CELLS = sorted((tomllib.load(f).get("resize") or {}))


def widths_line(text, head):
    m = re.search(rf"^{re.escape(head)} (.*)\.$", text, re.M)
    assert m, f"no line '{head} ...'"
    return {k: float(v) for k, v in (x.split() for x in m.group(1).split(", "))}


def doc(cell):
    p = ROOT / resize.load_conf(cell)["doc"]
    assert p.is_file(), f"no {p.relative_to(ROOT)}: run `python3 flow/resize.py search {cell}` and `doc {cell}`"
    return p.read_text()


def best_figures(text):
    """{(target, corner): the best trial's figure} from the record's last table."""
    rows = re.findall(r"^\| (delay|transition|energy) (\S+) \| [\d.]+ \| [\d.]+ \([\d.]+ x\) \| ([\d.]+) \(", text, re.M)
    assert rows, "no figure table in the record"
    return {(t, c): float(v) for t, c, v in rows}


def same_widths(a, b):
    return a.keys() == b.keys() and all(abs(a[d] - b[d]) < 1e-9 for d in a)


def figures_agree(fig, report):
    """Each printed figure (3 decimals) within half a printed digit of the twin report's value."""
    ours = report["ours"]["timing"]
    bad = []
    for (tg, cn), v in fig.items():
        r = ours[cn][resize.FIG[tg]]
        if abs(r - v) > 0.0005 + 1e-9:
            bad.append(f"{tg} {cn}: record {v}, twin report {r:.4f}")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_holds_the_best_extracted_widths(cell):
    text = doc(cell)
    sch = {d: w for d, _, w in resize.devices(cell)}
    best = widths_line(text, "Best widths:")
    assert same_widths(best, sch), f"the schematic {sch} is not the record's best {best}"
    sizing = tomllib.loads((ROOT / "cells" / cell / "sizing.toml").read_text())
    refined = widths_line((ROOT / sizing["report"]).read_text(), "Refined widths:")
    assert same_widths(widths_line(text, "Start widths:"), refined), \
        f"the record did not start from the refined widths of {sizing['report']}"
    # one grid step either way on one device: not the same
    d = next(iter(sch))
    for s in (sizing["grid_um"], -sizing["grid_um"]):
        assert not same_widths(best, dict(sch, **{d: sch[d] + s}))


@pytest.mark.parametrize("cell", CELLS)
def test_best_figures_are_the_twin_reports(cell):
    p = BUILD / "reports" / "twin" / f"{cell}.json"
    assert p.is_file(), f"no {p.relative_to(ROOT)}: run `make twins`"
    report = json.loads(p.read_text())
    fig = best_figures(doc(cell))
    assert len(fig) == len(resize.twin_limits(cell)), "the record's table does not cover every limit"
    bad = figures_agree(fig, report)
    assert not bad, "the record's best trial is not the committed cell: " + "; ".join(bad)
    # one printed digit off, either way: caught
    k = next(iter(fig))
    for s in (0.001, -0.001):
        assert figures_agree({**fig, k: round(fig[k] + s, 3)}, report)


def trial_row(n, cost, delay, energy):
    return {"n": n, "cost": cost, "widths": {"M1": 1.0 + n}, "timing": {"tt": {"worst_delay_ns": delay,
                                                                               "energy_pj": energy}}}


def test_best_trial_both_orders():
    """The best trial is the one of least cost, in either order of the trials; an error trial (cost inf) is never
    the best while another measured; no trial at all is no best (an error, never a default)."""
    a, b = trial_row(1, 1.08, 0.4, 0.6), trial_row(2, 0.97, 0.5, 0.5)
    err = {"n": 3, "cost": float("inf"), "widths": {"M1": 9.0}, "error": "did not extract"}
    for seq in ([a, b, err], [err, b, a]):
        assert resize.best_trial(seq)["n"] == 2
    with pytest.raises(resize.WorstError):
        resize.best_trial([])


def test_largest_ratio_both_orders():
    """The record's column 'largest': the greatest ratio figure / limit over the limits, in either order."""
    r = trial_row(1, 1.0, 0.45, 0.40)
    for lim in ({("delay", "tt"): 0.5, ("energy", "tt"): 0.25}, {("energy", "tt"): 0.25, ("delay", "tt"): 0.5}):
        assert resize.largest_ratio(r, lim) == pytest.approx(1.6)
