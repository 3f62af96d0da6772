"""The transistor clock bench of bench.py, mostly on synthetic waveforms."""
import csv
import math
import io
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from wirereduce import bench
from wirereduce.bench import (BenchError, accepted, bench_jobs, bench_rows, compare_bench, expected_sink_edges,
                              lumped_subckt, measure_bench, noise_check, summary, unmeasured_count, write_csv)
from wirereduce.circuit import Element, Net, Sink
from wirereduce.options import resolve_corner
from wirereduce.kit import get_kit
from wirereduce.nets.case import CaseFilesError, check_case_files
from wirereduce.playback import PlaybackError, read_case
from wirereduce.reduce.build import Outcome
from wirereduce.sim import cache as cache_mod
from wirereduce.sim import measure
from wirereduce.sim.measure import MeasureError
from wirereduce.units import spice_ps

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.63
TH = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5, "slew_lower_rise": 0.1,
      "slew_upper_rise": 0.9, "slew_lower_fall": 0.1, "slew_upper_fall": 0.9, "slew_derate": 1.0}


@pytest.fixture(scope="module")
def corner():
    return resolve_corner(get_kit("asap7"), "ss_hot", None, None)


# synthetic waveforms
# clk has a 20 ps slew (25 ps full ramp) rising at 50 ps and falling at 500 ps, 50 % at 62.5 and 512.5 ps
# gclk ramps for 50 ps from 70 and 520 ps, 50 % at 95 and 545 ps, slew 40 ps
# sink k ramps for 100 ps from 80 + 10k and 530 + 10k ps, 50 % at 130 + 10k and 580 + 10k ps, slew 80 ps
T_RISE, T_FALL, T_STOP = 50.0, 500.0, 1000.0


def _wave(t_ps, up, ramp, top=VDD, down=None, bottom=0.0):
    """0 until `up`, a ramp of `ramp` ps to `top`, from `down` a ramp of `ramp` ps to `bottom`."""
    xs, ys = [0.0, up, up + ramp], [0.0, 0.0, top]
    if down is not None:
        xs += [down, down + ramp]
        ys += [top, bottom]
    xs.append(T_STOP + 1)
    ys.append(ys[-1])
    return np.interp(t_ps, xs, ys)


def _vectors(n_sinks=2, **sink_waves):
    t = np.arange(0.0, T_STOP + 0.25, 0.5)
    vecs = {"time": t * 1e-12, "clk": _wave(t, T_RISE, 25.0, down=T_FALL),
            "drv__gclk": _wave(t, 70.0, 50.0, down=520.0)}
    for k in range(n_sinks):
        name = "s%d__clk" % k
        vecs[name] = sink_waves[name](t) if name in sink_waves else _wave(t, 80.0 + 10 * k, 100.0,
                                                                          down=530.0 + 10 * k)
    return vecs


def _spec(flat=True, n_sinks=2):
    return {"slew_ps": 20.0, "cload_ff": 1.0, "vdd": VDD, "flat": flat, "t_rise": T_RISE * 1e-12,
            "t_fall": T_FALL * 1e-12, "t_stop": T_STOP * 1e-12, "thresholds": TH, "clk": "clk",
            "driver": ["drv__GCLK", "drv__gclk"], "sinks": [["s%d__CLK" % k, "s%d__clk" % k] for k in range(n_sinks)]}


def test_measure_bench_gives_the_known_crossings():
    got = measure_bench(_vectors(), _spec())
    want = {}
    for e in ("rise", "fall"):
        want["d_%s_drv__GCLK" % e], want["s_%s_drv__GCLK" % e] = 32.5, 40.0
        for k in range(2):
            want["d_%s_s%d__CLK" % (e, k)] = 67.5 + 10 * k
            want["s_%s_s%d__CLK" % (e, k)] = 80.0
            want["w_%s_s%d__CLK" % (e, k)] = 35.0 + 10 * k
    assert got == {k: pytest.approx(v, abs=1e-9) for k, v in want.items()}
    # a model run gives the same figures and counts nothing unmeasured
    model = measure_bench(_vectors(), _spec(flat=False))
    assert model == dict(got, unmeasured=0, unmeasured_gclk=0)


def test_a_model_sink_that_never_falls_is_one_unmeasured_and_the_rest_is_given():
    vecs = _vectors(s1__clk=lambda t: _wave(t, 90.0, 100.0))           # rises, never falls
    got = measure_bench(vecs, _spec(flat=False))
    assert got["unmeasured"] == 1 and got["unmeasured_gclk"] == 0
    assert not any(k.endswith("fall_s1__CLK") for k in got)
    full = measure_bench(_vectors(), _spec())
    assert {k: v for k, v in got.items() if k in full} == {k: v for k, v in full.items()
                                                           if not k.endswith("fall_s1__CLK")}
    with pytest.raises(MeasureError, match="s1__CLK fall"):               # the same waveform fails a flat run
        measure_bench(vecs, _spec(flat=True))


def test_a_model_sink_crossing_only_after_its_window_counts_both_edges():
    # 50 % at 530 ps: after t_fall = 500 ps, so no crossing of the rise; at the fall it has not come high
    vecs = _vectors(s0__clk=lambda t: _wave(t, 480.0, 100.0))
    got = measure_bench(vecs, _spec(flat=False))
    assert got["unmeasured"] == 2 and not any(k.endswith("s0__CLK") for k in got)
    assert got["d_rise_s1__CLK"] == pytest.approx(77.5)


def test_a_model_whose_gclk_never_rises_counts_it_apart():
    vecs = _vectors()
    vecs["drv__gclk"] = np.full_like(vecs["time"], 0.02)
    got = measure_bench(vecs, _spec(flat=False))
    assert got["unmeasured_gclk"] == 2 and got["unmeasured"] == 0
    assert not any(k.startswith("w_") or k.endswith("drv__GCLK") for k in got)
    with pytest.raises(MeasureError, match="GCLK rise"):
        measure_bench(vecs, _spec(flat=True))


@pytest.mark.parametrize("short_v, ok", [(0.0062, True), (0.0064, False)])
def test_flat_settle_check_just_inside_and_just_past_one_percent(short_v, ok):
    # sink 0 rises to vdd - short_v and stays there until its fall; 1 % of 0.63 V is 0.0063 V
    vecs = _vectors(s0__clk=lambda t: _wave(t, 80.0, 100.0, top=VDD - short_v, down=530.0))
    if ok:
        measure_bench(vecs, _spec(flat=True))
    else:
        with pytest.raises(MeasureError, match=r"s0__CLK before the fall edge: .*not settled"):
            measure_bench(vecs, _spec(flat=True))
    measure_bench(vecs, _spec(flat=False))           # a model is not held to settle


def test_flat_settle_check_at_the_start_and_the_end():
    vecs = _vectors(s1__clk=lambda t: _wave(t, 90.0, 100.0, down=540.0, bottom=0.03))
    with pytest.raises(MeasureError, match="s1__CLK at the end of the run"):
        measure_bench(vecs, _spec())
    vecs = _vectors()
    vecs["s0__clk"] = vecs["s0__clk"] + np.where(vecs["time"] < 60e-12, 0.0065, 0.0)
    with pytest.raises(MeasureError, match="s0__CLK before the rise edge"):
        measure_bench(vecs, _spec())


@pytest.mark.parametrize("flat", [True, False])
def test_garbled_runs_fail_flat_or_model(flat):
    spec = _spec(flat=flat)
    vecs = _vectors()
    vecs["s1__clk"][-1] = float("nan")                      # NaN last
    with pytest.raises(MeasureError, match="s1__clk holds NaN"):
        measure_bench(vecs, spec)
    vecs = _vectors()
    vecs["s0__clk"][0] = float("nan")                       # NaN first
    with pytest.raises(MeasureError, match="s0__clk holds NaN"):
        measure_bench(vecs, spec)
    vecs = _vectors()
    del vecs["s1__clk"]
    with pytest.raises(MeasureError, match="no vector s1__clk"):
        measure_bench(vecs, spec)
    vecs = _vectors()
    vecs["s1__clk"] = vecs["s1__clk"][:-1]
    with pytest.raises(MeasureError, match="points, time has"):
        measure_bench(vecs, spec)
    with pytest.raises(MeasureError, match="before t_stop"):
        measure_bench(_vectors(), dict(spec, t_stop=(T_STOP + 0.01) * 1e-12))
    with pytest.raises(MeasureError, match="not the point's slew"):
        measure_bench(_vectors(), dict(spec, slew_ps=20.01))
    vecs = _vectors()
    vecs["time"] = vecs["time"][::-1].copy()
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure_bench(vecs, spec)


# comparison and summary
def _bench_row(case, label, sink, edge, delay, slew, wire=None, point=(20.0, 1.0), role="sink"):
    return {"case": case, "model": label, "kind": bench.deck_kind(label), "corner": "ss_hot", "sink": sink,
            "role": role, "edge": edge, "slew_ps": point[0], "cload_ff": point[1], "delay_ps": delay,
            "pin_slew_ps": slew, "wire_delay_ps": wire, "measured": delay is not None}


def _flat_and_model(case="c1", errors=(0.0, 1.0), missing=()):
    """Two sinks x two edges; model delay = flat + error of its sink; `missing` sink-edges unmeasured."""
    flat, model = [], []
    for k, err in enumerate(errors):
        for e in ("rise", "fall"):
            sink = "s%d:CLK" % k
            flat.append(_bench_row(case, "flat", sink, e, 100.0 + k, 200.0, wire=20.0 + k))
            if (sink, e) in missing:
                model.append(_bench_row(case, "prima_q1", sink, e, None, None))
            else:
                model.append(_bench_row(case, "prima_q1", sink, e, 100.0 + k + err, 200.0))
    return flat, model


def test_compare_bench_keeps_unmeasured_sink_edges_apart():
    flat, model = _flat_and_model(missing={("s1:CLK", "fall")})
    got, missing = compare_bench(flat, model)
    assert len(got) == 3 * 2 and [(r["sink"], r["edge"]) for r in missing] == [("s1:CLK", "fall")]
    assert max(r["ratio"] for r in got) == pytest.approx(1.0 / 5.05)     # 1 ps over 5 % of 101 ps
    flat[0] = dict(flat[0], delay_ps=None, pin_slew_ps=None, measured=False)
    with pytest.raises(BenchError, match="flat row without figures"):
        compare_bench(flat, model)
    # a model point the flat run lacks fails (playback.compare)
    with pytest.raises(PlaybackError, match="one side only"):
        compare_bench(flat[2:], model)


def _expected(case, n_sinks=2, points=((20.0, 1.0),)):
    return [(case, "s%d:CLK" % k, e, p[0], p[1]) for p in points for k in range(n_sinks) for e in ("rise", "fall")]


def _ok(unreduced=False):
    return Outcome(name="prima_q1", written=[Path("m.sp"), Path("m.json")], figures={"unreduced": unreduced})


def test_accepted_models():
    assert accepted(_ok())
    assert not accepted(_ok(unreduced=True))
    assert not accepted(Outcome(name="prima_q1", failed="ModelCheckError: Theorem 1 check failed"))
    assert not accepted(Outcome(name="prima_q1", written=[Path("m.sp")], figures={}))   # undecided: no
    assert not accepted(None)


@pytest.mark.parametrize("reverse", [False, True])
def test_unmeasured_count_of_a_model_not_written_and_a_missing_crossing(reverse):
    f1, m1 = _flat_and_model("c1", missing={("s0:CLK", "rise")})
    f2, m2 = _flat_and_model("c2")
    rows1, _ = compare_bench(f1, m1)
    rows2, _ = compare_bench(f2, m2)
    expected = _expected("c1") + _expected("c2")
    rows = rows1 + rows2
    if reverse:
        rows, expected = rows[::-1], expected[::-1]
    assert unmeasured_count(expected, rows) == 1
    # c2's model not written: its 4 expected sink-edges count too, whatever rows it left
    s = summary({"prima": rows}, {"prima": {"c1": _ok(), "c2": Outcome(name="prima_q1", failed="not passive")}},
                expected, f1 + f2, None)
    assert s["figures"]["prima_unmeasured"] == 1 + 4 and s["figures"]["prima_compared"] == len(rows1)
    # unreduced alike
    s = summary({"prima": rows}, {"prima": {"c1": _ok(), "c2": _ok(unreduced=True)}}, expected, f1 + f2, None)
    assert s["figures"]["prima_unmeasured"] == 5
    s = summary({"prima": rows}, {"prima": {"c1": _ok(), "c2": _ok()}}, expected, f1 + f2, None)
    assert s["figures"]["prima_unmeasured"] == 1


def test_a_sink_edge_with_a_delay_ratio_but_no_slew_ratio_is_unmeasured():
    f, m = _flat_and_model("c1")
    rows, _ = compare_bench(f, m)
    rows = [r for r in rows if not (r["sink"] == "s1:CLK" and r["edge"] == "fall" and r["figure"] == "slew")]
    assert unmeasured_count(_expected("c1"), rows) == 1


def test_unmeasured_count_fails_on_an_unexpected_or_twice_expected_sink_edge():
    f, m = _flat_and_model("c1")
    rows, _ = compare_bench(f, m)
    with pytest.raises(BenchError, match="not an expected sink-edge"):
        unmeasured_count(_expected("c1")[1:], rows)
    with pytest.raises(BenchError, match="twice"):
        unmeasured_count(_expected("c1") + _expected("c1")[:1], rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_worst_figures_in_both_orders(reverse):
    # c1: errors 0 and 1 ps (ratio 0.198 at s1); c2: errors 3 and 0.5 ps (ratio 3 / 5 = 0.6 at s0)
    f1, m1 = _flat_and_model("c1", errors=(0.0, 1.0))
    f2, m2 = _flat_and_model("c2", errors=(3.0, 0.5))
    rows = compare_bench(f1, m1)[0] + compare_bench(f2, m2)[0]
    lf, lm = _flat_and_model("c1", errors=(30.0, 2.0))
    lumped = compare_bench(lf, [dict(r, model="lumped") for r in lm])[0]
    f2[2] = dict(f2[2], wire_delay_ps=25.0)           # c2 s1:CLK rise: the largest wire delay
    flat = f1 + f2
    if reverse:
        rows, lumped, flat = rows[::-1], lumped[::-1], flat[::-1]
    s = summary({"prima": rows}, {"prima": {"c1": _ok(), "c2": _ok()}}, _expected("c1") + _expected("c2"),
                flat, lumped)
    figs, where = s["figures"], s["where"]
    assert figs["prima_ratio"] == pytest.approx(3.0 / 5.0) and where["prima_ratio"].startswith("c2 prima_q1 s0:CLK")
    assert figs["prima_worst_error_ps"] == pytest.approx(3.0)
    assert figs["prima_worst_error_pct"] == pytest.approx(3.0)
    assert figs["lumped_ratio"] == pytest.approx(30.0 / 5.0)
    # each net's largest wire delay (c1 21 ps, c2 25 ps), and of those the least
    assert figs["wire_delay_ps_c1"] == 21.0 and figs["wire_delay_ps_c2"] == 25.0
    assert figs["wire_delay_ps"] == 21.0 and where["wire_delay_ps"].startswith("c1 s1:CLK")
    assert figs["prima_unmeasured"] == 0 and figs["points"] == 2
    assert figs["floor_share"] == 0.0                 # 100-201 ps: 5 % is above 2 ps everywhere


def test_floor_share_just_past_40_ps():
    # a flat delay of 39.9 ps is bounded by the floor, 40.1 ps by 5 %; slews of 200 ps by 5 %
    flat = [_bench_row("c1", "flat", "s0:CLK", "rise", 39.9, 200.0, wire=1.0),
            _bench_row("c1", "flat", "s1:CLK", "rise", 40.1, 200.0, wire=1.0)]
    s = summary({}, {}, [], flat, None)
    assert s["figures"]["floor_share"] == pytest.approx(1 / 4)


def test_an_empty_set_gives_no_ratio_never_zero():
    f, m = _flat_and_model("c1")
    s = summary({"prima": []}, {"prima": {"c1": Outcome(name="prima_q1", failed="not passive")}}, _expected("c1"),
                f, [])
    assert "prima_ratio" not in s["figures"] and "lumped_ratio" not in s["figures"]
    assert s["figures"]["prima_unmeasured"] == 4 and s["figures"]["prima_compared"] == 0
    # rows of a model that is not accepted are left out of the ratio
    rows, _ = compare_bench(f, m)
    s = summary({"prima": rows}, {"prima": {"c1": _ok(unreduced=True)}}, _expected("c1"), f, None)
    assert "prima_ratio" not in s["figures"] and s["figures"]["prima_unmeasured"] == 4


def test_a_flat_sink_row_without_its_wire_delay_fails_the_summary():
    f, _ = _flat_and_model("c1")
    f[1] = dict(f[1], wire_delay_ps=None)
    with pytest.raises(BenchError, match="wire delay"):
        summary({}, {}, [], f, None)


# noise check
@pytest.mark.parametrize("reverse", [False, True])
def test_noise_check_takes_the_largest_in_both_orders(reverse):
    flat = {"d_rise_a": 100.0, "s_rise_a": 30.0, "w_rise_a": 10.0, "unmeasured": 0}
    tight = {"d_rise_a": 100.4, "s_rise_a": 30.1, "w_rise_a": 10.0, "unmeasured": 0}
    if reverse:
        flat, tight = dict(reversed(list(flat.items()))), dict(reversed(list(tight.items())))
    got = noise_check(flat, tight)
    # d: 0.4 / (0.1 x 5 ps) = 0.8; s: 0.1 / (0.1 x 2 ps) = 0.5
    assert got["sim_noise_ratio"] == pytest.approx(0.8) and got["where"] == "d_rise_a"
    assert noise_check(flat, dict(tight, d_rise_a=100.6))["sim_noise_ratio"] == pytest.approx(1.2)


def test_noise_check_fails_on_other_figures_none_or_nan():
    with pytest.raises(BenchError, match="different figures"):
        noise_check({"d_rise_a": 1.0, "s_rise_a": 1.0}, {"d_rise_a": 1.0})
    with pytest.raises(BenchError, match="no delay or slew"):
        noise_check({"unmeasured": 0}, {"unmeasured": 0})
    with pytest.raises(BenchError, match="not a finite number"):
        noise_check({"d_rise_a": 1.0}, {"d_rise_a": float("nan")})


# lumped control
def _net(caps=(1.5, 2.25, 0.125)):
    els = [Element("R", "R1", "drv:GCLK", "clk:1", 0.1), Element("R", "R2", "clk:1", "s0:CLK", 0.2),
           Element("R", "R3", "clk:1", "s1:CLK", 0.3)]
    els += [Element("C", "C%d" % k, n, "0", c) for k, (n, c) in enumerate(zip(["clk:1", "s0:CLK", "s1:CLK"], caps))]
    return Net(name="clk", driver="drv:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
               sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK"),
                      Sink("s1:CLK", "s1", "DHLx1_ASAP7_75t_L", "CLK")], elements=els)


def test_lumped_subckt_holds_the_total_capacitance_and_the_ports_in_order():
    net = _net()
    text = lumped_subckt(net, "clk_lumped")
    head = [ln for ln in text.splitlines() if ln.startswith(".subckt")]
    assert head == [".subckt clk_lumped drv__GCLK s0__CLK s1__CLK"]
    caps = [ln.split() for ln in text.splitlines() if ln.startswith("C")]
    assert len(caps) == 1 and caps[0][1:3] == ["drv__GCLK", "0"]
    assert float(caps[0][3]) * 1e15 == pytest.approx(net.total_cap_ff(), rel=1e-15) == 3.875
    ties = [ln.split() for ln in text.splitlines() if ln.startswith("R")]
    assert [t[1:] for t in ties] == [["drv__GCLK", "s0__CLK", "0.001"], ["drv__GCLK", "s1__CLK", "0.001"]]
    assert text.rstrip().endswith(".ends clk_lumped")
    # the committed cases: the capacitor is the net's total (net.json's total_cap_ff alike)
    for case in ("ht4", "br4"):
        net, info = read_case(CASES / case)
        c = [ln.split() for ln in lumped_subckt(net, "x").splitlines() if ln.startswith("C")][0]
        assert float(c[3]) * 1e15 == pytest.approx(net.total_cap_ff(), rel=1e-12)
        assert net.total_cap_ff() == pytest.approx(info["total_cap_ff"], rel=1e-9)


def test_lumped_subckt_refuses_a_net_without_capacitance_or_a_bad_name():
    with pytest.raises(PlaybackError, match="total capacitance 0"):
        lumped_subckt(_net(caps=(0.0, 0.0, 0.0)), "x")
    with pytest.raises(PlaybackError, match="no SPICE subcircuit name"):
        lumped_subckt(_net(), "1x")


# deck text
def test_deck_text_includes_sources_and_step_rule(tmp_path, corner):
    kit = get_kit("asap7")
    jobs = bench_jobs(CASES / "ht1", {"flat": None}, corner, [(5.0, 0.0), (10.0, 1.0), (20.0, 4.0)],
                      build=tmp_path / "build")
    assert len(jobs) == 1 and jobs[0].name == "bench.ht1.flat.ss_hot"
    text = jobs[0].text
    inc = re.findall(r"^\.include (\S+)$", text, re.M)
    net, _ = read_case(CASES / "ht1")
    cells = ["ICGx2_ASAP7_75t_SL"] + list(dict.fromkeys(s.cell for s in net.sinks))
    cell_dir, flat = tmp_path / "build" / "kit" / "asap7", tmp_path / "build" / "bench" / "ht1" / "flat.sp"
    assert inc == [str(kit.model_path("SS"))] + [str(cell_dir / ("%s.sp" % c)) for c in cells] + [str(flat)]
    assert "\n.temp 125.0\n" in text and ".param vdd=0.63 " in text
    assert ".options method=gear klu rshunt=1e12 reltol=0.001 abstol=1e-12 vntol=1e-06 chgtol=1e-14" in text
    assert "VENA ena 0 {vdd}" in text and "VSE se 0 0" in text
    assert "VCLK clk 0 pwl(0 0 {t_rise} 0 '{t_rise}+ramp' {vdd} {t_fall} {vdd} '{t_fall}+ramp' 0)" in text
    assert "XDRV VSS VDD ena se clk drv__GCLK ICGx2_ASAP7_75t_SL" in text
    assert "XNET drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK clk_flat" in text
    # ports: DFFHQN [VSS VDD CLK D QN], DHL/DLL [VSS VDD CLK D Q], SDFH [VSS VDD CLK SE D SI QN]
    assert "XSINK0 VSS VDD s0__CLK 0 sink0_QN DFFHQNx1_ASAP7_75t_R" in text
    assert "XSINK1 VSS VDD s1__CLK 0 sink1_Q DHLx1_ASAP7_75t_L" in text
    assert "XSINK3 VSS VDD s3__CLK 0 0 0 sink3_QN SDFHx1_ASAP7_75t_R" in text
    assert text.count("{cload}") == 4 and "CLOAD3 s3__CLK 0 {cload}" in text
    assert "rshunt" in text and "floating storage node" in text              # the deck says why
    assert jobs[0].retry_text == text.replace("gear klu", "gear sparse").replace(
        "* KLU solver; a point whose run fails runs again on the sparse solver.",
        "* sparse solver: the second run of a point whose KLU run failed.")
    # tmax = min(2 ps, slew / 5): 1 ps at 5 ps, 2 ps at 10 ps (the limit) and at 20 ps
    assert [p.tran[2] for p in jobs[0].points] == [spice_ps(1.0), spice_ps(2.0), spice_ps(2.0)] == ["1p", "2p", "2p"]
    net, _ = read_case(CASES / "ht1")
    for p in jobs[0].points:
        ramp = p.spec["slew_ps"] / 0.8
        settle = bench.SETTLE_TAUS * bench.time_constant_ps(net, "ss_hot", p.spec["slew_ps"], p.spec["cload_ff"])
        assert p.spec["t_fall"] == pytest.approx((50.0 + ramp + settle) * 1e-12)
        assert p.spec["t_stop"] == pytest.approx((50.0 + 2 * (ramp + settle)) * 1e-12)
        assert p.tran[1] == spice_ps(50.0 + 2 * (ramp + settle))
    # the DFFASRHQN sink of ht4: RESETN and SETN held high
    text4 = bench_jobs(CASES / "ht4", {"flat": None}, corner, [(20.0, 1.0)], build=tmp_path / "build")[0].text
    assert "XSINK4 VSS VDD s4__CLK 0 VDD VDD sink4_QN DFFASRHQNx1_ASAP7_75t_SL" in text4
    tight = bench_jobs(CASES / "ht1", {"flat": None}, corner, [(20.0, 1.0)], build=tmp_path / "build", tight=True)[0]
    assert tight.name == "bench.ht1.flat-tight.ss_hot"
    assert "reltol=0.0001 abstol=1e-13 vntol=1e-07 chgtol=1e-15" in tight.text
    assert tight.points[0].key != jobs[0].points[2].key


def test_flat_copy_renames_only_the_subcircuit(tmp_path):
    net, _ = read_case(CASES / "ht1")
    path, name = bench.flat_copy(CASES / "ht1", net, tmp_path)
    assert name == "clk_flat"
    got, src = path.read_text().splitlines()[1:], (CASES / "ht1" / "net.sp").read_text().splitlines()
    diff = [(a, b) for a, b in zip(got, src) if a != b]
    assert len(got) == len(src) and [d[0].split()[:2] for d in diff] == [[".subckt", "clk_flat"], [".ends", "clk_flat"]]


def test_models_with_other_ports_a_clashing_name_or_no_file_fail(tmp_path, corner):
    case = tmp_path / "ht1"
    shutil.copytree(CASES / "ht1", case)
    # the case's own net.sp as a model named clk: a node CLK of the cells would be read as it
    with pytest.raises(PlaybackError, match="subcircuit name clk is also a word"):
        bench_jobs(case, {"m": (case / "net.sp", "clk")}, corner, [(20.0, 1.0)], build=tmp_path / "b")
    model = tmp_path / "m.sp"
    model.write_text(".subckt clk_m s0__CLK drv__GCLK s1__CLK s2__CLK s3__CLK\nR1 s0__CLK drv__GCLK 1\n.ends clk_m\n")
    with pytest.raises(PlaybackError, match=re.escape(str(model)) + ": subcircuit clk_m has ports s0__CLK drv__GCLK"):
        bench_jobs(case, {"m": (model, "clk_m")}, corner, [(20.0, 1.0)], build=tmp_path / "b")
    with pytest.raises(PlaybackError, match="no such file"):
        bench_jobs(case, {"m": (tmp_path / "none.sp", "clk_m")}, corner, [(20.0, 1.0)], build=tmp_path / "b")
    with pytest.raises(PlaybackError, match="label flat plays"):
        bench_jobs(case, {"flat": (model, "clk_m")}, corner, [(20.0, 1.0)], build=tmp_path / "b")
    with pytest.raises(PlaybackError, match=re.escape(str(case / "net.json")) + ": no such file"):
        (case / "net.json").unlink()
        bench_jobs(case, {"flat": None}, corner, [(20.0, 1.0)], build=tmp_path / "b")


@pytest.mark.parametrize("points, words", [([], "no point"), ([(0.0, 1.0)], "slew"), ([(20.0, -1.0)], "cload"),
                                           ([(20.0, 1.0), (20.0, 1.0)], "twice"), ([20.0], "a point is"),
                                           ([(float("nan"), 1.0)], "slew")])
def test_bad_points_fail(tmp_path, corner, points, words):
    with pytest.raises(PlaybackError, match=words):
        bench_jobs(CASES / "ht1", {"flat": None}, corner, points, build=tmp_path / "b")


def test_a_sink_port_of_no_known_kind_fails_naming_cell_and_port():
    class Kit:
        def ports(self, cell):
            return ["VSS", "VDD", "CLK", "D", "SCANOUT_N", "QN"]
    with pytest.raises(PlaybackError, match=r"sink s0 \(DFFHQNx1_ASAP7_75t_R\): port SCANOUT_N"):
        bench.sink_lines(_net(), Kit())


def test_keys_follow_the_model_bytes_and_not_the_root(tmp_path, corner):
    roots = []
    for r in ("a", "b"):
        case = tmp_path / r / "ht1"
        shutil.copytree(CASES / "ht1", case)
        model = tmp_path / r / "m.sp"
        model.write_text(lumped_subckt(read_case(case)[0], "clk_m"))
        roots.append((case, model))
    keys = [{j.name: [p.key for p in j.points] for j in bench_jobs(case, {"flat": None, "m": (model, "clk_m")},
                                                                   corner, [(20.0, 1.0)], build=case.parent / "b")}
            for case, model in roots]
    assert keys[0] == keys[1]                      # the same decks under another root keep their keys
    case, model = roots[1]
    model.write_text(model.read_text().replace("0.001", "0.002"))
    again = {j.name: [p.key for p in j.points] for j in bench_jobs(case, {"flat": None, "m": (model, "clk_m")},
                                                                   corner, [(20.0, 1.0)], build=case.parent / "b")}
    assert again["bench.ht1.flat.ss_hot"] == keys[0]["bench.ht1.flat.ss_hot"]
    assert again["bench.ht1.m.ss_hot"] != keys[0]["bench.ht1.m.ss_hot"]


# rows and CSV
def test_bench_rows_and_csv_one_row_a_pin_edge_and_point(tmp_path, corner):
    from wirereduce.sim.pool import Result
    job = bench_jobs(CASES / "ht1", {"flat": None}, corner, [(20.0, 1.0)], build=tmp_path / "b")[0]
    figs = {}
    for e in ("rise", "fall"):
        figs.update({"d_%s_drv__GCLK" % e: 30.0, "s_%s_drv__GCLK" % e: 40.0})
        for k in range(4):
            figs.update({"%s_%s_s%d__CLK" % (f, e, k): v for f, v in (("d", 50.0 + k), ("s", 60.0), ("w", 20.0))})
    rows = bench_rows(job, [Result(job.name, 0, True, figures=figs)])
    assert len(rows) == 2 * 5 and {r["role"] for r in rows} == {"driver", "sink"}
    assert rows[1] == dict(rows[1], sink="s0:CLK", edge="rise", delay_ps=50.0, wire_delay_ps=20.0, measured=True)
    header = bench.run_header([CASES / "ht1"], "ss_hot", {CASES / "ht1": check_case_files(CASES / "ht1")}, "test")
    path = write_csv(tmp_path / "out" / "results" / "bench_ss_hot.csv", rows, [], "model extrapolation (x)",
                     header=header)
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# case: tests/cases/ht1", "# corner: ss_hot"] and lines[-1] == "# rows: 10"
    got = list(csv.DictReader([x for x in lines if not x.startswith("#")]))
    assert len(got) == 10 and got[1]["sink"] == "s0:CLK" and float(got[1]["delay_ps"]) == 50.0
    assert {r["flag"] for r in got} == {"model extrapolation (x)"}
    assert got[0]["wire_delay_ps"] == "" and got[0]["role"] == "driver"
    with pytest.raises(BenchError, match="1 of 1 points failed"):
        bench_rows(job, [Result(job.name, 0, False, error="timestep too small")])
    del figs["d_fall_s2__CLK"]
    with pytest.raises(BenchError, match="a delay or a slew but not both"):
        bench_rows(job, [Result(job.name, 0, True, figures=figs)])


def test_run_bench_refuses_an_out_folder_in_the_cases_and_orders_not_per_case(tmp_path, corner):
    copy = tmp_path / "ht1"
    shutil.copytree(CASES / "ht1", copy)
    for case, out in ((CASES / "ht1", CASES), (CASES / "ht1", CASES / "ht1" / "bench"), (copy, copy / "out")):
        with pytest.raises(BenchError, match="never into the cases"):
            bench.run_bench([case], corner, {}, [(20.0, 1.0)], [], 1, out, build=tmp_path / "b")
    with pytest.raises(BenchError, match="give one q per case"):
        bench.run_bench([CASES / "ht1", CASES / "br4"], corner, {"prima": {"ht1": 1}}, [(20.0, 1.0)], [], 1,
                        tmp_path / "out", build=tmp_path / "b")
    with pytest.raises(BenchError, match="noise point .* is not a point of the bench"):
        bench.run_bench([CASES / "ht1"], corner, {}, [(20.0, 1.0)], [], 1, tmp_path / "out", build=tmp_path / "b",
                        noise_point=("ht1", (80.0, 4.0)))


def test_expected_sink_edges_of_the_committed_cases():
    got = expected_sink_edges([CASES / "ht4", CASES / "br4"], [(20.0, 1.0), (80.0, 4.0)])
    assert len(got) == 2 * 16 * 2 + 2 * 8 * 2 == 96 and len(set(got)) == 96
    assert ("ht4", "s15:CLK", "fall", 80.0, 4.0) in got


# transistor deck
@pytest.mark.transistor
def test_ht1_flat_against_itself_as_a_model_gives_error_zero(tmp_path, corner):
    """ht1 flat against a copy of its own net.sp as a model: every ratio is 0 and nothing is unmeasured."""
    from wirereduce.sim.pool import run
    case = CASES / "ht1"
    net, _ = read_case(case)
    copy = tmp_path / "copy.sp"
    copy.write_text(re.sub(r"^(\.subckt|\.ends) clk\b", r"\1 clk_copy", (case / "net.sp").read_text(), flags=re.M))
    jobs = bench_jobs(case, {"flat": None, "copy": (copy, "clk_copy")}, corner, [(20.0, 1.0)],
                      build=tmp_path / "build")
    out = io.StringIO()
    res = run(jobs, 2, tmp_path / "runs", cache_mod.Cache(tmp_path / "cache"), label="ht1", out=out)
    flat, model = (bench_rows(j, res[j.name]) for j in jobs)
    got, missing = compare_bench(flat, model)
    assert not missing and len(got) == 4 * 2 * 2
    assert all(r["error_ps"] == 0.0 and r["ratio"] == 0.0 for r in got)
    s = summary({"prima": got}, {"prima": {"ht1": _ok()}}, expected_sink_edges([case], [(20.0, 1.0)]), flat, None)
    assert s["figures"]["prima_ratio"] == 0.0 and s["figures"]["prima_unmeasured"] == 0
    # the flat wire delay of this 4-sink net at ss_hot is positive and far below the pins' delays
    assert 0 < s["figures"]["wire_delay_ps"] < min(r["delay_ps"] for r in flat if r["role"] == "sink")


def test_the_signoff_header_must_state_the_bench_corner(tmp_path):
    from types import SimpleNamespace
    from wirereduce.bench import BenchError, signoff_header
    corner = SimpleNamespace(name="ss_hot", temp=125.0, vdd=0.63)
    good = tmp_path / "header.spice"
    good.write_text("* ss_hot\n.include /x/7nm_SS.pm\n.option seed=1\n.temp 125\n.param vdd=0.63\n")
    assert signoff_header(good, corner) == good
    for text, why in (("* x\n.temp 125\n", "no .temp or no .param vdd"),
                      ("* x\n.param vdd=0.63\n", "no .temp or no .param vdd"),
                      ("* x\n.temp 100\n.param vdd=0.63\n", "the bench's corner ss_hot is 125 C"),
                      ("* x\n.temp 125\n.param vdd=0.7\n", "the bench's corner ss_hot is 125 C")):
        bad = tmp_path / "bad.spice"
        bad.write_text(text)
        with pytest.raises(BenchError, match=why):
            signoff_header(bad, corner)
    with pytest.raises(BenchError, match="not read"):
        signoff_header(tmp_path / "missing.spice", corner)


def test_a_method_with_no_order_counts_every_expected_sink_edge_unmeasured():
    from wirereduce.bench import _Macro, accepted, summary
    expected = [("ht4", "s0:CLK", e, 20.0, 1.0) for e in ("rise", "fall")]
    oc = _Macro({"every load": "no order: q = 2 has an unstable pole"})
    oc.written = []
    assert not accepted(oc) and "every load" in oc.failed
    figs = summary({}, {"awe": {"ht4": oc}}, expected, [], None)["figures"]
    assert figs["awe_unmeasured"] == 2 and figs["awe_compared"] == 0 and "awe_ratio" not in figs
    part = _Macro({1.0: "unstable"})
    assert "cload 1 fF: unstable" in part.failed


# run header
def test_run_header_names_cases_corner_commit_command_and_each_case_file(tmp_path):
    copy = tmp_path / "br4"
    shutil.copytree(CASES / "br4", copy)
    cases = [CASES / "ht1", copy]
    hashes = {c: check_case_files(c) for c in cases}
    header = bench.run_header(cases, "ss", hashes, "wirereduce bench x")
    keys = [k for k, _ in header]
    assert keys == ["case", "case", "corner", "commit", "command"] + ["sha256"] * 6
    assert header[0] == ("case", "tests/cases/ht1") and header[1] == ("case", copy.resolve().as_posix())
    assert header[2:5] == [("corner", "ss"), ("commit", bench.commit_id()), ("command", "wirereduce bench x")]
    import hashlib
    for _, value in header[5:]:
        digest, path = value.split(" ", 1)
        full = Path(path) if Path(path).is_absolute() else bench.ROOT / path
        assert hashlib.sha256(full.read_bytes()).hexdigest() == digest
    assert {Path(v.split(" ", 1)[1]).name for _, v in header[5:]} == {"net.json", "net.sp", "net.spef"}


def test_commit_is_the_checkout_s_head_or_unknown_saying_why(tmp_path):
    import subprocess
    head = subprocess.run(["git", "-C", str(bench.ROOT), "rev-parse", "HEAD"], capture_output=True, text=True)
    assert head.returncode == 0, head.stderr
    assert bench.commit_id() == head.stdout.strip()
    assert bench.commit_id(tmp_path).startswith("unknown (%s is not a git checkout" % tmp_path)
    inside = bench.ROOT / "tests"
    assert bench.commit_id(inside) == "unknown (%s is not a git checkout: it lies inside %s)" % (inside, bench.ROOT)


def test_results_text_counts_its_rows_last_and_refuses_a_line_end_in_the_header():
    text = bench.results_text([("case", "c"), ("corner", "ss")], "a,b\n1,2\n3,4\n", 2)
    assert text == "# case: c\n# corner: ss\na,b\n1,2\n3,4\n# rows: 2\n"
    with pytest.raises(BenchError, match="line end"):
        bench.results_text([("command", "a\nb")], "a\n", 0)


def test_run_bench_refuses_a_case_file_other_than_net_json_records_before_any_run(tmp_path, corner, monkeypatch):
    import wirereduce.reduce.build as build_mod
    monkeypatch.setattr(build_mod, "build_model", lambda *a, **k: pytest.fail("a model was built"))
    for name in ("net.sp", "net.spef"):
        case = tmp_path / name / "ht1"
        shutil.copytree(CASES / "ht1", case)
        with open(case / name, "a") as fh:
            fh.write("* one more line\n")
        with pytest.raises(CaseFilesError, match=re.escape(str(case / name)) + " has sha256 .* but its net.json"):
            bench.run_bench([case], corner, {"prima": {"ht1": 1}}, [(20.0, 1.0)], [], 1, tmp_path / "out",
                            build=tmp_path / "b")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("reverse", [False, True])
def test_the_control_and_the_wire_delay_are_the_least_over_nets_of_each_net_s_own(reverse):
    # c1's control misses by 6 (30 ps on 100 ps), c2's by 2.4 (12 ps on 100 ps): c2 must show it alone
    lumped = []
    for case, errors in (("c1", (30.0, 2.0)), ("c2", (12.0, 1.0))):
        f, m = _flat_and_model(case, errors=errors)
        lumped += compare_bench(f, [dict(r, model="lumped") for r in m])[0]
    f1, _ = _flat_and_model("c1")
    f2, _ = _flat_and_model("c2")
    f2 = [dict(r, wire_delay_ps=r["wire_delay_ps"] + 30.0) for r in f2]     # c2's wires 50 and 51 ps
    flat = f1 + f2
    if reverse:
        lumped, flat = lumped[::-1], flat[::-1]
    s = summary({}, {}, [], flat, lumped)
    figs, where = s["figures"], s["where"]
    assert figs["lumped_ratio"] == pytest.approx(12.0 / 5.0) and where["lumped_ratio"].startswith("c2 lumped s0:CLK")
    assert figs["lumped_ratio_c1"] == pytest.approx(30.0 / 5.0) and figs["lumped_ratio_c2"] == pytest.approx(2.4)
    assert figs["wire_delay_ps"] == 21.0 and figs["wire_delay_ps_c2"] == 51.0
    # one net whose control would pass is not hidden by another's
    assert not figs["lumped_ratio"] >= 2.5


def test_the_wire_part_is_compared_from_gclk_to_the_pin():
    # flat: GCLK 50 ps, pin 80 ps (wire 30); model: GCLK 52, pin 84 (wire 32): 2 ps on a 2 ps floor -> ratio 1
    flat = [_bench_row("c1", "flat", "drv:GCLK", "rise", 50.0, 100.0, role="driver"),
            _bench_row("c1", "flat", "s0:CLK", "rise", 80.0, 100.0, wire=30.0)]
    model = [_bench_row("c1", "lumped", "drv:GCLK", "rise", 52.0, 100.0, role="driver"),
             _bench_row("c1", "lumped", "s0:CLK", "rise", 84.0, 100.0)]
    (row,) = bench.wire_compare(flat, model)
    assert row["figure"] == "wire" and row["flat_ps"] == pytest.approx(30.0) and row["model_ps"] == pytest.approx(32.0)
    assert row["ratio"] == pytest.approx(1.0)
    # an unmeasured model pin is left out
    assert bench.wire_compare(flat, [model[0], dict(model[1], delay_ps=None, measured=False)]) == []
    s = summary({}, {}, [], flat, None, {"lumped": [row]})
    assert s["figures"]["lumped_wire_ratio"] == pytest.approx(1.0) and s["figures"]["lumped_wire_ratio_c1"] == 1.0


def test_the_net_s_time_constant_by_hand_at_one_point():
    from wirereduce.libread import library_path, pin_capacitance
    from wirereduce.playback import thevenin_kohm
    net, _ = read_case(CASES / "br4")
    r_th = max(thevenin_kohm("ss_hot", "rise", 20.0), thevenin_kohm("ss_hot", "fall", 20.0))
    caps = [pin_capacitance(library_path("ss_hot", s.cell), s.cell, s.pin) for s in net.sinks]
    c_tot = net.total_cap_ff() + sum(max(c["rise"], c["fall"]) for c in caps) + 1.0 * len(net.sinks)
    assert bench.time_constant_ps(net, "ss_hot", 20.0, 1.0) == pytest.approx(r_th * c_tot, rel=1e-12)
    # about 3.6 kohm and 55 fF: the br4 flat pins settled 4.6 of these after the rise began
    assert 150.0 < bench.time_constant_ps(net, "ss_hot", 20.0, 1.0) < 250.0
    # a larger load, a longer time constant
    assert bench.time_constant_ps(net, "ss_hot", 20.0, 4.0) > bench.time_constant_ps(net, "ss_hot", 20.0, 1.0) + 80


@pytest.mark.parametrize("settle", [0.0, -1.0, math.nan, math.inf, True])
def test_a_window_without_a_positive_settle_is_refused(settle):
    th = measure.Thresholds()
    with pytest.raises(PlaybackError, match="settle time"):
        bench.window(20.0, th, settle)


def test_hprima_that_equals_prima_is_carried_and_a_different_model_is_not(tmp_path):
    from wirereduce.reduce.build import build_model
    case = tmp_path / "ht2"
    shutil.copytree(CASES / "ht2", case)
    shutil.rmtree(case / "models", ignore_errors=True)
    prima1 = build_model(case, "prima", 1, out=io.StringIO())
    hprima1 = build_model(case, "hprima", 1, out=io.StringIO(), blocks=2)
    prima2 = build_model(case, "prima", 2, out=io.StringIO())
    assert not (prima1.failed or hprima1.failed or prima2.failed)
    same = bench.admittance_difference(prima1.realization, hprima1.realization)
    other = bench.admittance_difference(prima1.realization, prima2.realization)
    assert same <= bench.SAME_Y_REL < other
    # both ways round the figure is the same
    assert bench.admittance_difference(hprima1.realization, prima1.realization) == pytest.approx(same, abs=1e-15)
    outcomes = {"prima": {"ht2": prima1}}
    assert bench._same_model("hprima", "ht2", outcomes, hprima1) == ("prima_q1", same)
    assert bench._same_model("hprima", "ht2", {"prima": {"ht2": prima2}}, hprima1) is None
    assert bench._same_model("hprima", "ht2", {}, hprima1) is None            # no PRIMA model to carry
    assert bench._same_model("prima", "ht2", outcomes, prima1) is None        # only hierarchical PRIMA is carried
