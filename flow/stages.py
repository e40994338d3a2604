"""CI in the mission's order (tests/cases/mission.toml [stages]): stage 1, the first deliverable's cells, the tap and
the routed block that uses them; stage 2, sequential cells; stage 3, every other cell and block. Each stage builds
what it holds and everything of the stages before (`make library STAGE=N`), then runs the tests of its cells and
blocks (`pytest --stage N`, tests/conftest.py); the library-wide tests run with the last stage that holds a cell.
Stage 1 starts with the tests of every Rust crate (`make rust-test`: cargo test --workspace). A stage that fails stops
the later ones and names itself.

A cell's stage is its mission group's; a cell the mission does not list is in the last stage; tap and fill cells go
with the earliest block (every block places them). A block's stage is its mission group's, else the latest stage of
its required_cells (blocks/<block>/config.toml), else the last stage.

  python3 flow/stages.py list                 the stages with their cells and blocks
  python3 flow/stages.py cells --upto N       the cell folders of stages 1..N (make's STAGE filter)
  python3 flow/stages.py blocks --upto N      the block folders of stages 1..N
  python3 flow/stages.py run [--jobs J] [--pytest-args ...]   CI: every stage in order (make test)
"""
import argparse
import json
import os
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
MISSION = ROOT / "tests" / "cases" / "mission.toml"


class StageError(Exception):
    pass


def _toml(p):
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StageError(f"{p}: {e}")


def mission():
    m = _toml(MISSION)
    try:
        stages = {int(k): list(v) for k, v in m["stages"].items()}
    except (KeyError, TypeError, ValueError) as e:
        raise StageError(f"tests/cases/mission.toml: [stages] must map stage numbers to lists of groups ({e!r})")
    group_stage = {}
    for n, groups in stages.items():
        for g in groups:
            if g in group_stage:
                raise StageError(f"tests/cases/mission.toml: [stages] group {g} is in two stages")
            group_stage[g] = n
    for sect in ("cells", "blocks"):
        for name, item in m.get(sect, {}).items():
            if not isinstance(item, dict) or item.get("group") not in group_stage:
                raise StageError(f"tests/cases/mission.toml: [{sect}] {name}: group {item.get('group')!r} "
                                 "is in no stage of [stages]" if isinstance(item, dict) else f"[{sect}] {name}: not a table")
    return m, group_stage, max(stages)


def cells():
    """{folder: kind} of every cell (cells/<cell>/cell.toml)."""
    out = {}
    for t in sorted((ROOT / "cells").glob("*/cell.toml")):
        out[t.parent.name] = _toml(t).get("kind", "")
    return out


def blocks():
    """{folder: config} of every block (blocks/<block>/config.toml; GUARDCELL_BLOCKS overrides the folder)."""
    d = pathlib.Path(os.environ.get("GUARDCELL_BLOCKS", ROOT / "blocks"))
    return {t.parent.name: _toml(t) for t in sorted(d.glob("*/config.toml"))}


def assign():
    """({cell: stage}, {block: stage}, last stage)."""
    m, gs, last = mission()
    mc, mb = m.get("cells", {}), m.get("blocks", {})
    cs = {c: gs[mc[c]["group"]] if c in mc else last for c in cells()}
    bs = {}
    for b, cfg in blocks().items():
        if b in mb:
            bs[b] = gs[mb[b]["group"]]
        else:
            req = cfg.get("block", {}).get("required_cells", [])
            bs[b] = max((cs.get(c, last) for c in req), default=last)
    first_block = min(bs.values(), default=last)
    for c, kind in cells().items():
        if kind in ("tap", "fill"):
            cs[c] = min(cs[c], first_block)
    return cs, bs, last


def upto(kind, n):
    cs, bs, _ = assign()
    src = cs if kind == "cells" else bs
    return [x for x, s in src.items() if s <= n]


def library_stage():
    """The stage whose pytest run holds the library-wide tests: the last one that holds a cell or block."""
    cs, bs, _ = assign()
    return max(list(cs.values()) + list(bs.values()), default=1)


def item_stage(names, cs=None, bs=None):
    """The stage of a test that names these cells or blocks (folders or guardcell__<cell>): the latest of them;
    None for a test that names none (library-wide)."""
    if cs is None:
        cs, bs, _ = assign()
    hit = [cs[n] for n in names if n in cs] + [bs[n] for n in names if n in bs]
    return max(hit) if hit else None


def run(jobs, pytest_args):
    m, gs, last = mission()
    cs, bs, _ = assign()
    lib = library_stage()
    py = os.environ.get("PYTHON_EXE") or sys.executable
    times = []
    for n in range(1, last + 1):
        groups = [g for g, s in gs.items() if s == n]
        own_c = sorted(c for c, s in cs.items() if s == n)
        own_b = sorted(b for b, s in bs.items() if s == n)
        print(f"\n== CI stage {n} ({', '.join(groups)}): cells {' '.join(own_c) or '-'}; blocks {' '.join(own_b) or '-'} ==",
              flush=True)
        t0 = time.time()
        # its own job count, never the calling make's jobserver
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        if n == 1:
            # the Rust crates' own tests first: a failing one fails CI before any cell is built
            rc = subprocess.call(["make", "rust-test", f"CARGO_JOBS={jobs}"], cwd=ROOT, env=env)
            if rc != 0:
                times.append({"stage": n, "groups": groups, "cells": own_c, "blocks": own_b,
                              "make_s": time.time() - t0, "pytest_s": 0.0})
                _write(times)
                print(f"ci: stage {n} ({', '.join(groups)}) failed: make rust-test (cargo test --workspace) exited {rc}",
                      flush=True)
                return 1
        if not own_c and not own_b:
            print(f"stage {n}: no cell or block of {', '.join(groups)} is built yet: nothing to build or test "
                  "(tests/unmet.toml lists what is missing)", flush=True)
            times.append({"stage": n, "groups": groups, "cells": [], "blocks": [], "make_s": time.time() - t0,
                          "pytest_s": 0.0})
            continue
        # -k: a step that cannot run in one cell or block never stops the other cells' and blocks' gates from
        # running and being reported; make still exits non-zero and the stage fails
        rc = subprocess.call(["make", "-k", f"-j{jobs}", "library", f"STAGE={n}"], cwd=ROOT, env=env)
        t1 = time.time()
        rec = {"stage": n, "groups": groups, "cells": own_c, "blocks": own_b, "make_s": t1 - t0, "pytest_s": 0.0}
        times.append(rec)
        if rc != 0:
            _write(times)
            print(f"ci: stage {n} ({', '.join(groups)}) failed: make library STAGE={n} exited {rc}", flush=True)
            return 1
        cmd = [py, "-m", "pytest", "-q", "tests", f"--stage={n}"] + pytest_args
        print(" ".join(cmd) + (" (the library-wide tests too)" if n == lib else ""), flush=True)
        rc = subprocess.call(cmd, cwd=ROOT)
        rec["pytest_s"] = time.time() - t1
        _write(times)
        if rc != 0:
            print(f"ci: stage {n} ({', '.join(groups)}) failed: pytest exited {rc}", flush=True)
            return 1
    _write(times)
    return 0


def _write(times):
    d = ROOT / "build" / "reports" / "time"
    d.mkdir(parents=True, exist_ok=True)
    (d / "stages.json").write_text(json.dumps(times, indent=1) + "\n")
    # the cores the run had (the CI budget's core use)
    (d / "cores").write_text(f"{len(os.sched_getaffinity(0))}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list")
    for k in ("cells", "blocks"):
        p = sub.add_parser(k)
        p.add_argument("--upto", type=int, required=True)
    r = sub.add_parser("run")
    r.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    r.add_argument("--pytest-args", nargs=argparse.REMAINDER, default=[])
    a = ap.parse_args(argv)
    try:
        if a.cmd == "list":
            cs, bs, last = assign()
            for n in range(1, last + 1):
                print(f"stage {n}: cells {' '.join(c for c, s in cs.items() if s == n) or '-'}; "
                      f"blocks {' '.join(b for b, s in bs.items() if s == n) or '-'}")
            print(f"library-wide tests: stage {library_stage()}")
            return 0
        if a.cmd in ("cells", "blocks"):
            print(" ".join(upto(a.cmd, a.upto)))
            return 0
        return run(a.jobs, a.pytest_args)
    except StageError as e:
        print(f"stages: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
