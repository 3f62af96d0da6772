"""The MNA pencil of a net in port-node form, eq. (1) of the HiPRIME paper.

G is in mS, C in fF, H in nH, s in rad/ps, port voltages u in V, and port and inductor currents in mA. The
states are x = [v_i; i_L], one current per inductor from its first node to its second, and u follows
Net.ports. Over all nodes G = [N E; -E^T 0] and C = [Q 0; 0 H]. With the port rows and columns kept apart,

    [G_xx G_xp; G_px G_pp] [x; u] + [C_xx 0; 0 C_pp] d/dt [x; u] = [0; i_p],

so G_xx x + C_xx dx/dt = B u with B = -G_xp, and the ports see Y(s) = G_pp + s C_pp + G_px (G_xx + s C_xx)^-1 B.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
from scipy.sparse.csgraph import connected_components

from .circuit import GROUND, CircuitError, Net
from .factor import PIVOT_REL, sparse_lu


def _names(items, limit: int = 8) -> str:
    items = list(items)
    text = ", ".join(items[:limit])
    return text + (" and %d more" % (len(items) - limit) if len(items) > limit else "")


@dataclass(eq=False)
class Pencil:
    """Eq. (1) of the HiPRIME paper in port-node form, as scipy.sparse CSR matrices."""
    net: str
    Gxx: sp.csr_matrix
    Cxx: sp.csr_matrix
    B: sp.csr_matrix                 # -G_xp
    Gpx: sp.csr_matrix
    Gpp: sp.csr_matrix
    Cpp: sp.csr_matrix
    states: list[str]                # kept internal nodes, then "i(Lname)"
    ports: list[str]                 # Net.ports
    eliminated: list[str]            # internal nodes with no capacitance, in the net's order
    recover: sp.csr_matrix           # v_eliminated = recover @ [x; u]
    internal: list[str]              # every internal node, in the net's order
    _lu: dict = field(default_factory=dict, repr=False)

    @property
    def size(self) -> int:
        return self.Gxx.shape[0]

    def _factor(self, s: complex):
        if s not in self._lu:
            # keep the factor of G_xx and of the last s only
            for key in [key for key in self._lu if key != 0]:
                del self._lu[key]
            if s == 0:
                self._lu[s] = sparse_lu(self.Gxx, "%s: G_xx of eq. (1)" % self.net)
            else:
                self._lu[s] = sparse_lu(self.Gxx.astype(complex) + s * self.Cxx,
                                        "%s: G_xx + s C_xx at s = %s rad/ps" % (self.net, s))
        return self._lu[s]

    def _port_vector(self, u) -> np.ndarray:
        u = np.asarray(u)
        if u.shape[0] != len(self.ports):
            raise ValueError("%s: %d port values for %d ports" % (self.net, u.shape[0], len(self.ports)))
        return u

    def response(self, u, s: complex = 0.0) -> np.ndarray:
        """x = (G_xx + s C_xx)^-1 B u: the states for port voltages u (V) at s (rad/ps)."""
        u = self._port_vector(u)
        if self.size == 0:
            return np.zeros((0,) + u.shape[1:], dtype=np.result_type(u, s))
        rhs = np.asarray(self.B @ u)
        lu = self._factor(s)
        if s == 0 and np.iscomplexobj(rhs):
            return lu.solve(rhs.real) + 1j * lu.solve(rhs.imag)
        return lu.solve(rhs.astype(complex) if s != 0 else rhs.astype(float))

    def admittance(self, s: complex) -> np.ndarray:
        """Dense Y(s) = G_pp + s C_pp + G_px (G_xx + s C_xx)^-1 B in mS, s in rad/ps."""
        y = (self.Gpp + s * self.Cpp).toarray().astype(complex)
        if self.size:
            y += self.Gpx @ self.response(np.eye(len(self.ports)), s)
        return y

    def voltages(self, u, s: complex = 0.0) -> dict[str, complex]:
        """Every node but ground (ports, then internal nodes in the net's order) for port voltages u at s."""
        u = self._port_vector(np.asarray(u))
        x = self.response(u, s)
        out = dict(zip(self.ports, u))
        kept = dict(zip(self.states, x))
        v_e = self.recover @ np.concatenate([x, u]) if self.eliminated else []
        kept.update(zip(self.eliminated, v_e))
        out.update((n, kept[n]) for n in self.internal)
        return out

    def dc_voltages(self, u) -> dict[str, float]:
        """Node voltages (V) at DC for port voltages u (V)."""
        return {n: float(np.real(v)) for n, v in self.voltages(np.asarray(u, dtype=float), 0.0).items()}

    def moments(self, count: int) -> np.ndarray:
        """m_0 .. m_{count-1} of (G_xx + s C_xx)^-1 B, shape (count, states, ports); m_j per V, times ps^j."""
        out = np.empty((count, self.size, len(self.ports)))
        if count == 0 or self.size == 0:
            return out
        lu = self._factor(0.0)
        out[0] = lu.solve(self.B.toarray())
        for j in range(1, count):
            out[j] = -lu.solve(self.Cxx @ out[j - 1])
        return out

    def node_moments(self, m: np.ndarray, nodes) -> dict[str, np.ndarray]:
        """The moments m_0 .. m_{K-1} (moments(K)) of each named node's voltage for a unit voltage at the first
        port: a state's from m, an eliminated node's by `recover` (the port vector is that unit at k = 0 and
        zero after). A node that is neither raises KeyError naming it."""
        index = {name: i for i, name in enumerate(self.states)}
        eliminated = {name: i for i, name in enumerate(self.eliminated)}
        count = m.shape[0]
        e_moments = None
        out = {}
        for node in nodes:
            if node in index:
                out[node] = m[:, index[node], 0].copy()
            elif node in eliminated:
                if e_moments is None:
                    u = np.zeros((count, len(self.ports)))
                    u[0, 0] = 1.0
                    e_moments = np.array([self.recover @ np.concatenate([m[k][:, 0], u[k]]) for k in range(count)])
                out[node] = e_moments[:, eliminated[node]].copy()
            else:
                raise KeyError(node)
        return out


def stamp(net: Net) -> Pencil:
    """The pencil of `net` with its capacitance-less nodes eliminated exactly on G (Schur complement).

    A net the pencil cannot hold raises CircuitError: a node with no DC path to a port or ground, a loop of
    inductors, a capacitor from a port to an internal node, or a singular inductance or capacitance block.
    """
    # net and couplings
    net.check()
    ports = net.ports
    if GROUND in ports:
        raise CircuitError("%s: ground is named as a port" % net.name)
    inductors = net.by_kind("L")
    l_index = {e.name: j for j, e in enumerate(inductors)}
    # |k| < 1, two distinct inductors, one K per pair: Element and Net.check refuse the rest
    couplings = net.by_kind("K")

    # capacitors, with C_xp = 0
    port_set = set(ports)
    nodes = net.nodes()
    internal = [n for n in nodes if n not in port_set]
    resistors = net.by_kind("R")
    capacitors = [e for e in net.by_kind("C") if e.value > 0]
    for e in capacitors:
        ends = (e.a in port_set, e.b in port_set)
        if GROUND not in (e.a, e.b) and ends[0] != ends[1]:
            port, node = (e.a, e.b) if ends[0] else (e.b, e.a)
            raise CircuitError("%s: capacitor %s joins port %s and internal node %s (eq. (1) in port-node form "
                               "needs C_xp = 0)" % (net.name, e.name, port, node))

    # DC paths and inductor loops, with the ports and ground as one vertex ni
    ni, nl, npt = len(internal), len(inductors), len(ports)
    vertex = {n: i for i, n in enumerate(internal)}
    vertex.update((p, ni) for p in ports)
    vertex[GROUND] = ni
    if ni:
        a = np.array([vertex[e.a] for e in resistors + inductors], dtype=np.int64)
        b = np.array([vertex[e.b] for e in resistors + inductors], dtype=np.int64)
        graph = sp.coo_matrix((np.ones(len(a)), (a, b)), shape=(ni + 1, ni + 1))
        _, label = connected_components(graph, directed=False)
        floating = [internal[i] for i in np.flatnonzero(label[:ni] != label[ni])]
        if floating:
            raise CircuitError("%s: node %s has no DC path (through R or L) to a port or ground; G_xx would be "
                               "singular" % (net.name, _names(floating)))
    _check_inductor_loops(net.name, inductors, vertex)

    # stamp over [internal nodes; inductor currents; ports], ground -1
    full = {n: i for i, n in enumerate(internal)}
    full.update((p, ni + nl + j) for j, p in enumerate(ports))
    full[GROUND] = -1
    n_all = ni + nl + npt
    g_rows, g_cols, g_vals = [], [], []
    c_rows, c_cols, c_vals = [], [], []

    def two_terminal(rows, cols, vals, elems, value):
        if not elems:
            return
        ia = np.array([full[e.a] for e in elems])
        ib = np.array([full[e.b] for e in elems])
        v = np.array([value(e) for e in elems], dtype=float)
        for r, c, sign in ((ia, ia, 1.0), (ib, ib, 1.0), (ia, ib, -1.0), (ib, ia, -1.0)):
            keep = (r >= 0) & (c >= 0)
            rows.append(r[keep])
            cols.append(c[keep])
            vals.append(sign * v[keep])

    two_terminal(g_rows, g_cols, g_vals, resistors, lambda e: 1.0 / e.value)
    two_terminal(c_rows, c_cols, c_vals, capacitors, lambda e: e.value)
    if nl:
        ia = np.array([full[e.a] for e in inductors])
        ib = np.array([full[e.b] for e in inductors])
        k = ni + np.arange(nl)
        for r, c, val in ((ia, k, 1.0), (ib, k, -1.0), (k, ia, -1.0), (k, ib, 1.0)):
            keep = (r >= 0) & (c >= 0)
            g_rows.append(r[keep])
            g_cols.append(c[keep])
            g_vals.append(np.full(keep.sum(), val))
        c_rows.append(k)
        c_cols.append(k)
        c_vals.append(np.array([e.value for e in inductors], dtype=float))
    if couplings:
        k1 = np.array([ni + l_index[e.a] for e in couplings])
        k2 = np.array([ni + l_index[e.b] for e in couplings])
        m = np.array([e.value * math.sqrt(inductors[l_index[e.a]].value * inductors[l_index[e.b]].value)
                      for e in couplings])
        c_rows += [k1, k2]
        c_cols += [k2, k1]
        c_vals += [m, m]

    def assemble(rows, cols, vals):
        if not rows:
            return sp.csr_matrix((n_all, n_all))
        return sp.coo_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))),
                             shape=(n_all, n_all)).tocsr()

    G, C = assemble(g_rows, g_cols, g_vals), assemble(c_rows, c_cols, c_vals)

    # H positive definite
    _check_inductance(net.name, inductors, couplings, l_index, C[ni:ni + nl, ni:ni + nl])

    # nodes with no capacitance carry no state
    has_cap = np.zeros(ni, dtype=bool)
    for e in capacitors:
        for n in (e.a, e.b):
            if n in vertex and vertex[n] < ni:
                has_cap[vertex[n]] = True
    e_idx = np.flatnonzero(~has_cap)
    x_nodes = np.flatnonzero(has_cap)
    r_idx = np.concatenate([x_nodes, ni + np.arange(nl), ni + nl + np.arange(npt)]).astype(np.int64)
    n_x = len(x_nodes) + nl

    # eliminate them on G; C_er = 0 leaves C_rr unchanged
    G_rr = G[r_idx][:, r_idx]
    if len(e_idx):
        recover = _schur_recovery(net.name, G, e_idx, r_idx, resistors, full, internal)
        G_rr = (G_rr + G[r_idx][:, e_idx] @ recover).tocsr()
        G_rr.eliminate_zeros()
    else:
        recover = sp.csr_matrix((0, len(r_idx)))
    C_rr = C[r_idx][:, r_idx].tocsr()

    # Q positive definite
    grounded = {n for e in capacitors if GROUND in (e.a, e.b) for n in (e.a, e.b)}
    _check_capacitance(net.name, C_rr[:len(x_nodes), :len(x_nodes)], [internal[i] for i in x_nodes], grounded)

    # states and ports
    x, p = slice(0, n_x), slice(n_x, n_x + npt)
    states = [internal[i] for i in x_nodes] + ["i(%s)" % e.name for e in inductors]
    return Pencil(net=net.name, Gxx=G_rr[x, x].tocsr(), Cxx=C_rr[x, x].tocsr(), B=(-G_rr[x, p]).tocsr(),
                  Gpx=G_rr[p, x].tocsr(), Gpp=G_rr[p, p].tocsr(), Cpp=C_rr[p, p].tocsr(), states=states,
                  ports=list(ports), eliminated=[internal[i] for i in e_idx], recover=recover.tocsr(),
                  internal=internal)


def _check_inductor_loops(name: str, inductors, vertex) -> None:
    """Union-find over the inductors; an inductor joining two vertices already joined closes a loop."""
    parent: dict[int, int] = {}
    adjacent: dict[int, list] = {}

    def root(v):
        while parent.setdefault(v, v) != v:
            parent[v] = parent[parent[v]]
            v = parent[v]
        return v

    for e in inductors:
        va, vb = vertex[e.a], vertex[e.b]
        if root(va) == root(vb):
            path = [e.name] + _forest_path(adjacent, va, vb)
            raise CircuitError("%s: inductors %s form a loop (ports and ground taken as one node); its current "
                               "is free at DC and G_xx would be singular" % (name, _names(path)))
        parent[root(va)] = root(vb)
        adjacent.setdefault(va, []).append((vb, e.name))
        adjacent.setdefault(vb, []).append((va, e.name))


def _forest_path(adjacent, start, goal) -> list[str]:
    """Names of the inductors on the path from start to goal in the inductor forest."""
    if start == goal:
        return []
    came = {start: None}
    queue = [start]
    while queue:
        v = queue.pop()
        for w, elem in adjacent.get(v, ()):
            if w not in came:
                came[w] = (v, elem)
                queue.append(w)
    path = []
    v = goal
    while came[v] is not None:
        v, elem = came[v]
        path.append(elem)
    return path[::-1]


def _check_inductance(name, inductors, couplings, l_index, H) -> None:
    """H positive definite: a Cholesky factorisation per group of inductors joined by K."""
    if not couplings:
        return
    nl = len(inductors)
    a = np.array([l_index[e.a] for e in couplings])
    b = np.array([l_index[e.b] for e in couplings])
    _, label = connected_components(sp.coo_matrix((np.ones(len(a)), (a, b)), shape=(nl, nl)), directed=False)
    for members, blocks in _blocks(H, label):
        if members.shape[1] == 1:
            continue
        try:
            np.linalg.cholesky(blocks)
        except np.linalg.LinAlgError:
            for group, block in zip(members, blocks):
                try:
                    np.linalg.cholesky(block)
                except np.linalg.LinAlgError:
                    inside = set(group.tolist())
                    ks = [e.name for e in couplings if l_index[e.a] in inside]
                    raise CircuitError("%s: the inductance block of %s (coupled by %s) is not positive definite"
                                       % (name, _names(inductors[i].name for i in sorted(inside)), _names(ks))
                                       ) from None


def _blocks(matrix, label: np.ndarray):
    """Per group size k: the members of each group of that size (m, k) and their dense diagonal blocks
    (m, k, k) of a matrix with no entry between two groups."""
    sizes = np.bincount(label)
    order = np.argsort(label, kind="stable")
    starts = np.concatenate([[0], np.cumsum(sizes)[:-1]])
    local = np.empty(len(label), dtype=np.int64)
    local[order] = np.arange(len(label)) - starts[label[order]]
    coo = sp.coo_matrix(matrix)
    for k in np.unique(sizes):
        groups = np.flatnonzero(sizes == k)
        slot = np.full(len(sizes), -1)
        slot[groups] = np.arange(len(groups))
        members = order[starts[groups][:, None] + np.arange(k)]
        blocks = np.zeros((len(groups), k, k))
        mine = slot[label[coo.row]] >= 0
        np.add.at(blocks, (slot[label[coo.row[mine]]], local[coo.row[mine]], local[coo.col[mine]]), coo.data[mine])
        yield members, blocks


def _schur_recovery(name, G, e_idx, r_idx, resistors, full, internal) -> sp.csr_matrix:
    """-N_ee^-1 G_er; N_ee is block diagonal over the groups of eliminated nodes joined by resistors."""
    ne = len(e_idx)
    position = np.full(G.shape[0], -1)
    position[e_idx] = np.arange(ne)
    # each group needs a resistor to a node with capacitance, a port or ground
    anchored = np.zeros(ne, dtype=bool)
    for e in resistors:
        ia, ib = full[e.a], full[e.b]
        pa = position[ia] if ia >= 0 else -1
        pb = position[ib] if ib >= 0 else -1
        if pa >= 0 and pb < 0:
            anchored[pa] = True
        if pb >= 0 and pa < 0:
            anchored[pb] = True
    N_ee = G[e_idx][:, e_idx].tocsr()
    n_groups, label = connected_components(N_ee, directed=False)
    group_anchored = np.zeros(n_groups, dtype=bool)
    np.logical_or.at(group_anchored, label, anchored)
    if not group_anchored.all():
        lost = [internal[e_idx[i]] for i in np.flatnonzero(~group_anchored[label])]
        raise CircuitError("%s: node %s has no capacitance and no resistor path to a node with capacitance, a "
                           "port or ground; it cannot be eliminated on G" % (name, _names(lost)))
    rows, cols, vals = [], [], []
    for members, blocks in _blocks(N_ee, label):
        k = members.shape[1]
        rows.append(np.repeat(members, k, axis=1).ravel())
        cols.append(np.tile(members, (1, k)).ravel())
        vals.append(_checked_inverse(name, blocks, [internal[e_idx[i]] for i in members[:, 0]]).ravel())
    N_inv = sp.coo_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))), shape=(ne, ne))
    return sp.csr_matrix(-(N_inv.tocsr() @ G[e_idx][:, r_idx].tocsr()))


def _checked_inverse(name, blocks: np.ndarray, first_nodes: list[str]) -> np.ndarray:
    """Inverses of a stack of blocks of G, refused where a block is singular to working precision."""
    condition = np.linalg.cond(blocks)
    bad = np.flatnonzero(~(condition <= 1.0 / PIVOT_REL))
    if bad.size:
        i = int(bad[0])
        raise CircuitError("%s: G on the capacitance-less nodes with %s is singular (condition %.3g), so they "
                           "cannot be eliminated" % (name, first_nodes[i], condition[i]))
    inverse = np.linalg.inv(blocks)
    if not np.all(np.isfinite(inverse)):
        raise CircuitError("%s: G on the capacitance-less nodes has an inverse that is not finite" % name)
    return inverse


def _check_capacitance(name, Q, nodes, grounded) -> None:
    """Every node with capacitance reaches ground through capacitors (Q of eq. (1) positive definite)."""
    if not nodes:
        return
    _, label = connected_components(Q, directed=False)
    reaches = np.zeros(label.max() + 1, dtype=bool)
    np.logical_or.at(reaches, label, np.array([n in grounded for n in nodes]))
    lost = [nodes[i] for i in np.flatnonzero(~reaches[label])]
    if lost:
        raise CircuitError("%s: node %s reaches ground through no capacitor; C_xx would be singular"
                           % (name, _names(lost)))
