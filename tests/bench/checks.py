"""The Liberty gates: regeneration (committed vs regenerated), re-simulation (Liberty vs the independent
bench) and Verilog specify vs Liberty. Each returns a list of failure strings (empty = pass); the tests and
the damage / edge cases call these same functions."""
import itertools
import pathlib
import re
import statistics
import sys

import liberty as L

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
from worst import greatest, least  # noqa: E402  (every worst-of here; tests/test_bench_worst.py: both orders)

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def tolerance(ref, rel, abs_=0.0):
    """The allowed difference: rel of the reference or abs_, whichever is larger."""
    return greatest((rel * abs(ref), abs_), what="tolerance")


def within(ref, val, rel, abs_=0.0):
    return abs(val - ref) <= tolerance(ref, rel, abs_)


def _num(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


# ----------------------------------------------------------------------------------------- regeneration
def regen_check(committed, regenerated, rel, abs_ns):
    """Every figure of the committed Liberty within rel (or abs_ns for times, whichever is larger) of the
    regenerated one; every non-numeric entry equal; the same groups in the same order."""
    a = L.read(committed) if isinstance(committed, (str, bytes)) or hasattr(committed, "__fspath__") else committed
    b = L.read(regenerated) if isinstance(regenerated, (str, bytes)) or hasattr(regenerated, "__fspath__") else regenerated
    fails = []
    _regen_group(a, b, f"library({a.name()})", rel, abs_ns, fails, time_ctx=False)
    return fails


def _item_key(it):
    """An entry's name for a message: attr / complex by name, a group by kind, args and related_pin or when."""
    if it[0] != "group":
        return it[1]
    g = it[1]
    tag = g.attr("related_pin") or g.attr("when") or ""
    return f"{g.kind}({','.join(g.args)}{tag})"


def _regen_group(a, b, where, rel, abs_ns, fails, time_ctx):
    if a.kind != b.kind or a.args != b.args:
        fails.append(f"{where}: group {a.kind}{a.args} vs regenerated {b.kind}{b.args}")
        return
    if len(a.items) != len(b.items):
        ka, kb = [_item_key(x) for x in a.items], [_item_key(y) for y in b.items]
        gone = [k for k in ka if k not in kb] or [k for k in ka if ka.count(k) > kb.count(k)]
        extra = [k for k in kb if k not in ka] or [k for k in kb if kb.count(k) > ka.count(k)]
        names = (["missing in the regenerated: " + ", ".join(dict.fromkeys(gone))] if gone else []) + \
                (["only in the regenerated: " + ", ".join(dict.fromkeys(extra))] if extra else [])
        fails.append(f"{where}: {len(a.items)} entries vs regenerated {len(b.items)}" + (f" ({'; '.join(names)})" if names else ""))
        return
    for x, y in zip(a.items, b.items):
        if x[0] != y[0] or (x[0] != "group" and x[1] != y[1]):
            fails.append(f"{where}: entry {x[:2]} vs regenerated {y[:2]}")
            continue
        if x[0] == "group":
            g, h = x[1], y[1]
            sub = f"{where}/{g.kind}({','.join(g.args)})"
            if g.kind in ("timing", "internal_power", "leakage_power", "pin"):
                tag = g.attr("related_pin") or g.attr("when") or ""
                sub = f"{where}/{g.kind}({','.join(g.args)}{tag})"
            _regen_group(g, h, sub, rel, abs_ns, fails, time_ctx=g.kind in TIME_TABLES)
        elif x[0] == "attr":
            va, vb = _num(x[2]), _num(y[2])
            if va is not None and vb is not None:
                if not within(vb, va, rel, 0.0):
                    fails.append(f"{where}.{x[1]}: committed {x[2]} vs regenerated {y[2]} (tol {rel:g} rel)")
            elif x[2] != y[2]:
                fails.append(f"{where}.{x[1]}: committed {x[2]!r} vs regenerated {y[2]!r}")
        else:  # complex attribute: numeric lists compared element-wise
            la = [_num(t) for s in x[2] for t in s.replace("\\", " ").split(",") if t.strip()]
            lb = [_num(t) for s in y[2] for t in s.replace("\\", " ").split(",") if t.strip()]
            if None in la or None in lb:
                if x[2] != y[2]:
                    fails.append(f"{where}.{x[1]}: {x[2]} vs regenerated {y[2]}")
                continue
            if len(la) != len(lb):
                fails.append(f"{where}.{x[1]}: {len(la)} numbers vs regenerated {len(lb)}")
                continue
            abs_ = abs_ns if (time_ctx and x[1] == "values") else 0.0
            for k, (p, q) in enumerate(zip(la, lb)):
                if not within(q, p, rel, abs_):
                    fails.append(f"{where}.{x[1]}[{k}]: committed {p:g} vs regenerated {q:g} "
                                 f"(tol {tolerance(q, rel, abs_):g})")


# ----------------------------------------------------------------------------------------- re-simulation
# the table point of a gate input's capacitance (index_1, index_2 positions): the centre of the 7 x 7 table
CAP_POINT = (3, 3)


def resim_check(lib_path, results, rel, abs_ns, cap_point=CAP_POINT):
    """Compare a Liberty with the bench's measurements `results[cell_name]` (bench.resim_cell output):
    cell_rise, cell_fall, rise/fall_transition (rel or abs_ns), timing_sense, internal power, pin
    capacitance (at cap_point, the table point of the Liberty's capacitance definition, or the point the bench
    names in cap_at for a pin), leakage per `when` and cell_leakage_power (rel). An arc is keyed (pin, output)
    for a timing group without `when` and (pin, output, when) for one with; every timing group and every input
    pin's capacitance of the Liberty must have been simulated. Only the points the bench measured are compared."""
    lib = L.read(lib_path)
    fails = []
    for cname, r in results.items():
        cg = L.cell(lib, cname)
        for key, pts in r["arcs"].items():
            pin, o = key[0], key[1]
            w = key[2] if len(key) > 2 else None
            arc = f"{cname} {pin}->{o}" + (f" when {w}" if w is not None else "")
            og = cg.group("pin", o)
            tg = L.timing(og, pin, when=w) if og is not None else None
            ip = L.internal_power(og, pin, when=w) if og is not None else None
            if tg is None or ip is None:
                fails.append(f"{arc}: no timing or internal_power group")
                continue
            senses = {m["sense"] for m in pts.values()}
            if senses != {tg.attr("timing_sense")}:
                fails.append(f"{arc}: timing_sense {tg.attr('timing_sense')} but simulated {sorted(senses)}")
            for kind, grp, abs_ in [(k, tg, abs_ns) for k in TIME_TABLES] + [(k, ip, 0.0) for k in POWER_TABLES]:
                t = grp.group(kind)
                if t is None:
                    fails.append(f"{arc}: no {kind}")
                    continue
                tab = t.table()
                for (i, j), m in sorted(pts.items()):
                    if not within(m[kind], tab[i][j], rel, abs_):
                        fails.append(f"{arc} {kind}[{i}][{j}]: Liberty {tab[i][j]:g} vs bench "
                                     f"{m[kind]:g} (tol {tolerance(m[kind], rel, abs_):g})")
        simulated = {(k[0], k[1], k[2] if len(k) > 2 else None) for k in r["arcs"]}
        for og in cg.groups("pin"):
            for tg in og.groups("timing"):
                k = (tg.attr("related_pin"), og.name(), tg.attr("when"))
                if k not in simulated:
                    fails.append(f"{cname} {k[0]}->{k[1]}" + (f" when {k[2]}" if k[2] is not None else "")
                                 + ": a timing group the bench did not simulate")
        for pin in [p.name() for p in cg.groups("pin") if p.attr("direction") == "input"]:
            cp = r.get("cap_at", {}).get(pin, cap_point)
            if cp not in r["caps"].get(pin, {}):
                fails.append(f"{cname} pin {pin}: the bench measured no capacitance at {cp}")
                continue
            cr, cf = r["caps"][pin][cp]
            pg = cg.group("pin", pin)
            for name, ref in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", 0.5 * (cr + cf))):
                v = _num(pg.attr(name))
                if v is None or not within(ref, v, rel):
                    fails.append(f"{cname} pin {pin} {name}: Liberty {pg.attr(name)} vs bench {ref:g}")
        ins = r["inputs"]
        seen = set()
        for lg in cg.groups("leakage_power"):
            when = lg.attr("when")
            states = [st for st in r["leak"] if L.eval_bool(when, dict(zip(ins, st)))]
            if len(states) != 1:
                fails.append(f"{cname} leakage when {when!r}: matches {len(states)} input states, not one")
                continue
            seen.add(states[0])
            v, ref = float(lg.attr("value")), r["leak"][states[0]]
            if not within(ref, v, rel):
                fails.append(f"{cname} leakage when {when!r}: Liberty {v:g} nW vs bench {ref:g} nW")
        if seen != set(r["leak"]):
            fails.append(f"{cname}: leakage states without a `when`: {sorted(set(r['leak']) - seen)}")
        mean = statistics.fmean(r["leak"].values())
        v = _num(cg.attr("cell_leakage_power"))
        if v is None or not within(mean, v, rel):
            fails.append(f"{cname} cell_leakage_power: Liberty {cg.attr('cell_leakage_power')} vs bench mean {mean:g}")
    return fails


def worst_ratio(lib_path, name, r, tol):
    """The largest |Liberty - bench| / tolerance over the table entries the bench measured (inf for an arc the
    Liberty lacks); tol = the spec's [tolerances]."""
    cg = L.cell(L.read(lib_path), name)
    ratios = []
    for key, pts in r["arcs"].items():
        og = cg.group("pin", key[1])
        when = key[2] if len(key) > 2 else None
        tg, ip = L.timing(og, key[0], when), L.internal_power(og, key[0], when)
        if tg is None or ip is None:
            return float("inf")
        for kind, g, ab in [(k, tg, tol["resim_abs_ns"]) for k in TIME_TABLES] + \
                           [(k, ip, 0.0) for k in POWER_TABLES]:
            tab = g.group(kind).table()
            for (i, j), m in pts.items():
                ratios.append(abs(tab[i][j] - m[kind]) / tolerance(m[kind], tol["resim_rel"], ab))
    return greatest(ratios, what=f"{name}: |Liberty - bench| / tolerance (no table entry measured)")


def sensitising(function, inputs, pin):
    """[(state of the other inputs, sense)] under which `pin` toggles `function`."""
    others = [i for i in inputs if i != pin]
    out = []
    for combo in itertools.product([False, True], repeat=len(others)):
        v = dict(zip(others, combo))
        f0, f1 = L.eval_bool(function, {**v, pin: False}), L.eval_bool(function, {**v, pin: True})
        if f0 != f1:
            out.append((v, "positive_unate" if f1 else "negative_unate"))
    return out


def arc_structure(pg, inputs, where):
    """The timing and internal_power groups of an output pin: per input, one group without `when` where the
    function is unate in it, else one group per sensitising state of the other inputs with a `when` naming that
    state (timing groups also an sdf_cond) and the state's timing_sense."""
    f = pg.attr("function")
    fails = []
    for kind in ("timing", "internal_power"):
        groups = pg.groups(kind)
        if sorted({g.attr("related_pin") for g in groups}) != sorted(inputs):
            fails.append(f"{where}: {kind} groups of related pins {[g.attr('related_pin') for g in groups]}, "
                         f"inputs {inputs}")
        for a in inputs:
            gs = [g for g in groups if g.attr("related_pin") == a]
            states = sensitising(f, inputs, a)
            if not states:
                fails.append(f"{where}: {a} never controls {f!r}")
                continue
            if len({s for _, s in states}) == 1:
                if len(gs) != 1 or gs[0].attr("when") is not None:
                    fails.append(f"{where}: {kind} {a}: {len(gs)} groups (when {[g.attr('when') for g in gs]}); "
                                 f"{f!r} is {states[0][1]} in {a}: one group without `when`")
                elif kind == "timing" and gs[0].attr("timing_sense") != states[0][1]:
                    fails.append(f"{where}: {a} timing_sense {gs[0].attr('timing_sense')}, {f!r} is {states[0][1]}")
                continue
            matched = []
            for g in gs:
                w = g.attr("when")
                try:
                    m = [(st, sn) for st, sn in states if w is not None and L.eval_bool(w, st)]
                except (KeyError, ValueError, IndexError):
                    m = []
                if len(m) != 1:
                    fails.append(f"{where}: {kind} {a} when {w!r}: not one sensitising state of {f!r}")
                    continue
                matched.append(tuple(sorted(m[0][0].items())))
                if kind == "timing":
                    if g.attr("sdf_cond") is None:
                        fails.append(f"{where}: timing {a} when {w!r}: no sdf_cond")
                    if g.attr("timing_sense") != m[0][1]:
                        fails.append(f"{where}: {a} when {w!r}: timing_sense {g.attr('timing_sense')}, "
                                     f"the state gives {m[0][1]}")
            if sorted(matched) != sorted(tuple(sorted(st.items())) for st, _ in states):
                fails.append(f"{where}: {kind} {a}: the groups' states {matched} are not each sensitising state "
                             f"of {f!r} once")
    return fails


# ----------------------------------------------------------------------------------------- Verilog
_SPEC_HDR = re.compile(r"index_1\[(\d+)\] = ([0-9.]+) ns, index_2\[(\d+)\] = ([0-9.]+) pF")
# a specify path, state-dependent ones with their condition: if (!B) (A => X) = (r, f)
_ARC = re.compile(r"(?:\bif\s*\(([^)]*)\)\s*)?\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*"
                  r"\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\)")


def verilog_check(v_path, lib_path):
    """Every specify delay of the Verilog equals the Liberty's cell_rise/cell_fall at the table point
    named in the Verilog header; a state-dependent path is the timing group whose sdf_cond is its condition."""
    text = open(v_path).read()
    m = _SPEC_HDR.search(text)
    if not m:
        return [f"{v_path}: header does not name the specify table point"]
    i, j = int(m.group(1)), int(m.group(3))
    lib = L.read(lib_path)
    fails = []
    n = 0
    for mod in re.finditer(r"module\s+(\w+)(.*?)endmodule", text, re.S):
        name, body = mod.group(1), mod.group(2)
        cg = lib.group("cell", name)
        if cg is None:
            fails.append(f"{name}: not in {lib_path}")
            continue
        if cg.groups("ff"):
            continue  # a sequential cell's edge paths and timing checks: tests/test_verilog_seq.py compares them
        arcs = [(a, y, r, f, cond.strip()) for cond, a, y, r, f in _ARC.findall(body)]
        outs = [p for p in cg.groups("pin") if p.attr("direction") == "output"]
        want = {(t.attr("related_pin"), o.name(), t.attr("sdf_cond") or "") for o in outs for t in o.groups("timing")}
        got = {(a, y, c) for a, y, _, _, c in arcs}
        if got != want or len(arcs) != len(got):
            fails.append(f"{name}: specify arcs {sorted(got)} vs Liberty {sorted(want)}")
        for a, y, r, f, cond in arcs:
            t = next((t for t in cg.group("pin", y).groups("timing")
                      if t.attr("related_pin") == a and (t.attr("sdf_cond") or "") == cond), None)
            if t is None:
                continue
            lr, lf = t.group("cell_rise").table()[i][j], t.group("cell_fall").table()[i][j]
            n += 1
            if float(r) != lr or float(f) != lf:
                fails.append(f"{name} {'if (' + cond + ') ' if cond else ''}({a} => {y}) = ({r}, {f}) but Liberty "
                             f"[{i}][{j}] = ({lr:g}, {lf:g})")
    if n == 0:
        fails.append(f"{v_path}: no specify delays")
    return fails


# ----------------------------------------------------------------------------------------- spec
def spec_check(lib_path, spec, corner, cells):
    """The Liberty's header, templates and limits equal the spec; `cells` = {name: cell.toml dict}."""
    lib = L.read(lib_path)
    fails = []
    u, th, tb, lim = (spec["liberty"][k] for k in ("units", "thresholds", "tables", "limits"))
    c = spec["corners"][corner]

    def eq(what, got, want):
        ok = (got is not None) and (abs(float(got) - float(want)) <= 1e-9 * greatest((1.0, abs(float(want))), what=what)
                                    if _num(got) is not None and _num(want) is not None else str(got) == str(want))
        if not ok:
            fails.append(f"{lib_path}: {what} = {got!r}, spec {want!r}")

    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        eq(k, lib.attr(k), u[k])
    cu = lib.complex("capacitive_load_unit") or [None, None]
    eq("capacitive_load_unit[0]", cu[0], u["capacitive_load_unit"][0])
    eq("capacitive_load_unit[1]", cu[1], u["capacitive_load_unit"][1])
    for k, v in th.items():
        eq(k, lib.attr(k), v)
    oc = lib.group("operating_conditions", corner)
    if oc is None:
        fails.append(f"{lib_path}: no operating_conditions {corner}")
    else:
        eq("operating_conditions.temperature", oc.attr("temperature"), c["temperature_c"])
        eq("operating_conditions.voltage", oc.attr("voltage"), c["vdd_v"])
    eq("nom_voltage", lib.attr("nom_voltage"), c["vdd_v"])
    eq("nom_temperature", lib.attr("nom_temperature"), c["temperature_c"])
    eq("default_max_transition", lib.attr("default_max_transition"), lim["default_max_transition_ns"])
    eq("default_fanout_load", lib.attr("default_fanout_load"), lim["default_fanout_load"])
    vm = {it[2][0]: it[2][1] for it in lib.items if it[0] == "complex" and it[1] == "voltage_map"}
    for p, want in (("VPWR", c["vdd_v"]), ("VPB", c["vdd_v"]), ("VGND", 0), ("VNB", 0)):
        eq(f"voltage_map {p}", vm.get(p), want)
    site = spec["library"]["site_width_um"] * spec["library"]["row_height_um"]
    for name, info in cells.items():
        cg = lib.group("cell", name)
        if cg is None:
            fails.append(f"{lib_path}: no cell {name}")
            continue
        eq(f"{name} area", cg.attr("area"), info["width_sites"] * site)
        pgs = {g.name(): g.attr("pg_type") for g in cg.groups("pg_pin")}
        want_pg = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        if pgs != {p: want_pg[p] for p in info["power_pins"]}:
            fails.append(f"{name}: pg_pins {pgs}")
        if info["kind"] != "logic":
            continue
        drive = float(name.rsplit("_", 1)[1])
        for o in info["outputs"]:
            pg = cg.group("pin", o)
            if pg is None:
                fails.append(f"{lib_path}: {name}: no output pin {o}")
                continue
            fn = info["function"]
            eq(f"{name}.{o} function", pg.attr("function"), fn.get(o) if isinstance(fn, dict) else fn)
            fails += maxcap_pin_check(lib, pg, f"{lib_path}: {name}.{o}", lim["max_capacitance_pf_drive1"] * drive,
                                      lim["default_max_transition_ns"])
            eq(f"{name}.{o} max_transition", pg.attr("max_transition"), lim["default_max_transition_ns"])
            for t in pg.groups("timing") + pg.groups("internal_power"):
                for tab in t.groups():
                    i1, i2 = L.table_index(lib, tab)
                    if i1 != tb["input_transition_ns"] or [round(x / drive, 12) for x in i2] != tb["output_load_pf_drive1"]:
                        fails.append(f"{name}.{o} {tab.kind}: index {i1} / {i2} differs from the spec's")
                    if len(tab.table()) != len(i1) or any(len(r) != len(i2) for r in tab.table()):
                        fails.append(f"{name}.{o} {tab.kind}: values are not {len(i1)} x {len(i2)}")
            fails += arc_structure(pg, info["inputs"], f"{name}.{o}")
        n_states = 2 ** len(info["inputs"])
        whens = [g.attr("when") for g in cg.groups("leakage_power")]
        if len(set(whens)) != n_states:
            fails.append(f"{name}: {len(set(whens))} leakage states, expected {n_states}")
        for i in info["inputs"]:
            pg = cg.group("pin", i)
            if pg is None or pg.attr("direction") != "input":
                fails.append(f"{name}: input pin {i} missing")
                continue
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if (_num(pg.attr(k)) or 0) <= 0:
                    fails.append(f"{name}.{i} {k} = {pg.attr(k)!r}")
    return fails


# ----------------------------------------------------------------------------------------- max_capacitance
# the printed max_capacitance is the crossing rounded down to 6 significant digits
MAXCAP_REL = 1e-5


def transition_crossing(lib, pin_group, max_tr):
    """The smallest load at which any rise/fall_transition row (input transition <= max_tr) of the pin's arcs
    reaches max_tr, linear in load between the two table loads around it; None if no row reaches it;
    0.0 if a row is there already at its smallest load."""
    loads = []
    for t in pin_group.groups("timing"):
        for k in ("rise_transition", "fall_transition"):
            tab = t.group(k)
            i1, i2 = L.table_index(lib, tab)
            for slew, row in zip(i1, tab.table()):
                if slew > max_tr:
                    continue
                for j, v in enumerate(row):
                    if v >= max_tr:
                        loads.append(0.0 if j == 0 else
                                     i2[j - 1] + (max_tr - row[j - 1]) / (v - row[j - 1]) * (i2[j] - i2[j - 1]))
                        break
    return least(loads, what="transition crossing") if loads else None


def maxcap_pin_check(lib, pin_group, where, ceiling, max_tr):
    """An output pin's max_capacitance: at most the ceiling; no rise/fall_transition entry at a load within it
    (input transition <= max_tr) above max_tr; and equal to the ceiling lowered to the crossing (the load at
    which the slowest transition reaches max_tr), so it is not set needlessly low either."""
    fails = []
    mc = _num(pin_group.attr("max_capacitance"))
    if mc is None:
        return [f"{where}: no max_capacitance"]
    if mc > ceiling * (1 + 1e-9):
        fails.append(f"{where}: max_capacitance {mc:g} above the spec's ceiling {ceiling:g}")
    for t in pin_group.groups("timing"):
        for k in ("rise_transition", "fall_transition"):
            tab = t.group(k)
            i1, i2 = L.table_index(lib, tab)
            for a, (slew, row) in enumerate(zip(i1, tab.table())):
                for b, (load, v) in enumerate(zip(i2, row)):
                    if slew <= max_tr and load <= mc and v > max_tr:
                        fails.append(f"{where} {t.attr('related_pin')} {k}[{a}][{b}] = {v:g} ns at {slew:g} ns, "
                                     f"{load:g} pF (within max_capacitance {mc:g}) exceeds max_transition {max_tr:g}")
    c = transition_crossing(lib, pin_group, max_tr)
    want = ceiling if c is None else least((ceiling, c), what=f"{where}: max_capacitance")
    if not (want * (1 - MAXCAP_REL) <= mc <= want * (1 + 1e-9)):
        fails.append(f"{where}: max_capacitance {mc:g}, expected {want:g} (ceiling {ceiling:g}, transition reaches "
                     f"{max_tr:g} ns at {'no load in the table' if c is None else f'{c:g} pF'})")
    return fails


# ----------------------------------------------------------------------------------------- sequential cells
# (tests/bench/seq.py measures; these compare. Tables are indexed by the positions the bench recorded.)
SEQ_ARC_TABLES = {"rising_edge": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                  "clear": ("cell_fall", "fall_transition")}
SEQ_SENSE = {"rising_edge": "non_unate", "clear": "positive_unate"}


def _entry(tab, at):
    """A table entry at positions `at` ([i] of a 1-D table's one row, [i, j] of a 2-D one)."""
    return tab[0][at[0]] if len(at) == 1 else tab[at[0]][at[1]]


def _timing_by_type(pg, related, ttype):
    gs = [t for t in pg.groups("timing") if t.attr("related_pin") == related and t.attr("timing_type") == ttype]
    return gs[0] if len(gs) == 1 else None


def seq_check(lib_path, name, r, rel, abs_ns, con_abs_ns):
    """Compare a sequential cell of a Liberty with the sequential bench's measurements r (seq.SeqBench.run):
    CLK->Q and RESET_B->Q tables (rel or abs_ns) and timing_sense, Q's internal power and the CLK pin's (rel), the
    constraint tables, min_pulse_width_* (rel or con_abs_ns), pin capacitance, leakage per `when` (the inputs and
    the state) and cell_leakage_power (rel); every table index the bench used equals the Liberty's; every timing
    and internal_power group and every constraint table of the Liberty's cell must be one the bench simulated."""
    lib = L.read(lib_path)
    cg = lib.group("cell", name)
    if cg is None:
        return [f"{name} is not in {lib_path}"]
    fails = []
    out = r["output"]
    og = cg.group("pin", out)
    if og is None:
        return [f"{name}: no output pin {out}"]
    # the storage the bench simulated (the cell's intent, recorded in r["ff"]): a Liberty stating another one
    # describes another cell than the figures below
    ff = cg.group("ff")
    want = r.get("ff", {})
    got = {k: ff.attr(k) for k in ("clocked_on", "next_state", "clear")} if ff is not None else None
    if ff is None or ff.args != want.get("state") or got != {k: want.get(k) for k in got}:
        fails.append(f"{name}: ff {None if ff is None else ff.args} {got}, the bench simulated {want}")
    if og.attr("function") != (want.get("state") or [None])[0]:
        fails.append(f"{name} pin {out}: function {og.attr('function')!r}, the bench simulated the state "
                     f"{(want.get('state') or [None])[0]!r}")
    if len(og.groups("internal_power")) != len({a["related"] for a in r["arcs"] if a["type"] == "rising_edge"}):
        fails.append(f"{name} pin {out}: {len(og.groups('internal_power'))} internal_power groups, the bench "
                     f"simulated one per clock")

    def index_ok(t, want, what):
        i1, i2 = L.table_index(lib, t)
        got = [i1] if len(want) == 1 else [i1, i2]
        if [[round(x, 12) for x in v] for v in got] != [[round(x, 12) for x in v] for v in want]:
            fails.append(f"{what}: index {got}, the bench simulated {want}")
            return False
        return True

    # the output's arcs and Q's internal power
    nldm = [r["index"][0], r["index"][1]]
    done = set()
    for a in r["arcs"]:
        arc = f"{name} {a['related']}->{out} {a['type']}"
        tg = _timing_by_type(og, a["related"], a["type"])
        if tg is None:
            fails.append(f"{arc}: not one timing group")
            continue
        done.add((out, a["related"], a["type"]))
        if tg.attr("timing_sense") != SEQ_SENSE[a["type"]]:
            fails.append(f"{arc}: timing_sense {tg.attr('timing_sense')}, the bench's Q edges make it "
                         f"{SEQ_SENSE[a['type']]}")
        tabs = [(k, tg, abs_ns) for k in SEQ_ARC_TABLES[a["type"]]]
        if a["type"] == "rising_edge":
            ip = L.internal_power(og, a["related"])
            if ip is None:
                fails.append(f"{arc}: no internal_power group")
            else:
                tabs += [(k, ip, 0.0) for k in POWER_TABLES]
        for kind, g, ab in tabs:
            t = g.group(kind)
            if t is None:
                fails.append(f"{arc}: no {kind}")
                continue
            if not index_ok(t, nldm, f"{arc} {kind}"):
                continue
            v = _entry(t.table(), a["at"])
            if not within(a[kind], v, rel, ab):
                i, j = a["at"]
                fails.append(f"{arc} {kind}[{i}][{j}]: Liberty {v:g} vs bench {a[kind]:g} "
                             f"(tol {tolerance(a[kind], rel, ab):g})")
    # constraints
    cidx = [r["constraint_index"], r["constraint_index"]]
    ctabs = set()
    for c in r["constraints"]:
        what = f"{name} {c['pin']} {c['type']} {c['table']}"
        pg = cg.group("pin", c["pin"])
        tg = _timing_by_type(pg, c["related"], c["type"]) if pg is not None else None
        t = tg.group(c["table"]) if tg is not None else None
        if t is None:
            fails.append(f"{what}: not in the Liberty")
            continue
        done.add((c["pin"], c["related"], c["type"]))
        ctabs.add((c["pin"], c["type"], c["table"]))
        if not index_ok(t, cidx, what):
            continue
        v = _entry(t.table(), c["at"])
        if not within(c["value"], v, rel, con_abs_ns):
            i, j = c["at"]
            fails.append(f"{what}[{i}][{j}]: Liberty {v:g} vs bench {c['value']:g} "
                         f"(tol {tolerance(c['value'], rel, con_abs_ns):g})")
    for m in r["mpw"]:
        pg = cg.group("pin", m["pin"])
        v = _num(pg.attr(m["attr"])) if pg is not None else None
        if v is None:
            fails.append(f"{name} {m['pin']} {m['attr']}: not in the Liberty")
        elif not within(m["value"], v, rel, con_abs_ns):
            fails.append(f"{name} {m['pin']} {m['attr']}: Liberty {v:g} vs bench {m['value']:g} (the largest over "
                         f"{sorted(m['states'])}; tol {tolerance(m['value'], rel, con_abs_ns):g})")
    # the CLK pin's internal power (Q steady), each `when`
    ppins = set()
    for p in r["pin_power"]:
        what = f"{name} pin {p['pin']} internal_power when {p['when']!r}"
        pg = cg.group("pin", p["pin"])
        g = next((x for x in (pg.groups("internal_power") if pg is not None else []) if x.attr("when") == p["when"]),
                 None)
        if g is None:
            fails.append(f"{what}: not in the Liberty")
            continue
        ppins.add((p["pin"], p["when"]))
        want = [p["index"][0]] if p["index"][1] is None else p["index"]
        for kind in POWER_TABLES:
            t = g.group(kind)
            if t is None:
                fails.append(f"{what}: no {kind}")
                continue
            if not index_ok(t, want, f"{what} {kind}"):
                continue
            v = _entry(t.table(), p["at"])
            if not within(p[kind], v, rel):
                fails.append(f"{what} {kind}{p['at']}: Liberty {v:g} vs bench {p[kind]:g} "
                             f"(tol {tolerance(p[kind], rel):g})")
    # every group of the Liberty's cell is one the bench simulated
    for pg in cg.groups("pin"):
        for tg in pg.groups("timing"):
            k = (pg.name(), tg.attr("related_pin"), tg.attr("timing_type"))
            if k not in done:
                fails.append(f"{name} pin {k[0]} timing {k[1]} {k[2]}: a timing group the bench did not simulate")
                continue
            for t in tg.groups():
                if k[2] in SEQ_ARC_TABLES and t.kind not in SEQ_ARC_TABLES[k[2]]:
                    fails.append(f"{name} {k[1]}->{k[0]} {k[2]}: {t.kind}, a table the bench did not simulate")
                if k[2] not in SEQ_ARC_TABLES and (pg.name(), k[2], t.kind) not in ctabs:
                    fails.append(f"{name} pin {k[0]} {k[2]} {t.kind}: a table the bench did not simulate")
        for g in pg.groups("internal_power"):
            if pg.name() == out:
                if g.attr("related_pin") not in [a["related"] for a in r["arcs"] if a["type"] == "rising_edge"]:
                    fails.append(f"{name} pin {out} internal_power related {g.attr('related_pin')}: not simulated")
            elif (pg.name(), g.attr("when")) not in ppins:
                fails.append(f"{name} pin {pg.name()} internal_power when {g.attr('when')!r}: not simulated")
    # capacitance at the bench's point
    for pin, (cr, cf) in r["caps"].items():
        pg = cg.group("pin", pin)
        if pg is None:
            fails.append(f"{name}: no pin {pin}")
            continue
        for k, ref in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", 0.5 * (cr + cf))):
            v = _num(pg.attr(k))
            if v is None or not within(ref, v, rel):
                fails.append(f"{name} pin {pin} {k}: Liberty {pg.attr(k)} vs bench {ref:g} "
                             f"(at {r['cap_at'][0]} ns, {r['cap_at'][1]} pF)")
    ins = [p.name() for p in cg.groups("pin") if p.attr("direction") == "input"]
    if sorted(ins) != sorted(r["caps"]):
        fails.append(f"{name}: input pins {ins}, the bench measured {sorted(r['caps'])}")
    # leakage per state: the `when` of each group names exactly one of the bench's states
    states = [x["state"] for x in r["leak"]]
    seen = []
    for lg in cg.groups("leakage_power"):
        w = lg.attr("when")
        try:
            hit = [k for k, st in enumerate(states) if L.eval_bool(w, st)]
        except (KeyError, ValueError, IndexError, TypeError):
            hit = []
        if len(hit) != 1:
            fails.append(f"{name} leakage when {w!r}: matches {len(hit)} of the bench's states, not one")
            continue
        seen.append(hit[0])
        v, ref = _num(lg.attr("value")), r["leak"][hit[0]]["nW"]
        if v is None or not within(ref, v, rel):
            fails.append(f"{name} leakage when {w!r}: Liberty {lg.attr('value')} nW vs bench {ref:g} nW")
    if sorted(seen) != list(range(len(states))):
        fails.append(f"{name}: leakage states not named once by a `when`: "
                     f"{[states[k] for k in range(len(states)) if seen.count(k) != 1]}")
    mean = statistics.fmean(x["nW"] for x in r["leak"])
    v = _num(cg.attr("cell_leakage_power"))
    if v is None or not within(mean, v, rel):
        fails.append(f"{name} cell_leakage_power: Liberty {cg.attr('cell_leakage_power')} vs bench mean {mean:g}")
    return fails


def seq_worst_ratio(lib_path, name, r, rel, abs_ns, con_abs_ns):
    """The largest |Liberty - bench| / tolerance over the constraint tables, pulse widths and the output's timing
    tables the bench measured (inf where the Liberty lacks one)."""
    cg = L.read(lib_path).group("cell", name)
    if cg is None:
        return float("inf")
    ratios = []
    og = cg.group("pin", r["output"])
    items = [(_timing_by_type(og, a["related"], a["type"]), k, a["at"], a[k], abs_ns)
             for a in r["arcs"] for k in SEQ_ARC_TABLES[a["type"]]]
    items += [(_timing_by_type(cg.group("pin", c["pin"]), c["related"], c["type"]) if cg.group("pin", c["pin"])
               else None, c["table"], c["at"], c["value"], con_abs_ns) for c in r["constraints"]]
    for g, k, at, ref, ab in items:
        t = g.group(k) if g is not None else None
        if t is None:
            return float("inf")
        ratios.append(abs(_entry(t.table(), at) - ref) / tolerance(ref, rel, ab))
    for m in r["mpw"]:
        v = _num(cg.group("pin", m["pin"]).attr(m["attr"])) if cg.group("pin", m["pin"]) else None
        if v is None:
            return float("inf")
        ratios.append(abs(v - m["value"]) / tolerance(m["value"], rel, con_abs_ns))
    return greatest(ratios, what=f"{name}: |Liberty - bench| / tolerance (no entry measured)")
