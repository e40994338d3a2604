"""The full-rail check of the extracted-function step, a Liberty function evaluator, and the netlist readers the step
shares with the tests (the must-fail netlist edits are tests/damage/rail_damage.py's).

check(v, vdd, want, fraction): a signal (an output or a node the cell declares in `rail_nodes`) that should be at the
rail `want` (True = VDD, False = GND) passes when it settles within fraction x VDD of that rail. Shared by
flow/signoff.py and the tests (tests/cases/fullrail_*.toml, tests/cases/rail_damage.toml).
"""
import re


def deviation(v, vdd, want):
    """Distance of v from the expected rail as a fraction of VDD."""
    target = vdd if want else 0.0
    return abs(v - target) / vdd


def check(v, vdd, want, fraction):
    d = deviation(v, vdd, want)
    return d <= fraction, d


def evaluate(samples, probes, inputs, vdd, fraction):
    """The gate on one corner's samples. samples: [(kind "dc" | "settle", state (bits in the order of inputs), the
    state before it (settle after a transition) or None, [value per probe])]; probes: [(signal, role "output" |
    "node", function of the inputs)]. Every signal is held to the same limit. Returns (results, failures)."""
    bits = lambda st: "".join(map(str, st))  # noqa: E731
    results, fails = [], []
    for kind, st, prev, vals in samples:
        env = dict(zip(inputs, st))
        if len(vals) != len(probes):
            raise ValueError(f"{len(vals)} values for {len(probes)} signals in state {bits(st)}")
        for (sig, role, fn), v in zip(probes, vals):
            want = bool(fn(env))
            ok, dev = check(v, vdd, want, fraction)
            results.append({"kind": kind, "state": bits(st), "from": bits(prev) if prev is not None else None,
                            "signal": sig, "role": role, "expect": int(want), "v": v, "deviation": dev, "pass": ok})
            if not ok:
                when = bits(st) if prev is None else f"{bits(prev)}->{bits(st)}"
                fails.append(f"{'/'.join(inputs)}={when} {sig} {kind}: {v:.4f} V, expected "
                             f"{'VDD' if want else 'GND'} within {fraction} x {vdd} V")
    return results, fails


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


# ----------------------------------------------------------------------------------------------------------------
# input sequence: every state, every ordered transition between two states
def transition_sequence(n_states):
    """States 0..n-1 in an order that makes every ordered pair (a, b), a != b, one step exactly once: an Euler
    circuit of the complete directed graph (Hierholzer; each vertex takes its out-edges in increasing order, so the
    order is fixed). Starts and ends at state 0; n(n-1) steps, n(n-1)+1 entries."""
    if n_states < 2:
        return [0] * n_states
    out = {v: [u for u in range(n_states) if u != v] for v in range(n_states)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


# ----------------------------------------------------------------------------------------------------------------
# netlists: the X-card devices of one .subckt (schematic or Magic extraction)
POWER = ("VPWR", "VGND", "VPB", "VNB")


def _subckt_lines(text, top):
    """(start, end, lines) of .subckt top .. .ends with continuation lines joined; start/end index text lines."""
    raw = text.splitlines()
    start = next((i for i, l in enumerate(raw) if re.match(rf"\.subckt\s+{re.escape(top)}(\s|$)", l, re.I)), None)
    if start is None:
        raise ValueError(f"no .subckt {top}")
    end = next((i for i in range(start + 1, len(raw)) if re.match(r"\.ends\b", raw[i], re.I)), None)
    if end is None:
        raise ValueError(f".subckt {top} has no .ends")
    joined = []  # (first raw index, last raw index, text)
    for i in range(start, end):
        if raw[i].startswith("+") and joined:
            a, _, t = joined[-1]
            joined[-1] = (a, i, t + " " + raw[i][1:])
        else:
            joined.append((i, i, raw[i]))
    return start, end, joined


def ports(text, top):
    _, _, lines = _subckt_lines(text, top)
    return lines[0][2].split()[2:]


def devices(text, top):
    """[{name, d, g, s, b, model, w, first, last}] of the X cards of .subckt top whose model is a kit FET."""
    _, _, lines = _subckt_lines(text, top)
    out = []
    for a, b, line in lines[1:]:
        t = line.split()
        if not t or t[0][:1].upper() != "X":
            continue
        model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        k = t.index(model)
        if k != 5:
            raise ValueError(f"device {t[0]}: expected 4 terminals before {model}: {line.strip()}")
        w = re.search(r"\bw=([-+0-9.eE]+)", line)
        out.append({"name": t[0], "d": t[1], "g": t[2], "s": t[3], "b": t[4], "model": model,
                    "w": float(w.group(1)) if w else None, "first": a, "last": b})
    return out


def nets(text, top):
    """Every net named inside .subckt top: ports, device terminals, and the nets of C/R cards."""
    _, _, lines = _subckt_lines(text, top)
    found = set(lines[0][2].split()[2:])
    for _, _, line in lines[1:]:
        t = line.split()
        if not t:
            continue
        if t[0][:1].upper() == "X":
            model = next((i for i, x in enumerate(t) if x.startswith("sky130_fd_pr__")), len(t))
            found |= set(t[1:model])
        elif t[0][:1].upper() in ("C", "R"):
            found |= set(t[1:3])
    return found


def feedback_devices(sch_devices, sch_ports):
    """Devices whose gate is an internal net (not a port): a static cell's gates are all inputs; a device gated by
    a node of the cell itself is a feedback device (cplxor2_1: M5 and M6, gated by nx)."""
    return [d for d in sch_devices if d["g"] not in sch_ports]


def find_net(text, top, node, sch_devices, sch_ports):
    """The net of the netlist (text, .subckt top) that is the schematic's internal net `node`.
    By name when the netlist names it (Magic keeps a label's name); else by the devices at its terminals: for every
    schematic device on `node`, the netlist's devices of the same model whose port terminals equal its port
    terminals give the candidate nets at the same terminal; the node is the one net every such device agrees on.
    Returns (net or None, how)."""
    have = {n.lower(): n for n in nets(text, top)}
    if node.lower() in have:
        return have[node.lower()], "by name"
    ext = devices(text, top)
    ext_ports = set(ports(text, top))
    cands = None
    for d in sch_devices:
        roles = [r for r in ("g", "d", "s") if d[r] == node]
        if not roles:
            continue
        here = set()
        for e in ext:
            if e["model"] != d["model"]:
                continue
            if d["g"] in sch_ports and e["g"] != d["g"]:
                continue
            if d["g"] not in sch_ports and e["g"] in ext_ports:
                continue
            sd_d, sd_e = (d["d"], d["s"]), (e["d"], e["s"])
            for flip in (sd_e, sd_e[::-1]):
                ok = all((x == y) if x in sch_ports else (y not in ext_ports) for x, y in zip(sd_d, flip))
                if not ok:
                    continue
                for r in roles:
                    if r == "g":
                        here.add(e["g"])
                    else:
                        here.add(flip[("d", "s").index(r)])
        cands = here if cands is None else cands & here
    if not cands or len(cands) != 1:
        return None, (f"no net of the netlist is '{node}' at every terminal the schematic gives it "
                      f"(candidates {sorted(cands or [])})")
    return next(iter(cands)), "by its device terminals"


# ----------------------------------------------------------------------------------------------------------------
# sequential cells: the [ff] table of cell.toml (Liberty's ff group) and the state it gives
def names_in(expr):
    """The identifiers a Liberty function string names."""
    return [m.group("id") for m in _TOK.finditer(expr) if m.group("id")]


def ff_intent(ff, inputs, where):
    """The [ff] table (state = ["IQ", "IQN"], clocked_on, next_state, clear; Liberty's ff group): each entry parsed
    and each role's pin found: {"state", "clocked_on", "next_state", "clear" (functions of the inputs; clear None
    when absent), "clock", "data", "reset" (the pin each names), "clock_on", "data_on", "reset_on" (the pin level
    that makes clocked_on, next_state, clear true)}. ValueError naming where and the key for anything else (a
    preset, a role naming no pin or two pins, a constant role)."""
    if not isinstance(ff, dict):
        raise ValueError(f"{where}: [ff]: a table with state, clocked_on, next_state (and clear) is missing")
    for key in ("state", "clocked_on", "next_state"):
        if key not in ff:
            raise ValueError(f"{where}: [ff]: missing key '{key}'")
    unknown = set(ff) - {"state", "clocked_on", "next_state", "clear"}
    if unknown:
        raise ValueError(f"{where}: [ff]: unsupported key(s) {sorted(unknown)} (state, clocked_on, next_state, clear)")
    st = ff["state"]
    if not (isinstance(st, list) and len(st) == 2 and all(isinstance(s, str) and s for s in st)
            and st[0] != st[1] and not set(st) & set(inputs)):
        raise ValueError(f"{where}: [ff] state: two names, not pins (\"IQ\", \"IQN\"), got {st!r}")
    out = {"state": list(st)}
    for key, role in (("clocked_on", "clock"), ("next_state", "data"), ("clear", "reset")):
        expr = ff.get(key)
        if expr is None:
            out[key], out[role], out[role + "_on"] = None, None, None
            continue
        if not isinstance(expr, str):
            raise ValueError(f"{where}: [ff] {key}: a Liberty function string, got {expr!r}")
        try:
            fn = compile_function(expr, inputs)
        except (ValueError, IndexError) as e:
            raise ValueError(f"{where}: [ff] {key}: {e}") from None
        pins = sorted(set(names_in(expr)))
        if len(pins) != 1:
            raise ValueError(f"{where}: [ff] {key} = \"{expr}\": one input pin, got {pins}")
        on = [lvl for lvl in (0, 1) if fn({pins[0]: lvl})]
        if len(on) != 1:
            raise ValueError(f"{where}: [ff] {key} = \"{expr}\" is constant")
        out[key], out[role], out[role + "_on"] = fn, pins[0], on[0]
    if len({out["clock"], out["data"], out["reset"]} - {None}) != len([r for r in ("clock", "data", "reset")
                                                                         if out[r]]):
        raise ValueError(f"{where}: [ff]: clocked_on, next_state and clear name the same pin")
    return out


def evaluate_seq(checks, signals, fns, state, inputs, vdd, fraction):
    """The gate on one corner's samples of a sequential cell. checks: [(kind "dc" | "settle" | "hold", label,
    {pin: level}, IQ, [value per signal])]; fns: signal -> function of the inputs and the state names (state[0] = IQ,
    state[1] = its complement). Every signal is held to the same limit. Returns (results, failures)."""
    bits = lambda inp: "".join(str(inp[p]) for p in inputs)  # noqa: E731
    results, fails = [], []
    for kind, label, inp, iq, vals in checks:
        if len(vals) != len(signals):
            raise ValueError(f"{len(vals)} values for {len(signals)} signals in window '{label}'")
        env = dict(inp, **{state[0]: bool(iq), state[1]: not iq})
        for sig, v in zip(signals, vals):
            want = bool(fns[sig](env))
            ok, dev = check(v, vdd, want, fraction)
            results.append({"kind": kind, "label": label, "inputs": bits(inp), "iq": int(bool(iq)), "signal": sig,
                            "expect": int(want), "v": v, "deviation": dev, "pass": ok})
            if not ok:
                fails.append(f"{'/'.join(inputs)}={bits(inp)} ({label}, {kind}) {sig} {v:.4f} V, expected "
                             f"{'VDD' if want else 'GND'} within {fraction} x {vdd} V")
    return results, fails


def worst_by_signal(results, signals):
    """The largest deviation of each signal over the results of evaluate / evaluate_seq (worst.WorstError for a
    signal with no result: nothing measured is never a zero)."""
    from worst import greatest
    return {s: greatest((r["deviation"] for r in results if r["signal"] == s), what=f"deviation of {s}")
            for s in signals}


def ff_next(f, before, after, iq):
    """The state after the inputs go from `before` to `after` ({pin: 0/1}): 0 while clear is true; next_state on the
    rising edge of clocked_on; else held."""
    if f["clear"] is not None and f["clear"](after):
        return False
    if f["clocked_on"](after) and not f["clocked_on"](before):
        return bool(f["next_state"](before))
    return iq


# The check's sequence, in the roles of the [ff] table (clock: clocked_on true/false; data: next_state true/false;
# reset: clear true/false), one role changing per step; "hold" marks a window long enough for a node that only a
# capacitance keeps (no feedback) to lose its value. From clear true, clock off, data off.
FF_STEPS = [
    ("data", 1, ""), ("clock", 1, "clock edge during reset"), ("clock", 0, ""),
    ("reset", 0, "reset release, clock idle"), ("clock", 1, "capture 1 after release"),
    ("data", 0, "data moves, clock high"), ("hold", None, "retain 1, clock high"),
    ("clock", 0, ""), ("hold", None, "retain 1, clock idle, data 0"),
    ("clock", 1, "capture 0"), ("clock", 0, ""), ("clock", 1, "capture 0 again"),
    ("data", 1, "data moves, clock high"), ("hold", None, "retain 0, clock high"),
    ("clock", 0, ""), ("hold", None, "retain 0, clock idle, data 1"),
    ("clock", 1, "capture 1"), ("clock", 0, ""), ("clock", 1, "capture 1 again"),
    ("reset", 1, "reset while clocked (clock high)"), ("reset", 0, "reset release, clock high"),
    ("clock", 0, ""), ("clock", 1, "capture 1 after release"), ("clock", 0, ""),
    ("reset", 1, "reset while idle (clock low)"), ("data", 0, ""), ("reset", 0, "reset release, clock idle"),
    ("clock", 1, "capture 0 after release"), ("data", 1, ""), ("clock", 0, ""), ("clock", 1, "capture 1"),
    ("clock", 0, ""),
]


def ff_sequence(f, inputs, steps=FF_STEPS):
    """The input states of the sequence ({pin: level}, one per window), whether each window is a hold window, its
    label, and the state IQ the [ff] table gives at its end (ff_next from the first, clear-true state, whose IQ is
    0). Pins the table does not name stay at 0."""
    if f["reset"] is None:
        raise ValueError("the sequence needs a clear (the [ff] table has none)")
    lvl = {"clock": lambda on: f["clock_on"] if on else 1 - f["clock_on"],
           "data": lambda on: f["data_on"] if on else 1 - f["data_on"],
           "reset": lambda on: f["reset_on"] if on else 1 - f["reset_on"]}
    cur = {p: 0 for p in inputs}
    cur.update({f["clock"]: lvl["clock"](0), f["data"]: lvl["data"](0), f["reset"]: lvl["reset"](1)})
    iq = False
    out = [{"inputs": dict(cur), "hold": False, "label": "reset, clock idle", "iq": iq}]
    plain = {"clock": ("clock falls", "clock rises"), "data": ("data 0", "data 1"), "reset": ("reset release", "reset")}
    for role, on, label in steps:
        label = label or plain[role][on]
        before = dict(cur)
        if role != "hold":
            cur[f[role]] = lvl[role](on)
        iq = ff_next(f, before, cur, iq)
        out.append({"inputs": dict(cur), "hold": role == "hold", "label": label, "iq": iq})
    return out
