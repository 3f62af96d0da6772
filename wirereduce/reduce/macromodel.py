"""The Elmore and AWE models of a net as ngspice subcircuits for playback, and their check in ngspice.

A model holds the load of one bench point (pin capacitance and cload in the loaded net), so one is built per
corner, cload and edge. Its ports are the driver pin, then the sink pins. The driver pin carries the
driving-point admittance as a near capacitor and series RC branches to ground. Each sink pin is a VCVS of gain
1 from the sum of its pole sections, which the driver pin's voltage drives, and nothing on a sink pin loads the
driver.
"""
from __future__ import annotations

import math
import re

import numpy as np

from ..circuit import CircuitError, Net
from ..spice import SpiceError, spice_node
from ..units import ampere_to_ma, hz_to_rad_per_ps, spice_si
from .awe import AweError, awe, loaded_moments
from .elmore import ElmoreError, elmore
from .realize import RealizationError, relative_error

GENERATOR = "wirereduce/reduce/macromodel.py"
STATE_CAP_FF = 1.0          # every state node: 1 fF to ground
SUM_R_KOHM = 1.0            # the sum node's resistor: a VCCS of c mS gives c V
GAIN_ONE_REL = 1e-9         # m0_j against 1 for the Elmore model
C_ROUNDING_REL = 1e-12      # |C_near| against y_1: rounding of a zero near capacitance
CHECK_REL = 1e-6            # ngspice against the fit, relative
CHECK_U = 0.5               # the driver port's DC voltage in the `op` check (V)
_SUBCKT_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class MacromodelError(ValueError):
    """A model that is refused (no subcircuit), or a subcircuit that does not equal its model."""


def _pair(z) -> list[float]:
    z = complex(z)
    return [z.real, z.imag]


def _complex(pair) -> complex:
    return complex(pair[0], pair[1])


def sink_transfer(fig: dict, s: complex) -> complex:
    """H_j(s) = sum_i r_i / (s - p_i) from the figures of one sink."""
    poles = np.array([_complex(p) for p in fig["poles"]])
    res = np.array([_complex(r) for r in fig["residues"]])
    return complex(np.sum(res / (s - poles)))


def driver_admittance(fig: dict, s: complex) -> complex:
    """Y(s) = s C_near + sum_b s C_b / (1 + s R_b C_b) from the driver's figures (mS)."""
    y = s * fig["c_near_ff"]
    for r, c in fig["branches"]:
        y += s * c / (1 + s * r * c)
    return complex(y)


def check_omega(figures: dict) -> float:
    """The check frequency (rad/ps): the least |dominant pole| over the sinks, where the slowest sink is near
    45 degrees."""
    doms = [min(abs(_complex(p)) for p in f["poles"]) for f in figures["sinks"].values()]
    if not doms:
        raise MacromodelError("%s: no sink poles: no check frequency" % figures.get("subckt"))
    return min(doms)


def _check_name(name: str) -> None:
    if not isinstance(name, str) or not _SUBCKT_NAME.match(name):
        raise MacromodelError("%r is no SPICE subcircuit name" % (name,))


def _ports(net: Net) -> list[str]:
    try:
        ports = [spice_node(p) for p in net.ports]
    except SpiceError as exc:
        raise MacromodelError("%s: %s" % (net.name, exc)) from None
    folded = [p.lower() for p in ports]
    for i, p in enumerate(folded):
        if p == "0":
            raise MacromodelError("%s: ground is named as a port" % net.name)
        if folded.index(p) != i:
            raise MacromodelError("%s: ports %s and %s are one SPICE node (SPICE folds case)"
                                  % (net.name, net.ports[folded.index(p)], net.ports[i]))
    return ports


def elmore_subckt(net: Net, pin_caps: dict[str, float], cload_ff: float, name: str, *, corner: str):
    """The Elmore model as (subcircuit text, figures): one pole a sink and the O'Brien-Savarino pi at the
    driver."""
    _check_name(name)
    _ports(net)
    try:
        res = elmore(net, pin_caps, cload_ff)
        lm = loaded_moments(net, pin_caps, cload_ff, 2)
    except (ElmoreError, AweError, CircuitError) as exc:
        raise MacromodelError("%s: no Elmore model: %s" % (net.name, exc)) from None

    sinks = {}
    for s in net.sinks:
        m0, t_d = float(lm.sinks[s.node][0]), res.delays_ps[s.node]
        if not abs(m0 - 1.0) <= GAIN_ONE_REL:
            raise MacromodelError("%s: sink %s has DC gain m0 = %.12g, not 1: the net has a DC path to ground; "
                                  "no Elmore model" % (net.name, s.node, m0))
        if not (t_d > 0 and math.isfinite(t_d)):
            raise MacromodelError("%s: sink %s has T_D = %r ps, not positive: no Elmore model"
                                  % (net.name, s.node, t_d))
        sinks[s.node] = {"poles": [[-1.0 / t_d, 0.0]], "residues": [[m0 / t_d, 0.0]], "t_d_ps": t_d}

    # a near capacitance within rounding of zero is taken as none
    c2, r, c1 = res.pi
    y1 = float(lm.y[1])
    if abs(c2) <= C_ROUNDING_REL * abs(y1):
        c2 = 0.0
    if not (r > 0 and c1 > 0 and c2 >= 0):
        raise MacromodelError("%s: the pi-model C2 = %.6g fF, R = %.6g kohm, C1 = %.6g fF is not realisable with "
                              "positive elements" % (net.name, c2, r, c1))
    figures = {"method": "elmore", "subckt": name, "net": net.name, "corner": corner, "cload_ff": float(cload_ff),
               "pin_caps_ff": {s.node: float(pin_caps[s.node]) for s in net.sinks}, "q": None,
               "ports": list(net.ports), "sinks": sinks,
               "driver": {"c_near_ff": c2, "branches": [[r, c1]], "y1_ff": y1}}
    return subckt_text(net, figures), figures


def awe_subckt(net: Net, pin_caps: dict[str, float], cload_ff: float, q: int, name: str, *, corner: str,
               fallback: bool = True):
    """The AWE model of order q as (subcircuit text, figures); a sink or driving point with no model is refused.

    With `fallback` each pin takes the highest order q' <= q with a stable fit; figures["orders"] holds q'."""
    _check_name(name)
    _ports(net)
    try:
        res = awe(net, pin_caps, cload_ff, q, fallback=fallback)
    except (AweError, ElmoreError, CircuitError) as exc:
        raise MacromodelError("%s: no AWE model at q = %s: %s" % (net.name, q, exc)) from None
    if res.misses:
        raise MacromodelError("%s: no AWE model at q = %d: %s" % (net.name, res.q, "; ".join(
            "%s: %s" % (pin, why) for pin, why in res.misses.items())))

    sinks = {}
    for s in net.sinks:
        fit = res.sinks[s.node]
        sinks[s.node] = {"poles": [_pair(p) for p in fit.poles], "residues": [_pair(r) for r in fit.residues],
                         "t_d_ps": float(-res.sink_moments[s.node][1]), "hankel_cond": fit.hankel_cond}
    drv = res.driving
    figures = {"method": "awe", "subckt": name, "net": net.name, "corner": corner, "cload_ff": float(cload_ff),
               "pin_caps_ff": {s.node: float(pin_caps[s.node]) for s in net.sinks}, "q": res.q,
               "orders": dict(res.orders), "fell_back": res.fell_back,
               "ports": list(net.ports), "sinks": sinks,
               "driver": {"c_near_ff": 0.0, "branches": [[float(r), float(c)] for r, c in drv.branches],
                          "y1_ff": float(res.y_moments[1]), "hankel_cond": drv.fit.hankel_cond}}
    return subckt_text(net, figures), figures


def _sections(k: int, fig: dict, drv: str) -> list[str]:
    """The state elements of sink k and their currents into node sK_sum.

    Every state node has 1 fF to ground, so a VCCS of g mS sets a rate of g per ps. A real pole p with residue
    r is x' = p x - p u with output (-r/p) x. A complex pair with residue r at p = sigma + j omega is
    z = xa + j xb, z' = p z + |p| u with output 2 Re(r z) / |p|. Both forms keep each state near 1 V at DC.
    """
    tag, out = "s%d" % k, "s%d_sum" % k
    lines = []
    poles = [_complex(p) for p in fig["poles"]]
    res = [_complex(r) for r in fig["residues"]]
    done = set()
    for i, (p, r) in enumerate(zip(poles, res)):
        if i in done:
            continue
        if not p.real < 0:
            raise MacromodelError("%s: pole %s rad/ps is not stable" % (tag, p))
        if p.imag == 0:
            x = "%s_x%d" % (tag, i + 1)
            gain = -r.real / p.real
            lines += ["C%s %s 0 %s" % (x, x, spice_si(STATE_CAP_FF, "C")),
                      "R%s %s 0 %s" % (x, x, spice_si(1.0 / -p.real, "R")),
                      "G%s_in 0 %s %s 0 %s" % (x, x, drv, spice_si(-p.real, "G")),
                      "G%s_out 0 %s %s 0 %s" % (x, out, x, spice_si(gain, "G"))]
            continue
        mate = next((j for j in range(i + 1, len(poles)) if j not in done and poles[j] == p.conjugate()), None)
        if mate is None:
            raise MacromodelError("%s: complex pole %s rad/ps has no conjugate" % (tag, p))
        done.add(mate)
        if p.imag < 0:
            p, r = poles[mate], res[mate]
        mag = abs(p)
        xa, xb = "%s_x%da" % (tag, i + 1), "%s_x%db" % (tag, i + 1)
        lines += ["C%s %s 0 %s" % (xa, xa, spice_si(STATE_CAP_FF, "C")),
                  "R%s %s 0 %s" % (xa, xa, spice_si(1.0 / -p.real, "R")),
                  "G%s_%s 0 %s %s 0 %s" % (xa, xb, xa, xb, spice_si(-p.imag, "G")),
                  "G%s_in 0 %s %s 0 %s" % (xa, xa, drv, spice_si(mag, "G")),
                  "C%s %s 0 %s" % (xb, xb, spice_si(STATE_CAP_FF, "C")),
                  "R%s %s 0 %s" % (xb, xb, spice_si(1.0 / -p.real, "R")),
                  "G%s_%s 0 %s %s 0 %s" % (xb, xa, xb, xa, spice_si(p.imag, "G"))]
        for x, c in ((xa, 2 * r.real / mag), (xb, -2 * r.imag / mag)):
            if c != 0:
                lines.append("G%s_out 0 %s %s 0 %s" % (x, out, x, spice_si(c, "G")))
    return lines


def subckt_text(net: Net, fig: dict) -> str:
    """The subcircuit of the figures' poles, residues and driver branches, for the net's ports."""
    ports = _ports(net)
    if list(fig["sinks"]) != [s.node for s in net.sinks] or fig["ports"] != net.ports:
        raise MacromodelError("%s: the figures name sinks %s, not the net's %s" % (net.name, list(fig["sinks"]),
                                                                                   [s.node for s in net.sinks]))
    _check_name(fig["subckt"])
    drv = ports[0]
    method = fig["method"]
    d = fig["driver"]
    head = [
        "* %s: %s model of net %s for playback, written by wirereduce (%s)"
        % (fig["subckt"], "Elmore" if method == "elmore" else "AWE", net.name, GENERATOR),
        "* corner %s; cload %s fF at every sink pin; q %s" % (fig["corner"], repr(fig["cload_ff"]),
                                                            fig["q"] if fig["q"] is not None else "none (Elmore: "
                                                            "one pole a sink)"),
        "* pin capacitance (fF) in the loaded pencil: %s" % ", ".join("%s %r" % (pin, c) for pin, c in
                                                                     fig["pin_caps_ff"].items()),
        "* ports: %s (driver pin, then sink pins); units: SPICE SI" % " ".join(net.ports),
        ("* driver pin %s: O'Brien-Savarino pi from y1, y2, y3: C2 %.9g fF near, R %.9g kohm, C1 %.9g fF far"
         % (net.driver, d["c_near_ff"], d["branches"][0][0], d["branches"][0][1])) if method == "elmore" else
        ("* driver pin %s: %d series RC branches of the [%d/%d] fit of Y(s)/s, times s: %s"
         % (net.driver, len(d["branches"]), _pin_order(fig, net.driver) - 1, _pin_order(fig, net.driver),
            "; ".join("R %.9g kohm C %.9g fF" % (r, c) for r, c in d["branches"]))),
        "* sink pins: a VCVS of gain 1 from sK_sum, the sum of the sink's sections driven by the driver port's "
        "voltage; state nodes 1 fF to ground; a load on a sink pin does not reach the driver (its pin "
        "capacitance is counted once, in the loaded pencil)",
    ]
    for k, (pin, f) in enumerate(fig["sinks"].items()):
        poles = ", ".join(_fmt(_complex(p)) for p in f["poles"])
        res = ", ".join(_fmt(_complex(r)) for r in f["residues"])
        order = "" if method == "elmore" else "q' %d; " % _pin_order(fig, pin)
        head.append("* s%d = %s: T_D %.9g ps; %spoles (rad/ps) %s; residues (1/ps) %s"
                    % (k, pin, f["t_d_ps"], order, poles, res))
    body = [".subckt %s %s" % (fig["subckt"], " ".join(ports))]
    if d["c_near_ff"] != 0:
        body.append("Cdrv_near %s 0 %s" % (drv, spice_si(d["c_near_ff"], "C")))
    for b, (r, c) in enumerate(d["branches"]):
        node = "pi_far" if method == "elmore" else "db%d" % (b + 1)
        body += ["Rdb%d %s %s %s" % (b + 1, drv, node, spice_si(r, "R")),
                 "Cdb%d %s 0 %s" % (b + 1, node, spice_si(c, "C"))]
    for k, (pin, f) in enumerate(fig["sinks"].items()):
        body += _sections(k, f, drv)
        body += ["Rs%d_sum s%d_sum 0 %s" % (k, k, spice_si(SUM_R_KOHM, "R")),
                 "Es%d %s 0 s%d_sum 0 1" % (k, ports[k + 1], k)]
    body.append(".ends %s" % fig["subckt"])
    internal = {w.lower() for line in body[1:-1] for w in line.split()[1:3]} - {p.lower() for p in ports} - {"0"}
    clash = [p for p in ports if p.lower() in internal]
    if clash:
        raise MacromodelError("%s: port %s is named like an internal node of the model" % (net.name, clash[0]))
    return "\n".join(head + body) + "\n"


def _pin_order(fig: dict, pin: str) -> int:
    """The order of a pin's fit: its fallback order q' where the figures hold one, else q."""
    return int(fig.get("orders", {}).get(pin, fig["q"]))


def _fmt(z: complex) -> str:
    return "%.9g" % z.real if z.imag == 0 else "%.9g%+.9gj" % (z.real, z.imag)


def check_deck(text: str, figures: dict) -> str:
    """The check deck: the subcircuit with its driver port on Vdrv and its sink ports on nodes o0 .. oN."""
    n = len(figures["sinks"])
    lines = ["* macromodel_check %s (%s)" % (figures["subckt"], GENERATOR)]
    lines += text.rstrip("\n").splitlines()
    lines.append("X1 vd %s %s" % (" ".join("o%d" % k for k in range(n)), figures["subckt"]))
    lines.append("Vdrv vd 0 dc %r ac 1" % CHECK_U)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_macromodel(text: str, figures: dict, session) -> dict:
    """The subcircuit in ngspice at DC and at check_omega against the figures; returns the figures of the check.

    The reference is the fit's poles, residues and branches, not the text. A mismatch above CHECK_REL raises
    MacromodelError naming the node.
    """
    who = "%s (%s model of %s)" % (figures.get("subckt"), figures.get("method"), figures.get("net"))
    pins = list(figures["sinks"])
    if not pins:
        raise MacromodelError("%s: no sinks to check" % who)
    deck = "macromodel_check_%s" % figures["subckt"]
    session.load_deck(check_deck(text, figures), deck)
    out = {"limit": CHECK_REL, "ngspice": getattr(session, "version", "")}

    def one(vec, complex_=False):
        raw = session.complex_vector(vec, deck) if complex_ else session.vector(vec, deck)
        if len(raw) != 1:
            raise MacromodelError("%s: vector %s holds %d values, not one" % (who, vec, len(raw)))
        return raw[0]

    omega = check_omega(figures)
    y_ref_ac = driver_admittance(figures["driver"], 1j * omega)

    # op: H_j(0) u at the sinks, no current into the driver
    session.command("op", what=deck)
    got = np.array([one("o%d" % k) for k in range(len(pins))])
    ref = np.array([sink_transfer(figures["sinks"][p], 0.0).real * CHECK_U for p in pins])
    _compare(who, "op", got, ref, pins)
    i_dc = -ampere_to_ma(one("vdrv#branch"))
    limit_i = CHECK_REL * abs(y_ref_ac) * CHECK_U
    if not (math.isfinite(i_dc) and abs(i_dc) <= limit_i):
        raise MacromodelError("%s: ngspice op: current into driver port %s %.6g mA, not 0 within %.3g mA"
                              % (who, figures["ports"][0], i_dc, limit_i))
    out["op_error"] = float(relative_error(got, ref)[0])
    out["op_driver_ma"] = float(i_dc)

    # ac at the check frequency
    f = omega / hz_to_rad_per_ps(1.0)
    session.command("ac lin 1 %r %r" % (f, f), what=deck)
    freq = session.complex_vector("frequency", deck)
    if len(freq) != 1:
        raise MacromodelError("%s: ac at %.6g Hz returned %d points" % (who, f, len(freq)))
    s = 1j * hz_to_rad_per_ps(float(freq[0].real))
    got = np.array([one("o%d" % k, True) for k in range(len(pins))])
    ref = np.array([sink_transfer(figures["sinks"][p], s) for p in pins])
    out["ac_error_h"] = _compare(who, "ac at %.6g rad/ps" % s.imag, got, ref, pins)
    y_got = -ampere_to_ma(one("vdrv#branch", True))
    y_ref = driver_admittance(figures["driver"], s)
    try:
        err = relative_error(np.array([y_got]), np.array([y_ref]))[0]
    except RealizationError as exc:
        raise MacromodelError("%s: ac at the driver port: %s" % (who, exc)) from None
    if not err <= CHECK_REL:
        raise MacromodelError("%s: ngspice ac at %.6g rad/ps: Y at driver port %s = %s mS against %s mS, %.3g "
                              "relative, above %g" % (who, s.imag, figures["ports"][0], _fmt(y_got), _fmt(y_ref),
                                                      err, CHECK_REL))
    out["ac_error_y"] = float(err)
    out["omega_rad_per_ps"] = float(s.imag)
    return out


def _compare(who, what, got, ref, pins) -> float:
    try:
        err, idx = relative_error(got, ref)
    except RealizationError as exc:
        raise MacromodelError("%s: %s: %s" % (who, what, exc)) from None
    if not err <= CHECK_REL:
        i = idx[0]
        raise MacromodelError("%s: ngspice %s: sink pin %s = %s V against %s V, %.3g relative, above %g"
                              % (who, what, pins[i], _fmt(got[i]), _fmt(ref[i]), err, CHECK_REL))
    return float(err)
