"""The flops' supply-current PWL files: the error they raise, their charge, and how they are read back."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = ("cell", "corner", "command", "leakage_ma", "charge_fc", "peak_ma", "breakpoints")


class CurrentsError(ValueError):
    """A refused input or a file that is not read. The message names the cell, file or line."""


def charge(t, i) -> float:
    """Q = integral of i dt by the trapezoidal rule on the given points (mA x ps = fC)."""
    return float(np.trapezoid(np.asarray(i, dtype=float), np.asarray(t, dtype=float)))


@dataclass
class CurrentFile:
    """A PWL file read back: its header (key -> text) and its breakpoints."""
    path: Path
    header: dict
    times_ps: np.ndarray
    currents_ma: np.ndarray
    leakage_ma: float = 0.0
    charge_fc: float = 0.0
    peak_ma: float = 0.0


def _header_figure(path, header: dict, key: str, word: str | None, line_of: dict) -> float:
    text = header[key].split()
    try:
        value = float(text[text.index(word) + 1]) if word else float(text[0])
    except (ValueError, IndexError):
        raise CurrentsError("%s:%d: %s %r has no number%s" % (path, line_of[key], key, header[key],
                                                              " after '%s'" % word if word else "")) from None
    if not math.isfinite(value):
        raise CurrentsError("%s:%d: %s is not finite" % (path, line_of[key], key))
    return value


def read_current_file(path) -> CurrentFile:
    """A PWL file written by `wirereduce currents`, read back.

    A missing or non-UTF-8 file, a line that is neither `# key: text` nor two numbers, a missing header key,
    fewer than two points, decreasing times, a PWL that does not start and end at zero, or data whose charge or
    peak differs from the header's `after` figures raises CurrentsError naming the file and line."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise CurrentsError("%s: cannot be read: %s" % (path, exc.strerror or exc)) from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise CurrentsError("%s:%d: not UTF-8 text: byte 0x%02x" % (path, data.count(b"\n", 0, exc.start) + 1,
                                                                    data[exc.start])) from None
    header, line_of, t, i, first_data = {}, {}, [], [], 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            body = line[1:].strip()
            key, sep, rest = body.partition(":")
            if sep and key and " " not in key.strip():
                header[key.strip()] = rest.strip()
                line_of[key.strip()] = no
            continue
        words = line.split()
        try:
            a, b = (float(w) for w in words) if len(words) == 2 else (None, None)
        except ValueError:
            a = b = None
        if a is None or not (math.isfinite(a) and math.isfinite(b)):
            raise CurrentsError("%s:%d: %r is not a line 'TIME_PS CURRENT_MA' of two finite numbers"
                                % (path, no, line))
        if t and a < t[-1]:
            raise CurrentsError("%s:%d: time %s ps is before the previous %s ps" % (path, no, words[0], t[-1]))
        first_data = first_data or no
        t.append(a)
        i.append(b)
    missing = [k for k in HEADER_KEYS if k not in header]
    if missing:
        raise CurrentsError("%s: header lacks %s" % (path, ", ".join(missing)))
    if len(t) < 2:
        raise CurrentsError("%s: %d points; a PWL needs at least 2" % (path, len(t)))
    if i[0] != 0.0 or i[-1] != 0.0:
        raise CurrentsError("%s:%d: the PWL does not start and end at zero (%s mA, %s mA)"
                            % (path, first_data if i[0] != 0.0 else no, i[0], i[-1]))
    out = CurrentFile(path=path, header=header, times_ps=np.array(t), currents_ma=np.array(i))
    out.leakage_ma = _header_figure(path, header, "leakage_ma", None, line_of)
    out.charge_fc = _header_figure(path, header, "charge_fc", "after", line_of)
    out.peak_ma = _header_figure(path, header, "peak_ma", "after", line_of)
    q, peak = charge(out.times_ps, out.currents_ma), float(np.max(out.currents_ma))
    for what, have, want in (("charge_fc", q, out.charge_fc), ("peak_ma", peak, out.peak_ma)):
        if not abs(have - want) <= 1e-6 * max(abs(want), 1e-30):
            raise CurrentsError("%s:%d: the data's %s %.9g differs from the header's %.9g"
                                % (path, line_of[what], what, have, want))
    return out
