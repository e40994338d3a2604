"""The CI budget (flow/ci_budget.py): the projection from planted time records (the costliest cell taken the right
way round, a kind without a built cell priced from its assumption, the corner factor) and garbled records refused.
The projection of a whole run is printed by CI after its last test (the pytest records are written as each pytest
process ends); its figure against the 60 min target is a row of tests/unmet.toml when missed."""
import json
import sys

import pytest

from conftest import BUILD, INTENTS, ROOT, SPEC_PATH

sys.path.insert(0, str(ROOT / "flow"))
import ci_budget  # noqa: E402

LOGIC = sorted(c for c, i in INTENTS.items() if i.get("kind") == "logic")


def _records(tmp_path, costs, pytest_cpu=100.0):
    """A time folder: one characterisation record per cell with the given CPU seconds, and one pytest module."""
    d = tmp_path / "time"
    (d / "make").mkdir(parents=True)
    (d / "pytest").mkdir()
    t = 1000.0
    for c, cpu in costs.items():
        rec = {"target": f"build/char/guardcell__{c}.json", "start": t, "end": t + cpu, "wall": cpu, "cpu": cpu, "rc": 0}
        (d / "make" / f"{c}.json").write_text(json.dumps(rec))
        t += cpu
    shared = {"target": "build/cells/.done", "start": t, "end": t + 10, "wall": 10.0, "cpu": 10.0, "rc": 0}
    (d / "make" / "layout.json").write_text(json.dumps(shared))
    (d / "pytest" / "main-1.json").write_text(json.dumps({"modules": {"tests/test_x.py": {"wall": pytest_cpu,
                                                                                          "cpu": pytest_cpu, "tests": 1}},
                                                          "cells": {LOGIC[0]: pytest_cpu / 2, "": pytest_cpu / 2}}))
    (d / "cores").write_text("2\n")
    return d


def test_costliest_cell_prices_the_sequential_kind_either_way(tmp_path, monkeypatch):
    """A kind with no built cell (here the sequential kind, in a cells folder holding every built cell but the sequential ones) is the
    costliest logic cell's cost times its factor, whichever order."""
    assume = ci_budget._toml(ci_budget.ASSUME)["kind"]["sequential"]["factor_over_costliest_logic_cell"]
    root = tmp_path / "root"
    for c in (c for c, i in INTENTS.items() if i.get("kind") != "sequential"):
        (root / "cells" / c).mkdir(parents=True)
        (root / "cells" / c / "cell.toml").write_text("")
    monkeypatch.setattr(ci_budget, "ROOT", root)
    monkeypatch.setenv("GUARDCELL_SPEC", str(SPEC_PATH))
    for order in (LOGIC, list(reversed(LOGIC))):
        costs = {c: 10.0 * (k + 1) for k, c in enumerate(order)}
        # the planted record books half the test CPU (5 s) to LOGIC[0]: small beside the spread of the cells' costs,
        # so the costliest cell is the last of `order` whatever the corner factor (1 when every spec corner has a
        # Liberty)
        b = ci_budget.project(_records(tmp_path / str(order[0]), costs, pytest_cpu=10.0))
        corner = b["measured"]["spec_corners"] / len(b["measured"]["liberty_corners"])
        tests = {c: 5.0 if c == LOGIC[0] else 0.0 for c in costs}
        top = max(costs, key=lambda c: costs[c] * corner + tests[c])
        assert top == order[-1]
        assert b["kind_cost_s"]["sequential"] == pytest.approx((costs[top] * corner + tests[top]) * assume)
        assert top in b["kind_notes"]["sequential"]


def test_corner_factor_and_missing_cells(tmp_path):
    costs = {c: 30.0 for c in LOGIC}
    b = ci_budget.project(_records(tmp_path, costs))
    m = b["measured"]
    assert m["spec_corners"] >= len(m["liberty_corners"])
    assert b["cells"][LOGIC[0]]["at_all_corners_s"] == pytest.approx(30.0 * m["spec_corners"] / len(m["liberty_corners"]))
    unbuilt = [c for c in ci_budget._toml(ci_budget.MISSION)["cells"] if not (ROOT / "cells" / c).is_dir()]
    assert unbuilt, "every cell of the mission is built: this case needs another unbuilt cell"
    assert set(b["missing_cells"]) == set(unbuilt) and "inv_1" not in b["missing_cells"]
    assert b["projected_cpu_s"] > b["now_at_all_corners_s"]


@pytest.mark.parametrize("damage", ["no_make", "garbled_make", "no_pytest", "garbled_pytest"])
def test_garbled_records_refused(tmp_path, damage):
    d = _records(tmp_path, {c: 1.0 for c in LOGIC})
    if damage == "no_make":
        for p in (d / "make").iterdir():
            p.unlink()
    elif damage == "garbled_make":
        (d / "make" / "x.json").write_text("{")
    elif damage == "no_pytest":
        for p in (d / "pytest").iterdir():
            p.unlink()
    else:
        (d / "pytest" / "main-1.json").write_text('{"modules": {"a": {"cpu": 1.0}}}')  # no "cells"
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.project(d)


def test_wall_uses_the_target_cores_or_the_busy_ones(tmp_path):
    """Wall on 2 cores = CPU / min(2, the run's busy cores): one run that kept more than 2 busy, one that kept fewer."""
    for shrink, more_than_two in ((0.25, True), (1.0, False)):
        d = _records(tmp_path / str(shrink), {c: 30.0 for c in LOGIC})
        recs = [json.loads(p.read_text()) for p in (d / "make").glob("*.json")]
        span = (max(r["end"] for r in recs) - min(r["start"] for r in recs)) * shrink
        (d / "stages.json").write_text(json.dumps([{"stage": 1, "groups": ["first"], "make_s": span, "pytest_s": 0.0}]))
        b = ci_budget.project(d, 2)
        busy = (sum(r["cpu"] for r in recs) + 100.0) / span
        assert (busy > 2) == more_than_two
        assert b["measured"]["busy_cores"] == pytest.approx(busy)
        assert b["projected_wall_s"] == pytest.approx(b["projected_cpu_s"] / min(2.0, busy))


def test_run_span_either_order():
    """The measured run's span: the last end less the first start, whichever order the records come in; no record
    is no span (an error, never a zero)."""
    recs = [{"start": 10.0, "end": 50.0}, {"start": 5.0, "end": 20.0}, {"start": 30.0, "end": 45.0}]
    for seq in (recs, recs[::-1]):
        assert ci_budget.run_span(seq) == 45.0
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.run_span([])
