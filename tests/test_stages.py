"""CI in the mission's order (flow/stages.py, tests/cases/mission.toml): which stage holds each cell and block, that
`pytest --stage N` splits the suite without loss or overlap, and that a failing stage stops the later ones and names
itself (make and pytest replaced by stand-ins that fail on purpose)."""
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from conftest import CELLS, ROOT

sys.path.insert(0, str(ROOT / "flow"))
import stages  # noqa: E402


def test_first_deliverable_is_stage_one():
    cs, bs, last = stages.assign()
    with open(stages.MISSION, "rb") as f:
        m = tomllib.load(f)
    first = [c for c, v in m["cells"].items() if v["group"] == "first"]
    assert last == 3
    for c in first:
        if c in cs:
            assert cs[c] == 1, c
    for c in CELLS:
        assert c in cs, c
    # tap and fill go with the earliest block; a block the mission names is in its group's stage
    assert bs.get("eq16") == 1
    kinds = stages.cells()
    assert all(cs[c] == min(bs.values()) for c, k in kinds.items() if k in ("tap", "fill"))


def test_item_stage_is_the_latest_named():
    cs = {"a": 1, "b": 3}
    bs = {"blk": 2}
    for names in (["a", "b"], ["b", "a"]):
        assert stages.item_stage(names, cs, bs) == 3
    assert stages.item_stage(["a", "blk"], cs, bs) == 2
    assert stages.item_stage(["zzz"], cs, bs) is None


def test_garbled_mission_stops(tmp_path, monkeypatch):
    bad = tmp_path / "mission.toml"
    bad.write_text('[stages]\n1 = ["first"]\n[cells]\ninv_1 = { group = "nowhere", kind = "static" }\n')
    monkeypatch.setattr(stages, "MISSION", bad)
    with pytest.raises(stages.StageError, match="nowhere"):
        stages.mission()
    bad.write_text('[stages]\n1 = ["first"]\n2 = ["first"]\n')
    with pytest.raises(stages.StageError, match="two stages"):
        stages.mission()
    bad.write_text("[stages\n")
    with pytest.raises(stages.StageError, match="mission.toml"):
        stages.mission()


def _collected(stage):
    args = [sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"]
    if stage is not None:
        args.append(f"--stage={stage}")
    r = subprocess.run(args, capture_output=True, text=True, cwd=ROOT)
    assert r.returncode in (0, 5), r.stdout[-2000:] + r.stderr[-2000:]
    return {ln for ln in r.stdout.splitlines() if "::" in ln}


def test_stages_split_the_suite():
    whole = _collected(None)
    parts = [_collected(n) for n in (1, 2, 3)]
    assert whole and set().union(*parts) == whole
    for i in range(3):
        for j in range(i + 1, 3):
            assert not parts[i] & parts[j]
    assert any("eq16" in t for t in parts[0]) and not any("eq16" in t for t in parts[2])


def _fake_tools(tmp_path, make_rc, pytest_rc, rust_rc=0):
    b = tmp_path / "bin"
    b.mkdir()
    (b / "make").write_text(f"#!/bin/sh\necho fake make \"$@\"\n[ \"$1\" = rust-test ] && exit {rust_rc}\nexit {make_rc}\n")
    (b / "python").write_text(f"#!/bin/sh\necho fake pytest \"$@\"\nexit {pytest_rc}\n")
    for f in b.iterdir():
        f.chmod(0o755)
    env = dict(os.environ, PATH=f"{b}:{os.environ['PATH']}", PYTHON_EXE=str(b / "python"))
    env.pop("MAKEFLAGS", None)
    return env


@pytest.mark.parametrize("make_rc, pytest_rc, where", [(2, 0, "make"), (0, 1, "pytest")])
def test_failing_stage_stops_the_later_ones(tmp_path, make_rc, pytest_rc, where):
    env = _fake_tools(tmp_path, make_rc, pytest_rc)
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "stages.py"), "run", "--jobs", "1"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 1
    assert f"ci: stage 1 (first) failed: {where}" in r.stdout
    assert "CI stage 2" not in r.stdout and "CI stage 3" not in r.stdout


def test_passing_stages_run_in_order(tmp_path):
    env = _fake_tools(tmp_path, 0, 0)
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "stages.py"), "run", "--jobs", "1"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 0, r.stdout
    out = r.stdout
    assert out.index("CI stage 1") < out.index("CI stage 2") < out.index("CI stage 3")
    assert "fake make -k -j1 library STAGE=1" in out and "--stage=1" in out
    # the Rust tests run once, first in stage 1
    assert out.count("fake make rust-test") == 1
    assert out.index("CI stage 1") < out.index("fake make rust-test CARGO_JOBS=1") < out.index("library STAGE=1")


def test_failing_rust_tests_stop_stage_one(tmp_path):
    env = _fake_tools(tmp_path, 0, 0, rust_rc=101)
    r = subprocess.run([sys.executable, str(ROOT / "flow" / "stages.py"), "run", "--jobs", "1"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 1
    assert "ci: stage 1 (first) failed: make rust-test (cargo test --workspace) exited 101" in r.stdout
    assert "library STAGE=1" not in r.stdout and "fake pytest" not in r.stdout and "CI stage 2" not in r.stdout


def test_rust_tests_cover_the_workspace():
    """make rust-test runs the tests of the whole workspace, and the workspace holds every crate folder."""
    text = (ROOT / "Makefile").read_text()
    rule = text[text.index("\nrust-test:"):].split("\n\n")[0]
    assert "cargo test --workspace" in rule and "--locked" in rule, rule
    with open(ROOT / "Cargo.toml", "rb") as f:
        members = tomllib.load(f)["workspace"]["members"]
    assert sorted(members) == sorted(f"crates/{d.name}" for d in (ROOT / "crates").iterdir() if (d / "Cargo.toml").is_file())
