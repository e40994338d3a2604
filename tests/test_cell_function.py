"""cell.toml's `function`: a string for a one-output cell, or a table with one Liberty function per output
(cplxor2_1: { X = "A^B", Y = "!(A^B)" }). Both readers, gc-char's (crates/gc-char/src/spec.rs) and the flow's
(flow/signoff.py load_cell), read every cell of cells/ and refuse each bad case of tests/cases/function_*.toml with
`<file>: function: ...`."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import session  # noqa: E402
import signoff  # noqa: E402

GC_CHAR = ROOT / "target" / "release" / "gc-char"
CASES = sorted((ROOT / "tests" / "cases").glob("function_*.toml"))
LOGIC = sorted(s for s, _ in session.logic_cells())


def fake_repo(tmp_path, case):
    """A repo holding one cell, cells/bad/cell.toml = the case."""
    repo = tmp_path / "repo"
    (repo / "cells" / "bad").mkdir(parents=True)
    shutil.copy(case, repo / "cells" / "bad" / "cell.toml")
    (repo / "Cargo.toml").write_text("")
    return repo


def gc_char(args, tmp_path, root=None):
    assert GC_CHAR.is_file(), "no target/release/gc-char: run `make setup` (cargo build --release)"
    env = dict(os.environ, GUARDCELL_SPEC=str(session.SPEC_PATH))
    if root:
        env["GUARDCELL_ROOT"] = str(root)
    # its own run folder (the trimmed models), not the build's build/run/char/<cell>/ that other modules read
    return subprocess.run([str(GC_CHAR), *args, "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)


def test_cases_exist():
    assert len(CASES) >= 7, [c.name for c in CASES]


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_gc_char_refuses(case, tmp_path):
    repo = fake_repo(tmp_path, case)
    p = gc_char(["cell", "bad", "--netlist", "schematic"], tmp_path, root=repo)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"{repo}/cells/bad/cell.toml: function: " in p.stderr, p.stderr


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_load_cell_refuses(case, tmp_path, monkeypatch):
    monkeypatch.setattr(signoff, "ROOT", fake_repo(tmp_path, case))
    with pytest.raises(signoff.StepError, match=r"^cells/bad/cell\.toml: function: "):
        signoff.load_cell("bad")


@pytest.mark.parametrize("cell", LOGIC)
def test_every_logic_cell_reads(cell, tmp_path):
    """load_cell gives one function per output; gc-char reads the intent too (it gets as far as the corner)."""
    c = signoff.load_cell(cell)
    assert list(c["functions"]) == c["outputs"], c["functions"]
    p = gc_char(["cell", cell, "--corner", "no_such_corner"], tmp_path)
    assert p.returncode == 1 and "--corner no_such_corner" in p.stderr, p.stderr
