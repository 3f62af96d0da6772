"""Random RC branch tree drawn from a seed, for `net --kind branch`.

The same seed gives the same net (numpy's default bit generator). Wires leave random nodes of the tree in a
Manhattan direction with a length uniform in 5..25 um until K branch points carry no branch, and each of
those then gets a stub of 2..8 um ending in a sink pin. Every wire is cut into S pi-segments, and sink
cells are assigned round-robin.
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

    # branch points with no branch, counted as the tree grows so that every draw costs the same
    bare = 0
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

    # a stub and a sink pin on each bare branch point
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
