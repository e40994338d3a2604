"""One command: the independent bench against a Liberty folder for some cells, at every Liberty corner of the spec
(the tt timing corner at every table point, the other timing corners at session.SPOT_POINTS, leakage-only corners
their leakage states), as tests/test_liberty_bench.py does, with the pass-input figures printed.

  python3 tests/bench/check.py --cell cplxor2_1                      (lib/, every corner)
  python3 tests/bench/check.py --lib-dir build/lib --cell cplxor2_1 --corner tt_025C_3v30
  python3 tests/bench/check.py --cell cplxor2_1 --netlist schematic   (a Liberty made with CHAR_NETLIST=schematic)

Exit 0 when every compared entry is within the spec's [tolerances] resim_rel / resim_abs_ns, 1 otherwise."""
import argparse
import json
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402


def worst_ratio(lib_path, name, r, tol):
    """The largest |Liberty - bench| / tolerance over the compared table entries."""
    cg = L.cell(L.read(lib_path), name)
    w = 0.0
    for key, pts in r["arcs"].items():
        og = cg.group("pin", key[1])
        when = key[2] if len(key) > 2 else None
        tg, ip = L.timing(og, key[0], when), L.internal_power(og, key[0], when)
        if tg is None or ip is None:
            return float("inf")
        for kind, g, ab in [(k, tg, tol["resim_abs_ns"]) for k in checks.TIME_TABLES] + \
                           [(k, ip, 0.0) for k in checks.POWER_TABLES]:
            tab = g.group(kind).table()
            for (i, j), m in pts.items():
                w = max(w, abs(tab[i][j] - m[kind]) / checks.tolerance(m[kind], tol["resim_rel"], ab))
    return w


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", default=str(session.LIB_DIR), help="folder of guardcell__<corner>.lib (default lib/)")
    ap.add_argument("--cell", action="append", required=True, help="cell folder name (repeatable)")
    ap.add_argument("--corner", action="append", help="Liberty corner (repeatable; default every one of the spec)")
    ap.add_argument("--netlist", choices=["auto", "schematic", "extracted"], default="auto",
                    help="auto: extracted where build/ext/<rc> has it (as the tests), else the schematic")
    ap.add_argument("--other-output-load", default=None,
                    help="a pass-input cell's load on the outputs other than the arc's: pF, or 'same' (default: "
                         "passin.OTHER_OUTPUT_LOAD_PF, none)")
    ap.add_argument("--json", help="write the measured figures here")
    a = ap.parse_args(argv)
    spec = session.spec()
    tol = spec["tolerances"]
    gmin = spec["characterisation"]["leakage_gmin"]
    intents = {c["short"]: n for n, c in session.cell_intents().items()}
    corners = a.corner or sorted(k for k, v in spec["corners"].items() if {"timing", "leakage"} & set(v["use"]))
    tcorner = session.timing_corner()
    ok, dump = True, {}
    other = a.other_output_load
    if other not in (None, "same"):
        try:
            other = float(other)
        except ValueError:
            ap.error(f"--other-output-load {other!r}: a number of pF or 'same'")
    for short in a.cell:
        if short not in intents:
            print(f"{short}: no cells/{short}/cell.toml")
            return 2
        name = intents[short]
        for corner in corners:
            lib_path = pathlib.Path(a.lib_dir) / session.lib_name(corner)
            use = spec["corners"][corner]["use"]
            pts = "all" if corner == tcorner else (list(session.SPOT_POINTS) if "timing" in use else [])
            t0 = time.time()
            r = bench.resim_cell(str(lib_path), name, short, pts,
                                 session.ROOT / "build" / "run" / "bench" / f"check_{short}_{corner}", gmin,
                                 netlist_kind=None if a.netlist == "auto" else a.netlist,
                                 other_load=other)
            fails = checks.resim_check(lib_path, {name: r}, tol["resim_rel"], tol["resim_abs_ns"])
            w = worst_ratio(lib_path, name, r, tol) if r["arcs"] else 0.0
            ok = ok and not fails
            print(f"{name} {corner} ({r['netlist']} netlist, {lib_path}): {'PASS' if not fails else 'FAIL'}, "
                  f"{len(r['arcs'])} arcs x {len(pts) if pts != 'all' else 'all'} points, worst {w:.3f} of the "
                  f"tolerance, {time.time() - t0:.0f} s" + (f", {r['transients']} transients" if "transients" in r else ""))
            if r.get("pass_inputs"):
                print(f"  pass inputs {r['pass_inputs']}, driven by {r['driver']}; driver floor (pin rise, fall ns): "
                      + ", ".join(f"{p} {f[0]:.4f}/{f[1]:.4f}" for p, f in sorted(r["floors"].items())))
                for p, c in sorted(r["caps"].items()):
                    (pt, (cr, cf)), = c.items()
                    print(f"  pin {p} capacitance at {pt}: rise {cr:.5f} pF, fall {cf:.5f} pF")
            for f in fails[:40]:
                print("  " + f)
            if len(fails) > 40:
                print(f"  ... {len(fails) - 40} more")
            dump[f"{short} {corner}"] = {
                "pass": not fails, "worst": w, "netlist": r["netlist"], "fails": fails,
                "arcs": {" ".join(k): {f"{i},{j}": m for (i, j), m in pts_.items()} for k, pts_ in r["arcs"].items()},
                "caps": {p: {f"{k[0]},{k[1]}": v for k, v in c.items()} for p, c in r["caps"].items()},
                "leak": {"".join("1" if b else "0" for b in st): v for st, v in r["leak"].items()},
                "floors": r.get("floors", {})}
    if a.json:
        pathlib.Path(a.json).write_text(json.dumps(dump, indent=1) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
