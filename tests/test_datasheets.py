"""The one-page datasheets (docs/datasheets/, flow/datasheet.py): the committed pages equal a regeneration from
the views, every cell folder has one, a damaged Liberty changes its page (the comparison is not vacuous), and a
figure on a page is the Liberty's, re-read here from the file's text without the project's Liberty reader."""
import re
import shutil
import sys

import pytest

from conftest import CELLS, INTENTS, LOGIC, ROOT, load_spec

sys.path.insert(0, str(ROOT / "flow"))
import datasheet  # noqa: E402
import liberty as L  # noqa: E402  (tests/bench, on the path through conftest)

DOCS = ROOT / "docs" / "datasheets"


def liberty_corners():
    """The corners with a Liberty (flow/libcorners.py: used for timing, leakage or timing-hold), in the
    spec's order."""
    return datasheet.libcorners.liberty_corners(load_spec())


def lib_path(corner, lib_dir=ROOT / "lib"):
    return lib_dir / f"{load_spec()['library']['name']}__{corner}.lib"


def table_rows(page, start):
    """Rows of the Markdown table lines of a page that start with `start`, as lists of cell texts."""
    return [[c.strip() for c in line.strip("|").split(" | ")] for line in page.splitlines() if line.startswith(start)]


def test_committed_pages_equal_regenerated(tmp_path):
    """The committed pages equal a regeneration: the pages written here from the committed views (text, cheap), the
    pictures the build's (build/datasheets/, `make datasheets`: KLayout's rendering of the build's GDS, read rather
    than rendered again)."""
    built = ROOT / "build" / "datasheets"
    for cell in CELLS:
        png = built / f"{cell}.png"
        assert png.is_file(), f"no {png.relative_to(ROOT)}: the build's datasheets step did not run"
    datasheet.write(tmp_path, pictures=False)
    for cell in CELLS:
        shutil.copy(built / f"{cell}.png", tmp_path)
    diffs = datasheet.compare(DOCS, tmp_path)
    assert not diffs, "docs/datasheets differs from a regeneration (make datasheets):\n" + "\n".join(diffs)


def test_every_cell_folder_has_a_page():
    index = (DOCS / "README.md").read_text()
    for cell in CELLS:
        for suffix in (".md", ".png"):
            assert (DOCS / f"{cell}{suffix}").is_file(), f"cells/{cell}: no docs/datasheets/{cell}{suffix}"
        assert f"]({cell}.md)" in index, f"docs/datasheets/README.md: no link to {cell}.md"
        page = (DOCS / f"{cell}.md").read_text()
        assert page.startswith(f"# {INTENTS[cell]['name']}\n") and f"]({cell}.png)" in page, f"{cell}.md: title, picture"


def first_arc(text, name):
    """(related pin, sense, output pin, cell_rise values) of the first timing group of cell `name`, from the text."""
    start = re.search(rf'\bcell \("{re.escape(name)}"\)', text)
    assert start, f"no cell {name}"
    body = text[start.end():]
    nxt = re.search(r'\n    cell \(', body)
    body = body[:nxt.start()] if nxt else body
    pin = None
    for m in re.finditer(r'\bpin \("(\w+)"\)|timing \(\) \{', body):
        if m.group(1):
            pin = m.group(1)
            continue
        grp = body[m.end():]
        rp = re.search(r'related_pin : "(\w+)"', grp).group(1)
        sense = re.search(r'timing_sense : "(\w+)"', grp).group(1)
        vals = re.search(r'cell_rise \("\w+"\) \{\s*values \((.*?)\);', grp, re.S).group(1)
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]
        return rp, sense, pin, rows
    raise AssertionError(f"cell {name}: no timing group")


def test_page_figures_are_the_liberty():
    spec, corners = load_spec(), liberty_corners()
    mid1 = len(spec["liberty"]["tables"]["input_transition_ns"]) // 2
    mid2 = len(spec["liberty"]["tables"]["output_load_pf_drive1"]) // 2
    cell = LOGIC[0]
    name = INTENTS[cell]["name"]
    page = (DOCS / f"{cell}.md").read_text()
    text = lib_path(corners[0]).read_text()
    rp, sense, out, rows = first_arc(text, name)
    in_edge = {"positive_unate": "rise", "negative_unate": "fall"}.get(sense, "rise/fall")
    hits = table_rows(page, f"| {rp} {in_edge} -> {out} rise |")
    assert hits, f"{cell}.md: no row for the arc {rp} {in_edge} -> {out} rise"
    delay_first_corner = float(hits[0][-3].split(" / ")[0])
    assert delay_first_corner == pytest.approx(rows[mid1][mid2], rel=5e-3), \
        f"{cell}.md: delay {delay_first_corner} is not the Liberty's {rows[mid1][mid2]} ({lib_path(corners[0]).name})"
    # the leakage of the all-zero input state at the last corner, found by its `when` text
    when = "&".join(f"!{p}" for p in INTENTS[cell]["inputs"])
    text = lib_path(corners[-1]).read_text()
    body = text[re.search(rf'\bcell \("{re.escape(name)}"\)', text).end():]
    value = float(re.search(rf'when : "{re.escape(when)}";\s*value : ([^;]+);', body).group(1))
    zero = "| " + " | ".join("0" for _ in INTENTS[cell]["inputs"]) + " |"
    leak = table_rows(page, zero)
    assert leak, f"{cell}.md: no leakage row for the all-zero state"
    assert float(leak[0][-1]) == pytest.approx(value, rel=5e-3), f"{cell}.md: leakage at {corners[-1]}"


def test_damaged_liberty_changes_the_page(tmp_path):
    """One delay halved in a copy of the Liberty: exactly the row of that arc differs from the committed page."""
    corners = liberty_corners()
    for c in corners:
        shutil.copy(lib_path(c), tmp_path)
    cell = LOGIC[0]
    name = INTENTS[cell]["name"]
    damaged = lib_path(corners[0], tmp_path)
    lib = L.read(damaged)
    out_pin = next(p for p in L.cell(lib, name).groups("pin") if p.attr("direction") == "output")
    table = out_pin.groups("timing")[0].group("cell_rise")
    rows = table.table()
    m1, m2 = len(rows) // 2, len(rows[0]) // 2
    rows[m1][m2] /= 2
    table.set_table(rows)
    damaged.write_text(L.write(lib) + "\n")

    page = datasheet.pages(tmp_path)[f"{cell}.md"].splitlines()
    committed = (DOCS / f"{cell}.md").read_text().splitlines()
    assert len(page) == len(committed)
    changed = [(a, b) for a, b in zip(committed, page) if a != b]
    assert len(changed) == 1, f"{cell}.md: the halved delay should change one row, changed {changed}"
    assert datasheet.num(rows[m1][m2]) in changed[0][1].split(" | ")[-3], changed

    # the folder comparison of `check` names that page and nothing else (the pictures are the committed ones)
    out = tmp_path / "pages"
    datasheet.write(out, tmp_path, pictures=False)
    for png in DOCS.glob("*.png"):
        shutil.copy(png, out)
    diffs = datasheet.compare(DOCS, out)
    assert len(diffs) == 1 and f"datasheets/{cell}.md: line" in diffs[0], diffs


def test_damaged_picture_is_found(tmp_path):
    """One pixel changed in a copy of a committed picture: the comparison of `check` finds it."""
    import klayout.lay as lay
    for f in DOCS.iterdir():
        shutil.copy(f, tmp_path)
    cell = CELLS[0]
    png = lay.PixelBuffer.read_png(str(tmp_path / f"{cell}.png"))
    png.set_pixel(png.width() // 2, png.height() // 2, png.pixel(png.width() // 2, png.height() // 2) ^ 0x00ffffff)
    png.write_png(str(tmp_path / f"{cell}.png"))
    diffs = datasheet.compare(DOCS, tmp_path)
    assert diffs == [f"docs/datasheets/{cell}.png: picture differs from the regenerated one"], diffs


def test_missing_views_are_named(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(lib_path(liberty_corners()[0]).name)):
        datasheet.pages(tmp_path)
    gds = tmp_path / "guardcell__none.gds"
    with pytest.raises(datasheet.DatasheetError, match="guardcell__none.gds: missing: run make library"):
        datasheet.picture(gds, tmp_path / "none.png")
