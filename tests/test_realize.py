"""Reduced models of reduce/realize.py as ngspice subcircuits in real modal form, checked in ngspice.

The models are given here as matrices, or as the pencil of a small net projected on an orthonormal basis of its
first block moments.
"""
import dataclasses
import re

import numpy as np
import pytest

from wirereduce.circuit import Element, Net, Sink
from wirereduce.mna import stamp
from wirereduce.reduce.model import ReducedModel
from wirereduce.reduce.realize import (CHECK_REL, EIGVEC_COND_LIMIT, ROW_SUM_REL, SYMMETRY_REL, ZERO_POLE_REL,
                                       RealizationError, check_deck, check_realization, realize, relative_error)
from wirereduce.sim.ngspice import NgspiceError, session


@pytest.fixture(scope="module")
def sess():
    # one session a process: the one another test file made, with or without OSDI, serves linear decks too
    return session()


def _model(Gxx, Cxx, B, Gpx, Gpp, Cpp, ports, net="written", n_full=40, order=1):
    def mat(x, shape):
        return np.asarray(x, dtype=float).reshape(shape)
    k, p = np.shape(Gxx)[0] if np.size(Gxx) else 0, len(ports)
    return ReducedModel(net=net, method="prima", order=order, ports=list(ports), Gxx=mat(Gxx, (k, k)),
                        Cxx=mat(Cxx, (k, k)), B=mat(B, (k, p)), Gpx=mat(Gpx, (p, k)), Gpp=mat(Gpp, (p, p)),
                        Cpp=mat(Cpp, (p, p)), n_full=n_full)


def _net(name, elements, sinks=("s:A",)):
    return Net(name=name, driver="d:Z", driver_cell="ICGx2_ASAP7_75t_SL",
               sinks=[Sink(node=s, instance=s.split(":")[0], cell="DFFHQNx1_ASAP7_75t_R", pin=s.split(":")[1])
                      for s in sinks],
               elements=[Element(*e) for e in elements])


def _projected(net: Net, q: int, name: str) -> ReducedModel:
    """The pencil of `net` projected on an orthonormal basis (numpy.linalg.qr) of its first q block moments."""
    pen = stamp(net)
    G, C, B = pen.Gxx.toarray(), pen.Cxx.toarray(), pen.B.toarray()
    blocks = [np.linalg.solve(G, B)]
    for _ in range(q - 1):
        blocks.append(-np.linalg.solve(G, C @ blocks[-1]))
    V, _ = np.linalg.qr(np.hstack(blocks))
    return ReducedModel(net=name, method="prima", order=q, ports=pen.ports, Gxx=V.T @ G @ V, Cxx=V.T @ C @ V,
                        B=V.T @ B, Gpx=pen.Gpx.toarray() @ V, Gpp=pen.Gpp.toarray(), Cpp=pen.Cpp.toarray(),
                        n_full=pen.size)


def one_state_rc():
    """d:Z -2 kohm- n, n -3 fF- 0, n -5 kohm- 0."""
    return _model([[0.7]], [[3.0]], [[0.5]], [[-0.5]], [[0.5]], [[0.0]], ["d:Z"], net="one_state_rc")


def one_port_floating_rc():
    """d:Z -2 kohm- n, n -3 fF- 0, and 0.5 fF at the port: no DC path to ground, Y(0) = 0."""
    return _model([[0.5]], [[3.0]], [[0.5]], [[-0.5]], [[0.5]], [[0.5]], ["d:Z"], net="one_port_floating_rc")


def rc_ladder():
    """Two ports, ten 0.1 kohm / 1 fF sections, projected on its first two block moments: k = 4."""
    nodes = ["d:Z"] + ["lad:%d" % i for i in range(1, 10)] + ["s:A"]
    elements = [("R", "R%d" % i, nodes[i], nodes[i + 1], 0.1) for i in range(10)]
    elements += [("C", "C%d" % i, nodes[i], "0", 1.0) for i in range(1, 10)]
    return _projected(_net("rc_ladder", elements), 2, "rc_ladder")


def rlc_line():
    """Two ports through three low-loss sections (20 ohm, 1 nH, 5 fF and 0.5 fF): a pole pair near
    -0.0074 +- 0.40j rad/ps survives the projection on two block moments (k = 4 of n = 8)."""
    nodes = ["d:Z", "rlc:1", "rlc:2", "rlc:3", "rlc:4", "rlc:5", "s:A"]
    elements = []
    for i in range(3):
        a, b, c = nodes[2 * i], nodes[2 * i + 1], nodes[2 * i + 2]
        elements += [("R", "R%d" % i, a, b, 0.02), ("L", "L%d" % i, b, c, 1.0), ("C", "Cb%d" % i, b, "0", 0.5)]
        if c != "s:A":
            elements.append(("C", "C%d" % i, c, "0", 5.0))
    return _projected(_net("rlc_line", elements), 2, "rlc_line")


def port_branches():
    """A positive off-diagonal G_pp (a negative branch conductance) and C_pp coupling between the ports."""
    return _model([[0.6, 0.0], [0.0, 0.9]], [[2.0, 0.2], [0.2, 1.0]], [[0.3, 0.0], [0.1, 0.4]],
                  [[-0.3, -0.1], [0.0, -0.4]], [[0.5, 0.05], [0.05, 0.6]], [[1.5, -0.4], [-0.4, 0.7]],
                  ["d:Z", "s:A"], net="port_branches")


def nonsymmetric_gpp():
    return _model([[0.6]], [[2.0]], [[0.3, 0.2]], [[-0.3], [-0.2]], [[0.5, -0.1], [-0.3, 0.6]], np.zeros((2, 2)),
                  ["d:Z", "s:A"], net="nonsymmetric_gpp")


def no_states():
    return _model(np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((0, 2)), np.zeros((2, 0)),
                  [[0.5, -0.5], [-0.5, 0.5]], [[1.0, 0.0], [0.0, 2.0]], ["d:Z", "s:A"], net="no_states")


def near_defective(delta):
    """C~_xx = I, A = -G~_xx = -[[1, 2], [0, 1 + delta]]: eigenvectors e1 and (2, delta)/norm, nearly parallel,
    condition about 4 / delta; G~ + G~^T stays positive semidefinite."""
    return _model([[1.0, 2.0], [0.0, 1.0 + delta]], np.eye(2), [[1.0], [0.5]], [[-1.0, -0.5]], [[2.0]], [[0.0]],
                  ["d:Z"], net="near_defective")


MODELS = {"one_state_rc": one_state_rc, "one_port_floating_rc": one_port_floating_rc, "rc_ladder": rc_ladder,
        "rlc_line": rlc_line, "port_branches": port_branches, "nonsymmetric_gpp": nonsymmetric_gpp,
        "no_states": no_states}


def test_source_branch_current_sign_on_a_resistor(sess):
    """The sign check_realization reads: 1 V across 1 kohm gives i(V) = -1 mA (into the + terminal)."""
    sess.load_deck("* branch current sign\nVs a 0 dc 1\nRs a 0 1000\n.end\n", "branch_sign")
    sess.command("op", what="branch_sign")
    assert sess.vector("vs#branch", "branch_sign")[0] == pytest.approx(-1e-3, rel=1e-12)


# realised models in ngspice
@pytest.mark.parametrize("which", sorted(MODELS))
def test_model_realised_and_equal_in_ngspice(which, sess):
    model = MODELS[which]()
    real = realize(model, which)
    for s in (0.0, 0.01j, 0.3 + 0.7j, 5j):
        np.testing.assert_allclose(real.admittance(s), model.admittance(s), rtol=1e-12, atol=1e-15)
    assert abs(real.total_cap_ff() - model.total_cap_ff()) <= 1e-12 * abs(model.total_cap_ff())
    figs = check_realization(model, real, sess)
    assert figs["op_error"] <= CHECK_REL and figs["ac_worst"] <= CHECK_REL and figs["total_cap_error"] <= CHECK_REL
    assert len(figs["ac_freq_hz"]) == 3 and len(set(figs["ac_freq_hz"])) == 3


def test_frequencies_span_the_pole_range():
    real = realize(rc_ladder(), "rc_ladder")
    mags = np.abs(real.poles)
    w = real.check_omegas()
    assert w[0] == pytest.approx(mags.min() / 2) and w[-1] == pytest.approx(2 * mags.max())
    assert w[0] < w[1] < w[2]


def test_prima_model_of_the_rlc_mesh_case(sess, root):
    from wirereduce.reduce.prima import prima
    from wirereduce.spef import read_spef
    net = read_spef(root / "tests/cases/mesh2/net.spef")
    model = prima(stamp(net), 4, name=net.name)
    real = realize(model, "mesh2_prima_q4")
    assert real.form == "modal" and real.figures["complex_pairs"] >= 1
    assert real.figures["elements"] < real.figures["elements_dense"]
    figs = check_realization(model, real, sess)
    assert figs["ac_worst"] <= CHECK_REL and figs["op_error"] <= CHECK_REL


# form, elements and text
def test_rlc_model_has_complex_pairs_as_2x2_blocks():
    real = realize(rlc_line(), "rlc_line")
    assert real.form == "modal" and real.figures["complex_pairs"] >= 1
    assert np.any(np.abs(real.poles.imag) > 0)
    assert re.search(r"^\* x\d+ x\d+: poles .* \+- .*j rad/ps", real.text, re.M)


@pytest.mark.parametrize("which", ["rc_ladder", "rlc_line"])
def test_modal_elements_below_dense_count(which):
    model = MODELS[which]()
    real = realize(model, which)
    k, p = model.k, model.p
    assert k >= 3
    f = real.figures
    assert f["elements"] < f["elements_dense"] == k + k * k + 2 * k * p + f["elements_port"]
    # k capacitors, k diagonal branches, 2 per complex pair, k p input and k p output VCCS at most
    assert f["elements_state"] <= 2 * k + 2 * f["complex_pairs"] + 2 * k * p
    assert f["elements"] == sum(1 for ln in real.text.splitlines() if ln[:1] in "RCG")


def test_rc_model_is_diagonal_with_a_resistor_per_state():
    real = realize(rc_ladder(), "rc_ladder")
    assert np.count_nonzero(real.A - np.diag(np.diag(real.A))) == 0
    assert len(re.findall(r"^Rx\d+ x\d+ 0 ", real.text, re.M)) == real.k


def _ports_reversed(model):
    r = slice(None, None, -1)
    return dataclasses.replace(model, ports=model.ports[r], B=model.B[:, r], Gpx=model.Gpx[r], Gpp=model.Gpp[r, r],
                               Cpp=model.Cpp[r, r])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("which", ["one_state_rc", "rc_ladder", "rlc_line", "port_branches"])
def test_each_state_block_moves_one_volt_at_dc(which, reverse):
    """d is the largest DC response over the ports; the ports in both orders."""
    model = MODELS[which]()
    real = realize(_ports_reversed(model) if reverse else model, which)
    dc = np.abs(real.dc_states())
    i = 0
    while i < real.k:
        rows = [i, i + 1] if i + 1 < real.k and real.A[i, i + 1] != 0 else [i]
        assert dc[rows].max() == pytest.approx(1.0, rel=1e-12)
        i += len(rows)


def test_subcircuit_text_names_generator_model_and_ports():
    model = rc_ladder()
    real = realize(model, "rc_ladder_q2")
    lines = real.text.splitlines()
    assert "wirereduce/reduce/realize.py" in lines[0] and "rc_ladder" in lines[0]
    assert "method prima, order q 2, k 4 states, p 2 ports, n %d" % model.n_full in real.text
    assert "* state scaling:" in real.text
    assert ".subckt rc_ladder_q2 d__Z s__A" in lines
    assert lines[-1] == ".ends rc_ladder_q2"
    states = sorted({int(m) for m in re.findall(r"\bx(\d+)\b", "\n".join(l for l in lines if l[:1] != "*"))})
    assert states == [1, 2, 3, 4]


def test_conductance_written_in_siemens():
    """One state, 1 fF: the entry 0.7/3 1/ps is 0.2333 mS; the output entry in mS is written x 1e-3 S."""
    real = realize(one_state_rc(), "one_state_rc")
    a = -real.A[0, 0]
    r = re.search(r"^Rx1 x1 0 (\S+)$", real.text, re.M)
    assert float(r.group(1)) == pytest.approx(1e3 / a, rel=1e-15)         # ohm = 1 / (a mS)
    g = re.search(r"^Gp1_x1 d__Z 0 x1 0 (\S+)$", real.text, re.M)
    assert float(g.group(1)) == pytest.approx(real.C[0, 0] * 1e-3, rel=1e-15)
    b = re.search(r"^Gx1_p1 0 x1 d__Z 0 (\S+)$", real.text, re.M)
    assert float(b.group(1)) == pytest.approx(real.B[0, 0] * 1e-3, rel=1e-15)


def test_port_blocks_written_as_branches():
    real = realize(port_branches(), "port_branches")
    assert re.search(r"^Gp1_p2 d__Z s__A d__Z s__A -0.00005$", real.text, re.M)        # -0.05 mS across
    assert re.search(r"^Cp1_p2 d__Z s__A 4e-16$", real.text, re.M)
    np.testing.assert_allclose(real.Gpp, port_branches().Gpp, rtol=1e-15)
    np.testing.assert_allclose(real.Cpp, port_branches().Cpp, rtol=1e-15)
    ns = realize(nonsymmetric_gpp(), "nonsymmetric_gpp")
    assert len(re.findall(r"^Gp\d_p\d \S+ 0 \S+ 0 ", ns.text, re.M)) == 4


# dense form
def test_nearly_parallel_eigenvectors_keep_the_dense_form(sess):
    model = near_defective(4.0 / (2 * EIGVEC_COND_LIMIT))
    real = realize(model, "near_defective")
    assert EIGVEC_COND_LIMIT < real.figures["eigenvector_condition"] < 4 * EIGVEC_COND_LIMIT
    assert real.form == "dense"
    assert real.figures["note"].startswith("dense: eigenvector condition ")
    assert "dense: eigenvector condition" in real.text
    # x1's DC response is about delta, so scaling by DC alone would put its input VCCS above 1e4 S. Scaling by
    # the largest response over DC and the check frequencies keeps every state at 1 V or less there
    assert np.max(np.abs(real.A)) < 10 and np.max(np.abs(real.B)) < 10
    peak = np.abs(real.dc_states())
    for w in real.check_omegas():
        peak = np.maximum(peak, np.abs(np.linalg.solve(1j * w * np.eye(2) - real.A, real.B)))
    np.testing.assert_allclose(peak.max(axis=1), 1.0, rtol=1e-12)
    check_realization(model, real, sess)


def test_eigenvectors_just_inside_the_limit_give_modal_form():
    real = realize(near_defective(4.0 / (0.5 * EIGVEC_COND_LIMIT)), "near_defective")
    assert 0.25 * EIGVEC_COND_LIMIT < real.figures["eigenvector_condition"] <= EIGVEC_COND_LIMIT
    assert real.form == "modal" and "note" not in real.figures


# refused models
def test_indefinite_cxx_fails_cholesky_and_names_the_model():
    model = _model([[1.0, 0.0], [0.0, 1.0]], [[1.0, 0.0], [0.0, -1e-3]], [[1.0], [1.0]], [[-1.0, -1.0]],
                   [[2.0]], [[0.0]], ["d:Z"], net="indefinite")
    with pytest.raises(RealizationError, match=r"indefinite prima q=1 .*C~_xx is not positive definite"):
        realize(model, "indefinite")


def test_nonsymmetric_cxx_is_refused():
    model = _model([[1.0, 0.0], [0.0, 1.0]], [[1.0, 0.1], [0.0, 1.0]], [[1.0], [1.0]], [[-1.0, -1.0]],
                   [[2.0]], [[0.0]], ["d:Z"], net="asym")
    with pytest.raises(RealizationError, match=r"asym .*C~_xx is not symmetric"):
        realize(model, "asym")


@pytest.mark.parametrize("asym,fails", [(2 * SYMMETRY_REL, True), (0.5 * SYMMETRY_REL, False)])
def test_cxx_symmetry_just_past_and_inside_the_limit(asym, fails):
    model = _model(np.eye(2), [[1.0, 0.1 + asym], [0.1, 1.0]], [[1.0], [1.0]], [[-1.0, -1.0]], [[2.0]], [[0.0]],
                   ["d:Z"], net="asym")
    if fails:
        with pytest.raises(RealizationError, match="not symmetric"):
            realize(model, "asym")
    else:
        assert realize(model, "asym").form == "modal"


@pytest.mark.parametrize("least,fails", [(-1e-12, True), (1e-6, False)])
def test_cholesky_just_past_and_inside_positive_definite(least, fails):
    model = _model(np.eye(2), [[1.0, 0.0], [0.0, least]], [[1.0], [1.0]], [[-1.0, -1.0]], [[2.0]], [[0.0]],
                   ["d:Z"], net="tiny_cap")
    if fails:
        with pytest.raises(RealizationError, match="tiny_cap .*not positive definite"):
            realize(model, "tiny_cap")
    else:
        assert realize(model, "tiny_cap").k == 2


@pytest.mark.parametrize("ratio,fails", [(0.5 * ZERO_POLE_REL, True), (2 * ZERO_POLE_REL, False)])
def test_pole_near_zero_just_past_and_inside_the_limit(ratio, fails):
    model = _model([[1.0, 0.0], [0.0, ratio]], np.eye(2), [[1.0], [ratio]], [[-1.0, -ratio]], [[2.0]], [[0.0]],
                   ["d:Z"], net="slow_pole")
    if fails:
        with pytest.raises(RealizationError, match="slow_pole .*pole at s = 0"):
            realize(model, "slow_pole")
    else:
        assert realize(model, "slow_pole").k == 2


@pytest.mark.parametrize("rest,branch", [(2 * ROW_SUM_REL, True), (0.5 * ROW_SUM_REL, False)])
def test_port_row_sum_just_past_and_inside_the_rounding_limit(rest, branch):
    """C_pp = [[1, -(1 - rest)], ...]: a row sum of `rest` writes a capacitor to ground only past the limit."""
    c = 1.0 - rest
    model = _model([[0.6]], [[2.0]], [[0.3, 0.2]], [[-0.3], [-0.2]], [[0.5, 0.0], [0.0, 0.6]], [[1.0, -c], [-c, 1.0]],
                   ["d:Z", "s:A"], net="row_sum")
    real = realize(model, "row_sum")
    assert bool(re.search(r"^Cp1 d__Z 0 ", real.text, re.M)) is branch
    assert re.search(r"^Cp1_p2 d__Z s__A ", real.text, re.M)


def test_pole_at_zero_is_refused():
    model = _model([[1.0, -1.0], [-1.0, 1.0]], np.eye(2), [[1.0], [0.0]], [[-1.0, 0.0]], [[1.0]], [[0.0]],
                   ["d:Z"], net="floating")
    with pytest.raises(RealizationError, match=r"floating .*pole at s = 0"):
        realize(model, "floating")


def _garble(kind):
    m = one_state_rc()
    if kind == "nan":
        m.Gxx = np.array([[np.nan]])
    elif kind == "shape":
        m.B = np.ones((1, 2))
    elif kind == "no_ports":
        m.ports, m.Gpx, m.Gpp, m.Cpp, m.B = [], np.zeros((0, 1)), np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((1, 0))
    elif kind == "bad_port":
        m.ports = ["d__Z"]
    elif kind == "ground_port":
        m.ports = ["0"]
    elif kind == "state_like_port":
        m.ports = ["x1"]
    return m


@pytest.mark.parametrize("kind", ["nan", "shape", "no_ports", "bad_port", "ground_port", "state_like_port"])
def test_garbled_model_fails(kind):
    with pytest.raises(RealizationError, match="one_state_rc"):
        realize(_garble(kind), "one_state_rc")


@pytest.mark.parametrize("name", ["", "1abc", "a-b", "a b", None])
def test_bad_subcircuit_name_fails(name):
    with pytest.raises(RealizationError, match="subcircuit name"):
        realize(one_state_rc(), name)


# failing ngspice checks
def _negate(text, pattern):
    """The text with the value of the matching line of largest magnitude negated."""
    hits = [m for m in re.finditer(r"^(?:%s) \S+ \S+ \S+ \S+ (?P<value>\S+)$" % pattern, text, re.M)]
    assert hits, pattern
    m = max(hits, key=lambda m: abs(float(m.group("value"))))
    value = m.group("value")
    flipped = value[1:] if value.startswith("-") else "-" + value
    return text[:m.start("value")] + flipped + text[m.end("value"):]


@pytest.mark.parametrize("which,pattern", [
    ("rlc_line", r"Gx(?P<r>\d+)_x(?!(?P=r)\b)\d+"),     # state block, off the diagonal (a 2x2 pair)
    ("rlc_line", r"Gx\d+_p\d+"),                   # input map
    ("rc_ladder", r"Gp\d+_x\d+"),                  # output map
    ("one_port_floating_rc", r"Gp\d+_x\d+"),       # Y(0) = 0: the divisor floor does not hide it
])
def test_planted_wrong_vccs_sign_fails_the_ngspice_check(which, pattern, sess):
    model = MODELS[which]()
    real = realize(model, which)
    bad = dataclasses.replace(real, text=_negate(real.text, pattern))
    changed = [(a, b) for a, b in zip(real.text.splitlines(), bad.text.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][0].split()[:5] == changed[0][1].split()[:5]
    with pytest.raises(RealizationError, match=r"%s prima .*ngspice (op|ac).*(port|Y\[)" % which):
        check_realization(model, bad, sess)


def test_total_capacitance_just_past_the_limit_fails(sess):
    model = rc_ladder()
    real = realize(model, "rc_ladder")
    total = model.total_cap_ff()
    for rel, fails in ((0.5 * CHECK_REL, False), (2 * CHECK_REL, True)):
        cpp = real.Cpp.copy()
        cpp[0, 0] += rel * total
        shifted = dataclasses.replace(real, Cpp=cpp)
        if fails:
            with pytest.raises(RealizationError, match=r"rc_ladder .*total capacitance"):
                check_realization(model, shifted, sess)
        else:
            assert check_realization(model, shifted, sess)["total_cap_error"] == pytest.approx(rel, rel=1e-6)


def test_unparsed_subcircuit_line_fails(sess):
    model = one_state_rc()
    real = realize(model, "one_state_rc")
    bad = dataclasses.replace(real, text=real.text.replace(".ends", "Qbad x1 d__Z 0 nomodel\n.ends"))
    with pytest.raises(NgspiceError):
        check_realization(model, bad, sess)


def test_port_count_mismatch_fails(sess):
    real = realize(one_state_rc(), "one_state_rc")
    with pytest.raises(RealizationError, match="subcircuit ports"):
        check_realization(rc_ladder(), real, sess)


def test_check_deck_drives_each_copy_at_one_port():
    deck = check_deck(realize(rc_ladder(), "rc_ladder"))
    assert ".param u1=0.1 u2=0.9" in deck
    assert "V0_1 c0p1 0 dc {u1} ac 1" in deck and "V0_2 c0p2 0 dc {u2} ac 0" in deck
    assert "V1_1 c1p1 0 dc {u1} ac 0" in deck and "V1_2 c1p2 0 dc {u2} ac 1" in deck
    assert deck.count("\nX") == 2


# relative_error
@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_relative_error_names_the_worst_entry_in_either_order(order):
    ref = np.array([1.0, -2.0, 4.0])
    got = ref + np.array([3e-6, 0.0, 1e-6]) if order == "worst_first" else ref + np.array([1e-6, 0.0, 3e-6])
    err, idx = relative_error(got, ref)
    assert err == pytest.approx(3e-6 / 4.0)
    assert idx == ((0,) if order == "worst_first" else (2,))


def test_relative_error_just_past_and_inside_the_limit():
    ref = np.array([[2.0, -1.0], [0.5, 1.0]])
    for factor, passes in ((1.01, False), (0.99, True)):
        got = ref.copy()
        got[1, 0] += factor * CHECK_REL * 2.0
        err, idx = relative_error(got, ref)
        assert idx == (1, 0) and (err <= CHECK_REL) is passes


def test_relative_error_floor_applies_only_where_currents_cancel():
    err, _ = relative_error(np.array([1e-15]), np.array([0.0]), branch=np.array([1.0]))
    assert err == pytest.approx(1e-9)
    err, _ = relative_error(np.array([1.0 + 1e-7]), np.array([1.0]), branch=np.array([10.0]))
    assert err == pytest.approx(1e-7)


@pytest.mark.parametrize("got,ref", [
    ([np.nan, 1.0], [1.0, 1.0]), ([1.0, np.nan], [1.0, 1.0]), ([1.0, 1.0], [1.0, np.inf]),
    ([], []), ([1.0], [1.0, 2.0]), ([0.0, 0.0], [0.0, 0.0]),
])
def test_relative_error_undecided_inputs_fail(got, ref):
    with pytest.raises(RealizationError):
        relative_error(np.array(got), np.array(ref))
