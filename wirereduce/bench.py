"""The transistor clock bench (architecture section 7.4, W7; rows of section 9.2).

The driver's transistor netlist (ICGx2_ASAP7_75t_SL, ENA at vdd, SE at 0) drives the net, flat or as a model
subcircuit, into every sink's transistor netlist; one run a point (slew, cload) makes one rise and one fall
of CLK. The flat net is the reference; each reduced model and the lumped control are played back at the
same points with the same options and step rule, and judged by
    error = model - flat,   ratio = |error| / max(0.05 |flat|, 2 ps)
on the delay (CLK 50 % to the sink pin 50 %) and the slew (10-90 %) at every sink pin and edge.

Algorithm bench_jobs(case, models, corner, points):
1. Read the case (playback.read_case: net.json and net.sp agree, the driver is ICGx2_ASAP7_75t_SL); import
   the driver's and every sink cell's netlist from the kit into BUILD/kit/asap7 (kit.write_cell).
2. Per sink, its ports from the kit netlist: VSS, VDD; CLK on the sink pin's node; D, SE, SI held low,
   RESETN and SETN held high (inactive); Q, QN left open. Any other port fails, naming the cell and port.
3. One deck a (case, label): decks/clock_bench.sp with the subcircuit's file included; its `.subckt` ports
   must be the net's (driver pin, then sink pins; playback.subckt_ports), and its name no word of the deck or
   of the cell netlists (ngspice would read a node of that name on an instance line as the subcircuit: the
   flat net.sp is included as a copy whose subcircuit is renamed NET_flat, flat_copy). KLU, with the sparse
   solver as a whole-point retry (DeckJob.retry_text), as the characteriser runs its decks.
4. Per point (slew, cload): CLK rests low until T_RISE_PS, rises in a ramp of full swing slew / 0.8 (the
   kit header's thresholds and derate, section 3.2), stays high for SETTLE_PS past the ramp's end, falls in
   the same ramp, and the run stops SETTLE_PS past the fall ramp's end:
       t_fall = t_rise + ramp + settle,   t_stop = t_rise + 2 (ramp + settle);
   tmax = min(2 ps, slew / 5) for flat, model and lumped runs alike (design review O5). In a flat run every
   sink pin and GCLK must have settled within 1 % of the swing at t_rise, t_fall and t_stop (measure_bench,
   step 4), so a settle time too short fails the point instead of passing it.
5. Cache keys as char/characterise.py builds them: sha256 of the deck with every include expanded (the
   net or model subcircuit, the cell netlists, the kit models) and of the OSDI library, the parameters, the
   analysis and measurement spec, the corner, the ngspice version, the thresholds and a version of this
   code (sim/cache.py): a rebuilt model never meets an old entry (design review O2, L4).

Algorithm measure_bench(vectors, spec), one run:
1. Every vector is present, finite and as long as `time`; time strictly increases; the run reached t_stop;
   CLK's 10-90 % time equals the point's slew. Any of these failing fails the point, flat or model.
2. Per edge, in its window (rise: t_rise..t_fall; fall: t_fall..t_stop): at GCLK and at every sink pin the
   delay from CLK's 50 % crossing to the pin's 50 % crossing (`d_EDGE_PIN`) and the pin's 10-90 % slew
   (`s_EDGE_PIN`); at every sink pin the wire delay from GCLK's 50 % to the pin's 50 % (`w_EDGE_PIN`).
3. Flat run: a missing crossing fails the point. Model run (design review L2): a sink and edge whose delay
   or slew has no crossing in its window is a measured outcome: its three figures are left out and counted
   in `unmeasured`; every other figure is given. GCLK alike, counted in `unmeasured_gclk`; a wire delay
   is given where GCLK and the pin both cross.
4. Flat run: every sink pin and GCLK within 1 % of the swing of 0 at t_rise, of vdd at t_fall and of 0 at
   t_stop (settled before each edge and at the end).

Algorithm compare_bench(flat_rows, model_rows): the model's measured sink rows against the flat rows at the
same (case, sink, edge, slew, cload) by playback.compare (error, bound, ratio; a NaN, a point given twice or
a model point the flat run lacks fails); the flat points the model left unmeasured are returned apart.

Algorithm summary(compared, outcomes, expected, flat_rows, lumped):
1. Per method, the rows of models that are passive, realised and reduced (k <= n/4): the worst ratio
   (`METHOD_ratio`, playback.worst), the worst error in ps and in % of |flat|, each with where, and the count
   of compared values. No such rows: no ratio is printed, never 0.
2. `METHOD_unmeasured` = the expected sink-edges (case, sink, edge, slew, cload; the caller's, from the
   split) without a delay and a slew ratio from such a model (second review, case 1): a model not written,
   `unreduced`, or a run with no crossing all count. A compared sink-edge that is not expected fails.
3. `lumped_ratio`: the control's worst ratio (it must fail by at least 2, design review L1).
4. `wire_delay_ps`: the largest flat wire delay over every sink, edge and point; `floor_share`: the share
   of flat delay and slew values at the sinks whose bound is the 2 ps floor (playback.ratio's `floor`).

Algorithm noise_check(flat, tight): one flat point run again with reltol, abstol, vntol and chgtol ten
times tighter (TOLERANCES / TIGHTEN); sim_noise_ratio = max over every delay and slew figure of
|tight - flat| / (0.1 max(0.05 |flat|, 2 ps)); it must be <= 1 (section 7.4).

Units: ps, fF, V inside; SPICE values in SI (units.py).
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
T_RISE_PS = 50.0          # CLK low from t = 0 to here: the gate's latch (transparent while CLK is low) holds ENA
# Each edge's window past its ramp's end (step 4). Measured at ss_hot, flat, 2.5 ns windows: the sink pins of
# ht4 (16 sinks) came within 1 % of vdd 1927 ps after CLK began to rise at (80 ps, 4 fF), 1204 ps at
# (20 ps, 1 fF), br4 (8 sinks) 1373 ps at (80 ps, 4 fF); falls settled sooner (1547, 956, 1161 ps). 2200 ps
# is 1827 ps (the slowest, less its 100 ps ramp) and a fifth more. A net or point that needs longer fails
# the flat settle check (measure_bench, step 4); it is not measured with a pin still moving.
SETTLE_PS = 2200.0
SETTLE_SHARE = 0.01       # settled: within 1 % of the swing
T_END_TOL_PS = 1e-3       # ngspice's last time point may fall short of t_stop by rounding
SLEW_CHECK_PS = 1e-3      # CLK's measured 10-90 % time against the point's slew
TIE_OHM = 1e-3            # lumped control: each sink pin tied to GCLK (ngspice takes no 0 ohm resistor)
# The four tolerances as ngspice 45 starts with them (its `option` command on a deck without .options printed
# abstol 1e-12 A, chgtol 1e-14 C, vntol 1e-06 V, reltol 0.001), written into every deck so that "ten times
# tighter" is against stated values
TOLERANCES = (("reltol", 1e-3), ("abstol", 1e-12), ("vntol", 1e-6), ("chgtol", 1e-14))
TIGHTEN = 10.0
NOISE_SHARE = bounds.NOISE_SHARE
# the sinks' ports other than CLK, supplies and outputs: level held (section 7.4)
HELD = {"D": "0", "SE": "0", "SI": "0", "RESETN": "VDD", "SETN": "VDD"}
OUTPUTS = ("Q", "QN")
SUPPLIES = ("VSS", "VDD")
DRIVER_PORTS = {"VSS": "VSS", "VDD": "VDD", "ENA": "ena", "SE": "se", "CLK": "clk"}   # GCLK: the net's driver pin
_LABEL = re.compile(r"^[A-Za-z0-9_-]+$")


class BenchError(RuntimeError):
    """A bench that cannot give its figures: a failed flat run, a failed run of any deck, a harness fault."""


# ---- the lumped control ------------------------------------------------------------------------------------
def lumped_subckt(net: Net, name: str) -> str:
    """The control model (section 7.4, design review L1): the net's total capacitance (Net.total_cap_ff) in
    one capacitor at the driver pin, every sink pin tied to the driver pin through TIE_OHM; ports as the
    net's (driver pin, then sink pins)."""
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
    """lumped_subckt of the case's flat net, written to MODELS/lumped.sp; (file, subcircuit name)."""
    net, _ = read_case(case_dir)
    name = "%s_lumped" % net.name
    path = Path(models_dir) / "lumped.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, lumped_subckt(net, name))
    return path, name


# ---- decks and points ----------------------------------------------------------------------------------------
def measurement_version() -> str:
    """The cache key's version of the code that lays out and measures the bench's runs (playback.py's rule,
    with this module as the layout)."""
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


def window(slew_ps: float, th: measure.Thresholds) -> dict:
    """Step 4: t_rise, t_fall, t_stop and the ramp's full swing (ps) of a point at `slew_ps`."""
    ramp = measure.full_ramp(slew_ps, th, rising=True)
    if ramp != measure.full_ramp(slew_ps, th, rising=False):
        raise PlaybackError("rise and fall slew thresholds differ; the deck's ramp takes one")
    t_fall = T_RISE_PS + ramp + SETTLE_PS
    return {"ramp": ramp, "t_rise": T_RISE_PS, "t_fall": t_fall, "t_stop": t_fall + ramp + SETTLE_PS}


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
    """Step 2: one instance line a sink; an unknown port fails naming the cell and port."""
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
    """The case's net.sp with its subcircuit renamed NET_flat, written to FOLDER/flat.sp: a net named as a
    node of the cell netlists (the cases' `clk` against the node CLK of the kit's parasitic subcircuits) is
    read by ngspice as that subcircuit on every instance line naming the node ("too few nodes")."""
    src = Path(case_dir) / "net.sp"
    name = "%s_flat" % net.name
    text, n = re.subn(r"^(\.subckt|\.ends)(\s+)%s\b" % re.escape(net.name), r"\1\2%s" % name, src.read_text(),
                      flags=re.M | re.I)
    if n != 2:
        raise PlaybackError("%s: %d .subckt/.ends lines of %s, not 2" % (src, n, net.name))
    path = Path(folder) / "flat.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    # no path in the text: the cache key hashes these bytes, and a copy of the tree under another root keeps it
    header = "* net.sp of case %s with its subcircuit %s renamed %s (wirereduce/bench.py, flat_copy)\n" % (
        Path(case_dir).name, net.name, name)
    if not path.is_file() or path.read_text() != header + text:
        write_atomic(path, header + text)
    return path, name


def _tolerance_text(tight: bool) -> str:
    return "".join(" %s=%r" % (k, v / TIGHTEN if tight else v) for k, v in TOLERANCES)


def signoff_env(error=None) -> tuple[str, Path, Path]:
    """What the sign-off hands a [[bench]] command: SIGNOFF_CORNER, and the files SIGNOFF_HEADER and
    SIGNOFF_NETLIST, each set and present; else `error` (BenchError unless given) naming the variable."""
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
    """The sign-off's corner header ($SIGNOFF_HEADER: the models' .include, .temp, .param vdd): it must state
    this corner's temperature and supply, or the bench's figures would be another corner's."""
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
    """Steps 1-5: one deck job a (case, label); `models` maps a label to (subcircuit file, subcircuit name),
    "flat" to None (the case's net.sp). Points: (slew_ps, cload_ff) pairs. `tight`: every deck with the four
    tolerances ten times tighter (the noise check; flat only, labelled flat-tight). `signoff`: (header,
    netlist) that the sign-off hands a [[bench]] command ($SIGNOFF_HEADER, $SIGNOFF_NETLIST): the deck
    includes that header in place of its own models, .temp and the kit import of the driver, and that netlist
    for the driver, so the sign-off's driver and corner are the very ones simulated."""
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
    net, _info = read_case(case_dir)                                            # step 1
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
    driver_ports = kit.ports(DRIVER_CELL)
    if sorted(driver_ports) != sorted(list(DRIVER_PORTS) + [DRIVER_PIN]):
        raise PlaybackError("%s: ports %s, not %s" % (DRIVER_CELL, " ".join(driver_ports),
                                                      " ".join(list(DRIVER_PORTS) + [DRIVER_PIN])))
    driver_node = spice_node(net.driver)
    sink_nodes = [spice_node(s.node) for s in net.sinks]
    sinks = sink_lines(net, kit)                                                # step 2
    corner_key = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    from .playback import _ngspice_version
    version, code = _ngspice_version(), measurement_version()
    template = DECK.read_text()

    def deck(label, kind, sub_file, sub_name, solver):
        return template.format(
            net=net.name, label=label, kind=kind, subckt=sub_name, driver_cell=DRIVER_CELL, n_sinks=len(net.sinks),
            sink_list=", ".join("%s %s (%s %s)" % (n, s.instance, s.cell, s.pin)
                                for n, s in zip(sink_nodes, net.sinks)),
            ramp_per_slew=repr(measure.full_ramp(1.0, th, rising=True)), settle_ps="%g" % SETTLE_PS,
            vdd=corner.vdd, t_rise=spice_ps(T_RISE_PS), corner_lines=corner_lines,
            cell_includes="\n".join(".include %s" % p for p in netlists), subckt_file=sub_file,
            solver=solver, solver_note=SOLVERS[solver], tolerances=_tolerance_text(tight),
            driver_conns=" ".join(DRIVER_PORTS.get(p, driver_node) for p in driver_ports),
            port_nodes=" ".join([driver_node] + sink_nodes), sinks="\n".join(sinks),
            sink_loads="\n".join("CLOAD%d %s 0 {cload}" % (k, n) for k, n in enumerate(sink_nodes)))

    # every word of the included cell netlists and of the deck's own lines: a subcircuit of that name would
    # take the place of a node in ngspice's reading of an instance line (the cases' nets are named clk, and
    # the kit cells' parasitic subcircuits have a node CLK)
    taken = {w.lower() for p in netlists for w in p.read_text().split()}
    taken |= {w.lower() for w in deck("x", "x", "x", "x", "klu").split() if not w.startswith(("{", "'"))}
    taken -= {"x"}
    jobs = []
    for label, model in models.items():                                         # step 3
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
        for slew, c in pts:                                                     # step 4
            w = window(slew, th)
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
            pt.key = cache_mod.point_key(digest, params, corner_key, version, th.__dict__, code,     # step 5
                                         analysis={"tran": list(pt.tran), "vectors": pt.vectors, "spec": spec})
            job.points.append(pt)
        jobs.append(job)
    return jobs


# ---- measurement -------------------------------------------------------------------------------------------
def _checked_vectors(vecs: dict, spec: dict) -> tuple[np.ndarray, dict]:
    """Step 1: the vectors as float arrays; a missing, short, NaN or garbled one fails the point."""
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
    """Steps 1-4 of measure_bench: figures (ps) `d_EDGE_PIN`, `s_EDGE_PIN` (GCLK and sinks), `w_EDGE_PIN`
    (sinks), and in a model run `unmeasured` and `unmeasured_gclk` (counts)."""
    th = measure.Thresholds(**spec["thresholds"])
    vdd, flat = spec["vdd"], spec["flat"]
    t, v = _checked_vectors(vecs, spec)                                         # step 1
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
    for edge in EDGES:                                                          # step 2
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
            if flat:                                                            # step 3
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
    if flat:                                                                    # step 4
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


# ---- rows ------------------------------------------------------------------------------------------------------
def bench_rows(job: DeckJob, results: list) -> list[dict]:
    """One row a (pin, edge, point) of a finished job: GCLK (role driver) and every sink (role sink), with
    delay_ps, pin_slew_ps, wire_delay_ps (sinks) and `measured`; an unmeasured model sink-edge has None
    figures. A point that failed or did not run fails, naming the points."""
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


# ---- comparison --------------------------------------------------------------------------------------------------
_POINT = ("case", "corner", "sink", "edge", "slew_ps", "cload_ff")


def compare_bench(flat_rows: list[dict], model_rows: list[dict]) -> tuple[list[dict], list[dict]]:
    """(compared rows, unmeasured flat rows): the model's measured sink rows against the flat sink rows by
    playback.compare; the flat points whose model sink-edge is unmeasured are returned apart."""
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
    """A model that counts (second review, case 1): written (passive, realised) and reduced (k <= n/4)."""
    return bool(outcome is not None and not outcome.failed and outcome.written
                and outcome.figures.get("unreduced") is False)


def unmeasured_count(expected, compared_rows: list[dict]) -> int:
    """Step 2 of summary: expected sink-edges without both a delay and a slew ratio in `compared_rows` (the
    rows of accepted models only). A compared sink-edge not expected, or an expected one given twice, fails."""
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
    """The largest |error| (ps) and the largest |error| / |flat| (%), each with its row; first on a tie."""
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


def summary(compared: dict, outcomes: dict, expected, flat_rows: list[dict], lumped_rows: list[dict] | None) -> dict:
    """Steps 1-4. `compared`: method -> compared rows of that method's models (every case); `outcomes`:
    method -> {case: build Outcome}; rows of a model that is not accepted are left out of its ratio.
    Returns figures (name -> number) and `where` lines (name -> text)."""
    figs: dict = {}
    where: dict = {}
    for method in sorted(set(compared) | set(outcomes)):
        ok_cases = {c for c, oc in outcomes.get(method, {}).items() if accepted(oc)}
        rows = [r for r in compared.get(method, []) if r["case"] in ok_cases]
        figs["%s_unmeasured" % method] = unmeasured_count(expected, rows)          # step 2
        figs["%s_compared" % method] = len(rows)
        if rows:                                                                    # step 1
            w = worst(rows)
            figs["%s_ratio" % method] = w["ratio"]
            where["%s_ratio" % method] = _where(w)
            big = _worst_error(rows)
            figs["%s_worst_error_ps" % method] = big["ps"]["error_ps"]
            where["%s_worst_error_ps" % method] = _where(big["ps"])
            if big["pct"] is not None:
                figs["%s_worst_error_pct" % method] = big["pct"][0]
                where["%s_worst_error_pct" % method] = _where(big["pct"][1])
    if lumped_rows:                                                                 # step 3
        w = worst(lumped_rows)
        figs["lumped_ratio"] = w["ratio"]
        where["lumped_ratio"] = _where(w)
    sinks = [r for r in flat_rows if r["role"] == "sink"]
    if sinks:                                                                       # step 4
        wires = [r for r in sinks if r["wire_delay_ps"] is not None]
        if len(wires) != len(sinks):
            raise BenchError("a flat sink row lacks its wire delay")
        w = max(wires, key=lambda r: r["wire_delay_ps"])
        figs["wire_delay_ps"] = w["wire_delay_ps"]
        where["wire_delay_ps"] = "%s %s %s slew %g ps cload %g fF" % (w["case"], w["sink"], w["edge"], w["slew_ps"],
                                                                     w["cload_ff"])
        values = [r[c] for r in sinks for c in ("delay_ps", "pin_slew_ps")]
        figs["floor_share"] = sum(1 for x in values if ratio(x, x)["floor"]) / len(values)
        figs["points"] = len({(r["case"], r["slew_ps"], r["cload_ff"]) for r in sinks})
    return {"figures": figs, "where": where}


# ---- simulation noise ----------------------------------------------------------------------------------------------
def noise_check(flat: dict, tight: dict) -> dict:
    """sim_noise_ratio of one flat point: max over the delay and slew figures (d_, s_, w_) of
    |tight - flat| / (NOISE_SHARE x max(0.05 |flat|, 2 ps)), with where. The two runs must give the same
    figures; none, or a NaN, fails."""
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


# ---- the bench -------------------------------------------------------------------------------------------------------
CSV_COLUMNS = ("case", "corner", "model", "kind", "sink", "role", "edge", "slew_ps", "cload_ff", "measured",
               "delay_ps", "pin_slew_ps", "wire_delay_ps", "flat_delay_ps", "flat_pin_slew_ps", "delay_error_ps",
               "delay_ratio", "slew_error_ps", "slew_ratio", "flag")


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
    # an argument holding a line end would cut the header line: it is written escaped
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
    """OUT/results/bench_CORNER.csv: the run header (run_header), then one row a (case, label, pin, edge,
    point), with the comparison where there is one, and the corner's `model extrapolation` flag (or nothing)
    on every row; no waveforms. The last line states the row count."""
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
                    fmt(s["error_ps"]) if s else "", fmt(s["ratio"]) if s else "", flag])
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, results_text(header, buf.getvalue(), len(rows)))


MACROMODELS = ("elmore", "awe")      # built per bench point's cload from the loaded pencil (section 6.1)


def load_label(method: str, q, cload_ff: float) -> str:
    """elmore_c1, awe_q2_c4p5: one model a load (design review O3)."""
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


def build_macromodels(case_dir: Path, net: Net, method: str, q, loads, corner, models_dir: Path, session,
                      out) -> tuple[dict, dict]:
    """Per load: the Elmore or AWE model of the loaded pencil (pin capacitance + cload), checked in ngspice
    against its Python transfer functions, written to MODELS/LABEL.sp. Returns ({load: (file, subckt)} of the
    models written, {load: reason} of those refused (an unstable fit is a miss, never a default))."""
    from .fileio import write_atomic
    from .reduce.macromodel import MacromodelError, awe_subckt, check_macromodel, elmore_subckt
    caps = mean_pin_caps(net, corner.name)
    written, refused = {}, {}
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
    return written, refused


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
    """The clock bench at one corner; returns the figures (name -> number) it printed. `signoff`: the
    sign-off's (header, driver netlist), see bench_jobs. `command`: the command line the results name
    (without it, this process's).

    0. Each case's net.sp and net.spef must have the sha256 its net.json records (nets.case.check_case_files,
       CaseFilesError otherwise), before any model is built or any deck runs.
    1. Per case and method: build_model(case, method, q, models_dir=OUT/CASE/models) with q =
       methods_orders[method][case]; a model not written or `unreduced` is not played back and its expected
       sink-edges count in METHOD_unmeasured. The lumped control is written to OUT/CASE/models/lumped.sp.
    2. Deck jobs: flat, each model played back, the lumped control; and the noise check's flat point with
       tighter tolerances (`noise_point`, (case, (slew_ps, cload_ff)); without it the first case's first point).
    3. Run them on the pool (it prints the number of runs and the measured cost of one); print the cache hits
       per deck kind.
    4. A failed run of any deck (flat, model, lumped, noise) raises BenchError; a model run with no crossing
       at a sink is a measured outcome (counted, not raised).
    5. Compare, summarise, print `name = number` lines, the per-sink table and write OUT/results/bench_CORNER.csv
       under a header naming the run (run_header).
    """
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
    hashes = {c: check_case_files(c) for c in case_dirs}                        # step 0
    header = run_header(case_dirs, corner.name, hashes, command)

    outcomes: dict = {m: {} for m in methods_orders}                            # step 1
    session = None
    for method, why in (no_order or {}).items():
        # no order passed the tuning rule (tests/cases/orders.toml): no model, every sink-edge unmeasured
        outcomes[method] = {case: _Macro({"every load": "no order: %s" % why}) for case in names}
        for case in names:
            outcomes[method][case].written = []
        print("%s: no order on the tuning set, not played back; its %d expected sink-edges count in "
              "%s_unmeasured (%s)" % (method, len(expected), method, why), file=out)
    label_method: dict = {}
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
                written, refused = build_macromodels(case_dir, net, method, q, sorted({c for _, c in pts}), corner,
                                                     models_dir, session, out)
                outcomes[method][case] = _Macro(refused)
                for c, model in written.items():
                    label = load_label(method, q, c)
                    label_method[(case, label)] = method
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
            models[label] = (models_dir / (label + ".sp"), subckt_name(net.name, method, q))
            label_method[(case, label)] = method
        models[LUMPED] = write_lumped(case_dir, models_dir)
        all_jobs += bench_jobs(case_dir, models, corner, pts, build=build, kit_name=kit_name, signoff=signoff)
        all_jobs += macro_jobs
    if noise_point is None:                                                     # step 2
        noise_point = (names[0], pts[0])
    n_case, n_pt = noise_point
    if n_case not in names or tuple(n_pt) not in pts:
        raise BenchError("noise point %r is not a point of the bench" % (noise_point,))
    tight = bench_jobs(case_dirs[names.index(n_case)], {FLAT: None}, corner, [tuple(n_pt)], build=build,
                       kit_name=kit_name, tight=True, signoff=signoff)[0]
    all_jobs.append(tight)

    cache = cache_mod.Cache(Path(build).resolve() / "cache")                    # step 3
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

    failed = []                                                                 # step 4
    for j in all_jobs:
        for i, r in enumerate(results[j.name]):
            if r is None or not r.ok:
                failed.append("%s point %d: %s" % (j.name, i, r.error if r is not None else "not run"))
    if failed:
        raise BenchError("%d runs failed (a failed run is no measured outcome): %s"
                         % (len(failed), "; ".join(failed[:5])))

    rows = {}                                                                   # step 5
    for j in all_jobs:
        rows[j.name] = bench_rows(j, results[j.name])
    flat_rows, compared, lumped_rows, all_rows, all_compared = [], {}, [], [], []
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
            own = {(r["slew_ps"], r["cload_ff"]) for r in rows[j.name]}
            got, _missing = compare_bench([r for r in f if (r["slew_ps"], r["cload_ff"]) in own], rows[j.name])
            all_compared += got
            if label == LUMPED:
                lumped_rows += got
                lumped_missing += len(_missing)
            else:
                compared.setdefault(label_method[(case, label)], []).extend(got)
    summ = summary(compared, outcomes, expected, flat_rows, lumped_rows)
    flat_noise = results[job_name(n_case, FLAT, corner.name)][pts.index(tuple(n_pt))].figures
    noise = noise_check(flat_noise, results[tight.name][0].figures)
    figs = dict(summ["figures"], lumped_unmeasured=lumped_missing, sim_noise_ratio=noise["sim_noise_ratio"])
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
        # one figure a line, as the sign-off reads them; where it was found on the next line
        print("%s = %s" % (name, "%d" % value if isinstance(value, int) else "%.6g" % value), file=out)
        if name in where:
            print("  at %s" % where[name], file=out)
    if all_compared:
        table = format_table(all_compared).split("\n", 1)[1]
        print("clock bench (architecture section 7.4) at %s: error = model - flat, ratio = |error| / "
              "max(5 %% |flat|, 2 ps)\n%s" % (corner.name, table), end="", file=out)
    path = write_csv(out_dir / "results" / ("bench_%s.csv" % corner.name), all_rows, all_compared, corner.flag,
                     header=header)
    print("wrote %s" % path, file=out)
    return figs
