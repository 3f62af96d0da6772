"""IEKS moments of finite PWL sources in reduce/ieks.py (HiPRIME, Lemma 1, eqs. (5)-(6) and Table 1).

The quadrature reference keeps the time origin at 0 ps, unshifted and unscaled. On its two PWLs the ramp form
and scipy.integrate.quad differ by at most 4e-16 relative at m = 0 .. 5, far inside the 1e-9 bound.
"""
import math
import re

import numpy as np
import pytest
from scipy.integrate import quad

from wirereduce.reduce import ieks
from wirereduce.reduce.ieks import (IeksError, Pwl, check_pwl, moments, moments_checked, ramp_moments, read_pwl,
                                    zero_tolerances)

QUAD_REL = 1e-9          # u~_0 .. u~_5 against quadrature
M_QUAD = 5

# uneven PWLs from and to 0 mA (ps, mA)
UNEQUAL = ([0.0, 37.5, 41.0, 120.0, 133.25, 310.0, 587.0], [0.0, 0.8, 1.9, 0.35, 1.2, 0.6, 0.0])
JUMPS = ([12.0, 95.0, 95.0, 180.5, 260.0, 260.0, 402.0, 599.0],          # up at 95 ps, down at 260 ps
         [0.0, 0.0, 2.4, 1.1, 3.0, 0.9, 0.2, 0.0])
SPIKE = ([0.0, 203.0, 203.7, 205.1, 480.0], [0.0, 0.0, 4.2, 0.0, 0.0])    # one sample high, unequal sides
T5_STEEP = ([0.0, 300.0, 300.001, 452.0, 600.0], [0.0, 0.0, 0.2, 0.2, 0.0])  # a jump drawn as a ramp
ZERO_CASES = {"unequal_intervals": UNEQUAL, "true_jumps": JUMPS, "one_sample_spike": SPIKE, "t5_steep_jump": T5_STEEP}
QUAD_CASES = {"unequal_intervals": UNEQUAL, "true_jumps": JUMPS}


def make(points, name="pwl") -> Pwl:
    t, a = points
    return Pwl(times_ps=np.array(t, dtype=float), values_ma=np.array(a, dtype=float), source=name)


def pwl_value(t, a):
    """u(x) of the PWL away from its breakpoints: straight between points, zero outside [t_0, t_K]."""
    def u(x):
        i = int(np.searchsorted(t, x, side="right")) - 1
        if i < 0 or i >= len(t) - 1:
            return 0.0
        return a[i] + (a[i + 1] - a[i]) * (x - t[i]) / (t[i + 1] - t[i])
    return u


def quadrature_moments(pwl: Pwl, M: int) -> np.ndarray:
    """(-1)^m / m! integral t^m u(t) dt for m = 0 .. M by adaptive quadrature, the breakpoints as `points`."""
    t, a = pwl.times_ps, pwl.values_ma
    u = pwl_value(t, a)
    points = sorted(set(t[1:-1].tolist()) - {t[0], t[-1]})
    out = []
    for m in range(M + 1):
        value, _ = quad(lambda x: x ** m * u(x), t[0], t[-1], points=points, limit=200, epsabs=0.0, epsrel=1e-13)
        out.append((-1) ** m / math.factorial(m) * value)
    return np.array(out)


def quadrature_errors(pwl: Pwl, moments_of=None) -> np.ndarray:
    """|u~_m - quadrature| / |quadrature| for m = 0 .. M_QUAD; `moments_of` is ieks.moments unless given."""
    got = (moments_of or ieks.moments)(pwl, M_QUAD)[2:]
    want = quadrature_moments(pwl, M_QUAD)
    return np.abs(got - want) / np.abs(want)


def write(tmp_path, text, name="src.pwl"):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


# u~_-2 and u~_-1 vanish (Lemma 1)
@pytest.mark.parametrize("case", sorted(ZERO_CASES))
def test_minus_moments_zero_on_uneven_pwls(case):
    pwl = make(ZERO_CASES[case], case)
    check_pwl(pwl)
    u = moments(pwl, 3)
    tol = zero_tolerances(pwl)
    assert tol[-2] > 0.0 and tol[-1] > 0.0
    assert abs(u[0]) <= tol[-2], (case, u[0], tol[-2])
    assert abs(u[1]) <= tol[-1], (case, u[1], tol[-1])


def test_t5_tolerance_scaled_by_terms():
    """A rise of 0.2 mA over 1e-3 ps at 300 ps: slopes of 200 mA/ps and terms dgamma tau of 6e4 mA."""
    pwl = make(T5_STEEP, "t5")
    tol = zero_tolerances(pwl)
    tau, da, dgamma = ieks.ramp_terms(pwl)
    assert np.max(np.abs(dgamma)) == pytest.approx(200.0, rel=1e-6)
    assert tol[-1] == pytest.approx(1e-12 * (np.sum(np.abs(da)) + np.sum(np.abs(dgamma) * tau)), rel=1e-12)
    assert tol[-1] > 1e-8                       # a bound on the sum of |a_j| alone would give 4e-13


def test_ends_high_gives_nonzero_u_minus1():
    """Called below the input check: u~_-1 = a_K (the value held after the last point), far above tolerance.
    u~_-2 is the slope after tau_K minus the slope before tau_0, zero for every PWL that holds its last value."""
    pwl = make(([0.0, 40.0, 95.5, 300.0], [0.0, 1.3, 0.9, 0.7]), "ends_high")
    u = moments(pwl, 2)
    tol = zero_tolerances(pwl)
    assert u[1] == pytest.approx(0.7, rel=1e-12)
    assert abs(u[1]) > 1e6 * tol[-1]
    assert abs(u[0]) <= tol[-2]
    with pytest.raises(IeksError, match=r"^ends_high point 3: the PWL ends at 0.7 mA, not 0"):
        moments_checked(pwl, 2)


def test_ramp_left_running_gives_nonzero_u_minus2():
    """A hand case of eq. (6): 0.01 (t - 100) E(t - 100) has L = 0.01 exp(-100 s) / s^2, so u~_-2 = 0.01 mA/ps,
    u~_-1 = -1 mA, u~_0 = 0.01 x 100^2 / 2 = 50 mA ps, u~_1 = -0.01 x 100^3 / 6 mA ps^2."""
    u = ramp_moments([100.0], [0.0], [0.01], 1)
    assert u == pytest.approx([0.01, -1.0, 50.0, -0.01 * 1e6 / 6], rel=1e-14)


def test_ramp_terms_of_unequal_length_fail():
    with pytest.raises(IeksError, match=r"^flop2: tau \(2,\), da \(1,\) and dgamma \(2,\) are not three lists"):
        ramp_moments([1.0, 2.0], [0.0], [0.1, -0.1], 2, "flop2")


def test_step_hand_case():
    """2 E(t - 50): L = 2 exp(-50 s) / s, so u~_-2 = 0, u~_-1 = 2 mA, u~_0 = -100 mA ps, u~_1 = 2500 mA ps^2."""
    u = moments(make(([50.0, 50.0], [0.0, 2.0]), "step"), 1)
    assert u == pytest.approx([0.0, 2.0, -100.0, 2500.0], rel=1e-15)


# quadrature
@pytest.mark.parametrize("case", sorted(QUAD_CASES))
def test_moments_against_quadrature(case):
    pwl = make(QUAD_CASES[case], case)
    err = quadrature_errors(pwl)
    assert np.all(err <= QUAD_REL), (case, err)


def _slopes_previous_interval(times, values):
    """A wrong slope: each rise divided by the previous interval's length (the first by its own)."""
    length = np.diff(times)
    gamma = np.zeros(times.size - 1)
    for j in range(times.size - 1):
        if length[j] > 0.0:
            d = length[j - 1] if j > 0 and length[j - 1] > 0.0 else length[j]
            gamma[j] = (values[j + 1] - values[j]) / d
    return gamma


@pytest.mark.parametrize("case", sorted(QUAD_CASES))
def test_quadrature_catches_slope_on_wrong_interval(case, monkeypatch):
    pwl = make(QUAD_CASES[case], case)
    monkeypatch.setattr(ieks, "_slopes", _slopes_previous_interval)
    err = quadrature_errors(pwl)
    assert np.any(err > 1e3 * QUAD_REL), (case, err)


@pytest.mark.parametrize("where", [0, M_QUAD])
def test_quadrature_comparison_sees_first_and_last_moment(where):
    """One moment off by 1e-8 relative, the first or the last: the comparison flags it either way."""
    def off(pwl, M):
        u = moments(pwl, M).copy()
        u[where + 2] *= 1.0 + 1e-8
        return u
    err = quadrature_errors(make(UNEQUAL), off)
    assert (err > QUAD_REL).tolist() == [m == where for m in range(M_QUAD + 1)]


# moment count
def test_moment_count_limits():
    pwl = make(UNEQUAL, "unequal")
    assert moments(pwl, 0).shape == (3,)
    assert moments(pwl, 7).shape == (10,)
    with pytest.raises(IeksError, match=r"unequal: M = -1"):
        moments(pwl, -1)
    for bad in (True, 2.0, "3"):
        with pytest.raises(IeksError, match=r"unequal: moment count M = .* is not a whole number"):
            moments(pwl, bad)


def test_moment_overflow_is_an_error():
    """Times of 1e5 ps: (1e5)^l / l! passes the largest float near l = 100."""
    pwl = make(([0.0, 1e5, 2e5], [0.0, 1.0, 0.0]), "long")
    assert np.all(np.isfinite(moments(pwl, 60)))
    with pytest.raises(IeksError, match=r"long: u~_\d+ is not finite"):
        moments(pwl, 120)


# reading the PWL
GOOD = "# run: char ss_hot DFFHQNx1\n0 0\n12.5 0.75\n12.5 1.5\n40 0\n"


def test_read_good_file(tmp_path):
    path = write(tmp_path, GOOD)
    pwl = read_pwl(path)
    check_pwl(pwl)
    assert pwl.times_ps.tolist() == [0.0, 12.5, 12.5, 40.0]
    assert pwl.values_ma.tolist() == [0.0, 0.75, 1.5, 0.0]
    assert pwl.lines == [2, 3, 4, 5]
    assert pwl.header == ["run: char ss_hot DFFHQNx1"]
    assert pwl.source == str(path)


def test_read_crlf_file(tmp_path):
    path = tmp_path / "crlf.pwl"
    path.write_bytes(GOOD.replace("\n", "\r\n").encode("utf-8"))
    assert read_pwl(path).values_ma.tolist() == [0.0, 0.75, 1.5, 0.0]


@pytest.mark.parametrize("text, line, message", [
    ("# r\n0 0\n5 1\n4 0\n", 4, r"time 4.0 ps is before the previous point's 5.0 ps"),
    ("# r\n0 0\n5 nan\n9 0\n", 3, r"current nan mA is not finite"),
    ("# r\n0 0\n5 inf\n9 0\n", 3, r"current inf mA is not finite"),
    ("# r\n0 0\nnan 1\n9 0\n", 3, r"time nan ps is not finite"),
    ("# r\n0 1e-15\n5 1\n9 0\n", 2, r"starts at 1e-15 mA, not 0"),
    ("# r\n0 0\n5 1\n9 1e-15\n", 4, r"ends at 1e-15 mA, not 0"),
    ("# r\n0 0\n5 1\n9 -1e-15\n", 4, r"ends at -1e-15 mA, not 0"),
])
def test_check_fails_naming_file_and_line(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(IeksError) as info:
        check_pwl(read_pwl(path))
    assert str(info.value).startswith("%s:%d: " % (path, line)), str(info.value)
    assert re.search(message, str(info.value)), str(info.value)


@pytest.mark.parametrize("text", [
    "# r\n0 0\n5 1\n9 0\n",            # ends at exactly 0
    "# r\n0 0.0\n5 1\n9 -0\n",          # -0 == 0.0
    "# r\n0 0\n5 0\n5 1\n9 1\n9 0\n",   # jumps at both ends of a plateau
    "# r\n0 0\n9 0\n",                  # two points
    "# r\n3 0\n3 0\n",                  # two points at one time, no jump
])
def test_check_passes_just_inside(tmp_path, text):
    check_pwl(read_pwl(write(tmp_path, text)))


@pytest.mark.parametrize("text, line, message", [
    ("# r\n0 0\n5\n9 0\n", 3, r"neither a `#` comment nor `TIME_PS CURRENT_MA`"),
    ("# r\n0 0\n5 1 2\n9 0\n", 3, r"neither a `#` comment nor `TIME_PS CURRENT_MA`"),
    ("# r\n0 0\n5 1mA\n9 0\n", 3, r"is not two numbers"),
    ("# r\n0 0\n\n9 0\n", 3, r"neither a `#` comment nor `TIME_PS CURRENT_MA`"),
    ("# r\n0 0\n5 1 # peak\n9 0\n", 3, r"neither a `#` comment"),
])
def test_garbled_line_fails_naming_file_and_line(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(IeksError, match=message) as info:
        read_pwl(path)
    assert str(info.value).startswith("%s:%d: " % (path, line)), str(info.value)


@pytest.mark.parametrize("text, count", [("# r\n0 0\n", 1), ("# r only a header\n", 0), ("", 0)])
def test_fewer_than_two_points_fails(tmp_path, text, count):
    path = write(tmp_path, text)
    with pytest.raises(IeksError, match=r"^%s: %d point\(s\); a PWL source needs at least two" % (path, count)):
        check_pwl(read_pwl(path))


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.pwl"
    with pytest.raises(IeksError, match=r"^%s: PWL file not read: No such file" % path):
        read_pwl(path)


def test_non_utf8_fails_naming_line(tmp_path):
    path = tmp_path / "latin1.pwl"
    path.write_bytes(b"# run \xe9t\xe9\n0 0\n9 0\n")          # Latin-1 in the header
    with pytest.raises(IeksError, match=r"^%s:1: not UTF-8 text \(byte 0xe9, byte 7 of the line\)" % path):
        read_pwl(path)
    path.write_bytes(b"# r\n0 0\n5 1\xff\n9 0\n")
    with pytest.raises(IeksError, match=r"^%s:3: not UTF-8" % path):
        read_pwl(path)


def test_check_names_point_of_a_built_pwl():
    with pytest.raises(IeksError, match=r"^flop7 point 2: time 4.0 ps is before"):
        check_pwl(make(([0.0, 5.0, 4.0, 9.0], [0.0, 1.0, 1.0, 0.0]), "flop7"))
    with pytest.raises(IeksError, match=r"^flop7: times \(shape \(3,\)\) and values \(shape \(2,\)\)"):
        check_pwl(Pwl(np.zeros(3), np.zeros(2), "flop7"))
