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
