"""Unit conversion at file boundaries (architecture section 3.1).

Inside the numerical core: kohm, fF, nH, ps, V, mA. SPICE is in SI; Liberty in its header's units. No
other module converts.
"""
from __future__ import annotations

import math
import numbers
import re

import numpy as np

PS = 1e-12
FF = 1e-15

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_UNIT = re.compile(r"^\s*([\d.]+)\s*(f|p|n|u|m|k)?(s|F|V|A|ohm|W)\s*$")


class UnitError(ValueError):
    pass


def spice_ps(value_ps: float) -> str:
    """A time in ps as a SPICE value (every digit of the float kept)."""
    return "%sp" % _finite(value_ps, "time")


def spice_ff(value_ff: float) -> str:
    """A capacitance in fF as a SPICE value (every digit of the float kept)."""
    return "%sf" % _finite(value_ff, "capacitance")


def s_to_ps(seconds: float) -> float:
    return seconds / PS


def coulomb_to_fc(q: float) -> float:
    return q / FF


def liberty_unit(text: str) -> tuple[float, str]:
    """'1ps' -> (1e-12, 's'); '1ff' (capacitive_load_unit (1,ff)) -> (1e-15, 'F')."""
    t = text.strip().strip('"')
    # capacitive_load_unit (1,ff) and (1,pf) are written in lower case
    t = re.sub(r"^([\d.]+)\s*([fp])f$", r"\1\2F", t, flags=re.I)
    t = re.sub(r"^([\d.]+)\s*kohm$", r"\1kohm", t, flags=re.I)
    m = _UNIT.match(t)
    if not m:
        raise UnitError("unknown unit %r" % text)
    try:
        number = float(m.group(1))
    except ValueError:
        raise UnitError("garbled number in unit %r" % text) from None
    return number * _SCALE[m.group(2) or ""], m.group(3)


def check_core_units(time_unit: str, cap_unit: str) -> None:
    """The project writes Liberty in ps and fF, the core's own units; any other header is an error."""
    if liberty_unit(time_unit) != (PS, "s"):
        raise UnitError("time unit %r is not 1ps" % time_unit)
    if liberty_unit(cap_unit) != (FF, "F"):
        raise UnitError("capacitive load unit %r is not 1ff" % cap_unit)


def _finite(x, what: str) -> str:
    """repr of a finite real number (numpy's too); a bool, a string or NaN is an error."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, numbers.Real) or not math.isfinite(x):
        raise UnitError("%s %r is not a finite number" % (what, x))
    text = repr(float(x))
    return text[:-2] if text.endswith(".0") else text
