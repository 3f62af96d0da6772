"""Delay and slew tables of combinational-type arcs (architecture section 7.3, W1).

Algorithm (one arc, one side state, one corner):
1. Fill `decks/char_arc.sp` with the cell, the corner's models and temperature, and the side-pin sources
   (`pre` levels while the related pin is low, `post` levels set while it is high).
2. For every (slew, load) of the index: alter the full-swing ramp times (the slew over the share of the swing
   between the header's slew thresholds, times its derate), `cload` and the edge times, run `tran` with
   tmax = min(2 ps, max(0.25 ps, (4 ps + 4 ps/fF x load) / 20)).
3. Measure (sim/measure.py): delay 50 % -> 50 % and slew 10-90 % of the output edge that each related edge
   makes, in the header's thresholds; the output must have settled within 1 % of the swing before the next
   edge and at the end.
4. A table value is the slowest side state that the timing group's `when` covers (here each group has one
   state, so the value is that state's own run).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..sim import measure
from ..sim.pool import DeckJob, Point
from ..units import PS, s_to_ps, spice_ff, spice_ps

DECKS = Path(__file__).resolve().parents[1] / "decks"
SETTLE_SHARE = 0.01        # output within 1 % of the swing before the next edge
T_START_PS = 10.0
SIDE_RAMP_PS = 10.0


@dataclass(frozen=True)
class SideState:
    when: str
    pre: dict
    post: dict
    edges: tuple[str, ...]


@dataclass(frozen=True)
class ArcSpec:
    cell: str
    related: str
    pin: str
    sense: str                      # positive_unate or negative_unate
    states: tuple[SideState, ...]

    def out_edge(self, related_edge: str) -> str:
        if self.sense == "positive_unate":
            return related_edge
        if self.sense == "negative_unate":
            return "fall" if related_edge == "rise" else "rise"
        raise ValueError("%s %s->%s: timing_sense %r not handled" % (self.cell, self.related, self.pin, self.sense))


def tmax_ps(load_ff: float) -> float:
    """Step cap: a twentieth of an output-slew estimate (4 ps + 4 ps/fF, below the ICG's own), 0.25..2 ps.

    The input ramp needs no cap of its own: its corners are breakpoints of the PWL source.
    """
    return min(2.0, max(0.25, (4.0 + 4.0 * load_ff) / 20.0))


def half_period_ps(ramp_ps: float, load_ff: float) -> float:
    """Room for the output to settle after an edge: the full ramp plus 2.5 generous output slews (6 ps/fF).

    Too short a room is not a silent error: measure_arc fails a point whose output has not settled.
    """
    return ramp_ps + 30.0 + 2.5 * (6.0 + 6.0 * load_ff)


def side_sources(side_pins: list[str], state: SideState, t_param: str) -> str:
    lines = []
    for p in side_pins:
        if p not in state.pre or p not in state.post:
            raise ValueError("state %r gives no level for side pin %s" % (state.when, p))
        a = "{vdd}" if state.pre[p] else "0"
        b = "{vdd}" if state.post[p] else "0"
        if a == b:
            lines.append("V%s %s 0 %s" % (p, p, a))
        else:
            lines.append("V%s %s 0 pwl(0 %s {%s} %s '%s+%gp' %s)" % (p, p, a, t_param, a, t_param, SIDE_RAMP_PS, b))
    return "\n".join(lines)


def deck_text(arc: ArcSpec, state: SideState, ports: list[str], side_pins: list[str], corner, models: Path,
              netlist: Path) -> str:
    template = (DECKS / "char_arc.sp").read_text()
    return template.format(cell=arc.cell, related=arc.related, pin=arc.pin, when=state.when,
                           vdd=corner.vdd, temp=corner.temp, models=models, netlist=netlist,
                           side_sources=side_sources(side_pins, state, "t_side"),
                           ports=" ".join(ports))


def point(slew_ps: float, load_ff: float, vdd: float, out_first: str, th: measure.Thresholds) -> Point:
    ramp_rise = measure.full_ramp(slew_ps, th, rising=True)
    ramp_fall = measure.full_ramp(slew_ps, th, rising=False)
    t_rise = T_START_PS
    t_side = t_rise + ramp_rise + 5.0
    t_fall = t_rise + half_period_ps(ramp_rise, load_ff)
    t_stop = t_fall + half_period_ps(ramp_fall, load_ff)
    step = tmax_ps(load_ff)
    spec = {"slew_ps": slew_ps, "load_ff": load_ff, "vdd": vdd, "t_rise": t_rise * PS, "t_fall": t_fall * PS,
            "t_stop": t_stop * PS, "out_first": out_first, "thresholds": th.__dict__}
    params = {"ramp_rise": spice_ps(ramp_rise), "ramp_fall": spice_ps(ramp_fall), "cload": spice_ff(load_ff),
              "t_rise": spice_ps(t_rise),
              "t_side": spice_ps(t_side), "t_fall": spice_ps(t_fall)}
    # run a little past t_stop so the last settle check lies inside the run
    return Point(params=params, tran=(spice_ps(step), spice_ps(t_stop + 5.0), spice_ps(step)),
                 vectors=[], spec=spec)


def measure_arc(vecs: dict, spec: dict) -> dict:
    """Figures of one run (ps): delay and slew of the output edge after each related edge."""
    th = measure.Thresholds(**spec["thresholds"])
    t, vin, vout = vecs["time"], vecs[spec["related"]], vecs[spec["pin"]]
    vdd = spec["vdd"]
    first = spec["out_first"]
    second = "fall" if first == "rise" else "rise"
    tol = SETTLE_SHARE * vdd
    out = {}
    # before the first edge the output rests at the rail it leaves
    measure.settled(t, vout, spec["t_rise"], 0.0 if first == "rise" else vdd, tol, "output before the first edge")
    measure.settled(t, vout, spec["t_fall"], vdd if first == "rise" else 0.0, tol, "output before the second edge")
    measure.settled(t, vout, spec["t_stop"], 0.0 if first == "rise" else vdd, tol, "output at the end")
    for in_rise, t_edge, edge in ((True, spec["t_rise"], first), (False, spec["t_fall"], second)):
        d = measure.delay(t, vin, vout, vdd, in_rise, edge == "rise", t_edge, th, "%s delay" % edge)
        s = measure.slew(t, vout, vdd, edge == "rise", t_edge, th, "%s slew" % edge)
        out["%s_delay" % edge] = s_to_ps(d)
        out["%s_slew" % edge] = s_to_ps(s)
    return out


def job_name(arc: ArcSpec, state_index: int, corner_name: str) -> str:
    return "%s.%s-%s.s%d.%s" % (arc.cell, arc.related, arc.pin, state_index, corner_name)


def jobs_for_arc(arc: ArcSpec, ports: list[str], side_pins: list[str], slews: list[float], loads: list[float],
                 corner, models: Path, netlist: Path, osdi: Path, th: measure.Thresholds) -> list[DeckJob]:
    out = []
    first = arc.out_edge("rise")
    for k, state in enumerate(arc.states):
        text = deck_text(arc, state, ports, side_pins, corner, models, netlist)
        job = DeckJob(name=job_name(arc, k, corner.name), text=text,
                      measure="wirereduce.char.arcs:measure_arc", osdi=str(osdi))
        for s in slews:
            for c in loads:
                pt = point(s, c, corner.vdd, first, th)
                pt.vectors = [arc.related.lower(), arc.pin.lower()]
                pt.spec.update({"related": arc.related.lower(), "pin": arc.pin.lower()})
                job.points.append(pt)
        out.append(job)
    return out
