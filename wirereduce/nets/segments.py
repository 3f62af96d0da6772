"""Wires cut into pi-segments for the net generators.

Each of the S segments of a wire of length l has a series R = r l / S (followed on RLC nets by a series
L = l_um l / S through a mid node) and C = c l / S split in halves at its two ends. Node coordinates are
spaced evenly along the wire.
"""
from __future__ import annotations

from ..circuit import GROUND, Element, Net


class Builder:
    """Accumulates elements with unique names; capacitance per node summed into one grounded C."""

    def __init__(self, net: Net):
        self.net = net
        self.n_node = 0
        self.count = {"R": 0, "C": 0, "L": 0, "K": 0}
        self.cap: dict[str, float] = {}

    def node(self, xy: tuple[float, float]) -> str:
        self.n_node += 1
        name = "%s:%d" % (self.net.name, self.n_node)
        self.net.coords[name] = xy
        return name

    def element(self, kind: str, a: str, b: str, value: float) -> str:
        self.count[kind] += 1
        name = "%s%d" % (kind, self.count[kind])
        self.net.elements.append(Element(kind, name, a, b, value))
        return name

    def wire(self, a: str, b: str, length_um: float, segs: int, r_per_um: float, c_per_um: float,
             l_per_um: float = 0.0) -> None:
        """Pi-segments from node a to node b (both already placed)."""
        if length_um <= 0 or segs < 1:
            raise ValueError("wire %s-%s: length %g um, %d segments" % (a, b, length_um, segs))
        (xa, ya), (xb, yb) = self.net.coords[a], self.net.coords[b]
        prev = a
        for k in range(1, segs + 1):
            nxt = b if k == segs else self.node((xa + (xb - xa) * k / segs, ya + (yb - ya) * k / segs))
            seg = length_um / segs
            if l_per_um > 0:
                (x0, y0), (x1, y1) = self.net.coords[prev], self.net.coords[nxt]
                mid = self.node(((x0 + x1) / 2, (y0 + y1) / 2))
                self.element("R", prev, mid, r_per_um * seg)
                self.element("L", mid, nxt, l_per_um * seg)
            else:
                self.element("R", prev, nxt, r_per_um * seg)
            for n in (prev, nxt):
                self.cap[n] = self.cap.get(n, 0.0) + c_per_um * seg / 2
            prev = nxt

    def finish(self) -> Net:
        for n, c in self.cap.items():
            self.element("C", n, GROUND, c)
        self.net.check()
        return self.net
