"""Shared fixtures: the project root, and a marker for the one small transistor deck."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEAS = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)")


def meas_figures(lines) -> dict:
    """`name = number` lines that ngspice printed (a session's captured lines, `stdout `/`stderr ` prefixed or
    not), by lower-case name: the second simulation a measurement is compared with."""
    out = {}
    for ln in lines:
        m = MEAS.match(ln.split(" ", 1)[1] if ln.startswith(("stdout ", "stderr ")) else ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


@pytest.fixture
def root() -> Path:
    return ROOT
