"""IEKS moments of finite PWL current sources (HiPRIME paper, section 3.2.1: Lemma 1, eqs. (5)-(6), Table 1).

Times are in ps, currents in mA and s in rad/ps, so u~_n, the coefficient of s^n, is in mA ps^(n+1). A PWL is
zero before its first point, straight between points and holds its last value after the last point, as a SPICE
PWL source does. Two points at one time are a jump, and that zero-length interval has no slope.
"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ZERO_REL = 1e-12            # of the terms summed, for the zero moments of Lemma 1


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
    """A PWL file of `#` comment lines and `TIME_PS CURRENT_MA` lines, read but not checked.

    The file is UTF-8 text. Any other line, a blank one included, raises IeksError naming the file and line.
    """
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
    """Raises IeksError, naming the source and the point, on a PWL that cannot be a finite source."""
    t = np.asarray(pwl.times_ps, dtype=float)
    a = np.asarray(pwl.values_ma, dtype=float)

    # shape
    if t.ndim != 1 or a.ndim != 1 or t.shape != a.shape:
        raise IeksError("%s: times (shape %s) and values (shape %s) are not two lists of one length"
                        % (pwl.source, t.shape, a.shape))
    if t.size < 2:
        raise IeksError("%s: %d point(s); a PWL source needs at least two" % (pwl.source, t.size))

    # finite values
    for i in range(t.size):
        if not math.isfinite(t[i]):
            raise IeksError("%s: time %s ps is not finite" % (pwl.point(i), float(t[i])))
        if not math.isfinite(a[i]):
            raise IeksError("%s: current %s mA is not finite" % (pwl.point(i), float(a[i])))

    # times never decrease
    for i in range(1, t.size):
        if t[i] < t[i - 1]:
            raise IeksError("%s: time %r ps is before the previous point's %r ps (times never decrease)"
                            % (pwl.point(i), float(t[i]), float(t[i - 1])))

    # the ends are compared with exactly 0.0, because a PWL that ends high has u~_-1 = a_K and breaks Lemma 1
    if a[0] != 0.0:
        raise IeksError("%s: the PWL starts at %r mA, not 0 (a leakage current is a separate DC source)"
                        % (pwl.point(0), float(a[0])))
    if a[-1] != 0.0:
        raise IeksError("%s: the PWL ends at %r mA, not 0 (a leakage current is a separate DC source)"
                        % (pwl.point(t.size - 1), float(a[-1])))


def _slopes(times: np.ndarray, values: np.ndarray) -> np.ndarray:
    """gamma_j on each interval (mA/ps); zero on a zero-length interval (a jump)."""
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
    gamma = _slopes(t, a)

    # step and slope change at each distinct breakpoint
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

    # beta^(l) = (-tau)^l / l!, l = 0 .. M + 2
    beta = [np.ones_like(tau)]
    with np.errstate(over="ignore", invalid="ignore"):        # an overflow is caught below, by name
        for l in range(1, M + 3):
            beta.append(beta[-1] * (-tau) / l)

    # coefficients, each summed with one rounding
    out = np.empty(M + 3)
    for n in range(-2, M + 1):
        with np.errstate(over="ignore", invalid="ignore"):
            terms = list(dgamma * beta[n + 2])
            if n + 1 >= 0:
                terms += list(da * beta[n + 1])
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
    """{-2: tol_-2, -1: tol_-1}, the round-off of the terms summed for u~_-2 and u~_-1, within which each counts
    as zero."""
    tau, da, dgamma = ramp_terms(pwl)
    return {-2: ZERO_REL * math.fsum(np.abs(dgamma)),
            -1: ZERO_REL * math.fsum(np.abs(da) + np.abs(dgamma) * np.abs(tau))}
