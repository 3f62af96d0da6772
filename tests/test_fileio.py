"""fileio.py: a file is put in place whole (temp beside it, then os.replace), or left as it was."""
import os

import pytest

from wirereduce.fileio import temp_path, write_atomic


def listing(folder):
    return sorted(p.name for p in folder.iterdir())


def test_writes_and_replaces_whole(tmp_path):
    path = tmp_path / "net.sp"
    assert write_atomic(path, "first\n") == path
    assert path.read_text() == "first\n"
    write_atomic(path, "second\nµ\r\n")
    assert path.read_bytes() == "second\nµ\r\n".encode()        # UTF-8, newlines as given
    assert listing(tmp_path) == ["net.sp"]


def test_temp_is_beside_the_target_and_named_for_it(tmp_path, monkeypatch):
    seen = []
    real = os.replace
    monkeypatch.setattr(os, "replace", lambda a, b: (seen.append((str(a), str(b))), real(a, b)))
    path = tmp_path / "net.spef"
    write_atomic(path, "x")
    assert seen == [(str(tmp_path / (".net.spef.tmp%d" % os.getpid())), str(path))]
    assert temp_path(path) == tmp_path / (".net.spef.tmp%d" % os.getpid())


def test_a_failed_rename_leaves_the_old_file_and_no_temp(tmp_path, monkeypatch):
    path = tmp_path / "net.v"
    path.write_text("old\n")

    def refuse(a, b):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="No space"):
        write_atomic(path, "new\n")
    assert path.read_text() == "old\n"
    assert listing(tmp_path) == ["net.v"]


def test_a_failed_write_leaves_no_file_and_no_temp(tmp_path):
    path = tmp_path / "net.json"
    with pytest.raises(UnicodeEncodeError):
        write_atomic(path, "begins well \udcff")      # a lone surrogate has no UTF-8 form
    assert listing(tmp_path) == []


def test_an_interrupt_in_the_rename_leaves_no_temp(tmp_path, monkeypatch):
    path = tmp_path / "cell.lib"

    def interrupt(a, b):
        raise KeyboardInterrupt
    monkeypatch.setattr(os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        write_atomic(path, "library (x) { }\n")
    assert listing(tmp_path) == []


def test_a_missing_folder_fails_and_leaves_nothing(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_atomic(tmp_path / "none" / "net.sp", "x")
    assert listing(tmp_path) == []
