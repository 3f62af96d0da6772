"""Supply-current PWL files of the sink flops: the VDD current through one clock rise and fall, less leakage."""
from __future__ import annotations

import hashlib
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .fileio import write_atomic
from .nets.case import SINKS
from .options import cores
from .pwlfile import CurrentsError, charge
from .sim import measure
from .sim.measure import MeasureError
from .sim.pool import DeckJob, Point
from .units import PS, ampere_to_ma, s_to_ps, spice_ff, spice_ps

DECK = Path(__file__).resolve().parent / "decks" / "supply_current.sp"
SINK_CELLS = tuple(SINKS)      # the five sink cells
SLEW_PS = 20.0                 # CLK's 10-90 % slew, both edges
T_RISE_PS = 100.0              # CLK's rising ramp starts here
T_FALL_PS = 500.0              # and its falling ramp here
T_STOP_PS = 900.0
QUIET_PS = (20.0, 100.0)       # the leakage window, before the rise
TAIL_PS = 100.0                # the run's last 100 ps must be back at the leakage
# runs at ss_hot: on DFFHQNx1_ASAP7_75t_R, tmax of 2, 0.5, 0.25 and 0.1 ps gave peaks of 0.023772, 0.023787,
# 0.023787 and 0.023790 mA with charges within 0.1 %. Over the five cells 0.5 ps moved the peak by at most
# 0.05 % (DHLx1) and the charge by at most 0.02 % against 0.25 ps, and 1 ps by at most 0.26 % and 0.07 %.
# SDFHx1_ASAP7_75t_R takes about 25 s a run at 0.5 ps (3,656 time points) and the others about 1 s.
TMAX_PS = 0.5
CLOAD_FF = 0.72                # on every output: the least load of the x1 cells' index (char/cells.toml)
SIDE_LEVELS = {"D": 0, "SE": 0, "SI": 0, "RESETN": 1, "SETN": 1}
CLIP_SHARE = 1e-3              # window threshold, of max |i - leakage|
MAX_POINTS = 64                # breakpoints of a compacted PWL
DEV_SHARE = 0.01               # knots are added until the largest deviation is below this share of max |i|
LIMIT = 0.01                   # charge and peak errors allowed after compaction
BREAKPOINT = ("t_%02d", "i_%02d")
FIELDS = ("leakage_ma", "t50_ps", "window_start_ps", "window_end_ps", "charge_raw_fc", "charge_fc",
          "charge_err", "peak_raw_ma", "peak_ma", "peak_err", "deviation", "charge_outside_fc", "points_raw",
          "points")


class CurrentsRunError(CurrentsError):
    """A cell whose run or measurement failed: it has no file (exit 1, not an input error)."""


def _arrays(t, i, what: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2:
        raise MeasureError("%s: time and current need the same length, at least 2 (%s, %s)" % (what, t.shape, i.shape))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("%s: NaN or infinity in time or current" % what)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("%s: time does not strictly increase" % what)
    return t, i


def clip_window(t, i, quiet: list[tuple[float, float]], share: float = CLIP_SHARE,
                what: str = "current") -> tuple[np.ndarray, np.ndarray]:
    """The active window of i (mA, leakage subtracted, times in ps), its two end values set to zero.

    The `quiet` spans (ps) must stay within the threshold and together hold the run's first and last points,
    so that the window has a time point on each side."""
    t, i = _arrays(t, i, what)
    scale = float(np.max(np.abs(i)))
    if scale == 0.0:
        raise MeasureError("%s: no current above the leakage anywhere in the run" % what)
    thr = share * scale
    for a, b in quiet:
        inside = (t >= a) & (t <= b)
        if not inside.any():
            raise MeasureError("%s: no time point in the quiet span %.6g..%.6g ps" % (what, a, b))
        k = np.flatnonzero(inside & (np.abs(i) > thr))
        if len(k):
            raise MeasureError("%s: not quiet in %.6g..%.6g ps: %.6g mA at %.6g ps, past %.3g x its largest "
                               "magnitude %.6g mA" % (what, a, b, i[k[0]], t[k[0]], share, scale))
    active = np.flatnonzero(np.abs(i) > thr)
    first, last = int(active[0]), int(active[-1])
    if first == 0 or last == len(t) - 1:
        raise MeasureError("%s: active at the run's %s point; the quiet spans must hold both ends of the run"
                           % (what, "first" if first == 0 else "last"))
    tw, iw = t[first - 1:last + 2].copy(), i[first - 1:last + 2].copy()
    iw[0] = iw[-1] = 0.0
    return tw, iw


def _hats(t, tk) -> np.ndarray:
    """The hat functions of the knots tk at the times t (len(t) x len(tk)). Column k is 1 at tk[k], 0 at the
    other knots and linear between, and the columns sum to one on [tk[0], tk[-1]]."""
    pos = np.clip(np.searchsorted(tk, t, side="right") - 1, 0, len(tk) - 2)
    frac = (t - tk[pos]) / (tk[pos + 1] - tk[pos])
    a = np.zeros((len(t), len(tk)))
    rows = np.arange(len(t))
    a[rows, pos] = 1.0 - frac
    a[rows, pos + 1] += frac
    return a


def compact(t, i, max_points: int = MAX_POINTS, dev_share: float = DEV_SHARE,
            what: str = "current") -> tuple[np.ndarray, np.ndarray]:
    """At most `max_points` breakpoints of the window (t, i), with knots among its points. The ends are held
    at zero and the largest sample at its value."""
    t, i = _arrays(t, i, what)
    if max_points < 3:
        raise MeasureError("%s: compaction needs at least 3 breakpoints (the ends and the peak), got %d"
                           % (what, max_points))
    scale = float(np.max(np.abs(i)))
    top = int(np.argmax(i))
    keep = np.zeros(len(t), dtype=bool)
    keep[[0, len(t) - 1, top]] = True
    if max_points > 3:
        keep[int(np.argmin(i))] = True

    # add a knot at the largest deviation
    while True:
        idx = np.flatnonzero(keep)
        dev = np.abs(i - np.interp(t, t[idx], i[idx]))
        worst = int(np.argmax(dev))
        if dev[worst] <= dev_share * scale or len(idx) >= max_points:
            break
        keep[worst] = True

    # knot values by least squares with trapezoid weights, not the samples themselves, because the residual is
    # then orthogonal to every free hat and the charge error is left on the three fixed knots. On the five
    # cells at ss and ss_hot the samples kept the charge to 0.19-1.15 % at 64 knots, and least squares to 0.03 %.
    w = np.zeros(len(t))
    w[:-1] += np.diff(t) / 2
    w[1:] += np.diff(t) / 2
    fixed = np.isin(idx, [0, len(t) - 1, top])
    values = np.where(idx == top, i[top], 0.0)
    free = ~fixed
    if free.any():
        a = _hats(t, t[idx])
        sw = np.sqrt(w)
        rhs = (i - a[:, fixed] @ values[fixed]) * sw
        values[free] = np.linalg.lstsq(a[:, free] * sw[:, None], rhs, rcond=None)[0]
    return t[idx].copy(), values


def compaction_errors(t, i, tc, ic) -> dict:
    """Charge and peak of the window and of its compaction, their relative errors, and the largest deviation
    of the compaction as a share of max |i|."""
    t, i = _arrays(t, i, "window")
    tc, ic = _arrays(tc, ic, "compaction")
    q, qc = charge(t, i), charge(tc, ic)
    peak, peak_c = float(np.max(i)), float(np.max(ic))
    if not q > 0:
        raise MeasureError("window: charge %.6g fC is not positive (no net current drawn)" % q)
    if not peak > 0:
        raise MeasureError("window: peak %.6g mA is not positive (no current drawn)" % peak)
    lo, hi = max(t[0], tc[0]), min(t[-1], tc[-1])
    grid = np.union1d(t[(t >= lo) & (t <= hi)], tc[(tc >= lo) & (tc <= hi)])
    dev = float(np.max(np.abs(np.interp(grid, t, i) - np.interp(grid, tc, ic))))
    return {"charge_raw_fc": q, "charge_fc": qc, "charge_err": abs(qc - q) / q,
            "peak_raw_ma": peak, "peak_ma": peak_c, "peak_err": abs(peak_c - peak) / peak,
            "deviation": dev / float(np.max(np.abs(i))), "points_raw": len(t), "points": len(tc)}


def check_compaction(t, i, tc, ic, limit: float = LIMIT, max_points: int = MAX_POINTS,
                     what: str = "current") -> dict:
    """The figures of compaction_errors. A charge or peak error past `limit`, more than `max_points`
    breakpoints, or a compaction that does not start and end at zero where the window does raises
    MeasureError."""
    e = compaction_errors(t, i, tc, ic)
    bad = []
    if e["charge_err"] > limit:
        bad.append("charge %.6g fC against %.6g fC, %.4g %% (limit %.4g %%)"
                   % (e["charge_fc"], e["charge_raw_fc"], 100 * e["charge_err"], 100 * limit))
    if e["peak_err"] > limit:
        bad.append("peak %.6g mA against %.6g mA, %.4g %% (limit %.4g %%)"
                   % (e["peak_ma"], e["peak_raw_ma"], 100 * e["peak_err"], 100 * limit))
    if e["points"] > max_points:
        bad.append("%d breakpoints, more than %d" % (e["points"], max_points))
    if tc[0] != t[0] or tc[-1] != t[-1] or ic[0] != 0.0 or ic[-1] != 0.0:
        bad.append("does not start and end at zero at the window's ends")
    if bad:
        raise MeasureError("%s: compaction fails: %s" % (what, "; ".join(bad)))
    return e


def side_levels(cell: str, inputs: list[str]) -> dict:
    """Every input but CLK at its level of SIDE_LEVELS. An input without a level raises CurrentsError."""
    unknown = [p for p in inputs if p != "CLK" and p not in SIDE_LEVELS]
    if unknown:
        raise CurrentsError("%s: inputs %s have no level in the supply-current stimulus (levels for %s)"
                            % (cell, ", ".join(unknown), ", ".join(SIDE_LEVELS)))
    if "CLK" not in inputs:
        raise CurrentsError("%s: no CLK input (inputs %s)" % (cell, ", ".join(inputs)))
    return {p: SIDE_LEVELS[p] for p in inputs if p != "CLK"}


def deck_text(cell: str, corner, sides: dict, outputs: list[str], ports: list[str], models: Path, netlist: Path,
              solver: str = "klu") -> str:
    from .char.arcs import SOLVERS
    template = DECK.read_text()
    sources = "\n".join("V%s %s 0 %s" % (p, p, "{vdd}" if lvl else "0") for p, lvl in sides.items())
    loads = "\n".join("C%s %s 0 {cload}" % (o, o) for o in outputs)
    label = ", ".join("%s %s" % (p, "high" if lvl else "low") for p, lvl in sides.items()) or "none"
    return template.format(cell=cell, corner=corner.name, sides=label, vdd=corner.vdd, temp=corner.temp,
                           models=models, netlist=netlist, solver=solver, solver_note=SOLVERS[solver],
                           side_sources=sources, ports=" ".join(ports), loads=loads)


def point(corner, outputs: list[str], th: measure.Thresholds) -> Point:
    ramp_rise = measure.full_ramp(SLEW_PS, th, rising=True)
    ramp_fall = measure.full_ramp(SLEW_PS, th, rising=False)
    if T_RISE_PS + ramp_rise >= T_FALL_PS:
        raise CurrentsError("the CLK rise (%.4g ps from %.4g ps) runs into its fall at %.4g ps"
                            % (ramp_rise, T_RISE_PS, T_FALL_PS))
    spec = {"vdd": corner.vdd, "input_rise": th.input_rise, "t_rise_ps": T_RISE_PS, "quiet_ps": list(QUIET_PS),
            "tail_ps": [T_STOP_PS - TAIL_PS, T_STOP_PS], "clip_share": CLIP_SHARE, "max_points": MAX_POINTS,
            "dev_share": DEV_SHARE, "limit": LIMIT,
            "outputs": [o.lower() for o in outputs], "source": "vvdd#branch"}
    params = {"ramp_rise": spice_ps(ramp_rise), "ramp_fall": spice_ps(ramp_fall), "t_rise": spice_ps(T_RISE_PS),
              "t_fall": spice_ps(T_FALL_PS), "cload": spice_ff(CLOAD_FF)}
    fields = FIELDS + tuple("v_%s_%s" % (o.lower(), end) for o in outputs for end in ("start", "end"))
    return Point(params=params, tran=(spice_ps(TMAX_PS), spice_ps(T_STOP_PS), spice_ps(TMAX_PS)),
                 vectors=["clk", "vvdd#branch"] + [o.lower() for o in outputs], spec=spec, fields=fields)


def measure_supply_current(vecs: dict, spec: dict) -> dict:
    """Figures of one run: leakage (mA), window (ps), charge (fC) and peak (mA) before and after compaction, the
    output levels at the run's ends (V), and the breakpoints t_NN (ps) and i_NN (mA)."""
    # ngspice's branch current flows into the source's + node, so the current drawn is its negative
    t_s = np.asarray(vecs["time"], dtype=float)
    i_ma = -ampere_to_ma(np.asarray(vecs[spec["source"]], dtype=float))
    t_s, i_ma = _arrays(t_s, i_ma, "VDD current")
    vdd = spec["vdd"]
    t50 = measure.crossing(t_s, vecs["clk"], spec["input_rise"] * vdd, True, spec["t_rise_ps"] * PS, "CLK rise")

    # leakage over the quiet window, kept as a DC sink apart from the PWL
    q0, q1 = spec["quiet_ps"]
    leak = measure.charge(t_s, i_ma, q0 * PS, q1 * PS, "leakage window") / ((q1 - q0) * PS)

    # window, compaction and check
    t_ps = s_to_ps(t_s)
    active = i_ma - leak
    tw, iw = clip_window(t_ps, active, [tuple(spec["quiet_ps"]), tuple(spec["tail_ps"])], spec["clip_share"],
                         "VDD current less leakage")
    tc, ic = compact(tw, iw, spec["max_points"], spec["dev_share"], "VDD current")
    figs = check_compaction(tw, iw, tc, ic, spec["limit"], spec["max_points"], "VDD current")

    # times from CLK's 50 % rise, the clock arrival that a rail attaches the file at
    t50_ps = s_to_ps(t50)
    figs.update(leakage_ma=float(leak), t50_ps=t50_ps, window_start_ps=float(tw[0] - t50_ps),
                window_end_ps=float(tw[-1] - t50_ps),
                charge_outside_fc=charge(t_ps, active) - charge(tw, iw))
    for o in spec["outputs"]:
        v = np.asarray(vecs[o], dtype=float)
        figs["v_%s_start" % o], figs["v_%s_end" % o] = float(v[0]), float(v[-1])
    for k, (a, b) in enumerate(zip(tc, ic)):
        figs[BREAKPOINT[0] % k] = float(a - t50_ps)
        figs[BREAKPOINT[1] % k] = float(b)
    figs["points_raw"], figs["points"] = float(figs["points_raw"]), float(figs["points"])
    return figs


def breakpoints(figs: dict, what: str) -> tuple[np.ndarray, np.ndarray]:
    """The compacted PWL from a run's figures. A count that does not match the figures raises CurrentsError."""
    n = figs.get("points")
    if not isinstance(n, (int, float)) or n != int(n) or not 2 <= n <= MAX_POINTS:
        raise CurrentsError("%s: breakpoint count %r is not an integer in 2..%d" % (what, n, MAX_POINTS))
    try:
        t = np.array([figs[BREAKPOINT[0] % k] for k in range(int(n))], dtype=float)
        i = np.array([figs[BREAKPOINT[1] % k] for k in range(int(n))], dtype=float)
    except KeyError as exc:
        raise CurrentsError("%s: the figures lack breakpoint %s of %d" % (what, exc.args[0], int(n))) from None
    return t, i


def _num(x: float) -> str:
    return "%.9g" % x


def pwl_text(header: dict, t, i) -> tuple[str, dict]:
    """The file's text and the figures of the PWL as written (charge, peak from the rounded values).

    `header`: cell, corner, command, stimulus, leakage_ma, window and the compaction figures (FIELDS)."""
    tw = np.array([float(_num(x)) for x in t])
    iw = np.array([float(_num(x)) for x in i])
    if np.any(np.diff(tw) <= 0):
        raise CurrentsError("%s: two breakpoints fall within the file's time resolution (%s)"
                            % (header["cell"], _num(tw[int(np.argmin(np.diff(tw)))])))
    if iw[0] != 0.0 or iw[-1] != 0.0:
        raise CurrentsError("%s: the PWL does not start and end at zero" % header["cell"])
    q, peak = charge(tw, iw), float(np.max(iw))
    q_raw, peak_raw = header["charge_raw_fc"], header["peak_raw_ma"]
    lines = [
        "# wirereduce currents: the VDD current of %s less its leakage" % header["cell"],
        "# cell: %s" % header["cell"],
        "# corner: %s" % header["corner"],
        "# command: %s" % header["command"],
        "# stimulus: %s" % header["stimulus"],
        "# time_origin: CLK's 50 %% rising crossing (attach with the clock arrival as delay); it lies %s ps after "
        "the run's start" % _num(header["t50_ps"]),
        "# leakage_ma: %s (mean over %s..%s ps of the run, before the rise; a separate DC source, not in the PWL)"
        % (_num(header["leakage_ma"]), _num(QUIET_PS[0]), _num(QUIET_PS[1])),
        "# window_ps: %s %s (from the time point before the first sample past %s x the largest |i - leakage| "
        "to the one after the last; ends set to zero)" % (_num(t[0]), _num(t[-1]), _num(CLIP_SHARE)),
        "# charge_outside_window_fc: %s" % _num(header["charge_outside_fc"]),
        "# charge_fc: before %s after %s error_pct %.4f" % (_num(q_raw), _num(q), 100 * abs(q - q_raw) / q_raw),
        "# peak_ma: before %s after %s error_pct %.4f" % (_num(peak_raw), _num(peak),
                                                          100 * abs(peak - peak_raw) / peak_raw),
        "# breakpoints: before %d after %d (at most %d; charge and peak each within %g %%)"
        % (int(header["points_raw"]), len(tw), MAX_POINTS, 100 * LIMIT),
        "# largest_deviation_pct_of_peak: %.4f" % (100 * header["deviation"]),
        "# columns: TIME_PS CURRENT_MA",
    ]
    lines += ["%s %s" % (_num(a), _num(b)) for a, b in zip(tw, iw)]
    return "\n".join(lines) + "\n", {"charge_fc": q, "peak_ma": peak,
                                     "charge_err": abs(q - q_raw) / q_raw, "peak_err": abs(peak - peak_raw) / peak_raw}


@dataclass
class Outcome:
    cell: str
    corner: str
    path: Path | None = None
    figures: dict = field(default_factory=dict)
    written: dict = field(default_factory=dict)
    error: str = ""


def code_version() -> str:
    """The cache key's version of the measurement: this module and sim/measure.py."""
    h = hashlib.sha256(measure.MEASURE_VERSION.encode())
    for f in (Path(__file__), Path(measure.__file__)):
        h.update(f.read_bytes())
    return h.hexdigest()


def _resolve(corner):
    if isinstance(corner, str):
        from .options import resolve_corner
        from .kit import get_kit
        return resolve_corner(get_kit("asap7"), corner, None, None)
    return corner


def plan(cells: list[str], corner, build: Path, kit_name: str = "asap7", signoff: tuple[Path, Path] | None = None):
    """One deck job per cell with its point keyed for the cache. Returns (jobs, cache, cell outputs).

    With `signoff` (header, netlist) the one cell's deck includes the sign-off's corner header in place of the
    kit models, and its netlist in place of the kit's."""
    from .char.characterise import load_cells, ngspice_version, thresholds
    from .kit import get_kit
    from .sim import cache as cache_mod
    kit = get_kit(kit_name)
    table = load_cells()["cell"]
    for c in cells:
        if c not in SINK_CELLS:
            kit.find_cell(c)            # an absent kit cell names its nearest names
            raise CurrentsError("%s is no sink cell; the supply currents are of %s" % (c, ", ".join(SINK_CELLS)))
    twice = sorted({c for c in cells if cells.count(c) > 1})
    if twice:
        raise CurrentsError("cells named more than once: %s" % ", ".join(twice))
    th = thresholds(kit.liberty_header(corner.process))
    models, osdi = kit.model_path(corner.process), kit.osdi_path()
    if signoff is not None:
        from .bench import signoff_header
        if len(cells) != 1:
            raise CurrentsError("a sign-off netlist holds one cell; %d cells named" % len(cells))
        models = signoff_header(signoff[0], corner)
        signoff_ports = netlist_ports(signoff[1], cells[0])
    cache = cache_mod.Cache(Path(build) / "cache")
    cache.check_writable()
    version, code = ngspice_version(), code_version()
    corner_key = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    jobs, outputs = [], {}
    for cell in cells:
        pins = table[cell]["pins"]
        inputs = [p for p, a in pins.items() if a["direction"] == "input"]
        outs = [p for p, a in pins.items() if a["direction"] == "output"]
        ports = kit.ports(cell)
        missing = [p for p in pins if p not in ports]
        if missing:
            raise CurrentsError("%s: pins %s are not ports of the kit netlist (%s)" % (cell, missing, ports))
        sides = side_levels(cell, inputs)
        if signoff is not None:
            if [p.upper() for p in signoff_ports] != [p.upper() for p in ports]:
                raise CurrentsError("%s in the sign-off netlist %s has the ports %s; the deck connects the kit's %s"
                                    % (cell, signoff[1], " ".join(signoff_ports), " ".join(ports)))
            netlist = Path(signoff[1])
        else:
            netlist = kit.write_cell(cell, Path(build) / "kit" / "asap7")
        job = DeckJob(name="%s.supply.%s" % (cell, corner.name),
                      text=deck_text(cell, corner, sides, outs, ports, models, netlist),
                      measure="wirereduce.currents:measure_supply_current", osdi=str(osdi),
                      retry_text=deck_text(cell, corner, sides, outs, ports, models, netlist, "sparse"))
        pt = point(corner, outs, th)
        digest = cache_mod.deck_digest(job.text, netlist.parent, files=(osdi,))
        pt.key = cache_mod.point_key(digest, pt.params, corner_key, version, th.__dict__, code,
                                     analysis={"tran": list(pt.tran), "vectors": pt.vectors, "spec": pt.spec})
        job.points.append(pt)
        jobs.append(job)
        outputs[cell] = (sides, outs)
    return jobs, cache, outputs


def netlist_ports(netlist, cell: str) -> list[str]:
    """The ports of `cell`'s .subckt line in the sign-off's netlist, with continuation lines joined. A missing
    or unreadable file, or a cell it does not define, raises CurrentsError."""
    path = Path(netlist)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise CurrentsError("sign-off netlist %s not read: %s" % (path, exc)) from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    m = re.search(r"^[ \t]*\.subckt[ \t]+%s[ \t]+([^\n]*)$" % re.escape(cell), text, re.M | re.I)
    if not m:
        raise CurrentsError("sign-off netlist %s defines no .subckt %s" % (path, cell))
    return [w for w in m.group(1).split() if "=" not in w]


def stimulus_text(sides: dict, outputs: list[str]) -> str:
    held = ", ".join("%s %s" % (p, "high" if v else "low") for p, v in sides.items()) or "no side input"
    return ("decks/supply_current.sp: CLK rises at %s ps and falls at %s ps, %s ps slew (10-90 %%) each; %s; "
            "outputs %s loaded by %s fF each; gear, tmax %s ps"
            % (_num(T_RISE_PS), _num(T_FALL_PS), _num(SLEW_PS), held, " ".join(outputs), _num(CLOAD_FF),
               _num(TMAX_PS)))


def currents(cells: list[str], corner, out_dir: Path, jobs: int, build: Path, command: str,
             kit_name: str = "asap7", out=sys.stdout, signoff: tuple[Path, Path] | None = None) -> list[Outcome]:
    """Supply-current files of `cells` at a resolved corner, one Outcome per cell (a path or the error)."""
    from .sim.pool import run as run_pool
    out_dir = Path(out_dir)
    deck_jobs, cache, outputs = plan(cells, corner, Path(build).resolve(), kit_name, signoff)
    print("currents at %s (%s, %.3g V, %.4g C%s): %d decks" % (corner.name, corner.process, corner.vdd, corner.temp,
                                                             ", " + corner.flag if corner.extrapolated else "",
                                                             len(deck_jobs)), file=out, flush=True)
    results = run_pool(deck_jobs, jobs, Path(build).resolve() / "runs", cache, label="currents %s" % corner.name,
                       out=out)
    out_dir.mkdir(parents=True, exist_ok=True)
    outcomes = []
    for cell, job in zip(cells, deck_jobs):
        oc = Outcome(cell=cell, corner=corner.name)
        path = out_dir / ("%s.%s.pwl" % (cell, corner.name))
        res = results[job.name][0]
        try:
            if res is None or not res.ok:
                raise CurrentsError(res.error if res is not None else "%s: not run" % job.name)
            figs = res.figures
            t, i = breakpoints(figs, job.name)
            sides, outs = outputs[cell]
            moved = [o for o in outs if abs(figs["v_%s_end" % o.lower()] - figs["v_%s_start" % o.lower()])
                     > 0.5 * corner.vdd]
            stim = stimulus_text(sides, outs) + "; outputs that moved between the run's ends: %s" % (
                " ".join(moved) or "none")
            label = "%s (%s, %s V, %s C%s)" % (corner.name, corner.process, _num(corner.vdd), _num(corner.temp),
                                               "; " + corner.flag if corner.extrapolated else "")
            text, written = pwl_text(dict(figs, cell=cell, corner=label, command=command, stimulus=stim), t, i)
            write_atomic(path, text)
            oc.path, oc.figures, oc.written = path, figs, written
        except (CurrentsError, MeasureError) as exc:
            path.unlink(missing_ok=True)       # an earlier file must not stand in for a failed run
            oc.error = str(exc)
        outcomes.append(oc)
    print("  cache: %d hits, %d misses" % (cache.hits, cache.misses), file=out)
    return outcomes


def report_line(oc: Outcome) -> str:
    """One line a written file: leakage, window, charge and peak before and after compaction, errors."""
    f, w = oc.figures, oc.written
    return ("%s: leakage %.4g mA; window %.2f..%.2f ps; %d -> %d breakpoints; charge %.5g -> %.5g fC (%.3f %%); "
            "peak %.5g -> %.5g mA (%.3f %%)"
            % (oc.path, f["leakage_ma"], f["window_start_ps"], f["window_end_ps"], int(f["points_raw"]),
               int(f["points"]), f["charge_raw_fc"], w["charge_fc"], 100 * w["charge_err"], f["peak_raw_ma"],
               w["peak_ma"], 100 * w["peak_err"]))


def run_currents(corner, out_dir, jobs: int, cells=None, build="build", command: str = "",
                 kit_name: str = "asap7", out=sys.stdout, signoff: tuple[Path, Path] | None = None) -> list[Path]:
    """Write the supply-current files at `corner` (resolved, or a sign-off corner's name) for `cells` (all five
    sinks by default) and return their paths.

    A failed cell raises CurrentsRunError naming every failure, after the other cells' files are written."""
    corner = _resolve(corner)
    cells = list(cells) if cells else list(SINK_CELLS)
    command = command or "wirereduce currents --corner %s --out %s" % (corner.name, out_dir)
    outcomes = currents(cells, corner, Path(out_dir), jobs, Path(build), command, kit_name, out, signoff)
    failed = [oc for oc in outcomes if oc.error]
    for oc in outcomes:
        if oc.path:
            print("wrote " + report_line(oc), file=out)
    if failed:
        raise CurrentsRunError("no file for %s" % "; ".join("%s at %s: %s" % (oc.cell, oc.corner, oc.error)
                                                         for oc in failed))
    return [oc.path for oc in outcomes]


def add_arguments(parser) -> None:
    """`wirereduce currents --corner C --out DIR`."""
    parser.add_argument("--corner", default="ss_hot", help="a sign-off corner (ss, ss_hot) or a process (TT, SS, FF)")
    parser.add_argument("--temp", type=float, help="temperature in C (with a process)")
    parser.add_argument("--vdd", type=float, help="supply in V (without it: the kit Liberty's nom_voltage)")
    parser.add_argument("--cells", nargs="+", help="sink cells (without --cells: all five)")
    parser.add_argument("--out", required=True, help="folder; writes OUT/CELL.CORNER.pwl")
    parser.add_argument("--build", default="build", help="cache, imported netlists and run folders")
    parser.add_argument("--kit", default="asap7")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice workers (at most one a cell "
                        "is used)")


def main(args) -> int:
    """Return 0 when every cell's file is written, or 1 when a cell's run failed and has no file.

    A refused input raises CurrentsError, KitError or the CLI's InputError, which cli.main turns into exit 2."""
    from .options import check_output_dir, command_line, resolve_corner
    from .kit import get_kit
    if args.jobs is None or args.jobs < 1:
        raise CurrentsError("--jobs %r: at least 1 worker" % args.jobs)
    for v, flag in ((args.temp, "--temp"), (args.vdd, "--vdd")):
        if v is not None and not math.isfinite(v):
            raise CurrentsError("%s %r is not a finite number" % (flag, v))
    corner = resolve_corner(get_kit(args.kit), args.corner, args.temp, args.vdd)
    out_dir = check_output_dir(args.out, "--out")
    build = check_output_dir(args.build, "--build")
    command = command_line(args) if hasattr(args, "argv") else "wirereduce " + " ".join(sys.argv[1:])
    try:
        run_currents(corner, out_dir, args.jobs, args.cells, build, command, args.kit)
    except CurrentsRunError as exc:
        print("wirereduce: currents: %s" % " ".join(str(exc).split()), file=sys.stderr)
        return 1
    return 0
