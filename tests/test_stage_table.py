"""The stage table (tests/stage_table.py) from the build's time records: every stage of the table has records,
sums and order are right whichever record comes first, and a garbled record stops it naming the file."""
import json
import subprocess
import sys

import pytest

from conftest import BUILD, LOGIC, ROOT

sys.path.insert(0, str(ROOT / "tests"))
import stage_table  # noqa: E402


@pytest.mark.parametrize("target, stage", [
    ("build/run/drc_magic/inv_1.done", "cell drc_magic"),
    ("build/run/lvs/nand2_1.done", "cell lvs"),
    ("build/run/extsim/nor2_1.done", "cell extsim"),
    ("build/char/guardcell__cplxor2_1.json", "characterisation cplxor2_1"),
    ("build/blocks/eq16/pnr.done", "block eq16 pnr"),
    ("build/blocks/eq16/drc_mr.done", "block eq16 drc_mr"),
    ("build/blocks/eq16/sta_tt_025C_3v30.done", "block eq16 sta (per corner)"),
    ("build/blocks/eq16/hold_ff_n40C_3v60.done", "block eq16 hold (per corner)"),
    ("build/something/new.done", "build/something/new.done"),
])
def test_stage_names(target, stage):
    assert stage_table.stage_of(target) == stage


def _rec(t, start, wall, cpu):
    return {"target": t, "start": start, "end": start + wall, "wall": wall, "cpu": cpu, "rc": 0}


def test_sums_and_order_either_way():
    recs = [_rec("build/run/lvs/a.done", 10.0, 2.0, 1.5), _rec("build/run/lvs/b.done", 11.0, 3.0, 2.5),
            _rec("build/cells/.done", 5.0, 1.0, 1.0)]
    for rs in (recs, list(reversed(recs))):
        rows, span = stage_table.make_rows(rs)
        assert rows[0][0].startswith("layout") and rows[1] == ("cell lvs", 2, 5.0, 4.0)
        assert span == (5.0, 14.0)
    # the stage's own first start, whichever of its records comes first
    late_first = [_rec("build/run/lvs/a.done", 12.0, 1.0, 1.0), _rec("build/run/lvs/b.done", 9.0, 1.0, 1.0),
                  _rec("build/cells/.done", 10.0, 1.0, 1.0)]
    for rs in (late_first, list(reversed(late_first))):
        rows, span = stage_table.make_rows(rs)
        assert rows[0][0] == "cell lvs" and span == (9.0, 13.0)
    assert stage_table.make_rows([]) == ([], None)


def test_garbled_record_stops(tmp_path, monkeypatch):
    d = tmp_path / "time"
    (d / "make").mkdir(parents=True)
    (d / "make" / "x.json").write_text('{"target": "a", "wall": ')
    monkeypatch.setattr(stage_table, "TIME", d)
    monkeypatch.setattr(stage_table, "ROOT", tmp_path)
    with pytest.raises(stage_table.TableError, match="x.json"):
        stage_table.collect()
    (d / "make" / "x.json").write_text('{"target": "a", "start": 1}')
    with pytest.raises(stage_table.TableError, match="without 'end'"):
        stage_table.collect()


def test_build_wrote_every_stage():
    """The build's records hold every stage of the table (the list `want` below), so the table CI prints is whole."""
    recs = sorted((BUILD / "reports" / "time" / "make").glob("*.json"))
    assert recs, "no records under build/reports/time/make: the build did not run through the Makefile"
    names = {stage_table.stage_of(json.loads(p.read_text())["target"]) for p in recs}
    want = ["layout (gc-cells: cells, arrays)", "cell drc_magic", "cell drc_mr", "cell drc_lydrc", "cell drc_table",
            "cell lvs", "cell ext", "cell extsim", "twins", "chains", "XOR comparison", "datasheets",
            "independent bench"] + [f"characterisation {c}" for c in LOGIC]
    missing = [w for w in want if w not in names]
    assert not missing, f"stages without a record: {missing}"
    assert any(n.startswith("block ") for n in names)


def test_table_prints_and_ci_prints_it():
    r = subprocess.run([sys.executable, str(ROOT / "tests" / "stage_table.py")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "make stage" in r.stdout and "characterisation: cell" in r.stdout
    assert "tests/stage_table.py" in (ROOT / ".ci" / "run").read_text()
