"""Crossings, delay, slew, settling and charge of sim/measure.py against hand values.

Times are in ps and voltages in V unless a test says otherwise. Grids and levels are binary fractions, so an
interpolated crossing can be compared with `==`.
"""
import math

import numpy as np
import pytest

from wirereduce.sim.measure import MeasureError, Thresholds, charge, crossing, delay, settled, slew

VDD = 0.7
TH = Thresholds()   # 50 % delay, 10/90 % slew, derate 1


def ramp_pair(t0_in, t0_out, full=20.0, in_rising=True, out_rising=False, stop=100.0, step=0.25):
    """A common grid and two straight full-swing ramps starting at t0_in and t0_out, each `full` ps long."""
    t = np.arange(0.0, stop + step, step)

    def edge(t0, rising):
        up = np.clip((t - t0) / full, 0.0, 1.0) * VDD
        return up if rising else VDD - up
    return t, edge(t0_in, in_rising), edge(t0_out, out_rising)


# crossing
def test_crossing_on_a_grid_point():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.25, 0.5, 1.0])
    assert crossing(t, v, 0.5, True, 0.0) == 2.0


def test_crossing_between_two_time_points():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 0.25, 0.75, 1.0])
    assert crossing(t, v, 0.5, True, 0.0) == 2.5


def test_crossing_in_the_last_interval():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 0.125, 0.25, 1.0])
    assert crossing(t, v, 0.625, True, 0.0) == 3.0
    # `after` inside that last interval, before and after the crossing
    assert crossing(t, v, 0.625, True, 2.5) == 3.0
    with pytest.raises(MeasureError):
        crossing(t, v, 0.625, True, 3.5)


def test_crossing_at_realistic_scale():
    t = np.array([0.0, 10e-12, 30e-12, 31e-12])
    v = np.array([0.0, 0.0, VDD, VDD])
    assert crossing(t, v, 0.5 * VDD, True, 0.0) == pytest.approx(20e-12, rel=1e-12)


@pytest.mark.parametrize("peak, found", [(0.4999, False), (0.5001, True)])
def test_crossing_peak_just_short_of_and_just_past_the_level(peak, found):
    t = np.array([0.0, 10.0, 20.0, 30.0])
    v = np.array([0.0, peak * VDD, peak * VDD, 0.0])
    if found:
        assert 0.0 < crossing(t, v, 0.5 * VDD, True, 0.0) < 10.0
    else:
        with pytest.raises(MeasureError):
            crossing(t, v, 0.5 * VDD, True, 0.0)


@pytest.mark.parametrize("trough, found", [(0.5001, False), (0.4999, True)])
def test_crossing_trough_just_short_of_and_just_past_the_level(trough, found):
    t = np.array([0.0, 10.0, 20.0, 30.0])
    v = np.array([VDD, trough * VDD, trough * VDD, VDD])
    if found:
        assert 0.0 < crossing(t, v, 0.5 * VDD, False, 0.0) < 10.0
    else:
        with pytest.raises(MeasureError):
            crossing(t, v, 0.5 * VDD, False, 0.0)


def test_fall_then_rise():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossing(t, v, 0.5, False, 0.0) == 1.5
    assert crossing(t, v, 0.5, True, 0.0) == 3.5


def test_rise_then_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossing(t, v, 0.5, True, 0.0) == 1.5
    assert crossing(t, v, 0.5, False, 0.0) == 3.5


@pytest.mark.parametrize("v, first, second", [
    # a fast edge (1 V per step) then a slow one (0.5 V per step), and the slow one first
    ([0.0, 1.0, 1.0, 0.0, 0.0, 0.25, 0.75, 1.0], 0.5, 5.5),
    ([0.0, 0.25, 0.75, 1.0, 0.0, 0.0, 1.0, 1.0], 1.5, 5.5),
])
def test_first_of_two_rising_crossings_in_both_orders(v, first, second):
    t = np.arange(8.0)
    assert crossing(t, np.array(v), 0.5, True, 0.0) == first
    assert crossing(t, np.array(v), 0.5, True, first + 0.25) == second


def test_crossing_before_after_is_skipped_in_the_same_interval():
    t = np.array([0.0, 4.0])
    v = np.array([0.0, 1.0])
    assert crossing(t, v, 0.5, True, 1.0) == 2.0
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, True, 3.0)


@pytest.mark.parametrize("t, v", [
    ([], []),                                   # empty
    ([0.0], [0.0]),                             # single point
    ([0.0, 1.0, 2.0], [math.nan, 0.0, 1.0]),    # NaN first
    ([0.0, 1.0, 2.0], [0.0, 1.0, math.nan]),    # NaN last
    ([0.0, 1.0, 2.0], [0.0, math.inf, 1.0]),    # infinity
    ([math.nan, 1.0, 2.0], [0.0, 0.5, 1.0]),    # NaN in time
    ([0.0, 1.0, 2.0], [0.0, 1.0]),              # lengths differ
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),   # not one-dimensional
])
def test_bad_vectors_fail(t, v):
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, True, 0.0)


@pytest.mark.parametrize("t", [[0.0, 1.0, 1.0, 2.0], [0.0, 2.0, 1.0, 3.0]])
def test_time_not_strictly_increasing_fails(t):
    with pytest.raises(MeasureError):
        crossing(t, [0.0, 0.25, 0.75, 1.0], 0.5, True, 0.0)


@pytest.mark.parametrize("level, after", [(math.nan, 0.0), (0.5, math.nan), (0.5, math.inf)])
def test_level_or_start_not_finite_fails(level, after):
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, 1.0], level, True, after)


# delay
def test_delay_input_rise_output_fall():
    # input 50 % at 10 + 10 = 20 ps, output 50 % at 25.125 + 10 = 35.125 ps (between grid points)
    t, vin, vout = ramp_pair(10.0, 25.125)
    assert delay(t, vin, vout, VDD, True, False, 0.0, TH) == pytest.approx(15.125, rel=1e-12)


def test_delay_input_fall_output_rise():
    t, vin, vout = ramp_pair(40.0, 47.0, in_rising=False, out_rising=True)
    assert delay(t, vin, vout, VDD, False, True, 0.0, TH) == pytest.approx(7.0, rel=1e-12)


def test_delay_of_each_edge_of_a_rise_then_fall_run():
    t = np.arange(0.0, 100.25, 0.25)
    vin = np.interp(t, [0, 10, 30, 50, 70, 100], [0, 0, VDD, VDD, 0, 0])
    vout = np.interp(t, [0, 15, 35, 61, 81, 100], [VDD, VDD, 0, 0, VDD, VDD])
    assert delay(t, vin, vout, VDD, True, False, 0.0, TH) == pytest.approx(5.0, rel=1e-12)
    assert delay(t, vin, vout, VDD, False, True, 45.0, TH) == pytest.approx(11.0, rel=1e-12)


def test_delay_output_crossed_before_the_input_fails():
    # output falls at 10..30 ps (50 % at 20), input rises at 20..40 ps (50 % at 30)
    t, vin, vout = ramp_pair(20.0, 10.0)
    with pytest.raises(MeasureError, match="already past"):
        delay(t, vin, vout, VDD, True, False, 0.0, TH)


def test_delay_output_never_crosses_fails():
    t, vin, _ = ramp_pair(10.0, 0.0)
    vout = np.full_like(t, VDD * 0.5001)   # above 50 %, never falls through it
    with pytest.raises(MeasureError):
        delay(t, vin, vout, VDD, True, False, 0.0, TH)


@pytest.mark.parametrize("vdd", [0.0, -0.7, math.nan])
def test_delay_supply_not_positive_fails(vdd):
    t, vin, vout = ramp_pair(10.0, 25.0)
    with pytest.raises(MeasureError):
        delay(t, vin, vout, vdd, True, False, 0.0, TH)


# slew
def test_slew_rise_10_90():
    # 0 -> VDD in 80 ps from 10 ps: 10 % at 18 ps, 90 % at 82 ps
    t = np.arange(0.0, 120.25, 0.25)
    v = np.interp(t, [0, 10, 90, 120], [0, 0, VDD, VDD])
    assert slew(t, v, VDD, True, 0.0, TH) == pytest.approx(64.0, rel=1e-12)


def test_slew_fall_10_90():
    t = np.arange(0.0, 120.25, 0.25)
    v = np.interp(t, [0, 10, 50, 120], [VDD, VDD, 0, 0])
    assert slew(t, v, VDD, False, 0.0, TH) == pytest.approx(32.0, rel=1e-12)


@pytest.mark.parametrize("knots, rise, fall", [
    ([VDD, VDD, 0, 0, VDD, VDD], 64.0, 32.0),   # falls (40 ps) then rises (80 ps)
    ([0, 0, VDD, VDD, 0, 0], 32.0, 64.0),       # rises (40 ps) then falls (80 ps)
])
def test_slew_both_edges_in_both_orders(knots, rise, fall):
    # first edge 10..50 ps, second edge 100..180 ps
    t = np.arange(0.0, 200.25, 0.25)
    v = np.interp(t, [0, 10, 50, 100, 180, 200], knots)
    assert slew(t, v, VDD, True, 0.0, TH) == pytest.approx(rise, rel=1e-12)
    assert slew(t, v, VDD, False, 0.0, TH) == pytest.approx(fall, rel=1e-12)


def test_slew_with_other_thresholds():
    # 20/80 % on a 100 ps full ramp: 60 ps between the thresholds
    th = Thresholds(slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.3, slew_upper_fall=0.7)
    t = np.arange(0.0, 250.25, 0.25)
    v = np.interp(t, [0, 10, 110, 130, 230, 250], [0, 0, VDD, VDD, 0, 0])
    assert slew(t, v, VDD, True, 0.0, th) == pytest.approx(60.0, rel=1e-12)
    assert slew(t, v, VDD, False, 0.0, th) == pytest.approx(40.0, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_slew_derate_gives_the_liberty_table_value(rising):
    # Liberty: 20/80 % and derate 0.6 on a 100 ps full ramp -> 60 ps between thresholds, table value 100 ps
    th = Thresholds(slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8,
                    slew_derate=0.6)
    t = np.arange(0.0, 150.25, 0.25)
    v = np.interp(t, [0, 10, 110, 150], [0, 0, VDD, VDD] if rising else [VDD, VDD, 0, 0])
    assert slew(t, v, VDD, rising, 0.0, th) == pytest.approx(100.0, rel=1e-12)


def test_slew_derate_one_leaves_the_threshold_time():
    th = Thresholds(slew_derate=1.0)
    t = np.arange(0.0, 120.25, 0.25)
    v = np.interp(t, [0, 10, 90, 120], [0, 0, VDD, VDD])
    assert slew(t, v, VDD, True, 0.0, th) == pytest.approx(64.0, rel=1e-12)


@pytest.mark.parametrize("rising, extreme, found", [
    (True, 0.8999, False), (True, 0.9001, True),     # rise must reach 90 %
    (False, 0.1001, False), (False, 0.0999, True),   # fall must reach 10 %
])
def test_slew_edge_just_short_of_and_just_past_the_far_threshold(rising, extreme, found):
    t = np.arange(0.0, 100.25, 0.25)
    start = 0.0 if rising else VDD
    v = np.interp(t, [0, 10, 50, 100], [start, start, extreme * VDD, extreme * VDD])
    if found:
        assert slew(t, v, VDD, rising, 0.0, TH) > 0.0
    else:
        with pytest.raises(MeasureError):
            slew(t, v, VDD, rising, 0.0, TH)


# thresholds
@pytest.mark.parametrize("share", [0.0, -0.1, 1.0001, math.nan, math.inf])
@pytest.mark.parametrize("name", ["input_rise", "output_fall", "slew_upper_rise", "slew_derate"])
def test_thresholds_reject_a_share_outside_0_1(name, share):
    with pytest.raises(MeasureError):
        Thresholds(**{name: share})


def test_thresholds_accept_a_share_of_one():
    assert Thresholds(input_rise=1.0, slew_upper_fall=1.0, slew_derate=1.0).input_rise == 1.0


@pytest.mark.parametrize("kw", [
    {"slew_lower_rise": 0.9, "slew_upper_rise": 0.9},
    {"slew_lower_rise": 0.9, "slew_upper_rise": 0.1},
    {"slew_lower_fall": 0.5, "slew_upper_fall": 0.5},
    {"slew_lower_fall": 0.7, "slew_upper_fall": 0.3},
])
def test_thresholds_reject_lower_not_below_upper(kw):
    with pytest.raises(MeasureError):
        Thresholds(**kw)


# settled
@pytest.mark.parametrize("value, ok", [(VDD - 0.0069, True), (VDD - 0.0071, False),
                                       (VDD + 0.0069, True), (VDD + 0.0071, False)])
def test_settled_just_inside_and_just_outside_the_tolerance(value, ok):
    t = np.array([0.0, 10.0, 20.0])
    v = np.array([0.0, value, value])
    if ok:
        settled(t, v, 15.0, VDD, 0.007)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            settled(t, v, 15.0, VDD, 0.007)


def test_settled_reads_between_time_points():
    # v(5) = 0.35 V by interpolation: settled near 0.35 V, not near the rail
    t = np.array([0.0, 10.0])
    v = np.array([0.0, VDD])
    settled(t, v, 5.0, 0.35, 1e-9)
    with pytest.raises(MeasureError):
        settled(t, v, 5.0, VDD, 0.007)


@pytest.mark.parametrize("at", [-0.25, 20.25])
def test_settled_time_outside_the_run_fails(at):
    t = np.array([0.0, 10.0, 20.0])
    v = np.full(3, VDD)
    with pytest.raises(MeasureError, match="outside the run"):
        settled(t, v, at, VDD, 0.007)


@pytest.mark.parametrize("at", [0.0, 20.0])
def test_settled_at_the_ends_of_the_run(at):
    settled(np.array([0.0, 10.0, 20.0]), np.full(3, VDD), at, VDD, 0.007)


@pytest.mark.parametrize("at, target, tol", [(math.nan, VDD, 0.007), (5.0, math.nan, 0.007),
                                             (5.0, 0.0, math.nan)])
def test_settled_not_finite_arguments_fail(at, target, tol):
    with pytest.raises(MeasureError):
        settled(np.array([0.0, 10.0]), np.full(2, VDD), at, target, tol)


# charge
# 0 -> 2 mA over 1 ps, 2 mA for 1 ps, back to 0 over 1 ps
T_PWL = np.array([0.0, 1.0, 2.0, 3.0])
I_PWL = np.array([0.0, 2.0, 2.0, 0.0])


def test_charge_of_the_whole_run():
    assert charge(T_PWL, I_PWL, 0.0, 3.0) == 4.0            # 1 + 2 + 1 (mA x ps)


def test_charge_of_a_window_off_the_grid():
    assert charge(T_PWL, I_PWL, 0.5, 2.5) == 3.5            # 0.75 + 2 + 0.75


def test_charge_inside_one_interval():
    assert charge(T_PWL, I_PWL, 0.25, 0.75) == 0.5          # mean 1 mA over 0.5 ps


def test_charge_at_realistic_scale():
    q = charge(T_PWL * 1e-12, -I_PWL * 1e-3, 0.0, 3e-12)
    assert q == pytest.approx(-4e-15, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-0.25, 2.0), (1.0, 3.25), (-2.0, -1.0), (math.nan, 2.0)])
def test_charge_window_outside_the_run_fails(t0, t1):
    with pytest.raises(MeasureError):
        charge(T_PWL, I_PWL, t0, t1)


@pytest.mark.parametrize("t0, t1", [(1.0, 1.0), (2.0, 1.0)])
def test_charge_window_not_increasing_fails(t0, t1):
    with pytest.raises(MeasureError):
        charge(T_PWL, I_PWL, t0, t1)
