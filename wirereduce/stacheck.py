"""OpenSTA reading a net's SPEF against its Verilog and the cells' Liberty (sta/reads.tcl)."""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

READS_TCL = Path(__file__).resolve().parents[1] / "sta" / "reads.tcl"
DONE = "wirereduce.stacheck: done"
_MESSAGE = re.compile(r"^(Warning|Error)\b")
_PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")


class StaError(RuntimeError):
    def __init__(self, message: str, lines: list[str] | None = None):
        super().__init__(message)
        self.lines = lines or []


def read_parasitics(spef, verilog, libs, top: str = "top", script: Path = READS_TCL,
                    timeout_s: int = 120) -> list[str]:
    """OpenSTA's Warning and Error lines in order, then the report of any partially unannotated driver (a
    driver in the SPEF whose loads are not all reached).

    Fully unannotated drivers (the module inputs and open outputs, which no SPEF net covers) are left out. A
    non-zero exit, or a script that stopped before its end, raises StaError.
    """
    sta = shutil.which("sta")
    if not sta:
        raise StaError("sta (OpenSTA) not found on PATH")
    # every path absolute, because sta runs in a scratch folder
    spef, verilog, script = (Path(p).resolve() for p in (spef, verilog, script))
    libs = [Path(p).resolve() for p in libs]
    if not libs:
        raise StaError("no Liberty given")
    for p in [spef, verilog, *libs, script]:
        if not p.is_file():
            raise StaError("missing input: %s" % p)

    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        run_tcl = Path(tmp) / "run.tcl"
        run_tcl.write_text("\n".join([
            "set libs [list %s]" % " ".join(_tcl_word(p) for p in libs),
            "set verilog %s" % _tcl_word(verilog),
            "set top %s" % _tcl_word(top),
            "set spef %s" % _tcl_word(spef),
            "source %s" % _tcl_word(script),
            "",
        ]))
        try:
            res = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(run_tcl)], cwd=tmp,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise StaError("sta did not finish in %d s" % timeout_s) from None

    out = res.stdout.splitlines()
    messages = [ln.strip() for ln in out if _MESSAGE.match(ln.strip())]
    if res.returncode != 0:
        raise StaError("sta exited %d reading %s: %s" % (res.returncode, spef, "; ".join(messages) or _tail(out)),
                       messages)
    if DONE not in (ln.strip() for ln in out):
        raise StaError("sta stopped before the end of %s: %s" % (script, _tail(out)), messages)
    return messages + _partial_report(out)


def _partial_report(out: list[str]) -> list[str]:
    """The 'Found N partially unannotated drivers.' line and its listing, when N > 0."""
    for k, ln in enumerate(out):
        m = _PARTIAL.match(ln.strip())
        if m and int(m.group(1)) > 0:
            listing = []
            for item in out[k + 1:]:
                if not item.startswith(" ") or item.strip() == DONE:
                    break
                listing.append(item.rstrip())
            return [ln.strip()] + listing
    return []


def _tcl_word(value) -> str:
    text = str(value)
    if any(c in text for c in "{}\\\n"):
        raise StaError("%r cannot be written as a Tcl word here (braces, backslash or newline)" % text)
    return "{%s}" % text


def _tail(lines: list[str], n: int = 5) -> str:
    return " | ".join(ln.strip() for ln in lines[-n:])
