"""Elmore delay and the driver's pi-model from the moments of the loaded net.

Units are kohm, fF and ps.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..circuit import GROUND, Element, Net
from ..mna import stamp


class ElmoreError(ValueError):
    pass


@dataclass
class ElmoreResult:
    delays_ps: dict[str, float]        # sink pin -> T_D
    pi: tuple[float, float, float]     # (C2 fF near, R kohm, C1 fF far)
    total_cap_ff: float

    def worst(self) -> tuple[str, float]:
        """The sink with the largest delay; ties go to the first sink in the net's order."""
        if not self.delays_ps:
            raise ElmoreError("no sink delays")
        best = None
        for pin, d in self.delays_ps.items():
            if not np.isfinite(d):
                raise ElmoreError("delay at %s is not finite" % pin)
            if best is None or d > best[1]:
                best = (pin, d)
        return best


def loaded_net(net: Net, pin_caps: dict[str, float], cload_ff: float = 0.0) -> Net:
    """The net with each sink's pin capacitance plus cload to ground at the sink pin; the driver is the only
    port."""
    if cload_ff < 0 or not np.isfinite(cload_ff):
        raise ElmoreError("cload %r fF is not a non-negative number" % cload_ff)
    extra = []
    for k, s in enumerate(net.sinks):
        if s.node not in pin_caps:
            raise ElmoreError("%s: no pin capacitance for sink %s" % (net.name, s.node))
        c = pin_caps[s.node] + cload_ff
        if c > 0:
            extra.append(Element("C", "Cpin%d" % k, s.node, GROUND, c))
    return Net(name=net.name, driver=net.driver, driver_cell=net.driver_cell, sinks=[],
               elements=list(net.elements) + extra, coords=dict(net.coords), meta=dict(net.meta))


def elmore(net: Net, pin_caps: dict[str, float], cload_ff: float = 0.0) -> ElmoreResult:
    loaded = loaded_net(net, pin_caps, cload_ff)
    pen = stamp(loaded)

    # sink delays, T_D = -m1
    m = pen.moments(4)
    try:
        node_m = pen.node_moments(m, [s.node for s in net.sinks])
    except KeyError as err:
        raise ElmoreError("%s: sink %s is neither a state nor an eliminated node" % (net.name, err.args[0])) from None
    delays = {node: float(-mk[1]) for node, mk in node_m.items()}

    # driving-point admittance moments
    gpx = pen.Gpx.toarray()
    y1 = float(pen.Cpp.toarray()[0, 0] + (gpx @ m[1])[0, 0])
    y2 = float((gpx @ m[2])[0, 0])
    y3 = float((gpx @ m[3])[0, 0])
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ElmoreError("%s: admittance moments y1=%g, y2=%g, y3=%g fit no pi-model" % (net.name, y1, y2, y3))

    # o'brien-savarino pi-model
    c1 = y2 * y2 / y3
    r = -y3 * y3 / y2 ** 3
    c2 = y1 - c1
    return ElmoreResult(delays_ps=delays, pi=(c2, r, c1), total_cap_ff=loaded.total_cap_ff())
