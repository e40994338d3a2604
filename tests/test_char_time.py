"""Characterisation time per logic cell (build/reports/char/<cell>.json, written by `gc-char cell --report`):
the report carries the total and ngspice's own solve time (wall time inside tran/op), and the total is within
the target ratio of the solve time, or the cell has a row in tests/unmet.toml (id char_time_<cell>). The limit is
a ratio of two times of the same run, not a number of seconds."""

import pytest

from conftest import LOGIC, report, unmet_rows


def unmet_ids():
    return set(unmet_rows())


@pytest.mark.parametrize("cell", LOGIC)
def test_char_time_reported_and_within_target(cell):
    r = report("char", cell)
    assert r["pass"], r["detail"]
    t = r["times"]
    assert t["solve_s"] > 0 and t["total_s"] >= t["solve_s"], t
    assert r["figure"] == f"{t['total_s']:.1f}/{t['solve_s']:.1f} s", r
    assert t["models"] == "trimmed", t
    if t["total_s"] > t["target_total_over_solve"] * t["solve_s"]:
        assert f"char_time_{cell}" in unmet_ids(), \
            f"{cell}: total {t['total_s']:.1f} s > {t['target_total_over_solve']} x solve {t['solve_s']:.1f} s and no " \
            f"tests/unmet.toml row char_time_{cell}"
