"""A reduced model in port-node form, the congruence of the full pencil by W = diag(V, I_p).

The ports see Y~(s) = G_pp + s C_pp + G~_px (G~_xx + s C~_xx)^-1 B~, with B~ = -G~_xp and the port rows of the
full pencil kept exact. Units are G in mS, C in fF (nH on inductor rows), s in rad/ps and Y in mS. The
matrices are dense numpy arrays (k states, p ports).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp

from ..factor import dense_lu, dense_solve


@dataclass(eq=False)
class ReducedModel:
    net: str
    method: str                  # "prima", "hprima"
    order: int                   # q, block moments matched
    ports: list[str]
    Gxx: np.ndarray              # (k, k)
    Cxx: np.ndarray              # (k, k)
    B: np.ndarray                # (k, p), B~ = V^T B = -G~_xp
    Gpx: np.ndarray              # (p, k)
    Gpp: np.ndarray              # (p, p)
    Cpp: np.ndarray              # (p, p)
    n_full: int                  # unknowns (states) of the pencil that was reduced
    figures: dict = field(default_factory=dict)   # the reduction's own figures (orthonormality, moments, time)
    V: np.ndarray | None = field(default=None, repr=False)   # the projection basis (n x k), where the method keeps it

    @property
    def k(self) -> int:
        return self.Gxx.shape[0]

    @property
    def p(self) -> int:
        return len(self.ports)

    @property
    def unreduced(self) -> bool:
        """A model is a reduction only while k <= n/4."""
        return 4 * self.k > self.n_full

    def pencil(self) -> tuple[np.ndarray, np.ndarray]:
        """The whole reduced pencil (G~, C~), states first, then ports; G~_xp = -B~, C~_xp = 0."""
        k, p = self.k, self.p
        G = np.zeros((k + p, k + p))
        C = np.zeros((k + p, k + p))
        G[:k, :k], G[:k, k:], G[k:, :k], G[k:, k:] = self.Gxx, -self.B, self.Gpx, self.Gpp
        C[:k, :k], C[k:, k:] = self.Cxx, self.Cpp
        return G, C

    def admittance(self, s: complex) -> np.ndarray:
        """Y~(s) in mS, s in rad/ps."""
        y = (self.Gpp + s * self.Cpp).astype(complex)
        if self.k:
            y += self.Gpx @ dense_solve(self.Gxx + s * self.Cxx, self.B.astype(complex),
                                        "%s %s model: G~_xx + s C~_xx at s = %s rad/ps" % (self.net, self.method, s))
        return y

    def moments(self, count: int) -> np.ndarray:
        """Block moments Y~_0 .. Y~_{count-1} of Y~(s) = sum_j Y~_j s^j, shape (count, p, p)."""
        m = _state_moments(self.Gxx, self.Cxx, self.B, count, "%s %s model: G~_xx" % (self.net, self.method))
        return admittance_moments(m, self.Gpx, self.Gpp, self.Cpp, count)

    def total_cap_ff(self) -> float:
        """1^T Y~_1 1: the charge drawn when every port moves together by 1 V."""
        y1 = self.moments(2)[1]
        return float(np.ones(self.p) @ y1 @ np.ones(self.p))

    def elements(self) -> int:
        """Nonzeros of G~ and C~ (what a dense realisation would stamp)."""
        G, C = self.pencil()
        return int(np.count_nonzero(G) + np.count_nonzero(C))

    def elements_modal(self) -> int:
        """Elements of the modal realisation (realize.py) for real poles: k state branches, k p input and k p
        output VCCS, and the port branches of G_pp and C_pp (each complex pole pair adds two)."""
        return self.k + 2 * self.k * self.p + node_branches(self.Gpp) + node_branches(self.Cpp)

    def check_shapes(self) -> None:
        """Every block a matrix of the shape k states and p ports give; else an error naming the block."""
        if self.p == 0:
            raise ValueError("%s %s model: no ports" % (self.net, self.method))
        gxx = np.shape(self.Gxx)
        if len(gxx) != 2 or gxx[0] != gxx[1]:
            raise ValueError("%s %s model: Gxx is %s, not a square matrix" % (self.net, self.method, gxx))
        k, p = gxx[0], self.p
        want = {"Cxx": (k, k), "B": (k, p), "Gpx": (p, k), "Gpp": (p, p), "Cpp": (p, p)}
        for name, shape in want.items():
            got = np.shape(getattr(self, name))
            if tuple(got) != shape:
                raise ValueError("%s %s model: %s is %s, expected %s (%d states, %d ports)"
                                 % (self.net, self.method, name, got, shape, k, p))

    def poles(self) -> np.ndarray:
        """Poles of Y~(s) in rad/ps: the finite s with det(G~_xx + s C~_xx) = 0."""
        if self.k == 0:
            return np.zeros(0, dtype=complex)
        import scipy.linalg as sla
        lam = sla.eigvals(-self.Gxx, self.Cxx)
        return lam[np.isfinite(lam)]

    def check_finite(self) -> None:
        for name in ("Gxx", "Cxx", "B", "Gpx", "Gpp", "Cpp"):
            a = getattr(self, name)
            if not np.all(np.isfinite(a)):
                raise ValueError("%s %s model: %s holds a value that is not finite" % (self.net, self.method, name))


def _state_moments(Gxx, Cxx, B, count: int, what: str = "G~_xx") -> np.ndarray:
    """m_0 = G_xx^-1 B, m_{j+1} = -G_xx^-1 C_xx m_j (eq. (1) expanded about s = 0), dense."""
    k, p = B.shape
    out = np.zeros((count, k, p))
    if count == 0 or k == 0:
        return out
    lu = dense_lu(Gxx, what)
    out[0] = lu.solve(B)
    for j in range(1, count):
        out[j] = -lu.solve(Cxx @ out[j - 1])
    return out


def admittance_moments(m: np.ndarray, Gpx, Gpp, Cpp, count: int) -> np.ndarray:
    """Y_0 = G_pp + G_px m_0, Y_1 = C_pp + G_px m_1, Y_j = G_px m_j (j >= 2), from state moments m."""
    p = Gpp.shape[0]
    Gpx = Gpx.toarray() if hasattr(Gpx, "toarray") else np.asarray(Gpx)
    Gpp = Gpp.toarray() if hasattr(Gpp, "toarray") else np.asarray(Gpp)
    Cpp = Cpp.toarray() if hasattr(Cpp, "toarray") else np.asarray(Cpp)
    out = np.zeros((count, p, p))
    for j in range(count):
        out[j] = Gpx @ m[j] if m.shape[1] else 0.0
    if count > 0:
        out[0] += Gpp
    if count > 1:
        out[1] += Cpp
    return out


def moment_mismatch(a: np.ndarray, b: np.ndarray) -> float:
    """Largest relative difference of two moment sequences, block by block: max_j ||a_j - b_j|| / ||b_j||
    (max-abs norms); a zero block of b compares absolutely."""
    worst = 0.0
    for aj, bj in zip(a, b):
        scale = float(np.max(np.abs(bj))) if bj.size else 0.0
        diff = float(np.max(np.abs(aj - bj))) if bj.size else 0.0
        ratio = diff / scale if scale > 0 else diff
        if math.isnan(ratio):      # max() would drop or keep a NaN depending on the order
            raise ValueError("moment mismatch is not a number")
        worst = max(worst, ratio)
    return worst


def node_branches(M) -> int:
    """Branches a nodal matrix stamps: one per nonzero pair (i < j) and one to ground per row whose sum is not
    zero; a row sum below 1e-12 of the row's largest entry is rounding of a node with no branch to ground."""
    M = sp.csr_matrix(M)                 # sparse: the flat pencil can hold tens of thousands of nodes
    if M.shape[0] == 0:
        return 0
    M.eliminate_zeros()
    pattern = (abs(M) + abs(M.T)).tocsr()
    pattern.data = np.ones_like(pattern.data)      # |a| + |b| > 0 wherever either is nonzero
    pairs = int(sp.triu(pattern, 1).count_nonzero())
    row_max = np.asarray(abs(M).max(axis=1).todense()).ravel()
    grounded = np.abs(np.asarray(M.sum(axis=1)).ravel()) > 1e-12 * row_max
    return pairs + int(np.count_nonzero(grounded))
