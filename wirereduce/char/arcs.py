"""Delay and slew tables of timing arcs, characterised from phase sequences.

An arc is run in one or more side states, each a sequence of phases. A phase sets the levels of some
inputs, the others keeping theirs, and may mark the output edge that the related pin's edge in it makes
(`"CLK=1 : rise"`). Earlier phases set the cell's state (a first clock edge, a reset), so one engine serves
combinational, edge-triggered and latch arcs and asynchronous clear and preset.

The related pin's edge is a straight ramp whose full swing is the slew divided by the share of the swing
between the slew thresholds, times the derate. Side pins change after it has ended. A table value of a
timing group (one `when`) is the slowest of the group's states at that point, with that state's slew.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..sim import measure
from ..sim.pool import DeckJob, Point
from ..units import PS, s_to_ps, spice_ff, spice_ps

DECKS = Path(__file__).resolve().parents[1] / "decks"
SETTLE_SHARE = 0.01        # output within 1 % of the swing before and after a measured edge
T_START_PS = 20.0          # phase 1 starts here (phase 0 is the DC operating point's state)
SIDE_RAMP_PS = 10.0        # full swing of a side pin's change
SIDE_GAP_PS = 10.0         # a side pin waits this long after the related pin's ramp has ended
_PHASE = re.compile(r"^\s*((?:\w+=[01]\s*)*)(?::\s*(rise|fall)\s*)?$")


class ArcError(ValueError):
    """A phase sequence that cannot give the figures asked for."""


@dataclass(frozen=True)
class Phase:
    levels: dict            # every input's level in this phase
    measure: str | None     # output edge measured at the related pin's edge in this phase


@dataclass(frozen=True)
class SideState:
    when: str
    phases: tuple[Phase, ...]

    def edges(self) -> tuple[str, ...]:
        return tuple(p.measure for p in self.phases if p.measure)


@dataclass(frozen=True)
class ArcSpec:
    cell: str
    related: str
    pin: str
    sense: str                      # positive_unate, negative_unate, non_unate
    timing_type: str                # combinational, rising_edge, falling_edge, preset, clear
    states: tuple[SideState, ...]
    intrinsic_ps: float = 30.0      # estimates that size the run windows (cells.toml), not figures
    slew_ps_per_ff: float = 6.0


def parse_phases(texts: list[str], inputs: list[str], related: str, what: str) -> tuple[Phase, ...]:
    """`["CLK=0 D=1", "CLK=1 : rise"]` -> phases with every input's level; the first phase names all."""
    levels: dict = {}
    out = []
    for k, text in enumerate(texts):
        m = _PHASE.match(text)
        if not m:
            raise ArcError("%s: phase %d %r is not 'PIN=0|1 ... [: rise|fall]'" % (what, k, text))
        new = dict(levels)
        for word in m.group(1).split():
            pin, lvl = word.split("=")
            if pin not in inputs:
                raise ArcError("%s: phase %d names %s, not an input (%s)" % (what, k, pin, ", ".join(inputs)))
            new[pin] = int(lvl)
        if k == 0:
            missing = [p for p in inputs if p not in new]
            if missing:
                raise ArcError("%s: the first phase must set every input; missing %s" % (what, ", ".join(missing)))
            if m.group(2):
                raise ArcError("%s: the first phase is the DC state and measures nothing" % what)
        else:
            changed = [p for p in inputs if new[p] != levels[p]]
            if m.group(2):
                if related not in changed:
                    raise ArcError("%s: phase %d measures an edge but %s does not change" % (what, k, related))
                if len(changed) > 1:
                    raise ArcError("%s: phase %d measures an edge while side pins change too" % (what, k))
            if not changed:
                raise ArcError("%s: phase %d changes nothing" % (what, k))
        out.append(Phase(levels=new, measure=m.group(2)))
        levels = new
    if not any(p.measure for p in out):
        raise ArcError("%s: no phase measures an edge" % what)
    return tuple(out)


def tmax_ps(load_ff: float, slew_ps_per_ff: float) -> float:
    """Step cap: a twentieth of the output-slew estimate (5 ps + slew_ps_per_ff x load), 0.25..2 ps.

    The input ramps need no cap of their own: their corners are breakpoints of the PWL sources. Runs on
    DFFHQNx1 at ss: 1 ps against 0.344 ps moved no figure by more than 0.07 ps; 2 ps, by 0.2 ps. A 5 ps cap
    failed to converge ("timestep too small") on NAND2xp33 at ss_hot, so 2 ps is the cap.
    """
    return min(2.0, max(0.25, (5.0 + slew_ps_per_ff * load_ff) / 20.0))


def settle_ps(load_ff: float, intrinsic_ps: float, slew_ps_per_ff: float) -> float:
    """Room for the output to settle after an edge: the cell's intrinsic delay plus 2.5 output slews
    (5 ps + slew_ps_per_ff x load), both estimates from cells.toml.

    Too short a room is not a silent error: measure_arc fails a point whose output has not settled.
    """
    return intrinsic_ps + 2.5 * (5.0 + slew_ps_per_ff * load_ff)


def layout(phases: tuple[Phase, ...], related: str, ramp_rise: float, ramp_fall: float,
           settle: float) -> tuple[list[float], float]:
    """Start of every phase (ps; phase 0 starts at 0) and the end of the run."""
    starts = [0.0]
    t = T_START_PS
    for k in range(1, len(phases)):
        starts.append(t)
        prev, cur = phases[k - 1].levels, phases[k].levels
        span = 0.0
        if cur[related] != prev[related]:
            span += (ramp_rise if cur[related] else ramp_fall) + SIDE_GAP_PS
        if any(cur[p] != prev[p] for p in cur if p != related):
            span += SIDE_RAMP_PS + SIDE_GAP_PS
        t += span + settle
    return starts, t


def sources(phases: tuple[Phase, ...], related: str) -> str:
    """One PWL source per input; breakpoints are `.param` expressions of the phase starts t1, t2, ..."""
    lines = []
    for pin in phases[0].levels:
        lvl = phases[0].levels[pin]
        pts = ["0 %s" % ("{vdd}" if lvl else "0")]
        for k in range(1, len(phases)):
            prev, cur = phases[k - 1].levels, phases[k].levels
            if cur[pin] == prev[pin]:
                continue
            a, b = ("0", "{vdd}") if cur[pin] else ("{vdd}", "0")
            if pin == related:
                ramp = "ramp_rise" if cur[pin] else "ramp_fall"
                pts.append("{t%d} %s '{t%d}+%s' %s" % (k, a, k, ramp, b))
            elif cur[related] != prev[related]:
                ramp = "ramp_rise" if cur[related] else "ramp_fall"
                start = "{t%d}+%s+%gp" % (k, ramp, SIDE_GAP_PS)
                pts.append("'%s' %s '%s+%gp' %s" % (start, a, start, SIDE_RAMP_PS, b))
            else:
                pts.append("{t%d} %s '{t%d}+%gp' %s" % (k, a, k, SIDE_RAMP_PS, b))
        if len(pts) == 1:
            lines.append("V%s %s 0 %s" % (pin, pin, pts[0].split()[1]))
        else:
            lines.append("V%s %s 0 pwl(%s)" % (pin, pin, " ".join(pts)))
    return "\n".join(lines)


# KLU runs these decks three to ten times faster than the sparse solver, with figures equal within 0.004 ps
# where both ran (SDFHx1 at ss). It fails on the DC state of some cells, with a singular matrix (DLLx1 at
# ss, SDFHx1 at ss_hot) or node voltages of 1e45 V and "timestep too small" (BUFx2 at ss_hot), so a point
# whose KLU run fails is run again, whole, on the sparse solver. doc/results/solvers.md compares the two.
SOLVERS = {"klu": "KLU solver; a point whose run fails runs again on the sparse solver",
           "sparse": "sparse solver: the second run of a point whose KLU run failed"}


def deck_text(arc: ArcSpec, state: SideState, ports: list[str], corner, models: Path, netlist: Path,
              solver: str = "klu") -> str:
    template = (DECKS / "char_arc.sp").read_text()
    n = len(state.phases)
    starts = " ".join("t%d=%dp" % (k, 100 * k) for k in range(1, n))
    return template.format(cell=arc.cell, related=arc.related, pin=arc.pin, when=state.when or "any side state",
                           timing_type=arc.timing_type, vdd=corner.vdd, temp=corner.temp, models=models,
                           netlist=netlist, starts=starts, sources=sources(state.phases, arc.related),
                           ports=" ".join(ports), solver=solver, solver_note=SOLVERS[solver])


def point(arc: ArcSpec, state: SideState, slew_ps: float, load_ff: float, vdd: float,
          th: measure.Thresholds) -> Point:
    related = arc.related
    ramp_rise = measure.full_ramp(slew_ps, th, rising=True)
    ramp_fall = measure.full_ramp(slew_ps, th, rising=False)
    starts, t_stop = layout(state.phases, related, ramp_rise, ramp_fall,
                            settle_ps(load_ff, arc.intrinsic_ps, arc.slew_ps_per_ff))
    step = tmax_ps(load_ff, arc.slew_ps_per_ff)
    marks = []
    for k, ph in enumerate(state.phases):
        if ph.measure:
            marks.append({"phase": k, "edge": ph.measure, "in_rising": bool(ph.levels[related]),
                          "start": starts[k] * PS,
                          "end": (starts[k + 1] if k + 1 < len(starts) else t_stop) * PS})
    spec = {"slew_ps": slew_ps, "load_ff": load_ff, "vdd": vdd, "t_stop": t_stop * PS, "marks": marks,
            "thresholds": th.__dict__}
    params = {"ramp_rise": spice_ps(ramp_rise), "ramp_fall": spice_ps(ramp_fall), "cload": spice_ff(load_ff)}
    params.update({"t%d" % k: spice_ps(starts[k]) for k in range(1, len(starts))})
    # the figures measure_arc returns; a cached entry lacking one is recomputed (sim/cache.py)
    fields = tuple("%s_%s" % (mk["edge"], kind) for mk in marks for kind in ("delay", "slew"))
    # run a little past the last phase so the last settle check lies inside the run
    return Point(params=params, tran=(spice_ps(step), spice_ps(t_stop + 5.0), spice_ps(step)),
                 vectors=[], spec=spec, fields=fields)


def measure_arc(vecs: dict, spec: dict) -> dict:
    """Figures of one run (ps): delay and slew of each marked output edge."""
    th = measure.Thresholds(**spec["thresholds"])
    t, vin, vout = vecs["time"], vecs[spec["related"]], vecs[spec["pin"]]
    vdd = spec["vdd"]
    tol = SETTLE_SHARE * vdd
    out = {}
    for mk in spec["marks"]:
        edge = mk["edge"]
        rise = edge == "rise"
        measure.settled(t, vout, mk["start"], 0.0 if rise else vdd, tol, "output before the %s edge" % edge)
        measure.settled(t, vout, mk["end"], vdd if rise else 0.0, tol, "output after the %s edge" % edge)
        d = measure.delay(t, vin, vout, vdd, mk["in_rising"], rise, mk["start"], th, "%s delay" % edge)
        s = measure.slew(t, vout, vdd, rise, mk["start"], th, "%s slew" % edge)
        if "%s_delay" % edge in out:
            raise measure.MeasureError("two phases measure the %s edge" % edge)
        out["%s_delay" % edge] = s_to_ps(d)
        out["%s_slew" % edge] = s_to_ps(s)
    return out


def job_name(arc: ArcSpec, state_index: int, corner_name: str) -> str:
    return "%s.%s-%s.s%d.%s" % (arc.cell, arc.related, arc.pin, state_index, corner_name)


def jobs_for_arc(arc: ArcSpec, ports: list[str], slews: list[float], loads: list[float], corner, models: Path,
                 netlist: Path, osdi: Path, th: measure.Thresholds) -> list[DeckJob]:
    out = []
    for k, state in enumerate(arc.states):
        job = DeckJob(name=job_name(arc, k, corner.name),
                      text=deck_text(arc, state, ports, corner, models, netlist),
                      measure="wirereduce.char.arcs:measure_arc", osdi=str(osdi),
                      retry_text=deck_text(arc, state, ports, corner, models, netlist, solver="sparse"))
        for s in slews:
            for c in loads:
                pt = point(arc, state, s, c, corner.vdd, th)
                pt.vectors = [arc.related.lower(), arc.pin.lower()]
                pt.spec.update({"related": arc.related.lower(), "pin": arc.pin.lower()})
                job.points.append(pt)
        out.append(job)
    return out


def slowest(states_figs: list[list[dict]], edge: str) -> list[dict]:
    """Per point, the figures of the state with the largest delay of `edge`."""
    if not states_figs:
        raise ArcError("no state gives the %s edge" % edge)
    out = []
    for per_point in zip(*states_figs):
        out.append(max(per_point, key=lambda f: f["%s_delay" % edge]))
    return out
