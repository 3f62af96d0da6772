"""Characterise cells at a corner and write their Liberty (OUT/CORNER/CELL.lib).

A cell whose runs did not all succeed is left out of the corner's Liberty and listed with its failures.
"""
from __future__ import annotations

import hashlib
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import get_kit
from ..sim import cache as cache_mod
from ..sim import measure
from ..sim.pool import run as run_pool
from . import arcs, liberty, pincap

CELLS_TOML = Path(__file__).resolve().parent / "cells.toml"


@dataclass
class Outcome:
    cell: str
    corner: str
    path: Path | None = None
    failures: list[str] = field(default_factory=list)
    runs: int = 0


def load_cells(path: Path = CELLS_TOML) -> dict:
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    if "cell" not in data or "index" not in data:
        raise ValueError("%s: needs [index] and [cell.NAME] tables" % path)
    return data


def thresholds(header) -> measure.Thresholds:
    a = header.number
    return measure.Thresholds(
        input_rise=a("input_threshold_pct_rise") / 100, input_fall=a("input_threshold_pct_fall") / 100,
        output_rise=a("output_threshold_pct_rise") / 100, output_fall=a("output_threshold_pct_fall") / 100,
        slew_lower_rise=a("slew_lower_threshold_pct_rise") / 100,
        slew_upper_rise=a("slew_upper_threshold_pct_rise") / 100,
        slew_lower_fall=a("slew_lower_threshold_pct_fall") / 100,
        slew_upper_fall=a("slew_upper_threshold_pct_fall") / 100,
        slew_derate=a("slew_derate_from_library"))


def arc_specs(name: str, spec: dict) -> list[arcs.ArcSpec]:
    inputs = [p for p, a in spec["pins"].items() if a["direction"] == "input"]
    out = []
    for k, a in enumerate(spec.get("arc", [])):
        what = "%s arc %d (%s -> %s)" % (name, k, a["related"], a["pin"])
        states = tuple(arcs.SideState(when=s.get("when", ""),
                                      phases=arcs.parse_phases(s["phases"], inputs, a["related"], what))
                       for s in a["states"])
        out.append(arcs.ArcSpec(cell=name, related=a["related"], pin=a["pin"], sense=a["timing_sense"],
                                timing_type=a["timing_type"], states=states,
                                intrinsic_ps=spec["window"]["intrinsic_ps"],
                                slew_ps_per_ff=spec["window"]["slew_ps_per_ff"]))
    return out


@dataclass
class Plan:
    """Every deck job of some cells at one corner, with what writing their Liberty needs."""
    kit: object
    header: object
    cache: cache_mod.Cache
    cells: dict = field(default_factory=dict)      # name -> (spec, jobs, slews, loads, netlist)
    jobs: list = field(default_factory=list)


def plan(cell_names: list[str], corner, build: Path, kit_name: str = "asap7") -> Plan:
    """The cells' deck jobs at `corner`, each point keyed for the cache."""
    kit = get_kit(kit_name)
    build = Path(build).resolve()
    table = load_cells()
    unknown = [c for c in cell_names if c not in table["cell"]]
    for c in unknown:
        kit.find_cell(c)  # an absent kit cell names its nearest names
    if unknown:
        raise ValueError("no entry in %s for %s" % (CELLS_TOML.name, ", ".join(unknown)))

    header = kit.liberty_header(corner.process)
    th = thresholds(header)
    models, osdi = kit.model_path(corner.process), kit.osdi_path()
    cache = cache_mod.Cache(build / "cache")
    cache.check_writable()  # an unwritable cache fails here, before any run
    version = ngspice_version()
    corner_key = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    code = measurement_version()

    plans = {}
    jobs = []
    for name in cell_names:
        spec = table["cell"][name]
        netlist = kit.write_cell(name, build / "kit" / "asap7")
        ports = kit.ports(name)
        pins = spec["pins"]
        inputs = [p for p, a in pins.items() if a["direction"] == "input"]
        outputs = [p for p, a in pins.items() if a["direction"] == "output"]
        missing = [p for p in pins if p not in ports]
        if missing:
            raise ValueError("%s: pins %s are not ports of the kit netlist (%s)" % (name, missing, ports))
        slews, loads = table["index"]["slews_ps"], spec["loads_ff"]
        cell_jobs = []
        for arc in arc_specs(name, spec):
            cell_jobs += arcs.jobs_for_arc(arc, ports, slews, loads, corner, models, netlist, osdi, th)
        for pin in inputs:
            cell_jobs += pincap.jobs_for_pin(name, pin, inputs, outputs, ports, loads[0], corner, models,
                                             netlist, osdi, th)
        for job in cell_jobs:
            digest = cache_mod.deck_digest(job.text, netlist.parent, files=(osdi,))
            for pt in job.points:
                pt.key = cache_mod.point_key(digest, pt.params, corner_key, version, th.__dict__, code,
                                             analysis={"tran": list(pt.tran), "vectors": pt.vectors,
                                                       "spec": pt.spec})
        plans[name] = (spec, cell_jobs, slews, loads, netlist)
        jobs += cell_jobs
    return Plan(kit=kit, header=header, cache=cache, cells=plans, jobs=jobs)


def characterise(cell_names: list[str], corner, out_dir: Path, build: Path, workers: int, command: str,
                 kit_name: str = "asap7", out=sys.stdout) -> list[Outcome]:
    build = Path(build).resolve()
    p = plan(cell_names, corner, build, kit_name)
    kit, header, cache, plans, jobs = p.kit, p.header, p.cache, p.cells, p.jobs
    n = sum(len(j.points) for j in jobs)
    print("char %s at %s (%s, %.3g V, %.4g C%s): %d runs in %d decks"
          % (" ".join(cell_names), corner.name, corner.process, corner.vdd, corner.temp,
             ", " + corner.flag if corner.extrapolated else "", n, len(jobs)), file=out, flush=True)
    results = run_pool(jobs, workers, build / "runs", cache, label="char %s" % corner.name, out=out)
    print("  cache: %d hits, %d misses" % (cache.hits, cache.misses), file=out)

    outcomes = []
    for name, (spec, cell_jobs, slews, loads, netlist) in plans.items():
        oc = Outcome(cell=name, corner=corner.name, runs=sum(len(j.points) for j in cell_jobs))
        for job in cell_jobs:
            for r in results[job.name]:
                if r is None or not r.ok:
                    oc.failures.append(r.error if r is not None else "%s: not run" % job.name)
        path = out_dir / corner.name / ("%s.lib" % name)
        if oc.failures:
            # left out of this corner's Liberty: an earlier file must not stand in for it
            path.unlink(missing_ok=True)
            outcomes.append(oc)
            continue
        data = assemble(name, spec, cell_jobs, results, slews, loads, corner.name)
        data.update(area_um2=kit.area_um2(name), netlist=kit.find_cell(name)[1].name)
        liberty.write(path, data, header, corner, liberty.source_hash(), command)
        oc.path = path
        outcomes.append(oc)
    return outcomes


def assemble(name: str, spec: dict, cell_jobs, results, slews, loads, corner_name: str) -> dict:
    """Tables and pin capacitances from the runs' figures; one timing group per arc and `when`."""
    data = {"name": name, "slews_ps": slews, "loads_ff": loads, "pins": spec["pins"],
            "clock_gating_integrated_cell": spec.get("clock_gating_integrated_cell"),
            "statetable": spec.get("statetable"), "ff": spec.get("ff"), "latch": spec.get("latch"),
            "timing": {}, "pincap": {}}
    for arc in arc_specs(name, spec):
        whens = list(dict.fromkeys(st.when for st in arc.states))
        for when in whens:
            members = [k for k, st in enumerate(arc.states) if st.when == when]
            tables = {}
            for edge in ("rise", "fall"):
                with_edge = [k for k in members if edge in arc.states[k].edges()]
                if not with_edge:
                    continue
                figs = arcs.slowest([[r.figures for r in results[arcs.job_name(arc, k, corner_name)]]
                                     for k in with_edge], edge)
                n = len(loads)
                delay = [[figs[i * n + j]["%s_delay" % edge] for j in range(n)] for i in range(len(slews))]
                slew = [[figs[i * n + j]["%s_slew" % edge] for j in range(n)] for i in range(len(slews))]
                tables[edge] = (delay, slew)
            data["timing"].setdefault(arc.pin, []).append(
                {"related": arc.related, "sense": arc.sense, "timing_type": arc.timing_type, "when": when,
                 "tables": tables})
    for pin, attrs in spec["pins"].items():
        if attrs["direction"] != "input":
            continue
        figs = [r.figures for j in cell_jobs if j.name.startswith("%s.cap-%s." % (name, pin))
                for r in results[j.name]]
        rise = [f["rise_capacitance"] for f in figs]
        fall = [f["fall_capacitance"] for f in figs]
        data["pincap"][pin] = {"rise": max(rise), "rise_min": min(rise), "fall": max(fall), "fall_min": min(fall)}
    return data


def measurement_version() -> str:
    """The cache key's version of the measurement code: the files that lay out runs and measure them.
    The deck text and each point's analysis are keyed separately (sim/cache.py)."""
    h = hashlib.sha256(measure.MEASURE_VERSION.encode())
    for mod in (measure, arcs, pincap):
        h.update(Path(mod.__file__).read_bytes())
    return h.hexdigest()


def ngspice_version() -> str:
    """The library's version, read in a child process so this process never loads libngspice."""
    import subprocess
    code = "from wirereduce.sim.ngspice import Session; print(Session().version)"
    res = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                         cwd=str(Path(__file__).resolve().parents[2]))
    if res.returncode != 0 or not res.stdout.strip():
        raise RuntimeError("could not read the ngspice version: %s" % (res.stderr.strip()[-400:]))
    return res.stdout.strip().splitlines()[-1]
