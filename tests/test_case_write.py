"""nets/case.py: a case folder is written whole or not at all, and another net's case is not overwritten."""
import json
import os

import pytest

from wirereduce.circuit import Element, Sink
from wirereduce.circuit import CircuitError
from wirereduce.nets.case import (CASE_FILES, HASHED, LOCK_NAME, CaseError, CaseFilesError, case_texts,
                                  check_case_files, folder_lock, record_file_hashes, write_case)
from wirereduce.netv import VerilogError
from wirereduce.spef import SpefError, read_spef
from wirereduce.spice import read_spice

from example_nets import rc_net, rlc_net

CMD_A = "wirereduce net --kind htree --out case"
CMD_B = "wirereduce net --kind branch --out case"


def net_a():
    return rc_net()                     # net clk0


def net_b():
    return rlc_net(coupled=False)       # net rail3


def listing(folder):
    return sorted(p.name for p in folder.iterdir()) if folder.exists() else []


def contents(folder):
    return {name: (folder / name).read_bytes() for name in CASE_FILES}


def fail_on_rename(monkeypatch, k):
    """os.replace fails on its k-th call (1-based); the calls before it rename as usual."""
    real, calls = os.replace, []

    def replace(a, b):
        calls.append(b)
        if len(calls) == k:
            raise OSError(28, "No space left on device")
        return real(a, b)
    monkeypatch.setattr(os, "replace", replace)


def test_four_files_from_the_writers(tmp_path):
    out = tmp_path / "case"
    paths = write_case(net_a(), out, CMD_A)
    assert paths == [out / name for name in CASE_FILES]
    assert listing(out) == sorted(CASE_FILES)                      # no temp left
    assert contents(out) == {k: v.encode() for k, v in case_texts(net_a(), CMD_A).items()}
    assert read_spice(out / "net.sp") == net_a()
    assert read_spef(out / "net.spef").ports == net_a().ports
    info = json.loads((out / "net.json").read_text())
    assert info["net"] == "clk0" and info["command"] == CMD_A


def test_a_net_one_writer_refuses_writes_nothing(tmp_path):
    """net.v's cell pin check runs before net.sp or net.spef is written."""
    net = net_a()
    net.sinks[0] = Sink("u1:CLK", "u1", "NOSUCHCELL", "CLK")
    out = tmp_path / "case"
    with pytest.raises(VerilogError, match="NOSUCHCELL"):
        write_case(net, out, CMD_A)
    assert not out.exists()
    out.mkdir()
    with pytest.raises(VerilogError, match="NOSUCHCELL"):
        write_case(net, out, CMD_A)
    assert listing(out) == []


def test_a_net_spef_refuses_writes_nothing(tmp_path):
    """A K element is taken by SPICE but refused by SPEF, and then no net.sp may be left behind."""
    net = rlc_net(coupled=True)
    with pytest.raises(SpefError, match="K1"):
        write_case(net, tmp_path, CMD_B)
    assert listing(tmp_path) == []


@pytest.mark.parametrize("k", [1, 2, 3, 4])
def test_a_failed_rename_leaves_no_file_and_no_temp(tmp_path, monkeypatch, k):
    fail_on_rename(monkeypatch, k)
    out = tmp_path / "case"
    with pytest.raises(OSError, match="No space"):
        write_case(net_a(), out, CMD_A)
    assert not out.exists()
    out.mkdir()
    monkeypatch.undo()
    fail_on_rename(monkeypatch, k)
    with pytest.raises(OSError, match="No space"):
        write_case(net_a(), out, CMD_A)
    assert listing(out) == []


def test_a_failed_replacement_leaves_a_folder_that_is_refused(tmp_path, monkeypatch):
    out = tmp_path / "case"
    write_case(net_a(), out, CMD_A)
    fail_on_rename(monkeypatch, 2)
    with pytest.raises(OSError, match="No space"):
        write_case(net_b(), out, CMD_B, replace=True)
    monkeypatch.undo()
    left = listing(out)
    assert "net.json" not in left and not [n for n in left if n.startswith(".")]
    with pytest.raises(CaseError, match="incomplete case"):
        write_case(net_b(), out, CMD_B)
    write_case(net_b(), out, CMD_B, replace=True)
    assert listing(out) == sorted(CASE_FILES)


def test_another_nets_case_is_refused_then_replaced(tmp_path):
    out = tmp_path / "case"
    write_case(net_a(), out, CMD_A)
    before = contents(out)
    with pytest.raises(CaseError, match=r"%s holds the case of net clk0 made by `%s`" % (out, CMD_A)):
        write_case(net_b(), out, CMD_B)
    assert contents(out) == before
    write_case(net_b(), out, CMD_B, replace=True)
    after = contents(out)
    assert after == {k: v.encode() for k, v in case_texts(net_b(), CMD_B).items()}
    assert all(after[name] != before[name] for name in CASE_FILES)     # all four are new
    assert listing(out) == sorted(CASE_FILES)


@pytest.mark.parametrize("first, second", [((net_a, CMD_A), (net_a, CMD_B)), ((net_a, CMD_B), (net_a, CMD_A)),
                                           ((net_a, CMD_A), (net_b, CMD_A)), ((net_b, CMD_A), (net_a, CMD_A))])
def test_same_net_other_command_or_other_net_same_command_is_refused(tmp_path, first, second):
    write_case(first[0](), tmp_path, first[1])
    with pytest.raises(CaseError, match="holds the case of net"):
        write_case(second[0](), tmp_path, second[1])


def test_the_same_command_twice_replaces(tmp_path):
    first = write_case(net_a(), tmp_path, CMD_A)
    before = contents(tmp_path)
    assert write_case(net_a(), tmp_path, CMD_A) == first
    assert contents(tmp_path) == before and listing(tmp_path) == sorted(CASE_FILES)


@pytest.mark.parametrize("present", [["net.sp"], ["net.json"], ["net.sp", "net.spef", "net.v"]])
def test_a_folder_with_some_of_the_files_is_refused(tmp_path, present):
    for name in present:
        (tmp_path / name).write_text("x\n")
    with pytest.raises(CaseError, match=r"%s holds only %s of a case's four files"
                       % (tmp_path, ", ".join(present))):
        write_case(net_a(), tmp_path, CMD_A)
    assert listing(tmp_path) == sorted(present)
    write_case(net_a(), tmp_path, CMD_A, replace=True)
    assert listing(tmp_path) == sorted(CASE_FILES)


@pytest.mark.parametrize("garbled", [b"{not json", b"\xff\xfe", b"[1, 2]", b'{"net": "clk0"}'])
def test_a_case_whose_net_json_is_garbled_is_refused(tmp_path, garbled):
    write_case(net_a(), tmp_path, CMD_A)
    (tmp_path / "net.json").write_bytes(garbled)
    with pytest.raises(CaseError, match="net.json is not read"):
        write_case(net_a(), tmp_path, CMD_A)


def test_an_output_path_that_is_a_file_is_refused(tmp_path):
    path = tmp_path / "case"
    path.write_text("a file\n")
    for replace in (False, True):
        with pytest.raises(CaseError, match="%s is a file" % path):
            write_case(net_a(), path, CMD_A, replace=replace)
    assert path.read_text() == "a file\n"


def test_a_case_file_that_is_a_folder_is_refused(tmp_path):
    (tmp_path / "net.spef").mkdir()
    with pytest.raises(CaseError, match="net.spef is no file"):
        write_case(net_a(), tmp_path, CMD_A, replace=True)


def test_a_folder_under_a_file_is_refused(tmp_path):
    (tmp_path / "f").write_text("x")
    with pytest.raises(CaseError, match="cannot be made"):
        write_case(net_a(), tmp_path / "f" / "case", CMD_A)


def test_the_same_command_again_writes_the_net_as_it_is_now(tmp_path):
    """A re-run replaces the files with the net given now, not the first run's text."""
    net = net_a()
    write_case(net, tmp_path, CMD_A)
    net.elements.append(Element("C", "C4", "u2:CLK", "0", 0.5))
    write_case(net, tmp_path, CMD_A)
    assert read_spice(tmp_path / "net.sp").by_kind("C")[-1].name == "C4"


# case file hashes
def test_net_json_records_the_sha256_of_net_sp_and_net_spef_as_written(tmp_path):
    import hashlib
    write_case(net_a(), tmp_path, CMD_A)
    files = json.loads((tmp_path / "net.json").read_text())["files"]
    assert files == {name: hashlib.sha256((tmp_path / name).read_bytes()).hexdigest() for name in HASHED}
    got = check_case_files(tmp_path)
    assert got["net.json"] == hashlib.sha256((tmp_path / "net.json").read_bytes()).hexdigest()
    assert {k: got[k] for k in HASHED} == files


@pytest.mark.parametrize("name", HASHED)
def test_a_case_file_changed_after_writing_is_refused_naming_it(tmp_path, name):
    write_case(net_a(), tmp_path, CMD_A)
    data = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(data + b"\n")
    with pytest.raises(CaseFilesError, match=r"%s has sha256 \w+, but its net.json records \w+" % (tmp_path / name)):
        check_case_files(tmp_path)
    (tmp_path / name).write_bytes(data)
    check_case_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(CaseFilesError, match=r"%s: not read" % (tmp_path / name)):
        check_case_files(tmp_path)


@pytest.mark.parametrize("garble", ["no files", "one missing", "not hex", "not json", "no net.json"])
def test_a_net_json_without_the_hashes_is_refused_saying_to_write_the_case_again(tmp_path, garble):
    write_case(net_a(), tmp_path, CMD_A)
    info = json.loads((tmp_path / "net.json").read_text())
    if garble == "no files":
        del info["files"]
    elif garble == "one missing":
        del info["files"]["net.spef"]
    elif garble == "not hex":
        info["files"]["net.sp"] = info["files"]["net.sp"].upper()
    (tmp_path / "net.json").write_text(json.dumps(info))
    if garble == "not json":
        (tmp_path / "net.json").write_text("{")
    elif garble == "no net.json":
        (tmp_path / "net.json").unlink()
    message = "net.json: not read" if garble in ("not json", "no net.json") else \
        "net.json records no sha256 of net.sp.*: write the case again with the command in"
    with pytest.raises(CaseFilesError, match=message):
        check_case_files(tmp_path)


def test_record_file_hashes_adds_them_to_an_older_net_json_and_nothing_else(tmp_path):
    write_case(net_a(), tmp_path, CMD_A)
    whole = (tmp_path / "net.json").read_text()
    info = json.loads(whole)
    del info["files"]
    (tmp_path / "net.json").write_text(json.dumps(info, indent=1, sort_keys=True) + "\n")
    assert record_file_hashes(tmp_path) is True
    assert (tmp_path / "net.json").read_text() == whole
    assert record_file_hashes(tmp_path) is False
    (tmp_path / "net.json").write_text(json.dumps(info))                # another layout: refused, left as it is
    with pytest.raises(CaseError, match="not in the form"):
        record_file_hashes(tmp_path)
    assert (tmp_path / "net.json").read_text() == json.dumps(info)


# two runs into one folder
ROUNDS = 12
SLOW_WRITE_S = 0.05       # each temp write held this long, so that two runs overlap in every round


def _racer(which, out, start, results):
    """One run of a round, in its own process: write_case (or grid_case) with every temp write slowed."""
    import time
    import wirereduce.nets.case as case_mod
    import wirereduce.nets.grid as grid_mod
    writer = case_mod                   # grid_case writes through case.write_locked too
    real = writer.write_temp

    def slow(path, text):
        time.sleep(SLOW_WRITE_S)
        return real(path, text)
    writer.write_temp = slow
    start.wait()
    try:
        if which == "a":
            write_case(net_a(), out, CMD_A)
        elif which == "b":
            write_case(net_b(), out, CMD_B)
        else:
            grid_mod.grid_case(_grid(which), out, "wirereduce net --kind grid (%s)" % which, _currents())
        results.put((which, "written"))
    except (CaseError, CircuitError) as exc:
        results.put((which, "refused: %s" % exc))
    except BaseException as exc:            # anything else is reported to the test, never lost in the child
        results.put((which, "failed: %s: %s" % (type(exc).__name__, exc)))


def _currents():
    from pathlib import Path
    return Path(__file__).resolve().parent / "cases" / "ck_currents"


def _grid(which):
    from wirereduce.nets.grid import grid
    return grid("rail", 3 if which == "grid3" else 4, 10.0, 2, 0.05, 10.0, rlc=False,
                loads=[((1, 1), "DFFHQNx1_ASAP7_75t_R.ss_hot.pwl", 2, 40.0)])


def _race(tmp_path, pair):
    import multiprocessing
    ctx = multiprocessing.get_context("fork")
    winners = []
    for k in range(ROUNDS):
        out = tmp_path / ("round%d" % k) / "case"
        start, results = ctx.Barrier(2), ctx.Queue()
        procs = [ctx.Process(target=_racer, args=(which, out, start, results)) for which in pair]
        for p in procs:
            p.start()
        got = dict(results.get(timeout=120) for _ in procs)
        for p in procs:
            p.join(timeout=120)
            assert p.exitcode == 0
        outcomes = sorted(v.split(":")[0] for v in got.values())
        assert outcomes == ["refused", "written"], (k, got)
        (winner,) = [w for w, v in got.items() if v == "written"]
        (loser,) = [v for v in got.values() if v != "written"]
        assert "holds the case of net" in loser, loser
        assert not [n for n in listing(out) if n.startswith(".")], listing(out)
        winners.append((winner, out))
    return winners


def test_two_clock_net_runs_into_one_new_folder_one_writes_and_the_other_is_refused(tmp_path):
    for winner, out in _race(tmp_path, ("a", "b")):
        net, cmd = (net_a(), CMD_A) if winner == "a" else (net_b(), CMD_B)
        assert contents(out) == {k: v.encode() for k, v in case_texts(net, cmd).items()}
        check_case_files(out)


def test_two_grid_runs_into_one_new_folder_one_writes_and_the_other_is_refused(tmp_path):
    from wirereduce.nets.grid import HASHED as GRID_HASHED, read_grid_case
    for winner, out in _race(tmp_path, ("grid3", "grid4")):
        assert read_grid_case(out).meta["n"] == (3 if winner == "grid3" else 4)
        check_case_files(out, GRID_HASHED)


def test_the_net_command_waits_for_a_held_folder_and_then_refuses_the_case_it_finds(tmp_path):
    """`wirereduce net` blocks on a held folder lock, then refuses the other net's case it finds there."""
    import subprocess
    import sys
    import time
    out = tmp_path / "case"
    argv = [sys.executable, "-m", "wirereduce.cli", "net", "--kind", "htree", "--levels", "1", "--seg", "1",
            "--out", str(out), "--no-elmore"]
    with folder_lock(out):
        proc = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        inode = os.stat(out / LOCK_NAME).st_ino
        waiting = False
        for _ in range(1200):                       # polls of 0.05 s: startup is about 2 s
            with open("/proc/locks") as fh:
                waiting = any(f[1] == "->" and f[5] == str(proc.pid) and f[6].endswith(":%d" % inode)
                              for f in (ln.split() for ln in fh) if len(f) > 6)
            if waiting or proc.poll() is not None:
                break
            time.sleep(0.05)
        assert waiting and proc.poll() is None, proc.communicate()
        for name, text in case_texts(net_b(), CMD_B).items():
            (out / name).write_text(text)
    stdout, stderr = proc.communicate(timeout=120)
    assert proc.returncode == 2, (stdout, stderr)
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "holds the case of net rail3" in lines[0], lines
    assert contents(out) == {k: v.encode() for k, v in case_texts(net_b(), CMD_B).items()}
    assert listing(out) == sorted(CASE_FILES)
