"""sim/ngspice.py sessions, and measurements against ngspice's own `.meas` on the same run."""
import re
from pathlib import Path

import numpy as np
import pytest

from wirereduce.char import arcs, pincap
from wirereduce.char.characterise import thresholds
from wirereduce.options import resolve_corner
from wirereduce.kit import get_kit
from wirereduce.sim import measure
from wirereduce.sim.ngspice import NgspiceError, session

from conftest import meas_figures


@pytest.fixture(scope="module")
def kit():
    return get_kit("asap7")


@pytest.fixture(scope="module")
def sess(kit):
    return session(kit.osdi_path())


RC_DECK = """* rc: a 1 kohm, 10 fF low-pass driven by a ramp
.param slew=20p
VIN in 0 pwl(0 0 10p 0 '10p+slew/0.8' 1 300p 1 '300p+slew/0.8' 0)
R1 in out 1k
C1 out 0 10f
.meas tran d_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran s_rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.meas tran d_fall trig v(in) val=0.5 fall=1 targ v(out) val=0.5 fall=1
.meas tran s_fall trig v(out) val=0.9 fall=1 targ v(out) val=0.1 fall=1
.end
"""


def test_rc_delay_and_slew_equal_meas_and_hand(sess):
    sess.load_deck(RC_DECK, "rc")
    sess.command("alterparam slew=20p", "rc")
    sess.command("reset", "rc")
    meas = meas_figures(sess.command("tran 0.1p 600p 0 0.1p", "rc"))
    t, vin, vout = sess.vector("time"), sess.vector("in"), sess.vector("out")
    th = measure.Thresholds()
    d_r = measure.delay(t, vin, vout, 1.0, True, True, 0, th) * 1e12
    s_r = measure.slew(t, vout, 1.0, True, 0, th) * 1e12
    d_f = measure.delay(t, vin, vout, 1.0, False, False, 200e-12, th) * 1e12
    s_f = measure.slew(t, vout, 1.0, False, 200e-12, th) * 1e12
    assert abs(d_r - meas["d_rise"] * 1e12) < 0.01 and abs(s_r - meas["s_rise"] * 1e12) < 0.01
    assert abs(d_f - meas["d_fall"] * 1e12) < 0.01 and abs(s_f - meas["s_fall"] * 1e12) < 0.01
    # closed form of a ramp (full swing in T = 25 ps) into RC (tau = 10 ps)
    hand_d, hand_s = _ramp_rc(25.0, 10.0)
    assert abs(d_r - hand_d) < 0.02 and abs(s_r - hand_s) < 0.02


def _ramp_rc(T, tau):
    """50 % delay and 10-90 % slew (ps) of a unit ramp of duration T into a first-order RC of tau."""
    from scipy.optimize import brentq

    def v(t):
        if t <= T:
            return (t - tau * (1 - np.exp(-t / tau))) / T
        return 1 - (tau / T) * (np.exp(T / tau) - 1) * np.exp(-t / tau)

    cross = [brentq(lambda t, lv=lv: v(t) - lv, 1e-9, 20 * (T + tau)) for lv in (0.1, 0.5, 0.9)]
    return cross[1] - T / 2, cross[2] - cross[0]


def test_bad_deck_fails_with_its_message(sess):
    with pytest.raises(NgspiceError, match="bad_deck"):
        sess.load_deck("* bad\nX1 a b nosuchsubckt\n.end\n", "bad_deck")


def test_missing_vector_fails(sess):
    sess.load_deck(RC_DECK, "rc")
    sess.command("tran 1p 50p", "rc")
    with pytest.raises(NgspiceError, match="no vector"):
        sess.vector("nosuchnode", "rc")


@pytest.fixture(scope="module")
def icg_point(kit, sess, tmp_path_factory):
    corner = resolve_corner(kit, "ss", None, None)
    th = thresholds(kit.liberty_header("SS"))
    netlist = kit.write_cell("ICGx2_ASAP7_75t_SL", tmp_path_factory.mktemp("kit"))
    phases = arcs.parse_phases(["CLK=0 ENA=1 SE=0", "CLK=1 : rise", "CLK=0 : fall"], ["CLK", "ENA", "SE"],
                               "CLK", "test")
    state = arcs.SideState("ENA & !SE", phases)
    arc = arcs.ArcSpec("ICGx2_ASAP7_75t_SL", "CLK", "GCLK", "positive_unate", "combinational", (state,))
    text = arcs.deck_text(arc, state, kit.ports(arc.cell), corner, kit.model_path("SS"), netlist)
    pt = arcs.point(arc, state, 40.0, 5.76, corner.vdd, th)
    meas_lines = [
        ".meas tran d_rise trig v(CLK) val='vdd/2' rise=1 targ v(GCLK) val='vdd/2' rise=1",
        ".meas tran s_rise trig v(GCLK) val='0.1*vdd' rise=1 targ v(GCLK) val='0.9*vdd' rise=1",
        ".meas tran d_fall trig v(CLK) val='vdd/2' fall=1 targ v(GCLK) val='vdd/2' fall=1",
        ".meas tran s_fall trig v(GCLK) val='0.9*vdd' fall=1 targ v(GCLK) val='0.1*vdd' fall=1",
        ".meas tran q_rise integ i(VCLK) from=%g to=%g" % (pt.spec["marks"][0]["start"], pt.spec["marks"][0]["end"]),
    ]
    text = text.replace("\n.end", "\n" + "\n".join(meas_lines) + "\n.end")
    sess.load_deck(text, "icg")
    for k, v in pt.params.items():
        sess.command("alterparam %s=%s" % (k, v), "icg")
    sess.command("reset", "icg")
    meas = meas_figures(sess.command("tran %s %s 0 %s" % pt.tran, "icg"))
    vecs = {n: sess.vector(n) for n in ("time", "clk", "gclk", "vclk#branch")}
    spec = dict(pt.spec, related="clk", pin="gclk")
    return vecs, spec, meas


def test_icg_delay_and_slew_equal_meas(icg_point):
    vecs, spec, meas = icg_point
    figs = arcs.measure_arc(vecs, spec)
    for edge in ("rise", "fall"):
        assert abs(figs[edge + "_delay"] - meas["d_" + edge] * 1e12) < 0.01
        assert abs(figs[edge + "_slew"] - meas["s_" + edge] * 1e12) < 0.01
    assert 10 < figs["rise_delay"] < 100  # a factor-of-2 error in the time base would leave this range


def test_icg_charge_equals_meas_integ(icg_point):
    vecs, spec, meas = icg_point
    mk = spec["marks"][0]
    q = measure.charge(vecs["time"], vecs["vclk#branch"], mk["start"], mk["end"])
    assert q == pytest.approx(meas["q_rise"], rel=1e-3, abs=1e-19)
    assert q < 0  # the source feeds the rising pin: negative branch current


def test_pin_cap_of_a_linear_capacitor_is_its_value(sess):
    """Hand calculation: charge over swing of 2 fF (behind 1 kohm) is 2 fF, both edges."""
    deck = """* pin_cap of a 2 fF capacitor
.param vdd=0.63 slew=20p t_rise=10p t_fall=410p
VA A 0 pwl(0 0 {t_rise} 0 '{t_rise}+slew/0.8' {vdd} {t_fall} {vdd} '{t_fall}+slew/0.8' 0)
R1 A B 1k
C1 B 0 2f
.end
"""
    sess.load_deck(deck, "cap")
    sess.command("tran 0.25p 815p 0 0.25p", "cap")
    vecs = {n: sess.vector(n) for n in ("time", "va#branch")}
    spec = {"vdd": 0.63, "t_rise": 10e-12, "t_fall": 410e-12, "t_stop": 810e-12, "source": "va#branch"}
    c = pincap.measure_pincap(vecs, spec)
    assert c["rise_capacitance"] == pytest.approx(2.0, rel=1e-3)
    assert c["fall_capacitance"] == pytest.approx(2.0, rel=1e-3)


def test_pin_cap_rejects_a_source_feeding_no_charge():
    t = np.linspace(0, 810e-12, 200)
    spec = {"vdd": 0.63, "t_rise": 10e-12, "t_fall": 410e-12, "t_stop": 810e-12, "source": "v"}
    with pytest.raises(measure.MeasureError, match="not positive"):
        pincap.measure_pincap({"time": t, "v": np.zeros_like(t)}, spec)


def test_a_run_past_the_point_limit_fails(sess):
    sess.load_deck(RC_DECK, "rc")
    old = sess.limit
    try:
        n = len(sess.run_tran("rc", {"slew": "20p"}, "0.1p", "600p", "0.1p", vectors=["out"])["time"])
        sess.limit = n          # exactly the run's count: passes
        assert len(sess.run_tran("rc", {"slew": "20p"}, "0.1p", "600p", "0.1p", vectors=["out"])["time"]) == n
        sess.limit = n - 1      # one short: fails
        with pytest.raises(NgspiceError, match="point limit: %d time points, above the limit of %d" % (n, n - 1)):
            sess.run_tran("rc", {"slew": "20p"}, "0.1p", "600p", "0.1p", vectors=["out"])
        sess.limit = old        # the session runs on
        assert len(sess.run_tran("rc", {"slew": "20p"}, "0.1p", "600p", "0.1p", vectors=["out"])["time"]) == n
    finally:
        sess.limit = old


def test_a_second_osdi_library_is_refused(sess, tmp_path):
    other = tmp_path / "other.osdi"
    other.write_bytes(b"")
    assert session(sess.osdi) is sess
    with pytest.raises(NgspiceError, match="cannot load"):
        session(other)


def test_a_singular_op_that_gmin_stepping_completed_is_no_error_only_where_the_deck_says_so():
    from wirereduce.sim.ngspice import _errors
    recovered = ["stderr Warning: singular matrix:  check node n.xsink8.n28#t", "stdout Note: Starting dynamic gmin stepping",
                 "stdout Note: Dynamic gmin stepping completed", "stdout Doing analysis at TEMP = 125.000000"]
    assert _errors(recovered, gmin_recovers=True) == []
    assert _errors(recovered) and "singular matrix" in _errors(recovered)[0]          # the characteriser's decks
    stuck = recovered[:2] + ["stderr Error: Transient op failed, timestep too small"]
    got = _errors(stuck, gmin_recovers=True)
    assert any("singular matrix" in e for e in got) and any("timestep too small" in e for e in got)
