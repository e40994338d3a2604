"""One command: the independent bench against a Liberty folder for some cells, at every Liberty corner of the spec
and the build's fixed points (session.SPOT_POINTS; resim.py is the build's job), with the pass-input figures
printed. Its run folders are build/run/bench/check_<cell>_<corner>/, never the build's.

  python3 tests/bench/check.py --cell cplxor2_1                      (lib/, every corner)
  python3 tests/bench/check.py --lib-dir build/lib --cell cplxor2_1 --corner tt_025C_3v30
  python3 tests/bench/check.py --cell cplxor2_1 --netlist schematic   (a Liberty made with CHAR_NETLIST=schematic)
  python3 tests/bench/check.py --cell inv_1 --all-points              (every table point, not only the fixed set)

Exit 0 when every compared entry is within the spec's [tolerances] resim_rel / resim_abs_ns, 1 otherwise, 2 when
the bench could not run."""
import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import resim  # noqa: E402
import session  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", default=str(session.LIB_DIR), help="folder of guardcell__<corner>.lib (default lib/)")
    ap.add_argument("--cell", action="append", required=True, help="cell folder name (repeatable)")
    ap.add_argument("--corner", action="append", help="Liberty corner (repeatable; default every one of the spec)")
    ap.add_argument("--netlist", choices=["auto", "schematic", "extracted"], default="auto",
                    help="auto: extracted where build/ext/<rc> has it (as the build), else the schematic")
    ap.add_argument("--all-points", action="store_true", help="every table point instead of session.SPOT_POINTS")
    ap.add_argument("--other-output-load", default=None,
                    help="a pass-input cell's load on the outputs other than the arc's: pF, or 'same' (default: "
                         "passin.OTHER_OUTPUT_LOAD_PF, none)")
    ap.add_argument("--json", help="write the reports (resim.py's format) here, keyed '<cell> <corner>'")
    a = ap.parse_args(argv)
    corners = a.corner or session.liberty_corners()
    other = a.other_output_load
    if other not in (None, "same"):
        try:
            other = float(other)
        except ValueError:
            ap.error(f"--other-output-load {other!r}: a number of pF or 'same'")
    ok, dump = True, {}
    for short in a.cell:
        for corner in corners:
            try:
                rep, r = resim.measure(short, corner, a.lib_dir, "all" if a.all_points else session.SPOT_POINTS,
                                       session.RUN_DIR / f"check_{short}_{corner}",
                                       None if a.netlist == "auto" else a.netlist, other)
            except bench.BenchError as e:
                print(f"{short} {corner}: could not run: {e}")
                return 2
            ok = ok and rep["pass"]
            print(f"{rep['name']} {corner} ({rep['netlist']} netlist, {rep['liberty']}): "
                  f"{'PASS' if rep['pass'] else 'FAIL'}, {len(r['arcs']) if r else 0} arcs x "
                  f"{'all' if a.all_points else len(session.SPOT_POINTS)} points, worst {rep['figure']} of the "
                  f"tolerance, {rep['seconds']:.0f} s"
                  + (f", {rep['transients']} transients" if rep["transients"] else ""))
            if r and r.get("pass_inputs"):
                print(f"  pass inputs {r['pass_inputs']}, driven by {r['driver']}; driver floor (pin rise, fall ns): "
                      + ", ".join(f"{p} {f[0]:.4f}/{f[1]:.4f}" for p, f in sorted(r["floors"].items())))
                for p, c in sorted(r["caps"].items()):
                    (pt, (cr, cf)), = c.items()
                    print(f"  pin {p} capacitance at {pt}: rise {cr:.5f} pF, fall {cf:.5f} pF")
            for f in rep["fails"][:40]:
                print("  " + f)
            if len(rep["fails"]) > 40:
                print(f"  ... {len(rep['fails']) - 40} more")
            dump[f"{short} {corner}"] = rep
    if a.json:
        pathlib.Path(a.json).write_text(json.dumps(dump, indent=1) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
