"""`wirereduce reduce`: one reduced model of a case, checked and realised, or none (architecture W3-W6).

Algorithm build_model(case, method, order, blocks):
1. Check net.sp and net.spef against the sha256 that net.json records (nets.case.check_case_files; a
   mismatch, or a net.json without them, is refused as an input, CaseFilesError). Read the case's SPEF
   (`net.spef`, the net's own R, C, L: section 5.1) and stamp eq. (1) in port-node form (mna.py); pin
   capacitance and bench loads are never stamped here (design review O1).
2. Reduce: PRIMA (section 5.2, 6.3), or hierarchical PRIMA in `blocks` blocks (section 6.4, hier.py; `blocks`
   serves hprima only). The model's own figures: k, p, n, `unreduced` (k > n/4), ||V^T V - I||_max, the first
   q block moments' match, elements and nonzeros beside the flat pencil's; for hprima also the blocks, the
   common ports, the glued pencil and both levels' figures. An hprima model that hier.py refuses (Theorem 1 on
   a block or on the final model, ||V^T V - I||_max at either level, the second level's moments, a singular
   block G~_xx) is not written, as in step 6.
3. Theorem 1 (section 5.3) on the whole reduced pencil, and Y(jw) + Y(jw)^H at 20 frequencies; G~_xx not
   singular (condition at most 1e12: congruence keeps passivity but not the rank of G~_xx, and PRIMA at q = 1
   on an RLC mesh gave a pole at s = 0). A model that fails is not realised.
4. The model's total capacitance 1^T Y~_1 1 against the SPEF `*D_NET` total within 1e-6 relative (section
   5.1, design review O1).
5. Realise it as an ngspice subcircuit in real modal form (section 5.4) and check the subcircuit in ngspice
   (`.op`, `.ac` at three frequencies) against the Python Y~(s) within 1e-6 relative.
6. Write `CASE/models/METHOD_qQ.sp` and `METHOD_qQ.json` (`hprima_qQ_bN.*` for hprima; figures, passivity,
   realisation check), each whole or not at all. A model that failed step 3, 4 or 5 is not written, and an
   earlier file of that name is removed, so no stale model stands in for it.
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
CAP_TOL = 1e-6


class ModelCheckError(RuntimeError):
    """A reduced model failed one of its checks; it is not written."""


@dataclass
class Outcome:
    name: str                           # METHOD_qQ, hprima_qQ_bN
    written: list[Path] = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    failed: str = ""                    # the check that failed, with its figure; "" when written


def model_name(method: str, order: int, blocks: int = BLOCKS) -> str:
    if method == "hprima":
        return "%s_q%d_b%d" % (method, order, blocks)
    return "%s_q%d" % (method, order)


def subckt_name(net_name: str, method: str, order: int, blocks: int = BLOCKS) -> str:
    return "%s_%s" % (net_name, model_name(method, order, blocks))


def build_model(case: Path, method: str, order: int, out=None, session=None,
                models_dir: Path | None = None, blocks: int = BLOCKS) -> Outcome:
    """Steps 1-6; the model files go to `models_dir` (CASE/models unless given). `blocks`: hprima's."""
    from ..nets.case import check_case_files
    from .hier import HierCheckError, hprima
    from .passivity import PassivityError, check_passivity
    from .prima import GXX_CONDITION_MAX, PrimaError, gxx_condition, prima
    from .realize import RealizationError, check_realization, realize

    case = Path(case)
    out = sys.stdout if out is None else out
    if method not in METHODS:
        raise ValueError("unknown method %r; built: %s" % (method, ", ".join(METHODS)))
    name = model_name(method, order, blocks)
    models = Path(models_dir) if models_dir is not None else case / "models"
    paths = [models / (name + ".sp"), models / (name + ".json")]
    oc = Outcome(name=name)

    check_case_files(case)                                              # step 1
    net = read_spef(case / "net.spef")
    pencil = stamp(net)
    if method == "hprima":                                              # step 2
        try:
            model = hprima(net, order, blocks)
        except HierCheckError as exc:
            figs = dict(exc.figures)
            figs.update(case=str(case), net=net.name, method=method, order=order, k=figs.get("states"),
                        p=len(net.ports), n=pencil.size)
            oc.figures = figs
            for p in paths:
                p.unlink(missing_ok=True)
            oc.failed = "%s: %s" % (type(exc).__name__, exc)
            print("%s %s: not written: %s" % (case, name, oc.failed), file=out)
            return oc
    else:
        try:
            model = prima(pencil, order, name=net.name)
        except PrimaError as exc:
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
    try:
        pas = check_passivity(model)                                    # step 3
        figs["passivity"] = dict(pas.figures, passed=pas.passed)
        if not pas.passed:
            raise ModelCheckError("Theorem 1 check failed: %s" % "; ".join(pas.failures))
        cond = gxx_condition(model.Gxx)                                 # step 3: a pole at s = 0
        figs["gxx_condition"] = cond
        if not cond <= GXX_CONDITION_MAX:
            raise ModelCheckError("G~_xx is singular (condition %.3g, above %g): the model has a pole at s = 0"
                                  % (cond, GXX_CONDITION_MAX))
        total = net.total_cap_ff()                                      # step 4
        mine = model.total_cap_ff()
        if not total > 0:
            raise ModelCheckError("the SPEF total capacitance is %r fF: nothing to compare the model's %r fF "
                                  "with" % (total, mine))
        rel = abs(mine - total) / total
        figs.update(total_cap_ff=mine, spef_total_cap_ff=total, total_cap_rel=rel)
        if not rel <= CAP_TOL:
            raise ModelCheckError("total capacitance %.9g fF against the SPEF's %.9g fF: %.3g relative, above %g"
                                  % (mine, total, rel, CAP_TOL))
        real = realize(model, subckt_name(net.name, method, order, blocks))     # step 5
        figs["realization"] = dict(real.figures)
        if session is None:
            from ..sim.ngspice import session as get_session
            session = get_session()
        figs["realization_check"] = check_realization(model, real, session)
    except (ModelCheckError, PassivityError, RealizationError) as exc:                  # step 6: no stale model stands in
        for p in paths:
            p.unlink(missing_ok=True)
        oc.failed = "%s: %s" % (type(exc).__name__, exc)
        print("%s %s: not written: %s" % (case, name, oc.failed), file=out)
        return oc
    models.mkdir(parents=True, exist_ok=True)
    # the case's name, not its path: the cache keys on these bytes, and a copy of the project elsewhere (the
    # sign-off's fault copies) must find the same entries for the same model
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
