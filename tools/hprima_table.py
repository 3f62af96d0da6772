"""Hierarchical PRIMA against flat PRIMA on the committed clock cases, with linear playback.

Writes doc/results/hprima.md: states, realised elements, reduction time and the linear-playback worst ratio
of flat PRIMA and of hierarchical PRIMA in 2 and 4 blocks, on ht2 and br1 also with the blocks at a q other
than the second level's. Models go to build/hprima/CASE/models/, never into tests/cases. Run it as
`build/venv/bin/python tools/hprima_table.py [--corner ss_hot] [--jobs N]`.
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
SPLIT_CASES = ("ht2", "br1")
SPLIT_ORDERS = ((1, 2), (2, 1))          # (second level's q, blocks' q)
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
        plan = []
        for q in ORDERS:
            plan += [("prima", q, None, None)] + [("hprima", q, b, None) for b in BLOCKS]
            if case in SPLIT_CASES:
                plan += [("hprima", q, b, q_block) for level, q_block in SPLIT_ORDERS if level == q for b in BLOCKS]

        built, models = [], {"flat": None}
        for method, q, blocks, q_block in plan:
            kw = {} if blocks is None else {"blocks": blocks, "order_block": q_block}
            oc = build_model(case_dir, method, q, out=io.StringIO(), models_dir=models_dir, **kw)
            built.append((method, q, blocks, q_block, oc))
            if not oc.failed:
                models[oc.name] = (oc.written[0], subckt_name(oc.figures["net"], method, q, **kw))
        jobs = playback.linear_jobs(case_dir, models, corner, SLEWS_PS, LOADS_FF)
        played = playback.play(jobs, args.jobs, ROOT / "build" / "runs", cache, out=sys.stderr)
        for method, q, blocks, q_block, oc in built:
            rows.append(_row(case, method, q, blocks, q_block, oc, played))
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


def _row(case, method, q, blocks, q_block, oc, played) -> dict:
    f = oc.figures
    row = {"case": case, "method": method, "q": q, "blocks": blocks, "q_block": q_block, "name": oc.name,
           "k": f.get("k"), "p": f.get("p"), "n": f.get("n"), "unreduced": f.get("unreduced"),
           "flat_elements": f.get("elements_flat"), "seconds": f.get("reduction_seconds")}
    if method == "hprima":
        blocks_figures = f.get("block_figures", [])
        # hier.py gives 0 for the blocks' orthonormality when every block was refused, so it is dropped then
        reduced = any(b["k"] is not None for b in blocks_figures)
        row.update(block_k=[b["k"] for b in blocks_figures], block_n=[b["n"] for b in blocks_figures],
                   common=f.get("common_port_count"), glued=f.get("glued_states"),
                   ortho_blocks=f.get("orthonormality_blocks") if reduced else None,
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
        blocks = str(r["blocks"] or "-")
        if r["q_block"] is not None:
            blocks += " at q = %d" % r["q_block"]
        head = "| %s | %s | %d | %s | %s | %s | %s | %s |" % (r["case"], r["name"], r["q"], blocks,
                                                             _fmt(r["k"], "%d"), r["p"], r["n"], red)
        if "failed" in r:
            out.append(head + " (%s) | %s | not written: %s | | |"
                       % (_fmt(r["flat_elements"], "%d"), _fmt(r["seconds"] and 1e3 * r["seconds"], "%.1f"),
                          r["failed"].replace("|", "/")))
            continue
        against = "-"
        base = prima_worst.get((r["case"], r["q"]))
        if r["method"] == "hprima" and base:
            r["difference"] = abs(r["worst"] - base) / base
            against = "%.1e" % r["difference"]
            if r["q_block"] is None:
                differences.append(r["difference"])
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
        blocks = ", ".join("%s (%d)" % (_fmt(k, "%d"), n) for k, n in zip(r["block_k"], r["block_n"]))
        levels = " / ".join(_fmt(None if t is None else 1e3 * t, "%.1f") for t in r["levels"])
        out.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |"
                   % (r["case"], r["name"], blocks, _fmt(r["common"], "%d"), _fmt(r["glued"], "%d"),
                      _fmt(r["ortho_blocks"]), _fmt(r["ortho_second"]), _fmt(r["moments"]), levels))
    out += [
        "",
        "Largest relative difference between an hprima model's worst ratio and flat PRIMA's at the same q, with "
        "the blocks at the second level's q: %s (over %d pairs where both were written)."
        % (_fmt(max(differences) if differences else None), len(differences)),
        "With every block reduced at the second level's q, the range of W = diag(V_1, .., V_N, I) of "
        "eq. (8) holds the flat net's first q block moments (each block's part of them solves the block's own "
        "eq. (3) driven at its ports), so the second level of eq. (9) spans the flat net's Krylov space and the "
        "final model has flat PRIMA's Y(s); tests/test_hier.py compares the two Y(s) from 0.01 to 100 rad/ps. "
        "The hierarchy here changes the work, not the model; on nets this small it costs time. Realised "
        "elements can still differ by a few between two models of one Y(s): the modal form of section 5.4 "
        "depends on the basis taken within repeated or nearly repeated poles (the H-trees are symmetric), and a "
        "close pair of real poles may round into a complex pair.",
        "",
    ] + _split_paragraph(rows, prima_worst) + [
        "Ratio = |model - flat| / max(5 % |flat|, 2 ps) over delay and slew at every sink, by the linear playback "
        "of architecture section 7.5 (an ideal ramp through the driver's Thevenin resistance, sinks as their "
        "Liberty pin capacitance plus cload); it compares models and does not judge one (the transistor bench "
        "does). n is the state count of the flat pencil; a model with k > n/4 is `unreduced` and no reduction "
        "(section 5.2). The blocks of hprima are reduced at the second level's q unless the model name ends in "
        "_kQ, which gives the blocks' own q. Reduction time: for PRIMA the block Arnoldi and congruence (prima.py "
        "steps 2-5); for hprima the partition, every block's PRIMA with its own figures and Theorem 1 check, the "
        "glue of eq. (8) and the second level of eq. (9) (hier.py steps 1-11). Realised elements: the modal "
        "subcircuit of section 5.4 (state and port branches) beside the flat net's branches. A model not written "
        "failed a check of reduce/build.py or hier.py; its reason is in the row.",
        "",
    ]
    return "\n".join(out)


def _split_paragraph(rows, prima_worst) -> list[str]:
    below = [r for r in rows if r["q_block"] is not None and r["q_block"] < r["q"]]
    above = [r for r in rows if r["q_block"] is not None and r["q_block"] > r["q"]]
    if not below and not above:
        return []
    prima_k = {(r["case"], r["q"]): r["k"] for r in rows if r["method"] == "prima"}
    text = ("Models whose name ends in _kQ have their blocks reduced at q = Q. With the blocks below the second "
            "level's q, range(W) of eq. (8) holds the flat net's block moments only up to the blocks' q, so the "
            "second level of eq. (9) no longer spans flat PRIMA's Krylov space and the model departs from flat "
            "PRIMA's. Where the glued pencil has fewer states than q p, the second level keeps all of them.")
    for r in below:
        if "failed" in r:
            text += " On %s, %s was not written." % (r["case"], r["name"])
            continue
        key, key_block = (r["case"], r["q"]), (r["case"], r["q_block"])
        text += (" On %s, %s has k = %s (prima_q%d %s, glued states %s) and a worst ratio of %.2e, against %s for "
                 "prima_q%d and %s for prima_q%d."
                 % (r["case"], r["name"], r["k"], r["q"], _fmt(prima_k.get(key), "%d"), _fmt(r["glued"], "%d"),
                    r["worst"], _fmt(prima_worst.get(key)), r["q"], _fmt(prima_worst.get(key_block)), r["q_block"]))
    written = [r["difference"] for r in above if "difference" in r]
    if written:
        text += (" With the blocks above the second level's q the glued space holds flat PRIMA's Krylov space "
                 "again, and those %d rows repeat flat PRIMA's worst ratio within %.1e relative."
                 % (len(written), max(written)))
    return [text, ""]


if __name__ == "__main__":
    sys.exit(main())
