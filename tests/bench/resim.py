"""The independent bench as the build runs it (flow/bench.mk): one job per cell and Liberty corner re-simulates the
committed lib/<library>__<corner>.lib at the fixed points (session.SPOT_POINTS: every arc and side state there,
every input's capacitance, every leakage state), compares it with checks.resim_check and writes the report that
the tests and the char report read.

  python3 tests/bench/resim.py run <cell> <corner>   report build/reports/resim/<cell>_<corner>.json,
                                                     run folder build/run/bench/<cell>_<corner>/ (emptied first)
  python3 tests/bench/resim.py gate [<cell> ...]     every (or these) logic and sequential cells at every Liberty corner from
                                                     their reports: exit 1 if one fails, is missing or unreadable
  python3 tests/bench/resim.py corners               the Liberty corners (the spec's corners used for timing or
                                                     leakage), for flow/bench.mk

A sequential cell (cells/<cell>/cell.toml kind = "sequential") is re-simulated by tests/bench/seq.py (measure_seq:
its report has "kind": "sequential" and the measurements of seq.SeqBench.run, judged by checks.seq_check).
Report: {"step": "resim", "cell", "name", "corner", "pass", "figure" (worst |Liberty - bench| / tolerance), "fails"
(every failing entry), "detail", "liberty", "liberty_sha256" (the Liberty simulated), "netlist", "points",
"tolerance", "seconds" (the bench's wall time), "transients" (pass-input bench), "results" (the measurements,
session.encode; null for a cell the Liberty lacks)}; a job that could not run writes {"pass": false, "error"}.
Exit of `run`: 0 = pass, 1 = the Liberty failed the check (report written), 2 = could not run."""
import argparse
import json
import pathlib
import shutil
import sys
import time
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import checks  # noqa: E402
import liberty as L  # noqa: E402
import seq  # noqa: E402
import session  # noqa: E402


def measure(short, corner, lib_dir=None, points=session.SPOT_POINTS, workdir=None, netlist_kind=None,
            other_load=None):
    """(report dict, raw measurements or None) of one cell at one corner: the bench at `points` and its verdict."""
    spec = session.spec()
    tol = spec["tolerances"]
    intents = {c["short"]: n for n, c in session.cell_intents().items()}
    if short not in intents:
        raise bench.BenchError(f"no cells/{short}/cell.toml")
    if corner not in session.liberty_corners():
        raise bench.BenchError(f"{corner}: not a Liberty corner of the spec ({session.liberty_corners()})")
    name = intents[short]
    lib = pathlib.Path(lib_dir or session.LIB_DIR) / session.lib_name(corner)
    if not lib.is_file():
        raise bench.BenchError(f"no Liberty {lib}")
    rep = {"step": "resim", "cell": short, "name": name, "corner": corner,
           "liberty": str(lib.relative_to(session.ROOT) if lib.is_relative_to(session.ROOT) else lib),
           "liberty_sha256": session.sha256(lib),
           "points": [list(p) for p in points] if points != "all" else "all",
           "tolerance": {"rel": tol["resim_rel"], "abs_ns": tol["resim_abs_ns"]}}
    if L.read(lib).group("cell", name) is None:
        fails = [f"{name} is not in {rep['liberty']}"]
        return dict(rep, **{"pass": False, "figure": None, "fails": fails, "detail": fails[0], "netlist": None,
                            "seconds": 0.0, "transients": None, "results": None}), None
    t0 = time.time()
    r = bench.resim_cell(str(lib), name, short, list(points) if points != "all" else "all",
                         workdir or session.RUN_DIR / f"{short}_{corner}", spec["characterisation"]["leakage_gmin"],
                         netlist_kind=netlist_kind, other_load=other_load)
    seconds = time.time() - t0
    fails = checks.resim_check(lib, {name: r}, tol["resim_rel"], tol["resim_abs_ns"])
    worst = checks.worst_ratio(lib, name, r, tol)
    rep.update({"pass": not fails, "figure": round(worst, 3), "fails": fails,
                "detail": (f"worst |Liberty - bench| / tolerance {worst:.3f} over {len(r['arcs'])} arcs at "
                           f"{len(points) if points != 'all' else 'every'} table points, every input's "
                           f"capacitance and {len(r['leak'])} leakage states ({r['netlist']} netlist); "
                           + ("; ".join(fails[:5]) if fails else "all within tolerance")),
                "netlist": r["netlist"], "seconds": round(seconds, 2), "transients": r.get("transients"),
                "results": session.encode(r)})
    return rep, r


def measure_seq(short, corner, lib_dir=None, workdir=None, netlist_kind=None):
    """The report of a sequential cell at one corner (tests/bench/seq.py) and its measurements (None where the
    Liberty lacks the cell: then nothing is simulated and the report fails, naming the cell and the Liberty)."""
    spec = session.spec()
    rel, abs_ns, con_abs = session.seq_tolerance()
    intents = {c["short"]: n for n, c in session.cell_intents().items()}
    if short not in intents:
        raise bench.BenchError(f"no cells/{short}/cell.toml")
    if corner not in session.liberty_corners():
        raise bench.BenchError(f"{corner}: not a Liberty corner of the spec ({session.liberty_corners()})")
    name = intents[short]
    lib = pathlib.Path(lib_dir or session.LIB_DIR) / session.lib_name(corner)
    if not lib.is_file():
        raise bench.BenchError(f"no Liberty {lib}")
    where = str(lib.relative_to(session.ROOT) if lib.is_relative_to(session.ROOT) else lib)
    rep = {"step": "resim", "kind": "sequential", "cell": short, "name": name, "corner": corner, "liberty": where,
           "liberty_sha256": session.sha256(lib),
           "points": {"nldm": seq.spots(7, 7), "constraint": seq.spots(3, 3)},
           "tolerance": {"rel": rel, "abs_ns": abs_ns, "constraint_abs_ns": con_abs}}
    if L.read(lib).group("cell", name) is None:
        fails = [f"{name} (cells/{short}, kind sequential) is not in {where}: the Liberty lacks a sequential cell "
                 f"whose folder exists, so the bench has nothing to check (characterise it, then run the bench)"]
        return dict(rep, **{"pass": False, "figure": None, "fails": fails, "detail": fails[0], "netlist": None,
                            "seconds": 0.0, "transients": None, "results": None}), None
    t0 = time.time()
    r = seq.resim_seq_cell(str(lib), name, short, workdir or session.RUN_DIR / f"{short}_{corner}",
                           spec["characterisation"]["leakage_gmin"], spec, netlist_kind=netlist_kind)
    seconds = time.time() - t0
    fails = checks.seq_check(lib, name, r, rel, abs_ns, con_abs)
    worst = checks.seq_worst_ratio(lib, name, r, rel, abs_ns, con_abs)
    rep.update({"pass": not fails, "figure": round(worst, 3), "fails": fails,
                "detail": (f"worst |Liberty - bench| / tolerance {worst:.3f} over {len(r['constraints'])} constraint "
                           f"entries, {len(r['mpw'])} pulse widths, {len(r['arcs'])} arc points, the CLK and D pin power, every "
                           f"input's capacitance and {len(r['leak'])} leakage states ({r['netlist']} netlist, "
                           f"{r['transients']} transients); " + ("; ".join(fails[:5]) if fails else
                                                                 "all within tolerance")),
                "netlist": r["netlist"], "seconds": round(seconds, 2), "transients": r["transients"], "results": r})
    return rep, r


def is_sequential(short):
    return short in {s for s, _ in session.sequential_cells()}


def write(path, rep):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(rep, indent=1) + "\n")
    tmp.replace(path)


def run(short, corner):
    out = session.report_path(short, corner)
    out.unlink(missing_ok=True)
    workdir = session.RUN_DIR / f"{short}_{corner}"
    shutil.rmtree(workdir, ignore_errors=True)
    try:
        rep, _ = (measure_seq if is_sequential(short) else measure)(short, corner, workdir=workdir)
    except Exception as e:  # noqa: BLE001  (any failure to run is reported and exits 2, never a pass)
        msg = f"{type(e).__name__}: {e}"
        write(out, {"step": "resim", "cell": short, "corner": corner, "pass": False, "figure": "could not run",
                    "error": msg, "detail": msg, "trace": traceback.format_exc()})
        print(f"bench {short} {corner}: could not run: {msg}", file=sys.stderr)
        return 2
    write(out, rep)
    print(f"bench {short} {corner}: {'PASS' if rep['pass'] else 'FAIL'}, {rep['detail'][:300]}, {rep['seconds']} s"
          + (f", {rep['transients']} transients" if rep.get("transients") else ""))
    return 0 if rep["pass"] else 1


def gate(cells):
    bad = 0
    for short, _ in session.logic_cells():
        if cells and short not in cells:
            continue
        for corner in session.liberty_corners():
            try:
                rep = session.read_report(short, corner)
                r = rep["results"]
                fails = rep["fails"] if r is None else checks.resim_check(
                    session.LIB_DIR / session.lib_name(corner), {rep["name"]: r},
                    *(session.spec()["tolerances"][k] for k in ("resim_rel", "resim_abs_ns")))
            except session.ReportError as e:
                fails = [str(e)]
            bad += bool(fails)
            print(f"bench {short} {corner}: {'FAIL' if fails else 'PASS'}" + "".join(f"\n  {f}" for f in fails[:10]))
    for short, name in session.sequential_cells():
        if cells and short not in cells:
            continue
        for corner in session.liberty_corners():
            try:
                rep = session.read_seq_report(short, corner)
                fails = rep["fails"] if rep["results"] is None else checks.seq_check(
                    session.LIB_DIR / session.lib_name(corner), rep["name"], rep["results"], *session.seq_tolerance())
            except session.ReportError as e:
                fails = [str(e)]
            bad += bool(fails)
            print(f"bench {short} {corner}: {'FAIL' if fails else 'PASS'}" + "".join(f"\n  {f}" for f in fails[:10]))
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="one cell at one corner")
    r.add_argument("cell")
    r.add_argument("corner")
    g = sub.add_parser("gate", help="judge the reports")
    g.add_argument("cells", nargs="*")
    sub.add_parser("corners", help="print the Liberty corners (flow/bench.mk)")
    a = ap.parse_args(argv)
    if a.cmd == "corners":
        print(" ".join(session.liberty_corners()))
        return 0
    return run(a.cell, a.corner) if a.cmd == "run" else gate(a.cells)


if __name__ == "__main__":
    sys.exit(main())
