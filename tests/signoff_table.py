"""Print the sign-off table from build/reports/<step>/<name>.json: one row a check, one column a cell and one a
block (named by its reports' "cell"), each entry the result and its figure; then the must-fail cases and whether
each was caught."""
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.toml"))
W = 15


def short(fig):
    if fig is None:
        return ""
    if isinstance(fig, bool):
        return str(fig).lower()
    if isinstance(fig, float):
        return f"{fig:.3g}"
    if isinstance(fig, int):
        return str(fig)
    if isinstance(fig, dict):
        k, v = next(iter(fig.items()))
        return short(v) if isinstance(v, (int, float, str)) else k
    s = str(fig)
    if "match uniquely" in s:
        return "match"
    if s.startswith("Ports match"):
        return "ports match"
    return s


def unmet_ids():
    """The ids of tests/unmet.toml (the figures not yet met): a failing entry they name is shown as "unmet"."""
    try:
        with open(ROOT / "tests" / "unmet.toml", "rb") as f:
            return {r.get("id") for r in tomllib.load(f).get("unmet", [])}
    except (OSError, tomllib.TOMLDecodeError):
        return set()


# The latch-up distance rules of the rule-table check (as tests/test_layout.py): around a drawn cell wider than the gap
# the tap policy leaves between tap cells, their errors are listed as layout.<cell>.latchup
LATCHUP_RULES = ("latchup_ptap", "latchup_ntap")


def drc_table_listed(r, name, unmet, cells):
    """A failing drc_table report whose every error is a latch-up error that a layout.<cell>.latchup row lists, judged
    as tests/test_layout.py does: the listed cell's own taps and array, and every cell's stagger (it holds every
    drawn cell), may count latch-up errors and nothing else."""
    wide = [c for c in cells if f"layout.{c}.latchup" in unmet]
    det = r.get("detail")
    if not wide or not isinstance(det, dict):
        return False
    n = 0
    for lay, may in (("taps", name in wide), ("array", name in wide), ("stagger", True)):
        d = det.get(lay)
        if not isinstance(d, dict) or not isinstance(d.get("rules"), dict) or \
                not all(isinstance(v, int) for v in d["rules"].values()) or sum(d["rules"].values()) != d.get("errors"):
            return False
        if any(v and not (may and k.startswith(LATCHUP_RULES)) for k, v in d["rules"].items()):
            return False
        n += d["errors"]
    return n > 0


def listed(r, step, name, unmet, cells=None):
    """A failing report whose every miss has its row in tests/unmet.toml."""
    if step == "drc_table":
        return drc_table_listed(r, name, unmet, CELLS if cells is None else cells)
    if step == "twin":
        missed = [t["id"] for t in r.get("targets", []) if not t.get("met", True)]
        return bool(missed) and all(i in unmet for i in missed)
    if step == "blockspice":
        # one id per path edge and missed gate (flow/blockspice.py unmet_id)
        missed = [f"blockspice.{r['cell']}.{r['corner']}.{x['end']}.{x['edge']}.{g}"
                  for x in r.get("rows", []) for g in ("derate", "tolerance") if not x.get(f"{g}_ok", True)]
        return bool(missed) and all(i in unmet for i in missed)
    if step == "chains":
        # <chain>_<corner>, the corner's name being three words (tt_025C_3v30)
        chain, *corner = name.rsplit("_", 3)
        return f"chains.{chain}.{'_'.join(corner)}" in unmet
    if step == "block":
        # build/reports/block/<block>_<check>.json: the row block.<block>.<check> (flow/openroad/blockflow.py gate)
        block = r.get("cell") or name.split("_", 1)[0]
        return f"block.{block}.{name.removeprefix(block + '_')}" in unmet
    if step == "resim":
        # build/reports/resim/<cell>_<corner>.json: the row bench.<cell>.<corner> (tests/test_liberty_bench.py)
        return f"bench.{r.get('cell')}.{r.get('corner')}" in unmet
    return False


def entry(r, unmet_listed=False):
    tag = "ok " if r["pass"] else "unmet " if unmet_listed else "FAIL "
    return (tag + short(r.get("figure")))[:W]


def main():
    reps = sorted((ROOT / "build" / "reports").glob("*/*.json"))
    if not reps:
        print("sign-off table: no reports under build/reports (the build did not run)")
        return 1
    rows, damage, chains, blocks = {}, {}, {}, []
    unmet, n_listed = unmet_ids(), 0
    for p in reps:
        try:
            r = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            r = {"pass": False, "figure": f"unreadable {e}"}
        if not isinstance(r, dict) or not isinstance(r.get("pass"), bool):
            continue  # summaries, not gates
        step, name = p.parent.name, p.stem
        if not r["pass"] and listed(r, step, name, unmet):
            r = dict(r, listed=True)
            n_listed += 1
        if step == "damage":
            damage[name] = r
        elif step == "chains":
            chains[name] = r
        elif step == "blockspice":
            block = r.get("cell", name)
            blocks += [block] if block not in blocks else []
            rows.setdefault(f"blockspice_{r.get('corner')}", {})[block] = entry(r, r.get("listed", False))
        elif step == "resim":
            # build/reports/resim/<cell>_<corner>.json: one row per corner, the cell's column
            rows.setdefault(f"resim_{r.get('corner')}", {})[r.get("cell", name)] = entry(r, r.get("listed", False))
        elif step == "converge":
            rows.setdefault(step, {})[name] = entry(r, r.get("listed", False))
        elif step == "block":
            # build/reports/block/<block>_<check>.json, the block's name in "cell"
            block = r.get("cell") or name.split("_", 1)[0]
            check = name.removeprefix(f"{block}_")
            blocks += [block] if block not in blocks else []
            rows.setdefault(check, {})[block] = entry(r, r.get("listed", False))
        else:
            rows.setdefault(step, {})[name] = entry(r, r.get("listed", False))
    if not rows and not damage and not chains:
        print("sign-off table: no gate report under build/reports (the build did not run)")
        return 1
    blocks.sort()
    cols = CELLS + blocks
    cw = max((len(k) for k in rows), default=len("check")) + 1
    print("sign-off table: result and figure per check ('.' = not a check of that cell or block)")
    print("check".ljust(cw) + "".join(c.ljust(W + 1) for c in cols))
    # the cells' checks first, then those of the blocks only
    for check in sorted(rows, key=lambda c: (set(rows[c]) <= set(blocks), c)):
        print(check.ljust(cw) + "".join(rows[check].get(c, ".").ljust(W + 1) for c in cols))
    if damage:
        print("\nmust-fail cases (ok = the named gate caught the damaged copy)")
        for name, r in sorted(damage.items()):
            print(f"  {name.ljust(max(cw, len(name) + 1))}{'ok' if r['pass'] else 'MISSED'}  {str(r.get('detail', ''))[:90]}")
    if chains:
        print("\nchains: OpenSTA against ngspice per edge (flow/chains.py; figure = the worst STA/ngspice)")
        for name, r in sorted(chains.items()):
            print(f"  {name.ljust(32)}{entry(r, r.get('listed', False)) if r.get('status') == 'measured' else 'FAIL ' + str(r.get('status'))}")
    bad = sum(v.startswith(("FAIL", "unmet")) for row in rows.values() for v in row.values())
    bad += sum(not r["pass"] for r in damage.values())
    bad += sum(not r["pass"] for r in chains.values())
    print(f"\nsign-off: {bad} failing entries, {n_listed} of them with their row in tests/unmet.toml (shown as unmet)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
