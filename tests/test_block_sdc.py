"""Every block's SDC, derates, limits and corner-RC pairs, as actually used by the block run, against the spec: the
setup STA at the timing corners (use "timing") and the hold STA at the hold corners (use "timing-hold": that corner's
Liberty, the SPEF of its rc, the SDC's hold uncertainty and -early derate).

Values are parsed back from the files the run used (build/blocks/<block>/<top>.sdc, the SPEFs' sidecars, the STA
figures) and compared with ../shared/spec/signoff.toml; nothing here retypes a spec number."""
import copy
import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT, block_run, load_spec

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402

SPEC = load_spec()
BLOCKS = blockflow.blocks()
TIMING = {c: v["rc"] for c, v in SPEC["corners"].items() if "timing" in v.get("use", [])}
HOLD = {c: v["rc"] for c, v in SPEC["corners"].items() if "timing-hold" in v.get("use", [])}


def sdc(block):
    blk, top = block_run(block)
    p = blk / f"{top}.sdc"
    assert p.exists(), f"no {p}: run `make block`"
    return blockflow.parse_sdc(p.read_text())


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("key", [k for k in SPEC["block"]["sdc"]])
def test_sdc_value_equals_spec(block, key):
    got = sdc(block)
    want = SPEC["block"]["sdc"][key]
    assert key in got, f"{key} not set in the SDC of {block}"
    assert got[key] == want, f"{key}: SDC {got[key]} != spec {want}"


@pytest.mark.parametrize("block", BLOCKS)
def test_sdc_clock(block):
    """A combinational block times its paths against the virtual clock vclk; a sequential one ([block]
    combinational = false) has its clock on the port that clock_port names."""
    blk, top = block_run(block)
    text = (blk / f"{top}.sdc").read_text()
    cfg = blockflow.load_block(block).get("block", {})
    if cfg.get("combinational", True):
        assert sdc(block)["clock_name"] == "vclk"
        assert not re.search(r"create_clock.*get_ports", text), "a combinational block uses a virtual clock"
    else:
        port = cfg["clock_port"]
        assert sdc(block)["clock_name"] == port
        assert re.search(rf"^create_clock -name {port} .*\[get_ports {port}\]$", text, re.M), text


def test_sdc_of_a_sequential_block():
    """[block] combinational = false: the real clock on the clock port, input delay and driving cell on the other
    inputs, the spec's setup and hold uncertainty on that clock; without clock_port the generator stops."""
    text = blockflow.sdc_text(SPEC, {"block": {"combinational": False, "clock_port": "clk"}})
    got = blockflow.parse_sdc(text)
    assert got["clock_name"] == "clk" and got["clock_period_ns"] == SPEC["block"]["sdc"]["clock_period_ns"]
    assert "[get_ports clk]" in text.split("create_clock", 1)[1].splitlines()[0]
    for k in ("clock_uncertainty_setup_ns", "clock_uncertainty_hold_ns", "input_delay_ns"):
        assert got[k] == SPEC["block"]["sdc"][k], k
    assert re.search(r"^set_clock_uncertainty -hold \S+ \[get_clocks clk\]$", text, re.M)
    assert re.search(r"^set_input_delay \S+ -clock clk \[all_inputs -no_clocks\]$", text, re.M)
    assert re.search(r"^set_driving_cell .* \[all_inputs -no_clocks\]$", text, re.M)
    for bad in ({"combinational": False}, {"combinational": False, "clock_port": "clk x"}):
        p = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, sys.argv[1]); import blockflow; "
                            f"blockflow.sdc_text(blockflow.load_spec(), {{'block': {bad!r}}})",
                            str(ROOT / "flow" / "openroad")], capture_output=True, text=True)
        assert p.returncode == 2 and "clock_port" in p.stderr, p.stderr


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("kind", ["late", "early"])
@pytest.mark.parametrize("obj", ["cell_delay", "net_delay"])
def test_derate_equals_spec(block, kind, obj):
    got = sdc(block)["derate"]
    assert got.get(kind, {}).get(obj) == SPEC["block"]["derate"][kind], f"set_timing_derate -{kind} -{obj}"


def test_sdc_generator_follows_the_spec():
    """A changed spec changes the SDC: every value comes from the spec, none is written in the generator."""
    spec = copy.deepcopy(SPEC)
    for k, v in spec["block"]["sdc"].items():
        if isinstance(v, float):
            spec["block"]["sdc"][k] = v * 1.5 + 0.125
        elif isinstance(v, int):
            spec["block"]["sdc"][k] = v + 3
    for k in spec["block"]["derate"]:
        spec["block"]["derate"][k] += 0.01
    got = blockflow.parse_sdc(blockflow.sdc_text(spec, {"block": {"combinational": True}}))
    for k, v in spec["block"]["sdc"].items():
        assert got[k] == (pytest.approx(v) if isinstance(v, float) else v), k
    for kind, v in spec["block"]["derate"].items():
        assert got["derate"][kind] == {"cell_delay": pytest.approx(v), "net_delay": pytest.approx(v)}


@pytest.mark.parametrize("block", BLOCKS)
def test_timing_corners_are_the_spec_corners(block):
    blk, _ = block_run(block)
    figs = {p.stem.removeprefix("sta_"): json.loads(p.read_text()) for p in blk.glob("sta_*.json")}
    assert TIMING and set(figs) == set(TIMING), f"STA ran at {sorted(figs)}, spec timing corners {sorted(TIMING)}"


@pytest.mark.parametrize("block", BLOCKS)
def test_hold_corners_are_the_spec_corners(block):
    blk, _ = block_run(block)
    figs = {p.stem.removeprefix("hold_") for p in blk.glob("hold_*.json")}
    assert HOLD and figs == set(HOLD), f"hold STA ran at {sorted(figs)}, spec hold corners {sorted(HOLD)}"
    assert set(HOLD) == set(blockflow.hold_corners(SPEC))


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("corner", sorted(TIMING))
def test_corner_rc_pair_used(block, corner):
    """STA at a corner read that corner's Liberty and the SPEF of the spec's rc corner, extracted with the
    spec's OpenRCX rule file for that rc corner."""
    blk, top = block_run(block)
    fig = json.loads((blk / f"sta_{corner}.json").read_text())
    rc = SPEC["corners"][corner]["rc"]
    assert fig["rc"] == rc
    assert fig["liberty"] == f"{SPEC['library']['cell_prefix']}{corner}.lib"
    assert fig["spef"] == f"{top}.{rc}.spef"
    assert fig["sdc"] == f"{top}.sdc", "STA read the generated SDC"
    used = json.loads((blk / f"{top}.{rc}.spef.json").read_text())
    assert used["rc"] == rc
    assert used["rules"].endswith("/" + SPEC["rc"][rc]), f"{used['rules']} is not spec [rc].{rc}"
    log = (blk / f"sta_{corner}.log").read_text()
    assert "Error" not in log, log[-2000:]


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("corner", sorted(HOLD))
def test_hold_corner_rc_pair_used(block, corner):
    """Hold STA at a hold corner read that corner's Liberty (only it), the SPEF of the spec's rc corner (extracted
    with the spec's rule file) and the generated SDC, whose hold uncertainty and -early derate are the spec's."""
    blk, top = block_run(block)
    fig = json.loads((blk / f"hold_{corner}.json").read_text())
    rc = SPEC["corners"][corner]["rc"]
    assert fig["check"] == "hold" and fig["corner"] == corner and fig["rc"] == rc
    assert fig["liberty"] == [f"{SPEC['library']['cell_prefix']}{corner}.lib"]
    assert fig["spef"] == f"{top}.{rc}.spef"
    assert fig["sdc"] == f"{top}.sdc"
    used = json.loads((blk / f"{top}.{rc}.spef.json").read_text())
    assert used["rc"] == rc
    assert used["rules"].endswith("/" + SPEC["rc"][rc]), f"{used['rules']} is not spec [rc].{rc}"
    got = sdc(block)
    assert got["clock_uncertainty_hold_ns"] == SPEC["block"]["sdc"]["clock_uncertainty_hold_ns"]
    assert got["derate"]["early"] == {"cell_delay": SPEC["block"]["derate"]["early"],
                                      "net_delay": SPEC["block"]["derate"]["early"]}
    log = (blk / f"hold_{corner}.log").read_text()
    assert "Error" not in log, log[-2000:]


def _total_cap(spef):
    return sum(float(m.group(1)) for m in re.finditer(r"^\*D_NET\s+\S+\s+(\S+)", spef.read_text(), re.M))


@pytest.mark.parametrize("block", BLOCKS)
def test_rc_corners_differ(block):
    """The rc corners really used different rule files: max extracts more capacitance than nom, and
    nom more than min (for the rc corners the timing and hold corners name)."""
    blk, top = block_run(block)
    rcs = sorted(set(TIMING.values()) | set(HOLD.values()))
    caps = {rc: _total_cap(blk / f"{top}.{rc}.spef") for rc in rcs}
    assert all(c > 0 for c in caps.values()), caps
    order = [rc for rc in ("min", "nom", "max") if rc in caps]
    for a, b in zip(order, order[1:]):
        assert caps[a] < caps[b], f"total net capacitance {caps}"


@pytest.mark.parametrize("block", BLOCKS)
def test_limits_in_sdc_equal_spec(block):
    got = sdc(block)
    lim = SPEC["block"]["sdc"]
    for k in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        assert got[k] == lim[k]


# ----------------------------------------------------------------------------------------------- the reader fails closed
def _sdc():
    return blockflow.sdc_text(SPEC, {"block": {"combinational": True}})


GARBLED = {
    "an unknown command": lambda t: t + "set_frobnicate 1\n",
    "a known command with an unknown option": lambda t: t.replace("set_load ", "set_load -pin_load ", 1),
    "a value that is not a number": lambda t: re.sub(r"^set_max_transition \S+", "set_max_transition 1.6ns", t,
                                                     flags=re.M),
    "a value missing": lambda t: re.sub(r"^set_max_fanout \S+ ", "set_max_fanout ", t, flags=re.M),
    "trailing words": lambda t: t.replace("[current_design]\n", "[current_design] extra\n", 1),
    "a comment after a command (a Tcl error)": lambda t: t.replace("[all_outputs]\n", "[all_outputs] # load\n", 1),
    "two commands on one line": lambda t: t.replace("\nset_max_fanout", "; set_max_fanout", 1),
    "a value set twice": lambda t: t + [l for l in t.splitlines() if l.startswith("set_load")][0] + "\n",
    "a derate set twice": lambda t: t + [l for l in t.splitlines() if l.startswith("set_timing_derate")][0] + "\n",
    "a second clock": lambda t: t.replace("[get_clocks vclk]", "[get_clocks other]", 1),
    "a line cut short": lambda t: t.replace("set_input_delay", "set_input_del", 1),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_parse_sdc_refuses_garbled(kind):
    """Every line of a block SDC is one parse_sdc knows, whole: an unknown or garbled line raises SdcError naming its
    line number, never an SDC read with the line left out."""
    good = _sdc()
    blockflow.parse_sdc(good)
    bad = GARBLED[kind](good)
    assert bad != good, kind
    with pytest.raises(blockflow.SdcError, match=r"line \d+|twice|clock"):
        blockflow.parse_sdc(bad, "x.sdc")


def test_parse_sdc_reads_comments_and_blank_lines():
    """Whole-line comments and blank lines are Tcl's own and read as nothing."""
    good = _sdc()
    assert blockflow.parse_sdc("# a comment\n\n" + good.replace("\n", "\n\n")) == blockflow.parse_sdc(good)


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("cut", ["set_load", "set_max_capacitance", "set_timing_derate -early -net_delay"])
def test_sdc_line_removed_is_missed(block, cut):
    """The block SDC with one line removed: the value is missing where the spec test looks for it (a removed line
    fails there, it is never read as a default)."""
    blk, top = block_run(block)
    text = (blk / f"{top}.sdc").read_text()
    got = blockflow.parse_sdc("".join(l for l in text.splitlines(keepends=True) if not l.startswith(cut)))
    want = {"set_load": "output_load_pf", "set_max_capacitance": "max_capacitance_pf"}
    if cut in want:
        assert want[cut] not in got
    else:
        assert "net_delay" not in got["derate"]["early"]
