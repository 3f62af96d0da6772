"""Pin capacitances and NLDM tables read back from the project's own Liberty (lib/CORNER/CELL.lib).

A name ending `.gz` is read through gzip. Every read error (a missing file, a damaged gzip stream, text
that is not UTF-8) is a LibertyReadError naming the file.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .kit.asap7 import READ_ERRORS, open_text

ROOT = Path(__file__).resolve().parents[1]


class LibertyReadError(ValueError):
    pass


def library_path(corner: str, cell: str, lib_dir: Path = ROOT / "lib") -> Path:
    """`LIB/CORNER/CELL.lib`, or `CELL.lib.gz` when only that is there; both present is an error."""
    path = Path(lib_dir) / corner / ("%s.lib" % cell)
    packed = path.with_name(path.name + ".gz")
    if path.is_file() and packed.is_file():
        raise LibertyReadError("two Liberty files of %s at corner %s: %s and %s; keep one" % (cell, corner, path,
                                                                                               packed.name))
    if packed.is_file():
        return packed
    if not path.is_file():
        raise LibertyReadError("no Liberty of %s at corner %s: %s" % (cell, corner, path))
    return path


def read_text(path: Path) -> str:
    """The whole file as text (gzip for `.gz`); a read error names the file."""
    try:
        with open_text(path) as fh:
            return fh.read()
    except UnicodeDecodeError as exc:
        raise LibertyReadError("%s: not UTF-8 text (byte 0x%02x)" % (path, exc.object[exc.start])) from None
    except READ_ERRORS as exc:
        reason = exc.strerror if isinstance(exc, OSError) and exc.strerror else str(exc)
        raise LibertyReadError("%s: cannot be read: %s" % (path, reason)) from None


def pin_capacitance(path: Path, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance (the library's capacitive unit) of one input pin."""
    text = re.sub(r"/\*.*?\*/", "", read_text(path), flags=re.S)
    m = re.search(r"\bcell\s*\(\s*%s\s*\)" % re.escape(cell), text)
    if not m:
        raise LibertyReadError("%s: no cell %s" % (path, cell))
    body = text[m.end():]
    p = re.search(r"\bpin\s*\(\s*%s\s*\)\s*\{" % re.escape(pin), body)
    if not p:
        raise LibertyReadError("%s: cell %s has no pin %s" % (path, cell, pin))
    depth, i = 1, p.end()
    while depth and i < len(body):
        depth += {"{": 1, "}": -1}.get(body[i], 0)
        i += 1
    group = body[p.end():i]

    out = {}
    for key in ("rise_capacitance", "fall_capacitance"):
        c = re.search(r"(?:^|[;{\s])%s\s*:\s*([-+\d.eE]+)\s*;" % key, group)
        if not c:
            raise LibertyReadError("%s: %s/%s has no %s" % (path, cell, pin, key))
        try:
            value = float(c.group(1))
        except ValueError:
            raise LibertyReadError("%s: %s/%s %s = %r is not a number" % (path, cell, pin, key, c.group(1))) from None
        out[key.split("_")[0]] = value
        if not (value > 0 and math.isfinite(value)):
            raise LibertyReadError("%s: %s/%s %s is not positive and finite" % (path, cell, pin, key))
    return out


# Liberty groups and attributes, each item with its line
_TOKEN = re.compile(r'(?P<cont>\\[ \t]*\r?\n)|(?P<str>"(?:[^"\\]|\\.)*")|(?P<punct>[(){}:;,])'
                    r'|(?P<word>[^\s(){}:;,"\\]+)|(?P<space>\s+)', re.S)


class Group:
    """One Liberty group: its kind (`cell`), its arguments, its line, and its items in file order."""

    def __init__(self, kind: str, args: list[str], line: int):
        self.kind, self.args, self.line = kind, args, line
        self.simple: list[tuple[str, str, int]] = []          # (name, value, line)
        self.complex: list[tuple[str, list[str], int, list[int]]] = []   # (name, args, line, each arg's line)
        self.groups: list[Group] = []

    def attribute(self, name: str) -> tuple[str, int] | None:
        """The first simple attribute `name` (value, line), or None."""
        for key, value, line in self.simple:
            if key == name:
                return value, line
        return None

    def complex_attribute(self, name: str) -> tuple[list[str], int, list[int]] | None:
        """The first complex attribute `name` (args, line, each argument's line), or None."""
        for key, args, line, lines in self.complex:
            if key == name:
                return args, line, lines
        return None

    def children(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokens(path: Path, text: str) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token; a character no token takes fails naming the line."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyReadError("%s:%d: unexpected character %r" % (path, line, text[pos]))
        kind = m.lastgroup
        if kind == "str":
            # a continuation inside a string (a statetable's rows) is white space
            out.append(("str", re.sub(r"\\[ \t]*\r?\n", " ", m.group(0)[1:-1]), line))
        elif kind in ("punct", "word"):
            out.append((kind, m.group(0), line))
        line += m.group(0).count("\n")
        pos = m.end()
    return out


def parse_liberty(path: Path) -> Group:
    """The file's `library` group.

    A group left open, an item that is no group or attribute, or text after the library raises
    LibertyReadError naming the file and line.
    """
    path = Path(path)
    toks = _tokens(path, read_text(path))
    pos = 0

    def fail(line, msg):
        raise LibertyReadError("%s:%d: %s" % (path, line, msg))

    def args_at(i):
        """Arguments from the token after '(' to ')': comma-separated, each a string or words, with the
        line each begins on."""
        out, lines, cur, cur_line = [], [], [], None
        while i < len(toks):
            kind, text, line = toks[i]
            if kind == "punct" and text == ")":
                if cur or out:
                    out.append(" ".join(cur))
                    lines.append(cur_line or line)
                return out, lines, i + 1
            if kind == "punct" and text == ",":
                out.append(" ".join(cur))
                lines.append(cur_line or line)
                cur, cur_line = [], None
            elif kind in ("str", "word"):
                cur.append(text)
                cur_line = cur_line or line
            else:
                fail(line, "%r inside an argument list" % text)
            i += 1
        fail(toks[-1][2], "argument list not closed")

    def body(i, group):
        """Items of `group` from token i to its closing '}'; returns the index after it."""
        while True:
            if i >= len(toks):
                fail(toks[-1][2] if toks else 1, "group %s (%s) opened at line %d is not closed"
                     % (group.kind, ", ".join(group.args), group.line))
            kind, text, line = toks[i]
            if kind == "punct" and text == "}":
                return i + 1
            if kind == "punct" and text == ";":
                i += 1
                continue
            if kind != "word" or i + 1 >= len(toks):
                fail(line, "%r is no attribute or group name" % text)
            nk, nt, _ = toks[i + 1]
            if nk == "punct" and nt == ":":
                # simple attribute: the value runs to ';' or to the end of its line
                j, words = i + 2, []
                while j < len(toks) and toks[j][2] == line and not (toks[j][0] == "punct" and toks[j][1] == ";"):
                    if toks[j][0] == "punct":
                        fail(line, "%r in the value of %s" % (toks[j][1], text))
                    words.append(toks[j][1])
                    j += 1
                if not words:
                    fail(line, "attribute %s has no value" % text)
                group.simple.append((text, " ".join(words), line))
                i = j
            elif nk == "punct" and nt == "(":
                args, arg_lines, j = args_at(i + 2)
                if j < len(toks) and toks[j][0] == "punct" and toks[j][1] == "{":
                    child = Group(text, args, line)
                    i = body(j + 1, child)
                    group.groups.append(child)
                else:
                    group.complex.append((text, args, line, arg_lines))
                    i = j
            else:
                fail(line, "%r is followed by %r, not ':' or '('" % (text, nt))

    top = Group("", [], 1)
    while pos < len(toks):
        kind, text, line = toks[pos]
        if not (kind == "word" and pos + 2 < len(toks) and toks[pos + 1][1] == "("):
            fail(line, "%r: the file must hold one library group" % text)
        args, _lines, j = args_at(pos + 2)
        if j >= len(toks) or toks[j][1] != "{":
            fail(line, "%s (%s) is not a group" % (text, ", ".join(args)))
        child = Group(text, args, line)
        pos = body(j + 1, child)
        top.groups.append(child)
    libs = top.children("library")
    if len(libs) != 1 or len(top.groups) != 1:
        raise LibertyReadError("%s: holds %d library groups and %d other top-level groups; a Liberty file holds "
                               "one library" % (path, len(libs), len(top.groups) - len(libs)))
    return libs[0]


def library_units(path: Path) -> tuple[str, str]:
    """`time_unit` and `capacitive_load_unit` of the library, as '1ps' and '1ff'."""
    lib = parse_liberty(path)
    time_unit = lib.attribute("time_unit")
    cap = lib.complex_attribute("capacitive_load_unit")
    if time_unit is None or cap is None:
        raise LibertyReadError("%s: library has no %s" % (path, "time_unit" if time_unit is None
                                                          else "capacitive_load_unit"))
    if len(cap[0]) != 2:
        raise LibertyReadError("%s:%d: capacitive_load_unit (%s) is not (NUMBER, UNIT)" % (path, cap[1],
                                                                                         ", ".join(cap[0])))
    return time_unit[0].strip('"'), "%s%s" % (cap[0][0].strip(), cap[0][1].strip())


def _numbers(path: Path, lines: list[int], what: str, texts: list[str]) -> list[float]:
    """The comma-separated numbers of `texts`; a word that is no finite number fails naming its line."""
    out = []
    for text, line in zip(texts, lines):
        for word in text.split(","):
            word = word.strip()
            try:
                value = float(word)
            except ValueError:
                raise LibertyReadError("%s:%d: %s value %r is not a number" % (path, line, what, word)) from None
            if not math.isfinite(value):
                raise LibertyReadError("%s:%d: %s value %r is not finite" % (path, line, what, word))
            out.append(value)
    return out


def timing_table(path: Path, cell: str, pin: str, related: str, kind: str,
                 variables: tuple[str, str] | None = None) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values of the `kind` table (`cell_rise`, `rise_transition`, ...) of `cell`/`pin`
    related to `related`, in the library's units.

    A table's indices are its own or else its lu_table_template's, whose (variable_1, variable_2) must equal
    `variables` when that is given. Several timing groups (the `when` states of one arc) must share both
    indices, and each value is the largest of theirs, the slowest side state, as the characteriser builds
    its tables. A missing or malformed part raises LibertyReadError naming the file and, where there is
    one, the line.
    """
    path = Path(path)
    lib = parse_liberty(path)

    cells = [g for g in lib.children("cell") if g.args == [cell]]
    if not cells:
        raise LibertyReadError("%s: no cell %s" % (path, cell))
    if len(cells) > 1:
        raise LibertyReadError("%s:%d: cell %s is defined twice" % (path, cells[1].line, cell))
    pins = [g for g in cells[0].children("pin") if pin in [a.strip() for a in g.args]]
    if not pins:
        raise LibertyReadError("%s: cell %s has no pin %s" % (path, cell, pin))
    if len(pins) > 1:
        raise LibertyReadError("%s:%d: cell %s names pin %s twice" % (path, pins[1].line, cell, pin))

    timings = []
    for t in pins[0].children("timing"):
        rel = t.attribute("related_pin")
        if rel is not None and related in rel[0].strip('"').split():
            timings.append(t)
    if not timings:
        raise LibertyReadError("%s: %s/%s has no timing group with related_pin %s" % (path, cell, pin, related))
    tables = [g for t in timings for g in t.children(kind)]
    if not tables:
        raise LibertyReadError("%s: %s/%s has no %s table related to %s (%d timing groups read)"
                               % (path, cell, pin, kind, related, len(timings)))

    templates = {g.args[0]: g for g in lib.children("lu_table_template") if g.args}
    read = []
    for tab in tables:
        where = "%s:%d: %s/%s %s" % (path, tab.line, cell, pin, kind)
        if len(tab.args) != 1:
            raise LibertyReadError("%s: names %d templates, not one" % (where, len(tab.args)))
        if tab.args[0] == "scalar":
            raise LibertyReadError("%s: a scalar table has no index" % where)
        tmpl = templates.get(tab.args[0])
        if tmpl is None:
            raise LibertyReadError("%s: no lu_table_template (%s)" % (where, tab.args[0]))
        if variables is not None:
            found = tuple((tmpl.attribute(v) or ("", 0))[0] for v in ("variable_1", "variable_2"))
            if found != tuple(variables):
                raise LibertyReadError("%s: template %s has variables (%s), not (%s)"
                                       % (where, tab.args[0], ", ".join(found), ", ".join(variables)))
        index = []
        for name in ("index_1", "index_2"):
            got = tab.complex_attribute(name) or tmpl.complex_attribute(name)
            if got is None:
                raise LibertyReadError("%s: no %s in the table or its template %s" % (where, name, tab.args[0]))
            values = _numbers(path, got[2], name, got[0])
            if not values or any(b <= a for a, b in zip(values, values[1:])):
                raise LibertyReadError("%s:%d: %s (%s) is empty or does not strictly increase"
                                       % (path, got[1], name, ", ".join("%g" % v for v in values)))
            index.append(values)
        vals = tab.complex_attribute("values")
        if vals is None:
            raise LibertyReadError("%s: no values" % where)
        rows = [_numbers(path, [line], "values", [row]) for row, line in zip(vals[0], vals[2])]
        if len(rows) != len(index[0]):
            raise LibertyReadError("%s:%d: values hold %d rows, not %d (index_1)" % (path, vals[1], len(rows),
                                                                                   len(index[0])))
        for row, line in zip(rows, vals[2]):
            if len(row) != len(index[1]):
                raise LibertyReadError("%s:%d: a values row holds %d numbers, not %d (index_2)"
                                       % (path, line, len(row), len(index[1])))
        read.append((tab, index, rows))

    # slowest side state
    first_tab, (index_1, index_2), values = read[0]
    for tab, index, rows in read[1:]:
        if index != [index_1, index_2]:
            raise LibertyReadError("%s:%d: %s/%s %s indices differ from those of the table at line %d; the side "
                                   "states of one arc need one index" % (path, tab.line, cell, pin, kind,
                                                                         first_tab.line))
        values = [[max(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(values, rows)]
    return index_1, index_2, values
