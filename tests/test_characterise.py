"""char/characterise.py checked without ngspice."""
import io
import re

import numpy as np
import pytest

from wirereduce.char import characterise as ch
from wirereduce.char import pincap
from wirereduce.options import resolve_corner
from wirereduce.kit import get_kit
from wirereduce.sim.cache import CacheError
from wirereduce.sim.pool import Result


def fake_run(fail_job=None, fail_index=None):
    """A pool stand-in: figures that encode slew and load, so a swapped axis shows."""
    def run(jobs, workers, run_root, cache, label="", out=None):
        res = {}
        for job in jobs:
            rs = []
            for i, pt in enumerate(job.points):
                if job.name == fail_job and i == fail_index:
                    rs.append(Result(job.name, i, False, error="%s point %d: planted failure" % (job.name, i)))
                elif "slew_ps" in pt.spec:
                    s, c = pt.spec["slew_ps"], pt.spec["load_ff"]
                    rs.append(Result(job.name, i, True, figures={
                        "rise_delay": 10 * s + c, "rise_slew": 20 * s + c,
                        "fall_delay": 30 * s + c, "fall_slew": 40 * s + c}))
                else:
                    k = int(re.search(r"\.s(\d+)\.", job.name).group(1))   # side combination
                    rs.append(Result(job.name, i, True, figures={"rise_capacitance": 1.0 + k,
                                                                  "fall_capacitance": 2.0 + k}))
            res[job.name] = rs
        return res
    return run


@pytest.fixture
def corner():
    return resolve_corner(get_kit("asap7"), "ss", None, None)


def test_rows_are_slews_and_columns_are_loads(tmp_path, corner, monkeypatch):
    monkeypatch.setattr(ch, "run_pool", fake_run())
    monkeypatch.setattr(ch, "ngspice_version", lambda: "45")
    out = ch.characterise(["ICGx2_ASAP7_75t_SL"], corner, tmp_path / "lib", tmp_path / "build", 1, "test",
                          out=io.StringIO())
    assert out[0].path and not out[0].failures
    text = out[0].path.read_text()
    group = text[text.index('when : "ENA & !SE"'):]
    rows = re.findall(r'"([^"]*)"', group[group.index("cell_rise"):].split(");")[0])
    first = [float(x) for x in rows[0].split(",")]
    last = [float(x) for x in rows[-1].split(",")]
    assert first[0] == pytest.approx(10 * 5 + 1.44) and first[-1] == pytest.approx(10 * 5 + 92.16)
    assert last[0] == pytest.approx(10 * 320 + 1.44)
    fall_tr = group[group.index("fall_transition"):].split(");")[0]
    assert "%g" % (40 * 5 + 1.44) in fall_tr
    # pin capacitance: largest over the side combinations, ranges give the least
    clk = text[text.index("pin (CLK)"):]
    assert "rise_capacitance : 4;" in clk and "rise_capacitance_range (1, 4);" in clk


def test_failed_run_leaves_the_cell_out_and_removes_an_old_file(tmp_path, corner, monkeypatch):
    old = tmp_path / "lib" / "ss" / "ICGx2_ASAP7_75t_SL.lib"
    old.parent.mkdir(parents=True)
    old.write_text("old library\n")
    monkeypatch.setattr(ch, "run_pool", fake_run("ICGx2_ASAP7_75t_SL.CLK-GCLK.s2.ss", 17))
    monkeypatch.setattr(ch, "ngspice_version", lambda: "45")
    out = ch.characterise(["ICGx2_ASAP7_75t_SL"], corner, tmp_path / "lib", tmp_path / "build", 1, "test",
                          out=io.StringIO())
    assert out[0].path is None and len(out[0].failures) == 1 and "planted failure" in out[0].failures[0]
    assert not old.exists()


def test_cell_without_an_entry_fails(tmp_path, corner):
    with pytest.raises(ValueError, match="no entry"):
        ch.characterise(["NOR2xp33_ASAP7_75t_R"], corner, tmp_path, tmp_path, 1, "test", out=io.StringIO())


def test_extrapolated_corner_is_written_and_flagged(tmp_path, monkeypatch):
    corner = get_kit("asap7").corner("SS", 150)
    assert corner.name == "ss_150c_0p63v" and corner.extrapolated
    monkeypatch.setattr(ch, "run_pool", fake_run())
    monkeypatch.setattr(ch, "ngspice_version", lambda: "45")
    out = ch.characterise(["ICGx2_ASAP7_75t_SL"], corner, tmp_path / "lib", tmp_path / "build", 1, "test",
                          out=io.StringIO())
    text = out[0].path.read_text()
    assert "model extrapolation" in text[:600] and "nom_temperature : 150;" in text


def test_points_name_the_figures_their_measure_returns(tmp_path, corner, monkeypatch):
    monkeypatch.setattr(ch, "ngspice_version", lambda: "45")
    p = ch.plan(["DFFASRHQNx1_ASAP7_75t_SL"], corner, tmp_path / "build")
    kinds = set()
    for job in p.jobs:
        for pt in job.points:
            if job.measure.endswith(":measure_arc"):
                edges = [mk["edge"] for mk in pt.spec["marks"]]
                assert pt.fields == tuple("%s_%s" % (e, k) for e in edges for k in ("delay", "slew")), job.name
                kinds.add("arc")
            else:
                assert job.measure.endswith(":measure_pincap")
                assert pt.fields == ("rise_capacitance", "fall_capacitance")
                kinds.add("pincap")
    assert kinds == {"arc", "pincap"}


def test_pincap_measure_returns_its_fields():
    t = [0.0, 10e-12, 30e-12, 400e-12, 410e-12, 430e-12, 800e-12]
    i = [0.0, -1e-6, 0.0, 0.0, 1e-6, 0.0, 0.0]                 # charge in on the rise, back on the fall
    figs = pincap.measure_pincap({"time": np.array(t), "src": np.array(i)},
                                 {"vdd": 0.63, "t_rise": 0.0, "t_fall": 400e-12, "t_stop": 800e-12, "source": "src"})
    assert tuple(figs) == pincap.FIELDS


def test_unwritable_cache_fails_before_any_run(tmp_path, corner, monkeypatch):
    def no_run(*a, **k):
        raise AssertionError("a run started")
    monkeypatch.setattr(ch, "run_pool", no_run)
    monkeypatch.setattr(ch, "ngspice_version", no_run)
    (tmp_path / "afile").write_text("")
    with pytest.raises(CacheError, match=re.escape(str(tmp_path / "afile" / "cache"))):
        ch.characterise(["ICGx2_ASAP7_75t_SL"], corner, tmp_path / "lib", tmp_path / "afile", 1, "test",
                        out=io.StringIO())


def test_printed_line_names_the_extrapolation_reason(tmp_path, monkeypatch):
    corner = get_kit("asap7").corner("SS", 150, 0.5)
    monkeypatch.setattr(ch, "run_pool", fake_run())
    monkeypatch.setattr(ch, "ngspice_version", lambda: "45")
    buf = io.StringIO()
    ch.characterise(["INVx1_ASAP7_75t_R"], corner, tmp_path / "lib", tmp_path / "build", 1, "test", out=buf)
    first = buf.getvalue().splitlines()[0]
    assert "model extrapolation (temperature 150 C outside -40..125 C; vdd 0.5 V outside" in first
