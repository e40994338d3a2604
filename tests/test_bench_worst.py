"""The independent bench's worst-of values (tests/bench/: checks, damage, passin, seq, session, bench), each taken by
flow/worst.py and tried here on unequal inputs in both orders: a swap of min and max fails, with no simulation."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "bench"))
import bench  # noqa: E402
import checks  # noqa: E402
import passin  # noqa: E402
import seq  # noqa: E402
import session  # noqa: E402

sys.path.insert(0, str(ROOT / "flow"))
import worst  # noqa: E402


def test_tolerance_is_the_larger_term():
    """The allowed difference: the relative term or the absolute floor, whichever is larger (both ways round)."""
    assert checks.tolerance(2.0, 0.05, 0.01) == pytest.approx(0.1)     # relative term the larger
    assert checks.tolerance(0.1, 0.05, 0.01) == pytest.approx(0.01)    # floor the larger
    assert checks.within(2.0, 2.09, 0.05, 0.01) and not checks.within(2.0, 2.11, 0.05, 0.01)
    assert checks.within(0.1, 0.109, 0.05, 0.01) and not checks.within(0.1, 0.111, 0.05, 0.01)


class Tab:
    def __init__(self, rows):
        self.rows = rows

    def table(self):
        return self.rows


class Grp:
    """A stand-in for liberty.Group: named sub-groups and a table."""

    def __init__(self, groups=None, rows=None, attrs=None):
        self.groups_, self.rows, self.attrs = groups or {}, rows, attrs or {}

    def group(self, kind, name=None):
        return self.groups_.get(kind if name is None else (kind, name))

    def groups(self, kind):
        return self.groups_.get(kind, [])

    def table(self):
        return self.rows

    def attr(self, k):
        return self.attrs.get(k)


def test_transition_crossing_is_the_least_load(monkeypatch):
    """The load at which a transition row first reaches max_transition: the least over the arcs' rows, whichever
    arc comes first; None when no row reaches it."""
    monkeypatch.setattr(checks.L, "table_index", lambda lib, tab: ([0.1, 0.5], [0.0, 1.0, 2.0]))
    a = Grp({"rise_transition": Grp(rows=[[0.2, 0.6, 1.4], [0.3, 0.7, 1.5]]),   # 1.0 ns at 1.5 / 1.75 pF
             "fall_transition": Grp(rows=[[0.2, 0.4, 0.6], [0.2, 0.4, 0.6]])})
    b = Grp({"rise_transition": Grp(rows=[[0.2, 1.2, 2.0], [0.2, 1.2, 2.0]]),   # 1.0 ns at 0.8 pF
             "fall_transition": Grp(rows=[[0.2, 0.4, 0.6], [0.2, 0.4, 0.6]])})
    for arcs in ([a, b], [b, a]):
        assert checks.transition_crossing(None, Grp({"timing": arcs}), 1.0) == pytest.approx(0.8)
    assert checks.transition_crossing(None, Grp({"timing": [a]}), 5.0) is None


def test_worst_ratio_is_the_largest(monkeypatch):
    """The re-simulation figure: the largest |Liberty - bench| / tolerance over the entries measured, in either
    order of the points; no entry measured is no figure (an error, never 0)."""
    tol = {"resim_rel": 0.1, "resim_abs_ns": 0.0}
    tabs = {k: Grp(rows=[[1.0, 1.0], [1.0, 1.0]]) for k in checks.TIME_TABLES + checks.POWER_TABLES}
    monkeypatch.setattr(checks.L, "read", lambda p: None)
    monkeypatch.setattr(checks.L, "cell", lambda lib, name: Grp({("pin", "Y"): Grp()}))
    monkeypatch.setattr(checks.L, "timing", lambda og, pin, when: Grp(tabs))
    monkeypatch.setattr(checks.L, "internal_power", lambda og, pin, when: Grp(tabs))
    near, far = ({k: 1.05 for k in tabs}, {k: 1.0 / 1.3 for k in tabs})   # ratios 0.476.., 3.0
    for pts in ({(0, 0): near, (1, 1): far}, {(1, 1): far, (0, 0): near}):
        assert checks.worst_ratio("x.lib", "x", {"arcs": {("A", "Y"): pts}}, tol) == pytest.approx(3.0)
    with pytest.raises(worst.WorstError):
        checks.worst_ratio("x.lib", "x", {"arcs": {}}, tol)


def test_larger_pair_both_orders():
    """Charge per edge and the driver's floors: entry by entry the larger of two (rise, fall) pairs, either first."""
    a, b = (1.0, 5.0), (3.0, 2.0)
    assert passin.larger_pair(a, b, "x") == passin.larger_pair(b, a, "x") == [3.0, 5.0]
    assert passin.larger_pair(None, b, "x") == [3.0, 2.0]


def test_largest_both_orders():
    """The clear's side state with the largest delay, whichever comes first (first on a tie)."""
    d = {"!CLK&D": 0.3, "CLK&!D": 0.7, "CLK&D": 0.5}
    assert seq.largest(d) == ("CLK&!D", 0.7) == seq.largest(dict(reversed(d.items())))
    assert seq.largest({"a": 1.0, "b": 1.0})[0] == "a"


def test_rail_distance_both_rails():
    """An output's distance from the nearer rail: near GND and near VDD alike (a swap gives the farther rail)."""
    assert bench.rail_distance(0.02, 3.3) == pytest.approx(0.02)
    assert bench.rail_distance(3.28, 3.3) == pytest.approx(0.02)


def test_timing_corner_is_the_coolest_tt(monkeypatch):
    """The char report's corner: the tt corner at the lowest temperature, in either order of the spec's corners."""
    corners = {"tt_125C_3v30": {"process": "tt", "temperature_c": 125, "use": ["timing"]},
               "tt_025C_3v30": {"process": "tt", "temperature_c": 25, "use": ["timing", "leakage"]},
               "ss_n40C_3v00": {"process": "ss", "temperature_c": -40, "use": ["timing"]}}
    for cs in (corners, dict(reversed(corners.items()))):
        monkeypatch.setattr(session, "spec", lambda cs=cs: {"corners": cs})
        assert session.timing_corner() == "tt_025C_3v30"


def test_row_transition(monkeypatch):
    """A row's pin transition: index_1, or the driver's floor where that is slower, the faster edge's (per edge the
    larger of the row and its floor, then the smaller of the two edges)."""
    pb = passin.PassBench.__new__(passin.PassBench)
    pb.floors = {"k": (0.3, 0.6)}
    assert pb.row_T("k", 0.1) == pytest.approx(0.3)    # both floors slower: the faster floor
    assert pb.row_T("k", 0.45) == pytest.approx(0.45)  # above the rise floor, below the fall floor
    assert pb.row_T("k", 1.0) == pytest.approx(1.0)
    pb.floors = {"k": (0.6, 0.3)}
    assert pb.row_T("k", 0.1) == pytest.approx(0.3) and pb.row_T("k", 0.45) == pytest.approx(0.45)


def transition_arcs():
    a = Grp({"rise_transition": Grp(rows=[[0.2, 0.6, 1.4], [0.3, 0.7, 1.5]]),
             "fall_transition": Grp(rows=[[0.2, 0.4, 0.6], [0.2, 0.4, 0.6]])}, attrs={"related_pin": "A"})
    b = Grp({"rise_transition": Grp(rows=[[0.2, 1.2, 2.0], [0.2, 1.2, 2.0]]),
             "fall_transition": Grp(rows=[[0.2, 0.4, 0.6], [0.2, 0.4, 0.6]])}, attrs={"related_pin": "B"})
    return a, b


@pytest.mark.parametrize("ceiling, want", [(2.0, 0.8), (0.5, 0.5)])
def test_maxcap_is_the_lesser_of_ceiling_and_crossing(ceiling, want, monkeypatch):
    """max_capacitance must be the lesser of the spec's ceiling and the load where a transition reaches
    max_transition (0.8 pF here): that value passes, the other fails."""
    monkeypatch.setattr(checks.L, "table_index", lambda lib, tab: ([0.1, 0.5], [0.0, 1.0, 2.0]))
    a, b = transition_arcs()
    other = 0.5 if want == 0.8 else 0.8
    for arcs in ([a, b], [b, a]):
        assert checks.maxcap_pin_check(None, Grp({"timing": arcs}, attrs={"max_capacitance": str(want)}), "Y",
                                       ceiling, 1.0) == []
        assert checks.maxcap_pin_check(None, Grp({"timing": arcs}, attrs={"max_capacitance": str(other)}), "Y",
                                       ceiling, 1.0)


def test_seq_worst_ratio_is_the_largest(monkeypatch):
    """The flop's re-simulation figure: the largest |Liberty - bench| / tolerance over its arcs, constraints and
    pulse widths, in either order."""
    tab = Grp(rows=[[1.0, 1.0], [1.0, 1.0]])
    timing = Grp({"cell_rise": tab, "cell_fall": tab, "rise_transition": tab, "fall_transition": tab,
                  "rise_constraint": tab, "fall_constraint": tab}, attrs={"related_pin": "CLK",
                                                                        "timing_type": "rising_edge"})
    pin = Grp({"timing": [timing]}, attrs={"min_pulse_width_high": "1.0"})
    cell = Grp({("pin", "Q"): pin, ("pin", "CLK"): pin})
    monkeypatch.setattr(checks.L, "read", lambda p: Grp({("cell", "x"): cell}))
    arc = {"related": "CLK", "type": "rising_edge", "at": [0, 0]}
    arc.update({k: 1.0 for k in checks.SEQ_ARC_TABLES["rising_edge"]})
    far = dict(arc, at=[1, 1], **{k: 1.0 / 1.3 for k in checks.SEQ_ARC_TABLES["rising_edge"]})   # ratio 3.0
    mpw = {"pin": "CLK", "attr": "min_pulse_width_high", "value": 1.02}                          # ratio 0.196..
    for arcs in ([arc, far], [far, arc]):
        r = {"output": "Q", "arcs": arcs, "constraints": [], "mpw": [mpw]}
        assert checks.seq_worst_ratio("x.lib", "x", r, 0.1, 0.0, 0.0) == pytest.approx(3.0)
