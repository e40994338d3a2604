"""gc-char's error paths: an ngspice failure stops the cell with a non-zero exit and a message naming the cell,
corner, arc and point (tests/cases/char_*.spice are damaged inv_1 netlists); no kit -> "nokit"."""
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GC_CHAR = ROOT / "target" / "release" / "gc-char"
CASES = ROOT / "tests" / "cases"


def gc_char(args, tmp_path, env=None):
    assert GC_CHAR.is_file(), "no target/release/gc-char: run `make setup` (cargo build --release)"
    e = dict(os.environ, **(env or {}))
    # its own run folder (the trimmed models), not the build's build/run/char/<cell>/ that other modules read
    run = ["--run", str(tmp_path / "run")] if args[:1] == ["cell"] else []
    return subprocess.run([str(GC_CHAR), *args, *run, "--out", str(tmp_path)], capture_output=True, text=True,
                          cwd=ROOT, env=e, timeout=600)


def corner():
    import sys
    sys.path.insert(0, str(ROOT / "tests" / "bench"))
    import session
    return session.timing_corner()


@pytest.mark.parametrize("case,words", [
    ("stuck_output", ["measure did not trigger", "arc A->Y", "point slew", "load"]),
    # a node with no capacitance at all: the step collapses and the run is halted at the policy's point limit
    ("step_collapse", ["halted after", "time points", "max_points", "arc A->Y", "point slew", "load"]),
    ("singular", ["arc A->Y", "point slew", "load", "tran"]),
    ("missing_model", ["loading models and netlist", "unknown subckt"]),
])
def test_ngspice_failure_names_cell_corner_arc_point(case, words, tmp_path):
    c = corner()
    p = gc_char(["cell", "inv_1", "--netlist", str(CASES / f"char_{case}.spice"), "--corner", c], tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    msg = p.stderr
    for w in ["cell guardcell__inv_1", f"corner {c}"] + words:
        assert w in msg, f"{w!r} not in: {msg}"
    assert not (tmp_path / "guardcell__inv_1.json").exists(), "a failed cell must not leave results"


def test_nokit(tmp_path):
    empty = tmp_path / "kit"
    empty.mkdir()
    p = gc_char(["cell", "inv_1", "--corner", corner()], tmp_path, env={"PDK_ROOT": str(empty)})
    assert p.returncode != 0 and "nokit" in p.stderr, p.stderr


def test_bad_arguments(tmp_path):
    assert gc_char(["frobnicate"], tmp_path).returncode == 2
    p = gc_char(["cell", "inv_1", "--corner", "no_such_corner"], tmp_path)
    assert p.returncode == 1 and "no_such_corner" in p.stderr


def pass_cell():
    """A logic cell with pass inputs (an input net at a device source or drain of its schematic), found by folder."""
    import re
    import sys
    sys.path.insert(0, str(ROOT / "flow"))
    import signoff
    for d in sorted((ROOT / "cells").iterdir()):
        if not (d / "cell.toml").is_file():
            continue
        c = signoff.load_cell(d.name)
        if c["kind"] != "logic":
            continue
        for line in signoff.schematic(d.name).read_text().splitlines():
            w = line.split()
            if w and w[0][:1] in "Xx" and len(w) > 4 and (w[1] in c["inputs"] or w[3] in c["inputs"]):
                return d.name, c
    pytest.fail("no cell with pass inputs under cells/ (cplxor2_1 has A and B): nothing to test the driver error on")


def test_driver_that_reaches_no_pin_transition_names_cell_pin_corner(tmp_path):
    """A pass-input cell driven through a driver whose output never rises stops at the first arc with a message
    naming the cell, the corner, the arc and its pin (tests/cases/char_driver_stuck.spice)."""
    short, c = pass_cell()
    corner_ = corner()
    # the cell's extracted netlist (a schematic's devices carry no diffusion geometry: tests/cases/char_step_collapse)
    p = gc_char(["cell", short, "--driver", str(CASES / "char_driver_stuck.spice"),
                 "--corner", corner_], tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    for w in [f"cell {c['name']}", f"corner {corner_}", "arc ", " pin ", "cannot reach a pin transition"]:
        assert w in p.stderr, f"{w!r} not in: {p.stderr}"
    assert not (tmp_path / f"{c['name']}.json").exists(), "a failed cell must not leave results"
