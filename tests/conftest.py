"""Shared pytest helpers: the repo root, the sign-off spec, the rule table and the gate reports."""
import json
import os
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC_PATH = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))


def _intents():
    """{folder: intent} of every cell folder cells/<cell>/cell.toml (cells are found by folder, never by name)."""
    out = {}
    for t in sorted((ROOT / "cells").glob("*/cell.toml")):
        with open(t, "rb") as f:
            out[t.parent.name] = tomllib.load(f)
    return out


INTENTS = _intents()
CELLS = list(INTENTS)
LOGIC = [c for c, i in INTENTS.items() if i.get("kind") == "logic"]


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
