import numpy as np
import pytest
import scipy.sparse as sp

from wirereduce.factor import PIVOT_REL, FactorError, dense_lu, dense_solve, sparse_lu

KINDS = {"dense": dense_lu, "sparse": lambda a, what, error=FactorError: sparse_lu(sp.csr_matrix(a), what, error)}


def near_singular(delta):
    """[[1, 1], [1, 1 + delta]]: the second pivot is delta, exactly, whatever the pivoting."""
    return np.array([[1.0, 1.0], [1.0, 1.0 + delta]])


@pytest.mark.parametrize("kind", KINDS)
def test_a_well_posed_matrix_solves_and_a_scale_does_not_matter(kind):
    a = np.array([[4.0, -1.0, 0.0], [-1.0, 4.0, -1.0], [0.0, -1.0, 4.0]])
    b = np.array([1.0, 2.0, 3.0])
    for scale in (1.0, 1e-30, 1e30):
        x = KINDS[kind](scale * a, "a").solve(b)
        assert np.allclose(scale * a @ x, b, rtol=1e-12, atol=0)


@pytest.mark.parametrize("kind", KINDS)
def test_an_exactly_zero_pivot_is_refused_naming_the_matrix(kind):
    a = np.array([[2.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 3.0]])      # a node with no branch at all
    with pytest.raises(FactorError, match="block 7: G cannot be factored"):
        KINDS[kind](a, "block 7: G")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("share,refused", [(0.5, True), (2.0, False)])
def test_a_tiny_pivot_just_past_and_just_inside_the_limit(kind, share, refused):
    a = near_singular(share * PIVOT_REL)
    if refused:
        with pytest.raises(FactorError, match="pivot .* is not above 1e-14 of its largest entry"):
            KINDS[kind](a, "near")
    else:
        x = KINDS[kind](a, "near").solve(np.array([1.0, 0.0]))
        assert np.all(np.isfinite(x))


@pytest.mark.parametrize("kind", KINDS)
def test_a_solution_that_is_not_finite_is_refused(kind):
    lu = KINDS[kind](np.eye(2), "eye")
    with pytest.raises(FactorError, match="eye: a solve gave a value that is not finite"):
        lu.solve(np.array([1.0, np.inf]))


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("bad,message", [(np.array([[1.0, np.nan], [0.0, 1.0]]), "not finite"),
                                         (np.ones((2, 3)), "not a square matrix"),
                                         (np.zeros((2, 2)), "every entry is zero")])
def test_a_garbled_matrix_is_refused(kind, bad, message):
    with pytest.raises(FactorError, match=message):
        KINDS[kind](bad, "bad")


def test_the_caller_names_its_own_error():
    class OwnError(ValueError):
        pass
    with pytest.raises(OwnError, match="cannot be factored"):
        dense_solve(near_singular(0.0), np.ones(2), "own", OwnError)
    with pytest.raises(OwnError, match="cannot be factored"):
        sparse_lu(sp.csr_matrix(near_singular(0.0)), "own", OwnError)


def test_complex_sparse_and_dense_agree_with_a_direct_solve():
    a = np.array([[2.0 + 1j, -1.0], [-1.0, 2.0 + 0.5j]])
    b = np.array([1.0, 1j])
    want = np.linalg.solve(a, b)
    for lu in (dense_lu(a, "c"), sparse_lu(sp.csc_matrix(a), "c")):
        assert np.allclose(lu.solve(b), want, rtol=1e-13, atol=0)
