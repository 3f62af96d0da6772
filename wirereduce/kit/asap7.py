"""The ASAP7 kit, the one module that knows its paths under $PDK_ROOT/asap7 and $FLOW_HOME/platforms/asap7.

The cell netlists are the extracted ones, which the sign-off simulates too. An imported cell keeps its
subcircuit and its `PM_CELL%...` parasitic subcircuits. Each MOS instance is renamed from M to N, the
ngspice prefix for OSDI devices, and W= is dropped because the BSIM-CMG card takes nfin. Imported netlists
go to build/kit/asap7/, and nothing of the kit is copied into the repository.
"""
from __future__ import annotations

import difflib
import gzip
import math
import os
import re
import zlib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

NAME = "asap7"
VT_SUFFIX = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
PROCESSES = ("TT", "SS", "FF")
TEMP_RANGE_C = (-40.0, 125.0)   # the models' range; a run outside it is flagged

# a supply more than this share below the lowest or above the highest nom_voltage of the TT, SS and FF
# headers (0.63 .. 0.77 V) is flagged too. VDD_TOL_V absorbs the rounding of 0.9 x 0.63.
VDD_MARGIN = 0.10
VDD_TOL_V = 1e-9
HEADER_LIBERTY = "asap7sc7p5t_SEQ_RVT_{process}_nldm_220123.lib"


class KitError(Exception):
    """A request the kit cannot serve; the message says what is available. Exit code 2 at the CLI."""


def _env_dir(var: str) -> Path:
    value = os.environ.get(var)
    if not value:
        raise KitError("$%s is not set; the asap7 kit is found through it" % var)
    path = Path(value)
    if not path.is_dir():
        raise KitError("$%s = %s is not a folder" % (var, value))
    return path


@dataclass(frozen=True)
class Corner:
    """A resolved corner: process, supply (V), temperature (C), and the sign-off name when it is one.

    `reasons` says why a corner lies outside the models' range (its temperature, its supply, or both);
    `extrapolated` is true when there is one.
    """
    name: str
    process: str
    vdd: float
    temp: float
    extrapolated: bool = False
    reasons: tuple[str, ...] = ()

    @property
    def flag(self) -> str:
        """`model extrapolation (REASON; REASON)`, or "" inside the models' range."""
        if not self.extrapolated:
            return ""
        return "model extrapolation (%s)" % "; ".join(self.reasons) if self.reasons else "model extrapolation"


@dataclass
class LibertyHeader:
    """Units, thresholds and nominal conditions of a kit NLDM Liberty (its header only)."""
    path: Path
    attributes: dict[str, str] = field(default_factory=dict)
    units: dict[str, str] = field(default_factory=dict)

    def number(self, key: str) -> float:
        if key not in self.attributes:
            raise KitError("%s: header has no %s" % (self.path, key))
        try:
            return float(self.attributes[key])
        except ValueError:
            raise KitError("%s: %s = %r is not a number" % (self.path, key, self.attributes[key])) from None


class Asap7:
    name = NAME

    def __init__(self):
        self.root = _env_dir("PDK_ROOT") / "asap7"
        if not self.root.is_dir():
            raise KitError("asap7 is not under $PDK_ROOT (%s)" % self.root.parent)

    # paths
    def netlist_path(self, vt: str) -> Path:
        path = self.root / "netlist" / ("asap7sc7p5t_28_%s.sp" % vt)
        if not path.is_file():
            raise KitError("kit netlist missing: %s" % path)
        return path

    def model_path(self, process: str) -> Path:
        process = process.upper()
        if process not in PROCESSES:
            raise KitError("unknown process %r; the kit has %s" % (process, ", ".join(PROCESSES)))
        path = self.root / "models" / "ngspice" / ("7nm_%s.pm" % process)
        if not path.is_file():
            raise KitError("kit model file missing: %s" % path)
        return path

    def osdi_path(self) -> Path:
        path = self.root / "models" / "osdi" / "bsimcmg.osdi"
        if not path.is_file():
            raise KitError("kit OSDI library missing: %s" % path)
        return path

    def platform(self) -> Path:
        path = _env_dir("FLOW_HOME") / "platforms" / "asap7"
        if not path.is_dir():
            raise KitError("flow platform folder missing: %s" % path)
        return path

    # cells
    def cells(self) -> dict[str, str]:
        """Every cell of the three netlists: name -> threshold flavour (R, L, SL)."""
        return dict(_cell_index(tuple(str(self.netlist_path(vt)) for vt in VT_SUFFIX)))

    def find_cell(self, cell: str) -> tuple[str, Path]:
        cells = self.cells()
        if cell not in cells:
            near = difflib.get_close_matches(cell, list(cells), n=5, cutoff=0.6)
            hint = ("nearest names: " + ", ".join(near)) if near else "no name is near it"
            raise KitError("cell %r is in no asap7 netlist (%s)" % (cell, hint))
        vt = cells[cell]
        return vt, self.netlist_path(vt)

    def ports(self, cell: str) -> list[str]:
        """The cell's subcircuit ports in netlist order (supplies first in this kit)."""
        _, path = self.find_cell(cell)
        for line in _join_continuations(_subckt_text(str(path), cell)).splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
        raise KitError("%s: no subcircuit line for %s" % (path, cell))

    def import_cell(self, cell: str) -> str:
        """The cell's subcircuit and its parasitic subcircuits, ready for ngspice with OSDI BSIM-CMG."""
        _, path = self.find_cell(cell)
        return import_netlist(_subckt_text(str(path), cell))

    def write_cell(self, cell: str, folder: Path) -> Path:
        """Imported netlist written under `folder` (a build folder, never the repository)."""
        folder.mkdir(parents=True, exist_ok=True)
        out = folder / ("%s.sp" % cell)
        text = "* %s imported from the asap7 kit by wirereduce.kit.asap7 (M->N, W= dropped)\n" % cell
        text += self.import_cell(cell)
        if not out.is_file() or out.read_text() != text:
            tmp = out.with_suffix(".tmp%d" % os.getpid())
            tmp.write_text(text)
            tmp.replace(out)
        return out

    def area_um2(self, cell: str) -> float:
        """Width x height from the cell's LEF `SIZE` (the kit's layout view)."""
        vt, _ = self.find_cell(cell)
        lef = self.platform() / "lef" / ("asap7sc7p5t_28_%s_1x_220121a.lef" % vt)
        if not lef.is_file():
            raise KitError("kit LEF missing: %s" % lef)
        m = re.search(r"MACRO\s+%s\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(cell), lef.read_text(), re.S)
        if not m:
            raise KitError("%s: no SIZE for %s" % (lef, cell))
        return round(float(m.group(1)) * float(m.group(2)), 6)

    # wires
    def wire_rc(self, which: str = "clock") -> tuple[float, float]:
        """(kohm/um, fF/um) of the flow's `set_wire_rc -WHICH` in platforms/asap7/setRC.tcl, or of a layer
        (`M2`..`M9`) from its `set_layer_rc -layer` line."""
        path = self.platform() / "setRC.tcl"
        if not path.is_file():
            raise KitError("flow RC settings missing: %s" % path)
        text = path.read_text()
        if re.fullmatch(r"M\d", which):
            pat = r"^set_layer_rc\s+-layer\s+%s\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)" % which
        else:
            pat = r"^set_wire_rc\s+-%s\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)" % re.escape(which)
        m = re.search(pat, text, re.M)
        if not m:
            raise KitError("%s: no RC for %s" % (path, which))
        return float(m.group(1)), float(m.group(2))

    def layer_width_um(self, layer: str) -> float:
        """Minimum WIDTH of a routing layer in the kit's technology LEF."""
        lef = self.platform() / "lef" / "asap7_tech_1x_201209.lef"
        if not lef.is_file():
            raise KitError("technology LEF missing: %s" % lef)
        m = re.search(r"^LAYER %s\s*$.*?^\s*WIDTH\s+([\d.]+)\s*;" % re.escape(layer), lef.read_text(), re.M | re.S)
        if not m:
            raise KitError("%s: no WIDTH for layer %s" % (lef, layer))
        return float(m.group(1))

    def layer_thickness_um(self, layer: str) -> float:
        """A metal's thickness as the kit's extracted netlists give it (`$layer=M2 $thickness=...`, the most
        frequent value); only M1 and M2 appear there."""
        path = self.netlist_path("R")
        counts: dict[str, int] = {}
        pat = re.compile(r"\$layer=%s \$thickness=(\S+)" % re.escape(layer))
        with open(path) as fh:
            for line in fh:
                m = pat.search(line)
                if m:
                    counts[m.group(1)] = counts.get(m.group(1), 0) + 1
        if not counts:
            raise KitError("%s: no thickness given for layer %s" % (path, layer))
        return float(max(counts, key=counts.get)) * 1e6

    # corners and header
    def liberty_header(self, process: str) -> LibertyHeader:
        process = process.upper()
        if process not in PROCESSES:
            raise KitError("unknown process %r; the kit has %s" % (process, ", ".join(PROCESSES)))
        path = self.platform() / "lib" / "NLDM" / HEADER_LIBERTY.format(process=process)
        if not path.is_file():
            raise KitError("kit NLDM Liberty missing: %s" % path)
        return read_liberty_header(path)

    def nom_voltages(self) -> dict[str, float]:
        """`nom_voltage` (V) of the kit Liberty header of each process."""
        if not hasattr(self, "_nom_voltages"):
            self._nom_voltages = {p: self.liberty_header(p).number("nom_voltage") for p in PROCESSES}
        return dict(self._nom_voltages)

    def corner(self, process: str, temp: float, vdd: float | None = None,
               named: dict[str, tuple[str, float, float]] | None = None) -> Corner:
        """Resolve process and temperature; vdd defaults to the kit header's `nom_voltage` for the process.

        `named` maps sign-off corner names to (process, vdd, temp), and a match gives that name. An unknown
        process, a temperature or supply that is not a finite number, or a supply <= 0 raises KitError.
        A temperature outside TEMP_RANGE_C, or a supply past VDD_MARGIN of the kit's nom_voltage span, is
        flagged as model extrapolation.
        """
        process = str(process).upper()
        if process not in PROCESSES:
            raise KitError("unknown process %r; the kit has %s" % (process, ", ".join(PROCESSES)))
        if vdd is None:
            vdd = self.liberty_header(process).number("nom_voltage")
        temp, vdd = _finite("temperature", temp, "C"), _finite("vdd", vdd, "V")
        if vdd <= 0:
            raise KitError("vdd %g V is not positive" % vdd)

        reasons = []
        lo, hi = TEMP_RANGE_C
        if not lo <= temp <= hi:
            reasons.append("temperature %g C outside %g..%g C" % (temp, lo, hi))
        noms = self.nom_voltages()
        v_lo, v_hi = min(noms.values()) * (1 - VDD_MARGIN), max(noms.values()) * (1 + VDD_MARGIN)
        if vdd < v_lo - VDD_TOL_V or vdd > v_hi + VDD_TOL_V:
            reasons.append("vdd %g V outside %.4g..%.4g V, the kit's nom_voltage %g..%g V +-%g %%"
                           % (vdd, v_lo, v_hi, min(noms.values()), max(noms.values()), 100 * VDD_MARGIN))

        name = ("%s_%gc_%gv" % (process.lower(), temp, vdd)).replace(".", "p").replace("-", "m")
        for cname, (cproc, cvdd, ctemp) in (named or {}).items():
            if cproc.upper() == process and abs(cvdd - vdd) < 1e-9 and abs(ctemp - temp) < 1e-9:
                name = cname
                break
        return Corner(name=name, process=process, vdd=vdd, temp=temp, extrapolated=bool(reasons),
                      reasons=tuple(reasons))


def _finite(what: str, value, unit: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise KitError("%s %r is not a number" % (what, value)) from None
    if not math.isfinite(x):
        raise KitError("%s %r %s is not a finite number" % (what, value, unit))
    return x


def open_text(path: Path):
    """A Liberty or other text file for reading as UTF-8; a name ending `.gz` is read through gzip."""
    path = Path(path)
    if path.name.endswith(".gz"):
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


# what reading a missing, unreadable, damaged gzip or non-UTF-8 file raises
READ_ERRORS = (OSError, EOFError, zlib.error, UnicodeDecodeError)


def _read_error(path: Path, exc: Exception) -> str:
    if isinstance(exc, UnicodeDecodeError):
        return "%s: not UTF-8 text (byte 0x%02x)" % (path, exc.object[exc.start])
    if isinstance(exc, OSError) and exc.strerror:
        return "%s: cannot be read: %s" % (path, exc.strerror)
    return "%s: cannot be read: %s" % (path, exc)


def read_liberty_header(path: Path) -> LibertyHeader:
    """Simple attributes and unit attributes of the library group, up to its first template or cell.

    A name ending `.gz` is read through gzip; a missing, unreadable, damaged or non-UTF-8 file is a KitError
    naming it (only the part read, up to the end of the header, can show damage).
    """
    head = LibertyHeader(path=Path(path))
    text = []
    try:
        with open_text(path) as fh:
            for line in fh:
                if re.match(r"\s*(lu_table_template|power_lut_template|cell\s*\(|operating_conditions)", line):
                    break
                text.append(line)
    except READ_ERRORS as exc:
        raise KitError(_read_error(path, exc)) from None
    body = re.sub(r"/\*.*?\*/", "", "".join(text), flags=re.S)
    if "library" not in body:
        raise KitError("%s: no library group in the header" % path)
    for m in re.finditer(r"^\s*(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", body, re.M):
        head.attributes[m.group(1)] = m.group(2).strip()
    for m in re.finditer(r"^\s*(capacitive_load_unit)\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)\s*;", body, re.M):
        head.units[m.group(1)] = "%s%s" % (m.group(2), m.group(3))
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        if key in head.attributes:
            head.units[key] = head.attributes[key]
    needed = ["time_unit", "capacitive_load_unit", "voltage_unit"]
    missing = [k for k in needed if k not in head.units]
    if missing:
        raise KitError("%s: header lacks %s" % (path, ", ".join(missing)))
    return head


# netlist text
@lru_cache(maxsize=None)
def _cell_index(paths: tuple[str, ...]) -> tuple[tuple[str, str], ...]:
    out = {}
    for path in paths:
        vt = re.search(r"_28_(\w+)\.sp$", path).group(1)
        with open(path) as fh:
            for line in fh:
                if line[:7].lower() == ".subckt":
                    name = line.split()[1]
                    if not name.startswith("PM_"):
                        out[name] = vt
    return tuple(sorted(out.items()))


@lru_cache(maxsize=64)
def _subckt_text(path: str, cell: str) -> str:
    """The cell's `.subckt ... .ends` and every `PM_CELL%...` subcircuit, in file order."""
    keep, out = False, []
    prefix = "PM_%s%%" % cell
    with open(path) as fh:
        for line in fh:
            if line[:7].lower() == ".subckt":
                name = line.split()[1]
                keep = name == cell or name.startswith(prefix)
            if keep:
                out.append(line)
                if line[:5].lower() == ".ends":
                    keep = False
    text = "".join(out)
    if not re.search(r"^\.subckt\s+%s\s" % re.escape(cell), text, re.M | re.I):
        raise KitError("%s: no subcircuit %s" % (path, cell))
    return text


def _join_continuations(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def import_netlist(text: str) -> str:
    """Rename MOS instances M... -> N... and drop W=."""
    text = _join_continuations(text)
    lines = []
    for line in text.splitlines():
        if line.startswith(("M", "m")):
            line = "N" + line[1:]
            line = re.sub(r"\s[Ww]=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"
