"""AWE: Pade fits of the loaded pencil's explicit moments (architecture section 6.2; second review, case 2).

Units: kohm, fF, ps; s in rad/ps. A voltage transfer H_j(s) is per V, its moment m_k in ps^k; the driving-point
admittance Y(s) is in mS, its moment y_k in mS ps^k (y_1 in fF).

Algorithm pade(f_0 .. f_2q-1, q), the [q-1/q] Pade approximant N(s)/D(s) of f(s) = sum_k f_k s^k:
1. Scale time by tau, the geometric mean of |f_k+1 / f_k| over the pairs of non-zero moments (frequency
   scaling): mu_k = f_k / tau^k is f in sigma = s tau, and its Hankel matrix is free of the time unit.
2. The denominator D(sigma) = 1 + b_1 sigma + .. + b_q sigma^q from the q x q Hankel system
       sum_{j=1..q} b_j mu_{k-j} = -mu_k,   k = q .. 2q-1                                     (eq. H1)
   Its 2-norm condition number is the figure reported; above HANKEL_COND_LIMIT the system is singular to
   working precision and the fit fails (HankelError naming the order and the condition).
3. The numerator a_i = sum_{j=0..i} b_j mu_{i-j}, i = 0 .. q-1                                      (eq. H2)
4. Poles sigma_i: the roots of D (numpy.roots); fewer than q roots fails, and so do two roots within 1e-6
   of the larger of their magnitudes (a repeated pole: residues of about 1e6 f would cancel). Residues
       rho_i = N(sigma_i) / D'(sigma_i),   f = sum_i rho_i / (sigma - sigma_i).                       (eq. H3)
5. Back to s: p_i = sigma_i / tau (rad/ps), r_i = rho_i / tau; f(s) = sum_i r_i / (s - p_i), whose moments are
   f_k = -sum_i r_i p_i^-(k+1) (eq. H4). A pole with Re >= 0 (one on the axis does not decay either) makes the
   fit unstable: it is counted and reported, never replaced.

Algorithm awe_sink(m_0 .. m_2q-1, q): pade of the sink's voltage transfer H_j(s) (steps 1-5).

Algorithm awe_driving_point(y_1 .. y_2q, q): an RC driving point draws no DC current (y_0 = 0), and a
[q-1/q] fit of Y(s) itself has a pole with Re > 0 at every q >= 2 (second review, case 2). So:
1. pade of Y(s)/s = y_1 + y_2 s + .. from y_1 .. y_2q (steps 1-5): Y(s)/s = sum_i r_i / (s - p_i).
2. Times s: Y(s) = sum_i s r_i / (s - p_i); a series RC branch to ground has Y = s C / (1 + s R C) =
   (1/R) s / (s + 1/(R C)), so                                                                       (eq. D1)
       R_i = 1 / r_i (kohm, r_i in mS),   C_i = -r_i / p_i (fF).
   A complex pole, or a real one with r_i <= 0 or p_i >= 0, gives no positive R and C: the branch is reported
   unrealisable, with its pole and residue, and is never clipped. The C_i sum to y_1 (Y/s at s = 0).

Algorithm awe(net, pin_caps, cload, q):
1. The loaded net (elmore.loaded_net: pin capacitance + cload at each sink pin; only the driver a port),
   stamped as eq. (1) (mna.stamp).
2. State moments m_0 .. m_2q (Pencil.moments); a sink pin with no capacitance was eliminated on G by mna.py and
   its moments are recover [m_k; u_k] with u_0 = 1 (the driver's unit voltage) and u_k = 0 for k >= 1.
3. Driving-point moments y_0 = G_pp + G_px m_0, y_1 = C_pp + G_px m_1, y_k = G_px m_k (k >= 2); y_0 must be zero
   to rounding (|y_0| <= 1e-9 of the largest of |G_pp| and |G_xx| entries: a driver reached through an inductor
   has G_pp = 0), else the net draws DC current and the Y(s)/s fit cannot hold it.
4. awe_sink at each sink pin; awe_driving_point at the driver. A sink whose fit is unstable or that has no fit
   at order q (a singular Hankel system, a repeated pole), or a driving point with no fit, an unstable one or an
   unrealisable branch, has no model at that order: a miss, with its reason.

Algorithm sweep(net, pin_caps, cload, orders): awe at each q, and per q the Hankel condition number (worst over
the sinks; the driving point's apart), the count of poles with Re >= 0 over the sinks, the misses.
Algorithm play_sweep(case, corner, slew, cload, orders):
1. sweep at each edge's pin capacitances (the project's Liberty at the corner: rise_capacitance,
   fall_capacitance of each sink's pin).
2. The Elmore model and, for each order with a model at both edges, the AWE model, per edge, written as
   subcircuits (macromodel.elmore_subckt, awe_subckt) and checked in ngspice (macromodel.check_macromodel).
3. Linear playback (playback.linear_jobs, section 7.5) of the flat net and every model at one slew and one cload;
   an edge's model is compared at that edge's points only (it holds that edge's pin capacitances).
4. Per model the worst ratio |model - flat| / max(5 % |flat|, 2 ps) over delay and slew, sinks and both edges
   (playback.worst: the first on a tie).
stop_order(rows): the order where the worst ratio stops falling as q grows, over the orders with a model (the
first whose next order with a model has a ratio not below its own, else the last); least_order(rows): the order
of the least worst ratio (the lowest q on a tie).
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
    """No [q-1/q] fit at this order (step 2 or 4); the Hankel condition is kept for the report."""

    def __init__(self, message: str, q: int, condition: float):
        super().__init__(message)
        self.q = q
        self.condition = condition


class HankelError(PadeError):
    """The Hankel system of eq. H1 is singular to working precision at this order."""


@dataclass
class PadeFit:
    """f(s) = N(s)/D(s) = sum_i r_i / (s - p_i), the [q-1/q] Pade approximant from f_0 .. f_2q-1."""
    what: str                      # the function fitted, as messages name it
    q: int
    tau_ps: float                  # the time scale of step 1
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
        """Eq. H4: f_k = -sum_i r_i p_i^-(k+1), k = 0 .. count-1 (real parts; the imaginary parts cancel)."""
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

    @property
    def modelled(self) -> bool:
        """Every sink and the driving point have a model at this order."""
        return not self.misses

    def delays_ps(self) -> dict[str, float]:
        """T_D,j = -m1,j (section 6.1)."""
        return {pin: float(-m[1]) for pin, m in self.sink_moments.items()}


# ---- Pade by the Hankel system --------------------------------------------------------------------------------
def _fmt_pole(p: complex) -> str:
    return "%.6g" % p.real if p.imag == 0 else "%.6g%+.6gj" % (p.real, p.imag)


def _order(q) -> int:
    if isinstance(q, bool) or not isinstance(q, (int, np.integer)) or q < 1:
        raise AweError("order q = %r is not a positive integer" % (q,))
    return int(q)


def time_scale(f: np.ndarray, what: str) -> float:
    """Step 1: the geometric mean of |f_k+1 / f_k| over the pairs of non-zero moments (ps)."""
    logs = [math.log(abs(f[k + 1] / f[k])) for k in range(len(f) - 1) if f[k] != 0 and f[k + 1] != 0]
    if not logs:
        raise AweError("%s: no two consecutive non-zero moments in %s: no time scale" % (what, list(f)))
    return math.exp(sum(logs) / len(logs))


def pade(moments, q: int, what: str = "f(s)") -> PadeFit:
    """Steps 1-5 on f_0 .. f_2q-1 (the first 2q values of `moments`)."""
    q = _order(q)
    f = np.asarray(moments, dtype=float).ravel()
    if f.size < 2 * q:
        raise AweError("%s: order q = %d needs %d moments, %d given" % (what, q, 2 * q, f.size))
    f = f[:2 * q]
    if not np.all(np.isfinite(f)):
        raise AweError("%s: a moment is not finite: %s" % (what, list(f)))
    tau = time_scale(f, what)                                                   # step 1
    mu = f / tau ** np.arange(2 * q)
    H = np.array([[mu[q + i - j] for j in range(1, q + 1)] for i in range(q)])  # step 2, eq. H1
    cond = float(np.linalg.cond(H))
    if not cond <= HANKEL_COND_LIMIT:         # a NaN or infinite condition is singular too
        raise HankelError("%s: the Hankel system of order q = %d is singular (condition %.3g, limit %g): no "
                          "[%d/%d] Pade fit" % (what, q, cond, HANKEL_COND_LIMIT, q - 1, q), q, cond)
    b = np.concatenate([[1.0], np.linalg.solve(H, -mu[q:])])
    a = np.array([sum(b[j] * mu[i - j] for j in range(i + 1)) for i in range(q)])   # step 3, eq. H2
    sigma = np.roots(b[::-1]).astype(complex)                                   # step 4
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
    rho = np.polynomial.polynomial.polyval(sigma, a) / d_at                     # eq. H3
    rho = np.where(sigma.imag == 0, rho.real, rho)
    scale = tau ** np.arange(q + 1)
    return PadeFit(what=what, q=q, tau_ps=tau, a=a * scale[:q], b=b * scale, poles=sigma / tau,
                   residues=rho / tau, hankel_cond=cond)                        # step 5


def awe_sink(moments, q: int, what: str = "H(s)") -> PadeFit:
    """The [q-1/q] fit of one sink's voltage transfer from m_0 .. m_2q-1."""
    return pade(moments, q, what)


def awe_driving_point(y, q: int, what: str = "Y(s)/s") -> DrivingPointFit:
    """Steps 1-2: `y` holds y_1 .. y_2q (mS ps^k); series RC branches (eq. D1)."""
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


# ---- AWE on the loaded pencil ----------------------------------------------------------------------------------
@dataclass
class LoadedMoments:
    """Steps 1-3 of awe: the moments of the loaded pencil."""
    sinks: dict[str, np.ndarray]      # sink pin -> m_0 .. m_count-1 of H_j(s)
    y: np.ndarray                     # y_0 .. y_count-1 of the driver port's Y(s)
    total_cap_ff: float


def loaded_moments(net: Net, pin_caps: dict[str, float], cload_ff: float, count: int) -> LoadedMoments:
    """Steps 1-3 of awe: `count` moments of every sink's H_j(s) and of the driving point's Y(s)."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise AweError("%s: %r moments asked for; at least 2" % (net.name, count))
    loaded = loaded_net(net, pin_caps, cload_ff)                                # step 1
    pen = stamp(loaded)
    if len(pen.ports) != 1:
        raise AweError("%s: the loaded pencil has ports %s; AWE drives the driver pin alone" % (net.name, pen.ports))
    m = pen.moments(count)                                                      # step 2
    try:
        sink_moments = pen.node_moments(m, [s.node for s in net.sinks])
    except KeyError as err:
        raise AweError("%s: sink %s is neither a state nor an eliminated node" % (net.name, err.args[0])) from None
    gpx = pen.Gpx.toarray()                                                     # step 3
    y = np.array([float((gpx @ m[k])[0, 0]) if pen.size else 0.0 for k in range(count)])
    gpp = float(pen.Gpp.toarray()[0, 0])
    y[0] += gpp
    y[1] += float(pen.Cpp.toarray()[0, 0])
    g_scale = max(abs(gpp), float(abs(pen.Gxx).max()) if pen.size else 0.0)
    if not abs(y[0]) <= Y0_REL * g_scale:
        raise AweError("%s: the driving point draws DC current (y_0 = %.6g mS against the pencil's largest "
                       "conductance %.6g mS): the net has a DC path to ground, which the Y(s)/s fit cannot hold"
                       % (net.name, y[0], g_scale))
    return LoadedMoments(sinks=sink_moments, y=y, total_cap_ff=loaded.total_cap_ff())


def awe(net: Net, pin_caps: dict[str, float], cload_ff: float, q: int) -> AweResult:
    """Steps 1-4."""
    q = _order(q)
    lm = loaded_moments(net, pin_caps, cload_ff, 2 * q + 1)                     # steps 1-3
    sink_moments = {pin: mk[:2 * q] for pin, mk in lm.sinks.items()}
    y = lm.y
    sinks, misses, conds = {}, {}, {}
    for pin, mk in sink_moments.items():                                        # step 4
        try:
            fit = awe_sink(mk, q, "%s: H at %s" % (net.name, pin))
        except PadeError as exc:
            sinks[pin], conds[pin] = None, exc.condition
            misses[pin] = str(exc)
            continue
        sinks[pin], conds[pin] = fit, fit.hankel_cond
        if not fit.stable:
            misses[pin] = ("%s: the [%d/%d] fit has %d pole(s) with Re >= 0 (%s rad/ps): unstable, no model at q = %d"
                           % (fit.what, q - 1, q, fit.unstable, fit.unstable_text(), q))
    driving = None
    try:
        driving = awe_driving_point(y[1:], q, "%s: Y/s at %s" % (net.name, net.driver))
        conds[net.driver] = driving.fit.hankel_cond
        if not driving.fit.stable:
            misses[net.driver] = ("%s: the fit has %d pole(s) with Re >= 0 (%s rad/ps): unstable"
                                  % (driving.fit.what, driving.fit.unstable, driving.fit.unstable_text()))
        elif not driving.realisable:
            misses[net.driver] = "%s: unrealisable: %s" % (driving.fit.what, "; ".join(driving.problems))
    except PadeError as exc:
        conds[net.driver] = exc.condition
        misses[net.driver] = str(exc)
    return AweResult(net=net.name, driving_pin=net.driver, q=q, cload_ff=float(cload_ff), pin_caps=dict(pin_caps),
                     sinks=sinks, driving=driving, misses=misses, sink_moments=sink_moments, y_moments=y,
                     hankel_cond=conds, total_cap_ff=lm.total_cap_ff)


# ---- the conditioning study --------------------------------------------------------------------------------------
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
