"""OpenSTA as a peer: its Elmore delays and driver pi-model of a case's SPEF, from sta/elmore.tcl.

The driver and sink cells are read from the project's own lib/CORNER/CELL.lib. A warning, an error, a
non-zero exit or a missing or garbled line raises PeerError.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from .libread import library_path
from .units import farad_to_ff, ohm_to_kohm, s_to_ps

ROOT = Path(__file__).resolve().parents[1]
ELMORE_TCL = ROOT / "sta" / "elmore.tcl"
_LINE = re.compile(r"^elmore (rise|fall) (\S+) = (\S+)$|^pi_elmore (rise|fall) = (\S+) (\S+) (\S+)$")


class PeerError(RuntimeError):
    pass


def _case(case: Path) -> dict:
    info = Path(case) / "net.json"
    if not info.is_file():
        raise PeerError("case %s has no net.json" % case)
    return json.loads(info.read_text())


def opensta_elmore(case: Path, corner: str, slew_ps: float = 20.0, lib_dir: Path = ROOT / "lib") -> dict:
    """{'rise': {'elmore': {sink_pin: ps}, 'pi': (C2 fF, R kohm, C1 fF)}, 'fall': ...}; sink pins as
    INSTANCE:PIN."""
    sta = shutil.which("sta")
    if not sta:
        raise PeerError("sta (OpenSTA) not found on PATH")
    case = Path(case).resolve()
    info = _case(case)
    for f in ("net.v", "net.spef"):
        if not (case / f).is_file():
            raise PeerError("case %s has no %s" % (case, f))
    cells = dict.fromkeys([info["driver"]["cell"]] + [s["cell"] for s in info["sinks"]])
    libs = [str(library_path(corner, c, lib_dir)) for c in cells]
    sinks = [s["pin"].replace(":", "/") for s in info["sinks"]]
    env = dict(os.environ, WR_LIBS=" ".join(libs), WR_VERILOG=str(case / "net.v"), WR_TOP="top",
               WR_SPEF=str(case / "net.spef"), WR_DRIVER=info["driver"]["pin"].replace(":", "/"),
               WR_SINKS=" ".join(sinks), WR_SLEW_PS=repr(float(slew_ps)))
    res = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(ELMORE_TCL)], capture_output=True,
                         text=True, env=env, timeout=300)
    lines = (res.stdout + res.stderr).splitlines()
    bad = [ln for ln in lines if re.match(r"^\s*(Warning|Error)", ln)]
    if res.returncode != 0 or bad:
        raise PeerError("OpenSTA on %s: exit %d; %s" % (case, res.returncode, "; ".join(bad[:5]) or lines[-3:]))
    return parse_elmore_output(lines, [s["pin"] for s in info["sinks"]], str(case))


def parse_elmore_output(lines: list[str], sinks: list[str], case: str = "") -> dict:
    """Figures of the `elmore` and `pi_elmore` lines, in ps, fF and kohm; each sink pin and edge must be
    there."""
    out = {e: {"elmore": {}, "pi": None} for e in ("rise", "fall")}
    for ln in lines:
        if not ln.startswith(("elmore ", "pi_elmore ")):
            continue
        m = _LINE.match(ln.strip())
        if not m:
            raise PeerError("OpenSTA on %s: unparsed line %r" % (case, ln))
        try:
            if m.group(1):
                out[m.group(1)]["elmore"][m.group(2).replace("/", ":")] = s_to_ps(float(m.group(3)))
            else:
                c2, r, c1 = (float(x) for x in m.group(5, 6, 7))
                out[m.group(4)]["pi"] = (farad_to_ff(c2), ohm_to_kohm(r), farad_to_ff(c1))
        except ValueError:
            raise PeerError("OpenSTA on %s: a value in %r is not a number" % (case, ln)) from None
    for edge in ("rise", "fall"):
        missing = [s for s in sinks if s not in out[edge]["elmore"]]
        if missing or out[edge]["pi"] is None:
            raise PeerError("OpenSTA on %s: no %s figure for %s" % (case, edge, ", ".join(missing) or "pi"))
    return out
