"""The tuning set and the held-out set of the clock nets, read from tests/cases/split.toml.

Linear playback chooses the orders on the tuning set, and only the clock bench's results on the held-out set
judge a model. Slews are in ps and loads in fF.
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
MIN_HELDOUT_SLEW_PS = 20.0      # keeps the bench's tmax = min(2 ps, slew / 5) at the 2 ps its budget was measured at
EDGES = ("rise", "fall")
_KEYS = {"tuning": ("nets", "slews_ps", "loads_ff", "rlc_nets"), "heldout": ("nets", "points", "rlc_nets")}
_OPTIONAL = {"rlc_nets"}          # RLC nets, whose orders are chosen apart from the RC nets'
RLC_SUFFIX = "_rlc"               # an order chosen on the RLC tuning nets: orders.toml's [prima_rlc], ...


class SplitError(ValueError):
    """A split file that is missing, garbled or breaks a rule of read_split. The message names the file."""


@dataclass(frozen=True)
class Split:
    path: Path
    case_root: Path                                     # the folder holding one folder per net
    tuning_nets: tuple[str, ...]
    tuning_slews_ps: tuple[float, ...]
    tuning_loads_ff: tuple[float, ...]
    heldout_nets: tuple[str, ...]
    heldout_points: tuple[tuple[float, float], ...]     # (slew_ps, cload_ff)
    tuning_rlc_nets: tuple[str, ...] = ()
    heldout_rlc_nets: tuple[str, ...] = ()

    def case_dir(self, net: str) -> Path:
        return self.case_root / net

    def rlc(self) -> "Split":
        """The RLC nets as a split of their own, at the same tuning slews and loads and held-out points."""
        return Split(path=self.path, case_root=self.case_root, tuning_nets=self.tuning_rlc_nets,
                     tuning_slews_ps=self.tuning_slews_ps, tuning_loads_ff=self.tuning_loads_ff,
                     heldout_nets=self.heldout_rlc_nets, heldout_points=self.heldout_points)

    @property
    def all_heldout_nets(self) -> tuple[str, ...]:
        return self.heldout_nets + self.heldout_rlc_nets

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
    """Read and check the split file. `case_root` is the folder of the case folders, by default the split
    file's own folder.

    A missing or garbled file, an unknown table or key, a value that is invalid or given twice, a net, slew or
    load in both sets, or a held-out slew below MIN_HELDOUT_SLEW_PS raises SplitError."""
    path = Path(path)
    case_root = path.parent if case_root is None else Path(case_root)
    if not path.is_file():
        raise SplitError("%s: no such file (the tuning and held-out sets)" % path)
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise SplitError("%s: not read as TOML: %s" % (path, exc)) from None
    except OSError as exc:
        raise SplitError("%s: cannot be read: %s" % (path, exc.strerror or exc)) from None

    # every table and key known, so that a misspelt key is not left unread
    for table in data:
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
            if key not in got and key not in _OPTIONAL:
                raise SplitError("%s: [%s] has no %s" % (path, table, key))
    tun, held = data["tuning"], data["heldout"]

    # values
    t_nets = _nets(tun["nets"], "[tuning] nets", path, case_root)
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
    t_rlc = _nets(tun["rlc_nets"], "[tuning] rlc_nets", path, case_root) if "rlc_nets" in tun else ()
    h_rlc = _nets(held["rlc_nets"], "[heldout] rlc_nets", path, case_root) if "rlc_nets" in held else ()
    split = Split(path=path, case_root=case_root, tuning_nets=t_nets, tuning_slews_ps=t_slews,
                  tuning_loads_ff=t_loads, heldout_nets=h_nets, heldout_points=tuple(points),
                  tuning_rlc_nets=t_rlc, heldout_rlc_nets=h_rlc)

    # each net of the kind its list says
    for where, nets, rlc in (("[tuning] nets", t_nets, False), ("[heldout] nets", h_nets, False),
                             ("[tuning] rlc_nets", t_rlc, True), ("[heldout] rlc_nets", h_rlc, True)):
        for net in nets:
            if is_rlc(case_root / net) != rlc:
                raise SplitError("%s: %s holds %s, %s" % (path, where, net, "an RC net" if rlc else "an RLC net"))

    # disjoint sets
    for what, a, b, unit in (("net", t_nets + t_rlc, h_nets + h_rlc, ""),
                             ("net", t_nets, t_rlc, ""), ("net", h_nets, h_rlc, ""),
                             ("slew", t_slews, split.heldout_slews_ps, " ps"),
                             ("load", t_loads, split.heldout_loads_ff, " fF")):
        both = [v for v in a if v in b]
        if both:
            raise SplitError("%s: %s %s%s is in both the tuning and the held-out set"
                             % (path, what, both[0] if isinstance(both[0], str) else "%g" % both[0], unit))

    low = [s for s in split.heldout_slews_ps if s < MIN_HELDOUT_SLEW_PS]
    if low:
        raise SplitError("%s: held-out slew %g ps is below %g ps (the clock bench's step rule)"
                         % (path, low[0], MIN_HELDOUT_SLEW_PS))
    return split


def sink_pins(case_dir: Path) -> list[str]:
    """The sink pins of a case in net.json's order. A missing or garbled net.json raises SplitError."""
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


def is_rlc(case_dir: Path) -> bool:
    """Whether a case's net holds an inductor, as its net.json counts the elements."""
    info_path = Path(case_dir) / "net.json"
    try:
        info = json.loads(info_path.read_text(encoding="utf-8"))
        count = info["elements"]["L"]
    except (OSError, ValueError, UnicodeDecodeError, KeyError, TypeError) as exc:
        raise SplitError("%s: no count of inductors read (%s)" % (info_path, exc)) from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise SplitError("%s: the count of inductors %r is no whole number" % (info_path, count))
    return count > 0


def expected_heldout(split: Split) -> list[SinkEdge]:
    """Every held-out (net, sink pin, edge, point), nets x points x sinks x 2 edges in the file's order.

    The clock bench counts those without a ratio from an accepted model in METHOD_unmeasured."""
    out = []
    for net in split.all_heldout_nets:
        pins = sink_pins(split.case_dir(net))
        for slew, cload in split.heldout_points:
            for pin in pins:
                for edge in EDGES:
                    out.append(SinkEdge(net, pin, edge, slew, cload))
    return out
