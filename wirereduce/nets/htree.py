"""H-tree clock net of L levels over a W x W square, for `net --kind htree`.

The driver pin sits at the centre. Level 1 is an H of bars W/2 long whose four tips are the centres of
the quadrants, and each further level draws an H of half the size at every tip, which gives 4^L sink pins.
Every bar is cut into S pi-segments, and sink cells are assigned round-robin.
"""
from __future__ import annotations

from ..circuit import Net, Sink
from .segments import Builder


def htree(name: str, levels: int, seg: int, span_um: float, r_per_um: float, c_per_um: float,
          driver_cell: str, sink_cells: list[str]) -> Net:
    if levels < 1 or seg < 1 or span_um <= 0 or not sink_cells:
        raise ValueError("htree: levels >= 1, seg >= 1, span > 0 and at least one sink cell")

    net = Net(name=name, driver="drv:GCLK", driver_cell=driver_cell)
    b = Builder(net)
    net.coords[net.driver] = (0.0, 0.0)
    tips = [(net.driver, 0.0, 0.0)]
    size = span_um
    for level in range(levels):
        new_tips = []
        last = level == levels - 1
        for node, x, y in tips:
            h = size / 4
            left, right = b.node((x - h, y)), b.node((x + h, y))
            b.wire(node, left, h, seg, r_per_um, c_per_um)
            b.wire(node, right, h, seg, r_per_um, c_per_um)
            for end, ex in ((left, x - h), (right, x + h)):
                for ey in (y - h, y + h):
                    k = len(net.sinks) if last else None
                    if last:
                        inst = "s%d" % k
                        cell = sink_cells[k % len(sink_cells)]
                        tip = "%s:CLK" % inst
                        net.coords[tip] = (ex, ey)
                        net.sinks.append(Sink(node=tip, instance=inst, cell=cell, pin="CLK"))
                    else:
                        tip = b.node((ex, ey))
                    b.wire(end, tip, h, seg, r_per_um, c_per_um)
                    new_tips.append((tip, ex, ey))
        tips = new_tips
        size /= 2

    net.meta.update(kind="htree", levels=levels, seg=seg, span_um=span_um)
    return b.finish()
