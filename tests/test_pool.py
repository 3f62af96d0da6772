"""sim/pool.py: failed points keep their message and get no figure; the cache serves a second run."""
import io

import pytest

from wirereduce.kit import get_kit
from wirereduce.sim import cache as cache_mod
from wirereduce.sim.pool import DeckJob, Point, run

DECK = """* rc_pool: 1 kohm into 10 fF driven by a ramp of .param top volts
.param top=1
VIN in 0 pwl(0 0 10p 0 30p {top})
R1 in out 1k
C1 out 0 10f
.end
"""


def measure_rc(vecs, spec):
    """Test measure: time of the output's 50 % crossing of 1 V (fails when `top` keeps it below)."""
    from wirereduce.sim import measure
    return {"t50_ps": measure.crossing(vecs["time"], vecs["out"], 0.5, True, 0.0) * 1e12}


def _job(tops):
    job = DeckJob(name="rc_pool", text=DECK, measure="tests.test_pool:measure_rc",
                  osdi=str(get_kit("asap7").osdi_path()))
    for top in tops:
        job.points.append(Point(params={"top": top}, tran=("0.5p", "200p", "0.5p"), vectors=["out"], spec={}))
    return job


def test_failed_point_has_a_message_and_no_figure(tmp_path):
    job = _job(["1", "0.4999", "0.5001", "2"])
    cache = cache_mod.Cache(tmp_path / "cache")
    digest = cache_mod.deck_digest(job.text, tmp_path)
    for pt in job.points:
        pt.key = cache_mod.point_key(digest, pt.params, {}, "45", {}, "test")
    out = io.StringIO()
    res = run([job], 2, tmp_path / "runs", cache, out=out)["rc_pool"]
    assert res[0].ok and 10 < res[0].figures["t50_ps"] < 60
    assert not res[1].ok and res[1].figures is None and "no rising crossing" in res[1].error
    assert res[2].ok
    assert "4 to run" in out.getvalue() and "one run took" in out.getvalue()
    assert (tmp_path / "runs" / "w01").is_dir()
    # second run: the two good points come from the cache, the failed one runs again
    cache2 = cache_mod.Cache(tmp_path / "cache")
    out2 = io.StringIO()
    res2 = run([job], 1, tmp_path / "runs", cache2, out=out2)["rc_pool"]
    assert cache2.hits == 3 and res2[0].cached and res2[2].cached and not res2[1].ok
    assert res2[0].figures == pytest.approx(res[0].figures)
    # a garbled entry is reported and its point runs again
    entry = cache2._path(job.points[3].key)
    entry.write_text("{not json")
    cache3 = cache_mod.Cache(tmp_path / "cache")
    out3 = io.StringIO()
    res3 = run([job], 1, tmp_path / "runs", cache3, out=out3)["rc_pool"]
    assert "cache entry unreadable, recomputed" in out3.getvalue() and str(entry) in out3.getvalue()
    assert res3[3].ok and not res3[3].cached and res3[3].figures == pytest.approx(res[3].figures)


def test_a_point_that_fails_on_the_retry_pattern_runs_again_from_the_other_deck(tmp_path):
    # the main deck names its output node otherwise, so reading `out` fails with "no vector"
    job = _job(["1", "2"])
    job.text = DECK.replace("out", "elsewhere")
    job.retry_text, job.retry_on = DECK, "no vector"
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["rc_pool"]
    assert all(r.ok for r in res)
    # with a pattern, a failure that does not match it is not run again
    job.retry_on = "singular matrix"
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["rc_pool"]
    assert not any(r.ok for r in res) and "no vector" in res[0].error
    # a retry that fails too fails the point
    job.retry_text, job.retry_on = DECK.replace("out", "nowhere"), "no vector"
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["rc_pool"]
    assert not any(r.ok for r in res) and "(retry)" in res[0].error
