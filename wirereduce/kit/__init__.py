"""Kits behind one interface; asap7 is the one supported."""
from __future__ import annotations

import os
from pathlib import Path

from .asap7 import Asap7, Corner, KitError, LibertyHeader

SUPPORTED = {"asap7": Asap7}


def get_kit(name: str):
    """The kit object; a name other than asap7 is an error naming the kits on this machine."""
    if name in SUPPORTED:
        return SUPPORTED[name]()
    root = os.environ.get("PDK_ROOT")
    on_machine = sorted(p.name for p in Path(root).iterdir() if p.is_dir()) if root and Path(root).is_dir() else []
    raise KitError("kit %r is not supported; supported: %s; kits under $PDK_ROOT: %s"
                   % (name, ", ".join(SUPPORTED), ", ".join(on_machine) or "none"))


__all__ = ["Asap7", "Corner", "KitError", "LibertyHeader", "get_kit", "SUPPORTED"]
