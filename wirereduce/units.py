"""Unit conversion at file boundaries (architecture section 3.1).

Inside the numerical core: kohm, fF, nH, ps, V, mA. SPICE is in SI; Liberty in its header's units. No
other module converts.
"""
from __future__ import annotations

import math
import re

PS = 1e-12
FF = 1e-15

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_UNIT = re.compile(r"^\s*([\d.]+)\s*(f|p|n|u|m|k)?(s|F|V|A|ohm|W)\s*$")


class UnitError(ValueError):
    pass


def spice_ps(value_ps: float) -> str:
    """A time in ps as a SPICE value."""
    _finite(value_ps, "time")
    return "%.6gp" % value_ps


def spice_ff(value_ff: float) -> str:
    """A capacitance in fF as a SPICE value."""
    _finite(value_ff, "capacitance")
    return "%.6gf" % value_ff


def s_to_ps(seconds: float) -> float:
    return seconds / PS


def coulomb_to_fc(q: float) -> float:
    return q / FF


def liberty_unit(text: str) -> tuple[float, str]:
    """'1ps' -> (1e-12, 's'); '1ff' (capacitive_load_unit (1,ff)) -> (1e-15, 'F')."""
    t = text.strip().strip('"')
    t = re.sub(r"^([\d.]+)\s*ff$", r"\1fF", t, flags=re.I)
    t = re.sub(r"^([\d.]+)\s*kohm$", r"\1kohm", t, flags=re.I)
    m = _UNIT.match(t)
    if not m:
        raise UnitError("unknown unit %r" % text)
    return float(m.group(1)) * _SCALE[m.group(2) or ""], m.group(3)


def check_core_units(time_unit: str, cap_unit: str) -> None:
    """The project writes Liberty in ps and fF, the core's own units; any other header is an error."""
    if liberty_unit(time_unit) != (PS, "s"):
        raise UnitError("time unit %r is not 1ps" % time_unit)
    if liberty_unit(cap_unit) != (FF, "F"):
        raise UnitError("capacitive load unit %r is not 1ff" % cap_unit)


def _finite(x: float, what: str) -> None:
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise UnitError("%s %r is not a finite number" % (what, x))
