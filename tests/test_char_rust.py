"""gc-char's Rust unit tests (Liberty function parser and arcs, number format, crossing/integral measures)."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_gc_char_unit_tests():
    p = subprocess.run(["bash", "-c", "source flow/env.sh && cargo test --release --locked -q -p gc-char 2>&1"],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0 and "test result: ok" in p.stdout, p.stdout[-3000:]
