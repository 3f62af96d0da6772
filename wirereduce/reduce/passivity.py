"""The passivity check of a reduced model (architecture section 5.3; HiPRIME (DAC 2002), section 3.4, Theorem 1).

Theorem 1 of the paper and its proof: Y(s) of a congruence-reduced model is positive real when C~ is symmetric
and nonnegative definite and G~ + G~^T is nonnegative definite. The check takes the whole reduced pencil, ports
included (ReducedModel.pencil(): G~ = [G~_xx -B~; G~_px G_pp], C~ = diag(C~_xx, C_pp)). Units: G in mS, C in
fF (nH on inductor rows), w in rad/ps, Y in mS.

Algorithm check_passivity(model):
  1. Check the input: ports, every block finite and of the shape k states and p ports give; else an error
     (a garbled model is never a pass).
  2. C~ symmetric: max|C~ - C~^T| <= 1e-12 max|C~| (the paper's C_i^T + C_i = 2 C_i, Theorem 1's proof).
  3. Least eigenvalue of (G~ + G~^T)/2 not below -1e-10 times its largest eigenvalue magnitude
     (w*^T (G~' + G~'^T) w >= 0 in Theorem 1's proof).
  4. Least eigenvalue of C~ (its symmetric part) not below -1e-10 times its largest eigenvalue magnitude
     (sigma w*^T (C~' + C~'^T) w >= 0 in the proof).
  5. Second check, independent of steps 2-4: the poles of Y~(s) (finite s with det(G~_xx + s C~_xx) = 0); 20
     frequencies log-spaced from the least to the largest pole magnitude (a decade either side of a single
     pole magnitude; 1e-3 .. 1e3 rad/ps when the model has no finite nonzero pole, as a model with no states,
     whose Y~(jw) + Y~(jw)^H = G_pp + G_pp^T does not depend on w); at each, the least eigenvalue of
     Y~(jw) + Y~(jw)^H not below -1e-10 times its largest eigenvalue magnitude (Theorem 1, condition 2, on
     the imaginary axis). A Y~(jw) that cannot be computed (a singular G~_xx + jw C~_xx) is an error.
  6. Passed when steps 2-5 all hold; the figures hold each least eigenvalue and its scale, and for step 5 the
     frequency of the worst point: the least ratio of least eigenvalue to scale, among equal ratios the least
     eigenvalue (a one-port model's ratio is -1 wherever Re Y < 0), then the first frequency.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..factor import FactorError
from .model import ReducedModel

C_ASYMMETRY_REL = 1e-12      # section 5.3
EIGEN_REL = 1e-10            # section 5.3
FREQUENCIES = 20             # section 5.3
NO_POLE_BAND = (1e-3, 1e3)   # rad/ps; the band of a model with no finite nonzero pole (step 5)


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
    """Theorem 1 of HiPRIME (DAC 2002) on the whole reduced pencil, and Y~(jw) + Y~(jw)^H at 20 frequencies."""
    label = "%s %s q=%s model" % (model.net, model.method, model.order)
    # Step 1
    try:
        model.check_shapes()
        model.check_finite()
    except ValueError as err:
        raise PassivityError("passivity check of %s cannot run: %s" % (label, err)) from None
    G, C = model.pencil()
    fig: dict = {}
    failures: list[str] = []

    # Step 2
    c_scale = float(np.max(np.abs(C))) if C.size else 0.0
    asym = float(np.max(np.abs(C - C.T))) if C.size else 0.0
    fig["c_asymmetry"] = asym / c_scale if c_scale > 0 else asym
    first = asym <= C_ASYMMETRY_REL * c_scale
    if not first:
        failures.append("C~ is not symmetric: max|C~ - C~^T| = %.3g of max|C~| (limit %g)"
                        % (fig["c_asymmetry"], C_ASYMMETRY_REL))

    # Step 3
    try:
        fig["g_sym_least"], fig["g_sym_scale"] = _least_and_scale((G + G.T) / 2)
        fig["c_least"], fig["c_scale"] = _least_and_scale((C + C.T) / 2)
    except (PassivityError, FactorError, np.linalg.LinAlgError) as err:
        raise PassivityError("passivity check of %s cannot run: %s" % (label, err)) from None
    if fig["g_sym_least"] < -EIGEN_REL * fig["g_sym_scale"]:
        first = False
        failures.append("(G~ + G~^T)/2 has least eigenvalue %.6g mS, below -%g x %.6g mS"
                        % (fig["g_sym_least"], EIGEN_REL, fig["g_sym_scale"]))
    # Step 4
    if fig["c_least"] < -EIGEN_REL * fig["c_scale"]:
        first = False
        failures.append("C~ has least eigenvalue %.6g fF, below -%g x %.6g fF"
                        % (fig["c_least"], EIGEN_REL, fig["c_scale"]))

    # Step 5
    try:
        omegas = frequency_grid(model)
        worst = None
        for w in omegas:
            y = model.admittance(1j * w)
            if not np.all(np.isfinite(y)):
                raise PassivityError("Y~(j %.6g rad/ps) holds a value that is not finite" % w)
            least, scale = _least_and_scale(y + y.conj().T)
            ratio = least / scale if scale > 0 else 0.0
            # the least ratio; among equal ratios (one port: -1 wherever Re Y < 0) the least eigenvalue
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

    # Step 6
    return PassivityResult(passed=first and second, figures=fig, failures=failures)


def frequency_grid(model: ReducedModel) -> np.ndarray:
    """Step 5's 20 frequencies (rad/ps), log-spaced over the pole magnitudes of Y~(s)."""
    mags = np.abs(model.poles())
    mags = mags[np.isfinite(mags) & (mags > 0)]
    if mags.size == 0:
        lo, hi = NO_POLE_BAND
    else:
        lo, hi = float(mags.min()), float(mags.max())
        if lo == hi:
            lo, hi = lo / 10, hi * 10
    return np.logspace(np.log10(lo), np.log10(hi), FREQUENCIES)
