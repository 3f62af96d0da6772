"""The `wirereduce` command (architecture section 11): char now; net, reduce, bench, rail, report later."""
from __future__ import annotations

import argparse
import os
import shlex
import sys
import time
import tomllib
from pathlib import Path

from .kit import KitError, get_kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wirereduce.limits.toml"
PLANNED = ("reduce", "bench", "rail", "report")


def signoff_corners(path: Path = LIMITS) -> dict[str, tuple[str, float, float]]:
    """The specification's corners: name -> (process, vdd, temp), from the locked limits file."""
    if not path.is_file():
        raise KitError("locked limits file missing: %s" % path)
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])}


def resolve_corner(kit, corner: str, temp: float | None, vdd: float | None):
    """`--corner ss_hot` names a sign-off corner; `--corner SS --temp 125` names process and temperature."""
    named = signoff_corners()
    if corner in named and temp is None and vdd is None:
        proc, cvdd, ctemp = named[corner]
        return kit.corner(proc, ctemp, cvdd, named=named)
    if corner.upper() not in ("TT", "SS", "FF"):
        raise KitError("unknown corner %r; sign-off corners: %s; or a process TT, SS, FF with --temp"
                       % (corner, ", ".join(named)))
    if temp is None:
        temp = kit.liberty_header(corner.upper()).number("nom_temperature")
    return kit.corner(corner.upper(), temp, vdd, named=named)


def cmd_char(args) -> int:
    from .char.characterise import characterise, load_cells
    kit = get_kit(args.kit)
    corner = resolve_corner(kit, args.corner, args.temp, args.vdd)
    cells = args.cells or list(load_cells()["cell"])
    for cell in cells:
        kit.find_cell(cell)
    line = "corner %s: %s, %.3g V, %.4g C" % (corner.name, corner.process, corner.vdd, corner.temp)
    if corner.extrapolated:
        line += "  model extrapolation (outside -40..125 C)"
    print(line, flush=True)
    if args.plan:
        return 0
    command = "wirereduce " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    t0 = time.perf_counter()
    outcomes = characterise(cells, corner, Path(args.out), Path(args.build), args.jobs, command, kit_name=args.kit)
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
    from .nets.case import DRIVER, SINKS, write_case
    kit = get_kit(args.kit)
    sinks = args.sinks or SINKS
    for cell in [DRIVER] + sinks:
        kit.find_cell(cell)
    t0 = time.perf_counter()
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
        r, c = kit.wire_rc(args.layer)
        w, t = kit.layer_width_um(args.layer), kit.layer_thickness_um(args.layer)
        l_um = bar_inductance_nh_per_um(args.pitch, w, t) if args.rlc else 0.0
        net = mesh(args.name, args.n, args.pitch, r, c, l_um, DRIVER, sinks)
        net.meta.update(layer=args.layer, r_kohm_per_um=r, c_ff_per_um=c, l_nh_per_um=l_um, width_um=w,
                        thickness_um=t)
    t_gen = time.perf_counter() - t0
    command = "wirereduce " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    paths = write_case(net, Path(args.out), command)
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
        from .libread import library_path, pin_capacitance
        from .reduce.elmore import elmore
        caps = {s.node: pin_capacitance(library_path(args.corner, s.cell), s.cell, s.pin)["rise"]
                for s in net.sinks}
        res = elmore(net, caps)
        pin, worst = res.worst()
        print("largest Elmore delay (rise pin capacitances at %s, cload 0): %.3f ps at %s" % (args.corner, worst, pin))
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="wirereduce", description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)
    ch = sub.add_parser("char", help="characterise cells at a corner and write their Liberty")
    ch.add_argument("--cells", nargs="*", help="cells of char/cells.toml (default: all)")
    ch.add_argument("--corner", default="ss_hot", help="a sign-off corner (ss, ss_hot) or a process (TT, SS, FF)")
    ch.add_argument("--temp", type=float, help="temperature in C (with a process)")
    ch.add_argument("--vdd", type=float, help="supply in V (default: the kit Liberty's nom_voltage)")
    ch.add_argument("--kit", default="asap7")
    ch.add_argument("--out", default="lib", help="Liberty folder; writes OUT/CORNER/CELL.lib")
    ch.add_argument("--build", default="build", help="cache, imported netlists and run folders")
    ch.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ch.add_argument("--plan", action="store_true", help="print the resolved corner and stop")
    nt = sub.add_parser("net", help="generate a clock net: net.sp, net.spef, net.json, net.v")
    nt.add_argument("--kind", choices=("htree", "branch", "mesh"), required=True)
    nt.add_argument("--out", required=True)
    nt.add_argument("--name", default="clk")
    nt.add_argument("--levels", type=int, default=1, help="htree: H stages (4^L sinks)")
    nt.add_argument("--seg", type=int, default=4, help="pi-segments per straight wire")
    nt.add_argument("--span", type=float, default=100.0, help="htree: side of the square, um")
    nt.add_argument("--seed", type=int, default=1, help="branch: the generator's seed")
    nt.add_argument("--count", type=int, default=8, help="branch: sinks")
    nt.add_argument("--n", type=int, default=5, help="mesh: nodes per side (odd)")
    nt.add_argument("--pitch", type=float, default=20.0, help="mesh: grid pitch, um")
    nt.add_argument("--layer", default="M2", help="mesh: routing layer (its RC, width and thickness)")
    nt.add_argument("--rlc", action="store_true", help="mesh: series L from the bar's partial inductance")
    nt.add_argument("--sinks", nargs="*", help="sink cells, round-robin (default: the five sinks)")
    nt.add_argument("--kit", default="asap7")
    nt.add_argument("--corner", default="ss_hot", help="corner of the Liberty whose pin capacitances load Elmore")
    nt.add_argument("--no-elmore", action="store_true", help="skip the Elmore print (a large study net)")
    for name in PLANNED:
        sub.add_parser(name, help="planned (architecture section 12)")
    args = ap.parse_args(argv)
    if args.command in PLANNED:
        print("wirereduce %s: not built yet (architecture section 12); see signoff/pending" % args.command,
              file=sys.stderr)
        return 2
    try:
        return cmd_net(args) if args.command == "net" else cmd_char(args)
    except KitError as exc:
        print("wirereduce: %s" % exc, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
