"""tools/rail_scaling.py on hand counts and given figures, with no rail run and no ngspice."""
import importlib.util
import json
import math
from pathlib import Path

import pytest

from wirereduce import mna, rail
from wirereduce.nets import grid as gridmod

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("rail_scaling", ROOT / "tools" / "rail_scaling.py")
rs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rs)


# size rule
@pytest.mark.parametrize("rlc, by_hand", [
    # 8 x 8 with 2 x 2 bumps, RC: 64 grid + 64 decoupling mid + 4 bump ports = 132
    # RLC: 64 grid + 64 decoupling mid + 2 * 8 * 7 = 112 segment mid + 4 bump mid + 4 bump ports = 248
    (False, 132), (True, 248)])
def test_node_count_of_a_written_case_against_a_count_by_hand(tmp_path, rlc, by_hand):
    pattern = rs.grid6_lattice()
    info = rs.write_case(tmp_path / "c", 8, rlc, 2, rs.loads_of(8, "ss_hot", pattern, 1))
    assert info["all_nodes"] == by_hand == rs.node_count(8, rlc, 4)
    assert len(info["bumps"]) == 4 and len(info["loads"]) == 64
    assert info["decap"] == {"c_ff": rs.DECAP_FF, "r_ohm": rs.DECAP_R_OHM}
    assert info["bump"]["r_ohm"] == rs.BUMP_R_OHM and info["bump"]["l_ph"] == (rs.BUMP_L_PH if rlc else 0.0)
    assert info["segment"] == {"r_ohm": 0.2, "l_ph": 1.0 if rlc else 0.0, "c_ff": 0.024}


def test_node_count_formula_on_the_benchmark_s_grids():
    for kind, n, _h, _tmax in rs.GRIDS:
        b = rs.choose_split(n, kind == "RLC")["b"]
        g = rs.make_grid(n, kind == "RLC", b)
        assert len(g.nodes()) == rs.node_count(n, kind == "RLC", b * b)
    # without the decoupling the formula drops its N^2 mid nodes: 3 x 3 RC, one bump: 9 + 1
    assert rs.node_count(3, False, 1, decap=False) == 10
    assert len(gridmod.grid("rail", 3, 20.0, 3, 0.2, 10.0, False).nodes()) == 10


def test_one_bump_near_the_middle_of_each_block():
    g = rs.make_grid(40, True, 2)
    assert [(b["i"], b["j"]) for b in g.meta["bumps"]] == [(9, 9), (29, 9), (9, 29), (29, 29)]   # grid6's
    assert rs.bump_every(54, 3) == 18 and [b["i"] for b in rs.make_grid(54, False, 3).meta["bumps"]][:3] == [8, 26, 44]


# block and q chooser
def test_largest_q_just_inside_and_past_the_budget():
    assert rs.largest_q([("a", 3, 24)], 5) == (2, "a")          # 4 q p = 24 <= 24 at q = 2
    assert rs.largest_q([("a", 3, 23)], 5) == (1, "a")          # one state short of q = 2
    assert rs.largest_q([("a", 3, 11)], 5) == (0, "a")          # one state short of q = 1
    assert rs.largest_q([("a", 1, 400)], 5) == (5, "a")         # capped at q_max


@pytest.mark.parametrize("blocks", [[("a", 3, 24), ("b", 2, 24)], [("b", 2, 24), ("a", 3, 24)]])
def test_largest_q_is_the_least_over_the_blocks_in_both_orders(blocks):
    # a takes q <= 2, b takes q <= 3: the largest q every block takes is 2, a limits it
    assert rs.largest_q(blocks, 5) == (2, "a")


@pytest.mark.parametrize("bad", [[], [("a", 0, 10)], [("a", 2, 1.5)], [("a", True, 10)]])
def test_largest_q_refuses_garbled_blocks(bad):
    with pytest.raises(rs.ScalingError):
        rs.largest_q(bad, 5)


def fake_sizes(table):
    """sizes(n, rlc, b) from a table b -> [(name, p, n_x)]."""
    return lambda n, rlc, b: table[b]


def test_split_just_past_the_budget_moves_to_fewer_blocks():
    # at 3 x 3 one block is a state short of q = 1; at 2 x 2 every block takes q = 3
    table = {3: [("b0", 4, 16), ("b1", 4, 15)], 2: [("c0", 5, 60), ("c1", 5, 61)]}
    got = rs.choose_split(54, False, 5, fake_sizes(table), b_first=3)
    assert (got["b"], got["q"], got["limiting"]) == (2, 3, "c0")
    assert got["tried"] == [(3, 0, "b1"), (2, 3, "c0")]


def test_split_just_past_the_budget_at_two_by_two_is_refused():
    table = {2: [("c0", 5, 19), ("c1", 5, 60)]}
    with pytest.raises(rs.ScalingError, match="no q >= 1 .* 2 x 2 .* c0"):
        rs.choose_split(10, False, 5, fake_sizes(table), b_first=2)
    table = {2: [("c0", 5, 20), ("c1", 5, 60)]}
    assert rs.choose_split(10, False, 5, fake_sizes(table), b_first=2)["q"] == 1


@pytest.mark.parametrize("q_max, q", [(5, 4), (3, 3)])
def test_split_takes_the_largest_q(q_max, q):
    table = {2: [("c0", 5, 80), ("c1", 5, 90)]}
    assert rs.choose_split(10, False, q_max, fake_sizes(table), b_first=2)["q"] == q


@pytest.mark.parametrize("kind, n", [("RC", 10), ("RLC", 16)])
def test_chosen_q_is_what_run_rail_s_budget_takes_and_one_more_is_not(kind, n):
    got = rs.choose_split(n, kind == "RLC")
    parts = gridmod.split_blocks(rs.make_grid(n, kind == "RLC", got["b"]), got["b"], got["b"])
    pens = [mna.stamp(p) for p in parts]
    rail.check_budget(parts, pens, got["q"])
    if got["q"] < rs.Q_MAX:
        with pytest.raises(rail.RailError, match="would be unreduced"):
            rail.check_budget(parts, pens, got["q"] + 1)


def test_first_split_from_the_grid_side():
    assert [rs.first_split(n) for n in (8, 40, 54, 70)] == [2, 2, 3, 3]


# loads
def test_lattice_is_grid6_s_at_forty_and_refused_below_eight():
    assert rs.lattice(40) == [2, 7, 12, 17, 22, 27, 32, 37]
    assert rs.lattice(8) == list(range(8))
    with pytest.raises(rs.ScalingError, match="N >= 8"):
        rs.lattice(7)


def test_loads_take_grid6_s_cells_and_arrivals():
    pattern = rs.grid6_lattice()
    loads = rs.loads_of(40, "ss", pattern, 7)
    grid6 = json.loads(rs.GRID6.read_text())["loads"]
    assert [(i, j, a) for i, j, _, _, a in loads] == [(r["i"], r["j"], r["arrival_ps"]) for r in grid6]
    assert [p for _, _, p, _, _ in loads] == [r["pwl"].replace(".ss_hot.", ".ss.") for r in grid6]
    assert {m for _, _, _, m, _ in loads} == {7}


@pytest.mark.parametrize("text", ["{", json.dumps({"loads": [{"i": 1, "j": 1, "cell": "X", "arrival_ps": 1}]})])
def test_grid6_lattice_garbled_fails(tmp_path, text):
    (tmp_path / "net.json").write_text(text)
    with pytest.raises(rs.ScalingError, match="net.json"):
        rs.grid6_lattice(tmp_path / "net.json")


def test_load_rule_below_the_cap():
    # 0.05 mV a flop: 20.1 / 0.05 = 402 flops, and 1 um^2 a node of flops fits 1600 of them in 1600 um^2
    got = rs.size_load(0.05, 1.0, 1600.0)
    assert got == {"rule_multiplicity": 402, "cap_multiplicity": 1600, "multiplicity": 402}
    assert rs.size_load(0.5, 1.0, 1600.0, 30.0)["rule_multiplicity"] == 60          # exactly 60: not 61


def test_load_cap_binds_just_past_the_rule():
    # room for 402 flops a node: the rule fits; room for 401.9: the cap binds and the row runs at 401
    assert rs.size_load(0.05, 1.0, 402.0)["multiplicity"] == 402
    got = rs.size_load(0.05, 1.0, 401.9)
    assert got == {"rule_multiplicity": 402, "cap_multiplicity": 401, "multiplicity": 401}
    assert rs.cap_cell(got) == "yes (rule 402, cap 401)"
    assert rs.cap_cell(rs.size_load(0.05, 1.0, 402.0)) == "no"


@pytest.mark.parametrize("args", [(0.0, 1.0, 1600.0), (-0.05, 1.0, 1600.0), (math.nan, 1.0, 1600.0),
                                  (0.05, math.inf, 1600.0), (0.05, 1.0, "1600"), (True, 1.0, 1600.0),
                                  (0.05, 1.0, 0.5)])
def test_load_sizing_refuses_garbled_figures_and_a_grid_too_small_for_one_flop(args):
    with pytest.raises(rs.ScalingError, match="load sizing"):
        rs.size_load(*args)


def test_load_sizing_on_a_written_case_scales_with_the_flops(tmp_path):
    # RC 8 x 8, 2 x 2 bumps: the rule stays below the cap, and m flops a node give m times the droop of one
    pattern = rs.grid6_lattice()
    unit = rs.write_case(tmp_path / "unit", 8, False, 2, rs.loads_of(8, "ss_hot", pattern, 1))
    one = rs.own_droop_per_flop(tmp_path / "unit", "ss_hot", 2, 0.05)
    areas = rs.cell_areas(sorted({r["cell"] for r in unit["loads"]}))
    got = rs.size_load(one["own_mv"], rs.flop_area_um2(unit["loads"], areas), rs.grid_area_um2(8))
    m = got["multiplicity"]
    assert m == got["rule_multiplicity"] < got["cap_multiplicity"]
    assert rs.flop_area_pct(8, m, unit["loads"], areas) < 100.0
    rs.write_case(tmp_path / "sized", 8, False, 2, rs.loads_of(8, "ss_hot", pattern, m))
    sized = rs.own_droop_per_flop(tmp_path / "sized", "ss_hot", 2, 0.05)
    assert sized["port"] == one["port"] and sized["own_mv"] == pytest.approx(m * one["own_mv"], rel=1e-9)
    assert (m - 1) * one["own_mv"] < rs.SIZING_MV <= sized["own_mv"]


def test_out_inside_the_repository_is_refused_unless_under_build(tmp_path):
    with pytest.raises(rs.ScalingError, match="not under build"):
        rs.check_out(ROOT / "tests" / "cases" / "scaling")
    assert rs.check_out(ROOT / "build" / "rail_scaling") == ROOT / "build" / "rail_scaling"
    assert rs.check_out(tmp_path) == tmp_path.resolve()


def test_a_missing_corner_file_is_refused():
    with pytest.raises(rs.ScalingError, match="corner nokit_corner: no PWL file"):
        rs.check_currents("nokit_corner", rs.grid6_lattice())


# table
def ran(**over):
    row = {"kind": "RC", "n": 10, "h_ps": 0.05, "tmax_ps": 0.2, "name": "rc10", "nodes": 204, "b": 2, "q": 1,
           "multiplicity": 593, "rule_multiplicity": 593, "cap_multiplicity": 1839, "hiprime_seconds": 0.5,
           "python_flat_seconds": 2.0, "ngspice_seconds": 4.0, "droop_ratio": 0.471, "flat_python_share": 0.008,
           "flat_states": 200, "model_states": 63, "ports": 23, "blocks": 4, "grid_droop_mv": 20.11,
           "flop_area_pct": 32.2}
    row.update(over)
    return row


RUN = {"command": "build/venv/bin/python tools/rail_scaling.py --out build/rail_scaling --corner ss_hot",
       "commit": "abc1234", "date": "2025-01-01", "nproc": 8, "machine": "x86_64", "jobs": 1, "corner": "ss_hot",
       "wall_seconds": 12.0, "out": "build/rail_scaling"}


def test_table_prints_figures_and_the_error_of_a_run_that_raised():
    err = {"kind": "RLC", "n": 8, "h_ps": 0.05, "tmax_ps": 0.2, "name": "rlc8", "nodes": 248, "b": 2, "q": 1,
           "multiplicity": 1112, "rule_multiplicity": 1429, "cap_multiplicity": 1112, "flop_area_pct": 99.9,
           "error": "RailError: the flat Python backward Euler solve ... differ by 0.4119 of the bound"}
    text = rs.write_table([err, ran()], RUN)
    lines = text.splitlines()
    good = [x for x in lines if x.startswith("| RC | 10 x 10 |")]
    bad = [x for x in lines if x.startswith("| RLC | 8 x 8 |")]
    assert len(good) == 1 and len(bad) == 1
    cells = [c.strip() for c in good[0].strip("|").split("|")]
    assert cells[:12] == ["RC", "10 x 10", "204", "200", "2 x 2", "1", "0.05", "0.2", "63", "0.500", "2.000", "4.00"]
    assert cells[12:14] == ["4.000", "8.00"] and cells[14:16] == ["0.471", "0.008"]
    assert cells[16:21] == ["593", "32.2", "no", "20.1", "pass"] and cells[21] == ""
    bad_cells = [c.strip() for c in bad[0].strip("|").split("|")]
    assert bad_cells[-1].startswith("RailError: the flat Python backward Euler solve")
    assert bad_cells[:8] == ["RLC", "8 x 8", "248", "-", "2 x 2", "1", "0.05", "0.2"]
    assert bad_cells[16:19] == ["1112", "99.9", "yes (rule 1429, cap 1112)"]
    assert set(bad_cells[8:16]) == {"-"} and bad_cells[19:21] == ["-", "-"]     # no figure of the run
    assert len(bad_cells) == len(cells) == len(rs.COLUMNS)
    assert "0.4119" not in "".join(bad_cells[:-1])
    assert RUN["command"] in text and "ss_hot" in text and "nproc 8" in text and "OPENBLAS_NUM_THREADS=1" in text
    assert "| 4 | RLC | 5803 | 11.81 | 427.2 | 36.6 |" in text and "| 3 | RC | 203 | 2.52 | 17.1 | 6.79 |" in text
    assert "1 of 2 runs ran" in text
    assert "The cap bound on RLC 8 x 8 at h 0.05 ps." in text


@pytest.mark.parametrize("droop_mv, ratio, verdict", [(20.0, 1.0, "pass"), (20.0, 1.001, "miss"),
                                                      (19.99, 0.5, "the bound cannot tell"),
                                                      (19.99, 3.0, "the bound cannot tell")])
def test_a_run_below_twenty_millivolts_is_never_a_pass(droop_mv, ratio, verdict):
    row = ran(grid_droop_mv=droop_mv, droop_ratio=ratio, multiplicity=1839, rule_multiplicity=2500)
    line = [x for x in rs.write_table([row], RUN).splitlines() if x.startswith("| RC | 10 x 10 |")][0]
    assert [c.strip() for c in line.strip("|").split("|")][18:21] == ["yes (rule 2500, cap 1839)",
                                                                      "%.1f" % droop_mv, verdict]
    text = rs.findings([row])
    assert ("1 of 1 runs" if verdict == "pass" else "0 of 1 runs") in text
    assert ("The bound cannot tell on RC 10 x 10" in text) == (verdict == "the bound cannot tell")


@pytest.mark.parametrize("key", list(rs.RUN_FIGURES) + list(rs.CASE_FIGURES))
def test_a_missing_figure_fails(key):
    row = ran()
    del row[key]
    with pytest.raises(rs.ScalingError, match=key):
        rs.write_table([row], RUN)


@pytest.mark.parametrize("key, value", [("droop_ratio", math.nan), ("hiprime_seconds", math.inf),
                                        ("ngspice_seconds", "4.0"), ("hiprime_seconds", 0.0), ("kind", "RCL"),
                                        ("blocks", 9), ("multiplicity", 594), ("cap_multiplicity", 500),
                                        ("rule_multiplicity", True)])
def test_a_garbled_figure_fails(key, value):
    with pytest.raises(rs.ScalingError):
        rs.write_table([ran(**{key: value})], RUN)


def test_no_rows_or_an_empty_error_or_a_short_run_record_fails():
    with pytest.raises(rs.ScalingError, match="no grids"):
        rs.write_table([], RUN)
    with pytest.raises(rs.ScalingError, match="empty error"):
        rs.write_table([{"kind": "RC", "n": 10, "name": "rc10", "error": " "}], RUN)
    short = dict(RUN)
    del short["corner"]
    with pytest.raises(rs.ScalingError, match="corner"):
        rs.write_table([ran()], short)


def test_flop_area_by_hand():
    # 2 loads of 10 flops, 0.25 and 0.5 um^2 a flop: 7.5 um^2 on a 3 x 3 grid of (2 x 20 um)^2 = 1600 um^2
    loads = [{"cell": "A"}, {"cell": "B"}]
    assert rs.grid_area_um2(3) == pytest.approx(1600.0)
    assert rs.flop_area_um2(loads, {"A": 0.25, "B": 0.5}) == pytest.approx(0.75)
    assert rs.flop_area_pct(3, 10, loads, {"A": 0.25, "B": 0.5}) == pytest.approx(100 * 7.5 / 1600)
    with pytest.raises(rs.ScalingError, match="no cell area for B"):
        rs.flop_area_pct(3, 10, loads, {"A": 0.25})


def test_a_grid_that_raises_is_a_row_with_its_error_and_no_figure(tmp_path):
    # 7 x 7 RC: at 2 x 2 no block takes q = 1 (choose_split refuses), before any case is written
    row = rs.run_grid(("RC", 7, 0.05, 0.2, "ss_hot", str(tmp_path), {}))
    assert row["error"].startswith("ScalingError: grid 7 x 7 (RC): no q >= 1") and not row["internal"]
    assert not any(k in row for k in rs.RUN_FIGURES) and not (tmp_path / "cases").exists()
    assert "Traceback" in (tmp_path / "logs" / "rc7.log").read_text()


def test_a_run_at_another_step_is_named_by_it_and_sorted_after_the_default_step():
    assert rs.grid_name("RLC", 8) == "rlc8" and rs.grid_name("RLC", 8, 0.0025, 0.01) == "rlc8_h0.0025_t0.01"
    assert rs.grid_name("RLC", 8, 0.05, 0.01) == "rlc8_h0.05_t0.01"
    rows = [ran(kind="RLC", n=8, h_ps=0.0025, tmax_ps=0.01, name="rlc8_h0.0025_t0.01"),
            ran(kind="RLC", n=8, name="rlc8")]
    for order in (rows, rows[::-1]):
        lines = [x for x in rs.write_table(order, RUN).splitlines() if x.startswith("| RLC | 8 x 8 |")]
        assert [(x.split("|")[7].strip(), x.split("|")[8].strip()) for x in lines] == [("0.05", "0.2"),
                                                                                       ("0.0025", "0.01")]


def test_findings_name_each_miss_and_the_speed_ranges_in_both_orders():
    rows = [ran(kind="RLC", n=8, q=1, h_ps=0.0025, name="rlc8", droop_ratio=9.284, python_flat_seconds=1.0,
                hiprime_seconds=0.5),
            ran(kind="RLC", n=16, q=3, name="rlc16", droop_ratio=1.0, python_flat_seconds=3.0, hiprime_seconds=1.0,
                ngspice_seconds=0.5),
            ran(python_flat_seconds=2.0, hiprime_seconds=0.5)]
    for order in (rows, rows[::-1]):
        text = rs.findings(order)
        assert "On RLC grids the speed-up of HiPRIME was 2.00 to 3.00 x over flat backward Euler" in text
        assert "0.50 to 8.00 x over flat ngspice, against 10.7 to 41.2 x over Back Euler in the paper's Table 4" in text
        assert "On RC grids the speed-up of HiPRIME was 4.00 x over" in text and "6.79 to 95.8 x" in text
        # 1.0 is within the bound; only the 8 x 8 run misses
        assert "2 of 3 runs that ran are within" in text
        assert "Missing the bound: RLC 8 x 8 at h 0.0025 ps with q 1 (ratio 9.284, own droop 20.1 mV)" in text
    assert "1 of 1 runs that ran are within" in rs.findings([ran()]) and "Missing" not in rs.findings([ran()])
    assert rs.findings([{"kind": "RC", "n": 7, "error": "x"}]) == "No run made figures."
