"""Command-line inputs refused before any costly step."""
import json
import shutil
import types
from pathlib import Path

import pytest

from wirereduce import cli, rail
from wirereduce.nets import grid as gridmod
from wirereduce.nets.grid import Load, grid, grid_case
from wirereduce.spef import SpefError, read_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CURRENTS = CASES / "ck_currents"


def run(argv, capsys):
    rc = cli.main([str(a) for a in argv])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def one_line(err: str, *words) -> str:
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("wirereduce: "), err
    assert "Traceback" not in err
    for w in words:
        assert w in lines[0], (w, lines[0])
    return lines[0]


def refused(argv, capsys, *words, code=2) -> str:
    rc, out, err = run(argv, capsys)
    assert rc == code, (argv, out, err)
    return one_line(err, *words)


# grid size
def grid_args(n, rlc=False, every=16, decap=0.0):
    return types.SimpleNamespace(kind="grid", nodes=n, rlc=rlc, bump_every=every, decap_ff=decap)


@pytest.mark.parametrize("n, rlc, every, decap", [(2, False, 1, 0.0), (3, True, 16, 0.0), (7, True, 2, 0.0),
                                                   (8, False, 3, 250.0), (9, True, 4, 250.0), (40, True, 16, 250.0)])
def test_grid_node_count_is_exact(n, rlc, every, decap):
    g = grid("rail", n, 20.0, every, 0.05, 10.0, rlc, (), decap, 5.0 if decap else 0.0)
    assert cli.net_nodes(grid_args(n, rlc, every, decap))[0] == len(g.nodes())


def test_grid_past_the_node_bound_is_refused_before_it_is_generated(tmp_path, capsys, monkeypatch):
    def generated(*args, **kw):
        raise AssertionError("the grid was generated")
    monkeypatch.setattr(gridmod, "grid", generated)
    refused(["net", "--kind", "grid", "--nodes", "5000", "--out", tmp_path / "g"], capsys, "too large",
            "25,097,969 nodes", "--nodes 5000", "2,000,000")
    refused(["net", "--kind", "grid", "--nodes", "1000", "--rlc", "--out", tmp_path / "g"], capsys, "too large",
            "--nodes 1000 --rlc")
    assert not (tmp_path / "g").exists()


def test_grid_at_the_bound_runs_and_one_past_is_refused(tmp_path, capsys, monkeypatch):
    exact = len(grid("rail", 4, 20.0, 2, 0.05, 10.0, True).nodes())         # 16 + 24 + 2 x 4
    monkeypatch.setattr(cli, "MAX_NODES", exact)
    argv = ["net", "--kind", "grid", "--nodes", "4", "--rlc", "--bump-every", "2"]
    rc, out, err = run(argv + ["--out", tmp_path / "at"], capsys)
    assert rc == 0 and err == "" and "wrote" in out
    monkeypatch.setattr(cli, "MAX_NODES", exact - 1)
    refused(argv + ["--out", tmp_path / "past"], capsys, "%d nodes" % exact, "bound of %d" % (exact - 1))
    assert not (tmp_path / "past").exists()


# rail
def small_case(folder):
    loads = [Load((2, 2), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 40, 20.0),
             Load((6, 6), "DHLx1_ASAP7_75t_L.ss_hot.pwl", 40, 33.0)]
    grid_case(grid("rail", 8, 20.0, 4, 0.2, 10.0, True, loads), folder, "wirereduce net --kind grid (test)",
              CURRENTS)
    return folder


@pytest.fixture
def case(tmp_path):
    return small_case(tmp_path / "c")


@pytest.fixture
def no_run(monkeypatch):
    """rail.run_rail and rail.load_sizing record their calls and run nothing."""
    calls = []
    monkeypatch.setattr(rail, "run_rail", lambda *a, **k: calls.append(("run_rail", a, k)) or {})
    monkeypatch.setattr(rail, "load_sizing", lambda *a, **k: calls.append(("load_sizing", a, k)) or {})
    return calls


def test_rail_binary_net_sp_is_refused(case, capsys, no_run):
    (case / "net.sp").write_bytes(b"\xab\x00\xff binary\n")
    refused(["rail", case], capsys, str(case), "net.sp", "0xab")
    refused(["rail", case, "--size-load"], capsys, "net.sp")
    assert no_run == []


@pytest.mark.parametrize("flag, value", [("--moments", "0"), ("--moments", "-3"), ("--order", "0"),
                                         ("--step", "0"), ("--step", "-0.05"), ("--tmax", "nan"),
                                         ("--blocks", "0")])
def test_rail_option_out_of_range_is_refused(case, capsys, no_run, flag, value):
    argv = ["rail", case, flag, value] + (["2"] if flag == "--blocks" else [])
    refused(argv, capsys, flag)
    assert no_run == []


def test_rail_blocks_past_the_grid_are_refused_and_at_its_edge_run(case, capsys, no_run):
    refused(["rail", case, "--blocks", "2", "8"], capsys, "--blocks 2 8", "1 .. 7")
    assert no_run == []
    assert run(["rail", case, "--blocks", "7", "1"], capsys)[0] == 0
    assert [c[0] for c in no_run] == ["run_rail"] and no_run[0][1][3] == (7, 1)


def test_rail_input_refused_exits_2_and_a_run_not_judged_exits_1(case, tmp_path, capsys, monkeypatch):
    refused(["rail", case, "--pwl", tmp_path / "none"], capsys, "no folder of PWL files")
    refused(["rail", case, "--corner", "ss_cold"], capsys, "corner ss_cold")

    def step_rule(*args, **kw):
        raise rail.RailError("step rule: pole -0.1+2j rad/ps, period 3.1 ps; h = 0.05 ps exceeds T/40")
    monkeypatch.setattr(rail, "run_rail", step_rule)
    assert refused(["rail", case], capsys, "step rule", code=1) == (
        "wirereduce: rail: step rule: pole -0.1+2j rad/ps, period 3.1 ps; h = 0.05 ps exceeds T/40")


def test_rail_signoff_without_its_variables_is_refused(case, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    refused(["rail", case, "--signoff"], capsys, "SIGNOFF_CORNER")
    refused(["rail", case, "--signoff", "--corner", "ss"], capsys, "--signoff", "--corner")


def test_rail_output_that_is_a_file_is_refused_before_the_run(case, tmp_path, capsys, no_run):
    afile = tmp_path / "afile"
    afile.write_text("a file\n")
    refused(["rail", case, "--out", afile], capsys, "--out", str(afile))
    (tmp_path / "out" / "results").mkdir(parents=True)
    (tmp_path / "out" / "ss_hot").write_text("a file\n")
    refused(["rail", case, "--out", tmp_path / "out"], capsys, "--out", "ss_hot")
    (tmp_path / "out" / "ss_hot").unlink()
    (tmp_path / "out" / "results" / "rail_ss_hot.csv").mkdir()
    refused(["rail", case, "--out", tmp_path / "out"], capsys, "rail_ss_hot.csv", "is a folder")
    assert no_run == []


def test_size_load_without_net_sp_is_refused(case, capsys, no_run):
    (case / "net.sp").unlink()
    refused(["rail", case, "--size-load"], capsys, "no net.sp")
    refused(["rail", case.parent / "nocase", "--size-load"], capsys, "no such case folder")
    assert no_run == []


def edit_json(case, **segment):
    info = json.loads((case / "net.json").read_text())
    info["segment"].update(segment)
    (case / "net.json").write_text(json.dumps(info))


@pytest.mark.parametrize("r_ohm, words", [(-0.2, ["segment.r_ohm", "-0.2", "not a positive"]),
                                          (0.0, ["segment.r_ohm", "not a positive"]),
                                          (0.2000001, ["segment.r_ohm", "made with 0.2"]),
                                          ("0.2", ["segment.r_ohm"]), (None, ["segment.r_ohm"])])
def test_size_load_with_a_garbled_segment_value_is_refused(case, capsys, no_run, r_ohm, words):
    edit_json(case, r_ohm=r_ohm)
    refused(["rail", case, "--size-load"], capsys, *words)
    assert no_run == []


def test_size_load_of_a_whole_case_runs(case, capsys, no_run):
    edit_json(case, r_ohm=0.2)
    assert run(["rail", case, "--size-load"], capsys)[0] == 0
    assert [c[0] for c in no_run] == ["load_sizing"]


def test_rail_case_with_check_segments_is_refused(case, capsys, monkeypatch):
    seen = []
    from wirereduce import segments_check
    monkeypatch.setattr(segments_check, "main", lambda args: seen.append(args) or 0)
    refused(["rail", case, "--check-segments"], capsys, "--check-segments", "CASE %s" % case)
    refused(["rail", "--check-segments", "--size-load", "--order", "3"], capsys, "--order", "--size-load")
    assert seen == []
    assert run(["rail", "--check-segments", "--out", case.parent / "segments.md"], capsys)[0] == 0
    assert len(seen) == 1


# temperatures
@pytest.mark.parametrize("temp, runs", [("-273.15", True), ("-273.16", False), ("-300", False)])
def test_temperature_below_absolute_zero_is_refused(temp, runs, capsys):
    argv = ["char", "--corner", "SS", "--temp", temp, "--plan"]
    if runs:
        rc, out, _ = run(argv, capsys)
        assert rc == 0 and "model extrapolation (temperature %s C outside -40..125 C)" % temp in out
    else:
        refused(argv, capsys, "--temp", temp, "absolute zero")


def test_bench_temperature_below_absolute_zero_is_refused(capsys):
    refused(["bench", "--corner", "SS", "--temp", "-274"], capsys, "--temp", "absolute zero")


# the branch seed
def test_branch_without_a_seed_is_refused(tmp_path, capsys):
    refused(["net", "--kind", "branch", "--count", "3", "--out", tmp_path / "b"], capsys, "--seed", "required")
    assert not (tmp_path / "b").exists()
    rc, out, err = run(["net", "--kind", "branch", "--seed", "0", "--count", "3", "--out", tmp_path / "b",
                        "--no-elmore"], capsys)
    assert rc == 0 and err == ""


# reduce
def test_reduce_refusal_goes_to_stderr(tmp_path, capsys, monkeypatch):
    case = tmp_path / "ht1"
    shutil.copytree(CASES / "ht1", case)
    shutil.rmtree(case / "models", ignore_errors=True)
    from wirereduce.reduce import hier, passivity  # noqa: F401
    from wirereduce.reduce.passivity import PassivityResult
    # hier takes check_passivity by name when it is first imported, so it is imported before the patch
    monkeypatch.setattr(passivity, "check_passivity",
                        lambda m: PassivityResult(False, {}, ["least eigenvalue of C~ -3e-10 below -1e-10 x 1"]))
    rc, out, err = run(["reduce", case, "--order", "1"], capsys)
    assert rc == 1
    one_line(err, "not written", "Theorem 1 check failed", "prima_q1")
    assert "not written" not in out and "Theorem 1" not in out


# sinks without a DC path
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

*D_NET clk 1.6

*CONN
*I drv:GCLK O *D ICGx2_ASAP7_75t_SL
*I s0:CLK I *D DFFHQNx1_ASAP7_75t_R
*I s1:CLK I *D DFFHQNx1_ASAP7_75t_R

*CAP
1 clk:1 0.5
2 clk:2 0.5
3 s0:CLK 0.3
4 s1:CLK 0.3

*RES
1 drv:GCLK clk:1 0.1
2 clk:1 s0:CLK 0.2
{s1_res}
*INDUC
1 clk:1 clk:2 0.000001

*END
"""


def spef_case(tmp_path, s1_res: str, cap_s1: bool = True) -> Path:
    text = SPEF.format(s1_res=s1_res)
    if not cap_s1:
        text = text.replace("4 s1:CLK 0.3\n", "").replace("*D_NET clk 1.6", "*D_NET clk 1.3")
    folder = tmp_path / "net"
    folder.mkdir()
    (folder / "net.spef").write_text(text)
    return folder


def test_spef_sink_reached_through_r_and_l_is_read(tmp_path):
    net = read_spef(spef_case(tmp_path, "3 clk:2 s1:CLK 0.2") / "net.spef")
    assert net.ports == ["drv:GCLK", "s0:CLK", "s1:CLK"]


def test_spef_sink_with_a_capacitor_only_names_the_pin(tmp_path):
    folder = spef_case(tmp_path, "")
    line = (folder / "net.spef").read_text().splitlines().index("*I s1:CLK I *D DFFHQNx1_ASAP7_75t_R") + 1
    with pytest.raises(SpefError, match=r"net\.spef:%d: sink pin s1:CLK has no DC path to the driver drv:GCLK"
                       % line):
        read_spef(folder / "net.spef")


def test_spef_sink_on_no_element_names_the_pin(tmp_path):
    with pytest.raises(SpefError, match=r"port s1:CLK is on no element"):
        read_spef(spef_case(tmp_path, "", cap_s1=False) / "net.spef")


def test_spef_sinks_cut_off_are_all_named(tmp_path):
    folder = spef_case(tmp_path, "")
    text = (folder / "net.spef").read_text().replace("2 clk:1 s0:CLK 0.2\n", "")
    (folder / "net.spef").write_text(text)
    with pytest.raises(SpefError, match=r"sink pin s0:CLK has no DC path .* \(and s1:CLK\)"):
        read_spef(folder / "net.spef")


def test_reduce_refuses_a_sink_with_no_dc_path(tmp_path, capsys):
    from wirereduce.nets.case import record_file_hashes
    folder = spef_case(tmp_path, "")
    (folder / "net.sp").write_text("* the SPEF alone is read by reduce\n")
    (folder / "net.json").write_text("{}\n")
    record_file_hashes(folder)
    refused(["reduce", folder, "--order", "1"], capsys, "s1:CLK", "no DC path")
    assert not (folder / "models").exists()


# --help
def test_help_description_is_a_whole_sentence(capsys):
    description = cli.parser().description
    assert description.endswith(".") and "rail and report" in description
    with pytest.raises(SystemExit) as stop:
        cli.main(["--help"])
    assert stop.value.code == 0
    assert " ".join(capsys.readouterr().out.split()).count(description) == 1
