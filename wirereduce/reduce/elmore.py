"""Elmore delay and the driver's pi-model on the loaded pencil (architecture section 6.1; design review O3).

Algorithm elmore(net, pin_caps, cload):
1. The loaded net: the net's own R, C, L plus, at each sink pin, a grounded capacitor of that sink's Liberty
   pin capacitance (rise or fall, by the edge) and the bench point's `cload`. Only the driver pin is a port;
   it is driven by a voltage, so every sink pin is an internal node of the pencil (mna.py, eq. (1)).
2. Moments of the voltage transfer H_j(s) = m0_j + m1_j s + ...: m0 = G_xx^-1 B, m1 = -G_xx^-1 C_xx m0.
3. T_D,j = -m1_j at each sink pin (positive on an RC net; m0_j = 1 on a net with no DC path to ground).
   A sink pin with no capacitance (a routed SPEF's 0 on the pin node, pin capacitance + cload = 0) carries
   no state: mna.py eliminated it, v_e = recover [x; u] at every s (C_er = 0), so its moment is
   m1_e = recover [m1; 0] (the driver port's own m1 is 0 under a unit voltage).
4. Driving-point admittance moments y_k of the driver port: y1 = C_pp + G_px m1, y_k = G_px m_k (k >= 2).
5. The O'Brien-Savarino pi-model from y1, y2, y3: C1 = y2^2 / y3 (far), R = -y3^2 / y2^3, C2 = y1 - C1
   (near), matching Y(s) = s C2 + s C1 / (1 + s R C1) in its first three moments.
Units: kohm, fF, ps (kohm x fF = ps).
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
    """Step 1: the net with each sink's pin capacitance (by sink pin node) plus cload; the driver the only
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
    m = pen.moments(4)                                         # step 2
    try:                                                       # step 3, a sink with no state recovered
        node_m = pen.node_moments(m, [s.node for s in net.sinks])
    except KeyError as err:
        raise ElmoreError("%s: sink %s is neither a state nor an eliminated node" % (net.name, err.args[0])) from None
    delays = {node: float(-mk[1]) for node, mk in node_m.items()}
    gpx = pen.Gpx.toarray()
    y1 = float(pen.Cpp.toarray()[0, 0] + (gpx @ m[1])[0, 0])  # step 4
    y2 = float((gpx @ m[2])[0, 0])
    y3 = float((gpx @ m[3])[0, 0])
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ElmoreError("%s: admittance moments y1=%g, y2=%g, y3=%g fit no pi-model" % (net.name, y1, y2, y3))
    c1 = y2 * y2 / y3                                           # step 5
    r = -y3 * y3 / y2 ** 3
    c2 = y1 - c1
    return ElmoreResult(delays_ps=delays, pi=(c2, r, c1), total_cap_ff=loaded.total_cap_ff())
