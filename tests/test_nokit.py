"""Without the kit (PDK_ROOT unset or pointing at an empty folder), set-up, the build and .ci/run stop with a message
containing "nokit"."""
import os
import subprocess

import pytest

from conftest import ROOT


def test_nokit_setup_stops(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run(["bash", str(ROOT / "flow/setup.sh")], env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in p.stderr


def test_nokit_make_stops(tmp_path):
    """The build itself (not only set-up) refuses to run without the kit."""
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run(["make", "-C", str(ROOT), "-n", "library"], env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in (p.stdout + p.stderr)


def ci_run(tmp_path, kit):
    """.ci/run in a bare environment (PATH, an empty HOME; PDK_ROOT = kit, or unset for None), with `make` and
    PYTHON_EXE replaced by stubs that only record their call: no build or table runs here, whatever .ci/run does.
    -> (completed process, make's recorded arguments or None)."""
    stub, home = tmp_path / "bin", tmp_path / "home"
    stub.mkdir()
    home.mkdir()
    mark = tmp_path / "make_called"
    (stub / "make").write_text(f'#!/bin/sh\necho "$*" > "{mark}"\n')
    (stub / "python_stub").write_text("#!/bin/sh\nexit 0\n")
    for f in stub.iterdir():
        f.chmod(0o755)
    env = {"PATH": f"{stub}:{os.environ['PATH']}", "HOME": str(home), "PYTHON_EXE": str(stub / "python_stub")}
    if kit is not None:
        env["PDK_ROOT"] = str(kit)
    p = subprocess.run(["env", "-i", *(f"{k}={v}" for k, v in env.items()), "bash", str(ROOT / ".ci/run")],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    return p, (mark.read_text() if mark.exists() else None)


@pytest.mark.parametrize("case", ["unset", "empty"])
def test_nokit_ci_stops_before_make(tmp_path, case):
    """.ci/run without the kit (PDK_ROOT unset, or a folder with no sky130A in it) stops at once: a message
    containing "nokit", a non-zero exit, and make never started (no fallback to a place on the machine)."""
    kit = None
    if case == "empty":
        kit = tmp_path / "kit"
        kit.mkdir()
    p, make_args = ci_run(tmp_path, kit)
    assert p.returncode != 0, p.stdout + p.stderr
    assert "nokit" in p.stderr, p.stderr
    assert make_args is None, f".ci/run started make ({make_args.strip()}) without the kit"


def test_ci_with_kit_reaches_make(tmp_path):
    """Just past the check: a PDK_ROOT holding $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc passes it, and
    .ci/run goes on to the README's test command (the stub make)."""
    rc = tmp_path / "kit" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    p, make_args = ci_run(tmp_path, tmp_path / "kit")
    assert "nokit" not in p.stdout + p.stderr, p.stderr
    assert make_args is not None and make_args.split()[-1] == "test", (make_args, p.stderr)
    assert p.returncode == 0, p.stdout + p.stderr
