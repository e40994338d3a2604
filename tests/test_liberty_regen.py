"""Regeneration gate: every figure of the committed lib/*.lib within liberty_regen_rel (or liberty_regen_abs_ns for
times, whichever is larger) of the regenerated build/lib/*.lib; the committed Verilog and CDL equal the
regenerated ones; Verilog specify delays equal the Liberty values they come from.

Planted cases (copies of the committed Liberty in tmp_path, the gate's own compare, checks.regen_check): at every
Liberty corner of the spec one entry of one kind (pin capacitance, rise/fall capacitance, leakage state, cell
leakage, rise/fall internal power, and the delay tables' relative and absolute terms apart) is moved just past the
tolerance, above and below, with every other entry unchanged, and must fail naming that entry; the same entry moved
just inside passes (the control). A corner, cell, pin capacitance or leakage state removed, a number garbled and a
truncated file must fail naming what is missing."""
import copy
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402
import view_regen  # noqa: E402  (the regeneration compare of the text views)

SPEC = session.spec()
LIB_CORNERS = session.liberty_corners()   # used for timing, leakage or timing-hold (flow/libcorners.py)
LIBNAME = SPEC["library"]["name"]


def regenerated(name, regen_dir=None):
    p = pathlib.Path(regen_dir or session.REGEN_DIR) / name
    assert p.is_file(), f"no regenerated {p}: run `make char` first"
    return p


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_regenerates(corner):
    tol = SPEC["tolerances"]
    name = session.lib_name(corner)
    committed = session.LIB_DIR / name
    assert committed.is_file(), f"lib/{name} is not committed"
    fails = checks.regen_check(committed, regenerated(name), tol["liberty_regen_rel"], tol["liberty_regen_abs_ns"])
    assert not fails, f"lib/{name} differs from build/lib/{name} (run `make lib-update`):\n" + "\n".join(fails[:20])


@pytest.mark.parametrize("view", [f"{LIBNAME}.v", f"{LIBNAME}.cdl"])
def test_views_regenerate(view):
    """Byte for byte, and both files whole with one unit per cell (tests/view_regen.py)."""
    names = [c["name"] for c in session.cell_intents().values()]
    problems = view_regen.view_problems(session.LIB_DIR / view, session.REGEN_DIR / view, view.rsplit(".", 1)[1], names)
    assert not problems, "\n".join(problems) + "\n(run `make char`, then `make lib-update`)"


def test_verilog_delays_equal_liberty():
    corner = session.timing_corner()
    fails = checks.verilog_check(session.LIB_DIR / f"{LIBNAME}.v", session.LIB_DIR / session.lib_name(corner))
    assert not fails, "\n".join(fails)


def test_verilog_point_follows_spec():
    """The specify point's load is the index nearest [block.sdc] output_load_pf."""
    import re
    text = (session.LIB_DIR / f"{LIBNAME}.v").read_text()
    m = re.search(r"index_2\[(\d+)\] = ([0-9.]+) pF", text)
    assert m
    loads = SPEC["liberty"]["tables"]["output_load_pf_drive1"]
    want = min(range(len(loads)), key=lambda k: abs(loads[k] - SPEC["block"]["sdc"]["output_load_pf"]))
    assert int(m.group(1)) == want


# ------------------------------------------------------------------------------------------------ planted cases
REL = SPEC["tolerances"]["liberty_regen_rel"]
ABS_NS = SPEC["tolerances"]["liberty_regen_abs_ns"]
PAST, INSIDE = 1.01, 0.99   # the move as a multiple of the tolerance: just past it, just inside it


def committed(corner):
    p = session.LIB_DIR / session.lib_name(corner)
    assert p.is_file(), f"lib/{p.name} is not committed (a Liberty corner of the spec)"
    return p


def _walk(g, path=()):
    for it in g.items:
        if it[0] == "group":
            h = it[1]
            tag = h.attr("related_pin") or h.attr("when") or ""
            yield from _walk(h, path + (f"{h.kind}({','.join(h.args)}{tag})",))
    yield path, g


def _attr_entries(lib, name, parent=None):
    """(where, group, attr name) of every nonzero attribute `name` (in groups of kind `parent`, if given)."""
    out = []
    for path, g in _walk(lib):
        if parent and g.kind != parent:
            continue
        v = g.attr(name)
        if v is not None and float(v) != 0.0:
            out.append((path, g, name))
    return out


def _table_entries(lib, kind, keep=lambda v: v != 0.0):
    """(where, group, (row, column)) of every table entry of groups of `kind` whose value `keep` accepts."""
    out = []
    for path, g in _walk(lib):
        if g.kind == kind and g.complex("values") is not None:
            for i, row in enumerate(g.table()):
                out.extend((path, g, (i, j)) for j, v in enumerate(row) if keep(v))
    return out


# kind -> (entries of a library, what the failure names, the tolerance term moved: "rel" or "abs")
KINDS = {
    "capacitance": (lambda lib: _attr_entries(lib, "capacitance", "pin"), "capacitance", "rel"),
    "rise_capacitance": (lambda lib: _attr_entries(lib, "rise_capacitance", "pin"), "rise_capacitance", "rel"),
    "fall_capacitance": (lambda lib: _attr_entries(lib, "fall_capacitance", "pin"), "fall_capacitance", "rel"),
    "leakage_state": (lambda lib: _attr_entries(lib, "value", "leakage_power"), "leakage_power(", "rel"),
    "cell_leakage_power": (lambda lib: _attr_entries(lib, "cell_leakage_power", "cell"), "cell_leakage_power", "rel"),
    "rise_power": (lambda lib: _table_entries(lib, "rise_power"), "rise_power", "rel"),
    "fall_power": (lambda lib: _table_entries(lib, "fall_power"), "fall_power", "rel"),
    # delay tables: an entry where the relative term decides (REL * |v| > ABS_NS) and one where the absolute does
    "cell_rise_rel": (lambda lib: _table_entries(lib, "cell_rise", lambda v: REL * abs(v) > ABS_NS / INSIDE), "cell_rise", "rel"),
    # (the absolute term: the entry is first set to ABS_NS / REL / 2 in both copies, a delay where it decides)
    "cell_fall_abs": (lambda lib: _table_entries(lib, "cell_fall"), "cell_fall", "abs"),
}


def _value(g, key):
    return float(g.attr(key)) if isinstance(key, str) else g.table()[key[0]][key[1]]


def _set(g, key, v):
    if isinstance(key, str):
        g.set_attr(key, L.fmt(v))
    else:
        rows = g.table()
        rows[key[0]][key[1]] = v
        g.set_table(rows)


def _moved(v, term, sign, scale, side):
    """v moved by `scale` tolerances in the direction `sign`. The compare takes the tolerance of the regenerated
    value: moved on the committed side the reference stays v; moved on the regenerated side the reference is the
    moved value q itself, so |q - v| = scale * REL * |q| (the relative term)."""
    if term == "abs":
        return v + sign * scale * ABS_NS
    if side == "committed":
        return v + sign * scale * REL * abs(v)
    return v / (1 - sign * scale * REL * (1 if v > 0 else -1))


def _plant(src, dst, kind, sign, scale, side):
    """Copies of Liberty `src` in folder `dst`: base.lib (written again; for the absolute term its entry set to
    ABS_NS / REL / 2) and moved.lib, base with one entry of `kind` (the middle of the candidates in file order) moved;
    returns (base, moved, where, the cell's name)."""
    lib = L.read(src)
    entries, _, term = KINDS[kind]
    found = entries(lib)
    assert found, f"{src.name}: no {kind} entry to move (the planted case cannot run)"
    path, g, key = found[len(found) // 2]
    if term == "abs":
        _set(g, key, ABS_NS / REL / 2)
    base, moved = dst / "base.lib", dst / "moved.lib"
    base.write_text(L.write(lib) + "\n")
    _set(g, key, _moved(_value(g, key), term, sign, scale, side))
    moved.write_text(L.write(lib) + "\n")
    return base, moved, path, next(p for p in path if p.startswith("cell("))


@pytest.mark.parametrize("side", ["committed", "regenerated"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_planted_entry_past_the_tolerance_fails(tmp_path, corner, kind, sign, side):
    src = committed(corner)
    # the written copy (no entry moved) passes against the committed file: what fails below is the moved entry
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    base, past, path, cell = _plant(src, tmp_path / "a", kind, sign, PAST, side)
    _, inside, _, _ = _plant(src, tmp_path / "b", kind, sign, INSIDE, side)
    if KINDS[kind][2] == "rel":
        assert not checks.regen_check(src, base, REL, ABS_NS)
    pair = (lambda x: (x, base)) if side == "committed" else (lambda x: (base, x))
    fails = checks.regen_check(*pair(past), REL, ABS_NS)
    ok = checks.regen_check(*pair(inside), REL, ABS_NS)
    assert len(fails) == 1, f"{kind} at {corner}, {'/'.join(path)}: one entry moved, failures:\n" + "\n".join(fails)
    assert cell in fails[0] and KINDS[kind][1] in fails[0], fails[0]
    assert not ok, f"{kind} at {corner}: just inside the tolerance fails:\n" + "\n".join(ok)


def test_every_liberty_corner_is_committed():
    """The spec's Liberty corners and the committed lib/<library>__<corner>.lib files are the same set."""
    libs = {p.name[len(LIBNAME) + 2:-4] for p in session.LIB_DIR.glob(f"{LIBNAME}__*.lib")}
    assert libs == set(LIB_CORNERS), f"committed {sorted(libs)} vs the spec's Liberty corners {sorted(LIB_CORNERS)}"


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_regenerated_corner_missing_fails(tmp_path, corner):
    for c in LIB_CORNERS:
        if c != corner:
            shutil.copy(committed(c), tmp_path / session.lib_name(c))
    with pytest.raises(AssertionError, match=session.lib_name(corner)):
        regenerated(session.lib_name(corner), tmp_path)


def _removed(src, dst, pick):
    """A copy of `src` at `dst` with the entry `pick(lib)` returns ((group, item index), its name) removed."""
    lib = L.read(src)
    (g, k), name = pick(lib)
    del g.items[k]
    dst.write_text(L.write(lib) + "\n")
    return name


def _cell(lib):
    cells = lib.groups("cell")
    c = cells[len(cells) // 2]
    return (lib, next(k for k, it in enumerate(lib.items) if it[0] == "group" and it[1] is c)), f"cell({c.name()})"


def _pin_cap(lib):
    for c in lib.groups("cell"):
        for p in c.groups("pin"):
            if p.attr("direction") == "input" and p.attr("capacitance") is not None:
                return (p, next(k for k, it in enumerate(p.items) if it[0] == "attr" and it[1] == "capacitance")), \
                    f"cell({c.name()})/pin({p.name()})"
    raise AssertionError("no input pin with a capacitance")


def _leak_state(lib):
    for c in lib.groups("cell"):
        leaks = [k for k, it in enumerate(c.items) if it[0] == "group" and it[1].kind == "leakage_power"]
        if len(leaks) > 1:
            k = leaks[len(leaks) // 2]
            return (c, k), f"leakage_power({c.items[k][1].attr('when')})"
    raise AssertionError("no cell with several leakage states")


@pytest.mark.parametrize("what", ["cell", "pin_capacitance", "leakage_state"])
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_removed_entry_fails_naming_it(tmp_path, corner, what):
    src = committed(corner)
    pick = {"cell": _cell, "pin_capacitance": _pin_cap, "leakage_state": _leak_state}[what]
    cut = tmp_path / "cut.lib"
    name = _removed(src, cut, pick)
    gone = checks.regen_check(src, cut, REL, ABS_NS)     # removed from the regenerated Liberty
    extra = checks.regen_check(cut, src, REL, ABS_NS)    # removed from the committed Liberty
    for fails, side in ((gone, "missing in the regenerated"), (extra, "only in the regenerated")):
        assert len(fails) == 1, "\n".join(fails)
        leaf = name.split("/")[-1]
        assert side in fails[0] and (leaf if what != "pin_capacitance" else "capacitance") in fails[0], fails[0]
        if what == "pin_capacitance":
            assert name in fails[0], fails[0]


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_garbled_number_fails_naming_it(tmp_path, corner):
    src = committed(corner)
    lib = L.read(src)
    path, g, key = _attr_entries(lib, "capacitance", "pin")[0]
    g.set_attr(key, "0.00x1")
    bad = tmp_path / "bad.lib"
    bad.write_text(L.write(lib) + "\n")
    fails = checks.regen_check(src, bad, REL, ABS_NS)
    assert len(fails) == 1 and "capacitance" in fails[0] and path[-2] in fails[0], fails


@pytest.mark.parametrize("at", ["half", "group_end"])
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_truncated_liberty_fails(tmp_path, corner, at):
    """A file cut in the middle of an entry, or right after a group's closing brace (what parses up to there), fails."""
    src = committed(corner)
    text = src.read_text()
    k = len(text) // 2 if at == "half" else text.index("\n    }\n", len(text) // 2) + len("\n    }\n")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:k])
    with pytest.raises(ValueError, match="liberty: (cannot read|the file ends)"):
        checks.regen_check(src, cut, REL, ABS_NS)
