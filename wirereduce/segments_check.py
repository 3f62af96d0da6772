"""The paper's segment values recomputed on the ASAP7 layers, for `wirereduce rail --check-segments`.

Section 4 of the HiPRIME paper gives each lumped segment of the supply meshes R = 0.2 ohm, L = 1.0 pH and
C = 0.024 fF. The rail uses these values as given, and the table shows what they mean on ASAP7 wires. In
core units (kohm, nH, fF) RC, L/R and sqrt(LC) are in ps and 1 / (2 pi sqrt(LC)) is in THz.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .fileio import write_atomic
from .kit import KitError, get_kit
from .nets.mesh import bar_inductance_nh_per_um
from .units import spice_to_core

# HiPRIME, section 4, as the paper writes them: kind -> (number, SPICE scale factor, unit)
PAPER_SEGMENT = {"R": ("0.2", "", "ohm"), "L": ("1.0", "p", "pH"), "C": ("0.024", "f", "fF")}
METAL_LAYERS = tuple("M%d" % k for k in range(1, 10))   # the ASAP7 routing stack

# the long-bar formula is used only for l >= w + t. Against a double integral of the exact partial
# inductance (w = 0.018 um, t = 0.036 um, run by the tests) it is 1.4 % low at l = w + t and 6.6 times too
# high at l = 0.08 (w + t), the M2 segment.
BAR_MIN_LENGTH_SHARE = 1.0
PH_PER_NH = 1e3                 # L per um is shown in pH/um, the paper's unit of L
RC_FILE = "setRC.tcl"
_COMMANDS = {"set_layer_rc": ("-layer", "-via"), "set_wire_rc": ("-signal", "-clock")}
_VALUE_OPTIONS = ("-resistance", "-capacitance")
_NOT_PLAIN = re.compile(r"[{}\[\]\"$\\;]")       # Tcl quoting, substitution, continuation: not read here
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


class SegmentCheckError(KitError):
    """The segment check cannot run: a missing or garbled RC file, or a reader that disagrees with it.
    A KitError, so the command line turns it into one line and exit 2."""


@dataclass(frozen=True)
class SegmentFigure:
    name: str
    value: float
    unit: str
    formula: str


@dataclass(frozen=True)
class LayerRC:
    """One `set_layer_rc -layer` line of the RC file."""
    layer: str
    line: int
    r_kohm_per_um: float
    c_ff_per_um: float


@dataclass
class LayerRow:
    layer: str
    line: int | None = None                       # None: absent from the RC file
    r_kohm_per_um: float | None = None
    c_ff_per_um: float | None = None
    length_um: float | None = None
    c_at_length_ff: float | None = None
    c_ratio: float | None = None
    l_implied_nh_per_um: float | None = None
    width_um: float | None = None
    thickness_um: float | None = None
    bar_nh_per_um: float | None = None
    bar_reason: str = ""
    notes: list[str] = field(default_factory=list)

    @property
    def absent(self) -> bool:
        return self.line is None


@dataclass
class SegmentTable:
    """The segment's figures, one row per layer, and the RC file read with its comment lines."""
    rc_path: Path
    segment: list[SegmentFigure]
    layers: list[LayerRow]
    comments: list[tuple[int, str]]


def paper_segment() -> dict[str, float]:
    """The paper's R (kohm), L (nH), C (fF) in the core's units."""
    return {kind: spice_to_core(number + scale, kind) for kind, (number, scale, _) in PAPER_SEGMENT.items()}


def segment_figures(r_kohm: float, l_nh: float, c_ff: float) -> list[SegmentFigure]:
    """The segment's own values, then tau_RC, tau_L, tau_LC (ps) and f_0 (THz)."""
    tau_lc = math.sqrt(l_nh * c_ff)
    return [SegmentFigure("R", r_kohm, "kohm", "the paper: %s" % _paper("R")),
            SegmentFigure("L", l_nh, "nH", "the paper: %s" % _paper("L")),
            SegmentFigure("C", c_ff, "fF", "the paper: %s" % _paper("C")),
            SegmentFigure("RC", r_kohm * c_ff, "ps", "R C"),
            SegmentFigure("L/R", l_nh / r_kohm, "ps", "L / R"),
            SegmentFigure("sqrt(LC)", tau_lc, "ps", "sqrt(L C)"),
            SegmentFigure("resonance", 1.0 / (2 * math.pi * tau_lc), "THz", "1 / (2 pi sqrt(L C))")]


def _paper(kind: str) -> str:
    """'0.2 ohm': a paper value as the paper writes it."""
    number, _, unit = PAPER_SEGMENT[kind]
    return "%s %s" % (number, unit)


def read_layer_rc(path) -> tuple[dict[str, LayerRC], list[tuple[int, str]]]:
    """The metal layers' lines of a layer RC file (setRC.tcl), and its comment lines (number, text).

    Every line must be blank, a `#` comment, or a set_layer_rc or set_wire_rc command of plain words with
    finite numbers. A metal layer M1..M9 is given once, with -resistance r > 0 (kohm/um) and -capacitance
    c >= 0 (fF/um). Anything else, or a file naming no metal layer, raises SegmentCheckError naming the line.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SegmentCheckError("%s: no such file (the flow's layer RC settings)" % path) from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SegmentCheckError("%s: cannot be read: %s" % (path, exc)) from None

    layers: dict[str, LayerRC] = {}
    comments = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            comments.append((number, line.lstrip("#").strip()))
            continue
        where = "%s:%d" % (path, number)
        entry = _command(line, where)
        if entry is None:
            continue
        layer, r, c = entry
        if layer in layers:
            raise SegmentCheckError("%s: layer %s given again (first at line %d)" % (where, layer, layers[layer].line))
        layers[layer] = LayerRC(layer, number, r, c)
    if not layers:
        raise SegmentCheckError("%s: names no metal layer (set_layer_rc -layer M1..M9)" % path)
    return layers, comments


def _command(line: str, where: str):
    """One command line: (layer, r, c) for a metal layer's set_layer_rc, None for a via or a set_wire_rc."""
    if _NOT_PLAIN.search(line):
        raise SegmentCheckError("%s: not read: Tcl beyond plain words: %r" % (where, line))
    words = line.split()
    if words[0] not in _COMMANDS:
        raise SegmentCheckError("%s: not a set_layer_rc or set_wire_rc command: %r" % (where, line))

    kinds = _COMMANDS[words[0]]
    options: dict[str, str | None] = {}
    k = 1
    while k < len(words):
        opt = words[k]
        if opt in options:
            raise SegmentCheckError("%s: %s given twice: %r" % (where, opt, line))
        if words[0] == "set_wire_rc" and opt in kinds:        # -signal, -clock: flags
            options[opt] = None
            k += 1
            continue
        if opt not in kinds + _VALUE_OPTIONS:
            raise SegmentCheckError("%s: option %r not read (this reader takes %s): %r"
                                    % (where, opt, " ".join(kinds + _VALUE_OPTIONS), line))
        if k + 1 >= len(words):
            raise SegmentCheckError("%s: %s has no value: %r" % (where, opt, line))
        options[opt] = words[k + 1]
        k += 2

    named = [o for o in kinds if o in options]
    if len(named) != 1:
        raise SegmentCheckError("%s: names %s: %r" % (where, "none of " + " ".join(kinds) if not named
                                                          else "both " + " and ".join(named), line))
    values = {}
    for opt in _VALUE_OPTIONS:
        if opt in options:
            word = options[opt]
            if not _NUMBER.match(word):
                raise SegmentCheckError("%s: %s %r is not a number: %r" % (where, opt, word, line))
            values[opt] = float(word)
            if not math.isfinite(values[opt]):
                raise SegmentCheckError("%s: %s %r is not a finite number: %r" % (where, opt, word, line))
    if "-resistance" not in values:
        raise SegmentCheckError("%s: no -resistance: %r" % (where, line))

    if words[0] != "set_layer_rc" or named[0] != "-layer":
        return None
    layer = options["-layer"]
    if layer not in METAL_LAYERS:
        raise SegmentCheckError("%s: layer %r is not a metal layer of the asap7 stack %s..%s: %r"
                                % (where, layer, METAL_LAYERS[0], METAL_LAYERS[-1], line))
    if "-capacitance" not in values:
        raise SegmentCheckError("%s: metal layer %s has no -capacitance: %r" % (where, layer, line))
    r, c = values["-resistance"], values["-capacitance"]
    if r <= 0:
        raise SegmentCheckError("%s: %s -resistance %g kohm/um is not positive, so no length gives R: %r"
                                % (where, layer, r, line))
    if c < 0:
        raise SegmentCheckError("%s: %s -capacitance %g fF/um is negative: %r" % (where, layer, c, line))
    return layer, r, c


def layer_row(kit, entry: LayerRC, rc_path: Path, r_kohm: float, l_nh: float, c_ff: float) -> LayerRow:
    """The row of one layer present in the RC file.

    kit.wire_rc, the reader the net generators use, must give the line's values. The segment length is
    l = R / r, and the bar inductance (F. W. Grover, Inductance Calculations, "Straight rectangular bars")
    needs the kit's width and thickness of the layer.
    """
    where = "%s:%d" % (rc_path, entry.line)
    try:
        r_um, c_um = kit.wire_rc(entry.layer)
    except KitError as exc:
        raise SegmentCheckError("%s: %s read here as (%g kohm/um, %g fF/um), but the kit's wire_rc does not "
                                "read it: %s" % (where, entry.layer, entry.r_kohm_per_um, entry.c_ff_per_um,
                                                 exc)) from None
    if (r_um, c_um) != (entry.r_kohm_per_um, entry.c_ff_per_um):
        raise SegmentCheckError("%s: %s read here as (%r kohm/um, %r fF/um), the kit's wire_rc gives (%r, %r)"
                                % (where, entry.layer, entry.r_kohm_per_um, entry.c_ff_per_um, r_um, c_um))

    row = LayerRow(entry.layer, entry.line, r_um, c_um)
    row.length_um = r_kohm / r_um
    row.c_at_length_ff = c_um * row.length_um
    row.c_ratio = row.c_at_length_ff / c_ff
    row.l_implied_nh_per_um = l_nh / row.length_um

    # bar inductance
    missing = []
    for attr, reader, what in (("width_um", kit.layer_width_um, "width"),
                               ("thickness_um", kit.layer_thickness_um, "thickness")):
        try:
            setattr(row, attr, reader(entry.layer))
        except KitError as exc:
            missing.append("no %s from the kit: %s" % (what, exc))
    if missing:
        row.bar_reason = "; ".join(missing)
    else:
        wt = row.width_um + row.thickness_um
        if row.length_um < BAR_MIN_LENGTH_SHARE * wt:
            row.bar_reason = ("segment length %.4g um < w + t = %.4g um: outside the long-bar formula"
                              % (row.length_um, wt))
        else:
            row.bar_nh_per_um = bar_inductance_nh_per_um(row.length_um, row.width_um, row.thickness_um)
    return row


def segment_table(kit) -> SegmentTable:
    """The segment's figures and one row per metal layer M1..M9, from the kit's flow settings."""
    seg = paper_segment()
    rc_path = kit.platform() / RC_FILE
    present, comments = read_layer_rc(rc_path)
    rows = []
    for layer in METAL_LAYERS:
        row = (layer_row(kit, present[layer], rc_path, seg["R"], seg["L"], seg["C"]) if layer in present
               else LayerRow(layer))
        row.notes = ["line %d: %s" % (n, text) for n, text in comments if re.search(r"\b%s\b" % layer, text)]
        rows.append(row)
    return SegmentTable(rc_path, segment_figures(seg["R"], seg["L"], seg["C"]), rows, comments)


def _g(x: float | None, digits: int = 4) -> str:
    return "-" if x is None else "%.*g" % (digits, x)


def render(rows: SegmentTable, command: str | None = None, commit: str | None = None) -> str:
    """The two tables as Markdown; with `command` and `commit`, headed by the run that made them."""
    out = ["# The paper's segment values on the ASAP7 layers", ""]
    if command is not None:
        out += ["Generated by `%s` (commit %s), reading `%s`." % (command, commit or "unknown", rows.rc_path), ""]
    else:
        out += ["Read: `%s`." % rows.rc_path, ""]
    out += ["## One segment (HiPRIME (DAC 2002), section 4), in the core's units", "",
            "| figure | value | unit | from |", "|---|---|---|---|"]
    out += ["| %s | %s | %s | %s |" % (f.name, _g(f.value), f.unit, f.formula) for f in rows.segment]
    out += ["", "## The segment on each metal layer (R = %s, C = %s, L = %s)" % (_paper("R"), _paper("C"),
                                                                                   _paper("L")), "",
            "Per-um R and C: the flow's layer RC settings, as read (no corner is named in the file). Width: the "
            "kit's technology LEF (minimum WIDTH); thickness: the kit's extracted netlists. Bar L: partial "
            "self-inductance per um of a bar of that width and thickness at the segment's length (Grover, "
            "Inductance Calculations, \"Straight rectangular bars\"), used only for length >= w + t.", "",
            "| layer | line | R (kohm/um) | C (fF/um) | length for R (um) | C at that length (fF) | "
            "/ %s | L for %s over that length (pH/um) | w (um) | t (um) | bar L (pH/um) | note |"
            % (_paper("C"), _paper("L")),
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows.layers:
        note = "; ".join(r.notes)
        if r.absent:
            out.append("| %s | absent | - | - | - | - | - | - | - | - | - | not in the file%s |"
                       % (r.layer, "; " + note if note else ""))
            continue
        bar = _g(None if r.bar_nh_per_um is None else r.bar_nh_per_um * PH_PER_NH)
        if r.bar_nh_per_um is None:
            bar += " (%s)" % r.bar_reason
        out.append("| %s | %d | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |"
                   % (r.layer, r.line, _g(r.r_kohm_per_um, 6), _g(r.c_ff_per_um, 6), _g(r.length_um),
                      _g(r.c_at_length_ff), _g(r.c_ratio, 3), _g(r.l_implied_nh_per_um * PH_PER_NH),
                      _g(r.width_um), _g(r.thickness_um), bar, note or ""))
    out += ["", "Comment lines of the file read: " + ("; ".join("line %d: %s" % c for c in rows.comments)
                                                    if rows.comments else "none") + "."]
    out += ["", "The rail uses the paper's values as given.", ""]
    return "\n".join(out)


def add_arguments(parser) -> None:
    """`--check-segments [--out FILE] [--kit asap7]`, for `wirereduce rail`."""
    parser.add_argument("--check-segments", action="store_true",
                        help="print the paper's segment values recomputed on the ASAP7 layers")
    parser.add_argument("--out", help="with --check-segments: also write the table as Markdown to this file")
    parser.add_argument("--kit", default="asap7")


def _commit() -> str:
    root = Path(__file__).resolve().parents[1]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, timeout=60).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "wirereduce"], cwd=root,
                               capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    if not head:
        return "unknown"
    return head + (" with uncommitted changes in wirereduce/" if dirty else "")


def main(args) -> int:
    """Print the table; with --out, write it whole (or not at all) naming the command, commit and file read.
    Returns 0; a missing or garbled RC file raises SegmentCheckError (exit 2 at the command line)."""
    if not getattr(args, "check_segments", False):
        raise SegmentCheckError("segments_check.main runs only with --check-segments")
    table = segment_table(get_kit(getattr(args, "kit", "asap7")))
    if getattr(args, "out", None):
        out = Path(args.out)
        if out.is_dir():
            raise SegmentCheckError("--out %s: is a folder; the table is written to a file" % out)
        if hasattr(args, "argv"):
            from .options import command_line
            command = command_line(args)
        else:
            command = " ".join(getattr(args, "command_line", None) or ["wirereduce", "rail", "--check-segments",
                                                                         "--out", str(out)])
        write_atomic(out, render(table, command, _commit()))
        print(render(table))
        print("wrote %s" % out)
    else:
        print(render(table))
    return 0


if __name__ == "__main__":
    _parser = argparse.ArgumentParser(prog="python -m wirereduce.segments_check")
    add_arguments(_parser)
    _args = _parser.parse_args()
    _args.command_line = ["build/venv/bin/python", "-m", "wirereduce.segments_check"] + sys.argv[1:]
    try:
        sys.exit(main(_args))
    except KitError as _exc:
        print("wirereduce: %s" % " ".join(str(_exc).split()), file=sys.stderr)
        sys.exit(2)
