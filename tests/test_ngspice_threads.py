"""One thread per ngspice run: every deck the tests and the flow write sets `set num_threads=1` as the first line of
its .control, and every ngspice started in pipe mode gets it as its first command.

- the scan: every Python module of tests/, tests/bench/ and flow/ (its string constants, f-string parts included) and
  every SPICE file of tests/cases/: a .control line whose next deck line is known (the same string, or the next
  element of a list) must be followed by `set num_threads=1`; a module holds at least one `set num_threads=1` per
  .control and per `ngspice -p` it starts; a module that starts `ngspice -b` writes a .control; no other thread count;
- the decks themselves, written by the code that writes them (ngspice replaced by a stand-in that records them):
  the independent bench's batch deck (tests/bench/bench.py), its pipe sessions (tests/bench/passin.py, seq.py's is
  a subclass), and the model-trim deck (tests/test_models_trim.py);
- gc-char's session takes its thread count from the spec (characterisation.ngspice_threads).
Planted sources and decks without the line, with another count, or garbled must fail."""
import ast
import os
import pathlib
import re
import stat

import pytest

from conftest import ROOT, load_spec

THREADS = "set num_threads=1"
SELF = pathlib.Path(__file__).name


def _strings(tree):
    """(text, the next element's text) of every string constant, f-string parts included; the next element is None
    where there is none (not in a list, or its last element) and "?" where it is computed."""
    nxt = {}
    for node in ast.walk(tree):
        if isinstance(node, (ast.List, ast.Tuple)):
            for x, y in zip(node.elts, node.elts[1:] + [None]):
                nxt[id(x)] = y
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            y = nxt.get(id(node))
            out.append((node.value, None if y is None else y.value if isinstance(y, ast.Constant) else "?"))
    return out


def _launches(tree, mode):
    """How many lists start with "ngspice", mode (an ngspice command line)."""
    n = 0
    for node in ast.walk(tree):
        if isinstance(node, ast.List) and len(node.elts) >= 2 and all(isinstance(e, ast.Constant) for e in node.elts[:2]):
            if [node.elts[0].value, node.elts[1].value] == ["ngspice", mode]:
                n += 1
    return n


def source_problems(text, name):
    """Every problem of one Python module's decks and ngspice launches: ([problems], decks and pipe sessions found)."""
    try:
        tree = ast.parse(text, filename=name)
    except SyntaxError as e:
        return [f"{name}: not Python ({e.msg}, line {e.lineno})"], 0
    probs, decks, sets = [], 0, 0
    for s, nxt in _strings(tree):
        lines = s.split("\n")
        for k, ln in enumerate(lines):
            if re.match(r"set\s+num_threads\s*=", ln.strip()):
                if ln.strip() == THREADS:
                    sets += 1
                else:
                    probs.append(f"{name}: '{ln.strip()}': one thread per ngspice run ({THREADS})")
            if ln.strip().lower() != ".control":
                continue
            decks += 1
            # the next deck line: in the same string, else the next list element (None: not known here)
            rest = lines[k + 1:]
            after = rest[0].strip() if rest and (len(rest) > 1 or rest[0]) else nxt
            if after == "?":
                probs.append(f"{name}: a .control followed by a computed line, not '{THREADS}'")
            elif after is not None and after != THREADS:
                probs.append(f"{name}: a .control whose next line is '{after}', not '{THREADS}'")
    pipes, batches = _launches(tree, "-p"), _launches(tree, "-b")
    if sets < decks + pipes:
        probs.append(f"{name}: {decks} .control decks and {pipes} ngspice pipe sessions but {sets} '{THREADS}'")
    if batches and not decks:
        probs.append(f"{name}: runs `ngspice -b` and writes no .control (no '{THREADS}')")
    return probs, decks + pipes


def spice_problems(text, name):
    """A SPICE file's .control sections: each starts with the thread count (comment and blank lines skipped)."""
    probs, decks = [], 0
    lines = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.strip().startswith("*")]
    for k, ln in enumerate(lines):
        if ln.lower() == ".control":
            decks += 1
            if k + 1 >= len(lines) or lines[k + 1] != THREADS:
                probs.append(f"{name}: a .control not followed by '{THREADS}'")
        elif re.match(r"set\s+num_threads\s*=", ln) and ln != THREADS:
            probs.append(f"{name}: '{ln}': one thread per ngspice run")
    return probs, decks


def _modules():
    files = sorted((ROOT / "tests").glob("*.py")) + sorted((ROOT / "tests" / "bench").glob("*.py")) + \
        sorted((ROOT / "flow").glob("*.py"))
    return [f for f in files if f.name != SELF]


def test_every_deck_sets_one_thread():
    probs, found = [], {}
    for f in _modules():
        p, n = source_problems(f.read_text(), str(f.relative_to(ROOT)))
        probs += p
        if n:
            found[str(f.relative_to(ROOT))] = n
    for f in sorted((ROOT / "tests" / "cases").rglob("*")):
        if f.suffix in (".spice", ".sp", ".cir") and f.is_file():
            p, n = spice_problems(f.read_text(), str(f.relative_to(ROOT)))
            probs += p
    assert not probs, "\n".join(probs)
    # the scan saw the deck writers it must see (a scan that finds nothing has not run)
    for must in ("tests/test_models_trim.py", "tests/test_sizing.py", "tests/bench/bench.py", "tests/bench/passin.py",
                 "flow/twins.py", "flow/signoff.py", "flow/chains.py", "flow/blockspice.py"):
        assert must in found, f"{must}: no deck or ngspice session found by the scan ({sorted(found)})"


GOOD = '''
lines = ["* deck", ".control", "set num_threads=1", "op", ".endc"]
subprocess.run(["ngspice", "-b", "d.sp"])
'''


@pytest.mark.parametrize("name,text,want", [
    ("list deck without the line", 'x = [".control", "tran 1n 10n", ".endc"]\n', "next line is 'tran 1n 10n'"),
    ("string deck without the line", 'x = f"""* d\n.control\nop\n.endc\n"""\n', "next line is 'op'"),
    ("concatenated deck and no line at all", 'x = lines + [".control"] + ctl\nsubprocess.run(["ngspice", "-b", d])\n',
     "1 .control decks and 0 ngspice pipe sessions but 0"),
    ("computed thread line", 'x = [".control", f"set num_threads={n}", "op"]\n', "computed line"),
    ("two threads", 'x = [".control", "set num_threads=2"]\n', "set num_threads=2"),
    ("pipe session without the line", 'p = Popen(["ngspice", "-p", str(deck)])\np.cmd(["op"])\n',
     "0 .control decks and 1 ngspice pipe sessions but 0"),
    ("batch run of a deck without .control", 'subprocess.run(["ngspice", "-b", "d.sp"])\n', "writes no .control"),
    ("garbled source", "def (:\n", "not Python"),
])
def test_planted_sources_fail(name, text, want):
    probs, _ = source_problems(text, "planted.py")
    assert any(want in p for p in probs), f"{name}: {probs}"


def test_planted_good_source_passes():
    assert source_problems(GOOD, "good.py") == ([], 1)
    assert source_problems(GOOD.replace('"op", ', ""), "good.py") == ([], 1)


@pytest.mark.parametrize("text,ok", [
    ("* x\n.control\nset num_threads=1\nop\n.endc\n.end\n", True),
    ("* x\n.control\n* a comment\nset num_threads=1\nop\n.endc\n", True),
    ("* x\n.control\nop\n.endc\n", False),
    ("* x\n.control\nset num_threads=4\nop\n.endc\n", False),
    ("* x\n.control\n", False),
])
def test_planted_spice_decks(text, ok):
    probs, n = spice_problems(text, "case.spice")
    assert n == 1 and (not probs) == ok, probs


# ---- the decks as written, ngspice replaced by a stand-in ----

def _stand_in(tmp_path, monkeypatch):
    """An `ngspice` that records its arguments and stdin: batch mode prints nothing; pipe mode says it loaded a
    circuit and echoes each `echo` mark."""
    b = tmp_path / "bin"
    b.mkdir()
    log = tmp_path / "stdin.log"
    f = b / "ngspice"
    f.write_text(f"""#!/bin/sh
[ "$1" = -b ] && exit 0
echo "Circuit: stand-in"
while IFS= read -r line; do
  echo "$line" >> {log}
  case "$line" in echo\\ *) echo "${{line#echo }}";; quit) exit 0;; esac
done
""")
    f.chmod(f.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{b}{os.pathsep}{os.environ['PATH']}")
    return log


def _control_first(deck):
    lines = deck.splitlines()
    k = lines.index(".control")
    return lines[k + 1]


def test_bench_batch_deck(tmp_path, monkeypatch):
    import bench as B
    _stand_in(tmp_path, monkeypatch)
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A Y VGND VNB VPB VPWR\n.ends\n")
    d = B.Deck("x", "x", "tt", 25.0, 3.3, ["A"], ["Y"], 1e-12, net=net, subckt="x")
    d.ctl.append("op")
    d.run(tmp_path / "run", "t")
    text = (tmp_path / "run" / "t.sp").read_text()
    assert _control_first(text) == THREADS, text


def test_bench_pipe_session(tmp_path, monkeypatch):
    import passin
    log = _stand_in(tmp_path, monkeypatch)
    deck = tmp_path / "d.sp"
    deck.write_text("* stand-in\n.end\n")
    p = passin.Pipe(deck, tmp_path / "pipe.out")
    p.close()
    sent = log.read_text().splitlines()
    assert sent and sent[0] == THREADS, sent


def test_model_trim_deck():
    import test_models_trim as T
    for corner in sorted(load_spec()["corners"]):
        assert _control_first(T.deck(".include x", corner)) == THREADS


def test_gc_char_session_one_thread():
    assert load_spec()["characterisation"]["ngspice_threads"] == 1
