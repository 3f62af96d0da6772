"""SPICE values from core units, and Liberty header units, in units.py."""
import math

import numpy as np
import pytest

from wirereduce.units import FF, PS, UnitError, check_core_units, liberty_unit, spice_ff, spice_ps


@pytest.mark.parametrize("value, text", [(20, "20p"), (1.5, "1.5p"), (0.25, "0.25p"), (0.0, "0p"),
                                         (1234.5, "1234.5p"), (np.float64(10.0), "10p")])
def test_spice_ps(value, text):
    assert spice_ps(value) == text


@pytest.mark.parametrize("value, text", [(1, "1f"), (2.25, "2.25f"), (0.001, "0.001f"), (100.0, "100f")])
def test_spice_ff(value, text):
    assert spice_ff(value) == text


@pytest.mark.parametrize("fmt", [spice_ps, spice_ff])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "20", "20p", None, [1.0], 1j])
def test_spice_values_reject_non_finite_and_non_numbers(fmt, value):
    with pytest.raises(UnitError):
        fmt(value)


@pytest.mark.parametrize("fmt", [spice_ps, spice_ff])
def test_spice_values_reject_a_bool(fmt):
    with pytest.raises(UnitError):
        fmt(True)


@pytest.mark.parametrize("value, text", [(np.int64(5), "5p"), (np.float32(1.5), "1.5p")])
def test_spice_ps_takes_numpy_numbers(value, text):
    assert spice_ps(value) == text


@pytest.mark.parametrize("value", [1000000.5, 1234.5678])
def test_spice_ps_keeps_the_value(value):
    assert float(spice_ps(value)[:-1]) == value


@pytest.mark.parametrize("text, value", [
    ("1ps", (1e-12, "s")),
    ('"1ps"', (1e-12, "s")),
    ("1ns", (1e-9, "s")),
    ("1ff", (1e-15, "F")),
    ("1kohm", (1e3, "ohm")),
    ("1ohm", (1.0, "ohm")),
    ("1mA", (1e-3, "A")),
    ("1uW", (1e-6, "W")),
    ("1V", (1.0, "V")),
    ('"1mV"', (1e-3, "V")),
])
def test_liberty_unit(text, value):
    scale, unit = liberty_unit(text)
    assert scale == pytest.approx(value[0], rel=1e-15) and unit == value[1]


def test_liberty_unit_core_units_are_exact():
    assert liberty_unit("1ps") == (PS, "s") and liberty_unit("1ff") == (FF, "F")


@pytest.mark.parametrize("text", ["1furlong", "", '""', "ps", "1", "-1ps", "1 p s", "1xs"])
def test_liberty_unit_rejects_a_garbled_unit(text):
    with pytest.raises(UnitError):
        liberty_unit(text)


@pytest.mark.parametrize("text", ["1.2.3ps", ".ps"])
def test_liberty_unit_rejects_a_garbled_number(text):
    with pytest.raises(UnitError):
        liberty_unit(text)


def test_liberty_unit_reads_pf():
    assert liberty_unit("1pf") == (1e-12, "F")


def test_check_core_units_accepts_ps_and_ff():
    check_core_units("1ps", "1ff")
    check_core_units('"1ps"', "1ff")


@pytest.mark.parametrize("time_unit, cap_unit", [("1ns", "1ff"), ("10ps", "1ff"), ("1ps", "1pf"),
                                                 ("1ps", "10ff"), ("1ff", "1ps")])
def test_check_core_units_rejects_other_units(time_unit, cap_unit):
    with pytest.raises(UnitError):
        check_core_units(time_unit, cap_unit)
