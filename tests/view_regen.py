"""The regeneration compare of the library's text views (LEF, site LEF, Verilog, CDL): the committed file equals the
regenerated one byte for byte, and each of the two holds one whole unit per cell (MACRO ... END, module ...
endmodule, .SUBCKT ... .ENDS; the site LEF its SITE), so that two missing, empty or equally garbled files never
compare equal. Used by tests/test_lef.py and tests/test_liberty_regen.py; its must-fail cases are in
tests/test_fail_closed.py.

    view_problems(committed, regen, kind, names) -> [problem, ...]   kind: lef, site, v, cdl
"""
import pathlib
import re

# kind -> (unit opening: name, unit closing pattern given the name, what the file must end with or None)
UNITS = {
    "lef": (r"^MACRO\s+(\S+)\s*$", lambda n: rf"^END\s+{re.escape(n)}\s*$", "END LIBRARY"),
    "site": (r"^SITE\s+(\S+)\s*$", lambda n: rf"^END\s+{re.escape(n)}\s*$", "END LIBRARY"),
    "v": (r"^\s*module\s+(\w+)\b", None, None),
    "cdl": (r"^\.subckt\s+(\S+)", None, None),
}
CLOSE = {"v": r"^\s*endmodule\b", "cdl": r"^\.ends\b"}


def units(text, kind):
    """The unit names of a view's text, or a problem string."""
    opening, closing, last = UNITS[kind]
    flags = re.M | (re.I if kind == "cdl" else 0)
    found = re.findall(opening, text, flags)
    if kind in CLOSE:
        n_close = len(re.findall(CLOSE[kind], text, flags))
        if n_close != len(found):
            return f"{len(found)} units opened, {n_close} closed"
        if kind == "v":  # the flip-flop models' UDPs
            n_p, n_e = (len(re.findall(rf"^\s*{w}\b", text, re.M)) for w in ("primitive", "endprimitive"))
            if n_p != n_e:
                return f"{n_p} primitives opened, {n_e} closed"
    else:
        for n in found:
            if not re.search(closing(n), text, flags):
                return f"{n} not closed by END {n}"
    if last and not text.rstrip().endswith(last):
        return f"does not end with {last}"
    return found


def view_problems(committed, regen, kind, names):
    """Problems of one view's regeneration compare; [] when the committed file equals the regenerated one and both
    hold exactly one whole unit for each of `names`."""
    if kind not in UNITS:
        raise ValueError(f"unknown view kind {kind!r} (one of {sorted(UNITS)})")
    names = list(names)
    if not names:
        return [f"no cell names to look for in {kind} (the compare would check nothing)"]
    problems, raw = [], {}
    for what, p in (("committed", pathlib.Path(committed)), ("regenerated", pathlib.Path(regen))):
        if not p.is_file():
            problems.append(f"no {what} {p}")
            continue
        b = p.read_bytes()
        raw[what] = b
        try:
            text = b.decode("utf-8")
        except UnicodeDecodeError as e:
            problems.append(f"{what} {p}: not text ({e.reason} at byte {e.start})")
            continue
        if not text.strip():
            problems.append(f"{what} {p}: empty")
            continue
        got = units(text, kind)
        if isinstance(got, str):
            problems.append(f"{what} {p}: {got}")
            continue
        missing = [n for n in names if n not in got]
        extra = sorted(set(got) - set(names))
        dup = sorted({n for n in got if got.count(n) > 1})
        for label, lst in (("missing", missing), ("not a cell", extra), ("twice", dup)):
            if lst:
                problems.append(f"{what} {p}: {label}: {' '.join(lst)}")
    if len(raw) == 2 and raw["committed"] != raw["regenerated"]:
        a = raw["committed"].decode("utf-8", "replace").splitlines()
        b = raw["regenerated"].decode("utf-8", "replace").splitlines()
        k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        problems.append(f"{committed} differs from {regen} from line {k + 1} "
                        f"({a[k] if k < len(a) else '<end>'!r} vs {b[k] if k < len(b) else '<end>'!r})")
    return problems
