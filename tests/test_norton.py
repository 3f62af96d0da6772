"""Norton currents of reduce/norton.py (HiPRIME, section 3.2 and eq. (7)) by hand and against ngspice."""
import math

import numpy as np
import pytest

from wirereduce.circuit import Block, Element
from wirereduce.mna import stamp
from wirereduce.nets.grid import Load, grid, split_blocks
from wirereduce.reduce import ieks, norton
from wirereduce.reduce.ieks import Pwl
from wirereduce.reduce.norton import (BOUND_SHARE, NortonError, Sink, compare_norton, flat_currents, norton_check,
                                      norton_currents, norton_ratio, peak_current, shorted_block_deck, worst_error)
from wirereduce.sim.ngspice import session
from wirereduce.units import ampere_to_ma

from conftest import ROOT

CURRENTS = ROOT / "tests" / "cases" / "ck_currents"


@pytest.fixture(scope="module")
def sess():
    # one session a process: the one another test file made, with or without OSDI, serves linear decks too
    return session()


def pwl(times, values, name="pwl") -> Pwl:
    return Pwl(times_ps=np.array(times, dtype=float), values_ma=np.array(values, dtype=float), source=name)


def one_node(r_kohm=0.1, c_ff=50.0) -> Block:
    """Port p, R to node a, C from a to ground."""
    return Block(name="one", elements=[Element("R", "R1", "one:p", "one:a", r_kohm),
                                       Element("C", "C1", "one:a", "0", c_ff)], port_nodes=["one:p"])


def ramp_response(t, t0, tau):
    """y of tau dy/dt + y = (t - t0)+ from rest."""
    s = np.clip(t - t0, 0.0, None)
    return s - tau * (1.0 - np.exp(-s / tau))


# closed forms
def test_one_node_block_against_the_closed_form():
    # i_N = -v_a / R with tau dv/dt + v = -R i(t), so tau di_N/dt + i_N = i(t) with tau = RC = 5 ps. The PWL
    # rises from 0 to I in tr = 0.2 ps at t0 = 10 ps and falls after t_stop
    R, C, I, t0, tr = 0.1, 50.0, 2.0, 10.0, 0.2
    tau = R * C
    src = pwl([t0, t0 + tr, 300.0, 300.2], [0.0, I, I, 0.0], "step")
    res = norton_currents(one_node(R, C), [("one:a", src, 1, 0.0)], 4, 0.01, 60.0)
    t = res.times_ps
    want = I / tr * (ramp_response(t, t0, tau) - ramp_response(t, t0 + tr, tau))
    err = np.max(np.abs(res.currents_ma[:, 0] - want))
    # backward Euler's error on one pole: about h / (2 tau) of the step, here 1e-3 I
    assert res.V.shape[1] == 1 and err <= 2e-3 * I, (err, res.figures)
    assert res.currents_ma[-1, 0] > 0.999 * I           # positive: the short feeds the sink
    # one state: IEKS keeps it whole, so the flat solve gives the same numbers
    flat = flat_currents(one_node(R, C), [("one:a", src, 1, 0.0)], 0.01, 60.0)
    assert np.max(np.abs(flat.currents_ma - res.currents_ma)) <= 1e-12 * I


def test_sink_on_an_eliminated_node_mapped_through_the_recovery_map():
    # p -R1- e -R2- a with C at a and e eliminated, and a true jump I at e at t0:
    # i_N = I [R2 + R1 (1 - exp(-(t - t0)/tau))] / (R1 + R2) with tau = C (R1 + R2). The R2/(R1 + R2) share
    # reaches the port at once through D, the rest through the state
    R1, R2, C, I, t0 = 0.3, 0.1, 25.0, 1.5, 5.0
    blk = Block(name="div", elements=[Element("R", "R1", "div:p", "div:e", R1),
                                      Element("R", "R2", "div:e", "div:a", R2),
                                      Element("C", "C1", "div:a", "0", C)], port_nodes=["div:p"])
    assert stamp(blk).eliminated == ["div:e"]
    src = pwl([t0, t0, 400.0, 400.0], [0.0, I, I, 0.0], "jump")
    res = norton_currents(blk, [("div:e", src, 2, 0.0)], 3, 0.01, 50.0)
    tau = C * (R1 + R2)
    t = res.times_ps
    want = np.where(t >= t0, 2 * I * (R2 + R1 * (1.0 - np.exp(-(t - t0) / tau))) / (R1 + R2), 0.0)
    assert np.max(np.abs(res.currents_ma[:, 0] - want)) <= 2e-3 * 2 * I


def test_sink_on_a_port_goes_straight_into_the_short():
    blk = one_node()
    src = pwl([1.0, 4.0, 9.5, 12.0], [0.0, 0.7, 0.2, 0.0], "at_port")
    res = norton_currents(blk, [("one:p", src, 3, 2.0)], 4, 0.5, 20.0)
    assert res.V.shape[1] == 0
    want = 3 * norton.pwl_at(norton.delayed(src, 2.0), res.times_ps)
    assert np.array_equal(res.currents_ma[:, 0], want)


# empty and deflating blocks
def small_mesh(n=4) -> Block:
    g = grid("m", n, 20.0, 2, 0.05, 10.0, True)
    return split_blocks(g, 1, 1)[0]


@pytest.mark.parametrize("form", ["summed", "block"])
def test_empty_block_gives_exact_zero(form):
    blk = small_mesh()
    res = norton_currents(blk, [], 6, 0.5, 50.0, form=form)
    assert res.V.shape == (stamp(blk).size, 0)
    assert res.currents_ma.shape == (101, len(blk.ports))
    assert np.all(res.currents_ma == 0.0) and np.all(np.isfinite(res.currents_ma))
    # the summed form has one column of moments, the block form one a group: here none
    assert res.figures["deflated"] == {"summed": 6, "block": 0}[form]


@pytest.mark.parametrize("form,deflated", [("summed", 6), ("block", 12)])
def test_zero_pwl_sinks_deflate_to_exact_zero(form, deflated):
    blk = small_mesh()
    zero = pwl([3.0, 8.0, 20.0], [0.0, 0.0, 0.0], "zero")
    res = norton_currents(blk, [("m:x1y2", zero, 4, 1.0), ("m:x2y1", zero, 1, 7.0)], 6, 0.5, 50.0, form=form)
    assert res.V.shape[1] == 0 and res.figures["deflated"] == deflated
    assert np.all(res.currents_ma == 0.0)


def test_cancelling_sinks_deflate_by_the_absolute_floor():
    # the same PWL drawn and returned at one node sums to zero or round-off, and the deflation floor is set by
    # the terms summed, so nothing is normalised from round-off
    blk = small_mesh()
    p = pwl([3.0, 8.0, 12.5, 20.0], [0.0, 1.3, 0.4, 0.0], "p")
    minus = pwl(p.times_ps, -p.values_ma, "minus_p")
    res = norton_currents(blk, [("m:x1y2", p, 3, 5.0), ("m:x1y2", minus, 3, 5.0)], 6, 0.5, 50.0, form="summed")
    assert res.V.shape[1] == 0 and res.figures["deflated"] == 6
    assert np.all(res.currents_ma == 0.0)


def test_cancelling_sinks_in_two_groups_share_their_columns_and_cancel():
    # in the block form the two waveforms are two groups whose moment vectors are equal and opposite, so the
    # second group's deflate against the first's and the currents cancel to round-off
    blk = small_mesh()
    p = pwl([3.0, 8.0, 12.5, 20.0], [0.0, 1.3, 0.4, 0.0], "p")
    minus = pwl(p.times_ps, -p.values_ma, "minus_p")
    alone = norton_currents(blk, [("m:x1y2", p, 3, 5.0)], 6, 0.5, 50.0)
    res = norton_currents(blk, [("m:x1y2", p, 3, 5.0), ("m:x1y2", minus, 3, 5.0)], 6, 0.5, 50.0)
    assert res.figures["columns"] == 2 and res.V.shape[1] == alone.V.shape[1]
    assert np.max(np.abs(res.currents_ma)) <= 1e-9 * np.max(np.abs(alone.currents_ma))


def test_two_arrival_times_keep_two_columns_where_the_summed_form_keeps_one():
    blk = small_mesh()
    p = pwl([3.0, 8.0, 12.5, 20.0], [0.0, 1.3, 0.4, 0.0], "p")
    sinks = [("m:x1y2", p, 3, 5.0), ("m:x2y1", p, 2, 17.0)]
    block = norton_currents(blk, sinks, 1, 0.5, 50.0)
    summed = norton_currents(blk, sinks, 1, 0.5, 50.0, form="summed")
    assert block.figures["columns"] == 2 and block.V.shape[1] == 2
    assert summed.figures["columns"] == 1 and summed.V.shape[1] == 1
    # one sink alone is one group; the same waveform at the same arrival on two nodes is one group too
    assert norton.source_groups(norton._as_sinks([("a", p, 1, 5.0), ("b", p, 4, 5.0), ("c", p, 1, 6.0)])) == [[0, 1], [2]]


def test_the_block_form_refuses_a_group_of_different_waveforms_and_an_unknown_form():
    blk = small_mesh()
    p = pwl([3.0, 8.0, 12.5, 20.0], [0.0, 1.3, 0.4, 0.0], "p")
    with pytest.raises(NortonError, match="neither block nor summed"):
        norton_currents(blk, [("m:x1y2", p, 3, 5.0)], 2, 0.5, 50.0, form="sum")
    pen = stamp(blk)
    sinks = norton._as_sinks([("m:x1y2", p, 3, 5.0), ("m:x2y1", p, 2, 17.0)])
    Bx, _ = norton.sink_matrices(pen, sinks, "b")
    U, T = norton.source_moments([norton.delayed(s.pwl, s.delay_ps) for s in sinks], 2, "b")
    with pytest.raises(NortonError, match="different moments"):
        norton.ieks_basis(pen, Bx, U, T, "b", [[0, 1]])
    with pytest.raises(NortonError, match="do not hold every sink once"):
        norton.ieks_basis(pen, Bx, U, T, "b", [[0]])


def test_a_lone_sink_keeps_columns():
    # the control of the two tests above: one of the two sources alone is not deflated
    blk = small_mesh()
    p = pwl([3.0, 8.0, 12.5, 20.0], [0.0, 1.3, 0.4, 0.0], "p")
    res = norton_currents(blk, [("m:x1y2", p, 3, 5.0)], 6, 0.5, 50.0)
    assert res.V.shape[1] >= 1 and np.max(np.abs(res.currents_ma)) > 0.1
    assert res.figures["orthonormality"] <= 1e-10


# bad input
GOOD = pwl([1.0, 4.0, 9.0], [0.0, 0.5, 0.0], "good")


@pytest.mark.parametrize("sink, pattern", [
    (("one:a", pwl([1.0, 4.0, 9.0], [0.0, math.nan, 0.0], "nan_pwl"), 1, 0.0), r"nan_pwl point 1.*not finite"),
    (("one:a", pwl([1.0, math.nan, 9.0], [0.0, 0.5, 0.0], "nan_time"), 1, 0.0), r"nan_time point 1.*not finite"),
    (("one:a", pwl([1.0, 4.0, 9.0], [0.0, 0.5, 0.1], "ends_high"), 1, 0.0), r"ends_high.*ends at 0.1 mA"),
    (("one:a", GOOD, 1, math.nan), r"delay nan ps"),
    (("one:a", GOOD, 0, 0.0), r"multiplicity 0 is not a whole number"),
    (("one:a", GOOD, 1.5, 0.0), r"multiplicity 1.5"),
    (("one:a", GOOD, 1, -1.5), r"first breakpoint lies at -0.5 ps"),
    (("one:q", GOOD, 1, 0.0), r"sink 0 on node one:q: the block has no node one:q"),
    (("0", GOOD, 1, 0.0), r"sink on ground"),
    (("one:a", GOOD, 1), r"is not \(node, Pwl, multiplicity, delay_ps\)"),
    (("one:a", "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 1, 0.0), r"is not an ieks.Pwl"),
])
def test_bad_sinks_fail(sink, pattern):
    with pytest.raises(NortonError, match=pattern):
        norton_currents(one_node(), [sink], 4, 0.5, 20.0)


@pytest.mark.parametrize("M, h, t_stop, pattern", [
    (0, 0.5, 20.0, r"M = 0"), (2.0, 0.5, 20.0, r"M = 2.0"),
    (4, math.nan, 20.0, r"step h \(ps\) = nan"), (4, 0.0, 20.0, r"step h \(ps\) = 0.0"),
    (4, 0.5, math.inf, r"t_stop \(ps\) = inf"), (4, 0.3, 20.0, r"not a whole number of steps"),
])
def test_bad_run_figures_fail(M, h, t_stop, pattern):
    with pytest.raises(NortonError, match=pattern):
        norton_currents(one_node(), [("one:a", GOOD, 1, 0.0)], M, h, t_stop)


def test_not_a_block_or_no_ports_fails():
    with pytest.raises(NortonError, match="not a circuit.Block"):
        norton_currents("one", [], 4, 0.5, 20.0)
    blk = Block(name="np", elements=[Element("R", "R1", "np:a", "0", 1.0), Element("C", "C1", "np:a", "0", 1.0)])
    with pytest.raises(NortonError, match="np: the block has no ports"):
        norton_currents(blk, [], 4, 0.5, 20.0)
    other = stamp(small_mesh())
    with pytest.raises(NortonError, match="the pencil given is of m_b0_0"):
        norton_currents(one_node(), [], 4, 0.5, 20.0, pencil=other)


# comparison
TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
REF = np.array([[0.0, 0.0], [1.0, -0.5], [2.0, -1.0], [1.0, -0.5], [0.0, 0.0]])     # peak 2 mA at port a, 2 ps


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_ratio_just_inside_and_just_past_the_bound(share, passes):
    model = REF.copy()
    model[3, 1] += share * BOUND_SHARE * 2.0
    fig = compare_norton(TIMES, model, REF, ["a", "b"])
    assert fig["peak_ma"] == 2.0 and fig["worst_port"] == "b" and fig["worst_time_ps"] == 3.0
    assert fig["norton_ratio"] == pytest.approx(share, rel=1e-12)
    assert (fig["norton_ratio"] <= 1.0) is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_peak_ports_picked_in_both_orders(order):
    ports = ["a", "b"]
    err = np.zeros((5, 2))
    err[1, 0], err[3, 1] = 0.3, -0.2          # port a worse (0.3 mA at 1 ps) than port b (0.2 mA at 3 ps)
    ref = REF.copy()
    ref[2, 1] = -2.5                          # peak |i| 2.5 mA at port b, 2 ps, above port a's 2 mA
    idx = list(order)
    worst = worst_error(TIMES, (ref + err)[:, idx], ref[:, idx], [ports[i] for i in idx])
    peak = peak_current(TIMES, ref[:, idx], [ports[i] for i in idx])
    assert worst == (pytest.approx(0.3), "a", 1.0)
    assert peak == (2.5, "b", 2.0)


@pytest.mark.parametrize("where", ["model", "ref"])
@pytest.mark.parametrize("at", [(0, 0), (-1, -1)])
def test_nan_first_or_last_fails(where, at):
    model, ref = REF.copy(), REF.copy()
    (model if where == "model" else ref)[at] = math.nan
    with pytest.raises(NortonError, match=r"is nan, not a finite number"):
        compare_norton(TIMES, model, ref, ["a", "b"])


def test_undecided_or_garbled_comparison_fails():
    zero = np.zeros((5, 2))
    with pytest.raises(NortonError, match="not positive, no ratio"):
        compare_norton(TIMES, zero, zero, ["a", "b"])                 # no current anywhere: no ratio, never 0
    with pytest.raises(NortonError, match="shape"):
        compare_norton(TIMES, REF[:, :1], REF, ["a", "b"])
    with pytest.raises(NortonError, match="below this block's own peak"):
        compare_norton(TIMES, REF, REF, ["a", "b"], grid_peak_ma=1.5)
    assert compare_norton(TIMES, REF, REF, ["a", "b"], grid_peak_ma=8.0)["bound_ma"] == pytest.approx(0.4)
    for bad in (math.nan, math.inf, -1.0):
        with pytest.raises(NortonError, match="no ratio"):
            norton_ratio(bad, 1.0)
        with pytest.raises(NortonError, match="no ratio"):
            norton_ratio(0.1, bad)


# deck and ngspice
def test_deck_carries_the_same_pwl_delay_and_multiplicity():
    src = ieks.read_pwl(CURRENTS / "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl")
    text = shorted_block_deck(one_node(), [Sink("one:a", src, 7, 21.0)], 0.5, 600.0, 0.25)
    lines = text.splitlines()
    assert lines[0].startswith("* shorted_block: block one")
    assert ".param d1=21p m1=7" in lines and ".options method=gear" in lines
    assert any("tmax 0.25p" in ln for ln in lines)
    assert "VN_one__p one__p 0 0" in lines
    first = [i for i, ln in enumerate(lines) if ln.startswith("IS")]
    assert len(first) == 1
    i = first[0] + 1
    while i < len(lines) and lines[i].startswith("+ "):
        i += 1
    line = " ".join([lines[first[0]]] + [ln[2:] for ln in lines[first[0] + 1:i]])
    assert line.startswith("IS1 one__a 0 pwl(") and line.endswith(") m={m1}")
    words = line[len("IS1 one__a 0 pwl("):-len(") m={m1}")].split()
    times = [float(w[len("{d1"):-len("p}")]) for w in words[0::2]]
    values = [float(w[:-1]) for w in words[1::2]]
    assert times == src.times_ps.tolist() and values == src.values_ma.tolist()
    # tmax: h/2 unless stated; a tmax that is no positive number fails
    assert "tmax 0.25p" in shorted_block_deck(one_node(), [Sink("one:a", src, 7, 21.0)], 0.5, 600.0)
    with pytest.raises(NortonError, match=r"tmax \(ps\) = nan"):
        shorted_block_deck(one_node(), [Sink("one:a", src, 7, 21.0)], 0.5, 600.0, math.nan)


def test_ngspice_sign_on_one_resistor(sess):
    # ngspice's i(VN) is the current into the source's + terminal (the port) from the block, so a sink of I
    # inside reads -I there once the capacitor has settled, while i_N = G_px x reads +I
    I = 0.8
    blk = one_node(0.1, 5.0)                             # tau = 0.5 ps
    src = pwl([2.0, 2.5, 40.0, 40.5], [0.0, I, I, 0.0], "plateau")
    sess.load_deck(shorted_block_deck(blk, [("one:a", src, 1, 0.0)], 0.5, 30.0, 0.1), "sign")
    out = sess.run_tran("sign", {}, "0.5p", "30p", "0.1p", ["vn_one__p#branch"])
    raw = ampere_to_ma(out["vn_one__p#branch"][-1])
    assert raw == pytest.approx(-I, rel=1e-6)
    t, ref, _ = norton.ngspice_norton(blk, [("one:a", src, 1, 0.0)], 0.5, 30.0, 0.1, sess)
    assert ref[-1, 0] == pytest.approx(I, rel=1e-6)
    res = norton_currents(blk, [("one:a", src, 1, 0.0)], 2, 0.5, 30.0)
    assert res.currents_ma[-1, 0] == pytest.approx(I, rel=1e-6)


def test_sinks_on_inductor_mid_nodes_against_ngspice(sess):
    # a mid node between a segment's R and L is eliminated, and its sink reaches the states with the sign -1 on
    # inductor rows. A wrong sign there would move i_N by the whole sink
    blk = small_mesh(4)
    assert "m:x1y1h" in stamp(blk).eliminated and "m:x2y1v" in stamp(blk).eliminated
    a = ieks.read_pwl(CURRENTS / "DHLx1_ASAP7_75t_L.ss_hot.pwl")
    b = ieks.read_pwl(CURRENTS / "DLLx1_ASAP7_75t_R.ss_hot.pwl")
    fig = norton_check(blk, [("m:x1y1h", a, 40, 15.0), ("m:x2y1v", b, 60, 31.0)], 8, 0.5, 560.0, sess, 0.25)
    assert fig["pass"], {k: fig[k] for k in ("h", "h2")}


# accuracy on a grid block
LOADS = [Load((5, 5), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 100, 20.0),
         Load((3, 7), "DHLx1_ASAP7_75t_L.ss_hot.pwl", 100, 33.0),
         Load((7, 3), "SDFHx1_ASAP7_75t_R.ss_hot.pwl", 100, 47.0),
         Load((6, 9), "DFFASRHQNx1_ASAP7_75t_SL.ss_hot.pwl", 100, 61.0)]
# h = 0.5 ps is a tenth of a segment's L/R (1 pH / 0.2 ohm = 5 ps), so the R-L modes are followed, and backward
# Euler damps the L-C mode (sqrt(LC) = 0.005 ps). Most of the error against ngspice comes from the flops' PWLs,
# which drop by up to 2.5 % of their peak within 0.05 ps where i_N is straight between steps. Arrival times are
# whole ps, so the breakpoints fall on the 0.5 ps grid.
M_ACCURACY, H_PS, T_STOP_PS, TMAX_PS = 8, 0.5, 600.0, 0.25


def grid_block():
    """Block (0, 0) of a 24 x 24 RLC grid of the paper's values in 2 x 2 blocks: 12 x 12 grid nodes, its 23 cut
    nodes and 4 bump nodes the ports; the four loads sit in it."""
    g = grid("rail", 24, 20.0, 6, 0.05, 10.0, True, LOADS)
    blk = split_blocks(g, 2, 2)[0]
    sinks = [Sink(ld["node"], ieks.read_pwl(CURRENTS / ld["pwl"]), ld["multiplicity"], ld["arrival_ps"])
             for ld in blk.meta["loads"]]
    return blk, sinks


def test_grid_block_norton_currents_against_ngspice(sess):
    blk, sinks = grid_block()
    assert len(blk.ports) == 27 and len(sinks) == 4
    fig = norton_check(blk, sinks, M_ACCURACY, H_PS, T_STOP_PS, sess, TMAX_PS)
    h, h2 = fig["h"], fig["h2"]
    print("\nNorton check, block %s of a 24 x 24 RLC grid, %d ports, %d sinks (ss_hot, 100 flops a node), M = %d, "
          "ngspice %s (gear, tmax %g ps, %d points):" % (blk.name, len(blk.ports), len(sinks), M_ACCURACY,
                                                         fig["ngspice"], TMAX_PS, fig["ngspice_points"]))
    for key, f in (("h", h), ("h/2", h2)):
        print("  %-3s = %.3g ps: k = %d, worst |error| %.4f mA at %s, %.3f ps; peak %.3f mA at %s; "
              "norton_ratio %.3f" % (key, f["h_ps"], f["states"], f["worst_error_ma"], f["worst_port"],
                                     f["worst_time_ps"], f["peak_ma"], f["peak_port"], f["norton_ratio"]))
    print("  h vs h/2: %.5f mA, %.4f of the bound" % (fig["h_h2_difference_ma"], fig["h_h2_difference_of_bound"]))
    assert 1.0 <= h["peak_ma"] <= 5.0                    # a few mA, as the case is sized
    assert h["states"] < stamp(blk).size / 4
    assert h["norton_ratio"] <= 1.0 and h2["norton_ratio"] <= 1.0 and fig["pass"]

    # a factor of 2 and a reversed sign on the same reference must fail
    t_ref, ref = fig["reference"]
    res = fig["results"]["h"]
    model = norton.interpolate(res, t_ref)
    for wrong in (2.0 * model, -model):
        assert compare_norton(t_ref, wrong, ref, res.ports)["norton_ratio"] > 1.0

    # reduction's own share, against backward Euler on the whole pencil at the same h
    flat = flat_currents(blk, sinks, H_PS, T_STOP_PS)
    own = np.max(np.abs(res.currents_ma - flat.currents_ma)) / h["bound_ma"]
    flat_ratio = compare_norton(t_ref, norton.interpolate(flat, t_ref), ref, res.ports)["norton_ratio"]
    print("  flat backward Euler (n = %d) at h: norton_ratio %.3f; IEKS (k = %d) against it: %.5f of the bound"
          % (flat.figures["n"], flat_ratio, h["states"], own))
    assert own <= 0.05 and flat_ratio <= 1.0


@pytest.mark.parametrize("solve", ["norton_currents", "flat_currents"])
def test_a_pencil_of_another_block_is_refused(solve):
    src = Pwl(times_ps=np.array([0.0, 10.0, 20.0]), values_ma=np.array([0.0, 1.0, 0.0]), source="test")
    other = Block(name="two", elements=[Element("R", "R1", "two:p", "two:a", 0.1),
                                        Element("C", "C1", "two:a", "0", 50.0)], port_nodes=["two:p"])
    args = (one_node(), [("one:a", src, 1, 0.0)]) + ((4,) if solve == "norton_currents" else ()) + (0.5, 30.0)
    with pytest.raises(NortonError, match="not of this block"):
        getattr(norton, solve)(*args, pencil=stamp(other))
