"""PRIMA: block Arnoldi about s0 = 0 and congruence (architecture sections 5.2 and 6.3; HiPRIME (DAC 2002),
section 2 and step A2.1 of its Figure 2; PRIMA as the paper's reference [6] cites it: Odabasioglu, Celik and
Pillage, ICCAD 1997).

Units are the core's: G in mS, C in fF (the inductor rows of C in nH), s in rad/ps; A = -G_xx^-1 C_xx in ps.

Algorithm prima(pencil, q):
  1. Check the input: q a whole number >= 1; the pencil of eq. (1) in port-node form has at least one port and
     its blocks G_xx (n x n), C_xx (n x n), B (n x p), G_px (p x n), G_pp and C_pp (p x p) agree in shape.
  2. Factor G_xx of eq. (1) once (sparse LU, scipy.sparse.linalg.splu); the factor serves steps 3 and 4.
  3. R = G_xx^-1 B: the zeroth moment of eq. (1) expanded about s0 = 0 (G m_0 = B u_0, section 2 of the
     paper), the starting block of the Krylov subspace K_q(A, R) = colsp(R, A R, .., A^{q-1} R).
     The deflation floor is tol = 1e-10 max_i ||R e_i||, the largest starting column's norm.
  4. Block Arnoldi, blocks j = 0 .. q-1. Block 0 is the columns of R; block j >= 1 is A = -G_xx^-1 C_xx applied
     to the columns kept in block j-1 (G m_j + C m_{j-1} = 0, section 2 of the paper). Each column w, in turn:
     a. deflate it if ||w|| = 0 before orthogonalisation (no division is reached);
     b. modified Gram-Schmidt against every column kept so far, then once more (one re-orthogonalisation);
     c. deflate it if ||w|| <= tol after (an absolute test: design review L3), else keep w / ||w|| in V.
     The loop ends after q blocks or when a block keeps no column; V is n x k with k <= q p.
  5. Congruence with W = diag(V, I_p) (architecture section 5.2; the paper's G~ = V^T G V, C~ = V^T C V,
     B~ = V^T B): G~_xx = V^T G_xx V, C~_xx = V^T C_xx V, B~ = V^T B, G~_px = G_px V; G_pp and C_pp are kept,
     so the port rows of eq. (1) stay exact.
  6. Figures: k, p, n; `unreduced` (k > n/4, section 5.2); the deflated columns; ||V^T V - I||_max; the
     relative mismatch of the first q block moments Y~_0 .. Y~_{q-1} against the full pencil's (pencil.moments
     through admittance_moments, model.moment_mismatch); elements and nonzeros of the flat pencil (its
     branches, flat_branches) and of the reduced one (elements as section 5.4's modal realisation stamps them,
     ReducedModel.elements_modal); the seconds of steps 2-5.
"""
from __future__ import annotations

import numbers
import time

import numpy as np
import scipy.sparse as sp
from ..factor import FactorError, sparse_lu
from ..mna import Pencil
from .model import ReducedModel, admittance_moments, moment_mismatch, node_branches

DEFLATION_REL = 1e-10        # section 5.2: deflate at 1e-10 of the largest starting column's norm
# A reduced G~_xx beyond this condition has a pole at s = 0 to working precision (PRIMA at q = 1 on the RLC
# mesh2: 2.4e17); its moments, and so its total capacitance, are rounding.
GXX_CONDITION_MAX = 1e12


class PrimaError(ValueError):
    """A pencil or order PRIMA refuses, or a model it cannot check; `figures` holds what was measured."""

    def __init__(self, message: str, figures: dict | None = None):
        super().__init__(message)
        self.figures = dict(figures or {})


def prima(pencil: Pencil, order: int, name: str | None = None) -> ReducedModel:
    """The PRIMA model of order q = `order` (block moments matched about s0 = 0) of eq. (1) in port-node form.
    `name` is the model's net name (the pencil's when None)."""
    # Step 1
    label = name if name is not None else pencil.net
    _check_input(pencil, order, label)
    n, p = pencil.size, len(pencil.ports)
    start = time.perf_counter()

    # Steps 2-4
    V, deflated = _block_arnoldi(pencil, order, label)

    # Step 5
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
                         {"states": model.k, "ports": p, "n": n, "gxx_condition": condition})

    # Step 6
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
    """Steps 2-4: an orthonormal basis V (n x k) of K_q(-G_xx^-1 C_xx, G_xx^-1 B) and the deflated count."""
    n, p = pencil.size, len(pencil.ports)
    if n == 0:
        return np.zeros((0, 0)), p
    # Step 2
    lu = sparse_lu(pencil.Gxx, "%s: G_xx of eq. (1)" % label, PrimaError)
    # Step 3
    block = lu.solve(pencil.B.toarray().astype(float))
    tol = DEFLATION_REL * float(np.max(np.linalg.norm(block, axis=0)))
    # Step 4
    basis: list[np.ndarray] = []
    deflated = 0
    for j in range(q):
        if j > 0:
            block = -lu.solve(np.asarray(pencil.Cxx @ block))
        kept = []
        for i in range(block.shape[1]):
            w = block[:, i].copy()
            if np.linalg.norm(w) == 0.0:          # step 4a
                deflated += 1
                continue
            for _ in range(2):                     # step 4b
                for v in basis:
                    w -= (v @ w) * v
            norm = np.linalg.norm(w)
            if norm <= tol:                        # step 4c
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
    """Branches of the flat pencil of eq. (1) (after the exact elimination of capacitance-less nodes):
    resistors and capacitors from the node rows of G and C (one per nonzero pair of nodes, one to ground per
    nonzero row sum), one per inductor current, one per resistor in series with an inductor (a nonzero
    diagonal of G on the inductor's row, left by the elimination of the node between them), one per nonzero
    mutual M of H. Parallel elements count once."""
    # sparse throughout: a 30,000-state pencil made dense is 7 GB
    G = sp.bmat([[pencil.Gxx, -pencil.B], [pencil.Gpx, pencil.Gpp]]).tocsr()
    C = sp.bmat([[pencil.Cxx, None], [None, pencil.Cpp]]).tocsr()
    current = np.array([s.startswith("i(") for s in pencil.states] + [False] * len(pencil.ports), dtype=bool)
    node = np.flatnonzero(~current)
    cur = np.flatnonzero(current)
    count = node_branches(G[node][:, node]) + node_branches(C[node][:, node])
    H = C[cur][:, cur]
    series = G.diagonal()[cur]           # a resistor folded into an inductor's row by the elimination
    count += len(cur) + int(sp.triu(H, 1).count_nonzero()) + int(np.count_nonzero(series))
    return count

