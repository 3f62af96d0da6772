"""Crossings, delay, slew and charge from simulated vectors.

Crossings are interpolated linearly between time points, and thresholds are shares of the swing from the
kit Liberty header. A vector that is empty, holds NaN or never reaches a threshold raises MeasureError, and
no figure is defaulted.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# bump this when a figure's definition changes, because it is part of every cache key
MEASURE_VERSION = "measure-2"


class MeasureError(ValueError):
    """A figure that could not be measured."""


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing (0..1), from the Liberty header's *_pct attributes."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.1
    slew_upper_rise: float = 0.9
    slew_lower_fall: float = 0.1
    slew_upper_fall: float = 0.9
    slew_derate: float = 1.0

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not np.isfinite(value) or not (0.0 < value <= 1.0):
                raise MeasureError("threshold %s = %r is not a share in (0, 1]" % (name, value))
        if self.slew_lower_rise >= self.slew_upper_rise or self.slew_lower_fall >= self.slew_upper_fall:
            raise MeasureError("slew lower threshold is not below the upper threshold")


def full_ramp(slew_value: float, th: Thresholds, rising: bool) -> float:
    """Full-swing time of a straight ramp whose slew, as a Liberty table value, is `slew_value`.

    Liberty: slew x derate = time between the slew thresholds, which a straight ramp spends on
    (upper - lower) of its swing.
    """
    if not (np.isfinite(slew_value) and slew_value > 0):
        raise MeasureError("slew %r is not positive" % slew_value)
    lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if rising else (th.slew_lower_fall, th.slew_upper_fall)
    return slew_value * th.slew_derate / (hi - lo)


def _check(t: np.ndarray, v: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError("%s: time and value vectors differ in shape (%s, %s)" % (what, t.shape, v.shape))
    if len(t) < 2:
        raise MeasureError("%s: fewer than two time points" % what)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("%s: vector holds NaN or infinity" % what)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("%s: time does not strictly increase" % what)
    return t, v


def crossing(t, v, level: float, rising: bool, after: float, what: str = "signal") -> float:
    """Time of the first crossing of `level` in the given direction at or after time `after`."""
    t, v = _check(t, v, what)
    if not np.isfinite(level) or not np.isfinite(after):
        raise MeasureError("%s: level or start time is not finite" % what)
    i0 = int(np.searchsorted(t, after, side="left"))
    i0 = max(i0, 1)
    a, b = v[i0 - 1:-1], v[i0:]
    if rising:
        hits = np.nonzero((a < level) & (b >= level))[0]
    else:
        hits = np.nonzero((a > level) & (b <= level))[0]
    for k in hits:
        i = i0 + k
        tc = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
        if tc >= after:
            return float(tc)
    raise MeasureError("%s: no %s crossing of %.6g after t = %.6g" % (what, "rising" if rising else "falling",
                                                                        level, after))


def delay(t, vin, vout, vdd: float, in_rising: bool, out_rising: bool, after: float, th: Thresholds,
          what: str = "arc") -> float:
    """Input threshold crossing (first after `after`) to the first output crossing after it.

    The output must still be on its starting side of its threshold at the input's crossing; an output
    that crossed earlier (a negative delay) is not measured here and fails.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError("%s: supply %r is not positive" % (what, vdd))
    lin = (th.input_rise if in_rising else th.input_fall) * vdd
    lout = (th.output_rise if out_rising else th.output_fall) * vdd
    t_in = crossing(t, vin, lin, in_rising, after, what + " input")
    t_arr, v_arr = _check(t, vout, what + " output")
    v_at = float(np.interp(t_in, t_arr, v_arr))
    if (out_rising and v_at >= lout) or (not out_rising and v_at <= lout):
        raise MeasureError("%s: output already past its threshold at the input's crossing (t = %.6g)"
                           % (what, t_in))
    return crossing(t, vout, lout, out_rising, t_in, what + " output") - t_in


def slew(t, v, vdd: float, rising: bool, after: float, th: Thresholds, what: str = "slew") -> float:
    """Lower-to-upper threshold time of the first edge after `after`, as a Liberty table value.

    Liberty: table value x slew_derate_from_library = time between the slew thresholds, so the table
    value is the measured time divided by the derate.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError("%s: supply %r is not positive" % (what, vdd))
    if rising:
        lo, hi = th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
        t_lo = crossing(t, v, lo, True, after, what)
        t_hi = crossing(t, v, hi, True, t_lo, what)
    else:
        lo, hi = th.slew_lower_fall * vdd, th.slew_upper_fall * vdd
        t_hi = crossing(t, v, hi, False, after, what)
        t_lo = crossing(t, v, lo, False, t_hi, what)
    return abs(t_hi - t_lo) / th.slew_derate


def settled(t, v, at: float, target: float, tol: float, what: str = "signal") -> None:
    """Fail unless v(at) lies within `tol` (volts) of `target`: the next edge must start from a rail."""
    t, v = _check(t, v, what)
    if not all(np.isfinite(x) for x in (at, target, tol)) or tol < 0:
        raise MeasureError("%s: settle time, target or tolerance not finite (or tolerance negative)" % what)
    if at < t[0] or at > t[-1]:
        raise MeasureError("%s: settle time %.6g outside the run (%.6g..%.6g)" % (what, at, t[0], t[-1]))
    value = float(np.interp(at, t, v))
    if abs(value - target) > tol:
        raise MeasureError("%s: %.4g V at t = %.6g, not within %.3g V of %.4g V (not settled)"
                           % (what, value, at, tol, target))


def charge(t, i, t0: float, t1: float, what: str = "current") -> float:
    """Integral of a current over [t0, t1] by the trapezoidal rule on the simulator's own points."""
    t, i = _check(t, i, what)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("%s: window %.6g..%.6g outside the run (%.6g..%.6g)" % (what, t0, t1, t[0], t[-1]))
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, i)
    return float(np.trapezoid(vals, grid))
