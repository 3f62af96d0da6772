"""`wirereduce report`: error tables, histograms and the list of misses from the bench and rail results.

It runs no simulation. Times are in ps, capacitances in fF, and the rail's droops, errors and bounds in mV.
"""
from __future__ import annotations

import bisect
import csv
import hashlib
import math
import os
import re
import sys
from pathlib import Path

from . import bounds
from .bench import CSV_COLUMNS, FLAT, LUMPED, RESULT_FILES, deck_kind
from .fileio import temp_path, write_atomic
from .printed import same_text
from .playback import EDGES, PlaybackError, ratio as bound_ratio

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "brief:miss:"
BEGIN = ("# Models that missed the bound at a bench point, one row a method, net and corner, with "
         "the measured worst error; written by `wirereduce report` from the bench results")
END = "# End of the models that missed the bound"
CONTROL_MIN = bounds.CLOCK_CONTROL_MIN
PASS_MAX = bounds.PASS_MAX
HIST_BINS = 10
BAR_WIDTH = 40             # characters of the longest bar of a terminal histogram
_FILE = re.compile(r"^bench_([A-Za-z0-9_-]+)\.csv$")
_RAIL_FILE = re.compile(r"^rail_([A-Za-z0-9_-]+)\.csv$")
_RUN_LINE = re.compile(r"^# ([a-z0-9]+): (.*)$")
_ROWS_LINE = re.compile(r"^# rows: (\d+)$")
_SHA_VALUE = re.compile(r"^([0-9a-f]{64}) (\S.*)$")
RUN_KEYS = ("case", "corner", "commit", "command", "sha256")
RUN_ONCE = ("corner", "commit", "command")
RAIL_NOT_READ = "not read: no rail results given (--rail)"
# model labels are METHOD, METHOD_qQ or hprima's METHOD_qQ_bN, and a per-load model (Elmore, AWE) adds _cC with
# C the load in fF ('.' written 'p'). A label's family is the label without _cC.
_LABEL = re.compile(r"^([A-Za-z][A-Za-z0-9]*)((?:_q\d+)?(?:_b\d+)?)(?:_c[0-9p]+)?$")
_KEY = ("case", "corner", "model", "sink", "edge", "slew_ps", "cload_ff")
_POINT = ("case", "corner", "sink", "edge", "slew_ps", "cload_ff")
COMPARED = ("flat_delay_ps", "flat_pin_slew_ps", "delay_error_ps", "delay_ratio", "slew_error_ps", "slew_ratio")
FIGURES = (("delay", "delay_ps", "flat_delay_ps", "delay_error_ps", "delay_ratio"),
           ("slew", "pin_slew_ps", "flat_pin_slew_ps", "slew_error_ps", "slew_ratio"))
# a committed pending figure against this run's, below the bench's own rerun noise (about 1e-4 of a ratio at
# sim_noise_ratio 0.0012) and above the 5.5e-6 seen between two machines
PENDING_REL = 5e-5
_SAME = 1e-9               # relative: a stored value against its recomputation (the CSV holds repr(float))


class ReportError(ValueError):
    """A results file that cannot be read or does not hold together, a garbled pending list."""


def method_of(label: str) -> str:
    """The method of a model label, such as prima for prima_q1 and awe for awe_q2_c1."""
    m = _LABEL.match(label)
    if not m:
        raise ReportError("model label %r is not METHOD, METHOD_qQ, METHOD_qQ_bN or one of those with _cC" % label)
    return m.group(1)


def family_of(label: str) -> str:
    """The model a label belongs to, its per-load part dropped: awe_q2_c1 -> awe_q2, elmore_c4 -> elmore."""
    m = _LABEL.match(label)
    if not m:
        raise ReportError("model label %r is not METHOD, METHOD_qQ, METHOD_qQ_bN or one of those with _cC" % label)
    return m.group(1) + m.group(2)


def _number(text: str, where: str, column: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise ReportError("%s: %s %r is not a number" % (where, column, text)) from None
    if not math.isfinite(x):
        raise ReportError("%s: %s is %s, not a finite number" % (where, column, text))
    return x


def _results_text(path: Path, pattern, named: str, what: str):
    """The file name's match and the file's UTF-8 text. A name off the pattern, or a missing or unreadable
    file, raises ReportError."""
    m = pattern.match(path.name)
    if not m:
        raise ReportError("%s: %s" % (path, named))
    if not path.is_file():
        raise ReportError("%s: no such %s" % (path, what))
    try:
        return m, path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise ReportError("%s: not read: %s" % (path, exc)) from None


def _case_file(text: str) -> Path:
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def run_lines(path: Path, text: str, corner: str, files) -> tuple[dict, list[tuple[int, str]]]:
    """The run header's values (key -> [(line, value)]) and the column and results lines, each with its line
    number in the file.

    The header holds one corner, commit and command line, a case line per case folder and a sha256 line per
    case file, and the file ends with `# rows: N`. A cut file, another corner's file or a case file whose
    sha256 has changed raises ReportError."""
    if not text:
        raise ReportError("%s: an empty file" % path)
    lines = text.split("\n")
    if lines[-1]:
        raise ReportError("%s: its last line (%d) has no line end: the file is cut" % (path, len(lines)))
    lines.pop()

    # run header
    head: dict = {key: [] for key in RUN_KEYS}
    k = 0
    while k < len(lines) and lines[k].startswith("#") and not _ROWS_LINE.match(lines[k]):
        m = _RUN_LINE.match(lines[k])
        if not m or m.group(1) not in head:
            raise ReportError("%s:%d: %r is no run header line (# KEY: VALUE, KEY one of %s)"
                              % (path, k + 1, lines[k], ", ".join(RUN_KEYS)))
        head[m.group(1)].append((k + 1, m.group(2)))
        k += 1
    if k == 0:
        raise ReportError("%s: no run header (no `# case:`, `# corner:`, `# commit:`, `# command:` and `# sha256:` "
                          "lines before its columns): not a results file that names its run; run it again" % path)
    missing = [key for key in RUN_KEYS if not head[key]]
    if missing:
        raise ReportError("%s: its run header has no %s line" % (path, ", no ".join("`# %s:`" % key for key in missing)))
    for key in RUN_ONCE:
        if len(head[key]) > 1:
            raise ReportError("%s:%d: a second `# %s:` line in the run header" % (path, head[key][1][0], key))

    # row count
    body = list(enumerate(lines[k:], k + 1))
    m = _ROWS_LINE.match(body[-1][1]) if body else None
    if not m:
        raise ReportError("%s: no `# rows: N` line at its end (its last line is %d): the file is cut"
                          % (path, len(lines)))
    body.pop()
    stray = [no for no, line in body if line.startswith("#")]
    if stray:
        raise ReportError("%s:%d: a `#` line among the results" % (path, stray[0]))
    given, found = int(m.group(1)), max(len(body) - 1, 0)
    if given != found:
        raise ReportError("%s:%d: `# rows: %d`, but %d results lines stand above it: the file is cut or edited"
                          % (path, len(lines), given, found))

    # corner and case hashes
    (no, named), = head["corner"]
    if named != corner:
        raise ReportError("%s:%d: corner %s in its run header, %s in its name: a file of another run"
                          % (path, no, named, corner))
    digests = {}
    for no, value in head["sha256"]:
        sha = _SHA_VALUE.match(value)
        if not sha:
            raise ReportError("%s:%d: `# sha256: %s` is not a sha256 and a path" % (path, no, value))
        digests[sha.group(2)] = (no, sha.group(1))
    for _no, case in head["case"]:
        for name in files:
            if (Path(case) / name).as_posix() not in digests:
                raise ReportError("%s: its run header names case %s but no sha256 of its %s" % (path, case, name))
    for name, (no, want) in digests.items():
        try:
            got = hashlib.sha256(_case_file(name).read_bytes()).hexdigest()
        except OSError as exc:
            raise ReportError("%s:%d: %s, a case file of the run, is not read (%s): the results cannot be checked "
                              "against their case" % (path, no, name, exc.strerror or exc)) from None
        if got != want:
            raise ReportError("%s:%d: stale: %s has sha256 %s now, %s when the run read it; run it again"
                              % (path, no, name, got, want))
    return head, body


def _fields(path: Path, no: int, line: str) -> list[str]:
    try:
        return next(csv.reader([line]), [])
    except csv.Error as exc:
        raise ReportError("%s:%d: not read as CSV: %s" % (path, no, exc)) from None


def _read_file(path: Path) -> list[dict]:
    """The parsed lines of one bench results file."""
    m, text = _results_text(path, _FILE, "a bench results file is named bench_CORNER.csv", "results file")
    run, lines = run_lines(path, text, m.group(1), RESULT_FILES)
    if not lines:
        raise ReportError("%s: no column line below its run header" % path)
    (first, line), lines = lines[0], lines[1:]
    header = _fields(path, first, line)
    if not header:
        raise ReportError("%s:%d: no column line below its run header" % (path, first))
    if len(set(header)) != len(header):
        raise ReportError("%s:%d: a column is named twice" % (path, first))
    missing = [c for c in CSV_COLUMNS if c not in header]
    if missing:
        raise ReportError("%s:%d: no column %s" % (path, first, ", ".join(missing)))
    col = {c: header.index(c) for c in CSV_COLUMNS}
    cases = {Path(case).name: case for _no, case in run["case"]}
    rows = []
    for no, line in lines:
        where = "%s:%d" % (path, no)
        fields = _fields(path, no, line)
        if len(fields) != len(header):
            raise ReportError("%s: %d fields, the header has %d" % (where, len(fields), len(header)))
        raw = {c: fields[i].strip() for c, i in col.items()}
        row = _parse_row(raw, where, m.group(1), path, no)
        if row["case"] not in cases:
            raise ReportError("%s: case %s is none of the run header's (%s)" % (where, row["case"], ", ".join(cases)))
        rows.append(row)
    if not rows:
        raise ReportError("%s: a header and no results line" % path)
    return rows


def _parse_row(raw: dict, where: str, corner: str, path: Path, line: int) -> dict:
    """One bench results line, parsed and checked."""
    label = raw["model"]
    if not label:
        raise ReportError("%s: no model label" % where)
    if raw["kind"] not in ("flat", "model", LUMPED) or raw["kind"] != deck_kind(label):
        raise ReportError("%s: kind %r of label %s; the bench writes %s" % (where, raw["kind"], label,
                                                                          deck_kind(label)))
    method = method_of(label) if raw["kind"] != FLAT else FLAT
    if raw["role"] not in ("driver", "sink"):
        raise ReportError("%s: role %r is neither driver nor sink" % (where, raw["role"]))
    if raw["edge"] not in EDGES:
        raise ReportError("%s: edge %r is not one of %s" % (where, raw["edge"], ", ".join(EDGES)))
    if raw["measured"] not in ("True", "False"):
        raise ReportError("%s: measured %r is neither True nor False" % (where, raw["measured"]))
    if raw["corner"] != corner:
        raise ReportError("%s: corner %r in a file of corner %s" % (where, raw["corner"], corner))
    if not raw["case"] or not raw["sink"]:
        raise ReportError("%s: no case or no pin name" % where)
    measured = raw["measured"] == "True"
    row = {"case": raw["case"], "corner": corner, "model": label, "kind": raw["kind"], "method": method,
           "sink": raw["sink"], "role": raw["role"], "edge": raw["edge"], "measured": measured,
           "flag": raw["flag"], "carried_from": raw["carried_from"], "file": str(path), "line": line}
    for c in ("slew_ps", "cload_ff"):
        row[c] = _number(raw[c], where, c)
    if row["slew_ps"] <= 0 or row["cload_ff"] < 0:
        raise ReportError("%s: slew %s ps, cload %s fF: the slew must be positive, cload not negative"
                          % (where, raw["slew_ps"], raw["cload_ff"]))
    for c in ("delay_ps", "pin_slew_ps"):
        if measured:
            row[c] = _number(raw[c], where, c)
        elif raw[c]:
            raise ReportError("%s: %s %r on a line with measured False" % (where, c, raw[c]))
        else:
            row[c] = None
    row["wire_delay_ps"] = _number(raw["wire_delay_ps"], where, "wire_delay_ps") if raw["wire_delay_ps"] else None
    compared = measured and row["role"] == "sink" and row["kind"] != FLAT
    for c in COMPARED:
        if compared:
            row[c] = _number(raw[c], where, c)
        elif raw[c]:
            raise ReportError("%s: %s %r on a line that is no compared model sink line" % (where, c, raw[c]))
        else:
            row[c] = None
    row["compared"] = compared
    return row


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= _SAME * max(1.0, abs(a), abs(b))


def read_results(paths) -> list[dict]:
    """The lines of every bench results file, parsed, in the files' order, each with its file and line.

    A point given twice, or a compared line whose flat values, error or ratio disagree with its flat line,
    raises ReportError."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise ReportError("no results file given")
    rows: list[dict] = []
    for p in paths:
        rows += _read_file(p)

    seen: dict = {}
    flat: dict = {}
    for r in rows:
        key = tuple(r[k] for k in _KEY)
        if key in seen:
            raise ReportError("%s:%d: %s %s %s %s slew %g ps cload %g fF of case %s at %s is also at %s"
                              % (r["file"], r["line"], r["model"], r["sink"], r["edge"], r["role"], r["slew_ps"],
                                 r["cload_ff"], r["case"], r["corner"], seen[key]))
        seen[key] = "%s:%d" % (r["file"], r["line"])
        if r["kind"] == FLAT and r["role"] == "sink":
            flat[tuple(r[k] for k in _POINT)] = r
    for r in rows:
        if not r["compared"]:
            continue
        where = "%s:%d" % (r["file"], r["line"])
        f = flat.get(tuple(r[k] for k in _POINT))
        if f is None:
            raise ReportError("%s: %s %s %s has no flat line at the same point in the files read"
                              % (where, r["model"], r["sink"], r["edge"]))
        for figure, col, flat_col, err_col, ratio_col in FIGURES:
            if not _close(f[col], r[flat_col]):
                raise ReportError("%s: %s %r is not the flat line's %r (%s:%d)" % (
                    where, flat_col, r[flat_col], f[col], f["file"], f["line"]))
            try:
                want = bound_ratio(r[flat_col], r[col])
            except PlaybackError as exc:
                raise ReportError("%s: %s: %s" % (where, figure, exc)) from None
            if not (_close(want["error_ps"], r[err_col]) and _close(want["ratio"], r[ratio_col])):
                raise ReportError("%s: %s error %r ps, ratio %r; the flat and model values give %r ps, %r"
                                  % (where, figure, r[err_col], r[ratio_col], want["error_ps"], want["ratio"]))
    return rows


def _values(rows: list[dict]) -> list[dict]:
    """Compared values, delay then slew of each line, in the files' order."""
    out = []
    for r in rows:
        if not r["compared"]:
            continue
        for figure, col, flat_col, err_col, ratio_col in FIGURES:
            flat_ps, err = r[flat_col], r[err_col]
            out.append({"figure": figure, "error_ps": err, "flat_ps": flat_ps, "ratio": r[ratio_col],
                        "pct": None if flat_ps == 0 else 100.0 * err / abs(flat_ps),
                        "sink": r["sink"], "edge": r["edge"], "slew_ps": r["slew_ps"], "cload_ff": r["cload_ff"],
                        "file": r["file"], "line": r["line"]})
    return out


def _largest(values: list[dict], key) -> dict | None:
    """The value of largest key(v), skipping None keys, and the first on a tie."""
    best = None
    for v in values:
        x = key(v)
        if x is None:
            continue
        if best is None or x > best[0]:
            best = (x, v)
    return None if best is None else best[1]


def where_text(v: dict) -> str:
    return "sink %s, edge %s, slew %g ps, cload %g fF" % (v["sink"], v["edge"], v["slew_ps"], v["cload_ff"])


def table(rows: list[dict]) -> list[dict]:
    """One entry per (method, net, corner), the models first and then the control, each sorted by method,
    net and corner. Two models of one method on one net and corner raise ReportError."""
    groups: dict = {}
    for r in rows:
        if r["kind"] == FLAT or r["role"] != "sink":
            continue
        key = (r["method"], r["case"], r["corner"])
        g = groups.setdefault(key, {"labels": [], "lines": [], "files": []})
        if family_of(r["model"]) not in g["labels"]:
            g["labels"].append(family_of(r["model"]))
        if r["file"] not in g["files"]:
            g["files"].append(r["file"])
        g["lines"].append(r)
    out = []
    for (method, case, corner), g in groups.items():
        if len(g["labels"]) > 1:
            raise ReportError("models %s are all of method %s on net %s at %s: one model a method, net and corner"
                              % (", ".join(g["labels"]), method, case, corner))
        lines = g["lines"]
        values = _values(lines)
        unmeasured = [r for r in lines if not r["measured"]]
        e = {"method": method, "model": g["labels"][0], "net": case, "corner": corner,
             "control": g["labels"][0] == LUMPED, "files": g["files"],
             "flag": sorted({r["flag"] for r in lines if r["flag"]}),
             "carried": sorted({r["carried_from"] for r in lines if r["carried_from"]}),
             "points": sum(1 for r in lines if r["compared"]), "values": len(values),
             "unmeasured": len(unmeasured), "first_unmeasured": unmeasured[0] if unmeasured else None}
        for figure in ("delay", "slew"):
            vs = [v for v in values if v["figure"] == figure]
            e[figure + "_ps"] = _largest(vs, lambda v: abs(v["error_ps"]))
            e[figure + "_pct"] = _largest(vs, lambda v: None if v["pct"] is None else abs(v["pct"]))
        e["worst"] = _largest(values, lambda v: v["ratio"])
        e["ratio"] = None if e["worst"] is None else e["worst"]["ratio"]

        # the control gets no verdict, because it must miss
        if e["control"]:
            e["verdict"] = "control"
            e["control_ok"] = e["ratio"] is not None and e["ratio"] >= CONTROL_MIN
            e["why"] = ("no compared value" if e["ratio"] is None else
                        "fails by ratio %.6g >= %g, as it must" % (e["ratio"], CONTROL_MIN) if e["control_ok"] else
                        "ratio %.6g < %g: the bench cannot tell this control from a good model"
                        % (e["ratio"], CONTROL_MIN))
        else:
            e["verdict"], e["why"] = verdict(e["ratio"], "%d sink-edges unmeasured" % e["unmeasured"]
                                             if e["unmeasured"] else "", "no compared value")
        out.append(e)
    out.sort(key=lambda e: (e["control"], e["method"], e["net"], e["corner"]))
    return out


def verdict(ratio, unmeasured_text: str, no_ratio_text: str) -> tuple[str, str]:
    """(verdict, why). A model passes when a ratio was compared, it is <= PASS_MAX and nothing went
    unmeasured, and misses otherwise."""
    why = []
    if ratio is None:
        why.append(no_ratio_text)
    elif ratio > PASS_MAX:
        why.append("ratio %.6g > %g" % (ratio, PASS_MAX))
    if unmeasured_text:
        why.append(unmeasured_text)
    return ("miss", "; ".join(why)) if why else ("pass", "ratio %.6g <= %g" % (ratio, PASS_MAX))


_RAIL_NAMES = ("port", "bump", "floor")
_RAIL_NOT_NEGATIVE = ("worst_error_mv", "bound_mv", "ratio_vdd", "worst_own_error_mv", "own_bound_mv", "ratio_own",
                      "ratio", "control_ratio")


def _rail_module():
    """rail.py on first use: it brings numpy and scipy, which the clock bench's report does not need."""
    from . import rail
    return rail


def _read_rail_file(path: Path, rail) -> list[dict]:
    """The parsed port lines of one rail results file."""
    m, text = _results_text(path, _RAIL_FILE, "a rail results file is named rail_CORNER.csv", "rail results file")
    columns = tuple(rail.CSV_COLUMNS)
    _run, lines = run_lines(path, text, m.group(1), rail.RESULT_FILES)
    rows: list[dict] = []
    seen: dict = {}
    header = _fields(path, lines[0][0], lines[0][1]) if lines else []
    if not header:
        raise ReportError("%s: no header line below its run header" % path)
    first = lines[0][0]
    if tuple(header) != columns:
        k = next((i for i, (a, b) in enumerate(zip(header, columns)) if a != b), min(len(header), len(columns)))
        raise ReportError("%s:%d: the header is not the rail's %d columns: column %d is %r, the rail writes %r"
                          % (path, first, len(columns), k + 1, header[k] if k < len(header) else None,
                             columns[k] if k < len(columns) else None))
    for no, line in lines[1:]:
        where = "%s:%d" % (path, no)
        fields = _fields(path, no, line)
        if len(fields) != len(columns):
            raise ReportError("%s: %d fields, the header has %d" % (where, len(fields), len(columns)))
        raw = dict(zip(columns, (f.strip() for f in fields)))
        row = _rail_row(raw, where, rail)
        row.update(corner=m.group(1), file=str(path), line=no)
        if row["port"] in seen:
            raise ReportError("%s: port %s is also at line %d" % (where, row["port"], seen[row["port"]]))
        seen[row["port"]] = no
        rows.append(row)
    if not rows:
        raise ReportError("%s: a header and no port line" % path)
    for r in rows:
        if r["bump"] not in seen:
            raise ReportError("%s:%d: bump %s of port %s is no port of the file (each own droop is taken against "
                              "its bump)" % (path, r["line"], r["bump"], r["port"]))
    return rows


def _rail_row(raw: dict, where: str, rail) -> dict:
    """One rail results line, parsed and checked against rail.bound_mv and the rule of the tighter bound."""
    if not raw["port"] or not raw["bump"]:
        raise ReportError("%s: no port or no bump name" % where)
    if raw["floor"] not in ("floor", ""):
        raise ReportError("%s: floor %r is neither 'floor' nor empty" % (where, raw["floor"]))
    row = {c: raw[c] for c in _RAIL_NAMES}
    for c in raw:
        if c in _RAIL_NAMES:
            continue
        if c == "control_ratio" and raw[c] == "nan":                           # rail.write_csv: no control ratio
            row[c] = None
            continue
        row[c] = _number(raw[c], where, c)
        if c in _RAIL_NOT_NEGATIVE and row[c] < 0:
            raise ReportError("%s: %s is %s; an |error|, a bound or a ratio is not negative" % (where, c, raw[c]))

    # bounds and ratios recomputed
    for peak, bound in (("flat_peak_droop_mv", "bound_mv"), ("flat_peak_own_mv", "own_bound_mv")):
        want, floor = rail.bound_mv(row[peak])
        if not _close(want, row[bound]):
            raise ReportError("%s: %s %r; max(%g %% of |%s| %r, %g mV) is %r"
                              % (where, bound, row[bound], 100 * bounds.RAIL_SHARE, peak, row[peak], bounds.RAIL_FLOOR_MV,
                                 want))
        row["floor_" + ("vdd" if bound == "bound_mv" else "own")] = floor
    for ratio, err, bound in (("ratio_vdd", "worst_error_mv", "bound_mv"),
                              ("ratio_own", "worst_own_error_mv", "own_bound_mv")):
        if not _close(row[ratio], row[err] / row[bound]):
            raise ReportError("%s: %s %r; %s / %s is %r" % (where, ratio, row[ratio], err, bound,
                                                             row[err] / row[bound]))
    if not _close(row["ratio"], max(row["ratio_vdd"], row["ratio_own"])):
        raise ReportError("%s: ratio %r is not the larger of ratio_vdd %r and ratio_own %r"
                          % (where, row["ratio"], row["ratio_vdd"], row["ratio_own"]))
    row["by"] = "own" if row["ratio_own"] > row["ratio_vdd"] else "vdd"        # rail.compare_ports: a tie is vdd's
    row["floor_rules"] = row["floor_" + row["by"]]
    if row["floor_rules"] != (raw["floor"] == "floor"):
        raise ReportError("%s: floor %r, but the %s bound that set the ratio is %s" % (
            where, raw["floor"], row["by"], "the 1 mV floor" if row["floor_rules"] else "5 % of the peak, above 1 mV"))
    return row


def read_rail(paths) -> list[dict]:
    """The port lines of every rail results file, parsed, in the files' order, each with its corner, file and
    line. A corner given in two files raises ReportError."""
    rail = _rail_module()
    paths = [Path(p) for p in paths]
    if not paths:
        raise ReportError("no rail results file given")
    rows: list[dict] = []
    corners: dict = {}
    for p in paths:
        mine = _read_rail_file(p, rail)
        corner = mine[0]["corner"]
        if corner in corners:
            raise ReportError("%s: corner %s is also in %s" % (p, corner, corners[corner]))
        corners[corner] = p
        rows += mine
    return rows


def _share(count: int, total: int) -> dict:
    return {"count": count, "of": total, "fraction": count / total if total else None}


def _largest_abs(rows: list[dict], column: str) -> dict:
    best = _largest(rows, lambda r: abs(r[column]))
    return {"mv": best[column], "port": best["port"]}


def rail_table(rows: list[dict]) -> list[dict]:
    """One entry per corner, sorted by corner: the worst port, the peak droops, the floor shares, the control
    and the verdict."""
    corners: dict = {}
    for r in rows:
        corners.setdefault(r["corner"], []).append(r)
    out = []
    for corner in sorted(corners):
        mine = corners[corner]
        finite = [r for r in mine if r["ratio"] is not None and math.isfinite(r["ratio"])]
        e = {"corner": corner, "files": list(dict.fromkeys(r["file"] for r in mine)), "ports": len(mine),
             "unmeasured": len(mine) - len(finite)}
        w = _largest(finite, lambda r: r["ratio"])
        e["worst"] = None if w is None else {
            "ratio": w["ratio"], "port": w["port"], "by": w["by"],
            "error_mv": w["worst_error_mv"] if w["by"] == "vdd" else w["worst_own_error_mv"],
            "bound_mv": w["bound_mv"] if w["by"] == "vdd" else w["own_bound_mv"]}
        e["ratio"] = None if w is None else w["ratio"]
        e["peak"] = _largest_abs(mine, "flat_peak_droop_mv")
        e["own_peak"] = _largest_abs(mine, "flat_peak_own_mv")
        e["floor"] = _share(sum(1 for r in mine if r["floor_rules"]), len(mine))
        e["floor_vdd"] = _share(sum(1 for r in mine if r["floor_vdd"]), len(mine))
        e["floor_own"] = _share(sum(1 for r in mine if r["floor_own"]), len(mine))

        # a port without a control ratio leaves the control undecided
        c = _largest(mine, lambda r: r["control_ratio"])
        missing = sum(1 for r in mine if r["control_ratio"] is None)
        e["control"] = None if c is None else {"ratio": c["control_ratio"], "port": c["port"]}
        e["control_missing"] = missing
        e["control_ok"] = c is not None and not missing and c["control_ratio"] >= bounds.RAIL_CONTROL_MIN
        if missing:
            e["control_why"] = ("undecided: no control ratio at %d of %d ports; it must reach %g"
                                % (missing, len(mine), bounds.RAIL_CONTROL_MIN))
        elif e["control_ok"]:
            e["control_why"] = "reaches %g, as it must" % bounds.RAIL_CONTROL_MIN
        else:
            e["control_why"] = "below %g: the bench cannot tell this control from a good model" % bounds.RAIL_CONTROL_MIN
        e["verdict"], e["why"] = verdict(e["ratio"], "%d ports without a finite ratio" % e["unmeasured"]
                                         if e["unmeasured"] else "", "no finite ratio")
        out.append(e)
    return out


def _g(x: float) -> str:
    return "%.4g" % x


def misses(entries: list[dict]) -> list[str]:
    """One pending row per (method, net, corner) whose verdict is miss, in the table's order. The control
    has no verdict and gives no row."""
    out = []
    for e in entries:
        if e["control"] or e["verdict"] != "miss":
            continue
        key = "%s%s/%s/%s" % (MISS_PREFIX, e["method"], e["net"], e["corner"])
        parts = []
        w = e["worst"]
        if w is not None and w["ratio"] > PASS_MAX:
            pct = "-" if w["pct"] is None else _g(w["pct"])
            parts.append("worst %s error %s %% (%s ps) at %s (ratio %.6g)" % (w["figure"], pct, _g(w["error_ps"]),
                                                                           where_text(w), w["ratio"]))
        if e["unmeasured"]:
            parts.append("%d sink-edges unmeasured (no crossing in the window), first at %s"
                         % (e["unmeasured"], where_text(e["first_unmeasured"])))
        if w is None:
            parts.append("no compared value")
        out.append("%s  %s" % (key, "; ".join(parts)))
    return out


def _rows_of(text: str) -> list[tuple[int, str, str]]:
    """(line number, key, reason) of every row of a pending list (not blank, not a comment)."""
    out = []
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, reason = s.partition(" ")
        out.append((no, key, " ".join(reason.split())))
    return out


def _check_misses(miss_rows: list[str]) -> list[tuple[str, str]]:
    out = []
    for m in miss_rows:
        key, _, reason = m.strip().partition(" ")
        if "\n" in m or not key.startswith(MISS_PREFIX) or not reason.strip():
            raise ReportError("%r is no pending row `%sMETHOD/NET/CORNER  reason`" % (m, MISS_PREFIX))
        out.append((key, " ".join(reason.split())))
    keys = [k for k, _ in out]
    if len(set(keys)) != len(keys):
        raise ReportError("the misses name %s twice" % next(k for k in keys if keys.count(k) > 1))
    return out


def _read_pending(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise ReportError("%s: no such pending list" % path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise ReportError("%s: not read: %s" % (path, exc)) from None


def update_pending(path: Path, miss_rows: list[str]) -> bool:
    """Rewrite the block of misses in the pending list, keeping every other line, and return True when the
    file changed. A miss row outside the block, or another line inside it, raises ReportError."""
    path = Path(path)
    rows = _check_misses(miss_rows)
    text = _read_pending(path)
    lines = text.splitlines()
    begins = [i for i, s in enumerate(lines) if s.strip() == BEGIN]
    ends = [i for i, s in enumerate(lines) if s.strip() == END]
    if len(begins) > 1 or len(ends) > 1 or len(begins) != len(ends) or (begins and ends[0] < begins[0]):
        raise ReportError("%s: the block of %s rows needs one line %r and, after it, one line %r; found them at "
                          "lines %s and %s" % (path, MISS_PREFIX, BEGIN, END, [i + 1 for i in begins],
                                               [i + 1 for i in ends]))
    lo, hi = (begins[0], ends[0]) if begins else (len(lines), len(lines))
    for i, s in enumerate(lines):
        t = s.strip()
        inside = lo < i < hi
        if t.startswith(MISS_PREFIX) and not inside:
            raise ReportError("%s:%d: a %s row outside its block (between %r and %r)" % (path, i + 1, MISS_PREFIX,
                                                                                        BEGIN, END))
        if inside and t and not t.startswith(MISS_PREFIX):
            raise ReportError("%s:%d: %r stands in the block of %s rows, which is rewritten whole"
                              % (path, i + 1, t[:60], MISS_PREFIX))

    block = [BEGIN] + ["%s  %s" % kr for kr in rows] + [END]
    if begins:
        new = lines[:lo] + block + lines[hi + 1:]
    else:
        new = lines + ([""] if lines and lines[-1].strip() else []) + block
    new_text = "\n".join(new) + "\n"
    if new_text == text:
        return False
    write_atomic(path, new_text)
    return True


def check_pending(path: Path, miss_rows: list[str]) -> list[str]:
    """The differences both ways between the list's `brief:miss:` rows and the misses, empty when they agree.
    A missing or unreadable list raises ReportError, because it is no agreement."""
    path = Path(path)
    want = dict(_check_misses(miss_rows))
    have: dict = {}
    out = []
    for no, key, reason in _rows_of(_read_pending(path)):
        if not key.startswith(MISS_PREFIX):
            continue
        if key in have:
            out.append("%s:%d: %s is also at line %d" % (path, no, key, have[key][0]))
            continue
        have[key] = (no, reason)
        if key not in want:
            out.append("%s:%d: %s has no miss in the results" % (path, no, key))
        elif not same_text(reason, want[key], PENDING_REL):
            out.append("%s:%d: %s reads %r; the results give %r" % (path, no, key, reason, want[key]))
    for key, reason in want.items():
        if key not in have:
            out.append("%s misses in the results (%s) and has no row in %s" % (key, reason, path))
    return out


def _bins(values: list[float], n: int) -> tuple[list[float], list[int]]:
    """n bins [e_i, e_i+1) of equal width from min to max, the last one closed. Equal values take one bin."""
    lo, hi = min(values), max(values)
    if lo == hi:
        return [lo, hi], [len(values)]
    edges = [lo + (hi - lo) * i / n for i in range(n)] + [hi]
    counts = [0] * n
    for x in values:
        counts[min(bisect.bisect_right(edges, x) - 1, n - 1)] += 1
    return edges, counts


def _errors(rows: list[dict], method: str, figure: str) -> list[float]:
    col = "delay_error_ps" if figure == "delay" else "slew_error_ps"
    return [r[col] for r in rows if r["compared"] and r["method"] == method]


def histogram_text(rows: list[dict], method: str, bins: int = HIST_BINS) -> str:
    """The signed delay errors (ps, model - flat) of one method's compared sink lines, every net and corner of
    the rows, as a terminal histogram: one line a bin, its edges (ps), its count and a bar."""
    if bins < 1:
        raise ReportError("a histogram needs at least one bin, not %d" % bins)
    values = _errors(rows, method, "delay")
    corners = sorted({r["corner"] for r in rows if r["compared"] and r["method"] == method})
    title = "%s%s: signed delay error (ps), model - flat" % (method, " (control)" if method == LUMPED else "")
    if not values:
        return "%s: no data (no compared delay)\n" % title
    edges, counts = _bins(values, bins)
    top = max(counts)
    lines = ["%s, %s; %d values, %d bins of %s ps" % (title, ", ".join(corners), len(values), len(counts),
                                                       _g((edges[-1] - edges[0]) / len(counts)))]
    labels = ["[%s, %s%s" % (_g(edges[i]), _g(edges[i + 1]), "]" if i == len(counts) - 1 else ")")
              for i in range(len(counts))]
    width = max(len(s) for s in labels)
    digits = len(str(top))
    for label, c in zip(labels, counts):
        bar = "#" * (max(1, round(BAR_WIDTH * c / top)) if c else 0)
        lines.append(("  %s  %*d %s" % (label.rjust(width), digits, c, bar)).rstrip())
    return "\n".join(lines) + "\n"


def histogram_png(rows: list[dict], path: Path, bins: int = 20) -> Path:
    """One PNG with a histogram of the signed delay errors and one of the signed slew errors (ps) per method,
    the control last. A method without values says "no data", and the file is written whole or not at all."""
    from matplotlib.figure import Figure

    methods = sorted({r["method"] for r in rows if r["kind"] == "model"}) + \
        ([LUMPED] if any(r["kind"] == LUMPED for r in rows) else [])
    corners = ", ".join(sorted({r["corner"] for r in rows}))
    fig = Figure(figsize=(10, 2.6 * max(1, len(methods))))
    if not methods:
        ax = fig.add_subplot(1, 1, 1)
        ax.text(0.5, 0.5, "no data: no model or control lines in the results", ha="center", va="center")
        ax.set_axis_off()
    for i, method in enumerate(methods):
        for j, figure in enumerate(("delay", "slew")):
            ax = fig.add_subplot(len(methods), 2, 2 * i + j + 1)
            values = _errors(rows, method, figure)
            name = "%s%s" % (method, " (control)" if method == LUMPED else "")
            if values:
                edges, counts = _bins(values, bins)
                ax.stairs(counts, edges, fill=True)
                ax.set_title("%s: %s error, %d values (%s)" % (name, figure, len(values), corners), fontsize=9)
            else:
                ax.text(0.5, 0.5, "%s: no data" % name, ha="center", va="center", transform=ax.transAxes)
                ax.set_title("%s: %s error (%s)" % (name, figure, corners), fontsize=9)
            ax.set_xlabel("model - flat (ps)")
            ax.set_ylabel("count")
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_path(path)
    try:
        fig.savefig(tmp, format="png", dpi=100)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


_HEAD = ("method", "model", "net", "corner", "points", "unmeasured", "delay error (ps)", "delay error (%)",
         "slew error (ps)", "slew error (%)", "worst ratio", "at", "verdict")


def _cells(e: dict) -> tuple:
    def ps(v):
        return "-" if v is None else "%.3f" % v["error_ps"]

    def pct(v):
        return "-" if v is None else "%.2f" % v["pct"]
    w = e["worst"]
    at = "-" if w is None else "%s %s" % (w["figure"], where_text(w))
    return (e["method"], e["model"], e["net"], e["corner"], str(e["points"]), str(e["unmeasured"]),
            ps(e["delay_ps"]), pct(e["delay_pct"]), ps(e["slew_ps"]), pct(e["slew_pct"]),
            "-" if e["ratio"] is None else "%.6g" % e["ratio"], at,
            "%s (%s)%s%s" % (e["verdict"], e["why"], "".join("; " + f for f in e.get("flag") or ()),
                             "".join("; figures of %s, whose Y(s) it equals, carried with no run" % c
                                     for c in e.get("carried") or ())))


def _markdown(head, body) -> list[str]:
    return (["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"] +
            ["| " + " | ".join(r) + " |" for r in body])


def _plain(head, body) -> list[str]:
    widths = [max(len(x) for x in col) for col in zip(head, *body)]
    lines = ["  ".join(x.ljust(w) for x, w in zip(line, widths)).rstrip() for line in [head] + body]
    lines.insert(1, "  ".join("-" * w for w in widths))
    return lines


def _sources(rows: list[dict]) -> list[str]:
    out = []
    for f in dict.fromkeys(r["file"] for r in rows):
        mine = [r for r in rows if r["file"] == f]
        flags = sorted({r["flag"] for r in mine if r["flag"]})
        out.append("%s: corner %s, %d lines%s" % (f, mine[0]["corner"], len(mine),
                                                   "; " + ", ".join(flags) if flags else ""))
    return out


_RAIL_HEAD = ("corner", "ports", "worst ratio", "at port", "set by", "error (mV)", "bound (mV)",
              "flat peak droop (mV)", "flat own droop (mV)", "floor share (bound of the ratio)", "floor share vdd",
              "floor share own", "verdict", "control ratio (must reach %g)")


def _share_text(s: dict) -> str:
    return "%.3f (%d of %d)" % (s["fraction"], s["count"], s["of"])


def _rail_cells(e: dict) -> tuple:
    w, c = e["worst"], e["control"]
    return (e["corner"], str(e["ports"]), "-" if w is None else "%.6g" % w["ratio"], "-" if w is None else w["port"],
            "-" if w is None else w["by"], "-" if w is None else "%.6g" % w["error_mv"],
            "-" if w is None else "%.6g" % w["bound_mv"], "%.4g at %s" % (e["peak"]["mv"], e["peak"]["port"]),
            "%.4g at %s" % (e["own_peak"]["mv"], e["own_peak"]["port"]), _share_text(e["floor"]),
            _share_text(e["floor_vdd"]), _share_text(e["floor_own"]), "%s (%s)" % (e["verdict"], e["why"]),
            "%s at %s: %s" % ("%.4g" % c["ratio"], c["port"], e["control_why"]) if c is not None else e["control_why"])


def _rail_section(rail: dict | None) -> tuple[list[str], list[str]]:
    """(Markdown lines, terminal lines) of the rail's section, RAIL_NOT_READ when no rail file was given."""
    if rail is None:
        return [RAIL_NOT_READ], [RAIL_NOT_READ]
    control_min = bounds.RAIL_CONTROL_MIN
    caption = ("per port: error = model - flat droop, its worst |error| over time against the bound "
               "max(5 %% of the port's flat peak droop, 1 mV), on the droop vdd - v and on the grid's own droop "
               "v_bump - v; ratio = the larger of the two ratios (the tighter bound). "
               "Floor share: ports where the 1 mV floor was the larger term of the bound that set the ratio, "
               "then of the vdd bound and of the own bound alone. The control (each block's ports tied into one "
               "node) must reach a ratio of %g (row rail_control); it is never trusted." % control_min)
    src = ["%s: corner %s, %d ports" % (f, e["corner"], e["ports"]) for e in rail["entries"] for f in e["files"]]
    body = [_rail_cells(e) for e in rail["entries"]]
    head = _RAIL_HEAD[:-1] + (_RAIL_HEAD[-1] % control_min,)
    return ([caption, "", "Read:"] + ["- " + x for x in src] + [""] + _markdown(head, body),
            [caption, "read:"] + ["  " + x for x in src] + _plain(head, body))


def render(rows: list[dict], entries: list[dict], miss_rows: list[str], png: Path | None = None,
           rail: dict | None = None) -> tuple[str, str]:
    """(Markdown, terminal text) of the report, with the model and control tables, the misses, the histograms
    and the rail. `rail` is {"rows": read_rail's, "entries": rail_table's}, or None when it was not read. A
    section without data says so."""
    models = [e for e in entries if not e["control"]]
    controls = [e for e in entries if e["control"]]
    trusted = [e for e in models if e["verdict"] == "pass"]
    methods = sorted({e["method"] for e in models})
    caption = ("error = model - flat; ratio = |error| / max(5 % |flat|, 2 ps); "
               "worst error in ps and in % of |flat|, each at its own point; points: sink-edge points compared "
               "(a delay and a slew each)")
    sections = []      # (title, markdown lines, plain lines)
    src = _sources(rows)
    sections.append(("Results read", ["- " + s for s in src], ["  " + s for s in src]))
    body = [_cells(e) for e in models]
    sections.append(("Models: worst error per method, net and corner", [caption, ""] + _markdown(_HEAD, body)
                     if body else ["no data: no model lines in the results"],
                     [caption] + _plain(_HEAD, body) if body else ["no data: no model lines in the results"]))
    body = [_cells(e) for e in controls]
    ctext = "the lumped control must fail by a ratio of at least %g (row clock_control); it is never trusted" \
        % CONTROL_MIN
    sections.append(("Control (lumped)", [ctext, ""] + _markdown(_HEAD, body) if body else
                     ["no data: no control lines in the results"],
                     [ctext] + _plain(_HEAD, body) if body else ["no data: no control lines in the results"]))
    tr = ["%s %s on %s at %s (ratio %.6g, %d points)" % (e["method"], e["model"], e["net"], e["corner"],
                                                          e["ratio"], e["points"]) for e in trusted]
    sections.append(("Trusted (within the bound at every point read)",
                     ["- " + t for t in tr] if tr else ["no data: no model passed"],
                     ["  " + t for t in tr] if tr else ["no data: no model passed"]))
    sections.append(("Misses (the rows of the pending list)",
                     ["```"] + miss_rows + ["```"] if miss_rows else ["no data: no model missed"],
                     ["  " + m for m in miss_rows] if miss_rows else ["no data: no model missed"]))
    hist = [histogram_text(rows, m) for m in methods + ([LUMPED] if controls else [])]
    md = []
    if png is not None:
        md += ["![signed errors per method](%s)" % Path(png).name, ""]
    if hist:
        md += ["```"] + "".join(hist).splitlines() + ["```"]
    else:
        md += ["no data: no compared values"]
    sections.append(("Histograms of the signed delay errors", md,
                     "".join(hist).splitlines() if hist else ["no data: no compared values"]))
    sections.append(("Rail: droop error per corner",) + _rail_section(rail))
    md_text = ["# wirereduce report: clock bench and rail errors", ""]
    plain = ["wirereduce report: clock bench and rail errors"]
    for title, m, p in sections:
        md_text += ["## " + title, ""] + m + [""]
        plain += ["", title + ":"] + p
    if png is not None:
        plain += ["", "histograms written to %s" % png]
    return "\n".join(md_text).rstrip() + "\n", "\n".join(plain) + "\n"


def run_report(paths, out_dir: Path, out=None, pending: Path | None = None, update: bool = False,
               rail_paths=None) -> dict:
    """Read the results (and with `rail_paths` the rail's), write OUT/report.md and OUT/histograms.png, print
    the terminal text. With `pending`: update its block of misses (`update`) or return the differences against
    it (`differences`). Without `rail_paths` the rail's section says it was not read and `rail` is None."""
    out = sys.stdout if out is None else out        # the stream of the call, not of the import
    rows = read_results(paths)
    entries = table(rows)
    miss_rows = misses(entries)
    rail = None
    if rail_paths is not None:
        rail_rows = read_rail(rail_paths)
        rail = {"rows": rail_rows, "entries": rail_table(rail_rows)}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    png = histogram_png(rows, out_dir / "histograms.png")
    md, text = render(rows, entries, miss_rows, png, rail)
    write_atomic(out_dir / "report.md", md)
    print(text, end="", file=out)
    print("wrote %s" % (out_dir / "report.md"), file=out)
    result = {"table": entries, "misses": miss_rows, "differences": [],
              "rail": None if rail is None else rail["entries"]}
    if pending is not None:
        if update:
            changed = update_pending(pending, miss_rows)
            print("%s %s: %d %s rows" % ("wrote" if changed else "unchanged", pending, len(miss_rows), MISS_PREFIX),
                  file=out)
        else:
            result["differences"] = check_pending(pending, miss_rows)
    return result
