"""AWE: Pade fits of the explicit moments of the loaded net, at each sink pin and at the driving point.

Units are kohm, fF and ps, with s in rad/ps. A sink's voltage transfer H_j(s) is per V, so its moment m_k is in
ps^k. The driving-point admittance Y(s) is in mS and its moment y_k in mS ps^k (y_1 in fF).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..circuit import Net
from ..mna import stamp
from .elmore import loaded_net

HANKEL_COND_LIMIT = 1e12      # beyond it the Hankel solve keeps under four digits (eps 2.2e-16)
Y0_REL = 1e-9                 # |y_0| against the largest conductance: no DC path to ground
REPEATED_POLE_REL = 1e-6      # two poles this close (relative): residues ~1e6 x f cancel, six digits lost


class AweError(ValueError):
    """An input that AWE cannot fit: moments missing, not finite, or a net that draws DC current."""


class PadeError(AweError):
    """No [q-1/q] fit at this order; the Hankel condition is kept for the report."""

    def __init__(self, message: str, q: int, condition: float):
        super().__init__(message)
        self.q = q
        self.condition = condition


class HankelError(PadeError):
    """The Hankel system of the denominator is singular to working precision at this order."""


@dataclass
class PadeFit:
    """f(s) = N(s)/D(s) = sum_i r_i / (s - p_i), the [q-1/q] Pade approximant from f_0 .. f_2q-1."""
    what: str                      # the function fitted, as messages name it
    q: int
    tau_ps: float                  # frequency-scaling time
    a: np.ndarray                  # numerator, ascending powers of s (units of f_k / ps^k)
    b: np.ndarray                  # denominator, ascending, b_0 = 1 (ps^k)
    poles: np.ndarray              # rad/ps, complex
    residues: np.ndarray           # complex
    hankel_cond: float

    @property
    def unstable(self) -> int:
        """Poles with Re >= 0."""
        return int(np.count_nonzero(self.poles.real >= 0))

    @property
    def stable(self) -> bool:
        return self.unstable == 0

    def value(self, s: complex) -> complex:
        """sum_i r_i / (s - p_i) at s (rad/ps)."""
        return complex(np.sum(self.residues / (s - self.poles)))

    def moments(self, count: int) -> np.ndarray:
        """f_k = -sum_i r_i p_i^-(k+1), k = 0 .. count-1 (real parts; the imaginary parts cancel)."""
        k = np.arange(count)[:, None]
        return np.real(-np.sum(self.residues[None, :] / self.poles[None, :] ** (k + 1), axis=1))

    def dominant(self) -> complex:
        """The pole of least |p| (the slowest); the first in the order of `poles` on a tie."""
        return complex(self.poles[int(np.argmin(np.abs(self.poles)))])

    def unstable_text(self) -> str:
        bad = [p for p in self.poles if p.real >= 0]
        return ", ".join(_fmt_pole(p) for p in bad)


@dataclass
class DrivingPointFit:
    """Y(s) = s x (the [q-1/q] fit of Y(s)/s) = sum_i s C_i / (1 + s R_i C_i)."""
    fit: PadeFit
    branches: list[tuple[float, float]]       # (R kohm, C fF), one per pole, where realisable
    problems: list[str]                       # why a pole gives no positive R and C

    @property
    def realisable(self) -> bool:
        return not self.problems and len(self.branches) == self.fit.q

    def value(self, s: complex) -> complex:
        """Y(s) in mS from the fit: s x sum_i r_i / (s - p_i)."""
        return s * self.fit.value(s)


@dataclass
class AweResult:
    net: str
    driving_pin: str
    q: int
    cload_ff: float
    pin_caps: dict[str, float]
    sinks: dict[str, PadeFit | None]          # sink pin -> fit, None where there is none (PadeError)
    driving: DrivingPointFit | None
    misses: dict[str, str]                    # sink pin (or the driver pin) -> reason it has no model at q
    sink_moments: dict[str, np.ndarray]       # m_0 .. m_2q-1 per sink pin
    y_moments: np.ndarray                     # y_0 .. y_2q of the driver port
    hankel_cond: dict[str, float]             # per sink pin and the driver pin, also where singular
    total_cap_ff: float
    orders: dict[str, int] = field(default_factory=dict)   # pin -> the order q' of its fit, q' <= q
    fallback: bool = False                    # each pin took the highest stable order up to q

    @property
    def fell_back(self) -> list[str]:
        """Pins whose fit is of an order below q."""
        return [pin for pin, order in self.orders.items() if order < self.q]

    @property
    def modelled(self) -> bool:
        """Every sink and the driving point have a model at this order."""
        return not self.misses

    def delays_ps(self) -> dict[str, float]:
        """T_D,j = -m1,j at each sink pin."""
        return {pin: float(-m[1]) for pin, m in self.sink_moments.items()}


def _fmt_pole(p: complex) -> str:
    return "%.6g" % p.real if p.imag == 0 else "%.6g%+.6gj" % (p.real, p.imag)


def _order(q) -> int:
    if isinstance(q, bool) or not isinstance(q, (int, np.integer)) or q < 1:
        raise AweError("order q = %r is not a positive integer" % (q,))
    return int(q)


def time_scale(f: np.ndarray, what: str) -> float:
    """The geometric mean of |f_k+1 / f_k| over the pairs of non-zero moments (ps)."""
    logs = [math.log(abs(f[k + 1] / f[k])) for k in range(len(f) - 1) if f[k] != 0 and f[k + 1] != 0]
    if not logs:
        raise AweError("%s: no two consecutive non-zero moments in %s: no time scale" % (what, list(f)))
    return math.exp(sum(logs) / len(logs))


def pade(moments, q: int, what: str = "f(s)") -> PadeFit:
    """The [q-1/q] Pade approximant of f(s) = sum_k f_k s^k from the first 2q values of `moments`.

    Raises HankelError where the Hankel condition is above HANKEL_COND_LIMIT, and PadeError on a repeated pole or
    a denominator with fewer than q roots. Poles with Re >= 0 are kept and counted, never replaced.
    """
    q = _order(q)
    f = np.asarray(moments, dtype=float).ravel()
    if f.size < 2 * q:
        raise AweError("%s: order q = %d needs %d moments, %d given" % (what, q, 2 * q, f.size))
    f = f[:2 * q]
    if not np.all(np.isfinite(f)):
        raise AweError("%s: a moment is not finite: %s" % (what, list(f)))

    # frequency scaling, sigma = s tau
    tau = time_scale(f, what)
    mu = f / tau ** np.arange(2 * q)

    # denominator from the hankel system
    H = np.array([[mu[q + i - j] for j in range(1, q + 1)] for i in range(q)])
    cond = float(np.linalg.cond(H))
    if not cond <= HANKEL_COND_LIMIT:         # a NaN or infinite condition is singular too
        raise HankelError("%s: the Hankel system of order q = %d is singular (condition %.3g, limit %g): no "
                          "[%d/%d] Pade fit" % (what, q, cond, HANKEL_COND_LIMIT, q - 1, q), q, cond)
    b = np.concatenate([[1.0], np.linalg.solve(H, -mu[q:])])

    # numerator
    a = np.array([sum(b[j] * mu[i - j] for j in range(i + 1)) for i in range(q)])

    # poles and residues
    sigma = np.roots(b[::-1]).astype(complex)
    if len(sigma) != q:
        raise PadeError("%s: the denominator of order q = %d has %d roots (b_q = %.3g)" % (what, q, len(sigma), b[-1]),
                        q, cond)
    gap = min((abs(sigma[i] - sigma[j]) / max(abs(sigma[i]), abs(sigma[j])) for i in range(q)
               for j in range(i + 1, q)), default=math.inf)
    if not gap > REPEATED_POLE_REL:
        raise PadeError("%s: a repeated pole at order q = %d (poles %s rad/ps, two %.3g apart relative, limit %g): "
                        "no residues" % (what, q, ", ".join(_fmt_pole(s / tau) for s in sigma), gap,
                                         REPEATED_POLE_REL), q, cond)
    d_at = np.polynomial.polynomial.polyval(sigma, np.polynomial.polynomial.polyder(b))
    rho = np.polynomial.polynomial.polyval(sigma, a) / d_at
    rho = np.where(sigma.imag == 0, rho.real, rho)

    # back to s
    scale = tau ** np.arange(q + 1)
    return PadeFit(what=what, q=q, tau_ps=tau, a=a * scale[:q], b=b * scale, poles=sigma / tau,
                   residues=rho / tau, hankel_cond=cond)


def awe_sink(moments, q: int, what: str = "H(s)") -> PadeFit:
    """The [q-1/q] fit of one sink's voltage transfer from m_0 .. m_2q-1."""
    return pade(moments, q, what)


def awe_driving_point(y, q: int, what: str = "Y(s)/s") -> DrivingPointFit:
    """Series RC branches of the driving point from `y` = y_1 .. y_2q (mS ps^k).

    An RC driving point draws no DC current, and a [q-1/q] fit of Y(s) itself has a pole with Re > 0 at every
    q >= 2. Y(s)/s is fitted instead, and a pole p with residue r gives R = 1/r and C = -r/p. A pole that gives
    no positive R and C is listed in `problems`, never clipped.
    """
    fit = pade(y, q, what)
    branches, problems = [], []
    for p, r in zip(fit.poles, fit.residues):
        if p.imag != 0:
            problems.append("pole %s rad/ps is complex: no series RC branch" % _fmt_pole(p))
        elif not (p.real < 0 and complex(r).real > 0):
            problems.append("pole %.6g rad/ps with residue %.6g mS gives R = %.6g kohm, C = %.6g fF, not both "
                            "positive" % (p.real, complex(r).real, 1.0 / complex(r).real if r != 0 else math.inf,
                                          -complex(r).real / p.real if p.real != 0 else math.inf))
        else:
            rr = complex(r).real
            branches.append((1.0 / rr, float(-rr / p.real)))
    return DrivingPointFit(fit=fit, branches=branches, problems=problems)


@dataclass
class LoadedMoments:
    """Moments of the loaded pencil."""
    sinks: dict[str, np.ndarray]      # sink pin -> m_0 .. m_count-1 of H_j(s)
    y: np.ndarray                     # y_0 .. y_count-1 of the driver port's Y(s)
    total_cap_ff: float


def loaded_moments(net: Net, pin_caps: dict[str, float], cload_ff: float, count: int) -> LoadedMoments:
    """`count` moments of every sink's H_j(s) and of the driving point's Y(s); AweError where the net draws DC
    current."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise AweError("%s: %r moments asked for; at least 2" % (net.name, count))
    loaded = loaded_net(net, pin_caps, cload_ff)
    pen = stamp(loaded)
    if len(pen.ports) != 1:
        raise AweError("%s: the loaded pencil has ports %s; AWE drives the driver pin alone" % (net.name, pen.ports))

    # sink moments
    m = pen.moments(count)
    try:
        sink_moments = pen.node_moments(m, [s.node for s in net.sinks])
    except KeyError as err:
        raise AweError("%s: sink %s is neither a state nor an eliminated node" % (net.name, err.args[0])) from None

    # driving-point moments
    gpx = pen.Gpx.toarray()
    y = np.array([float((gpx @ m[k])[0, 0]) if pen.size else 0.0 for k in range(count)])
    gpp = float(pen.Gpp.toarray()[0, 0])
    y[0] += gpp
    y[1] += float(pen.Cpp.toarray()[0, 0])

    # y_0 is judged against G_xx too, because a driver reached through an inductor has G_pp = 0
    g_scale = max(abs(gpp), float(abs(pen.Gxx).max()) if pen.size else 0.0)
    if not abs(y[0]) <= Y0_REL * g_scale:
        raise AweError("%s: the driving point draws DC current (y_0 = %.6g mS against the pencil's largest "
                       "conductance %.6g mS): the net has a DC path to ground, which the Y(s)/s fit cannot hold"
                       % (net.name, y[0], g_scale))
    return LoadedMoments(sinks=sink_moments, y=y, total_cap_ff=loaded.total_cap_ff())


def _sink_fit(moments, q: int, what: str):
    """(fit or None, Hankel condition, why it gives no model at q or "")."""
    try:
        fit = awe_sink(moments, q, what)
    except PadeError as exc:
        return None, exc.condition, str(exc)
    if not fit.stable:
        return fit, fit.hankel_cond, ("%s: the [%d/%d] fit has %d pole(s) with Re >= 0 (%s rad/ps): unstable, no "
                                      "model at q = %d" % (fit.what, q - 1, q, fit.unstable, fit.unstable_text(), q))
    return fit, fit.hankel_cond, ""


def _driving_fit(y, q: int, what: str):
    """(fit or None, Hankel condition, why it gives no model at q or "") of the driving point."""
    try:
        driving = awe_driving_point(y, q, what)
    except PadeError as exc:
        return None, exc.condition, str(exc)
    if not driving.fit.stable:
        return driving, driving.fit.hankel_cond, ("%s: the fit has %d pole(s) with Re >= 0 (%s rad/ps): unstable"
                                                  % (driving.fit.what, driving.fit.unstable,
                                                     driving.fit.unstable_text()))
    if not driving.realisable:
        return driving, driving.fit.hankel_cond, "%s: unrealisable: %s" % (driving.fit.what,
                                                                          "; ".join(driving.problems))
    return driving, driving.fit.hankel_cond, ""


def highest_good(q: int, fit_at, lowest: int = 1) -> tuple[int, object, float, str]:
    """The highest order q' in lowest .. q at which `fit_at(q')` gives a model: (q', fit, condition, "").

    `fit_at` returns (fit, condition, why) with why = "" for a model. Where no such order gives one, the result
    is order q's (q, fit, condition, why)."""
    first = None
    for order in range(q, lowest - 1, -1):
        fit, condition, why = fit_at(order)
        if first is None:
            first = (q, fit, condition, why)
        if not why:
            return order, fit, condition, ""
    return first


def awe(net: Net, pin_caps: dict[str, float], cload_ff: float, q: int, fallback: bool = False) -> AweResult:
    """AWE at order q; a sink or driving point with no model is in `misses`, with its reason.

    With `fallback`, each sink and the driving point take the highest order q' <= q whose fit is stable (and,
    at the driving point, realisable), as RICE does; q' = 1 is a single pole at -1/T_D, stable on every RC net.
    """
    q = _order(q)
    lm = loaded_moments(net, pin_caps, cload_ff, 2 * q + 1)
    sink_moments = {pin: mk[:2 * q] for pin, mk in lm.sinks.items()}
    y = lm.y
    lowest = 1 if fallback else q

    # sink fits
    sinks, misses, conds, orders = {}, {}, {}, {}
    for pin, mk in sink_moments.items():
        what = "%s: H at %s" % (net.name, pin)
        order, fit, condition, why = highest_good(q, lambda k: _sink_fit(mk, k, what), lowest)
        sinks[pin], conds[pin], orders[pin] = fit, condition, order
        if why:
            misses[pin] = why

    # driving-point fit
    what = "%s: Y/s at %s" % (net.name, net.driver)
    order, driving, condition, why = highest_good(q, lambda k: _driving_fit(y[1:], k, what), lowest)
    conds[net.driver], orders[net.driver] = condition, order
    if why:
        misses[net.driver] = why
    return AweResult(net=net.name, driving_pin=net.driver, q=q, cload_ff=float(cload_ff), pin_caps=dict(pin_caps),
                     sinks=sinks, driving=driving, misses=misses, sink_moments=sink_moments, y_moments=y,
                     hankel_cond=conds, total_cap_ff=lm.total_cap_ff, orders=orders, fallback=fallback)


@dataclass
class SweepRow:
    q: int
    sink_cond: float               # worst Hankel condition over the sinks (also where singular)
    worst_sink: str                # the sink of that condition (the first in the net's order on a tie)
    driving_cond: float
    unstable_poles: int            # poles with Re >= 0 over the sinks' fits
    singular: int                  # sinks with no fit (a singular Hankel system or a repeated pole)
    misses: dict[str, str]
    result: AweResult = field(repr=False)
    ratio: float | None = None     # worst linear-playback ratio (play_sweep)
    ratio_at: str = ""

    @property
    def modelled(self) -> bool:
        return not self.misses


def worst_condition(conds: dict[str, float], pins: list[str]) -> tuple[str, float]:
    """The pin of the largest condition among `pins`; the first on a tie; a NaN counts as the largest (it is
    singular), and an empty list fails."""
    if not pins:
        raise AweError("no sink: no worst Hankel condition")
    best = None
    for pin in pins:
        c = conds[pin]
        key = math.inf if math.isnan(c) else c
        if best is None or key > best[2]:
            best = (pin, c, key)
    return best[0], best[1]


def sweep(net: Net, pin_caps: dict[str, float], cload_ff: float, orders=range(1, 11)) -> list[SweepRow]:
    """AWE at each order; one row per q."""
    rows = []
    for q in orders:
        res = awe(net, pin_caps, cload_ff, q)
        sink_pins = [s.node for s in net.sinks]
        pin, cond = worst_condition(res.hankel_cond, sink_pins)
        rows.append(SweepRow(q=q, sink_cond=cond, worst_sink=pin, driving_cond=res.hankel_cond[net.driver],
                             unstable_poles=sum(f.unstable for f in res.sinks.values() if f is not None),
                             singular=sum(1 for f in res.sinks.values() if f is None), misses=dict(res.misses),
                             result=res))
    return rows
