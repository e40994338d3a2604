"""Bench runs shared by the test files of one pytest process (each runs once, two ngspice at a time)."""
import functools
import os
import pathlib
import tomllib
from concurrent.futures import ThreadPoolExecutor

import bench
import liberty as L

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC_PATH = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
LIB_DIR = ROOT / "lib"
REGEN_DIR = ROOT / "build" / "lib"


def spec():
    with open(SPEC_PATH, "rb") as f:
        return tomllib.load(f)


def cell_intents():
    """{name: intent} of every cell (cells/<cell>/cell.toml), the folder name added as "short"."""
    out = {}
    for d in sorted((ROOT / "cells").iterdir()):
        t = d / "cell.toml"
        if t.is_file():
            with open(t, "rb") as f:
                c = tomllib.load(f)
            out[c["name"]] = dict(c, short=d.name)
    return out


def logic_cells():
    """(short, name) of every logic cell (cells/<cell>/cell.toml kind = logic)."""
    return [(c["short"], n) for n, c in cell_intents().items() if c.get("kind") == "logic"]


def lib_name(corner):
    return f"{spec()['library']['name']}__{corner}.lib"


def timing_corner():
    """The Liberty the bench re-simulates: the tt process corner at the lowest temperature."""
    cs = [(v["temperature_c"], k) for k, v in spec()["corners"].items()
          if v["process"] == "tt" and ({"timing", "leakage"} & set(v["use"]))]
    return min(cs)[1]


def leakage_corners():
    return sorted(k for k, v in spec()["corners"].items() if "leakage" in v["use"])


# the table corners and the middle: the points re-simulated at the other timing corners
SPOT_POINTS = ((0, 0), (0, 6), (3, 3), (6, 0), (6, 6))


def other_timing_corners():
    return sorted(k for k, v in spec()["corners"].items() if "timing" in v["use"] and k != timing_corner())


@functools.lru_cache(maxsize=None)
def results(corner, arcs=True):
    """Bench results for every logic cell of the committed Liberty at a corner, against its conditions:
    every table point of every arc when arcs is True, the SPOT_POINTS when "spot", else the leakage
    states only. A logic cell missing from the Liberty has no result (the tests name it)."""
    gmin = spec()["characterisation"]["leakage_gmin"]
    lib = LIB_DIR / lib_name(corner)
    pts = "all" if arcs is True else (list(SPOT_POINTS) if arcs == "spot" else [])
    in_lib = {g.name() for g in L.read(lib).groups("cell")}
    cells = [(s, n) for s, n in logic_cells() if n in in_lib]
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {name: ex.submit(bench.resim_cell, str(lib), name, short, pts,
                                ROOT / "build" / "run" / "bench" / f"{short}_{corner}", gmin)
                for short, name in cells}
        return {name: f.result() for name, f in futs.items()}
