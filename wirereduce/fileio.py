"""Files written whole or not at all, through a temp beside the target and a rename.

There is no fsync, because the guard is against an interrupted run and not against a power cut.
"""
from __future__ import annotations

import os
from pathlib import Path


def temp_path(path) -> Path:
    """The temp name `.NAME.tmpPID` of `path`, in the same folder so the rename stays on one file system."""
    path = Path(path)
    return path.with_name(".%s.tmp%d" % (path.name, os.getpid()))


def write_temp(path, text: str) -> Path:
    """Write `text` (UTF-8, newlines as given) to the temp of `path` and return the temp; none is left on
    failure."""
    tmp = temp_path(path)
    try:
        with open(tmp, "w", encoding="utf-8", newline="") as fh:
            fh.write(text)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return tmp


def write_atomic(path, text: str) -> Path:
    """Make `text` the whole of `path`, or leave `path` as it was when anything fails. Returns `path`."""
    path = Path(path)
    tmp = write_temp(path, text)
    try:
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path
