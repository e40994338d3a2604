"""The CI budget: the measured cost per cell by kind (tests/cases/mission.toml: static, pass-input, sequential,
no-logic) times the cells of the mission's list not built yet, at every corner of the spec, on 2 cores: the
projected CI time of the whole library. From the time records of one run (build/reports/time, tests/stage_table.py).

  python3 flow/ci_budget.py print [--time-dir DIR]          the projection (CI prints it)
  python3 flow/ci_budget.py write [--time-dir DIR] [--out docs/ci_budget.md] [--run TEXT]
                                                                             `make ci-budget`

The model (every term below is printed with its figure):
  - a cell's own cost: the CPU seconds of every make recipe whose target names the cell (its layout checks, LVS,
    extraction, characterisation, convergence sample, independent bench) plus the CPU of the tests that name it
    (tests/conftest.py books a test naming several cells in equal parts); the characterisation, convergence and bench
    recipes run once per Liberty corner, so they are scaled by the spec's corner count over the Liberty corners
    measured;
  - a kind's cost: the mean over its built cells; a kind with no built cell (sequential) takes the costliest built
    logic cell's cost times tests/cases/ci_budget.toml's factor for it, with the reason written there;
  - the rest (layout generation, the shared steps, the blocks, the tests that name no cell) is kept as measured,
    but for the shared steps tests/cases/ci_budget.toml lists as growing with the logic cells (scaled by their count
    after over now); each block of the mission not built yet adds the mean measured block's cost;
  - wall time on C cores = projected CPU / min(C, the measured run's busy cores, its CPU over its wall): a run
    on more cores than C keeps C busy whenever it kept more than C busy, so the projection does not depend on the
    cores of the run it reads.
It fails (exit 2) naming what it could not read: a projection from missing records is never printed."""
import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "flow"))
import stage_table  # noqa: E402
import libcorners  # noqa: E402  (the Liberty corners)
import stages  # noqa: E402
from worst import WorstError, greatest, least  # noqa: E402  (every worst-of here; tests/test_ci_budget.py)

MISSION = ROOT / "tests" / "cases" / "mission.toml"
ASSUME = ROOT / "tests" / "cases" / "ci_budget.toml"
PER_CORNER = ("characterisation ", "convergence", "independent bench")


class BudgetError(Exception):
    pass


def _toml(p):
    try:
        return stages._toml(p)
    except stages.StageError as e:
        raise BudgetError(str(e))


def spec():
    return _toml(pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml")))


def cell_of(target, cells, corners):
    """The cell a make target belongs to, or None (shared work): <cell>.done and guardcell__<cell>.json of the
    per-cell steps, and the bench's build/run/resim/<cell>_<corner>.done."""
    name = pathlib.PurePosixPath(target).name
    for c in cells:
        if name in (f"{c}.done", f"guardcell__{c}.json"):
            return c
        if target.startswith("build/run/resim/") and name in {f"{c}_{k}.done" for k in corners}:
            return c
    return None


def measure(time_dir):
    recs = []
    for p in sorted((time_dir / "make").glob("*.json")):
        try:
            recs.append(json.loads(p.read_text()))
        except (OSError, ValueError) as e:
            raise BudgetError(f"{p}: {e}")
    if not recs:
        raise BudgetError(f"no make time records under {time_dir / 'make'}")
    mods, cells = {}, {}
    for p in sorted((time_dir / "pytest").glob("*.json")):
        try:
            rec = json.loads(p.read_text())
            for m, v in rec["modules"].items():
                mods[m] = mods.get(m, 0.0) + v["cpu"]
            for c, v in rec["cells"].items():
                cells[c] = cells.get(c, 0.0) + float(v)
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise BudgetError(f"{p}: {e!r} (a pytest time record needs modules and cells)")
    if not mods:
        raise BudgetError(f"no pytest time records under {time_dir / 'pytest'}")
    return recs, mods, cells


def project(time_dir, cores=2):
    sp = spec()
    m = _toml(MISSION)
    assume = _toml(ASSUME)
    kinds_now = {}
    for t in sorted((ROOT / "cells").glob("*/cell.toml")):
        c = t.parent.name
        if c not in m.get("cells", {}):
            raise BudgetError(f"tests/cases/mission.toml: cell {c} (cells/{c}) is not in the mission's list")
        kinds_now[c] = m["cells"][c]["kind"]
    recs, mods, test_cells = measure(time_dir)
    lib_corners = sorted(libcorners.liberty_corners(sp))
    n_corners = len(sp["corners"])
    corner_factor = n_corners / len(lib_corners)
    # the measured run: its span and CPU
    span = run_span(recs)
    stage_recs = [r for r in recs if r["target"] not in ("test", "library")]
    cpu_make = sum(r["cpu"] for r in stage_recs)
    cpu_pytest = sum(mods.values())
    missing_cells = {c: v["kind"] for c, v in m.get("cells", {}).items() if not (ROOT / "cells" / c).is_dir()}
    logic_now = [c for c, k in kinds_now.items() if k != "no-logic"]
    logic_after = len(logic_now) + sum(1 for k in missing_cells.values() if k != "no-logic")
    grow = set(assume.get("shared", {}).get("grow_with_logic_cells", []))
    # per cell
    own = {c: 0.0 for c in kinds_now}
    scaled = {c: 0.0 for c in kinds_now}
    shared, shared_after = 0.0, 0.0
    for r in stage_recs:
        c = cell_of(r["target"], kinds_now, sp["corners"])
        st = stage_table.stage_of(r["target"])
        if c is None:
            shared += r["cpu"]
            shared_after += r["cpu"] * (logic_after / len(logic_now) if st in grow else 1.0)
            continue
        own[c] += r["cpu"]
        scaled[c] += r["cpu"] * (corner_factor if st.startswith(PER_CORNER) else 1.0)
    tests_of = {c: test_cells.get(c, 0.0) for c in kinds_now}
    tests_shared = cpu_pytest - sum(tests_of.values())
    by_kind = {}
    for c, k in kinds_now.items():
        by_kind.setdefault(k, []).append(scaled[c] + tests_of[c])
    kind_cost = {k: sum(v) / len(v) for k, v in by_kind.items()}
    notes = {}
    logic_costs = {c: scaled[c] + tests_of[c] for c, k in kinds_now.items() if k in ("static", "pass-input")}
    for k, a in assume.get("kind", {}).items():
        if k not in kind_cost:
            ref = greatest(logic_costs, key=logic_costs.get, what="the costliest logic cell")
            kind_cost[k] = logic_costs[ref] * float(a["factor_over_costliest_logic_cell"])
            why = " ".join(str(a["why"]).split())  # one line: the doc's table and CI's print
            notes[k] = f"{a['factor_over_costliest_logic_cell']} x {ref} ({logic_costs[ref]:.0f} s): {why}"
    for c, k in missing_cells.items():
        if k not in kind_cost:
            raise BudgetError(f"kind {k} of {c}: no built cell and no [kind.{k}] in tests/cases/ci_budget.toml")
    add_cells = sum(kind_cost[k] for k in missing_cells.values())
    blocks_dir = pathlib.Path(os.environ.get("GUARDCELL_BLOCKS", ROOT / "blocks"))
    built_blocks = [b.parent.name for b in blocks_dir.glob("*/config.toml")]
    block_cpu = {b: sum(r["cpu"] for r in stage_recs if r["target"].startswith(f"build/blocks/{b}/")
                        or r["target"].startswith(f"build/run/blockspice/{b}")) for b in built_blocks}
    missing_blocks = [b for b in m.get("blocks", {}) if b not in built_blocks]
    add_blocks = (sum(block_cpu.values()) / len(block_cpu) if block_cpu else 0.0) * len(missing_blocks)
    # the cells' own work already measured gets the corner factor too
    now_scaled = cpu_make - sum(own.values()) + sum(scaled.values()) + cpu_pytest
    total = now_scaled + (shared_after - shared) + add_cells + add_blocks
    busy = (cpu_make + cpu_pytest) / span_total(time_dir, recs)
    use = busy / measured_cores(time_dir)
    wall = total / least((cores, busy), what="the cores a run keeps busy")
    return {
        "measured": {"records": len(recs), "make_cpu_s": cpu_make, "pytest_cpu_s": cpu_pytest, "shared_make_cpu_s": shared,
                     "make_span_s": span, "wall_s": span_total(time_dir, recs), "cores": measured_cores(time_dir),
                     "core_use": use, "busy_cores": busy, "liberty_corners": lib_corners, "spec_corners": n_corners},
        "cells": {c: {"kind": k, "own_cpu_s": own[c], "at_all_corners_s": scaled[c], "tests_cpu_s": tests_of[c]}
                  for c, k in kinds_now.items()},
        "tests_shared_s": tests_shared, "shared_make_s": shared, "shared_make_after_s": shared_after,
        "grow_with_logic_cells": sorted(grow), "logic_cells": [len(logic_now), logic_after],
        "kind_cost_s": kind_cost, "kind_notes": notes,
        "missing_cells": missing_cells, "missing_blocks": missing_blocks, "block_cpu_s": block_cpu,
        "projected_cpu_s": total, "add_cells_s": add_cells, "add_blocks_s": add_blocks, "now_at_all_corners_s": now_scaled,
        "cores": cores, "projected_wall_s": wall,
    }


def _stages(time_dir):
    p = time_dir / "stages.json"
    if not p.is_file():
        return None
    try:
        return json.loads(p.read_text())
    except ValueError as e:
        raise BudgetError(f"{p}: {e}")


def span_total(time_dir, recs):
    """The measured run's wall time: its stages' make and pytest time (flow/stages.py), else the make span."""
    st = _stages(time_dir)
    if st:
        return sum(s["make_s"] + s["pytest_s"] for s in st)
    return run_span(recs)


def run_span(recs):
    """From the first record's start to the last one's end (s)."""
    try:
        return (greatest((r["end"] for r in recs), what="make records: end")
                - least((r["start"] for r in recs), what="make records: start"))
    except WorstError as e:
        raise BudgetError(str(e)) from None


def measured_cores(time_dir):
    p = time_dir / "cores"
    if p.is_file():
        try:
            return int(p.read_text().split()[0])
        except (ValueError, IndexError):
            raise BudgetError(f"{p}: not a core count")
    return os.cpu_count() or 1


def render(b, run):
    mm = b["measured"]
    out = [f"CI budget (flow/ci_budget.py) from {run}:",
           f"  measured: make CPU {mm['make_cpu_s']:.0f} s + pytest CPU {mm['pytest_cpu_s']:.0f} s over {mm['wall_s']:.0f} s "
           f"wall on {mm['cores']} cores ({mm['busy_cores']:.2f} busy on average); Liberty corners {len(mm['liberty_corners'])}, "
           f"spec corners {mm['spec_corners']}",
           "  cost per cell by kind, CPU s at every spec corner (its tests included):"]
    for k, v in sorted(b["kind_cost_s"].items()):
        note = f"  ({b['kind_notes'][k]})" if k in b["kind_notes"] else ""
        built = [c for c, x in b["cells"].items() if x["kind"] == k]
        out.append(f"    {k:12s} {v:8.0f}  built: {' '.join(built) or '-'}{note}")
    out.append(f"  not built: {len(b['missing_cells'])} cells (+{b['add_cells_s']:.0f} CPU s), "
               f"{len(b['missing_blocks'])} blocks ({' '.join(b['missing_blocks']) or '-'}, +{b['add_blocks_s']:.0f} CPU s)")
    out.append(f"  today's work at every spec corner: {b['now_at_all_corners_s']:.0f} CPU s; shared steps that grow with "
               f"the logic cells ({b['logic_cells'][0]} -> {b['logic_cells'][1]}): "
               f"+{b['shared_make_after_s'] - b['shared_make_s']:.0f} CPU s")
    out.append(f"  projected: {b['projected_cpu_s']:.0f} CPU s -> {b['projected_wall_s']:.0f} s "
               f"({b['projected_wall_s'] / 60:.1f} min) on {b['cores']} cores")
    return "\n".join(out)


def write_doc(b, run, out):
    mm = b["measured"]
    lines = ["# CI budget", "",
             f"Written by `make ci-budget` (flow/ci_budget.py) from the time records of {run}. The model is in the "
             "script's docstring; the assumptions for kinds with no built cell are in tests/cases/ci_budget.toml.", "",
             "## Measured", "",
             f"- make recipes: {mm['make_cpu_s']:.0f} CPU s ({mm['records']} records), pytest: {mm['pytest_cpu_s']:.0f} CPU s",
             f"- wall {mm['wall_s']:.0f} s on {mm['cores']} cores: {mm['busy_cores']:.2f} cores busy on average",
             f"- Liberty corners measured: {', '.join(mm['liberty_corners'])}; the spec has {mm['spec_corners']} corners", "",
             "| cell | kind | its make recipes, CPU s | at every spec corner | its tests, CPU s |", "|---|---|---|---|---|"]
    for c, x in sorted(b["cells"].items()):
        lines.append(f"| {c} | {x['kind']} | {x['own_cpu_s']:.1f} | {x['at_all_corners_s']:.1f} | {x['tests_cpu_s']:.1f} |")
    lines += ["", f"Shared: make recipes that name no cell {b['shared_make_s']:.0f} CPU s ("
              f"{b['shared_make_after_s']:.0f} with the whole list: {', '.join(b['grow_with_logic_cells'])} grow with the "
              f"logic cells, {b['logic_cells'][0]} now, {b['logic_cells'][1]} then); tests that name no cell "
              f"{b['tests_shared_s']:.0f} CPU s.", "",
              "## Cost per cell by kind (CPU s, every spec corner, its tests included)", "",
              "| kind | CPU s | from |", "|---|---|---|"]
    for k, v in sorted(b["kind_cost_s"].items()):
        built = [c for c, x in b["cells"].items() if x["kind"] == k]
        lines.append(f"| {k} | {v:.0f} | {b['kind_notes'].get(k) or 'mean of ' + ', '.join(built)} |")
    lines += ["", "## The mission's list not built yet", "",
              "| cell | kind |", "|---|---|"] + [f"| {c} | {k} |" for c, k in b["missing_cells"].items()]
    lines += ["", f"Blocks not built: {', '.join(b['missing_blocks']) or 'none'} (each the mean measured block's cost, "
              f"{(b['add_blocks_s'] / len(b['missing_blocks'])) if b['missing_blocks'] else 0:.0f} CPU s).", "",
              "## Projection", "",
              f"- today's work at every spec corner: {b['now_at_all_corners_s']:.0f} CPU s",
              f"- the cells not built: +{b['add_cells_s']:.0f} CPU s; the blocks: +{b['add_blocks_s']:.0f} CPU s",
              f"- the whole library: {b['projected_cpu_s']:.0f} CPU s, on {b['cores']} cores (or as many as the run kept busy, if fewer): "
              f"**{b['projected_wall_s']:.0f} s ({b['projected_wall_s'] / 60:.1f} min)**", ""]
    pathlib.Path(out).write_text("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["print", "write"])
    ap.add_argument("--time-dir", default=str(ROOT / "build" / "reports" / "time"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "ci_budget.md"))
    ap.add_argument("--run", default=None, help="the run the records come from, as the doc names it")
    ap.add_argument("--cores", type=int, default=2)
    a = ap.parse_args(argv)
    td = pathlib.Path(a.time_dir)
    run = a.run or f"the run whose records are in {td}"
    try:
        b = project(td, a.cores)
    except (BudgetError, WorstError) as e:
        print(f"ci_budget: {e}", file=sys.stderr)
        return 2
    if a.cmd == "print":
        print(render(b, run))
    else:
        write_doc(b, run, a.out)
        print(f"ci_budget: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
