"""IEKS Norton currents against ngspice of the same shorted grid, time and error side by side.

Writes doc/results/ieks.md, beside Table 2 of the HiPRIME paper, and one JSON a grid in build/ieks_scaling/.
Each grid runs in its own one-thread worker process, at most 3 at once. Run it as
`build/venv/bin/python tools/ieks_scaling.py`. It is a study, not a timed test.
"""
from __future__ import annotations

import os

os.environ["OPENBLAS_NUM_THREADS"] = "1"        # before numpy: one thread, as ngspice has

import argparse  # noqa: E402
import json  # noqa: E402
import multiprocessing as mp  # noqa: E402
import platform  # noqa: E402
import shlex  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from wirereduce.mna import stamp  # noqa: E402
from wirereduce.nets.grid import grid, node_name, split_blocks  # noqa: E402
from wirereduce.reduce import ieks, norton  # noqa: E402

OUT = ROOT / "doc" / "results" / "ieks.md"
PARTS = ROOT / "build" / "ieks_scaling"
CURRENTS = ROOT / "tests" / "cases" / "ck_currents"
CELLS = ("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L", "DLLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R",
         "DFFASRHQNx1_ASAP7_75t_SL")
CORNER = "ss_hot"
# 1,045, 8,008 and 14,145 nodes with the segments' mid nodes, near the paper's 1,000, 7,861 and 14,081
SIZES = (19, 52, 69)
SINKS = 50
MULT = 100
DELAYS_PS = (13, 113)           # the PWLs start at -12.5 ps
SEED = 7
BUMP_EVERY = 16
M = 96
# the block form keeps a column a source group (here every sink, each at its own arrival), so its moments
# per group are fewer: 50 groups x 8 moments are at most 400 vectors
M_BLOCK = 8
H_PS = 0.5
T_STOP_PS = 600.0
TMAX_PS = 0.25
PAPER = {7861: (1.46, 697.13, 477.48), 14081: (3.88, 2728.18, 703.14)}   # HiPRIME Table 2: IEKS s, Spice s, speed-up


def sinks_of(g, n: int, count: int, seed: int):
    """`count` sinks at distinct grid nodes that are no bump node, drawn with default_rng(seed): the cells'
    PWLs in turn, MULT flops a node and a whole-ps delay in DELAYS_PS."""
    rng = np.random.default_rng(seed)
    pwls = {c: ieks.read_pwl(CURRENTS / ("%s.%s.pwl" % (c, CORNER))) for c in CELLS}
    bumps = {b["node"] for b in g.meta["bumps"]}
    if count > n * n - len(bumps):
        raise SystemExit("%d sinks do not fit on the %d x %d grid's %d nodes that are no bump"
                         % (count, n, n, n * n - len(bumps)))
    out, used = [], set()
    while len(out) < count:
        i, j = (int(x) for x in rng.integers(0, n, 2))
        node = node_name(g.name, i, j)
        if node in bumps or node in used:
            continue
        used.add(node)
        delay = float(rng.integers(DELAYS_PS[0], DELAYS_PS[1] + 1))
        out.append(norton.Sink(node, pwls[CELLS[len(out) % len(CELLS)]], MULT, delay))
    return out


def run_size(args: tuple) -> dict:
    """Stamp, IEKS, ngspice and flat backward Euler on one grid; the figures as a JSON-ready dict."""
    n, count, seed, M_, h, t_stop, tmax = args
    from wirereduce.sim.ngspice import session
    g = grid("g%d" % n, n, 20.0, BUMP_EVERY, 0.05, 10.0, True)
    blk = split_blocks(g, 1, 1)[0]
    sinks = sinks_of(g, n, count, seed)

    t0 = time.perf_counter()
    pencil = stamp(blk)
    t_stamp = time.perf_counter() - t0

    # ngspice reference
    sess = session()
    t_ref, ref, t_ng = norton.ngspice_norton(blk, sinks, h, t_stop, tmax, sess)

    # flat backward Euler at the same h, to separate the reduction's error from the step's
    flat = norton.flat_currents(blk, sinks, h, t_stop, pencil=pencil)
    cmp_flat = norton.compare_norton(t_ref, norton.interpolate(flat, t_ref), ref, flat.ports)

    # IEKS at h and h/2, in the summed and in the block form
    forms = {}
    for form, moments in (("summed", M_), ("block", M_BLOCK)):
        t0 = time.perf_counter()
        res = norton.norton_currents(blk, sinks, moments, h, t_stop, pencil=pencil, form=form)
        t_ieks = time.perf_counter() - t0
        fine = norton.norton_currents(blk, sinks, moments, h / 2, t_stop, pencil=pencil, form=form)
        cmp = norton.compare_norton(t_ref, norton.interpolate(res, t_ref), ref, res.ports)
        cmp2 = norton.compare_norton(t_ref, norton.interpolate(fine, t_ref), ref, fine.ports)
        diff = norton.step_difference(res, fine)
        forms[form] = {"M": moments, "columns": res.figures["columns"], "k": res.figures["states"],
                       "deflated": res.figures["deflated"], "ieks_s": t_ieks, "peak_ma": cmp["peak_ma"],
                       "peak_port": cmp["peak_port"], "worst_error_ma": cmp["worst_error_ma"],
                       "worst_port": cmp["worst_port"], "worst_time_ps": cmp["worst_time_ps"],
                       "norton_ratio": cmp["norton_ratio"], "norton_ratio_h2": cmp2["norton_ratio"],
                       "h_h2_difference_ma": diff, "h_h2_difference_of_bound": diff / cmp["bound_ma"],
                       "ieks_vs_flat_of_bound": float(np.max(np.abs(res.currents_ma - flat.currents_ma)))
                       / cmp["bound_ma"]}
    return {"n": n, "nodes": len(blk.nodes()), "states": pencil.size, "ports": len(blk.ports),
            "inductors": len(blk.by_kind("L")), "sinks": count, "h_ps": h, "t_stop_ps": t_stop, "tmax_ps": tmax,
            "stamp_s": t_stamp, "ngspice_s": t_ng, "ngspice_points": int(t_ref.size), "ngspice": sess.version,
            "flat_s": flat.figures["seconds"], "flat_norton_ratio": cmp_flat["norton_ratio"], "forms": forms}


def _commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0:
        return "unknown (git rev-parse failed)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_table(rows: list[dict], command: str, wall_s: float) -> str:
    rows = sorted(rows, key=lambda r: r["nodes"])
    lines = [
        "# IEKS Norton currents against ngspice of the same shorted grid",
        "",
        "Generated by `%s` (commit %s) on this machine (%s, %d cores), %d grids side by side, one worker process "
        "a grid, one thread each; wall clock of the whole run %.0f s. Corner %s (the flops' supply currents of "
        "tests/cases/ck_currents)." % (command, _commit(), platform.machine(), os.cpu_count() or 0, len(rows),
                                       wall_s, CORNER),
        "",
        "| N x N | nodes | states n | ports | sinks | form | columns | M | k | deflated | stamp (s) | IEKS (s) | "
        "ngspice (s) | ngspice points | speedup ngspice / (stamp + IEKS) | peak port current (mA) | "
        "worst error (mA) | norton_ratio at h | at h/2 | h vs h/2 (share of bound) | flat BE (s) | "
        "flat BE norton_ratio | IEKS vs flat BE (share of bound) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        for form in ("summed", "block"):
            f = r["forms"][form]
            lines.append("| %d x %d | %d | %d | %d | %d | %s | %d | %d | %d | %d | %.3f | %.3f | %.1f | %d | %.0fx | "
                         "%.3f | %.4f (%s, %.2f ps) | %.3f | %.3f | %.4f | %.1f | %.3f | %.3f |"
                         % (r["n"], r["n"], r["nodes"], r["states"], r["ports"], r["sinks"], form, f["columns"],
                            f["M"], f["k"], f["deflated"], r["stamp_s"], f["ieks_s"], r["ngspice_s"],
                            r["ngspice_points"], r["ngspice_s"] / (r["stamp_s"] + f["ieks_s"]), f["peak_ma"],
                            f["worst_error_ma"], f["worst_port"], f["worst_time_ps"], f["norton_ratio"],
                            f["norton_ratio_h2"], f["h_h2_difference_of_bound"], r["flat_s"],
                            r["flat_norton_ratio"], f["ieks_vs_flat_of_bound"]))
    misses = [(r, form) for r in rows for form in ("summed", "block")
              if r["forms"][form]["norton_ratio"] > 1.0 or r["forms"][form]["norton_ratio_h2"] > 1.0]
    lines += [
        "",
        "Misses of the 5 %% bound (norton_ratio above 1 at h or h/2): %s." % (
            "; ".join("%d nodes, %s form: IEKS %.3f at h (k = %d vectors kept of %d columns x M = %d), flat "
                      "backward Euler at the same h %.3f, so the reduction's share is %.3f of the bound"
                      % (r["nodes"], form, r["forms"][form]["norton_ratio"], r["forms"][form]["k"],
                         r["forms"][form]["columns"], r["forms"][form]["M"], r["flat_norton_ratio"],
                         r["forms"][form]["ieks_vs_flat_of_bound"]) for r, form in misses) or "none"),
    ]
    lines += [
        "",
        "The paper's Table 2 (IEKS in C on a PIII 933 MHz, against Spice): 7,861 nodes 1.46 s against 697.13 s "
        "(477.48x); 14,081 nodes 3.88 s against 2,728.18 s (703.14x).",
        "",
        "Setup. Grids of nets/grid.py, rlc: segment R 0.2 ohm + L 1 pH, C 0.024 fF a grid node, a bump every %d "
        "nodes; the whole grid one block (split_blocks(grid, 1, 1)), its bump nodes the ports, shorted (0 V "
        "sources in ngspice; u = 0 in IEKS). Nodes: grid nodes and the segments' mid nodes; states n: the "
        "pencil's unknowns after the capacitance-less mid nodes are eliminated (node voltages and inductor "
        "currents). %d sinks at distinct non-bump grid nodes (numpy default_rng(%d)), the five cells' %s PWLs "
        "in turn, %d flops a node, delays drawn from %d .. %d ps in whole ps." % (
            BUMP_EVERY, rows[0]["sinks"] if rows else SINKS, SEED, CORNER, MULT, DELAYS_PS[0], DELAYS_PS[1]),
        "",
        "IEKS: reduce/norton.py, M moment vectors (eq. (7), Table 1) for each column: the summed form sums every "
        "sink into one column, the block form keeps one column a source group (sinks of one waveform and "
        "arrival). V after deflation has k columns, backward "
        "Euler at h = %g ps to %g ps with one factorisation; IEKS (s) is moments, basis and integration, stamp "
        "(s) the sparse pencil of eq. (1). ngspice %s through libngspice in the same worker: gear, tmax %g ps, "
        "deck load and transient timed; its port currents are the reference. Error: worst |i_N - i_ngspice| over "
        "ngspice's time points and all ports (i_N interpolated linearly between its steps); norton_ratio = that "
        "worst error / (5 %% of the peak port current), the Norton bound; at h/2 likewise; "
        "h vs h/2 is max |i_N(h) - i_N(h/2)| at the times of step h as a share of the bound. Flat BE: backward "
        "Euler on the whole pencil at the same h, one sparse LU (norton.flat_currents), against the same ngspice "
        "run; IEKS vs flat BE: max |i_N,IEKS - i_N,flat| at the times of step h, the reduction's own share." % (
            rows[0]["h_ps"] if rows else H_PS, rows[0]["t_stop_ps"] if rows else T_STOP_PS,
            rows[0]["ngspice"] if rows else "", rows[0]["tmax_ps"] if rows else TMAX_PS),
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sizes", type=int, nargs="+", default=list(SIZES), help="grid nodes per side")
    ap.add_argument("--sinks", type=int, default=SINKS)
    ap.add_argument("--moments", type=int, default=M)
    ap.add_argument("--jobs", type=int, default=3, help="worker processes (at most 3 ngspice sessions)")
    ap.add_argument("--out", default=str(OUT))
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        raise SystemExit("--jobs %d: 1 .. 3 workers" % args.jobs)
    command = "build/venv/bin/python tools/ieks_scaling.py" + "".join(
        " " + shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    PARTS.mkdir(parents=True, exist_ok=True)
    jobs = [(n, args.sinks, SEED, args.moments, H_PS, T_STOP_PS, TMAX_PS) for n in args.sizes]
    start = time.perf_counter()
    rows, failed = [], []
    with mp.get_context("spawn").Pool(min(args.jobs, len(jobs)), maxtasksperchild=1) as pool:
        pending = {n: pool.apply_async(run_size, (job,)) for n, job in zip(args.sizes, jobs)}
        for n, fut in pending.items():
            try:
                row = fut.get()
            except Exception as err:        # a grid that fails is listed; the run then exits 1
                failed.append("%d x %d: %s: %s" % (n, n, type(err).__name__, err))
                print("grid %d x %d failed: %s" % (n, n, err), flush=True)
                continue
            (PARTS / ("n%d.json" % n)).write_text(json.dumps(row, indent=1, sort_keys=True) + "\n")
            print("grid %d x %d: %d nodes, ngspice %.1f s; %s" % (
                n, n, row["nodes"], row["ngspice_s"], "; ".join(
                    "%s IEKS %.3f s, norton_ratio %.3f" % (form, f["ieks_s"], f["norton_ratio"])
                    for form, f in row["forms"].items())), flush=True)
            rows.append(row)
    wall = time.perf_counter() - start
    if failed:
        print("no table written; failed grids:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    Path(args.out).write_text(write_table(rows, command, wall), encoding="utf-8")
    print("wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
