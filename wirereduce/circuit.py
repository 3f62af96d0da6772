"""A clock net or rail block as data: elements, ports, sinks and coordinates.

Values are in core units (R in kohm, C in fF, L in nH), and a K element holds the dimensionless coupling k
of the two inductors it names. Node "0" is ground. The ports are the driver pin and every sink pin, named
INSTANCE:PIN as in SPEF, and every other node is NET:N.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

GROUND = "0"
KINDS = ("R", "C", "L", "K")


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    kind: str          # R, C, L or K
    name: str          # unique within the net, e.g. R12
    a: str             # node (for K: the first inductor's name)
    b: str             # node or GROUND (for K: the second inductor's name)
    value: float       # kohm, fF, nH, or k

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CircuitError("%s: unknown element kind %r" % (self.name, self.kind))
        if not isinstance(self.value, (int, float)) or not math.isfinite(self.value):
            raise CircuitError("%s: value %r is not a finite number" % (self.name, self.value))
        if self.kind in ("R", "L") and self.value <= 0:
            raise CircuitError("%s: %s must be positive, got %r" % (self.name, self.kind, self.value))
        if self.kind == "C" and self.value < 0:
            raise CircuitError("%s: capacitance must not be negative, got %r" % (self.name, self.value))
        if self.kind == "K" and not -1 < self.value < 1:
            raise CircuitError("%s: coupling |k| = %r is not below 1" % (self.name, abs(self.value)))
        if self.a == self.b:
            what = "couples inductor %s with itself" if self.kind == "K" else "has both ends on node %s"
            raise CircuitError("%s: %s" % (self.name, what % self.a))


@dataclass(frozen=True)
class Sink:
    node: str          # the sink pin's node, INSTANCE:PIN
    instance: str
    cell: str
    pin: str


@dataclass
class Net:
    name: str
    driver: str                              # driver pin node, INSTANCE:PIN
    driver_cell: str
    sinks: list[Sink] = field(default_factory=list)
    elements: list[Element] = field(default_factory=list)
    coords: dict = field(default_factory=dict)   # node -> (x_um, y_um)
    meta: dict = field(default_factory=dict)     # generator, per-um values, command

    @property
    def ports(self) -> list[str]:
        return [self.driver] + [s.node for s in self.sinks]

    def nodes(self) -> list[str]:
        """Every node but ground, ports first, then in order of first use."""
        seen = dict.fromkeys(self.ports)
        for e in self.elements:
            if e.kind == "K":
                continue
            for n in (e.a, e.b):
                if n != GROUND:
                    seen.setdefault(n)
        return list(seen)

    def by_kind(self, kind: str) -> list[Element]:
        return [e for e in self.elements if e.kind == kind]

    def total_cap_ff(self) -> float:
        # correctly rounded, as the SPEF writer's *D_NET total (spef.py)
        return math.fsum(e.value for e in self.elements if e.kind == "C")

    def check(self) -> None:
        """Names unique; K names two inductors; every port and sink on an element."""
        seen: set = set()
        dup = set()
        for e in self.elements:
            (dup if e.name in seen else seen).add(e.name)
        if dup:
            raise CircuitError("%s: element names used twice: %s" % (self.name, ", ".join(sorted(dup))))
        inductors = {e.name for e in self.elements if e.kind == "L"}
        pairs = set()
        for e in self.by_kind("K"):
            pair = frozenset((e.a, e.b))
            if pair in pairs:
                raise CircuitError("%s: %s couples %s and %s, already coupled" % (self.name, e.name, e.a, e.b))
            pairs.add(pair)
            for ind in (e.a, e.b):
                if ind not in inductors:
                    raise CircuitError("%s: %s couples %s, which is no inductor of the net" % (self.name, e.name, ind))
        used = {n for e in self.elements if e.kind != "K" for n in (e.a, e.b)}
        for p in self.ports:
            if p not in used:
                raise CircuitError("%s: port %s is on no element" % (self.name, p))
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError("%s: a port is named twice" % self.name)


@dataclass
class Block(Net):
    """A net with explicit ports and no driver or sinks, such as a supply grid or a block of a partition.

    mna.stamp keeps `port_nodes` apart as it does a net's pins, so a block is stamped and reduced the same way.
    """
    driver: str = ""
    driver_cell: str = ""
    port_nodes: list[str] = field(default_factory=list)

    @property
    def ports(self) -> list[str]:
        return list(self.port_nodes)

    def check(self) -> None:
        """Net.check, and a block names no driver or sink (its ports are `port_nodes` only)."""
        if self.driver or self.sinks:
            raise CircuitError("%s: a block has ports only, no driver or sinks (driver %r, %d sinks)"
                               % (self.name, self.driver, len(self.sinks)))
        super().check()
