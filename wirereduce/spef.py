"""A net as IEEE 1481 SPEF with one *D_NET, and back.

A pin node is INSTANCE:PIN and an internal node NET:N with N a positive integer, as in the core, and every
name is letters, digits and '_' (no SPEF escapes are written). SPEF numbers elements within their section,
so element R12 is *RES entry 12 and an element name must be its kind letter and a positive integer. Only
grounded capacitors are written, and a net with a K is refused because SPEF has no mutual inductance.

The reader raises SpefError naming the file and line for every fault, including a *D_NET total that
differs from the *CAP sum, a node that reaches neither a port nor ground, and a sink with no DC path to
the driver. Elements come back grouped as C, then R, then L, each in file order.
"""
from __future__ import annotations

import math
import re
import time
from importlib.metadata import version
from pathlib import Path

from wirereduce.circuit import GROUND, CircuitError, Element, Net, Sink
from wirereduce.fileio import write_atomic
from wirereduce.units import UnitError, core_to_spef, spef_to_core, spef_unit

_IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_ELEMENT_NAME = re.compile(r"^([RCL])([1-9][0-9]*)$")
_SECTION_KIND = {"*CAP": "C", "*RES": "R", "*INDUC": "L"}
_KIND_SECTION = {v: k for k, v in _SECTION_KIND.items()}
_WRITE_UNITS = {"T": ("1", "PS"), "C": ("1", "FF"), "R": ("1", "KOHM"), "L": ("1", "UH")}
TOTAL_CAP_REL = 0.01        # *D_NET total against the *CAP sum, relative to the larger
TOTAL_CAP_ZERO_FF = 1e-9    # absolute limit when the *CAP entries sum to zero


class SpefError(ValueError):
    pass


def write_spef(net: Net, path, design: str = "top", date: str | None = None) -> None:
    """Write the SPEF of `net` to `path`, whole or not at all."""
    write_atomic(path, spef_text(net, design, date))


def spef_text(net: Net, design: str = "top", date: str | None = None) -> str:
    """The SPEF of `net` as text; every check runs before a line is built."""
    net.check()
    _check_writable(net, design)

    unit = {k: spef_unit(k, *v) for k, v in _WRITE_UNITS.items()}
    stamp = date if date is not None else time.strftime("%a %b %d %H:%M:%S %Y")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        '*DESIGN "%s"' % design,
        '*DATE "%s"' % stamp,
        '*VENDOR "wirereduce"',
        '*PROGRAM "wirereduce"',
        '*VERSION "%s"' % version("wirereduce"),
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "MISSING_NETS"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
    ]
    lines += ["*%s_UNIT %s %s" % (k, *v) for k, v in _WRITE_UNITS.items()]
    lines += ["", "// net %s written by wirereduce (wirereduce.spef.write_spef)" % net.name]
    if net.meta.get("generator"):
        lines.append("// net generator: %s" % " ".join(str(net.meta["generator"]).split()))

    total_ff = math.fsum(e.value for e in net.by_kind("C"))
    lines += ["", "*D_NET %s %s" % (net.name, core_to_spef(total_ff, unit["C"])), "", "*CONN"]

    def coord(node):
        if node not in net.coords:
            return ""
        x, y = net.coords[node]
        return " *C %r %r" % (float(x), float(y))

    lines.append("*I %s O%s *D %s" % (net.driver, coord(net.driver), net.driver_cell))
    for s in net.sinks:
        lines.append("*I %s I%s *D %s" % (s.node, coord(s.node), s.cell))
    ports = set(net.ports)
    lines += ["*N %s%s" % (n, coord(n)) for n in net.coords if n not in ports]
    for kind in ("C", "R", "L"):
        elements = net.by_kind(kind)
        if not elements:
            continue
        lines += ["", _KIND_SECTION[kind]]
        for e in elements:
            index = _ELEMENT_NAME.match(e.name).group(2)
            nodes = e.a if kind == "C" else "%s %s" % (e.a, e.b)
            lines.append("%s %s %s" % (index, nodes, core_to_spef(e.value, unit[kind])))
    lines += ["", "*END", ""]
    return "\n".join(lines)


def _check_writable(net: Net, design: str) -> None:
    if not _IDENT.match(net.name):
        raise SpefError("net name %r: SPEF names here are letters, digits and '_'" % net.name)
    if '"' in design:
        raise SpefError("design name %r holds a quote" % design)
    for e in net.elements:
        if e.kind == "K":
            raise SpefError("%s: element %s couples %s and %s; SPEF has no mutual inductance"
                            % (net.name, e.name, e.a, e.b))
        if not _ELEMENT_NAME.match(e.name) or _ELEMENT_NAME.match(e.name).group(1) != e.kind:
            raise SpefError("%s: element %s: SPEF numbers elements, so the name must be %s and a positive "
                            "integer" % (net.name, e.name, e.kind))
        if e.kind == "C" and e.b != GROUND and e.a != GROUND:
            raise SpefError("%s: capacitor %s joins %s and %s; only grounded caps are written"
                            % (net.name, e.name, e.a, e.b))
        if e.kind == "C" and e.a == GROUND:
            raise SpefError("%s: capacitor %s has ground as its first node; SPEF gives it back as NODE 0"
                            % (net.name, e.name))
        if e.kind in ("R", "L") and GROUND in (e.a, e.b):
            raise SpefError("%s: %s %s ends on ground, which SPEF does not name" % (net.name, e.kind, e.name))
    pins = {}
    for node, cell in [(net.driver, net.driver_cell)] + [(s.node, s.cell) for s in net.sinks]:
        inst, _, pin = node.partition(":")
        if not (_IDENT.match(inst) and _IDENT.match(pin)):
            raise SpefError("%s: port %s is not INSTANCE:PIN" % (net.name, node))
        if not _IDENT.match(cell or ""):
            raise SpefError("%s: cell %r of %s is no SPEF name" % (net.name, cell, node))
        pins[node] = cell
    for s in net.sinks:
        if s.node != "%s:%s" % (s.instance, s.pin):
            raise SpefError("%s: sink %s is not %s:%s" % (net.name, s.node, s.instance, s.pin))
    for n in net.nodes():
        if n not in pins and not _is_internal(n, net.name):
            raise SpefError("%s: node %s is no port and not %s:N" % (net.name, n, net.name))
    for n in net.coords:
        if n not in pins and not _is_internal(n, net.name):
            raise SpefError("%s: coordinates of %s, which is no port and not %s:N" % (net.name, n, net.name))


def _is_internal(node: str, net_name: str) -> bool:
    prefix, _, index = node.rpartition(":")
    return prefix == net_name and index.isdigit() and int(index) > 0


def read_spef(path) -> Net:
    path = Path(path)
    if not path.is_file():
        raise SpefError("%s: no such file" % path)
    reader = _Reader(path)
    return reader.read()


def _joined(pairs):
    """The root of each node's set once every pair is joined (union-find with path halving)."""
    parent: dict[str, str] = {}

    def root(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b in pairs:
        ra, rb = root(a), root(b)
        if ra != rb:
            parent[ra] = rb
    return root


class _Reader:
    def __init__(self, path: Path):
        self.path = path
        self.units: dict = {}
        self.delimiter = ":"
        self.element_names: set[str] = set()

    def fail(self, no: int, msg: str):
        raise SpefError("%s:%d: %s" % (self.path, no, msg))

    def text(self) -> str:
        """The file's text; a byte that is not UTF-8, or an unreadable file, names the file."""
        try:
            data = self.path.read_bytes()
        except OSError as err:
            raise SpefError("%s: cannot be read: %s" % (self.path, err.strerror or err)) from None
        try:
            return data.decode("utf-8")
        except UnicodeDecodeError as err:
            self.fail(data.count(b"\n", 0, err.start) + 1,
                      "not UTF-8 text: byte 0x%02x at offset %d" % (data[err.start], err.start))

    def read(self) -> Net:
        raw_lines = self.text().splitlines()
        lines = []
        for no, raw in enumerate(raw_lines, 1):
            text = raw.split("//", 1)[0].strip()
            if text:
                lines.append((no, text.split()))
        last = max(len(raw_lines), 1)
        if not lines or lines[0][1][0] != "*SPEF":
            self.fail(lines[0][0] if lines else 1, "not a SPEF file: the first line is not *SPEF")
        k = 0
        while k < len(lines) and lines[k][1][0] != "*D_NET":
            self.header(*lines[k])
            k += 1
        if k == len(lines):
            self.fail(last, "no *D_NET")
        for kind in ("T", "C", "R", "L"):
            if kind not in self.units:
                self.fail(lines[k][0], "no *%s_UNIT in the header" % kind)
        return self.d_net(lines[k:], last)

    def header(self, no: int, words: list[str]) -> None:
        key = words[0]
        if key in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW"):
            return
        if key in ("*DIVIDER", "*BUS_DELIMITER"):
            return
        if key == "*DELIMITER":
            if len(words) != 2 or len(words[1]) != 1:
                self.fail(no, "*DELIMITER takes one character")
            self.delimiter = words[1]
            return
        m = re.match(r"^\*([TCRL])_UNIT$", key)
        if m:
            if len(words) != 3:
                self.fail(no, "%s takes a number and a unit" % key)
            try:
                self.units[m.group(1)] = spef_unit(m.group(1), words[1], words[2])
            except UnitError as err:
                self.fail(no, str(err))
            return
        self.fail(no, "%s is not read here (header, then one *D_NET)" % key)

    def core_node(self, name: str) -> str:
        head, sep, tail = name.rpartition(self.delimiter)
        return "%s:%s" % (head, tail) if sep else name

    def value(self, no: int, text: str, kind: str) -> float:
        try:
            return spef_to_core(text, self.units[kind])
        except UnitError as err:
            self.fail(no, str(err))

    def d_net(self, lines, last: int) -> Net:
        no, words = lines[0]
        if len(words) != 3:
            self.fail(no, "*D_NET takes a net name and its total capacitance")
        name = words[1]
        total_ff = self.value(no, words[2], "C")
        driver = driver_cell = None
        sinks: list[Sink] = []
        coords: dict = {}
        elements: list[Element] = []
        declared: set[str] = set()
        node_lines: dict[str, int] = {}         # node other than a pin -> line of its first use
        pin_lines: dict[str, int] = {}
        section = None
        ended = False
        for no, words in lines[1:]:
            key = words[0]
            if ended:
                self.fail(no, "%s after *END; one *D_NET a file" % key)
            if key == "*END":
                ended = True
                continue
            if key in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = key
                continue
            if key == "*D_NET":
                self.fail(no, "a second *D_NET before the *END of %s; one *D_NET a file" % name)
            if section == "*CONN":
                if key == "*I":
                    node, direction, cell, xy = self.conn(no, words)
                    inst, _, pin = node.rpartition(":")
                    if node in declared:
                        self.fail(no, "pin %s is declared twice" % node)
                    declared.add(node)
                    pin_lines[node] = no
                    if xy is not None:
                        coords[node] = xy
                    if direction == "O":
                        if driver is not None:
                            self.fail(no, "a second driver %s (the first is %s)" % (node, driver))
                        driver, driver_cell = node, cell
                    else:
                        sinks.append(Sink(node=node, instance=inst, cell=cell, pin=pin))
                elif key == "*N":
                    if len(words) != 5 or words[2] != "*C":
                        self.fail(no, "an internal node line is '*N NODE *C X Y'")
                    node = self.core_node(words[1])
                    if not _is_internal(node, name):
                        self.fail(no, "*N %s is not an internal node %s%sN" % (words[1], name, self.delimiter))
                    coords[node] = self.xy(no, words[3:5])
                    node_lines.setdefault(node, no)
                else:
                    self.fail(no, "%s is not read in *CONN (only *I and *N)" % key)
            elif section in _SECTION_KIND:
                if key.startswith("*"):
                    self.fail(no, "%s is not read in %s" % (key, section))
                e = self.element(no, words, section, name, declared)
                elements.append(e)
                for node in (e.a, e.b):
                    if node not in declared and node != GROUND:
                        node_lines.setdefault(node, no)
            else:
                self.fail(no, "%s is outside any section of *D_NET %s" % (key, name))
        if not ended:
            self.fail(last, "*D_NET %s has no *END" % name)
        if driver is None:
            self.fail(lines[0][0], "*D_NET %s has no driver (no *I pin with direction O)" % name)
        net = Net(name=name, driver=driver, driver_cell=driver_cell, sinks=sinks, elements=elements,
                  coords=coords)
        try:
            net.check()
        except CircuitError as err:
            self.fail(lines[0][0], str(err))
        self.check_total(lines[0][0], name, lines[0][1][2], total_ff, net)
        self.check_floating(net, node_lines)
        self.check_driven(net, pin_lines)
        return net

    def check_total(self, no: int, name: str, total_text: str, total_ff: float, net: Net) -> None:
        """The *D_NET total against math.fsum of the *CAP entries (fF)."""
        sum_ff = math.fsum(e.value for e in net.by_kind("C"))
        diff = abs(total_ff - sum_ff)
        if sum_ff == 0:
            if diff > TOTAL_CAP_ZERO_FF:
                self.fail(no, "*D_NET %s total capacitance %s (%r fF) but its *CAP entries sum to 0 fF "
                              "(limit %g fF)" % (name, total_text, total_ff, TOTAL_CAP_ZERO_FF))
            return
        larger = max(abs(total_ff), abs(sum_ff))
        if diff > TOTAL_CAP_REL * larger:
            self.fail(no, "*D_NET %s total capacitance %s (%r fF) differs from the sum of its *CAP entries "
                          "%r fF by %.4g %% of the larger (limit %g %%)"
                      % (name, total_text, total_ff, sum_ff, 100 * diff / larger, 100 * TOTAL_CAP_REL))

    def check_floating(self, net: Net, node_lines: dict[str, int]) -> None:
        """Every node reaches a port or ground through R, L or C."""
        root = _joined((e.a, e.b) for e in net.elements)
        anchored = {root(n) for n in net.ports + [GROUND]}
        floating = [n for n in node_lines if root(n) not in anchored]
        if floating:
            first, others = floating[0], floating[1:]        # node_lines is in file order
            more = ""
            if others:
                more = " (and %d other node%s of no such path: %s%s)" % (
                    len(others), "s" if len(others) > 1 else "", " ".join(others[:5]),
                    " ..." if len(others) > 5 else "")
            self.fail(node_lines[first], "node %s reaches neither a port nor ground through R, L or C "
                                         "elements%s" % (first, more))

    def check_driven(self, net: Net, pin_lines: dict[str, int]) -> None:
        """Every sink pin reaches the driver through R and L alone."""
        root = _joined((e.a, e.b) for e in net.elements if e.kind in ("R", "L"))
        cut = [s.node for s in net.sinks if root(s.node) != root(net.driver)]
        if cut:
            more = ""
            if len(cut) > 1:
                more = " (and %s%s)" % (" ".join(cut[1:6]), " ..." if len(cut) > 6 else "")
            self.fail(pin_lines[cut[0]], "sink pin %s has no DC path to the driver %s: no chain of *RES or *INDUC "
                                         "entries joins them%s" % (cut[0], net.driver, more))

    def conn(self, no: int, words: list[str]):
        if len(words) < 3:
            self.fail(no, "a pin line is '*I INSTANCE%sPIN O|I [*C X Y] *D CELL'" % self.delimiter)
        node = self.core_node(words[1])
        if ":" not in node:
            self.fail(no, "pin %s is not INSTANCE%sPIN" % (words[1], self.delimiter))
        direction = words[2]
        if direction not in ("O", "I"):
            self.fail(no, "pin %s: direction %s is not read (O or I)" % (words[1], direction))
        cell = xy = None
        rest = words[3:]
        while rest:
            if rest[0] == "*C" and len(rest) >= 3:
                xy, rest = self.xy(no, rest[1:3]), rest[3:]
            elif rest[0] == "*D" and len(rest) >= 2:
                cell, rest = rest[1], rest[2:]
            else:
                self.fail(no, "pin %s: attribute %s is not read (*C X Y, *D CELL)" % (words[1], rest[0]))
        if cell is None:
            self.fail(no, "pin %s has no cell (*D CELL)" % words[1])
        return node, direction, cell, xy

    def xy(self, no: int, pair: list[str]) -> tuple[float, float]:
        try:
            return float(pair[0]), float(pair[1])
        except ValueError:
            self.fail(no, "coordinates %s %s are not numbers" % tuple(pair))

    def element(self, no: int, words: list[str], section: str, net_name: str, declared: set) -> Element:
        kind = _SECTION_KIND[section]
        n_nodes = 1 if kind == "C" else 2
        if kind == "C" and len(words) == 4:
            self.fail(no, "a coupling capacitance is not read (grounded caps only: 'ID NODE VALUE')")
        if len(words) != 2 + n_nodes:
            form = "ID NODE VALUE" if kind == "C" else "ID NODE NODE VALUE"
            self.fail(no, "a %s entry is '%s'" % (section, form))
        index = words[0]
        if not (index.isdigit() and int(index) > 0):
            self.fail(no, "%s entry id %s is not a positive integer" % (section, index))
        nodes = [self.core_node(w) for w in words[1:1 + n_nodes]]
        for raw, node in zip(words[1:1 + n_nodes], nodes):
            if node not in declared and not _is_internal(node, net_name):
                self.fail(no, "node %s is on no *CONN line and is not an internal node %s%sN"
                          % (raw, net_name, self.delimiter))
        value = self.value(no, words[-1], kind)
        if kind in ("R", "L") and value <= 0:
            self.fail(no, "%s entry %s: value %s is not positive" % (section, index, words[-1]))
        name = "%s%d" % (kind, int(index))
        if name in self.element_names:
            self.fail(no, "%s entry id %s is used twice" % (section, index))
        self.element_names.add(name)
        try:
            return Element(kind, name, nodes[0], nodes[1] if kind != "C" else GROUND, value)
        except CircuitError as err:
            self.fail(no, str(err))
