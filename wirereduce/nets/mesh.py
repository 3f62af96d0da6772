"""Clock mesh of R, L, C segments driven from one point (architecture section 8.1): `mesh --rlc`.

Algorithm:
1. An N x N grid of nodes at pitch P (um); the driver pin at the centre node (N odd).
2. Every grid edge is one wire of length P: series R and (with --rlc) series L, C in halves at its ends
   (segments.py).
3. L per um of a straight rectangular bar of width w and thickness t, far longer than w + t, from its
   partial self-inductance (F. W. Grover, Inductance Calculations: Working Formulas and Tables, chapter
   "Straight rectangular bars"): L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], taken
   at the segment's length l and divided by l.
4. Each sink hangs from a grid node by a stub of P/2: the four grid nodes nearest the corners' midpoints.
"""
from __future__ import annotations

import math

from ..circuit import Net, Sink
from .segments import Builder

MU0_NH_PER_UM = 4e-7 * math.pi * 1e9 * 1e-6     # mu0 in nH/um


def bar_inductance_nh_per_um(length_um: float, width_um: float, thickness_um: float) -> float:
    """Step 3: partial self-inductance of a straight rectangular bar, per um of its length (nH/um)."""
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
