# wirereduce

Wire-reduction methods (Elmore, AWE, PRIMA, hierarchical PRIMA with IEKS Norton currents) on ASAP7 clock
nets and local supply rails, each reduced model played back in ngspice against the flat net with transistor
drivers and sinks before it is trusted. The method follows *HiPRIME: Hierarchical and Passivity Reserved
Interconnect Macromodeling Engine for RLKC Power Delivery* (DAC 2002). The clock paths signed off run from
the clock gate `ICGx2_ASAP7_75t_SL` to flops and latches, at SS 0.63 V 125 C (`ss_hot`) and beside it.

## Two commands

| what | command |
|---|---|
| main job, on the embedded default: characterise the default cells (`char/cells.toml`) at `ss_hot` into `build/lib/ss_hot/` | `make run` |
| the tests: unit tests, the CI characterisation sample, `signoff run signoff/wirereduce.toml` whole, the pending list, each stage's time | `make check` |

Each makes its own venv (`build/venv`, Python 3.11 with numpy, scipy, pandas, matplotlib, pytest) on
first use. `make lib` rebuilds every committed Liberty (`lib/CORNER/CELL.lib`); run it after any change to
`wirereduce/char/`, the characterisation decks (`wirereduce/decks/char_arc.sp`, `pin_cap.sp`) or `wirereduce/sim/measure.py` (a test fails until then).

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 with `libngspice.so` | every simulation, through ctypes (`wirereduce/sim/ngspice.py`) |
| `signoff` | the project's sign-off: `signoff run signoff/wirereduce.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| OpenSTA (`sta`), Yosys | Liberty reading (inside the sign-off); Yosys mapping (`tests/test_yosys.py`); SPEF and paths in later steps |
| the asap7 kit under `$PDK_ROOT`, the flow's asap7 platform under `$FLOW_HOME` | cell netlists, models, OSDI; Liberty headers and LEF sizes |

## Commands

    wirereduce char [--cells CELL ...] [--corner ss|ss_hot|TT|SS|FF] [--temp C] [--vdd V] [--out lib] [--jobs N] [--plan]

    wirereduce net --kind htree --levels L --seg S [--span UM] --out DIR [--replace]
    wirereduce net --kind branch --seed N [--count K] [--seg S] --out DIR [--replace]
    wirereduce net --kind mesh --rlc [--n N] [--pitch UM] [--layer M2] --out DIR [--replace]

`net` writes `net.sp` (flat subcircuit), `net.spef` (IEEE 1481), `net.json` (ports, sinks, coordinates,
per-um values, the command) and `net.v` (driver and sinks, for OpenSTA); per-um R and C come from the flow's
asap7 RC settings, L from a bar's partial inductance. It prints the stamping time and the largest Elmore
delay with the sinks' pin capacitances at `ss_hot`.

Every file is written whole or not at all (a temporary name, then a rename). A case folder is checked
before its first file is written; `net` into a folder that holds another net's case, or only part of one,
exits 2 unless `--replace` is given, which replaces all four files.

`--corner ss_hot` names a sign-off corner of `signoff/wirereduce.limits.toml`, which fixes its temperature
and supply; `--corner SS --temp 125` names a process and temperature, the supply then being the kit
Liberty's `nom_voltage`. A temperature outside -40..125 C, or a supply more than 10 % outside the kit
Liberty headers' voltages (0.63-0.77 V), runs and is flagged `model extrapolation (REASON)` in the output
and in the Liberty's header comment.

Exit status: 0 done; 1 a run failed (a cell left out of a corner's Liberty, listed with its failures);
2 an input refused, with one line `wirereduce: ...` naming it (a kit other than asap7, an unknown cell or
corner, a count below 1, a number that is not finite, a net above 2,000,000 nodes, an output path that is
a file or not writable); 130 or 143 when SIGINT or SIGTERM stops the command: every worker is ended and
one line says how many runs finished (their figures stay in the cache). A simulation that passes 100,000
time points is stopped at that count: its worker ends itself, the point fails with "point limit" and the
deck's name, and a fresh worker takes its place.

    wirereduce reduce CASE --method prima|hprima --order Q [--blocks N]

`reduce` reads `CASE/net.spef` (the net's own R, C, L; no pin capacitance), reduces it by PRIMA with Q
block moments (or hierarchically, `hprima`: recursive spectral bisection into N blocks, each block reduced by
PRIMA with its common ports, the blocks glued as the paper's eq. (8) and the glued pencil reduced again as
eq. (9); Theorem 1 and ||V^T V - I|| <= 1e-10 at both levels), and writes `CASE/models/prima_qQ.sp` (an ngspice subcircuit, real modal form, ports in the
net's order) and `prima_qQ.json` (its figures) only when every check passed: Theorem 1 on the whole reduced
pencil and Y(jw) + Y(jw)^H at 20 frequencies; 1^T Y~_1 1 equal to the SPEF total within 1e-6; the
subcircuit in ngspice (`.op`, `.ac` at three frequencies) equal to the Python Y~(s) within 1e-6. A model
that fails one is not written (an older file of that name is removed) and the command exits 1 naming the
check. It prints k against n; a model with k > n/4 is written but marked `unreduced`, and never counts as
a reduction.

    wirereduce bench [CASE ...] [--driver ICGx2_ASAP7_75t_SL] [--sinks CELL ...] [--corner SS --temp 125]
                     [--split tests/cases/split.toml] [--set heldout|tuning] [--order Q|auto] [--jobs N]

The clock bench (architecture section 7.4): the driver's transistor netlist (ENA at vdd, SE at 0, CLK a
ramp of the point's slew) into the flat net, into each reduced model (`bench` runs `reduce` itself) and into
the lumped control (the net as one capacitor at GCLK), each sink pin into its cell's transistor netlist
(D low) plus `cload`; gear, tmax = min(2 ps, slew/5) for every run. Without CASE folders it runs the nets of
`--set` in the split (the held-out nets ht4 and br4 and their two points), with the order committed in
`tests/cases/orders.toml` (`--order auto` chooses it again by linear playback on the tuning set only and
rewrites that file). It prints the run count and the cost of one run first, then, as `name = number`:

| figure | meaning |
|---|---|
| `prima_ratio` | worst \|PRIMA - flat\| / max(5 % \|flat\|, 2 ps) over delay (CLK 50 % to pin 50 %) and slew (10-90 %) at every held-out sink, edge and point; no ratio is printed when nothing was compared |
| `prima_unmeasured` | held-out sink-edges (from the split) with no ratio from a passive, realised, reduced model: a model not written, `unreduced`, or a run with no crossing |
| `lumped_ratio` | the same ratio for the lumped control; it must be at least 2, or the bench cannot tell a bad model |
| `wire_delay_ps` | the largest flat wire delay, GCLK 50 % to sink pin 50 %; at least 10 ps, or the 2 ps floor decides |
| `floor_share` | the share of compared values whose bound was the 2 ps floor |
| `sim_noise_ratio` | one flat point run again with tolerances ten times tighter: its largest change over a tenth of the bound |

The same figures are printed for `elmore` and `awe` (`elmore_ratio`, `awe_unmeasured`, ...): their models are
built per bench point from the loaded pencil (each sink's mean rise/fall pin capacitance plus that point's
`cload`), the O'Brien-Savarino pi at the driver and each sink pin driven by a VCVS through one pole (Elmore)
or the Pade sections of the order chosen on the tuning set (AWE); a fit with a pole of Re >= 0 has no model,
and its sink-edges count as unmeasured. AWE has no order that passes the tuning rule (`orders.toml`), so the
bench plays no AWE model (`signoff/pending`, `brief:awe:order`).

Results go to `OUT/CORNER/results/bench_CORNER.csv` (no waveforms). A failed flat run exits 1; a model run
without a crossing is a measured outcome and counts in `prima_unmeasured`. The sign-off runs
`wirereduce bench --signoff` once per corner: the corner, the driver's netlist and the models' header come
from the sign-off ($SIGNOFF_CORNER, $SIGNOFF_NETLIST, $SIGNOFF_HEADER), and rows `clock_prima`,
`clock_prima_unmeasured`, `clock_control`, `clock_wire_delay` and `clock_sim_noise` judge the figures,
with `clock_hprima` and `clock_hprima_unmeasured` for hierarchical PRIMA (2 blocks) (`clock_elmore` and
`clock_awe` are printed, stretch).

    wirereduce report [RESULTS ...] [--rail build/rail] [--out build/report] [--check-pending | --update-pending]

`report` reads the bench's `bench_CORNER.csv` files (without arguments: `build/bench/*/results/`) and prints,
and writes to `OUT/report.md`, per method, net and corner: the worst delay and slew error in ps and %, the
worst ratio and where, pass or miss (a ratio above 1 or an unmeasured sink-edge), the points compared, the
corner's `model extrapolation` flag; the lumped control apart (it must fail by 2); a terminal histogram of
the signed errors per method and `OUT/histograms.png`. Every miss is a `brief:miss:METHOD/NET/CORNER` row of
`signoff/pending` with its measured worst error: `--update-pending` writes them, `--check-pending` (CI)
exits 1 when the rows and the results differ either way. A missing or garbled results file exits 2.
With `--rail DIR` it also reads the rail's `DIR/results/rail_CORNER.csv` (each row checked against the
bound it states) and prints per corner the worst port ratio and which droop set it, the largest peak and own
droop, the control's worst ratio, and the floor share: the ports where the 1 mV floor was the larger term of
the bound (of the deciding bound, of the vdd bound, of the own bound). Without `--rail` that section says it
was not read.

    wirereduce currents --corner ss_hot --out tests/cases/ck_currents [--cells CELL ...]
    wirereduce net --kind grid --nodes N [--rlc] [--bump-every B] [--bump-r OHM] [--bump-l PH]
                   [--load I J PWL MULT ARRIVAL_PS ...] --out DIR

`currents` runs each sink cell of `char/cells.toml` through one clock rise and fall (20 ps slew, D low) in the
project's libngspice session, takes the VDD current minus its leakage, clips it to a window where it starts
and ends at zero, compacts it to at most 64 breakpoints keeping charge and peak within 1 %, and writes
`CELL.CORNER.pwl` (times in ps from CLK's 50 % rise, current in mA; the header names the command, the
leakage and the charge and peak before and after). `net --kind grid` writes a supply mesh with the paper's
segment values (R 0.2 ohm, L 1 pH with `--rlc`, C 0.024 fF a node), bumps (series R and L to the ideal
supply, the ports) and flop loads (a PWL of the currents folder, flops a node, clock arrival) as `net.sp`
and `net.json`.

IEKS (`wirereduce/reduce/ieks.py`, `norton.py`): the moments of each finite PWL source in the ramp form of
the paper's eqs. (5)-(6) (u~_-2 = u~_-1 = 0), the moment vectors of a block with its ports shorted
orthonormalised into V, the reduced block integrated by backward Euler at a fixed step, and the Norton
currents i_N = G_px V x~ at its ports, checked against ngspice of the same shorted block
(`decks/shorted_block.sp`; bound 5 % of the peak port current). `tools/ieks_scaling.py` times it against
ngspice on grids of 1,045 to 14,145 nodes (`doc/results/ieks.md`).

    wirereduce rail --check-segments [--out doc/results/segments.md]

The paper's segment values (R 0.2 ohm, L 1.0 pH, C 0.024 fF) recomputed before use (architecture section
6.7): one segment's RC, L/R, sqrt(LC) and resonance; on each ASAP7 metal layer of the flow's `setRC.tcl`
(read at run time) the length that 0.2 ohm implies, the capacitance that length carries against 0.024 fF,
and the inductance per um that 1.0 pH implies (`doc/results/segments.md`).

    wirereduce rail CASE [--pwl DIR] [--corner C] [--order Q] [--blocks BX BY] [--step H] [--tmax T] [--out OUT]
    wirereduce rail CASE --size-load
    wirereduce rail tests/cases/grid6 --signoff          (what the sign-off's [[bench]] rail runs, once a corner)

HiPRIME on a grid case (`wirereduce/rail.py`): each block reduced by PRIMA with its ports, its Norton
currents by IEKS with the ports shorted, the blocks glued (eq. (8)) with the bump R and L, the top level
integrated by backward Euler at h and h/2 with one factorisation; the step is checked against the glued
model's oscillatory poles and the bump tanks (h and tmax <= T/40 for each whose residue is over a tenth of
the bound) and the run stops when it fails; flat ngspice and a flat backward-Euler solve in Python as the
reference (they must agree within a tenth of the bound). `--size-load` prints the grid's own droop per mA at
each port (one DC solve) for sizing the load. Output: `OUT/results/rail_CORNER.csv` (a row a port) and, as
`name = number`:

| figure | meaning | row (bound) |
|---|---|---|
| `droop_ratio` | worst port's max over time of \|model - flat\| / max(5 % of its peak flat droop, 1 mV), the tighter of the droop vdd - v and the grid's own droop v_bump - v_port | `rail_droop` (max 1) |
| `droop_unmeasured` | grid ports without a finite ratio from a passive, reduced model | `rail_droop_unmeasured` (max 0) |
| `norton_ratio` | worst IEKS Norton current error against ngspice of the same shorted block, over 5 % of the grid-wide peak port current, at h and h/2 | `rail_norton` (max 1) |
| `grid_droop_mv` | largest flat own droop (port against its bump node), mV: the bound is not vacuous | `rail_peak_droop` (min 20) |
| `control_ratio` | the same worst ratio for the control: each block's ports tied into one node with its capacitance and Norton totals | `rail_control` (min 2) |
| `floor_share`, `floor_share_vdd`, `floor_share_own` | share of ports whose deciding bound (or the vdd, or the own bound) was the 1 mV floor | printed |
| `h_h2_share`, `flat_python_share` | the droop at h against h/2, and flat Python against ngspice, as a share of the bound (each must be under 0.1, else the run stops) | printed |
| `hiprime_seconds`, `python_flat_seconds`, `ngspice_seconds` | the glued model at h (reduction, Norton currents, backward Euler), the flat backward-Euler solve, flat ngspice | printed |

Under the sign-off (`--signoff`) the corner comes from $SIGNOFF_CORNER, and the bench cell
(DFFHQNx1_ASAP7_75t_R, 16,000 of grid6's 64,000 flops) has its supply current made afresh from
$SIGNOFF_NETLIST under $SIGNOFF_HEADER (`signoff_pwl_charge_change_pct` and `_peak_` print its change
against the committed file). The committed case `tests/cases/grid6` (40 x 40 RLC with on-die decoupling,
`net --kind grid --decap-ff 250 --decap-r 5`; its README states the load sizing, the flop count and area)
gave in `signoff sim signoff/wirereduce.toml rail --corner ss_hot` (2.1 min): droop_ratio 0.666,
droop_unmeasured 0 of 83, norton_ratio 0.119, grid_droop_mv 26.1, control_ratio 20, floor share 0, h/2 0.071
of the bound; at ss (`wirereduce rail tests/cases/grid6 --signoff` with the ss header, 2.0 min): 0.686, 0,
0.121, 26.1, 20, 0, 0.067. The scaling against the paper's Tables 3 and 4 is `tools/rail_scaling.py`
(`doc/results/rail-scaling.md`).

    build/venv/bin/python tools/awe_sweep.py

The AWE conditioning study (per q = 1..10: Hankel condition number, unstable poles, linear-playback error) on
ht2, br1 and mesh2, in `doc/results/awe-sweep.md`.

## What is built

| part | where | status |
|---|---|---|
| kit interface (lookup, import, corners, header, areas) | `wirereduce/kit/asap7.py` | built |
| libngspice sessions, worker pool, cache, measurement | `wirereduce/sim/` | built |
| characterisation and Liberty: delay and slew tables, pin capacitances | `wirereduce/char/`, `wirereduce/decks/`, `lib/` | see the table below, at `ss` and `ss_hot` |
| Yosys maps a flop and latch pipeline with `lib/ss_hot/*.lib` | `wirereduce/mapcheck.py`, `tests/cases/yosys/` | built |
| nets: H-tree, branch, RLC mesh; SPICE and SPEF writers and readers; net.v | `wirereduce/nets/`, `spice.py`, `spef.py`, `netv.py`; cases in `tests/cases/` | built; OpenSTA reads every RC SPEF clean (the RLC mesh: see pending) |
| MNA pencil, eq. (1) in port-node form (R, C, L, K) | `wirereduce/mna.py` | built; equal to ngspice within 1e-15 (DC and AC) |
| Elmore on the loaded pencil, pi-model at the driver; OpenSTA's `find_elmore` as peer | `wirereduce/reduce/elmore.py`, `wirereduce/stapeer.py`, `sta/elmore.tcl` | built; equal to OpenSTA within 0.1 % on ht1 and br1 |
| PRIMA (block Arnoldi, congruence), Theorem 1 check, realisation as an ngspice subcircuit, `reduce` | `wirereduce/reduce/prima.py`, `passivity.py`, `realize.py`, `build.py` | built; `doc/results/prima-scaling.md` |
| linear playback (ideal ramp through the driver's Thevenin resistance, sinks as pin capacitance + cload) | `wirereduce/playback.py`, `wirereduce/decks/linear_playback.sp` | built; `doc/results/linear-playback.md` |
| flops' supply currents (`currents`), supply grid (`net --kind grid`), IEKS moments and Norton currents | `wirereduce/currents.py`, `nets/grid.py`, `reduce/ieks.py`, `reduce/norton.py`, `tests/cases/ck_currents/` | built; `doc/results/ieks.md` (misses on the larger grids: `signoff/pending`) |
| hierarchical PRIMA (partition A1, block PRIMA A2.1, glue eq. (8), second level eq. (9)) | `wirereduce/reduce/hier.py` | built; rows `clock_hprima*`; `doc/results/hprima.md` |
| AWE (Pade by the Hankel system, Y(s)/s driving point), Elmore and AWE playback models, `report` | `wirereduce/reduce/awe.py`, `macromodel.py`, `wirereduce/report.py` | built; `doc/results/awe-sweep.md`; misses on `signoff/pending` |
| transistor clock bench, tuning and held-out split, orders by linear playback | `wirereduce/bench.py`, `decks/clock_bench.sp`, `split.py`, `orders.py`, `tests/cases/split.toml`, `orders.toml` | built; rows `clock_prima*`, `clock_control`, `clock_wire_delay`, `clock_sim_noise` in the sign-off; `doc/results/clock-bench.md` |
| the rail: HiPRIME on a supply grid against flat ngspice, the segment check | `wirereduce/rail.py`, `segments_check.py`, `tests/cases/grid6/` | built; rows `rail_droop`, `rail_droop_unmeasured`, `rail_norton`, `rail_peak_droop`, `rail_control` in the sign-off; `doc/results/segments.md`, `rail-scaling.md` |
| everything else of the brief | | on `signoff/pending` |

| cell | role | group | arcs |
|---|---|---|---|
| `ICGx2_ASAP7_75t_SL` | driver (clock gate) | `clock_gating_integrated_cell`, `statetable` | `CLK -> GCLK` in four `when` states |
| `DFFHQNx1_ASAP7_75t_R` | sink | `ff` | `CLK -> QN` (`rising_edge`) |
| `DHLx1_ASAP7_75t_L` | sink | `latch`, transparent while CLK is high | `CLK -> Q` (`rising_edge`), `D -> Q` |
| `DLLx1_ASAP7_75t_R` | sink | `latch`, transparent while CLK is low | `CLK -> Q` (`falling_edge`), `D -> Q` |
| `SDFHx1_ASAP7_75t_R` | sink | scan `ff` | `CLK -> QN` (`rising_edge`), the slower of the D and SI paths |
| `DFFASRHQNx1_ASAP7_75t_SL` | sink, standing in for `ASYNC_DFFHx1_ASAP7_75t_SL` (in no kit netlist) | `ff` with `clear` and `preset` | `CLK -> QN`, `RESETN -> QN` (`preset`), `SETN -> QN` (`clear`) |
| `INVx1_ASAP7_75t_R`, `NAND2xp33_ASAP7_75t_R` | for mapping (dfflibmap, ABC) | combinational | `A -> Y`, `B -> Y` |

Setup, hold, recovery, removal, pulse width, power and leakage are not characterised yet (`signoff/pending`).

Reference median of the driver's delays and slews against the kit's tables at `ss` and the other
figures: see `doc/results/` (each report names the command that made it) and CI's output.

## Layout

    wirereduce/   cli.py units.py circuit.py mna.py spice.py spef.py netv.py libread.py mapcheck.py
                  stacheck.py stapeer.py playback.py bench.py split.py orders.py report.py currents.py fileio.py
                  rail.py segments_check.py
                  kit/ sim/ char/ decks/ nets/ reduce/
    sta/          reads.tcl elmore.tcl (OpenSTA, Tcl)
    tools/        generators of doc/results/*.md
    signoff/      wirereduce.toml, wirereduce.limits.toml (locked copy), pending
    lib/          committed Liberty samples, one per cell and corner
    doc/          design_review.rst (review findings), results/
    tests/        unit tests; cases/, fixtures/, faults/ as the steps add them
    .ci/          run (CI), check (the test command), venv
