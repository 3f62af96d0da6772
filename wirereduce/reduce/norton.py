"""Norton currents of a block with its ports shorted, by IEKS, and their check against ngspice.

This is step A2.2 of Figure 2 of the HiPRIME paper (section 3.2, eqs. (4) and (7)). Units are G in mS, C in fF
(nH on inductor rows), t and h in ps, current in mA and voltage in V. A sink draws its PWL current, delayed by
delay_ps and scaled by its multiplicity, out of a node of the block. i_N is the current that flows out of the
short into the block at each port, positive while the sinks draw, and the Norton source of step A2.3 draws the
same i_N out of the port node of the reduced model. ngspice's branch current of the 0 V source from a port to
ground reads -i_N.
"""
from __future__ import annotations

import math
import numbers
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import bounds, mna
from ..factor import dense_lu, sparse_lu
from ..circuit import GROUND, Block, CircuitError
from ..spice import SpiceError, spice_node
from ..units import UnitError, ampere_to_ma, s_to_ps, spice_ps, spice_si
from . import ieks
from .ieks import IeksError, Pwl

DEFLATION_REL = 1e-10        # of the largest starting column's norm
BOUND_SHARE = bounds.NORTON_SHARE
STEP_WHOLE_REL = 1e-9        # t_stop must be a whole number of steps h within this
T_END_TOL_PS = 1e-3          # ngspice's last time point may fall short of t_stop by rounding
TMAX_SHARE = 0.5             # ngspice's tmax = h/2 unless the caller states another
PAIRS_A_LINE = 4             # PWL points a deck line; the rest on `+` continuation lines
DECK = Path(__file__).resolve().parents[1] / "decks" / "shorted_block.sp"


class NortonError(ValueError):
    pass


@dataclass(frozen=True)
class Sink:
    """A current drawn out of `node`: the PWL (mA over ps) shifted by delay_ps, times multiplicity."""
    node: str
    pwl: Pwl
    multiplicity: int
    delay_ps: float

    def label(self, j: int) -> str:
        return "sink %d (%s on node %s)" % (j, self.pwl.source, self.node)


@dataclass(eq=False)
class NortonResult:
    block: str
    ports: list[str]
    times_ps: np.ndarray             # (nt,) = n h
    currents_ma: np.ndarray          # (nt, p): i_N, the current from the short into the block at each port
    V: np.ndarray = field(repr=False)   # (n, k) the IEKS basis
    figures: dict = field(default_factory=dict)


def _as_sinks(sinks) -> list[Sink]:
    out = []
    for j, s in enumerate(sinks):
        if isinstance(s, Sink):
            out.append(s)
            continue
        try:
            node, pwl, mult, delay = s
        except (TypeError, ValueError):
            raise NortonError("sink %d: %r is not (node, Pwl, multiplicity, delay_ps)" % (j, s)) from None
        out.append(Sink(node, pwl, mult, delay))
    return out


def _positive(x, what: str, who: str) -> float:
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, numbers.Real) or not math.isfinite(x) or x <= 0:
        raise NortonError("%s: %s = %r is not a finite positive number" % (who, what, x))
    return float(x)


def _steps(h_ps, t_stop_ps, who: str) -> int:
    h = _positive(h_ps, "step h (ps)", who)
    t_stop = _positive(t_stop_ps, "t_stop (ps)", who)
    n = round(t_stop / h)
    if n < 1 or abs(n * h - t_stop) > STEP_WHOLE_REL * t_stop:
        raise NortonError("%s: t_stop %r ps is not a whole number of steps h = %r ps" % (who, t_stop, h))
    return int(n)


def check_sinks(block: Block, sinks) -> list[Sink]:
    """The sinks as Sink, checked against the block; every error names the block and the sink."""
    if not isinstance(block, Block):
        raise NortonError("%r is not a circuit.Block (a net with explicit ports)" % (block,))
    if not block.ports:
        raise NortonError("%s: the block has no ports; its Norton currents flow at ports" % block.name)
    sinks = _as_sinks(sinks)
    nodes = set(block.nodes())
    for j, s in enumerate(sinks):
        who = "%s: sink %d on node %s" % (block.name, j, s.node)
        if s.node == GROUND:
            raise NortonError("%s: a sink on ground draws nothing from the block" % who)
        if s.node not in nodes:
            raise NortonError("%s: the block has no node %s" % (who, s.node))
        if not isinstance(s.pwl, Pwl):
            raise NortonError("%s: %r is not an ieks.Pwl" % (who, s.pwl))
        try:
            ieks.check_pwl(s.pwl)
        except IeksError as err:
            raise NortonError("%s: %s" % (who, err)) from None
        m = s.multiplicity
        if isinstance(m, (bool, np.bool_)) or not isinstance(m, numbers.Integral) or m < 1:
            raise NortonError("%s (%s): multiplicity %r is not a whole number >= 1" % (who, s.pwl.source, m))
        d = s.delay_ps
        if isinstance(d, (bool, np.bool_)) or not isinstance(d, numbers.Real) or not math.isfinite(d):
            raise NortonError("%s (%s): delay %r ps is not a finite number" % (who, s.pwl.source, d))
        first = float(s.pwl.times_ps[0]) + float(d)
        if first < 0.0:
            raise NortonError("%s (%s): its first breakpoint lies at %r ps after the delay of %r ps, before 0 ps, "
                              "where the block rests and the run starts" % (who, s.pwl.source, first, float(d)))
    return sinks


def delayed(pwl: Pwl, delay_ps: float) -> Pwl:
    """The PWL shifted later by delay_ps."""
    return Pwl(times_ps=np.asarray(pwl.times_ps, dtype=float) + float(delay_ps),
               values_ma=np.asarray(pwl.values_ma, dtype=float).copy(), source=pwl.source, lines=pwl.lines,
               header=list(pwl.header))


def pwl_at(pwl: Pwl, t) -> np.ndarray:
    """u(t) of a PWL: zero before its first point, straight between points, its last value after the last one;
    right-continuous at a jump (two points at one time: the later one's value)."""
    tp = np.asarray(pwl.times_ps, dtype=float)
    ap = np.asarray(pwl.values_ma, dtype=float)
    t = np.asarray(t, dtype=float)
    i = np.searchsorted(tp, t, side="right") - 1
    out = np.zeros(t.shape)
    last = i >= tp.size - 1
    out[last] = ap[-1]
    mid = (i >= 0) & ~last
    k = i[mid]
    # tp[k] <= t < tp[k+1], so the interval has positive length
    out[mid] = ap[k] + (ap[k + 1] - ap[k]) * (t[mid] - tp[k]) / (tp[k + 1] - tp[k])
    return out


def sink_matrices(pencil: mna.Pencil, sinks: list[Sink], name: str) -> tuple[np.ndarray, np.ndarray]:
    """B' (n x nsrc) in the states' rows and D (p x nsrc) straight to the ports, per mA of each sink's PWL."""
    n, p = pencil.size, len(pencil.ports)
    Bx = np.zeros((n, len(sinks)))
    D = np.zeros((p, len(sinks)))
    state = {s: i for i, s in enumerate(pencil.states) if not s.startswith("i(")}
    port = {s: k for k, s in enumerate(pencil.ports)}
    elim = {s: e for e, s in enumerate(pencil.eliminated)}
    # an injection b at an eliminated node e reaches the kept rows as S R_e^T b, with R_e its row of the
    # recovery map and S = -1 on inductor rows because G is [N E; -E^T 0]
    sign = np.array([-1.0 if s.startswith("i(") else 1.0 for s in pencil.states])
    for j, s in enumerate(sinks):
        b = -float(s.multiplicity)            # current injected into the node per mA of the PWL
        if s.node in state:
            Bx[state[s.node], j] = b
        elif s.node in port:                  # straight into the short
            D[port[s.node], j] = -b
        elif s.node in elim:
            row = pencil.recover.getrow(elim[s.node]).toarray().ravel()
            Bx[:, j] = sign * row[:n] * b
            D[:, j] = -row[n:] * b
        else:
            raise NortonError("%s: %s: node %s is no state, port or eliminated node of the pencil"
                              % (name, s.label(j), s.node))
    return Bx, D


def source_moments(pwls: list[Pwl], M: int, name: str) -> tuple[np.ndarray, float]:
    """u''_j,m = u~_j,m / T^(m+1) (nsrc x M) of the delayed PWLs, and T (ps), their latest breakpoint.

    The scale by T leaves the span of the moment vectors unchanged and keeps vectors of different m at
    comparable norms.
    """
    latest = max((float(np.max(p.times_ps)) for p in pwls), default=0.0)
    T = latest if latest > 0.0 else 1.0
    U = np.zeros((len(pwls), M))
    for j, pwl in enumerate(pwls):
        # u~_-2 and u~_-1 zero (Lemma 1)
        u = ieks.moments(pwl, 0)
        tol = ieks.zero_tolerances(pwl)
        for n in (-2, -1):
            if not abs(u[n + 2]) <= tol[n]:
                raise NortonError("%s: %s: u~_%d = %r against the zero tolerance %r (Lemma 1)"
                                  % (name, pwl.source, n, float(u[n + 2]), tol[n]))
        # the same PWL with time in units of T
        scaled = Pwl(times_ps=pwl.times_ps / T, values_ma=pwl.values_ma, source=pwl.source)
        try:
            U[j] = ieks.moments(scaled, M - 1)[2:]
        except IeksError as err:
            raise NortonError("%s: %s" % (name, err)) from None
    return U, T


def source_groups(sinks: list[Sink]) -> list[list[int]]:
    """The sinks that draw one waveform at one delay (one cell's PWL at one clock arrival), a group each, in
    the order of their first sink."""
    groups: dict = {}
    for j, s in enumerate(sinks):
        key = (tuple(np.asarray(s.pwl.times_ps, dtype=float)), tuple(np.asarray(s.pwl.values_ma, dtype=float)),
               float(s.delay_ps))
        groups.setdefault(key, []).append(j)
    return list(groups.values())


def ieks_basis(pencil: mna.Pencil, Bx: np.ndarray, U: np.ndarray, T: float, name: str,
               groups: list[list[int]] | None = None):
    """The IEKS basis V (n x k) of the moment vectors of eq. (7), and the figures of the deflation.

    Without `groups` the sources are summed into one moment vector per moment. With `groups` each group of
    sinks of one waveform keeps its own column, so V spans the block Krylov space of G^-1 B' and its moments."""
    n = pencil.size
    M = U.shape[1]
    if groups is None:
        columns = [list(range(Bx.shape[1]))]
    else:
        columns = [list(g) for g in groups]
        if sorted(j for g in columns for j in g) != list(range(Bx.shape[1])):
            raise NortonError("%s: the source groups do not hold every sink once" % name)
        for g in columns:
            if not np.array_equal(U[g], np.broadcast_to(U[g[0]], U[g].shape)):
                raise NortonError("%s: sinks %s of one group have different moments" % (name, g))
    figures = {"moments": M, "deflated": 0, "time_scale_ps": T, "form": "summed" if groups is None else "block",
               "columns": len(columns)}
    if n == 0 or not np.any(Bx):
        figures["deflated"] = M * len(columns)
        return np.zeros((n, 0)), figures
    lu = sparse_lu(pencil.Gxx, "%s: G_xx of eq. (1)" % name, NortonError)
    g = lu.solve(Bx)                                   # G_xx^-1 B', one column per sink
    g_norm = np.linalg.norm(g, axis=0)
    C_T = pencil.Cxx / T
    basis: list[np.ndarray] = []
    previous: list = [None] * len(columns)
    for m in range(M):
        for c, members in enumerate(columns):
            # the floor is taken on the terms summed into x_m, so that sources that cancel meet a floor of
            # their own size
            terms = g_norm[members] * np.abs(U[members, m])
            x = g[:, members] @ U[members, m]
            if previous[c] is not None:
                y = lu.solve(np.asarray(C_T @ previous[c]))
                x = x - y
                terms = np.append(terms, np.linalg.norm(y))
            if not np.all(np.isfinite(x)):
                raise NortonError("%s: moment vector x_%d holds a value that is not finite" % (name, m))
            previous[c] = x
            floor = DEFLATION_REL * float(np.max(terms)) if terms.size else 0.0
            w = x.copy()
            if np.linalg.norm(w) == 0.0:              # a zero vector, deflated before any division
                figures["deflated"] += 1
                continue
            # gram-schmidt against the kept columns, twice: vector by vector (modified) in the summed form,
            # whose few vectors are near one another, and in blocks in the block form, whose hundreds are not
            if groups is None:
                for _ in range(2):
                    for v in basis:
                        w -= (v @ w) * v
            elif basis:
                Q = np.column_stack(basis)
                for _ in range(2):
                    w -= Q @ (Q.T @ w)
            norm = float(np.linalg.norm(w))
            if norm <= floor:
                figures["deflated"] += 1
                continue
            basis.append(w / norm)
    V = np.column_stack(basis) if basis else np.zeros((n, 0))
    figures["orthonormality"] = float(np.max(np.abs(V.T @ V - np.eye(V.shape[1])))) if basis else 0.0
    return V, figures


def norton_currents(block: Block, sinks, M: int, h_ps: float, t_stop_ps: float,
                    pencil: mna.Pencil | None = None, form: str = "block") -> NortonResult:
    """i_N at t_n = n h, n = 0 .. t_stop/h, one column per port. `pencil` is mna.stamp(block) when the caller
    has it already. `form` is "block" (a basis column per source group) or "summed" (the sources summed into
    one column per moment)."""
    if form not in ("block", "summed"):
        raise NortonError("%s: IEKS form %r is neither block nor summed" % (getattr(block, "name", block), form))
    start = time.perf_counter()
    sinks = check_sinks(block, sinks)
    name = block.name
    if isinstance(M, bool) or not isinstance(M, numbers.Integral) or M < 1:
        raise NortonError("%s: the moment count M = %r is not a whole number >= 1" % (name, M))
    steps = _steps(h_ps, t_stop_ps, name)
    h = float(h_ps)

    pencil = pencil_of(block, pencil)
    Bx, D = sink_matrices(pencil, sinks, name)
    pwls = [delayed(s.pwl, s.delay_ps) for s in sinks]
    U, T = source_moments(pwls, int(M), name)
    V, figures = ieks_basis(pencil, Bx, U, T, name, source_groups(sinks) if form == "block" else None)
    k = V.shape[1]

    # congruence
    Gr = V.T @ (pencil.Gxx @ V)
    Cr = V.T @ (pencil.Cxx @ V)
    Br = V.T @ Bx
    Gpx = np.asarray(pencil.Gpx @ V)

    # backward Euler with one LU, because the trapezoidal rule rings on the R-L segments, whose sqrt(LC) is far
    # below any practical h
    times = h * np.arange(steps + 1)
    ig = np.column_stack([pwl_at(p, times) for p in pwls]) if pwls else np.zeros((steps + 1, 0))
    X = np.zeros((steps + 1, k))
    if k:
        factor = dense_lu(Gr + Cr / h, "%s: G~ + C~/h at h = %r ps" % (name, h), NortonError)
        step_map = factor.solve(Cr / h)                    # (G~ + C~/h)^-1 C~/h
        drive = factor.solve(Br) @ ig.T                    # (G~ + C~/h)^-1 B~' i_g(t_n), all n
        x = np.zeros(k)
        for i in range(1, steps + 1):
            x = step_map @ x + drive[:, i]
            X[i] = x

    # port currents
    currents = X @ Gpx.T + ig @ D.T
    bad = ~np.isfinite(currents)
    if bad.any():
        i, kp = np.argwhere(bad)[0]
        raise NortonError("%s: i_N at port %s, t = %r ps, is %r"
                          % (name, pencil.ports[kp], float(times[i]), float(currents[i, kp])))
    figures.update({"states": k, "n": pencil.size, "ports": len(pencil.ports), "sinks": len(sinks),
                    "h_ps": h, "t_stop_ps": float(steps * h), "steps": steps,
                    "seconds": time.perf_counter() - start})
    return NortonResult(block=name, ports=list(pencil.ports), times_ps=times, currents_ma=currents, V=V,
                        figures=figures)


def flat_currents(block: Block, sinks, h_ps: float, t_stop_ps: float,
                  pencil: mna.Pencil | None = None) -> NortonResult:
    """i_N by backward Euler on the whole pencil without reduction, at t_n = n h; it separates the reduction's
    error from the step's."""
    start = time.perf_counter()
    sinks = check_sinks(block, sinks)
    name = block.name
    steps = _steps(h_ps, t_stop_ps, name)
    h = float(h_ps)
    pencil = pencil_of(block, pencil)
    Bx, D = sink_matrices(pencil, sinks, name)
    pwls = [delayed(s.pwl, s.delay_ps) for s in sinks]
    times = h * np.arange(steps + 1)
    ig = np.column_stack([pwl_at(p, times) for p in pwls]) if pwls else np.zeros((steps + 1, 0))
    X = np.zeros((steps + 1, pencil.size))
    if pencil.size and np.any(Bx):
        lu = sparse_lu(pencil.Gxx + pencil.Cxx / h, "%s: G_xx + C_xx/h at h = %r ps" % (name, h), NortonError)
        C_h = (pencil.Cxx / h).tocsr()
        drive = ig @ Bx.T
        x = np.zeros(pencil.size)
        for i in range(1, steps + 1):
            x = lu.solve(C_h @ x + drive[i])
            X[i] = x
    currents = np.asarray(pencil.Gpx @ X.T).T + ig @ D.T
    bad = ~np.isfinite(currents)
    if bad.any():
        i, kp = np.argwhere(bad)[0]
        raise NortonError("%s: flat i_N at port %s, t = %r ps, is %r"
                          % (name, pencil.ports[kp], float(times[i]), float(currents[i, kp])))
    figures = {"states": pencil.size, "n": pencil.size, "ports": len(pencil.ports), "sinks": len(sinks), "h_ps": h,
               "t_stop_ps": float(steps * h), "steps": steps, "seconds": time.perf_counter() - start}
    return NortonResult(block=name, ports=list(pencil.ports), times_ps=times, currents_ma=currents,
                        V=np.zeros((0, 0)), figures=figures)


def _ma(value: float) -> str:
    """A current in mA as a SPICE value with SPICE's own `m` scale factor (every digit of the float kept)."""
    if not math.isfinite(value):
        raise NortonError("current %r mA is not finite" % value)
    text = repr(float(value))
    return (text[:-2] if text.endswith(".0") else text) + "m"


def _time_expr(j: int, t_ps: float) -> str:
    sign = "-" if t_ps < 0 else "+"
    return "{d%d%s%s}" % (j, sign, spice_ps(abs(float(t_ps))))


def _tmax(h_ps, tmax_ps, name: str) -> float:
    """ngspice's largest step: tmax_ps, or h/2 when it is None (two ngspice steps at least in each step h)."""
    if tmax_ps is None:
        return TMAX_SHARE * _positive(h_ps, "step h (ps)", name)
    return _positive(tmax_ps, "tmax (ps)", name)


def shorted_block_deck(block: Block, sinks, h_ps: float, t_stop_ps: float, tmax_ps: float | None = None) -> str:
    """decks/shorted_block.sp for the block, its ports shorted by 0 V sources and its sinks as PWL current sources.

    Each PWL time is written `{dJ+TIME}` and each source `m={mJ}`, with the sink's delay and multiplicity in
    `.param`. tmax_ps None takes h/2.
    """
    sinks = check_sinks(block, sinks)
    name = block.name
    _steps(h_ps, t_stop_ps, name)
    tmax = _tmax(h_ps, tmax_ps, name)
    block.check()
    try:
        elements = []
        for e in block.elements:
            if e.kind == "K":
                elements.append("%s %s %s %r" % (e.name, e.a, e.b, float(e.value)))
            else:
                elements.append("%s %s %s %s" % (e.name, spice_node(e.a), spice_node(e.b),
                                                 spice_si(e.value, e.kind)))
        ports = ["VN_%s %s 0 0" % (spice_node(p), spice_node(p)) for p in block.ports]
        params, lines, notes = [], [], []
        for j, s in enumerate(sinks, start=1):
            params.append("d%d=%s m%d=%d" % (j, spice_ps(float(s.delay_ps)), j, int(s.multiplicity)))
            pairs = ["%s %s" % (_time_expr(j, t), _ma(a))
                     for t, a in zip(s.pwl.times_ps.tolist(), s.pwl.values_ma.tolist())]
            body = ["IS%d %s 0 pwl(%s" % (j, spice_node(s.node), " ".join(pairs[:PAIRS_A_LINE]))]
            body += ["+ " + " ".join(pairs[c:c + PAIRS_A_LINE]) for c in range(PAIRS_A_LINE, len(pairs), PAIRS_A_LINE)]
            body[-1] += ") m={m%d}" % j
            lines += body
            notes.append("* IS%d: node %s, %s, multiplicity m%d, delay d%d"
                         % (j, s.node, Path(s.pwl.source).name, j, j))
    except (SpiceError, UnitError) as err:
        raise NortonError("%s: %s" % (name, err)) from None
    text = DECK.read_text(encoding="utf-8")
    return text.format(block=name, n_ports=len(block.ports), n_sinks=len(sinks),
                       tstep=spice_ps(float(h_ps)), tstop=spice_ps(float(t_stop_ps)), tmax=spice_ps(tmax),
                       params=(".param " + " ".join(params)) if params else "* no sinks: no .param",
                       elements="\n".join(elements), port_sources="\n".join(ports),
                       sink_notes="\n".join(notes) if notes else "* no sinks",
                       sinks="\n".join(lines) if lines else "* no sinks")


def ngspice_norton(block: Block, sinks, h_ps: float, t_stop_ps: float, tmax_ps: float | None, session):
    """ngspice's times (ps), the port currents i_ref = -i(VN_k) (mA, nt x p) and the seconds of deck load and
    transient; tmax_ps None takes h/2."""
    tmax_ps = _tmax(h_ps, tmax_ps, block.name)
    text = shorted_block_deck(block, sinks, h_ps, t_stop_ps, tmax_ps)
    deck_name = "shorted_block_%s" % block.name
    vectors = ["vn_%s#branch" % spice_node(p).lower() for p in block.ports]
    start = time.perf_counter()
    session.load_deck(text, deck_name)
    out = session.run_tran(deck_name, {}, spice_ps(float(h_ps)), spice_ps(float(t_stop_ps)),
                           spice_ps(float(tmax_ps)), vectors)
    seconds = time.perf_counter() - start
    times = s_to_ps(np.asarray(out["time"], dtype=float))
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise NortonError("%s: ngspice's time vector holds %d points or a value that is not finite"
                          % (deck_name, times.size))
    if abs(times[0]) > T_END_TOL_PS or times[-1] < float(t_stop_ps) - T_END_TOL_PS:
        raise NortonError("%s: ngspice's run spans %r .. %r ps, not 0 .. %r ps"
                          % (deck_name, float(times[0]), float(times[-1]), float(t_stop_ps)))
    ref = np.column_stack([-ampere_to_ma(np.asarray(out[v], dtype=float)) for v in vectors])
    bad = ~np.isfinite(ref)
    if bad.any():
        i, k = np.argwhere(bad)[0]
        raise NortonError("%s: ngspice's current at port %s, t = %r ps, is %r"
                          % (deck_name, block.ports[k], float(times[i]), float(ref[i, k])))
    return times, ref, seconds


def interpolate(result: NortonResult, times_ps) -> np.ndarray:
    """i_N of `result` at the given times, linear between t_n (nt x p)."""
    t = np.asarray(times_ps, dtype=float)
    return np.column_stack([np.interp(t, result.times_ps, result.currents_ma[:, k])
                            for k in range(len(result.ports))])


def finite_matrix(a, what: str, ports, times, error=None) -> np.ndarray:
    """A times x ports matrix of finite numbers; a wrong shape or a NaN or infinity fails (NortonError, or the
    caller's error class), naming the port and time."""
    error = error or NortonError
    a = np.asarray(a, dtype=float)
    if a.ndim != 2 or a.shape != (len(times), len(ports)):
        raise error("%s: shape %s, expected %d times x %d ports" % (what, a.shape, len(times), len(ports)))
    bad = ~np.isfinite(a)
    if bad.any():
        i, k = np.argwhere(bad)[0]
        raise error("%s: the value at port %s, t = %r ps, is %r, not a finite number"
                    % (what, ports[k], float(times[i]), float(a[i, k])))
    return a


def compared_times(times_ps, ports, error=None) -> np.ndarray:
    """The times (ps) of a comparison as a 1-D array of finite values, with at least one port; else `error`
    (NortonError unless given)."""
    error = error or NortonError
    times = np.asarray(times_ps, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise error("times: %d values, or a value that is not finite; nothing to compare" % times.size)
    if not ports:
        raise error("no ports: nothing to compare")
    return times


def pencil_of(block, pencil=None):
    """The block's pencil: stamped here, or the one given, which must be this block's (its name and ports)."""
    if pencil is None:
        try:
            return mna.stamp(block)
        except CircuitError as err:
            raise NortonError("%s: %s" % (block.name, err)) from None
    if pencil.net != block.name or list(pencil.ports) != list(block.ports):
        raise NortonError("%s: the pencil given is of %s with ports %s, not of this block"
                          % (block.name, pencil.net, pencil.ports[:4]))
    return pencil


def worst_error(times_ps, model_ma, ref_ma, ports) -> tuple[float, str, float]:
    """The largest |model - ref| (mA) over times and ports, its port and time (ps): the first in port order,
    then time, on a tie. A NaN or infinite value anywhere, or a shape that does not match, fails."""
    times = compared_times(times_ps, ports)
    model = finite_matrix(model_ma, "i_N", ports, times)
    ref = finite_matrix(ref_ma, "ngspice's port current", ports, times)
    err = np.abs(model - ref).T                       # (port, time)
    flat = int(np.argmax(err))
    k, i = divmod(flat, times.size)
    return float(err[k, i]), ports[k], float(times[i])


def peak_current(times_ps, ref_ma, ports) -> tuple[float, str, float]:
    """The largest |i_ref| (mA) over times and ports, its port and time: the first in port order, then time,
    on a tie. A NaN or an infinite value fails."""
    times = np.asarray(times_ps, dtype=float)
    ref = np.abs(finite_matrix(ref_ma, "ngspice's port current", ports, times)).T
    flat = int(np.argmax(ref))
    k, i = divmod(flat, times.size)
    return float(ref[k, i]), ports[k], float(times[i])


def norton_ratio(worst_ma: float, peak_ma: float) -> float:
    """worst / (0.05 x peak); a peak that is not positive, or a figure that is not finite, is undecided and
    fails (never a ratio of 0)."""
    for what, x in (("worst error", worst_ma), ("peak port current", peak_ma)):
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise NortonError("%s %r mA is not a finite number: no ratio" % (what, x))
    if worst_ma < 0:
        raise NortonError("worst error %r mA is negative: no ratio" % worst_ma)
    if peak_ma <= 0:
        raise NortonError("peak port current %r mA: the bound 5 %% of it is not positive, no ratio" % peak_ma)
    return float(worst_ma) / (BOUND_SHARE * float(peak_ma))


def compare_norton(times_ps, model_ma, ref_ma, ports, grid_peak_ma: float | None = None) -> dict:
    """Worst error, peak and norton_ratio of currents at the same times. `grid_peak_ma` takes the place of the
    block's own peak and must not be below it."""
    worst, w_port, w_time = worst_error(times_ps, model_ma, ref_ma, ports)
    own, p_port, p_time = peak_current(times_ps, ref_ma, ports)
    peak = own
    if grid_peak_ma is not None:
        peak = _positive(grid_peak_ma, "grid-wide peak port current (mA)", "compare_norton")
        if peak < own:
            raise NortonError("grid-wide peak %r mA is below this block's own peak %r mA at port %s"
                              % (peak, own, p_port))
    return {"worst_error_ma": worst, "worst_port": w_port, "worst_time_ps": w_time,
            "block_peak_ma": own, "peak_port": p_port, "peak_time_ps": p_time, "peak_ma": peak,
            "bound_ma": BOUND_SHARE * peak, "norton_ratio": norton_ratio(worst, peak)}


def step_difference(coarse: NortonResult, fine: NortonResult) -> float:
    """max |i_N(h) - i_N(h/2)| (mA) at the times of step h."""
    if coarse.currents_ma.shape[0] < 2 or fine.times_ps.size != 2 * coarse.times_ps.size - 1:
        raise NortonError("%s: the runs at h and h/2 do not share the times of step h" % coarse.block)
    return float(np.max(np.abs(coarse.currents_ma - fine.currents_ma[::2]))) if coarse.currents_ma.size else 0.0


def norton_check(block: Block, sinks, M: int, h_ps: float, t_stop_ps: float, session,
                 tmax_ps: float | None = None, grid_peak_ma: float | None = None) -> dict:
    """The Norton check: i_N at h and at h/2 against ngspice, bounded by BOUND_SHARE of the peak port current.

    Returns the figures of both runs, their difference and `pass`, true when both ratios are at most 1. tmax_ps
    None takes h/2.
    """
    sinks = check_sinks(block, sinks)
    tmax_ps = _tmax(h_ps, tmax_ps, block.name)
    t_ref, ref, ng_seconds = ngspice_norton(block, sinks, h_ps, t_stop_ps, tmax_ps, session)
    pencil = mna.stamp(block)
    figures: dict = {"block": block.name, "ngspice": getattr(session, "version", ""), "ngspice_seconds": ng_seconds,
                     "ngspice_points": int(t_ref.size), "tmax_ps": float(tmax_ps), "M": int(M),
                     "bound_share": BOUND_SHARE}
    runs = {}
    for key, h in (("h", float(h_ps)), ("h2", float(h_ps) / 2.0)):
        res = norton_currents(block, sinks, M, h, t_stop_ps, pencil=pencil)
        runs[key] = res
        cmp = compare_norton(t_ref, interpolate(res, t_ref), ref, res.ports, grid_peak_ma)
        figures[key] = dict(cmp, h_ps=h, states=res.figures["states"], deflated=res.figures["deflated"],
                            ieks_seconds=res.figures["seconds"])
    diff = step_difference(runs["h"], runs["h2"])
    figures["h_h2_difference_ma"] = diff
    figures["h_h2_difference_of_bound"] = diff / figures["h"]["bound_ma"]
    figures["pass"] = bool(figures["h"]["norton_ratio"] <= 1.0 and figures["h2"]["norton_ratio"] <= 1.0)
    figures["reference"] = (t_ref, ref)
    figures["results"] = runs
    return figures
