"""The block's SDC, derates, limits and corner-RC pairs, as actually used by the block run, against the spec.

Values are parsed back from the files the run used (build/blocks/eq4/eq4.sdc, the SPEFs' sidecars, the STA
figures) and compared with ../shared/spec/signoff.toml; nothing here retypes a spec number."""
import copy
import json
import re
import sys

import pytest

from conftest import BUILD, ROOT, load_spec

sys.path.insert(0, str(ROOT / "flow" / "openroad"))
import blockflow  # noqa: E402

BLK = BUILD / "blocks" / "eq4"
SPEC = load_spec()
TIMING = {c: v["rc"] for c, v in SPEC["corners"].items() if "timing" in v.get("use", [])}


def sdc():
    p = BLK / "eq4.sdc"
    assert p.exists(), "no build/blocks/eq4/eq4.sdc: run `make block`"
    return blockflow.parse_sdc(p.read_text())


@pytest.mark.parametrize("key", [k for k in SPEC["block"]["sdc"]])
def test_sdc_value_equals_spec(key):
    got = sdc()
    want = SPEC["block"]["sdc"][key]
    assert key in got, f"{key} not set in eq4.sdc"
    assert got[key] == want, f"{key}: SDC {got[key]} != spec {want}"


def test_sdc_virtual_clock():
    assert sdc()["clock_name"] == "vclk"
    text = (BLK / "eq4.sdc").read_text()
    assert not re.search(r"create_clock.*get_ports", text), "a combinational block uses a virtual clock"


@pytest.mark.parametrize("kind", ["late", "early"])
@pytest.mark.parametrize("obj", ["cell_delay", "net_delay"])
def test_derate_equals_spec(kind, obj):
    got = sdc()["derate"]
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


def test_timing_corners_are_the_spec_corners():
    figs = {p.stem.removeprefix("sta_"): json.loads(p.read_text()) for p in BLK.glob("sta_*.json")}
    assert set(figs) == set(TIMING), f"STA ran at {sorted(figs)}, spec timing corners {sorted(TIMING)}"
    for must in ("ss_125C_3v00", "tt_025C_3v30"):
        assert must in figs


@pytest.mark.parametrize("corner", sorted(TIMING))
def test_corner_rc_pair_used(corner):
    """STA at a corner read that corner's Liberty and the SPEF of the spec's rc corner, extracted with the
    spec's OpenRCX rule file for that rc corner."""
    fig = json.loads((BLK / f"sta_{corner}.json").read_text())
    rc = SPEC["corners"][corner]["rc"]
    assert fig["rc"] == rc
    assert fig["liberty"] == f"{SPEC['library']['cell_prefix']}{corner}.lib"
    assert fig["spef"] == f"eq4.{rc}.spef"
    assert fig["sdc"] == "eq4.sdc", "STA read the generated SDC"
    used = json.loads((BLK / f"eq4.{rc}.spef.json").read_text())
    assert used["rc"] == rc
    assert used["rules"].endswith("/" + SPEC["rc"][rc]), f"{used['rules']} is not spec [rc].{rc}"
    log = (BLK / f"sta_{corner}.log").read_text()
    assert "Error" not in log, log[-2000:]


def _total_cap(spef):
    return sum(float(m.group(1)) for m in re.finditer(r"^\*D_NET\s+\S+\s+(\S+)", spef.read_text(), re.M))


def test_rc_corners_differ():
    """The rc corners really used different rule files: max extracts more capacitance than nom, and
    nom more than min (for the rc corners the timing corners name)."""
    rcs = sorted(set(TIMING.values()))
    caps = {rc: _total_cap(BLK / f"eq4.{rc}.spef") for rc in rcs}
    assert all(c > 0 for c in caps.values()), caps
    order = [rc for rc in ("min", "nom", "max") if rc in caps]
    for a, b in zip(order, order[1:]):
        assert caps[a] < caps[b], f"total net capacitance {caps}"


def test_limits_in_sdc_equal_spec():
    got = sdc()
    lim = SPEC["block"]["sdc"]
    for k in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        assert got[k] == lim[k]
