"""`wirereduce reduce`: one reduced model of a case, checked, realised and written, or none.

A model that fails a check is not written, and an earlier file of its name is removed so that no stale model
stands in for it.
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..fileio import write_atomic
from ..mna import stamp
from ..spef import read_spef

METHODS = ("prima", "hprima")
BLOCKS = 2                           # hprima's blocks when not given
CAP_TOL = 1e-6                       # model total capacitance against the SPEF's, relative


class ModelCheckError(RuntimeError):
    """A reduced model failed one of its checks; it is not written."""


@dataclass
class Outcome:
    name: str                           # METHOD_qQ, hprima_qQ_bN, hprima_qQ_bN_kQ
    written: list[Path] = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    failed: str = ""                    # the check that failed, with its figure; "" when written
    realization: object = None          # the realised subcircuit (realize.Realization) of a written model


def model_name(method: str, order: int, blocks: int = BLOCKS, order_block: int | None = None) -> str:
    if method == "hprima":
        name = "%s_q%d_b%d" % (method, order, blocks)
        # blocks at the second level's q give the default model, so it keeps the default name
        if order_block is not None and order_block != order:
            name += "_k%d" % order_block
        return name
    return "%s_q%d" % (method, order)


def subckt_name(net_name: str, method: str, order: int, blocks: int = BLOCKS, order_block: int | None = None) -> str:
    return "%s_%s" % (net_name, model_name(method, order, blocks, order_block))


def build_model(case: Path, method: str, order: int, out=None, session=None,
                models_dir: Path | None = None, blocks: int = BLOCKS, order_block: int | None = None) -> Outcome:
    """One model of the case's net, written to `models_dir` (CASE/models when None) if it passes its checks.

    `blocks` and `order_block` (the blocks' own q, `order` when None) serve hprima only. A refused model is
    reported in the Outcome, and its old files are removed.
    """
    from ..nets.case import check_case_files
    from .hier import HierCheckError, hprima
    from .passivity import PassivityError, check_passivity
    from .prima import GXX_CONDITION_MAX, PrimaError, gxx_condition, prima
    from .realize import RealizationError, check_realization, realize

    case = Path(case)
    out = sys.stdout if out is None else out
    if method not in METHODS:
        raise ValueError("unknown method %r; built: %s" % (method, ", ".join(METHODS)))
    name = model_name(method, order, blocks, order_block)
    models = Path(models_dir) if models_dir is not None else case / "models"
    paths = [models / (name + ".sp"), models / (name + ".json")]
    oc = Outcome(name=name)

    # the net's own R, C, L as net.json records them, without pin capacitance or bench loads
    check_case_files(case)
    net = read_spef(case / "net.spef")
    pencil = stamp(net)

    # reduce
    try:
        if method == "hprima":
            model = hprima(net, order, blocks, order_block=order_block)
        else:
            model = prima(pencil, order, name=net.name)
    except (HierCheckError, PrimaError) as exc:
        figs = dict(exc.figures)
        figs.update(case=str(case), net=net.name, method=method, order=order, k=figs.get("states"),
                    p=len(net.ports), n=pencil.size)
        oc.figures = figs
        for p in paths:
            p.unlink(missing_ok=True)
        oc.failed = "%s: %s" % (type(exc).__name__, exc)
        print("%s %s: not written: %s" % (case, name, oc.failed), file=out)
        return oc

    figs = dict(model.figures)
    figs.update(case=str(case), net=net.name, method=method, order=order, k=model.k, p=model.p, n=model.n_full,
                unreduced=model.unreduced)
    if method == "hprima":
        figs["blocks"] = blocks
    oc.figures = figs

    # checks and realisation
    try:
        pas = check_passivity(model)
        figs["passivity"] = dict(pas.figures, passed=pas.passed)
        if not pas.passed:
            raise ModelCheckError("Theorem 1 check failed: %s" % "; ".join(pas.failures))

        cond = gxx_condition(model.Gxx)
        figs["gxx_condition"] = cond
        if not cond <= GXX_CONDITION_MAX:
            raise ModelCheckError("G~_xx is singular (condition %.3g, above %g): the model has a pole at s = 0"
                                  % (cond, GXX_CONDITION_MAX))

        total = net.total_cap_ff()
        mine = model.total_cap_ff()
        if not total > 0:
            raise ModelCheckError("the SPEF total capacitance is %r fF: nothing to compare the model's %r fF "
                                  "with" % (total, mine))
        rel = abs(mine - total) / total
        figs.update(total_cap_ff=mine, spef_total_cap_ff=total, total_cap_rel=rel)
        if not rel <= CAP_TOL:
            raise ModelCheckError("total capacitance %.9g fF against the SPEF's %.9g fF: %.3g relative, above %g"
                                  % (mine, total, rel, CAP_TOL))

        real = realize(model, subckt_name(net.name, method, order, blocks, order_block))
        figs["realization"] = dict(real.figures)
        if session is None:
            from ..sim.ngspice import session as get_session
            session = get_session()
        figs["realization_check"] = check_realization(model, real, session)
        oc.realization = real
    except (ModelCheckError, PassivityError, RealizationError) as exc:
        for p in paths:
            p.unlink(missing_ok=True)
        oc.failed = "%s: %s" % (type(exc).__name__, exc)
        print("%s %s: not written: %s" % (case, name, oc.failed), file=out)
        return oc

    models.mkdir(parents=True, exist_ok=True)
    # the header names the case, not its path, because the cache keys on these bytes and a copy of the project
    # elsewhere (the sign-off's fault copies) must find the same entries for the same model
    header = "* generated by wirereduce reduce (wirereduce/reduce/build.py) from case %s, net.spef\n" % case.name
    write_atomic(paths[0], header + real.text)
    write_atomic(paths[1], json.dumps(_jsonable(figs), indent=1, sort_keys=True) + "\n")
    oc.written = paths
    return oc


def _jsonable(value):
    import numpy as np
    if isinstance(value, dict):
        return {str(k): _jsonable(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_jsonable(v) for v in value]
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    return value
