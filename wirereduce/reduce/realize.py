"""A reduced model as an ngspice subcircuit in real modal form, and its check in ngspice.

The model C~_xx dx/dt + G~_xx x = B~ u, i_p = G~_px x + G_pp u + C_pp du/dt is brought to dz/dt = A z + B_z u by
z = L^T x with C~_xx = L L^T, then to real modal form with 1x1 and 2x2 blocks. Each state is a node with 1 fF to
ground, so an entry a (1/ps) of the state or input matrix is a VCCS of a mS. Units are G in mS, C in fF (nH on
inductor rows), t in ps and s in rad/ps.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as sla

from ..factor import dense_lu, dense_solve
from ..spice import SpiceError, spice_node
from ..units import ampere_to_ma, hz_to_rad_per_ps, spice_si
from .model import ReducedModel

GENERATOR = "wirereduce/reduce/realize.py"
SYMMETRY_REL = 1e-12
EIGVEC_COND_LIMIT = 1e8       # above it the dense form is kept
ZERO_POLE_REL = 1e-13         # a pole this close to s = 0, against the largest, makes G~_xx singular
CHECK_REL = 1e-6              # realisation against Y~(s), relative
CANCEL_FLOOR = 1e-6           # divisor floor, relative to the largest branch current
ROW_SUM_REL = 1e-12           # a port row sum below this of its largest entry writes no branch to ground
STATE_CAP_FF = 1.0            # every state node: 1 fF to ground
NO_STATE_OMEGAS = (0.01, 0.1, 1.0)

_SUBCKT_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class RealizationError(ValueError):
    """A model that cannot be realised, or a realisation that does not equal its model."""


@dataclass(eq=False)
class Realization:
    name: str                    # subcircuit name
    text: str                    # `.subckt NAME ports` .. `.ends NAME`, with its header comments
    ports: list[str]             # SPICE node names, in model.ports order
    form: str                    # "modal" or "dense"
    A: np.ndarray                # (k, k) realised state block, 1/ps (D^-1 Lambda D)
    B: np.ndarray                # (k, p) realised input map, 1/ps
    C: np.ndarray                # (p, k) realised output map, mS
    Gpp: np.ndarray              # (p, p) conductances the port branches write, mS
    Cpp: np.ndarray              # (p, p) capacitances the port branches write, fF
    poles: np.ndarray            # eigenvalues of A, rad/ps
    scale: np.ndarray            # d per state
    figures: dict = field(default_factory=dict)

    @property
    def k(self) -> int:
        return self.A.shape[0]

    def admittance(self, s: complex) -> np.ndarray:
        """Y_r(s) = G_pp,r + s C_pp,r + C_r (sI - A_r)^-1 B_r in mS, s in rad/ps."""
        y = (self.Gpp + s * self.Cpp).astype(complex)
        if self.k:
            y += self.C @ dense_solve(s * np.eye(self.k) - self.A, self.B.astype(complex),
                                      "realised sI - A at s = %s rad/ps" % s, RealizationError)
        return y

    def dc_states(self) -> np.ndarray:
        """The states' DC response to unit port voltages, -A_r^-1 B_r (V per V), shape (k, p)."""
        if not self.k:
            return np.zeros((0, self.B.shape[1]))
        return -dense_solve(self.A, self.B, "realised A", RealizationError)

    def total_cap_ff(self) -> float:
        """1^T Y_r,1 1 with Y_r,1 = C_pp,r - C_r A_r^-2 B_r (the s term of Y_r about s = 0)."""
        y1 = self.Cpp.copy()
        if self.k:
            lu = dense_lu(self.A, "realised A", RealizationError)
            y1 = y1 - self.C @ lu.solve(lu.solve(self.B))
        one = np.ones(self.Cpp.shape[0])
        return float(one @ y1 @ one)

    def check_omegas(self) -> np.ndarray:
        return check_omegas(self.poles)


def check_omegas(poles: np.ndarray) -> np.ndarray:
    """Three angular frequencies (rad/ps) across the pole range, for the ac check."""
    if len(poles) == 0:
        return np.array(NO_STATE_OMEGAS)
    mag = np.abs(poles)
    return np.geomspace(mag.min() / 2.0, 2.0 * mag.max(), 3)


def label(model: ReducedModel) -> str:
    """The model as error messages name it."""
    shape = np.shape(model.Gxx)
    k = shape[0] if len(shape) else "?"
    return "%s %s q=%s (k=%s, p=%d, n=%s)" % (model.net, model.method, model.order, k, len(model.ports),
                                             model.n_full)


def realize(model: ReducedModel, subckt_name: str) -> Realization:
    """The subcircuit of `model` named `subckt_name`, its matrices checked against model.admittance before any
    simulation."""
    who = label(model)

    try:
        model.check_shapes()
        model.check_finite()
    except ValueError as err:
        raise RealizationError("%s: not realised: %s" % (who, err)) from None
    if not isinstance(subckt_name, str) or not _SUBCKT_NAME.match(subckt_name):
        raise RealizationError("%s: %r is no SPICE subcircuit name" % (who, subckt_name))
    ports = _port_nodes(model, who)
    Gxx, Cxx, Bx, Gpx = (np.asarray(getattr(model, a), dtype=float) for a in ("Gxx", "Cxx", "B", "Gpx"))
    Gpp, Cpp = np.asarray(model.Gpp, dtype=float), np.asarray(model.Cpp, dtype=float)
    k, p = Gxx.shape[0], len(ports)
    _check_symmetric(Cxx, "C~_xx", who)
    _check_symmetric(Cpp, "C_pp", who)

    # z = L^T x with C~_xx = L L^T, which is never regularised
    if k:
        try:
            L = np.linalg.cholesky(Cxx)
        except np.linalg.LinAlgError:
            least = float(np.linalg.eigvalsh((Cxx + Cxx.T) / 2).min())
            raise RealizationError("%s: C~_xx is not positive definite (Cholesky failed; least eigenvalue %.3g "
                                   "fF): not realised" % (who, least)) from None
        A = -sla.solve_triangular(L, sla.solve_triangular(L, Gxx, lower=True).T, lower=True).T
        Bz = sla.solve_triangular(L, Bx, lower=True)
        Cz = sla.solve_triangular(L, Gpx.T, lower=True).T
    else:
        A, Bz, Cz = np.zeros((0, 0)), np.zeros((0, p)), np.zeros((p, 0))

    # real modal form, A symmetric exactly when G~_xx is (an RC model)
    symmetric = k == 0 or float(np.max(np.abs(Gxx - Gxx.T))) <= SYMMETRY_REL * float(np.max(np.abs(Gxx)))
    Lam, T, blocks, cond, form = _modal(A, symmetric, who)
    figures = {"form": form, "eigenvector_condition": cond}
    if form == "dense":
        figures["note"] = "dense: eigenvector condition %.3g" % cond

    # each state block is scaled to move about 1 V at DC, because ngspice's absolute tolerances are in volts
    poles = np.linalg.eigvals(A) if k else np.zeros(0, dtype=complex)
    Bw = dense_solve(T, Bz, "%s: eigenvectors T" % who, RealizationError) if k else Bz
    Cw = Cz @ T
    response = np.abs(dense_solve(Lam, Bw, "%s: Lambda" % who, RealizationError)) if k else np.abs(Bw)
    if form == "dense":
        # a dense state can be two nearly cancelling modes, so its swing is taken at the check frequencies too
        for omega in check_omegas(poles):
            shifted = 1j * omega * np.eye(k) - Lam
            response = np.maximum(response, np.abs(dense_solve(shifted, Bw, "%s: j omega - Lambda" % who,
                                                               RealizationError)))
    d = np.ones(k)
    for rows in blocks:
        peak = float(np.max(response[rows, :])) if p else 0.0
        d[rows] = peak if peak > 0 else 1.0
    Ar = Lam * d[None, :] / d[:, None]
    Br = Bw / d[:, None]
    Cr = Cw * d[None, :]

    # elements
    lines, counts, Gpp_r, Cpp_r = _elements(Ar, Br, Cr, Gpp, Cpp, ports)
    n_port = counts["port"]
    figures.update(k=k, p=p, n=model.n_full, elements=counts["total"], elements_state=counts["state"],
                   elements_port=n_port, elements_dense=k + k * k + 2 * k * p + n_port,
                   scale_min=float(d.min()) if k else 1.0, scale_max=float(d.max()) if k else 1.0,
                   complex_pairs=sum(1 for r in blocks if len(r) == 2))
    figures["summary"] = ("%s: %s form, %d states, %d ports, %d elements (dense form %d = k + k^2 + 2kp + %d "
                          "port branches)" % (subckt_name, form, k, p, counts["total"], figures["elements_dense"],
                                              n_port))
    text = _text(model, subckt_name, ports, form, cond, blocks, poles_of(Lam, blocks), d, figures, lines)
    real = Realization(name=subckt_name, text=text, ports=ports, form=form, A=Ar, B=Br, C=Cr, Gpp=Gpp_r,
                       Cpp=Cpp_r, poles=poles, scale=d, figures=figures)

    # realised matrices against Y~(s)
    worst = 0.0
    for s in [0.0] + [1j * w for w in real.check_omegas()]:
        got, ref = real.admittance(s), model.admittance(s)
        err, idx = relative_error(got, ref, _branch_currents(model, s, np.eye(p)))
        if not err <= CHECK_REL:
            raise RealizationError("%s: realised matrices against Y~(s) at s = %s rad/ps: Y[%s, %s] = %s mS "
                                   "against %s mS, %.3g relative, above %g"
                                   % (who, _fmt(s), model.ports[idx[0]], model.ports[idx[1]], _fmt(got[idx]),
                                      _fmt(ref[idx]), err, CHECK_REL))
        worst = max(worst, err)
    figures["algebra_error"] = worst
    return real


def poles_of(Lam: np.ndarray, blocks: list) -> list:
    """The pole of each block of Lambda (rad/ps): sigma for 1x1, sigma + j omega for a 2x2 pair."""
    out = []
    for rows in blocks:
        i = rows[0]
        out.append(complex(Lam[i, i], abs(Lam[i, rows[1]])) if len(rows) == 2 else complex(Lam[i, i]))
    return out


def _port_nodes(model: ReducedModel, who: str) -> list[str]:
    nodes = []
    for port in model.ports:
        try:
            node = spice_node(port)
        except SpiceError as err:
            raise RealizationError("%s: port %s: %s" % (who, port, err)) from None
        if node == "0":
            raise RealizationError("%s: ground is named as a port" % who)
        nodes.append(node)
    folded = [n.lower() for n in nodes]
    for i, n in enumerate(folded):
        if folded.index(n) != i:
            raise RealizationError("%s: ports %s and %s are one SPICE node (SPICE folds case)"
                                   % (who, model.ports[folded.index(n)], model.ports[i]))
        if re.fullmatch(r"x\d+", n):
            raise RealizationError("%s: port %s is named like a state node x1 .. xk" % (who, model.ports[i]))
    return nodes


def _check_symmetric(M: np.ndarray, what: str, who: str) -> None:
    if M.size == 0:
        return
    top = float(np.max(np.abs(M)))
    asym = float(np.max(np.abs(M - M.T)))
    if asym > SYMMETRY_REL * top:
        i, j = np.unravel_index(int(np.argmax(np.abs(M - M.T))), M.shape)
        raise RealizationError("%s: %s is not symmetric: entries (%d, %d) and (%d, %d) differ by %.3g of its "
                               "largest magnitude (limit %g)" % (who, what, i, j, j, i, asym / top, SYMMETRY_REL))


def _modal(A: np.ndarray, symmetric: bool, who: str):
    """(Lambda, T, blocks, condition of T, form) of the real modal form; `symmetric` when G~_xx is."""
    k = A.shape[0]
    if k == 0:
        return A, np.eye(0), [], 1.0, "modal"
    top = float(np.max(np.abs(A)))
    if top == 0:
        raise RealizationError("%s: the state matrix is zero: every pole at s = 0 (G~_xx singular)" % who)
    if symmetric:
        lam, T = np.linalg.eigh((A + A.T) / 2)
        Lam = np.diag(lam)
    else:
        w, v = np.linalg.eig(A)
        try:
            Lam, T = sla.cdf2rdf(w, v)
        except ValueError as err:           # complex eigenvalues that are not conjugate pairs
            raise RealizationError("%s: no real modal form: %s" % (who, err)) from None
    cond = float(np.linalg.cond(T))
    mags = np.abs(np.linalg.eigvals(A))
    if not mags.min() > ZERO_POLE_REL * mags.max():
        raise RealizationError("%s: a pole at s = 0 (|lambda| = %.3g against %.3g rad/ps): G~_xx is singular"
                               % (who, mags.min(), mags.max()))
    if not cond <= EIGVEC_COND_LIMIT:      # a NaN condition keeps the dense form too
        return A.copy(), np.eye(k), [[i] for i in range(k)], cond, "dense"
    blocks, i = [], 0
    while i < k:
        if i + 1 < k and Lam[i, i + 1] != 0:
            blocks.append([i, i + 1])
            i += 2
        else:
            blocks.append([i])
            i += 1
    return Lam, T, blocks, cond, "modal"


def spice_si_g(ms: float) -> str:
    """A transconductance in mS as SPICE text in S (units.py moves the decimal point)."""
    return spice_si(float(ms), "G")


def _elements(Ar, Br, Cr, Gpp, Cpp, ports):
    """Element lines, counts, and the port matrices the lines write."""
    k, p = Ar.shape[0], len(ports)
    x = ["x%d" % (i + 1) for i in range(k)]
    pn = ["p%d" % (i + 1) for i in range(p)]
    state: list[str] = []
    for i in range(k):
        state.append("C%s %s 0 %s" % (x[i], x[i], spice_si(STATE_CAP_FF, "C")))
    for i in range(k):
        for j in range(k):
            a = float(Ar[i, j])
            if a == 0:
                continue
            # a stable diagonal entry is a resistor, which also gives ngspice a DC path
            if i == j and a < 0:
                state.append("R%s %s 0 %s" % (x[i], x[i], spice_si(1.0 / -a, "R")))
            else:
                state.append("G%s_%s 0 %s %s 0 %s" % (x[i], x[j], x[i], x[j], spice_si_g(a)))
    for i in range(k):
        for j in range(p):
            if Br[i, j] != 0:
                state.append("G%s_%s 0 %s %s 0 %s" % (x[i], pn[j], x[i], ports[j], spice_si_g(Br[i, j])))
    for j in range(p):
        for i in range(k):
            if Cr[j, i] != 0:
                state.append("G%s_%s %s 0 %s 0 %s" % (pn[j], x[i], ports[j], x[i], spice_si_g(Cr[j, i])))

    port: list[str] = []
    Gpp_r, Cpp_r = np.zeros((p, p)), np.zeros((p, p))

    def stamp(M, a, b, value):
        M[a, a] += value
        if b is not None:
            M[b, b] += value
            M[a, b] -= value
            M[b, a] -= value

    if Gpp.size and float(np.max(np.abs(Gpp - Gpp.T))) > SYMMETRY_REL * float(np.max(np.abs(Gpp))):
        for a in range(p):
            for b in range(p):
                if Gpp[a, b] != 0:
                    port.append("G%s_%s %s 0 %s 0 %s" % (pn[a], pn[b], ports[a], ports[b], spice_si_g(Gpp[a, b])))
                    Gpp_r[a, b] += Gpp[a, b]
    else:
        for a, b, g in _branches((Gpp + Gpp.T) / 2):
            ends = "%s %s" % (ports[a], ports[b] if b is not None else "0")
            tag = pn[a] + ("_" + pn[b] if b is not None else "")
            if g > 0:
                port.append("R%s %s %s" % (tag, ends, spice_si(1.0 / g, "R")))
            else:
                port.append("G%s %s %s %s" % (tag, ends, ends, spice_si_g(g)))
            stamp(Gpp_r, a, b, g)
    for a, b, c in _branches(Cpp):
        ends = "%s %s" % (ports[a], ports[b] if b is not None else "0")
        port.append("C%s%s %s %s" % (pn[a], "_" + pn[b] if b is not None else "", ends, spice_si(c, "C")))
        stamp(Cpp_r, a, b, c)
    counts = {"state": len(state), "port": len(port), "total": len(state) + len(port)}
    return state + port, counts, Gpp_r, Cpp_r


def _branches(M):
    """Branches of a symmetric nodal matrix: (a, b, -M_ab) for a < b with M_ab != 0, then (a, None, row sum)
    where the row sum is not rounding (ROW_SUM_REL of the row's largest entry)."""
    p = M.shape[0]
    out = []
    for a in range(p):
        for b in range(a + 1, p):
            if M[a, b] != 0:
                out.append((a, b, -float(M[a, b])))
    for a in range(p):
        total = float(M[a].sum())
        if total != 0 and abs(total) > ROW_SUM_REL * float(np.max(np.abs(M[a]))):
            out.append((a, None, total))
    return out


def _text(model, name, ports, form, cond, blocks, poles, d, figures, lines) -> str:
    k, p = len(d), len(ports)
    head = [
        "* %s: reduced model of net %s written by wirereduce (%s)" % (name, model.net, GENERATOR),
        "* model: method %s, order q %s, k %d states, p %d ports, n %s unknowns reduced"
        % (model.method, model.order, k, p, model.n_full),
        "* form: %s%s; %d elements (the dense form would write %d)"
        % (form, " (real 1x1 and 2x2 blocks)" if form == "modal" else ": eigenvector condition %.3g" % cond,
           figures["elements"], figures["elements_dense"]),
        "* units: SPICE SI; ports in model order: %s" % " ".join(model.ports),
        ("* states x1 .. x%d: node voltages in V, each with a 1 fF capacitor to ground; a state-block or input"
         " entry a (1/ps) is a VCCS of a x 1e-3 S, an output entry c (mS) a VCCS of c x 1e-3 S" % k) if k
        else "* states: none (the model is its port block G_pp, C_pp)",
        ("* state scaling: each modal state (a 2x2 pair alike) is divided by d, its largest DC response to a"
         " unit port voltage, so it moves about 1 V at DC" if form == "modal" else
         "* state scaling: each state is divided by d, its largest response to a unit port voltage at DC and"
         " at the three check frequencies, so it moves about 1 V or less there"),
    ]
    for rows, pole in zip(blocks, poles):
        names = " ".join("x%d" % (i + 1) for i in rows)
        if len(rows) == 2:
            head.append("* %s: poles %.6g +- %.6gj rad/ps, d = %.6g" % (names, pole.real, pole.imag, d[rows[0]]))
        elif form == "modal":
            head.append("* %s: pole %.6g rad/ps, d = %.6g" % (names, pole.real, d[rows[0]]))
        else:
            head.append("* %s: d = %.6g" % (names, d[rows[0]]))
    body = [".subckt %s %s" % (name, " ".join(ports))] + lines + [".ends %s" % name]
    return "\n".join(head + body) + "\n"


def relative_error(got, ref, branch=None) -> tuple[float, tuple]:
    """(max |got - ref| / divisor, index of the worst entry); the first of equal worst entries is named.

    The divisor is the largest |ref|, not below CANCEL_FLOOR x the largest entry of `branch` (branch currents
    meeting at the ports). The floor serves ports whose currents cancel, such as a port with no DC path at DC,
    because the simulator's round-off is relative to the branch currents. A NaN, a shape mismatch, an empty
    array or a zero divisor is an error, since an undecided comparison is no pass.
    """
    got, ref = np.asarray(got), np.asarray(ref)
    if got.shape != ref.shape or got.size == 0:
        raise RealizationError("comparison of %s values against %s reference values" % (got.shape, ref.shape))
    if not (np.all(np.isfinite(got)) and np.all(np.isfinite(ref))):
        raise RealizationError("comparison holds a value that is not finite")
    diff = np.abs(got - ref)
    idx = np.unravel_index(int(np.argmax(diff)), diff.shape)
    divisor = float(np.max(np.abs(ref)))
    if branch is not None and np.size(branch):
        divisor = max(divisor, CANCEL_FLOOR * float(np.max(np.abs(branch))))
    if not (divisor > 0 and math.isfinite(divisor)):
        raise RealizationError("reference is zero: a relative error is undecided")
    return float(diff[idx]) / divisor, tuple(int(i) for i in idx)


def _branch_currents(model: ReducedModel, s: complex, U: np.ndarray) -> np.ndarray:
    """Per port and column of U: the largest branch current meeting at that port in the model,
    max(|(G_pp + s C_pp)_kl U_lc|, |G~_px,ki X_ic|) with X = (G~_xx + s C~_xx)^-1 B~ U."""
    port = np.abs(model.Gpp + s * model.Cpp)[:, :, None] * np.abs(U)[None, :, :]
    out = port.max(axis=1)
    if model.k:
        X = dense_solve(model.Gxx + s * model.Cxx, (model.B @ U).astype(complex),
                        "%s: G~_xx + s C~_xx at s = %s rad/ps" % (label(model), s), RealizationError)
        out = np.maximum(out, (np.abs(model.Gpx)[:, :, None] * np.abs(X)[None, :, :]).max(axis=1))
    return out


def _fmt(z) -> str:
    z = complex(z)
    return "%.9g" % z.real if z.imag == 0 else "%.9g%+.9gj" % (z.real, z.imag)


def port_voltages(p: int) -> np.ndarray:
    """Distinct DC port voltages, 0.1 .. 0.9 V."""
    return np.linspace(0.1, 0.9, p)


def check_deck(realization: Realization) -> str:
    """The check deck: p copies of the subcircuit, copy j driven with ac 1 at port j."""
    p = len(realization.ports)
    u = port_voltages(p)
    lines = ["* realize_check %s: %d copies of the subcircuit, copy j with ac 1 V at port j (%s)"
             % (realization.name, p, GENERATOR),
             ".param " + " ".join("u%d=%r" % (k + 1, float(u[k])) for k in range(p))]
    lines += realization.text.rstrip("\n").splitlines()
    for j in range(p):
        nodes = ["c%dp%d" % (j, k + 1) for k in range(p)]
        lines.append("X%d %s %s" % (j, " ".join(nodes), realization.name))
        for k in range(p):
            lines.append("V%d_%d %s 0 dc {u%d} ac %d" % (j, k + 1, nodes[k], k + 1, 1 if k == j else 0))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_realization(model: ReducedModel, realization: Realization, session) -> dict:
    """The realised subcircuit in ngspice against model.admittance at DC and at three frequencies; returns the
    figures."""
    who = "%s realised as %s" % (label(model), realization.name)
    p = model.p
    if len(realization.ports) != p:
        raise RealizationError("%s: %d subcircuit ports for %d model ports" % (who, len(realization.ports), p))
    figures: dict = {"limit": CHECK_REL, "ngspice": getattr(session, "version", "")}

    # total capacitance of the realised matrices
    mine, theirs = realization.total_cap_ff(), model.total_cap_ff()
    if not (theirs != 0 and math.isfinite(theirs) and math.isfinite(mine)):
        raise RealizationError("%s: total capacitance %r fF against the model's %r fF: undecided"
                               % (who, mine, theirs))
    cap_err = abs(mine - theirs) / abs(theirs)
    figures.update(total_cap_ff=mine, model_total_cap_ff=theirs, total_cap_error=cap_err)
    if not cap_err <= CHECK_REL:
        raise RealizationError("%s: total capacitance 1^T Y_1 1 = %.12g fF against the model's %.12g fF, %.3g "
                               "relative, above %g" % (who, mine, theirs, cap_err, CHECK_REL))

    deck_name = "realize_check_%s" % realization.name
    session.load_deck(check_deck(realization), deck_name)

    # ngspice's branch current flows into the source's + terminal, so the current into the port is its negative
    def port_current(j, k, complex_=False):
        vec = "v%d_%d#branch" % (j, k + 1)
        raw = session.complex_vector(vec, deck_name) if complex_ else session.vector(vec, deck_name)
        if len(raw) != 1:
            raise RealizationError("%s: vector %s holds %d values, not one" % (who, vec, len(raw)))
        return -ampere_to_ma(raw[0])

    # op
    u = port_voltages(p)
    session.command("op", what=deck_name)
    got = np.array([[port_current(j, k) for j in range(p)] for k in range(p)])     # (port k, copy j)
    ref = model.admittance(0.0).real @ u
    branch = _branch_currents(model, 0.0, u[:, None])
    err, idx = relative_error(got, np.repeat(ref[:, None], p, axis=1), branch)
    figures["op_error"] = err
    figures["op_currents_ma"] = ref.tolist()
    if not err <= CHECK_REL:
        raise RealizationError("%s: ngspice op, copy %d: current into port %s %.9g mA against Y~(0) u = %.9g "
                               "mA, %.3g relative, above %g"
                               % (who, idx[1], model.ports[idx[0]], got[idx], ref[idx[0]], err, CHECK_REL))

    # ac at the check frequencies
    figures["ac_freq_hz"], figures["ac_error"] = [], []
    per_hz = hz_to_rad_per_ps(1.0)
    for omega in realization.check_omegas():
        f = float(omega) / per_hz
        session.command("ac lin 1 %r %r" % (f, f), what=deck_name)
        freq = session.complex_vector("frequency", deck_name)
        if len(freq) != 1:
            raise RealizationError("%s: ac at %.6g Hz returned %d points" % (who, f, len(freq)))
        s = 1j * hz_to_rad_per_ps(float(freq[0].real))
        got = np.array([[port_current(j, k, True) for j in range(p)] for k in range(p)])  # Y[k, j]
        ref = model.admittance(s)
        err, idx = relative_error(got, ref, _branch_currents(model, s, np.eye(p)))
        figures["ac_freq_hz"].append(float(freq[0].real))
        figures["ac_error"].append(err)
        if not err <= CHECK_REL:
            raise RealizationError("%s: ngspice ac at %.6g Hz (%.6g rad/ps): Y[%s, %s] = %s mS against %s mS, "
                                   "%.3g relative, above %g"
                                   % (who, freq[0].real, s.imag, model.ports[idx[0]], model.ports[idx[1]],
                                      _fmt(got[idx]), _fmt(ref[idx]), err, CHECK_REL))
    figures["ac_worst"] = max(figures["ac_error"])
    return figures
