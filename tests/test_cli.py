"""Exit codes and one-line errors of cli.py, run in-process."""
import signal
import types

import pytest

from wirereduce import cli
from wirereduce.nets.branch import branch
from wirereduce.nets.htree import htree
from wirereduce.nets.mesh import mesh
from wirereduce.sim.pool import Interrupted

DFF = "DFFHQNx1_ASAP7_75t_R"


def run(argv, capsys):
    rc = cli.main([str(a) for a in argv])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def refused(argv, capsys, *words):
    rc, out, err = run(argv, capsys)
    assert rc == 2, (argv, out, err)
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("wirereduce: "), (argv, err)
    assert "Traceback" not in err + out
    for w in words:
        assert w in lines[0], (argv, w, lines[0])
    return lines[0]


@pytest.fixture
def afile(tmp_path):
    f = tmp_path / "afile"
    f.write_text("not a folder\n")
    return f


# one row per bad input: arguments (`{file}` is an existing file, `{dir}` a fresh folder), words in the line
BAD = [
    (["char", "--jobs", "0", "--plan"], ["--jobs", "at least 1"]),
    (["char", "--jobs", "-3", "--plan"], ["--jobs"]),
    (["char", "--jobs", "two", "--plan"], ["--jobs"]),
    (["char", "--cells", "--plan"], ["--cells"]),
    (["char", "--cells", DFF, DFF, "--plan"], ["--cells", DFF, "more than once"]),
    (["char", "--cells", "nocell", "--plan"], ["nocell", "no name is near it"]),
    (["char", "--cells", "ASYNC_DFFHx1_ASAP7_75t_SL", "--plan"], ["ASYNC_DFFHx1_ASAP7_75t_SL", "nearest names"]),
    (["char", "--cells", "NOR2xp33_ASAP7_75t_R", "--plan"], ["--cells NOR2xp33_ASAP7_75t_R", "cells.toml"]),
    (["char", "--corner", "SS", "--temp", "nan", "--plan"], ["--temp", "nan"]),
    (["char", "--corner", "SS", "--temp", "inf", "--plan"], ["--temp", "inf"]),
    (["char", "--corner", "SS", "--temp", "-inf", "--plan"], ["--temp"]),
    (["char", "--corner", "SS", "--temp", "hot", "--plan"], ["--temp"]),
    (["char", "--corner", "SS", "--vdd", "0", "--plan"], ["--vdd", "positive"]),
    (["char", "--corner", "SS", "--vdd", "-0.7", "--plan"], ["--vdd"]),
    (["char", "--corner", "SS", "--vdd", "nan", "--plan"], ["--vdd", "nan"]),
    (["char", "--corner", "SS", "--vdd", "inf", "--plan"], ["--vdd", "inf"]),
    (["char", "--corner", "ss_hot", "--temp", "25", "--plan"], ["--corner ss_hot", "sign-off corner", "--temp"]),
    (["char", "--corner", "ss_hot", "--vdd", "0.7", "--plan"], ["--corner ss_hot", "sign-off corner", "--vdd"]),
    (["char", "--corner", "slowest", "--plan"], ["unknown corner", "slowest", "ss_hot", "TT, SS, FF"]),
    (["char", "--kit", "nokit", "--plan"], ["nokit", "asap7"]),
    (["char", "--out", "{file}", "--plan"], ["--out", "{file}", "not a folder"]),
    (["char", "--build", "{file}/sub", "--plan"], ["--build", "{file}", "is a file"]),
    (["char", "--bogus"], ["--bogus"]),
    (["net", "--kind", "spiral", "--out", "{dir}"], ["--kind", "spiral"]),
    (["net", "--kind", "htree"], ["--out"]),
    (["net", "--kind", "htree", "--levels", "0", "--out", "{dir}"], ["--levels", "at least 1"]),
    (["net", "--kind", "htree", "--seg", "0", "--out", "{dir}"], ["--seg"]),
    (["net", "--kind", "htree", "--span", "0", "--out", "{dir}"], ["--span", "positive"]),
    (["net", "--kind", "htree", "--span", "nan", "--out", "{dir}"], ["--span"]),
    (["net", "--kind", "htree", "--levels", "9", "--out", "{dir}"], ["too large", "2,097,145 nodes", "2,000,000"]),
    (["net", "--kind", "htree", "--levels", "1000000", "--out", "{dir}"], ["too large", "--levels 1000000"]),
    (["net", "--kind", "branch", "--seed", "1", "--count", "0", "--out", "{dir}"], ["--count"]),
    (["net", "--kind", "branch", "--count", "3", "--out", "{dir}"], ["--kind branch", "--seed is required"]),
    (["net", "--kind", "branch", "--seed", "-1", "--out", "{dir}"], ["--seed"]),
    (["net", "--kind", "branch", "--seed", "1", "--count", "166667", "--out", "{dir}"],
     ["too large", "--count 166667"]),
    (["net", "--kind", "mesh", "--n", "0", "--out", "{dir}"], ["--n"]),
    (["net", "--kind", "mesh", "--n", "1", "--out", "{dir}"], ["--n 1", "odd"]),
    (["net", "--kind", "mesh", "--n", "4", "--out", "{dir}"], ["--n 4", "odd"]),
    (["net", "--kind", "mesh", "--n", "1415", "--out", "{dir}"], ["too large", "2,002,229 nodes", "--n 1415"]),
    (["net", "--kind", "mesh", "--pitch", "-20", "--out", "{dir}"], ["--pitch"]),
    (["net", "--kind", "mesh", "--pitch", "inf", "--out", "{dir}"], ["--pitch"]),
    (["net", "--kind", "mesh", "--layer", "M5", "--out", "{dir}"], ["--layer M5"]),
    (["net", "--kind", "htree", "--name", "a-b", "--out", "{dir}"], ["--name", "a-b"]),
    (["net", "--kind", "htree", "--name", "a__b", "--out", "{dir}"], ["--name", "a__b"]),
    (["net", "--kind", "htree", "--sinks", "--out", "{dir}"], ["--sinks"]),
    (["net", "--kind", "htree", "--sinks", "nocell", "--out", "{dir}"], ["nocell"]),
    (["net", "--kind", "htree", "--sinks", "INVx1_ASAP7_75t_R", "--out", "{dir}"], ["--sinks INVx1_ASAP7_75t_R"]),
    (["net", "--kind", "htree", "--corner", "nocorner", "--out", "{dir}"], ["--corner nocorner", "no Liberty"]),
    (["net", "--kind", "htree", "--out", "{file}"], ["--out", "{file}", "not a folder"]),
    (["net", "--kind", "htree", "--out", "{file}/case"], ["--out", "{file}", "is a file"]),
    (["net", "--kind", "htree", "--kit", "nokit", "--out", "{dir}"], ["nokit"]),
    (["rail"], ["--check-segments"]),
    (["net", "--kind", "grid", "--out", "{dir}"], ["--nodes"]),
    (["net", "--kind", "grid", "--nodes", "1415", "--out", "{dir}"], ["too large", "--nodes 1415"]),
    (["char", "--corner", "SS", "--temp", "-273.16", "--plan"], ["--temp", "absolute zero"]),
    (["rail", "{dir}"], ["no such case folder"]),
    (["rail", "{dir}", "--check-segments"], ["--check-segments", "CASE"]),
    (["rail", "{file}", "--moments", "0"], ["--moments"]),
    (["currents", "--out", "{dir}", "--jobs", "0"], ["--jobs"]),
    (["currents", "--out", "{dir}", "--cells", "nocell"], ["nocell"]),
    (["report", "--bench", "{dir}"], ["no results", "{dir}"]),
    (["report", "{file}"], ["{file}"]),
    (["bench", "--driver", "nocell"], ["nocell"]),
    (["bench", "--driver", "INVx1_ASAP7_75t_R"], ["--driver INVx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_SL only"]),
    (["bench", "--sinks", "ASYNC_DFFHx1_ASAP7_75t_SL"], ["ASYNC_DFFHx1_ASAP7_75t_SL", "nearest names"]),
    (["bench", "--sinks", "DFFHQNx1_ASAP7_75t_R"], ["--sinks", "write the net again"]),
    (["bench", "{dir}"], ["no net.json"]),
    (["bench", "--split", "{file}"], ["{file}"]),
    (["bench", "--order", "0"], ["--order"]),
    (["bench", "--jobs", "0"], ["--jobs"]),
    (["bench", "--corner", "nocorner"], ["nocorner"]),
    (["bench", "--signoff"], ["SIGNOFF_CORNER"]),
    ([], ["command"]),
    (["nocommand"], ["nocommand"]),
]


@pytest.mark.parametrize("argv, words", BAD, ids=[" ".join(a) or "no arguments" for a, _ in BAD])
def test_bad_input_exits_2_with_one_line(argv, words, afile, tmp_path, capsys):
    fill = {"{file}": str(afile), "{dir}": str(tmp_path / "case")}

    def sub(text):
        for k, v in fill.items():
            text = text.replace(k, v)
        return text
    refused([sub(a) for a in argv], capsys, *[sub(w) for w in words])
    assert not (tmp_path / "case").exists()


def test_unwritable_output_folder_exits_2(tmp_path, capsys):
    locked = tmp_path / "locked"
    locked.mkdir(mode=0o500)
    try:
        (locked / "probe").write_text("")
    except PermissionError:
        refused(["char", "--out", locked / "lib", "--plan"], capsys, "--out", str(locked), "not writable")
        return
    finally:
        locked.chmod(0o700)
    pytest.skip("running as root: chmod 0o500 does not stop writing; BAD's rows with a path under {file} "
                "run as root too")


# limits
def test_jobs_1_runs_and_0_is_refused(capsys):
    assert run(["char", "--jobs", "1", "--plan"], capsys)[0] == 0
    refused(["char", "--jobs", "0", "--plan"], capsys, "--jobs")


@pytest.mark.parametrize("vdd, flagged", [("0.567", False), ("0.5669", True), ("0.847", False), ("0.8471", True),
                                          ("0.63", False), ("0.77", False), ("0.3", True), ("2", True)])
def test_vdd_past_10_percent_of_the_kit_voltages_is_flagged(vdd, flagged, capsys):
    rc, out, err = run(["char", "--corner", "SS", "--vdd", vdd, "--plan"], capsys)
    assert rc == 0 and err == ""
    assert ("model extrapolation" in out) is flagged, out
    if flagged:
        assert "model extrapolation (vdd %s V outside 0.567..0.847 V" % vdd in out
        assert "temperature" not in out


@pytest.mark.parametrize("temp, flagged", [("125", False), ("125.5", True), ("-40", False), ("-40.5", True)])
def test_temperature_flag_names_the_temperature(temp, flagged, capsys):
    rc, out, _ = run(["char", "--corner", "SS", "--temp", temp, "--plan"], capsys)
    assert rc == 0
    assert ("model extrapolation (temperature %s C outside -40..125 C)" % temp in out) is flagged, out
    assert ("vdd" in out) is False


def test_both_reasons_are_named(capsys):
    rc, out, _ = run(["char", "--corner", "FF", "--temp", "150", "--vdd", "0.9", "--plan"], capsys)
    assert rc == 0 and "model extrapolation (temperature 150 C outside -40..125 C; vdd 0.9 V outside" in out


def test_signoff_corner_and_process_names(capsys):
    assert "corner ss_hot: SS, 0.63 V, 125 C\n" == run(["char", "--plan"], capsys)[1]
    assert "corner ss: SS, 0.63 V, 100 C\n" == run(["char", "--corner", "SS", "--plan"], capsys)[1]
    # `ss` is a process too: with --temp it names process SS at that temperature
    assert "corner ss_25c_0p63v: SS, 0.63 V, 25 C\n" == run(["char", "--corner", "ss", "--temp", "25", "--plan"],
                                                             capsys)[1]


def small_bound(monkeypatch, nodes):
    monkeypatch.setattr(cli, "MAX_NODES", nodes)


def test_mesh_n_at_the_bound_runs_and_one_past_is_refused(tmp_path, capsys, monkeypatch):
    small_bound(monkeypatch, 29)           # mesh --n 5: 25 grid nodes and 4 sink pins
    rc, out, err = run(["net", "--kind", "mesh", "--n", "5", "--out", tmp_path / "m5", "--no-elmore"], capsys)
    assert rc == 0 and err == "" and "wrote" in out
    refused(["net", "--kind", "mesh", "--n", "7", "--out", tmp_path / "m7"], capsys, "53 nodes", "bound of 29")
    assert not (tmp_path / "m7").exists()


def test_htree_at_the_bound_runs_and_one_past_is_refused(tmp_path, capsys, monkeypatch):
    small_bound(monkeypatch, 121)          # htree --levels 2 --seg 4: 1 + 2 x 4 x 15 nodes
    assert run(["net", "--kind", "htree", "--levels", "2", "--out", tmp_path / "h2", "--no-elmore"], capsys)[0] == 0
    refused(["net", "--kind", "htree", "--levels", "2", "--seg", "5", "--out", tmp_path / "h5"], capsys,
            "151 nodes", "bound of 121")


def test_real_bound_admits_the_largest_odd_mesh_under_it():
    args = types.SimpleNamespace(kind="mesh", n=1413, rlc=False)
    assert cli.net_nodes(args)[0] == 1413 ** 2 + 4 <= cli.MAX_NODES
    args.n = 1415
    assert cli.net_nodes(args)[0] > cli.MAX_NODES


@pytest.mark.parametrize("levels, seg", [(1, 1), (2, 3), (3, 4)])
def test_htree_node_estimate_is_exact(levels, seg):
    args = types.SimpleNamespace(kind="htree", levels=levels, seg=seg)
    assert cli.net_nodes(args)[0] == len(htree("c", levels, seg, 100.0, 1.0, 1.0, "D", ["S"]).nodes())


@pytest.mark.parametrize("n, rlc", [(3, False), (5, True), (7, True)])
def test_mesh_node_estimate_is_exact(n, rlc):
    args = types.SimpleNamespace(kind="mesh", n=n, rlc=rlc)
    assert cli.net_nodes(args)[0] == len(mesh("c", n, 10.0, 1.0, 1.0, 1e-3 if rlc else 0.0, "D", ["S"]).nodes())


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_branch_node_estimate_within_5_percent(seed):
    args = types.SimpleNamespace(kind="branch", count=1000, seg=2)
    got = len(branch("c", seed, 1000, 2, 1.0, 1.0, "D", ["S"]).nodes())
    assert cli.net_nodes(args)[0] == pytest.approx(got, rel=0.05)


# case folders
def test_another_nets_case_needs_replace(tmp_path, capsys):
    out = tmp_path / "case"
    first = ["net", "--kind", "htree", "--out", out, "--no-elmore"]
    assert run(first, capsys)[0] == 0
    assert run(first, capsys)[0] == 0                       # the same command again replaces its own case
    other = ["net", "--kind", "htree", "--levels", "2", "--out", out, "--no-elmore"]
    refused(other, capsys, "--out", str(out), "--replace")
    assert '"levels": 1' in (out / "net.json").read_text()
    assert run(other + ["--replace"], capsys)[0] == 0
    assert '"levels": 2' in (out / "net.json").read_text()


def test_net_records_its_own_command_line(tmp_path, capsys):
    out = tmp_path / "case"
    assert run(["net", "--kind", "branch", "--seed", "2", "--count", "3", "--out", out], capsys)[0] == 0
    assert ('"command": "wirereduce net --kind branch --seed 2 --count 3 --out %s"' % out
            in (out / "net.json").read_text())


# error classes
def test_generator_value_error_exits_2(tmp_path, capsys, monkeypatch):
    import wirereduce.nets.htree as htree_mod

    def broken(*a, **k):
        raise ValueError("htree: levels >= 1, seg >= 1, span > 0 and at least one sink cell")
    monkeypatch.setattr(htree_mod, "htree", broken)
    refused(["net", "--kind", "htree", "--out", tmp_path / "c"], capsys, "net --kind htree", "htree: levels")


@pytest.mark.parametrize("signum, code, name", [(signal.SIGINT, 130, "SIGINT"), (signal.SIGTERM, 143, "SIGTERM")])
def test_interrupted_run_exits_128_plus_signal(signum, code, name, capsys, monkeypatch):
    def stopped(args):
        raise Interrupted(signum, "12 of 40 runs finished\n(cached)")
    monkeypatch.setattr(cli, "cmd_char", stopped)
    rc, out, err = run(["char", "--plan"], capsys)
    assert rc == code
    assert err == "wirereduce: stopped by %s: 12 of 40 runs finished (cached)\n" % name


def test_keyboard_interrupt_outside_a_run_exits_130(capsys, monkeypatch):
    def stopped(args):
        raise KeyboardInterrupt
    monkeypatch.setattr(cli, "cmd_net", stopped)
    rc, _, err = run(["net", "--kind", "htree", "--out", "x"], capsys)
    assert rc == 130 and err == "wirereduce: stopped by SIGINT\n"


def test_oserror_on_a_path_exits_2_and_other_errors_keep_their_traceback(capsys, monkeypatch):
    def on_path(args):
        raise PermissionError(13, "Permission denied", "/some/where/x.lib")
    monkeypatch.setattr(cli, "cmd_char", on_path)
    refused(["char", "--plan"], capsys, "/some/where/x.lib", "Permission denied")
    for exc in (OSError("no path"), ZeroDivisionError("internal"), ValueError("internal")):
        def internal(args, exc=exc):
            raise exc
        monkeypatch.setattr(cli, "cmd_char", internal)
        with pytest.raises(type(exc)):
            cli.main(["char", "--plan"])


def test_a_command_not_built_yet_exits_2_naming_the_pending_list(capsys):
    assert cli.main(["study"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert err == ["wirereduce: study: not built yet; see signoff/pending, brief:study"]


@pytest.mark.parametrize("given", [["A,B", "C"], ["A", "B,C"], ["A,B,C"], ["A", "B", "C"]])
def test_sinks_are_read_by_spaces_or_commas(given):
    args = cli.parser().parse_args(["bench", "--sinks"] + given)
    assert args.sinks == ["A", "B", "C"]


@pytest.mark.parametrize("given", ["A,,B", ",A", "A,"])
def test_an_empty_sink_name_is_refused(given):
    with pytest.raises(cli.InputError, match="empty cell name"):
        cli.parser().parse_args(["bench", "--sinks", given])


def test_cores_follow_the_affinity_not_the_machine(monkeypatch):
    from wirereduce import options
    monkeypatch.setattr(options.os, "sched_getaffinity", lambda pid: {0, 1})
    assert options.cores() == 2
    monkeypatch.setattr(options.os, "sched_getaffinity", lambda pid: set())
    assert options.cores() == 1
