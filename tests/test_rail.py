"""The supply rail of rail.py, from the glued pencil of eq. (8) to whole runs against ngspice.

The small grids are 8 x 8 nodes in 2 x 2 blocks. Whole runs use 24 x 24 nodes, because the blocks of an 8 x 8
RC grid are too small for the port budget q p <= n_x / 4 at any q >= 1."""
import io
import math
from pathlib import Path

import numpy as np
import pytest

from wirereduce import mna, rail
from wirereduce.nets import grid as gridmod
from wirereduce.nets.case import CaseFilesError
from wirereduce.nets.grid import Load, grid, grid_case, split_blocks
from wirereduce.reduce import norton

ROOT = Path(__file__).resolve().parents[1]
CURRENTS = ROOT / "tests" / "cases" / "ck_currents"


def small_grid(rlc=True, mult=40, n=8, every=4):
    loads = [Load((2, 2), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", mult, 20.0),
             Load((6, 1), "DHLx1_ASAP7_75t_L.ss_hot.pwl", mult, 33.0),
             Load((1, 6), "SDFHx1_ASAP7_75t_R.ss_hot.pwl", mult, 47.0),
             Load((6, 6), "DFFASRHQNx1_ASAP7_75t_SL.ss_hot.pwl", mult, 61.0)]
    return grid("rail", n, 20.0, every, 0.2, 10.0, rlc, loads)


def sinks_of(g, names=None):
    """The loads of the grid as Norton sinks and their leakage per flop (mA)."""
    out, leak = [], []
    for rec, f in gridmod._read_loads(g, CURRENTS):
        if names is None or rec["load"] in names:
            pwl = norton.Pwl(times_ps=f.times_ps, values_ma=f.currents_ma, source=str(f.path))
            out.append(norton.Sink(rec["node"], pwl, rec["multiplicity"], rec["arrival_ps"]))
            leak.append(f.leakage_ma)
    return out, np.array(leak)


def block_runs(g, blocks, h, steps, full=True):
    """Each block as its own whole pencil (no reduction), its Norton currents by backward Euler on the whole
    shorted block (norton.flat_currents) and its leakage's DC Norton current."""
    runs = []
    for b in blocks:
        pen = mna.stamp(b)
        names = {ld["load"] for ld in b.meta["loads"]}
        sinks, leak = sinks_of(g, names)
        r = rail.BlockRun(block=b, pencil=pen, model=None, passivity=None, sinks=sinks, leak=leak)
        r.norton["h"] = norton.flat_currents(b, sinks, h, h * steps, pencil=pen)
        r.leak_norton = rail._leak_norton(pen, sinks, leak, b.name)
        runs.append(r)
    return runs


# eq. (8) without reduction
@pytest.mark.parametrize("rlc", [True, False])
def test_glued_whole_blocks_equal_the_flat_backward_euler_solve(rlc):
    # backward Euler is linear in its inputs, so the shorted blocks' Norton currents plus the response to the
    # port voltages add up to the whole grid's solve at the same h, step by step
    g = small_grid(rlc)
    blocks = split_blocks(g, 2, 2)
    ports = rail.grid_ports(g, blocks)
    h, steps = 0.5, 1300
    runs = block_runs(g, blocks, h, steps)
    glued = rail.glue([rail.Piece.of_pencil(r.pencil) for r in runs] + [rail.top_piece(g)], ports)
    inj, leak = rail._block_injection(runs, "h", ports)
    v_glued = rail.integrate(glued, inj, leak, h, "glued whole blocks")
    sinks, leak_all = sinks_of(g)
    v_flat = rail.flat_solve(g, sinks, leak_all, h, steps, ports)
    scale = np.max(np.abs(v_flat))
    assert scale > 1e-4                                      # 0.1 mV and more: not a comparison of zeros
    assert np.max(np.abs(v_glued - v_flat)) <= 1e-9 * scale
    # and the leakage alone is in the start: the DC droop is not zero
    assert np.min(np.abs(v_flat[0])) > 0


def test_glue_stamps_each_piece_by_hand():
    # two one-node pieces on node a (1 mS and 2 fF; 3 mS and 5 fF) and a piece with one state on a and b
    p1 = rail.Piece("p1", np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)),
                    np.array([[1.0]]), np.array([[2.0]]), ["a"])
    p2 = rail.Piece("p2", np.array([[4.0]]), np.array([[7.0]]), np.array([[1.0, -1.0]]), np.array([[-1.0], [1.0]]),
                    np.array([[3.0, 0.0], [0.0, 0.5]]), np.array([[5.0, 0.0], [0.0, 0.0]]), ["a", "b"])
    gl = rail.glue([p1, p2], ["a", "b"])
    assert gl.states == 1 and gl.nodes == ["a", "b"]
    np.testing.assert_array_equal(gl.G, [[4.0, -1.0, 1.0], [-1.0, 4.0, 0.0], [1.0, 0.0, 0.5]])
    np.testing.assert_array_equal(gl.C, [[7.0, 0.0, 0.0], [0.0, 7.0, 0.0], [0.0, 0.0, 0.0]])
    # two ports onto one node add (the control model's ties)
    tied = rail.glue([p2], ["n"], where={"a": "n", "b": "n"})
    np.testing.assert_array_equal(tied.G, [[4.0, 0.0], [0.0, 3.5]])
    with pytest.raises(rail.RailError, match="port b is on no node"):
        rail.glue([p2], ["a"])


# port ratio and bounds
def two_ports(own_mv=20.0, shared_mv=100.0, n=50):
    """Port a and its bump node b: b droops by shared_mv, a by shared_mv + own_mv at the peak."""
    t = np.linspace(0.0, 100.0, n)
    shape = np.sin(np.pi * t / 100.0)
    flat = np.column_stack([(shared_mv + own_mv) * shape, shared_mv * shape])
    return t, flat, ["g:x1y0", "g:x0y0"], {"g:x1y0": "g:x0y0", "g:x0y0": "g:x0y0"}


@pytest.mark.parametrize("delta, passes", [(0.999, True), (1.001, False)])
def test_own_droop_bound_is_the_tighter_one(delta, passes):
    # vdd bound 5 % of 120 mV = 6 mV; own bound 5 % of 20 mV = 1 mV; an error at port a alone moves its own
    # droop by the same amount, so the own bound decides
    t, flat, ports, bumps = two_ports()
    model = flat.copy()
    model[25, 0] += delta
    r = rail.compare_ports(t, flat, model, ports, bumps)[0]
    assert r["bound_mv"] == pytest.approx(6.0, rel=1e-3) and r["own_bound_mv"] == pytest.approx(1.0, rel=1e-3)
    assert r["ratio_vdd"] == pytest.approx(delta / r["bound_mv"])
    assert r["ratio"] == pytest.approx(delta / r["own_bound_mv"]) and r["by"] == "own"
    assert (r["ratio"] <= 1.0) is passes


@pytest.mark.parametrize("delta, passes", [(5.99, True), (6.01, False)])
def test_shared_error_is_judged_on_vdd_minus_v(delta, passes):
    # the same error at the port and its bump leaves the own droop exact: the vdd bound (6 mV) decides
    t, flat, ports, bumps = two_ports()
    model = flat.copy()
    model[25, :] += delta
    r = rail.compare_ports(t, flat, model, ports, bumps)[0]
    assert r["own_error_mv"] == pytest.approx(0.0, abs=1e-9) and r["by"] == "vdd"
    assert r["ratio"] == pytest.approx(delta / (0.05 * flat[:, 0].max()))
    assert (r["ratio"] <= 1.0) is passes


def test_bound_floor_just_inside_and_past():
    assert rail.bound_mv(19.0) == (1.0, True)             # 0.95 mV < 1 mV: the floor
    bound, floor = rail.bound_mv(21.0)
    assert bound == pytest.approx(1.05) and not floor
    assert rail.bound_mv(-30.0)[0] == pytest.approx(1.5)  # a rise above the supply counts by its size
    for bad in (math.nan, math.inf, None, True):
        with pytest.raises(rail.RailError):
            rail.bound_mv(bad)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_port_picked_in_both_orders(order):
    rows = [{"port": "p%d" % k, "ratio": x} for k, x in enumerate((0.3, 0.9, 0.5))]
    rows = [rows[k] for k in order]
    assert rail.worst(rows)["port"] == "p1"
    tie = [{"port": "a", "ratio": 0.5}, {"port": "b", "ratio": 0.5}]
    assert rail.worst(tie)["port"] == "a" and rail.worst(tie[::-1])["port"] == "b"
    with pytest.raises(rail.RailError, match="no compared ports"):
        rail.worst([])


@pytest.mark.parametrize("where", [0, -1])
def test_nan_first_or_last_fails(where):
    t, flat, ports, bumps = two_ports()
    bad = flat.copy()
    bad[where, 1] = math.nan
    with pytest.raises(rail.RailError, match="is nan, not a finite number"):
        rail.compare_ports(t, bad, flat, ports, bumps)
    with pytest.raises(rail.RailError, match="is nan, not a finite number"):
        rail.compare_ports(t, flat, bad, ports, bumps)
    rows = [{"port": "a", "ratio": 0.2}, {"port": "b", "ratio": 0.4}]
    rows[where] = dict(rows[where], ratio=math.nan)
    with pytest.raises(rail.RailError, match="not a finite number"):
        rail.worst(rows)


def test_garbled_comparison_fails():
    t, flat, ports, bumps = two_ports()
    with pytest.raises(rail.RailError, match="shape"):
        rail.compare_ports(t, flat[:, :1], flat, ports, bumps)
    with pytest.raises(rail.RailError, match="nothing to compare"):
        rail.compare_ports([], flat[:0], flat[:0], ports, bumps)
    with pytest.raises(rail.RailError, match="bump node is no compared port"):
        rail.compare_ports(t, flat[:, :1], flat[:, :1], ports[:1], bumps)


@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
def test_h_half_difference_just_inside_and_past(share, passes):
    t, flat, ports, bumps = two_ports(n=11)
    fine = np.repeat(flat, 2, axis=0)[:-1]                  # 21 rows: the steps of h/2
    coarse = flat.copy()
    coarse[5, :] += share * 6.0                             # a shared move, judged on the 6 mV vdd bound
    bounds = {p: (6.0, 1.0) for p in ports}
    d = rail.step_difference(coarse, fine, ports, bumps, bounds)
    assert d["share"] == pytest.approx(share)
    assert (d["share"] < rail.STEP_SHARE) is passes
    with pytest.raises(rail.RailError, match="do not share the times"):
        rail.step_difference(coarse, fine[:-1], ports, bumps, bounds)


# step rule
def tank(L_nh=0.01, C_ff=100.0, R_kohm=1e-5):
    """Node n: C to ground, and R then L to the supply (a bump tank), as glued pieces."""
    cap = rail.Piece("cap", np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)),
                     np.zeros((1, 1)), np.array([[C_ff]]), ["t:n"])
    from wirereduce.circuit import Block, Element
    top = mna.stamp(Block(name="t", elements=[Element("R", "RB0", "t:n", "t:m", R_kohm),
                                              Element("L", "LB0", "t:m", "0", L_nh)], port_nodes=["t:n"]))
    return rail.glue([cap, rail.Piece.of_pencil(top)], ["t:n"])


def test_pole_residue_of_a_tank_is_its_ringing():
    # a current ramp of slope gamma drawn from the tank from t0 on: v = -R i - L gamma (1 - cos w t), the free
    # part's amplitude L gamma = 0.01 nH x 0.1 mA/ps = 1 mV, period 2 pi sqrt(L C) = 2 pi ps
    gl = tank()
    h, steps, t0, gamma = 0.1, 600, 5.0, 0.1
    t = h * np.arange(steps + 1)
    inject = (gamma * np.clip(t - t0, 0.0, None))[:, None]
    poles = rail.pole_residues(gl, inject, h, ["t:n"], {"t:n": "t:n"})
    assert len(poles) == 1
    p = poles[0]
    assert p["period_ps"] == pytest.approx(2 * math.pi, rel=1e-6)
    assert p["residue_mv"][0] == pytest.approx(1.0, rel=2e-3)
    assert p["own_residue_mv"][0] == 0.0
    # a step in slope of half the size halves it: the residue is linear in the drive
    half = rail.pole_residues(gl, inject / 2, h, ["t:n"], {"t:n": "t:n"})[0]
    assert half["residue_mv"][0] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("h, passes", [(2 * math.pi / 40, True), (2 * math.pi / 40 * 1.001, False)])
def test_step_rule_on_a_tank_with_a_large_residue(h, passes):
    gl = tank()
    t = 0.05 * np.arange(1201)
    inject = (0.1 * np.clip(t - 5.0, 0.0, None))[:, None]
    poles = rail.pole_residues(gl, inject, 0.05, ["t:n"], {"t:n": "t:n"})
    bounds = {"t:n": (1.0, 1.0)}                            # residue 1 mV: the whole bound, far above a tenth
    if passes:
        fig = rail.step_rule(poles, [], ["t:n"], bounds, h, h)
        assert fig["mattering"] == 1
    else:
        with pytest.raises(rail.RailError, match="step rule .*period 6.283 ps"):
            rail.step_rule(poles, [], ["t:n"], bounds, h, h)
        with pytest.raises(rail.RailError, match="step rule"):
            rail.step_rule(poles, [], ["t:n"], bounds, 0.01, h)      # ngspice's tmax alone past T/40


@pytest.mark.parametrize("residue, passes", [(0.0999, True), (0.1001, False)])
def test_step_rule_residue_just_under_and_over_a_tenth(residue, passes):
    pole = {"pole": complex(-0.01, 1.0), "period_ps": 2 * math.pi, "residue_mv": np.array([residue, 0.0]),
            "own_residue_mv": np.array([0.0, 0.0])}
    bounds = {"a": (1.0, 1.0), "b": (5.0, 1.0)}
    if passes:
        assert rail.step_rule([pole], [], ["a", "b"], bounds, 10.0, 10.0)["mattering"] == 0
    else:
        with pytest.raises(rail.RailError, match="residue 0.1 of the"):
            rail.step_rule([pole], [], ["a", "b"], bounds, 10.0, 10.0)


def test_bump_tank_without_a_model_pole_near_it_counts():
    # the tank's own residue is read from the model's poles near its frequency; with none, it cannot be
    # measured and the rule holds for it
    tk = {"bump": 0, "l_nh": 0.01, "r_kohm": 5e-5, "c_ff": 38.4, "zeta": 0.003,
          "pole": complex(-0.0025, 1.61), "period_ps": 3.9}
    with pytest.raises(rail.RailError, match="bump 0's tank .*unknown"):
        rail.step_rule([], [dict(tk)], ["a"], {"a": (1.0, 1.0)}, 0.5, 0.5)
    assert rail.step_rule([], [dict(tk)], ["a"], {"a": (1.0, 1.0)}, 0.09, 0.09)["mattering"] == 1


def test_bump_tanks_of_a_grid():
    # one bump on a 3 x 3 grid: C = 9 x 0.024 fF, L 10 pH, R 0.05 ohm: T = 2 pi sqrt(L C) within the damping
    g = grid("rail", 3, 10.0, 3, 0.05, 10.0, True)
    (tk,) = rail.bump_tanks(g)
    assert tk["c_ff"] == pytest.approx(9 * 0.024)
    w0 = 1 / math.sqrt(0.01 * 9 * 0.024)
    assert tk["period_ps"] == pytest.approx(2 * math.pi / (w0 * math.sqrt(1 - tk["zeta"] ** 2)))
    assert rail.bump_tanks(grid("rail", 3, 10.0, 3, 0.05, 10.0, False)) == []      # RC: no L, no tank


# port budget
def test_block_past_the_port_budget_fails():
    g = small_grid(rlc=False)
    blocks = split_blocks(g, 2, 2)
    pens = [mna.stamp(b) for b in blocks]
    with pytest.raises(rail.RailError, match="would be unreduced"):
        rail.check_budget(blocks, pens, 1)
    # a 24 x 24 RC grid's blocks take q = 1 (q p <= n_x / 4) but not q = 2
    g = small_grid(rlc=False, n=24, every=12)
    blocks = split_blocks(g, 2, 2)
    pens = [mna.stamp(b) for b in blocks]
    rail.check_budget(blocks, pens, 1)
    with pytest.raises(rail.RailError, match="q p = 2 x"):
        rail.check_budget(blocks, pens, 2)


def write_case(folder, g):
    grid_case(g, folder, "wirereduce net --kind grid (test)", CURRENTS)
    return folder


def test_run_rail_refuses_an_unreduced_block_before_any_run(tmp_path):
    case = write_case(tmp_path / "c", small_grid(rlc=False))
    with pytest.raises(rail.RailError, match="unreduced"):
        rail.run_rail(case, "ss_hot", 1, (2, 2), 0.5, tmp_path / "out", session=object())
    assert not (tmp_path / "out").exists()


# control model
def test_control_model_fails_by_two_on_the_small_grid():
    # each block's ports tied into one node: the grid's own droop is gone, so a port whose own droop is well
    # above the 1 mV floor misses by about own / bound
    g = small_grid(rlc=True, mult=4000)
    blocks = split_blocks(g, 2, 2)
    ports = rail.grid_ports(g, blocks)
    bumps = rail.bump_of(g, ports)
    h, steps = 0.5, 1300
    runs = block_runs(g, blocks, h, steps)
    top = rail.top_piece(g)
    ctrl, where, nodes = rail.control_model(g, runs, top, ports)
    assert len(nodes) == 1                                   # shared cut nodes merge the four blocks' nodes
    assert ctrl.C[-1, -1] == pytest.approx(g.total_cap_ff())
    inj, leak = rail._block_injection(runs, "h", nodes, where)
    v_ctrl = rail.integrate(ctrl, inj, leak, h, "control")
    sinks, leak_all = sinks_of(g)
    v_flat = rail.flat_solve(g, sinks, leak_all, h, steps, ports)
    t = h * np.arange(steps + 1)
    rows = rail.compare_ports(t, -1e3 * v_flat, -1e3 * v_ctrl[:, [0] * len(ports)], ports, bumps)
    w = rail.worst(rows)
    own = max(r["own_flat_peak_mv"] for r in rows)
    print("\ncontrol on the 8 x 8 RLC grid: worst ratio %.3f at %s (by %s); largest own droop %.3f mV"
          % (w["ratio"], w["port"], w["by"], own))
    assert own >= 5.0 and w["ratio"] >= rail.CONTROL_MIN and w["by"] == "own"


# inputs
def test_case_inputs_refused(tmp_path):
    with pytest.raises(gridmod.GridError, match="not read as a grid case"):
        rail.read_case(tmp_path, "ss_hot")
    case = write_case(tmp_path / "c", small_grid())
    assert rail.read_case(case, "ss_hot").spice_text == (case / "net.sp").read_text()
    other = rail.read_case(case, "ss")                       # another corner's files, the same loads
    assert "DFFHQNx1_ASAP7_75t_R.ss.pwl" in other.spice_text and other.spice_text != (case / "net.sp").read_text()
    with pytest.raises(rail.RailError, match="corner nokit"):
        rail.read_case(case, "nokit")                        # no PWL files of that corner
    with pytest.raises(rail.RailError, match="no folder of PWL files"):
        rail.read_case(case, "ss_hot", tmp_path / "none")
    text = (case / "net.sp").read_text()
    (case / "net.sp").write_text(text.replace("IPWL0", "IPWL0 ", 1))
    with pytest.raises(CaseFilesError, match="net.sp has sha256"):        # an input error: exit 2
        rail.read_case(case, "ss_hot")
    (case / "net.sp").write_text(text)
    for bad in (0, -0.5, math.nan, True):
        with pytest.raises(rail.RailError):
            rail.window(rail.read_case(case, "ss"), bad)


def test_window_is_a_whole_number_of_steps():
    case = rail.RailCase(folder=Path("."), grid=small_grid(), info={}, corner="ss_hot", case_corner="ss_hot",
                         loads=gridmod._read_loads(small_grid(), CURRENTS), spice_text="", pwl_dir=CURRENTS)
    t_stop, steps = rail.window(case, 0.3)
    latest = max(rec["arrival_ps"] + f.times_ps[-1] for rec, f in case.loads)
    assert steps * 0.3 == pytest.approx(t_stop) and latest + rail.TAIL_PS <= t_stop < latest + rail.TAIL_PS + 0.3


# whole runs against ngspice
def test_whole_run_on_a_small_rc_grid(tmp_path, capsys):
    # 24 x 24 RC grid, 4 bumps, q = 1: no oscillatory pole; five ngspice runs of a few seconds in all
    case = write_case(tmp_path / "c", small_grid(rlc=False, n=24, every=12, mult=400))
    fig = rail.run_rail(case, "ss_hot", 1, (2, 2), 0.5, tmp_path / "out")
    out = capsys.readouterr().out
    for name in ("droop_ratio", "droop_unmeasured", "norton_ratio", "grid_droop_mv", "control_ratio"):
        assert ("\n%s = " % name) in out
    assert fig["droop_unmeasured"] == 0 and fig["droop_ratio"] <= 1.0 and fig["norton_ratio"] <= 1.0
    assert fig["flat_python_share"] <= rail.STEP_SHARE and fig["h_h2_share"] < rail.STEP_SHARE
    lines = (tmp_path / "out" / "results" / "rail_ss_hot.csv").read_text().splitlines()
    body = [x for x in lines if not x.startswith("#")]
    assert body[0].split(",") == list(rail.CSV_COLUMNS) and len(body) == 1 + fig["ports"]
    assert lines[-1] == "# rows: %d" % fig["ports"]


def test_whole_run_with_three_blocks_that_hold_no_flop(tmp_path):
    # blocks without loads have Norton currents of exactly zero, never NaN, and every port still gets a finite
    # ratio
    loads = [Load((3, 4), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 1600, 20.0),
             Load((8, 2), "SDFHx1_ASAP7_75t_R.ss_hot.pwl", 800, 47.0)]
    case = write_case(tmp_path / "c", grid("rail", 24, 20.0, 12, 0.2, 10.0, False, loads))
    # two dense loads in one block: flat Python and ngspice differ by 0.18, 0.136 and 0.087 of the 1 mV bound at
    # h = tmax = 0.5, 0.25 and 0.125 ps (reltol 1e-5 moved nothing), and at the PWL breakpoints by 0.111 at
    # 0.125 ps, so the run's agreement checks need 0.0625 ps
    fig = rail.run_rail(case, "ss_hot", 1, (2, 2), 0.0625, tmp_path / "out")
    empty = [r for r in fig["norton_rows"] if r["block"] != "rail_b0_0"]
    assert len(empty) == 6 and all(r["ratio"] == 0.0 for r in empty)
    assert fig["droop_unmeasured"] == 0 and math.isfinite(fig["droop_ratio"]) and fig["droop_ratio"] <= 1.0


@pytest.mark.parametrize("r_kohm, rings", [(0.0140, True), (0.0142, False)])
def test_a_pole_rings_below_a_damping_ratio_of_one_over_root_two(r_kohm, rings):
    # the tank's damping ratio is R/2 sqrt(C/L) = 50 R: 0.700 counts as oscillatory, 0.710 does not
    gl = tank(R_kohm=r_kohm)
    t = 0.05 * np.arange(401)
    inject = (0.1 * np.clip(t - 5.0, 0.0, None))[:, None]
    poles = rail.pole_residues(gl, inject, 0.05, ["t:n"], {"t:n": "t:n"})
    assert len(poles) == (1 if rings else 0)


def test_load_sizing_against_a_nodal_solve(tmp_path, capsys):
    # a 5 x 5 RC grid, one bump at the centre (2, 2), one load at (0, 0): the own droop per mA at every port
    # from a dense solve of the nodal equations written here
    g = grid("rail", 5, 20.0, 5, 0.05, 10.0, False, [Load((0, 0), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 3, 20.0)])
    case = write_case(tmp_path / "c", g)
    fig = rail.load_sizing(case, (2, 2))
    n, r, rb = 5, 2e-4, 5e-5
    idx = {(i, j): j * n + i for j in range(n) for i in range(n)}
    G = np.zeros((n * n, n * n))
    for (i, j), a in idx.items():
        for b in (idx.get((i + 1, j)), idx.get((i, j + 1))):
            if b is not None:
                G[a, a] += 1 / r
                G[b, b] += 1 / r
                G[a, b] -= 1 / r
                G[b, a] -= 1 / r
    G[idx[2, 2], idx[2, 2]] += 1 / rb
    rhs = np.zeros(n * n)
    rhs[idx[0, 0]] = 1.0                                     # 1 mA drawn at (0, 0)
    droop = 1e3 * np.linalg.solve(G, rhs)                    # mV
    for port, own in fig["own_mv_per_ma"].items():
        i, j = gridmod._grid_index("rail", port)
        assert own == pytest.approx(droop[idx[i, j]] - droop[idx[2, 2]], rel=1e-9)
    assert fig["worst_port"] in ("rail:x0y2", "rail:x2y0")
    assert fig["ma_for_limit"] == pytest.approx(rail.GRID_DROOP_MIN_MV / fig["own_mv_per_ma"][fig["worst_port"]])
    assert "worst own droop per mA" in capsys.readouterr().out


# under the sign-off
def signoff_env(tmp_path, monkeypatch, corner="ss_hot", temp=125, cell="DFFHQNx1_ASAP7_75t_R", netlist_text=None):
    """The variables signoff sets for a [[bench]] command: a header of the corner (the kit's models) and a
    netlist of the bench cell (the kit's import)."""
    from wirereduce.kit import get_kit
    kit = get_kit("asap7")
    work = tmp_path / "signoff"
    work.mkdir()
    header = work / "header.spice"
    header.write_text("* %s\n.include %s\n.temp %s\n.param vdd=0.63\n" % (corner, kit.model_path("SS"), temp))
    netlist = work / "cells.spice"
    netlist.write_text(netlist_text if netlist_text is not None
                       else kit.write_cell(cell, tmp_path / "kit").read_text())
    for k, v in (("SIGNOFF_CORNER", corner), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                 ("SIGNOFF_DIR", work)):
        monkeypatch.setenv(k, str(v))
    return work


def test_signoff_rail_remakes_the_bench_cell_s_current_from_the_signoff_netlist(tmp_path, monkeypatch, capsys):
    case = write_case(tmp_path / "c", small_grid(rlc=False, n=24, every=12, mult=400))
    work = signoff_env(tmp_path, monkeypatch)
    seen = {}

    def fake_run(rc, corner, *a, **k):           # the rail itself is run in test_whole_run_on_a_small_rc_grid
        seen.update(case=rc, corner=corner)
        return {}

    monkeypatch.setattr(rail, "run_rail", fake_run)
    fig = rail.signoff_rail(case, 1, (2, 2), 0.5, tmp_path / "out", 0.5, rail.NORTON_MOMENTS,
                            build=tmp_path / "build")
    out = capsys.readouterr().out
    assert seen["corner"] == "ss_hot" and seen["case"].pwl_dir == work / "pwl"
    fresh = work / "pwl" / "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl"
    assert "# command: wirereduce rail" in fresh.read_text()             # made here, not the committed copy
    # the other cells are the committed files; the deck drew the sign-off's header and netlist
    assert (work / "pwl" / "SDFHx1_ASAP7_75t_R.ss_hot.pwl").read_bytes() == \
        (CURRENTS / "SDFHx1_ASAP7_75t_R.ss_hot.pwl").read_bytes()
    # the same deck on the same netlist and models as the committed file: the same charge and peak
    assert abs(fig["signoff_pwl_charge_change_pct"]) < 0.01 and abs(fig["signoff_pwl_peak_change_pct"]) < 0.01
    assert "\nsignoff_pwl_charge_change_pct = " in out and fig["signoff_cell"] == "DFFHQNx1_ASAP7_75t_R"


@pytest.mark.parametrize("what, message", [
    ("no corner", "SIGNOFF_CORNER is not set"),
    ("no netlist file", "SIGNOFF_NETLIST is no file"),
    ("header of another temperature", "the bench's corner ss_hot is 125 C"),
    ("netlist of no load cell", "defines none of the case's load cells"),
    ("netlist of two load cells", "defines DFFHQNx1_ASAP7_75t_R and DHLx1_ASAP7_75t_L"),
])
def test_signoff_rail_refuses(tmp_path, monkeypatch, what, message):
    from wirereduce.kit import get_kit
    case = write_case(tmp_path / "c", small_grid(rlc=False, n=24, every=12, mult=400))
    kit = get_kit("asap7")
    text = None
    if what == "netlist of no load cell":
        text = kit.write_cell("INVx1_ASAP7_75t_R", tmp_path / "kit").read_text()
    elif what == "netlist of two load cells":
        text = "".join(kit.write_cell(c, tmp_path / "kit").read_text()
                       for c in ("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L"))
    work = signoff_env(tmp_path, monkeypatch, temp=100 if what.startswith("header") else 125, netlist_text=text)
    if what == "no corner":
        monkeypatch.delenv("SIGNOFF_CORNER")
    elif what == "no netlist file":
        (work / "cells.spice").unlink()
    monkeypatch.setattr(rail, "run_rail", lambda *a, **k: pytest.fail("run_rail reached"))
    with pytest.raises(rail.RailError, match=message):
        rail.signoff_rail(case, 1, (2, 2), 0.5, tmp_path / "out", 0.5, rail.NORTON_MOMENTS, build=tmp_path / "b")


def test_signoff_netlist_with_other_port_order_fails(tmp_path, monkeypatch):
    from wirereduce import currents as cur
    from wirereduce.kit import get_kit
    kit = get_kit("asap7")
    text = kit.write_cell("DFFHQNx1_ASAP7_75t_R", tmp_path / "kit").read_text()
    ports = kit.ports("DFFHQNx1_ASAP7_75t_R")
    line = ".subckt DFFHQNx1_ASAP7_75t_R " + " ".join(ports)
    assert line in text
    swapped = " ".join(ports[1:2] + ports[:1] + ports[2:])
    work = signoff_env(tmp_path, monkeypatch, netlist_text=text.replace(line, ".subckt DFFHQNx1_ASAP7_75t_R "
                                                                         + swapped))
    with pytest.raises(cur.CurrentsError, match="has the ports %s" % swapped):
        cur.run_currents("ss_hot", tmp_path / "pwl", 1, ["DFFHQNx1_ASAP7_75t_R"], tmp_path / "b",
                         signoff=(work / "header.spice", work / "cells.spice"))


# case files and results header
@pytest.mark.parametrize("corner", ["ss_hot", "ss"])
def test_read_case_refuses_a_net_sp_other_than_net_json_records_at_any_corner(tmp_path, corner):
    from wirereduce.nets.case import CaseFilesError
    case = write_case(tmp_path / "c", small_grid())
    assert set(rail.read_case(case, corner).files) == {"net.json", "net.sp"}
    with open(case / "net.sp", "a") as fh:
        fh.write("* one more line\n")
    with pytest.raises(CaseFilesError, match=r"c/net.sp has sha256 \w+, but its net.json records"):
        rail.read_case(case, corner)


def test_read_case_refuses_a_net_json_without_the_hash(tmp_path):
    import json
    from wirereduce.nets.case import CaseFilesError
    case = write_case(tmp_path / "c", small_grid())
    info = json.loads((case / "net.json").read_text())
    del info["files"]
    (case / "net.json").write_text(json.dumps(info, indent=1, sort_keys=True) + "\n")
    with pytest.raises(CaseFilesError, match="records no sha256 of net.sp.*write the case again"):
        rail.read_case(case, "ss_hot")


def test_the_rail_command_exits_2_on_a_changed_net_sp_before_any_run(tmp_path, monkeypatch, capsys):
    from wirereduce import cli
    case = write_case(tmp_path / "c", small_grid())
    with open(case / "net.sp", "a") as fh:
        fh.write("* one more line\n")
    monkeypatch.setattr(rail, "split_blocks", lambda *a, **k: pytest.fail("the run began"), raising=False)
    monkeypatch.setattr(gridmod, "split_blocks", lambda *a, **k: pytest.fail("the run began"))
    assert cli.main(["rail", str(case), "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "net.sp has sha256" in err[0], err
    assert not (tmp_path / "out").exists()


def test_rail_csv_opens_with_its_run_and_ends_with_its_row_count(tmp_path):
    case = rail.read_case(write_case(tmp_path / "c", small_grid()), "ss")
    rows = rail.compare_ports([0.0, 1.0], [[0.0, 0.0], [10.0, 20.0]], [[0.0, 0.0], [10.1, 20.3]], ["b", "p"],
                              {"b": "b", "p": "b"})
    path = rail.write_csv(tmp_path / "out" / "rail_ss.csv", rows, rail.results_header(case, "ss", "wirereduce rail x"))
    lines = path.read_text().splitlines()
    assert lines[0] == "# case: %s" % (tmp_path / "c").resolve().as_posix()
    assert lines[1:4] == ["# corner: ss", "# commit: %s" % __import__("wirereduce.bench").bench.commit_id(),
                          "# command: wirereduce rail x"]
    assert sorted(ln.rsplit("/", 1)[1] for ln in lines[4:6]) == ["net.json", "net.sp"]
    assert lines[4].startswith("# sha256: ") and lines[6].split(",") == list(rail.CSV_COLUMNS)
    assert len(lines) == 7 + 2 + 1 and lines[-1] == "# rows: 2"
    bare = rail.RailCase(folder=tmp_path / "c", grid=case.grid, info={}, corner="ss", case_corner="ss_hot",
                         loads=[], spice_text="", pwl_dir=CURRENTS)
    with pytest.raises(rail.RailError, match="not read by rail.read_case"):
        rail.results_header(bare, "ss")


def test_load_sizing_refuses_a_net_sp_its_net_json_does_not_record(tmp_path):
    case = write_case(tmp_path / "c", small_grid())
    assert rail.load_sizing(case, out=io.StringIO())["worst_port"]
    (case / "net.sp").write_text((case / "net.sp").read_text() + "* edited\n")
    with pytest.raises(CaseFilesError, match="net.sp has sha256"):
        rail.load_sizing(case, out=io.StringIO())


def test_breakpoint_agreement_sees_a_step_error_that_the_steps_of_h_miss():
    # both solutions agree at every step of h = 0.05 ps; the reference dips 2 mV at the breakpoint 1.025 ps,
    # between two steps, which only a comparison at the breakpoints sees
    t_model = np.arange(0.0, 2.0001, 0.05)
    ports, bumps = ["a", "b"], {"a": "b", "b": "b"}
    model = np.zeros((t_model.size, 2))
    model[:, 0] = -0.02 * np.minimum(t_model, 1.0)            # 20 mV droop at port a (V, negative)
    t_flat = np.sort(np.append(t_model, 1.025))
    flat = np.column_stack([np.interp(t_flat, t_model, model[:, 0]), np.zeros(t_flat.size)])
    flat[np.searchsorted(t_flat, 1.025), 0] -= 0.002
    at_steps = rail.worst(rail.compare_ports(t_model, -1e3 * rail._on(t_model, t_flat, flat), -1e3 * model,
                                             ports, bumps))
    assert at_steps["ratio"] == pytest.approx(0.0, abs=1e-9)
    got = rail.breakpoint_agreement(np.array([0.5, 1.025]), t_flat, flat, t_model, model, ports, bumps)
    # 2 mV against max(5 % of 22 mV, 1 mV) = 1.1 mV at port a
    assert got["port"] == "a" and got["ratio"] == pytest.approx(2.0 / 1.1, rel=1e-6)
    with pytest.raises(rail.RailError, match="no PWL breakpoint"):
        rail.breakpoint_agreement(np.zeros(0), t_flat, flat, t_model, model, ports, bumps)


def test_breakpoint_times_are_the_delayed_breakpoints_within_the_run():
    from wirereduce.reduce.ieks import Pwl
    from wirereduce.reduce.norton import Sink
    p = Pwl(times_ps=np.array([0.0, 2.0, 5.0]), values_ma=np.array([0.0, 1.0, 0.0]), source="p")
    sinks = [Sink("a", p, 1, 10.0), Sink("b", p, 3, 10.0), Sink("c", p, 1, 97.0)]
    assert list(rail.breakpoint_times(sinks, 100.0)) == [10.0, 12.0, 15.0, 97.0, 99.0]     # 102 is past the run
    assert list(rail.breakpoint_times([], 100.0)) == []
