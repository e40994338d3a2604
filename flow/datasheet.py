#!/usr/bin/env python3
"""One-page datasheets: docs/datasheets/<cell>.md and <cell>.png for every cell folder
(cells/*/cell.toml) and the index docs/datasheets/README.md, written from the views, never retyped:

  cells/<cell>/cell.toml                     kind, pins, function (the intent)
  lib/guardcell.lef                          SIZE, SITE and pins (direction, use, layer) of each MACRO
  lib/guardcell__<corner>.lib                every Liberty corner of the spec (used for timing, leakage or timing-hold):
                                             area; per arc delay, transition and internal energy at the middle
                                             point of its table; pin capacitance; max_capacitance; leakage per
                                             input state
  build/cells/<cell>/guardcell__<cell>.gds   the picture: KLayout with the kit's layer properties (read at run time),
                                             the drawing layers named below from tech/rules.toml

The pages read the COMMITTED Liberty and LEF in lib/ (the tests hold build/lib and build/lef to them), so a rebuild
that moves a figure within the regeneration tolerance does not rewrite a page; `make lib-update` does.

    datasheet.py write [--out DIR] [--lib-dir DIR]   write every page, picture and the index (default docs/datasheets)
    datasheet.py check [--lib-dir DIR]               regenerate into a temporary folder and compare with the
                                                     committed docs/datasheets (markdown byte for byte, pictures
                                                     byte for byte or else pixel for pixel)
--lib-dir reads the Liberty files from another folder (a damaged copy in the must-fail test); the pages still name
lib/, so only the figures can differ.
Exit status: 0 = written / equal, 1 = check found differences (listed), 2 = could not run (message on stderr).
"""
import argparse
import itertools
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DOCS = ROOT / "docs" / "datasheets"
LIB = ROOT / "lib"
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import liberty as L  # noqa: E402  (the project's Liberty reader, shared with the bench)
import libcorners  # noqa: E402  (the Liberty corners)
import signoff  # noqa: E402  (spec path, kit, cell intent)

# the picture: drawing layers of tech/rules.toml shown (implants, hvi and marker layers cover the whole cell and
# would hide the devices), the met1 labels (pin names), a fixed scale so that cells compare by eye
PICTURE_LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via1", "met2", "prBoundary")
PICTURE_LABELS = ("met1",)
PICTURE_PX_PER_UM = 64
PICTURE_MARGIN_UM = 0.1
PICTURE_TEXT_UM = 0.2

SIG_DIGITS = 3
WRITTEN_BY = "Written by `flow/datasheet.py` (`make datasheets`)"


class DatasheetError(Exception):
    """A view is missing or unreadable: the message names the file and the key."""


def rel(p):
    p = pathlib.Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def num(x):
    """x to SIG_DIGITS significant digits in positional notation (0.0000206, 0.145, 9.77, 1230)."""
    if x == 0:
        return "0"
    r = float(f"{x:.{SIG_DIGITS}g}")
    decimals = max(0, SIG_DIGITS - 1 - math.floor(math.log10(abs(r))))
    return f"{r:.{decimals}f}"


# ------------------------------------------------------------------------------------------------------------
# the views
def spec_value(spec, *keys):
    v = spec
    for k in keys:
        if not isinstance(v, dict) or k not in v:
            raise DatasheetError(f"{signoff.spec_path()}: no [{'.'.join(keys[:-1])}] {keys[-1]}")
        v = v[k]
    return v


def liberty_corners(spec):
    """The corners a Liberty is written for (flow/libcorners.py, gc-char's rule), in spec order."""
    spec_value(spec, "corners")
    return libcorners.liberty_corners(spec)


def cell_folders():
    """{folder: intent} of every cell folder (cells/<cell>/cell.toml), sorted by folder."""
    out = {}
    for t in sorted((ROOT / "cells").glob("*/cell.toml")):
        try:
            out[t.parent.name] = signoff.load_cell(t.parent.name)
        except signoff.StepError as e:
            raise DatasheetError(str(e)) from None
    return out


def read_lef(path):
    """{macro: {"size": (w, h) as written, "site": name, "pins": {pin: {"direction", "use", "layers"}}}}."""
    if not path.is_file():
        raise DatasheetError(f"{rel(path)}: missing (the committed LEF; `make lef-update` writes it)")
    macros, macro, pin = {}, None, None
    for line in path.read_text().splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = macros.setdefault(w[1], {"size": None, "site": None, "pins": {}})
        elif macro is None:
            continue
        elif w[0] == "SIZE" and pin is None:
            macro["size"] = (w[1], w[3])
        elif w[0] == "SITE" and pin is None:
            macro["site"] = w[1]
        elif w[0] == "PIN":
            pin = macro["pins"].setdefault(w[1], {"direction": "", "use": "", "layers": []})
        elif pin is not None and w[0] in ("DIRECTION", "USE"):
            pin[w[0].lower()] = w[1].lower()
        elif pin is not None and w[0] == "LAYER" and w[1] not in pin["layers"]:
            pin["layers"].append(w[1])
        elif w[0] == "END" and len(w) > 1:
            if pin is not None and w[1] in macro["pins"]:
                pin = None
            elif pin is None:
                macro = None
    return macros


def read_site_lef(path):
    """{site: (w, h)} of a SITE LEF."""
    if not path.is_file():
        raise DatasheetError(f"{rel(path)}: missing (the committed SITE LEF)")
    sites, site = {}, None
    for line in path.read_text().splitlines():
        w = line.replace(";", " ").split()
        if w[:1] == ["SITE"]:
            site = w[1]
        elif w[:1] == ["SIZE"] and site:
            sites[site] = (w[1], w[3])
    return sites


def unit(s):
    """A Liberty unit as printed on the page: "1ns" -> "ns", "10ps" stays."""
    return s[1:] if s.startswith("1") and not s[1:2].isdigit() else s


def read_liberties(spec, lib_dir):
    """{corner: (path, library group)} for every Liberty corner of the spec, and the units the pages print (the
    same in every corner's file)."""
    name = spec_value(spec, "library", "name")
    libs, units = {}, None
    for corner in liberty_corners(spec):
        p = pathlib.Path(lib_dir) / f"{name}__{corner}.lib"
        if not p.is_file():
            raise DatasheetError(f"{rel(p)}: missing (the committed Liberty of corner {corner}; `make lib-update`)")
        try:
            lib = L.read(p)
        except ValueError as e:
            raise DatasheetError(f"{rel(p)}: {e}") from None
        u = {}
        for key in ("time_unit", "leakage_power_unit", "voltage_unit"):
            if lib.attr(key) is None:
                raise DatasheetError(f"{rel(p)}: no {key}")
            u[key] = unit(lib.attr(key))
        cap = lib.complex("capacitive_load_unit")
        if not cap or len(cap) != 2:
            raise DatasheetError(f"{rel(p)}: no capacitive_load_unit")
        cap_unit = cap[1][:-1] + cap[1][-1].upper()          # pf -> pF
        u["cap"] = cap_unit if float(cap[0]) == 1 else f"{cap[0]} {cap_unit}"
        # internal_power is an energy in voltage_unit^2 x capacitive_load_unit: 1 V^2 x 1 pF = 1 pJ
        u["energy"] = (cap_unit[:-1] + "J") if u["voltage_unit"] == "V" and float(cap[0]) == 1 \
            else f"{u['voltage_unit']}^2 x {u['cap']}"
        if units is not None and u != units:
            raise DatasheetError(f"{rel(p)}: units {u} differ from the other corners' {units}")
        units = u
        libs[corner] = (p, lib)
    return libs, units


def liberty_cell(path, lib, name):
    try:
        return L.cell(lib, name)
    except KeyError:
        raise DatasheetError(f"{rel(path)}: no cell {name}") from None


def attr_float(path, group, key, where):
    v = group.attr(key)
    if v is None:
        raise DatasheetError(f"{rel(path)}: {where}: no {key}")
    return float(v)


def middle(path, lib, table, where):
    """(value, index_1, index_2) at the middle index of both axes of a table group."""
    if table is None:
        raise DatasheetError(f"{rel(path)}: {where}: missing")
    i1, i2 = L.table_index(lib, table)
    rows = table.table()
    m1, m2 = len(i1) // 2, len(i2) // 2
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise DatasheetError(f"{rel(path)}: {where}: values are not {len(i1)} x {len(i2)}")
    return rows[m1][m2], (i1[m1], m1, len(i1)), (i2[m2], m2, len(i2))


# ------------------------------------------------------------------------------------------------------------
# the page of one cell
def function_text(intent):
    ff = intent.get("ff")
    if ff:
        # a sequential cell: the state of its [ff] table and the output's function of it
        return (f"{intent['outputs'][0]} = {intent['function']}; {ff['state'][0]} <= {ff['next_state']} on "
                f"{ff['clocked_on']} rising, {ff['state'][0]} = 0 while {ff['clear']}")
    fns = intent.get("functions", {})
    return ", ".join(f"{o} = {f}" for o, f in fns.items())


# a sequential cell's timing groups (Liberty timing_type) and what the page calls them
SEQ_ARCS = (("rising_edge", "{rp} rise -> {out}"), ("clear", "{rp} fall -> {out} (clear)"))
SEQ_CONSTRAINTS = (("setup_rising", "setup"), ("hold_rising", "hold"), ("recovery_rising", "recovery"),
                   ("removal_rising", "removal"))


def seq_timing(intent, libs, units):
    """A sequential cell's timing: its output arcs (delay, transition and, where the Liberty has one, energy at the
    middle point), the constraints at the middle of their tables and the minimum pulse widths, every corner."""
    name, corners = intent["name"], list(libs)
    corner_list = " / ".join(f"`{c}`" for c in corners)
    first_path, first_lib = libs[corners[0]]
    out = ["## Timing and energy at the middle table point", "",
           f"Each entry: {corner_list}. The Liberty's {thresholds(first_path, first_lib)}; energy = internal_power "
           "(the Liberty header says what it counts).", "",
           f"| arc | point | delay ({units['time_unit']}) | transition ({units['time_unit']}) | energy ({units['energy']}) |",
           "|---|---|---|---|---|"]
    for o in intent["outputs"]:
        for ttype, label in SEQ_ARCS:
            rows, point = {}, None
            for c in corners:
                path, lib = libs[c]
                pin = liberty_cell(path, lib, name).group("pin", o)
                ts = [t for t in (pin.groups("timing") if pin else []) if t.attr("timing_type") == ttype]
                if len(ts) != 1:
                    raise DatasheetError(f"{rel(path)}: cell {name} pin {o}: {len(ts)} timing groups of type {ttype}")
                t, rp = ts[0], ts[0].attr("related_pin")
                where = f"cell {name} pin {o} timing {rp} ({ttype})"
                ip = L.internal_power(pin, rp)
                for edge in ("rise", "fall"):
                    if t.group(f"cell_{edge}") is None:
                        continue
                    d, p1, p2 = middle(path, lib, t.group(f"cell_{edge}"), f"{where} cell_{edge}")
                    tr, _, _ = middle(path, lib, t.group(f"{edge}_transition"), f"{where} {edge}_transition")
                    e = (middle(path, lib, ip.group(f"{edge}_power"), f"{where} internal_power {edge}_power")[0]
                         if ip is not None and ip.group(f"{edge}_power") is not None else None)
                    point = point or (p1[0], p2[0])
                    rows.setdefault((label.format(rp=rp, out=o), edge), []).append((d, tr, e))
            for (arc, edge), vals in rows.items():
                if len(vals) != len(corners):
                    raise DatasheetError(f"cell {name}: arc {arc} {edge} not in every corner's Liberty")
                en = slash(num(v[2]) for v in vals) if all(v[2] is not None for v in vals) else "-"
                out.append(f"| {arc} {edge} | ({point[0]:g}, {point[1]:g}) | {slash(num(v[0]) for v in vals)} | "
                           f"{slash(num(v[1]) for v in vals)} | {en} |")
    out += ["", f"## Constraints ({units['time_unit']})", "",
            "At the middle of each table (related pin transition, constrained pin transition); the Liberty header "
            f"states the criterion. Each entry: {corner_list}.", "",
            "| pin | constraint | related | point | rise_constraint | fall_constraint |", "|---|---|---|---|---|---|"]
    for p in intent["inputs"]:
        for ttype, label in SEQ_CONSTRAINTS:
            vals, point, rp = {"rise": [], "fall": []}, None, None
            for c in corners:
                path, lib = libs[c]
                pin = liberty_cell(path, lib, name).group("pin", p)
                ts = [t for t in (pin.groups("timing") if pin else []) if t.attr("timing_type") == ttype]
                if not ts:
                    break
                if len(ts) != 1:
                    raise DatasheetError(f"{rel(path)}: cell {name} pin {p}: {len(ts)} timing groups of type {ttype}")
                rp = ts[0].attr("related_pin")
                for edge in ("rise", "fall"):
                    g = ts[0].group(f"{edge}_constraint")
                    if g is not None:
                        v, p1, p2 = middle(path, lib, g, f"cell {name} pin {p} {ttype} {edge}_constraint")
                        vals[edge].append(v)
                        point = point or (p1[0], p2[0])
            if rp is None:
                continue
            cols = [slash(num(v) for v in vals[e]) if len(vals[e]) == len(corners) else "-" for e in ("rise", "fall")]
            out.append(f"| {p} | {label} | {rp} | ({point[0]:g}, {point[1]:g}) | {cols[0]} | {cols[1]} |")
    widths = []
    for p in intent["inputs"]:
        for key in ("min_pulse_width_high", "min_pulse_width_low"):
            vals = []
            for c in corners:
                path, lib = libs[c]
                pin = liberty_cell(path, lib, name).group("pin", p)
                v = pin.attr(key) if pin is not None else None
                if v is not None:
                    vals.append(float(v))
            if vals:
                if len(vals) != len(corners):
                    raise DatasheetError(f"cell {name} pin {p}: {key} not in every corner's Liberty")
                widths.append(f"| {p} | {key} | {slash(num(v) for v in vals)} |")
    if widths:
        out += ["", f"Minimum pulse widths ({units['time_unit']}; each entry {corner_list}):", "",
                "| pin | attribute | value |", "|---|---|---|"] + widths
    out.append("")
    return out


def input_states(inputs):
    """Every input state, the first input the most significant bit (the Liberty's order of `when` states)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def arc_rows(intent, libs):
    """One row per timing group and output edge: {(arc, when): {"corners": {corner: (delay, transition, energy)},
    "point": the table point of the first corner, "points": every corner's}}; a point is ((value, index, count) of
    index_1, the same of index_2)."""
    rows = {}
    for corner, (path, lib) in libs.items():
        cell = liberty_cell(path, lib, intent["name"])
        for out in intent["outputs"]:
            pin = cell.group("pin", out)
            if pin is None:
                raise DatasheetError(f"{rel(path)}: cell {intent['name']}: no pin {out}")
            for t in pin.groups("timing"):
                rp, when, sense = t.attr("related_pin"), t.attr("when"), t.attr("timing_sense", "non_unate")
                where = f"cell {intent['name']} pin {out} timing {rp}" + (f" when {when}" if when else "")
                ip = L.internal_power(pin, rp, when)
                for edge, other in (("rise", "fall"), ("fall", "rise")):
                    d, p1, p2 = middle(path, lib, t.group(f"cell_{edge}"), f"{where} cell_{edge}")
                    tr, q1, q2 = middle(path, lib, t.group(f"{edge}_transition"), f"{where} {edge}_transition")
                    if ip is None:
                        raise DatasheetError(f"{rel(path)}: cell {intent['name']} pin {out}: no internal_power "
                                             f"of {rp}" + (f" when {when}" if when else ""))
                    e, r1, r2 = middle(path, lib, ip.group(f"{edge}_power"), f"{where} internal_power {edge}_power")
                    if len({p1, q1, r1}) != 1 or len({p2, q2, r2}) != 1:
                        raise DatasheetError(f"{rel(path)}: {where}: the {edge} tables have different indices")
                    in_edge = {"positive_unate": edge, "negative_unate": other}.get(sense, "rise/fall")
                    key = (f"{rp} {in_edge} -> {out} {edge}", when or "")
                    row = rows.setdefault(key, {"point": (p1, p2), "corners": {}})
                    row["corners"][corner] = (d, tr, e)
                    row.setdefault("points", set()).add((p1, p2))
    for key, row in rows.items():
        missing = [c for c in libs if c not in row["corners"]]
        if missing:
            raise DatasheetError(f"{rel(libs[missing[0]][0])}: cell {intent['name']}: no arc {key[0]} "
                                 f"(when {key[1] or '-'}) that the other corners have")
    return rows


def slash(values):
    return " / ".join(values)


def cell_text(s):
    """Text inside a Markdown table cell: a Liberty `|` (or) would end the cell."""
    return s.replace("|", "\\|")


def code(s):
    return f"`{cell_text(s)}`" if s else ""


def thresholds(path, lib):
    """"delay from input 50 % to output 50 %, transition 20-80 %" from the Liberty's threshold attributes."""
    def pct(key):
        r, f = (lib.attr(f"{key}_rise"), lib.attr(f"{key}_fall"))
        if r is None or f is None:
            raise DatasheetError(f"{rel(path)}: no {key}_rise / {key}_fall")
        return r if r == f else f"{r}/{f}"
    return (f"delay from input {pct('input_threshold_pct')} % to output {pct('output_threshold_pct')} %, "
            f"transition {pct('slew_lower_threshold_pct')}-{pct('slew_upper_threshold_pct')} %")


def cell_page(folder, intent, lef_path, macro, site, site_width, libs, units):
    name, corners = intent["name"], list(libs)
    lef_w, lef_h = macro["size"]
    sites = float(lef_w) / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{rel(lef_path)}: MACRO {name}: SIZE {lef_w} is no whole number of "
                             f"{site_width} um sites (spec [library] site_width_um)")
    cells = {c: liberty_cell(p, lib, name) for c, (p, lib) in libs.items()}
    first_path = libs[corners[0]][0]
    area = attr_float(first_path, cells[corners[0]], "area", f"cell {name}")
    lib_names = ", ".join(f"`lib/{p.name}`" for p, _ in libs.values())
    out = [f"# {name}", "",
           f"{WRITTEN_BY} from `cells/{folder}/cell.toml`, `{rel(lef_path)}`, "
           f"{lib_names}; picture from `build/cells/{folder}/{name}.gds`. Do not edit.", ""]
    fn = function_text(intent)
    head = f"**{fn}**" if fn else f"**{intent['kind']} cell: no signal pins**"
    n_sites = round(sites)
    out += [f"{head}; kind `{intent['kind']}`; {n_sites} site{'s' if n_sites != 1 else ''} of "
            f"`{macro['site'] or site}`; {lef_w} x {lef_h} um (LEF SIZE); {num(area)} um2 (Liberty area)", "",
            f"![layout of {name}]({folder}.png)", ""]

    # pins: signal pins in the intent's order, then the power pins, as the LEF has them
    order = intent["inputs"] + intent["outputs"] + intent["power_pins"]
    order += [p for p in macro["pins"] if p not in order]
    out += ["## Pins", "", "| pin | direction | use | LEF layer | function |", "|---|---|---|---|---|"]
    for p in order:
        lp = macro["pins"].get(p)
        if lp is None:
            raise DatasheetError(f"{rel(lef_path)}: MACRO {name}: no PIN {p} (cells/{folder}/cell.toml "
                                 f"names it)")
        out.append(f"| {p} | {lp['direction']} | {lp['use']} | {', '.join(lp['layers'])} | "
                   f"{code(intent.get('functions', {}).get(p, ''))} |")
    out.append("")

    corner_list = " / ".join(f"`{c}`" for c in corners)
    if intent["outputs"] and intent["kind"] == "sequential":
        out += seq_timing(intent, libs, units)
        points = set()
    if intent["outputs"] and intent["kind"] != "sequential":
        rows = arc_rows(intent, libs)
        points = {pt for r in rows.values() for pt in r["points"]}
        out += ["## Timing and energy at the middle table point", ""]
        (i1, m1, n1), (i2, m2, n2) = sorted(points)[0]
        if len(points) == 1:
            out.append(f"Point: input transition {i1:g} {units['time_unit']} (index_1[{m1}] of {n1}), load "
                       f"{i2:g} {units['cap']} (index_2[{m2}] of {n2}).")
        first_path, first_lib = libs[corners[0]]
        out += [f"Each entry: {corner_list}. The Liberty's {thresholds(first_path, first_lib)}; energy = "
                f"internal_power (the Liberty header says what it counts; it may be negative).", ""]
        # a `when` column only for a cell with state-dependent arcs, a point column only if the tables differ
        when_col, pt_col = any(w for _, w in rows), len(points) > 1
        out += ["| arc |" + (" when |" if when_col else "") + (" point |" if pt_col else "") +
                f" delay ({units['time_unit']}) | transition ({units['time_unit']}) | energy ({units['energy']}) |",
                "|---|" + ("---|" if when_col else "") + ("---|" if pt_col else "") + "---|---|---|"]
        for (arc, when), r in rows.items():
            vals = [r["corners"][c] for c in corners]
            wh = f" {code(when)} |" if when_col else ""
            pt = f" ({r['point'][0][0]:g}, {r['point'][1][0]:g}) |" if pt_col else ""
            out.append(f"| {arc} |{wh}{pt} {slash(num(v[0]) for v in vals)} | "
                       f"{slash(num(v[1]) for v in vals)} | {slash(num(v[2]) for v in vals)} |")
        over = []
        for o in intent["outputs"]:
            for c in corners:
                pin = cells[c].group("pin", o)
                mc = attr_float(libs[c][0], pin, "max_capacitance", f"cell {name} pin {o}")
                if any(pt[1][0] > mc for pt in points) and o not in over:
                    over.append(o)
        if over:
            out += ["", f"The middle load is above the max_capacitance of {', '.join(over)} (below) at some corner: "
                        f"the entries are the table's, outside the load STA allows."]
        out.append("")
    if intent["outputs"]:
        out += [f"## Pin capacitance and output limit ({units['cap']})", "",
                "| pin | figure | " + " | ".join(f"`{c}`" for c in corners) + " |",
                "|---|---|" + "---|" * len(corners)]
        for p in intent["inputs"]:
            pins = [cells[c].group("pin", p) for c in corners]
            for c, pg in zip(corners, pins):
                if pg is None:
                    raise DatasheetError(f"{rel(libs[c][0])}: cell {name}: no pin {p}")
            # rise_ and fall_capacitance only where they differ from capacitance as printed
            shown = None
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key != "capacitance" and pins[0].attr(key) is None:
                    continue
                vals = [num(attr_float(libs[c][0], pg, key, f"cell {name} pin {p}")) for c, pg in zip(corners, pins)]
                if vals != shown:
                    out.append(f"| {p} | {key} | " + " | ".join(vals) + " |")
                shown = shown or vals
        for o in intent["outputs"]:
            vals = [attr_float(libs[c][0], cells[c].group("pin", o), "max_capacitance", f"cell {name} pin {o}")
                    for c in corners]
            out.append(f"| {o} | max_capacitance | " + " | ".join(num(v) for v in vals) + " |")
        out.append("")
    else:
        out += ["No signal pins: no timing, energy or pin capacitance.", ""]

    if intent["kind"] == "sequential":
        out += seq_leakage(intent, libs, cells, units)
        return "\n".join(out)
    # leakage: one row per input state (its `when` group found by evaluating it), the outputs' values beside
    out += [f"## Leakage ({units['leakage_power_unit']})", "",
            "| " + " | ".join(intent["inputs"] + intent["outputs"]) + (" | " if intent["inputs"] else "| ") +
            " | ".join(f"`{c}`" for c in corners) + " |",
            "|" + "---|" * (len(intent["inputs"]) + len(intent["outputs"]) + len(corners) + (0 if intent["inputs"] else 1))]
    if intent["inputs"]:
        for st in input_states(intent["inputs"]):
            vals = []
            for c in corners:
                vals.append(state_leakage(libs[c][0], cells[c], name, st))
            outs = [str(int(L.eval_bool(intent["functions"][o], st))) for o in intent["outputs"]]
            out.append("| " + " | ".join([str(v) for v in st.values()] + outs + [num(v) for v in vals]) + " |")
    vals = [attr_float(libs[c][0], cells[c], "cell_leakage_power", f"cell {name}") for c in corners]
    lead = " | ".join(["cell_leakage_power"] + [""] * (len(intent["inputs"]) + len(intent["outputs"]) - 1)) \
        if intent["inputs"] else "cell_leakage_power"
    out.append(f"| {lead} | " + " | ".join(num(v) for v in vals) + " |")
    out.append("")
    return "\n".join(out)


def state_leakage(path, cell, name, st):
    """The value of the one leakage_power group whose `when` holds in the state st ({pin or state variable: 0/1})."""
    hits = [g for g in cell.groups("leakage_power") if g.attr("when") is not None and L.eval_bool(g.attr("when"), st)]
    if len(hits) != 1:
        raise DatasheetError(f"{rel(path)}: cell {name}: {len(hits)} leakage_power groups for "
                             f"the state {' '.join(f'{k}={v}' for k, v in st.items())} (expected 1)")
    return attr_float(path, hits[0], "value", f"cell {name} leakage_power {hits[0].attr('when')}")


def seq_leakage(intent, libs, cells, units):
    """A sequential cell's leakage: one row per state of its inputs and its state variable (every combination the
    cell can hold: with the clear true the state is 0), each row's `when` group found by evaluating it."""
    name, corners = intent["name"], list(libs)
    state = intent["ff"]["state"][0]
    var = intent["inputs"] + [state]
    out = [f"## Leakage ({units['leakage_power_unit']})", "",
           "| " + " | ".join(var + intent["outputs"]) + " | " + " | ".join(f"`{c}`" for c in corners) + " |",
           "|" + "---|" * (len(var) + len(intent["outputs"]) + len(corners))]
    for st in input_states(var):
        if st[state] and L.eval_bool(intent["ff"]["clear"], st):
            continue  # the clear holds the state at 0
        vals = []
        for c in corners:
            vals.append(state_leakage(libs[c][0], cells[c], name, st))
        outs = [str(int(L.eval_bool(intent["function"], st))) for _ in intent["outputs"]]
        out.append("| " + " | ".join([str(v) for v in st.values()] + outs + [num(v) for v in vals]) + " |")
    vals = [attr_float(libs[c][0], cells[c], "cell_leakage_power", f"cell {name}") for c in corners]
    out.append("| " + " | ".join(["cell_leakage_power"] + [""] * (len(var) + len(intent["outputs"]) - 1)) + " | " +
               " | ".join(num(v) for v in vals) + " |")
    out.append("")
    return out


def index_page(lib_name, folders, pages_info, libs):
    out = [f"# {lib_name} datasheets", "",
           f"One page per cell folder (cells/*/cell.toml). {WRITTEN_BY} from the "
           "committed views in lib/ (LEF, Liberty at " + ", ".join(f"`{c}`" for c in libs) + ") and the cells' GDS "
           "(pictures). Do not edit; `python3 flow/datasheet.py check` compares them with a regeneration.", "",
           "| cell | kind | function | sites | area (um2) |", "|---|---|---|---|---|"]
    for folder in folders:
        i = pages_info[folder]
        out.append(f"| [{i['name']}]({folder}.md) | {i['kind']} | {code(i['function'])} | {i['sites']} | {i['area']} |")
    out.append("")
    return "\n".join(out)


def pages(lib_dir=LIB):
    """{file name: markdown text} of every page and the index, from the views (no picture)."""
    spec = signoff.load_spec()
    site_width = spec_value(spec, "library", "site_width_um")
    site = spec_value(spec, "library", "site")
    lib_name = spec_value(spec, "library", "name")
    libs, units = read_liberties(spec, lib_dir)
    lef_path = LIB / f"{lib_name}.lef"
    lef = read_lef(lef_path)
    site_lef = read_site_lef(LIB / f"{lib_name}_site.lef")
    if site not in site_lef:
        raise DatasheetError(f"{rel(LIB / f'{lib_name}_site.lef')}: no SITE {site} (spec [library] site)")
    folders = cell_folders()
    texts, info = {}, {}
    for folder, intent in folders.items():
        macro = lef.get(intent["name"])
        if macro is None or macro["size"] is None:
            raise DatasheetError(f"{rel(lef_path)}: no MACRO {intent['name']} with a SIZE")
        texts[f"{folder}.md"] = cell_page(folder, intent, lef_path, macro, site, site_width, libs, units)
        first_path, first_lib = next(iter(libs.values()))
        info[folder] = {"name": intent["name"], "kind": intent["kind"], "function": function_text(intent),
                        "sites": round(float(macro["size"][0]) / site_width),
                        "area": num(attr_float(first_path, liberty_cell(first_path, first_lib, intent["name"]),
                                               "area", f"cell {intent['name']}"))}
    texts["README.md"] = index_page(lib_name, folders, info, libs)
    return texts


# ------------------------------------------------------------------------------------------------------------
# the picture
def gds_path(folder, name):
    return BUILD / "cells" / folder / f"{name}.gds"


def picture(gds, png, hide_labels=()):
    """Render a cell's GDS to a PNG at a fixed scale with the kit's layer properties (read from the kit), without
    the labels named in hide_labels."""
    import klayout.lay as lay  # KLayout's Python module ($PYTHON_EXE); only the pictures need it
    if not gds.is_file():
        raise DatasheetError(f"{rel(gds)}: missing: run make library (the cell's GDS)")
    try:
        kit, pdk = signoff.kit()
    except signoff.StepError as e:
        raise DatasheetError(str(e)) from None
    lyp = kit / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp"
    if not lyp.is_file():
        raise DatasheetError(f"{lyp}: missing (the kit's KLayout layer properties)")
    layers = signoff.load_rules().get("layers", {})
    shown = set()
    for n in PICTURE_LAYERS + PICTURE_LABELS:
        if n not in layers:
            raise DatasheetError(f"tech/rules.toml: no [layers.{n}]")
    for n in PICTURE_LAYERS:
        if "gds" in layers[n]:
            shown.add(tuple(layers[n]["gds"]))
    for n in PICTURE_LABELS:
        if "label" not in layers[n]:
            raise DatasheetError(f"tech/rules.toml: [layers.{n}] has no label")
        shown.add(tuple(layers[n]["label"]))
    view = lay.LayoutView(True)  # editable: the rails' labels are taken out below
    for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-color", "#000000"),
                 ("text-font", "1"), ("default-text-size", str(PICTURE_TEXT_UM))):
        view.set_config(k, v)
    view.load_layout(str(gds), False)
    view.load_layer_props(str(lyp))
    # the rails' labels (at the cell's centre line) would run out of a narrow cell; the pin table names the rails
    ly = view.cellview(0).layout()
    for cell in ly.each_cell():
        for li in ly.layer_indexes():
            texts = [t for t in cell.shapes(li).each() if t.is_text() and t.text_string in hide_labels]
            for t in texts:
                cell.shapes(li).erase(t)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in shown
        it.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(PICTURE_MARGIN_UM, PICTURE_MARGIN_UM)
    w, h = round(box.width() * PICTURE_PX_PER_UM), round(box.height() * PICTURE_PX_PER_UM)
    png.parent.mkdir(parents=True, exist_ok=True)
    # linewidth 0 (default), oversampling 2, resolution 0 (default), the cell's box, colour
    view.save_image_with_options(str(png), w, h, 0, 2, 0, box, False)
    if not png.is_file():
        raise DatasheetError(f"{rel(png)}: KLayout wrote no picture")


# ------------------------------------------------------------------------------------------------------------
def write(out_dir=DOCS, lib_dir=LIB, pictures=True):
    """Write every page (and picture) into out_dir; files of ours (*.md, *.png) for no cell are removed."""
    out_dir = pathlib.Path(out_dir)
    texts = pages(lib_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    keep = set(texts)
    for name, text in texts.items():
        (out_dir / name).write_text(text)
    if pictures:
        for folder, intent in cell_folders().items():
            picture(gds_path(folder, intent["name"]), out_dir / f"{folder}.png", set(intent["power_pins"]))
            keep.add(f"{folder}.png")
    # a page of a cell folder that is gone (only pages this script wrote, and their pictures)
    for p in out_dir.glob("*.md"):
        if p.name not in keep and WRITTEN_BY in p.read_text():
            p.unlink()
            p.with_suffix(".png").unlink(missing_ok=True)
    return sorted(keep)


def same_picture(a, b):
    """Byte-equal PNGs, or else the same pixels (a PNG encoder may differ in bytes only)."""
    if a.read_bytes() == b.read_bytes():
        return True
    import klayout.lay as lay
    pa, pb = lay.PixelBuffer.read_png(str(a)), lay.PixelBuffer.read_png(str(b))
    return pa == pb


def compare(committed, regenerated):
    """Differences between two page folders: [message]; empty when equal."""
    committed, regenerated = pathlib.Path(committed), pathlib.Path(regenerated)
    names = lambda d: {p.name for p in d.iterdir() if p.suffix in (".md", ".png")}  # noqa: E731
    have, want = names(committed) if committed.is_dir() else set(), names(regenerated)
    diffs = [f"{rel(committed / n)}: missing (regenerate: make datasheets)" for n in sorted(want - have)]
    diffs += [f"{rel(committed / n)}: no cell writes it (stale)" for n in sorted(have - want)]
    for n in sorted(have & want):
        a, b = committed / n, regenerated / n
        if n.endswith(".png"):
            if not same_picture(a, b):
                diffs.append(f"{rel(a)}: picture differs from the regenerated one")
        elif a.read_text() != b.read_text():
            old, new = a.read_text().splitlines(), b.read_text().splitlines()
            first = next((k for k, (x, y) in enumerate(zip(old, new)) if x != y), min(len(old), len(new)))
            diffs.append(f"{rel(a)}: line {first + 1} differs from the regenerated page")
    return diffs


def check(lib_dir=LIB, committed=DOCS):
    with tempfile.TemporaryDirectory(prefix="datasheets_") as tmp:
        write(tmp, lib_dir)
        return compare(committed, tmp)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["write", "check"])
    ap.add_argument("--out", default=str(DOCS), help="write: the folder (default docs/datasheets)")
    ap.add_argument("--lib-dir", default=str(LIB), help="the Liberty files' folder (default lib/)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "write":
            files = write(pathlib.Path(a.out), pathlib.Path(a.lib_dir))
            print(f"datasheet: {len(files)} files in {rel(pathlib.Path(a.out).resolve())}")
            return 0
        diffs = check(pathlib.Path(a.lib_dir))
        for d in diffs:
            print(d)
        print(f"datasheet check: {'equal' if not diffs else f'{len(diffs)} differences'}")
        return 1 if diffs else 0
    except (DatasheetError, signoff.StepError) as e:
        print(f"datasheet {a.cmd}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
