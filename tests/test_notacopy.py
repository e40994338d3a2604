"""Not-a-copy (flow/klayout/notacopy.py): no guardcell cell is a kit cell copied, renamed, mirrored, padded or moved a
little; every cell is compared with at least one kit cell, sized from the kit's LEF. The must-fail copies are made
from the kit's GDS in tmp_path by tests/damage/kit_renamed.py (never committed)."""
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import BUILD, CELLS, ROOT, report

sys.path.insert(0, str(ROOT / "flow" / "klayout"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import kit_renamed  # noqa: E402  (the must-fail copies of a kit cell)
import notacopy  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
KIT_HVL = pathlib.Path(os.environ.get("GUARDCELL_KIT_HVL", ROOT.parent / "shared" / "kit-hvl"))
MIN_REL = tomllib.loads((ROOT / "tech" / "notacopy.toml").read_text())["copy"]["min_xor_rel"]
INV = "sky130_fd_sc_hvl__inv_1"


def kit_files(cell):
    return KIT_HVL / "gds" / f"{cell}.gds", KIT_HVL / "lef" / f"{cell}.lef"


def run_check(ours, tmp_path, kit_gds=None, kit_lef=None, twins=None, tag="rep"):
    cmd = [PY, str(ROOT / "flow/klayout/notacopy.py"), "--ours", *map(str, ours if isinstance(ours, list) else [ours]),
           "--kit-gds", str(kit_gds or KIT_HVL / "gds"), "--kit-lef", str(kit_lef or KIT_HVL / "lef"),
           "--reports", str(tmp_path / tag)]
    if twins:
        cmd += ["--twins", str(twins)]
    return subprocess.run(cmd, capture_output=True, text=True)


def rep_of(tmp_path, short, tag="rep"):
    return json.loads((tmp_path / tag / f"{short}.json").read_text())


# -- the library's cells (build/reports/notacopy from `make notacopy`) ------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_no_cell_equals_a_kit_cell(cell):
    r = report("notacopy", cell)
    assert r["pass"], r["detail"]
    f = r["figure"]
    assert f["kit_cells_compared"] >= 1 and f["overlays"] >= 1, f"{cell}: compared with no kit cell"
    assert f["least_xor_rel"] >= f["min_xor_rel"] == MIN_REL, r["detail"]


def test_one_copy_among_our_cells(tmp_path):
    """One item of many: our built inv_1 and nor2_1 beside a renamed kit nand2_1 in one run. The copy fails the run
    and its report; the others are still compared and pass in the same run."""
    ours = [BUILD / "cells" / c / f"guardcell__{c}.gds" for c in ("inv_1", "nor2_1")]
    assert all(p.exists() for p in ours), "build the cells first (make notacopy)"
    bad = kit_renamed.renamed(*kit_files("sky130_fd_sc_hvl__nand2_1"), "guardcell__nand2_1", tmp_path / "n.gds")
    p = run_check([ours[0], bad, ours[1]], tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    got = {c: rep_of(tmp_path, c)["pass"] for c in ("inv_1", "nand2_1", "nor2_1")}
    assert got == {"inv_1": True, "nand2_1": False, "nor2_1": True}, got


# -- must-fail copies -------------------------------------------------------------------------------------------------

def test_renamed_kit_cell_is_caught(tmp_path):
    """The kit's inv_1 with a prBoundary on its LEF box, renamed into the library: a copy (XOR empty)."""
    bad = kit_renamed.renamed(*kit_files(INV), "guardcell__inv_1", tmp_path / "guardcell__inv_1.gds")
    p = run_check(bad, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    r = rep_of(tmp_path, "inv_1")
    assert not r["pass"] and r["least"]["kit"] == INV and r["least"]["how"] == "same size", r
    assert r["figure"]["least_xor_um2"] == 0.0 and r["figure"]["same_size_kit_cells"] >= 1


def test_mirrored_kit_cell_is_caught(tmp_path):
    """The kit's nand2_1 mirrored left-right and renamed is still a copy."""
    kit = "sky130_fd_sc_hvl__nand2_1"
    bad = kit_renamed.renamed(*kit_files(kit), "guardcell__nand2_1", tmp_path / "n.gds", mirror=True)
    p = run_check(bad, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    r = rep_of(tmp_path, "nand2_1")
    assert r["least"]["kit"] == kit and r["least"]["orientation"] == "MY" and r["figure"]["least_xor_um2"] == 0.0


@pytest.mark.parametrize("name,left,right", [("guardcell__inv_1", 0, 1), ("guardcell__inv_1", 1, 0),
                                             ("guardcell__wide_1", 1, 1)])
def test_padded_kit_cell_is_caught(tmp_path, name, left, right):
    """The kit's inv_1 padded with empty sites (rails carried on) is found at one site offset: as its own function's
    counterpart (same name) and as any kit cell of the row height (another name)."""
    bad = kit_renamed.renamed(*kit_files(INV), name, tmp_path / "p.gds", pad_left_sites=left, pad_right_sites=right)
    p = run_check(bad, tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    r = rep_of(tmp_path, name.split("__")[1])
    assert r["least"]["kit"] == INV and r["least"]["offset_um"] == pytest.approx(0.48 * left), r
    assert r["figure"]["least_xor_um2"] == 0.0


def moved_rel(tmp_path, dx):
    """The kit's inv_1 renamed with its largest inner li1 shape moved dx nm: (GDS, least XOR fraction)."""
    out = kit_renamed.renamed(*kit_files(INV), "guardcell__inv_1", tmp_path / f"m{dx}.gds", move=(67, 20, dx))
    layers, boundary, _ = notacopy.load_data()
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.top_cell()
    x, y, w, h = notacopy.ours_box(layout, cell, boundary, out)
    kit = {k: v for k, v in notacopy.load_kit([KIT_HVL / "gds"], [KIT_HVL / "lef"]).items() if k == INV}
    ov, _ = notacopy.compare(notacopy.regions(layout, cell, (x, y), layers), notacopy.nm(w), notacopy.nm(h), kit,
                             layers, [INV])
    return out, notacopy.least(ov, key=lambda o: o["xor_rel"])["xor_rel"]


def test_one_shape_moved_at_the_threshold(tmp_path):
    """A traced copy: the kit's inv_1 with one li1 shape moved. Just inside the threshold (XOR below min_xor_rel of
    the box) it is a copy and fails; one nm further (at or just past it) it passes."""
    lo, hi = 0, 2000
    _, r_hi = moved_rel(tmp_path, hi)
    assert r_hi >= MIN_REL, f"moving the shape {hi} nm does not reach the threshold ({r_hi})"
    while hi - lo > 1:
        mid = (lo + hi) // 2
        _, r = moved_rel(tmp_path, mid)
        lo, hi = (mid, hi) if r < MIN_REL else (lo, mid)
    inside, r_in = moved_rel(tmp_path, lo)
    past, r_past = moved_rel(tmp_path, hi)
    assert r_in < MIN_REL <= r_past and r_past - r_in < 0.05 * MIN_REL, (r_in, r_past)  # one nm apart
    p = run_check(inside, tmp_path, tag="in")
    assert p.returncode == 1, p.stdout + p.stderr
    assert rep_of(tmp_path, "inv_1", "in")["figure"]["least_xor_rel"] < MIN_REL
    p = run_check(past, tmp_path, tag="past")
    assert p.returncode == 0, p.stdout + p.stderr
    assert rep_of(tmp_path, "inv_1", "past")["pass"]


def test_threshold_is_below_distinct_kit_cells():
    """Two different kit cells (one library, one style) are never called copies of each other: each kit cell against
    every other at every overlay this check makes differs by more than min_xor_rel."""
    layers, _, _ = notacopy.load_data()
    kit = notacopy.load_kit([KIT_HVL / "gds"], [KIT_HVL / "lef"])
    seen = []
    for name, k in kit.items():
        others = {m: v for m, v in kit.items() if m != name}
        ov, _ = notacopy.compare(notacopy.kit_regions(k, layers), notacopy.nm(k["w"]), notacopy.nm(k["h"]), others,
                                 layers, [])
        seen += [(o["xor_rel"], name, o["kit"]) for o in ov]
    assert len(seen) > 100
    lo = notacopy.least(seen, key=lambda s: s[0])
    assert lo[0] > MIN_REL, lo


# -- compared nothing, missing and garbled inputs -----------------------------------------------------------------

def odd_cell(path, name="guardcell__odd_1", w=1.44, h=5.0):
    """A cell of a height no kit cell has (a poly stripe over diff): nothing to compare it with."""
    layout = db.Layout()
    layout.dbu = 0.001
    c = layout.create_cell(name)
    c.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, round(w * 1000), round(h * 1000)))
    c.shapes(layout.layer(65, 20)).insert(db.Box(200, 500, 1200, 1500))
    c.shapes(layout.layer(66, 20)).insert(db.Box(600, 300, 800, 1700))
    layout.write(str(path))
    return path


def test_compared_nothing_fails(tmp_path):
    p = run_check(odd_cell(tmp_path / "odd.gds"), tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    r = rep_of(tmp_path, "odd_1")
    assert not r["pass"] and r["figure"]["kit_cells_compared"] == 0 and "compared with no kit cell" in r["detail"]


def test_no_prboundary_cannot_run(tmp_path):
    layout = db.Layout()
    layout.read(str(KIT_HVL / "gds" / f"{INV}.gds"))
    layout.top_cell().name = "guardcell__inv_1"
    bad = tmp_path / "nobound.gds"
    layout.write(str(bad))
    p = run_check(bad, tmp_path)
    assert p.returncode == 2 and "prBoundary" in p.stderr, p.stdout + p.stderr


@pytest.mark.parametrize("gone", ["gds", "lef", "gds_empty", "lef_empty"])
def test_missing_kit_is_nokit(tmp_path, gone):
    """A missing or empty kit GDS or LEF folder stops the check: nokit, exit 3, no report left standing."""
    kit = tmp_path / "kit"
    shutil.copytree(KIT_HVL / "gds", kit / "gds")
    shutil.copytree(KIT_HVL / "lef", kit / "lef")
    part = gone.split("_")[0]
    shutil.rmtree(kit / part)
    if gone.endswith("empty"):
        (kit / part).mkdir()
    bad = kit_renamed.renamed(*kit_files(INV), "guardcell__inv_1", tmp_path / "c.gds")
    (tmp_path / "rep").mkdir()
    (tmp_path / "rep" / "inv_1.json").write_text('{"pass": true}')  # a stale report must not stand
    p = run_check(bad, tmp_path, kit / "gds", kit / "lef")
    assert p.returncode == 3 and "nokit" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "rep" / "inv_1.json").exists()


GARBLE = {
    "size_garbled": ("SIZE  1.440000 BY  4.070000 ;", "SIZE  1.440000 4.070000 ;", f"MACRO {INV}: SIZE garbled"),
    "size_missing": ("SIZE  1.440000 BY  4.070000 ;", "", "MACRO sky130_fd_sc_hvl__inv_1: no SIZE"),
    "origin_missing": ("ORIGIN  0.000000  0.000000 ;", "", "MACRO sky130_fd_sc_hvl__inv_1: no ORIGIN"),
    "origin_garbled": ("ORIGIN  0.000000  0.000000 ;", "ORIGIN  0.0x0  0.000000 ;", f"MACRO {INV}: ORIGIN garbled"),
    "size_twice": ("SIZE  1.440000 BY  4.070000 ;", "SIZE 1.44 BY 4.07 ;\n  SIZE 1.44 BY 4.07 ;",
                   "MACRO sky130_fd_sc_hvl__inv_1: SIZE given 2 times"),
    "no_end": ("END sky130_fd_sc_hvl__inv_1", "", "MACRO sky130_fd_sc_hvl__inv_1"),
    "lef_removed": (None, None, "sky130_fd_sc_hvl__inv_1.gds"),
    # the tech LEF: the site a cell is slid by
    "tlef_removed": (None, None, "SITE 'unithv' not defined", "sky130_fd_sc_hvl.tlef"),
    "tlef_site_garbled": ("SIZE 0.48 BY 4.07 ;", "SIZE 0.48 4.07 ;", "SITE unithv: SIZE", "sky130_fd_sc_hvl.tlef"),
}


@pytest.mark.parametrize("case", list(GARBLE))
def test_garbled_lef_cannot_run(tmp_path, case):
    """A garbled or missing kit LEF stops the check (exit 2) naming the file and the key; no report is left."""
    old, new, named, *file = GARBLE[case]
    lef = tmp_path / "lef"
    shutil.copytree(KIT_HVL / "lef", lef)
    f = lef / (file[0] if file else f"{INV}.lef")
    if old is None:
        f.unlink()
    else:
        text = f.read_text()
        assert old in text, f"{case}: {old!r} not in the kit's LEF"
        f.write_text(text.replace(old, new, 1))
    good = kit_renamed.renamed(*kit_files("sky130_fd_sc_hvl__nor2_1"), "guardcell__nor2_1", tmp_path / "c.gds",
                               mirror=True)
    (tmp_path / "rep").mkdir()
    (tmp_path / "rep" / "nor2_1.json").write_text('{"pass": true}')  # a stale report must not stand
    p = run_check(good, tmp_path, kit_lef=lef)
    assert p.returncode == 2, p.stdout + p.stderr
    assert named in p.stderr and (old is None or str(f) in p.stderr), p.stderr  # the key, and the file garbled
    assert not (tmp_path / "rep" / "nor2_1.json").exists()


@pytest.mark.parametrize("body,named", [("[twin.inv_1]\nkit = 3\n", "[twin.inv_1] kit"),
                                        ('[twin.inv_1]\nkit = "sky130_fd_sc_hvl__nope_1"\n', "nope_1"),
                                        ("[twin.inv_1\n", "twin map")])
def test_garbled_twin_map_cannot_run(tmp_path, body, named):
    twins = tmp_path / "twins.toml"
    twins.write_text(body)
    bad = kit_renamed.renamed(*kit_files(INV), "guardcell__inv_1", tmp_path / "c.gds")
    p = run_check(bad, tmp_path, twins=twins)
    assert p.returncode == 2 and named in p.stderr, p.stdout + p.stderr


# -- reading the LEF ----------------------------------------------------------------------------------------------

def test_lef_sizes_of_the_kit():
    """Every kit-hvl MACRO sized from its LEF: inv_1 3 sites, dfxtp_1 written 'SIZE 12 BY', 4.07 um rows."""
    kit = notacopy.load_kit([KIT_HVL / "gds"], [KIT_HVL / "lef"])
    assert len(kit) == len(list((KIT_HVL / "gds").glob("*.gds")))
    assert (kit[INV]["w"], kit[INV]["h"]) == (1.44, 4.07)
    assert kit["sky130_fd_sc_hvl__dfxtp_1"]["w"] == 12.0
    assert {k["h"] for k in kit.values()} == {4.07} and {k["site_w"] for k in kit.values()} == {0.48}


@pytest.mark.parametrize("origin,copy", [((0.3, 0.2), True), ((0.0, 0.0), False)])
def test_lef_origin_places_the_gds(tmp_path, origin, copy):
    """A kit cell drawn 0.3, 0.2 um left of and below its LEF box is placed by its ORIGIN: with ORIGIN 0.3 0.2 the
    renamed copy lines up (a copy); read as ORIGIN 0 0 it does not (the control)."""
    layout = db.Layout()
    layout.read(str(KIT_HVL / "gds" / f"{INV}.gds"))
    layout.top_cell().transform(db.Trans(-300, -200))
    (tmp_path / "kg").mkdir()
    layout.write(str(tmp_path / "kg" / f"{INV}.gds"))
    (tmp_path / "kl").mkdir()
    text = (KIT_HVL / "lef" / f"{INV}.lef").read_text()
    (tmp_path / "kl" / f"{INV}.lef").write_text(
        text.replace("ORIGIN  0.000000  0.000000 ;", f"ORIGIN  {origin[0]:.6f}  {origin[1]:.6f} ;", 1))
    shutil.copy(KIT_HVL / "lef" / "sky130_fd_sc_hvl.tlef", tmp_path / "kl")
    (tmp_path / "twins.toml").write_text(f'[twin.inv_1]\nkit = "{INV}"\n')
    bad = kit_renamed.renamed(*kit_files(INV), "guardcell__inv_1", tmp_path / "c.gds")
    p = run_check(bad, tmp_path, tmp_path / "kg", tmp_path / "kl", twins=tmp_path / "twins.toml")
    assert p.returncode == (1 if copy else 0), p.stdout + p.stderr
    assert (rep_of(tmp_path, "inv_1")["figure"]["least_xor_um2"] == 0.0) == copy


# -- the least XOR, taken the right way round ----------------------------------------------------------------------

@pytest.mark.parametrize("lo,hi,passes", [(0.02, 0.5, False), (0.3, 0.5, True)])
def test_least_xor_both_orders(lo, hi, passes):
    """The judged figure is the least XOR fraction over the overlays, in either order (a max would pass a copy)."""
    def ov(rel, kit):
        return {"kit": kit, "how": "same size", "orientation": "R0", "offset_um": 0.0, "xor_um2": rel * 5.0,
                "box_um2": 5.0, "xor_rel": rel}
    items = [ov(lo, "k_lo"), ov(hi, "k_hi")]
    for seq in (items, items[::-1]):
        r = notacopy.judge("guardcell__x_1", seq, 0.1)
        assert r["figure"]["least_xor_rel"] == lo and r["least"]["kit"] == "k_lo"
        assert r["pass"] is passes and r["figure"]["kit_cells_compared"] == 2
