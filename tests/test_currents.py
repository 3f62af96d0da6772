"""Supply currents of currents.py, checked by hand and against ngspice's `.meas` on one run."""
import io
import re
from pathlib import Path

import numpy as np
import pytest

from wirereduce import currents as cu
from wirereduce.pwlfile import read_current_file
from wirereduce.sim.measure import MeasureError
from wirereduce.sim.pool import Result

from conftest import meas_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ck_currents"


def two_pulses(first: float, second: float, step: float = 0.25):
    """Two Gaussian pulses (mA) at 100 and 250 ps, 8 and 12 ps wide, after a small dip, ending at exactly zero."""
    t = np.arange(0.0, 400.0 + step / 2, step)
    i = (first * np.exp(-((t - 100) / 8) ** 2) + second * np.exp(-((t - 250) / 12) ** 2)
         - 0.1 * max(first, second) * np.exp(-((t - 80) / 4) ** 2))
    i[0] = i[-1] = 0.0
    return t, i


# compaction
@pytest.mark.parametrize("first, second", [(1.0, 0.4), (0.4, 1.0)])
def test_compaction_keeps_the_larger_pulse_s_peak_and_the_charge_in_both_orders(first, second):
    t, i = two_pulses(first, second)
    tc, ic = cu.compact(t, i)
    e = cu.check_compaction(t, i, tc, ic)
    assert e["peak_raw_ma"] == pytest.approx(1.0, abs=1e-3) and e["peak_ma"] == e["peak_raw_ma"]
    assert e["peak_err"] == 0.0
    assert e["charge_err"] < 1e-3 and e["deviation"] <= 0.012
    assert 5 <= len(tc) <= cu.MAX_POINTS and len(tc) < len(t) / 10
    assert tc[0] == t[0] and tc[-1] == t[-1] and ic[0] == 0.0 and ic[-1] == 0.0
    # the larger pulse's peak is a breakpoint, at its own time
    assert tc[int(np.argmax(ic))] == t[int(np.argmax(i))]


@pytest.mark.parametrize("first, second", [(1.0, 0.4), (0.4, 1.0)])
def test_a_compaction_that_drops_the_larger_peak_fails_in_both_orders(first, second):
    t, i = two_pulses(first, second)
    big = int(np.argmax(i))
    ic = i.copy()
    ic[big - 40:big + 41] = np.minimum(ic[big - 40:big + 41], 0.95)     # the larger pulse cut at 0.95 mA
    with pytest.raises(MeasureError, match="peak"):
        cu.check_compaction(t, i, t, ic, max_points=len(t))


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_charge_and_peak_just_inside_and_just_past_one_percent(scale, passes):
    t, i = two_pulses(1.0, 0.4)
    ic = i * scale                              # charge and peak both off by |scale - 1|
    if passes:
        e = cu.check_compaction(t, i, t, ic, max_points=len(t))
        assert e["charge_err"] == pytest.approx(abs(scale - 1), rel=1e-9)
        assert e["peak_err"] == pytest.approx(abs(scale - 1), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match=r"charge .* %\); peak"):
            cu.check_compaction(t, i, t, ic, max_points=len(t))


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_peak_alone_just_inside_and_just_past_one_percent(share, passes):
    t, i = two_pulses(0.4, 1.0)
    ic = i.copy()
    ic[int(np.argmax(i))] *= 1 + share          # one sample of 0.25 ps: the charge moves by far under 1 %
    if passes:
        assert cu.check_compaction(t, i, t, ic, max_points=len(t))["peak_err"] == pytest.approx(share, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="peak") as err:
            cu.check_compaction(t, i, t, ic, max_points=len(t))
        assert "charge" not in str(err.value)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_charge_alone_just_inside_and_just_past_one_percent(share, passes):
    t, i = two_pulses(1.0, 0.4)
    small = (t > 200) & (t < 300)               # the smaller pulse alone is scaled: the peak stays
    q, q_small = cu.charge(t, i), cu.charge(t, np.where(small, i, 0.0))
    ic = np.where(small, i * (1 + share * q / q_small), i)
    if passes:
        e = cu.check_compaction(t, i, t, ic, max_points=len(t))
        assert e["charge_err"] == pytest.approx(share, rel=1e-3) and e["peak_err"] == 0.0
    else:
        with pytest.raises(MeasureError, match="charge") as err:
            cu.check_compaction(t, i, t, ic, max_points=len(t))
        assert "peak" not in str(err.value)


def test_compaction_stops_at_the_breakpoint_limit():
    rng = np.random.default_rng(7)
    t = np.arange(0.0, 500.0, 0.5)
    i = np.abs(np.sin(t / 3.0)) + 0.3 * rng.random(len(t))    # ripple no 64 knots follow within 1 %
    i[0] = i[-1] = 0.0
    tc, ic = cu.compact(t, i)
    assert len(tc) == cu.MAX_POINTS
    tc, ic = cu.compact(t, i, max_points=10)
    assert len(tc) == 10
    with pytest.raises(MeasureError, match="at least 3"):
        cu.compact(t, i, max_points=2)


def test_more_breakpoints_than_the_limit_fail_the_check():
    t, i = two_pulses(1.0, 0.4)
    with pytest.raises(MeasureError, match="1601 breakpoints, more than 64"):
        cu.check_compaction(t, i, t, i)
    assert cu.check_compaction(t, i, t, i, max_points=len(t))["charge_err"] == 0.0


@pytest.mark.parametrize("bad", ["nan", "decreasing", "length", "no charge"])
def test_garbled_waveforms_fail(bad):
    t, i = two_pulses(1.0, 0.4)
    if bad == "nan":
        i = i.copy()
        i[50] = np.nan
    elif bad == "decreasing":
        t = t.copy()
        t[10] = t[9]
    elif bad == "length":
        i = i[:-1]
    else:
        i = -i
    with pytest.raises(MeasureError):
        cu.check_compaction(t, i, t, i, max_points=len(t))
    if bad != "no charge":
        with pytest.raises(MeasureError):
            cu.compact(t, i)


# window clip
def quiet_run(extra_at=None, extra=0.0):
    """A run of 0..900 ps: zero but one pulse of peak 1.0 mA from 110 to 140 ps; `extra` mA at `extra_at` ps."""
    t = np.arange(0.0, 900.25, 0.5)
    i = np.where((t > 110) & (t < 140), np.sin(np.pi * (t - 110) / 30), 0.0)
    if extra_at is not None:
        i[int(np.searchsorted(t, extra_at))] = extra
    return t, i


def test_window_runs_from_the_point_before_the_first_active_sample_to_the_point_after_the_last():
    t, i = quiet_run()
    tw, iw = cu.clip_window(t, i, [(20, 100), (800, 900)])
    thr = cu.CLIP_SHARE * 1.0
    active = t[np.abs(i) > thr]
    assert tw[0] == t[np.searchsorted(t, active[0]) - 1] and tw[-1] == t[np.searchsorted(t, active[-1]) + 1]
    assert iw[0] == 0.0 and iw[-1] == 0.0 and 110 <= tw[0] < 111 and 139 < tw[-1] <= 140


@pytest.mark.parametrize("where", [50.0, 850.0])
@pytest.mark.parametrize("value, passes", [(1e-3, True), (1.0001e-3, False), (-1e-3, True), (-1.0001e-3, False)])
def test_quiet_spans_take_the_threshold_and_fail_just_past_it(where, value, passes):
    t, i = quiet_run(where, value)
    if passes:
        tw, _ = cu.clip_window(t, i, [(20, 100), (800, 900)])
        assert 110 <= tw[0] < 111
    else:
        with pytest.raises(MeasureError, match="not quiet in %s" % ("20..100" if where < 100 else "800..900")):
            cu.clip_window(t, i, [(20, 100), (800, 900)])


def test_activity_at_the_run_s_ends_or_no_activity_fails():
    t, i = quiet_run()
    with pytest.raises(MeasureError, match="no current above the leakage"):
        cu.clip_window(t, np.zeros_like(i), [(20, 100)])
    j = i.copy()
    j[-1] = 0.5
    with pytest.raises(MeasureError, match="run's last point"):
        cu.clip_window(t, j, [(20, 100)])
    with pytest.raises(MeasureError, match="no time point in the quiet span"):
        cu.clip_window(t, i, [(1000, 1100)])


# PWL file
def header_for(t, i, tc, ic):
    e = cu.check_compaction(t, i, tc, ic)
    return dict(e, cell="DFFHQNx1_ASAP7_75t_R", corner="ss_hot (SS, 0.63 V, 125 C)",
                command="wirereduce currents --corner ss_hot --out x", stimulus="hand-made", t50_ps=112.5,
                leakage_ma=7.3e-6, charge_outside_fc=1e-4)


def test_the_pwl_file_reads_back(tmp_path):
    t, i = two_pulses(1.0, 0.4)
    tc, ic = cu.compact(t, i)
    text, written = cu.pwl_text(header_for(t, i, tc, ic), tc, ic)
    path = tmp_path / "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl"
    path.write_text(text)
    back = read_current_file(path)
    assert back.header["cell"] == "DFFHQNx1_ASAP7_75t_R" and back.header["command"].startswith("wirereduce currents")
    assert back.leakage_ma == 7.3e-6 and back.charge_fc == pytest.approx(written["charge_fc"], rel=1e-8)
    np.testing.assert_allclose(back.times_ps, tc, rtol=1e-8, atol=1e-9)
    np.testing.assert_allclose(back.currents_ma, ic, rtol=1e-8, atol=1e-12)
    data = [ln for ln in text.splitlines() if not ln.startswith("#")]
    assert all(re.fullmatch(r"\S+ \S+", ln) for ln in data) and len(data) == len(tc)
    assert "# columns: TIME_PS CURRENT_MA" in text and "leakage_ma: 7.3e-06" in text


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("\n100", "\n100 x 3", 1), "is not a line 'TIME_PS CURRENT_MA'"),
    (lambda s: s.replace("# leakage_ma:", "# leak:"), "header lacks leakage_ma"),
    (lambda s: s.rstrip("\n").rsplit("\n", 1)[0] + "\n", "does not start and end at zero"),
    (lambda s: s.replace("charge_fc: before", "charge_fc: before 1 after 9 x"), "differs from the header"),
    (lambda s: "\n".join(ln for ln in s.splitlines() if ln.startswith("#")) + "\n0 0\n", "1 points"),
])
def test_a_garbled_pwl_file_fails_naming_the_file(tmp_path, edit, message):
    t, i = two_pulses(1.0, 0.4)
    tc, ic = cu.compact(t, i)
    text, _ = cu.pwl_text(header_for(t, i, tc, ic), tc, ic)
    path = tmp_path / "x.pwl"
    path.write_text(edit(text))
    with pytest.raises(cu.CurrentsError, match=re.escape(str(path))) as err:
        read_current_file(path)
    assert message in str(err.value)


def test_decreasing_time_missing_file_and_non_utf8_fail(tmp_path):
    head = "# cell: C\n# corner: ss\n# command: c\n# leakage_ma: 0\n# charge_fc: after 0\n# peak_ma: after 0\n" \
           "# breakpoints: 3\n"
    path = tmp_path / "x.pwl"
    path.write_text(head + "0 0\n5 1\n4 0\n")
    with pytest.raises(cu.CurrentsError, match=r"x.pwl:10: time 4 ps is before"):
        read_current_file(path)
    with pytest.raises(cu.CurrentsError, match="cannot be read"):
        read_current_file(tmp_path / "none.pwl")
    path.write_bytes(head.encode() + b"0 0\n1 \xff\n")
    with pytest.raises(cu.CurrentsError, match=r"x.pwl:9: not UTF-8"):
        read_current_file(path)


def test_the_committed_currents_read_back():
    """The ten files of tests/cases/ck_currents: each reads, names its cell and corner, stays within 1 %."""
    names = sorted(p.name for p in CASES.glob("*.pwl"))
    assert names == sorted("%s.%s.pwl" % (c, k) for c in cu.SINK_CELLS for k in ("ss", "ss_hot"))
    for name in names:
        f = read_current_file(CASES / name)
        cell, corner = name.split(".")[:2]
        assert f.header["cell"] == cell and f.header["corner"].split()[0] == corner
        assert f.header["command"].startswith("wirereduce currents --corner %s" % corner)
        assert 2 <= len(f.times_ps) <= cu.MAX_POINTS
        for key in ("charge_fc", "peak_ma"):
            err = float(re.search(r"error_pct (\S+)", f.header[key]).group(1))
            assert 0 <= err <= 100 * cu.LIMIT


# deck inputs and run plumbing
def test_an_input_with_no_stated_level_or_a_cell_that_is_no_sink_fails(tmp_path):
    with pytest.raises(cu.CurrentsError, match="inputs SN have no level"):
        cu.side_levels("X", ["CLK", "D", "SN"])
    assert cu.side_levels("X", ["CLK", "D", "RESETN", "SETN"]) == {"D": 0, "RESETN": 1, "SETN": 1}
    with pytest.raises(cu.CurrentsError, match="INVx1_ASAP7_75t_R is no sink cell"):
        cu.run_currents("ss", tmp_path, 1, cells=["INVx1_ASAP7_75t_R"], build=tmp_path / "build", out=io.StringIO())


def synthetic_vectors(pt, corner, leak_ma=2e-5, peak_ma=0.03):
    """Vectors of a run: CLK ramps placed by the point's parameters, and leakage plus a pulse after each edge."""
    t = np.arange(0.0, cu.T_STOP_PS + 0.25, 0.5)
    ramp = cu.measure.full_ramp(cu.SLEW_PS, cu.measure.Thresholds(), True)
    clk = np.interp(t, [0, cu.T_RISE_PS, cu.T_RISE_PS + ramp, cu.T_FALL_PS, cu.T_FALL_PS + ramp, cu.T_STOP_PS],
                    [0, 0, corner.vdd, corner.vdd, 0, 0])
    pulse = np.exp(-((t - cu.T_RISE_PS - 30) / 5) ** 2) + 0.6 * np.exp(-((t - cu.T_FALL_PS - 30) / 5) ** 2)
    i = leak_ma + peak_ma * pulse
    vecs = {"time": t * 1e-12, "clk": clk, "vvdd#branch": -i * 1e-3}
    for o in pt.spec["outputs"]:
        vecs[o] = np.full_like(t, corner.vdd)
    return vecs


def test_the_run_writes_one_file_a_cell_and_a_failed_cell_none(tmp_path, monkeypatch):
    """The pool replaced by the measure function on synthetic vectors; the second cell's run fails."""
    from wirereduce.char import characterise
    from wirereduce.options import resolve_corner
    from wirereduce.kit import get_kit
    corner = resolve_corner(get_kit("asap7"), "ss_hot", None, None)
    monkeypatch.setattr(characterise, "ngspice_version", lambda: "45")
    cells = ["DFFHQNx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]
    stale = tmp_path / "out" / "DLLx1_ASAP7_75t_R.ss_hot.pwl"
    stale.parent.mkdir()
    stale.write_text("an earlier file\n")

    def fake_run(jobs, workers, run_root, cache, label="", out=None):
        res = {}
        for job in jobs:
            pt = job.points[0]
            if job.name.startswith("DLLx1"):
                res[job.name] = [Result(job.name, 0, False, error="%s point 0: planted failure" % job.name)]
            else:
                res[job.name] = [Result(job.name, 0, True,
                                        figures=cu.measure_supply_current(synthetic_vectors(pt, corner), pt.spec))]
        return res

    monkeypatch.setattr("wirereduce.sim.pool.run", fake_run)
    log = io.StringIO()
    with pytest.raises(cu.CurrentsRunError, match="DLLx1_ASAP7_75t_R at ss_hot: .*planted failure"):
        cu.run_currents(corner, tmp_path / "out", 1, cells=cells, build=tmp_path / "build", command="test", out=log)
    assert not stale.exists()
    f = read_current_file(tmp_path / "out" / "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl")
    assert f.leakage_ma == pytest.approx(2e-5, rel=1e-6)
    assert f.peak_ma == pytest.approx(0.03, rel=1e-3)
    # the pulses' charge: 0.03 mA x sqrt(pi) x 5 ps x 1.6
    assert f.charge_fc == pytest.approx(0.03 * np.sqrt(np.pi) * 5 * 1.6, rel=2e-3)
    # time origin at CLK's 50 % rise: the first pulse peaks 30 ps after the ramp's start, 17.5 ps after 50 %
    assert f.times_ps[int(np.argmax(f.currents_ma))] == pytest.approx(30 - 12.5, abs=0.5)
    assert "wrote %s" % (tmp_path / "out" / "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl") in log.getvalue()


# ngspice run
def test_one_real_run_s_leakage_charge_and_peak_equal_ngspice_s_meas(tmp_path):
    """DFFHQNx1_ASAP7_75t_R at ss_hot: leakage, charge and peak against ngspice's `.meas` on the same run."""
    from wirereduce.char.characterise import load_cells, thresholds
    from wirereduce.options import resolve_corner
    from wirereduce.kit import get_kit
    from wirereduce.sim.ngspice import session
    kit = get_kit("asap7")
    corner = resolve_corner(kit, "ss_hot", None, None)
    cell = "DFFHQNx1_ASAP7_75t_R"
    pins = load_cells()["cell"][cell]["pins"]
    inputs = [p for p, a in pins.items() if a["direction"] == "input"]
    outputs = [p for p, a in pins.items() if a["direction"] == "output"]
    netlist = kit.write_cell(cell, tmp_path / "kit")
    text = cu.deck_text(cell, corner, cu.side_levels(cell, inputs), outputs, kit.ports(cell),
                        kit.model_path(corner.process), netlist)
    pt = cu.point(corner, outputs, thresholds(kit.liberty_header(corner.process)))
    sess = session(kit.osdi_path())
    sess.load_deck(text, cell)
    try:
        for k, v in pt.params.items():
            sess.command("alterparam %s=%s" % (k, v), cell)
        sess.command("reset", cell)
        sess.command("tran %s %s 0 %s" % pt.tran, cell)
        vecs = {v: sess.vector(v, cell) for v in ["time"] + pt.vectors}
        figs = cu.measure_supply_current(vecs, pt.spec)
        t0 = (figs["window_start_ps"] + figs["t50_ps"]) * 1e-12
        t1 = (figs["window_end_ps"] + figs["t50_ps"]) * 1e-12
        meas = {}
        for line in ("meas tran q_window integ i(vvdd) from=%.15g to=%.15g" % (t0, t1),
                     "meas tran i_quiet avg i(vvdd) from=20p to=100p",
                     "meas tran i_least min i(vvdd) from=%.15g to=%.15g" % (t0, t1)):
            meas.update(meas_figures(sess.command(line, cell)))
    finally:
        sess.command("destroy all", cell)
    leak_ma = -meas["i_quiet"] * 1e3
    assert figs["leakage_ma"] == pytest.approx(leak_ma, rel=1e-3)
    q_ngspice_fc = -meas["q_window"] * 1e15 - figs["leakage_ma"] * (t1 - t0) * 1e12
    assert figs["charge_raw_fc"] == pytest.approx(q_ngspice_fc, rel=1e-3)
    assert figs["charge_fc"] == pytest.approx(q_ngspice_fc, rel=cu.LIMIT)
    assert figs["peak_raw_ma"] == pytest.approx(-meas["i_least"] * 1e3 - figs["leakage_ma"], rel=1e-6)
    # figures in the range of a x1 flop's clock current: a factor of 1e3 (A for mA) or a sign would leave it
    assert 0.005 < figs["peak_ma"] < 0.2 and 0.3 < figs["charge_fc"] < 5 and 0 < figs["leakage_ma"] < 1e-3
    t, i = cu.breakpoints(figs, cell)
    text, written = cu.pwl_text(dict(figs, cell=cell, corner="ss_hot", command="test", stimulus="test"), t, i)
    (tmp_path / "f.pwl").write_text(text)
    back = read_current_file(tmp_path / "f.pwl")
    assert back.charge_fc == pytest.approx(q_ngspice_fc, rel=cu.LIMIT)
    # the committed file of this cell and corner came from the same deck through the pool
    committed = read_current_file(CASES / ("%s.ss_hot.pwl" % cell))
    assert committed.charge_fc == pytest.approx(back.charge_fc, rel=1e-3)
    assert committed.peak_ma == pytest.approx(back.peak_ma, rel=1e-3)
    print("charge %.6g fC (ngspice .meas integ less leakage %.6g fC); after compaction %.6g fC"
          % (figs["charge_raw_fc"], q_ngspice_fc, back.charge_fc))
