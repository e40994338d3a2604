#!/usr/bin/env python3
"""Must-fail cases of the full-rail gate (signoff.py extsim) on cells with feedback devices (tests only: the netlist
edits are here, the gate runs unchanged on the copies through `signoff.py extsim --netlist <copy>`).

    tests/damage/rail_damage.py [--cell CELL ...] [--case NAME ...] [--source schematic|extracted ...]
    tests/damage/rail_damage.py --given NETLIST --cell CELL --name NAME
                                a damaged netlist made elsewhere (the layout copy with node X cut, through Magic): it
                                must fail the same gate

The cases are tests/cases/rail_damage.toml. A cell has feedback devices when a device of its schematic is gated by an
internal net (cplxor2_1: M5 and M6, gated by nx); cells are found by folder. For each cell, source (the schematic, or
the extracted netlist build/ext/<rc>/<name>.spice of the first post-extraction-function corner: every rc name holds
the same Magic extraction) and case, the damaged copy goes to build/damage/rail_<cell>_<source>_<case>/<name>.spice,
the check runs on it and on the undamaged source through `signoff.py extsim --netlist` (reports in that folder), and
build/reports/damage/rail_<cell>_<source>_<case>.json records {"case","cell","pass","gate","edit","damaged",
"undamaged"}: pass = the damaged copy failed the gate and the undamaged source passed it.
Exit 0 when every case was caught, 1 when one was missed, 2 when a step could not run.
"""
import argparse
import json
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "rail_damage.toml"
sys.path.insert(0, str(ROOT / "flow"))
import fullrail  # noqa: E402  (the gate's netlist readers)
import signoff  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)


def load_cases():
    with open(CASES, "rb") as f:
        t = tomllib.load(f)
    for i, c in enumerate(t.get("case", [])):
        for key in ("name", "edit", "what"):
            if key not in c:
                raise signoff.StepError(f"{CASES.relative_to(ROOT)}: case {i}: missing key '{key}'")
        if c["edit"] not in EDITS:
            raise signoff.StepError(f"{CASES.relative_to(ROOT)}: case {c['name']}: edit '{c['edit']}' is not one of "
                                    f"{sorted(EDITS)}")
    for s in t.get("sources", []):
        if s not in ("schematic", "extracted"):
            raise signoff.StepError(f"{CASES.relative_to(ROOT)}: sources: '{s}' is not schematic or extracted")
    return t["sources"], t["case"]


def feedback(cell):
    """(schematic devices, schematic ports, feedback devices) of a logic cell, from its schematic."""
    c = signoff.load_cell(cell)
    text = signoff.schematic(cell).read_text()
    devs, ports = fullrail.devices(text, c["name"]), fullrail.ports(text, c["name"])
    return devs, ports, fullrail.feedback_devices(devs, ports)


def feedback_cells():
    """Every logic cell (by folder) whose schematic has feedback devices."""
    out = []
    for p in sorted((ROOT / "cells").glob("*/cell.toml")):
        with open(p, "rb") as f:
            if tomllib.load(f).get("kind") != "logic":
                continue
        if feedback(p.parent.name)[2]:
            out.append(p.parent.name)
    return out


def source_netlist(cell, source):
    c = signoff.load_cell(cell)
    if source == "schematic":
        return signoff.schematic(cell)
    spec = signoff.load_spec()
    rc = next(v["rc"] for v in spec["corners"].values() if "post-extraction-function" in v.get("use", []))
    p = BUILD / "ext" / rc / f"{c['name']}.spice"
    if not p.exists():
        raise signoff.StepError(f"no extracted netlist {p.relative_to(ROOT)} of {cell} (run `make ext`)")
    return p


# the netlist edits (run-time copies under build/damage, never the sources)
def drop_devices(text, top, names):
    """The netlist without the named devices (their continuation lines too)."""
    names = {n.lower() for n in names}
    raw = text.splitlines()
    drop = set()
    for d in fullrail.devices(text, top):
        if d["name"].lower() in names:
            drop |= set(range(d["first"], d["last"] + 1))
    return "\n".join(l for i, l in enumerate(raw) if i not in drop) + "\n"


def cut_gates(text, top, net, new):
    """The netlist with `net` cut from the gates it drives: every device whose gate is `net` gets gate `new` (the
    node X cut in the layout between its diffusion and the feedback poly; the gate side keeps no driver)."""
    raw = text.splitlines()
    for d in fullrail.devices(text, top):
        if d["g"] != net:
            continue
        line = raw[d["first"]]
        t = line.split()
        if t[2] != net:
            raise ValueError(f"{d['name']}: gate not on the first line")
        raw[d["first"]] = " ".join(t[:2] + [new] + t[3:])
    return "\n".join(raw) + "\n"


def gating_nets(text, top, sch_devs, sch_ports, fb):
    """Schematic gating net -> its net in `text` (found as the extracted-function check finds a node)."""
    out = {}
    for g in sorted({d["g"] for d in fb}):
        got, how = fullrail.find_net(text, top, g, sch_devs, sch_ports)
        if got is None:
            raise signoff.StepError(f"the feedback gate net {g} is not found in the netlist: {how}")
        out[g] = got
    return out


def drop_feedback(text, top, sch_devs, sch_ports, fb):
    nets = gating_nets(text, top, sch_devs, sch_ports, fb)
    gone = [d["name"] for d in fullrail.devices(text, top) if d["g"] in nets.values()]
    if len(gone) != len(fb):
        raise signoff.StepError(f"{len(gone)} devices gated by {sorted(nets.values())} in the netlist, "
                                f"{len(fb)} in the schematic")
    return drop_devices(text, top, gone), f"removed {', '.join(gone)} (gated by {', '.join(nets.values())})"


def cut_feedback_gates(text, top, sch_devs, sch_ports, fb):
    nets = gating_nets(text, top, sch_devs, sch_ports, fb)
    for g, n in nets.items():
        text = cut_gates(text, top, n, f"{g}_cut")
    return text, "; ".join(f"gates on {n} moved to the new net {g}_cut" for g, n in nets.items())


EDITS = {"drop_feedback": drop_feedback, "cut_feedback_gates": cut_feedback_gates}


def extsim(cell, netlist, tag, reports):
    """signoff.py extsim on one netlist; its report (exit 2 = the step could not run: StepError)."""
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), "extsim", cell, "--netlist", str(netlist),
                        "--tag", tag, "--reports", str(reports)], cwd=ROOT, capture_output=True, text=True)
    if p.returncode not in (0, 1):
        raise signoff.StepError(f"extsim {cell} on {netlist} could not run: {p.stderr.strip()[-800:]}")
    r = json.loads((pathlib.Path(reports) / "extsim" / f"{tag}.json").read_text())
    if r["pass"] != (p.returncode == 0):
        raise signoff.StepError(f"extsim {cell} on {netlist}: exit {p.returncode} but report pass={r['pass']}")
    return r


def summary(r):
    return {"pass": r["pass"], "figure": r["figure"], "detail": r["detail"]}


def write(name, rep):
    out = BUILD / "reports" / "damage" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    d, u = rep["damaged"], rep["undamaged"]
    print(f"damage {name}: {'caught' if rep['pass'] else 'NOT CAUGHT'} (damaged: {'pass' if d['pass'] else 'FAIL'}, "
          f"worst {d['figure'].get('worst_deviation_frac')}; undamaged: "
          f"{'not run' if u is None else 'pass' if u['pass'] else 'FAIL'})")
    return rep


_undamaged = {}


def undamaged(cell, source):
    if (cell, source) not in _undamaged:
        d = BUILD / "damage" / f"rail_{cell}_{source}_undamaged"
        d.mkdir(parents=True, exist_ok=True)
        _undamaged[(cell, source)] = extsim(cell, source_netlist(cell, source), f"rail_{cell}_{source}_undamaged",
                                            d / "reports")
    return _undamaged[(cell, source)]


def run_case(cell, source, case):
    """One damaged copy through the gate, beside its undamaged source. Returns the damage report."""
    c = signoff.load_cell(cell)
    top = c["name"]
    sch_devs, sch_ports, fb = feedback(cell)
    if not fb:
        raise signoff.StepError(f"{cell} has no feedback devices (no device gated by an internal net)")
    src = source_netlist(cell, source)
    name = f"rail_{cell}_{source}_{case['name']}"
    d = BUILD / "damage" / name
    d.mkdir(parents=True, exist_ok=True)
    text, edit = EDITS[case["edit"]](src.read_text(), top, sch_devs, sch_ports, fb)
    bad = d / f"{top}.spice"
    bad.write_text(f"* {top}: damaged copy ({case['name']}: {case['what']}) of {src}\n* {edit}\n" + text)
    dmg = extsim(cell, bad, name, d / "reports")
    good = undamaged(cell, source)
    return write(name, {"case": name, "cell": cell, "gate": "extsim", "source": str(src), "edit": edit,
                        "pass": (not dmg["pass"]) and good["pass"],
                        "detail": f"{case['what']}: {edit}; damaged {'FAIL' if not dmg['pass'] else 'PASS'}, "
                                  f"undamaged {'PASS' if good['pass'] else 'FAIL'}",
                        "damaged": summary(dmg), "undamaged": summary(good)})


def run_given(cell, netlist, name):
    """A damaged netlist from elsewhere (e.g. the layout copy with node X cut, extracted by Magic): it must fail."""
    d = BUILD / "damage" / f"rail_{name}"
    d.mkdir(parents=True, exist_ok=True)
    dmg = extsim(cell, pathlib.Path(netlist).resolve(), f"rail_{name}", d / "reports")
    return write(f"rail_{name}", {"case": f"rail_{name}", "cell": cell, "gate": "extsim", "source": str(netlist),
                                  "edit": "given", "pass": not dmg["pass"],
                                  "detail": f"given netlist {netlist}: {'FAIL' if not dmg['pass'] else 'PASS'}",
                                  "damaged": summary(dmg), "undamaged": None})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--case", action="append")
    ap.add_argument("--source", action="append", choices=["schematic", "extracted"])
    ap.add_argument("--given")
    ap.add_argument("--name")
    a = ap.parse_args(argv)
    try:
        if a.given:
            if not a.cell or len(a.cell) != 1 or not a.name:
                ap.error("--given needs one --cell and --name")
            return 0 if run_given(a.cell[0], a.given, a.name)["pass"] else 1
        sources, cases = load_cases()
        cells = a.cell or feedback_cells()
        missed = 0
        for cell in cells:
            for source in a.source or sources:
                for case in cases:
                    if a.case and case["name"] not in a.case:
                        continue
                    missed += not run_case(cell, source, case)["pass"]
        return 1 if missed else 0
    except signoff.StepError as e:
        print(f"rail_damage: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
