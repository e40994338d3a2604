#!/usr/bin/env python3
"""Must-fail cases of the extracted-function check of a sequential cell (signoff.py extsim, kind = "sequential"; tests
only: the patches apply to copies, the check runs unchanged on them through `signoff.py extsim --netlist <copy>`).

    tests/damage/extsim_damage.py <cell>      (`make extsim-damage`)

For the cell (found by folder), in build/damage/extsim_<cell>_<case>/:
  - every patch tests/cases/extsim_damage/<cell>/<case>.patch (a deliberate test bug; its header line `# expect:
    <text>` names the window label the failure must show) applied with `patch` to a copy of the cell's schematic:
    the check on the patched copy must fail (exit 1) with a failing check whose window label holds <text>;
  - the unpatched copy ("schematic"): the check must pass (the cases fail for their patch, not for the bench);
  - "garbled": the copy with its .ends line and the second half of its devices cut off; "missing": a netlist path
    that does not exist: the check must stop (exit 2, nothing judged).
Each case writes build/reports/damage/extsim_<cell>_<case>.json {"cell", "case", "pass" (= caught as required),
"want", "exit", "detail"}; the check's own reports go to build/reports/damage/extsim/.
Exit 0 when every case came out as required, 1 when one did not, 2 when a case could not be set up.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "extsim_damage"
REPORTS = BUILD / "reports" / "damage"
sys.path.insert(0, str(ROOT / "flow"))
import signoff  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)


def patches(cell):
    """{case: (patch path, expected label text)} of a cell; a patch without its header is refused."""
    d = CASES / cell
    out = {}
    for p in sorted(d.glob("*.patch")):
        head = p.read_text().split("\n--- ", 1)[0]
        if "DELIBERATE TEST BUG" not in head.splitlines()[0]:
            raise signoff.StepError(f"{p.relative_to(ROOT)}: the first line must say it is a deliberate test bug")
        m = re.search(r"^# expect: (.+)$", head, re.M)
        if not m:
            raise signoff.StepError(f"{p.relative_to(ROOT)}: no '# expect: <window label>' header line")
        out[p.stem] = (p, m.group(1).strip())
    if not out:
        raise signoff.StepError(f"no must-fail patch under {d.relative_to(ROOT)}/ for the sequential cell {cell}")
    return out


def garble(text, top):
    """The netlist without its .ends and with the second half of its device lines cut off."""
    lines = text.splitlines()
    devs = [i for i, l in enumerate(lines) if l[:1] in "Xx"]
    cut = devs[len(devs) // 2] if devs else len(lines)
    return "\n".join(l for l in lines[:cut] if not re.match(r"\.ends\b", l, re.I)) + "\n"


def check(cell, net, tag):
    """signoff.py extsim on one netlist; (exit status, report or None, stderr)."""
    rep = REPORTS / "extsim" / f"{tag}.json"
    rep.unlink(missing_ok=True)
    p = subprocess.run([PY, str(ROOT / "flow" / "signoff.py"), "extsim", cell, "--netlist", str(net), "--tag", tag,
                        "--reports", str(REPORTS)], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return p.returncode, (json.loads(rep.read_text()) if rep.is_file() else None), (p.stdout + p.stderr).strip()


def write(cell, case, ok, want, code, detail):
    REPORTS.mkdir(parents=True, exist_ok=True)
    r = {"cell": cell, "case": case, "pass": bool(ok), "want": want, "exit": code, "detail": detail}
    (REPORTS / f"extsim_{cell}_{case}.json").write_text(json.dumps(r, indent=1) + "\n")
    print(f"extsim damage {cell} {case}: {'as required' if ok else 'NOT AS REQUIRED'} (exit {code}; {want})")
    return ok


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        c = signoff.load_cell(cell)
        if c["kind"] != "sequential":
            raise signoff.StepError(f"{cell} is a {c['kind']} cell, not a sequential one")
        sch = signoff.schematic(cell)
        cases = patches(cell)
    except signoff.StepError as e:
        print(f"extsim_damage {cell}: {e}", file=sys.stderr)
        return 2
    top = c["name"]
    results = []

    def folder(case):
        d = BUILD / "damage" / f"extsim_{cell}_{case}"
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        return d

    # the undamaged copy: must pass
    d = folder("schematic")
    shutil.copy(sch, d / sch.name)
    code, rep, out = check(cell, d / sch.name, f"extsim_{cell}_schematic")
    results.append(write(cell, "schematic", code == 0 and rep and rep["pass"], "the unpatched schematic passes",
                         code, rep["detail"] if rep else out[-600:]))
    for case, (patch, expect) in cases.items():
        d = folder(case)
        net = d / sch.name
        shutil.copy(sch, net)
        p = subprocess.run(["patch", "--no-backup-if-mismatch", "-s", str(net), str(patch)], capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        if p.returncode != 0:
            print(f"extsim_damage {cell}: {patch.relative_to(ROOT)} does not apply to a copy of "
                  f"{sch.relative_to(ROOT)}: {(p.stdout + p.stderr).strip()[-400:]}", file=sys.stderr)
            return 2
        code, rep, out = check(cell, net, f"extsim_{cell}_{case}")
        failing = [x for x in json.loads((BUILD / "run" / "extsim" / f"extsim_{cell}_{case}" / "results.json")
                                         .read_text()) if not x["pass"]] if code == 1 else []
        hit = [x for x in failing if expect in x["label"]]
        results.append(write(cell, case, code == 1 and rep and not rep["pass"] and hit,
                             f"fails, with a failing check in a window '{expect}'", code,
                             (rep["detail"] if rep else out[-600:]) + f"; failing checks in windows '{expect}': "
                             f"{len(hit)} of {len(failing)}"))
    d = folder("garbled")
    (d / sch.name).write_text(garble(sch.read_text(), top))
    code, rep, out = check(cell, d / sch.name, f"extsim_{cell}_garbled")
    results.append(write(cell, "garbled", code == 2 and rep is None, "stops (exit 2, no report)", code, out[-600:]))
    code, rep, out = check(cell, folder("missing") / "no_such_netlist.spice", f"extsim_{cell}_missing")
    results.append(write(cell, "missing", code == 2 and rep is None, "stops (exit 2, no report)", code, out[-600:]))
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
