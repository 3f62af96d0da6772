"""The rail's speed against flat backward Euler and flat ngspice on grids of the HiPRIME paper's sizes.

Writes doc/results/rail-scaling.md, beside Tables 3 and 4 of the HiPRIME paper (section 4), and keeps the
cases, runs, logs and rows.json under --out. The grids carry grid6's bumps, decoupling and load pattern, and
each runs in its own one-thread worker process. Run it as
`build/venv/bin/python tools/rail_scaling.py --out build/rail_scaling --corner ss_hot`. It is a benchmark,
not a timed test.
"""
from __future__ import annotations

import os

os.environ["OPENBLAS_NUM_THREADS"] = "1"        # before numpy: one thread, as ngspice has

import argparse  # noqa: E402
import contextlib  # noqa: E402
import datetime  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import multiprocessing as mp  # noqa: E402
import numbers  # noqa: E402
import platform  # noqa: E402
import shlex  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
import traceback  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wirereduce import mna, rail  # noqa: E402
from wirereduce.kit import KitError, get_kit  # noqa: E402
from wirereduce.nets import grid as gridmod  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
from ieks_scaling import _commit  # noqa: E402

DOC = ROOT / "doc" / "results" / "rail-scaling.md"
CURRENTS = ROOT / "tests" / "cases" / "ck_currents"
GRID6 = ROOT / "tests" / "cases" / "grid6" / "net.json"
# (kind, N, h, ngspice tmax), times in ps. RC N = 10, 22, 54 give 204, 972 and 5,841 nodes, RLC N = 8, 16, 38
# give 248, 1,000 and 5,708, near the smallest, 1,000 and largest sizes of the paper's Tables 3 and 4.
# The two small RLC grids also run at FINE as rows of their own, because at the default step they stop at
# run_rail's check of flat backward Euler against ngspice (0.41 and 0.61 of the bound). On RLC 16 x 16 (own
# droop at rail:x7y2, against ngspice at tmax 0.01 ps), backward Euler at h = 0.05, 0.01, 0.005 ps is off by
# 1.22, 0.31, 0.17 mV and ngspice at tmax 0.2 and 0.05 ps by 3.03 and 0.15 mV, where the bound is 1.77 mV.
STEP_PS = rail.DEFAULT_STEP_PS
FINE = (0.0025, 0.01)
GRIDS = (("RC", 10, STEP_PS, rail.DEFAULT_TMAX_PS), ("RC", 22, STEP_PS, rail.DEFAULT_TMAX_PS),
         ("RC", 54, STEP_PS, rail.DEFAULT_TMAX_PS), ("RLC", 8, STEP_PS, rail.DEFAULT_TMAX_PS),
         ("RLC", 16, STEP_PS, rail.DEFAULT_TMAX_PS), ("RLC", 38, STEP_PS, rail.DEFAULT_TMAX_PS),
         ("RLC", 8) + FINE, ("RLC", 16) + FINE)
PITCH_UM = 20.0
BUMP_R_OHM = 0.2                # grid6's bump model
BUMP_L_PH = 10.0
DECAP_FF = 250.0                # grid6's on-die decoupling, a series R and C at every grid node
DECAP_R_OHM = 5.0
BLOCK_SEGMENTS = 20             # grid6's block side (39 segments in 2 blocks)
Q_MAX = rail.DEFAULT_ORDER      # 5, grid6's q
LATTICE = 8                     # 8 x 8 load nodes, as grid6
# the load is sized on the flat backward Euler solve, so the target carries the tenth of the 1 mV bound by
# which run_rail lets that solve differ from ngspice. ngspice's own droop, the one the row reports, then still
# reaches 20 mV.
SIZING_MV = rail.GRID_DROOP_MIN_MV + rail.STEP_SHARE * rail.bound_mv(rail.GRID_DROOP_MIN_MV)[0]
H_PS = rail.DEFAULT_STEP_PS
TMAX_PS = rail.DEFAULT_TMAX_PS
MOMENTS = rail.NORTON_MOMENTS
MAX_JOBS = 2

# HiPRIME Tables 3 and 4 (Matlab on a Sun UltraSPARC): circuit size, HiPRIME (s), Back Euler (s), speed-up (x)
PAPER_RC = ((203, 2.52, 17.1, 6.79), (803, 2.98, 78.3, 26.3), (2403, 4.39, 288.9, 65.8), (5003, 7.93, 760.1, 95.8))
PAPER_RLC = ((443, 2.76, 29.5, 10.7), (1883, 3.87, 129.8, 33.5), (3843, 6.72, 276.9, 41.2),
             (5803, 11.81, 427.2, 36.6))

# figures of a row that ran, run_rail's then the case's
RUN_FIGURES = ("hiprime_seconds", "python_flat_seconds", "ngspice_seconds", "droop_ratio", "flat_python_share",
               "flat_states", "model_states", "ports", "blocks", "grid_droop_mv")
CASE_FIGURES = ("kind", "n", "h_ps", "tmax_ps", "nodes", "b", "q", "multiplicity", "rule_multiplicity",
                "cap_multiplicity", "flop_area_pct")


class ScalingError(ValueError):
    """A grid or table that cannot be made; the message names the grid, block or figure."""


def node_count(n: int, rlc: bool, bumps: int, decap: bool = True) -> int:
    """The flat net's nodes as net.json's all_nodes counts them: RC 2 N^2 + b^2 and RLC 4 N^2 - 2 N + 2 b^2
    for b^2 bumps (grid nodes, decoupling mid nodes, bump ports, and with RLC the segments' and bumps' R-L
    mid nodes)."""
    nodes = n * n + bumps
    if decap:
        nodes += n * n
    if rlc:
        nodes += 2 * n * (n - 1) + bumps
    return nodes


def bump_every(n: int, b: int) -> int:
    """A bump every ceil(N / b) nodes: b bumps a side, one near the middle of each block."""
    return -(-n // b)


def make_grid(n: int, rlc: bool, b: int, loads=()) -> gridmod.Block:
    """The grid with grid6's pitch, bumps and decoupling and b x b bumps, in memory."""
    g = gridmod.grid("rail", n, PITCH_UM, bump_every(n, b), BUMP_R_OHM, BUMP_L_PH, rlc, loads, DECAP_FF,
                     DECAP_R_OHM)
    if len(g.meta["bumps"]) != b * b:
        raise ScalingError("grid %d x %d: a bump every %d nodes gives %d bumps, not %d x %d"
                           % (n, n, bump_every(n, b), len(g.meta["bumps"]), b, b))
    return g


def largest_q(blocks, q_max: int) -> tuple[int, str]:
    """The largest q in 1 .. q_max with 4 q p <= n_x in every block, and the block that limits it;
    `blocks`: (name, p, n_x). 0 when q = 1 does not fit (the limiting block then the one past it)."""
    if isinstance(q_max, bool) or not isinstance(q_max, numbers.Integral) or q_max < 1:
        raise ScalingError("q_max = %r is not a whole number >= 1" % (q_max,))
    blocks = list(blocks)
    if not blocks:
        raise ScalingError("no blocks: no q")
    limit, limiting = None, None
    for name, p, n_x in blocks:
        if not all(isinstance(v, numbers.Integral) and not isinstance(v, bool) and v >= 1 for v in (p, n_x)):
            raise ScalingError("block %s: ports %r and states %r are not whole numbers >= 1" % (name, p, n_x))
        q = n_x // (4 * p)             # the largest q with 4 q p <= n_x
        if limit is None or q < limit:
            limit, limiting = q, name
    return min(limit, int(q_max)), limiting


def block_sizes(n: int, rlc: bool, b: int) -> list[tuple[str, int, int]]:
    """(name, ports, states) of each block of the b x b split of the grid."""
    parts = gridmod.split_blocks(make_grid(n, rlc, b), b, b)
    return [(p.name, len(p.ports), mna.stamp(p).size) for p in parts]


def first_split(n: int) -> int:
    """b0 = max(2, round((N - 1) / BLOCK_SEGMENTS)), blocks of about grid6's side."""
    return max(2, round((n - 1) / BLOCK_SEGMENTS))


def choose_split(n: int, rlc: bool, q_max: int = Q_MAX, sizes=block_sizes, b_first: int | None = None) -> dict:
    """b and q of a grid: b from first_split down to 2, the first where some q >= 1 keeps q p <= n_x / 4 in
    every block, and q the largest such q <= q_max. `sizes(n, rlc, b)` gives (name, p, n_x) per block.

    Refused (ScalingError) when no q >= 1 fits at b = 2. The split never goes below 2 x 2, so cut ports
    remain and the own droop (port against its bump) is measured."""
    b = first_split(n) if b_first is None else b_first
    tried = []
    while b >= 2:
        q, limiting = largest_q(sizes(n, rlc, b), q_max)
        tried.append((b, q, limiting))
        if q >= 1:
            return {"b": b, "q": q, "limiting": limiting, "tried": tried}
        b -= 1
    raise ScalingError("grid %d x %d (%s): no q >= 1 keeps q p <= n_x / 4 in every block at %s (the block past "
                       "it: %s)" % (n, n, "RLC" if rlc else "RC", ", ".join("%d x %d" % (t[0], t[0]) for t in tried),
                                     tried[-1][2] if tried else "none"))


def lattice(n: int) -> list[int]:
    """The load rows (and columns) of an N x N grid: floor((2 a + 1) N / 16), a = 0 .. 7, all distinct."""
    at = [(2 * a + 1) * n // (2 * LATTICE) for a in range(LATTICE)]
    if len(set(at)) != LATTICE:
        raise ScalingError("grid %d x %d: the %d x %d load lattice needs N >= %d" % (n, n, LATTICE, LATTICE, LATTICE))
    return at


def grid6_lattice(path=GRID6) -> dict:
    """(a, b) -> (cell, arrival ps) of grid6's loads, a and b the rank of the load's I and J among grid6's."""
    try:
        info = json.loads(Path(path).read_text(encoding="utf-8"))
        loads = [(int(r["i"]), int(r["j"]), str(r["cell"]), float(r["arrival_ps"])) for r in info["loads"]]
    except (OSError, UnicodeDecodeError, ValueError, TypeError, KeyError) as err:
        raise ScalingError("%s: grid6's loads not read (%s: %s)" % (path, type(err).__name__, err)) from None
    rows = sorted({i for i, _, _, _ in loads})
    cols = sorted({j for _, j, _, _ in loads})
    if len(rows) != LATTICE or len(cols) != LATTICE or len(loads) != LATTICE * LATTICE:
        raise ScalingError("%s: %d loads on %d x %d rows and columns, not an %d x %d lattice"
                           % (path, len(loads), len(rows), len(cols), LATTICE, LATTICE))
    out = {}
    for i, j, cell, arrival in loads:
        key = (rows.index(i), cols.index(j))
        if key in out:
            raise ScalingError("%s: two loads at lattice point %s" % (path, key))
        out[key] = (cell, arrival)
    return out


def loads_of(n: int, corner: str, pattern: dict, multiplicity: int) -> list[tuple]:
    """(I, J, PWL file, multiplicity, arrival) of the 64 loads of an N x N grid: lattice point (a, b) takes
    the cell and arrival of grid6's load at the same point."""
    at = lattice(n)
    return [(at[a], at[b], "%s.%s.pwl" % (pattern[a, b][0], corner), multiplicity, pattern[a, b][1])
            for b in range(LATTICE) for a in range(LATTICE)]


def own_droop_per_flop(case_dir, corner: str, b: int, h_ps: float) -> dict:
    """The worst own droop (a port against its bump, mV) of a case with one flop a node, from the flat backward
    Euler solve at h over run_rail's window, with its port and time. The grid is linear and every load and
    leakage scales with the multiplicity, so m flops a node give m times this droop."""
    case = rail.read_case(case_dir, corner)
    g = case.grid
    _, steps = rail.window(case, h_ps)
    ports = rail.grid_ports(g, gridmod.split_blocks(g, b, b))
    bumps = rail.bump_of(g, ports)
    droop = -1e3 * rail.flat_solve(g, case.sinks(), case.leakage(), h_ps, steps, ports)
    own = droop - droop[:, [ports.index(bumps[p]) for p in ports]]
    step, col = divmod(int(own.argmax()), own.shape[1])
    return {"own_mv": float(own[step, col]), "port": ports[col], "time_ps": step * h_ps}


def grid_area_um2(n: int) -> float:
    """The area an N x N grid stands for, ((N - 1) pitch)^2."""
    return ((n - 1) * PITCH_UM) ** 2


def flop_area_um2(loads, areas: dict) -> float:
    """The area of one flop at every load node (`areas` cell -> um^2); a cell without an area fails."""
    try:
        return sum(float(areas[r["cell"]]) for r in loads)
    except KeyError as err:
        raise ScalingError("no cell area for %s" % err.args[0]) from None


def flop_area_pct(n: int, multiplicity: int, loads, areas: dict) -> float:
    """The flops' area as a percentage of the grid's."""
    return 100.0 * multiplicity * flop_area_um2(loads, areas) / grid_area_um2(n)


def size_load(own_mv_per_flop: float, flop_um2: float, grid_um2: float, target_mv: float = SIZING_MV) -> dict:
    """Flops a node for a grid: the rule's least m with m x own_mv_per_flop >= target, the cap's largest m whose
    flops fit in the grid's area, and the smaller of the two. A figure that is not finite and positive, or a
    grid too small for one flop a node, fails."""
    for what, v in (("own droop per flop", own_mv_per_flop), ("flop area", flop_um2), ("grid area", grid_um2),
                    ("target", target_mv)):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v) or v <= 0:
            raise ScalingError("load sizing: %s %r is not a finite positive number" % (what, v))
    rule = max(1, math.ceil(target_mv / own_mv_per_flop - 1e-9))
    cap = math.floor(grid_um2 / flop_um2 + 1e-9)
    if cap < 1:
        raise ScalingError("load sizing: one flop a node takes %.4g um^2, more than the grid's %.4g um^2"
                           % (flop_um2, grid_um2))
    return {"rule_multiplicity": rule, "cap_multiplicity": cap, "multiplicity": min(rule, cap)}


def grid_name(kind: str, n: int, h_ps: float = H_PS, tmax_ps: float = None) -> str:
    """rc10, rlc8; a run at a step or tmax other than H_PS and TMAX_PS carries them: rlc8_h0.0025_t0.01."""
    tmax_ps = TMAX_PS if tmax_ps is None else tmax_ps
    return "%s%d" % (kind.lower(), n) + ("" if (h_ps, tmax_ps) == (H_PS, TMAX_PS) else "_h%g_t%g" % (h_ps, tmax_ps))


def net_command(case: Path, n: int, rlc: bool, b: int, loads) -> list[str]:
    """The arguments of `wirereduce net --kind grid` for the case."""
    argv = ["net", "--kind", "grid", "--name", "rail", "--nodes", str(n), "--pitch", "%g" % PITCH_UM]
    argv += ["--rlc"] if rlc else []
    argv += ["--bump-every", str(bump_every(n, b)), "--bump-r", "%g" % BUMP_R_OHM, "--bump-l", "%g" % BUMP_L_PH,
             "--decap-ff", "%g" % DECAP_FF, "--decap-r", "%g" % DECAP_R_OHM, "--currents", str(CURRENTS),
             "--out", str(case), "--replace"]
    for i, j, pwl, mult, arrival in loads:
        argv += ["--load", str(i), str(j), pwl, str(mult), "%g" % arrival]
    return argv


def write_case(case: Path, n: int, rlc: bool, b: int, loads) -> dict:
    """`wirereduce net --kind grid` in this process; its net.json."""
    from wirereduce import cli
    rc = cli.main(net_command(case, n, rlc, b, loads))
    if rc != 0:
        raise ScalingError("wirereduce net --kind grid for %s ended with status %d (its message above)" % (case, rc))
    return json.loads((case / "net.json").read_text(encoding="utf-8"))


def run_grid(job: tuple) -> dict:
    """One grid's row: split, load sizing and the rail run, or an error row when a step raises."""
    kind, n, h_ps, tmax_ps, corner, out_dir, areas = job
    rlc = kind == "RLC"
    name = grid_name(kind, n, h_ps, tmax_ps)
    out_dir = Path(out_dir)
    (out_dir / "logs").mkdir(parents=True, exist_ok=True)
    log_path = out_dir / "logs" / ("%s.log" % name)
    row = {"kind": kind, "n": n, "h_ps": h_ps, "tmax_ps": tmax_ps, "name": name, "log": str(log_path)}
    start = time.perf_counter()
    with open(log_path, "w", encoding="utf-8") as log, contextlib.redirect_stdout(log), \
            contextlib.redirect_stderr(log):
        try:
            split = choose_split(n, rlc)
            row.update(b=split["b"], q=split["q"])
            print("split: %s" % split, flush=True)

            # load sizing on the case with one flop a node
            pattern = grid6_lattice()
            unit_dir = out_dir / "cases" / (name + "_unit")
            unit = write_case(unit_dir, n, rlc, split["b"], loads_of(n, corner, pattern, 1))
            row["nodes"] = int(unit["all_nodes"])
            if row["nodes"] != node_count(n, rlc, split["b"] ** 2):
                raise ScalingError("%s: %d nodes in net.json, node_count gives %d" % (
                    name, row["nodes"], node_count(n, rlc, split["b"] ** 2)))
            dc = rail.load_sizing(unit_dir, (split["b"], split["b"]), out=log)
            row["dc_own_mv_per_flop"] = (dc["own_mv_per_ma"][dc["worst_port"]]
                                         * sum(float(r["peak_ma"]) for r in unit["loads"]))
            per_flop = own_droop_per_flop(unit_dir, corner, split["b"], h_ps)
            size = size_load(per_flop["own_mv"], flop_area_um2(unit["loads"], areas), grid_area_um2(n))
            m = size["multiplicity"]
            row.update(size, own_mv_per_flop=per_flop["own_mv"], sizing_port=per_flop["port"],
                       sized_own_mv=m * per_flop["own_mv"], flop_area_pct=flop_area_pct(n, m, unit["loads"], areas))
            print("load sizing: %.6g mV own droop a flop at %s, %.4g ps, rule %d, cap %d, %d flops a node"
                  % (per_flop["own_mv"], per_flop["port"], per_flop["time_ps"], size["rule_multiplicity"],
                     size["cap_multiplicity"], m), flush=True)

            # the case with m flops a node
            case = out_dir / "cases" / name
            info = write_case(case, n, rlc, split["b"], loads_of(n, corner, pattern, m))
            if int(info["all_nodes"]) != row["nodes"]:
                raise ScalingError("%s: %s nodes, the case with one flop a node %d" % (case, info["all_nodes"],
                                                                                      row["nodes"]))

            # HiPRIME, flat backward Euler and flat ngspice
            fig = rail.run_rail(case, corner, split["q"], (split["b"], split["b"]), h_ps,
                                out_dir / "runs" / name, tmax_ps=tmax_ps, moments=MOMENTS, out=log)
            row.update({k: fig[k] for k in RUN_FIGURES if k in fig})
            row["rail_seconds"] = fig["seconds"]
        except Exception as err:        # the row carries the error; the log its traceback
            traceback.print_exc(file=log)
            row["error"] = "%s: %s" % (type(err).__name__, " ".join(str(err).split()))
            row["internal"] = not isinstance(err, (ValueError, RuntimeError, OSError))
    row["wall_seconds"] = time.perf_counter() - start
    return row


def _figure(row: dict, key: str):
    """A figure of a row that ran: present and a finite number, else ScalingError naming the row."""
    if key not in row:
        raise ScalingError("grid %s: figure %s is missing (a run without an error gives every figure)"
                           % (row.get("name", row.get("n")), key))
    v = row[key]
    if key == "kind":
        if v not in ("RC", "RLC"):
            raise ScalingError("grid %s: kind %r is neither RC nor RLC" % (row.get("name"), v))
        return v
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
        raise ScalingError("grid %s: figure %s = %r is not a finite number" % (row.get("name", row.get("n")), key, v))
    return v


def _cell(row: dict, key: str, fmt: str) -> str:
    """A case figure of an error row: printed when it was made, else a dash."""
    v = row.get(key)
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
        return "-"
    return fmt % v


def cap_cell(row: dict) -> str:
    """Whether the area cap bound: no, or yes with the rule's and the cap's flops a node."""
    rule, cap = row.get("rule_multiplicity"), row.get("cap_multiplicity")
    if not all(isinstance(v, int) and not isinstance(v, bool) for v in (rule, cap)):
        return "-"
    return "yes (rule %d, cap %d)" % (rule, cap) if rule > cap else "no"


def result(row: dict) -> str:
    """pass, miss, or the bound cannot tell: below 20 mV of own droop the 1 mV floor sets the bound."""
    if row["grid_droop_mv"] < rail.GRID_DROOP_MIN_MV:
        return "the bound cannot tell"
    return "pass" if row["droop_ratio"] <= 1.0 else "miss"


COLUMNS = ("kind", "N x N", "nodes", "flat states", "blocks", "q", "h (ps)", "tmax (ps)", "model states",
           "HiPRIME (s)", "flat backward Euler (s)", "speed-up over backward Euler (x)", "flat ngspice (s)",
           "speed-up over ngspice (x)", "droop ratio of HiPRIME", "backward Euler against ngspice (share of the bound)",
           "flops a node", "flop area (% of the grid's area)", "area cap bound", "own droop (mV)", "result",
           "error (the run raised)")


def table_rows(rows: list[dict]) -> list[str]:
    """The Markdown rows of the grids' table, by kind then nodes; a row with an error prints it and no figure
    of the run, a row without one must hold every figure (_figure)."""
    out = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    if not rows:
        raise ScalingError("no grids: no table")

    def order(r):
        h = r.get("h_ps")
        return (str(r.get("kind")), r.get("n") if isinstance(r.get("n"), int) else 0,
                -h if isinstance(h, (int, float)) else 0)

    for r in sorted(rows, key=order):
        if "error" in r:
            err = str(r["error"]).replace("|", "/").strip()
            if not err:
                raise ScalingError("grid %s: an empty error text" % r.get("name"))
            n = r.get("n")
            blocks = "%d x %d" % (r["b"], r["b"]) if isinstance(r.get("b"), int) else "-"
            out.append("| %s | %s | %s | - | %s | %s | %s | %s | - | - | - | - | - | - | - | - | %s | %s | %s | - | - "
                       "| %s |" % (
                           r.get("kind", "-"), "%d x %d" % (n, n) if isinstance(n, int) else "-",
                           _cell(r, "nodes", "%d"), blocks, _cell(r, "q", "%d"), _cell(r, "h_ps", "%g"),
                           _cell(r, "tmax_ps", "%g"), _cell(r, "multiplicity", "%d"), _cell(r, "flop_area_pct", "%.1f"),
                           cap_cell(r), err))
            continue
        f = {k: _figure(r, k) for k in CASE_FIGURES + RUN_FIGURES}
        if f["blocks"] != f["b"] * f["b"]:
            raise ScalingError("grid %s: run_rail ran %d blocks for a %d x %d split" % (r.get("name"), f["blocks"],
                                                                                       f["b"], f["b"]))
        if f["multiplicity"] != min(f["rule_multiplicity"], f["cap_multiplicity"]):
            raise ScalingError("grid %s: %r flops a node, not the smaller of the rule's %r and the cap's %r" % (
                r.get("name"), f["multiplicity"], f["rule_multiplicity"], f["cap_multiplicity"]))
        for k in ("hiprime_seconds", "python_flat_seconds", "ngspice_seconds"):
            if f[k] <= 0:
                raise ScalingError("grid %s: %s = %r is not positive" % (r.get("name"), k, f[k]))
        out.append("| %s | %d x %d | %d | %d | %d x %d | %d | %g | %g | %d | %.3f | %.3f | %.2f | %.3f | %.2f "
                   "| %.3f | %.3f | %d | %.1f | %s | %.1f | %s | |" % (
                       f["kind"], f["n"], f["n"], f["nodes"], f["flat_states"], f["b"], f["b"], f["q"], f["h_ps"],
                       f["tmax_ps"], f["model_states"], f["hiprime_seconds"], f["python_flat_seconds"],
                       f["python_flat_seconds"] / f["hiprime_seconds"], f["ngspice_seconds"],
                       f["ngspice_seconds"] / f["hiprime_seconds"], f["droop_ratio"], f["flat_python_share"],
                       f["multiplicity"], f["flop_area_pct"], cap_cell(f), f["grid_droop_mv"], result(f)))
    return out


def paper_rows() -> list[str]:
    out = ["| table | kind | circuit size | HiPRIME (s) | Back Euler (s) | speed-up (x) |", "|---|---|---|---|---|---|"]
    for table, kind, rows in (("3", "RC", PAPER_RC), ("4", "RLC", PAPER_RLC)):
        for size, hp, be, up in rows:
            out.append("| %s | %s | %d | %g | %g | %g |" % (table, kind, size, hp, be, up))
    return out


def _span(values, fmt: str = "%.2f") -> str:
    low, high = fmt % min(values), fmt % max(values)
    return low if low == high else "%s to %s" % (low, high)


def _grids(rows: list[dict]) -> str:
    return ", ".join("%s %d x %d at h %g ps" % (r["kind"], r["n"], r["n"], r["h_ps"]) for r in rows)


def findings(rows: list[dict]) -> str:
    """One paragraph from the rows that ran: the speed-up ranges beside the paper's, then each run that misses
    the droop bound and each run whose own droop is too small for the bound to tell."""
    done = [r for r in rows if "error" not in r]
    if not done:
        return "No run made figures."
    parts = []
    for kind, paper in (("RC", PAPER_RC), ("RLC", PAPER_RLC)):
        mine = [r for r in done if r["kind"] == kind]
        if mine:
            be = [r["python_flat_seconds"] / r["hiprime_seconds"] for r in mine]
            ng = [r["ngspice_seconds"] / r["hiprime_seconds"] for r in mine]
            parts.append("On %s grids the speed-up of HiPRIME was %s x over flat backward Euler and %s x over flat "
                         "ngspice, against %g to %g x over Back Euler in the paper's Table %s."
                         % (kind, _span(be), _span(ng), min(p[3] for p in paper), max(p[3] for p in paper),
                            "3" if kind == "RC" else "4"))
    verdicts = {r["name"]: result(r) for r in done}
    passed = [r for r in done if verdicts[r["name"]] == "pass"]
    missed = [r for r in done if verdicts[r["name"]] == "miss"]
    blind = [r for r in done if verdicts[r["name"]] == "the bound cannot tell"]
    text = " ".join(parts) + " %d of %d runs that ran are within the droop bound." % (len(passed), len(done))
    if missed:
        text += " Missing the bound: %s. Each is a miss of this benchmark's model of that grid, not of grid6." % (
            "; ".join("%s %d x %d at h %g ps with q %d (ratio %.3f, own droop %.1f mV)" % (
                r["kind"], r["n"], r["n"], r["h_ps"], r["q"], r["droop_ratio"], r["grid_droop_mv"]) for r in missed))
    if blind:
        text += (" The bound cannot tell on %s, because the own droop stayed below %g mV and the 1 mV floor "
                 "set the bound." % ("; ".join("%s %d x %d at h %g ps (%.1f mV, ratio %.3f)" % (
                     r["kind"], r["n"], r["n"], r["h_ps"], r["grid_droop_mv"], r["droop_ratio"]) for r in blind),
                     rail.GRID_DROOP_MIN_MV))
    return text


def load_text(rows: list[dict]) -> str:
    """The load sizing paragraph: the rule, the cap, where the cap bound and how the transient own droop
    compared with the DC one."""
    capped = [r for r in rows if cap_cell(r).startswith("yes")]
    ratios = [r["grid_droop_mv"] / (r["multiplicity"] * r["dc_own_mv_per_flop"]) for r in rows
              if "error" not in r and isinstance(r.get("dc_own_mv_per_flop"), (int, float))
              and r["dc_own_mv_per_flop"] > 0]
    text = ("Every load node of a grid carries the same number of flops. It is the least whole number for which "
            "the flat backward Euler solve at the row's h gives the worst port an own droop (the port against "
            "its bump node) of at least %g mV. The extra %g mV is the tenth of the 1 mV bound by which run_rail "
            "lets that solve differ from ngspice, so the own droop that ngspice gives in the run still reaches "
            "%g mV. The grid is linear and every current scales with the flop count, so the figure comes from "
            "one solve of the case with one flop a node. The rule uses the transient figure rather than a DC "
            "solve with every peak at once (grid6's 57.9 mV at DC gave 26.1 mV in its run)"
            % (SIZING_MV, SIZING_MV - rail.GRID_DROOP_MIN_MV, rail.GRID_DROOP_MIN_MV))
    if ratios:
        text += (", because here the run's own droop came to %s times the DC figure, depending on the grid"
                 % _span(ratios))
    text += (". The flops' area, by the kit's cell areas, must not exceed the area the grid stands for, ((N - 1) "
             "x %g um)^2. Where the rule asks for more, the row runs at the cap and says so, and its own droop "
             "then shows whether the bound can tell (at least %g mV)." % (PITCH_UM, rail.GRID_DROOP_MIN_MV))
    if capped:
        text += " The cap bound on %s." % _grids(capped)
    else:
        text += " The cap bound on no grid."
    return text


def write_table(rows: list[dict], run: dict) -> str:
    """doc/results/rail-scaling.md from the rows and the run's record (command, commit, date, cores, jobs,
    corner, wall seconds)."""
    for key in ("command", "commit", "date", "nproc", "machine", "jobs", "corner", "wall_seconds"):
        if key not in run:
            raise ScalingError("the run's record lacks %s" % key)
    grid = table_rows(rows)
    raised = [r for r in rows if "error" in r]
    lines = [
        "# The rail's speed: HiPRIME against flat backward Euler and flat ngspice",
        "",
        "Each grid carries grid6's bumps, decoupling and load pattern at one of the sizes of the HiPRIME paper's "
        "Tables 3 and 4, and is run by rail.run_rail with HiPRIME, a flat backward Euler solve and a flat "
        "ngspice transient. The table was generated by `%s` (commit %s) on %s, on this machine (%s, nproc %d, "
        "OPENBLAS_NUM_THREADS=1, ngspice num_threads=1). %d grid%s ran at once, each in its own worker process, "
        "and the whole run took %.0f s of wall clock. The flops' supply currents are those of "
        "tests/cases/ck_currents at corner %s."
        % (run["command"], run["commit"], run["date"], run["machine"], run["nproc"], run["jobs"],
           "" if run["jobs"] == 1 else "s", run["wall_seconds"], run["corner"])
        + ("" if "load_average" not in run else " The machine's one-minute load average was %.1f when the run "
           "started and %.1f when it ended, and the seconds below were measured under that load."
           % tuple(run["load_average"])),
        "",
    ]
    lines += grid
    lines += [
        "",
        "%d of %d runs ran. %s" % (len(rows) - len(raised), len(rows),
                                   "A row that raised holds the error and no figure of the run."
                                   if raised else "None raised."),
        "",
        findings(rows),
        "",
        "## Load",
        "",
        load_text(rows),
        "",
        "## Columns",
        "",
        "Every figure is at corner %s and comes from the run above. Seconds are wall clock in the grid's worker "
        "(perf_counter)." % run["corner"],
        "",
        "- nodes: the flat net's nodes (net.json's all_nodes). These are N^2 grid nodes, N^2 decoupling mid "
        "nodes (R-C) and one port a bump, and for RLC also the 2 N (N - 1) segment mid nodes (R-L) and one R-L "
        "mid node a bump, so RC 2 N^2 + b^2 and RLC 4 N^2 - 2 N + 2 b^2 for b^2 bumps. Flat states are the "
        "unknowns of the flat pencil (mna.stamp, with the capacitance-less mid nodes eliminated). Model states "
        "are those of the glued top-level pencil of eq. (8), block model states plus grid ports.",
        "- blocks, q: b x b blocks with one bump near the middle of each. b is the first from max(2, round((N - "
        "1) / %d)) down to 2 where some q >= 1 keeps q p <= n_x / 4 in every block, and q is the largest such "
        "q up to %d." % (BLOCK_SEGMENTS, Q_MAX),
        "- h, tmax (ps): the backward Euler step of HiPRIME and of the flat solve, and ngspice's largest step "
        "(%g and %g ps, the CI grid's, unless the row says otherwise)." % (H_PS, TMAX_PS),
        "- HiPRIME (s): run_rail's hiprime_seconds, steps 3 to 6 of the paper's algorithm at h. It holds PRIMA "
        "of each block, the Theorem 1 check, the IEKS Norton currents (M = %d), the glue of eq. (8) and backward "
        "Euler of the glued top level (dense, one LU). Stamping eq. (1), the h/2 run, the step rule, the "
        "control model and the Norton check against ngspice are not in it." % MOMENTS,
        "- flat backward Euler (s): python_flat_seconds, stamping and backward Euler of the whole pencil at h. "
        "Flat ngspice (s): ngspice_seconds, deck load and transient of the whole grid (gear, the row's tmax). "
        "Each speed-up is that time over HiPRIME's.",
        "- droop ratio of HiPRIME: run_rail's droop_ratio, the worst port's max |v_HiPRIME - v_ngspice| over "
        "the bound max(5 %% of its peak flat droop, 1 mV), taken on vdd - v and on the own droop, whichever is "
        "tighter. Backward Euler against ngspice is flat_python_share, the same ratio "
        "for the flat backward Euler solve, and run_rail refuses a run where it exceeds %g." % rail.STEP_SHARE,
        "- flops a node, flop area, area cap bound: the load of the section above. The flop area is the 64 "
        "loads' flops over the grid's area.",
        "- own droop (mV): grid_droop_mv, the largest own droop of flat ngspice over ports and time.",
        "- result: pass at a droop ratio of at most 1, miss above it, and \"the bound cannot tell\" whenever the "
        "own droop is below %g mV, whatever the ratio." % rail.GRID_DROOP_MIN_MV,
        "",
        "## The paper's Tables 3 and 4",
        "",
        "HiPRIME (DAC 2002), section 4, Table 3 (RC) and Table 4 (RLC):",
        "",
    ]
    lines += paper_rows()
    lines += [
        "",
        "The paper's Back Euler is its own Matlab program on a Sun UltraSPARC V, and the paper does not say how "
        "it solves each step. Ours factors G_xx + C_xx / h of the whole pencil once with a sparse LU (scipy "
        "splu) and reuses that factorisation at every step, so its speed-up column is a different ratio from "
        "the paper's. The ratio to flat ngspice is given beside it for that reason.",
        "",
        "HiPRIME here is Python with numpy and scipy, and its top level is dense. The paper's section 4 states "
        "no step, window, partition, order or loads for Tables 3 and 4. Here they are the CI grid's (h %g ps, "
        "q up to %d, M = %d, 64 load nodes with the flops' PWLs), and the two small RLC grids are run again at "
        "h 0.0025 ps and tmax 0.01 ps. Our HiPRIME time leaves out stamping, and what the paper's holds is not "
        "stated. The grids carry on-die decoupling (a series %g ohm and %g fF at every grid node) and bumps of "
        "%g ohm and %g pH that the paper does not describe, and their node counts include the decoupling mid "
        "nodes. No table of the paper puts a flat Spice run beside HiPRIME (its Table 2 compares IEKS with "
        "Spice)." % (H_PS, Q_MAX, MOMENTS, DECAP_R_OHM, DECAP_FF, BUMP_R_OHM, BUMP_L_PH),
        "",
        "Cases, runs and logs are kept under %s (cases/, runs/, logs/, rows.json) and are not committed."
        % run["out"],
        "",
    ]
    return "\n".join(lines)


def check_out(out: Path) -> Path:
    """OUT resolved; inside the repository only under build/ (cases are never written among its files)."""
    out = Path(out).resolve()
    if out == ROOT or ROOT in out.parents:
        if (ROOT / "build") not in out.parents and out != ROOT / "build":
            raise ScalingError("--out %s is inside the repository but not under build/" % out)
    return out


def cell_areas(cells) -> dict:
    """cell -> um^2 from the kit (kit.area_um2)."""
    kit = get_kit("asap7")
    return {c: kit.area_um2(c) for c in cells}


def _plain(x):
    """numpy scalars in rows.json as Python numbers."""
    return x.item() if hasattr(x, "item") else str(x)


def check_currents(corner: str, pattern: dict) -> None:
    """Every cell's PWL file at the corner is present before any grid runs."""
    missing = sorted({"%s.%s.pwl" % (c, corner) for c, _ in pattern.values()
                      if not (CURRENTS / ("%s.%s.pwl" % (c, corner))).is_file()})
    if missing:
        raise ScalingError("corner %s: no PWL file %s in %s" % (corner, ", ".join(missing), CURRENTS))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="cases, runs and logs (under build/ or outside the repository)")
    ap.add_argument("--corner", required=True, help="the corner of the flops' PWLs, e.g. ss_hot")
    ap.add_argument("--jobs", type=int, default=1, help="grids at once, 1 or 2")
    ap.add_argument("--grids", nargs="+", metavar="KIND:N[@H[/TMAX]]", help="a subset, e.g. RC:10 RLC:8@0.0025/0.01 "
                    "(the table then names only these)")
    ap.add_argument("--doc", default=str(DOC), help="the Markdown written (default doc/results/rail-scaling.md)")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit("--jobs %d: 1 .. %d grids at once" % (args.jobs, MAX_JOBS))
    grids = list(GRIDS)
    if args.grids:
        grids = []
        for text in args.grids:
            spec, _, steps = text.partition("@")
            kind, _, n = spec.partition(":")
            h, _, tmax = steps.partition("/")
            try:
                h_ps, tmax_ps = float(h) if h else H_PS, float(tmax) if tmax else TMAX_PS
            except ValueError:
                h_ps = tmax_ps = math.nan
            if kind not in ("RC", "RLC") or not n.isdigit() or not all(math.isfinite(x) and x > 0
                                                                        for x in (h_ps, tmax_ps)):
                raise SystemExit("--grids %s: not KIND:N[@H[/TMAX]] with KIND RC or RLC and H, TMAX in ps" % text)
            grids.append((kind, int(n), h_ps, tmax_ps))
    try:
        out = check_out(Path(args.out))
        pattern = grid6_lattice()
        check_currents(args.corner, pattern)
        areas = cell_areas(sorted({c for c, _ in pattern.values()}))
    except (ScalingError, KitError) as err:
        raise SystemExit("rail_scaling: %s" % err) from None
    out.mkdir(parents=True, exist_ok=True)
    command = "build/venv/bin/python tools/rail_scaling.py" + "".join(
        " " + shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    start = time.perf_counter()
    load_start = os.getloadavg()[0]
    rows = []
    with mp.get_context("spawn").Pool(min(args.jobs, len(grids)), maxtasksperchild=1) as pool:
        pending = [(k, n, pool.apply_async(run_grid, ((k, n, h, tmax, args.corner, str(out), areas),)))
                   for k, n, h, tmax in grids]
        for kind, n, fut in pending:
            row = fut.get()
            rows.append(row)
            print("%s %d x %d: %s" % (kind, n, n, row.get("error") or "HiPRIME %.3f s, flat backward Euler %.3f s, "
                  "flat ngspice %.3f s, droop ratio %.3f (%.0f s in all)" % (
                      row["hiprime_seconds"], row["python_flat_seconds"], row["ngspice_seconds"], row["droop_ratio"],
                      row["wall_seconds"])), flush=True)
    wall = time.perf_counter() - start
    (out / "rows.json").write_text(json.dumps(rows, indent=1, sort_keys=True, default=_plain) + "\n",
                                   encoding="utf-8")
    run = {"command": command, "commit": _commit(), "date": datetime.date.today().isoformat(),
           "nproc": len(os.sched_getaffinity(0)), "machine": platform.machine(), "jobs": args.jobs,
           "corner": args.corner, "wall_seconds": wall, "out": args.out,
           "load_average": (load_start, os.getloadavg()[0])}
    text = write_table(rows, run)
    Path(args.doc).write_text(text, encoding="utf-8")
    print("wrote %s (%.0f s)" % (args.doc, wall))
    internal = [r for r in rows if r.get("internal")]
    if internal:
        print("internal errors (tracebacks in the logs): %s" % "; ".join("%s: %s" % (r["name"], r["error"])
                                                                        for r in internal), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
