"""Measured figures cached as JSON under build/cache/, keyed on resolved content.

A point's key is the sha256 of the deck with every `.include` and `.lib` replaced by the bytes it reaches,
the point's parameters, analysis and measured windows, the resolved corner, the ngspice version, the
thresholds, the measurement code's version and any other file the run loads (the OSDI library). No path is
hashed, so the same deck under another root keeps its key, while one changed byte in anything it reaches
changes it.

An entry is trusted only when it holds its key and every expected figure (`fields`) as a finite real
number. Any other entry is reported in `unreadable` and recomputed.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
from pathlib import Path

# `.include FILE` and `.lib FILE SECTION` reach another file; a library's own `.lib SECTION` header (one
# word) does not.
_INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$"
                      r"|^\s*\.(lib)\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S.*)$", re.I)


class CacheError(RuntimeError):
    pass


def expand(text: str, base: Path, seen: tuple[str, ...] = ()) -> bytes:
    """Deck text with each include replaced by the bytes it reaches; include paths do not survive."""
    out = []
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if not m:
            out.append(line.encode())
            continue
        kind, name, section = (m.group(1), m.group(2), m.group(3)) if m.group(1) else m.group(4, 5, 6)
        target = Path(name.strip("\"'"))
        if not target.is_absolute():
            target = Path(base) / target
        if not target.is_file():
            raise CacheError("included file missing: %s" % target)
        real = str(target.resolve())
        if real in seen:
            raise CacheError("include loop through %s" % target)
        data = target.read_bytes()
        try:
            inner = expand(data.decode(), target.parent, seen + (real,))
        except UnicodeDecodeError:
            inner = data
        # the whole library file is hashed, whichever section is named: a change anywhere changes the key
        out.append(b"* begin include " + kind.lower().encode() + b" " + section.strip().encode())
        out.append(inner)
        out.append(b"* end include")
    return b"\n".join(out)


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_digest(deck_text: str, base: Path, files: tuple[Path, ...] = ()) -> str:
    """sha256 of the expanded deck and of the other files the run loads (once per deck)."""
    h = hashlib.sha256()
    h.update(expand(deck_text, Path(base)))
    for f in files:
        h.update(b"\0file\0" + file_digest(f).encode())
    return h.hexdigest()


def point_key(digest: str, params: dict, corner: dict, ngspice_version: str, thresholds: dict,
              code_version: str, analysis: dict | None = None) -> str:
    """`analysis`: the point's analysis command and measurement spec (JSON-able); a changed step, stop
    time or measured window changes the key."""
    blob = {
        "deck": digest,
        "params": {k: str(v) for k, v in sorted(params.items())},
        "analysis": analysis or {},
        "corner": corner,
        "ngspice": ngspice_version,
        "thresholds": thresholds,
        "code": code_version,
    }
    return hashlib.sha256(json.dumps(blob, sort_keys=True).encode()).hexdigest()


def key(deck_text: str, base: Path, params: dict, corner: dict, ngspice_version: str, thresholds: dict,
        code_version: str, files: tuple[Path, ...] = (), analysis: dict | None = None) -> str:
    """The cache key of one point."""
    return point_key(deck_digest(deck_text, base, files), params, corner, ngspice_version, thresholds,
                     code_version, analysis)


def _finite_real(value) -> bool:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(float(value))
    except OverflowError:               # an integer past the float range
        return False


class Cache:
    """Figures by key under `root`; an unreadable entry is reported and recomputed, never trusted."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.hits = 0
        self.misses = 0
        self.unreadable: list[str] = []

    def _path(self, k: str) -> Path:
        return self.root / k[:2] / (k + ".json")

    def check_writable(self) -> None:
        """Make the folder, write and remove a probe file: a folder that cannot take entries fails before the
        first run, not at its end."""
        probe = self.root / (".probe%d" % os.getpid())
        try:
            self.root.mkdir(parents=True, exist_ok=True)
            probe.write_bytes(b"")
            probe.unlink()
        except OSError as exc:
            raise CacheError("cache folder %s is not writable: %s" % (self.root, exc.strerror or exc)) from None

    def get(self, k: str, fields: tuple[str, ...] = ()):
        """The figures under key `k`, or None; an entry lacking one of `fields` or holding a figure that is not
        a finite real number is reported in `unreadable` and counts as a miss."""
        path = self._path(k)
        if not path.is_file():
            self.misses += 1
            return None
        try:
            value = json.loads(path.read_text())
            if not isinstance(value, dict) or value.get("key") != k or not isinstance(value.get("figures"), dict):
                raise ValueError("entry does not hold this key's figures")
            figures = value["figures"]
            missing = [f for f in fields if f not in figures]
            if missing:
                raise ValueError("entry lacks %s" % ", ".join(missing))
            bad = [f for f, v in figures.items() if not _finite_real(v)]
            if bad:
                raise ValueError("%s = %s is not a finite number" % (bad[0], json.dumps(figures[bad[0]])))
        except (ValueError, OSError, RecursionError) as exc:
            self.unreadable.append("%s (%s)" % (path, exc))
            self.misses += 1
            return None
        self.hits += 1
        return value["figures"]

    def put(self, k: str, figures: dict) -> None:
        path = self._path(k)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".tmp%d" % os.getpid())
        tmp.write_text(json.dumps({"key": k, "figures": figures}, sort_keys=True))
        tmp.replace(path)
