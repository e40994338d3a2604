"""The full-rail check of the extracted-function step, and a Liberty function evaluator.

check(v, vdd, want, fraction): an output that should be at the rail `want` (True = VDD, False = GND) passes when it
settles within fraction x VDD of that rail. Shared by flow/signoff.py and the tests (tests/cases/fullrail_*.toml).
"""
import re


def deviation(v, vdd, want):
    """Distance of v from the expected rail as a fraction of VDD."""
    target = vdd if want else 0.0
    return abs(v - target) / vdd


def check(v, vdd, want, fraction):
    d = deviation(v, vdd, want)
    return d <= fraction, d


_TOK = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def compile_function(expr, inputs):
    """Evaluator for a Liberty function string ("!A", "!(A&B)", "A'", "A B", "A|B", "A^B"). Unknown pin -> ValueError."""
    toks, pos = [], 0
    s = expr.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            raise ValueError(f"bad character in function '{expr}' at {pos}")
        pos = m.end()
        if m.group("id"):
            if m.group("id") not in inputs:
                raise ValueError(f"function '{expr}' names '{m.group('id')}', not an input {inputs}")
            toks.append(("id", m.group("id")))
        elif m.group("const"):
            toks.append(("const", m.group("const") == "1"))
        elif m.group("op"):
            toks.append(("op", m.group("op")))
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def eat():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        node = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            eat()
            a, b = node, p_xor()
            node = lambda e, a=a, b=b: a(e) or b(e)
        return node

    def p_xor():
        node = p_and()
        while peek() == ("op", "^"):
            eat()
            a, b = node, p_and()
            node = lambda e, a=a, b=b: a(e) != b(e)
        return node

    def p_and():
        node = p_unary()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                eat()
            elif t[0] in ("id", "const") or t in (("op", "!"), ("op", "(")):
                pass  # juxtaposition (space) is AND
            else:
                return node
            a, b = node, p_unary()
            node = lambda e, a=a, b=b: a(e) and b(e)

    def p_unary():
        t = eat() if i < len(toks) else (None, None)
        if t == ("op", "!"):
            a = p_unary()
            node = lambda e, a=a: not a(e)
        elif t == ("op", "("):
            node = p_or()
            if eat() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in '{expr}'")
        elif t[0] == "id":
            node = lambda e, n=t[1]: bool(e[n])
        elif t[0] == "const":
            node = lambda e, v=t[1]: v
        else:
            raise ValueError(f"unexpected token {t} in '{expr}'")
        while peek() == ("op", "'"):
            eat()
            a = node
            node = lambda e, a=a: not a(e)
        return node

    f = p_or()
    if i != len(toks):
        raise ValueError(f"trailing tokens in '{expr}'")
    return f
