# grid6: the rail's grid

`net.sp` and `net.json` were written by this command, run from the repository's root:

    wirereduce net --kind grid --name rail --nodes 40 --pitch 20 --rlc --bump-every 20 --bump-r 0.2 --bump-l 10
        --out tests/cases/grid6 --load I J CELL.ss_hot.pwl 1000 ARRIVAL ... --decap-ff 250 --decap-r 5 --replace   (64 loads; the whole line is the
        `command` of net.json and the second line of net.sp)

| figure | value | from |
|---|---|---|
| grid | 40 x 40 nodes, RLC, pitch 20 um | the command |
| segment | R 0.2 ohm in series with L 1 pH; C 0.024 fF a grid node | the paper's values (HiPRIME (DAC 2002), section 4), as nets/grid.py stamps them |
| area the grid stands for | 39 x 20 um = 780 um a side, 608,400 um^2 | pitch x (nodes - 1) |
| bumps | 4, at grid nodes (9, 9), (29, 9), (9, 29), (29, 29) (every 20 nodes, one in the middle of each of the 2 x 2 blocks): R 0.2 ohm, L 10 pH each, to the ideal supply | the command |
| loads | 64 nodes, I and J in 2, 7, ..., 37 (an 8 x 8 lattice 5 nodes apart), 1000 flops each: 64,000 flops | the command |
| flops by cell | DFFHQNx1_ASAP7_75t_R 16,000; DHLx1_ASAP7_75t_L 16,000; DLLx1_ASAP7_75t_R 16,000; SDFHx1_ASAP7_75t_R 8,000; DFFASRHQNx1_ASAP7_75t_SL 8,000 | net.json |
| flop area | 17,613 um^2 (2.9 % of the grid's area); a load node's 1000 flops take at most 379 um^2 (DFFASRHQNx1), 3.8 % of its 100 um x 100 um lattice cell | the kit's cell areas (kit.area_um2: 0.2916, 0.2187, 0.2187, 0.3645, 0.37908 um^2) |
| currents | tests/cases/ck_currents, corner ss_hot (compacted PWLs, leakage as a DC source) | `wirereduce currents` |
| step | h = 0.05 ps (backward Euler), ngspice tmax 0.2 ps, window 0 .. 649.25 ps | `wirereduce rail` (below) |

## Arrivals

The lattice is cut into 8 regions of 4 x 2 load nodes (I index 0-3 or 4-7, J index 0-1, 2-3, 4-5, 6-7 of the
lattice); the flops of a region hang on one leaf of the clock net `br4` (tests/cases/br4, 8 sinks): region
(a // 4) + 2 (b // 2) for lattice indices a (I) and b (J) takes sink s0 .. s7 of br4, that sink's cell, and its
Elmore delay (the rise pin capacitances of lib/ss_hot, cload 0; reduce/elmore.py on br4's SPEF) rounded to a
whole ps as its arrival, the clock edge at br4's driver pin at 0 ps:

| region | br4 sink | cell | Elmore delay (ps) | arrival (ps) |
|---|---|---|---|---|
| 0 | s0 | DFFHQNx1_ASAP7_75t_R | 79.506 | 80 |
| 1 | s1 | DHLx1_ASAP7_75t_L | 39.270 | 39 |
| 2 | s2 | DLLx1_ASAP7_75t_R | 72.196 | 72 |
| 3 | s3 | SDFHx1_ASAP7_75t_R | 72.825 | 73 |
| 4 | s4 | DFFASRHQNx1_ASAP7_75t_SL | 83.476 | 83 |
| 5 | s5 | DFFHQNx1_ASAP7_75t_R | 84.252 | 84 |
| 6 | s6 | DHLx1_ASAP7_75t_L | 73.425 | 73 |
| 7 | s7 | DLLx1_ASAP7_75t_R | 73.069 | 73 |

Each block of the 2 x 2 split holds two regions, so its 16 loads draw two PWL shapes.

## The load, sized before the case was written

`python -m wirereduce.rail DIR --size-load` (rail.load_sizing: one DC solve of the grid's pencil, the loads
scaled to 1 mA of total peak current by multiplicity x PWL peak) on this grid with 1 flop a node: the worst own
droop (a port against its nearest bump node) is 0.03027 mV per mA, at rail:x17y19 (against rail:x9y9), so
660.7 mA of total peak current give 20 mV there at DC. One flop a node draws 1.912 mA of summed PWL peaks, so
346 flops a node reach 20 mV at DC with every peak at once. 1000 flops a node (1,912 mA summed peaks, 57.9 mV at
DC) were taken because the arrivals spread the peaks over 45 ps: the transient own droop of the run below with
on-die decoupling is 26.1 mV (`grid_droop_mv`).

The segment: by the table *The paper's segment values on the ASAP7 layers* (`wirereduce rail
--check-segments`), 0.2 ohm is 0.0043 um of minimum-width M2 or 0.016 um of M7. At a 20 um pitch a segment of
0.2 ohm is therefore not one wire: it is 0.2 ohm per square of grid in each direction, where M7 at its minimum
width and 0.0125 kohm/um gives 0.40 ohm per square fully covered; the grid stands for about two fully covered
M7-class layers in each direction. The values are used as the paper gives them.

## The rail on this case (ss_hot and ss)

The case now states on-die decoupling (nets/grid.py `--decap-ff 250 --decap-r 5`: a series 5 ohm and 250 fF
from every grid node to ground, 1600 of each); the command of net.json holds it. Without it (the case as first
written) `wirereduce rail` stopped at the step rule before ngspice ran (the message of that run, before the
message was reworded to "step rule not met"):

    step rule (design review T3): pole -0.0992103+367.882j rad/ps, period 0.01708 ps, residue 0.834 of the
    bound, needs h and tmax <= T/40 = 0.000427 ps; h = 0.05 ps, tmax = 0.2 ps (84 poles fail the rule; change
    the bump model, not the rule)

The poles over a tenth of the bound were the grid's own L-C modes (1 pH and 0.024 fF a segment; damping ratios
3e-4 to 6e-3, periods 0.017 to 0.4 ps), residues up to 21 times the bound, and the bump tank (10 pH against the
grid's 9.6 fF a bump, period 1.9 ps) at 74 times. By the rule the bump model changed, not the rule.

The runs below (q = 5, M = 16, h = 0.05 ps, tmax 0.2 ps): at ss_hot `wirereduce rail tests/cases/grid6 --out
build/rail_hot` (83 s wall, the machine shared with other runs); at ss `wirereduce rail tests/cases/grid6
--signoff --out /tmp/so_ss/out` with SIGNOFF_CORNER=ss, the sign-off's ss header and the kit import of
DFFHQNx1_ASAP7_75t_R as SIGNOFF_NETLIST (119 s; `--corner ss --out build/rail_ss` gave the same droop figures
in 107 s). The sign-off runs `wirereduce rail tests/cases/grid6 --signoff` once
a corner (`signoff sim signoff/wirereduce.toml rail --corner ss_hot`: 2.1 min, the same figures), the supply
current of DFFHQNx1_ASAP7_75t_R made afresh from the sign-off's netlist (charge and peak 0.0000 % from the
committed file at both corners).

| figure | ss_hot | ss | row (bound) |
|---|---|---|---|
| droop_ratio | 0.666 (rail:x29y19, on the own droop: 0.707 mV against 1.062 mV at 451.7 ps) | 0.686 (rail:x29y19, own: 0.724 mV against 1.055 mV) | rail_droop (max 1) |
| droop_unmeasured | 0 of 83 ports | 0 of 83 | rail_droop_unmeasured (max 0) |
| norton_ratio | 0.119 (block rail_b1_0, at h/2) | 0.121 (rail_b1_0, h/2) | rail_norton (max 1) |
| grid_droop_mv | 26.1 (rail:x19y20, 529.7 ps) | 26.1 (rail:x19y20, 529.5 ps) | rail_peak_droop (min 20) |
| control_ratio | 20 | 20 | rail_control (min 2) |
| control_ratio_vdd | 6.63 | not run (the figure was added after the ss run) | printed |
| floor share (the bound that set the ratio) | 0 (own droop: 0.048, vdd - v: 0) | 0 (0.048, 0) | printed |
| h/2 difference | 0.071 of the bound (rail:x12y19) | 0.067 (rail:x12y19) | under 0.1, else the run stops |
| flat Python against ngspice | 0.049 of the bound (rail:x32y19) | 0.053 (rail:x32y19) | under 0.1, else the run stops |
| peak droop (vdd - v) | 86.3 mV | 86.1 mV | |
| least period that matters | 9.8 ps, so tmax <= 0.25 ps | 9.8 ps | |
| HiPRIME, flat Python, flat ngspice | 3.9 s, 8.4 s, 47 s | 4.7 s, 14.9 s, 67 s | |

The control ties all four blocks' ports into one node (the blocks share the cut nodes), so its own droop is
zero and its ratio is 1 / 0.05 = 20 at every port whose own peak is over 20 mV; `control_ratio_vdd` is its
ratio on vdd - v alone.
