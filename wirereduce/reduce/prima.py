"""PRIMA: block Arnoldi about s0 = 0, then congruence by W = diag(V, I_p).

This is step A2.1 of Figure 2 of the HiPRIME paper. PRIMA itself is the paper's reference [6] (Odabasioglu,
Celik and Pillage, ICCAD 1997). Units are G in mS, C in fF (nH on inductor rows) and s in rad/ps.
"""
from __future__ import annotations

import numbers
import time

import numpy as np
import scipy.sparse as sp

from ..factor import FactorError, sparse_lu
from ..mna import Pencil
from .model import ReducedModel, admittance_moments, moment_mismatch, node_branches

DEFLATION_REL = 1e-10        # of the largest starting column's norm
# a reduced G~_xx above this condition is refused, because it has a pole at s = 0 to working precision and
# its moments, total capacitance included, are rounding (PRIMA at q = 1 on the RLC mesh2 gives 2.4e17)
GXX_CONDITION_MAX = 1e12


class PrimaError(ValueError):
    """A pencil or order PRIMA refuses, or a model it cannot check; `figures` holds what was measured."""

    def __init__(self, message: str, figures: dict | None = None):
        super().__init__(message)
        self.figures = dict(figures or {})


def prima(pencil: Pencil, order: int, name: str | None = None) -> ReducedModel:
    """The PRIMA model of order q (block moments matched about s0 = 0) of a port-node pencil.

    `name` is the model's net name, the pencil's when None. Raises PrimaError with the figures measured so far.
    """
    label = name if name is not None else pencil.net
    _check_input(pencil, order, label)
    n, p = pencil.size, len(pencil.ports)
    start = time.perf_counter()

    V, deflated = _block_arnoldi(pencil, order, label)

    # congruence
    Gxx = np.asarray(V.T @ (pencil.Gxx @ V))
    Cxx = np.asarray(V.T @ (pencil.Cxx @ V))
    B = np.asarray(V.T @ pencil.B.toarray())
    Gpx = np.asarray(pencil.Gpx @ V)
    model = ReducedModel(net=label, method="prima", order=int(order), ports=list(pencil.ports), Gxx=Gxx, Cxx=Cxx,
                         B=B, Gpx=Gpx, Gpp=pencil.Gpp.toarray(), Cpp=pencil.Cpp.toarray(), n_full=n, V=V)
    seconds = time.perf_counter() - start
    model.check_finite()
    condition = gxx_condition(model.Gxx)
    if not condition <= GXX_CONDITION_MAX:
        raise PrimaError("%s: G~_xx is singular (condition %.3g, above %g): the model has a pole at s = 0"
                         % (label, condition, GXX_CONDITION_MAX),
                         {"states": model.k, "ports": p, "n": n, "gxx_condition": condition,
                          "elements_flat": flat_branches(pencil), "reduction_seconds": seconds})

    # figures
    try:
        full = admittance_moments(pencil.moments(order), pencil.Gpx, pencil.Gpp, pencil.Cpp, order)
        mismatch = moment_mismatch(model.moments(order), full)
    except FactorError as exc:
        raise PrimaError(str(exc), {"states": model.k, "ports": p, "n": n, "gxx_condition": condition}) from None
    k = model.k
    model.figures.update({
        "states": k,
        "gxx_condition": condition,
        "ports": p,
        "n": n,
        "unreduced": model.unreduced,
        "deflated_columns": deflated,
        "orthonormality": float(np.max(np.abs(V.T @ V - np.eye(k)))) if k else 0.0,
        "moment_mismatch": mismatch,
        "elements_flat": flat_branches(pencil),
        "nonzeros_flat": int(pencil.Gxx.nnz + pencil.B.nnz + pencil.Gpx.nnz + pencil.Gpp.nnz
                             + pencil.Cxx.nnz + pencil.Cpp.nnz),
        "elements_reduced": model.elements_modal(),
        "nonzeros_reduced": model.elements(),
        "reduction_seconds": seconds,
    })
    return model


def _check_input(pencil: Pencil, order, label: str) -> None:
    if isinstance(order, bool) or not isinstance(order, numbers.Integral):
        raise PrimaError("%s: PRIMA order q = %r is not a whole number" % (label, order))
    if order < 1:
        raise PrimaError("%s: PRIMA order q = %d; it counts block moments and must be at least 1" % (label, order))
    p = len(pencil.ports)
    if p == 0:
        raise PrimaError("%s: the pencil has no ports; eq. (1) in port-node form needs at least one" % label)
    n = pencil.Gxx.shape[0]
    want = {"Gxx": (n, n), "Cxx": (n, n), "B": (n, p), "Gpx": (p, n), "Gpp": (p, p), "Cpp": (p, p)}
    for key, shape in want.items():
        got = getattr(pencil, key).shape
        if tuple(got) != shape:
            raise PrimaError("%s: pencil block %s is %dx%d, expected %dx%d (%d states, %d ports)"
                             % (label, key, got[0], got[1], shape[0], shape[1], n, p))
        if not np.all(np.isfinite(sp.csr_matrix(getattr(pencil, key)).data)):
            raise PrimaError("%s: pencil block %s holds a value that is not finite" % (label, key))


def _block_arnoldi(pencil: Pencil, q: int, label: str) -> tuple[np.ndarray, int]:
    """An orthonormal basis V (n x k) of K_q(-G_xx^-1 C_xx, G_xx^-1 B) and the count of deflated columns."""
    n, p = pencil.size, len(pencil.ports)
    if n == 0:
        return np.zeros((0, 0)), p

    # starting block
    lu = sparse_lu(pencil.Gxx, "%s: G_xx of eq. (1)" % label, PrimaError)
    block = lu.solve(pencil.B.toarray().astype(float))
    tol = DEFLATION_REL * float(np.max(np.linalg.norm(block, axis=0)))

    # block arnoldi
    basis: list[np.ndarray] = []
    deflated = 0
    for j in range(q):
        if j > 0:
            block = -lu.solve(np.asarray(pencil.Cxx @ block))
        kept = []
        for i in range(block.shape[1]):
            w = block[:, i].copy()
            if np.linalg.norm(w) == 0.0:          # a zero column, deflated before any division
                deflated += 1
                continue
            for _ in range(2):                     # modified gram-schmidt, twice
                for v in basis:
                    w -= (v @ w) * v
            norm = np.linalg.norm(w)
            if norm <= tol:
                deflated += 1
                continue
            v = w / norm
            basis.append(v)
            kept.append(v)
        if not kept:
            break
        block = np.column_stack(kept)
    V = np.column_stack(basis) if basis else np.zeros((n, 0))
    return V, deflated


def gxx_condition(Gxx: np.ndarray) -> float:
    """2-norm condition of a reduced G~_xx; 1 for a model of no state, infinite where it is not finite."""
    if Gxx.size == 0:
        return 1.0
    condition = float(np.linalg.cond(Gxx))
    return condition if np.isfinite(condition) else float("inf")


def flat_branches(pencil: Pencil) -> int:
    """Branches of the flat pencil, counted as a netlist would write them.

    Node rows give one resistor or capacitor per nonzero pair of nodes and one to ground per nonzero row sum.
    Each inductor current adds one branch, plus one for a resistor left in series on its row by the
    elimination of a capacitance-less node, plus one per nonzero mutual. Parallel elements count once.
    """
    # kept sparse throughout, because a 30,000-state pencil made dense takes 7 GB
    G = sp.bmat([[pencil.Gxx, -pencil.B], [pencil.Gpx, pencil.Gpp]]).tocsr()
    C = sp.bmat([[pencil.Cxx, None], [None, pencil.Cpp]]).tocsr()
    current = np.array([s.startswith("i(") for s in pencil.states] + [False] * len(pencil.ports), dtype=bool)
    node = np.flatnonzero(~current)
    cur = np.flatnonzero(current)
    count = node_branches(G[node][:, node]) + node_branches(C[node][:, node])
    H = C[cur][:, cur]
    series = G.diagonal()[cur]
    count += len(cur) + int(sp.triu(H, 1).count_nonzero()) + int(np.count_nonzero(series))
    return count

