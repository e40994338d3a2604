"""Planted bugs in the project's own code (a writer, a checker): each is a patch under tests/patches/ whose first lines
say it is a deliberate test bug and what it breaks. A test applies it with `patch -p1` to a copy of the working tree in
its own run folder build/run/planted/<test>_<cell>/ (never to the sources), runs the project's unchanged check on the
copy's output and requires the check to catch it, and the same check to pass the copy without the patch (so it is the
patch that is caught). A patch that no longer applies fails its test, naming the patch.

- tests/patches/liberty_rise_fall_swapped.patch (the Liberty writer, crates/gc-char/src/liberty.rs): the copy's
  gc-char is built before and after the patch (cargo --release -j2 with the copy's own CARGO_TARGET_DIR; the build's
  target/release is copied in first, so only gc-char itself compiles); the cell is characterised once, with the
  unpatched binary, as flow/char.mk does (extracted netlists, every Liberty corner of the spec: `gc-char merge` writes
  every corner), and merged by each binary; the independent bench (tests/bench/resim.py measure: its own decks, the
  comparison checks.resim_check) runs on each Liberty at one corner, session.timing_corner().
- tests/patches/extsim_full_rail_10pct.patch (the extracted-function check, flow/signoff.py): the copy of flow/ runs
  `signoff.py extsim --netlist` on the planted netlist of tests/cases/planted_full_rail.toml (the cell's extraction
  with a resistor from every output to VGND), before and after the patch.

The cell: the logic cell with the fewest inputs, then the fewest sites (cells found by folder); the test id names it,
which puts the tests in that cell's CI stage (flow/stages.py, tests/conftest.py)."""
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, INTENTS, LOGIC, ROOT, SPEC_PATH

sys.path.insert(0, str(ROOT / "tests" / "bench"))
import liberty as L  # noqa: E402
import resim  # noqa: E402
import session  # noqa: E402

PATCHES = ROOT / "tests" / "patches"
LIBERTY_PATCH = PATCHES / "liberty_rise_fall_swapped.patch"
EXTSIM_PATCH = PATCHES / "extsim_full_rail_10pct.patch"
PLANTED_RAIL = ROOT / "tests" / "cases" / "planted_full_rail.toml"
# the full-rail limit that tests/patches/extsim_full_rail_10pct.patch plants (its '+' line)
PLANTED_LIMIT = 0.10
PY = os.environ.get("PYTHON_EXE", sys.executable)

CELL = min(LOGIC, key=lambda c: (len(INTENTS[c]["inputs"]), INTENTS[c]["width_sites"], c))


def run_folder(name):
    """build/run/planted/<name>/, emptied first: one per test."""
    d = BUILD / "run" / "planted" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def copy_tree(dst, parts):
    """The named files and folders of the working tree (uncommitted edits included, build output excluded)."""
    for part in parts:
        src = ROOT / part
        assert src.exists(), f"no {part} in the tree"
        if src.is_dir():
            shutil.copytree(src, dst / part, ignore=shutil.ignore_patterns("__pycache__", "target"))
        else:
            (dst / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / part)


def copy_file(src, dst):
    assert src.is_file(), f"no {src.relative_to(ROOT) if src.is_relative_to(ROOT) else src}: the build did not make it"
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(src, dst)


def apply(patch, tree):
    """Apply a planted bug to the copy; it must say it is one and apply without fuzz."""
    assert shutil.which("patch"), f"tool 'patch' not on PATH: {patch.name} cannot be applied"
    assert patch.is_file(), f"no planted bug {patch.relative_to(ROOT)}"
    first = patch.read_text().splitlines()[0]
    assert first.startswith("DELIBERATE TEST BUG"), \
        f"{patch.relative_to(ROOT)}: its first line must say it is a deliberate test bug"
    p = subprocess.run(["patch", "-p1", "-F0", "--forward", "--batch", "--no-backup-if-mismatch", "-d", str(tree),
                        "-i", str(patch)], capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.relative_to(ROOT)} does not apply to the copy of the tree: {p.stdout}{p.stderr}"


def flow_env(**extra):
    """The caller's environment with the spec named (the copies lie elsewhere than the repo beside ../shared)."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CARGO_TARGET_DIR")}
    return dict(env, GUARDCELL_SPEC=str(SPEC_PATH), **extra)


def sh(args, cwd, env, log):
    """A command in the flow's environment (flow/env.sh: cargo on PATH with an empty HOME, the kit check), as make
    runs it; its output goes to `log`."""
    p = subprocess.run(["bash", "-c", f"source {shlex.quote(str(ROOT / 'flow' / 'env.sh'))} && {shlex.join(args)}"],
                       cwd=cwd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    return p


# ------------------------------------------------------------------------------------------------ the Liberty writer
def delay_tables(lib_dir, corner, name):
    """{(output, related pin, when): {table: rows}} of the cell's timing groups in a Liberty of lib_dir."""
    cg = L.cell(L.read(lib_dir / session.lib_name(corner)), name)
    out = {}
    for og in cg.groups("pin"):
        for tg in og.groups("timing"):
            out[(og.name(), tg.attr("related_pin"), tg.attr("when"))] = {
                k: tg.group(k).table() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return out


@pytest.mark.parametrize("cell", [CELL])
def test_liberty_rise_fall_swap_is_caught(cell):
    """The Liberty writer with cell_rise and cell_fall swapped (tests/patches/liberty_rise_fall_swapped.patch): the
    independent bench fails the patched copy's Liberty on those two tables only and passes the unpatched copy's."""
    run = run_folder(f"liberty_{cell}")
    tree = run / "tree"
    copy_tree(tree, ["Cargo.toml", "Cargo.lock", "crates", "tech", "cells"])
    name = INTENTS[cell]["name"]
    spec = session.spec()
    corners = session.liberty_corners()
    # the extracted netlists the characterisation reads (CHAR_NETLIST=extracted), one per rc of the Liberty corners
    for rc in sorted({spec["corners"][c]["rc"] for c in corners}):
        copy_file(BUILD / "ext" / rc / f"{name}.spice", tree / "build" / "ext" / rc / f"{name}.spice")
    # the dependencies the build compiled: copied, so that the copy compiles gc-char only
    for part in ("deps", "build", ".fingerprint"):
        if (ROOT / "target" / "release" / part).is_dir():
            shutil.copytree(ROOT / "target" / "release" / part, tree / "target" / "release" / part, symlinks=True)
    env = flow_env(GUARDCELL_ROOT=str(tree), CARGO_TARGET_DIR=str(tree / "target"))

    def build(tag):
        p = sh(["cargo", "build", "--release", "--locked", "--offline", "-q", "-j2", "-p", "gc-char"], tree, env,
               run / f"cargo_{tag}.log")
        assert p.returncode == 0, \
            f"cargo build of the {tag} copy failed (log {run / f'cargo_{tag}.log'}): {p.stderr[-3000:]}"
        exe = run / f"gc-char.{tag}"
        shutil.copy2(tree / "target" / "release" / "gc-char", exe)
        return exe

    plain = build("unpatched")
    # one characterisation serves both: the patch changes the writer (merge), not the measurement
    p = sh([str(plain), "cell", cell, "--netlist", "extracted", "--out", str(run / "char"),
            "--run", str(run / "charrun")], tree, env, run / "char.log")
    assert p.returncode == 0, f"gc-char cell {cell} failed in the copy: {p.stdout[-2000:]}{p.stderr[-2000:]}"
    apply(LIBERTY_PATCH, tree)
    bad = build("patched")
    shutil.rmtree(tree / "target")  # the copied build output is large; the two binaries are kept
    libs = {}
    for tag, exe in (("unpatched", plain), ("patched", bad)):
        libs[tag] = run / f"lib_{tag}"
        p = sh([str(exe), "merge", "--in", str(run / "char"), "--out", str(libs[tag]), cell], tree, env,
               run / f"merge_{tag}.log")
        assert p.returncode == 0, f"gc-char merge ({tag}) failed: {p.stdout[-2000:]}{p.stderr[-2000:]}"

    corner = session.timing_corner()
    # the patch does what its first lines say: at every timing group cell_rise and cell_fall swapped, the rest as before
    good_t, bad_t = delay_tables(libs["unpatched"], corner, name), delay_tables(libs["patched"], corner, name)
    assert good_t and set(good_t) == set(bad_t), (sorted(good_t), sorted(bad_t))
    for key, g in good_t.items():
        b = bad_t[key]
        assert (b["cell_rise"], b["cell_fall"]) == (g["cell_fall"], g["cell_rise"]), \
            f"{key}: the tables are not swapped"
        assert (b["rise_transition"], b["fall_transition"]) == (g["rise_transition"], g["fall_transition"]), key

    reps = {}
    for tag, d in libs.items():
        try:
            reps[tag], _ = resim.measure(cell, corner, d, session.SPOT_POINTS, run / f"bench_{tag}")
        except resim.bench.BenchError as e:
            pytest.fail(f"the bench could not run on the {tag} copy's Liberty: {e}")
        assert reps[tag]["netlist"] == "extracted", reps[tag]["netlist"]
    good = reps["unpatched"]
    assert good["pass"], f"the unpatched copy's Liberty fails the bench: {good['fails'][:10]}"
    fails = reps["patched"]["fails"]
    assert fails, f"{LIBERTY_PATCH.name}: the bench passes the Liberty with cell_rise and cell_fall swapped"
    kinds = {m.group(1) if (m := re.search(r" (\w+)\[\d+\]\[\d+\]:", f)) else f for f in fails}
    assert kinds == {"cell_rise", "cell_fall"}, f"the bench names other failures than the swapped tables: {fails[:10]}"


# ------------------------------------------------------------------------------------- the extracted-function check
def with_resistors(text, top, outputs, ohm):
    """The netlist with a resistor from every output of .subckt top to VGND, before its .ends."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}(\s|$)", l, re.I)), None)
    assert start is not None, f"no .subckt {top}"
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    assert end is not None, f".subckt {top} has no .ends"
    ports = lines[start].split()[2:]
    assert "VGND" in ports and set(outputs) <= set(ports), (ports, outputs)
    cards = [f"Rplanted_{o} {o} VGND {ohm:g}" for o in outputs]
    return "\n".join(lines[:end] + cards + lines[end:]) + "\n"


@pytest.mark.parametrize("cell", [CELL])
def test_extsim_full_rail_10pct_is_caught(cell):
    """The extracted-function check with the full-rail limit read as 10 % (tests/patches/extsim_full_rail_10pct.patch):
    the planted netlist, whose outputs settle between the spec's full_rail_fraction and 10 % of VDD off their rail,
    fails the unpatched copy's check and passes the patched copy's: the planted case catches the bug."""
    run = run_folder(f"extsim_{cell}")
    tree = run / "tree"
    copy_tree(tree, ["flow", "cells", "tech"])
    spec = session.spec()
    frac = spec["characterisation"]["full_rail_fraction"]
    assert frac < PLANTED_LIMIT, (frac, PLANTED_LIMIT)
    corners = [c for c, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])]
    assert corners, "the spec has no post-extraction-function corner"
    # the spec's driving cell drives every input: its extraction at each rc, in the copy's build/ext
    drv = spec["block"]["sdc"]["driving_cell"]
    for rc in sorted({spec["corners"][c]["rc"] for c in corners}):
        copy_file(BUILD / "ext" / rc / f"{drv}.spice", tree / "build" / "ext" / rc / f"{drv}.spice")
    name, outputs = INTENTS[cell]["name"], INTENTS[cell]["outputs"]
    src = BUILD / "ext" / spec["corners"][corners[0]]["rc"] / f"{name}.spice"
    assert src.is_file(), f"no {src.relative_to(ROOT)}: the build did not extract {cell}"
    with open(PLANTED_RAIL, "rb") as f:
        ohm = float(tomllib.load(f)["resistor_ohm"])
    planted = run / f"{name}.spice"
    planted.write_text(with_resistors(src.read_text(), name, outputs, ohm))

    def check(tag):
        log = run / f"extsim_{tag}.log"
        p = subprocess.run([PY, str(tree / "flow" / "signoff.py"), "extsim", cell, "--netlist", str(planted),
                            "--tag", tag], cwd=tree, env=flow_env(), capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        log.write_text(p.stdout + p.stderr)
        assert p.returncode in (0, 1), \
            f"the {tag} copy's check could not run (exit {p.returncode}): {p.stderr[-3000:]}"
        rep = json.loads((tree / "build" / "reports" / "extsim" / f"{tag}.json").read_text())
        assert rep["pass"] == (p.returncode == 0), (p.returncode, rep["pass"])
        return rep, json.loads((tree / "build" / "run" / "extsim" / tag / "results.json").read_text())

    before, results = check("unpatched")
    assert not before["pass"], f"the unpatched check passes the planted netlist {planted}: {before['detail']}"
    # the planted case lies in the window the bug opens: at every corner each output is off its rail by more than the
    # spec's fraction and less than the planted limit, and only the outputs that should be high fail
    for corner in corners:
        for sig, dev in before["figure"]["per_corner"][corner].items():
            assert frac < dev < PLANTED_LIMIT, (f"{corner} {sig}: deviation {dev} of VDD, not between the spec's "
                                                f"{frac} and {PLANTED_LIMIT} (resistor_ohm of {PLANTED_RAIL.name})")
    failed = [r for r in results if not r["pass"]]
    assert failed and all(r["role"] == "output" and r["expect"] == 1 for r in failed), failed[:5]
    apply(EXTSIM_PATCH, tree)
    after, _ = check("patched")
    assert f"limit {PLANTED_LIMIT} of VDD" in after["detail"], after["detail"]
    assert after["pass"], (f"{EXTSIM_PATCH.name}: the check with the limit read as {PLANTED_LIMIT} still fails the "
                           f"planted netlist, so the planted case does not catch the bug: {after['detail']}")


def test_every_planted_bug_has_its_test():
    """Every patch under tests/patches/ says on its first line that it is a deliberate test bug and is one that a
    test of this module applies: a planted bug without its test would catch nothing."""
    found = sorted(PATCHES.glob("*.patch"))
    assert found, f"no planted bug under {PATCHES.relative_to(ROOT)}/"
    for p in found:
        assert p.read_text().startswith("DELIBERATE TEST BUG"), \
            f"{p.relative_to(ROOT)}: first line {p.read_text().splitlines()[:1]}"
    assert set(found) == {LIBERTY_PATCH, EXTSIM_PATCH}, [p.name for p in found]
