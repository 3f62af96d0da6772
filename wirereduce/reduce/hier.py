"""Hierarchical PRIMA (`hprima`): partition, block models, glue and a second level of PRIMA.

It covers steps A1, A2.1 and A3 of Figure 2 of the HiPRIME paper: block pencils as in eq. (3), the glue of
eq. (8), the second level of eq. (9) and the passivity check of Theorem 1 (section 3.4). Units are G in mS,
C in fF (nH on inductor rows), s in rad/ps and Y in mS.
"""
from __future__ import annotations

import numbers
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import ArpackError, ArpackNoConvergence, eigsh

from ..circuit import GROUND, CircuitError, Element, Net, Sink
from ..factor import dense_solve
from ..mna import Pencil, stamp
from .model import ReducedModel, admittance_moments, moment_mismatch
from .passivity import check_passivity
from .prima import GXX_CONDITION_MAX, PrimaError, _block_arnoldi, flat_branches, gxx_condition, prima

ORTHONORMALITY_MAX = 1e-10      # ||V^T V - I||_max at both levels
MOMENT_MISMATCH_MAX = 1e-8      # the second level's first q block moments against the glued pencil's
FIEDLER_SHIFT = -1e-3           # below 0, so that the singular Laplacian L - sigma I still factors
FIEDLER_TIE_REL = 1e-9          # Fiedler entries this close (of the largest magnitude) are ordered by name
GLUE_CONDITION_MAX = 1e12       # G'_ee of the capacitance-less common ports


class HierError(CircuitError):
    """An input hprima cannot take: a garbled argument, a partition that cannot be made, a glue that fails."""


class HierCheckError(RuntimeError):
    """The hierarchical model failed a check and is refused; `figures` holds what was measured."""

    def __init__(self, message: str, figures: dict):
        super().__init__(message)
        self.figures = figures


@dataclass
class Partition:
    """The vertices and elements of each block, and the common ports."""
    net: str
    nodes: list[list[str]]                 # per block, the nodes of its part (a segment's with it), by name
    elements: list[list[Element]]          # per block, in the net's order
    common: list[str]                      # u_ij of eq. (8), by name
    ports: list[list[str]] = field(default_factory=list)   # per block: the net's ports, then common ports

    @property
    def count(self) -> int:
        return len(self.elements)


@dataclass
class Glued:
    """The glued pencil of eq. (9) and the common ports it holds or eliminated."""
    pencil: Pencil
    eliminated: list[str]                  # common ports with no capacitance
    internal_common: list[str]             # u_c: common ports that are no port of the net


def _whole(value, what: str, label: str) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise HierError("%s: hprima %s = %r is not a whole number" % (label, what, value))
    if value < 1:
        raise HierError("%s: hprima %s = %d; it must be at least 1" % (label, what, value))
    return int(value)


def _names(items, limit: int = 6) -> str:
    items = list(items)
    text = ", ".join(items[:limit])
    return text + (" and %d more" % (len(items) - limit) if len(items) > limit else "")


def partition(net: Net, blocks: int) -> Partition:
    """Step A1: the net split into `blocks` blocks by recursive spectral bisection of its R/L graph."""
    blocks = _whole(blocks, "blocks", net.name)

    # r/l graph, one connected part
    nodes = sorted(net.nodes())
    port_set = set(net.ports)
    capacitive = {n for e in net.by_kind("C") if e.value > 0 for n in (e.a, e.b) if n != GROUND}
    index = {n: i for i, n in enumerate(nodes)}
    links = sorted({(min(index[e.a], index[e.b]), max(index[e.a], index[e.b]))
                    for e in net.elements if e.kind in ("R", "L") and GROUND not in (e.a, e.b)})
    graph = _graph(links, len(nodes))
    n_parts, label = connected_components(graph, directed=False)
    if n_parts > 1:
        parts = ["{%s}" % _names(nodes[i] for i in np.flatnonzero(label == c)) for c in range(n_parts)]
        raise HierError("%s: the R/L graph has %d connected parts, %s; hprima partitions one connected net"
                        % (net.name, n_parts, "; ".join(parts)))

    # vertices: ports and nodes with capacitance
    is_vertex = np.array([n in port_set or n in capacitive for n in nodes])
    vertex_nodes = [n for n, v in zip(nodes, is_vertex) if v]
    if blocks > len(vertex_nodes):
        raise HierError("%s: hprima blocks = %d, above the %d nodes of the net that are ports or carry capacitance"
                        % (net.name, blocks, len(vertex_nodes)))
    vertex = {n: i for i, n in enumerate(vertex_nodes)}

    # segments: capacitance-less nodes joined by R or L, with the vertices they touch
    free = np.flatnonzero(~is_vertex)
    seg_of: dict[str, int] = {}
    touches: list[set] = []
    if len(free):
        inner = graph[free][:, free]
        n_seg, seg_label = connected_components(inner, directed=False)
        seg_of = {nodes[i]: int(c) for i, c in zip(free, seg_label)}
        touches = [set() for _ in range(n_seg)]
        for a, b in links:
            for x, y in ((a, b), (b, a)):
                if nodes[x] in seg_of and nodes[y] in vertex:
                    touches[seg_of[nodes[x]]].add(vertex[nodes[y]])

    # unit edges, a segment joining every two vertices it touches
    pairs = {(vertex[nodes[a]], vertex[nodes[b]]) for a, b in links if is_vertex[a] and is_vertex[b]}
    for group in touches:
        group = sorted(group)
        pairs.update((group[i], group[j]) for i in range(len(group)) for j in range(i + 1, len(group)))
    adjacency = _graph(sorted(pairs), len(vertex_nodes))

    # recursive spectral bisection
    groups = _bisect(np.arange(len(vertex_nodes)), blocks, adjacency)
    part = np.empty(len(vertex_nodes), dtype=np.int64)
    for b, members in enumerate(groups):
        part[members] = b

    # a segment goes whole to the lowest-numbered block it touches, so that no capacitance-less node becomes
    # a common port and the R and L of a mesh segment stay together
    seg_block = [int(min(part[v] for v in group)) for group in touches]
    home = {n: int(part[i]) for n, i in vertex.items()}
    home.update((n, seg_block[c]) for n, c in seg_of.items())

    # elements to blocks
    inductor_block: dict[str, int] = {}
    owner: list[int] = []
    for e in net.elements:
        if e.kind == "K":
            owner.append(-1)
            continue
        owner.append(min(home[n] for n in (e.a, e.b) if n != GROUND))
        if e.kind == "L":
            inductor_block[e.name] = owner[-1]
    for j, e in enumerate(net.elements):
        if e.kind == "K":
            ba, bb = inductor_block.get(e.a), inductor_block.get(e.b)
            if ba is None or bb is None:
                raise HierError("%s: %s couples %s and %s, not both inductors of the net"
                                % (net.name, e.name, e.a, e.b))
            if ba != bb:
                raise HierError("%s: %s couples %s (block %d) and %s (block %d); a K must lie inside one block"
                                % (net.name, e.name, e.a, ba, e.b, bb))
            owner[j] = ba
    elements = [[e for e, o in zip(net.elements, owner) if o == b] for b in range(blocks)]
    empty = [b for b in range(blocks) if not elements[b]]
    if empty:
        raise HierError("%s: hprima block %s holds no element" % (net.name, ", ".join(map(str, empty))))

    # common ports u_ij of eq. (8)
    touched: dict[str, set] = {}
    for e, o in zip(net.elements, owner):
        if e.kind != "K":
            for n in (e.a, e.b):
                if n != GROUND:
                    touched.setdefault(n, set()).add(o)
    common = sorted(n for n, owners in touched.items() if len(owners) > 1)
    ports = []
    for b in range(blocks):
        mine = {n for n, owners in touched.items() if b in owners}
        ports.append([p for p in net.ports if p in mine] + [c for c in common if c in mine and c not in port_set])
    return Partition(net=net.name, nodes=[sorted(n for n in nodes if home[n] == b) for b in range(blocks)],
                     elements=elements, common=common, ports=ports)


def _graph(pairs, m: int) -> sp.csr_matrix:
    """The symmetric 0/1 adjacency of m vertices with an edge per (i, j) of `pairs`."""
    rows = np.array([a for a, _ in pairs] + [b for _, b in pairs], dtype=np.int64)
    cols = np.array([b for _, b in pairs] + [a for a, _ in pairs], dtype=np.int64)
    return sp.csr_matrix((np.ones(len(rows)), (rows, cols)), shape=(m, m))


def _bisect(members: np.ndarray, b: int, adjacency: sp.csr_matrix) -> list[np.ndarray]:
    """Bisection of `members` (sorted by name) into b blocks of sizes in proportion; the groups in block order."""
    if b == 1:
        return [members]
    b1 = b // 2
    m = len(members)
    m1 = (m * b1) // b
    # members are in name order, so a stable sort on the quantised entries orders a tie by name
    order = np.argsort(_fiedler_key(members, adjacency), kind="stable")
    left, right = np.sort(members[order[:m1]]), np.sort(members[order[m1:]])
    return _bisect(left, b1, adjacency) + _bisect(right, b - b1, adjacency)


def _fiedler_key(members: np.ndarray, adjacency: sp.csr_matrix) -> np.ndarray:
    """Per member (sorted by name), its Fiedler entry quantised at 1e-9 of the largest magnitude."""
    m = len(members)
    # eigsh cannot give k = 2 of 2, so a pair takes (-1, 1) in name order
    if m == 2:
        vec = np.array([-1.0, 1.0])
    else:
        A = adjacency[members][:, members].tocsr()
        lap = (sp.diags(np.asarray(A.sum(axis=1)).ravel()) - A).tocsc()
        v0 = np.sqrt(np.arange(1, m + 1, dtype=float))
        try:
            vals, vecs = eigsh(lap, k=2, sigma=FIEDLER_SHIFT, which="LM", v0=v0)
        except (ArpackError, ArpackNoConvergence) as err:
            raise HierError("the Fiedler vector of a part of %d vertices was not found: %s" % (m, err)) from None
        vec = vecs[:, int(np.argsort(vals)[1])]

        # sign set so that the first entry off zero is negative
        scale = float(np.max(np.abs(vec)))
        off = np.flatnonzero(np.abs(vec) > FIEDLER_TIE_REL * scale)
        if vec[off[0]] > 0:
            vec = -vec
        vec = vec / scale
    return np.round(vec / FIEDLER_TIE_REL).astype(np.int64)


def block_net(net: Net, part: Partition, b: int) -> Net:
    """Block b as a Net with the partition's ports (the first as `driver`)."""
    ports = part.ports[b]
    if not ports:
        raise HierError("%s: hprima block %d has no port (neither a port of the net nor a common port)"
                        % (net.name, b))
    return Net(name="%s_b%d" % (net.name, b), driver=ports[0], driver_cell="",
               sinks=[Sink(p, p, "", "") for p in ports[1:]], elements=list(part.elements[b]))


def glue(net: Net, part: Partition, models: list[ReducedModel]) -> Glued:
    """Eq. (8) from the block models, as the glued pencil of eq. (9) with the net's ports as its ports."""
    net_ports = list(net.ports)
    port_set = set(net_ports)
    internal_common = [c for c in part.common if c not in port_set]
    offsets = np.cumsum([0] + [bm.k for bm in models])
    K = int(offsets[-1])
    nc, p = len(internal_common), len(net_ports)
    size = K + nc + p
    position = {c: K + i for i, c in enumerate(internal_common)}
    position.update((port, K + nc + j) for j, port in enumerate(net_ports))
    G = np.zeros((size, size))
    C = np.zeros((size, size))

    # block pencils at their states and ports
    if len(models) != part.count:
        raise HierError("%s: %d block models for %d blocks" % (net.name, len(models), part.count))
    for b, bm in enumerate(models):
        if bm.ports != part.ports[b]:
            raise HierError("%s: block %d model ports %s differ from the partition's %s"
                            % (net.name, b, _names(bm.ports), _names(part.ports[b])))
        idx = np.concatenate([offsets[b] + np.arange(bm.k), [position[port] for port in bm.ports]]).astype(np.int64)
        Gb, Cb = bm.pencil()
        G[np.ix_(idx, idx)] += Gb
        C[np.ix_(idx, idx)] += Cb

    # port-node form needs C_zu = 0
    u = slice(K + nc, size)
    cross = np.argwhere(C[K:K + nc, u] != 0)
    if len(cross):
        i, j = cross[0]
        raise HierError("%s: capacitance between common port %s and port %s of the net; the glued pencil of eq. "
                        "(9) in port-node form needs C_zu = 0" % (net.name, internal_common[i], net_ports[j]))
    if np.any(C[:K, u] != 0):
        raise HierError("%s: a block model couples its states to the net's ports through C (C~_xp != 0)" % net.name)

    # common ports without capacitance eliminated exactly
    no_cap = [i for i in range(nc) if not np.any(C[K + i, :]) and not np.any(C[:, K + i])]
    e_idx = np.array([K + i for i in no_cap], dtype=np.int64)
    r_idx = np.array([i for i in range(size) if i not in set(e_idx.tolist())], dtype=np.int64)
    eliminated = [internal_common[i] for i in no_cap]
    if len(e_idx):
        G_ee = G[np.ix_(e_idx, e_idx)]
        cond = float(np.linalg.cond(G_ee))
        if not cond <= GLUE_CONDITION_MAX:
            raise HierError("%s: common port %s has no capacitance and G' of eq. (8) cannot be inverted on it "
                            "(condition %.3g); it cannot be eliminated" % (net.name, _names(eliminated), cond))
        recover = -dense_solve(G_ee, G[np.ix_(e_idx, r_idx)], "%s: G'_ee of common port %s" % (net.name, _names(eliminated)),
                               HierError)
        Gr = G[np.ix_(r_idx, r_idx)] + G[np.ix_(r_idx, e_idx)] @ recover
    else:
        recover = np.zeros((0, len(r_idx)))
        Gr = G[np.ix_(r_idx, r_idx)]
    Cr = C[np.ix_(r_idx, r_idx)]

    # glued pencil
    nx = len(r_idx) - p
    x, pp = slice(0, nx), slice(nx, nx + p)
    kept_common = [c for i, c in enumerate(internal_common) if i not in set(no_cap)]
    states = ["b%d.x%d" % (b, j) for b, bm in enumerate(models) for j in range(bm.k)] + kept_common
    csr = sp.csr_matrix
    pencil = Pencil(net="%s glued" % net.name, Gxx=csr(Gr[x, x]), Cxx=csr(Cr[x, x]), B=csr(-Gr[x, pp]),
                    Gpx=csr(Gr[pp, x]), Gpp=csr(Gr[pp, pp]), Cpp=csr(Cr[pp, pp]), states=states, ports=net_ports,
                    eliminated=eliminated, recover=csr(recover), internal=list(internal_common))
    return Glued(pencil=pencil, eliminated=eliminated, internal_common=internal_common)


def second_level(glued: Pencil, order: int, net_name: str, n_full: int) -> tuple[ReducedModel, int]:
    """PRIMA's block Arnoldi on the glued pencil, then the congruence of eq. (9). Returns the
    final model (its V the second level's basis) and the deflated column count."""
    V, deflated = _block_arnoldi(glued, order, "%s second level" % net_name)
    Gxx = np.asarray(V.T @ (glued.Gxx @ V))
    Cxx = np.asarray(V.T @ (glued.Cxx @ V))
    B = np.asarray(V.T @ glued.B.toarray())
    Gpx = np.asarray(glued.Gpx @ V)
    model = ReducedModel(net=net_name, method="hprima", order=int(order), ports=list(glued.ports), Gxx=Gxx,
                         Cxx=Cxx, B=B, Gpx=Gpx, Gpp=glued.Gpp.toarray(), Cpp=glued.Cpp.toarray(), n_full=n_full,
                         V=V)
    model.check_finite()
    return model, deflated


def orthonormality(V: np.ndarray) -> float:
    """||V^T V - I||_max; 0 for a basis of no column."""
    k = V.shape[1]
    return float(np.max(np.abs(V.T @ V - np.eye(k)))) if k else 0.0


def pencil_moments(pencil: Pencil, count: int) -> np.ndarray:
    """Y_0 .. Y_{count-1} of a pencil's port admittance."""
    return admittance_moments(pencil.moments(count), pencil.Gpx, pencil.Gpp, pencil.Cpp, count)


def hprima(net: Net, order: int, blocks: int, order_block: int | None = None) -> ReducedModel:
    """The hierarchical PRIMA model of the net (method "hprima").

    The blocks are reduced at `order_block`, or at `order` when None. With order_block >= order the final model
    has the Y(s) of flat PRIMA at `order`. Raises HierError on an input it cannot take, and HierCheckError with
    the figures on a model that fails a check.
    """
    label = net.name
    order = _whole(order, "order q", label)
    q_block = order if order_block is None else _whole(order_block, "block order", label)
    flat = stamp(net)
    t0 = time.perf_counter()
    part = partition(net, blocks)
    t1 = time.perf_counter()

    # block models
    block_models, block_figs, refused = [], [], []
    common = set(part.common)
    for b in range(part.count):
        bnet = block_net(net, part, b)
        try:
            bpencil = stamp(bnet)
        except CircuitError as err:
            raise HierError("%s: hprima block %d (ports %s) cannot be stamped: %s"
                            % (label, b, _names(part.ports[b]), err)) from None
        try:
            bm = prima(bpencil, q_block, name=bnet.name)
        except PrimaError as exc:
            refused.append(_refused_block(b, exc))
            block_figs.append({"block": b, "ports": len(part.ports[b]), "n": bpencil.size, "k": None,
                               "gxx_condition": exc.figures.get("gxx_condition"), "refused": str(exc)})
            continue
        pas = check_passivity(bm)
        block_models.append(bm)
        f = bm.figures
        block_figs.append({
            "block": b, "nodes": len(part.nodes[b]), "elements": len(part.elements[b]), "ports": bm.p,
            "common_ports": sum(1 for q in bm.ports if q in common), "n": bm.n_full, "k": bm.k,
            "unreduced": bm.unreduced, "orthonormality": f["orthonormality"], "moment_mismatch": f["moment_mismatch"],
            "deflated_columns": f["deflated_columns"], "gxx_condition": _condition(bm.Gxx), "refused": "",
            "passive": pas.passed, "passivity_failures": pas.failures,
            "g_sym_least_ratio": _ratio(pas.figures["g_sym_least"], pas.figures["g_sym_scale"]),
            "c_least_ratio": _ratio(pas.figures["c_least"], pas.figures["c_scale"]),
        })
    t2 = time.perf_counter()

    # block figures
    built = [bf for bf in block_figs if not bf["refused"]]
    ortho_blocks = max((bf["orthonormality"] for bf in built), default=None)
    worst_block = max(built, key=lambda bf: (bf["orthonormality"], -bf["block"]))["block"] if built else None
    figs = {
        "blocks": part.count,
        "order_block": q_block,
        "block_figures": block_figs,
        "block_unreduced": [bf["block"] for bf in built if bf["unreduced"]],
        "common_ports": list(part.common),
        "common_port_count": len(part.common),
        "ports": len(net.ports),
        "n": flat.size,
        "orthonormality_blocks": ortho_blocks,
        "orthonormality_blocks_worst": worst_block,
        "moment_mismatch_blocks": max((bf["moment_mismatch"] for bf in built), default=None),
        "passivity_blocks_passed": all(bf["passive"] for bf in built) and not refused,
        "elements_flat": flat_branches(flat),
        "nonzeros_flat": int(flat.Gxx.nnz + flat.B.nnz + flat.Gpx.nnz + flat.Gpp.nnz + flat.Cxx.nnz
                             + flat.Cpp.nnz),
        "seconds_partition": t1 - t0,
        "seconds_blocks": t2 - t1,
    }

    # block checks
    failures = ["block %d fails Theorem 1: %s" % (bf["block"], "; ".join(bf["passivity_failures"]))
                for bf in built if not bf["passive"]]
    if ortho_blocks is not None and not ortho_blocks <= ORTHONORMALITY_MAX:
        failures.append("block %d: ||V^T V - I||_max = %.3g, above %g" % (worst_block, ortho_blocks,
                                                                          ORTHONORMALITY_MAX))
    singular = [bf for bf in built if not bf["gxx_condition"] <= GXX_CONDITION_MAX]
    failures += refused
    if singular or refused:
        # stop before the glue, because congruence keeps passivity but not the rank of G~_xx (PRIMA at q = 1 on
        # an RLC net) and G' of eq. (8) would then be singular
        failures += [_singular_block(bf["block"], bf["gxx_condition"]) for bf in singular]
        figs.update(states=None, unreduced=None, orthonormality=None, moment_mismatch=None,
                    reduction_seconds=t2 - t0)
        raise HierCheckError("%s hprima q=%d blocks=%d refused: %s" % (label, order, part.count, "; ".join(failures)),
                             figs)

    # glue and second level
    glued = glue(net, part, block_models)
    t3 = time.perf_counter()
    model, deflated = second_level(glued.pencil, order, net.name, flat.size)
    t4 = time.perf_counter()

    # final model figures
    condition = gxx_condition(model.Gxx)
    if not condition <= GXX_CONDITION_MAX:
        figs.update(states=model.k, unreduced=model.unreduced, gxx_condition=condition, orthonormality=None,
                    moment_mismatch=None, reduction_seconds=t4 - t0)
        raise HierCheckError("%s hprima q=%d blocks=%d refused: second level (eq. (9)): G~_xx is singular "
                             "(condition %.3g, above %g): the model has a pole at s = 0"
                             % (label, order, part.count, condition, GXX_CONDITION_MAX), figs)
    ortho_second = orthonormality(model.V)
    mismatch = moment_mismatch(model.moments(order), pencil_moments(glued.pencil, order))
    q_flat = min(order, q_block)
    mismatch_flat = moment_mismatch(model.moments(q_flat), pencil_moments(flat, q_flat))
    final_pas = check_passivity(model)
    figs.update({
        "glued_states": glued.pencil.size,
        "glued_eliminated": list(glued.eliminated),
        "states": model.k,
        "unreduced": model.unreduced,
        "deflated_columns": deflated,
        "orthonormality_second": ortho_second,
        "orthonormality": max(ortho_blocks, ortho_second),
        "moment_mismatch": mismatch,
        "moment_mismatch_flat": mismatch_flat,
        "moment_count_flat": q_flat,
        "passivity_final": dict(final_pas.figures, passed=final_pas.passed),
        "elements_reduced": model.elements_modal(),
        "nonzeros_reduced": model.elements(),
        "seconds_glue": t3 - t2,
        "seconds_second_level": t4 - t3,
        "reduction_seconds": t4 - t0,
    })
    model.figures.update(figs)

    # final model checks
    if not final_pas.passed:
        failures.append("the final model fails Theorem 1: %s" % "; ".join(final_pas.failures))
    if not ortho_second <= ORTHONORMALITY_MAX:
        failures.append("second level (eq. (9)): ||V'^T V' - I||_max = %.3g, above %g"
                        % (ortho_second, ORTHONORMALITY_MAX))
    if not mismatch <= MOMENT_MISMATCH_MAX:
        failures.append("second level (eq. (9)): first %d block moments %.3g relative from the glued pencil's, "
                        "above %g" % (order, mismatch, MOMENT_MISMATCH_MAX))
    if failures:
        raise HierCheckError("%s hprima q=%d blocks=%d refused: %s" % (label, order, part.count, "; ".join(failures)),
                             model.figures)
    return model


def _condition(a: np.ndarray) -> float:
    return gxx_condition(a)


def _singular_block(block: int, condition: float) -> str:
    return ("block %d: G~_xx is singular (condition %.3g, above %g), so G' of eq. (8) is too"
            % (block, condition, GXX_CONDITION_MAX))


def _refused_block(block: int, exc: PrimaError) -> str:
    """A block model PRIMA refused, named by its block; a singular G~_xx is worded as for a built block."""
    condition = exc.figures.get("gxx_condition")
    if condition is not None and not condition <= GXX_CONDITION_MAX:
        return _singular_block(block, condition)
    return "block %d: %s" % (block, exc)


def _ratio(least: float, scale: float) -> float:
    """A least eigenvalue over the largest magnitude; both are 0 for an empty matrix."""
    return least / scale if scale > 0 else 0.0
