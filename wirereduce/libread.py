"""Figures read back from the project's own Liberty (lib/CORNER/CELL.lib), for the models that need them."""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class LibertyReadError(ValueError):
    pass


def library_path(corner: str, cell: str, lib_dir: Path = ROOT / "lib") -> Path:
    path = Path(lib_dir) / corner / ("%s.lib" % cell)
    if not path.is_file():
        raise LibertyReadError("no Liberty of %s at corner %s: %s" % (cell, corner, path))
    return path


def pin_capacitance(path: Path, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance (the library's capacitive unit) of one input pin."""
    text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    m = re.search(r"\bcell\s*\(\s*%s\s*\)" % re.escape(cell), text)
    if not m:
        raise LibertyReadError("%s: no cell %s" % (path, cell))
    body = text[m.end():]
    p = re.search(r"\bpin\s*\(\s*%s\s*\)\s*\{" % re.escape(pin), body)
    if not p:
        raise LibertyReadError("%s: cell %s has no pin %s" % (path, cell, pin))
    depth, i = 1, p.end()
    while depth and i < len(body):
        depth += {"{": 1, "}": -1}.get(body[i], 0)
        i += 1
    group = body[p.end():i]
    out = {}
    for key in ("rise_capacitance", "fall_capacitance"):
        c = re.search(r"(?:^|[;{\s])%s\s*:\s*([-+\d.eE]+)\s*;" % key, group)
        if not c:
            raise LibertyReadError("%s: %s/%s has no %s" % (path, cell, pin, key))
        out[key.split("_")[0]] = float(c.group(1))
        if not out[key.split("_")[0]] > 0:
            raise LibertyReadError("%s: %s/%s %s is not positive" % (path, cell, pin, key))
    return out
