"""Orders chosen by linear playback on the tuning set (`--order auto`) and committed in tests/cases/orders.toml.

Each method's order is the smallest q up to MAX_ORDER that meets its rule at the sign-off corner, and the
clock bench plays back the committed order without a search. Slews are in ps and loads in fF.
"""
from __future__ import annotations

import argparse
import io
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import playback
from .fileio import write_atomic
from .printed import same_text
from .split import RLC_SUFFIX, SPLIT_FILE, Split, read_split

ROOT = Path(__file__).resolve().parents[1]
ORDERS_FILE = ROOT / "tests" / "cases" / "orders.toml"
BUILD_DIR = ROOT / "build" / "orders"
ORDER_CORNER = "ss_hot"      # the sign-off corner, where orders are chosen
RATIO_LIMIT = 0.5            # half of the clock bench's bound of 1
MAX_ORDER = 8
RATIO_TOL = 1e-4             # check_orders: a re-derived worst ratio may move this much (ratio units)
# the methods whose order is chosen here, in the file's order; an _rlc method is chosen on the RLC tuning nets
ORDER_METHODS = ("prima", "hprima", "awe", "prima" + RLC_SUFFIX, "hprima" + RLC_SUFFIX)
EDGES = playback.EDGES
GENERATOR = "wirereduce/orders.py (choose_order, write_orders)"
COMMAND_TEMPLATE = ("PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow build/venv/bin/python -m wirereduce.orders write "
                    "--jobs %d")
COMMAND = COMMAND_TEMPLATE % 2
# the rule each method's order meets, as the messages give it
_PROJECTION = "worst ratio <= %g over the %%s tuning nets, k <= n/4 on every %%s tuning and held-out net" % RATIO_LIMIT
RULES = {"prima": _PROJECTION % ("RC", "RC"), "hprima": _PROJECTION % ("RC", "RC"),
         "prima" + RLC_SUFFIX: _PROJECTION % ("RLC", "RLC"), "hprima" + RLC_SUFFIX: _PROJECTION % ("RLC", "RLC"),
         "awe": "an AWE model at every tuning net, load and edge, worst ratio <= %g over them; no k <= n/4 rule"
                % RATIO_LIMIT}


class OrderError(RuntimeError):
    """No order passes, an orders file that is missing or garbled, or one that differs from a new derivation."""


class NoOrderError(OrderError):
    """No q up to the limit passes. `steps` holds every step seen."""

    def __init__(self, message: str, method: str, steps: list):
        super().__init__(message)
        self.method = method
        self.steps = steps


@dataclass
class NetAtOrder:
    """One net's model of order q: its size and, for a tuning net, its worst compared row."""
    case: str
    k: int | None                       # None: the model was refused before its size was known
    n: int
    failed: str = ""                    # the check the model failed (reduce/build.py); "" when written
    worst: dict | None = None           # tuning nets: the worst compared row of this net

    @property
    def reduced(self) -> bool:
        return self.k is None or 4 * self.k <= self.n     # k <= n/4 in whole numbers


@dataclass
class AweModelAt:
    """One AWE model of order q, of a tuning net at one tuning load and one edge whose pin capacitances it
    holds."""
    case: str
    cload_ff: float
    edge: str
    missing: str = ""                   # why there is no model at this q; "" when written and checked
    worst: dict | None = None           # the worst compared row of this model

    @property
    def key(self) -> tuple[str, float, str]:
        return (self.case, self.cload_ff, self.edge)

    @property
    def place(self) -> str:
        return "%s cload %g fF %s" % self.key


@dataclass
class OrderStep:
    q: int
    tuning: list[NetAtOrder]
    heldout: list[NetAtOrder]
    worst: dict | None                  # the worst compared row over every tuning net
    passed: bool
    reasons: list[str] = field(default_factory=list)
    models: list[AweModelAt] = field(default_factory=list)     # AWE: one a tuning net, load and edge


@dataclass
class OrderChoice:
    method: str
    order: int | None                   # None: no q up to the limit passed (`failure` says why)
    corner: str
    steps: list[OrderStep]
    failure: str = ""

    @property
    def chosen(self) -> OrderStep:
        if self.order is None:
            raise OrderError("%s: no order was chosen: %s" % (self.method, self.failure))
        return self.steps[-1]


def where(row: dict) -> str:
    """A compared row's place: case, sink, edge, figure (delay or slew), input slew and load."""
    return "%s %s %s %s (input slew %g ps, cload %g fF)" % (row["case"], row["sink"], row["edge"], row["figure"],
                                                          row["slew_ps"], row["cload_ff"])


def judge_step(q: int, tuning: list[NetAtOrder], heldout: list[NetAtOrder], compared: dict[str, list[dict]],
               limit: float = RATIO_LIMIT) -> OrderStep:
    """Judge one order of PRIMA or hierarchical PRIMA. `compared` maps each tuning net whose model was written
    to its compared rows.

    The order passes when every tuning model was written, the worst ratio is within `limit` and 4 k <= n on
    every tuning and held-out net."""
    reasons = []
    rows: list[dict] = []
    for net in tuning:
        if net.failed:
            if net.case in compared:
                raise OrderError("%s at q = %d: compared rows of a model that was not written" % (net.case, q))
            reasons.append("%s: model not written (%s)" % (net.case, net.failed))
        else:
            if not compared.get(net.case):
                raise OrderError("%s at q = %d: no compared rows for a written model" % (net.case, q))
            net.worst = playback.worst(compared[net.case])
            rows.extend(compared[net.case])
        if not net.reduced:
            reasons.append("%s: k = %d > n/4 = %g (unreduced)" % (net.case, net.k, net.n / 4))
    for net in heldout:
        if not net.reduced:
            reasons.append("held-out %s: k = %d > n/4 = %g (unreduced)" % (net.case, net.k, net.n / 4))
    extra = [c for c in compared if c not in {n.case for n in tuning}]
    if extra:
        raise OrderError("q = %d: compared rows of %s, which is no tuning net" % (q, ", ".join(extra)))
    worst = playback.worst(rows) if rows else None
    if worst is None:
        reasons.append("no tuning model was written: no ratio")
    elif not worst["ratio"] <= limit:
        reasons.append("worst ratio %.4g > %g at %s" % (worst["ratio"], limit, where(worst)))
    return OrderStep(q=q, tuning=tuning, heldout=heldout, worst=worst, passed=not reasons, reasons=reasons)


def judge_awe_step(q: int, models: list[AweModelAt], compared: dict[tuple, list[dict]],
                   limit: float = RATIO_LIMIT) -> OrderStep:
    """Judge one order of AWE. `models` are in the order they were built, and `compared` maps the key (case,
    cload, edge) of each written model to its compared rows, all at that model's own case, load and edge.

    The order passes when every (net, load, edge) has a model and the worst ratio is within `limit`. AWE has no
    k <= n/4 rule, because a Pade fit per sink is no projection of the net."""
    if not models:
        raise OrderError("q = %d: no AWE model was asked for" % q)
    seen, rows, missing = set(), [], []
    for m in models:
        if m.edge not in EDGES:
            raise OrderError("q = %d: %s: edge %r is not one of %s" % (q, m.place, m.edge, ", ".join(EDGES)))
        if m.key in seen:
            raise OrderError("q = %d: %s is given twice" % (q, m.place))
        seen.add(m.key)
        got = compared.get(m.key)
        if m.missing:
            if got is not None:
                raise OrderError("%s at q = %d: compared rows of a model that was not written" % (m.place, q))
            missing.append(m)
            continue
        if not got:
            raise OrderError("%s at q = %d: no compared rows for a written model" % (m.place, q))
        off = [r for r in got if (r["case"], r["cload_ff"], r["edge"]) != m.key]
        if off:
            raise OrderError("%s at q = %d: a row compared at %s cload %g fF %s, not at the model's own net, load "
                             "and edge" % (m.place, q, off[0]["case"], off[0]["cload_ff"], off[0]["edge"]))
        m.worst = playback.worst(got)
        rows.extend(got)
    extra = [k for k in compared if k not in seen]
    if extra:
        raise OrderError("q = %d: compared rows of %s cload %g fF %s, which is no model asked for" % ((q,) + extra[0]))
    reasons = []
    if missing:
        reasons.append("no model at %d of %d (net, load, edge): %s" % (len(missing), len(models),
                                                                      ", ".join(m.place for m in missing)))
    worst = playback.worst(rows) if rows else None
    if worst is None:
        reasons.append("no AWE model was written: no ratio")
    elif not worst["ratio"] <= limit:
        reasons.append("worst ratio %.4g > %g at %s" % (worst["ratio"], limit, where(worst)))
    return OrderStep(q=q, tuning=[], heldout=[], worst=worst, passed=not reasons, reasons=reasons, models=models)


def search(method: str, measure_step: Callable[[int], OrderStep], max_order: int = MAX_ORDER,
           out=None) -> tuple[int, list[OrderStep]]:
    """The smallest q in 1..max_order whose step passes, with the steps seen up to it. No passing q raises
    NoOrderError."""
    if isinstance(max_order, bool) or not isinstance(max_order, int) or max_order < 1:
        raise OrderError("max order %r is not a whole number >= 1" % (max_order,))
    steps = []
    for q in range(1, max_order + 1):
        step = measure_step(q)
        if step.q != q:
            raise OrderError("asked for q = %d, measured q = %d" % (q, step.q))
        steps.append(step)
        if out is not None:
            print(step_line(method, step), file=out, flush=True)
        if step.passed:
            return q, steps
    seen = ["q = %d: %s" % (s.q, "; ".join(s.reasons)) for s in steps]
    ratios = [s.worst["ratio"] for s in steps if s.worst is not None]
    least = ("least worst ratio %.4g" % min(ratios)) if ratios else "no ratio"
    rule = RULES.get(method, RULES["prima"])
    raise NoOrderError("%s: no order q = 1..%d passes (%s); %s; %s" % (method, max_order, rule, least,
                                                                      " | ".join(seen)), method, steps)


def step_line(method: str, step: OrderStep) -> str:
    ratio = ("worst ratio %.4g at %s" % (step.worst["ratio"], where(step.worst))) if step.worst else "no ratio"
    verdict = "passes" if step.passed else "fails: " + "; ".join(step.reasons)
    if step.models:
        lines = ["%s q=%d: %s; models %d of %d: %s" % (method, step.q, ratio, sum(1 for m in step.models
                                                                                if not m.missing),
                                                       len(step.models), verdict)]
        lines += ["  no model at %s: %s" % (m.place, m.missing) for m in step.models if m.missing]
        return "\n".join(lines)
    sizes = " ".join("%s %s/%d" % (n.case, "-" if n.k is None else n.k, n.n) for n in step.tuning + step.heldout)
    return "%s q=%d: %s; k/n %s: %s" % (method, step.q, ratio, sizes, verdict)


def _net_at(case: str, oc) -> NetAtOrder:
    f = oc.figures
    k, n = f["k"], f["n"]
    if k is None:
        if not oc.failed:
            raise OrderError("%s %s: a written model with no state count" % (case, oc.name))
        return NetAtOrder(case=case, k=None, n=int(n), failed=oc.failed)
    unreduced = f.get("unreduced", 4 * k > n)
    if 4 * k > n and not unreduced or 4 * k <= n and unreduced:
        raise OrderError("%s %s: k = %d, n = %d, but unreduced = %r" % (case, oc.name, k, n, unreduced))
    return NetAtOrder(case=case, k=int(k), n=int(n), failed=oc.failed)


def load_tag(cload_ff: float) -> str:
    """A load as it appears in a model's label and subcircuit name: 0.5 fF -> 0p5."""
    return ("%g" % cload_ff).replace(".", "p").replace("-", "m").replace("+", "")


NO_FIT = "no fit (a repeated pole, or a denominator of lower degree than q)"    # as reduce/awe.py pade finds it


def awe_miss(res) -> str:
    """Why an AWE result (reduce/awe.py AweResult) with misses has no model at its order: each kind of miss with
    its pins, in the net's order, the driving point last. Pole values and condition numbers are not named here
    (awe's own messages hold them): the committed file holds the kinds and pins, which a new derivation repeats
    unless a figure crosses its limit (Re p = 0, the Hankel condition limit)."""
    from .reduce.awe import HANKEL_COND_LIMIT

    if not res.misses:
        raise OrderError("%s at q = %d has a model: no miss to name" % (res.net, res.q))
    kinds: dict[str, list[str]] = {}
    for pin, fit in res.sinks.items():
        if pin not in res.misses:
            continue
        if fit is not None:
            kind = "a pole with Re >= 0"
        elif not res.hankel_cond[pin] <= HANKEL_COND_LIMIT:
            kind = "a singular Hankel system"
        else:
            kind = NO_FIT
        kinds.setdefault(kind, []).append(pin)
    parts = ["%s at %d sink(s) (%s)" % (kind, len(pins), ", ".join(pins)) for kind, pins in kinds.items()]
    if res.driving_pin in res.misses:
        d = res.driving
        if d is None:
            why = ("a singular Hankel system" if not res.hankel_cond[res.driving_pin] <= HANKEL_COND_LIMIT
                   else NO_FIT)
        elif not d.fit.stable:
            why = "a pole with Re >= 0"
        else:
            complex_poles = sum(1 for p in d.fit.poles if p.imag != 0)
            why = "%d of %d poles give no positive series R and C (%d complex)" % (len(d.problems), d.fit.q,
                                                                                 complex_poles)
        parts.append("driving point %s: %s in the Y(s)/s fit" % (res.driving_pin, why))
    unnamed = [pin for pin in res.misses if pin not in res.sinks and pin != res.driving_pin]
    if unnamed:
        raise OrderError("%s at q = %d: a miss at %s, which is neither a sink nor the driver" % (res.net, res.q,
                                                                                               unnamed[0]))
    return "; ".join(parts)


def awe_model(net, pin_caps: dict[str, float], cload_ff: float, q: int, path: Path, name: str, corner_name: str,
              session) -> tuple[str, dict | None]:
    """Build and check the AWE model of one (net, load, edge).

    Returns ("", check figures) when the model was written to `path` and passed check_macromodel, or (why,
    None) with no file left at `path`."""
    from .reduce.awe import AweError, awe
    from .reduce.macromodel import MacromodelError, awe_subckt, check_macromodel

    path = Path(path)
    path.unlink(missing_ok=True)           # a stale model never stands in for one that is missing
    try:
        res = awe(net, pin_caps, cload_ff, q, fallback=True)
    except AweError as exc:
        return "no AWE fit: %s" % exc, None
    if res.misses:
        return awe_miss(res), None
    try:
        text, figures = awe_subckt(net, pin_caps, cload_ff, q, name, corner=corner_name)
        check = check_macromodel(text, figures, session)
    except MacromodelError as exc:
        return "the subcircuit was refused or failed its ngspice check: %s" % exc, None
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, text)
    return "", check


def choose_order(split: Split, method: str, corner, jobs: int, **kw) -> OrderChoice:
    """Choose the order of `method` (prima, hprima at reduce/build.py's default blocks, or awe; prima_rlc and
    hprima_rlc on the RLC tuning nets alone) at a resolved `corner` with `jobs` ngspice workers."""
    if method not in ORDER_METHODS:
        raise OrderError("no order choice for method %r; the methods here: %s" % (method, ", ".join(ORDER_METHODS)))
    if not method.endswith(RLC_SUFFIX):
        return _choose_order(split, method, corner, jobs, **kw)
    rlc = split.rlc()
    if not rlc.tuning_nets:
        raise OrderError("%s: the split names no RLC tuning net" % method)
    try:
        choice = _choose_order(rlc, method[:-len(RLC_SUFFIX)], corner, jobs, **kw)
    except NoOrderError as exc:
        raise NoOrderError(str(exc), method, exc.steps) from None
    choice.method = method
    return choice


def _choose_order(split: Split, method: str, corner, jobs: int, cache=None, build_dir: Path = BUILD_DIR,
                  max_order: int = MAX_ORDER, lib_dir: Path = playback.LIB_DIR, out=sys.stdout,
                  session=None) -> OrderChoice:
    """choose_order of one method on the split's tuning nets.

    `session` is the ngspice session for AWE's subcircuit checks, this process's own by default. A failed
    flat or model run fails the choice, because linear playback needs every pin to cross."""
    from .reduce.build import build_model, subckt_name
    from .sim.cache import Cache
    from .sim.pool import run

    if method not in ORDER_METHODS:
        raise OrderError("no order choice for method %r; the methods here: %s" % (method, ", ".join(ORDER_METHODS)))
    if corner.name != ORDER_CORNER:
        raise OrderError("orders are chosen at %s (the sign-off corner), not at %s" % (ORDER_CORNER, corner.name))
    build_dir = Path(build_dir)
    cache = Cache(ROOT / "build" / "cache") if cache is None else cache
    cache.check_writable()
    run_root = build_dir / "runs"
    slews, loads = split.tuning_slews_ps, split.tuning_loads_ff

    def play(jobs_list, label):
        results = run(jobs_list, jobs, run_root, cache, label=label, out=out)
        return {j.name: playback.playback_rows(j, results[j.name]) for j in jobs_list}


    # flat runs, shared by every q
    flat_jobs = {case: playback.linear_jobs(split.case_dir(case), {"flat": None}, corner, slews, loads,
                                            lib_dir=lib_dir)[0] for case in split.tuning_nets}
    played = play(list(flat_jobs.values()), "linear playback, flat, %s" % corner.name)
    flat_rows = {case: played[job.name] for case, job in flat_jobs.items()}

    def measure_step(q: int) -> OrderStep:
        tuning, heldout, model_jobs = [], [], {}
        for case in split.tuning_nets:
            oc = build_model(split.case_dir(case), method, q, out=io.StringIO(),
                             models_dir=build_dir / case / "models")
            tuning.append(_net_at(case, oc))
            if not oc.failed:
                sub = (oc.written[0], subckt_name(oc.figures["net"], method, q))
                model_jobs[case] = playback.linear_jobs(split.case_dir(case), {oc.name: sub}, corner, slews, loads,
                                                        lib_dir=lib_dir)[0]

        # held-out nets: size only, never played back
        for case in split.heldout_nets:
            oc = build_model(split.case_dir(case), method, q, out=io.StringIO(),
                             models_dir=build_dir / case / "models")
            heldout.append(_net_at(case, oc))
        got = play(list(model_jobs.values()), "linear playback, %s q=%d, %s" % (method, q, corner.name)) \
            if model_jobs else {}
        compared = {case: playback.compare(flat_rows[case], got[job.name]) for case, job in model_jobs.items()}
        return judge_step(q, tuning, heldout, compared)

    if method == "awe":
        measure_step = _awe_steps(split, corner, flat_rows, play, build_dir, lib_dir, session, out)
    order, steps = search(method, measure_step, max_order, out=out)
    return OrderChoice(method=method, order=order, corner=corner.name, steps=steps)


def _awe_steps(split: Split, corner, flat_rows: dict, play, build_dir: Path, lib_dir: Path, session, out):
    """measure_step(q) of AWE for search, with the nets and pin capacitances read once."""
    import re

    from .libread import library_path, pin_capacitance

    if session is None:
        from .sim.ngspice import session as get_session
        session = get_session()
    slews, loads = split.tuning_slews_ps, split.tuning_loads_ff
    nets, caps = {}, {}
    for case in split.tuning_nets:
        net, _info = playback.read_case(split.case_dir(case))
        if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", net.name):
            raise OrderError("%s: net name %r cannot begin a SPICE subcircuit name" % (split.case_dir(case), net.name))
        nets[case] = net
        caps[case] = {e: {s.node: pin_capacitance(library_path(corner.name, s.cell, lib_dir), s.cell, s.pin)[e]
                          for s in net.sinks} for e in EDGES}

    def measure_step(q: int) -> OrderStep:
        models, model_jobs, checks = [], {}, []
        for case in split.tuning_nets:
            net = nets[case]
            for c in loads:
                subs, edge_of = {}, {}
                for e in EDGES:
                    label = "awe_q%d_%s_c%s" % (q, e, load_tag(c))
                    name = "%s_%s" % (net.name, label)
                    path = build_dir / case / "models" / (label + ".sp")
                    why, check = awe_model(net, caps[case][e], c, q, path, name, corner.name, session)
                    models.append(AweModelAt(case=case, cload_ff=c, edge=e, missing=why))
                    if not why:
                        subs[label], edge_of[label] = (path, name), e
                        checks.append(max(check["op_error"], check["ac_error_h"], check["ac_error_y"]))
                if not subs:
                    continue
                by_name = {playback.job_name(case, label, corner.name): label for label in subs}
                for job in playback.linear_jobs(split.case_dir(case), subs, corner, slews, [c], lib_dir=lib_dir):
                    # a model holds one edge's pin capacitances, so it plays that edge only
                    e = edge_of[by_name[job.name]]
                    job.points = [pt for pt in job.points if pt.spec["edge"] == e]
                    model_jobs[(case, c, e)] = job
        if checks:
            print("awe q=%d: %d models checked in ngspice against their transfer functions, largest relative error "
                  "%.3g" % (q, len(checks), max(checks)), file=out)
        got = play(list(model_jobs.values()), "linear playback, awe q=%d, %s" % (q, corner.name)) \
            if model_jobs else {}
        compared = {}
        for (case, c, e), job in model_jobs.items():
            flat = [r for r in flat_rows[case] if r["edge"] == e and r["cload_ff"] == c]
            compared[(case, c, e)] = playback.compare(flat, got[job.name])
        return judge_awe_step(q, models, compared)

    return measure_step


def document(choices: list[OrderChoice], split: Split, max_order: int = MAX_ORDER) -> dict:
    """What orders.toml holds, as a dict that write_orders writes and check_orders compares.

    Each step seen holds q, whether it passed, the worst ratio and where (when a model was played) and the
    reasons it failed. A PRIMA step also holds k and n per net, and an AWE step the models written and asked
    for and each (net, load, edge) without a model."""
    if not choices:
        raise OrderError("no method's order to write")
    corners = {c.corner for c in choices}
    if len(corners) != 1:
        raise OrderError("orders chosen at different corners: %s" % ", ".join(sorted(corners)))
    doc = {"generator": GENERATOR, "corner": choices[0].corner, "ratio_limit": RATIO_LIMIT, "max_order": max_order,
           "tuning": {"nets": list(split.tuning_nets), "slews_ps": list(split.tuning_slews_ps),
                      "loads_ff": list(split.tuning_loads_ff)},
           "heldout": {"nets": list(split.heldout_nets)}}
    if split.tuning_rlc_nets or split.heldout_rlc_nets:
        doc["tuning"]["rlc_nets"] = list(split.tuning_rlc_nets)
        doc["heldout"]["rlc_nets"] = list(split.heldout_rlc_nets)
    for c in choices:
        if c.method in doc:
            raise OrderError("method %s given twice" % c.method)
        if c.method not in ORDER_METHODS:
            raise OrderError("method %r has no order rule here" % (c.method,))
        if not c.steps:
            raise OrderError("%s: no step seen" % c.method)
        seen = []
        for s in c.steps:
            if (c.method == "awe") != bool(s.models):
                raise OrderError("%s q = %d: a step of the other method's kind" % (c.method, s.q))
            entry = {"q": s.q, "passed": s.passed}
            if s.worst is not None:          # no tuning model written: no ratio, and no key for one
                entry.update(worst_ratio=float(s.worst["ratio"]), worst_at=where(s.worst))
            if c.method == "awe":
                entry.update(models=[sum(1 for m in s.models if not m.missing), len(s.models)],
                             no_model=["%s: %s" % (m.place, m.missing) for m in s.models if m.missing])
            else:
                entry.update(k_n={n.case: [n.k, n.n] for n in s.tuning + s.heldout if n.k is not None})
            entry.update(reasons=list(s.reasons))
            seen.append(entry)
        if c.order is None:
            if any(s.passed for s in c.steps):
                raise OrderError("%s: no order chosen, yet a step passed" % c.method)
            doc[c.method] = {"no_order": "no q = 1..%d passes (%s)" % (max_order, RULES[c.method]), "seen": seen}
        else:
            if c.order != c.steps[-1].q or not c.steps[-1].passed:
                raise OrderError("%s: order %d is not the last step seen, or that step did not pass" % (c.method,
                                                                                                      c.order))
            w = c.chosen.worst
            doc[c.method] = {"order": c.order, "worst_ratio": float(w["ratio"]), "worst_at": where(w), "seen": seen}
    return doc


def _toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        if not math.isfinite(v):
            raise OrderError("%r cannot be written to TOML" % v)
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)            # a JSON string is a TOML basic string
    if isinstance(v, list):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join("%s = %s" % (json.dumps(k), _toml_value(x)) for k, x in v.items()) + "}"
    raise OrderError("%r cannot be written to TOML" % (v,))


def render(doc: dict, command: str = COMMAND) -> str:
    methods = [k for k, v in doc.items() if isinstance(v, dict) and "seen" in v]
    limit = doc["ratio_limit"]
    lines = [
        "# Generated by %s with" % doc["generator"],
        "#   %s" % command,
        "# (a change to this file is made by running that command again); `... -m wirereduce.orders check --jobs 2`",
        "# derives the orders again and fails on any difference (tests/test_orders.py runs it).",
        "# Corner %s: the sign-off corner (SS, 125 C). A ratio is |model - flat| / max(5 %% |flat|, 2 ps) of the delay"
        % doc["corner"],
        "# or slew at a sink pin, both from linear playback; ratios are dimensionless,",
        "# slews in ps, loads in fF. Each method's order is the smallest q that meets its rule:",
    ]
    if "prima" in methods:
        lines += [
            "# [prima]: its model, played back at every tuning net, slew, load and both edges, has a worst ratio",
            "# <= %g, and is a reduction (k <= n/4) on every tuning net and every net of [heldout]."
            % limit,
            "# The [heldout] nets were reduced to read k and n only; none of them was played back in choosing.",
        ]
    if "prima" + RLC_SUFFIX in methods:
        lines += [
            "# [prima_rlc], [hprima_rlc]: the same rule on the RLC tuning nets and RLC held-out nets alone, so that",
            "# an RLC net's order never moves the RC nets' order.",
        ]
    if "awe" in methods:
        lines += [
            "# [awe]: every tuning net, at every tuning load and each edge, has an AWE model at that edge's pin",
            "# capacitances (each sink and the driving point at the highest order q' <= q whose fit has every pole",
            "# at Re < 0, the driving point's Y(s)/s branches a positive series R and C, the subcircuit checked in",
            "# ngspice against its transfer functions), and the worst ratio over every tuning net, slew, load and",
            "# edge, each model played at its own edge and load only, is <= %g. No k <= n/4 rule: an AWE model is a"
            % limit,
            "# Pade fit of each sink's transfer and of the driving point, not a projection of the net, so it has no k",
            "# to set against the net's n; the [heldout] nets are not used for AWE at all. Per q: models = [written,",
            "# asked for];",
            "# no_model = each net, load and edge without a model, and why.",
        ]
    lines.append("")
    for key in ("generator", "corner", "ratio_limit", "max_order"):
        lines.append("%s = %s" % (key, _toml_value(doc[key])))
    lines += ["", "[tuning]  # the set the orders were chosen on (tests/cases/split.toml)"]
    lines += ["%s = %s" % (k, _toml_value(v)) for k, v in doc["tuning"].items()]
    lines += ["", "[heldout]  # nets whose k and n were read for PRIMA (k <= n/4); not played back here, not used "
                  "for AWE"]
    lines += ["%s = %s" % (k, _toml_value(v)) for k, v in doc["heldout"].items()]
    notes = {"k_n": "  # k, n per net", "models": "  # written, asked for"}
    for m in methods:
        d = doc[m]
        lines += ["", "[%s]%s" % (m, "  # no order" if "no_order" in d else "")]
        for key in ("order", "worst_ratio", "worst_at", "no_order"):
            if key in d:
                lines.append("%s = %s" % (key, _toml_value(d[key])))
        for s in d["seen"]:
            lines += ["", "[[%s.seen]]  # q = %d: %s" % (m, s["q"], "chosen" if s["passed"] else "fails")]
            for key, v in s.items():
                if isinstance(v, list) and len(v) > 1 and all(isinstance(x, str) for x in v):
                    # one string a line: a list of places and reasons reads down the page
                    lines += ["%s = [%s" % (key, notes.get(key, ""))] + ["  %s," % _toml_value(x) for x in v] + ["]"]
                else:
                    lines.append("%s = %s%s" % (key, _toml_value(v), notes.get(key, "")))
    text = "\n".join(lines) + "\n"
    if tomllib.loads(text) != doc:      # the text must read back as the document it was made from
        raise OrderError("the orders text does not read back as its document")
    return text


def write_orders(path: Path, choices: list[OrderChoice], split: Split, max_order: int = MAX_ORDER,
                 command: str = COMMAND) -> Path:
    """Write the orders file whole (fileio.write_atomic)."""
    return write_atomic(Path(path), render(document(choices, split, max_order), command))


def read_orders(path: Path = ORDERS_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise OrderError("%s: no such file (the committed orders)" % path)
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise OrderError("%s: not read as TOML: %s" % (path, exc)) from None


def differences(committed, derived, path: str = "") -> list[str]:
    """Key-by-key differences, with `worst_ratio` allowed to move by RATIO_TOL."""
    out = []
    if isinstance(committed, dict) and isinstance(derived, dict):
        for k in list(committed) + [k for k in derived if k not in committed]:
            p = "%s.%s" % (path, k) if path else k
            if k not in derived:
                out.append("%s: in the file, not derived" % p)
            elif k not in committed:
                out.append("%s: derived (%s), not in the file" % (p, _toml_value(derived[k])))
            else:
                out.extend(differences(committed[k], derived[k], p))
        return out
    if isinstance(committed, list) and isinstance(derived, list):
        if len(committed) != len(derived):
            return ["%s: %d entries in the file, %d derived" % (path, len(committed), len(derived))]
        for i, (a, b) in enumerate(zip(committed, derived)):
            out.extend(differences(a, b, "%s[%d]" % (path, i)))
        return out
    if path.endswith("worst_ratio") and all(isinstance(v, float) for v in (committed, derived)):
        if not abs(committed - derived) <= RATIO_TOL:
            out.append("%s: %r in the file, %r derived (more than %g apart)" % (path, committed, derived, RATIO_TOL))
        return out
    if isinstance(committed, str) and isinstance(derived, str):
        if not same_text(committed, derived, RATIO_TOL):
            out.append("%s: %s in the file, %s derived" % (path, _toml_value(committed), _toml_value(derived)))
        return out
    if type(committed) is not type(derived) or committed != derived:
        out.append("%s: %s in the file, %s derived" % (path, _toml_value(committed), _toml_value(derived)))
    return out


def derive(split: Split, corner, jobs: int, methods: tuple[str, ...] = ORDER_METHODS,
           **choose_kw) -> list[OrderChoice]:
    """choose_order for each method. A method with no order up to the limit comes back with order None, the
    steps seen and the reason, so that the file can say so."""
    out = []
    for m in methods:
        if m.endswith(RLC_SUFFIX) and not split.tuning_rlc_nets:
            continue
        try:
            out.append(choose_order(split, m, corner, jobs, **choose_kw))
        except NoOrderError as exc:
            out.append(OrderChoice(method=m, order=None, corner=corner.name, steps=exc.steps, failure=str(exc)))
    return out


def no_order_failure(choices: list[OrderChoice]) -> str:
    """The reasons of the methods with no order, or "" when every method has one."""
    return "; ".join(c.failure for c in choices if c.order is None)


def write_all(path: Path, split: Split, corner, jobs: int, methods: tuple[str, ...] = ORDER_METHODS,
              command: str = COMMAND, **choose_kw) -> list[OrderChoice]:
    """Derive every method's order and write the file. A method with no order is written as such and then
    fails the command with its reason."""
    choices = derive(split, corner, jobs, methods, **choose_kw)
    write_orders(path, choices, split, choose_kw.get("max_order", MAX_ORDER), command)
    failed = no_order_failure(choices)
    if failed:
        raise OrderError("wrote %s, which says so: %s" % (path, failed))
    return choices


def check_orders(path: Path, split: Split, corner, jobs: int, methods: tuple[str, ...] | None = None,
                 **choose_kw) -> list[OrderChoice]:
    """Derive every method's order again and compare it with the file. A difference raises OrderError naming
    it. A method with no order agrees with a file that says so, and the bench then fails when it reads the
    order."""
    committed = read_orders(path)
    derived_choices = derive(split, corner, jobs, methods or ORDER_METHODS, **choose_kw)
    derived = document(derived_choices, split, choose_kw.get("max_order", MAX_ORDER))
    diff = differences(committed, derived)
    if diff:
        raise OrderError("%s differs from the orders derived again (%d): %s" % (path, len(diff), "; ".join(diff)))
    return derived_choices


def choice_text(c: OrderChoice) -> str:
    return "%s q=%d" % (c.method, c.order) if c.order is not None else "%s: no order (the file says so)" % c.method


def committed_order(method: str, path: Path = ORDERS_FILE) -> int:
    """The committed order of `method`. A file without it raises OrderError."""
    doc = read_orders(path)
    entry = doc.get(method)
    order = entry.get("order") if isinstance(entry, dict) else None
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        why = entry.get("no_order") if isinstance(entry, dict) else None
        raise OrderError("%s: no order of method %s%s" % (path, method, ": %s" % why if isinstance(why, str) else ""))
    return order


def main(argv: list[str] | None = None) -> int:
    from .options import resolve_corner
    from .kit import get_kit

    ap = argparse.ArgumentParser(prog="python -m wirereduce.orders", description=__doc__.split("\n")[0])
    ap.add_argument("action", choices=("write", "check"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice workers")
    ap.add_argument("--split", type=Path, default=SPLIT_FILE)
    ap.add_argument("--orders", type=Path, default=ORDERS_FILE)
    args = ap.parse_args(argv)
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    split = read_split(args.split)
    corner = resolve_corner(get_kit("asap7"), ORDER_CORNER, None, None)
    if args.action == "check":
        choices = check_orders(args.orders, split, corner, args.jobs)
        print("%s: the same as derived again (%s)" % (args.orders, ", ".join(choice_text(c) for c in choices)))
        return 0
    choices = write_all(args.orders, split, corner, args.jobs, command=COMMAND_TEMPLATE % args.jobs)
    print("wrote %s (%s)" % (args.orders, ", ".join(choice_text(c) for c in choices)))
    return 0


if __name__ == "__main__":
    from .split import SplitError
    try:
        sys.exit(main())
    except (OrderError, SplitError) as exc:
        print("wirereduce.orders: %s" % exc, file=sys.stderr)
        sys.exit(1)
