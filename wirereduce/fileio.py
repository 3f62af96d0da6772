"""Whole outputs or none (architecture section 3.4): a file the project writes appears only once complete.

Writing (write_atomic):
1. Write the text (UTF-8, newlines as given) to the temp name `.NAME.tmpPID` beside the target, so the
   rename below stays within one file system.
2. Rename it onto the target (os.replace, atomic on POSIX): a reader sees the old file or the new one,
   never part of either.
3. If step 1 or 2 fails, or is interrupted (KeyboardInterrupt), the temp is removed and the error raised;
   the target is as it was.
No fsync: the guard is against an interrupted run, not against a power cut.
"""
from __future__ import annotations

import os
from pathlib import Path


def temp_path(path) -> Path:
    """The temp name of `path`: `.NAME.tmpPID` in the same folder."""
    path = Path(path)
    return path.with_name(".%s.tmp%d" % (path.name, os.getpid()))


def write_temp(path, text: str) -> Path:
    """Step 1: `text` in the temp of `path`; returns the temp. On failure no temp is left."""
    tmp = temp_path(path)
    try:
        with open(tmp, "w", encoding="utf-8", newline="") as fh:
            fh.write(text)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return tmp


def write_atomic(path, text: str) -> Path:
    """Steps 1-3: `text` becomes the whole of `path`, or `path` is left as it was. Returns `path`."""
    path = Path(path)
    tmp = write_temp(path, text)
    try:
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path
