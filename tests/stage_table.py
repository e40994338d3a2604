"""The stage table: wall and CPU seconds of every build stage and every pytest module, from the records the build
and the tests write (build/reports/time/):
  - make/<target>.json: one record per make recipe (flow/shell/bash is make's SHELL), grouped into stages by target;
  - build/char/<cell>.json: gc-char's own figures per cell and corner (transients, time points, solve seconds);
  - pytest/<worker>-<pid>.json: per test module, the sum over its tests of wall and CPU seconds (tests/conftest.py).
`python3 tests/stage_table.py` prints it (CI does, after the sign-off table); `--json FILE` also writes the rows.
A record it cannot read stops it with the file named (exit 2): a table with a hole is never printed as whole."""
import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIME = ROOT / "build" / "reports" / "time"
sys.path.insert(0, str(ROOT / "flow"))
from worst import WorstError, greatest, least  # noqa: E402  (the span's ends; tests/test_stage_table.py)

# make target (relative to the repo) -> stage name; the first rule that matches; a target no rule knows is its own
# stage (shown, never dropped)
RULES = [
    (r"^build/\.setup$", "setup (tools, kit, Rust build, pytest)"),
    (r"^target/release/(gc-[a-z]+)$", r"rust build \1"),
    (r"^rust-test$", "rust tests (cargo test --workspace)"),
    (r"^build/cells/\.done$", "layout (gc-cells: cells, arrays)"),
    (r"^build/run/(drc_[a-z]+)/[^/]+\.done$", r"cell \1"),
    (r"^build/run/(lvs|lvstaps|lvscdl|lvs_klayout)/[^/]+\.done$", r"cell \1"),
    (r"^build/run/(ext|extsim|lef|lefcheck|views|viewsarr)/[^/]+\.done$", r"cell \1"),
    (r"^build/lef/", "library LEF"),
    (r"^build/char/guardcell__(.+)\.json$", r"characterisation \1"),
    (r"^build/lib/\.done$", "characterisation merge (Liberty, Verilog, CDL)"),
    (r"^build/reports/char/", "independent bench (char report)"),
    (r"^build/reports/notacopy/", "not-a-copy"),
    (r"^build/run/twin\.done$", "twins"),
    (r"^build/run/xor_compare\.done$", "XOR comparison"),
    (r"^build/run/chains\.done$", "chains"),
    (r"^build/run/datasheets\.done$", "datasheets"),
    (r"^build/run/resim/", "independent bench"),
    (r"^build/converge/(finer|policy)/", r"convergence \1 sample"),
    (r"^build/run/converge/", "convergence check"),
    (r"^build/blocks/([^/]+)/(drc_[a-z]+)\.done$", r"block \1 \2"),
    (r"^build/blocks/([^/]+)/sta_[^/]+\.done$", r"block \1 sta (per corner)"),
    (r"^build/blocks/([^/]+)/hold_[^/]+\.done$", r"block \1 hold (per corner)"),
    (r"^build/blocks/([^/]+)/[^/]+\.spef$", r"block \1 rcx"),
    (r"^build/blocks/([^/]+)/(synth_cfg\.tcl|[^/]+\.syn\.v)$", r"block \1 synthesis"),
    (r"^build/blocks/([^/]+)/(cfg\.tcl|[^/]+\.sdc|[^/]+\.tlef|stream\.lyt)$", r"block \1 set-up files"),
    (r"^build/blocks/([^/]+)/[^/]+\.gds$", r"block \1 merged GDS"),
    (r"^build/blocks/([^/]+)/([^/]+)\.done$", r"block \1 \2"),
]


class TableError(Exception):
    pass


def stage_of(target):
    for pat, name in RULES:
        m = re.match(pat, target)
        if m:
            return m.expand(name)
    return target


def read_json(p):
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise TableError(f"{p.relative_to(ROOT)}: cannot read a time record: {e}")


# recipes that run other make runs (flow/stages.py): shown apart, never summed with the recipes they ran
OUTER = ("test",)


def make_rows(recs):
    """[(stage, recipes, wall, cpu)] in order of first start, and (first start, last end); the recipes of OUTER are
    left out (collect() keeps them apart)."""
    st = {}
    recs = [r for r in recs if r.get("target") not in OUTER]
    for r in recs:
        for k in ("target", "start", "end", "wall", "cpu"):
            if k not in r:
                raise TableError(f"a make time record without '{k}': {r}")
        s = st.setdefault(stage_of(r["target"]), {"n": 0, "wall": 0.0, "cpu": 0.0, "start": r["start"]})
        s["n"] += 1
        s["wall"] += r["wall"]
        s["cpu"] += r["cpu"]
        s["start"] = least((s["start"], r["start"]), what=f"{r['target']}: start")
    rows = sorted(st.items(), key=lambda kv: kv[1]["start"])
    # no record: no span (render says there are none and prints none)
    span = (least((r["start"] for r in recs), what="make records: start"),
            greatest((r["end"] for r in recs), what="make records: end")) if recs else None
    return [(k, v["n"], v["wall"], v["cpu"]) for k, v in rows], span


def char_rows():
    """[(cell, corner, transients, points, solve s, corner s, corner CPU s)] from build/char/<name>.json (logic
    cells)."""
    out = []
    for p in sorted((ROOT / "build" / "char").glob("*.json")):
        c = read_json(p)
        for corner, cr in sorted(c.get("corners", {}).items()):
            if not cr.get("transient_runs"):
                continue
            out.append((c.get("short", p.stem), corner, cr["transient_runs"], cr.get("time_points"),
                        cr.get("solve_seconds", 0.0), cr.get("seconds", 0.0), cr.get("cpu_seconds")))
    return out


def pytest_rows():
    """[(module, tests, wall, cpu)] summed over the pytest processes' records, and the processes' count."""
    mods = {}
    files = sorted((TIME / "pytest").glob("*.json"))
    for p in files:
        rec = read_json(p)
        for mod, v in rec.get("modules", {}).items():
            m = mods.setdefault(mod, {"tests": 0, "wall": 0.0, "cpu": 0.0})
            for k in ("tests", "wall", "cpu"):
                if k not in v:
                    raise TableError(f"{p.relative_to(ROOT)}: module {mod} without '{k}'")
                m[k] += v[k]
    return sorted(((k, v["tests"], v["wall"], v["cpu"]) for k, v in mods.items()), key=lambda r: -r[2]), len(files)


def collect():
    recs = [read_json(p) for p in sorted((TIME / "make").glob("*.json"))]
    rows, span = make_rows(recs)
    prows, nproc = pytest_rows()
    outer = [(r["target"], r["wall"], r["cpu"]) for r in recs if r.get("target") in OUTER]
    stages = None
    sp = TIME / "stages.json"
    if sp.is_file():
        stages = read_json(sp)
    return {"make": rows, "make_span": span, "char": char_rows(), "pytest": prows, "pytest_processes": nproc,
            "outer": outer, "stages": stages}


def render(t):
    out = ["== stage table (build/reports/time; wall and CPU seconds) =="]
    if not t["make"]:
        out.append("make: no records under build/reports/time/make (was the build run through the Makefile?)")
    else:
        out.append(f"{'make stage':52s} {'recipes':>7s} {'wall s':>9s} {'CPU s':>9s}")
        for name, n, w, c in t["make"]:
            out.append(f"{name[:52]:52s} {n:7d} {w:9.1f} {c:9.1f}")
        tw, tc = sum(r[2] for r in t["make"]), sum(r[3] for r in t["make"])
        out.append(f"{'all recipes (sum)':52s} {sum(r[1] for r in t['make']):7d} {tw:9.1f} {tc:9.1f}")
        out.append(f"{'make span (first start to last end)':52s} {'':7s} {t['make_span'][1] - t['make_span'][0]:9.1f}")
    for target, w, c in t.get("outer", []):
        out.append(f"{'make ' + target + ' (every stage below, run inside it)':52s} {'':7s} {w:9.1f} {c:9.1f}")
    if t.get("stages"):
        out.append("")
        out.append(f"{'CI stage (flow/stages.py)':52s} {'':7s} {'make s':>9s} {'pytest s':>9s}")
        for s_ in t["stages"]:
            name = f"{s_['stage']} ({', '.join(s_['groups'])})"
            out.append(f"{name:52s} {'':7s} {s_['make_s']:9.1f} {s_['pytest_s']:9.1f}")
    if t["char"]:
        out.append("")
        out.append(f"{'characterisation: cell':24s} {'corner':14s} {'transients':>10s} {'points':>9s} {'solve s':>8s} "
                   f"{'wall s':>8s} {'CPU s':>8s} {'s/tran':>7s}")
        for cell, corner, n, pts, solve, sec, cpu in t["char"]:
            cpu_s = f"{cpu:8.1f}" if cpu is not None else f"{'-':>8s}"
            out.append(f"{cell:24s} {corner:14s} {n:10d} {pts if pts is not None else '-':>9} {solve:8.1f} {sec:8.1f} "
                       f"{cpu_s} {sec / n:7.3f}")
    if t["pytest"]:
        out.append("")
        out.append(f"{'pytest module (' + str(t['pytest_processes']) + ' processes)':52s} {'tests':>7s} {'wall s':>9s} "
                   f"{'CPU s':>9s}")
        for mod, n, w, c in t["pytest"]:
            out.append(f"{mod[:52]:52s} {n:7d} {w:9.1f} {c:9.1f}")
        out.append(f"{'all modules (sum over processes)':52s} {sum(r[1] for r in t['pytest']):7d} "
                   f"{sum(r[2] for r in t['pytest']):9.1f} {sum(r[3] for r in t['pytest']):9.1f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", help="also write the table's rows to this file")
    a = ap.parse_args(argv)
    try:
        t = collect()
    except (TableError, WorstError) as e:
        print(f"stage table: {e}", file=sys.stderr)
        return 2
    print(render(t))
    if a.json:
        pathlib.Path(a.json).write_text(json.dumps(t, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
