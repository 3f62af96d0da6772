"""libngspice through ctypes, one session per worker process.

A session loads the library and the OSDI device library once and sets num_threads=1. A deck is loaded once
with ngSpice_Circ, and each point then runs alterparam, reset and tran. Vectors come back as numpy arrays.
Anything ngspice reports as an error fails the point with its message and the deck's name.
"""
from __future__ import annotations

import ctypes
import ctypes.util
import re
from pathlib import Path

import numpy as np

LIB_NAMES = ("libngspice.so.0", "libngspice.so")

# ngspice prints these for the kit's BSIM-CMG cards, and the runs are unaffected
_HARMLESS = (
    re.compile(r"unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored", re.I),
)
_ERROR = re.compile(
    r"\berror\b|singular matrix|timestep too small|too many iterations|aborted|no such vector|"
    r"could not find|unknown (subckt|model|parameter)|cannot recover",
    re.I,
)

# more time points than this mean the step control has run away (the largest characterisation run has
# about 15,000), and the point fails. ngspice calls SendData once per accepted time point, and the count
# restarts at every tran. Stopping a run at the count with `stop after N` or a halted background run left
# the session failing later runs, so a pool worker ends its own process at the count (Session.on_limit)
# and is replaced. A session with no on_limit fails the point when the run ends.
MAX_TIME_POINTS = 100_000


class NgspiceError(RuntimeError):
    """A simulation that did not give a result; the message names the deck and what ngspice said."""


class NgspiceAbort(NgspiceError):
    """ngspice asked to exit: the session in this process is no longer usable."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_library() -> str:
    """Path of libngspice; a missing library is an error naming what was searched."""
    for name in LIB_NAMES:
        try:
            ctypes.CDLL(name)
            return name
        except OSError:
            continue
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise NgspiceError("libngspice not found (searched %s and the linker path)" % ", ".join(LIB_NAMES))


_SESSION: "Session | None" = None


def session(osdi: Path | None = None) -> "Session":
    """The one session of this process (created on first use)."""
    global _SESSION
    if _SESSION is None:
        _SESSION = Session(osdi)
    elif osdi is not None and _SESSION.osdi is None:
        _SESSION.load_osdi(osdi)
    elif osdi is not None and Path(osdi) != _SESSION.osdi:
        raise NgspiceError("this process's session loaded %s; it cannot load %s too" % (_SESSION.osdi, osdi))
    return _SESSION


class Session:
    def __init__(self, osdi: Path | None = None):
        self.lines: list[str] = []
        self.aborted = False
        self.loaded = False
        self.limit = MAX_TIME_POINTS
        self.points = 0             # accepted time points of the `tran` under way (SendData calls)
        self._counting = False
        # called once, from inside the ngspice callback, when a tran passes `limit` points. The pool's
        # worker ends its process there. With None the run goes on and fails when it ends.
        self.on_limit = None
        self.gmin_recovers = False   # see _errors; set per deck by the pool (DeckJob.gmin_recovers)
        self._lib = ctypes.CDLL(find_library())
        # keep the callbacks alive as long as the library
        self._cb = (
            _SendChar(self._on_char),
            _SendStat(lambda *_: 0),
            _ControlledExit(self._on_exit),
            _SendData(self._on_data),
            _SendInitData(lambda *_: 0),
            _BGThreadRunning(lambda *_: 0),
        )
        self._lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData,
                                           _BGThreadRunning, ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_Init(*self._cb, None)
        self.version = self._version()
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        self.command("set norefvalue")
        self.osdi = None
        if osdi is not None:
            self.load_osdi(osdi)

    # callbacks
    def _on_char(self, text, _ident, _user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_data(self, _values, _count, _ident, _user):
        if self._counting:
            self.points += 1
            if self.points == self.limit + 1 and self.on_limit is not None:
                self.on_limit(self.points)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.aborted = True
        self.lines.append("stderr ngspice requested exit with status %d" % status)
        return 0

    # commands
    def _version(self) -> str:
        self.lines.clear()
        self._lib.ngSpice_Command(b"version -s")
        text = " ".join(self.lines)
        m = re.search(r"ngspice-(\d+[\w.]*)", text)
        if not m:
            raise NgspiceError("could not read the ngspice version from: %r" % text[:200])
        return m.group(1)

    def command(self, cmd: str, what: str = "") -> list[str]:
        """Run one command; return what it printed. An error line or an exit request raises."""
        if self.aborted:
            raise NgspiceAbort("ngspice session aborted earlier; this worker cannot run %s" % (what or cmd))
        self.lines.clear()
        rc = self._lib.ngSpice_Command(cmd.encode())
        out = list(self.lines)
        if self.aborted:
            raise NgspiceAbort("%s: ngspice aborted during '%s': %s" % (what, cmd, _errors(out) or out[-3:]))
        errs = _errors(out, self.gmin_recovers)
        if rc != 0 or errs:
            raise NgspiceError("%s: '%s' failed: %s" % (what or "ngspice", cmd, "; ".join(errs) or "status %d" % rc))
        return out

    def load_osdi(self, path: Path) -> None:
        path = Path(path)
        if not path.is_file():
            raise NgspiceError("OSDI library not found: %s" % path)
        self.command("osdi %s" % path, what="osdi")
        self.osdi = path

    def load_deck(self, text: str, name: str) -> None:
        """ngSpice_Circ on the deck's lines (the deck holds no analysis; points run `tran` themselves)."""
        if self.loaded:
            self.command("destroy all", what=name)
            self.command("remcirc", what=name)
            self.loaded = False
        self.lines.clear()
        lines = [ln.encode() for ln in text.splitlines()]
        if not lines or not lines[-1].strip().lower().startswith(b".end"):
            lines.append(b".end")
        arr = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        rc = self._lib.ngSpice_Circ(arr)
        out = list(self.lines)
        if self.aborted:
            raise NgspiceAbort("%s: ngspice aborted while loading the deck: %s" % (name, _errors(out) or out[-3:]))
        errs = _errors(out)
        if rc != 0 or errs:
            raise NgspiceError("%s: deck not loaded: %s" % (name, "; ".join(errs) or "status %d" % rc))
        self.loaded = True

    def run_tran(self, name: str, params: dict[str, str], tstep: str, tstop: str, tmax: str,
                 vectors: list[str]) -> dict[str, np.ndarray]:
        """alterparam each parameter, reset, tran; return the named vectors and `time`."""
        for key, value in params.items():
            self.command("alterparam %s=%s" % (key, value), what=name)
        self.command("reset", what=name)
        self.points, self._counting = 0, True
        try:
            self.command("tran %s %s 0 %s" % (tstep, tstop, tmax), what=name)
        finally:
            self._counting = False
        out = {"time": self.vector("time", name)}
        if max(len(out["time"]), self.points) > self.limit:
            self.command("destroy all", what=name)
            raise NgspiceError("%s: point limit: %d time points, above the limit of %d (step control ran away)"
                               % (name, max(len(out["time"]), self.points), self.limit))
        for vec in vectors:
            out[vec] = self.vector(vec, name)
        self.command("destroy all", what=name)
        return out

    def vector(self, vec: str, name: str = "") -> np.ndarray:
        info = self._lib.ngGet_Vec_Info(vec.encode())
        if not info:
            raise NgspiceError("%s: no vector '%s' in plot %s" % (name, vec, self._lib.ngSpice_CurPlot().decode()))
        n = info.contents.v_length
        if n <= 0 or not info.contents.v_realdata:
            raise NgspiceError("%s: vector '%s' is empty or not real" % (name, vec))
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(n,)).copy()

    def complex_vector(self, vec: str, name: str = "") -> np.ndarray:
        """A vector of an `.ac` plot as complex numbers (a real vector, such as `frequency`, comes back with
        zero imaginary parts)."""
        info = self._lib.ngGet_Vec_Info(vec.encode())
        if not info:
            raise NgspiceError("%s: no vector '%s' in plot %s" % (name, vec, self._lib.ngSpice_CurPlot().decode()))
        n = info.contents.v_length
        if n <= 0:
            raise NgspiceError("%s: vector '%s' is empty" % (name, vec))
        if info.contents.v_compdata:
            pairs = np.ctypeslib.as_array(ctypes.cast(info.contents.v_compdata, ctypes.POINTER(ctypes.c_double)),
                                          shape=(n, 2)).copy()
            return pairs[:, 0] + 1j * pairs[:, 1]
        if info.contents.v_realdata:
            return np.ctypeslib.as_array(info.contents.v_realdata, shape=(n,)).astype(complex)
        raise NgspiceError("%s: vector '%s' holds no data" % (name, vec))


_SINGULAR_WARNING = re.compile(r"^warning: singular matrix", re.I)
_GMIN_DONE = re.compile(r"dynamic gmin stepping completed", re.I)


def _errors(lines: list[str], gmin_recovers: bool = False) -> list[str]:
    """Error lines, each with the line after it (ngspice names the element on the next line). With
    `gmin_recovers`, a "Warning: singular matrix" of the operating point that ngspice's dynamic gmin stepping
    then completed is no error (the clock bench's decks: the op converges, and the transient runs)."""
    texts = [ln.split(" ", 1)[1] if ln.startswith(("stdout ", "stderr ")) else ln for ln in lines]
    recovered = gmin_recovers and any(_GMIN_DONE.search(t) for t in texts)
    bad = []
    for k, text in enumerate(texts):
        if any(p.search(text) for p in _HARMLESS) or not _ERROR.search(text):
            continue
        if recovered and _SINGULAR_WARNING.search(text.strip()):
            continue
        nxt = texts[k + 1].strip() if k + 1 < len(texts) else ""
        bad.append((text.strip() + (" " + nxt if nxt else "")).strip())
    return bad
