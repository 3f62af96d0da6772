"""Hierarchical PRIMA of reduce/hier.py (HiPRIME, Figure 2 and eqs. (8)-(9)) on the cases and hand nets."""
import json
import random
import shutil
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg as sla

from wirereduce.circuit import Element, Net, Sink
from wirereduce.mna import stamp
from wirereduce.reduce import build, hier
from wirereduce.reduce.hier import (HierCheckError, HierError, Partition, block_net, glue, hprima, orthonormality,
                                    partition, pencil_moments, second_level)
from wirereduce.reduce.model import moment_mismatch
from wirereduce.reduce.passivity import PassivityResult, check_passivity
from wirereduce.reduce.prima import PrimaError, prima
from wirereduce.spef import read_spef

CASES = Path(__file__).resolve().parent / "cases"
RC_CASES = ("ht2", "br1")
_NETS: dict = {}


def case_net(case):
    if case not in _NETS:
        net = read_spef(CASES / case / "net.spef")
        _NETS[case] = (net, stamp(net))
    return _NETS[case]


def rel_error(a, b):
    return float(np.max(np.abs(a - b)) / np.max(np.abs(b)))


def slowest_pole(p):
    lam = sla.eigvals(-p.Gxx.toarray(), p.Cxx.toarray())
    return float(np.min(np.abs(lam[np.isfinite(lam)])))


def chain(n_nodes, name="lad", sink=True, cap_at=None):
    """drv:GCLK -R- lad:1 -R- .. lad:n [-R- s0:CLK]; a capacitor at every node (cap_at: only at those nodes)."""
    el, prev = [], "drv:GCLK"
    nodes = ["drv:GCLK"]
    for i in range(1, n_nodes + 1):
        node = "%s:%d" % (name, i)
        el.append(Element("R", "R%d" % i, prev, node, 0.1 * i))
        nodes.append(node)
        prev = node
    sinks = []
    if sink:
        el.append(Element("R", "Rs", prev, "s0:CLK", 0.5))
        nodes.append("s0:CLK")
        sinks.append(Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK"))
    for i, node in enumerate(nodes):
        if cap_at is None or node in cap_at:
            el.append(Element("C", "C%d" % i, node, "0", 1.0 + 0.1 * i))
    return Net(name, "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=sinks, elements=el)


def exact_block_models(net, part):
    """Block models whose Krylov space is invariant (q past the step where a block keeps no column), so each
    has its block's Y(s) at every s."""
    out = []
    for b in range(part.count):
        p = stamp(block_net(net, part, b))
        m = prima(p, p.size + 1)
        assert rel_error(m.admittance(3.0j), p.admittance(3.0j)) <= 1e-10
        out.append(m)
    return out


# partition (HiPRIME step A1)
def test_one_block_is_the_net_itself_and_gives_prima_of_the_net():
    net, flat = case_net("ht2")
    part = partition(net, 1)
    assert part.count == 1 and part.common == [] and part.ports == [net.ports]
    assert [e.name for e in part.elements[0]] == [e.name for e in net.elements]
    for q in (1, 2):
        h, p = hprima(net, q, 1), prima(flat, q)
        assert h.k == p.k and h.figures["n"] == p.n_full == flat.size
        for s in (0.0, 0.01j, 0.3j, 3.0j):
            assert rel_error(h.admittance(s), p.admittance(s)) <= 1e-10, (q, s)
        assert moment_mismatch(h.moments(2 * q), p.moments(2 * q)) <= 1e-10


def test_spectral_bisection_of_a_chain_cuts_it_into_contiguous_runs():
    net = chain(7, sink=False)                      # 8 vertices: drv:GCLK, lad:1 .. lad:7 (names sort as the chain)
    assert partition(net, 2).nodes == [["drv:GCLK", "lad:1", "lad:2", "lad:3"], ["lad:4", "lad:5", "lad:6", "lad:7"]]
    assert partition(net, 4).nodes == [["drv:GCLK", "lad:1"], ["lad:2", "lad:3"], ["lad:4", "lad:5"],
                                       ["lad:6", "lad:7"]]
    three = partition(chain(8, sink=False), 3)     # 9 vertices: 3, then the other 6 halved
    assert three.nodes == [["drv:GCLK", "lad:1", "lad:2"], ["lad:3", "lad:4", "lad:5"], ["lad:6", "lad:7", "lad:8"]]
    # a cut R goes to the lower-numbered block; its other node is the common port
    two = partition(net, 2)
    assert two.common == ["lad:4"] and "R4" in [e.name for e in two.elements[0]]
    assert two.ports == [["drv:GCLK", "lad:4"], ["lad:4"]]


def twin_net(twin_a, twin_b):
    """drv - t:a - {twin_a, twin_b} - t:c - t:d - s0: the twins have equal Fiedler entries."""
    el = []
    for i, (a, b) in enumerate([("drv:GCLK", "t:a"), ("t:a", twin_a), ("t:a", twin_b), (twin_a, "t:c"),
                                (twin_b, "t:c"), ("t:c", "t:d"), ("t:d", "s0:CLK")]):
        el.append(Element("R", "R%d" % i, a, b, 0.1))
    for i, n in enumerate(["drv:GCLK", "t:a", twin_a, twin_b, "t:c", "t:d", "s0:CLK"]):
        el.append(Element("C", "C%d" % i, n, "0", 1.0))
    return Net("t", "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK")],
               elements=el)


@pytest.mark.parametrize("twins,left", [(("t:p", "t:q"), "t:p"), (("t:z", "t:q"), "t:q")])
def test_a_tie_in_the_fiedler_vector_is_broken_by_node_name(twins, left):
    part = partition(twin_net(*twins), 2)          # 7 vertices, 3 to the left: drv, t:a and one twin
    right = [t for t in twins if t != left][0]
    assert part.nodes[0] == sorted(["drv:GCLK", "t:a", left])
    assert right in part.nodes[1]


def test_blocks_up_to_the_vertex_count_and_one_past_it():
    net = chain(4)                                  # 6 vertices, each with its capacitor
    part = partition(net, 6)
    assert [len(n) for n in part.nodes] == [1] * 6
    with pytest.raises(HierError, match="blocks = 7, above the 6 nodes of the net that are ports or carry capacitance"):
        partition(net, 7)


def test_a_disconnected_rl_graph_fails_naming_its_parts():
    net = chain(3)
    net.elements = [e for e in net.elements if e.name != "R2"]     # lad:1 | lad:2: two parts, each with a port
    stamp(net)                                      # the flat pencil itself can be stamped
    with pytest.raises(HierError, match=r"2 connected parts, \{drv:GCLK, lad:1\}; \{lad:2, lad:3, s0:CLK\}"):
        partition(net, 2)


@pytest.mark.parametrize("case", ["ht2", "br1", "mesh2"])
def test_the_partition_is_the_same_twice_and_with_the_elements_in_another_order(case):
    net, _ = case_net(case)

    def summary(p):
        return ([sorted(e.name for e in blk) for blk in p.elements], p.common, p.ports, p.nodes)

    first = summary(partition(net, 4))
    assert summary(partition(net, 4)) == first
    shuffled = list(net.elements)
    random.Random(7).shuffle(shuffled)
    other = Net(net.name, net.driver, net.driver_cell, sinks=net.sinks, elements=shuffled)
    assert summary(partition(other, 4)) == first


@pytest.mark.parametrize("case", ["ht2", "br1", "mesh2"])
@pytest.mark.parametrize("blocks", [2, 4])
def test_each_element_lies_in_one_block_and_a_node_of_two_blocks_is_a_common_port(case, blocks):
    net, _ = case_net(case)
    part = partition(net, blocks)
    names = [e.name for blk in part.elements for e in blk]
    assert sorted(names) == sorted(e.name for e in net.elements) and len(set(names)) == len(names)
    touched: dict = {}
    for b, blk in enumerate(part.elements):
        for e in blk:
            for n in (e.a, e.b):
                if n != "0":
                    touched.setdefault(n, set()).add(b)
    assert part.common == sorted(n for n, bs in touched.items() if len(bs) > 1) and part.common
    for b in range(blocks):
        mine = {n for n, bs in touched.items() if b in bs}
        assert part.ports[b] == [p for p in net.ports if p in mine] + [c for c in part.common
                                                                        if c in mine and c not in net.ports]
    # no capacitance-less node (a mesh segment's middle) is a common port
    capacitive = {n for e in net.by_kind("C") if e.value > 0 for n in (e.a, e.b)}
    assert all(c in capacitive or c in net.ports for c in part.common)


def test_a_k_across_two_blocks_fails_naming_it():
    net = chain(6)
    net.elements += [Element("L", "La", "lad:1", "x:1", 0.01), Element("C", "Cxa", "x:1", "0", 0.5),
                     Element("L", "Lb", "lad:6", "x:2", 0.01), Element("C", "Cxb", "x:2", "0", 0.5),
                     Element("K", "K1", "La", "Lb", 0.3)]
    with pytest.raises(HierError, match="K1 couples La \\(block 0\\) and Lb \\(block 1\\)"):
        partition(net, 2)
    assert partition(net, 1).count == 1


@pytest.mark.parametrize("kwargs,message", [
    (dict(order=0, blocks=2), "order q = 0; it must be at least 1"),
    (dict(order=1.5, blocks=2), "order q = 1.5 is not a whole number"),
    (dict(order=1, blocks=0), "blocks = 0; it must be at least 1"),
    (dict(order=1, blocks=True), "blocks = True is not a whole number"),
    (dict(order=1, blocks=2, order_block=0), "block order = 0; it must be at least 1"),
])
def test_garbled_arguments_fail(kwargs, message):
    with pytest.raises(HierError, match=message):
        hprima(chain(6), **kwargs)


# block models and glue, eq. (8)
@pytest.mark.parametrize("case", ["ht2", "br1", "mesh2"])
def test_glued_exact_block_models_give_the_flat_net_at_every_s(case):
    # eq. (8) loses nothing when each block model spans its block's whole state space
    net, flat = case_net(case)
    part = partition(net, 4)
    glued = glue(net, part, exact_block_models(net, part))
    for s in (0.0, 0.01j, 0.3j, 3.0j, 30.0j):
        assert rel_error(glued.pencil.admittance(s), flat.admittance(s)) <= 1e-9, s


def test_a_common_port_keeps_its_capacitance_in_the_glued_pencil():
    net = chain(7, sink=False)
    part = partition(net, 2)
    assert part.common == ["lad:4"]
    glued = glue(net, part, exact_block_models(net, part)).pencil
    j = glued.states.index("lad:4")
    cap = sum(e.value for e in net.by_kind("C") if "lad:4" in (e.a, e.b))
    assert glued.Cxx[j, j] == pytest.approx(cap, rel=1e-15)


def split_by_hand(net, left_names):
    """A Partition of two blocks: elements named in left_names to block 0, the rest to block 1."""
    left = [e for e in net.elements if e.name in left_names]
    right = [e for e in net.elements if e.name not in left_names]
    nodes = [{n for e in blk for n in (e.a, e.b) if n != "0"} for blk in (left, right)]
    common = sorted(nodes[0] & nodes[1])
    ports = [[p for p in net.ports if p in nodes[b]] + [c for c in common if c not in net.ports] for b in (0, 1)]
    return Partition(net=net.name, nodes=[sorted(n) for n in nodes], elements=[left, right], common=common,
                     ports=ports)


def test_a_capacitance_less_common_port_is_eliminated_exactly():
    net = chain(6, cap_at={"drv:GCLK", "lad:1", "lad:2", "lad:4", "lad:5", "lad:6", "s0:CLK"})   # lad:3 has none
    part = split_by_hand(net, {"R1", "R2", "R3", "C0", "C1", "C2"})
    assert part.common == ["lad:3"]
    glued = glue(net, part, exact_block_models(net, part))
    assert glued.eliminated == ["lad:3"] and "lad:3" not in glued.pencil.states
    flat = stamp(net)
    for s in (0.0, 0.05j, 2.0j):
        assert rel_error(glued.pencil.admittance(s), flat.admittance(s)) <= 1e-10, s
    assert glued.pencil.dc_voltages([1.0, 0.0])["lad:3"] == pytest.approx(flat.dc_voltages([1.0, 0.0])["lad:3"])


@pytest.mark.parametrize("cond,fails", [(0.5e12, False), (2e12, True)])
def test_the_glue_condition_limit_on_a_capacitance_less_common_port(monkeypatch, cond, fails):
    net = chain(6, cap_at={"drv:GCLK", "lad:1", "lad:2", "lad:4", "lad:5", "lad:6", "s0:CLK"})
    part = split_by_hand(net, {"R1", "R2", "R3", "C0", "C1", "C2"})
    models = exact_block_models(net, part)
    monkeypatch.setattr(hier.np.linalg, "cond", lambda a: cond)
    if fails:
        with pytest.raises(HierError, match="common port lad:3 has no capacitance .* \\(condition 2e\\+12\\)"):
            glue(net, part, models)
    else:
        assert glue(net, part, models).eliminated == ["lad:3"]


def test_an_inductor_cut_between_two_ports_of_a_block_fails_naming_the_block():
    # drv - lad:1 - s1:CLK =L= lad:3 - lad:4 - s0:CLK: the cut L goes to block 0 with s1:CLK (a port of the net)
    # and lad:3 (a common port) at its ends; no state carries its current at DC
    el = [Element("R", "R1", "drv:GCLK", "lad:1", 0.1), Element("R", "R2", "lad:1", "s1:CLK", 0.1),
          Element("L", "L1", "s1:CLK", "lad:3", 0.01), Element("R", "R3", "lad:3", "lad:4", 0.1),
          Element("R", "R4", "lad:4", "s0:CLK", 0.1)]
    el += [Element("C", "C%d" % i, n, "0", 1.0) for i, n in enumerate(["drv:GCLK", "lad:1", "s1:CLK", "lad:3",
                                                                        "lad:4", "s0:CLK"])]
    net = Net("lc", "drv:GCLK", "ICGx2_ASAP7_75t_SL", elements=el,
              sinks=[Sink(n, n[:2], "DFFHQNx1_ASAP7_75t_R", "CLK") for n in ("s0:CLK", "s1:CLK")])
    stamp(net)
    assert partition(net, 2).ports[0] == ["drv:GCLK", "s1:CLK", "lad:3"]
    with pytest.raises(HierError, match="hprima block 0 \\(ports drv:GCLK, s1:CLK, lad:3\\) cannot be stamped: "
                                        "lc_b0: inductors L1 form a loop"):
        hprima(net, 1, 2)


def test_a_block_with_no_port_fails():
    net = chain(3)
    part = Partition(net=net.name, nodes=[["x"]], elements=[list(net.elements)], common=[], ports=[[]])
    with pytest.raises(HierError, match="hprima block 0 has no port"):
        block_net(net, part, 0)


def test_a_capacitance_less_common_port_between_two_inductors_fails_naming_it():
    # G' of eq. (8) is zero on a node joined only by inductors: nothing to eliminate it with
    el = [Element("R", "R1", "drv:GCLK", "n:1", 0.2), Element("C", "C1", "n:1", "0", 1.0),
          Element("L", "L1", "n:1", "n:2", 0.01), Element("L", "L2", "n:2", "n:3", 0.01),
          Element("C", "C3", "n:3", "0", 1.0), Element("R", "R3", "n:3", "s0:CLK", 0.2),
          Element("C", "Cs", "s0:CLK", "0", 0.3), Element("C", "Cd", "drv:GCLK", "0", 0.3)]
    net = Net("lc", "drv:GCLK", "ICGx2_ASAP7_75t_SL", sinks=[Sink("s0:CLK", "s0", "DFFHQNx1_ASAP7_75t_R", "CLK")],
              elements=el)
    part = split_by_hand(net, {"R1", "C1", "L1", "Cd"})
    assert part.common == ["n:2"]
    with pytest.raises(HierError, match="common port n:2 has no capacitance and G' of eq. \\(8\\) cannot be "
                                        "inverted on it"):
        glue(net, part, exact_block_models(net, part))


def test_a_capacitance_between_a_common_port_and_a_net_port_fails_naming_both():
    net = chain(4)
    net.elements.append(Element("C", "Cx", "lad:2", "drv:GCLK", 0.1))
    part = split_by_hand(net, {"R1", "R2", "C0", "C1", "Cx"})
    assert part.common == ["lad:2"]
    with pytest.raises(HierError, match="capacitance between common port lad:2 and port drv:GCLK of the net"):
        glue(net, part, exact_block_models(net, part))


def test_an_unreduced_block_is_reported_and_still_used():
    net, flat = case_net("ht2")
    m = hprima(net, 2, 4)
    f = m.figures
    blocks = f["block_figures"]
    assert [b["block"] for b in blocks if 4 * b["k"] > b["n"]] == f["block_unreduced"] != []
    inside = [c for c in f["common_ports"] if c not in net.ports]            # drv:GCLK is common here too
    assert len(inside) < len(f["common_ports"])
    assert f["glued_states"] == sum(b["k"] for b in blocks) + len(inside) - len(f["glued_eliminated"])
    s = 0.01j * slowest_pole(flat)
    assert rel_error(m.admittance(s), flat.admittance(s)) <= 1e-8


def test_figures_name_both_levels():
    net, flat = case_net("br1")
    m = hprima(net, 1, 4)
    f = m.figures
    part = partition(net, 4)
    assert f["blocks"] == 4 and f["common_ports"] == part.common and f["common_port_count"] == len(part.common)
    for b, bf in enumerate(f["block_figures"]):
        p = stamp(block_net(net, part, b))
        assert (bf["n"], bf["ports"], bf["nodes"], bf["elements"]) == (p.size, len(part.ports[b]), len(part.nodes[b]),
                                                                       len(part.elements[b]))
        assert bf["common_ports"] == len([c for c in part.ports[b] if c in part.common])
    assert (f["states"], f["ports"], f["n"]) == (m.k, 9, flat.size) and m.n_full == flat.size
    assert f["orthonormality"] == max(f["orthonormality_blocks"], f["orthonormality_second"])
    for key in ("seconds_partition", "seconds_blocks", "seconds_glue", "seconds_second_level"):
        assert f[key] >= 0
    assert f["reduction_seconds"] == pytest.approx(sum(f[k] for k in ("seconds_partition", "seconds_blocks",
                                                                       "seconds_glue", "seconds_second_level")))
    assert f["passivity_final"]["passed"] and f["passivity_blocks_passed"]


# second level, eq. (9)
MESH2_Q1_WHY = ("PRIMA at q = 1 on the RLC mesh gives each block a singular G~_xx (condition ~1e16, refused by prima on any "
                "machine; flat PRIMA "
                "q = 1 on mesh2 is refused for the same reason), so G' of eq. (8) is singular and hprima refuses "
                "the model")


def case_points(raises):
    mark = pytest.mark.xfail(strict=True, raises=raises, reason=MESH2_Q1_WHY)
    return [pytest.param(c, q, b, marks=[mark] if (c, q) == ("mesh2", 1) else [])
            for c in ("ht2", "br1", "mesh2") for q in (1, 2) for b in (2, 4)]


@pytest.mark.parametrize("case,q,blocks", case_points(PrimaError))
def test_second_level_basis_is_orthonormal_and_matches_the_glued_moments(case, q, blocks):
    # the steps one by one, with no refusal in between: the assertions here are the catch
    net, flat = case_net(case)
    part = partition(net, blocks)
    models = [prima(stamp(block_net(net, part, b)), q) for b in range(part.count)]
    for bm in models:
        assert orthonormality(bm.V) <= 1e-10
        assert np.linalg.cond(bm.Gxx) <= 1e12          # else G' of eq. (8) is singular
    glued = glue(net, part, models).pencil
    final, _ = second_level(glued, q, net.name, flat.size)
    V = final.V
    assert V.shape == (glued.size, final.k)
    assert float(np.max(np.abs(V.T @ V - np.eye(final.k)))) <= 1e-10
    assert moment_mismatch(final.moments(q), pencil_moments(glued, q)) <= 1e-8


@pytest.mark.parametrize("case,q,blocks", case_points(HierCheckError))
def test_final_model_on_the_cases(case, q, blocks):
    net, flat = case_net(case)
    m = hprima(net, q, blocks)
    f = m.figures
    assert check_passivity(m).passed and f["passivity_final"]["passed"]
    assert f["orthonormality_blocks"] <= 1e-10 and f["orthonormality_second"] <= 1e-10
    assert orthonormality(m.V) <= 1e-10
    assert f["moment_mismatch"] <= 1e-8
    assert moment_mismatch(m.moments(q), pencil_moments(flat, q)) <= 1e-8     # and so the flat net's
    assert m.k <= q * len(net.ports) and f["n"] == flat.size
    if case in RC_CASES:
        total = net.total_cap_ff()
        assert abs(m.total_cap_ff() - total) <= 1e-6 * total
    # first q block moments matched (2q on an RC net, where G and C are symmetric): the error at s is about
    # (s / slowest pole)^matched; at 1e-2 of the slowest pole it stays below that power of 1e-2
    matched = 2 * q if case in RC_CASES else q
    s = 0.01j * slowest_pole(flat)
    assert rel_error(m.admittance(s), flat.admittance(s)) <= 1e-2 ** matched


@pytest.mark.parametrize("case", ["ht2", "br1", "mesh2"])
@pytest.mark.parametrize("blocks", [2, 4])
def test_with_blocks_at_q_or_above_the_final_model_has_flat_primas_admittance(case, blocks):
    # range(diag(V_1, .., V_N, I)) holds the flat net's first q block moments, so eq. (9) spans flat PRIMA's
    # Krylov space: the same Y(s) at every s, not only near s = 0
    net, flat = case_net(case)
    q = 2
    reference = prima(flat, q)
    for q_block in (q, q + 1):
        m = hprima(net, q, blocks, order_block=q_block)
        assert m.k == reference.k
        for s in (0.01j, 0.1j, 1.0j, 10.0j, 100.0j):
            assert rel_error(m.admittance(s), reference.admittance(s)) <= 1e-10, (q_block, s)


def test_blocks_below_the_second_levels_order_match_the_flat_net_to_their_own_order():
    net, flat = case_net("br1")
    m = hprima(net, 2, 4, order_block=1)
    f = m.figures
    assert f["order_block"] == 1 and f["moment_count_flat"] == 1
    assert f["moment_mismatch"] <= 1e-8 and f["moment_mismatch_flat"] <= 1e-8
    # the blocks hold Y_0 and Y_1 of an RC net (2 q_block moments), not Y_2 and Y_3
    assert moment_mismatch(m.moments(2), pencil_moments(flat, 2)) <= 1e-8
    assert moment_mismatch(m.moments(4), pencil_moments(flat, 4)) > 1e-4


# refusals at each limit
@pytest.mark.parametrize("value,refused", [(0.5e-10, False), (2e-10, True)])
def test_second_level_orthonormality_limit(monkeypatch, value, refused):
    real = hier.orthonormality
    monkeypatch.setattr(hier, "orthonormality", lambda V: real(V) + value)
    net, _ = case_net("ht2")
    if refused:
        with pytest.raises(HierCheckError,
                           match="second level \\(eq. \\(9\\)\\): \\|\\|V'\\^T V' - I\\|\\|_max = 2e-10"):
            hprima(net, 1, 2)
    else:
        assert hprima(net, 1, 2).figures["orthonormality_second"] >= value


def _with_block_orthonormality(monkeypatch, values):
    real = hier.prima
    calls = iter(values)

    def fake(pencil, q, name=None):
        m = real(pencil, q, name=name)
        m.figures["orthonormality"] = next(calls)
        return m
    monkeypatch.setattr(hier, "prima", fake)


@pytest.mark.parametrize("values,worst", [((1e-12, 3e-10), 1), ((3e-10, 1e-12), 0)])
def test_block_orthonormality_past_the_limit_refuses_naming_the_worst_block(monkeypatch, values, worst):
    _with_block_orthonormality(monkeypatch, values)
    net, _ = case_net("ht2")
    message = "block %d: \\|\\|V\\^T V - I\\|\\|_max = 3e-10, above 1e-10" % worst
    with pytest.raises(HierCheckError, match=message) as exc:
        hprima(net, 1, 2)
    assert exc.value.figures["orthonormality_blocks_worst"] == worst
    assert exc.value.figures["orthonormality_blocks"] == 3e-10


def test_block_orthonormality_just_inside_the_limit_passes(monkeypatch):
    _with_block_orthonormality(monkeypatch, (0.5e-10, 1e-12))
    net, _ = case_net("ht2")
    assert hprima(net, 1, 2).figures["orthonormality_blocks"] == 0.5e-10


@pytest.mark.parametrize("value,refused", [(0.5e-8, False), (2e-8, True)])
def test_second_level_moment_limit(monkeypatch, value, refused):
    monkeypatch.setattr(hier, "moment_mismatch", lambda a, b: value)
    net, _ = case_net("br1")
    if refused:
        with pytest.raises(HierCheckError, match="first 1 block moments 2e-08 relative from the glued pencil's"):
            hprima(net, 1, 2)
    else:
        assert hprima(net, 1, 2).figures["moment_mismatch"] == value


@pytest.mark.parametrize("method,message", [("prima", "block 0 fails Theorem 1: least eigenvalue of C~ -3e-10"),
                                            ("hprima", "the final model fails Theorem 1: least eigenvalue of C~")])
def test_theorem_1_failing_on_a_block_or_on_the_final_model_refuses(monkeypatch, method, message):
    real = hier.check_passivity
    bad = PassivityResult(False, {"g_sym_least": 0.0, "g_sym_scale": 1.0, "c_least": -3e-10, "c_scale": 1.0},
                          ["least eigenvalue of C~ -3e-10 below -1e-10 x 1"])
    net, _ = case_net("ht2")
    failing = {"prima": "clk_b0", "hprima": "clk"}[method]          # block 0, or the final model
    monkeypatch.setattr(hier, "check_passivity", lambda m: bad if m.net == failing else real(m))
    with pytest.raises(HierCheckError, match=message):
        hprima(net, 1, 2)


@pytest.mark.parametrize("cond,refused", [(0.5e12, False), (2e12, True)])
def test_a_block_g_xx_condition_just_inside_and_past_the_limit(monkeypatch, cond, refused):
    monkeypatch.setattr(hier, "_condition", lambda a: cond)
    net, _ = case_net("ht2")
    if refused:
        with pytest.raises(HierCheckError, match="block 0: G~_xx is singular \\(condition 2e\\+12, above 1e\\+12\\)"):
            hprima(net, 1, 2)
    else:
        assert hprima(net, 1, 2).figures["block_figures"][0]["gxx_condition"] == cond


def test_mesh2_at_q1_is_refused_for_its_singular_block_models():
    net, _ = case_net("mesh2")
    with pytest.raises(HierCheckError, match="block 0: G~_xx is singular") as exc:
        hprima(net, 1, 2)
    f = exc.value.figures
    assert f["states"] is None and len(f["block_figures"]) == 2
    # blocks at q = 2 are sound, but the second level at q = 1 has the same singular G~_xx
    with pytest.raises(HierCheckError, match="second level \\(eq. \\(9\\)\\): G~_xx is singular") as exc:
        hprima(net, 1, 2, order_block=2)
    assert exc.value.figures["gxx_condition"] > 1e12
    assert hprima(net, 2, 2).figures["passivity_final"]["passed"]


# build_model
@pytest.fixture
def case_copy(tmp_path):
    def make(name):
        case = tmp_path / name
        shutil.copytree(CASES / name, case)
        shutil.rmtree(case / "models", ignore_errors=True)
        return case
    return make


def test_build_writes_a_checked_hprima_model(case_copy):
    case = case_copy("ht2")
    oc = build.build_model(case, "hprima", 1, blocks=4)
    assert not oc.failed and oc.name == "hprima_q1_b4"
    sp, js = case / "models" / "hprima_q1_b4.sp", case / "models" / "hprima_q1_b4.json"
    assert oc.written == [sp, js]
    figs = json.loads(js.read_text())
    assert figs["blocks"] == 4 and figs["method"] == "hprima" and figs["passivity"]["passed"]
    assert figs["total_cap_rel"] <= 1e-6 and figs["realization_check"]
    assert figs["orthonormality_second"] <= 1e-10 and len(figs["block_figures"]) == 4
    assert ".subckt clk_hprima_q1_b4 drv__GCLK" in sp.read_text()
    assert build.model_name("hprima", 1, 4) == "hprima_q1_b4" and build.model_name("hprima", 2) == "hprima_q2_b2"
    assert build.model_name("prima", 2, 4) == "prima_q2"


def test_build_refuses_hprima_on_mesh2_at_q1_and_removes_an_old_file(case_copy):
    case = case_copy("mesh2")
    stale = case / "models" / "hprima_q1_b2.sp"
    stale.parent.mkdir()
    stale.write_text("* an older model\n")
    oc = build.build_model(case, "hprima", 1, blocks=2)
    assert oc.failed.startswith("HierCheckError: clk hprima q=1 blocks=2 refused: block 0: G~_xx is singular")
    assert not stale.exists() and oc.written == []
    assert oc.figures["k"] is None and oc.figures["n"] == 68


def test_a_block_with_a_near_singular_g_is_refused_naming_the_block():
    from test_prima import ladder
    net = ladder(12, sinks=3)
    net.elements += [Element("R", "Rh", "lad:3", "lad:h", 1e20), Element("C", "Ch", "lad:h", "0", 1.0)]
    with pytest.raises(HierCheckError, match="block \\d: lad_b\\d: G_xx of eq. \\(1\\) cannot be factored: pivot"):
        hprima(net, 1, 2)


def test_build_names_and_writes_a_model_with_blocks_below_the_second_levels_order(case_copy):
    case = case_copy("ht2")
    oc = build.build_model(case, "hprima", 2, blocks=2, order_block=1)
    assert not oc.failed and oc.name == "hprima_q2_b2_k1"
    models = case / "models"
    assert oc.written == [models / "hprima_q2_b2_k1.sp", models / "hprima_q2_b2_k1.json"]
    assert ".subckt clk_hprima_q2_b2_k1 drv__GCLK" in oc.written[0].read_text()
    assert json.loads(oc.written[1].read_text())["order_block"] == 1

    # blocks at q = 1 leave flat PRIMA's Krylov space at q = 2, so the two Y(s) part
    reference = build.build_model(case, "prima", 2)
    assert not reference.failed
    gap = max(rel_error(oc.realization.admittance(s), reference.realization.admittance(s))
              for s in (0.01j, 0.1j, 1.0j, 10.0j))
    assert gap > 1e-6

    # without a block order, or with the second level's own, the names stay
    assert build.model_name("hprima", 2, 2) == build.model_name("hprima", 2, 2, None) == "hprima_q2_b2"
    assert build.model_name("hprima", 2, 2, 2) == "hprima_q2_b2"
    assert build.subckt_name("clk", "hprima", 1, 4) == "clk_hprima_q1_b4"
    assert build.model_name("prima", 2, 4, 1) == "prima_q2"
