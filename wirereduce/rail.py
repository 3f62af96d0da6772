"""The rail: HiPRIME on a supply grid driven by the flops' currents, against flat ngspice (`wirereduce rail DIR`).

Units are the core's (kohm, fF, nH, ps, V and mA, with G in mS). The ideal supply is at 0 V and every voltage
is taken against it, so the droop at a node is -v. A grid port is a cut node or a bump node of the split, and
its own droop v_bump - v_port, taken against its nearest bump node, is the grid's part of the droop.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import math
import numbers
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg as sla

from . import bounds, mna
from .circuit import GROUND, Block, CircuitError, Element
from .factor import dense_lu, dense_solve, sparse_lu
from .fileio import write_atomic
from .nets import grid as gridmod
from .pwlfile import read_current_file
from .reduce import norton
from .reduce.ieks import Pwl
from .reduce.passivity import check_passivity
from .reduce.prima import prima
from .spice import spice_node
from .units import s_to_ps, spice_ps

ROOT = Path(__file__).resolve().parents[1]
BOUND_SHARE = bounds.RAIL_SHARE
FLOOR_MV = bounds.RAIL_FLOOR_MV
STEP_SHARE = bounds.STEP_SHARE
PERIOD_STEPS = 40             # h and tmax <= T/40 for a pole that matters
OSCILLATORY_ZETA = 1 / math.sqrt(2)   # a pole rings (|H(jw)| has a resonant peak) only below this damping ratio
TANK_BAND = 2.0               # model poles within this factor of a bump tank's frequency stand for it
TAIL_PS = 20.0                # after the latest delayed breakpoint
# IEKS moments M. On grid6, with the on-die decoupling of its README, M = 8, 16 and 32 gave a worst Norton error
# of block (0, 0) against the whole shorted block (at its bump port, h = 0.1 ps) of 0.21, 0.085 and 0.049 of 5 %
# of its peak, and an h/2 droop difference at h = 0.05 ps of 0.048, 0.071 and 0.158 of the bound. The fastest
# poles of the IEKS models were 2.2, 5.2 and 10 rad/ps.
NORTON_MOMENTS = 16
# the rail keeps the summed IEKS form. With the block form grid6's glued model at h = 0.05 ps and at h/2 differed
# by 0.136 of the bound at rail:x2y19 (ss_hot), past the tenth the h/2 check allows.
NORTON_FORM = "summed"
DEFAULT_ORDER = 5             # the command's q, h and tmax: the values grid6's README states
DEFAULT_STEP_PS = 0.05
DEFAULT_TMAX_PS = 0.2
GRID_DROOP_MIN_MV = bounds.GRID_DROOP_MIN_MV
CONTROL_MIN = bounds.RAIL_CONTROL_MIN
T_END_TOL_PS = 1e-3           # ngspice's last point may fall short of t_stop by rounding
CSV_COLUMNS = ("port", "bump", "flat_peak_droop_mv", "model_peak_droop_mv", "worst_error_mv", "bound_mv",
               "ratio_vdd", "flat_peak_own_mv", "model_peak_own_mv", "worst_own_error_mv", "own_bound_mv",
               "ratio_own", "ratio", "floor", "control_ratio")


class RailError(ValueError):
    """A rail run that cannot give a figure. The message names the case, block, port or pole."""


@dataclass(eq=False)
class RailCase:
    folder: Path
    grid: Block
    info: dict                     # net.json
    corner: str
    case_corner: str
    loads: list                    # (record, currents.CurrentFile) as nets.grid reads them
    spice_text: str                # the grid with the corner's PWLs (net.sp itself at the case's corner)
    pwl_dir: Path
    files: dict = field(default_factory=dict)     # sha256 of net.json and net.sp as read

    def sinks(self, names=None) -> list[norton.Sink]:
        """The loads as Norton sinks (all, or those whose load index is in `names`)."""
        out = []
        for rec, f in self.loads:
            if names is None or rec["load"] in names:
                pwl = Pwl(times_ps=np.asarray(f.times_ps, dtype=float), values_ma=np.asarray(f.currents_ma, float),
                          source=str(f.path))
                out.append(norton.Sink(rec["node"], pwl, int(rec["multiplicity"]), float(rec["arrival_ps"])))
        return out

    def leakage(self, names=None) -> np.ndarray:
        """Each load's leakage per flop (mA), in the order of sinks()."""
        return np.array([float(f.leakage_ma) for rec, f in self.loads if names is None or rec["load"] in names])


def read_case(case_dir, corner: str, pwl_dir=None) -> RailCase:
    """The grid case with the corner's PWL files from `pwl_dir`, the case's own currents folder by default.

    At the case's own corner and folder the grid made again from the PWL files must equal net.sp byte for
    byte. From another folder or corner the flat deck is made from those files. A fault raises RailError."""
    from .nets.case import check_case_files
    folder = Path(case_dir)
    g = gridmod.read_grid_case(folder)
    files = check_case_files(folder, gridmod.HASHED)
    info = json.loads((folder / "net.json").read_text(encoding="utf-8"))
    corners = sorted({str(r.get("corner", "")) for r in info["loads"]})
    if len(corners) != 1 or not corners[0]:
        raise RailError("%s: the loads name the corners %s in net.json; a case holds one corner's PWLs"
                        % (folder / "net.json", corners))
    case_corner = corners[0]
    if not isinstance(corner, str) or not corner or any(c in corner for c in "/. \t"):
        raise RailError("corner %r is no corner name" % (corner,))
    own_dir = Path(info["currents_dir"])
    if not own_dir.is_absolute():
        own_dir = ROOT / own_dir
    pwl_dir = own_dir if pwl_dir is None else Path(pwl_dir)
    if not pwl_dir.is_dir():
        raise RailError("%s: no folder of PWL files (--pwl)" % pwl_dir)
    suffix = ".%s.pwl" % case_corner
    records = []
    for rec in g.meta["loads"]:
        if not rec["pwl"].endswith(suffix):
            raise RailError("%s: load %d's PWL %s is not named CELL%s, so no other corner's file can be named"
                            % (folder / "net.json", rec["load"], rec["pwl"], suffix))
        records.append(dict(rec, pwl=rec["pwl"][:-len(suffix)] + ".%s.pwl" % corner))
    meta = dict(g.meta, loads=records)
    gc = Block(name=g.name, elements=g.elements, port_nodes=g.port_nodes, coords=g.coords, meta=meta)
    try:
        loads = gridmod._read_loads(gc, pwl_dir)
    except gridmod.GridError as err:
        raise RailError("corner %s: %s" % (corner, err)) from None
    for rec, f in loads:
        if f.header.get("corner", "").split(" ")[0] != corner:
            raise RailError("%s: its header names corner %r, not %s" % (f.path, f.header.get("corner"), corner))
    if corner == case_corner and pwl_dir.resolve() == own_dir.resolve():
        text = gridmod.spice_text(gc, loads, info["command"])
        netsp = (folder / "net.sp").read_text(encoding="utf-8")
        if text != netsp:
            raise RailError("%s differs from the grid that %s and the PWL files in %s give (a PWL file or the "
                            "case changed since the case was made)" % (folder / "net.sp", folder / "net.json",
                                                                       pwl_dir))
    else:
        text = gridmod.spice_text(gc, loads, "%s, its PWLs at corner %s from %s (wirereduce rail)"
                                  % (info["command"], corner, pwl_dir))
    return RailCase(folder=folder, grid=gc, info=info, corner=corner, case_corner=case_corner, loads=loads,
                    spice_text=text, pwl_dir=pwl_dir, files=files)


def window(case: RailCase, h_ps: float) -> tuple[float, int]:
    """t_stop (ps), a whole number of steps h past the latest delayed breakpoint plus TAIL_PS, and the steps."""
    h = _positive(h_ps, "step h (ps)")
    latest = max((float(rec["arrival_ps"]) + float(f.times_ps[-1]) for rec, f in case.loads), default=0.0)
    steps = int(math.ceil((latest + TAIL_PS) / h - 1e-9))
    return steps * h, steps


def _positive(x, what: str) -> float:
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, numbers.Real) or not math.isfinite(x) or x <= 0:
        raise RailError("%s = %r is not a finite positive number" % (what, x))
    return float(x)


def grid_ports(g: Block, blocks: list[Block]) -> list[str]:
    """Every port of the split (cut nodes and bump nodes), in order of J then I."""
    nodes = {p for b in blocks for p in b.ports}
    return sorted(nodes, key=lambda x: gridmod._grid_index(g.name, x)[::-1])


def bump_of(g: Block, ports: list[str]) -> dict[str, str]:
    """Each port's bump node: the nearest in grid steps (Euclidean), the lower bump index on a tie."""
    bumps = [(b["i"], b["j"], b["node"]) for b in g.meta["bumps"]]
    if not bumps:
        raise RailError("%s: the grid has no bump" % g.name)
    out = {}
    for p in ports:
        i, j = gridmod._grid_index(g.name, p)
        k = min(range(len(bumps)), key=lambda b: ((bumps[b][0] - i) ** 2 + (bumps[b][1] - j) ** 2, b))
        out[p] = bumps[k][2]
    return out


@dataclass(eq=False)
class Piece:
    """One part of the glued pencil in port-node form (dense): a block model, a whole block, or the top."""
    name: str
    Gxx: np.ndarray
    Cxx: np.ndarray
    B: np.ndarray
    Gpx: np.ndarray
    Gpp: np.ndarray
    Cpp: np.ndarray
    ports: list[str]

    @property
    def k(self) -> int:
        return self.Gxx.shape[0]

    @classmethod
    def of_model(cls, model) -> "Piece":
        return cls(model.net, model.Gxx, model.Cxx, model.B, model.Gpx, model.Gpp, model.Cpp, list(model.ports))

    @classmethod
    def of_pencil(cls, pencil: mna.Pencil, name: str | None = None) -> "Piece":
        return cls(name or pencil.net, pencil.Gxx.toarray(), pencil.Cxx.toarray(), pencil.B.toarray(),
                   pencil.Gpx.toarray(), pencil.Gpp.toarray(), pencil.Cpp.toarray(), list(pencil.ports))


@dataclass(eq=False)
class Glued:
    G: np.ndarray
    C: np.ndarray
    nodes: list[str]               # the shared port nodes; their rows follow the pieces' states
    states: int
    spans: dict                    # piece name -> (first state row, count)

    @property
    def size(self) -> int:
        return self.G.shape[0]

    def rows(self, nodes) -> np.ndarray:
        at = {n: self.states + k for k, n in enumerate(self.nodes)}
        return np.array([at[n] for n in nodes], dtype=np.int64)


def glue(pieces: list[Piece], nodes: list[str], where: dict | None = None) -> Glued:
    """The pieces stamped into one pencil by eq. (8) of the HiPRIME paper, piece port x landing on node
    where[x] (its own name when `where` is None). Ports mapped to one node add, as in the control model."""
    index = {n: k for k, n in enumerate(nodes)}
    where = where or {}
    states = sum(p.k for p in pieces)
    size = states + len(nodes)
    G = np.zeros((size, size))
    C = np.zeros((size, size))
    spans = {}
    off = 0
    for p in pieces:
        try:
            rows = np.array([states + index[where.get(x, x)] for x in p.ports], dtype=np.int64)
        except KeyError as err:
            raise RailError("piece %s: port %s is on no node of the glued pencil" % (p.name, err.args[0])) from None
        s = np.arange(off, off + p.k)
        G[np.ix_(s, s)] += p.Gxx
        C[np.ix_(s, s)] += p.Cxx
        np.add.at(G, (s[:, None], rows[None, :]), -p.B)
        np.add.at(G, (rows[:, None], s[None, :]), p.Gpx)
        np.add.at(G, (rows[:, None], rows[None, :]), p.Gpp)
        np.add.at(C, (rows[:, None], rows[None, :]), p.Cpp)
        spans[p.name] = (off, p.k)
        off += p.k
    if not (np.all(np.isfinite(G)) and np.all(np.isfinite(C))):
        raise RailError("the glued pencil holds a value that is not finite")
    return Glued(G=G, C=C, nodes=list(nodes), states=states, spans=spans)


def top_piece(g: Block) -> Piece:
    """The top elements (nets.grid.top_elements), each bump's supply side on ground, stamped with the bump
    nodes as ports (mna.stamp eliminates the mid node between a bump's R and L exactly)."""
    supply = set(g.ports)
    elements = [Element(e.kind, e.name, GROUND if e.a in supply else e.a, GROUND if e.b in supply else e.b, e.value)
                for e in gridmod.top_elements(g)]
    if not elements:
        raise RailError("%s: the grid has no top elements (bump R, L)" % g.name)
    ports = [b["node"] for b in g.meta["bumps"]]
    top = Block(name=g.name + "_top", elements=elements, port_nodes=ports)
    try:
        return Piece.of_pencil(mna.stamp(top))
    except CircuitError as err:
        raise RailError("top elements of %s: %s" % (g.name, err)) from None


def integrate(glued: Glued, inject: np.ndarray, leak: np.ndarray, h_ps: float, what: str) -> np.ndarray:
    """Node voltages (V, steps + 1 x nodes) of G z + C dz/dt = -P (inject(t_n) + leak) by backward Euler,
    from the DC solution with `leak` alone.

    `inject` (steps + 1 x nodes) is in mA at t_n = n h, and `leak` (nodes) in mA."""
    h = _positive(h_ps, "step h (ps)")
    inject = np.asarray(inject, dtype=float)
    if inject.ndim != 2 or inject.shape[1] != len(glued.nodes) or not np.all(np.isfinite(inject)):
        raise RailError("%s: the injected currents are %s or not finite, for %d nodes"
                        % (what, inject.shape, len(glued.nodes)))
    rows = glued.rows(glued.nodes)
    f_leak = np.zeros(glued.size)
    f_leak[rows] = -np.asarray(leak, dtype=float)
    z = dense_solve(glued.G, f_leak, "%s: the glued G" % what, RailError)

    # backward Euler, because the trapezoidal rule rings on the R-L segments
    factor = dense_lu(glued.G + glued.C / h, "%s: the glued G + C/h at h = %r ps" % (what, h), RailError)
    step_map = factor.solve(glued.C / h)
    F = np.zeros((glued.size, inject.shape[0]))
    F[rows] = -inject.T
    drive = factor.solve(F + f_leak[:, None])
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(step_map)) and np.all(np.isfinite(drive))):
        raise RailError("%s: the DC start or backward Euler's step matrices hold a value that is not finite "
                        "(a singular glued G, h = %r ps)" % (what, h))
    out = np.empty((inject.shape[0], len(rows)))
    out[0] = z[rows]
    for n in range(1, inject.shape[0]):
        z = step_map @ z + drive[:, n]
        out[n] = z[rows]
    if not np.all(np.isfinite(out)):
        n, k = np.argwhere(~np.isfinite(out))[0]
        raise RailError("%s: v at %s, t = %r ps, is %r" % (what, glued.nodes[k], n * h, out[n, k]))
    return out


def flat_solve(g: Block, sinks, leak_ma, h_ps: float, steps: int, nodes: list[str],
               pencil: mna.Pencil | None = None) -> np.ndarray:
    """Node voltages (V, steps + 1 x nodes) of the whole grid by backward Euler at h, from its DC state with
    the leakage and with the bump supply sides at 0 V."""
    h = _positive(h_ps, "step h (ps)")
    pencil = pencil or mna.stamp(g)
    Bx, D = norton.sink_matrices(pencil, list(sinks), g.name)
    if np.any(D):
        raise RailError("%s: a load sits on a supply port" % g.name)
    state = {s: k for k, s in enumerate(pencil.states)}
    missing = [n for n in nodes if n not in state]
    if missing:
        raise RailError("%s: port node %s carries no state (no capacitance)" % (g.name, missing[0]))
    rows = np.array([state[n] for n in nodes], dtype=np.int64)
    times = h * np.arange(steps + 1)
    pwls = [norton.delayed(s.pwl, s.delay_ps) for s in sinks]
    ig = np.column_stack([norton.pwl_at(p, times) for p in pwls]) if pwls else np.zeros((steps + 1, 0))
    leak = np.asarray(leak_ma, dtype=float)
    if leak.shape != (len(pwls),) or not np.all(np.isfinite(leak)):
        raise RailError("%s: %d leakage values (or one not finite) for %d loads" % (g.name, leak.size, len(pwls)))
    flat_what = "%s: the flat G_xx" % g.name
    x = sparse_lu(pencil.Gxx, flat_what, RailError).solve(Bx @ leak) if len(leak) else np.zeros(pencil.size)
    lu = sparse_lu(pencil.Gxx + pencil.Cxx / h, "%s: the flat G_xx + C_xx/h at h = %r ps" % (g.name, h), RailError)
    C_h = (pencil.Cxx / h).tocsr()
    out = np.empty((steps + 1, len(rows)))
    out[0] = x[rows]
    for n in range(1, steps + 1):          # the drive a step at a time: all of it at once is steps x states
        x = lu.solve(C_h @ x + Bx @ (ig[n] + leak))
        out[n] = x[rows]
    if not np.all(np.isfinite(out)):
        raise RailError("%s: the flat backward Euler solve holds a value that is not finite" % g.name)
    return out


def bound_mv(peak_mv: float) -> tuple[float, bool]:
    """max(0.05 |peak|, 1 mV) and whether the floor was the larger term (strictly)."""
    if isinstance(peak_mv, bool) or not isinstance(peak_mv, numbers.Real) or not math.isfinite(peak_mv):
        raise RailError("peak droop %r mV is not a finite number: no bound" % (peak_mv,))
    share = BOUND_SHARE * abs(float(peak_mv))
    return max(share, FLOOR_MV), FLOOR_MV > share


def _finite(a, what: str, ports, times) -> np.ndarray:
    """norton.finite_matrix, failing as a RailError."""
    return norton.finite_matrix(a, what, ports, times, error=RailError)


def compare_ports(times, flat_mv, model_mv, ports: list[str], bumps: dict) -> list[dict]:
    """Per-port ratios of the model droop against the flat droop -v (mV, times x ports), on vdd - v and on the
    own droop. The port's ratio is the larger of the two, the tighter bound.

    Every port's bump must be among the ports. A NaN, an infinity or a shape that does not fit raises
    RailError."""
    times = norton.compared_times(times, ports, error=RailError)
    flat = _finite(flat_mv, "flat droop", ports, times)
    model = _finite(model_mv, "model droop", ports, times)
    col = {p: k for k, p in enumerate(ports)}
    try:
        b = np.array([col[bumps[p]] for p in ports])
    except KeyError as err:
        raise RailError("port %s: its bump node is no compared port" % err.args[0]) from None
    flat_own, model_own = flat - flat[:, b], model - model[:, b]
    rows = []
    for k, p in enumerate(ports):
        fig = {"port": p, "bump": bumps[p]}
        for tag, f, m in (("", flat[:, k], model[:, k]), ("own_", flat_own[:, k], model_own[:, k])):
            err = np.abs(m - f)
            i = int(np.argmax(err))
            peak = float(f[int(np.argmax(np.abs(f)))])
            bound, floor = bound_mv(peak)
            fig.update({tag + "flat_peak_mv": peak, tag + "model_peak_mv": float(m[int(np.argmax(np.abs(m)))]),
                        tag + "error_mv": float(err[i]), tag + "error_time_ps": float(times[i]),
                        tag + "bound_mv": bound, tag + "floor": floor,
                        tag + "ratio": float(err[i]) / bound})
        own_rules = fig["own_ratio"] > fig["ratio"]
        fig["ratio_vdd"] = fig.pop("ratio")
        fig["ratio"] = max(fig["ratio_vdd"], fig["own_ratio"])
        fig["by"] = "own" if own_rules else "vdd"
        fig["floor_rules"] = fig["own_floor"] if own_rules else fig["floor"]
        rows.append(fig)
    return rows


def worst(rows: list[dict], key: str = "ratio") -> dict:
    """The row of the largest `key`, the first in the rows' order on a tie. No rows or a NaN raises
    RailError."""
    if not rows:
        raise RailError("no compared ports: no worst %s" % key)
    best = None
    for r in rows:
        x = r[key]
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise RailError("%s %r at port %s is not a finite number" % (key, x, r.get("port")))
        if best is None or x > best[key]:
            best = r
    return best


def step_difference(coarse_mv, fine_mv, ports, bumps, bounds: dict) -> dict:
    """The largest |droop(h) - droop(h/2)| and own-droop difference at the times of step h, each as a share
    of that port's bound on it. fine_mv holds twice the steps of coarse_mv."""
    coarse, fine = np.asarray(coarse_mv, float), np.asarray(fine_mv, float)
    if fine.shape[0] != 2 * coarse.shape[0] - 1 or fine.shape[1] != coarse.shape[1] or coarse.shape[0] < 2:
        raise RailError("the runs at h and h/2 do not share the times of step h (%s, %s)"
                        % (coarse.shape, fine.shape))
    fine = fine[::2]
    col = {p: k for k, p in enumerate(ports)}
    b = np.array([col[bumps[p]] for p in ports])
    d = np.abs(coarse - fine)
    d_own = np.abs((coarse - coarse[:, b]) - (fine - fine[:, b]))
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(d_own))):
        raise RailError("the h and h/2 droops hold a value that is not finite")
    share = np.array([max(d[:, k].max() / bounds[p][0], d_own[:, k].max() / bounds[p][1])
                      for k, p in enumerate(ports)])
    k = int(np.argmax(share))
    return {"share": float(share[k]), "port": ports[k], "difference_mv": float(d[:, k].max()),
            "own_difference_mv": float(d_own[:, k].max())}


def _phi(z: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """phi1 = (e^z - 1)/z and phi2 = (e^z - 1 - z)/z^2, by their series where |z| is small."""
    z = np.asarray(z, dtype=complex)
    small = np.abs(z) < 1e-3
    zs = np.where(small, 1.0, z)
    em1 = np.expm1(zs)
    p1 = np.where(small, 1 + z / 2 + z * z / 6 + z ** 3 / 24, em1 / zs)
    p2 = np.where(small, 0.5 + z / 6 + z * z / 24 + z ** 3 / 120, (em1 - zs) / (zs * zs))
    return p1, p2


def pole_residues(glued: Glued, inject: np.ndarray, h_ps: float, ports: list[str], bumps: dict) -> list[dict]:
    """Each oscillatory pole of the glued pencil (Im lambda > 0, damping ratio below OSCILLATORY_ZETA) with its
    period and its residue at each port. The residue is the envelope (mV) of the pole's part of the droop and
    of the own droop under the drive -P inject(t), taken straight between the steps."""
    h = _positive(h_ps, "step h (ps)")
    try:
        lam, vl, vr = sla.eig(-glued.G, glued.C, left=True, right=True)
    except (ValueError, sla.LinAlgError) as err:
        raise RailError("the glued pencil's eigenvalues cannot be computed: %s" % err) from None
    if not np.all(np.isfinite(lam)):
        raise RailError("the glued pencil has a pole that is not finite (C singular)")
    if np.any(lam.real > 1e-9 * np.max(np.abs(lam))):
        i = int(np.argmax(lam.real))
        raise RailError("the glued pencil has an unstable pole %.6g%+.6gj rad/ps" % (lam[i].real, lam[i].imag))
    osc = np.flatnonzero((lam.imag > 0) & (-lam.real < OSCILLATORY_ZETA * np.abs(lam)))
    if osc.size == 0:
        return []
    lam, vl, vr = lam[osc], vl[:, osc], vr[:, osc]
    scale = np.einsum("ij,ij->j", vl.conj(), glued.C @ vr)
    if np.any(np.abs(scale) == 0) or not np.all(np.isfinite(scale)):
        raise RailError("the glued pencil's left and right eigenvectors are not biorthogonal (a defective pole)")
    vr = vr / scale[None, :]
    rows = glued.rows(glued.nodes)
    beta = vl[rows].conj().T @ (-np.asarray(inject, dtype=float).T)        # modes x times
    z = lam * h
    p1, p2 = _phi(z)
    e = np.exp(z)
    a0, a1 = h * (p1 - p2), h * p2
    y = np.zeros(len(lam), dtype=complex)
    peak = np.zeros(len(lam))
    for n in range(beta.shape[1] - 1):
        # on [t_n, t_n+1] y = -beta(t)/lambda - s/lambda^2 + c e^(lambda (t - t_n)): c is the free part
        slope = (beta[:, n + 1] - beta[:, n]) / h
        free = y + beta[:, n] / lam + slope / (lam * lam)
        np.maximum(peak, np.abs(free), out=peak)
        y = e * y + a0 * beta[:, n] + a1 * beta[:, n + 1]
    at = {n: k for k, n in enumerate(glued.nodes)}
    pr = np.array([at[p] for p in ports])
    pb = np.array([at[bumps[p]] for p in ports])
    v = vr[glued.states + pr]                        # ports x modes
    vb = vr[glued.states + pb]
    amp = 2e3 * np.abs(v) * peak[None, :]            # mV
    amp_own = 2e3 * np.abs(v - vb) * peak[None, :]
    out = []
    for m in range(len(lam)):
        out.append({"pole": complex(lam[m]), "period_ps": 2 * math.pi / lam[m].imag,
                    "residue_mv": amp[:, m], "own_residue_mv": amp_own[:, m]})
    return out


def bump_tanks(g: Block) -> list[dict]:
    """Each bump's tank s^2 L + s R + 1/C = 0, with the bump's L and R and the grid capacitance nearest that
    bump (each capacitor placed by the coordinates of its node). Only bumps with an L have one."""
    bumps = g.meta["bumps"]
    pitch = g.meta["pitch_um"]
    c_seen = [0.0] * len(bumps)
    for e in g.by_kind("C"):
        node = e.a if e.a != GROUND else e.b
        if node not in g.coords:
            raise RailError("%s: capacitor %s has no coordinates" % (g.name, e.name))
        x, y = g.coords[node]
        k = min(range(len(bumps)), key=lambda b: ((bumps[b]["i"] * pitch - x) ** 2 + (bumps[b]["j"] * pitch - y) ** 2,
                                                   b))
        c_seen[k] += e.value
    values = {e.name: e.value for e in gridmod.top_elements(g)}
    out = []
    for k, b in enumerate(bumps):
        L, R = values.get("LB%d" % k), values.get("RB%d" % k)
        if L is None:
            continue
        w0 = 1.0 / math.sqrt(L * c_seen[k])
        zeta = R / (2 * L) / w0
        ring = zeta < OSCILLATORY_ZETA
        wd = w0 * math.sqrt(1 - zeta * zeta) if ring else 0.0
        out.append({"bump": k, "l_nh": L, "r_kohm": R, "c_ff": c_seen[k], "zeta": zeta,
                    "pole": complex(-R / (2 * L), wd) if ring else None,
                    "period_ps": 2 * math.pi / wd if ring else math.inf})
    return out


def step_rule(poles: list[dict], tanks: list[dict], ports: list[str], bounds: dict, h_ps: float,
              tmax_ps: float) -> dict:
    """The step rule. A pole whose residue exceeds STEP_SHARE of a port's bound, and an oscillatory bump tank
    unless every pole near its frequency stays under that, needs h and tmax <= T/40.

    `bounds` maps a port to (bound on vdd - v, bound on the own droop) in mV. A failure raises RailError."""
    h, tmax = _positive(h_ps, "step h (ps)"), _positive(tmax_ps, "tmax (ps)")
    bv = np.array([bounds[p][0] for p in ports])
    bo = np.array([bounds[p][1] for p in ports])
    matter = []
    for p in poles:
        share = max(float(np.max(p["residue_mv"] / bv)), float(np.max(p["own_residue_mv"] / bo)))
        if not math.isfinite(share):
            raise RailError("pole %.6g%+.6gj rad/ps: its residue is not a finite number"
                            % (p["pole"].real, p["pole"].imag))
        p["share"] = share
        if share > STEP_SHARE:
            matter.append(p)
    for t in tanks:
        if t["pole"] is None:
            t["share"] = 0.0
            continue
        w = t["pole"].imag
        near = [p["share"] for p in poles if w / TANK_BAND <= p["pole"].imag <= w * TANK_BAND]
        t["share"] = max(near) if near else math.inf          # no pole there: the tank's residue is unknown
        if t["share"] > STEP_SHARE:
            matter.append(dict(t, tank=True))
    bad = [p for p in matter if PERIOD_STEPS * max(h, tmax) > p["period_ps"]]
    summary = {"poles": len(poles), "mattering": len(matter), "least_period_ps": min(
        (p["period_ps"] for p in matter), default=math.inf), "failing": bad}
    if bad:
        p = min(bad, key=lambda x: x["period_ps"])
        what = ("bump %d's tank (L %.4g pH, R %.4g ohm, C %.4g fF)" % (p["bump"], p["l_nh"] * 1e3, p["r_kohm"] * 1e3,
                                                                    p["c_ff"]) if p.get("tank") else "pole")
        raise RailError("step rule not met: %s %.6g%+.6gj rad/ps, period %.4g ps, residue %s of the "
                        "bound, needs h and tmax <= T/40 = %.4g ps; h = %g ps, tmax = %g ps (%d poles fail the "
                        "rule; change the bump model, not the rule)"
                        % (what, p["pole"].real, p["pole"].imag, p["period_ps"],
                           "unknown (no pole of the model near it)" if math.isinf(p["share"]) else
                           "%.3g" % p["share"], p["period_ps"] / PERIOD_STEPS, h, tmax, len(bad)))
    return summary


def flat_deck(case: RailCase, netsp: Path, ports: list[str]) -> str:
    """The flat deck: the grid subcircuit of netsp, each bump's supply side on a 0 V source, every port saved."""
    g = case.grid
    inst = "X1 %s %s" % (" ".join(spice_node(p) for p in g.ports), g.name)
    lines = ["* rail_flat: grid %s of %s at corner %s, every bump's supply side tied to the supply at 0 V; the "
             "droop is -v (wirereduce.rail)" % (g.name, case.folder, case.corner),
             ".include %s" % Path(netsp).resolve(), ".options method=gear", inst]
    lines += ["VS%d %s 0 0" % (k, spice_node(p)) for k, p in enumerate(g.ports)]
    saves = ["v(x1.%s)" % spice_node(p) for p in ports]
    for c in range(0, len(saves), 8):
        lines.append((".save " if c == 0 else "+ ") + " ".join(saves[c:c + 8]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ngspice_flat(deck: str, ports: list[str], h_ps: float, t_stop_ps: float, tmax_ps: float, session,
                 name: str = "rail_flat"):
    """Times (ps) and port voltages (V, times x ports) of the flat deck, and the seconds."""
    vectors = ["x1.%s" % spice_node(p).lower() for p in ports]
    start = time.perf_counter()
    session.load_deck(deck, name)
    out = session.run_tran(name, {}, spice_ps(h_ps), spice_ps(t_stop_ps), spice_ps(tmax_ps), vectors)
    seconds = time.perf_counter() - start
    t = s_to_ps(np.asarray(out["time"], dtype=float))
    if t.size < 2 or not np.all(np.isfinite(t)) or abs(t[0]) > T_END_TOL_PS or t[-1] < t_stop_ps - T_END_TOL_PS:
        raise RailError("%s: ngspice's run spans %r .. %r ps in %d points, not 0 .. %r ps"
                        % (name, float(t[0]) if t.size else math.nan, float(t[-1]) if t.size else math.nan, t.size,
                           t_stop_ps))
    v = np.column_stack([np.asarray(out[x], dtype=float) for x in vectors])
    _finite(v, "%s: ngspice's port voltage" % name, ports, t)
    return t, v, seconds


def breakpoint_times(sinks, t_stop_ps: float) -> np.ndarray:
    """Every breakpoint of the sinks' delayed PWLs within 0 .. t_stop (ps), once, in order."""
    if not sinks:
        return np.zeros(0)
    t = np.unique(np.concatenate([np.asarray(s.pwl.times_ps, dtype=float) + float(s.delay_ps) for s in sinks]))
    return t[(t >= 0.0) & (t <= t_stop_ps)]


def breakpoint_agreement(t_breaks, t_flat, flat_v, t_model, model_v, ports: list[str], bumps: dict) -> dict:
    """The worst port row of two solutions compared at the PWL breakpoints, each taken straight between its own
    time points. The h/2 check compares at the steps of h only, where a step error at a breakpoint can hide."""
    if len(t_breaks) == 0:
        raise RailError("no PWL breakpoint within the run: nothing to compare at the breakpoints")
    rows = compare_ports(t_breaks, -1e3 * _on(t_breaks, t_flat, flat_v), -1e3 * _on(t_breaks, t_model, model_v),
                         ports, bumps)
    return worst(rows)


def _on(times, grid_times, values) -> np.ndarray:
    """values (grid times x ports) straight between the steps, at `times`."""
    return np.column_stack([np.interp(times, grid_times, values[:, k]) for k in range(values.shape[1])])


@dataclass(eq=False)
class BlockRun:
    block: Block
    pencil: mna.Pencil
    model: object
    passivity: object
    sinks: list
    leak: np.ndarray               # per sink, mA a flop
    norton: dict = field(default_factory=dict)       # "h", "h2" -> NortonResult
    leak_norton: np.ndarray | None = None            # (ports,) mA


def check_budget(blocks: list[Block], pencils: list[mna.Pencil], q: int) -> None:
    """Refuse a block whose PRIMA model would be unreduced (q p > n_x / 4)."""
    for b, pen in zip(blocks, pencils):
        p, n = len(pen.ports), pen.size
        if 4 * q * p > n:
            raise RailError("block %s: q p = %d x %d = %d > n_x / 4 = %d / 4; its PRIMA model would be unreduced "
                            "(use fewer blocks or a lower order)" % (b.name, q, p, q * p, n))


def _leak_norton(pen: mna.Pencil, sinks, leak: np.ndarray, name: str) -> np.ndarray:
    """The DC Norton current (mA at each port) of the leakage sinks, exact from the block's whole pencil."""
    if not sinks:
        return np.zeros(len(pen.ports))
    Bx, D = norton.sink_matrices(pen, sinks, name)
    x = sparse_lu(pen.Gxx, "%s: G_xx of eq. (1)" % name, RailError).solve(Bx @ leak) if pen.size else np.zeros(0)
    return np.asarray(pen.Gpx @ x).ravel() + D @ leak


def _block_injection(runs: list[BlockRun], key: str, nodes: list[str], where=None):
    """(times x nodes) Norton currents and (nodes) leakage of every block on the glued nodes."""
    at = {n: k for k, n in enumerate(nodes)}
    where = where or {}
    steps = runs[0].norton[key].currents_ma.shape[0]
    inj, leak = np.zeros((steps, len(nodes))), np.zeros(len(nodes))
    for r in runs:
        cols = np.array([at[where.get(p, p)] for p in r.block.ports])
        np.add.at(inj.T, cols, r.norton[key].currents_ma.T)
        np.add.at(leak, cols, r.leak_norton)
    return inj, leak


def control_model(g: Block, runs: list[BlockRun], top: Piece, ports: list[str]):
    """The control model: each block's ports tied into one node that carries the block's whole capacitance.
    Returns the glued pencil, the map of each grid port onto its node, and the nodes."""
    parent = {p: p for p in ports}

    def root(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for r in runs:
        first = r.block.ports[0]
        for p in r.block.ports[1:]:
            parent[root(p)] = root(first)
    where = {p: root(p) for p in ports}
    nodes = list(dict.fromkeys(where[p] for p in ports))
    pieces = [Piece(r.block.name + "_tied", np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((0, 1)),
                    np.zeros((1, 0)), np.zeros((1, 1)), np.array([[r.block.total_cap_ff()]]), [r.block.ports[0]])
              for r in runs]
    return glue(pieces + [top], nodes, where), where, nodes


def run_rail(case_dir, corner_name: str, q: int, blocks=(2, 2), h_ps: float = DEFAULT_STEP_PS, out_dir="build/rail",
             pwl_dir=None, tmax_ps: float | None = None, moments: int = NORTON_MOMENTS,
             session=None, out=None) -> dict:
    """Run the rail at one corner, print the figures and return them.

    `case_dir` is a case folder or a RailCase from read_case, tmax_ps None takes h, and `session` is a
    libngspice session. A check that cannot run raises RailError or the error of the module that found it."""
    t_start = time.perf_counter()
    out = out or sys.stdout
    if isinstance(q, bool) or not isinstance(q, numbers.Integral) or q < 1:
        raise RailError("PRIMA order q = %r is not a whole number >= 1" % (q,))
    h = _positive(h_ps, "step h (ps)")
    tmax = h if tmax_ps is None else _positive(tmax_ps, "tmax (ps)")
    try:
        bx, by = (int(v) for v in blocks)
    except (TypeError, ValueError):
        raise RailError("blocks %r is not two whole numbers bx by" % (blocks,)) from None

    # case and window
    case = case_dir if isinstance(case_dir, RailCase) else read_case(case_dir, corner_name, pwl_dir)
    g = case.grid
    t_stop, steps = window(case, h)

    # split and port budget
    parts = gridmod.split_blocks(g, bx, by)
    ports = grid_ports(g, parts)
    bumps = bump_of(g, ports)
    pencils = [mna.stamp(b) for b in parts]
    check_budget(parts, pencils, q)
    print("rail %s at %s: %d x %d grid (%s), %d loads, %d x %d blocks, %d grid ports, q = %d, h = %g ps, tmax = %g "
          "ps, 0 .. %g ps" % (case.folder, corner_name, g.meta["n"], g.meta["n"], "RLC" if g.meta["rlc"] else "RC",
                              len(case.loads), bx, by, len(ports), q, h, tmax, t_stop), file=out, flush=True)

    # block models and Norton currents. hiprime_seconds covers these and the glued solve at h alone, the run
    # that Tables 3-4 of the HiPRIME paper time.
    t_hp = time.perf_counter()
    runs = []
    for b, pen in zip(parts, pencils):
        model = prima(pen, int(q), name=b.name)
        if model.unreduced:
            raise RailError("block %s: PRIMA model of k = %d states for n_x = %d is unreduced (k > n_x / 4)"
                            % (b.name, model.k, pen.size))
        pas = check_passivity(model)
        if not pas.passed:
            raise RailError("block %s: PRIMA model fails Theorem 1: %s" % (b.name, "; ".join(pas.failures)))
        names = {ld["load"] for ld in b.meta["loads"]}
        sinks, leak = case.sinks(names), case.leakage(names)
        r = BlockRun(block=b, pencil=pen, model=model, passivity=pas, sinks=sinks, leak=leak)
        r.norton["h"] = norton.norton_currents(b, sinks, moments, h, t_stop, pencil=pen, form=NORTON_FORM)
        t0 = time.perf_counter()
        r.norton["h2"] = norton.norton_currents(b, sinks, moments, h / 2, t_stop, pencil=pen, form=NORTON_FORM)
        t_hp += time.perf_counter() - t0          # the h/2 run is a check, not HiPRIME's time
        r.leak_norton = _leak_norton(pen, sinks, leak, b.name)
        runs.append(r)

    # glued model at h and h/2
    top = top_piece(g)
    glued = glue([Piece.of_model(r.model) for r in runs] + [top], ports)
    v_model = {}
    inj = {}
    for key, step in (("h", h), ("h2", h / 2)):
        inj[key], leak_nodes = _block_injection(runs, key, ports)
        v_model[key] = integrate(glued, inj[key], leak_nodes, step, "glued model at %g ps" % step)
        if key == "h":
            hiprime_seconds = time.perf_counter() - t_hp
    t_model = h * np.arange(steps + 1)

    # flat Python reference
    t0 = time.perf_counter()
    flat_pen = mna.stamp(g)
    v_py = flat_solve(g, case.sinks(), case.leakage(), h, steps, ports, pencil=flat_pen)
    py_seconds = time.perf_counter() - t0
    py_rows = compare_ports(t_model, -1e3 * v_py, -1e3 * v_py, ports, bumps)        # its bounds only
    bounds_py = {r["port"]: (r["bound_mv"], r["own_bound_mv"]) for r in py_rows}

    # step rule on the Python bounds, before ngspice runs
    poles = pole_residues(glued, inj["h2"], h / 2, ports, bumps)      # the finer drive
    tanks = bump_tanks(g)
    step_rule(poles, tanks, ports, bounds_py, h, tmax)

    # flat ngspice reference
    from .sim.ngspice import session as ng_session
    session = session or ng_session()
    run_dir = Path(out_dir) / corner_name
    run_dir.mkdir(parents=True, exist_ok=True)
    netsp = write_atomic(run_dir / "net.sp", case.spice_text)
    deck = flat_deck(case, netsp, ports)
    write_atomic(run_dir / "rail_flat.sp", deck)
    print("flat ngspice: %d nodes, gear, tmax %g ps ..." % (len(g.nodes()), tmax), file=out, flush=True)
    t_ng, v_ng, ng_seconds = ngspice_flat(deck, ports, h, t_stop, tmax, session)
    flat_mv = -1e3 * v_ng
    agree = compare_ports(t_ng, flat_mv, -1e3 * _on(t_ng, t_model, v_py), ports, bumps)
    agree_worst = worst(agree)
    if agree_worst["ratio"] > STEP_SHARE:
        raise RailError("the flat Python backward Euler solve at h = %g ps and ngspice at tmax %g ps differ by %.4g "
                        "of the bound at port %s (%.4g mV on %s, bound %.4g mV); a tenth is allowed: a timestep "
                        "artefact of either" % (h, tmax, agree_worst["ratio"], agree_worst["port"],
                                                 agree_worst["error_mv"] if agree_worst["by"] == "vdd" else
                                                 agree_worst["own_error_mv"], agree_worst["by"],
                                                 agree_worst["bound_mv"] if agree_worst["by"] == "vdd" else
                                                 agree_worst["own_bound_mv"]))

    at_breaks = breakpoint_agreement(breakpoint_times(case.sinks(), t_stop), t_ng, v_ng, t_model, v_py, ports, bumps)
    if at_breaks["ratio"] > STEP_SHARE:
        raise RailError("at the PWL breakpoints the flat Python solve at h = %g ps and ngspice at tmax %g ps differ by "
                        "%.4g of the bound at port %s; a tenth is allowed" % (h, tmax, at_breaks["ratio"],
                                                                              at_breaks["port"]))

    # ratios, step rule again and the h/2 check
    rows = compare_ports(t_ng, flat_mv, -1e3 * _on(t_ng, t_model, v_model["h"]), ports, bumps)
    bounds = {r["port"]: (r["bound_mv"], r["own_bound_mv"]) for r in rows}
    rule = step_rule(poles, tanks, ports, bounds, h, tmax)
    half = step_difference(-1e3 * v_model["h"], -1e3 * v_model["h2"], ports, bumps, bounds)
    if not half["share"] < STEP_SHARE:
        raise RailError("the glued model at h = %g ps and at h/2 differ by %.4g of the bound at port %s; under a "
                        "tenth is required" % (h, half["share"], half["port"]))

    # control model
    ctrl, where, ctrl_nodes = control_model(g, runs, top, ports)
    c_inj, c_leak = _block_injection(runs, "h", ctrl_nodes, where)
    v_ctrl = integrate(ctrl, c_inj, c_leak, h, "control model")
    col = {n: k for k, n in enumerate(ctrl_nodes)}
    v_ctrl_ports = v_ctrl[:, [col[where[p]] for p in ports]]
    ctrl_rows = compare_ports(t_ng, flat_mv, -1e3 * _on(t_ng, t_model, v_ctrl_ports), ports, bumps)
    for r, c in zip(rows, ctrl_rows):
        r["control_ratio"] = c["ratio"]

    # Norton check against ngspice
    refs = []
    for r in runs:
        t_ref, ref, secs = norton.ngspice_norton(r.block, r.sinks, h, t_stop, tmax, session)
        refs.append((t_ref, ref, secs))
    grid_peak = max(norton.peak_current(t_ref, ref, r.block.ports)[0] for r, (t_ref, ref, _) in zip(runs, refs))
    norton_rows = []
    for r, (t_ref, ref, secs) in zip(runs, refs):
        for key in ("h", "h2"):
            res = r.norton[key]
            cmp = norton.compare_norton(t_ref, norton.interpolate(res, t_ref), ref, res.ports, grid_peak)
            norton_rows.append(dict(cmp, block=r.block.name, run=key, ratio=cmp["norton_ratio"], port=cmp["worst_port"],
                                    seconds=secs))

    # figures and results
    w = worst(rows)
    w_ctrl = worst(ctrl_rows)
    w_norton = worst(norton_rows)
    own = flat_mv - flat_mv[:, [ports.index(bumps[p]) for p in ports]]
    kk = np.unravel_index(int(np.argmax(own)), own.shape)
    measured = {r["port"] for r in rows if math.isfinite(r["ratio"])}
    figures = {
        "droop_ratio": w["ratio"],
        "droop_unmeasured": len(set(ports) - measured),
        "norton_ratio": w_norton["ratio"],
        "grid_droop_mv": float(own[kk]),
        "grid_droop_time_ps": float(t_ng[kk[0]]),
        "control_ratio": w_ctrl["ratio"],
        # a 2 x 2 split ties every port of the control into one node, so its own droop is zero and its ratio is
        # 1 / BOUND_SHARE wherever the own peak is over 20 mV. Its ratio on vdd - v alone is printed too.
        "control_ratio_vdd": worst(ctrl_rows, "ratio_vdd")["ratio_vdd"],
        "floor_share": sum(r["floor_rules"] for r in rows) / len(rows),
        "floor_share_vdd": sum(r["floor"] for r in rows) / len(rows),
        "floor_share_own": sum(r["own_floor"] for r in rows) / len(rows),
        "h_h2_share": half["share"],
        "least_period_ps": rule["least_period_ps"],
        "flat_python_share": agree_worst["ratio"],
        "breakpoint_share": at_breaks["ratio"],
        "worst_error_mv": w["error_mv"] if w["by"] == "vdd" else w["own_error_mv"],
        "peak_droop_mv": float(np.max(flat_mv)),
        "ports": len(ports),
        "blocks": len(runs),
        "model_states": glued.size,
        "flat_states": flat_pen.size,
        "ngspice_points": int(t_ng.size),
        "ngspice_seconds": ng_seconds,
        "python_flat_seconds": py_seconds,
        "hiprime_seconds": hiprime_seconds,
        "seconds": time.perf_counter() - t_start,
    }
    _print(out, case, runs, rows, w, w_ctrl, w_norton, half, agree_worst, poles, tanks, kk, ports, figures, h, tmax)
    path = write_csv(Path(out_dir) / "results" / ("rail_%s.csv" % corner_name), rows,
                     results_header(case, corner_name))
    print("wrote %s" % path, file=out)
    for name in ("droop_ratio", "droop_unmeasured", "norton_ratio", "grid_droop_mv", "control_ratio",
                 "control_ratio_vdd", "floor_share",
                 "floor_share_vdd", "floor_share_own", "h_h2_share", "least_period_ps", "flat_python_share",
                 "breakpoint_share",
                 "worst_error_mv",
                 "peak_droop_mv", "ports", "blocks", "model_states", "flat_states", "ngspice_points",
                 "ngspice_seconds", "python_flat_seconds", "hiprime_seconds", "seconds"):
        v = figures[name]
        if isinstance(v, float) and not math.isfinite(v):
            continue                    # no pole matters: no least period is printed, never a number for it
        print("%s = %s" % (name, "%d" % v if isinstance(v, int) else "%.6g" % v), file=out)
    out.flush()
    figures.update(rows=rows, control_rows=ctrl_rows, norton_rows=norton_rows, poles=poles, tanks=tanks)
    return figures


def _print(out, case, runs, rows, w, w_ctrl, w_norton, half, agree, poles, tanks, kk, ports, fig, h, tmax) -> None:
    print("\n| block | n_x | ports | k | passive | loads | Norton k (h) | leakage (mA) |", file=out)
    print("|---|---|---|---|---|---|---|---|", file=out)
    for r in runs:
        print("| %s | %d | %d | %d | %s | %d | %d | %.4g |" % (
            r.block.name, r.pencil.size, len(r.block.ports), r.model.k, "yes" if r.passivity.passed else "no",
            len(r.sinks), r.norton["h"].figures["states"], float(np.sum(r.leak_norton))), file=out)
    print("\n| port | bump | flat peak (mV) | model peak (mV) | error (mV) | bound (mV) | ratio vdd | own flat peak "
          "(mV) | own error (mV) | own bound (mV) | ratio own | ratio | control ratio |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for r in sorted(rows, key=lambda r: -r["ratio"])[:12]:
        print("| %s | %s | %.3f | %.3f | %.4f | %.3f | %.3f | %.3f | %.4f | %.3f | %.3f | %.3f | %.3f |" % (
            r["port"], r["bump"], r["flat_peak_mv"], r["model_peak_mv"], r["error_mv"], r["bound_mv"], r["ratio_vdd"],
            r["own_flat_peak_mv"], r["own_error_mv"], r["own_bound_mv"], r["own_ratio"], r["ratio"],
            r["control_ratio"]), file=out)
    print("(the 12 worst ports of %d; every port in the CSV)" % len(rows), file=out)
    print("\ncorner %s, h = %g ps, tmax = %g ps:" % (case.corner, h, tmax), file=out)
    print("  worst port %s: ratio %.4f on %s (error %.4g mV at %.4g ps)" % (
        w["port"], w["ratio"], w["by"], w["error_mv"] if w["by"] == "vdd" else w["own_error_mv"],
        w["error_time_ps"] if w["by"] == "vdd" else w["own_error_time_ps"]), file=out)
    print("  grid own droop: %.4g mV at %s, %.4g ps (flat ngspice)" % (fig["grid_droop_mv"], ports[kk[1]],
                                                                     fig["grid_droop_time_ps"]), file=out)
    print("  control: worst ratio %.4g at %s; Norton: worst ratio %.4g (block %s, %s)" % (
        w_ctrl["ratio"], w_ctrl["port"], w_norton["ratio"], w_norton["block"], w_norton["run"]), file=out)
    print("  h/2: %.4g of the bound at %s; flat Python against ngspice: %.4g of the bound at %s" % (
        half["share"], half["port"], agree["ratio"], agree["port"]), file=out)
    top = sorted(poles, key=lambda p: -p.get("share", 0.0))[:5]
    print("  oscillatory poles: %d; the largest residues (share of the bound, period ps): %s; the least period "
          "among those over a tenth: %.4g ps (T/40 = %.4g ps)" % (
              len(poles), ", ".join("%.3g (%.3g)" % (p["share"], p["period_ps"]) for p in top) or "none",
              fig["least_period_ps"], fig["least_period_ps"] / PERIOD_STEPS), file=out)
    for t in tanks:
        print("  bump %d tank: L %.4g pH, R %.4g ohm, C %.4g fF: period %.4g ps, residue share %.3g" % (
            t["bump"], t["l_nh"] * 1e3, t["r_kohm"] * 1e3, t["c_ff"], t["period_ps"], t["share"]), file=out)


RESULT_FILES = ("net.json",) + gridmod.HASHED      # the case files a rail results file names by sha256


def results_header(case: RailCase, corner_name: str, command: str | None = None) -> list[tuple[str, str]]:
    """The run header of the case's results at `corner_name`, from the hashes that read_case took. A case
    read otherwise has none and raises RailError."""
    from .bench import run_header
    if set(case.files) != set(RESULT_FILES):
        raise RailError("%s: the case was not read by rail.read_case, so its files' sha256 are not known"
                        % case.folder)
    return run_header([case.folder], corner_name, {case.folder: case.files}, command)


def write_csv(path: Path, rows: list[dict], header: list[tuple[str, str]]) -> Path:
    """Write OUT/results/rail_CORNER.csv whole, with the run header, one row per port and the row count."""
    from .bench import results_text
    buf = io.StringIO()
    wr = csv.writer(buf, lineterminator="\n")
    wr.writerow(CSV_COLUMNS)
    for r in rows:
        wr.writerow([r["port"], r["bump"], repr(r["flat_peak_mv"]), repr(r["model_peak_mv"]), repr(r["error_mv"]),
                     repr(r["bound_mv"]), repr(r["ratio_vdd"]), repr(r["own_flat_peak_mv"]),
                     repr(r["own_model_peak_mv"]), repr(r["own_error_mv"]), repr(r["own_bound_mv"]),
                     repr(r["own_ratio"]), repr(r["ratio"]), "floor" if r["floor_rules"] else "",
                     repr(r.get("control_ratio", math.nan))])
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, results_text(header, buf.getvalue(), len(rows)))


def _signoff_files() -> tuple[str, Path, Path, Path]:
    """bench.signoff_env's corner, header and netlist, and the folder SIGNOFF_DIR, each set."""
    from .bench import signoff_env
    corner, header, netlist = signoff_env(RailError)
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not Path(work).is_dir():
        raise RailError("--signoff: SIGNOFF_DIR is %s" % ("not set" if not work else "no folder: %s" % work))
    return corner, header, netlist, Path(work)


def bench_cell(netlist: Path, cells: list[str]) -> str:
    """The one load cell of the case that the sign-off netlist defines as a .subckt."""
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise RailError("sign-off netlist %s not read: %s" % (netlist, exc)) from None
    defined = {m.group(1) for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    found = sorted(c for c in set(cells) if c in defined)
    if len(found) != 1:
        raise RailError("sign-off netlist %s defines %s of the case's load cells (%s); one is the bench's cell"
                        % (netlist, " and ".join(found) or "none", ", ".join(sorted(set(cells)))))
    return found[0]


def signoff_rail(case_dir, q: int, blocks, h_ps: float, out_dir, tmax_ps: float, moments: int,
                 out=None, build="build", jobs: int = 1) -> dict:
    """The sign-off's rail bench (`wirereduce rail DIR --signoff`) at SIGNOFF_CORNER.

    The bench cell's supply current is made afresh from $SIGNOFF_HEADER and $SIGNOFF_NETLIST into
    SIGNOFF_DIR/pwl/, beside copies of the case's other PWL files, and run_rail runs on that folder. The change
    of its charge and peak against the committed file is printed, so that the committed currents cannot drift
    from the sign-off's cell unseen."""
    import shutil
    from . import currents as cur
    out = out or sys.stdout
    corner, header, netlist, work = _signoff_files()
    from .bench import BenchError, signoff_header
    try:
        signoff_header(header, cur._resolve(corner))
    except BenchError as exc:
        raise RailError(str(exc)) from None
    committed = read_case(case_dir, corner)
    cells = [f.header["cell"] for _rec, f in committed.loads]
    cell = bench_cell(netlist, cells)

    # the bench cell's current made afresh beside copies of the others
    pwl_dir = work / "pwl"
    pwl_dir.mkdir(parents=True, exist_ok=True)
    for c in sorted(set(cells)):
        shutil.copyfile(committed.pwl_dir / ("%s.%s.pwl" % (c, corner)), pwl_dir / ("%s.%s.pwl" % (c, corner)))
    print("rail under the sign-off at %s: %s's supply current from %s and %s" % (corner, cell, netlist, header),
          file=out, flush=True)
    try:
        cur.run_currents(corner, pwl_dir, jobs, [cell], build, "wirereduce rail %s --signoff (the sign-off's %s)"
                         % (case_dir, cell), out=out, signoff=(header, netlist))
    except cur.CurrentsError as exc:
        raise RailError("the bench cell's supply current: %s" % " ".join(str(exc).split())) from None
    name = "%s.%s.pwl" % (cell, corner)
    old, new = read_current_file(committed.pwl_dir / name), read_current_file(pwl_dir / name)
    change = {"charge": 100 * (float(new.charge_fc) - float(old.charge_fc)) / float(old.charge_fc),
              "peak": 100 * (float(new.peak_ma) - float(old.peak_ma)) / float(old.peak_ma)}
    print("%s against the committed %s: charge %+.4f %%, peak %+.4f %%" % (pwl_dir / name, committed.pwl_dir / name,
                                                                        change["charge"], change["peak"]), file=out)

    figures = run_rail(read_case(case_dir, corner, pwl_dir), corner, q, blocks, h_ps, out_dir,
                       tmax_ps=tmax_ps, moments=moments, out=out)
    for k in ("charge", "peak"):
        print("signoff_pwl_%s_change_pct = %.6g" % (k, change[k]), file=out)
    figures.update(signoff_cell=cell, signoff_pwl_charge_change_pct=change["charge"],
                   signoff_pwl_peak_change_pct=change["peak"])
    return figures


def load_sizing(case_dir, blocks=(2, 2), out=None) -> dict:
    """Own droop per mA of total peak current at each port, from one DC solve of the grid with the loads
    scaled to 1 mA in all (each load's share is its multiplicity x its PWL's peak). Also prints the total peak
    current that brings the worst port to GRID_DROOP_MIN_MV."""
    out = out or sys.stdout
    from .nets.case import check_case_files
    folder = Path(case_dir)
    check_case_files(folder, gridmod.HASHED)
    g = gridmod.read_grid_case(folder)
    info = json.loads((folder / "net.json").read_text(encoding="utf-8"))
    parts = gridmod.split_blocks(g, *blocks)
    ports = grid_ports(g, parts)
    bumps = bump_of(g, ports)
    pen = mna.stamp(g)
    weights = np.array([float(r["multiplicity"]) * float(r["peak_ma"]) for r in info["loads"]])
    if weights.size == 0 or not np.all(np.isfinite(weights)) or weights.sum() <= 0:
        raise RailError("%s: no loads with a positive peak to size" % (folder / "net.json"))
    unit = [norton.Sink(r["node"], None, 1, 0.0) for r in info["loads"]]
    Bx, _ = norton.sink_matrices(pen, unit, g.name)
    x = sparse_lu(pen.Gxx, "%s: G_xx of eq. (1)" % g.name, RailError).solve(Bx @ (weights / weights.sum()))
    state = {s: k for k, s in enumerate(pen.states)}
    droop = {p: -1e3 * x[state[p]] for p in ports}               # mV per mA
    own = {p: droop[p] - droop[bumps[p]] for p in ports}
    worst_port = max(ports, key=lambda p: (own[p], -ports.index(p)))
    need = GRID_DROOP_MIN_MV / own[worst_port] if own[worst_port] > 0 else math.inf
    print("| port | bump | droop (mV/mA) | own droop (mV/mA) |", file=out)
    print("|---|---|---|---|", file=out)
    for p in ports:
        print("| %s | %s | %.5f | %.5f |" % (p, bumps[p], droop[p], own[p]), file=out)
    print("worst own droop per mA: %.5f mV/mA at %s; %.1f mA of total peak current (DC) for %g mV there"
          % (own[worst_port], worst_port, need, GRID_DROOP_MIN_MV), file=out)
    return {"own_mv_per_ma": own, "droop_mv_per_ma": droop, "worst_port": worst_port, "ma_for_limit": need}


def add_arguments(parser) -> None:
    """`wirereduce rail DIR [--pwl PWLDIR] [--corner C] [--order Q] [--blocks BX BY] [--step H] [--tmax T]
    [--moments M] [--out OUT] [--size-load] [--signoff]`, beside `--check-segments` (segments_check), whose
    --out (a Markdown file there) is this command's output folder when DIR is given."""
    from .options import at_least, positive
    gridmod.add_option(parser, "case", nargs="?", help="a grid case folder (net.sp, net.json), e.g. tests/cases/grid6")
    gridmod.add_option(parser, "--pwl", help="the folder of the flops' PWL files (without it: the case's currents_dir)")
    gridmod.add_option(parser, "--corner", default=None, help="the corner of the PWLs (without it: the case's own)")
    gridmod.add_option(parser, "--order", type=at_least(1), default=DEFAULT_ORDER,
                       help="q, PRIMA's block moments for every block")
    gridmod.add_option(parser, "--blocks", type=at_least(1), nargs=2, default=[2, 2], metavar=("BX", "BY"))
    gridmod.add_option(parser, "--step", type=positive, default=DEFAULT_STEP_PS, help="h, the backward Euler step, ps")
    gridmod.add_option(parser, "--tmax", type=positive, default=None, help="ngspice's largest step, ps (without it: %g)"
                       % DEFAULT_TMAX_PS)
    gridmod.add_option(parser, "--moments", type=at_least(1), default=NORTON_MOMENTS,
                       help="IEKS moments M of the Norton currents")
    gridmod.add_option(parser, "--out", help="with DIR: the output folder (OUT/results/rail_CORNER.csv); without it build/rail")
    gridmod.add_option(parser, "--size-load", action="store_true", help="print the own droop per mA at each port and stop")
    gridmod.add_option(parser, "--signoff", action="store_true", help="the corner from SIGNOFF_CORNER")


def check_case(folder: Path) -> dict:
    """Check a case folder before any work and return its net.json.

    net.sp must be text, net.json a grid case whose recorded segment values are the ones its grid is made
    with, and each load's peak a positive number. A fault raises InputError naming the folder and the file."""
    from .options import InputError
    if not folder.is_dir():
        raise InputError("rail %s: no such case folder" % folder)
    for name in gridmod.CASE_FILES:
        if not (folder / name).is_file():
            raise InputError("rail %s: no %s in the case folder (a grid case holds %s)"
                             % (folder, name, " and ".join(gridmod.CASE_FILES)))
    data = (folder / "net.sp").read_bytes()
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise InputError("rail %s: net.sp is not a SPICE text file (byte 0x%02x at offset %d is not UTF-8)"
                         % (folder, data[exc.start], exc.start)) from None
    try:
        g = gridmod.read_grid_case(folder)
    except CircuitError as exc:
        raise InputError("rail %s: %s" % (folder, exc)) from None
    info = json.loads((folder / "net.json").read_text(encoding="utf-8"))

    def number(value) -> bool:
        return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)

    # read_grid_case makes the segments from the generator's constants, so a recorded value that differs
    # would describe another grid than the one simulated
    recorded = info.get("segment") if isinstance(info.get("segment"), dict) else {}
    for key, made in g.meta["segment"].items():
        value = recorded.get(key)
        if not number(value) or value < 0 or (value == 0 and key != "l_ph"):
            raise InputError("rail %s: segment.%s = %r in net.json is not a %s number"
                             % (folder, key, value, "finite, non-negative" if key == "l_ph" else "positive"))
        if not math.isclose(value, made, rel_tol=1e-12, abs_tol=0.0):
            raise InputError("rail %s: segment.%s = %r in net.json, but the grid is made with %r (nets/grid.py)"
                             % (folder, key, value, made))
    for rec in info["loads"]:
        peak = rec.get("peak_ma") if isinstance(rec, dict) else None
        if not number(peak) or peak <= 0:
            raise InputError("rail %s: load %s: peak_ma = %r in net.json is not a positive number"
                             % (folder, rec.get("load") if isinstance(rec, dict) else rec, peak))
    return info


def check_blocks(blocks, n: int) -> tuple[int, int]:
    from .options import InputError
    bx, by = blocks
    if not (1 <= bx <= n - 1 and 1 <= by <= n - 1):
        raise InputError("rail: --blocks %d %d: a %d x %d grid takes 1 .. %d blocks a side" % (bx, by, n, n, n - 1))
    return bx, by


def check_output(out_dir: Path, corner: str) -> None:
    """The folders the run writes (OUT/CORNER/, OUT/results/) and its CSV, before any run."""
    from .options import InputError, check_output_dir
    for folder in (out_dir, out_dir / corner, out_dir / "results"):
        check_output_dir(folder, "--out")
    csv_path = out_dir / "results" / ("rail_%s.csv" % corner)
    if csv_path.is_dir():
        raise InputError("--out %s: %s is a folder, not the results file" % (out_dir, csv_path))


def read_input(case: Path, corner: str, pwl_dir) -> RailCase:
    """read_case, with its refusals as InputError: nothing has run yet."""
    from .options import InputError
    try:
        return read_case(case, corner, pwl_dir)
    except (RailError, CircuitError, UnicodeDecodeError) as exc:
        raise InputError("rail %s: %s" % (case, exc)) from None


def main(args) -> int:
    """Run the rail at one corner and return 0 when every figure was made, since the sign-off judges them.

    A refused input raises InputError before any run, and a run that cannot be judged raises RailError."""
    from .options import InputError
    if not getattr(args, "case", None):
        raise InputError("rail: a case folder is needed (or --check-segments)")
    case = Path(args.case)
    info = check_case(case)
    blocks = check_blocks(args.blocks, info["nodes"])
    if getattr(args, "size_load", False):
        load_sizing(case, blocks)
        return 0
    out_dir = Path(args.out or "build/rail")
    tmax = args.tmax if args.tmax is not None else DEFAULT_TMAX_PS
    if getattr(args, "signoff", False):
        if args.pwl is not None or args.corner is not None:
            raise InputError("rail: --signoff takes the corner and the bench cell from the sign-off, not --pwl or "
                             "--corner")
        try:
            corner = _signoff_files()[0]
        except RailError as exc:
            raise InputError("rail: %s" % exc) from None
        read_input(case, corner, None)
        check_output(out_dir, corner)
        signoff_rail(case, args.order, blocks, args.step, out_dir, tmax_ps=tmax, moments=args.moments)
        return 0
    corner = args.corner
    if corner is None:
        corner = str(info["loads"][0].get("corner", "")) if info["loads"] else ""
    rail_case = read_input(case, corner, args.pwl)
    check_output(out_dir, corner)
    run_rail(rail_case, corner, args.order, blocks, args.step, out_dir, tmax_ps=tmax, moments=args.moments)
    return 0


if __name__ == "__main__":
    from .options import InputError
    _parser = argparse.ArgumentParser(prog="python -m wirereduce.rail")
    add_arguments(_parser)
    try:
        sys.exit(main(_parser.parse_args()))
    except (InputError, RailError, CircuitError, ValueError) as exc:
        print("wirereduce rail: %s" % " ".join(str(exc).split()), file=sys.stderr)
        sys.exit(2)
