"""Linear playback of playback.py, by hand and in ngspice."""
import io
import json
import math
import re
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from wirereduce.circuit import Element, Net, Sink
from wirereduce.options import resolve_corner
from wirereduce.kit import get_kit
from wirereduce.libread import LibertyReadError, library_path, pin_capacitance
from wirereduce.nets.case import record_file_hashes
from wirereduce.playback import (PlaybackError, compare, floor_share, format_table, linear_jobs, measure_linear,
                                 play, playback_rows, ratio, read_case, thevenin_kohm, worst)
from wirereduce.sim import cache as cache_mod
from wirereduce.sim.measure import MeasureError
from wirereduce.sim.pool import run
from wirereduce.spice import write_spice

LN2 = math.log(2)
DFF = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def corner():
    return resolve_corner(get_kit("asap7"), "ss_hot", None, None)


# ratio, worst and floor share
def _row(sink, flat_d, model_d, flat_s=100.0, model_s=100.0, model="m"):
    key = {"case": "c", "corner": "ss_hot", "sink": sink, "edge": "rise", "slew_ps": 20.0, "cload_ff": 0.0}
    return (dict(key, model="flat", delay_ps=flat_d, pin_slew_ps=flat_s),
            dict(key, model=model, delay_ps=model_d, pin_slew_ps=model_s))


def test_ratio_at_the_floor_and_the_percentage():
    # 40 ps: 5 % is 2 ps, the floor and the percentage tie; the floor is not counted as the larger term
    r = ratio(40.0, 42.0)
    assert r["bound_ps"] == 2.0 and r["ratio"] == pytest.approx(1.0) and not r["floor"]
    r = ratio(39.9, 41.9)        # 5 % is 1.995 ps: the floor bounds
    assert r["bound_ps"] == 2.0 and r["ratio"] == pytest.approx(1.0) and r["floor"]
    r = ratio(40.1, 42.1)        # 5 % is 2.005 ps: the percentage bounds
    assert r["bound_ps"] == pytest.approx(2.005) and r["ratio"] == pytest.approx(2.0 / 2.005) and not r["floor"]
    assert ratio(40.0, 38.0)["error_ps"] == -2.0 and ratio(40.0, 38.0)["ratio"] == pytest.approx(1.0)
    rows = compare(*zip(*[_row("a", 40.0, 42.0), _row("b", 39.9, 41.9), _row("c", 40.1, 42.1)]))
    assert [r["figure"] for r in rows] == ["delay", "slew"] * 3
    # delays: the floor bounds at 39.9 ps only; slews of 100 ps: the percentage (5 ps) bounds
    assert floor_share(rows) == pytest.approx(1 / 6)


@pytest.mark.parametrize("ratios, index", [([0.5, 2.0], 1), ([2.0, 0.5], 0), ([1.0, 1.0], 0), ([0.1, 3.0, 3.0], 1)])
def test_worst_takes_the_largest_ratio_and_the_first_on_a_tie(ratios, index):
    rows = [{"ratio": x, "sink": "s%d" % k, "edge": "rise", "figure": "delay"} for k, x in enumerate(ratios)]
    assert worst(rows) is rows[index]


@pytest.mark.parametrize("ratios", [[float("nan"), 1.0, 2.0], [1.0, 2.0, float("nan")], [float("inf"), 1.0]])
def test_worst_fails_on_nan_first_or_last(ratios):
    rows = [{"ratio": x, "sink": "s%d" % k, "edge": "rise", "figure": "delay"} for k, x in enumerate(ratios)]
    with pytest.raises(PlaybackError, match="not a finite number"):
        worst(rows)


def test_no_rows_give_no_worst_and_no_share():
    with pytest.raises(PlaybackError, match="no compared values"):
        worst([])
    with pytest.raises(PlaybackError, match="no compared values"):
        floor_share([])
    with pytest.raises(PlaybackError, match="no rows"):
        compare([], [])


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("side", ["flat", "model"])
def test_compare_fails_on_nan_first_and_last(where, side):
    pairs = [_row("a", 40.0, 41.0), _row("b", 50.0, 52.0), _row("c", 60.0, 61.0)]
    flat, model = [list(x) for x in zip(*pairs)]
    rows = flat if side == "flat" else model
    rows[0 if where == "first" else -1]["pin_slew_ps" if where == "last" else "delay_ps"] = float("nan")
    with pytest.raises(PlaybackError, match="%s value nan is not a finite number" % side):
        compare(flat, model)


def test_compare_fails_on_a_point_on_one_side_or_given_twice():
    flat, model = [list(x) for x in zip(_row("a", 40.0, 41.0), _row("b", 50.0, 52.0))]
    with pytest.raises(PlaybackError, match="on one side only"):
        compare(flat, model[:1])
    with pytest.raises(PlaybackError, match="on one side only"):
        compare(flat[:1], model)
    with pytest.raises(PlaybackError, match="flat rows give the point .* twice"):
        compare(flat + flat[:1], model)


def test_format_table_has_units_in_its_headers():
    text = format_table(compare(*zip(_row("a", 40.0, 42.0), _row("b", 0.0, 1.0))))
    head = text.splitlines()[1]
    for col in ("slew (ps)", "cload (fF)", "flat (ps)", "model (ps)", "error (ps)", "error (%)", "bound (ps)",
                "ratio"):
        assert col in head
    assert "   5.00" in text                       # 2 ps of 40 ps
    assert re.search(r"\s-\s+2\.000\s+0\.500$", text.splitlines()[5])   # flat 0: no percentage
    with pytest.raises(PlaybackError):
        format_table([])


# driver Thevenin resistance
# two `when` states give cell_rise and two give cell_fall, and the slowest state differs from point to point,
# so the table read is neither state's alone (loads 1, 3, 6 fF, slews 10, 20, 40 ps, no two corners equal)
ICG_LIB = """library (icg) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (t3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 3, 6");
  }
  cell (ICGx2_ASAP7_75t_SL) {
    pin (CLK) { direction : input; rise_capacitance : 2; fall_capacitance : 2; }
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        when : "ENA & !SE";
        cell_rise (t3) { values ("10, 12, 15", "11, 14, 18", "13, 17, 23"); }
        cell_fall (t3) { values ("8, 11, 16", "9, 13.4, 19", "11, 16, 24"); }
      }
      timing () {
        related_pin : "CLK";
        when : "!ENA & SE";
        cell_rise (t3) { values ("9, 13, 14", "12, 13, 17", "12.5, 19, 22"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        when : "!ENA & !SE";
        cell_fall (t3) { values ("8.5, 10, 17", "9.5, 12, 20", "10, 17.5, 25"); }
      }
      timing () {
        related_pin : "ENA";
        cell_rise (t3) { values ("90, 91, 92", "93, 94, 95", "96, 97, 98"); }
      }
    }
  }
}
"""


def _icg(tmp_path, text=ICG_LIB):
    (tmp_path / "ss_hot").mkdir(exist_ok=True)
    path = tmp_path / "ss_hot" / "ICGx2_ASAP7_75t_SL.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edge, slew, d0, d1", [
    # rise, slowest state per point: 10 ps row (10, 13), 20 ps row (12, 14), 40 ps row (13, 19)
    ("rise", 30.0, (12 + 13) / 2, (14 + 19) / 2),     # off the grid, in the last interval: halfway
    ("rise", 20.0, 12.0, 14.0),                         # on a grid row
    ("rise", 40.0, 13.0, 19.0),                         # the last row: the limit
    ("rise", 10.0, 10.0, 13.0),                         # the first row
    ("rise", 35.0, 12 + 0.75 * (13 - 12), 14 + 0.75 * (19 - 14)),
    # fall, slowest state per point: 20 ps row (9.5, 13.4), 40 ps row (11, 17.5)
    ("fall", 30.0, (9.5 + 11) / 2, (13.4 + 17.5) / 2),
    ("fall", 20.0, 9.5, 13.4)])
def test_thevenin_against_a_hand_calculation(tmp_path, edge, slew, d0, d1):
    _icg(tmp_path)
    # R_th = (d(3 fF) - d(1 fF)) / (3 - 1) fF / ln 2, in ps/fF = kohm
    assert thevenin_kohm("ss_hot", edge, slew, tmp_path) == pytest.approx((d1 - d0) / 2.0 / LN2, rel=1e-12)


def test_thevenin_is_not_one_state_alone(tmp_path):
    _icg(tmp_path)
    # at 30 ps, rise: the first state alone gives (15.5 - 12) / 2, the second (16 - 12.25) / 2
    got = thevenin_kohm("ss_hot", "rise", 30.0, tmp_path) * 2 * LN2
    assert got == pytest.approx(4.0) and got not in (pytest.approx(3.5), pytest.approx(3.75))


@pytest.mark.parametrize("slew", [40.0001, 9.9999])
def test_thevenin_slew_just_past_the_table_fails(tmp_path, slew):
    path = _icg(tmp_path)
    with pytest.raises(PlaybackError, match=re.escape(str(path)) + ".*outside the table's slews 10..40 ps"):
        thevenin_kohm("ss_hot", "rise", slew, tmp_path)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("cell_fall", "fall_transition"), "no cell_fall table related to CLK"),
    (lambda t: t.replace("pin (GCLK)", "pin (GCLK2)"), "cell ICGx2_ASAP7_75t_SL has no pin GCLK"),
    (lambda t: t.replace('related_pin : "CLK";', 'related_pin : "SE";'), "no timing group with related_pin CLK"),
    (lambda t: t.replace('"1ps"', '"1ns"'), "time unit '1ns' is not 1ps"),
    (lambda t: t.replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition"),
     "has variables"),
    (lambda t: t.replace('"8, 11, 16"', '"8, 11, 1x"'), r":18: values value '1x' is not a number"),
])
def test_thevenin_missing_or_garbled_table_fails_naming_the_file(tmp_path, edit, words):
    path = _icg(tmp_path, edit(ICG_LIB))
    with pytest.raises(LibertyReadError, match=re.escape(str(path)) + ".*" + words):
        thevenin_kohm("ss_hot", "fall", 20.0, tmp_path)


def test_thevenin_missing_file_and_bad_arguments_fail(tmp_path):
    with pytest.raises(LibertyReadError, match=re.escape(str(tmp_path / "ss_hot" / "ICGx2_ASAP7_75t_SL.lib"))):
        thevenin_kohm("ss_hot", "rise", 20.0, tmp_path)
    _icg(tmp_path)
    with pytest.raises(PlaybackError, match="edge 'up'"):
        thevenin_kohm("ss_hot", "up", 20.0, tmp_path)
    with pytest.raises(PlaybackError, match="not a finite number"):
        thevenin_kohm("ss_hot", "rise", float("nan"), tmp_path)


def test_thevenin_of_a_table_whose_delay_falls_with_load_fails(tmp_path):
    _icg(tmp_path, ICG_LIB.replace('"11, 14, 18"', '"11, 10, 18"').replace('"12, 13, 17"', '"12, 11, 17"'))
    with pytest.raises(PlaybackError, match="does not grow from 1 to 3 fF"):
        thevenin_kohm("ss_hot", "rise", 20.0, tmp_path)


def test_thevenin_of_the_committed_driver_is_a_few_kohm():
    r = {e: thevenin_kohm("ss_hot", e, 20.0) for e in ("rise", "fall")}
    assert 1.0 < r["rise"] < 10.0 and 1.0 < r["fall"] < 10.0


# one-segment RC net
R_NET, C_NET, CLOAD = 0.5, 10.0, 1.0       # kohm, fF, fF


def _rc_case(folder, c_net=C_NET, name="rc"):
    folder.mkdir(parents=True, exist_ok=True)
    net = Net(name=name, driver="drv:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
              sinks=[Sink("s0:CLK", "s0", DFF, "CLK")],
              elements=[Element("R", "R1", "drv:GCLK", "s0:CLK", R_NET), Element("C", "C1", "s0:CLK", "0", c_net)])
    write_spice(net, folder / "net.sp")
    (folder / "net.json").write_text(json.dumps({
        "net": name, "driver": {"cell": net.driver_cell, "pin": net.driver},
        "sinks": [{"cell": DFF, "instance": "s0", "pin": "s0:CLK"}], "ports": net.ports}, indent=1, sort_keys=True) + "\n")
    record_file_hashes(folder, ("net.sp",))
    return folder


def ramp_rc(u, tau, ramp):
    """Closed form: a ramp of full swing 1 over `ramp` ps into R C (tau = R C), u ps after it starts:
    v(u) = (u - tau (1 - e^(-u/tau))) / ramp                        for 0 <= u <= ramp,
    v(u) = 1 - (tau / ramp) (e^(ramp/tau) - 1) e^(-u/tau)           for u >= ramp."""
    if u <= ramp:
        return (u - tau * (1 - math.exp(-u / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-u / tau)


def test_one_rc_point_against_the_closed_form_and_ngspice_meas(tmp_path, corner):
    from wirereduce.sim.ngspice import session

    case = _rc_case(tmp_path / "rc")
    slew = 20.0
    job = linear_jobs(case, {"flat": None}, corner, [slew], [CLOAD])[0]
    assert [p.spec["edge"] for p in job.points] == ["rise", "fall"]
    for pt in job.points:
        # t_stop = t_start + ramp + 10 (R_th C_tot + T_D,max); one segment: T_D = R1 C_tot at the sink
        e = pt.spec["edge"]
        c_tot = C_NET + pin_capacitance(library_path("ss_hot", DFF), DFF, "CLK")[e] + CLOAD
        want = 10.0 + slew / 0.8 + 10 * (thevenin_kohm("ss_hot", e, slew) + R_NET) * c_tot
        assert pt.spec["t_stop"] * 1e12 == pytest.approx(want, rel=1e-12)
        assert pt.tran[2] == "2p"           # tmax = min(2 ps, slew / 5)
    sess = session()        # this process's own session; the pool below runs in its own workers
    sess.load_deck(job.text, job.name)
    figures = []
    for pt in job.points:
        edge = pt.spec["edge"]
        for key, value in pt.params.items():
            sess.command("alterparam %s=%s" % (key, value))
        sess.command("reset")
        sess.command("tran %s %s 0 %s" % pt.tran)
        vecs = {v: sess.vector(v) for v in ["time"] + pt.vectors}
        got = measure_linear(vecs, pt.spec)
        figures.append(got)
        # ngspice's own .meas on the same run: thresholds 50 % and 10/90 % of 0.63 V
        d = "RISE=1" if edge == "rise" else "FALL=1"
        lo, hi = (0.063, 0.567) if edge == "rise" else (0.567, 0.063)
        out = sess.command("meas tran dly TRIG v(src) VAL=0.315 %s TARG v(s0__clk) VAL=0.315 %s" % (d, d))
        out += sess.command("meas tran sl TRIG v(s0__clk) VAL=%g %s TARG v(s0__clk) VAL=%g %s" % (lo, d, hi, d))
        sess.command("destroy all")
        meas = {m.group(1): float(m.group(2)) * 1e12 for m in
                (re.search(r"\b(dly|sl)\s*=\s*(\S+)", ln) for ln in out) if m}
        assert got["d_%s_s0__CLK" % edge] == pytest.approx(meas["dly"], abs=0.01)
        assert got["s_%s_s0__CLK" % edge] == pytest.approx(meas["sl"], abs=0.01)
        # closed form with R = R_th + R1 and C = C1 + pin capacitance + cload, read afresh
        r = thevenin_kohm("ss_hot", edge, slew) + R_NET
        c = C_NET + pin_capacitance(library_path("ss_hot", DFF), DFF, "CLK")[edge] + CLOAD
        tau, ramp = r * c, slew / 0.8
        cross = {x: brentq(lambda u: ramp_rc(u, tau, ramp) - x, 0.0, ramp + 50 * tau, xtol=1e-9)
                 for x in (0.1, 0.5, 0.9)}
        # the gap is ngspice's integration error at tmax = min(2 ps, slew/5) = 2 ps, about 0.02-0.05 ps here
        assert got["d_%s_s0__CLK" % edge] == pytest.approx(cross[0.5] - ramp / 2, abs=0.1)
        assert got["s_%s_s0__CLK" % edge] == pytest.approx(cross[0.9] - cross[0.1], abs=0.1)
    # the same deck on the pool gives the same figures
    res = run([job], 2, tmp_path / "runs", cache_mod.Cache(tmp_path / "cache"), out=io.StringIO())[job.name]
    assert [r.figures for r in res] == [pytest.approx(f, abs=1e-9) for f in figures]


# equal and doubled models
def _model_file(folder, name, scale_c):
    text = (folder / "net.sp").read_text()
    out = []
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[0][0] in "Cc":
            line = "%s %s %s %r" % (w[0], w[1], w[2], float(w[3]) * scale_c)
        out.append(line)
    text = "\n".join(out) + "\n"
    old = re.search(r"^\.subckt (\S+)", text, re.M).group(1)
    text = re.sub(r"^(\.subckt|\.ends) %s\b" % old, r"\1 %s" % name, text, flags=re.M)
    path = folder / ("%s.sp" % name)
    path.write_text(text)
    return path, name


def test_equal_model_gives_zero_error_and_doubled_capacitance_fails_the_bound(tmp_path, corner):
    case = tmp_path / "ht1"
    shutil.copytree("tests/cases/ht1", case)
    models = {"flat": None, "copy": _model_file(case, "clk_copy", 1.0), "double_c": _model_file(case, "clk_x2", 2.0)}
    jobs = linear_jobs(case, models, corner, [20.0], [2.0])
    assert len(jobs) == 3 and all(len(j.points) == 2 for j in jobs)
    out = io.StringIO()
    rows = play(jobs, 2, tmp_path / "runs", cache_mod.Cache(tmp_path / "cache"), out=out)
    assert "6 to run" in out.getvalue()
    same = compare(rows["flat"], rows["copy"])
    assert len(same) == 4 * 2 * 2          # 4 sinks, 2 edges, delay and slew
    assert all(r["error_ps"] == 0.0 and r["ratio"] == 0.0 for r in same)
    assert {r["sink"] for r in same} == {"s0:CLK", "s1:CLK", "s2:CLK", "s3:CLK"}
    double = compare(rows["flat"], rows["double_c"])
    assert all(r["ratio"] > 1.0 and r["error_ps"] > 0 for r in double)
    assert worst(double)["ratio"] > 1.0
    # a second play takes every point from the cache
    out = io.StringIO()
    again = play(jobs, 2, tmp_path / "runs", cache_mod.Cache(tmp_path / "cache"), out=out)
    assert "0 to run, 6 from the cache" in out.getvalue() and again == rows


def test_a_changed_model_byte_changes_the_key_and_the_flat_keys_stay(tmp_path, corner):
    case = _rc_case(tmp_path / "rc")
    model = _model_file(case, "rc_m", 1.0)
    a = linear_jobs(case, {"flat": None, "m": model}, corner, [20.0], [0.0])
    model[0].write_text(model[0].read_text().replace("R1 ", "R1x "))
    b = linear_jobs(case, {"flat": None, "m": model}, corner, [20.0], [0.0])
    assert [p.key for p in a[0].points] == [p.key for p in b[0].points]
    assert not set(p.key for p in a[1].points) & set(p.key for p in b[1].points)


# measurement failures
def _vectors(sink_top=0.63, slew=20.0):
    t = np.linspace(0.0, 400e-12, 4001)
    ramp = slew / 0.8 * 1e-12
    src = np.clip((t - 10e-12) / ramp, 0, 1) * 0.63
    sink = np.clip((t - 30e-12) / (2 * ramp), 0, 1) * sink_top
    return {"time": t, "src": src, "s0__clk": sink}


SPEC = {"edge": "rise", "slew_ps": 20.0, "cload_ff": 0.0, "vdd": 0.63, "v0": 0.0, "v1": 0.63, "t_stop": 400e-12,
        "settle_at_end": True,
        "thresholds": {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                       "slew_lower_rise": 0.1, "slew_upper_rise": 0.9, "slew_lower_fall": 0.1,
                       "slew_upper_fall": 0.9, "slew_derate": 1.0},
        "rth_kohm": 3.0, "sinks": [["s0__CLK", "s0__clk"]]}


def test_measure_linear_figures_and_failures():
    got = measure_linear(_vectors(), SPEC)
    # source 50 % at 10 + 12.5 ps; sink 50 % at 30 + 25 ps; sink slew 0.8 x 50 ps
    assert got == {"d_rise_s0__CLK": pytest.approx(55.0 - 22.5), "s_rise_s0__CLK": pytest.approx(40.0)}
    with pytest.raises(MeasureError, match="no rising crossing"):      # stops below 50 %
        measure_linear(_vectors(sink_top=0.3), SPEC)
    # crosses 90 % but ends 0.03 V (4.8 %) short of vdd: a flat run fails, a model run is measured
    with pytest.raises(MeasureError, match=r"s0__CLK at the end of the rise run: 0.6 V .* \(not settled\)"):
        measure_linear(_vectors(sink_top=0.6), SPEC)
    assert set(measure_linear(_vectors(sink_top=0.6), dict(SPEC, settle_at_end=False))) == set(got)
    with pytest.raises(MeasureError, match="not the point's slew"):    # a deck and a point that disagree
        measure_linear(_vectors(slew=20.1), SPEC)
    with pytest.raises(MeasureError, match="before t_stop"):           # a run shorter than its point
        measure_linear(_vectors(), dict(SPEC, t_stop=400.01e-12))
    assert measure_linear(_vectors(), dict(SPEC, t_stop=400.0009e-12)) == got
    start = _vectors()
    start["s0__clk"] = start["s0__clk"] + 0.007      # 1.1 % of vdd above v0 before the edge
    with pytest.raises(MeasureError, match="before the rise edge"):
        measure_linear(start, dict(SPEC, settle_at_end=False))


# unreadable cases and models
@pytest.mark.parametrize("missing", ["net.json", "net.sp"])
def test_a_missing_case_file_fails_naming_it(tmp_path, corner, missing):
    case = _rc_case(tmp_path / "rc")
    (case / missing).unlink()
    with pytest.raises(PlaybackError, match=re.escape(str(case / missing)) + ": no such file"):
        linear_jobs(case, {"flat": None}, corner, [20.0], [0.0])


@pytest.mark.parametrize("text, words", [
    ('{"net": "rc", ', "not read as JSON"),
    ('[1, 2]', "the record has no net"),
    ('{"net": "rc", "driver": {"cell": "ICGx2_ASAP7_75t_SL"}, "sinks": [], "ports": []}', "driver has no pin"),
    ('{"net": "rc", "driver": {"cell": "ICGx2_ASAP7_75t_SL", "pin": "drv:GCLK"}, "sinks": [], "ports": []}',
     "the net has no sinks"),
    ('{"net": "rc", "driver": {"cell": "ICGx2_ASAP7_75t_SL", "pin": "drv:GCLK"}, '
     '"sinks": [{"cell": "DLLx1_ASAP7_75t_R", "instance": "s0", "pin": "s0:CLK"}], "ports": ["drv:GCLK", "s0:CLK"]}',
     "name different sinks"),
])
def test_a_garbled_net_json_fails_naming_it(tmp_path, text, words):
    case = _rc_case(tmp_path / "rc")
    (case / "net.json").write_text(text)
    with pytest.raises(PlaybackError, match=re.escape(str(case / "net.json")) + ".*" + words):
        read_case(case)


def test_a_model_with_other_ports_or_no_subcircuit_fails_naming_its_file(tmp_path, corner):
    case = _rc_case(tmp_path / "rc")
    path, name = _model_file(case, "rc_m", 1.0)
    with pytest.raises(PlaybackError, match=re.escape(str(path)) + ": no subcircuit rc_other"):
        linear_jobs(case, {"m": (path, "rc_other")}, corner, [20.0], [0.0])
    path.write_text(path.read_text().replace(".subckt rc_m drv__GCLK s0__CLK", ".subckt rc_m s0__CLK drv__GCLK"))
    with pytest.raises(PlaybackError, match=re.escape(str(path)) + ": subcircuit rc_m has ports s0__CLK drv__GCLK"):
        linear_jobs(case, {"m": (path, name)}, corner, [20.0], [0.0])
    with pytest.raises(PlaybackError, match=re.escape(str(tmp_path / "none.sp")) + ": no such file"):
        linear_jobs(case, {"m": (tmp_path / "none.sp", name)}, corner, [20.0], [0.0])
    with pytest.raises(PlaybackError, match="label flat plays .*net.sp"):
        linear_jobs(case, {"flat": (path, name)}, corner, [20.0], [0.0])
    with pytest.raises(PlaybackError, match="model m: give"):
        linear_jobs(case, {"m": str(path)}, corner, [20.0], [0.0])
    assert len(linear_jobs(case, {"flat": (case / "net.sp", "rc")}, corner, [20.0], [0.0])[0].points) == 2


@pytest.mark.parametrize("slews, loads, words", [([0.0], [0.0], "slew"), ([20.0], [-1.0], "cload"),
                                                 ([], [0.0], "no slew"), ([float("nan")], [0.0], "slew")])
def test_bad_slews_and_loads_fail(tmp_path, corner, slews, loads, words):
    case = _rc_case(tmp_path / "rc")
    with pytest.raises(PlaybackError, match=words):
        linear_jobs(case, {"flat": None}, corner, slews, loads)


def test_a_failed_point_fails_the_rows(tmp_path, corner):
    case = _rc_case(tmp_path / "rc")
    job = linear_jobs(case, {"flat": None}, corner, [20.0], [0.0])[0]
    # a stop time past the ramp (10 + 25 ps) but before the sink (tau about 40 ps) gets to 90 %: the rise
    # point fails, and with it the job's rows
    job.points[0].spec["t_stop"] = 60e-12
    job.points[0].tran = (job.points[0].tran[0], "60p", job.points[0].tran[2])
    res = run([job], 2, tmp_path / "runs", None, out=io.StringIO())[job.name]
    assert not res[0].ok and res[1].ok
    with pytest.raises(PlaybackError, match=r"1 of 2 points failed: point 0: .*s0__CLK rise slew: no rising"):
        playback_rows(job, res)
