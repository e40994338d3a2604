"""Characterisation report: time per cell, widths and delays beside the kit's hvl cells, leakage per state at
25 and 125 C; and the bench gate per cell and Liberty corner, read from the build's bench reports
(build/reports/resim/<cell>_<corner>.json, tests/bench/resim.py): nothing the build's bench ran is simulated here.

  $PYTHON_EXE tests/bench/report.py     (after `make char` and the bench jobs; writes build/reports/char/summary.md)

The comparison point 0.1 ns / 0.01 pF (POINT) is the one point this report compares at. The kit's figures are (a) read
from ../shared/kit-hvl/hvl_tt.csv (its Liberty, whose index_1 is scaled by slew_derate_from_library 0.75, so its
"0.1 ns" is a 0.075 ns 20-80 % ramp) and (b) simulated here with this bench, the same models and the same definitions as
ours, from the kit's CDL translated at run time into build/run/report/ (schematic only, no layout parasitics): (b) is
the fair comparison."""
import csv
import json
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import checks  # noqa: E402
import liberty as L  # noqa: E402
import session  # noqa: E402

ROOT = session.ROOT
KIT = pathlib.Path(os.environ.get("GUARDCELL_KIT_HVL", ROOT.parent / "shared" / "kit-hvl"))
POINT = (0.1, 0.01)            # ns, pF: the report's comparison point
RUN = ROOT / "build" / "run" / "report"
REP = ROOT / "build" / "reports"


def kit_twin(short):
    """The kit cell that is our cell's twin (tests/cases/twins.toml [twin.<cell>] kit, e.g. aoi21_1 -> a21oi_1)."""
    import tomllib
    with open(ROOT / "tests" / "cases" / "twins.toml", "rb") as f:
        kit = tomllib.load(f).get("twin", {}).get(short, {}).get("kit")
    if isinstance(kit, list):      # a pair of kit cells (cplxor2_1: xor2_1 + xnor2_1): the first output's twin
        kit = kit[0]
    return kit.split("__", 1)[1] if kit else short


def kit_netlist(short):
    """The kit's CDL of its twin as an ngspice subcircuit (M devices -> the kit's X subcircuits), in build/."""
    short = kit_twin(short)
    src = KIT / "cdl" / f"sky130_fd_sc_hvl__{short}.cdl"
    text = re.sub(r"\n\+", " ", src.read_text())
    out = []
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper().startswith("M") and len(w) >= 6:
            params = [p for p in w[6:] if p.split("=")[0].lower() in ("w", "l")]
            out.append(f"X{w[0]} {' '.join(w[1:5])} sky130_fd_pr__{w[5]} {' '.join(params)}")
        else:
            out.append(" ".join(w))
    RUN.mkdir(parents=True, exist_ok=True)
    p = RUN / f"kit_{short}.spice"
    p.write_text("* run-time translation of the kit's CDL for simulation (not committed)\n" + "\n".join(out) + "\n")
    return p, f"sky130_fd_sc_hvl__{short}"


def kit_csv():
    rows = {}
    if not (KIT / "hvl_tt.csv").is_file():
        return rows
    with open(KIT / "hvl_tt.csv") as f:
        for r in csv.DictReader(f):
            rows[(r["our_cell"], r["corner"])] = r
    return rows


def report_cells():
    """The cell folders of this build (`--cells a b ...`, as make passes its stage's cells), or None: every folder."""
    if "--cells" not in sys.argv:
        return None
    return set(sys.argv[sys.argv.index("--cells") + 1:])


def logic_cells():
    """The logic cells of this build (report_cells)."""
    built = report_cells()
    return [(short, name) for short, name in session.logic_cells() if built is None or short in built]


def main():
    spec = session.spec()
    tol = spec["tolerances"]
    tcorner = session.timing_corner()
    lcorners = session.leakage_corners()
    gmin = spec["characterisation"]["leakage_gmin"]
    lines = ["# guardcell characterisation report", ""]
    if not KIT.is_dir():
        lines += [f"(no kit-hvl folder at {KIT}: the kit columns are empty)", ""]

    # 1. characterisation time
    lines += ["## characterisation time per cell (gc-char, one ngspice session per cell, all Liberty corners)", "",
              "solve = wall time inside ngspice's tran and op commands; load = model and netlist loads.", "",
              "| cell | total s | solve s | total/solve | load s | models | per corner (s, transient runs) | netlist |",
              "|---|---|---|---|---|---|---|---|"]
    for p in sorted((ROOT / "build" / "char").glob("*.json")):
        r = json.loads(p.read_text())
        per = ", ".join(f"{c} {x['seconds']:.1f} ({x['transient_runs']})" for c, x in r["corners"].items() if x["seconds"])
        nets = sorted({x["netlist"] for x in r["corners"].values() if x["netlist"]})
        solve = r.get("solve_seconds", 0.0)
        ratio = f"{r['seconds'] / solve:.3f}" if solve else "-"
        lines.append(f"| {r['name']} | {r['seconds']:.1f} | {solve:.1f} | {ratio} | {r.get('load_seconds', 0.0):.2f} | "
                     f"{r.get('models') or '-'} | {per or '-'} | {', '.join(nets) or '-'} |")

    # 2. widths
    kc = kit_csv()
    site = spec["library"]["site_width_um"]
    lines += ["", "## width in sites beside sky130_fd_sc_hvl", "", "| cell | guardcell | hvl |", "|---|---|---|"]
    import tomllib
    for short, name in logic_cells():
        with open(ROOT / "cells" / short / "cell.toml", "rb") as f:
            w = tomllib.load(f)["width_sites"]
        k = kc.get((short, "tt_025C_3v30"))
        kw = f"{float(k['width_um']) / site:g}" if k and k["width_um"] else "-"
        lines.append(f"| {short} | {w} | {kw} |")

    # 3. delays at the report point
    lib = L.read(session.LIB_DIR / session.lib_name(tcorner))
    lines += ["", f"## delay at {POINT[0]} ns / {POINT[1] * 1000:g} fF, {tcorner} (ns)", "",
              "guardcell Liberty = bilinear in the committed table; bench = this bench at exactly that point "
              "(ours: the netlist the Liberty was made from; kit: its CDL, no layout parasitics); "
              "kit Liberty = hvl_tt.csv bilinear (its index scaled by slew derate 0.75).", "",
              "| cell | arc | figure | guardcell Liberty | guardcell bench | kit bench | kit Liberty |",
              "|---|---|---|---|---|---|---|"]
    figures = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    summary = {"point": POINT, "cells": {}}
    for short, name in logic_cells():
        cg = L.cell(lib, name)
        # the report point is off the table grid, so the build's bench never ran it; the leakage states it did
        # (every input named in pins: no leakage run here)
        ins = [p.name() for p in cg.groups("pin") if p.attr("direction") == "input"]
        ours = bench.resim_cell(str(session.LIB_DIR / session.lib_name(tcorner)), name, short, [], RUN / f"ours_{short}",
                                gmin, at=[POINT], pins=ins)
        have_kit = (KIT / "cdl" / f"sky130_fd_sc_hvl__{kit_twin(short)}.cdl").is_file()
        if have_kit:
            # the kit's cell under our Liberty's conditions: only where it has every pin of ours (not for a
            # two-output cell beside a one-output twin) and no pass input (its bench drives pins ideally)
            kn, ks = kit_netlist(short)
            ours_pins = {p.name().upper() for p in cg.groups("pin")}
            have_kit = ours_pins <= {p.upper() for p in bench.subckt_ports(kn, ks)} and not ours.get("pass_inputs")
        kit = {"arcs": {}, "inputs": ours["inputs"]}
        kit_leak = {c: {} for c in lcorners}
        for c in (lcorners if have_kit else []):
            kn, ks = kit_netlist(short)
            kr = bench.resim_cell(str(session.LIB_DIR / session.lib_name(c)), name, short, [], RUN / f"kit_{short}_{c}",
                                  gmin, net=kn, subckt=ks, at=[POINT] if c == tcorner else [])
            kit_leak[c] = kr["leak"]
            if c == tcorner:
                kit = kr
        krow = kc.get((short, "tt_025C_3v30"), {})
        summary["cells"][name] = {"delay": {}, "leakage": {}}
        for o in [p for p in cg.groups("pin") if p.attr("direction") == "output"]:
            for t in o.groups("timing"):
                a, w = t.attr("related_pin"), t.attr("when")
                key = (a, o.name()) if w is None else (a, o.name(), w)
                arc = f"{a}->{o.name()}" + ("" if w is None else f" when {w}")
                for fig in figures:
                    tab = t.group(fig)
                    i1, i2 = L.table_index(lib, tab)
                    from_lib = bench_lib = None
                    from_lib = _bilinear(i1, i2, tab.table(), *POINT)
                    ob = ours["arcs"][key][POINT][fig]
                    kb = kit["arcs"][key][POINT][fig] if key in kit["arcs"] else float("nan")
                    kl = krow.get(f"{fig}_interp", "") if krow.get("arc", "").startswith(f"{a}->") else ""
                    lines.append(f"| {short} | {arc} | {fig} | {from_lib:.4f} | {ob:.4f} | {kb:.4f} | {kl or '-'} |")
                    summary["cells"][name]["delay"][f"{arc} {fig}"] = {
                        "liberty": from_lib, "bench": ob, "kit_bench": kb, "kit_liberty": kl or None}
        # 4. leakage per state
        for c in lcorners:
            lc = L.cell(L.read(session.LIB_DIR / session.lib_name(c)), name)
            for g in lc.groups("leakage_power"):
                st = [s for s in kit_leak[c] if L.eval_bool(g.attr("when"), dict(zip(kit["inputs"], s)))]
                summary["cells"][name]["leakage"].setdefault(g.attr("when"), {})[c] = {
                    "liberty": float(g.attr("value")), "kit_bench": kit_leak[c][st[0]] if st else float("nan")}
    lines += ["", "## leakage per state (nW)", "",
              "| cell | state | " + " | ".join(f"guardcell {c} | kit bench {c}" for c in lcorners) + " | kit Liberty 25 C |",
              "|---|---|" + "---|---|" * len(lcorners) + "---|"]
    for name, d in summary["cells"].items():
        short = name.split("__", 1)[1]
        kl = dict(x.split("=") for x in kc.get((short, "tt_025C_3v30"), {}).get("leak_states_nW", "").split(";") if "=" in x)
        for when, per in d["leakage"].items():
            cols = " | ".join(f"{per[c]['liberty']:.4g} | {per[c]['kit_bench']:.4g}" for c in lcorners)
            lines.append(f"| {short} | {when} | {cols} | {kl.get(when, '-')} |")

    # 5. the bench gate per cell and corner, from the build's reports (a missing or unreadable one stops the report)
    lines += ["", "## independent bench vs lib/ (every Liberty corner, the table's corners and centre)", "",
              "| cell | corner | result | worst / tolerance | netlist | bench s | failing entries |",
              "|---|---|---|---|---|---|---|"]
    for short, name in logic_cells():
        for c in session.liberty_corners():
            rep = session.read_report(short, c)
            r = rep["results"]
            fails = rep["fails"] if r is None else checks.resim_check(
                session.LIB_DIR / session.lib_name(c), {name: r}, tol["resim_rel"], tol["resim_abs_ns"])
            worst = f"{rep['figure']:.3f}" if isinstance(rep.get("figure"), float) else "-"
            lines.append(f"| {short} | {c} | {'FAIL' if fails else 'PASS'} | {worst} | {rep.get('netlist') or '-'} | "
                         f"{rep.get('seconds', 0.0):.1f} | {'; '.join(fails[:3]) or '-'} |")
    # 6. sequential cells: the bench's own figures beside the Liberty's, from the build's reports (those of this
    # build: `--cells` names the cells make built, a CI stage's, GC_REPORT_CELLS; every sequential cell without it)
    seq_rows = []
    built = report_cells()
    seq = [(short, name) for short, name in session.sequential_cells() if built is None or short in built]
    rel, abs_ns, con_abs = session.seq_tolerance() if seq else (None, None, None)
    for short, name in seq:
        for c in session.liberty_corners():
            rep = session.read_seq_report(short, c)
            r = rep["results"]
            fails = rep["fails"] if r is None else checks.seq_check(
                session.LIB_DIR / session.lib_name(c), name, r, rel, abs_ns, con_abs)
            lines.append(f"| {short} | {c} | {'FAIL' if fails else 'PASS'} | "
                         f"{rep['figure'] if isinstance(rep.get('figure'), float) else '-'} | {rep.get('netlist') or '-'} | "
                         f"{rep.get('seconds', 0.0):.1f} ({rep.get('transients') or 0} transients) | "
                         f"{'; '.join(fails[:3]) or '-'} |")
            if r is not None:
                seq_rows.append((short, c, seq_figures(session.LIB_DIR / session.lib_name(c), name, r)))
    if seq_rows:
        lines += ["", "## sequential cells: bench / Liberty at the tables' centre (ns)", "",
                  "constraints at (related, constrained transition) = (0.4, 0.4) ns, Q load 0.01 pF; pulse widths "
                  "with 0.4 ns edges; CLK->Q and RESET_B->Q at (0.4 ns, 0.01 pF).", "",
                  "| cell | corner | " + " | ".join(k for k, _, _ in seq_rows[0][2]) + " |",
                  "|---|---|" + "---|" * len(seq_rows[0][2])]
        for short, c, figs in seq_rows:
            lines.append(f"| {short} | {c} | " + " | ".join(
                f"{b:.4f} / {'-' if lv is None else f'{lv:.4f}'}" for _, b, lv in figs) + " |")
    text = "\n".join(lines) + "\n"
    (REP / "char").mkdir(parents=True, exist_ok=True)
    (REP / "char" / "summary.md").write_text(text)
    (REP / "char" / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    print(text)
    return 0


def seq_figures(lib_path, name, r):
    """[(figure, bench, Liberty or None)] of a sequential cell at the tables' centre: CLK->Q rise and fall,
    RESET_B->Q, setup and hold (rise, fall), recovery, removal and the pulse widths."""
    cg = L.read(lib_path).group("cell", name)
    out = []

    def lib_table(pin, related, ttype, table, at):
        pg = cg.group("pin", pin) if cg is not None else None
        t = checks._timing_by_type(pg, related, ttype) if pg is not None else None
        t = t.group(table) if t is not None else None
        return checks._entry(t.table(), at) if t is not None else None

    for a in r["arcs"]:
        if tuple(a["at"]) == (3, 3):
            for k in checks.SEQ_ARC_TABLES[a["type"]][:2 if a["type"] == "rising_edge" else 1]:
                out.append((f"{a['related']}->Q {k}", a[k], lib_table(r["output"], a["related"], a["type"], k, a["at"])))
    for c in r["constraints"]:
        if tuple(c["at"]) == (1, 1):
            out.append((f"{c['type'].split('_')[0]} {c['table'].split('_')[0]}", c["value"],
                        lib_table(c["pin"], c["related"], c["type"], c["table"], c["at"])))
    for m in r["mpw"]:
        pg = cg.group("pin", m["pin"]) if cg is not None else None
        v = pg.attr(m["attr"]) if pg is not None else None
        out.append((f"{m['pin']} {m['attr'].replace('min_pulse_width', 'mpw')}", m["value"],
                    float(v) if v is not None else None))
    return out


def _bilinear(i1, i2, t, x, y):
    def seg(idx, v):
        k = 0
        while k + 2 < len(idx) and v > idx[k + 1]:
            k += 1
        return k, min(1.0, max(0.0, (v - idx[k]) / (idx[k + 1] - idx[k])))
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return (t[a][b] * (1 - fa) * (1 - fb) + t[a][b + 1] * (1 - fa) * fb + t[a + 1][b] * fa * (1 - fb)
            + t[a + 1][b + 1] * fa * fb)


if __name__ == "__main__":
    sys.exit(main())
