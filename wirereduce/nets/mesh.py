"""Clock mesh of R, L, C segments driven from its centre node, for `net --kind mesh`.

An N x N grid of nodes (N odd) at pitch P has one wire of length P on every edge, a series R and, with
--rlc, a series L, with C in halves at its ends. The sinks hang by stubs of P/2 from the four grid nodes
nearest the midpoints between the centre and the corners.
"""
from __future__ import annotations

import math

from ..circuit import Net, Sink
from .segments import Builder

MU0_NH_PER_UM = 4e-7 * math.pi * 1e9 * 1e-6     # mu0 in nH/um


def bar_inductance_nh_per_um(length_um: float, width_um: float, thickness_um: float) -> float:
    """Partial self-inductance of a straight rectangular bar, per um of its length (nH/um).

    This is the long-bar formula of F. W. Grover, Inductance Calculations: Working Formulas and Tables,
    "Straight rectangular bars", L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], for l
    far above w + t.
    """
    if min(length_um, width_um, thickness_um) <= 0:
        raise ValueError("bar inductance: length, width and thickness must be positive")
    wt = width_um + thickness_um
    return MU0_NH_PER_UM / (2 * math.pi) * (math.log(2 * length_um / wt) + 0.5 + 0.2235 * wt / length_um)


def mesh(name: str, n: int, pitch_um: float, r_per_um: float, c_per_um: float, l_per_um: float,
         driver_cell: str, sink_cells: list[str], sinks: int = 4) -> Net:
    if n < 3 or n % 2 == 0 or pitch_um <= 0 or not sink_cells or not 1 <= sinks <= 4:
        raise ValueError("mesh: odd n >= 3, pitch > 0, 1..4 sinks")

    net = Net(name=name, driver="drv:GCLK", driver_cell=driver_cell)
    b = Builder(net)
    grid = {}
    centre = n // 2
    for i in range(n):
        for j in range(n):
            xy = ((i - centre) * pitch_um, (j - centre) * pitch_um)
            if (i, j) == (centre, centre):
                grid[i, j] = net.driver
                net.coords[net.driver] = xy
            else:
                grid[i, j] = b.node(xy)

    for i in range(n):
        for j in range(n):
            if i + 1 < n:
                b.wire(grid[i, j], grid[i + 1, j], pitch_um, 1, r_per_um, c_per_um, l_per_um)
            if j + 1 < n:
                b.wire(grid[i, j], grid[i, j + 1], pitch_um, 1, r_per_um, c_per_um, l_per_um)

    # sink stubs
    q = max(1, n // 4)
    spots = [(q, q), (n - 1 - q, q), (q, n - 1 - q), (n - 1 - q, n - 1 - q)][:sinks]
    for k, (i, j) in enumerate(spots):
        inst = "s%d" % k
        tip = "%s:CLK" % inst
        x, y = net.coords[grid[i, j]]
        net.coords[tip] = (x + pitch_um / 2, y)
        net.sinks.append(Sink(node=tip, instance=inst, cell=sink_cells[k % len(sink_cells)], pin="CLK"))
        b.wire(grid[i, j], tip, pitch_um / 2, 1, r_per_um, c_per_um, l_per_um)
    net.meta.update(kind="mesh", n=n, pitch_um=pitch_um, rlc=l_per_um > 0)
    return b.finish()
