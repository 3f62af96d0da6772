"""Small example nets shared by the SPICE, SPEF and OpenSTA reading tests (core units: kohm, fF, nH)."""
from wirereduce.circuit import Element, Net, Sink

E = Element


def rc_net() -> Net:
    return Net(
        name="clk0", driver="u_icg:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
        sinks=[Sink("u1:CLK", "u1", "DFFHQNx1_ASAP7_75t_R", "CLK"),
               Sink("u2:CLK", "u2", "SDFHx1_ASAP7_75t_R", "CLK")],
        elements=[E("R", "R1", "u_icg:GCLK", "clk0:1", 0.0514), E("C", "C1", "clk0:1", "0", 0.35),
                  E("R", "R2", "clk0:1", "u1:CLK", 0.1), E("R", "R3", "clk0:1", "clk0:2", 0.07),
                  E("C", "C2", "clk0:2", "0", 0.21), E("R", "R4", "clk0:2", "u2:CLK", 1 / 3),
                  E("C", "C3", "u1:CLK", "0", 0.1)],
        coords={"u_icg:GCLK": (0.0, 0.0), "clk0:1": (1.5, 2.25), "u2:CLK": (12.125, -3.0)})


def rlc_net(coupled: bool = True) -> Net:
    return Net(
        name="rail3", driver="u_icg:GCLK", driver_cell="ICGx2_ASAP7_75t_SL",
        sinks=[Sink("u1:CLK", "u1", "DFFHQNx1_ASAP7_75t_R", "CLK")],
        elements=[E("R", "R1", "u_icg:GCLK", "rail3:1", 2e-4), E("L", "L1", "rail3:1", "rail3:2", 1e-3),
                  E("C", "C1", "rail3:2", "0", 0.024), E("R", "R2", "rail3:2", "rail3:3", 2e-4),
                  E("L", "L2", "rail3:3", "u1:CLK", 0.1 + 0.2), E("C", "C2", "u1:CLK", "0", 0.024),
                 ] + ([E("K", "K1", "L1", "L2", 0.2)] if coupled else []))
