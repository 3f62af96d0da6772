"""AWE at orders 1..10 on ht2, br1 and mesh2: Hankel conditioning, unstable poles, linear-playback error.

Writes doc/results/awe-sweep.md and build/report/awe_sweep.png. Every order with a model at both edges is
realised, checked in ngspice and played back linearly against the flat net beside the Elmore model. The slew
and load are a point of the [tuning] set of tests/cases/split.toml. Run it as
`PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow build/venv/bin/python tools/awe_sweep.py [--jobs N]`.
"""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wirereduce.options import resolve_corner  # noqa: E402
from wirereduce.kit import get_kit  # noqa: E402
from wirereduce.awe_study import least_order, play_sweep, stop_order  # noqa: E402
from wirereduce.reduce.awe import HANKEL_COND_LIMIT  # noqa: E402
from wirereduce.sim.cache import Cache  # noqa: E402

CASES = ("ht2", "br1", "mesh2")
ORDERS = tuple(range(1, 11))
CORNER = "ss_hot"
SLEW_PS = 10.0
CLOAD_FF = 0.5
MAX_WORKERS = 3
OUT = ROOT / "doc" / "results" / "awe-sweep.md"
PNG = ROOT / "build" / "report" / "awe_sweep.png"
COMMAND = "PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow build/venv/bin/python tools/awe_sweep.py"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=MAX_WORKERS)
    args = ap.parse_args()
    if not 1 <= args.jobs <= MAX_WORKERS:
        ap.error("--jobs must be 1..%d" % MAX_WORKERS)

    corner = resolve_corner(get_kit("asap7"), CORNER, None, None)
    cache = Cache(ROOT / "build" / "cache")
    t0 = time.perf_counter()
    played = []
    for case in CASES:
        res = play_sweep(ROOT / "tests" / "cases" / case, corner, SLEW_PS, CLOAD_FF, ORDERS, workers=args.jobs,
                         run_root=ROOT / "build" / "runs", cache=cache,
                         models_dir=ROOT / "build" / "awe" / case / "models", out=sys.stderr)
        played.append(res)
        for line in _lines(res):
            print(line, flush=True)

    seconds = time.perf_counter() - t0
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "wirereduce", "tools/awe_sweep.py"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    commit += " with uncommitted changes in wirereduce/ or tools/awe_sweep.py" if dirty else ""
    text = _report(played, commit, seconds)
    OUT.write_text(text)
    print(text)
    _plot(played, commit)
    print("wrote %s and %s" % (OUT, PNG))
    return 0


def _cond(rows_r, rows_f, i) -> tuple[float, str]:
    a, b = rows_r[i], rows_f[i]
    return (a.sink_cond, a.worst_sink + " rise") if not b.sink_cond > a.sink_cond else (b.sink_cond,
                                                                                         b.worst_sink + " fall")


def _table_rows(res):
    rr, rf = res.rows["rise"], res.rows["fall"]
    out = []
    for i, (a, b) in enumerate(zip(rr, rf)):
        cond, where = _cond(rr, rf, i)
        drv = max(a.driving_cond, b.driving_cond)
        model = "yes" if a.ratio is not None else "no: " + _why(a, b)
        out.append((a.q, cond, where, drv, "%d / %d" % (a.unstable_poles, b.unstable_poles),
                    "%d / %d" % (a.singular, b.singular), model, a.ratio, a.ratio_at))
    return out


def _why(a, b) -> str:
    parts = []
    for edge, r in (("rise", a), ("fall", b)):
        sinks = [why for pin, why in r.misses.items() if pin != r.result.driving_pin]
        unstable = sum(1 for why in sinks if "Re >= 0" in why)
        singular = sum(1 for why in sinks if "singular" in why)
        drv = [why for pin, why in r.misses.items() if pin == r.result.driving_pin]
        bits = []
        if unstable:
            bits.append("%d sinks unstable" % unstable)
        if singular:
            bits.append("%d sinks singular" % singular)
        other = len(sinks) - unstable - singular
        if other:
            bits.append("%d sinks with no fit" % other)
        if drv:
            bits.append("driver: " + ("unrealisable" if "unrealisable" in drv[0] else
                                      "singular" if "singular" in drv[0] else "unstable" if "Re >= 0" in drv[0]
                                      else "no fit"))
        parts.append("%s %s" % (edge, ", ".join(bits) if bits else "none"))
    return "; ".join(parts)


def _lines(res) -> list[str]:
    out = ["%s: Elmore worst ratio %.3g (%s)" % (res.case, res.elmore_ratio, res.elmore_at)]
    for q, cond, where, drv, unst, sing, model, ratio, at in _table_rows(res):
        out.append("%s q=%2d  cond %.3g (%s)  driver %.3g  unstable %s  singular %s  %s%s"
                   % (res.case, q, cond, where, drv, unst, sing, model,
                      "  worst ratio %.3g (%s)" % (ratio, at) if ratio is not None else ""))
    return out


def _report(played, commit, seconds) -> str:
    out = [
        "# AWE order sweep: Hankel conditioning, unstable poles and linear-playback error at q = 1..10",
        "",
        "Generated by `%s` (commit %s), in %.0f s. Corner `%s` (SS, 0.63 V, 125 C); input slew %g ps (10-90 %%); "
        "cload %g fF at every sink pin; both edges. Method: the docstring of reduce/awe.py (algorithms awe, "
        "sweep, play_sweep) and of tools/awe_sweep.py. Linear-playback runs whose cache key (the deck with its "
        "model expanded) was in build/cache were read from it."
        % (COMMAND, commit, seconds, CORNER, SLEW_PS, CLOAD_FF),
        "",
        "Columns: Hankel cond = 2-norm condition number of the q x q Hankel matrix of eq. H1 on the time-scaled "
        "moments, worst over the sinks and both edges (above %g the system counts as singular and the sink has no "
        "fit); driver cond = the same for the driving point's Y(s)/s fit; unstable = poles with Re >= 0 over the "
        "sinks' fits, rise / fall; singular = sinks with no fit, rise / fall; model = every sink stable and the "
        "driving point realisable as series RC branches at both edges. Worst ratio = |model - flat| / max(5 %% "
        "|flat|, 2 ps) over delay and slew at every sink and both edges, linear playback (architecture section "
        "7.5): it chooses orders and judges no model." % HANKEL_COND_LIMIT,
        "",
        "| case | q | Hankel cond | worst at | driver cond | unstable | singular | model | worst ratio | where |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for res in played:
        out.append("| %s | Elmore | - | - | - | - | - | yes | %.3g | %s |" % (res.case, res.elmore_ratio,
                                                                             res.elmore_at))
        for q, cond, where, drv, unst, sing, model, ratio, at in _table_rows(res):
            out.append("| %s | %d | %.3g | %s | %.3g | %s | %s | %s | %s | %s |"
                       % (res.case, q, cond, where, drv, unst, sing, model,
                          "%.3g" % ratio if ratio is not None else "-", at or "-"))
    out += ["",
            "Order where the error stops falling as q grows, over the orders with a model (the first whose next "
            "order with a model has a worst ratio not below its own, else the last order with a model), and the "
            "order of the least worst ratio, from the table above:",
            "",
            "| case | stops falling at q | why | worst ratio there | least at q | least worst ratio | Elmore |",
            "|---|---|---|---|---|---|---|"]
    for res in played:
        rows = res.rows["rise"]
        q, why = stop_order(rows)
        lq = least_order(rows)
        at = {r.q: r.ratio for r in rows}
        out.append("| %s | %s | %s | %s | %s | %s | %.3g |"
                   % (res.case, q if q is not None else "-", why, "%.3g" % at[q] if q is not None else "-",
                      lq if lq is not None else "-", "%.3g" % at[lq] if lq is not None else "-", res.elmore_ratio))
    out.append("")
    for res in played:
        first = res.rows["rise"][0]
        if first.q == 1 and first.ratio is not None:
            out.append("- %s: AWE at q = 1 (the sinks' poles are Elmore's; the driver one series RC branch) %.3g "
                       "against Elmore (the same poles; the driver the pi-model) %.3g."
                       % (res.case, first.ratio, res.elmore_ratio))
    out.append("")
    checks = [c for res in played for c in res.checks.values()]
    worst = max(max(c["op_error"], c["ac_error_h"], c["ac_error_y"]) for c in checks)
    out.append("Every model played was first checked in ngspice (`op`, and `ac` at the least dominant pole over "
               "the sinks) against its Python transfer functions: %d models, largest relative error %.2g (limit "
               "1e-6). Values compared per model: %s. Plot: build/report/awe_sweep.png (not committed)."
               % (len(checks), worst, ", ".join("%s %d" % (res.case, res.compared) for res in played)))
    out.append("")
    return "\n".join(out)


def _plot(played, commit) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    PNG.parent.mkdir(parents=True, exist_ok=True)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for res in played:
        rr, rf = res.rows["rise"], res.rows["fall"]
        qs = [r.q for r in rr]
        conds = [_cond(rr, rf, i)[0] for i in range(len(rr))]
        line, = ax1.semilogy(qs, [c if math.isfinite(c) else math.nan for c in conds], "o-", label=res.case)
        # an order with no model is a gap in the line (NaN), not a segment across it
        ax2.semilogy(qs, [r.ratio if r.ratio is not None else math.nan for r in rr], "o-", color=line.get_color(),
                     label="%s AWE" % res.case)
        ax2.axhline(res.elmore_ratio, ls="--", color=line.get_color(), label="%s Elmore" % res.case)
    ax1.axhline(HANKEL_COND_LIMIT, color="k", lw=0.8, ls=":", label="singular above %g" % HANKEL_COND_LIMIT)
    ax1.set_xlabel("order q")
    ax1.set_ylabel("Hankel condition number (worst sink, both edges)")
    ax1.legend(fontsize=8)
    ax2.set_xlabel("order q (orders with a model only)")
    ax2.set_ylabel("worst ratio |model - flat| / max(5 % |flat|, 2 ps)")
    ax2.legend(fontsize=7)
    for ax in (ax1, ax2):
        ax.set_xticks(list(ORDERS))
        ax.grid(True, which="both", lw=0.3)
    fig.suptitle("AWE sweep, corner %s, slew %g ps, cload %g fF, linear playback; tools/awe_sweep.py at %s"
                 % (CORNER, SLEW_PS, CLOAD_FF, commit), fontsize=9)
    fig.tight_layout()
    fig.savefig(PNG, dpi=120)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
