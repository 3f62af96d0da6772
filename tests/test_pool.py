"""The ngspice worker pool of sim/pool.py."""
import io
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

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


# point limits and worker deaths
LONG = ("0.1p", "200p", "0.1p")          # about 2,000 accepted time points on DECK
RUNAWAY = ("0.01p", "200p", "0.01p")     # about 20,000


def measure_sleep(vecs, spec):
    """Test measure: holds its worker for spec['sleep'] seconds, then gives its process id."""
    import time
    time.sleep(spec["sleep"])
    return {"pid": os.getpid(), "points": len(vecs["time"])}


def measure_kill(vecs, spec):
    """Test measure: the worker kills itself (SIGKILL) unless the marker exists; with `always`, every time."""
    marker = Path(spec["marker"])
    if spec.get("always") or not marker.exists():
        marker.write_text("killed once\n")
        os.kill(os.getpid(), signal.SIGKILL)
    return {"pid": os.getpid()}


def _deck_job(name, measure, points, max_points=0):
    job = DeckJob(name=name, text=DECK, measure="tests.test_pool:%s" % measure,
                  osdi=str(get_kit("asap7").osdi_path()), max_points=max_points)
    for tran, spec in points:
        job.points.append(Point(params={"top": "1"}, tran=tran, vectors=["out"], spec=spec))
    return job


def test_the_point_limit_counts_each_run_alone(tmp_path):
    # three runs of about 2,000 points in one session under a limit of 3,000: each passes
    job = _deck_job("three", "measure_sleep", [(LONG, {"sleep": 0})] * 3, max_points=3000)
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["three"]
    assert all(r.ok for r in res), [r.error for r in res]
    assert len({r.pid for r in res}) == 1 and all(2000 < r.figures["points"] < 3000 for r in res)
    assert sum(r.figures["points"] for r in res) > 3000


def test_a_runaway_point_fails_alone_and_a_good_point_beside_it_is_not_touched(tmp_path):
    # the runaway on one worker, a good point holding the other worker meanwhile
    runaway = _deck_job("runaway", "measure_sleep", [(RUNAWAY, {"sleep": 0})], max_points=3000)
    good = _deck_job("good", "measure_sleep", [(LONG, {"sleep": 3})])
    out = io.StringIO()
    got = run([runaway, good], 2, tmp_path / "runs", None, out=out)
    bad, ok = got["runaway"][0], got["good"][0]
    assert not bad.ok and bad.figures is None
    assert "point limit: 3001 time points (limit 3000)" in bad.error and "runaway point 0" in bad.error
    assert ok.ok and ok.attempts == 1 and ok.figures["pid"] == ok.pid
    assert out.getvalue().count("point limit on runaway point 0") == 1


def test_the_points_after_a_runaway_in_its_chunk_run_on_a_fresh_worker(tmp_path):
    job = _deck_job("mixed", "measure_sleep", [(RUNAWAY, {"sleep": 0}), (LONG, {"sleep": 0}),
                                               (LONG, {"sleep": 0})], max_points=3000)
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["mixed"]
    # point 1 runs first, alone (its cost is printed); then the chunk [0, 2]: 0 runs away, 2 goes back
    assert not res[0].ok and "point limit" in res[0].error
    assert res[1].ok and res[1].attempts == 1
    assert res[2].ok and res[2].attempts == 2 and res[2].pid != res[1].pid
    assert (tmp_path / "runs" / "w01" / "pid").read_text().strip() == str(res[2].pid)


def test_a_killed_worker_s_points_run_once_more_on_a_fresh_worker(tmp_path):
    # point 1 runs alone first (the cost print), with the marker already made; then the chunk [0, 2],
    # where point 0 kills its worker once: both points of the chunk run again on a fresh worker
    marker = tmp_path / "marker"
    spec = {"marker": str(marker)}
    job = _deck_job("killed", "measure_kill", [(LONG, spec), (LONG, {"marker": str(tmp_path / "made")}),
                                               (LONG, spec)])
    (tmp_path / "made").write_text("")
    out = io.StringIO()
    res = run([job], 1, tmp_path / "runs", None, out=out)["killed"]
    assert all(r.ok for r in res) and [r.attempts for r in res] == [2, 1, 2]
    assert res[0].pid == res[2].pid != res[1].pid
    assert out.getvalue().count("died (killed by SIGKILL) holding killed points [0, 2]; 2 requeued once") == 1
    # a point that kills every worker it meets fails after the second death, and the run ends
    job = _deck_job("always", "measure_kill", [(LONG, {"marker": str(marker), "always": True})])
    res = run([job], 1, tmp_path / "runs", None, out=io.StringIO())["always"]
    assert not res[0].ok and "died twice" in res[0].error and res[0].attempts == 2


SIGNAL_SCRIPT = """
import signal, sys
from pathlib import Path
from tests.test_pool import _deck_job, LONG
from wirereduce.sim import pool
job = _deck_job("slow", "measure_sleep", [(LONG, {"sleep": 60})] * 2)
try:
    pool.run([job], 2, Path(sys.argv[1]), None)
except pool.Interrupted as exc:
    print("stopped by %s: %s" % (signal.Signals(exc.signum).name, exc.summary), file=sys.stderr)
    sys.exit(128 + exc.signum)
"""


@pytest.mark.parametrize("signum, code", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_a_signal_ends_every_worker_and_says_what_was_finished(tmp_path, signum, code):
    root = Path(__file__).resolve().parents[1]
    env = dict(os.environ, PYTHONPATH=str(root))
    proc = subprocess.Popen([sys.executable, "-c", SIGNAL_SCRIPT, str(tmp_path / "runs")], cwd=root, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pid_files = [tmp_path / "runs" / w / "pid" for w in ("w01", "w02")]
    for _ in range(600):                  # up to 60 s for both workers to start (a count of polls)
        if all(p.is_file() for p in pid_files) or proc.poll() is not None:
            break
        time.sleep(0.1)
    assert all(p.is_file() for p in pid_files), proc.communicate()
    pids = [int(p.read_text()) for p in pid_files]
    time.sleep(1)
    proc.send_signal(signum)
    _, err = proc.communicate(timeout=60)
    assert proc.returncode == code, err
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert lines == ["stopped by %s: runs: 0 of 2 runs finished (their figures are in the cache), 2 not run; "
                     "2 workers ended" % signal.Signals(signum).name], err
    for pid in pids:
        assert not _alive(pid), "worker %d outlived the command" % pid


def _alive(pid: int) -> bool:
    try:
        state = Path("/proc/%d/stat" % pid).read_text().split()[2]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_no_workers_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        run([_job(["1"])], 0, tmp_path / "runs", None, out=io.StringIO())


def measure_bad(vecs, spec):
    """Test measure: gives spec['value'] as its one figure."""
    return {"t50_ps": spec["value"]}


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, "12", None])
def test_a_figure_that_is_no_finite_number_fails_its_point_and_is_not_cached(tmp_path, value):
    job = _deck_job("bad", "measure_bad", [(LONG, {"value": value}), (LONG, {"value": 12.5})])
    cache = cache_mod.Cache(tmp_path / "cache")
    for k, pt in enumerate(job.points):
        pt.key = "%064d" % k
    res = run([job], 2, tmp_path / "runs", cache, out=io.StringIO())["bad"]
    assert not res[0].ok and "is not a finite number" in res[0].error and res[0].figures is None
    assert res[1].ok and res[1].figures == {"t50_ps": 12.5}
    assert cache.get(job.points[0].key) is None and cache.get(job.points[1].key) == {"t50_ps": 12.5}


def test_workers_that_cannot_start_end_the_run_with_failed_points(tmp_path):
    # each worker's run folder is taken by a file, so every worker dies before it is ready
    runs = tmp_path / "runs"
    runs.mkdir()
    for w in ("w01", "w02"):
        (runs / w).write_text("not a folder\n")
    job = _deck_job("nostart", "measure_sleep", [(LONG, {"sleep": 0})] * 3)
    out = io.StringIO()
    res = run([job], 2, runs, None, out=out)["nostart"]
    assert all(not r.ok and "no worker could start" in r.error for r in res)
    assert out.getvalue().count("died before it was ready") == 6
    assert out.getvalue().count("the slot is closed") == 2
