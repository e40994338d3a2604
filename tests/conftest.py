"""Shared pytest helpers: the repo root, the sign-off spec, the rule table and the gate reports."""
import json
import os
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC_PATH = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))


sys.path.insert(0, str(ROOT / "tests" / "bench"))
sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402  (the one reader of the blocks, blocks/<block>/config.toml)
import session  # noqa: E402  (the one reader of the cells' intent, cells/<cell>/cell.toml)

# {folder: intent} of every cell: cells are found by folder, never by name
INTENTS = {c["short"]: c for c in session.cell_intents().values()}
CELLS = list(INTENTS)
LOGIC = [c for c, i in INTENTS.items() if i.get("kind") == "logic"]
# the cells crates/gc-cells draws from a [layout] plan: logic and sequential (the layout sign-off steps run on them)
DRAWN = [c for c, i in INTENTS.items() if i.get("kind") in ("logic", "sequential")]


def block_run(block):
    """(build folder, top module) of a block: its files there are named after the top."""
    b = blockflow.block_info(block)
    return b["dir"], b["top"]


def unmet_rows():
    """tests/unmet.toml, the one list of figures not yet met: {id: row}; every row has its six keys."""
    with open(ROOT / "tests" / "unmet.toml", "rb") as f:
        rows = tomllib.load(f).get("unmet", [])
    for r in rows:
        for key in ("id", "what", "figure", "target", "gate", "since"):
            assert key in r, f"tests/unmet.toml: a row without '{key}': {r}"
    return {r["id"]: r for r in rows}


def load_spec():
    with open(SPEC_PATH, "rb") as f:
        return tomllib.load(f)


def load_rules():
    with open(ROOT / "tech" / "rules.toml", "rb") as f:
        return tomllib.load(f)


def report(step, name):
    """The JSON report a gate wrote for one cell (or block) in build/reports/<step>/<name>.json."""
    p = BUILD / "reports" / step / f"{name}.json"
    assert p.exists(), f"no report {p.relative_to(ROOT)}: the gate did not run"
    return json.loads(p.read_text())


@pytest.fixture(scope="session")
def spec():
    return load_spec()


@pytest.fixture(scope="session")
def rules():
    return load_rules()


# -- time records of the stage table (tests/stage_table.py): wall and CPU seconds of every test, summed per module
#    into build/reports/time/pytest/<worker>-<pid>.json (one file per pytest process; worker "main" without xdist;
#    `make test` clears the folder first)
import resource  # noqa: E402
import time  # noqa: E402

_TIMES = {}
# CPU seconds per cell folder a test names (the CI budget's per-cell share); "" = tests that name no cell
_CELL_CPU = {}


def _cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    w0, c0 = time.time(), _cpu()
    yield
    m = _TIMES.setdefault(item.location[0], {"wall": 0.0, "cpu": 0.0, "tests": 0, "start": w0, "end": w0})
    m["wall"] += time.time() - w0
    cpu = _cpu() - c0
    m["cpu"] += cpu
    named = sorted(_named(item) & set(CELLS))
    for c in named or [""]:
        _CELL_CPU[c] = _CELL_CPU.get(c, 0.0) + cpu / max(len(named), 1)
    m["tests"] += 1
    m["end"] = time.time()


def pytest_sessionfinish(session, exitstatus):
    if not _TIMES:
        return
    d = BUILD / "reports" / "time" / "pytest"
    d.mkdir(parents=True, exist_ok=True)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    (d / f"{worker}-{os.getpid()}.json").write_text(json.dumps({"worker": worker, "modules": _TIMES, "cells": _CELL_CPU}, indent=1))


# -- CI stages (flow/stages.py): `pytest --stage N` runs the tests of stage N's cells and blocks; a test that names no
#    cell or block is library-wide and runs with the last stage that holds one
sys.path.insert(0, str(ROOT / "flow"))
import stages as _stages  # noqa: E402


def pytest_addoption(parser):
    parser.addoption("--stage", type=int, default=None, help="run only the tests of this CI stage (flow/stages.py)")


def _named(item):
    """The cell folders, cell names and block folders that a test's parameters and id name."""
    words = set()
    spec = getattr(item, "callspec", None)
    texts = [str(v) for v in spec.params.values()] if spec else []
    texts.append(item.nodeid.split("[", 1)[1] if "[" in item.nodeid else "")
    import re
    for t in texts:
        for w in re.split(r"[^A-Za-z0-9_]+", t):
            w = w.split("__", 1)[1] if w.startswith("guardcell__") else w
            # every leading part too: "eq16_mapped" names eq16, "inv_1_tt_025C_3v30" names inv_1
            parts = w.split("_")
            words.update("_".join(parts[:k]) for k in range(1, len(parts) + 1))
    return words


def pytest_collection_modifyitems(config, items):
    n = config.getoption("--stage")
    if n is None:
        return
    cs, bs, _ = _stages.assign()
    lib = _stages.library_stage()
    keep, drop = [], []
    for it in items:
        s = _stages.item_stage(_named(it), cs, bs)
        (keep if (s if s is not None else lib) == n else drop).append(it)
    if drop:
        config.hook.pytest_deselected(items=drop)
    items[:] = keep


def lvs_kl_copy(cell, text, tag, tmp_path):
    """KLayout LVS (flow/klayout/lvs_kl.py, unchanged) of a drawn cell against a CDL copy holding `text`; its report
    (a tool that could not run fails here, never reads as a verdict)."""
    import subprocess
    cdl = tmp_path / f"{tag}.cdl"
    cdl.write_text(text)
    rep = tmp_path / "reports"
    p = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(ROOT / "flow" / "klayout" / "lvs_kl.py"),
                        cell, "--cdl", str(cdl), "--tag", tag, "--reports", str(rep)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode in (0, 1), f"lvs_kl.py could not run: {p.stdout}{p.stderr}"
    r = json.loads((rep / "lvs_klayout" / f"{tag}.json").read_text())
    assert r["pass"] == (p.returncode == 0)
    return r
