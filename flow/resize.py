#!/usr/bin/env python3
"""Width refinement of a cell on its EXTRACTED netlist (cplxor2_1). `gc-char size` refines on schematic netlists; the
sizing targets (tests/cases/twins.toml) are judged by flow/twins.py on the Magic-extracted layout, where the wiring
and the junctions add to every node. Each trial here draws the cell with the trial's widths, extracts it and measures
it in the twin bench, exactly as the sign-off does; nothing in cells/ is touched.

    resize.py try CELL [DEV=W ...]       one trial: the schematic's widths with these changed
    resize.py search CELL                fixed-count coordinate search from the schematic's widths
    resize.py doc CELL                   docs/<...>.md (the table of every trial) from the trial log

One trial (build/resize/<cell>/<tag>/): a copy of cells/ whose schematic has the trial's widths; gc-cells draws the
cell from it; `signoff.py ext --layout` extracts it (Magic, the same ext.tcl) into build/run/ext/resize_<tag>/;
`twins.py measure` runs the sequence bench at every bench corner. The targets are the limits of the committed twin
report (build/reports/twin/<cell>.json, `make twins`): the kit's extracted figures times twins.toml's factors.
Cost: the 16-norm (a smooth maximum) of every target's ratio ours / limit (delay, transition, energy at every
corner), as `gc-char size` uses on the schematic. Every trial is appended to build/resize/<cell>/trials.jsonl
(a trial already there is not run again: the search restarts where it stopped).
Search: coordinate steps over [resize.<cell>] devices of tests/cases/resize.toml, the largest step first, each
device tried at +step and -step (the two trials run at once), the better kept if it lowers the cost; at most
`max_trials` trials; no random choice. Widths stay within the row limits of cells/<cell>/sizing.toml [limits] on
its grid.
Exit status: 0 = done, 2 = could not run (message on stderr).
"""
import argparse
import hashlib
import json
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "flow"))
from worst import WorstError, greatest, least  # noqa: E402  (the one worst-of: tests/test_resize.py, both orders)
CONF = ROOT / "tests" / "cases" / "resize.toml"
GC_CELLS = ROOT / "target" / "release" / "gc-cells"
PY = sys.executable
HV = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
KEYS = ("delay", "transition", "energy")
FIG = {"delay": "worst_delay_ns", "transition": "worst_transition_ns", "energy": "energy_pj"}


class ResizeError(Exception):
    pass


def load_conf(cell):
    if not CONF.is_file():
        raise ResizeError(f"no {CONF.relative_to(ROOT)}")
    with open(CONF, "rb") as f:
        t = tomllib.load(f)
    c = (t.get("resize") or {}).get(cell)
    if not isinstance(c, dict):
        raise ResizeError(f"{CONF.relative_to(ROOT)}: no [resize.{cell}]")
    for k in ("devices", "steps_um", "max_trials", "soft_max_p", "doc"):
        if k not in c:
            raise ResizeError(f"{CONF.relative_to(ROOT)}: [resize.{cell}] has no '{k}'")
    return c


def schematic(cell):
    sch = ROOT / "cells" / cell / f"guardcell__{cell}.spice"
    if not sch.is_file():
        raise ResizeError(f"no schematic {sch.relative_to(ROOT)}")
    return sch


def devices(cell):
    """[(name without X, kind, W)] in schematic order."""
    out = []
    for line in schematic(cell).read_text().splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx" and len(w) > 5 and w[5] in HV:
            m = re.search(r"\bw=([\d.]+)", line)
            out.append((w[0][1:], HV[w[5]], float(m.group(1))))
    return out


def limits(cell):
    p = ROOT / "cells" / cell / "sizing.toml"
    with open(p, "rb") as f:
        t = tomllib.load(f)
    try:
        return {"nfet": t["limits"]["nfet_w_um"], "pfet": t["limits"]["pfet_w_um"]}, float(t["grid_um"])
    except KeyError as e:
        raise ResizeError(f"{p.relative_to(ROOT)}: no {e} ([limits] nfet_w_um, pfet_w_um; grid_um)")


def fmt(w):
    return f"{round(w, 3):g}"


def widths_text(ws):
    """As docs/cpl_sizing.md writes a width set: "M1 0.86, M2 0.97"."""
    return ", ".join(f"{d} {fmt(w)}" for d, w in ws.items())


def widths_key(ws):
    return " ".join(f"{d}={fmt(w)}" for d, w in ws.items())


def write_schematic(cell, ws, out):
    text = schematic(cell).read_text()
    lines = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx" and w[0][1:] in ws:
            line = re.sub(r"\bw=[\d.]+", f"w={fmt(ws[w[0][1:]])}", line)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")


def run(cmd, log):
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    return p


def trial(cell, ws):
    """Draw, extract and measure one width set; returns {widths, timing}."""
    if not GC_CELLS.is_file():
        raise ResizeError(f"no {GC_CELLS.relative_to(ROOT)}: run `make cells` (cargo build -p gc-cells)")
    tag = hashlib.sha1(widths_key(ws).encode()).hexdigest()[:10]
    d = BUILD / "resize" / cell / tag
    if d.exists():
        shutil.rmtree(d)
    cells = d / "cells"
    shutil.copytree(ROOT / "cells", cells)
    write_schematic(cell, ws, cells / cell / f"guardcell__{cell}.spice")
    p = run([str(GC_CELLS), "--tech", str(ROOT / "tech" / "rules.toml"), "--cells-dir", str(cells), "--out",
             str(d / "out"), "--cells", cell], d / "gc-cells.log")
    mag = d / "out" / "cells" / cell / f"guardcell__{cell}.mag"
    if p.returncode != 0 or not mag.is_file():
        return {"widths": ws, "error": f"gc-cells: exit {p.returncode} ({(p.stderr or p.stdout).strip()[-300:]})"}
    p = run([PY, "flow/signoff.py", "ext", cell, "--layout", str(mag), "--tag", f"resize_{tag}",
             "--reports", str(d / "reports")], d / "ext.log")
    net = BUILD / "run" / "ext" / f"resize_{tag}" / f"guardcell__{cell}.rc.spice"
    if p.returncode != 0 or not net.is_file():
        return {"widths": ws, "error": f"ext: exit {p.returncode} ({(p.stderr or p.stdout).strip()[-300:]})"}
    p = run([PY, "flow/twins.py", "measure", str(net), f"guardcell__{cell}", cell, "--tag", f"resize_{tag}"],
            d / "measure.log")
    if p.returncode != 0:
        return {"widths": ws, "error": f"measure: exit {p.returncode} ({p.stderr.strip()[-300:]})"}
    tm = json.loads(p.stdout)["timing"]
    keep = ("worst_delay_ns", "worst_edge", "worst_pin", "worst_side", "worst_output", "worst_transition_ns",
            "worst_transition_at", "energy_pj")
    return {"widths": ws, "timing": {cn: {k: v[k] for k in keep} for cn, v in tm.items()}}


def twin_limits(cell):
    """{(target, corner): limit} from the committed twin report's rows (the kit's extracted figure x factor)."""
    p = BUILD / "reports" / "twin" / f"{cell}.json"
    if not p.is_file():
        raise ResizeError(f"no twin report {p.relative_to(ROOT)}: run `make twins` first")
    r = json.loads(p.read_text())
    out = {}
    for row in r["targets"]:
        parts = row["id"].split(".")
        if len(parts) == 4 and parts[2] in KEYS:
            out[(parts[2], parts[3])] = row.get("limit", row["kit"])
    if not out:
        raise ResizeError(f"{p.relative_to(ROOT)}: no delay/transition/energy targets")
    return out


def ratios(res, lim):
    return {f"{tg}.{cn}": res["timing"][cn][FIG[tg]] / l for (tg, cn), l in lim.items()}


def largest_ratio(res, lim):
    """The largest ratio figure / limit of a trial (<= 1 when every limit is met)."""
    return greatest(ratios(res, lim).values(), what=f"trial {res.get('n', '?')}: ratio to its limit")


def best_trial(trials):
    """The trial of least cost (the first of equal ones); an error trial costs inf, so it is never the best while
    another trial measured."""
    return least(trials, key=lambda r: r["cost"], what="trials: cost")


def cost(res, lim, p):
    if "error" in res:
        return float("inf")
    r = ratios(res, lim).values()
    return sum(x ** p for x in r) ** (1.0 / p)


class Log:
    def __init__(self, cell):
        self.path = BUILD / "resize" / cell / "trials.jsonl"
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.rows = [json.loads(l) for l in self.path.read_text().splitlines()] if self.path.is_file() else []

    def find(self, ws):
        k = widths_key(ws)
        return next((r for r in self.rows if widths_key(r["widths"]) == k), None)

    def add(self, r):
        self.rows.append(r)
        with open(self.path, "a") as f:
            f.write(json.dumps(r) + "\n")


def evaluate(cell, log, sets, note, lim, p):
    """Run the width sets not yet in the log (at most two at once); returns their results in order."""
    todo = [ws for ws in sets if log.find(ws) is None]
    with ThreadPoolExecutor(2) as ex:
        for ws, r in zip(todo, ex.map(lambda w: trial(cell, w), todo)):
            r["note"] = note
            r["n"] = len(log.rows) + 1
            r["cost"] = cost(r, lim, p)
            log.add(r)
            print(summary(r, lim), flush=True)
    return [log.find(ws) for ws in sets]


def summary(r, lim):
    if "error" in r:
        return f"#{r['n']} {widths_key(r['widths'])}: {r['error']}"
    s = " ".join(f"{k} {v:.3f}" for k, v in ratios(r, lim).items())
    return f"#{r['n']} {widths_key(r['widths'])}: cost {r['cost']:.4f} ({s})"


def search(cell, conf):
    lim, p = twin_limits(cell), conf["soft_max_p"]
    (lims, grid) = limits(cell)
    devs = devices(cell)
    kind = {d: k for d, k, _ in devs}
    unknown = [d for d in conf["devices"] if d not in kind]
    if unknown:
        raise ResizeError(f"{CONF.relative_to(ROOT)}: [resize.{cell}] devices {unknown} not in the schematic")
    log = Log(cell)
    best = {d: w for d, _, w in devs}
    best_r = evaluate(cell, log, [best], "start: the schematic", lim, p)[0]
    if "error" in best_r:
        raise ResizeError(f"the schematic's widths: {best_r['error']}")
    count = 1
    for step in conf["steps_um"]:
        moved = True
        while moved:
            moved = False
            for d in conf["devices"]:
                lo, hi = lims[kind[d]]
                cands = []
                for s in (step, -step):
                    w = min(hi, max(lo, round(round((best[d] + s) / grid) * grid, 6)))
                    if abs(w - best[d]) > grid / 2:
                        cands.append(dict(best, **{d: w}))
                if not cands:
                    continue
                new = sum(1 for c in cands if log.find(c) is None)
                if count + new > conf["max_trials"]:
                    print(f"resize: trial limit {conf['max_trials']} reached", flush=True)
                    return best, best_r
                count += new
                res = evaluate(cell, log, cands, f"{d} step {step:g}", lim, p)
                r = best_trial(res)
                if r["cost"] < best_r["cost"]:
                    best, best_r, moved = dict(r["widths"]), r, True
                    print(f"resize: keep {widths_key(best)} cost {best_r['cost']:.4f}", flush=True)
    return best, best_r


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["try", "search", "doc"])
    ap.add_argument("cell")
    ap.add_argument("args", nargs="*")
    a = ap.parse_args(argv)
    try:
        conf = load_conf(a.cell)
        if a.cmd == "try":
            ws = {d: w for d, _, w in devices(a.cell)}
            for kv in a.args:
                d, _, w = kv.partition("=")
                if d not in ws:
                    raise ResizeError(f"try: no device {d} in {schematic(a.cell).relative_to(ROOT)}")
                ws[d] = float(w)
            lim = twin_limits(a.cell)
            evaluate(a.cell, Log(a.cell), [ws], "try", lim, conf["soft_max_p"])
            return 0
        if a.cmd == "search":
            best, r = search(a.cell, conf)
            print(f"resize: best {widths_key(best)} cost {r['cost']:.4f}")
            return 0
        write_doc(a.cell, conf)
        return 0
    except (ResizeError, WorstError) as e:
        print(f"resize {a.cmd}: {e}", file=sys.stderr)
        return 2


def write_doc(cell, conf):
    """The committed record: every trial of the log (its widths, extracted figures and cost), the start and the
    best, and the commands."""
    lim, p = twin_limits(cell), conf["soft_max_p"]
    log = Log(cell)
    rows = [r for r in log.rows]
    if not rows:
        raise ResizeError(f"doc: no trials in {log.path.relative_to(ROOT)}")
    start = rows[0]
    ok = [r for r in rows if "error" not in r]
    best = best_trial(ok)
    corners = list(start["timing"])
    out = [f"# guardcell__{cell}: widths refined on the extracted netlist", "",
           f"Written by `python3 flow/resize.py doc {cell}` from the trial log of `python3 flow/resize.py search "
           f"{cell}` (flow/resize.py, settings tests/cases/resize.toml [resize.{cell}]); do not edit. "
           "`gc-char size` (docs/cpl_sizing.md) refines on schematic netlists; the sizing targets "
           "(tests/cases/twins.toml) are judged on "
           "the extracted layout, so each trial here draws the cell with its widths (gc-cells), extracts it with "
           "Magic (`signoff.py ext --layout`, the sign-off's ext.tcl) and measures it in flow/twins.py's sequence "
           "bench (`twins.py measure`; docs/twins.md defines it): every figure below comes from twins.py's bench "
           "on an extracted netlist.", "",
           "Limits (the kit's extracted figures times the factors of tests/cases/twins.toml, from the twin report "
           f"build/reports/twin/{cell}.json): " + ", ".join(f"{tg} {cn} {l:.3f}" for (tg, cn), l in sorted(lim.items()))
           + ". Cost: the " + f"{p}-norm of every ratio figure / limit (a smooth maximum, never below the largest "
           "ratio); the column 'largest' gives the plain maximum, <= 1 when every limit is met.", "",
           f"Search: coordinate steps {', '.join(f'{s:g}' for s in conf['steps_um'])} um over "
           f"{' '.join(conf['devices'])} (in that order), each device at +step and -step, the better kept if it "
           f"lowers the cost; at most {conf['max_trials']} trials; widths within cells/{cell}/sizing.toml [limits] "
           "on its grid. A trial that did not draw, extract or measure is listed with its error.", "",
           "| # | trial | widths changed from the start | " +
           " | ".join(f"{cn} delay (at) | {cn} transition (at) | {cn} energy" for cn in corners) +
           " | cost | largest |",
           "|---:|---|---|" + "---|---|---:|" * len(corners) + "---:|---:|"]
    for r in rows:
        ch = " ".join(f"{d} {fmt(w)}" for d, w in r["widths"].items() if abs(w - start["widths"][d]) > 1e-9) or "-"
        if "error" in r:
            out.append(f"| {r['n']} | {r['note']} | {ch} | " + " | ".join("-" for _ in range(3 * len(corners)))
                       + f" | - | {r['error']} |")
            continue
        cells = []
        for cn in corners:
            tm = r["timing"][cn]
            cells += [f"{tm['worst_delay_ns']:.3f} ({tm['worst_output']} {tm['worst_edge']} {tm['worst_pin']} "
                      f"{tm['worst_side']})", f"{tm['worst_transition_ns']:.3f} ({tm['worst_transition_at']})",
                      f"{tm['energy_pj']:.3f}"]
        mark = " **best**" if r is best else ""
        out.append(f"| {r['n']} | {r['note']}{mark} | {ch} | " + " | ".join(cells) +
                   f" | {r['cost']:.4f} | {largest_ratio(r, lim):.3f} |")
    out += ["", "The schematic's widths when the search ran (trial 1; the refined widths of docs/cpl_sizing.md), "
            f"and the best trial ({best['n']}), which the schematic holds when it is applied "
            "(tests/test_resize.py):", "",
            f"Start widths: {widths_text(start['widths'])}.", "",
            f"Best widths: {widths_text(best['widths'])}.", "",
            "Figures of the best trial against the limits (extracted, twins.py's bench; tests/test_resize.py checks "
            f"them against the twin report build/reports/twin/{cell}.json of the committed cell):", "",
            "| figure | limit | start | best | met (best) |", "|---|---:|---:|---:|---|"]
    rs, rb = ratios(start, lim), ratios(best, lim)
    for (tg, cn), l in sorted(lim.items()):
        k = f"{tg}.{cn}"
        out.append(f"| {tg} {cn} | {l:.3f} | {rs[k] * l:.3f} ({rs[k]:.3f} x) | {rb[k] * l:.3f} ({rb[k]:.3f} x) | "
                   f"{'yes' if rb[k] <= 1 else '**no**'} |")
    out += ["", "Commands: `make -j2 library` (the twin report, the limits), then "
            f"`python3 flow/resize.py search {cell}` (trials in build/resize/{cell}/, log "
            f"build/resize/{cell}/trials.jsonl; `python3 flow/resize.py try {cell} M7=1.5` runs one trial of given widths), "
            f"`python3 flow/resize.py doc {cell}`.", ""]
    path = ROOT / conf["doc"]
    path.write_text("\n".join(out))
    print(f"resize: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
