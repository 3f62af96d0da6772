"""Hierarchical PRIMA against flat PRIMA on the committed clock cases: states, realised elements, reduction time
and the linear-playback worst ratio.

For each case (br1-br4, ht1, ht2, ht4, mesh2) and order q = 1, 2:
1. `wirereduce reduce` (reduce/build.py) of flat PRIMA (`prima_qQ`) and of hierarchical PRIMA in 2 and in 4
   blocks (`hprima_qQ_b2`, `hprima_qQ_b4`; reduce/hier.py): Theorem 1, total capacitance against the SPEF,
   realisation checked in ngspice; models to build/hprima/CASE/models/ (never into tests/cases).
2. Linear playback (playback.py, architecture section 7.5) of the flat net and every written model at slews
   20, 80, 160 ps, cload 1 and 4 fF, both edges, at the corner given (default ss_hot), at most 3 ngspice
   workers.
3. Per model: k against n (`unreduced` when k > n/4), realised elements (section 5.4) against the flat net's,
   reduction time, the worst ratio |error| / max(5 % |flat|, 2 ps) over delay and slew; for hprima also the
   blocks' states, the common ports, the glued pencil's states, ||V^T V - I||_max of the worst block and of the
   second level, the second level's moment match against the glued pencil and the seconds of each level.

Run: build/venv/bin/python tools/hprima_table.py [--corner ss_hot] [--jobs N (at most 3)]
Writes doc/results/hprima.md (generated; it names this command and the commit).
"""
from __future__ import annotations

import argparse
import io
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wirereduce import playback  # noqa: E402
from wirereduce.options import resolve_corner  # noqa: E402
from wirereduce.kit import get_kit  # noqa: E402
from wirereduce.reduce.build import build_model, subckt_name  # noqa: E402
from wirereduce.sim.cache import Cache  # noqa: E402

CASES = ("br1", "br2", "br3", "br4", "ht1", "ht2", "ht4", "mesh2")
ORDERS = (1, 2)
BLOCKS = (2, 4)
SLEWS_PS = (20.0, 80.0, 160.0)
LOADS_FF = (1.0, 4.0)
MAX_JOBS = 3
OUT = ROOT / "doc" / "results" / "hprima.md"
COMMAND = "build/venv/bin/python tools/hprima_table.py"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="ss_hot")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--cases", nargs="+", default=list(CASES))
    args = ap.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        ap.error("--jobs %d: 1 to %d ngspice workers" % (args.jobs, MAX_JOBS))
    corner = resolve_corner(get_kit("asap7"), args.corner, None, None)
    cache = Cache(ROOT / "build" / "cache")
    rows = []
    t0 = time.perf_counter()
    for case in args.cases:
        case_dir = ROOT / "tests" / "cases" / case
        models_dir = ROOT / "build" / "hprima" / case / "models"
        built, models = [], {"flat": None}
        for q in ORDERS:
            for method, blocks in [("prima", None)] + [("hprima", b) for b in BLOCKS]:
                kw = {} if blocks is None else {"blocks": blocks}
                oc = build_model(case_dir, method, q, out=io.StringIO(), models_dir=models_dir, **kw)
                built.append((method, q, blocks, oc))
                if not oc.failed:
                    models[oc.name] = (oc.written[0], subckt_name(oc.figures["net"], method, q, **kw))
        jobs = playback.linear_jobs(case_dir, models, corner, SLEWS_PS, LOADS_FF)
        played = playback.play(jobs, args.jobs, ROOT / "build" / "runs", cache, out=sys.stderr)
        for method, q, blocks, oc in built:
            rows.append(_row(case, method, q, blocks, oc, played))
            print(_line(rows[-1]), flush=True)
    seconds = time.perf_counter() - t0
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "wirereduce", "tools"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    text = _report(rows, corner.name, commit + (" with uncommitted changes in wirereduce/ or tools/" if dirty else ""),
                   seconds)
    OUT.write_text(text)
    print("wrote %s" % OUT)
    return 0


def _row(case, method, q, blocks, oc, played) -> dict:
    f = oc.figures
    row = {"case": case, "method": method, "q": q, "blocks": blocks, "name": oc.name, "k": f.get("k"),
           "p": f.get("p"), "n": f.get("n"), "unreduced": f.get("unreduced"), "flat_elements": f.get("elements_flat"),
           "seconds": f.get("reduction_seconds")}
    if method == "hprima":
        row.update(block_k=[b["k"] for b in f.get("block_figures", [])],
                   block_n=[b["n"] for b in f.get("block_figures", [])], common=f.get("common_port_count"),
                   glued=f.get("glued_states"), ortho_blocks=f.get("orthonormality_blocks"),
                   ortho_second=f.get("orthonormality_second"), moments=f.get("moment_mismatch"),
                   levels=tuple(f.get(k) for k in ("seconds_partition", "seconds_blocks", "seconds_glue",
                                                     "seconds_second_level")))
    if oc.failed:
        row["failed"] = oc.failed
        return row
    cmp = playback.compare(played["flat"], played[oc.name])
    w = playback.worst(cmp)
    row.update(elements=f["realization"]["elements"], pairs=f["realization"]["complex_pairs"], worst=w["ratio"],
               worst_at="%s %s %s slew %g ps cload %g fF" % (w["figure"], w["sink"], w["edge"], w["slew_ps"],
                                                              w["cload_ff"]))
    return row


def _line(r: dict) -> str:
    head = "%-6s %-12s k=%s n=%s%s" % (r["case"], r["name"], r["k"], r["n"], " unreduced" if r["unreduced"] else "")
    if "failed" in r:
        return head + "  not written: " + r["failed"]
    return head + "  elements %d, %.4f s, worst ratio %.2e (%s)" % (r["elements"], r["seconds"], r["worst"],
                                                                     r["worst_at"])


def _fmt(x, spec="%.2e") -> str:
    return "-" if x is None else spec % x


def _report(rows, corner, commit, seconds) -> str:
    out = [
        "# Hierarchical PRIMA against flat PRIMA: size, time and linear playback",
        "",
        "Generated by `%s` (commit %s), corner `%s`, in %.0f s; slews %s ps, cload %s fF, both edges."
        % (COMMAND, commit, corner, seconds, ", ".join("%g" % s for s in SLEWS_PS),
           ", ".join("%g" % c for c in LOADS_FF)),
        "",
        "| case | model | q | blocks | k | p | n | k <= n/4 | realised elements (flat net) | reduction time (ms) | "
        "worst ratio | where | worst ratio against PRIMA's at this q (relative difference) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    prima_worst = {(r["case"], r["q"]): r.get("worst") for r in rows if r["method"] == "prima"}
    differences = []
    for r in rows:
        red = "-" if r["unreduced"] is None else "no (unreduced)" if r["unreduced"] else "yes"
        head = "| %s | %s | %d | %s | %s | %s | %s | %s |" % (r["case"], r["name"], r["q"], r["blocks"] or "-",
                                                             _fmt(r["k"], "%d"), r["p"], r["n"], red)
        if "failed" in r:
            out.append(head + " (%s) | %s | not written: %s | | |"
                       % (_fmt(r["flat_elements"], "%d"), _fmt(r["seconds"] and 1e3 * r["seconds"], "%.1f"),
                          r["failed"].replace("|", "/")))
            continue
        against = "-"
        base = prima_worst.get((r["case"], r["q"]))
        if r["method"] == "hprima" and base:
            differences.append(abs(r["worst"] - base) / base)
            against = "%.1e" % differences[-1]
        elif r["method"] == "hprima":
            against = "PRIMA not written"
        out.append(head + " %d (%d); %d complex pole pairs | %.1f | %.2e | %s | %s |"
                   % (r["elements"], r["flat_elements"], r["pairs"], 1e3 * r["seconds"], r["worst"], r["worst_at"],
                      against))
    out += [
        "",
        "Hierarchical PRIMA, both levels:",
        "",
        "| case | model | blocks' k (n) | common ports | glued states | \\|\\|V^T V - I\\|\\|_max worst block | "
        "\\|\\|V'^T V' - I\\|\\|_max second level | second-level moments against the glued pencil | "
        "time A1 / A2.1 / glue / second level (ms) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        if r["method"] != "hprima":
            continue
        blocks = ", ".join("%d (%d)" % kn for kn in zip(r["block_k"], r["block_n"]))
        levels = " / ".join(_fmt(None if t is None else 1e3 * t, "%.1f") for t in r["levels"])
        out.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |"
                   % (r["case"], r["name"], blocks, _fmt(r["common"], "%d"), _fmt(r["glued"], "%d"),
                      _fmt(r["ortho_blocks"]), _fmt(r["ortho_second"]), _fmt(r["moments"]), levels))
    out += [
        "",
        "Largest relative difference between an hprima model's worst ratio and flat PRIMA's at the same q: %s "
        "(over %d pairs where both were written)." % (_fmt(max(differences) if differences else None),
                                                      len(differences)),
        "With every block reduced at the second level's q (as here), the range of W = diag(V_1, .., V_N, I) of "
        "eq. (8) holds the flat net's first q block moments (each block's part of them solves the block's own "
        "eq. (3) driven at its ports), so the second level of eq. (9) spans the flat net's Krylov space and the "
        "final model has flat PRIMA's Y(s); tests/test_hier.py compares the two Y(s) from 0.01 to 100 rad/ps. "
        "The hierarchy here changes the work, not the model; on nets this small it costs time. Realised "
        "elements can still differ by a few between two models of one Y(s): the modal form of section 5.4 "
        "depends on the basis taken within repeated or nearly repeated poles (the H-trees are symmetric), and a "
        "close pair of real poles may round into a complex pair.",
        "",
        "Ratio = |model - flat| / max(5 % |flat|, 2 ps) over delay and slew at every sink, by the linear playback "
        "of architecture section 7.5 (an ideal ramp through the driver's Thevenin resistance, sinks as their "
        "Liberty pin capacitance plus cload); it compares models and does not judge one (the transistor bench "
        "does). n is the state count of the flat pencil; a model with k > n/4 is `unreduced` and no reduction "
        "(section 5.2). The blocks of hprima are reduced at the same q as the second level. Reduction time: for "
        "PRIMA the block Arnoldi and congruence (prima.py steps 2-5); for hprima the partition, every block's "
        "PRIMA with its own figures and Theorem 1 check, the glue of eq. (8) and the second level of eq. (9) "
        "(hier.py steps 1-11). Realised elements: the modal subcircuit of section 5.4 (state and port branches) "
        "beside the flat net's branches. A model not written failed a check of reduce/build.py or hier.py; its "
        "reason is in the row.",
        "",
    ]
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main())
