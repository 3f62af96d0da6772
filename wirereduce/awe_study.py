"""The AWE order sweep played back linearly beside the Elmore model, and the order it points to."""
from __future__ import annotations

import io
import math
from dataclasses import dataclass
from pathlib import Path

from . import playback
from .fileio import write_atomic
from .libread import library_path, pin_capacitance
from .reduce.awe import AweError, SweepRow, sweep
from .reduce.macromodel import awe_subckt, check_macromodel, elmore_subckt


@dataclass
class PlayedSweep:
    """play_sweep's figures: the sweep per edge, and the Elmore model's worst ratio at the same points."""
    case: str
    corner: str
    slew_ps: float
    cload_ff: float
    rows: dict[str, list[SweepRow]]           # edge -> one row per q
    elmore_ratio: float
    elmore_at: str
    checks: dict[str, dict]                   # model label -> check_macromodel figures
    compared: int                             # values compared per model (delay and slew, sinks, edges)


def stop_order(rows: list[SweepRow]) -> tuple[int | None, str]:
    """The order where the worst ratio stops falling as q grows, over the orders with a model (ratio set): the
    first whose next order with a model has a ratio not below its own, else the last order with a model;
    (None, why) when no order has one. A NaN ratio fails."""
    modelled = [r for r in rows if r.ratio is not None]
    for r in modelled:
        if not isinstance(r.ratio, float) or math.isnan(r.ratio):
            raise AweError("q = %d: the worst ratio %r is not a number" % (r.q, r.ratio))
    if not modelled:
        return None, "no order has a model"
    seen = "orders with a model: %s" % ", ".join(str(r.q) for r in modelled)
    for a, b in zip(modelled, modelled[1:]):
        if not b.ratio < a.ratio:
            return a.q, "%s; q = %d gives %.3g, not below %.3g" % (seen, b.q, b.ratio, a.ratio)
    last = modelled[-1]
    above = [r.q for r in rows if r.q > last.q]
    return last.q, "%s; %s" % (seen, "none above q = %d" % last.q if above else "the last order swept")


def least_order(rows: list[SweepRow]) -> int | None:
    """The q of the least worst ratio among the orders with a model; the lowest such q on a tie; a NaN fails."""
    best = None
    for r in rows:
        if r.ratio is None:
            continue
        if not isinstance(r.ratio, float) or math.isnan(r.ratio):
            raise AweError("q = %d: the worst ratio %r is not a number" % (r.q, r.ratio))
        if best is None or r.ratio < best.ratio:
            best = r
    return None if best is None else best.q


def _where(w: dict) -> str:
    return "%s %s %s (%+.3f ps of %.3f ps)" % (w["figure"], w["sink"], w["edge"], w["error_ps"], w["flat_ps"])


def play_sweep(case_dir, corner, slew_ps: float, cload_ff: float, orders=range(1, 11), workers: int = 1,
               run_root=None, cache=None, models_dir=None, session=None, out=None) -> PlayedSweep:
    """The AWE sweep at each edge's pin capacitances, with the linear playback of every order that has a model at
    both edges and of the Elmore model at the same points."""
    case_dir = Path(case_dir).resolve()
    out = io.StringIO() if out is None else out
    orders = list(orders)
    net, _info = playback.read_case(case_dir)
    models_dir = Path(models_dir) if models_dir is not None else case_dir / "models"
    if run_root is None:
        raise AweError("play_sweep: no run folder given")

    # sweep at each edge's pin capacitances
    caps = {e: {s.node: pin_capacitance(library_path(corner.name, s.cell), s.cell, s.pin)[e] for s in net.sinks}
            for e in playback.EDGES}
    rows = {e: sweep(net, caps[e], cload_ff, orders) for e in playback.EDGES}

    # models, each checked in ngspice
    if session is None:
        from .sim.ngspice import session as get_session
        session = get_session()
    models, labels, checks = {"flat": None}, {}, {}

    def add(label, text, figures):
        checks[label] = check_macromodel(text, figures, session)
        path = models_dir / ("%s_cload%s.sp" % (label, repr(float(cload_ff)).replace(".", "p")))
        models_dir.mkdir(parents=True, exist_ok=True)
        write_atomic(path, text)
        models[label] = (path, figures["subckt"])

    for e in playback.EDGES:
        label = "elmore_%s" % e
        add(label, *elmore_subckt(net, caps[e], cload_ff, "%s_%s" % (net.name, label), corner=corner.name))
    for i, q in enumerate(orders):
        if not all(rows[e][i].modelled for e in playback.EDGES):
            continue
        for e in playback.EDGES:
            label = "awe_q%d_%s" % (q, e)
            add(label, *awe_subckt(net, caps[e], cload_ff, q, "%s_%s" % (net.name, label), corner=corner.name))
            labels[(q, e)] = label

    # linear playback and the worst ratio per model
    jobs = playback.linear_jobs(case_dir, models, corner, [slew_ps], [cload_ff])
    played = playback.play(jobs, workers, run_root, cache, out=out)

    def compared(prefix):
        """An edge's model at that edge's points only (its pin capacitances are that edge's)."""
        got = []
        for e in playback.EDGES:
            flat = [r for r in played["flat"] if r["edge"] == e]
            model = [r for r in played["%s_%s" % (prefix, e)] if r["edge"] == e]
            got += playback.compare(flat, model)
        return got

    el = compared("elmore")
    w_el = playback.worst(el)
    for i, q in enumerate(orders):
        if (q, "rise") not in labels:
            continue
        w = playback.worst(compared("awe_q%d" % q))
        for e in playback.EDGES:
            rows[e][i].ratio, rows[e][i].ratio_at = w["ratio"], _where(w)
    return PlayedSweep(case=case_dir.name, corner=corner.name, slew_ps=float(slew_ps), cload_ff=float(cload_ff),
                       rows=rows, elmore_ratio=w_el["ratio"], elmore_at=_where(w_el), checks=checks,
                       compared=len(el))
