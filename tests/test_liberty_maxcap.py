"""max_capacitance per output pin and corner (spec [liberty.limits]): at most the ceiling
(max_capacitance_pf_drive1 x drive), lowered to the load at which the pin's slowest transition reaches
default_max_transition_ns, so no rise/fall_transition entry within it (input transition <= max_transition) exceeds
max_transition. Checked in every committed Liberty (lib/) and every regenerated one (build/lib/) by the bench's own
code (tests/bench/checks.py), and must-fail copies: raised past the crossing, raised past the ceiling, lowered."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "bench"))
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402

SPEC = session.spec()
LIM = SPEC["liberty"]["limits"]
MAX_TR = LIM["default_max_transition_ns"]
LIBNAME = SPEC["library"]["name"]
COMMITTED = sorted(session.LIB_DIR.glob(f"{LIBNAME}__*.lib"))
# a lowered pin raised by this factor is just past the crossing (the check allows the printed digits, 1e-5)
JUST_PAST = 1.001


def output_pins(lib):
    """(cell name, pin group, ceiling) of every logic cell's output pin in the file (whether the file holds
    every cell is test_liberty_spec's business)."""
    present = {g.name() for g in lib.groups("cell")}
    for name, info in session.cell_intents().items():
        if info["kind"] != "logic" or name not in present:
            continue
        drive = float(name.rsplit("_", 1)[1])
        for o in info["outputs"]:
            yield name, L.cell(lib, name).group("pin", o), LIM["max_capacitance_pf_drive1"] * drive


def check_file(path):
    lib = L.read(path)
    fails = []
    for name, pg, ceiling in output_pins(lib):
        fails += checks.maxcap_pin_check(lib, pg, f"{path.name}: {name}.{pg.name()}", ceiling, MAX_TR)
    return fails


def test_committed_files_exist():
    corners = session.liberty_corners()
    assert sorted(p.name for p in COMMITTED) == sorted(session.lib_name(c) for c in corners)


@pytest.mark.parametrize("path", COMMITTED, ids=[p.name for p in COMMITTED])
def test_committed_max_capacitance(path):
    fails = check_file(path)
    assert not fails, "\n".join(fails)


def test_regenerated_max_capacitance():
    regen = sorted(session.REGEN_DIR.glob(f"{LIBNAME}__*.lib"))
    assert regen, "no regenerated build/lib/*.lib: run `make char` first"
    fails = [f for p in regen for f in check_file(p)]
    assert not fails, "\n".join(fails)


def lowered():
    """(path, cell, pin name, max_capacitance, ceiling) of every committed output pin below its ceiling."""
    out = []
    for path in COMMITTED:
        for name, pg, ceiling in output_pins(L.read(path)):
            mc = float(pg.attr("max_capacitance"))
            if mc < ceiling:
                out.append((path, name, pg.name(), mc, ceiling))
    return out


def test_some_pin_is_lowered():
    """Measured: nand2_1 Y reaches 1.6 ns output transition at about 0.07 pF at ss_125C_3v00, so at least one
    committed pin is below its ceiling and the must-fail cases below have something to raise."""
    assert lowered(), "every committed max_capacitance is at its ceiling"


def damaged(path, cell, pin, value, tmp_path):
    lib = L.read(path)
    L.cell(lib, cell).group("pin", pin).set_attr("max_capacitance", L.fmt(value))
    p = tmp_path / path.name
    p.write_text(L.write(lib))
    return check_file(p)


def test_unchanged_copy_passes(tmp_path):
    for path, cell, pin, mc, _ in lowered():
        assert damaged(path, cell, pin, mc, tmp_path) == []


def test_raised_past_crossing_fails(tmp_path):
    for path, cell, pin, mc, ceiling in lowered():
        fails = damaged(path, cell, pin, mc * JUST_PAST, tmp_path)
        assert any("expected" in f for f in fails), (path.name, cell, fails)
        # up to the next table load: an entry within it now exceeds max_transition
        lib = L.read(path)
        tab = L.cell(lib, cell).group("pin", pin).groups("timing")[0].group("rise_transition")
        nxt = min(x for x in L.table_index(lib, tab)[1] if x > mc)
        fails = damaged(path, cell, pin, nxt, tmp_path)
        assert any("exceeds max_transition" in f for f in fails), (path.name, cell, nxt, fails)


def test_raised_past_ceiling_fails(tmp_path):
    at_ceiling = [(path, name, pg.name(), ceiling) for path in COMMITTED
                  for name, pg, ceiling in output_pins(L.read(path)) if float(pg.attr("max_capacitance")) >= ceiling]
    assert at_ceiling, "no committed pin at its ceiling"
    for path, cell, pin, ceiling in at_ceiling:
        fails = damaged(path, cell, pin, ceiling * JUST_PAST, tmp_path)
        assert any("above the spec's ceiling" in f for f in fails), (path.name, cell, fails)


def test_lowered_too_far_fails(tmp_path):
    for path, cell, pin, mc, _ in lowered():
        fails = damaged(path, cell, pin, mc / JUST_PAST, tmp_path)
        assert any("expected" in f for f in fails), (path.name, cell, fails)
