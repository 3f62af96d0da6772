"""Passivity of a reduced model by Theorem 1 of the HiPRIME paper (section 3.4), checked a second way on Y~(jw).

Theorem 1 holds when C~ is symmetric and nonnegative definite and G~ + G~^T is nonnegative definite. The whole
reduced pencil is checked, ports included. Units are G in mS, C in fF (nH on inductor rows), w in rad/ps and Y
in mS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..factor import FactorError
from .model import ReducedModel

C_ASYMMETRY_REL = 1e-12      # of max|C~|
EIGEN_REL = 1e-10            # of the largest eigenvalue magnitude
FREQUENCIES = 20
NO_POLE_BAND = (1e-3, 1e3)   # rad/ps, for a model with no finite nonzero pole


class PassivityError(ValueError):
    pass


@dataclass
class PassivityResult:
    passed: bool
    figures: dict = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)   # which condition failed, with its figure


def _least_and_scale(sym: np.ndarray) -> tuple[float, float]:
    """Least eigenvalue of a symmetric (Hermitian) matrix and its largest eigenvalue magnitude."""
    if sym.size == 0:
        return 0.0, 0.0
    eig = np.linalg.eigvalsh(sym)
    if not np.all(np.isfinite(eig)):
        raise PassivityError("eigenvalues that are not finite")
    return float(eig[0]), float(np.max(np.abs(eig)))


def check_passivity(model: ReducedModel) -> PassivityResult:
    """Theorem 1 on the whole reduced pencil, and Y~(jw) + Y~(jw)^H at FREQUENCIES points.

    A model that cannot be checked raises PassivityError, so a garbled model is never a pass.
    """
    label = "%s %s q=%s model" % (model.net, model.method, model.order)

    try:
        model.check_shapes()
        model.check_finite()
    except ValueError as err:
        raise PassivityError("passivity check of %s cannot run: %s" % (label, err)) from None
    G, C = model.pencil()
    fig: dict = {}
    failures: list[str] = []

    # C~ symmetric
    c_scale = float(np.max(np.abs(C))) if C.size else 0.0
    asym = float(np.max(np.abs(C - C.T))) if C.size else 0.0
    fig["c_asymmetry"] = asym / c_scale if c_scale > 0 else asym
    first = asym <= C_ASYMMETRY_REL * c_scale
    if not first:
        failures.append("C~ is not symmetric: max|C~ - C~^T| = %.3g of max|C~| (limit %g)"
                        % (fig["c_asymmetry"], C_ASYMMETRY_REL))

    # G~ + G~^T and C~ nonnegative definite
    try:
        fig["g_sym_least"], fig["g_sym_scale"] = _least_and_scale((G + G.T) / 2)
        fig["c_least"], fig["c_scale"] = _least_and_scale((C + C.T) / 2)
    except (PassivityError, FactorError, np.linalg.LinAlgError) as err:
        raise PassivityError("passivity check of %s cannot run: %s" % (label, err)) from None
    if fig["g_sym_least"] < -EIGEN_REL * fig["g_sym_scale"]:
        first = False
        failures.append("(G~ + G~^T)/2 has least eigenvalue %.6g mS, below -%g x %.6g mS"
                        % (fig["g_sym_least"], EIGEN_REL, fig["g_sym_scale"]))
    if fig["c_least"] < -EIGEN_REL * fig["c_scale"]:
        first = False
        failures.append("C~ has least eigenvalue %.6g fF, below -%g x %.6g fF"
                        % (fig["c_least"], EIGEN_REL, fig["c_scale"]))

    # Y~(jw) + Y~(jw)^H on the imaginary axis
    try:
        omegas = frequency_grid(model)
        worst = None
        for w in omegas:
            y = model.admittance(1j * w)
            if not np.all(np.isfinite(y)):
                raise PassivityError("Y~(j %.6g rad/ps) holds a value that is not finite" % w)
            least, scale = _least_and_scale(y + y.conj().T)
            ratio = least / scale if scale > 0 else 0.0
            # worst point by ratio, then by eigenvalue, because a one-port ratio is -1 wherever Re Y < 0
            if worst is None or (ratio, least) < worst[:2]:
                worst = (ratio, least, scale, float(w))
    except (PassivityError, FactorError, np.linalg.LinAlgError) as err:
        raise PassivityError("passivity check of %s cannot run: %s" % (label, err)) from None
    fig["y_herm_least_ratio"], fig["y_herm_least"], fig["y_herm_scale"], fig["y_herm_worst_rad_per_ps"] = worst
    fig["y_band_rad_per_ps"] = (float(omegas[0]), float(omegas[-1]))
    second = worst[1] >= -EIGEN_REL * worst[2]
    if not second:
        failures.append("Y~(jw) + Y~(jw)^H has least eigenvalue %.6g mS at w = %.6g rad/ps, below -%g x %.6g mS"
                        % (worst[1], worst[3], EIGEN_REL, worst[2]))
    fig["first_check_passed"], fig["second_check_passed"] = first, second
    return PassivityResult(passed=first and second, figures=fig, failures=failures)


def frequency_grid(model: ReducedModel) -> np.ndarray:
    """FREQUENCIES points (rad/ps), log-spaced over the pole magnitudes of Y~(s); a decade either side of a
    single magnitude."""
    mags = np.abs(model.poles())
    mags = mags[np.isfinite(mags) & (mags > 0)]
    if mags.size == 0:
        lo, hi = NO_POLE_BAND
    else:
        lo, hi = float(mags.min()), float(mags.max())
        if lo == hi:
            lo, hi = lo / 10, hi * 10
    return np.logspace(np.log10(lo), np.log10(hi), FREQUENCIES)
