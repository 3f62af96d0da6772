"""Random RC branch tree (architecture section 8.1): `branch --seed N --sinks K`.

Algorithm:
1. A generator seeded with N (numpy's default bit generator) draws every choice below; the same seed gives
   the same net.
2. Start with the driver pin at the origin. Until K branch points carry no branch: pick an existing node of
   the tree (the driver or a branch point), a Manhattan direction and a length uniform in 5..25 um, and
   draw a wire there; its end is a new branch point. The count of branch points with no branch is kept as
   the tree grows (a new end adds one; a branch point that gets its first branch takes one away), so each
   draw costs the same at any size: time linear in K. Then each of the K branch points that carries no
   branch gets a stub of 2..8 um that ends in a sink pin.
3. Every wire is cut into S pi-segments of the clock wire's per-um R and C (segments.py); sink cells are
   assigned round-robin.
"""
from __future__ import annotations

import numpy as np

from ..circuit import Net, Sink
from .segments import Builder

DIRS = ((1, 0), (-1, 0), (0, 1), (0, -1))


def branch(name: str, seed: int, sinks: int, seg: int, r_per_um: float, c_per_um: float, driver_cell: str,
           sink_cells: list[str]) -> Net:
    if sinks < 1 or seg < 1 or not sink_cells:
        raise ValueError("branch: sinks >= 1, seg >= 1 and at least one sink cell")
    rng = np.random.default_rng(seed)
    net = Net(name=name, driver="drv:GCLK", driver_cell=driver_cell)
    b = Builder(net)
    net.coords[net.driver] = (0.0, 0.0)
    points = [net.driver]
    children = {net.driver: 0}
    bare = 0                    # branch points (not the driver) that carry no branch
    while bare < sinks:
        at = points[int(rng.integers(len(points)))]
        dx, dy = DIRS[int(rng.integers(4))]
        length = float(rng.uniform(5.0, 25.0))
        x, y = net.coords[at]
        end = b.node((x + dx * length, y + dy * length))
        b.wire(at, end, length, seg, r_per_um, c_per_um)
        if at != net.driver and children[at] == 0:
            bare -= 1
        children[at] += 1
        children[end] = 0
        bare += 1
        points.append(end)
    leaves = [p for p in points[1:] if children[p] == 0]
    for k, leaf in enumerate(leaves):
        dx, dy = DIRS[int(rng.integers(4))]
        length = float(rng.uniform(2.0, 8.0))
        x, y = net.coords[leaf]
        inst = "s%d" % k
        tip = "%s:CLK" % inst
        net.coords[tip] = (x + dx * length, y + dy * length)
        net.sinks.append(Sink(node=tip, instance=inst, cell=sink_cells[k % len(sink_cells)], pin="CLK"))
        b.wire(leaf, tip, length, seg, r_per_um, c_per_um)
    net.meta.update(kind="branch", seed=seed, seg=seg)
    return b.finish()
