"""nets/case.py: a case folder is written whole or not at all, and another net's case is not overwritten."""
import json
import os

import pytest

from wirereduce.circuit import Element, Sink
from wirereduce.nets.case import CASE_FILES, CaseError, case_texts, write_case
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
    """net.v's check (cell pins) runs before net.sp or net.spef is written; before, both were left behind."""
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
    """A K element: SPICE takes it, SPEF does not, so net.sp must not be left alone."""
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
