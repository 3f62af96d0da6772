"""Unit conversion at file boundaries.

The numerical core works in kohm, fF, nH, ps, V and mA. SPICE values are SI, and Liberty values are in the
units of the library header.
"""
from __future__ import annotations

import math
import numbers
import re
from decimal import Decimal, localcontext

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


def farad_to_ff(c: float) -> float:
    return c / FF


def ohm_to_kohm(r: float) -> float:
    return r / 1e3


def ampere_to_ma(i: float) -> float:
    return i * 1e3


def hz_to_rad_per_ps(f: float) -> float:
    """An angular frequency in the core's time unit: 2 pi f x 1 ps."""
    return 2 * math.pi * f * PS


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


# SPICE and SPEF values move the decimal point of the shortest repr (Decimal.scaleb), so a value written
# and read back is the same float
_CORE_EXP = {"R": 3, "C": -15, "L": -9, "T": -12, "G": -3}  # core unit = 10**exp SI unit (G: mS, a VCCS)
_SPICE_SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
_SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.I)
_DECIMAL_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_SPEF_UNITS = {"T": {"NS": -9, "PS": -12}, "C": {"PF": -12, "FF": -15}, "R": {"OHM": 0, "KOHM": 3},
               "L": {"HENRY": 0, "MH": -3, "UH": -6}}


def _decimal(x, what: str) -> Decimal:
    return Decimal(_finite(x, what))


def spice_si(value, kind: str) -> str:
    """A core value of an R (kohm), C (fF), L (nH) or a transconductance G (mS) as its SI value in SPICE text:
    '51.4', '1.2e-15'."""
    d = _decimal(value, "%s value" % kind).scaleb(_CORE_EXP[kind])
    return _plain(d)


def spice_to_core(text: str, kind: str) -> float:
    """A SPICE value of an R, C or L (SI, with or without a scale factor: '51.4', '1.2e-15', '1.2f') in
    core units. Letters after the scale factor are a unit name, which SPICE ignores ('1.2pF')."""
    m = _SPICE_NUMBER.match(text.strip())
    if not m:
        raise UnitError("%r is not a SPICE number" % text)
    suffix = (m.group(2) or "").lower()
    if suffix == "mil":
        raise UnitError("%r: the scale factor mil is not read" % text)
    exp = _SPICE_SCALE[suffix] if suffix else 0
    return float(Decimal(m.group(1)).scaleb(exp - _CORE_EXP[kind]))


def spef_unit(kind: str, multiplier: str, unit: str) -> Decimal:
    """A SPEF header unit (IEEE 1481, header_definition: *T_UNIT, *C_UNIT, *R_UNIT, *L_UNIT) as the number
    of core units in one SPEF unit: ('C', '1', 'PF') -> 1000 (fF per SPEF unit)."""
    names = _SPEF_UNITS[kind]
    if unit.upper() not in names:
        raise UnitError("unknown %s_UNIT %r (IEEE 1481 allows %s)" % (kind, unit, " ".join(names)))
    if not _DECIMAL_NUMBER.match(multiplier):
        raise UnitError("%s_UNIT multiplier %r is not a number" % (kind, multiplier))
    scale = Decimal(multiplier)
    if scale <= 0:
        raise UnitError("%s_UNIT multiplier %r is not a positive number" % (kind, multiplier))
    return scale.scaleb(names[unit.upper()] - _CORE_EXP[kind])


def spef_to_core(text: str, unit: Decimal) -> float:
    """A SPEF value in units of `unit` (from spef_unit) in core units."""
    if not _DECIMAL_NUMBER.match(text):
        raise UnitError("%r is not a number" % text)
    with localcontext() as ctx:
        ctx.prec = 80
        return float(Decimal(text) * unit)


def core_to_spef(value, unit: Decimal) -> str:
    """A core value in units of `unit` (from spef_unit) as SPEF text; exact for a power-of-ten unit."""
    with localcontext() as ctx:
        ctx.prec = 80
        return _plain(_decimal(value, "value") / unit)


def _plain(d: Decimal) -> str:
    """Shortest text of a Decimal: '51.4', '1.2e-15', '0'."""
    d = d.normalize()
    if d.is_zero():
        return "0"
    _, digits, exp = d.as_tuple()
    return format(d, "f" if -6 <= exp + len(digits) - 1 <= 15 else "e")
