"""The sign-off table (tests/signoff_table.py) marks a failing entry as listed only when tests/unmet.toml holds its
miss: planted drc_table reports around a wide cell whose latch-up miss is listed (as tests/test_layout.py judges
them), and one planted table printed from a made-up build."""
import json

import signoff_table
import test_layout

LU = "latchup_ntap (LU.3 (magic: P-diff distance to N-tap))"
CELLS = ["inv_1", "wide_1"]
ROW = {"layout.wide_1.latchup"}


def rep(cell, stagger, taps=None, array=None):
    det = {}
    for lay, rules in (("taps", taps or {}), ("array", array or {}), ("stagger", stagger)):
        det[lay] = {"errors": sum(rules.values()), "rules": dict(rules)}
    n = sum(d["errors"] for d in det.values())
    return {"cell": cell, "step": "drc_table", "detail": det, "figure": n, "pass": n == 0}


def listed(r, unmet=ROW):
    return signoff_table.listed(r, "drc_table", r["cell"], unmet, cells=CELLS)


def test_latchup_rules_are_test_layouts():
    assert signoff_table.LATCHUP_RULES == test_layout.LATCHUP_RULES


def test_all_latchup_entry_is_listed():
    assert listed(rep("inv_1", {LU: 5}))
    assert listed(rep("wide_1", {LU: 230}, taps={LU: 2}, array={"latchup_ptap (LU.2)": 39}))


def test_latchup_and_another_rule_is_unlisted():
    assert not listed(rep("inv_1", {LU: 5, "m1.2 (spacing)": 1}))
    assert not listed(rep("inv_1", {"m1.2 (spacing)": 1}))
    assert not listed(rep("wide_1", {LU: 5}, array={"li.3 (spacing)": 1}))


def test_latchup_off_the_listed_arrangements_is_unlisted():
    # a cell that is not the wide one has latch-up errors of its own taps or array: not what the row lists
    assert not listed(rep("inv_1", {LU: 5}, taps={LU: 1}))
    assert not listed(rep("inv_1", {}, array={LU: 1}))


def test_without_the_row_nothing_is_listed():
    assert not listed(rep("inv_1", {LU: 5}), unmet=set())
    assert not listed(rep("inv_1", {LU: 5}), unmet={"layout.inv_1.latchup_other"})


def test_garbled_report_is_unlisted():
    bad = rep("inv_1", {LU: 5})
    bad["detail"]["stagger"]["errors"] = 6          # counts that do not add up
    assert not listed(bad)
    gone = rep("inv_1", {LU: 5})
    del gone["detail"]["taps"]                      # an arrangement not checked
    assert not listed(gone)
    assert not listed({"cell": "inv_1", "pass": False, "figure": "unreadable"})
    assert not listed(rep("inv_1", {}))             # nothing failed: nothing to list


def test_table_prints_listed_and_unlisted(tmp_path, monkeypatch, capsys):
    d = tmp_path / "build" / "reports" / "drc_table"
    d.mkdir(parents=True)
    (d / "inv_1.json").write_text(json.dumps(rep("inv_1", {LU: 5})))
    (d / "wide_1.json").write_text(json.dumps(rep("wide_1", {LU: 5, "m1.2 (spacing)": 1})))
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "unmet.toml").write_text(
        '[[unmet]]\nid = "layout.wide_1.latchup"\nkind = "figure"\nwhat = "x"\nfigure = 1\ntarget = "x"\n'
        'gate = "x"\nsince = "2026-12-18"\n')
    monkeypatch.setattr(signoff_table, "ROOT", tmp_path)
    monkeypatch.setattr(signoff_table, "CELLS", CELLS)
    assert signoff_table.main() == 0
    out = capsys.readouterr().out
    line = next(ln for ln in out.splitlines() if ln.startswith("drc_table"))
    assert line.split()[1:] == ["unmet", "5", "FAIL", "6"], line
    assert "2 failing entries, 1 of them with their row in tests/unmet.toml" in out


def test_no_gate_report_is_said(tmp_path, monkeypatch, capsys):
    """A build folder holding only time records (no gate report) is said, never printed as an empty table."""
    d = tmp_path / "build" / "reports" / "time"
    d.mkdir(parents=True)
    (d / "stages.json").write_text("[]")
    monkeypatch.setattr(signoff_table, "ROOT", tmp_path)
    assert signoff_table.main() == 1
    assert "no gate report" in capsys.readouterr().out
