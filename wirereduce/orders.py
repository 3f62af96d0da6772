"""Orders chosen by linear playback on the tuning set (`--order auto`; architecture sections 7.5 and 8.2).

The order of each method is chosen once, at the sign-off corner `ss_hot`, by the linear playback of
section 7.5 on the tuning set of `tests/cases/split.toml`, and committed in `tests/cases/orders.toml`; the
clock bench plays back the committed order and searches none (section 10; design review B1).

Algorithm choose_order(split, method, corner), for q = 1, 2, .., MAX_ORDER:
1. Flat runs, once for every q: each tuning net played back linearly (playback.linear_jobs, section 7.5)
   at every tuning slew and load and both edges.
2. For every tuning net, build the model of order q (reduce/build.py: eq. (1) in port-node form, PRIMA of
   section 5.2, Theorem 1, total capacitance, realisation checked in ngspice) into
   build/orders/CASE/models/, and play every model that was written at the same points as step 1.
3. For every held-out net, build the model of order q the same way and read only its size k and n: the
   held-out nets are not played back, and they bear on the choice by the rule k <= n/4 alone (a model that
   is no reduction there would leave the clock bench without a model to judge: second review, case 1).
4. judge_step: per tuning net the compared rows (playback.compare: ratio = |model - flat| /
   max(5 % |flat|, 2 ps) for delay and slew at every sink, edge, slew and load), their worst over every
   tuning net (playback.worst, the first in the nets' order on a tie); q passes when every tuning model was
   written, that worst ratio is <= RATIO_LIMIT, and 4 k <= n (section 5.2) on every tuning net and every
   held-out net.
5. The chosen order is the smallest q that passes; the steps seen (per q: the worst ratio and where, k and
   n per net, the reasons it failed) are kept. No q up to MAX_ORDER passing is an OrderError naming the
   worst ratio and the reasons of every q.
A failed flat or model run (a point that does not cross, an ngspice error) fails the choice: linear playback
holds every pin to cross (playback.measure_linear, step 2).

write_orders writes `tests/cases/orders.toml`: its generator and command in a header comment, the corner,
the rule's limits, the tuning set seen (nets, slews, loads), the held-out nets whose sizes were read, and per
method the chosen order, the worst ratio there and where, and the steps seen. check_orders derives the
orders again and compares them with the file, key by key (the worst ratios within RATIO_TOL); a difference
fails naming the key and both values.
Units: ps, fF inside; ratios are dimensionless.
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
from .split import SPLIT_FILE, Split, read_split

ROOT = Path(__file__).resolve().parents[1]
ORDERS_FILE = ROOT / "tests" / "cases" / "orders.toml"
BUILD_DIR = ROOT / "build" / "orders"
ORDER_CORNER = "ss_hot"      # the sign-off corner (architecture section 3.3): orders are chosen there
RATIO_LIMIT = 0.5            # step 4 (section 8.2): half of the clock bench's bound of 1
MAX_ORDER = 8                # step 5
RATIO_TOL = 1e-4             # check_orders: a re-derived worst ratio may move this much (ratio units)
GENERATOR = "wirereduce/orders.py (choose_order, write_orders)"
COMMAND = ("PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow build/venv/bin/python -m wirereduce.orders write "
           "--jobs 2")


class OrderError(RuntimeError):
    """No order passes, an orders file that is missing or garbled, or one that differs from a new derivation."""


@dataclass
class NetAtOrder:
    """One net's model of order q: its size and, for a tuning net, its worst compared row."""
    case: str
    k: int
    n: int
    failed: str = ""                    # the check the model failed (reduce/build.py); "" when written
    worst: dict | None = None           # tuning nets: the worst compared row of this net

    @property
    def reduced(self) -> bool:
        return 4 * self.k <= self.n     # k <= n/4 in whole numbers (section 5.2)


@dataclass
class OrderStep:
    q: int
    tuning: list[NetAtOrder]
    heldout: list[NetAtOrder]
    worst: dict | None                  # the worst compared row over every tuning net
    passed: bool
    reasons: list[str] = field(default_factory=list)


@dataclass
class OrderChoice:
    method: str
    order: int
    corner: str
    steps: list[OrderStep]

    @property
    def chosen(self) -> OrderStep:
        return self.steps[-1]


def where(row: dict) -> str:
    """A compared row's place: case, sink, edge, figure (delay or slew), input slew and load."""
    return "%s %s %s %s (input slew %g ps, cload %g fF)" % (row["case"], row["sink"], row["edge"], row["figure"],
                                                          row["slew_ps"], row["cload_ff"])


def judge_step(q: int, tuning: list[NetAtOrder], heldout: list[NetAtOrder], compared: dict[str, list[dict]],
               limit: float = RATIO_LIMIT) -> OrderStep:
    """Step 4. `compared` maps each tuning net whose model was written to its compared rows."""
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


def search(method: str, measure_step: Callable[[int], OrderStep], max_order: int = MAX_ORDER,
           out=None) -> tuple[int, list[OrderStep]]:
    """Step 5: the smallest q in 1..max_order whose step passes, with the steps seen up to it."""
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
    raise OrderError("%s: no order q = 1..%d passes (worst ratio <= %g over the tuning nets, k <= n/4 on every "
                     "tuning and held-out net); %s; %s" % (method, max_order, RATIO_LIMIT, least, " | ".join(seen)))


def step_line(method: str, step: OrderStep) -> str:
    sizes = " ".join("%s %d/%d" % (n.case, n.k, n.n) for n in step.tuning + step.heldout)
    ratio = ("worst ratio %.4g at %s" % (step.worst["ratio"], where(step.worst))) if step.worst else "no ratio"
    return "%s q=%d: %s; k/n %s: %s" % (method, step.q, ratio, sizes,
                                       "passes" if step.passed else "fails: " + "; ".join(step.reasons))


# ---- the runs ------------------------------------------------------------------------------------------------
def _net_at(case: str, oc) -> NetAtOrder:
    f = oc.figures
    k, n = f["k"], f["n"]
    if 4 * k > n and not f["unreduced"] or 4 * k <= n and f["unreduced"]:
        raise OrderError("%s %s: k = %d, n = %d, but unreduced = %r" % (case, oc.name, k, n, f["unreduced"]))
    return NetAtOrder(case=case, k=int(k), n=int(n), failed=oc.failed)


def choose_order(split: Split, method: str, corner, jobs: int, cache=None, build_dir: Path = BUILD_DIR,
                 max_order: int = MAX_ORDER, lib_dir: Path = playback.LIB_DIR, out=sys.stdout) -> OrderChoice:
    """Steps 1-5 for one method at `corner` (a resolved kit corner); `jobs` ngspice workers."""
    from .reduce.build import build_model, subckt_name
    from .sim.cache import Cache
    from .sim.pool import run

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

    flat_jobs = {case: playback.linear_jobs(split.case_dir(case), {"flat": None}, corner, slews, loads,
                                            lib_dir=lib_dir)[0] for case in split.tuning_nets}      # step 1
    played = play(list(flat_jobs.values()), "linear playback, flat, %s" % corner.name)
    flat_rows = {case: played[job.name] for case, job in flat_jobs.items()}

    def measure_step(q: int) -> OrderStep:
        tuning, heldout, model_jobs = [], [], {}
        for case in split.tuning_nets:                                          # step 2
            oc = build_model(split.case_dir(case), method, q, out=io.StringIO(),
                             models_dir=build_dir / case / "models")
            tuning.append(_net_at(case, oc))
            if not oc.failed:
                sub = (oc.written[0], subckt_name(oc.figures["net"], method, q))
                model_jobs[case] = playback.linear_jobs(split.case_dir(case), {oc.name: sub}, corner, slews, loads,
                                                        lib_dir=lib_dir)[0]
        for case in split.heldout_nets:                                         # step 3: size only
            oc = build_model(split.case_dir(case), method, q, out=io.StringIO(),
                             models_dir=build_dir / case / "models")
            heldout.append(_net_at(case, oc))
        got = play(list(model_jobs.values()), "linear playback, %s q=%d, %s" % (method, q, corner.name)) \
            if model_jobs else {}
        compared = {case: playback.compare(flat_rows[case], got[job.name]) for case, job in model_jobs.items()}
        return judge_step(q, tuning, heldout, compared)                         # step 4

    order, steps = search(method, measure_step, max_order, out=out)            # step 5
    return OrderChoice(method=method, order=order, corner=corner.name, steps=steps)


# ---- the orders file ------------------------------------------------------------------------------------------
def document(choices: list[OrderChoice], split: Split, max_order: int = MAX_ORDER) -> dict:
    """What orders.toml holds, as a dict (write_orders writes it, check_orders compares it)."""
    if not choices:
        raise OrderError("no method's order to write")
    corners = {c.corner for c in choices}
    if len(corners) != 1:
        raise OrderError("orders chosen at different corners: %s" % ", ".join(sorted(corners)))
    doc = {"generator": GENERATOR, "corner": choices[0].corner, "ratio_limit": RATIO_LIMIT, "max_order": max_order,
           "tuning": {"nets": list(split.tuning_nets), "slews_ps": list(split.tuning_slews_ps),
                      "loads_ff": list(split.tuning_loads_ff)},
           "heldout": {"nets": list(split.heldout_nets)}}
    for c in choices:
        if c.method in doc:
            raise OrderError("method %s given twice" % c.method)
        w = c.chosen.worst
        seen = []
        for s in c.steps:
            entry = {"q": s.q, "passed": s.passed}
            if s.worst is not None:          # no tuning model written: no ratio, and no key for one
                entry.update(worst_ratio=float(s.worst["ratio"]), worst_at=where(s.worst))
            entry.update(k_n={n.case: [n.k, n.n] for n in s.tuning + s.heldout}, reasons=list(s.reasons))
            seen.append(entry)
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
    methods = [k for k, v in doc.items() if isinstance(v, dict) and "order" in v]
    lines = [
        "# Generated by %s with" % doc["generator"],
        "#   %s" % command,
        "# (a change to this file is made by running that command again); `... -m wirereduce.orders check --jobs 2`",
        "# derives the orders again and fails on any difference (tests/test_orders.py runs it).",
        "# Each method's order: the smallest q whose model, played back linearly (architecture section 7.5) at every",
        "# tuning net, slew, load and both edges, has a worst ratio |model - flat| / max(5 %% |flat|, 2 ps) <= %g,"
        % doc["ratio_limit"],
        "# and is a reduction (k <= n/4) on every tuning net and every net of [heldout] (section 8.2). The [heldout]",
        "# nets were reduced to read k and n only; none of them was played back in choosing.",
        "# Corner %s: the sign-off corner (SS, 125 C). Ratios are dimensionless; slews in ps, loads in fF."
        % doc["corner"],
        "",
    ]
    for key in ("generator", "corner", "ratio_limit", "max_order"):
        lines.append("%s = %s" % (key, _toml_value(doc[key])))
    lines += ["", "[tuning]  # the set the orders were chosen on (tests/cases/split.toml)"]
    lines += ["%s = %s" % (k, _toml_value(v)) for k, v in doc["tuning"].items()]
    lines += ["", "[heldout]  # nets whose k and n were read (k <= n/4); not played back here"]
    lines += ["%s = %s" % (k, _toml_value(v)) for k, v in doc["heldout"].items()]
    for m in methods:
        d = doc[m]
        lines += ["", "[%s]" % m]
        for key in ("order", "worst_ratio", "worst_at"):
            lines.append("%s = %s" % (key, _toml_value(d[key])))
        for s in d["seen"]:
            lines += ["", "[[%s.seen]]  # q = %d: %s" % (m, s["q"], "chosen" if s["passed"] else "fails")]
            for key, v in s.items():
                note = "  # k, n per net" if key == "k_n" else ""
                lines.append("%s = %s%s" % (key, _toml_value(v), note))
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
    """Key by key: a key on one side only, a different type or value; `worst_ratio` within RATIO_TOL."""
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
    if type(committed) is not type(derived) or committed != derived:
        out.append("%s: %s in the file, %s derived" % (path, _toml_value(committed), _toml_value(derived)))
    return out


def check_orders(path: Path, split: Split, corner, jobs: int, methods: tuple[str, ...] | None = None,
                 **choose_kw) -> list[OrderChoice]:
    """Derive every method's order again and compare with the file; a difference fails naming it."""
    from .reduce.build import METHODS
    committed = read_orders(path)
    derived_choices = [choose_order(split, m, corner, jobs, **choose_kw) for m in (methods or METHODS)]
    derived = document(derived_choices, split, choose_kw.get("max_order", MAX_ORDER))
    diff = differences(committed, derived)
    if diff:
        raise OrderError("%s differs from the orders derived again (%d): %s" % (path, len(diff), "; ".join(diff)))
    return derived_choices


def committed_order(method: str, path: Path = ORDERS_FILE) -> int:
    """The committed order of `method`; a file without it fails naming both."""
    doc = read_orders(path)
    entry = doc.get(method)
    order = entry.get("order") if isinstance(entry, dict) else None
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise OrderError("%s: no order of method %s" % (path, method))
    return order


def main(argv: list[str] | None = None) -> int:
    from .cli import resolve_corner
    from .kit import get_kit
    from .reduce.build import METHODS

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
        print("%s: the same as derived again (%s)" % (args.orders, ", ".join("%s q=%d" % (c.method, c.order)
                                                                           for c in choices)))
        return 0
    choices = [choose_order(split, m, corner, args.jobs) for m in METHODS]
    write_orders(args.orders, choices, split)
    print("wrote %s (%s)" % (args.orders, ", ".join("%s q=%d" % (c.method, c.order) for c in choices)))
    return 0


if __name__ == "__main__":
    from .split import SplitError
    try:
        sys.exit(main())
    except (OrderError, SplitError) as exc:
        print("wirereduce.orders: %s" % exc, file=sys.stderr)
        sys.exit(1)
