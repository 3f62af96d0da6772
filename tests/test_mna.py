"""MNA stamps of mna.py (eq. (1) of HiPRIME in port-node form), by hand and against ngspice."""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
import scipy.sparse as sp

from wirereduce.circuit import CircuitError, Element, Net, Sink
from wirereduce.mna import stamp
from wirereduce.units import ampere_to_ma, hz_to_rad_per_ps, spice_si

REL = 1e-9


def _net(name, driver, elements, sinks=()):
    return Net(name=name, driver=driver, driver_cell="ICGx2_ASAP7_75t_SL",
               sinks=[Sink(node=s, instance=s.split(":")[0], cell="DFFHQNx1_ASAP7_75t_R", pin="CLK") for s in sinks],
               elements=[Element(*e) for e in elements])


# hand-stamped RLKC circuit
RLKC = [("R", "R1", "P", "n1", 1.5), ("L", "L1", "n1", "n2", 0.8), ("L", "L2", "n2", "n3", 1.2),
        ("K", "K1", "L1", "L2", 0.3), ("C", "C1", "n1", "0", 2.5), ("C", "C2", "n2", "0", 1.5),
        ("C", "C3", "n3", "0", 3.0), ("R", "R2", "n3", "0", 4.0)]

RLKC_DECK = """* mna_rlkc: R1 P-n1, L1 n1-n2, L2 n2-n3 coupled by K1, grounded C1-C3, R2 n3-0; VP drives the port P
.param vdc={vdc} vac={vac}
VP P 0 dc {{vdc}} ac {{vac}}
{elements}
.control
set numdgt=17
op
print {probes}
ac lin 1 {f_hz} {f_hz}
print {probes}
.endc
.end
"""

PRINTED = re.compile(r"^(\S+)\s*=\s*([-+\d.eE]+)(?:,([-+\d.eE]+))?\s*$")


def _element_card(e: Element) -> str:
    value = "%r" % e.value if e.kind == "K" else spice_si(e.value, e.kind)
    return "%s %s %s %s" % (e.name, e.a, e.b, value)


def _run_batch(deck: str, tmp_path) -> tuple[dict, dict]:
    """ngspice -b on the deck; the printed vectors of op, then of ac (complex)."""
    path = tmp_path / "mna_rlkc.sp"
    path.write_text(deck)
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=60)
    assert run.returncode == 0, run.stderr
    op, ac, seen = {}, {}, set()
    for line in run.stdout.splitlines():
        m = PRINTED.match(line.strip())
        if not m:
            continue
        key = m.group(1).lower()
        if key in seen:
            ac[key] = float(m.group(2)) + 1j * float(m.group(3))
        else:
            seen.add(key)
            op[key] = float(m.group(2))
    return op, ac


def test_rlkc_stamp_equals_the_hand_stamp():
    p = stamp(_net("rlkc", "P", RLKC))
    g1, g2 = 1 / 1.5, 1 / 4.0
    m = 0.3 * math.sqrt(0.8 * 1.2)
    Gxx = [[g1, 0, 0, 1, 0],
           [0, 0, 0, -1, 1],
           [0, 0, g2, 0, -1],
           [-1, 1, 0, 0, 0],
           [0, -1, 1, 0, 0]]
    Cxx = [[2.5, 0, 0, 0, 0],
           [0, 1.5, 0, 0, 0],
           [0, 0, 3.0, 0, 0],
           [0, 0, 0, 0.8, m],
           [0, 0, 0, m, 1.2]]
    assert p.states == ["n1", "n2", "n3", "i(L1)", "i(L2)"]
    assert p.ports == ["P"] and p.eliminated == []
    for name in ("Gxx", "Cxx", "B", "Gpx", "Gpp", "Cpp"):
        assert sp.isspmatrix_csr(getattr(p, name)), name
    assert np.array_equal(p.Gxx.toarray(), np.array(Gxx))
    assert np.array_equal(p.Cxx.toarray(), np.array(Cxx))
    assert np.array_equal(p.B.toarray(), np.array([[g1], [0], [0], [0], [0]]))
    assert np.array_equal(p.Gpx.toarray(), np.array([[-g1, 0, 0, 0, 0]]))
    assert np.array_equal(p.Gpp.toarray(), np.array([[g1]]))
    assert np.array_equal(p.Cpp.toarray(), np.array([[0.0]]))


def _rel(a, b):
    return abs(a - b) / abs(b)


def rlkc_against_ngspice(tmp_path, vdc=0.7, vac=1.0, f_hz=20e9):
    """Largest relative difference of DC and AC node voltages, inductor and port currents to ngspice."""
    net = _net("rlkc", "P", RLKC)
    p = stamp(net)
    probes = ["v(n1)", "v(n2)", "v(n3)", "i(l1)", "i(l2)", "i(vp)"]
    deck = RLKC_DECK.format(vdc=vdc, vac=vac, f_hz=repr(f_hz), probes=" ".join(probes),
                            elements="\n".join(_element_card(e) for e in net.elements))
    op, ac = _run_batch(deck, tmp_path)
    assert sorted(op) == sorted(ac) == sorted(probes)
    worst = {}
    for analysis, s, u, measured in (("dc", 0.0, vdc, op), ("ac", 1j * hz_to_rad_per_ps(f_hz), vac, ac)):
        v = p.voltages([u], s)
        x = dict(zip(p.states, p.response(np.array([u]), s)))
        # i(VP) flows into the source's + node from the circuit, so the port current is its negative
        i_port = (p.admittance(s) @ np.array([u]))[0]
        pairs = [(v[n], measured["v(%s)" % n]) for n in ("n1", "n2", "n3")]
        pairs += [(x["i(L1)"], ampere_to_ma(measured["i(l1)"])), (x["i(L2)"], ampere_to_ma(measured["i(l2)"]))]
        pairs += [(i_port, -ampere_to_ma(measured["i(vp)"]))]
        worst[analysis] = max(_rel(ours, theirs) for ours, theirs in pairs)
    dc = p.dc_voltages([vdc])
    assert all(isinstance(dc[n], float) and _rel(dc[n], op["v(%s)" % n]) <= REL for n in ("n1", "n2", "n3"))
    return worst


def test_rlkc_dc_and_ac_equal_ngspice(tmp_path):
    worst = rlkc_against_ngspice(tmp_path)
    assert worst["dc"] <= REL and worst["ac"] <= REL, worst


# Schur elimination of capacitance-less nodes
VIAS = [("R", "R1", "P", "a", 0.5), ("C", "C1", "a", "0", 2.0), ("R", "R2", "a", "m1", 0.3),
        ("R", "R3", "m1", "m2", 0.2), ("L", "L1", "m2", "b", 0.4), ("C", "C2", "b", "0", 1.5),
        ("R", "R4", "b", "s1:CLK", 0.6), ("R", "R6", "b", "w", 0.25), ("L", "L2", "w", "c", 0.3),
        ("K", "K1", "L1", "L2", 0.4), ("C", "C5", "c", "0", 1.1), ("R", "R7", "c", "s2:CLK", 0.35),
        ("C", "C3", "s1:CLK", "0", 0.8), ("C", "C4", "s2:CLK", "0", 0.9)]


def _vias_full():
    """The unreduced matrices of VIAS by hand: x = [a, m1, m2, b, w, c, i(L1), i(L2)], u = [P, s1, s2]."""
    g1, g2, g3, g4, g6, g7 = 1 / 0.5, 1 / 0.3, 1 / 0.2, 1 / 0.6, 1 / 0.25, 1 / 0.35
    m = 0.4 * math.sqrt(0.4 * 0.3)
    Gxx = np.array([[g1 + g2, -g2, 0, 0, 0, 0, 0, 0],
                    [-g2, g2 + g3, -g3, 0, 0, 0, 0, 0],
                    [0, -g3, g3, 0, 0, 0, 1, 0],
                    [0, 0, 0, g4 + g6, -g6, 0, -1, 0],
                    [0, 0, 0, -g6, g6, 0, 0, 1],
                    [0, 0, 0, 0, 0, g7, 0, -1],
                    [0, 0, -1, 1, 0, 0, 0, 0],
                    [0, 0, 0, 0, -1, 1, 0, 0]])
    Gxp = np.zeros((8, 3))
    Gxp[0, 0], Gxp[3, 1], Gxp[5, 2] = -g1, -g4, -g7
    Gpx = np.zeros((3, 8))
    Gpx[0, 0], Gpx[1, 3], Gpx[2, 5] = -g1, -g4, -g7
    Gpp = np.diag([g1, g4, g7])
    Cxx = np.diag([2.0, 0, 0, 1.5, 0, 1.1, 0.4, 0.3])
    Cxx[6, 7] = Cxx[7, 6] = m
    Cpp = np.diag([0, 0.8, 0.9])
    return Gxx, Gxp, Gpx, Gpp, Cxx, Cpp


def test_schur_elimination_keeps_y_and_every_node_voltage():
    p = stamp(_net("vias", "P", VIAS, sinks=["s1:CLK", "s2:CLK"]))
    assert p.eliminated == ["m1", "m2", "w"]
    assert p.states == ["a", "b", "c", "i(L1)", "i(L2)"]
    Gxx, Gxp, Gpx, Gpp, Cxx, Cpp = _vias_full()
    full_nodes = ["a", "m1", "m2", "b", "w", "c"]
    u = np.array([0.7, 0.2, -0.1])
    for w in (1e-3, 0.05, 2.0):
        s = 1j * w
        y_full = Gpp + s * Cpp - Gpx @ np.linalg.solve(Gxx + s * Cxx, Gxp)
        y = p.admittance(s)
        assert np.abs(y - y_full).max() <= 1e-12 * np.abs(y_full).max(), w
        x_full = -np.linalg.solve(Gxx + s * Cxx, Gxp @ u)
        v = p.voltages(u, s)
        for n, value in zip(full_nodes, x_full):
            assert abs(v[n] - value) <= 1e-12 * np.abs(x_full[:6]).max(), (w, n)
    x_dc = -np.linalg.solve(Gxx, Gxp @ u)
    dc = p.dc_voltages(u)
    for n, value in zip(full_nodes, x_dc):
        assert abs(dc[n] - value) <= 1e-12, n


def test_elimination_folds_a_via_into_the_inductor_row():
    # P -R1- m -L1- n with no capacitance at m: the L1 row gains R1 on its diagonal, a series R-L
    p = stamp(_net("series", "P", [("R", "R1", "P", "m", 0.5), ("L", "L1", "m", "n", 0.2),
                                   ("C", "C1", "n", "0", 1.0), ("R", "R2", "n", "0", 2.0)]))
    assert p.eliminated == ["m"] and p.states == ["n", "i(L1)"]
    assert np.allclose(p.Gxx.toarray(), [[0.5, -1], [1, 0.5]], rtol=0, atol=1e-15)
    assert np.allclose(p.B.toarray(), [[0], [1]], rtol=0, atol=1e-15)


# admittance moments
def _rc_tree(n_nodes=40, seed=7):
    rng = np.random.default_rng(seed)
    nodes = ["clk:%d" % i for i in range(n_nodes)]
    children = {i: 0 for i in range(n_nodes)}
    elements = [("R", "Rd", "icg:GCLK", nodes[0], 0.05)]
    for i in range(1, n_nodes):
        parent = int(rng.integers(0, i))
        children[parent] += 1
        elements.append(("R", "R%d" % i, nodes[parent], nodes[i], float(rng.uniform(0.01, 0.3))))
    for i in range(n_nodes):
        if i % 7 != 3:
            elements.append(("C", "C%d" % i, nodes[i], "0", float(rng.uniform(0.05, 2.0))))
    sinks = []
    for i in range(n_nodes):
        if children[i] == 0:
            pin = "ff%d:CLK" % i
            sinks.append(pin)
            elements.append(("R", "Rs%d" % i, nodes[i], pin, 0.02))
            elements.append(("C", "Cs%d" % i, pin, "0", 0.6))
    return _net("rc_tree", "icg:GCLK", elements, sinks=sinks)


def test_first_admittance_moment_is_the_total_capacitance():
    net = _rc_tree()
    p = stamp(net)
    assert p.eliminated
    m = p.moments(2)
    ones = np.ones(len(p.ports))
    y0 = p.Gpp.toarray() + p.Gpx @ m[0]
    y1 = p.Cpp.toarray() + p.Gpx @ m[1]
    assert np.abs(y0 @ ones).max() <= 1e-12 * np.abs(y0).max()
    total = net.total_cap_ff()
    assert abs(ones @ y1 @ ones - total) <= 1e-12 * total


def test_moments_follow_the_recursion_and_match_y():
    p = stamp(_net("vias", "P", VIAS, sinks=["s1:CLK", "s2:CLK"]))
    m = p.moments(4)
    G, C, B = p.Gxx.toarray(), p.Cxx.toarray(), p.B.toarray()
    assert np.allclose(G @ m[0], B, rtol=0, atol=1e-12)
    for j in range(1, 4):
        assert np.allclose(G @ m[j], -C @ m[j - 1], rtol=0, atol=1e-12)
    s = 1e-4j
    series = sum(m[j] * s ** j for j in range(4))
    assert np.allclose(series, p.response(np.eye(3), s), rtol=1e-12, atol=0)


# errors naming the element or node
def test_coupling_of_one_or_more_is_refused_by_element_and_by_stamp():
    with pytest.raises(CircuitError, match="K1"):
        Element("K", "K1", "L1", "L2", 1.0)
    net = _net("rlkc", "P", RLKC)
    coupling = next(e for e in net.elements if e.name == "K1")
    object.__setattr__(coupling, "value", -1.2)
    # an Element altered past its own check is still refused: H is then not positive definite
    with pytest.raises(CircuitError, match=r"coupled by K1\) is not positive definite"):
        stamp(net)


def test_inductance_block_not_positive_definite_names_the_elements():
    elements = [("R", "R1", "P", "a", 0.5), ("L", "L1", "a", "b", 1.0), ("L", "L2", "b", "c", 1.0),
                ("L", "L3", "c", "d", 1.0), ("K", "K12", "L1", "L2", -0.6), ("K", "K13", "L1", "L3", -0.6),
                ("K", "K23", "L2", "L3", -0.6), ("R", "R2", "d", "0", 1.0), ("L", "L4", "P", "e", 1.0),
                ("L", "L5", "e", "f", 1.0), ("K", "K45", "L4", "L5", 0.2)]
    elements += [("C", "C%s" % n, n, "0", 1.0) for n in "abcdef"]
    with pytest.raises(CircuitError, match=r"inductance block of L1, L2, L3 \(coupled by K12, K13, K23\) is not "
                                           r"positive definite"):
        stamp(_net("pd", "P", elements))
    positive = [e if e[0] != "K" or e[1] == "K45" else e[:4] + (-0.4,) for e in elements]
    stamp(_net("pd", "P", positive))


def test_node_with_no_dc_path_is_named():
    elements = RLKC + [("R", "R9", "x", "y", 1.0), ("C", "C9", "x", "0", 1.0), ("C", "C10", "y", "0", 1.0)]
    with pytest.raises(CircuitError, match="node x, y has no DC path"):
        stamp(_net("island", "P", elements))
    # a capacitor is no DC path
    with pytest.raises(CircuitError, match="node z has no DC path"):
        stamp(_net("cap_only", "P", RLKC + [("C", "C9", "n3", "z", 1.0), ("C", "C10", "z", "0", 1.0)]))


def test_capacitor_across_a_port_and_an_internal_node_is_named():
    elements = RLKC + [("C", "Cx", "n2", "P", 0.4)]
    with pytest.raises(CircuitError, match="capacitor Cx joins port P and internal node n2"):
        stamp(_net("cross", "P", elements))


def test_coupling_of_an_unknown_inductor_is_named():
    elements = RLKC + [("K", "K2", "L1", "L9", 0.1)]
    with pytest.raises(CircuitError, match="K2 couples L9"):
        stamp(_net("unknown", "P", elements))


def test_coupling_an_inductor_with_itself_or_a_pair_twice_is_named():
    with pytest.raises(CircuitError, match="K2: couples inductor L1 with itself"):
        stamp(_net("self", "P", RLKC + [("K", "K2", "L1", "L1", 0.1)]))
    with pytest.raises(CircuitError, match="K2 couples L2 and L1, already coupled"):
        stamp(_net("twice", "P", RLKC + [("K", "K2", "L2", "L1", 0.1)]))


def test_loop_of_inductors_is_named():
    elements = RLKC + [("L", "L3", "n1", "n3", 0.5)]
    with pytest.raises(CircuitError, match="inductors L3, L1, L2 form a loop"):
        stamp(_net("loop", "P", elements))
    with pytest.raises(CircuitError, match="inductors L5 form a loop"):
        stamp(_net("port_to_ground", "P", RLKC + [("L", "L5", "P", "0", 0.5)]))


def test_capacitance_less_node_between_inductors_is_named():
    elements = [("R", "R1", "P", "a", 0.5), ("C", "C1", "a", "0", 1.0), ("L", "L1", "a", "m", 0.2),
                ("L", "L2", "m", "b", 0.2), ("C", "C2", "b", "0", 1.0), ("R", "R2", "b", "0", 1.0)]
    with pytest.raises(CircuitError, match="node m has no capacitance and no resistor path"):
        stamp(_net("l_only", "P", elements))


def test_node_reaching_ground_through_no_capacitor_is_named():
    elements = RLKC + [("R", "R9", "n3", "f", 1.0), ("C", "C9", "n3", "f", 0.5)]
    stamp(_net("coupled", "P", elements))
    elements = RLKC + [("R", "R9", "n3", "f", 1.0), ("R", "R10", "f", "g", 1.0), ("C", "C9", "f", "g", 0.5)]
    with pytest.raises(CircuitError, match="node f, g reaches ground through no capacitor"):
        stamp(_net("floating_pair", "P", elements))


# passivity
def test_stamp_is_passive():
    elements = VIAS + [("R", "Rg", "c", "0", 5.0), ("C", "Cps", "s1:CLK", "s2:CLK", 0.2)]
    p = stamp(_net("rlc", "P", elements, sinks=["s1:CLK", "s2:CLK"]))
    G, C = p.Gxx.toarray(), p.Cxx.toarray()
    assert np.linalg.eigvalsh(G + G.T).min() >= -1e-12 * np.abs(G).max()
    assert np.array_equal(C, C.T) and np.linalg.eigvalsh(C).min() > 0
    for w in (1e-4, 1e-2, 0.3, 3.0, 50.0):
        y = p.admittance(1j * w)
        assert np.linalg.eigvalsh(y + y.conj().T).min() >= -1e-12 * np.abs(y).max(), w


def test_node_moments_of_a_state_and_an_eliminated_node_by_hand():
    # P -R1- n1 -R2- n2, C1 at n1 only: n2 carries no current, so v_n2 = v_n1 = 1 / (1 + s R1 C1)
    # = 1 - s R1 C1 + (s R1 C1)^2 - ...: moments 1, -R1 C1, (R1 C1)^2 at both nodes
    net = _net("nm", "P", [("R", "R1", "P", "n1", 2.0), ("C", "C1", "n1", "0", 3.0), ("R", "R2", "n1", "n2", 5.0)])
    pen = stamp(net)
    assert pen.states == ["n1"] and pen.eliminated == ["n2"]
    got = pen.node_moments(pen.moments(3), ["n2", "n1"])
    for node in ("n1", "n2"):
        assert got[node] == pytest.approx([1.0, -6.0, 36.0], rel=1e-12)
    with pytest.raises(KeyError, match="P"):
        pen.node_moments(pen.moments(3), ["P"])               # a port is neither a state nor eliminated


@pytest.mark.parametrize("anchor_kohm,refused", [(1e16, True), (1e6, False)])
def test_capacitance_less_nodes_whose_g_block_is_singular_are_refused(anchor_kohm, refused):
    # m1 and m2 carry no capacitance and reach the ports through anchor_kohm each, so their block of G is
    # [[1 + g, -1], [-1, 1 + g]] in mS with g = 1 / anchor_kohm: eigenvalues g and 2 + g, condition about 2 / g
    el = [Element("R", "Ra", "drv:GCLK", "m1", anchor_kohm), Element("R", "Rm", "m1", "m2", 1.0),
          Element("R", "Rs", "m2", "s1:CLK", anchor_kohm), Element("C", "Cs", "s1:CLK", "0", 1.0),
          Element("R", "Rd", "drv:GCLK", "s1:CLK", 1e18)]
    net = Net("hang", "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=[Sink("s1:CLK", "s1", "DFFHQNx1_ASAP7_75t_R", "CLK")],
              elements=el)
    if refused:
        with pytest.raises(CircuitError, match="hang: G on the capacitance-less nodes with m1 is singular"):
            stamp(net)
    else:
        assert stamp(net).eliminated == ["m1", "m2"]
