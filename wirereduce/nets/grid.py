"""The rail's supply grid for `net --kind grid --nodes N`, its case folder and its split into blocks.

A grid is a Block whose ports are the supply side of its bumps (bumpK:VDD), each tied to the ideal supply
outside. Its N x N nodes NET:xIyJ sit at (I, J) x pitch. Neighbours are joined by a segment R of 0.2 ohm,
followed with `rlc` by L = 1.0 pH from a mid node NET:xIyJh (towards I + 1) or NET:xIyJv (towards J + 1),
and every grid node has C = 0.024 fF to ground. These are the segment values of section 4 of the HiPRIME
paper. Bumps sit at I, J = o, o + B, ... below N with o = ((N - 1) mod B) // 2, which centres the lattice
(N = 40 and B = 16 give 3, 19, 35). Bump k, in order of J then I, is a series R and, with `rlc`, an L
through a mid node NET:bK. A load is `multiplicity` flops at a grid node, each drawing the supply current
of a PWL file delayed by its clock arrival.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..circuit import GROUND, Block, CircuitError, Element
from ..spice import spice_node
from ..units import spice_ps, spice_si

SEG_R_OHM = 0.2                  # HiPRIME, section 4
SEG_L_PH = 1.0
NODE_C_FF = 0.024
OHM = 1e-3                       # kohm per ohm
PH = 1e-3                        # nH per pH
CASE_FILES = ("net.sp", "net.json")
HASHED = ("net.sp",)             # the files net.json records by sha256
GENERATOR = "wirereduce net --kind grid (wirereduce/nets/grid.py)"
_NODE = re.compile(r"^x(\d+)y(\d+)$")
_SEGMENT = re.compile(r"^[RL]([HV])(\d+)_(\d+)$")      # RH3_4: the segment from (3, 4) towards I + 1
_NODE_CAP = re.compile(r"^C(\d+)_(\d+)$")
_BUMP = re.compile(r"^[RL]B(\d+)$")
_DECAP = re.compile(r"^[RC]D(\d+)_(\d+)$")             # RD3_4, CD3_4: the on-die decoupling at (3, 4)


class GridError(CircuitError):
    """A grid, block split, load or case that cannot be made; the message names the grid, load or folder."""


@dataclass(frozen=True)
class Load:
    """`multiplicity` flops at `node`, each drawing the PWL of file `pwl` delayed by `arrival_ps`."""
    node: str
    pwl: str
    multiplicity: int
    arrival_ps: float


def node_name(net: str, i: int, j: int) -> str:
    return "%s:x%dy%d" % (net, i, j)


def bump_positions(n: int, every: int) -> list[int]:
    """The bump columns (and rows) o, o + B, ... below N."""
    return list(range(((n - 1) % every) // 2, n, every))


def _index(grid_name: str, n: int, node) -> tuple[int, int] | None:
    """(I, J) of a grid node given as (I, J) or as its name; None when it is no grid node."""
    if isinstance(node, (tuple, list)) and len(node) == 2:
        i, j = node
    else:
        prefix = grid_name + ":"
        m = _NODE.match(node[len(prefix):]) if isinstance(node, str) and node.startswith(prefix) else None
        if not m:
            return None
        i, j = int(m.group(1)), int(m.group(2))
    if not all(isinstance(k, int) and not isinstance(k, bool) for k in (i, j)):
        return None
    return (i, j) if 0 <= i < n and 0 <= j < n else None


def grid(name: str, n: int, pitch_um: float, bump_every: int, bump_r_ohm: float, bump_l_ph: float, rlc: bool,
         loads=(), decap_ff: float = 0.0, decap_r_ohm: float = 0.0) -> Block:
    """The grid as a Block whose meta holds the parameters, bumps and loads (net.json's record).

    With `decap_ff` > 0 every grid node gets on-die decoupling, decap_ff in series with decap_r_ohm to
    ground, as the rail's step rule asks for. A load on no grid node, a multiplicity below 1 or an arrival
    that is not finite raises GridError naming the load.
    """
    if not isinstance(n, int) or isinstance(n, bool) or n < 2:
        raise GridError("grid %s: %r x %r nodes; a grid needs at least 2 x 2 nodes" % (name, n, n))
    if not (isinstance(pitch_um, (int, float)) and math.isfinite(pitch_um) and pitch_um > 0):
        raise GridError("grid %s: pitch %r um is not a positive number" % (name, pitch_um))
    if not isinstance(bump_every, int) or isinstance(bump_every, bool) or bump_every < 1:
        raise GridError("grid %s: bumps every %r nodes; at least every 1" % (name, bump_every))
    for what, v in (("bump R", bump_r_ohm), ("bump L", bump_l_ph))[:2 if rlc else 1]:
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
            raise GridError("grid %s: %s %r is not a positive number" % (name, what, v))
    if decap_ff:
        for what, v in (("decoupling C", decap_ff), ("decoupling R", decap_r_ohm)):
            if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
                raise GridError("grid %s: %s %r is not a positive number" % (name, what, v))

    g = Block(name=name)
    els = g.elements
    for j in range(n):
        for i in range(n):
            g.coords[node_name(name, i, j)] = (i * pitch_um, j * pitch_um)

    # segments and node capacitors
    for j in range(n):
        for i in range(n):
            a = node_name(name, i, j)
            for di, dj, d in ((1, 0, "h"), (0, 1, "v")):
                if i + di >= n or j + dj >= n:
                    continue
                b = node_name(name, i + di, j + dj)
                tag = "%s%d_%d" % (d.upper(), i, j)
                if rlc:
                    mid = "%s%s" % (a, d)
                    g.coords[mid] = ((i + di / 2) * pitch_um, (j + dj / 2) * pitch_um)
                    els.append(Element("R", "R" + tag, a, mid, SEG_R_OHM * OHM))
                    els.append(Element("L", "L" + tag, mid, b, SEG_L_PH * PH))
                else:
                    els.append(Element("R", "R" + tag, a, b, SEG_R_OHM * OHM))
    for j in range(n):
        for i in range(n):
            els.append(Element("C", "C%d_%d" % (i, j), node_name(name, i, j), GROUND, NODE_C_FF))
            if decap_ff:
                mid = "%sd" % node_name(name, i, j)
                g.coords[mid] = (i * pitch_um, j * pitch_um)
                els.append(Element("R", "RD%d_%d" % (i, j), node_name(name, i, j), mid, decap_r_ohm * OHM))
                els.append(Element("C", "CD%d_%d" % (i, j), mid, GROUND, float(decap_ff)))

    # bumps
    at = bump_positions(n, bump_every)
    bumps = []
    for j in at:
        for i in at:
            k = len(bumps)
            node, port = node_name(name, i, j), "bump%d:VDD" % k
            g.coords[port] = (i * pitch_um, j * pitch_um)
            if rlc:
                mid = "%s:b%d" % (name, k)
                g.coords[mid] = (i * pitch_um, j * pitch_um)
                els.append(Element("R", "RB%d" % k, node, mid, bump_r_ohm * OHM))
                els.append(Element("L", "LB%d" % k, mid, port, bump_l_ph * PH))
            else:
                els.append(Element("R", "RB%d" % k, node, port, bump_r_ohm * OHM))
            bumps.append({"bump": k, "i": i, "j": j, "node": node, "port": port})
            g.port_nodes.append(port)

    # loads
    records = []
    for k, ld in enumerate(loads):
        ld = ld if isinstance(ld, Load) else Load(*ld)
        ij = _index(name, n, ld.node)
        if ij is None:
            raise GridError("grid %s: load %d (%s) on node %s, which is no node of the %d x %d grid"
                            % (name, k, ld.pwl, ld.node, n, n))
        if not isinstance(ld.multiplicity, int) or isinstance(ld.multiplicity, bool) or ld.multiplicity < 1:
            raise GridError("grid %s: load %d (%s at %s): multiplicity %r is not a whole number >= 1"
                            % (name, k, ld.pwl, node_name(name, *ij), ld.multiplicity))
        if not (isinstance(ld.arrival_ps, (int, float)) and math.isfinite(ld.arrival_ps)):
            raise GridError("grid %s: load %d (%s at %s): arrival %r ps is not a finite number"
                            % (name, k, ld.pwl, node_name(name, *ij), ld.arrival_ps))
        if not ld.pwl or "/" in ld.pwl or any(c.isspace() for c in ld.pwl):
            raise GridError("grid %s: load %d: PWL file name %r is empty or holds a folder or white space"
                            % (name, k, ld.pwl))
        records.append({"load": k, "node": node_name(name, *ij), "i": ij[0], "j": ij[1], "pwl": ld.pwl,
                        "multiplicity": ld.multiplicity, "arrival_ps": float(ld.arrival_ps)})

    g.meta.update(kind="grid", generator=GENERATOR, n=n, pitch_um=float(pitch_um), rlc=bool(rlc),
                  segment={"r_ohm": SEG_R_OHM, "l_ph": SEG_L_PH if rlc else 0.0, "c_ff": NODE_C_FF},
                  bump={"every": bump_every, "offset": at[0], "r_ohm": float(bump_r_ohm),
                        "l_ph": float(bump_l_ph) if rlc else 0.0},
                  decap={"c_ff": float(decap_ff), "r_ohm": float(decap_r_ohm)} if decap_ff else None,
                  bumps=bumps, loads=records)
    g.check()
    return g


def top_elements(g: Block) -> list[Element]:
    """The bump R and L, which stay above the blocks."""
    return [e for e in g.elements if _BUMP.match(e.name)]


def _cuts(n: int, parts: int, what: str, name: str) -> list[int]:
    if not isinstance(parts, int) or isinstance(parts, bool) or not 1 <= parts <= n - 1:
        raise GridError("grid %s: %s = %r blocks; a %d x %d grid takes 1 .. %d" % (name, what, parts, n, n, n - 1))
    return [k * (n - 1) // parts for k in range(parts + 1)]


def _grid_index(name: str, node: str) -> tuple[int, int]:
    m = _NODE.match(node[len(name) + 1:])
    return int(m.group(1)), int(m.group(2))


def split_blocks(g: Block, bx: int, by: int) -> list[Block]:
    """bx x by Blocks in order of ky then kx, cut at columns floor(k (N - 1) / bx) and rows likewise.

    Neighbouring blocks share one line of nodes. Each segment, node capacitor and load goes to the first
    block that holds all its grid nodes. The bump R and L stay at the top level (top_elements), so the flat
    and the hierarchical run both carry them exactly. A block's ports are its cut nodes, then its bump
    nodes that are no cut node, each in order of J then I.
    """
    name, n = g.name, g.meta.get("n")
    if g.meta.get("kind") != "grid" or not isinstance(n, int):
        raise GridError("%s: not a grid made by nets/grid.py (no kind 'grid' and n in its meta)" % name)
    cx, cy = _cuts(n, bx, "bx", name), _cuts(n, by, "by", name)
    boxes = [(cx[kx], cx[kx + 1], cy[ky], cy[ky + 1]) for ky in range(by) for kx in range(bx)]

    def first_box(*ijs):
        for b, (i0, i1, j0, j1) in enumerate(boxes):
            if all(i0 <= i <= i1 and j0 <= j <= j1 for i, j in ijs):
                return b
        raise GridError("%s: grid nodes %s lie in no block" % (name, ijs))   # cuts cover 0 .. N-1

    # elements to blocks
    mine: list[list[Element]] = [[] for _ in boxes]
    for e in g.elements:
        seg = _SEGMENT.match(e.name)
        if seg:
            i, j = int(seg.group(2)), int(seg.group(3))
            b = first_box((i, j), (i + 1, j) if seg.group(1) == "H" else (i, j + 1))
        elif _NODE_CAP.match(e.name):
            b = first_box(_grid_index(name, e.a))
        elif _DECAP.match(e.name):
            m = _DECAP.match(e.name)
            b = first_box((int(m.group(1)), int(m.group(2))))
        elif _BUMP.match(e.name):
            continue                    # top level
        else:
            raise GridError("%s: element %s is no segment, node capacitor or bump of nets/grid.py" % (name, e.name))
        mine[b].append(e)

    # cut nodes are touched by two or more blocks
    touched = [{x for e in els for x in (e.a, e.b) if x != GROUND} for els in mine]
    count: dict[str, int] = {}
    for nodes in touched:
        for x in nodes:
            count[x] = count.get(x, 0) + 1
    bump_nodes = [bp["node"] for bp in g.meta["bumps"]]

    def order(nodes):
        return sorted(nodes, key=lambda x: _grid_index(name, x)[::-1])

    blocks = []
    for b, (i0, i1, j0, j1) in enumerate(boxes):
        cut = order(x for x in touched[b] if count[x] > 1)
        bumps = [x for x in order(set(bump_nodes) & touched[b]) if x not in cut]
        loads = [ld for ld in g.meta.get("loads", []) if first_box((ld["i"], ld["j"])) == b]
        kx, ky = b % bx, b // bx
        blk = Block(name="%s_b%d_%d" % (name, kx, ky), elements=mine[b], port_nodes=cut + bumps,
                    coords={x: g.coords[x] for x in touched[b] if x in g.coords},
                    meta={"kind": "grid_block", "grid": name, "block": [kx, ky], "i_range": [i0, i1],
                          "j_range": [j0, j1], "cut_nodes": cut, "bump_nodes": order(set(bump_nodes) & touched[b]),
                          "loads": loads})
        blk.check()
        blocks.append(blk)
    return blocks


def _read_loads(g: Block, currents_dir: Path) -> list[tuple[dict, object]]:
    """Each load's record and PWL file; an arrival that moves the PWL before time zero is refused."""
    from ..pwlfile import CurrentsError, read_current_file
    out = []
    for rec in g.meta.get("loads", []):
        path = Path(currents_dir) / rec["pwl"]
        try:
            f = read_current_file(path)
        except CurrentsError as exc:
            raise GridError("grid %s: load %d at %s: %s" % (g.name, rec["load"], rec["node"], exc)) from None
        if rec["arrival_ps"] + f.times_ps[0] < 0:
            raise GridError("grid %s: load %d at %s: arrival %g ps + the PWL's first time %g ps is negative"
                            % (g.name, rec["load"], rec["node"], rec["arrival_ps"], f.times_ps[0]))
        out.append((rec, f))
    return out


def _spice_ma(value_ma: float) -> str:
    if not math.isfinite(value_ma):
        raise GridError("current %r mA is not finite" % value_ma)
    return "%.12gm" % value_ma        # SPICE's m scale: mA written as A x 1e-3


def spice_text(g: Block, loads: list[tuple[dict, object]], command: str) -> str:
    """The grid as one ngspice subcircuit, ports first, each load a PWL source and a DC leakage source."""
    g.check()
    m = g.meta
    seg = "R %g ohm" % m["segment"]["r_ohm"] + (" + L %g pH" % m["segment"]["l_ph"] if m["rlc"] else "")
    bump = "R %g ohm" % m["bump"]["r_ohm"] + (" + L %g pH" % m["bump"]["l_ph"] if m["rlc"] else "")
    lines = [
        "* wirereduce.nets.grid: supply grid %s written by wirereduce (grid_case)" % g.name,
        "* command: %s" % " ".join(command.split()),
        "* %d x %d grid nodes at %g um; segments %s; C %g fF a grid node; bumps every %d nodes from %d: %s"
        % (m["n"], m["n"], m["pitch_um"], seg, m["segment"]["c_ff"], m["bump"]["every"], m["bump"]["offset"], bump),
        "* ports: the supply side of each bump (bumpK:VDD), in bump order; tie them to the ideal supply outside",
        "* node names: NET:xIyJ grid, NET:xIyJh and NET:xIyJv segment mid nodes, NET:bK bump mid nodes; ':' written "
        "as '__'; ground is 0",
        "* loads: a PWL current source from the node to ground (the file's current x multiplicity, its times + "
        "arrival) and a DC source of its leakage x multiplicity",
        ".subckt %s %s" % (g.name, " ".join(spice_node(p) for p in g.ports)),
    ]
    for e in g.elements:
        lines.append("%s %s %s %s" % (e.name, spice_node(e.a), spice_node(e.b), spice_si(e.value, e.kind)))
    for rec, f in loads:
        k, node, mult = rec["load"], spice_node(rec["node"]), rec["multiplicity"]
        pairs = ["%s %s" % (spice_ps(rec["arrival_ps"] + float(t)), _spice_ma(mult * float(i)))
                 for t, i in zip(f.times_ps, f.currents_ma)]
        lines.append("* load %d: %d x %s, arrival %g ps" % (k, mult, rec["pwl"], rec["arrival_ps"]))
        body = ["IPWL%d %s 0 pwl(%s" % (k, node, " ".join(pairs[:6]))]
        for c in range(6, len(pairs), 6):
            body.append("+ " + " ".join(pairs[c:c + 6]))
        body[-1] += ")"
        lines += body
        lines.append("ILEAK%d %s 0 dc %s" % (k, node, _spice_ma(mult * f.leakage_ma)))
    lines.append(".ends %s" % g.name)
    return "\n".join(lines) + "\n"


def json_record(g: Block, loads: list[tuple[dict, object]], command: str, currents_dir) -> dict:
    m = g.meta
    return {
        "generator": GENERATOR, "command": command, "net": g.name, "kind": "grid",
        "nodes": m["n"], "grid_nodes": m["n"] ** 2, "pitch_um": m["pitch_um"], "rlc": m["rlc"],
        "segment": m["segment"], "bump": m["bump"], "bumps": m["bumps"], "ports": g.ports,
        "decap": m.get("decap"),
        "currents_dir": str(currents_dir),
        "loads": [dict(rec, leakage_ma=f.leakage_ma, charge_fc=f.charge_fc, peak_ma=f.peak_ma,
                       cell=f.header.get("cell", ""), corner=f.header.get("corner", "").split(" ")[0],
                       pwl_sha256=hashlib.sha256(Path(f.path).read_bytes()).hexdigest())
                  for rec, f in loads],
        "elements": {k: len(g.by_kind(k)) for k in ("R", "C", "L", "K")},
        "all_nodes": len(g.nodes()),
        "total_cap_ff": g.total_cap_ff(),
    }


def _check_folder(out: Path, g: Block, command: str, replace: bool) -> None:
    """Raise GridError unless `out` may take the grid case (another net or command needs `replace`)."""
    if out.exists() and not out.is_dir():
        raise GridError("%s is a file, not a case folder" % out)
    if not out.is_dir() or replace:
        return
    present = [name for name in CASE_FILES if os.path.lexists(out / name)]
    if not present:
        return
    if present != list(CASE_FILES):
        raise GridError("%s holds only %s of a grid case's files (%s); replace=True (--replace) replaces it"
                        % (out, ", ".join(present), ", ".join(CASE_FILES)))
    try:
        info = json.loads((out / "net.json").read_text(encoding="utf-8"))
        old = (info["net"], info["command"])
    except (OSError, UnicodeDecodeError, ValueError, TypeError, KeyError) as err:
        raise GridError("%s holds a case whose net.json is not read (%s: %s); replace=True (--replace) replaces it"
                        % (out, type(err).__name__, err)) from None
    if old != (g.name, command):
        raise GridError("%s holds the case of net %s made by `%s`; this is net %s by `%s`; replace=True "
                        "(--replace) replaces it" % (out, old[0], old[1], g.name, command))


def grid_case(g: Block, out, command: str, currents_dir, replace: bool = False) -> list[Path]:
    """OUT/net.sp and OUT/net.json, both new or neither; net.json is renamed last and marks a whole case."""
    from .case import FILES_KEY, sha256_text, write_locked
    out = Path(out)
    loads = _read_loads(g, Path(currents_dir))
    spice = spice_text(g, loads, command)
    record = json_record(g, loads, command, currents_dir)
    record[FILES_KEY] = {"net.sp": sha256_text(spice)}
    texts = {"net.sp": spice, "net.json": json.dumps(record, indent=1, sort_keys=True) + "\n"}
    write_locked(out, texts, CASE_FILES, lambda: _check_folder(out, g, command, replace), GridError)
    return [out / name for name in CASE_FILES]


def read_grid_case(folder) -> Block:
    """The grid of a case folder, made again from its net.json; element counts and ports must equal the record's.
    A missing or garbled net.json fails naming it."""
    path = Path(folder) / "net.json"
    try:
        info = json.loads(path.read_text(encoding="utf-8"))
        if info.get("kind") != "grid":
            raise ValueError("kind is %r, not 'grid'" % info.get("kind"))
        loads = [Load(r["node"], r["pwl"], r["multiplicity"], r["arrival_ps"]) for r in info["loads"]]
        decap = info.get("decap") or {}
        g = grid(info["net"], info["nodes"], info["pitch_um"], info["bump"]["every"], info["bump"]["r_ohm"],
                 info["bump"]["l_ph"], info["rlc"], loads, decap.get("c_ff", 0.0), decap.get("r_ohm", 0.0))
    except (OSError, UnicodeDecodeError, ValueError, TypeError, KeyError) as err:
        raise GridError("%s: not read as a grid case (%s: %s)" % (path, type(err).__name__, err)) from None
    counts = {k: len(g.by_kind(k)) for k in ("R", "C", "L", "K")}
    if counts != info["elements"] or g.ports != info["ports"]:
        raise GridError("%s: the grid made from its parameters has elements %s and ports %s; the file says %s and %s"
                        % (path, counts, g.ports, info["elements"], info["ports"]))
    return g


def add_option(parser, *flags, **kw) -> None:
    """Add an option unless the parser has it already (`net` shares --out, --name, --pitch, --rlc, --replace;
    `rail` shares --out and --kit with --check-segments)."""
    try:
        parser.add_argument(*flags, **kw)
    except argparse.ArgumentError:
        pass


def add_arguments(parser) -> None:
    """Options of `wirereduce net --kind grid`."""
    add_option(parser, "--out", required=True)
    add_option(parser, "--name", default="rail")
    add_option(parser, "--replace", action="store_true", help="replace the case of another net in --out")
    add_option(parser, "--pitch", type=float, default=20.0, help="grid pitch, um")
    add_option(parser, "--rlc", action="store_true", help="grid: segments and bumps with their series L")
    add_option(parser, "--nodes", type=int, help="grid: nodes per side (N x N)")
    add_option(parser, "--bump-every", type=int, default=16, help="grid: a bump every B nodes in both directions")
    add_option(parser, "--bump-r", type=float, default=0.05, help="grid: each bump's series R, ohm")
    add_option(parser, "--bump-l", type=float, default=10.0, help="grid: each bump's series L, pH (with --rlc)")
    add_option(parser, "--load", nargs=5, action="append", default=[], metavar=("I", "J", "PWL", "MULT", "ARRIVAL_PS"),
         help="grid: MULT flops at node (I, J) drawing PWL (a file in --currents), delayed by ARRIVAL_PS")
    add_option(parser, "--currents", default="tests/cases/ck_currents", help="grid: the folder of the PWL files")
    add_option(parser, "--decap-ff", type=float, default=0.0, help="grid: on-die decoupling C at every node, fF")
    add_option(parser, "--decap-r", type=float, default=0.0, help="grid: the decoupling's series R, ohm")


def main(args) -> int:
    """Write the grid case; print its size. Input errors raise GridError (a CircuitError: exit 2 under cli)."""
    import shlex
    import sys
    from ..mna import stamp
    if args.nodes is None:
        raise GridError("--nodes: the grid's nodes per side is needed")
    loads = []
    for k, (i, j, pwl, mult, arrival) in enumerate(args.load or []):
        try:
            loads.append(Load((int(i), int(j)), pwl, int(mult), float(arrival)))
        except ValueError:
            raise GridError("--load %d: %s %s %s %s %s is not I J PWL MULT ARRIVAL_PS (whole numbers, a file name, "
                            "a whole number, ps)" % (k, i, j, pwl, mult, arrival)) from None
    g = grid(args.name, args.nodes, args.pitch, args.bump_every, args.bump_r, args.bump_l, args.rlc, loads,
             args.decap_ff, args.decap_r)
    argv = getattr(args, "argv", None) or sys.argv[1:]
    command = "wirereduce " + " ".join(shlex.quote(a) for a in argv)
    paths = grid_case(g, args.out, command, args.currents, replace=args.replace)
    pen = stamp(g)
    print("grid %s: %d x %d nodes, %d bumps (ports), %d loads; %d R, %d L, %d C, %.6g fF; %d nodes in all; "
          "stamped: %d states" % (g.name, args.nodes, args.nodes, len(g.ports), len(loads), len(g.by_kind("R")),
                                  len(g.by_kind("L")), len(g.by_kind("C")), g.total_cap_ff(), len(g.nodes()),
                                  pen.size))
    for p in paths:
        print("wrote %s" % p)
    return 0
