"""Linear playback of a net and its reduced models, driven by an ideal ramp through the ICG's Thevenin resistance.

Every element is linear, so a point takes milliseconds in ngspice. Linear playback chooses orders and gives
the broad histograms, and the transistor clock bench judges the models. Resistances are in kohm,
capacitances in fF, times in ps and voltages in V, and SPICE values are written in SI units.
"""
from __future__ import annotations

import functools
import hashlib
import json
import math
import re
import sys
from pathlib import Path

from . import bounds
from .circuit import Net
from .libread import (LibertyReadError, library_path, library_units, pin_capacitance, timing_table)
from .nets.case import check_case_files
from .reduce.elmore import elmore
from .sim import cache as cache_mod
from .sim import measure
from .sim.pool import DeckJob, Point
from .spice import SpiceError, core_node, read_spice, spice_node
from .units import PS, UnitError, check_core_units, s_to_ps, spice_ff, spice_ps, spice_si

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = ROOT / "lib"
DECK = Path(__file__).resolve().parent / "decks" / "linear_playback.sp"
DRIVER_CELL = "ICGx2_ASAP7_75t_SL"
DRIVER_PIN, DRIVER_RELATED = "GCLK", "CLK"
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
EDGES = ("rise", "fall")
T_START_PS = 10.0          # every node rests at v0 (the DC state) until the ramp starts here
SETTLE_ELMORE = 10.0       # t_stop is this many largest Elmore delays past the ramp's end
SETTLE_SHARE = 0.01        # a sink pin within 1 % of the swing of its rail at t = 0 and (flat) at t_stop
T_END_TOL_PS = 1e-3        # ngspice's last time point may fall short of t_stop by rounding
SLEW_CHECK_PS = 1e-3       # the source ramp's measured 10-90 % time against the point's slew
TMAX_PS = 2.0              # the bench's step rule, tmax = min(2 ps, slew / 5)
BOUND_SHARE = bounds.CLOCK_SHARE
BOUND_FLOOR_PS = bounds.CLOCK_FLOOR_PS
_LABEL = re.compile(r"^[A-Za-z0-9_-]+$")


class PlaybackError(ValueError):
    """An input that cannot be played back, a failed point, or a comparison that cannot be made."""


def thevenin_kohm(corner_name: str, edge: str, slew_ps: float, lib_dir: Path = LIB_DIR) -> float:
    """R_th (kohm) of ICGx2_ASAP7_75t_SL at `corner_name` for `edge` at input slew `slew_ps`.

    R_th is the slope of the CLK -> GCLK delay between the two smallest loads of the project's Liberty, over
    ln 2. The table holds the slowest of the arc's `when` states at each point. The library must be in ps and
    fF, and a slew outside the table's rows raises PlaybackError."""
    if edge not in EDGES:
        raise PlaybackError("edge %r is not one of %s" % (edge, ", ".join(EDGES)))
    if isinstance(slew_ps, bool) or not isinstance(slew_ps, (int, float)) or not math.isfinite(slew_ps):
        raise PlaybackError("slew %r ps is not a finite number" % (slew_ps,))
    path = library_path(corner_name, DRIVER_CELL, lib_dir)
    time_unit, cap_unit = library_units(path)
    try:
        check_core_units(time_unit, cap_unit)
    except UnitError as exc:
        raise LibertyReadError("%s: %s; R_th needs ps and fF" % (path, exc)) from None
    slews, loads, values = timing_table(path, DRIVER_CELL, DRIVER_PIN, DRIVER_RELATED, "cell_" + edge,
                                        variables=TABLE_VARIABLES)
    if len(loads) < 2:
        raise LibertyReadError("%s: %s cell_%s has %d loads; R_th needs two" % (path, DRIVER_CELL, edge, len(loads)))
    if not slews[0] <= slew_ps <= slews[-1]:
        raise PlaybackError("%s: slew %r ps lies outside the table's slews %g..%g ps (no extrapolation)"
                            % (path, slew_ps, slews[0], slews[-1]))
    if len(slews) == 1:
        d0, d1 = values[0][0], values[0][1]
    else:
        k = min(max(i for i, s in enumerate(slews) if s <= slew_ps), len(slews) - 2)
        w = (slew_ps - slews[k]) / (slews[k + 1] - slews[k])
        d0 = (1 - w) * values[k][0] + w * values[k + 1][0]
        d1 = (1 - w) * values[k][1] + w * values[k + 1][1]

    # a step into R C crosses 50 % at R C ln 2
    slope = (d1 - d0) / (loads[1] - loads[0])
    if not slope > 0:
        raise PlaybackError("%s: cell_%s delay does not grow from %g to %g fF at slew %g ps (%g, %g ps): no R_th"
                            % (path, edge, loads[0], loads[1], slew_ps, d0, d1))
    return slope / math.log(2)


def read_case(case_dir: Path) -> tuple[Net, dict]:
    """The flat net of net.sp and the record of net.json.

    A missing file, a garbled record or a disagreement between the two raises PlaybackError naming the file."""
    folder = Path(case_dir)
    info_path, sp_path = folder / "net.json", folder / "net.sp"
    for f in (info_path, sp_path):
        if not f.is_file():
            raise PlaybackError("%s: no such file (a case holds net.sp and net.json)" % f)
    try:
        info = json.loads(info_path.read_text(encoding="utf-8"))
    except (ValueError, UnicodeDecodeError) as exc:
        raise PlaybackError("%s: not read as JSON: %s" % (info_path, exc)) from None

    def need(obj, key, kind, where):
        if not isinstance(obj, dict) or not isinstance(obj.get(key), kind):
            raise PlaybackError("%s: %s has no %s (%s)" % (info_path, where, key, kind.__name__))
        return obj[key]

    name = need(info, "net", str, "the record")
    driver = need(info, "driver", dict, "the record")
    sinks = need(info, "sinks", list, "the record")
    ports = need(info, "ports", list, "the record")
    d_cell, d_pin = need(driver, "cell", str, "driver"), need(driver, "pin", str, "driver")
    rec_sinks = [(need(s, "pin", str, "sink %d" % k), need(s, "instance", str, "sink %d" % k),
                  need(s, "cell", str, "sink %d" % k)) for k, s in enumerate(sinks)]
    if not rec_sinks:
        raise PlaybackError("%s: the net has no sinks" % info_path)
    try:
        net = read_spice(sp_path)
    except SpiceError as exc:
        raise PlaybackError(str(exc)) from None
    net_sinks = [(s.node, s.instance, s.cell) for s in net.sinks]
    for what, a, b in (("net", name, net.name), ("driver pin", d_pin, net.driver), ("driver cell", d_cell,
                       net.driver_cell), ("sinks", rec_sinks, net_sinks), ("ports", ports, net.ports)):
        if a != b:
            raise PlaybackError("%s and %s name different %s: %s and %s" % (info_path, sp_path, what, a, b))
    if net.driver_cell != DRIVER_CELL:
        raise PlaybackError("%s: driver cell %s; linear playback knows the Thevenin resistance of %s only"
                            % (info_path, net.driver_cell, DRIVER_CELL))
    check_case_files(folder, ("net.sp",))
    return net, info


def subckt_ports(path: Path, name: str) -> list[str]:
    """The port names of `.subckt NAME ...` in `path`, with continuation lines joined. A file without that
    subcircuit, or with two, raises PlaybackError."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError("%s: no such file (subcircuit %s)" % (path, name))
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise PlaybackError("%s: cannot be read: %s" % (path, exc)) from None
    lines: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((no, s))
    found = [(no, s.split()) for no, s in lines
             if s.lower().startswith(".subckt") and len(s.split()) > 1 and s.split()[1].lower() == name.lower()]
    if not found:
        raise PlaybackError("%s: no subcircuit %s" % (path, name))
    if len(found) > 1:
        raise PlaybackError("%s:%d: subcircuit %s is defined twice" % (path, found[1][0], name))
    return [w for w in found[0][1][2:] if "=" not in w]


@functools.lru_cache(maxsize=None)
def _ngspice_version() -> str:
    from .char.characterise import ngspice_version
    return ngspice_version()


def measurement_version(layout_file: str = __file__) -> str:
    """Cache-key version of sim/measure.py and of the module that lays out the runs (this one or the bench)."""
    h = hashlib.sha256(measure.MEASURE_VERSION.encode())
    for f in (Path(measure.__file__), Path(layout_file)):
        h.update(f.read_bytes())
    return h.hexdigest()


def tmax_ps(slew_ps: float) -> float:
    return min(TMAX_PS, slew_ps / 5.0)


def job_name(case: str, label: str, corner_name: str) -> str:
    return "linear.%s.%s.%s" % (case, label, corner_name)


def _job_meta(name: str) -> tuple[str, str, str]:
    parts = name.split(".")
    if len(parts) != 4 or parts[0] != "linear":
        raise PlaybackError("job %r is no linear playback job (linear.CASE.LABEL.CORNER)" % name)
    return parts[1], parts[2], parts[3]


def _positive(values, what: str, allow_zero: bool) -> list[float]:
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or v < 0 or (v == 0 and not allow_zero):
            raise PlaybackError("%s %r is not a %s number" % (what, v, "non-negative" if allow_zero else "positive"))
        out.append(float(v))
    if not out:
        raise PlaybackError("no %s given" % what)
    return out


def linear_jobs(case_dir: Path, models: dict, corner, slews_ps, loads_ff, lib_dir: Path = LIB_DIR,
                kit_name: str = "asap7") -> list[DeckJob]:
    """One deck job per (case, model), with a point per (slew, cload, edge).

    `models` maps a label to (subcircuit file, subcircuit name), and the label "flat" to None for the case's
    net.sp."""
    from .char.characterise import thresholds
    from .kit import get_kit

    case_dir = Path(case_dir).resolve()
    case = case_dir.name
    if not _LABEL.match(case):
        raise PlaybackError("case folder %s: its name is not letters, digits, '_' and '-'" % case_dir)
    slews = _positive(slews_ps, "slew (ps)", allow_zero=False)
    loads = _positive(loads_ff, "cload (fF)", allow_zero=True)
    if not models:
        raise PlaybackError("no model to play back")

    net, _info = read_case(case_dir)
    kit = get_kit(kit_name)
    th = thresholds(kit.liberty_header(corner.process))
    osdi = kit.osdi_path()

    # driver resistance and pin capacitances
    rth = {(e, s): thevenin_kohm(corner.name, e, s, lib_dir) for e in EDGES for s in slews}
    caps = []
    for s in net.sinks:
        caps.append(pin_capacitance(library_path(corner.name, s.cell, lib_dir), s.cell, s.pin))

    # settle time from the Elmore delays
    settle = {}
    for e in EDGES:
        for c in loads:
            res = elmore(net, {s.node: caps[k][e] for k, s in enumerate(net.sinks)}, c)
            settle[(e, c)] = (res.total_cap_ff, max(res.delays_ps.values()))

    driver_node = spice_node(net.driver)
    sink_nodes = [spice_node(s.node) for s in net.sinks]
    ramp_per_slew = {e: measure.full_ramp(1.0, th, rising=(e == "rise")) for e in EDGES}
    if ramp_per_slew["rise"] != ramp_per_slew["fall"]:
        # the deck has one ramp expression, so the header's rise and fall slew thresholds must agree
        raise PlaybackError("%s: rise and fall slew thresholds differ; the deck's ramp takes one" % kit_name)
    corner_key = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    version, code = _ngspice_version(), measurement_version()
    template = DECK.read_text()

    jobs = []
    for label, model in models.items():
        if not isinstance(label, str) or not _LABEL.match(label):
            raise PlaybackError("model label %r is not letters, digits, '_' and '-'" % (label,))
        given = isinstance(model, (tuple, list)) and len(model) == 2
        if label == "flat":
            if model is not None and not (given and (Path(model[0]).resolve(), model[1]) == (case_dir / "net.sp",
                                                                                              net.name)):
                raise PlaybackError("label flat plays %s (subcircuit %s), not %r" % (case_dir / "net.sp", net.name,
                                                                                  model))
            sub_file, sub_name = case_dir / "net.sp", net.name
        else:
            if not given:
                raise PlaybackError("model %s: give (subcircuit file, subcircuit name), not %r" % (label, model))
            sub_file, sub_name = Path(model[0]).resolve(), str(model[1])
        ports = subckt_ports(sub_file, sub_name)
        if [p.lower() for p in ports] != [n.lower() for n in [driver_node] + sink_nodes]:
            raise PlaybackError("%s: subcircuit %s has ports %s, not the net's %s (driver pin, then sink pins)"
                                % (sub_file, sub_name, " ".join(ports), " ".join([driver_node] + sink_nodes)))
        text = template.format(
            net=net.name, label=label, subckt=sub_name, driver_cell=DRIVER_CELL, subckt_file=sub_file,
            sink_list=", ".join("cpin%d %s (%s %s)" % (k, n, s.cell, s.pin)
                                for k, (n, s) in enumerate(zip(sink_nodes, net.sinks))),
            vdd=corner.vdd, ramp_per_slew=repr(ramp_per_slew["rise"]), t_start=spice_ps(T_START_PS),
            settle_elmore="%g" % SETTLE_ELMORE,
            pin_params=" ".join("cpin%d=1f" % k for k in range(len(sink_nodes))),
            driver_node=driver_node, port_nodes=" ".join([driver_node] + sink_nodes),
            sink_caps="\n".join("CPIN%d %s 0 'cpin%d+cload'" % (k, n, k) for k, n in enumerate(sink_nodes)))
        job = DeckJob(name=job_name(case, label, corner.name), text=text,
                      measure="wirereduce.playback:measure_linear", osdi=str(osdi))
        digest = cache_mod.deck_digest(text, sub_file.parent)
        for slew in slews:
            for c in loads:
                for e in EDGES:
                    rising = e == "rise"
                    ramp = ramp_per_slew[e] * slew
                    c_tot, t_d = settle[(e, c)]
                    # ten Elmore delays leave a single pole within e^-10 of its end value, and a model a few
                    # times slower than the net still crosses 90 % before t_stop
                    t_stop = T_START_PS + ramp + SETTLE_ELMORE * (rth[(e, slew)] * c_tot + t_d)
                    step = tmax_ps(slew)
                    v0, v1 = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
                    params = {"slew": spice_ps(slew), "cload": spice_ff(c), "rth": spice_si(rth[(e, slew)], "R"),
                              "v0": repr(v0), "v1": repr(v1)}
                    params.update({"cpin%d" % k: spice_ff(caps[k][e]) for k in range(len(sink_nodes))})
                    spec = {"edge": e, "slew_ps": slew, "cload_ff": c, "vdd": corner.vdd, "v0": v0, "v1": v1,
                            "t_stop": t_stop * PS, "settle_at_end": label == "flat",
                            "thresholds": th.__dict__, "rth_kohm": rth[(e, slew)],
                            "sinks": [[n, n.lower()] for n in sink_nodes]}
                    pt = Point(params=params, tran=(spice_ps(step), spice_ps(t_stop), spice_ps(step)),
                               vectors=["src"] + [n.lower() for n in sink_nodes], spec=spec,
                               fields=tuple("%s_%s_%s" % (k, e, n) for n in sink_nodes for k in ("d", "s")))
                    pt.key = cache_mod.point_key(digest, params, corner_key, version, th.__dict__, code,
                                                 analysis={"tran": list(pt.tran), "vectors": pt.vectors,
                                                           "spec": spec})
                    job.points.append(pt)
        jobs.append(job)
    return jobs


def measure_linear(vecs: dict, spec: dict) -> dict:
    """Figures of one edge (ps): `d_EDGE_SINK` (source 50 % to pin 50 %) and `s_EDGE_SINK` (pin 10-90 %).

    A pin that does not cross raises MeasureError in a model run too. Every pin must rest at v0 at t = 0, and
    in a flat run it must also have settled at v1 by t_stop."""
    th = measure.Thresholds(**spec["thresholds"])
    edge, vdd = spec["edge"], spec["vdd"]
    rising = edge == "rise"
    t, src = vecs["time"], vecs["src"]
    src_slew = s_to_ps(measure.slew(t, src, vdd, rising, 0.0, th, "source ramp"))
    if abs(src_slew - spec["slew_ps"]) > SLEW_CHECK_PS:
        raise measure.MeasureError("source ramp: 10-90 %% time %.6g ps, not the point's slew %.6g ps"
                                   % (src_slew, spec["slew_ps"]))
    tol = SETTLE_SHARE * vdd
    if t[-1] < spec["t_stop"] - T_END_TOL_PS * PS:
        raise measure.MeasureError("the run ended at %.6g s, before t_stop %.6g s" % (t[-1], spec["t_stop"]))
    out = {}
    for name, vec in spec["sinks"]:
        v = vecs[vec]
        d = measure.delay(t, src, v, vdd, rising, rising, 0.0, th, "%s %s delay" % (name, edge))
        s = measure.slew(t, v, vdd, rising, 0.0, th, "%s %s slew" % (name, edge))
        measure.settled(t, v, float(t[0]), spec["v0"], tol, "%s before the %s edge" % (name, edge))
        if spec["settle_at_end"]:
            measure.settled(t, v, float(t[-1]), spec["v1"], tol, "%s at the end of the %s run" % (name, edge))
        out["d_%s_%s" % (edge, name)] = s_to_ps(d)
        out["s_%s_%s" % (edge, name)] = s_to_ps(s)
    return out


def playback_rows(job: DeckJob, results: list) -> list[dict]:
    """One row per (sink, edge, slew, cload) of a finished job, with delay_ps and pin_slew_ps. A point that
    failed or did not run fails the whole job."""
    case, label, corner = _job_meta(job.name)
    if len(results) != len(job.points):
        raise PlaybackError("%s: %d results for %d points" % (job.name, len(results), len(job.points)))
    failed = ["point %d: %s" % (i, r.error if r is not None else "not run")
              for i, r in enumerate(results) if r is None or not r.ok]
    if failed:
        raise PlaybackError("%s: %d of %d points failed: %s" % (job.name, len(failed), len(results),
                                                                "; ".join(failed[:5])))
    rows = []
    for pt, r in zip(job.points, results):
        e = pt.spec["edge"]
        for name, _vec in pt.spec["sinks"]:
            rows.append({"case": case, "model": label, "corner": corner, "sink": core_node(name), "edge": e,
                         "slew_ps": pt.spec["slew_ps"], "cload_ff": pt.spec["cload_ff"],
                         "delay_ps": r.figures["d_%s_%s" % (e, name)],
                         "pin_slew_ps": r.figures["s_%s_%s" % (e, name)]})
    return rows


def play(jobs: list[DeckJob], workers: int, run_root: Path, cache, out=sys.stdout) -> dict[str, list[dict]]:
    """Run the jobs on the pool and return their rows by label."""
    from .sim.pool import run
    if len({_job_meta(j.name)[1] for j in jobs}) != len(jobs):
        raise PlaybackError("two jobs share a label; play one case at a time")
    results = run(jobs, workers, run_root, cache, label="linear playback", out=out)
    return {_job_meta(j.name)[1]: playback_rows(j, results[j.name]) for j in jobs}


FIGURES = (("delay", "delay_ps"), ("slew", "pin_slew_ps"))
_POINT = ("case", "corner", "sink", "edge", "slew_ps", "cload_ff")


def ratio(flat_ps: float, model_ps: float) -> dict:
    """error = model - flat and ratio = |error| / max(5 % |flat|, 2 ps). `floor` is true when the 2 ps floor
    is strictly the larger term of the bound."""
    for what, v in (("flat", flat_ps), ("model", model_ps)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise PlaybackError("%s value %r is not a finite number" % (what, v))
    error = model_ps - flat_ps
    share = BOUND_SHARE * abs(flat_ps)
    bound = max(share, BOUND_FLOOR_PS)
    return {"error_ps": error, "bound_ps": bound, "ratio": abs(error) / bound, "floor": BOUND_FLOOR_PS > share}


def compare(flat_rows: list[dict], model_rows: list[dict]) -> list[dict]:
    """Compared rows per sink, edge, slew, cload and figure (delay, then slew), in the flat rows' order.

    A point on one side only, a point given twice or a NaN raises PlaybackError."""
    def index(rows, side):
        out = {}
        for r in rows:
            key = tuple(r[k] for k in _POINT)
            if key in out:
                raise PlaybackError("%s rows give the point %s twice" % (side, dict(zip(_POINT, key))))
            out[key] = r
        return out

    flat, model = index(flat_rows, "flat"), index(model_rows, "model")
    only = [k for k in flat if k not in model] + [k for k in model if k not in flat]
    if only:
        raise PlaybackError("%d points are on one side only, first %s" % (len(only), dict(zip(_POINT, only[0]))))
    if not flat:
        raise PlaybackError("no rows to compare")
    out = []
    for key, f in flat.items():
        m = model[key]
        for figure, col in FIGURES:
            try:
                r = ratio(f[col], m[col])
            except PlaybackError as exc:
                raise PlaybackError("%s %s at %s: %s" % (m["model"], figure, dict(zip(_POINT, key)), exc)) from None
            row = dict(zip(_POINT, key))
            row.update(model=m["model"], figure=figure, flat_ps=f[col], model_ps=m[col], **r)
            out.append(row)
    return out


def worst(rows: list[dict]) -> dict:
    """The row of the largest ratio, the first in the rows' order on a tie. No rows or a NaN raises
    PlaybackError."""
    if not rows:
        raise PlaybackError("no compared values: no worst ratio")
    best = None
    for r in rows:
        x = r["ratio"]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise PlaybackError("ratio %r at %s %s %s is not a finite number" % (x, r.get("sink"), r.get("edge"),
                                                                                 r.get("figure")))
        if best is None or x > best["ratio"]:
            best = r
    return best


def floor_share(rows: list[dict]) -> float:
    """Share of the compared values whose bound was the 2 ps floor."""
    if not rows:
        raise PlaybackError("no compared values: no floor share")
    return sum(1 for r in rows if r["floor"]) / len(rows)


def format_table(rows: list[dict]) -> str:
    """A plain-text table of compared rows, with the error in % of |flat| ('-' where flat is 0)."""
    if not rows:
        raise PlaybackError("no compared values to tabulate")
    head = ("case", "corner", "model", "sink", "edge", "slew (ps)", "cload (fF)", "figure", "flat (ps)",
            "model (ps)", "error (ps)", "error (%)", "bound (ps)", "ratio")
    body = []
    for r in rows:
        pct = "-" if r["flat_ps"] == 0 else "%.2f" % (100.0 * r["error_ps"] / abs(r["flat_ps"]))
        body.append((r["case"], r["corner"], r["model"], r["sink"], r["edge"], "%g" % r["slew_ps"],
                     "%g" % r["cload_ff"], r["figure"], "%.3f" % r["flat_ps"], "%.3f" % r["model_ps"],
                     "%.3f" % r["error_ps"], pct, "%.3f" % r["bound_ps"], "%.3f" % r["ratio"]))
    widths = [max(len(str(x)) for x in col) for col in zip(head, *body)]
    lines = ["  ".join(str(x).rjust(w) for x, w in zip(line, widths)) for line in [head] + body]
    lines.insert(1, "  ".join("-" * w for w in widths))
    caption = ("linear playback: error = model - flat, "
               "ratio = |error| / max(5 % |flat|, 2 ps)")
    return "\n".join([caption] + lines) + "\n"
