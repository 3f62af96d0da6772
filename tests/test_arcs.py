"""char/arcs.py checked without ngspice."""
import pytest

from wirereduce.char import arcs
from wirereduce.sim.measure import Thresholds

INPUTS = ["CLK", "D"]
DFF = ["CLK=0 D=1", "CLK=1", "CLK=0 D=0", "CLK=1 : rise", "CLK=0 D=1", "CLK=1 : fall"]


def test_phases_carry_levels_forward():
    ph = arcs.parse_phases(DFF, INPUTS, "CLK", "dff")
    assert [p.levels for p in ph][:3] == [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, {"CLK": 0, "D": 0}]
    assert [p.measure for p in ph] == [None, None, None, "rise", None, "fall"]
    assert arcs.SideState("", ph).edges() == ("rise", "fall")


@pytest.mark.parametrize("texts, words", [
    (["CLK=0", "CLK=1 : rise"], "must set every input"),
    (["CLK=0 D=0 Q=1", "CLK=1 : rise"], "not an input"),
    (["CLK=0 D=0 : rise", "CLK=1"], "DC state"),
    (["CLK=0 D=0", "D=1 : rise"], "does not change"),
    (["CLK=0 D=0", "CLK=1 D=1 : rise"], "side pins change"),
    (["CLK=0 D=0", "CLK=0", "CLK=1 : rise"], "changes nothing"),
    (["CLK=0 D=0", "CLK=1"], "no phase measures"),
    (["CLK=0 D=0", "CLK=2 : rise"], "is not"),
    (["CLK=0 D=0", "CLK=1 : up"], "is not"),
])
def test_bad_phases_fail(texts, words):
    with pytest.raises(arcs.ArcError, match=words):
        arcs.parse_phases(texts, INPUTS, "CLK", "test")


def test_layout_puts_side_changes_after_the_related_ramp():
    ph = arcs.parse_phases(DFF, INPUTS, "CLK", "dff")
    starts, stop = arcs.layout(ph, "CLK", 50.0, 40.0, 100.0)
    assert starts[:2] == [0.0, arcs.T_START_PS]
    # phase 1: CLK rises (50 ps ramp + gap); phase 2: CLK falls (40 + gap) and D moves (side ramp + gap)
    assert starts[2] - starts[1] == pytest.approx(50 + arcs.SIDE_GAP_PS + 100)
    assert starts[3] - starts[2] == pytest.approx(40 + arcs.SIDE_GAP_PS + arcs.SIDE_RAMP_PS + arcs.SIDE_GAP_PS + 100)
    assert stop > starts[-1]
    src = arcs.sources(ph, "CLK")
    assert "VCLK CLK 0 pwl(0 0 {t1} 0 '{t1}+ramp_rise' {vdd} {t2} {vdd} '{t2}+ramp_fall' 0" in src
    assert "VD D 0 pwl(0 {vdd} '{t2}+ramp_fall+10p' {vdd} '{t2}+ramp_fall+10p+10p' 0" in src


def test_a_pin_that_never_moves_is_a_dc_source():
    ph = arcs.parse_phases(["A=0 B=1", "A=1 : fall", "A=0 : rise"], ["A", "B"], "A", "nand")
    assert "VB B 0 {vdd}" in arcs.sources(ph, "A").splitlines()


@pytest.mark.parametrize("load, tmax", [(0.0, 0.25), (0.72, (5 + 16 * 0.72) / 20), (46.08, 2.0)])
def test_step_cap_limits(load, tmax):
    assert arcs.tmax_ps(load, 16) == pytest.approx(tmax)


def test_point_windows_follow_the_header_thresholds():
    ph = arcs.parse_phases(["A=0", "A=1 : fall", "A=0 : rise"], ["A"], "A", "inv")
    arc = arcs.ArcSpec("INV", "A", "Y", "negative_unate", "combinational", (arcs.SideState("", ph),))
    th = Thresholds(slew_lower_rise=0.2, slew_upper_rise=0.8)
    pt = arcs.point(arc, arc.states[0], 30.0, 1.0, 0.7, th)
    assert float(pt.params["ramp_rise"][:-1]) == pytest.approx(50.0)
    assert float(pt.params["ramp_fall"][:-1]) == pytest.approx(37.5)
    assert [m["edge"] for m in pt.spec["marks"]] == ["fall", "rise"]
    assert [m["in_rising"] for m in pt.spec["marks"]] == [True, False]


def _figs(*delays):
    return [{"rise_delay": d, "rise_slew": 10 * d} for d in delays]


def test_slowest_state_in_both_orders():
    a, b = _figs(1.0, 5.0), _figs(2.0, 3.0)
    for order in ([a, b], [b, a]):
        got = arcs.slowest(order, "rise")
        assert [f["rise_delay"] for f in got] == [2.0, 5.0]
        assert [f["rise_slew"] for f in got] == [20.0, 50.0]   # the slew of the slowest state


def test_slowest_needs_a_state():
    with pytest.raises(arcs.ArcError):
        arcs.slowest([], "rise")
