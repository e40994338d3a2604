"""The cells, corners and points of the independent bench, and its reports: the build runs the bench once per cell
and Liberty corner (tests/bench/resim.py, flow/bench.mk) and writes build/reports/resim/<cell>_<corner>.json; the
tests and the char report read those reports (read_report, results) and never simulate again what they hold."""
import functools
import hashlib
import json
import os
import pathlib
import sys
import tomllib

import checks
import liberty as L

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import libcorners  # noqa: E402  (the one rule of the Liberty corners)
from worst import least  # noqa: E402  (tests/test_bench_worst.py: both orders)
SPEC_PATH = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
LIB_DIR = ROOT / "lib"
REGEN_DIR = ROOT / "build" / "lib"
REPORT_DIR = ROOT / "build" / "reports" / "resim"
RUN_DIR = ROOT / "build" / "run" / "bench"

# the points the bench re-simulates at every Liberty corner (index_1, index_2 positions): the table's four corners
# and its centre (the capacitance point of a gate input, checks.CAP_POINT, and where the worst side state is chosen)
SPOT_POINTS = ((0, 0), (0, 6), (3, 3), (6, 0), (6, 6))


class ReportError(Exception):
    """A bench report that is missing, unreadable, incomplete or made from another Liberty (names the file)."""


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


def sequential_cells():
    """(short, name) of every sequential cell (cells/<cell>/cell.toml kind = sequential): tests/bench/seq.py."""
    return [(c["short"], n) for n, c in cell_intents().items() if c.get("kind") == "sequential"]


# the sequential bench's tolerance of constraints and pulse widths that the spec does not hold (with its resim_rel)
SEQ_CASES = ROOT / "tests" / "cases" / "seq_bench.toml"


def seq_tolerance():
    """(rel, abs ns of delays and transitions, abs ns of constraints and pulse widths): the spec's resim_rel and
    resim_abs_ns, and constraint_abs_ns of tests/cases/seq_bench.toml."""
    tol = spec()["tolerances"]
    with open(SEQ_CASES, "rb") as f:
        c = tomllib.load(f)
    return tol["resim_rel"], tol["resim_abs_ns"], float(c["constraint_abs_ns"])


def lib_name(corner):
    return f"{spec()['library']['name']}__{corner}.lib"


def liberty_corners():
    """Every corner the library has a Liberty for (flow/libcorners.py: the spec's corners used for
    timing, leakage or timing-hold): the bench runs each of them."""
    return sorted(libcorners.liberty_corners(spec()))


def timing_corner():
    """The tt process corner at the lowest temperature (the char report's corner)."""
    cs = [(v["temperature_c"], k) for k, v in spec()["corners"].items()
          if v["process"] == "tt" and ({"timing", "leakage"} & set(v["use"]))]
    return least(cs, what="tt corners for timing or leakage")[1]


def leakage_corners():
    return sorted(k for k, v in spec()["corners"].items() if "leakage" in v["use"])


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def report_path(short, corner, report_dir=None):
    return pathlib.Path(report_dir or REPORT_DIR) / f"{short}_{corner}.json"


# ------------------------------------------------------------------------------------------------ the report format
# bench.resim_cell's result has tuple keys (arcs by (pin, out[, when]) and point, caps by point, leak by input
# state); the report writes them as lists of records, and decode() gives back the same dict.
def encode(r):
    out = {k: v for k, v in r.items() if k not in ("arcs", "caps", "cap_at", "leak", "ramps", "index", "sides")}
    out["index"] = [list(r["index"][0]), list(r["index"][1])]
    out["arcs"] = [{"pin": k[0], "output": k[1], "when": k[2] if len(k) > 2 else None,
                    "points": [dict(m, at=list(p)) for p, m in sorted(pts.items(), key=lambda kv: str(kv[0]))]}
                   for k, pts in r["arcs"].items()]
    out["caps"] = [{"pin": pin, "at": list(p), "rise": v[0], "fall": v[1]}
                   for pin, c in r["caps"].items() for p, v in c.items()]
    if "cap_at" in r:
        out["cap_at"] = {pin: list(p) for pin, p in r["cap_at"].items()}
    out["leak"] = [{"state": list(st), "when": "&".join(i if b else f"!{i}" for i, b in zip(r["inputs"], st)),
                    "nW": v} for st, v in r["leak"].items()]
    out["sides"] = {pin: {"rise": s["rise"], "fall": s["fall"], "trials": {w: list(t) for w, t in s["trials"].items()}}
                    for pin, s in r["sides"].items()}
    if "ramps" in r:
        out["ramps"] = [{"pin": k[0], "when": k[1], "output": k[2],
                         "rows": [[row, *v] for row, v in sorted(rows.items())]} for k, rows in r["ramps"].items()]
    return out


def decode(d):
    r = {k: v for k, v in d.items() if k not in ("arcs", "caps", "cap_at", "leak", "ramps", "index", "sides")}
    r["index"] = (list(d["index"][0]), list(d["index"][1]))
    r["arcs"] = {}
    for a in d["arcs"]:
        key = (a["pin"], a["output"]) if a["when"] is None else (a["pin"], a["output"], a["when"])
        r["arcs"][key] = {tuple(m["at"]): {k: v for k, v in m.items() if k != "at"} for m in a["points"]}
    r["caps"] = {}
    for c in d["caps"]:
        r["caps"].setdefault(c["pin"], {})[tuple(c["at"])] = (c["rise"], c["fall"])
    if "cap_at" in d:
        r["cap_at"] = {pin: tuple(p) for pin, p in d["cap_at"].items()}
    r["leak"] = {tuple(x["state"]): x["nW"] for x in d["leak"]}
    r["sides"] = {pin: {"rise": s["rise"], "fall": s["fall"], "trials": {w: tuple(t) for w, t in s["trials"].items()}}
                  for pin, s in d["sides"].items()}
    if "ramps" in d:
        r["ramps"] = {(x["pin"], x["when"], x["output"]): {row[0]: tuple(row[1:]) for row in x["rows"]}
                      for x in d["ramps"]}
    return r


def read_report(short, corner, report_dir=None, lib_dir=None):
    """The bench report of one cell at one corner, its measurements decoded in "results" (None for a cell the
    Liberty does not hold). ReportError, naming the file, when it is missing or unreadable, says the bench could
    not run, was made from another Liberty than lib_dir's (default lib/) or lacks a point, arc, pin or leakage
    state of the fixed set."""
    p = report_path(short, corner, report_dir)
    where = p.relative_to(ROOT) if p.is_relative_to(ROOT) else p
    if not p.is_file():
        raise ReportError(f"no bench report {where}: the build's bench job for {short} at {corner} did not run "
                          f"(make -C {ROOT} {ROOT / 'build' / 'run' / 'resim' / f'{short}_{corner}.done'})")
    try:
        rep = json.loads(p.read_text())
        if rep.get("error"):
            raise ReportError(f"{where}: the bench could not run: {rep['error']}")
        for k in ("cell", "name", "corner", "pass", "fails", "liberty_sha256", "points", "results"):
            if k not in rep:
                raise ReportError(f"{where}: no '{k}'")
        if (rep["cell"], rep["corner"]) != (short, corner):
            raise ReportError(f"{where}: a report of {rep['cell']} at {rep['corner']}")
        lib = pathlib.Path(lib_dir or LIB_DIR) / lib_name(corner)
        if rep["liberty_sha256"] != sha256(lib):
            raise ReportError(f"{where}: made from another {lib.name} than {lib} (the bench job is older than the "
                              f"Liberty: run make again)")
        if sorted(map(tuple, rep["points"])) != sorted(SPOT_POINTS):
            raise ReportError(f"{where}: points {rep['points']}, the fixed set is {list(SPOT_POINTS)}")
        if rep["results"] is not None:
            rep["results"] = decode(rep["results"])
            _complete(rep["results"], L.cell(L.read(lib), rep["name"]), where)
    except ReportError:
        raise
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as e:
        raise ReportError(f"{where}: unreadable bench report: {e!r}")
    return rep


def _complete(r, cg, where):
    """Every arc at every point of the fixed set, a capacitance of every input at its point and every input state's
    leakage: a report without one of them cannot stand for the bench."""
    for key, pts in r["arcs"].items():
        if sorted(pts) != sorted(SPOT_POINTS):
            raise ReportError(f"{where}: arc {key} measured at {sorted(pts)}, not at {list(SPOT_POINTS)}")
    ins = [p.name() for p in cg.groups("pin") if p.attr("direction") == "input"]
    if ins != list(r["inputs"]):
        raise ReportError(f"{where}: inputs {r['inputs']}, the Liberty's {ins}")
    for pin in ins:
        cp = r.get("cap_at", {}).get(pin, checks.CAP_POINT)
        if cp not in r["caps"].get(pin, {}):
            raise ReportError(f"{where}: no capacitance of pin {pin} at {cp}")
    if len(r["leak"]) != 2 ** len(ins):
        raise ReportError(f"{where}: {len(r['leak'])} leakage states, the cell has {2 ** len(ins)}")


@functools.lru_cache(maxsize=None)
def results(corner, _points=None):
    """{name: measurements} of every logic cell of the committed Liberty at a corner, read from the build's bench
    reports (read_report: ReportError for a missing, unreadable or stale one). The points are the build's
    (SPOT_POINTS); a second argument is accepted and not used. A logic cell missing from the Liberty has no entry
    (the tests name it)."""
    in_lib = {g.name() for g in L.read(LIB_DIR / lib_name(corner)).groups("cell")}
    return {name: read_report(short, corner)["results"] for short, name in logic_cells() if name in in_lib}


# ------------------------------------------------------------------------------------------------ sequential reports
def read_seq_report(short, corner, report_dir=None, lib_dir=None):
    """The sequential bench's report of one cell at one corner (tests/bench/resim.py), "results" None for a cell the
    Liberty does not hold. ReportError, naming the file, when it is missing or unreadable, says the bench could not
    run, was made from another Liberty than lib_dir's (default lib/) or lacks a point, constraint, pulse width, pin
    or leakage state of the bench's fixed set (seq.py)."""
    import seq
    p = report_path(short, corner, report_dir)
    where = p.relative_to(ROOT) if p.is_relative_to(ROOT) else p
    if not p.is_file():
        raise ReportError(f"no bench report {where}: the build's bench job for {short} at {corner} did not run "
                          f"(make -C {ROOT} {ROOT / 'build' / 'run' / 'resim' / f'{short}_{corner}.done'})")
    try:
        rep = json.loads(p.read_text())
        if rep.get("error"):
            raise ReportError(f"{where}: the bench could not run: {rep['error']}")
        for k in ("cell", "name", "corner", "kind", "pass", "fails", "liberty_sha256", "results"):
            if k not in rep:
                raise ReportError(f"{where}: no '{k}'")
        if (rep["cell"], rep["corner"], rep["kind"]) != (short, corner, "sequential"):
            raise ReportError(f"{where}: a report of {rep['kind']} cell {rep['cell']} at {rep['corner']}")
        lib = pathlib.Path(lib_dir or LIB_DIR) / lib_name(corner)
        if rep["liberty_sha256"] != sha256(lib):
            raise ReportError(f"{where}: made from another {lib.name} than {lib} (the bench job is older than the "
                              f"Liberty: run make again)")
        r = rep["results"]
        if r is not None:
            seq.complete(r)
    except ReportError:
        raise
    except seq.Incomplete as e:
        raise ReportError(f"{where}: {e}")
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as e:
        raise ReportError(f"{where}: unreadable bench report: {e!r}")
    return rep
