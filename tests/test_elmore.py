"""Elmore delays of reduce/elmore.py by hand and against OpenSTA's find_elmore."""
from pathlib import Path

import pytest

from wirereduce.circuit import GROUND, Element, Net, Sink
from wirereduce.libread import library_path, pin_capacitance
from wirereduce.mna import stamp
from wirereduce.reduce.elmore import ElmoreError, ElmoreResult, elmore, loaded_net
from wirereduce.spef import read_spef
from wirereduce.stapeer import opensta_elmore

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


def ladder(r=(1.0, 2.0, 0.5), c=(3.0, 1.0, 2.0)):
    """drv:GCLK -R1- n1 -R2- n2 -R3- s0:CLK, grounded C at n1, n2, s0 (kohm, fF)."""
    nodes = ["drv:GCLK", "lad:1", "lad:2", "s0:CLK"]
    el = [Element("R", "R%d" % (k + 1), nodes[k], nodes[k + 1], r[k]) for k in range(3)]
    el += [Element("C", "C%d" % (k + 1), nodes[k + 1], GROUND, c[k]) for k in range(3)]
    return Net("lad", "drv:GCLK", "ICGx2_ASAP7_75t_SL",
               sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK")], elements=el)


def test_three_segment_ladder_by_hand():
    pin, cload = 0.44, 1.0
    res = elmore(ladder(), {"s0:CLK": pin}, cload)
    c3 = 2.0 + pin + cload
    hand = 1.0 * (3.0 + 1.0 + c3) + 2.0 * (1.0 + c3) + 0.5 * c3
    assert res.delays_ps["s0:CLK"] == pytest.approx(hand, rel=1e-12)
    assert res.total_cap_ff == pytest.approx(6.0 + pin + cload, rel=1e-12)


def test_pin_capacitance_counts():
    # dropping the pin capacitance moves the delay by (R1 + R2 + R3) x C_pin: the planted fault's size
    with_pin = elmore(ladder(), {"s0:CLK": 0.44}).delays_ps["s0:CLK"]
    without = elmore(ladder(), {"s0:CLK": 0.0}).delays_ps["s0:CLK"]
    assert with_pin - without == pytest.approx(3.5 * 0.44, rel=1e-12)


def test_pi_model_of_one_rc_is_that_rc():
    net = Net("rc", "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK")],
              elements=[Element("R", "R1", "drv:GCLK", "s0:CLK", 2.0), Element("C", "C1", "s0:CLK", GROUND, 3.0)])
    c2, r, c1 = elmore(net, {"s0:CLK": 0.0}).pi
    assert c2 == pytest.approx(0.0, abs=1e-12) and r == pytest.approx(2.0) and c1 == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(3.0, 7.0, 5.0), (7.0, 5.0, 3.0), (5.0, 3.0, 7.0)])
def test_worst_sink_in_any_order(order):
    names = ["a:CLK", "b:CLK", "c:CLK"]
    res = ElmoreResult(delays_ps=dict(zip(names, order)), pi=(0, 0, 0), total_cap_ff=0)
    assert res.worst() == (names[order.index(7.0)], 7.0)
    tie = ElmoreResult(delays_ps={"a:CLK": 4.0, "b:CLK": 4.0}, pi=(0, 0, 0), total_cap_ff=0)
    assert tie.worst() == ("a:CLK", 4.0)
    with pytest.raises(ElmoreError):
        ElmoreResult(delays_ps={"a:CLK": float("nan")}, pi=(0, 0, 0), total_cap_ff=0).worst()


def test_missing_pin_capacitance_and_bad_cload_fail():
    with pytest.raises(ElmoreError, match="no pin capacitance"):
        elmore(ladder(), {})
    with pytest.raises(ElmoreError, match="cload"):
        elmore(ladder(), {"s0:CLK": 0.4}, -1.0)


@pytest.mark.parametrize("case", ["ht1", "br1"])
def test_opensta_find_elmore_is_a_peer_within_0p1_percent(case):
    net = read_spef(CASES / case / "net.spef")
    peer = opensta_elmore(CASES / case, "ss_hot")
    for edge in ("rise", "fall"):
        caps = {s.node: pin_capacitance(library_path("ss_hot", s.cell), s.cell, s.pin)[edge] for s in net.sinks}
        ours = elmore(net, caps)
        for pin, d in ours.delays_ps.items():
            assert d == pytest.approx(peer[edge]["elmore"][pin], rel=1e-3), (edge, pin)
        for a, b in zip(ours.pi, peer[edge]["pi"]):
            assert a == pytest.approx(b, rel=1e-3), (edge, ours.pi, peer[edge]["pi"])


def test_opensta_output_garbled_or_short_fails():
    from wirereduce.stapeer import PeerError, parse_elmore_output
    good = ["elmore rise s0/CLK = 1.5e-11", "pi_elmore rise = 2e-15 700.0 2e-14",
            "elmore fall s0/CLK = 1.6e-11", "pi_elmore fall = 2e-15 700.0 2e-14"]
    out = parse_elmore_output(good, ["s0:CLK"])
    assert out["rise"]["elmore"]["s0:CLK"] == pytest.approx(15.0)           # seconds -> ps
    assert out["fall"]["pi"] == pytest.approx((2.0, 0.7, 20.0))             # F, ohm -> fF, kohm
    with pytest.raises(PeerError, match="no fall figure for s0:CLK"):
        parse_elmore_output(good[:2] + good[3:], ["s0:CLK"])
    with pytest.raises(PeerError, match="unparsed"):
        parse_elmore_output(good + ["elmore rise s0/CLK = "], ["s0:CLK"])
    with pytest.raises(PeerError, match="not a number"):
        parse_elmore_output(["elmore rise s0/CLK = 1.5e-11x"] + good[1:], ["s0:CLK"])


# sink pin without capacitance
def short_ladder(c2):
    """drv:GCLK -R1- n1 -R2- s0:CLK; C1 at n1, C2 at s0 (none when c2 = 0)."""
    el = [Element("R", "R1", "drv:GCLK", "lad:1", 2.0), Element("C", "C1", "lad:1", GROUND, 3.0),
          Element("R", "R2", "lad:1", "s0:CLK", 5.0)]
    if c2:
        el.append(Element("C", "C2", "s0:CLK", GROUND, c2))
    return Net("lad", "drv:GCLK", "ICGx2_ASAP7_75t_SL",
               sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK")], elements=el)


def test_sink_with_no_capacitance_is_eliminated_and_gets_r1_c1():
    net = short_ladder(0.0)
    assert stamp(loaded_net(net, {"s0:CLK": 0.0})).eliminated == ["s0:CLK"]
    res = elmore(net, {"s0:CLK": 0.0}, 0.0)
    assert res.delays_ps["s0:CLK"] == pytest.approx(2.0 * 3.0, rel=1e-12)     # R1 C1: no current in R2
    assert res.pi == pytest.approx((0.0, 2.0, 3.0), abs=1e-12)


def test_sink_with_capacitance_is_unchanged():
    # C2 = 1 fF on the net, pin 0.5 fF, cload 0.25 fF: T_D = R1 (C1 + C2') + R2 C2'
    c2 = 1.0 + 0.5 + 0.25
    res = elmore(short_ladder(1.0), {"s0:CLK": 0.5}, 0.25)
    assert res.delays_ps["s0:CLK"] == pytest.approx(2.0 * (3.0 + c2) + 5.0 * c2, rel=1e-12)
    # the cap carried by the pin alone, none on the net: the same figure
    res_pin = elmore(short_ladder(0.0), {"s0:CLK": 1.5}, 0.25)
    assert res_pin.delays_ps["s0:CLK"] == pytest.approx(2.0 * (3.0 + c2) + 5.0 * c2, rel=1e-12)


def test_two_eliminated_nodes_in_a_row_and_a_sink_beside_a_loaded_one():
    # drv -R1- n1(C1) -R2- n2(no C) -R3- s0(no C); and n1 -R4- s1 (C 2 fF): T_D(s0) = R1 (C1 + C_s1)
    el = [Element("R", "R1", "drv:GCLK", "lad:1", 2.0), Element("C", "C1", "lad:1", GROUND, 3.0),
          Element("R", "R2", "lad:1", "lad:2", 5.0), Element("R", "R3", "lad:2", "s0:CLK", 7.0),
          Element("R", "R4", "lad:1", "s1:CLK", 11.0)]
    net = Net("lad", "drv:GCLK", "ICGx2_ASAP7_75t_SL", elements=el,
              sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK"),
                     Sink("s1:CLK", "s1", "DFFHQNx1_ASAP7_75t_R", "CLK")])
    res = elmore(net, {"s0:CLK": 0.0, "s1:CLK": 2.0})
    assert res.delays_ps["s0:CLK"] == pytest.approx(2.0 * 5.0, rel=1e-12)
    assert res.delays_ps["s1:CLK"] == pytest.approx(2.0 * 5.0 + 11.0 * 2.0, rel=1e-12)
    assert res.worst() == ("s1:CLK", pytest.approx(32.0))
