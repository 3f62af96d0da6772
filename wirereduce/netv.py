"""A net's cells as a structural Verilog module, read by OpenSTA beside the net's SPEF.

The driver and sink pins sit on the net's wire. Every other input pin is tied to the module input of the
same name, and other outputs are left open (`.QN()`). Pin directions come from char/cells.toml.
"""
from __future__ import annotations

import re
from pathlib import Path

from wirereduce.char.characterise import CELLS_TOML, load_cells
from wirereduce.circuit import Net
from wirereduce.fileio import write_atomic

_IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class VerilogError(ValueError):
    pass


def write_verilog(net: Net, path, top: str = "top", cells_toml: Path = CELLS_TOML) -> None:
    """Write the module of `net` to `path`, whole or not at all."""
    write_atomic(path, verilog_text(net, top, cells_toml))


def verilog_text(net: Net, top: str = "top", cells_toml: Path = CELLS_TOML) -> str:
    """The module of `net` as text. A missing cell, a pin of the wrong direction or a name used twice raises
    VerilogError."""
    cells = load_cells(cells_toml)["cell"]

    def pins_of(cell: str) -> dict[str, str]:
        if cell not in cells or "pins" not in cells[cell]:
            raise VerilogError("cell %s has no [cell.%s.pins] in %s" % (cell, cell, cells_toml))
        return {p: a["direction"] for p, a in cells[cell]["pins"].items()}

    driver_inst, _, driver_pin = net.driver.partition(":")
    instances = [(driver_inst, net.driver_cell, driver_pin, "output")]
    instances += [(s.instance, s.cell, s.pin, "input") for s in net.sinks]
    for name in [top, net.name] + [i[0] for i in instances]:
        if not _IDENT.match(name):
            raise VerilogError("%r is no Verilog identifier" % name)

    seen = {top, net.name}
    ports: list[str] = []
    body: list[str] = []
    for inst, cell, net_pin, direction in instances:
        pins = pins_of(cell)
        if pins.get(net_pin) != direction:
            raise VerilogError("%s (%s): pin %s is no %s of the cell" % (inst, cell, net_pin, direction))
        if inst in seen:
            raise VerilogError("name %s is used twice (instance, net or module)" % inst)
        seen.add(inst)
        conns = []
        for pin, d in pins.items():
            if pin == net_pin:
                conns.append(".%s(%s)" % (pin, net.name))
            elif d == "input":
                if pin not in ports:
                    ports.append(pin)
                conns.append(".%s(%s)" % (pin, pin))
            else:
                conns.append(".%s()" % pin)
        body.append("  %s %s (%s);" % (cell, inst, ", ".join(conns)))
    clash = set(ports) & set(seen)
    if clash:
        raise VerilogError("module input %s is also a net, instance or module name" % ", ".join(sorted(clash)))

    lines = ["// net %s written by wirereduce (wirereduce.netv.write_verilog): the driver and %d sinks"
             % (net.name, len(net.sinks)),
             "module %s (%s);" % (top, ", ".join(ports))]
    lines += ["  input %s;" % p for p in ports]
    lines += ["  wire %s;" % net.name, ""] + body + ["endmodule", ""]
    return "\n".join(lines)
