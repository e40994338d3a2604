"""A small Liberty reader and writer for the bench and the checks (independent of gc-char's Rust code).

Group:   name (args) { ... }
Simple:  name : value ;
Complex: name (args) ;
"""
import re

_TOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args          # list of str (quotes removed)
        self.items = []           # ordered: ("attr", name, value) | ("complex", name, [args]) | ("group", Group)

    # --- access
    def attr(self, name, default=None):
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                return it[2]
        return default

    def set_attr(self, name, value):
        for k, it in enumerate(self.items):
            if it[0] == "attr" and it[1] == name:
                self.items[k] = ("attr", name, value)
                return
        raise KeyError(name)

    def complex(self, name):
        for it in self.items:
            if it[0] == "complex" and it[1] == name:
                return it[2]
        return None

    def set_complex(self, name, args):
        for k, it in enumerate(self.items):
            if it[0] == "complex" and it[1] == name:
                self.items[k] = ("complex", name, args)
                return
        raise KeyError(name)

    def groups(self, kind=None):
        return [it[1] for it in self.items if it[0] == "group" and (kind is None or it[1].kind == kind)]

    def group(self, kind, name=None):
        for g in self.groups(kind):
            if name is None or (g.args and g.args[0] == name):
                return g
        return None

    def name(self):
        return self.args[0] if self.args else ""

    # --- tables
    def table(self):
        """values (...) of a table group as a list of rows of floats."""
        rows = self.complex("values")
        return [[float(x) for x in r.replace("\\", " ").split(",") if x.strip()] for r in rows]

    def set_table(self, rows):
        self.set_complex("values", [", ".join(fmt(x) for x in r) for r in rows])


def fmt(x):
    return f"{x:.10g}"


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\r\n", " ").replace("\\\n", " ")
    pos = 0
    out = []
    while True:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"liberty: cannot read at {text[pos:pos + 40]!r}")
            return out
        pos = m.end()
        if m.group(1) is not None:
            out.append(("s", m.group(1)[1:-1]))
        elif m.group(2) is not None:
            out.append(("p", m.group(2)))
        else:
            out.append(("w", m.group(3)))


def parse(text):
    toks = _tokens(text)
    i = 0

    def val(t):
        return t[1]

    def body(g):
        nonlocal i
        while i < len(toks):
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            name = val(t)
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                v = val(toks[i])
                i += 1
                if i < len(toks) and toks[i] == ("p", ";"):
                    i += 1
                g.items.append(("attr", name, v))
            elif toks[i] == ("p", "("):
                i += 1
                args = []
                while toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(val(toks[i]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(name, args)
                    body(sub)
                    g.items.append(("group", sub))
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.items.append(("complex", name, args))
            else:
                raise ValueError(f"liberty: unexpected token after {name}: {toks[i]}")
        # the tokens ran out: only the file's top level may end here; a group left open is a cut file
        if g.kind != "root":
            raise ValueError(f"liberty: the file ends inside group {g.kind} ({', '.join(g.args)})")

    root = Group("root", [])
    try:
        body(root)
    except IndexError:
        raise ValueError("liberty: the file ends inside an entry") from None
    libs = root.groups("library")
    if len(libs) != 1:
        raise ValueError("liberty: expected one library group")
    return libs[0]


def read(path):
    with open(path) as f:
        return parse(f.read())


def _q(v):
    try:
        float(v)
        return v
    except ValueError:
        return v if v in ("true", "false") else f'"{v}"'


def write(g, ind=""):
    out = [f'{ind}{g.kind} ({", ".join(_q(a) for a in g.args)}) {{']
    for it in g.items:
        if it[0] == "attr":
            out.append(f"{ind}    {it[1]} : {_q(it[2])};")
        elif it[0] == "complex":
            out.append(f'{ind}    {it[1]} ({", ".join(_q(a) for a in it[2])});')
        else:
            out.append(write(it[1], ind + "    "))
    out.append(f"{ind}}}")
    return "\n".join(out)


def cell(lib, name):
    c = lib.group("cell", name)
    if c is None:
        raise KeyError(f"no cell {name} in library {lib.name()}")
    return c


def floats(args):
    """index_1 ("0.1, 0.2") -> [0.1, 0.2]"""
    return [float(x) for a in args for x in a.split(",") if x.strip()]


ANY = object()  # timing()/internal_power(): any `when` (the first group of that related_pin)


def _arc_group(pin_group, kind, related, when):
    for t in pin_group.groups(kind):
        if t.attr("related_pin") == related and (when is ANY or t.attr("when") == when):
            return t
    return None


def timing(pin_group, related, when=ANY):
    """The timing group of `related`; with `when` (None = a group without `when`) the one of that state."""
    return _arc_group(pin_group, "timing", related, when)


def internal_power(pin_group, related, when=ANY):
    return _arc_group(pin_group, "internal_power", related, when)


def templates(lib):
    """template name -> (index_1, index_2)"""
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.groups(kind):
            # a 1-D template (a clock pin's power by its transition) has no index_2
            out[t.name()] = (floats(t.complex("index_1")), floats(t.complex("index_2") or []))
    return out


def table_index(lib, tg):
    """(index_1, index_2) of a table group: its own or its template's."""
    i1, i2 = tg.complex("index_1"), tg.complex("index_2")
    if i1 and i2:
        return floats(i1), floats(i2)
    return templates(lib)[tg.name()]


# --- functions and `when` expressions (Liberty boolean syntax) evaluated in Python
def eval_bool(expr, values):
    """Evaluate a Liberty boolean expression (! ' & * | + ^, juxtaposition = AND) with pin -> bool."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!'&|*+^()]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def unary():
        t = take()
        if t == "!":
            v = not unary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"bad expression {expr!r}")
        elif t in ("0", "1"):
            v = t == "1"
        else:
            v = bool(values[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def andx():
        v = unary()
        while peek() is not None and (peek() in "&*" or peek() == "!" or peek() == "(" or peek()[0].isalnum() or peek()[0] == "_"):
            if peek() in "&*":
                take()
            v = unary() and v
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v ^ andx()
        return v

    def orx():
        v = xorx()
        while peek() is not None and peek() in "|+":
            take()
            v = xorx() or v
        return v

    v = orx()
    if pos[0] != len(toks):
        raise ValueError(f"bad expression {expr!r}")
    return v
