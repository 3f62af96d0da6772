"""The transistor clock bench: the flat net, its reduced models and the lumped control between the ICG and the flops.

Times are in ps, capacitances in fF and voltages in V. SPICE values are written in SI units.
"""
from __future__ import annotations

import csv
import io
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bounds
from .circuit import Net
from .fileio import write_atomic
from .nets.case import HASHED, check_case_files
from .playback import (DRIVER_CELL, DRIVER_PIN, EDGES, PlaybackError, compare, format_table, ratio, read_case,
                       subckt_ports, tmax_ps, worst)
from .sim import cache as cache_mod
from .sim import measure
from .sim.pool import DeckJob, Point
from .spice import core_node, spice_node
from .units import PS, s_to_ps, spice_ff, spice_ps, spice_si

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "decks" / "clock_bench.sp"
FLAT, LUMPED = "flat", "lumped"                 # labels of the reference and of the control
KINDS = (FLAT, "model", LUMPED)                 # deck kinds, for the cache counts
T_RISE_PS = 50.0          # CLK stays low this long so that the ICG latch, transparent while CLK is low, takes ENA
# settle time after each ramp, in units of the net's own time constant R_th C_tot (the driver's Thevenin
# resistance at the corner and slew, times the net's capacitance with every sink's pin and cload). At ss_hot the
# flat GCLK and sink pins of ht4 and br4 came within 1 % of the rail 3.0 to 4.65 of these after CLK began to
# move. A point that needs longer fails the flat settle check instead of being measured early.
SETTLE_TAUS = 6.0
SETTLE_SHARE = 0.01       # settled: within 1 % of the swing
SAME_Y_REL = 1e-6         # two realised models whose Y(s) agree this well are one model, played once
T_END_TOL_PS = 1e-3       # ngspice's last time point may fall short of t_stop by rounding
SLEW_CHECK_PS = 1e-3      # CLK's measured 10-90 % time against the point's slew
TIE_OHM = 1e-3            # sink pin to GCLK in the lumped control, because ngspice refuses a 0 ohm resistor
# ngspice 45's own defaults (its `option` command on a deck without .options), written into every deck so
# that the noise check tightens stated values
TOLERANCES = (("reltol", 1e-3), ("abstol", 1e-12), ("vntol", 1e-6), ("chgtol", 1e-14))
TIGHTEN = 10.0
NOISE_SHARE = bounds.NOISE_SHARE
# sink inputs held at a fixed level
HELD = {"D": "0", "SE": "0", "SI": "0", "RESETN": "VDD", "SETN": "VDD"}
OUTPUTS = ("Q", "QN")
SUPPLIES = ("VSS", "VDD")
DRIVER_PORTS = {"VSS": "VSS", "VDD": "VDD", "ENA": "ena", "SE": "se", "CLK": "clk"}   # GCLK: the net's driver pin
_LABEL = re.compile(r"^[A-Za-z0-9_-]+$")


class BenchError(RuntimeError):
    """A bench that cannot give its figures: a failed flat run, a failed run of any deck, a harness fault."""


def lumped_subckt(net: Net, name: str) -> str:
    """The lumped control: the net's total capacitance in one capacitor at the driver pin, each sink pin tied
    to it through TIE_OHM. The ports are the net's (driver pin, then sink pins)."""
    if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
        raise PlaybackError("lumped subcircuit name %r is no SPICE subcircuit name" % name)
    if not net.sinks:
        raise PlaybackError("net %s has no sinks: no lumped control" % net.name)
    total = net.total_cap_ff()
    if not (math.isfinite(total) and total > 0):
        raise PlaybackError("net %s: total capacitance %r fF; the lumped control needs a positive one"
                            % (net.name, total))
    drv = spice_node(net.driver)
    sinks = [spice_node(s.node) for s in net.sinks]
    lines = ["* %s: lumped control of net %s written by wirereduce (wirereduce/bench.py)" % (name, net.name),
             "* the net's total capacitance %r fF in one capacitor at %s; each sink pin tied to it through %g ohm"
             % (total, net.driver, TIE_OHM),
             ".subckt %s %s" % (name, " ".join([drv] + sinks)),
             "CLUMP %s 0 %s" % (drv, spice_si(total, "C"))]
    lines += ["RTIE%d %s %s %r" % (k, drv, s, TIE_OHM) for k, s in enumerate(sinks)]
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def write_lumped(case_dir: Path, models_dir: Path) -> tuple[Path, str]:
    """Write the case's lumped control to MODELS/lumped.sp and return (file, subcircuit name)."""
    net, _ = read_case(case_dir)
    name = "%s_lumped" % net.name
    path = Path(models_dir) / "lumped.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, lumped_subckt(net, name))
    return path, name


def measurement_version() -> str:
    """Cache-key version of the code that lays out and measures the bench runs."""
    from . import playback
    return playback.measurement_version(__file__)


def job_name(case: str, label: str, corner_name: str) -> str:
    return "bench.%s.%s.%s" % (case, label, corner_name)


def job_meta(name: str) -> tuple[str, str, str]:
    """(case, label, corner) of a bench job's name."""
    parts = name.split(".")
    if len(parts) != 4 or parts[0] != "bench":
        raise BenchError("job %r is no bench job (bench.CASE.LABEL.CORNER)" % name)
    return parts[1], parts[2], parts[3]


def deck_kind(label: str) -> str:
    return FLAT if label in (FLAT, FLAT + "-tight") else LUMPED if label == LUMPED else "model"


def window(slew_ps: float, th: measure.Thresholds, settle_ps: float) -> dict:
    """t_rise, t_fall, t_stop and the full-swing ramp time (ps) of a point at `slew_ps` whose net settles
    within `settle_ps` of each ramp's end."""
    ramp = measure.full_ramp(slew_ps, th, rising=True)
    if ramp != measure.full_ramp(slew_ps, th, rising=False):
        raise PlaybackError("rise and fall slew thresholds differ; the deck's ramp takes one")
    if isinstance(settle_ps, bool) or not isinstance(settle_ps, (int, float)) or not settle_ps > 0 \
            or not math.isfinite(settle_ps):
        raise PlaybackError("settle time %r ps is not a positive number" % (settle_ps,))
    t_fall = T_RISE_PS + ramp + settle_ps
    return {"ramp": ramp, "t_rise": T_RISE_PS, "t_fall": t_fall, "t_stop": t_fall + ramp + settle_ps,
            "settle": settle_ps}


def time_constant_ps(net: Net, corner_name: str, slew_ps: float, cload_ff: float, lib_dir: Path | None = None) -> float:
    """R_th C_tot (ps): the driver's larger Thevenin resistance of the two edges at `slew_ps`, times the net's
    capacitance with each sink's larger pin capacitance and `cload_ff` at every sink pin."""
    from .libread import library_path, pin_capacitance
    from .playback import LIB_DIR, thevenin_kohm
    lib_dir = LIB_DIR if lib_dir is None else lib_dir
    r_th = max(thevenin_kohm(corner_name, e, slew_ps, lib_dir) for e in EDGES)
    pins = sum(max(pin_capacitance(library_path(corner_name, s.cell, lib_dir), s.cell, s.pin).values())
               for s in net.sinks)
    return r_th * (net.total_cap_ff() + pins + cload_ff * len(net.sinks))


def _points(points) -> list[tuple[float, float]]:
    out = []
    for p in points:
        if not (isinstance(p, (tuple, list)) and len(p) == 2):
            raise PlaybackError("a point is (slew_ps, cload_ff), not %r" % (p,))
        s, c = p
        for what, v, zero in (("slew (ps)", s, False), ("cload (fF)", c, True)):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0 \
                    or (v == 0 and not zero):
                raise PlaybackError("%s %r is not a %s number" % (what, v, "non-negative" if zero else "positive"))
        out.append((float(s), float(c)))
    if not out:
        raise PlaybackError("no point given")
    if len(set(out)) != len(out):
        raise PlaybackError("a point is given twice: %s" % out)
    return out


def sink_lines(net: Net, kit) -> list[str]:
    """One instance line per sink. A port that is not the clock pin, a supply, a held input or an output
    raises PlaybackError."""
    lines = []
    for k, s in enumerate(net.sinks):
        conns = []
        for port in kit.ports(s.cell):
            if port in SUPPLIES:
                conns.append(port)
            elif port == s.pin:
                conns.append(spice_node(s.node))
            elif port in HELD:
                conns.append(HELD[port])
            elif port in OUTPUTS:
                conns.append("sink%d_%s" % (k, port))
            else:
                raise PlaybackError("sink %s (%s): port %s is neither its clock pin %s, a supply, a held input "
                                    "(%s) nor an output (%s)" % (s.instance, s.cell, port, s.pin,
                                                                 ", ".join(HELD), ", ".join(OUTPUTS)))
        lines.append("XSINK%d %s %s" % (k, " ".join(conns), s.cell))
    return lines


def flat_copy(case_dir: Path, net: Net, folder: Path) -> tuple[Path, str]:
    """Copy the case's net.sp to FOLDER/flat.sp with its subcircuit renamed NET_flat."""
    # ngspice takes a node that shares a subcircuit's name for that subcircuit on every instance line ("too few
    # nodes"). The cases' nets are named clk and the kit's parasitic cell netlists have a node CLK.
    src = Path(case_dir) / "net.sp"
    name = "%s_flat" % net.name
    text, n = re.subn(r"^(\.subckt|\.ends)(\s+)%s\b" % re.escape(net.name), r"\1\2%s" % name, src.read_text(),
                      flags=re.M | re.I)
    if n != 2:
        raise PlaybackError("%s: %d .subckt/.ends lines of %s, not 2" % (src, n, net.name))
    path = Path(folder) / "flat.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    # keep paths out of the header, because the cache key hashes these bytes and a copied tree must hit the cache
    header = "* net.sp of case %s with its subcircuit %s renamed %s (wirereduce/bench.py, flat_copy)\n" % (
        Path(case_dir).name, net.name, name)
    if not path.is_file() or path.read_text() != header + text:
        write_atomic(path, header + text)
    return path, name


def _tolerance_text(tight: bool) -> str:
    return "".join(" %s=%r" % (k, v / TIGHTEN if tight else v) for k, v in TOLERANCES)


def signoff_env(error=None) -> tuple[str, Path, Path]:
    """(corner, header, netlist) from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.

    An unset variable or a missing file raises `error` (BenchError by default) naming the variable."""
    error = error or BenchError
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise error("--signoff: SIGNOFF_CORNER is not set (signoff sets it for a [[bench]] command)")
    files = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(var)
        if not value or not Path(value).is_file():
            raise error("--signoff: %s is %s" % (var, "not set" if not value else "no file: %s" % value))
        files.append(Path(value))
    return corner, files[0], files[1]


def signoff_header(path: Path, corner) -> Path:
    """The sign-off's corner header ($SIGNOFF_HEADER), checked to state this corner's .temp and .param vdd."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise BenchError("sign-off header %s not read: %s" % (path, exc)) from None
    temp = re.search(r"^\s*\.temp\s+([-+\d.eE]+)\s*$", text, re.M | re.I)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", text, re.M | re.I)
    if not temp or not vdd:
        raise BenchError("sign-off header %s: no .temp or no .param vdd line" % path)
    if abs(float(temp.group(1)) - corner.temp) > 1e-9 or abs(float(vdd.group(1)) - corner.vdd) > 1e-9:
        raise BenchError("sign-off header %s: %s C, %s V; the bench's corner %s is %g C, %g V"
                         % (path, temp.group(1), vdd.group(1), corner.name, corner.temp, corner.vdd))
    return path


def bench_jobs(case_dir: Path, models: dict, corner, points, build: Path = ROOT / "build",
               kit_name: str = "asap7", tight: bool = False, signoff: tuple[Path, Path] | None = None
               ) -> list[DeckJob]:
    """One deck job per (case, label), with a point per (slew_ps, cload_ff) pair.

    `models` maps a label to (subcircuit file, subcircuit name), and "flat" to None for the case's net.sp.
    With `tight` the flat deck runs with its four tolerances ten times tighter (the noise check, labelled
    flat-tight). With `signoff` (header, netlist) the deck includes the sign-off's corner header in place of
    the kit models and .temp, and the sign-off's driver netlist in place of the kit's."""
    from .char.arcs import SOLVERS
    from .char.characterise import thresholds
    from .kit import get_kit

    case_dir = Path(case_dir).resolve()
    case = case_dir.name
    if not _LABEL.match(case):
        raise PlaybackError("case folder %s: its name is not letters, digits, '_' and '-'" % case_dir)
    pts = _points(points)
    if not models:
        raise PlaybackError("no model to play back")
    if tight and set(models) != {FLAT}:
        raise PlaybackError("the tighter-tolerance run is of the flat net only, not %s" % ", ".join(models))

    # case, kit and cell netlists
    net, _info = read_case(case_dir)
    kit = get_kit(kit_name)
    th = thresholds(kit.liberty_header(corner.process))
    models_path, osdi = kit.model_path(corner.process), kit.osdi_path()
    cell_dir = Path(build).resolve() / "kit" / "asap7"
    cells = [DRIVER_CELL] + list(dict.fromkeys(s.cell for s in net.sinks))
    netlists = [kit.write_cell(c, cell_dir) for c in cells]
    if signoff is not None:
        header, driver_netlist = signoff_header(signoff[0], corner), Path(signoff[1])
        if not driver_netlist.is_file():
            raise BenchError("sign-off netlist %s missing" % driver_netlist)
        netlists[0] = driver_netlist
        corner_lines = ".include %s" % header
    else:
        corner_lines = ".temp %s\n.include %s" % (corner.temp, models_path)

    # ports of the driver and sinks
    driver_ports = kit.ports(DRIVER_CELL)
    if sorted(driver_ports) != sorted(list(DRIVER_PORTS) + [DRIVER_PIN]):
        raise PlaybackError("%s: ports %s, not %s" % (DRIVER_CELL, " ".join(driver_ports),
                                                      " ".join(list(DRIVER_PORTS) + [DRIVER_PIN])))
    driver_node = spice_node(net.driver)
    sink_nodes = [spice_node(s.node) for s in net.sinks]
    sinks = sink_lines(net, kit)

    corner_key = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    from .playback import _ngspice_version
    version, code = _ngspice_version(), measurement_version()
    template = DECK.read_text()

    def deck(label, kind, sub_file, sub_name, solver):
        return template.format(
            net=net.name, label=label, kind=kind, subckt=sub_name, driver_cell=DRIVER_CELL, n_sinks=len(net.sinks),
            sink_list=", ".join("%s %s (%s %s)" % (n, s.instance, s.cell, s.pin)
                                for n, s in zip(sink_nodes, net.sinks)),
            ramp_per_slew=repr(measure.full_ramp(1.0, th, rising=True)),
            vdd=corner.vdd, t_rise=spice_ps(T_RISE_PS), corner_lines=corner_lines,
            cell_includes="\n".join(".include %s" % p for p in netlists), subckt_file=sub_file,
            solver=solver, solver_note=SOLVERS[solver], tolerances=_tolerance_text(tight),
            driver_conns=" ".join(DRIVER_PORTS.get(p, driver_node) for p in driver_ports),
            port_nodes=" ".join([driver_node] + sink_nodes), sinks="\n".join(sinks),
            sink_loads="\n".join("CLOAD%d %s 0 {cload}" % (k, n) for k, n in enumerate(sink_nodes)))

    # a model's subcircuit name must be no word of the deck or of the cell netlists it includes, because
    # ngspice would read a node of that name on an instance line as the subcircuit.
    taken = {w.lower() for p in netlists for w in p.read_text().split()}
    taken |= {w.lower() for w in deck("x", "x", "x", "x", "klu").split() if not w.startswith(("{", "'"))}
    taken -= {"x"}

    jobs = []
    for label, model in models.items():
        if not isinstance(label, str) or not _LABEL.match(label) or label == FLAT + "-tight":
            raise PlaybackError("model label %r is not letters, digits, '_' and '-'" % (label,))
        given = isinstance(model, (tuple, list)) and len(model) == 2
        if label == FLAT:
            if model is not None:
                raise PlaybackError("label flat plays %s (subcircuit %s), not %r" % (case_dir / "net.sp", net.name,
                                                                                  model))
            sub_file, sub_name = flat_copy(case_dir, net, Path(build).resolve() / "bench" / case)
        else:
            if not given:
                raise PlaybackError("model %s: give (subcircuit file, subcircuit name), not %r" % (label, model))
            sub_file, sub_name = Path(model[0]).resolve(), str(model[1])
        if sub_name.lower() in taken:
            raise PlaybackError("%s: subcircuit name %s is also a word of the bench deck or of a cell netlist it "
                                "includes; ngspice would read an instance's node of that name as the subcircuit"
                                % (sub_file, sub_name))
        ports = subckt_ports(sub_file, sub_name)
        if [p.lower() for p in ports] != [n.lower() for n in [driver_node] + sink_nodes]:
            raise PlaybackError("%s: subcircuit %s has ports %s, not the net's %s (driver pin, then sink pins)"
                                % (sub_file, sub_name, " ".join(ports), " ".join([driver_node] + sink_nodes)))
        name_label = FLAT + "-tight" if tight else label
        kind = deck_kind(name_label)
        text = deck(name_label, kind, sub_file, sub_name, "klu")
        job = DeckJob(name=job_name(case, name_label, corner.name), text=text,
                      measure="wirereduce.bench:measure_bench", osdi=str(osdi), gmin_recovers=True,
                      retry_text=deck(name_label, kind, sub_file, sub_name, "sparse"))
        digest = cache_mod.deck_digest(text, sub_file.parent, files=(osdi,))
        is_flat = kind == FLAT

        for slew, c in pts:
            w = window(slew, th, SETTLE_TAUS * time_constant_ps(net, corner.name, slew, c))
            step = tmax_ps(slew)
            params = {"slew": spice_ps(slew), "cload": spice_ff(c), "t_rise": spice_ps(w["t_rise"]),
                      "t_fall": spice_ps(w["t_fall"])}
            spec = {"slew_ps": slew, "cload_ff": c, "vdd": corner.vdd, "flat": is_flat,
                    "t_rise": w["t_rise"] * PS, "t_fall": w["t_fall"] * PS, "t_stop": w["t_stop"] * PS,
                    "thresholds": th.__dict__, "clk": "clk", "driver": [driver_node, driver_node.lower()],
                    "sinks": [[n, n.lower()] for n in sink_nodes]}
            fields = (("unmeasured", "unmeasured_gclk") if not is_flat else
                      tuple("%s_%s_%s" % (f, e, n) for e in EDGES for n in [driver_node] + sink_nodes
                            for f in ("d", "s", "w") if not (f == "w" and n == driver_node)))
            pt = Point(params=params, tran=(spice_ps(step), spice_ps(w["t_stop"]), spice_ps(step)),
                       vectors=["clk", driver_node.lower()] + [n.lower() for n in sink_nodes], spec=spec,
                       fields=fields)
            pt.key = cache_mod.point_key(digest, params, corner_key, version, th.__dict__, code,
                                         analysis={"tran": list(pt.tran), "vectors": pt.vectors, "spec": spec})
            job.points.append(pt)
        jobs.append(job)
    return jobs


def _checked_vectors(vecs: dict, spec: dict) -> tuple[np.ndarray, dict]:
    """The vectors as float arrays. A missing, short or non-finite one raises MeasureError."""
    if "time" not in vecs:
        raise measure.MeasureError("no time vector")
    t = np.asarray(vecs["time"], dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time vector: fewer than two points, NaN, or not strictly increasing")
    names = [spec["clk"], spec["driver"][1]] + [v for _n, v in spec["sinks"]]
    out = {}
    for name in names:
        if name not in vecs:
            raise measure.MeasureError("no vector %s" % name)
        v = np.asarray(vecs[name], dtype=float)
        if v.shape != t.shape:
            raise measure.MeasureError("vector %s: %s points, time has %s" % (name, v.shape, t.shape))
        if not np.all(np.isfinite(v)):
            raise measure.MeasureError("vector %s holds NaN or infinity" % name)
        out[name] = v
    return t, out


def _cut(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples of [t0, t1] (t1 the window's end: a crossing after it is no crossing of this edge)."""
    keep = (t >= t0) & (t <= t1)
    return t[keep], v[keep]


def measure_bench(vecs: dict, spec: dict) -> dict:
    """Figures of one run (ps): `d_EDGE_PIN` and `s_EDGE_PIN` at GCLK and the sinks, `w_EDGE_PIN` at the
    sinks, and in a model run the counts `unmeasured` and `unmeasured_gclk`.

    In a flat run every pin must cross and settle. A model pin that does not cross in its window is counted."""
    th = measure.Thresholds(**spec["thresholds"])
    vdd, flat = spec["vdd"], spec["flat"]

    # run length and CLK slew
    t, v = _checked_vectors(vecs, spec)
    if t[-1] < spec["t_stop"] - T_END_TOL_PS * PS:
        raise measure.MeasureError("the run ended at %.6g s, before t_stop %.6g s" % (t[-1], spec["t_stop"]))
    clk = v[spec["clk"]]
    clk_slew = s_to_ps(measure.slew(t, clk, vdd, True, 0.0, th, "CLK ramp"))
    if abs(clk_slew - spec["slew_ps"]) > SLEW_CHECK_PS:
        raise measure.MeasureError("CLK: 10-90 %% time %.6g ps, not the point's slew %.6g ps"
                                   % (clk_slew, spec["slew_ps"]))
    drv_name, drv_vec = spec["driver"]
    windows = {"rise": (spec["t_rise"], spec["t_fall"]), "fall": (spec["t_fall"], spec["t_stop"])}
    out: dict = {}
    unmeasured = unmeasured_gclk = 0

    # delay, slew and wire delay per edge
    for edge in EDGES:
        rising = edge == "rise"
        t0, t1 = windows[edge]
        tw, clk_w = _cut(t, clk, t0, t1)
        if len(tw) < 2:
            raise measure.MeasureError("the %s window %.6g..%.6g s holds fewer than two time points" % (edge, t0, t1))

        def figures(name, vec, what):
            _, x = _cut(t, v[vec], t0, t1)
            d = measure.delay(tw, clk_w, x, vdd, rising, rising, t0, th, "%s %s delay" % (what, edge))
            s = measure.slew(tw, x, vdd, rising, t0, th, "%s %s slew" % (what, edge))
            return s_to_ps(d), s_to_ps(s), x

        try:
            d, s, gclk_w = figures(drv_name, drv_vec, "GCLK")
            out["d_%s_%s" % (edge, drv_name)], out["s_%s_%s" % (edge, drv_name)] = d, s
        except measure.MeasureError:
            if flat:
                raise
            unmeasured_gclk += 1
            gclk_w = None
        for name, vec in spec["sinks"]:
            try:
                d, s, x = figures(name, vec, name)
            except measure.MeasureError:
                if flat:
                    raise
                unmeasured += 1
                continue
            out["d_%s_%s" % (edge, name)], out["s_%s_%s" % (edge, name)] = d, s
            if gclk_w is None:
                continue
            try:
                wd = measure.delay(tw, gclk_w, x, vdd, rising, rising, t0, th, "%s %s wire delay" % (name, edge))
            except measure.MeasureError:
                if flat:
                    raise
                continue
            out["w_%s_%s" % (edge, name)] = s_to_ps(wd)

    # flat settle check
    if flat:
        tol = SETTLE_SHARE * vdd
        for name, vec in [spec["driver"]] + [tuple(p) for p in spec["sinks"]]:
            for at, target, what in ((spec["t_rise"], 0.0, "before the rise edge"),
                                     (spec["t_fall"], vdd, "before the fall edge"),
                                     (spec["t_stop"], 0.0, "at the end of the run")):
                measure.settled(t, v[vec], min(at, float(t[-1])), target, tol, "%s %s" % (name, what))
    else:
        out["unmeasured"] = unmeasured
        out["unmeasured_gclk"] = unmeasured_gclk
    return out


def bench_rows(job: DeckJob, results: list) -> list[dict]:
    """One row per (pin, edge, point) of a finished job, for GCLK (role driver) and every sink (role sink).

    An unmeasured model sink-edge has None figures. A point that failed or did not run raises BenchError."""
    case, label, corner = job_meta(job.name)
    if len(results) != len(job.points):
        raise BenchError("%s: %d results for %d points" % (job.name, len(results), len(job.points)))
    failed = ["point %d: %s" % (i, r.error if r is not None else "not run")
              for i, r in enumerate(results) if r is None or not r.ok]
    if failed:
        raise BenchError("%s: %d of %d points failed: %s" % (job.name, len(failed), len(results),
                                                             "; ".join(failed[:5])))
    rows = []
    for pt, r in zip(job.points, results):
        f = r.figures
        pins = [(pt.spec["driver"][0], "driver")] + [(n, "sink") for n, _v in pt.spec["sinks"]]
        for e in EDGES:
            for name, role in pins:
                d, s = f.get("d_%s_%s" % (e, name)), f.get("s_%s_%s" % (e, name))
                if (d is None) != (s is None):
                    raise BenchError("%s: %s %s has a delay or a slew but not both" % (job.name, name, e))
                if d is None and pt.spec["flat"]:
                    raise BenchError("%s: flat run without %s %s figures" % (job.name, name, e))
                rows.append({"case": case, "model": label, "kind": deck_kind(label), "corner": corner,
                             "sink": core_node(name), "role": role, "edge": e, "slew_ps": pt.spec["slew_ps"],
                             "cload_ff": pt.spec["cload_ff"], "delay_ps": d, "pin_slew_ps": s,
                             "wire_delay_ps": f.get("w_%s_%s" % (e, name)), "measured": d is not None})
    return rows


_POINT = ("case", "corner", "sink", "edge", "slew_ps", "cload_ff")


def compare_bench(flat_rows: list[dict], model_rows: list[dict]) -> tuple[list[dict], list[dict]]:
    """The model's measured sink rows compared with the flat sink rows, and apart from them the flat rows
    whose model sink-edge is unmeasured."""
    flat = [r for r in flat_rows if r["role"] == "sink"]
    model = [r for r in model_rows if r["role"] == "sink"]
    if any(not r["measured"] for r in flat):
        r = next(r for r in flat if not r["measured"])
        raise BenchError("flat row without figures: %s" % {k: r[k] for k in _POINT})
    measured = {tuple(r[k] for k in _POINT) for r in model if r["measured"]}
    kept = [r for r in flat if tuple(r[k] for k in _POINT) in measured]
    missing = [r for r in flat if tuple(r[k] for k in _POINT) not in measured]
    if not kept:
        return [], missing
    return compare(kept, [r for r in model if r["measured"]]), missing


def _key(case, sink, edge, slew, cload) -> tuple:
    return (str(case), str(sink), str(edge), float(slew), float(cload))


def expected_sink_edges(case_dirs, points) -> list[tuple]:
    """(case, sink, edge, slew_ps, cload_ff) of every sink, edge and point of the cases: what a caller
    without a split passes as `expected`."""
    out = []
    for case_dir in case_dirs:
        net, _ = read_case(case_dir)
        for slew, c in _points(points):
            for s in net.sinks:
                for e in EDGES:
                    out.append(_key(Path(case_dir).name, s.node, e, slew, c))
    return out


def accepted(outcome) -> bool:
    """True for a model that counts: written (passive and realised) and reduced (k <= n/4)."""
    return bool(outcome is not None and not outcome.failed and outcome.written
                and outcome.figures.get("unreduced") is False)


def unmeasured_count(expected, compared_rows: list[dict]) -> int:
    """The expected sink-edges without both a delay and a slew ratio in `compared_rows` (rows of accepted
    models only). A compared sink-edge that is not expected, or an expected one given twice, raises BenchError."""
    want = [_key(*k) for k in expected]
    if len(set(want)) != len(want):
        raise BenchError("the expected sink-edges name one twice")
    want_set = set(want)
    have: dict = {}
    for r in compared_rows:
        k = _key(r["case"], r["sink"], r["edge"], r["slew_ps"], r["cload_ff"])
        if k not in want_set:
            raise BenchError("compared %s %s is not an expected sink-edge: %s" % (r["model"], r["figure"], k))
        have.setdefault(k, set()).add(r["figure"])
    return sum(1 for k in want if have.get(k, set()) != {"delay", "slew"})


def _worst_error(rows: list[dict]) -> dict:
    """The rows of the largest |error| (ps) and of the largest |error| / |flat| (%), the first on a tie."""
    big_ps = big_pct = None
    for r in rows:
        if big_ps is None or abs(r["error_ps"]) > abs(big_ps["error_ps"]):
            big_ps = r
        if r["flat_ps"] != 0:
            pct = 100.0 * abs(r["error_ps"]) / abs(r["flat_ps"])
            if big_pct is None or pct > big_pct[0]:
                big_pct = (pct, r)
    return {"ps": big_ps, "pct": big_pct}


def _where(r: dict) -> str:
    return "%s %s %s %s %s slew %g ps cload %g fF" % (r["case"], r["model"], r["sink"], r["edge"], r["figure"],
                                                      r["slew_ps"], r["cload_ff"])


def wire_compare(flat_rows: list[dict], model_rows: list[dict]) -> list[dict]:
    """The wire part (GCLK 50 % to sink pin 50 %) of a model's runs against the flat runs', as compared rows
    of figure "wire"; a sink-edge the model did not measure is left out."""
    def wires(rows):
        gclk = {(r["case"], r["edge"], r["slew_ps"], r["cload_ff"]): r["delay_ps"]
                for r in rows if r["role"] == "driver" and r["measured"]}
        out = {}
        for r in rows:
            key = (r["case"], r["edge"], r["slew_ps"], r["cload_ff"])
            if r["role"] == "sink" and r["measured"] and key in gclk:
                out[key[:2] + (r["sink"],) + key[2:]] = (r, r["delay_ps"] - gclk[key])
        return out
    flat, model = wires(flat_rows), wires(model_rows)
    got = []
    for key, (r, value) in model.items():
        if key not in flat:
            continue
        reference = flat[key][1]
        got.append(dict({k: r[k] for k in ("case", "model", "sink", "edge", "slew_ps", "cload_ff")}, figure="wire",
                        flat_ps=reference, model_ps=value, **ratio(reference, value)))
    return got


def _least_of_worst(rows: list[dict]) -> tuple[dict, dict]:
    """Per case the row of its worst ratio, and of those the least: ({case: row}, the least row); the first
    case in the rows' order on a tie."""
    per_case: dict = {}
    for r in rows:
        per_case.setdefault(r["case"], []).append(r)
    each = {case: worst(mine) for case, mine in per_case.items()}
    least = None
    for row in each.values():
        if least is None or row["ratio"] < least["ratio"]:
            least = row
    return each, least


def summary(compared: dict, outcomes: dict, expected, flat_rows: list[dict], lumped_rows: list[dict] | None,
            wires: dict | None = None) -> dict:
    """The bench figures (name -> number) and their `where` lines (name -> text).

    `compared` maps a method to the compared rows of its models over every case, and `outcomes` maps a method
    to {case: build Outcome}. Rows of a model that is not accepted are left out of its ratio. `wires` maps a
    method (and "lumped") to its wire_compare rows. The control's ratio and the wire delay are the least over
    the cases of each case's own figure, so that every net must show on its own that the bound can tell."""
    figs: dict = {}
    where: dict = {}
    for method in sorted(set(compared) | set(outcomes)):
        ok_cases = {c for c, oc in outcomes.get(method, {}).items() if accepted(oc)}
        rows = [r for r in compared.get(method, []) if r["case"] in ok_cases]
        figs["%s_unmeasured" % method] = unmeasured_count(expected, rows)
        figs["%s_compared" % method] = len(rows)
        if rows:
            w = worst(rows)
            figs["%s_ratio" % method] = w["ratio"]
            where["%s_ratio" % method] = _where(w)
            big = _worst_error(rows)
            figs["%s_worst_error_ps" % method] = big["ps"]["error_ps"]
            where["%s_worst_error_ps" % method] = _where(big["ps"])
            if big["pct"] is not None:
                figs["%s_worst_error_pct" % method] = big["pct"][0]
                where["%s_worst_error_pct" % method] = _where(big["pct"][1])

    # lumped control, each net on its own
    if lumped_rows:
        each, least = _least_of_worst(lumped_rows)
        figs["lumped_ratio"] = least["ratio"]
        where["lumped_ratio"] = _where(least)
        for case, row in each.items():
            figs["lumped_ratio_%s" % case] = row["ratio"]

    # wire part, GCLK to sink pin
    for method, rows in sorted((wires or {}).items()):
        if not rows:
            continue
        if method == LUMPED:
            each, least = _least_of_worst(rows)
            figs["lumped_wire_ratio"] = least["ratio"]
            where["lumped_wire_ratio"] = _where(least)
            for case, row in each.items():
                figs["lumped_wire_ratio_%s" % case] = row["ratio"]
        else:
            w = worst(rows)
            figs["%s_wire_ratio" % method] = w["ratio"]
            where["%s_wire_ratio" % method] = _where(w)

    # flat wire delay and floor share
    sinks = [r for r in flat_rows if r["role"] == "sink"]
    if sinks:
        wires = [r for r in sinks if r["wire_delay_ps"] is not None]
        if len(wires) != len(sinks):
            raise BenchError("a flat sink row lacks its wire delay")
        largest: dict = {}
        for r in wires:
            if r["case"] not in largest or r["wire_delay_ps"] > largest[r["case"]]["wire_delay_ps"]:
                largest[r["case"]] = r
        w = min(largest.values(), key=lambda r: r["wire_delay_ps"])
        figs["wire_delay_ps"] = w["wire_delay_ps"]
        where["wire_delay_ps"] = "%s %s %s slew %g ps cload %g fF" % (w["case"], w["sink"], w["edge"], w["slew_ps"],
                                                                     w["cload_ff"])
        for case, r in largest.items():
            figs["wire_delay_ps_%s" % case] = r["wire_delay_ps"]
        values = [r[c] for r in sinks for c in ("delay_ps", "pin_slew_ps")]
        figs["floor_share"] = sum(1 for x in values if ratio(x, x)["floor"]) / len(values)
        figs["points"] = len({(r["case"], r["slew_ps"], r["cload_ff"]) for r in sinks})
    return {"figures": figs, "where": where}


def noise_check(flat: dict, tight: dict) -> dict:
    """sim_noise_ratio of one flat point, the largest |tight - flat| / (NOISE_SHARE x max(0.05 |flat|, 2 ps))
    over its delay and slew figures, with where it was found.

    The two runs must give the same figures. No figure, or a NaN, raises BenchError."""
    names = sorted(k for k in flat if k[:2] in ("d_", "s_", "w_"))
    if not names:
        raise BenchError("noise check: the flat run gives no delay or slew")
    other = sorted(k for k in tight if k[:2] in ("d_", "s_", "w_"))
    if names != other:
        raise BenchError("noise check: the runs give different figures: %s"
                         % ", ".join(sorted(set(names) ^ set(other))[:5]))
    best = None
    for k in names:
        try:
            r = ratio(flat[k], tight[k])
        except PlaybackError as exc:
            raise BenchError("noise check %s: %s" % (k, exc)) from None
        x = abs(r["error_ps"]) / (NOISE_SHARE * r["bound_ps"])
        if best is None or x > best[0]:
            best = (x, k, r["error_ps"])
    return {"sim_noise_ratio": best[0], "where": best[1], "error_ps": best[2]}


CSV_COLUMNS = ("case", "corner", "model", "kind", "sink", "role", "edge", "slew_ps", "cload_ff", "measured",
               "delay_ps", "pin_slew_ps", "wire_delay_ps", "flat_delay_ps", "flat_pin_slew_ps", "delay_error_ps",
               "delay_ratio", "slew_error_ps", "slew_ratio", "flag", "order", "carried_from")


RESULT_FILES = ("net.json",) + HASHED      # the case files a bench results file names by sha256


def case_label(path) -> str:
    """A case folder as a results header names it: relative to the project's root when inside it (a copy of
    the tree elsewhere names the same cases alike), else absolute."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def commit_id(root: Path = ROOT) -> str:
    """`git rev-parse HEAD` of the project, or `unknown (...)` saying why there is none."""
    try:
        res = subprocess.run(["git", "-C", str(root), "rev-parse", "--show-toplevel", "HEAD"], capture_output=True,
                             text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as exc:
        return "unknown (git did not run: %s)" % " ".join(str(exc).split())
    if res.returncode != 0:
        said = (res.stderr.strip().splitlines() or ["status %d" % res.returncode])[0]
        return "unknown (%s is not a git checkout: git says %s)" % (root, said)
    lines = res.stdout.split("\n")
    # a tree copied into another checkout must not take that checkout's commit
    if len(lines) < 2 or Path(lines[0]).resolve() != Path(root).resolve():
        return "unknown (%s is not a git checkout: it lies inside %s)" % (root, lines[0])
    return lines[1].strip()


def command_text() -> str:
    """The command line of this process, as `wirereduce ...` when it is the wirereduce command."""
    argv = list(sys.argv)
    program = Path(argv[0]) if argv else Path()
    if program.name == "wirereduce" or Path(__file__).resolve().parent in program.resolve().parents:
        return "wirereduce " + shlex.join(argv[1:])
    return shlex.join(argv)


def run_header(cases, corner_name: str, hashes: dict, command: str | None = None) -> list[tuple[str, str]]:
    """The `# key: value` lines that open a results file: each case folder, the corner, the commit, the
    command, and the sha256 of each case file (`hashes`: case folder -> {file name: sha256}, as the run read
    them, nets.case.check_case_files)."""
    command = command or command_text()
    # escape line ends, which would cut the header line
    command = command.replace("\r", "\\r").replace("\n", "\\n")
    lines = [("case", case_label(c)) for c in cases]
    lines += [("corner", corner_name), ("commit", commit_id()), ("command", command)]
    for c in cases:
        for name, digest in sorted(hashes[c].items()):
            lines.append(("sha256", "%s %s" % (digest, (Path(case_label(c)) / name).as_posix())))
    return lines


def results_text(header: list[tuple[str, str]], body: str, rows: int) -> str:
    """A results file: the run header, the column line and rows, and `# rows: N` last, so a file cut at a line
    end is told from a whole one."""
    head = []
    for key, value in header:
        if "\n" in value or "\r" in value:
            raise BenchError("results header %s: %r holds a line end" % (key, value))
        head.append("# %s: %s\n" % (key, value))
    return "".join(head) + body + "# rows: %d\n" % rows


def write_csv(path: Path, rows: list[dict], compared: list[dict], flag: str = "", *,
              header: list[tuple[str, str]]) -> Path:
    """Write OUT/results/bench_CORNER.csv under its run header, one row per (case, label, pin, edge, point).

    A row holds the comparison where there is one and the corner's `model extrapolation` flag, if any. The
    last line states the row count."""
    by = {}
    for c in compared:
        by[(c["model"],) + tuple(c[k] for k in _POINT) + (c["figure"],)] = c
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(CSV_COLUMNS)
    for r in rows:
        key = (r["model"],) + tuple(r[k] for k in _POINT)
        d, s = by.get(key + ("delay",)), by.get(key + ("slew",))

        def fmt(x):
            return "" if x is None else repr(float(x)) if isinstance(x, float) else str(x)
        w.writerow([fmt(r[c]) for c in CSV_COLUMNS[:13]] +
                   [fmt(d["flat_ps"]) if d else "", fmt(s["flat_ps"]) if s else "",
                    fmt(d["error_ps"]) if d else "", fmt(d["ratio"]) if d else "",
                    fmt(s["error_ps"]) if s else "", fmt(s["ratio"]) if s else "", flag, fmt(r.get("order")),
                    r.get("carried_from", "")])
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, results_text(header, buf.getvalue(), len(rows)))


MACROMODELS = ("elmore", "awe")      # built per load from the loaded pencil


def load_label(method: str, q, cload_ff: float) -> str:
    """The label of a per-load model, such as elmore_c1 or awe_q2_c4p5."""
    base = method if method == "elmore" else "%s_q%d" % (method, q)
    return "%s_c%s" % (base, ("%g" % cload_ff).replace(".", "p").replace("-", "m"))


def mean_pin_caps(net: Net, corner_name: str) -> dict[str, float]:
    """Each sink pin's Liberty pin capacitance at the corner, the mean of rise_capacitance and
    fall_capacitance: one bench run plays a rise and a fall through the same model."""
    from .libread import library_path, pin_capacitance
    out = {}
    for s in net.sinks:
        c = pin_capacitance(library_path(corner_name, s.cell), s.cell, s.pin)
        out[s.node] = 0.5 * (c["rise"] + c["fall"])
    return out


def _same_model(method: str, case: str, outcomes: dict, oc) -> tuple[str, float] | None:
    """(PRIMA's model label, Y(s) difference) where a hierarchical PRIMA model's realised Y(s) equals the
    accepted PRIMA model's of the same case within SAME_Y_REL, else None."""
    if method != "hprima":
        return None
    prima = outcomes.get("prima", {}).get(case)
    if prima is None or not accepted(prima) or prima.realization is None or oc.realization is None:
        return None
    diff = admittance_difference(prima.realization, oc.realization)
    return (prima.name, diff) if diff <= SAME_Y_REL else None


def admittance_difference(a, b, count: int = 20) -> float:
    """The largest relative difference of two realised models' Y(s), either taken as the reference, at `count`
    frequencies log-spaced from a tenth of their slowest pole to ten times their fastest."""
    from .reduce.realize import RealizationError, relative_error
    magnitudes = np.abs(np.concatenate([a.poles, b.poles]))
    magnitudes = magnitudes[magnitudes > 0]
    if magnitudes.size == 0:
        raise BenchError("no pole in either model: no frequency range to compare their Y(s) over")
    worst_seen = 0.0
    for omega in np.geomspace(magnitudes.min() / 10, magnitudes.max() * 10, count):
        ya, yb = a.admittance(1j * omega), b.admittance(1j * omega)
        try:
            worst_seen = max(worst_seen, relative_error(ya, yb)[0], relative_error(yb, ya)[0])
        except RealizationError as exc:
            raise BenchError("Y(s) at %.4g rad/ps: %s" % (omega, exc)) from None
    return worst_seen


def print_fallback(case: str, q: int, orders: dict, net: Net, pts, out) -> int:
    """Print each AWE model's order q' per sink and return the sink-edges whose order fell below q."""
    count = 0
    for c, by_pin in sorted(orders.items()):
        low = [s.node for s in net.sinks if by_pin[s.node] < q]
        points = sum(1 for _, load in pts if load == c)
        count += len(low) * points * len(EDGES)
        print("%s awe q=%d cload %g fF: q' per sink %s; driving point q' %d; %d of %d sink-edges fell back"
              % (case, q, c, ", ".join("%s %d" % (s.node, by_pin[s.node]) for s in net.sinks), by_pin[net.driver],
                 len(low) * points * len(EDGES), len(net.sinks) * points * len(EDGES)), file=out)
    return count


def build_macromodels(case_dir: Path, net: Net, method: str, q, loads, corner, models_dir: Path, session,
                      out) -> tuple[dict, dict]:
    """Per load: the Elmore or AWE model of the loaded pencil (pin capacitance + cload), checked in ngspice
    against its Python transfer functions, written to MODELS/LABEL.sp. Returns ({load: (file, subckt)} of the
    models written, {load: reason} of those refused (an unstable fit is a miss, never a default), {load: {pin:
    order}} of the AWE models written (each pin's fallback order q'))."""
    from .fileio import write_atomic
    from .reduce.macromodel import MacromodelError, awe_subckt, check_macromodel, elmore_subckt
    caps = mean_pin_caps(net, corner.name)
    written, refused, orders = {}, {}, {}
    for c in loads:
        label = load_label(method, q, c)
        name = "%s_%s" % (net.name, label)
        path = models_dir / (label + ".sp")
        try:
            if method == "elmore":
                text, figures = elmore_subckt(net, caps, c, name, corner=corner.name)
            else:
                text, figures = awe_subckt(net, caps, c, q, name, corner=corner.name)
            check_macromodel(text, figures, session)
        except MacromodelError as exc:
            path.unlink(missing_ok=True)
            refused[c] = str(exc)
            print("%s %s: not written: %s" % (Path(case_dir).name, label, exc), file=out)
            continue
        models_dir.mkdir(parents=True, exist_ok=True)
        write_atomic(path, "* generated by wirereduce bench (wirereduce/bench.py, reduce/macromodel.py) for case "
                     "%s\n%s" % (Path(case_dir).name, text))
        written[c] = (path, name)
        if method == "awe":
            orders[c] = dict(figures["orders"])
    return written, refused, orders


class _Macro:
    """The outcome of a per-load method on one case, for summary(): accepted when every load has a model (the
    loads without one leave their sink-edges without a ratio, so they count in METHOD_unmeasured anyway)."""

    def __init__(self, refused: dict):
        self.failed = "; ".join("cload %s fF: %s" % (("%g" % c) if isinstance(c, (int, float)) else c, why)
                                for c, why in refused.items())
        self.written = [True]
        self.figures = {"unreduced": False}


def run_bench(cases, corner, methods_orders: dict, points, expected, jobs: int, out_dir: Path,
              build: Path = ROOT / "build", kit_name: str = "asap7", noise_point=None, out=sys.stdout,
              signoff: tuple[Path, Path] | None = None, no_order: dict | None = None,
              command: str | None = None) -> dict:
    """Run the clock bench at one corner and return the figures (name -> number) it printed.

    Each case's net.sp and net.spef must match the sha256 in its net.json (CaseFilesError otherwise) before
    any model is built. A failed run of any deck raises BenchError. `noise_point` is the (case, (slew_ps,
    cload_ff)) of the noise check, the first case's first point by default. `signoff` is the sign-off's
    (header, driver netlist), and `command` is the command line the results header names (this process's by
    default)."""
    from .reduce.build import build_model, model_name, subckt_name
    from .sim.pool import run

    out_dir = Path(out_dir).resolve()
    case_dirs = [Path(c).resolve() for c in cases]
    if not case_dirs:
        raise BenchError("no case given")
    names = [c.name for c in case_dirs]
    if len(set(names)) != len(names):
        raise BenchError("two cases share the name %s" % [n for n in names if names.count(n) > 1][0])
    cases_root = ROOT / "tests" / "cases"
    for inside in [cases_root] + case_dirs:
        if out_dir == inside or inside in out_dir.parents:
            raise BenchError("out folder %s lies inside %s: models and results go to a build folder, never into "
                             "the cases" % (out_dir, inside))
    pts = _points(points)
    for method, orders in methods_orders.items():
        if not isinstance(orders, dict) or set(orders) != set(names):
            raise BenchError("orders of %s: give one q per case (%s), not %r" % (method, ", ".join(names), orders))

    # case files against net.json
    hashes = {c: check_case_files(c) for c in case_dirs}
    header = run_header(case_dirs, corner.name, hashes, command)

    # models and deck jobs
    outcomes: dict = {m: {} for m in methods_orders}
    session = None
    for method, why in (no_order or {}).items():
        # a method without a committed order has no model, so every sink-edge counts as unmeasured
        outcomes[method] = {case: _Macro({"every load": "no order: %s" % why}) for case in names}
        for case in names:
            outcomes[method][case].written = []
        print("%s: no order on the tuning set, not played back; its %d expected sink-edges count in "
              "%s_unmeasured (%s)" % (method, len(expected), method, why), file=out)
    label_method: dict = {}
    row_order: dict = {}                 # (case, label, sink) -> the order of that sink's model
    carried: dict = {}                   # (case, label) -> (label of the same model played, Y(s) difference)
    fallback: dict = {}                  # case -> AWE sink-edges whose order fell back
    all_jobs: list[DeckJob] = []
    for case_dir in case_dirs:
        case = case_dir.name
        net, _ = read_case(case_dir)
        models_dir = out_dir / case / "models"
        models: dict = {FLAT: None}
        macro_jobs = []
        for method, orders in methods_orders.items():
            q = orders[case]
            if method in MACROMODELS:
                if session is None:
                    from .sim.ngspice import session as get_session
                    session = get_session()
                loads = sorted({c for _, c in pts})
                written, refused, orders = build_macromodels(case_dir, net, method, q, loads, corner, models_dir,
                                                             session, out)
                outcomes[method][case] = _Macro(refused)
                if method == "awe":
                    fallback[case] = print_fallback(case, q, orders, net, pts, out)
                for c, model in written.items():
                    label = load_label(method, q, c)
                    label_method[(case, label)] = method
                    for s in net.sinks:
                        row_order[(case, label, s.node)] = orders[c][s.node] if method == "awe" else None
                    macro_jobs += bench_jobs(case_dir, {label: model}, corner, [p for p in pts if p[1] == c],
                                             build=build, kit_name=kit_name, signoff=signoff)
                print("%s %s: %d of %d loads with a model%s" % (case, method, len(written), len({c for _, c in pts}),
                                                              "" if not refused else "; the others' sink-edges count "
                                                              "in %s_unmeasured" % method), file=out)
                continue
            oc = build_model(case_dir, method, q, out=out, models_dir=models_dir)
            outcomes[method][case] = oc
            label = model_name(method, q)
            f = oc.figures
            print("%s %s: k = %s states for p = %s ports, n = %s%s%s" % (
                case, label, f.get("k"), f.get("p"), f.get("n"), " (unreduced: k > n/4)" if f.get("unreduced") else "",
                "; not written" if oc.failed else "; passive, realised, written to %s" % models_dir), file=out)
            if not accepted(oc):
                why = oc.failed or ("unreduced: k = %s > n/4, n = %s" % (oc.figures.get("k"), oc.figures.get("n")))
                print("%s %s: not played back (%s); its %d expected sink-edges count in %s_unmeasured"
                      % (case, label, why, sum(1 for k in expected if k[0] == case), method), file=out)
                continue
            label_method[(case, label)] = method
            for s in net.sinks:
                row_order[(case, label, s.node)] = q
            same_as = _same_model(method, case, outcomes, oc)
            if same_as is not None:
                carried[(case, label)] = same_as
                print("%s %s: Y(s) equals %s's within %.3g (limit %g) from a tenth of the slowest pole to ten times "
                      "the fastest: its figures are %s's, carried with no transistor run"
                      % (case, label, same_as[0], same_as[1], SAME_Y_REL, same_as[0]), file=out)
                continue
            models[label] = (models_dir / (label + ".sp"), subckt_name(net.name, method, q))
        models[LUMPED] = write_lumped(case_dir, models_dir)
        all_jobs += bench_jobs(case_dir, models, corner, pts, build=build, kit_name=kit_name, signoff=signoff)
        all_jobs += macro_jobs

    # noise check point
    if noise_point is None:
        noise_point = (names[0], pts[0])
    n_case, n_pt = noise_point
    if n_case not in names or tuple(n_pt) not in pts:
        raise BenchError("noise point %r is not a point of the bench" % (noise_point,))
    tight = bench_jobs(case_dirs[names.index(n_case)], {FLAT: None}, corner, [tuple(n_pt)], build=build,
                       kit_name=kit_name, tight=True, signoff=signoff)[0]
    all_jobs.append(tight)

    # run every deck
    cache = cache_mod.Cache(Path(build).resolve() / "cache")
    cache.check_writable()
    results = run(all_jobs, jobs, Path(build).resolve() / "runs", cache, label="clock bench %s" % corner.name,
                  out=out)
    hits = {k: [0, 0, 0.0] for k in KINDS}
    for j in all_jobs:
        kind = deck_kind(job_meta(j.name)[1])
        for r in results[j.name]:
            cached = r is not None and r.cached
            hits[kind][0 if cached else 1] += 1
            hits[kind][2] += r.seconds if (r is not None and not cached) else 0.0
    print("cache hits per deck kind: " + "; ".join("%s %d hits, %d runs (%.0f s)" % (k, h, m, sec)
                                                  for k, (h, m, sec) in hits.items()), file=out)

    failed = []
    for j in all_jobs:
        for i, r in enumerate(results[j.name]):
            if r is None or not r.ok:
                failed.append("%s point %d: %s" % (j.name, i, r.error if r is not None else "not run"))
    if failed:
        raise BenchError("%d runs failed (a failed run is no measured outcome): %s"
                         % (len(failed), "; ".join(failed[:5])))

    # compare and summarise
    rows = {}
    for j in all_jobs:
        rows[j.name] = bench_rows(j, results[j.name])
    flat_rows, compared, lumped_rows, all_rows, all_compared, wires = [], {}, [], [], [], {}
    lumped_missing = 0
    for case in names:
        f = rows[job_name(case, FLAT, corner.name)]
        flat_rows += f
        all_rows += f
        for j in all_jobs:
            c, label, _ = job_meta(j.name)
            if c != case or label in (FLAT, FLAT + "-tight"):
                continue
            all_rows += rows[j.name]
            for (c_case, c_label), (source, _diff) in carried.items():
                if c_case == case and source == label:
                    copies = [dict(r, model=c_label, carried_from=source) for r in rows[j.name]]
                    all_rows += copies
                    got = compare_bench(f, copies)[0]
                    all_compared += got
                    compared.setdefault(label_method[(case, c_label)], []).extend(got)
                    wires.setdefault(label_method[(case, c_label)], []).extend(wire_compare(f, copies))
            own = {(r["slew_ps"], r["cload_ff"]) for r in rows[j.name]}
            got, _missing = compare_bench([r for r in f if (r["slew_ps"], r["cload_ff"]) in own], rows[j.name])
            all_compared += got
            if label == LUMPED:
                lumped_rows += got
                lumped_missing += len(_missing)
                wires.setdefault(LUMPED, []).extend(wire_compare(f, rows[j.name]))
            else:
                compared.setdefault(label_method[(case, label)], []).extend(got)
                wires.setdefault(label_method[(case, label)], []).extend(wire_compare(f, rows[j.name]))
    summ = summary(compared, outcomes, expected, flat_rows, lumped_rows, wires)
    flat_noise = results[job_name(n_case, FLAT, corner.name)][pts.index(tuple(n_pt))].figures
    noise = noise_check(flat_noise, results[tight.name][0].figures)
    figs = dict(summ["figures"], lumped_unmeasured=lumped_missing, sim_noise_ratio=noise["sim_noise_ratio"])
    if fallback:
        figs["awe_fallback"] = sum(fallback.values())
    for r in all_rows:
        if r["role"] == "sink" and (r["case"], r["model"], r["sink"]) in row_order:
            r["order"] = row_order[(r["case"], r["model"], r["sink"])]
    where = dict(summ["where"], sim_noise_ratio="%s %s slew %g ps cload %g fF (error %.4g ps)"
                 % (n_case, noise["where"], n_pt[0], n_pt[1], noise["error_ps"]))

    print("clock bench at %s (%s, %.3g V, %.4g C%s): %d cases, %d points each"
          % (corner.name, corner.process, corner.vdd, corner.temp,
             ", " + corner.flag if corner.extrapolated else "", len(names), len(pts)), file=out)
    for method in methods_orders:
        if "%s_ratio" % method not in figs:
            print("%s_ratio: no ratio (no compared values from a passive, realised, reduced model)" % method,
                  file=out)
    if "lumped_ratio" not in figs:
        print("lumped_ratio: no ratio (no compared values)", file=out)
    for name, value in figs.items():
        # the sign-off reads one `name = number` figure a line, so where it was found goes on the next line
        print("%s = %s" % (name, "%d" % value if isinstance(value, int) else "%.6g" % value), file=out)
        if name in where:
            print("  at %s" % where[name], file=out)
    if all_compared:
        table = format_table(all_compared).split("\n", 1)[1]
        print("clock bench at %s: error = model - flat, ratio = |error| / "
              "max(5 %% |flat|, 2 ps)\n%s" % (corner.name, table), end="", file=out)
    path = write_csv(out_dir / "results" / ("bench_%s.csv" % corner.name), all_rows, all_compared, corner.flag,
                     header=header)
    print("wrote %s" % path, file=out)
    return figs
