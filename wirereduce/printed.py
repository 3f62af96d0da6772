"""Printed figures compared by value, so that a last-digit difference between machines is no difference."""
from __future__ import annotations

import math
import re

_WHOLE = re.compile(r"^[-+]?\d+$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _last_unit(text: str) -> float:
    """The value of one unit in the last written digit of a number as printed (1e-5 for 1.82773)."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def same_number(a: str, b: str, rel: float) -> bool:
    """Two printed figures agree when they differ by at most `rel` of the larger or one unit of the
    finer last digit written, whichever is larger. Whole numbers (a sink's index, a slew) agree exactly."""
    if _WHOLE.match(a) and _WHOLE.match(b):
        return int(a) == int(b)
    x, y = float(a), float(b)
    if not (math.isfinite(x) and math.isfinite(y)):
        return False
    unit = min(_last_unit(a), _last_unit(b)) * (1 + 1e-9)
    return abs(x - y) <= max(rel * max(abs(x), abs(y)), unit)


def same_text(a: str, b: str, rel: float) -> bool:
    """Two printed texts agree when their words are the same and each number agrees by value."""
    words_a, words_b = _NUMBER.split(a), _NUMBER.split(b)
    numbers_a, numbers_b = _NUMBER.findall(a), _NUMBER.findall(b)
    if words_a != words_b or len(numbers_a) != len(numbers_b):
        return False
    return all(same_number(x, y, rel) for x, y in zip(numbers_a, numbers_b))
