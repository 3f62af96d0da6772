"""Inputs the commands share: argument types, sign-off corners, output folders, the command line as recorded."""
from __future__ import annotations

import argparse
import math
import os
import shlex
import tomllib
from pathlib import Path

from .kit import KitError
from .kit.asap7 import PROCESSES

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wirereduce.limits.toml"
ABSOLUTE_ZERO_C = -273.15


def cores() -> int:
    """The cores this process may run on (its CPU affinity, which taskset and CI limit), at least 1."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


class InputError(Exception):
    """An input the command refuses; the command line prints it as one line and exits 2."""


def integer(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not an integer" % text) from None


def at_least(low: int):
    def parse(text: str) -> int:
        value = integer(text)
        if value < low:
            raise argparse.ArgumentTypeError("must be at least %d, got %d" % (low, value))
        return value
    return parse


def finite(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a number" % text) from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError("%r is not a finite number" % text)
    return value


def positive(text: str) -> float:
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError("must be positive, got %s" % text)
    return value


def celsius(text: str) -> float:
    """A temperature in C, refused below absolute zero (outside the models' range it runs, flagged)."""
    value = finite(text)
    if value < ABSOLUTE_ZERO_C:
        raise argparse.ArgumentTypeError("%s C is below absolute zero (%g C)" % (text, ABSOLUTE_ZERO_C))
    return value


def check_output_dir(path, flag: str) -> Path:
    """An output folder that exists and is writable, or whose nearest existing ancestor is (made later)."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise InputError("%s %s: exists and is not a folder" % (flag, path))
    probe = path
    while not probe.exists() and probe != probe.parent:
        probe = probe.parent
    if not probe.is_dir():
        raise InputError("%s %s: %s is a file, so no folder can be made there" % (flag, path, probe))
    if not os.access(probe, os.W_OK | os.X_OK):
        raise InputError("%s %s: %s is not writable" % (flag, path, probe))
    return path


def signoff_corners(path: Path = LIMITS) -> dict[str, tuple[str, float, float]]:
    """Sign-off corners from the locked limits file: name -> (process, vdd, temp)."""
    if not path.is_file():
        raise KitError("locked limits file missing: %s" % path)
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
        return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise KitError("%s: corners not read: %s %s" % (path, type(exc).__name__, exc)) from None


def resolve_corner(kit, corner: str, temp: float | None, vdd: float | None):
    """The corner of `--corner ss_hot` (a sign-off corner) or `--corner SS --temp 125` (a process).

    A sign-off corner fixes its temperature and supply, so --temp or --vdd is refused with it unless its
    name is also a process (`ss`), which then takes them.
    """
    named = signoff_corners()
    is_process = corner.upper() in PROCESSES

    if corner in named and temp is None and vdd is None:
        proc, cvdd, ctemp = named[corner]
        return kit.corner(proc, ctemp, cvdd, named=named)
    if corner in named and not is_process:
        proc, cvdd, ctemp = named[corner]
        given = " and ".join(f for f, v in (("--temp", temp), ("--vdd", vdd)) if v is not None)
        raise KitError("--corner %s is a sign-off corner and fixes its temperature and supply (%s, %g C, %g V); "
                       "drop %s, or name a process (%s) with --temp and --vdd"
                       % (corner, proc.upper(), ctemp, cvdd, given, ", ".join(PROCESSES)))
    if not is_process:
        raise KitError("unknown corner %r; sign-off corners: %s; or a process %s with --temp"
                       % (corner, ", ".join(named), ", ".join(PROCESSES)))
    if temp is None:
        temp = kit.liberty_header(corner.upper()).number("nom_temperature")
    return kit.corner(corner.upper(), temp, vdd, named=named)


def command_line(args) -> str:
    return "wirereduce " + " ".join(shlex.quote(a) for a in args.argv)
