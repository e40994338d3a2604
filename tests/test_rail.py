"""Full rail on cells with internal nodes and feedback devices (the CPL XOR/XNOR): the extracted-function gate
(signoff.py extsim) holds every output and every node the cell declares in `rail_nodes` within full_rail_fraction of
its rail, in every input state and after every ordered transition, each input through the spec's driving cell.
Must fail (tests/cases/rail_damage.toml, tests/damage/rail_damage.py): the same cell without its feedback devices, and
with the node that gates them cut, from the schematic and from the extracted netlist; the undamaged netlists pass."""
import json
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, LOGIC, ROOT

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
import fullrail  # noqa: E402
import rail_damage  # noqa: E402  (the must-fail netlist copies)
import signoff  # noqa: E402

FEEDBACK = rail_damage.feedback_cells()
SOURCES, CASES = rail_damage.load_cases()


def schematic_of(cell):
    c = signoff.load_cell(cell)
    text = signoff.schematic(cell).read_text()
    return c, text, fullrail.devices(text, c["name"]), fullrail.ports(text, c["name"])


def test_transition_sequence_covers_every_ordered_pair_once():
    for n in (2, 4, 8, 16):
        s = fullrail.transition_sequence(n)
        steps = list(zip(s, s[1:]))
        assert len(steps) == n * (n - 1) and len(set(steps)) == len(steps), n
        assert all(a != b for a, b in steps) and set(s) == set(range(n))


@pytest.mark.parametrize("cell", LOGIC)
def test_rail_nodes_are_internal_nets(cell):
    """Every declared node is a net of the schematic that is no pin, with a function of the inputs; every net that
    gates a device and is no pin (a feedback node) is declared: a weak feedback node is the CPL cell's failure."""
    c, text, devs, ports = schematic_of(cell)
    nets = fullrail.nets(text, c["name"])
    for n, f in c["rail_nodes"].items():
        assert n in nets and n not in ports, (cell, n)
        fullrail.compile_function(f, c["inputs"])
    for d in fullrail.feedback_devices(devs, ports):
        assert d["g"] in c["rail_nodes"], \
            f"cells/{cell}/cell.toml: {d['name']} is gated by {d['g']}: declare it in rail_nodes"


def load_bad():
    with open(ROOT / "tests" / "cases" / "rail_nodes_bad.toml", "rb") as f:
        return tomllib.load(f)["case"]


@pytest.mark.parametrize("case", load_bad(), ids=lambda c: c["name"])
def test_bad_rail_nodes_named(case):
    with pytest.raises(signoff.StepError) as e:
        signoff.rail_nodes(case["cell"], "cells/t/cell.toml")
    assert case["needle"] in str(e.value) and "cells/t/cell.toml" in str(e.value), str(e.value)


@pytest.mark.parametrize("cell", FEEDBACK)
def test_node_found_by_its_terminals_when_unlabelled(cell):
    """Magic names an unlabelled net a_<x>_<y>#: the check finds the node by the devices at its terminals; with the
    node cut from the feedback gates no single net qualifies."""
    c, text, devs, ports = schematic_of(cell)
    for node in c["rail_nodes"]:
        anon = re.sub(rf"(?<=\s){re.escape(node)}(?=\s|$)", "a_1234_567#", text, flags=re.M)
        assert node not in fullrail.nets(anon, c["name"])
        assert fullrail.find_net(anon, c["name"], node, devs, ports) == ("a_1234_567#", "by its device terminals")
        cut = rail_damage.cut_gates(anon, c["name"], "a_1234_567#", "a_99_99#")
        assert fullrail.find_net(cut, c["name"], node, devs, ports)[0] is None


@pytest.mark.parametrize("cell", FEEDBACK)
def test_unlabelled_node_checked_in_simulation(cell, tmp_path):
    """The same check on the schematic with every declared node renamed as Magic names an unlabelled net: the node
    is probed under that name (v(xdut.a_...#)) and the cell passes."""
    c, text, devs, ports = schematic_of(cell)
    for k, node in enumerate(c["rail_nodes"]):
        text = re.sub(rf"(?<=\s){re.escape(node)}(?=\s|$)", f"a_{k}00_5{k}#", text, flags=re.M)
    net = tmp_path / f"{c['name']}.spice"
    net.write_text(text)
    p = subprocess.run([sys.executable, str(ROOT / "flow" / "signoff.py"), "extsim", cell, "--netlist", str(net),
                        "--tag", f"unlabelled_{cell}", "--reports", str(tmp_path / "reports")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr
    r = json.loads((tmp_path / "reports" / "extsim" / f"unlabelled_{cell}.json").read_text())
    assert r["pass"], r["detail"]
    assert "by its device terminals" in r["detail"]
    for corner, sig in r["figure"]["per_corner"].items():
        assert set(sig) == set(c["outputs"]) | set(c["rail_nodes"]), (corner, sig)


@pytest.mark.parametrize("cell", FEEDBACK)
def test_schematic_passes_full_rail(cell, spec):
    """The source schematic through the same step (inputs through the driving cell): every output and node full rail
    at every post-extraction-function corner; the margins are in build/reports/damage/rail_<cell>_schematic_*.json."""
    r = rail_damage.undamaged(cell, "schematic")
    assert r["pass"], r["detail"]
    frac = spec["characterisation"]["full_rail_fraction"]
    c = signoff.load_cell(cell)
    corners = [n for n, v in spec["corners"].items() if "post-extraction-function" in v.get("use", [])]
    assert sorted(r["figure"]["per_corner"]) == sorted(corners)
    for corner, sig in r["figure"]["per_corner"].items():
        assert set(sig) == set(c["outputs"]) | set(c["rail_nodes"]), (corner, sig)
        assert all(v is not None and v <= frac for v in sig.values()), (corner, sig)


@pytest.mark.parametrize("cell,source,case", [(c, s, k) for c in FEEDBACK for s in SOURCES for k in CASES],
                         ids=lambda x: x["name"] if isinstance(x, dict) else x)
def test_damaged_fails_full_rail(cell, source, case):
    """The damaged netlist fails the gate; the undamaged one from the same source passes it."""
    try:
        r = rail_damage.run_case(cell, source, case)
    except signoff.StepError as e:
        pytest.fail(f"{cell} {source} {case['name']}: could not run: {e}")
    assert not r["damaged"]["pass"], r["damaged"]["detail"]
    assert r["undamaged"]["pass"], r["undamaged"]["detail"]
    assert r["pass"]
    assert (BUILD / "reports" / "damage" / f"rail_{cell}_{source}_{case['name']}.json").exists()


def test_driving_cell_from_the_spec(spec):
    """The inputs are driven through the spec's [block.sdc] driving_cell: its input level for each wanted level;
    a driving cell that is not in the library stops the step naming the spec's key."""
    sdc = spec["block"]["sdc"]
    folder, d, inp, level = signoff.driving_cell(spec)
    assert d["name"] == sdc["driving_cell"] and inp in d["inputs"]
    f = fullrail.compile_function(d["functions"][sdc["driving_pin"]], d["inputs"])
    assert all(int(f({inp: level[want]})) == want for want in (0, 1))
    for bad in ({"driving_cell": "guardcell__nosuch_1", "driving_pin": "Y"},
                {"driving_cell": sdc["driving_cell"], "driving_pin": "Q"}):
        with pytest.raises(signoff.StepError) as e:
            signoff.driving_cell({"block": {"sdc": bad}})
        assert "[block.sdc]" in str(e.value) and "driving_" in str(e.value), str(e.value)
