"""The cell-level sign-off gates fail closed: each gate given its input removed or garbled stops or fails, naming
what was missing, and a control (the same input whole) passes. Inputs are small layouts, reports, LEFs and netlists
written in tmp_path; Magic runs on a layout of one or two boxes, or on one cell of the build.

Gates: Magic DRC (flow/magic/drc.tcl, read by flow/klayout/drc_run.py), the KLayout decks' report databases, the
rule-table DRC (flow/klayout/rule_table_drc.py), the LEF check (flow/klayout/lef_check.py and signoff.py lefcheck),
the Magic-written LEF's macro check, the views XOR (flow/klayout/xor_views.py and signoff.py views), Netgen's
verdict, the extracted netlist check, ngspice print output, the regeneration compare of the text views
(tests/view_regen.py), the Magic scripts' layout loading (flow/magic/common.tcl), and the largest tap gap of a
routed block (flow/openroad/blockflow.py, taken with flow/worst.py)."""
import json
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb
import klayout.rdb as krdb
import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "flow" / "klayout"))
sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402
import drc_run  # noqa: E402
import lef_check  # noqa: E402
import rule_table_drc  # noqa: E402
import signoff  # noqa: E402
import view_regen  # noqa: E402
import worst  # noqa: E402
import xor_views  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
RULES = ROOT / "tech" / "rules.toml"
MET1, MET1_LABEL = (68, 20), (68, 5)


def gds(path, cells):
    """A GDS of cells {name: [((layer, datatype), (x0, y0, x1, y1) um) or ((layer, datatype), "text", x, y)]}."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, shapes in cells.items():
        c = ly.create_cell(name)
        for s in shapes:
            li = ly.layer(*s[0])
            if isinstance(s[1], str):
                c.shapes(li).insert(kdb.DText(s[1], s[2], s[3]))
            else:
                c.shapes(li).insert(kdb.DBox(*s[1]))
    ly.write(str(path))
    return path


# a met1 box wide and large enough for every met1 rule: the control of the DRC cases
GOOD = {"top": [(MET1, (0, 0, 2, 2))]}


def magic_drc(layout, top, run):
    """drc.tcl itself through drc_run.run_magic (no pre-check of the layout in Python)."""
    os.makedirs(run, exist_ok=True)
    return drc_run.run_magic(str(layout), top, str(run))


# ---------------------------------------------------------------------------------------------------- Magic DRC
def test_magic_drc_control_and_narrow_metal(tmp_path):
    """Control: Magic on a lone 2 x 2 um met1 box finds nothing; a 0.1 um wide strip breaks met1.1 and the report
    reads back with its rule (the parser's non-zero path)."""
    assert magic_drc(str(gds(tmp_path / "good.gds", GOOD)), "top", str(tmp_path / "r1")) == (0, {})
    n, rules = magic_drc(str(gds(tmp_path / "narrow.gds", {"top": [(MET1, (0, 0, 0.1, 2))]})), "top",
                                 str(tmp_path / "r2"))
    assert n > 0 and any("met1.1" in k for k in rules), rules


def test_magic_drc_gds_without_top_cell(tmp_path):
    """drc.tcl itself (not only drc_run's pre-check) stops on a GDS without the top cell; before, Magic's `load`
    made a new empty cell and reported 0 errors."""
    lay = gds(tmp_path / "other.gds", {"other": GOOD["top"]})
    with pytest.raises(drc_run.CannotRun, match="no cell top in"):
        magic_drc(str(lay), "top", str(tmp_path / "run"))
    with pytest.raises(drc_run.CannotRun, match="no cell top"):
        drc_run.check("drc_magic", str(lay), "top", str(tmp_path / "run2"))


def test_magic_drc_empty_top_cell(tmp_path):
    lay = gds(tmp_path / "empty.gds", {"top": [], "other": GOOD["top"]})
    with pytest.raises(drc_run.CannotRun, match="top cell of .* is empty"):
        magic_drc(str(lay), "top", str(tmp_path / "run"))


def test_magic_drc_missing_mag(tmp_path):
    with pytest.raises(drc_run.CannotRun, match="nothere.mag"):
        drc_run.check("drc_magic", str(tmp_path / "nothere.mag"), "nothere", str(tmp_path / "run"))
    with pytest.raises(drc_run.CannotRun, match="input .*nothere.mag not found"):
        magic_drc(str(tmp_path / "nothere.mag"), "nothere", str(tmp_path / "run2"))


MAG_HEAD = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1735689600\n"


def test_magic_drc_subcell_mag_missing(tmp_path):
    """A .mag whose subcell file is gone: Magic loads the subcell as an empty cell with a warning only."""
    (tmp_path / "top.mag").write_text(MAG_HEAD + "use sub x0 ./gone\ntimestamp 1735689600\ntransform 1 0 0 0 1 0\n"
                                      "box 0 0 400 400\n<< end >>\n")
    with pytest.raises(drc_run.CannotRun, match="cell sub of .*top.mag: no .mag file"):
        magic_drc(str(tmp_path / "top.mag"), "top", str(tmp_path / "run"))


@pytest.mark.parametrize("text", ["garbage\n", "", MAG_HEAD + "<< metal1 >>\nrect 0 0 400 400\n"],
                         ids=["garbled", "empty", "cut_short"])
def test_magic_drc_garbled_mag(tmp_path, text):
    (tmp_path / "top.mag").write_text(text)
    with pytest.raises(drc_run.CannotRun, match="top.mag is not a whole .mag file"):
        magic_drc(str(tmp_path / "top.mag"), "top", str(tmp_path / "run"))


def test_magic_drc_mag_control(tmp_path):
    (tmp_path / "top.mag").write_text(MAG_HEAD + "<< metal1 >>\nrect 0 0 400 400\n<< end >>\n")
    assert magic_drc(str(tmp_path / "top.mag"), "top", str(tmp_path / "run")) == (0, {})


GOOD_REPORT = "total 6\n4\tMetal1 spacing < 0.14um (met1.2)\n2\tpoly spacing < 0.21um (poly.2)\ncount 3\nend\n"


@pytest.mark.parametrize("text,named", [
    (GOOD_REPORT.replace("count 3\n", "count 3\nwarning: something\n"), "cannot parse 'warning: something'"),
    (GOOD_REPORT.replace("4\tMetal1", "four\tMetal1"), "cannot parse 'four"),
    (GOOD_REPORT.replace("total 6\n", ""), "cannot parse"),  # a rule line before any total line
    ("count 0\nend\n", "no total line"),
    (GOOD_REPORT.replace("count 3\n", ""), "no count line"),
    (GOOD_REPORT.replace("end\n", ""), "no end line"),
    (GOOD_REPORT + "1\tlate\n", "text after the end line"),
    (GOOD_REPORT.replace("2\tpoly", "1\tpoly"), "add up to 5, the total line says 6"),
    (GOOD_REPORT.replace("total 6", "total 6\ntotal 6"), "a second total line"),
    ("total 0\ncount 2\nend\n", "disagree"),
    ("total 3\n3\tx\ncount 0\nend\n", "disagree"),
    ("", "no total line"),
], ids=["unknown_line", "bad_count", "no_total_first", "no_total", "no_count", "no_end", "after_end", "sum",
        "two_totals", "count_not_total", "total_not_count", "empty"])
def test_magic_report_garbled(text, named):
    with pytest.raises(drc_run.CannotRun, match=named):
        drc_run.parse_magic_report(text, "r.txt")


def test_magic_report_control():
    assert drc_run.parse_magic_report(GOOD_REPORT, "r.txt") == (6, {"Metal1 spacing < 0.14um (met1.2)": 4,
                                                                    "poly spacing < 0.21um (poly.2)": 2})
    assert drc_run.parse_magic_report("total 0\ncount 0\nend\n", "r.txt") == (0, {})


# ------------------------------------------------------------------------------------ KLayout deck report databases
def lyrdb(path, top, items):
    """A report database of top cell `top`; items {category path "a" or "a/b": n}."""
    db = krdb.ReportDatabase("fixture")
    db.top_cell_name = top
    cell = db.create_cell(top)
    cats = {}
    for path_, n in items.items():
        parent = None
        for part in path_.split("/"):
            key = (parent.path() if parent else "") + "/" + part
            if key not in cats:
                cats[key] = db.create_category(parent, part) if parent else db.create_category(part)
            parent = cats[key]
        for _ in range(n):
            db.create_item(cell.rdb_id(), parent.rdb_id())
    db.save(str(path))
    return str(path)


def test_lyrdb_control_and_sub_categories(tmp_path):
    counts, ncat = drc_run.lyrdb_counts(lyrdb(tmp_path / "a.lyrdb", "top", {"m1.1": 2, "lu/LU.2": 3, "poly.2": 0}), "top")
    assert counts == {"m1.1": 2, "lu.LU.2": 3} and ncat == 4


def test_lyrdb_garbled(tmp_path):
    (tmp_path / "g.lyrdb").write_text("<?xml version='1.0'?><report-database><categories><category>")
    with pytest.raises(drc_run.CannotRun, match="cannot read the report database"):
        drc_run.lyrdb_counts(str(tmp_path / "g.lyrdb"), "top")
    with pytest.raises(drc_run.CannotRun, match="cannot read the report database"):
        drc_run.lyrdb_counts(str(tmp_path / "missing.lyrdb"), "top")


def test_lyrdb_of_another_top_cell(tmp_path):
    with pytest.raises(drc_run.CannotRun, match="report of top cell 'other', not 'top'"):
        drc_run.lyrdb_counts(lyrdb(tmp_path / "a.lyrdb", "other", {"m1.1": 1}), "top")


@pytest.mark.parametrize("step", ["drc_mr", "drc_lydrc", "drc_table"])
def test_klayout_checkers_without_top_cell_or_shapes(tmp_path, step):
    """The KLayout checkers stop before running on a GDS without the top cell or with an empty one."""
    with pytest.raises(drc_run.CannotRun, match="no cell top"):
        drc_run.check(step, str(gds(tmp_path / "o.gds", {"other": GOOD["top"]})), "top", str(tmp_path / "r1"), str(RULES))
    with pytest.raises(drc_run.CannotRun, match="top cell top is empty"):
        drc_run.check(step, str(gds(tmp_path / "e.gds", {"top": []})), "top", str(tmp_path / "r2"), str(RULES))
    (tmp_path / "g.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(drc_run.CannotRun, match="cannot read the layout"):
        drc_run.check(step, str(tmp_path / "g.gds"), "top", str(tmp_path / "r3"), str(RULES))


# ------------------------------------------------------------------------------------------------ rule-table DRC
def test_rule_table_control(tmp_path):
    res = rule_table_drc.run(str(RULES), str(gds(tmp_path / "g.gds", GOOD)), "top")
    assert res and all(v["count"] == 0 for k, v in res.items() if k.startswith("met1")), res


def _table(tmp_path, edit):
    import tomllib
    text = RULES.read_text()
    t = tomllib.loads(text)
    edit(t)
    lines = []

    def emit(prefix, d):
        flat = {k: v for k, v in d.items() if not isinstance(v, dict)}
        if prefix:
            lines.append(f"[{prefix}]")
        for k, v in flat.items():
            lines.append(f"{k} = {json.dumps(v)}")
        for k, v in d.items():
            if isinstance(v, dict):
                emit(f"{prefix}.{k}" if prefix else k, v)
    emit("", t)
    p = tmp_path / "rules.toml"
    p.write_text("\n".join(lines) + "\n")
    return str(p)


@pytest.mark.parametrize("edit,named", [
    (lambda t: t.pop("layers"), "no \\[layers\\] table"),
    (lambda t: t.pop("rules"), "no \\[rules\\] table"),
    (lambda t: t["rules"]["met1_space"].pop("value"), "rules.met1_space: no 'value'"),
    (lambda t: t["rules"]["met1_space"].pop("kind"), "rules.met1_space: no 'kind'"),
    (lambda t: t["rules"]["met1_space"].update(kind="nosuchcheck"), "no check for kind 'nosuchcheck'"),
    (lambda t: t["rules"]["met1_space"].update(kind="layer"), "no check for kind 'layer'"),
    (lambda t: t["rules"]["met1_space"].update(a="nolayer"), "unknown layer nolayer"),
], ids=["no_layers", "no_rules", "no_value", "no_kind", "unknown_kind", "helper_kind", "unknown_layer"])
def test_rule_table_garbled_table(tmp_path, edit, named):
    with pytest.raises(rule_table_drc.TableError, match=named):
        rule_table_drc.run(_table(tmp_path, edit), str(gds(tmp_path / "g.gds", GOOD)), "top")


def test_rule_table_garbled_inputs(tmp_path):
    (tmp_path / "bad.toml").write_text("[layers\n")
    with pytest.raises(rule_table_drc.TableError, match="cannot read the rule table"):
        rule_table_drc.run(str(tmp_path / "bad.toml"), str(gds(tmp_path / "g.gds", GOOD)), "top")
    with pytest.raises(rule_table_drc.TableError, match="cannot read the rule table"):
        rule_table_drc.run(str(tmp_path / "none.toml"), str(tmp_path / "g.gds"), "top")
    with pytest.raises(rule_table_drc.TableError, match="cannot read the layout"):
        rule_table_drc.run(str(RULES), str(tmp_path / "none.gds"), "top")
    with pytest.raises(rule_table_drc.TableError, match="no cell top"):
        rule_table_drc.run(str(RULES), str(gds(tmp_path / "o.gds", {"other": GOOD["top"]})), "top")
    with pytest.raises(rule_table_drc.TableError, match="top cell top is empty"):
        rule_table_drc.run(str(RULES), str(gds(tmp_path / "e.gds", {"top": [], "x": GOOD["top"]})), "top")
    # shapes, but on no layer of the table (a GDS written with other layer numbers)
    with pytest.raises(rule_table_drc.TableError, match="none of the table's layers"):
        rule_table_drc.run(str(RULES), str(gds(tmp_path / "l.gds", {"top": [((1, 0), (0, 0, 2, 2))]})), "top")


def test_rule_table_cli_exit_2(tmp_path):
    p = subprocess.run([PY, str(ROOT / "flow" / "klayout" / "rule_table_drc.py"), "--tech", str(RULES), "--gds",
                        str(gds(tmp_path / "o.gds", {"other": GOOD["top"]})), "--top", "top"],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "no cell top" in p.stderr, p.stdout + p.stderr


# ------------------------------------------------------------------------------------------------ LEF check
LEF_PIN = """  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.500 0.500 1.500 1.500 ;
    END
  END A
"""


def lef_text(body):
    return f"VERSION 5.7 ;\nMACRO top\n  CLASS CORE ;\n  SIZE 2.000 BY 2.000 ;\n{body}END top\n\nEND LIBRARY\n"


def lef_case(tmp_path, body):
    lay = gds(tmp_path / "top.gds", {"top": [(MET1, (0, 0, 2, 2)), (MET1_LABEL, "A", 1.0, 1.0)]})
    (tmp_path / "top.lef").write_text(lef_text(body))
    return str(tmp_path / "top.lef"), str(lay)


def test_lef_check_control(tmp_path):
    r = lef_check.check(*lef_case(tmp_path, LEF_PIN), "top", str(RULES), ["A"])
    assert r["pass"] and r["rects"] == 1, r


def test_lef_check_macro_without_pin(tmp_path):
    with pytest.raises(SystemExit, match="MACRO top has no PIN"):
        lef_check.check(*lef_case(tmp_path, "  OBS\n    LAYER met1 ;\n      RECT 0 0 2 2 ;\n  END\n"), "top", str(RULES))


def test_lef_check_missing_macro_and_cell(tmp_path):
    lef, lay = lef_case(tmp_path, LEF_PIN)
    with pytest.raises(SystemExit, match="no MACRO other"):
        lef_check.parse_lef(pathlib.Path(lef).read_text(), "other")
    with pytest.raises(SystemExit, match="no cell other"):
        lef_check.check(lef, lay, "other", str(RULES))


@pytest.mark.parametrize("rect", ["RECT 0.500 0.500 1.500 ;", "RECT 0.5 0.5 x 1.5 ;"], ids=["short", "not_number"])
def test_lef_check_garbled_rect(tmp_path, rect):
    with pytest.raises(SystemExit, match="PIN A: cannot read RECT"):
        lef_check.check(*lef_case(tmp_path, LEF_PIN.replace("RECT 0.500 0.500 1.500 1.500 ;", rect)), "top",
                        str(RULES))


def test_lef_check_requires_the_cells_pins(tmp_path):
    """The LEF holds pin A, on its metal; the cell also has Y: a problem naming Y."""
    r = lef_check.check(*lef_case(tmp_path, LEF_PIN), "top", str(RULES), ["A", "Y"])
    assert not r["pass"] and any("pin Y of the cell is not in the LEF" in p for p in r["problems"]), r


def test_lefcheck_step_requires_every_pin(tmp_path, monkeypatch):
    """signoff.py lefcheck on inv_1 with PIN A cut out of its LEF: every pin left is on its metal, the step fails
    naming A (the intent's pins, cells/inv_1/cell.toml)."""
    good = BUILD / "lef" / "guardcell__inv_1.lef"
    assert good.exists(), "run `make lef`"
    text = good.read_text()
    i = text.index("  PIN A\n")
    j = text.index("  END A\n", i) + len("  END A\n")
    (tmp_path / "cut.lef").write_text(text[:i] + text[j:])
    monkeypatch.setattr(signoff, "REPORTS", tmp_path / "reports")
    assert signoff.step_lefcheck("inv_1", lef=str(tmp_path / "cut.lef"), tag="failclosed_no_pin_A") == 1
    r = json.loads((tmp_path / "reports" / "lefcheck" / "failclosed_no_pin_A.json").read_text())
    assert not r["pass"] and "pin A of the cell is not in the LEF" in r["detail"], r["detail"]
    # control: the whole LEF through the same call passes
    assert signoff.step_lefcheck("inv_1", lef=str(good), tag="failclosed_whole") == 0


@pytest.mark.parametrize("text,named", [
    ("{}", "expected pass, rects and problems"),
    ('{"pass": true, "rects": 0, "problems": []}', "pass with 0 pin rects"),
    ('{"pass": true, "rects": 3, "problems": ["x"]}', "pass with 3 pin rects and problems"),
    ("{garbled", "unreadable"),
], ids=["no_keys", "no_rects", "pass_with_problems", "garbled"])
def test_lefcheck_result_garbled(tmp_path, text, named):
    (tmp_path / "r.json").write_text(text)
    with pytest.raises(signoff.StepError, match=named):
        signoff.lef_check_result(tmp_path / "r.json")


# ------------------------------------------------------------------------------------------------ LEF macro check
INV = {"name": "guardcell__inv_1", "kind": "logic", "inputs": ["A"], "outputs": ["Y"],
       "power_pins": ["VPWR", "VGND", "VPB", "VNB"]}


def inv_macro():
    lef = ROOT / "lib" / "guardcell.lef"
    text = lef.read_text()
    i = text.index("MACRO guardcell__inv_1\n")
    return text[i:text.index("END guardcell__inv_1\n", i) + len("END guardcell__inv_1\n")]


def test_lef_macro_control():
    assert signoff.check_lef_macro(inv_macro(), INV) == []


def test_lef_macro_garbled():
    m = inv_macro()
    assert signoff.check_lef_macro(m.replace("guardcell__inv_1", "guardcell__other"), INV) == \
        ["no MACRO guardcell__inv_1"]
    assert signoff.check_lef_macro("", INV) == ["no MACRO guardcell__inv_1"]
    extra = m.replace("  PIN A\n", "  PIN Z\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END Z\n  PIN A\n")
    assert any("pin Z is not a pin of the cell" in p for p in signoff.check_lef_macro(extra, INV))
    i = m.index("  PIN Y\n")
    cut = m[:i] + m[m.index("  END Y\n", i) + len("  END Y\n"):]
    assert "pin Y missing" in signoff.check_lef_macro(cut, INV)


# ------------------------------------------------------------------------------------------------ views XOR
def layouts(a_cells, b_cells, tmp_path):
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(str(gds(tmp_path / "a.gds", a_cells)))
    lb.read(str(gds(tmp_path / "b.gds", b_cells)))
    return la, la.cell("top"), lb, lb.cell("top")


def test_xor_views_control(tmp_path):
    r = xor_views.compare(*layouts(GOOD, GOOD, tmp_path))
    assert r["pass"] and r["shapes"] == [1, 1], r
    r = xor_views.compare(*layouts(GOOD, {"top": [(MET1, (0, 0, 2, 3))]}, tmp_path))
    assert not r["pass"] and r["xor_shapes"] == 1, r


@pytest.mark.parametrize("a,b,named", [
    ({"top": []}, {"top": []}, "neither layout has a layer"),
    ({"top": [], "x": GOOD["top"]}, {"top": [], "x": GOOD["top"]}, "no shape or label in the first and the second"),
    ({"top": []}, {"top": [], "x": GOOD["top"]}, "no shape or label in the first and the second"),
    ({"top": [], "x": GOOD["top"]}, GOOD, "no shape or label in the first layout"),
], ids=["two_empty", "empty_tops_with_layers", "empty_tops_one_layer", "one_empty"])
def test_xor_views_nothing_compared(tmp_path, a, b, named):
    r = xor_views.compare(*layouts(a, b, tmp_path))
    assert not r["pass"] and named in r["detail"], r


def test_xor_views_cli_garbled(tmp_path):
    gds(tmp_path / "a.gds", GOOD)
    (tmp_path / "b.gds").write_bytes(b"not a gds")
    for b, named in (("b.gds", "cannot read"), ("none.gds", "cannot read"), ("a.gds", None)):
        out = tmp_path / f"x_{b}.json"
        p = subprocess.run([PY, str(ROOT / "flow" / "klayout" / "xor_views.py"), str(tmp_path / "a.gds"),
                            str(tmp_path / b), "other" if named is None else "top", str(out)],
                           capture_output=True, text=True)
        assert p.returncode != 0 and not out.exists(), p.stdout + p.stderr
        assert (named or "no cell other") in p.stderr


@pytest.mark.parametrize("res,named", [
    ({}, "no pass, xor_shapes, layers, shapes, detail"),
    ({"pass": True, "xor_shapes": 0, "layers": 3, "shapes": [0, 0], "detail": ""}, "pass, but"),
    ({"pass": True, "xor_shapes": 0, "layers": 0, "shapes": [1, 1], "detail": ""}, "pass, but"),
    ({"pass": True, "xor_shapes": 2, "layers": 3, "shapes": [1, 1], "detail": ""}, "pass, but"),
], ids=["no_keys", "no_shapes", "no_layers", "pass_with_xor"])
def test_views_xor_result_garbled(tmp_path, res, named):
    (tmp_path / "x.json").write_text(json.dumps(res))
    with pytest.raises(signoff.StepError, match=named):
        signoff.views_xor_result(tmp_path / "x.json")
    (tmp_path / "g.json").write_text("{")
    with pytest.raises(signoff.StepError, match="unreadable"):
        signoff.views_xor_result(tmp_path / "g.json")


def test_views_empty_gds_stops(tmp_path):
    """signoff.py views of inv_1 against a GDS whose top cell is empty: Magic's GDS write stops (common.tcl
    gc_load), the step cannot run."""
    mag = BUILD / "cells" / "inv_1" / "guardcell__inv_1.mag"
    assert mag.exists(), "run `make cells`"
    lay = gds(tmp_path / "e.gds", {"guardcell__inv_1": [], "x": GOOD["top"]})
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(signoff.StepError, match="top cell of .*e.gds is empty"):
        signoff.views_pair(run, mag, lay, "guardcell__inv_1")


def test_magic_load_subcell_missing(tmp_path):
    """The other Magic scripts load through common.tcl gc_load: a .mag whose subcell file is gone stops them."""
    (tmp_path / "top.mag").write_text(MAG_HEAD + "use sub x0 ./gone\ntimestamp 1735689600\ntransform 1 0 0 0 1 0\n"
                                      "box 0 0 400 400\n<< end >>\n")
    run = tmp_path / "run"
    run.mkdir()
    code, text = signoff.magic(run, "gds_write.tcl", {"GC_SRC": tmp_path / "top.mag", "GC_TOP": "top",
                                                      "GC_OUT": run / "o.gds"}, "log")
    assert code == 1 and "gds_write.tcl: cell sub of" in text and "no .mag file" in text, text[-500:]
    assert not (run / "o.gds").exists()
    # the extraction behind the LVS, ext and views steps stops the same way
    with pytest.raises(signoff.StepError, match="exit 1"):
        signoff.extract(run, tmp_path / "top.mag", "top", "lvs", run / "top.spice", "ext.log")
    assert "ext.tcl: cell sub of" in (run / "ext.log").read_text()


def test_magic_run_with_a_tcl_error_fails(tmp_path, monkeypatch):
    """Magic exits 0 after a Tcl error in its script: signoff.magic, the one runner of every Magic step (extraction,
    LEF, views), takes "Error parsing" in its log as a failed run, so the extraction stops (StepError) although a
    netlist was written; the same run without that line passes (control). A stand-in `magic` on PATH plays the run."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    out = run / "top.spice"
    for said, ok in (('Error parsing "set x $src": no such variable', False), ("ext.tcl: extracted top", True)):
        (bin_dir / "magic").write_text(f"#!/bin/sh\nprintf '.subckt top A\\n.ends\\n' > \"$GC_OUT\"\n"
                                       f"echo '{said}'\nexit 0\n")
        (bin_dir / "magic").chmod(0o755)
        code, _ = signoff.magic(run, "ext.tcl", {"GC_OUT": out}, "probe.log")
        assert code == (0 if ok else 1), said
        if ok:
            assert signoff.extract(run, tmp_path / "top.mag", "top", "lvs", out, "ext.log") == out
        else:
            with pytest.raises(signoff.StepError, match="Magic extraction"):
                signoff.extract(run, tmp_path / "top.mag", "top", "lvs", out, "ext.log")
        assert out.is_file(), "the stand-in wrote its netlist: only the log decides"


# ------------------------------------------------------------------------------------------------ Netgen verdict
MATCH = "Circuit 1 contains 2 devices, Circuit 2 contains 2 devices.\nFinal result: Circuits match uniquely.\n"


@pytest.mark.parametrize("text,named", [
    ("Circuit 1 contains 2 devices, Circuit 2 contains 2 devices.\n", "no Final result"),
    ("", "no Final result"),
    ("Final result\n", ""),  # a Final result line without its verdict
    ("Final result: Netlists do not match.\n", "Netlists do not match."),
    (MATCH + "Property errors were found.\n", "property errors"),
    (MATCH + "Final result: Netlists do not match.\n", "Netlists do not match."),
], ids=["no_final", "empty", "final_without_verdict", "mismatch", "property_errors", "second_final_mismatch"])
def test_judge_netgen_fails(text, named):
    ok, fig, detail = signoff.judge_netgen(text)
    assert ok is False and named in fig + detail, (fig, detail)


def test_judge_netgen_control():
    assert signoff.judge_netgen(MATCH)[0] is True


def test_judge_netgen_real_output_cut_before_final():
    """Netgen's report of a matching cell (tests/cases/netgen_match.out) passes whole; cut before its Final result
    (Netgen stopped early) it fails, although it says 'match uniquely' earlier."""
    text = (ROOT / "tests" / "cases" / "netgen_match.out").read_text()
    assert signoff.judge_netgen(text)[0] is True
    cut = text[:text.index("Final result")]
    assert "match uniquely" in cut
    ok, fig, detail = signoff.judge_netgen(cut)
    assert ok is False and "no Final result" in fig


# ------------------------------------------------------------------------------------------------ extracted netlist
EXT = """* NGSPICE file created from guardcell__inv_1.ext - technology: sky130A

.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
C0 A VNB 0.19066f
C1 A VPB 0.0727f
.ends
"""


def test_ext_netlist_control():
    assert signoff.check_ext_netlist(EXT, INV) == []


@pytest.mark.parametrize("text,named", [
    ("", "no .subckt guardcell__inv_1"),
    (EXT.replace(".ends\n", ""), "no .ends"),
    ("\n".join(l for l in EXT.splitlines() if not l.startswith("X")) + "\n", "no device"),
    ("\n".join(l for l in EXT.splitlines() if not l.startswith("C")) + "\n", "no parasitic capacitor"),
    (EXT.replace(" w=1.5", ""), "device without w/l"),
    (EXT.replace(" VPWR Y\n", " VPWR\n"), "port Y missing"),
], ids=["empty", "no_ends", "no_devices", "no_caps", "no_w", "no_port"])
def test_ext_netlist_garbled(text, named):
    assert any(named in p for p in signoff.check_ext_netlist(text, INV)), signoff.check_ext_netlist(text, INV)


# ------------------------------------------------------------------------------------------------ ngspice prints
def test_parse_prints_control(tmp_path):
    (tmp_path / "dc.txt").write_text("v(out_x) = 3.300000e+00\nv(out_y) = 1.219709e-07\n")
    assert signoff.parse_prints(tmp_path / "dc.txt", 2) == [3.3, 1.219709e-07]


@pytest.mark.parametrize("text,named", [
    ("v(out_x) = 3.300000e+00\n", "expected 2 values"),
    ("v(out_x) = 3.300000e+00\nv(out_y) = nan\n", "line 2: not `<name> = <number>`"),
    ("v(out_x) = 3.300000e+00\nv(out_y) = -\n", "line 2"),
    ("v(out_x) = 3.300000e+00\nError: no such vector out_y\n", "line 2"),
    ("v(out_x) = 3.3\nv(out_y) = 0\nv(out_z) = 0\n", "expected 2 values in .*, got 3"),
    ("", "expected 2 values in .*, got 0"),
], ids=["short", "nan", "sign_only", "error_line", "extra", "empty"])
def test_parse_prints_garbled(tmp_path, text, named):
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(signoff.StepError, match=named):
        signoff.parse_prints(tmp_path / "dc.txt", 2)
    with pytest.raises(signoff.StepError, match="no ngspice print output"):
        signoff.parse_prints(tmp_path / "none.txt", 2)


# ------------------------------------------------------------------------------------------------ regeneration compare
VIEWS = {"lef": ("guardcell.lef", "MACRO"), "site": ("guardcell_site.lef", "SITE"), "v": ("guardcell.v", "module"),
         "cdl": ("guardcell.cdl", ".SUBCKT")}


def view_names(kind):
    if kind == "site":
        return ["guardcell_site"]
    return [signoff.load_cell(p.parent.name)["name"] for p in sorted((ROOT / "cells").glob("*/cell.toml"))]


def view_pair(tmp_path, kind):
    name = VIEWS[kind][0]
    src = (ROOT / "lib" / name).read_bytes()
    a, b = tmp_path / "committed" / name, tmp_path / "regen" / name
    for p in (a, b):
        p.parent.mkdir(exist_ok=True)
        p.write_bytes(src)
    return a, b, src


@pytest.mark.parametrize("kind", sorted(VIEWS))
def test_view_regen_control(tmp_path, kind):
    a, b, _ = view_pair(tmp_path, kind)
    assert view_regen.view_problems(a, b, kind, view_names(kind)) == []


def cut_unit(kind, text):
    """The text without its last unit (the last MACRO, module, .SUBCKT; the site LEF's END line)."""
    if kind == "site":
        return text.replace("END guardcell_site\n", "")
    opening = {"lef": "\nMACRO ", "v": "\nmodule ", "cdl": "\n.SUBCKT "}[kind]
    i = text.upper().rindex(opening.upper()) if kind == "cdl" else text.rindex(opening)
    close = {"lef": None, "v": "endmodule\n", "cdl": ".ENDS\n"}[kind]
    if close is None:
        name = text[i + len(opening):].split()[0]
        j = text.index(f"END {name}\n", i) + len(f"END {name}\n")
    else:
        j = text.upper().index(close.upper(), i) + len(close)
    return text[:i + 1] + text[j:]


@pytest.mark.parametrize("kind", sorted(VIEWS))
@pytest.mark.parametrize("damage", ["committed_removed", "regen_removed", "both_removed", "both_empty",
                                    "both_binary", "both_cut", "regen_cut", "regen_tail_garbled"])
def test_view_regen_garbled(tmp_path, kind, damage):
    """Removed, empty, garbled or cut-short inputs fail the compare, naming the file and what is wrong, also when
    both sides are damaged alike (they would compare equal)."""
    a, b, src = view_pair(tmp_path, kind)
    text = src.decode()
    named = {"committed_removed": f"no committed {a}", "regen_removed": f"no regenerated {b}",
             "both_removed": f"no regenerated {b}", "both_empty": f"regenerated {b}: empty",
             "both_binary": "not text", "both_cut": f"regenerated {b}: ",
             "regen_cut": f"regenerated {b}: ", "regen_tail_garbled": f"{a} differs from {b}"}[damage]
    if damage in ("committed_removed", "both_removed"):
        a.unlink()
    if damage in ("regen_removed", "both_removed"):
        b.unlink()
    for p in {"both_empty": (a, b), "both_binary": (a, b), "both_cut": (a, b), "regen_cut": (b,),
              "regen_tail_garbled": (b,)}.get(damage, ()):
        if damage == "both_empty":
            p.write_text("")
        elif damage == "both_binary":
            p.write_bytes(b"\xff\xfe" + src[:50])
        elif damage == "regen_tail_garbled":
            p.write_text(text.rstrip()[:-3] + "\n")
        else:
            p.write_text(cut_unit(kind, text))
    problems = view_regen.view_problems(a, b, kind, view_names(kind))
    assert problems and any(named in p for p in problems), problems


def test_view_regen_needs_names(tmp_path):
    a, b, _ = view_pair(tmp_path, "lef")
    assert view_regen.view_problems(a, b, "lef", []) != []


# ------------------------------------------------------------------------------------------------ largest tap gap
def test_largest_tap_gap_both_orders():
    """Gaps 10 and 5 um, given in both orders (and the centres unsorted): the largest is 10; with min and max
    changed places it would be 5."""
    assert blockflow.largest_tap_gap([0.0, 10.0, 15.0]) == 10.0
    assert blockflow.largest_tap_gap([0.0, 5.0, 15.0]) == 10.0
    assert blockflow.largest_tap_gap([15.0, 0.0, 5.0]) == 10.0
    assert blockflow.largest_tap_gap([7.0]) is None and blockflow.largest_tap_gap([]) is None
    with pytest.raises(worst.WorstError):
        blockflow.largest_tap_gap([0.0, float("nan"), 3.0])


# ------------------------------------------------------------------------------------------------ step summary
def test_gate_summary_fails_closed(tmp_path, monkeypatch, capsys):
    """signoff.py gate: no cell named, a missing report, a garbled report, a report without its verdict fail; two
    passing reports pass (the control)."""
    monkeypatch.setattr(signoff, "REPORTS", tmp_path)
    (tmp_path / "views").mkdir()
    for n, text in (("a", '{"pass": true, "figure": 0}'), ("b", '{"pass": true, "figure": 0}'), ("g", "{garbled"),
                    ("v", '{"figure": 0}'), ("s", '{"pass": "yes", "figure": 0}')):
        (tmp_path / "views" / f"{n}.json").write_text(text)
    assert signoff.gate("views", ["a", "b"]) == 0
    assert signoff.gate("views", []) == 1
    for n, named in (("missing", "NO REPORT"), ("g", "UNREADABLE REPORT"), ("v", "UNREADABLE REPORT"), ("s", "FAIL")):
        capsys.readouterr()
        assert signoff.gate("views", ["a", n]) == 1, n
        assert named in capsys.readouterr().out, n
