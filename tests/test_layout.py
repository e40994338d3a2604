"""Layout sign-off: the four DRC checkers report zero on every cell's test arrangements
(build/reports/drc_*/<cell>.json, written by `make drc`); the row template agrees with the spec;
the generator is byte-reproducible and stops on a bad rule table; docs/row.md lists every rule
with the checkers that cover it."""
import math
import os
import re
import subprocess

import pytest

from conftest import BUILD, CELLS, INTENTS, LOGIC, ROOT, load_rules, load_spec, report

DRC_STEPS = ["drc_magic", "drc_mr", "drc_lydrc", "drc_table"]
GC_CELLS = ROOT / "target" / "release" / "gc-cells"
RULES = load_rules()
SPEC = load_spec()


@pytest.mark.parametrize("step", DRC_STEPS)
@pytest.mark.parametrize("cell", CELLS)
def test_drc_zero(step, cell):
    r = report(step, cell)
    assert r["cell"] == cell and r["step"] == step
    problems = drc_problems(step, cell, r, listed_latchup(step, cell))
    assert not problems, "\n".join(problems)


def drc_problems(step, cell, r, listed):
    """What fails in one DRC report: every arrangement checked and zero errors, except that an arrangement holding a
    listed wide cell (tests/unmet.toml) may count latch-up errors and nothing else."""
    out = []
    for lay in ("taps", "array", "stagger"):
        if lay not in r["detail"]:
            out.append(f"{step} {cell}: {lay} arrangement not checked")
            continue
        d = r["detail"][lay]
        if sum(d["rules"].values()) != d["errors"]:
            out.append(f"{step} {cell} {lay}: rule counts do not add up to {d['errors']}: {d['rules']}")
        other = {k: v for k, v in d["rules"].items() if not (listed.get(lay) and k.startswith(LATCHUP_RULES))}
        if other:
            out.append(f"{step} {cell} {lay}: {sum(other.values())} errors: {other}")
    if not any(listed.values()) and not (r["figure"] == 0 and r["pass"] is True):
        out.append(f"{step} {cell}: figure {r['figure']}, pass {r['pass']}")
    return out


def test_drc_judge_planted():
    """The judge on planted reports: a latch-up error passes only where listed; any other rule beside it fails."""
    lu = "latchup_ntap (LU.3)"
    def rep(stagger_rules):
        det = {lay: {"errors": 0, "rules": {}} for lay in ("taps", "array")}
        det["stagger"] = {"errors": sum(stagger_rules.values()), "rules": stagger_rules}
        n = sum(stagger_rules.values())
        return {"detail": det, "figure": n, "pass": n == 0}
    listed = {"taps": False, "array": False, "stagger": True}
    assert drc_problems("drc_table", "x", rep({lu: 3}), listed) == []
    assert drc_problems("drc_table", "x", rep({lu: 3}), {}) != []
    assert drc_problems("drc_table", "x", rep({lu: 3, "m1.2 (spacing)": 1}), listed) != []
    assert drc_problems("drc_table", "x", rep({"m1.2 (spacing)": 1}), listed) != []
    bad = rep({lu: 3}); bad["detail"]["stagger"]["errors"] = 4
    assert drc_problems("drc_table", "x", bad, listed) != []
    assert drc_problems("drc_table", "x", rep({}), {}) == []


# The latch-up distance rules of the rule-table check; a miss of them around a cell wider than the gap the tap policy
# leaves between tap cells is listed in tests/unmet.toml as `layout.<cell>.latchup` (<cell> a sequential cell folder)
LATCHUP_RULES = ("latchup_ptap", "latchup_ntap")


def wide_cells_listed():
    """The drawn cells whose latch-up miss tests/unmet.toml lists, each wider than the tap gap."""
    from conftest import unmet_rows
    gap = round(RULES["tap"]["max_pitch_um"] / RULES["row"]["site"]["width"]) - RULES["tap"]["width_sites"]
    out = []
    for c in CELLS:
        if f"layout.{c}.latchup" in unmet_rows():
            assert INTENTS[c]["width_sites"] > gap, \
                f"tests/unmet.toml: layout.{c}.latchup, but {c} ({INTENTS[c]['width_sites']} sites) fits the tap gap ({gap})"
            out.append(c)
    return out


def listed_latchup(step, cell):
    """{arrangement: listed?}: the table check's arrangements that hold a listed wide cell (its own taps and array;
    every cell's stagger holds every drawn cell of the library)."""
    if step != "drc_table":
        return {}
    wide = wide_cells_listed()
    return {"taps": cell in wide, "array": cell in wide, "stagger": bool(wide)}


def test_latchup_listing_not_stale():
    """A listed latch-up miss must still be measured: the row goes once no table report counts a latch-up error."""
    wide = wide_cells_listed()
    if not wide:
        return
    n = 0
    for c in CELLS:
        for d in report("drc_table", c)["detail"].values():
            if isinstance(d, dict) and "rules" in d:
                n += sum(v for k, v in d["rules"].items() if k.startswith(LATCHUP_RULES))
    assert n > 0, f"tests/unmet.toml lists latch-up misses of {wide}, but no drc_table report counts one: remove the rows"


@pytest.mark.parametrize("cell", CELLS)
def test_stagger_taps_do_not_line_up(cell):
    """The stagger arrangement puts the tap cells of rows sharing a rail at every site offset from
    each other, with every logic cell of the library beside the taps of the partner rows."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(BUILD / "arrays" / cell / "stagger.gds"))
    top = ly.cell("guardcell__%s_stagger" % cell)
    assert top is not None
    site = round(RULES["row"]["site"]["width"] / ly.dbu)
    h = round(RULES["row"]["site"]["height"] / ly.dbu)
    rows = {}
    for inst in top.each_inst():
        t = inst.trans
        name = ly.cell(inst.cell_index).name
        yflip = (t.is_mirror() and t.angle == 0) or (not t.is_mirror() and t.angle == 180)
        xflip = (t.is_mirror() and t.angle == 90) or (not t.is_mirror() and t.angle == 180)
        nw = ly.layer(*RULES["layers"]["nwell"]["gds"])  # the N-well spans the cell width exactly
        left = t.disp.x - (ly.cell(inst.cell_index).bbox_per_layer(nw).width() if xflip else 0)
        # row index: rows are h tall, -1 (below r0, flipped) .. 2
        rows.setdefault(t.disp.y // h - (1 if yflip else 0), []).append((left, name, xflip))
    assert sorted(rows) == [-1, 0, 1, 2], sorted(rows)
    taps = {k: sorted(x for x, n, _ in v if n.endswith("tap_2")) for k, v in rows.items()}
    for k, v in rows.items():
        xs = sorted(v)
        assert xs[0][1].endswith("tap_2") and xs[-1][1].endswith("tap_2"), f"row {k} does not start and end with a tap"
    p0 = taps[0][1] - taps[0][0]
    for a, b in ((0, -1), (0, 1), (2, 1)):
        offs = {((tb - ta) // site) % (p0 // site) for ta in taps[a] for tb in taps[b] if abs(tb - ta) < p0}
        assert offs == set(range(p0 // site)), f"rows {a}/{b}: tap offsets {sorted(offs)} of {p0 // site}"
    names = {n for v in rows.values() for _, n, _ in v}
    assert {i["name"] for i in INTENTS.values()} <= names


def test_site_equals_spec():
    lib = SPEC["library"]
    site = RULES["row"]["site"]
    assert site["name"] == lib["site"]
    assert math.isclose(site["width"], lib["site_width_um"])
    assert math.isclose(site["height"], lib["row_height_um"])


def test_met1_tracks_equal_spec():
    lib = SPEC["library"]
    t = RULES["row"]["tracks"]["met1"]
    h = RULES["row"]["site"]["height"]
    assert t["direction"] == "horizontal"
    assert math.isclose(t["pitch"], lib["met1_pitch_um"])
    n = math.floor((h - t["offset"]) / t["pitch"] + 1e-9) + 1
    assert n == lib["met1_tracks"], f"{n} met1 tracks in a row, spec {lib['met1_tracks']}"
    # symmetric tracks: a flipped row keeps them on the same grid
    assert math.isclose(t["offset"] + (n - 1) * t["pitch"] + t["offset"], h)
    # rails on the first and last track, pins on the tracks between
    assert RULES["row"]["rails"]["met1_tracks"] == [0, n - 1]
    assert RULES["row"]["pins"]["tracks"] == [1, n - 2]


def test_vertical_tracks_on_site_centres():
    w = RULES["row"]["site"]["width"]
    for layer in ("li1", "met2"):
        t = RULES["row"]["tracks"][layer]
        assert t["direction"] == "vertical"
        assert math.isclose(t["pitch"], w) and math.isclose(t["offset"], w / 2)


def test_rails_and_gate_length_against_spec():
    rails = RULES["row"]["rails"]
    assert rails["vgnd_y"] == 0.0
    assert math.isclose(rails["vpwr_y"], SPEC["library"]["row_height_um"])
    assert math.isclose(RULES["rules"]["gate_length_hv"]["value"], SPEC["library"]["min_gate_length_um"])


def test_tap_policy_from_latchup():
    tap = RULES["tap"]
    lu = RULES["rules"]["latchup_ptap"]["value"]
    assert tap["lu_distance_um"] == lu
    limit = 2 * math.sqrt(lu ** 2 - tap["lu_dy_um"] ** 2)
    assert tap["max_pitch_um"] <= limit
    sites = tap["max_pitch_um"] / RULES["row"]["site"]["width"]
    assert abs(sites - round(sites)) < 1e-9
    # the largest whole number of sites under the limit
    assert round(sites) == math.floor(limit / RULES["row"]["site"]["width"])
    assert tap["row_ends"] is True


def test_every_rule_has_a_checker_and_the_table_check():
    for rid, r in RULES["rules"].items():
        assert "table" in r["checked_by"], f"{rid}: not in the rule-table check"


def test_row_doc_lists_every_rule_with_its_checkers():
    doc = (ROOT / "docs" / "row.md").read_text()
    rows = {}
    for line in doc.splitlines():
        m = re.match(r"^\| (\w+) \| (.*) \| ([0-9.]+) \| (\w+) \| ([a-z, ]+) \|$", line)
        if m:
            rows[m.group(1)] = (m.group(2), float(m.group(3)), m.group(4), m.group(5).split(", "))
    for rid, r in RULES["rules"].items():
        assert rid in rows, f"docs/row.md has no row for rule {rid}"
        kit, value, kind, checkers = rows[rid]
        assert kit == r["kit"] and math.isclose(value, r["value"]) and kind == r["kind"], rid
        assert checkers == r["checked_by"], f"{rid}: docs/row.md says {checkers}, table {r['checked_by']}"
    assert set(rows) == set(RULES["rules"]), f"docs/row.md lists rules not in the table: {set(rows) - set(RULES['rules'])}"


def _gc_cells(args, **kw):
    assert GC_CELLS.exists(), f"{GC_CELLS} not built (run `make cells`)"
    return subprocess.run([str(GC_CELLS)] + args, capture_output=True, text=True, **kw)


def test_gds_byte_reproducible(tmp_path):
    """A second run of the generator writes the very bytes of the build's (the views the sign-off checked): the
    build's run is the first of the two, not run again here."""
    out = tmp_path / "b"
    p = _gc_cells(["--tech", str(ROOT / "tech" / "rules.toml"), "--cells-dir", str(ROOT / "cells"), "--out", str(out)])
    assert p.returncode == 0, p.stderr
    files = sorted(f.relative_to(out) for f in out.rglob("*") if f.is_file())
    assert len([f for f in files if f.suffix == ".gds"]) == len(CELLS) * (1 + 3)  # cells, taps + array + stagger
    for f in files:
        built = BUILD / f
        assert built.exists(), f"{built} missing (run `make cells`)"
        assert built.read_bytes() == (out / f).read_bytes(), f"{f} differs between the build's run and a second one"


@pytest.mark.parametrize("case", sorted(p.name for p in (ROOT / "tests" / "cases").glob("rules_*.toml")))
def test_generator_stops_on_malformed_table(case, tmp_path):
    import tomllib
    c = tomllib.loads((ROOT / "tests" / "cases" / case).read_text())
    base = (ROOT / "tech" / "rules.toml").read_text()
    assert base.count(c["find"]) == 1
    bad = tmp_path / case
    bad.write_text(base.replace(c["find"], c["replace"], 1))
    p = _gc_cells(["--tech", str(bad), "--cells-dir", str(ROOT / "cells"), "--out", str(tmp_path / "out")])
    assert p.returncode != 0
    assert str(bad) in p.stderr and c["expect_key"] in p.stderr, p.stderr
    assert not (tmp_path / "out").exists(), "views written from a malformed table"


def test_generator_stops_on_unreadable_table(tmp_path):
    p = _gc_cells(["--tech", str(tmp_path / "missing.toml"), "--cells-dir", str(ROOT / "cells"), "--out", str(tmp_path / "out")])
    assert p.returncode != 0 and "missing.toml" in p.stderr


# --- the table's layer numbers against the kit's own files ----------------------------------------
# Magic cifoutput layer name (style gdsii) for each table entry (layer, field)
MAGIC_CIF = {
    ("nwell", "gds"): "NWELL", ("nwell", "pin"): "WELLPIN", ("nwell", "label"): "WELLTXT",
    ("pwell", "pin"): "SUBPIN", ("pwell", "label"): "SUBTXT",
    ("diff", "gds"): "DIFF", ("tap", "gds"): "TAP",
    ("poly", "gds"): "POLY", ("poly", "pin"): "POLYPIN", ("poly", "label"): "POLYTXT",
    ("licon1", "gds"): "CONT",
    ("li1", "gds"): "LI", ("li1", "pin"): "LIPIN", ("li1", "label"): "LITXT",
    ("mcon", "gds"): "MCON",
    ("met1", "gds"): "MET1", ("met1", "pin"): "MET1PIN", ("met1", "label"): "MET1TXT",
    ("via1", "gds"): "VIA1",
    ("met2", "gds"): "MET2", ("met2", "pin"): "MET2PIN", ("met2", "label"): "MET2TXT",
    ("hvi", "gds"): "HVI", ("hvntm", "gds"): "HVNTM", ("nsdm", "gds"): "NSDM", ("psdm", "gds"): "PSDM",
    ("npc", "gds"): "NPC", ("prBoundary", "gds"): "BOUND",
}
# KLayout deck variable for each drawing layer
LYDRC_VAR = {"nwell": "nwell", "diff": "diff", "tap": "tap", "poly": "poly", "licon1": "licon", "hvi": "hvi",
             "hvntm": "hvntm", "nsdm": "nsdm", "psdm": "psdm", "npc": "npc"}


def _kit(*parts):
    root = os.environ.get("PDK_ROOT", "")
    p = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", *parts)
    assert root and os.path.isfile(p), f"nokit: {p} not found"
    return p


def _magic_cif_layers():
    text = open(_kit("magic", "sky130A.tech")).read()
    start = text.index("\ncifoutput")
    text = text[start:text.index("\nstyle", text.index("style gdsii") + 5)]
    out, cur = {}, None
    for line in text.splitlines():
        s = line.split("#")[0].strip()
        m = re.match(r"^(templayer|layer)\s+(\S+)", s)
        if m:
            cur = m.group(2) if m.group(1) == "layer" else None
        m = re.match(r"^calma\s+(\d+)\s+(\d+)", s)
        if m and cur:
            out.setdefault(cur, set()).add((int(m.group(1)), int(m.group(2))))
    return out


def test_layer_numbers_match_magic_tech():
    cif = _magic_cif_layers()
    for (layer, field), name in MAGIC_CIF.items():
        num = tuple(RULES["layers"][layer][field])
        assert name in cif, f"Magic cifoutput has no layer {name}"
        assert num in cif[name], f"layers.{layer}.{field} = {num}, Magic {name} writes {sorted(cif[name])}"


def test_layer_numbers_match_klayout_decks():
    for deck in ("sky130A.lydrc", "sky130A_mr.drc"):
        text = open(_kit("klayout", "drc", deck)).read()
        for layer, var in LYDRC_VAR.items():
            m = re.search(r"^%s\s*=\s*(?:input|polygons)\((\d+),\s*(\d+)\)" % re.escape(var), text, re.M)
            if not m:  # the mr deck names some layers through a wildcard string
                m = re.search(r'^%s_wildcard\s*=\s*"(\d+)/(\d+)"' % re.escape(var), text, re.M)
            assert m, f"{deck}: no layer {var}"
            assert tuple(RULES["layers"][layer]["gds"]) == (int(m.group(1)), int(m.group(2))), f"{deck}: {var}"
        for layer, pat in (("li1", "li_wildcard"), ("mcon", "mcon_wildcard"), ("met1", "m1_wildcard"),
                           ("via1", "via_wildcard"), ("met2", "m2_wildcard")):
            m = re.search(r'^%s\s*=\s*"(\d+)/(\d+)' % pat, text, re.M)
            assert m, f"{deck}: no {pat}"
            assert RULES["layers"][layer]["gds"][0] == int(m.group(1)), f"{deck}: {pat}"


@pytest.mark.parametrize("step", DRC_STEPS)
def test_drc_stops_without_kit(step, tmp_path):
    """With PDK_ROOT pointing at an empty folder every DRC step stops with "nokit" (exit 2), no report."""
    import sys
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "emptykit"))
    (tmp_path / "emptykit").mkdir()
    build = tmp_path / "build"
    (build / "arrays" / "inv_1").mkdir(parents=True)
    for lay in ("taps", "array", "stagger"):
        for ext in (".gds", ".mag"):
            src = BUILD / "arrays" / "inv_1" / (lay + ext)
            assert src.exists(), f"{src} missing (run `make cells`)"
            (build / "arrays" / "inv_1" / (lay + ext)).write_bytes(src.read_bytes())
    p = subprocess.run([sys.executable, str(ROOT / "flow" / "klayout" / "drc_run.py"), step, "inv_1", "--build", str(build)],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "nokit" in p.stderr
    assert not (build / "reports" / step / "inv_1.json").exists()
