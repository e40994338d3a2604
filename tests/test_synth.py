"""Synthesis set-up: `blockflow.py synth` (the Liberty of the spec's synthesis corner, dont_use on every cell that
is neither a logic nor a sequential cell, the logic and sequential cells the netlist may hold, all by
cells/*/cell.toml kind) and flow/yosys/synth.tcl (abc -liberty and its checks). Inputs:
tests/cases/synth_three_classes.lib (three logic classes, just inside Yosys's limit) with its models, copies of it
one class short, and a block with a flip-flop (that Liberty has none: the flow stops). The sequential mapping is
tests/test_synth_seq.py."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, load_spec

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import blockflow  # noqa: E402
import session  # noqa: E402

SPEC = load_spec()
CASES = ROOT / "tests" / "cases"
CASE_LIB = CASES / "synth_three_classes.lib"
CASE_V = CASES / "synth_three_classes.v"
EQ4 = ROOT / "blocks" / "eq4" / "eq4.v"
KINDS = {n: c["kind"] for n, c in session.cell_intents().items()}
LOGIC = sorted(n for n, k in KINDS.items() if k == "logic")
SEQ = sorted(n for n, k in KINDS.items() if k == "sequential")
NOT_LOGIC = sorted(n for n, k in KINDS.items() if k not in ("logic", "sequential"))   # tap, fill: dont_use
MIN_CLASSES = 3           # Yosys's abc: "Library with only 2 cell classes cannot be used"


def synth_corner():
    """Read here, not from blockflow: the timing corner of the tt process at the lowest temperature."""
    return min((v["temperature_c"], k) for k, v in SPEC["corners"].items()
               if "timing" in v["use"] and v["process"] == "tt")[1]


def lib_dir(tmp_path, text):
    """A library folder holding `text` as the synthesis corner's Liberty."""
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    p = d / f"{SPEC['library']['name']}__{synth_corner()}.lib"
    p.write_text(text)
    return d, p


def cell_block(text, name):
    """(start, end) of a cell group in a Liberty text of tests/cases (braces balanced)."""
    i = text.index(f'cell ("{name}")')
    depth, k = 0, text.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return i, k + 1
        k += 1


def one_class_short(how):
    text = CASE_LIB.read_text()
    i, j = cell_block(text, "guardcell__nor2_1")
    if how == "cell removed":
        return text[:i] + text[j:]
    if how == "dont_use in the Liberty":
        return text[:i] + text[i:j].replace("area : ", "dont_use : true;\n        area : ", 1) + text[j:]
    if how == "twin of nand2 (same function)":
        return text[:i] + text[i:j].replace('"!(A|B)"', '"!(B&A)"') + text[j:]
    raise ValueError(how)


SHORT = ["cell removed", "dont_use in the Liberty", "twin of nand2 (same function)"]


def blockflow_synth(libdir, out):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "openroad" / "blockflow.py"), "synth",
                           "--lib-dir", str(libdir), "--out", str(out), "--map", str(out.parent / "synth_map.v")],
                          capture_output=True, text=True)


def read_cfg(path):
    """syn(key) values of a synth_cfg.tcl (strings and [list ...])."""
    out = {}
    for m in re.finditer(r"^set syn\((\w+)\) (.*)$", path.read_text(), re.M):
        v = m.group(2)
        lm = re.fullmatch(r"\[list ?(.*)\]", v)
        out[m.group(1)] = lm.group(1).split() if lm else v.strip("{}")
    return out


def write_cfg(path, liberty, logic=LOGIC, dont_use=NOT_LOGIC, techmap="", seq=SEQ):
    path.write_text(f"set syn(corner) {synth_corner()}\nset syn(liberty) {{{liberty}}}\n"
                    f"set syn(dont_use) [list {' '.join(dont_use)}]\nset syn(logic_cells) [list {' '.join(logic)}]\n"
                    f"set syn(seq_cells) [list {' '.join(seq)}]\nset syn(techmap) {{{techmap}}}\n")
    return path


def yosys_synth(tmp_path, cfg, rtl=EQ4, top="eq4", cell_v=CASE_V):
    """flow/yosys/synth.tcl as block.mk runs it, with its own short TMPDIR (Yosys's SCL cache; yosys-abc hangs with a
    long TMPDIR where TERM is unset, so not under pytest's tmp_path)."""
    import tempfile
    tmp = tempfile.mkdtemp(prefix="gcys.", dir="/tmp")
    out = tmp_path / f"{top}.syn.v"
    env = dict(os.environ, BLOCK_TOP=top, BLOCK_RTL=str(rtl), SYNTH_CFG=str(cfg), CELL_V=str(cell_v),
               OUT_V=str(out), OUT_STAT=str(tmp_path / "stat.txt"), TMPDIR=tmp)
    try:
        p = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "yosys" / "synth.tcl"), "-l",
                            str(tmp_path / "synth.log")], env=env, capture_output=True, text=True)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return p, out


def masters(netlist):
    text = netlist.read_text()
    return re.findall(r"^[ \t]*([A-Za-z_][\w$]*)[ \t]+\\?[^\s(]+[ \t]*\(", text, re.M)


# ----------------------------------------------------------------------------------------------- blockflow synth
def test_synth_corner_from_spec():
    assert blockflow.synth_corner(SPEC) == synth_corner()


def test_config_from_cells_by_kind(tmp_path):
    d, lib = lib_dir(tmp_path, CASE_LIB.read_text())
    p = blockflow_synth(d, tmp_path / "cfg.tcl")
    assert p.returncode == 0, p.stderr
    cfg = read_cfg(tmp_path / "cfg.tcl")
    assert cfg["corner"] == synth_corner()
    assert cfg["liberty"] == str(lib.resolve())
    assert cfg["dont_use"] == NOT_LOGIC and NOT_LOGIC, "tap and fill (every cell whose kind is neither logic nor sequential)"
    assert cfg["logic_cells"] == LOGIC
    assert cfg["seq_cells"] == SEQ


@pytest.mark.parametrize("how", SHORT)
def test_too_few_classes_stops_naming_the_liberty(tmp_path, how):
    """One class short of Yosys's limit: blockflow stops (exit 2) and names the file, before Yosys's own
    message ("Library with only 2 cell classes cannot be used"), which names none."""
    d, lib = lib_dir(tmp_path, one_class_short(how))
    out = tmp_path / "cfg.tcl"
    p = blockflow_synth(d, out)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert str(lib.resolve()) in p.stderr, p.stderr
    assert "2 logic cell class" in p.stderr and f"at least {MIN_CLASSES}" in p.stderr, p.stderr
    assert not out.exists()


def test_xor_techmap_from_the_liberty(tmp_path):
    """The XOR techmap names the library's multi-output XOR cell (found in the Liberty by its functions, as abc
    never maps it); a Liberty without one (the three-class case) gives no rule and an empty syn(techmap)."""
    lib = ROOT / "lib" / f"{SPEC['library']['name']}__{synth_corner()}.lib"
    text, cells = blockflow.xor_techmap(lib, set(NOT_LOGIC))
    two_out = {n for n, c in blockflow.read_liberty(lib).items() if len(c["outputs"]) > 1}
    assert set(cells) == {"$_XOR_", "$_XNOR_"} and {v.split(".")[0] for v in cells.values()} <= two_out, cells
    assert text.count("_TECHMAP_REPLACE_") == 2
    assert blockflow.xor_techmap(lib, set(NOT_LOGIC) | two_out)[1] == {}, "a dont_use XOR cell is not mapped to"
    d, _ = lib_dir(tmp_path, CASE_LIB.read_text())
    assert blockflow_synth(d, tmp_path / "cfg.tcl").returncode == 0
    assert read_cfg(tmp_path / "cfg.tcl")["techmap"] == ""
    assert "_TECHMAP_REPLACE_" not in (tmp_path / "synth_map.v").read_text()


def test_missing_liberty_stops(tmp_path):
    d = tmp_path / "empty"
    d.mkdir()
    p = blockflow_synth(d, tmp_path / "cfg.tcl")
    assert p.returncode == 2 and "not found" in p.stderr and str(d) in p.stderr, p.stderr


@pytest.mark.parametrize("expr, table", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("(A+B)'", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!((A1&A2)|B1)", {(a, b, c): int(not ((a and b) or c)) for a in (0, 1) for b in (0, 1) for c in (0, 1)}),
])
def test_function_reader(expr, table):
    pins = re.findall(r"[A-Z]\d?", expr)
    pins = sorted(set(pins), key=pins.index)
    for vals, want in table.items():
        assert blockflow.eval_function(expr, dict(zip(pins, vals)), "case") == want, (expr, vals)


# ----------------------------------------------------------------------------------------------- Yosys
def test_three_classes_map_and_equal_the_rtl(tmp_path):
    """Just inside the limit: eq4 maps to the three classes only, and the netlist equals the RTL."""
    d, _ = lib_dir(tmp_path, CASE_LIB.read_text())
    cfg = tmp_path / "cfg.tcl"
    assert blockflow_synth(d, cfg).returncode == 0
    p, net = yosys_synth(tmp_path, cfg)
    assert p.returncode == 0, p.stdout + p.stderr
    used = set(masters(net)) - {"module"}
    assert used <= {"guardcell__inv_1", "guardcell__nand2_1", "guardcell__nor2_1"}, used
    assert "guardcell__nor2_1" in used, "abc used the third class"
    log = (tmp_path / "synth.log").read_text()
    assert f"synth.tcl: abc -liberty {read_cfg(cfg)['liberty']}" in log
    for c in NOT_LOGIC:
        assert f"-dont_use {c}" in log, c
    e = subprocess.run([sys.executable, str(ROOT / "flow" / "yosys" / "equiv_sim.py"), "--top", "eq4",
                        "--rtl", str(EQ4), "--netlist", str(net), "--models", str(CASE_V),
                        "--run", str(tmp_path / "equiv"), "--report", str(tmp_path / "equiv.json")],
                       capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert e.returncode == 0, e.stdout + e.stderr


def test_yosys_refuses_two_classes_too(tmp_path):
    """The limit blockflow checks is Yosys's: bypassing the check, abc -liberty stops on two classes."""
    _, lib = lib_dir(tmp_path, one_class_short("cell removed"))
    p, net = yosys_synth(tmp_path, write_cfg(tmp_path / "cfg.tcl", lib))
    assert p.returncode != 0 and not net.exists()
    said = p.stdout + p.stderr + (tmp_path / "synth.log").read_text()
    assert "Library with only 2 cell classes cannot be used" in said, said[-2000:]


def test_cell_outside_the_logic_cells_stops(tmp_path):
    """The netlist check: a cell that is not in syn(logic_cells) stops the flow."""
    _, lib = lib_dir(tmp_path, CASE_LIB.read_text())
    p, net = yosys_synth(tmp_path, write_cfg(tmp_path / "cfg.tcl", lib,
                                             logic=[c for c in LOGIC if c != "guardcell__nor2_1"]))
    assert p.returncode != 0 and not net.exists()
    assert "Assertion failed: selection is not empty" in p.stdout + p.stderr


def test_flip_flop_stops(tmp_path):
    """A Liberty without a flip-flop cell (the three-class case): a block with a flip-flop stops before dfflibmap,
    the flip-flop's kind and the Liberty named."""
    _, lib = lib_dir(tmp_path, CASE_LIB.read_text())
    p, net = yosys_synth(tmp_path, write_cfg(tmp_path / "cfg.tcl", lib), rtl=CASES / "synth_dff.v", top="synth_dff")
    assert p.returncode != 0 and not net.exists()
    said = p.stdout + p.stderr
    assert f"synth.tcl: synth_dff holds flip-flops (rising-edge flip-flop ($_DFF_P_)) but the Liberty {lib}" in said \
        and "has no flip-flop cell dfflibmap can use" in said, said[-2000:]
