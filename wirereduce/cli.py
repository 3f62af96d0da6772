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
PLANNED = ("net", "reduce", "bench", "rail", "report")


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
    for name in PLANNED:
        sub.add_parser(name, help="planned (architecture section 12)")
    args = ap.parse_args(argv)
    if args.command in PLANNED:
        print("wirereduce %s: not built yet (architecture section 12); see signoff/pending" % args.command,
              file=sys.stderr)
        return 2
    try:
        return cmd_char(args)
    except KitError as exc:
        print("wirereduce: %s" % exc, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
