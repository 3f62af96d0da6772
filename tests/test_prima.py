"""PRIMA of reduce/prima.py (block Arnoldi and congruence) on the committed cases and hand nets."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg as sla
import scipy.sparse as sp

from wirereduce.circuit import Element, Net, Sink
from wirereduce.mna import stamp
from wirereduce.reduce.prima import PrimaError, prima
from wirereduce.spef import read_spef

CASES = Path(__file__).resolve().parent / "cases"
RC_CASES = ["br1", "br2", "br3", "ht1", "ht2", "ht3"]
ALL_CASES = RC_CASES + ["mesh2"]
_PENCILS: dict = {}


def case_pencil(case):
    if case not in _PENCILS:
        net = read_spef(CASES / case / "net.spef")
        _PENCILS[case] = (net, stamp(net))
    return _PENCILS[case]


def dense_admittance_moments(p, count):
    """Y_0 .. Y_{count-1} of the full pencil by dense solves (eq. (1) expanded about s = 0)."""
    G, C, B, Gpx = p.Gxx.toarray(), p.Cxx.toarray(), p.B.toarray(), p.Gpx.toarray()
    m = np.linalg.solve(G, B)
    out = []
    for j in range(count):
        y = Gpx @ m
        y += p.Gpp.toarray() if j == 0 else p.Cpp.toarray() if j == 1 else 0.0
        out.append(y)
        m = -np.linalg.solve(G, C @ m)
    return out


def full_pole_range(p):
    lam = sla.eigvals(-p.Gxx.toarray(), p.Cxx.toarray())
    mags = np.abs(lam[np.isfinite(lam)])
    return mags.min(), mags.max()


def rel_error(a, b):
    return float(np.max(np.abs(a - b)) / np.max(np.abs(b)))


def ladder(n_nodes, sinks=0, name="lad", ground_kohm=None):
    """drv:GCLK -R- lad:1 -R- .. lad:n, 1.1 .. fF at each node; sink k on lad:(n-k) through 0.5 kohm, 0.2 fF;
    a resistor from lad:n to ground when ground_kohm is given."""
    el = []
    prev = "drv:GCLK"
    for i in range(1, n_nodes + 1):
        node = "%s:%d" % (name, i)
        el += [Element("R", "R%d" % i, prev, node, 0.1 * i), Element("C", "C%d" % i, node, "0", 1.0 + 0.1 * i)]
        prev = node
    pins = []
    for k in range(sinks):
        pin = "s%d:CLK" % k
        el += [Element("R", "Rs%d" % k, "%s:%d" % (name, n_nodes - k), pin, 0.5),
               Element("C", "Cs%d" % k, pin, "0", 0.2)]
        pins.append(Sink(pin, "s%d" % k, "DFFHQNx1_ASAP7_75t_R", "CLK"))
    if ground_kohm is not None:
        el.append(Element("R", "Rg", prev, "0", ground_kohm))
    return Net(name, "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=pins, elements=el)


# moments, Y(s) and orthonormality
@pytest.mark.parametrize("case", ["br1", "mesh2"])
@pytest.mark.parametrize("q", [1, 2, 3])
def test_first_q_block_moments_equal_the_full_pencil(case, q):
    _, p = case_pencil(case)
    if (case, q) == ("mesh2", 1):
        with pytest.raises(PrimaError, match="clk: G~_xx is singular \\(condition .*, above 1e\\+12\\)"):
            prima(p, q)
        return
    model = prima(p, q)
    full = dense_admittance_moments(p, q)
    reduced = model.moments(q)
    for j in range(q):
        assert rel_error(reduced[j], full[j]) <= 1e-8, (case, q, j)
    assert model.figures["moment_mismatch"] <= 1e-8


@pytest.mark.parametrize("case,q", [("br1", 2), ("ht1", 2), ("mesh2", 3)])
def test_admittance_equals_the_full_pencil_at_small_s_and_departs_at_large_s(case, q):
    _, p = case_pencil(case)
    model = prima(p, q)
    slowest, fastest = full_pole_range(p)
    small = 1j * 1e-2 * slowest                       # inside the matched range: error ~ (s / pole)^q
    large = 1j * np.sqrt(slowest * fastest)           # among the poles: the approximation shows
    err_small = rel_error(model.admittance(small), p.admittance(small))
    err_large = rel_error(model.admittance(large), p.admittance(large))
    assert err_small <= 1e-9, (case, q, err_small)
    assert err_large >= 1e-4 and err_large >= 1e3 * err_small, (case, q, err_small, err_large)


@pytest.mark.parametrize("case", ALL_CASES)
def test_basis_is_orthonormal_and_the_congruence_is_v_t_g_v(case):
    _, p = case_pencil(case)
    for q in (1, 2, 3) if case != "mesh2" else (2, 3):
        m = prima(p, q)
        V = m.V
        assert m.figures["orthonormality"] <= 1e-10
        assert np.max(np.abs(V.T @ V - np.eye(m.k))) <= 1e-10
        assert m.k <= q * len(p.ports) and m.k == m.figures["states"]
        assert np.allclose(m.Gxx, V.T @ p.Gxx.toarray() @ V, rtol=0, atol=1e-13 * abs(p.Gxx).max())
        assert np.allclose(m.B, V.T @ p.B.toarray(), rtol=0, atol=1e-13 * abs(p.B).max())
        assert np.array_equal(m.Gpp, p.Gpp.toarray()) and np.array_equal(m.Cpp, p.Cpp.toarray())


@pytest.mark.parametrize("case", RC_CASES)
def test_first_moment_summed_is_the_spef_total_capacitance(case):
    net, p = case_pencil(case)
    total = net.total_cap_ff()
    for q in (1, 2, 3):
        assert abs(prima(p, q).total_cap_ff() - total) <= 1e-6 * total, q


def test_figures_count_the_flat_and_the_reduced_pencil():
    net, p = case_pencil("br1")
    m = prima(p, 1)
    f = m.figures
    assert (f["states"], f["ports"], f["n"]) == (9, 9, 67)
    assert f["elements_flat"] == len(net.elements) == 151         # 75 R, 76 C, no parallel pair
    # k states, k p input and k p output VCCS; per port its G_pp diagonal and its capacitor, none between ports
    assert f["elements_reduced"] == 9 + 2 * 9 * 9 + 9 + 9
    assert f["nonzeros_reduced"] == m.elements()
    assert f["reduction_seconds"] > 0
    net_l, p_l = case_pencil("mesh2")
    assert prima(p_l, 2).figures["elements_flat"] == len(net_l.elements)   # 44 R (folded into L rows), 29 C, 44 L


# deflation
def test_port_on_a_resistor_to_ground_only_deflates_without_a_division():
    net = ladder(6, sinks=2)
    net.sinks.append(Sink("s9:CLK", "s9", "DFFHQNx1_ASAP7_75t_R", "CLK"))
    net.elements.append(Element("R", "Rg9", "s9:CLK", "0", 2.0))
    p = stamp(net)
    assert not p.B.toarray()[:, 3].any()
    with np.errstate(all="raise"):
        m = prima(p, 2)
    assert m.figures["deflated_columns"] >= 1
    assert m.k == prima(stamp(ladder(6, sinks=2)), 2).k        # the zero column adds no state
    for name in ("Gxx", "Cxx", "B", "Gpx"):
        assert np.all(np.isfinite(getattr(m, name)))
    s = 1e-3j
    assert rel_error(m.admittance(s), p.admittance(s)) <= 1e-8


def test_hand_built_zero_column_and_an_equal_column_deflate():
    p = stamp(ladder(8, sinks=3, ground_kohm=3.0))
    B = p.B.toarray()
    B[:, 1] = 0.0
    B[:, 3] = B[:, 2]
    hand = dataclasses.replace(p, B=sp.csr_matrix(B), _lu={})
    with np.errstate(all="raise"):
        m = prima(hand, 1)
    assert m.k == 2 and m.figures["deflated_columns"] == 2
    assert np.all(np.isfinite(m.B))


@pytest.mark.parametrize("factor,kept", [(2.0, True), (0.5, False)])
def test_nearly_equal_column_is_kept_just_above_the_floor_and_deflated_just_below(factor, kept):
    p = stamp(ladder(8, sinks=2, ground_kohm=3.0))
    G = p.Gxx.toarray()
    R = np.linalg.solve(G, p.B.toarray())
    assert np.linalg.matrix_rank(R) == 3
    tol = 1e-10 * np.linalg.norm(R, axis=0).max()
    Q, _ = np.linalg.qr(R)                            # the span of the three starting columns
    r = np.random.default_rng(7).standard_normal(p.size)
    e = r - Q @ (Q.T @ r)
    e /= np.linalg.norm(e)                            # a unit vector off that span
    R4 = R[:, 2] + factor * tol * e                   # residual after orthogonalisation = factor x floor
    B = np.column_stack([p.B.toarray(), G @ R4])
    hand = dataclasses.replace(p, B=sp.csr_matrix(B), Gpx=sp.vstack([p.Gpx, p.Gpx[2]]).tocsr(),
                               Gpp=sp.csr_matrix(np.pad(p.Gpp.toarray(), ((0, 1), (0, 1)))),
                               Cpp=sp.csr_matrix(np.pad(p.Cpp.toarray(), ((0, 1), (0, 1)))),
                               ports=p.ports + ["s9:CLK"], _lu={})
    m = prima(hand, 1)
    assert m.k == (4 if kept else 3)
    assert m.figures["deflated_columns"] == (0 if kept else 1)


# the n/4 limit
@pytest.mark.parametrize("n_nodes,q,unreduced", [(4, 1, False), (3, 1, True), (8, 2, False), (7, 2, True)])
def test_k_above_a_quarter_of_n_is_unreduced(n_nodes, q, unreduced):
    p = stamp(ladder(n_nodes))
    m = prima(p, q)
    assert (m.k, m.n_full) == (q, n_nodes)
    assert m.unreduced is unreduced and m.figures["unreduced"] is unreduced


def test_ht1_at_q1_sits_on_the_limit():
    _, p = case_pencil("ht1")
    m1, m2 = prima(p, 1), prima(p, 2)
    assert (m1.k, m1.n_full) == (5, 20) and not m1.unreduced
    assert m2.k == 10 and m2.unreduced


# garbled input
@pytest.mark.parametrize("order,message", [(0, "at least 1"), (-2, "at least 1"), (1.5, "not a whole number"),
                                           (True, "not a whole number")])
def test_bad_order_fails(order, message):
    with pytest.raises(PrimaError, match=message):
        prima(stamp(ladder(4)), order)


def test_pencil_with_no_ports_fails():
    p = stamp(ladder(4))
    n = p.size
    empty = dataclasses.replace(p, B=sp.csr_matrix((n, 0)), Gpx=sp.csr_matrix((0, n)), Gpp=sp.csr_matrix((0, 0)),
                                Cpp=sp.csr_matrix((0, 0)), ports=[], _lu={})
    with pytest.raises(PrimaError, match="no ports"):
        prima(empty, 1)


def test_pencil_with_a_block_of_the_wrong_shape_or_a_nan_fails():
    p = stamp(ladder(4, sinks=1))
    short = dataclasses.replace(p, B=p.B[:-1], _lu={})
    with pytest.raises(PrimaError, match="block B is 3x2, expected 4x2"):
        prima(short, 1)
    C = p.Cxx.toarray()
    C[1, 1] = np.nan
    with pytest.raises(PrimaError, match="Cxx holds a value that is not finite"):
        prima(dataclasses.replace(p, Cxx=sp.csr_matrix(C), _lu={}), 1)


def test_singular_g_xx_fails_naming_the_net():
    p = stamp(ladder(4, sinks=1))
    G = p.Gxx.toarray()
    G[2, :] = 0.0
    with pytest.raises(PrimaError, match="lad: G_xx of eq. \\(1\\) cannot be factored"):
        prima(dataclasses.replace(p, Gxx=sp.csr_matrix(G), _lu={}), 1)


# checked factorisation of G_xx
def _with_conductance_to(node: str, conductance_ms: float, base):
    """ladder(4) plus a node hanging from `node` by `conductance_ms` and a capacitor to ground."""
    net = base
    net.elements += [Element("R", "Rh", node, "lad:h", 1.0 / conductance_ms if conductance_ms else 1.0),
                     Element("C", "Ch", "lad:h", "0", 1.0)]
    return net


def test_a_node_with_no_dc_path_made_by_hand_is_refused_naming_the_net():
    p = stamp(_with_conductance_to("lad:2", 1.0, ladder(4, sinks=1)))
    G = p.Gxx.toarray()
    h = p.states.index("lad:h")
    G[h, :] = G[:, h] = 0.0                    # the hanging node keeps its capacitor, loses its resistor
    with pytest.raises(PrimaError, match="lad: G_xx of eq. \\(1\\) cannot be factored"):
        prima(dataclasses.replace(p, Gxx=sp.csr_matrix(G), _lu={}), 1)


@pytest.mark.parametrize("conductance,refused", [(1e-20, True), (1e-6, False)])
def test_a_near_singular_g_xx_is_refused_and_a_weak_one_is_not(conductance, refused):
    p = stamp(_with_conductance_to("lad:2", conductance, ladder(4, sinks=1)))
    if refused:
        with pytest.raises(PrimaError, match="lad: G_xx of eq. \\(1\\) cannot be factored: pivot"):
            prima(p, 1)
    else:
        assert prima(p, 1).figures["moment_mismatch"] <= 1e-8
