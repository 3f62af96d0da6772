"""A net as one flat ngspice subcircuit, and back.

A core node name becomes its SPICE name by writing each ':' as '__' (u1:CLK -> u1__CLK), and the reader
turns each '__' back into ':'. A name is written only if it is letters, digits, '_' and ':' and maps back
to itself, which rules out '__' and a '_' just before ':'. Names that differ in case only are refused
because SPICE folds case. Values are SI with the decimal point of the core value's shortest repr moved
(units.spice_si), so a value read back is the same float.

The driver, the sinks and the coordinates are carried in header comments (`* driver`, `* sink`,
`* coord`). On reading, the subcircuit's ports must be the header's driver and sink nodes in order.
"""
from __future__ import annotations

import re
from pathlib import Path

from wirereduce.circuit import GROUND, CircuitError, Element, Net, Sink
from wirereduce.fileio import write_atomic
from wirereduce.units import UnitError, spice_si, spice_to_core

_NAME = re.compile(r"^[A-Za-z0-9_:]+$")
_SUBCKT_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SpiceError(ValueError):
    pass


def spice_node(node: str) -> str:
    """The SPICE name of a core node: ':' -> '__'; ground stays 0."""
    if node == GROUND:
        return GROUND
    if not _NAME.match(node) or core_node(node.replace(":", "__")) != node:
        raise SpiceError("node %r has no SPICE name: use letters, digits, '_' and ':', with no '__' and "
                         "no '_' just before ':'" % node)
    return node.replace(":", "__")


def core_node(name: str) -> str:
    """The core name of a SPICE node: '__' -> ':'."""
    return name.replace("__", ":")


def write_spice(net: Net, path) -> None:
    """Write the deck of `net` to `path`, whole or not at all."""
    write_atomic(path, spice_text(net))


def spice_text(net: Net) -> str:
    """The deck of `net` as text; every check runs before a line is built."""
    net.check()
    if not _SUBCKT_NAME.match(net.name) or "__" in net.name:
        raise SpiceError("net name %r is no SPICE subcircuit name" % net.name)
    folded: dict[str, str] = {}
    for n in net.nodes():
        s = spice_node(n)
        if folded.setdefault(s.lower(), n) != n:
            raise SpiceError("nodes %s and %s differ in case only; SPICE folds case" % (folded[s.lower()], n))
    names: dict[str, str] = {}
    for e in net.elements:
        if not _NAME.match(e.name) or ":" in e.name or e.name[0].upper() != e.kind:
            raise SpiceError("element %r: a SPICE element name is letters, digits and '_', beginning with "
                             "its kind letter %s" % (e.name, e.kind))
        if names.setdefault(e.name.lower(), e.name) != e.name:
            raise SpiceError("elements %s and %s differ in case only; SPICE folds case"
                             % (names[e.name.lower()], e.name))
    for cell in [net.driver_cell] + [s.cell for s in net.sinks]:
        if not cell or any(c.isspace() for c in cell):
            raise SpiceError("cell name %r is empty or holds white space" % cell)
    for s in net.sinks:
        if s.node != "%s:%s" % (s.instance, s.pin):
            raise SpiceError("sink %s is not named INSTANCE:PIN of its instance %s and pin %s"
                             % (s.node, s.instance, s.pin))

    lines = ["* wirereduce.spice: net %s written by wirereduce (wirereduce.spice.write_spice)" % net.name]
    if net.meta.get("generator"):
        lines.append("* net generator: %s" % " ".join(str(net.meta["generator"]).split()))
    lines.append("* node names: INSTANCE:PIN and NET:N with ':' written as '__'; ground is 0")
    lines.append("* driver %s %s" % (net.driver, net.driver_cell))
    for s in net.sinks:
        lines.append("* sink %s %s %s %s" % (s.node, s.instance, s.cell, s.pin))
    for node, (x, y) in net.coords.items():
        if not _NAME.match(node):
            raise SpiceError("coordinates of node %r, which is no node name" % node)
        lines.append("* coord %s %r %r" % (node, float(x), float(y)))
    lines.append(".subckt %s %s" % (net.name, " ".join(spice_node(p) for p in net.ports)))
    for e in net.elements:
        if e.kind == "K":
            lines.append("%s %s %s %r" % (e.name, e.a, e.b, float(e.value)))
        else:
            lines.append("%s %s %s %s" % (e.name, spice_node(e.a), spice_node(e.b), spice_si(e.value, e.kind)))
    lines.append(".ends %s" % net.name)
    return "\n".join(lines) + "\n"


def _read_utf8(path: Path) -> str:
    """The file's text; a byte sequence that is not UTF-8, or a file that cannot be read, names the file."""
    try:
        data = path.read_bytes()
    except OSError as err:
        raise SpiceError("%s: cannot be read: %s" % (path, err.strerror or err)) from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as err:
        raise SpiceError("%s:%d: not UTF-8 text: byte 0x%02x at offset %d"
                         % (path, data.count(b"\n", 0, err.start) + 1, data[err.start], err.start)) from None


def read_spice(path) -> Net:
    path = Path(path)
    if not path.is_file():
        raise SpiceError("%s: no such file" % path)
    lines: list[tuple[int, str]] = []
    for no, raw in enumerate(_read_utf8(path).splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines and not lines[-1][1].startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text:
            lines.append((no, text))

    def fail(no, msg):
        raise SpiceError("%s:%d: %s" % (path, no, msg))

    name = driver = driver_cell = None
    sinks: list[Sink] = []
    coords: dict = {}
    elements: list[Element] = []
    ports: list[str] | None = None
    ended = False
    end_no = lines[-1][0] if lines else 0
    for no, text in lines:
        words = text.split()
        if text.startswith("*"):
            body = text[1:].split()
            if not body:
                continue
            if body[0] == "driver":
                if len(body) != 3:
                    fail(no, "a driver line is '* driver INSTANCE:PIN CELL'")
                driver, driver_cell = body[1], body[2]
            elif body[0] == "sink":
                if len(body) != 5:
                    fail(no, "a sink line is '* sink INSTANCE:PIN INSTANCE CELL PIN'")
                sinks.append(Sink(node=body[1], instance=body[2], cell=body[3], pin=body[4]))
            elif body[0] == "coord":
                if len(body) != 4:
                    fail(no, "a coordinate line is '* coord NODE X_UM Y_UM'")
                try:
                    coords[body[1]] = (float(body[2]), float(body[3]))
                except ValueError:
                    fail(no, "coordinates %s %s are not numbers" % (body[2], body[3]))
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                fail(no, "a second subcircuit; one net a file")
            if len(words) < 3:
                fail(no, ".subckt needs a name and ports")
            name, ports, subckt_no = words[1], [core_node(w) for w in words[2:]], no
        elif head == ".ends":
            if ports is None:
                fail(no, ".ends outside a subcircuit")
            ended = True
        elif head in (".end",):
            continue
        elif ports is None or ended:
            fail(no, "%r is outside the subcircuit" % text)
        else:
            kind = words[0][0].upper()
            if kind not in "RCLK" or len(words) != 4:
                fail(no, "%r is no R, C, L or K element line 'NAME NODE NODE VALUE'" % text)
            try:
                if kind == "K":
                    value = float(words[3])
                    a, b = words[1], words[2]
                else:
                    value = spice_to_core(words[3], kind)
                    a, b = core_node(words[1]), core_node(words[2])
                elements.append(Element(kind, words[0], a, b, value))
            except (UnitError, CircuitError, ValueError) as err:
                fail(no, str(err))
    if ports is None:
        fail(end_no, "no .subckt")
    if not ended:
        fail(end_no, "subcircuit %s has no .ends" % name)
    if driver is None:
        fail(end_no, "no '* driver' line")
    header_ports = [driver] + [s.node for s in sinks]
    if ports != header_ports:
        fail(subckt_no, "subcircuit ports %s are not the driver and sinks of the header %s"
             % (" ".join(ports), " ".join(header_ports)))
    net = Net(name=name, driver=driver, driver_cell=driver_cell, sinks=sinks, elements=elements, coords=coords)
    try:
        net.check()
    except CircuitError as err:
        fail(end_no, str(err))
    return net
