"""LU factors that refuse a zero or tiny pivot and a solution that is not finite."""
from __future__ import annotations

import warnings

import numpy as np
import scipy.linalg as sla
import scipy.sparse as sp
from scipy.sparse.linalg import splu

# a pivot at or below this share of the largest entry leaves about two significant digits in the solve, and
# the checks with a meaning of their own (a reduced G~_xx's condition, a pole near s = 0) sit above it
PIVOT_REL = 1e-14


class FactorError(ValueError):
    """A matrix that cannot be factored or a solve that gives a value that is not finite."""


class Factor:
    """A checked LU factor of one square matrix; `solve` checks its result."""

    def __init__(self, solver, what: str, error: type[Exception]):
        self._solver = solver
        self.what = what
        self.error = error

    def solve(self, rhs) -> np.ndarray:
        x = self._solver(np.asarray(rhs))
        if not np.all(np.isfinite(x)):
            raise self.error("%s: a solve gave a value that is not finite" % self.what)
        return x


def _check_pivots(pivots: np.ndarray, scale: float, what: str, error) -> None:
    magnitude = np.abs(pivots)
    if magnitude.size == 0:
        return
    row = int(np.argmin(magnitude))
    least = float(magnitude[row])
    if not np.isfinite(least) or not least > PIVOT_REL * scale:
        raise error("%s cannot be factored: pivot %.3g at row %d is not above %g of its largest entry %.3g"
                    % (what, least, row, PIVOT_REL, scale))


def _square(matrix, what: str, error) -> None:
    shape = matrix.shape
    if len(shape) != 2 or shape[0] != shape[1]:
        raise error("%s is %s, not a square matrix" % (what, "x".join(str(d) for d in shape)))


def sparse_lu(matrix, what: str, error: type[Exception] = FactorError) -> Factor:
    """splu of a sparse matrix, refused on an exactly zero or tiny pivot (U's diagonal)."""
    a = sp.csc_matrix(matrix)
    if a.dtype.kind not in "fc":
        a = a.astype(float)
    _square(a, what, error)
    if not np.all(np.isfinite(a.data)):
        raise error("%s holds a value that is not finite" % what)
    scale = float(np.max(np.abs(a.data))) if a.nnz else 0.0
    if a.shape[0] and not scale > 0:
        raise error("%s cannot be factored: every entry is zero" % what)
    try:
        lu = splu(a)
    except RuntimeError as exc:
        raise error("%s cannot be factored: %s" % (what, exc)) from None
    _check_pivots(lu.U.diagonal(), scale, what, error)
    return Factor(lu.solve, what, error)


def dense_lu(matrix, what: str, error: type[Exception] = FactorError) -> Factor:
    """LAPACK getrf of a dense matrix, refused on an exactly zero or tiny pivot."""
    a = np.asarray(matrix)
    _square(a, what, error)
    if not np.all(np.isfinite(a)):
        raise error("%s holds a value that is not finite" % what)
    scale = float(np.max(np.abs(a))) if a.size else 0.0
    if a.size and not scale > 0:
        raise error("%s cannot be factored: every entry is zero" % what)
    # scipy only warns on an exactly zero pivot and the solve then gives inf or NaN, so the warning is silenced
    # and the pivots are checked below
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", sla.LinAlgWarning)
        lu, piv = sla.lu_factor(a, check_finite=False)
    _check_pivots(np.diagonal(lu), scale, what, error)
    return Factor(lambda rhs: sla.lu_solve((lu, piv), rhs, check_finite=False), what, error)


def dense_solve(matrix, rhs, what: str, error: type[Exception] = FactorError) -> np.ndarray:
    return dense_lu(matrix, what, error).solve(rhs)
