"""Sequential synthesis and its proofs: flow/yosys/synth.tcl maps flip-flops with dfflibmap onto the Liberty's
flip-flop cells before abc; flow/yosys/equiv_formal.py proves a sequential netlist equal to its RTL (clk2fflogic,
ABC pdr, from the reset state: see its claim) and flow/yosys/equiv_sim.py simulates one fixed-seed sequence.

Inputs: tests/cases/synth_seq.v (a wake timer's core: a 4-bit counter with enable and a 2-bit state machine, one
active-low asynchronous reset), tests/cases/synth_seq_kinds.v (one flip-flop of each kind). Until the characterised
flip-flop is in lib/, the synthesis corner's Liberty is the fixture tests/fixtures/guardcell__tt_025C_3v30_ff.lib (lib/'s
tt Liberty plus a made-up flip-flop group) and the models are lib/guardcell.v with the fixture's flip-flop model
(tests/fixtures/guardcell_seq_model.v); once lib/ holds a sequential cell (cells/*/cell.toml kind), lib/ is used.
The sequential cells the netlist may hold are those of cells/ by kind, else the fixture intent's."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import pytest

from conftest import ROOT, load_spec

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import blockflow  # noqa: E402
import session  # noqa: E402

SPEC = load_spec()
CASES = ROOT / "tests" / "cases"
FIX = ROOT / "tests" / "fixtures"
RTL = CASES / "synth_seq.v"
KINDS_RTL = CASES / "synth_seq_kinds.v"
FORMAL = ROOT / "flow" / "yosys" / "equiv_formal.py"
SIM = ROOT / "flow" / "yosys" / "equiv_sim.py"
INTENTS = session.cell_intents()
LOGIC = sorted(n for n, c in INTENTS.items() if c["kind"] == "logic")
SEQ_LIB = sorted(n for n, c in INTENTS.items() if c["kind"] == "sequential")
NO_FUNCTION = sorted(n for n, c in INTENTS.items() if c["kind"] not in ("logic", "sequential"))
with open(FIX / "dfrtp_1.cell.toml", "rb") as _f:
    FIX_INTENT = tomllib.load(_f)
SEQ = SEQ_LIB or [FIX_INTENT["name"]]
ENABLE_KIND = "rising-edge flip-flop with asynchronous active-low reset to 0, with enable ($_DFFE_PN0P_)"
SIM_VECTORS = 4096        # the sequence's length here (the block flow uses tests/cases/equiv.toml's count)


def synth_corner():
    return min((v["temperature_c"], k) for k, v in SPEC["corners"].items()
               if "timing" in v["use"] and v["process"] == "tt")[1]


def liberty_text():
    """The synthesis corner's Liberty: lib/'s once it has a sequential cell, else the fixture."""
    if SEQ_LIB:
        return (ROOT / "lib" / f"{SPEC['library']['name']}__{synth_corner()}.lib").read_text()
    return (FIX / "guardcell__tt_025C_3v30_ff.lib").read_text()


def models(tmp_path):
    """One models file: lib/guardcell.v, with the fixture's flip-flop model while lib/ has none."""
    p = tmp_path / "models.v"
    text = (ROOT / "lib" / "guardcell.v").read_text()
    if not SEQ_LIB:
        text += "\n" + (FIX / "guardcell_seq_model.v").read_text()
    p.write_text(text)
    return p


def lib_file(tmp_path, text):
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    p = d / f"{SPEC['library']['name']}__{synth_corner()}.lib"
    p.write_text(text)
    return p


def cfg(tmp_path, lib):
    p = tmp_path / "cfg.tcl"
    p.write_text(f"set syn(corner) {synth_corner()}\nset syn(liberty) {{{lib}}}\n"
                 f"set syn(dont_use) [list {' '.join(NO_FUNCTION)}]\nset syn(logic_cells) [list {' '.join(LOGIC)}]\n"
                 f"set syn(seq_cells) [list {' '.join(SEQ)}]\nset syn(techmap) {{}}\n")
    return p


def synth(tmp_path, lib, rtl, top, cell_v):
    """flow/yosys/synth.tcl as block.mk runs it (a short private TMPDIR for Yosys's and abc's files)."""
    tmp = tempfile.mkdtemp(prefix="gcys.", dir="/tmp")
    out = tmp_path / f"{top}.syn.v"
    env = dict(os.environ, BLOCK_TOP=top, BLOCK_RTL=str(rtl), SYNTH_CFG=str(cfg(tmp_path, lib)), CELL_V=str(cell_v),
               OUT_V=str(out), OUT_STAT=str(tmp_path / "stat.txt"), TMPDIR=tmp)
    try:
        p = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "yosys" / "synth.tcl"), "-l",
                            str(tmp_path / "synth.log")], env=env, capture_output=True, text=True)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return p, out


def instances(netlist):
    """{cell type: count} of a mapped netlist's instances."""
    out = {}
    for m in re.findall(r"^\s*([A-Za-z_][\w$]*)\s+\\?[^\s(]+\s*\(", netlist.read_text(), re.M):
        if m != "module":
            out[m] = out.get(m, 0) + 1
    return out


def rtl_flop_bits(rtl, top, tmp_path):
    """Flip-flop bits of the RTL (Yosys: proc, flatten; the sum of the flip-flops' widths)."""
    js = tmp_path / "rtl.json"
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {rtl}; hierarchy -top {top}; proc; flatten; "
                        f"write_json {js}"], capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert p.returncode == 0, p.stderr
    import json
    mod = json.loads(js.read_text())["modules"][top]
    return sum(int(c["parameters"]["WIDTH"], 2) for c in mod["cells"].values() if "dff" in c["type"])


def prove(tmp_path, tool, rtl, top, net, models_v, *extra, tag="run"):
    import json
    rep = tmp_path / f"{tag}.json"
    p = subprocess.run([sys.executable, str(tool), "--top", top, "--rtl", str(rtl), "--netlist", str(net),
                        "--models", str(models_v), "--run", str(tmp_path / tag), "--report", str(rep), *extra],
                       capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    return p, (json.loads(rep.read_text()) if rep.exists() else None)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The wake timer core synthesised once: (run folder, netlist, models)."""
    d = tmp_path_factory.mktemp("synth_seq")
    m = models(d)
    p, net = synth(d, lib_file(d, liberty_text()), RTL, "synth_seq", m)
    assert p.returncode == 0, p.stdout + p.stderr
    return d, net, m


def test_every_flip_flop_is_the_library_flop(mapped, tmp_path):
    d, net, _ = mapped
    used = instances(net)
    bits = rtl_flop_bits(RTL, "synth_seq", tmp_path)
    assert bits == 6, "the case holds 4 counter and 2 state bits"
    assert sum(used.get(c, 0) for c in SEQ) == bits, used
    assert set(used) <= set(LOGIC) | set(SEQ), used
    log = (d / "synth.log").read_text()
    # Yosys's synth leaves the enable form, which dfflibmap legalises into a multiplexer and the library's flip-flop
    assert f"synth.tcl: flip-flops of synth_seq: {ENABLE_KIND}\n" in log, log[-3000:]
    assert f"mapped {bits} $_DFF_PN0_ cells to \\{SEQ[0]} cells" in log, "dfflibmap"


def test_mapped_netlist_proved_equal(mapped, tmp_path):
    _, net, m = mapped
    p, rep = prove(tmp_path, FORMAL, RTL, "synth_seq", net, m)
    assert p.returncode == 0 and rep["pass"] and rep["figure"] == "proved", p.stdout + p.stderr
    assert rep["latches"] > 0 and sum(rep["flip_flops"]["netlist"].values()) == 6, rep
    assert "from 0 to 1" in rep["claim"] and "reset value" in rep["claim"] and "pdr" in rep["method"]


def test_mapped_netlist_simulated_equal(mapped, tmp_path):
    _, net, m = mapped
    p, rep = prove(tmp_path, SIM, RTL, "synth_seq", net, m, "--vectors", str(SIM_VECTORS))
    assert p.returncode == 0 and rep["pass"] and rep["mode"] == "sequence" and rep["clocks"] == ["clk"], \
        p.stdout + p.stderr
    assert rep["figure"] == SIM_VECTORS and rep["mismatches"] == 0


def damaged_netlist(net, tmp_path):
    """The netlist with the D inputs of its first two flip-flops exchanged."""
    text = net.read_text()
    ds = [m for m in re.finditer(rf"{re.escape(SEQ[0])}\s+\S+\s*\((.*?)\);", text, re.S)]
    assert len(ds) >= 2
    d0 = re.search(r"\.D\(([^)]*)\)", ds[0].group(1)).group(1)
    d1 = re.search(r"\.D\(([^)]*)\)", ds[1].group(1)).group(1)
    assert d0 != d1
    a = ds[0].group(0).replace(f".D({d0})", f".D({d1})")
    b = ds[1].group(0).replace(f".D({d1})", f".D({d0})")
    bad = tmp_path / "damaged.v"
    bad.write_text(text[:ds[0].start()] + a + text[ds[0].end():ds[1].start()] + b + text[ds[1].end():])
    return bad


def test_damaged_netlist_fails_both(mapped, tmp_path):
    """Must-fail: two flip-flops' D inputs exchanged: a counter-example (exit 1) and simulation mismatches."""
    _, net, m = mapped
    bad = damaged_netlist(net, tmp_path)
    p, rep = prove(tmp_path, FORMAL, RTL, "synth_seq", bad, m, tag="formal")
    assert p.returncode == 1 and not rep["pass"] and rep["figure"].startswith("counter-example in"), p.stdout + p.stderr
    p, rep = prove(tmp_path, SIM, RTL, "synth_seq", bad, m, "--vectors", str(SIM_VECTORS), tag="sim")
    assert p.returncode == 1 and rep["mismatches"] > 0, p.stdout + p.stderr


def test_flop_model_with_inverted_clear_fails_the_proof(mapped, tmp_path):
    """Must-fail: the flip-flop's model with its clear's sense inverted (tests/cases/seq_clear_inverted.patch, the
    deliberate bug of tests/test_verilog_seq.py) makes the proof find a counter-example."""
    _, net, m = mapped
    bad = tmp_path / "models_bad.v"
    p = subprocess.run(["patch", "-s", "--no-backup-if-mismatch", "-o", str(bad), str(m),
                        str(CASES / "seq_clear_inverted.patch")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p, rep = prove(tmp_path, FORMAL, RTL, "synth_seq", net, bad)
    assert p.returncode == 1 and rep["figure"].startswith("counter-example in"), p.stdout + p.stderr


def without_ff(text):
    """The Liberty with every ff group removed (its cells stay, without a state)."""
    out, n = re.subn(r"\n\s*ff \([^)]*\) \{[^}]*\}", "", text)
    assert n >= 1
    return out


@pytest.mark.parametrize("how", ["ff group removed", "no flip-flop cell (lib/ of the logic cells)"])
def test_liberty_without_ff_stops(tmp_path, how):
    """Must-fail: a Liberty without the ff group stops the synthesis of the wake timer core with the kind named."""
    text = without_ff(liberty_text()) if how.startswith("ff") else \
        (ROOT / "tests" / "cases" / "synth_three_classes.lib").read_text()
    lib = lib_file(tmp_path, text)
    p, net = synth(tmp_path, lib, RTL, "synth_seq", models(tmp_path))
    said = p.stdout + p.stderr
    assert p.returncode != 0 and not net.exists()
    assert (f"synth.tcl: synth_seq holds flip-flops ({ENABLE_KIND}) but the Liberty {lib}") in said \
        and "has no flip-flop cell dfflibmap can use" in said, said[-2000:]


LEGALISED = ["kind_sync_reset", "kind_no_reset", "kind_enable", "kind_async_set", "kind_falling_edge",
             "kind_reset_active_high"]
REFUSED = {"kind_set_and_reset": "rising-edge flip-flop with asynchronous set and reset",
           "kind_latch": "latch, transparent while its enable is high"}


@pytest.mark.parametrize("top", LEGALISED)
def test_kind_legalised_onto_the_flop_and_proved(tmp_path, top):
    """Kinds the library lacks that Yosys builds from its flip-flop and logic: only the library's flip-flop is
    instantiated, and the netlist is proved equal to the RTL."""
    m = models(tmp_path)
    p, net = synth(tmp_path, lib_file(tmp_path, liberty_text()), KINDS_RTL, top, m)
    assert p.returncode == 0, p.stdout + p.stderr
    used = instances(net)
    assert sum(used.get(c, 0) for c in SEQ) == 1 and set(used) <= set(LOGIC) | set(SEQ), used
    p, rep = prove(tmp_path, FORMAL, KINDS_RTL, top, net, m)
    assert p.returncode == 0 and rep["figure"] == "proved", p.stdout + p.stderr


@pytest.mark.parametrize("top", sorted(REFUSED))
def test_kind_the_library_cannot_build_stops(tmp_path, top):
    """Must-fail: a kind Yosys cannot build from the library's flip-flop stops the flow, the kind named."""
    lib = lib_file(tmp_path, liberty_text())
    p, net = synth(tmp_path, lib, KINDS_RTL, top, models(tmp_path))
    said = p.stdout + p.stderr
    assert p.returncode != 0 and not net.exists()
    assert f"synth.tcl: {top} holds a {REFUSED[top]}" in said and f"the Liberty {lib} has no such cell" in said, \
        said[-2000:]


def test_synth_config_lists_sequential_cells(tmp_path):
    """blockflow synth: a cell of kind sequential is neither dont_use nor a logic cell but a sequential cell the
    netlist may hold (a cells folder with the fixture intent added)."""
    cells = tmp_path / "cells"
    for c in INTENTS.values():
        (cells / c["short"]).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / c["short"] / "cell.toml", cells / c["short"] / "cell.toml")
    if not SEQ_LIB:
        (cells / "dfrtp_1").mkdir()
        shutil.copy(FIX / "dfrtp_1.cell.toml", cells / "dfrtp_1" / "cell.toml")
    lib_file(tmp_path, liberty_text())
    c = blockflow.synth_config(SPEC, tmp_path / "lib", cells)
    assert c["seq_cells"] == SEQ and c["dont_use"] == NO_FUNCTION and c["logic_cells"] == LOGIC
    assert not set(SEQ) & set(c["dont_use"])


def test_latch_rtl_cannot_be_proved(mapped, tmp_path):
    """Must-fail: the sequential proof takes edge-triggered flip-flops only; an RTL with a latch stops it (exit 2)."""
    _, net, m = mapped
    p, rep = prove(tmp_path, FORMAL, KINDS_RTL, "kind_latch", net, m)
    assert p.returncode == 2 and rep is None and "latches" in p.stderr, p.stdout + p.stderr
