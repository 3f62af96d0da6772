"""Supply grids of nets/grid.py, and circuit.Block."""
import argparse
import json
from pathlib import Path

import numpy as np
import pytest

from wirereduce.circuit import Block, CircuitError, Element
from wirereduce.mna import stamp
from wirereduce.nets import grid as gr

ROOT = Path(__file__).resolve().parents[1]
CURRENTS = ROOT / "tests" / "cases" / "ck_currents"
PWL = "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl"


# counts by hand
def test_a_4x4_rc_grid_by_hand():
    """16 grid nodes; 2 x 4 x 3 = 24 segments; bumps every 2 from ((4 - 1) mod 2) // 2 = 0: at 0 and 2 in both
    directions, 4 bumps; nodes 16 + 4 ports = 20; elements 24 R + 16 C + 4 bump R = 44."""
    g = gr.grid("rail", 4, 10.0, 2, 0.05, 10.0, rlc=False)
    assert (len(g.by_kind("R")), len(g.by_kind("C")), len(g.by_kind("L"))) == (28, 16, 0)
    assert len(g.elements) == 44 and len(g.nodes()) == 20
    assert g.ports == ["bump0:VDD", "bump1:VDD", "bump2:VDD", "bump3:VDD"]
    assert [b["node"] for b in g.meta["bumps"]] == ["rail:x0y0", "rail:x2y0", "rail:x0y2", "rail:x2y2"]
    assert {e.value for e in g.by_kind("R") if e.name.startswith("R") and not e.name.startswith("RB")} == {2e-4}
    assert {e.value for e in g.by_kind("C")} == {0.024}
    assert g.total_cap_ff() == pytest.approx(16 * 0.024)
    assert g.coords["rail:x3y1"] == (30.0, 10.0)


def test_a_4x4_rlc_grid_by_hand():
    """With L: 24 R + 24 L through 24 mid nodes; each bump R + L through a mid node: 16 + 24 + 4 + 4 = 48 nodes,
    24 + 24 + 16 + 4 + 4 = 72 elements; L 1 pH = 1e-3 nH, bump L 10 pH = 1e-2 nH, bump R 0.05 ohm = 5e-5 kohm."""
    g = gr.grid("rail", 4, 10.0, 2, 0.05, 10.0, rlc=True)
    assert (len(g.by_kind("R")), len(g.by_kind("L")), len(g.by_kind("C"))) == (28, 28, 16)
    assert len(g.elements) == 72 and len(g.nodes()) == 48
    values = {e.name: e.value for e in g.elements}
    assert values["LH0_0"] == 1e-3 and values["LB3"] == pytest.approx(1e-2) and values["RB0"] == pytest.approx(5e-5)
    pen = stamp(g)
    # states: 16 grid nodes with C and 28 inductor currents; the 28 mid nodes carry no C and are eliminated
    assert pen.size == 16 + 28 and len(pen.eliminated) == 28 and pen.ports == g.ports


@pytest.mark.parametrize("n, every, at", [(40, 16, [3, 19, 35]), (3, 3, [1]), (3, 2, [0, 2]), (5, 9, [2])])
def test_bumps_sit_in_the_middle(n, every, at):
    assert gr.bump_positions(n, every) == at


# DC droop
def numpy_droop(n, r_seg, r_bump, bumps, load_ij, current):
    """Droop (V) at every grid node of an n x n resistor grid, bumps to an ideal supply, by a dense solve of
    the nodal equations assembled here from the geometry (kohm, mA)."""
    idx = {(i, j): j * n + i for j in range(n) for i in range(n)}
    g = np.zeros((n * n, n * n))
    for (i, j), a in idx.items():
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) in idx:
                b = idx[i + di, j + dj]
                g[a, a] += 1 / r_seg
                g[b, b] += 1 / r_seg
                g[a, b] -= 1 / r_seg
                g[b, a] -= 1 / r_seg
    for ij in bumps:
        g[idx[ij], idx[ij]] += 1 / r_bump
    rhs = np.zeros(n * n)
    rhs[idx[load_ij]] = current          # droop = vdd - v solves G droop = sink current
    return np.linalg.solve(g, rhs), idx


def pencil_droop(g, node, current):
    """The Block's own pencil: G_xx x = B u + b with ports at 0 V (the supply) and a sink at `node`."""
    pen = stamp(g)
    rhs = np.zeros(pen.size)
    rhs[pen.states.index(node)] = -current
    import scipy.sparse.linalg as sla
    x = sla.spsolve(pen.Gxx.tocsc(), rhs)
    return {s: -x[k] for k, s in enumerate(pen.states)}


def test_dc_droop_with_the_load_on_the_bump_node_is_i_times_r_bump():
    """Hand: all 1 mA leaves through the one bump: droop 1 mA x 0.05 ohm = 0.05 mV at every node."""
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False)
    assert [b["node"] for b in g.meta["bumps"]] == ["rail:x1y1"]
    droop = pencil_droop(g, "rail:x1y1", 1.0)
    assert all(v == pytest.approx(5e-5, rel=1e-12) for v in droop.values())


@pytest.mark.parametrize("load_ij", [(0, 0), (2, 1)])
def test_dc_droop_of_a_3x3_rc_grid_equals_a_numpy_solve(load_ij):
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False)
    droop = pencil_droop(g, gr.node_name("rail", *load_ij), 2.0)
    want, idx = numpy_droop(3, 2e-4, 5e-5, [(1, 1)], load_ij, 2.0)
    for (i, j), k in idx.items():
        assert droop[gr.node_name("rail", i, j)] == pytest.approx(want[k], rel=1e-10)
    # the load's node droops most, and more than the bump's share alone
    assert max(droop, key=droop.get) == gr.node_name("rail", *load_ij)
    assert droop[gr.node_name("rail", *load_ij)] > 2.0 * 5e-5


def test_dc_droop_of_the_rlc_grid_equals_the_rc_grid():
    """At DC the L are shorts: the same droop with and without them."""
    rc = pencil_droop(gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False), "rail:x0y2", 1.0)
    rlc = pencil_droop(gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=True), "rail:x0y2", 1.0)
    for node, v in rc.items():
        assert rlc[node] == pytest.approx(v, rel=1e-10)


# block split
@pytest.mark.parametrize("rlc", [False, True])
@pytest.mark.parametrize("bx, by", [(2, 2), (3, 2), (1, 1)])
def test_the_split_covers_every_element_once_and_ports_are_the_shared_nodes(rlc, bx, by):
    g = gr.grid("rail", 7, 10.0, 3, 0.05, 10.0, rlc=rlc, loads=[((1, 1), PWL, 3, 40.0), ((3, 3), PWL, 2, 45.0)])
    blocks = gr.split_blocks(g, bx, by)
    assert len(blocks) == bx * by
    names = [e.name for b in blocks for e in b.elements] + [e.name for e in gr.top_elements(g)]
    assert sorted(names) == sorted(e.name for e in g.elements)          # each element once
    assert {e.name for e in gr.top_elements(g)} == {e.name for e in g.elements if e.name[1:2] == "B"}
    touched = [{x for e in b.elements for x in (e.a, e.b) if x != "0"} for b in blocks]
    bump_nodes = {bp["node"] for bp in g.meta["bumps"]}
    for b, nodes in zip(blocks, touched):
        shared = {x for x in nodes if sum(x in other for other in touched) > 1}
        assert set(b.ports) == shared | (bump_nodes & nodes)
        assert len(b.ports) == len(set(b.ports))
        assert all(":x" in p and p[-1] not in "hv" for p in b.ports)   # grid nodes, never a mid node
        pen = stamp(b)                                                     # any ports: mna keeps them apart
        assert pen.ports == b.ports
    # each load in one block
    assert sorted(ld["load"] for b in blocks for ld in b.meta["loads"]) == [0, 1]
    if (bx, by) == (2, 2):
        # cuts at floor(k 6 / 2) = 0, 3, 6: the shared lines are I = 3 and J = 3
        shared = set().union(*[set(b.meta["cut_nodes"]) for b in blocks])
        assert shared == {gr.node_name("rail", i, j) for i in range(7) for j in range(7) if i == 3 or j == 3}


def test_a_bad_split_fails_naming_it():
    g = gr.grid("rail", 4, 10.0, 2, 0.05, 10.0, rlc=False)
    with pytest.raises(gr.GridError, match=r"bx = 4 blocks; a 4 x 4 grid takes 1 .. 3"):
        gr.split_blocks(g, 4, 1)
    with pytest.raises(gr.GridError, match=r"by = 0 blocks"):
        gr.split_blocks(g, 1, 0)
    assert len(gr.split_blocks(g, 3, 3)) == 9


# refusals
@pytest.mark.parametrize("kwargs, message", [
    (dict(n=1), r"grid rail: 1 x 1 nodes; a grid needs at least 2 x 2"),
    (dict(n=0), r"0 x 0 nodes"),
    (dict(bump_every=0), r"bumps every 0 nodes"),
    (dict(pitch_um=float("nan")), r"pitch nan um"),
    (dict(bump_r_ohm=0.0), r"bump R 0.0 is not a positive"),
    (dict(bump_l_ph=-1.0, rlc=True), r"bump L -1.0 is not a positive"),
    (dict(loads=[((4, 0), PWL, 1, 0.0)]), r"load 0 \(%s\) on node \(4, 0\), which is no node of the 4 x 4 grid" % PWL),
    (dict(loads=[((0, 0), PWL, 1, 0.0), ("rail:x0y9", PWL, 1, 0.0)]), r"load 1 .* on node rail:x0y9, which is no node"),
    (dict(loads=[("other:x0y0", PWL, 1, 0.0)]), r"on node other:x0y0, which is no node"),
    (dict(loads=[((0, 0), PWL, 0, 0.0)]), r"load 0 .* multiplicity 0"),
    (dict(loads=[((0, 0), PWL, 1, float("inf"))]), r"arrival inf ps"),
    (dict(loads=[((0, 0), "a/b.pwl", 1, 0.0)]), r"PWL file name 'a/b.pwl'"),
])
def test_a_bad_size_or_a_load_on_no_node_fails_naming_it(kwargs, message):
    args = dict(name="rail", n=4, pitch_um=10.0, bump_every=2, bump_r_ohm=0.05, bump_l_ph=10.0, rlc=False)
    args.update(kwargs)
    with pytest.raises(gr.GridError, match=message):
        gr.grid(**args)


def test_the_rc_grid_takes_no_bump_l():
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 0.0, rlc=False)
    assert g.meta["bump"]["l_ph"] == 0.0 and not g.by_kind("L")


# case folder
def write(tmp_path, rlc=True, loads=(((1, 1), PWL, 3, 40.0), ((2, 0), "DHLx1_ASAP7_75t_L.ss_hot.pwl", 1, 55.5))):
    g = gr.grid("rail", 4, 10.0, 2, 0.05, 10.0, rlc=rlc, loads=list(loads))
    paths = gr.grid_case(g, tmp_path / "case", "wirereduce net --kind grid --nodes 4", CURRENTS)
    return g, paths


def test_net_json_reads_back(tmp_path):
    g, paths = write(tmp_path)
    assert [p.name for p in paths] == ["net.sp", "net.json"]
    info = json.loads(paths[1].read_text())
    assert info["nodes"] == 4 and info["pitch_um"] == 10.0 and info["segment"] == {"r_ohm": 0.2, "l_ph": 1.0,
                                                                                   "c_ff": 0.024}
    assert info["bump"] == {"every": 2, "offset": 0, "r_ohm": 0.05, "l_ph": 10.0}
    assert info["command"] == "wirereduce net --kind grid --nodes 4" and info["ports"] == g.ports
    assert [(ld["node"], ld["multiplicity"], ld["arrival_ps"]) for ld in info["loads"]] == \
        [("rail:x1y1", 3, 40.0), ("rail:x2y0", 1, 55.5)]
    assert info["loads"][0]["cell"] == "DFFHQNx1_ASAP7_75t_R" and info["loads"][0]["corner"] == "ss_hot"
    back = gr.read_grid_case(tmp_path / "case")
    assert back.elements == g.elements and back.ports == g.ports and back.meta["loads"] == g.meta["loads"]


def test_net_sp_holds_ports_first_and_the_loads(tmp_path):
    from wirereduce.pwlfile import read_current_file
    g, paths = write(tmp_path)
    text = paths[0].read_text()
    assert ".subckt rail bump0__VDD bump1__VDD bump2__VDD bump3__VDD\n" in text
    f = read_current_file(CURRENTS / PWL)
    joined = text.replace("\n+ ", " ")
    first = "IPWL0 rail__x1y1 0 pwl(%sp %.12gm" % (repr(40.0 + float(f.times_ps[0])), 3 * f.currents_ma[0])
    assert first in joined
    assert "ILEAK0 rail__x1y1 0 dc %.12gm" % (3 * f.leakage_ma) in text
    assert "RH0_0 rail__x0y0 rail__x0y0h 0.2\n" in text and "LH0_0 rail__x0y0h rail__x1y0 1e-12\n" in text
    assert "C3_3 rail__x3y3 0 2.4e-17\n" in text


def test_ngspice_reads_the_grid_and_its_dc_droop_equals_the_pencil(tmp_path):
    """ngspice's `.op` droop at the load node equals the pencil's under the leakage alone (PWLs are 0 at t = 0)."""
    from wirereduce.pwlfile import read_current_file
    from wirereduce.kit import get_kit
    from wirereduce.sim.ngspice import session
    g, paths = write(tmp_path, rlc=True, loads=[((1, 1), PWL, 1000, 40.0)])
    leak = 1000 * read_current_file(CURRENTS / PWL).leakage_ma
    deck = "* grid op\n.include %s\nX1 %s rail\nVDD vdd 0 0.63\n.end\n" % (paths[0], " ".join(["vdd"] * 4))
    sess = session(get_kit("asap7").osdi_path())
    sess.load_deck(deck, "grid")
    try:
        sess.command("op", "grid")
        v = sess.vector("x1.rail__x1y1", "grid")[0]
    finally:
        sess.command("destroy all", "grid")
    want = pencil_droop(g, "rail:x1y1", leak)["rail:x1y1"]
    assert 0.63 - v == pytest.approx(want, rel=1e-6)


def test_ngspice_draws_the_loads_charge_through_the_ports(tmp_path):
    """The charge ngspice draws through the supply is multiplicity x (the file's charge + leakage x run time)."""
    from wirereduce.pwlfile import read_current_file
    from wirereduce.kit import get_kit
    from wirereduce.sim.ngspice import session
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=True, loads=[((0, 2), PWL, 10, 40.0)])
    paths = gr.grid_case(g, tmp_path / "case", "c", CURRENTS)
    f = read_current_file(CURRENTS / PWL)
    deck = "* grid tran\n.include %s\nX1 vdd rail\nVDD vdd 0 0.63\n.end\n" % paths[0]
    sess = session(get_kit("asap7").osdi_path())
    sess.load_deck(deck, "grid")
    try:
        sess.command("tran 0.1p 700p 0 0.5p", "grid")
        line = [ln for ln in sess.command("meas tran q integ i(vdd) from=0 to=700p", "grid") if "q " in ln][0]
    finally:
        sess.command("destroy all", "grid")
    q_fc = -float(line.split("=")[1].split()[0]) * 1e15
    assert q_fc == pytest.approx(10 * (f.charge_fc + f.leakage_ma * 700.0), rel=1e-3)


def test_a_load_file_that_is_missing_or_starts_before_zero_fails(tmp_path):
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False, loads=[((0, 0), "none.pwl", 1, 40.0)])
    with pytest.raises(gr.GridError, match=r"load 0 at rail:x0y0: .*none.pwl: cannot be read"):
        gr.grid_case(g, tmp_path / "case", "c", CURRENTS)
    g = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False, loads=[((0, 0), PWL, 1, 12.0)])
    with pytest.raises(gr.GridError, match=r"arrival 12 ps \+ the PWL's first time -12.5 ps is negative"):
        gr.grid_case(g, tmp_path / "case", "c", CURRENTS)
    assert not (tmp_path / "case").exists()
    gr.grid_case(gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False, loads=[((0, 0), PWL, 1, 12.5)]),
                 tmp_path / "case", "c", CURRENTS)


def test_a_folder_holding_another_case_is_refused_unless_replaced(tmp_path):
    g, _ = write(tmp_path)
    other = gr.grid("rail", 3, 10.0, 3, 0.05, 10.0, rlc=False)
    with pytest.raises(gr.GridError, match="holds the case of net rail made by"):
        gr.grid_case(other, tmp_path / "case", "another command", CURRENTS)
    gr.grid_case(other, tmp_path / "case", "another command", CURRENTS, replace=True)
    assert json.loads((tmp_path / "case" / "net.json").read_text())["nodes"] == 3
    (tmp_path / "case" / "net.json").unlink()
    with pytest.raises(gr.GridError, match="holds only net.sp"):
        gr.grid_case(other, tmp_path / "case", "another command", CURRENTS)


def test_a_garbled_net_json_fails_naming_it(tmp_path):
    _, paths = write(tmp_path)
    info = json.loads(paths[1].read_text())
    info["elements"]["R"] += 1
    paths[1].write_text(json.dumps(info))
    with pytest.raises(gr.GridError, match=r"net.json: the grid made from its parameters has elements"):
        gr.read_grid_case(tmp_path / "case")
    paths[1].write_text("{")
    with pytest.raises(gr.GridError, match=r"net.json: not read as a grid case"):
        gr.read_grid_case(tmp_path / "case")
    with pytest.raises(gr.GridError, match=r"nothere.net.json: not read"):
        gr.read_grid_case(tmp_path / "nothere")


def test_the_command(tmp_path, capsys):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out")                  # as the `net` subcommand has it: the grid's options join it
    gr.add_arguments(ap)
    argv = ["--out", str(tmp_path / "c"), "--nodes", "5", "--rlc", "--bump-every", "4", "--load", "2", "2", PWL,
            "8", "30", "--currents", str(CURRENTS)]
    args = ap.parse_args(argv)
    args.argv = ["net", "--kind", "grid"] + argv
    assert gr.main(args) == 0
    out = capsys.readouterr().out
    assert "grid rail: 5 x 5 nodes, 4 bumps (ports), 1 loads" in out and "wrote %s" % (tmp_path / "c" / "net.json") in out
    info = json.loads((tmp_path / "c" / "net.json").read_text())
    assert info["command"].startswith("wirereduce net --kind grid --out") and info["loads"][0]["multiplicity"] == 8
    with pytest.raises(gr.GridError, match="--load 0: 2 x"):
        gr.main(ap.parse_args(["--out", str(tmp_path / "d"), "--nodes", "5", "--load", "2", "x", PWL, "8", "30"]))


# circuit.Block
def test_a_block_takes_its_ports_as_given_and_no_driver():
    els = [Element("R", "R1", "a", "b", 1.0), Element("C", "C1", "b", "0", 1.0), Element("R", "R2", "b", "c", 1.0)]
    blk = Block(name="blk", elements=els, port_nodes=["c", "a"])
    assert blk.ports == ["c", "a"] and blk.nodes()[:2] == ["c", "a"]
    pen = stamp(blk)
    assert pen.ports == ["c", "a"] and pen.states == ["b"]
    with pytest.raises(CircuitError, match="port d is on no element"):
        Block(name="blk", elements=els, port_nodes=["d"]).check()
    with pytest.raises(CircuitError, match="a block has ports only"):
        Block(name="blk", driver="a", elements=els, port_nodes=["c"]).check()


def test_the_committed_grid_case_reads_back():
    # tests/cases/grid6: the rail's case; its net.sp and net.json read back as one grid with its 64 loads
    from wirereduce.nets.grid import read_grid_case
    case = Path(__file__).resolve().parent / "cases" / "grid6"
    g = read_grid_case(case)
    info = json.loads((case / "net.json").read_text())
    assert len(g.ports) == 4 and len(info["loads"]) == 64
    assert sum(ld["multiplicity"] for ld in info["loads"]) == 64000


def test_on_die_decoupling_is_one_series_r_and_c_a_node_and_stays_in_its_block():
    g = gr.grid("g", 4, 20.0, 2, 0.05, 10.0, rlc=False, decap_ff=250.0, decap_r_ohm=5.0)
    rd = [e for e in g.elements if e.name.startswith("RD")]
    cd = [e for e in g.elements if e.name.startswith("CD")]
    assert len(rd) == len(cd) == 16
    assert rd[0].value == pytest.approx(5.0e-3) and cd[0].value == 250.0      # kohm, fF
    blocks = gr.split_blocks(g, 2, 2)
    assert sum(len(b.elements) for b in blocks) + len(gr.top_elements(g)) == len(g.elements)
    for bad in (-1.0, float("nan")):
        with pytest.raises(gr.GridError, match="decoupling"):
            gr.grid("g", 4, 20.0, 2, 0.05, 10.0, rlc=False, decap_ff=250.0, decap_r_ohm=bad)


def test_net_json_records_the_sha256_of_net_sp_as_written(tmp_path):
    import hashlib
    from wirereduce.nets.case import CaseFilesError, check_case_files
    _, paths = write(tmp_path)
    info = json.loads(paths[1].read_text())
    assert info["files"] == {"net.sp": hashlib.sha256(paths[0].read_bytes()).hexdigest()}
    assert set(check_case_files(tmp_path / "case", gr.HASHED)) == {"net.json", "net.sp"}
    paths[0].write_bytes(paths[0].read_bytes().replace(b"\n", b" \n", 1))
    with pytest.raises(CaseFilesError, match=r"case/net.sp has sha256 \w+, but its net.json records"):
        check_case_files(tmp_path / "case", gr.HASHED)
