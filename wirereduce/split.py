"""The tuning set and the held-out set of the clock nets, `tests/cases/split.toml` (architecture section 8.2).

The tuning set (nets, slews, loads, a full grid) is what the order choice plays back by linear playback
(section 7.5); the held-out set (nets and (slew, cload) pairs) is what the clock bench plays back with
transistor sinks (section 7.4), and its results are the only ones that judge a model.

Algorithm read_split(path):
1. Read the file as TOML; a missing or garbled file fails naming it (and, for TOML, the line).
2. Tables [tuning] (nets, slews_ps, loads_ff) and [heldout] (nets, points), no other table or key: a key
   misspelt would otherwise be left unread.
3. Each value: nets a non-empty list of distinct names, each a folder of the case root holding net.json;
   slews finite and > 0 ps; loads finite and >= 0 fF; each held-out point a pair [slew_ps, cload_ff];
   no value twice in one list.
4. The sets share no net, no slew and no load (a held-out slew or load is one that a held-out point uses).
5. Every held-out slew is >= 20 ps: the clock bench's step rule tmax = min(2 ps, slew / 5) keeps a 2 ps step
   there, the step its budget was measured at (section 10; design review O5).

Algorithm expected_heldout(split): for each held-out net (in the file's order), point (in the file's order),
sink pin (in net.json's order) and edge (rise, fall), one SinkEdge: nets x points x sinks x 2. The clock
bench's `METHOD_unmeasured` is this count less the sink-edges that have a ratio from a passive, realised,
reduced model (section 7.4; second review, case 1).
Units: ps, fF.
"""
from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
SPLIT_FILE = ROOT / "tests" / "cases" / "split.toml"
MIN_HELDOUT_SLEW_PS = 20.0      # step 5
EDGES = ("rise", "fall")
_KEYS = {"tuning": ("nets", "slews_ps", "loads_ff"), "heldout": ("nets", "points")}


class SplitError(ValueError):
    """A split file that is missing, garbled, or breaks a rule of read_split; the message names the file."""


@dataclass(frozen=True)
class Split:
    path: Path
    case_root: Path                                     # the folder holding one folder per net
    tuning_nets: tuple[str, ...]
    tuning_slews_ps: tuple[float, ...]
    tuning_loads_ff: tuple[float, ...]
    heldout_nets: tuple[str, ...]
    heldout_points: tuple[tuple[float, float], ...]     # (slew_ps, cload_ff)

    def case_dir(self, net: str) -> Path:
        return self.case_root / net

    @property
    def heldout_slews_ps(self) -> tuple[float, ...]:
        return tuple(dict.fromkeys(s for s, _c in self.heldout_points))

    @property
    def heldout_loads_ff(self) -> tuple[float, ...]:
        return tuple(dict.fromkeys(c for _s, c in self.heldout_points))


class SinkEdge(NamedTuple):
    """One expected held-out figure pair (delay and slew) of the clock bench."""
    case: str
    sink: str           # the sink pin as net.json names it (e.g. s0:CLK)
    edge: str
    slew_ps: float
    cload_ff: float


def _number(value, where: str, path: Path, allow_zero: bool) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not allow_zero):
        kind = "finite, non-negative" if allow_zero else "finite, positive"
        raise SplitError("%s: %s = %r is not a %s number" % (path, where, value, kind))
    return float(value)


def _distinct(values: list, where: str, path: Path) -> None:
    seen = set()
    for v in values:
        if v in seen:
            raise SplitError("%s: %s gives %r twice" % (path, where, v))
        seen.add(v)


def _nets(value, where: str, path: Path, case_root: Path) -> tuple[str, ...]:
    if not isinstance(value, list) or not value:
        raise SplitError("%s: %s is not a non-empty list of net names" % (path, where))
    for k, name in enumerate(value):
        if not isinstance(name, str) or not name or "/" in name or name in (".", ".."):
            raise SplitError("%s: %s[%d] = %r is not a case folder name" % (path, where, k, name))
        info = case_root / name / "net.json"
        if not info.is_file():
            raise SplitError("%s: %s names %s, but %s does not exist" % (path, where, name, info))
    _distinct(value, where, path)
    return tuple(value)


def _numbers(value, where: str, path: Path, allow_zero: bool) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise SplitError("%s: %s is not a non-empty list of numbers" % (path, where))
    out = [_number(v, "%s[%d]" % (where, k), path, allow_zero) for k, v in enumerate(value)]
    _distinct(out, where, path)
    return tuple(out)


def read_split(path: Path = SPLIT_FILE, case_root: Path | None = None) -> Split:
    """Steps 1-5. `case_root` is the folder of the case folders: the split file's own folder unless given."""
    path = Path(path)
    case_root = path.parent if case_root is None else Path(case_root)
    if not path.is_file():                                                      # step 1
        raise SplitError("%s: no such file (the tuning and held-out sets)" % path)
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise SplitError("%s: not read as TOML: %s" % (path, exc)) from None
    except OSError as exc:
        raise SplitError("%s: cannot be read: %s" % (path, exc.strerror or exc)) from None

    for table in data:                                                          # step 2
        if table not in _KEYS:
            raise SplitError("%s: unknown table or key [%s]; the file holds [%s]" % (path, table,
                                                                                 "] and [".join(_KEYS)))
    for table, keys in _KEYS.items():
        got = data.get(table)
        if not isinstance(got, dict):
            raise SplitError("%s: no table [%s]" % (path, table))
        for key in got:
            if key not in keys:
                raise SplitError("%s: [%s] has an unknown key %s; it holds %s" % (path, table, key, ", ".join(keys)))
        for key in keys:
            if key not in got:
                raise SplitError("%s: [%s] has no %s" % (path, table, key))
    tun, held = data["tuning"], data["heldout"]

    t_nets = _nets(tun["nets"], "[tuning] nets", path, case_root)              # step 3
    t_slews = _numbers(tun["slews_ps"], "[tuning] slews_ps", path, allow_zero=False)
    t_loads = _numbers(tun["loads_ff"], "[tuning] loads_ff", path, allow_zero=True)
    h_nets = _nets(held["nets"], "[heldout] nets", path, case_root)
    raw = held["points"]
    if not isinstance(raw, list) or not raw:
        raise SplitError("%s: [heldout] points is not a non-empty list of [slew_ps, cload_ff] pairs" % path)
    points = []
    for k, pt in enumerate(raw):
        if not isinstance(pt, list) or len(pt) != 2:
            raise SplitError("%s: [heldout] points[%d] = %r is not a pair [slew_ps, cload_ff]" % (path, k, pt))
        points.append((_number(pt[0], "[heldout] points[%d] slew_ps" % k, path, allow_zero=False),
                       _number(pt[1], "[heldout] points[%d] cload_ff" % k, path, allow_zero=True)))
    _distinct(points, "[heldout] points", path)
    split = Split(path=path, case_root=case_root, tuning_nets=t_nets, tuning_slews_ps=t_slews,
                  tuning_loads_ff=t_loads, heldout_nets=h_nets, heldout_points=tuple(points))

    for what, a, b, unit in (("net", t_nets, h_nets, ""),                      # step 4
                             ("slew", t_slews, split.heldout_slews_ps, " ps"),
                             ("load", t_loads, split.heldout_loads_ff, " fF")):
        both = [v for v in a if v in b]
        if both:
            raise SplitError("%s: %s %s%s is in both the tuning and the held-out set"
                             % (path, what, both[0] if isinstance(both[0], str) else "%g" % both[0], unit))
    low = [s for s in split.heldout_slews_ps if s < MIN_HELDOUT_SLEW_PS]          # step 5
    if low:
        raise SplitError("%s: held-out slew %g ps is below %g ps (the clock bench's step rule, architecture "
                         "section 10)" % (path, low[0], MIN_HELDOUT_SLEW_PS))
    return split


def sink_pins(case_dir: Path) -> list[str]:
    """The sink pins of a case, in net.json's order; a missing or garbled net.json fails naming it."""
    info_path = Path(case_dir) / "net.json"
    if not info_path.is_file():
        raise SplitError("%s: no such file" % info_path)
    try:
        info = json.loads(info_path.read_text(encoding="utf-8"))
    except (ValueError, UnicodeDecodeError) as exc:
        raise SplitError("%s: not read as JSON: %s" % (info_path, exc)) from None
    sinks = info.get("sinks") if isinstance(info, dict) else None
    if not isinstance(sinks, list) or not sinks:
        raise SplitError("%s: no list of sinks" % info_path)
    pins = []
    for k, s in enumerate(sinks):
        if not isinstance(s, dict) or not isinstance(s.get("pin"), str) or not s["pin"]:
            raise SplitError("%s: sink %d has no pin" % (info_path, k))
        pins.append(s["pin"])
    if len(set(pins)) != len(pins):
        raise SplitError("%s: a sink pin is named twice" % info_path)
    return pins


def expected_heldout(split: Split) -> list[SinkEdge]:
    """Every held-out (net, sink pin, edge, point): nets x points x sinks x 2 edges."""
    out = []
    for net in split.heldout_nets:
        pins = sink_pins(split.case_dir(net))
        for slew, cload in split.heldout_points:
            for pin in pins:
                for edge in EDGES:
                    out.append(SinkEdge(net, pin, edge, slew, cload))
    return out
