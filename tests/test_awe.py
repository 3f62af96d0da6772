"""AWE Pade fits of reduce/awe.py against closed forms (kohm, fF, ps)."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from wirereduce.circuit import GROUND, Element, Net, Sink
from wirereduce.reduce.awe import (HANKEL_COND_LIMIT, REPEATED_POLE_REL, Y0_REL, AweError, HankelError, PadeError,
                                   PadeFit, awe, awe_driving_point, awe_sink, loaded_moments, pade, sweep,
                                   worst_condition)
from wirereduce.reduce.elmore import elmore

DFF = "DFFHQNx1_ASAP7_75t_R"


def _net(name, elements, sinks):
    return Net(name, "d:Z", "ICGx2_ASAP7_75t_SL", sinks=[Sink(s, s.split(":")[0], DFF, s.split(":")[1]) for s in sinks],
               elements=[Element(*e) for e in elements])


def one_rc(r=2.0, c=3.0):
    return _net("one_rc", [("R", "R1", "d:Z", "s0:A", r), ("C", "C1", "s0:A", GROUND, c)], ["s0:A"])


def two_section_ladder(r1=1.0, c1=1.0, r2=1.0, c2=1.0):
    return _net("ladder2", [("R", "R1", "d:Z", "n:1", r1), ("C", "C1", "n:1", GROUND, c1),
                            ("R", "R2", "n:1", "s0:A", r2), ("C", "C2", "s0:A", GROUND, c2)], ["s0:A"])


def three_section_ladder():
    return _net("ladder3", [("R", "R1", "d:Z", "n:1", 1.0), ("C", "C1", "n:1", GROUND, 3.0),
                            ("R", "R2", "n:1", "n:2", 2.0), ("C", "C2", "n:2", GROUND, 1.0),
                            ("R", "R3", "n:2", "s0:A", 0.5), ("C", "C3", "s0:A", GROUND, 2.0)], ["s0:A"])


def two_branch():
    """Y = s/(1 + s) + s/(1 + 3 s): series RC branches (1 kohm, 1 fF) and (3 kohm, 1 fF) at the driver."""
    return _net("two_branch", [("R", "R1", "d:Z", "s0:A", 1.0), ("C", "C1", "s0:A", GROUND, 1.0),
                               ("R", "R2", "d:Z", "s1:A", 3.0), ("C", "C2", "s1:A", GROUND, 1.0)], ["s0:A", "s1:A"])


def small_tree():
    """d -1 kohm- n1 (4.3 fF); n1 -0.2 kohm- s2 (3 fF); n1 -1.3 kohm- s3 (1.4 fF). Found by a seeded search
    (numpy default_rng(1), trial 3) of small RC trees for a [1/2] sink fit with a pole in the right half-plane."""
    return _net("tree", [("R", "R1", "d:Z", "n:1", 1.0), ("C", "C1", "n:1", GROUND, 4.3),
                         ("R", "R2", "n:1", "s2:A", 0.2), ("C", "C2", "s2:A", GROUND, 3.0),
                         ("R", "R3", "n:1", "s3:A", 1.3), ("C", "C3", "s3:A", GROUND, 1.4)], ["s2:A", "s3:A"])


def zero_caps(net):
    return {s.node: 0.0 for s in net.sinks}


def moments_of(poles, residues, count):
    """f_k = -sum_i r_i p_i^-(k+1) of f(s) = sum_i r_i / (s - p_i)."""
    p, r = np.asarray(poles, dtype=complex), np.asarray(residues, dtype=complex)
    return np.array([np.real(-np.sum(r / p ** (k + 1))) for k in range(count)])


# closed forms
def test_one_pole_rc_against_its_closed_form():
    # H = 1 / (1 + s R C_tot), C_tot = C + pin + cload; Y = s C_tot / (1 + s R C_tot)
    r, c, pin, cload = 2.0, 3.0, 0.4, 1.1
    tau = r * (c + pin + cload)
    res = awe(one_rc(r, c), {"s0:A": pin}, cload, 1)
    assert res.modelled
    fit = res.sinks["s0:A"]
    assert fit.poles[0] == pytest.approx(-1 / tau, rel=1e-12)
    assert fit.residues[0] == pytest.approx(1 / tau, rel=1e-12)
    assert res.sink_moments["s0:A"] == pytest.approx([1.0, -tau], rel=1e-12)
    assert fit.value(0.3j) == pytest.approx(1 / (1 + 0.3j * tau), rel=1e-12)
    (rb, cb), = res.driving.branches
    assert rb == pytest.approx(r, rel=1e-12) and cb == pytest.approx(c + pin + cload, rel=1e-12)
    assert res.total_cap_ff == pytest.approx(c + pin + cload, rel=1e-12)


def test_two_pole_ladder_against_its_known_poles():
    # R1 = R2 = 1 kohm, C1 = C2 = 1 fF: D(s) = 1 + 3 s + s^2, poles (-3 +- sqrt 5) / 2 rad/ps, H(0) = 1
    fit = awe(two_section_ladder(), {"s0:A": 0.0}, 0.0, 2).sinks["s0:A"]
    want = sorted([(-3 - math.sqrt(5)) / 2, (-3 + math.sqrt(5)) / 2])
    assert sorted(fit.poles.real) == pytest.approx(want, rel=1e-12)
    assert np.all(fit.poles.imag == 0) and fit.stable
    assert fit.b == pytest.approx([1.0, 3.0, 1.0], rel=1e-12) and fit.a == pytest.approx([1.0, 0.0], abs=1e-12)
    assert fit.value(0.0) == pytest.approx(1.0, rel=1e-12)
    s = 0.7j
    assert fit.value(s) == pytest.approx(1 / (1 + 3 * s + s * s), rel=1e-12)
    assert fit.dominant() == pytest.approx(want[1], rel=1e-12)


@pytest.mark.parametrize("q", [2, 3])
def test_fit_moments_equal_the_nets_eq_h4(q):
    res = awe(three_section_ladder(), {"s0:A": 0.3}, 0.5, q)
    m = res.sink_moments["s0:A"]
    assert res.sinks["s0:A"].moments(2 * q) == pytest.approx(m, rel=1e-9)
    y = res.y_moments[1:]
    assert res.driving.fit.moments(2 * q) == pytest.approx(y, rel=1e-9)
    # the branches' capacitances sum to y_1, the total capacitance
    assert sum(c for _r, c in res.driving.branches) == pytest.approx(res.total_cap_ff, rel=1e-12)


def test_three_section_ladder_at_q3_is_the_net():
    # q = n: the fit is the net itself: poles = the generalised eigenvalues of -G_xx, C_xx
    import scipy.linalg as sla

    from wirereduce.mna import stamp
    from wirereduce.reduce.elmore import loaded_net
    net = three_section_ladder()
    pen = stamp(loaded_net(net, zero_caps(net), 0.0))         # the driver the only port
    assert pen.size == 3
    exact = np.sort(sla.eigvals(-pen.Gxx.toarray(), pen.Cxx.toarray()).real)
    fit = awe(net, zero_caps(net), 0.0, 3).sinks["s0:A"]
    assert np.sort(fit.poles.real) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("poles", [[-0.5, -2.0], [-2.0, -0.5]])
def test_dominant_pole_in_both_orders(poles):
    residues = [0.5 * -p for p in poles]           # any non-zero residues
    fit = PadeFit(what="f", q=2, tau_ps=1.0, a=np.zeros(2), b=np.zeros(3), poles=np.array(poles, dtype=complex),
                  residues=np.array(residues, dtype=complex), hankel_cond=1.0)
    assert fit.dominant() == -0.5
    # and the fit from the moments of either order finds the same dominant pole
    m = moments_of(poles, residues, 4)
    assert awe_sink(m, 2).dominant() == pytest.approx(-0.5, rel=1e-12)


def test_awe_at_q1_equals_elmore_on_a_ladder():
    net = three_section_ladder()
    caps = {"s0:A": 0.44}
    td = elmore(net, caps, 1.0).delays_ps["s0:A"]
    res = awe(net, caps, 1.0, 1)
    assert -1.0 / res.sinks["s0:A"].poles[0].real == pytest.approx(td, rel=1e-12)
    assert res.delays_ps()["s0:A"] == pytest.approx(td, rel=1e-12)


# driving point
def test_two_branch_net_recovered_exactly_by_the_y_over_s_fit():
    res = awe(two_branch(), zero_caps(two_branch()), 0.0, 2)
    assert res.y_moments == pytest.approx([0.0, 2.0, -4.0, 10.0, -28.0], abs=1e-12)
    # each sink is one pole, so its own q = 2 Hankel system is singular; the driving point is the net
    assert "d:Z" not in res.misses and res.driving.realisable
    branches = sorted(res.driving.branches)
    assert branches[0] == pytest.approx((1.0, 1.0), rel=1e-12)
    assert branches[1] == pytest.approx((3.0, 1.0), rel=1e-12)
    assert sorted(res.driving.fit.poles.real) == pytest.approx([-1.0, -1 / 3], rel=1e-12)
    s = 0.4j
    assert res.driving.value(s) == pytest.approx(s / (1 + s) + s / (1 + 3 * s), rel=1e-12)
    # the same from the moments alone
    dp = awe_driving_point([2.0, -4.0, 10.0, -28.0], 2)
    assert sorted(dp.branches) == [pytest.approx((1.0, 1.0), rel=1e-12), pytest.approx((3.0, 1.0), rel=1e-12)]


@pytest.mark.parametrize("re, unstable", [(-1e-12, 0), (0.0, 1), (1e-12, 1)])
def test_a_pole_just_either_side_of_the_axis(re, unstable):
    # Re >= 0 is unstable: a pole on the axis does not decay either
    fit = PadeFit(what="f", q=2, tau_ps=1.0, a=np.zeros(2), b=np.zeros(3), poles=np.array([-1.0, re], dtype=complex),
                  residues=np.ones(2, dtype=complex), hankel_cond=1.0)
    assert fit.unstable == unstable and fit.stable == (unstable == 0)


def test_direct_fit_of_y_has_the_plus_2414_pole():
    # the [1/2] fit of Y itself from y_0 .. y_3 = 0, 2, -4, 10: 2 s / (1 + 2 s - s^2), poles 1 +- sqrt 2
    fit = pade([0.0, 2.0, -4.0, 10.0], 2, "Y(s)")
    assert sorted(fit.poles.real) == pytest.approx([1 - math.sqrt(2), 1 + math.sqrt(2)], rel=1e-12)
    assert fit.unstable == 1 and not fit.stable
    assert fit.b == pytest.approx([1.0, 2.0, -1.0], rel=1e-12)
    assert "2.41421" in fit.unstable_text()


def test_an_unrealisable_branch_is_reported_not_clipped():
    # Y/s = -0.2/(s + 1) + 2/(s + 2): the first residue is negative, R < 0
    y = moments_of([-1.0, -2.0], [-0.2, 2.0], 4)
    dp = awe_driving_point(y, 2)
    assert not dp.realisable and len(dp.branches) == 1
    assert dp.branches[0] == pytest.approx((0.5, 1.0), rel=1e-9)
    assert len(dp.problems) == 1 and "not both positive" in dp.problems[0] and "-0.2" in dp.problems[0]


def test_a_complex_driving_point_pole_is_unrealisable():
    p = complex(-0.5, 0.8)
    y = moments_of([p, p.conjugate()], [complex(1, 0.3), complex(1, -0.3)], 4)
    dp = awe_driving_point(y, 2)
    assert not dp.realisable and dp.branches == [] and all("complex" in t for t in dp.problems)


# limits and failures
def test_singular_hankel_system_fails_naming_the_order():
    # a one-pole transfer has moments (-T)^k: its 2 x 2 Hankel matrix has rank 1
    res = awe(one_rc(), {"s0:A": 0.0}, 0.0, 1)
    m = loaded_moments(one_rc(), {"s0:A": 0.0}, 0.0, 4).sinks["s0:A"]
    assert res.modelled
    with pytest.raises(HankelError, match=r"order q = 2 is singular \(condition") as info:
        awe_sink(m, 2)
    assert info.value.q == 2 and not info.value.condition <= HANKEL_COND_LIMIT
    # in awe() it is a miss with its reason, not a crash
    res = awe(one_rc(), {"s0:A": 0.0}, 0.0, 2)
    assert not res.modelled and res.sinks["s0:A"] is None and "q = 2 is singular" in res.misses["s0:A"]


def _moments_with_condition(target):
    """Moments whose 2 x 2 Hankel matrix [[m1, m0], [m2, m1]] has condition `target`, at a time scale near 1 ps."""
    def moments(d):
        return [1.0, -1.0, 1.0 - d, -1.0 + 3 * d]

    def cond(d):
        m = moments(d)
        from wirereduce.reduce.awe import time_scale
        tau = time_scale(np.array(m), "t")
        mu = np.array(m) / tau ** np.arange(4)
        return np.linalg.cond(np.array([[mu[1], mu[0]], [mu[2], mu[1]]]))

    d = brentq(lambda d: math.log(cond(d)) - math.log(target), 1e-14, 0.5, xtol=1e-300, rtol=1e-15)
    return moments(d)


def test_hankel_condition_just_past_the_limit_fails_and_just_inside_passes():
    with pytest.raises(HankelError, match="q = 2"):
        pade(_moments_with_condition(1.1 * HANKEL_COND_LIMIT), 2)
    fit = pade(_moments_with_condition(0.9 * HANKEL_COND_LIMIT), 2)
    assert fit.hankel_cond == pytest.approx(0.9 * HANKEL_COND_LIMIT, rel=1e-3)


def test_repeated_pole_just_past_the_limit_fails():
    # H = 1 / ((1 + s)(1 + s/(1 + e))): poles -1 and -(1 + e); moments by the product of the two series (no
    # cancelling residues), so the computed poles are within about 1e-8 of these
    def moments(e):
        a = np.array([(-1.0) ** k for k in range(4)])
        b = np.array([(-1.0 / (1 + e)) ** k for k in range(4)])
        return np.convolve(a, b)[:4]
    fit = pade(moments(2 * REPEATED_POLE_REL), 2)
    assert sorted(fit.poles.real) == pytest.approx([-1 - 2 * REPEATED_POLE_REL, -1.0], rel=1e-7)
    with pytest.raises(PadeError, match="repeated pole"):
        pade(moments(0.5 * REPEATED_POLE_REL), 2)
    with pytest.raises(PadeError, match="repeated pole"):
        pade(moments(0.0), 2)                          # 1 / (1 + s)^2


@pytest.mark.parametrize("moments, q, words", [
    ([1.0, float("nan"), 1.0, -1.0], 2, "not finite"),
    ([1.0, -1.0, float("inf"), -1.0], 2, "not finite"),
    ([1.0, -1.0, 1.0], 2, "needs 4 moments, 3 given"),
    ([1.0, -1.0], 0, "not a positive integer"),
    ([1.0, -1.0], True, "not a positive integer"),
    ([1.0, -1.0], 1.0, "not a positive integer"),
    ([0.0, 0.0], 1, "no time scale"),
])
def test_garbled_moments_fail(moments, q, words):
    with pytest.raises(AweError, match=words):
        pade(moments, q)


def test_a_dc_path_to_ground_just_past_the_limit_fails():
    # a resistor R_g to ground at the sink of one_rc (R = 2 kohm): y_0 = 0.5 g / (0.5 + g) mS with g = 1 / R_g,
    # against the largest conductance 0.5 + g mS: y_0 / (0.5 + g) ~ 2 / R_g, at the limit when R_g = 2 / Y0_REL
    def net(rg):
        base = one_rc()
        return Net(base.name, base.driver, base.driver_cell, sinks=base.sinks,
                   elements=base.elements + [Element("R", "Rg", "s0:A", GROUND, rg)])
    with pytest.raises(AweError, match="draws DC current"):
        awe(net(0.9 * 2.0 / Y0_REL), {"s0:A": 0.0}, 0.0, 1)
    assert awe(net(1.1 * 2.0 / Y0_REL), {"s0:A": 0.0}, 0.0, 1).modelled
    with pytest.raises(AweError, match="draws DC current"):
        awe(net(10.0), {"s0:A": 0.0}, 0.0, 1)


def test_missing_pin_capacitance_fails():
    with pytest.raises(Exception, match="no pin capacitance"):
        awe(one_rc(), {}, 0.0, 1)


# unstable fits
def test_an_unstable_sink_fit_is_a_miss_with_its_reason():
    net = small_tree()
    res = awe(net, zero_caps(net), 0.0, 2)
    fit = res.sinks["s2:A"]
    assert fit.unstable == 1 and fit.poles.real.max() == pytest.approx(0.28598, rel=1e-4)
    assert not res.modelled and set(res.misses) == {"s2:A"}
    assert "Re >= 0" in res.misses["s2:A"] and "0.28598" in res.misses["s2:A"] and "q = 2" in res.misses["s2:A"]
    assert res.sinks["s3:A"].stable and res.driving.realisable


def test_sweep_counts_per_order():
    net = small_tree()
    rows = sweep(net, zero_caps(net), 0.0, [1, 2, 3])
    assert [r.q for r in rows] == [1, 2, 3]
    assert rows[0].modelled and rows[0].unstable_poles == 0 and rows[0].sink_cond == 1.0
    assert not rows[1].modelled and rows[1].unstable_poles == 1 and rows[1].singular == 0
    assert rows[1].sink_cond == max(rows[1].result.hankel_cond[p] for p in ("s2:A", "s3:A"))
    # q = 3 = n: every fit is the net itself (stable)
    assert rows[2].modelled, rows[2].misses


@pytest.mark.parametrize("conds, pick", [((3.0, 7.0), "b"), ((7.0, 3.0), "a"), ((5.0, 5.0), "a"),
                                         ((float("nan"), 3.0), "a"), ((3.0, float("nan")), "b")])
def test_worst_condition_in_both_orders_and_nan_first_and_last(conds, pick):
    got = worst_condition(dict(zip("ab", conds)), ["a", "b"])
    assert got[0] == pick
    with pytest.raises(AweError, match="no sink"):
        worst_condition({}, [])


# order from the sweep
def _rows(ratios):
    from wirereduce.reduce.awe import SweepRow
    return [SweepRow(q=q + 1, sink_cond=1.0, worst_sink="s", driving_cond=1.0, unstable_poles=0, singular=0,
                     misses={} if x is not None else {"s": "why"}, result=None, ratio=x)
            for q, x in enumerate(ratios)]


@pytest.mark.parametrize("ratios, stop, least", [
    ([0.5, 0.1, 0.2], 2, 2),              # rises at q = 3
    ([0.5, 0.2, 0.1], 3, 3),              # falls to the end
    ([0.1, 0.2, 0.05], 1, 3),             # unequal values in the other order: stops at 1, least at 3
    ([0.5, None, 0.1, None], 3, 3),       # q = 2 and 4 have no model: over the orders with one
    ([0.5, 0.5, 0.1], 1, 3),              # equal is not below
    ([0.1, 0.1], 1, 1),                   # a tie: the lowest q
    ([None, None], None, None),
])
def test_stop_and_least_order(ratios, stop, least):
    from wirereduce.awe_study import least_order, stop_order
    rows = _rows(ratios)
    assert stop_order(rows)[0] == stop
    assert least_order(rows) == least


@pytest.mark.parametrize("ratios", [[float("nan"), 0.1], [0.1, float("nan")]])
def test_stop_and_least_order_fail_on_nan_first_and_last(ratios):
    from wirereduce.awe_study import least_order, stop_order
    with pytest.raises(AweError, match="not a number"):
        stop_order(_rows(ratios))
    with pytest.raises(AweError, match="not a number"):
        least_order(_rows(ratios))


def test_play_sweep_on_ht1(tmp_path):
    """ht1 at q = 1, 2, 6: each order with a model is checked in ngspice and played back, q = 6 has none."""
    from pathlib import Path

    from wirereduce.options import resolve_corner
    from wirereduce.kit import get_kit
    from wirereduce.awe_study import play_sweep
    from wirereduce.sim.cache import Cache

    corner = resolve_corner(get_kit("asap7"), "ss_hot", None, None)
    case = Path(__file__).resolve().parent / "cases" / "ht1"
    got = play_sweep(case, corner, 10.0, 0.5, [1, 2, 6], workers=2, run_root=tmp_path / "runs",
                     cache=Cache(tmp_path / "cache"), models_dir=tmp_path / "models")
    rows = got.rows["rise"]
    assert [r.q for r in rows] == [1, 2, 6] and set(got.rows) == {"rise", "fall"}
    assert rows[2].ratio is None and rows[2].singular == 4 and "awe_q6_rise" not in got.checks
    assert got.compared == 4 * 2 * 2                 # 4 sinks, delay and slew, both edges
    for r, f in zip(rows, got.rows["fall"]):
        assert r.ratio == f.ratio
        assert (r.ratio is not None) == (r.modelled and f.modelled)
        if r.ratio is not None:
            assert 0 <= r.ratio < math.inf and r.ratio_at
            assert "awe_q%d_rise" % r.q in got.checks and "awe_q%d_fall" % r.q in got.checks
    assert rows[0].ratio is not None and rows[1].ratio is not None and 0 <= got.elmore_ratio < math.inf
    # q = 2 is closer to the flat net than q = 1 here (a run made for this test: 0.21 and 1.3e-4)
    assert rows[1].ratio < rows[0].ratio
    assert all(max(c["op_error"], c["ac_error_h"], c["ac_error_y"]) <= 1e-6 for c in got.checks.values())
    assert sorted(p.name for p in (tmp_path / "models").iterdir())[0].startswith("awe_q1_fall_cload0p5")


# per-sink fallback
def _fit_with_pole(real: float):
    from wirereduce.reduce.awe import PadeFit
    return PadeFit(what="f", q=2, tau_ps=1.0, a=np.zeros(2), b=np.ones(3),
                   poles=np.array([-0.5 + 0j, real + 0j]), residues=np.array([1.0 + 0j, 1.0 + 0j]), hankel_cond=1.0)


@pytest.mark.parametrize("real,order", [(1e-6, 1), (-1e-6, 2), (0.0, 1)])
def test_a_pole_just_right_of_the_axis_falls_back_and_one_just_left_does_not(real, order):
    from wirereduce.reduce.awe import highest_good
    fits = {2: _fit_with_pole(real), 1: _fit_with_pole(-0.25)}

    def fit_at(q):
        fit = fits[q]
        return fit, 1.0, "" if fit.stable else "unstable"
    got, fit, _, why = highest_good(2, fit_at)
    assert (got, why) == (order, "") and fit is fits[order]


def test_no_stable_order_keeps_the_top_order_s_reason():
    from wirereduce.reduce.awe import highest_good
    got = highest_good(3, lambda q: (None, 1e20, "singular at %d" % q))
    assert got == (3, None, 1e20, "singular at 3")


@pytest.mark.parametrize("flip", [False, True])
def test_one_sink_falls_back_to_q1_while_the_other_keeps_q(flip):
    # small_tree at q = 2: s2:A's [1/2] fit has a pole with Re > 0, s3:A's is stable; both sink orders
    net = small_tree()
    if flip:
        net.sinks.reverse()
    res = awe(net, zero_caps(net), 0.0, 2, fallback=True)
    assert res.orders["s2:A"] == 1 and res.orders["s3:A"] == 2 and not res.misses
    assert res.fell_back == ["s2:A"] + ([net.driver] if res.orders[net.driver] < 2 else [])
    assert res.sinks["s2:A"].stable and res.sinks["s2:A"].q == 1
    # the q' = 1 fit is the single pole at -1/T_D
    t_d = -res.sink_moments["s2:A"][1] / res.sink_moments["s2:A"][0]
    assert res.sinks["s2:A"].poles[0].real == pytest.approx(-1.0 / t_d, rel=1e-12)
    strict = awe(net, zero_caps(net), 0.0, 2)
    assert "s2:A" in strict.misses and strict.orders["s2:A"] == 2


def test_the_fallback_model_is_realised_and_checked_in_ngspice():
    from wirereduce.reduce.macromodel import awe_subckt, check_macromodel
    from wirereduce.sim.ngspice import session
    net = small_tree()
    text, fig = awe_subckt(net, zero_caps(net), 0.0, 2, "tree_q2", corner="ss_hot")
    assert fig["orders"]["s2:A"] == 1 and fig["orders"]["s3:A"] == 2 and fig["fell_back"][0] == "s2:A"
    assert "q' 1;" in text and "q' 2;" in text
    check = check_macromodel(text, fig, session())
    assert check["ac_error_h"] <= check["limit"] and check["ac_error_y"] <= check["limit"]
