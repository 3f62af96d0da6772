"""IEKS moments of finite PWL current sources (architecture section 6.5; HiPRIME (DAC 2002), section 3.2.1:
Lemma 1, eqs. (5)-(6) and Table 1; design review O4, L3, T5).

Units are the core's: t in ps, current in mA, s in rad/ps; the coefficient u~_n of s^n is in mA ps^(n+1).

A PWL source is the points (tau_0, a_0) .. (tau_K, a_K): zero before tau_0, straight between neighbouring points,
and holding a_K after tau_K, as a SPICE PWL source does. Two points at one time are a true jump there: that
zero-length interval carries no slope.

File (read_pwl): UTF-8 text; a line starting with `#` is a comment (the header naming the run that made the
file); every other line is `TIME_PS CURRENT_MA`, two numbers separated by blanks. Anything else, a blank line
too, is an error naming the file and line.

Algorithm check_pwl(pwl):
  1. times_ps and values_ma are one-dimensional, of one length, with at least two points.
  2. Every time and every value is finite.
  3. Times never decrease (equal times are a jump).
  4. The first and the last value are zero: == 0.0 as read, no tolerance (a flop's leakage is a separate DC
     source, architecture section 6.6). A PWL ending high has u~_-1 = a_K, not the zero of Lemma 1.
  Each error names the source and the offending point (file and line when read from a file).

Algorithm ramp_terms(pwl), the ramp form of eq. (5):
  1. gamma_j = (a_{j+1} - a_j) / (tau_{j+1} - tau_j) on each interval of positive length; a zero-length interval
     has gamma_j = 0 (it is a jump) (eq. (5), the first loop of Table 1).
  2. At each distinct breakpoint tau_k, with f and l the first and last point at tau_k:
       da_k     = a_l - a_f              (a_l - 0 at the first breakpoint: the PWL is zero before tau_0),
       dgamma_k = gamma_l - gamma_{f-1}  (the slope after minus the slope before; zero before tau_0 and
                                          after tau_K).
     So u(t) = sum_k [da_k E(t - tau_k) + dgamma_k (t - tau_k) E(t - tau_k)], E the unit step.

Algorithm ramp_moments(tau, da, dgamma, M), eq. (6):
  1. L(u)(s) = sum_k exp(-s tau_k) (da_k / s + dgamma_k / s^2); with exp(-s tau) = sum_l beta^(l) s^l and
     beta^(l) = (-tau)^l / l! (Table 1's beta, built as beta^(l) = beta^(l-1) (-tau) / l), the coefficient of
     s^n is
       u~_n = sum_k [da_k beta_k^(n+1) + dgamma_k beta_k^(n+2)],   n = -2 .. M,
     the da term dropped at n = -2 (a negative factorial). u~_-2 = sum_k dgamma_k, u~_-1 = sum_k (da_k -
     dgamma_k tau_k); Lemma 1: both are zero for a PWL that starts and ends at zero.
  2. Each sum is taken by math.fsum (one rounding of the whole sum); a coefficient that is not finite is an
     error (M too large for the times).

Algorithm moments(pwl, M): ramp_terms, then ramp_moments; the array holds u~_n at index n + 2. It does not check
the PWL (a test calls it on one that ends high); moments_checked runs check_pwl first.

Algorithm zero_tolerances(pwl): the round-off of the terms summed for u~_-2 and u~_-1 (design review T5),
    tol_-2 = 1e-12 sum_k |dgamma_k|,   tol_-1 = 1e-12 sum_k (|da_k| + |dgamma_k| |tau_k|).
"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ZERO_REL = 1e-12            # design review T5: the zero tests' tolerance, relative to the terms summed


class IeksError(ValueError):
    pass


@dataclass(eq=False)
class Pwl:
    """A finite PWL current source: times in ps, current in mA. `source` names where it came from (a file or a
    name); `lines` holds the file line of each point when it was read from a file; `header` the comment lines."""
    times_ps: np.ndarray
    values_ma: np.ndarray
    source: str
    lines: list[int] | None = None
    header: list[str] = field(default_factory=list)

    def point(self, i: int) -> str:
        """Where point i is: FILE:LINE when read from a file, else SOURCE point i."""
        if self.lines is not None and 0 <= i < len(self.lines):
            return "%s:%d" % (self.source, self.lines[i])
        return "%s point %d" % (self.source, i)


def read_pwl(path) -> Pwl:
    """A PWL file: `#` comment lines and `TIME_PS CURRENT_MA` lines (module docstring). Read, not checked."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise IeksError("%s: PWL file not read: %s" % (path, exc.strerror or exc)) from None
    times, values, lines, header = [], [], [], []
    for number, raw in enumerate(data.splitlines(), start=1):
        try:
            line = raw.decode("utf-8")
        except UnicodeDecodeError as exc:
            raise IeksError("%s:%d: not UTF-8 text (byte 0x%02x, byte %d of the line)"
                            % (path, number, raw[exc.start], exc.start + 1)) from None
        if line.startswith("#"):
            header.append(line[1:].strip())
            continue
        words = line.split()
        if len(words) != 2:
            raise IeksError("%s:%d: %r is neither a `#` comment nor `TIME_PS CURRENT_MA`" % (path, number, line))
        try:
            t, a = float(words[0]), float(words[1])
        except ValueError:
            raise IeksError("%s:%d: %r is not two numbers TIME_PS CURRENT_MA" % (path, number, line)) from None
        times.append(t)
        values.append(a)
        lines.append(number)
    return Pwl(times_ps=np.array(times, dtype=float), values_ma=np.array(values, dtype=float), source=str(path),
               lines=lines, header=header)


def check_pwl(pwl: Pwl) -> None:
    """Steps 1-4 of check_pwl (module docstring); an IeksError names the source and the offending point."""
    t = np.asarray(pwl.times_ps, dtype=float)
    a = np.asarray(pwl.values_ma, dtype=float)
    # Step 1
    if t.ndim != 1 or a.ndim != 1 or t.shape != a.shape:
        raise IeksError("%s: times (shape %s) and values (shape %s) are not two lists of one length"
                        % (pwl.source, t.shape, a.shape))
    if t.size < 2:
        raise IeksError("%s: %d point(s); a PWL source needs at least two" % (pwl.source, t.size))
    # Step 2
    for i in range(t.size):
        if not math.isfinite(t[i]):
            raise IeksError("%s: time %s ps is not finite" % (pwl.point(i), float(t[i])))
        if not math.isfinite(a[i]):
            raise IeksError("%s: current %s mA is not finite" % (pwl.point(i), float(a[i])))
    # Step 3
    for i in range(1, t.size):
        if t[i] < t[i - 1]:
            raise IeksError("%s: time %r ps is before the previous point's %r ps (times never decrease)"
                            % (pwl.point(i), float(t[i]), float(t[i - 1])))
    # Step 4
    if a[0] != 0.0:
        raise IeksError("%s: the PWL starts at %r mA, not 0 (a leakage current is a separate DC source)"
                        % (pwl.point(0), float(a[0])))
    if a[-1] != 0.0:
        raise IeksError("%s: the PWL ends at %r mA, not 0 (a leakage current is a separate DC source)"
                        % (pwl.point(t.size - 1), float(a[-1])))


def _slopes(times: np.ndarray, values: np.ndarray) -> np.ndarray:
    """Step 1 of ramp_terms: gamma_j on each interval (mA/ps); zero on a zero-length interval (a jump)."""
    ramp = np.diff(times) > 0.0
    gamma = np.zeros(times.size - 1)
    gamma[ramp] = (values[1:][ramp] - values[:-1][ramp]) / (times[1:][ramp] - times[:-1][ramp])
    return gamma


def ramp_terms(pwl: Pwl) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """tau_k (ps), da_k (mA) and dgamma_k (mA/ps) at each distinct breakpoint: eq. (5) as steps and ramps."""
    t = np.asarray(pwl.times_ps, dtype=float)
    a = np.asarray(pwl.values_ma, dtype=float)
    if t.ndim != 1 or t.shape != a.shape or t.size == 0:
        raise IeksError("%s: times (shape %s) and values (shape %s) are not two non-empty lists of one length"
                        % (pwl.source, t.shape, a.shape))
    # Step 1
    gamma = _slopes(t, a)
    # Step 2
    tau, da, dgamma = [], [], []
    K = t.size - 1
    f = 0
    while f <= K:
        l = f
        while l < K and t[l + 1] == t[f]:
            l += 1
        before_value = a[f] if f > 0 else 0.0
        before_slope = gamma[f - 1] if f > 0 else 0.0
        after_slope = gamma[l] if l < K else 0.0
        tau.append(t[f])
        da.append(a[l] - before_value)
        dgamma.append(after_slope - before_slope)
        f = l + 1
    return np.array(tau), np.array(da), np.array(dgamma)


def ramp_moments(tau, da, dgamma, M: int, source: str = "PWL") -> np.ndarray:
    """u~_-2 .. u~_M (index n + 2) of sum_k [da_k E(t - tau_k) + dgamma_k (t - tau_k) E(t - tau_k)] (eq. (6))."""
    if isinstance(M, bool) or not isinstance(M, numbers.Integral):
        raise IeksError("%s: moment count M = %r is not a whole number" % (source, M))
    if M < 0:
        raise IeksError("%s: M = %d; the moments run u~_-2 .. u~_M with M at least 0" % (source, M))
    tau = np.asarray(tau, dtype=float)
    da = np.asarray(da, dtype=float)
    dgamma = np.asarray(dgamma, dtype=float)
    if tau.ndim != 1 or da.shape != tau.shape or dgamma.shape != tau.shape:
        raise IeksError("%s: tau %s, da %s and dgamma %s are not three lists of one length"
                        % (source, tau.shape, da.shape, dgamma.shape))
    # Step 1: beta^(l) for l = 0 .. M + 2
    beta = [np.ones_like(tau)]
    with np.errstate(over="ignore", invalid="ignore"):        # an overflow is caught in step 2, by name
        for l in range(1, M + 3):
            beta.append(beta[-1] * (-tau) / l)
    out = np.empty(M + 3)
    for n in range(-2, M + 1):
        with np.errstate(over="ignore", invalid="ignore"):
            terms = list(dgamma * beta[n + 2])
            if n + 1 >= 0:
                terms += list(da * beta[n + 1])
        # Step 2
        value = math.fsum(terms) if all(math.isfinite(x) for x in terms) else math.nan
        if not math.isfinite(value):
            raise IeksError("%s: u~_%d is not finite (times up to %.6g ps, M = %d)"
                            % (source, n, float(np.max(np.abs(tau))) if tau.size else 0.0, M))
        out[n + 2] = value
    return out


def moments(pwl: Pwl, M: int) -> np.ndarray:
    """u~_n for n = -2 .. M at index n + 2 (mA ps^(n+1)), in the ramp form of eqs. (5)-(6); the PWL unchecked."""
    tau, da, dgamma = ramp_terms(pwl)
    return ramp_moments(tau, da, dgamma, M, pwl.source)


def moments_checked(pwl: Pwl, M: int) -> np.ndarray:
    """check_pwl, then moments."""
    check_pwl(pwl)
    return moments(pwl, M)


def zero_tolerances(pwl: Pwl) -> dict[int, float]:
    """{-2: tol_-2, -1: tol_-1}: the bounds within which u~_-2 and u~_-1 count as zero (design review T5)."""
    tau, da, dgamma = ramp_terms(pwl)
    return {-2: ZERO_REL * math.fsum(np.abs(dgamma)),
            -1: ZERO_REL * math.fsum(np.abs(da) + np.abs(dgamma) * np.abs(tau))}
