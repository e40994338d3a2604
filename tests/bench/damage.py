"""Damaged copies of a Liberty for the must-fail cases (tests/cases/liberty_damage.toml): each op changes one kind
of entry the way a wrong characteriser would. Used by tests/test_liberty_cases.py (the committed Liberty) and
tests/test_bench_pass.py (the pass-input fixture)."""
import pathlib
import sys

import bench
import checks
import liberty as L
import passin

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
from worst import greatest, least  # noqa: E402  (every worst-of here; damaged copies)


def arc_group(lib, case, kind):
    """The case's timing or internal_power group: output `pin`, `related`, and `when` if the case names one."""
    cg = L.cell(lib, case["cell"])
    pin = cg.group("pin", case["pin"])
    when = case.get("when", L.ANY)
    g = L.timing(pin, case["related"], when) if kind == "timing" else L.internal_power(pin, case["related"], when)
    if g is None:
        raise KeyError(f"{case['id']}: no {kind} group {case['related']}->{case['pin']} when {case.get('when')}")
    return g


def damage(case, lib_path, gmin, workdir, netlist_kind=None):
    """The Liberty at lib_path with the case's damage applied (a liberty.Group)."""
    lib = L.read(lib_path)
    cg = L.cell(lib, case["cell"])
    op = case["op"]
    short = case["cell"].split("__", 1)[1]
    if op == "scale" and "table" in case:
        t = arc_group(lib, case, case["group"]).group(case["table"])
        rows = t.table()
        i, j = case["point"]
        rows[i][j] *= case["factor"]
        t.set_table(rows)
    elif op == "scale":
        pg = cg.group("pin", case["pin"])
        pg.set_attr(case["attr"], L.fmt(float(pg.attr(case["attr"])) * case["factor"]))
    elif op == "swap_tables":
        g = arc_group(lib, case, case.get("group", "timing"))
        a, b = (g.group(k) for k in case["tables"])
        ta, tb = a.table(), b.table()
        a.set_table(tb)
        b.set_table(ta)
    elif op == "swap_arcs":
        # the tables of two timing groups of one pin pair (two side states) exchanged, their `when` and
        # timing_sense kept: each state's figures written under the other state
        x, y = (arc_group(lib, dict(case, when=w), "timing") for w in case["whens"])
        for k in case["tables"]:
            tx, ty = x.group(k).table(), y.group(k).table()
            x.group(k).set_table(ty)
            y.group(k).set_table(tx)
    elif op == "swap_when":
        gs = {g.attr("when"): g for g in cg.groups("leakage_power")}
        x, y = case["whens"]
        gs[x].set_attr("when", y)
        gs[y].set_attr("when", x)
    elif op == "set_attr":
        g = arc_group(lib, case, case["group"]) if "group" in case else cg.group("pin", case["pin"])
        g.set_attr(case["attr"], case["value"])
    elif op == "side_state":
        # the arc's six tables as the bench measures them with the side inputs forced to `side` (both edges):
        # what a characteriser that took that state instead of the worst one would write
        forced = {t.lstrip("!"): not t.startswith("!") for t in case["side"].split("&")}
        r = bench.resim_cell(str(lib_path), case["cell"], short, "all", pathlib.Path(workdir) / f"damage_{case['id']}",
                             gmin, sides={case["related"]: forced}, pins=[case["related"]], netlist_kind=netlist_kind)
        assert r["sides"][case["related"]]["rise"] == r["sides"][case["related"]]["fall"] == case["side"]
        pts = r["arcs"][(case["related"], case["pin"])]
        for grp, kinds in (("timing", checks.TIME_TABLES), ("internal_power", checks.POWER_TABLES)):
            g = arc_group(lib, case, grp)
            for kind in kinds:
                rows = g.group(kind).table()
                for (i, j), m in pts.items():
                    rows[i][j] = m[kind]
                g.group(kind).set_table(rows)
    elif op == "cap_at_load":
        # a pass input's rise and fall capacitance measured by the bench at another load index of the arc's output
        # (e.g. the smallest) instead of every output at its max_capacitance, middle index_1 row, largest over arcs
        r = passin.resim_pass_cell(str(lib_path), case["cell"], short, [], pathlib.Path(workdir) / f"damage_{case['id']}",
                                   gmin, pins=[case["pin"]], netlist_kind=netlist_kind,
                                   cap_point=(len(r_index(lib, cg)[0]) // 2, case["load_index"]))
        (cr, cf), = r["caps"][case["pin"]].values()
        pg = cg.group("pin", case["pin"])
        for k, v in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", 0.5 * (cr + cf))):
            pg.set_attr(k, L.fmt(v))
    elif op == "leak_min":
        cg.set_attr("cell_leakage_power", L.fmt(least((float(g.attr("value")) for g in cg.groups("leakage_power")), what="leakage")))
    else:
        raise ValueError(op)
    return lib


def r_index(lib, cg):
    """(index_1, index_2) of the cell's first timing table."""
    for o in cg.groups("pin"):
        for t in o.groups("timing"):
            return L.table_index(lib, t.group("cell_rise"))
    raise KeyError(f"{cg.name()}: no timing group")


# ------------------------------------------------------------------------------------------------ sequential cells
def _seq_group(cg, case, ttype=None):
    """The case's timing group (pin, related if named, timing_type) or, for type = internal_power, Q's
    internal_power group of `related`."""
    pg = cg.group("pin", case["pin"])
    ttype = ttype or case["type"]
    if ttype == "internal_power":
        g = L.internal_power(pg, case["related"])
    else:
        gs = [t for t in pg.groups("timing") if t.attr("timing_type") == ttype
              and ("related" not in case or t.attr("related_pin") == case["related"])]
        g = gs[0] if len(gs) == 1 else None
    if g is None:
        raise KeyError(f"{case['id']}: no {ttype} group on pin {case['pin']}")
    return g


def _swap(a, b):
    ta, tb = a.table(), b.table()
    a.set_table(tb)
    b.set_table(ta)


def seq_damage(case, lib_path, name, r, other_lib_path=None):
    """The Liberty at lib_path with a sequential case of tests/cases/seq_bench.toml applied to cell `name` (a
    liberty.Group); r = the bench's measurements of that corner (the cases that write the bench's own figures)."""
    lib = L.read(lib_path)
    cg = L.cell(lib, name)
    op = case["op"]
    if op == "swap_timing_type":
        a, b = (_seq_group(cg, case, t) for t in case["types"])
        a.set_attr("timing_type", case["types"][1])
        b.set_attr("timing_type", case["types"][0])
    elif op == "swap_tables":
        g = _seq_group(cg, case)
        _swap(*(g.group(k) for k in case["tables"]))
    elif op == "copy_table":
        src = _seq_group(cg, case, case["from_type"]).group(case["table"])
        _seq_group(cg, case).group(case["table"]).set_table(src.table())
    elif op == "other_corner":
        other = L.cell(L.read(other_lib_path), name)
        og = _seq_group(other, case)
        g = _seq_group(cg, case)
        for k in case["tables"]:
            g.group(k).set_table(og.group(k).table())
    elif op == "scale_table":
        t = _seq_group(cg, case).group(case["table"])
        t.set_table([[x * case["factor"] for x in row] for row in t.table()])
    elif op == "scale_attr":
        pg = cg.group("pin", case["pin"])
        pg.set_attr(case["attr"], L.fmt(float(pg.attr(case["attr"])) * case["factor"]))
    elif op == "mpw_least":
        m, = [m for m in r["mpw"] if (m["pin"], m["attr"]) == (case["pin"], case["attr"])]
        cg.group("pin", case["pin"]).set_attr(case["attr"], L.fmt(least((s["value"] for s in m["states"].values()), what="pulse width")))
    elif op == "clear_best":
        trials = r["clear_side"]["trials"]
        best = least(trials.values(), what="clear side states")
        related = next(a["related"] for a in r["arcs"] if a["type"] == "clear")
        t = _seq_group(cg, {"id": case["id"], "pin": r["output"], "related": related, "type": "clear"}).group(
            "cell_fall")
        rows = t.table()
        rows[len(rows) // 2][len(rows[0]) // 2] = best
        t.set_table(rows)
    elif op == "set_ff":
        cg.group("ff").set_attr(case["attr"], case["value"])
    elif op == "swap_power":
        g = cg.group("pin", case["pin"]).groups("internal_power")[0]
        _swap(g.group("rise_power"), g.group("fall_power"))
    elif op == "swap_when":
        groups = cg.groups("leakage_power")
        hit = []
        for st in case["states"]:
            gs = [g for g in groups if L.eval_bool(g.attr("when"), st)]
            if len(gs) != 1:
                raise KeyError(f"{case['id']}: {len(gs)} leakage groups of state {st}")
            hit.append(gs[0])
        a, b = hit
        va, vb = a.attr("value"), b.attr("value")
        a.set_attr("value", vb)
        b.set_attr("value", va)
    else:
        raise ValueError(op)
    return lib
