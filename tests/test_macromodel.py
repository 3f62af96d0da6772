"""Elmore and AWE subcircuits of reduce/macromodel.py, checked in ngspice (kohm, fF, ps, s in rad/ps)."""
import math
import re

import numpy as np
import pytest

from tests.test_awe import one_rc, small_tree, three_section_ladder, zero_caps
from wirereduce.circuit import GROUND, Element, Net
from wirereduce.reduce.awe import awe
from wirereduce.reduce.macromodel import (CHECK_REL, CHECK_U, MacromodelError, awe_subckt, check_deck,
                                          check_macromodel, driver_admittance, elmore_subckt, sink_transfer,
                                          subckt_text)
from wirereduce.sim.ngspice import NgspiceError, session
from wirereduce.units import hz_to_rad_per_ps


@pytest.fixture(scope="module")
def sess():
    return session()


def _ac(sess, text, figures, omega):
    """v(o0..) and the current into the driver port (mA per V) at omega (rad/ps)."""
    deck = "mm_test_%s" % figures["subckt"]
    sess.load_deck(check_deck(text, figures), deck)
    f = omega / hz_to_rad_per_ps(1.0)
    sess.command("ac lin 1 %r %r" % (f, f), what=deck)
    v = [complex(sess.complex_vector("o%d" % k, deck)[0]) for k in range(len(figures["sinks"]))]
    i = -1e3 * complex(sess.complex_vector("vdrv#branch", deck)[0])
    return v, i


def test_elmore_model_of_one_rc_follows_its_single_pole(sess):
    # T_D = R (C + pin + cload); the sink pin's transfer 1 / (1 + j w T_D); the pi is C2 = 0, R, C1 = C_tot
    r, c, pin, cload = 2.0, 3.0, 0.4, 1.1
    tau = r * (c + pin + cload)
    net = one_rc(r, c)
    text, fig = elmore_subckt(net, {"s0:A": pin}, cload, "rc_elmore", corner="ss_hot")
    assert fig["sinks"]["s0:A"]["t_d_ps"] == pytest.approx(tau, rel=1e-12)
    assert fig["driver"]["c_near_ff"] == 0.0 and "Cdrv_near" not in text
    omega = 0.7 / tau
    v, i = _ac(sess, text, fig, omega)
    assert v[0] == pytest.approx(1 / (1 + 1j * omega * tau), rel=1e-9)
    s = 1j * omega
    assert i == pytest.approx(s * (c + pin + cload) / (1 + s * tau), rel=1e-9)
    got = check_macromodel(text, fig, sess)
    assert got["ac_error_h"] <= CHECK_REL and got["ac_error_y"] <= CHECK_REL and got["op_error"] <= CHECK_REL


def test_header_names_generator_net_corner_cload_pin_caps_and_q():
    net = three_section_ladder()
    text, fig = awe_subckt(net, {"s0:A": 0.44}, 1.5, 2, "lad_awe_q2", corner="ss_hot")
    head = [ln for ln in text.splitlines() if ln.startswith("*")]
    assert "wirereduce/reduce/macromodel.py" in head[0] and "net ladder3" in head[0]
    assert head[1] == "* corner ss_hot; cload 1.5 fF at every sink pin; q 2"
    assert head[2] == "* pin capacitance (fF) in the loaded pencil: s0:A 0.44"
    assert re.search(r"^\.subckt lad_awe_q2 d__Z s0__A$", text, re.M) and text.rstrip().endswith(".ends lad_awe_q2")
    el = elmore_subckt(net, {"s0:A": 0.44}, 1.5, "lad_el", corner="ss")[0]
    assert "* corner ss; cload 1.5 fF at every sink pin; q none (Elmore: one pole a sink)" in el
    # values in SI: 1 fF state capacitors, 1 kohm sum resistor, the sink's VCVS of gain 1
    assert "Cs0_x1 s0_x1 0 1e-15" in text and "Rs0_sum s0_sum 0 1000" in text
    assert "Es0 s0__A 0 s0_sum 0 1" in text


def test_awe_model_of_a_ladder_at_q2_against_the_python_fit_in_ngspice(sess):
    net = three_section_ladder()
    caps, cload = {"s0:A": 0.44}, 1.5
    text, fig = awe_subckt(net, caps, cload, 2, "lad_awe_q2", corner="ss_hot")
    res = awe(net, caps, cload, 2)
    for s in (0.0, 0.05j, 0.5j):
        assert sink_transfer(fig["sinks"]["s0:A"], s) == pytest.approx(res.sinks["s0:A"].value(s), rel=1e-12)
        assert driver_admittance(fig["driver"], s) == pytest.approx(res.driving.value(s), rel=1e-12)
    got = check_macromodel(text, fig, sess)
    assert got["op_error"] <= CHECK_REL and got["ac_error_h"] <= CHECK_REL and got["ac_error_y"] <= CHECK_REL
    omega = got["omega_rad_per_ps"]
    assert omega == pytest.approx(min(abs(p) for p in res.sinks["s0:A"].poles), rel=1e-12)
    v, i = _ac(sess, text, fig, 3 * omega)           # a second frequency, against the fit directly
    assert v[0] == pytest.approx(res.sinks["s0:A"].value(3j * omega), rel=1e-9)
    assert i == pytest.approx(res.driving.value(3j * omega), rel=1e-9)


def _flip(text, prefix):
    """Negate the value of the first element line starting with `prefix` (a planted wrong sign)."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        if ln.startswith(prefix):
            w = ln.split()
            w[-1] = w[-1][1:] if w[-1].startswith("-") else "-" + w[-1]
            lines[k] = " ".join(w)
            return "\n".join(lines) + "\n"
    raise AssertionError("no line starts with %s" % prefix)


@pytest.mark.parametrize("prefix, words", [("Es0 ", "sink pin s0:A"), ("Gs0_x1_out ", "sink pin s0:A"),
                                           ("Gs0_x2_in ", "sink pin s0:A"), ("Rdb1 ", "driver port d:Z")])
def test_a_planted_wrong_sign_fails_the_check(sess, prefix, words):
    text, fig = awe_subckt(three_section_ladder(), {"s0:A": 0.44}, 1.5, 2, "lad_awe_q2", corner="ss_hot")
    bad = _flip(text, prefix)
    assert bad != text
    with pytest.raises(MacromodelError, match=words):
        check_macromodel(bad, fig, sess)


def test_a_planted_wrong_sign_in_the_elmore_vcvs_fails(sess):
    text, fig = elmore_subckt(one_rc(), {"s0:A": 0.4}, 1.1, "rc_elmore", corner="ss_hot")
    with pytest.raises(MacromodelError, match="op: sink pin s0:A"):
        check_macromodel(_flip(text, "Es0 "), fig, sess)


def _pair_figures(net):
    """A hand-written model: sink s0 with a complex pair and a real pole, sink s1 with one real pole; the
    driver one RC branch. H_0(0) = 2 Re(-r/p) - r2/p2 = 1."""
    p, r = complex(-0.05, 0.3), complex(0.02, -0.04)
    p2 = -0.5
    r2 = p2 * (1 - 2 * (-r / p).real) * -1
    return {"method": "awe", "subckt": "pair_model", "net": net.name, "corner": "ss_hot", "cload_ff": 0.0,
            "pin_caps_ff": {s.node: 0.0 for s in net.sinks}, "q": 3, "ports": list(net.ports),
            "sinks": {"s2:A": {"poles": [[p.real, p.imag], [p.real, -p.imag], [p2, 0.0]],
                               "residues": [[r.real, r.imag], [r.real, -r.imag], [r2, 0.0]], "t_d_ps": 1.0},
                      "s3:A": {"poles": [[-0.1, 0.0]], "residues": [[0.1, 0.0]], "t_d_ps": 10.0}},
            "driver": {"c_near_ff": 0.5, "branches": [[2.0, 3.0]], "y1_ff": 3.5}}


def test_a_complex_pair_as_one_second_order_section(sess):
    net = small_tree()
    fig = _pair_figures(net)
    assert sink_transfer(fig["sinks"]["s2:A"], 0.0) == pytest.approx(1.0, rel=1e-12)
    text = subckt_text(net, fig)
    assert "Gs0_x1a_s0_x1b 0 s0_x1a s0_x1b 0" in text and "Gs0_x1b_s0_x1a 0 s0_x1b s0_x1a 0" in text
    got = check_macromodel(text, fig, sess)
    assert got["ac_error_h"] <= CHECK_REL
    v, _i = _ac(sess, text, fig, 0.3)                # at the pair's resonance
    assert v[0] == pytest.approx(sink_transfer(fig["sinks"]["s2:A"], 0.3j), rel=1e-9)
    # a wrong sign on one rotation entry turns the pair into real poles sigma +- omega (one of them unstable)
    with pytest.raises(MacromodelError, match="sink pin s2:A"):
        check_macromodel(_flip(text, "Gs0_x1a_s0_x1b "), fig, sess)
    with pytest.raises(MacromodelError, match="sink pin s2:A"):
        check_macromodel(_flip(text, "Gs0_x1b_out "), fig, sess)


def test_an_unstable_fit_is_refused_with_no_subcircuit():
    net = small_tree()
    with pytest.raises(MacromodelError, match=r"no AWE model at q = 2: s2:A: .*Re >= 0"):
        awe_subckt(net, zero_caps(net), 0.0, 2, "tree_q2", corner="ss_hot", fallback=False)
    # the same net at q = 1 has a model
    text, fig = awe_subckt(net, zero_caps(net), 0.0, 1, "tree_q1", corner="ss_hot")
    assert ".subckt tree_q1" in text and fig["q"] == 1
    # figures with a pole at Re >= 0 are not written either
    fig = _pair_figures(net)
    fig["sinks"]["s3:A"]["poles"] = [[1e-9, 0.0]]
    with pytest.raises(MacromodelError, match="not stable"):
        subckt_text(net, fig)


def test_refused_inputs():
    net = one_rc()
    with pytest.raises(MacromodelError, match="no SPICE subcircuit name"):
        elmore_subckt(net, {"s0:A": 0.4}, 0.0, "bad name", corner="ss_hot")
    with pytest.raises(MacromodelError, match="no pin capacitance"):
        elmore_subckt(net, {}, 0.0, "m", corner="ss_hot")
    with pytest.raises(MacromodelError, match="no pin capacitance"):
        awe_subckt(net, {}, 0.0, 1, "m", corner="ss_hot")
    with pytest.raises(MacromodelError, match="not a positive integer"):
        awe_subckt(net, {"s0:A": 0.4}, 0.0, 0, "m", corner="ss_hot")
    # a DC path to ground: the Elmore model's unit gain does not hold
    leaky = Net(net.name, net.driver, net.driver_cell, sinks=net.sinks,
                elements=net.elements + [Element("R", "Rg", "s0:A", GROUND, 50.0)])
    with pytest.raises(MacromodelError, match="DC"):
        elmore_subckt(leaky, {"s0:A": 0.4}, 0.0, "m", corner="ss_hot")
    # figures for other sinks than the net's
    fig = _pair_figures(small_tree())
    with pytest.raises(MacromodelError, match="not the net's"):
        subckt_text(net, fig)


def test_a_check_that_cannot_run_fails(sess):
    text, fig = elmore_subckt(one_rc(), {"s0:A": 0.4}, 1.1, "rc_elmore", corner="ss_hot")
    # the text names another subcircuit than the figures: ngspice cannot expand X1
    with pytest.raises(NgspiceError):
        check_macromodel(text.replace("rc_elmore", "rc_other"), fig, sess)
    # figures with no sinks
    with pytest.raises(MacromodelError, match="no sinks"):
        check_macromodel(text, dict(fig, sinks={}), sess)


def test_op_check_holds_the_driver_current_to_zero(sess):
    # a resistor to ground planted at the driver port draws CHECK_U / R at DC: caught by the op check
    text, fig = elmore_subckt(one_rc(), {"s0:A": 0.4}, 1.1, "rc_elmore", corner="ss_hot")
    bad = text.replace(".ends rc_elmore", "Rleak d__Z 0 1e6\n.ends rc_elmore")
    with pytest.raises(MacromodelError, match="op: current into driver port d:Z"):
        check_macromodel(bad, fig, sess)
    assert math.isclose(CHECK_U, 0.5)
