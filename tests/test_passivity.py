"""Passivity checks of reduce/passivity.py: Theorem 1 of HiPRIME on the reduced pencil, and Y(jw) + Y(jw)^H."""
from pathlib import Path

import numpy as np
import pytest

from wirereduce.mna import stamp
from wirereduce.reduce.model import ReducedModel
from wirereduce.reduce.passivity import PassivityError, check_passivity, frequency_grid
from wirereduce.reduce.prima import prima
from wirereduce.spef import read_spef

CASES = Path(__file__).resolve().parent / "cases"
ROTATION = np.linalg.qr(np.random.default_rng(3).standard_normal((3, 3)))[0]


def model(Gxx, Cxx, B, Gpx, Gpp, Cpp, ports=None):
    arrays = [np.atleast_2d(np.asarray(a, dtype=float)) for a in (Gxx, Cxx, B, Gpx, Gpp, Cpp)]
    p = arrays[4].shape[0]
    return ReducedModel(net="hand", method="prima", order=1, ports=ports or ["p%d" % i for i in range(p)],
                        Gxx=arrays[0], Cxx=arrays[1], B=arrays[2], Gpx=arrays[3], Gpp=arrays[4], Cpp=arrays[5],
                        n_full=40)


def model_with_g(eigenvalues):
    """k = 2, p = 1; G~ = Q diag(eigenvalues) Q^T (so (G~ + G~^T)/2 has exactly these eigenvalues, scale 1)."""
    G = ROTATION @ np.diag(eigenvalues) @ ROTATION.T
    return model(G[:2, :2], np.diag([1.0, 0.7]), -G[:2, 2:], G[2:, :2], G[2:, 2:], [[0.5]])


PASSIVE_G = dict(Gxx=np.diag([2.0, 2.0]), B=[[1.0], [0.5]], Gpx=[[-1.0, -0.5]], Gpp=[[1.0]])


def model_with_c(state_eigenvalues, port_cap):
    """k = 2, p = 1; C~_xx = Q diag(state_eigenvalues) Q^T, C_pp = port_cap; G~ symmetric positive definite."""
    c, s = np.cos(0.3), np.sin(0.3)
    Q = np.array([[c, -s], [s, c]])
    return model(Cxx=Q @ np.diag(state_eigenvalues) @ Q.T, Cpp=[[port_cap]], **PASSIVE_G)


# limits of Theorem 1
@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("ratio,passes", [(-2e-10, False), (-0.5e-10, True)])
def test_g_symmetric_part_just_past_the_limit(order, ratio, passes):
    eig = [ratio, 1.0, 0.5] if order == "first" else [1.0, 0.5, ratio]
    r = check_passivity(model_with_g(eig))
    assert r.figures["g_sym_least"] == pytest.approx(ratio, rel=1e-4)
    assert r.figures["g_sym_scale"] == pytest.approx(1.0, rel=1e-12)
    assert r.figures["first_check_passed"] is passes and (r.passed or not passes)
    assert passes or any("(G~ + G~^T)/2" in f for f in r.failures)


@pytest.mark.parametrize("where", ["state", "port"])
@pytest.mark.parametrize("ratio,passes", [(-2e-10, False), (-0.5e-10, True)])
def test_c_just_past_the_limit(where, ratio, passes):
    m = model_with_c([1.0, ratio], 0.5) if where == "state" else model_with_c([1.0, 0.5], ratio)
    r = check_passivity(m)
    assert r.figures["c_least"] == pytest.approx(ratio, rel=1e-4)
    assert r.figures["c_scale"] == pytest.approx(1.0, rel=1e-12)
    assert r.figures["first_check_passed"] is passes
    assert passes or any(f.startswith("C~ has least eigenvalue") for f in r.failures)


@pytest.mark.parametrize("asymmetry,passes", [(2e-12, False), (0.5e-12, True)])
def test_c_asymmetry_just_past_the_limit(asymmetry, passes):
    m = model_with_c([1.0, 0.5], 0.5)
    m.Cxx[0, 1] += asymmetry
    r = check_passivity(m)
    assert r.figures["c_asymmetry"] == pytest.approx(asymmetry, rel=1e-3)
    assert r.figures["first_check_passed"] is passes
    assert passes or any(f.startswith("C~ is not symmetric") for f in r.failures)


# second check on Y(jw)
def test_negative_resistor_at_a_port_fails_both_checks_at_low_frequency():
    # port -1 kohm- x (1 fF), -2 kohm from the port to ground: Y = 0.5 + 0.1 s - 1/(1 + s) mS,
    # Re Y(jw) = 0.5 - 1/(1 + w^2) < 0 below 1 rad/ps
    m = model(Gxx=[[1.0]], Cxx=[[1.0]], B=[[1.0]], Gpx=[[-1.0]], Gpp=[[1.0 - 0.5]], Cpp=[[0.1]])
    r = check_passivity(m)
    assert not r.passed
    assert r.figures["first_check_passed"] is False and r.figures["second_check_passed"] is False
    assert r.figures["y_band_rad_per_ps"] == pytest.approx((0.1, 10.0))        # one pole at 1 rad/ps
    assert r.figures["y_herm_worst_rad_per_ps"] == pytest.approx(0.1)
    w = 0.1
    assert r.figures["y_herm_least"] == pytest.approx(2 * (0.5 - 1 / (1 + w * w)), rel=1e-9)


def test_negative_port_conductance_behind_an_inductor_fails_at_high_frequency():
    # i_p = -0.5 u + i_L, L di/dt + R i = u: Re Y(jw) = -0.5 + 1/(1 + w^2) < 0 above 1 rad/ps
    m = model(Gxx=[[1.0]], Cxx=[[1.0]], B=[[1.0]], Gpx=[[1.0]], Gpp=[[-0.5]], Cpp=[[0.1]])
    r = check_passivity(m)
    assert r.figures["first_check_passed"] is False and r.figures["second_check_passed"] is False
    assert r.figures["y_herm_worst_rad_per_ps"] == pytest.approx(10.0)
    assert r.figures["y_herm_least"] == pytest.approx(2 * (-0.5 + 1 / 101), rel=1e-9)


def test_passive_hand_models_pass_both_checks():
    for m in (model_with_g([1.0, 0.5, 0.25]), model_with_c([1.0, 0.5], 0.5),
              model(Gxx=[[1.0]], Cxx=[[1.0]], B=[[1.0]], Gpx=[[-1.0]], Gpp=[[1.5]], Cpp=[[0.1]])):
        r = check_passivity(m)
        assert r.passed and r.figures["second_check_passed"] and not r.failures


def test_frequency_grid_spans_the_pole_magnitudes():
    two = model(Gxx=np.diag([1.0, 50.0]), Cxx=np.eye(2), B=[[1.0], [1.0]], Gpx=[[-1.0, -1.0]], Gpp=[[51.0]],
                Cpp=[[0.0]])
    w = frequency_grid(two)
    assert len(w) == 20 and w[0] == pytest.approx(1.0) and w[-1] == pytest.approx(50.0)
    assert np.allclose(np.diff(np.log(w)), np.log(50.0) / 19)
    stateless = model(Gxx=np.zeros((0, 0)), Cxx=np.zeros((0, 0)), B=np.zeros((0, 2)), Gpx=np.zeros((2, 0)),
                      Gpp=[[1.0, -1.0], [-1.0, 1.0]], Cpp=np.diag([0.2, 0.3]))
    assert frequency_grid(stateless)[[0, -1]] == pytest.approx([1e-3, 1e3])
    assert check_passivity(stateless).passed


# garbled input
def test_nan_fails():
    m = model_with_c([1.0, 0.5], 0.5)
    m.Cxx[1, 1] = np.nan
    with pytest.raises(PassivityError, match="Cxx holds a value that is not finite"):
        check_passivity(m)


def test_wrong_shape_and_non_square_fail():
    m = model_with_c([1.0, 0.5], 0.5)
    m.B = np.ones((3, 1))
    with pytest.raises(PassivityError, match=r"B is \(3, 1\), expected \(2, 1\)"):
        check_passivity(m)
    m = model_with_c([1.0, 0.5], 0.5)
    m.Gxx = np.ones((2, 3))
    with pytest.raises(PassivityError, match="Gxx is .* not a square matrix"):
        check_passivity(m)
    m = model_with_c([1.0, 0.5], 0.5)
    m.ports = []
    with pytest.raises(PassivityError, match="no ports"):
        check_passivity(m)


def test_admittance_that_cannot_be_computed_fails():
    m = model(Gxx=[[0.0]], Cxx=[[0.0]], B=[[1.0]], Gpx=[[-1.0]], Gpp=[[1.0]], Cpp=[[0.1]])
    with pytest.raises(PassivityError, match="cannot run"):
        check_passivity(m)


# committed cases
@pytest.mark.parametrize("case", ["br1", "br2", "br3", "ht1", "ht2", "ht3", "mesh2"])
def test_prima_models_of_the_committed_cases_pass(case):
    p = stamp(read_spef(CASES / case / "net.spef"))
    for q in (1, 2, 3) if case != "mesh2" else (2, 3):         # mesh2 at q = 1: G~_xx singular, refused
        r = check_passivity(prima(p, q))
        assert r.passed, (case, q, r.failures)
        assert r.figures["first_check_passed"] and r.figures["second_check_passed"]
