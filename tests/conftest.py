"""The project root fixture and the reader of ngspice `.meas` lines, shared by the tests."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEAS = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)")


def meas_figures(lines) -> dict:
    """Figures from the `name = number` lines ngspice printed, by lower-case name.

    The lines may carry a session's `stdout ` or `stderr ` prefix."""
    out = {}
    for ln in lines:
        m = MEAS.match(ln.split(" ", 1)[1] if ln.startswith(("stdout ", "stderr ")) else ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


@pytest.fixture
def root() -> Path:
    return ROOT
