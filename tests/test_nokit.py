"""With PDK_ROOT pointing at an empty folder, the flow stops with a message containing "nokit"."""
import os
import subprocess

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
