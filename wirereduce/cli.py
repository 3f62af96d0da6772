"""Command line of wirereduce, with the subcommands char, net, currents, reduce, bench, rail and report.

The exit status is 0 when the command is done and 1 when a run failed. A refused input exits 2 with one
line `wirereduce: ...` on stderr. SIGINT or SIGTERM exits 128 plus the signal number (130, 143) after one
line saying what was finished. Any other exception is an internal error and keeps its traceback.
"""
from __future__ import annotations

import argparse
import io
import json
import math
import re
import signal
import sys
import time
from pathlib import Path

from .kit import KitError, get_kit
from .options import (ROOT, InputError, at_least, celsius, check_output_dir, command_line, cores, positive,
                      resolve_corner)

PLANNED = ("study",)
DRIVER_CELL = "ICGx2_ASAP7_75t_SL"
NO_ORDER_PLAYABLE = ("awe",)     # methods whose orders.toml entry may say "no order"

# a generated net above this many nodes is refused before it is generated. A 501 x 501 mesh (251,005
# nodes) peaked at 285 MB of Python objects (tracemalloc), so the bound is about 2.3 GB in the generator
# alone, before the files and the pencil.
MAX_NODES = 2_000_000
HTREE_LEVELS_COUNTED = 40       # past this the floor of 4^L already fails the bound

# SPEF identifiers that SPICE also takes as a subcircuit name (no '__')
_NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class _Parser(argparse.ArgumentParser):
    """argparse that raises InputError (one line) instead of printing the usage."""

    def error(self, message: str):
        where = self.prog.split(" ", 1)[1] + ": " if " " in self.prog else ""
        raise InputError(where + message)


def net_nodes(args) -> tuple[int, str]:
    """Nodes of the requested net, ground not counted, and how the count was made."""
    if args.kind == "htree":
        # (4^L - 1) / 3 H shapes of 6 bars of S segments
        if args.levels > HTREE_LEVELS_COUNTED:
            return (1 + 2 * args.seg * (4 ** HTREE_LEVELS_COUNTED - 1),
                    "at least, for --levels %d > %d" % (args.levels, HTREE_LEVELS_COUNTED))
        return 1 + 2 * args.seg * (4 ** args.levels - 1), "exact for --levels %d --seg %d" % (args.levels,
                                                                                               args.seg)
    if args.kind == "branch":
        # W wires and K stubs of S segments give 1 + (W + K) S. The seed draws W, and W = 2 K is used because
        # a random recursive tree has about half its points as leaves (seeds 1, 2, 3 at K = 100, 1000, 5000
        # and S = 2 gave 1 + (2.97 .. 3.05) K S nodes).
        return 1 + 3 * args.count * args.seg, "expected for --count %d --seg %d" % (args.count, args.seg)
    if args.kind == "grid":
        n, every = args.nodes, args.bump_every
        # bump rows as grid.bump_positions places them. A spacing below 1 is left for the generator to refuse.
        bumps = len(range(((n - 1) % every) // 2, n, every)) ** 2 if every >= 1 else 0
        nodes = n * n + bumps
        if args.rlc:
            nodes += 2 * n * (n - 1) + bumps
        if args.decap_ff:
            nodes += n * n
        return nodes, "exact for --nodes %d%s%s" % (n, " --rlc" if args.rlc else "",
                                                     " --decap-ff" if args.decap_ff else "")

    # mesh: with --rlc one more node in each of the 2 N (N - 1) + 4 wires
    n = args.n
    nodes = n * n + 4 + ((2 * n * (n - 1) + 4) if args.rlc else 0)
    return nodes, "exact for --n %d%s" % (n, " --rlc" if args.rlc else "")


def check_net_size(args) -> None:
    nodes, how = net_nodes(args)
    if nodes > MAX_NODES:
        shown = format(nodes, ",") if nodes < 10 ** 15 else "about 10^%d" % int(math.log10(nodes))
        raise InputError("net too large: %s nodes (%s), above the bound of %s nodes"
                         % (shown, how, format(MAX_NODES, ",")))


def cmd_char(args) -> int:
    from .char.characterise import characterise, load_cells
    kit = get_kit(args.kit)
    corner = resolve_corner(kit, args.corner, args.temp, args.vdd)

    table = load_cells()["cell"]
    cells = args.cells or list(table)
    twice = sorted({c for c in cells if cells.count(c) > 1})
    if twice:
        raise InputError("--cells names %s more than once" % ", ".join(twice))
    for cell in cells:
        kit.find_cell(cell)
        if cell not in table:
            raise InputError("--cells %s: the kit has it, but char/cells.toml has no entry for it (entries: %s)"
                             % (cell, ", ".join(table)))
    out_dir = check_output_dir(args.out, "--out")
    build = check_output_dir(args.build, "--build")

    line = "corner %s: %s, %.3g V, %.4g C" % (corner.name, corner.process, corner.vdd, corner.temp)
    if corner.extrapolated:
        line += "  " + corner.flag
    print(line, flush=True)
    if args.plan:
        return 0

    t0 = time.perf_counter()
    outcomes = characterise(cells, corner, out_dir, build, args.jobs, command_line(args), kit_name=args.kit)
    bad = 0
    for oc in outcomes:
        if oc.path:
            print("wrote %s (%d runs)" % (oc.path, oc.runs))
        else:
            bad += 1
            print("left out of %s: %s (%d failed runs); pending row: wirereduce:liberty:%s/%s/present"
                  % (corner.name, oc.cell, len(oc.failures), oc.cell, corner.name))
            for f in oc.failures[:10]:
                print("  " + f)
    print("char at %s: %.0f s wall" % (corner.name, time.perf_counter() - t0))
    return 1 if bad else 0


def cmd_net(args) -> int:
    from .char.characterise import load_cells
    from .nets import case as case_mod
    from .nets.case import DRIVER, SINKS
    case_error = getattr(case_mod, "CaseError", None) or ()

    # inputs before generation
    if not _NET_NAME.match(args.name) or "__" in args.name:
        raise InputError("--name %r: a net name is letters, digits and '_' (no '__'), not beginning with a digit"
                         % args.name)
    if args.kind == "mesh" and (args.n < 3 or args.n % 2 == 0):
        raise InputError("--n %d: the mesh needs an odd count of nodes per side, at least 3 (its driver sits at "
                         "the centre node)" % args.n)
    if args.kind == "branch" and args.seed is None:
        raise InputError("net --kind branch: --seed is required (the seed draws the tree, so it is part of the "
                         "case's command)")
    check_net_size(args)
    kit = get_kit(args.kit)
    sinks = args.sinks or SINKS
    table = load_cells()["cell"]
    for flag, cell, pin in [("driver", DRIVER, "GCLK")] + [("--sinks", c, "CLK") for c in sinks]:
        kit.find_cell(cell)
        if cell not in table or pin not in table[cell].get("pins", {}):
            raise InputError("%s %s: char/cells.toml has no pin %s of it (net.v names it)" % (flag, cell, pin))
    out = check_output_dir(args.out, "--out")
    caps_by_cell = {}
    if not args.no_elmore:
        from .libread import library_path, pin_capacitance
        from .libread import LibertyReadError
        try:
            for cell in dict.fromkeys(sinks):
                caps_by_cell[cell] = pin_capacitance(library_path(args.corner, cell), cell, "CLK")["rise"]
        except LibertyReadError as exc:
            raise InputError("--corner %s: %s" % (args.corner, exc)) from None

    # generate and write
    t0 = time.perf_counter()
    try:
        if args.kind == "htree":
            from .nets.htree import htree
            r, c = kit.wire_rc("clock")
            net = htree(args.name, args.levels, args.seg, args.span, r, c, DRIVER, sinks)
            net.meta.update(layer="clock wire (set_wire_rc -clock)", r_kohm_per_um=r, c_ff_per_um=c)
        elif args.kind == "branch":
            from .nets.branch import branch
            r, c = kit.wire_rc("clock")
            net = branch(args.name, args.seed, args.count, args.seg, r, c, DRIVER, sinks)
            net.meta.update(layer="clock wire (set_wire_rc -clock)", r_kohm_per_um=r, c_ff_per_um=c)
        else:
            from .nets.mesh import bar_inductance_nh_per_um, mesh
            try:
                r, c = kit.wire_rc(args.layer)
                w, t = kit.layer_width_um(args.layer), kit.layer_thickness_um(args.layer)
            except KitError as exc:
                raise InputError("--layer %s: %s" % (args.layer, exc)) from None
            l_um = bar_inductance_nh_per_um(args.pitch, w, t) if args.rlc else 0.0
            net = mesh(args.name, args.n, args.pitch, r, c, l_um, DRIVER, sinks)
            net.meta.update(layer=args.layer, r_kohm_per_um=r, c_ff_per_um=c, l_nh_per_um=l_um, width_um=w,
                            thickness_um=t)
    except ValueError as exc:
        raise InputError("net --kind %s: %s" % (args.kind, exc)) from None
    t_gen = time.perf_counter() - t0
    try:
        paths = case_mod.write_case(net, out, command_line(args), replace=args.replace)
    except case_error as exc:
        raise InputError("--out %s: %s" % (out, exc)) from None
    print("net %s (%s): %d sinks, %d R, %d C, %d L, %.4g fF; generated in %.3f s, written in %.3f s"
          % (net.name, args.kind, len(net.sinks), len(net.by_kind("R")), len(net.by_kind("C")),
             len(net.by_kind("L")), net.total_cap_ff(), t_gen, time.perf_counter() - t0 - t_gen))
    for p in paths:
        print("wrote %s" % p)

    from .mna import stamp
    t1 = time.perf_counter()
    pen = stamp(net)
    print("stamped in %.3f s: %d states, %d ports, %d nonzeros in G_xx and C_xx"
          % (time.perf_counter() - t1, pen.size, len(pen.ports), pen.Gxx.nnz + pen.Cxx.nnz))
    if not args.no_elmore:
        from .reduce.elmore import elmore
        res = elmore(net, {s.node: caps_by_cell[s.cell] for s in net.sinks})
        pin, worst = res.worst()
        print("largest Elmore delay (rise pin capacitances at %s, cload 0): %.3f ps at %s" % (args.corner, worst, pin))
    return 0


def cmd_reduce(args) -> int:
    """Exit 0 when the model is written, 1 when it failed a check (not written, the reason printed)."""
    from .reduce.build import build_model
    case = Path(args.case)
    if not (case / "net.spef").is_file():
        raise InputError("%s: no net.spef in the case folder" % case)
    check_output_dir(case / "models", "models folder")

    # build_model prints a refusal to its stream, so that is held back and sent to stderr as one line
    told = io.StringIO()
    oc = build_model(case, args.method, args.order, out=told, blocks=args.blocks)
    f = oc.figures

    def num(key, fmt):
        v = f.get(key)
        return "-" if v is None else fmt % v

    print("%s %s: k = %s states for p = %s ports, n = %s%s; ||V^T V - I||_max %s; moment match %s; %s s"
          % (case, oc.name, num("k", "%d"), num("p", "%d"), num("n", "%d"),
             " (unreduced: k > n/4)" if f.get("unreduced") else "", num("orthonormality", "%.2e"),
             num("moment_mismatch", "%.2e"), num("reduction_seconds", "%.3f")))
    if oc.failed:
        print("wirereduce: reduce: %s %s: not written: %s" % (case, oc.name, _one_line(oc.failed)), file=sys.stderr)
        return 1

    sys.stdout.write(told.getvalue())
    pas = f["passivity"]
    print("  passive (Theorem 1): least eigenvalue of (G~ + G~^T)/2 %.3g of %.3g, of C~ %.3g of %.3g; of "
          "Y(jw) + Y(jw)^H %.3g of its largest" % (pas["g_sym_least"], pas["g_sym_scale"], pas["c_least"],
                                                   pas["c_scale"], pas["y_herm_least_ratio"]))
    print("  realised: %s" % f["realization"].get("summary", ""))
    print("  total capacitance %.6g fF against the SPEF's %.6g fF (%.1e relative)"
          % (f["total_cap_ff"], f["spef_total_cap_ff"], f["total_cap_rel"]))
    for path in oc.written:
        print("wrote %s" % path)
    return 0


def _order_arg(text: str):
    if text == "auto":
        return text
    return at_least(1)(text)


def cmd_bench(args) -> int:
    """Run the clock bench at one corner.

    Exit 0 when every flat run and model run completed (a model run with no crossing counts in
    METHOD_unmeasured), 1 when a run failed (BenchError, named) and 2 for a refused input.
    """
    from .bench import BenchError, expected_sink_edges, run_bench
    from .nets.case import check_case_files
    from .orders import ORDER_CORNER, ORDER_METHODS, OrderError, choose_order, committed_order, write_orders
    from .split import RLC_SUFFIX, is_rlc, read_split

    if args.signoff:
        # the sign-off runs the corners side by side, and they share the cores
        from .bench import signoff_env
        corner_name, header, netlist = signoff_env(InputError)
        args.corner, args.temp, args.vdd = corner_name, None, None
        if args.jobs is None:
            args.jobs = max(1, cores() // 2)
        signoff_files = (header, netlist)
    else:
        signoff_files = None
    jobs = args.jobs or cores()

    kit = get_kit(args.kit)
    if args.driver != DRIVER_CELL:
        kit.find_cell(args.driver)
        raise InputError("--driver %s: the bench's deck drives from %s only (ENA, SE, CLK -> GCLK)"
                         % (args.driver, DRIVER_CELL))
    for cell in args.sinks or ():
        kit.find_cell(cell)          # an absent cell names the nearest names
    corner = resolve_corner(kit, args.corner, args.temp, args.vdd)

    split = read_split(Path(args.split))
    if args.cases:
        cases = [Path(c) for c in args.cases]
        for c in cases:
            if not (c / "net.json").is_file():
                raise InputError("%s: no net.json in the case folder" % c)
    else:
        cases = [split.case_root / n for n in (split.all_heldout_nets if args.set == "heldout" else
                                                split.tuning_nets + split.tuning_rlc_nets)]
    for c in cases:
        check_case_files(c)
    if args.sinks:
        for c in cases:
            info = json.loads((c / "net.json").read_text())
            have = [s["cell"] for s in info["sinks"]]
            want = [args.sinks[k % len(args.sinks)] for k in range(len(have))]
            if have != want:
                raise InputError("--sinks: case %s has sinks %s (round-robin %s); write the net again with these "
                                 "--sinks" % (c, ", ".join(dict.fromkeys(have)), ", ".join(args.sinks)))

    if args.set == "heldout":
        points = list(split.heldout_points)
    else:
        points = [(sl, ld) for sl in split.tuning_slews_ps for ld in split.tuning_loads_ff]

    # order of each method
    methods_orders, no_order = {}, {}
    for method in args.methods:
        if method == "elmore":                  # no order: one pole a sink, a pi at the driver
            methods_orders[method] = {c.name: None for c in cases}
            continue
        by_kind = {}
        for rlc in sorted({is_rlc(c) for c in cases}):
            # an RLC net takes the order chosen on the RLC tuning nets; AWE has one order for both kinds
            name = method + RLC_SUFFIX if rlc and method + RLC_SUFFIX in ORDER_METHODS else method
            if args.order == "auto":
                if corner.name != ORDER_CORNER:
                    raise InputError("--order auto chooses at %s (the sign-off corner), not %s" % (ORDER_CORNER,
                                                                                               corner.name))
                choice = choose_order(split, name, corner, jobs)
                write_orders(Path(args.orders), [choice], split)
                print("wrote %s (%s q=%d)" % (args.orders, name, choice.order))
                by_kind[rlc] = choice.order
            elif args.order is not None:
                by_kind[rlc] = args.order
            else:
                try:
                    by_kind[rlc] = committed_order(name, Path(args.orders))
                except OrderError as exc:
                    if "no order" not in str(exc) or method not in NO_ORDER_PLAYABLE:
                        raise
                    # when no order passed the tuning rule the method is not played back. Its expected
                    # sink-edges then count in METHOD_unmeasured as misses instead of taking a default order.
                    no_order[method] = _one_line(exc)
        if method in no_order:
            continue
        methods_orders[method] = {c.name: by_kind[is_rlc(c)] for c in cases}

    expected = expected_sink_edges(cases, points)
    line = "bench at %s: %s, %.3g V, %.4g C" % (corner.name, corner.process, corner.vdd, corner.temp)
    print(line + ("  " + corner.flag if corner.extrapolated else ""), flush=True)
    try:
        # one folder a corner because the sign-off runs the corners side by side
        run_bench(cases, corner, methods_orders, points, expected, jobs, Path(args.out) / corner.name,
                  signoff=signoff_files, no_order=no_order, command=command_line(args))
    except BenchError as exc:
        print("wirereduce: bench failed: %s" % _one_line(exc), file=sys.stderr)
        return 1
    return 0


def _rail_run_errors() -> tuple[type, ...]:
    from .factor import FactorError
    from .rail import RailError
    from .reduce.ieks import IeksError
    from .reduce.norton import NortonError
    from .reduce.passivity import PassivityError
    from .reduce.prima import PrimaError
    from .sim.ngspice import NgspiceError
    return (RailError, NortonError, IeksError, PrimaError, PassivityError, FactorError, NgspiceError)


def cmd_rail(args) -> int:
    """Run the rail or its segment check.

    Exit 0 when every figure was made (the sign-off judges them), 1 when a run cannot be judged (the step
    rule, a block, a Norton current, ngspice) and 2 for an input refused before any run.
    """
    from . import rail as rail_mod
    from . import segments_check
    if args.check_segments:
        alone = vars(parser().parse_args(["rail", "--check-segments"]))
        given = ["CASE %s" % args.case if key == "case" else "--" + key.replace("_", "-")
                 for key, value in vars(args).items()
                 if key not in ("command", "check_segments", "out", "kit", "argv") and value != alone.get(key)]
        if given:
            raise InputError("rail: --check-segments runs alone, without a case folder or the run's options "
                             "(given: %s)" % ", ".join(given))
        return segments_check.main(args)
    if not args.case:
        raise InputError("rail: give a grid case folder, or --check-segments")
    try:
        return rail_mod.main(args)
    except _rail_run_errors() as exc:
        print("wirereduce: rail: %s" % _one_line(exc), file=sys.stderr)
        return 1


def cmd_report(args) -> int:
    """Write the report of the bench results.

    Exit 0 when written and, with --check-pending, when the misses in signoff/pending agree with the results
    both ways. Exit 1 when they do not (each difference printed), 2 for a missing or garbled results file or
    a --rail folder with no rail_CORNER.csv in its results/. The rail's verdicts are printed for the
    sign-off to judge.
    """
    from .report import run_report
    paths = [Path(p) for p in args.results] or sorted(Path(args.bench).glob("*/results/bench_*.csv"))
    if not paths:
        raise InputError("no results: no bench_CORNER.csv under %s/*/results/ (run `wirereduce bench` first)"
                         % args.bench)
    rail_paths = None
    if args.rail is not None:
        rail_paths = sorted(Path(args.rail).glob("results/rail_*.csv"))
        if not rail_paths:
            raise InputError("--rail %s: no rail_CORNER.csv in %s (run `wirereduce rail` first)"
                             % (args.rail, Path(args.rail) / "results"))
    pending = Path(args.pending) if (args.check_pending or args.update_pending) else None
    res = run_report(paths, Path(args.out), pending=pending, update=args.update_pending, rail_paths=rail_paths)
    for d in res["differences"]:
        print("pending and results differ: %s" % d)
    return 1 if res["differences"] else 0


def _cells(text: str) -> list[str]:
    """Cell names given as one word or as a comma-separated list."""
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError("%r holds an empty cell name" % text)
    return names


class _CellList(argparse.Action):
    """--sinks as one flat list, whether the names came by spaces or commas."""

    def __call__(self, parser, namespace, values, option_string=None):
        setattr(namespace, self.dest, (getattr(namespace, self.dest) or []) + [n for v in values for n in v])


def parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="wirereduce", description=" ".join(__doc__.split("\n\n")[0].split()))
    sub = ap.add_subparsers(dest="command", required=True)

    ch = sub.add_parser("char", help="characterise cells at a corner and write their Liberty")
    ch.add_argument("--cells", nargs="+", help="cells of char/cells.toml (without --cells: all)")
    ch.add_argument("--corner", default="ss_hot", help="a sign-off corner (ss, ss_hot) or a process (TT, SS, FF)")
    ch.add_argument("--temp", type=celsius, help="temperature in C (with a process), not below -273.15")
    ch.add_argument("--vdd", type=positive, help="supply in V (without it: the kit Liberty's nom_voltage)")
    ch.add_argument("--kit", default="asap7")
    ch.add_argument("--out", default="lib", help="Liberty folder; writes OUT/CORNER/CELL.lib")
    ch.add_argument("--build", default="build", help="cache, imported netlists and run folders")
    ch.add_argument("--jobs", type=at_least(1), default=cores())
    ch.add_argument("--plan", action="store_true", help="print the resolved corner and stop")

    nt = sub.add_parser("net", help="generate a clock net: net.sp, net.spef, net.json, net.v")
    nt.add_argument("--kind", choices=("htree", "branch", "mesh", "grid"), required=True)
    nt.add_argument("--out", required=True)
    nt.add_argument("--replace", action="store_true", help="replace the case of another net in --out")
    nt.add_argument("--name", help="the net's name (without it: clk, or rail for --kind grid)")
    nt.add_argument("--levels", type=at_least(1), default=1, help="htree: H stages (4^L sinks)")
    nt.add_argument("--seg", type=at_least(1), default=4, help="pi-segments per straight wire")
    nt.add_argument("--span", type=positive, default=100.0, help="htree: side of the square, um")
    nt.add_argument("--seed", type=at_least(0), help="branch: the generator's seed (required)")
    nt.add_argument("--count", type=at_least(1), default=8, help="branch: sinks")
    nt.add_argument("--n", type=at_least(1), default=5, help="mesh: nodes per side (odd, at least 3)")
    nt.add_argument("--pitch", type=positive, default=20.0, help="mesh: grid pitch, um")
    nt.add_argument("--layer", default="M2", help="mesh: routing layer (its RC, width and thickness)")
    nt.add_argument("--rlc", action="store_true", help="mesh: series L from the bar's partial inductance")
    nt.add_argument("--sinks", nargs="+", type=_cells, action=_CellList,
                    help="sink cells, round-robin, by spaces or commas (without --sinks: the five sinks)")
    nt.add_argument("--kit", default="asap7")
    nt.add_argument("--corner", default="ss_hot", help="corner of the Liberty whose pin capacitances load Elmore")
    nt.add_argument("--no-elmore", action="store_true", help="skip the Elmore print (a large study net)")
    from .nets import grid as grid_mod
    grid_mod.add_arguments(nt)          # --nodes, --bump-every, --bump-r, --bump-l, --load, --currents

    cu = sub.add_parser("currents", help="the sink cells' supply currents through one clock rise and fall, as PWL")
    from . import currents as currents_mod
    currents_mod.add_arguments(cu)

    ra = sub.add_parser("rail", help="the supply rail: HiPRIME on a grid case against flat ngspice; "
                        "--check-segments: the paper's segment values on the ASAP7 layers")
    from . import rail as rail_mod
    from . import segments_check
    segments_check.add_arguments(ra)
    rail_mod.add_arguments(ra)

    rd = sub.add_parser("reduce", help="reduce a case's net, check the model and write it as a subcircuit")
    rd.add_argument("case", help="case folder holding net.spef; writes CASE/models/METHOD_qQ.sp and .json")
    rd.add_argument("--method", choices=("prima", "hprima"), default="prima")
    rd.add_argument("--order", type=at_least(1), required=True, help="q, the block moments matched")
    rd.add_argument("--blocks", type=at_least(1), default=2, help="hprima: blocks of the partition (HiPRIME step A1)")

    bn = sub.add_parser("bench", help="transistor clock bench: flat net against each model at held-out points")
    bn.add_argument("cases", nargs="*", help="case folders (without them: the --set nets of --split)")
    bn.add_argument("--driver", default=DRIVER_CELL)
    bn.add_argument("--sinks", nargs="+", type=_cells, action=_CellList,
                    help="sink cells, round-robin, by spaces or commas; each case must hold these")
    bn.add_argument("--corner", default="ss_hot")
    bn.add_argument("--temp", type=celsius)
    bn.add_argument("--vdd", type=positive)
    bn.add_argument("--kit", default="asap7")
    bn.add_argument("--split", default=str(ROOT / "tests" / "cases" / "split.toml"))
    bn.add_argument("--set", choices=("heldout", "tuning"), default="heldout",
                    help="the points (and, without cases, the nets) of the split to run")
    bn.add_argument("--methods", nargs="+", choices=("prima", "hprima", "elmore", "awe"),
                    default=["prima", "hprima", "elmore", "awe"],
                    help="prima, hprima (2 blocks; one model a net); elmore and awe (one model a net and load)")
    bn.add_argument("--order", type=_order_arg, help="q, or auto (chosen by linear playback on the tuning set and "
                    "written to --orders); without it the committed order of --orders")
    bn.add_argument("--orders", default=str(ROOT / "tests" / "cases" / "orders.toml"))
    bn.add_argument("--out", default="build/bench", help="writes OUT/CORNER/: models, run folders, "
                    "results/bench_CORNER.csv")
    bn.add_argument("--jobs", type=at_least(1))
    bn.add_argument("--signoff", action="store_true", help="under signoff: the corner from SIGNOFF_CORNER, the "
                    "cores shared between the corners")

    rp = sub.add_parser("report", help="error tables, histograms and the misses of the bench results")
    rp.add_argument("results", nargs="*", help="bench_CORNER.csv files (without them: BENCH/*/results/*.csv)")
    rp.add_argument("--bench", default="build/bench", help="the bench's output folder")
    rp.add_argument("--out", default="build/report", help="writes OUT/report.md and OUT/histograms.png")
    rp.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    rp.add_argument("--rail", metavar="DIR", help="the rail's output folder: reads DIR/results/rail_*.csv (without "
                    "it the rail's section says it was not read)")
    grp = rp.add_mutually_exclusive_group()
    grp.add_argument("--check-pending", action="store_true",
                     help="exit 1 unless the brief:miss: rows of --pending and the results agree both ways")
    grp.add_argument("--update-pending", action="store_true", help="rewrite the brief:miss: rows from the results")

    for name in PLANNED:
        sub.add_parser(name, help="planned, not built yet")
    return ap


def _input_errors() -> tuple[type, ...]:
    from .circuit import CircuitError
    from .libread import LibertyReadError
    from .sim.cache import CacheError
    from .spef import SpefError
    from .spice import SpiceError
    from .playback import PlaybackError
    from .split import SplitError
    from .orders import OrderError
    from .report import ReportError
    from .currents import CurrentsError
    return (CurrentsError, ReportError, InputError, KitError, CircuitError, SpefError, SpiceError, LibertyReadError,
            CacheError, PlaybackError, SplitError, OrderError)


def _one_line(text) -> str:
    return " ".join(str(text).split())


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    from .sim.pool import Interrupted
    errors = _input_errors()
    try:
        args = parser().parse_args(argv)
        args.argv = argv
        if args.command in PLANNED:
            print("wirereduce: %s: not built yet; see signoff/pending, brief:%s" % (args.command, args.command),
                  file=sys.stderr)
            return 2
        if args.command == "net" and args.name is None:
            args.name = "rail" if args.kind == "grid" else "clk"
        if args.command == "net" and args.kind == "grid":
            from .nets import grid as grid_mod
            if args.nodes is not None:
                check_net_size(args)
            return grid_mod.main(args)
        if args.command == "currents":
            from . import currents as currents_mod
            return currents_mod.main(args)
        return {"net": cmd_net, "char": cmd_char, "reduce": cmd_reduce, "bench": cmd_bench, "rail": cmd_rail,
                "report": cmd_report}[args.command](args)
    except Interrupted as exc:
        try:
            name = signal.Signals(exc.signum).name
        except ValueError:
            name = "signal %d" % exc.signum
        print("wirereduce: stopped by %s: %s" % (name, _one_line(exc.summary)), file=sys.stderr)
        return 128 + int(exc.signum)
    except KeyboardInterrupt:
        print("wirereduce: stopped by SIGINT", file=sys.stderr)
        return 128 + int(signal.SIGINT)
    except errors as exc:
        print("wirereduce: %s" % _one_line(exc), file=sys.stderr)
        return 2
    except OSError as exc:
        if exc.filename is None:        # not on a path, so an internal error with its traceback
            raise
        print("wirereduce: %s: %s" % (exc.filename, _one_line(exc.strerror or exc)), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
