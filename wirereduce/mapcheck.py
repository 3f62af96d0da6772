"""Yosys mapping of a design onto the project's Liberty."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path


# yosys's own script for abc -liberty without its sequential steps (scorr, dretime). abc is handed only the
# logic between flops, and on such a network those steps just print a warning.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put"


class MapError(RuntimeError):
    pass


def map_design(verilog: Path, top: str, libs: list[Path], timeout_s: int = 300) -> dict[str, int]:
    """The count of each library cell in the mapped design.

    A non-zero exit, a line Yosys prints as a warning or error, or a cell left unmapped raises MapError.
    """
    yosys = shutil.which("yosys")
    if not yosys:
        raise MapError("yosys not found on PATH")
    if not libs:
        raise MapError("no Liberty given")
    for p in [verilog, *libs]:
        if not Path(p).is_file():
            raise MapError("missing input: %s" % p)

    # ABC takes its gate library from each -liberty alone and refuses one of a single cell, so the per-cell
    # files are merged. read_slang turns always_latch into a latch without a warning, and synth runs with
    # -noabc because its own abc would map to the Yosys gates first.
    merged = merge_liberty([Path(p) for p in libs])
    script_lines = lambda lib: "\n".join([
        "read_slang %s" % Path(verilog).resolve(),
        "synth -top %s -noabc" % top,
        "dfflibmap -liberty %s" % lib,
        "abc -liberty %s -script %s" % (lib, ABC_SCRIPT),
        "opt_clean",
        "stat",
    ])
    # abc hangs where TERM is unset and TMPDIR is long, so both are set (TMPDIR short)
    env = dict(os.environ, TERM=os.environ.get("TERM") or "xterm", TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        lib = Path(tmp) / "merged.lib"
        lib.write_text(merged)
        ys = Path(tmp) / "map.ys"
        ys.write_text(script_lines(lib) + "\n")
        try:
            res = subprocess.run([yosys, "-q", "-l", str(Path(tmp) / "yosys.log"), "-s", str(ys)],
                                 capture_output=True, text=True, env=env, cwd=tmp, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise MapError("yosys did not finish in %d s" % timeout_s) from None
        log = (Path(tmp) / "yosys.log").read_text() if (Path(tmp) / "yosys.log").is_file() else ""
    text = log + res.stdout + res.stderr
    if res.returncode != 0:
        raise MapError("yosys exited %d: %s" % (res.returncode, _tail(text)))
    warnings = [ln.strip() for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    if warnings:
        raise MapError("yosys warned: %s" % "; ".join(warnings[:5]))
    return parse_stat(text)


def merge_liberty(libs: list[Path]) -> str:
    """One library from several whole ones: the first header, then every template and cell group."""
    header, templates, cells = "", [], []
    for k, path in enumerate(libs):
        text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
        first_t = text.find("lu_table_template")
        first_c = text.find("\n  cell (")
        end = text.rstrip().rfind("}")
        if first_c < 0 or end < first_c or not text.lstrip().startswith("library"):
            raise MapError("%s: not a library with a cell group" % path)
        if k == 0:
            header = text[:first_t if 0 <= first_t < first_c else first_c]
        templates += re.findall(r"^  lu_table_template \(.*?^  }\n", text[:first_c + 1], re.S | re.M)
        cells.append(text[first_c:end].rstrip() + "\n")
    names = [re.search(r"cell \((\S+)\)", c).group(1) for c in cells]
    if len(set(names)) != len(names):
        raise MapError("a cell stands in two of the files: %s" % ", ".join(sorted(names)))
    return header + "".join(dict.fromkeys(templates)) + "".join(cells) + "}\n"


def parse_stat(text: str) -> dict[str, int]:
    """Cell counts of the last `stat` report; an internal cell left in it is an error."""
    blocks = re.split(r"\n\s*=== \S+ ===", text)
    if len(blocks) < 2:
        raise MapError("no stat report in the yosys output")
    last = blocks[-1]
    counts = {}
    for m in re.finditer(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\$?[\w$]+)\s*$|^\s+(\$?[\w$]+)\s+(\d+)\s*$", last, re.M):
        name, n = (m.group(2), m.group(1)) if m.group(1) else (m.group(3), m.group(4))
        counts[name] = int(n)
    # stat's own counts (wires, ports, cells, ...) are lower-case words; cell types are not
    cells = {k: v for k, v in counts.items() if not re.fullmatch(r"[a-z]+", k) and not k.startswith(("Number", "Chip"))}
    unmapped = [k for k in cells if k.startswith("$")]
    if unmapped:
        raise MapError("cells left unmapped: %s" % ", ".join(unmapped))
    if not cells:
        raise MapError("stat report lists no cells")
    return cells


def _tail(text: str, n: int = 6) -> str:
    return " | ".join(ln.strip() for ln in text.strip().splitlines()[-n:])
