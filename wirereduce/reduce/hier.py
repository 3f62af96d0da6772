"""Hierarchical PRIMA (`hprima`): partition, block models, glue, second level (architecture section 6.4;
HiPRIME (DAC 2002), Figure 2 steps A1, A2.1 and A3, eqs. (3), (8) and (9), section 3.4 Theorem 1).

Units are the core's: G in mS, C in fF (the inductor rows of C in nH), s in rad/ps; Y in mS.

Algorithm hprima(net, q, blocks, q_block = q):
 A1 (partition the circuit into blocks)
  1. Check the input: q, q_block and blocks whole numbers >= 1. The R/L graph of the net: its nodes but
     ground, an edge per pair of nodes joined by an R or an L (an element to ground adds none); a graph in
     more than one connected part fails naming each part. Its vertices for the bisection are the ports and
     the nodes that carry capacitance (the nodes that keep a row in eq. (1)); each group of capacitance-less
     nodes joined by R or L (a segment: a via, the node between a mesh segment's R and L) is merged into an
     edge of unit weight between every two vertices it touches, beside the unit edges between vertices joined
     by an R or an L. blocks above the vertex count fails.
  2. Recursive spectral bisection. A part of m vertices meant for b >= 2 blocks goes into b_1 = floor(b/2) and
     b - b_1 blocks, of m_1 = floor(m b_1 / b) and m - m_1 vertices (so at least one vertex a block). The
     vertices are ordered by their entries in the Fiedler vector of the part's graph Laplacian L = D - A (the
     eigenvector of its second least eigenvalue: scipy.sparse.linalg.eigsh, shift-invert about -1e-3, start
     vector sqrt(1 .. m)); its sign is set so that the first vertex by name with an entry off zero has a
     negative entry; entries within 1e-9 of the largest magnitude count as equal and are ordered by node name.
     The first m_1 vertices go to the first b_1 blocks. A part of two vertices (no eigsh for k = 2 of 2) has the
     Fiedler vector (-1, 1) in the order of names.
  3. Elements to blocks, each to exactly one. A segment goes whole to the lowest-numbered block among the
     vertices it touches, so no capacitance-less node becomes a common port and a mesh segment's R and L stay
     together. An R, L or C goes to the block of its nodes (ground aside; a segment's node counts in the
     segment's block); one whose nodes lie in two blocks to the lower-numbered (its other node becomes a
     common port); a K to the block of its two inductors (in two blocks: an error naming it). A block with no
     element fails.
  4. Common ports u_ij of eq. (8): the nodes touched by elements of two or more blocks, by name.
 A2.1 (a passive reduced model of each block)
  5. Block i as a Net: its elements, its ports the net's ports it touches (in the net's order), then the
     common ports it touches (by name). Stamp eq. (3) in port-node form (mna.stamp; capacitance-less internal
     nodes eliminated exactly). A block that cannot be stamped (an inductor cut between two of its ports, so
     no state carries its current at DC) fails naming the block and its ports.
  6. PRIMA at q_block (prima.py): G~_i, C~_i, B~_i. Figures per block: n_i, k_i (`unreduced` when
     k_i > n_i/4: reported, the block is still used, as the size rule holds on the final model),
     ||V_i^T V_i - I||_max, moment match; Theorem 1 (passivity.check_passivity) on each block model.
 A3 (glue as eq. (8))
  7. Unknowns z = [x~_1; ..; x~_N; u_c], u_c the common ports that are no port of the net (now internal);
     ports u = the net's ports. Each block model's whole pencil (ReducedModel.pencil: states, then ports) is
     added at its states and at its ports, so that a common port's row sums the blocks' port currents (KCL,
     the last row of eq. (8)). G_pp and C_pp of the blocks stay on u_c: a common port keeps its capacitance.
  8. C_zu = 0 (port-node form): a capacitance between a common port and a port of the net fails naming both.
     A common port whose row and column of C' are zero carries no state; such ports are eliminated exactly
     on G' as mna.py step 7 does: G'_rr <- G'_rr - G'_re G'_ee^-1 G'_er. A G'_ee that cannot be inverted
     (condition above 1e12) fails naming the nodes.
  9. The glued pencil G', C', B' of eq. (9) in port-node form (a mna.Pencil).
 A3 (second level, eq. (9))
 10. V' by the block Arnoldi of prima.py (its steps 2-4) on the glued pencil at order q, the net's ports as
     ports: an orthonormal basis of K_q(-G'^-1 C', G'^-1 B').
 11. Congruence with W = diag(V', I_p): G~' = V'^T G' V', C~' = V'^T C' V', B~' = V'^T B', G~'_px = G'_px V';
     G'_pp and C'_pp are kept, so the port rows stay exact. This is the final model.
 Checks (W5)
 12. Figures: the blocks, each block's nodes, elements, ports, common ports, n, k and `unreduced`; the common
     ports; the glued pencil's states and the common ports eliminated in step 8; the final model's k and n (n
     the states of the flat pencil of the net, for the k <= n/4 rule of section 5.2); ||V^T V - I||_max of the
     worst block and of the second level; the moment match of the worst block (against its pencil), of the
     final model against the glued pencil (first q block moments) and against the flat pencil (first
     min(q, q_block), reported); Theorem 1 on each block and on the final model; the seconds of A1, A2.1,
     the glue and the second level.
 13. Refusal (HierCheckError, the figures attached): a block model or the final model fails Theorem 1;
     ||V^T V - I||_max above 1e-10 at either level; the final model's first q block moments against the
     glued pencil's above 1e-8 relative. A block model whose G~_xx has a condition above 1e12 (congruence
     keeps passivity, not the rank of G~_xx: PRIMA at q = 1 on an RLC block) is refused before step 7, since
     G' of eq. (8) would be singular; its figures then hold the blocks only (the final k is None).

With q_block >= q the range of diag(V_1, .., V_N, I) holds the flat net's first q block moments, so step 10
spans flat PRIMA's Krylov space and the final model has flat PRIMA's Y(s) (compared in tests/test_hier.py).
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

ORTHONORMALITY_MAX = 1e-10      # section 6.4: ||V^T V - I||_max at both levels
MOMENT_MISMATCH_MAX = 1e-8      # the second level's first q block moments against the glued pencil's
FIEDLER_SHIFT = -1e-3           # shift-invert about a point below 0, so L - sigma I factors
FIEDLER_TIE_REL = 1e-9          # Fiedler entries this close (of the largest magnitude) are ordered by name
GLUE_CONDITION_MAX = 1e12       # G'_ee of a capacitance-less common port, step 8


class HierError(CircuitError):
    """An input hprima cannot take: a garbled argument, a partition that cannot be made, a glue that fails."""


class HierCheckError(RuntimeError):
    """The hierarchical model failed a check of step 13; it is refused. `figures` holds what was measured."""

    def __init__(self, message: str, figures: dict):
        super().__init__(message)
        self.figures = figures


@dataclass
class Partition:
    """Steps 1-4: the vertices and elements of each block and the common ports."""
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
    """Steps 7-9: the glued pencil of eq. (9) and the common ports it holds or eliminated."""
    pencil: Pencil
    eliminated: list[str]                  # common ports with no capacitance (step 8)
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


# ---- A1 ---------------------------------------------------------------------------------------------------
def partition(net: Net, blocks: int) -> Partition:
    """Steps 1-4 (the paper's step A1)."""
    blocks = _whole(blocks, "blocks", net.name)
    # Step 1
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
    is_vertex = np.array([n in port_set or n in capacitive for n in nodes])
    vertex_nodes = [n for n, v in zip(nodes, is_vertex) if v]
    if blocks > len(vertex_nodes):
        raise HierError("%s: hprima blocks = %d, above the %d nodes of the net that are ports or carry capacitance"
                        % (net.name, blocks, len(vertex_nodes)))
    vertex = {n: i for i, n in enumerate(vertex_nodes)}
    # segments: the groups of capacitance-less nodes joined by R or L, each with the vertices it touches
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
    pairs = {(vertex[nodes[a]], vertex[nodes[b]]) for a, b in links if is_vertex[a] and is_vertex[b]}
    for group in touches:
        group = sorted(group)
        pairs.update((group[i], group[j]) for i in range(len(group)) for j in range(i + 1, len(group)))
    adjacency = _graph(sorted(pairs), len(vertex_nodes))

    # Step 2
    groups = _bisect(np.arange(len(vertex_nodes)), blocks, adjacency)
    part = np.empty(len(vertex_nodes), dtype=np.int64)
    for b, members in enumerate(groups):
        part[members] = b
    seg_block = [int(min(part[v] for v in group)) for group in touches]
    home = {n: int(part[i]) for n, i in vertex.items()}
    home.update((n, seg_block[c]) for n, c in seg_of.items())

    # Step 3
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

    # Step 4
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
    """Step 2 on the vertices `members` (sorted by name) for b blocks; the groups in block order."""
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
        scale = float(np.max(np.abs(vec)))
        off = np.flatnonzero(np.abs(vec) > FIEDLER_TIE_REL * scale)
        if vec[off[0]] > 0:
            vec = -vec
        vec = vec / scale
    return np.round(vec / FIEDLER_TIE_REL).astype(np.int64)


def block_net(net: Net, part: Partition, b: int) -> Net:
    """Step 5: block b as a Net; its ports those of the partition (the first as `driver`)."""
    ports = part.ports[b]
    if not ports:
        raise HierError("%s: hprima block %d has no port (neither a port of the net nor a common port)"
                        % (net.name, b))
    return Net(name="%s_b%d" % (net.name, b), driver=ports[0], driver_cell="",
               sinks=[Sink(p, p, "", "") for p in ports[1:]], elements=list(part.elements[b]))


# ---- A3: glue ---------------------------------------------------------------------------------------------
def glue(net: Net, part: Partition, models: list[ReducedModel]) -> Glued:
    """Steps 7-9: eq. (8) from the block models; the glued pencil of eq. (9) with the net's ports as ports."""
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
    # Step 7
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
    # Step 8
    u = slice(K + nc, size)
    cross = np.argwhere(C[K:K + nc, u] != 0)
    if len(cross):
        i, j = cross[0]
        raise HierError("%s: capacitance between common port %s and port %s of the net; the glued pencil of eq. "
                        "(9) in port-node form needs C_zu = 0" % (net.name, internal_common[i], net_ports[j]))
    if np.any(C[:K, u] != 0):
        raise HierError("%s: a block model couples its states to the net's ports through C (C~_xp != 0)" % net.name)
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
    # Step 9
    nx = len(r_idx) - p
    x, pp = slice(0, nx), slice(nx, nx + p)
    kept_common = [c for i, c in enumerate(internal_common) if i not in set(no_cap)]
    states = ["b%d.x%d" % (b, j) for b, bm in enumerate(models) for j in range(bm.k)] + kept_common
    csr = sp.csr_matrix
    pencil = Pencil(net="%s glued" % net.name, Gxx=csr(Gr[x, x]), Cxx=csr(Cr[x, x]), B=csr(-Gr[x, pp]),
                    Gpx=csr(Gr[pp, x]), Gpp=csr(Gr[pp, pp]), Cpp=csr(Cr[pp, pp]), states=states, ports=net_ports,
                    eliminated=eliminated, recover=csr(recover), internal=list(internal_common))
    return Glued(pencil=pencil, eliminated=eliminated, internal_common=internal_common)


# ---- A3: second level -------------------------------------------------------------------------------------
def second_level(glued: Pencil, order: int, net_name: str, n_full: int) -> tuple[ReducedModel, int]:
    """Steps 10-11: PRIMA's block Arnoldi on the glued pencil, then the congruence of eq. (9). Returns the
    final model (its V the second level's basis) and the deflated column count."""
    V, deflated = _block_arnoldi(glued, order, "%s second level" % net_name)          # step 10
    Gxx = np.asarray(V.T @ (glued.Gxx @ V))                                            # step 11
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


# ---- the whole ----------------------------------------------------------------------------------------------
def hprima(net: Net, order: int, blocks: int, order_block: int | None = None) -> ReducedModel:
    """Steps 1-13: the hierarchical PRIMA model of the net (method "hprima"), or HierCheckError."""
    label = net.name
    order = _whole(order, "order q", label)
    q_block = order if order_block is None else _whole(order_block, "block order", label)
    flat = stamp(net)
    t0 = time.perf_counter()
    part = partition(net, blocks)                                                      # steps 1-4
    t1 = time.perf_counter()

    block_models, block_figs, refused = [], [], []                                     # steps 5-6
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
    built = [bf for bf in block_figs if not bf["refused"]]
    ortho_blocks = max((bf["orthonormality"] for bf in built), default=0.0)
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
    # Step 13, for the blocks
    failures = ["block %d fails Theorem 1: %s" % (bf["block"], "; ".join(bf["passivity_failures"]))
                for bf in built if not bf["passive"]]
    if not ortho_blocks <= ORTHONORMALITY_MAX:
        failures.append("block %d: ||V^T V - I||_max = %.3g, above %g" % (worst_block, ortho_blocks,
                                                                          ORTHONORMALITY_MAX))
    singular = [bf for bf in built if not bf["gxx_condition"] <= GXX_CONDITION_MAX]
    failures += refused
    if singular or refused:
        # congruence keeps passivity, not the rank of G~_xx (PRIMA at q = 1 on an RLC net); the glued G' of
        # eq. (8) would be singular, so there is no second level
        failures += [_singular_block(bf["block"], bf["gxx_condition"]) for bf in singular]
        figs.update(states=None, unreduced=None, orthonormality=None, moment_mismatch=None,
                    reduction_seconds=t2 - t0)
        raise HierCheckError("%s hprima q=%d blocks=%d refused: %s" % (label, order, part.count, "; ".join(failures)),
                             figs)

    glued = glue(net, part, block_models)                                              # steps 7-9
    t3 = time.perf_counter()
    model, deflated = second_level(glued.pencil, order, net.name, flat.size)          # steps 10-11
    t4 = time.perf_counter()

    # Step 12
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

    # Step 13, for the second level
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
    """A block model PRIMA refused, named by its block; a singular G~_xx in the words of step 13."""
    condition = exc.figures.get("gxx_condition")
    if condition is not None and not condition <= GXX_CONDITION_MAX:
        return _singular_block(block, condition)
    return "block %d: %s" % (block, exc)


def _ratio(least: float, scale: float) -> float:
    """A least eigenvalue over the largest magnitude; both are 0 for an empty matrix."""
    return least / scale if scale > 0 else 0.0
