"""Input pin capacitance by charge over swing.

The pin is driven by a rise and then a fall of 20 ps slew, with the other inputs held at each combination
of levels in turn and every output loaded by cload. C = Q / vdd, where Q is the charge the pin's source
delivers from an edge to the next, less the settled (leakage) current over the same span. The rise and
fall capacitances are the largest over the combinations, and their ranges run from the least.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from ..sim import measure
from ..sim.pool import DeckJob, Point
from .arcs import SOLVERS
from ..units import PS, coulomb_to_fc, spice_ff, spice_ps

DECKS = Path(__file__).resolve().parents[1] / "decks"
SLEW_PS = 20.0
HALF_PS = 400.0
T_START_PS = 10.0
FIELDS = ("rise_capacitance", "fall_capacitance")      # the figures measure_pincap returns


def side_combinations(inputs: list[str], pin: str) -> list[dict]:
    others = [p for p in inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def deck_text(cell: str, pin: str, side: dict, outputs: list[str], ports: list[str], corner, models: Path,
              netlist: Path, solver: str = "klu") -> str:
    template = (DECKS / "pin_cap.sp").read_text()
    sides = "\n".join("V%s %s 0 %s" % (p, p, "{vdd}" if lvl else "0") for p, lvl in side.items())
    loads = "\n".join("C%s %s 0 {cload}" % (o, o) for o in outputs)
    label = ", ".join("%s=%d" % kv for kv in side.items()) or "no other input"
    return template.format(cell=cell, pin=pin, side=label, vdd=corner.vdd, temp=corner.temp, models=models,
                           netlist=netlist, side_sources=sides, ports=" ".join(ports), loads=loads,
                           solver=solver, solver_note=SOLVERS[solver])


def measure_pincap(vecs: dict, spec: dict) -> dict:
    """Charge over swing of each edge (fF); the source current is negative when it feeds the pin."""
    t, i = vecs["time"], vecs[spec["source"]]
    vdd = spec["vdd"]
    t_r, t_f, t_end = spec["t_rise"], spec["t_fall"], spec["t_stop"]
    tail = 0.05 * (t_f - t_r)
    i_high = float(measure.charge(t, i, t_f - tail, t_f, "settled current, pin high") / tail)
    i_low = float(measure.charge(t, i, t_end - tail, t_end, "settled current, pin low") / tail)
    q_rise = -(measure.charge(t, i, t_r, t_f, "rising edge") - i_high * (t_f - t_r))
    q_fall = measure.charge(t, i, t_f, t_end, "falling edge") - i_low * (t_end - t_f)
    c_rise, c_fall = coulomb_to_fc(q_rise) / vdd, coulomb_to_fc(q_fall) / vdd
    if not (c_rise > 0 and c_fall > 0):
        raise measure.MeasureError("charge over swing not positive (rise %.4g fF, fall %.4g fF)" % (c_rise, c_fall))
    return dict(zip(FIELDS, (c_rise, c_fall)))


def jobs_for_pin(cell: str, pin: str, inputs: list[str], outputs: list[str], ports: list[str], load_ff: float,
                 corner, models: Path, netlist: Path, osdi: Path, th: measure.Thresholds) -> list[DeckJob]:
    out = []
    for k, side in enumerate(side_combinations(inputs, pin)):
        text = deck_text(cell, pin, side, outputs, ports, corner, models, netlist)
        job = DeckJob(name="%s.cap-%s.s%d.%s" % (cell, pin, k, corner.name), text=text,
                      measure="wirereduce.char.pincap:measure_pincap", osdi=str(osdi),
                      retry_text=deck_text(cell, pin, side, outputs, ports, corner, models, netlist, "sparse"))
        t_rise, t_fall, t_stop = T_START_PS, T_START_PS + HALF_PS, T_START_PS + 2 * HALF_PS
        spec = {"vdd": corner.vdd, "t_rise": t_rise * PS, "t_fall": t_fall * PS, "t_stop": t_stop * PS,
                "source": "v%s#branch" % pin.lower(), "side": side}
        params = {"ramp_rise": spice_ps(measure.full_ramp(SLEW_PS, th, True)),
                  "ramp_fall": spice_ps(measure.full_ramp(SLEW_PS, th, False)),
                  "cload": spice_ff(load_ff), "t_rise": spice_ps(t_rise), "t_fall": spice_ps(t_fall)}
        job.points.append(Point(params=params, tran=(spice_ps(1.0), spice_ps(t_stop + 5.0), spice_ps(1.0)),
                                vectors=[spec["source"]], spec=spec, fields=FIELDS))
        out.append(job)
    return out
